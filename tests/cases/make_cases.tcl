# Synthetic capture records and the raw files made from them

set synthetic_defaults {
    period 20e-9 clocks 4 captures 5 rise 0.1e-9 step 0.25e-9 after 10e-9
    vdd 3.3 vddl 1.2 vcm 1.2 cm_offset 0.0 cm_rate 0.0 cm_step {} sum_rates {}
    input sine amplitude 0.8 bin 25 points 32 phase 0.3 levels {}
    delay 0.3e-9 gain 1.0 offset 0.0 harmonic3 0.0
    extra {} tails {} droop_rate 0.0 tau 2e-9 tail_tau 2e-9
    modes {} vref 0.8 ramps {} faults {} phi1e_moves {} flagged_from {}
}

# Timing of the bench strobe and phase generator around captured edge t
set synthetic_win_delay 0.3e-9
set synthetic_phi1e_rise 0.5e-9
set synthetic_phi1e_fall 0.4e-9
set synthetic_phi2_fall 0.1e-9
set synthetic_phi2_rise 1.5e-9
set synthetic_reading 50e-9

proc synthetic_logic {times initial toggles high rise} {
    set toggles [lsort -real $toggles]
    set count [llength $toggles]
    set level $initial
    set next 0
    set half [expr {$rise / 2.0}]
    set values {}
    foreach time $times {
        while {$next < $count && $time >= [lindex $toggles $next] + $half} {
            set level [expr {1 - $level}]
            incr next
        }
        set value $level
        if {$next < $count && $time > [lindex $toggles $next] - $half} {
            set fraction [expr {($time - [lindex $toggles $next] + $half) / $rise}]
            set value [expr {$level + (1 - 2 * $level) * $fraction}]
        }
        lappend values [expr {$value * $high}]
    }
    return $values
}

proc synthetic_has_fault {faults name {capture ""}} {
    foreach fault $faults {
        if {[lindex $fault 0] eq $name && ($capture eq "" || [lindex $fault 1] == $capture)} {
            return 1
        }
    }
    return 0
}

proc synthetic_input {options time} {
    set amplitude [dict get $options amplitude]
    set frequency [expr {[dict get $options bin] / ([dict get $options points] * [dict get $options clocks] * [dict get $options period])}]
    set angle [expr {2 * acos(-1) * $frequency * $time + [dict get $options phase]}]
    return [expr {$amplitude * sin($angle) + [dict get $options harmonic3] * $amplitude * sin(3 * $angle)}]
}

