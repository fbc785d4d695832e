* startup: amplifier output common mode and the input stage's gate-bias loop after a cold supply
* ramp, each gain step.
* Four copies of ttd_bias + ttd_input + ttd_inbias + ttd_amp + ttd_cmfb (one per gain step) on one
* supply that ramps from 0 to {vdd} in 1 us; each copy's bench reference (50 uA into iref) and input
* source (the stated level vdd x 0.7 behind 50 ohm per side) ramp with it. The input stage's line pins
* feed the amplifier's line pins directly (the line's few ohms of DC resistance are left out), so
* the amplifier's inputs sit at the input stage's line level, about 40 mV. Output loaded with 100 ohm
* differential and 100 fF per side; gain pins through 1 kohm to vdd or vss; power-down held low (pd
* on vss; ttd_bias makes pdb from it, so the inverter ramps up with the supply). After 10 us of settling:
* - out_cm_err_mv: output CM against vcmr, worst step;
* - in_err_mv: the input loop's regulated replica node (ttd_inbias's vr) against its reference (vx),
*   worst step;
* - rt_err_pct: the terminations' servo (ttd_rtref, fed from ttd_bias's ibr, which ramps with the
*   reference; the external 2.10 kohm does not ramp): |v(xr.vrp) / v(rref) - 1| x 100, the replica
*   node against the reference pin, worst step;
* and stuck-state checks (output CM within 0.1 V of vdd or below 0.8 V, amplifier supply below 5 mA,
* an input line level below 20 mV, i.e. the CG pair off, the servo's output vrt within 0.15 V of
* either rail, or the reference pin below 50 mV, i.e. the servo's mirror off, fails the deck).
.include spice/ttd_amp.spice
.include spice/ttd_coil.spice
.include spice/ttd_cmfb.spice
.include spice/ttd_bias.spice
.include spice/ttd_input.spice
.include spice/ttd_inbias.spice
.include spice/ttd_rtref.spice

.subckt chan vdd vdda g0 g1 outp outn vcmr linp linn
Iref vdd iref pwl(0 0 1u 50u)
XB iref 0 pdb ibp iba ibc ibr vcmr vdd 0 ttd_bias
* the terminations' servo (ttd_rtref), fed from ttd_bias's ibr (50 uA, ramping with the reference);
* its external resistor 2.10 kohm and 1 pF to ground (bench side, as benches/common/tb_channel.spice)
* does not ramp
XR rref vrt vrt ibr 0 vdd 0 ttd_rtref
Rref rref 0 2.10k
Cref rref 0 1p
XI inp inn linp linn vg vrt ibp vdd 0 ttd_input
XIB inp inn vg vg ibp 0 pdb vdd 0 ttd_inbias
XC outp outn vcmr vtail ibc 0 pdb vdd 0 ttd_cmfb
* far-end coil L_T of each side (in ttd_channel, outside the amplifier's cell)
XLTP linp linpt ttd_coil l=0.468n
XLTN linn linnt ttd_coil l=0.468n
XA linp linn linpt linnt outp outn g0 g1 iba vtail vrt 0 vdda 0 ttd_amp
Vsp sp 0 pwl(0 0 1u {0.7*vdd})
Vsn sn 0 pwl(0 0 1u {0.7*vdd})
Rsp sp inp 50
Rsn sn inn 50
Rl outp outn 100
Clp outp 0 100f
Cln outn 0 100f
.ends chan

Vdd vdd 0 pwl(0 0 1u {vdd})
* gain pins through 1 kohm: step = 2*g1 + g0
Rg00 vdd0 0 1k
Rg10 vdd1 0 1k
Vm0 vdd vda0 0
X0 vdd vda0 vdd0 vdd1 op0 on0 vr0 lp0 ln0 chan
Rg01 vd01 vdd 1k
Rg11 vd11 0 1k
Vm1 vdd vda1 0
X1 vdd vda1 vd01 vd11 op1 on1 vr1 lp1 ln1 chan
Rg02 vd02 0 1k
Rg12 vd12 vdd 1k
Vm2 vdd vda2 0
X2 vdd vda2 vd02 vd12 op2 on2 vr2 lp2 ln2 chan
Rg03 vd03 vdd 1k
Rg13 vd13 vdd 1k
Vm3 vdd vda3 0
X3 vdd vda3 vd03 vd13 op3 on3 vr3 lp3 ln3 chan

* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd op0 on0 vr0 op1 on1 vr1 op2 on2 vr2 op3 on3 vr3 vm0#branch vm1#branch vm2#branch vm3#branch
save lp0 ln0 lp1 ln1 lp2 ln2 lp3 ln3 x0.xib.vr x0.xib.vx x1.xib.vr x1.xib.vx x2.xib.vr x2.xib.vx x3.xib.vr x3.xib.vx
save x0.vrt x0.rref x0.xr.vrp x1.vrt x1.rref x1.xr.vrp x2.vrt x2.rref x2.xr.vrp x3.vrt x3.rref x3.xr.vrp
tran 5n 11u
let n = length(time)
let tend = time[n-1]
let vde = v(vdd)[n-1]
set bad = 0
if tend < 10.99e-6
  echo "ERROR: transient ended early"
  quit 1
end
let ev = vector(4)
let iv = vector(4)
let rv = vector(4)
foreach st 0 1 2 3
  let ie = (v(x{$st}.xib.vr)[n-1] - v(x{$st}.xib.vx)[n-1])*1000
  let iv[$st] = abs(ie)
  let lcm = (v(lp$st)[n-1] + v(ln$st)[n-1])/2*1000
  echo "in_err_mv_g$st = $&ie"
  echo "in_line_mv_g$st = $&lcm"
  if lcm < 20
    echo "ERROR: step $st input line level $&lcm mV, CG pair off"
    set bad = 1
  end
  let cm = (v(op$st)[n-1] + v(on$st)[n-1])/2
  let vr = v(vr$st)[n-1]
  let ia = i(vm$st)[n-1]*1000
  let e = (cm - vr)*1000
  let ev[$st] = abs(e)
  echo "out_cm_v_g$st = $&cm"
  echo "idd_amp_ma_g$st = $&ia"
  echo "out_cm_err_mv_g$st = $&e"
  if cm > vde - 0.1
    echo "ERROR: step $st output CM stuck near vdd"
    set bad = 1
  end
  if cm < 0.8
    echo "ERROR: step $st output CM stuck low"
    set bad = 1
  end
  if ia < 5
    echo "ERROR: step $st amplifier current $&ia mA, tail off"
    set bad = 1
  end
  * the terminations' servo: replica node against the reference pin (a failed read keeps its
  * impossible start, which the checks below refuse)
  let vt = -1
  let vt = v(x{$st}.vrt)[n-1]
  let vx = -1
  let vx = v(x{$st}.rref)[n-1]
  let vp = -1
  let vp = v(x{$st}.xr.vrp)[n-1]
  echo "vrt_v_g$st = $&vt"
  let vxm = vx*1000
  echo "vref_mv_g$st = $&vxm"
  if vx < 0.05
    echo "ERROR: step $st reference pin at $&vx V, the servo's mirror off"
    set bad = 1
  else
    if vp < 0
      echo "ERROR: step $st replica node not read"
      set bad = 1
    end
    let re = abs(vp/vx - 1)*100
    let rv[$st] = re
    echo "rt_err_pct_g$st = $&re"
  end
  if vt < 0.15
    echo "ERROR: step $st servo output vrt stuck near vss"
    set bad = 1
  end
  if vt > vde - 0.15
    echo "ERROR: step $st servo output vrt stuck near vdd"
    set bad = 1
  end
end
if $bad = 1
  quit 1
end
let emax = vecmax(ev)
echo "out_cm_err_mv = $&emax"
let imax = vecmax(iv)
echo "in_err_mv = $&imax"
let rmax = vecmax(rv)
echo "rt_err_pct = $&rmax"
.endc
.end
