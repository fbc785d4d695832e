# ttd_coarsebank.tcl: draws the half bank of spice/ttd_coarsebank.spice (the a end of a section:
# the coarse bit alone) with the kit's generators: the coarse slice of layout/ttd_capbank.tcl, the
# same units, switch, pull-downs and drivers (procs and floorplan: layout/bank.tcl). Matching: the
# coarse bit's four MIM units (two a side, 4.69 um) sit in one row in the order P N N P, so the P and
# N lines' capacitors share one centroid; the switch between the two bottom-plate nets is one device
# (4 fingers), its two pull-downs beside it.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/ttd_coarsebank.tcl   (from the project root; `make layout`). Writes build/layout/.
set ROOT [pwd]
source $ROOT/layout/common.tcl
source $ROOT/layout/bank.tcl
set TOP ttd_coarsebank_hier
cellname create $TOP
load $TOP

set X 0.0
dbit C 4.69 3 4 $X c {XCCP1 XCCP2 XCCN1 XCCN2 MCS MCDP MCDN}
set XEND [expr {$X + 4*(4.69+3.26)}]
bank_frame $XEND {c}

finish ttd_coarsebank
