// Reset test of ttd_tile_ctrl in Icarus (benches/rows/logic.py): every input but rst_n unknown (X) or
// floating (Z), reset held, then released with the port idle. After reset every output of every
// channel must be known (no X, no Z) and at its reset value: coarse 0 (c = 0000), fine 0, the gain
// step of coarse 0 (the gain plan in the README: step 3), trim mid-code 32 and pd low (channel on).
// Prints reset_failures = N.
`timescale 1ns / 1ps

module ttd_tile_ctrl_reset_tb;
    logic        clk = 1'b0;
    logic        rst_n;
    logic        wr_en, load, wr_pd;
    logic [1:0]  wr_addr;
    logic [2:0]  wr_coarse;
    logic [3:0]  wr_fine;
    logic [5:0]  wr_trim;
    logic [15:0] c;
    logic [15:0] f;
    logic [7:0]  g;
    logic [23:0] t;
    logic [3:0]  pd;
    int          failures = 0;

    localparam logic [4:1] C_RESET = 4'b0000;
    localparam logic [3:0] F_RESET = 4'd0;
    localparam logic [1:0] G_RESET = 2'd3;      // gain plan, coarse 0: step 3 (g1 g0 = 11)
    localparam logic [5:0] T_RESET = 6'd32;     // trim mid-code
    localparam logic       P_RESET = 1'b0;      // channel on

    ttd_tile_ctrl dut (.*);

    always #5 clk = ~clk;

    // any bit X or Z (bit by bit: this Icarus's $isunknown misreads a concatenation)
    function automatic bit unknown(input logic [67:0] v);
        foreach (v[i]) if (v[i] === 1'bx || v[i] === 1'bz) return 1'b1;
        return 1'b0;
    endfunction

    task automatic check(input string when_);
        int bad = 0;
        if (unknown({c, f, g, t, pd})) begin
            $display("FAIL %s: unknown output c=%h f=%h g=%h t=%h pd=%b", when_, c, f, g, t, pd);
            failures++;
            return;
        end
        for (int n = 0; n < 4; n++)
            if (c[4*n +: 4] !== C_RESET || f[4*n +: 4] !== F_RESET || g[2*n +: 2] !== G_RESET ||
                t[6*n +: 6] !== T_RESET || pd[n] !== P_RESET) begin
                $display("FAIL %s: channel %0d c=%b f=%b g=%b t=%0d pd=%b, reset values c=%b f=%b g=%b t=%0d pd=%b",
                         when_, n, c[4*n +: 4], f[4*n +: 4], g[2*n +: 2], t[6*n +: 6], pd[n],
                         C_RESET, F_RESET, G_RESET, T_RESET, P_RESET);
                bad++;
            end
        if (bad) failures++;
        else $display("ok   %s: every channel c=%b f=%b g=%b t=%0d pd=%b", when_,
                      C_RESET, F_RESET, G_RESET, T_RESET, P_RESET);
    endtask

    initial begin
        // power-up: everything unknown, then reset asserted with the port still unknown
        {wr_en, load, wr_addr, wr_coarse, wr_fine, wr_trim, wr_pd} = 'x;
        rst_n = 1'bx;
        #2 rst_n = 1'b0;
        #1 check("reset asserted, before any clock edge, port X");
        repeat (2) @(posedge clk);
        #1 check("reset held over two clock edges, port X");
        {wr_en, load, wr_addr, wr_coarse, wr_fine, wr_trim, wr_pd} = 'z;
        @(posedge clk);
        #1 check("reset held, port floating (Z)");
        // release with the port idle (wr_en and load low, data unknown)
        @(negedge clk);
        wr_en = 1'b0; load = 1'b0; {wr_addr, wr_coarse, wr_fine, wr_trim, wr_pd} = 'x;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("three edges after release, port idle");
        // a load with no word written: the shadows' reset values reach the outputs
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
        #1 check("a load after reset, nothing written");
        // a word in every channel, then reset again asynchronously in mid-cycle
        for (int n = 0; n < 4; n++) begin
            @(negedge clk) begin
                wr_en = 1'b1; wr_addr = n; wr_coarse = 3'd4; wr_fine = 4'd9; wr_trim = 6'd5; wr_pd = 1'b1;
            end
        end
        @(negedge clk) begin wr_en = 1'b0; load = 1'b1; end
        @(negedge clk) load = 1'b0;
        if (c !== 16'hffff || f !== 16'h9999 || t !== {4{6'd5}} || pd !== 4'hf)
            begin $display("FAIL word 4/9/5/1 not loaded: c=%h f=%h t=%h pd=%b", c, f, t, pd); failures++; end
        #2 rst_n = 1'b0;
        #1 check("reset asserted mid-cycle after a word");
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) load = 1'b1;
        @(negedge clk) load = 1'b0;
        #1 check("a load after the second reset (shadows cleared too)");
        $display("reset_failures = %0d", failures);
        $finish;
    end
endmodule
