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
        |   R_T, trim e0     n0   c1        n1   c2           n2   c3          n3   c4          n4        e4                         100R diff load
   [inbias: replica, level-shifted error amplifier] -> vg (CG gates)
 iref -[bias]-> ibp (input, inbias), iba (amplifier), ibc (CMFB), ibr (rtref), vcmr (output CM reference)
 rref -[rtref: replica of two R_T units servoed to R_ext / 10]-> vrt (triode gates of the near and far R_T)
 t0..t5 -[trim: 6-bit MIM DAC at e0, 63 equal units a line; end coil 1.25 nH]
```

The 50R at the inputs and the 100R load are the source and the next stage, not part of the IP.

## Pins (`ttd_channel`)

The pin table, in the channel's port order, is generated with the figures below ("Pins"), and the
generator fails unless its order is that of `spice/ttd_channel.spice`. The benches drive the code
pins from ideal levels through 1 kohm (the drivers' estimate), push 50 uA into iref from an ideal
source, and hold an exact 2.10 kohm from rref to ground (the terminations' reference, with 1 pF of
pin and board; in the single-channel benches the channel's vss is that ground: on a chip the
resistor returns to the channel's vss, as the tile's rrefg pin). The trim pins sit at mid-code 32
(t5 high) in every bench but actrim (codes 0 and 63) and the tile's.

## Gain plan

One gain step for each coarse code, applied by the benches and by the control logic's look-up
(`gain_plan` in `rtl/ttd_ctrl.sv`).
The line's loss does not change with the code (gain spread 0.04 to 0.08 dB at the five corners with
one step: row `gain_spread` below), so every coarse code uses the same step, the highest, where no
segment of the amplifier's pair is crossed (design review L17; noise bench at tt on the channel
before its trim: NF 19.14 dB at step 3 against 21.17 dB at step 0):

| coarse code | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| gain step (2 g1 + g0) | 3 | 3 | 3 | 3 | 3 |

No row holds the channel's gain; it is stated below at each corner (|Sdd21| at 1 GHz, with the
100 fF a side of the next stage), and the lower gain steps trim it down by up to about 3 dB.

## Code changes

Every code pin may change while a signal passes. A coarse bit's bridge makes before it breaks (each
gate driver pulls up fast and down slowly), and a gain bit turns its new cascode on before the old
one off. With no tone, the largest differential output step over twelve toggles (c1 to c4 up and
down, g0 and g1 down and up, at step 3) is row `code_step` (at most 10 mV, aim 5 mV); with a 1 GHz
tone, the time until delay and gain stay within 0.5 ps and 0.1 dB of the final state is row
`code_settle` (at most 20 ns, aim 10 ns). Figures in the rows table below.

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

## Control logic (`ttd_tile_ctrl`)

Synthesisable SystemVerilog (`rtl/ttd_tile_ctrl.sv`, four `rtl/ttd_ctrl.sv`), one clock domain; it
drives the code pins of a tile's four channels. A word is written by address into that channel's
shadow register; one load strobe copies all four shadows, decoded, to the outputs on one clock edge.

| pin | direction | function |
|---|---|---|
| clk | in | register clock; timed at 10 ns (100 MHz) |
| rst_n | in | asynchronous clear, active low, every channel: coarse 0, fine 0, gain step of coarse 0 (3), trim 32 (mid-code), pd low (on) |
| wr_en, wr_addr[1:0] | in | write the word into channel wr_addr's shadow register (the others keep theirs) |
| wr_coarse[2:0] | in | coarse code 0..7 (5..7 act as 4): the thermometer c1..c4 |
| wr_fine[3:0] | in | fine word 0..15, binary, f3 the MSB |
| wr_trim[5:0] | in | trim word 0..63, binary, t5 the MSB |
| wr_pd | in | power-down, high = off |
| load | in | every channel's shadow, decoded, to its outputs on one clock edge |
| c[15:0], f[15:0], g[7:0], t[23:0], pd[3:0] | out | channel n: c[4n+3:4n] = c4..c1, f[4n+3:4n] = f3..f0, g[2n+1:2n] = g1 g0 (the gain plan's step for the coarse code: 3 at every code), t[6n+5:6n] = t5..t0, pd[n]; straight from flip-flops |

Steering the tile: four writes (one an address, in any order), then one load. A write and a load
on the same edge load the shadow as it was before that edge. Reset release is timed as a port
input; the block has no reset synchroniser. Routed by the kit's stock OpenROAD flow on sky130hd
(`flow/`, command bench `flow`; figures in the rows table below: setup and hold slack at the slow
and fast corners with a 5 % derate, routing DRC and antenna violations). Its bench (`logic`) runs the
tile's RTL under Icarus inside ngspice (d_cosim), one ngspice run a channel, each simulating the
whole tile's word sequence, against a channel model driven from that channel's words as computed in
Python (48 checks), and a reset test of the tile in Icarus; two planted faults (the thermometer
shifted by one code, a channel's address decoded onto its neighbour's) are caught.

## Tile (`ttd_tile`)

Four channels, each with its delay trim, one 50 uA reference for the tile (`ttd_tilebias` copies it
into the four channels' iref pins), one supply, and the tile's on-chip decoupling (1.0 nF of MOS
capacitance in eight segments, each behind its own 8 ohm poly resistor, and 0.24 nF of MIM over it,
sized against a package loop of 2 nH and 0.4 ohm: hand estimate, no impedance bench).

| pins | function |
|---|---|
| inp_k inn_k, outp_k outn_k (k = 0..3) | channel k's RF in and out, as a channel's |
| c1_k..c4_k, f0_k..f3_k, g0_k g1_k, t0_k..t5_k, pd_k | channel k's codes, gain step, trim word and power-down (from `ttd_tile_ctrl`) |
| rref_k | channel k's terminations' reference: an external 2.10 kohm, 1 %, from rref_k to rrefg |
| rrefg | the four reference resistors' return, joined to vss inside the tile (a metal-1 strap); on the board it must touch nothing else (it carries their 200 uA only) |
| iref | the tile's reference, 50 uA into the pin, copied to each channel's iref; the rows are shown with exactly 50 uA (a reference 5 % low: the channel's pin iref, below) |
| vdd, vss | one supply, 1.71 to 1.89 V |

Why rrefg: each channel's terminations' servo holds its replica, which sits on the channel's vss,
at the rref pin's voltage. Returned to the board's ground behind the package's ground lead, the
resistors saw the lead's drop (the tile's 65 mA in 0.2 ohm, 13 mV), every R_T sat about 12 % low
and a neighbour's power-down moved a channel's delay by 1.43 ps (tileiso bench, helper runs at tt
in the tile issue); on a return of their own, 0.018 ps (row `tile_delay_shift` below).

Trim: each channel's 6-bit trim (`ttd_trim`, drawn, 8,882 um^2; every bit made of copies of one
unit, so its codes are monotonic at every corner: `signoff/ttd_trim.toml`, SIGNOFF PASS) adds code x
LSB to the channel's delay at every code. Alone between 50 ohm a side (extracted, trimbank bench of
that configuration): LSB 0.079 / 0.096 / 0.061 / 0.096 / 0.064 ps and range 5.00 / 6.03 / 3.87 /
6.07 / 4.04 ps at tt / slow / fast / fast_rchigh / slow_rclow. In the channel its range and LSB are
the rows `trim_range` and `trim_lsb` below (actrim bench). Choose a channel's code by reading its
delay at one reference code at two trim codes (its own LSB) and aligning the four; the trim
search's rows below (`trim_spread`, `trim_margin`) hold it on ten fixed-seed mismatch draws of the
tile at tt, the trimmed tile simulated again at coarse 0, 2, 4 with fine 0 and 15. In the run this
datasheet's table reads (the CI run of d21e5e7) that bench stopped on one draw's op, so its two rows
read "not yet run"; `signoff sim signoff/ttd.toml trim --corner tt` on the same circuit, with the
bench's retry taken further, reads a trimmed spread of 0.149 ps (rms 0.070) and a margin of 22 codes.

Isolation and interaction (rows `tile_coupling`, `tile_delay_shift` below, tileiso bench at tt, with
the package leads; AC of settled states): from one channel's input to another's output, and a
neighbour's code or power-down against a channel's 1 GHz delay. The schematic tile has no mutual
inductance between channels' coils and no substrate, so the coupling figure bounds only what the
schematic shares (supply, leads, bias, reference).

Supply current of the tile (design bench tile_idd, tt, with the package leads, a helper's run on
the circuit before the trim's dense drawing and the end coil's refit): 64.95 mA with the four
channels on, 0.125 uA with all four in power-down.

Not yet recorded: the trim held over temperature (the codes chosen at tt and 27 C, the tile run at
-40 and 85 C and at slow and fast: `make trim-temp`, design bench trim_hold); on `signoff/pending`.

## Model (`ttd_channel_model`)

`model/ttd_channel.va` (OpenVAF, `make model`; ngspice loads `build/model/ttd_channel.osdi` with
`pre_osdi`), ports `inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 vdd vss`, code pins switched
smoothly about vdd/2. `ddt` branches only: four sections of coupled flux (L +- M by the bridge's
state) with their banks and vernier bits, the input stage's conductance and pole, the end coils, the
far-end shaper, the amplifier's input, gain step and poles; it has no pd pin. Its default
parameters are tt fits (the section's from the circuit of cb8805a, the amplifier's from before the
quieter far end; the model bench does not use them: it refits every parameter at each run); the bench `model` fits them at each corner from block runs (section, bank, dummy bridge, shaper,
input stage, amplifier; core extracted) and compares the model with the channel at every code. In
the run below (gain step 3) its own figures at tt / slow / fast / fast_rchigh / slow_rclow: coarse
span 43.79 / 47.70 / 40.09 / 47.55 / 40.40 ps, least fine span 8.54 / 10.08 / 7.04 / 10.59 / 6.77
ps, fine step 0.261 to 0.701 / 0.403 to 0.778 / 0.136 to 0.619 / 0.392 to 0.829 / 0.157 to 0.627
ps. It is
compared at 1 GHz only: not its flatness, match or common mode. Records made on it, outside CI:
`docs/model-temp.md` (-40 to 85 C), `docs/model-tile.md` (four-channel tile, 1,000 draws),
`docs/model-squint.md` (16-element beam squint against a phase shifter).

## Noise figure (estimate)

From the design bench `noise` (`benches/design/noise.sp`, `signoff sim signoff/ttd.toml noise --corner tt`),
at coarse 0 and 4, fine 0, gain step 3 (the gain plan). It is an **estimate**: ngspice has no periodic noise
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

The figure (about 20 dB at tt, generated table below, with its split by block) comes from a lossy
passive line between a matched common-gate input, whose near termination takes part of the signal,
and a low-gain output amplifier (|Sdd21| about -9 dB in all at tt); most of the output noise arises
after the line's loss, about half of it in the amplifier's pair. The project row `noise_figure`
holds it at tt (at most 21 dB; aim 19 dB, missed by 0.14 dB). It is worst at fast and fast_rchigh
(about 21 dB), best at the cold ss corners.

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

The drawn section core and the drawn trim only (generated table below: GDS bounding boxes of `make
layout`). The transformers, end coils, input stage, bias loop, far-end network, amplifier and the
tile's bias copies and decoupling are not drawn; their area is not given here.

## Figures

Every figure below is generated (`make datasheet DS_LABEL="..."`, `meas/datasheet.py`) from a whole
run of both configurations (`signoff run signoff/ttd.toml`, `signoff run signoff/ttd_core.toml`,
which leave `build/signoff/ttd` and `build/signoff/ttd_core`), its wrdata files, the drawn cells' GDS,
and the noise bench run by the same target. A row that the run holds no figure for prints "not yet
run", never a number; each figure's column "measured on" says model, schematic,
extracted, or "core extracted, rest schematic" (the channel benches: the drawn section core extracted
in every section and the drawn trim at the near end, every other block on its schematic). The status column is signoff's own verdict
on the row in that run.

<!-- GENERATED_BEGIN: meas.datasheet writes from here; edit meas/datasheet.py, not this part -->
*Generated by `meas/datasheet.py` (`make datasheet`, `python3 -m meas.datasheet /tmp/ci1/Main/build/signoff/ttd /tmp/ci1/Main/build/signoff/ttd_core --doc docs/datasheet.md --png docs/datasheet --label ...`) from `/tmp/ci1/Main/build/signoff/ttd/spec/values.csv`, `/tmp/ci1/Main/build/signoff/ttd/report.json`, the run's wrdata files, `/tmp/ci1/Main/build/signoff/ttd_core/spec/values.csv` and the drawn cells' GDS. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml in the clean-clone CI run of d21e5e7. Do not edit this part by hand.*

### Summary for the receive path (the run named above; core extracted, rest schematic)

| item | tt | slow | fast | fast_rchigh | slow_rclow | conditions |
|---|---|---|---|---|---|---|
| Frequency range | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | 0.5 to 2.5 GHz | the specified band; flatness, Sdd11 and gain rows hold over it |
| Delay range at 1 GHz, 80 states (least to most) | 129.2 to 179.6 ps | 128.4 to 184.3 ps | 127.6 to 172.6 ps | 132.9 to 189.4 ps | 123.8 to 168.7 ps | coarse 0..4 (thermometer c1..c4) x fine 0..15 (binary f3..f0) |
| Coarse step (fit) | 10.18 ps | 11.13 ps | 9.27 ps | 11.14 ps | 9.32 ps | least-squares state map t0 + coarse T_c + fine T_f |
| Fine step, LSB (fit) | 0.652 ps | 0.762 ps | 0.538 ps | 0.805 ps | 0.518 ps | same fit |
| Delay error against the state map, peak | 0.310 ps | 0.250 ps | 0.370 ps | 0.335 ps | 0.320 ps | 80 states, 1 GHz |
| Delay error against the state map, rms | 0.151 ps | 0.118 ps | 0.174 ps | 0.160 ps | 0.153 ps | 80 states, 1 GHz |
| Largest gap between neighbouring states | 0.82 ps | 0.87 ps | 1.34 ps | 0.92 ps | 1.68 ps | the 80 delays sorted; above the fine step where the vernier does not bridge the coarse step |
| Gain Sdd21 at 1 GHz, coarse 0 fine 0 | -8.82 dB | -6.52 dB | -11.03 dB | -10.25 dB | -7.89 dB | gain step 3 (the gain plan); the lower steps lower it by up to about 3 dB |
| Output return Sdd22, 0.5..2.5 GHz, worst | -19.3 dB | -17.1 dB | -19.7 dB | -16.0 dB | -20.5 dB | the four gain steps |
| Noise figure at 1 GHz, estimate (.noise; no row) | 20.19 dB | 17.73 dB | 22.10 dB | 22.27 dB | 17.95 dB | coarse 0 and 4, worse of the two; split by block below |
| Group-delay flatness, 0.5..2.5 GHz, worst state (row `gd_flatness`, <= 5 %) | 2.24 % | 3.29 % | 1.83 % | 1.45 % | 3.27 % | every one of the 80 states |
| Input return Sdd11, 0.5..2.5 GHz, worst state (row `s11`, <= -8 dB) | -14.8 dB | -14.2 dB | -14.2 dB | -14.0 dB | -14.3 dB | every one of the 80 states |
| Termination error, near and far R_T, worst of the four (row `rterm_error`, <= 3 %) | 0.34 % | 1.80 % | 1.48 % | 0.78 % | 1.10 % | servoed by ttd_rtref against the external 2.10 kohm on rref (exact in the benches) |
| Gain spread over the 80 states, 1 GHz (row `gain_spread`, <= 1.5 dB) | 0.05 dB | 0.06 dB | 0.04 dB | 0.07 dB | 0.05 dB | gain step of the gain plan |
| Stability: smallest mu factor, 10 MHz..40 GHz (row `stability_mu`, >= 1 1) | 1.05 | 1.04 | 1.06 | 1.05 | 1.05 | differential and common mode, worse |
| Supply current (row `supply_current`, <= 18 mA) | 16.96 mA | not held | not held | not held | not held | settled transient, worst gain step |
| Power-down current (supply and source) (row `pd_current`, <= 10 uA) | 0.03 uA | not held | not held | not held | not held | settled transient, pd high |
| Power-down current (supply and source) (row `pd_current_fast`, <= 50 uA) | not held | not held | 4.15 uA | not held | not held | settled transient, pd high |
| Wake-up from pd to delay within 0.5 ps and gain within 0.1 dB (row `wake_up`, <= 1 us) | 0.684 us | 0.741 us | 0.616 us | 0.755 us | 0.679 us | 1 GHz tone |
| Gain deviation over a -10 dBm burst, first 100 ns (row `burst_gain_dev`, <= 0.1 dB) | 0.006 dB | not held | not held | not held | not held | 1 GHz tone |
| Channel matching: sigma of two channels' delay difference (row `mismatch`, <= 1 ps (sigma, 30 samples)) | 0.63 ps | not held | not held | not held | not held | 30 fixed-seed samples, coarse 4 fine 15 |

Input P1dB, IIP3, rejection, code switching and the burst at both levels: the section "Large signal, rejection, code switching and burst" below.

### Pins (`ttd_channel`, in port order, as in `spice/ttd_channel.spice`)

| pin | direction | level and load | in power-down |
|---|---|---|---|
| inp, inn | RF in | 100 ohm differential, DC-coupled. The source's DC level is vdd x 0.7 a side, behind 50 ohm a side (README, "Input level"; its supply dependence below the table); every bench holds it there, and the specification's rows are shown with the source at the level (the one case run off it: below the table). | an open: about 0.24 pF differential (Sdd11 -0.1 dB); the source's DC current is counted in `pd_current` (tens of nA at tt) |
| outp, outn | RF out | 100 ohm differential. Output common mode held by the tail CMFB to vcmr; the next stage must draw no DC current (AC-coupled, or gates), as the benches' floating 100 ohm load with 100 fF a side. | at vdd through the loads, still terminated (Sdd22 -19 to -38 dB) |
| c1..c4 | in, static | coarse thermometer, CMOS 0 / vdd: coarse code n sets c1..cn (n = 0..4). A change makes before it breaks (rows `code_step`, `code_settle`). | keep their meaning (CMOS gates on vdd) |
| f0..f3 | in, static | fine word, binary, CMOS 0 / vdd; one word drives all four sections. | keep their meaning |
| g0, g1 | in, static | amplifier gain step, CMOS 0 / vdd: step = 2 g1 + g0; step 3 is the highest gain and the gain plan's. A change turns the new cascode on before the old one off. | keep their meaning |
| t0..t5 | in, static | delay trim word, binary, CMOS 0 / vdd, t5 the MSB: code k switches k equal units of the MIM trim (ttd_trim) in at the near end e0 on both lines, adding about k x 0.074 ps at tt (rows `trim_range`, `trim_lsb`; monotonic: `signoff/ttd_trim.toml`). Mid-code 32 is the benches' and the tile's reset value. | keep their meaning |
| pd | in, static | power-down, CMOS 0 / vdd, high = off: every bias off (bias tree, input stage and its gate-bias loop, amplifier, CMFB, the terminations' servo ttd_rtref, whose output then holds the R_T gates at vss), the reference refused. Every node a wake-up starts from is held at a rail by a switch or a resistor (design review L19); the dummy bridges' open nodes at the line's two ends (d0o, d0b, d4o, d4b) have no DC path by design, on or off. Codes keep their meaning. Rows `pd_current`, `pd_current_fast`, `wake_up`. | high |
| iref | in | bias reference, 50 uA pushed in (into a diode NMOS behind an lvt switch that opens in power-down). The rows are shown with exactly 50 uA; no tolerance that holds every row is shown. One case off it was run: 47.5 uA (5 % low) at ss, 1.89 V, 85 C with res and cap high, flatness 4.02 % against the 5 % limit (3.74 % at 50 uA; the ac bench with its reference at 47.5 uA, `signoff sim` at the slow corner with vdd 1.89 V and 85 C, circuit of cb8805a). | refused (the switch is open) |
| rref | out, to an external resistor | the terminations' reference: an external resistor of 2.10 kohm, 1 %, temperature coefficient 100 ppm/K or less, from rref to the channel's vss at the chip (a return of its own, as the tile's rrefg pin: a ground lead's drop between the resistor's return and vss enters both R_T at about 1 % per mV); the channel sources 50 uA into it (about 105 mV). Its tolerance and temperature coefficient add directly to both terminations' error (below). | no current: at vss through the external resistor |
| vdd, vss | supply | 1.71 to 1.89 V; -40 to 85 C. | rows `pd_current` and `pd_current_fast` |

**Input level and the supply.** The stated DC level at inp and inn is vdd x 0.7 a side: 1.197 V at 1.71 V, 1.26 V at 1.8 V, 1.323 V at 1.89 V. It follows the supply because the channel's reference divides vdd (the level sits 0.2 to 2.1 mV under vdd x 0.7 over the corners). A source at the stated level exchanges 0.009 mA a side with the channel at tt (0.004 to 0.025 mA over the corners); an open input settles at the level. A source off the level sees about 10 mS a side: +50 / -50 mV draws 0.53 / 0.50 mA a side. A source held at a fixed 1.26 V sits 63 mV above the level at 1.71 V and 63 mV below it at 1.89 V, outside the +-50 mV the stage is sized for: it drives 0.67 mA a side into the inputs at 1.71 V and takes 0.63 mA a side at 1.89 V, and the input devices then carry 2.54 / 1.33 mA instead of about 1.9 mA. A source at vdd - 0.54 V (1.26 V at 1.8 V) sits 27 mV below the level at 1.71 V and 27 mV above it at 1.89 V, half the +-50 mV budget, and exchanges 0.28 mA a side (out of the inputs at 1.71 V, into them at 1.89 V). Operating points of the channel at tt, 50 ohm a side. The +-50 mV is the input devices' current budget, not a range the rows are shown over: the specification's rows are shown with the source at the level. One case off it was run: the source 50 mV above the level at ss, 1.89 V, 85 C with res and cap high, flatness 3.89 % against the 5 % limit (3.74 % at the level; the ac bench with the source's DC moved, `signoff sim` at the slow corner with vdd 1.89 V and 85 C, circuit of cb8805a); no other row was run off the level.

**rref and the terminations' servo.** Behind rref is ttd_rtref: it servos a replica of two termination units against the external resistor and drives the triode gates of both R_T (near in ttd_input, 43.4 ohm a side; far in ttd_amp, 38.6 ohm a side). The resistor's tolerance and temperature coefficient add directly to both terminations' error: the benches hold an exact 2.10 kohm, and the specification's rows are judged with it. The servo holds both within 3 % over the five corners (project row `rterm_error`, bench `rterm`); this run: tt 0.3425 %, slow 1.797 %, fast 1.477 %, fast_rchigh 0.7810 %, slow_rclow 1.105 %. Its loop's phase margin and its start-up: rows `rt_phase_margin` and `rt_startup` (below).

### Every row of the channel (`signoff/ttd.toml`), signoff verdict of the run: FAIL

Corners: tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, 85 C, res and cap low), fast_rchigh (ff, 1.71 V, 85 C, res and cap high) and slow_rclow (ss, 1.71 V, -40 C, res and cap low). The corners fast_rchigh and slow_rclow cross the transistors' corner with the opposite res and cap corner at the low supply: the first three did not bound the band's delay (design review L15). "not yet run": the row is held at that corner and the run holds no figure for it (its status cell names such corners); "not held": the configuration does not hold the row at that corner. "core extracted, rest schematic": the drawn section core (ttd_hbridge, ttd_capbank, ttd_coarsebank) extracted (capacitance) in every section and the drawn trim (ttd_trim) at the near end, every other block its schematic; signoff labels such rows "on the schematic".

| row | limit | tt | slow | fast | fast_rchigh | slow_rclow | measured on | signoff |
|---|---|---|---|---|---|---|---|---|
| `coarse_span`: group delay at 1 GHz, fine code 0: coarse code 4 minus coarse code 0 | >= 36 ps | 40.59 ps | 44.44 ps | 36.92 ps | 44.49 ps | 37.14 ps | core extracted, rest schematic | pass |
| `gd_flatness`: worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every coarse and fine code | <= 5 % | 2.244 % | 3.294 % | 1.831 % | 1.446 % | 3.271 % | core extracted, rest schematic | pass |
| `fine_span`: smallest fine span (fine 15 minus fine 0 at 1 GHz) over the five coarse codes | >= 6 ps | 9.677 ps | 11.34 ps | 7.919 ps | 11.97 ps | 7.611 ps | core extracted, rest schematic | pass |
| `fine_step`: largest step between adjacent fine codes at 1 GHz, any coarse code | <= 2 ps | 0.8240 ps | 0.8713 ps | 0.7375 ps | 0.9353 ps | 0.7389 ps | core extracted, rest schematic | pass |
| `fine_monotonic`: smallest step between adjacent fine codes at 1 GHz, any coarse code; below zero is a reversal | >= 0 ps | 0.2992 ps | 0.4648 ps | 0.1462 ps | 0.4521 ps | 0.1768 ps | core extracted, rest schematic | pass |
| `s11`: worst differential input return (Sdd11) over 0.5 to 2.5 GHz, every code | <= -8 dB | -14.80 dB | -14.18 dB | -14.15 dB | -14.02 dB | -14.27 dB | core extracted, rest schematic | pass |
| `gain_spread`: largest minus smallest \|Sdd21\| at 1 GHz over every coarse and fine code, the gain step of each coarse code applied | <= 1.5 dB | 0.05020 dB | 0.05516 dB | 0.04464 dB | 0.06873 dB | 0.04535 dB | core extracted, rest schematic | pass |
| `mismatch`: untrimmed group-delay difference of two channel instances at the maximum code (coarse 4, fine 15), 1 GHz | <= 1 ps (sigma, 30 samples) | 0.6255 ps (sigma of 30 samples) | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `supply_current`: largest supply current over the gain steps, taken from a settled transient | <= 18 mA | 16.96 mA | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `gd_flatness_3ghz`: stretch: group delay within 5% of its 1 GHz value over 0.5 to 3 GHz, every code | <= 5 % | 3.312 % | 4.948 % | 2.801 % | 2.239 % | 4.838 % | core extracted, rest schematic | stretch: printed, gates nothing |
| `function_tt`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 40.76 ps | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `function`: a 30 ps differential edge from 50 ohm per side: 50% delay at coarse 4 minus coarse 0, fine 0 | >= 36 ps | 40.76 ps | 44.40 ps | 37.40 ps | 44.36 ps | 37.72 ps | core extracted, rest schematic | pass |
| `edge_vs_ac`: \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, both from the same run | <= 3 % | 0.4289 % | 0.1005 % | 1.318 % | 0.2917 % | 1.572 % | core extracted, rest schematic | pass |
| `cm_phase_margin`: phase margin of the amplifier's tail common-mode loop, worst gain step | >= 50 deg | 70.92 deg | 67.12 deg | 74.32 deg | 67.93 deg | 75.09 deg | schematic | pass |
| `startup`: amplifier output common mode against its reference after a 1 us supply ramp and 10 us of settling, worst gain step | <= 50 mV | 1.468 mV | 1.653 mV | 1.298 mV | 1.461 mV | 1.875 mV | schematic | pass |
| `input_loop_phase_margin`: phase margin of the input stage's gate-bias loop (replica and error amplifier), broken at the error amplifier's output, source attached at its stated level and source open, worse of the two | >= 50 deg | 65.68 deg | 71.99 deg | 61.35 deg | 70.64 deg | 62.86 deg | schematic | pass |
| `input_startup`: input stage's gate-bias loop: regulated replica node against its reference after a 1 us supply ramp and 10 us of settling, source attached at its stated level | <= 50 mV | 0.2105 mV | 0.3829 mV | 0.07095 mV | 0.02039 mV | 0.3825 mV | schematic | pass |
| `model_agreement`: worst \|model - extracted channel\| / extracted group delay at 1 GHz over every code; model fitted from block runs at the same corner | <= 3 % | 1.301 % | 1.527 % | 1.068 % | 1.477 % | 1.324 % | model | pass |
| `logic_bench`: mismatches of the self-checking bench against its reference model, plus unknown outputs after reset in Icarus | <= 0 | 0 | not held | not held | not held | not held | RTL simulation | pass |
| `logic_setup_slack`: worst setup slack of the routed control logic over the slow and fast corners | >= 0 ns | 5.013 ns | not held | not held | not held | not held | routed block | pass |
| `logic_hold_slack`: worst hold slack of the routed control logic over the slow and fast corners | >= 0 ns | 0.2078 ns | not held | not held | not held | not held | routed block | pass |
| `logic_violations`: routing, antenna and DRC violations of the routed control logic | <= 0 | 0 | not held | not held | not held | not held | routed block | pass |
| `rterm_error` (project row): worst \|R / R_design - 1\| of the four built terminations (near and far, each side) at small signal from the whole channel's operating point (coarse 0, fine 0, gain step 3 from the gain plan); R_design 43.4 ohm near, 38.6 ohm far (their values at tt) | <= 3 % | 0.3425 % | 1.797 % | 1.477 % | 0.7810 % | 1.105 % | core extracted, rest schematic | pass |
| `rt_phase_margin` (project row): phase margin of the servo's loop, broken at the error amplifier's output vrt by a Tian probe (Middlebrook's double injection), loaded by the replica gate and a real ttd_input's and ttd_amp's termination gates at their DC state | >= 50 deg | 68.26 deg | 64.32 deg | 68.59 deg | 74.32 deg | 56.76 deg | schematic | pass |
| `rt_startup` (project row): \|v(replica node) / v(rref) - 1\| of ttd_rtref 10 us after a 1 us supply ramp (the 50 uA ramps with the supply, the external 2.10 kohm does not), worst gain step; a servo output within 0.15 V of a rail fails the bench | <= 1 % | 0.2478 % | 0.1764 % | 0.3119 % | 0.3241 % | 0.1714 % | schematic | pass |
| `pd_current` (project row): supply current plus the source's current (magnitudes) with pd high, averaged over 4 to 5 us of a transient after pd rises at 0.1 us, where it has settled (the deck fails unless the 3 to 4 us average agrees within 2 % or 1 nA); bench reference a kit PMOS mirror with compliance | <= 10 uA | 0.02538 uA | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `pd_current_fast` (project row): as pd_current, at the fast corner | <= 50 uA | not held | not held | 4.155 uA | not held | not held | core extracted, rest schematic | pass |
| `wake_up` (project row): from the pd falling edge, time after which every cycle of a 1 GHz tone through the waking channel stays within 0.5 ps of delay and 0.1 dB of gain of the same cycle through a copy that was never off (coarse 2, fine 8, gain step 3 from the gain plan) | <= 1 us | 0.6845 us | 0.7405 us | 0.6155 us | 0.7555 us | 0.6795 us | core extracted, rest schematic | pass |
| `edge_vs_ac_fast_1v71` (project row): \|edge 50% delay span - AC coarse span at 1 GHz\| / AC coarse span, fast corner at 1.71 V | <= 3 % | not held | not held | 1.230 % (vdd=1.71) | not held | not held | core extracted, rest schematic | pass |
| `gd_flatness_fast_1v71` (project row): worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz, every code, fast corner at 1.71 V | <= 5 % | not held | not held | 1.841 % (vdd=1.71) | not held | not held | core extracted, rest schematic | pass |
| `burst_gain_dev` (project row): largest \|gain of a period - settled gain\| over 3 to 100 ns after a 1 GHz tone switches on at -10 dBm available, coarse 0 fine 0 | <= 0.1 dB | 0.005969 dB | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `stability_mu` (project row): smallest Edwards-Sinsky mu factor of the differential and the common-mode two-port, 10 MHz to 40 GHz, codes (coarse, fine, gain step) (0, 0, 0), (2, 8, 1), (4, 15, 3) | >= 1 1 | 1.048 1 | 1.036 1 | 1.061 1 | 1.052 1 | 1.048 1 | core extracted, rest schematic | pass |
| `code_step` (project row): largest \|differential output - its value before\| or \|- its final value\| after any of twelve code toggles (c1 to c4 up and down, g0 and g1 down and up; gain step 3, fine 0), no tone, the source at the stated level; final value the mean of the last 30 ns of each 80 ns window (aim 5 mV) | <= 10 mV | 2.606 mV | 2.838 mV | 3.024 mV | 2.592 mV | 2.000 mV | core extracted, rest schematic | pass |
| `code_step_tt` (project row): as code_step, at the typical corner, against the aim of 5 mV | <= 5 mV | 2.606 mV | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `code_settle` (project row): after each of the twelve code toggles of code_step, with a 1 GHz tone of 25 mV a side: the end of the last tone period whose delay is more than 0.5 ps or gain more than 0.1 dB off the toggle's final state (the mean of its periods from 25 ns after it) less the toggle; worst toggle (aim 10 ns) | <= 20 ns | 10.00 ns | 10.00 ns | 10.00 ns | 12.00 ns | 9.000 ns | core extracted, rest schematic | pass |
| `noise_figure` (project row): noise-figure estimate at 1 GHz from .noise of the DC-biased channel (ngspice has no periodic noise analysis), the worse of coarse 0 and 4 (fine 0, gain step 3 from the gain plan); source 100 ohm differential at the circuit temperature, output 100 ohm noiseless and 100 fF a side, T0 = 290 K (aim 19 dB) | <= 21 dB | 20.19 dB | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `fine_monotonic_c0` (project row): smallest step of the 1 GHz group delay between neighbouring fine codes at coarse 0, trim 32, gain step 3 | >= 0 ps | 0.3002 ps | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `trim_flatness` (project row): worst \|group delay / its 1 GHz value - 1\| over 0.5 to 2.5 GHz at trim codes 0 and 63, coarse 0 and 4, fine 0 and 15 | <= 5 % | 2.929 % | 4.078 % | 2.281 % | 2.221 % | 3.823 % | core extracted, rest schematic | pass |
| `trim_s11` (project row): worst Sdd11 over 0.5 to 2.5 GHz at trim codes 0 and 63, coarse 0 and 4, fine 0 and 15 | <= -8 dB | -14.74 dB | -14.15 dB | -14.10 dB | -13.95 dB | -14.24 dB | core extracted, rest schematic | pass |
| `trim_coarse_span` (project row): coarse 4 less coarse 0 at fine 0, 1 GHz group delay, the smaller of trim codes 0 and 63 | >= 36 ps | 40.50 ps | 44.29 ps | 36.88 ps | 44.28 ps | 37.13 ps | core extracted, rest schematic | pass |
| `trim_fine_span` (project row): fine 15 less fine 0 at coarse 0 and 4, 1 GHz group delay, smallest over trim codes 0 and 63 | >= 6 ps | 9.564 ps | 11.22 ps | 7.849 ps | 11.81 ps | 7.539 ps | core extracted, rest schematic | pass |
| `trim_range` (project row): 1 GHz group delay at trim code 63 less code 0, in the channel, smallest over coarse 0 and 4, fine 0 and 15 | >= 3 ps | 5.016 ps | 5.772 ps | 4.279 ps | 5.835 ps | 4.214 ps | core extracted, rest schematic | pass |
| `trim_lsb` (project row): the trim's range in the channel over its 63 steps (code 63 less code 0, 1 GHz), largest over coarse 0 and 4, fine 0 and 15 | <= 0.1 ps | 0.08686 ps | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `tile_coupling` (project row): worst \|2 v_out,k / v_s\| from the driven channel's source to each other channel's differential output over 0.5 to 2.5 GHz (channel 0 driven, then channel 1 with channel 0 at coarse 2, 0, 4 and in power-down), package leads of 1 nH and 0.2 ohm in supply and ground, schematic: no mutual inductance between channels' coils, no substrate | <= -40 dB | -104.7 dB | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `tile_delay_shift` (project row): largest minus smallest 1 GHz group delay of channel 1 (coarse 2, fine 8) while channel 0 is at coarse 2, 0, 4 and in power-down, each an op + AC of the tile with its package leads | <= 0.05 ps | 0.01199 ps | not held | not held | not held | not held | core extracted, rest schematic | pass |
| `trim_spread` (project row): worst over ten fixed-seed mismatch draws of the tile and over coarse 0, 2, 4 with fine 0 and 15 of the trimmed spread within the tile (largest minus smallest 1 GHz group delay), trim codes chosen at coarse 2 fine 8 and the trimmed tile simulated again | <= 0.2 ps | not yet run | not held | not held | not held | not held | not yet run | error |
| `trim_margin` (project row): smallest margin of any draw's trim codes to 0 or 63, in codes | >= 1 LSB | not yet run | not held | not held | not held | not held | not yet run | error |

### The drawn core on its own (`signoff/ttd_core.toml`), signoff verdict: PASS

| row | limit | tt | slow | fast | fast_rchigh | slow_rclow | measured on | signoff |
|---|---|---|---|---|---|---|---|---|
| `section_step`: one section (lumped transformer, drawn bridge and banks, extracted) between 50 ohm per side: group delay at 1 GHz, fine code 0, coarse bit 1 minus coarse bit 0; a quarter of the channel's 36 ps coarse span | >= 9 ps | 10.27 ps | 11.09 ps | 9.533 ps | 11.04 ps | 9.588 ps | extracted | pass |
| `section_corner` (project row): one section as ttd_channel instances it (lumped transformer, drawn bridge and banks, extracted) in its long state (coarse bit 1, fine 0), line at 40 mV: its differential two-port a side at 1 GHz, driven through 50 ohm a side from each end in turn, read as a pi (series L = Im(B)/w, shunt C = Im(Y1 + Y2)/w); figure 2/sqrt(LC) as a frequency | >= 14 GHz | 16.33 GHz | 15.50 GHz | 17.27 GHz | 15.94 GHz | 16.72 GHz | extracted | pass |
| `section_corner_longest` (project row): the section's longest delay: as section_corner, with the vernier at its full word (coarse bit 1, fine 15), which adds shunt capacitance at fixed inductance; the post script fails when fine 15 reads no more C than fine 0 | >= 14 GHz | 14.98 GHz | 14.11 GHz | 15.97 GHz | 14.45 GHz | 15.53 GHz | extracted | pass |

### Gain and output match (ac bench, fine 0, gain step of the gain plan)

| corner | Sdd21 coarse 0 | Sdd21 coarse 1 | Sdd21 coarse 2 | Sdd21 coarse 3 | Sdd21 coarse 4 | gain step | worst Sdd22, 0.5..2.5 GHz, every gain step |
|---|---|---|---|---|---|---|---|
| tt | -8.82 dB | -8.81 dB | -8.81 dB | -8.82 dB | -8.80 dB | 3 | -19.3 dB |
| slow | -6.52 dB | -6.51 dB | -6.51 dB | -6.52 dB | -6.51 dB | 3 | -17.1 dB |
| fast | -11.03 dB | -11.01 dB | -11.01 dB | -11.01 dB | -11.00 dB | 3 | -19.7 dB |
| fast_rchigh | -10.25 dB | -10.24 dB | -10.25 dB | -10.26 dB | -10.25 dB | 3 | -16.0 dB |
| slow_rclow | -7.89 dB | -7.88 dB | -7.88 dB | -7.88 dB | -7.86 dB | 3 | -20.5 dB |
| fast_vdd_1.71 | -11.57 dB | -11.56 dB | -11.56 dB | -11.56 dB | -11.55 dB | 3 | -19.7 dB |

### Delay at 1 GHz (ac bench, fine 0)

| corner | coarse 0 | coarse 1 | coarse 2 | coarse 3 | coarse 4 | fine span, least over coarse |
|---|---|---|---|---|---|---|
| tt | 129.2 ps | 139.2 ps | 149.6 ps | 159.8 ps | 169.8 ps | 9.68 ps |
| slow | 128.4 ps | 139.4 ps | 150.7 ps | 161.9 ps | 172.8 ps | 11.34 ps |
| fast | 127.6 ps | 136.8 ps | 146.2 ps | 155.5 ps | 164.5 ps | 7.92 ps |
| fast_rchigh | 132.9 ps | 143.9 ps | 155.3 ps | 166.5 ps | 177.4 ps | 11.97 ps |
| slow_rclow | 123.8 ps | 133.1 ps | 142.5 ps | 151.8 ps | 160.9 ps | 7.61 ps |

### Noise figure, estimate, and its split by block (noise bench; run: signoff sim signoff/ttd.toml noise --corner tt,slow,fast,fast_rchigh,slow_rclow, commit d21e5e7)

| figure | tt | slow | fast | fast_rchigh | slow_rclow |
|---|---|---|---|---|---|
| NF at 1 GHz, coarse 0 fine 0 | 20.19 dB | 17.73 dB | 22.10 dB | 22.27 dB | 17.95 dB |
| worst NF 0.5..2.5 GHz, coarse 0 | 20.36 dB | 17.82 dB | 22.31 dB | 22.58 dB | 17.97 dB |
| NF at 1 GHz, coarse 4 fine 0 | 20.16 dB | 17.70 dB | 22.07 dB | 22.24 dB | 17.92 dB |
| worst NF 0.5..2.5 GHz, coarse 4 | 20.23 dB | 17.71 dB | 22.17 dB | 22.53 dB | 17.96 dB |
| output noise at 1 GHz, coarse 0: input stage | 1.5 % | 1.8 % | 1.4 % | 1.3 % | 1.7 % |
| output noise at 1 GHz, coarse 0: near R_T | 4.3 % | 5.3 % | 3.7 % | 3.5 % | 5.1 % |
| output noise at 1 GHz, coarse 0: line | 5.3 % | 5.6 % | 4.8 % | 5.2 % | 5.3 % |
| output noise at 1 GHz, coarse 0: far-end network | 27.1 % | 30.0 % | 24.6 % | 25.5 % | 29.2 % |
| output noise at 1 GHz, coarse 0: amplifier pair | 52.5 % | 49.3 % | 54.2 % | 55.2 % | 48.8 % |
| output noise at 1 GHz, coarse 0: cascodes, tail, code drivers | 0.7 % | 0.5 % | 1.0 % | 0.9 % | 0.5 % |
| output noise at 1 GHz, coarse 0: loads | 7.4 % | 6.0 % | 9.5 % | 7.4 % | 7.9 % |
| output noise at 1 GHz, coarse 0: CMFB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 0: bias | 0.1 % | 0.1 % | 0.2 % | 0.1 % | 0.2 % |
| output noise at 1 GHz, coarse 0: terminations' servo (ttd_rtref and the external rref) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 0: source | 1.0 % | 1.4 % | 0.8 % | 0.7 % | 1.3 % |
| output noise at 1 GHz, coarse 0: bench (code resistors) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: input stage | 1.5 % | 1.8 % | 1.4 % | 1.3 % | 1.8 % |
| output noise at 1 GHz, coarse 4: near R_T | 4.3 % | 5.3 % | 3.8 % | 3.6 % | 5.1 % |
| output noise at 1 GHz, coarse 4: line | 5.3 % | 5.7 % | 4.8 % | 5.3 % | 5.3 % |
| output noise at 1 GHz, coarse 4: far-end network | 26.8 % | 29.4 % | 24.6 % | 24.9 % | 29.1 % |
| output noise at 1 GHz, coarse 4: amplifier pair | 52.7 % | 49.7 % | 54.2 % | 55.6 % | 48.8 % |
| output noise at 1 GHz, coarse 4: cascodes, tail, code drivers | 0.7 % | 0.5 % | 1.0 % | 0.9 % | 0.5 % |
| output noise at 1 GHz, coarse 4: loads | 7.5 % | 6.0 % | 9.5 % | 7.5 % | 7.9 % |
| output noise at 1 GHz, coarse 4: CMFB | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: bias | 0.1 % | 0.1 % | 0.2 % | 0.1 % | 0.2 % |
| output noise at 1 GHz, coarse 4: terminations' servo (ttd_rtref and the external rref) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| output noise at 1 GHz, coarse 4: source | 1.0 % | 1.4 % | 0.8 % | 0.7 % | 1.3 % |
| output noise at 1 GHz, coarse 4: bench (code resistors) | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |

### Large signal, rejection, code switching and burst (design benches, `make receive-path`)

Design benches run through `signoff sim signoff/ttd.toml` on commit a1a18c0, 2026-12-23; figures as the benches print them (each run's run.log and post.log). Netlists: the drawn section core (ttd_hbridge, ttd_capbank) extracted, every other block schematic. Corners: tt (1.80 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high), fast (ff, 1.89 V, 85 C, res and cap low). Input power is the available power of the 100 ohm differential source. Benches: `benches/design/p1db.sp`, `iip3.sp`, `rej.sp`, `benches/rows/burst.sp` (design notes, "Receive path: large signal, rejection and switching").

#### Input 1 dB compression (p1db)

Settled: one transient a level, read over [40, 44] ns after the tone starts; first ns: read over [1, 2] ns, before the input stage's gate-bias loop moves. Small-signal Sdd21 from the -20 dBm run.

| figure | tt | slow | fast |
|---|---|---|---|
| 1 GHz, coarse 0: P1dB settled, dBm | -2.01 | -3.15 | -0.89 |
| 1 GHz, coarse 0: P1dB first ns, dBm | -1.13 | -2.45 | 0.16 |
| 1 GHz, coarse 0: settled - first ns, dB | -0.88 | -0.71 | -1.05 |
| 1 GHz, coarse 0: Sdd21 small signal, dB | -7.86 | -5.61 | -10.05 |
| 1 GHz, coarse 4: P1dB settled, dBm | -2.14 | -3.30 | -1.00 |
| 1 GHz, coarse 4: P1dB first ns, dBm | -1.28 | -2.62 | 0.02 |
| 1 GHz, coarse 4: settled - first ns, dB | -0.86 | -0.68 | -1.02 |
| 1 GHz, coarse 4: Sdd21 small signal, dB | -7.85 | -5.62 | -10.03 |
| 2 GHz, coarse 0: P1dB settled, dBm | -2.20 | -3.43 | -1.01 |
| 2 GHz, coarse 0: P1dB first ns, dBm | -1.35 | -2.78 | 0.01 |
| 2 GHz, coarse 0: settled - first ns, dB | -0.85 | -0.66 | -1.02 |
| 2 GHz, coarse 0: Sdd21 small signal, dB | -8.40 | -6.06 | -10.59 |
| 2 GHz, coarse 4: P1dB settled, dBm | -2.50 | -3.70 | -1.35 |
| 2 GHz, coarse 4: P1dB first ns, dBm | -1.71 | -3.10 | -0.42 |
| 2 GHz, coarse 4: settled - first ns, dB | -0.79 | -0.61 | -0.93 |
| 2 GHz, coarse 4: Sdd21 small signal, dB | -8.40 | -6.13 | -10.53 |

#### Third-order intercept (iip3)

Two tones 1.00 and 1.02 GHz, coarse 0, read over one common period (50 ns) after 60 ns; levels -20 and -14 dBm a tone.

| figure | tt | slow | fast |
|---|---|---|---|
| IIP3 from -20 dBm a tone, dBm | 6.64 | 5.69 | 7.66 |
| IIP3 from -14 dBm a tone, dBm | 6.57 | 5.56 | 7.62 |
| IM3 slope, dB/dB | 2.99 | 3.01 | 2.99 |

#### Rejection (rej)

AC; differential output against a common-mode EMF on both inputs (cm) and against the supply (sup); PSRR input-referred = differential gain (voutd / vsd) - sup. Nominal netlist at each corner, and below it the worst of 30 fixed-seed mismatch samples at tt (`--samples 30`).

| figure | tt | slow | fast |
|---|---|---|---|
| coarse 0, 0.1 GHz: CM to differential, dB | -79.0 | -75.7 | -82.3 |
| coarse 0, 0.1 GHz: supply to differential, dB | -62.6 | -62.9 | -62.6 |
| coarse 0, 0.1 GHz: PSRR input-referred, dB | 48.9 | 51.4 | 46.7 |
| coarse 0, 1 GHz: CM to differential, dB | -58.7 | -55.5 | -62.3 |
| coarse 0, 1 GHz: supply to differential, dB | -49.1 | -47.6 | -51.0 |
| coarse 0, 1 GHz: PSRR input-referred, dB | 35.3 | 36.0 | 34.9 |
| coarse 0, 2.5 GHz: CM to differential, dB | -47.8 | -44.7 | -51.7 |
| coarse 0, 2.5 GHz: supply to differential, dB | -37.5 | -35.4 | -39.9 |
| coarse 0, 2.5 GHz: PSRR input-referred, dB | 22.7 | 23.0 | 22.9 |
| coarse 4, 0.1 GHz: CM to differential, dB | -76.3 | -72.2 | -80.8 |
| coarse 4, 0.1 GHz: supply to differential, dB | -62.9 | -63.4 | -62.9 |
| coarse 4, 0.1 GHz: PSRR input-referred, dB | 49.2 | 51.9 | 47.0 |
| coarse 4, 1 GHz: CM to differential, dB | -46.6 | -43.3 | -50.5 |
| coarse 4, 1 GHz: supply to differential, dB | -47.9 | -45.8 | -50.2 |
| coarse 4, 1 GHz: PSRR input-referred, dB | 34.0 | 34.2 | 34.2 |
| coarse 4, 2.5 GHz: CM to differential, dB | -38.5 | -35.6 | -41.8 |
| coarse 4, 2.5 GHz: supply to differential, dB | -36.4 | -34.1 | -38.9 |
| coarse 4, 2.5 GHz: PSRR input-referred, dB | 21.6 | 21.6 | 22.0 |

Mismatch, tt, 30 samples (worst over samples of the worst over codes and frequencies):

| figure | worst of the samples | samples read |
|---|---|---|
| CM to differential, dB | -37.9 | 30 |
| supply to differential, dB | -33.8 | 30 |
| PSRR input-referred, dB | 19.3 | 30 |

#### Burst (burst; project row burst_gain_dev at tt, at most 0.1 dB)

A 1 GHz tone switched on, coarse 0; gain of each period from 3 to 100 ns after the start against the gain settled at 140 to 150 ns.

| figure | tt | slow | fast |
|---|---|---|---|
| -10 dBm: largest gain deviation, dB | 0.006 | 0.005 | 0.007 |
| -10 dBm: settled gain voutd/vsd, dB | -14.05 | -11.84 | -16.20 |
| -10 dBm: CG gate step, mV | 0.00 | 0.00 | 0.00 |

At the settled P1dB less 6 dB (-8.0 dBm, tt): largest gain deviation 0.010 dB, CG gate step 0.0 mV.

Runs that failed: 0.

### Area of the drawn cells (GDS bounding boxes, `make layout`)

| cell | width | height | area |
|---|---|---|---|
| ttd_hbridge | 39.42 um | 21.92 um | 864 um^2 |
| ttd_capbank | 135.56 um | 36.92 um | 5005 um^2 |
| ttd_coarsebank | 37.42 um | 36.92 um | 1382 um^2 |
| ttd_trim | 101.02 um | 87.92 um | 8882 um^2 |
| a section's drawn core (its two half banks, one bridge), sum of boxes | | | 7251 um^2 |
| the channel's drawn cells (four sections, two end bridges, the trim), sum of boxes | | | 39612 um^2 |

### Curves

![Group delay of the five coarse codes (fine 0) over frequency, a colour a coarse code; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot; the grey band is the specified 0.5 to 2.5 GHz](datasheet/gd_coarse.png)

*Group delay of the five coarse codes (fine 0) over frequency, a colour a coarse code; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot; the grey band is the specified 0.5 to 2.5 GHz. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml in the clean-clone CI run of d21e5e7.*

![Delay added by the fine code at 1 GHz, each coarse code, a panel a corner: tt / slow / fast / fast_rchigh / slow_rclow](datasheet/fine_steps.png)

*Delay added by the fine code at 1 GHz, each coarse code, a panel a corner: tt / slow / fast / fast_rchigh / slow_rclow. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml in the clean-clone CI run of d21e5e7.*

![|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit)](datasheet/sparams.png)

*|Sdd21| and |Sdd11| over frequency, tt: the envelope of all 80 codes and coarse 0 and 4 at fine 0 (red dashed: the -8 dB Sdd11 limit). Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml in the clean-clone CI run of d21e5e7.*

![The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step](datasheet/edge.png)

*The 30 ps differential edge at coarse 0 and 4 (fine 0), tt, each trace scaled to its own step. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml in the clean-clone CI run of d21e5e7.*

![|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot, fast_vdd_1.71 sparsely dotted](datasheet/gain_corners.png)

*|Sdd21| at 1 GHz at fine 0 over the coarse codes, at each corner run; tt solid, slow dashed, fast dotted, fast_rchigh dash-dot, slow_rclow dash-dot-dot, fast_vdd_1.71 sparsely dotted. Run: signoff run signoff/ttd.toml and signoff/ttd_core.toml in the clean-clone CI run of d21e5e7.*

![Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt](datasheet/noise.png)

*Noise figure (estimate from .noise, static codes) over frequency, coarse 0 and 4, tt. Run: signoff sim signoff/ttd.toml noise --corner tt,slow,fast,fast_rchigh,slow_rclow, commit d21e5e7.*
<!-- GENERATED_END -->

The drawn section core (`make core-png`, from the built GDS): ![the drawn section core: capacitor
bank above, H-bridge below](core.png)
