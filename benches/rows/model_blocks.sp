* model_blocks: the block runs that the channel model's parameters come from (bench `model`,
* meas/model.py composes this deck with signoff's header and netlist and fits the tables).
* Section, bank, trim bank, dummy bridge, shaper, input stage and amplifier, each at the bench's corner,
* drawn core extracted; one operating point, two AC sweeps:
* 999 / 1000 / 1001 MHz (the fit's point and its centred difference) and 0.5 to 2.5 GHz (the shaper's
* coil and capacitance apart). Line blocks sit at the line's 40 mV common mode (benches/rows/section.sp).
* Per-side admittances are read from a differential drive: Y = (I_p - I_n) / (V_p - V_n).
.include spice/ttd_section.spice
Vdd vdd 0 {vdd}
Vcm cm 0 0.04
Vlo lo 0 0
* ---- section, coarse 0 and 1, fine 0, between 50 ohm a side (as benches/rows/section.sp): one instance a
* state (s0, s1), driven at port a, then (second AC of each sweep) at port b; each port's source
* (quiet at the other port) is its current probe, its voltage read at the section's pin. The bridge
* sits on one line only, so a differential wave also drives the common mode: the terminations hold
* it at 50 ohm a side, as the line does. One instance for both drives keeps one mismatch draw.
* (N-side sources carry a phase of 180 degrees, so that `alter ... acmag` keeps the drive odd.)
.subckt msec ap an bp bn sap san sbp sbn lo c vdd
XS ap an bp bn c lo lo lo lo vdd 0 ttd_section
Rap sap ap 50
Ran san an 50
Rbp sbp bp 50
Rbn sbn bn 50
.ends msec
Vs0ap s0asp cm dc 0 ac 0.5
Vs0an s0asn cm dc 0 ac 0.5 180
Vs0bp s0bsp cm dc 0 ac 0
Vs0bn s0bsn cm dc 0 ac 0 180
XS0 s0ap s0an s0bp s0bn s0asp s0asn s0bsp s0bsn lo lo vdd msec
Vs1ap s1asp cm dc 0 ac 0.5
Vs1an s1asn cm dc 0 ac 0.5 180
Vs1bp s1bsp cm dc 0 ac 0
Vs1bn s1bsn cm dc 0 ac 0 180
XS1 s1ap s1an s1bp s1bn s1asp s1asn s1bsp s1bsn lo vdd vdd msec
* ---- bank alone (ttd_capbank), driven across its lines: coarse 0 and 1 with the word 0, and
* each vernier bit alone at coarse 0 (k0: word 0; k1: coarse 1; kf0..kf3: one bit on)
Vk0p k0p cm dc 0 ac 0.5
Vk0n k0n cm dc 0 ac -0.5
XK0 k0p k0n lo lo lo lo lo vdd 0 ttd_capbank
Vk1p k1p cm dc 0 ac 0.5
Vk1n k1n cm dc 0 ac -0.5
XK1 k1p k1n vdd lo lo lo lo vdd 0 ttd_capbank
Vkf0p kf0p cm dc 0 ac 0.5
Vkf0n kf0n cm dc 0 ac -0.5
XKF0 kf0p kf0n lo vdd lo lo lo vdd 0 ttd_capbank
Vkf1p kf1p cm dc 0 ac 0.5
Vkf1n kf1n cm dc 0 ac -0.5
XKF1 kf1p kf1n lo lo vdd lo lo vdd 0 ttd_capbank
Vkf2p kf2p cm dc 0 ac 0.5
Vkf2n kf2n cm dc 0 ac -0.5
XKF2 kf2p kf2n lo lo lo vdd lo vdd 0 ttd_capbank
Vkf3p kf3p cm dc 0 ac 0.5
Vkf3n kf3n cm dc 0 ac -0.5
XKF3 kf3p kf3n lo lo lo lo vdd vdd 0 ttd_capbank
* ---- trim bank (ttd_trim) at the near end's line level (e0, about 50 mV), between 50 ohm a side:
* code 0 (t low: the off switches' share) and code 63 (every unit on); meas/model.py reads each
* instance's per-side capacitance at its pins (the model's ctr0 and ctru = (C63 - C0) / 63)
Vcmt cmt 0 0.05
Vr0p r0sp cmt dc 0 ac 0.5
Vr0n r0sn cmt dc 0 ac -0.5
Rr0p r0sp r0p 50
Rr0n r0sn r0n 50
XR0 r0p r0n lo lo lo lo lo lo vdd 0 ttd_trim
Vr63p r63sp cmt dc 0 ac 0.5
Vr63n r63sn cmt dc 0 ac -0.5
Rr63p r63sp r63p 50
Rr63n r63sn r63n 50
XR63 r63p r63n vdd vdd vdd vdd vdd vdd vdd 0 ttd_trim
* ---- dummy bridge of the line ends (ttd_channel XD0 / XD4): code 0, other pins open
Vdb db cm dc 0 ac 1
XDB db dbo dba dbb lo vdd 0 ttd_hbridge
* ---- far-end shaper (ttd_shaper): two-port, port a driven (b shorted to the line level) and b driven
Vhaap haap cm dc 0 ac 0.5
Vhaan haan cm dc 0 ac -0.5
Vhabp habp cm dc 0 ac 0
Vhabn habn cm dc 0 ac 0
XHA haap haan habp habn 0 ttd_shaper
Vhbap hbap cm dc 0 ac 0
Vhban hban cm dc 0 ac 0
Vhbbp hbbp cm dc 0 ac 0.5
Vhbbn hbbn cm dc 0 ac -0.5
XHB hbap hban hbbp hbbn 0 ttd_shaper
* ---- input stage with its gate-bias loop (as benches/design/input_blk.sp): 1, driven from the stated level
* behind 50 ohm a side, the line's 50 ohm at AC and the far R_T's DC path at its drains; 2, the same
* with the source quiet and 1 A a side injected at the drains (output admittance). Each instance's
* near R_T gates (vrt) from a ttd_rtref of its own, 50 uA sunk from its ibr (as ttd_bias does), its
* external 2.10 kohm and 1 pF on rref (bench side, as benches/common/tb_channel.spice)
Ib1 ibp1 0 100u
Vip1 srcp 0 dc {0.7*vdd} ac 0.5
Vin1 srcn 0 dc {0.7*vdd} ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50
Ibr1 ibr1 0 50u
XR1 rref1 vrt1 vrt1 ibr1 0 vdd 0 ttd_rtref
Rref1 rref1 0 2.10k
Cref1 rref1 0 1p
XI1 inp inn linp linn vg1 vrt1 ibp1 vdd 0 ttd_input
XB1 inp inn vg1 vg1 ibp1 0 vdd vdd 0 ttd_inbias
Rap linp lap 50
Cap lap 0 1n
Lfp linp lfp 1u
Rfp lfp 0 42
Ran linn lan 50
Can lan 0 1n
Lfn linn lfn 1u
Rfn lfn 0 42
Ib2 ibp2 0 100u
Vip2 srcp2 0 dc {0.7*vdd}
Vin2 srcn2 0 dc {0.7*vdd}
Rsp2 srcp2 inp2 50
Rsn2 srcn2 inn2 50
Ibr2 ibr2 0 50u
XR2 rref2 vrt2 vrt2 ibr2 0 vdd 0 ttd_rtref
Rref2 rref2 0 2.10k
Cref2 rref2 0 1p
XI2 inp2 inn2 linp2 linn2 vg2 vrt2 ibp2 vdd 0 ttd_input
XB2 inp2 inn2 vg2 vg2 ibp2 0 vdd vdd 0 ttd_inbias
Rap2 linp2 lap2 50
Cap2 lap2 0 1n
Lfp2 linp2 lfp2 1u
Rfp2 lfp2 0 42
Ran2 linn2 lan2 50
Can2 lan2 0 1n
Lfn2 linn2 lfn2 1u
Rfn2 lfn2 0 42
Iop 0 linp2 dc 0 ac 1
Ion 0 linn2 dc 0 ac -1
* ---- amplifier with its CM loop and bias (as benches/design/amp_blk.sp): at each gain step (instance
* a{G}) driven from 50 ohm a side at 40 mV, output 100 ohm differential (as a loop through a quiet
* source between oa and ob) and 100 fF a side; the instance at the gain plan's step, a3, is also
* driven at its output (second AC of each sweep, its input sources quiet; its N-side source carries a
* phase of 180 degrees, so that `alter ... acmag` keeps the drive odd). meas/model.py reads the input
* network, the poles and the output admittance at that step (PLAN_STEP), gm at all four.
.subckt mamp sp sn outp outn oa ob g0 g1 vdd
Iref vdd iref 50u
Ribp vdd ibp 5k
XB iref 0 pdb ibp iba ibc ibr vcmr vdd 0 ttd_bias
* far R_T's gates from the terminations' servo, fed from ttd_bias's ibr; its external resistor
* (bench side, as benches/common/tb_channel.spice)
XR rref vrt vrt ibr 0 vdd 0 ttd_rtref
Rref rref 0 2.10k
Cref rref 0 1p
XC outp outn vcmr vtail ibc 0 pdb vdd 0 ttd_cmfb
* far-end coil L_T of each side (in ttd_channel, outside the amplifier's cell)
XLTP linp linpt ttd_coil l=0.468n
XLTN linn linnt ttd_coil l=0.468n
XA linp linn linpt linnt outp outn g0 g1 iba vtail vrt 0 vdd 0 ttd_amp
Rsp sp linp 50
Rsn sn linn 50
Rop outp oa 50
Ron ob outn 50
Clp outp 0 100f
Cln outn 0 100f
.ends mamp
Va0p a0p 0 dc 0.04 ac 0.5
Va0n a0n 0 dc 0.04 ac -0.5
Va0o a0oa a0ob dc 0
XA0 a0p a0n a0op a0on a0oa a0ob lo lo vdd mamp
Va1p a1p 0 dc 0.04 ac 0.5
Va1n a1n 0 dc 0.04 ac -0.5
Va1o a1oa a1ob dc 0
XA1 a1p a1n a1op a1on a1oa a1ob vdd lo vdd mamp
Va2p a2p 0 dc 0.04 ac 0.5
Va2n a2n 0 dc 0.04 ac -0.5
Va2o a2oa a2ob dc 0
XA2 a2p a2n a2op a2on a2oa a2ob lo vdd vdd mamp
Va3p a3p 0 dc 0.04 ac 0.5
Va3n a3n 0 dc 0.04 ac 0.5 180
Va3o a3oa a3ob dc 0
XA3 a3p a3n a3op a3on a3oa a3ob vdd vdd vdd mamp
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* each sweep writes one table per block (complex vectors: per-side currents into the block and
* the port voltages); its first AC drives every input, its second the sections' port b and the
* amplifier's output
foreach sw 1 2
  if $sw = 1
    set sx = "n"
  else
    set sx = "w"
  end
  foreach drive 1 2
    if $drive = 1
      set pa = 0.5
      set pb = 0
      set po = 0
      set pt = a
    else
      set pa = 0
      set pb = 0.5
      set po = 1
      set pt = b
    end
    foreach s s0 s1
      alter v{$s}ap acmag = $pa
      alter v{$s}an acmag = $pa
      alter v{$s}bp acmag = $pb
      alter v{$s}bn acmag = $pb
    end
    alter va3p acmag = $pa
    alter va3n acmag = $pa
    alter va3o acmag = $po
    if $sw = 1
      ac lin 3 0.999e9 1.001e9
    else
      ac lin 21 0.5e9 2.5e9
    end
    * section: ia, ib = I_p - I_n into ports a and b; va, vb = V_p - V_n at its pins
    foreach s s0 s1
      let ia = i(v{$s}an) - i(v{$s}ap)
      let ib = i(v{$s}bn) - i(v{$s}bp)
      let va = v({$s}ap) - v({$s}an)
      let vb = v({$s}bp) - v({$s}bn)
      wrdata sec_{$s}{$pt}_{$sx}.txt ia ib va vb
    end
    if $drive = 1
      foreach k k0 k1 kf0 kf1 kf2 kf3
        let ik = i(v{$k}n) - i(v{$k}p)
        let vk = v({$k}p) - v({$k}n)
        wrdata bank_{$k}_{$sx}.txt ik vk
      end
      foreach r r0 r63
        let itr = i(v{$r}n) - i(v{$r}p)
        let vtr = v({$r}p) - v({$r}n)
        wrdata trim_{$r}_{$sx}.txt itr vtr
      end
      let idum = -i(vdb)
      let vdum = v(db) - v(cm)
      wrdata dummy_{$sx}.txt idum vdum
      foreach s ha hb
        let ia = i(v{$s}an) - i(v{$s}ap)
        let ib = i(v{$s}bn) - i(v{$s}bp)
        let va = v({$s}ap) - v({$s}an)
        let vb = v({$s}bp) - v({$s}bn)
        wrdata shaper_{$s}_{$sx}.txt ia ib va vb
      end
      * input: source-side current and voltage, drain voltage (driven instance); drain voltage
      * with 1 A a side injected (instance 2)
      let iin = (v(srcp) - v(inp))/50 - (v(srcn) - v(inn))/50
      let vin = v(inp) - v(inn)
      let vl1 = v(linp) - v(linn)
      let vl2 = v(linp2) - v(linn2)
      wrdata input_{$sx}.txt iin vin vl1 vl2
      * amplifier: line-side current and voltage, output voltage, at each step
      foreach g 0 1 2 3
        let iai = (v(a{$g}p) - v(xa{$g}.linp))/50 - (v(a{$g}n) - v(xa{$g}.linn))/50
        let vai = v(xa{$g}.linp) - v(xa{$g}.linn)
        let vao = v(a{$g}op) - v(a{$g}on)
        wrdata amp_g{$g}_{$sx}.txt iai vai vao
      end
    else
      * amplifier at the plan's step 3 driven at its output: I_p - I_n into the output, output
      * voltage
      let iao = 2*(v(a3oa) - v(a3op))/50
      let vao = v(a3op) - v(a3on)
      wrdata ampout_{$sx}.txt iao vao
    end
  end
end
.endc
.end
