# ttd_input: design notes (helper "input")

Block `spice/ttd_input.spice`, bench `benches/input_blk.sp` (scratch config `build/dev/input.toml`).
Schematic only; estimated wire loads: 40 fF n-well per CG, 5 fF replica well.

## Runs (benches/input_blk.sp, source 1.00 V DC behind 50 ohm per side at every corner)

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| dc_src_ma (per side, + = source delivers) | -0.135 | -0.537 | -0.116 | abs < 0.2 |
| ibias_ma (CG, per side) | 1.93 | 1.48 | 1.99 | about 2 |
| gm_ms | 20.5 | 20.6 | 17.3 | about 20 |
| vin_dc (source open) | 1.053 | 1.082 | 1.054 | 1.00 (stated) |
| vline_mv | 40.5 | 32.6 | 39.3 | about 40 |
| s11_db (worst, 0.5-2.5 GHz) | -15.03 | -15.11 | -14.72 | tt <= -15, all <= -10 |
| gain abs(v(linp)-v(linn))/vsd at 1 GHz | 0.233 | 0.244 | 0.204 | (ideal current transfer about 0.23) |
| cin_ff at inp, 2 GHz | 463 | 460 | 472 | <= 200 |
| cout_ff at linp, 2 GHz | 82.7 | 87.6 | 76.2 | <= 200 |
| idd_ma (block) | 4.41 | 4.27 | 4.53 | plan 4 |
| vg (CG gate) | 0.195 | 0.025 | 0.422 | |

Tolerance at tt (source at 0.95 / 1.05 V): dc_src -0.265 / -0.009 mA, s11 -15.07 / -14.91 dB.
(The bench prints the same tolerance figures at slow and fast too: slow -0.95 / -0.17 mA.)
One step run (scratch, tt only): a 20 mV source common-mode step settles in about 100 ns with no
ringing (bias loop with the 0.9 common-mode feedback stable at tt; not run at slow or fast).

## Design failures met (cause, fix)

1. **gm = 20 mS at 2 mA costs W = 440 um of PMOS, and the input capacitance is about 465 fF, not
   200 fF.** Cause: gm/Id = 10 puts the pfet_01v8 (L = 0.15, the bin with the lowest |Vth|; longer L
   is worse, pfet_01v8_lvt needs L >= 0.35) in moderate inversion where its fT is about 7 GHz:
   Cgs alone is about 350 fF. Fix: none inside the block's plan; S11 still reaches -15.0 dB at tt
   (-14.7 at fast). Needs the lead: accept about 470 fF at node inp, or add an input series coil.
2. **At the slow corner an input level of 1.00 V leaves no room for the CG gate.** Cause: |Vgs| of
   the CG at 2 mA is 1.03 V at ss, -40 C (0.82 tt, 0.59 fast), so the gate would have to sit below
   vss; vg stops at 25 mV, the CG carries 1.48 mA and the source sinks 0.54 mA per side. Fix
   proposed (not run): state the input level near 1.2 V (divider ratio 2/3); the current sources
   keep about 0.5 V of headroom at 1.71 V. Needs the lead: the source level is an interface.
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

## Not done
- No Monte Carlo (replica, OTA and mirror offsets move vin_dc by about 10x the OTA offset).
- Loop stability checked only by one CM step at tt. Noise not run. The 1.2 V variant was not run.
- The replica's drain resistor (one R_T unit, 462 ohm) copies the 21 ohm DC load only if the far
  termination in ttd_amp is 42 ohm of the same res_high_po.
