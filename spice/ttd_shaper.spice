* ttd_shaper: far-end half-section of the line, m-derived (shunt-derived), both lines.
* Ports: ap an (line's last node, n4), bp bn (the amplifier's input, where ttd_amp's R_T sits), vss.
* Why (design review L2, L6): the plain end coil (1 nH into the amplifier's 0.4 pF and R_T) ends the
* line on a full shunt C, so the far end's match falls off as a long section's image impedance rises
* toward its corner (2/sqrt(LC) of the built section's longest delay, coarse bit 1 fine 15: 15.0 GHz
* at tt, 14.1 to 16.0 GHz over the five corners; 16.3 GHz at tt at fine 0; sectionlc bench of
* signoff/ttd_core.toml); the echo between the ends ripples coarse
* 4's delay by about +-4 ps with a 5 GHz period, and a 30 ps edge reads that band. This
* half-section's series arm is a coil with a MIM across it (a transmission zero near 8 GHz, as an
* m-derived half-section has), and its shunt arm a MIM at the output; with ttd_amp's gate network
* (R_T with a series coil in one arm, a series res_high_po into the coupling MIM in the other, a
* constant-resistance pair) the far end stays near
* its termination well above the band and the channel rolls off smoothly (-3 dB near 4 GHz), so the
* edge no longer reads the dispersive band. The line faces this half-section only as loaded by
* ttd_amp's constant-resistance network (est.: 42 ohm at 1 GHz to 35 ohm at 6 GHz, |X| < 4 ohm, tt);
* the impedance at n4 was not run as a bench of its own (L6).
* Sizes: from a numpy estimate against the line's own back impedance at n4 and the amplifier's
* input, at tt, slow, fast and fast with 1.71 V, MIM corners included (benches/estimators/edge_parts.sp and
* benches/estimators/edge_est.py): the worst edge error of the four, under the rule that no code's group-delay
* flatness gets worse.
* The kit has no inductor model: an ideal L with a series R for Q = 10 at 2 GHz, and estimated lead
* capacitance, as ttd_coil.
.subckt ttd_shaper ap an bp bn vss
* series arm, side p: 0.936 nH (about the old 1 nH end coil, less the MIM's share) ...
L1p ap m1p 0.936n
* Q = 10 at 2 GHz: R = 2*pi*2e9*0.936n/10
R1p m1p bp 1.176
* ... with 399 fF across it (MIM 13.98 x 13.98 um): parallel resonance near 8.2 GHz, the m-derived
* zero that holds the image impedance flat toward the corner; bottom plate on the output side
XC1p ap bp sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
* side n
L1n an m1n 0.936n
R1n m1n bn 1.176
XC1n an bn sky130_fd_pr__cap_mim_m3_1 w=13.98 l=13.98
* shunt arm: 192 fF a side (MIM 9.64 x 9.64 um) at the output, with the amplifier's input, the
* bottom plates and leads: about 0.22 pF beside R_T; bottom plate on vss (its parasitic is shorted)
XC2p bp vss sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64
XC2n bn vss sky130_fd_pr__cap_mim_m3_1 w=9.64 l=9.64
* est. wire loads: the coil's leads 4 fF an end; the series MIM's bottom plate (2% + 1 fF) on b
Cwap ap vss 4f
Cwan an vss 4f
Cwbp bp vss 4f
Cwbn bn vss 4f
Cw1p bp vss 9f
Cw1n bn vss 9f
.ends ttd_shaper
