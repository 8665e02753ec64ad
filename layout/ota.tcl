# Folded-cascode OTA, flat, built from the kit generator's single-finger cells

drc off
snap internal

set island_gap 0.6
set trunk_x {tail 0 foldp -3 foldn 3 loadp -6 loadn 6 OUTP -10 OUTN 10}
set edge 40.0

source [file join [file dirname [info script]] common shapes.tcl]

# one via of 1 or 2 cuts, with both metals grown around it
proc via {level x y {cuts 1}} {
    set half [expr {$cuts == 1 ? 0.1 : 0.31}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    foreach metal [list metal$level metal[expr {$level + 1}]] {
        rect $metal [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
    }
    rect via$level $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y 2
    }
}

# Single-finger device cell with its gate contact on top (t) or bottom (b). The
# generator centres the cell's bounding box, so the gate sits 0.095 um off the origin.
proc unit_cell {type w l side} {
    set name [string map {. p} "ota_${type}_${w}_${l}_$side"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        set options [list w $w l $l nf 1 m 1 guard 0 topc [expr {$side eq "t"}] \
            botc [expr {$side eq "b"}] viagate 0 doports 0]
        if {$type eq "p"} {
            sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] $options]
        } else {
            sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] $options]
        }
        load ota_devices
    }
    return $name
}

# Contact and gate nets of a line of fingers sharing one diffusion. Each device is
# {gate:side drain source}; contacts alternate drain and source from the given start.
proc fingers {letters devices start} {
    set count [string length $letters]
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        set drain [expr {($k % 2 == 0) == ($start eq "d")}]
        set found {}
        foreach letter [list [string index $letters [expr {$k - 1}]] [string index $letters $k]] {
            if {$letter ne ""} {
                lappend found [lindex [dict get $devices $letter] [expr {$drain ? 1 : 2}]]
            }
        }
        if {[llength [lsort -unique $found]] != 1} {
            error "fingers $letters: contact $k joins [join $found { and }]"
        }
        lappend nets [lindex $found 0]
        if {$k < $count} {
            lappend nets [lindex [dict get $devices [string index $letters $k]] 0]
        }
    }
    return $nets
}

# Place one row of islands centred on x = 0 and record its contacts and gates.
proc row {name type w l yc islands} {
    global island_gap rows
    set pitch [expr {$l + 0.38}]
    set span [expr {([llength $islands] - 1) * $island_gap}]
    foreach island $islands {
        set span [expr {$span + ([llength $island] - 1) / 2 * $pitch}]
    }
    set x [expr {-$span / 2.0}]
    set contacts {}
    set gates {}
    load ota_devices
    foreach island $islands {
        lappend contacts [list $x [lindex $island 0]]
        foreach {gate net} [lrange $island 1 end] {
            lassign [split $gate :] gate_net side
            set centre [expr {$x + $pitch / 2.0}]
            set cell [unit_cell $type $w $l $side]
            set offset [expr {$side eq "t" ? 0.095 : -0.095}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $centre] [um [expr {$yc + $offset}]]
            lappend gates [list $centre $gate_net $side]
            set x [expr {$x + $pitch}]
            lappend contacts [list $x $net]
        }
        set x [expr {$x + $island_gap}]
    }
    dict set rows $name [dict create type $type w $w l $l y $yc contacts $contacts gates $gates]
}

proc row_get {name key} {
    global rows
    return [dict get $rows $name $key]
}

# M1 bar over the gate contacts of one net, stretched to the given x limits
proc gate_bar {name net {left {}} {right {}}} {
    set w [row_get $name w]
    set l [row_get $name l]
    set yc [row_get $name y]
    set xs {}
    foreach gate [row_get $name gates] {
        lassign $gate x gate_net side
        if {$gate_net eq $net} {
            lappend xs $x
            set bar_side $side
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $l / 2.0 + 0.02}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $l / 2.0 - 0.02}]
    if {$left ne ""} {set x1 $left}
    if {$right ne ""} {set x2 $right}
    set sign [expr {$bar_side eq "t" ? 1 : -1}]
    set y1 [expr {$yc + $sign * ($w / 2.0 + 0.14)}]
    set y2 [expr {$yc + $sign * ($w / 2.0 + 0.44)}]
    rect metal1 $x1 $y1 $x2 $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# M1 from every contact on the rail net, and from the dummies' gates, to the tap rail
