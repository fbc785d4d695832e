* edge: a 30 ps differential edge from 50 ohm per side, coarse 0 and coarse 4 (fine 0), and the AC
* response at both codes in the same run; post: meas.edge (50% delay span against the AC span).
* Source: the stated input level (vdd x 0.7) behind 50 ohm per side; the edge steps the differential
* EMF by +100 mV (50 mV a side, small signal) in 30 ps at 0.2 ns. Output: 100 ohm differential,
* 100 fF per side.
* Each code starts with `reset` and then sets its codes again: after a `tran`, ngspice solves a false
* operating point wherever inductors are coupled (known trap), so no analysis may follow a tran
* without a reset.
.include benches/common/tb_channel.spice
.include benches/common/codes.inc
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} ac 0.5 pwl(0 {0.7*vdd} 0.2n {0.7*vdd} 0.23n {0.7*vdd+0.05} 3n {0.7*vdd+0.05})
Vsn sn 0 dc {0.7*vdd} ac -0.5 pwl(0 {0.7*vdd} 0.2n {0.7*vdd} 0.23n {0.7*vdd-0.05} 3n {0.7*vdd-0.05})
Vt tdp tdn dc 0 ac 0
XT sp sn tdp tdn cs1 cs2 cs3 cs4 fs0 fs1 fs2 fs3 gs0 gs1 inp inn outp outn vdd tb_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd sp sn inp inn outp outn
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* gain plan (README): coarse 0 and coarse 4
set gp0 = 3
set gp4 = 3
foreach cc 0 4
  reset
  alter Vc1 dc = 0
  alter Vc2 dc = 0
  alter Vc3 dc = 0
  alter Vc4 dc = 0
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
  ac lin 291 0.3e9 3.2e9
  let vsd = v(sp) - v(sn)
  let vind = v(inp) - v(inn)
  let voutd = v(outp) - v(outn)
  wrdata edge_ac_c{$cc}.txt vsd vind voutd
  tran 1p 2.2n 0 2p
  let vsd = v(sp) - v(sn)
  let voutd = v(outp) - v(outn)
  wrdata edge_c{$cc}.txt vsd voutd
end
.endc
.end
