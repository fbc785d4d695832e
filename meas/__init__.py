"""Measurement code of hardtruedelay: post scripts that read the benches'
ngspice tables and print figures (meas.ac, meas.edge, meas.mc), and the
group-delay plot (meas.plot). Shared reading and group delay: meas.common;
known-answer tables for the tests: meas.synth."""
