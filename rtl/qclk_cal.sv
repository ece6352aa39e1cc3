// qclk_cal: output calibration of qclk (duty of I and Q, then the I-to-Q spacing).
//
// What it does
//   Trims, in this order: ixt (I converter's crossing: I's duty to 50 %), qxt (Q's crossing:
//   Q's duty to 50 %), qdt (Q converter's delay: the I-to-Q spacing to 90 degrees), each read
//   by its detector and clocked comparator (cmp_duty_i, cmp_duty_q, cmp_quad).
//   - Polarity (chop = 0): a higher code raises the duty (delays Q); the comparator's 1 means
//     the quantity is above its target, i.e. the code is too high.
//   - Chop: each trim is searched twice, with det_chop = 0 and det_chop = 1. With det_chop = 1
//     the detector's inputs are exchanged, so the comparator sees the error inverted while the
//     detector's and comparator's offsets keep their sign; this block inverts the decision
//     when det_chop = 1. The search at chop 0 ends where error + offset crosses zero, the one at
//     chop 1 where error - offset does, and the trim is set to their mean, rounded to nearest
//     ((c0 + c1 + 1) / 2), which cancels the offset to within a code step.
//   - Search: binary (successive approximation), 6 decisions a search, MSB first from mid-code
//     32. It was chosen over a counting search (one code a step from mid-code) because every
//     decision costs a full detector settle: 6 settles a search against up to 32, which keeps
//     the whole calibration (6 searches) within the cold-start budget. A binary search trusts
//     each decision once, so the settle count must cover the largest step (half the range).
//   - Range: a search that ends at code 63 with the decision at 63 still "too low", or at code
//     0 with the decision at 0 still "too high" (one extra step at code 0 checks this), did
//     not see the decision flip: it ran out, and its code is the end code. The trim is set to
//     the rounded mean of its two searches, the code nearest balance that the range allows. The
//     trim is out of range (`fail`, and that trim's bit of fail_bits) only when the mean is
//     judged beyond the range: a search ran out and the rounded mean is the end code itself
//     (0 or 63). A search that ran out counts at the end code, so the true mean lies at or
//     beyond the mean found; when that is the end code, balance is at or beyond the end. One
//     search alone running out is the detector's and comparator's offset taking it past the
//     end: the mean of the two is what the trim sets, and it still lies inside. (Judging each
//     search, as before, narrowed the usable range by the offset at both ends.) Near the end
//     the trim found is then low of the balance by up to half the part of the offset that
//     the range cut off, since the search that ran out stopped at the end code.
//   - cmp_clk is the reference divided by 8 (12.5 MHz at 100 MHz), made here from a flop; it
//     runs only during a calibration. The comparator decides on its rising edge.
//   - After every trim or chop change the search waits `settle` rising edges of cmp_clk (the
//     register default 8; 0 counts as 1) and takes the decision the comparator latched at the
//     last of them, 3 reference cycles after that edge (2 synchroniser flops).
//   - abort (loss of lock, a restart) stops a calibration at once and puts the trim under
//     search back to the code it had when its search began.
//
// Timing (clk = reference, 100 MHz, settle = S)
//   A trim change is made 3 cycles after a cmp_clk rising edge; the S-th rising edge after it
//   comes (8 S - 3) cycles later: 610 ns for S = 8. The duty detector's header gives a 4 %
//   duty step (146 mV) settling within 1 mV in 370 ns at tt, a slow time constant of about
//   75 ns; the largest step of a search (32 codes, about 8 % or 290 mV at the converters'
//   0.25 % a code at 700 MHz) needs about one time constant more, and the ss corner's
//   resistors and capacitors are slower by some 26 % (res +14 %, cap +11 %): 610 ns is about
//   6.5 such time constants, which leaves under 0.5 mV of a 290 mV step (the first decision
//   after det_en rises starts from the disabled reading, -vdd: about 3 mV, under half a code
//   of 9 mV, is left; single-pole estimate).
//   One decision takes 8 S cycles (0.64 us for S = 8).
//   Calibration: 3 trims x 2 chops x 6 decisions x 8 S = 288 S cycles = 23.04 us for S = 8,
//   plus 8 S cycles for each search that ends at code 0 (its range check). `done` is a one-
//   cycle pulse; `busy` is high from `start` to `done`.
//
// What changed and why (this version): a trim is out of range only when the mean of its two
//   searches is (before: when either search ran out, which narrowed the usable range by the
//   offset at both ends); det_chop is a flop (it was decoded from the search state, and it
//   drives the detectors in the analog core).
`timescale 1ns / 1ps
module qclk_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [7:0] settle,
    input  logic       cmp_duty_i,
    input  logic       cmp_duty_q,
    input  logic       cmp_quad,
    output logic       cmp_clk,
    output logic       det_chop,
    output logic [5:0] ixt,
    output logic [5:0] qxt,
    output logic [5:0] qdt,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [2:0] fail_bits
);
    // ---- comparator clock and decision synchronisers ----------------------------------------
    logic [2:0] div;
    logic [2:0] cs1, cs2;      // synchronisers of cmp_duty_i, cmp_duty_q, cmp_quad
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div     <= '0;
            cmp_clk <= 1'b0;
            cs1     <= '0;
            cs2     <= '0;
        end else begin
            cs1 <= {cmp_quad, cmp_duty_q, cmp_duty_i};
            cs2 <= cs1;
            if (busy) begin
                div     <= div + 1'b1;
                cmp_clk <= div[2];      // rises at the edge where div goes 4 -> 5
            end else begin
                div     <= '0;
                cmp_clk <= 1'b0;
            end
        end
    end
    logic cmp_rise, read_pt;
    assign cmp_rise = busy && (div == 3'd4);    // this edge raises cmp_clk
    assign read_pt  = busy && (div == 3'd7);    // the decision of the last rise is in cs2 now

    // ---- search state ----------------------------------------------------------------------
    typedef enum logic [1:0] {ST_IDLE, ST_SAR, ST_ZERO} st_t;
    st_t        st;
    logic [1:0] trim;          // 0: ixt, 1: qxt, 2: qdt
    logic       phase;         // chop phase of the search
    logic [2:0] bitk;          // bit under trial (5..0)
    logic [5:0] c0;            // result of the chop-0 search
    logic       f0;            // chop-0 search ran out of range
    logic [5:0] saved;         // code of the trim under search when its search began
    logic [7:0] wcnt;          // cmp_clk rising edges still to wait

    logic [5:0] ixt_r, qxt_r, qdt_r;
    assign ixt = ixt_r;
    assign qxt = qxt_r;
    assign qdt = qdt_r;
    // det_chop is a flop (it drives the detectors directly), set and cleared at the edges where
    // phase changes or a search starts or stops: det_chop = (st != ST_IDLE) && phase after
    // every edge

    logic raw, hi;
    assign raw = (trim == 2'd0) ? cs2[0] : ((trim == 2'd1) ? cs2[1] : cs2[2]);
    assign hi = raw ^ phase;   // 1: the quantity is above target, the code is too high

    logic [7:0] s_eff;
    assign s_eff = (settle == 8'd0) ? 8'd1 : settle;

    logic decide;
    assign decide = read_pt && (wcnt == 8'd0);

    logic [5:0] cur;           // the trim under search, as it is now
    always_comb begin
        case (trim)
            2'd0:    cur = ixt_r;
            2'd1:    cur = qxt_r;
            default: cur = qdt_r;
        endcase
    end

    // result of this search after the current decision
    logic [5:0] kept, final_code;
    logic       sar_last, out_hi;
    assign kept       = hi ? (cur & ~(6'd1 << bitk)) : cur;
    assign sar_last   = (bitk == 3'd0);
    assign out_hi     = (kept == 6'd63);                  // decision at 63 still "too low"
    logic [5:0] mean;          // (c0 + c1 + 1) / 2
    logic       sar_fail, mean_out;
    assign sar_fail   = (st == ST_SAR) ? out_hi : hi;     // ST_ZERO: still "too high" at 0
    assign final_code = (st == ST_SAR) ? kept : 6'd0;
    assign mean       = 6'(({1'b0, c0} + {1'b0, final_code} + 7'd1) >> 1);
    // out of range: a search ran out and the mean sits at the end code (a search that ran out
    // high ended at 63, one that ran out low at 0, so a mean at 63 (0) can only come with a
    // search that ran out high (low))
    assign mean_out   = (f0 || sar_fail) && ((mean == 6'd63) || (mean == 6'd0));

    task automatic set_trim(input logic [1:0] which, input logic [5:0] value);
        case (which)
            2'd0:    ixt_r <= value;
            2'd1:    qxt_r <= value;
            default: qdt_r <= value;
        endcase
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= ST_IDLE;
            trim      <= '0;
            phase     <= 1'b0;
            bitk      <= 3'd5;
            c0        <= '0;
            f0        <= 1'b0;
            saved     <= 6'd32;
            wcnt      <= '0;
            ixt_r     <= 6'd32;
            qxt_r     <= 6'd32;
            qdt_r     <= 6'd32;
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_bits <= '0;
            det_chop  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                if (st != ST_IDLE) set_trim(trim, saved);
                st       <= ST_IDLE;
                busy     <= 1'b0;
                phase    <= 1'b0;
                det_chop <= 1'b0;
            end else if (start && st == ST_IDLE) begin
                st        <= ST_SAR;
                busy      <= 1'b1;
                trim      <= 2'd0;
                phase     <= 1'b0;
                det_chop  <= 1'b0;
                bitk      <= 3'd5;
                saved     <= ixt_r;
                ixt_r     <= 6'd32;
                wcnt      <= s_eff;
                fail      <= 1'b0;
                fail_bits <= '0;
            end else if (st != ST_IDLE) begin
                if (cmp_rise && (wcnt != 8'd0)) wcnt <= wcnt - 1'b1;
                if (decide) begin
                    wcnt <= s_eff;
                    if (st == ST_SAR && !sar_last) begin
                        // keep or clear bit k, try bit k-1
                        set_trim(trim, kept | (6'd1 << (bitk - 3'd1)));
                        bitk <= bitk - 1'b1;
                    end else if (st == ST_SAR && kept == 6'd0) begin
                        // every decision said "too high": check code 0 itself
                        st <= ST_ZERO;
                        set_trim(trim, 6'd0);
                    end else begin
                        // a search ended with final_code
                        if (!phase) begin
                            c0    <= final_code;
                            f0    <= sar_fail;
                            phase <= 1'b1;
                            det_chop <= 1'b1;
                            st    <= ST_SAR;
                            bitk  <= 3'd5;
                            set_trim(trim, 6'd32);
                        end else begin
                            set_trim(trim, mean);
                            if (mean_out) begin
                                fail <= 1'b1;
                                fail_bits[trim] <= 1'b1;
                            end
                            phase <= 1'b0;
                            det_chop <= 1'b0;
                            bitk  <= 3'd5;
                            if (trim == 2'd2) begin
                                st   <= ST_IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end else begin
                                st    <= ST_SAR;
                                trim  <= trim + 1'b1;
                                saved <= (trim == 2'd0) ? qxt_r : qdt_r;
                                set_trim(trim + 1'b1, 6'd32);
                            end
                        end
                    end
                end
            end
        end
    end

endmodule
