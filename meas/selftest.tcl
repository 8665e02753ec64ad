# Test-mode readback of +VREF, -VREF and a shorted input

source [file join [file dirname [info script]] post.tcl]

# MODE as two bits, sampled like WIN just before the captured edge
proc selftest_mode {record vddl capture} {
    set before [expr {[dict get $capture edge] - $::capture_strobe_lead}]
    set threshold [expr {$vddl / 2.0}]
    set bits [capture_logic_at $record mode1 $before $threshold]
    append bits [capture_logic_at $record mode0 $before $threshold]
    return $bits
}

proc selftest_label {record vddl capture} {
    return "mode [selftest_mode $record $vddl $capture]"
}

post_run selftest {
    set options [post_options $argv {--skip 0}]
    lassign [post_bench_record $options {mode1 mode0 vref}] skip vdd vddl path record
    set times [dict get $record time]

    # Captures and their modes
    lassign [post_captures $record $vdd $vddl "" [list selftest_label $record $vddl]] captures readings
    capture_check_common_mode $readings
    set measured [post_measured $captures $skip]

    # Expected levels
    set levels {}
    set helds {}
    set groups [dict create 01 {} 10 {} 11 {}]
    set references {}
    foreach capture $measured reading [lrange $readings $skip end] {
        set mode [selftest_mode $record $vddl $capture]
        set edge [dict get $capture edge]
        set reference [wave_at $times [dict get $record vref] $edge]
        switch $mode {
            00 {set level [wave_at $times [dict get $record vin] $edge]}
            01 {set level $reference}
            10 {set level [expr {-$reference}]}
            11 {set level 0.0}
        }
        if {$mode in {01 10}} {
            lappend references $reference
        }
        lappend levels $level
        lappend helds [dict get $reading held]
        if {$mode ne "00"} {
            dict lappend groups $mode [dict get $reading held]
        }
    }
    set fit [fit_levels $levels $helds]
    fit_require_all $fit $skip

    # Readback
    dict for {mode values} $groups {
        if {![llength $values]} {
            error "no measured capture in mode $mode"
        }
    }
    set positive [post_mean [dict get $groups 01]]
    set negative [post_mean [dict get $groups 10]]
    set short [post_mean [dict get $groups 11]]
    set reference [post_mean $references]
    set gain_error [expr {100 * (($positive - $negative) / 2 / $reference - 1)}]
    post_figures [list gain_error_pct $gain_error %.4f short_mv [expr {1e3 * $short}] %.3f]
}
