# ttd_trim.tcl: draws the trim bank of spice/ttd_trim.spice with the kit's generators.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/ttd_trim.tcl   (from the project root; `make layout`). Writes build/layout/.
#
# One half unit (one line's share of a unit: line - MIM A - switch SA - MIM B - switch SB - MIM C -
# vss) is a tile 5.2 um wide and 10.5 um tall: its three MIMs stacked in a column, its two switches
# beside them under the MIMs' bottom plates (devices, li, m1 and m2 lie below the m3 plates). 16
# tiles make a row, 8 rows the array (row pitch 10.5 um). In a tile, x in um from the column's left
# capm edge, y in um from MIM C's lower capm edge (the row's origin):
#   MIMs              C at y 0..2, B at 3.5..5.5, A at 7..9 (capm x 0..2, 2 x 2 um); each bottom
#                     plate (m3) 0.14 round its capm, widened on the right to 2.46 for its via2
#                     (x 2.25), at least 0.1 from the capm; capm to any other m3 1.36 (rule capm.11)
#   y 7.7 .. 8.3      the row's line (m4, 0.6 um) straight over every MIM A's top plate contact:
#                     p in rows 0, 3, 4, 7, n in rows 1, 2, 5, 6
#   x 3.37 .. 3.83    the two top-plate descents (m3 islands, 1.37 from this column's capms and the
#                     next tile's): MIM B's top (m4 strap, via3 at y 4.5, via2 at 5.2) and MIM C's
#                     (via3 at 1.0, via2 at 1.75)
#   x 2.9             the two switches (lvt, W 1, L 0.15, one finger): SA at y 6.25 between A's
#                     bottom plate (m2 down from x 2.25) and B's top (m2 from the island), SB at
#                     y 2.75 between B's bottom plate and C's top
#   y 1.3 .. -1.2     gate lines g0 .. g5 (m1, 0.2 um, pitch 0.5) along the row under the MIMs C,
#                     whose bottom plates are vss, away from MIM A's plate (the line side); SB's gate
#                     drops in m2 at x 2.9, SA's (m1 out to x 4.3) in m2 at x 4.3, each to its bit's
#                     line
#   y -2.0            substrate tap strip under the row's vss rail (m1); MIM C's plate drops to it
# Left: the n strap (m4) joining the n rows' lines, the gate buses g0..g5 (m2, down through every
# row) and the six drivers (two minimum inverters a bit, bit k beside row k). Right: the p strap
# (m4). A substrate guard ring (vss) surrounds the cell. The MIMs are drawn here (capm, its top
# contact, the m3 plate), not by the kit's generator, whose plate carries a via3 pad on the right
# that would hold the column pitch at 5.26 um; they extract as the kit's sky130_fd_pr__cap_mim_m3_1
# w 2 l 2 as before.
#
# Matching (common centroid across P and N and across the bits): a place is the two tiles of one
# column in rows 2q and 2q + 1, one P and one N unit of the same bit (the rows run P N N P P N N P,
# so the P rows and the N rows share one centre line). Of the 4 x 16 places, bit 5 takes the
# checkerboard (q + c even); bits 4..0 take the others in pairs symmetric about the array's centre
# (places (q, c) and (3 - q, 15 - c)), spread over the rows and columns so that none sits at one
# edge only; the place paired with bit 0's (both next to the centre) is left empty. Every bit's P
# units and its N units then share the array's centre as centroid (bit 0, one unit, sits one place
# from it), so a linear gradient moves P and N, and every bit, alike. Matched devices: every MIM is
# one 2 x 2 um unit and every switch one W 1 um finger, all in one orientation, in identical tiles.
set ROOT [pwd]
source $ROOT/layout/common.tcl
set TOP ttd_trim_hier
cellname create $TOP
load $TOP

