* ttd_channel: differential true-time-delay channel (top level).
* Ports: inp inn (RF in, 100 ohm differential, DC-coupled), outp outn (RF out, 100 ohm differential),
*        c1..c4 (coarse thermometer: code n sets c1..cn), f0..f3 (fine word, all four sections),
*        g0 g1 (amplifier gain step), t0..t5 (delay trim word, binary, t5 the MSB; ttd_trim at the
*        near end e0), pd (power-down, static CMOS level, high = off), iref (50 uA
*        reference in), rref (the terminations' reference: an external 2.10 kohm, 1 %, returned to
*        the channel's vss at the chip, not to a board ground behind a lead: the servo compares rref
*        with its replica on vss, so a ground lead's drop enters R_T at about 1 % per mV; the tile's
*        rrefg pin; ttd_rtref), vdd vss.
* Power-down (design review L11): ttd_bias makes pdb (the channel's one inverter) and opens its
* reference switch, so the channel refuses the reference; every bias is off: ttd_bias's mirrors,
* ttd_input's current sources (ibp at vdd) and CG pair (vg at vdd), ttd_inbias's loop and reference
* divider, ttd_amp through its bias (iba at vss) and its tail (vtail at vss), ttd_cmfb, ttd_rtref
* (ibr at vdd; vrt, and with it every termination's triode gate, clamped to vss). Each bias
* node is held at a rail by a switch or through a resistor (ttd_amp's tail node by a clamp of its
* own: design notes, "Receive path: merging the three branches"); the
* codes keep their meaning (the bridges', banks' and gain-step drivers are static CMOS on vdd).
* Input level: the source's DC level is vdd x 0.7 a side (stated; ttd_inbias's reference). The CG
* gates (vg) come from the gate-bias loop ttd_inbias, whose replica gate pin (vgr) joins vg here.
* Signal path: PMOS common-gate input (1/gm = 50 ohm, near R_T 43.4 ohm) -> trim and end coil 1.25 nH -> four
* sections (inductance multiplication, x3 capacitor step) -> far-end m-derived half-section
* (ttd_shaper) -> far R_T behind the coil L_T (XLTP/XLTN here, R_T in ttd_amp) and the MIM coupling
* straight into the gates (ttd_amp's input network), NMOS pair with gain step and a cascode-node
* pole -> out. Tail common-mode feedback; mirror-tree bias.
* Near end coil: L = Z0^2 x C_end (design review R1): node e0 carries the CG drains and near R_T
* (about 200 fF) and the drawn delay trim ttd_trim (about 140 fF a side at code 0, extracted, and
* about 100 fF more at its mid-code 32: trimbank bench of signoff/ttd_trim.toml), so Z0^2 x C_end is
* about 1.1 nH. 1.25 nH, a little above, leaves the near end slightly inductive, which lifts the
* band's top against the band-limit pole (ac and edge benches, drawn trim and core extracted, L0
* 1.1 / 1.25 / 1.4 nH: flatness at fast_rchigh 2.50 / 1.76 / 1.68 %, at slow_rclow 2.21 / 2.73 /
* 3.25 %; edge against AC at slow_rclow 2.53 / 2.05 / 1.58 %; Sdd11 within 0.05 dB; design notes,
* "Tile and trim"). Far end (design review L2, L6): ttd_shaper's series arm (0.936 nH with 399 fF
* across it) and shunt MIM, with ttd_amp's input network, keep the far end near its termination
* toward the long sections' corner; ttd_amp's cascode-node pole rolls the channel off, so that a
* 30 ps edge reads the delay of the band (it replaces the plain 1 nH end coil).
* Far coils XLTP/XLTN: L_T = 0.468 nH in series with ttd_amp's R_T (Q = 10 at 2 GHz in ttd_coil), a
* lumped instance outside the amplifier's cell (LVS refuses ideal elements).
* Sections 1 and 3 put their bridge on the N line, 2 and 4 (P and N exchanged) on the P line; nodes 0
* and 4 carry a dummy bridge at code 0 (straight pair on into open nodes, crossed pair off, as a real
* bridge's end) on the line that has no bridge there, so both lines see the same junctions. Its nodes
* d0o d0b / d4o d4b have no DC path but the off switches.
* Child not listed in [library] cells: ttd_section (a deck .includes spice/ttd_section.spice before
* this file).
.subckt ttd_channel inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 t0 t1 t2 t3 t4 t5 pd iref rref vdd vss
XB iref pd pdb ibp iba ibc ibr vcmr vdd vss ttd_bias
XR rref vrt vrt ibr pd vdd vss ttd_rtref
XI inp inn e0p e0n vg vrt ibp vdd vss ttd_input
XIB inp inn vg vg ibp pd pdb vdd vss ttd_inbias
XTR e0p e0n t0 t1 t2 t3 t4 t5 vdd vss ttd_trim
XL0P e0p n0p ttd_coil l=1.25n
XL0N e0n n0n ttd_coil l=1.25n
XD0 n0p d0o d0a d0b vss vdd vss ttd_hbridge
XS1 n0p n0n n1p n1n c1 f0 f1 f2 f3 vdd vss ttd_section
XS2 n1n n1p n2n n2p c2 f0 f1 f2 f3 vdd vss ttd_section
XS3 n2p n2n n3p n3n c3 f0 f1 f2 f3 vdd vss ttd_section
XS4 n3n n3p n4n n4p c4 f0 f1 f2 f3 vdd vss ttd_section
XD4 n4n d4o d4a d4b vss vdd vss ttd_hbridge
XF n4p n4n e4p e4n vss ttd_shaper
XC outp outn vcmr vtail ibc pd pdb vdd vss ttd_cmfb
XLTP e4p ftp ttd_coil l=0.468n
XLTN e4n ftn ttd_coil l=0.468n
XA e4p e4n ftp ftn outp outn g0 g1 iba vtail vrt pd vdd vss ttd_amp
.ends ttd_channel