# A record as a dict of vectors, and the held value of every capture
proc synthetic_record {args} {
    global synthetic_defaults synthetic_win_delay synthetic_phi1e_rise synthetic_phi1e_fall
    global synthetic_phi2_fall synthetic_phi2_rise synthetic_reading
    set options [dict merge $synthetic_defaults $args]
    dict with options {}
    set half [expr {$period / 2.0}]

    # Captured edges and phase events
    set edges {}
    set win_toggles {}
    set phi1e_toggles {}
    set phi2_toggles {}
    set breakpoints {}
    for {set k 0} {$k < $captures} {incr k} {
        set edge [expr {$half + ($clocks * ($k + 1) - 1) * $period}]
        lappend edges $edge
        set win_start [expr {$edge - $period + $synthetic_win_delay}]
        if {[synthetic_has_fault $faults long_win $k]} {
            set win_start [expr {$win_start - $period}]
        }
        lappend win_toggles $win_start [expr {$edge + $synthetic_win_delay}]
        if {![synthetic_has_fault $faults no_phi1e $k]} {
            set move [expr {[dict exists $phi1e_moves $k] ? [dict get $phi1e_moves $k] : 0.0}]
            lappend phi1e_toggles [expr {$edge - $half + $synthetic_phi1e_rise}] \
                [expr {$edge + $synthetic_phi1e_fall + $move}]
        }
        if {[synthetic_has_fault $faults extra_phi1e $k]} {
            lappend phi1e_toggles [expr {$edge + 20e-9}] [expr {$edge + 25e-9}]
        }
        lappend phi2_toggles [expr {$edge - $half + $synthetic_phi2_fall}] [expr {$edge + $synthetic_phi2_rise}]
        lappend breakpoints [expr {$edge + $synthetic_reading}]
    }
    set end [expr {[lindex $edges end] + $synthetic_reading + $after}]
    set clock_toggles {}
    for {set time $half} {$time < $end} {set time [expr {$time + $half}]} {
        lappend clock_toggles $time
    }

    # Input and mode changes, ahead of each window
    set level_toggles [lmap {win fall} $win_toggles {expr {$win - 2e-9}}]
    set mode1_toggles {}
    set mode0_toggles {}
    set bits {0 0}
    foreach mode $modes {win fall} $win_toggles {
        if {$mode eq ""} {
            break
        }
        if {[synthetic_has_fault $faults mode_late]} {
            set win [expr {$win + $period}]
        }
        set new [split $mode ""]
        if {[lindex $new 0] != [lindex $bits 0]} {
            lappend mode1_toggles $win
        }
        if {[lindex $new 1] != [lindex $bits 1]} {
            lappend mode0_toggles $win
        }
        set bits $new
    }

    # Held values
    set helds {}
    set k -1
    foreach edge $edges {
        incr k
        set mode 00
        if {$k < [llength $modes]} {
            set mode [lindex $modes $k]
        }
        switch $mode {
            00 {
                if {$input eq "sine"} {
                    set x [synthetic_input $options [expr {$edge + $delay}]]
                } else {
                    set x [lindex $levels $k]
                }
            }
            01 {set x $vref}
            10 {set x [expr {-$vref}]}
            11 {set x 0.0}
        }
        set extra_value [expr {$k < [llength $extra] ? [lindex $extra $k] : 0.0}]
        lappend helds [expr {$gain * $x + $offset + $extra_value}]
    }

    # Time grid
    set times {}
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    foreach toggle [concat $clock_toggles $win_toggles $phi1e_toggles $phi2_toggles $mode1_toggles $mode0_toggles] {
        lappend breakpoints [expr {$toggle - $rise / 2}] [expr {$toggle + $rise / 2}]
    }
    foreach toggle $level_toggles {
        lappend breakpoints [expr {$toggle - 0.5e-9}] [expr {$toggle + 0.5e-9}]
    }
    foreach ramp $ramps {
        lappend breakpoints $ramp
    }
    set grid {}
    foreach time [lsort -real -unique [concat $times $breakpoints]] {
        if {$time >= 0 && $time <= $end && ($grid eq "" || $time - [lindex $grid end] > 1e-15)} {
            lappend grid $time
        }
    }
    set times $grid

    # Logic
    set record [dict create time $times]
    dict set record clk [synthetic_logic $times 0 $clock_toggles $vddl $rise]
    dict set record win [synthetic_logic $times 0 $win_toggles $vddl $rise]
    dict set record phi1e [synthetic_logic $times 0 $phi1e_toggles $vdd $rise]
    dict set record phi2 [synthetic_logic $times 1 $phi2_toggles $vdd $rise]
    foreach name {phi1e phi2} {
        if {[synthetic_has_fault $faults invert $name]} {
            dict set record $name [lmap value [dict get $record $name] {expr {$vdd - $value}}]
        }
    }

    # Input
    if {$input eq "sine"} {
        set vin [lmap time $times {synthetic_input $options $time}]
    } else {
        set vin {}
        set next 0
        set value [lindex $levels 0]
        foreach time $times {
            while {$next < [llength $levels] && $time >= [lindex $level_toggles $next] + 0.5e-9} {
                set value [lindex $levels $next]
                incr next
            }
            if {$next < [llength $levels] && $time > [lindex $level_toggles $next] - 0.5e-9} {
                set fraction [expr {($time - [lindex $level_toggles $next] + 0.5e-9) / 1e-9}]
                lappend vin [expr {$value + ([lindex $levels $next] - $value) * $fraction}]
            } else {
                lappend vin $value
            }
        }
    }
    if {[synthetic_has_fault $faults negate_vin]} {
        set vin [lmap value $vin {expr {-$value}}]
    }
    dict set record vin $vin

    # Output: reset from the phi1e rise, settling from the phi2 rise
    set resets [lmap edge $edges {expr {$edge - $half + $synthetic_phi1e_rise}}]
    set starts [lmap edge $edges {expr {$edge + $synthetic_phi2_rise}}]
    set outp {}
    set outn {}
    set capture -1
    foreach time $times {
        while {$capture + 1 < $captures && $time >= [lindex $resets $capture+1]} {
            incr capture
        }
        if {$capture < 0} {
            set differential 0.0
        } elseif {$time < [lindex $starts $capture]} {
            set reset [lindex $resets $capture]
            set before [expr {$capture > 0 ? [synthetic_hold $options $helds $edges $starts [expr {$capture - 1}] $reset] : 0.0}]
            set differential [expr {$before * max(0.0, 1 - ($time - $reset) / $rise)}]
        } else {
            set differential [synthetic_hold $options $helds $edges $starts $capture $time]
        }
        set common [expr {$vcm + $cm_offset + $cm_rate * $time}]
        if {[llength $cm_step] && $time >= [lindex $cm_step 0]} {
            set common [expr {$common + [lindex $cm_step 1]}]
        }
        lappend outp [expr {$common + $differential / 2}]
        lappend outn [expr {$common - $differential / 2}]
    }
    if {[synthetic_has_fault $faults swap_outputs]} {
        lassign [list $outn $outp] outp outn
    }
    dict set record outp $outp
    dict set record outn $outn
    dict set record vcm [lrepeat [llength $times] $vcm]

    # Summing nodes, each moving at its own rate in V/s
    if {[llength $sum_rates]} {
        lassign $sum_rates rate_p rate_n
        dict set record sump [lmap time $times {expr {$vcm + $rate_p * $time}}]
        dict set record sumn [lmap time $times {expr {$vcm + $rate_n * $time}}]
    }

    # Test mode and supplies
    if {[llength $modes]} {
        dict set record mode1 [synthetic_logic $times 0 $mode1_toggles $vddl $rise]
        dict set record mode0 [synthetic_logic $times 0 $mode0_toggles $vddl $rise]
        if {[synthetic_has_fault $faults swap_modes]} {
            set swapped [dict get $record mode1]
            dict set record mode1 [dict get $record mode0]
            dict set record mode0 $swapped
        }
        dict set record vref [lrepeat [llength $times] $vref]
    }
    # Sequencer strobes: CAPTURE over each flagged window, READY from 60 ns
    # after the capture to the start of the next track
    if {$flagged_from ne ""} {
        set capture_toggles {}
        set ready_toggles {}
        for {set k $flagged_from} {$k < $captures} {incr k} {
            set edge [lindex $edges $k]
            set shift [expr {[synthetic_has_fault $faults capture_late $k] ? $period : 0.0}]
            lappend capture_toggles [expr {$edge - $period + $synthetic_win_delay + $shift}] \
                [expr {$edge + $synthetic_win_delay + $shift}]
            set ready_rise [expr {$edge + 60e-9 + $synthetic_win_delay}]
            if {[synthetic_has_fault $faults ready_early $k]} {
                set ready_rise [expr {$ready_rise - 20e-9}]
            }
            lappend ready_toggles $ready_rise
            if {$k + 1 < $captures} {
                lappend ready_toggles [expr {[lindex $edges $k+1] - $half + $synthetic_win_delay}]
            }
        }
        dict set record capture [synthetic_logic $times 0 $capture_toggles $vddl $rise]
        dict set record ready [synthetic_logic $times 0 $ready_toggles $vddl $rise]
        dict set record n_clamped [lrepeat [llength $times] 0.0]
    }
    if {[llength $ramps]} {
        foreach name {vdd vddl} ramp $ramps {
            set final [set $name]
            dict set record $name [lmap time $times {expr {$final * min(1.0, $time / $ramp)}}]
        }
    }
    return [dict create record $record helds $helds edges $edges]
}

