# JALIR layout procedures shared by every block's script

# Every MOS is drawn with its guard ring, gate contacts on top and the ring's
# metal on its bottom side. Placed at (x, 0), its fixed box runs from y = 0 to
# its height and the source and drain stripes start at y = 0.475. The offsets
# below are those of the kit's generator. Rings of neighbours are kept 0.5 um
# apart, because merged rings of unequal height put tap contacts too close.

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# flavour "_lvt" draws the low-threshold device, whose geometry is the same
proc mos {name type w l nf x {flavour ""}} {
    global device
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8${flavour} $name \
        w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100 full_metal 1
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2 + 0.57}]
    set device($name) [list [expr {$x + $half}] $pitch $nf $w $l $type]
    return [expr {$x + 2 * $half + 0.5}]
}

# middle of the gap on a device's left
proc left_of {name} {
    lassign $::device($name) center pitch nf
    return [expr {$center - $nf * $pitch / 2 - 0.57 - 0.25}]
}

proc stripe {name i} {
    lassign $::device($name) center pitch nf
    return [expr {$center + ($i - $nf / 2.0) * $pitch}]
}

proc finger {name j} {
    lassign $::device($name) center pitch nf
    return [expr {$center + ($j + 0.5 - $nf / 2.0) * $pitch}]
}

proc gate_bottom {name} {
    lassign $::device($name) center pitch nf w l type
    return [expr {$type eq "nfet" ? $w + 0.635 : $w + 0.68}]
}

# wires and vias
proc hwire {layer y x1 x2 {width 0.26}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal 1 track up to metal 3 (or metal 4)
proc stack {x y {top metal3}} {
    set pad 0.25
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    via1 $x $y
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$top eq "metal4"} {
        rect metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

proc m3_to_m4 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# source or drain stripe down to a channel track on metal 1
proc drain {name i track} {
    set x [stripe $name $i]
    set y [track $track]
    rect metal1 [expr {$x - 0.13}] 0.465 [expr {$x + 0.13}] 0.905
    via1 $x 0.685
    vwire metal2 $x [expr {$y - 0.16}] 0.845
    via1 $x $y
    reach $track $x
}

# source and drain stripes of neighbours joined on metal 1 across their rings
proc link {x1 x2} {
    rect metal1 [expr {$x1 - 0.13}] 0.465 [expr {$x2 + 0.13}] 0.905
}

# source stripe to the ring's rail
proc strap {name i} {
    set x [stripe $name $i]
    rect metal1 [expr {$x - 0.115}] -0.13 [expr {$x + 0.115}] 0.6
}

# gate contacts joined, then up to a channel track on metal 1
proc gate {name track} {
    lassign $::device($name) center pitch nf w l
    set bottom [gate_bottom $name]
    set half [expr {max($l / 2 - 0.02, 0.145)}]
    rect metal1 [expr {[finger $name 0] - $half}] $bottom \
        [expr {[finger $name [expr {$nf - 1}]] + $half}] [expr {$bottom + 0.23}]
    gate_riser $center $bottom $track
}

# from a gate contact at (x, bottom) on metal 2 down to a channel track
proc gate_riser {x bottom track} {
    rect metal1 [expr {$x - 0.215}] $bottom [expr {$x + 0.215}] [expr {$bottom + 0.26}]
    via1 $x [expr {$bottom + 0.13}]
    set y [track $track]
    vwire metal2 $x [expr {$bottom - 0.03}] [expr {$y + 0.16}]
    via1 $x $y
    reach $track $x
}

# a dummy with every terminal on its ring's rail
proc dummy {name} {
    strap $name 0
    strap $name 1
    set x [stripe $name 1]
    set bottom [gate_bottom $name]
    rect metal1 [expr {$x - 0.245}] 1.3 [expr {$x + 0.115}] [expr {$bottom + 0.23}]
}

# Channel tracks are metal 1 lines, drawn at the end from the span that their
# pins and crossings reach. Channel a lies under the row, b over it.
proc track {name} {
    lassign [split $name :] channel index
    if {$channel eq "a"} {
        return [expr {-0.75 - 0.56 * $index}]
    }
    return [expr {$::row_top + 0.9 + 0.56 * $index}]
}

proc reach {track x} {
    global span
    if {[info exists span($track)]} {
        lassign $span($track) low high
        set span($track) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($track) [list $x $x]
    }
}

# metal 3 crossing from a track to other tracks or up to a plate
proc cross {x tracks {top ""}} {
    set ys {}
    foreach track $tracks {
        stack $x [track $track]
        reach $track $x
        lappend ys [track $track]
    }
    if {$top ne ""} {
        lappend ys $top
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.44
}

# every channel track as a metal 1 line over the span its pins reach
proc draw_tracks {} {
    global span
    foreach name [array names span] {
        lassign $span($name) low high
        hwire metal1 [track $name] [expr {$low - 0.3}] [expr {$high + 0.3}]
    }
}

# a supply port's label on the rings' rail, 0.5 um east of x
proc label_rail {name x} {
    box [um [expr {$x + 0.5}]] [um -0.13] [um [expr {$x + 1.0}]] [um 0.13]
    label $name c metal1
}

# a port's label on metal 1 at the west end of its track
proc label_track {name track} {
    global span
    lassign $span($track) low
    set y [track $track]
    box [um [expr {$low - 0.3}]] [um [expr {$y - 0.13}]] [um [expr {$low + 0.2}]] [um [expr {$y + 0.13}]]
    label $name c metal1
}

# MIM capacitor placed with its corner at (x, plate_bottom)
proc mim {name side x} {
    box [um $x] [um $::plate_bottom] [um $x] [um $::plate_bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side wmin 1.0 lmin 1.0
    set center [expr {$x + $side / 2 + 0.93}]
    global plate
    set plate($name) [list $center [expr {$::plate_bottom + $side / 2 + 0.2}] $side]
    return [expr {$x + $side + 1.86}]
}

# a top plate's metal 4 led south to a via onto metal 3
proc top_plate {name x} {
    global plate
    lassign $plate($name) center middle side
    set y [expr {$::plate_bottom - 2.0}]
    vwire metal4 $x $y $middle 0.44
    m3_to_m4 $x $y
    return $y
}

# Ports in the schematic's order: a supply on the rings' rail east of its x
# in rails, every other port at the west end of its track in channel a or b.
proc label_ports {ports rails} {
    global a b
    set index 1
    foreach name $ports {
        if {[dict exists $rails $name]} {
            label_rail $name [dict get $rails $name]
        } else {
            label_track $name [expr {[info exists a($name)] ? $a($name) : $b($name)}]
        }
        port make $index
        incr index
    }
}
