* ttd_input: differential PMOS common-gate input stage of the true-time-delay channel.
* Ports: inp inn  - RF inputs, DC-coupled from the 50 ohm/side source at the stated input level
*                   vdd x 0.7 (1.26 V at 1.8 V; ttd_inbias holds the stage there)
*        linp linn - CG drains = the line's near end (node e0, before the 0.5 nH end coil),
*                    back-terminated by R_T = 43.4 ohm/side to vss (held by ttd_rtref through vrt)
*        vg        - CG gates, driven by ttd_inbias's error amplifier (the gate-bias loop closes here)
*        ibp       - bias: PMOS diode from vdd here; the bias block sinks 100 uA from it; ttd_inbias
*                    mirrors its replica and error-amplifier currents from the same net
*        vdd vss
* Operation: a PMOS current source (22:1 from the ibp diode, 1.917 mA at tt) feeds each input node;
* the CG PMOS (body to source) passes it to the line: 1.91 mA at tt, 1.28 mA into the near R_T and
* 0.63 mA through the line (47 ohm a side of switches, windings and coils from e0 to the far R_T)
* into the far R_T: line CM 54 mV at e0 and 24 mV at the far end at tt, 50 to 56 mV and 24 to 25 mV
* over the five corners (opon runs of the channel, coarse 0, fine 0, drawn core extracted).
* The CG's gm (20.2 mS at tt, opon: 1/gm 49 ohm) matches the 50 ohm source. Both CG gates sit on vg,
* a common-mode node only: differentially it is a virtual ground, and the MIM below grounds it at RF.
* Headroom: the CG needs |Vgs| of 1.00 V at slow (ss, -40 C), 0.78 V at tt, 0.53 V at fast (ff,
* 85 C), at 1.83 to 1.96 mA, so its gate vg sits at 0.19 V at slow (ttd_inbias's loop holds vg from
* the replica, whatever the source's level); the current sources see vdd - level (0.51 V at 1.71 V,
* 0.46 V with the source 50 mV high) against a Vdsat of 0.37 V at fast_rchigh (ff 85 C, 1.71 V):
* 0.11 V to spare there (opon runs of the channel at the five corners, source at the level and
* +-50 mV).
* Current: 2 x 1.917 mA + ibp 0.097 mA at tt (opon).
.subckt ttd_input inp inn linp linn vg vrt ibp vdd vss
* --- bias diode and current sources (pfet_01v8, L=0.3 for output resistance; unit finger 3 um)
XMD  ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16
* 22 units of the diode's density: 1.917 mA at tt; drain cap at the input about 40 fF (est.)
XMCP inp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=0.3 nf=44 ad=19.14 as=20.01 pd=12.76 ps=25.34
XMCN inn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=0.3 nf=44 ad=19.14 as=20.01 pd=12.76 ps=25.34
* --- common-gate pair: W=440 L=0.15 gives gm 20.2 mS at 1.91 mA at tt (gm/Id 10.6; L=0.15 has
* the lowest |Vgs| of the pfet_01v8 bins), body to source (no body effect)
XMGP linp vg inp inp sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=44 ad=63.8 as=66.7 pd=12.76 ps=53.34
XMGN linn vg inn inn sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=44 ad=63.8 as=66.7 pd=12.76 ps=53.34
* est. wire load: n-well of each CG (about 25 x 12 um, body on the input) to substrate
CwWP inp vss 40f
CwWN inn vss 40f
* --- gate decoupling on vg (MIM 30 x 30 um, about 1.8 pF; bottom plate on vss, so its parasitic is
* shorted): the CG gates' RF ground; it is the load of ttd_inbias's second stage, inside that
* amplifier's Miller loop
XCG  vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* est. wire load: the gate net along both CGs
Cwvg vg vss 10f

* --- near-end back-terminations R_T = 43.4 ohm/side at tt (rterm bench), held by ttd_rtref (design
* review L15): 10 units a side, each 1.025 x ttd_rtref's replica unit: res_high_po w 1.41 l 2.53
* (861 ohm at tt, res run) in parallel with one 1.63 um finger of an lvt NMOS in triode, L 0.15,
* whose gate is vrt. 1.025 x rather than 1 x (42.3 ohm): the higher near end sends more of the CG's
* signal current into the line, and the NF at tt stays at 21.17 dB (21.31 at 1 x; 21.18 before the
* servo: noise bench, design notes "Operating range"). Half of the conductance is poly, half the
* servoed triode device (86.1 and 87.5 ohm a side at tt, rterm bench), so the servo can make up the
* poly's res corner and tempco (-17 % to +17 % at slow_rclow and fast_rchigh, res run) within vrt's
* range (1.07 to 1.27 V over the five corners: rterm bench, and opon runs). The ten triode units are
* one device of ten fingers; the poly units are separate instances.
XRTP1 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP2 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP3 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP4 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP5 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP6 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP7 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP8 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP9 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTP10 linp vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN1 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN2 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN3 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN4 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN5 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN6 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN7 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN8 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN9 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XRTN10 linn vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53
XMTP linp vrt vss vss sky130_fd_pr__nfet_01v8_lvt w=16.3 l=0.15 nf=10 ad=2.364 as=2.836 pd=2.9 ps=10
XMTN linn vrt vss vss sky130_fd_pr__nfet_01v8_lvt w=16.3 l=0.15 nf=10 ad=2.364 as=2.836 pd=2.9 ps=10
* vrt decoupling at the triode gates, MIM 16 x 16 um (about 0.5 pF, bottom plate on vss): the gate
* line stays an AC ground at the terminations whatever the route from ttd_rtref
XCRT vrt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* est. wire load: vrt along both terminations
Cwvrt vrt vss 5f
.ends ttd_input