proc synthetic_hold {options helds edges starts capture time} {
    global synthetic_reading
    set start [lindex $starts $capture]
    set reading [expr {[lindex $edges $capture] + $synthetic_reading}]
    set tail [expr {$capture < [llength [dict get $options tails]] ? [lindex [dict get $options tails] $capture] : 0.0}]
    if {$time > $reading} {
        set tail [expr {$tail * exp(-($time - $reading) / [dict get $options tail_tau])}]
    }
    set settling [expr {1 - exp(-($time - $start) / [dict get $options tau])}]
    return [expr {([lindex $helds $capture] + $tail) * $settling + [dict get $options droop_rate] * ($time - $start)}]
}

# ngspice raw file, binary or ascii, with the names that a let in the bench gives
proc raw_write {path title record format} {
    set names [dict keys $record]
    set points [llength [dict get $record time]]
    set header [list "Title: $title" "Plotname: Transient Analysis" "Flags: real" \
                    "No. Variables: [llength $names]" "No. Points: $points" "Variables:"]
    set index 0
    foreach name $names {
        if {$name eq "time"} {
            lappend header "\t$index\ttime\ttime"
        } elseif {$name in {vin vref}} {
            lappend header "\t$index\t$name\tnotype"
        } else {
            lappend header "\t$index\tv($name)\tvoltage"
        }
        incr index
    }
    set columns [dict values $record]

    set channel [open $path wb]
    if {$format eq "binary"} {
        puts -nonewline $channel "[join $header \n]\nBinary:\n"
        set numbers {}
        for {set point 0} {$point < $points} {incr point} {
            foreach column $columns {
                lappend numbers [lindex $column $point]
            }
        }
        puts -nonewline $channel [binary format q* $numbers]
    } else {
        puts -nonewline $channel "[join $header \n]\nValues:\n"
        for {set point 0} {$point < $points} {incr point} {
            set first 1
            foreach column $columns {
                if {$first} {
                    puts -nonewline $channel [format " %d\t%.15e\n" $point [lindex $column $point]]
                    set first 0
                } else {
                    puts -nonewline $channel [format "\t%.15e\n" [lindex $column $point]]
                }
            }
            puts -nonewline $channel "\n"
        }
    }
    close $channel
}

