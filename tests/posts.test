# settle.tcl, droop.tcl, selftest.tcl and startup.tcl run as a bench would run them

source [file join [file dirname [info script]] cases support.tcl]

set supplies {--vdd 3.3 --vddl 1.2}

proc post {script path args} {
    return [run_post $script {*}$::supplies {*}$args $path]
}

proc failure {result} {
    list [dict get $result status] [regexp -line {^\w+ = } [dict get $result stdout]] [dict get $result stderr]
}

# Settling: -FS then +FS, then a 1 us hold
proc settle_case {name args} {
    return [write_case $name.raw binary captures 2 input levels levels {-0.8 0.8} after 1e-6 step 0.5e-9 {*}$args]
}

test settle-1.1 {each capture printed in order, both signs} -body {
    set result [post settle [settle_case settle_a tails {0.0003 -0.0002}]]
    list [dict get $result status] [figure_values $result settle_error_mv] [stray_lines $result]
} -result {0 {0.3000 -0.2000} {}}

test settle-1.2 {the other order} -body {
    figure_values [post settle [settle_case settle_b tails {-0.0002 0.0003}]] settle_error_mv
} -result {-0.2000 0.3000}

test settle-1.3 {warm-up skipped} -body {
    figure_values [post settle [settle_case settle_a tails {0.0003 -0.0002}] --skip 1] settle_error_mv
} -result -0.2000

test settle-1.4 {lost capture fails, so no zero is read} -body {
    failure [post settle [settle_case settle_lost faults {{no_phi1e 1}}]]
} -result "1 0 {settle: capture check failed:\n  window 1 (130.300 ns) holds 0 phi1e falls where exactly one is expected}"

test settle-1.5 {output at twice the input fails} -body {
    failure [post settle [settle_case settle_double gain 2.0]]
} -result "1 0 {settle: fit check failed:\n  capture 0 does not fit its input: gain 2.0000\n  capture 1 does not fit its input: gain 2.0000}"

test settle-1.6 {truncated raw file} -body {
    failure [post settle [file join $cases_directory truncated_ascii.ngraw]]
} -match glob -result {1 0 {settle: *truncated, *}}

# Droop: 0.9 FS held 10 us
proc droop_case {name args} {
    return [write_case $name.raw binary captures 1 input levels levels 0.72 after 10.1e-6 step 2e-9 \
                sum_rates {0.0 0.0} {*}$args]
}

test droop-1.1 {droop and common-mode drift} -body {
    set result [post droop [droop_case droop_a droop_rate -20.0 cm_rate 100.0]]
    list [dict get $result status] [figure_values $result droop_mv] [figure_values $result ocm_drift_mv] [stray_lines $result]
} -result {0 -0.2000 1.000 {}}

test droop-1.2 {rising output, shorter hold} -body {
    set result [post droop [droop_case droop_b droop_rate 20.0 cm_rate -100.0] --hold-us 5]
    list [figure_values $result droop_mv] [figure_values $result ocm_drift_mv]
} -result {0.1000 -0.500}

test droop-1.7 {summing-node leakage, both signs and sides} -body {
    # 2 pF at 10 V/s is 20 pA into the node, at -25 V/s 50 pA out of it
    set result [post droop [droop_case droop_leak sum_rates {10.0 -25.0}]]
    list [dict get $result status] [figure_values $result sum_leak_p_pa] [figure_values $result sum_leak_n_pa] \
        [figure_values $result sum_leak_worst_pa]
} -result {0 20.00 -50.00 50.00}

test droop-1.7b {common-mode drift of output and summing node is no leakage} -body {
    # both outputs and both summing nodes rise at 100 V/s
    set result [post droop [droop_case droop_common cm_rate 100.0 sum_rates {100.0 100.0}]]
    list [dict get $result status] [near [figure_values $result sum_leak_p_pa] 0.0 0.01] \
        [near [figure_values $result sum_leak_n_pa] 0.0 0.01]
} -result {0 1 1}

test droop-1.8 {record without the summing nodes fails} -body {
    failure [post droop [write_case droop_nosum.raw binary captures 1 input levels levels 0.72 after 10.1e-6 step 2e-9]]
} -match glob -result {1 0 {droop: *sump*}}

test droop-1.3 {record shorter than the hold fails} -body {
    failure [post droop [droop_case droop_short after 5e-6]]
} -match glob -result {1 0 {droop: the hold of 10.000 us ends at *}}

test droop-1.4 {lost capture held at zero fails} -body {
    failure [post droop [droop_case droop_lost gain 0.0]]
} -result "1 0 {droop: fit check failed:\n  capture 0 does not fit its input: residual -720.00 mV}"

