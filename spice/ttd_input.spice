* ttd_input: differential PMOS common-gate input stage of the true-time-delay channel.
* Ports: inp inn  - RF inputs, DC-coupled from the 50 ohm/side source (input level Vref, below)
*        linp linn - CG drains = line near end (node 0), back-terminated by R_T = 42 ohm/side to vss
*        ibp       - bias: PMOS diode from vdd; the bias block sinks 100 uA from it
*        vdd vss
* Operation: a PMOS current source (22:1 from the ibp diode, about 2 mA) feeds each input node;
* the CG PMOS (body to source) passes it to the line: 2 mA into 42 || 42 ohm = line CM about 40 mV.
* 1/gm of the CG (about 20 mS) matches the 50 ohm source.
* Gate bias (vg, shared by both CG gates, so it is a differential virtual ground): a replica PMOS,
* 1/22 of the CG at the same current (1/22 of the source), body to source, drain into one 462 ohm
* R_T unit (= 22 x 21 ohm, so its Vsd and res corner track the CG's), is held by a small OTA with its
* source at vx; the OTA drives vg, so the CG gate sits at vx - |Vgs| and the input settles at vx.
* vx = Vref: a 4:5 ratio of unit res_high_po from vdd (vdd x 5/9 = 1.00 V at 1.8 V, 0.95..1.05 V
* over 1.71..1.89 V), mixed with the sensed input common mode (5 kohm from each input, weight 0.9):
* with the source open the input settles at Vref; with a source attached, the stage follows the
* source's DC level to 90%, so a source at 1.00 V sees about 1/10 of the plain stage's DC
* conductance (about 500 ohm instead of 50 ohm per side for common mode at DC; differential is untouched).
* Current: 2 x 2 mA + ibp 0.1 + replica 0.09 + OTA about 0.1 + divider 0.02 mA (4.4 mA at tt).
* Runs (benches/input_blk.sp, schematic): tt and fast meet the DC source current (< 0.2 mA) and
* S11 (tt -15.0 dB, fast -14.7 dB) targets; input capacitance is about 465 fF (the CG's fT at
* gm/Id = 10), above the 200 fF plan; output capacitance about 80 fF.
* Slow (ss, -40 C): the CG needs |Vgs| = 1.03 V at 2 mA, so with the input at 1.00 V its gate would
* sit below vss; vg saturates near 25 mV and the source sinks 0.54 mA per side. An input level
* near 1.2 V would clear it (not run).
.subckt ttd_input inp inn linp linn ibp vdd vss
* --- bias diode and current sources (pfet_01v8, L=0.3 for output resistance; unit finger 3 um)
XMD  ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16
* 22 units of the diode's density: about 2 mA; drain cap at the input about 40 fF
XMCP inp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=0.3 nf=44 ad=19.14 as=20.01 pd=12.76 ps=25.34
XMCN inn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=0.3 nf=44 ad=19.14 as=20.01 pd=12.76 ps=25.34
* --- common-gate pair: W=440 L=0.15 gives gm about 20 mS at 2 mA (gm/Id about 10; L=0.15 has
* the lowest |Vgs| of the pfet_01v8 bins), body to source (no body effect)
XMGP linp vg inp inp sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=44 ad=63.8 as=66.7 pd=12.76 ps=53.34
XMGN linn vg inn inn sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=44 ad=63.8 as=66.7 pd=12.76 ps=53.34
* est. wire load: n-well of each CG (about 25 x 12 um, body on the input) to substrate
CwWP inp vss 40f
CwWN inn vss 40f

* --- near-end back-terminations R_T = 42 ohm/side: 11 parallel units of 462 ohm (w=2 l=1.61)
XRTP1 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP2 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP3 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP4 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP5 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP6 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP7 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP8 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP9 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP10 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTP11 linp vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN1 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN2 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN3 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN4 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN5 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN6 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN7 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN8 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN9 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN10 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
XRTN11 linn vss vss sky130_fd_pr__res_high_po w=2 l=1.61
* --- replica: 1/22 of the CG (2 fingers of 10 um), fed 1/22 of the source current
XMIR vr ibp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16
XMR  vd vg vr vr sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
* drain load: one R_T unit (462 ohm = 22 x 21 ohm): drain at the line CM, as the CG's
XRD  vd vss vss sky130_fd_pr__res_high_po w=2 l=1.61
* est. wire load: replica n-well
CwWR vr vss 5f
* --- OTA holding vr at vx: PMOS lvt pair (inputs near 1 V), NMOS mirror; output vg
* tail bias: a wide PMOS diode (low Vdsat) drawn by 2 res units (20 kohm): about 50 uA at 1.8 V
XMPB vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
XRB1 vpb vrb1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRB2 vrb1 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* tail: copy of XMPB, Vdsat about 0.15 V so the pair keeps headroom at 1.71 V
XMT  vt vpb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=0.58 ps=41.16
* input pair, W/L=40, L=2 (weak inversion: small |Vgs|; long for gain), body on the tail
XM1  va vx vt vt sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=2.32 ps=45.22
XM2  vg vr vt vt sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=2.32 ps=45.22
* NMOS mirror load, nfet_01v8_lvt W/L=20 L=2: weak inversion puts the diode (va) near 0.3 V, close
* to where vg sits (0.1 to 0.4 V), so the finite gain leaves little offset; low Vdsat lets vg go low
XM3  va va vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
XM4  vg va vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=1.16 ps=41.74
* gate decoupling: sets the OTA's dominant pole and terminates the common mode at RF
* (MIM 30 x 30 um, about 1.8 pF; bottom plate on vss, so its parasitic is shorted)
XCG  vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* --- reference vx: 4 units (vdd to vx) over 5 units (vx to vss) of 10 kohm (w=0.69 l=20.1): 5/9 vdd
XRU1 vdd vx1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRU2 vx1 vx2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRU3 vx2 vx3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRU4 vx3 vx vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL1 vx vb1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL2 vb1 vb2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL3 vb2 vb3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL4 vb3 vb4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRL5 vb4 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* input CM sense: 2 units in parallel (5 kohm) from each input; with 22.2 kohm of divider: weight 0.9
XRSP1 inp vx vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRSP2 inp vx vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRSN1 inn vx vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRSN2 inn vx vss sky130_fd_pr__res_high_po w=0.69 l=20.1
* filter at vx (MIM 10 x 10 um, about 0.2 pF): keeps RF common mode off the OTA input
XCX  vx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ttd_input
