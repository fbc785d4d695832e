* burst: a 1 GHz tone switched on through the channel (coarse 0, fine 0, gain step 3: the gain plan),
* gain cycle by cycle over the first 100 ns against the settled gain (design review L13: the input
* stage's gate-bias loop re-centres under signal). Level pdbm: available power of the 100 ohm
* differential source, -10 dBm for the project row burst_gain_dev; `--at pdbm=X` for other levels
* (make receive-path runs the settled input P1dB at 1 GHz less 6 dB as well).
* The tone starts at zero phase at ton (no step in the source) and runs 150 ns: the gain over the last
* 10 ns is the settled gain (meas.burst checks that it no longer moves). One analysis only: no
* operating point is solved after a `tran` (coupled-inductor trap).
* Writes burst.txt (time, vsd, voutd, vg: the CG gate node); post: meas.burst.
.include benches/common/tb_channel.spice
.param pdbm=-10 ton=1n fin=1e9
* differential EMF amplitude for an available power P (dBm) into 100 ohm: sqrt(8 x 100 x P)
.param amp={sqrt(0.8)*exp(pdbm*ln(10)/20)}
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} sin({0.7*vdd} {amp/2} {fin} {ton} 0 0)
Vsn sn 0 dc {0.7*vdd} sin({0.7*vdd} {-amp/2} {fin} {ton} 0 0)
Vt tdp tdn 0
Vlo lo 0 0
Vhi hi 0 {vdd}
* codes: coarse 0, fine 0 (low), gain step 3 (g0 g1 high, the gain plan)
XT sp sn tdp tdn lo lo lo lo lo lo lo lo hi hi inp inn outp outn vdd tb_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn outp outn xt.xt.vg
tran 5p 151n
let tend = time[length(time)-1]
if tend < 150.9e-9
  echo "ERROR: transient ended early"
  quit 1
end
let vsd = v(sp) - v(sn)
let voutd = v(outp) - v(outn)
let vg = v(xt.xt.vg)
wrdata burst.txt vsd voutd vg
.endc
.end
