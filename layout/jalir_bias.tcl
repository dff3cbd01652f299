# JALIR bias mirror from the kit's device generators

source [file join [file dirname [info script]] jalir_draw.tcl]

drc off
load jalir_bias

# a dummy with every terminal on its ring's rail
proc dummy {name} {
    strap $name 0
    strap $name 1
    set x [stripe $name 1]
    set bottom [gate_bottom $name]
    rect metal1 [expr {$x - 0.245}] 1.3 [expr {$x + 0.115}] [expr {$bottom + 0.23}]
}

# A stack is listed from its drain end down and placed right to left, so that
# each device's source meets the next one's drain across the gap between their
# rings. Every matched device has its source on the left.
proc chain {names} {
    foreach upper [lrange $names 0 end-1] lower [lrange $names 1 end] {
        link [stripe $lower 1] [stripe $upper 0]
    }
}

# channel a: sources and drains
array set a {
    VBN a:0:VBN VBP a:1:VBP VCASN a:2:VCASN PDB a:3:PDB IBIAS a:4:IBIAS
}
# channel b: gates
array set b {
    VBN b:0:VBN VBP b:1:VBP VCASN b:2:VCASN PD b:3:PD PDB b:4:PDB
}

# nfets on VSSA, one rail
# The six 3/12 stack devices share one row between two dummies.
set x 0
set x [mos xinvn nfet 1 0.5 1 $x]
set x [mos xsw nfet 1 1 1 $x]
set x [mos xpkn nfet 1 0.5 1 $x]
set x [mos xpkc nfet 1 0.5 1 $x]
set x [mos xstackdummy1 nfet 3 4 1 $x]
foreach name {xdn3 xdn2 xdn1 xmn3 xmn2 xmn1} {
    set x [mos $name nfet 3 4 1 $x]
}
set x [mos xstackdummy2 nfet 3 4 1 $x]
foreach name {xcd4 xcd3 xcd2 xcd1} {
    set x [mos $name nfet 1 4 1 $x]
}
set nfet_end $x

# pfets on VDDA; the three unit pfets of VBP sit between two dummies
set pfet_start [expr {$nfet_end + 1.0}]
set x $pfet_start
set x [mos xpkp pfet 1 0.5 1 $x]
set x [mos xinvp pfet 1 0.5 1 $x]
set x [mos xunitdummy1 pfet 1 4 1 $x]
foreach name {xdp xcp1 xcp2} {
    set x [mos $name pfet 1 4 1 $x]
}
set row_end [mos xunitdummy2 pfet 1 4 1 $x]

set row_top 4.26

# rails on the rings' bottom sides
hwire metal1 0 0 [expr {$nfet_end - 0.5}]
hwire metal1 0 $pfet_start [expr {$row_end - 0.5}]

# dummies
foreach name {xstackdummy1 xstackdummy2 xunitdummy1 xunitdummy2} {
    dummy $name
}

# power-down inverter
strap xinvn 0
drain xinvn 1 $a(PDB)
gate xinvn $b(PD)
strap xinvp 0
drain xinvp 1 $a(PDB)
gate xinvp $b(PD)

# series switch from IBIAS to VBN
drain xsw 0 $a(VBN)
drain xsw 1 $a(IBIAS)
gate xsw $b(PDB)

# VBN diode and VBP sink
foreach stack {{xdn1 xdn2 xdn3} {xmn1 xmn2 xmn3}} {
    strap [lindex $stack end] 0
    chain $stack
    foreach name $stack {
        gate $name $b(VBN)
    }
}
drain xdn1 1 $a(VBN)
drain xmn1 1 $a(VBP)

# VBP diode and the VCASN branch
strap xdp 0
drain xdp 1 $a(VBP)
strap xcp1 0
chain {xcp2 xcp1}
drain xcp2 1 $a(VCASN)
foreach name {xdp xcp1 xcp2} {
    gate $name $b(VBP)
}
strap xcd4 0
chain {xcd1 xcd2 xcd3 xcd4}
drain xcd1 1 $a(VCASN)
foreach name {xcd4 xcd3 xcd2 xcd1} {
    gate $name $b(VCASN)
}

# park clamps
strap xpkn 0
drain xpkn 1 $a(VBN)
gate xpkn $b(PD)
strap xpkc 0
drain xpkc 1 $a(VCASN)
gate xpkc $b(PD)
strap xpkp 0
drain xpkp 1 $a(VBP)
gate xpkp $b(PDB)

# crossings, each in a gap outside the matched rows
cross [left_of xpkn] [list $a(VBN) $b(VBN)]
cross [left_of xsw] [list $a(PDB) $b(PDB)]
cross [left_of xcd4] [list $a(VCASN) $b(VCASN)]
cross [left_of xunitdummy1] [list $a(VBP) $b(VBP)]

# tracks
foreach name [array names span] {
    lassign $span($name) low high
    hwire metal1 [track $name] [expr {$low - 0.3}] [expr {$high + 0.3}]
}

# port labels, in the schematic's order
set ports {VDDA VSSA IBIAS PD VBN VBP VCASN}
set index 1
foreach name $ports {
    if {$name eq "VDDA"} {
        box [um [expr {$pfet_start + 0.5}]] [um -0.13] [um [expr {$pfet_start + 1.0}]] [um 0.13]
    } elseif {$name eq "VSSA"} {
        box [um 0.5] [um -0.13] [um 1.0] [um 0.13]
    } else {
        set where [expr {[info exists a($name)] ? $a($name) : $b($name)}]
        lassign $span($where) low
        set y [track $where]
        box [um [expr {$low - 0.3}]] [um [expr {$y - 0.13}]] [um [expr {$low + 0.2}]] [um [expr {$y + 0.13}]]
    }
    label $name c metal1
    port make $index
    incr index
}

file mkdir build/layout
gds write build/layout/jalir_bias.gds
quit -noprompt
