// Reset test of qclk_ctrl (Icarus): every input unknown except clk, rst_n and the APB strobes
// psel and penable (held low: a bus master drives them from its own reset). Checks every
// output bit at each falling edge of clk from the 2nd to the 8th cycle of reset and for
// RUN_CYC cycles after its release (through the preset and the band search, into the lock
// wait); a bit that is ever x or z is counted once. Prints one line per unknown bit, then
// `x_bits = N` and `bits = M`. Bit 45 (ref_lost, the newest output) is the last. fb is unknown
// and has no edge, so the reference monitor's fb-domain flops hold their reset values.
`timescale 1ns / 1ps
module tb_reset;
    localparam int RUN_CYC = 700;
    localparam int M = 46;

    logic clk, rst_n, psel, penable, pwrite, fb, cmp_duty_i, cmp_duty_q, cmp_quad;
    logic [3:0] paddr;
    logic [7:0] pwdata;
    wire  [7:0] prdata;
    wire        cmp_clk, en, hold, det_en, det_chop, locked, lost_lock, lock_fail, cal_done;
    wire        cal_fail, ref_lost;
    wire  [2:0] band;
    wire  [1:0] ratio;
    wire  [3:0] icp;
    wire  [5:0] ixt, qxt, qdt;

    qclk_ctrl dut (
        .clk(clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .fb(fb), .cmp_duty_i(cmp_duty_i),
        .cmp_duty_q(cmp_duty_q), .cmp_quad(cmp_quad), .cmp_clk(cmp_clk), .en(en), .hold(hold),
        .band(band), .ratio(ratio), .icp(icp), .ixt(ixt), .qxt(qxt), .qdt(qdt),
        .det_en(det_en), .det_chop(det_chop), .locked(locked), .lost_lock(lost_lock),
        .lock_fail(lock_fail), .cal_done(cal_done), .cal_fail(cal_fail),
        .ref_lost(ref_lost)
    );

    // output bits, named in the order of the vector below (LSB first)
    wire [M-1:0] outs = {ref_lost, lock_fail, cal_fail, cal_done, lost_lock, locked, det_chop,
                         det_en, qdt, qxt, ixt, icp, ratio, band, hold, en, cmp_clk, prdata};
    reg  [M-1:0] bad;
    integer checks;

    task automatic check_outputs;
        for (int i = 0; i < M; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1'b1;
        checks = checks + 1;
    endtask

    initial begin
        bad = '0;
        checks = 0;
        clk = 1'b0;
        rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'bx;
        paddr = 4'bxxxx;
        pwdata = 8'hxx;
        fb = 1'bx;
        cmp_duty_i = 1'bx;
        cmp_duty_q = 1'bx;
        cmp_quad = 1'bx;
        // reset: 10 cycles, outputs checked from the 2nd falling edge on
        for (int k = 0; k < 10; k++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            if (k >= 1 && k < 8) check_outputs();
        end
        rst_n = 1'b1;
        for (int k = 0; k < RUN_CYC; k++) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            check_outputs();
        end
        for (int i = 0; i < M; i++)
            if (bad[i]) $display("unknown output bit %0d", i);
        $display("checks = %0d", checks);
        $display("x_bits = %0d", $countones(bad));
        $display("bits = %0d", M);
        $finish;
    end
endmodule
