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

# channel a: sources and drains
# The follower's output has the track next to the row, VSSA parts it from the
# switch complement.
array set a {source a:0:source VSSA a:1:VSSA SMPB a:2:SMPB VDDA a:3:VDDA}
# channel b: gates
# Every gate line shares one track height, because no two of them overlap.
# SMP ends left of HOLD and its complement starts right of it.
array set b {SMP b:0:SMP SMPB b:0:SMPB VBP b:0:VBP VINT b:0:VINT}

# inverter pfet on its own VDDA well, then the nfets on VSSA
set x 0
set invp_end [mos xinvp pfet 0.84 0.15 1 $x]
set nfet_start [expr {$invp_end + 1.0}]
set x [mos xinvn nfet 0.42 0.15 1 $nfet_start]
set nfet_end [mos xswn nfet 0.42 0.15 1 $x]

# The switch halves face each other across HOLD, which rises between them.
set pfet_start [expr {$nfet_end + 1.0}]
set x [mos xswp pfet 0.84 0.15 1 $pfet_start]
set hold_x [expr {([lindex $device(xswn) 0] + [lindex $device(xswp) 0]) / 2}]

# SF1's load between two dummies
set x [mos xloaddummy1 pfet 1 4 1 $x]
set x [mos xload pfet 1 4 1 $x]
set row_end [mos xloaddummy2 pfet 1 4 1 $x]

# SF1 in its own well, body on its source
set sf1_start [expr {$row_end + 1.5}]
set sf1_end [mos xsf1 pfet 4 1 1 $sf1_start _lvt]

set row_top 5.4

# rails on the rings' bottom sides
hwire metal1 0 -0.5 [expr {$invp_end - 0.5}]
hwire metal1 0 $nfet_start [expr {$nfet_end - 0.5}]
hwire metal1 0 $pfet_start $row_end
hwire metal1 0 $sf1_start [expr {$sf1_end - 0.5}]

# inverter
strap xinvp 1
drain xinvp 0 $a(SMPB)
gate xinvp $b(SMP)
strap xinvn 0
drain xinvn 1 $a(SMPB)
gate xinvn $b(SMP)

# sample switch
drain xswn 0 $a(source)
gate xswn $b(SMP)
drain xswp 1 $a(source)
gate xswp $b(SMPB)
link [stripe xswn 1] [stripe xswp 0]

# The complement crosses the row one gap further on. In the gap beside the
# switch its metal 3 put 176 aF more on HOLD than SMP has.
set smpb_x [left_of xload]
cross $smpb_x [list $a(SMPB) $b(SMPB)]

# load and its dummies, the dummies with every terminal on VDDA
strap xload 0
drain xload 1 $a(source)
gate xload $b(VBP)
foreach name {xloaddummy1 xloaddummy2} {
    dummy $name
}

# SF1
strap xsf1 0
drain xsf1 0 $a(source)
drain xsf1 1 $a(VSSA)
gate xsf1 $b(VINT)

# VSSA and VDDA joined under the row
set vssa_x [left_of xswn]
rail_to_track $vssa_x $a(VSSA)
set vdda_x [expr {$row_end - 0.25}]
rail_to_track $vdda_x $a(VDDA)
rail_to_track -0.25 $a(VDDA)

# Plates: C_sh over the switches, the VBP decoupling beside it over the load,
# both on a VSSA plate on metal 2.
set plate_bottom [expr {[track $b(SMP)] + 3.0}]
set side 22.2
set csh_start -1.0
set decouple_start [expr {[mim xcsh $side $csh_start] + 1.5}]
set plates_end [mim xdecouple $side $decouple_start]
set plates_top [expr {$plate_bottom + $side + 0.4}]
rect metal2 [expr {$csh_start - 0.5}] [expr {$plate_bottom - 0.6}] \
    [expr {$plates_end + 0.5}] [expr {$plates_top + 0.5}]

# VSSA rises from the nfet rail onto C_sh's bottom plate and the VSSA plate
stack $vssa_x 0
vwire metal3 $vssa_x 0 [expr {$plate_bottom + 0.3}] 0.44
rect via2 [expr {$vssa_x - 0.14}] [expr {$plate_bottom - 0.44}] \
    [expr {$vssa_x + 0.14}] [expr {$plate_bottom - 0.16}]

# HOLD rises from the switches' link straight to C_sh's top plate
stack $hold_x 0.685
vwire metal3 $hold_x 0.685 [top_plate xcsh $hold_x] 0.44

# VDDA to the decoupling plate's top, VBP to its bottom
stack $vdda_x 0
vwire metal3 $vdda_x 0 [top_plate xdecouple $vdda_x] 0.44
set vbp_x [expr {$vdda_x + 1.0}]
cross $vbp_x [list $b(VBP)] [expr {$plate_bottom + 0.3}]

# tracks
draw_tracks

# port labels, in the schematic's order
set ports {VDDA VSSA VINT HOLD SMP VBP}
set index 1
foreach name $ports {
    if {$name eq "VDDA"} {
        label_rail $name $pfet_start
    } elseif {$name eq "VSSA"} {
        label_rail $name $nfet_start
    } elseif {$name eq "HOLD"} {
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
