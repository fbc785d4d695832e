# ttd_hbridge.tcl: draws the H-bridge of spice/ttd_hbridge.spice with the kit's generators.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/ttd_hbridge.tcl   (from the project root; `make layout`). Writes build/layout/.
#
# Floorplan (um; x right, y up):
#   y = +5.0, +3.6   RX1, RS1: gate resistors of the `in` row, lying along it
#   y =  0           row 1: MS1A MX1A MX1B MS1B (ABBA), drains on `in` (m2 bus, upper half)
#   y = -3.45, -5.25 m3 lines `a`, `b`: every source of both rows lands on one of them
#   y = -8.6         row 2: MS2A MX2A MX2B MS2B (ABBA), drains on `out` (m2 bus, lower half)
#   y = -12.2, -13.6 RS2, RX2
#   x = -15.5, -12, -8.5  the drivers: c -> cn (straight pair), c -> ci -> cp (crossed pair), the
#                    two gate drivers with a weak pull-down (make before break); a substrate guard
#                    ring round it all.
# Each switch is two halves of 9 fingers (WF = 3 um each) in ABBA order, so the straight and the crossed
# pair of a row share one centroid: both states see the same gradients.
set ROOT [pwd]
source $ROOT/layout/common.tcl
set TOP ttd_hbridge_hier
cellname create $TOP
load $TOP

set P 5.3          ;# unit pitch: 9 fingers (4.61 um of diffusion) + gate strap + spacing
set WF 3           ;# finger width (um); the rows' y offsets below follow its half, HW
set HW [expr {$WF/2.0}]
set Y1 0.0         ;# row 1 (in)
set Y2 -8.6        ;# row 2 (out)
set LA {-3.8 -3.1} ;# m3 line a
set LB {-5.6 -4.9} ;# m3 line b

# one half switch: 9 fingers of WF each; drains on the even strips, sources on the odd ones.
# dsgn = +1: drains via'd in the upper half (row 1); -1: in the lower half (row 2)
proc half {name xc yc dsgn} {
    global WF HW
    dev $name sky130_fd_pr__nfet_01v8_lvt $xc $yc w $WF l 0.15 nf 9 guard 0
    for {set k 0} {$k <= 9} {incr k} {
        set x [expr {$xc + ($k - 4.5) * 0.48}]
        set s [expr {($k % 2 == 0) ? $dsgn : -$dsgn}]
        set ya [expr {$yc + $s * 0.45}]; set yb [expr {$yc + $s * ($HW - 0.35)}]
        set y1 [expr {min($ya,$yb)}]; set y2 [expr {max($ya,$yb)}]
        R via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
        R m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    }
    # source bar (m2) over the odd strips
    set ya [expr {$yc - $dsgn * 0.35}]; set yb [expr {$yc - $dsgn * ($HW - 0.25)}]
    R m2 [expr {$xc-1.88}] [expr {min($ya,$yb)}] [expr {$xc+2.36}] [expr {max($ya,$yb)}]
    # gate strap (m1): top and bottom pad rows joined by a side bar on the left
    R m1 [expr {$xc-2.7}] [expr {$yc+$HW+0.16}] [expr {$xc+2.065}] [expr {$yc+$HW+0.39}]
    R m1 [expr {$xc-2.7}] [expr {$yc-$HW-0.39}] [expr {$xc+2.065}] [expr {$yc-$HW-0.16}]
    R m1 [expr {$xc-2.7}] [expr {$yc-$HW-0.39}] [expr {$xc-2.47}] [expr {$yc+$HW+0.39}]
}

# source stub: m2 from a half's source bar to its m3 line, with a via2 there
proc stub {x1 x2 ybar line} {
    set ylo [lindex $line 0]; set yhi [lindex $line 1]
    R m2 $x1 [expr {min($ybar,$ylo)}] $x2 [expr {max($ybar,$yhi)}]
    set xm [expr {($x1+$x2)/2.0}]
    v2 $xm [expr {($ylo+$yhi)/2.0}] [expr {$x2-$x1-0.3}] 0.4
}

