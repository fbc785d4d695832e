# Four-channel tile: delay differences from the model's fitted mismatch

Made by `make model-tile`: signoff sim signoff/ttd.toml model --corner tt --samples 10, commit f76590d, block runs with the drawn core and trim extracted, other blocks schematic.
10 fixed-seed mismatch samples of the model bench's block runs (tt) give the
model's parameters sample by sample; the model's sensitivities (one model run a parameter,
moved by its sigma) turn them into delay deviations; the line's part is divided by four in
variance (four sections drawn apart); 1,000 fixed-seed draws of four channels from that
normal law. Group delay at 1 GHz, gain step 3 (the gain plan). Linear in the deviations.

| coarse | fine | delay (ps) | one channel, sigma (ps) | two channels' difference, sigma (ps) | four channels' spread, mean (ps) | spread, 99th percentile (ps) |
|---|---|---|---|---|---|---|
| 0 | 0 | 138.70 | 0.231 | 0.324 | 0.483 | 0.972 |
| 0 | 15 | 147.11 | 0.236 | 0.330 | 0.492 | 0.983 |
| 1 | 0 | 149.77 | 0.233 | 0.326 | 0.487 | 0.986 |
| 1 | 15 | 158.34 | 0.238 | 0.333 | 0.497 | 1.012 |
| 2 | 0 | 160.82 | 0.233 | 0.326 | 0.487 | 0.994 |
| 2 | 15 | 169.35 | 0.237 | 0.330 | 0.493 | 1.004 |
| 3 | 0 | 171.75 | 0.232 | 0.324 | 0.484 | 0.987 |
| 3 | 15 | 180.21 | 0.234 | 0.326 | 0.487 | 0.994 |
| 4 | 0 | 182.66 | 0.230 | 0.322 | 0.480 | 0.978 |
| 4 | 15 | 191.20 | 0.229 | 0.320 | 0.478 | 0.977 |

Worst code over all 80: coarse 1 fine 15, spread 99th percentile 1.012 ps, two channels' sigma 0.333 ps.
