* tileiso: isolation between the four channels of a tile with the package leads (tb_tile: 1 nH and
* 0.2 ohm in the supply and the ground lead), AC of settled states, each state its own op + AC.
* Base state: every channel at coarse 2, fine 8, gain step 3 (the gain plan's), trim mid-code 32.
* Drive: one channel at a time, a differential AC EMF of 1 behind 50 ohm a side at the stated input
* level (vdd x 0.7 DC); the other channels' inputs see their sources at the same DC, AC 0 (terminated
* by them); every output 100 ohm differential and 100 fF a side.
* Files (frequency, then the driven source's vsd and the four outputs' differential voltages):
*   iso_d0_base.txt  channel 0 driven, base state: coupling from channel 0 to channels 1, 2, 3
*   iso_d1_base.txt  channel 1 driven, base state: coupling from channel 1 to channels 0, 2, 3, and
*                    channel 1's own response (delay and gain in the base state)
*   iso_d1_a0c0.txt, iso_d1_a0c4.txt, iso_d1_a0pd.txt  channel 1 driven, channel 0 (its neighbour in
*                    the tile's order) moved to coarse 0, to coarse 4, and into power-down
* Sweep 0.4 to 2.6 GHz in 50 MHz steps: the band 0.5 to 2.5 GHz with a neighbour each side, and
* a point at 1 GHz for a centred-difference group delay. Post: meas.tileiso.
* What the schematic holds and what it lacks: the couplings here are those of the shared supply,
* ground lead, decoupling, tile bias and reference only; the channels' coils are lumped with no
* mutual inductance between channels and there is no substrate network (no layout of the tile).
.include benches/common/tb_tile.spice
* KLU, and the op by source stepping alone (noopiter gminsteps=0): the tile's op by ngspice's
* default (direct Newton, then dynamic gmin stepping) took 46 s of analysis with the package
* leads, source stepping 7.6 s, the same op within 1 uV (helper E's timing runs, tt, build/hE/op1).
* Without a gmin fallback a failed source stepping fails the run. KLU is kept out of .noise only.
.option klu noopiter gminsteps=0
Vdd vdd 0 {vdd}
Vsp0 sp_0 0 dc {0.7*vdd} ac 0.5
Vsn0 sn_0 0 dc {0.7*vdd} ac -0.5
Vsp1 sp_1 0 dc {0.7*vdd} ac 0
Vsn1 sn_1 0 dc {0.7*vdd} ac 0
Vsp2 sp_2 0 dc {0.7*vdd} ac 0
Vsn2 sn_2 0 dc {0.7*vdd} ac 0
Vsp3 sp_3 0 dc {0.7*vdd} ac 0
Vsn3 sn_3 0 dc {0.7*vdd} ac 0
Vt0 tdp_0 tdn_0 dc 0 ac 0
Vt1 tdp_1 tdn_1 dc 0 ac 0
Vt2 tdp_2 tdn_2 dc 0 ac 0
Vt3 tdp_3 tdn_3 dc 0 ac 0
XT vdd sp_0 sn_0 tdp_0 tdn_0 inp_0 inn_0 outp_0 outn_0 sp_1 sn_1 tdp_1 tdn_1 inp_1 inn_1 outp_1 outn_1
+ sp_2 sn_2 tdp_2 tdn_2 inp_2 inn_2 outp_2 outn_2 sp_3 sn_3 tdp_3 tdn_3 inp_3 inn_3 outp_3 outn_3
+ tb_tile cc0=2 cc1=2 cc2=2 cc3=2 fc0=8 fc1=8 fc2=8 fc3=8
.control
* one thread a run
set num_threads=1
save vdd sp_0 sn_0 sp_1 sn_1 outp_0 outn_0 outp_1 outn_1 outp_2 outn_2 outp_3 outn_3
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* channel 0 driven, base state
ac lin 45 0.4e9 2.6e9
let vsd = v(sp_0) - v(sn_0)
let vo0 = v(outp_0) - v(outn_0)
let vo1 = v(outp_1) - v(outn_1)
let vo2 = v(outp_2) - v(outn_2)
let vo3 = v(outp_3) - v(outn_3)
wrdata iso_d0_base.txt vsd vo0 vo1 vo2 vo3
* channel 1 driven from here on
alter Vsp0 ac = 0
alter Vsn0 ac = 0
alter Vsp1 ac = 0.5
alter Vsn1 ac = -0.5
* states 0..3: channel 0 at coarse 2 (base), coarse 0, coarse 4, in power-down (coarse 2)
foreach st 0 1 2 3
  alter v.xt.vc1_0 dc = $vhs
  alter v.xt.vc2_0 dc = $vhs
  alter v.xt.vc3_0 dc = 0
  alter v.xt.vc4_0 dc = 0
  alter v.xt.vpd_0 dc = 0
  set nm = base
  if $st = 1
    alter v.xt.vc1_0 dc = 0
    alter v.xt.vc2_0 dc = 0
    set nm = a0c0
  end
  if $st = 2
    alter v.xt.vc3_0 dc = $vhs
    alter v.xt.vc4_0 dc = $vhs
    set nm = a0c4
  end
  if $st = 3
    alter v.xt.vpd_0 dc = $vhs
    set nm = a0pd
  end
  ac lin 45 0.4e9 2.6e9
  let vsd = v(sp_1) - v(sn_1)
  let vo0 = v(outp_0) - v(outn_0)
  let vo1 = v(outp_1) - v(outn_1)
  let vo2 = v(outp_2) - v(outn_2)
  let vo3 = v(outp_3) - v(outn_3)
  wrdata iso_d1_{$nm}.txt vsd vo0 vo1 vo2 vo3
end
.endc
.end
