* model_model: the Verilog-A channel model (model/ttd_channel.va) in the same surroundings as
* benches/rows/model_channel.sp: 50 ohm a side from vdd x 0.7, 100 ohm differential and 100 fF a side at the
* output, codes through 1 kohm, the gain plan's step at each coarse code (step 3 at every code, as
* model_channel.sp), the trim at mid-code 32 (t5 alone, as tb_channel's default). meas/model.py writes the fitted model card
* (model_card.inc) into the run folder and the deck's osdi line. Every code at 999 / 1000 / 1001 MHz;
* writes md_c{C}_f{F}.txt (vsd, voutd).
.include model_card.inc
.include benches/common/codes.inc
Vdd vdd 0 {vdd}
Vsp sp 0 dc {0.7*vdd} ac 0.5
Vsn sn 0 dc {0.7*vdd} ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Vt tdp tdn dc 0 ac 0
Rlp outp tdp 50
Rln outn tdn 50
Clp outp 0 100f
Cln outn 0 100f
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
* trim word at mid-code 32 (t5 alone) through 1 kohm, as benches/common/tb_channel.spice
Vtr0 ts0 0 0
Vtr1 ts1 0 0
Vtr2 ts2 0 0
Vtr3 ts3 0 0
Vtr4 ts4 0 0
Vtr5 ts5 0 {vdd}
Rt0 ts0 t0 1k
Rt1 ts1 t1 1k
Rt2 ts2 t2 1k
Rt3 ts3 t3 1k
Rt4 ts4 t4 1k
Rt5 ts5 t5 1k
NCH inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 t0 t1 t2 t3 t4 t5 vdd 0 ttd_model
.control
* one thread a run
set num_threads=1
pre_osdi build/model/ttd_channel.osdi
save sp sn outp outn vdd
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
          ac lin 3 0.999e9 1.001e9
          let vsd = v(sp) - v(sn)
          let voutd = v(outp) - v(outn)
          wrdata md_c{$cc}_f{$fs}.txt vsd voutd
        end
      end
    end
  end
end
.endc
.end
