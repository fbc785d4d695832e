* ttd_cmfb: output common-mode sense and error amplifier that drives the amplifier's tail gate.
*
* Ports
*   outp outn  amplifier outputs (sensed through 2 x 20 kohm, so the 50 ohm outputs are not loaded)
*   vcmr       output CM reference from ttd_bias (vdd - 0.327 V at tt, vdd - 0.27 to 0.38 V over the
*              five corners: opon runs), drives a gate only
*   vtail      error amplifier output, to ttd_amp's tail NMOS gate
*   ibc        bias input: ttd_bias sources 50 uA into the diode NMOS here (48.1 uA at tt; pulled to
*              vss in power-down)
*   pd pdb     power-down (high = off) and its inverse from ttd_bias
*   vdd vss    supply
*
* Error amplifier (design review L9): an NMOS-input symmetrical OTA that senses the output CM (node
* cm) and vcmr directly, both near vdd - 0.33 V at tt. The pair's drains sit on PMOS lvt diodes (vdd
* less 0.46 to 0.80 V over the five corners), which track the pair's threshold the right way: the
* pair keeps its headroom from slow to fast. Each diode is copied 1:1 to the output: the CM side's
* PMOS sources into vtail, the reference side's PMOS feeds an NMOS diode whose copy sinks from vtail.
* So vtail is the only high-impedance node, and it can sit wherever ttd_amp's tail needs it (0.88 to
* 0.96 V) with both output devices saturated. A rising output CM raises vtail, adds tail current and
* pulls the outputs down (negative feedback). The output NMOS pair runs near the tail NMOS's current
* per square (W/L 4 at 25.8 uA, 6.45 uA a square, against W/L 1600 at 11.63 mA, 7.27 uA a square at
* tt; 5.56 to 7.27 against 7.22 to 7.33 over the five corners), so at balance vtail sits near the
* NMOS diode's voltage (0.916 against 0.864 V at tt) and the output CM within 1.9 mV of vcmr (1.46 mV
* at tt) (opon runs of the channel, coarse 0, fine 0, gain step 0). Dominant pole: vtail's output
* resistance against the tail gate capacitance plus a MIM on vtail; the diode nodes' poles (d1 0.64
* to 1.00 GHz, the x path 3 dB down at 0.56 to 0.78 GHz over the five corners: cmfbpole runs of this
* block alone, open loop) sit well above the loop's crossing (69 to 109 MHz over the five corners and
* tt at 1.71 / 1.89 V, cmfb bench).
* (The first design put the CM and vcmr through NMOS followers into a PMOS pair with its body on vdd,
* whose tail ran in triode: design notes, "Receive path: common-mode amplifier and power-down".)
* Power-down: ibc is pulled to vss in ttd_bias (tail and bias off); here vtail is pulled to vss
* (ttd_amp's tail off), both PMOS diode nodes to vdd (output copies off), and the two nodes that
* only leakage would hold by clamps of their own: the pair's tail node ts to vdd, the output
* mirror's diode x to vss.
*
.subckt ttd_cmfb outp outn vcmr vtail ibc pd pdb vdd vss
*
* CM sense: 2 x res_high_po w 0.35 l 20 (20.9 kohm each at tt, res run)
XRSP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=20
XRSN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=20
*
* bias: 50 uA from ibc into a diode (nfet_01v8 W 4 L 1); tail 50 uA (W 4 L 1, 1x: 44.5 to 49.0 uA
* over the five corners, 45.9 / 48.0 uA at tt 1.71 / 1.89 V, as ibc); the tail node sits a pair's
* Vgs (with body effect) below the CM, 0.49 V above vss at slow (0.49 to 0.78 V over the five
* corners, opon runs); every device keeps 0.18 V or more above its Vdsat, the tail 0.26 V or more
* (cmfb bench, schematic, five corners and tt at 1.71 / 1.89 V)
* Current: 50 + 50 + 2 x 25 uA by design, 0.147 mA at tt (0.135 to 0.156 mA over the five corners,
* opon runs)
XNB ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
XNT ts ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
* input pair: nfet_01v8 W 8 L 0.5 (25 uA each by design, 23.8 / 23.3 uA at tt), gates on cm (d1
* side) and vcmr (d2 side)
XN1 d1 cm ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XN2 d2 vcmr ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* PMOS lvt diode loads W 8 L 0.5 and their 1:1 copies (separate instances)
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP3 vtail d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP4 x d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* output NMOS mirror W 2 L 0.5 (x = diode side), near the tail NMOS's current per square (above)
XN3 x x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XN4 vtail x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
* compensation: MIM 15 x 15 um (about 0.45 pF) on vtail to vss, beside the tail gate: the dominant
* pole (phase margin 67.1 to 75.1 deg over the five corners and tt at 1.71 / 1.89 V, cmfb bench; the
* smaller first MIM: design notes, "Receive path: common-mode amplifier and power-down"); bottom
* plate on vss
XCC vtail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* power-down clamps (W 1 L 0.15, no current in either state)
XCVT vtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD1 d1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD2 d2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps of the two nodes that only leakage held in power-down (design review L19; pdnodes run at
* tt: ts 1.35 -> 1.42 V from 5 to 60 us after pd rose, x at 0.32 V), W 1 L 0.15, off in operation
* and no current in either state:
* ts, the pair's tail node (0.64 V in operation, opon at tt) to vdd, not the nearer vss: both pair
* gates (cm, vcmr) are at vdd in power-down, so the pair would conduct from its drain clamps into a
* clamp to vss; at vdd it has no gate voltage, and on waking the tail pulls ts down
XCTS ts pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x, the output mirror's diode (0.86 V in operation) to vss: XP4 is off (d2 at vdd), XN3 and XN4
* with it; on waking XP4's copy charges x up from the rail
XCX x pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* est. wire loads
Cwcm cm vss 5f
Cwvt vtail vss 10f
* the OTA's inner nodes: each a short net between two or three devices of W 8 (est.)
Cwd1 d1 vss 3f
Cwd2 d2 vss 3f
Cwts ts vss 3f
Cwx x vss 3f
.ends ttd_cmfb