proc rail_stubs {name net rail_y} {
    set w [row_get $name w]
    set l [row_get $name l]
    set yc [row_get $name y]
    set sign [expr {$rail_y > $yc ? 1 : -1}]
    set inner [expr {$yc + $sign * ($w / 2.0 - 0.2)}]
    foreach contact [row_get $name contacts] {
        lassign $contact x contact_net
        if {$contact_net eq $net} {
            rect metal1 [expr {$x - 0.15}] $inner [expr {$x + 0.15}] $rail_y
        }
    }
    foreach gate [row_get $name gates] {
        lassign $gate x gate_net
        if {$gate_net eq $net} {
            rect metal1 [expr {$x - $l / 2.0 - 0.19}] $inner [expr {$x + $l / 2.0 + 0.19}] $rail_y
        }
    }
}

# M3 bus for a net over its row, via2 on each of its contacts, via3 to its trunk
proc bus {name net offset height} {
    global trunk_x landings
    set yc [expr {[row_get $name y] + $offset}]
    set xs {}
    foreach contact [row_get $name contacts] {
        lassign $contact x contact_net
        if {$contact_net eq $net} {
            lappend xs $x
        }
    }
    set ends $xs
    if {[dict exists $trunk_x $net]} {
        lappend ends [dict get $trunk_x $net]
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.4}] [expr {$yc - $height / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.4}] [expr {$yc + $height / 2.0}]
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    }
    if {[dict exists $trunk_x $net]} {
        via 3 [dict get $trunk_x $net] $yc 2
        dict lappend landings $net $yc
    }
}

