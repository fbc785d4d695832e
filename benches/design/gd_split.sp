* gd_split: design run (no row reads it) for the crossings of transistors against the opposite res
* and cap corner: the channel's group delay split by node, as meas.mc_long splits the mismatch. The
* response V(out)/V(source) is the product of the ratios of differential voltages at the source EMF,
* the input pins, node e0 (after the input stage), n4 (the line's far end), e4 (after ttd_shaper), the
* amplifier's gate gp/gn (after the input network and coupling) and the output, so its group delay is
* the sum of those ratios'. Codes coarse 0 and 4, fine 0 and 15, each coarse code at its gain step
* from the gain plan (step 3); the ac bench's grid.
* benches/design/gd_split.py reads the tables (split_c{C}_f{F}.txt) and prints the split at 0.5..2.5 GHz.
* Same sources and loads as the ac bench.
.include benches/common/tb_channel.spice
.include benches/common/codes.inc
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} ac 0.5
Vsn sn 0 dc {0.7*vdd} ac -0.5
Vt tdp tdn dc 0 ac 0
XT sp sn tdp tdn cs1 cs2 cs3 cs4 fs0 fs1 fs2 fs3 gs0 gs1 inp inn outp outn vdd tb_channel
.control
* one thread a run
set num_threads=1
save vdd sp sn inp inn outp outn xt.xt.e0p xt.xt.e0n xt.xt.n4p xt.xt.n4n xt.xt.e4p xt.xt.e4n
save xt.xt.xa.gp xt.xt.xa.gn
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* gain plan (README): coarse 0 and coarse 4
set gp0 = 3
set gp4 = 3
foreach cc 0 4
  set gs = $gp0
  if $cc = 4
    alter Vc1 dc = $vhs
    alter Vc2 dc = $vhs
    alter Vc3 dc = $vhs
    alter Vc4 dc = $vhs
    set gs = $gp4
  end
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
  foreach ff 0 15
    alter Vf0 dc = 0
    alter Vf1 dc = 0
    alter Vf2 dc = 0
    alter Vf3 dc = 0
    if $ff = 15
      alter Vf0 dc = $vhs
      alter Vf1 dc = $vhs
      alter Vf2 dc = $vhs
      alter Vf3 dc = $vhs
    end
    ac lin 291 0.3e9 3.2e9
    let vs = v(sp) - v(sn)
    let vin = v(inp) - v(inn)
    let ve0 = v(xt.xt.e0p) - v(xt.xt.e0n)
    let vn4 = v(xt.xt.n4p) - v(xt.xt.n4n)
    let ve4 = v(xt.xt.e4p) - v(xt.xt.e4n)
    let vg = v(xt.xt.xa.gp) - v(xt.xt.xa.gn)
    let vout = v(outp) - v(outn)
    wrdata split_c{$cc}_f{$ff}.txt vs vin ve0 vn4 ve4 vg vout
  end
end
.endc
.end
