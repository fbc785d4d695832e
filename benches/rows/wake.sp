* wake: wake-up from power-down, read from a 1 GHz tone cycle by cycle. One channel, two transients:
*   settled run: pd low throughout, from the operating point, 50 ns (wake_settled.txt);
*   wake run:    pd high (operating point in power-down) until it falls at 20 ns, then 2 us more
*                (wake.txt).
* Post: meas.wake reads the tone's phase and amplitude at the output over each period of both runs,
* and prints wake_us: the time from the pd falling edge after which every cycle of the wake run stays
* within 0.5 ps of delay and 0.1 dB of gain of the settled run (row wake_up, at most 1 us). Both runs
* use the same fixed 40 ps step (25 points a period), so their numerical phase errors are alike.
* After the first tran comes `reset` (known trap: coupled inductors after a transient), which
* also applies the new pdhi.
* Surroundings as benches/rows/pd.sp: the stated input level (vdd x 0.7) behind 50 ohm a side,
* 100 ohm differential and 100 fF a side at the output, a bench reference with compliance (kit PMOS
* mirror, pfet_01v8 W 40 L 1, diode on the bench supply vddr); codes coarse 2, fine 8, gain step 3
* (the gain plan) through 1 kohm. Tone: 25 mV a side (50 mV differential EMF), small signal. A
* wake-up longer than about 1.9 us cannot be read and fails the post script.
.include spice/ttd_section.spice
.include spice/ttd_channel.spice
.param tedge=20n
.param pdhi=0
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Igen nr 0 50u
XRD nr nr vddr vddr sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
XRO iref nr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
* tone, 25 mV a side, from t = 0
Vsp sp 0 dc {0.7*vdd} sin({0.7*vdd} 0.025 1g 0 0 0)
Vsn sn 0 dc {0.7*vdd} sin({0.7*vdd} -0.025 1g 0 0 0)
Rsp sp inp 50
Rsn sn inn 50
Rl outp outn 100
Clp outp 0 100f
Cln outn 0 100f
* codes: coarse 2 (c1 c2 high), fine 8 (f3 high), gain step 3 (g0 g1 high, the gain plan)
Rhi hi vdd 1k
Rlo lo 0 1k
* power-down: pdhi until tedge, low from tedge + 1 ns
Vpd pd 0 pwl(0 {pdhi} {tedge} {pdhi} {tedge+1n} 0)
* the terminations' reference resistor on its pin (as benches/common/tb_channel.spice): 2.10 kohm
* to ground, with 1 pF of pin and board
Rref rref 0 2.10k
Cref rref 0 1p
XT inp inn outp outn hi hi lo lo lo lo lo hi hi hi lo lo lo lo lo hi pd iref rref vdd 0 ttd_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn outp outn pd vdd
* settled run: pdhi = 0
tran 40p 50n 0 40p
let n = length(time)
if time[n-1] < 49.99e-9
  echo "ERROR: settled transient ended early"
  quit 1
end
let vh = v(vdd)[0]
set vhs = "$&vh"
let pdmax = vecmax(v(pd))
if pdmax > 0.01
  echo "ERROR: pd was not low in the settled run"
  quit 1
end
let vsd = v(sp) - v(sn)
let vod = v(outp) - v(outn)
let pdv = v(pd)
wrdata wake_settled.txt vsd vod pdv
* wake run: pd high until tedge
alterparam pdhi = $vhs
reset
tran 40p 2.02u 0 40p
let n = length(time)
if time[n-1] < 2.0199e-6
  echo "ERROR: wake transient ended early"
  quit 1
end
let pd0 = v(pd)[0]
if pd0 < 0.9*$vhs
  echo "ERROR: pd was not high at the start of the wake run"
  quit 1
end
let vsd = v(sp) - v(sn)
let vod = v(outp) - v(outn)
let pdv = v(pd)
wrdata wake.txt vsd vod pdv
.endc
.end
