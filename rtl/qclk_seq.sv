// qclk_seq: start-up sequencer of qclk.
//
// What it does (states as STATUS[6:4] reads them)
//   0 OFF     after reset: en = 0 (ring parked), hold = 1. Leaves after one cycle.
//   1 PRESET  en = 1, hold = 1: the ring's bias starts (under 0.06 us by the ring bench) and
//             the filter is preset to the hold voltage (its approach time constant is 0.13 to
//             0.28 us over the corners, by the loop model's parameters): PRESET_CYC cycles.
//   2 BAND    hold = 1, the band search runs (qclk_band); while band_ovr is set the register's
//             band is used and the state lasts BANDOVR_CYC cycles instead. The state is bounded:
//             with band_ovr clear and no band_done within BAND_TO cycles (band_ovr cleared
//             during an override, so that no search was started), the attempt ends as a failed
//             one and the sequence goes back to PRESET, whose end starts a search.
//   3 LOCK    hold = 0 (release), the lock detector runs; on lock: to CAL if auto_cal and not
//             trim_ovr, else RUN. No lock within LOCK_TO cycles: the attempt has failed.
//   4 CAL     the output calibration (qclk_cal) runs with the detectors on; at its end: RUN.
//   5 RUN     locked and trimmed; cal_req (the command register) starts a new calibration.
//   6 FAIL    LOCK_TRIES attempts in a row ended without lock (each a LOCK time-out or a BAND
//             time-out): lock_fail is set and the sequencer gives up: en = 0 (the ring parked,
//             as in OFF), hold = 1 (the filter preset, the PFD held reset), the detectors off. It
//             stays there until relock_req (the relock command or a ratio change) or reset.
//   A failed attempt before the last goes back to PRESET (a new preset and band search); the
//   attempt count is cleared by a lock and by every restart.
//   Restarts (to PRESET: band search, lock, calibration; a calibration under way is aborted):
//   - a loss of lock (from qclk_lockdet) in CAL or RUN;
//   - a reference loss (ref_ev from qclk_refmon, once the reference has returned) in PRESET,
//     BAND, LOCK, CAL or RUN (in OFF and FAIL the ring is parked and no loss can be seen);
//   - relock_req (the relock command or a ratio change) from any state, FAIL included; it
//     clears lock_fail;
//   - code_req (a register write that changed the band or pump code the loop uses) in LOCK,
//     CAL or RUN, where hold is low; elsewhere the new code reaches the loop while hold is high
//     (qclk_ctrl loads the codes in use only while `held`).
//   A loss of lock in CAL or RUN, and a reference loss there, pulse loss_p for one cycle (the
//   register block sets the sticky lost_lock and counts it); every entry into CAL or RUN from
//   LOCK pulses lock_p (the register block counts it). So lock and loss that cycle for ever
//   show in the counts.
//   trim_ovr set during CAL aborts the calibration (the detectors off at once, RUN without
//   cal_done): the trims then come from the registers.
//   cal_done is set when a calibration ends and cleared when a new one starts or the sequence
//   restarts; cal_fail is the calibration's fail flag while cal_done is set.
//
// Outputs to the analog core: en, hold and det_en are flops, loaded from the next state at the
//   edge where the state changes (no lag behind the state, and no decode of the state between
//   flop and pin: a change of several state bits, LOCK 3 -> CAL 4, can't glitch en low on a
//   locked loop or hold high). en parks the ring, hold presets the filter and resets the PFD
//   (qclk_core wires the PFD's rst to hold), det_en enables the detectors. hold is high
//   whenever en is low (OFF, FAIL). While ref_ok is low (qclk_refmon: the reference found
//   absent, and in reset) hold is set and det_en cleared asynchronously, with no clock: the
//   loop is held at the preset while the reference is away.
//   `held` (not a pin) is high in the states where hold is high (OFF, PRESET, BAND, FAIL), a
//   decode of the state flop: qclk_ctrl loads the loop codes in use (ratio, icp, band) only
//   while it is high.
//
// Timing (clk = reference, 100 MHz), reset release to cal_done, no override:
//   OFF 1 + PRESET 128 (1.28 us) + BAND 384 + 2 (3.86 us) + LOCK: the loop's acquisition plus
//   8 windows of 32 (2.56 us) + CAL 2304 (23.04 us at settle 8) + a few cycles of hand-over:
//   30.7 us plus the acquisition time (the loop model gives it; cold_start.py measures the
//   whole). LOCK_TO = 2048 cycles (20.48 us); BAND_TO = 512 cycles (5.12 us; the search takes
//   386 from entering BAND); an attempt that never locks lasts PRESET_CYC + 386 + LOCK_TO = 2562
//   cycles (25.62 us), so the sequencer gives up LOCK_TRIES x 25.62 us = 76.86 us after the start
//   of the first attempt.
//
// What changed and why (this version): the reference loss (ref_ev restarts, ref_ok holds the
//   loop while the reference is away); the requests arrive from flops (qclk_regs) and code_req
//   restarts a loop whose band or pump code was written; trim_ovr during CAL aborts it (before,
//   the calibration and the detectors ran on with the trims overridden); lost_lock moved to the
//   register block, fed by loss_p, and lock_p counts locks (before, each lock and each loss
//   cleared the try count and only the sticky lost_lock showed that lock and loss cycled).
`timescale 1ns / 1ps
module qclk_seq #(
    parameter int unsigned PRESET_CYC  = 128,
    parameter int unsigned BANDOVR_CYC = 16,
    parameter int unsigned BAND_TO     = 512,
    parameter int unsigned LOCK_TO     = 2048,
    parameter int unsigned LOCK_TRIES  = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       relock_req,
    input  logic       cal_req,
    input  logic       code_req,
    input  logic       ref_ok,
    input  logic       ref_ev,
    input  logic       auto_cal,
    input  logic       band_ovr,
    input  logic       trim_ovr,
    input  logic       band_done,
    input  logic       locked,
    input  logic       loss,
    input  logic       cal_done_p,
    input  logic       cal_fail_in,
    output logic       en,
    output logic       hold,
    output logic       band_start,
    output logic       lock_en,
    output logic       cal_start,
    output logic       cal_abort,
    output logic       det_en,
    output logic [2:0] state,
    output logic       held,
    output logic       lock_p,
    output logic       loss_p,
    output logic       lock_fail,
    output logic       cal_done,
    output logic       cal_fail
);
    typedef enum logic [2:0] {
        S_OFF = 3'd0, S_PRESET = 3'd1, S_BAND = 3'd2, S_LOCK = 3'd3, S_CAL = 3'd4, S_RUN = 3'd5,
        S_FAIL = 3'd6
    } state_t;
    localparam int unsigned NW = (LOCK_TRIES > 2) ? $clog2(LOCK_TRIES) : 1;
    state_t st, st_n;
    logic [11:0]   tmr, tmr_n;
    logic [NW-1:0] tries, tries_n;    // failed attempts so far in this sequence
    logic        band_start_n, cal_start_n, cal_abort_n, cal_done_n, lock_fail_n, lock_p_n;
    logic        attempt_over;        // this cycle's BAND or LOCK time-out

    assign state    = st;
    assign lock_en  = (st == S_LOCK) || (st == S_CAL) || (st == S_RUN);
    assign cal_fail = cal_done && cal_fail_in;

    logic locked_st, lose, restart;
    assign locked_st = (st == S_CAL) || (st == S_RUN);
    assign lose      = (loss || ref_ev) && locked_st;
    assign restart   = relock_req || lose ||
                       (ref_ev && (st != S_OFF) && (st != S_FAIL)) ||
                       (code_req && ((st == S_LOCK) || locked_st));
    assign held      = (st == S_OFF) || (st == S_PRESET) || (st == S_BAND) || (st == S_FAIL);

    // a failed attempt: back to PRESET for another, or FAIL after the last
    logic last_try;
    assign last_try = (tries == NW'(LOCK_TRIES - 1));

    // ---- next state ------------------------------------------------------------------------
    always_comb begin
        st_n         = st;
        tmr_n        = tmr;
        tries_n      = tries;
        band_start_n = 1'b0;
        cal_start_n  = 1'b0;
        cal_abort_n  = 1'b0;
        cal_done_n   = cal_done;
        lock_fail_n  = lock_fail;
        attempt_over = 1'b0;
        lock_p_n     = 1'b0;
        if (restart) begin
            cal_abort_n = (st == S_CAL);
            cal_done_n  = 1'b0;
            lock_fail_n = 1'b0;
            st_n        = S_PRESET;
            tmr_n       = '0;
            tries_n     = '0;
        end else begin
            case (st)
                S_OFF: begin
                    st_n  = S_PRESET;
                    tmr_n = '0;
                end
                S_PRESET: begin
                    if (tmr == 12'(PRESET_CYC - 1)) begin
                        st_n         = S_BAND;
                        tmr_n        = '0;
                        band_start_n = !band_ovr;
                    end else begin
                        tmr_n = tmr + 1'b1;
                    end
                end
                S_BAND: begin
                    if (band_ovr ? (tmr >= 12'(BANDOVR_CYC - 1)) : band_done) begin
                        st_n  = S_LOCK;
                        tmr_n = '0;
                    end else if (tmr == 12'(BAND_TO - 1)) begin
                        attempt_over = 1'b1;
                    end else begin
                        tmr_n = tmr + 1'b1;
                    end
                end
                S_LOCK: begin
                    if (locked) begin
                        tmr_n    = '0;
                        tries_n  = '0;
                        lock_p_n = 1'b1;
                        if (auto_cal && !trim_ovr) begin
                            st_n        = S_CAL;
                            cal_start_n = 1'b1;
                            cal_done_n  = 1'b0;
                        end else begin
                            st_n = S_RUN;
                        end
                    end else if (tmr == 12'(LOCK_TO - 1)) begin
                        attempt_over = 1'b1;
                    end else begin
                        tmr_n = tmr + 1'b1;
                    end
                end
                S_CAL: begin
                    if (trim_ovr) begin
                        st_n        = S_RUN;
                        cal_abort_n = 1'b1;
                    end else if (cal_done_p) begin
                        st_n       = S_RUN;
                        cal_done_n = 1'b1;
                    end
                end
                S_RUN: begin
                    if (cal_req && !trim_ovr) begin
                        st_n        = S_CAL;
                        cal_start_n = 1'b1;
                        cal_done_n  = 1'b0;
                    end
                end
                S_FAIL: ;
                default: begin
                    st_n = S_OFF;
                end
            endcase
            // a BAND or LOCK time-out ends the attempt: another from PRESET, or FAIL after
            // the last
            if (attempt_over) begin
                tmr_n = '0;
                if (last_try) begin
                    st_n        = S_FAIL;
                    lock_fail_n = 1'b1;
                end else begin
                    st_n    = S_PRESET;
                    tries_n = tries + 1'b1;
                end
            end
        end
    end

    // ---- flops: the state and, from the next state, the outputs to the analog core --------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= S_OFF;
            tmr        <= '0;
            tries      <= '0;
            band_start <= 1'b0;
            cal_start  <= 1'b0;
            cal_abort  <= 1'b0;
            lock_fail  <= 1'b0;
            cal_done   <= 1'b0;
            lock_p     <= 1'b0;
            loss_p     <= 1'b0;
            en         <= 1'b0;
        end else begin
            st         <= st_n;
            tmr        <= tmr_n;
            tries      <= tries_n;
            band_start <= band_start_n;
            cal_start  <= cal_start_n;
            cal_abort  <= cal_abort_n;
            lock_fail  <= lock_fail_n;
            cal_done   <= cal_done_n;
            lock_p     <= lock_p_n;
            loss_p     <= lose;
            en         <= (st_n != S_OFF) && (st_n != S_FAIL);
        end
    end

    // hold and det_en: also set (cleared) at once while ref_ok is low, which it is in reset too
    always_ff @(posedge clk or negedge ref_ok) begin
        if (!ref_ok) begin
            hold   <= 1'b1;
            det_en <= 1'b0;
        end else begin
            hold   <= (st_n == S_OFF) || (st_n == S_PRESET) || (st_n == S_BAND) ||
                      (st_n == S_FAIL);
            det_en <= (st_n == S_CAL);
        end
    end
endmodule
