# Figures of the sequencer testbench and reset test read from their logs

package require tcltest
namespace import ::tcltest::*

set project_directory [file dirname [file dirname [file normalize [info script]]]]
set cases_directory [file join $project_directory tests cases]
source [file join $project_directory scripts sequencer_bench.tcl]

proc case_text {name} {
    return [read_text [file join $::cases_directory $name]]
}

test bench_pass {a clean run reads zero failures} -body {
    lindex [bench_result [case_text sequencer_bench_pass.log]] 0
} -result 0

test bench_fail {three failures with their three lines} -body {
    lassign [bench_result [case_text sequencer_bench_fail.log]] failures lines
    list $failures [llength $lines] [lindex $lines 2]
} -result {3 3 {FAIL at 1930.000 ns: READY rose 40.000 ns after the captured edge, not 60 ns}}

test bench_print_limit {more failures than lines only past the print limit} -body {
    set text "[string repeat "FAIL at 1.000 ns: x\n" 4]bench_failures = 9\n"
    list [lindex [bench_result $text 4] 0] [catch {bench_result $text 5}]
} -result {9 1}

test bench_truncated {a run that stopped before its figure fails} -body {
    bench_result [case_text sequencer_bench_truncated.log]
} -returnCodes error -match glob -result "expected one 'bench_failures' line, found 0"

test bench_mismatch {a FAIL line beside a zero count fails} -body {
    bench_result [case_text sequencer_bench_mismatch.log]
} -returnCodes error -match glob -result "*but 1 FAIL lines"

test bench_garbled {an unreadable count fails} -body {
    bench_result [case_text sequencer_bench_garbled.log]
} -returnCodes error -match glob -result "unreadable line*"

test bench_twice {two counts in one log fail} -body {
    bench_result "checked 1 counted and 1 warm-up captures\nbench_failures = 0\nbench_failures = 0\n"
} -returnCodes error -match glob -result "expected one*found 2"

test bench_empty {an empty log fails} -body {
    bench_result ""
} -returnCodes error -match glob -result "expected one*found 0"

test reset_pass {a clean reset reads zero unknowns} -body {
    reset_result [case_text sequencer_reset_pass.log]
} -result 0

test reset_unknown {two unknown output bits} -body {
    reset_result [case_text sequencer_reset_unknown.log]
} -result 2

test reset_idle {a netlist that did not run fails} -body {
    reset_result [case_text sequencer_reset_idle.log]
} -returnCodes error -match glob -result "reset test: FAIL: only 6 windows*"

test reset_garbled {an empty count fails} -body {
    reset_result [case_text sequencer_reset_garbled.log]
} -returnCodes error -match glob -result "unreadable line*"

test reset_missing {a missing log fails} -body {
    reset_result [read_text [file join $cases_directory no_such_reset.log]]
} -returnCodes error -match glob -result "couldn't open*"

cleanupTests
