* ttd_capbank: half capacitor bank at the b end of a section, both lines (p, n): coarse bit and vernier.
* Ports: p n (line nodes), c (coarse bit: 1 = long state, coarse capacitors in), f0..f3 (vernier word,
* binary, f3 the MSB), vdd vss. The section's a end carries ttd_coarsebank, this bank's coarse part
* alone.
* MIM (cap_mim_m3_1) top plate (c0) on the line, bottom plate on the switch. C = 2 fF/um^2 (w+0.15)(l+0.15).
* Bank Q run (benches/design/bankq.sp, schematic, tt): off 27 fF a side (with W = 16 um coarse switch), coarse
* step 96 fF, Q 32; vernier full scale 65 fF at tt but 46 fF at fast (cap low shrinks small MIMs most),
* so the vernier was enlarged by 1.3 and the coarse switch cut to 12 um (Q back into 15..30, less residue).
* Coarse: 94 fF MIM per side (two units of 4.69 um), switched between the P and N bottom plates, so
*   each side sees R_sw/2. Sized against the section as built, its longest delay (coarse bit 1,
*   fine 15) against the specification's corner 2/sqrt(LC) of 14 GHz at slow (cap high). The plan's
*   106 fF (2 x 5.01 um) was sized to make 400 fF a side long at fine 0 over a fixed part of about
*   210 fF; the built fixed part was larger, and the longest state read 13.2 GHz at slow. With
*   the bridge at W = 54 um (ttd_hbridge) the sectionlc bench of signoff/ttd_core.toml
*   (extracted, tt) reads 225 fF a side short, 383 fF long and 456 fF longest: Z0 38.6 / 50.9 /
*   46.6 ohm, the longest corner 15.0 GHz at tt and 14.1 at slow. Smaller MIMs cost coarse span
*   at fast (cap low), the row with least room (design notes, "A section's longest delay").
*   Switch W = 12 um lvt: about 62 ohm, 31 ohm a side, Q about 24 at 2.5 GHz with 106 fF (window
*   15..30, design review R7; about 27 with 94 fF, scaled by hand, bankq not rerun). Minimum
*   pull-downs give the bottom plates a DC level when on.
* Vernier (per side, nominal MIM values; sized for >= 6 ps of fine span at the fast corner, R8):
*   f3: 50 fF, differential switch W = 8 um (about 47 ohm a side)
*   f2: 25 fF, differential switch W = 4 um
*   f1: 12.5 fF as two 25 fF in series, line - MIM - switch - MIM - vss (no node of plates only, R3),
*       switch W = 3.6 um
*   f0:  6.2 fF as two 12.5 fF in series, switch W = 1.8 um
*   Each switch holds its branch's Q near 25 at 2.5 GHz.
* Drawn (layout/ttd_capbank.tcl): every MIM of the coarse, f3 and f2 bits is two equal square units
* in parallel, so that each bit's P and N units sit in one row in ABBA order (P N N P: common
* centroid across the lines); f1 and f0 keep one MIM a place, in the order PA NA NB PB. Unit sides
* hold each capacitor at its value at tt (model: 2.00 fF/um2 and 0.19 fF/um of perimeter):
* 2 x 4.69 um (93.7 fF a side, the kit's model at 1 GHz, tt; 2 x 5.01 um, 106.5 fF, before the
* section's longest delay was sized), 4.85 -> 2 x 3.385 (50.2 -> 50.3), 3.4 -> 2 x 2.36 (25.35 ->
* 25.36). Two units have more perimeter than one, so at the corners they differ by
* +0.8 to +1.4% (slow, cap high) and -1.2 to -2.3% (fast, cap low; f2 the most, -0.5 fF).
* No estimated wire loads here: the extracted netlist carries them (and the bottom plates' own).
.subckt ttd_capbank p n c f0 f1 f2 f3 vdd vss
* --- coarse ---
XCCP1 p bcp sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
XCCP2 p bcp sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
XCCN1 n bcn sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
XCCN2 n bcn sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
MCS bcp gc bcn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=7.74
MCDP bcp gc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MCDN bcn gc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- vernier f3 ---
XC3P1 p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XC3P2 p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XC3N1 n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
XC3N2 n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
M3S b3p g3 b3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
M3DP b3p g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
M3DN b3n g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- vernier f2 ---
XC2P1 p b2p sky130_fd_pr__cap_mim_m3_1 w=2.36 l=2.36
XC2P2 p b2p sky130_fd_pr__cap_mim_m3_1 w=2.36 l=2.36
XC2N1 n b2n sky130_fd_pr__cap_mim_m3_1 w=2.36 l=2.36
XC2N2 n b2n sky130_fd_pr__cap_mim_m3_1 w=2.36 l=2.36
M2S b2p g2 b2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
M2DP b2p g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
M2DN b2n g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- vernier f1: series pairs, one a side ---
XC1PA p x1p sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
M1P x1p g1 y1p vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
XC1PB y1p vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XC1NA n x1n sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
M1N x1n g1 y1n vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
XC1NB y1n vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* --- vernier f0: series pairs, one a side ---
XC0PA p x0p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
M0P x0p g0 y0p vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XC0PB y0p vss sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XC0NA n x0n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
M0N x0n g0 y0n vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XC0NB y0n vss sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
* --- drivers: two minimum inverters a bit (static codes; they only hold the gates) ---
MNC1 cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MPC1 cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MNC2 gc cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MPC2 gc cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN31 f3b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP31 f3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN32 g3 f3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP32 g3 f3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN21 f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP21 f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN22 g2 f2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP22 g2 f2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN11 f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP11 f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN12 g1 f1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP12 g1 f1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN01 f0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP01 f0b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN02 g0 f0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP02 g0 f0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ttd_capbank
