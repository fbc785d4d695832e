* rej: rejection of input common mode and of supply ripple at the differential output, AC at 0.1, 1
* and 2.5 GHz, coarse 0 and 4 (fine 0, gain step 3, the gain plan) (design bench; no row reads it).
* Three drives, one at a time (superposition; AC only, so no transient before any analysis):
*   d: differential EMF 1 V (0.5 and -0.5 a side): gain voutd / vsd
*   c: common-mode EMF 1 V on both sides: cm_db = 20 log |voutd / vcm|
*   s: 1 V on the supply (the source's DC level, the bench reference and the code pins stay put):
*      sup_db = 20 log |voutd / vdd|; input-referred PSRR = 20 log |voutd/vsd| - sup_db
* With `--samples 30` each sample is one mismatch draw: the nominal netlist is symmetric but for the
* bridges on alternate lines, and mismatch decides the common-mode figure.
.include benches/common/tb_channel.spice
Vdd vdd 0 dc {vdd} ac 0
Vsp sp 0 dc {0.7*vdd} ac 0
Vsn sn 0 dc {0.7*vdd} ac 0
Vt tdp tdn 0
* codes: coarse 0 or 4 (Vcc, set below), fine 0, gain step 3 (g0 g1 high)
Vcc cc 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}
XT sp sn tdp tdn cc cc cc cc lo lo lo lo hi hi inp inn outp outn vdd tb_channel
.control
* one thread a run
set num_threads=1
save outp outn sp sn vdd
op
let vh = v(vdd)
set vhs = "$&vh"
set wcm = -1000
set wsup = -1000
set wpsrr = 1000
foreach cc 0 4
  if $cc = 0
    alter Vcc dc = 0
  else
    alter Vcc dc = $vhs
  end
  foreach k 1 2 3
    if $k = 1
      set fr = 0.1e9
      set fk = f0p1
    end
    if $k = 2
      set fr = 1e9
      set fk = f1
    end
    if $k = 3
      set fr = 2.5e9
      set fk = f2p5
    end
    * differential drive
    alter @vdd[acmag] = 0
    alter @vsp[acmag] = 0.5
    alter @vsn[acmag] = 0.5
    alter @vsn[acphase] = 180
    ac lin 1 $fr $fr
    let gd = db((v(outp) - v(outn))/(v(sp) - v(sn)))
    let gdr = real(gd)
    set gds = "$&gdr"
    * common-mode drive
    alter @vsp[acmag] = 1
    alter @vsn[acmag] = 1
    alter @vsn[acphase] = 0
    ac lin 1 $fr $fr
    let cm = db((v(outp) - v(outn))/((v(sp) + v(sn))/2))
    let cmr = real(cm)
    set cms = "$&cmr"
    * supply drive
    alter @vsp[acmag] = 0
    alter @vsn[acmag] = 0
    alter @vdd[acmag] = 1
    ac lin 1 $fr $fr
    let sup = db((v(outp) - v(outn))/v(vdd))
    let spr = real(sup)
    set sps = "$&spr"
    let gdr = $gds
    let cmr = $cms
    let psr = gdr - spr
    if (gdr < -60) | (gdr > 20)
      echo "ERROR: coarse $cc $fk GHz: differential gain $&gdr dB, not a working channel"
      quit 1
    end
    echo "gain_db_c{$cc}_{$fk} = $&gdr"
    echo "cm_db_c{$cc}_{$fk} = $&cmr"
    echo "sup_db_c{$cc}_{$fk} = $&spr"
    echo "psrr_db_c{$cc}_{$fk} = $&psr"
    if $&cmr > $wcm
      set wcm = "$&cmr"
    end
    if $&spr > $wsup
      set wsup = "$&spr"
    end
    if $&psr < $wpsrr
      set wpsrr = "$&psr"
    end
  end
end
echo "cm_worst_db = $wcm"
echo "sup_worst_db = $wsup"
echo "psrr_worst_db = $wpsrr"
.endc
.end
