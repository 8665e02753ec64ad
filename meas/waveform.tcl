# Waveform lookup and threshold edges

proc wave_at {times values time} {
    set last [expr {[llength $times] - 1}]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || ($index == $last && $time > [lindex $times $last])} {
        error [format "%.3f ns lies outside the record (%.3f to %.3f ns)" \
                   [expr {$time * 1e9}] [expr {[lindex $times 0] * 1e9}] \
                   [expr {[lindex $times $last] * 1e9}]]
    }
    if {$index == $last} {
        return [lindex $values $last]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Edges as {time direction}, 1 rising and -1 falling. An edge counts when the
# signal leaves the hysteresis band around the level, so ringing near the
# threshold counts once, and its time is the last crossing of the level.
proc wave_edges {times values level hysteresis} {
    set low [expr {$level - $hysteresis}]
    set high [expr {$level + $hysteresis}]
    set state unknown
    set crossing ""
    set edges {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && ($previous_value < $level) != ($value < $level)} {
            set crossing [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        if {$value > $high} {
            if {$state eq "low"} {
                lappend edges [list $crossing 1]
            }
            set state high
        } elseif {$value < $low} {
            if {$state eq "high"} {
                lappend edges [list $crossing -1]
            }
            set state low
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

proc wave_edge_times {edges direction} {
    set times {}
    foreach edge $edges {
        if {[lindex $edge 1] == $direction} {
            lappend times [lindex $edge 0]
        }
    }
    return $times
}

proc wave_between {times start end} {
    return [lmap time $times {expr {$time >= $start && $time < $end ? $time : [continue]}}]
}

proc wave_first_after {times start} {
    foreach time $times {
        if {$time > $start} {
            return $time
        }
    }
    return ""
}

# Frequency of a periodic signal from its rising crossings of the mid level
proc wave_frequency {times values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= $low} {
        error "the signal does not vary, so it has no frequency"
    }
    set level [expr {($high + $low) / 2.0}]
    set rises [wave_edge_times [wave_edges $times $values $level [expr {($high - $low) / 10.0}]] 1]
    if {[llength $rises] < 3} {
        error "only [llength $rises] rising crossings, so no frequency"
    }
    return [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}
