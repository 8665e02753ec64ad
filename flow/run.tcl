#!/usr/bin/env tclsh
# Sequencer through the stock flow, then its route and slack figures

set flow_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $flow_dir]
source [file join $flow_dir reports.tcl]

# Time limits in seconds, far above the two minutes that the flow takes
set flow_limit 1200
set timing_limit 300

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# Runs a step under a time limit with its output in a log
proc run_logged {step limit log args} {
    set command [list timeout --kill-after=30 $limit {*}$args]
    if {[catch {exec {*}$command >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124 || $code == 137} {
            fail "$step ran over $limit s (log $log)"
        }
        fail "$step failed (log $log): $message"
    }
}

set flow_home [need_env FLOW_HOME]
set pdk_root [need_env PDK_ROOT]
foreach tool {make openroad yosys klayout timeout /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
if {![file isfile [file join $project_dir rtl sequencer.sv]]} {
    fail "missing rtl/sequencer.sv"
}

# Work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
} else {
    set work [file join $project_dir build flow]
}
file delete -force $work
file mkdir $work

# Stock flow. Under `make test` the flags and job server of the calling make reach this one
# through the environment, and the stock flow's Makefile is not safe with parallel jobs, so
# they are dropped.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
run_logged "stock flow" $flow_limit [file join $work flow.log] \
    /usr/bin/time -f "cpu %U s user %S s system, %e s elapsed" -o [file join $work time.txt] \
    make -C $flow_home DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work \
    NUM_CORES=2 finish

set design ihp-sg13g2/sequencer/base
set results [file join $work results $design]
set logs [file join $work logs $design]
set reports [file join $work reports $design]

# Timing with one corner's Liberty at a time. The flow's extraction rules are
# scaled up 11% for the slow corner's RC and down 11% for the fast one.
set kit_lib [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11
    fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89
}
foreach {corner liberty factor} $corners {
    set env(TIMING_ODB) [file join $results 6_final.odb]
    set env(TIMING_LIB) [file join $kit_lib $liberty]
    set env(TIMING_SDC) [file join $flow_dir constraint.sdc]
    set env(TIMING_RCX_RULES) [file join $flow_home platforms ihp-sg13g2 rcx_patterns.rules]
    set env(TIMING_RC_FACTOR) $factor
    set env(TIMING_SPEF) [file join $work timing_$corner.spef]
    set env(TIMING_PATHS) [file join $work timing_${corner}_paths.rpt]
    set log [file join $work timing_$corner.log]
    run_logged "$corner timing" $timing_limit $log openroad -no_init -threads 1 -exit [file join $flow_dir timing.tcl]
    if {[catch {flow::read_text $log} text]} {
        fail $text
    }
    set warnings [flow::setup_warnings $text]
    if {[llength $warnings]} {
        fail "$corner corner: [join $warnings {; }] (log $log)"
    }
    foreach {name side} {setup max hold min} {
        if {[catch {flow::worst_slack $text $side} slack]} {
            fail "$corner corner: $slack"
        }
        set figures(${name}_slack_${corner}_ns) $slack
    }
}

# Route and area
if {[catch {
    set route_metrics [flow::read_text [file join $logs 5_2_route.json]]
    set drc_report [flow::read_text [file join $reports 5_route_drc.rpt]]
    set figures(route_violations) [flow::route_violations $route_metrics $drc_report]

    set finish_metrics [flow::read_text [file join $logs 6_report.json]]
    set figures(area_um2) [flow::metric $finish_metrics finish__design__instance__area]
    set figures(core_area_um2) [flow::metric $finish_metrics finish__design__core__area]
} message]} {
    fail $message
}

catch {puts stderr "flow: [string trim [flow::read_text [file join $work time.txt]]]"}
foreach name {
    route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
    area_um2 core_area_um2
} {
    puts "$name = $figures($name)"
}
