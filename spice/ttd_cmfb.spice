* ttd_cmfb: output common-mode sense and error amplifier that drives the amplifier's tail gate.
*
* Ports
*   outp outn  amplifier outputs (sensed through 2 x 20 kohm, so the 50 ohm outputs are not loaded)
*   vcmr       output CM reference from ttd_bias (about vdd - 0.27 V), drives a gate only
*   vtail      error amplifier output, to ttd_amp's tail NMOS gate
*   ibc        bias input: ttd_bias sources 50 uA into the diode NMOS here
*   vdd vss    supply
*
* The sensed CM (node cm) and vcmr each go through a matched NMOS source follower (25 uA) that shifts
* them down by about 0.9 V, into a PMOS-input error amplifier (50 uA tail) with an NMOS mirror load.
* The CM side is the mirror's diode side, so a rising output CM raises vtail, adds tail current and
* pulls the outputs down (negative feedback). The mirror devices have the tail NMOS's current per
* square (W/L 4 at 25 uA against 1600 at 9.6 mA), so at balance vtail sits at the diode voltage and
* the systematic offset is small. Dominant pole: the error amplifier's output resistance against the
* tail gate capacitance plus a MIM compensation capacitor on vtail.
*
.subckt ttd_cmfb outp outn vcmr vtail ibc vdd vss
*
* CM sense: 2 x res_high_po w 0.35 l 20 (about 20.8 kohm each)
XRSP outp cm vss sky130_fd_pr__res_high_po w=0.35 l=20
XRSN outn cm vss sky130_fd_pr__res_high_po w=0.35 l=20
*
* bias: 50 uA from ibc into a diode (nfet_01v8 W 4 L 1); 25 uA sinks (W 2 L 1, separate instances)
XNB ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
XNS1 s1 ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XNS2 s2 ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XNS3 pb ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
* PMOS bias diode (25 uA) and error amplifier tail (2x, 50 uA): pfet_01v8 L 1
XPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
XPT ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
* level shift: matched NMOS source followers, nfet_01v8 W 4 L 0.5
XNF1 vdd cm s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
XNF2 vdd vcmr s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=9.16
* error amplifier: PMOS pair pfet_01v8 W 8 L 0.5 (25 uA each); NMOS mirror W 2 L 0.5 (x = diode side)
XP1 x s1 ts vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XP2 vtail s2 ts vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XN1 x x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XN2 vtail x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
* compensation: MIM 10 x 10 um (about 0.2 pF) on vtail to vss, beside the tail gate: the dominant
* pole; PM 87.3 deg at tt (cmfb, signoff sim, schematic); bottom plate on vss
XCC vtail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
*
* est. wire loads
Cwcm cm vss 5f
Cwvt vtail vss 10f
.ends ttd_cmfb
