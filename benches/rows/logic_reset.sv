// Reset test of ttd_ctrl in Icarus (benches/rows/logic.py): every input but rst_n unknown (X) or
// floating (Z), reset held, then released with the port idle. After reset every output must be
// known (no X, no Z) and at its reset value: coarse 0 (c = 0000), fine 0, and the gain step of
// coarse 0 (the gain plan in the README: step 3). Prints reset_failures = N.
`timescale 1ns / 1ps

module ttd_ctrl_reset_tb;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       wr_en, load;
    logic [2:0] wr_coarse;
    logic [3:0] wr_fine;
    logic [4:1] c;
    logic [3:0] f;
    logic [1:0] g;
    int         failures = 0;

    localparam logic [4:1] C_RESET = 4'b0000;
    localparam logic [3:0] F_RESET = 4'd0;
    localparam logic [1:0] G_RESET = 2'd3;      // gain plan, coarse 0: step 3 (g1 g0 = 11)

    ttd_ctrl dut (.*);

    always #5 clk = ~clk;

    // any bit X or Z (bit by bit: this Icarus's $isunknown misreads a concatenation)
    function automatic bit unknown(input logic [9:0] v);
        foreach (v[i]) if (v[i] === 1'bx || v[i] === 1'bz) return 1'b1;
        return 1'b0;
    endfunction

    task automatic check(input string when_);
        if (unknown({c, f, g})) begin
            $display("FAIL %s: unknown output c=%b f=%b g=%b", when_, c, f, g);
            failures++;
        end else if (c !== C_RESET || f !== F_RESET || g !== G_RESET) begin
            $display("FAIL %s: c=%b f=%b g=%b, reset values c=%b f=%b g=%b",
                     when_, c, f, g, C_RESET, F_RESET, G_RESET);
            failures++;
        end else
            $display("ok   %s: c=%b f=%b g=%b", when_, c, f, g);
    endtask

    initial begin
        // power-up: everything unknown, then reset asserted with the port still unknown
        {wr_en, load, wr_coarse, wr_fine} = 'x;
        rst_n = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("reset asserted, before any clock edge, port X");
        repeat (2) @(posedge clk);
        #1 check("reset held over two clock edges, port X");
        {wr_en, load, wr_coarse, wr_fine} = 'z;
        @(posedge clk);
        #1 check("reset held, port floating (Z)");
        // release with the port idle (wr_en and load low, data unknown)
        @(negedge clk);
        wr_en = 1'b0; load = 1'b0; {wr_coarse, wr_fine} = 'x;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("three edges after release, port idle");
        // a load with no word written: the shadow's reset value reaches the outputs
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
        #1 check("a load after reset, nothing written");
        // a word, then reset again asynchronously in mid-cycle
        @(negedge clk) begin wr_en = 1'b1; wr_coarse = 3'd4; wr_fine = 4'd9; end
        @(negedge clk) begin wr_en = 1'b0; load = 1'b1; end
        @(negedge clk) load = 1'b0;
        if (c !== 4'b1111 || f !== 4'd9)
            begin $display("FAIL word 4/9 not loaded: c=%b f=%b", c, f); failures++; end
        #2 rst_n = 1'b0;
        #1 check("reset asserted mid-cycle after a word");
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
        #1 check("a load after the second reset (shadow cleared too)");
        $display("reset_failures = %0d", failures);
        $finish;
    end
endmodule
