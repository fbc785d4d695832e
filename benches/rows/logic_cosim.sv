// Bench-side wrapper of ttd_ctrl for ngspice's d_cosim (benches/rows/logic.py): one input vector and
// one output vector, as d_cosim maps them bit by bit, most significant first.
//   din  = {clk, rst_n, wr_en, load, wr_coarse[2:0], wr_fine[3:0]}
//   dout = {c[4:1], f[3:0], g[1:0]}
`timescale 1ns / 1ps

module ttd_ctrl_cosim (
    input  logic [10:0] din,
    output logic [9:0]  dout
);
    logic [4:1] c;
    logic [3:0] f;
    logic [1:0] g;

    ttd_ctrl dut (
        .clk(din[10]), .rst_n(din[9]), .wr_en(din[8]), .load(din[7]),
        .wr_coarse(din[6:4]), .wr_fine(din[3:0]),
        .c(c), .f(f), .g(g)
    );

    assign dout = {c, f, g};
endmodule
