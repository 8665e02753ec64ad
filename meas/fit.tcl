# Held values against the input: delay, gain and offset

set fit_delay_range {-1e-9 4e-9}
set fit_gain_tolerance 0.01
set fit_residual_limit 0.010

# Sine fits search the delay over this span, which reaches a capture one CLK
# half-period late.
set fit_delay_grid {-2e-9 12e-9 0.1e-9}

proc fit_line {inputs helds} {
    set count [llength $inputs]
    set input_mean [expr {[tcl::mathop::+ {*}$inputs] / double($count)}]
    set held_mean [expr {[tcl::mathop::+ {*}$helds] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $inputs y $helds {
        set sxx [expr {$sxx + ($x - $input_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $input_mean) * ($y - $held_mean)}]
    }
    if {$sxx <= 0} {
        error "the input does not vary over the captures, so no gain can be fitted"
    }
    set gain [expr {$sxy / $sxx}]
    return [list $gain [expr {$held_mean - $gain * $input_mean}]]
}

proc fit_result {delay inputs helds gain offset} {
    set fitted [lmap x $inputs {expr {$gain * $x + $offset}}]
    set residuals [lmap y $helds z $fitted {expr {$y - $z}}]
    return [dict create delay $delay gain $gain offset $offset inputs $inputs \
                fitted $fitted residuals $residuals]
}

proc fit_sine_error {times vin edges helds delay} {
    set inputs [lmap edge $edges {wave_at $times $vin [expr {$edge + $delay}]}]
    lassign [fit_line $inputs $helds] gain offset
    set sum 0.0
    foreach x $inputs y $helds {
        set sum [expr {$sum + ($y - $gain * $x - $offset) ** 2}]
    }
    return $sum
}

# Grid over the delay, then golden-section search around the best point
proc fit_sine {times vin edges helds} {
    global fit_delay_grid
    if {[llength $edges] < 3} {
        error "a sine fit needs at least three captures"
    }
    lassign $fit_delay_grid low high step
    set steps [expr {round(($high - $low) / $step)}]
    set best_delay $low
    set best_squares Inf
    for {set i 0} {$i <= $steps} {incr i} {
        set delay [expr {$low + $i * $step}]
        set squares [fit_sine_error $times $vin $edges $helds $delay]
        if {$squares < $best_squares} {
            set best_squares $squares
            set best_delay $delay
        }
    }

    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set a [expr {max($low, $best_delay - $step)}]
    set b [expr {min($high, $best_delay + $step)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set error_c [fit_sine_error $times $vin $edges $helds $c]
    set error_d [fit_sine_error $times $vin $edges $helds $d]
    while {$b - $a > 1e-15} {
        if {$error_c < $error_d} {
            set b $d
            set d $c
            set error_d $error_c
            set c [expr {$b - $ratio * ($b - $a)}]
            set error_c [fit_sine_error $times $vin $edges $helds $c]
        } else {
            set a $c
            set c $d
            set error_c $error_d
            set d [expr {$a + $ratio * ($b - $a)}]
            set error_d [fit_sine_error $times $vin $edges $helds $d]
        }
    }
    set delay [expr {($a + $b) / 2}]

    set inputs [lmap edge $edges {wave_at $times $vin [expr {$edge + $delay}]}]
    lassign [fit_line $inputs $helds] gain offset
    return [fit_result $delay $inputs $helds $gain $offset]
}

# Levels that do not spread over 0.1 V can't separate gain from offset, so
# there the held value must match the level itself (gain 1, offset 0).
proc fit_levels {levels helds} {
    set spread [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {$spread >= 0.1} {
        lassign [fit_line $levels $helds] gain offset
    } else {
        set gain 1.0
        set offset 0.0
    }
    return [fit_result "" $levels $helds $gain $offset]
}

# Empty for a capture that counts, otherwise the reason
proc fit_verdicts {fit} {
    global fit_delay_range fit_gain_tolerance fit_residual_limit
    set common {}
    set delay [dict get $fit delay]
    lassign $fit_delay_range earliest latest
    if {$delay ne "" && ($delay < $earliest || $delay > $latest)} {
        lappend common [format "delay %.3f ns" [expr {$delay * 1e9}]]
    }
    set gain [dict get $fit gain]
    if {abs($gain - 1) > $fit_gain_tolerance} {
        lappend common [format "gain %.4f" $gain]
    }
    set verdicts {}
    foreach residual [dict get $fit residuals] {
        set reasons $common
        if {abs($residual) > $fit_residual_limit} {
            lappend reasons [format "residual %.2f mV" [expr {$residual * 1e3}]]
        }
        lappend verdicts [join $reasons {, }]
    }
    return $verdicts
}

# For figures that need every measured capture to count
proc fit_require_all {fit first_index} {
    set problems {}
    set index $first_index
    foreach verdict [fit_verdicts $fit] {
        if {$verdict ne ""} {
            lappend problems "capture $index does not fit its input: $verdict"
        }
        incr index
    }
    if {[llength $problems]} {
        error "fit check failed:\n  [join $problems "\n  "]"
    }
}
