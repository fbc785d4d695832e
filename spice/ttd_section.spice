* ttd_section: one constant-k pi section of the differential line, both states Z0 = 50 ohm a side.
* Ports: ap an (input end), bp bn (output end), c (coarse bit), f0..f3 (vernier word), vdd vss.
* Transformer primary in the P line, secondary in the N line through the H-bridge (on the `n` line);
* sections 2 and 4 are instances with P and N exchanged, so each line carries two bridges.
* Half banks at both ends: a node between two sections holds both halves. The vernier acts in the
* `b` bank only (ttd_capbank); the `a` bank (ttd_coarsebank) carries the coarse bit alone.
* Leaf cells: ttd_xfmr, ttd_hbridge, ttd_capbank, ttd_coarsebank.
.subckt ttd_section ap an bp bn c f0 f1 f2 f3 vdd vss
XA ap an c vdd vss ttd_coarsebank
XT ap bp sa sb ttd_xfmr
XH an bn sa sb c vdd vss ttd_hbridge
XB bp bn c f0 f1 f2 f3 vdd vss ttd_capbank
.ends ttd_section
