* codesettle: how long a code change takes to reach its final delay and gain, with a 1 GHz tone
* (design review L16, L18, P3). One transient of the channel in its bench surroundings
* (benches/common/tb_channel.spice); a 1 GHz tone of 25 mV a side (50 mV differential EMF, small
* signal) on the stated level vdd x 0.7 from t = 0. The toggles of the codesw bench (c1 to c4 up,
* c4 to c1 down, g0 down and up, g1 down and up; gain plan step 3, fine 0), one every TW = 40 ns
* from T0 = 20 ns, each on a whole nanosecond so that the tone's periods start on it. Fixed 25 ps
* time step (40 points a period), as the wake bench's cycles are read.
* Post (meas.codesettle): per toggle, the tone's delay and gain over each period against the
* window's own final state (the mean of its periods from 25 ns after the toggle on, which must
* agree among themselves within 0.1 ps and 0.02 dB); the settling time is the end of the last
* period more than 0.5 ps or 0.1 dB off it (row code_settle). One analysis only.
.include benches/common/tb_channel.spice
.param tw=40n t0=20n
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} sin({0.7*vdd} 0.025 1g 0 0 0)
Vsn sn 0 dc {0.7*vdd} sin({0.7*vdd} -0.025 1g 0 0 0)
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
save sp sn outp outn xt.c1 xt.c2 xt.c3 xt.c4 xt.g0 xt.g1 vdd
tran 25p 500n 0 25p
let tend = time[length(time)-1]
if tend < 499.9e-9
  echo "ERROR: transient ended early"
  quit 1
end
let vsd = v(sp) - v(sn)
let vod = v(outp) - v(outn)
let c1 = v(xt.c1)
let c2 = v(xt.c2)
let c3 = v(xt.c3)
let c4 = v(xt.c4)
let g0 = v(xt.g0)
let g1 = v(xt.g1)
let vsup = v(vdd)
wrdata codesettle.txt vsd vod c1 c2 c3 c4 g0 g1 vsup
.endc
.end
