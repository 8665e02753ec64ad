# stress.tcl on a small netlist with hand-set terminal voltages

source [file join [file dirname [info script]] cases support.tcl]

set stress_netlist [file join $cases_directory stress_netlist.spice]
set stress_cells [file join $cases_directory stress_cells.spice]

# Every device well inside its ratings, with xlv closest (|vgs| 1.2 V against 1.65 V)
set stress_levels {
    vdd 3.3 lvd 0.6 lvg 1.2 gate 1.2 sgate 1.2 lvin 0.8
    xdut.out 1.0 xdut.mid 1.0 xdut.xfollow.inner 0.2
}

# Five points 1 ns apart, peaks as {node point value}
proc stress_case {name peaks {leave_out {}}} {
    set times {0.0 1e-9 2e-9 3e-9 4e-9}
    set record [dict create time $times]
    foreach {node level} $::stress_levels {
        if {$node ni $leave_out} {
            dict set record $node [lrepeat [llength $times] $level]
        }
    }
    foreach peak $peaks {
        lassign $peak node point value
        dict set record $node [lreplace [dict get $record $node] $point $point $value]
    }
    set path [scratch_path $name.raw]
    raw_write $path "stress test record" $record binary
    return $path
}

proc stress {raw {netlist ""}} {
    if {$netlist eq ""} {
        set netlist $::stress_netlist
    }
    return [run_post stress $netlist $raw]
}

proc worst_lines {result} {
    return [regexp -all -inline -line {^worst \d+: .*$} [dict get $result stdout]]
}

proc failure {result} {
    list [dict get $result status] [regexp -line {^\w+ = } [dict get $result stdout]] [dict get $result stderr]
}

