* tile_bias: ttd_tilebias alone: the four copies into channel-like loads (a source at 0.82 V, a
* channel's reference node at tt, behind a 50 ohm switch that opens to 1 Tohm when that channel is
* in power-down), with the bench reference through a kit PMOS mirror (compliance). Design bench (no
* row reads it). Prints each copy's current with all four on (i0_ua..i3_ua), how far copies 1..3
* move when channel 0 goes into power-down (shift_ppm, the largest), and the reference's and the
* supply's current with all four in power-down (iref_pd_ua, idd_pd_ua).
* ttd_tilebias is a listed leaf of [library] cells: signoff's netlist holds it (no include here)
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Igen nr 0 50u
XRD nr nr vddr vddr sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
XRO irx nr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=6.96 pd=5.8 ps=13.74
Viref irx iref 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Rs0 o0 l0 50
Rs1 o1 l1 50
Rs2 o2 l2 50
Rs3 o3 l3 50
Vl0 l0 0 0.82
Vl1 l1 0 0.82
Vl2 l2 0 0.82
Vl3 l3 0 0.82
XB iref o0 o1 o2 o3 pd0 pd1 pd2 pd3 vdd 0 ttd_tilebias
.control
set num_threads=1
op
let i0 = vl0#branch*1e6
let i1 = vl1#branch*1e6
let i2 = vl2#branch*1e6
let i3 = vl3#branch*1e6
echo "i0_ua = $&i0"
echo "i1_ua = $&i1"
echo "i2_ua = $&i2"
echo "i3_ua = $&i3"
set i1s = "$&i1"
set i2s = "$&i2"
set i3s = "$&i3"
let vo0 = v(o0)
echo "vo0_v = $&vo0"
* channel 0 in power-down: its switch opens
alter Rs0 = 1e12
op
let j1 = vl1#branch*1e6
let s1 = abs(j1/$i1s - 1)*1e6
let j2 = vl2#branch*1e6
let s2 = abs(j2/$i2s - 1)*1e6
let j3 = vl3#branch*1e6
let s3 = abs(j3/$i3s - 1)*1e6
let sm = s1
if s2 > sm
  let sm = s2
end
if s3 > sm
  let sm = s3
end
echo "shift_ppm = $&sm"
* all four in power-down
let vh = v(vdd)
alter Rs1 = 1e12
alter Rs2 = 1e12
alter Rs3 = 1e12
alter Vpd0 dc = $&vh
alter Vpd1 dc = $&vh
alter Vpd2 dc = $&vh
alter Vpd3 dc = $&vh
op
let ir = abs(viref#branch)*1e6
let idd = abs(vdd#branch)*1e6
echo "iref_pd_ua = $&ir"
echo "idd_pd_ua = $&idd"
.endc
.end
