* ttd_coil: lumped end inductor of the line (an end half-section with the end node's capacitance).
* Ports: a b. The kit has no inductor model: an ideal L with a series R for Q = 10 at 2 GHz, as the
* specification sets for every coil, and the estimated capacitance of the leads to the substrate.
* L: a parameter of the instance, Z0^2 x C_end (the end node's capacitance, R1 of the design review).
.subckt ttd_coil a b l=0.5n
L1 a m {l}
* Q = 10 at 2 GHz: R = 2*pi*2G*L/10
R1 m b {2*3.14159265*2e9*l/10}
* est. wire load: the coil's leads, 4 fF an end
Cwa a 0 4f
Cwb b 0 4f
.ends ttd_coil
