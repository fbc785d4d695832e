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
