# Timing constraints of ttd_tile_ctrl (flow/config.mk).
# Clock 10 ns (100 MHz): the port is a tile's configuration register, written from the chip's
# serial control bus at a few tens of MHz at most; the code pins are static between loads, so
# nothing gains from a faster clock, and 10 ns leaves the slow corner wide margin.
current_design ttd_tile_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Inputs from the tile's register bus, launched on the same clock: 20 % of the period.
set_input_delay  [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
# Outputs to the channel's code pins (static CMOS gates): 20 % of the period for the wire to them.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# Inputs driven by a tile register, outputs loaded by the code-pin drivers' gates and their wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
