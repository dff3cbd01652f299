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

# channel a: sources and drains
array set a {COL a:0:COL VDDA a:1:VDDA}
# channel b: gates
array set b {HOLD b:0:HOLD VBN b:1:VBN}

# The twelve sink units sit in one orientation, each between two ringed
# neighbours, with a dummy at each row end. SF2 ends the row on the right,
# under the free area east of the plate, and its thick-oxide ring keeps 2 um
# from the thin devices.
set x [mos xsinkdummy1 nfet 3 4 1 0]
foreach stack {1 2 3 4} {
    foreach unit {a b c} {
        set x [mos xsink$stack$unit nfet 3 4 1 $x]
    }
}
set x [mos xsinkdummy2 nfet 3 4 1 $x]
set sf2_start [expr {$x - 0.5 + 2.0}]
set row_end [native xsf2 4 0.9 $sf2_start]

set row_top 5.3

# VSSA rail on the rings' bottom sides, out to the crossings left of the row
set vssa_x -1.6
set vbn_x -0.6
hwire metal1 0 [expr {$vssa_x - 0.3}] [expr {$row_end - 0.5}]

# SF2
drain xsf2 0 $a(COL)
drain xsf2 1 $a(VDDA)
native_gate xsf2 $b(HOLD)

# sink stacks: COL | a | b | c | VSSA, linked across the rings on metal 1
foreach stack {1 2 3 4} {
    drain xsink${stack}a 0 $a(COL)
    link [stripe xsink${stack}a 1] [stripe xsink${stack}b 0]
    link [stripe xsink${stack}b 1] [stripe xsink${stack}c 0]
    strap xsink${stack}c 1
    foreach unit {a b c} {
        gate xsink$stack$unit $b(VBN)
    }
}

# sink dummies, every terminal on VSSA
foreach name {xsinkdummy1 xsinkdummy2} {
    dummy $name
}

# VBN decoupling over a VSSA plate on metal 2, its bottom plate on VSSA
# through a metal 3 strip south of it
set plate_bottom [expr {[track $b(VBN)] + 4.0}]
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
label_ports {VDDA VSSA HOLD COL VBN} {VSSA 0}

file mkdir build/layout
gds write build/layout/jalir_column_buffer.gds
quit -noprompt
