# Review table

One row for each finding of the design review of the plan (R1 to R8), of the review of the first
whole channel (L1 to L8), and each case of the second review, with the run or test that shows it and
its state. "README's run" is the whole `signoff run` that the README's results table names: the drawn
section core (ttd_hbridge, ttd_capbank, ttd_coarsebank) extracted, every other block schematic.

| finding | shown by | state |
|---|---|---|
| R1 end nodes absorb the input and amplifier capacitance | near end coil 0.5 nH (ttd_channel), far end ttd_shaper and ttd_amp's input network; ac bench flatness at tt, slow, fast (README's run) | flatness met at every corner; the run of the end-node capacitances asked for is not recorded |
| R2 common-mode loop wiring | vtail on ttd_amp, ibc to ttd_cmfb; cmfb bench breaks the loop at vtail; startup bench | met at every corner (README's run) |
| R3 no capacitor-only node in the vernier | line - MIM - switch - MIM - vss for f0, f1 (ttd_capbank, drawn the same way); ac bench's operating point | met |
| R4 bridge switch worst hot | switch run (design notes): R_on 15.5 ohm at 85 C 1.71 V since the bridge went to 54 um for the section's longest delay (11.4 at 72 um); project row gd_flatness_fast_1v71 | the flatness row met; R_on over the plan's 10 ohm |
| R5 terminations against res and cap corners | R_T 42 ohm; ac bench at slow (README's run); crossings with the opposite res and cap corner (docs/crossings.md) | met at the sign-off corners and at each crossing at its nominal supply, after a third of each termination became a triode NMOS (design notes "Crossings: res and cap against the transistors", three attempts); missed where the fast, 1.71 V case meets a second extreme, listed in signoff/pending (crossings) |
| R6 edge against long-state dispersion | edge bench at tt, slow, fast and the project row edge_vs_ac_fast_1v71 | met (README's run), after L1 and L2 |
| R7 bank switch loss in flatness | bank Q run (bankq bench); ac bench coarse 3, 4 fine 15 | met |
| R8 fine span at fast | bankq bench; ac bench fine span at fast (README's run) | met, with little margin at fast (extracted core) |
| L1 a false operating point after a transient | edge and idd decks give `reset` and set every code again before each code (commit 853511e); the edge bench's AC span equals the ac bench's coarse span at each corner (README's run: compare edge.ac_span_ps with ac.coarse_span_ps) | fixed; the true edge figures then (4.84 / 4.08 / 6.45 %) stood on the pending list until L2 |
| L2 no shaping, edge row missed | ttd_shaper (m-derived far-end half-section) and ttd_amp's constant-resistance input network; edge bench at tt, slow, fast, and at fast 1.71 V (project row); design notes "Edge row: ends and shaping" | met at every corner and crossing (docs/crossings.md) |
| L3 no input headroom at slow | stated input level vdd x 0.7; input_blk bench at tt, slow, fast, fast 1.71 V, source at the level and +-50 mV, each device's headroom (design notes "Input level and its bias loop") | met; input_cm left the pending list |
| L4 input bias loop without stability or start-up run | inbias bench (input_loop_phase_margin, source attached and open), startup bench with the input stage (input_startup) | met at every corner (README's run) and at the crossings |
| L5 crossings run on the switch only | `make crossings` (scripts/crossings.py): every block's shortest bench at six crossings, docs/crossings.md | run (commit 4e77994); every block works at every crossing; the flatness misses at two combined cases and the stretch row at two crossings, listed in signoff/pending (crossings) |
| L6 a reactive low-pass reflects into a lossy line | the far end's shunt arm sees ttd_amp's constant-resistance network (est. 42 ohm at 1 GHz to 35 ohm at 6 GHz, benches/estimators/edge_est.py); edge and ac rows at every corner | met; the impedance at n4 is an estimate, not a bench |
| L7 no headroom for the error amplifier at 1.2 V | level-shifting NMOS followers and a two-stage amplifier in ttd_inbias; input_blk bench headroom table | met |
| L8 the loop could not be broken | ttd_inbias is its own leaf; its replica gate is a pin of its own (vgr), since with the planned ports a probe at vg breaks only the positive outer path; inbias bench | met; one pin more than the plan |

## Second review (cases found by reading the plan)

| case | held for the plan? | state |
|---|---|---|
| 1 input common mode moves with corner | yes: the plain CG gate moves about 0.15 V | fixed: stated level vdd x 0.7, ttd_inbias holds the stage there; source current under 0.01 mA a side at the level at every corner (input_blk bench) |
| 2 planned shaping has no circuit | yes | fixed by L2: ttd_shaper and the amplifier's input network (the first channel's "met without one" was the false operating point of L1) |
| 3 amplifier output impedance | yes: 90 ohm loads gave 180 ohm | fixed: 56 ohm loads (ttd_amp); the ac bench prints s22_max_db; no project row |

## Third review (the signed-off channel read as a receive path: L9 to L14) and the work orders (Q1 to Q5)

"Issue run" below is the whole `signoff run signoff/ttd.toml` that the README's results table names
(drawn core extracted, every other block schematic); "receive-path run" is `make receive-path`
(docs/receive-path.md, design benches at tt, slow, fast); "crossings" is `make crossings`
(docs/crossings.md, which now includes the kit's two mixed corners, named by what they do).

| finding | shown by | state |
|---|---|---|
| L9 the CM error amplifier's tail in triode | ttd_cmfb rebuilt as an NMOS-input symmetrical OTA that senses the output CM directly; the cmfb bench prints the tail current and each device's Vds - Vdsat (`hr_*`, `hr_min_v`); rows cm_phase_margin and startup (issue run) and the cmfb bench at every crossing (crossings) | closed: tail 44.8 to 49.2 uA at every corner and crossing, every device 0.18 V or more above Vdsat (design notes "Receive path: common-mode amplifier and power-down"); both rows met |
| L10 most of the noise is the output amplifier's | series R_S out of the gate arm, a noiseless drain-node pole in its place, 1.2 x the pair's current; the noise bench splits the output noise by block at tt, slow, fast, coarse 0 and 4 (datasheet) | NF at 1 GHz, tt 21.18 dB (23.65 before); the 21 dB aim missed by 0.18 dB after three recorded attempts (design notes "Receive path: noise and stability"): on `signoff/pending` (noise_figure), no NF row |
| L11 the channel cannot be turned off | pin pd through the bias tree, both loops and the amplifier; rows pd_current (tt), pd_current_fast, wake_up (tt, slow, fast); planted fault pd_divider_left_on | closed: rows met in the issue run, the fault caught by pd_current |
| L12 no large-signal or rejection rows on the datasheet | design benches p1db, iip3, rej (with 30 mismatch samples), codesw (receive-path run), quoted by the datasheet | closed: on the datasheet; IIP3 at slow +4.6 dBm then, under the plan's +5 dBm aim; +5.6 dBm at the gain plan's step 3 (receive-path run of a1a18c0), the aim met; codesw is a row bench now (L16) |
| L13 the input bias loop moves with the signal | ttd_inbias senses its replica only; burst bench and project row burst_gain_dev (tt); p1db bench's settled and first-ns figures (receive-path run) | closed: burst within 0.02 dB at -10 dBm; settled and first-ns P1dB within 1 dB at every corner. Cost: a source 50 mV off the stated level carries about 0.5 mA a side (0.1 mA before) |
| L14 the vernier does not bridge the coarse step; mismatch is one offset a channel | the datasheet's state map (largest gap between neighbouring states, fit error) | shown on the datasheet; the per-channel trim and the tile are the next work (`signoff/pending`: ttd_trim, ttd_tile) |
| Q1 the 19 dB aim and no stability guard | stab bench and project row stability_mu at tt, slow, fast (issue run); the step-up estimated and not built (design notes) | stability row met; the common-mode mu's minimum sits at 10 MHz, where the CM loop holds the output (reflecting, passive) |
| Q2 wake-up against the amplifier's gate bias | gate bias 40 kohm (tau about 0.15 us at tt); wake bench (row wake_up) | met at tt, slow, fast (issue run) |
| Q3 drawing before the circuit changes; an ideal coil inside ttd_amp | L_T moved out of ttd_amp into ttd_coil instances in ttd_channel | coil moved; the drawing of the active blocks waits for the tile (`signoff/pending`: ttd_in, ttd_amp) |
| Q4 a plain binary trim cannot stay monotonic | | answered by the tile's trim (next work; `signoff/pending`: ttd_trim) |
| Q5 CI time | whole CI run timed on a clean clone (README) | within 30 minutes (README) |

## Fourth review (L15 to L20) and its work orders (P1 to P6): the operating range

"Five-corner run" is the whole `signoff run signoff/ttd.toml` that the README's results table names
(tt, slow, fast, fast_rchigh, slow_rclow; drawn core extracted, every other block schematic);
"crossings" is `make crossings` (docs/crossings.md: slow at 1.89 V, fast at 1.71 V, tt at -40 and
85 C at 1.71 and 1.89 V, the kit's mixed corners). L16 to L20, P3 and P4 (switching, gain plan,
power-down) are answered by the next work, in the last rows below; there "whole run" is the run of
commit c93eceb that the README's table names (design notes, "Switching, gain and power-down").

| finding | shown by | state |
|---|---|---|
| L15 the three corners do not bound the band's delay; the terminations set it | the two corners in every locked file; ttd_rtref servos both R_T against the external resistor on pin rref (rows rterm_error, rt_phase_margin, rt_startup); the drain-node pole a MOS capacitor; five-corner run and crossings | closed for the rows: every row met at the five corners; R_T within 3 % at every corner and crossing. The aims are missed at two places (flatness 4 % at tt 85 C, edge 2.5 % at slow_rclow): `signoff/pending` (flatness_aim, edge_aim) |
| P1 fixed terminations alone do not show the edge row met at slow_rclow | the pole's capacitor a MOS capacitor (no cap corner; its own level lowers it 10 % at the cold ss corners, design notes "Operating range", with three recorded attempts on its size); edge bench at the five corners | edge row met at slow_rclow (five-corner run); its 2.5 % aim missed there |
| P2 a tail that rises hot fights the CM loop | the amplifier's gm is not held; amp_blk bench prints the output CM and the tail's and cascodes' Vds - Vdsat at the five corners (design notes) | no gm hold built; tail headroom 58 to 136 mV over the five corners |
| P5 one work order held three | this work is the operating range alone; CI timed at five corners (README) | CI within 30 minutes (README) |
| P6 a resistor in series with the pole capacitor makes a shelf | the pole keeps a true roll-off (MOS capacitor, no series resistor); stability row rerun at the five corners after the change (stab bench, five-corner run) | met: stability_mu 1.036 or more |
| L16 a coarse change opens the line; its DC makes a 27 mV step | the bridges make before they break (weak pull-down gate drivers, the crossed driver from an inverter of its own; no DC block: about 80 pF a side); benches codesw (no tone) and codesettle (1 GHz tone), rows code_step (every corner), code_step_tt, code_settle; design bench bridge_sw; planted fault bridge_break_before_make (whole run) | closed for the rows: step 1.8 to 2.8 mV at the five corners (aim 5 met), settling 10 to 14 ns (limit 20; the 10 ns aim missed after three recorded attempts: `signoff/pending`, code_settle_aim); the fault reads 8.08 mV at tt (code_step_tt, 5 mV) |
| L17 the gain plan sits at the lowest step | gain plan at step 3 for every code (RTL, logic bench, every bench; tests/test_gain_plan.py); row noise_figure (tt); noise bench at the five corners; P1dB and IIP3 rerun at step 3 (`make receive-path`) | NF 19.14 dB at tt (row at most 21 met; aim 19 missed by 0.14 dB), 16.73 to 21.12 dB over the five corners; gain spread unchanged (0.06 to 0.10 dB) |
| L18 gain-bit changes break before they make | each cascode gate line driven from a clean node with a strong pull-up and a weak pull-down; g0 and g1 both ways in codesw and codesettle | a gain bit moves the output by 0.02 mV or less and settles in 1 to 3 ns (whole run) |
| L19 nodes held by leakage in power-down; pins' states undocumented; pd read before it settles | clamps on ttd_inbias nb, sx, va, sr, ttd_cmfb ts, x, the amplifier's six drains and ttd_rtref d1; the datasheet's pin table has each pin's state in power-down and lists the dummy bridges' open nodes; pd bench fails unless 3 to 4 us and 4 to 5 us agree within 2 % | pd_current 0.028 uA at tt, 4.47 uA at fast, wake-up 0.62 to 0.76 us (whole run) |
| L20 numbers in comments the circuit no longer has | comments of ttd_amp, ttd_cmfb, ttd_bias, ttd_inbias, ttd_input from runs of this circuit (amp_blk, operating points); the datasheet's input-level paragraph | done; the remaining old figures in ttd_input's comments (NF history) are named as the runs of their time |
| P3 the code-switch row could not run as written | the step read with no tone against a 30 ns final window; the settling read with a tone as delay and gain, as the wake-up | both rows run at the five corners (whole run) |
| P4 make-before-break trades the dip for a bump | the overlap's length set by the pull-down's length, chosen as the minimax of the line's excursion over tt, slow and fast (bridge_sw, scratch sweep of eight sizes); measured at the plan's step | bump 2.5 mV or less at a section, 2.8 mV or less at the output |

## The tile issue (L14, Q3 to Q5 answered)

| finding | what was built or run | result |
|---|---|---|
| L14 mismatch is one offset a channel | the per-channel trim (ttd_trim at e0) and the trim search over ten fixed-seed tile draws (bench trim, rows trim_spread, trim_margin) | rows in the README's table; the 0.1 ps aim on `signoff/pending` (trim_spread_aim) |
| L14 the vernier does not bridge the coarse step | the sorted delays' holes recorded (docs/vernier-holes.md); the bank not enlarged | open: the holes stay |
| Q3 the trim needs an end node's budget | the trim at the near end e0, the end coil refitted (1.25 nH; three recorded attempts); rows at the trim's extremes (actrim) | met at the five corners; the edge and tt 85 C flatness aims met with it |
| Q4 a plain binary trim cannot stay monotonic | every bit of copies of one unit, drawn common-centroid; signoff/ttd_trim.toml (row trim_monotonic, extracted) with a layout fault | SIGNOFF PASS |
| Q5 CI time | KLU in the row decks, design benches outside the sign-off run, the vernier fault on a short bench, the three sign-off runs at once | over 30 minutes (`signoff/pending`: ci_time) |
| A section's long-state corner 2/sqrt(LC) under 14 GHz at slow (fault report) | row section_corner (sectionlc bench, signoff/ttd_core.toml); the a-end bank ttd_coarsebank holds the coarse bit alone | met: 15.50 GHz or more at the five corners (fine 0) |
| A section's longest delay under 14 GHz at slow and fast_rchigh (fault report) | row section_corner_longest (sectionlc bench); bridge 54 um, coarse MIMs 94 fF a side | met: 14.11 GHz or more at five corners; NF at tt 20.2 dB |
