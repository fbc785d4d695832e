* ttd_tile: four ttd_channel instances (each with its own delay trim, ttd_trim inside the channel),
* one tile reference, the tile's bias copies and the tile's on-chip supply decoupling.
* Ports, for each channel k = 0..3 (suffix _k): inp_k inn_k (RF in), outp_k outn_k (RF out),
*        c1_k..c4_k (coarse thermometer), f0_k..f3_k (fine word), g0_k g1_k (gain step),
*        t0_k..t5_k (trim word, t5 the MSB), pd_k (power-down, high = off), rref_k (that channel's
*        terminations' reference resistor, an external 2.10 kohm); then
*        rrefg (the reference resistors' return: the four 2.10 kohm resistors go from rref_k to
*        this pin, not to the board's ground; joined to vss inside the tile),
*        iref (the tile's 50 uA reference, current into the pin), vdd vss (one supply).
* Bias: ttd_tilebias copies the one reference into the four channels' iref pins (a channel in
* power-down refuses its copy, the other three hold; all four off, the tile refuses its reference).
* Terminations' reference: each channel keeps its own rref pin. ttd_rtref sources 50 uA into its
* external resistor and servos its replica to R_ext / 10; four channels on one resistor would put
* 200 uA into it and each servo would read four times its voltage, so a shared resistor would need
* one shared servo driving all four channels' vrt (not built: ttd_channel keeps its servo inside).
* Return of the reference resistors (rrefg): ttd_rtref holds its replica, which sits on the channel's
* vss, at the voltage of the rref pin, so the resistor's far end must be that same vss. Returned to
* the board's ground instead, the ground lead's drop (the tile's 65 mA in 0.2 ohm, 13 mV at tt)
* adds to the 105 mV of the reference: the servo lowers every R_T by about 12 % (vrt 1.174 V ->
* 1.373 V), channel 1's 1 GHz delay fell 5.9 ps and its gain 1.5 dB, and a neighbour's power-down
* (17 mA less in the lead, 3.3 mV) moved them by +1.43 ps and +0.42 dB (tileiso; helper E's
* substitution runs build/hE/sub/ref and rrefvss: with the resistors on the tile's vss the shift
* is +0.022 ps and +0.004 dB). So the four resistors return to a pin of their own, rrefg, which
* carries only their 4 x 50 uA (40 uV in a 0.2 ohm lead) and joins vss here, at the channels:
* a metal-1 strap W 10 L 10 um (one square, about 0.12 ohm; 25 uV at 200 uA).
*
* Decoupling between vdd and vss (the package model is bench side, benches/common/tb_tile.spice:
* 1 nH and 0.2 ohm in the supply lead and in the ground lead, a loop of 2 nH and 0.4 ohm; the tile
* draws about 68 mA, 17 mA a channel):
*   MOS bank: 8 segments, each nfet_01v8 W 10 L 10 x 150 (about 125 pF at vdd on the gate) behind
*   its own 8 ohm poly resistor (res_generic_po W 6 L 1, one sixth of a square of 48 ohm): 1.0 nF
*   behind 1.0 ohm in all, 0.12 mm^2 of thin oxide;
*   MIM bank: cap_mim_m3_1 30 x 30 um x 15 a segment, over the MOS bank (m3 above the devices),
*   about 0.24 nF undamped for the band.
* Why these sizes (hand estimate of the loop, build/hB/REPORT.md): the lead loop and 1 nF resonate
* at about 110 MHz, far under the band (0.5 to 2.5 GHz), where the channel is differential and its
* supply rejection holds (PSRR 35 dB at 1 GHz, coarse 0, README); undamped (1.2 nF and 0.4 ohm) the
* supply would see 5.2 ohm at the peak; with the 1.0 ohm of the segments' resistors the peak is
* about 1.9 ohm (Q about 1.4) and the supply sees about 0.54 ohm at 1 GHz (the MIM bank holds it
* there, 0.16 ohm with no resistors at all). The resistors damp the MOS bank only: a lone MIM
* bank against the lead would ring near 230 MHz, and the damped MOS bank loads that resonance.
* A step of one channel's 17 mA (wake-up) then rings by about 17 mA x 1.4 ohm, 24 mV, damped in a
* cycle or two.
* Children: ttd_tilebias is a listed leaf ([library] cells, in signoff's netlist); ttd_channel and
* ttd_section are not listed (a deck .includes spice/ttd_section.spice and spice/ttd_channel.spice
* before this file).
.subckt ttd_tile inp_0 inn_0 outp_0 outn_0 c1_0 c2_0 c3_0 c4_0 f0_0 f1_0 f2_0 f3_0 g0_0 g1_0 t0_0
+ t1_0 t2_0 t3_0 t4_0 t5_0 pd_0 rref_0 inp_1 inn_1 outp_1 outn_1 c1_1 c2_1 c3_1 c4_1 f0_1 f1_1 f2_1
+ f3_1 g0_1 g1_1 t0_1 t1_1 t2_1 t3_1 t4_1 t5_1 pd_1 rref_1 inp_2 inn_2 outp_2 outn_2 c1_2 c2_2 c3_2
+ c4_2 f0_2 f1_2 f2_2 f3_2 g0_2 g1_2 t0_2 t1_2 t2_2 t3_2 t4_2 t5_2 pd_2 rref_2 inp_3 inn_3 outp_3
+ outn_3 c1_3 c2_3 c3_3 c4_3 f0_3 f1_3 f2_3 f3_3 g0_3 g1_3 t0_3 t1_3 t2_3 t3_3 t4_3 t5_3 pd_3
+ rref_3 rrefg iref vdd vss
* the reference resistors' return joins vss (above)
RRG rrefg vss sky130_fd_pr__res_generic_m1 w=10 l=10
* the tile's reference copies, one a channel
XB iref ir_0 ir_1 ir_2 ir_3 pd_0 pd_1 pd_2 pd_3 vdd vss ttd_tilebias
* the four channels
XC0 inp_0 inn_0 outp_0 outn_0 c1_0 c2_0 c3_0 c4_0 f0_0 f1_0 f2_0 f3_0 g0_0 g1_0 t0_0 t1_0 t2_0 t3_0 t4_0 t5_0 pd_0
+ ir_0 rref_0 vdd vss ttd_channel
XC1 inp_1 inn_1 outp_1 outn_1 c1_1 c2_1 c3_1 c4_1 f0_1 f1_1 f2_1 f3_1 g0_1 g1_1 t0_1 t1_1 t2_1 t3_1 t4_1 t5_1 pd_1
+ ir_1 rref_1 vdd vss ttd_channel
XC2 inp_2 inn_2 outp_2 outn_2 c1_2 c2_2 c3_2 c4_2 f0_2 f1_2 f2_2 f3_2 g0_2 g1_2 t0_2 t1_2 t2_2 t3_2 t4_2 t5_2 pd_2
+ ir_2 rref_2 vdd vss ttd_channel
XC3 inp_3 inn_3 outp_3 outn_3 c1_3 c2_3 c3_3 c4_3 f0_3 f1_3 f2_3 f3_3 g0_3 g1_3 t0_3 t1_3 t2_3 t3_3 t4_3 t5_3 pd_3
+ ir_3 rref_3 vdd vss ttd_channel
* decoupling: eight segments (MOS bank behind its damping resistor, MIM bank over it)
XRD0 vdd gd0 sky130_fd_pr__res_generic_po w=6 l=1
XMD0 vss gd0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD1 vdd gd1 sky130_fd_pr__res_generic_po w=6 l=1
XMD1 vss gd1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD2 vdd gd2 sky130_fd_pr__res_generic_po w=6 l=1
XMD2 vss gd2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD3 vdd gd3 sky130_fd_pr__res_generic_po w=6 l=1
XMD3 vss gd3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD4 vdd gd4 sky130_fd_pr__res_generic_po w=6 l=1
XMD4 vss gd4 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD5 vdd gd5 sky130_fd_pr__res_generic_po w=6 l=1
XMD5 vss gd5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD6 vdd gd6 sky130_fd_pr__res_generic_po w=6 l=1
XMD6 vss gd6 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
XRD7 vdd gd7 sky130_fd_pr__res_generic_po w=6 l=1
XMD7 vss gd7 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 m=150
XCD7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
.ends ttd_tile
