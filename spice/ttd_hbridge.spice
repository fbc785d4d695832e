* ttd_hbridge: NMOS H-bridge that reverses a transformer's secondary in one line of a section.
* Ports: in out (the line), a b (the secondary's s1 s2), c (coarse bit: 0 straight, L - M, short;
* 1 crossed, L + M, long), vdd vss.
* Straight pair MS1 in-a, MS2 b-out; crossed pair MX1 in-b, MX2 a-out. A wave crosses two switches.
* Switch run (benches/design/switch.sp, schematic): nfet_01v8_lvt R_on x W about 760 ohm um at tt, 700 at
* slow, 770 at fast and 840 at fast_rchigh (85 C, 1.71 V), at the line's 40 mV common mode.
* Each switch: W = 54 um, L = 0.15 um (shortest: least R_on x C): R_on 14.0 / 12.9 / 14.3 / 15.5 /
* 12.9 ohm at tt / slow / fast / fast_rchigh / slow_rclow, and 120 fF on a node with its four
* terminals tied at tt (130 at slow). Sized against a section's corner, not for the least R_on:
* at W = 72 um (R_on 11.4 ohm at 85 C, 1.71 V in the design notes' switch run) the junctions held
* 69 fF a side at slow, and the section's longest delay read its corner 2/sqrt(LC) at 13.2 GHz
* against the specification's 14 (sectionlc bench of signoff/ttd_core.toml; design notes, "A
* section's longest delay"). The cost is the line's loss: the noise figure at 1 GHz, tt, reads
* 20.2 dB against 19.2 at 72 um (aim 21), and R_on is over the plan's 10 ohm (design review R4,
* whose row, flatness at fast and 1.71 V, holds).
* Drawn as two halves (A, B) of 9 fingers of 3 um, in parallel, so that the drawn rows can
* interleave the straight and crossed halves in ABBA order (layout/ttd_hbridge.tcl): both states see
* the same gradients. Same W, L and fingers as one 18-finger device; separate instances, so each
* half draws its own mismatch.
* Each half: drain on 5 strips (4 inner, 1 outer), source on 5; 0.29 um contacted diffusion:
* ad = as = 5 x 0.87 = 4.35 um2, pd = ps = 4 x 0.58 + (3 + 2 x 0.29) = 5.9 um.
* Each gate is fed through its own res_high_po (0.35 x 20 um, about 19 kohm): at RF the gate follows
* its channel, so the gate capacitance (about 70 fF a switch) does not load the line
* (1/(2*pi*0.5 GHz*70 fF) = 4.5 kohm << 19 kohm).
* Make before break (design review L16): the line's DC (about 0.6 mA a side) flows through every
* bridge, so a code change must never leave the section without a conducting pair. Each pair's
* driver turns it on fast and off slowly: the pull-up is the minimum pfet (0.84 / 0.15) and the
* pull-down a weak nfet (0.42 / 1.1), so a gate rises through about 19 kohm and falls through that
* and the nfet's tens of kohm; the crossed driver takes its input from its own minimum inverter
* (ci), not from the straight pair's gate line, so neither waits on the other. The pairs then
* overlap while the old gate falls, and the sum of their conductances stays near one pair's. The
* pull-down's length is the minimax of one section carrying 0.6 mA through a c edge both ways
* (schematic, tt / slow / fast): the old drivers (break before make) moved the line's drop by 7.8 /
* 29.0 mV at tt / slow (design bench bridge_sw); a scratch copy of that deck with the drivers' sizes
* as parameters gave a worst excursion of 2.3 to 3.6 mV over the three corners for L 0.5 to 2.0 with
* a 1.68 um pull-up and L 1.0 to 1.5 with this one (design notes, "Switching, gain and
* power-down"); L 1.1 here: 2.93 mV or less at the five corners with the 54 um switches (2.49 at
* 72 um; bridge_sw).
* Drawn (layout/ttd_hbridge.tcl): no estimated wire loads here; the extracted netlist carries them.
.subckt ttd_hbridge in out a b c vdd vss
MS1A in gs1 a vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MS1B in gs1 a vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MS2A out gs2 b vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MS2B out gs2 b vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MX1A in gx1 b vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MX1B in gx1 b vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MX2A out gx2 a vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
MX2B out gx2 a vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=9 ad=4.35 as=4.35 pd=5.9 ps=5.9
XRS1 cn gs1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRS2 cn gs2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRX1 cp gx1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRX2 cp gx2 vss sky130_fd_pr__res_high_po w=0.35 l=20
* drivers: cn = not c drives the straight pair, cp = c the crossed pair (through ci = not c)
MN0 ci c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP0 ci c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN1 cn c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP1 cn c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MN2 cp ci vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.12 as=0.12 pd=1.42 ps=1.42
MP2 cp ci vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ttd_hbridge
