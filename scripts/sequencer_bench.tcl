# Sequencer testbench and gate-level reset test: build, run and print their figures

# Figure "name = integer" printed exactly once in a log
proc sequencer_figure {text name} {
    set lines [regexp -all -inline -line "^$name = .*\$" $text]
    if {[llength $lines] != 1} {
        error "expected one '$name' line, found [llength $lines]"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
        error "unreadable line: [lindex $lines 0]"
    }
    return [scan $value %d]
}

# Testbench log: the failure count, and one FAIL line for each failure up to the print limit
proc bench_result {text {print_limit 200}} {
    set failures [sequencer_figure $text bench_failures]
    set lines [regexp -all -inline -line {^FAIL at .*$} $text]
    set expected [expr {min($failures, $print_limit)}]
    if {[llength $lines] != $expected} {
        error "bench_failures = $failures but [llength $lines] FAIL lines"
    }
    if {![regexp -line {^checked \d+ counted and \d+ warm-up captures} $text] && $failures == 0} {
        error "no coverage line before bench_failures"
    }
    return [list $failures $lines]
}

# Reset test log: the count of unknown output bits, refused when the netlist did not run
proc reset_result {text} {
    set unknowns [sequencer_figure $text reset_unknowns]
    if {[regexp -line {^FAIL.*$} $text line]} {
        error "reset test: $line"
    }
    if {![regexp -line {^checked (\d+) output bits} $text -> bits] || $bits == 0} {
        error "reset test checked no output"
    }
    return $unknowns
}

# The model runs with every error term off and with its timing at the specification's limits, not
# at fitted figures: the sampling instant 0.5 ns after CLK rising, and the held value 0.5 mV short
# of a full-scale 0.8 V (settled_fraction 1 - 0.5e-3 / 0.8), as settling allows 50 ns after the edge.
set model_plusargs {
    +aperture_ns=0.5
    +settled_fraction=0.999375
    +track_gain=1 +track_cubic=0
    +ota_inverse_1=0 +ota_inverse_2=0 +ota_inverse_3=0 +ota_inverse_4=0 +ota_inverse_5=0
    +beta=1
    +droop_v_per_s=0
    +noise_uv=0 +noise_off +seed=1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc run_to {log args} {
    if {[catch {exec {*}$args >$log 2>@1} message]} {
        set lines [split [string trim [read_text $log]] \n]
        error "[file tail [lindex $args 0]] failed ($message), the end of $log:\n[join [lrange $lines end-9 end] \n]"
    }
}

proc main {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join $::env(SIGNOFF_DIR) sequencer]
    } else {
        set work build/sequencer
    }

    foreach tool {make yosys verilator iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }

    file mkdir $work
    run_to $work/make.log make --no-print-directory SEQUENCER_BUILD=$work sequencer

    # the testbench on the RTL (Verilator) and on the gate netlist (Icarus)
    run_to $work/bench_rtl.log $work/bench/sequencer_tb {*}$::model_plusargs
    run_to $work/bench_gates.log vvp -n $work/gates/sequencer_tb.vvp {*}$::model_plusargs
    set failures 0
    set report {}
    foreach netlist {rtl gates} {
        set text [read_text $work/bench_$netlist.log]
        lassign [bench_result $text] count lines
        incr failures $count
        foreach line [concat $lines [regexp -all -inline -line {^checked .*$} $text]] {
            lappend report "$netlist: $line"
        }
    }

    run_to $work/reset.log vvp -n $work/reset/sequencer_reset_tb.vvp
    set text [read_text $work/reset.log]
    set unknowns [reset_result $text]
    foreach line [regexp -all -inline -line {^(?:unknown|checked) .*$} $text] {
        lappend report "reset: $line"
    }

    puts [join $report \n]
    puts "bench_failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "sequencer bench: $message"
        exit 1
    }
}
