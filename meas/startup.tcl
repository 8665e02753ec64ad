# Start-up time from the supply ramp to a settled held value

source [file join [file dirname [info script]] post.tcl]

set settled_band 0.5e-3

# Time after which a supply stays above the fraction of its final value
proc supply_settled_time {times values fraction} {
    set threshold [expr {$fraction * [lindex $values end]}]
    for {set i [expr {[llength $values] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $values $i] < $threshold} {
            break
        }
    }
    if {$i < 0} {
        return [lindex $times 0]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

proc startup_time {path vdd vddl} {
    global capture_vectors settled_band
    set record [raw_record $path [concat $capture_vectors vdd vddl]]
    set times [dict get $record time]

    # Supplies
    foreach name {vdd vddl} nominal [list $vdd $vddl] {
        set final [lindex [dict get $record $name] end]
        if {abs($final / $nominal - 1) > 0.05} {
            error [format "%s: %s ends at %.3f V, not near the %.3f V of the thresholds" $path $name $final $nominal]
        }
    }
    set start [expr {max([supply_settled_time $times [dict get $record vdd] 0.9],
                         [supply_settled_time $times [dict get $record vddl] 0.9])}]
    puts [format "both supplies above 90%% from %.3f ns" [expr {$start * 1e9}]]

    # Captures after the ramp
    lassign [post_captures $record $vdd $vddl $start] captures readings
    set last [expr {[llength $captures] - 1}]
    if {$last < 1} {
        error "$path: fewer than two captures after the supplies settle"
    }

    # Final value against the input level
    set final [dict get [lindex $readings end] held]
    set level [wave_at $times [dict get $record vin] [dict get [lindex $captures end] edge]]
    fit_require_all [fit_levels [list $level] [list $final]] $last
    capture_check_common_mode [lrange $readings end end]

    # First reading from which all stay in the band
    set first $last
    while {$first > 0 && abs([dict get [lindex $readings $first-1] held] - $final) <= $settled_band} {
        incr first -1
    }
    if {$first == $last} {
        error "$path: the last two readings differ by more than [expr {$settled_band * 1e3}] mV, so the output has not settled"
    }
    return [expr {([dict get [lindex $readings $first] time] - $start) * 1e9}]
}

post_run startup {
    set options [post_options $argv {}]
    lassign [post_supplies $options] vdd vddl
    set figures {}
    set number 0
    foreach path [post_raw_paths $options] {
        puts "raw file [incr number]"
        lappend figures startup_ns [startup_time $path $vdd $vddl] %.2f
    }
    post_figures $figures
}