proc tap_rail {type y x1 x2} {
    if {$type eq "n"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# The quad's dummies sit at tail, the potential of their well, because p+ at VDD would
# forward-bias into it. Gate pad up to M2 and onto both contact strips.
proc tail_dummy {name index} {
    set w [row_get $name w]
    set l [row_get $name l]
    set yc [row_get $name y]
    lassign [lindex [row_get $name gates] $index] x net side
    set sign [expr {$side eq "t" ? 1 : -1}]
    set pad [expr {$yc + $sign * ($w / 2.0 + 0.29)}]
    set half [expr {$l / 2.0 + 0.19}]
    rect metal1 [expr {$x - $l / 2.0 + 0.02}] [expr {$yc + $sign * ($w / 2.0 + 0.14)}] \
        [expr {$x + $l / 2.0 - 0.02}] [expr {$yc + $sign * ($w / 2.0 + 0.44)}]
    via 1 $x $pad
    rect metal2 [expr {$x - $half - 0.1}] [expr {$pad + $sign * 0.15}] \
        [expr {$x + $half + 0.1}] [expr {$yc + $sign * ($w / 2.0 - 0.5)}]
}

proc label_port {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# devices
set load_devices {P {VBP:b loadp VDD} N {VBP:b loadn VDD}}
set tail_device {T {VBP:b tail VDD}}
set cascode_p {P {VBPC:t OUTP loadp} N {VBPC:t OUTN loadn}}
set pair {A {INP:t foldn tail} B {INN:b foldp tail}}
set cascode_n {P {VBNC:b OUTP foldp} N {VBNC:b OUTN foldn}}
set sinks {P {VBN:t foldp VSS} N {VBN:t foldn VSS}}
set cmfb_sinks {P {CMC:b foldp VSS} N {CMC:b foldn VSS}}

# Vertical plan, top down, by row half-widths: a tap rail 0.95 um from the diffusion it
# feeds, 1.2 um between rows whose gate bars face, 1.0 um from a bar to a tap, and the
# VDD and tail wells 1.8 um apart (NW.b1).
set y_t1 0.0
set y_r1 [expr {$y_t1 - 0.95 - 1.6}]
set y_r2 [expr {$y_r1 - 1.6 - 1.2 - 2.8}]
set y_t2 [expr {$y_r2 - 2.8 - 0.95}]
set y_t3 [expr {$y_t2 - 3.6}]
set y_r3 [expr {$y_t3 - 1.0 - 4.8}]
set y_r4 [expr {$y_r3 - 9.6 - 1.2}]
set y_t4 [expr {$y_r4 - 4.8 - 1.0}]
set y_t5 [expr {$y_t4 - 2.0}]
set y_r5 [expr {$y_t5 - 0.95 - 2.88}]
set y_r6 [expr {$y_r5 - 2.88 - 1.2 - 3.4}]
set y_t6 [expr {$y_r6 - 3.4 - 0.95}]
set y_r7 [expr {$y_t6 - 0.95 - 3.4}]
set y_t7 [expr {$y_r7 - 3.4 - 1.0}]

load ota_devices

# PMOS loads and tail: one VBP mirror row, loads common-centroid about the tail
row loads p 3.2 1.0 $y_r1 [list \
    {VDD VDD:t VDD} \
    [fingers PNNPPNNPPN $load_devices d] \
    [fingers TTTTTTTTTTTTTTTTTTTT $tail_device s] \
    [fingers NPPNNPPNNP $load_devices d] \
    {VDD VDD:t VDD}]

# PMOS cascodes, interdigitated islands with the outputs outside
row cascodes_p p 5.6 0.5 $y_r2 [list \
    {VDD VDD:b VDD} \
    [fingers PP $cascode_p d] [fingers NNNN $cascode_p d] [fingers PPPP $cascode_p d] \
    [fingers NNNN $cascode_p d] [fingers PPPP $cascode_p d] [fingers NN $cascode_p d] \
    {VDD VDD:b VDD}]

# input pair: ABBA and BAAB rows form the common-centroid quad
row pair_top p 9.6 0.7 $y_r3 [list \
    {tail tail:b tail} [fingers ABBAABBAABBA $pair d] {tail tail:t tail}]
row pair_bottom p 9.6 0.7 $y_r4 [list \
    {tail tail:b tail} [fingers BAABBAABBAAB $pair d] {tail tail:t tail}]

# NMOS cascodes, interdigitated islands with the outputs outside
row cascodes_n n 5.76 0.8 $y_r5 [list \
    {VSS VSS:t VSS} \
    [fingers PP $cascode_n d] [fingers NNNN $cascode_n d] [fingers PPPP $cascode_n d] \
    [fingers NNNN $cascode_n d] [fingers PPPP $cascode_n d] [fingers NN $cascode_n d] \
    {VSS VSS:t VSS}]

# Sinks on VBN and on CMC, each pair common-centroid in its own row. The second row
# starts with the other side, so both fold nodes get one row of end contacts.
row sinks n 6.8 3.0 $y_r6 [list \
    {VSS VSS:b VSS} [fingers PNNPPNNPPNNPPNNPPNNP $sinks d] {VSS VSS:b VSS}]
row cmfb_sinks n 6.8 3.0 $y_r7 [list \
    {VSS VSS:t VSS} [fingers NPPNNPPNNPPNNPPNNPPN $cmfb_sinks d] {VSS VSS:t VSS}]

# Flatten the placed devices, then wire in the flat cell: M1 gate bars and tap rails,
# M2 contact strips from the generator, M3 buses along the rows, M4 trunks between them.
flatten ota
load ota
box values 0 0 0 0

# wells and taps
set quad_x [expr {[lindex [lindex [row_get pair_top contacts] end] 0] + 0.35}]
rect nwell [expr {-$edge - 0.62}] [expr {$y_t2 - 0.87}] [expr {$edge + 0.62}] [expr {$y_t1 + 0.87}]
rect nwell [expr {-$quad_x - 0.62}] [expr {$y_t4 - 0.87}] [expr {$quad_x + 0.62}] [expr {$y_t3 + 0.87}]
tap_rail n $y_t1 -$edge $edge
tap_rail n $y_t2 -$edge $edge
tap_rail n $y_t3 -$quad_x $quad_x
tap_rail n $y_t4 -$quad_x $quad_x
tap_rail p $y_t5 -$edge $edge
tap_rail p $y_t6 -$edge $edge
tap_rail p $y_t7 -$edge $edge

# sources and dummies onto the rails
rail_stubs loads VDD $y_t1
rail_stubs cascodes_p VDD $y_t2
rail_stubs cascodes_n VSS $y_t5
rail_stubs sinks VSS $y_t6
rail_stubs cmfb_sinks VSS $y_t6
foreach name {pair_top pair_bottom} {
    tail_dummy $name 0
    tail_dummy $name end
}

# gate bars, bias ports on the left
set bias_y(VBP) [gate_bar loads VBP -$edge]
set bias_y(VBPC) [gate_bar cascodes_p VBPC -$edge]
set bias_y(VBNC) [gate_bar cascodes_n VBNC -$edge]
set bias_y(VBN) [gate_bar sinks VBN -$edge]
set bias_y(CMC) [gate_bar cmfb_sinks CMC -$edge]

# Inputs as a mirrored pair: each joins the bars of its rows through an M2 riser
# just outside the quad, and leaves the block on the top row's bar.
set riser_x [expr {$quad_x + 0.26}]
set inp_top [gate_bar pair_top INP -$edge]
set inp_bottom [gate_bar pair_bottom INP [expr {-$riser_x - 0.15}]]
set inn_top [gate_bar pair_top INN {} $edge]
set inn_bottom [gate_bar pair_bottom INN {} [expr {$riser_x + 0.15}]]
rect metal2 [expr {-$riser_x - 0.15}] $inp_bottom [expr {-$riser_x + 0.15}] $inp_top
rect metal2 [expr {$riser_x - 0.15}] $inn_bottom [expr {$riser_x + 0.15}] $inn_top
foreach {x y} [list -$riser_x $inp_top -$riser_x $inp_bottom $riser_x $inn_top $riser_x $inn_bottom] {
    via 1 $x $y
}

# buses
bus loads loadp 1.15 0.7
bus loads tail 0 0.7
bus loads loadn -1.15 0.7
foreach name {cascodes_p cascodes_n} first {loadp foldp} second {loadn foldn} {
    bus $name OUTP 2.1 0.8
    bus $name $first 0.7 0.8
    bus $name $second -0.7 0.8
    bus $name OUTN -2.1 0.8
}
foreach name {pair_top pair_bottom} {
    bus $name foldn 3.0 2.0
    bus $name tail 0 2.0
    bus $name foldp -3.0 2.0
}
foreach name {sinks cmfb_sinks} {
    bus $name foldp 1.5 2.0
    bus $name foldn -1.5 2.0
}

# tail well taps onto the tail trunk
foreach y [list $y_t3 $y_t4] {
    stack 0 $y 4
    dict lappend landings tail $y
}

# trunks
dict for {net x} $trunk_x {
    set ys [dict get $landings $net]
    rect metal4 [expr {$x - 0.5}] [expr {[tcl::mathfunc::min {*}$ys] - 0.35}] \
        [expr {$x + 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.35}]
}

# supply trunks at both edges
foreach x [list [expr {-$edge + 0.7}] [expr {$edge - 0.7}]] {
    foreach y [list $y_t1 $y_t2 $y_t5 $y_t6 $y_t7] {
        stack $x $y 4
    }
    rect metal4 [expr {$x - 0.5}] [expr {$y_t2 - 0.35}] [expr {$x + 0.5}] [expr {$y_t1 + 0.35}]
    rect metal4 [expr {$x - 0.5}] [expr {$y_t7 - 0.35}] [expr {$x + 0.5}] [expr {$y_t5 + 0.35}]
}

# ports
label_port VDD metal1 [expr {-$edge + 2.0}] $y_t1
label_port VSS metal1 [expr {-$edge + 2.0}] $y_t7
label_port INP metal1 [expr {-$edge + 0.2}] $inp_top
label_port INN metal1 [expr {$edge - 0.2}] $inn_top
label_port OUTP metal4 -10 $y_t3
label_port OUTN metal4 10 $y_t3
foreach net {VBP VBPC VBNC VBN CMC} {
    label_port $net metal1 [expr {-$edge + 0.2}] $bias_y($net)
}

select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
