* idd: supply current of the whole channel from a settled transient, at each gain step (coarse 4,
* fine 15, the most switches on); the operating point alone is not trusted (known trap).
* Each gain step starts with `reset` and sets every code again: after a `tran`, ngspice solves a false
* operating point wherever inductors are coupled (known trap).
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
save vdd vdd#branch
op
let vh = v(vdd)
set vhs = "$&vh"
set worsts = 0
foreach gs 0 1 2 3
  reset
  alter Vc1 dc = $vhs
  alter Vc2 dc = $vhs
  alter Vc3 dc = $vhs
  alter Vc4 dc = $vhs
  alter Vf0 dc = $vhs
  alter Vf1 dc = $vhs
  alter Vf2 dc = $vhs
  alter Vf3 dc = $vhs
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
  tran 0.1n 200n
  * a failed meas keeps its old value (known trap): start from an impossible one and check it
  let idd_g = 1
  meas tran idd_g avg vdd#branch from=150n to=200n
  if idd_g >= 0
    echo "ERROR: gain step $gs: supply current not measured"
    quit 1
  end
  let ima = -idd_g*1000
  echo "idd_g{$gs}_ma = $&ima"
  if ima > $worsts
    set worsts = "$&ima"
  end
end
echo "idd_ma = $worsts"
.endc
.end
