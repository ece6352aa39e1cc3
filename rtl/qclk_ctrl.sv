// qclk_ctrl: control logic of qclk (top), clocked by the reference.
//
// What it does
//   Wires the sequencer (qclk_seq), the feedback counter and lock detector (qclk_lockdet), the
//   reference monitor (qclk_refmon), the band search (qclk_band), the output calibration
//   (qclk_cal) and the register block (qclk_regs). Loop codes: en, hold, band (search result,
//   or the BAND register with band_ovr), ratio and icp (the pump table entry of the ratio);
//   band, ratio and icp are flops that load only while the sequencer holds the loop (`held`:
//   hold is high), so a register write never switches a running loop's codes (a write that
//   changes them restarts the sequence: qclk_regs). Output trims ixt, qxt, qdt
//   (6 bits, mid-code 32; the calibration's, or the registers' with trim_ovr), det_en (the
//   detectors on during calibration), det_chop (the detectors' chop), cmp_clk (reference / 8,
//   during calibration). Status: locked, lost_lock (sticky), lock_fail (the sequencer gave up:
//   no lock in its attempts), cal_done, cal_fail, ref_lost (the reference is absent now: a
//   flop of the fb domain, qclk_refmon).
//   The outputs that switch the analog core's state, en (ring parked), hold (filter preset and
//   PFD reset), det_en (detectors), det_chop (their chop) and cmp_clk (the comparators'
//   clock), come straight from flops, with no gate between flop and pin: they can't glitch.
//   band, ratio and icp come from flops too; the trims are static levels chosen by register
//   bits through a multiplexer: they change only at a register write or a calibration step.
//
// Clocks and reset
//   clk is the reference (100 MHz). rst_n is asynchronous: it clears every flop at once; its
//   release reaches the reference-domain flops through a 2-flop reset synchroniser. The fb
//   domain (a 6-bit self-correcting Johnson counter in qclk_lockdet) takes the same reset,
//   asynchronous to fb; its state is sampled on the falling edge of clk and crosses through a
//   2-flop synchroniser. The three comparator outputs enter the reference domain through
//   2-flop synchronisers; the bus inputs are synchronous to clk (qclk_regs: the bus's timing).
//   The reference monitor (qclk_refmon) runs on fb: while the reference is stopped it clears
//   locked and det_en and sets hold asynchronously through ref_ok, which is released
//   synchronously to clk; the sequencer restarts once the reference has returned (lost_ev).
//   The fb domain thus holds the Johnson counter and the monitor's Gray-count synchroniser,
//   miss count and flags.
//
// Timing: cold start from the release of rst_n to cal_done, at 100 MHz and the default
//   settle of 8: 2 (reset synchroniser) + 1 (OFF) + 128 (PRESET) + 386 (band search, 8 bands
//   x (16 + 32) + 2) + the loop's acquisition + 256 (8 lock windows of 32) + 2304 (calibration:
//   6 searches x 6 decisions x 64) + 3 (hand-overs) = 3080 cycles = 30.8 us plus the
//   acquisition (and 0.64 us for each search that ends at code 0); the loop model's
//   acquisition at 700 MHz is given by benches/logic/cold_start.py. A loop that never locks:
//   the sequencer gives up after 3 attempts of 25.6 us (lock_fail).
//
// What changed and why (this version): the reference monitor and the output ref_lost (a
//   stopped reference went unseen while it lasted); band, ratio and icp are flops loaded while
//   the loop is held (a write switched them live); see each module's header.
`timescale 1ns / 1ps
module qclk_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    input  logic       fb,
    input  logic       cmp_duty_i,
    input  logic       cmp_duty_q,
    input  logic       cmp_quad,
    output logic       cmp_clk,
    output logic       en,
    output logic       hold,
    output logic [2:0] band,
    output logic [1:0] ratio,
    output logic [3:0] icp,
    output logic [5:0] ixt,
    output logic [5:0] qxt,
    output logic [5:0] qdt,
    output logic       det_en,
    output logic       det_chop,
    output logic       locked,
    output logic       lost_lock,
    output logic       lock_fail,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       ref_lost
);
    // ---- reset synchroniser (asynchronous assertion, synchronous release) -------------------
    logic [1:0] rsync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    logic rst_q;
    assign rst_q = rsync[1];

    // ---- blocks ------------------------------------------------------------------------------
    logic [3:0] fb_inc;
    logic       ld_locked, ld_loss, lock_en;
    logic       band_start, band_busy, band_done, band_far;
    logic [2:0] band_srch;
    logic       cal_start, cal_abort, cal_busy, cal_done_p, cal_fail_f;
    logic [2:0] cal_fail_bits;
    logic [5:0] ixt_cal, qxt_cal, qdt_cal;
    logic       band_ovr, trim_ovr, auto_cal, relock_req, cal_req, code_req;
    logic [2:0] band_val, state;
    logic [1:0] ratio_reg;
    logic [3:0] pump_cur;
    logic [5:0] ixt_val, qxt_val, qdt_val;
    logic [7:0] settle;
    logic       ref_ok, ref_ev, held, lock_p, loss_p;

    qclk_refmon u_refmon (
        .clk      (clk),
        .rst_n    (rst_q),
        .fb       (fb),
        .ref_lost (ref_lost),
        .ref_ok   (ref_ok),
        .lost_ev  (ref_ev)
    );

    qclk_lockdet u_lockdet (
        .clk    (clk),
        .rst_n  (rst_q),
        .clr_n  (ref_ok),
        .fb     (fb),
        .en     (lock_en),
        .fb_inc (fb_inc),
        .locked (ld_locked),
        .loss   (ld_loss)
    );

    qclk_band u_band (
        .clk    (clk),
        .rst_n  (rst_q),
        .start  (band_start),
        .fb_inc (fb_inc),
        .band   (band_srch),
        .busy   (band_busy),
        .done   (band_done),
        .far    (band_far)
    );

    qclk_cal u_cal (
        .clk        (clk),
        .rst_n      (rst_q),
        .start      (cal_start),
        .abort      (cal_abort),
        .settle     (settle),
        .cmp_duty_i (cmp_duty_i),
        .cmp_duty_q (cmp_duty_q),
        .cmp_quad   (cmp_quad),
        .cmp_clk    (cmp_clk),
        .det_chop   (det_chop),
        .ixt        (ixt_cal),
        .qxt        (qxt_cal),
        .qdt        (qdt_cal),
        .busy       (cal_busy),
        .done       (cal_done_p),
        .fail       (cal_fail_f),
        .fail_bits  (cal_fail_bits)
    );

    qclk_seq u_seq (
        .clk         (clk),
        .rst_n       (rst_q),
        .relock_req  (relock_req),
        .cal_req     (cal_req),
        .code_req    (code_req),
        .ref_ok      (ref_ok),
        .ref_ev      (ref_ev),
        .auto_cal    (auto_cal),
        .band_ovr    (band_ovr),
        .trim_ovr    (trim_ovr),
        .band_done   (band_done),
        .locked      (ld_locked),
        .loss        (ld_loss),
        .cal_done_p  (cal_done_p),
        .cal_fail_in (cal_fail_f),
        .en          (en),
        .hold        (hold),
        .band_start  (band_start),
        .lock_en     (lock_en),
        .cal_start   (cal_start),
        .cal_abort   (cal_abort),
        .det_en      (det_en),
        .state       (state),
        .held        (held),
        .lock_p      (lock_p),
        .loss_p      (loss_p),
        .lock_fail   (lock_fail),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail)
    );

    // ---- the loop codes in use: flops, loaded only while the loop is held -------------------
    // the pump table's reset values (icp's reset value is N = 7's entry, as the ratio's is 3)
    /* verilator lint_off UNUSEDPARAM */
    `include "qclk_pump_table.svh"
    /* verilator lint_on UNUSEDPARAM */
    always_ff @(posedge clk or negedge rst_q) begin
        if (!rst_q) begin
            ratio <= 2'd3;
            icp   <= PUMP_CODE_N7;
            band  <= 3'd4;
        end else if (held) begin
            ratio <= ratio_reg;
            icp   <= pump_cur;
            band  <= band_ovr ? band_val : band_srch;
        end
    end

    assign ixt    = trim_ovr ? ixt_val : ixt_cal;
    assign qxt    = trim_ovr ? qxt_val : qxt_cal;
    assign qdt    = trim_ovr ? qdt_val : qdt_cal;
    assign locked = ld_locked;

    qclk_regs u_regs (
        .clk           (clk),
        .rst_n         (rst_q),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .ratio         (ratio_reg),
        .pump_cur      (pump_cur),
        .band_ovr      (band_ovr),
        .band_val      (band_val),
        .trim_ovr      (trim_ovr),
        .ixt_val       (ixt_val),
        .qxt_val       (qxt_val),
        .qdt_val       (qdt_val),
        .auto_cal      (auto_cal),
        .settle        (settle),
        .relock_req    (relock_req),
        .cal_req       (cal_req),
        .code_req      (code_req),
        .lost_lock     (lost_lock),
        .lock_p        (lock_p),
        .loss_p        (loss_p),
        .ref_ev        (ref_ev),
        .st_locked     (ld_locked),
        .st_lock_fail  (lock_fail),
        .st_cal_done   (cal_done),
        .st_cal_fail   (cal_fail),
        .st_state      (state),
        .band_use      (band),
        .ixt_use       (ixt),
        .qxt_use       (qxt),
        .qdt_use       (qdt),
        .cal_fail_bits (cal_fail_bits),
        .cal_busy      (cal_busy)
    );

    // band_busy and band_far are not used by the sequencer: the lock time-out covers a band
    // search that found no near band. They stay visible in simulation.
    logic unused_ok;
    assign unused_ok = band_busy ^ band_far;
endmodule