# ---- row 1: MS1A MX1A MX1B MS1B; row 2: MS2A MX2A MX2B MS2B ----
set r1 {MS1A MX1A MX1B MS1B}
set r2 {MS2A MX2A MX2B MS2B}
for {set c 0} {$c < 4} {incr c} {
    set xc [expr {$c * $P}]
    half [lindex $r1 $c] $xc $Y1 1
    half [lindex $r2 $c] $xc $Y2 -1
    # row 1 sources: straight (MS1) on a, crossed (MX1) on b; stub on the left half
    set l1 [expr {($c == 0 || $c == 3) ? $LA : $LB}]
    stub [expr {$xc-1.7}] [expr {$xc-0.3}] [expr {$Y1-$HW+0.25}] $l1
    # row 2 sources: straight (MS2) on b, crossed (MX2) on a; stub on the right half
    set l2 [expr {($c == 0 || $c == 3) ? $LB : $LA}]
    stub [expr {$xc+0.3}] [expr {$xc+2.1}] [expr {$Y2+$HW-0.25}] $l2
}
# drain buses (m2): in (row 1), out (row 2), run out to the right for the port labels
R m2 -2.36 [expr {$Y1+0.35}] 20.0 [expr {$Y1+$HW-0.25}]
R m2 -2.36 [expr {$Y2-$HW+0.25}] 20.0 [expr {$Y2-0.35}]
# m3 lines a and b
R m3 -3.0 [lindex $LA 0] 20.0 [lindex $LA 1]
R m3 -3.0 [lindex $LB 0] 20.0 [lindex $LB 1]

# crossed halves sit side by side: join their gate straps (top and bottom) across the gap
foreach yc [list $Y1 $Y2] {
    R m1 [expr {$P+2.0}] [expr {$yc+$HW+0.16}] [expr {2*$P-2.47}] [expr {$yc+$HW+0.39}]
    R m1 [expr {$P+2.0}] [expr {$yc-$HW-0.39}] [expr {2*$P-2.47}] [expr {$yc-$HW-0.16}]
}

# ---- gate resistors, each beside (along) its switch's row ----
set XR [expr {1.5*$P}]   ;# resistors centred on the row
foreach {name y} [list RS1 3.6 RX1 5.0 RS2 [expr {$Y2-3.6}] RX2 [expr {$Y2-5.0}]] {
    dev90 X$name sky130_fd_pr__res_high_po_0p35 $XR $y l 20 guard 0
}
set XRR [expr {$XR + 11.45}]  ;# right pad centre (gate end)
set XRL [expr {$XR - 11.45}]  ;# left pad centre (driver end)

