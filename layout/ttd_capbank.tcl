# ttd_capbank.tcl: draws the half capacitor bank of spice/ttd_capbank.spice (the b end of a
# section: coarse bit and vernier) with the kit's generators.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/ttd_capbank.tcl   (from the project root; `make layout`). Writes build/layout/.
#
# One vertical slice a bit, left to right: coarse, f3, f2, f1, f0 (the slices' floorplan and their
# procs: layout/bank.tcl).
set ROOT [pwd]
source $ROOT/layout/common.tcl
source $ROOT/layout/bank.tcl
set TOP ttd_capbank_hier
cellname create $TOP
load $TOP

# slices: MIM sides and switches as in the schematic
set X 0.0
dbit C 4.69 3 4 $X c {XCCP1 XCCP2 XCCN1 XCCN2 MCS MCDP MCDN}
set X [expr {$X + 4*(4.69+3.26)}]
dbit F3 3.385 4 2 $X f3 {XC3P1 XC3P2 XC3N1 XC3N2 M3S M3DP M3DN}
set X [expr {$X + 4*(3.385+3.26)}]
dbit F2 2.36 4 1 $X f2 {XC2P1 XC2P2 XC2N1 XC2N2 M2S M2DP M2DN}
set X [expr {$X + 4*(2.36+3.26)}]
sbit F1 3.4 3.6 $X f1 {XC1PA XC1PB XC1NA XC1NB M1P M1N}
set X [expr {$X + 4*(3.4+3.26)}]
sbit F0 2.35 1.8 $X f0 {XC0PA XC0PB XC0NA XC0NB M0P M0N}
set X [expr {$X + 4*(2.35+3.26)}]
set XEND $X

bank_frame $XEND {c f0 f1 f2 f3}

finish ttd_capbank
