* mc: two channel instances (separate mismatch draws) at the maximum code, coarse 4 fine 15, 1 GHz
* group delay of each; post: meas.mc prints the signed difference. Same sources and loads as ac.
* mc_seg.txt holds each channel's differential voltage at its input pins, after the input stage
* (node e0, the near end coil's input) and at the line's far end (node n4), so that `make mc-long`
* (meas.mc_long) can split the delay difference into source match, input stage, line and output end.
.include benches/common/tb_channel.spice
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vsp1 sp1 0 dc {0.7*vdd} ac 0.5
Vsn1 sn1 0 dc {0.7*vdd} ac -0.5
Vt1 tdp1 tdn1 dc 0 ac 0
Vsp2 sp2 0 dc {0.7*vdd} ac 0.5
Vsn2 sn2 0 dc {0.7*vdd} ac -0.5
Vt2 tdp2 tdn2 dc 0 ac 0
* gain plan (README): coarse 4 runs at gain step 3 (g0 g1 high)
XT1 sp1 sn1 tdp1 tdn1 hi hi hi hi hi hi hi hi hi hi inp1 inn1 outp1 outn1 vdd tb_channel
XT2 sp2 sn2 tdp2 tdn2 hi hi hi hi hi hi hi hi hi hi inp2 inn2 outp2 outn2 vdd tb_channel
* KLU sparse solver: the default solver's figures (ac bench at tt: every figure equal to its printed
* digits), about three times faster on the channel with the drawn trim (design notes, "Tile and trim")
.option klu
.control
* one thread a run
set num_threads=1
save sp1 sn1 outp1 outn1 sp2 sn2 outp2 outn2 inp1 inn1 inp2 inn2
save xt1.xt.e0p xt1.xt.e0n xt1.xt.n4p xt1.xt.n4n xt2.xt.e0p xt2.xt.e0n xt2.xt.n4p xt2.xt.n4n
set wr_singlescale
set wr_vecnames
ac lin 21 0.9e9 1.1e9
let vs1d = v(sp1) - v(sn1)
let vout1d = v(outp1) - v(outn1)
let vs2d = v(sp2) - v(sn2)
let vout2d = v(outp2) - v(outn2)
wrdata mc.txt vs1d vout1d vs2d vout2d
let vin1d = v(inp1) - v(inn1)
let ve01d = v(xt1.xt.e0p) - v(xt1.xt.e0n)
let vn41d = v(xt1.xt.n4p) - v(xt1.xt.n4n)
let vin2d = v(inp2) - v(inn2)
let ve02d = v(xt2.xt.e0p) - v(xt2.xt.e0n)
let vn42d = v(xt2.xt.n4p) - v(xt2.xt.n4n)
wrdata mc_seg.txt vs1d vin1d ve01d vn41d vout1d vs2d vin2d ve02d vn42d vout2d
.endc
.end
