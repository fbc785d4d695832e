// ttd_tile_ctrl: control logic of a tile of four true-time-delay channels (four ttd_ctrl, one a
// channel; rtl/ttd_ctrl.sv).
//
// Port: a word and a 2-bit channel address; wr_en writes the word into the addressed channel's
// shadow register only. One common load strobe copies all four shadows, decoded, to the four
// output registers on one clock edge, so that the whole tile steers at once. Outputs come straight
// from flip-flops (inside each ttd_ctrl). One clock domain; inputs are sampled on the rising edge.
//
// Word map (one channel; the datasheet's "Control word"): a 14-bit word and its 2-bit address:
//   port bits       field                                  channel n's output pins
//   wr_addr[1:0]    channel n = 0..3 that a write reaches  (none)
//   wr_coarse[2:0]  coarse code 0..7, 5..7 act as 4        c[4n+k-1] = pin ck, k = 1..4
//                   (thermometer: code m sets c1..cm)
//   wr_fine[3:0]    fine word 0..15, binary, f3 the MSB    f[4n+i]   = pin fi
//   (none)          gain step from the gain plan           g[2n+i]   = pin gi (step 3, g1 g0 = 11,
//                                                                     at every coarse code)
//   wr_trim[5:0]    trim word 0..63, binary, t5 the MSB    t[6n+i]   = pin ti
//   wr_pd           power-down, high = off                 pd[n]     = pin pd
// Control signals: wr_en (write the word into channel wr_addr's shadow), load (all four shadows to
// the outputs), rst_n (asynchronous clear, active low).
// Steering the tile: four writes (one an address, in any order; a channel not written keeps its
// shadow), then one load; the code pins of all four channels change on the load's clock edge. A
// write and a load on one edge: the load takes the shadows as they were before that edge.
// Reset (rst_n low, every channel, shadow and outputs): coarse 0, fine 0, gain step of coarse 0
// (3), trim 32 (mid-code), pd low (channel on). Its release is timed as a port input (launched on
// clk, flow/constraint.sdc); this block has no reset synchroniser.
// Flat output vectors (channel n at bits [W n + W-1 : W n]): one name a pin for the flow and for
// the bench's cosimulation (benches/rows/logic.py, logic_cosim.sv).

`timescale 1ns / 1ps

module ttd_tile_ctrl (
    input  logic        clk,
    input  logic        rst_n,      // asynchronous clear, active low, every channel
    input  logic        wr_en,      // write the word into channel wr_addr's shadow register
    input  logic [1:0]  wr_addr,    // channel 0..3
    input  logic [2:0]  wr_coarse,
    input  logic [3:0]  wr_fine,
    input  logic [5:0]  wr_trim,
    input  logic        wr_pd,
    input  logic        load,       // common strobe: every channel's shadow to its outputs
    output logic [15:0] c,          // channel n: c[4n+3:4n] = c4..c1
    output logic [15:0] f,          // channel n: f[4n+3:4n] = f3..f0
    output logic [7:0]  g,          // channel n: g[2n+1:2n] = g1 g0
    output logic [23:0] t,          // channel n: t[6n+5:6n] = t5..t0
    output logic [3:0]  pd          // channel n: pd[n]
);

    // ---- address decode: one write enable a channel (written out, one line a channel)
    logic [3:0] we;
    assign we[0] = wr_en & (wr_addr == 2'd0);
    assign we[1] = wr_en & (wr_addr == 2'd1);
    assign we[2] = wr_en & (wr_addr == 2'd2);
    assign we[3] = wr_en & (wr_addr == 2'd3);

    for (genvar n = 0; n < 4; n++) begin : ch
        ttd_ctrl u (
            .clk(clk), .rst_n(rst_n), .wr_en(we[n]),
            .wr_coarse(wr_coarse), .wr_fine(wr_fine), .wr_trim(wr_trim), .wr_pd(wr_pd),
            .load(load),
            .c(c[4*n +: 4]), .f(f[4*n +: 4]), .g(g[2*n +: 2]), .t(t[6*n +: 6]), .pd(pd[n])
        );
    end

endmodule
