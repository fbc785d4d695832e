* rtref: phase margin of the terminations' servo (ttd_rtref, design review L15), its loop broken at
* the error amplifier's output vrt by a Tian probe (Middlebrook's double injection, as
* benches/rows/inbias.sp and cmfb.sp); row rt_phase_margin.
* Driver side (node vta): ttd_rtref's vrt pin (the error amplifier's output with its Miller and
* reservoir MIMs and power-down clamp). Load side (node vtb): everything vrt drives in the channel,
* the replica's gate (ttd_rtref's vrr pin) and the vrt pins of a real ttd_input and ttd_amp (their
* triode gates and gate MIMs).
* Around them the blocks as benches/rows/startup.sp composes them, at a steady supply, so that the
* termination gates sit at their real DC state: ttd_bias (whose ibr feeds the servo), ttd_input
* with ttd_inbias, ttd_cmfb, the far coils L_T and ttd_amp; the input stage's line pins feed the
* amplifier's line pins directly; the stated input level (vdd x 0.7) behind 50 ohm a side; 50 uA
* bench reference into iref; the external 2.10 kohm and 1 pF on rref (bench side, as
* benches/common/tb_channel.spice); output 100 ohm differential and 100 fF a side; gain step 3, the
* gain plan (gain pins through 1 kohm to vdd); power-down held low.
*   voltage injection (Vi ac 1): Tv = -v(vta)/v(vtb)
*   current injection (Ii ac 1 into vta): Ti = -i_driver/i_load, i_load = -i(Vi), i_driver = i_load - 1
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)  (T > 0 at DC for negative feedback)
* Prints vrt_v, vref_mv (the reference pin), rt_err_pct (|v(xr.vrp)/v(rref) - 1| x 100 at the
* operating point), each saturated device's headroom (hr_<device>, hr_min_v), loop_dc_db (the loop
* gain at 10 Hz), ugf_mhz and pm_deg. A loop gain below 0 dB
* at DC, or crossing 0 dB other than once, fails the deck, as does vrt within 0.15 V of a rail.
.include spice/ttd_amp.spice
.include spice/ttd_coil.spice
.include spice/ttd_cmfb.spice
.include spice/ttd_bias.spice
.include spice/ttd_input.spice
.include spice/ttd_inbias.spice
.include spice/ttd_rtref.spice

Vdd vdd 0 {vdd}
Iref vdd iref 50u
XB iref 0 pdb ibp iba ibc ibr vcmr vdd 0 ttd_bias
* the servo: vrt (driver side) on vta, its replica gate vrr on the load side vtb
XR rref vta vtb ibr 0 vdd 0 ttd_rtref
Rref rref 0 2.10k
Cref rref 0 1p
* Tian probe
Vi vtb vta dc 0 ac 0
Ii 0 vta dc 0 ac 0
XI inp inn linp linn vg vtb ibp vdd 0 ttd_input
XIB inp inn vg vg ibp 0 pdb vdd 0 ttd_inbias
XC outp outn vcmr vtail ibc 0 pdb vdd 0 ttd_cmfb
* far-end coil L_T of each side (in ttd_channel, outside the amplifier's cell)
XLTP linp linpt ttd_coil l=0.468n
XLTN linn linnt ttd_coil l=0.468n
XA linp linn linpt linnt outp outn g0 g1 iba vtail vtb 0 vdd 0 ttd_amp
Vsp sp 0 {0.7*vdd}
Vsn sn 0 {0.7*vdd}
Rsp sp inp 50
Rsn sn inn 50
Rl outp outn 100
Clp outp 0 100f
Cln outn 0 100f
* gain step 3 (the gain plan): gain pins through 1 kohm to vdd
Rg0 g0 vdd 1k
Rg1 g1 vdd 1k

* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd vta vtb rref xr.vrp linp linn vi#branch
op
set bad = 0
* a failed read keeps its impossible start, which the checks refuse
let vh = v(vdd)
let vt = -1
let vt = v(vta)
echo "vrt_v = $&vt"
if (vt < 0.15) | (vt > vh - 0.15)
  echo "ERROR: the servo's output vrt at $&vt V, near a rail"
  set bad = 1
end
let vx = -1
let vx = v(rref)
let vxm = vx*1000
echo "vref_mv = $&vxm"
if vx < 0.05
  echo "ERROR: reference pin at $&vxm mV, the servo's mirror off"
  quit 1
end
let vp = -1
let vp = v(xr.vrp)
if vp < 0
  echo "ERROR: replica node not read"
  quit 1
end
let re = abs(vp/vx - 1)*100
echo "rt_err_pct = $&re"
let lcm = (v(linp) + v(linn))/2*1000
echo "line_mv = $&lcm"
* headroom |Vds| - |Vdsat| in V of every saturated device of the servo (hr_<device>, least of them
* hr_min_v): the loop's own rows would not show a source or a pair device pushed into triode
let hmin = 10
foreach dv xmd xme xmr xmt xms xpa xpb
  let h = abs(@m.xr.{$dv}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr.{$dv}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_{$dv} = $&h"
  if h < hmin
    let hmin = h
  end
end
foreach dv xna xnb xn2
  let h = abs(@m.xr.{$dv}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xr.{$dv}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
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
* run 1: voltage injection
alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 20 10 1e10
set p1 = $curplot
* run 2: current injection
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 10 1e10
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
let nc = floor(ncross + 0.5)
let t0 = tdb[0]
let ph0 = tph[0]
echo "loop_dc_db = $&t0"
if nc = 1
  if t0 > 0
    * a failed meas keeps its old value (known trap): start from impossible ones and check them
    let fu = -1
    let phu = 1e9
    meas ac fu when tdb=0 cross=1
    meas ac phu find tph when tdb=0 cross=1
    if (fu <= 0) | (phu > 1e8)
      echo "ERROR: unity-gain crossing not measured"
      quit 1
    end
    let pm = 180 + phu - 360*nint(ph0/360)
    let fum = fu/1e6
    echo "ugf_mhz = $&fum"
    echo "pm_deg = $&pm"
  else
    echo "ERROR: loop gain below 0 dB at DC"
    set bad = 1
  end
else
  echo "ERROR: loop gain crosses 0 dB $&ncross times"
  set bad = 1
end
if $bad = 1
  quit 1
end
.endc
.end
