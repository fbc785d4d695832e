# hardtruedelay

A differential true-time-delay channel for the receive path of a wideband phased-array radio chip on
SKY130, designed at transistor level in hand-written ngspice SPICE. 100 ohm differential in and out,
group delay flat from 0.5 to 2.5 GHz, a coarse span of at least 36 ps in five thermometer steps, and a
4-bit fine vernier. Each of four LC sections changes its series inductance by 3 with an NMOS H-bridge
that reverses the secondary of a 1:1 transformer (k = 0.5), while a switched MIM bank changes the
shunt capacitance by 3, so the delay changes and Z0 holds at 50 ohm a side. The technique is that of
"Broadband Variable Passive Delay Elements Based on an Inductance Multiplication Technique" (Adabi and
Niknejad), section III.

```
        PMOS CG     end     sec 1         sec 2         sec 3         sec 4        end    AC-coupled amplifier
 inp -50R-[input]-+-coil-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-coil-+-||-[amp: gain g1:0]- outp
 inn -50R-[     ]-+-coil-+      banks      +     banks       +     banks       +     banks       +-coil-+-||-[    tail CMFB   ]- outn
                R_T        node0   c1        node1   c2     node2   c3      node3   c4     node4   R_T          100R diff load
 iref -[bias]-> ibp (input), iba (amplifier), ibc (CMFB), vcmr (output CM reference)
```

Blocks, one a file in `spice/`: ttd_input, ttd_coil, ttd_xfmr, ttd_hbridge, ttd_capbank, ttd_section,
ttd_amp, ttd_cmfb, ttd_bias, ttd_channel. Benches (plain ngspice decks) in `benches/`; measurement code
(Python, numpy, scikit-rf) in `meas/`, with its tests in `tests/`.

## Results

Every figure below comes from the schematic (transistors, kit devices, estimated wire loads; no layout
is drawn yet), from the run `signoff run signoff/ttd.toml` of this commit (signoff 1.6c), at the
corners tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff, 1.89 V, 85 C,
res and cap low). The mismatch row is 30 fixed-seed samples at tt.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| coarse span, 1 GHz, fine 0 | >= 36 ps | 44.7 ps | 48.5 ps | 41.0 ps |
| group delay flatness 0.5..2.5 GHz, every code | <= 5 % | 1.2 % | 3.5 % | 2.5 % |
| fine span (smallest over coarse codes) | >= 6 ps | 9.6 ps | 11.1 ps | 7.5 ps |
| largest fine step | <= 2 ps | 0.74 ps | 0.84 ps | 0.73 ps |
| smallest fine step (monotonic) | >= 0 ps | 0.53 ps | 0.58 ps | 0.46 ps |
| Sdd11 worst, 0.5..2.5 GHz | <= -8 dB | -14.9 dB | -14.9 dB | -14.4 dB |
| gain spread over all codes, gain plan applied | <= 1.5 dB | 0.04 dB | 0.11 dB | 0.02 dB |
| mismatch sigma, coarse 4 fine 15, 1 GHz | <= 1 ps | 0.37 ps | | |
| supply current | <= 18 mA | 14.1 mA | | |
| stretch: flatness to 3 GHz (gates nothing) | <= 5 % | 1.8 % | 5.04 % (missed) | 3.9 % |
| function: 30 ps edge span, coarse 4 - coarse 0 | >= 36 ps | 44.1 ps | 48.2 ps | 41.1 ps |
| edge span against AC span | <= 3 % | 0.68 % | 1.0 % | 2.9 % |
| CM loop phase margin, worst gain step | >= 50 deg | 87.4 deg | 86.6 deg | 88.2 deg |
| start-up: output CM error after 1 us ramp + 10 us | <= 50 mV | 3.1 mV | 3.0 mV | 3.1 mV |
| model agreement | <= 3 % | not built | | |
| logic bench, slack, violations | | not built | | |

Each run also leaves `build/signoff/ttd/spec/table.md` and `values.csv`. From the ac bench at tt
(`signoff sim signoff/ttd.toml ac --corner tt`, schematic): channel gain Sdd21 at 1 GHz -11.7 dB
(gain step 0), output return Sdd22 -20.4 dB worst over 0.5..2.5 GHz and the four gain steps.

Input common mode: the stated input level is vdd x 0.7 a side (1.26 V at 1.8 V); every bench holds
the source there behind 50 ohm a side. The CG gates come from the gate-bias loop `ttd_inbias`: a
1/11 replica held at a vdd x 0.7 reference mixed 0.9 with the sensed input level. At the level the
source carries under 0.01 mA a side at tt, slow, fast and fast with 1.71 V, about 0.1 mA with the
source 50 mV off it (block bench `benches/input_blk.sp`, `signoff sim ... input_blk`, schematic).

### Gain plan
One gain step (g1 g0) for each coarse code; the benches apply it (the control logic's look-up later).
The line's loss does not change with the code (the ac run's gain spread is 0.04 dB at tt with one
step), so every coarse code uses the same step:

| coarse code | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| gain step | 0 | 0 | 0 | 0 | 0 |

## Set-up and use
The project needs `signoff`, the sign-off tool on this machine's PATH; only its last line SIGNOFF
PASS means signed off (SIGNOFF OPEN: everything that failed is on `signoff/pending`). It also needs
ngspice 45 and the SKY130 kit under PDK_ROOT.

- Main job, on a fresh machine: `make setup sim` (installs the Python packages, runs the ac bench at
  typical and writes `docs/gd_tt.png`).
- Tests: `make setup check` (the measurement tests, then `signoff run signoff/ttd.toml` whole, then the
  pending list). CI runs `.ci/run`, which calls `make check`.

`signoff/pending` lists every row and part not met or not built, with its reason.
