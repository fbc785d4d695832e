* input_blk: ttd_input block bench - DC levels, differential S11, transfer, end capacitances
* Source: 1.00 V DC per side behind 50 ohm (fixed at every corner), differential EMF 1 V at AC.
* Line load per side: 50 ohm at AC (through 1 nF), the far 42 ohm termination at DC (through 1 uH).
.include spice/ttd_input.spice
.param vcm=1.00
* --- X1: driven instance (DC source current, S11, transfer, input capacitance, supply current)
Vdd1 vdd1 0 {vdd}
Ib1 ibp1 0 100u
Vsp srcp 0 dc {vcm} ac 0.5
Vsn srcn 0 dc {vcm} ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50
X1 inp inn linp linn ibp1 vdd1 0 ttd_input
Rap linp lap 50
Cap lap 0 1n
Lfp linp lfp 1u
Rfp lfp 0 42
Ran linn lan 50
Can lan 0 1n
Lfn linn lfn 1u
Rfn lfn 0 42
* --- X2: output admittance at the line pins (source terminated, no AC), AC current injected
Vdd2 vdd2 0 {vdd}
Ib2 ibp2 0 100u
Vsp2 srcp2 0 dc {vcm}
Vsn2 srcn2 0 dc {vcm}
Rsp2 srcp2 inp2 50
Rsn2 srcn2 inn2 50
X2 inp2 inn2 linp2 linn2 ibp2 vdd2 0 ttd_input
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
* --- X3: source open circuit (the stage's own input level)
Ib3 ibp3 0 100u
X3 inp3 inn3 linp3 linn3 ibp3 vdd2 0 ttd_input
Lfp3 linp3 lfp3 1u
Rfp3 lfp3 0 42
Lfn3 linn3 lfn3 1u
Rfn3 lfn3 0 42
.control
save v(inp) v(inn) v(srcp) v(linp) v(linn) i(vdd1) v(inp3) v(inn3) v(linp2) v(linn2) v(x1.vg) v(x1.vx) v(x1.vr)
save @m.x1.xmgp.msky130_fd_pr__pfet_01v8[id] @m.x1.xmgp.msky130_fd_pr__pfet_01v8[gm] @m.x1.xmgn.msky130_fd_pr__pfet_01v8[id]
* results are copied into shell variables: vectors stay behind in their own plot
set fail = 0
* ---- DC operating point (nominal source level)
op
let ibias = @m.x1.xmgp.msky130_fd_pr__pfet_01v8[id]*1000
let gm = @m.x1.xmgp.msky130_fd_pr__pfet_01v8[gm]*1000
let idd = -i(vdd1)*1000
if (ibias < 0.5) | (gm < 5) | (idd < 1)
  echo "ERROR: operating point not reached"
  set fail = 1
end
let t = (v(srcp)-v(inp))/50*1000
set r_dcsrc = "$&t"
set r_ibias = "$&ibias"
let t = @m.x1.xmgn.msky130_fd_pr__pfet_01v8[id]*1000
set r_ibiasn = "$&t"
set r_gm = "$&gm"
let t = (v(inp3)+v(inn3))/2
set r_vindc = "$&t"
let t = (v(linp)+v(linn))/2*1000
set r_vline = "$&t"
set r_idd = "$&idd"
let t = v(x1.vg)
set r_vg = "$&t"
let t = v(x1.vx)
set r_vx = "$&t"
let t = v(x1.vr)
set r_vr = "$&t"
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
set r_s11 = "$&t"
let t = abs(v(linp)-v(linn))[5]
set r_gain = "$&t"
let w = 2*pi*f
let t = imag(id/v(inp))[15]/w[15]*1e15
set r_cin = "$&t"
* line-side admittance of X2 minus the bench load (50 ohm + 1 nF, 42 ohm + 1 uH)
let jw = w*sqrt(-1)
let yout = 1/v(linp2) - 1/(50+1/(jw*1e-9)) - 1/(42+jw*1e-6)
let t = imag(yout)[15]/w[15]*1e15
set r_cout = "$&t"
let t = 1/real(yout)[15]
set r_rout = "$&t"
* ---- source level tolerance (0.95 and 1.05 V): DC source current and S11
foreach lvl 0.95 1.05
  alterparam vcm=$lvl
  reset
  op
  let t = (v(srcp)-v(inp))/50*1000
  set r_dc_$lvl = "$&t"
  ac lin 21 0.5e9 2.5e9
  let id = (v(srcp)-v(inp))/50
  let zd = (v(inp)-v(inn))/id
  let t = vecmax(db((zd-100)/(zd+100)))
  set r_s_$lvl = "$&t"
end
if $fail > 0
  quit 1
end
echo "dc_src_ma = $r_dcsrc"
echo "ibias_ma = $r_ibias"
echo "ibias_n_ma = $r_ibiasn"
echo "gm_ms = $r_gm"
echo "vin_dc = $r_vindc"
echo "vline_mv = $r_vline"
echo "s11_db = $r_s11"
echo "gain = $r_gain"
echo "cin_ff = $r_cin"
echo "cout_ff = $r_cout"
echo "rout_ohm = $r_rout"
echo "idd_ma = $r_idd"
echo "vg = $r_vg"
echo "vx = $r_vx"
echo "vr = $r_vr"
echo "dc_src_095_ma = $r_dc_0.95"
echo "s11_095_db = $r_s_0.95"
echo "dc_src_105_ma = $r_dc_1.05"
echo "s11_105_db = $r_s_1.05"
.endc
.end
