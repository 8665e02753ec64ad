# Mismatch figures of the hold bench from the run folders of `make mismatch`, as one RST table

if {[llength $argv] != 1} {
    error "usage: mismatch_table.tcl HOLD_RUN_FOLDER"
}
set root [lindex $argv 0]

source [file join [file dirname [info script]] run_figures.tcl]

# Folders in corner order, each nominal run ahead of its samples
proc sample_number {name} {
    if {[regexp {_sample_(\d+)$} $name -> number]} {
        return $number
    }
    return 0
}
set folders {}
foreach corner {tt ff_m40} {
    set names [glob -nocomplain -tails -directory $root -type d $corner ${corner}_sample_*]
    foreach name [lsort -command {apply {{a b} {
        expr {[sample_number $a] - [sample_number $b]}
    }}} $names] {
        lappend folders $name
    }
}
if {![llength $folders]} {
    error "no hold runs under $root"
}

puts ".. list-table::\n   :header-rows: 1\n"
foreach heading {run held_samples sfdr_db aperture_ns "common mode - VCM, worst (mV)"} {
    puts [expr {$heading eq "run" ? "   * - $heading" : "     - $heading"}]
}

set missing 0
foreach name $folders {
    set figures [run_figures [file join $root $name]]
    set worst [run_worst_common_mode [file join $root $name]]
    puts "   * - $name"
    foreach figure {held_samples sfdr_db aperture_ns} {
        if {[dict exists $figures $figure]} {
            puts "     - [dict get $figures $figure]"
        } else {
            puts "     - no value"
            incr missing
        }
    }
    if {$worst eq ""} {
        puts "     - no value"
        incr missing
    } else {
        puts "     - [format %.1f $worst]"
    }
}
if {$missing} {
    puts stderr "$missing figures had no value"
    exit 1
}
