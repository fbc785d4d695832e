# common.tcl: small drawing helpers shared by the layout scripts (Magic, sky130A tech).
# Coordinates are in microns; devices come from the kit's generators (sky130::*_draw through
# magic::gencell_makecell), placed with their origin (the device centre) at the given point.

snap internal
tech unlock *

# paint one rectangle of a layer
proc R {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a generated device cell (one per parameter set), placed as instance `name` at (x, y), turned by
# rot degrees
proc place {name type x y rot args} {
    global TOP
    set c [magic::gencell_makecell sky130::$type {*}$args]
    load $TOP
    box ${x}um ${y}um ${x}um ${y}um
    if {$rot == 0} { getcell $c child 0 0 } else { getcell $c child 0 0 $rot }
    identify $name
    return $c
}
proc dev {name type x y args} { place $name $type $x $y 0 {*}$args }
# turned by 90 degrees (a resistor lying along x)
proc dev90 {name type x y args} { place $name $type $x $y 90 {*}$args }

# a via cut on layer `cut`, centred at (x, y), cut area w x h, with the metals below and above
# enclosing it by elo and ehi
proc via {cut lo hi elo ehi x y w h} {
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    R $lo [expr {$x1-$elo}] [expr {$y1-$elo}] [expr {$x2+$elo}] [expr {$y2+$elo}]
    R $hi [expr {$x1-$ehi}] [expr {$y1-$ehi}] [expr {$x2+$ehi}] [expr {$y2+$ehi}]
    R $cut $x1 $y1 $x2 $y2
}
# via1 (m1 to m2, cut >= 0.26), via2 (m2 to m3, >= 0.28), via3 (m3 to m4, >= 0.32)
proc v1 {x y {w 0.26} {h 0.26}} { via via1 m1 m2 0.06 0.06 $x $y $w $h }
proc v2 {x y {w 0.28} {h 0.28}} { via via2 m2 m3 0.06 0.07 $x $y $w $h }
proc v3 {x y {w 0.32} {h 0.32}} { via via3 m3 m4 0.07 0.07 $x $y $w $h }

# mcon (li to m1) centred at (x, y), cut area w x h (>= 0.17)
proc vli {x y {w 0.17} {h 0.17}} {
    set x1 [expr {$x - $w/2.0}]; set x2 [expr {$x + $w/2.0}]
    set y1 [expr {$y - $h/2.0}]; set y2 [expr {$y + $h/2.0}]
    R li $x1 $y1 $x2 $y2
    R m1 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
    R mcon $x1 $y1 $x2 $y2
}

# the kit's substrate guard ring (p+ tap, li, mcon, m1 all round) on the box (x1 y1 x2 y2),
# measured to the contacts' centre lines
proc pguard {x1 y1 x2 y2} {
    set p [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
        sub_type psub guard_sub_type psub full_metal 1 viagb 90 viagt 90 viagl 90 viagr 90]]
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring [expr {$x2-$x1}] [expr {$y2-$y1}] $p
    # the kit's proc also fills the ring with its substrate type (pwell), which would overlap the
    # drivers' n-wells: the cell sits on the bare p substrate, so take it away again
    box [expr {$x1-1}]um [expr {$y1-1}]um [expr {$x2+1}]um [expr {$y2+1}]um
    erase pwell
}

# a port: label on metal at (x, y) in the top cell, made a port in the given order
proc pin {name layer x y idx} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $idx
}

# run Magic's full DRC on the top cell and print the count
proc drccount {} {
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC $n"
    puts [drc listall why]
}

# write the top cell flattened as build/layout/NAME.gds (and NAME.mag). Magic's hierarchical GDS
# output loses the poly resistors' RPM implant where two resistor cells' bloated RPM areas meet
# (it then extracts as a generic poly resistor); a flat cell writes it whole.
proc writeflat {name} {
    global TOP
    load $TOP
    flatten $name
    load $name
    cif ostyle gdsii   ;# a DRC run leaves its own CIF style behind
    gds write $name.gds
    save $name
}

