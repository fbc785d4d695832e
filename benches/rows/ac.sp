* ac: the channel over every code, AC 0.3 to 3.2 GHz in 10 MHz steps (group delay, S11, gain, S22)
* Source: vdd x 0.7 DC (the stated input level) behind 50 ohm per side, differential AC EMF 1.
* Output: 100 ohm differential with 100 fF per side. Codes through 1 kohm. Bench reference 50 uA.
* Each coarse code runs with its gain step from the gain plan (README); post: meas.ac.
.include benches/common/tb_channel.spice
.include benches/common/codes.inc
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} ac 0.5
Vsn sn 0 dc {0.7*vdd} ac -0.5
Vt tdp tdn dc 0 ac 0
XT sp sn tdp tdn cs1 cs2 cs3 cs4 fs0 fs1 fs2 fs3 gs0 gs1 inp inn outp outn vdd tb_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save vdd sp sn inp inn outp outn tdp tdn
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
          ac lin 291 0.3e9 3.2e9
          let vsd = v(sp) - v(sn)
          let vind = v(inp) - v(inn)
          let voutd = v(outp) - v(outn)
          wrdata ac_c{$cc}_f{$fs}_g{$gs}.txt vsd vind voutd
        end
      end
    end
  end
end
* output return (Sdd22) at each gain step, coarse 0 fine 0, the input terminated by its source
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
alter Vc4 dc = 0
alter Vf0 dc = 0
alter Vf1 dc = 0
alter Vf2 dc = 0
alter Vf3 dc = 0
alter Vsp ac = 0
alter Vsn ac = 0
alter Vt ac = 1
foreach gs 0 1 2 3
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
  let vs2d = v(tdp) - v(tdn)
  let voutd = v(outp) - v(outn)
  wrdata s22_g{$gs}.txt vs2d voutd
end
.endc
.end
