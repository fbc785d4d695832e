* code sources of a channel bench (bench side): coarse thermometer, fine word, gain step
Vc1 cs1 0 0
Vc2 cs2 0 0
Vc3 cs3 0 0
Vc4 cs4 0 0
Vf0 fs0 0 0
Vf1 fs1 0 0
Vf2 fs2 0 0
Vf3 fs3 0 0
Vg0 gs0 0 0
Vg1 gs1 0 0
