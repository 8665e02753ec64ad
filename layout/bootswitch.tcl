# Bootstrapped input switch, one side: a row of devices over a wiring channel over the boost capacitor

drc off
snap internal
units microns

load bootswitch -silent
box values 0 0 0 0

source [file join [file dirname [info script]] common shapes.tcl]

# one via cut from metal n to n + 1, both metals run vertically through it
proc via {level x y} {
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Device row. Every device sits in its own guard ring, and the ring bottoms line
# up on y = 0. The rings stand further off the devices than the generator's
# default, to leave room for the gate vias under the gate contacts.
set row_x 0.0
set devices [dict create]

proc device {name type w l nf nets {space 1.0} {strips 1}} {
    global row_x devices
    set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf $nf m 1 \
        guard 1 topc 0 botc 1 conn_gates 1 viagate 0 set_y_to_guard 1.0 full_metal $strips \
        viasrc [expr {100 * $strips}] viadrn [expr {100 * $strips}] doports 0]
    load $cell
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    load bootswitch
    set half_width [expr {($x2 - $x1) / 2.0}]
    set x [expr {$row_x + $space + $half_width}]
    set y [expr {-$y1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    set row_x [expr {$x + $half_width}]
    dict set devices $name [dict create x $x y $y w $w pitch [expr {$l + 0.38}] nf $nf \
        half_width $half_width nets $nets strips $strips]
}

# nets: contacts counted from the left alternate between the first two, then gate, then ring
device Mdrive_p      p 2   0.5 1  {drive VDD EN VDD} 0.0
device Mrelease_up    n 2   0.6 1  {EN_B release EN_B VSS} 4.0
device Mrelease_down  n 4   0.6 2  {VSS release clamp VSS}
device Mdischarge     n 5   0.6 2  {VSS clamp EN_B VSS}
device Mprecharge     n 4   0.6 2  {VDD clamp EN VSS}
device Mground        n 4   0.6 8  {VSS bottom release VSS}
device Mdrive_en      n 2   0.6 1  {dmid dlow EN VSS}
device Mdrive_cascode n 4   0.6 3  {dmid drive VDD VSS}
device Mdrive_n       n 4   0.6 4  {bottom dlow gate VSS}
device Mbottom        n 4   0.6 4  {bottom IN gate VSS}
device Mswitch        n 5   0.6 30 {OUT IN gate VSS} 1.0 0
device Mprotect       n 4   0.6 8  {clamp gate VDD VSS}
device Mtop_cascode   p 4   0.5 8  {mid gate bottom top} 3.0
device Mtop           p 4   0.5 8  {top mid drive top}
device Mcharge        p 4   0.5 4  {top VDD mid top}
device Mtie           p 0.5 1.0 1  {drive top mid top}
set row_top 0.0
dict for {name device} $devices {
    set row_top [expr {max($row_top, 2.0 * [dict get $device y])}]
}

# Channel under the row: Metal3 lanes, nearest the row first, each shared by nets
# that never meet along x (checked below). EN and the switch gate take the first
# lane, which keeps their vias short: EN loads phase_gen, and the gate vias run
# beside the IN strips.
set lanes {
    {EN 0.3 gate 0.8}
    {EN_B 0.3 dlow 0.3 top 0.6}
    {release 0.3 dmid 0.3 mid 0.3}
    {bottom 0.6}
    {clamp 0.3}
    {VSS 0.3}
    {drive 0.3}
    {VDD 0.3}
    {IN 1.0}
}
set y -1.0
set tracks {}
foreach lane $lanes {
    set width 0.0
    foreach {net w} $lane {
        set width [expr {max($width, $w)}]
    }
    set y [expr {$y - 0.4 - $width / 2.0}]
    foreach {net w} $lane {
        set track($net) $y
        set reach($net) {}
        lappend tracks $net $w
    }
    set y [expr {$y - $width / 2.0}]
}
set channel_bottom [expr {$y - 0.3}]

# OUT leaves the switch upwards, away from the IN strips, to a bar over the row.
# The switch has Metal1 alone on its contacts, and its vias sit at the far ends,
# which keeps IN and OUT apart to 7 fF.
set track(OUT) [expr {$row_top + 1.0}]
set reach(OUT) {}

# Metal2 from a point of the row down to its net's track (up for OUT), via2 there
proc drop {net x y} {
    global track reach
    rect metal2 [expr {$x - 0.1}] $track($net) [expr {$x + 0.1}] $y
    via 2 $x $track($net)
    lappend reach($net) $x
}

dict for {name device} $devices {
    dict with device {
        lassign $nets even odd gate ring
        # source and drain contacts
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $odd : $even}]
            set end [expr {$net eq "OUT" ? $y + $w / 2.0 - 0.125 : $y - $w / 2.0 + 0.315}]
            if {!$strips} {
                via 1 $xc $end
            }
            drop $net $xc $end
        }
        # gate: a via under the gate bar between every pair of contacts
        set bar [expr {$y - $w / 2.0 - 0.125}]
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$xg - 0.15}] [expr {$bar - 0.55}] [expr {$xg + 0.15}] $bar
            via 1 $xg [expr {$bar - 0.4}]
            drop $gate $xg [expr {$bar - 0.4}]
        }
        # ring from both sides, 1 um up, where the switch's ring has its contacts too
        foreach xr [list [expr {$x - $half_width}] [expr {$x + $half_width}]] {
            rect metal1 [expr {$xr - 0.15}] 0.75 [expr {$xr + 0.15}] 1.25
            via 1 $xr 1.0
            drop $ring $xr 1.0
        }
    }
}

