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
*Generated by `meas/datasheet.py` (`make datasheet`, `python3 -m meas.datasheet build/signoff/ttd build/signoff/ttd_core --doc docs/datasheet.md --png docs/datasheet --label ...`) from `build/signoff/ttd/spec/values.csv`, `build/signoff/ttd/report.json`, the run's wrdata files, `build/signoff/ttd_core/spec/values.csv` and the drawn cells' GDS. Run: signoff run signoff/ttd.toml and signoff run signoff/ttd_core.toml, commit 9fd98f9 (SIGNOFF PASS both; 16.4 minutes for ttd on 8 shared cores). Do not edit this part by hand.*

### Summary for the receive path (the run named above; core extracted, rest schematic)

| item | tt | slow | fast | fast_rchigh | slow_rclow | conditions |
|---|---|---|---|---|---|---|
| Frequency range | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | the specified band; flatness, Sdd11 and gain rows hold over it |
| Delay range at 1 GHz, 80 states (least to most) | 127.6 to 179.9 ps | 126.5 to 184.1 ps | 126.0 to 173.4 ps | 130.4 to 188.3 ps | 122.8 to 170.2 ps | coarse 0..4 (thermometer c1..c4) x fine 0..15 (binary f3..f0) |
| Coarse step (fit) | 10.97 ps | 11.90 ps | 10.10 ps | 11.86 ps | 10.17 ps | least-squares state map t0 + coarse T_c + fine T_f |
| Fine step, LSB (fit) | 0.565 ps | 0.660 ps | 0.469 ps | 0.693 ps | 0.452 ps | same fit |
| Delay error against the state map, peak | 0.227 ps | 0.253 ps | 0.232 ps | 0.227 ps | 0.258 ps | 80 states, 1 GHz |
| Delay error against the state map, rms | 0.119 ps | 0.116 ps | 0.128 ps | 0.116 ps | 0.125 ps | 80 states, 1 GHz |
| Largest gap between neighbouring states | 2.66 ps | 2.30 ps | 3.09 ps | 1.67 ps | 3.53 ps | the 80 delays sorted; above the fine step where the vernier does not bridge the coarse step |
| Gain Sdd21 at 1 GHz, coarse 0 fine 0 | -10.98 dB | -8.71 dB | -13.20 dB | -12.35 dB | -10.09 dB | gain step 0; the gain step raises it by up to 3 dB |
| Output return Sdd22, 0.5..2.5 GHz, worst | -19.3 dB | -17.1 dB | -19.7 dB | -16.0 dB | -20.5 dB | the four gain steps |
| Noise figure at 1 GHz, estimate (.noise; no row) | 21.17 dB | 18.58 dB | 23.22 dB | 23.25 dB | 18.89 dB | coarse 0 and 4, worse of the two; split by block below |
| Group-delay flatness, 0.5..2.5 GHz, worst state (row `gd_flatness`, <= 5 %) | 2.93 % | 2.07 % | 2.79 % | 3.80 % | 1.48 % | every one of the 80 states |
| Input return Sdd11, 0.5..2.5 GHz, worst state (row `s11`, <= -8 dB) | -14.7 dB | -14.1 dB | -14.1 dB | -14.0 dB | -14.2 dB | every one of the 80 states |
| Termination error, near and far R_T, worst of the four (row `rterm_error`, <= 3 %) | 0.32 % | 1.41 % | 1.75 % | 1.07 % | 0.72 % | servoed by ttd_rtref against the external 2.10 kohm on rref (exact in the benches) |
| Gain spread over the 80 states, 1 GHz (row `gain_spread`, <= 1.5 dB) | 0.06 dB | 0.08 dB | 0.06 dB | 0.10 dB | 0.07 dB | gain step of the gain plan |
| Stability: smallest mu factor, 10 MHz..40 GHz (row `stability_mu`, >= 1 1) | 1.05 | 1.04 | 1.06 | 1.05 | 1.05 | differential and common mode, worse |
| Supply current (row `supply_current`, <= 18 mA) | 16.96 mA | not held | not held | not held | not held | settled transient, worst gain step |
| Power-down current (supply and source) (row `pd_current`, <= 10 uA) | 0.05 uA | not held | not held | not held | not held | settled transient, pd high |
| Power-down current (supply and source) (row `pd_current_fast`, <= 50 uA) | not held | not held | 3.94 uA | not held | not held | settled transient, pd high |
| Wake-up from pd to delay within 0.5 ps and gain within 0.1 dB (row `wake_up`, <= 1 us) | 0.683 us | 0.738 us | 0.619 us | 0.756 us | 0.678 us | 1 GHz tone |
| Gain deviation over a -10 dBm burst, first 100 ns (row `burst_gain_dev`, <= 0.1 dB) | 0.006 dB | not held | not held | not held | not held | 1 GHz tone |
| Channel matching: sigma of two channels' delay difference (row `mismatch`, <= 1 ps (sigma, 30 samples)) | 0.64 ps | not held | not held | not held | not held | 30 fixed-seed samples, coarse 4 fine 15 |

