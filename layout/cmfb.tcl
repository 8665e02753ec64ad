# Switched-capacitor CMFB, drawn as a mirror pair about x = 0 (P side left, N side right)

drc off
snap internal

load cmfb -silent
box values 0 0 0 0

source [file join [file dirname [info script]] common shapes.tcl]

# every shape is drawn on the P side and again as its mirror image
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# one cut of via1 to via4, both metals grown around it, on both sides
proc via {level x y} {
    pair metal$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pair metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pair via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 from a Metal5 island to TopMetal1 (0.42 um cut, 0.1 um border)
proc top_via {x y} {
    pair via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc place {cell x y} {
    foreach xc [list $x [expr {-$x}]] {
        box values [um $xc] [um $y] [um $xc] [um $y]
        getcell $cell child 0 0
    }
}

# Single-finger switches in their own guard ring, with gate contacts at both ends:
# with one contact the generator puts the ring inside the pSD spacing of the gate.
# The gate vias are ours, on the routed end only.
proc switch_cell {type w l} {
    return [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf 1 m 1 \
        guard 1 topc 1 botc 1 viagate 0 doports 0]
}

set n_cell [switch_cell n 0.5 0.45]
set p_cell [switch_cell p 1.0 0.4]
set c1 [magic::gencell_makecell sg13g2::cap_cmim w 12.86 l 12.86 doports 0]
set c2 [magic::gencell_makecell sg13g2::cap_cmim w 12.86 l 12.86 doports 0]

# The 0.15 um dummy is drawn without a ring and without the generator's gate
# contact, which at this width sits within the Metal1 spacing of the source and
# drain. Its own contact is placed higher on a poly extension.
set dummy_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.15 l 0.45 nf 1 m 1 \
    guard 0 topc 0 botc 0 viagate 0 doports 0]

# contact x from the gate centre, gate contact y from the channel centre, and the
# y of the ring's contact strips, for each generated cell
array set contact_x {n 0.415 dummy 0.445 p 0.39}
array set gate_y {n 0.47 dummy 0.44 p 0.72}
array set ring_y {n 0.84 p 1.09}

# Metal1 pad round a gate contact, and on the routed end a via up to a Metal2 pad
proc gate_pad {x y} {
    pair metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
}
proc gate_via {x y} {
    gate_pad $x $y
    pair via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pair metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# vertical plan
set y_a 0.0
set y_b -4.0
set track(c2_bottom) 1.0
set track(VCM) 1.7
set track(OUT) 2.4
set track(PHI2) -1.2
set track(PHI2_B) -1.85
set track(PHI1E_B) -2.5
set track(PHI1E) -3.15
set track(c2_top) [expr {$y_b - 1.0}]
set track(CMC) $track(c2_top)
set track(VCMREF) [expr {$y_b - 1.7}]
set track(shield_a) 0.4
set track(shield_b) [expr {$y_b - 0.45}]
set rail(VSS_A) 1.65
set rail(VDD) -1.65
set rail(VSS_B) [expr {$y_b - 1.65}]
set edge 15.4

set c1_x -8.0
set c1_y [expr {$track(OUT) + 1.0 + 7.03}]
set c2_x -8.0
set c2_y [expr {$track(VCMREF) - 0.6 - 7.03}]

# Row A, gates down: the transmission gates to OUTP and VCM and their share of c2_bottom.
# Each device is {kind x gate left right}, contacts named for the P side.
set row_a {
    {n -12.19 PHI1E OUT c2_bottom}
    {p -8.445 PHI1E_B c2_bottom OUT}
    {p -5.745 PHI2_B c2_bottom VCM}
    {n -2.0 PHI2 c2_bottom VCM}
}

# Row B, gates up: CMC and VCMREF switches on the C2 top plate, with the dummy between
set row_b {
    {n -7.4 PHI2 VCMREF c2_top}
    {dummy -4.7 PHI2_B c2_top c2_top}
    {n -2.0 PHI1E c2_top CMC}
}

# switches with M2 stubs from their contacts to the M3 tracks
foreach {row y up} [list $row_a $y_a -1 $row_b $y_b 1] {
    foreach device $row {
        lassign $device kind x gate left right
        if {$kind eq "dummy"} {
            # own gate contact and via, and Metal1 grown over the small contacts (M1.d)
            set centre $y
            place $dummy_cell $x $y
            set gate_at [expr {$y + $gate_y(dummy)}]
            pair poly [expr {$x - 0.225}] [expr {$y + 0.2}] [expr {$x + 0.225}] [expr {$gate_at + 0.15}]
            pair pc [expr {$x - 0.15}] [expr {$gate_at - 0.15}] [expr {$x + 0.15}] [expr {$gate_at + 0.15}]
            pair via1 [expr {$x - 0.1}] [expr {$gate_at - 0.1}] [expr {$x + 0.1}] [expr {$gate_at + 0.1}]
            pair metal2 [expr {$x - 0.1}] [expr {$gate_at - 0.145}] [expr {$x + 0.1}] [expr {$gate_at + 0.145}]
            foreach dx {-0.445 0.445} {
                pair metal1 [expr {$x + $dx - 0.15}] [expr {$y - 0.2}] [expr {$x + $dx + 0.15}] [expr {$y + 0.105}]
            }
        } else {
            set centre $y
            place [set ${kind}_cell] $x $y
            set gate_at [expr {$y + $up * $gate_y($kind)}]
            gate_via $x $gate_at
            gate_pad $x [expr {$y - $up * $gate_y($kind)}]
        }
        pair metal2 [expr {$x - 0.1}] $gate_at [expr {$x + 0.1}] $track($gate)
        via 2 $x $track($gate)
        foreach net [list $left $right] dx [list -$contact_x($kind) $contact_x($kind)] {
            set xc [expr {$x + $dx}]
            pair metal2 [expr {$xc - 0.1}] $centre [expr {$xc + 0.1}] $track($net)
            via 2 $xc $track($net)
        }
    }
}

# guard rings onto the supply rails: NMOS of row A up, PMOS down, row B down
foreach device $row_a {
    lassign $device kind x
    if {$kind eq "p"} {
        pair metal1 [expr {$x - 0.4}] [expr {$y_a - $ring_y(p)}] [expr {$x + 0.4}] $rail(VDD)
    } else {
        pair metal1 [expr {$x - 0.4}] [expr {$y_a + $ring_y(n)}] [expr {$x + 0.4}] $rail(VSS_A)
    }
}
foreach device $row_b {
    lassign $device kind x
    if {$kind eq "n"} {
        pair metal1 [expr {$x - 0.4}] [expr {$y_b - $ring_y(n)}] [expr {$x + 0.4}] $rail(VSS_B)
    }
}
foreach name {VSS_A VDD} {
    pair metal1 -$edge [expr {$rail($name) - 0.2}] 0 [expr {$rail($name) + 0.2}]
}
pair metal1 -14.8 [expr {$rail(VSS_B) - 0.2}] 0 [expr {$rail(VSS_B) + 0.2}]
pair metal2 -14.75 $rail(VSS_B) -14.45 $rail(VSS_A)
via 1 -14.6 $rail(VSS_A)
via 1 -14.6 $rail(VSS_B)

# M3 tracks, the shared ones across the centre
foreach net {PHI2 PHI2_B PHI1E_B PHI1E VCMREF VCM} {
    pair metal3 -$edge [expr {$track($net) - 0.15}] 0 [expr {$track($net) + 0.15}]
}
pair metal3 -$edge [expr {$track(OUT) - 0.15}] -7.905 [expr {$track(OUT) + 0.15}]
pair metal3 -11.925 [expr {$track(c2_bottom) - 0.15}] -2.265 [expr {$track(c2_bottom) + 0.15}]
pair metal3 -7.135 [expr {$track(c2_top) - 0.15}] -2.265 [expr {$track(c2_top) + 0.15}]
pair metal3 -1.735 [expr {$track(c2_top) - 0.15}] 0 [expr {$track(c2_top) + 0.15}]

# VSS shields on Metal3 between the clock tracks and the C2 plate and CMC tracks.
# Without them the nearest Metal3 neighbour of c2_top is PHI1E (0.12 fF) and of
# c2_bottom PHI2 (0.2 fF), and their edges moved the output common mode by -6 mV.
foreach name {shield_a shield_b} {
    pair metal3 -14.75 [expr {$track($name) - 0.15}] 0 [expr {$track($name) + 0.15}]
    via 2 -14.6 $track($name)
}

# capacitors
place $c1 $c1_x $c1_y
place $c2 $c2_x $c2_y

# CMC: a TopMetal1 tab down from the inner corner of each C1 top plate, joined
# by a bar on the axis 0.6 um clear of the MIMs, then Metal4 down the axis to
# the CMC track under row B
set bar_top [expr {$c1_y - 7.03}]
pair m6 -3.61 [expr {$bar_top - 1.7}] -1.77 [expr {$c1_y - 5.5}]
pair m6 -3.61 [expr {$bar_top - 1.7}] 0 $bar_top
set y [expr {$bar_top - 0.85}]
pair m5 -0.31 [expr {$y - 1.1}] 0 [expr {$y + 0.31}]
top_via 0 $y
via 4 0 [expr {$y - 0.95}]
pair metal4 -0.15 $track(c2_top) 0 [expr {$y - 0.95}]
via 3 0 $track(c2_top)

# OUTP: C1P bottom plate down to its track
set x -11.0
pair m5 [expr {$x - 0.3}] [expr {$track(OUT) - 0.15}] [expr {$x + 0.3}] [expr {$c1_y - 6.9}]
via 3 $x $track(OUT)
via 4 $x $track(OUT)
pair metal4 [expr {$x - 0.15}] [expr {$track(OUT) - 0.3}] [expr {$x + 0.15}] [expr {$track(OUT) + 0.3}]

# c2_bottom: C2P bottom plate up to its track above row A
set x -10.0
set y [expr {$c2_y + 7.03 + 0.5}]
pair m5 [expr {$x - 0.3}] [expr {$c2_y + 6.87}] [expr {$x + 0.3}] [expr {$y + 0.15}]
via 4 $x $y
pair metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track(c2_bottom)
via 3 $x $track(c2_bottom)

# c2_top: a TopMetal1 tab from the C2P top plate to a Metal5 island above the
# bottom plate, then Metal4 to the track under row B
set x -4.0
set island_bottom [expr {$c2_y + 7.03 + 0.25}]
pair m6 [expr {$x - 0.82}] [expr {$c2_y + 5.97}] [expr {$x + 0.82}] [expr {$island_bottom + 1.45}]
pair m5 [expr {$x - 0.31}] $island_bottom [expr {$x + 0.31}] [expr {$island_bottom + 1.1}]
top_via $x [expr {$island_bottom + 0.79}]
via 4 $x [expr {$island_bottom + 0.2}]
pair metal4 [expr {$x - 0.15}] [expr {$island_bottom + 0.2}] [expr {$x + 0.15}] $track(c2_top)
via 3 $x $track(c2_top)

# ports
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
set x [expr {-$edge + 0.2}]
pin VDD metal1 $x $rail(VDD)
pin VSS metal1 $x $rail(VSS_A)
pin OUTP metal3 $x $track(OUT)
pin OUTN metal3 [expr {-$x}] $track(OUT)
pin CMC metal4 0 [expr {$track(c2_top) + 0.8}]
foreach net {VCM VCMREF PHI1E PHI1E_B PHI2 PHI2_B} {
    pin $net metal3 $x $track($net)
}

select top cell
file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