test droop-1.5 {two captures fail} -body {
    failure [post droop [write_case droop_two.raw binary captures 2 input levels levels {0.72 0.72} after 10.1e-6 step 2e-9 sum_rates {0.0 0.0}]]
} -result {1 0 {droop: one capture after the 0 skipped expected, found 2}}

test droop-1.6 {missing phi1e fall} -body {
    failure [post droop [droop_case droop_missing faults {{no_phi1e 0}}]]
} -result "1 0 {droop: capture check failed:\n  window 0 (50.300 ns) holds 0 phi1e falls where exactly one is expected}"

# Self-test: +VREF, -VREF, short
proc selftest_case {name args} {
    return [write_case $name.raw binary captures 3 input levels levels {0 0 0} modes {01 10 11} step 1e-9 {*}$args]
}

test selftest-1.1 {committed binary case} -body {
    set result [post selftest [file join $cases_directory selftest_binary.ngraw]]
    list [dict get $result status] [figure_values $result gain_error_pct] [figure_values $result short_mv] [stray_lines $result]
} -result {0 0.2000 3.000 {}}

test selftest-1.2 {committed ascii case} -body {
    set result [post selftest [file join $cases_directory selftest_ascii.ngraw]]
    list [figure_values $result gain_error_pct] [figure_values $result short_mv]
} -result {0.2000 3.000}

test selftest-1.3 {low gain, negative offset} -body {
    set result [post selftest [selftest_case selftest_low gain 0.998 offset -0.004]]
    list [figure_values $result gain_error_pct] [figure_values $result short_mv]
} -result {-0.2000 -4.000}

test selftest-1.4 {warm-up in input mode skipped} -body {
    set path [write_case selftest_warm.raw binary captures 4 input levels levels {0.3 0 0 0} \
                  modes {00 01 10 11} step 1e-9 gain 1.002 offset 0.003]
    set result [post selftest $path --skip 1]
    list [figure_values $result gain_error_pct] [figure_values $result short_mv]
} -result {0.2000 3.000}

test selftest-1.5 {mode bits swapped} -body {
    failure [post selftest [selftest_case selftest_swapped faults swap_modes]]
} -result "1 0 {selftest: fit check failed:\n  capture 0 does not fit its input: gain -1.0000\n  capture 1 does not fit its input: gain -1.0000\n  capture 2 does not fit its input: gain -1.0000}"

test selftest-1.6 {outputs swapped} -body {
    lindex [failure [post selftest [selftest_case selftest_outputs faults swap_outputs]]] 0
} -result 1

test selftest-1.7 {a mode that never came} -body {
    failure [post selftest [selftest_case selftest_no_short modes {01 10 10}]]
} -result {1 0 {selftest: no measured capture in mode 11}}

test selftest-1.8 {missing mode vectors} -body {
    failure [post selftest [settle_case settle_a tails {0.0003 -0.0002}]]
} -match glob -result {1 0 {selftest: *missing vector mode1, mode0, vref *}}

# Start-up: supplies ramp, DC input of 0.4 V, held error dying out
proc startup_case {name ramps extra args} {
    return [write_case $name.raw binary captures [llength $extra] input levels \
                levels [lrepeat [llength $extra] 0.4] ramps $ramps extra $extra step 0.5e-9 {*}$args]
}

# VDDL last at 90% (180 ns), settled from capture 7 (reading 680 ns)
set startup_a [list {100e-9 200e-9} {0.05 0.04 0.03 0.02 0.01 0.004 0.0012 0.0004 -0.0003 0.0001 0 0 0 0}]
# VDD last at 90% (180 ns), settled from capture 10 (reading 920 ns)
set startup_b [list {200e-9 100e-9} {0.05 0.04 0.03 0.02 0.01 0.004 0.0012 0.0006 0.0003 0.0007 0.0002 0 0 0}]

test startup-1.1 {one figure a file, in order} -body {
    set a [startup_case startup_a {*}$startup_a]
    set b [startup_case startup_b {*}$startup_b]
    set result [run_post startup {*}$supplies $a $b]
    list [dict get $result status] [figure_values $result startup_ns] [stray_lines $result]
} -result {0 {500.00 740.00} {}}

test startup-1.2 {files in the other order} -body {
    figure_values [run_post startup {*}$supplies [scratch_path startup_b.raw] [scratch_path startup_a.raw]] startup_ns
} -result {740.00 500.00}

test startup-1.3 {settled from the first capture after the ramp} -body {
    figure_values [post startup [startup_case startup_at_once {100e-9 200e-9} [lrepeat 6 0.0]]] startup_ns
} -result 100.00

test startup-1.4 {final value off the input} -body {
    failure [post startup [startup_case startup_offset {*}$startup_a offset 0.015]]
} -result "1 0 {startup: fit check failed:\n  capture 11 does not fit its input: residual 15.00 mV}"

