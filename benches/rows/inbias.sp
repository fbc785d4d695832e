* inbias: phase margin of the input stage's gate-bias loop (ttd_inbias + ttd_input), broken at the
* error amplifier's output vg by a Tian probe (Middlebrook's double injection), in two copies:
*   copy s: source attached at the stated level (vdd x 0.7) behind 50 ohm a side
*   copy o: source open (the inputs carry only the stage and its sensing)
* Each copy: power-down held low (pd on vss, pdb on vdd); bias 100 uA sunk from ibp (as ttd_bias does); line pins loaded by the far termination,
* 42 ohm a side to vss (the line is short against the loop's frequencies, below 100 MHz); near R_T's
* triode gates (vrt) from a ttd_rtref of the copy's own, 50 uA sunk from its ibr (as ttd_bias does),
* its external 2.10 kohm and 1 pF on rref (bench side, as benches/common/tb_channel.spice).
* The probe sits in the vg net: ttd_inbias drives node vga, and everything vg drives (ttd_input's CG
* gates and gate MIM, ttd_inbias's replica gate through its vgr pin) is node vgb.
*   voltage injection (Vi ac 1): Tv = -v(vga)/v(vgb)
*   current injection (Ii ac 1 into vga): Ti = -i_driver/i_load, i_load = -i(Vi), i_driver = i_load - 1
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)  (T > 0 at DC for negative feedback)
* A loop gain that is below 0 dB at DC, or crosses 0 dB other than once, fails the deck.
.include spice/ttd_input.spice
.include spice/ttd_inbias.spice
.include spice/ttd_rtref.spice
Vdd vdd 0 {vdd}

* copy s: source attached at the stated level
Ibs ibps 0 100u
Vsps sps 0 {0.7*vdd}
Vsns sns 0 {0.7*vdd}
Rsps sps inps 50
Rsns sns inns 50
Ibrs ibrs 0 50u
XRs rrefs vrts vrts ibrs 0 vdd 0 ttd_rtref
Rrefs rrefs 0 2.10k
Crefs rrefs 0 1p
XIs inps inns linps linns vgbs vrts ibps vdd 0 ttd_input
XBs inps inns vgas vgbs ibps 0 vdd vdd 0 ttd_inbias
Rlps linps 0 42
Rlns linns 0 42
Vis vgbs vgas dc 0 ac 0
Iis 0 vgas dc 0 ac 0

* copy o: source open
Ibo ibpo 0 100u
Ibro ibro 0 50u
XRo rrefo vrto vrto ibro 0 vdd 0 ttd_rtref
Rrefo rrefo 0 2.10k
Crefo rrefo 0 1p
XIo inpo inno linpo linno vgbo vrto ibpo vdd 0 ttd_input
XBo inpo inno vgao vgbo ibpo 0 vdd vdd 0 ttd_inbias
Rlpo linpo 0 42
Rlno linno 0 42
Vio vgbo vgao dc 0 ac 0
Iio 0 vgao dc 0 ac 0

* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vgas vgbs vgao vgbo vis#branch vio#branch inps inpo
op
let t = v(vgas)
echo "vg_src = $&t"
let t = v(vgao)
echo "vg_open = $&t"
let t = v(inpo)
echo "vin_open = $&t"
* run 1: voltage injection
alter @vis[acmag] = 1
alter @iis[acmag] = 0
alter @vio[acmag] = 1
alter @iio[acmag] = 0
ac dec 20 1e3 1e10
set p1 = $curplot
* run 2: current injection
alter @vis[acmag] = 0
alter @iis[acmag] = 1
alter @vio[acmag] = 0
alter @iio[acmag] = 1
ac dec 20 1e3 1e10
set p2 = $curplot
set bad = 0
foreach cs s o
  let tv = -{$p1}.v(vga$cs)/{$p1}.v(vgb$cs)
  let ib = -{$p2}.i(vi$cs)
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
  echo "loop_dc_db_$cs = $&t0"
  if nc = 1
    if t0 > 0
      meas ac fu when tdb=0 cross=1
      meas ac phu find tph when tdb=0 cross=1
      let pm = 180 + phu - 360*nint(ph0/360)
      let fum = fu/1e6
      echo "pm_deg_$cs = $&pm"
      echo "ugf_mhz_$cs = $&fum"
      set pm$cs = "$&pm"
    else
      echo "ERROR: copy $cs loop gain below 0 dB at DC"
      set bad = 1
    end
  else
    echo "ERROR: copy $cs loop gain crosses 0 dB $&ncross times"
    set bad = 1
  end
end
if $bad = 1
  quit 1
end
let pmv = vector(2)
let pmv[0] = $pms
let pmv[1] = $pmo
let pmw = vecmin(pmv)
echo "pm_deg = $&pmw"
.endc
.end
