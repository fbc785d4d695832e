* tb_tile: the bench's surroundings of one ttd_tile (bench side, not IP), as tb_channel is for one
* channel.
* Ports: vdd - the board's supply node (the deck's source); for each channel k = 0..3:
*        sp_k sn_k - source EMF nodes (the deck's sources; vdd x 0.7 DC, the stated input level)
*        tdp_k tdn_k - output termination EMF (a differential source between them, 0 V DC)
*        inp_k inn_k outp_k outn_k - the channel's pins, for probing
* Params (the state each channel starts in; a deck changes it with alter on the sources below,
* e.g. alter v.xt.vc1_2 dc = 1.8): cck coarse code 0..4 (thermometer c1..cc), fck fine word 0..15,
* gck gain step 0..3 (g1 g0; the gain plan's step 3 by default), tck trim code 0..63 (mid-code 32
* by default), pdk power-down (0 on, 1 off).
* Package (board ground 0; the tile's vss is behind its lead): 1 nH and 0.2 ohm in the supply lead
* (vdd to the tile's vdd) and the same in the ground lead (the tile's vss to 0), the tile's own
* decoupling inside ttd_tile. Every other bench-side element is referred to the board (0):
* 50 ohm a side at each input, at each output 100 ohm differential (50 + 50 through tdp/tdn) and
* 100 fF a side, the code levels x vdd through 1 kohm each, each pd level direct, the 50 uA bench
* reference from the board's vdd into the tile's iref (a kit mirror, below), and each channel's
* 2.10 kohm reference resistor (1 pF of pin and board) from its rref pin to the board node rgb, which
* returns to the tile's pin rrefg through a lead of its own (1 nH, 0.2 ohm) and touches nothing else
* on the board (a Kelvin return: tied to the board's ground, the ground lead's drop entered the
* terminations' reference; ttd_tile's comment).
* Children: ttd_tile needs ttd_channel and ttd_section, included here, and ttd_tilebias, a listed
* leaf of [library] cells that signoff's netlist holds (not included here).
.include spice/ttd_section.spice
.include spice/ttd_channel.spice
.include spice/ttd_tile.spice
.subckt tb_tile vdd sp_0 sn_0 tdp_0 tdn_0 inp_0 inn_0 outp_0 outn_0 sp_1 sn_1 tdp_1 tdn_1 inp_1
+ inn_1 outp_1 outn_1 sp_2 sn_2 tdp_2 tdn_2 inp_2 inn_2 outp_2 outn_2 sp_3 sn_3 tdp_3 tdn_3 inp_3
+ inn_3 outp_3 outn_3
+ params: cc0=0 cc1=0 cc2=0 cc3=0 fc0=0 fc1=0 fc2=0 fc3=0 gc0=3 gc1=3 gc2=3 gc3=3
+ tc0=32 tc1=32 tc2=32 tc3=32 pd0=0 pd1=0 pd2=0 pd3=0
* package leads
Lpv vdd vp 1n
Rpv vp vddt 0.2
Rpg vsst vg 0.2
Lpg vg 0 1n
* the reference resistors' return lead (rgb, the resistors' common board node, to the tile's rrefg)
Lpr rgb rgl 1n
Rpr rgl rrefg 0.2
* the tile's reference, with compliance (a power-down refuses it): 50 uA into a kit PMOS mirror
* (pfet_01v8 W 40 L 1, as the pd bench's), its diode on a bench supply of its own (vddr, the chip's
* reference generator, not counted), its output device sourcing from the board's vdd into iref
Vddr vddr 0 {vdd}
Igen nr 0 50u
XRD nr nr vddr vddr sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
XRO iref nr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
* channel 0: codes (thermometer bit i of cc0 is min(floor(cc0/i),1); binary bit j of a word
* is floor(w/2^j) - 2 floor(w/2^(j+1))), sources, loads, reference resistor
Vc1_0 cs1_0 0 {vdd*min(floor(cc0/1),1)}
Rc1_0 cs1_0 c1_0 1k
Vc2_0 cs2_0 0 {vdd*min(floor(cc0/2),1)}
Rc2_0 cs2_0 c2_0 1k
Vc3_0 cs3_0 0 {vdd*min(floor(cc0/3),1)}
Rc3_0 cs3_0 c3_0 1k
Vc4_0 cs4_0 0 {vdd*min(floor(cc0/4),1)}
Rc4_0 cs4_0 c4_0 1k
Vf0_0 fs0_0 0 {vdd*(floor(fc0/1)-2*floor(fc0/2))}
Rf0_0 fs0_0 f0_0 1k
Vf1_0 fs1_0 0 {vdd*(floor(fc0/2)-2*floor(fc0/4))}
Rf1_0 fs1_0 f1_0 1k
Vf2_0 fs2_0 0 {vdd*(floor(fc0/4)-2*floor(fc0/8))}
Rf2_0 fs2_0 f2_0 1k
Vf3_0 fs3_0 0 {vdd*(floor(fc0/8)-2*floor(fc0/16))}
Rf3_0 fs3_0 f3_0 1k
Vg0_0 gs0_0 0 {vdd*(floor(gc0/1)-2*floor(gc0/2))}
Rg0_0 gs0_0 g0_0 1k
Vg1_0 gs1_0 0 {vdd*(floor(gc0/2)-2*floor(gc0/4))}
Rg1_0 gs1_0 g1_0 1k
Vt0_0 ts0_0 0 {vdd*(floor(tc0/1)-2*floor(tc0/2))}
Rt0_0 ts0_0 t0_0 1k
Vt1_0 ts1_0 0 {vdd*(floor(tc0/2)-2*floor(tc0/4))}
Rt1_0 ts1_0 t1_0 1k
Vt2_0 ts2_0 0 {vdd*(floor(tc0/4)-2*floor(tc0/8))}
Rt2_0 ts2_0 t2_0 1k
Vt3_0 ts3_0 0 {vdd*(floor(tc0/8)-2*floor(tc0/16))}
Rt3_0 ts3_0 t3_0 1k
Vt4_0 ts4_0 0 {vdd*(floor(tc0/16)-2*floor(tc0/32))}
Rt4_0 ts4_0 t4_0 1k
Vt5_0 ts5_0 0 {vdd*(floor(tc0/32)-2*floor(tc0/64))}
Rt5_0 ts5_0 t5_0 1k
Vpd_0 pd_0 0 {vdd*pd0}
Rsp_0 sp_0 inp_0 50
Rsn_0 sn_0 inn_0 50
Rlp_0 outp_0 tdp_0 50
Rln_0 outn_0 tdn_0 50
Clp_0 outp_0 0 100f
Cln_0 outn_0 0 100f
Rref_0 rref_0 rgb 2.10k
Cref_0 rref_0 0 1p
* channel 1: codes (thermometer bit i of cc1 is min(floor(cc1/i),1); binary bit j of a word
* is floor(w/2^j) - 2 floor(w/2^(j+1))), sources, loads, reference resistor
Vc1_1 cs1_1 0 {vdd*min(floor(cc1/1),1)}
Rc1_1 cs1_1 c1_1 1k
Vc2_1 cs2_1 0 {vdd*min(floor(cc1/2),1)}
Rc2_1 cs2_1 c2_1 1k
Vc3_1 cs3_1 0 {vdd*min(floor(cc1/3),1)}
Rc3_1 cs3_1 c3_1 1k
Vc4_1 cs4_1 0 {vdd*min(floor(cc1/4),1)}
Rc4_1 cs4_1 c4_1 1k
Vf0_1 fs0_1 0 {vdd*(floor(fc1/1)-2*floor(fc1/2))}
Rf0_1 fs0_1 f0_1 1k
Vf1_1 fs1_1 0 {vdd*(floor(fc1/2)-2*floor(fc1/4))}
Rf1_1 fs1_1 f1_1 1k
Vf2_1 fs2_1 0 {vdd*(floor(fc1/4)-2*floor(fc1/8))}
Rf2_1 fs2_1 f2_1 1k
Vf3_1 fs3_1 0 {vdd*(floor(fc1/8)-2*floor(fc1/16))}
Rf3_1 fs3_1 f3_1 1k
Vg0_1 gs0_1 0 {vdd*(floor(gc1/1)-2*floor(gc1/2))}
Rg0_1 gs0_1 g0_1 1k
Vg1_1 gs1_1 0 {vdd*(floor(gc1/2)-2*floor(gc1/4))}
Rg1_1 gs1_1 g1_1 1k
Vt0_1 ts0_1 0 {vdd*(floor(tc1/1)-2*floor(tc1/2))}
Rt0_1 ts0_1 t0_1 1k
Vt1_1 ts1_1 0 {vdd*(floor(tc1/2)-2*floor(tc1/4))}
Rt1_1 ts1_1 t1_1 1k
Vt2_1 ts2_1 0 {vdd*(floor(tc1/4)-2*floor(tc1/8))}
Rt2_1 ts2_1 t2_1 1k
Vt3_1 ts3_1 0 {vdd*(floor(tc1/8)-2*floor(tc1/16))}
Rt3_1 ts3_1 t3_1 1k
Vt4_1 ts4_1 0 {vdd*(floor(tc1/16)-2*floor(tc1/32))}
Rt4_1 ts4_1 t4_1 1k
Vt5_1 ts5_1 0 {vdd*(floor(tc1/32)-2*floor(tc1/64))}
Rt5_1 ts5_1 t5_1 1k
Vpd_1 pd_1 0 {vdd*pd1}
Rsp_1 sp_1 inp_1 50
Rsn_1 sn_1 inn_1 50
Rlp_1 outp_1 tdp_1 50
Rln_1 outn_1 tdn_1 50
Clp_1 outp_1 0 100f
Cln_1 outn_1 0 100f
Rref_1 rref_1 rgb 2.10k
Cref_1 rref_1 0 1p
* channel 2: codes (thermometer bit i of cc2 is min(floor(cc2/i),1); binary bit j of a word
* is floor(w/2^j) - 2 floor(w/2^(j+1))), sources, loads, reference resistor
Vc1_2 cs1_2 0 {vdd*min(floor(cc2/1),1)}
Rc1_2 cs1_2 c1_2 1k
Vc2_2 cs2_2 0 {vdd*min(floor(cc2/2),1)}
Rc2_2 cs2_2 c2_2 1k
Vc3_2 cs3_2 0 {vdd*min(floor(cc2/3),1)}
Rc3_2 cs3_2 c3_2 1k
Vc4_2 cs4_2 0 {vdd*min(floor(cc2/4),1)}
Rc4_2 cs4_2 c4_2 1k
Vf0_2 fs0_2 0 {vdd*(floor(fc2/1)-2*floor(fc2/2))}
Rf0_2 fs0_2 f0_2 1k
Vf1_2 fs1_2 0 {vdd*(floor(fc2/2)-2*floor(fc2/4))}
Rf1_2 fs1_2 f1_2 1k
Vf2_2 fs2_2 0 {vdd*(floor(fc2/4)-2*floor(fc2/8))}
Rf2_2 fs2_2 f2_2 1k
Vf3_2 fs3_2 0 {vdd*(floor(fc2/8)-2*floor(fc2/16))}
Rf3_2 fs3_2 f3_2 1k
Vg0_2 gs0_2 0 {vdd*(floor(gc2/1)-2*floor(gc2/2))}
Rg0_2 gs0_2 g0_2 1k
Vg1_2 gs1_2 0 {vdd*(floor(gc2/2)-2*floor(gc2/4))}
Rg1_2 gs1_2 g1_2 1k
Vt0_2 ts0_2 0 {vdd*(floor(tc2/1)-2*floor(tc2/2))}
Rt0_2 ts0_2 t0_2 1k
Vt1_2 ts1_2 0 {vdd*(floor(tc2/2)-2*floor(tc2/4))}
Rt1_2 ts1_2 t1_2 1k
Vt2_2 ts2_2 0 {vdd*(floor(tc2/4)-2*floor(tc2/8))}
Rt2_2 ts2_2 t2_2 1k
Vt3_2 ts3_2 0 {vdd*(floor(tc2/8)-2*floor(tc2/16))}
Rt3_2 ts3_2 t3_2 1k
Vt4_2 ts4_2 0 {vdd*(floor(tc2/16)-2*floor(tc2/32))}
Rt4_2 ts4_2 t4_2 1k
Vt5_2 ts5_2 0 {vdd*(floor(tc2/32)-2*floor(tc2/64))}
Rt5_2 ts5_2 t5_2 1k
Vpd_2 pd_2 0 {vdd*pd2}
Rsp_2 sp_2 inp_2 50
Rsn_2 sn_2 inn_2 50
Rlp_2 outp_2 tdp_2 50
Rln_2 outn_2 tdn_2 50
Clp_2 outp_2 0 100f
Cln_2 outn_2 0 100f
Rref_2 rref_2 rgb 2.10k
Cref_2 rref_2 0 1p
* channel 3: codes (thermometer bit i of cc3 is min(floor(cc3/i),1); binary bit j of a word
* is floor(w/2^j) - 2 floor(w/2^(j+1))), sources, loads, reference resistor
Vc1_3 cs1_3 0 {vdd*min(floor(cc3/1),1)}
Rc1_3 cs1_3 c1_3 1k
Vc2_3 cs2_3 0 {vdd*min(floor(cc3/2),1)}
Rc2_3 cs2_3 c2_3 1k
Vc3_3 cs3_3 0 {vdd*min(floor(cc3/3),1)}
Rc3_3 cs3_3 c3_3 1k
Vc4_3 cs4_3 0 {vdd*min(floor(cc3/4),1)}
Rc4_3 cs4_3 c4_3 1k
Vf0_3 fs0_3 0 {vdd*(floor(fc3/1)-2*floor(fc3/2))}
Rf0_3 fs0_3 f0_3 1k
Vf1_3 fs1_3 0 {vdd*(floor(fc3/2)-2*floor(fc3/4))}
Rf1_3 fs1_3 f1_3 1k
Vf2_3 fs2_3 0 {vdd*(floor(fc3/4)-2*floor(fc3/8))}
Rf2_3 fs2_3 f2_3 1k
Vf3_3 fs3_3 0 {vdd*(floor(fc3/8)-2*floor(fc3/16))}
Rf3_3 fs3_3 f3_3 1k
Vg0_3 gs0_3 0 {vdd*(floor(gc3/1)-2*floor(gc3/2))}
Rg0_3 gs0_3 g0_3 1k
Vg1_3 gs1_3 0 {vdd*(floor(gc3/2)-2*floor(gc3/4))}
Rg1_3 gs1_3 g1_3 1k
Vt0_3 ts0_3 0 {vdd*(floor(tc3/1)-2*floor(tc3/2))}
Rt0_3 ts0_3 t0_3 1k
Vt1_3 ts1_3 0 {vdd*(floor(tc3/2)-2*floor(tc3/4))}
Rt1_3 ts1_3 t1_3 1k
Vt2_3 ts2_3 0 {vdd*(floor(tc3/4)-2*floor(tc3/8))}
Rt2_3 ts2_3 t2_3 1k
Vt3_3 ts3_3 0 {vdd*(floor(tc3/8)-2*floor(tc3/16))}
Rt3_3 ts3_3 t3_3 1k
Vt4_3 ts4_3 0 {vdd*(floor(tc3/16)-2*floor(tc3/32))}
Rt4_3 ts4_3 t4_3 1k
Vt5_3 ts5_3 0 {vdd*(floor(tc3/32)-2*floor(tc3/64))}
Rt5_3 ts5_3 t5_3 1k
Vpd_3 pd_3 0 {vdd*pd3}
Rsp_3 sp_3 inp_3 50
Rsn_3 sn_3 inn_3 50
Rlp_3 outp_3 tdp_3 50
Rln_3 outn_3 tdn_3 50
Clp_3 outp_3 0 100f
Cln_3 outn_3 0 100f
Rref_3 rref_3 rgb 2.10k
Cref_3 rref_3 0 1p
XT inp_0 inn_0 outp_0 outn_0 c1_0 c2_0 c3_0 c4_0 f0_0 f1_0 f2_0 f3_0 g0_0 g1_0 t0_0 t1_0 t2_0 t3_0
+ t4_0 t5_0 pd_0 rref_0 inp_1 inn_1 outp_1 outn_1 c1_1 c2_1 c3_1 c4_1 f0_1 f1_1 f2_1 f3_1 g0_1 g1_1
+ t0_1 t1_1 t2_1 t3_1 t4_1 t5_1 pd_1 rref_1 inp_2 inn_2 outp_2 outn_2 c1_2 c2_2 c3_2 c4_2 f0_2 f1_2
+ f2_2 f3_2 g0_2 g1_2 t0_2 t1_2 t2_2 t3_2 t4_2 t5_2 pd_2 rref_2 inp_3 inn_3 outp_3 outn_3 c1_3 c2_3
+ c3_3 c4_3 f0_3 f1_3 f2_3 f3_3 g0_3 g1_3 t0_3 t1_3 t2_3 t3_3 t4_3 t5_3 pd_3 rref_3 rrefg iref vddt vsst
+ ttd_tile
.ends tb_tile
