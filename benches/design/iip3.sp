* iip3: third-order intercept at 1 GHz, two tones of equal available power at 1.00 and 1.02 GHz (common
* period 50 ns), coarse code ccode (default 0; fine 0, gain step 3, the gain plan) (design bench; no
* row reads it). Two levels a tone, 6 dB apart (meas.iip3 checks the third-order slope between them);
* each run starts from the operating point (`reset`: coupled-inductor trap after a `tran`), the tones
* switched on at zero phase at ton = 0.5 ns and read over one common period after 60 ns of settling
* (the input stage's gate-bias loop re-centres with about 12 ns). Power: available from the 100 ohm
* differential source, a tone (EMF amplitude sqrt(8 x 100 x P) each).
* Writes iip3_l1.txt, iip3_l2.txt (time, vsd, voutd, pin: the level a tone in dBm); post: meas.iip3.
.include benches/common/tb_channel.spice
.param pdbm=-14 ton=0.5n f1=1.00e9 f2=1.02e9 ccode=0
.param amp={sqrt(0.8)*exp(pdbm*ln(10)/20)}
Vdd vdd 0 {vdd}
* each side: the stated level plus half of each tone's differential EMF
Vsp1 sp sp2 dc {0.7*vdd} sin({0.7*vdd} {amp/2} {f1} {ton} 0 0)
Vsp2 sp2 0 dc 0 sin(0 {amp/2} {f2} {ton} 0 0)
Vsn1 sn sn2 dc {0.7*vdd} sin({0.7*vdd} {-amp/2} {f1} {ton} 0 0)
Vsn2 sn2 0 dc 0 sin(0 {-amp/2} {f2} {ton} 0 0)
Vt tdp tdn 0
* codes: coarse ccode (all four thermometer bits alike), fine 0, gain step 3 (g0 g1 high)
Vcc cc 0 {ccode/4*vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
XT sp sn tdp tdn cc cc cc cc lo lo lo lo hi hi inp inn outp outn vdd tb_channel
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn outp outn
set i = 1
foreach p -20 -14
  alterparam pdbm = $p
  reset
  tran 10p 110.6n
  let tend = time[length(time)-1]
  if tend < 110.5e-9
    echo "ERROR: level $p dBm: transient ended early"
    quit 1
  end
  let vsd = v(sp) - v(sn)
  let voutd = v(outp) - v(outn)
  let pin = 0*time + $p
  wrdata iip3_l{$i}.txt vsd voutd pin
  let i = $i + 1
  set i = "$&i"
end
.endc
.end
