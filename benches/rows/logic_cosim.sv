// Bench-side wrapper of ttd_tile_ctrl for ngspice's d_cosim (benches/rows/logic.py): the whole tile
// runs, and one input vector and one output vector carry the bits that d_cosim maps one by one, most
// significant first. The output vector is one channel's, chosen by the parameter CH (set at compile
// time, iverilog -P ttd_tile_ctrl_cosim.CH=n; the bench compiles one design a channel): a 68-bit
// output vector (all four channels) hung ngspice inside ivlng's step() at the first clock edge once
// analog models ran beside it, and the narrow one runs (benches/rows/logic.py says why each run still
// sees every address's words).
//   din  = {clk, rst_n, wr_en, load, wr_addr[1:0], wr_coarse[2:0], wr_fine[3:0], wr_trim[5:0], wr_pd}
//   dout = channel CH's {c4..c1, f3..f0, g1 g0, t5..t0, pd} (17 bits)
`timescale 1ns / 1ps

module ttd_tile_ctrl_cosim #(
    parameter int CH = 0
) (
    input  logic [19:0] din,
    output logic [16:0] dout
);
    logic [15:0] c;
    logic [15:0] f;
    logic [7:0]  g;
    logic [23:0] t;
    logic [3:0]  pd;

    ttd_tile_ctrl dut (
        .clk(din[19]), .rst_n(din[18]), .wr_en(din[17]), .load(din[16]),
        .wr_addr(din[15:14]), .wr_coarse(din[13:11]), .wr_fine(din[10:7]), .wr_trim(din[6:1]),
        .wr_pd(din[0]),
        .c(c), .f(f), .g(g), .t(t), .pd(pd)
    );

    assign dout = {c[4*CH +: 4], f[4*CH +: 4], g[2*CH +: 2], t[6*CH +: 6], pd[CH]};
endmodule
