# Settling error of each measured capture at its reading

source [file join [file dirname [info script]] post.tcl]

post_run settle {
    set options [post_options $argv {--skip 0}]
    lassign [post_bench_record $options] skip vdd vddl path record
    set times [dict get $record time]

    # Captures
    lassign [post_captures $record $vdd $vddl] captures readings
    capture_check_common_mode $readings
    set measured [post_measured $captures $skip]

    # Level fit
    set helds [lmap reading [lrange $readings $skip end] {dict get $reading held}]
    set levels [lmap capture $measured {wave_at $times [dict get $record vin] [dict get $capture edge]}]
    fit_require_all [fit_levels $levels $helds] $skip

    # Final values, 1 ns before the next phi2 fall
    set phi2_falls [capture_edges $record phi2 $vdd -1]
    set figures {}
    set index $skip
    foreach capture $measured held $helds {
        set fall [wave_first_after $phi2_falls [dict get $capture phi2_rise]]
        if {$fall eq ""} {
            set final_time [lindex $times end]
        } else {
            set final_time [expr {$fall - 1e-9}]
        }
        if {$final_time <= [dict get $capture reading]} {
            error [format "capture %d: phi2 falls at %.3f ns, too soon after the reading" $index [expr {$fall * 1e9}]]
        }
        set final [capture_differential $record $final_time]
        puts [format "capture %d: final %.5f V at %.3f ns" $index $final [expr {$final_time * 1e9}]]
        lappend figures settle_error_mv [expr {1e3 * ($held - $final)}] %.4f
        incr index
    }
    post_figures $figures
}
