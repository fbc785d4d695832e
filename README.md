# hardtruedelay

A differential true-time-delay channel for the receive path of a wideband phased-array radio chip on
SKY130, designed at transistor level in hand-written ngspice SPICE. 100 ohm differential in and out,
group delay flat from 0.5 to 2.5 GHz, a coarse span of at least 36 ps in five thermometer steps, and a
4-bit fine vernier. Each of four LC sections changes its series inductance by 3 with an NMOS H-bridge
that reverses the secondary of a 1:1 transformer (k = 0.5), while a switched MIM bank changes the
shunt capacitance by 3, so the delay changes and Z0 holds at 50 ohm a side. The technique is that of
"Broadband Variable Passive Delay Elements Based on an Inductance Multiplication Technique" (Adabi and
Niknejad), section III. Four channels make a tile (`ttd_tile`), each with a 6-bit delay trim at its
near end that aligns the four, one reference and supply for the four, and the tile's control logic:

```
                    ttd_tile (spice/ttd_tile.spice)
  iref (50 uA) -[ttd_tilebias: four matched copies]-> iref of each channel
  inp_k inn_k -[ttd_channel k, k = 0..3: input | trim t0..t5 at e0 | four sections | far end | amp]- outp_k outn_k
  rref_k -[2.10 kohm]- rrefg (the reference resistors' own return, joined to vss in the tile)
  vdd vss: one supply, 1.0 nF MOS (damped) + 0.24 nF MIM on-chip decoupling
  ttd_tile_ctrl (rtl/ttd_tile_ctrl.sv): word (coarse, fine, trim, pd; gain from the plan) by 2-bit
  address into each channel's shadow; one load strobe updates all four
```

One channel (`ttd_channel`):

```
        PMOS CG    end      sec 1         sec 2         sec 3         sec 4       far end      AC-coupled amplifier
 inp -50R-[input]-+-coil-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[xfmr|bridge N]-+-[xfmr|bridge P]-+-[shaper]-+-[L_T coil+R_T]---||-[amp: gain g1:0]- outp
 inn -50R-[     ]-+-coil-+      banks      +     banks       +     banks       +     banks       +-[m-der.]-+-[   far R_T   ]---||-[   tail CMFB   ]- outn
        |   R_T, trim e0     n0   c1        n1   c2           n2   c3          n3   c4          n4        e4                         100R diff load
   [inbias: replica, level-shifted error amplifier] -> vg (CG gates)
 iref -[bias]-> ibp (input, inbias), iba (amplifier), ibc (CMFB), ibr (rtref), vcmr (output CM reference)
 rref -[rtref: replica of two R_T units servoed to R_ext / 10]-> vrt (triode gates of the near and far R_T)
 t0..t5 -[trim: 6-bit MIM DAC, 63 equal units a line, at e0; end coil 1.25 nH refitted for its mid-code]
```

Blocks, one a file in `spice/`: ttd_input, ttd_inbias, ttd_coil, ttd_xfmr, ttd_hbridge (drawn),
ttd_capbank (drawn; a section's b-end half bank: coarse bit and vernier), ttd_coarsebank (drawn; the
a-end half bank: the coarse bit alone), ttd_trim (drawn), ttd_section, ttd_shaper, ttd_amp, ttd_cmfb,
ttd_bias, ttd_rtref, ttd_channel; the tile's ttd_tilebias and ttd_tile. The drawn
section core and trim: Magic Tcl scripts on the kit's device generators in `layout/` (`make layout` writes
`build/layout/`; pictures `docs/core.png`, `docs/trim.png`). Benches (plain ngspice decks) in `benches/`, one folder a use:
`benches/rows/` holds the benches whose figures the sign-off rows judge, `benches/design/` the design
benches that no row reads (block operating points, S-parameters, large signal; their configuration
`benches/design/design.toml` includes the channel's and stays outside CI's sign-off; the noise
bench lives there too but its row is in `signoff/ttd.toml`),
`benches/estimators/` the hand estimators behind a choice of sizes, and `benches/common/` the bench
surroundings and code tables that they include. Measurement
code (Python, numpy, scikit-rf) in `meas/`, with its tests in `tests/`. The channel's Verilog-A
model in `model/` (OpenVAF); its control logic in `rtl/` (SystemVerilog) and the logic's stock
OpenROAD flow in `flow/`. The datasheet: `docs/datasheet.md`.

`ttd_inbias` has ports `inp inn vg vgr ibp pd pdb vdd vss`: the replica's gate `vgr` is a pin of its
own (joined to `vg` in `ttd_channel`), so that the inbias bench can break the whole loop at the error
amplifier's output.

