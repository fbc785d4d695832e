* ttd_trim: per-channel delay trim, a MIM DAC on both lines at one node (the near end, e0).
* Ports: p n (line nodes), t0..t5 (trim word, binary, t5 the MSB; code k switches k units in on
*        each line), vdd vss.
* Why 6 bits of one unit: the tile's trim needs at least 3 ps of range at an LSB of at most 0.1 ps
* (design review L14, Q4). One unit is the smallest MIM (2 x 2 um, about 9.5 fF) three times in
* series with a switch between each two, line - MIM - switch - MIM - switch - MIM - vss (no node of
* plates only: each inner plate touches a switch's diffusion), a step of about 3 fF, so under 0.1 ps
* at a node that sees 25 ohm; 31 steps would not reach 3 ps, so the word has 6 bits (63 steps). Bit k
* is 2^k copies of that one unit, each with its own switches: every bit scales with its unit count
* at every corner, so the word stays monotonic where a binary bank of unequal MIMs steps back (a
* small unit drifts 8 to 11 % against a large one over the corners: design review Q4).
* Switch: lvt NMOS W 1 um L 0.15, one finger: R_on about 0.75 kohm at vdd, Q about 18 at 2.5 GHz
* against the unit's capacitance (its loss moves the unit's capacitance by under 0.5 %); junction
* areas and perimeters (ad as pd ps) are the drawn finger's (0.29 um x 1 um strips each side).
* Drivers: two minimum inverters a bit, as the capacitor bank's (static codes; the gate line of
* t5 carries 64 switch gates, about 70 fF).
* No estimated wire loads: the drawn cell's extraction carries them (LVS refuses ideal elements).
* Drawn (layout/ttd_trim.tcl): one tile a line's half unit (MIMs A B C stacked in a column, the two
* switches beside them under the bottom plates), 126 tiles in 8 rows of 16, P rows and N rows in the
* order P N N P P N N P; each bit's units placed in P/N pairs symmetric about the array's centre (bit
* 5 on the checkerboard), so every bit's P and N units share one centroid. 101 x 88 um (8,882 um^2
* with its guard ring, signoff's figure); each line is about 0.4 mm of m4.
* Measured, `signoff sim signoff/ttd_trim.toml trimbank --corner tt,slow,fast,fast_rchigh,slow_rclow`
* (helper run build/hD/tb), the drawn bank EXTRACTED (capacitance), between 50 ohm a side, 1 GHz:
*   corner        step min / max    LSB        range     code 0
*   tt            0.0777 / 0.0835   0.0793 ps  5.00 ps   3.51 ps
*   slow          0.0935 / 0.1010   0.0958 ps  6.03 ps   3.67 ps
*   fast          0.0601 / 0.0649   0.0614 ps  3.87 ps   3.55 ps
*   fast_rchigh   0.0942 / 0.1008   0.0964 ps  6.07 ps   3.47 ps
*   slow_rclow    0.0627 / 0.0689   0.0642 ps  4.04 ps   3.49 ps
* Code 0 adds 3.51 ps at tt, an off capacitance of about 140 fF a side (3.51 ps / 25 ohm), against
* 1.29 ps (about 51 fF) on this schematic: each off unit leaves about 1.6 fF (by difference)
* through MIM A's bottom plate (to the substrate, the gate lines and the unit's other nodes) and its
* switch's junction, about 100 fF on 63 units, and the drawn line holds about 37 fF (p) to vss,
* the gate lines and other nodes (summed from the extracted netlist of build/hD/tb). The earlier
* drawing (MIMs side by side, 272 x 120 um, 1 mm of line a side) added 6.06 ps at tt. The schematic
* alone (lead's run, build/scratch/trim.toml): LSB 0.0856 ps at tt (0.072 to 0.104), range 5.39 ps
* (4.52 to 6.56), code 0 1.29 ps.

* one unit on each line (P and N), switched by g: line - MIM - switch - MIM - switch - MIM - vss
.subckt ttd_trim_u1 p n g vss
XCPA p xp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
MSPA xp g yp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPB yp zp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
MSPB zp g wp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPC wp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCNA n xn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
MSNA xn g yn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNB yn zn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
MSNB zn g wn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNC wn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ttd_trim_u1
* 2^k units a line, each its own instance (its own switch and mismatch draw)
.subckt ttd_trim_u2 p n g vss
X1 p n g vss ttd_trim_u1
X2 p n g vss ttd_trim_u1
.ends ttd_trim_u2
.subckt ttd_trim_u4 p n g vss
X1 p n g vss ttd_trim_u2
X2 p n g vss ttd_trim_u2
.ends ttd_trim_u4
.subckt ttd_trim_u8 p n g vss
X1 p n g vss ttd_trim_u4
X2 p n g vss ttd_trim_u4
.ends ttd_trim_u8
.subckt ttd_trim_u16 p n g vss
X1 p n g vss ttd_trim_u8
X2 p n g vss ttd_trim_u8
.ends ttd_trim_u16
.subckt ttd_trim_u32 p n g vss
X1 p n g vss ttd_trim_u16
X2 p n g vss ttd_trim_u16
.ends ttd_trim_u32

.subckt ttd_trim p n t0 t1 t2 t3 t4 t5 vdd vss
XB0 p n g0 vss ttd_trim_u1
XB1 p n g1 vss ttd_trim_u2
XB2 p n g2 vss ttd_trim_u4
XB3 p n g3 vss ttd_trim_u8
XB4 p n g4 vss ttd_trim_u16
XB5 p n g5 vss ttd_trim_u32
* --- drivers: two minimum inverters a bit ---
MN01 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP01 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN02 g0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP02 g0 t0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN11 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP11 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN12 g1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP12 g1 t1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN21 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP21 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN22 g2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP22 g2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN31 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP31 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN32 g3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP32 g3 t3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN41 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP41 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN42 g4 t4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP42 g4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN51 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP51 t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN52 g5 t5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP52 g5 t5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ttd_trim
