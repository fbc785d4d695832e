* sparam: single-ended four-port S-parameters of the channel at every code (coarse 0..4 x fine 0..15,
* gain step from the gain plan), for the Touchstone export (`make touchstone`, meas.touchstone).
* Ports: 1 inp, 2 inn, 3 outp, 4 outn, each through 50 ohm to its own source; each port is driven in
* turn with an EMF of 1 while the other three stay terminated in 50 ohm (EMF 0).
* Inputs: the sources sit at the stated input level vdd x 0.7 (DC), as in every channel bench.
* Outputs: each 50 ohm termination is AC-coupled through 1 uF (bench side, a bias tee's DC block:
* 1.6 mohm at 0.1 GHz), so that the terminations draw no current from the amplifier's output common
* mode, as the benches' floating 100 ohm differential load draws none. The benches' 100 fF a side
* (the next stage) is left out: the file describes the channel alone; meas.touchstone adds it back
* when it checks Sdd21 and Sdd11 against the ac bench.
* Codes through 1 kohm; bench reference 50 uA. AC 0.1 to 6.1 GHz in 20 MHz steps (1 GHz, 0.5 and
* 2.5 GHz on the grid). Writes sp_c{C}_f{F}_g{G}_p{P}.txt: frequency, vsrc (the driven EMF), v1..v4.
* One analysis type only (ac), no tran: the coupled-inductor trap does not arise.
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
* power-down held low
Vpd pd 0 0
* the terminations' reference resistor on its pin (as benches/common/tb_channel.spice): 2.10 kohm
* to ground, with 1 pF of pin and board
Rref rref 0 2.10k
Cref rref 0 1p
* trim at mid-code 32 (t5 alone), as tb_channel
Rt5 t5 vdd 1k
Rt0 tlo 0 1k
XT inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 tlo tlo tlo tlo tlo t5 pd iref rref vdd 0 ttd_channel
.control
* one thread a run
set num_threads=1
save vdd s1 s2 s3 s4 inp inn outp outn
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* gain plan (README): gain step (2*g1 + g0) of each coarse code 0..4
set gp0 = 3
set gp1 = 3
set gp2 = 3
set gp3 = 3
set gp4 = 3
foreach cc 0 1 2 3 4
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
  if $cc = 0
    set gs = $gp0
  end
  if $cc = 1
    set gs = $gp1
  end
  if $cc = 2
    set gs = $gp2
  end
  if $cc = 3
    set gs = $gp3
  end
  if $cc = 4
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
  foreach b3 0 1
    alter Vf3 dc = 0
    if $b3 = 1
      alter Vf3 dc = $vhs
    end
    foreach b2 0 1
      alter Vf2 dc = 0
      if $b2 = 1
        alter Vf2 dc = $vhs
      end
      foreach b1 0 1
        alter Vf1 dc = 0
        if $b1 = 1
          alter Vf1 dc = $vhs
        end
        foreach b0 0 1
          alter Vf0 dc = 0
          if $b0 = 1
            alter Vf0 dc = $vhs
          end
          let fcode = 8*$b3 + 4*$b2 + 2*$b1 + $b0
          set fs = "$&fcode"
          foreach pp 1 2 3 4
            alter Vp1 ac = 0
            alter Vp2 ac = 0
            alter Vp3 ac = 0
            alter Vp4 ac = 0
            alter Vp{$pp} ac = 1
            ac lin 301 0.1e9 6.1e9
            let vsrc = v(s{$pp})
            let v1 = v(inp)
            let v2 = v(inn)
            let v3 = v(outp)
            let v4 = v(outn)
            wrdata sp_c{$cc}_f{$fs}_g{$gs}_p{$pp}.txt vsrc v1 v2 v3 v4
          end
        end
      end
    end
  end
end
.endc
.end
