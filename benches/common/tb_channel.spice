* tb_channel: the bench's surroundings of one ttd_channel (bench side, not IP).
* Ports: sp sn - source EMF nodes (the deck's sources; vdd x 0.7 DC, the stated input level)
*        tdp tdn - output termination EMF (a differential source between them, 0 V DC)
*        cs1..cs4 fs0..fs3 gs0 gs1 - code levels from the deck's sources, fed through 1 kohm
*        inp inn outp outn - the channel's pins, for probing; vdd
* 50 ohm per side at the input; at the output 100 ohm differential (50 + 50 through tdp/tdn, no DC
* path to ground) and 100 fF per side, the next stage; 50 uA bench reference into iref; the
* external reference resistor (2.10 kohm) on rref. Power-down
* pd is held low here (a bench-side 0 V source), so decks through tb_channel run the channel on.
.include spice/ttd_section.spice
.include spice/ttd_channel.spice
.subckt tb_channel sp sn tdp tdn cs1 cs2 cs3 cs4 fs0 fs1 fs2 fs3 gs0 gs1 inp inn outp outn vdd
+ params: tr0=0 tr1=0 tr2=0 tr3=0 tr4=0 tr5=1
* trim word: bench-side levels tr0..tr5 (0 or 1) x vdd through 1 kohm; mid-code 32 (t5 alone) unless
* an instance sets them
Vtr0 ts0 0 {tr0*vdd}
Vtr1 ts1 0 {tr1*vdd}
Vtr2 ts2 0 {tr2*vdd}
Vtr3 ts3 0 {tr3*vdd}
Vtr4 ts4 0 {tr4*vdd}
Vtr5 ts5 0 {tr5*vdd}
Rt0 ts0 t0 1k
Rt1 ts1 t1 1k
Rt2 ts2 t2 1k
Rt3 ts3 t3 1k
Rt4 ts4 t4 1k
Rt5 ts5 t5 1k
Iref vdd iref 50u
* the terminations' reference resistor on its pin, 2.10 kohm to ground, with 1 pF of pin and board
Rref rref 0 2.10k
Cref rref 0 1p
Vpd pd 0 0
Rsp sp inp 50
Rsn sn inn 50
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
XT inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 t0 t1 t2 t3 t4 t5 pd iref rref vdd 0 ttd_channel
.ends tb_channel
