* cmfb: phase margin of the amplifier's tail common-mode loop, Tian probe at vtail, each gain step;
* and from the operating point, the error amplifier's tail current (cm_tail_ua) and each of its
* devices' headroom |Vds| - |Vdsat| in V (hr_<device>, least of them hr_min_v, and cm_err_mv, the
* output CM against vcmr). Power-down held low (pd at 0 V).
* ttd_amp + ttd_cmfb + ttd_bias; bench reference 50 uA into iref; line inputs fed from 50 ohm per side
* at 40 mV DC (the channel's far end sits near 27 mV, est.; the gates are AC-coupled); output loaded with 100 ohm differential and 100 fF per side; gain pins through 1 kohm.
* The probe sits in the vtail net: ttd_cmfb drives node vta, ttd_amp's vtail pin is node vtb.
*   voltage injection (Vi ac 1): Tv = -v(vta)/v(vtb)
*   current injection (Ii ac 1 into vta): Ti = -i_driver/i_load, i_load = -i(Vi), i_driver = i_load - 1
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)  (Middlebrook's double injection; T > 0 at DC for negative feedback)
.include spice/ttd_amp.spice
.include spice/ttd_coil.spice
.include spice/ttd_cmfb.spice
.include spice/ttd_bias.spice
.include spice/ttd_rtref.spice

Vdd vdd 0 {vdd}
Iref vdd iref 50u
* ttd_input's PMOS diode at ibp, stood in for by a bench resistor to vdd
Ribp vdd ibp 5k

Vpd pd 0 0
XB iref pd pdb ibp iba ibc ibr vcmr vdd 0 ttd_bias
* the terminations' servo (ttd_rtref), fed from ttd_bias's ibr, with its external reference
* resistor (bench side, as benches/common/tb_channel.spice: 2.10 kohm and 1 pF to ground)
XR rref vrt vrt ibr pd vdd 0 ttd_rtref
Rref rref 0 2.10k
Cref rref 0 1p
XC outp outn vcmr vta ibc pd pdb vdd 0 ttd_cmfb
* far-end coil L_T of each side (in ttd_channel, outside the amplifier's cell)
XLTP linp linpt ttd_coil l=0.468n
XLTN linn linnt ttd_coil l=0.468n
XA linp linn linpt linnt outp outn g0 g1 iba vtb vrt pd vdd 0 ttd_amp

* Tian probe
Vi vtb vta dc 0 ac 0
Ii 0 vta dc 0 ac 0

* line: 40 mV DC source behind 50 ohm per side
Vsp sp 0 0.04
Vsn sn 0 0.04
Rsp sp linp 50
Rsn sn linn 50
* load: 100 ohm differential, 100 fF per side
Rl outp outn 100
Clp outp 0 100f
Cln outn 0 100f
* gain pins through 1 kohm
Vg0 g0s 0 0
Vg1 g1s 0 0
Rg0 g0s g0 1k
Rg1 g1s g1 1k

* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd vta vtb outp outn vcmr vi#branch
op
* error amplifier's operating point: tail current and every device's headroom
let it = @m.xc.xnt.msky130_fd_pr__nfet_01v8[id]*1e6
if abs(it) < 1e-3
  echo "ERROR: error amplifier tail current not read"
  quit 1
end
let it = abs(it)
echo "cm_tail_ua = $&it"
let e = (v(outp) + v(outn))/2 - v(vcmr)
let e = e*1000
echo "cm_err_mv = $&e"
let hmin = 10
foreach dv xnb xnt xn1 xn2 xn3 xn4
  let h = abs(@m.xc.{$dv}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc.{$dv}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_{$dv} = $&h"
  if h < hmin
    let hmin = h
  end
end
foreach dv xp1 xp2 xp3 xp4
  let h = abs(@m.xc.{$dv}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.{$dv}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "hr_{$dv} = $&h"
  if h < hmin
    let hmin = h
  end
end
if hmin > 9
  echo "ERROR: no device headroom read"
  quit 1
end
echo "hr_min_v = $&hmin"
let vd = v(vdd)
set vdv = "$&vd"
set pmlist = ""
set ugflist = ""
set bad = 0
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
  * run 1: voltage injection
  alter @vi[acmag] = 1
  alter @ii[acmag] = 0
  ac dec 20 1e3 1e10
  set p1 = $curplot
  * run 2: current injection
  alter @vi[acmag] = 0
  alter @ii[acmag] = 1
  ac dec 20 1e3 1e10
  set p2 = $curplot
  let tv = -{$p1}.v(vta)/{$p1}.v(vtb)
  let ib = -{$p2}.i(vi)
  let ti = -(ib - 1)/ib
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = real(db(t))
  let tph = real(cph(t))*180/pi
  let n = length(tdb)
  let pos = (tdb + abs(tdb))/(2*abs(tdb) + 1e-30)
  let chg = abs(pos[1,n-1] - pos[0,n-2])
  let ncross = mean(chg)*(n-1)
  let t0 = tdb[0]
  let ph0 = tph[0]
  echo "loop_dc_db_g$st = $&t0"
  let nc = floor(ncross + 0.5)
  if nc = 1
    if t0 > 0
      meas ac fu when tdb=0 cross=1
      meas ac phu find tph when tdb=0 cross=1
      let pm = 180 + phu - 360*nint(ph0/360)
      let fum = fu/1e6
      echo "pm_deg_g$st = $&pm"
      echo "ugf_mhz_g$st = $&fum"
      set pm$st = "$&pm"
      set fu$st = "$&fum"
    else
      echo "ERROR: step $st loop gain below 0 dB at DC"
      set bad = 1
    end
  else
    echo "ERROR: step $st loop gain crosses 0 dB $&ncross times"
    set bad = 1
  end
end
if $bad = 0
  let pmv = vector(4)
  let fuv = vector(4)
  let pmv[0] = $pm0
  let pmv[1] = $pm1
  let pmv[2] = $pm2
  let pmv[3] = $pm3
  let fuv[0] = $fu0
  let fuv[1] = $fu1
  let fuv[2] = $fu2
  let fuv[3] = $fu3
  let pmw = vecmin(pmv)
  let fuw = vecmax(fuv)
  echo "ugf_mhz = $&fuw"
  echo "pm_deg = $&pmw"
else
  quit 1
end
.endc
.end
