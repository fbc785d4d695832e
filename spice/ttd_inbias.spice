* ttd_inbias: gate-bias loop of the input stage: replica, level-shifted error amplifier, reference.
* Ports: inp inn - ttd_input's RF inputs. Nothing inside connects to them since the loop stopped
*                  sensing the input common mode (design notes, "Receive path: large signal,
*                  rejection and switching"); the pins stay so that ttd_channel and the benches
*                  keep one port list while the other blocks change
*        vg      - error amplifier output, drives the CG gates (ttd_input's vg) and this block's
*                  replica gate through vgr
*        vgr     - replica gate; ttd_channel joins it to vg. It is a pin of its own so that a bench
*                  can break the whole loop at the amplifier's output (Middlebrook's double injection
*                  between vg and everything it drives: CG gates, their MIM and the replica)
*        ibp     - ttd_input's PMOS bias diode (vdd - Vsg at 100 uA): replica, tail and follower
*                  currents are copies of the CG current source's density
*        pd pdb  - power-down (high = off) and its inverse from ttd_bias. In power-down ibp is at vdd
*                  (ttd_bias), so every PMOS source here is off; vg and the replica source vr are
*                  pulled to vdd (CG pair and replica off: pulled low, the CG pair would pass about
*                  13 mA from the source, design review Q2), o1 to vss (second stage off), and the reference divider
*                  is opened at both ends, so the supply does not feed it; vx is then held at vss by
*                  a clamp (it would float once the loop stopped sensing the inputs)
*        vdd vss
* Stated input level: vdd x 0.7 (1.197 V at 1.71 V, 1.26 V at 1.8 V, 1.323 V at 1.89 V). It tracks
* the supply because the one room that binds the level from above is the current sources' vdd - level
* (Vdsat 0.38 V at fast and 1.71 V: 0.08 V left with the source 50 mV high, run); from below, the
* CG's |Vgs| (1.0 V at ss, -40 C) needs level >= 1.15 V at 1.71 V for 0.1 V of gate with the source
* 50 mV low (run: vg 0.145 V there). A fixed level would need a voltage reference the chip
* does not have (I x R from the bench current moves 14% with the res corner), and a vdd-referred source
* (the preceding stage) meets a vdd-ratio reference exactly.
* Replica: a PMOS of 1/11 of the CG at 1/11 of the source current, body to source, drain into two
* R_T units (231 ohm = 11 x 21 ohm: the two R_T in parallel; the CG's true DC load also has the
* line's series resistance, about 28 ohm in all, est., so the replica's drain sits a few tens of mV
* low, which moves its Vsd and not its Vgs much. The near R_T is two thirds poly and one third a
* triode NMOS (ttd_input), so these poly units copy it at tt, not over the corners; the loop's DC
* figures did not move (input_startup, input_blk runs in the design notes)); 1/11 rather than
* 1/22 because its own mismatch is most of the loop's offset (mismatch row 0.49 -> 0.31 ps). The
* error amplifier holds its source vr at vx, so the CG gates sit at vx - |Vgs(2 mA)|.
* Reference vx: 3 units (vdd to vx) over 7 units (vx to vss) of 10 kohm res_high_po, 21 kohm of
* Thevenin resistance: vdd x 0.7, the stated input level, and nothing else. The loop senses only the
* replica, which carries no signal, so a tone does not move the CG gates: the input common mode, which
* the CG pair's rectified current pulls down under a strong tone, was mixed into vx with weight 0.894
* until the burst runs showed a 0.35 dB gain step over 30 ns at -4.4 dBm and the settled P1dB 4.2 dB
* above the first ns (design review L13; burst and p1db benches at tt, schematic with the drawn core
* extracted, design notes "Receive path: large signal, rejection and switching"). With the source open
* the input settles at vx (the CG carries its source's 2 mA at the replica's density); a source at the
* level carries under 0.005 mA; a source off the level sees the plain stage's common-mode conductance,
* about 0.5 mA a side at +-50 mV (the CG at 1.48 / 2.51 mA; 0.1 mA with the mixing; input_blk at tt,
* slow, fast of commit 52d9314, schematic).
* Error amplifier: vx and vr (about 1.2 to 1.37 V) are shifted down by matched NMOS source followers
* (as in ttd_cmfb) into a PMOS pair, so its tail keeps about 0.2 V above Vdsat at slow, 1.71 V. Two
* stages: the pair's NMOS mirror output o1 drives an NMOS common source at the mirror's current
* density, so o1 sits at the diode's level and the offset stays under 0.5 mV (run) while vg spans
* 0.145 to 0.85 V over corners, level +-50 mV and supply (a one-stage amplifier left 10 to 20 mV:
* design notes, "Input level and its bias loop"). Miller compensation across the second stage;
* ttd_input's 1.8 pF gate MIM is the second stage's load.
* Current: replica 0.18 + tail 0.05 + followers 2 x 0.025 + follower bias 0.05 + second stage 0.1
* + divider 0.018 mA (about 0.45 mA).
.subckt ttd_inbias inp inn vg vgr ibp pd pdb vdd vss
* --- replica: 1/11 of the CG (4 fingers of 10 um, L = 0.15), fed 1/11 of the source current
* (4 fingers of 3 um, as the current sources)
XMIR vr ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=1.16 ps=13.74
XMR  vd vgr vr vr sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
* drain load: two R_T units (231 ohm = 11 x 21 ohm): drain at the line CM, as the CG's
XRD  vd vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRD2 vd vss vss sky130_fd_pr__res_high_po w=2 l=1.61
* est. wire load: replica n-well and the vr net
CwWR vr vss 5f
*
* --- reference vx: 3 units (vdd to vx) over 7 units (vx to vss) of 10 kohm (w=0.69 l=20.1): 0.7 vdd
* The divider's supply path: a pfet_01v8 W 8 L 0.15 switch from vdd (about 0.2 kohm) and an nfet_01v8
* W 1 L 0.15 switch to vss (about 0.4 kohm, est.), near 3 : 7 like the strings: vx reads 1.260 V at
* tt (input_blk, schematic); both open in power-down
XSU vdt pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XSL vbt pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRU1 vdt vu1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRU2 vu1 vu2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRU3 vu2 vx vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL1 vx vb1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL2 vb1 vb2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL3 vb2 vb3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL4 vb3 vb4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL5 vb4 vb5 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL6 vb5 vb6 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL7 vb6 vbt vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* filter at vx (MIM 10 x 10 um, about 0.2 pF): keeps supply ripple above a few tens of MHz off the
* amplifier input (21 kohm x 0.2 pF, about 38 MHz)
XCX  vx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* power-down clamp of vx (nfet_01v8 W 1 L 0.15, off in operation; no current in either state, since
* the divider is open at both ends in power-down): with no sense resistors, vx has no other DC path then
XCVX vx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- bias: copies of the ibp diode (W 6 L 0.3 at 100 uA): W 3 for 50 uA
* 50 uA into an NMOS diode (nfet_01v8 W 16 L 4) for the follower sinks
XMB  nb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB  nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.16
* follower sinks, 25 uA each (W 8 L 4: their mismatch moves a follower's Vgs by about 0.75 of their
* own Vth mismatch, so they are long), separate instances
XNS1 sx nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XNS2 sr nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* error amplifier tail, 50 uA
XMT  vt ibp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* --- level shift: matched NMOS source followers, nfet_01v8 W 16 L 2 (large for matching: their Vgs
* mismatch is the amplifier's offset one for one), drains on vdd; they put the pair's gates 0.7 to
* 0.85 V below vx and vr
XNF1 vdd vx sx vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
XNF2 vdd vr sr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
* --- error amplifier, first stage: PMOS lvt pair W 40 L 1 (25 uA each; small gate capacitance, so
* the followers' pole stays far above the loop's crossing), body on the tail; NMOS lvt mirror W 20
* L 2 (long for matching), output o1. Side vr is the diode side: vr above vx lowers o1's pull-down,
* o1 rises, the second stage pulls vg down and vr follows it down.
XM1  va sr vt vt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
XM2  o1 sx vt vt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
XM3  va va vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
XM4  o1 va vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
* --- second stage: NMOS lvt common source W 80 L 2 at 100 uA, the mirror's current density, so o1
* sits at the diode's level whatever vg is (no systematic offset); wide for a low Vdsat, so it stays
* saturated down to vg = 0.145 V (slow, source 50 mV low). Its load is a copy of the ibp diode
* (W 6 L 0.3, 100 uA), with 0.6 V or more of headroom up to vg = 0.85 V.
XM5  vg o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=2.32 ps=42.9
XMP5 vg ibp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16
* Miller compensation: MIM 27 x 27 um (about 1.5 pF; 1 pF left 65 deg at fast) from o1 to vg with a
* res_high_po in series (w 0.69 l 2.5, about 1.7 kohm; 1/gm of XM5 is about 0.4 to 0.5 kohm, est.)
* that moves the right-half-plane zero out
XRZ  o1 oz vss sky130_fd_pr__res_high_po w=0.69 l=2.5
XCC  oz vg sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* --- power-down clamps (W 1 L 0.15, no current in either state): vg and vr to vdd, o1 and the pair's
* tail node vt to vss (vt sits between the off tail and the pair; pulled to vdd instead, the pair
* would conduct from it into o1's clamp)
XCVG vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVR vr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCO1 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVT vt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* est. Miller MIM bottom plate on vg (2% + 1 fF)
Cwcc vg vss 30f
* est. wire loads
Cwva va vss 3f
Cwo1 o1 vss 3f
Cwvt vt vss 3f
.ends ttd_inbias
