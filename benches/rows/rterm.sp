* rterm: the small-signal resistance of each built termination in the whole channel, held by the
* terminations' servo (ttd_rtref; design review L15); row rterm_error.
* The channel through tb_channel (as benches/rows/idd.sp): the stated input level (vdd x 0.7) behind
* 50 ohm a side, 100 ohm differential and 100 fF a side at the output, bench reference 50 uA, the
* external 2.10 kohm on rref; coarse 0, fine 0, gain step 3 (the gain plan), pd low. Two `op`s (no
* tran: the coupled-inductor trap does not arise): the first reads the supply for the gain pins' high
* level, the second is the channel at its code, and from it, at each termination's own DC level:
*   near R_T a side (ttd_input): XRTP1..10 / XRTN1..10 res_high_po units in parallel with XMTP / XMTN
*   far R_T a side (ttd_amp):    XRTp1..10 / XRTn1..10 res_high_po units in parallel with XMTp / XMTn
* R = 1 / (1 / R_mos + sum over the units of I_k / V): each poly unit's conductance is I / V of its
* DC current (the kit's res_high_po is linear in ngspice: rhead and rbody in series, no voltage
* coefficient, so I / V is the slope), read from its rbody; the MOS's from its op values (gds, gm,
* gmbs, id, vds, vbs with its series resistances, below). The triode gates sit on vrt, an AC ground
* to the line (the gate MIMs; the servo senses only its replica). Checked once against AC on a
* scratch copy (tt): a bench-side copy of each termination (the same devices at the DC level and
* vrt read here) driven with AC at 1 kHz to 1 MHz read 42.113 / 38.561 ohm near / far, this deck's
* method on the copy 42.11 / 38.56; gds alone in place of R_mos read 39.82 / 36.30.
* Design values (the values at tt, which the servo keeps at every corner):
*   R_near = 43.4 ohm: ttd_input's near R_T, ten units of 1.025 x the replica's unit (this bench at
*            tt); 42 ohm before the servo (7 res_high_po w 2 l 1.61 in parallel with an lvt NMOS
*            W 6.4 L 0.15, gate on vdd), raised by 2.5 % so that the NF at tt did not rise with the
*            servoed terminations (design notes, "Operating range");
*   R_far  = 38.6 ohm: ttd_amp's far R_T before the servo (3 res_high_po w 5.73 l 1.9 in parallel
*            with an lvt NMOS W 6.9 L 0.15, gate on vdd: 38.6 ohm at tt, the rterm design bench on
*            the sizes of 4603d5d), which the servo keeps (ten units of 0.95 x the replica's unit).
* Prints r_near_p_ohm, r_near_n_ohm, r_far_p_ohm, r_far_n_ohm, their poly and MOS halves
* (r_<end>_<side>_poly_ohm, _mos_ohm; the MOS's series resistances _mos_series_ohm), vrt_v (the
* servo's output), vref_mv (the reference pin), the line's DC level at each termination
* (v_near_p_mv ...) and rterm_err_pct = worst |R / R_design - 1| x 100 over the four.
* A failed read or an absurd value (a line level below 5 mV, a poly unit outside 200 to 4000 ohm, a
* MOS operating point not read or out of its sign, R outside 10 to 200 ohm, vrt within 0.15 V of a
* rail) quits 1.
.include benches/common/tb_channel.spice
.include benches/common/codes.inc
Vdd vdd 0 {vdd}
Vsp sp 0 {0.7*vdd}
Vsn sn 0 {0.7*vdd}
Vt tdp tdn 0
XT sp sn tdp tdn cs1 cs2 cs3 cs4 fs0 fs1 fs2 fs3 gs0 gs1 inp inn outp outn vdd tb_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd xt.xt.e0p xt.xt.e0n xt.xt.ftp xt.xt.ftn xt.xt.vrt xt.rref
op
let vh0 = v(vdd)
set vhs = "$&vh0"
* gain plan (README): gain step (2*g1 + g0) of coarse 0
set gp0 = 3
set gs = $gp0
alter Vg0 dc = 0
alter Vg1 dc = 0
if $gs = 1
  alter Vg0 dc = $vhs
end
if $gs = 2
  alter Vg1 dc = $vhs
end
if $gs = 3
  alter Vg0 dc = $vhs
  alter Vg1 dc = $vhs
end
op
* the design values of the header
let rnear = 43.4
let rfar = 38.6
set bad = 0
let vh = v(vdd)
let vt = v(xt.xt.vrt)
echo "vrt_v = $&vt"
if (vt < 0.15) | (vt > vh - 0.15)
  echo "ERROR: the servo's output vrt at $&vt V, near a rail"
  set bad = 1
end
let vx = v(xt.rref)*1000
echo "vref_mv = $&vx"
let errs = vector(4)
* (end, side) by number (ngspice's `if` compares numbers only): 0 near p, 1 near n in ttd_input (xi,
* devices xrtp / xmtp, node e0p), 2 far p, 3 far n in ttd_amp (xa, devices xrtp / xmtp, node ftp)
foreach ek 0 1 2 3
  if $ek = 0
    set ee = near_p
    set blk = xi
    set sd = p
    set nd = e0p
    let rdes = rnear
  end
  if $ek = 1
    set ee = near_n
    set blk = xi
    set sd = n
    set nd = e0n
    let rdes = rnear
  end
  if $ek = 2
    set ee = far_p
    set blk = xa
    set sd = p
    set nd = ftp
    let rdes = rfar
  end
  if $ek = 3
    set ee = far_n
    set blk = xa
    set sd = n
    set nd = ftn
    let rdes = rfar
  end
  let vl = v(xt.xt.{$nd})
  let vlm = vl*1000
  echo "v_{$ee}_mv = $&vlm"
  if vl < 5m
    echo "ERROR: $ee line level $&vlm mV, too low to read"
    set bad = 1
    let vl = 1
  end
  * the poly units: I / V of each, read from its rbody (a failed read keeps the impossible start)
  let gp = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let iu = -1
    let iu = @r.xt.xt.{$blk}.xrt{$sd}{$k}.rbody[i]
    let ru = vl/abs(iu)
    if (iu = -1) | (ru < 200) | (ru > 4000)
      echo "ERROR: $ee unit $k: current $&iu A, $&ru ohm"
      set bad = 1
    else
      let gp = gp + 1/ru
    end
  end
  * the triode device at the operating point: the kit's BSIM4 card holds drain and source series
  * resistances (rsh x nrd, nrs, about 4 ohm each here) outside its intrinsic gds, so
  *   R_mos = Rd + Rs + (1 + (gm + gmbs) Rs) / gds,  Rs = -vbs / id (the body carries no current),
  *   Rd + Rs = (V - vds) / id (vds is the intrinsic drain-source voltage);
  * gds alone reads the MOS about 10 % low. A failed read keeps its impossible start.
  set dev = "@m.xt.xt.{$blk}.xmt{$sd}.msky130_fd_pr__nfet_01v8_lvt"
  let gd = -1
  let gd = {$dev}[gds]
  let gmm = -1
  let gmm = {$dev}[gm]
  let gmb = -1
  let gmb = {$dev}[gmbs]
  let idm = -1
  let idm = {$dev}[id]
  let vds = -1
  let vds = {$dev}[vds]
  let vbs = 1
  let vbs = {$dev}[vbs]
  if (gd <= 0) | (gmm < 0) | (gmb < 0) | (idm <= 0) | (vds <= 0) | (vds > vl) | (vbs > 0)
    echo "ERROR: $ee MOS operating point not read: gds $&gd gm $&gmm gmbs $&gmb id $&idm vds $&vds vbs $&vbs"
    set bad = 1
    let rmo = 1
  else
    let rsr = -vbs/idm
    let rser = (vl - vds)/idm
    let rmo = rser + (1 + (gmm + gmb)*rsr)/gd
    echo "r_{$ee}_mos_series_ohm = $&rser"
  end
  if gp <= 0
    let gp = 1
  end
  let rpo = 1/gp
  let r = 1/(gp + 1/rmo)
  echo "r_{$ee}_poly_ohm = $&rpo"
  echo "r_{$ee}_mos_ohm = $&rmo"
  echo "r_{$ee}_ohm = $&r"
  if (r < 10) | (r > 200)
    echo "ERROR: $ee R_T $&r ohm, absurd"
    set bad = 1
  end
  let errs[$ek] = abs(r/rdes - 1)*100
end
if $bad = 1
  quit 1
end
let ew = vecmax(errs)
echo "rterm_err_pct = $&ew"
.endc
.end