# Copy of the test netlist with some lines changed, beside its cells
proc netlist_variant {name map} {
    set channel [open $::stress_netlist]
    set text [read $channel]
    close $channel
    file copy -force $::stress_cells [scratch_path stress_cells.spice]
    set path [scratch_path $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

# Margins and the worst pick
test stress-1.1 {all devices inside their ratings} -body {
    set result [stress [stress_case base {}]]
    list [dict get $result status] [figure_values $result rating_margin_v] \
        [figure_values $result devices_checked] [stray_lines $result] [lindex [worst_lines $result] 0]
} -result {0 0.4500 5 {} {worst 1: xlv (sg13_lv_nmos 1.00/0.13 um): |vgs| 1.2000 V at 0.000 ns against 1.650 V, margin 0.4500 V}}

test stress-1.2 {lv device exactly at both ratings} -body {
    set result [stress [stress_case exact {{lvd 1 1.5} {lvg 2 1.65}}]]
    list [dict get $result status] [figure_values $result rating_margin_v]
} -result {0 0.0000}

test stress-1.3 {lv drain 1 mV over} -body {
    set result [stress [stress_case over {{lvd 1 1.501}}]]
    list [dict get $result status] [figure_values $result rating_margin_v] [lindex [worst_lines $result] 0]
} -result {0 -0.0010 {worst 1: xlv (sg13_lv_nmos 1.00/0.13 um): |vds| 1.5010 V at 1.000 ns against 1.500 V, margin -0.0010 V}}

test stress-1.4 {gate to drain counts as well} -body {
    set result [stress [stress_case gate_drain {{lvd 2 -0.5}}]]
    list [figure_values $result rating_margin_v] [lindex [worst_lines $result] 0]
} -result {-0.0500 {worst 1: xlv (sg13_lv_nmos 1.00/0.13 um): |vgd| 1.7000 V at 2.000 ns against 1.650 V, margin -0.0500 V}}

test stress-1.5 {long hv nmos above 3.3 V passes} -body {
    set result [stress [stress_case long {{gate 2 3.5}}]]
    list [figure_values $result rating_margin_v] [lindex [worst_lines $result] 0]
} -result {0.1300 {worst 1: xdut.xlong (sg13_hv_nmos 2.00/0.60 um): |vgs| 3.5000 V at 2.000 ns against 3.630 V, margin 0.1300 V}}

test stress-1.6 {short hv nmos above 3.3 V fails} -body {
    set result [stress [stress_case short {{sgate 2 3.4}}]]
    list [dict get $result status] [figure_values $result rating_margin_v] [lindex [worst_lines $result] 0]
} -result {0 -0.1000 {worst 1: xdut.xshort (sg13_hv_nmos 2.00/0.45 um): |vgs| 3.4000 V at 2.000 ns against 3.300 V for L 0.45 um, under 0.60 um, margin -0.1000 V}}

test stress-1.7 {short hv nmos just under 3.3 V} -body {
    figure_values [stress [stress_case short_under {{sgate 3 3.29}}]] rating_margin_v
} -result 0.0100

test stress-1.8 {hv pmos at the shortest long length} -body {
    set result [stress [stress_case pmos {{vdd 2 3.6} {gate 2 0.0}}]]
    list [figure_values $result rating_margin_v] [lindex [worst_lines $result] 0]
} -result {0.0300 {worst 1: xdut.xp (sg13_hv_pmos 4.00/0.50 um): |vgs| 3.6000 V at 2.000 ns against 3.630 V, margin 0.0300 V}}

test stress-1.9 {top device worse than the inner one} -body {
    set result [stress [stress_case order_a {{lvd 1 1.4} {xdut.mid 3 1.5}}]]
    list [figure_values $result rating_margin_v] [lrange [worst_lines $result] 0 1]
} -result {0.1000 {{worst 1: xlv (sg13_lv_nmos 1.00/0.13 um): |vds| 1.4000 V at 1.000 ns against 1.500 V, margin 0.1000 V} {worst 2: xdut.xfollow.xn (sg13_lv_nmos 0.50/0.13 um): |vds| 1.3000 V at 3.000 ns against 1.500 V, margin 0.2000 V}}}

test stress-1.10 {inner device worse than the top one} -body {
    set result [stress [stress_case order_b {{lvd 1 1.3} {xdut.mid 3 1.6}}]]
    list [figure_values $result rating_margin_v] [lrange [worst_lines $result] 0 1]
} -result {0.1000 {{worst 1: xdut.xfollow.xn (sg13_lv_nmos 0.50/0.13 um): |vds| 1.4000 V at 3.000 ns against 1.500 V, margin 0.1000 V} {worst 2: xlv (sg13_lv_nmos 1.00/0.13 um): |vds| 1.3000 V at 1.000 ns against 1.500 V, margin 0.2000 V}}}

test stress-1.11 {five devices listed, counted by model} -body {
    set result [stress [scratch_path base.raw]]
    list [llength [worst_lines $result]] [regexp -inline -line {^checked .*$} [dict get $result stdout]]
} -result {5 {{checked 2 sg13_lv_nmos, 2 sg13_hv_nmos, 1 sg13_hv_pmos}}}

# Checks that can't run
test stress-2.1 {missing node} -body {
    failure [stress [stress_case missing {} {xdut.xfollow.inner}]]
} -match glob -result "1 0 {stress: *missing.raw lacks 1 device nodes, so not every device can be judged:\n  xdut.xfollow.inner (xdut.xfollow.xn)}"

test stress-2.2 {device that cannot be judged} -body {
    failure [stress [scratch_path base.raw] [netlist_variant clamp {cap_cmim nmoscl_2}]]
} -result {1 0 {stress: xload: subcircuit nmoscl_2 is neither in the netlist nor a kit device that can be judged}}

test stress-2.3 {missing rating} -body {
    failure [stress [scratch_path base.raw] [netlist_variant no_rating {{.param stress_hv_pmos_lmin = 0.5u} {}}]]
} -result {1 0 {stress: the netlist has no .param stress_hv_pmos_lmin, so there is no rating to judge against}}

test stress-2.4 {unknown length parameter} -body {
    failure [stress [scratch_path base.raw] [netlist_variant no_length {{.param unit_length = 0.45u} {}}]]
} -result {1 0 {stress: xdut: length: unknown parameter 'unit_length' in '{unit_length}'}}

test stress-2.5 {plain MOS element} -body {
    failure [stress [scratch_path base.raw] [netlist_variant plain {xload {m1 vdd vdd 0 0 nch w=1u l=1u}}]]
} -match glob -result {1 0 {stress: *plain.spice: m1 is a MOS element outside the kit's subcircuits, which is not judged}}

# Hold run after the ramps, from a synthetic capture record with the device
# nets added and the phase nets named as in the deck
proc stress_hold_case {name args} {
    set case [synthetic_record captures 12 ramps {100e-9 200e-9} {*}$args]
    set record [dict get $case record]
    foreach {old new} {phi1e xdut.phi1e phi2 xdut.phi2 vcm xdut.vcm} {
        dict set record $new [dict get $record $old]
        dict unset record $old
    }
    set count [llength [dict get $record time]]
    foreach {node level} $::stress_levels {
        if {![dict exists $record $node]} {
            dict set record $node [lrepeat $count $level]
        }
    }
    set path [scratch_path $name.raw]
    raw_write $path "stress test record" $record binary
    return $path
}

proc stress_hold {raw minimum} {
    return [run_post stress --vdd 3.3 --vddl 1.2 --captures $minimum $::stress_netlist $raw]
}

test stress-4.1 {captures after VDDL is up} -body {
    set result [stress_hold [stress_hold_case hold] 8]
    list [dict get $result status] [figure_values $result rating_margin_v] \
        [llength [regexp -all -inline -line {^capture \d+ at} [dict get $result stdout]]] [stray_lines $result]
} -result {0 0.4500 10 {}}

test stress-4.2 {too few captures} -body {
    failure [stress_hold [scratch_path hold.raw] 11]
} -result {1 0 {stress: 10 complete captures after VDDL is up at 198.000 ns, 11 expected}}

test stress-4.3 {lost phi1e fall} -body {
    failure [stress_hold [stress_hold_case hold_lost faults {{no_phi1e 6}}] 8]
} -result "1 0 {stress: capture check failed:\n  window 4 (530.300 ns) holds 0 phi1e falls where exactly one is expected}"

test stress-4.4 {record without the phase nets} -body {
    failure [stress_hold [scratch_path base.raw] 8]
} -result {1 0 {stress: the record lacks clk, which the capture check needs}}

test stress-4.5 {the worst of several records} -body {
    set low [stress_case two_low {{lvd 1 1.501}}]
    set high [stress_case two_high {{lvd 1 1.4}}]
    list [figure_values [run_post stress $::stress_netlist $high $low] rating_margin_v] \
        [figure_values [run_post stress $::stress_netlist $low $high] rating_margin_v]
} -result {-0.0010 -0.0010}

test stress-4.6 {the capture count applies to the first record alone} -body {
    set result [run_post stress --vdd 3.3 --vddl 1.2 --captures 8 $::stress_netlist \
                    [scratch_path hold.raw] [scratch_path base.raw]]
    list [dict get $result status] [figure_values $result rating_margin_v]
} -result {0 0.4500}

test stress-4.7 {a missing second record fails} -body {
    failure [run_post stress $::stress_netlist [scratch_path base.raw] [scratch_path nothing.raw]]
} -match glob -result {1 0 *nothing.raw*}

# Save list for the deck
test stress-3.1 {every terminal but ground, switching back to the deck's circuit} -body {
    set output [scratch_path saves.cir]
    set result [run_post stress saves $stress_netlist $output]
    set channel [open $output]
    set text [read $channel]
    close $channel
    list [dict get $result status] [split [string trim $text] "\n"]
} -result {0 {{* stress: terminal nodes of every MOS device} .control {setcirc 2} {save gate lvd lvg lvin sgate vdd xdut.mid xdut.out xdut.xfollow.inner} .endc .end}}

test stress-3.2 {names are taken from the run folder} -setup {
    set folder [scratch_path run]
    file mkdir $folder
    file copy -force $stress_netlist [file join $folder run.sp]
    file copy -force $stress_cells [file join $folder stress_cells.spice]
    file copy -force [scratch_path pmos.raw] [file join $folder stress.raw]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    set result [run_post stress]
    set saves [run_post stress saves run.sp saves.cir]
    list [figure_values $result rating_margin_v] [dict get $saves status] [file exists [file join $folder saves.cir]]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0.0300 0 1}

finish_tests
