* input_blk: input stage with its gate-bias loop (ttd_input + ttd_inbias) - DC levels, source current,
* differential S11, transfer, end capacitances and each device's headroom (design bench; no row).
* Source: the stated input level vdd x 0.7 per side behind 50 ohm (and +-50 mV, parameter dv),
* differential EMF 1 V at AC. Bias: 100 uA sunk from ibp, as ttd_bias does. Power-down held low
* (ttd_inbias's pd on vss, pdb on its supply).
* Line load per side: 50 ohm at AC (through 1 nF), the far 42 ohm termination at DC (through 1 uH).
* Near R_T's triode gates (vrt) from a ttd_rtref of each instance's own, 50 uA sunk from its ibr (as
* ttd_bias does), its external 2.10 kohm and 1 pF on rref (bench side, as
* benches/common/tb_channel.spice); on a bench supply of their own (vddr), so that the stage's
* supply current stays its own.
.include spice/ttd_input.spice
.include spice/ttd_inbias.spice
.include spice/ttd_rtref.spice
.param dv=0
.param vcm={0.7*vdd+dv}
* --- 1: driven instance (DC source current, S11, transfer, input capacitance, supply current)
Vdd1 vdd1 0 {vdd}
Vddr vddr 0 {vdd}
Ib1 ibp1 0 100u
Vsp srcp 0 dc {vcm} ac 0.5
Vsn srcn 0 dc {vcm} ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50
Ibr1 ibr1 0 50u
XR1 rref1 vrt1 vrt1 ibr1 0 vddr 0 ttd_rtref
Rref1 rref1 0 2.10k
Cref1 rref1 0 1p
XI1 inp inn linp linn vg1 vrt1 ibp1 vdd1 0 ttd_input
XB1 inp inn vg1 vg1 ibp1 0 vdd1 vdd1 0 ttd_inbias
Rap linp lap 50
Cap lap 0 1n
Lfp linp lfp 1u
Rfp lfp 0 42
Ran linn lan 50
Can lan 0 1n
Lfn linn lfn 1u
Rfn lfn 0 42
* --- 2: output admittance at the line pins (source terminated, no AC), AC current injected
Vdd2 vdd2 0 {vdd}
Ib2 ibp2 0 100u
Vsp2 srcp2 0 dc {vcm}
Vsn2 srcn2 0 dc {vcm}
Rsp2 srcp2 inp2 50
Rsn2 srcn2 inn2 50
Ibr2 ibr2 0 50u
XR2 rref2 vrt2 vrt2 ibr2 0 vddr 0 ttd_rtref
Rref2 rref2 0 2.10k
Cref2 rref2 0 1p
XI2 inp2 inn2 linp2 linn2 vg2 vrt2 ibp2 vdd2 0 ttd_input
XB2 inp2 inn2 vg2 vg2 ibp2 0 vdd2 vdd2 0 ttd_inbias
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
* --- 3: source open circuit (the stage's own input level)
Ib3 ibp3 0 100u
Ibr3 ibr3 0 50u
XR3 rref3 vrt3 vrt3 ibr3 0 vddr 0 ttd_rtref
Rref3 rref3 0 2.10k
Cref3 rref3 0 1p
XI3 inp3 inn3 linp3 linn3 vg3 vrt3 ibp3 vdd2 0 ttd_input
XB3 inp3 inn3 vg3 vg3 ibp3 0 vdd2 vdd2 0 ttd_inbias
Lfp3 linp3 lfp3 1u
Rfp3 lfp3 0 42
Lfn3 linn3 lfn3 1u
Rfn3 lfn3 0 42
.control
* one thread a run
set num_threads=1
save v(inp) v(inn) v(srcp) v(linp) v(linn) i(vdd1) v(inp3) v(inn3) v(linp2) v(linn2) v(vg1) v(vg3) v(xb1.vx) v(xb1.vr) v(xb1.vt) v(xb1.sx) v(xb1.sr)
set fail = 0
* ---- DC operating point at the level (dv = 0), then at -50 mV and +50 mV
foreach lvl 0 -0.05 0.05
  alterparam dv=$lvl
  reset
  op
  let ibias = @m.xi1.xmgp.msky130_fd_pr__pfet_01v8[id]*1000
  let idd = -i(vdd1)*1000
  if (ibias < 0.5) | (idd < 1)
    echo "ERROR: operating point not reached at dv = $lvl"
    set fail = 1
  end
  if $lvl = 0
    set tag = ""
  end
  if $lvl = -0.05
    set tag = "_m50"
  end
  if $lvl = 0.05
    set tag = "_p50"
  end
  let t = v(srcp)
  echo "vsrc_v$tag = $&t"
  let t = (v(srcp)-v(inp))/50*1000
  echo "dc_src_ma$tag = $&t"
  echo "ibias_ma$tag = $&ibias"
  let t = @m.xi1.xmgn.msky130_fd_pr__pfet_01v8[id]*1000
  echo "ibias_n_ma$tag = $&t"
  let t = @m.xi1.xmgp.msky130_fd_pr__pfet_01v8[gm]*1000
  echo "gm_ms$tag = $&t"
  let t = (v(linp)+v(linn))/2*1000
  echo "vline_mv$tag = $&t"
  echo "idd_ma$tag = $&idd"
  let t = v(vg1)
  echo "vg$tag = $&t"
  let t = v(xb1.vx)
  echo "vx$tag = $&t"
  let t = (v(xb1.vr)-v(xb1.vx))*1000
  echo "vr_err_mv$tag = $&t"
  let t = v(xb1.sx)
  echo "v_shift$tag = $&t"
  let t = v(xb1.vt)
  echo "v_tail$tag = $&t"
  let t = (v(inp3)+v(inn3))/2
  echo "vin_open$tag = $&t"
  let t = v(vg3)
  echo "vg_open$tag = $&t"
  * headroom |Vds| - |Vdsat| of every device (V)
  let h = abs(@m.xi1.xmd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi1.xmd.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmd$tag = $&h"
  let h = abs(@m.xi1.xmcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi1.xmcp.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmcp$tag = $&h"
  let h = abs(@m.xi1.xmcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi1.xmcn.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmcn$tag = $&h"
  let h = abs(@m.xi1.xmgp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi1.xmgp.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmgp$tag = $&h"
  let h = abs(@m.xi1.xmgn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xi1.xmgn.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmgn$tag = $&h"
  let h = abs(@m.xb1.xmir.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb1.xmir.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmir$tag = $&h"
  let h = abs(@m.xb1.xmr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb1.xmr.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmr$tag = $&h"
  let h = abs(@m.xb1.xmb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb1.xmb.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmb$tag = $&h"
  let h = abs(@m.xb1.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb1.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmt$tag = $&h"
  let h = abs(@m.xb1.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb1.xnb.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_xnb$tag = $&h"
  let h = abs(@m.xb1.xns1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb1.xns1.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_xns1$tag = $&h"
  let h = abs(@m.xb1.xns2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb1.xns2.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_xns2$tag = $&h"
  let h = abs(@m.xb1.xnf1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb1.xnf1.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_xnf1$tag = $&h"
  let h = abs(@m.xb1.xnf2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb1.xnf2.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_xnf2$tag = $&h"
  let h = abs(@m.xb1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "hr_xm1$tag = $&h"
  let h = abs(@m.xb1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "hr_xm2$tag = $&h"
  let h = abs(@m.xb1.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb1.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "hr_xm3$tag = $&h"
  let h = abs(@m.xb1.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb1.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "hr_xm4$tag = $&h"
  let h = abs(@m.xb1.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb1.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "hr_xm5$tag = $&h"
  let h = abs(@m.xb1.xmp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb1.xmp5.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xmp5$tag = $&h"
  * ---- AC 0.5 .. 2.5 GHz, 0.1 GHz steps (index 5 = 1 GHz, 15 = 2 GHz)
  ac lin 21 0.5e9 2.5e9
  let f = frequency
  if (abs(f[5]-1e9) > 1) | (abs(f[15]-2e9) > 1)
    echo "ERROR: frequency grid"
    set fail = 1
  end
  * odd drive: the differential voltage over the differential current (per-side current)
  let id = (v(srcp)-v(inp))/50
  let zd = (v(inp)-v(inn))/id
  let sdd = (zd-100)/(zd+100)
  let t = vecmax(db(sdd))
  echo "s11_db$tag = $&t"
  if $lvl = 0
    let t = abs(v(linp)-v(linn))[5]
    echo "gain = $&t"
    let w = 2*pi*f
    let t = imag(id/v(inp))[15]/w[15]*1e15
    echo "cin_ff = $&t"
    * line-side admittance of instance 2 minus the bench load (50 ohm + 1 nF, 42 ohm + 1 uH)
    let jw = w*sqrt(-1)
    let yout = 1/v(linp2) - 1/(50+1/(jw*1e-9)) - 1/(42+jw*1e-6)
    let t = imag(yout)[15]/w[15]*1e15
    echo "cout_ff = $&t"
    let t = 1/real(yout)[15]
    echo "rout_ohm = $&t"
  end
end
if $fail > 0
  quit 1
end
.endc
.end
