// Calibration controller for d_cosim

`timescale 1ns/1ps

module cal_ctrl_cosim (
    input  [3:0] in,
    output [9:0] out
);

    // d_cosim makes the first node in each bracket the MSB: in = {clk, rst_n, late1, late2}, out = {code1[3:0], code2[3:0], frozen1, frozen2}
    cal_ctrl core (
        .clk     (in[3]),
        .rst_n   (in[2]),
        .late1   (in[1]),
        .late2   (in[0]),
        .code1   (out[9:6]),
        .code2   (out[5:2]),
        .frozen1 (out[1]),
        .frozen2 (out[0])
    );

endmodule
