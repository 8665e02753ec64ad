# Held samples of a coherent sine: count, aperture delay and SFDR

source [file join [file dirname [info script]] post.tcl]

set dft_points 32

post_run hold {
    set options [post_options $argv {--skip 4}]
    lassign [post_bench_record $options] skip vdd vddl path record

    # Captures
    lassign [post_captures $record $vdd $vddl] captures readings
    capture_check_common_mode $readings

    # Sine fit
    set measured [post_measured $captures $skip]
    set helds [lmap reading [lrange $readings $skip end] {dict get $reading held}]
    set edges [lmap capture $measured {dict get $capture edge}]
    set fit [fit_sine [dict get $record time] [dict get $record vin] $edges $helds]
    set verdicts [fit_verdicts $fit]
    set counted 0
    set index $skip
    foreach verdict $verdicts {
        if {$verdict eq ""} {
            incr counted
        } else {
            puts "capture $index does not count: $verdict"
        }
        incr index
    }
    puts [format "fit: gain %.5f, offset %.3f mV" [dict get $fit gain] [expr {[dict get $fit offset] * 1e3}]]

    # Plot data
    set table [open [file join [file dirname $path] held.txt] w]
    puts $table "# time_ns held_v fitted_input_v"
    foreach edge $edges held $helds fitted [dict get $fit fitted] {
        puts $table [format "%.4f %.7f %.7f" [expr {$edge * 1e9}] $held $fitted]
    }
    close $table

    # The simulated phi1e edge moves from capture to capture with the
    # simulator's tolerance, and the held value follows it, so its spread is
    # printed beside the SFDR.
    set delays [lmap capture $measured {expr {[dict get $capture phi1e_fall] - [dict get $capture edge]}}]
    set spread [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]

    set figures [list held_samples $counted %d aperture_ns [expr {[dict get $fit delay] * 1e9}] %.4f \
                     edge_spread_ps [expr {$spread * 1e12}] %.3f]
    if {[llength $helds] >= $dft_points} {
        set span [expr {[lindex $edges $dft_points-1] - [lindex $edges 0]}]
        set sample_rate [expr {($dft_points - 1) / $span}]
        set frequency [wave_frequency [dict get $record time] [dict get $record vin]]
        set fundamental [dft_alias_bin $frequency $sample_rate $dft_points]
        puts [format "input %.6f MHz, sampled at %.6f MHz, fundamental in bin %d" \
                  [expr {$frequency * 1e-6}] [expr {$sample_rate * 1e-6}] $fundamental]
        set values [lrange $helds 0 $dft_points-1]
        set powers [dft_power $values]
        lappend figures sfdr_db [dft_sfdr $values $fundamental] %.3f \
            largest_spur_bin [lindex [dft_largest_spur $powers $fundamental] 0] %d
        foreach order {2 3} {
            set bin [dft_harmonic_bin $fundamental $order $dft_points]
            lappend figures hd${order}_dbc [dft_dbc $powers $fundamental $bin] %.2f
        }
    } else {
        puts "only [llength $helds] captures were measured, so no SFDR"
    }
    post_figures $figures
}
