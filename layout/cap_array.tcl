# cap_array: 2 x 16 cap_cmim units of 125 fF, common centroid, dummy ring

# The Vmim contact covers 75% of the plate width, so TopMetal1 is 6.51 um
# wide and leaves room for a top-plate link down each column gap.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 9.08 l 9.08 ccov 75 doports 0]
set pitch 12.28

load cap_array -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# every shape comes with its image turned half a turn about the centre,
# which belongs to the other side
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc xpos {column} { global pitch; expr {($column - 3.5) * $pitch} }
proc ypos {row} { global pitch; expr {(1.5 - $row) * $pitch} }

# Rows 0..3 from the top, columns 0..7:
#   P P N N N N P P
#   P P N N N N P P
#   N N P P P P N N
#   N N P P P P N N
proc side {row column} {
    expr {(($row < 2) == ($column < 2 || $column > 5)) ? "P" : "N"}
}

set xedge [expr {[xpos 8] + 8.14}]
set yedge [expr {[ypos -1] + 8.14}]

# units, with dummies in the outer ring
set count(P) 0
set count(N) 0
set dummies 0
for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        box values [xpos $column]um [ypos $row]um [xpos $column]um [ypos $row]um
        getcell $unit child 0 0
        if {$row < 0 || $row > 3 || $column < 0 || $column > 7} {
            identify D$dummies
            incr dummies
        } else {
            set s [side $row $column]
            identify C$s$count($s)
            incr count($s)
        }
    }
}

# VSS: Metal5 and TopMetal1 frames joined by TopVia1, holding the dummy plates
rect m5 -$xedge -$yedge $xedge $yedge
box values [expr {[xpos -1] + 5.14}]um [expr {[ypos 4] + 5.14}]um [expr {[xpos 8] - 5.14}]um [expr {[ypos -1] - 5.14}]um
erase m5
set xin [expr {[xpos 8] + 3.1}]
set yin [expr {[ypos -1] + 3.1}]
rect m6 -$xedge -$yedge $xedge -$yin
rect m6 -$xedge $yin $xedge $yedge
rect m6 -$xedge -$yedge -$xin $yedge
rect m6 $xin -$yedge $xedge $yedge
set xvia [expr {$xedge - 0.4}]
set yvia [expr {$yedge - 0.4}]
rect via5 -$xvia -$yvia [expr {-$xvia + 1.8}] $yvia
rect via5 [expr {$xvia - 1.8}] -$yvia $xvia $yvia
rect via5 -$xvia -$yvia $xvia [expr {-$yvia + 1.8}]
rect via5 -$xvia [expr {$yvia - 1.8}] $xvia $yvia

# plates of neighbouring units of one side joined on TopMetal1 and Metal5
for {set row 0} {$row <= 3} {incr row} {
    for {set column 0} {$column <= 7} {incr column} {
        set x [xpos $column]
        set y [ypos $row]
        if {$column < 7 && [side $row $column] eq [side $row [expr {$column + 1}]]} {
            set next [xpos [expr {$column + 1}]]
            rect m6 [expr {$x + 3.2}] [expr {$y - 1.0}] [expr {$next - 3.2}] [expr {$y + 1.0}]
            rect m5 [expr {$x + 5.0}] [expr {$y - 1.0}] [expr {$next - 5.0}] [expr {$y + 1.0}]
        }
        if {$row < 3 && [side $row $column] eq [side [expr {$row + 1}] $column]} {
            set next [ypos [expr {$row + 1}]]
            rect m6 [expr {$x - 1.0}] [expr {$next + 3.2}] [expr {$x + 1.0}] [expr {$y - 3.2}]
            rect m5 [expr {$x - 1.0}] [expr {$next + 5.0}] [expr {$x + 1.0}] [expr {$y - 5.0}]
        }
    }
}

# The blocks of each side meet only at two corners, where the P and N links
# must cross. At the left corner P runs down the column gap on TopMetal1 over
# Metal5 and N along the row gap on TopMetal2 over Metal4, so each side's own
# bottom-plate link lies between its top-plate link and the other side's.
# Via4 stays 0.81 um clear of every MIM, the kit's MIM.i spacing.
set cx [xpos 1.5]
proc near {layer x1 y1 x2 y2} {
    global cx
    pair $layer [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
}

# shapes relative to the left crossing
near m6 -0.85 -3.5 0.85 3.5
near m6 -3.385 1.8 0.85 3.5
near m6 -0.85 -3.5 3.385 -1.8
near m5 -0.4 -1.6 0.4 1.6
near m5 -1.1 1.0 0.4 1.6
near m5 -0.4 -1.6 1.1 -1.0
near m7 -4.835 -1.0 4.835 1.0
near m7 2.835 -1.0 4.835 4.2
near m7 -4.835 -4.2 -2.835 1.0
near via6 2.885 1.8 4.785 3.7
near via6 -4.785 -3.7 -2.885 -1.8
near m5 1.3 -0.35 2.3 1.05
near m5 -2.3 -1.05 -1.3 0.35
near m4 -2.3 -0.35 2.3 0.35
near via4 1.4 -0.25 2.2 0.25
near via4 -2.2 -0.25 -1.4 0.25

# top plates leave from the middle of the block on TopMetal2 between two
# dummies, SUMP at the bottom and SUMN at the top
set y [ypos 3]
pair m7 -1.0 -$yedge 1.0 [expr {$y + 1.0}]
pair via6 -0.95 [expr {$y - 0.95}] 0.95 [expr {$y + 0.95}]

# bottom plates leave from the corners of the block on Metal4 under the
# dummy rows, BPP at the top and BPN at the bottom. The port is tapped at the
# middle of the bus, which gives every unit the same loop length from its
# SUM port to its BP port.
set y [ypos 0]
foreach column {0 7} {
    set x [xpos $column]
    pair m5 [expr {$x - 1.5}] [expr {$y + 5.0}] [expr {$x + 1.5}] [expr {$y + 6.5}]
    pair m4 [expr {$x - 1.5}] [expr {$y + 5.3}] [expr {$x + 1.5}] [expr {[ypos -1] + 1.0}]
    pair via4 [expr {$x - 1.3}] [expr {$y + 5.35}] [expr {$x + 1.3}] [expr {$y + 6.4}]
}
set y [ypos -1]
set x [xpos 4.5]
pair m4 [expr {[xpos 0] - 1.5}] [expr {$y - 1.0}] [expr {[xpos 7] + 1.5}] [expr {$y + 1.0}]
pair m4 -1.0 $y 1.0 [expr {$y + 3.8}]
pair m4 -1.0 [expr {$y + 1.8}] [expr {$x + 1.0}] [expr {$y + 3.8}]
pair m4 [expr {$x - 1.0}] [expr {$y + 1.8}] [expr {$x + 1.0}] $yedge

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin SUMP m7 -1.0 -$yedge 1.0 [expr {-$yedge + 2.0}]
pin SUMN m7 -1.0 [expr {$yedge - 2.0}] 1.0 $yedge
pin BPP m4 [expr {$x - 1.0}] [expr {$yedge - 2.0}] [expr {$x + 1.0}] $yedge
pin BPN m4 [expr {-$x - 1.0}] -$yedge [expr {-$x + 1.0}] [expr {-$yedge + 2.0}]
pin VSS m5 [expr {-$xedge + 2.5}] -1.0 [expr {-$xedge + 2.9}] 1.0

gds write build/layout/cap_array.gds
quit -noprompt