Input P1dB, IIP3, rejection, code switching and the burst at both levels: the section "Large signal, rejection, code switching and burst" below.

### Pins (`ttd_channel`, in port order, as in `spice/ttd_channel.spice`)

| pin | direction | level and load |
|---|---|---|
| inp, inn | RF in | 100 ohm differential, DC-coupled. The source's DC level is vdd x 0.7 a side, behind 50 ohm a side (README, "Input level"); every bench holds it there. |
| outp, outn | RF out | 100 ohm differential. Output common mode held by the tail CMFB to vcmr; the next stage must draw no DC current (AC-coupled, or gates), as the benches' floating 100 ohm load with 100 fF a side. |
| c1..c4 | in, static | coarse thermometer, CMOS 0 / vdd: coarse code n sets c1..cn (n = 0..4). |
| f0..f3 | in, static | fine word, binary, CMOS 0 / vdd; one word drives all four sections. |
| g0, g1 | in, static | amplifier gain step, CMOS 0 / vdd: step = 2 g1 + g0; step 3 is the highest gain. |
| pd | in, static | power-down, CMOS 0 / vdd, high = off: every bias off (bias tree, input stage and its gate-bias loop, amplifier, CMFB, the terminations' servo ttd_rtref, whose output then holds the R_T gates at vss), the reference refused; no node floats. Codes keep their meaning. Rows `pd_current`, `pd_current_fast`, `wake_up`. |
| iref | in | bias reference, 50 uA pushed in (into a diode NMOS behind an lvt switch that opens in power-down). |
| rref | out, to an external resistor | the terminations' reference: an external resistor of 2.10 kohm, 1 %, temperature coefficient 100 ppm/K or less, from rref to ground; the channel sources 50 uA into it (about 105 mV). Its tolerance and temperature coefficient add directly to both terminations' error (below). |
| vdd, vss | supply | 1.71 to 1.89 V; -40 to 85 C. |

**rref and the terminations' servo.** Behind rref is ttd_rtref: it servos a replica of two termination units against the external resistor and drives the triode gates of both R_T (near in ttd_input, 43.4 ohm a side; far in ttd_amp, 38.6 ohm a side). The resistor's tolerance and temperature coefficient add directly to both terminations' error: the benches hold an exact 2.10 kohm, and the specification's rows are judged with it. The servo holds both within 3 % over the five corners (project row `rterm_error`, bench `rterm`); this run: tt 0.3225 %, slow 1.405 %, fast 1.745 %, fast_rchigh 1.070 %, slow_rclow 0.7197 %. Its loop's phase margin and its start-up: rows `rt_phase_margin` and `rt_startup` (below).

### Every row of the channel (`signoff/ttd.toml`), signoff verdict of the run: PASS

Corners: tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, 85 C, res and cap low), fast_rchigh (ff, 1.71 V, 85 C, res and cap high) and slow_rclow (ss, 1.71 V, -40 C, res and cap low). The corners fast_rchigh and slow_rclow cross the transistors' corner with the opposite res and cap corner at the low supply: the first three did not bound the band's delay (design review L15). "not yet run": the row is held at that corner and the run holds no figure for it (its status cell names such corners); "not held": the configuration does not hold the row at that corner. "core extracted, rest schematic": the drawn section core (ttd_hbridge, ttd_capbank) extracted (capacitance) in every section, every other block its schematic; signoff labels such rows "on the schematic".

