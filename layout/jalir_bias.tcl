# JALIR bias mirror from the kit's device generators

source [file join [file dirname [info script]] jalir_draw.tcl]

drc off

# The block is five rows, each drawn in its own cell with the shared procedures
# and stacked in the top cell, so that it fits the 30 um column. Nets that
# several rows share rise on metal 3 at fixed columns, which fall in the gaps
# between rings of the 5.93 um pitch of the l = 4 devices.
set riser_x {VSSA 5.68 VDDA 11.61 VBN 17.54 VBP 23.47 VCASN 29.4}

proc begin_row {name top} {
    global span row_top row_order
    load $name
    array unset span
    set row_top $top
    lappend row_order $name
}

# a stack for a riser, on a track or on the rings' rail (y = 0)
proc landing {net where} {
    global riser_x landings row_order
    set x [dict get $riser_x $net]
    if {$where eq "rail"} {
        set y 0
    } else {
        set y [track $where]
        reach $where $x
    }
    stack $x $y
    lappend landings($net) [list [lindex $row_order end] $y]
}

# tracks drawn, and the row's extent kept for stacking
proc end_row {} {
    global span row_top row_order extent top_of track_span
    set row [lindex $row_order end]
    set top_of($row) $row_top
    set low -0.25
    set high $row_top
    foreach name [array names span] {
        lassign $span($name) left right
        set track_span($row,$name) $span($name)
        set y [track $name]
        hwire metal1 $y [expr {$left - 0.3}] [expr {$right + 0.3}]
        set low [expr {min($low, $y - 0.25)}]
        set high [expr {max($high, $y + 0.25)}]
    }
    set extent($row) [list $low $high]
}

# A stack is listed from its drain end down and placed right to left, so that
# each device's source meets the next one's drain across the gap between their
# rings. Every matched device has its source on the left.
proc chain {names} {
    foreach upper [lrange $names 0 end-1] lower [lrange $names 1 end] {
        link [stripe $lower 1] [stripe $upper 0]
    }
}

# power-down logic, switch and park clamps
# xpkn starts at 5.93 um so that the VSSA riser meets the rail in a gap.
begin_row jalir_bias_switches 2.31
array set a {VBN a:0:VBN VBP a:1:VBP VCASN a:2:VCASN PDB a:3:PDB IBIAS a:4:IBIAS}
array set b {PD b:0:PD PDB b:1:PDB}
set x [mos xinvn nfet 1 0.5 1 0]
set x [mos xsw nfet 1 1 1 $x]
set x [mos xpkn nfet 1 0.5 1 [expr {max($x, 5.93)}]]
set nfet_end [mos xpkc nfet 1 0.5 1 $x]
set pfet_start [expr {$nfet_end + 1.0}]
set x [mos xpkp pfet 1 0.5 1 $pfet_start]
set switches_end [mos xinvp pfet 1 0.5 1 $x]
hwire metal1 0 0 [expr {$nfet_end - 0.5}]
hwire metal1 0 [expr {[dict get $riser_x VDDA] - 0.25}] [expr {$switches_end - 0.5}]

strap xinvn 0
drain xinvn 1 $a(PDB)
gate xinvn $b(PD)
strap xinvp 0
drain xinvp 1 $a(PDB)
gate xinvp $b(PD)
drain xsw 0 $a(VBN)
drain xsw 1 $a(IBIAS)
gate xsw $b(PDB)
strap xpkn 0
drain xpkn 1 $a(VBN)
gate xpkn $b(PD)
strap xpkc 0
drain xpkc 1 $a(VCASN)
gate xpkc $b(PD)
strap xpkp 0
drain xpkp 1 $a(VBP)
gate xpkp $b(PDB)
cross [left_of xsw] [list $a(PDB) $b(PDB)]

landing VSSA rail
landing VDDA rail
landing VBN $a(VBN)
landing VBP $a(VBP)
landing VCASN $a(VCASN)
end_row

