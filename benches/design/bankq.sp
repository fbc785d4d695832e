* bank Q run: quality factor of the coarse branch and the vernier's largest bit at 2.5 GHz, and the
* capacitance each puts on a line node on and off (design run, not a row; design review R7)
Vdd vdd 0 {vdd}
Vc c 0 0
Vf f 0 0
* differential drive of one half bank at the 40 mV line level
Vp p 0 dc 0.04 ac 0.5
Vn n 0 dc 0.04 ac -0.5
XK p n c f f f f vdd 0 ttd_capbank
.control
* one thread a run
set num_threads=1
op
let vh = v(vdd)
set vhs = "$&vh"
ac lin 1 2.5e9 2.5e9
let y = -i(Vp)/v(p)
let coff = imag(y)/(2*pi*2.5e9)*1e15
set coffs = "$&coff"
echo "c_off_ff = $&coff"
alter Vc dc = $vhs
ac lin 1 2.5e9 2.5e9
let y = -i(Vp)/v(p)
let ccon = imag(y)/(2*pi*2.5e9)*1e15
let qc = imag(y)/real(y)
let dcoarse = ccon - $coffs
echo "coarse_step_ff = $&dcoarse"
echo "coarse_q = $&qc"
alter Vf dc = $vhs
alter Vc dc = 0
ac lin 1 2.5e9 2.5e9
let y = -i(Vp)/v(p)
let cvon = imag(y)/(2*pi*2.5e9)*1e15
let qv = imag(y)/real(y)
let dvern = cvon - $coffs
echo "vernier_full_ff = $&dvern"
echo "vernier_q_all = $&qv"
.endc
.end