Terminations' reference: `ttd_channel` has a pin `rref` after iref (`... g0 g1 pd iref rref vdd
vss`) for an external resistor of 2.10 kohm (1 %, 100 ppm/K or less) to ground, which the benches
hold exact, as they hold the 50 uA reference: the rows are shown with exactly 50 uA (the one case
run with a reference 5 % low: datasheet, the pin iref). Behind it `ttd_rtref` (ports `rref vrt vrr ibr pd vdd
vss`) sources 50 uA into the resistor and 500 uA into a replica of two termination units, and its
error amplifier drives vrt, the gate of every triode device of the near R_T (ttd_input, 43.4 ohm a
side) and the far R_T (ttd_amp, 38.6 ohm a side), until the replica is R_ext / 10: both R_T then hold
their value over temperature, supply and the res corner (design review L15; row rterm_error). Its
replica gate vrr is a pin of its own (joined to vrt in `ttd_channel`), so that the rtref bench can
break the loop; `ttd_input` and `ttd_amp` gained the port vrt, `ttd_bias` the output ibr.

Power-down: `ttd_channel` has a pin `pd` after g1 (static CMOS, high = off). `ttd_bias` (ports `iref pd pdb ...`) makes pdb with the channel's one inverter and refuses the
reference; `ttd_inbias` and `ttd_cmfb` take `pd pdb`. Benches through `tb_channel` hold pd low.

## Results

The channel's figures come from the whole `signoff run signoff/ttd.toml` inside the clean-clone CI
run of commit d21e5e7 named under "Set-up and use", read from its report and run folders
(spec/values.csv); the tile's rows (tileiso) and the logic and flow rows are from the same run.
That run met every row it measured, but its trim bench stopped (one draw's op fell back to a
transient op twice, and the bench retried once): the rows trim_spread and trim_margin come from
`signoff sim signoff/ttd.toml trim --corner tt` on the same circuit with the bench's retry taken
further (meas/trim.py; design notes, "A section's longest delay"). In the channel's benches the drawn section core (ttd_hbridge, ttd_capbank, ttd_coarsebank) is simulated **extracted**
(capacitance) in every section and at both line ends, the drawn trim (ttd_trim) extracted at the near
end, every other block is the **schematic**
(transistors, kit devices, estimated wire loads). signoff labels such rows "on the schematic", since
part of the netlist is. Corners (every locked file): tt (tt, 1.80 V, 27 C), slow (ss, 1.71 V, -40 C,
res and cap high), fast (ff, 1.89 V, 85 C, res and cap low), fast_rchigh (ff, 1.71 V, 85 C, res and
cap high) and slow_rclow (ss, 1.71 V, -40 C, res and cap low); the last two were added because the
first three did not bound the band's delay (design review L15). The mismatch row is the sample
sigma of 30 fixed-seed samples at tt. The last three rows are the drawn core's, from the same CI
run's `signoff run signoff/ttd_core.toml` (one section alone, its bridge and banks extracted).

| row | limit | tt | slow | fast | fast_rchigh | slow_rclow |
|---|---|---|---|---|---|---|
| coarse span, 1 GHz, fine 0 | >= 36 ps | 40.6 ps | 44.4 ps | 36.9 ps | 44.5 ps | 37.1 ps |
| group delay flatness 0.5..2.5 GHz, every code | <= 5 % | 2.24 % | 3.29 % | 1.83 % | 1.45 % | 3.27 % |
| fine span (smallest over coarse codes) | >= 6 ps | 9.68 ps | 11.34 ps | 7.92 ps | 11.97 ps | 7.61 ps |
| largest fine step | <= 2 ps | 0.82 ps | 0.87 ps | 0.74 ps | 0.94 ps | 0.74 ps |
| smallest fine step (monotonic) | >= 0 ps | 0.30 ps | 0.46 ps | 0.15 ps | 0.45 ps | 0.18 ps |
| Sdd11 worst, 0.5..2.5 GHz | <= -8 dB | -14.8 dB | -14.2 dB | -14.2 dB | -14.0 dB | -14.3 dB |
| gain spread over all codes, gain plan applied | <= 1.5 dB | 0.05 dB | 0.06 dB | 0.04 dB | 0.07 dB | 0.05 dB |
| stretch: flatness to 3 GHz (gates nothing) | <= 5 % | 3.31 % | 4.95 % | 2.80 % | 2.24 % | 4.84 % |
| function: 30 ps edge span, coarse 4 - coarse 0 | >= 36 ps | 40.8 ps | 44.4 ps | 37.4 ps | 44.4 ps | 37.7 ps |
| edge span against AC span | <= 3 % | 0.43 % | 0.10 % | 1.32 % | 0.29 % | 1.57 % |
| CM loop phase margin, worst gain step | >= 50 deg | 70.9 deg | 67.1 deg | 74.3 deg | 67.9 deg | 75.1 deg |
| start-up: output CM error after 1 us ramp + 10 us | <= 50 mV | 1.47 mV | 1.65 mV | 1.30 mV | 1.46 mV | 1.88 mV |
| input gate-bias loop phase margin (source attached or open, worse) | >= 50 deg | 65.7 deg | 72.0 deg | 61.3 deg | 70.6 deg | 62.9 deg |
| input start-up: replica against its reference | <= 50 mV | 0.210 mV | 0.383 mV | 0.071 mV | 0.020 mV | 0.383 mV |
| model agreement: model against channel, 1 GHz delay, every code | <= 3 % | 1.30 % | 1.53 % | 1.07 % | 1.48 % | 1.32 % |
| project row: built R_T against design (43.4 / 38.6 ohm), worst of four | <= 3 % | 0.34 % | 1.80 % | 1.48 % | 0.78 % | 1.10 % |
| project row: terminations' servo phase margin | >= 50 deg | 68.3 deg | 64.3 deg | 68.6 deg | 74.3 deg | 56.8 deg |
| project row: terminations' servo start-up, replica against V_ext | <= 1 % | 0.25 % | 0.18 % | 0.31 % | 0.32 % | 0.17 % |
| project row: stability, smallest mu (differential, common mode), 10 MHz..40 GHz | >= 1 | 1.048 | 1.036 | 1.061 | 1.052 | 1.048 |
| project row: wake-up to 0.5 ps and 0.1 dB | <= 1 us | 0.684 us | 0.741 us | 0.616 us | 0.755 us | 0.679 us |
| project row: code step, no tone, every coarse and gain bit both ways | <= 10 mV | 2.61 mV | 2.84 mV | 3.02 mV | 2.59 mV | 2.00 mV |
| project row: code change settled to 0.5 ps and 0.1 dB, 1 GHz tone | <= 20 ns | 10 ns | 10 ns | 10 ns | 12 ns | 9 ns |
| project row: flatness at the trim's codes 0 and 63 | <= 5 % | 2.93 % | 4.08 % | 2.28 % | 2.22 % | 3.82 % |
| project row: Sdd11 at the trim's codes 0 and 63 | <= -8 dB | -14.7 dB | -14.2 dB | -14.1 dB | -14.0 dB | -14.2 dB |
| project row: coarse span at the trim's codes 0 and 63 | >= 36 ps | 40.5 ps | 44.3 ps | 36.9 ps | 44.3 ps | 37.1 ps |
| project row: fine span at the trim's codes 0 and 63 | >= 6 ps | 9.56 ps | 11.22 ps | 7.85 ps | 11.81 ps | 7.54 ps |
| project row: trim range in the channel (code 63 - code 0, smallest over four codes) | >= 3 ps | 5.02 ps | 5.77 ps | 4.28 ps | 5.84 ps | 4.21 ps |
| project row: trim LSB in the channel (largest) | <= 0.1 ps | 0.0869 ps |  |  |  |  |
| mismatch sigma, coarse 4 fine 15, 1 GHz (30 samples) | <= 1 ps | 0.63 ps |  |  |  |  |
| supply current | <= 18 mA | 16.96 mA |  |  |  |  |
| logic bench: failures (tile RTL and models in ngspice, reset test in Icarus) | <= 0 | 0 |  |  |  |  |
| logic setup slack, routed, worst of slow and fast, 5 % derate | >= 0 ns | 5.01 ns |  |  |  |  |
| logic hold slack, same | >= 0 ns | 0.21 ns |  |  |  |  |
| logic violations: routing DRC and antenna | <= 0 | 0 |  |  |  |  |
| project row: edge against AC at fast, 1.71 V | <= 3 % |  |  | 1.23 % |  |  |
| project row: flatness at fast, 1.71 V | <= 5 % |  |  | 1.84 % |  |  |
| project row: power-down current (supply and source), tt | <= 10 uA | 0.025 uA |  |  |  |  |
| project row: power-down current, fast | <= 50 uA |  |  | 4.15 uA |  |  |
| project row: gain deviation over a -10 dBm burst, 100 ns | <= 0.1 dB | 0.006 dB |  |  |  |  |
| project row: code step at tt, against the 5 mV aim | <= 5 mV | 2.61 mV |  |  |  |  |
| project row: noise figure at 1 GHz, worse of coarse 0 and 4 (estimate) | <= 21 dB | 20.19 dB |  |  |  |  |
| project row: smallest fine step at coarse 0 (fine bench, the vernier fault's row) | >= 0 ps | 0.30 ps |  |  |  |  |
| project row: tile, coupling between channels, 0.5..2.5 GHz | <= -40 dB | -104.7 dB |  |  |  |  |
| project row: tile, a neighbour's code or pd against a channel's delay | <= 0.05 ps | 0.012 ps |  |  |  |  |
| project row: tile, trimmed spread, worst of 10 draws and 6 codes | <= 0.2 ps | 0.149 ps |  |  |  |  |
| project row: tile, trim range's margin beyond the codes used | >= 1 LSB | 22 LSB |  |  |  |  |
| drawn core: one section's coarse step at 1 GHz, between 50 ohm a side | >= 9 ps | 10.27 ps | 11.09 ps | 9.53 ps | 11.04 ps | 9.59 ps |
| drawn core (project row): the long state's corner 2/sqrt(LC) (coarse bit 1, fine 0), section 1 as the channel has it | >= 14 GHz | 16.33 GHz | 15.50 GHz | 17.27 GHz | 15.94 GHz | 16.72 GHz |
| drawn core (project row): the longest delay's corner 2/sqrt(LC) (coarse bit 1, fine 15), the same reading | >= 14 GHz | 14.98 GHz | 14.11 GHz | 15.97 GHz | 14.45 GHz | 15.53 GHz |

Supply current at every corner (idd bench, `signoff sim signoff/ttd.toml idd --corner ...` on
9fd98f9, the same bias since; the row holds tt): 16.96 / 16.64 / 17.23 / 16.91 / 16.68 mA at tt /
slow / fast / fast_rchigh / slow_rclow. NF at 1 GHz, worse of coarse 0 and 4, at the gain plan's
step 3 (noise bench at the five corners, `signoff sim signoff/ttd.toml noise --corner ...` on the
circuit of d21e5e7): 20.19 / 17.73 / 22.10 / 22.27 / 17.95 dB (19.20 / 16.80 / 21.10 / 21.19 /
17.02 dB before the bridge went to 54 um for the section's longest delay). The row noise_figure
holds tt (at most 21 dB, aim 19).

Aims: edge against AC at slow_rclow reads 1.57 % against the 2.5 % aim (the table), and flatness
at tt 85 C 1.42 % at 1.71 V and 1.45 % at 1.89 V against the 4 % aim (`signoff sim
signoff/ttd.toml ac --corner tt --at temp=85 --at vdd=1.71,1.89` on the circuit of d21e5e7; the
stretch to 3 GHz 1.98 / 2.01 %). The other crossings of docs/crossings.md were not rerun on this
circuit. Still missed (rows met; `signoff/pending`): a coarse change settles in 9 to 12 ns against
the 10 ns aim (row code_settle, 20 ns; the table); the trimmed spread's 0.1 ps aim (row
trim_spread).

The model row is measured on the model against the channel (core extracted, rest schematic); the
logic rows on the RTL and on the routed block (their benches bear on no corner: the flow times its
own slow and fast corners). The planted faults of the three configurations, each caught in the CI
run of d21e5e7: the bridge's crossed pair wired straight (function_tt 19.2 ps), the f1 vernier drawn
at f2's unit size (fine_monotonic_c0 -0.052 ps), the logic's thermometer shifted by one code and a
channel's address decoded onto its neighbour (logic_bench: 30 and 15 failures), the input loop's
reference divider left on in power-down (pd_current 58.4 uA), the bridge drive put back to break
before make (code_step_tt 9.51 mV), a crossed strap in the drawn bridge and a trim unit's gates on
the wrong bit line (LVS refuses both).

In the same CI run (tests: 419 passed): `signoff run signoff/ttd_core.toml` SIGNOFF PASS (6 passed:
zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match for ttd_hbridge,
ttd_capbank and ttd_coarsebank, the rows section_step, section_corner and section_corner_longest
extracted at the five corners (the table), the layout fault caught) and `signoff run signoff/ttd_trim.toml` SIGNOFF PASS (6
passed: DRC 0 in both decks, LVS match, trim_monotonic extracted at the five corners, the trim's
layout fault caught; trim area 8,881.7 um^2). The section's longest delay (coarse bit 1, fine 15),
read as a pi a side at 1 GHz (sectionlc bench): 0.990 nH and 456 fF at tt, 514 fF at slow (the
most); design notes, "A section's longest delay". Areas: ttd_capbank 5005 um^2, ttd_coarsebank
1382 um^2, ttd_hbridge 864 um^2 (a section
holds one of each).

The channel with the drawn cells' schematics against the extracted core, from runs of commit 86ff4b7
(before the receive-path changes; `signoff sim signoff/ttd.toml ac --corner C --schematic`, whose
schematics carry no wire loads):

| corner | coarse span, schematic / extracted | flatness | fine span |
|---|---|---|---|
| tt | 45.3 / 43.8 ps | 1.14 / 1.73 % | 10.07 / 8.26 ps |
| slow | 49.4 / 47.4 ps | 2.69 / 1.90 % | 11.72 / 9.50 ps |
| fast | 41.3 / 40.4 ps | 2.07 / 1.80 % | 7.99 / 6.71 ps |

At 86ff4b7 (two full ttd_capbanks a section) the drawn wiring added 125 fF (bridge) and 171 fF
(banks) of capacitance a section, far above the schematics' old estimates; it cost 1.5 to 2 ps of
span and 1.3 to 2.2 ps of fine span.

Each run also leaves `build/signoff/ttd/spec/table.md` and `values.csv`.

### Tile and trim (design review L14, Q3 to Q5)
- Trim `ttd_trim`: a 6-bit MIM DAC on both lines at the near end e0; bit k is 2^k copies of one unit
  (line - MIM - switch - MIM - switch - MIM - vss, 2 x 2 um MIMs, lvt switches W 1 um), so its
  codes are monotonic at every corner. Drawn (`layout/ttd_trim.tcl`, 8,882 um^2, units
  common-centroid across P and N; picture `docs/trim.png`) and signed off alone in
  `signoff/ttd_trim.toml` (row trim_monotonic, extracted, between 50 ohm a side; planted fault: a
  unit's gates on the wrong bit line, LVS). Alone, extracted (trimbank bench): LSB 0.079 / 0.096 /
  0.061 / 0.096 / 0.064 ps and range 5.00 / 6.03 / 3.87 / 6.07 / 4.04 ps at tt / slow / fast /
  fast_rchigh / slow_rclow; code 0 adds 3.5 ps (about 140 fF a side). In the channel: rows
  trim_range and trim_lsb (actrim bench; table above). Every other channel bench holds it at 32.
- The end coil refitted for the trim's mid-code: 1.25 nH (0.5 before); three recorded attempts
  (design notes, "Tile and trim").
- Tile `ttd_tile`: four channels, `ttd_tilebias` (one 50 uA reference, four copies), one supply
  with 1.0 nF damped MOS and 0.24 nF MIM decoupling, each channel's own 2.10 kohm on a return pin of
  its own (rrefg; returned through the ground lead, it moved a neighbour's delay by 1.43 ps). Bench
  side (`benches/common/tb_tile.spice`): 1 nH and 0.2 ohm in each supply and ground lead. Supply
  current 64.95 mA on, 0.125 uA with all four in power-down (design bench tile_idd, tt, a helper's
  run before the trim's dense drawing).
- Rows at tt (table above): tile_coupling and tile_delay_shift (bench tileiso, AC of settled states
  with the leads), trim_spread and trim_margin (bench trim: ten fixed-seed draws of the tile, forty
  channels, codes chosen at coarse 2 fine 8 from each channel's delay at trim 32 and 0, the trimmed
  tile simulated again at coarse 0, 2, 4 with fine 0 and 15; per-draw table trim_draws.csv in its
  run folder). Trim search (`signoff sim signoff/ttd.toml trim --corner tt` on the circuit of
  d21e5e7): trimmed spread 0.149 ps worst (rms 0.070 ps) against 1.551 ps untrimmed; codes 22 to 41
  (margin 22 codes); the trim's LSB in the channel 0.080 ps at coarse 2 fine 8; three states
  retried (source stepping failed, rerun with gmin stepping). The 0.1 ps aim is missed
  (`signoff/pending`).
- Control logic `rtl/ttd_tile_ctrl.sv`: each channel's word (coarse, fine, trim, pd; gain from the
  plan) written by a 2-bit address into its shadow, one load for all four, reset to coarse 0, fine
  0, trim 32, pd low; bench `logic` (one ngspice run a channel through a narrow cosimulation, each
  simulating the whole tile's sequence) and the stock ORFS flow route it.
- The vernier still does not reach the coarse step (design review L14): holes recorded in
  `docs/vernier-holes.md`. The trim held over temperature (`make trim-temp`) is not recorded yet.

### Switching, gain and power-down (design review L16 to L20)
- Gain plan at step 3 for every code ("Gain plan" below); row noise_figure (tt, at most 21 dB).
- Coarse changes make before they break: each bridge gate driver pulls up fast through the minimum
  pfet and down slowly through a weak nfet (0.42 / 1.1 um), the crossed driver fed from an inverter
  of its own, so the new pair conducts before the old lets go (the line carries about 0.6 mA of DC
  through every bridge; blocking it at the far end would take about 80 pF a side, not built). The
  gain bits' cascode gate lines are driven the same way. Rows (benches `codesw`, no tone, and
  `codesettle`, a 1 GHz tone; twelve toggles: c1 to c4 up and down, g0 and g1 down and up):
  `code_step` 1.8 to 2.8 mV at the five corners (26.7 mV at slow and 5.7 mV at tt with the old
  drive at step 0, the review's figures), `code_step_tt` 2.38 mV against the 5 mV aim, `code_settle`
  10 to 14 ns (limit 20, aim 10: on `signoff/pending`). Planted fault: the old drive put back in the
  bridge's netlist and layout (8.08 mV at tt). Design bench `bridge_sw`: one section's drop moves by
  2.5 mV or less through a c edge (7.8 / 29.0 mV at tt / slow with the old drive).
- Power-down: clamps on every node a wake-up starts from (ttd_inbias nb, sx, va, sr; ttd_cmfb ts,
  x; the amplifier's six segment drains; ttd_rtref d1); the dummy bridges' open nodes have no DC
  path by design and are listed on the datasheet, with each pin's state in power-down (the input an
  open of about 0.24 pF differential, the output at vdd and terminated). The pd rows read 4 to 5 us,
  where the current has settled (the bench fails unless 3 to 4 us agrees within 2 %): 0.028 uA at
  tt, 4.47 uA at fast.
- Comments carry the circuit's figures (the amplifier's tail 11.6 mA, vcmr at vdd - 0.33 V at tt);
  the datasheet states how the input level moves with the supply and the source current a fixed or
  vdd-referred source causes. Design notes, "Switching, gain and power-down".

### Receive path (design review L9 to L13)
- Noise: the far end lost its series R_S (its noise reached the gates in full); a MIM from the
  amplifier pair's drain nodes to vss makes a noiseless pole in its place, the pair runs at 1.2 x its
  current (5.6 mA a side), R_T is 38 ohm and L_T a `ttd_coil` instance outside `ttd_amp`. NF at
  1 GHz (estimate from `.noise`, `signoff sim signoff/ttd.toml noise --corner tt,slow,fast` at commit
  99c819a): 21.18 / 18.16 / 24.12 dB at tt / slow / fast (23.65 dB at tt before), two thirds of the
  output noise from the amplifier's pair. The 21 dB aim is missed by 0.18 dB after three recorded
  attempts: on `signoff/pending`, no NF row. Gain at 1 GHz rose to -11.0 / -8.3 / -14.2 dB. With
  the servoed terminations (commit 9fd98f9, noise bench at the five corners, datasheet) the NF at
  1 GHz reads 21.17 / 18.58 / 23.22 / 23.25 / 18.89 dB at tt / slow / fast / fast_rchigh / slow_rclow.
- Stability: project row `stability_mu` (four-port S-parameters at three codes, 10 MHz to 40 GHz,
  differential and common-mode mu): met at every corner and crossing; its minimum, 1.04 to 1.07, is
  the common mode at 10 MHz, where the CM loop holds the output (a reflecting, passive port).
- Common-mode error amplifier (`ttd_cmfb`): an NMOS-input symmetrical OTA that senses the output
  common mode directly; tail 44.8 to 49.2 uA and every device 0.18 V or more above Vdsat at every
  corner and crossing (the cmfb bench prints them).
- Power-down: pin `pd`; rows `pd_current` (tt), `pd_current_fast`, `wake_up` (table above); at the
  crossings 0.02 to 2.9 uA (`docs/crossings.md`). The terminations' servo is off then too (ibr at
  vdd, vrt clamped to vss: the terminations are their poly alone).
- Input bias loop: it senses its replica only (below, "Input level"); the burst row holds the gain
  within 0.006 dB over 100 ns at -10 dBm.
- Large signal and rejection (`make receive-path`, `docs/receive-path.md`, design benches on commit
  a1a18c0, gain step 3): input P1dB at 1 GHz -2.01 / -3.15 / -0.89 dBm settled at tt / slow / fast
  (-2.85 / -4.24 / -1.48 at step 0), 0.7 to 1.1 dB under the first-ns figure; IIP3 +6.6 / +5.6 /
  +7.7 dBm (the plan's +5 dBm aim now met at slow: +4.8 at step 0); common mode to differential
  output -58.7 dB and PSRR 35.3 dB at 1 GHz, coarse 0, tt (worst of 30 mismatch samples over codes
  and frequencies: -37.9 dB and 19.3 dB). Code switching now has rows (above).

### Gain and output match
Channel gain Sdd21 at 1 GHz (coarse 0, fine 0) and the worst output return Sdd22 over 0.5..2.5 GHz
and the four gain steps, from the ac bench (drawn core extracted, other blocks schematic): at the
five corners from the CI run of d21e5e7 at the gain plan's step 3 (the datasheet's table); at the
crossings from `make crossings` on the circuit of 9fd98f9, at gain step 0, before the gain plan
moved to step 3 (`docs/crossings.md`).

| where | Sdd21 | Sdd22 |
|---|---|---|
| tt, step 3 | -8.8 dB | -19.3 dB |
| slow, step 3 | -6.5 dB | -17.1 dB |
| fast, step 3 | -11.0 dB | -19.7 dB |
| fast_rchigh, step 3 | -10.3 dB | -16.0 dB |
| slow_rclow, step 3 | -7.9 dB | -20.5 dB |
| slow at 1.89 V | -8.2 dB | -17.1 dB |
| fast at 1.71 V | -13.7 dB | -19.7 dB |
| tt at -40 C, 1.71 V | -9.0 dB | -19.7 dB |
| tt at -40 C, 1.89 V | -8.6 dB | -19.7 dB |
| tt at 85 C, 1.71 V | -13.2 dB | -18.9 dB |
| tt at 85 C, 1.89 V | -12.6 dB | -18.9 dB |
| mixed sf: NMOS fast, PMOS slow | -10.7 dB | -19.4 dB |
| mixed fs: NMOS slow, PMOS fast | -11.3 dB | -19.3 dB |

No row holds the gain; the gain step (g1 g0) trims it by up to 3 dB.

### Input level
The stated input level is vdd x 0.7 a side (1.197 V at 1.71 V, 1.26 V at 1.8 V, 1.323 V at 1.89 V);
every bench holds the source there behind 50 ohm a side. The CG gates come from the gate-bias loop
`ttd_inbias`: a 1/11 replica held at a vdd x 0.7 reference through a level-shifted two-stage error
amplifier. The loop senses its replica only, which carries no signal, so a strong tone does not move
the CG gates (design review L13; until this issue it mixed the sensed input level in with weight
0.9, and a burst saw a 0.35 dB gain step over its first 30 ns at -4.4 dBm). The cost: a source 50 mV
off the level carries about 0.5 mA a side (0.1 mA with the old mixing), and the settled P1dB is the
first-ns one (design notes, "Receive path: large signal, rejection and switching"). At the level the
source carries under 0.005 mA a side, and every device keeps its headroom (block bench `input_blk`,
`signoff sim benches/design/design.toml input_blk`, schematic; the headroom table is in the design notes,
"Input level and its bias loop").

### Crossings and long Monte Carlo
- `make crossings` runs each block's shortest bench once at slow 1.89 V, fast 1.71 V, tt at -40 C
  and at 85 C each at 1.71 and 1.89 V, and the kit's two mixed corners at 1.8 V and 27 C, named by
  what they do (design bench `mos_idsat`: the kit's sf section makes the NMOS 5 % faster and the
  PMOS 11 % slower): `docs/crossings.md`, on the circuit of 9fd98f9 (run in a separate worktree;
  the "uncommitted changes" its header names were docs/crossings.md itself, the table of the run
  before). The two crossings of the transistors against the opposite res and cap corner are sign-off
  corners now (fast_rchigh, slow_rclow) and left out. Every block works at every crossing; every
  row is met at each; the terminations hold within 1.8 % (rterm), the servo's phase margin is 56 deg
  or more, stability mu 1.03 or more. Flatness reads 4.66 / 4.73 % at tt 85 C (1.71 / 1.89 V; the
  4 % aim missed, on `signoff/pending`), 3.6 % at the mixed fs corner and 2.8 % or less elsewhere;
  edge against AC 1.5 % or less. The stretch row (gates nothing) misses at tt 85 C (6.4 / 6.5 %)
  and at the mixed fs corner (5.01 %).
- `make mc-long` runs 300 fixed-seed samples of the mc bench at tt: sigma 0.56 ps, 95 % interval
  0.52 to 0.61 ps (limit 1 ps); the split by node gives the line (node e0 to n4: the trim's node, the
  near end coil and the four sections) 94 % of the variance: `docs/mc-long.md` (commit cb8805a;
  not rerun with the 54 um bridge, whose 30-sample row reads 0.63 ps against 0.58).

### Gain plan
One gain step (g1 g0) for each coarse code; the benches apply it, and so does the control logic's
look-up (`gain_plan` in `rtl/ttd_ctrl.sv`; `tests/test_gain_plan.py` holds the benches' plan to the
RTL's). The line's loss does not change with the code (gain spread 0.04 to 0.08 dB at the five
corners with one step: the rows table), so every coarse code uses the same step, and it is the highest: step 3,
where no segment of the amplifier's pair is crossed (design review L17). At step 0, 15 % of the
pair was crossed, cancelling 30 % of the signal current while keeping all of its noise: NF at 1 GHz,
tt, 21.17 dB at step 0, 19.70 dB at step 2, 19.14 dB at step 3 (noise bench, on the channel
before its trim). The lower steps stay
as a downward gain trim of up to about 3 dB.

| coarse code | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| gain step | 3 | 3 | 3 | 3 | 3 |

### Model, control logic and datasheet
- Model: `model/ttd_channel.va`, module `ttd_channel_model`, `ddt` branches only (coupled flux of
  each section by its bridge state, shunt charge of its banks, the input stage, end coils, shaper and
  amplifier). The bench `model` fits it at each corner from block runs (core extracted) and compares
  it with the channel over all 80 codes; its defaults are the tt fit of the CI run of 6357f0e, with the end coil's 1.25 nH, the trim's parameters from a helper's tt run on the schematic trim (design notes, "Tile and trim") and the section run's twelve and the dummy bridge's cdum from the tt fit on the circuit of d21e5e7 (bridge at 54 um, coarse MIMs 94 fF a side; design notes, "A section's longest delay"). Records on the model, outside
  CI: `make model-temp` (`docs/model-temp.md`: agreement 0.61 to 0.75 % from -40 to 85 C),
  `make model-tile` (`docs/model-tile.md`, rerun on the channel with its trim at mid-code, commit
  f76590d: the untrimmed four-channel spread 0.48 to 0.50 ps mean, 0.97 to 1.01 ps at the 99th
  percentile, 1,000 draws from a 10-sample fit; 0.81 and 1.66 ps before; the model's linear split,
  against the trim search's 1.74 ps worst untrimmed spread of ten transistor-level tiles on that circuit), `make model-squint` (`docs/model-squint.md`: a
  16-element line steered to 30 deg stays at 30 deg from 0.5 to 2.5 GHz with the channel's codes, a
  phase shifter set at 1.5 GHz squints to 48.6 and 17.5 deg at 1 and 2.5 GHz). Design notes, "Model".
- Control logic: `rtl/ttd_tile_ctrl.sv` over four `rtl/ttd_ctrl.sv` (per channel a shadow register
  written by address, one common load strobe, thermometer saturating at 4, fine word, trim word, pd,
  gain-plan table, reset to coarse 0, fine 0, trim 32, pd low); bench `logic`
  (`benches/rows/logic.py`: the tile's RTL under Icarus through ngspice's d_cosim drives the model,
  one ngspice run a channel, each against a second model driven from that channel's words as
  computed in Python, 48 checks, every run with a time-out; and a reset test in Icarus); flow
  `flow/run.sh` (stock ORFS, sky130hd, 10 ns clock, 384 cells in a helper's run). Design notes,
  "Control logic" and "Tile and trim".
- Datasheet: `docs/datasheet.md`, its tables and curves generated by `make datasheet` from a whole
  run: a receive-path summary (delay state map with its fit error and largest gap, gain, return
  losses, NF, power-down, matching), every row, the NF and its split by block at three corners (an
  estimate from `.noise`: ngspice has no periodic noise), and the receive-path record quoted;
  `make touchstone` writes a `.s4p` of every code at tt (not committed).

## Set-up and use
The project needs `signoff`, the sign-off tool on this machine's PATH; only its last line SIGNOFF
PASS means signed off (SIGNOFF OPEN: everything that failed is on `signoff/pending`). It also needs
ngspice 45 (with its Icarus bridge for d_cosim), Magic, Netgen, KLayout, OpenVAF, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts (FLOW_HOME) and the SKY130 kit (sky130A) under PDK_ROOT.

- Main job, on a fresh machine: `make setup sim` (installs the Python packages, draws the core, runs
  the ac bench at typical and writes `docs/gd_tt.png`).
- Tests: `make setup check` (the measurement tests, the drawn cells from their scripts, the model
  compiled by OpenVAF, then `signoff run` whole on `signoff/ttd.toml`, `signoff/ttd_core.toml` and
  `signoff/ttd_trim.toml` at once, each printing its output when it ends, then the pending list).
  CI runs `.ci/run`, which installs what it uses and calls `make setup check`. CI's time, on a
  clean clone (a path with capitals, an empty HOME, CI=true, shared/ beside it, 8 cores): 38.9
  minutes for cb8805a, SIGNOFF PASS for the three configurations (over the 30 minutes that the tile
  issue asked for: `signoff/pending`, ci_time). The run of d21e5e7 took 67 minutes with other
  simulations sharing its cores, and its trim bench stopped on one draw's op (the bench's retry
  taken further since).
- Design benches (no row reads them) run through their own configuration, which includes the
  channel's: `signoff sim benches/design/design.toml NAME --corner C` (outside CI's sign-off).
- Outside CI: `make crossings`, `make trim-temp TRIM_LABEL="..."` (the trim held over temperature), `make trim-png`, `make receive-path` (about 25 minutes with -j 6: P1dB, IIP3,
  rejection with 30 mismatch samples and the burst at tt, slow and fast), `make mc-long`, `make core-png` (the picture of the drawn core),
  `make model-temp`, `make model-tile`, `make model-squint`, `make model-png`, `make logic`, `make
  flow`, `make datasheet DS_LABEL="..."`, `make touchstone`.

`signoff/pending` lists every row and part not met or not built, with its reason. The design notes
(`docs/design-notes.md`) hold each design failure with its cause and fix; `docs/review.md` names the
run that shows each review finding.
