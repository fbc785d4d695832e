# bank.tcl: the drawing procs of the half capacitor banks (layout/ttd_capbank.tcl, the b end's bank
# with the coarse bit and the vernier; layout/ttd_coarsebank.tcl, the a end's with the coarse bit
# alone), sourced after layout/common.tcl. Each bank is a row of vertical slices, one a bit, left to
# right. In each slice (y in um):
#   y = +10 / +4.6    line n (m4, 0.6 um) / line p (m5), across the whole cell; top plates rise to
#                     them (line n 5.4 um above line p: less coupling between the two)
#   y =  0            the bit's four MIM units in one row: P N N P (coarse, f3, f2: two equal units a
#                     side, common centroid across the lines) or PA NA NB PB (f1, f0: line-side MIM
#                     A, vss-side MIM B of each series pair; the pairs share one centroid)
#   y = -4.3 .. -8.3  m3 lines, one a net (bottom plates and switch nodes); m2 drops join them
#   y = -12           the bit's switch (and for coarse, f3, f2 its two pull-downs)
#   y = -20.5         the bit's two inverters (code pin -> inverted -> gate)
# A substrate guard ring (vss) surrounds the cell (bank_frame).

set YEXIT -3.5                 ;# unit stubs leave the MIM row here (m3 -> via2 -> m2)
set YL {-4.3 -5.3 -6.3 -7.3 -8.3}
set YD -12.0                   ;# switch row
set YI -20.5                   ;# inverter row
set YSS -15.65                 ;# vss rail of the switch row (m1)
set YP 4.6                     ;# line p (m5)
set YN 10.0                    ;# line n (m4)

# one MIM unit at (u, 0), side wm; returns the x of its top-plate and bottom-plate stubs
proc mim {name u wm} {
    dev $name sky130_fd_pr__cap_mim_m3_1 $u 0 w $wm l $wm
    return [list [expr {$u - 0.73}] [expr {$u + $wm/2.0 - 0.3}]]
}
# top plate up to line p (via4 onto m5) or line n (m4)
proc top_up {xt line} {
    global YP YN
    if {$line eq "p"} {
        R m4 [expr {$xt-0.2}] 0 [expr {$xt+0.2}] $YP
        R m4 [expr {$xt-0.8}] [expr {$YP-0.8}] [expr {$xt+0.8}] [expr {$YP+0.8}]
        R via4 [expr {$xt-0.59}] [expr {$YP-0.59}] [expr {$xt+0.59}] [expr {$YP+0.59}]
    } else {
        R m4 [expr {$xt-0.2}] 0 [expr {$xt+0.2}] [expr {$YN+0.3}]
    }
}
# top plate down: m4 past the bottom plate, via3, m3 to the exit, via2, m2 to its line
proc top_down {xt wm yline} {
    global YEXIT
    set yv [expr {-$wm/2.0 - 1.65}]   ;# via3's m3 landing 1.38 um below the capm (capm.11)
    R m4 [expr {$xt-0.4}] [expr {$yv-0.3}] [expr {$xt+0.4}] 0
    v3 $xt $yv 0.4 0.4
    R m3 [expr {$xt-0.21}] [expr {$YEXIT-0.21}] [expr {$xt+0.21}] $yv
    drop $xt $YEXIT $yline
}
# bottom plate: m3 from the plate's lower edge to the exit, via2, m2 to its line
proc bot_down {xb wm yline} {
    global YEXIT
    R m3 [expr {$xb-0.21}] [expr {$YEXIT-0.21}] [expr {$xb+0.21}] [expr {-$wm/2.0}]
    drop $xb $YEXIT $yline
}
# m2 drop between y1 and a line at yline (via2 at both ends where they are on m3)
proc drop {x y1 yline} {
    v2 $x $y1
    v2 $x $yline
    R m2 [expr {$x-0.2}] [expr {min($y1,$yline)-0.2}] [expr {$x+0.2}] [expr {max($y1,$yline)+0.2}]
}
# an m3 line at y from x1 to x2
proc line {y x1 x2} {
    R m3 [expr {min($x1,$x2)-0.21}] [expr {$y-0.21}] [expr {max($x1,$x2)+0.21}] [expr {$y+0.21}]
}