# a minimum inverter (pfet 0.84 / nfet 0.42, as the schematics' drivers) centred on (xi, yi):
# input on m1 to the left at yi-0.55..-0.3, output on m1 to the right at the same height, pmos
# source up to a vdd rail at yi+2.5..2.8, nmos source down to a vss rail at yi-3.5..-3.2 (the
# rails are drawn by the caller).
proc inverter {n xi yi} {
    # generated with the gate contact on the facing sides only (pmos bottom, nmos top), so each
    # device is offset from its origin: pmos strips y +0.76..+1.6, pad +0.325..+0.555, n-tap ring
    # top +1.99..+2.16; nmos strips -2.165..-1.745, pad -1.585..-1.355 (relative to yi)
    dev MP$n sky130_fd_pr__pfet_01v8 $xi [expr {$yi+1.0}] w 0.84 l 0.15 nf 1 guard 1 topc 0 botc 1
    dev MN$n sky130_fd_pr__nfet_01v8 $xi [expr {$yi-1.8}] w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    # gate: pmos pad to nmos pad; input leaves to the left
    R m1 [expr {$xi-0.145}] [expr {$yi-1.585}] [expr {$xi+0.145}] [expr {$yi+0.555}]
    R m1 [expr {$xi-1.4}] [expr {$yi-0.55}] [expr {$xi+0.145}] [expr {$yi-0.3}]
    # drains (right strips) joined on the right; output leaves to the right
    R m1 [expr {$xi+0.29}] [expr {$yi-2.165}] [expr {$xi+0.52}] [expr {$yi+1.6}]
    # pmos source up to the vdd rail; the n-tap ring joins it through an mcon on its bare li corner
    R m1 [expr {$xi-0.335}] [expr {$yi+1.0}] [expr {$xi-0.105}] [expr {$yi+2.5}]
    R mcon [expr {$xi-0.685}] [expr {$yi+1.99}] [expr {$xi-0.515}] [expr {$yi+2.16}]
    R m1 [expr {$xi-0.745}] [expr {$yi+1.93}] [expr {$xi-0.105}] [expr {$yi+2.22}]
    # nmos source down to the vss rail
    R m1 [expr {$xi-0.335}] [expr {$yi-3.2}] [expr {$xi-0.105}] [expr {$yi-2.0}]
}

# an inverter with a weak pull-down (pfet 0.84 / 0.15 as above, nfet 0.42 / ln), the make-before-
# break drivers' (spice/ttd_hbridge.spice): same pins, rails and pmos as `inverter`. The long nmos's
# strips sit at +-(ln/2 + 0.03 .. 0.26) and its gate pad spans +-(ln/2 - 0.02), so the drains join
# on a bar further right (ln/2 + 0.40 .. 0.63), clear of the pad, reached at the strips' heights;
# the output leaves to the right at yi-0.55..-0.3 as before (a caller's stub from xi+0.52 meets it).
proc inverter_slow {n xi yi ln} {
    dev MP$n sky130_fd_pr__pfet_01v8 $xi [expr {$yi+1.0}] w 0.84 l 0.15 nf 1 guard 1 topc 0 botc 1
    dev MN$n sky130_fd_pr__nfet_01v8 $xi [expr {$yi-1.8}] w 0.42 l $ln nf 1 guard 0 topc 1 botc 0
    set h [expr {$ln/2.0}]
    # gate: pmos pad to nmos pad; input leaves to the left
    R m1 [expr {$xi-0.145}] [expr {$yi-1.585}] [expr {$xi+0.145}] [expr {$yi+0.555}]
    R m1 [expr {$xi-1.4}] [expr {$yi-0.55}] [expr {$xi+0.145}] [expr {$yi-0.3}]
    # drains: nmos strip out to the right, up the bar, back in to the pmos strip
    R m1 [expr {$xi+$h+0.03}] [expr {$yi-2.165}] [expr {$xi+$h+0.63}] [expr {$yi-1.745}]
    R m1 [expr {$xi+$h+0.40}] [expr {$yi-2.165}] [expr {$xi+$h+0.63}] [expr {$yi+1.0}]
    R m1 [expr {$xi+0.105}] [expr {$yi+0.76}] [expr {$xi+$h+0.63}] [expr {$yi+1.0}]
    # pmos source up to the vdd rail; the n-tap ring joins it through an mcon on its bare li corner
    R m1 [expr {$xi-0.335}] [expr {$yi+1.0}] [expr {$xi-0.105}] [expr {$yi+2.5}]
    R mcon [expr {$xi-0.685}] [expr {$yi+1.99}] [expr {$xi-0.515}] [expr {$yi+2.16}]
    R m1 [expr {$xi-0.745}] [expr {$yi+1.93}] [expr {$xi-0.105}] [expr {$yi+2.22}]
    # nmos source down to the vss rail
    R m1 [expr {$xi-$h-0.26}] [expr {$yi-3.2}] [expr {$xi-$h-0.03}] [expr {$yi-2.0}]
}

# the end of a cell's script: report its box, count Magic's full DRC (unless NODRC is set), and
# write build/layout/NAME.gds and NAME.mag (flat, above) with its hierarchical views beside them
proc finish {name} {
    global ROOT env
    select top cell
    puts "BBOX [box values]"
    if {[info exists env(NODRC)] == 0} { drccount }
    file mkdir $ROOT/build/layout
    cd $ROOT/build/layout
    writeall force
    writeflat $name
    quit -noprompt
}
