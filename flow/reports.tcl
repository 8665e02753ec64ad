# Figures from the flow's reports

package require json

namespace eval flow {}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {value what} {
    if {![string is double -strict $value] || ![string match {*[0-9]*} $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# One metric from an ORFS stage's JSON
proc flow::metric {text key} {
    if {[catch {json::json2dict $text} metrics]} {
        error "unreadable metrics: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "no metric $key"
    }
    return [flow::number [dict get $metrics $key] $key]
}

# Worst slack from report_worst_slack; side is max (setup) or min (hold)
proc flow::worst_slack {text side} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "expected one 'worst slack $side' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]

    # OpenSTA prints INF where no path is constrained
    if {[string match -nocase *inf* $value]} {
        error "worst slack $side is $value: no constrained path"
    }
    set slack [flow::number $value "worst slack $side"]
    if {abs($slack) > 1e3} {
        error "worst slack $side is $slack: no constrained path"
    }
    return $slack
}

# Violations left by the detailed router. Its DRC report must hold as many
# entries as its own count says, so a cut report can't read low.
proc flow::route_violations {metrics_text report_text} {
    set count [flow::metric $metrics_text detailedroute__route__drc_errors]
    if {![string is entier -strict $count] || $count < 0} {
        error "violation count is not a count: $count"
    }
    set listed [llength [regexp -all -inline -line {^\s*violation type:} $report_text]]
    if {$listed != $count} {
        error "router counts $count violations and its report lists $listed"
    }
    return $count
}

# Warnings from check_setup (unconstrained endpoints, ports without a delay, loops)
proc flow::setup_warnings {text} {
    return [regexp -all -inline -line {^Warning: There (?:is|are) .*$} $text]
}
