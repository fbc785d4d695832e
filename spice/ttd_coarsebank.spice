* ttd_coarsebank: half bank at the a end of a section, both lines (p, n): the coarse bit alone.
* Ports: p n (line nodes), c (coarse bit: 1 = long state, coarse capacitors in), vdd vss.
* The coarse part of ttd_capbank, device for device (the same MIM units, switch, pull-downs and
* drivers; its header has their sizing): 94 fF a side switched between the P and N bottom plates.
* The vernier acts in the b end's bank (ttd_capbank) only, so the a end carries none: an a-end
* vernier held at word 0 was fixed capacitance, its off residue 33 fF a side at tt with its
* bottom-plate wiring (substitution on the sectionlc bench's extracted section; design notes, "A
* section's corner").
* Drawn (layout/ttd_coarsebank.tcl: the coarse slice of layout/ttd_capbank.tcl): no estimated wire
* loads here; the extracted netlist carries them.
.subckt ttd_coarsebank p n c vdd vss
XCCP1 p bcp sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
XCCP2 p bcp sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
XCCN1 n bcn sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
XCCN2 n bcn sky130_fd_pr__cap_mim_m3_1 w=4.69 l=4.69
* switch W = 12 um lvt between the bottom plates (31 ohm a side); minimum pull-downs give the plates
* a DC level when on
MCS bcp gc bcn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=7.74
MCDP bcp gc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MCDN bcn gc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drivers: two minimum inverters (a static code; they only hold the gate)
MNC1 cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MPC1 cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
MNC2 gc cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
MPC2 gc cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ttd_coarsebank
