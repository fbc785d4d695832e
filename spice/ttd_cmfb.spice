* ttd_cmfb: output common-mode sense and error amplifier that drives the amplifier's tail gate.
*
* Ports
*   outp outn  amplifier outputs (sensed through 2 x 20 kohm, so the 50 ohm outputs are not loaded)
*   vcmr       output CM reference from ttd_bias (about vdd - 0.27 V), drives a gate only
*   vtail      error amplifier output, to ttd_amp's tail NMOS gate
*   ibc        bias input: ttd_bias sources 50 uA into the diode NMOS here (pulled to vss in power-down)
*   pd pdb     power-down (high = off) and its inverse from ttd_bias
*   vdd vss    supply
*
* Error amplifier (design review L9): an NMOS-input symmetrical OTA that senses the output CM (node
* cm) and vcmr directly, both near vdd - 0.27 V. The pair's drains sit on PMOS lvt diodes (vdd less
* 0.5 to 0.8 V), which track the pair's threshold the right way: the pair keeps its headroom from
* slow to fast. Each diode is copied 1:1 to the output: the CM side's PMOS sources into vtail, the
* reference side's PMOS feeds an NMOS diode whose copy sinks from vtail. So vtail is the only high-
* impedance node, and it can sit wherever ttd_amp's tail needs it (0.85 to 0.93 V, run) with both
* output devices saturated. A rising output CM raises vtail, adds tail current and pulls the outputs
* down (negative feedback). The output NMOS pair has the tail NMOS's current per square (W/L 4 at
* 25 uA against 1600 at 9.6 mA), so at balance vtail sits near the NMOS diode's voltage and the
* systematic offset is small. Dominant pole: vtail's output resistance against the tail gate
* capacitance plus a MIM on vtail; the diode nodes' poles sit near 0.7 GHz (est.: 0.45 mS against
* about 0.1 pF), well above the loop's crossing (55 to 110 MHz, run).
* (The first design put the CM and vcmr through NMOS followers into a PMOS pair with its body on vdd:
* its gates near 0.64 V needed |Vgs| 1.1 V and the 50 uA tail ran at 8 to 21 uA in triode.)
* Power-down: ibc is pulled to vss in ttd_bias (tail and bias off); here vtail is pulled to vss
* (ttd_amp's tail off) and both PMOS diode nodes to vdd (output copies off).
*
.subckt ttd_cmfb outp outn vcmr vtail ibc pd pdb vdd vss
*
* CM sense: 2 x res_high_po w 0.35 l 20 (about 20.8 kohm each)
XRSP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=20
XRSN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=20
*
* bias: 50 uA from ibc into a diode (nfet_01v8 W 4 L 1); tail 50 uA (W 4 L 1, 1x: 45 to 49 uA over
* the corners and crossings, as ibc); the tail node sits a pair's Vgs (with body effect) below the
* CM, about 0.55 V above vss at slow; every device keeps 0.18 V or more above its Vdsat, the tail
* 0.33 V (cmfb bench, schematic, design notes "Receive path: common-mode amplifier and power-down")
* Current: 50 + 50 + 2 x 25 uA (0.15 mA; the first design drew 0.125 mA)
XNB ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
XNT ts ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
* input pair: nfet_01v8 W 8 L 0.5 (25 uA each), gates on cm (d1 side) and vcmr (d2 side)
XN1 d1 cm ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XN2 d2 vcmr ts vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* PMOS lvt diode loads W 8 L 0.5 and their 1:1 copies (separate instances)
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP3 vtail d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP4 x d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* output NMOS mirror W 2 L 0.5 (x = diode side), the tail NMOS's current per square
XN3 x x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XN4 vtail x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
* compensation: MIM 15 x 15 um (about 0.45 pF) on vtail to vss, beside the tail gate: the dominant
* pole (10 x 10 um left 65 deg at fast with res and cap high; 15 x 15 um: 68.6 to 78.7 deg over the
* corners and crossings, cmfb bench); bottom plate on vss
XCC vtail vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* power-down clamps (W 1 L 0.15, no current in either state)
XCVT vtail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD1 d1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD2 d2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