# a switch: nf fingers of w; even strips (drain) on an m2 bar in the lower half that leaves to
# the left and rises at xlo, odd strips (source) on an m2 bar in the upper half that rises at xup;
# gate strap: pad rows top and bottom joined by a bar on the left. Returns {xlo xup xg}
proc sw {name xc yc w nf yline_d yline_s} {
    dev $name sky130_fd_pr__nfet_01v8_lvt $xc $yc w $w l 0.15 nf $nf guard 0
    set x0 [expr {$xc - $nf*0.24}]
    set xn [expr {$xc + $nf*0.24}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k*0.48}]
        if {$k % 2 == 0} {
            set y1 [expr {$yc - $w/2.0 + 0.15}]; set y2 [expr {$yc - 0.15}]
        } else {
            set y1 [expr {$yc + 0.15}]; set y2 [expr {$yc + $w/2.0 - 0.15}]
        }
        R via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
        R m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    }
    set xlo [expr {$x0 - 1.04}]
    set xlast [expr {$x0 + 2*int($nf/2)*0.48}]
    R m2 [expr {$xlo-0.25}] [expr {$yc-$w/2.0+0.09}] [expr {$xlast+0.2}] [expr {$yc-0.09}]
    drop2 $xlo [expr {$yc-$w/2.0+0.09}] $yline_d
    # the source bar rises at strip 1 (one finger) or at the centre (an odd strip for nf = 2, 4)
    set xup [expr {($nf == 1) ? $x0 + 0.48 : $xc}]
    R m2 [expr {$x0+0.48-0.2}] [expr {$yc+0.09}] [expr {$x0 + (2*int(($nf-1)/2)+1)*0.48 + 0.2}] [expr {$yc+$w/2.0-0.09}]
    drop2 $xup [expr {$yc+$w/2.0-0.09}] $yline_s
    # gate strap
    set xpr [expr {$xc + ($nf-1)*0.24 + 0.145}]
    R m1 [expr {$x0-0.54}] [expr {$yc+$w/2.0+0.16}] $xpr [expr {$yc+$w/2.0+0.39}]
    R m1 [expr {$x0-0.54}] [expr {$yc-$w/2.0-0.39}] $xpr [expr {$yc-$w/2.0-0.16}]
    R m1 [expr {$x0-0.54}] [expr {$yc-$w/2.0-0.39}] [expr {$x0-0.31}] [expr {$yc+$w/2.0+0.39}]
    return [list $xlo $xup [expr {$x0-0.425}]]
}
# m2 from a device's bar (at y1) up to a line, via2 on the line
proc drop2 {x y1 yline} {
    v2 $x $yline
    R m2 [expr {$x-0.2}] $y1 [expr {$x+0.2}] [expr {$yline+0.2}]
}
# a pull-down (nfet 0.42, gate contact on top only): drain (left strip) via1 and m2 up to a line,
# source (right strip) down to the vss rail; placed so that its gate pad meets the switch's top
# strap at ytop (the strap's lower edge)
proc pulldown {name x ytop yline} {
    global YSS
    set o [expr {$ytop - 0.215}]
    dev $name sky130_fd_pr__nfet_01v8 $x $o w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    set xs [expr {$x - 0.22}]; set ys [expr {$o - 0.155}]
    R via1 [expr {$xs-0.13}] [expr {$ys-0.13}] [expr {$xs+0.13}] [expr {$ys+0.13}]
    R m1 [expr {$xs-0.13}] [expr {$ys-0.19}] [expr {$xs+0.13}] [expr {$ys+0.19}]
    drop2 $xs [expr {$ys-0.19}] $yline
    R m1 [expr {$x+0.105}] [expr {$YSS-0.15}] [expr {$x+0.335}] [expr {$o-0.2}]
    return $xs
}
# the bit's two inverters: pin -> inverted -> gate net, which rises in m2 at xg to the switch's
# bottom strap (lower edge ygb)
proc drivers {tag X0 pin xg ygb} {
    global YI
    set xi1 [expr {$X0 + 1.5}]; set xi2 [expr {$X0 + 5.0}]
    inverter ${tag}1 $xi1 $YI
    inverter ${tag}2 $xi2 $YI
    set yw [expr {$YI - 0.425}]
    R m1 [expr {$xi1+0.52}] [expr {$YI-0.55}] [expr {$xi2-1.4}] [expr {$YI-0.3}]
    R m1 [expr {$xi2+0.52}] [expr {$YI-0.55}] [expr {$xg+0.2}] [expr {$YI-0.3}]
    v1 $xg $yw
    set yv [expr {$ygb - 0.55}]
    R m2 [expr {$xg-0.2}] $yw [expr {$xg+0.2}] $yv
    v1 $xg $yv
    R m1 [expr {$xg-0.13}] $yv [expr {$xg+0.13}] [expr {$ygb+0.1}]
    return [list [expr {$xi1-1.2}] $yw]
}

