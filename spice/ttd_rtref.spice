* ttd_rtref: the terminations' reference. A replica of two termination units is servoed against the
* external reference resistor, and its gate voltage drives the triode devices of both R_T (the near
* one in ttd_input, the far one in ttd_amp), so that they hold their value over temperature, supply
* and the res corner (design review L15).
*
* Ports
*   rref   pin for the external reference resistor R_ext = 2.10 kohm (1 %) to the channel's vss (its own return
*          at the chip: the replica sits on vss, so an offset between the resistor's return and vss
*          adds to V_ext; the tile's rrefg pin); this block
*          sources I_ext = 50 uA into it (V_ext = 105 mV)
*   vrt    the terminations' gate (output of the servo's error amplifier): every triode device of
*          the near and far R_T, and the replica here through vrr
*   vrr    the replica's gate, a pin of its own (joined to vrt in ttd_channel), so that a bench can
*          break the loop at the error amplifier's output
*   ibr    bias in: ttd_bias sinks 50 uA from the PMOS diode here
*   pd     power-down (high = off)
*   vdd vss
*
* Servo: the replica (two termination units in parallel, 210 ohm at its design point: two
* res_high_po of 840 ohm in parallel with an lvt NMOS W 3.34 L 0.15, two fingers of the 1.67 um unit
* of which the near R_T holds 10 a side scaled 1.025 x and the far R_T 10 scaled 0.95 x) carries
* I_rep = 10 x I_ext from the same PMOS mirror, so the loop holds the replica at R_ext / 10 = 210
* ohm whatever the mirror's absolute current: V_rep = V_ext = 105 mV. At 105 mV the replica's large-
* signal conductance is that of a termination at about 52 mV, between the near end's DC level and
* the far end's (about 54 and 24 mV at tt: rterm bench).
* Error amplifier: two stages, PMOS input pair (the inputs sit at 105 mV), lvt NMOS mirror, lvt NMOS
* common-source second stage with a PMOS source, Miller capacitor. Loop gain: A1 A2 x dV_rep/dvrt.
* Matching (what sets each channel's R_T): the replica's poly is w 5.73 l 13.5 (the same 840 ohm as
* the unit w 1.41 l 2.44 of which the terminations' units are scaled copies, but the kit's head
* mismatch, 6.3 % / sqrt(w) of a head that is a quarter of the narrow unit, falls from about 1.8 %
* to 0.3 % of a unit); the error amplifier's pair and mirror are long and wide; the replica's triode
* device stays at the terminations' L 0.15 so that it tracks them (its W 3.34 then sets most of what
* is left: about 1.5 % of its conductance, one sigma). A first cut with a one-unit replica and small
* amplifier devices moved R_T by 1.8 % (sigma, 30 samples) and the mismatch row to 1.18 ps (design
* notes, "Operating range").
*
.subckt ttd_rtref rref vrt vrr ibr pd vdd vss
* --- PMOS mirror from ibr (pfet_01v8 L 4 for matching and output resistance, finger W 4 um;
* 50 uA in W 64); I_ext and I_rep sit at the same drain voltage when the loop holds, so their ratio
* carries no systematic error
XMD  ibr ibr vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=4.64 ps=21.22
* I_ext, 50 uA into rref
XME  rref ibr vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=4.64 ps=21.22
* I_rep, 500 uA (10 x) into the replica node vrp
XMR  vrp ibr vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=4 nf=160 ad=92.8 as=93.96 pd=46.4 ps=62.98
* error amplifier tail, 25 uA (|Vds| - |Vdsat| 0.15 V at slow, its least; every saturated device
* here keeps 0.15 V or more at the five corners: rtref bench)
XMT  ts ibr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
* second-stage source, 25 uA
XMS  vrt ibr vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
*
* --- replica: two termination units (poly drawn wide for matching, above; triode W 3.34 L 0.15)
XRP1 vrp vss vss sky130_fd_pr__res_high_po w=5.73 l=13.5
XRP2 vrp vss vss sky130_fd_pr__res_high_po w=5.73 l=13.5
XRM  vrp vrr vss vss sky130_fd_pr__nfet_01v8_lvt w=3.34 l=0.15 nf=2 ad=0.4843 as=0.9686 pd=0.58 ps=7.84
*
* --- first stage: PMOS pair W 120 L 4 (offset), body on its source (inputs at 105 mV, sources near
* 1.1 to 1.35 V); lvt NMOS mirror W 16 L 8 (long for matching; its gate near 0.6 V keeps the pair's
* drains below their gates plus |Vt|). A (gate rref) on the mirror's diode side, B (gate vrp) on
* its output side: vrt rises with V_rep - V_ext, and a higher vrt lowers V_rep: negative feedback
XPA  d1 rref ts ts sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=3.48 ps=44.06
XPB  o1 vrp ts ts sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=3.48 ps=44.06
XNA  d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
XNB  o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
* --- second stage: lvt NMOS W 16 L 2 at 25 uA (short, so o1 carries little capacitance and the
* second pole stays well above the loop's crossover; its density differs from the mirror's, which
* leaves 0.2 to 0.3 % of systematic error: rtref bench)
XN2  vrt o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
* Miller capacitor, MIM 22 x 22 um (about 1 pF), and the gate line's reservoir on vrt, MIM 16 x 16
* um (about 0.5 pF, bottom plate on vss); with the terminations' own 2 x 0.5 pF at their gates the
* loop crosses over at 1.5 to 4.3 MHz with 57 to 74 deg of phase margin over the five corners
* (rtref bench), and the servo settles within the wake-up row (0.62 to 0.76 us). A 1.5 pF Miller
* capacitor and a 2 pF reservoir gave 62 deg and more but a wake-up of 0.86 us at tt (design notes).
XCC  vrt o1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCL  vrt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
*
* --- power-down clamps (nfet_01v8 W 1 L 0.15; no current in either state): vrt (the terminations
* then are their poly alone), o1, the tail node ts and the mirror's diode node d1 to vss; ttd_bias
* holds ibr at vdd, so every PMOS source here is off. d1's clamp (design review L19): without it
* d1 sat where leakage put it, 0.27 V falling to 0.18 V from 5 to 60 us at tt (a helper's power-down
* transient of the channel, design notes "Switching, gain and power-down").
XCVT vrt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCO1 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTS ts pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD1 d1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* est. wire loads
Cwrf rref vss 5f
Cwrp vrp vss 5f
Cwd1 d1 vss 3f
Cwo1 o1 vss 3f
Cwts ts vss 3f
Cwvt vrt vss 10f
.ends ttd_rtref
