* tile_idd: the tile's supply current with the package leads (benches/common/tb_tile.spice), all four
* channels on (coarse 4, fine 15, gain step 3, trim mid-code 32: the most switches on), then all four
* in power-down; each from a settled transient (the operating point alone is not trusted, known
* trap), the op's figure printed beside the on-state one. Design bench (no row reads it).
* On: the op, then 100 ns of transient from it (steps of 0.2 ns), averaged over 60 to 100 ns.
* Power-down: `reset` (coupled inductors after a tran, known trap), all four pd high, the op of that
* state, then 5 us of transient in steps of 20 ns (known trap: a power-down current from a
* transient), averaged over 4 to 5 us and over 3 to 4 us; the deck fails unless the two windows
* agree within 2 % or 1 nA (as the channel's pd bench: a node left to leakage shows as an unsettled
* current), and unless the on state drew more than 20 mA.
* Figures: idd_op_ma, idd_ma (on: the board supply's mean current), vddt_v (the tile's supply less
* its vss, on), ipd_ua (power-down: |mean supply current| + the sum of |mean current| of the eight
* input sources, as the channel's pd bench counts it; the tile reference's mirror output, fed from
* the board's vdd, is in the supply current; its diode's own supply vddr is not counted),
* idd_pd_ua, isrc_pd_ua (its two parts), ipd_3to4_ua (the same sum over 3 to 4 us).
.include benches/common/tb_tile.spice
* KLU, and the op by source stepping alone (noopiter gminsteps=0): the tile's op by ngspice's
* default (direct Newton, then dynamic gmin stepping) took 46 s of analysis with the package
* leads, source stepping 7.6 s, the same op within 1 uV (helper E's timing runs, tt, build/hE/op1).
* Without a gmin fallback a failed source stepping fails the run. KLU is kept out of .noise only.
.option klu noopiter gminsteps=0
Vdd vdd 0 {vdd}
Vsp0 sp_0 0 {0.7*vdd}
Vsn0 sn_0 0 {0.7*vdd}
Vsp1 sp_1 0 {0.7*vdd}
Vsn1 sn_1 0 {0.7*vdd}
Vsp2 sp_2 0 {0.7*vdd}
Vsn2 sn_2 0 {0.7*vdd}
Vsp3 sp_3 0 {0.7*vdd}
Vsn3 sn_3 0 {0.7*vdd}
Vt0 tdp_0 tdn_0 0
Vt1 tdp_1 tdn_1 0
Vt2 tdp_2 tdn_2 0
Vt3 tdp_3 tdn_3 0
XT vdd sp_0 sn_0 tdp_0 tdn_0 inp_0 inn_0 outp_0 outn_0 sp_1 sn_1 tdp_1 tdn_1 inp_1 inn_1 outp_1 outn_1
+ sp_2 sn_2 tdp_2 tdn_2 inp_2 inn_2 outp_2 outn_2 sp_3 sn_3 tdp_3 tdn_3 inp_3 inn_3 outp_3 outn_3
+ tb_tile cc0=4 cc1=4 cc2=4 cc3=4 fc0=15 fc1=15 fc2=15 fc3=15
.control
* one thread a run
set num_threads=1
save vdd vdd#branch xt.vddt xt.vsst vsp0#branch vsn0#branch vsp1#branch vsn1#branch vsp2#branch vsn2#branch vsp3#branch vsn3#branch
op
let iop = -vdd#branch*1000
echo "idd_op_ma = $&iop"
tran 0.2n 100n
* a failed meas keeps its old value (known trap): start each from an impossible value and check it
let idd_m = 1
meas tran idd_m avg vdd#branch from=60n to=100n
if idd_m > -20m
  echo "ERROR: on-state supply current not measured or under 20 mA"
  quit 1
end
let vt_m = -1
let vtl = v(xt.vddt) - v(xt.vsst)
meas tran vt_m avg vtl from=60n to=100n
if vt_m < 0
  echo "ERROR: tile supply not measured"
  quit 1
end
let ima = -idd_m*1000
echo "idd_ma = $&ima"
echo "vddt_v = $&vt_m"
* power-down: all four pd high, from the operating point of that state on
reset
let vh = v(vdd)
alter v.xt.vpd_0 dc = $&vh
alter v.xt.vpd_1 dc = $&vh
alter v.xt.vpd_2 dc = $&vh
alter v.xt.vpd_3 dc = $&vh
tran 20n 5u 0 20n
let ia = 1
let ib = 1
meas tran ia avg vdd#branch from=4u to=5u
meas tran ib avg vdd#branch from=3u to=4u
if ia >= 1
  echo "ERROR: power-down supply current (4 to 5 us) not measured"
  quit 1
end
if ib >= 1
  echo "ERROR: power-down supply current (3 to 4 us) not measured"
  quit 1
end
* each source's signed current averaged, then its magnitude (known trap: |i| averaged reads ringing)
let sa = 0
let sb = 0
foreach src vsp0 vsn0 vsp1 vsn1 vsp2 vsn2 vsp3 vsn3
  let xa = 1
  let xb = 1
  meas tran xa avg {$src}#branch from=4u to=5u
  meas tran xb avg {$src}#branch from=3u to=4u
  if xa >= 1
    echo "ERROR: source current of $src not measured"
    quit 1
  end
  if xb >= 1
    echo "ERROR: source current of $src (3 to 4 us) not measured"
    quit 1
  end
  let sa = sa + abs(xa)
  let sb = sb + abs(xb)
end
let ipd = (abs(ia) + sa)*1e6
let ipdb = (abs(ib) + sb)*1e6
let idp = abs(ia)*1e6
let isu = sa*1e6
let dif = abs(ipd - ipdb)
if dif > 0.02*ipd
  if dif > 1e-3
    echo "ERROR: power-down current not settled: $&ipd uA (4 to 5 us) against $&ipdb uA (3 to 4 us)"
    quit 1
  end
end
echo "ipd_ua = $&ipd"
echo "ipd_3to4_ua = $&ipdb"
echo "idd_pd_ua = $&idp"
echo "isrc_pd_ua = $&isu"
.endc
.end
