# Figures from the flow's reports

package require tcltest
namespace import ::tcltest::*

set project_directory [file dirname [file dirname [file normalize [info script]]]]
set cases_directory [file join $project_directory tests cases]
source [file join $project_directory flow reports.tcl]

proc case {name} {
    return [flow::read_text [file join $::cases_directory $name]]
}

# Slack
test flow-1.1 {setup slack keeps its sign} -body {
    flow::worst_slack [case flow_timing.log] max
} -result -0.0420

test flow-1.2 {hold slack} -body {
    flow::worst_slack [case flow_timing.log] min
} -result 0.2655

test flow-1.3 {garbled setup slack fails} -body {
    flow::worst_slack [case flow_timing_garbled.log] max
} -returnCodes error -match glob -result {worst slack max is not a number*}

test flow-1.4 {missing hold slack fails} -body {
    flow::worst_slack [case flow_timing_garbled.log] min
} -returnCodes error -match glob -result {expected one 'worst slack min' line, found 0}

test flow-1.5 {no constrained path fails} -body {
    flow::worst_slack [case flow_timing_unconstrained.log] max
} -returnCodes error -match glob -result {*no constrained path}

test flow-1.6 {two reports in one log fail} -body {
    set text [case flow_timing.log]
    flow::worst_slack $text$text max
} -returnCodes error -match glob -result {expected one*found 2}

test flow-1.7 {constraint warnings are found} -body {
    flow::setup_warnings [case flow_timing_unconstrained_ports.log]
} -result {{Warning: There are 2 output ports missing set_output_delay.} {Warning: There are 2 unconstrained endpoints.}}

test flow-1.8 {clean constraints give no warning} -body {
    flow::setup_warnings [case flow_timing.log]
} -result {}

# Route violations
test flow-2.1 {router count agrees with its report} -body {
    flow::route_violations [case flow_route.json] [case flow_route_drc.rpt]
} -result 2

test flow-2.2 {report cut short fails} -body {
    set report [lindex [split [case flow_route_drc.rpt] \n] 0]
    flow::route_violations [case flow_route.json] $report
} -returnCodes error -result {router counts 2 violations and its report lists 1}

test flow-2.3 {clean route with an empty report} -body {
    flow::route_violations {{"detailedroute__route__drc_errors": 0}} ""
} -result 0

test flow-2.4 {metrics without the final count fail} -body {
    flow::route_violations {{"detailedroute__route__drc_errors__iter:0": 73}} ""
} -returnCodes error -result {no metric detailedroute__route__drc_errors}

test flow-2.5 {cut metrics fail} -body {
    flow::route_violations [string range [case flow_route.json] 0 60] ""
} -returnCodes error -match glob -result {unreadable metrics*}

# Area
test flow-3.1 {cell area leaves the fill out} -body {
    flow::metric [case flow_finish.json] finish__design__instance__area
} -result 4655.75

test flow-3.2 {core area} -body {
    flow::metric [case flow_finish.json] finish__design__core__area
} -result 8578.48

test flow-3.3 {area that is not a number fails} -body {
    flow::metric {{"finish__design__instance__area": "N/A"}} finish__design__instance__area
} -returnCodes error -result {finish__design__instance__area is not a number: 'N/A'}

test flow-3.4 {missing report fails} -body {
    case flow_finish_missing.json
} -returnCodes error -match glob -result {missing report *flow_finish_missing.json}

cleanupTests
