* fine: the vernier alone in the channel, coarse 0, fine 0..15 at the trim's mid-code, gain step
* from the gain plan; 1 GHz group delay of each fine code (fine_f{F}.txt, three points around 1 GHz).
* Post meas.fine prints the smallest and largest fine step and the fine span. A short bench (16
* operating points against the ac bench's 84), on which the planted vernier fault is aimed; the
* locked rows fine_monotonic, fine_span and fine_step hold every code on the ac bench.
* Source: vdd x 0.7 DC (the stated input level) behind 50 ohm per side, differential AC EMF 1.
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
save vdd sp sn outp outn
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* gain plan (README): coarse 0 at gain step 3
alter Vg0 dc = $vhs
alter Vg1 dc = $vhs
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
        ac lin 3 0.99e9 1.01e9
        let vsd = v(sp) - v(sn)
        let voutd = v(outp) - v(outn)
        wrdata fine_f{$fs}.txt vsd voutd
      end
    end
  end
end
.endc
.end
