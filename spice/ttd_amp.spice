* ttd_amp: far-end line terminations, MIM coupling and NMOS cascoded differential amplifier
* with a 2-bit gain step (g1 g0) and a tail driven by the common-mode loop (vtail).
*
* Ports
*   linp linn  line far end (DC about 20 to 40 mV), behind ttd_shaper; the coupling MIMs to the gates
*              sit here directly (no series resistance in the gate arm)
*   rtp rtn    far terminations R_T = 38 ohm per side to vss; ttd_channel feeds them from linp / linn
*              through the coil L_T (a ttd_coil instance outside this cell: LVS refuses ideal
*              elements and Magic extracts no inductance)
*   outp outn  differential output, res_high_po loads of 56 ohm per side (112 ohm differential)
*   g0 g1      gain code, static CMOS levels; step = 2*g1 + g0, step 0 lowest, step 3 highest
*   iba        bias input: ttd_bias sources 50 uA into a replica diode here (sets the gate DC level)
*   vtail      tail NMOS gate, driven by ttd_cmfb (the common-mode loop closes here)
*   pd         power-down (high = off): iba stops (ttd_bias) and ttd_cmfb pulls vtail to vss, so the
*              pair and tail carry nothing; clamps here hold the tail node tl at vss and the six
*              segment drain nodes at vdd, which would otherwise be held only by leakage (every
*              other node has a resistor or a diode to a rail)
*   vdd vss    supply
*
* Signal path per side: line -> 3.0 pF MIM -> gate; gates biased at vb through 40 kohm (coupling
* corner about 1.3 MHz). Pair: nfet_01v8_lvt, L 0.15, 320 um per side, in
* three segments that share gate and source: main 272 um, A 16 um (5%), B 32 um (10%).
* Each segment drain feeds nfet_01v8_lvt cascodes of 0.3 x its width. The main segment's cascode
* (gate at vdd) goes to its own output. Segments A and B each have a straight cascode (to the own
* output) and a crossed cascode (to the opposite output); the code selects which one conducts. A
* crossed segment subtracts its current from the differential output: gain ~ 1 - 2x with x = crossed
* fraction (0, 5%, 10%, 15% for steps 3, 2, 1, 0): about -0.9, -1.9, -3.0 dB below step 3. The pair
* devices keep the same bias and always see a cascode source of the same size at their drain, so the
* input capacitance, output CM, tail current and output capacitance do not change with the code.
* Input capacitance: the small cascodes give the drain nodes a swing of about -2 x the gate; a MIM
* from each gate to the opposite side's main drain node (neutralization, 295 fF) then cancels most
* of the gate-drain (Miller) capacitance: the gate path (coupling MIM and gate) is about 0.39 pF
* with a negative real part from the cascodes and neutralization (est., benches/estimators/edge_est.py
* from benches/estimators/edge_parts.sp tables: -19 to -43 ohm over tt, slow, fast, 10 MHz to 40 GHz).
* The old series R_S (82 ohm) that kept that arm positive made 36 % of the channel's output noise; it
* is gone (design notes "Receive path: noise and stability"). What guards stability now is the
* project row stability_mu (benches/rows/stab.sp): the smallest mu factor of the differential and
* common-mode two-ports, 10 MHz to 40 GHz, at least 1.
* Current: the common-mode loop sets the tail so that the output CM equals vcmr (vdd minus 28 load
* units' drop from a replica in ttd_bias; 1.473 V, vdd - 0.327 V, at tt): 5.8 mA per side, 11.6 mA in
* all at tt (amp_blk bench, every gain step; 1.25 x the old 4.6 mA a side: the pair's noise falls
* with its gm; noise bench, design notes).
*
.subckt ttd_amp linp linn rtp rtn outp outn g0 g1 iba vtail vrt pd vdd vss
*
* Input network (design review L2, L6, L10): two arms at linp. Arm 1: R_T with the coil L_T in
* series (R_T + jwL_T, L_T 0.468 nH outside this cell); arm 2: the coupling MIM into the gate path
* (about 0.39 pF). The gate arm carries no resistor, so no resistor's noise reaches the gate directly;
* the low-pass that the old R_S made with the gate (the channel rolled off near 4 GHz, so that a
* 30 ps edge reads the band's delay) now comes from the cascode-node MOS capacitors below, after
* the gain.
* R_T = 38.6 ohm at tt (42 before): chosen on the earlier, MIM-loaded far end, where the lower far
* end held coarse 0 fine 15's group delay at slow (design notes, "Receive path: noise and stability").
* far-end terminations R_T per side (the line's DC current, about 0.6 mA, flows here through L_T),
* held by ttd_rtref (design review L15): 10 units a side, each a scaled copy of ttd_rtref's replica
* unit (0.95 x its resistance: res_high_po w 1.41 l 2.26, 798 ohm at tt, in parallel with an lvt NMOS
* finger in triode W 1.76 L 0.15 whose gate is vrt), so that R_T keeps its value of 38.6 ohm at tt.
* Half of the conductance is poly, half the servoed triode device: the servo makes up the poly's
* res corner and tempco (about -17 % / +17 % at slow_rclow / fast_rchigh) within vrt's range. The
* ten triode units are one device of ten fingers; the poly units are separate instances.
XRTp1 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp2 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp3 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp4 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp5 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp6 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp7 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp8 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp9 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTp10 rtp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn1 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn2 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn3 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn4 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn5 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn6 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn7 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn8 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn9 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XRTn10 rtn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.26
XMTp rtp vrt vss vss sky130_fd_pr__nfet_01v8_lvt w=17.6 l=0.15 nf=10 ad=2.552 as=3.062 pd=2.9 ps=10.52
XMTn rtn vrt vss vss sky130_fd_pr__nfet_01v8_lvt w=17.6 l=0.15 nf=10 ad=2.552 as=3.062 pd=2.9 ps=10.52
* vrt decoupling at the triode gates, MIM 16 x 16 um (about 0.5 pF, bottom plate on vss)
XCRT vrt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
*
* coupling: 2 x MIM 27.24 x 27.24 um per side in parallel (3.00 pF), top plate on the line side
XCCp1 linp gp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCCp2 linp gp sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCCn1 linn gn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
XCCn2 linn gn sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
* MIM bottom-plate parasitic to substrate on the gate nets (est. 2% of each MIM plus 1 fF)
Cwbpp gp vss 62f
Cwbpn gn vss 62f
* gate bias: res_high_po w 0.35 l 40 from vb: 40.8 / 43.6 / 37.1 kohm at tt / slow / fast (op of a
* lone unit at 0.9 V on the kit's corners). Against the gate node's 3.7 pF (coupling MIM and gate)
* tau = 0.15 us at tt and about 0.17 us at slow (MIM est. +8 % at cap high), so a wake-up from
* power-down settles the gates well within 1 us (design review Q2; 0.37 / 0.5 us with the old
* 100 kohm); the coupling corner 1 / (2 pi R_B 3 pF) is 1.3 MHz at tt and about 1.55 MHz at fast
* (MIM est. -8 % at cap low), below the specification's 2 MHz.
XRBp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=40
XRBn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=40
* gate DC level vb = Vgs of a pair replica (lvt, W 4 um one finger, 50 uA: 12.5 uA/um, below the
* pair's 18.2 uA/um at tt) + 50 uA x 7.5 kohm (res_high_po w 0.35 l 6.35), so the tail gets about 0.28 V
* of Vds: Vds - Vdsat 98 / 137 / 64 mV at tt / slow / fast (op; 6 kohm left 44 / 82 / 11 mV once
* the pair's current rose to 5.6 to 5.8 mA a side)
XRS iba vbr vss sky130_fd_pr__res_high_po w=0.35 l=6.35
XMR vbr vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vb taken from iba through about 1.9 kohm (res_high_po w 0.35 l 1) with a MIM 10 x 10 um (0.2 pF) to vss
XRV iba vb vss sky130_fd_pr__res_high_po w=0.35 l=1
XCV vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
*
* differential pair, nfet_01v8_lvt L 0.15, finger width 4 um, sources on the tail node tl
* side p: gate gp; main, A, B segment drains dpm dpa dpb
XMpM dpm gp tl vss sky130_fd_pr__nfet_01v8_lvt w=272 l=0.15 nf=68 ad=39.44 as=40.6 pd=19.72 ps=36.3
XMpA dpa gp tl vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
XMpB dpb gp tl vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
* side n: gate gn; main, A, B segment drains dnm dna dnb
XMnM dnm gn tl vss sky130_fd_pr__nfet_01v8_lvt w=272 l=0.15 nf=68 ad=39.44 as=40.6 pd=19.72 ps=36.3
XMnA dna gn tl vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
XMnB dnb gn tl vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=18.9
*
* neutralization: MIM 12 x 12 um (295 fF) from each gate to the opposite main drain;
* top plate on the gate, bottom plate on the drain node (parasitic est. 2% plus 1 fF)
XCNp gp dnm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNn gn dpm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cwnp dnm vss 7f
Cwnn dpm vss 7f
*
* cascode-node pole (in place of the old series R_S's low-pass, design notes "Receive path: noise
* and stability"): a MOS capacitor from each segment's drain node to vss (nfet_01v8 L 0.5, gate on
* the drain node, source, drain and body on vss), shared as the segments' widths (main 85 %, A 5 %,
* B 10 %), so the gain steps keep their ratio. Against the cascode's 1/gm (about 30 ohm at tt, est.)
* it is a real pole of a few GHz: noiseless, its falling delay offsets the line's rising one over
* the band, and it rolls off the band above, where the long sections are dispersive, so that a 30 ps
* edge still reads the band's delay. A MOS capacitor rather than a MIM (design review P1, P6): it
* has no cap corner, where the MIM's +-11 % lowered the pole at fast_rchigh (cap high), where the
* delay already falls. It moves with its own level instead: the drain node sits at 0.88 / 0.72 /
* 1.04 / 0.86 / 0.72 V at tt / slow / fast / fast_rchigh / slow_rclow (channel operating point,
* coarse 0), and the main segment's capacitor reads 756 / 682 / 781 / 753 / 685 fF there (ac at 1
* GHz of the device at that level): 10 % low at the cold ss corners, near its threshold, about as
* the MIM's cap low was at slow_rclow (design notes, "Operating range"). Size 1.1 x the attempts'
* first MOS capacitor (three recorded attempts at 1.0, 1.2 and 1.1 x).
XCXpm vss dpm vss vss sky130_fd_pr__nfet_01v8 w=191.4 l=0.5 nf=58 ad=27.75 as=28.71 pd=16.82 ps=30.6
XCXnm vss dnm vss vss sky130_fd_pr__nfet_01v8 w=191.4 l=0.5 nf=58 ad=27.75 as=28.71 pd=16.82 ps=30.6
XCXpa vss dpa vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 nf=4 ad=1.624 as=2.436 pd=1.16 ps=12.94
XCXna vss dna vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 nf=4 ad=1.624 as=2.436 pd=1.16 ps=12.94
XCXpb vss dpb vss vss sky130_fd_pr__nfet_01v8 w=22.6 l=0.5 nf=6 ad=3.277 as=4.369 pd=1.74 ps=17.39
XCXnb vss dnb vss vss sky130_fd_pr__nfet_01v8 w=22.6 l=0.5 nf=6 ad=3.277 as=4.369 pd=1.74 ps=17.39
*
* cascodes, nfet_01v8_lvt L 0.15, 0.3 x the segment width (drain swing about 2 x the gate, see above).
* Side p's pair drives outn (non-inverting overall): the own output of side p is outn.
* side p: own output outn, crossed output outp
XCpM outn vdd dpm vss sky130_fd_pr__nfet_01v8_lvt w=81.6 l=0.15 nf=34 ad=11.83 as=12.53 pd=9.86 ps=20.04
XCpAS outn ga0s dpa vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=0.58 ps=10.76
XCpAX outp ga0x dpa vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=0.58 ps=10.76
XCpBS outn ga1s dpb vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=1.16 ps=11.34
XCpBX outp ga1x dpb vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=1.16 ps=11.34
* side n: own output outp, crossed output outn
XCnM outp vdd dnm vss sky130_fd_pr__nfet_01v8_lvt w=81.6 l=0.15 nf=34 ad=11.83 as=12.53 pd=9.86 ps=20.04
XCnAS outp ga0s dna vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=0.58 ps=10.76
XCnAX outn ga0x dna vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=0.58 ps=10.76
XCnBS outp ga1s dnb vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=1.16 ps=11.34
XCnBX outn ga1x dnb vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=1.16 ps=11.34
*
* tail: nfet_01v8 W 400 L 0.25 (11.6 mA at tt, amp_blk bench; Vds 0.284 V, 98 mV above Vdsat),
* gate from the CM loop
XMT tl vtail vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.25 nf=40 ad=58 as=60.9 pd=11.6 ps=52.18
* power-down clamp of tl (nfet_01v8 W 1 L 0.15, off in operation; no current in either state)
XCTL tl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down clamps of the six segment drain nodes (design review L19): with pd high the pair and
* its cascodes carry nothing and these nodes sat where leakage put them, still drifting at 60 us.
* Each is pulled to vdd by a pfet_01v8 W 1 L 0.15 whose gate is pdl (pd inverted here): to vdd,
* not vss, since the main cascode's gate is tied to vdd and would conduct from the load into a
* clamp to vss. In operation the clamps are off (gate at vdd, about 1 fF each on nodes that carry
* the 0.7 pF pole capacitors); in power-down the cascodes then see no Vgs and stay off.
XPDI pdl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDIP pdl pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKpm dpm pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKpa dpa pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKpb dpb pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKnm dnm pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKna dna pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKnb dnb pdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* loads: 4 x res_high_po w 5.73 l 2.667 in parallel per side (4 x 224 ohm = 56 ohm; 56 rather than
* 50 ohm buys 0.4 dB of gain; worst Sdd22 over the four gain steps -19.3 / -17.1 / -19.7 / -16.0 /
* -20.5 dB at tt / slow / fast / fast_rchigh / slow_rclow: ac bench, whole run of c93eceb);
* ttd_bias's vcmr replica uses the same unit
XRLp1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLp2 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLp3 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLp4 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLn1 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLn2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLn3 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.667
XRLn4 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.667
*
* gain code drivers (design review L18): each cascode gate line has its own inverter fed from a
* clean node (ga0x from g0, ga0s from g0 through a minimum inverter g0i), so neither line waits on
* the other. Each driver turns its cascode on fast and off slowly: a strong pull-up (pfet W 2 L 0.15,
* about 2 kohm against the line's 0.2 pF MIM) and a weak pull-down (nfet W 0.42 L 1, tens of kohm),
* so the new cascode conducts before the old one lets go (make before break) and a segment's drain
* never loses both cascodes. During the overlap the segment's current splits between the outputs:
* the gain passes between its two values and the drain node stays put. Each cascode gate line has a
* MIM 10 x 10 um (0.2 pF) to vss so that it stays an AC ground.
XIN0I g0i g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=0.58 ps=3.16
XIP0I g0i g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XIN0X ga0x g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0X ga0x g0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XIN0S ga0s g0i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP0S ga0s g0i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XCD0X ga0x vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD0S ga0s vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN1I g1i g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=0.58 ps=3.16
XIP1I g1i g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XIN1X ga1x g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1X ga1x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XIN1S ga1s g1i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1S ga1s g1i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=5.16
XCD1X ga1x vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD1S ga1s vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
*
* est. wire loads (linp and rt as before the coil L_T moved out; its ttd_coil instance adds its own
* 4 fF an end, a few fF of margin)
Cwlp linp vss 13f
Cwln linn vss 13f
Cwrp rtp vss 3f
Cwrn rtn vss 3f
Cwvrt vrt vss 5f
Cwgp gp vss 5f
Cwgn gn vss 5f
Cwop outp vss 15f
Cwon outn vss 15f
Cwtl tl vss 10f
Cwvt vtail vss 5f
.ends ttd_amp
