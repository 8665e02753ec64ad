# Test-mode captures: MODE at the captured edge, expected level and readback

# MODE as two bits, sampled like WIN just before the captured edge
proc testmode_mode {record vddl capture} {
    set before [expr {[dict get $capture edge] - $::capture_strobe_lead}]
    set threshold [expr {$vddl / 2.0}]
    set bits [capture_logic_at $record mode1 $before $threshold]
    append bits [capture_logic_at $record mode0 $before $threshold]
    return $bits
}

proc testmode_label {record vddl capture} {
    return "mode [testmode_mode $record $vddl $capture]"
}

# Levels that the captures must hold, fitted against the held values, and the
# readback figures of the +VREF, -VREF and shorted captures
proc testmode_readback {record vddl captures readings first_index} {
    set times [dict get $record time]
    set levels {}
    set helds {}
    set groups [dict create 01 {} 10 {} 11 {}]
    set references {}
    foreach capture $captures reading $readings {
        set mode [testmode_mode $record $vddl $capture]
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
    fit_require_all [fit_levels $levels $helds] $first_index

    dict for {mode values} $groups {
        if {![llength $values]} {
            error "no measured capture in mode $mode"
        }
    }
    set positive [post_mean [dict get $groups 01]]
    set negative [post_mean [dict get $groups 10]]
    set short [post_mean [dict get $groups 11]]
    set reference [post_mean $references]
    return [dict create gain_error_pct [expr {100 * (($positive - $negative) / 2 / $reference - 1)}] \
                short_mv [expr {1e3 * $short}]]
}
