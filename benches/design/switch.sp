* switch run: the H-bridge's R_on and the capacitance it puts on the line (design run, not a row)
* The line's common mode is about 40 mV; the gates are driven from the bridge's own drivers.
Vdd vdd 0 {vdd}
Vc c 0 0
* R_on: 20 mV across the straight path in -> MS1 -> a=b -> MS2 -> out, at the 40 mV line level
Vin in 0 0.06
Vout out 0 0.04
XB1 in out ab ab c vdd 0 ttd_hbridge
* capacitance: all four terminals tied (the winding is short at 1 GHz), gates bootstrapped as built
Vx x 0 dc 0.04 ac 1
XB2 x x x x c vdd 0 ttd_hbridge
.control
* one thread a run
set num_threads=1
op
let ron = 0.02/abs(i(Vin))/2
echo "ron_ohm = $&ron"
ac lin 1 1e9 1e9
let cb = imag(-i(Vx))/(2*pi*1e9)
let cnode = cb/2*1e15
echo "cnode_ff = $&cnode"
.endc
.end