# VCASN diode, four unit nfets in series
begin_row jalir_bias_cascode 2.31
set x 0
foreach name {xcd4 xcd3 xcd2 xcd1} {
    set x [mos $name nfet 1 4 1 $x]
}
hwire metal1 0 0 [expr {$x - 0.5}]
strap xcd4 0
chain {xcd1 xcd2 xcd3 xcd4}
drain xcd1 1 a:0:VCASN
foreach name {xcd4 xcd3 xcd2 xcd1} {
    gate $name b:0:VCASN
}
landing VSSA rail
landing VCASN a:0:VCASN
landing VCASN b:0:VCASN
end_row

# the two 3/12 stacks, VBN diode and VBP sink, each in a row between two dummies
foreach {row stack drain_net dummy_name} {
    jalir_bias_vbn {xdn1 xdn2 xdn3} VBN xvbndummy
    jalir_bias_vbp_sink {xmn1 xmn2 xmn3} VBP xsinkdummy
} {
    begin_row $row 4.26
    set x [mos ${dummy_name}1 nfet 3 4 1 0]
    foreach name [lreverse $stack] {
        set x [mos $name nfet 3 4 1 $x]
    }
    set x [mos ${dummy_name}2 nfet 3 4 1 $x]
    hwire metal1 0 0 [expr {$x - 0.5}]
    dummy ${dummy_name}1
    dummy ${dummy_name}2
    strap [lindex $stack end] 0
    chain $stack
    foreach name $stack {
        gate $name b:0:VBN
    }
    drain [lindex $stack 0] 1 a:0:$drain_net
    landing VSSA rail
    landing VBN b:0:VBN
    landing $drain_net a:0:$drain_net
    end_row
}

# VBP diode and the VCASN branch's two unit pfets, between two dummies
begin_row jalir_bias_units 2.31
set x [mos xunitdummy1 pfet 1 4 1 0]
foreach name {xdp xcp1 xcp2} {
    set x [mos $name pfet 1 4 1 $x]
}
set x [mos xunitdummy2 pfet 1 4 1 $x]
hwire metal1 0 0 [expr {$x - 0.5}]
dummy xunitdummy1
dummy xunitdummy2
strap xdp 0
drain xdp 1 a:0:VBP
strap xcp1 0
chain {xcp2 xcp1}
drain xcp2 1 a:1:VCASN
foreach name {xdp xcp1 xcp2} {
    gate $name b:0:VBP
}
landing VDDA rail
landing VBP a:0:VBP
landing VBP b:0:VBP
landing VCASN a:1:VCASN
end_row

# rows stacked 0.6 um apart, the switches at the bottom
load jalir_bias
set top 0
foreach row $row_order {
    lassign $extent($row) low high
    set row_y($row) [expr {$top - $low}]
    getcell $row child 0 0 parent 0 [um $row_y($row)]
    set top [expr {$row_y($row) + $high + 0.6}]
}

# risers
dict for {net x} $riser_x {
    set ys {}
    foreach landing $landings($net) {
        lassign $landing row y
        lappend ys [expr {$row_y($row) + $y}]
    }
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.44
}

# port labels in the top cell, in the schematic's order
set ports {
    VDDA jalir_bias_units rail
    VSSA jalir_bias_vbn rail
    IBIAS jalir_bias_switches a:4:IBIAS
    PD jalir_bias_switches b:0:PD
    VBN jalir_bias_vbn a:0:VBN
    VBP jalir_bias_units a:0:VBP
    VCASN jalir_bias_cascode a:0:VCASN
}
set index 1
foreach {name row where} $ports {
    if {$where eq "rail"} {
        set y 0
        set low 0.8
    } else {
        set row_top $top_of($row)
        set y [track $where]
        set low [lindex $track_span($row,$where) 0]
    }
    set y [expr {$row_y($row) + $y}]
    rect metal1 [expr {$low - 0.3}] [expr {$y - 0.13}] [expr {$low + 0.2}] [expr {$y + 0.13}]
    label $name c metal1
    port make $index
    incr index
}

file mkdir build/layout
gds write build/layout/jalir_bias.gds
quit -noprompt
