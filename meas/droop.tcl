# Droop and common-mode drift over a long hold

source [file join [file dirname [info script]] post.tcl]

post_run droop {
    set options [post_options $argv {--skip 0 --hold-us 10 --sum-pf 2.0}]
    lassign [post_bench_record $options {sump sumn}] skip vdd vddl path record
    set hold [expr {[dict get $options --hold-us] * 1e-6}]
    set times [dict get $record time]

    # Captures
    lassign [post_captures $record $vdd $vddl] captures readings
    capture_check_common_mode $readings
    set measured [post_measured $captures $skip]
    if {[llength $measured] != 1} {
        error "one capture after the $skip skipped expected, found [llength $measured]"
    }
    set capture [lindex $measured 0]
    set reading [lindex $readings $skip]

    # Level fit
    set level [wave_at $times [dict get $record vin] [dict get $capture edge]]
    fit_require_all [fit_levels [list $level] [list [dict get $reading held]]] $skip

    # Hold span
    set start [dict get $capture reading]
    set end [expr {$start + $hold}]
    if {$end > [dict get $capture window_end]} {
        error [format "the hold of %.3f us ends at %.3f ns, after its window or the record" \
                   [expr {$hold * 1e6}] [expr {$end * 1e9}]]
    }
    set droop [expr {1e3 * ([capture_differential $record $end] - [dict get $reading held])}]
    set drift [expr {1e3 * ([capture_common_mode $record $end] - [dict get $reading common_mode])}]

    # Each summing node floats on Cs in hold, with its bottom plate on its own output, so the
    # change of the voltage across Cs times Cs is the node's leakage. The common mode that the CMFB
    # moves shifts both plates alike and drops out. The OTA input and wiring add a few percent to
    # Cs, which this leaves out.
    set sum_farads [expr {[dict get $options --sum-pf] * 1e-12}]
    set leaks {}
    foreach side {sump sumn} output {outp outn} {
        set values [dict get $record $side]
        set plate [dict get $record $output]
        set moved [expr {[wave_at $times $values $end] - [wave_at $times $values $start]
                         - [wave_at $times $plate $end] + [wave_at $times $plate $start]}]
        lappend leaks [expr {1e12 * $sum_farads * $moved / $hold}]
    }
    lassign $leaks leak_p leak_n
    set worst [expr {max(abs($leak_p), abs($leak_n))}]
    post_figures [list droop_mv $droop %.4f ocm_drift_mv $drift %.3f \
                      sum_leak_p_pa $leak_p %.2f sum_leak_n_pa $leak_n %.2f sum_leak_worst_pa $worst %.2f]
}