| row | limit | tt | slow | fast | fast_rchigh | slow_rclow | measured on | signoff |
|---|---|---|---|---|---|---|---|---|
| `coarse_span`: group delay at 1 GHz, fine code 0: coarse code 4 minus coarse code 0 | >= 36 ps | 43.93 ps | 47.75 ps | 40.34 ps | 47.60 ps | 40.64 ps | core extracted, rest schematic | pass |
| `gd_flatness`: worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every coarse and fine code | <= 5 % | 2.925 % | 2.071 % | 2.792 % | 3.800 % | 1.484 % | core extracted, rest schematic | pass |
| `fine_span`: smallest fine span (fine 15 minus fine 0 at 1 GHz) over the five coarse codes | >= 6 ps | 8.377 ps | 9.751 ps | 6.954 ps | 10.24 ps | 6.682 ps | core extracted, rest schematic | pass |
| `fine_step`: largest step between adjacent fine codes at 1 GHz, any coarse code | <= 2 ps | 0.7043 ps | 0.7679 ps | 0.6338 ps | 0.8187 ps | 0.6375 ps | core extracted, rest schematic | pass |
| `fine_monotonic`: smallest step between adjacent fine codes at 1 GHz, any coarse code; below zero is a reversal | >= 0 ps | 0.2538 ps | 0.3930 ps | 0.1260 ps | 0.3788 ps | 0.1520 ps | core extracted, rest schematic | pass |
| `s11`: worst differential input return (Sdd11) over 0.5 to 2.5 GHz, every code | <= -8 dB | -14.74 dB | -14.09 dB | -14.14 dB | -14.04 dB | -14.16 dB | core extracted, rest schematic | pass |
| `gain_spread`: largest minus smallest \|Sdd21\| at 1 GHz over every coarse and fine code, the gain step of each coarse code applied | <= 1.5 dB | 0.06114 dB | 0.08448 dB | 0.06025 dB | 0.09898 dB | 0.06703 dB | core extracted, rest schematic | pass |
| `mismatch`: untrimmed group-delay difference of two channel instances at the maximum code (coarse 4, fine 15), 1 GHz | <= 1 ps (sigma, 30 samples) | 0.6444 ps (sigma of 30 samples) | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `supply_current`: largest supply current over the gain steps, taken from a settled transient | <= 18 mA | 16.96 mA | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `gd_flatness_3ghz`: stretch: group delay within 5% of its 1 GHz value over 0.5 to 3 GHz, every code | <= 5 % | 4.091 % | 2.913 % | 3.876 % | 5.058 % | 2.236 % | core extracted, rest schematic | stretch: printed, gates nothing |
| `function_tt`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 44.11 ps | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `function`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 44.11 ps | 47.79 ps | 40.90 ps | 47.16 ps | 41.72 ps | core extracted, rest schematic | pass |
| `edge_vs_ac`: \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, both from the same run | <= 3 % | 0.4039 % | 0.09062 % | 1.378 % | 0.9179 % | 2.649 % | core extracted, rest schematic | pass |
| `cm_phase_margin`: phase margin of the amplifier's tail common-mode loop, worst gain step | >= 50 deg | 70.97 deg | 67.19 deg | 74.36 deg | 67.98 deg | 75.14 deg | schematic | pass |
| `startup`: amplifier output common mode against its reference after a 1 us supply ramp and 10 us of settling, worst gain step | <= 50 mV | 1.468 mV | 1.653 mV | 1.297 mV | 1.460 mV | 1.875 mV | schematic | pass |
| `input_loop_phase_margin`: phase margin of the input stage's gate-bias loop (replica and error amplifier), broken at the error amplifier's output, source attached at its stated level and source open, worse of the two | >= 50 deg | 65.69 deg | 72.00 deg | 61.36 deg | 70.65 deg | 62.88 deg | schematic | pass |
| `input_startup`: input stage's gate-bias loop: regulated replica node against its reference after a 1 us supply ramp and 10 us of settling, source attached at its stated level | <= 50 mV | 0.2109 mV | 0.3829 mV | 0.01277 mV | 0.07189 mV | 0.3826 mV | schematic | pass |
| `model_agreement`: worst \|model - extracted channel\| / extracted group delay at 1 GHz over every code; model fitted from block runs at the same corner | <= 3 % | 1.487 % | 1.720 % | 1.253 % | 1.595 % | 1.554 % | model | pass |
| `logic_bench`: mismatches of the self-checking bench against its reference model, plus unknown outputs after reset in Icarus | <= 0 | 0 | not held | not held | not held | not held | RTL simulation | pass |
| `logic_setup_slack`: worst setup slack of the routed control logic over the slow and fast corners | >= 0 ns | 5.967 ns | not held | not held | not held | not held | routed block | pass |
| `logic_hold_slack`: worst hold slack of the routed control logic over the slow and fast corners | >= 0 ns | 0.2097 ns | not held | not held | not held | not held | routed block | pass |
| `logic_violations`: routing, antenna and DRC violations of the routed control logic | <= 0 | 0 | not held | not held | not held | not held | routed block | pass |
| `rterm_error` (project row): worst \|R / R_design - 1\| of the four built terminations (near and far, each side) at small signal from the whole channel's operating point (coarse 0, fine 0, gain step 0); R_design 43.4 ohm near, 38.6 ohm far (their values at tt) | <= 3 % | 0.3225 % | 1.405 % | 1.745 % | 1.070 % | 0.7197 % | core extracted, rest schematic | pass |
| `rt_phase_margin` (project row): phase margin of the servo's loop, broken at the error amplifier's output vrt by a Tian probe (Middlebrook's double injection), loaded by the replica gate and a real ttd_input's and ttd_amp's termination gates at their DC state | >= 50 deg | 68.27 deg | 64.32 deg | 68.59 deg | 74.32 deg | 56.77 deg | schematic | pass |
| `rt_startup` (project row): \|v(replica node) / v(rref) - 1\| of ttd_rtref 10 us after a 1 us supply ramp (the 50 uA ramps with the supply, the external 2.10 kohm does not), worst gain step; a servo output within 0.15 V of a rail fails the bench | <= 1 % | 0.2478 % | 0.1764 % | 0.3118 % | 0.3241 % | 0.1714 % | schematic | pass |
| `pd_current` (project row): supply current plus the source's current (magnitudes) with pd high, averaged over 4 to 5 us of a transient after pd rises at 0.1 us; bench reference a kit PMOS mirror with compliance | <= 10 uA | 0.05128 uA | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `pd_current_fast` (project row): as pd_current, at the fast corner | <= 50 uA | not held | not held | 3.944 uA | not held | not held | core extracted, rest schematic | pass |
| `wake_up` (project row): from the pd falling edge, time after which every cycle of a 1 GHz tone through the waking channel stays within 0.5 ps of delay and 0.1 dB of gain of the same cycle through a copy that was never off (coarse 2, fine 8, gain step 0) | <= 1 us | 0.6835 us | 0.7375 us | 0.6185 us | 0.7565 us | 0.6785 us | core extracted, rest schematic | pass |
| `edge_vs_ac_fast_1v71` (project row): \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, fast corner at 1.71 V | <= 3 % | not held | not held | 1.257 % (vdd=1.71) | not held | not held | core extracted, rest schematic | pass |
| `gd_flatness_fast_1v71` (project row): worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every code, fast corner at 1.71 V | <= 5 % | not held | not held | 2.842 % (vdd=1.71) | not held | not held | core extracted, rest schematic | pass |
| `burst_gain_dev` (project row): largest \|gain of a period - settled gain\| over 3 to 100 ns after a 1 GHz tone switches on at -10 dBm available, coarse 0 fine 0 | <= 0.1 dB | 0.006081 dB | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `stability_mu` (project row): smallest Edwards-Sinsky mu factor of the differential and the common-mode two-port, 10 MHz to 40 GHz, codes (coarse, fine, gain step) (0, 0, 0), (2, 8, 1), (4, 15, 3) | >= 1 1 | 1.048 1 | 1.036 1 | 1.061 1 | 1.052 1 | 1.048 1 | core extracted, rest schematic | pass |

### The drawn core on its own (`signoff/ttd_core.toml`), signoff verdict: PASS

| row | limit | tt | slow | fast | fast_rchigh | slow_rclow | measured on | signoff |
|---|---|---|---|---|---|---|---|---|
| `section_step`: one section (lumped transformer, drawn bridge and banks, extracted) between 50 ohm per side: group delay at 1 GHz, fine code 0, coarse bit 1 minus coarse bit 0; a quarter of the channel's 36 ps coarse span | >= 9 ps | 11.06 ps | 11.95 ps | 10.28 ps | 11.92 ps | 10.30 ps | extracted | pass |

### Gain and output match (ac bench, fine 0, gain step of the gain plan)

| corner | Sdd21 coarse 0 | Sdd21 coarse 1 | Sdd21 coarse 2 | Sdd21 coarse 3 | Sdd21 coarse 4 | gain step | worst Sdd22, 0.5..2.5 GHz, every gain step |
|---|---|---|---|---|---|---|---|
| tt | -10.98 dB | -10.97 dB | -10.98 dB | -10.99 dB | -10.97 dB | 0 | -19.3 dB |
| slow | -8.71 dB | -8.71 dB | -8.72 dB | -8.73 dB | -8.72 dB | 0 | -17.1 dB |
| fast | -13.20 dB | -13.18 dB | -13.18 dB | -13.18 dB | -13.17 dB | 0 | -19.7 dB |
| fast_rchigh | -12.35 dB | -12.34 dB | -12.36 dB | -12.37 dB | -12.37 dB | 0 | -16.0 dB |
| slow_rclow | -10.09 dB | -10.07 dB | -10.07 dB | -10.07 dB | -10.06 dB | 0 | -20.5 dB |
| fast_vdd_1.71 | -13.66 dB | -13.65 dB | -13.65 dB | -13.65 dB | -13.64 dB | 0 | -19.7 dB |

### Delay at 1 GHz (ac bench, fine 0)

| corner | coarse 0 | coarse 1 | coarse 2 | coarse 3 | coarse 4 | fine span, least over coarse |
|---|---|---|---|---|---|---|
| tt | 127.6 ps | 138.5 ps | 149.5 ps | 160.5 ps | 171.5 ps | 8.38 ps |
| slow | 126.5 ps | 138.4 ps | 150.3 ps | 162.2 ps | 174.3 ps | 9.75 ps |
| fast | 126.0 ps | 136.0 ps | 146.1 ps | 156.2 ps | 166.3 ps | 6.95 ps |
| fast_rchigh | 130.4 ps | 142.2 ps | 154.2 ps | 166.1 ps | 178.0 ps | 10.24 ps |
| slow_rclow | 122.8 ps | 132.9 ps | 143.0 ps | 153.2 ps | 163.4 ps | 6.68 ps |

### Noise figure, estimate, and its split by block (noise bench; run: signoff sim signoff/ttd.toml noise --corner tt,slow,fast,fast_rchigh,slow_rclow, commit 5d8fc13)

| figure | tt | slow | fast | fast_rchigh | slow_rclow |
|---|---|---|---|---|---|
| NF at 1 GHz, coarse 0 fine 0 | 21.17 dB | 18.58 dB | 23.22 dB | 23.25 dB | 18.89 dB |
| worst NF 0.5..2.5 GHz, coarse 0 | 21.61 dB | 18.91 dB | 23.71 dB | 23.81 dB | 19.17 dB |
| NF at 1 GHz, coarse 4 fine 0 | 21.15 dB | 18.56 dB | 23.19 dB | 23.25 dB | 18.85 dB |
| worst NF 0.5..2.5 GHz, coarse 4 | 21.58 dB | 18.95 dB | 23.61 dB | 23.92 dB | 19.06 dB |
| output noise at 1 GHz, coarse 0: input stage | 1.2 % | 1.5 % | 1.0 % | 1.0 % | 1.4 % |
| output noise at 1 GHz, coarse 0: near R_T | 3.4 % | 4.3 % | 2.9 % | 2.8 % | 4.1 % |
| output noise at 1 GHz, coarse 0: line | 3.2 % | 3.5 % | 2.8 % | 3.1 % | 3.3 % |
| output noise at 1 GHz, coarse 0: far-end network | 15.4 % | 17.7 % | 13.5 % | 14.1 % | 16.9 % |
| output noise at 1 GHz, coarse 0: amplifier pair | 65.3 % | 63.0 % | 65.8 % | 67.4 % | 62.0 % |
| output noise at 1 GHz, coarse 0: cascodes, tail, code drivers | 1.0 % | 0.7 % | 1.3 % | 1.3 % | 0.7 % |
| output noise at 1 GHz, coarse 0: loads | 9.7 % | 8.1 % | 12.0 % | 9.6 % | 10.5 % |
| output noise at 1 GHz, coarse 0: CMFB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 0: bias | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % |
| output noise at 1 GHz, coarse 0: terminations' servo (ttd_rtref and the external rref) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 0: source | 0.8 % | 1.1 % | 0.6 % | 0.6 % | 1.0 % |
| output noise at 1 GHz, coarse 0: bench (code resistors) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: input stage | 1.2 % | 1.5 % | 1.0 % | 1.0 % | 1.4 % |
| output noise at 1 GHz, coarse 4: near R_T | 3.4 % | 4.3 % | 2.9 % | 2.8 % | 4.1 % |
| output noise at 1 GHz, coarse 4: line | 3.2 % | 3.6 % | 2.8 % | 3.2 % | 3.3 % |
| output noise at 1 GHz, coarse 4: far-end network | 15.0 % | 17.1 % | 13.4 % | 13.6 % | 16.7 % |
| output noise at 1 GHz, coarse 4: amplifier pair | 65.5 % | 63.4 % | 65.9 % | 67.7 % | 62.0 % |
| output noise at 1 GHz, coarse 4: cascodes, tail, code drivers | 1.0 % | 0.7 % | 1.3 % | 1.3 % | 0.7 % |
| output noise at 1 GHz, coarse 4: loads | 9.8 % | 8.2 % | 12.0 % | 9.6 % | 10.5 % |
| output noise at 1 GHz, coarse 4: CMFB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: bias | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % |
| output noise at 1 GHz, coarse 4: terminations' servo (ttd_rtref and the external rref) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: source | 0.8 % | 1.1 % | 0.6 % | 0.6 % | 1.1 % |
| output noise at 1 GHz, coarse 4: bench (code resistors) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |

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

![Group delay of the five coarse codes (fine 0) over frequency, a colour a coarse code; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot; the grey band is the specified 0.5 to 2.5 GHz](datasheet/gd_coarse.png)

*Group delay of the five coarse codes (fine 0) over frequency, a colour a coarse code; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot; the grey band is the specified 0.5 to 2.5 GHz. Run: signoff run signoff/ttd.toml and signoff run signoff/ttd_core.toml, commit 9fd98f9 (SIGNOFF PASS both; 16.4 minutes for ttd on 8 shared cores).*

![Delay added by the fine code at 1 GHz, each coarse code, a panel a corner: tt / slow / fast / fast_rchigh / slow_rclow](datasheet/fine_steps.png)

*Delay added by the fine code at 1 GHz, each coarse code, a panel a corner: tt / slow / fast / fast_rchigh / slow_rclow. Run: signoff run signoff/ttd.toml and signoff run signoff/ttd_core.toml, commit 9fd98f9 (SIGNOFF PASS both; 16.4 minutes for ttd on 8 shared cores).*

![|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit)](datasheet/sparams.png)

*|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit). Run: signoff run signoff/ttd.toml and signoff run signoff/ttd_core.toml, commit 9fd98f9 (SIGNOFF PASS both; 16.4 minutes for ttd on 8 shared cores).*

![The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step](datasheet/edge.png)

*The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step. Run: signoff run signoff/ttd.toml and signoff run signoff/ttd_core.toml, commit 9fd98f9 (SIGNOFF PASS both; 16.4 minutes for ttd on 8 shared cores).*

![|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot, fast_vdd_1.71 sparsely dotted](datasheet/gain_corners.png)

*|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot, fast_vdd_1.71 sparsely dotted. Run: signoff run signoff/ttd.toml and signoff run signoff/ttd_core.toml, commit 9fd98f9 (SIGNOFF PASS both; 16.4 minutes for ttd on 8 shared cores).*

![Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt](datasheet/noise.png)

*Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt. Run: signoff sim signoff/ttd.toml noise --corner tt,slow,fast,fast_rchigh,slow_rclow, commit 5d8fc13.*
<!-- GENERATED_END -->

The drawn section core (`make core-png`, from the built GDS): ![the drawn section core: capacitor
bank above, H-bridge below](core.png)
