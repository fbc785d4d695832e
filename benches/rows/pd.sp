* pd: the channel's current in power-down (pd high), from a settled transient, never an operating point
* (known trap): supply current plus the source's current, as ipd_ua; rows pd_current (tt) and
* pd_current_fast.
* The channel starts on (pd low, operating point), pd rises at 0.1 us, and the currents are
* averaged over 4 to 5 us, where the current has settled: with every node of the channel held at a
* rail by a switch or a resistor in power-down (design review L19), 1 us averages of a 60 us
* transient come within 2 % of the power-down operating point from the 2 to 3 us window on at tt
* and from 1 to 2 us at fast (pdnodes runs, steps of 20 ns or less). While a node was held only by
* leakage (the amplifier's cascode drain nodes, charging for tens of us), the tt figure fell from
* 0.047 uA at 4 to 5 us to 0.025 at 39 to 40 us. So the deck also averages 3 to 4 us and fails
* unless the two windows agree within 2 % or 1 nA: a node left to leakage shows as an unsettled
* current here, not as a low figure later. Steps of 20 ns or less (known trap: a power-down current
* from a transient). Before pd rises the channel must draw more than 5 mA (it was on), or the deck
* fails.
* Bench reference with compliance (it is not an ideal source into an open node): a kit PMOS mirror,
* pfet_01v8 W 40 L 1 (a Vsg of 1.1 V or less at slow), whose diode takes the bench's ideal 50 uA from a bench supply of its own
* (vddr, the chip's reference generator, shared by every channel, not counted), and whose output
* device sources from vdd into iref. In power-down the channel opens its reference switch, and the
* mirror's output device leaves saturation and passes only leakage: that current is in the supply
* current (iref_ua prints it).
* Source: the stated input level (vdd x 0.7) behind 50 ohm a side, left driving (the array's
* preceding stage stays on); output 100 ohm differential and 100 fF a side (no DC path to ground);
* codes coarse 4, fine 15, gain step 3, trim 63 (every code driver high) through 1 kohm.
* ipd_ua = |supply current| + |source current, p side| + |source current, n side| (each in uA):
* a current that flows from the supply into the source counts twice, never zero.
.include spice/ttd_section.spice
.include spice/ttd_channel.spice
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
* bench reference: 50 uA into a kit PMOS mirror (diode on vddr, output on vdd)
Igen nr 0 50u
XRD nr nr vddr vddr sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
XRO irx nr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
Viref irx iref 0
* power-down: low until 0.1 us, then high (static CMOS level, 1 ns edge)
Vpd pd 0 pwl(0 0 0.1u 0 0.101u {vdd})
* source at the stated level behind 50 ohm a side
Vsp sp 0 {0.7*vdd}
Vsn sn 0 {0.7*vdd}
Rsp sp inp 50
Rsn sn inn 50
* output: 100 ohm differential, 100 fF a side
Rl outp outn 100
Clp outp 0 100f
Cln outn 0 100f
* codes through 1 kohm
Rc c vdd 1k
* the terminations' reference resistor on its pin (as benches/common/tb_channel.spice): 2.10 kohm
* to ground, with 1 pF of pin and board
Rref rref 0 2.10k
Cref rref 0 1p
XT inp inn outp outn c c c c c c c c c c c c c c c c pd iref rref vdd 0 ttd_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd#branch vsp#branch vsn#branch viref#branch xt.vg xt.vtail xt.ibp xt.iba xt.ibc pd
tran 1n 5u 0 20n
let n = length(time)
if time[n-1] < 4.99e-6
  echo "ERROR: transient ended early"
  quit 1
end
* a failed meas keeps its old value (known trap): start each from an impossible value and check it
let ion = 1
meas tran ion avg vdd#branch from=50n to=90n
if ion >= 0
  echo "ERROR: on-state supply current not measured"
  quit 1
end
let ionma = -ion*1000
echo "idd_on_ma = $&ionma"
let ir = 1
meas tran ir avg viref#branch from=50n to=90n
if ir = 1
  echo "ERROR: on-state reference current not measured"
  quit 1
end
let irua = ir*1e6
echo "iref_on_ua = $&irua"
if (irua < 45) | (irua > 55)
  echo "ERROR: the bench reference delivered $&irua uA before power-down, not 50"
  quit 1
end
if ionma < 5
  echo "ERROR: the channel was not on before power-down ($&ionma mA)"
  quit 1
end
* settling: the supply current over the window before, 3 to 4 us
let idd34 = 1
meas tran idd34 avg vdd#branch from=3u to=4u
if idd34 = 1
  echo "ERROR: the supply current over 3 to 4 us was not measured"
  quit 1
end
let idd = 1
let isp = 1
let isn = 1
let iir = -1
meas tran idd avg vdd#branch from=4u to=5u
meas tran isp avg vsp#branch from=4u to=5u
meas tran isn avg vsn#branch from=4u to=5u
meas tran iir avg viref#branch from=4u to=5u
if (idd = 1) | (isp = 1) | (isn = 1) | (iir = -1)
  echo "ERROR: a power-down current was not measured"
  quit 1
end
let dset = abs(idd - idd34)
let dlim = 0.02*abs(idd)
if dlim < 1e-9
  let dlim = 1e-9
end
let dpct = 100*dset/abs(idd)
echo "idd_settle_pct = $&dpct"
if dset > dlim
  echo "ERROR: the power-down supply current has not settled: 3 to 4 us and 4 to 5 us differ by $&dpct %"
  quit 1
end
let iddua = abs(idd)*1e6
let ispua = abs(isp)*1e6
let isnua = abs(isn)*1e6
let irua = iir*1e6
echo "idd_pd_ua = $&iddua"
echo "isrc_p_ua = $&ispua"
echo "isrc_n_ua = $&isnua"
echo "iref_ua = $&irua"
* levels in power-down: CG gates high, amplifier tail gate and its bias low, ibp high
let t = v(xt.vg)[n-1]
echo "vg_pd_v = $&t"
let t = v(xt.vtail)[n-1]
echo "vtail_pd_v = $&t"
let t = v(xt.iba)[n-1]
echo "iba_pd_v = $&t"
let t = v(xt.ibp)[n-1]
echo "ibp_pd_v = $&t"
let ipd = iddua + ispua + isnua
echo "ipd_ua = $&ipd"
.endc
.end