# Committed cases: a short self-test record in both formats and damaged copies
proc make_cases {directory} {
    set title "generated by tests/cases/make_cases.tcl"
    set selftest [synthetic_record captures 3 step 5e-9 input levels levels {0 0 0} \
                      modes {01 10 11} gain 1.002 offset 0.003]
    set record [dict get $selftest record]
    raw_write [file join $directory selftest_binary.ngraw] "$title, self-test record" $record binary
    raw_write [file join $directory selftest_ascii.ngraw] "$title, self-test record" $record ascii
    raw_write [file join $directory no_vcm_binary.ngraw] "$title, self-test record without vcm" \
        [dict remove $record vcm] binary

    # Damaged copies of the self-test record
    set channel [open [file join $directory selftest_binary.ngraw] rb]
    set binary [read $channel]
    close $channel
    set channel [open [file join $directory selftest_ascii.ngraw] rb]
    set ascii [read $channel]
    close $channel
    set data_start [expr {[string first "Binary:\n" $binary] + 8}]
    set middle [expr {$data_start + ([string length $binary] - $data_start) / 2}]

    set damaged [dict create \
        truncated_binary.ngraw [string range $binary 0 $middle-5] \
        truncated_ascii.ngraw [string range $ascii 0 [expr {[string length $ascii] / 2}]] \
        garbled_binary.ngraw [string replace $binary $middle [expr {$middle + 199}] [string range [string repeat "garbled by make_cases.tcl " 8] 0 199]] \
        garbled_ascii.ngraw [regsub {\n\t(\S+)\n\n 40\t} $ascii "\n\tgarbled\n\n 40\t"] \
        garbled_header.ngraw [regsub {No. Points: (\d+)} $binary {No. Points: 1O5}] \
        two_plots_binary.ngraw $binary$binary \
        extra_point_ascii.ngraw "$ascii 150\t1.0\n\n"]
    dict for {name text} $damaged {
        set channel [open [file join $directory $name] wb]
        puts -nonewline $channel $text
        close $channel
    }
}

# Run as a script, it rewrites the committed cases beside it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    make_cases [file dirname [file normalize [info script]]]
}
