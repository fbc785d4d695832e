* rterm: design run (no row reads it) of the termination's two halves at the channel's levels: the
* far R_T's lvt NMOS in triode (W 9 L 0.15, gate on vdd) and its two res_high_po units (w 5.73 l 1.68
* in parallel), each at 25 mV DC (the far end's level): R = V / I (the level is small enough that
* V / I reads as the slope).
Vdd vdd 0 {vdd}
Vm dm 0 dc 25m
XM dm vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=0.58 ps=19.16
Vp dp 0 dc 25m
XR1 dp 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.68
XR2 dp 0 0 sky130_fd_pr__res_high_po w=5.73 l=1.68
.control
op
let rmos = 25m / abs(i(Vm))
let rpoly = 25m / abs(i(Vp))
print rmos rpoly
echo "r_mos_ohm = $&rmos"
echo "r_poly_ohm = $&rpoly"
.endc
.end
