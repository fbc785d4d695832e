# Review table

One row for each finding of the design review of the plan (R1 to R8), and each case of the second
review, with the run or test that shows it, and its state. Runs are on the schematic.

| finding | shown by | state |
|---|---|---|
| R1 end nodes absorb the input and amplifier capacitance | end coils 0.5 nH and 1 nH (ttd_channel); ac bench flatness 1.2% tt, 3.5% slow | flatness met at every corner on the schematic; the run of the end-node capacitances asked for is not recorded yet |
| R2 common-mode loop wiring | vtail on ttd_amp, ibc to ttd_cmfb; cmfb bench breaks the loop at vtail (PM 86.6 deg worst), startup bench | met at every corner |
| R3 no capacitor-only node in the vernier | line - MIM - switch - MIM - vss for f0, f1 (ttd_capbank); ac bench's operating point | met |
| R4 bridge switch worst hot | switch run (design-notes): R_on 11.4 ohm at 85 C 1.71 V, node 146 fF at tt | met; plan's R_on x W corrected |
| R5 terminations against res and cap corners | R_T 42 ohm; ac bench at slow: flatness 3.5% | met |
| R6 edge against long-state dispersion | edge bench: 0.68% tt, 2.9% fast, without a separate shaping filter | met, little margin at fast |
| R7 bank switch loss in flatness | bank Q run: coarse Q 22..28 at 2.5 GHz; ac bench coarse 3, 4 fine 15 | met |
| R8 fine span at fast | bank Q run; ac bench fine span 7.45 ps at fast | met |

## Second review (cases found by reading the plan)

| case | held for the plan? | state |
|---|---|---|
| 1 input common mode moves with corner | yes: the plain CG gate moves about 0.15 V | partly fixed: replica bias (ttd_input) and every bench holds the source at 1.00 V; the stage's own level is 1.05 V tt and 1.08 V slow, where the CG gate runs out of room (0.54 mA from the source a side in the block run). Still open, listed |
| 2 planned shaping has no circuit | yes: no block made a 3.5 GHz linear-phase low-pass | handled by runs: the edge row is met (2.9% worst at fast) without one; not added |
| 3 amplifier output impedance | yes: 90 ohm loads gave 180 ohm | fixed: 56 ohm loads (ttd_amp); ac bench prints s22_max_db; no project row yet |
