* rterm: design run (no row reads it) of the far termination R_T as built in ttd_amp, and of its two
* halves, at the far end's DC level (25 mV): the lvt NMOS in triode (W 6.9 L 0.15, gate on vdd), the
* three res_high_po units (w 5.73 l 1.9 in parallel), and both together. R = V / I (the level is
* small enough that V / I reads as the slope). Design notes, "Crossings: res and cap against the
* transistors".
Vdd vdd 0 {vdd}
Vm dm 0 dc 25m
XM dm vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=6.9 l=0.15 nf=2 ad=1.0 as=2.0 pd=0.58 ps=14.96
Vp dp 0 dc 25m
XR1 dp 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.9
XR2 dp 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.9
XR3 dp 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.9
.control
* one thread a run
set num_threads=1
op
let rmos = 25m / abs(i(Vm))
let rpoly = 25m / abs(i(Vp))
let rt = 25m / abs(i(Vm) + i(Vp))
echo "r_mos_ohm = $&rmos"
echo "r_poly_ohm = $&rpoly"
echo "r_t_ohm = $&rt"
.endc
.end
