* mos_idsat: saturation current of one NMOS and one PMOS of the kit (nfet_01v8 and pfet_01v8, W 5 um
* L 0.15, one finger), |Vgs| = |Vds| = vdd, so that a process corner can be named by what it does
* to each type (the kit's mixed corners: the crossings table names them by this run, not by the
* section's letters). Prints idsat_n_ua and idsat_p_ua (the magnitude of each drain current).
Vdd vdd 0 {vdd}
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vdn vdd dn 0
Vgn gn 0 {vdd}
Vdp dp 0 0
Vgp gp 0 0
.control
* one thread a run
set num_threads=1
op
let in = abs(i(Vdn))*1e6
let ip = abs(i(Vdp))*1e6
if in < 1
  echo "ERROR: no NMOS current"
  quit 1
end
if ip < 1
  echo "ERROR: no PMOS current"
  quit 1
end
echo "idsat_n_ua = $&in"
echo "idsat_p_ua = $&ip"
.endc
.end
