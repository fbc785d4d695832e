# Design notes

Each design failure met, with its cause and fix. Figures are from the schematic; each names its run.

## Switch run and bank Q run (before sizing the line)
`benches/switch.sp` and `benches/bankq.sp` (design runs with signoff sim, schematic):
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
- Terminations R_T = 42 ohm a side (plan R5): kept; flatness 1.2% tt, 3.5% slow in the whole channel.
- Shaping (R6): no separate low-pass was added. The edge row reads 0.68% tt and 2.9% fast with the
  input stage's and amplifier's own poles (whole channel, edge bench); fast is close to the 3% limit.

## Input stage (ttd_input)

1. **gm = 20 mS at 2 mA costs W = 440 um of PMOS, and the input capacitance is about 465 fF, not
   200 fF.** Cause: gm/Id = 10 puts the pfet_01v8 (L = 0.15, the bin with the lowest |Vth|; longer L
   is worse, pfet_01v8_lvt needs L >= 0.35) in moderate inversion where its fT is about 7 GHz:
   Cgs alone is about 350 fF. Fix: none inside the block's plan; S11 still reaches -15.0 dB at tt
   (-14.7 at fast). Open: accept about 470 fF at node inp, or add an input series coil.
2. **At the slow corner an input level of 1.00 V leaves no room for the CG gate.** Cause: |Vgs| of
   the CG at 2 mA is 1.03 V at ss, -40 C (0.82 tt, 0.59 fast), so the gate would have to sit below
   vss; vg stops at 25 mV, the CG carries 1.48 mA and the source sinks 0.54 mA per side. Fix
   proposed (not run): state the input level near 1.2 V (divider ratio 2/3); the current sources
   keep about 0.5 V of headroom at 1.71 V. Open: the source level is the channel's stated interface; listed in signoff/pending (input_cm).
3. **A plain vdd divider reference moves 0.95..1.05 V with the supply, so a 1.00 V source would
   deliver about 0.5 mA per side at slow and fast.** Cause: the source sees 50 + 1/gm = 100 ohm
   of DC loop. Fix: the replica's reference vx mixes the divider (weight 0.1) with the sensed input
   common mode (weight 0.9, 5 kohm per input): DC common-mode conductance drops tenfold, the
   differential path is untouched; with the source open the input still settles at Vref.
4. **The replica's OTA offset (26 mV, then 11 mV) showed up tenfold in vin_dc.** Causes: tail PMOS
   in triode (the ibp mirror's 1.29 V Vsg), then the finite gain with the output (vg about 0.2 V)
   far from the mirror diode level (0.53 V). Fixes: a separate wide PMOS diode for the tail, lvt
   pair and lvt NMOS load at L = 2 for gain: 6.7 mV at tt, 1 mV at fast. Still 30 mV at slow (tail
   and output out of headroom, item 2).
5. **Operating point first came out at 1.57 mA per side.** Cause: the OTA offset above made the CG
   gate 20 mV high. Fixed with item 4.

### Input stage: not done
- No Monte Carlo (replica, OTA and mirror offsets move vin_dc by about 10x the OTA offset).
- Loop stability checked only by one CM step at tt. Noise not run. The 1.2 V variant was not run.
- The replica's drain resistor (one R_T unit, 462 ohm) copies the 21 ohm DC load only if the far
  termination in ttd_amp is 42 ohm of the same res_high_po.

## Measurement code (meas/)

When it was written it was run only through `python3 -m pytest tests -q`, on synthetic tables
(107 tests); then, the table layout was checked against ngspice's own
writer (its `ft_writesimple` function: the scale printed once, as
its real part, under `wr_singlescale`; complex vectors named twice; `% .8e`
numbers). `tests/cases/wrdata_ac_example.txt` copies that layout. Since then the ac, edge
and mc benches have run these scripts at tt, slow and fast (`signoff run signoff/ttd.toml`).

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

### Section step, schematic against extracted (`benches/section.sp`)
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

### Whole channel run with the drawn core (`signoff run signoff/ttd.toml`, this branch, extracted core)
SIGNOFF FAIL. Rows with the drawn core extracted (tt / slow / fast): coarse span 43.84 / 47.18 /
40.46 ps; flatness 3.12 / 6.75 / 2.93% (slow missed, above); fine span 8.30 / 9.52 / 6.53 ps; fine
step 0.70 / 0.78 / 0.60 ps; smallest step 0.25 / 0.38 / 0.12 ps; S11 -14.75 / -14.78 / -14.34 dB;
gain spread 0.07 / 0.15 / 0.05 dB; edge span 47.63 / 51.31 / 44.37 ps; edge against AC 8.65 / 8.74 /
9.67% (pending row, whose reason still gives the schematic's 4.84 / 4.08 / 6.45%); CM phase margin
87.4 / 86.6 / 88.2 deg; start-up 3.05 / 2.95 / 3.09 mV; mismatch sigma 0.29 ps (30 samples, tt);
supply current 14.13 mA (tt). The circuit fault (bridge's crossed pair wired as straight) is no
longer caught there: the channel now simulates the drawn bridge, which its patch does not rebuild
unless its fault entry runs `make layout` (checked on a scratch copy with that entry: caught).

### Not done
- Wire resistance is not extracted (capacitance only, as the configuration states).
- The flatness row at slow with the drawn core (6.75%, three attempts above) is open.