set SW 5.2                    ;# tile width (capm 2 + 1.37 + island 0.46 + 1.37)
set NCOL 16                   ;# tiles a row
set NROW 8
set RP 10.5                   ;# row pitch (MIM A's capm 1.36 clear of the next row's C plate)
set YC 0.0; set YB 3.5; set YA 7.0   ;# lower capm edges of MIMs C, B, A
set YL 8.0                    ;# the row's line, p or n (m4, 0.6 um)
set XV 2.25                   ;# bottom-plate via2 column
set XU 3.6                    ;# top-plate descents (m3 islands)
set XS 2.9                    ;# switches
set XGA 4.3                   ;# SA's gate drop
set YSA 6.25; set YSB 2.75    ;# switch centres
set YT -2.0                   ;# tap strip and vss rail
set YG0 1.3                   ;# gate line of bit 0; bit k at YG0 - 0.5 k
set XA [expr {($NCOL-1)*$SW + 4.6}]   ;# right end of the rows (past the last tile's gate drop)

proc yg {k} { global YG0; return [expr {$YG0 - 0.5*$k}] }
proc bus_x {k} { return [expr {-1.0 - 0.8*$k}] }

# a MIM (2 x 2 um capm) with its lower left capm corner at (x, y): m3 bottom plate 0.14 round it,
# out to the via2 column on the right; top contact (0.2 inside the capm) under m4, as the kit's
# generator draws them; a via2 on the plate at height yv
proc mim {name x y yv} {
    global XV
    R m3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+$XV+0.21}] [expr {$y+2.14}]
    R capm $x $y [expr {$x+2.0}] [expr {$y+2.0}]
    R mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+1.8}] [expr {$y+1.8}]
    R m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+1.805}] [expr {$y+1.805}]
    v2 [expr {$x+$XV}] $yv
}
# a top-plate descent: m4 strap from the MIM's contact at height ym to a via3 on the island at xu,
# the island (m3) to a via2 at height yv
proc top_down {x xu ym yv} {
    R m4 [expr {$x+1.7}] [expr {$ym-0.2}] [expr {$xu+0.23}] [expr {$ym+0.2}]
    v3 $xu $ym
    R m3 [expr {$xu-0.21}] [expr {min($ym,$yv)-0.23}] [expr {$xu+0.21}] [expr {max($ym,$yv)+0.23}]
    v2 $xu $yv
}
# a switch at (xs, ys) between a bottom-plate via2 at (xd, yd) (drain, left strip, via1 in its lower
# half) and a top-plate descent's via2 at (xu, yu) (source, right strip, upper half), both joined
# in m2; its bottom gate pad drops in m2 at xg to the gate line of bit k (at xg = xs straight down
# through a via1 under the pad, else along m1 from the pad out to a via1 at xg)
proc tsw {name xs ys xd yd xu yu xg k y0} {
    dev $name sky130_fd_pr__nfet_01v8_lvt $xs $ys w 1 l 0.15 nf 1 guard 0
    # drain
    R via1 [expr {$xs-0.35}] [expr {$ys-0.44}] [expr {$xs-0.09}] [expr {$ys-0.18}]
    R m1 [expr {$xs-0.35}] [expr {$ys-0.50}] [expr {$xs-0.09}] [expr {$ys-0.12}]
    R m2 [expr {$xd-0.2}] [expr {$ys-0.50}] [expr {$xs-0.02}] [expr {$ys-0.12}]
    R m2 [expr {$xd-0.2}] [expr {min($ys-0.5,$yd-0.2)}] [expr {$xd+0.2}] [expr {max($ys-0.12,$yd+0.2)}]
    # source
    R via1 [expr {$xs+0.09}] [expr {$ys+0.18}] [expr {$xs+0.35}] [expr {$ys+0.44}]
    R m1 [expr {$xs+0.09}] [expr {$ys+0.12}] [expr {$xs+0.35}] [expr {$ys+0.50}]
    R m2 [expr {$xs+0.02}] [expr {$ys+0.12}] [expr {$xu+0.2}] [expr {$ys+0.50}]
    R m2 [expr {$xu-0.2}] [expr {min($ys+0.12,$yu-0.2)}] [expr {$xu+0.2}] [expr {max($ys+0.5,$yu+0.2)}]
    # the top gate pad is not used: its m1 grown to the minimum area
    R m1 [expr {$xs-0.145}] [expr {$ys+0.66}] [expr {$xs+0.145}] [expr {$ys+0.98}]
    # gate: bottom pad to a via1, m2 down to the bit's line
    if {$xg == $xs} {
        R m1 [expr {$xs-0.145}] [expr {$ys-1.12}] [expr {$xs+0.145}] [expr {$ys-0.66}]
        set yv [expr {$ys-0.93}]
    } else {
        R m1 [expr {$xs-0.145}] [expr {$ys-0.89}] [expr {$xg+0.19}] [expr {$ys-0.66}]
        set yv [expr {$ys-0.775}]
    }
    v1 $xg $yv
    set yl [expr {$y0 + [yg $k]}]
    R m2 [expr {$xg-0.15}] [expr {$yl-0.2}] [expr {$xg+0.15}] [expr {$yv+0.19}]
    v1 $xg $yl
}

