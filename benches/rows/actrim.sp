* actrim: the channel at the trim's extremes, code 0 and code 63 (the ac bench runs every coarse and
* fine code at the trim's mid-code 32): coarse 0 and 4, fine 0 and 15, gain step from the gain plan,
* the same sources, loads and sweep as the ac bench. Files ac_t{T}_c{C}_f{F}_g{G}.txt; post
* meas.actrim prints flatness, Sdd11, coarse and fine span at each extreme, and the trim's range.
* Source: vdd x 0.7 DC (the stated input level) behind 50 ohm per side, differential AC EMF 1.
* Load: 100 ohm differential (tb_channel), 100 fF per side.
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
save vdd sp sn inp inn outp outn
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
* gain plan (README): every coarse code at gain step 3
set gs = 3
alter Vg0 dc = $vhs
alter Vg1 dc = $vhs
foreach tc 0 63
* the trim word inside tb_channel: 0 = every bit low, 63 = every bit high
  alter v.xt.vtr0 dc = 0
  alter v.xt.vtr1 dc = 0
  alter v.xt.vtr2 dc = 0
  alter v.xt.vtr3 dc = 0
  alter v.xt.vtr4 dc = 0
  alter v.xt.vtr5 dc = 0
  if $tc = 63
    alter v.xt.vtr0 dc = $vhs
    alter v.xt.vtr1 dc = $vhs
    alter v.xt.vtr2 dc = $vhs
    alter v.xt.vtr3 dc = $vhs
    alter v.xt.vtr4 dc = $vhs
    alter v.xt.vtr5 dc = $vhs
  end
  foreach cc 0 4
    alter Vc1 dc = 0
    alter Vc2 dc = 0
    alter Vc3 dc = 0
    alter Vc4 dc = 0
    if $cc = 4
      alter Vc1 dc = $vhs
      alter Vc2 dc = $vhs
      alter Vc3 dc = $vhs
      alter Vc4 dc = $vhs
    end
    foreach fc 0 15
      alter Vf0 dc = 0
      alter Vf1 dc = 0
      alter Vf2 dc = 0
      alter Vf3 dc = 0
      if $fc = 15
        alter Vf0 dc = $vhs
        alter Vf1 dc = $vhs
        alter Vf2 dc = $vhs
        alter Vf3 dc = $vhs
      end
      ac lin 291 0.3e9 3.2e9
      let vsd = v(sp) - v(sn)
      let vind = v(inp) - v(inn)
      let voutd = v(outp) - v(outn)
      wrdata ac_t{$tc}_c{$cc}_f{$fc}_g{$gs}.txt vsd vind voutd
    end
  end
end
.endc
.end
