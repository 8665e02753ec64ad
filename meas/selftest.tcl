# Test-mode readback of +VREF, -VREF and a shorted input

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] testmode.tcl]

post_run selftest {
    set options [post_options $argv {--skip 0}]
    lassign [post_bench_record $options {mode1 mode0 vref}] skip vdd vddl path record

    # Captures and their modes
    lassign [post_captures $record $vdd $vddl "" [list testmode_label $record $vddl]] captures readings
    capture_check_common_mode $readings
    set measured [post_measured $captures $skip]

    # Readback
    set readback [testmode_readback $record $vddl $measured [lrange $readings $skip end] $skip]
    post_figures [list gain_error_pct [dict get $readback gain_error_pct] %.4f \
                      short_mv [dict get $readback short_mv] %.3f]
}
