* codesw: code switching with no signal, one transient (design bench; no row reads it).
* The source sits at the stated level vdd x 0.7 a side (no tone); the codes step through their 1 kohm
* bench resistors with 100 ps edges (PWL), one bit every 30 ns, each a valid code change:
*   t = 5 ns   c1 on  (coarse 0 -> 1)        t = 65 ns  c3 on (coarse 2 -> 3)
*   t = 35 ns  c2 on  (coarse 1 -> 2)        t = 95 ns  c4 on (coarse 3 -> 4)
*   t = 125 ns f3 on  (fine 0 -> 8, the fine MSB, at coarse 4)
* Gain step 0 (the gain plan). One analysis only: no operating point is solved after a `tran`, so
* the coupled-inductor trap does not arise. Writes codesw.txt (time, voutd and the five driven code
* pins inside the bench, after their 1 kohm); post: meas.codesw (glitch and settling to 0.1 mV).
.include benches/common/tb_channel.spice
Vdd vdd 0 {vdd}
Vsp sp 0 {0.7*vdd}
Vsn sn 0 {0.7*vdd}
Vt tdp tdn 0
Vlo lo 0 0
Vc1 cs1 0 pwl(0 0 5n 0 5.1n {vdd})
Vc2 cs2 0 pwl(0 0 35n 0 35.1n {vdd})
Vc3 cs3 0 pwl(0 0 65n 0 65.1n {vdd})
Vc4 cs4 0 pwl(0 0 95n 0 95.1n {vdd})
Vf3 fs3 0 pwl(0 0 125n 0 125.1n {vdd})
XT sp sn tdp tdn cs1 cs2 cs3 cs4 lo lo lo fs3 lo lo inp inn outp outn vdd tb_channel
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xt.c1 xt.c2 xt.c3 xt.c4 xt.f3 vdd
tran 5p 155n
let tend = time[length(time)-1]
if tend < 154.9e-9
  echo "ERROR: transient ended early"
  quit 1
end
let voutd = v(outp) - v(outn)
let c1 = v(xt.c1)
let c2 = v(xt.c2)
let c3 = v(xt.c3)
let c4 = v(xt.c4)
let f3 = v(xt.f3)
let vsup = v(vdd)
wrdata codesw.txt voutd c1 c2 c3 c4 f3 vsup
.endc
.end
