// qclk_lockdet: feedback counter, lock and loss-of-lock detector of qclk.
//
// What it does
//   Counts the divided feedback clock `fb` against the reference `clk` and decides lock:
//   - In the fb domain a 6-bit Johnson (twisted-ring) counter advances on every rising edge
//     of fb (12 states). A Johnson counter changes one bit an edge and has at most one gate
//     between its flops, so it runs as fast as a flop toggles and its bits can be sampled by
//     another clock: a sample is always the state before or after the edge in flight.
//     It is self-correcting: bit 0 takes not(bit 5) and (bit 1 or not bit 4) instead of
//     not(bit 5) alone. On the 12 states of the count the extra term is always 1 (a state of
//     the count with bit 4 set and bit 5 clear is 011111), so the count is unchanged; from any
//     of the 52 other states (which a plain Johnson counter never leaves: they form five other
//     cycles, and only reset would end them) it reaches the count within 19 fb edges (every
//     one of the 64 states simulated).
//   - Each of its bits is sampled on the falling edge of clk and then crosses into the
//     reference domain through a 2-flop synchroniser on the rising edge. At lock the divided
//     feedback's edges sit next to the reference's rising edges (the PFD aligns them, within
//     its static offset of tens of picoseconds, the reference buffer's and the routes'
//     delays), so the falling-edge sample, half a reference period from them, sees a settled
//     count: the count of a locked loop has no sampling ambiguity, and a slip is counted
//     exactly. (While the loop is far from lock the sample may fall next to an fb edge: then
//     it is the state before or after it, as above.)
//     The synchronised state is decoded (0..11) and differenced against the previous cycle's,
//     modulo 12: `fb_inc` is the number of fb rising edges in the last reference cycle (0..11).
//     fb itself is not sampled by clk: at lock fb runs at the reference frequency, so sampling
//     it with clk would alias (every sample would fall at the same phase of fb).
//   - Over windows of W reference cycles the increments are summed. Acquiring (en = 1, not
//     locked): a window is good when its count is within +/-1 of W (the divided feedback runs
//     at the reference frequency at lock; +/-1 is the sampling ambiguity of a fb edge that sits
//     next to the sampling edge while the loop still pulls in). `locked` rises after K
//     consecutive good windows whose summed slip (count - W, added over those windows) is also
//     within +/-1, i.e. a frequency error below 1/(K W) = 0.4 %.
//   - Locked: every window's slip (count - W) is added to an accumulator, which counts the
//     cycles the feedback has slipped against the reference since lock. It leaks: after LEAK
//     windows in a row without a slip, it moves one count toward zero (LEAK = 64 windows:
//     2048 reference cycles, 20.48 us). Loss of lock: a window whose count is off by more than
//     2, or an accumulator beyond +/-1 after a window's slip. So one slip is forgiven after
//     20.48 us without another; two slips of the same sign less than LEAK windows apart drop
//     lock, two that are more than LEAK windows apart do not. Then `loss` pulses for one
//     cycle, `locked` falls and acquisition starts again.
//   - Resolution. Lock is entered at a frequency error below 1/(K W) = 1/256 (0.39 %); a steady
//     error is flagged once it slips one cycle in less than LEAK windows, i.e. at an error of
//     1/(LEAK W) = 1/2048 (0.049 %) or more, after its second slip: a 0.1 % error slips every
//     1000 cycles and is flagged within about 2000 cycles and a window. A steady error below
//     0.049 % is not flagged (the leak keeps up); a gross error (a window off by 3 counts or
//     more, 9 % in one window) is flagged at the end of that window. A loop that locks and
//     loses lock again and again (an error between the two) shows in the register block's
//     counts of locks and losses.
//   - en = 0 clears the windows, the accumulator and `locked` (the sequencer holds it low while
//     hold presets the loop); so does clr_n low, at once and with no clock (qclk_refmon's
//     ref_ok: the reference found absent, and reset); fb_inc runs regardless (the band search
//     uses it).
//
// Timing (clk = reference, 100 MHz)
//   fb_inc lags fb by 3.5 reference cycles (the falling-edge sample, 2 synchroniser flops and
//   the difference register). Window W = 32 cycles (0.32 us); lock after K = 8 good windows:
//   256 cycles = 2.56 us from the first window in which the loop is within +/-1 count; a gross
//   loss (count off by > 2) is flagged at the end of the window it happens in, at most W + 4
//   cycles later; a second slip at the end of its window.
//   The fb domain's counter takes the same asynchronous reset; its release is asynchronous to
//   fb, and one next to an fb edge can lose that one edge, which only shifts the first count.
//
// What changed and why (this version): LEAK 64 windows (was 32, which forgave one slip in 33
//   windows, so that a steady error of 0.1 % was flagged only at the margin and one just below
//   never); clr_n clears the windows and `locked` asynchronously while the reference is found
//   absent (before, `locked` stayed high while the reference was stopped, since every flop here
//   runs on it).
`timescale 1ns / 1ps
module qclk_lockdet #(
    parameter int unsigned W    = 32,   // window length (reference cycles)
    parameter int unsigned K    = 8,    // good windows for lock
    parameter int unsigned LEAK = 64    // windows without a slip before the accumulator leaks
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clr_n,       // clears the windows and `locked` at once (ref_ok)
    input  logic       fb,
    input  logic       en,
    output logic [3:0] fb_inc,
    output logic       locked,
    output logic       loss
);
    localparam int unsigned JW = 6;                 // Johnson counter bits (2*JW = 12 states)
    localparam int unsigned CW = 10;                // window count width (up to 11*W)
    localparam int unsigned WW = $clog2(W);
    localparam int unsigned KW = $clog2(K + 1);
    localparam int unsigned LW = $clog2(LEAK);

    // ---- fb domain: Johnson counter ----------------------------------------------------------
    logic [JW-1:0] jc;
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) jc <= '0;
        else        jc <= {jc[JW-2:0], ~jc[JW-1] & (jc[1] | ~jc[JW-2])};
    end

    // ---- reference domain: falling-edge sample, synchroniser, decode, increment ------------
    logic [JW-1:0] s0, s1, s2;
    logic [3:0]    v_prev;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) s0 <= '0;
        else        s0 <= jc;
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= '0;
            s2 <= '0;
        end else begin
            s1 <= s0;
            s2 <= s1;
        end
    end

    // state value: msb 0 -> number of ones (0..JW-1); msb 1 -> 2*JW - number of ones (JW..2JW-1)
    function automatic logic [3:0] jdecode(input logic [JW-1:0] s);
        logic [3:0] ones;
        ones = 4'd0;
        for (int i = 0; i < JW; i++) ones = ones + {3'd0, s[i]};
        if (s[JW-1]) return 4'(2 * JW) - ones;
        else         return ones;
    endfunction

    logic [3:0] v_now, inc_next;
    assign v_now = jdecode(s2);
    always_comb begin
        if (v_now >= v_prev) inc_next = v_now - v_prev;
        else                 inc_next = v_now + 4'(2 * JW) - v_prev;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            v_prev <= '0;
            fb_inc <= '0;
        end else begin
            v_prev <= v_now;
            fb_inc <= inc_next;
        end
    end

    // ---- windows ---------------------------------------------------------------------------
    logic [WW-1:0]   cyc;
    logic [CW-1:0]   cnt;
    logic [KW-1:0]   good;
    logic signed [5:0] acc;
    logic [LW-1:0]   lk;          // locked windows in a row without a slip, while acc != 0

    logic [CW-1:0]        wcount;
    logic signed [CW+1:0] slip;       // count - W
    logic signed [CW+1:0] acc_new;
    logic signed [5:0]    acc_leak;   // acc one count nearer zero
    logic                 win_end, within1, within2, acc1;

    assign win_end = (cyc == WW'(W - 1));
    assign wcount  = cnt + {{(CW - 4){1'b0}}, fb_inc};
    assign slip    = $signed({2'b00, wcount}) - $signed((CW + 2)'(W));
    assign acc_new = slip + {{(CW - 4){acc[5]}}, acc};
    assign within1 = (slip >= -1) && (slip <= 1);
    assign within2 = (slip >= -2) && (slip <= 2);
    assign acc1    = (acc_new >= -1) && (acc_new <= 1);
    assign acc_leak = (acc > 0) ? acc - 6'sd1 : acc + 6'sd1;

    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            cyc    <= '0;
            cnt    <= '0;
            good   <= '0;
            acc    <= '0;
            lk     <= '0;
            locked <= 1'b0;
            loss   <= 1'b0;
        end else if (!en) begin
            cyc    <= '0;
            cnt    <= '0;
            good   <= '0;
            acc    <= '0;
            lk     <= '0;
            locked <= 1'b0;
            loss   <= 1'b0;
        end else begin
            loss <= 1'b0;
            if (!win_end) begin
                cyc <= cyc + 1'b1;
                cnt <= wcount;
            end else begin
                cyc <= '0;
                cnt <= '0;
                if (!locked) begin
                    if (within1 && (acc_new >= -8) && (acc_new <= 8)) begin
                        if (good == KW'(K - 1)) begin
                            good <= '0;
                            acc  <= '0;
                            lk   <= '0;
                            if (acc1) locked <= 1'b1;
                        end else begin
                            good <= good + 1'b1;
                            acc  <= acc_new[5:0];
                        end
                    end else begin
                        good <= '0;
                        acc  <= '0;
                    end
                end else begin
                    if (within2 && acc1) begin
                        if (slip != 0) begin
                            acc <= acc_new[5:0];
                            lk  <= '0;
                        end else if (acc == 6'sd0) begin
                            lk  <= '0;
                        end else if (lk == LW'(LEAK - 1)) begin
                            acc <= acc_leak;        // LEAK windows without a slip: leak
                            lk  <= '0;
                        end else begin
                            lk  <= lk + 1'b1;
                        end
                    end else begin
                        locked <= 1'b0;
                        loss   <= 1'b1;
                        good   <= '0;
                        acc    <= '0;
                    end
                end
            end
        end
    end
endmodule