set pins {}
# four MIM units of side wm in a row from X0 (pitch: 1.4 um between bottom plates, capm to a
# neighbour's m3 >= 1.34), instances named in names; returns the pitch and each unit's top-plate and
# bottom-plate stub x, as {pu t0 b0 t1 b1 t2 b2 t3 b3}
proc four_units {X0 wm names} {
    set pu [expr {$wm + 3.26}]
    set out [list $pu]
    for {set i 0} {$i < 4} {incr i} {
        lappend out {*}[mim [lindex $names $i] [expr {$X0 + $pu*($i+0.5)}] $wm]
    }
    return $out
}

# ---- differential bits: units P N N P, switch between the two bottom-plate nets ----
# args: tag, MIM side, switch finger width and fingers, slice origin, pin, instance names
proc dbit {tag wm wsw nf X0 pin names} {
    global YL YD pins
    lassign $names cp1 cp2 cn1 cn2 ms mdp mdn
    # P N N P
    lassign [four_units $X0 $wm [list $cp1 $cn1 $cn2 $cp2]] pu t0 b0 t1 b1 t2 b2 t3 b3
    top_up $t0 p; top_up $t1 n; top_up $t2 n; top_up $t3 p
    set ybn [lindex $YL 0]; set ybp [lindex $YL 1]
    bot_down $b0 $wm $ybp; bot_down $b3 $wm $ybp
    bot_down $b1 $wm $ybn; bot_down $b2 $wm $ybn
    # switch (drain bp on the even strips, source bn on the odd ones) and pull-downs
    set xs [expr {$X0 + 2*$pu}]
    lassign [sw $ms $xs $YD $wsw $nf $ybp $ybn] xlo xup xg
    set ytop [expr {$YD + $wsw/2.0 + 0.16}]
    set xpd1 [expr {$xs + $nf*0.24 + 1.3}]
    set xpd2 [expr {$xpd1 + 1.4}]
    set dp [pulldown $mdp $xpd1 $ytop $ybp]
    set dn [pulldown $mdn $xpd2 $ytop $ybn]
    # the switch's top strap runs on over the pull-downs' gate pads
    R m1 $xs $ytop [expr {$xpd2+0.145}] [expr {$ytop+0.23}]
    line $ybp [expr {min($b0,$xlo)}] [expr {max($b3,$dp)}]
    line $ybn [expr {min($b1,$xup)}] [expr {max($b2,$dn)}]
    lappend pins [list $pin {*}[drivers $tag $X0 $pin $xg [expr {$YD - $wsw/2.0 - 0.39}]]]
}

