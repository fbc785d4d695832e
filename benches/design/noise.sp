* noise: noise-figure estimate of the channel from .noise at coarse 0 and 4 (fine 0), and a check
* that the kit's poly resistor makes thermal noise.
* An estimate: ngspice has no periodic noise analysis; the codes are static pins here, so this is the
* small-signal noise of the DC-biased channel (core extracted where built, rest schematic).
* Source: one differential EMF vd (the single input source that .noise needs) split by ideal
* noiseless bench-side controlled sources into +vd/2 and -vd/2 on the stated input level vdd x 0.7,
* behind 50 ohm a side (100 ohm differential, noisy at the circuit temperature). Output: 100 ohm
* differential with 100 fF a side (the next stage), the 50 ohm load resistors noiseless (noisy=0):
* their noise belongs to the next stage's noise figure, not to this one's. Codes through 1 kohm (the
* code drivers, noisy), bench reference 50 uA (an ideal source, noiseless: the reference's own noise
* is not counted). Gain plan (README): gain step 3 at coarse 0 and 4 (set gp0, gp4 below).
* NF = 10 log10(1 + (Sin - 4kT.100)/(4kT0.100)): Sin is .noise's input-referred density at the
* differential EMF, T the circuit temperature, T0 = 290 K (the standard's source temperature).
* Prints nf_1g_db_c{0,4}, nf_max_db_c{0,4} (worst over 0.5 to 2.5 GHz), their worse values nf_1g_db
* and nf_max_db, res_noise_ratio (a lone res_high_po's noise density squared over 4kTR), and the
* formula's check on a known attenuator, nf_pad_db against nf_pad_known_db. Writes
* noise_split_c{0,4}.raw (every device's output noise at 1 GHz), which meas.noise groups by block
* (input stage, near R_T, line, far-end network, pair, other amplifier devices, loads, CMFB, bias,
* the terminations' servo, source) and prints as pct_<block>_c{0,4}, percent of the output noise
* power. The servo's external reference resistor (Rref, bench side) is noisy at the circuit
* temperature, as the real part is: meas.noise counts it with ttd_rtref (pct_rtref).
.include spice/ttd_section.spice
.include spice/ttd_channel.spice
Vdd vdd 0 {vdd}
* source: differential EMF vd, common mode vdd x 0.7, 50 ohm a side
Vd vd 0 dc 0 ac 1
Rd vd 0 1meg noisy=0
Vcm cm 0 {0.7*vdd}
Esp sp cm vd 0 0.5
Esn sn cm vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50
* output: the next stage, 100 ohm differential (noiseless) and 100 fF a side; no DC path to ground
Rlp outp tl 50 noisy=0
Rln outn tl 50 noisy=0
Clp outp 0 100f
Cln outn 0 100f
Iref vdd iref 50u
.include benches/common/codes.inc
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
* power-down held low
Vpd pd 0 0
* the terminations' reference resistor on its pin (as benches/common/tb_channel.spice): 2.10 kohm
* to ground, with 1 pF of pin and board
Rref rref 0 2.10k
Cref rref 0 1p
* trim at mid-code 32 (t5 alone), as tb_channel
Rt5 t5 vdd 1k
Rt0 tlo 0 1k
XT inp inn outp outn c1 c2 c3 c4 f0 f1 f2 f3 g0 g1 tlo tlo tlo tlo tlo t5 pd iref rref vdd 0 ttd_channel
* the circuit temperature in kelvin, for 4kT
Btk tk 0 V = temper + 273.15
* poly-resistor noise check: res_high_po w 5.73 l 2.08 (the amplifier's R_T unit, about 191 ohm),
* 1 V DC through it into a noiseless 1 kohm so that the operating point gives its resistance; its
* noise referred to the source Vr is its own EMF, to compare with 4kTR. Body on ground.
Vr ra 0 dc 1 ac 1
XRpo ra rb 0 sky130_fd_pr__res_high_po w=5.73 l=2.08
Rrl rb 0 1k noisy=0
* NF formula check: a matched 6.02 dB T-pad a side (ideal resistors, bench side; 16.67 ohm series,
* 66.67 ohm shunt: 50 ohm in and out, voltage ratio 2) between the same kind of source and load. A
* matched attenuator's NF is known: F = 1 + (L - 1) T / T0, L = 4 (6.133 dB at 27 C). Prints
* nf_pad_db and its known value nf_pad_known_db.
Vd2 vd2 0 dc 0 ac 1
Rd2 vd2 0 1meg noisy=0
Ep1 p1 0 vd2 0 0.5
En1 n1 0 vd2 0 -0.5
Rps1 p1 pa 50
Rns1 n1 na 50
Rpa pa pm 16.6667
Rpb pm pb 16.6667
Rpc pm 0 66.6667
Rna na nm 16.6667
Rnb nm nb 16.6667
Rnc nm 0 66.6667
Rpl pb 0 50 noisy=0
Rnl nb 0 50 noisy=0
.control
* one thread a run
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vhs = "$&vh"
let tkel = v(tk)
let rpo = 1k * (v(ra) - v(rb)) / v(rb)
let kb = 1.380649e-23
* 4kT.100 at the circuit temperature (the source resistors) and at T0 = 290 K
let s_src = 4 * kb * tkel * 100
let s_std = 4 * kb * 290 * 100
print tkel rpo
* the lone poly resistor at 10 MHz (its parasitic capacitance plays no part there); plots noise1/2
noise v(rb) Vr lin 3 5e6 15e6
setplot noise1
let res_noise_ratio = inoise_spectrum[1]^2 / (4 * op1.kb * op1.tkel * op1.rpo)
print res_noise_ratio
setplot op1
* the NF formula on the pad, at 1 GHz; plots noise3/4 (then the channel's are noise5/6 and 7/8)
noise v(pb,nb) Vd2 lin 3 0.5e9 1.5e9
setplot noise3
let nf_pad_db = 10 * log10(1 + (inoise_spectrum[1]^2 - op1.s_src) / op1.s_std)
let nf_pad_known_db = 10 * log10(1 + 3 * op1.tkel / 290)
print nf_pad_db nf_pad_known_db
setplot op1
alter Vr dc = 0
* gain plan (README): gain step (2*g1 + g0) of coarse 0 and coarse 4
set gp0 = 3
set gp4 = 3
* the channel at coarse 0, fine 0, its gain step; plots noise5/6. Grid: 10 MHz steps, index 50 = 1 GHz
set gs = $gp0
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
noise v(outp,outn) Vd lin 201 0.5e9 2.5e9
setplot noise5
let nf = 10 * log10(1 + (inoise_spectrum^2 - op1.s_src) / op1.s_std)
let f_1g_c0 = frequency[50]
let nf_1g_db_c0 = nf[50]
let nf_max_db_c0 = vecmax(nf)
print f_1g_c0 nf_1g_db_c0 nf_max_db_c0
wrdata noise_c0.txt nf inoise_spectrum onoise_spectrum
* coarse 4 (c1..c4 on), fine 0, its gain step; plots noise7/8
setplot op1
alter Vc1 dc = $vhs
alter Vc2 dc = $vhs
alter Vc3 dc = $vhs
alter Vc4 dc = $vhs
set gs = $gp4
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
noise v(outp,outn) Vd lin 201 0.5e9 2.5e9
setplot noise7
let nf = 10 * log10(1 + (inoise_spectrum^2 - op1.s_src) / op1.s_std)
let f_1g_c4 = frequency[50]
let nf_1g_db_c4 = nf[50]
let nf_max_db_c4 = vecmax(nf)
print f_1g_c4 nf_1g_db_c4 nf_max_db_c4
wrdata noise_c4.txt nf inoise_spectrum onoise_spectrum
* the worse of the two codes
let nf_1g_db = max(nf_1g_db_c4, noise5.nf_1g_db_c0)
let nf_max_db = max(nf_max_db_c4, noise5.nf_max_db_c0)
print nf_1g_db nf_max_db
* output noise split by device at 1 GHz: one-point analyses with a summary (every device's own
* output density, onoise_<device>), written as ASCII raw files that meas.noise groups by block;
* coarse 4 first (the codes are still set), then coarse 0. A one-point analysis makes one plot.
set filetype=ascii
setplot op1
noise v(outp,outn) Vd lin 1 1e9 1e9 1
write noise_split_c4.raw
setplot op1
alter Vc1 dc = 0
alter Vc2 dc = 0
alter Vc3 dc = 0
alter Vc4 dc = 0
set gs = $gp0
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
noise v(outp,outn) Vd lin 1 1e9 1e9 1
write noise_split_c0.raw
.endc
.end
