# hardtruedelay: datasheet

A differential true-time-delay channel for the receive path of a wideband phased-array radio chip, on
SKY130 (sky130A), at transistor level. 100 ohm differential in and out, group delay flat from 0.5 to
2.5 GHz, a coarse span of at least 36 ps in five thermometer steps and a 4-bit fine vernier on top.
Each of four LC sections steps its series inductance by 3 with an NMOS H-bridge that reverses the
secondary of a 1:1 transformer (k = 0.5), while a switched MIM bank steps its shunt capacitance by 3,
so the delay changes and Z0 holds at 50 ohm a side ("Broadband Variable Passive Delay Elements Based
on an Inductance Multiplication Technique", Adabi and Niknejad, section III).

What is built: every block as a hand-written ngspice subcircuit (`spice/`); the section core (bridge
and capacitor banks) also drawn in Magic and extracted (capacitance). The transformers and coils are
lumped models (L with series R for Q = 10 at 2 GHz): the kit has no inductor. With it come a
Verilog-A model of the channel (`model/ttd_channel.va`, for system simulation) and the control
logic (`rtl/ttd_ctrl.sv`: shadow register, load strobe, thermometer decoder, gain look-up), each
with rows of its own below. The channel's benches drive its code pins directly; the logic's bench
drives the model through the logic.

## Block diagram

```
        PMOS CG    end      sec 1         sec 2         sec 3         sec 4       far end      AC-coupled amplifier
 inp -50R-[input]-+-coil-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[shaper]-+-[R_T+L_T | R_S]-||-[amp: gain g1:0]- outp
 inn -50R-[     ]-+-coil-+      banks      +     banks       +     banks       +     banks       +-[m-der.]-+-[input network]-||-[   tail CMFB   ]- outn
        |       R_T  e0      n0   c1        n1   c2           n2   c3          n3   c4          n4        e4                         100R diff load
   [inbias: replica, level-shifted error amplifier] -> vg (CG gates)
 iref -[bias]-> ibp (input, inbias), iba (amplifier), ibc (CMFB), vcmr (output CM reference)
```

The 50R at the inputs and the 100R load are the source and the next stage, not part of the IP.

## Pins (`ttd_channel`)

| pin | direction | level and load |
|---|---|---|
| inp, inn | RF in | 100 ohm differential, DC-coupled. The source's DC level is **vdd x 0.7 a side** (1.197 V at 1.71 V, 1.26 V at 1.80 V, 1.323 V at 1.89 V), behind 50 ohm a side; at that level the source carries under 0.015 mA a side (README, "Input level"). Every bench holds it there. |
| outp, outn | RF out | 100 ohm differential (res_high_po loads of 56 ohm a side). Output common mode about vdd - 0.27 V, held by the tail CMFB to vcmr; the next stage must draw no DC current (AC-coupled, or gates), as the benches' floating 100 ohm load with 100 fF a side. |
| c1..c4 | in, static | coarse thermometer, CMOS 0 / vdd: coarse code n sets c1..cn (n = 0..4). |
| f0..f3 | in, static | fine word, binary, CMOS 0 / vdd; one word drives all four sections. |
| g0, g1 | in, static | amplifier gain step, CMOS 0 / vdd: step = 2 g1 + g0; step 3 is the highest gain, steps 2, 1, 0 about 0.9, 1.9, 3.0 dB lower (ttd_amp, estimate in its comments). |
| iref | in | bias reference, 50 uA pushed in (into a diode NMOS). |
| vdd, vss | supply | 1.71 to 1.89 V; -40 to 85 C. |

The benches drive the code pins from ideal levels through 1 kohm (the drivers' estimate) and push
50 uA into iref from an ideal source.

## Gain plan

One gain step for each coarse code, applied by the benches and by the control logic's look-up
(`gain_plan` in `rtl/ttd_ctrl.sv`).
The line's loss does not change with the code, so every coarse code uses gain step 0 (the lowest):

| coarse code | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| gain step (2 g1 + g0) | 0 | 0 | 0 | 0 | 0 |

No row holds the channel's gain; it is stated below at each corner (|Sdd21| at 1 GHz, with the
100 fF a side of the next stage), and the gain step trims it by up to 3 dB.

## Supply current

The row `supply_current` below: the largest supply current over the four gain steps, from a settled
transient at tt (idd bench; input stage about 4.1 mA, amplifier about 9.6 mA, the rest bias and
loops, from the blocks' comments).

## Control logic (`ttd_ctrl`)

Synthesisable SystemVerilog, one clock domain; it drives c1..c4, f0..f3, g0 g1 of one channel.

| pin | direction | function |
|---|---|---|
| clk | in | register clock; timed at 10 ns (100 MHz) |
| rst_n | in | asynchronous clear, active low: coarse 0, fine 0, gain step of coarse 0 (shortest delay) |
| wr_en, wr_coarse[2:0], wr_fine[3:0] | in | write the word into the shadow register (coarse 5..7 act as 4) |
| load | in | copy the decoded shadow to the outputs on one clock edge; a tile's channels share it |
| c[4:1], f[3:0], g[1:0] | out | to the channel's pins c1..c4 (thermometer), f0..f3 (fine word), g0 g1 (gain step); straight from flip-flops |

A write and a load on the same edge load the word written before it. Routed by the kit's stock
OpenROAD flow on sky130hd (`flow/`, command bench `flow` in the run below): 63 cells, 880.8 um^2 of
cells, setup slack 5.97 ns (slow: ss, -40 C, 1.60 V) and 7.22 ns (fast: ff, 100 C, 1.95 V), hold
slack 0.86 / 0.21 ns, each with a 5 % derate; zero routing DRC and antenna violations; the flow
took 0.8 minutes. Its bench (`logic`) runs the RTL under Icarus inside ngspice (d_cosim) against the
channel model: 0 failures in 26 checks, and the reset test in Icarus shows no unknown output.

## Model (`ttd_channel_model`)

`model/ttd_channel.va` (OpenVAF, `make model`; ngspice loads `build/model/ttd_channel.osdi` with
`pre_osdi`), ports `inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 vdd vss`, code pins switched
smoothly about vdd/2. `ddt` branches only: four sections of coupled flux (L +- M by the bridge's
state) with their banks and vernier bits, the input stage's conductance and pole, the end coils, the
far-end shaper, the amplifier's input, gain step and poles. Its default parameters are the tt fit;
the bench `model` fits them at each corner from block runs (section, bank, dummy bridge, shaper,
input stage, amplifier; core extracted) and compares the model with the channel at every code. In
the run below its own figures at tt / slow / fast: coarse span 43.79 / 47.41 / 40.32 ps, least fine
span 8.28 / 9.57 / 6.66 ps, fine step 0.252 to 0.676 / 0.380 to 0.763 / 0.128 to 0.587 ps. It is
compared at 1 GHz only: not its flatness, match or common mode. Records made on it, outside CI:
`docs/model-temp.md` (-40 to 85 C), `docs/model-tile.md` (four-channel tile, 1,000 draws),
`docs/model-squint.md` (16-element beam squint against a phase shifter).

## Noise figure (estimate)

From the design bench `noise` (`benches/design/noise.sp`, `signoff sim signoff/ttd.toml noise --corner tt`),
at coarse 0 and 4, fine 0, gain step 0. It is an **estimate**: ngspice has no periodic noise
analysis, and the codes are static pins here, so this is the small-signal noise (`.noise`) of the
DC-biased channel, core extracted and the rest schematic. The source is one differential EMF behind
50 ohm a side (noisy, at the circuit's temperature); the load is the next stage, 100 ohm
differential made noiseless (its noise belongs to the next stage's figure) and 100 fF a side; the
50 uA reference is an ideal, noiseless source, so its noise is not counted. NF = 10 log10(1 + (S_in -
4kT.100) / (4kT0.100)), with S_in the input-referred density at the differential EMF and T0 = 290 K.
The same deck checks that the kit's poly resistor makes thermal noise: a lone res_high_po (w 5.73,
l 2.08, 190.6 ohm) reads a noise density squared over 4kTR of 1.000 (printed `res_noise_ratio`),
and the NF formula with its source and load is checked on a matched 6.02 dB resistive pad a side,
whose NF is known (1 + (L - 1) T / T0: 6.133 dB at 27 C): it reads 6.133 dB (`nf_pad_db`).

The figure is high (about 24 dB, generated table below): the channel is a lossy passive line between a
matched common-gate input, whose near termination takes part of the signal, and a low-gain output
amplifier (|Sdd21| about -12 dB in all at tt); most of the output noise arises after the line's
loss. No row holds it. The share of each block is not split here.

## S-parameters (Touchstone)

`make touchstone` runs the design bench `sparam` (`benches/design/sparam.sp`, tt, core extracted, rest
schematic) and writes `build/touchstone/ttd_c{C}_f{F}.s4p` for all 80 codes (coarse 0..4, fine 0..15,
gain step of the gain plan): single-ended four-ports, ports 1 / 2 = inp / inn, 3 / 4 = outp / outn,
50 ohm each, 0.1 to 6.1 GHz in 20 MHz steps; each file's comment lines name the run and its commit.
Each port is driven in turn through 50 ohm with the other three terminated in 50 ohm; the inputs sit
at the stated level, the outputs' terminations are AC-coupled (1 uF, bench side), and the next
stage's 100 fF a side is **left out** (the files describe the channel alone). The target then reads
coarse 4, fine 0 back, adds the 100 fF a side, forms Sdd21 and Sdd11 (scikit-rf `se2gmm`), and fails
unless |Sdd21| and group delay at 1 GHz and the worst Sdd11 over 0.5 to 2.5 GHz agree with the ac
bench's own (run by the same target) within 0.01 dB, 0.05 ps and 0.05 dB. Run once here
(`signoff sim signoff/ttd.toml sparam --corner tt` of commit f6794d4, core extracted, rest schematic,
against the ac folder of the whole run of 4e77994, the same circuit): coarse 4, fine 0 reads
-11.709 dB, 181.34 ps and -14.81 dB in both; coarse 0, fine 0 -11.715 dB, 137.50 ps and -14.81 dB
in both. The .s4p files are generated
data and are not committed.

## Area

The drawn section core only (generated table below: GDS bounding boxes of `make layout`). The
transformers, end coils, input stage, bias loop, far-end network and amplifier are not drawn; their
area is not given here.

## Figures

Every figure below is generated (`make datasheet DS_LABEL="..."`, `meas/datasheet.py`) from a whole
run of both configurations (`signoff run signoff/ttd.toml`, `signoff run signoff/ttd_core.toml`,
which leave `build/signoff/ttd` and `build/signoff/ttd_core`), its wrdata files, the drawn cells' GDS,
and the noise bench run by the same target. A row that the run holds no figure for prints "not yet
run", never a number; each figure's column "measured on" says model, schematic,
extracted, or "core extracted, rest schematic" (the channel benches: the drawn section core extracted
in every section, every other block on its schematic). The status column is signoff's own verdict
on the row in that run.

<!-- GENERATED_BEGIN: meas.datasheet writes from here; edit meas/datasheet.py, not this part -->
*Generated by `meas/datasheet.py` (`make datasheet`, `python3 -m meas.datasheet build/signoff/ttd build/signoff/ttd_core --doc docs/datasheet.md --png docs/datasheet --label ...`) from `build/signoff/ttd/spec/values.csv`, `build/signoff/ttd/report.json`, the run's wrdata files, `build/signoff/ttd_core/spec/values.csv` and the drawn cells' GDS. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c), commit 86ff4b7. Do not edit this part by hand.*

### Every row of the channel (`signoff/ttd.toml`), signoff verdict of the run: PASS

Corners: tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, 85 C, res and cap low). "core extracted, rest schematic": the drawn section core (ttd_hbridge, ttd_capbank) extracted (capacitance) in every section, every other block its schematic; signoff labels such rows "on the schematic".

| row | limit | tt | slow | fast | measured on | signoff |
|---|---|---|---|---|---|---|
| `coarse_span`: group delay at 1 GHz, fine code 0: coarse code 4 minus coarse code 0 | >= 36 ps | 43.84 ps | 47.39 ps | 40.43 ps | core extracted, rest schematic | pass |
| `gd_flatness`: worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every coarse and fine code | <= 5 % | 1.730 % | 1.898 % | 1.798 % | core extracted, rest schematic | pass |
| `fine_span`: smallest fine span (fine 15 minus fine 0 at 1 GHz) over the five coarse codes | >= 6 ps | 8.255 ps | 9.499 ps | 6.708 ps | core extracted, rest schematic | pass |
| `fine_step`: largest step between adjacent fine codes at 1 GHz, any coarse code | <= 2 ps | 0.6957 ps | 0.7634 ps | 0.6164 ps | core extracted, rest schematic | pass |
| `fine_monotonic`: smallest step between adjacent fine codes at 1 GHz, any coarse code; below zero is a reversal | >= 0 ps | 0.2498 ps | 0.3804 ps | 0.1224 ps | core extracted, rest schematic | pass |
| `s11`: worst differential input return (Sdd11) over 0.5 to 2.5 GHz, every code | <= -8 dB | -14.74 dB | -14.11 dB | -14.22 dB | core extracted, rest schematic | pass |
| `gain_spread`: largest minus smallest \|Sdd21\| at 1 GHz over every coarse and fine code, the gain step of each coarse code applied | <= 1.5 dB | 0.06912 dB | 0.1148 dB | 0.05406 dB | core extracted, rest schematic | pass |
| `mismatch`: untrimmed group-delay difference of two channel instances at the maximum code (coarse 4, fine 15), 1 GHz | <= 1 ps (sigma, 30 samples) | 0.4240 ps (sigma of 30 samples) |  |  | core extracted, rest schematic | pass |
| `supply_current`: largest supply current over the gain steps, taken from a settled transient | <= 18 mA | 14.20 mA |  |  | core extracted, rest schematic | pass |
| `gd_flatness_3ghz`: stretch: group delay within 5% of its 1 GHz value over 0.5 to 3 GHz, every code | <= 5 % | 2.215 % | 3.410 % | 3.226 % | core extracted, rest schematic | stretch: printed, gates nothing |
| `function_tt`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 43.56 ps |  |  | core extracted, rest schematic | pass |
| `function`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 43.56 ps | 47.09 ps | 40.44 ps | core extracted, rest schematic | pass |
| `edge_vs_ac`: \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, both from the same run | <= 3 % | 0.6376 % | 0.6502 % | 0.03145 % | core extracted, rest schematic | pass |
| `cm_phase_margin`: phase margin of the amplifier's tail common-mode loop, worst gain step | >= 50 deg | 87.31 deg | 86.58 deg | 88.16 deg | schematic | pass |
| `startup`: amplifier output common mode against its reference after a 1 us supply ramp and 10 us of settling, worst gain step | <= 50 mV | 3.054 mV | 2.951 mV | 3.088 mV | schematic | pass |
| `input_loop_phase_margin`: phase margin of the input stage's gate-bias loop (replica and error amplifier), broken at the error amplifier's output, source attached at its stated level and source open, worse of the two | >= 50 deg | 78.62 deg | 83.70 deg | 74.48 deg | schematic | pass |
| `input_startup`: input stage's gate-bias loop: regulated replica node against its reference after a 1 us supply ramp and 10 us of settling, source attached at its stated level | <= 50 mV | 0.2103 mV | 0.3815 mV | 0.01334 mV | schematic | pass |
| `model_agreement`: worst \|model - extracted channel\| / extracted group delay at 1 GHz over every code; model fitted from block runs at the same corner | <= 3 % | 0.6650 % | 0.8476 % | 0.5771 % | model | pass |
| `logic_bench`: mismatches of the self-checking bench against its reference model, plus unknown outputs after reset in Icarus | <= 0 | 0 |  |  | RTL simulation | pass |
| `logic_setup_slack`: worst setup slack of the routed control logic over the slow and fast corners | >= 0 ns | 5.967 ns |  |  | routed block | pass |
| `logic_hold_slack`: worst hold slack of the routed control logic over the slow and fast corners | >= 0 ns | 0.2097 ns |  |  | routed block | pass |
| `logic_violations`: routing, antenna and DRC violations of the routed control logic | <= 0 | 0 |  |  | routed block | pass |
| `edge_vs_ac_fast_1v71` (project row): \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, fast corner at 1.71 V | <= 3 % |  |  | 0.3151 % (vdd=1.71) | core extracted, rest schematic | pass |
| `gd_flatness_fast_1v71` (project row): worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every code, fast corner at 1.71 V | <= 5 % |  |  | 1.770 % (vdd=1.71) | core extracted, rest schematic | pass |

### The drawn core on its own (`signoff/ttd_core.toml`), signoff verdict: PASS

| row | limit | tt | slow | fast | measured on | signoff |
|---|---|---|---|---|---|---|
| `section_step`: one section (lumped transformer, drawn bridge and banks, extracted) between 50 ohm per side: group delay at 1 GHz, fine code 0, coarse bit 1 minus coarse bit 0; a quarter of the channel's 36 ps coarse span | >= 9 ps | 11.06 ps | 11.95 ps | 10.28 ps | extracted | pass |

### Gain and output match (ac bench, fine 0, gain step of the gain plan)

| corner | Sdd21 coarse 0 | Sdd21 coarse 1 | Sdd21 coarse 2 | Sdd21 coarse 3 | Sdd21 coarse 4 | gain step | worst Sdd22, 0.5..2.5 GHz, every gain step |
|---|---|---|---|---|---|---|---|
| tt | -11.72 dB | -11.70 dB | -11.71 dB | -11.72 dB | -11.71 dB | 0 | -19.8 dB |
| slow | -8.82 dB | -8.81 dB | -8.83 dB | -8.84 dB | -8.84 dB | 0 | -16.4 dB |
| fast | -14.99 dB | -14.97 dB | -14.97 dB | -14.97 dB | -14.96 dB | 0 | -23.1 dB |
| fast_vdd_1.71 | -15.20 dB | -15.18 dB | -15.18 dB | -15.18 dB | -15.17 dB | 0 | -22.9 dB |

### Delay at 1 GHz (ac bench, fine 0)

| corner | coarse 0 | coarse 1 | coarse 2 | coarse 3 | coarse 4 | fine span, least over coarse |
|---|---|---|---|---|---|---|
| tt | 137.5 ps | 148.4 ps | 159.5 ps | 170.4 ps | 181.3 ps | 8.26 ps |
| slow | 140.2 ps | 152.1 ps | 164.0 ps | 175.8 ps | 187.6 ps | 9.50 ps |
| fast | 131.0 ps | 141.1 ps | 151.3 ps | 161.4 ps | 171.4 ps | 6.71 ps |

### Noise figure, estimate (noise bench, tt; run: signoff sim signoff/ttd.toml noise --corner tt, commit 86ff4b7)

| code | NF at 1 GHz | worst NF, 0.5..2.5 GHz |
|---|---|---|
| coarse 0, fine 0 | 23.6 dB | 24.9 dB |
| coarse 4, fine 0 | 23.6 dB | 24.9 dB |

### Area of the drawn cells (GDS bounding boxes, `make layout`)

| cell | width | height | area |
|---|---|---|---|
| ttd_hbridge | 35.92 um | 21.92 um | 787 um^2 |
| ttd_capbank | 136.84 um | 36.92 um | 5052 um^2 |
| a section's drawn core (two banks, one bridge), sum of boxes | | | 10892 um^2 |
| the channel's drawn cells (four sections, two end bridges), sum of boxes | | | 45141 um^2 |

### Curves

![Group delay of the five coarse codes (fine 0) over frequency; tt solid, slow dashed, fast dotted; the grey band is the specified 0.5 to 2.5 GHz](datasheet/gd_coarse.png)

*Group delay of the five coarse codes (fine 0) over frequency; tt solid, slow dashed, fast dotted; the grey band is the specified 0.5 to 2.5 GHz. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c), commit 86ff4b7.*

![Delay added by the fine code at 1 GHz, each coarse code, tt / slow / fast](datasheet/fine_steps.png)

*Delay added by the fine code at 1 GHz, each coarse code, tt / slow / fast. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c), commit 86ff4b7.*

![|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit)](datasheet/sparams.png)

*|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit). Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c), commit 86ff4b7.*

![The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step](datasheet/edge.png)

*The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c), commit 86ff4b7.*

![|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run](datasheet/gain_corners.png)

*|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c), commit 86ff4b7.*

![Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt](datasheet/noise.png)

*Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt. Run: signoff sim signoff/ttd.toml noise --corner tt, commit 86ff4b7.*
<!-- GENERATED_END -->

The drawn section core (`make core-png`, from the built GDS): ![the drawn section core: capacitor
bank above, H-bridge below](core.png)
