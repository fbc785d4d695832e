* bridge_sw: one section's bridge line through a coarse change while it carries the line's DC
* (design bench; no row reads it). The section (ttd_section, bridge on its N line) sits between a
* 50 ohm source and a 38.6 ohm load a side (the far R_T), the source at 55 mV, so that about 0.6 mA
* flows through each line as in the channel. c rises at 2 ns and falls at 40 ns through 1 kohm with
* 100 ps edges. Figure: the N line's drop minus the P line's (mV), against its settled value after
* each edge: up_max / up_min after the rising edge (straight to crossed), dn_max / dn_min after the
* falling one. A positive excursion is the bridge opening (both pairs half off), a negative one
* both pairs on together (make before break). Writes bridge_sw.txt (time, drop, a straight and a
* crossed gate, c).
.include spice/ttd_section.spice
Vdd vdd 0 {vdd}
Vsp sp 0 0.055
Vsn sn 0 0.055
Rsp sp ap 50
Rsn sn an 50
Rlp bp 0 38.6
Rln bn 0 38.6
Vc cs 0 pwl(0 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0)
Rc cs c 1k
XS ap an bp bn c 0 0 0 0 vdd 0 ttd_section
.control
* one thread a run
set num_threads=1
tran 5p 80n
let tend = time[length(time)-1]
if tend < 79.9e-9
  echo "ERROR: transient ended early"
  quit 1
end
let dd = ((v(an) - v(bn)) - (v(ap) - v(bp))) * 1000
meas tran drop_mv avg dd from=1n to=2n
meas tran d_up avg dd from=36n to=40n
meas tran d_dn avg dd from=76n to=80n
let e_up = dd - d_up
let e_dn = dd - d_dn
meas tran up_max max e_up from=2n to=40n
meas tran up_min min e_up from=2n to=40n
meas tran dn_max max e_dn from=40n to=80n
meas tran dn_min min e_dn from=40n to=80n
wrdata bridge_sw.txt dd v(xs.xh.gs1) v(xs.xh.gx1) v(c)
.endc
.end
