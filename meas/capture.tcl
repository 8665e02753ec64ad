# Captures: windows, phase edges and readings

set capture_vectors {clk win phi1e phi2 vin outp outn vcm}
set capture_reading_delay 50e-9
set capture_common_mode_limit 0.020

# WIN and MODE move at least 0.3 ns after CLK rises, so they are sampled this
# long before the CLK crossing to see the level that the edge acts on.
set capture_strobe_lead 0.1e-9

proc capture_logic_at {record name time threshold} {
    set times [dict get $record time]
    set time [expr {max($time, [lindex $times 0])}]
    return [expr {[wave_at $times [dict get $record $name] $time] > $threshold}]
}

proc capture_edges {record name supply direction} {
    set edges [wave_edges [dict get $record time] [dict get $record $name] \
                   [expr {$supply / 2.0}] [expr {$supply / 10.0}]]
    return [wave_edge_times $edges $direction]
}

# Every window, from a WIN rise to the next, must hold exactly one captured
# CLK edge, phi1e fall and phi2 rise, in that order and before the reading.
# A last window that the record cuts off before its reading is left out.
proc capture_find {record vdd vddl {start ""}} {
    global capture_reading_delay capture_strobe_lead
    set times [dict get $record time]
    set record_start [lindex $times 0]
    set record_end [lindex $times end]
    if {$start eq ""} {
        set start $record_start
    }
    set logic [expr {$vddl / 2.0}]

    # Edges
    set captured {}
    foreach rise [capture_edges $record clk $vddl 1] {
        if {[capture_logic_at $record win [expr {$rise - $capture_strobe_lead}] $logic]} {
            lappend captured $rise
        }
    }
    set phi1e_falls [capture_edges $record phi1e $vdd -1]
    set phi2_rises [capture_edges $record phi2 $vdd 1]

    # Windows
    set starts {}
    if {[capture_logic_at $record win $record_start $logic]} {
        lappend starts $record_start
    }
    lappend starts {*}[capture_edges $record win $vddl 1]
    set starts [wave_between $starts $start Inf]
    if {![llength $starts]} {
        error "no WIN rise in the record"
    }

    set captures {}
    set notes {}
    set problems {}
    set last [expr {[llength $starts] - 1}]
    for {set window 0} {$window <= $last} {incr window} {
        set window_start [lindex $starts $window]
        if {$window < $last} {
            set window_end [lindex $starts $window+1]
        } else {
            set window_end $record_end
        }
        set label [format "window %d (%.3f ns)" $window [expr {$window_start * 1e9}]]

        set edges [wave_between $captured $window_start $window_end]
        if {$window == $last && ([llength $edges] == 0
                || [lindex $edges 0] + $capture_reading_delay > $record_end)} {
            lappend notes "$label is cut off by the record end and is not used"
            continue
        }

        set falls [wave_between $phi1e_falls $window_start $window_end]
        set rises [wave_between $phi2_rises $window_start $window_end]
        set counts [list [llength $edges] "captured CLK edges" \
                        [llength $falls] "phi1e falls" [llength $rises] "phi2 rises"]
        set wrong {}
        foreach {count what} $counts {
            if {$count != 1} {
                lappend wrong "$count $what"
            }
        }
        if {[llength $wrong]} {
            lappend problems "$label holds [join $wrong {, }] where exactly one is expected"
            continue
        }

        set edge [lindex $edges 0]
        set fall [lindex $falls 0]
        set rise [lindex $rises 0]
        set reading [expr {$edge + $capture_reading_delay}]
        if {!($edge < $fall && $fall < $rise && $rise < $reading)} {
            lappend problems [format "%s is out of order: CLK %.3f ns, phi1e fall %.3f ns, phi2 rise %.3f ns, reading %.3f ns" \
                                  $label [expr {$edge * 1e9}] [expr {$fall * 1e9}] \
                                  [expr {$rise * 1e9}] [expr {$reading * 1e9}]]
            continue
        }
        if {$reading >= $window_end} {
            lappend problems [format "%s ends at %.3f ns, before its reading" \
                                  $label [expr {$window_end * 1e9}]]
            continue
        }
        lappend captures [dict create edge $edge phi1e_fall $fall phi2_rise $rise \
                              reading $reading window_start $window_start \
                              window_end $window_end]
    }

    if {[llength $problems]} {
        error "capture check failed:\n  [capture_list $problems]"
    }
    if {![llength $captures]} {
        error "no complete capture in the record"
    }
    return [dict create captures $captures notes $notes]
}

# At most eight problems are listed, since a broken phase repeats in every window
proc capture_list {problems} {
    set shown [lrange $problems 0 7]
    if {[llength $problems] > 8} {
        lappend shown "and [expr {[llength $problems] - 8}] more"
    }
    return [join $shown "\n  "]
}

proc capture_differential {record time} {
    set times [dict get $record time]
    return [expr {[wave_at $times [dict get $record outp] $time] - [wave_at $times [dict get $record outn] $time]}]
}

proc capture_common_mode {record time} {
    set times [dict get $record time]
    return [expr {([wave_at $times [dict get $record outp] $time] + [wave_at $times [dict get $record outn] $time]) / 2.0}]
}

proc capture_readings {record captures} {
    set readings {}
    foreach capture $captures {
        set time [dict get $capture reading]
        lappend readings [dict create time $time \
                              held [capture_differential $record $time] \
                              common_mode [capture_common_mode $record $time] \
                              vcm [wave_at [dict get $record time] [dict get $record vcm] $time]]
    }
    return $readings
}

proc capture_info_line {index capture reading {extra ""}} {
    set line [format "capture %d at %.3f ns: held %.5f V, common mode %.4f V, vcm %.4f V" \
                  $index [expr {[dict get $capture edge] * 1e9}] [dict get $reading held] \
                  [dict get $reading common_mode] [dict get $reading vcm]]
    if {$extra ne ""} {
        append line ", $extra"
    }
    return $line
}

# The output common mode must sit on VCM at every reading. The CMFB settles to
# its own level over a run, so a check of the first readings alone cannot fail.
proc capture_check_common_mode {readings} {
    global capture_common_mode_limit
    set problems {}
    foreach reading $readings {
        set offset [expr {[dict get $reading common_mode] - [dict get $reading vcm]}]
        if {abs($offset) > $capture_common_mode_limit} {
            lappend problems [format "at %.3f ns the output common mode is %.1f mV off vcm" \
                                  [expr {[dict get $reading time] * 1e9}] [expr {$offset * 1e3}]]
        }
    }
    if {[llength $problems]} {
        error "common-mode check failed:\n  [capture_list $problems]"
    }
}
