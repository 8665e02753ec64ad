# Real-number model: its parameters from block figures, and its runs through the DFT path

source [file join [file dirname [info script]] cases support.tcl]
source [file join $project_directory meas model.tcl]

# One Verilator build for every run below. Without Verilator the build fails, and so
# does every test that runs the model.
set build_directory [scratch_path verilator]
set build_failure ""
if {[catch {exec make -s -C $project_directory model MODEL_DIR=$build_directory >& [scratch_path make.log]}]} {
    set channel [open [scratch_path make.log]]
    set build_failure [string trim [read $channel]]
    close $channel
}

proc model_binary {} {
    if {$::build_failure ne ""} {
        error "the model did not build: $::build_failure"
    }
    return [file join $::build_directory gushold_model_tb]
}

# Every error term off
set ideal [dict create aperture_ns 0.3 track_gain 1 track_cubic 0 ota_inverse_1 0 \
               ota_inverse_2 0 ota_inverse_3 0 ota_inverse_4 0 ota_inverse_5 0 beta 1 \
               settled_fraction 1 droop_v_per_s 0 noise_uv 0]

proc run_model {name parameters points bin {noise 0}} {
    return [model_run [model_binary] [scratch_path $name] $parameters $points $bin 1 $noise]
}

# Inputs of the held samples, as the testbench writes them
proc model_inputs {name points} {
    set channel [open [file join [scratch_path $name] held_$points.txt]]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    return [lmap line $lines {lindex $line 3}]
}

# SFDR of a tone of amplitude a through v + c v^3
proc cubic_sfdr {amplitude cubic} {
    set first [expr {$amplitude + 0.75 * $cubic * $amplitude ** 3}]
    set third [expr {0.25 * abs($cubic) * $amplitude ** 3}]
    return [expr {20 * log10($first / $third)}]
}

# Model runs
test model-1.1 {every error term off reads SFDR at the numerical floor} -body {
    set helds [run_model ideal $ideal 32 25]
    set inputs [model_inputs ideal 32]
    set largest 0.0
    foreach held $helds input $inputs {
        set largest [expr {max($largest, abs($held - $input))}]
    }
    set fundamental [model_fundamental [file join [scratch_path ideal] held_32.txt] 32 25]
    list $fundamental [expr {$largest < 1e-12}] [expr {[dft_sfdr $helds $fundamental] > 250}]
} -result {7 1 1}

test model-1.2 {bootswitch third-order coefficient gives its HD3 within 0.1 dB} -body {
    set helds [run_model cubic [dict replace $ideal track_cubic 1e-3] 32 25]
    set sfdr [dft_sfdr $helds 7]
    list [near $sfdr [cubic_sfdr 0.8 1e-3] 0.1] [format %.1f $sfdr]
} -result {1 75.9}

test model-1.3 {a positive coefficient raises the largest sample} -body {
    set helds [run_model cubic_sign [dict replace $ideal track_cubic 1e-3] 32 25]
    set inputs [model_inputs cubic_sign 32]
    set index [lsearch -real [lmap x $inputs {expr {abs($x)}}] [tcl::mathfunc::max {*}[lmap x $inputs {expr {abs($x)}}]]]
    set input [lindex $inputs $index]
    near [expr {[lindex $helds $index] - $input}] [expr {1e-3 * $input ** 3}] 1e-12
} -result 1

test model-1.4 {OTA third-order input is divided by the feedback factor} -body {
    set parameters [dict replace $ideal ota_inverse_3 2e-4 beta 0.5]
    set helds [run_model ota $parameters 32 25]
    near [dft_sfdr $helds 7] [cubic_sfdr 0.8 -4e-4] 0.1
} -result 1

test model-1.5 {held noise of 100 uV over 4096 samples} -body {
    set helds [run_model noise [dict replace $ideal noise_uv 100] 4096 3203 1]
    set inputs [model_inputs noise 4096]
    set squares 0.0
    foreach held $helds input $inputs {
        set squares [expr {$squares + ($held - $input) ** 2}]
    }
    set rms [expr {sqrt($squares / 4096)}]
    set expected [expr {10 * log10(0.8 ** 2 / 2 / 1e-8)}]
    set fundamental [model_fundamental [file join [scratch_path noise] held_4096.txt] 4096 3203]
    list $fundamental [near $rms 100e-6 5e-6] [near [dft_sndr $helds $fundamental] $expected 0.3]
} -result {893 1 1}

test model-1.6 {gain terms and droop at the reading} -body {
    set parameters [dict replace $ideal settled_fraction 0.999 droop_v_per_s -1e3]
    set helds [run_model gain $parameters 32 25]
    set inputs [model_inputs gain 32]
    set ratio [expr {([lindex $helds 0] + 49e-6) / [lindex $inputs 0]}]
    near $ratio 0.999 1e-9
} -result 1

test model-1.7 {test modes hold +VREF, -VREF and zero whatever the input} -body {
    lmap mode {1 2 3} {
        set helds [model_run [model_binary] [scratch_path mode_$mode] $ideal 32 25 1 0 $mode]
        list [format %.6f [tcl::mathfunc::min {*}$helds]] [format %.6f [tcl::mathfunc::max {*}$helds]]
    }
} -result {{0.800000 0.800000} {-0.800000 -0.800000} {0.000000 0.000000}}

test model-2.1 {a missing parameter stops the model} -body {
    model_run [model_binary] [scratch_path missing] [dict remove $ideal beta] 32 25 1 0
} -returnCodes error -match glob -result {the model run over 32 samples stopped*}

