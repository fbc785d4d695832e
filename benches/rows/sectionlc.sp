* sectionlc: section 1 as ttd_channel instances it (lumped ttd_xfmr, drawn ttd_hbridge, ttd_capbank
* and ttd_coarsebank), its differential two-port from 0.5 to 2.5 GHz in three states: short (c 0,
* fine 0), long (c 1, fine 0) and longest (c 1, fine 15: the vernier's full word adds shunt
* capacitance at fixed inductance, the section's most delay); post meas.sectionlc reads each as a pi
* a side (series L, shunt C) and prints the corners 2/sqrt(LC) of the long state (row
* section_corner) and of the longest (row section_corner_longest).
* Each end in turn is driven by a differential EMF of 1 (0.5 a side) behind 50 ohm a side, the
* other end's source at 0 behind its 50 ohm a side; both at the line's 40 mV common mode (the level
* that the input stage's current sets in the channel). Coarse bit and fine word through 1 kohm from
* static sources. Files sectionlc_{S}_d{D}.txt: e1d v1d e2d v2d (each end's differential EMF and
* port voltage) with end D = 1 or 2 driven, state S = c0, c1 or c1f15.
.include spice/ttd_section.spice
.include spice/ttd_xfmr.spice
Vdd vdd 0 {vdd}
Vcm cm 0 0.04
V1p s1p cm dc 0 ac 0.5
V1n s1n cm dc 0 ac -0.5
R1p s1p ap 50
R1n s1n an 50
V2p s2p cm dc 0 ac 0
V2n s2n cm dc 0 ac 0
R2p s2p bp 50
R2n s2n bn 50
Vc cs 0 0
Rc cs c 1k
Vf f 0 0
Rf0 f f0 1k
Rf1 f f1 1k
Rf2 f f2 1k
Rf3 f f3 1k
XS ap an bp bn c f0 f1 f2 f3 vdd 0 ttd_section
.control
* one thread a run
set num_threads=1
save s1p s1n ap an bp bn s2p s2n vdd
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
foreach st 0 1 2
  set tag = c0
  if $st = 1
    set tag = c1
    alter Vc dc = $vhs
  end
  if $st = 2
    set tag = c1f15
    alter Vf dc = $vhs
  end
  * end 1 driven
  alter V1p ac = 0.5
  alter V1n ac = -0.5
  alter V2p ac = 0
  alter V2n ac = 0
  ac lin 21 0.5e9 2.5e9
  let e1d = v(s1p) - v(s1n)
  let v1d = v(ap) - v(an)
  let e2d = v(s2p) - v(s2n)
  let v2d = v(bp) - v(bn)
  wrdata sectionlc_{$tag}_d1.txt e1d v1d e2d v2d
  * end 2 driven
  alter V1p ac = 0
  alter V1n ac = 0
  alter V2p ac = 0.5
  alter V2n ac = -0.5
  ac lin 21 0.5e9 2.5e9
  let e1d = v(s1p) - v(s1n)
  let v1d = v(ap) - v(an)
  let e2d = v(s2p) - v(s2n)
  let v2d = v(bp) - v(bn)
  wrdata sectionlc_{$tag}_d2.txt e1d v1d e2d v2d
end
.endc
.end
