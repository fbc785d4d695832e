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
 inp -50R-[input]-+-coil-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[shaper]-+-[L_T coil+R_T]---||-[amp: gain g1:0]- outp
 inn -50R-[     ]-+-coil-+      banks      +     banks       +     banks       +     banks       +-[m-der.]-+-[   far R_T   ]---||-[   tail CMFB   ]- outn
        |       R_T  e0      n0   c1        n1   c2           n2   c3          n3   c4          n4        e4                         100R diff load
   [inbias: replica, level-shifted error amplifier] -> vg (CG gates)
 iref -[bias]-> ibp (input, inbias), iba (amplifier), ibc (CMFB), ibr (rtref), vcmr (output CM reference)
 rref -[rtref: replica of two R_T units servoed to R_ext / 10]-> vrt (triode gates of the near and far R_T)
```

The 50R at the inputs and the 100R load are the source and the next stage, not part of the IP.

## Pins (`ttd_channel`)

The pin table, in the channel's port order, is generated with the figures below ("Pins"), and the
generator fails unless its order is that of `spice/ttd_channel.spice`. The benches drive the code
pins from ideal levels through 1 kohm (the drivers' estimate), push 50 uA into iref from an ideal
source, and hold an exact 2.10 kohm from rref to ground (the terminations' reference, with 1 pF of
pin and board).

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
transient at tt (idd bench). Of it, the amplifier draws 11.63 mA (amp_blk design bench at tt) and
the input stage with its loop 4.49 mA (input_blk design bench at tt; both a helper's runs on the
first servo, whose currents are those of the kept circuit); the terminations' servo ttd_rtref about
0.65 mA by its sizes (50 uA in its diode, 50 uA into rref, 500 uA into its replica, 50 uA in its
amplifier), the rest bias. With pd
high the channel draws microamperes (rows `pd_current`, `pd_current_fast`: supply and source current
together, from a settled transient, with the bench reference modelled as a kit PMOS mirror that has
compliance). Supply 1.71 to 1.89 V; temperature -40 to 85 C (the sign-off corners hold both ends).

## Control logic (`ttd_ctrl`)

Synthesisable SystemVerilog, one clock domain; it drives c1..c4, f0..f3, g0 g1 of one channel.

| pin | direction | function |
|---|---|---|
| clk | in | register clock; timed at 10 ns (100 MHz) |
| rst_n | in | asynchronous clear, active low: coarse 0, fine 0, gain step of coarse 0 (shortest delay) |
| wr_en, wr_coarse[2:0], wr_fine[3:0] | in | write the word into the shadow register (coarse 5..7 act as 4) |
| load | in | copy the decoded shadow to the outputs on one clock edge; a tile's channels share it |
| c[4:1], f[3:0], g[1:0] | out | to the channel's pins c1..c4 (thermometer), f0..f3 (fine word), g0 g1 (gain step); straight from flip-flops |

A write and a load on the same edge load the word written before it. Power-up state: after rst_n
the channel sits at coarse 0, fine 0 (the shortest delay) with its gain step; the logic does not
drive pd (a static pin of the channel today; the four-channel tile's logic will write it). Routed by the kit's stock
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
far-end shaper, the amplifier's input, gain step and poles; it has no pd pin. Its default
parameters are the tt fit of the amplifier before the quieter far end (the model bench does not use
them: it refits every parameter at each run); the bench `model` fits them at each corner from block runs (section, bank, dummy bridge, shaper,
input stage, amplifier; core extracted) and compares the model with the channel at every code. In
the run below its own figures at tt / slow / fast: coarse span 43.84 / 47.52 / 40.32 ps, least fine
span 8.25 / 9.60 / 6.60 ps, fine step 0.251 to 0.671 / 0.382 to 0.759 / 0.127 to 0.584 ps. It is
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

The figure (about 21 dB at tt, generated table below, with its split by block) comes from a lossy
passive line between a matched common-gate input, whose near termination takes part of the signal,
and a low-gain output amplifier (|Sdd21| about -11 dB in all at tt); most of the output noise arises
after the line's loss, two thirds of it in the amplifier's pair. No row holds it: the plan's 21 dB
aim is missed by about 0.2 dB at tt and stands on `signoff/pending` (design notes, "Receive path:
noise and stability", with its three attempts). It is worst at fast (about 24 dB), best at slow.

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
*Generated by `meas/datasheet.py` (`make datasheet`, `python3 -m meas.datasheet /work/ci/main/build/signoff/ttd /work/ci/main/build/signoff/ttd_core --doc docs/datasheet.md --png docs/datasheet --label ...`) from `/work/ci/main/build/signoff/ttd/spec/values.csv`, `/work/ci/main/build/signoff/ttd/report.json`, the run's wrdata files, `/work/ci/main/build/signoff/ttd_core/spec/values.csv` and the drawn cells' GDS. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c) inside .ci/run on a clean clone of commit 6357f0e. Do not edit this part by hand.*

### Summary for the receive path (the run named above; core extracted, rest schematic)

| item | tt | slow | fast | conditions |
|---|---|---|---|---|
| Frequency range | 0.5 to 2.5 GHz | | | the specified band; flatness, Sdd11 and gain rows hold over it |
| Delay range at 1 GHz, 80 states (least to most) | 126.1 to 178.5 ps | 131.0 to 188.3 ps | 118.6 to 166.1 ps | coarse 0..4 (thermometer c1..c4) x fine 0..15 (binary f3..f0) |
| Coarse step (fit) | 10.98 ps | 11.84 ps | 10.14 ps | least-squares state map t0 + coarse T_c + fine T_f |
| Fine step, LSB (fit) | 0.567 ps | 0.664 ps | 0.461 ps | same fit |
| Delay error against the state map, peak | 0.226 ps | 0.266 ps | 0.239 ps | 80 states, 1 GHz |
| Delay error against the state map, rms | 0.118 ps | 0.119 ps | 0.128 ps | 80 states, 1 GHz |
| Largest gap between neighbouring states | 2.63 ps | 2.23 ps | 3.26 ps | the 80 delays sorted; above the fine step where the vernier does not bridge the coarse step |
| Gain Sdd21 at 1 GHz, coarse 0 fine 0 | -11.03 dB | -8.32 dB | -14.18 dB | gain step 0; the gain step raises it by up to 3 dB |
| Output return Sdd22, 0.5..2.5 GHz, worst | -19.3 dB | -17.1 dB | -20.0 dB | the four gain steps |
| Noise figure at 1 GHz, estimate (.noise; no row) | 21.18 dB | 18.16 dB | 24.12 dB | coarse 0 and 4, worse of the two; split by block below |
| Group-delay flatness, 0.5..2.5 GHz, worst state (row `gd_flatness`, <= 5 %) | 2.30 % | 4.35 % | 3.05 % | every one of the 80 states |
| Input return Sdd11, 0.5..2.5 GHz, worst state (row `s11`, <= -8 dB) | -14.7 dB | -14.1 dB | -14.2 dB | every one of the 80 states |
| Gain spread over the 80 states, 1 GHz (row `gain_spread`, <= 1.5 dB) | 0.06 dB | 0.10 dB | 0.05 dB | gain step of the gain plan |
| Stability: smallest mu factor, 10 MHz..40 GHz (row `stability_mu`, >= 1 1) | 1.05 | 1.04 | 1.06 | differential and common mode, worse |
| Supply current (row `supply_current`, <= 18 mA) | 16.34 mA |  |  | settled transient, worst gain step |
| Power-down current (supply and source) (row `pd_current`, <= 10 uA) | 0.05 uA |  |  | settled transient, pd high |
| Power-down current (supply and source) (row `pd_current_fast`, <= 50 uA) |  |  | 3.94 uA | settled transient, pd high |
| Wake-up from pd to delay within 0.5 ps and gain within 0.1 dB (row `wake_up`, <= 1 us) | 0.445 us | 0.664 us | 0.343 us | 1 GHz tone |
| Gain deviation over a -10 dBm burst, first 100 ns (row `burst_gain_dev`, <= 0.1 dB) | 0.006 dB |  |  | 1 GHz tone |
| Channel matching: sigma of two channels' delay difference (row `mismatch`, <= 1 ps (sigma, 30 samples)) | 0.41 ps |  |  | 30 fixed-seed samples, coarse 4 fine 15 |

Input P1dB, IIP3, rejection, code switching and the burst at both levels: the section "Large signal, rejection, code switching and burst" below.

### Every row of the channel (`signoff/ttd.toml`), signoff verdict of the run: PASS

Corners: tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, 85 C, res and cap low). "core extracted, rest schematic": the drawn section core (ttd_hbridge, ttd_capbank) extracted (capacitance) in every section, every other block its schematic; signoff labels such rows "on the schematic".

| row | limit | tt | slow | fast | measured on | signoff |
|---|---|---|---|---|---|---|
| `coarse_span`: group delay at 1 GHz, fine code 0: coarse code 4 minus coarse code 0 | >= 36 ps | 43.95 ps | 47.62 ps | 40.42 ps | core extracted, rest schematic | pass |
| `gd_flatness`: worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every coarse and fine code | <= 5 % | 2.301 % | 4.346 % | 3.050 % | core extracted, rest schematic | pass |
| `fine_span`: smallest fine span (fine 15 minus fine 0 at 1 GHz) over the five coarse codes | >= 6 ps | 8.408 ps | 9.753 ps | 6.775 ps | core extracted, rest schematic | pass |
| `fine_step`: largest step between adjacent fine codes at 1 GHz, any coarse code | <= 2 ps | 0.7060 ps | 0.7776 ps | 0.6218 ps | core extracted, rest schematic | pass |
| `fine_monotonic`: smallest step between adjacent fine codes at 1 GHz, any coarse code; below zero is a reversal | >= 0 ps | 0.2548 ps | 0.3910 ps | 0.1240 ps | core extracted, rest schematic | pass |
| `s11`: worst differential input return (Sdd11) over 0.5 to 2.5 GHz, every code | <= -8 dB | -14.75 dB | -14.10 dB | -14.20 dB | core extracted, rest schematic | pass |
| `gain_spread`: largest minus smallest \|Sdd21\| at 1 GHz over every coarse and fine code, the gain step of each coarse code applied | <= 1.5 dB | 0.06052 dB | 0.1013 dB | 0.04816 dB | core extracted, rest schematic | pass |
| `mismatch`: untrimmed group-delay difference of two channel instances at the maximum code (coarse 4, fine 15), 1 GHz | <= 1 ps (sigma, 30 samples) | 0.4122 ps (sigma of 30 samples) |  |  | core extracted, rest schematic | pass |
| `supply_current`: largest supply current over the gain steps, taken from a settled transient | <= 18 mA | 16.34 mA |  |  | core extracted, rest schematic | pass |
| `gd_flatness_3ghz`: stretch: group delay within 5% of its 1 GHz value over 0.5 to 3 GHz, every code | <= 5 % | 3.317 % | 5.880 % | 4.304 % | core extracted, rest schematic | stretch: printed, gates nothing |
| `function_tt`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 44.18 ps |  |  | core extracted, rest schematic | pass |
| `function`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 44.18 ps | 47.49 ps | 41.43 ps | core extracted, rest schematic | pass |
| `edge_vs_ac`: \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, both from the same run | <= 3 % | 0.5190 % | 0.2643 % | 2.481 % | core extracted, rest schematic | pass |
| `cm_phase_margin`: phase margin of the amplifier's tail common-mode loop, worst gain step | >= 50 deg | 71.65 deg | 67.76 deg | 75.06 deg | schematic | pass |
| `startup`: amplifier output common mode against its reference after a 1 us supply ramp and 10 us of settling, worst gain step | <= 50 mV | 1.468 mV | 1.653 mV | 1.297 mV | schematic | pass |
| `input_loop_phase_margin`: phase margin of the input stage's gate-bias loop (replica and error amplifier), broken at the error amplifier's output, source attached at its stated level and source open, worse of the two | >= 50 deg | 65.69 deg | 72.00 deg | 61.36 deg | schematic | pass |
| `input_startup`: input stage's gate-bias loop: regulated replica node against its reference after a 1 us supply ramp and 10 us of settling, source attached at its stated level | <= 50 mV | 0.2109 mV | 0.3829 mV | 0.01277 mV | schematic | pass |
| `model_agreement`: worst \|model - extracted channel\| / extracted group delay at 1 GHz over every code; model fitted from block runs at the same corner | <= 3 % | 1.296 % | 1.553 % | 1.015 % | model | pass |
| `logic_bench`: mismatches of the self-checking bench against its reference model, plus unknown outputs after reset in Icarus | <= 0 | 0 |  |  | RTL simulation | pass |
| `logic_setup_slack`: worst setup slack of the routed control logic over the slow and fast corners | >= 0 ns | 5.967 ns |  |  | routed block | pass |
| `logic_hold_slack`: worst hold slack of the routed control logic over the slow and fast corners | >= 0 ns | 0.2097 ns |  |  | routed block | pass |
| `logic_violations`: routing, antenna and DRC violations of the routed control logic | <= 0 | 0 |  |  | routed block | pass |
| `pd_current` (project row): supply current plus the source's current (magnitudes) with pd high, averaged over 4 to 5 us of a transient after pd rises at 0.1 us; bench reference a kit PMOS mirror with compliance | <= 10 uA | 0.04960 uA |  |  | core extracted, rest schematic | pass |
| `pd_current_fast` (project row): as pd_current, at the fast corner | <= 50 uA |  |  | 3.944 uA | core extracted, rest schematic | pass |
| `wake_up` (project row): from the pd falling edge, time after which every cycle of a 1 GHz tone through the waking channel stays within 0.5 ps of delay and 0.1 dB of gain of the same cycle through a copy that was never off (coarse 2, fine 8, gain step 0) | <= 1 us | 0.4445 us | 0.6645 us | 0.3425 us | core extracted, rest schematic | pass |
| `edge_vs_ac_fast_1v71` (project row): \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, fast corner at 1.71 V | <= 3 % |  |  | 2.014 % (vdd=1.71) | core extracted, rest schematic | pass |
| `gd_flatness_fast_1v71` (project row): worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every code, fast corner at 1.71 V | <= 5 % |  |  | 2.492 % (vdd=1.71) | core extracted, rest schematic | pass |
| `burst_gain_dev` (project row): largest \|gain of a period - settled gain\| over 3 to 100 ns after a 1 GHz tone switches on at -10 dBm available, coarse 0 fine 0 | <= 0.1 dB | 0.006016 dB |  |  | core extracted, rest schematic | pass |
| `stability_mu` (project row): smallest Edwards-Sinsky mu factor of the differential and the common-mode two-port, 10 MHz to 40 GHz, codes (coarse, fine, gain step) (0, 0, 0), (2, 8, 1), (4, 15, 3) | >= 1 1 | 1.049 1 | 1.037 1 | 1.062 1 | core extracted, rest schematic | pass |

### The drawn core on its own (`signoff/ttd_core.toml`), signoff verdict: PASS

| row | limit | tt | slow | fast | measured on | signoff |
|---|---|---|---|---|---|---|
| `section_step`: one section (lumped transformer, drawn bridge and banks, extracted) between 50 ohm per side: group delay at 1 GHz, fine code 0, coarse bit 1 minus coarse bit 0; a quarter of the channel's 36 ps coarse span | >= 9 ps | 11.06 ps | 11.95 ps | 10.28 ps | extracted | pass |

### Gain and output match (ac bench, fine 0, gain step of the gain plan)

| corner | Sdd21 coarse 0 | Sdd21 coarse 1 | Sdd21 coarse 2 | Sdd21 coarse 3 | Sdd21 coarse 4 | gain step | worst Sdd22, 0.5..2.5 GHz, every gain step |
|---|---|---|---|---|---|---|---|
| tt | -11.03 dB | -11.02 dB | -11.02 dB | -11.03 dB | -11.02 dB | 0 | -19.3 dB |
| slow | -8.32 dB | -8.32 dB | -8.33 dB | -8.34 dB | -8.34 dB | 0 | -17.1 dB |
| fast | -14.18 dB | -14.16 dB | -14.16 dB | -14.16 dB | -14.15 dB | 0 | -20.0 dB |
| fast_vdd_1.71 | -14.40 dB | -14.39 dB | -14.39 dB | -14.39 dB | -14.37 dB | 0 | -20.0 dB |

### Delay at 1 GHz (ac bench, fine 0)

| corner | coarse 0 | coarse 1 | coarse 2 | coarse 3 | coarse 4 | fine span, least over coarse |
|---|---|---|---|---|---|---|
| tt | 126.1 ps | 137.0 ps | 148.0 ps | 159.0 ps | 170.1 ps | 8.41 ps |
| slow | 131.0 ps | 142.8 ps | 154.7 ps | 166.6 ps | 178.6 ps | 9.75 ps |
| fast | 118.6 ps | 128.7 ps | 138.8 ps | 149.0 ps | 159.0 ps | 6.78 ps |

### Noise figure, estimate, and its split by block (noise bench; run: signoff sim signoff/ttd.toml noise --corner tt,slow,fast, commit ed68b36)

| figure | tt | slow | fast |
|---|---|---|---|
| NF at 1 GHz, coarse 0 fine 0 | 21.18 dB | 18.16 dB | 24.12 dB |
| worst NF 0.5..2.5 GHz, coarse 0 | 21.59 dB | 18.63 dB | 24.35 dB |
| NF at 1 GHz, coarse 4 fine 0 | 21.16 dB | 18.15 dB | 24.09 dB |
| worst NF 0.5..2.5 GHz, coarse 4 | 21.56 dB | 18.67 dB | 24.25 dB |
| output noise at 1 GHz, coarse 0: input stage | 1.2 % | 1.7 % | 0.8 % |
| output noise at 1 GHz, coarse 0: near R_T | 3.2 % | 4.2 % | 2.4 % |
| output noise at 1 GHz, coarse 0: line | 3.2 % | 3.7 % | 2.7 % |
| output noise at 1 GHz, coarse 0: far-end network | 14.9 % | 17.1 % | 12.6 % |
| output noise at 1 GHz, coarse 0: amplifier pair | 65.9 % | 63.0 % | 67.6 % |
| output noise at 1 GHz, coarse 0: cascodes, tail, code drivers | 0.9 % | 0.8 % | 1.0 % |
| output noise at 1 GHz, coarse 0: loads | 9.8 % | 8.2 % | 12.2 % |
| output noise at 1 GHz, coarse 0: CMFB | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 0: bias | 0.1 % | 0.1 % | 0.1 % |
| output noise at 1 GHz, coarse 0: source | 0.8 % | 1.2 % | 0.5 % |
| output noise at 1 GHz, coarse 0: bench (code resistors) | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: input stage | 1.2 % | 1.7 % | 0.9 % |
| output noise at 1 GHz, coarse 4: near R_T | 3.2 % | 4.2 % | 2.4 % |
| output noise at 1 GHz, coarse 4: line | 3.3 % | 3.8 % | 2.7 % |
| output noise at 1 GHz, coarse 4: far-end network | 14.6 % | 16.4 % | 12.6 % |
| output noise at 1 GHz, coarse 4: amplifier pair | 66.1 % | 63.5 % | 67.6 % |
| output noise at 1 GHz, coarse 4: cascodes, tail, code drivers | 0.9 % | 0.9 % | 1.0 % |
| output noise at 1 GHz, coarse 4: loads | 9.8 % | 8.2 % | 12.2 % |
| output noise at 1 GHz, coarse 4: CMFB | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: bias | 0.1 % | 0.1 % | 0.1 % |
| output noise at 1 GHz, coarse 4: source | 0.8 % | 1.2 % | 0.5 % |
| output noise at 1 GHz, coarse 4: bench (code resistors) | 0.0 % | 0.0 % | 0.0 % |

### Large signal, rejection, code switching and burst (design benches, `make receive-path`)

Design benches run through `signoff sim signoff/ttd.toml` on commit 99c819a, 2026-12-23; figures as the benches print them (each run's run.log and post.log). Netlists: the drawn section core (ttd_hbridge, ttd_capbank) extracted, every other block schematic. Corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, 85 C, res and cap low). Input power is the available power of the 100 ohm differential source. Benches: `benches/design/p1db.sp`, `iip3.sp`, `rej.sp`, `codesw.sp`, `benches/rows/burst.sp` (design notes, "Receive path: large signal, rejection and switching").

#### Input 1 dB compression (p1db)

Settled: one transient a level, read over [40, 44] ns after the tone starts; first ns: read over [1, 2] ns, before the input stage's gate-bias loop moves. Small-signal Sdd21 from the -20 dBm run.

| figure | tt | slow | fast |
|---|---|---|---|
| 1 GHz, coarse 0: P1dB settled, dBm | -2.85 | -4.24 | -1.48 |
| 1 GHz, coarse 0: P1dB first ns, dBm | -2.26 | -3.81 | -0.73 |
| 1 GHz, coarse 0: settled - first ns, dB | -0.58 | -0.42 | -0.75 |
| 1 GHz, coarse 0: Sdd21 small signal, dB | -11.05 | -8.35 | -14.19 |
| 1 GHz, coarse 4: P1dB settled, dBm | -2.90 | -4.29 | -1.53 |
| 1 GHz, coarse 4: P1dB first ns, dBm | -2.32 | -3.86 | -0.78 |
| 1 GHz, coarse 4: settled - first ns, dB | -0.58 | -0.43 | -0.75 |
| 1 GHz, coarse 4: Sdd21 small signal, dB | -11.04 | -8.37 | -14.17 |
| 2 GHz, coarse 0: P1dB settled, dBm | -2.86 | -4.30 | -1.45 |
| 2 GHz, coarse 0: P1dB first ns, dBm | -2.25 | -3.85 | -0.68 |
| 2 GHz, coarse 0: settled - first ns, dB | -0.61 | -0.45 | -0.77 |
| 2 GHz, coarse 0: Sdd21 small signal, dB | -11.59 | -9.00 | -14.54 |
| 2 GHz, coarse 4: P1dB settled, dBm | -3.05 | -4.44 | -1.68 |
| 2 GHz, coarse 4: P1dB first ns, dBm | -2.46 | -3.99 | -0.93 |
| 2 GHz, coarse 4: settled - first ns, dB | -0.59 | -0.45 | -0.74 |
| 2 GHz, coarse 4: Sdd21 small signal, dB | -11.60 | -9.10 | -14.47 |

#### Third-order intercept (iip3)

Two tones 1.00 and 1.02 GHz, coarse 0, read over one common period (50 ns) after 60 ns; levels -20 and -14 dBm a tone.

| figure | tt | slow | fast |
|---|---|---|---|
| IIP3 from -20 dBm a tone, dBm | 6.09 | 4.91 | 7.33 |
| IIP3 from -14 dBm a tone, dBm | 6.02 | 4.77 | 7.27 |
| IM3 slope, dB/dB | 2.99 | 3.00 | 3.00 |

#### Rejection (rej)

AC; differential output against a common-mode EMF on both inputs (cm) and against the supply (sup); PSRR input-referred = differential gain (voutd / vsd) - sup. Nominal netlist at each corner, and below it the worst of 30 fixed-seed mismatch samples at tt (`--samples 30`).

| figure | tt | slow | fast |
|---|---|---|---|
| coarse 0, 0.1 GHz: CM to differential, dB | -82.8 | -79.1 | -86.7 |
| coarse 0, 0.1 GHz: supply to differential, dB | -65.7 | -65.7 | -66.2 |
| coarse 0, 0.1 GHz: PSRR input-referred, dB | 48.8 | 51.6 | 46.1 |
| coarse 0, 1 GHz: CM to differential, dB | -62.4 | -58.9 | -66.4 |
| coarse 0, 1 GHz: supply to differential, dB | -52.1 | -50.3 | -54.7 |
| coarse 0, 1 GHz: PSRR input-referred, dB | 35.1 | 36.0 | 34.5 |
| coarse 0, 2.5 GHz: CM to differential, dB | -51.4 | -48.2 | -55.3 |
| coarse 0, 2.5 GHz: supply to differential, dB | -40.5 | -38.6 | -43.3 |
| coarse 0, 2.5 GHz: PSRR input-referred, dB | 22.5 | 23.1 | 22.4 |
| coarse 4, 0.1 GHz: CM to differential, dB | -79.8 | -75.3 | -85.1 |
| coarse 4, 0.1 GHz: supply to differential, dB | -66.0 | -66.1 | -66.4 |
| coarse 4, 0.1 GHz: PSRR input-referred, dB | 49.1 | 51.9 | 46.3 |
| coarse 4, 1 GHz: CM to differential, dB | -49.8 | -46.1 | -54.7 |
| coarse 4, 1 GHz: supply to differential, dB | -50.7 | -48.4 | -53.6 |
| coarse 4, 1 GHz: PSRR input-referred, dB | 33.6 | 34.0 | 33.4 |
| coarse 4, 2.5 GHz: CM to differential, dB | -41.7 | -38.6 | -45.6 |
| coarse 4, 2.5 GHz: supply to differential, dB | -39.2 | -37.2 | -41.8 |
| coarse 4, 2.5 GHz: PSRR input-referred, dB | 21.2 | 21.6 | 21.0 |

Mismatch, tt, 30 samples (worst over samples of the worst over codes and frequencies):

| figure | worst of the samples | samples read |
|---|---|---|
| CM to differential, dB | -41.3 | 30 |
| supply to differential, dB | -36.1 | 30 |
| PSRR input-referred, dB | 18.1 | 30 |

#### Code switching (codesw)

No signal; each bit switched on through its 1 kohm bench resistor with a 100 ps edge, 30 ns apart (coarse 0 -> 1 -> 2 -> 3 -> 4, then fine 0 -> 8 at coarse 4). Glitch: largest excursion of the differential output; settling: to within 0.1 mV.

| figure | tt | slow | fast |
|---|---|---|---|
| c1: glitch, mV | 5.71 | 27.33 | 2.16 |
| c1: settling, ns | 10.4 | 13.1 | 8.3 |
| c2: glitch, mV | 5.72 | 27.34 | 2.17 |
| c2: settling, ns | 10.7 | 13.7 | 8.4 |
| c3: glitch, mV | 5.26 | 26.43 | 2.00 |
| c3: settling, ns | 9.3 | 12.0 | 7.4 |
| c4: glitch, mV | 5.26 | 26.41 | 2.38 |
| c4: settling, ns | 9.3 | 12.3 | 7.4 |
| f3: glitch, mV | 0.40 | 0.31 | 0.42 |
| f3: settling, ns | 0.8 | 0.9 | 0.7 |

#### Burst (burst; project row burst_gain_dev at tt, at most 0.1 dB)

A 1 GHz tone switched on, coarse 0; gain of each period from 3 to 100 ns after the start against the gain settled at 140 to 150 ns.

| figure | tt | slow | fast |
|---|---|---|---|
| -10 dBm: largest gain deviation, dB | 0.006 | 0.005 | 0.006 |
| -10 dBm: settled gain voutd/vsd, dB | -17.26 | -14.62 | -20.35 |
| -10 dBm: CG gate step, mV | -0.00 | 0.00 | 0.00 |

At the settled P1dB less 6 dB (-8.8 dBm, tt): largest gain deviation 0.008 dB, CG gate step 0.0 mV.

Runs that failed: 0.

### Area of the drawn cells (GDS bounding boxes, `make layout`)

| cell | width | height | area |
|---|---|---|---|
| ttd_hbridge | 35.92 um | 21.92 um | 787 um^2 |
| ttd_capbank | 136.84 um | 36.92 um | 5052 um^2 |
| a section's drawn core (two banks, one bridge), sum of boxes | | | 10892 um^2 |
| the channel's drawn cells (four sections, two end bridges), sum of boxes | | | 45141 um^2 |

### Curves

![Group delay of the five coarse codes (fine 0) over frequency; tt solid, slow dashed, fast dotted; the grey band is the specified 0.5 to 2.5 GHz](datasheet/gd_coarse.png)

*Group delay of the five coarse codes (fine 0) over frequency; tt solid, slow dashed, fast dotted; the grey band is the specified 0.5 to 2.5 GHz. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c) inside .ci/run on a clean clone of commit 6357f0e.*

![Delay added by the fine code at 1 GHz, each coarse code, tt / slow / fast](datasheet/fine_steps.png)

*Delay added by the fine code at 1 GHz, each coarse code, tt / slow / fast. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c) inside .ci/run on a clean clone of commit 6357f0e.*

![|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit)](datasheet/sparams.png)

*|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit). Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c) inside .ci/run on a clean clone of commit 6357f0e.*

![The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step](datasheet/edge.png)

*The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c) inside .ci/run on a clean clone of commit 6357f0e.*

![|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run](datasheet/gain_corners.png)

*|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml (signoff 1.6c) inside .ci/run on a clean clone of commit 6357f0e.*

![Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt](datasheet/noise.png)

*Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt. Run: signoff sim signoff/ttd.toml noise --corner tt,slow,fast, commit ed68b36.*
<!-- GENERATED_END -->

The drawn section core (`make core-png`, from the built GDS): ![the drawn section core: capacitor
bank above, H-bridge below](core.png)
