// cal_tb_top: rtl/qclk_cal.sv for the Verilator testbench tests/cases/cal_tb.cpp. It passes
// every port through unchanged, with abort renamed abort_i: Verilator renames a port called
// abort in its C++ model (a common C++ word), and the testbench sets it by this name.
`timescale 1ns / 1ps
module cal_tb_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort_i,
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
    qclk_cal u_cal (
        .clk(clk), .rst_n(rst_n), .start(start), .abort(abort_i), .settle(settle),
        .cmp_duty_i(cmp_duty_i), .cmp_duty_q(cmp_duty_q), .cmp_quad(cmp_quad),
        .cmp_clk(cmp_clk), .det_chop(det_chop), .ixt(ixt), .qxt(qxt), .qdt(qdt),
        .busy(busy), .done(done), .fail(fail), .fail_bits(fail_bits)
    );
endmodule
