// qclk_band: band search of qclk.
//
// What it does
//   With hold high (the sequencer holds it: the filter presets vctrl to the hold voltage), it
//   tries every band 0..7 in turn: sets the band, waits SETTLE reference cycles for the bias and
//   ring to follow (and for fb_inc's lag of 3.5 cycles), then sums fb_inc (fb rising edges per
//   reference cycle, from qclk_lockdet) over WB reference cycles. At lock the divided feedback
//   runs at the reference, so the wanted count is WB.
//   Rule: the band chosen is the one whose count at the hold voltage lies nearest to WB
//   (smallest |count - WB|); of two equally near, the one whose count is above WB. The hold
//   voltage sits inside every band's control range, so the nearest band leaves the loop the
//   most room to pull either way. No order of the bands' frequencies is assumed. If no band's
//   count is within WB/4 (25 %) of WB (a dead ring, a wrong ratio) the search still picks the
//   nearest and raises `far`; the sequencer's lock time-out then starts the search again.
//   The count resolution is one edge in WB (3 % for WB = 32); adjacent bands lie 10-30 % apart
//   at the hold voltage.
//
// Timing (clk = reference, 100 MHz)
//   8 bands x (SETTLE + WB) = 8 x (16 + 32) = 384 cycles = 3.84 us from `start` to `done`
//   (a one-cycle pulse); `band` holds the trial band during the search and the chosen band
//   after it. `start` during a search restarts it.
//
// What changed (this version): only this header (fb_inc's lag, now 3.5 cycles: qclk_lockdet
//   samples the fb counter on the falling edge of clk).
`timescale 1ns / 1ps
module qclk_band #(
    parameter int unsigned WB     = 32,   // count window (reference cycles)
    parameter int unsigned SETTLE = 16    // wait after each band change (reference cycles)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] fb_inc,
    output logic [2:0] band,
    output logic       busy,
    output logic       done,
    output logic       far
);
    localparam int unsigned CW = 10;                    // count width (up to 11 * WB)
    localparam int unsigned TW = $clog2(SETTLE + WB);

    logic [TW-1:0] t;          // cycle within a band's trial
    logic [2:0]    trial;
    logic [CW-1:0] cnt;
    logic [CW-1:0] best_dist;
    logic [2:0]    best_band;
    logic          best_above;

    logic [CW-1:0] cnt_next, dst;
    logic          above, better, last_cycle;

    assign cnt_next   = cnt + {{(CW - 4){1'b0}}, fb_inc};
    assign above      = (cnt_next > CW'(WB));
    assign dst       = above ? (cnt_next - CW'(WB)) : (CW'(WB) - cnt_next);
    assign better     = (dst < best_dist) || ((dst == best_dist) && above && !best_above);
    assign last_cycle = (t == TW'(SETTLE + WB - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t          <= '0;
            trial      <= '0;
            cnt        <= '0;
            best_dist  <= '1;
            best_band  <= '0;
            best_above <= 1'b0;
            band       <= 3'd4;
            busy       <= 1'b0;
            done       <= 1'b0;
            far        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                t          <= '0;
                trial      <= '0;
                cnt        <= '0;
                best_dist  <= '1;
                best_band  <= '0;
                best_above <= 1'b0;
                band       <= '0;
                busy       <= 1'b1;
                far        <= 1'b0;
            end else if (busy) begin
                if (t >= TW'(SETTLE)) cnt <= cnt_next;
                if (!last_cycle) begin
                    t <= t + 1'b1;
                end else begin
                    t   <= '0;
                    cnt <= '0;
                    if (better) begin
                        best_dist  <= dst;
                        best_band  <= trial;
                        best_above <= above;
                    end
                    if (trial == 3'd7) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (better) begin
                            band <= trial;
                            far  <= (dst > CW'(WB / 4));
                        end else begin
                            band <= best_band;
                            far  <= (best_dist > CW'(WB / 4));
                        end
                    end else begin
                        trial <= trial + 1'b1;
                        band  <= trial + 1'b1;
                    end
                end
            end
        end
    end
endmodule
