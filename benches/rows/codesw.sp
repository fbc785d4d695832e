* codesw: the differential output step of every code bit that changes in use, with no tone
* (design review L16, L18, P3, P4). One transient of the channel in its bench surroundings
* (benches/common/tb_channel.spice), the source at the stated level vdd x 0.7 a side and no tone.
* Twelve toggles through the pins' 1 kohm with 100 ps edges, one every TW = 80 ns from T0 = 20 ns,
* each a valid code change, at the gain plan's step (3) and fine 0:
*   c1 up, c2 up, c3 up, c4 up (coarse 0 -> 4), c4 down, c3 down, c2 down, c1 down (4 -> 0),
*   g0 down, g0 up (gain step 3 -> 2 -> 3), g1 down, g1 up (3 -> 1 -> 3).
* Post (meas.codesw): per toggle, the step (largest |voutd - value before| or |voutd - final
* value|, mV) and its settling to 0.1 mV of the final value, read as the mean of the window's last
* 30 ns, which must itself hold within 0.1 mV (rows code_step, code_step_tt). One analysis only: no
* operating point after a `tran`, so the coupled-inductor trap does not arise.
.include benches/common/tb_channel.spice
.param tw=80n t0=20n
Vdd vdd 0 {vdd}
Vsp sp 0 {0.7*vdd}
Vsn sn 0 {0.7*vdd}
Vt tdp tdn 0
Vlo lo 0 0
Vc1 cs1 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd} {t0+7*tw} {vdd} {t0+7*tw+0.1n} 0)
Vc2 cs2 0 pwl(0 0 {t0+tw} 0 {t0+tw+0.1n} {vdd} {t0+6*tw} {vdd} {t0+6*tw+0.1n} 0)
Vc3 cs3 0 pwl(0 0 {t0+2*tw} 0 {t0+2*tw+0.1n} {vdd} {t0+5*tw} {vdd} {t0+5*tw+0.1n} 0)
Vc4 cs4 0 pwl(0 0 {t0+3*tw} 0 {t0+3*tw+0.1n} {vdd} {t0+4*tw} {vdd} {t0+4*tw+0.1n} 0)
Vg0 gs0 0 pwl(0 {vdd} {t0+8*tw} {vdd} {t0+8*tw+0.1n} 0 {t0+9*tw} 0 {t0+9*tw+0.1n} {vdd})
Vg1 gs1 0 pwl(0 {vdd} {t0+10*tw} {vdd} {t0+10*tw+0.1n} 0 {t0+11*tw} 0 {t0+11*tw+0.1n} {vdd})
XT sp sn tdp tdn cs1 cs2 cs3 cs4 lo lo lo lo gs0 gs1 inp inn outp outn vdd tb_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xt.c1 xt.c2 xt.c3 xt.c4 xt.g0 xt.g1 vdd
tran 50p 1u
let tend = time[length(time)-1]
if tend < 0.9999e-6
  echo "ERROR: transient ended early"
  quit 1
end
let voutd = v(outp) - v(outn)
let c1 = v(xt.c1)
let c2 = v(xt.c2)
let c3 = v(xt.c3)
let c4 = v(xt.c4)
let g0 = v(xt.g0)
let g1 = v(xt.g1)
let vsup = v(vdd)
wrdata codesw.txt voutd c1 c2 c3 c4 g0 g1 vsup
.endc
.end
