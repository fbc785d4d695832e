# Four-channel tile: delay differences from the model's fitted mismatch

Made by `make model-tile`: signoff sim signoff/ttd.toml model --corner tt --samples 10 -j 2, commit d36a950, block runs with the drawn core extracted, other blocks schematic; tile: python3 -m meas.model_tile.
10 fixed-seed mismatch samples of the model bench's block runs (tt) give the
model's parameters sample by sample; the model's sensitivities (one model run a parameter,
moved by its sigma) turn them into delay deviations; the line's part is divided by four in
variance (four sections drawn apart); 1,000 fixed-seed draws of four channels from that
normal law. Group delay at 1 GHz, gain step 0. Linear in the deviations.

| coarse | fine | delay (ps) | one channel, sigma (ps) | two channels' difference, sigma (ps) | four channels' spread, mean (ps) | spread, 99th percentile (ps) |
|---|---|---|---|---|---|---|
| 0 | 0 | 136.56 | 0.390 | 0.545 | 0.813 | 1.648 |
| 0 | 15 | 144.85 | 0.390 | 0.546 | 0.814 | 1.644 |
| 1 | 0 | 147.49 | 0.390 | 0.545 | 0.814 | 1.656 |
| 1 | 15 | 155.92 | 0.390 | 0.545 | 0.814 | 1.646 |
| 2 | 0 | 158.47 | 0.390 | 0.545 | 0.814 | 1.663 |
| 2 | 15 | 166.85 | 0.388 | 0.542 | 0.809 | 1.642 |
| 3 | 0 | 169.40 | 0.387 | 0.541 | 0.808 | 1.644 |
| 3 | 15 | 177.68 | 0.386 | 0.539 | 0.804 | 1.638 |
| 4 | 0 | 180.34 | 0.386 | 0.539 | 0.805 | 1.639 |
| 4 | 15 | 188.67 | 0.382 | 0.534 | 0.797 | 1.626 |

Worst code over all 80: coarse 2 fine 0, spread 99th percentile 1.663 ps, two channels' sigma 0.545 ps.
