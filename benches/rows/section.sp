* section: one section of the line (lumped transformer, bridge and banks) between 50 ohm per side
* Source: differential EMF 1 (0.5 a side) behind 50 ohm a side, at the line's 40 mV common mode
* (the level that the input stage's current sets in the channel); load: 50 ohm a side to the same
* level. Coarse bit and fine word through 1 kohm from static sources; fine code 0.
* Figure: step_ps = group delay at 1 GHz with the coarse bit at 1 minus at 0 (centred difference of
* the differential output's phase over 999 and 1001 MHz).
.include spice/ttd_section.spice
.include spice/ttd_xfmr.spice
Vdd vdd 0 {vdd}
Vcm cm 0 0.04
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp ap 50
Rsn sn an 50
Rlp bp cm 50
Rln bn cm 50
Vc cs 0 0
Rc cs c 1k
Vf f 0 0
Rf0 f f0 1k
Rf1 f f1 1k
Rf2 f f2 1k
Rf3 f f3 1k
XS ap an bp bn c f0 f1 f2 f3 vdd 0 ttd_section
.control
* one thread a run
set num_threads=1
save bp bn vdd
op
let vh = v(vdd)
set vhs = "$&vh"
ac lin 3 0.999e9 1.001e9
let pha = cph(v(bp)-v(bn))
let tau0 = -(pha[2]-pha[0])/(2*pi*(real(frequency[2])-real(frequency[0])))
let t0ps = tau0*1e12
* each ac makes a new plot: carry the short state's delay as a string
set t0s = "$&t0ps"
alter Vc dc = $vhs
ac lin 3 0.999e9 1.001e9
let phb = cph(v(bp)-v(bn))
let tau1 = -(phb[2]-phb[0])/(2*pi*(real(frequency[2])-real(frequency[0])))
let t1ps = tau1*1e12
let step = t1ps - $t0s
echo "tau_short_ps = $t0s"
echo "tau_long_ps = $&t1ps"
echo "step_ps = $&step"
.endc
.end
