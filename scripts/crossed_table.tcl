# Crossed-corner figures from the run folders of `make crossed`, as one RST table a bench

set benches {
    phase_gen {clk_phi1e_ns clk_phi2_ns nonoverlap_hold_ns nonoverlap_track_ns edge_ns clk_phi1e_vddl_ps_per_mv}
    bootswitch_ron {ron_max_ohm ron_bow_ohm}
    ota_gain {a0_swing04_db ugf_mhz pm_deg}
    cmfb_tran {cmfb_ocm_error_mv cmfb_captures_to_20mv}
    bias_op {bias_current_ua vcmref_error_mv tail_margin_v load_margin_v sink_margin_v}
    bias_start {start_error_pct}
    selftest {gain_error_pct short_mv}
}
set corners {
    sf_m40_low sf_m40_high sf_m40_cross sf_125_low sf_125_high fs_m40_low fs_m40_high
    fs_125_low fs_125_high ff_125_low ss_passives_bcs ff_passives_wcs
}

source [file join [file dirname [info script]] run_figures.tcl]

if {[llength $argv] < 1} {
    error "usage: crossed_table.tcl BUILD_SIGNOFF_FOLDER ?BENCH ...?"
}
set root [lindex $argv 0]
set chosen [lrange $argv 1 end]
set missing 0
foreach {bench names} $benches {
    if {[llength $chosen] && $bench ni $chosen} {
        continue
    }
    puts "$bench\n[string repeat ~ [string length $bench]]\n"
    puts ".. list-table::\n   :header-rows: 1\n"
    puts "   * - corner"
    foreach name $names {
        puts "     - $name"
    }
    foreach corner $corners {
        set folder [file join $root crossed.sim.$bench spec $bench $corner]
        set figures [run_figures $folder]
        puts "   * - $corner"
        foreach name $names {
            if {[dict exists $figures $name]} {
                puts "     - [dict get $figures $name]"
            } else {
                puts "     - no value"
                incr missing
            }
        }
    }
    puts ""
}
if {$missing} {
    puts stderr "$missing figures have no value"
}
