* ttd_bias: mirror tree from the bench reference current, one output per user, and the output
* common-mode reference.
*
* Ports
*   iref   the bench pushes 50 uA from vdd into iref (diode NMOS here, behind a series switch that
*          opens in power-down, so the channel refuses the reference then)
*   pd     power-down in, static CMOS level, high = off (ttd_channel's pin)
*   pdb    power-down out, inverted: the one inverter of the channel that makes it is here; every
*          block that needs pdb takes it from this pin
*   ibp    NMOS mirror output, sinks 100 uA from ttd_input's PMOS diode (ttd_input's current sources
*          and ttd_inbias's replica, amplifier and follower currents are copies of it)
*   iba    PMOS mirror output, sources 50 uA into ttd_amp's gate-bias replica
*   ibc    PMOS mirror output, sources 50 uA into ttd_cmfb's bias diode
*   ibr    NMOS mirror output, sinks 50 uA from ttd_rtref's PMOS diode (the terminations' servo)
*   vcmr   output CM reference: vdd minus a 1x sink's current through 28 load units in series
*          (6.27 kohm at tt, 112 x one amplifier load of 4 units in parallel, 56 ohm): the drop of
*          112 x the sink's current in a load, tracking the res corner. The sink runs 52.2 uA at tt,
*          not 50, its drain 1.47 V against the diode's 0.81 V, so vcmr is vdd - 0.327 V at tt (the
*          drop of 5.84 mA in a load; the amplifier runs 5.82 mA a side), vdd - 0.27 to 0.38 V over
*          the five corners (opon runs of the channel). Drives gates only.
*   vdd vss supply
*
* Mirrors: nfet_01v8 and pfet_01v8, L 1 for output resistance and matching, finger width 2 um.
* Outputs at tt (opon run of the channel): ibp 97.0, iba 47.9, ibc 48.1, ibr 48.3 uA (93.7 to 99.1
* and 46.0 to 49.4 uA over the five corners), each below its ratio of the 50 uA as its drain sits
* below the diode's.
*
* Power-down (pd high): the reference switch opens and the NMOS mirror gate (ir) is pulled to vss,
* the PMOS mirror gate (pg) to vdd, so every mirror output is off; ibp is pulled to vdd (ttd_input's
* and ttd_inbias's PMOS sources off), ibr to vdd (ttd_rtref's PMOS sources off), iba and ibc to
* vss (ttd_amp's replica and gate bias, ttd_cmfb's bias diode off, each at a rail through a
* switch); vcmr rises to vdd through the replica string.
* Switches: nfet_01v8 / pfet_01v8 W 1 L 0.15 (gates only, no current in either state) except the
* reference switch below.
*
.subckt ttd_bias iref pd pdb ibp iba ibc ibr vcmr vdd vss
* pdb: one CMOS inverter (n W 1, p W 2, L 0.15) drives the pdb gates of the whole channel (eleven
* switch gates, the largest the W 8 reference switch, and their wires, est. under 50 fF): pdb falls
* in 0.43 ns (90 to 10 %) behind the bench's 1 ns pd edge at tt and fast (pdnodes runs)
XIVN pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIVP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference switch, on while pdb is high: nfet_01v8_lvt W 8 L 0.15, iref to the diode node ir. Its
* source sits at the diode's level (0.81 V at tt, 0.85 V at slow), so it has only 0.86 V of gate at
* slow, 1.71 V: a plain nfet_01v8 there starved the reference (design notes, "Receive path:
* common-mode amplifier and power-down"); the lvt device's threshold with body effect is 0.70 V at
* tt and 0.80 V at slow, so it passes the 50 uA with a drop of 13 mV at tt and 61 mV at slow (opon
* runs); the bench source's compliance takes the drop
XSW iref pdb ir vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* power-down clamps: ir and iba, ibc to vss; pg, ibp and ibr to vdd
XCIR ir pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBA iba pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBC ibc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPG pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBP ibp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBR ibr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode, 50 uA
XN0 ir ir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
* ibp: 100 uA sink (2x)
XN1 ibp ir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
* ibr: 50 uA sink (1x) for ttd_rtref
XN4 ibr ir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
* PMOS reference branch: 50 uA into the PMOS diode (gate node pg)
XN2 pg ir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
XP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
* iba, ibc: 50 uA sources (1x), separate instances
XP1 iba pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
XP2 ibc pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
* vcmr: 50 uA sink (1x; 52.2 uA at tt) under the load replica
XN3 vcmr ir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
* load replica: 28 x res_high_po w 5.73 l 2.667 (the amplifier's load unit, 223.8 ohm at tt, res
* run) in series, vdd to vcmr: 5.82 mA a side in the amplifier at tt (the string's length and the
* pair's current: design notes "Receive path: noise and stability")
XRR1 vdd r1 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR4 r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR5 r4 r5 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR6 r5 r6 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR7 r6 r7 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR8 r7 r8 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR9 r8 r9 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR10 r9 r10 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR11 r10 r11 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR12 r11 r12 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR13 r12 r13 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR14 r13 r14 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR15 r14 r15 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR16 r15 r16 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR17 r16 r17 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR18 r17 r18 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR19 r18 r19 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR20 r19 r20 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR21 r20 r21 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR22 r21 r22 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR23 r22 r23 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR24 r23 r24 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR25 r24 r25 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR26 r25 r26 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR27 r26 r27 vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRR28 r27 vcmr vss sky130_fd_pr__res_high_po w=5.73 l=2.667
* vcmr filter: MIM 10 x 10 um to vdd, so the reference follows the supply like the outputs
XCR vcmr vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* est. wire loads
Cwvc vcmr vss 5f
* pdb runs to every block of the channel (est. 20 fF of wire); the mirror gate nets ir and pg (est.)
Cwpdb pdb vss 20f
Cwir ir vss 5f
Cwpg pg vss 5f
* ibr runs to ttd_rtref (est.)
Cwibr ibr vss 5f
.ends ttd_bias
