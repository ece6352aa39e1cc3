// qclk_refmon: reference monitor of qclk, run by the divided feedback clock.
//
// What it does
//   Everything else in qclk_ctrl runs on the reference clock, so while the reference is stopped
//   nothing there can act. This block watches the reference from the divided feedback clock
//   `fb`, which keeps running while the ring runs (en high), and acts on the reference domain
//   through asynchronous assertion, as a reset does:
//   - Reference domain: a 4-bit Gray count `gq` advances on every falling edge of clk (one bit
//     changes an edge, so a sample taken by another clock is always one of two adjacent
//     values). The falling edge keeps its changes half a reference period away from the fb
//     edges of a locked loop, which sit next to the reference's rising edges.
//   - fb domain: the count crosses through a 2-flop synchroniser on fb; `seen` (a flop) is set
//     when the synchronised count differs from the previous fb edge's. `m` counts the fb edges
//     in a row without a change; at the MISS-th, `ref_lost` (a flop, and a status pin of
//     qclk_ctrl) is set. The first change seen clears it. Each rise of ref_lost toggles `tog`.
//     m is a Johnson (twisted-ring) count of MISS/2 flops, cleared by `seen`: one gate between
//     its flops, and its last state (MISS - 1) decoded from two bits, so the fb domain, timed
//     at 400 MHz, has at most two gates between flops. (Past its last state it counts on, while
//     ref_lost stays set; tog toggles only when ref_lost rises. It is not self-correcting, and
//     needs not be: `seen` clears it at every reference period while the reference runs.)
//     With 16 states the count aliases only when 16 or more reference cycles fall between
//     two fb edges (fb below the reference / 16, 6.25 MHz at 100 MHz): the ring's slowest
//     (137 MHz in the sign-off's ring bench) divided by 7 gives fb of 19.6 MHz, 5.1 reference
//     cycles apart. A reference that runs shows a change within one of its periods plus the
//     sampling's one fb period: at most 4 + 1 fb edges in a row without a change at the
//     highest feedback (the ring's 1470 MHz at ff, divided by 4, against 100 MHz), against
//     MISS = 16.
//   - ref_ok (reference domain): a 3-flop chain, cleared asynchronously while ref_lost is high
//     (or rst_n low), released through the chain by the reference's rising edges once
//     ref_lost has fallen: low from the moment the loss is found until the third rising edge
//     after ref_lost falls. qclk_ctrl uses it as the asynchronous clear of the lock detector's
//     windows (locked falls at once), the asynchronous set of hold (the filter preset, the PFD
//     held reset: vctrl goes to the hold voltage instead of running to a rail) and the
//     asynchronous clear of det_en. Its release is synchronous to clk, so those flops see an
//     ordinary reset release.
//   - lost_ev (reference domain): tog crosses through a 2-flop synchroniser; lost_ev is high
//     for one reference cycle once the synchronised tog has changed: the sequencer restarts
//     then (a new preset, band search, lock and calibration) and the registers record the loss.
//     tog is stable from one loss to the next, so its crossing has no race with ref_ok: the
//     sequencer acts on lost_ev at the third rising edge after the reference returns, and
//     ref_ok rises at the fifth or later (ref_lost falls at the fourth fb edge after the Gray
//     count's first change, which comes at the first falling edge after the return: 12.5 ns or
//     more after the first rising edge at 400 MHz, past the second).
//   While en is low (OFF, FAIL) the ring is parked and fb stops: the monitor then sees no fb
//   edge and changes nothing, and nothing acts on the loop either.
//
// Timing
//   From the Gray count's last change (the reference's last falling edge) to ref_lost: MISS + 4
//   fb periods, to within one (the synchroniser's two flops, `seen`, and the edge that sets
//   ref_lost): 200 ns at lock with fb at 100 MHz; 50 ns with fb at 400 MHz. hold, locked and
//   det_en follow ref_lost through gates only, with no clock. After the reference returns:
//   ref_lost falls at the fourth fb edge after the first falling edge, the sequencer acts on
//   lost_ev at the third rising edge, ref_ok rises at the third rising edge after ref_lost
//   falls.
//
// What changed and why (this version): new; before it, a stopped reference went unseen while it
//   lasted (locked stayed high and the pump acted on feedback edges alone, so vctrl ran towards
//   a rail), and loss of lock was flagged only 30 cycles after the reference returned.
`timescale 1ns / 1ps
module qclk_refmon #(
    parameter int unsigned MISS = 16    // fb edges in a row without a reference count change
                                        // (even, at least 4)
) (
    input  logic clk,        // reference
    input  logic rst_n,      // asserted asynchronously, released synchronously to clk
    input  logic fb,         // divided feedback clock
    output logic ref_lost,   // fb domain: the reference is absent now
    output logic ref_ok,     // reference domain: low while the reference is found absent
    output logic lost_ev     // reference domain: one cycle, once the reference has returned
);
    localparam int unsigned MW = MISS / 2;     // Johnson count: MISS states

    // ---- reference domain: Gray count on the falling edge ------------------------------------
    logic [3:0] cb, gq;
    logic [3:0] cb_n;
    assign cb_n = cb + 4'd1;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cb <= '0;
            gq <= '0;
        end else begin
            cb <= cb_n;
            gq <= cb_n ^ (cb_n >> 1);
        end
    end

    // ---- fb domain: synchroniser, change, miss count, ref_lost, tog --------------------------
    logic [3:0]    gs1, gs2, gp;
    logic          seen, tog, last;
    logic [MW-1:0] m;
    // the Johnson count's state MISS - 1: the top bit set, the one below it clear
    assign last = m[MW-1] & ~m[MW-2];
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gs1      <= '0;
            gs2      <= '0;
            gp       <= '0;
            seen     <= 1'b0;
            m        <= '0;
            ref_lost <= 1'b0;
            tog      <= 1'b0;
        end else begin
            gs1  <= gq;
            gs2  <= gs1;
            gp   <= gs2;
            seen <= (gs2 != gp);
            m    <= seen ? '0 : {m[MW-2:0], ~m[MW-1]};
            if (seen) begin
                ref_lost <= 1'b0;
            end else if (last) begin
                ref_lost <= 1'b1;
                if (!ref_lost) tog <= ~tog;
            end
        end
    end

    // ---- reference domain: ref_ok chain, lost_ev ---------------------------------------------
    logic ok_rst_n;
    assign ok_rst_n = rst_n & ~ref_lost;
    logic [2:0] okc;
    always_ff @(posedge clk or negedge ok_rst_n) begin
        if (!ok_rst_n) okc <= '0;
        else           okc <= {okc[1:0], 1'b1};
    end
    assign ref_ok = okc[2];

    logic [2:0] ts;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ts <= '0;
        else        ts <= {ts[1:0], tog};
    end
    assign lost_ev = ts[2] ^ ts[1];
endmodule