# one half unit in the tile from X (row origin y0): MIM A's top plate under the row's line,
# switches on bit k
proc slice {tag X y0 k} {
    global YA YB YC XV XU XS XGA YSA YSB YT
    mim X${tag}CA $X [expr {$y0+$YA}] [expr {$y0+$YA+0.4}]
    mim X${tag}CB $X [expr {$y0+$YB}] [expr {$y0+$YB+0.5}]
    mim X${tag}CC $X [expr {$y0+$YC}] [expr {$y0+$YC+0.4}]
    set xd [expr {$X+$XV}]; set xu [expr {$X+$XU}]
    top_down $X $xu [expr {$y0+$YB+1.0}] [expr {$y0+$YB+1.7}]
    top_down $X $xu [expr {$y0+$YC+1.0}] [expr {$y0+$YC+1.75}]
    tsw M${tag}A [expr {$X+$XS}] [expr {$y0+$YSA}] $xd [expr {$y0+$YA+0.4}] \
        $xu [expr {$y0+$YB+1.7}] [expr {$X+$XGA}] $k $y0
    tsw M${tag}B [expr {$X+$XS}] [expr {$y0+$YSB}] $xd [expr {$y0+$YB+0.5}] \
        $xu [expr {$y0+$YC+1.75}] [expr {$X+$XS}] $k $y0
    # MIM C's bottom plate to the vss rail
    R m2 [expr {$xd-0.2}] [expr {$y0+$YT}] [expr {$xd+0.2}] [expr {$y0+$YC+0.6}]
    v1 $xd [expr {$y0+$YT}]
}

