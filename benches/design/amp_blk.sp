* amp_blk: ttd_amp with ttd_cmfb and ttd_bias, block figures for each gain step
* Line fed differentially from 50 ohm per side at 40 mV DC (the channel's far end sits near 27 mV,
* est.; the gates are AC-coupled, so the level only moves R_T's current); no ttd_shaper in front; output loaded with 100 ohm differential
* (through a series-loop port, so an AC drive of the loop also gives Sdd22) and 100 fF per side.
* From each step's operating point: the amplifier's supply current, the output CM (out_cm_v_g{S}),
* and the headroom Vds - Vdsat of the tail XMT (hr_xmt_g{S}) and of each conducting cascode
* (hr_<device>_g{S}, least of them hr_casc_min_v_g{S}), design review P2.
.include spice/ttd_amp.spice
.include spice/ttd_coil.spice
.include spice/ttd_cmfb.spice
.include spice/ttd_bias.spice
.include spice/ttd_rtref.spice

Vdda vdda 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb iref 50u
* ttd_input's PMOS diode at ibp, modelled by a bench load to vdd
Vibp vddb ibpx 0
Ribp ibpx ibp 5k

* power-down held low (pd on vss; ttd_bias makes pdb)
XB iref 0 pdb ibp iba ibc ibr vcmr vddb 0 ttd_bias
* the terminations' servo (ttd_rtref), fed from ttd_bias's ibr, with its external reference
* resistor (bench side, as benches/common/tb_channel.spice: 2.10 kohm and 1 pF to ground); on the
* bias supply vddb, so that vdda carries the amplifier alone
XR rref vrt vrt ibr 0 vddb 0 ttd_rtref
Rref rref 0 2.10k
Cref rref 0 1p
XC outp outn vcmr vtail ibc 0 pdb vddc 0 ttd_cmfb
* far-end coil L_T of each side (in ttd_channel, outside the amplifier's cell)
XLTP linp linpt ttd_coil l=0.468n
XLTN linn linnt ttd_coil l=0.468n
XA linp linn linpt linnt outp outn g0 g1 iba vtail vrt 0 vdda 0 ttd_amp

* line source: 40 mV DC, differential AC 1 V across the pair of sources, 50 ohm per side
Vsp sp 0 dc 0.04 ac 0.5
Vsn sn 0 dc 0.04 ac 0.5 180
Rsp sp linp 50
Rsn sn linn 50

* output: 100 ohm differential as a loop outp - 50 - a - Vo - b - 50 - outn, and 100 fF per side
Rop outp oa 50
Vo oa ob dc 0 ac 0
Ron ob outn 50
Clp outp 0 100f
Cln outn 0 100f

* gain pins through 1 kohm
Vg0 g0s 0 {vdd}
Vg1 g1s 0 {vdd}
Rg0 g0s g0 1k
Rg1 g1s g1 1k

.control
* one thread a run
set num_threads=1
save all
op
let vd = v(vdda)
set vdv = "$&vd"
print v(vtail) v(vcmr) v(xa.tl) v(xa.gp) v(xa.dpm) v(outp) v(outn) v(xc.ts) v(xc.d1) v(xc.d2) v(xc.x) i(vddc) i(vddb)
set fails = 0
foreach st 0 1 2 3
  if $st = 0
    alter vg0 dc = 0
    alter vg1 dc = 0
  end
  if $st = 1
    alter vg0 dc = $vdv
    alter vg1 dc = 0
  end
  if $st = 2
    alter vg0 dc = 0
    alter vg1 dc = $vdv
  end
  if $st = 3
    alter vg0 dc = $vdv
    alter vg1 dc = $vdv
  end
  alter vsp acmag = 0.5
  alter vsn acmag = 0.5
  alter vo acmag = 0
  op
  let iamp = -i(vdda)*1000
  let ocm = (v(outp)+v(outn))/2
  echo "idd_amp_ma_g$st = $&iamp"
  echo "out_cm_v_g$st = $&ocm"
  * headroom Vds - Vdsat (V) of the tail (XMT) and of each conducting cascode (design review P2); a
  * cascode whose gain-code gate is low carries no current and is left out. A failed read keeps
  * its impossible start and fails the deck.
  let vds = -1
  let vds = @m.xa.xmt.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = -1
  let vdsat = @m.xa.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  if (vds < 0) | (vdsat < 0)
    echo "ERROR: step $st tail operating point not read"
    quit 1
  end
  let h = vds - vdsat
  echo "hr_xmt_g$st = $&h"
  let hmin = 10
  let non = 0
  foreach dv xcpm xcpas xcpax xcpbs xcpbx xcnm xcnas xcnax xcnbs xcnbx
    let idc = -1
    let idc = @m.xa.{$dv}.msky130_fd_pr__nfet_01v8_lvt[id]
    let vds = -1
    let vds = @m.xa.{$dv}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat = -1
    let vdsat = @m.xa.{$dv}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if (idc = -1) | (vds < 0) | (vdsat < 0)
      echo "ERROR: step $st cascode $dv operating point not read"
      quit 1
    end
    if idc > 10u
      let h = vds - vdsat
      echo "hr_{$dv}_g$st = $&h"
      let non = non + 1
      if h < hmin
        let hmin = h
      end
    end
  end
  * two main cascodes and one of each segment's pair on each side: six conducting
  if non < 6
    echo "ERROR: step $st only $&non cascodes conduct"
    quit 1
  end
  echo "hr_casc_min_v_g$st = $&hmin"
  ac lin 221 0.4e9 2.6e9
  let h = v(outp,outn)/v(linp,linn)
  let gdb = db(h)
  let ph = cph(h)
  let gd = -deriv(ph)/(2*pi)*1e12
  let yin = ((v(sp) - v(linp))/50)/v(linp)
  let cin = imag(yin)/(2*pi*frequency)*1e15
  * index helpers: 0.5 GHz is point 10, 1 GHz point 60, 2 GHz point 160, 2.5 GHz point 210
  let gb = gdb[10,210]
  let gdb2 = gd[10,210]
  let g1g = gdb[60]
  let gd1g = gd[60]
  let cin2g = cin[160]
  let flat = vecmax(gb) - vecmin(gb)
  let gds = vecmax(gdb2) - vecmin(gdb2)
  echo "gain_1g_db_g$st = $&g1g"
  echo "flat_db_g$st = $&flat"
  echo "gd_1g_ps_g$st = $&gd1g"
  echo "gd_spread_ps_g$st = $&gds"
  * the input network (R_T with its coil, R_S into the coupling MIM and gate) as a capacitance
  echo "cin_2g_ff_g$st = $&cin2g"
  alter vsp acmag = 0
  alter vsn acmag = 0
  alter vo acmag = 1
  ac lin 21 0.5e9 2.5e9
  let io = (v(oa) - v(outp))/50
  let zd = v(outp,outn)/io
  let s22 = db((zd - 100)/(zd + 100))
  let s22max = vecmax(s22)
  echo "sdd22_db_g$st = $&s22max"
end
* coupling corner at step 3 (gain pins left at step 3)
alter vsp acmag = 0.5
alter vsn acmag = 0.5
alter vo acmag = 0
ac dec 40 1e4 1e9
let hl = db(v(outp,outn)/v(linp,linn))
let href = hl[length(hl)-1] - 3.0103
meas ac fc when hl = href cross=1
if length(fc) = 1
  let fcm = fc/1e6
  echo "fc_mhz = $&fcm"
end
.endc
.end
