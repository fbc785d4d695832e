* ttd_xfmr: lumped 1:1 transformer of one line section (inductance multiplication).
* Ports: p1 p2 (primary, in series with one line), s1 s2 (secondary, reversed by the H-bridge in the
* other line). Dots at p1 and s1. The kit has no inductor model: ideal coupled L with series R.
* L_self = 0.667 nH a winding, k = 0.5 (M = 0.333 nH): a differential wave sees L - M = 0.333 nH with
* the secondary straight and L + M = 1.0 nH crossed (ratio 3). The built section (drawn bridge and
* banks extracted; its two-port at 1 GHz read as a pi a side, sectionlc bench of
* signoff/ttd_core.toml, tt) holds 0.336 / 0.992 nH and 225 / 383 fF a side short / long, 456 fF
* with the vernier at its full word (the longest delay): Z0 38.6 / 50.9 / 46.6 ohm, the longest
* state's sqrt(LC) 21.2 ps and its corner 2/sqrt(LC) 2*pi*15.0 GHz (14.1 GHz at slow, the lowest
* of the five corners; row section_corner_longest, at least 14).
.subckt ttd_xfmr p1 p2 s1 s2
L1 p1 pm 0.667n
* Q = 10 at 2 GHz: R = 2*pi*2e9*0.667n/10 = 0.838 ohm a winding
R1 pm p2 0.838
L2 s1 sm 0.667n
R2 sm s2 0.838
K1 L1 L2 0.5
* est. wire load: winding leads to the substrate, 3 fF a terminal
Cw1 p1 0 3f
Cw2 p2 0 3f
Cw3 s1 0 3f
Cw4 s2 0 3f
.ends ttd_xfmr
