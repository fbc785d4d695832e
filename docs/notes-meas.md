# meas/: notes on the measurement code

What was run: `python3 -m pytest tests -q` on synthetic tables only (107 tests).
ngspice was not run. Instead, the table layout was checked against ngspice's own
writer (its `ft_writesimple` function: the scale printed once, as
its real part, under `wr_singlescale`; complex vectors named twice; `% .8e`
numbers). `tests/cases/wrdata_ac_example.txt` copies that layout. No bench
has run these scripts yet.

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