# straight gates: an m2 line over the row joins both halves (via1 on a patch above the strap)
# and the resistor's right end
foreach {yc sg} [list $Y1 1 $Y2 -1] {
    set yl [expr {$yc + $sg*2.73}]
    foreach c {0 3} {
        set xc [expr {$c * $P}]
        R m1 [expr {$xc-0.2}] [expr {min($yc+$sg*($HW+0.16),$yc+$sg*2.95)}] [expr {$xc+0.2}] [expr {max($yc+$sg*($HW+0.16),$yc+$sg*2.95)}]
        v1 $xc $yl
    }
    R m2 -0.3 [expr {$yl-0.23}] 19.5 [expr {$yl+0.23}]
    set yr [expr {$yc + $sg*3.6}]
    R m1 19.0 [expr {min($yl,$yr+$sg*0.125)}] 19.4 [expr {max($yl,$yr+$sg*0.125)}]
    v1 19.2 $yl
}
# crossed gates: m1 up from the joined strap (over RS), m2 line, up to the resistor's right end
foreach {yc sg} [list $Y1 1 $Y2 -1] {
    set yl [expr {$yc + $sg*4.3}]
    R m1 7.5 [expr {min($yc+$sg*($HW+0.16),$yl)}] 7.85 [expr {max($yc+$sg*($HW+0.16),$yl)}]
    v1 7.675 $yl
    R m2 7.3 [expr {$yl-0.23}] 19.5 [expr {$yl+0.23}]
    set yr [expr {$yc + $sg*5.0}]
    R m1 19.0 [expr {min($yl,$yr+$sg*0.125)}] 19.4 [expr {max($yl,$yr+$sg*0.125)}]
    v1 19.2 $yl
}
# driver ends: cn (RS1, RS2) on an m2 line at x = -4.8, cp (RX1, RX2) on an m3 line at x = -5.8
set YRS1 3.6; set YRX1 5.0; set YRS2 [expr {$Y2-3.6}]; set YRX2 [expr {$Y2-5.0}]
foreach y [list $YRS1 $YRS2] {
    R m1 -5.0 [expr {$y-0.125}] [expr {$XRL}] [expr {$y+0.125}]
    v1 -4.8 $y
}
R m2 -5.0 [expr {$YRS2-0.2}] -4.6 [expr {$YRS1+0.2}]
foreach y [list $YRX1 $YRX2] {
    R m1 -6.0 [expr {$y-0.125}] [expr {$XRL}] [expr {$y+0.125}]
    v1 -5.8 $y
    v2 -5.8 $y
}
R m3 -6.03 [expr {$YRX2-0.2}] -5.57 [expr {$YRX1+0.2}]

# ---- drivers: c -> cn (slow inverter 1, straight pair); c -> ci (minimum inverter 0) -> cp (slow
# inverter 2, crossed pair): each gate driver pulls up fast and down slowly (make before break) ----
set YI -4.0
set LN 1.1
inverter_slow 1 -15.5 $YI $LN
inverter 0 -12.0 $YI
inverter_slow 2 -8.5 $YI $LN
# rails
R m1 -17.1 [expr {$YI+2.5}] -7.0 [expr {$YI+2.8}]
R m1 -18.0 [expr {$YI-3.5}] -7.0 [expr {$YI-3.2}]
# ci: inverter 0 out to inverter 2 in (m1)
R m1 -11.48 [expr {$YI-0.55}] -9.9 [expr {$YI-0.3}]
# c: inverter 0's input to inverter 1's input on m2 below the cn riser
v1 -13.2 [expr {$YI-0.425}]
v1 -16.6 [expr {$YI-0.425}]
R m2 -16.79 [expr {$YI-0.615}] -13.01 [expr {$YI-0.235}]
# cn: inverter 1's output bar up on m2 to the cn line
set XB [expr {-15.5 + $LN/2.0 + 0.515}]
v1 $XB [expr {$YI+0.8}]
R m2 [expr {$XB-0.19}] [expr {$YI+0.8}] [expr {$XB+0.19}] -1.8
R m2 [expr {$XB-0.19}] -2.2 -4.6 -1.8
# cp: inverter 2 out to the cp line
R m1 -7.98 [expr {$YI-0.55}] -5.6 [expr {$YI-0.3}]
v1 -5.8 [expr {$YI-0.425}]
v2 -5.8 [expr {$YI-0.425}]
# c input
R m1 -13.6 [expr {$YI-0.55}] -13.4 [expr {$YI-0.3}]

# ---- substrate guard ring (vss) round the cell ----
pguard -18.0 -15.0 21.0 6.5

# ---- ports, labelled on metal in the top cell, in the schematic's order ----
pin in m2 19.5 [expr {$Y1+1.05}] 1
pin out m2 19.5 [expr {$Y2-1.05}] 2
pin a m3 19.5 [expr {([lindex $LA 0]+[lindex $LA 1])/2.0}] 3
pin b m3 19.5 [expr {([lindex $LB 0]+[lindex $LB 1])/2.0}] 4
pin c m1 -13.5 [expr {$YI-0.425}] 5
pin vdd m1 -13.0 [expr {$YI+2.65}] 6
pin vss m1 -18.0 0.0 7

finish ttd_hbridge
