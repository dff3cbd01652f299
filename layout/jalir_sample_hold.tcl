# JALIR sample-and-hold from the kit's device generators

source [file join [file dirname [info script]] jalir_draw.tcl]

drc off
load jalir_sample_hold

# a ring's rail down to a channel a track on metal 2
proc rail_to_track {x track} {
    via1 $x 0
    vwire metal2 $x [expr {[track $track] - 0.16}] 0.16
    via1 $x [track $track]
    reach $track $x
}

# One sample switch with its local inverter, placed from x under its hold
# plate, with its hold node risen onto the plate and the plate's VSSA joined.
# The signal and the reset sample are both drawn by this procedure, so that
# the two switches and their couplings to their plates are copies.
# Returns the x after the switch.
proc sample_switch {x tag phase complement plate} {
    global a b device

    # inverter pfet on its own VDDA well, then the nfets on VSSA
    set invp_end [mos xinv${tag}p pfet 0.84 0.15 1 $x]
    set nfet_start [expr {$invp_end + 1.0}]
    set next [mos xinv${tag}n nfet 0.42 0.15 1 $nfet_start]
    set nfet_end [mos xsw${tag}n nfet 0.42 0.15 1 $next]

    # The switch halves face each other across the hold node, which rises between them.
    set pfet_start [expr {$nfet_end + 1.0}]
    set end [mos xsw${tag}p pfet 0.84 0.15 1 $pfet_start]
    set hold_x [expr {([lindex $device(xsw${tag}n) 0] + [lindex $device(xsw${tag}p) 0]) / 2}]

    # rails on the rings' bottom sides
    hwire metal1 0 [expr {$x - 0.5}] [expr {$invp_end - 0.5}]
    hwire metal1 0 $nfet_start [expr {$nfet_end - 0.5}]
    hwire metal1 0 $pfet_start $end

    # inverter
    strap xinv${tag}p 1
    drain xinv${tag}p 0 $a($complement)
    gate xinv${tag}p $b($phase)
    strap xinv${tag}n 0
    drain xinv${tag}n 1 $a($complement)
    gate xinv${tag}n $b($phase)

    # switch
    drain xsw${tag}n 0 $a(source)
    gate xsw${tag}n $b($phase)
    drain xsw${tag}p 1 $a(source)
    gate xsw${tag}p $b($complement)
    link [stripe xsw${tag}n 1] [stripe xsw${tag}p 0]

    # The complement crosses to the pfet's gate one load width past the
    # switch. In the gap beside the switch its metal 3 put 176 aF more on
    # the hold node than the phase has.
    cross [expr {$end + 5.68}] [list $a($complement) $b($complement)]

    # rails to their tracks
    rail_to_track [expr {$x - 0.25}] $a(VDDA)
    set vssa_x [left_of xsw${tag}n]
    rail_to_track $vssa_x $a(VSSA)
    rail_to_track [expr {$end - 0.25}] $a(VDDA)

    # VSSA rises from the nfet rail onto the plate's bottom and the VSSA plate
    stack $vssa_x 0
    vwire metal3 $vssa_x 0 [expr {$::plate_bottom + 0.3}] 0.44
    rect via2 [expr {$vssa_x - 0.14}] [expr {$::plate_bottom - 0.44}] \
        [expr {$vssa_x + 0.14}] [expr {$::plate_bottom - 0.16}]

    # the hold node rises from the switches' link straight to the top plate
    stack $hold_x 0.685
    vwire metal3 $hold_x 0.685 [top_plate $plate $hold_x] 0.44

    set device(hold_$tag) $hold_x
    return $end
}

# channel a: sources and drains
# The follower's output has the track next to the row, VSSA parts it from the
# switch complements.
array set a {source a:0:source VSSA a:1:VSSA SMPB a:2:SMPB SMPRB a:2:SMPRB VDDA a:3:VDDA}
# channel b: gates
# Every gate line shares one track height, because no two of them overlap.
# Each phase ends left of its hold node and its complement starts right of it.
array set b {SMP b:0:SMP SMPB b:0:SMPB SMPR b:0:SMPR SMPRB b:0:SMPRB VBP b:0:VBP VINT b:0:VINT}