# ---- series bits: PA NA NB PB; line - A - switch - B - vss on each side ----
proc sbit {tag wm wsw X0 pin names} {
    global YL YD YSS pins
    lassign $names cpa cpb cna cnb mp mn
    lassign [four_units $X0 $wm [list $cpa $cna $cnb $cpb]] pu t0 b0 t1 b1 t2 b2 t3 b3
    lassign $YL yxp yxn yyp yyn yvss
    top_up $t0 p; top_up $t1 n
    bot_down $b0 $wm $yxp; bot_down $b1 $wm $yxn
    top_down $t2 $wm $yyn; bot_down $b2 $wm $yvss
    top_down $t3 $wm $yyp; bot_down $b3 $wm $yvss
    set xmp [expr {$X0 + 6.8}]; set xmn [expr {$X0 + 10.8}]
    lassign [sw $mp $xmp $YD $wsw 1 $yxp $yyp] plo pup xg
    lassign [sw $mn $xmn $YD $wsw 1 $yxn $yyn] nlo nup xgn
    # the two gates: bottom straps joined
    R m1 $xmp [expr {$YD-$wsw/2.0-0.39}] [expr {$xmn-0.5}] [expr {$YD-$wsw/2.0-0.16}]
    # vss line down to the switch row's vss rail
    set xv $b2
    v2 $xv $yvss
    R m2 [expr {$xv-0.25}] [expr {$YSS-0.19}] [expr {$xv+0.25}] [expr {$yvss+0.2}]
    v1 $xv $YSS
    line $yxp $b0 $plo
    line $yxn $b1 $nlo
    line $yyp $pup $t3
    line $yyn $nup $t2
    line $yvss [expr {min($b2,$xv)}] [expr {max($b3,$xv)}]
    lappend pins [list $pin {*}[drivers $tag $X0 $pin $xg [expr {$YD - $wsw/2.0 - 0.39}]]]
}

# the lines p and n across the slices (0 .. xend), the rails, the guard ring and the ports, in the
# schematic's order: p n, the code pins in the order given, vdd vss
proc bank_frame {xend codes} {
    global YP YN YI YSS pins
    R m5 -1.0 [expr {$YP-0.8}] [expr {$xend+0.5}] [expr {$YP+0.8}]
    R m4 -1.0 [expr {$YN-0.3}] [expr {$xend+0.5}] [expr {$YN+0.3}]
    R m1 -2.0 [expr {$YI+2.5}] [expr {$xend}] [expr {$YI+2.8}]
    R m1 -2.6 [expr {$YI-3.5}] [expr {$xend+2.6}] [expr {$YI-3.2}]
    R m1 -2.6 [expr {$YSS-0.15}] [expr {$xend+2.6}] [expr {$YSS+0.15}]

    # substrate guard ring (vss) round the cell
    pguard -2.6 -25.0 [expr {$xend+2.6}] 11.5
    # the ring's metal stops short of its corners: tie the inverters' vss rail to its bottom side
    R m1 [expr {$xend/2.0-0.5}] -25.0 [expr {$xend/2.0+0.5}] [expr {$YI-3.2}]

    pin p m5 0.0 $YP 1
    pin n m4 0.0 $YN 2
    set i 3
    foreach nm $codes {
        foreach pp $pins {
            if {[lindex $pp 0] eq $nm} {
                R m1 [expr {[lindex $pp 1]-0.2}] [expr {[lindex $pp 2]-0.125}] [expr {[lindex $pp 1]+0.3}] [expr {[lindex $pp 2]+0.125}]
                pin $nm m1 [lindex $pp 1] [lindex $pp 2] $i
            }
        }
        incr i
    }
    pin vdd m1 0.0 [expr {$YI+2.65}] $i
    pin vss m1 -2.6 0.0 [expr {$i+1}]
}
