// qclk_regs: register block of qclk (APB subset, 4-bit address, 8-bit data).
//
// What it does
//   Bus: psel, penable, pwrite, paddr[3:0], pwdata[7:0], prdata[7:0]; no pready (always
//   ready, no wait states) and no pslverr. A write takes effect at the end of its access phase
//   (psel & penable & pwrite). A read is captured into prdata at the end of its setup phase
//   (psel & !penable & !pwrite) and held, so prdata is a flop output: valid through the access
//   phase, and never unknown when the bus is idle.
//
//   addr  name    bits (reset)            meaning
//   0x0   CTRL    [1:0] ratio (3)          divide ratio N = 4 + ratio; a write that changes it
//                                          restarts the sequence (band search, lock, cal)
//                 [2]   band_ovr (0)       1: use BAND.value instead of the band search
//                 [3]   trim_ovr (0)       1: use the IXT/QXT/QDT values instead of calibration
//                 [4]   auto_cal (1)       1: calibrate after every lock
//                 [7:5] -                  read 0, writes ignored
//   0x1   STATUS  [0] locked [1] lost_lock (write 1 to clear) [2] cal_done [3] cal_fail
//                 [6:4] sequencer state (0 off, 1 preset, 2 band, 3 lock, 4 cal, 5 run, 6 fail)
//                 [7] lock_fail (the sequencer gave up after its lock attempts; cleared by a
//                 relock or a ratio change); the other bits are read-only
//   0x2   BAND    write [2:0] override value (4); read [2:0] band in use, [6:4] override value
//   0x3   PUMP4   [3:0] pump code for N = 4   (reset: rtl/qclk_pump_table.svh)
//   0x4   PUMP5   [3:0] pump code for N = 5
//   0x5   PUMP6   [3:0] pump code for N = 6
//   0x6   PUMP7   [3:0] pump code for N = 7
//   0x7   IXT     write [5:0] override value (32); read [5:0] ixt in use (the calibration's
//                 result while trim_ovr = 0)
//   0x8   QXT     the same for qxt
//   0x9   QDT     the same for qdt
//   0xA   SETTLE  [7:0] calibration settle, cmp_clk cycles after each trim change (8; 0 acts
//                 as 1)
//   0xB   CALRES  read [0] ixt out of range [1] qxt out of range [2] qdt out of range
//                 [3] calibration busy
//   0xC   CMD     write 1 to act, reads 0 (no state): [0] cal_start: calibrate now (in RUN,
//                 without trim_ovr; ignored elsewhere); [1] relock: restart the sequence (from
//                 any state); [7:2] ignored
//   0xD   LOCKS   read [7:0] locks since cleared (entries into CAL or RUN from LOCK), held at
//                 255; a write (any data) clears it
//   0xE   LOSSES  read [7:0] losses since cleared (a loss of lock in CAL or RUN, by the lock
//                 detector or by a reference loss: each time lost_lock is set), held at 255; a
//                 write clears it
//   0xF   REFMON  [0] ref_lost: the reference was found absent (sticky, write 1 to clear; the
//                 pin ref_lost is high while it is absent); [7:1] read 0
//
// Bus timing: the bus is synchronous to clk (APB's PCLK is the reference): its inputs are
// sampled at clk's rising edge, with the setup and hold that the flow's constraints give them,
// and it can't be used while the reference is stopped (the sticky REFMON[0], STATUS[1] and the
// counts tell of it afterwards). Every register is a flop on clk. A write takes effect at the
// edge that ends its access phase. The requests to the sequencer (relock, cal_start, and
// code_req) are flops set at that edge: they act one edge later, so a read that follows at
// once sees the registers written but the sequencer's state of the edge before it acted; the
// next read sees that too. The sticky flags and counts are cleared at the write's own edge.
//
// Writes to a running loop: the loop codes in use (ratio, icp, band: flops in qclk_ctrl) change
// only while the sequencer holds the loop (hold high). A write that changes them restarts the
// sequence: a new ratio (relock_req, from any state, as the relock command), and, through
// code_req (the sequencer restarts on it in LOCK, CAL and RUN, where hold is low): a CTRL write
// that changes band_ovr, a BAND write of another value while band_ovr is set, a write of
// another pump code into the entry of the ratio in use. lost_lock is not set by such a
// restart. Writes of the trims (IXT, QXT, QDT with trim_ovr), of auto_cal and of SETTLE don't
// touch the loop and act at once (SETTLE at the next wait of a calibration); setting trim_ovr
// during a calibration aborts it (qclk_seq).
//
// What changed and why (this version): the requests come from flops (they were decoded from the
// bus pins straight into the sequencer's next state); writes that change the loop's codes
// restart it (code_req; before, a pump code, BAND or band_ovr write switched a locked loop's
// codes live); lost_lock moved here from the sequencer (set by its loss_p) with the counts LOCKS
// and LOSSES and the sticky ref_lost (REFMON); the bus is declared synchronous to the
// reference, with its timing above.
`timescale 1ns / 1ps
module qclk_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    // to the logic
    output logic [1:0] ratio,         // the register (qclk_ctrl loads the one in use)
    output logic [3:0] pump_cur,      // the pump table's entry of that ratio
    output logic       band_ovr,
    output logic [2:0] band_val,
    output logic       trim_ovr,
    output logic [5:0] ixt_val,
    output logic [5:0] qxt_val,
    output logic [5:0] qdt_val,
    output logic       auto_cal,
    output logic [7:0] settle,
    output logic       relock_req,
    output logic       cal_req,
    output logic       code_req,
    output logic       lost_lock,
    // events from the sequencer and the reference monitor
    input  logic       lock_p,
    input  logic       loss_p,
    input  logic       ref_ev,
    // read back
    input  logic       st_locked,
    input  logic       st_lock_fail,
    input  logic       st_cal_done,
    input  logic       st_cal_fail,
    input  logic [2:0] st_state,
    input  logic [2:0] band_use,
    input  logic [5:0] ixt_use,
    input  logic [5:0] qxt_use,
    input  logic [5:0] qdt_use,
    input  logic [2:0] cal_fail_bits,
    input  logic       cal_busy
);
    `include "qclk_pump_table.svh"

    logic [3:0] pump [4];
    logic wr, rd;
    assign wr = psel && penable && pwrite;
    assign rd = psel && !penable && !pwrite;

    logic [7:0] locks, losses;
    logic       ref_lost_st;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio      <= 2'd3;
            band_ovr   <= 1'b0;
            trim_ovr   <= 1'b0;
            auto_cal   <= 1'b1;
            band_val   <= 3'd4;
            ixt_val    <= 6'd32;
            qxt_val    <= 6'd32;
            qdt_val    <= 6'd32;
            settle     <= 8'd8;
            pump[0]    <= PUMP_CODE_N4;
            pump[1]    <= PUMP_CODE_N5;
            pump[2]    <= PUMP_CODE_N6;
            pump[3]    <= PUMP_CODE_N7;
        end else begin
            if (wr) begin
                case (paddr)
                    4'h0: begin
                        ratio      <= pwdata[1:0];
                        band_ovr   <= pwdata[2];
                        trim_ovr   <= pwdata[3];
                        auto_cal   <= pwdata[4];
                    end
                    4'h2: band_val <= pwdata[2:0];
                    4'h3: pump[0]  <= pwdata[3:0];
                    4'h4: pump[1]  <= pwdata[3:0];
                    4'h5: pump[2]  <= pwdata[3:0];
                    4'h6: pump[3]  <= pwdata[3:0];
                    4'h7: ixt_val  <= pwdata[5:0];
                    4'h8: qxt_val  <= pwdata[5:0];
                    4'h9: qdt_val  <= pwdata[5:0];
                    4'hA: settle   <= pwdata;
                    default: ;
                endcase
            end
        end
    end

    // requests to the sequencer: flops, set at the edge that ends the write's access phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            relock_req <= 1'b0;
            cal_req    <= 1'b0;
            code_req   <= 1'b0;
        end else begin
            cal_req    <= wr && (paddr == 4'hC) && pwdata[0];
            relock_req <= wr && (((paddr == 4'hC) && pwdata[1]) ||
                                 ((paddr == 4'h0) && (pwdata[1:0] != ratio)));
            code_req   <= wr && (((paddr == 4'h0) && (pwdata[2] != band_ovr)) ||
                                 ((paddr == 4'h2) && band_ovr && (pwdata[2:0] != band_val)) ||
                                 ((paddr == 4'(3 + ratio)) && (pwdata[3:0] != pump_cur)));
        end
    end

    // sticky flags and counts: set by the events, cleared by their writes (an event and a clear
    // at one edge: the event wins)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_lock   <= 1'b0;
            ref_lost_st <= 1'b0;
            locks       <= '0;
            losses      <= '0;
        end else begin
            if (loss_p)                                           lost_lock <= 1'b1;
            else if (wr && (paddr == 4'h1) && pwdata[1])          lost_lock <= 1'b0;
            if (ref_ev)                                           ref_lost_st <= 1'b1;
            else if (wr && (paddr == 4'hF) && pwdata[0])          ref_lost_st <= 1'b0;
            if (lock_p && (locks != 8'hFF))                       locks <= locks + 1'b1;
            else if (!lock_p && wr && (paddr == 4'hD))            locks <= '0;
            if (loss_p && (losses != 8'hFF))                      losses <= losses + 1'b1;
            else if (!loss_p && wr && (paddr == 4'hE))            losses <= '0;
        end
    end

    assign pump_cur = pump[ratio];

    logic [7:0] rdata;
    always_comb begin
        case (paddr)
            4'h0:    rdata = {3'b000, auto_cal, trim_ovr, band_ovr, ratio};
            4'h1:    rdata = {st_lock_fail, st_state, st_cal_fail, st_cal_done, lost_lock,
                              st_locked};
            4'h2:    rdata = {1'b0, band_val, 1'b0, band_use};
            4'h3:    rdata = {4'h0, pump[0]};
            4'h4:    rdata = {4'h0, pump[1]};
            4'h5:    rdata = {4'h0, pump[2]};
            4'h6:    rdata = {4'h0, pump[3]};
            4'h7:    rdata = {2'b00, ixt_use};
            4'h8:    rdata = {2'b00, qxt_use};
            4'h9:    rdata = {2'b00, qdt_use};
            4'hA:    rdata = settle;
            4'hB:    rdata = {4'h0, cal_busy, cal_fail_bits};
            4'hD:    rdata = locks;
            4'hE:    rdata = losses;
            4'hF:    rdata = {7'h00, ref_lost_st};
            default: rdata = 8'h00;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)  prdata <= 8'h00;
        else if (rd) prdata <= rdata;
    end
endmodule
