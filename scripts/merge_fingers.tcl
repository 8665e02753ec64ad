# Merges the parallel fingers of an extracted netlist into one device each, for simulation speed.
# Magic extracts every finger as a device of its own, so a drawn block carries ten times the devices
# of its schematic. Fingers in parallel (one model, gate, bulk and length, the same drain and source in
# either order) become one device with the summed width and junctions and ng fingers, as the
# schematic writes them. Capacitors, cap_cmim and every other line pass unchanged.

proc value_of {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        error "unreadable value $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

if {[llength $argv] != 2} {
    error "usage: merge_fingers.tcl EXTRACTED OUTPUT"
}
lassign $argv input output
set channel [open $input]
set lines [split [read $channel] "\n"]
close $channel
if {[lsearch -glob $lines {+*}] >= 0} {
    error "$input has continuation lines, which this merge does not read"
}

set groups [dict create]
set order {}
set others {}
set devices 0
foreach line $lines {
    set words [split [regsub -all {\s+} [string trim $line] " "] " "]
    lassign $words name drain gate source bulk model
    if {![string match {X*} $line] || ![string match {sg13_*mos} $model]} {
        lappend others $line
        continue
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key text]} {
            error "$input: unreadable parameter '$word' in $name"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            error "$input: $name has no $key"
        }
    }
    incr devices
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk [dict get $parameters l] {*}$ends]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create drain $drain source $source gate $gate bulk $bulk \
            model $model l [dict get $parameters l] w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0 \
            extra [dict remove $parameters w l ad as pd ps ng m]]
    }
    set group [dict get $groups $key]
    set fingers 1
    if {[dict exists $parameters ng]} {
        set fingers [expr {int([dict get $parameters ng])}]
    }
    if {[dict exists $parameters m]} {
        error "$input: $name has a multiplier, which this merge does not expect"
    }
    dict set group ng [expr {[dict get $group ng] + $fingers}]
    dict set group w [expr {[dict get $group w] + [value_of [dict get $parameters w]]}]

    # Junctions follow the group's own drain and source
    set swap [expr {$drain ne [dict get $group drain]}]
    foreach {own other} {ad as pd ps} {
        set from_own [value_of [dict get $parameters $own]]
        set from_other [value_of [dict get $parameters $other]]
        if {$swap} {
            lassign [list $from_other $from_own] from_own from_other
        }
        dict set group $own [expr {[dict get $group $own] + $from_own}]
        dict set group $other [expr {[dict get $group $other] + $from_other}]
    }
    dict set groups $key $group
}

set out [open $output w]
set index 0
foreach line $others {
    if {[string match {.ends*} $line]} {
        foreach key $order {
            set group [dict get $groups $key]
            set words [list X$index [dict get $group drain] [dict get $group gate] [dict get $group source] \
                           [dict get $group bulk] [dict get $group model]]
            foreach parameter {ad pd as ps} {
                lappend words [format "%s=%.6g" $parameter [dict get $group $parameter]]
            }
            lappend words [format "w=%.6g" [dict get $group w]] l=[dict get $group l] ng=[dict get $group ng]
            dict for {parameter text} [dict get $group extra] {
                lappend words $parameter=$text
            }
            puts $out [join $words " "]
            incr index
        }
    }
    puts $out $line
}
close $out
puts "$input: $devices devices merged into [llength $order]"