# a substrate tap strip (p+ tap, li, mcon) from x1 to x2 under an m1 rail at y that stops at xm
# (the strip's li meets the guard ring's)
proc tapstrip {x1 x2 xm y} {
    R psd $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    R li $x1 [expr {$y-0.165}] $x2 [expr {$y+0.165}]
    for {set x [expr {$x1+0.3}]} {$x < $xm-0.3} {set x [expr {$x+0.5}]} {
        R psc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    R m1 $x1 [expr {$y-0.2}] $xm [expr {$y+0.2}]
}

# ---- rows: line p in rows 0, 3, 4, 7, line n in rows 1, 2, 5, 6 (P N N P P N N P); a place is
# the two tiles of one column in rows 2q and 2q + 1 (one P, one N), so the places form a 4 x 16 grid.
# Bit of each place (q, c) for q = 0, 1 where q + c is odd; bit 5 where it is even; the lower half
# mirrors the upper (place (3 - q, 15 - c)); "-" is the empty place ----
set LINES {p n n p p n n p}
set UPPER {
    {- 4 - 3 - 4 - 2 - 4 - 3 - 4 - 3}
    {3 - 4 - 1 - 4 - 0 - 4 - 2 - 4 -}
}
proc bit_at {q c} {
    global UPPER
    if {($q + $c) % 2 == 0} { return 5 }
    if {$q < 2} { return [lindex $UPPER $q $c] }
    if {$q == 2 && $c == 7} { return - }
    return [lindex $UPPER [expr {3-$q}] [expr {15-$c}]]
}

set nunit {0 0 0 0 0 0}
for {set q 0} {$q < 4} {incr q} {
    for {set c 0} {$c < $NCOL} {incr c} {
        set k [bit_at $q $c]
        if {$k eq "-"} continue
        set i [lindex $nunit $k]
        lset nunit $k [expr {$i+1}]
        foreach r [list [expr {2*$q}] [expr {2*$q+1}]] {
            set line [lindex $LINES $r]
            slice B${k}U${i}[string toupper $line] [expr {$c*$SW}] [expr {-$RP*$r}] $k
        }
    }
}
puts "UNITS $nunit"
set XR [expr {$XA+3.0}]       ;# the guard ring's right side
for {set r 0} {$r < $NROW} {incr r} {
    set y0 [expr {-$RP*$r}]
    # the row's line (to the p strap on the right or the n strap on the left), tap rail, gate lines
    if {[lindex $LINES $r] eq "p"} {
        R m4 0.0 [expr {$y0+$YL-0.3}] [expr {$XA+1.3}] [expr {$y0+$YL+0.3}]
    } else {
        R m4 -0.9 [expr {$y0+$YL-0.3}] $XA [expr {$y0+$YL+0.3}]
    }
    tapstrip -0.5 $XR [expr {$XR-0.7}] [expr {$y0+$YT}]
    for {set k 0} {$k < 6} {incr k} {
        set yl [expr {$y0 + [yg $k]}]
        R m1 [expr {[bus_x $k]-0.19}] [expr {$yl-0.1}] $XA [expr {$yl+0.1}]
        v1 [bus_x $k] $yl
    }
}
set YBOT [expr {-$RP*($NROW-1)}]

# straps: line p (m4) on the right, rows 0..7; line n (m4) on the left, rows 1..6
R m4 [expr {$XA+0.7}] [expr {$YBOT+$YL-0.3}] [expr {$XA+1.3}] [expr {$YL+0.3}]
R m4 -0.9 [expr {-$RP*6+$YL-0.3}] -0.3 [expr {-$RP+$YL+0.3}]

# ---- drivers: bit k's two inverters beside row k (t_k -> inverted -> g_k on bus k), centred 4.5 um
# above the row's origin, clear of its gate lines ----
set XI1 -11.0; set XI2 -7.5; set YI 4.5
for {set k 0} {$k < 6} {incr k} {
    set yi [expr {-$RP*$k + $YI}]
    inverter ${k}1 $XI1 $yi
    inverter ${k}2 $XI2 $yi
    R m1 [expr {$XI1+0.52}] [expr {$yi-0.55}] [expr {$XI2-1.4}] [expr {$yi-0.3}]
    R m1 [expr {$XI2+0.52}] [expr {$yi-0.55}] [expr {[bus_x $k]+0.19}] [expr {$yi-0.3}]
    v1 [bus_x $k] [expr {$yi-0.425}]
    # bus k from row 0's line k (or the driver, if higher) down through every row's line k
    R m2 [expr {[bus_x $k]-0.15}] [expr {$YBOT+[yg $k]-0.2}] [expr {[bus_x $k]+0.15}] [expr {max($yi-0.425,[yg $k])+0.2}]
    # rails: vdd (joined by the m2 strap on the left), vss out to the guard ring
    R m1 -13.5 [expr {$yi+2.5}] -6.7 [expr {$yi+2.8}]
    v1 -13.3 [expr {$yi+2.65}]
    R m1 -15.0 [expr {$yi-3.5}] -6.7 [expr {$yi-3.2}]
    # input: a stub on the left for the port label
    R m1 [expr {$XI1-1.4}] [expr {$yi-0.55}] [expr {$XI1-1.0}] [expr {$yi-0.3}]
}
R m2 -13.49 [expr {-$RP*5+$YI+2.46}] -13.11 [expr {$YI+2.84}]

# ---- substrate guard ring (vss) round the cell ----
pguard -15.0 [expr {$YBOT+$YT-1.5}] $XR [expr {$YA+2.0+1.5}]

# ---- ports, labelled on metal in the top cell, in the schematic's order ----
pin p m4 [expr {$XA+1.0}] $YL 1
pin n m4 -0.6 [expr {-$RP+$YL}] 2
for {set k 0} {$k < 6} {incr k} {
    pin t$k m1 [expr {$XI1-1.2}] [expr {-$RP*$k+$YI-0.425}] [expr {$k+3}]
}
pin vdd m1 -10.0 [expr {$YI+2.65}] 9
pin vss m1 -15.0 -20.0 10

finish ttd_trim
