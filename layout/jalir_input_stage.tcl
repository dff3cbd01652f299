# JALIR input stage (jalir_amp and jalir_injector) from the kit's device generators

source [file join [file dirname [info script]] jalir_draw.tcl]

drc off
load jalir_input_stage

# AZ switch halves and dummy in one diffusion, OUT | AZ | G | AZB | G | AZ | OUT,
# so that G has two stripes instead of four. The generator draws the three
# without rings or gate contacts; the shared stripes coincide, and the ring and
# contacts are drawn here. The dummy's gate contact sits above the halves'
# contacts, because at this pitch the poly pads of neighbours would clash.
# The dummy's length sets the forward offset that AZ leaves on IN.
set dummy_l 0.42

proc az_group {x} {
    global device az_center dummy_l
    set offset [expr {0.365 + $dummy_l / 2}]
    set half [expr {0.79 + $offset}]
    set center [expr {$x + $half}]
    set az_center $center
    set middle 0.685
    foreach {name shift l} [list xaz1 -$offset 0.15 xazdummy 0 $dummy_l xaz2 $offset 0.15] {
        set c [expr {$center + $shift}]
        set left [expr {$c - 0.29 - $l / 2}]
        box [um $left] [um [expr {$middle - 0.34}]] [um $left] [um [expr {$middle - 0.34}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name \
            w 0.42 l $l nf 1 guard 0 topc 0 botc 0 full_metal 1
        set device($name) [list $c [expr {$l + 0.29}] 1 0.42 $l nfet]
    }

    # halves' gate pads, narrow across the row (poly enclosure 0.05 there)
    foreach side {-1 1} {
        set c [expr {$center + $side * $offset}]
        rect poly [expr {$c - 0.075}] 0.9 [expr {$c + 0.075}] 1.005
        rect poly [expr {$c - 0.135}] 1.005 [expr {$c + 0.135}] 1.335
        rect polycont [expr {$c - 0.085}] 1.085 [expr {$c + 0.085}] 1.255
        rect locali [expr {$c - 0.165}] 1.085 [expr {$c + 0.165}] 1.255
        rect viali [expr {$c - 0.085}] 1.085 [expr {$c + 0.085}] 1.255
    }

    # dummy's gate pad
    set pad [expr {max($dummy_l / 2, 0.165)}]
    rect poly [expr {$center - $dummy_l / 2}] 0.9 [expr {$center + $dummy_l / 2}] 1.66
    rect poly [expr {$center - $pad}] 1.66 [expr {$center + $pad}] 1.99
    rect polycont [expr {$center - 0.085}] 1.74 [expr {$center + 0.085}] 1.91
    rect locali [expr {$center - 0.165}] 1.74 [expr {$center + 0.165}] 1.91
    rect viali [expr {$center - 0.085}] 1.74 [expr {$center + 0.085}] 1.91

    # ring on VSSA, contacts inset from the corners as the generator draws them
    set x1 [expr {$center - $half - 0.085}]
    set x2 [expr {$center + $half + 0.085}]
    set y1 -0.085
    set y2 2.37
    rect pwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    foreach y [list $y1 [expr {$y2 - 0.17}]] {
        rect psubdiffcont [expr {$x1 + 0.48}] $y [expr {$x2 - 0.48}] [expr {$y + 0.17}]
    }
    foreach x [list $x1 [expr {$x2 - 0.17}]] {
        rect psubdiffcont $x [expr {$y1 + 0.48}] [expr {$x + 0.17}] [expr {$y2 - 0.48}]
    }
    rect viali [expr {$x1 + 0.17}] $y1 [expr {$x2 - 0.17}] [expr {$y1 + 0.17}]
    rect metal1 [expr {$x1 + 0.11}] -0.115 [expr {$x2 - 0.11}] 0.115
    return [expr {$center + $half + 0.5}]
}


# channel a: sources and drains
# IN has the track next to the row, so that no phase line's stub crosses it.
# G has no track here. The AZ, PD and REF complements lie furthest off.
array set a {
    IN a:0:IN X a:1:X OUT a:2:OUT VDETCOM a:3:VDETCOM VINT a:4:VINT
    VRST a:5:VRST AZB a:6:AZB PDB a:7:PDB REFB a:8:REFB
}
# channel b: gates
array set b {
    G b:0:G VCASN b:1:VCASN AZ b:2:AZ AZB b:3:AZB PD b:4:PD PDB b:5:PDB REF b:6:REF
    REFB b:7:REFB RST b:8:RST GATE b:9:GATE VBP b:10:VBP
}

# amplifier and switch nfets, one ring on VSSA
set x 0
set x [mos xin nfet 4 1 4 $x]
set x [mos xcas nfet 2 0.5 2 $x]
# The AZ switch is drawn as two halves on either side of the dummy with their
# G sides facing it. G then stays on metal 1 between the three, only OUT leaves
# the switch on a stub, and AZ and its complement see the same wiring near G.
# The group is centred in the span that three ringed devices took, so that the
# crossings and C_ff to its right stay where they were.
set x [expr {[az_group [expr {$x + 1.64}]] + 1.64}]
set x [mos xazinvn nfet 0.42 0.5 1 $x]
set x [mos xpdinvn nfet 0.42 0.5 1 $x]
set x [mos xrst nfet 0.42 0.5 1 $x]
set x [mos xrefinvn nfet 0.42 0.5 1 $x]
set nfet_end [mos xrefn nfet 0.42 0.15 1 $x]
set vssa_x [expr {$nfet_end - 0.25}]

# injection pfet in its own well on IN, well clear of the VDDA well
set inj_start [expr {$nfet_end + 1.0}]
set inj_end [mos xinj pfet 1 0.35 1 $inj_start]

# pfets on VDDA; the three loads sit between two dummies
set pfet_start [expr {$inj_end + 1.5}]
set x $pfet_start
set x [mos xrefp pfet 0.42 0.15 1 $x]
set x [mos xrefinvp pfet 0.42 0.5 1 $x]
set x [mos xpdinvp pfet 0.42 0.5 1 $x]
set x [mos xazinvp pfet 0.42 0.5 1 $x]
set x [mos xclamp pfet 0.42 0.5 1 $x]
set x [mos xloaddummy1 pfet 1 4 1 $x]
set x [mos xload1 pfet 1 4 1 $x]
set x [mos xload2 pfet 1 4 1 $x]
set x [mos xload3 pfet 1 4 1 $x]
set row_end [mos xloaddummy2 pfet 1 4 1 $x]

set row_top 5.26

# rails on the rings' bottom sides
hwire metal1 0 0 $nfet_end
hwire metal1 0 $inj_start [expr {$inj_end - 0.5}]
hwire metal1 0 $pfet_start [expr {$row_end - 0.5}]

# amplifier
foreach i {0 2 4} { strap xin $i }
foreach i {1 3} { drain xin $i $a(X) }
gate xin $b(G)
drain xcas 0 $a(X)
drain xcas 2 $a(X)
drain xcas 1 $a(OUT)
gate xcas $b(VCASN)
drain xaz1 0 $a(OUT)
drain xaz2 1 $a(OUT)
gate xaz1 $b(AZ)
gate xaz2 $b(AZ)
link [stripe xaz1 1] [stripe xaz2 0]

# The dummy's gate rises on metal 2 under G's rise for part of the way and
# then steps aside on metal 1, past the AZ stub. The height of the step
# balances AZ and AZB at G.
set azb_step 2.5
set azb_stub [expr {$az_center + 1.0}]
via1 $az_center 1.84
rect metal1 [expr {$az_center - 0.215}] 1.71 [expr {$az_center + 0.215}] 1.97
vwire metal2 $az_center 1.68 [expr {$azb_step + 0.16}]
via1 $az_center $azb_step
rect metal1 [expr {$az_center - 0.215}] [expr {$azb_step - 0.13}] [expr {$azb_stub + 0.215}] [expr {$azb_step + 0.13}]
via1 $azb_stub $azb_step
vwire metal2 $azb_stub [expr {$azb_step - 0.16}] [expr {[track $b(AZB)] + 0.16}]
via1 $azb_stub [track $b(AZB)]
reach $b(AZB) $azb_stub
foreach load {xload1 xload2 xload3} {
    strap $load 0
    drain $load 1 $a(OUT)
    gate $load $b(VBP)
}
strap xclamp 1
drain xclamp 0 $a(OUT)
gate xclamp $b(PDB)

# load dummies, every terminal on VDDA
foreach name {xloaddummy1 xloaddummy2} {
    dummy $name
}

# local inverters
foreach {stem complement} {az AZB pd PDB ref REFB} {
    set input [string toupper $stem]
    strap x${stem}invn 0
    drain x${stem}invn 1 $a($complement)
    gate x${stem}invn $b($input)
    strap x${stem}invp 1
    drain x${stem}invp 0 $a($complement)
    gate x${stem}invp $b($input)
}

# injector
strap xinj 0
drain xinj 0 $a(IN)
gate xinj $b(GATE)
drain xrst 0 $a(VRST)
drain xrst 1 $a(VINT)
gate xrst $b(RST)
drain xrefn 0 $a(IN)
drain xrefn 1 $a(VDETCOM)
gate xrefn $b(REF)
drain xrefp 0 $a(IN)
drain xrefp 1 $a(VDETCOM)
gate xrefp $b(REFB)

# Plates: C_az on the left with C_ff against it (bottom plates both on IN),
# C_int on the right. A VSSA plate on metal 2 lies under all three.
set plate_bottom [expr {[track $b(VBP)] + 4.0}]

# C_ff sits with its top plate centred on the OUT crossing, bridged to C_az on
# metal 3. The generator puts the plate 0.2 um in from the cell's corner and the
# bottom plate's metal 4 strip 1.6 um beyond the plate's far edge.
set out_x [left_of xrst]
set caz_end [mim xcaz 15.66 0]
set cff_side 1.0
set cff_start [expr {$out_x - 0.2 - $cff_side / 2}]
set x [mim xcff $cff_side $cff_start]
rect metal3 [expr {$caz_end - 0.1}] $plate_bottom [expr {$cff_start + 0.1}] [expr {$plate_bottom + 1.9}]
set cint_start [expr {$x + 3.0}]
set plates_end [mim xcint 9.85 $cint_start]

# VSSA plate, tied to the bottom plate of C_int through a strip south of it
set strip_low [expr {$plate_bottom - 1.2}]
rect metal2 -0.5 [expr {$strip_low - 0.2}] [expr {$plates_end + 0.5}] [expr {$plate_bottom + 16.5}]
rect metal3 [expr {$vssa_x - 0.22}] $strip_low [expr {$plates_end - 1.0}] $plate_bottom
for {set x [expr {max($cint_start, $vssa_x) + 0.5}]} {$x < $plates_end - 1.5} {set x [expr {$x + 1.0}]} {
    set y [expr {$strip_low + 0.5}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
stack $vssa_x 0
vwire metal3 $vssa_x 0 $strip_low 0.44

# crossings, each in a gap between rings where no stub runs
# G rises from the link over the dummy on metal 4 straight to the plate,
# because a metal 3 rise here would run beside the AZ complement's crossing.
stack $az_center 0.6 metal4
vwire metal4 $az_center 0.6 [lindex $plate(xcaz) 1] 0.44
set gate_x [left_of xcas]
cross $gate_x [list $b(G)] [top_plate xcaz $gate_x]

set azb_x [left_of xazinvn]
cross $azb_x [list $a(AZB) $b(AZB)]
set pdb_x [left_of xpdinvn]
cross $pdb_x [list $a(PDB) $b(PDB)]
set refb_x [left_of xrefinvn]
cross $refb_x [list $a(REFB) $b(REFB)]

# IN leaves the bottom plates at the metal 4 strip of C_ff and comes down on
# metal 4 beside the injection pfet, away from the phase lines' crossings.
lassign $plate(xcff) center middle
set strip_x [expr {$cff_start + $cff_side + 1.6}]
set in_x [expr {$inj_start - 0.25}]
set jog_y [expr {$plate_bottom - 2.8}]
vwire metal4 $strip_x $jog_y $middle 0.44
hwire metal4 $jog_y [expr {$strip_x - 0.22}] [expr {$in_x + 0.22}] 0.44
vwire metal4 $in_x [track $a(IN)] $jog_y 0.44
stack $in_x [track $a(IN)] metal4
reach $a(IN) $in_x

cross $out_x [list $a(OUT)] [top_plate xcff $out_x]

# VINT rises to C_int twice, so that no VINT wire crosses IN: the injection
# pfet's drain is tapped at its top end and rises in the gap on its right, and
# the reset switch's track rises beyond the end of IN's track.
set drain_x [stripe xinj 1]
set tap_y [expr {0.475 + [lindex $device(xinj) 3] - 0.26}]
set tap_x [expr {($inj_end - 0.5 + $pfet_start) / 2}]
rect metal1 [expr {$drain_x - 0.16}] [expr {$tap_y - 0.22}] [expr {$drain_x + 0.16}] [expr {$tap_y + 0.22}]
rect metal2 [expr {$drain_x - 0.16}] [expr {$tap_y - 0.16}] [expr {$drain_x + 0.16}] [expr {$tap_y + 0.16}]
via1 $drain_x $tap_y
hwire metal2 $tap_y $drain_x [expr {$tap_x + 0.25}]
rect metal2 [expr {$tap_x - 0.25}] [expr {$tap_y - 0.25}] [expr {$tap_x + 0.25}] [expr {$tap_y + 0.25}]
rect metal3 [expr {$tap_x - 0.25}] [expr {$tap_y - 0.25}] [expr {$tap_x + 0.25}] [expr {$tap_y + 0.25}]
rect via2 [expr {$tap_x - 0.14}] [expr {$tap_y - 0.14}] [expr {$tap_x + 0.14}] [expr {$tap_y + 0.14}]
vwire metal3 $tap_x $tap_y [top_plate xcint $tap_x] 0.44
set vint_x [left_of xrefinvp]
cross $vint_x [list $a(VINT)] [top_plate xcint $vint_x]

# Shields on VSSA. A lit column repays every charge that a moving net couples
# into IN during integration, so IN's descent runs over a metal 3 sleeve, a
# metal 1 line between IN's and OUT's tracks parts the two under the injector,
# and RST's rise is covered on metal 3 up to the VSSA plate, with a metal 2
# wall between it and OUT's crossing, because RST's fall kicks OUT.
rect metal3 [expr {$vssa_x - 0.22}] 0.6 [expr {$in_x + 0.7}] $strip_low
hwire metal1 [track $a(X)] [expr {$nfet_end - 3.7}] [expr {$pfet_start + 2.5}]
stack $vssa_x [track $a(X)]
vwire metal3 $vssa_x [track $a(X)] 0 0.44
lassign $device(xrst) rst_x
set wall_x [expr {$out_x + 0.52}]
rect metal3 $wall_x 1.6 [expr {$rst_x + 0.55}] [expr {$strip_low - 0.06}]
rect metal2 [expr {$wall_x - 0.2}] 1.6 [expr {$wall_x + 0.41}] 10.9
for {set y 2.0} {$y < 10.6} {set y [expr {$y + 1.0}]} {
    rect via2 [expr {$wall_x + 0.07}] [expr {$y - 0.14}] [expr {$wall_x + 0.35}] [expr {$y + 0.14}]
}
rect metal2 [expr {$rst_x - 0.3}] [expr {$strip_low - 0.61}] [expr {$rst_x + 0.3}] [expr {$strip_low - 0.01}]
rect via2 [expr {$rst_x - 0.14}] [expr {$strip_low - 0.45}] [expr {$rst_x + 0.14}] [expr {$strip_low - 0.17}]

# tracks
draw_tracks

# port labels, in the schematic's order
label_ports {
    VDDA VSSA IN G VDETCOM VRST VINT OUT GATE AZ REF RST PD VBP VCASN
} [list VDDA $pfet_start VSSA 0]

file mkdir build/layout
gds write build/layout/jalir_input_stage.gds
quit -noprompt
