* p1db: input 1 dB compression of the channel at one frequency fin and coarse code ccode (0 or 4; fine
* 0, gain step 3, the gain plan), from transients of one tone a level (design bench; no row reads it).
* `make receive-path` runs it at fin = 1e9, 2e9 and ccode = 0, 4 (signoff sim --at).
* Input level: available power of the 100 ohm differential source (EMF amplitude sqrt(8 x 100 x P)),
* the stated level vdd x 0.7 a side, tone switched on at zero phase at ton.
* Three kinds of run, each from the operating point (`reset` before each: after a `tran`, ngspice
* solves a false operating point wherever inductors are coupled, known trap):
*   r: -20 dBm, 14 ns: the small-signal gain (early window and a late one; meas.p1db checks that
*      they agree, i.e. that the early window is past the channel's own start of the tone)
*   e: the first ns, levels -8 .. +3 dBm, 2.5 ns runs: the gain over [ton + 1 ns, ton + 2 ns],
*      before the input stage's gate-bias loop has moved (its time constant is near 12 ns)
*   s: settled, levels -5 .. +1 dBm, 44.5 ns runs: the gain over [ton + 40, ton + 44] ns (meas.p1db
*      checks it against the 4 ns before: a loop still moving fails the run)
* Each run writes p1db_{kind}{i}.txt (time, vsd, voutd, pin: the level in dBm, fghz); post:
* meas.p1db (settled and first-ns P1dB of each frequency and coarse code).
.include benches/common/tb_channel.spice
.param pdbm=-20 ton=0.5n fin=1e9 ccode=0
.param amp={sqrt(0.8)*exp(pdbm*ln(10)/20)}
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} sin({0.7*vdd} {amp/2} {fin} {ton} 0 0)
Vsn sn 0 dc {0.7*vdd} sin({0.7*vdd} {-amp/2} {fin} {ton} 0 0)
Vt tdp tdn 0
* codes: coarse 0 or 4 (all four thermometer bits alike), fine 0, gain step 3 (gain plan: g0 g1 high)
Vcc cc 0 {ccode/4*vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
* the frequency in GHz as a node voltage, written with the tables (meas.p1db reads it)
Vfg nfg 0 {fin/1e9}
XT sp sn tdp tdn cc cc cc cc lo lo lo lo hi hi inp inn outp outn vdd tb_channel
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn outp outn nfg
* --- r: small signal
alterparam pdbm = -20
reset
tran 5p 14.5n
let tend = time[length(time)-1]
if tend < 14.4e-9
  echo "ERROR: fin, ccode: reference run ended early"
  quit 1
end
let vsd = v(sp) - v(sn)
let voutd = v(outp) - v(outn)
let pin = 0*time - 20
let fghz = v(nfg)
wrdata p1db_r0.txt vsd voutd pin fghz
* --- e: first ns
set i = 0
foreach p -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3
  alterparam pdbm = $p
  reset
  tran 5p 2.5n
  let tend = time[length(time)-1]
  if tend < 2.49e-9
    echo "ERROR: fin, ccode level $p: first-ns run ended early"
    quit 1
  end
  let vsd = v(sp) - v(sn)
  let voutd = v(outp) - v(outn)
  let pin = 0*time + $p
  let fghz = v(nfg)
  wrdata p1db_e{$i}.txt vsd voutd pin fghz
  let i = $i + 1
  set i = "$&i"
end
* --- s: settled
set i = 0
foreach p -5 -4 -3 -2 -1 0 1
  alterparam pdbm = $p
  reset
  tran 10p 44.5n
  let tend = time[length(time)-1]
  if tend < 44.4e-9
    echo "ERROR: fin, ccode level $p: settled run ended early"
    quit 1
  end
  let vsd = v(sp) - v(sn)
  let voutd = v(outp) - v(outn)
  let pin = 0*time + $p
  let fghz = v(nfg)
  wrdata p1db_s{$i}.txt vsd voutd pin fghz
  let i = $i + 1
  set i = "$&i"
end
.endc
.end