# Boost capacitor: five 30 um units in a row under the channel, bottom plates
# joined into one Metal5 sheet and top plates linked on TopMetal1
set unit [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 doports 0]
set unit_pitch 31.8
set mim_top [expr {$channel_bottom - 3.0}]
set mim_y [expr {$mim_top - 15.6}]
for {set i 0} {$i < 5} {incr i} {
    set unit_x($i) [expr {15.6 + $i * $unit_pitch}]
    box values [um $unit_x($i)] [um $mim_y] [um $unit_x($i)] [um $mim_y]
    getcell $unit child 0 0
}
rect metal5 0 [expr {$mim_y - 15.6}] [expr {$unit_x(4) + 15.6}] $mim_top
for {set i 0} {$i < 4} {incr i} {
    rect metal6 [expr {$unit_x($i) + 13.8}] [expr {$mim_y - 5.0}] \
        [expr {$unit_x([expr {$i + 1}]) - 13.8}] [expr {$mim_y + 5.0}]
}

# Metal4 from the tracks down to the plates, three drops a plate, each 0.8 um
# wide with two cuts. The top plate comes up to a Metal5 island over the sheet
# on a TopMetal1 tab.
proc plate_drop {net x y} {
    global track reach
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$track($net) + 0.15}]
    foreach dx {-0.25 0.25} {
        via 3 [expr {$x + $dx}] $track($net)
        via 4 [expr {$x + $dx}] $y
    }
    lappend reach($net) [expr {$x - 0.25}] [expr {$x + 0.25}]
}
foreach x {24.0 42.0 60.0} {
    plate_drop bottom $x [expr {$mim_top - 0.3}]
}
foreach x {70.0 80.0 90.0} {
    set island [expr {$mim_top + 0.8}]
    rect metal5 [expr {$x - 0.5}] $island [expr {$x + 0.5}] [expr {$island + 1.7}]
    plate_drop top $x [expr {$island + 0.35}]
    rect via5 [expr {$x - 0.31}] [expr {$island + 0.8}] [expr {$x + 0.31}] [expr {$island + 1.42}]
    rect metal6 [expr {$x - 1.0}] [expr {$mim_y + 13.0}] [expr {$x + 1.0}] [expr {$island + 2.0}]
}

# tracks from their leftmost to their rightmost drop, nets of one lane kept apart
foreach {net width} [concat $tracks OUT 1.0] {
    set xs [lsort -real $reach($net)]
    set span($net) [list [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]]
    set half [expr {$width / 2.0}]
    rect metal3 [lindex $span($net) 0] [expr {$track($net) - $half}] \
        [lindex $span($net) 1] [expr {$track($net) + $half}]
}
foreach lane $lanes {
    set nets [dict keys $lane]
    for {set i 1} {$i < [llength $nets]} {incr i} {
        set left [lindex $nets [expr {$i - 1}]]
        set right [lindex $nets $i]
        if {[lindex $span($left) 1] + 0.3 > [lindex $span($right) 0]} {
            error "lane of $left and $right: the tracks meet"
        }
    }
}

# ports
proc pin {net x} {
    global track
    box values [um [expr {$x - 0.1}]] [um [expr {$track($net) - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$track($net) + 0.1}]]
    label $net c metal3
    port make
}
foreach net {VDD VSS EN EN_B IN OUT} {
    pin $net [lindex [lsort -real $reach($net)] 0]
}

select top cell
file mkdir build/layout
gds write build/layout/bootswitch.gds
quit -noprompt
