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
*        ibp     - ttd_input's PMOS bias diode (vdd - Vsg at the 100 uA that ttd_bias sinks, 97 uA
*                  at tt): replica, tail and follower currents are copies of the CG current
*                  source's density
*        pd pdb  - power-down (high = off) and its inverse from ttd_bias. In power-down ibp is at vdd
*                  (ttd_bias), so every PMOS source here is off; vg and the replica source vr are
*                  pulled to vdd (CG pair and replica off: with vg at vss instead, the CG pair
*                  passes 5.7 mA a side from a source at the stated level, vglow run at tt), o1 to
*                  vss (second stage off), and the reference divider is opened at both ends, so the
*                  supply does not feed it; vx is then held at vss by a clamp (it would float once
*                  the loop stopped sensing the inputs), and every other node that only leakage
*                  would hold (nb, sx, va to vss; sr to vdd) by a clamp of its own
*        vdd vss
* Stated input level: vdd x 0.7 (1.197 V at 1.71 V, 1.26 V at 1.8 V, 1.323 V at 1.89 V). It tracks
* the supply because the one room that binds the level from above is the current sources' vdd - level
* (their Vdsat is 0.37 V at fast_rchigh, ff 85 C 1.71 V: 0.11 V left with the source 50 mV high);
* from below, the CG's |Vgs| (1.00 V at slow, at the replica's density) puts vg at level - |Vgs|,
* 0.19 V at slow, where the second stage keeps 0.095 V above its Vdsat; the source's own level does
* not move vg, since the loop senses only the replica (opon runs of the channel at the five corners,
* source at the level and +-50 mV). A fixed level would need a voltage reference the chip does not
* have (a bench current's drop in res_high_po moves -16 % to +17 % over the five corners: lone units
* at slow_rclow and fast_rchigh against tt). A source at vdd minus a constant does not meet the
* level over the supply: at vdd - 0.54 V (1.26 V at 1.8 V) it sits 27 mV under the level at 1.71 V
* and 27 mV over it at 1.89 V, half the +-50 mV the stage is sized for, and carries 0.28 mA a side
* (out of the inputs at 1.71 V, into them at 1.89 V); a source held at 1.26 V is 63 mV off at
* either end and carries 0.67 / 0.63 mA a side (opon runs at tt, 50 ohm a side).
* Replica: a PMOS of 1/11 of the CG at 1/11 of the source current (0.174 against 1.917 mA at tt),
* body to source, drain into two R_T units (231 ohm = 11 x 21 ohm: the two R_T in parallel; the
* CG's true DC load also has the line, 28 ohm in all (e0 at 54 mV with 1.91 mA), so the replica's
* drain sits 13 mV low (40 against 54 mV at tt), which moves its Vsd and not its Vgs much. The near
* R_T is half poly and half a triode NMOS (ttd_input), so these poly units copy it at tt, not over
* the corners; the loop's DC figures did not move (input_startup, input_blk runs in the design
* notes)); 1/11 rather than 1/22 because its own mismatch is most of the loop's offset (design
* notes, "Input level and its bias loop"). The error amplifier holds its source vr at vx, so the CG
* gates sit at vx - |Vgs| of the CG's current.
* Reference vx: 3 units (vdd to vx) over 7 units (vx to vss) of 10 kohm res_high_po, 21 kohm of
* Thevenin resistance: vdd x 0.7, the stated input level, and nothing else. The loop senses only the
* replica, which carries no signal, so a tone does not move the CG gates: the input common mode, which
* the CG pair's rectified current pulls down under a strong tone, was once mixed into vx, until the
* burst and p1db runs showed the gain stepping under a strong tone (design review L13; design notes
* "Receive path: large signal, rejection and switching"). With the source open the input settles
* 1.7 mV above vx (1.2609 against 1.2592 V at tt, opon_open); a source at the level carries 0.009 mA
* a side at tt (0.004 to 0.025 mA over the five corners); a source off the level sees the plain
* stage's common-mode conductance, 0.53 / 0.50 mA a side at +50 / -50 mV at tt (the CG at 2.43 /
* 1.42 mA; 0.47 to 0.58 mA over the five corners: opon runs, drawn core extracted).
* Error amplifier: vx and vr (1.19 to 1.32 V) are shifted down by matched NMOS source followers
* (as in ttd_cmfb) into a PMOS pair, so its tail keeps 0.24 V above Vdsat at slow. Two stages: the
* pair's NMOS mirror output o1 drives an NMOS common source at the mirror's current density, so o1
* sits near the diode's level and the offset vr - vx stays within 0.4 mV (-0.07 to +0.39 mV) while
* vg spans 0.19 to 0.80 V (opon runs at the five corners and tt at 1.71 / 1.89 V; a one-stage
* amplifier left far more: design notes, "Input level and its bias loop"). Miller compensation
* across the second stage; ttd_input's 1.8 pF gate MIM is the second stage's load.
* Current: replica 0.174 + tail 0.045 + followers 2 x 0.022 + follower bias 0.047 + second stage
* 0.097 + divider 0.018 mA (0.425 mA at tt; 0.40 to 0.44 mA over the five corners, opon runs).
.subckt ttd_inbias inp inn vg vgr ibp pd pdb vdd vss
* --- replica: 1/11 of the CG (4 fingers of 10 um, L = 0.15), fed 1/11 of the source current
* (4 fingers of 3 um, as the current sources)
XMIR vr ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=1.16 ps=13.74
XMR  vd vgr vr vr sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
* drain load: two R_T units (462 ohm each at tt, res run: 231 ohm = 11 x 21 ohm): drain near the
* line CM, as the CG's
XRD  vd vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRD2 vd vss vss sky130_fd_pr__res_high_po w=2 l=1.61
* est. wire load: replica n-well and the vr net
CwWR vr vss 5f
*
* --- reference vx: 3 units (vdd to vx) over 7 units (vx to vss) of 10 kohm (w=0.69 l=20.1, 9.99
* kohm at tt, res run): 0.7 vdd, 17.8 uA at tt
* The divider's supply path: a pfet_01v8 W 8 L 0.15 switch from vdd (0.36 kohm at tt) and an
* nfet_01v8 W 1 L 0.15 switch to vss (0.67 kohm), nearer 1 : 2 than the strings' 3 : 7: vx reads
* 1.2592 V at tt, 0.8 mV under vdd x 0.7 (0.2 to 2.1 mV under over the five corners: opon runs);
* both open in power-down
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
* --- bias: copies of the ibp diode (W 6 L 0.3 at 100 uA): W 3 for 50 uA (46.6 uA at tt, opon)
* into an NMOS diode (nfet_01v8 W 16 L 4) for the follower sinks
XMB  nb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB  nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=0.58 ps=33.16
* follower sinks, half the diode: 21.7 uA each at tt (W 8 L 4: their mismatch moves a follower's Vgs
* by about 0.49 of their own Vth mismatch, gm 0.137 against the follower's 0.280 mS at tt, so they
* are long), separate instances
XNS1 sx nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
XNS2 sr nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* error amplifier tail, 50 uA (45.2 uA at tt)
XMT  vt ibp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* --- level shift: matched NMOS source followers, nfet_01v8 W 16 L 2 (large for matching: their Vgs
* mismatch is the amplifier's offset one for one), drains on vdd; they put the pair's gates 0.75 to
* 0.82 V below vx and vr (opon runs at the five corners)
XNF1 vdd vx sx vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
XNF2 vdd vr sr vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=17.74
* --- error amplifier, first stage: PMOS lvt pair W 40 L 1 (22.6 uA each at tt; small gate
* capacitance, so the followers' pole stays far above the loop's crossing), body on the tail; NMOS
* lvt mirror W 20 L 2 (long for matching), output o1. Side vr is the diode side: vr above vx lowers
* o1's pull-down, o1 rises, the second stage pulls vg down and vr follows it down.
XM1  va sr vt vt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
XM2  o1 sx vt vt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
XM3  va va vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
XM4  o1 va vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
* --- second stage: NMOS lvt common source W 80 L 2 at 97 uA, near the mirror's current density
* (2.43 against 2.26 uA a square at tt), so o1 sits near the diode's level whatever vg is (o1 - va
* -0.3 to +12.7 mV over the five corners: little systematic offset); wide for a low Vdsat, so it
* keeps 0.095 V above Vdsat at vg = 0.19 V (slow). Its load is a copy of the ibp diode (W 6 L 0.3,
* 97 uA at tt), with 0.68 V or more of headroom up to vg = 0.80 V (fast) (opon runs).
XM5  vg o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=2.32 ps=42.9
XMP5 vg ibp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16
* Miller compensation: MIM 27 x 27 um (about 1.5 pF: phase margin 61.3 to 72.0 deg over the five
* corners, inbias bench) from o1 to vg with a res_high_po in series (w 0.69 l 2.5, 1.70 kohm at tt,
* res run; 1/gm of XM5 is 0.79 kohm at tt, opon) that moves the right-half-plane zero out
XRZ  o1 oz vss sky130_fd_pr__res_high_po w=0.69 l=2.5
XCC  oz vg sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* --- power-down clamps (W 1 L 0.15, no current in either state): vg and vr to vdd, o1 and the pair's
* tail node vt to vss (vt sits between the off tail and the pair; pulled to vdd instead, the pair
* would conduct from it into o1's clamp)
XCVG vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVR vr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCO1 o1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVT vt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps of the nodes that only leakage held in power-down (design review L19; pdnodes run at tt:
* nb 0.31 -> 0.21 V, sr 1.23 -> 1.31 V, va 0.19 -> 0.10 V from 5 to 60 us after pd rose),
* W 1 L 0.15, off in operation and no current in either state:
* nb, the sinks' diode (0.84 V in operation, opon at tt) to vss: nothing feeds it with ibp at vdd,
* and the sinks XNS1 XNS2 stay off; a wake starts it from the rail the diode charges up from
XCNB nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sx, the vx follower's source (0.46 V in operation) to vss: its gate vx is clamped to vss, so the
* follower and XM2 see no gate voltage; on waking the follower pulls sx up within the divider's rise
XCSX sx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sr, the vr follower's source (0.46 V in operation) to vdd, not the nearer vss: vr is pulled to vdd
* in power-down, so the follower XNF2 would conduct into a clamp to vss; at vdd the follower and XM1
* have no gate voltage, and on waking the sink (21.7 uA at tt) pulls sr down as vr falls
XCSR sr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* va, the first stage's mirror diode (0.57 V in operation) to vss: XM1 is off (sr at vdd), and the
* mirror XM3 XM4 with it
XCVA va pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* est. Miller MIM bottom plate on vg (2% + 1 fF)
Cwcc vg vss 30f
* est. wire loads
Cwva va vss 3f
Cwo1 o1 vss 3f
Cwvt vt vss 3f
.ends ttd_inbias
