# Fits of held values to the input

source [file join [file dirname [info script]] cases support.tcl]

# Sine fit of a synthetic record, with the held values taken from its output
proc sine_fit {args} {
    set case [synthetic_record captures 12 {*}$args]
    set record [dict get $case record]
    set found [capture_find $record 3.3 1.2]
    set captures [dict get $found captures]
    set helds [lmap reading [capture_readings $record $captures] {dict get $reading held}]
    set edges [lmap capture $captures {dict get $capture edge}]
    return [fit_sine [dict get $record time] [dict get $record vin] $edges $helds]
}

proc counted {fit} {
    set count 0
    foreach verdict [fit_verdicts $fit] {
        if {$verdict eq ""} {
            incr count
        }
    }
    return $count
}

# Sine fit
test fit-1.1 {delay of 0.3 ns is found and every capture counts} -body {
    set fit [sine_fit delay 0.3e-9]
    list [near [dict get $fit delay] 0.3e-9 2e-12] [near [dict get $fit gain] 1.0 1e-5] \
        [near [dict get $fit offset] 0.0 1e-6] [counted $fit]
} -result {1 1 1 12}

test fit-1.1b {delay of -0.3 ns is found and every capture counts} -body {
    set fit [sine_fit delay -0.3e-9]
    list [near [dict get $fit delay] -0.3e-9 2e-12] [counted $fit]
} -result {1 12}

test fit-1.2 {capture 10 ns late fails on its delay} -body {
    set fit [sine_fit delay 10.3e-9]
    list [near [dict get $fit delay] 10.3e-9 2e-12] [counted $fit] [lindex [fit_verdicts $fit] 0]
} -result {1 0 {delay 10.300 ns}}

test fit-1.3 {capture 10 ns early fails} -body {
    counted [sine_fit delay -9.7e-9]
} -result 0

test fit-1.4 {gain of 2 fails} -body {
    set fit [sine_fit gain 2.0]
    list [near [dict get $fit gain] 2.0 1e-4] [counted $fit]
} -result {1 0}

test fit-1.5 {input of the wrong sign fails} -body {
    set fit [sine_fit faults negate_vin]
    list [near [dict get $fit gain] -1.0 1e-4] [counted $fit]
} -result {1 0}

test fit-1.6 {gain limit from both sides} -body {
    list [counted [sine_fit gain 1.009]] [counted [sine_fit gain 1.011]] \
        [counted [sine_fit gain 0.991]] [counted [sine_fit gain 0.989]]
} -result {12 0 12 0}

test fit-1.7 {delay limits} -body {
    list [counted [sine_fit delay -0.95e-9]] [counted [sine_fit delay -1.05e-9]] \
        [counted [sine_fit delay 3.95e-9]] [counted [sine_fit delay 4.05e-9]]
} -result {12 0 12 0}

test fit-1.8 {offset is fitted, not counted against the capture} -body {
    set fit [sine_fit offset 0.02]
    list [near [dict get $fit offset] 0.02 1e-6] [counted $fit]
} -result {1 12}

# One capture off its input, in either order
test fit-2.1 {16 mV error on capture 3 and 6 mV on capture 7} -body {
    set fit [sine_fit captures 32 extra {0 0 0 0.016 0 0 0 0.006}]
    lsearch -all -not [fit_verdicts $fit] {}
} -result 3

test fit-2.2 {6 mV error on capture 3 and 16 mV on capture 7} -body {
    set fit [sine_fit captures 32 extra {0 0 0 0.006 0 0 0 0.016}]
    lsearch -all -not [fit_verdicts $fit] {}
} -result 7

test fit-2.3 {too few captures for a sine fit} -body {
    fit_sine {0 1e-6} {0 1} {1e-7 2e-7} {0 0}
} -returnCodes error -result {a sine fit needs at least three captures}

# Level fit
test fit-3.1 {two levels give gain and offset} -body {
    set fit [fit_levels {-0.8 0.8 -0.8} {-0.7960 0.8056 -0.7960}]
    list [format %.4f [dict get $fit gain]] [format %.4f [dict get $fit offset]] [fit_verdicts $fit]
} -result {1.0010 0.0048 {{} {} {}}}

test fit-3.2 {one level is held against itself} -body {
    list [fit_verdicts [fit_levels {0.72} {0.729}]] [fit_verdicts [fit_levels {0.72} {0.731}]] \
        [fit_verdicts [fit_levels {0.72} {0.711}]] [fit_verdicts [fit_levels {0.72} {0.709}]]
} -result {{{}} {{residual 11.00 mV}} {{}} {{residual -11.00 mV}}}

test fit-3.3 {one level held at twice its value} -body {
    fit_verdicts [fit_levels {0.72} {1.44}]
} -result {{residual 720.00 mV}}

test fit-3.4 {levels of the wrong sign} -body {
    fit_verdicts [fit_levels {0.8 -0.8 0} {-0.8 0.8 0}]
} -result {{gain -1.0000} {gain -1.0000} {gain -1.0000}}

test fit-3.5 {fit_require_all names the capture} -body {
    fit_require_all [fit_levels {0.72 0.72} {0.72 0.74}] 4
} -returnCodes error -result "fit check failed:\n  capture 5 does not fit its input: residual 20.00 mV"

finish_tests
