# Sequencer on the transistors: warm-up, CAPTURE, READY, MODE and test readback

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] testmode.tcl]

set cosim_test_modes {01 10 11 01}
# READY is set by a rising-edge register three clocks after the capture and
# cleared by a falling-edge one, so each edge lies within this of its CLK edge
set cosim_ready_delay 60e-9
set cosim_edge_slack 1e-9

proc cosim_rule {problems_name text} {
    upvar 1 $problems_name problems
    lappend problems $text
}

post_run cosim {
    set options [post_options $argv {}]
    lassign [post_supplies $options] vdd vddl
    set path [post_raw_path $options]
    set record [raw_record $path [concat $capture_vectors {mode1 mode0 vref capture ready n_clamped}]]
    set times [dict get $record time]
    set logic [expr {$vddl / 2.0}]

    # Captures, flagged or not
    lassign [post_captures $record $vdd $vddl "" [list testmode_label $record $vddl]] captures readings
    set flagged {}
    set index 0
    foreach capture $captures {
        if {[capture_logic_at $record capture [expr {[dict get $capture edge] - $capture_strobe_lead}] $logic]} {
            lappend flagged $index
        }
        incr index
    }
    if {![llength $flagged]} {
        error "CAPTURE is never high at a captured edge"
    }
    set warmup [lindex $flagged 0]
    set tests [lrange $captures $warmup end]
    set test_readings [lrange $readings $warmup end]

    # The warm-up captures settle the CMFB from the start, so the common mode
    # is held to VCM from the first test capture on
    capture_check_common_mode $test_readings

    # CAPTURE at every CLK rise
    set problems {}
    set captured_edges [lmap capture $captures {dict get $capture edge}]
    foreach rise [capture_edges $record clk $vddl 1] {
        set high [capture_logic_at $record capture [expr {$rise - $capture_strobe_lead}] $logic]
        set index [lsearch -exact -real $captured_edges $rise]
        set expected [expr {$index >= $warmup}]
        if {$high != $expected} {
            cosim_rule problems [format "CAPTURE is %s at the CLK rise at %.3f ns" \
                                     [expr {$high ? "high" : "low"}] [expr {$rise * 1e9}]]
        }
    }
    if {[llength $flagged] != [llength $tests]} {
        cosim_rule problems "CAPTURE is low at a test capture"
    }

    # MODE moves only with WIN rising
    set win_rises [capture_edges $record win $vddl 1]
    foreach bit {mode1 mode0} {
        foreach edge [wave_edges $times [dict get $record $bit] $logic [expr {$vddl / 10.0}]] {
            set time [lindex $edge 0]
            set near 0
            foreach rise $win_rises {
                if {abs($time - $rise) < $cosim_edge_slack} {
                    set near 1
                }
            }
            if {!$near} {
                cosim_rule problems [format "%s moves at %.3f ns, away from any WIN rise" $bit [expr {$time * 1e9}]]
            }
        }
    }
    set modes [lmap capture $tests {testmode_mode $record $vddl $capture}]
    if {$modes ne $cosim_test_modes} {
        cosim_rule problems "test captures in modes {$modes}, not {$cosim_test_modes}"
    }

    # READY: rises 60 ns after each test capture, falls as the next track starts,
    # and the output holds while it is high
    set ready_edges [wave_edges $times [dict get $record ready] $logic [expr {$vddl / 10.0}]]
    set ready_rises [wave_edge_times $ready_edges 1]
    set ready_falls [wave_edge_times $ready_edges -1]
    set clk_falls [capture_edges $record clk $vddl -1]
    if {[llength $ready_rises] && [lindex $ready_rises 0] < [dict get [lindex $tests 0] edge]} {
        cosim_rule problems [format "READY rises at %.3f ns, during the warm-up" [expr {[lindex $ready_rises 0] * 1e9}]]
    }
    set hold_error 0.0
    foreach capture $tests {
        set edge [dict get $capture edge]
        set rise [wave_first_after $ready_rises $edge]
        set delay [expr {$rise eq "" ? Inf : $rise - $edge - $cosim_ready_delay}]
        if {!($delay >= 0 && $delay < $cosim_edge_slack)} {
            cosim_rule problems [format "READY does not rise 60 ns after the capture at %.3f ns" [expr {$edge * 1e9}]]
            continue
        }
        set next_win [wave_first_after $win_rises $edge]
        set fall [wave_first_after $ready_falls $rise]
        if {$next_win ne ""} {
            set track [wave_first_after $clk_falls $next_win]
            if {$track eq "" || $fall eq "" || $fall < $track || $fall - $track > $cosim_edge_slack} {
                cosim_rule problems [format "READY of the capture at %.3f ns does not fall as the next track starts" \
                                         [expr {$edge * 1e9}]]
                continue
            }
        }
        if {$fall eq ""} {
            set fall [lindex $times end]
        }
        set start [capture_differential $record $rise]
        foreach time $times {
            if {$time > $rise && $time < $fall} {
                set hold_error [expr {max($hold_error, abs([capture_differential $record $time] - $start))}]
            }
        }
    }

    # N stays inside its range
    if {[tcl::mathfunc::max {*}[dict get $record n_clamped]] > $logic} {
        cosim_rule problems "N_CLAMPED is asserted for N = 4"
    }
    foreach problem $problems {
        puts "rule: $problem"
    }

    # Readback, and the long +VREF hold early and late
    set readback [testmode_readback $record $vddl $tests $test_readings $warmup]
    set last [lindex $tests end]
    set late [expr {[dict get $last window_end] + 10e-9 - 5e-9}]
    set drift [expr {[capture_differential $record [expr {min($late, [lindex $times end])}]] - [dict get [lindex $test_readings end] held]}]

    post_figures [list warmup_captures $warmup %d test_captures [llength $tests] %d \
                      rule_errors [llength $problems] %d \
                      gain_error_pct [dict get $readback gain_error_pct] %.4f \
                      short_mv [dict get $readback short_mv] %.3f \
                      ready_hold_mv [expr {1e3 * $hold_error}] %.4f \
                      long_hold_drift_mv [expr {1e3 * $drift}] %.4f]
}
