# JALIR column buffer from the kit's device generators

source [file join [file dirname [info script]] jalir_draw.tcl]

drc off
load jalir_column_buffer

# Native nfet with its ring on VSSA. The 3.3 V generator draws a wider ring
# than the 1.8 V one, with the stripes from y = 0.655 and the gate contact
# at w + 0.815.
proc native {name w l x} {
    global device
    box [um $x] [um 0] [um $x] [um 0]
    magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt $name \
        w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100 full_metal 1
    set pitch [expr {$l + 0.29}]
    set half [expr {$pitch / 2 + 0.67}]
    set device($name) [list [expr {$x + $half}] $pitch 1 $w $l native]
    return [expr {$x + 2 * $half + 0.5}]
}

proc native_gate {name track} {
    lassign $::device($name) center pitch nf w
    gate_riser $center [expr {$w + 0.815}] $track
}

# a ring's rail down to a channel a track on metal 2
proc rail_to_track {x track} {
    via1 $x 0
    vwire metal2 $x [expr {[track $track] - 0.16}] 0.16
    via1 $x [track $track]
    reach $track $x
}

# A link between two neighbours' stripes risen on metal 3 to a channel b
# track, from the gap at x between their rings.
proc link_to_track {x track} {
    stack $x 0.685
    cross $x [list $track] 0.685
}

# A logic device or switch at x. Each stripe's net is a channel a track,
# "rail" for the ring's rail, or "" where a link joins it, and there is one
# finger fewer than stripes.
proc small {type name w x stripes gate_track {flavour ""} {l 0.15}} {
    set end [mos $name $type $w $l [expr {[llength $stripes] - 1}] $x $flavour]
    set i 0
    foreach net $stripes {
        if {$net eq "rail"} {
            strap $name $i
        } elseif {$net ne ""} {
            drain $name $i $net
        }
        incr i
    }
    gate $name $gate_track
    return $end
}

# channel a: sources and drains
# HOLD and HOLDR lie away from the logic outputs, with the static sinkb
# between them. Side by side they coupled 1.3 fF.
array set a {
    COL a:0:COL sf2_source a:1:sf2_source vbn_pass a:1:VBN sf2_gate a:2:sf2_gate
    HOLD a:3:HOLD sinkb a:4:sinkb HOLDR a:5:HOLDR VDDA a:6:VDDA selb a:7:selb
    read_reset a:8:read_reset read_resetb a:9:read_resetb
}
# channel b: gates
array set b {
    sink_gate b:0:sink_gate sf2_gate b:0:sf2_gate VBN b:1:VBN SINK b:2:SINK
    sinkb b:3:sinkb SEL b:4:SEL RDR b:5:RDR read_resetb b:6:read_resetb
    read_reset b:7:read_reset selb b:8:selb
}

# The twelve sink units sit in one orientation, each between two ringed
# neighbours, with a dummy at each row end. The switches and local logic
# follow on the right: nfets on the VSSA rail, SF2 in its thick-oxide ring
# 2 um from the thin devices on either side, then the pfets on VDDA. The lvt
# select nfet keeps 1 um more from the standard nfets, while the lvt pfet
# abuts the others, because a gap under 1.27 um between two n-wells fails.
set x [mos xsinkdummy1 nfet 3 4 1 0]
foreach stack {1 2 3 4} {
    foreach unit {a b c} {
        set x [mos xsink$stack$unit nfet 3 4 1 $x]
    }
}
set x [mos xsinkdummy2 nfet 3 4 1 $x]

set row_top 5.4

# sink enable: park, pass and the SINK inverter
set x [small nfet xsinkpark 0.42 $x [list rail {}] $b(sinkb)]
set x [small nfet xsinkpass 2 $x [list {} $a(vbn_pass)] $b(SINK)]
set x [small nfet xsinkinvn 0.42 $x [list $a(sinkb) rail] $b(SINK) "" 0.5]

# SEL inverter, reset-read gate (RDR nand SEL, then its inverter)
set x [small nfet xselinvn 0.42 $x [list $a(selb) rail] $b(SEL) "" 0.5]
set x [small nfet xreadinvn 0.42 $x [list $a(read_reset) rail] $b(read_resetb) "" 0.5]
set x [small nfet xreadnandn1 0.42 $x [list $a(read_resetb) {}] $b(RDR) "" 0.5]
set x [small nfet xreadnandn2 0.42 $x [list {} rail] $b(SEL) "" 0.5]

# two-way switch at SF2's gate, nfet halves
set x [small nfet xholdn 1.26 $x [list $a(HOLD) $a(sf2_gate)] $b(read_resetb)]
set x [small nfet xholdrn 1.26 $x [list $a(HOLDR) $a(sf2_gate)] $b(read_reset)]

# select switch, nfet half
set x [small nfet xseln 4 [expr {$x + 1.0}] [list $a(COL) $a(sf2_source)] $b(SEL) _lvt]
set nfet_end $x