test model-2.2 {the stop names the parameter} -body {
    catch {model_run [model_binary] [scratch_path missing_name] [dict remove $ideal beta] 32 25 1 0}
    set channel [open [file join [scratch_path missing_name] model_32.log]]
    set text [read $channel]
    close $channel
    string match {*plusarg +beta is missing*} $text
} -result 1

# Parameters from block figures
proc ota_log {levels} {
    set text ""
    foreach v $levels {
        append text "vod = $v\nvid = [expr {2.5e-4 * $v + 1.5e-5 * $v ** 3 + 1e-5 * $v ** 5 + 1e-6}]\n"
        append text "Doing analysis at TEMP = 27.000000\ngain = 4.0e+03\n"
    }
    return $text
}

test model-3.1 {OTA inverse from the DC input at each level, offset left out} -body {
    set curve [model_ota_curve [ota_log {-0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8}]]
    lassign [model_ota_inverse $curve] a1 a2 a3 a4 a5
    list [llength $curve] [near $a1 2.5e-4 1e-12] [near $a2 0 1e-12] [near $a3 1.5e-5 1e-12] \
        [near $a4 0 1e-12] [near $a5 1e-5 1e-12]
} -result {9 1 1 1 1 1}

test model-3.2 {an OTA log with a level missing its gain, or a level not reached, fails} -body {
    set short [string range [ota_log {-0.8 -0.4 0 0.4 0.8}] 0 end-16]
    list [catch {model_ota_curve $short} one] $one \
        [catch {model_ota_curve "[ota_log {0 0.4}]the output did not reach 0.8 V\n"} two] $two
} -result {1 {ota_curve printed 5 levels, 5 inputs and 4 gains} 1 {ota_curve: the output did not reach 0.8 V}}

test model-3.2b {a printed value that is not a number fails} -body {
    model_printed "vod = 0.4\nvid = -nan\n" vid
} -returnCodes error -result {'vid = -nan' holds '-nan', which is not a finite number}

test model-3.3 {too few OTA levels fail} -body {
    model_ota_inverse [model_ota_curve [ota_log {-0.4 0 0.4}]]
} -returnCodes error -result {the OTA curve has 3 levels, at least 7 are needed}

# Output a sin x + c a^3 (3 sin x - sin 3x)/4 of a source of amplitude a
proc tracked_harmonics {amplitude cubic phase} {
    set first [expr {$amplitude + 0.75 * $cubic * $amplitude ** 3}]
    set third [expr {-0.25 * $cubic * $amplitude ** 3}]
    return [list $amplitude 0.0 [expr {$first * cos($phase)}] [expr {$first * sin($phase)}] \
                [expr {$third * cos(3 * $phase)}] [expr {$third * sin(3 * $phase)}]]
}

test model-3.4 {tracking coefficient and its sign from the harmonics} -body {
    set positive [model_track {*}[tracked_harmonics 0.8 2e-6 -0.01]]
    set negative [model_track {*}[tracked_harmonics 0.8 -2e-6 -0.01]]
    list [near [dict get $positive cubic] 2e-6 2e-11] [near [dict get $negative cubic] -2e-6 2e-11] \
        [near [dict get $positive quadrature] 0 1e-9]
} -result {1 1 1}

test model-3.5 {a tracking run without a fundamental fails} -body {
    model_track 0.8 0 0.01 0 0 0
} -returnCodes error -result {the tracking run's fundamental is 0.0100 V for a source of 0.8000 V}

test model-3.6 {held noise and droop from the hold state} -body {
    set state [model_hold_state 0.5 2e-12 1e-12 300 0.875 2e-12 120e-6]
    list [format %.2f [dict get $state sampled_uv]] [format %.2f [dict get $state noise_uv]] \
        [format %.4g [dict get $state droop_v_per_s]]
} -result {68.80 138.32 -0.5}

test model-3.7 {hold state off its common mode fails} -body {
    model_hold_state 25 0 0 300 0.875 2e-12 120e-6
} -returnCodes error -result {the hold state's output common mode is 25 mV from VCM}

test model-3.8 {log lines with a wrong count or a word fail} -body {
    list [catch {model_lines "curve 0.1 0.2\n" curve 3} one] $one \
        [catch {model_lines "curve 0.1 0.2 nan\n" curve 3} two] $two \
        [catch {model_lines "other 1 2 3\n" curve 3} three] $three
} -result {1 {'curve 0.1 0.2' holds 2 numbers, 3 expected} 1 {'curve 0.1 0.2 nan' holds 'nan', which is not a finite number} 1 {no 'curve' line in the log}}

test model-3.9 {a held file one sample short fails} -body {
    set path [scratch_path short_held.txt]
    set channel [open $path w]
    puts $channel "# capture edge_ns sampled_at_ns input_v held_v"
    for {set n 0} {$n < 31} {incr n} {
        puts $channel "$n [expr {370 + 80 * $n}] [expr {370.3 + 80 * $n}] 0.1 0.1"
    }
    close $channel
    list [catch {model_fundamental $path 32 25} one] $one [catch {model_held $path 32} two] $two
} -match glob -result {1 {*holds 31 samples, 32 expected} 1 {*holds 31 samples, 32 expected}}

# The bench itself
test model-4.1 {the bench fails outside signoff} -body {
    set result [run_post model_bench]
    list [dict get $result status] [dict get $result stderr]
} -result {1 {model: SIGNOFF_DIR is not set: the model bench runs under signoff}}

finish_tests
