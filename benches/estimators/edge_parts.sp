* edge_parts: design run for the edge row's ends and shaping (not a sign-off bench; benches/estimators/edge_est.py
* reads its tables). The channel cut at the line's last node n4, before ttd_shaper: the line's open
* voltage and differential back impedance there, and the amplifier's input impedance and transfer
* (its input network and far R_T inside), AC 10 MHz to 40 GHz in 10 MHz steps, at coarse 0 and 4
* (fine 0) and at coarse 0 fine 15, each at its gain step from the gain plan (step 3; the amplifier's
* own run, last, keeps coarse 0's). It prints no figure; run it with the kit header of
* a signoff run of the edge bench (benches/estimators/edge_est.py says how).
* A 1 mH bench coil joins n4 to the amplifier's input at DC only, so the line keeps its DC current
* and level (less ttd_shaper's 1.1 ohm); at the swept frequencies the two halves are apart.
* Bench-side elements only (sources, the 1 mH DC feed, 1 uF couplers); the IP's blocks are the
* project's cells unchanged.
.include benches/common/codes.inc
* ttd_channel_cut copies ttd_channel up to node n4: keep it in step with spice/ttd_channel.spice
* (power-down tied to vss inside the cut).
.subckt ttd_channel_cut inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 iref rref vdd vss n4p n4n lap lan
XB iref vss pdb ibp iba ibc ibr vcmr vdd vss ttd_bias
XR rref vrt vrt ibr vss vdd vss ttd_rtref
XI inp inn e0p e0n vg vrt ibp vdd vss ttd_input
XIB inp inn vg vg ibp vss pdb vdd vss ttd_inbias
XL0P e0p n0p ttd_coil l=0.5n
XL0N e0n n0n ttd_coil l=0.5n
XD0 n0p d0o d0a d0b vss vdd vss ttd_hbridge
XS1 n0p n0n n1p n1n c1 f0 f1 f2 f3 vdd vss ttd_section
XS2 n1n n1p n2n n2p c2 f0 f1 f2 f3 vdd vss ttd_section
XS3 n2p n2n n3p n3n c3 f0 f1 f2 f3 vdd vss ttd_section
XS4 n3n n3p n4n n4p c4 f0 f1 f2 f3 vdd vss ttd_section
XD4 n4n d4o d4a d4b vss vdd vss ttd_hbridge
XC outp outn vcmr vtail ibc vss pdb vdd vss ttd_cmfb
* far-end coil L_T of each side (in ttd_channel, outside the amplifier's cell)
XLTP lap lapt ttd_coil l=0.468n
XLTN lan lant ttd_coil l=0.468n
XA lap lan lapt lant outp outn g0 g1 iba vtail vrt vss vdd vss ttd_amp
.ends ttd_channel_cut
Vdd vdd 0 {vdd}
Iref vdd iref 50u
* the terminations' reference resistor on its pin (as benches/common/tb_channel.spice)
Rref rref 0 2.10k
Cref rref 0 1p
Vsp sp 0 dc {0.7*vdd} ac 0.5
Vsn sn 0 dc {0.7*vdd} ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Rlp outp tdp 50
Rln outn tdn 50
Vt tdp tdn dc 0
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
XT inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 iref rref vdd 0 n4p n4n lap lan ttd_channel_cut
* DC feed: the line's end to the amplifier's input at DC only
LFp n4p lap 1m
LFn n4n lap2 1m
VFn lap2 lan 0
* test current into the line's end (differential), and test voltage into the amplifier (through 1 uF)
Iep 0 n4p dc 0 ac 0
Ien 0 n4n dc 0 ac 0
Vap vap 0 dc 0 ac 0
Van van 0 dc 0 ac 0
CAp vap lap 1u
CAn van lan 1u
.control
* one thread a run
set num_threads=1
save vdd sp sn inp inn n4p n4n lap lan outp outn vap#branch van#branch
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
print v(n4p) v(lap) v(inp)
* gain plan (README): coarse 0 and coarse 4
set gp0 = 3
set gp4 = 3
* codes: 0 and 4 (coarse, fine 0), and 5 = coarse 0 fine 15 (the flatness row's worst code)
foreach cc 0 4 5
  set gs = $gp0
  if $cc = 4
    alter Vc1 dc = $vhs
    alter Vc2 dc = $vhs
    alter Vc3 dc = $vhs
    alter Vc4 dc = $vhs
    set gs = $gp4
  end
  if $cc = 5
    alter Vc1 dc = 0
    alter Vc2 dc = 0
    alter Vc3 dc = 0
    alter Vc4 dc = 0
    alter Vf0 dc = $vhs
    alter Vf1 dc = $vhs
    alter Vf2 dc = $vhs
    alter Vf3 dc = $vhs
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
  * 1: the line's open voltage at n4 (source on)
  alter Vsp ac = 0.5
  alter Vsn ac = -0.5
  alter Iep ac = 0
  alter Ien ac = 0
  alter Vap ac = 0
  alter Van ac = 0
  ac lin 4000 10e6 40e9
  let vsd = v(sp) - v(sn)
  let vind = v(inp) - v(inn)
  let voc = v(n4p) - v(n4n)
  wrdata parts_voc_c{$cc}.txt vsd vind voc
  * 2: back impedance at n4 (source off; +0.5 A into p, -0.5 A into n: Zdiff = 2 v/1 A)
  alter Vsp ac = 0
  alter Vsn ac = 0
  alter Iep ac = 0.5
  alter Ien ac = -0.5
  ac lin 4000 10e6 40e9
  let zb = v(n4p) - v(n4n)
  let s11v = v(inp) - v(inn)
  wrdata parts_zb_c{$cc}.txt zb s11v
end
* 3: the amplifier's input (differential 1 V at lap/lan): input current and output
alter Iep ac = 0
alter Ien ac = 0
alter Vap ac = 0.5
alter Van ac = -0.5
ac lin 4000 10e6 40e9
let va = v(lap) - v(lan)
let ia = (vap#branch - van#branch) / 2
let vo = v(outp) - v(outn)
wrdata parts_amp.txt va ia vo
.endc
.end