test startup-1.5 {output still moving at the end} -body {
    failure [post startup [startup_case startup_moving {100e-9 200e-9} {0.05 0.04 0.03 0.02 0.01 0.008 0.006 0.004 0.002 0}]]
} -match glob -result {1 0 {startup: *the last two readings differ by more than 0.5 mV, so the output has not settled}}

test startup-1.6 {supplies that do not match the thresholds} -body {
    failure [run_post startup --vdd 3.3 --vddl 1.32 [scratch_path startup_a.raw]]
} -match glob -result {1 0 {startup: *vddl ends at 1.200 V, not near the 1.320 V of the thresholds}}

test startup-1.7 {missing phi1e fall after the ramp} -body {
    failure [post startup [startup_case startup_missing {*}$startup_a faults {{no_phi1e 5}}]]
} -result "1 0 {startup: capture check failed:\n  window 3 (450.300 ns) holds 0 phi1e falls where exactly one is expected}"

test startup-1.8 {missing phi1e fall during the ramp is ignored} -body {
    figure_values [post startup [startup_case startup_early {*}$startup_a faults {{no_phi1e 1}}]] startup_ns
} -result 500.00

test startup-1.9 {relative names are taken from the run folder} -setup {
    set ::env(SIGNOFF_DIR) $scratch_directory
    set ::env(SIGNOFF_VDD) 3.3
    set ::env(SIGNOFF_VDDL) 1.2
} -body {
    figure_values [run_post startup startup_b.raw startup_a.raw] startup_ns
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD) ::env(SIGNOFF_VDDL)
} -result {740.00 500.00}

# Co-simulation: two warm-up captures, then +VREF, -VREF, short and +VREF
proc cosim_case {name args} {
    return [write_case $name.raw binary captures 6 input levels levels {0.4 0.4 0 0 0 0} \
                modes {00 00 01 10 11 01} flagged_from 2 after 20e-9 {*}$args]
}

test cosim-1.1 {sequence that keeps every rule} -body {
    set result [post cosim [cosim_case cosim_good]]
    list [dict get $result status] [figure_values $result warmup_captures] [figure_values $result test_captures] \
        [figure_values $result rule_errors] [near [figure_values $result gain_error_pct] 0.0 1e-4] \
        [near [figure_values $result short_mv] 0.0 1e-3] [figure_values $result ready_hold_mv]
} -result {0 2 4 0 1 1 0.0000}

test cosim-1.2 {offset and low gain reach the readback} -body {
    set result [post cosim [cosim_case cosim_offset gain 0.998 offset -0.004]]
    list [figure_values $result gain_error_pct] [figure_values $result short_mv]
} -result {-0.2000 -4.000}

test cosim-2.1 {CAPTURE one CLK late} -body {
    set result [post cosim [cosim_case cosim_capture_late faults {{capture_late 3}}]]
    list [figure_values $result rule_errors] \
        [llength [regexp -all -inline -line {^rule: CAPTURE is \w+ at the CLK rise} [dict get $result stdout]]] \
        [string match "*rule: CAPTURE is low at a test capture*" [dict get $result stdout]]
} -result {3 2 1}

test cosim-2.2 {READY 20 ns early} -body {
    set result [post cosim [cosim_case cosim_ready_early faults {{ready_early 4}}]]
    list [figure_values $result rule_errors] \
        [string match "*rule: READY does not rise 60 ns after the capture*" [dict get $result stdout]]
} -result {1 1}

test cosim-2.3 {MODE moving on the captured edge fails the readback fit} -body {
    set result [post cosim [cosim_case cosim_mode_late faults mode_late]]
    list [lrange [failure $result] 0 1] \
        [string match "*rule: mode* moves at * ns, away from any WIN rise*" [dict get $result stdout]] \
        [string match "*fit check failed*" [dict get $result stderr]]
} -result {{1 0} 1 1}

test cosim-2.4 {CAPTURE never high} -body {
    failure [post cosim [write_case cosim_unflagged.raw binary captures 3 input levels levels {0.4 0.4 0.4} \
                             modes {00 00 00} flagged_from 3 after 20e-9]]
} -result {1 0 {cosim: CAPTURE is never high at a captured edge}}

test cosim-2.5 {missing READY vector} -body {
    lrange [failure [post cosim [selftest_case cosim_no_ready]]] 0 1
} -result {1 0}

test cosim-2.6 {truncated raw file} -body {
    failure [post cosim [file join $cases_directory truncated_binary.ngraw]]
} -match glob -result {1 0 {cosim: *truncated_binary.ngraw: truncated, *}}

finish_tests
