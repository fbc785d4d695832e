# Design notes

Each design failure met, with its cause and fix. Each figure names its run and says whether it comes
from the schematic or from the drawn core extracted (the other blocks then stay schematic).

## Switch run and bank Q run (before sizing the line)
`benches/design/switch.sp` and `benches/design/bankq.sp` (design runs with signoff sim, schematic):
- Bridge switch, nfet_01v8_lvt W = 72 um L = 0.15: R_on 10.4 ohm at tt, 9.5 at slow, 10.6 at fast
  (85 C, 1.89 V), 11.4 at 85 C and 1.71 V (fast --at vdd=1.71); capacitance on a line node 146 fF at
  tt, 158 slow, 131 fast.
- **Failure: the plan's R_on x W was 460 ohm um at tt; the run reads 744.** Cause: the plan's
  mobility estimate; at the 40 mV line level and Vgs 1.76 V the lvt device gives 744 ohm um (680
  slow, 760 fast). Fix: W = 72 um (not 60 to 70 at the plan's number) keeps R_on <= 12 ohm at the hot
  low-supply crossing; the node then sees 146 fF (budget 140).
- Bank, first cut (coarse switch W = 16 um): off capacitance 27 fF a side, coarse step 96 fF,
  coarse Q 32 at 2.5 GHz (above the 15..30 window of R7); vernier full scale 65 fF at tt but 46 fF at
  fast. **Failure: the vernier shrank 30% at fast** (cap low: the small MIMs lose most). Fix: vernier
  MIMs enlarged by 1.3 (82.6 fF at tt, 68.7 at fast), coarse switch cut to 12 um (Q 24 tt, 22 slow,
  28 fast). Line design run afterwards (end coils + 4 sections, bench-side terminations): coarse span
  44.8 ps tt, 41.2 fast, 48.4 slow; fine span 9.7 / 8.0 / 11.2 ps.

## Bench failures
- **The first line design run's code changes did nothing:** `$&vdd` is not a vector in a control block; the supply
  level is now read from the operating point into a string variable. The run printed identical delays
  for every code, which is how it showed.
- **The first ac data files had no header:** `wr_vecnames` and `wr_singlescale` are not set by the
  sign-off's init file; meas.ac refused the file (as it must) and the decks now set both.

## Choices made from runs
- Terminations R_T = 42 ohm a side (plan R5): kept; flatness 1.2% tt, 3.5% slow in the whole channel
  (schematic, first channel, before the far-end network below); with the far-end network and the
  drawn core extracted, 1.59 / 2.89 / 3.11% (tt / slow / fast, README's run). At the crossings that
  pair the transistors with the opposite res and cap corner it misses (docs/crossings.md): see
  "Crossings" below.
- Shaping (R6): **failure: the first channel added no shaping, and its edge row read 0.68% tt and
  2.9% fast only through the false operating point that ngspice solves after a `tran` with coupled
  inductors** (design review L1). Cause: the edge deck ran the coarse-4 AC and transient after the
  coarse-0 transient without `reset`. Fix: the edge and idd decks give `reset` and set every code
  again before each code (commit 853511e); the true figures were 4.84 / 4.08 / 6.45% (tt / slow /
  fast, schematic, edge bench), and the far-end network of "Edge row: ends and shaping" below closed
  the row.

## Input stage (ttd_input)

Items 2 to 5 were met on the first input stage (source at 1.00 V, one-stage OTA inside ttd_input);
that stage has been replaced, see "Input level and its bias loop" below.

1. **gm = 20 mS at 2 mA costs W = 440 um of PMOS, and the input capacitance is about 465 fF, not
   200 fF.** Cause: gm/Id = 10 puts the pfet_01v8 (L = 0.15, the bin with the lowest |Vth|; longer L
   is worse, pfet_01v8_lvt needs L >= 0.35) in moderate inversion where its fT is about 7 GHz:
   Cgs alone is about 350 fF. Fix: none inside the block's plan; S11 still reaches -15.0 dB at tt
   (-13.9 dB at slow, where gm is 24.9 mS; input_blk bench). Open: accept about 465 fF at node inp,
   or add an input series coil.
2. **At the slow corner an input level of 1.00 V left no room for the CG gate.** Cause: |Vgs| of
   the CG at 2 mA is 1.03 V at ss, -40 C (0.82 tt, 0.59 fast), so the gate would have to sit below
   vss; vg stopped at 25 mV, the CG carried 1.48 mA and the source sank 0.54 mA per side. Fix: the
   stated level is now vdd x 0.7 (below).
3. **A plain vdd divider reference moves 0.95..1.05 V with the supply, so a 1.00 V source would
   deliver about 0.5 mA per side at slow and fast.** Cause: the source sees 50 + 1/gm = 100 ohm
   of DC loop. Fix: the replica's reference vx mixes the divider (weight 0.1) with the sensed input
   common mode (weight 0.9, 5 kohm per input): DC common-mode conductance drops tenfold, the
   differential path is untouched; with the source open the input still settles at Vref. Kept in
   ttd_inbias.
4. **The replica's OTA offset (26 mV, then 11 mV) showed up tenfold in vin_dc.** Causes: tail PMOS
   in triode (the ibp mirror's 1.29 V Vsg), then the finite gain with the output (vg about 0.2 V)
   far from the mirror diode level (0.53 V). Fixes then: a separate wide PMOS diode for the tail, lvt
   pair and lvt NMOS load at L = 2 for gain: 6.7 mV at tt, 1 mV at fast, 30 mV at slow. The same
   cause came back in the level-shifted amplifier; its fix is item 2 of the next section.
5. **Operating point first came out at 1.57 mA per side.** Cause: the OTA offset above made the CG
   gate 20 mV high. Fixed with item 4.

## Input level and its bias loop

Blocks: `spice/ttd_input.spice` (CG pair, current sources, near R_T, the 1.8 pF gate MIM) and
`spice/ttd_inbias.spice` (replica, reference, error amplifier). Benches: `benches/design/input_blk.sp`
(design bench, `[[bench]] input_blk`, no row reads it), `benches/rows/inbias.sp` (row
`input_loop_phase_margin`), `benches/rows/startup.sp` (rows `startup` and `input_startup`). Every figure
here is from the schematic (estimated wire loads, no layout).

### What was chosen, and why
- **Stated input level: vdd x 0.7 a side** (1.197 V at 1.71 V, 1.26 V at 1.8 V, 1.323 V at 1.89 V).
  From below, the CG needs |Vgs| of about 1.0 V at 2 mA at ss, -40 C (run: 1.002 V, 1.03 V in the
  first estimate), so 0.1 V of gate with the source 50 mV low needs the level at 1.15 V or more at
  1.71 V. From above, the current sources need vdd - level - 50 mV above their Vdsat (0.38 V at
  fast, 1.71 V), so the level at 1.28 V or less. At 1.71 V, 0.7 x vdd = 1.197 V keeps 45 mV from the
  lower bound and 80 mV from the upper; the upper bound loosens as the supply rises, so the level
  tracks the supply. A fixed level would need a voltage reference the chip does not have (I x R
  from the bench current moves 14% with the res corner); a preceding stage referred to the same
  supply meets a vdd-ratio reference exactly. Every bench holds the source at {0.7*vdd} behind 50
  ohm a side.
- **The 0.9 sensing is kept** (divider 3 over 7 units of 10 kohm, 21 kohm, against 2.5 kohm of
  sensing: weight 0.894): with the source at the level no current flows; off the level the source
  sees about 500 ohm a side (0.1 mA at +-50 mV, run below).
- **Error amplifier: level-shifted and two stages.** vx and the replica source vr go through matched
  NMOS source followers (nfet_01v8 W 16 L 2, 25 uA, sinks W 8 L 4) into a PMOS lvt pair (W 40 L 1,
  50 uA tail copied from ibp), NMOS lvt mirror (W 20 L 2) to node o1, then an NMOS lvt common source
  (W 80 L 2, 100 uA, the mirror's current density) to vg, Miller MIM 1.5 pF with 1.3 kohm in series.
  Replica 1/11 of the CG (item 6 below). Block current 0.45 mA.
- **ttd_inbias has one more pin than planned, `vgr` (the replica gate).** See item 1 below.

### Failures met, with cause and fix
1. **With the ports `inp inn vg ibp vdd vss` the loop could not be broken at the amplifier's output.**
   Cause: the replica's gate is driven by the same net as the CG gates; inside the leaf it sits on
   vg, so a probe between the leaf's vg pin and ttd_input breaks only the outer path (vg, CG, input,
   sensing), which is positive feedback of gain about 0.9, while the regulating path through the
   replica stays closed inside the leaf. Fix: the replica gate is its own pin `vgr`, joined to vg in
   ttd_channel (`XIB inp inn vg vg ibp vdd vss ttd_inbias`); the inbias bench puts the probe between
   the amplifier's output (vga) and everything it drives: CG gates, gate MIM and replica gate (vgb).
   Found by reading, before the first run.
2. **The first level-shifted amplifier (one stage) left 10 to 20 mV of offset**: vr - vx = 12.5 mV at
   slow and -19.8 mV at fast, so the source at the level carried -0.27 mA (slow) and +0.36 mA (fast)
   a side, above the 0.2 mA target (input_blk, signoff sim at tt, slow, fast). Cause: the output vg
   must follow the CG's |Vgs| over 0.15 to 0.85 V while the mirror diode sits near 0.6 V; the stage's
   gain was 31 (slow) to 38 (tt), and 5 at fast, where the output PMOS went into triode (vg 0.75 V,
   tail 0.94 V). Fix: a second stage whose input device runs at the mirror's current density, so o1
   stays at the diode's level whatever vg is: offset 0.01 to 0.45 mV over the corners and +-50 mV,
   source current under 0.01 mA at the level.
3. **The mismatch row fell from 0.37 ps to 0.64 ps** (mc, signoff sim --corner tt, 30 samples, with
   the first two-stage amplifier). Cause: small followers (W 8 L 1) and sinks (W 2 L 1): an estimated
   5 mV sigma of offset, which moves the CG current between channels (about 1/55 ohm of source
   current per volt of offset). Fix: followers W 16 L 2, sinks W 8 L 4, mirror L 2: 0.49 ps (whole
   run of that commit). The earlier 0.37 ps was not reached until item 6.
4. **The larger followers cut the loop's phase margin to 64.8 deg at fast** (inbias, signoff sim at
   fast; 69.5 tt): their gate capacitance moved the follower pole down. Fix: Miller MIM 1 pF -> 1.5 pF
   (27 x 27 um): 74.5 deg worst (inbias, signoff sim at tt, slow, fast and fast with 1.71 V).
5. **The second stage came within 9 mV of leaving saturation** at slow with the source 50 mV low
   (vg 0.145 V; input_blk). Fix: mirror W 20 L 2 and second stage W 80 L 2 (same densities, lower
   Vdsat): 45 mV.
6. **The mismatch row still read 0.49 ps** (whole run with items 3 to 5). Cause: the replica's own
   mismatch against the CG (its W 6 L 0.3 current source and W 20 L 0.15 device: an estimated 3 to
   4 mV of Vgs against the amplifier's 2 to 3 mV). Fix: replica 1/11 of the CG (W 40, current source
   W 12, drain two R_T units), 90 uA more: 0.31 ps (mc, signoff sim --corner tt, and the whole run
   below).

### Runs of the final circuit
Whole run: `signoff run signoff/ttd.toml -j 2` of the commit "ttd_inbias: replica 1/11 of the CG"
(schematic; corners as in the README):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| input_loop_phase_margin (inbias.pm_deg, worse case) | >= 50 deg | 78.7 | 83.8 | 74.6 |
| - source attached at the level / source open | | 78.7 / 91.4 | 83.8 / 93.3 | 74.6 / 90.1 |
| - loop crossing, source attached / open (MHz) | | 10.1 / 2.06 | 9.84 / 2.13 | 10.2 / 1.97 |
| - loop gain at 1 kHz, source attached / open (dB) | | 58.1 / 44.3 | 53.6 / 40.4 | 56.6 / 42.2 |
| input_startup (startup.in_err_mv, worst gain step) | <= 50 mV | 0.21 | 0.38 | 0.013 |
| startup (startup.out_cm_err_mv) | <= 50 mV | 3.05 | 2.95 | 3.09 |

A deck with the pair's inputs swapped (positive feedback; scratch copy, not committed) made the
inbias deck fail with "crosses 0 dB 0 times" and print no figure (signoff sim at tt).

Input block, `signoff sim signoff/ttd.toml input_blk --corner C --schematic` (and `--at vdd=1.71` at
fast); level = vdd x 0.7; DC source current positive when the source delivers:

| figure | tt | slow | fast | fast, 1.71 V |
|---|---|---|---|---|
| source level (V) | 1.260 | 1.197 | 1.323 | 1.197 |
| DC source current at the level (mA a side) | -0.004 | -0.004 | -0.005 | -0.007 |
| same, level -50 mV / +50 mV | -0.110 / +0.104 | -0.125 / +0.119 | -0.099 / +0.089 | -0.101 / +0.088 |
| CG current at the level (mA) | 1.97 | 1.95 | 1.99 | 1.97 |
| CG gm (mS) | 20.7 | 24.9 | 17.1 | 17.0 |
| vg at the level (V); -50 / +50 mV | 0.478; 0.432 / 0.523 | 0.189; 0.145 / 0.232 | 0.797; 0.748 / 0.846 | 0.650; 0.601 / 0.699 |
| vr - vx (mV) | 0.22 | 0.39 | -0.01 | 0.08 |
| input level with the source open (V) | 1.262 | 1.199 | 1.326 | 1.201 |
| Sdd11 worst 0.5..2.5 GHz (dB); -50 / +50 mV | -15.0; -15.0 / -14.8 | -13.9; -14.3 / -13.6 | -14.6; -14.5 / -14.7 | -14.6; -14.5 / -14.7 |
| input capacitance at 2 GHz (fF) | 464 | 455 | 473 | 477 |
| block supply current (mA) | 4.49 | 4.43 | 4.54 | 4.49 |

Headroom |Vds| - |Vdsat| (V) of each device, same runs: at the level / the least over the level
and +-50 mV (the case that gives it; a pair such as XMCP/XMCN reads the same on both):

| device | role | tt | slow | fast | fast, 1.71 V |
|---|---|---|---|---|---|
| XI.XMD | ibp diode | 0.928 | 1.071 | 0.799 | 0.799 |
| XI.XMCP/XMCN | 2 mA current sources | 0.178 / 0.134 (+50) | 0.185 / 0.141 (+50) | 0.182 / 0.137 (+50) | 0.128 / 0.083 (+50) |
| XI.XMGP/XMGN | CG pair | 1.057 / 1.018 (-50) | 1.020 / 0.981 (-50) | 1.088 / 1.047 (-50) | 0.966 / 0.925 (-50) |
| XIB.XMIR | replica current source | 0.178 / 0.138 (+50) | 0.185 / 0.146 (+50) | 0.182 / 0.141 (+50) | 0.128 / 0.088 (+50) |
| XIB.XMR | replica | 1.057 / 1.017 (-50) | 1.018 / 0.978 (-50) | 1.089 / 1.049 (-50) | 0.967 / 0.927 (-50) |
| XIB.XMB | follower bias source | 0.588 | 0.518 | 0.667 | 0.492 |
| XIB.XNB | follower bias diode | 0.576 | 0.651 | 0.513 | 0.513 |
| XIB.XNS1/XNS2 | follower sinks | 0.196 / 0.163 (-50) | 0.166 / 0.133 (-50) | 0.230 / 0.196 (-50) | 0.130 / 0.096 (-50) |
| XIB.XNF1/XNF2 | level-shift followers | 1.195 / 1.161 (+50) | 1.226 / 1.193 (+50) | 1.174 / 1.139 (+50) | 1.100 / 1.066 (+50) |
| XIB.XMT | amplifier tail | 0.377 / 0.345 (+50) | 0.226 / 0.194 (+50) | 0.527 / 0.495 (+50) | 0.450 / 0.418 (+50) |
| XIB.XM1/XM2 | PMOS pair | 0.334 / 0.300 (-50) | 0.412 / 0.378 (-50) | 0.263 / 0.229 (-50) | 0.159 / 0.126 (-50) |
| XIB.XM3/XM4 | NMOS mirror | 0.454 / 0.454 | 0.527 / 0.527 | 0.392 / 0.392 | 0.392 / 0.392 |
| XIB.XM5 | second stage | 0.355 / 0.309 (-50) | 0.089 / 0.045 (-50) | 0.656 / 0.607 (-50) | 0.509 / 0.459 (-50) |
| XIB.XMP5 | second-stage load | 0.958 / 0.912 (+50) | 1.190 / 1.147 (+50) | 0.705 / 0.657 (+50) | 0.672 / 0.624 (+50) |

Crossings, same two benches with `--at` (signoff sim, schematic): slow at 1.89 V: vg 0.281 V at
-50 mV, least headroom 0.18 V (second stage), PM 83.8 deg; tt at -40 C: vg 0.296 V at -50 mV, least
headroom 0.175 V (current sources, +50 mV), PM 81.4 deg; tt at 85 C: vg up to 0.643 V, least headroom
0.102 V (current sources, +50 mV), PM 77.0 deg. Source current at the level under 0.01 mA in each.

### Whole channel with the new input level (before ttd_shaper; superseded by "Edge row: ends and shaping")
Same whole run (schematic), tt / slow / fast: coarse span 44.7 / 48.6 / 41.0 ps, flatness 1.23 /
3.29 / 2.54%, fine span 9.56 / 11.15 / 7.45 ps, largest fine step 0.74 / 0.84 / 0.73 ps, smallest
0.53 / 0.58 / 0.46 ps, Sdd11 -14.8 / -14.2 / -14.4 dB, gain spread 0.04 / 0.11 / 0.02 dB, stretch
flatness to 3 GHz 1.78 / 4.81 / 3.88% (slow now met), edge span 46.9 / 50.4 / 43.7 ps, edge against
AC 4.81 / 3.68 / 6.45% (still missed; not this block's), CM loop PM 87.4 / 86.6 / 88.2 deg; mismatch
sigma 0.31 ps (tt, 30 samples); supply current 14.20 mA (tt). Channel gain Sdd21 at 1 GHz (ac bench,
gain step 0): -11.7 dB tt, -8.1 dB slow, -15.5 dB fast; Sdd22 -20.4 / -17.3 / -22.3 dB.

### Not done
- No Monte Carlo of the input block's own DC figures (source current, vg): only the channel's
  group-delay mismatch row ran with mismatch.
- Noise of the bias loop into vg (a common-mode node) not run.
- The inbias and startup benches leave the line's DC series resistance out (inbias: 42 ohm a side to
  vss at the line pins; startup: ttd_input's line pins join ttd_amp's directly).
- The replica's drain resistor (two R_T units, 231 ohm) copies the 21 ohm DC load only if the far
  termination in ttd_amp is 42 ohm of the same res_high_po.

## Measurement code (meas/)

When it was written it was run only through `python3 -m pytest tests -q`, on synthetic tables
(107 tests); then, the table layout was checked against ngspice's own
writer (its `ft_writesimple` function: the scale printed once, as
its real part, under `wr_singlescale`; complex vectors named twice; `% .8e`
numbers). `tests/cases/wrdata_ac_example.txt` copies that layout. Since then the ac and edge
benches have run these scripts at tt, slow and fast, and the mc bench at tt as locked (`signoff run
signoff/ttd.toml`). meas.mc_long (the 300-sample summary) has its own known-answer tests.

## Choices that decide pass or fail
- Group delay: one estimator, the centred difference of the unwrapped phase
  over the two neighbouring points. The first and last points of a sweep have
  no value (NaN). So the 1 GHz point, and every point of a flatness band, must
  have a grid point on each side; otherwise the script fails. The result
  matches scikit-rf's `Network.group_delay` on a uniform grid (there is a test).
- A phase step over 90 degrees between two grid points is an error (the grid
  is too coarse to unwrap). A response that is exactly zero is also an error.
- "A point at 1 GHz" means within 1 ppm. ngspice prints 9 significant digits.
- Flatness is relative to tau(1 GHz), so that delay must be positive. Zero or
  negative is an error, not a number. In the same way, `span_err_pct` needs
  `ac_span_ps > 0`.
- `20log10|S|` is floored at -300 dB (|S| = 1e-15), so that an exact zero in a
  synthetic table still gives a number.
- meas.ac: exactly one file per (coarse, fine). All 16 fine files of a coarse
  code must carry the same gain step. A code or step out of range is an error.
  `ac_summary.csv` is written only once every figure is finite.
- meas.edge: the input edge starts at the last sample before vsd has moved 1%
  of its peak. That start must be at least 50 ps after the first sample, and
  at least 1.5 ns before the last one. Baseline and plateau are time-weighted
  (trapezoid) means, because ngspice's time steps are uneven. The input must
  keep at least half its peak over the last 300 ps. An output swing under 5%
  of the input swing counts as a missing edge. An output swing of the opposite
  sign is an inverted edge. Both are errors.
- Figures are printed as `%.10g`, with enough digits that rounding cannot push
  a value across a limit.

## Failures met (all in the tests' own expected values; none in the code under test)
1. The flatness test's check by hand used 3.52% and left out tau(1 GHz)'s own
   cubic term in the denominator. Recomputed: 1.243 ps / 40.237 ps = 3.09%. The
   code had been right.
2. In the uneven-grid edge test, the output edge was longer than the input
   edge but started at the same offset. Its 50% point was therefore 10 ps
   later than the stated delay. The fix was to shift the output's start so
   that both centres are exactly d apart.
3. The ringing-edge test used a root worked out by hand (8.22 ps) that was
   wrong. Bisection gives 9.80 ps, which is now in the test.

## Mutants tried (on a scratch copy, not committed)
Each of these made the suite fail:
- the group-delay sign flipped;
- the group delay halved;
- `abs()` on coarse_span, span_ps or gd_diff_ps;
- `worst()` always taking the maximum;
- the flatness band widened to 3.2 GHz;
- the inverted-edge check removed;
- the NaN check removed;
- the 1 GHz grid check removed;
- t50 left without subtracting the input's crossing;
- Sdd11 without its factor of 2.

## Edge row: ends and shaping

Design review L2 and L6. Every figure below is from the schematic, through `signoff sim
signoff/ttd.toml BENCH --corner C` (tt, slow, fast; "fast 1.71 V" is `--corner fast --at
vdd=1.71`), unless it is marked (est.): those come from `benches/estimators/edge_est.py`, a numpy rebuild of
the channel from `benches/estimators/edge_parts.sp` (the line cut at n4 as a Thevenin source to 40 GHz, the
amplifier as a load and a transfer), with the bench's 30 ps edge and `meas.edge`'s own 50% delay.

### Where it started (commit 853511e)
Edge error 4.84 % tt, 4.08 % slow, 6.45 % fast, 6.29 % fast 1.71 V. tau(c4) - tau(c0) rose from
44.7 ps at 1 GHz to 51.0 ps at 5 GHz at tt (41.0 to 50.4 at fast) while the channel was only
1.4 dB down at 5 GHz. Looking back into the line from its far end (est., from the parts): about
80 ohm a side at 1 GHz, falling to 45 ohm at 5 GHz, against the amplifier's 42 ohm that turns
capacitive (35 - j20 ohm at 5 GHz): the plain 1 nH end coil into the amplifier's input ends the
line on a whole shunt C, so the far end reflects more and more above 3 GHz.

### What the estimate said
- Shaping alone (an ideal Bessel multiplied onto the channel, est.): third order at 3 GHz 1.52 /
  1.03 / 2.40 / 2.39 % (tt / slow / fast / fast 1.71 V); fourth order at 3 GHz 1.23 / 0.78 / 2.10 /
  2.07 %; fourth order at 2.5 GHz 0.79 / 0.50 / 1.47 / 1.43 %. Since the runs read about 0.6 points
  above the estimate, shaping alone misses 2 % at fast unless its corner sits inside the band.
- Ends alone (end coil, a MIM across it, a MIM at its output, a coil in series with R_T; fitted,
  est.): about 2.0 % at every corner.
- Both: an m-derived end half-section and a constant-resistance input network at the amplifier
  (R_T + L_T in one arm, R_S into the coupling MIM and gate in the other) reach well under 1 %
  (est.), tolerant of +-15 % on any one value and of the MIM corners (+13 % slow, -12.5 % fast, from
  a kit run of cap_mim_m3_1).

### Attempt 1 (commit d02b50c): ttd_shaper and the amplifier's input network
What: `ttd_shaper` replaces the far end coils (0.90 nH with 344 fF across it, 188 fF shunt MIM);
`ttd_amp`'s R_T gets a 0.52 nH series coil, and R_S = 66 ohm of res_high_po with a 43 fF MIM feeds
the coupling MIM. Why: the fit of six values (est. 0.33 % at every corner), under the rule that no
code's flatness gets worse. Figures: edge 0.06 % tt, 0.09 % slow, 1.38 % fast, 1.41 % fast 1.71 V;
ac rows all met at tt, slow, fast (flatness 1.17 / 2.40 / 2.58 %); mc sigma 0.59 ps; idd 14.13 mA;
cmfb 87.3 / 86.6 / 88.2 deg; startup 3.05 / 2.95 / 3.09 mV.

### Attempt 2 (commit 9b3cee1, as built): re-fit to centre the corners
What: shaper coil 0.936 nH with 399 fF across it (parallel resonance 8.2 GHz), 192 fF shunt;
amplifier L_T 0.468 nH, R_S 83 ohm (3 x res_high_po 5.73 x 3.12 um), no C_X. Why: attempt 1's fast
corner read 0.7 points above its estimate; the re-fit aims the signed estimate at -0.65 %.

| figure (schematic) | tt | slow | fast | fast 1.71 V | before (853511e) tt / slow / fast |
|---|---|---|---|---|---|
| edge_vs_ac (edge) | 0.48 % | 0.63 % | 0.65 % | 0.73 % | 4.84 / 4.08 / 6.45 % |
| edge span (edge) | 44.52 ps | 48.01 ps | 41.24 ps | 41.18 ps | 46.91 / 50.44 / 43.66 ps |
| coarse span (ac) | 44.73 ps | 48.31 ps | 40.98 ps | 40.88 ps | 44.74 / 48.47 / 41.01 ps |
| flatness 0.5-2.5 GHz (ac) | 1.17 % | 1.14 % | 2.38 % | 2.34 % | 1.20 / 3.47 / 2.54 % |
| stretch, flatness to 3 GHz (ac) | 2.38 % | 2.18 % | 4.42 % | 4.29 % | 1.78 / 5.04 / 3.88 % |
| fine span min / step max (ac) | 9.51 / 0.74 ps | 10.90 / 0.82 ps | 7.52 / 0.74 ps | 7.64 / 0.74 ps | |
| fine step min (ac) | 0.53 ps | 0.57 ps | 0.46 ps | 0.45 ps | |
| Sdd11 worst (ac) | -14.9 dB | -14.9 dB | -14.4 dB | -14.5 dB | -14.9 / -14.9 / -14.4 dB |
| gain spread (ac) | 0.04 dB | 0.11 dB | 0.02 dB | 0.03 dB | |
| Sdd22 worst, printed (ac) | -19.8 dB | -16.3 dB | -23.1 dB | -23.0 dB | -20.4 / -17.3 / -22.3 dB |
| channel gain at 1 GHz, printed (ac) | -11.79 dB | -8.80 dB | -15.48 dB | -15.75 dB | -11.72 / -8.72 / -15.43 dB |
| shortest delay, coarse 0 (ac) | 124.7 ps | 132.0 ps | 116.6 ps | 117.0 ps | 96.2 / 100.3 / 92.8 ps |

Also: mc sigma 0.61 ps (tt, 30 samples); idd 14.13 mA (tt); cmfb 87.3 / 86.6 / 88.2 deg; startup
3.05 / 2.95 / 3.09 mV. Edge at the crossings: tt -40 C 0.31 %, tt 85 C 0.46 %, slow 1.89 V 0.81 %.
The channel adds 24 to 32 ps of delay at every code; the gain at 1 GHz drops 0.04 to 0.07 dB; the
in-band droop from 0.5 to 2.5 GHz (coarse 0, fine 0) grows from 0.35 to 1.24 dB at tt (1.35 slow,
1.01 fast); the estimate puts -3 dB near 4 GHz and a notch near 8 GHz.

### Failures met, with cause and fix
1. **The first estimate's back impedance was half the true one** (it read 43 ohm a side at DC
   where the line's resistance alone is 43 ohm): the deck drives +-0.5 A, not 1 A. Fixed; the
   rebuilt channel then matched the run's |Sdd21| to four digits.
2. **The estimate's group delay had +-0.6 ps of ripple** that no run showed: the 1 H DC feed and
   1 F couplers made the AC matrix ill-conditioned. With 1 mH and 1 uF it follows the run within
   0.3 ps.
3. **The first fit bought its edge error with flatness** (est. 0.1 %, but coarse 0 and 4 flatness
   1.04 to 2.5 % at tt): its delay fell 3 % across the band and the ac row's worst code, coarse 0
   fine 15 (falling 3.5 % by 2.5 GHz at slow, the vernier's switch loss), would have got worse.
   Fix: that code went into the parts run, and the fit forbids any corner's flatness to worsen;
   the built network raises the shortest delay by about 28 ps with a flat delay, which dilutes the
   vernier's droop (slow flatness 3.47 -> 1.14 %).
4. **The estimate reads the edge error 0.5 to 0.8 points low** (signed; runs minus estimate at
   tt / slow / fast / fast 1.71 V: +0.52, +0.54, +0.69, +0.78), so attempt 1 sat at 1.38 % at fast
   against 0.68 % (est.). Fix: attempt 2 aims the estimate at -0.65 %.
5. **Mismatch sigma rose from 0.37 to 0.59-0.61 ps** (limit 1 ps). Not the new parts' own
   mismatch: R_S at four times the area gave 0.567 ps, the 43 fF MIM as an ideal C 0.568 ps, the
   shaper's MIMs ideal 0.579 ps; with seed 7 the old channel reads 0.32 ps and the new 0.60 ps.
   With R_S made negligible (a diagnostic copy, not committed) it reads 0.373 ps: the amplifier's
   own gate-path mismatch, now seen through R_S, makes the difference. Kept (0.61 ps against the
   1 ps limit); a smaller R_S trades it against the edge row (66 ohm gave 0.59 ps).

### Not done (on the edge branch)
- No full `signoff run` there; each bench was run on its own at the corners above, on the edge
  branch (commits d02b50c, 9b3cee1), with the source at 1.00 V and the first input stage. The
  merged channel (input level vdd x 0.7, ttd_inbias, drawn core extracted) is judged by the README's
  run; a reviewer's `signoff sim -j 1` runs of the merged schematic before the core was extracted
  (commit c4af662) read edge 0.49 / 0.90 / 0.64 / 0.66 % (tt / slow / fast / fast 1.71 V), ac
  flatness 1.19 / 1.14 / 2.39 %, Sdd11 -14.85 / -14.25 / -14.34 dB, mc sigma 0.68 ps (tt, 30 samples).
- The near end (ttd_input's R_T and the 0.5 nH coil) was left alone; the estimate cuts only the
  far end. benches/estimators/edge_parts.sp was brought in step with the merged channel (input level, ttd_inbias)
  afterwards and was not rerun.

## Drawn core

The bridge (`ttd_hbridge`) and the half bank (`ttd_capbank`) are drawn by `layout/ttd_hbridge.tcl`
and `layout/ttd_capbank.tcl` (Magic, the kit's generators `sky130::*_draw` through
`magic::gencell_makecell`; shared helpers in `layout/common.tcl`); `make layout` writes
`build/layout/CELL.gds` (flat) and `.mag`, and prints Magic's full DRC count (0 for both).
`make core-png` draws `docs/core.png` (KLayout, `layout/core_png.py`).

- Bridge: each 72 um switch is two halves of 9 fingers (4 um); each row holds one straight and one
  crossed pair in ABBA order (MS1A MX1A MX1B MS1B, and MS2A MX2A MX2B MS2B below), drains on an m2
  bus, sources on two m3 lines a and b between the rows. The four gate resistors lie along their
  rows (two above, two below), the two inverters on the left, a substrate guard ring round it all.
- Bank: one slice a bit; coarse, f3 and f2 each split into two equal square MIM units a side in one
  row, P N N P (common centroid across the lines); f1 and f0 keep one MIM a place, PA NA NB PB (each
  side's series pair shares the centroid). Top plates rise to line p (m5) and line n (m4); bottom
  plates drop in m3/m2 to one m3 line a net, then to the switch and pull-downs; each bit's two
  inverters sit below; guard ring round the cell.
- Schematics changed to match, electrically the same design: the bridge's switches as two parallel
  halves (same W, L, fingers); the bank's coarse, f3 and f2 MIMs as two square units, sides chosen
  for the same capacitance at tt (106.9 -> 107.0, 50.2 -> 50.3, 25.35 -> 25.36 fF; the extra
  perimeter moves them +0.8 to +1.4% at slow and -1.2 to -2.3% at fast, model equations). Both lose
  their estimated wire loads (LVS refuses ideal elements). The circuit fault's patch was
  regenerated for the split bridge.

### Failures met while drawing (each with its cause and fix)
1. **Magic DRC: "Can't overlap those layers" over both driver PMOS.** Cause: the kit's
   `sky130::guard_ring` fills its whole ring with its substrate type (pwell), which met the
   drivers' n-wells. Fix: the helper erases that pwell again (the cell sits on the bare substrate).
2. **The gate resistors extracted as generic poly resistors, so LVS failed.** Cause: Magic's
   hierarchical GDS output lost the P+ poly implant (RPM, 86/20) in the resistor cell where two
   resistors' bloated RPM areas meet (only a thin strip was written in the top cell); also a DRC run
   leaves its own CIF style behind. Fix: write the top cell flattened, after `cif ostyle gdsii`.
3. **First inverter routing missed its pins.** Cause: a generator device with its gate contact on
   one side only is not centred on its origin. Fix: the offsets of the generated cells.
4. **Bank DRC: capm.11 (a MIM 1.34 um from unrelated m3), met3.3d.** Fix: 1.4 um between bottom
   plates, the B units' via3 landing 1.38 um below their capm.
5. **Bank LVS: ten inverter NMOS sources on a floating rail.** Cause: the ring's metal stops short of
   its corners (90% via coverage) and the rail met the ring there. Fix: the rail joins the ring's
   bottom side.

### Section step, schematic against extracted (`benches/rows/section.sp`)
Schematic: `signoff sim signoff/ttd_core.toml section --corner C --schematic`; extracted: the whole
`signoff run signoff/ttd_core.toml` of this commit (SIGNOFF PASS: DRC in KLayout's deck and Magic's
full rules, LVS, the layout fault caught).

| corner | step, schematic | step, extracted | short / long delay, schematic | short / long, extracted |
|---|---|---|---|---|
| tt | 11.41 ps | 11.06 ps | 8.09 / 19.50 ps | 11.47 / 22.53 ps |
| slow | 12.33 ps | 11.95 ps | 8.43 / 20.76 ps | 11.91 / 23.86 ps |
| fast | 10.56 ps | 10.28 ps | 7.66 / 18.22 ps | 10.93 / 21.20 ps |

The row (>= 9 ps) holds extracted at every corner. Extracted wiring (pex figure): bridge 125 fF,
bank 171 fF in all. A section's short-state delay grows by 3.4 ps: the drawn nets carry far more
than the schematics' estimates (bridge `in`/`out` 36 fF each, 14 fF of it to each of a and b through
the finger strips; bank lines p and n 34 to 36 fF each, about 14 fF to the substrate and 3 to 8 fF
p to n; bottom plates 4 to 6 fF to the substrate against 1.5 to 3.1 fF estimated).

### Channel, schematic against extracted core (`signoff sim signoff/ttd.toml ac --corner C`)
Schematic with `--schematic` (the drawn cells' schematics as in this commit, no wire loads);
extracted: the two drawn cells extracted, every other block schematic.

| corner | coarse span sch / ext | flatness sch / ext (limit 5%) | fine span sch / ext |
|---|---|---|---|
| tt | 45.32 / 43.84 ps | 1.28 / 3.12 % | 10.10 / 8.30 ps |
| slow | 49.53 / 47.18 ps | 2.72 / **6.75 %** | 11.92 / 9.52 ps |
| fast | 41.20 / 40.46 ps | 2.38 / 2.93 % | 7.75 / 6.53 ps |

S11 stays near -14.3 to -14.8 dB, gain spread under 0.15 dB, fine steps 0.12 to 0.79 ps (extracted).
**Failure: the flatness row misses at slow with the drawn core (extracted).** The worst code is
coarse 0, fine 15: its delay falls from 1 to 2.5 GHz; the vernier and the larger fixed node
capacitance droop more than on the schematic (coarse 0 fine 0 droops 3.6% extracted, 0.4% on the
schematic). Which part: with only the bridge extracted the slow flatness reads 3.51%, with only the
bank 6.41% (same bench, a copy of `ttd.toml` holding one layout key, not committed).
Attempts (each a whole layout, extracted, the ac bench at slow):
1. Line n moved 5.4 um away from line p and narrowed to 0.6 um (p to n coupling 8.4 -> 4.1 fF):
   7.43% -> 6.90%.
2. Thinner top-plate stubs, bottom-plate stubs, m2 drops and m3 net lines (0.4 um): 6.90% -> 6.75%.
3. Not a layout: the extracted netlist of the slow run with every bank wiring capacitor scaled by
   0.5 reads 5.21%; with the bridge's also halved, 4.91% (ngspice on a copy of the run's deck).
   Dropping one kind at a time from the bank (same copy): bottom plates to the substrate 6.24%,
   lines p and n to the bottom plates 6.34%, lines p and n to the substrate and to each other
   5.35% (that one on the first layout, 6.90% before). No single kind holds the miss.
   So a drawn core meets 5% at slow only with less than half of this layout's wiring capacitance:
   a bank folded round its lines (the 125 um lines are most of it) and bridge fingers with less
   drain-to-source coupling, or a line re-centred for the drawn parasitics (the node's fixed
   capacitance, the vernier's Q at slow). Open; best figure 6.75% (extracted, slow).

### Whole channel run with the drawn core (`signoff run signoff/ttd.toml`, extracted core)
SIGNOFF FAIL. Rows with the drawn core extracted (tt / slow / fast): coarse span 43.84 / 47.18 /
40.46 ps; flatness 3.12 / 6.75 / 2.93% (slow missed, above); fine span 8.30 / 9.52 / 6.53 ps; fine
step 0.70 / 0.78 / 0.60 ps; smallest step 0.25 / 0.38 / 0.12 ps; S11 -14.75 / -14.78 / -14.34 dB;
gain spread 0.07 / 0.15 / 0.05 dB; edge span 47.63 / 51.31 / 44.37 ps; edge against AC 8.65 / 8.74 /
9.67% (pending row, whose reason still gives the schematic's 4.84 / 4.08 / 6.45%); CM phase margin
87.4 / 86.6 / 88.2 deg; start-up 3.05 / 2.95 / 3.09 mV; mismatch sigma 0.29 ps (30 samples, tt);
supply current 14.13 mA (tt). The circuit fault (bridge's crossed pair wired as straight) is no
longer caught there: the channel now simulates the drawn bridge, which its patch does not rebuild
unless its fault entry runs `make layout` (checked on a scratch copy with that entry: caught).

### On the merged channel (far-end network, new input level, drawn core extracted)
The three attempts above ran on the channel before the far-end network (ttd_shaper and the
amplifier's input network, "Edge row: ends and shaping") was merged. With it, the slow corner's
worst code no longer droops past the limit: `signoff run signoff/ttd.toml -j 3` on a merge of the
three branches (drawn core extracted, every other block schematic) reads flatness 1.59 / 2.89 /
3.11% and edge against AC 0.65 / 0.25 / 0.44% (tt / slow / fast), and every other row met; the
circuit fault, with its `build = "make layout"`, is caught. So the flatness failure is closed by the
far end, not by the layout; the bank's wiring stays as drawn. The README's table holds the figures of
the final run.

### The final channel, schematic against extracted core
`signoff sim signoff/ttd.toml ac --corner tt,slow,fast --schematic` (the drawn cells' schematics,
no wire loads) against the README's whole run (extracted core), both commit 4e77994: coarse span
45.32 / 43.84 ps (tt), 49.42 / 47.39 (slow), 41.29 / 40.43 (fast); flatness 1.14 / 1.73 %, 2.69 /
1.90 %, 2.07 / 1.80 %; fine span 10.07 / 8.26 ps, 11.72 / 9.50, 7.99 / 6.71. Section step (section
bench) schematic 11.41 / 12.33 / 10.56 ps, extracted 11.06 / 11.95 / 10.28 ps (ttd_core run).

### Not done
- Wire resistance is not extracted (capacitance only, as the configuration states).
- The bank is not folded round its lines; its 125 um lines carry most of its wiring capacitance.

## Crossings: res and cap against the transistors

`make crossings` (docs/crossings.md) found the ac row `gd_flatness` missed at the two crossings that
pair the transistors with the opposite res and cap corner: slow_rclow (ss, 1.71 V, -40 C, res and
cap low) 5.18 %, delay rising; fast_rchigh (ff, 1.89 V, 85 C, res and cap high) 6.01 %, delay
falling. Every figure below has the drawn core extracted (bridge and banks; every other block
schematic), from `signoff sim` with `-j 1`: the sign-off corners through `signoff/ttd.toml`, the
crossings through the scratch configuration `build/crossings/ttd.toml` (make crossings writes it).
Design runs `benches/design/gd_split.sp` and `benches/design/rterm.sp` are not benches of `signoff/ttd.toml`; they
ran through a scratch configuration that includes `build/crossings/ttd.toml` and adds them
(`[[bench]] name = "gd_split" deck = "benches/design/gd_split.sp"`, the same for rterm).

### Where the tilt sits (runs)
- Split by node (`benches/design/gd_split.sp`, `python3 benches/design/gd_split.py RUN`: the ratios of the
  differential voltages at the source, the input pins, e0, n4, e4, the amplifier's gates and the
  output, whose group delays add up to the channel's; codes coarse 0 and 4, fine 0 and 15).
  From the source to n4 (input stage and line), coarse 0 fine 15, 1 to 2.5 GHz: -0.5 ps at
  slow_rclow, -3.7 at fast (res and cap low), -18.0 at slow, -20.7 at fast_rchigh (res and cap
  high). From n4 to the output (ttd_shaper, input network, amplifier; the same for every code):
  +4.6, +4.5, +13.6, +11.2 ps. So the tilt follows the res and cap corner at both ends; the
  transistors add about a third as much (ss raises, ff lowers the delay at 2.5 GHz). At tt, slow
  and fast the two axes oppose each other, at the crossings they add.
- Which values (a scratch copy with scale parameters and `alterparam`, not committed; the 2.5 GHz
  point of coarse 0 and 4 at fine 15, in % of the 1 GHz delay, per +15 % of one value): far R_T
  -1.0 to -1.6, R_S -0.5 to -0.9, near R_T -0.3 to -0.7, at every one of the four corners alike;
  the shaper's series MIM (+30 %) +0.65 to +1.1, its shunt MIM (+30 %) -0.55 to +0.4, L_T (+20 %)
  +0.06 to +0.9. No value moves one corner against another: a re-fit of values only shifts all four
  together, while the spread between slow_rclow (+5.18 %) and fast_rchigh (-6.01 %) is 11 points.
- The three poly terminations together: about -2.4 points per +15 %. The res_high_po sheet with its
  tempco moves -15.7 % at slow_rclow and +16.0 % at fast_rchigh, but only +11 % at slow and -12 %
  at fast (`benches/design/rterm.sp` as first written, at 25 mV: two w 5.73 l 1.68 units read 84.0 ohm
  tt, 93.2 slow, 73.9 fast, 70.8 slow_rclow, 97.5 fast_rchigh; it now reads the built R_T). That is most of the tilt: design review R5's
  termination that does not track the line, made worse at the crossings by the tempco.
- A triode lvt NMOS with its gate on vdd (same first version, W 9 L 0.15 at 25 mV) reads 81.6 ohm at tt,
  74.5 at slow and slow_rclow (-8.8 %), 83.7 at fast and fast_rchigh (+2.5 %): it follows the
  transistor corner and temperature (mobility), not the res corner.

### Attempt 1: every termination a triode NMOS (not kept)
What: far R_T lvt W 18 L 0.15 (41 ohm), R_S lvt W 9 (83 ohm), near R_T lvt W 18, gates on vdd, in
place of the res_high_po units. Why: take the res corner out of the terminations. Figures
(gd_split, the four codes only, flatness 0.5 to 2.5 GHz): slow_rclow 2.96 %, fast_rchigh 2.09 %,
but slow 5.03 % (coarse 4 fine 0, rising) and fast 3.90 % (coarse 0 fine 15, falling). Cause: the
transistor axis was left alone: at slow the triode device is 9 % low and the res corner no longer
pulls the other way. Not run through the ac bench.

### Attempt 2 (commit 9bf1ae1, not kept): half poly, half triode NMOS, in parallel
What: each termination a res_high_po part and a triode lvt NMOS of about the same resistance in
parallel (far R_T 2 x 168 ohm with W 9; R_S 168 ohm with W 4.5; near R_T 6 x 462 ohm with W 8).
Why: from attempt 1 and the all-poly channel, half balanced the sign-off corners against the two
crossings in the four-code runs. Figures (ac, every code): gd_flatness 1.75 % tt, 2.60 % slow,
1.55 % fast, 4.01 % slow_rclow, 4.05 % fast_rchigh, and every other row met at tt, slow and fast
(edge_vs_ac 0.65 / 0.78 / 0.08 %, mc sigma 0.67 ps, idd 14.20 mA). **But the other crossings moved**:
tt at 85 C 5.35 % (3.01 before, missed), tt at -40 C 4.30 % (2.12), slow at 1.89 V 3.94 % (2.31),
fast at 1.71 V 2.69 % (2.92). Cause: the triode device's own temperature swing (-19 % / +18 % at
tt -40 / 85 C, rterm) is larger than its process swing, and at tt nothing offsets it; hot raises
R_T, which tilts the delay down, as the transistors do when hot.

### Attempt 3 (kept): a third of the conductance triode
What: far R_T 3 x res_high_po w 5.73 l 2.08 (64 ohm) with lvt W 6.2 (120 ohm): 41.6 ohm at tt;
R_S 2 x w 5.73 l 3.12 (125 ohm) with W 3.1 (241 ohm): 82 ohm; near R_T 7 x 462 ohm (66 ohm) with
W 6.4 (117 ohm): 42 ohm. Gates on vdd, drains on the line side. Why: per crossing the worst
flatness of attempts 0 (all poly) and 2 (half) is about linear in the triode share; tt at 85 C
rises and fast_rchigh falls with it, and they meet near a third (4.6 % by that line). The far
R_T then reads 41.6 ohm tt, 42.9 slow, 38.4 fast, 37.9 tt -40 C, 44.6 tt 85 C, 35.9 slow_rclow,
46.1 fast_rchigh (`benches/design/rterm.sp`, `--corner C` and `--at temp=`); all poly, 35 to 49 ohm.
The line's DC level, the tt values and every other size are unchanged.

Runs, drawn core extracted. ac: `signoff sim signoff/ttd.toml ac --corner C -j 1` (with `--at`
for the four other crossings), the two res/cap crossings through `build/crossings/ttd.toml`.
Before: docs/crossings.md and the README's run (all poly; the stretch figures at tt, slow and fast
of that run are not in the README's table, which is older).

| ac figure | tt | slow | fast | slow_rclow | fast_rchigh | slow 1.89 V | fast 1.71 V | tt -40 C | tt 85 C |
|---|---|---|---|---|---|---|---|---|---|
| gd_flatness (limit 5 %) | 1.73 % | 1.90 % | 1.80 % | **4.36 %** | **4.64 %** | 3.10 % | 1.77 % | 3.70 % | 4.71 % |
| before (all poly) | 1.59 % | 2.89 % | 3.11 % | 5.18 % | 6.01 % | 2.31 % | 2.92 % | 2.12 % | 3.01 % |
| stretch, to 3 GHz | 2.22 % | 3.41 % | 3.23 % | 6.55 % | 4.73 % | 4.93 % | 2.19 % | 5.85 % | 4.98 % |
| before | not at hand | not at hand | not at hand | 7.65 % | 6.28 % | 2.31 % | 4.68 % | 3.70 % | 3.07 % |
| coarse span (ps) | 43.84 | 47.39 | 40.43 | 40.82 | 47.16 | 47.60 | 40.37 | 44.36 | 43.25 |
| fine span, smallest (ps) | 8.26 | 9.50 | 6.71 | 6.37 | 9.75 | 9.49 | 6.86 | 7.84 | 8.35 |
| fine step largest / smallest (ps) | 0.70 / 0.25 | 0.76 / 0.38 | 0.62 / 0.12 | 0.61 / 0.15 | 0.81 / 0.35 | 0.75 / 0.38 | 0.65 / 0.13 | 0.66 / 0.25 | 0.72 / 0.24 |
| Sdd11 worst (dB) | -14.74 | -14.11 | -14.22 | -14.13 | -14.13 | -13.90 | -14.08 | -13.95 | -14.45 |
| gain spread (dB) | 0.07 | 0.11 | 0.05 | 0.05 | 0.15 | 0.09 | 0.06 | 0.05 | 0.11 |
| Sdd22 worst, printed (dB) | -19.8 | -16.4 | -23.1 | -22.7 | -14.8 | -16.4 | -22.9 | -20.7 | -18.9 |
| gain at 1 GHz, printed (dB) | -11.72 | -8.82 | -14.99 | -12.30 | -11.55 | -8.65 | -15.20 | -10.38 | -12.88 |
| shortest delay, printed (ps) | 137.5 | 140.3 | 131.0 | 127.1 | 145.7 | 137.2 | 133.2 | 128.1 | 146.0 |

Other rows (`signoff sim signoff/ttd.toml BENCH --corner tt,slow,fast -j 1` or `-j 2`; the edge
bench at the two res/cap crossings through `build/crossings/ttd.toml`):

| row | tt | slow | fast | slow_rclow | fast_rchigh |
|---|---|---|---|---|---|
| edge_vs_ac (limit 3 %) | 0.64 % | 0.65 % | 0.03 % | 1.08 % | 0.37 % |
| edge span (function, >= 36 ps) | 43.56 ps | 47.09 ps | 40.44 ps | 41.26 ps | 46.98 ps |
| cm_phase_margin | 87.3 deg | 86.6 deg | 88.2 deg | not run | not run |
| startup (output CM error) | 3.05 mV | 2.95 mV | 3.09 mV | not run | not run |
| input_startup | 0.21 mV | 0.38 mV | 0.013 mV | not run | not run |
| input_loop_phase_margin | 78.6 deg | 83.7 deg | 74.5 deg | not run | not run |

Also at tt: mc sigma 0.42 ps (30 samples; 0.64 ps before, 0.67 with attempt 2), idd 14.20 mA
(14.13 before). The fine span at fast reads 6.71 ps (6.61 before).
Edge at the four other crossings (`signoff sim signoff/ttd.toml edge --corner C --at ...`):
edge_vs_ac 0.62 % slow 1.89 V, 0.32 % fast 1.71 V, 0.10 % tt -40 C, 0.24 % tt 85 C; span 47.30 /
40.24 / 44.40 / 43.14 ps. Input block (`signoff sim build/crossings/ttd.toml input_blk --corner
tt,slow,fast,slow_rclow,fast_rchigh`): DC source current at the level -0.005 / -0.002 / -0.008 /
-0.015 / +0.013 mA a side (before, docs/crossings.md and the input notes: -0.004 / -0.004 / -0.005 /
-0.014 / +0.010), vr - vx 0.22 / 0.39 / -0.01 / 0.39 / -0.01 mV.
The first four ac runs of attempt 3 (slow_rclow, fast_rchigh, tt -40 C, tt 85 C) had the near
R_T's NMOS with ps = 14.36 um where 13.96 is right (0.4 um of junction sidewall); the file was
corrected before the other runs, which used the committed netlist.

### Failures met, with cause and fix
1. **The first split run set no code**: the deck read v(vdd) for the code level without saving it
   (`save` keeps only the nodes named), so every `alter` of a code source failed ("no assignment
   found"). Fix: vdd in the save list.
2. **Attempt 1 moved the miss to the slow corner, attempt 2 to tt at 85 C** (above): the tilt has
   two axes (res and cap corner; transistors and temperature), and a termination that follows
   only one of them trades one pair of corners for another. A third triode splits it.

### Not done
- On the rcmend branch no whole `signoff run` was made; each bench ran on its own at the corners
  in the tables. After the merge, the README's whole run (commit 4e77994) and `make crossings`
  (docs/crossings.md, same commit) were run.
- The stretch row (to 3 GHz, gates nothing) now misses at slow_rclow (6.55 %, 7.65 before), tt at
  -40 C (5.85 %, 3.70 before) and is at 4.93 / 4.98 % at slow 1.89 V and tt 85 C.
- The worst crossing (tt at 85 C, 4.71 %, and fast_rchigh, 4.64 %) sits above the 4.5 % aim. A
  termination that follows neither the res corner nor temperature would do better (for example a
  triode device whose gate tracks its threshold); not tried.
- ttd_inbias's replica drain resistor (two near-R_T poly units) no longer copies the termination
  over the corners; input_startup did not move (0.21 / 0.38 / 0.013 mV), nor did the input
  block's source current (above).
- The amplifier input network's estimate (benches/estimators/edge_est.py on edge_parts.sp tables) was not
  rerun with the new terminations; the ttd_amp header's gate-path margin figure is from all-poly.

### After the merge: the crossings table (make crossings, commit 4e77994)
**Failure: the flatness still misses where the fast, 1.71 V case meets a second extreme.** The
crossings run applies the project row gd_flatness_fast_1v71 (vdd 1.71 V) at each crossing's corner
too, and there it reads 5.41 % (tt, 85 C, 1.71 V) and 6.05 % (ff, 85 C, 1.71 V, res and cap high),
against 4.71 % and 4.64 % at the nominal supply. Cause: the same tilt as above (poly terminations
against the MIM-set Z0, and the triode third's temperature drift), with the bridge switch's R_on at
its highest (hot, low supply). Not mended in this round: each attempt above moved the miss between
crossings rather than removing it, and a termination that tracks neither the res corner nor
temperature is the next step. Listed in signoff/pending (crossings), with the stretch row's misses
at tt -40 C (5.85 %) and slow with res and cap low (6.55 %).


## Datasheet and noise

`docs/datasheet.md`: hand-written text, and a part generated by `meas/datasheet.py` (`make
datasheet DS_LABEL=...`) from a whole run's `values.csv`, `report.json` and wrdata files, the core
run, the drawn cells' GDS and the noise bench. The committed generated part and curves come from
the whole run of 4e77994 (`signoff run` of both configurations; core extracted, rest schematic) and
the noise bench of f6794d4; they were then made again from the whole run of 86ff4b7 (SIGNOFF PASS),
with the noise bench of that commit. Two design benches:
`noise` and `sparam` (listed in `signoff/ttd.toml`).

### Runs (tt, core extracted, rest schematic)
- `signoff sim signoff/ttd.toml noise --corner tt`, commit f6794d4: NF 23.65 dB at 1 GHz at coarse
  0 and 23.63 dB at coarse 4 (fine 0, gain step 0); worst over 0.5 to 2.5 GHz 24.89 / 24.90 dB.
  Input-referred density 18.8 nV/rtHz at the differential EMF, output 2.49 nV/rtHz: the ratio, 0.133,
  is Sdd21 / 2 (|Sdd21| = -11.5 dB with the noise bench's load, -11.7 dB in the ac bench), so the
  bench drives what the ac bench drives. Lone res_high_po (w 5.73, l 2.08, 190.57 ohm from the
  operating point): noise density squared over 4kTR = 0.99999965, so the kit's poly resistor makes
  thermal noise in ngspice. The solver was SPARSE (run.log), not KLU.
- The same bench from commit 8cf8cbc on also holds the NF formula, source and load to a known
  answer: a matched 6.02 dB T-pad a side (ideal bench resistors) reads nf_pad_db = 6.1331 dB
  against 1 + (L - 1) T / T0 = 6.1331 dB at 27 C; the channel's figures did not move (23.646 /
  23.631 dB at 1 GHz, 24.885 / 24.903 dB worst).
- `signoff sim signoff/ttd.toml sparam --corner tt`, commit f6794d4: 320 AC runs (80 codes x 4
  ports), about 7 minutes; `meas.touchstone` wrote 80 .s4p files. Checked against the ac folder of
  the whole run of 4e77994 (the same circuit: later commits changed comments and docs only):
  coarse 4 fine 0, |Sdd21| at 1 GHz -11.7086 dB in both, group delay 181.336 ps in both, worst
  Sdd11 -14.809 dB in both; coarse 0 fine 0 likewise (137.496 against 137.497 ps).

- `make touchstone` at commit cada8fc (sparam and ac benches at tt, then the converter): 80 files;
  coarse 4 fine 0 agrees with that target's own ac run (the same figures as above); its ac run read
  the same tt figures as the whole run of 4e77994 (coarse span 43.839 ps, flatness 1.7304 %).
- `make datasheet DS_LABEL=...` at commit cada8fc: the noise bench again (the same NF figures) and
  the generated part; the five curves of the whole run came out byte for byte as before.

### Why the NF is high (an estimate, not split by block)
The channel is a lossy passive line (about 45 ohm of switch and winding resistance a side) between
a matched common-gate input, whose near termination R_T takes a share of the signal current and
adds its own noise, and a low-gain output amplifier (the whole channel is -11.7 dB at tt). Most of
the output noise is made after the line's loss (far terminations, R_S, amplifier pair and loads).
No row holds the NF. A lower one would need gain ahead of the line; not studied here. The share of
each block was not computed.

### Failures met, with cause and fix
- **Noise bench aborted: "no data saved for Noise analysis".** Cause: a `save` list in the deck
  (copied from the ac bench's habit) also restricts `.noise`'s outputs. Fix: no `save` line in the
  noise deck (the operating point keeps every node; the noise plots are small).
- **sparam bench wrote no file: "Vectors e and e have different lengths".** Cause: the driven EMF
  was named `e`, which is also ngspice's constant e in the const plot; wrdata took both. Fix: the
  vector is `vsrc`. Caught on the first code; the run was stopped and started again.
- **Mixed mode read Sdd21 = 0 in the known-answer test.** Cause: scikit-rf's `se2gmm` pairs ports
  (0, 1) and (2, 3) (its docstring's diagrams), not k and k + 2 as first assumed, so the renumbering
  to [inp, outp, inn, outn] paired an input with an output. Fix: no renumbering (the sparam bench
  numbers inp, inn, outp, outn already); the test holds Sdd21 of an ideal line and its crossed
  variant (sign) to the known answer.
- `skrf.s2y` is not at the package's top level in scikit-rf 1.x: `skrf.network.s2y` / `y2s`.

### Not done
- NF at slow and fast, and the split of the NF by block.
- Touchstone files at slow and fast, and with the gain steps other than the plan's.
- The Verilog-A model's and the control logic's rows printed "not yet run" in the first cut; the
  datasheet made from the whole run of 86ff4b7 holds their figures.

## Control logic

`rtl/ttd_ctrl.sv` (SystemVerilog, one clock): a shadow register (coarse 0..7, fine 0..15) written
over a parallel port (`wr_en`, `wr_coarse`, `wr_fine`), a `load` strobe that copies the decoded
shadow to an output register (c[4:1] thermometer with 5..7 saturating at 4, f[3:0], g[1:0] from the
gain-plan table), so that the channels of a tile switch on one edge and the code pins come straight
from flip-flops. `rst_n` (active low, asynchronous) clears both registers: coarse 0, fine 0, the
gain step of coarse 0. A write and a load on one edge load the shadow as it was before that edge.

Benches: `logic` (`benches/rows/logic.py`, command bench, no corners) and `flow` (`flow/run.sh`).
The bench compiles the model itself with OpenVAF from `model/ttd_channel.va`. The runs below used
the model of commit 21bf0b4 (defaults = the tt fit); the first runs its commit 5b0cd93
(design-value defaults), before the model and the logic were merged.

### The logic bench
- Part 1: ngspice runs the RTL under Icarus (`d_cosim`, `simulation="ivlng"`, wrapper
  `benches/rows/logic_cosim.sv` with one input and one output vector), dac bridges (0 / 1.8 V, 100 ps
  edges) drive a `ttd_channel_model`; a second instance gets its code pins from PWL sources at the
  levels that the bench computes from each word (`decode()` in logic.py, not from the RTL). Both
  carry one 1 GHz sine (50 mV a side at vdd x 0.7, 50 ohm a side) into 100 ohm differential.
  26 checks, each 15 ns after the last port edge: every coarse code 0..7, every fine word 0..15,
  coarse up then down, writes without a load, a write and a load on one edge, a second load, an
  asynchronous reset in mid-run; the port carries a changing word whenever `wr_en` is low. Each
  check compares the first rising zero crossing of the differential output (linear between time
  points, in Python from the written outputs) and the peak over one period.
- Tolerances: 0.05 ps on the crossing: the fitted model's f0 bit moves the delay by 0.58 ps, the
  closest two distinct words of the sequence lie 0.265 ps apart (smallest_step_ps), the channel's
  smallest fine step is 0.12 ps (fast, README), and the two instances agree to below 1e-6 ps after
  settling. 0.5 % on the peak: one gain step is 14 % in the model, a wrong coarse or fine bit
  under 0.1 %.
- Part 2: `benches/rows/logic_reset.sv` in Icarus: reset with every other input X, then Z, released
  with the port idle, a load with nothing written, a word then an asynchronous reset, a load after
  it; any X or Z output, or one off its reset value, is a failure.
- `signoff sim signoff/ttd.toml logic --corner tt` (RTL; model 21bf0b4): reset_failures = 0,
  cosim_failures = 0, smallest_step_ps = 0.265, distinct_words = 20, **failures = 0**; about 25 s.
  With model 5b0cd93 (commit da46b26): failures = 0, smallest_step_ps = 0.641.
- Fault `tests/faults/thermometer_shifted.patch` (coarse n sets c1..c(n-1)):
  `signoff run signoff/ttd.toml --only faults` (commit c8b4b90, model 5b0cd93): "caught by
  spec:logic_bench: 39" (38 of the 52 cosim comparisons, every check whose coarse code is not 0,
  delay error -12.65 to -12.85 ps; and the reset test's own check that word 4/9 loads). By hand in
  a scratch copy with model 21bf0b4: failures = 20 (19 delay errors of -10.7 to -10.9 ps; the
  peaks differ by under 0.1 %, below their tolerance, so only the delays count here). Two more
  slips tried the same way and not kept (model 21bf0b4): f0 held at 0 gives 14 failures (delay
  error -0.58 ps at every odd fine word), gain step 1 for coarse 2 gives 4 (peak +14.4 %, delay
  error 0). The same faults run could not judge the bridge fault: that checkout had no
  build/layout (no `make layout` run), so its clean run had no value. The whole run of 86ff4b7
  caught all three faults of `signoff/ttd.toml` (README).

### The flow
`flow/run.sh`: `make finish` of the stock ORFS flow ($FLOW_HOME) on sky130hd with `flow/config.mk`,
every output under WORK_HOME ($SIGNOFF_DIR, or build/flow), NUM_CORES = 2, TMPDIR = /tmp; Yosys
reads the RTL with slang. CORNERS = slow fast: slow = ss_n40C_1v60 (the channel's slow corner is
ss, -40 C, 1.71 V), fast = ff_100C_1v95 (channel fast: ff, 85 C, 1.89 V). HOLD_SLACK_MARGIN and
SETUP_SLACK_MARGIN 0.1 ns; SKIP_CTS_REPAIR_TIMING = 1 with `flow/post_cts.tcl` (SDC re-read with
the tree built, repair, legalisation). Die 80 x 80 um, core 60 x 60 um. Clock 10 ns: a register
port written from the tile's control bus; nothing gains from a faster clock. I/O delays 20 % of
the period. Then `flow/sta.tcl` in a fresh OpenROAD per corner: 6_final.odb, 6_final.sdc,
6_final.spef (OpenRCX), `set_timing_derate -early 0.95 -late 1.05`, worst slack by `worst_slack`.
violations = detailed-route DRC markers (5_route_drc.rpt, the router's final report) + antenna
violations (`check_antennas` on 6_final.odb).

`signoff sim signoff/ttd.toml flow --corner tt` (commits da46b26 and 33e5f3e alike; routed,
extracted parasitics; the faults run's clean pass above read the same three figures):

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 5.967 ns | 7.223 ns | setup_slack_ns = 5.967 |
| hold slack | 0.855 ns | 0.210 ns | hold_slack_ns = 0.210 |

violations = 0 (DRC 0, antenna 0); 63 cells without fill and taps (15 dfrtp, 12 mux2 for the
enables, 18 port buffers that the flow's port buffering put in, 3 clock buffers, 2 tie cells for
g1 g0 at 0, 13 others), 880.8 um^2 of cells; the flow took 0.8 to 0.9 min.

### Failures met, with cause and fix
1. **Icarus refused the gain plan as a parameter array** ("unpacked array parameters are not
   supported yet", and the same for a packed one). Fix: the plan is a function with a case table.
2. **The first reset test failed on outputs that were known** (c=0000 f=0000 g=00 read as
   unknown). Cause: this Icarus's `$isunknown` returns 1 for a concatenation of known bits (a
   two-line test shows it). Fix: the test checks bit by bit for X and Z.
3. **The first bench's delay errors came in steps of 0.05 to 0.1 ps.** Cause: ngspice's `meas`
   keeps seven digits of an absolute time, 0.1 ps at 1e-7 s, above the tolerance. Fix: the bench
   writes the two differential outputs and finds the crossings in double precision.
4. **The first flow run printed every slack as 0.0000.** Cause: `sta::worst_slack_cmd` returns
   seconds. Fix: `worst_slack -max` / `-min` (user units, ns).

### Not done
- The signoff pending rows of the logic and the flow, and the README's table row, are the
  project's files: they still say "not built" (listed in the branch's report).
- The bench does not depend on the model's values, only on distinct words giving distinct delays
  (it fails if two lie within 0.1 ps); it needs model/ttd_channel.va, which lands with the model
  branch.
- No KLayout DRC or LVS of the routed block (the flow's `make lvs` fails as installed; none asked).

## Model
The channel's Verilog-A model `model/ttd_channel.va` (module `ttd_channel_model`; `make model`
compiles it with OpenVAF into `build/model/ttd_channel.osdi`) and its bench `model` in
`signoff/ttd.toml` (command `python3 -m meas.model`). `ddt` branches only: each section is a pi of
coupled flux (self L0, mutual M, sign from the coarse bit smoothed by tanh about vdd/2, so a
differential wave sees L0 + M crossed and L0 - M straight) with series R, and shunt charge at its
ends (coarse state; vernier bits in the b bank); the input stage is a conductance with a
transconductance through one pole into the near end; the end coil is the netlist's; the far end is
ttd_shaper's coil with a capacitance across it and its shunt arms; the amplifier is its input
admittance, a gain step (crossed fractions of segments A and B) and two poles, with a Norton
output to vdd - 0.27 V. Every value is per side; a single-ended part (the dummy bridge) counts half.

### The fit (block runs, benches/rows/model_blocks.sp; never the channel's result)
One deck, composed with signoff's header and netlist (drawn core extracted, other blocks schematic),
one operating point, AC at 999 / 1000 / 1001 MHz and 0.5 to 2.5 GHz:
- section (coarse 0 and 1, fine 0) between 50 ohm a side, driven at each port in turn; the per-side
  Y matrix from the two runs; the pi's series arm -1/Y21, shunt arms Y11 + Y21, Y22 + Y21;
- bank alone (coarse 0 and 1, each vernier bit alone): each bit's added C and G;
- dummy bridge (code 0, other pins open), ttd_shaper (two-port, least squares over the wide sweep),
  input stage with its bias loop (as benches/design/input_blk.sp: input admittance, the drains' output
  admittance from an injection run, the short-circuit transfer into the line), amplifier with its
  CM loop and bias at the four gain steps and driven at its output (as benches/design/amp_blk.sp).
Reactances are taken by their slope, d Im/dw at 1 GHz, losses by their value there (see attempt 2).
The tt fit (signoff sim, model bench, tt): L0 - M = 0.332 nH and L0 + M = 0.997 nH a side (the
transformer's 0.667 -/+ 0.333 nH as designed), series R 10.17 ohm a side (the bridge's R_on, 20 ohm
on one line, plus the windings), shunt 155 / 247 fF at each end (short / long), vernier bits 5.0 /
10.8 / 18.0 / 39.4 fF, dummy bridge 97.6 fF a side, shaper 0.936 nH with 399 fF across; input stage
gi 22.3 mS, 465 fF, gm 22.3 mS with a 1.9 ps pole; amplifier input 41.9 ohm with 126 fF, two poles
of 21.8 ps, xa 0.050, xb 0.101. The model's defaults are these values, so an instance with no
parameters is the tt channel (run of the tt card's model with no parameters: 0.665 %, as below).

### Agreement (row model_agreement, model.gd_err_pct, limit 3 %)
`signoff sim signoff/ttd.toml model --corner C` (bench code of commit 38fcea9), drawn core extracted,
other blocks schematic; the channel and the model both in the ac bench's surroundings, gain step 0.
Rerun at commit b1c3375 (the bench as restructured in d36a950, below): the same figures to the
digits shown (`make model-png`'s runs, build/model_C; docs/model-agreement.png):

| corner | gd_err_pct | model coarse span | channel | model fine span (least) | channel | model fine step max / min | channel |
|---|---|---|---|---|---|---|---|
| tt | 0.665 % | 43.79 ps | 43.84 ps | 8.28 ps | 8.26 ps | 0.676 / 0.252 ps | 0.696 / 0.250 ps |
| slow | 0.848 % | 47.41 ps | 47.39 ps | 9.57 ps | 9.50 ps | 0.763 / 0.380 ps | 0.763 / 0.380 ps |
| fast | 0.577 % | 40.32 ps | 40.43 ps | 6.66 ps | 6.71 ps | 0.587 / 0.128 ps | 0.616 / 0.123 ps |

The worst code is coarse 0 fine 8 at each corner, the model about 1 ps short of 142 ps (tt). A run
takes about 80 s a corner (blocks 20 s, channel 45 s, model 2 s).

Attempts (each at tt; attempts 1 and 2 on working code before commit 38fcea9):
1. **Pi by value, section ports shorted: 22.4 %** (`signoff sim ... model --corner tt`; model
   coarse span 33.4 ps against 43.8). Two causes, found by a cascade of the measured block
   admittances in numpy (a scratch script, not committed) and the design bench gd_split (tt): (a) the
   bridge's straight state has a series inductance that falls with frequency (1.13 nH at 0.5 GHz to
   0.62 nH at 2.5 GHz in that fit), so its value at 1 GHz overstates the phase slope, 17.6 against
   14.4 ps a section; (b) the shaper's least-squares fit gave R = 1e-20 ohm (columns 1e20 apart,
   unscaled), a 1e20 S conductance in the model.
2. **Reactances by their slope, shaper columns scaled: 7.2 %** (the model deck rerun on attempt 1's
   tables, same channel tables). A constant 8 to 10 ps too long at every coarse code: the cascade of
   the measured blocks was itself 7.7 ps long, so the block runs, not the model, were wrong.
3. **Sections between 50 ohm a side (kept): 0.67 % tt, 0.85 % slow, 0.58 % fast.** Cause of 2: the
   bridge sits on one line only, so a differential wave also drives the common mode; with both ports
   shorted (common mode at 0 ohm) one section read 14.4 ps, between 50 ohm a side 11.47 ps (ngspice,
   the same section, tt). The section run now terminates each port as the line does, and the Y
   matrix comes from two terminated runs; the fit then returns the transformer's design values.

### Circuit fault (tests/faults/vernier_f1_at_f2_size.patch)
The f1 vernier's four MIMs drawn at f2's unit size (2.36 um square, not 3.4), in
spice/ttd_capbank.spice and in layout/ttd_capbank.tcl (rebuilt by `make layout`; Magic DRC 0). Run
on a scratch copy with the patch (tt, drawn core extracted): `signoff sim signoff/ttd.toml ac
--corner tt` reads fine_step_min_ps -0.045 ps (row fine_monotonic missed; 0.250 without), fine step
max 1.41 ps (0.70), fine span 7.59 ps (8.26); the other ac rows still met. The model bench on the
same copy (`signoff sim ... model --corner tt`): model_fine_step_min_ps 0.252 -> -0.042 ps,
model_fine_step_max_ps 0.676 -> 1.359 ps, model_fine_span_min_ps 8.28 -> 7.61 ps (the bank run
sees f1 shrink, so the model moves with the circuit), gd_err_pct 0.665 -> 0.663 %. [[fault]] with
fails = "spec:fine_monotonic". Under the patch the ac bench misses fine_monotonic at every corner of
the row: -0.049 ps at slow, -0.040 ps at fast (-0.041 at fast, 1.71 V), the same scratch copy,
`signoff sim signoff/ttd.toml ac --corner slow` / `fast`; fine step max 1.53 / 1.23 ps, fine span
8.79 / 6.12 ps, every other ac row met. The fault check of `signoff run` itself was not run.

### One instance for both drives (commit d36a950)
For mismatch runs the section's two drives (port a, port b) and the amplifier's forward and output
drives must see one mismatch draw: the deck now alters the sources between two AC runs of one
instance, in place of two instances. Nominal fits are unchanged: every parameter equal to 1e-6 at
fast (the new deck against the fast card above, offline), gd_err_pct 0.665 % at tt again (the
nominal run of the Monte Carlo below, and the rerun above).

### Records outside CI
- `make model-temp` (docs/model-temp.md; the run of commit ce80bc1, bench code of 38fcea9): the
  bench at tt from -40 to 85 C in 5 C steps, the model fitted at each temperature. Agreement 0.61 %
  (-40 C) rising to 0.75 % (85 C); the model's coarse span 44.25 -> 43.25 ps, fine span 7.79 ->
  8.42 ps, smallest fine step 0.239 to 0.253 ps.
- `make model-tile` (docs/model-tile.md; `signoff sim ... model --corner tt --samples 10 -j 2` at
  commit d36a950, then `python3 -m meas.model_tile`): under mismatch each sample's model, fitted
  from its own block runs, agrees with its own channel within 0.40 to 1.35 % (the mismatch run's
  gd_err_pct range). From the ten fitted cards and the model's sensitivities, one channel's delay
  sigma at 1 GHz is 0.38 to 0.39 ps over the codes (the line's part divided by four, as four
  sections draw apart), two channels differ by 0.53 to 0.55 ps sigma, and the spread of a
  four-channel tile is 0.80 to 0.81 ps on average, 1.66 ps at the 99th percentile (coarse 2 fine 0).
  Ten samples fix a sigma to about +-25 %; the record is linear in the deviations and takes the
  samples' covariance as a normal law. For comparison only (not used): the channel's own mc row
  reads 0.42 ps (README, 30 samples) and make mc-long 0.53 ps (300 samples), a figure of its own
  bench's definition.
- `make model-squint` (meas/model_squint.py, docs/model-squint.md and .png, run at ad1312e on the
  model's default parameters, the tt fit): steering a 16-element line to 30 deg needs d sin(30 deg)/c
  of delay per element; at half a wavelength at 2.5 GHz (60 mm) that is 100 ps an element, 1.5 ns
  across the line, while the channel spans 52 ps (coarse 44 + fine 8). The record therefore states
  a delay outside this IP, ideal, in whole steps of 36 ps (the coarse span's limit), and lets the
  channel supply the rest at its nearest code (by group delay at 1.5 GHz). The beam then stays at
  30.00 deg from 0.5 to 2.5 GHz (0.05 deg grid) with no loss toward 30 deg; a phase shifter set at
  1.5 GHz squints to 48.6 deg at 1 GHz and 17.5 deg at 2.5 GHz and loses 12.6 to 14.3 dB toward
  30 deg at the band's edges. The codes leave gaps where a coarse step (about 11 ps) exceeds the fine
  span (about 8 ps): the nearest code was up to 1.16 ps off its wanted delay, which this 16-element
  line does not show at the 0.05 deg grid.

### Not done
- The fault check of `signoff run` was not run; the patched ac bench was, at tt, slow and fast on
  a scratch copy (above).
- No whole `signoff run`.
- The model is fitted at 1 GHz (slopes over 999 / 1001 MHz); its group delay across 0.5 to 2.5 GHz
  (flatness) was not compared with the channel's.
- Gain was read once, not as a figure: Sdd21 at 1 GHz from the tables of the reruns above
  (build/model_tt, build/model_slow; numpy, coarse 0..4 at fine 0 and 15) is -11.35 to -11.42 dB
  for the model against -11.70 to -11.77 dB for the channel at tt, -8.46 to -8.57 against -8.81 to
  -8.93 dB at slow: the model about 0.35 dB high. Not compared: Sdd11, Sdd22, the model's common
  mode (the lines' common-mode inductance is L0 - sgn M by construction, not fitted).

## Receive path: common-mode amplifier and power-down

Design review L9 (the CM loop's error amplifier in triode) and L11 with Q2 (no power-down; wake-up
against the amplifier's gate bias). Blocks: `spice/ttd_cmfb.spice` (new error amplifier, clamps),
`spice/ttd_bias.spice` (pd inverter, reference switch, clamps), `spice/ttd_inbias.spice` (clamps,
the divider's supply switches), `spice/ttd_channel.spice` (pin `pd` after g1). Benches:
`benches/rows/cmfb.sp` (now also prints the error amplifier's operating point), `benches/rows/pd.sp`
(rows pd_current, pd_current_fast), `benches/rows/wake.sp` with `meas/wake.py` (row wake_up).
Every block here is schematic; the channel benches (pd, wake, ac, edge, idd) simulate the drawn
section core extracted. Runs: `signoff sim signoff/ttd.toml BENCH --corner C` (crossings with `--at`
or the scratch configuration that `scripts/crossings.py` writes, build/crossings/ttd.toml).

### The error amplifier (L9)
- **What was there.** The sensed CM and vcmr went through NMOS followers (about 0.9 V down) into a
  pfet_01v8 pair with its body on vdd. The pair needed |Vgs| 1.1 V, so its 50 uA tail had tens of
  mV across it and carried 8 to 21 uA (review's runs).
- **First attempt (not kept): the same topology with a pfet_01v8_lvt pair, body on its tail node.**
  Run on the block (ttd_bias, ttd_cmfb, ttd_amp operating points, a scratch deck at the nine cases
  below): the tail came out of triode, but the pair's |Vgs| moved 0.47 V (ff, 85 C) to 0.80 V (ss,
  -40 C) while the followers' Vgs stayed near 0.87 to 0.93 V. No shift suits both ends: the pair's
  own headroom went to -0.03 V at fast, 1.71 V (output side in triode, CM error 27 mV) with the
  tail at 0.18 V at slow with res and cap low; widening the tail and the mirror moved the miss
  around without curing it.
- **Kept: an NMOS-input symmetrical OTA that senses cm and vcmr directly** (both near vdd - 0.27 V).
  Pair nfet_01v8 W 8 L 0.5 on a 50 uA tail (W 4 L 1, 1:1 from the ibc diode); pfet_01v8_lvt diode
  loads W 8 L 0.5 and their 1:1 copies; the CM side's copy sources into vtail, the vcmr side's
  feeds an NMOS diode (W 2 L 0.5, the amplifier tail's current per square) whose copy sinks from
  vtail. The pair's drains sit a PMOS lvt Vsg below vdd, which falls where the pair's own threshold
  falls, so its headroom holds from slow to fast; vtail (0.86 to 0.93 V, what ttd_amp's tail
  needs) is the only high-impedance node, with both output devices far from triode. No followers
  (their 50 uA and their mismatch are gone). Block current 0.15 mA (was 0.125 mA).
- **The first OTA drew 100 uA of tail** (W 8 from a W 4 diode: a slip in the ratio; pair headroom
  0.15 V at slow with res and cap low). Fix: W 4, 50 uA as commented.
- **Phase margin fell to 65 deg** (fast with res and cap high, 10 x 10 um MIM on vtail): the new
  amplifier's gain moved the loop's crossing from 24 MHz to 75 to 116 MHz. Fix: MIM 15 x 15 um.

cmfb bench, commit 6e4991a (tail current in uA; least headroom |Vds| - |Vdsat| in V over the
ten devices, and which; CM error = output CM - vcmr at the operating point; loop gain at DC and
phase margin of the worst gain step):

| case | tail | least headroom | CM error (mV) | DC loop gain (dB) | PM (deg) | crossing (MHz) |
|---|---|---|---|---|---|---|
| tt | 47.3 | 0.377 (pair) | 0.80 | 36.3 | 74.0 | 77 |
| slow | 44.8 | 0.279 (pair) | 1.06 | 38.6 | 70.3 | 100 |
| fast | 49.2 | 0.189 (PMOS diodes) | 0.56 | 34.1 | 77.1 | 62 |
| slow at 1.89 V | 47.1 | 0.303 (pair) | 0.69 | 39.2 | 68.6 | 110 |
| fast at 1.71 V | 47.3 | 0.188 (PMOS diodes) | 0.98 | 33.2 | 78.7 | 55 |
| tt at -40 C | 46.5 | 0.332 (pair) | 1.00 | 38.0 | 70.9 | 102 |
| tt at 85 C | 47.8 | 0.285 (PMOS diodes) | 0.58 | 35.2 | 75.8 | 64 |
| slow, res and cap low | 45.1 | 0.217 (pair) | 1.28 | 35.0 | 77.9 | 72 |
| fast, res and cap high | 48.9 | 0.189 (PMOS diodes) | 0.33 | 37.5 | 69.8 | 84 |

A diode's "headroom" is its |Vgs| - |Vdsat| (it cannot leave saturation); of the devices that can,
the least is the tail's 0.33 V at slow, the pair's 0.22 V at slow with res and cap low and the
output PMOS's 0.57 V at fast, 1.71 V. The tail current follows ibc (ttd_bias's PMOS mirror output,
44 to 49 uA). Rows: startup 0.80 / 1.06 / 0.56 mV at tt / slow / fast (was 3.05 / 2.95 / 3.09 mV);
the figure is now printed in mV as is (`as_printed` in ttd.toml).

### Power-down (L11)
- **Pin and blocks.** `pd` on ttd_channel after g1 (static CMOS, high = off). The one inverter
  that makes pdb (n W 1, p W 2, L 0.15) is in ttd_bias, which has ports `iref pd pdb ...`; ttd_inbias
  and ttd_cmfb take `pd pdb`; ttd_input and ttd_amp are unchanged. In power-down: ttd_bias opens its
  reference switch and clamps the NMOS mirror gate to vss, the PMOS mirror gate and ibp to vdd,
  iba and ibc to vss; ttd_inbias clamps vg (the CG gates) and the replica source vr to vdd, o1 and
  its pair's tail node vt to vss, and opens its reference divider at both ends; ttd_cmfb clamps
  vtail to vss (ttd_amp's tail off) and its PMOS diode nodes to vdd. ttd_amp is off through iba
  (its gate bias and gates go to vss through its resistors) and vtail. Clamps are W 1 L 0.15 and
  carry no current in either state. Bench-side: tb_channel holds pd low with a 0 V source; noise.sp
  and sparam.sp (own channel line) tie it low; the block benches tie pd to vss (pdb from ttd_bias,
  or on the supply where there is no ttd_bias).
- **What holds each node off.** At a rail through a clamp or a resistor: every bias net named above,
  the amplifier's gates (100 kohm to vb, vb to iba), the outputs (loads to vdd), the line (the
  terminations to vss). Through a conducting device: ttd_inbias's follower sources and ttd_cmfb's
  pair tail (each under an on gate), the mirror diodes (to vss through the diode). vx sits at the
  input level through the sense resistors, with no current. One node is held only by the leakage
  of two off devices: ttd_amp's tail node `tl` (between its off tail and its off pair); a clamp on
  it needs a pd pin on ttd_amp (not this branch's file).
- **The CG gates go high.** vg is clamped to vdd, so the CG pair (body on its source, the input) is
  off with the source at its level, and the input stage's PMOS sources are off with ibp at vdd.
- **The reference.** The pd bench's reference has compliance: a kit PMOS mirror (pfet_01v8 W 40
  L 1) whose diode takes the bench's ideal 50 uA from a bench supply of its own (the chip's
  reference generator, not counted), and whose output device sources from vdd into iref. In
  power-down the channel's switch opens, the output device leaves saturation and passes
  0.002 nA (slow) to 6.6 nA (fast) into iref (pd bench, iref_ua); that current is in the row.
- **Failure: the reference switch starved the reference at slow.** A plain nfet_01v8 W 4 switch
  (gate on pdb) has its source at the diode's 0.79 V: 0.92 V of gate at 1.71 V against a threshold
  near 0.85 V with body effect. The pd bench read 26 uA into iref at slow (check iref_on_ua in the
  deck: 45 to 55 uA or the deck fails), the channel at 7.3 mA. The benches with the ideal bench
  source read low at slow too (commit d1bd92a: idd 13.29 mA, the cmfb bench's tail 42.6 uA).
  Fix: nfet_01v8_lvt W 8 L 0.15: 49.4 uA into iref at slow (pd bench), idd 14.02 mA and the cmfb
  tail 44.8 uA at slow (commit 6e4991a).
- **Failure: the first pd bench's own reference mirror (pfet_01v8 W 8 L 2) could not pass 50 uA at
  slow** (its diode node at 0.03 V). Fix: W 40 L 1.

pd bench, commit 517b849 (figures in uA; ipd_ua = |supply| + |source p| + |source n|, averaged over
4 to 5 us after pd rises at 0.1 us; the channel drew 14.2 / 13.9 / 14.5 mA before it):

| | tt | slow | fast |
|---|---|---|---|
| ipd_ua (rows: <= 10 at tt, <= 50 at fast) | 0.038 | 0.018 | 3.42 |
| supply | 0.038 | 0.017 | 3.40 |
| source, a side | 0.0002 | 0.0001 | 0.0068 |

At the crossings (same bench, `--at` or build/crossings/ttd.toml, commit 03c5b7f): ipd_ua 0.018
(slow at 1.89 V), 2.49 (fast at 1.71 V), 0.016 (tt at -40 C), 0.45 (tt at 85 C), 0.014 (slow, res
and cap low), 3.42 (fast, res and cap high); the reference delivered 49.4 to 50.0 uA before pd rose.

Planted fault `tests/faults/pd_divider_left_on.patch` (ttd_inbias's divider wired to the rails
past its switches): pd_current 18.05 uA at tt, missed (`signoff sim signoff/ttd.toml pd --corner tt`
on a scratch copy of commit 9d56072 with the patch applied; 24.5 uA at fast, where its row allows
50); [[fault]] fails = "spec:pd_current". The fault check of `signoff run` itself was not run.

### Wake-up (L11, Q2)
wake bench: one channel (coarse 2, fine 8, gain step 0), a 1 GHz tone of 25 mV a side; a settled
run (pd low, 50 ns) and a wake run (pd high, falling at 20 ns, then 2 us); `meas/wake.py` reads
each period's phase and amplitude. Both runs use a fixed 40 ps step; the settled run's cycles agree
within 0.02 ps except next to the pd source's breakpoint at 20 ns (0.06 ps, where the time grid
moves), so it is read from 25 ns on. A 2.02 us run takes about 5 min at tt.

wake bench, commit dd91f65 (`signoff sim signoff/ttd.toml wake --corner C -j 1`; times from the
pd falling edge, us; residuals: the worst error of the cycles that start 1 us or more after it):

| corner | wake_us (row, <= 1 us) | delay within 0.5 ps | gain within 0.1 dB | residual delay / gain |
|---|---|---|---|---|
| tt | 0.768 | 0.750 | 0.768 | 0.24 ps / 0.030 dB |
| slow | 0.973 | 0.891 | 0.973 | 0.22 ps / 0.091 dB |
| fast | 0.610 | 0.585 | 0.610 | 0.19 ps / 0.005 dB |

At the crossings (same bench, `-j 1`, `--at` or build/crossings/ttd.toml, commit 2cddf17; design as
dd91f65): wake_us 0.872 (slow at 1.89 V), 0.654 (fast at 1.71 V), 0.749 (tt at -40 C), 0.811
(tt at 85 C), 0.694 (slow, res and cap low), 0.803 (fast, res and cap high). At tt 85 C and fast
with res and cap high the delay settles last, and its residual after 1 us is 0.41 / 0.39 ps of the
0.5 ps allowed (gain 0.03 dB), most likely the same slow tail of the gate bias (not split by run).

What dominates: ttd_amp's gate bias, 100 kohm against about 3.7 pF (tau near 0.37 us at tt, 0.5 us
at slow). A transient of the waking channel without the tone (tt, scratch deck, not committed)
shows the order (times in that run, pd edge at 20 ns): the amplifier's gate bias vb is at 0.82 V
by 50 ns (it then rises 0.14 V more as the gates stop drawing current through their 100 kohm); the
input loop has vg at its level by 0.2 us; the amplifier's gates start from vss and reach 0.41 /
0.60 / 0.78 / 0.96 V at 0.3 / 0.5 / 0.8 / 2 us, while its tail node stays near vss, so the CM loop
holds vtail at its top (1.79 V) until 0.6 us and the outputs near vdd until 0.4 us; the output CM
is back at 1.52 V at 0.7 us. Gain is the last to settle at every corner. The slow corner meets the
row by 27 ns; its residual 0.091 dB is most likely the gates' tail (not split by run). The
amplifier's bias resistor at about 40 kohm (the amplifier's own rework, not on this branch) divides
that time constant by 2.5.

### Every other row with pd low
`signoff sim signoff/ttd.toml BENCH --corner C -j 1`, design of commit 517b849 (the later commits
change comments, docs and the wake bench only; ac, edge, idd and cmfb were rerun at 9d56072 and
read the same to every printed digit), tt / slow / fast: coarse span 43.84 / 47.39 / 40.43 ps,
flatness 1.70 / 1.92 / 1.82 %, stretch to 3 GHz 2.25 / 3.44 / 3.26 %, fine span 8.26 / 9.50 /
6.71 ps, fine steps 0.25..0.70 / 0.38..0.76 / 0.12..0.62 ps, Sdd11 -14.7 / -14.1 / -14.2 dB, gain
spread 0.07 / 0.11 / 0.05 dB, Sdd21 -11.67 / -8.78 / -14.93 dB, flatness at fast 1.71 V 1.74 %;
edge span 43.56 / 47.09 / 40.45 ps, edge against AC 0.63 / 0.64 / 0.04 % (0.12 % at fast 1.71 V);
supply current 14.30 / 14.02 / 14.54 mA (row at tt; 14.2 before); CM loop PM 74.0 / 70.3 / 77.1
deg; startup 0.80 / 1.06 / 0.56 mV; input loop PM 78.6 / 83.7 / 74.5 deg; input_startup 0.21 /
0.38 / 0.013 mV; input_blk at tt: source current -0.0028 mA a side, vx 1.260 V, vr - vx 0.22 mV;
model agreement at tt 0.667 %. Every row met.

### Not done
- ttd_amp's tail node `tl` is held only by leakage in power-down (see above); a clamp needs a pd
  pin on ttd_amp.
- The wake-up was not split by run into its parts (gate bias, CM loop, input loop); the order above
  is from one transient without the tone at tt.
- No Monte Carlo of the new error amplifier's offset (startup and cmfb read the nominal only).
- The fault check of `signoff run` and a whole `signoff run` were not run.

## Receive path: large signal, rejection and switching

Benches (design review L12, L13): `benches/design/p1db.sp` (input P1dB settled and in the first ns),
`benches/design/iip3.sp`, `benches/design/rej.sp` (common mode and supply to the differential
output), `benches/design/codesw.sp` (code switching), and `benches/rows/burst.sp` (gain against time
over a burst; project row `burst_gain_dev`, at most 0.1 dB at tt). Measurement code `meas/rx.py`
(tones from available power, DFT over whole periods, compression, intercept, glitch and settling),
`meas/p1db.py`, `meas/iip3.py`, `meas/codesw.py`, `meas/burst.py`; tests `tests/test_meas_rx.py`.
`make receive-path` (`scripts/receive_path.py`) runs them at tt, slow and fast and writes
`docs/receive-path.md`. Input power is the available power of the 100 ohm differential source. In
every channel bench the drawn core is extracted and every other block is schematic. The P1dB and IIP3
runs each start from the operating point (`reset` before each transient, known trap); the burst and
code-switching decks run one transient only.

### Today's figures reproduced (before the loop was changed)
Runs at tt with `ttd_inbias` as it stood until commit dc638d8 (input common mode mixed into the
reference with weight 0.894), drawn core extracted, other blocks schematic:
- p1db, 1 GHz coarse 0 (the deck's first version: settled over [60, 64] ns, levels -1 to +5 dBm;
  `signoff sim signoff/ttd.toml p1db --corner tt --at fin=1e9`, uncommitted deck on the circuit of
  33e3d1b): settled
  +1.76 dBm, first ns -2.40 dBm, small-signal Sdd21 -11.73 dB. The review read +1.6 and -2.6.
- burst (the deck's first version, both levels in one run, the same source, windows and reading as
  committed): at -10 dBm the gain rises 0.094 dB over the burst and the CG gates fall 7.7 mV; at
  -4.4 dBm (the settled P1dB less 6 dB) 0.349 dB and 28.0 mV, with a time constant near 12 ns. The
  project row (0.1 dB) was met by 0.006 dB.
- iip3, levels -20 and -14 dBm a tone (`signoff sim signoff/ttd.toml iip3 --corner tt` at 52d9314's
  deck on dc638d8's circuit): +5.83 dBm, slope 2.96. The review read +6.2 (its levels are not
  recorded; at -14 and -8 dBm this bench reads +5.88 and +6.59).
- rej, nominal (`signoff sim signoff/ttd.toml rej --corner tt`, commit 80ef429):
  -86.54 / -64.72 / -50.95 dB common mode and -66.19 / -52.70 / -42.50 dB supply at 0.1 / 1 /
  2.5 GHz, PSRR 48.7 / 35.0 / 23.6 dB: the review's figures to 0.05 dB.
- codesw (`signoff sim signoff/ttd.toml codesw --corner tt`, commit dc638d8): c1 5.18 mV and 10.4 ns,
  c2 5.17 mV 10.4 ns, c3 4.78 mV 9.2 ns, c4 4.77 mV 9.1 ns, f3 0.38 mV 0.8 ns.

### Failure: the input stage's bias loop moved with the signal (L13)
**Cause.** The CG pair runs near gm/Id = 10, where its current is strongly convex in Vsg: under a
tone its average current grows (about 12 % at -10 dBm, estimate), and, with its current source fixed,
the input common mode falls to draw the difference from the source. The loop mixed that input common
mode into its reference vx with weight 0.894, so it lowered the CG gates after it (12 ns time
constant) and gave back most of the stage's Vsg: the gain rose over the first tens of ns, and the
settled P1dB sat 4.2 dB above the first-ns one. A loop fast enough to follow within the first ns
would need a crossing near 150 MHz or more, about ten times today's, against 2.5 pF on vg (estimate,
not tried); one slow enough for a burst still settles elsewhere for a continuous tone, so the two
P1dB figures stay apart (and a loop slower than a few us would fail the start-up row). The quantity that would
not move is the source's EMF, the input level plus 50 ohm times the source's current (from the line's
common mode over R_T); `ttd_inbias` has no line pins, so that lever needs a port change in
`ttd_channel`, outside this work.

**Attempts** (tt; scratch copies of the tree for 1 and 2, then the commit):
1. Weight 0.51 (four 10 kohm units in series a side, 20 kohm of sensing against 21 kohm): burst
   0.038 dB at -10 dBm, 0.149 dB at -4.4 dBm, CG gate steps 3.3 and 12.5 mV; P1dB settled -1.47 dBm,
   first ns -2.41 dBm, gap 0.94 dB. Both aims met at tt, the gap by 0.06 dB: not kept, as the corners
   would decide it by a few hundredths.
2. Weight 0 (the sensing resistors removed; vx is the divider alone): burst 0.014 dB at -10 dBm,
   0.058 dB at -4.4 dBm, CG gates still (3 uV); P1dB settled -3.14 dBm, first ns -2.40 dBm, gap
   -0.74 dB; IIP3 +5.88 dBm. **Kept** (commit 52d9314).

**Fix and its cost.** The loop now senses only its replica, which carries no signal. The first-ns
P1dB does not change (-2.40 dBm); a continuous tone no longer gets the loop's help, so the settled
P1dB falls from +1.76 to -3.14 dBm, 0.74 dB below the first ns. The drop below the first ns comes
from a slower mechanism that is not the gate bias (the gates stay put; at -4.4 dBm the gain falls
0.06 dB within about 10 ns). A probe run (scratch deck on a copy of this circuit, -4.4 dBm, tt and
fast, not committed) places most of it before the amplifier: from 3 to 12 ns the channel's gain
falls 0.08 dB at tt and the gain to the line's far end 0.06 dB, while the input common mode recovers
1.2 mV and the line's common mode falls 0.7 mV (fast: 0.07 and 0.05 dB), the CG gates and the
amplifier's tail still. So a node of the input stage's own bias settles over a few ns (candidates:
the ibp net through the current sources' drain capacitance, or the current sources at their 0.18 V
of headroom under the tone); not traced further, and ttd_input is outside this work. A source off the stated level now sees the plain stage's
common-mode conductance: 0.5 mA a side at +-50 mV (0.1 mA before), the CG at 1.48 / 2.51 mA
(input_blk at tt). Checks on commit 52d9314 (`signoff sim signoff/ttd.toml inbias input_blk startup
--corner tt,slow,fast`, `ac --corner tt`, `mc --corner tt --samples 30`):

| figure | before (README, run of 86ff4b7) | after, tt | slow | fast |
|---|---|---|---|---|
| input_loop_phase_margin (>= 50 deg) | 78.6 / 83.7 / 74.5 | 65.7 | 72.0 | 61.4 |
| input_startup (<= 50 mV) | 0.21 / 0.38 / 0.013 | 0.21 | 0.38 | 0.013 |
| startup (<= 50 mV) | 3.05 / 2.95 / 3.09 | 3.05 | 2.95 | 3.09 |
| source current at the level (mA) | | -0.0024 | -0.0009 | -0.0047 |
| source current at -50 / +50 mV (mA) | -0.110 / +0.103 at tt | -0.51 / +0.54 | -0.54 / +0.58 | -0.47 / +0.50 |
| S11 of the input block at -50 / +50 mV (dB) | -15.05 / -14.84 at tt | -14.45 / -14.05 | -15.13 / -12.31 | -13.06 / -14.95 |
| channel S11, flatness (ac, tt) | -14.7 dB, 1.73 % | -14.76 dB, 1.73 % | | |
| mismatch sigma (mc, 30 samples, <= 1 ps) | 0.42 ps | 0.50 ps | | |

The loop crossing rose from about 10 to 18 MHz (the input path no longer subtracts from the loop
gain), hence the lower margin. The mismatch row moved from 0.42 to 0.50 ps, likely because the loop's
own offset now moves the CG current with no input sensing to pull it back (not split by device).

### Figures of the kept circuit
`make receive-path` on commit be688bd (the circuit of 52d9314; `docs/receive-path.md`, rewritten by
`scripts/receive_path.py --table-only` from the same run folders after the generator's reading
moved from signoff's printout to the folders' logs, which had read no mismatch range). Drawn core
extracted, other blocks schematic; tt / slow / fast:
- P1dB at 1 GHz, coarse 0: settled -3.14 / -4.63 / -1.68 dBm, first ns -2.40 / -4.05 / -0.77 dBm
  (gap -0.74 / -0.58 / -0.91 dB); over 1 and 2 GHz and coarse 0 and 4 the gap stays within -0.58 to
  -0.97 dB. Small-signal Sdd21 -11.67 / -8.79 / -14.92 dB.
- Burst at -10 dBm: 0.014 / 0.016 / 0.012 dB (row burst_gain_dev at tt: 0.1 dB); at the settled
  P1dB less 6 dB (-9.1 dBm, tt) 0.017 dB.
- IIP3 (from -20 dBm a tone): +5.88 / +4.56 / +7.24 dBm, slope 2.98 / 2.99 / 2.99. The architecture's
  aim of +5 dBm is missed at slow (not a row; the IIP3 at tt did not move with the fix, +5.83 before).
- Rejection, coarse 0 at 0.1 / 1 / 2.5 GHz, tt: common mode -86.9 / -64.6 / -50.9 dB, supply -66.2 /
  -52.7 / -42.5 dB, PSRR 48.8 / 35.0 / 23.6 dB; coarse 4 reads worse for common mode at 1 and 2.5 GHz
  (-50.7, -42.8 dB). Worst of 30 mismatch samples at tt over both codes and the three frequencies:
  common mode -42.2 dB, supply -38.3 dB, PSRR 19.1 dB.
- Code switching: c1 glitch 5.23 / 25.46 / 1.96 mV, settling to 0.1 mV 10.4 / 13.4 / 8.3 ns; f3
  0.38 / 0.31 / 0.38 mV, 0.8 / 0.9 / 0.7 ns. The slow corner's glitch is five times tt's: not traced.

### Bench failures
- **The burst deck's first level ran at the second level's power.** `if $lv = a` in a control
  block compares vectors named a, not strings; the else branch ran both times. Seen from the DFT of
  the source (0.539 V, not the 0.283 V of -10 dBm). Fix: one level a run (`--at pdbm=X` for others).
- **The rejection deck printed empty figures.** `set fk = 0p1` reads a number (0 with the pico
  suffix), so labels collapsed; a one-point `ac` makes scalars (no `[0]`); a `let` vector vanishes
  when the next analysis makes a new plot. Fix: labels starting with a letter, values kept in string
  variables.
- **The IIP3 read at -14 and -8 dBm failed its slope check (2.70 dB/dB).** At -8 dBm the old loop's
  re-centring already expanded the gain. Fix: levels -20 and -14 dBm (slope 2.96).
- **The burst reading's settled check (0.01 dB between the last two 10 ns windows) passed a 200 ns
  loop in the tests.** Fix: 0.002 dB. A loop near 1 us with a step under 0.1 dB still passes it
  (stated in meas/burst.py).

### Not done
- The faster loop and the source-EMF sensing were not built (above). The README's "Input level"
  paragraph and the architecture table still describe the 0.9 mixing.
- No planted fault for the burst row; no whole `signoff run`. The row at -10 dBm would pass the old
  circuit as well (0.094 dB against 0.1): it guards the level it names, not the loop at stronger
  tones; the burst at the settled P1dB less 6 dB (0.349 dB before the fix, 0.017 dB after) would.
- Row check on commit 2a84da1 (`signoff sim signoff/ttd.toml burst --corner tt`): burst_gain_dev met,
  0.0138 dB.

## Receive path: noise and stability

Work of the third design review's L10, Q1 and Q2 on the far end and the amplifier (`ttd_amp`, the
far end of `ttd_channel`, the vcmr replica string of `ttd_bias`). Every figure below: drawn core
extracted, every other block schematic, `signoff sim signoff/ttd.toml BENCH --corner C`.

### Stability row (commit c249bd5)
`benches/rows/stab.sp`: the single-ended four-port S-parameters (ports inp inn outp outn, 50 ohm
each, outputs AC-coupled through 1 uF) at codes (coarse, fine, gain step) (0, 0, 0), (2, 8, 1) and
(4, 15, 3), 10 MHz to 40 GHz, 40 points a decade. `meas/stab.py` builds the differential and the
common-mode two-port (scikit-rf `se2gmm`) and prints the smallest Edwards-Sinsky mu of each and
their minimum, `stab.mu_min`, which the project row `stability_mu` holds at 1 or more at tt, slow
and fast. Tests: a matched pad (mu = 1 / a^2), a series resistor (1) and a series -25 ohm (1/3), a
unilateral amplifier in both port orders (1 / |S22|), a four-port whose modes differ (25 and 4:
a swap of the modes fails), the worst pick in both orders, short or sparse sweeps, a missing port
and a NaN.
- As it was (c249bd5): mu_dd 2.482 / 2.297 / 2.662 and mu_cc 1.341 / 1.393 / 1.359 at tt / slow /
  fast, as the review had it (2.30 differential, 1.34 common mode). The differential minimum sits at
  40 GHz, the common-mode one at 10 MHz, both at the sweep's ends.
- Below the sweep (a scratch copy of the tt deck, 10 kHz to 10 MHz, not a bench): mu_cc falls to
  1.022 at 10 kHz, the same at all three codes; Scc11 0.79 and Scc22 0.98 with |Scc21| near 2e-6,
  i.e. a reflecting, nearly passive common mode, not gain. The row keeps the 10 MHz floor.

### Noise: what moved, and the far end as committed (commit 4603d5d)
The output noise at 1 GHz is now split by block in the noise bench (`benches/design/noise.sp`
writes one-point `.noise` summaries as raw files, `meas/noise.py` groups every device's own output
density by its instance and fails on a device it cannot place or on parts that miss the whole by
more than 0.5 %). The split of the channel as it was (pair 44.8 %, R_S 35.6 %) is the review's; the
bench's own split was not run on it.
- The series R_S (82 ohm) is gone: its noise reached the gate in full (the coupling MIM and gate
  close the loop through the line's 21 ohm). Alone that gives 21.33 dB at tt (from 23.65), but the
  low-pass it made with the gate went with it: edge error 4.53 % at tt, flatness 2.93 %, delay 30 ps
  shorter.
- The low-pass is now a MIM from each segment's drain node to vss (0.85 pF a side, shared as the
  segment widths): a real pole against the cascode's 1/gm, after the gain, so noiseless.
- R_T 38 ohm (42 before): the cascode pole is lowest at slow, where coarse 0 fine 15's delay then
  falls across the band; a lower far end holds it.
- Pair current 1.2 x (5.6 mA a side, replica 28 units): 0.46 dB at tt (21.36 to 20.90 dB in the
  variant with R_T 42). Width 1.25 x or 0.8 x at the same current moved the NF by -0.03 / +0.11 dB:
  the pair sat at gm/Id 14 (main segment 57.8 mS at 4.05 mA, Vgs - Vth 0.12 V, op at the old
  current), so more width buys little and more current is the lever.
- Gate bias 40 kohm (100 before): 40.8 / 43.6 / 37.1 kohm at tt / slow / fast (op of a lone unit,
  scratch deck on the kit's corners); tau 0.15 us at tt and about 0.17 us at slow against the gate
  node's 3.7 pF (its MIM corners estimated), coupling corner 1.3 MHz at tt, about 1.55 MHz at fast.

Figures of the committed far end: the whole list at the end of this section (commit b51bc96).

### Three recorded attempts on the 21 dB aim (what, figure, why it missed)
1. **No R_S, cascode-node pole alone, R_T 42 or 45 ohm** (working copies of c249bd5, tt unless
   said). R_T 45 and 0.45 pF: 20.61 dB, flatness 2.51 % at tt, but 4.53 % at slow and edge error
   3.47 % at fast. R_T 42 and 0.55 pF (current 1.2 x): about 20.9 dB (20.90 with 0.45 pF); edge error
   3.32 % at fast (limit 3). R_T 40 and 0.68 pF: flatness 3.91 % at slow, edge 2.91 % at fast. 0.78 pF: edge 2.39 % at fast but flatness 5.42 % at slow; 1.0 pF: 1.78 % and 7.33 %. Why:
   the pole is gm of the cascode over a MIM; both move the same way over the corners (low at slow,
   high at fast), so one size cannot hold slow's coarse 0 fine 15 flatness and fast's edge at once.
   R_T 50 ohm (0.45 pF): 20.26 dB, but coarse 0 fine 15's flatness is 4.07 % already at tt.
2. **R_S kept, bypassed by a coil (ttd_coil between the line and the coupling MIM)**: its noise is
   shorted at 1 GHz and it damps above. 2 nH: 20.82 dB, edge within 2.2 % at every corner, but the
   coil resonates with the gate's 0.39 pF near 5.6 GHz and the delay rises in band: flatness 10.8 /
   8.1 / 14.5 % (tt / slow / fast). 0.6 nH with a 0.7 pF pole: 20.88 dB, flatness 4.79 % at slow and
   edge 3.94 % at fast.
3. **The shaper's shunt MIM (192 fF) taken out**, the gate's capacitance in its place (0.55 pF
   pole, R_T 42): flatness 2.13 % at slow, but 4.48 % and edge 4.58 % at fast.
Committed: no R_S, R_T 38 ohm, 0.85 pF pole, 1.2 x current: 21.27 dB at tt (b51bc96), 0.27 dB over
the aim.
A step-up transformer (the 19 dB stretch) was estimated and not built: its magnetizing inductance
would have to exceed about 150 nH for a 50 MHz corner at the far end's 46 ohm differential level,
where an on-chip winding of a few nH cuts in near 2.5 GHz. The NF is on `signoff/pending` with no
row. The levers left: current (a further 1.2 x costs about 1 mA for about 0.2 dB), a pole whose
corner moves against the line's tilt (a poly resistor in series with the cascode source, whose
noise the cascode hides), or a noise-cancelling stage.

### Failures met, with cause and fix
- **A scratch ngspice run of a signoff deck stopped at "Dsub is negative" (BSIM4 fatal).** Cause:
  signoff runs ngspice with the kit's compatibility mode (the log's "Compatibility modes selected:
  hs a"); a bare `ngspice -b run.sp` has none. Fix: a `.spiceinit` with `set ngbehavior=hsa` in the
  scratch folder.
- **The noise split put a coil's resistor in no block.** Cause: the first reading of a device name
  dropped its last level as a kit model name, true for MOS and poly (`xt.xa.xmpm.msky130...`) but
  not for a plain R inside ttd_coil (`xt.xltn.r1`). Fix: the device's own name is always the last
  level and is dropped; the block comes from the instances above it (tests hold both kinds).
- **Noise test's expected share off by 1 %.** Cause: the test's hand sum of its units (written as
  101) was 100. Fix: the test checks the sum first.
- **An edit of ttd_amp's wire loads (the coil's leads) was made while the first verification run
  read the netlists.** Fix: put back at once (a few fF of margin kept instead); that run's netlist
  (its cells.spice) holds the old loads, and the committed circuit was compared line by line,
  comments aside, with the one every run below used.

- **The tail came near triode once the pair's current rose.** Cause: the gates' DC level comes
  from a 50 uA replica at 12.5 uA/um, and at 5.6 mA a side the pair needs more Vgs, so the tail
  node fell: Vds - Vdsat 44 / 82 / 11 mV at tt / slow / fast (4603d5d, op). The loop rows still
  passed. Fix: the replica's series resistor 6 to 7.5 kohm (b51bc96): 98 / 137 / 64 mV.

### What was run, and what was not
Run on the circuit of b51bc96 (4603d5d with the tail's bias below; `signoff sim signoff/ttd.toml
BENCH --corner C`, from the working copy of that commit):
- noise, tt / slow / fast: NF at 1 GHz 21.27 / 18.25 / 24.22 dB at coarse 0 and 21.25 / 18.23 /
  24.19 dB at coarse 4 (23.65 / 23.63 dB at tt before); worst over 0.5 to 2.5 GHz 21.68 / 18.76 /
  24.45 dB. Output noise at coarse 0, tt: pair 65.9 %, far-end network 14.8 %, loads 9.8 %, line
  3.2 %, near R_T 3.2 %, input stage 1.2 %, cascodes, tail and code drivers 0.9 %, source 0.77 %,
  bias 0.08 %, CMFB 0.03 %; slow: pair 63.1, far 17.0, loads 8.2 %; fast: pair 67.7, far 12.6,
  loads 12.3 %. Coarse 4 within 0.4 points of coarse 0 in every block.
- stab: mu_dd 2.558 / 2.356 / 2.750, mu_cc 1.213 / 1.193 / 1.250 (row stability_mu met; the
  common-mode floor at 10 MHz fell from 1.34 with the pair's current).
- ac: coarse span 43.95 / 47.62 / 40.43 ps; flatness 2.32 / 4.36 / 3.03 % (1.73 / 1.90 / 1.80 before;
  worst code coarse 0 fine 15 at slow, coarse 4 fine 0 at fast); Sdd11 -14.72 / -14.10 / -14.22 dB;
  gain spread 0.06 / 0.10 / 0.05 dB; Sdd21 at 1 GHz -11.13 / -8.42 / -14.30 dB (-11.7 / -8.8 /
  -15.0 before); Sdd22 -19.4 / -17.1 / -20.0 dB. Stretch flatness to 3 GHz 3.34 / 5.89 / 4.28 %:
  **missed at slow** (3.41 % before; a stretch row gates nothing). Fine span, steps and
  monotonicity as at 4603d5d (8.41 / 9.76 / 6.77 ps; steps 0.12 to 0.78 ps).
- edge: span 44.18 / 47.49 / 41.42 ps, edge against AC 0.52 / 0.27 / 2.47 % (0.64 / 0.65 / 0.03 %
  before: fast is the thin one now). Project rows at fast 1.71 V: edge against AC 2.01 %, flatness
  2.47 %.
- idd (tt): 16.26 mA at every gain step (14.2 before: the 15 mA goal is missed by 1.26 mA; the
  locked 18 mA is met).
- cmfb: phase margin 86.3 / 85.2 / 87.4 deg. startup: output CM error 3.28 / 3.01 / 3.44 mV, input
  loop 0.21 / 0.38 / 0.013 mV; output CM 1.476 / 1.353 / 1.603 V.
- model (tt): agreement 1.32 % (0.665 % before; the model's two equal amplifier poles now stand
  for the cascode-node pole). mc (tt, 30 samples): sigma 0.429 ps (0.42 before).
- rterm (R_T as built): 38.6 / 39.7 / 35.7 ohm.
- Operating points (scratch op of the noise deck): tail Vds - Vdsat 98 / 137 / 64 mV; pair main
  segment Vds 0.59 / 0.44 / 0.76 V against Vdsat 0.13 / 0.10 / 0.15 V.

Not run: a whole `signoff run` (so neither the planted faults nor the logic and flow rows), the
crossings (`make crossings`: the flatness misses listed in `signoff/pending` were not rerun, and
the far end moved them), the model bench at slow and fast, `make mc-long`, the amp_blk design
bench at slow and fast (at tt, b51bc96: gain steps 0.49 / 1.66 / 2.70 / 3.62 dB at 1 GHz, Sdd22
-19.6 dB, 11.57 mA), the input_blk design bench, the estimator `benches/estimators/edge_est.py` (its deck takes the new
ports, but its model of the far end still holds R_S and is stale), the sparam design bench and the
datasheet. A wake-up transient was not run (no power-down pin on this branch): the gate bias's
time constant is R from an operating point times an estimated capacitance.

## Receive path: the far end at the crossings

Work on the flatness and edge misses that the quieter far end (section above) left at the
crossings. Aim: gd_flatness <= 5 % and edge_vs_ac <= 3 % at every crossing at its nominal supply.
**Not met: no change to `ttd_amp` or `ttd_shaper` is committed.** Each attempt below moved a miss
from one crossing to another; the circuit stays as at commit 99c819a.

Every figure: `signoff sim build/crossings/ttd.toml BENCH --corner C [--at temp=85] -j 1 --out DIR`
(the scratch configuration that `scripts/crossings.py` writes), on working copies of commit 99c819a
with only the cascode-node capacitors of `ttd_amp` changed as described; drawn core extracted, every
other block schematic. gd_flatness is the row at the crossing's nominal supply (the same runs also
print the fast 1.71 V project row at each crossing, 0 to 1.2 points higher; not the aim here).

### Where it stood (99c819a, rerun here)
tt at 85 C: flatness 6.05 %, worst code coarse 0 fine 15, delay **falling** (-6.1 % at 2.5 GHz
against 1 GHz). fast, res and cap high: 6.51 %, coarse 0 fine 15, falling (-6.5 %). slow, res and
cap low: flatness 4.57 % (met), worst coarse 4 fine 4, delay **rising** (coarse 4 fine 0 +4.6 % at
2.5 GHz); edge against AC **4.17 %** (edge span 42.49 ps against 40.79 ps at 1 GHz). So the two
flatness misses want the cascode-node pole higher, and slow with res and cap low wants it lower.

### Why the series poly resistor was not built
The brief's lever, a res_high_po in series with each cascode source (pole (1/gm + R) C, R dominant),
moves the pole the wrong way at both res and cap crossings. The kit's corner files: res_high_po
sheet +12.5 % at res high, -12.5 % at res low (tc1 +0.51e-3 /K on top), MIM 2.231 / 1.778 fF/um2
at cap high / low against 2.00 (+-11 %). At fast with res and cap high, RC rises by about 25 % and
the pole falls, where the delay already falls; at slow with res and cap low it rises, where the
delay already rises and the edge reads too much of the band. The MIM of the present pole already
does this by its +-11 %; the attempts below take that out first.

### Attempts (figures in %; "-" = not run)

| attempt | tt 85 C flat | fast rc high flat | slow rc low flat | slow rc low edge | fast edge |
|---|---|---|---|---|---|
| 0. as it stood: MIM 0.85 pF a side | 6.05 | 6.51 | 4.57 | 4.17 | 2.47 (b51bc96, section above) |
| 1. MOS capacitor, same C at tt | 5.67 | 5.52 | 4.66 | 4.26 | - |
| 2. MOS capacitor, 0.8 x | 4.41 | 4.29 | 5.42 | 5.05 | 2.81 |
| 3. MOS 0.38 x with a triode lvt NMOS in series | 3.74 | - | 6.06 | 6.35 | - |
| 4. MOS capacitor, 0.86 x | 4.77 | 4.64 | 5.21 | 4.81 | - |
| 5. MOS capacitor, 0.9 x | 5.02 | 4.89 | 5.05 | 4.64 | - |

1. **MOS capacitor in place of the MIM** (nfet_01v8, gate on the drain node, source, drain and body
   on vss; L 0.5, main W 174, A 10.2, B 20.5 um, so the segments keep 85 / 5 / 10 %). Why: its
   capacitance does not follow the MIM corner. A scratch deck (kit's lib, ac at 1 GHz, W 20 L 0.5)
   read 8.31 fF/um2 at 1.2 V tt, 8.24 at ss -40 C, 8.44 at ff 85 C, and 8.06 at 0.95 V (the drain
   node sits near 1.2 V at tt, lower at slow). Result: fast rc high -1.0 point, tt 85 C -0.4, but
   slow rc low's flatness 4.66 % (4.57) and edge 4.26 % (4.17). Not kept: the edge miss grew.
2. **The same, 0.8 x** (pole higher everywhere): both flatness misses met, with 0.6 and 0.7 points
   of margin, and fast's edge still met (2.81 %, fast 1.71 V 2.39 %); but slow rc low's flatness
   missed (5.42 %, rising) and its edge grew to 5.05 %. Not kept: it moves the flatness miss.
3. **A triode lvt NMOS (gate on vdd, W 35.5 main) between the MOS capacitor and vss**, the
   capacitor 0.38 x. Why: a triode device's resistance falls when cold and rises when hot, so the
   capacitor would count more at slow rc low and less at tt 85 C, the direction each wants (small
   signal: the low-frequency delay stays C/gm, the tilt grows with (1 + k)^3 - k^3, k = R gm). The
   capacitor was sized from that small-signal rule with 1/gm taken as 30 ohm, and came out far too
   small: the pole rose everywhere (coarse 0 delay 107 against 116 ps at slow rc low), tt 85 C
   fell to 3.74 % but slow rc low reached 6.06 % and 6.35 % edge; the spread between the two
   crossings grew (2.3 points against 1.0 in attempt 2). Not kept, and not re-sized for lack of time.
4. **MOS 0.86 x**: tt 85 C 4.77 %, fast rc high 4.64 %, but slow rc low 5.21 % and edge 4.81 %.
5. **MOS 0.9 x** (main W 157, A 9.2, B 18.4 um): the line between attempts 2 and 4 put tt 85 C and
   slow rc low equal near 5.05 %; the runs read 5.02 % and 5.05 %, both just missed (fast rc high
   4.89 %, met; slow rc low's edge 4.64 %).

### What the attempts show
- The size of the pole capacitor trades tt at 85 C and fast with res and cap high (both falling)
  against slow with res and cap low (rising); between attempts 2 and 4 no size meets all three,
  and the best balance (attempt 5) sits just above 5 %: the worst flatness over the three would
  fall from 6.51 % to 5.05 %, but slow rc low, met today, would be missed.
- slow with res and cap low's edge row is missed at every size tried (4.17 to 6.35 %), lowest at
  the present MIM, and it grows as the pole there rises (every attempt put that crossing's pole
  higher than the present one: its coarse 0 delay at 1 GHz fell from 116.35 ps to 115.9 ps in
  attempt 1 and below). What the edge reads is coarse 4's delay against coarse 0's above the band:
  at that crossing, as it stood, the span rises from 40.8 ps at 1 GHz to about 44.5 ps at 2.5 GHz
  (coarse 4 fine 0 +4.6 %, coarse 0 fine 0 +2.9 %). A lower pole there might hold the edge (not
  shown: no attempt lowered it), but would deepen the falling delay at tt 85 C and fast rc high, so it needs a lever that acts on that
  crossing alone (the line's end or the terminations, res low), not the pole's size.
- Levers not tried: a termination that follows neither the res corner nor temperature (the
  crossings section above names it), the shaper's shunt arm as a PMOS capacitor to vdd (the line's
  DC level is near 30 mV, so an NMOS one would be in depletion), a cascode biased nearer velocity
  saturation (gm less dependent on temperature), and attempt 3 re-sized to the present delay.

### Failures met, with cause and fix
- **Four signoff runs at once at first** (two `signoff sim` commands, each running its bench's two
  decks in parallel). Cause: each ac or edge bench at a crossing also runs the fast 1.71 V project
  row's deck, and signoff runs them at once by default. Fix: `-j 1` on every later command.

### What was run, and what was not
Run: ac at tt 85 C, fast rc high and slow rc low, and edge at slow rc low, for the start and the
attempts as the table shows; edge at fast (`signoff/ttd.toml`) for attempt 2. Not run on any
attempt: ac, edge and the project rows at tt, slow and fast, the other crossings (slow 1.89 V, fast
1.71 V, tt -40 C, mixed), stab, noise, idd, cmfb and startup; the MOS capacitor's noise and its
effect on the NF were not measured. Nothing of these attempts is in the committed circuit.

## Receive path: merging the three branches

The common-mode amplifier with power-down, the large-signal benches with the input loop, and the
quieter far end were built apart and merged here; the whole run of the merge
(`signoff run signoff/ttd.toml` of commit 6d88f79, then of 6357f0e inside `.ci/run` on a clean
clone) met every row but the stability row in the first, which could not run (below). Failures met while merging, each with its cause and fix:
- **vx floated in power-down.** Cause: the power-down work opened ttd_inbias's reference divider at
  both ends and counted on the input sense resistors to hold vx; the input-loop work removed those
  resistors. Fix: an NMOS clamp from vx to vss gated by pd (no current in either state).
- **The power-down fault's patch no longer applied.** Cause: its context held the sense resistors.
  Fix: the patch made again on the merged block; it now reads 58.5 uA at tt (the divider's upper
  string into the clamped vx) against 0.05 uA without it.
- **ttd_amp's tail node held only by leakage in power-down** (the power-down work's finding in a block
  it did not own). Fix: ttd_amp gets pd and a clamp on its tail node.
- **The stab bench failed in the whole run** ("Too few parameters for subcircuit ttd_channel"): it was
  written before the channel had pd. Fix: pd held low in the deck. The crossings run of that moment
  (and its noise and amp_blk columns) failed for the same kind of reason and was run again.
- **amp_blk printed nodes of the old CM amplifier** (xc.s1, xc.s2); **the noise split had no block for
  the amplifier's new clamp** (meas.noise fails on a device it cannot place, as it should). Fixed.
- **The common-mode mu fell from 1.21 to 1.05 at tt with the merge** (stab bench): its minimum sits
  at 10 MHz, where the new CM amplifier's loop, with several times the old one's gain, holds the
  output common mode: Scc22 near 0.95 with Scc21 near zero, a reflecting, passive port (mu of a
  unilateral two-port is 1 / |S22|). Not an oscillation risk; the row holds at every corner and
  crossing (1.03 to 1.07).

Not run on the merged circuit: `make mc-long` (its record, docs/mc-long.md, is of commit 4e77994),
the model records (`make model-temp`, `model-tile`, `model-squint`: their records name older
commits), `make touchstone`.
- **The logic bench read 26 failures in a clean clone under `/tmp/tmp.X`** (mktemp's folder name has
  capitals; the clones under /work had none and passed). Cause: ngspice lowercases the `.model` line,
  sim_args included, so the bridge was handed a path that does not exist ("Unable to open input
  file"), drove nothing, and the RTL-driven model stayed at code 0. Fix (benches/rows/logic.py): the
  deck names the compiled design by its bare, lowercase file name and ngspice runs in that folder;
  the bench then reads 0 failures in such a clone.
- **Nodes added by this work had no estimated wire load** (the CM amplifier's inner nodes, pdb and the
  bias mirror gates), found on reading the change again. Fix: 3 to 20 fF each; cm_phase_margin
  reads 71.0 / 67.0 / 74.5 deg after it (cmfb bench, tt / slow / fast), pd_current_fast 3.94 uA.

## Operating range: five corners, the terminations' servo, the pole

Work of the fourth review's L15 and P1, P2, P5, P6. The locked files now carry five corners: tt,
slow, fast, fast_rchigh (ff, 1.71 V, 85 C, res and cap high) and slow_rclow (ss, 1.71 V, -40 C, res
and cap low). Every figure below: drawn core extracted, every other block schematic, from
`signoff sim signoff/ttd.toml BENCH --corner C` on working copies, or from the whole runs named.
Where it started (the review's runs of commit 3c4e4b4, not rerun here): flatness 7.68 % at
fast_rchigh, edge against AC 4.17 % at slow_rclow, 6.05 % flatness at tt 85 C.

### The terminations' servo (ttd_rtref)
- A new pin rref for an external 2.10 kohm (1 %) to ground; the benches hold it fixed, as they
  hold the 50 uA reference. ttd_rtref sources 50 uA into it (105 mV) and 10 x that into a replica
  of two termination units (210 ohm); a two-stage error amplifier (PMOS pair, inputs at 105 mV)
  drives vrt, the gate of every triode device of both R_T, until the replica equals R_ext / 10.
- Each R_T is now ten units a side, half of the conductance res_high_po and half a servoed lvt
  triode NMOS (L 0.15): the servo needs range both ways (P1). vrt sits at 1.07 to 1.27 V over the
  five corners (rterm bench), so it is not at a rail anywhere: at fast_rchigh, where the poly is
  17 % high and the triode weakest, it rises to 1.27 V of the 1.71 V supply.
- Why half and half: an lvt triode device's conductance at a gate of 1.0 to 1.2 V hardly moves with
  the transistor corner and temperature (a scratch sweep, W 10 L 0.15 at 50 mV: 5.69 / 5.72 / 5.82
  mS at tt / slow / fast with the gate at 1.0 V), so a small gate range makes up the poly's
  -17 % / +17 % (poly unit 707 / 997 ohm against 850 at tt at slow_rclow / fast_rchigh).
- Near R_T 1.025 x the replica's unit (43.4 ohm at tt), far R_T 0.95 x (38.7 ohm): the far end keeps
  its old tt value; the near end went up 2.5 % for the noise figure (below).
- Built R_T (row rterm_error, bench rterm: small signal from the channel's operating point, with the
  kit's NMOS series resistances; gds alone would read about 6 % low): within 1.75 % of the design
  values at the five corners (0.32 / 1.41 / 1.75 / 1.07 / 0.72 %, whole run of 9fd98f9) and within
  1.74 % at every crossing (docs/crossings.md).
- Rows of the loop: rt_phase_margin (rtref bench: Tian probe at the amplifier's output, loaded by
  the replica gate and a real ttd_input's and ttd_amp's terminations), rt_startup (startup bench,
  replica against V_ext after a cold ramp). Power-down: ttd_bias pulls ibr to vdd and clamps hold
  vrt, o1 and the tail at vss; pd_current is unchanged (0.051 uA at tt).

- Headroom of the servo's saturated devices, |Vds| - |Vdsat| (rtref bench at the five corners,
  commit after 9928cf8, the same circuit): 0.15 V or more everywhere; the least are the amplifier's
  tail at slow and slow_rclow (0.153 V) and the second stage's source at fast_rchigh (0.153 V, where
  vrt is highest, 1.27 V); the pair 0.39 V or more, the mirrors 0.33 V or more.

### Failures met, with cause and fix
1. **The mismatch row read 1.18 ps with the first servo** (limit 1; 0.41 before), mc bench at tt,
   30 samples. Cause: each channel's servo sets both its R_T, and +2 % on both R_T moves coarse 4
   fine 15 by 0.64 ps (a scratch copy of the mc deck with R_ext raised 2 %). The first replica (one
   unit: res_high_po w 1.41 l 2.44 and a W 1.67 triode finger) and error amplifier (pair W 60 L 2,
   mirror W 8 L 2) moved R_T by 1.8 % (sigma, 30 samples of a scratch deck of the servo with copies
   of both terminations). The kit's poly head mismatch (6.3 % / sqrt(w) of a head that is a quarter
   of a narrow unit) and the amplifier's mirror made most of it (scratch runs with each part made
   four times larger: the amplifier 1.8 -> 1.45 %, the mirror 1.8 -> 1.78 %; a lone W 3.34 triode
   device varies 1.5 % and two narrow poly units 1.2 %, one sigma). Fix: a replica of two units with
   its poly drawn w 5.73 l 13.5 (the same 840 ohm), the pair W 120 L 4, the mirror W 16 L 8, the
   current mirror L 4: R_T sigma 0.85 %, the mismatch row 0.646 ps. The replica's L 0.15 triode
   device stays as it is so that it tracks the terminations; it now sets most of what is left.
2. **The loop's phase margin fell to 28 deg at slow_rclow** with a long second stage (lvt W 32 L 8,
   matched to the long mirror): its 2 pF on the first stage's output put the second pole near the
   crossover. Fix: second stage W 16 L 2 (it leaves 0.2 to 0.3 % of systematic error), Miller
   capacitor 1.5 pF (1 pF after the next failure).
3. **The wake-up grew to 0.86 us at tt** (limit 1 us; 0.47 before) with a 2 pF reservoir on vrt and
   a 1.5 pF Miller capacitor: the servo settled in about 0.5 us. Fix: reservoir 0.5 pF (each
   termination keeps its own 0.5 pF at its gates) and Miller 1 pF: crossover 1.5 to 4.3 MHz, phase
   margin 57 to 74 deg, wake-up 0.62 to 0.76 us at the five corners.
4. **The NF at tt rose to 21.31 dB** with the servoed terminations at 1 x the unit (21.18 before;
   the issue allows no rise): the gain at 1 GHz fell 0.13 dB. Two levers, noise and ac benches at
   tt: far R_T 0.975 x: 21.18 dB but flatness 3.24 % at tt, 4.12 % at fast_rchigh; near R_T 1.05 x:
   21.04 dB, flatness 3.13 / 4.00 %. Kept: near R_T 1.025 x, 21.17 dB.
5. **The MOS capacitor's comment claimed a level it does not have** (found on reading the change
   again, after the whole runs). It said the drain node sits near 1.1 to 1.2 V, in strong inversion,
   and that the capacitance hardly moves over the corners (8.2 to 8.4 fF/um2, a scratch run at
   1.2 V of an earlier session). The channel's operating point puts the node at 0.88 / 0.72 / 1.04
   / 0.86 / 0.72 V at tt / slow / fast / fast_rchigh / slow_rclow (a scratch op of the channel,
   coarse 0), and the main segment's capacitor there reads 756 / 682 / 781 / 753 / 685 fF (ac at
   1 GHz of the device at each level): 10 % low at the two cold ss corners, near its threshold.
   Cause: the claim was carried from the earlier attempts' notes without a run at the node's level.
   So the MOS capacitor takes out the cap-high error at fast_rchigh (-0.4 % against the MIM's
   +11 %) but not the low one at slow_rclow (-9 % against -11 %); that is why its edge row moved
   little. Fix: the comment and these notes now give the run's figures; the rows' figures are from
   runs of this circuit and stand. Not tried: a capacitor whose level does not fall cold (a PMOS
   capacitor to vdd, or the MOS capacitor's source and drain on a lower node), the next lever for
   the edge aim at slow_rclow.
6. **meas.noise failed on the MOS capacitors** ("fits no block"), as it should on a device it
   cannot place. Fix: they count with the amplifier's cascodes and tail.
7. **The review's substitution is not reproduced at tt 85 C.** With both R_T ideal at their tt
   values it read 1.90 % there (review L15); the servoed terminations hold within 0.7 % there
   (crossings) and read 4.18 % with the old MIM pole (a scratch run), 4.45 to 4.73 % with the MOS
   pole. The cause was not found in this work; the substitution was not rerun here.

### The pole re-centred (P1, P6): three recorded attempts
The drain-node pole keeps a true roll-off (no resistor in series with its capacitor, P6). A MOS
capacitor (nfet_01v8 L 0.5, gate on the drain node) has no cap corner: the MIM's cap high lowered
the pole at fast_rchigh, where the delay falls, and its cap low raised it at slow_rclow, where the
edge reads above the band. It helps at fast_rchigh only (see the failure below: at the cold ss
corners its own level lowers it about as much as the MIM's cap low did). Flatness (limit 5, aim 4) and edge against AC
(limit 3, aim 2.5) in %, ac and edge benches at the five corners ("-": not run); attempts 0 to 3
with the first servo and the near R_T at 1 x:

| circuit | flat tt | slow | fast | fast_rchigh | slow_rclow | edge tt | slow | fast | fast_rchigh | slow_rclow |
|---|---|---|---|---|---|---|---|---|---|---|
| 0. servo, MIM pole as it was | 2.28 | 2.75 | 1.46 | 4.20 | 2.12 | 0.60 | 0.19 | 1.91 | 0.91 | **3.04** |
| 1. MOS capacitor, the MIM's value at tt | 1.99 | - | - | 2.93 | 2.18 | 0.69 | - | 1.66 | - | **3.10** |
| 2. MOS capacitor 1.2 x | 3.29 | - | 3.24 | 4.32 | 1.46 | 0.34 | - | 1.31 | 0.91 | 2.53 |
| 3. MOS capacitor 1.1 x (kept) | 2.62 | 1.60 | 2.54 | 3.61 | 1.80 | 0.50 | 0.21 | 1.47 | 0.86 | 2.81 |
| kept, final servo, near 1.025 x | 2.93 | 2.07 | 2.79 | 3.80 | 1.48 | 0.40 | 0.09 | 1.38 | 0.92 | 2.65 |

A lower pole (larger capacitor) lowers the edge error at slow_rclow and raises the falling
flatness elsewhere; by the line through attempts 1 to 3 the flatness aim at fast_rchigh wants 1.15 x
or less and the edge aim at slow_rclow 1.21 x or more, so no size meets both aims. 1.1 x meets both
rows with margin at the five corners and the flatness aim at all five.
**Aims missed** (rows met): edge against AC at slow_rclow, 2.65 % against the 2.5 % aim; flatness at
tt 85 C, 4.73 % at 1.8 V and 4.66 % at 1.71 V (scratch ac run of the kept circuit; the crossings
table has the 1.71 and 1.89 V figures) against the 4 % aim. Both are on `signoff/pending`.

### Amplifier headroom over the five corners (P2)
The amplifier's gm is not held (the terminations meet the rows alone). amp_blk bench, gain step 0
(helper run on the kept far end): output CM 1.474 / 1.352 / 1.601 / 1.333 / 1.438 V at tt / slow /
fast / fast_rchigh / slow_rclow; tail Vds - Vdsat 0.098 / 0.136 / 0.063 / 0.135 / 0.058 V; smallest
cascode Vds - Vdsat 0.396 / 0.475 / 0.310 / 0.224 / 0.558 V. The tail's 58 mV at slow_rclow is the
tightest.

### What was run, and what was not
Run: the whole `signoff run` of both configurations on commit c83aecc (near R_T 1 x; SIGNOFF PASS,
15.8 minutes beside a crossings run) and on the kept circuit, commit 9fd98f9 (SIGNOFF PASS, 16.4
minutes; the README's table); `make crossings` on both (docs/crossings.md is the kept circuit's).
Not run on the kept circuit: `make receive-path` (P1dB, IIP3, rejection), `make mc-long`, the model
records; the design benches amp_blk, p1db, rej, codesw and iip3 ran once at tt on the first servo
(a helper's runs, not recorded beyond the figures above).

## Switching, gain and power-down

Work of the fourth review's L16 to L20 and P3, P4. Figures: drawn core extracted, every other block
schematic, from `signoff sim signoff/ttd.toml BENCH --corner C` on working copies (named "scratch"
where the deck was a scratch copy), or from the whole run named at the end.

### Gain plan (L17)
Every coarse code now runs at gain step 3, the highest (rtl/ttd_ctrl.sv's gain_plan, the logic
bench, every channel bench). One step for every code is right, since the line's loss does not change
with the code: the gain spread over the 80 states with one step is 0.06 to 0.10 dB at the five
corners (row gain_spread, limit 1.5 dB), so the row needs no per-code trim and the highest step
leaves it met. The steps below 3 stay as a downward gain trim of up to about 3 dB. NF at 1 GHz, tt,
coarse 0 (noise bench, scratch decks with the gain pins set): 21.17 dB at step 0, 19.70 dB at step 2,
19.14 dB at step 3. The noise figure now has a row, noise_figure (tt, at most 21 dB, aim 19).

### Code changes without a step (L16, L18, P3, P4)
- **Why the bridges still carry DC.** The line's common mode is set by the input stage's current
  into both terminations (the specification's plan), and about 0.6 mA a side reaches the far R_T
  through every bridge. Blocking it at the far end would take a capacitor in series with the far
  R_T whose reactance stays well under 38.6 ohm at 0.5 GHz: about 80 pF a side (1/(2 pi 0.5 GHz
  80 pF) = 4 ohm), some 40,000 um2 of MIM a side, and the far end would be open below about 50 MHz.
  Not built; the bridges make before they break instead.
- **Make before break.** The old drivers (c -> cn -> cp, minimum inverters) drove the straight and
  crossed gates through 19 kohm each in opposition, so the gates crossed near mid-supply, where
  neither lvt pair conducts well; the crossed pair's driver also waited on the straight gate line.
  Now each gate driver pulls up through the minimum pfet and down through a weak nfet (0.42 / 1.1),
  and the crossed driver takes its input from an inverter of its own (ci). The new pair's gate rises
  with the 19 kohm RC while the old one falls more slowly, so the sum of the two pairs' conductances
  stays near one pair's. Design bench bridge_sw (one section carrying 0.6 mA, schematic): the line's
  drop moved by 7.8 / 29.0 mV at tt / slow with the old drivers, and by 0.8 to 2.5 mV both ways at
  the five corners with the kept ones (largest: fast, -2.49 mV, both pairs on together).
- **Its length.** The weak nfet's length sets how long the old pair stays on. A scratch copy of the
  section with the drivers' sizes as parameters, bridge_sw's deck, largest |excursion| at tt / slow /
  fast in mV: pull-up 1.68 um with L 0.5: 1.65 / 3.20 / -; L 0.7: 1.47 / 2.32 / 2.19; L 0.8: 1.75 /
  1.97 / 2.42; L 1.0: 2.19 / 1.43 / 2.77; L 2.0: 3.55 / 2.96 / -; the minimum pull-up (0.84 um) with
  L 1.0: 1.47 / 2.69 / 2.27; L 1.25: 2.13 / 1.65 / 2.76; L 1.5: 2.60 / 1.52 / 3.12. Kept: the
  minimum pull-up (the drawn inverter's pfet) with L 1.1.
- **Gain bits (L18).** Each cascode gate line of segments A and B now has its own driver from a
  clean node (g0, or g0 through a minimum inverter), with a strong pull-up (pfet W 2) and a weak
  pull-down (nfet 0.42 / 1); the old chain turned the old cascode off before the new one on for a
  rising bit. The new cascode now conducts first; while both conduct the segment's current splits
  between the outputs and the drain node stays put. codesw bench: a gain bit moves the differential
  output by 0.02 mV or less.
- **Rows.** codesw (no tone: twelve toggles, c1 to c4 up and down, g0 and g1 down and up, at step 3,
  one every 80 ns; the step against the value before and a final value read as the mean of the
  window's last 30 ns, which must hold within 0.1 mV) gives code_step (every corner, at most 10 mV,
  aim 5) and code_step_tt (tt, at most 5 mV, the aim); codesettle (a 1 GHz tone, the same toggles
  every 40 ns, delay and gain of each period against the window's own final state, as the wake-up
  is read) gives code_settle (every corner, at most 20 ns, aim 10). P3's reading: the step with no
  tone, the settling with a tone as delay and gain.
- **Planted fault.** tests/faults/bridge_break_before_make.patch puts the old drive back in the
  bridge's netlist and its layout script (the crossed driver from cn, both pull-downs at minimum
  length). codesw at tt with it (the layout rebuilt from the patched script): 8.08 mV; row
  code_step_tt fails. Without it 2.38 mV.

### Failures met, with cause and fix
1. **The codesettle aim of 10 ns is missed** (row met). Three recorded attempts on the bridge drive's
   pull-down length (codesettle at tt, codesw at slow; drawn bridge rebuilt for each, copies of the
   tree): L 1.1: 12 ns, step 2.42 mV at slow; L 0.8: 11 ns, 3.98 mV; L 0.6: 10 ns, 5.57 mV (over the
   step's 5 mV aim). A shorter overlap settles sooner but opens the line at slow; no length meets
   both aims. Kept L 1.1; on `signoff/pending` as code_settle_aim. The gain bits settle in 1 to 3 ns.
2. **The first settle check was wrong by design** (P3): a settling helper that wants the output
   within 0.1 mV of its last 2 ns can never pass with a tone on. The no-tone and tone readings are
   now two benches.
3. **A first fault patch was too close to its row.** With only the pull-downs' length put back
   (the crossed driver still fed from its own inverter ci), codesw at tt read 5.27 mV against
   code_step_tt's 5 mV. The kept patch puts the old drive back whole, the crossed driver fed from
   the straight gate line cn as before (8.08 mV).

### Power-down (L19)
With pd high, nodes that sat where leakage put them (a helper's power-down operating points and
60 us transients of the channel, tt, fast, tt at 1.71 and 1.89 V; voltage at 5 us -> 60 us at tt):
ttd_inbias nb 0.314 -> 0.212 V, sr 1.234 -> 1.310 V, sx about 0, va 0.187 -> 0.102 V (not on the
review's list); ttd_cmfb ts 1.354 -> 1.420 V, x 0.324 V; the amplifier's six segment drain nodes
1.468 -> 1.533 V; ttd_rtref's d1 0.271 -> 0.178 V. Each now has a clamp (W 1, L 0.15) gated by pd
or its inverse, to the rail that keeps every device off: nb, sx, va, x and d1 to vss; sr, ts and the
drain nodes to vdd (sr's follower, ts's pair and the main cascode, whose gate is tied to vdd, would
conduct into a clamp at vss). The amplifier's drain clamps are pfets driven by an inverter of pd in
ttd_amp. The dummy bridges' open nodes (d0o, d0b, d4o, d4b) have no DC path by design, on or off;
the datasheet lists them. With the clamps the tt current settles within 2 % of the power-down
operating point from 2 us (from 26 us without the amplifier's clamps, within 5 % from 40 us), so
the pd rows keep their 4 to 5 us window and the deck now fails unless its 3 to 4 us average agrees
within 2 % or 1 nA. pd_current 0.028 uA at tt, 4.47 uA at fast (0.050 and 3.94 before: the fast
figure rises by the pair's leakage with its drains at vdd). The wake-up is unchanged (0.68 us at
tt). The pins' states in power-down are on the datasheet.

### Comments and the input level (L20)
Figures now in the comments come from runs of this circuit: the amplifier's tail 11.63 mA at tt
(5.82 mA a side; 11.55 to 11.72 mA over the five corners; Vds 0.280 to 0.284 V, 98 mV over Vdsat),
vcmr at vdd - 0.327 V at tt (vdd - 0.274 to 0.379 V over the corners), ttd_cmfb's current per square
and margins (67 to 75 deg), ttd_inbias's reference (the level sits 0.2 to 2.1 mV under vdd x 0.7).
A source held at vdd minus a constant (1.26 V at 1.8 V) sits 27 mV off the level at 1.71 and 1.89 V
and exchanges 0.28 mA a side; a source at a fixed 1.26 V sits 63 mV off and exchanges 0.63 to 0.67
mA a side. The datasheet states both under the pin table.

### What moved with the gain plan at step 3 (whole run of c93eceb against that of 9fd98f9)
- Flatness fell at every corner: 2.38 / 1.52 / 2.33 / 3.15 / 1.66 % (2.93 / 2.07 / 2.79 / 3.80 /
  1.48 %); the stretch row to 3 GHz reads 4.21 % at fast_rchigh (5.06 %).
- **Edge against AC rose: 0.66 / 0.46 / 1.60 / 0.76 / 2.99 %** (0.40 / 0.09 / 1.38 / 0.92 / 2.65 %).
  The row (3 %) is met at slow_rclow with 0.01 % to spare. A helper's runs at tt on the circuit
  before the switching changes moved only by the gain step (0.40 -> 0.66 % at tt), so the step, not
  the new drivers, moved it. The edge is small signal (100 mV differential EMF), so compression is
  not the cause; why the crossed segments' removal changes the edge's 50 % delays against the
  band's was not found. Not fixed; edge_aim on `signoff/pending` carries the figure.
- Mismatch row: 0.73 ps (0.64): the A and B segments now add to the output with their own mismatch
  instead of subtracting it. Limit 1 ps.
- Gain at 1 GHz rose about 3.1 dB (Sdd21 -7.86 dB at tt, coarse 0); NF 19.14 dB at tt. `make
  receive-path` on a1a18c0: P1dB settled -2.01 / -3.15 / -0.89 dBm at tt / slow / fast (-2.85 /
  -4.24 / -1.48 at step 0), IIP3 +6.6 / +5.6 / +7.7 dBm (+6.0 / +4.8 / +7.3): the +5 dBm aim at
  slow is met now, and its pending line is gone. Common mode to differential at 1 GHz, coarse 4,
  tt rose to -46.6 dB (-49.8), with the gain.

### What was run, and what was not
Run: the whole `signoff run signoff/ttd.toml` of c93eceb (every row met; its verdict FAIL only on
the noise post script, which refused the new clamps: fixed in a1a18c0, and the post then read the
run's own noise folder: 19.14 dB); `.ci/run` on a clean clone of c44ebe2 (SIGNOFF PASS on both
configurations, 360 tests, 29.7 minutes, its values.csv equal to c93eceb's run where they share an
entry); `signoff run signoff/ttd_core.toml` on the new bridge (PASS, LVS match); the noise bench at the five corners and `make receive-path` on a1a18c0; the attempts and
fault runs named above on copies of the tree. Not rerun on this circuit: `make crossings`, `make
mc-long`, the model records (model-temp, model-tile, model-squint), `make touchstone`. The model's
default parameters in model/ttd_channel.va stay the tt fit of commit 6357f0e, as their comment says
(the model bench fits its own at every corner, at step 3 now).

## Tile and trim

Work of the tile issue: the per-channel delay trim, the four-channel tile with its bias copies and
decoupling, the tile's control logic, the trim search, isolation. Figures: the drawn core and the
drawn trim extracted, every other block schematic, from `signoff sim CONFIG BENCH --corner C` on
copies of the tree, or from the runs named at the end.

### The trim bank (ttd_trim)
- **Where.** An interior line node has no room (its fixed part, about 175 to 210 fF, is above the
  133 fF that 50 ohm needs with 0.333 nH), so the trim sits at the near end e0, beside the input
  stage, and the end coil is refitted for it (below).
- **Word and unit.** A first unit of two 2 x 2 um MIMs in series around one switch stepped 4.36 fF,
  0.109 ps between 50 ohm a side at tt (trimbank bench, schematic): over the 0.1 ps LSB. The kept
  unit is three such MIMs in series with two lvt switches (W 1 um) between them, line - MIM -
  switch - MIM - switch - MIM - vss, so that no node holds plates only: 0.0856 ps at tt on the
  schematic. 31 steps of it would not reach 3 ps, so the word has 6 bits; bit k is 2^k copies of
  the one unit, each its own instance with its own switch (design review Q4: every bit scales with
  its unit count at every corner). Two minimum inverters drive each bit's gate line.
- **Drawn** (layout/ttd_trim.tcl): 8 rows of 16 half units in the order P N N P P N N P; each bit's
  P and N units sit in pairs symmetric about the array's centre (bit 5 on a checkerboard), so every
  bit's P and N units share one centroid (bit 0, one unit a side, sits one place from the centre);
  no bit sits at one edge only. Each half unit is a 5.2 x 10.5 um tile with its three MIMs stacked
  in a column and its two switches beside them; each row's m4 line runs straight over the first
  MIMs' top plates. The MIMs are painted by the script (capm, top contact, m3 plate), not placed
  from the kit's generator, whose plate carries a via3 pad that holds the pitch at about 5.26 um;
  they extract as cap_mim_m3_1 w=2 l=2 and LVS matches. The switches and drivers come from the
  generators. Area 8,882 um^2. `signoff run signoff/ttd_trim.toml`: SIGNOFF PASS (DRC 0 in both
  decks, LVS match, trim_monotonic met at the five corners, the planted fault caught).
- **Extracted** (trimbank bench of signoff/ttd_trim.toml, between 50 ohm a side, 1 GHz; tt / slow /
  fast / fast_rchigh / slow_rclow): LSB 0.0793 / 0.0958 / 0.0614 / 0.0964 / 0.0642 ps; range 5.00 /
  6.03 / 3.87 / 6.07 / 4.04 ps; smallest step 0.0777 / 0.0935 / 0.0601 / 0.0942 / 0.0627 ps; every
  step within 0.074 LSB of the mean. Code 0 adds 3.51 ps at tt (about 140 fF a side: about 37 fF
  of line, about 1.6 fF a unit through the first MIM's bottom plate and the switch junction, which
  the unit's topology fixes).

### Failures met, with cause and fix
1. **A unit of two MIMs stepped 0.109 ps**, over the 0.1 ps LSB (schematic). Fix: three MIMs in
   series with two switches (0.0856 ps schematic, 0.0793 ps drawn).
2. **The first drawing coupled the two lines.** Line p on m5 and line n on m4 over every row, with
   the gate lines of the row above under them: code 0 read 15.8 ps at tt extracted (130 fF of p to
   n coupling, 50 fF to the gate lines). Redrawn with one m4 line a row, rows in the order P N N P
   and the gate lines out from under the lines: 6.06 ps, but 272 x 120 um (32,787 um^2), with about
   1 mm of line a side (80 fF each).
3. **That drawing was too large and too heavy for the near end** (about 240 fF a side at code 0,
   8.4 ps at mid-code). Redrawn dense (the MIMs of a unit stacked in a column, the line 0.4 mm a
   side): 8,882 um^2, 3.51 ps at code 0, the kept drawing.
4. **The tile's wide cosimulation hung.** The logic bench's first cut ran the tile's RTL through one
   d_cosim of 20 inputs and 68 outputs beside eight channel models; ngspice spun inside the Icarus
   bridge's step near the first clock edge (the wide cosimulation alone ran; the models alone ran).
   Cause not found; fix: one ngspice run a channel through a 17-bit wrapper (each still simulates
   the whole tile's word sequence), and a time-out on every run, so that a hang fails the bench.

### The near end refitted
The trim adds about 240 fF a side at its mid-code, extracted, to e0's 200 fF, so Z0^2 x C_end is
about 1.1 nH against the 0.5 nH coil that was there. Three recorded attempts on the coil (ac at
fast_rchigh and slow_rclow, edge at slow_rclow, the drawn trim and core extracted, trim at 32):
L0 1.1 / 1.25 / 1.4 nH: flatness at fast_rchigh 2.50 / 1.76 / 1.68 %, at slow_rclow 2.21 / 2.73 /
3.25 %; edge against AC at slow_rclow 2.53 / 2.05 / 1.58 %; Sdd11 within 0.05 dB of each other.
Kept 1.25 nH: it meets the operating range's edge aim (2.5 %) at slow_rclow with the flatness at
both crossings under 3 %. The coil a little above Z0^2 x C_end leaves the near end slightly
inductive, which lifts the band's top against the band-limit pole; the same sweep on the schematic
trim (0.9 / 1.0 / 1.1 nH) moved the figures the same way. Moving the coil also met the two aims
that stood on `signoff/pending`: edge_aim (2.99 % at slow_rclow before) and flatness_aim at tt 85 C
(below).

### The tile (ttd_tile)
- **Bias copies** (ttd_tilebias): one diode takes the tile's 50 uA, four matched outputs feed the
  channels' iref pins; a channel in power-down refuses its copy and the other three hold (design
  bench tile_bias: 0.74 ppm when one opens).
- **Decoupling**: 1.0 nF of MOS capacitance in eight segments, each behind its own 8 ohm poly
  resistor, and 0.24 nF of MIM over it (hand estimate against the package's 2 nH and 0.4 ohm loop:
  resonance near 110 MHz, about 1.9 ohm at the peak, 0.54 ohm at 1 GHz; no impedance bench was run).
- **References**: each channel keeps its own 2.10 kohm (its servo sources 50 uA into it).
- **Failure met: a neighbour's power-down moved a channel's delay by 1.46 ps** (and its gain by
  0.42 dB), against the 0.05 ps row. Cause, found by substitution (helper runs at tt: ideal bias
  copies changed nothing; leads shorted removed it; the resistors returned to the tile's vss cut it
  to 0.022 ps): the reference resistors went to the board's ground, but ttd_rtref servos its replica
  on the tile's vss, 13 mV above the board through the ground lead (65 mA in 0.2 ohm). The offset set
  every R_T about 12 % low, and a neighbour's 17 mA step moved it. Fix: a pin of its own for the
  resistors' return (rrefg, joined to vss inside the tile by a metal-1 strap), reached on the board
  by a lead that carries only their 200 uA. The channel's and ttd_rtref's comments and the
  datasheet's pin table now say that R_ext returns to the channel's vss at the chip.
- **Failure met: the tile's operating point took 46 s**: direct Newton failed and ngspice stepped
  gmin. Source stepping alone (`.option noopiter gminsteps=0`, with KLU) reaches the same point
  within 1 uV in 7.6 s (helper timing runs, tt). It failed in one or two ops of ninety in the trim
  search (ngspice then falls back to a transient op, 0.22 ps off): such a state is run again in a
  deck whose first op steps gmin, and a transient op fails the bench.

### The trim search (bench trim)
Ten fixed-seed draws of the tile (seeds 7001 to 7010, forty channels) at tt with the package leads.
Each channel's delay at coarse 2 fine 8 is read at trim 32 and 0 (its own LSB); the codes that
bring the four to one delay are chosen (the common delay on a fine grid for the largest margin to
0 and 63); the trimmed tile is simulated again at coarse 0, 2, 4 with fine 0 and 15. The same seed
repeats a tile (checked in every draw), two seeds differ.

### CI time
The channel with the drawn trim has about twice the transistors of the channel before (the trim's
252 switches), and the tile's benches are new. Measures taken, each run and kept: KLU in every row
deck but the noise bench's (the ac bench at tt with KLU gave every figure equal to its printed
digits against the default solver, in about a third of the time under the same load); the design
benches (no row reads them) moved to benches/design/design.toml, outside the sign-off run; the
planted vernier fault aimed at a short bench (fine: the vernier at coarse 0, 16 operating points
against the ac bench's 84; the fault reads -0.046 ps there at tt, caught); the three sign-off runs
at once under make -O -j3.
Even so, the whole CI run takes longer than the issue's 30 minutes: the clean-clone run of b31fac8
had spent 27 minutes in the channel's sign-off, with the row benches codesettle, noise, actrim,
fine, tileiso and trim and the fault stage still to run, when it was stopped at the session's end
(28.1 minutes in all before the tile); on `signoff/pending` as ci_time. That run's flow bench
failed: OpenROAD-flow-scripts' make inherited the -j3 -k -O of `make check`'s three parallel
sign-off runs through MAKEFLAGS (`sh flow/run.sh` with those flags failed; without them it met its
rows, 2.1 minutes); each sign-off run now starts with MAKEFLAGS cleared. No clean-clone run of that
fix ended in this session.

### The vernier and the coarse step (L14)
The fine span (6.8 to 10.5 ps over the corners) stays under the coarse step (about 10 to 12 ps), so
the sorted delays keep their holes; the bank was not enlarged here (the review's estimate: 1.5 times
today's vernier at fast, with S11 and flatness to be held, a redraw of the drawn bank). The holes are
recorded in docs/vernier-holes.md (scripts/vernier_holes.py) from the run named there.

### The model's trim input
model/ttd_channel.va gained the trim pins t0..t5 and a trim capacitance at e0, off part plus code x
unit (ctr0, ctru), fitted by meas/model.py from a trim block run (ttd_trim between 50 ohm a side at
codes 0 and 63, in model_blocks.sp); the channel and the model run at trim 32. The model's default
parameters stay the tt fit of 6357f0e, with the end coil's lc0 set to the netlist's 1.25 nH and the
trim's ctr0 51 fF and ctru 3.44 fF from a helper's model run on the schematic trim: moving every
default to the tt card of the CI run of 7e92571 (the drawn trim's 140 fF and 3.20 fF) brought two
words of the logic bench within 0.04 ps of each other, and the defaults were put back rather than
change the logic bench again after its CI run. (The same coincidence, with lc0 moved to 1.25 nH,
failed that CI run's logic bench: 0.028 ps between two words of load 3; two of its fine words were
swapped, f76590d.)
The model bench fits its own parameters at every corner, so the model row does not use them.

### What was run, and what was not
Run: the trim bank's trimbank bench at the five corners (schematic; and extracted, in helpers'
runs of both drawings); `signoff run signoff/ttd_trim.toml` (SIGNOFF PASS, in helpers' runs and in
CI); the end coil's sweeps (ac and edge benches at the corners, copies of the tree, on the schematic
trim and on each drawing); the ac bench at tt 85 C, 1.71 and 1.89 V on the kept circuit; the noise
bench at the five corners on the kept circuit (NF 19.20 / 16.80 / 21.10 / 21.19 / 17.02 dB at tt /
slow / fast / fast_rchigh / slow_rclow); the tileiso, trim and tile_idd benches at tt (helpers'
runs, and tileiso and trim in CI); the logic bench and its two faults, the flow (helpers' runs, and
in CI); `make model-tile` and `make model-squint` on the model with its trim input; three clean-clone
CI runs (the first two stopped: the logic bench's word coincidence and the noise post script's
classification of the trim's devices were found in them and mended). Not run: `make crossings`
(only its tt 85 C cases, above), `make mc-long`, `make receive-path`, `make touchstone`, `make
trim-temp` (built, not run), an impedance bench of the tile's decoupling, a transient of a
neighbour's code change in the tile (the rows read settled states).

## A section's corner (the long state's 2/sqrt(LC))

Work of the fault report on the section's corner: the specification's Technique asks that a
section's longest delay keep its corner 2/sqrt(LC) above 14 GHz. Figures: `signoff sim CONFIG BENCH
--corner C` on the working tree, the drawn bridge and banks extracted, every other block schematic.

### The row
- Bench `sectionlc` of `signoff/ttd_core.toml` (`benches/rows/sectionlc.sp`, post `meas/sectionlc.py`):
  section 1 as ttd_channel instances it (lumped ttd_xfmr, drawn ttd_hbridge and banks), code pins
  through 1 kohm, the line at its 40 mV level, driven differentially through 50 ohm a side from
  each end in turn. The two drives give the admittance matrix a side; read as a pi, L = Im(B)/w
  and C = Im(Y1 + Y2)/w at 1 GHz, both states. Row `section_corner`: the long state's (coarse bit
  1, fine 0) 2/sqrt(LC) at least 14 GHz at the five corners. Tests (`tests/test_meas_sectionlc.py`):
  a lossy pi (1 nH with 10 ohm, 200 fF with 5 kohm across at each end) reads 1.000 nH, 400.0 fF,
  15.92 GHz; an uneven pi sums its ends; missing, garbled, truncated, one-drive and non-reciprocal
  tables, a grid without 1 GHz and a capacitive series arm all fail.
- On the circuit of a4d1ec7 the bench gave the fault report's table (L 0.993 / 0.995 / 0.993 /
  0.992 / 0.995 nH, C 496 / 545 / 447 / 516 / 476 fF a side, corner 14.35 / 13.67 / 15.12 / 14.08
  / 14.63 GHz at tt / slow / fast / fast_rchigh / slow_rclow): missed at slow. The short state held
  312 fF a side at tt against the about 210 fF that the coarse MIMs' sizing allowed.

### Where the section's capacitance sat
Substitution at tt on copies of the sectionlc run's netlist (one kind of element removed at a time;
C a side, long / short, against 496 / 312 fF):
- the banks' extracted wiring: 94 / 106 fF (the lines to vss 29, line to line 13, the bottom plates
  and switch nodes 35 / 56);
- the vernier's off residue (MIMs in series with their floating bottom plates), both banks: 53 /
  52 fF; the a bank's alone, with its bottom-plate wiring, 33 / 33 fF;
- the bridge's junctions 63 / 63 fF, its wiring 10 / 10 fF; the transformer's estimated leads 6 fF.
The a bank carried a whole vernier whose word was tied to 0 (the section used one bank cell at both
ends): fixed capacitance with no use.

### Fix: the a end's bank carries the coarse bit alone
`ttd_coarsebank` (`spice/ttd_coarsebank.spice`, `layout/ttd_coarsebank.tcl`): the coarse slice of
ttd_capbank, device for device. The banks' drawing procs moved to `layout/bank.tcl`, which both
scripts source (ttd_capbank's GDS came out the same, .mag compared). Area 1,429 um^2 against
ttd_capbank's 5,052. `signoff run signoff/ttd_core.toml`: SIGNOFF PASS (DRC 0 in both decks, LVS
match of the three cells, the layout fault caught).

| corner | C long a side | corner 2/sqrt(LC) | C short | section_step |
|---|---|---|---|---|
| tt | 447 fF | 15.09 GHz | 264 fF | 11.06 ps |
| slow | 495 fF | 14.34 GHz | 279 fF | 11.95 ps |
| fast | 399 fF | 15.98 GHz | 245 fF | 10.25 ps |
| fast_rchigh | 466 fF | 14.80 GHz | 251 fF | 11.90 ps |
| slow_rclow | 429 fF | 15.41 GHz | 274 fF | 10.30 ps |

L stays 0.333 / 0.994 nH (short / long); L and C stay within 0.64 % of their 1 GHz values from 0.5
to 2.5 GHz. The step barely moves (both states lose the same capacitance; section_step 11.07 /
11.95 / 10.28 / 11.92 / 10.31 ps before). Z0 rises toward 50 ohm in both states (35.5 / 47.1 ohm
short / long at tt, 32.6 / 44.8 before). One attempt: the first cut met the row at every corner.

Weighed and not built: smaller coarse MIMs (they lower the long state alone: by a hand estimate
from tau = sqrt(LC), about 0.8 ps of step a section at fast for 35 fF, not run; and the coarse span at fast, 40.5 ps against 36, has the least
room); narrower bridge switches (their junctions are the largest fixed share, but R_on and the
line's loss rise); the banks' lines moved away from the substrate (a redraw of both banks for
part of their 29 fF).

With the vernier at its full word (fine 15) the long state holds more: its corner reads 14.01 /
13.21 / 14.93 GHz at tt / slow / fast (scratch copies of the sectionlc deck with the word at 15).
The row reads the long state at fine 0, as the fault report defines it; the vernier steps the
shunt capacitance at fixed inductance on top of it.

### What moved in the channel
The ac, edge, codesettle, stab, actrim and noise benches at the five corners, the trim, fine and
model benches at tt and the logic bench (before / after, tt / slow / fast / fast_rchigh /
slow_rclow):
- coarse span 44.1 / 48.0 / 40.5 / 47.9 / 40.7 ps before, 44.0 / 48.0 / 40.3 / 47.9 / 40.5 after;
- flatness 1.50 / 2.61 / 1.62 / 1.76 / 2.73 % before, 1.87 / 3.05 / 1.64 / 1.27 / 2.95 % after: the
  delay's rise toward 2.5 GHz grew at the cold corners and fell at the hot high-capacitance one.
  Its cause was not isolated by substitution; the near end's coil (1.25 nH) was fitted on the old
  line, and no refit was tried (every row holds);
- fine span 8.61 / 9.99 / 7.14 / 10.51 / 6.85 ps before, 8.82 / 10.28 / 7.25 / 10.81 / 6.97 after;
- Sdd11 within 0.1 dB; edge against AC 0.33 / 0.09 / 1.17 / 0.55 / 1.76 % (2.05 % at slow_rclow
  before); code_settle 11 / 11 / 12 / 14 / 10 ns (12 at tt before, the rest the same);
  stability mu 1.036 or more, as before; NF at 1 GHz 19.20 / 16.80 / 21.10 / 21.19 / 17.02 dB, as
  before;
- trim rows (actrim): flatness at the trim's extremes 2.38 / 3.14 / 2.09 / 1.87 / 3.44 % (1.96 /
  2.73 / 2.07 / 2.66 / 3.21 before), trim range in the channel 3.93 ps or more (3.76), LSB at tt
  0.081 ps (0.078);
- flatness at ss, 1.89 V, 85 C with res and cap high (the slow corner with `--at vdd=1.89 --at
  temp=85`): 4.83 % before, 3.74 % after; with the source 50 mV above its level 5.01 % (a miss) before,
  3.89 % after; with the bench's reference 5 % low (47.5 uA) 5.09 % (a miss) before, 4.02 % after
  (scratch copies of the ac bench with the source's DC or the reference moved, `signoff sim` on a
  worktree of a4d1ec7 and on this circuit); at tt 85 C 1.68 / 1.74 % at 1.71 / 1.89 V (2.51 / 2.53 %
  before);
- tile trim search at tt: trimmed spread 0.157 ps (0.157 before), untrimmed 1.50 ps (1.74);
- mismatch: the row's 30 samples read a sigma of 0.58 ps (0.51 ps before); 300 samples (the mc bench
  at tt, the same method on a worktree of a4d1ec7 and on this circuit, `make mc-long`) read 0.570 ps
  before and 0.562 ps after (95 % intervals 0.53 to 0.62 and 0.52 to 0.61 ps): the 30-sample move is
  the draws' sampling, not the change;
- model agreement at tt 1.25 % (1.32 %), with the model's section defaults refitted (the section
  run's twelve parameters from this tt fit; ca, the a end's shunt, 108 / 199 fF a side against
  155 / 247 fF); the logic bench 0 failures with them.

### What was run, and what was not
Run: the sectionlc and section benches at the five corners before (a4d1ec7) and after; the
substitution copies at tt; `signoff run signoff/ttd_core.toml`; the ac, edge, codesettle, stab,
actrim and noise benches at the five corners, the trim, fine and model benches at tt and the logic
bench on the working tree; the ac bench at tt and slow at 85 C and 1.71 / 1.89 V and the two
scratch copies above; the clean-clone CI run of cb8805a (SIGNOFF PASS for the three
configurations, 38.9 minutes), whose figures the README's rows table and the datasheet's generated
part carry; `make mc-long` on this circuit and on a worktree of a4d1ec7. Not run on this circuit:
`make crossings` (but the tt 85 C cases), `make receive-path`,
`make model-temp`, `make model-tile`, `make model-squint`, `make touchstone`, `make trim-temp`.

## A section's longest delay (the vernier at its full word)

Work of the fault report on a section's longest delay: the specification's Technique asks that a
section's longest delay keep its corner 2/sqrt(LC) above 14 GHz, and the longest delay is the long
state with the vernier at its full word (coarse bit 1, fine 15), which the row of the section above
(fine 0) did not read. Figures: `signoff sim CONFIG BENCH --corner C` on the working tree, the
drawn bridge and banks extracted, every other block schematic, unless a line says otherwise.

### The row
Bench `sectionlc` reads a third state, c1f15 (coarse bit 1, fine 15), beside the short and long
ones; row `section_corner_longest` (signoff/ttd_core.toml) holds its corner at 14 GHz or more at the
five corners, beside `section_corner` (fine 0). The post script prints `c_vernier_ff` (what the full
word adds) and fails when fine 15 reads no more C than fine 0 (a word that did not reach the deck);
tests give it a fine-15 table equal to and below fine 0. On the circuit of 4c74f6f the row read the
fault report's table: 14.01 / 13.21 / 14.93 / 13.57 / 14.46 GHz at tt / slow / fast / fast_rchigh /
slow_rclow, missed at slow and fast_rchigh; the full word added 72.6 / 88.9 / 59.0 / 88.8 / 58.6 fF
a side (the MIMs' cap corner, about +-15 % on the vernier's small units).

### Where the longest state's capacitance sat
Substitution at slow on copies of the sectionlc run's netlist (one kind of element removed at a
time; C a side, long / longest, against 495 / 584 fF):
- the bridge's junctions (ad, as, pd, ps of its eight halves set to 0): 69 / 69 fF;
- ttd_capbank's extracted wiring 48 / 36 fF, of which its lines to substrate and line to line
  21 / 21 fF; ttd_coarsebank's wiring 12 / 12 fF;
- the bridge's wiring 10 / 10 fF; the bank switches' junctions 5 fF or less.
The corner needs C at most about 520 fF a side at slow with L + M = 0.994 nH: 64 fF less.

### Levers, from substitution runs on the extracted cells
Device sizes scaled in copies of the extracted netlists (MIM sides, switch widths with their
junction areas; the bridge's wiring scaled with it, the banks' as drawn), at the five corners, the
sectionlc and section benches and the ac bench (figures: the longest corner at slow /
fast_rchigh; coarse span at fast, 40.27 ps as built, least room of the rows):
- coarse MIMs (the coarse span's lever): 15 % smaller 13.64 / 14.04 GHz, 36.85 ps; 20 % smaller
  13.79 / 14.21 GHz; the coarse span at fast falls about 0.23 ps for each percent off the MIMs, so
  by the MIMs alone the corner at slow stays under 14 GHz while the coarse span holds 36 ps (about
  13.75 GHz at 36.0 ps, a straight line through these runs, not a run);
- the bridge's width: 0.75 of 72 um 13.72 / 14.04 GHz, coarse span 40.01 ps, fine span up (7.92 ps
  at fast against 7.25: the line's Z0 rises), noise figure at 1 GHz, tt, 20.19 dB against 19.20;
  0.5 of it 14.30 / 14.55 GHz, but R_on twice;
- the banks' lines to substrate and to each other halved (no drawing found that does it): 13.36 /
  13.74 GHz; the vernier 15 % smaller: 13.30 / 13.67 GHz, with the fine span at slow_rclow (6.97
  ps) its limit.
The bridge costs the least coarse span for each GHz; its price is R_on (the line's loss: noise
figure) and the plan's 10 ohm (design review R4, whose row is the flatness at fast and 1.71 V).

### Attempts
1. Coarse MIMs 15 % smaller (substitution run): 13.64 / 14.04 GHz, coarse span at fast 36.85 ps:
   missed at slow; left out.
2. Coarse MIMs 18 % smaller with the coarse switch at 9 um (less off residue, so the short state
   loses capacitance too; substitution run): 13.73 / 14.14 GHz, coarse span at fast 36.50 ps:
   missed at slow; left out.
3. The bridge's switches at 54 um (nine fingers of 3 um a half; `layout/ttd_hbridge.tcl` takes the
   finger width as WF, and with WF = 4 it draws the old bridge, .mag compared) and the coarse MIMs
   12 % smaller (2 x 4.69 um a side, 94 fF; `layout/ttd_capbank.tcl`, `ttd_coarsebank.tcl`):
   substitution first (14.10 / 14.44 GHz, coarse span at fast 37.02 ps), then drawn and extracted
   (DRC 0, LVS match): kept.

| corner | longest corner | long corner (fine 0) | C short / long / longest | section_step | coarse span | fine span | flatness |
|---|---|---|---|---|---|---|---|
| tt | 14.98 GHz | 16.33 GHz | 225 / 383 / 456 fF | 10.27 ps | 40.59 ps | 9.68 ps | 2.24 % |
| slow | 14.11 GHz | 15.50 GHz | 238 / 425 / 514 fF | 11.09 ps | 44.44 ps | 11.34 ps | 3.29 % |
| fast | 15.97 GHz | 17.27 GHz | 211 / 343 / 402 fF | 9.53 ps | 36.92 ps | 7.92 ps | 1.83 % |
| fast_rchigh | 14.45 GHz | 15.94 GHz | 216 / 403 / 492 fF | 11.04 ps | 44.49 ps | 11.97 ps | 1.45 % |
| slow_rclow | 15.53 GHz | 16.72 GHz | 233 / 365 / 424 fF | 9.59 ps | 37.14 ps | 7.61 ps | 3.27 % |

(sectionlc, section and ac benches; before: section_step 11.06 / 11.95 / 10.25 / 11.90 / 10.30 ps,
coarse span 44.03 / 47.97 / 40.27 / 47.95 / 40.5 ps, fine span 8.82 / 10.28 / 7.25 / 10.81 / 6.97 ps,
flatness 1.87 / 3.05 / 1.64 / 1.27 / 2.95 %.) At tt Z0 reads 38.6 / 50.9 / 46.6 ohm short / long /
longest (35.5 / 47.1 / 43.7 before). The stretch row (flatness to 3 GHz, gates nothing) reads
4.95 % at slow (4.58 % before).

Costs, as run: R_on 14.0 / 12.9 / 14.3 / 15.5 / 12.9 ohm (switch bench, schematic; 15.5 ohm at 85 C
and 1.71 V against R4's 10 and the 11.4 of 72 um); noise figure at 1 GHz, tt, 20.19 dB (19.20
before, aim 21); the least room now sits on the coarse span at fast (36.92 ps against 36, 2.5 %)
and the longest corner at slow (14.11 GHz against 14, 0.8 %). The make-before-break drive holds
the line's drop within 2.93 mV at the five corners (design bench bridge_sw; 2.49 mV at 72 um).
Model: the section run's twelve defaults and cdum refitted at tt (model bench: agreement 1.30 % at
tt).

### What moved in the channel (the clean-clone CI run of d21e5e7, against that of cb8805a)
- every row it measured met at the five corners (the README's table); gain Sdd21 at 1 GHz, step 3,
  -8.8 / -6.5 / -11.0 / -10.3 / -7.9 dB (-7.9 / -5.6 / -10.1 / -9.2 / -7.0 before: the line's
  loss); noise figure at 1 GHz 20.19 / 17.73 / 22.10 / 22.27 / 17.95 dB (noise bench at the five
  corners; 19.20 / 16.80 / 21.10 / 21.19 / 17.02 before); the row noise_figure holds tt;
- code_settle 10 / 10 / 10 / 12 / 9 ns (11 / 11 / 12 / 14 / 10: the narrower bridge's gates
  charge faster; the 10 ns aim still missed at fast_rchigh); code step 2.0 to 3.0 mV (1.9 to 2.8);
- trim rows at the trim's extremes: flatness 2.93 / 4.08 / 2.28 / 2.22 / 3.82 %, coarse span 40.5 /
  44.3 / 36.9 / 44.3 / 37.1 ps, fine span 7.54 ps or more, trim range 4.21 ps or more, LSB 0.087
  ps; edge span 37.4 ps or more, edge against AC 1.57 % or less; model agreement 1.53 % or less;
  mismatch's 30 samples 0.63 ps (0.58; `make mc-long` not rerun);
- flatness at tt 85 C 1.42 / 1.45 % at 1.71 / 1.89 V (1.68 / 1.74 before; ac bench with `--at`).
- the datasheet's state map: the largest gap between neighbouring delays of the 80 states reads
  0.82 / 0.87 / 1.34 / 0.92 / 1.68 ps (2.20 / 1.64 / 2.88 / 1.03 / 3.24 before): the smaller coarse
  step and the larger fine span close most of the holes of design review L14 (docs/vernier-holes.md
  not rerun).

### Failures met, with cause and fix
- The CI run of d21e5e7 stopped at its trim bench: in draw 4 the op of one state failed source
  stepping, the bench's retry deck (that state's op by gmin, then source stepping) passed it, and
  the op of a later state in that deck failed source stepping in turn, so ngspice fell back to a
  transient op and the bench refused the run (as it must: a transient op can be a false one). Fix
  (meas/trim.py, `run_states`): the retry is taken again from each state that fails, each time with
  that state's op stepping gmin first; a retried state whose own op fails still fails the run.
  Tests: a second retry from the retry deck's failing state, and no third try of a retried state
  that fails. `signoff sim signoff/ttd.toml trim --corner tt` then ran: trimmed spread 0.149 ps
  (0.157 before), margin 22 codes, three states retried.

### What was run, and what was not
Run: the sectionlc and section benches at the five corners before (4c74f6f) and after; the
substitution copies at slow; the substitution runs of the levers and attempts (sectionlc, section
and ac at the five corners, noise at tt); `signoff run signoff/ttd_core.toml`; the ac benches at the
five corners, the model and noise benches at tt, the switch and bridge_sw design benches at the five
corners on the working tree; the clean-clone CI run of d21e5e7 (SIGNOFF PASS for ttd_core and
ttd_trim; ttd every row met but the two trim rows, whose bench stopped), whose figures the README's
rows table carries; the noise bench at the four other corners, the ac bench at tt 85 C and the trim
bench at tt on that circuit. Not run on this circuit: `make crossings`, `make receive-path`, `make
mc-long`, `make model-temp`, `make model-tile`, `make model-squint`, `make touchstone`, `make
trim-temp`.
