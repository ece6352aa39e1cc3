// cal_tb: Verilator testbench of rtl/qclk_cal.sv for tests/test_cal_equivalence.py.
//
// Runs many whole calibrations in one simulator run. Each calibration: reset, start (settle =
// 1, abort low), then decisions on cmp_duty_i, cmp_duty_q and cmp_quad from a sequence file, at
// the module's own timing. Decision k is applied from the code change that the module made at
// decision k - 1 (for k = 0: from before start) and held until the module has read it: the
// comparators latch at a rising edge of cmp_clk, and with settle = 1 the module takes the
// decision of every rising edge, 3 reference cycles after it, through its two synchroniser
// flops (rtl/qclk_cal.sv, "Timing"). The codes at each rising edge of cmp_clk (ixt, qxt, qdt,
// det_chop) are the codes that decision was taken on, and are recorded; the next decision is
// applied after the third rising clock edge that follows.
//
// Usage: cal_tb SEQUENCE_FILE OUTPUT_FILE
//
// Sequence file (written by the test):
//   line 1: "qclk_cal decisions N"
//   then N lines "K DIGITS": K decisions, DIGITS K characters '0'..'7', each one decision as
//   bit 0 = cmp_duty_i, bit 1 = cmp_duty_q, bit 2 = cmp_quad.
// Output file:
//   line 1: "qclk_cal trace N"
//   then N lines, one a calibration:
//     "cal I points M P1 .. PM end IXT QXT QDT CHOP FAIL FAIL_BITS DONE OVER HOLD"
//   each point "ixt,qxt,qdt,det_chop" (decimal); end: the codes, det_chop, fail, fail_bits
//   (bit 0 ixt, 1 qxt, 2 qdt) after the cycle of done (or at the cycle limit), done (1 if done
//   pulsed within the limit), OVER (decisions the module read beyond the K of the file: the
//   testbench applied 0 for them), HOLD (codes that changed between a rising edge of cmp_clk
//   and the module's read of that decision).
//   last line: "end N".
// Exits 2 on an unreadable sequence file or output file; the test reads a missing or short
// output as a failure.
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>
#include <vector>

#include "Vcal_tb_top.h"
#include "verilated.h"

namespace {

const int kCycleLimit = 2000;   // a calibration takes at most 42 decisions x 8 cycles here

struct Tb {
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vcal_tb_top> top;
    Tb() : ctx(new VerilatedContext), top(new Vcal_tb_top(ctx.get())) {
        top->clk = 0;
        top->rst_n = 1;
        top->start = 0;
        top->abort_i = 0;
        top->settle = 1;
        top->cmp_duty_i = 0;
        top->cmp_duty_q = 0;
        top->cmp_quad = 0;
        top->eval();
    }
    // one reference cycle: inputs as set now, a rising edge, then the falling edge
    void cycle() {
        top->clk = 1;
        top->eval();
        top->clk = 0;
        top->eval();
    }
    void apply(int d) {
        top->cmp_duty_i = d & 1;
        top->cmp_duty_q = (d >> 1) & 1;
        top->cmp_quad = (d >> 2) & 1;
        top->eval();
    }
    unsigned codes() const {
        return (unsigned(top->ixt) << 24) | (unsigned(top->qxt) << 16) |
               (unsigned(top->qdt) << 8) | unsigned(top->det_chop);
    }
};

[[noreturn]] void die(const char* what) {
    std::fprintf(stderr, "cal_tb: %s\n", what);
    std::exit(2);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) die("usage: cal_tb SEQUENCE_FILE OUTPUT_FILE");
    FILE* in = std::fopen(argv[1], "r");
    if (!in) die("cannot open the sequence file");
    long n = -1;
    if (std::fscanf(in, "qclk_cal decisions %ld", &n) != 1 || n < 0)
        die("the sequence file has no header");
    std::vector<std::string> seqs;
    seqs.reserve(n);
    for (long i = 0; i < n; i++) {
        int k = -1;
        char buf[256];
        if (std::fscanf(in, "%d %255s", &k, buf) != 2 || k < 1 || k != int(std::strlen(buf)))
            die("a sequence line is garbled");
        for (int j = 0; j < k; j++)
            if (buf[j] < '0' || buf[j] > '7') die("a decision is not 0..7");
        seqs.emplace_back(buf);
    }
    char extra[2];
    if (std::fscanf(in, "%1s", extra) == 1) die("the sequence file has more lines than N");
    std::fclose(in);

    FILE* out = std::fopen(argv[2], "w");
    if (!out) die("cannot open the output file");
    std::fprintf(out, "qclk_cal trace %ld\n", n);

    Tb tb;
    for (long i = 0; i < n; i++) {
        const std::string& seq = seqs[i];
        // reset, then one idle cycle, then start for one cycle
        tb.apply(seq[0] - '0');
        tb.top->start = 0;
        tb.top->rst_n = 0;
        tb.top->eval();
        tb.cycle();
        tb.cycle();
        tb.top->rst_n = 1;
        tb.top->eval();
        tb.cycle();
        tb.top->start = 1;
        tb.cycle();
        tb.top->start = 0;
        tb.top->eval();

        std::vector<unsigned> points;
        size_t k = 0;          // decision applied now
        int over = 0, hold = 0;
        int since_rise = -1;   // cycles since the last rising edge of cmp_clk (-1: none due)
        unsigned at_rise = 0;
        bool done = false;
        unsigned char last_clk = tb.top->cmp_clk;
        for (int c = 0; c < kCycleLimit && !done; c++) {
            tb.cycle();
            if (tb.top->done) done = true;
            if (since_rise >= 0) {
                since_rise++;
                if (since_rise < 3) {
                    if (tb.codes() != at_rise) hold++;
                } else {
                    // the module has read decision k at this edge: apply the next one
                    since_rise = -1;
                    k++;
                    tb.apply(k < seq.size() ? seq[k] - '0' : 0);
                }
            }
            if (tb.top->cmp_clk && !last_clk) {
                at_rise = tb.codes();
                points.push_back(at_rise);
                since_rise = 0;
            }
            last_clk = tb.top->cmp_clk;
        }
        // k counts the decisions the module read; those beyond the file's count in OVER
        if (k > seq.size()) over = int(k - seq.size());
        std::fprintf(out, "cal %ld points %zu", i, points.size());
        for (unsigned p : points)
            std::fprintf(out, " %u,%u,%u,%u", p >> 24, (p >> 16) & 255, (p >> 8) & 255, p & 255);
        std::fprintf(out, " end %u %u %u %u %u %u %d %d %d\n", unsigned(tb.top->ixt),
                     unsigned(tb.top->qxt), unsigned(tb.top->qdt), unsigned(tb.top->det_chop),
                     unsigned(tb.top->fail), unsigned(tb.top->fail_bits), done ? 1 : 0, over,
                     hold);
    }
    std::fprintf(out, "end %ld\n", n);
    if (std::fclose(out) != 0) die("cannot write the output file");
    tb.top->final();
    return 0;
}
