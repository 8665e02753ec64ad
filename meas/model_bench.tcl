# Model bench: block runs at the corner, the model's parameters from them, the model over
# 32 and 4096 coherent samples, and at tt one converged transistor hold run beside it

source [file join [file dirname [info script]] model.tcl]

# Simulator options of the transistor hold run at tt, the converged setting of
# crossed/converged.toml. The default reltol leaves the phi1e edge moving by several ps
# between captures, which holds the 32-point SFDR near 87 dB; reltol 1e-4 alone still left
# 0.34 ps at tt.
set transistor_options "method=gear reltol=1e-4 trtol=1"

# The 4096-point input sits at bin 3203, next to the 32-point input's 25/32 of the
# sample rate, so the bootswitch's coefficient is used near the frequency it was fitted at.
set long_points 4096
set long_bin 3203
set short_points 32
set short_bin 25

proc bench_environment {} {
    global env
    set values {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDL} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set: the model bench runs under signoff"
        }
        lappend values $env($name)
    }
    return $values
}

proc parameter_line {name value source} {
    puts [format "parameter %-18s %-14.6g from %s" $name $value $source]
}

proc elapsed {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc run_bench {} {
    global transistor_options long_points long_bin short_points short_bin model_root
    lassign [bench_environment] directory header netlist corner vdd vddl
    set decks [file join $model_root benches model]
    set parameters [dict create]
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        set seed $::env(SIGNOFF_SEED)
    }
    puts "model noise seed: $seed"

    # Bootswitch tracking
    set start [clock milliseconds]
    set log [model_simulate [file join $directory bootswitch] [file join $decks bootswitch_track.spice] $header $netlist]
    set track [model_track {*}[lindex [model_lines $log harmonics 6] 0]]
    puts "bootswitch_track run: [elapsed $start] s"
    dict set parameters track_gain [dict get $track gain]
    dict set parameters track_cubic [dict get $track cubic]
    parameter_line track_gain [dict get $track gain] "bootswitch_track: differential fundamental over the source's"
    parameter_line track_cubic [dict get $track cubic] [format "bootswitch_track: HD3 %.1f dBc (%.0f%% of it in quadrature, kept at its magnitude)" \
        [dict get $track hd3_dbc] [expr {100 * [dict get $track quadrature]}]]

    # OTA transfer over the output swing
    set start [clock milliseconds]
    set log [model_simulate [file join $directory ota_curve] [file join $decks ota_curve.spice] $header $netlist]
    set curve [model_ota_curve $log]
    set inverse [model_ota_inverse $curve]
    puts "ota_curve run: [elapsed $start] s"
    foreach row $curve {
        lassign $row vod vid gain
        puts [format "ota_curve: %+.2f V out, %+9.3f uV in, %.2f dB open-loop gain" $vod [expr {$vid * 1e6}] [expr {20 * log10($gain)}]]
    }
    for {set k 1} {$k <= 5} {incr k} {
        dict set parameters ota_inverse_$k [lindex $inverse $k-1]
    }
    parameter_line ota_inverse_1 [lindex $inverse 0] [format "ota_curve: DC input over +-0.8 V out, degree 5, so A0 = %.2f dB" [expr {-20 * log10([lindex $inverse 0])}]]
    for {set k 2} {$k <= 5} {incr k} {
        parameter_line ota_inverse_$k [lindex $inverse $k-1] "ota_curve: DC input over +-0.8 V out, degree 5"
    }

    # Hold state: feedback factor, leakage and noise
    set start [clock milliseconds]
    set log [model_simulate [file join $directory hold_state] [file join $decks hold_state.spice] $header $netlist]
    set state [model_hold_state {*}[lindex [model_lines $log hold_state 7] 0]]
    puts "hold_state run: [elapsed $start] s"
    dict set parameters beta [dict get $state beta]
    dict set parameters droop_v_per_s [dict get $state droop_v_per_s]
    dict set parameters noise_uv [dict get $state noise_uv]
    parameter_line beta [dict get $state beta] [format "hold_state: .ac at 1 MHz, Cs %.4f pF" [expr {[dict get $state cs] * 1e12}]]
    parameter_line droop_v_per_s [dict get $state droop_v_per_s] [format "hold_state: summing-node leakage %.4g A (P) and %.4g A (N) over Cs" \
        [dict get $state leak_p] [dict get $state leak_n]]
    parameter_line noise_uv [dict get $state noise_uv] [format "hold_state: sampled 2kT/(beta Cs) %.1f uV with OTA .noise %.1f uV, as the noise bench" \
        [dict get $state sampled_uv] [dict get $state ota_noise_uv]]

    # Aperture and settling from five captures of the hold bench's sine
    set start [clock milliseconds]
    set folder [file join $directory short_hold]
    model_simulate $folder [file join $decks short_hold.spice] $header $netlist
    set short [model_short_hold [file join $folder capture.raw] $vdd $vddl]
    puts "short_hold run: [elapsed $start] s"
    dict set parameters aperture_ns [dict get $short aperture_ns]
    dict set parameters settled_fraction [dict get $short settled_fraction]
    parameter_line aperture_ns [dict get $short aperture_ns] "short_hold: sine fit of captures 1 to 4 (hold.tcl's fit)"
    parameter_line settled_fraction [dict get $short settled_fraction] [format "short_hold: last capture at 50 ns over its value %.0f ns after CLK" \
        [dict get $short hold_ns]]

    # Model build and runs
    set start [clock milliseconds]
    set build [file join $directory verilator]
    if {[catch {exec make -s -C $model_root model MODEL_DIR=$build >& [file join $directory make_model.log]}]} {
        error "the model did not build (log in [file join $directory make_model.log])"
    }
    set binary [file join $build gushold_model_tb]
    puts "model build: [elapsed $start] s"

    set start [clock milliseconds]
    set folder [file join $directory model]
    set short_helds [model_run $binary $folder $parameters $short_points $short_bin $seed 0]
    set long_helds [model_run $binary $folder $parameters $long_points $long_bin $seed 1]
    set short_fundamental [model_fundamental [file join $folder held_$short_points.txt] $short_points $short_bin]
    set long_fundamental [model_fundamental [file join $folder held_$long_points.txt] $long_points $long_bin]
    set model_sfdr [dft_sfdr $short_helds $short_fundamental]
    set model_sndr [dft_sndr $long_helds $long_fundamental]
    set powers [dft_power $short_helds]
    set model_hd3 [dft_dbc $powers $short_fundamental [dft_harmonic_bin $short_fundamental 3 $short_points]]
    set model_spur [lindex [dft_largest_spur $powers $short_fundamental] 0]
    puts "model runs and spectra: [elapsed $start] s"
    puts "model: fundamental in bin $short_fundamental of $short_points and bin $long_fundamental of $long_points"

    set figures [list model_sndr_db $model_sndr %.3f model_sfdr_db $model_sfdr %.3f \
                     model_hd3_dbc $model_hd3 %.2f model_largest_spur_bin $model_spur %d \
                     model_sfdr_4096_db [dft_fft_sfdr $long_helds $long_fundamental] %.3f]

    # Transistors on the same 32 samples, at tt alone
    if {$corner eq "tt"} {
        set start [clock milliseconds]
        set folder [file join $directory hold]
        model_simulate $folder [file join $model_root benches hold.spice] $header $netlist $transistor_options
        set raw [file join $folder capture.raw]
        set post [file join $folder post.log]
        if {[catch {exec [info nameofexecutable] [file join $model_root meas hold.tcl] --skip 4 \
                        --vdd $vdd --vddl $vddl $raw >& $post}]} {
            error "meas/hold.tcl failed on the transistor run (log in $post)"
        }
        set channel [open $post]
        set text [read $channel]
        close $channel
        set transistor [dict create]
        foreach name {held_samples sfdr_db aperture_ns edge_spread_ps hd3_dbc largest_spur_bin} {
            if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
                error "meas/hold.tcl printed no $name for the transistor run (log in $post)"
            }
            dict set transistor $name $value
        }
        puts "transistor hold run ($transistor_options): [elapsed $start] s"
        if {[dict get $transistor held_samples] != $short_points} {
            error "the transistor run held [dict get $transistor held_samples] of $short_points samples"
        }
        lappend figures sfdr_delta_db [expr {$model_sfdr - [dict get $transistor sfdr_db]}] %.3f \
            transistor_sfdr_db [dict get $transistor sfdr_db] %.3f \
            transistor_edge_spread_ps [dict get $transistor edge_spread_ps] %.3f \
            transistor_hd3_dbc [dict get $transistor hd3_dbc] %.2f \
            transistor_largest_spur_bin [dict get $transistor largest_spur_bin] %d \
            transistor_aperture_ns [dict get $transistor aperture_ns] %.4f
    }

    foreach {name value format} $figures {
        if {!($value > -1e300 && $value < 1e300)} {
            error "$name is not a finite number ($value)"
        }
    }
    foreach {name value format} $figures {
        puts "$name = [format $format $value]"
    }
}

if {[catch run_bench message]} {
    puts stderr "model: $message"
    exit 1
}
exit 0