# SF2
set sf2_start [expr {$nfet_end - 0.5 + 2.0}]
set sf2_end [native xsf2 4 0.9 $sf2_start]
drain xsf2 0 $a(sf2_source)
drain xsf2 1 $a(VDDA)
native_gate xsf2 $b(sf2_gate)

# pfets: select switch, the two-way switch, the nand and the inverters
set pfet_start [expr {$sf2_end - 0.5 + 2.0}]
set x [small pfet xselp 4 $pfet_start [list $a(COL) $a(sf2_source) $a(COL)] $b(selb) _lvt 0.35]
set x [small pfet xholdrp 2.52 $x [list $a(HOLDR) $a(sf2_gate)] $b(read_resetb)]
set x [small pfet xholdp 2.52 $x [list $a(HOLD) $a(sf2_gate)] $b(read_reset)]
set x [small pfet xreadnandp2 0.84 $x [list rail $a(read_resetb)] $b(SEL) "" 0.5]
set x [small pfet xreadnandp1 0.84 $x [list $a(read_resetb) rail] $b(RDR) "" 0.5]
set x [small pfet xreadinvp 0.84 $x [list $a(read_reset) rail] $b(read_resetb) "" 0.5]
set x [small pfet xselinvp 0.84 $x [list $a(selb) rail] $b(SEL) "" 0.5]
set row_end [small pfet xsinkinvp 0.84 $x [list $a(sinkb) rail] $b(SINK) "" 0.5]

# rails: VSSA under the nfets and SF2 from the crossings left of the row,
# VDDA under the pfets
set vssa_x -1.6
set vbn_x -0.6
hwire metal1 0 [expr {$vssa_x - 0.3}] [expr {$sf2_end - 0.5}]
hwire metal1 0 [expr {$pfet_start - 0.5}] [expr {$row_end - 0.5}]
rail_to_track [expr {$pfet_start - 0.25}] $a(VDDA)

# sink stacks: COL | a | b | c | VSSA, linked across the rings on metal 1
foreach stack {1 2 3 4} {
    drain xsink${stack}a 0 $a(COL)
    link [stripe xsink${stack}a 1] [stripe xsink${stack}b 0]
    link [stripe xsink${stack}b 1] [stripe xsink${stack}c 0]
    strap xsink${stack}c 1
    foreach unit {a b c} {
        gate xsink$stack$unit $b(sink_gate)
    }
}

# sink dummies, every terminal on VSSA
foreach name {xsinkdummy1 xsinkdummy2} {
    dummy $name
}

# links: the sink's gate line between park and pass, the nand's middle node
link [stripe xsinkpark 1] [stripe xsinkpass 0]
link_to_track [left_of xsinkpass] $b(sink_gate)
link [stripe xreadnandn1 1] [stripe xreadnandn2 0]

# drains up to the gates they drive
cross [left_of xsinkinvn] [list $a(vbn_pass) $b(VBN)]
cross [left_of xselinvn] [list $a(sinkb) $b(sinkb)]
cross [left_of xreadinvn] [list $a(selb) $b(selb)]
cross [left_of xreadnandn1] [list $a(read_reset) $b(read_reset)]
cross [left_of xholdn] [list $a(read_resetb) $b(read_resetb)]
cross [expr {$sf2_start - 1.0}] [list $a(sf2_gate) $b(sf2_gate)]

# VBN decoupling over a VSSA plate on metal 2, its bottom plate on VSSA
# through a metal 3 strip south of it
set plate_bottom [expr {[track $b(selb)] + 4.0}]
set side 22.2
set plate_start [expr {$vssa_x - 1.0}]
set plates_end [mim xdecouple $side $plate_start]
set strip_low [expr {$plate_bottom - 1.2}]
rect metal2 [expr {$plate_start - 0.5}] [expr {$strip_low - 0.2}] [expr {$plates_end + 0.5}] [expr {$plate_bottom + $side + 0.9}]
rect metal3 [expr {$vssa_x - 0.22}] $strip_low [expr {$plates_end - 1.0}] $plate_bottom
for {set x [expr {$vssa_x + 0.5}]} {$x < $plates_end - 1.5} {set x [expr {$x + 1.0}]} {
    set y [expr {$strip_low + 0.5}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
stack $vssa_x 0
vwire metal3 $vssa_x 0 $strip_low 0.44

# VBN up to the top plate, left of the row
cross $vbn_x [list $b(VBN)] [top_plate xdecouple $vbn_x]

# tracks
draw_tracks

# port labels, in the schematic's order
label_ports {VDDA VSSA HOLD HOLDR COL VBN SEL RDR SINK} [dict create VSSA 0 VDDA $pfet_start]

file mkdir build/layout
gds write build/layout/jalir_column_buffer.gds
quit -noprompt
