* ttd_tilebias: the tile's reference copies: one 50 uA reference in, four matched 50 uA outputs, one
* into each channel's iref pin.
*
* Ports
*   iref   the tile's reference: 50 uA pushed into the pin (as a channel's iref takes it), through a
*          series switch into an NMOS diode
*   o0..o3 PMOS outputs, each sources 50 uA into one channel's iref pin (that channel's ttd_bias
*          diode behind its own reference switch, about 0.82 V at tt)
*   pd0..pd3 the four channels' power-down pins (static CMOS, high = off): the copies stop only
*          when all four are high (NAND below)
*   vdd vss supply
*
* Why this shape: a channel's ttd_bias takes its reference as a current into a diode, so the tile
* copies the one reference with an NMOS diode and sink into a PMOS diode, and four PMOS sources,
* one a channel. A channel in power-down opens its own reference switch (ttd_bias): its copy's
* drain rises to vdd, the device falls into triode at zero current, and nothing is drawn from the
* shared gate node pg but the gate's capacitance, so the other three copies do not move (the
* tile_bias design bench prints the four copies with one channel off).
* Mirrors: nfet_01v8 / pfet_01v8 at L 1 as in ttd_bias (output resistance, matching), finger width
* 2 um, every copy its own instance (its own mismatch draw). The PMOS copies are W 16: the diode's
* copies read 48.05 uA each into 0.82 V at tt (tile_bias design bench, schematic), 4 % under the
* 50 uA, as ttd_bias's own outputs sit under their ratios (channel-length modulation at L 1; the
* channel's ratios follow its reference, and the trim takes out the delay that moves with it).
* One copy opened (its channel in power-down) moves the other three by 0.74 ppm (same bench).
*
* Power-down of the copies: when all four pd are high a four-input NAND (nall, low) opens the
* tile's reference switch, pulls the NMOS diode's gate ir to vss and the PMOS gate pg to vdd, so the
* tile refuses its reference and every copy is off; with any channel on, the copies run.
*
.subckt ttd_tilebias iref o0 o1 o2 o3 pd0 pd1 pd2 pd3 vdd vss
* nall = NAND(pd0..pd3): four series nfets (W 2, stacked) and four parallel pfets (W 1), L 0.15;
* alloff = NOT nall (one minimum inverter). Gates only: no current in either state.
XNA1 nall pd0 na1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 na1 pd1 na2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA3 na2 pd2 na3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA4 na3 pd3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA1 nall pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 nall pd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA3 nall pd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA4 nall pd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIVN alloff nall vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIVP alloff nall vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference switch, on while nall is high: nfet_01v8_lvt W 8 L 0.15 as ttd_bias's (its source at
* the diode's level; the lvt threshold leaves it a drop of tens of mV at the low supply)
XSW iref nall ir vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16
* power-down clamps: ir to vss, pg to vdd (W 1 L 0.15, gates only)
XCIR ir alloff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPG pg nall vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode, 50 uA
XN0 ir ir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
* 50 uA sink into the PMOS diode
XN1 pg ir vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=9.74
XP0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
* the four copies, separate instances
XP1 o0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
XP2 o1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
XP3 o2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
XP4 o3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=2.32 ps=10.9
* est. wire loads: the gate line pg runs to four channels (est. 40 fF), the outputs to each
* channel's iref pin (est. 20 fF each), the gate nets nall and ir
Cwpg pg vss 40f
Cwo0 o0 vss 20f
Cwo1 o1 vss 20f
Cwo2 o2 vss 20f
Cwo3 o3 vss 20f
Cwir ir vss 5f
Cwna nall vss 10f
.ends ttd_tilebias
