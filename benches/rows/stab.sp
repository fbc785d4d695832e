* stab: stability of the channel as a two-port in each mode, from its single-ended four-port
* S-parameters over 10 MHz to 40 GHz at three codes (meas.stab converts them to the differential
* and common-mode two-ports and prints the smallest Edwards-Sinsky mu factor of each).
* An AC loop-gain probe cannot show a pole already in the right half plane (known trap): the mu
* factor of each mode over a wide band is the check, as in design review Q1.
* Ports: 1 inp, 2 inn, 3 outp, 4 outn, each through 50 ohm to its own source; each port is driven in
* turn with an EMF of 1 while the other three stay terminated in 50 ohm (EMF 0); as the sparam
* design bench. Inputs DC-coupled at the stated input level vdd x 0.7; outputs AC-coupled through
* 1 uF (a bias tee's DC block, 16 mohm at 10 MHz), so that the terminations draw no current from
* the output common mode. No next-stage capacitance: the channel alone.
* Codes (coarse, fine, gain step): (0, 0, 0) the lowest delay and gain step, (4, 15, 3) the highest
* delay and gain step, (2, 8, 1) a middle code with the other gain bit.
* Sweep: log, 40 points a decade, 10 MHz to 40 GHz (145 points). Writes
* stab_c{C}_f{F}_g{G}_p{P}.txt: frequency, vsrc (the driven EMF), v1..v4.
* One analysis type only (ac) after the operating point, no tran: the coupled-inductor trap does
* not arise.
.include spice/ttd_section.spice
.include spice/ttd_channel.spice
.include benches/common/codes.inc
Vdd vdd 0 {vdd}
Vp1 s1 0 dc {0.7*vdd} ac 0
Vp2 s2 0 dc {0.7*vdd} ac 0
Vp3 s3 0 dc 0 ac 0
Vp4 s4 0 dc 0 ac 0
Rp1 s1 inp 50
Rp2 s2 inn 50
Rp3 s3 b3 50
Rp4 s4 b4 50
Cb3 b3 outp 1u
Cb4 b4 outn 1u
Iref vdd iref 50u
Rc1 cs1 c1 1k
Rc2 cs2 c2 1k
Rc3 cs3 c3 1k
Rc4 cs4 c4 1k
Rf0 fs0 f0 1k
Rf1 fs1 f1 1k
Rf2 fs2 f2 1k
Rf3 fs3 f3 1k
Rg0 gs0 g0 1k
Rg1 gs1 g1 1k
* power-down held low (pd on vss)
Vpd pd 0 0
* the terminations' reference resistor on its pin (as benches/common/tb_channel.spice): 2.10 kohm
* to ground, with 1 pF of pin and board
Rref rref 0 2.10k
Cref rref 0 1p
* trim at mid-code 32 (t5 alone), as tb_channel
Rt5 t5 vdd 1k
Rt0 tlo 0 1k
XT inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 tlo tlo tlo tlo tlo t5 pd iref rref vdd 0 ttd_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd s1 s2 s3 s4 inp inn outp outn
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* code k: coarse cc{k}, fine ff{k}, gain step gg{k}
foreach k 1 2 3
  if $k = 1
    set cc = 0
    set ff = 0
    set gg = 0
  end
  if $k = 2
    set cc = 4
    set ff = 15
    set gg = 3
  end
  if $k = 3
    set cc = 2
    set ff = 8
    set gg = 1
  end
  alter Vc1 dc = 0
  alter Vc2 dc = 0
  alter Vc3 dc = 0
  alter Vc4 dc = 0
  if $cc > 0
    alter Vc1 dc = $vhs
  end
  if $cc > 1
    alter Vc2 dc = $vhs
  end
  if $cc > 2
    alter Vc3 dc = $vhs
  end
  if $cc > 3
    alter Vc4 dc = $vhs
  end
  alter Vf0 dc = 0
  alter Vf1 dc = 0
  alter Vf2 dc = 0
  alter Vf3 dc = 0
  if $ff = 8
    alter Vf3 dc = $vhs
  end
  if $ff = 15
    alter Vf0 dc = $vhs
    alter Vf1 dc = $vhs
    alter Vf2 dc = $vhs
    alter Vf3 dc = $vhs
  end
  alter Vg0 dc = 0
  alter Vg1 dc = 0
  if $gg = 1
    alter Vg0 dc = $vhs
  end
  if $gg = 3
    alter Vg0 dc = $vhs
    alter Vg1 dc = $vhs
  end
  foreach pp 1 2 3 4
    alter Vp1 ac = 0
    alter Vp2 ac = 0
    alter Vp3 ac = 0
    alter Vp4 ac = 0
    alter Vp{$pp} ac = 1
    ac dec 40 1e7 4e10
    let vsrc = v(s{$pp})
    let v1 = v(inp)
    let v2 = v(inn)
    let v3 = v(outp)
    let v4 = v(outn)
    wrdata stab_c{$cc}_f{$ff}_g{$gg}_p{$pp}.txt vsrc v1 v2 v3 v4
  end
end
.endc
.end