set row_top 5.4

# Plates in one row over a VSSA plate on metal 2: C_sh and C_shr side by side,
# each over its own switch, then the VBP decoupling over the load. Each plate's
# bottom-plate strip lies on its east side, so both hold plates face a quiet
# VSSA strip or nothing. With the decoupling west of C_sh, its VBP strip put
# 0.83 fF on HOLD and none on HOLDR.
set plate_bottom [expr {[track $b(SMP)] + 3.0}]
set side 22.2
set csh_start -1.0
set cshr_start [expr {[mim xcsh $side $csh_start] + 1.5}]
set decouple_start [expr {[mim xcshr $side $cshr_start] + 1.5}]
set plates_end [mim xdecouple $side $decouple_start]
set plates_top [expr {$plate_bottom + $side + 0.4}]
rect metal2 [expr {$csh_start - 0.5}] [expr {$plate_bottom - 0.6}] \
    [expr {$plates_end + 0.5}] [expr {$plates_top + 0.5}]

# the two sample switches, at the same place under their plates
sample_switch [expr {$csh_start + 1.0}] "" SMP SMPB xcsh
sample_switch [expr {$cshr_start + 1.0}] r SMPR SMPRB xcshr

# SF1's load between two dummies, under the decoupling plate
set load_start [expr {$decouple_start + 1.0}]
set x [mos xloaddummy1 pfet 1 4 1 $load_start]
set x [mos xload pfet 1 4 1 $x]
set load_end [mos xloaddummy2 pfet 1 4 1 $x]
hwire metal1 0 [expr {$load_start - 0.5}] $load_end

# SF1 in its own well, body on its source
set sf1_start [expr {$load_end + 1.5}]
set sf1_end [mos xsf1 pfet 4 1 1 $sf1_start _lvt]
hwire metal1 0 $sf1_start [expr {$sf1_end - 0.5}]

# load and its dummies, the dummies with every terminal on VDDA
strap xload 0
drain xload 1 $a(source)
gate xload $b(VBP)
foreach name {xloaddummy1 xloaddummy2} {
    dummy $name
}
rail_to_track [expr {$load_start - 0.25}] $a(VDDA)

# SF1
strap xsf1 0
drain xsf1 0 $a(source)
drain xsf1 1 $a(VSSA)
gate xsf1 $b(VINT)

# VDDA to the decoupling plate's top, VBP to its bottom
set vdda_x [expr {$load_end - 0.25}]
rail_to_track $vdda_x $a(VDDA)
stack $vdda_x 0
vwire metal3 $vdda_x 0 [top_plate xdecouple $vdda_x] 0.44
set vbp_x [expr {$vdda_x + 1.0}]
cross $vbp_x [list $b(VBP)] [expr {$plate_bottom + 0.3}]

# tracks
draw_tracks

# port labels, in the schematic's order
set ports {VDDA VSSA VINT HOLD HOLDR SMP SMPR VBP}
set holds [dict create HOLD $device(hold_) HOLDR $device(hold_r)]
set index 1
foreach name $ports {
    if {$name eq "VDDA"} {
        label_rail $name $load_start
    } elseif {$name eq "VSSA"} {
        label_rail $name [expr {[left_of xswn] - 0.75}]
    } elseif {[dict exists $holds $name]} {
        set hold_x [dict get $holds $name]
        set y [expr {[track $b(SMP)] + 1.0}]
        box [um [expr {$hold_x - 0.22}]] [um [expr {$y - 0.22}]] [um [expr {$hold_x + 0.22}]] [um [expr {$y + 0.22}]]
        label $name c metal3
    } else {
        label_track $name $b($name)
    }
    port make $index
    incr index
}

file mkdir build/layout
gds write build/layout/jalir_sample_hold.gds
quit -noprompt
