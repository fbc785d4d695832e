// ttd_ctrl: control logic of one true-time-delay channel (ttd_channel's code pins); the tile's logic
// (rtl/ttd_tile_ctrl.sv) holds four of it.
//
// A word (coarse 0..7, fine 0..15, trim 0..63, pd) is written into a shadow register over a parallel
// port; a load strobe copies the decoded shadow to the output register, so that every channel of a
// tile that shares the strobe switches on the same clock edge. Outputs come straight from
// flip-flops: the code pins see no decoder glitch while a word is written.
//
//   coarse -> c[4:1]: thermometer, code n sets c1..cn (section k long when ck = 1), so a larger
//             code only adds long sections; 5..7 saturate at 4, the longest delay.
//   fine   -> f[3:0]: binary vernier word, f3 the MSB, the same for every bank.
//   coarse -> g[1:0]: gain step from the gain plan (one step for each coarse code; a table, so
//             that a new plan changes one line).
//   trim   -> t[5:0]: binary delay trim word, t5 the MSB (ttd_trim at the line's near end: code k
//             switches k units in on each line).
//   pd     -> pd:     power-down, high = off (the channel's pin pd).
//
// One clock domain. rst_n (active low) clears asynchronously to coarse 0, fine 0, the gain step of
// coarse 0, trim mid-code 32 and pd low (channel on), so that the channel sits at its shortest
// delay with its trim centred before any word is written; its release is timed as a port input
// (flow/constraint.sdc), common to the tile's four channels (no synchroniser in the tile).
// If wr_en and load are high on the same edge, the outputs take the shadow as it was before that
// edge (the load copies the register, not the port).

`timescale 1ns / 1ps

module ttd_ctrl (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous clear, active low
    input  logic       wr_en,       // write the word on the port into the shadow register
    input  logic [2:0] wr_coarse,   // coarse code 0..7 (5..7 act as 4)
    input  logic [3:0] wr_fine,     // fine word 0..15
    input  logic [5:0] wr_trim,     // trim word 0..63
    input  logic       wr_pd,       // power-down bit, high = off
    input  logic       load,        // copy the shadow, decoded, to the outputs
    output logic [4:1] c,           // coarse thermometer, c[k] to pin ck
    output logic [3:0] f,           // fine word, f[i] to pin fi
    output logic [1:0] g,           // gain step, g[i] to pin gi
    output logic [5:0] t,           // trim word, t[i] to pin ti
    output logic       pd           // to pin pd
);

    localparam logic [5:0] TRIM_RESET = 6'd32;     // mid-code: the trim's centre, as the benches

    // ---- gain plan: gain step (g1 g0) for the saturated coarse code. Every code uses step 3, the
    // highest gain, which crosses none of the pair (NF at 1 GHz, tt, noise bench: 19.14 dB, 21.17 at
    // step 0); one step serves every code (gain spread 0.06 to 0.10 dB over the corners), and the
    // lower steps trim the gain down by up to about 3 dB. A case table rather than a parameter
    // array, which Icarus does not take.
    function automatic logic [1:0] gain_plan(input logic [2:0] coarse);
        case (coarse)
            3'd0:    gain_plan = 2'd3;
            3'd1:    gain_plan = 2'd3;
            3'd2:    gain_plan = 2'd3;
            3'd3:    gain_plan = 2'd3;
            default: gain_plan = 2'd3;      // coarse 4 (the caller saturates)
        endcase
    endfunction

    // ---- shadow register: written at will, seen by the channel only on a load
    logic [2:0] sh_coarse;
    logic [3:0] sh_fine;
    logic [5:0] sh_trim;
    logic       sh_pd;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sh_coarse <= 3'd0;
            sh_fine   <= 4'd0;
            sh_trim   <= TRIM_RESET;
            sh_pd     <= 1'b0;
        end else if (wr_en) begin
            sh_coarse <= wr_coarse;
            sh_fine   <= wr_fine;
            sh_trim   <= wr_trim;
            sh_pd     <= wr_pd;
        end
    end

    // ---- decode of the shadow (combinational; registered below)
    logic [2:0] sat;        // coarse code saturated at 4
    logic [4:1] therm;

    always_comb begin
        sat = (sh_coarse > 3'd4) ? 3'd4 : sh_coarse;
        for (int k = 1; k <= 4; k++)
            therm[k] = (sat >= k);          // code n sets c1..cn
    end

    // ---- output register: changes only on a load, all bits on one edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c  <= 4'b0000;
            f  <= 4'd0;
            g  <= gain_plan(3'd0);
            t  <= TRIM_RESET;
            pd <= 1'b0;
        end else if (load) begin
            c  <= therm;
            f  <= sh_fine;
            g  <= gain_plan(sat);
            t  <= sh_trim;
            pd <= sh_pd;
        end
    end

endmodule
