# Real-number model: block runs, parameters from their figures, and the model's own runs

set model_meas_directory [file dirname [file normalize [info script]]]
set model_root [file dirname $model_meas_directory]
foreach library {rawfile waveform capture fit dft} {
    source [file join $model_meas_directory $library.tcl]
}

# Coherent sine of the hold bench: N = 4 at 50 MHz, 1.6 Vpp differential
set model_decimation 4
set model_amplitude 0.8
set model_warmup 4

# Run deck of a block bench: its title, the corner's header and cells, then the rest of
# the deck with the project's paths filled in
proc model_deck {deck header netlist {options ""}} {
    global model_root env
    set channel [open $deck]
    set lines [split [read $channel] "\n"]
    close $channel
    set text [lindex $lines 0]\n
    append text ".include $header\n.include $netlist\n"
    if {$options ne ""} {
        append text ".options $options\n"
    }
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk_root $env(PDK_ROOT)
    }
    append text [string map [list \$ROOT $model_root \$PDK_ROOT $pdk_root] \
                     [join [lrange $lines 1 end] "\n"]]
    return $text
}

# One ngspice run in its own folder, returning its log. A run that stops, or that
# reports an error, fails the bench.
proc model_simulate {folder deck header netlist {options ""}} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [model_deck $deck $header $netlist $options]
    close $channel
    set log [file join $folder ngspice.log]
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp" >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice stopped on [file tail $deck] (log in $log)"
    }
    foreach pattern {{^Error} {^\s*Error:} {simulation\(s\) aborted} {[Tt]imestep too small}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reported '$line' on [file tail $deck] (log in $log)"
        }
    }
    return $text
}

# Numbers of every log line that starts with the key
proc model_lines {text key count} {
    set rows {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $key} {
            continue
        }
        set numbers [lrange $words 1 end]
        if {[llength $numbers] != $count} {
            error "'$line' holds [llength $numbers] numbers, $count expected"
        }
        foreach number $numbers {
            if {![string is double -strict $number] || !($number > -1e300 && $number < 1e300)} {
                error "'$line' holds '$number', which is not a finite number"
            }
        }
        lappend rows $numbers
    }
    if {![llength $rows]} {
        error "no '$key' line in the log"
    }
    return $rows
}

# Least squares polynomial, coefficients from the constant up
proc model_polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] < $size} {
        error "[llength $xs] points can't fit a polynomial of degree $degree"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column <= $size} {incr column} {
            set sum 0.0
            foreach x $xs y $ys {
                if {$column < $size} {
                    set sum [expr {$sum + $x ** ($row + $column)}]
                } else {
                    set sum [expr {$sum + $y * $x ** $row}]
                }
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        set head [lindex $matrix $pivot $pivot]
        if {$head == 0} {
            error "the points don't determine a polynomial of degree $degree"
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / $head}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Values of every 'name = number' line that ngspice's print writes, in order
proc model_printed {text name} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$name = (\\S+)\$" $text] {
        if {![string is double -strict $value] || !($value > -1e300 && $value < 1e300)} {
            error "'$line' holds '$value', which is not a finite number"
        }
        lappend values $value
    }
    return $values
}

# OTA levels as {output input gain} rows from the ota_curve log
proc model_ota_curve {text} {
    set outputs [model_printed $text vod]
    set inputs [model_printed $text vid]
    set gains [model_printed $text gain]
    if {[regexp -line {^the output did not reach.*$} $text line]} {
        error "ota_curve: $line"
    }
    if {[llength $outputs] != [llength $inputs] || [llength $outputs] != [llength $gains]} {
        error "ota_curve printed [llength $outputs] levels, [llength $inputs] inputs and [llength $gains] gains"
    }
    return [lmap output $outputs input $inputs gain $gains {list $output $input $gain}]
}

# OTA input that holds the output at y, g(y) = sum of a_k y^k for k = 1 to 5, fitted to
# the DC input at each level. The constant (the offset) is left out. The open-loop gain
# from .ac is not integrated in its place: over +-0.8 V it gives about 0.6 of the DC
# transfer's third-order term, and the transient follows the DC transfer.
proc model_ota_inverse {curve} {
    if {[llength $curve] < 7} {
        error "the OTA curve has [llength $curve] levels, at least 7 are needed"
    }
    set outputs {}
    set inputs {}
    foreach row $curve {
        lassign $row output input gain
        if {$gain <= 1} {
            error "the OTA gain at $output V is $gain"
        }
        lappend outputs $output
        lappend inputs $input
    }
    return [lrange [model_polyfit $outputs $inputs 5] 1 end]
}

# Bootswitch tracking from the fundamental and third harmonic of a differential sine. The
# model sees the input's value alone, not its slope, so the third harmonic is kept at its
# magnitude with the sign of its part in phase with the fundamental.
proc model_track {source_sin source_cos first_sin first_cos third_sin third_cos} {
    set source [expr {hypot($source_sin, $source_cos)}]
    set first [expr {hypot($first_sin, $first_cos)}]
    set third [expr {hypot($third_sin, $third_cos)}]
    if {$source < 0.1 || $first < 0.1} {
        error "the tracking run's fundamental is [format %.4f $first] V for a source of [format %.4f $source] V"
    }
    set first_phase [expr {atan2($first_cos, $first_sin)}]
    set third_phase [expr {atan2($third_cos, $third_sin)}]
    set relative [expr {$third_phase - 3 * $first_phase}]
    set in_phase [expr {$third * cos($relative)}]
    set sign [expr {$in_phase < 0 ? 1.0 : -1.0}]
    set hd3_dbc [expr {$third > 0 ? 20 * log10($third / $first) : -400.0}]
    return [dict create gain [expr {$first / $source}] \
                cubic [expr {4 * $sign * $third / $source ** 3}] \
                hd3_dbc $hd3_dbc \
                quadrature [expr {$third > 0 ? abs(sin($relative)) : 0.0}]]
}

# Held noise, feedback factor and droop from the hold state
proc model_hold_state {ocm_mv leak_p leak_n kelvin beta cs ota_noise} {
    global capture_common_mode_limit
    if {abs($ocm_mv) > 1e3 * $capture_common_mode_limit} {
        error "the hold state's output common mode is $ocm_mv mV from VCM"
    }
    if {$beta <= 0 || $beta > 1 || $cs <= 0} {
        error "feedback factor $beta and Cs $cs are not a hold loop's"
    }
    set sampled [expr {sqrt(2 * 1.380649e-23 * $kelvin / ($beta * $cs))}]
    set total [expr {hypot($sampled, $ota_noise)}]
    return [dict create beta $beta cs $cs sampled_uv [expr {$sampled * 1e6}] \
                ota_noise_uv [expr {$ota_noise * 1e6}] noise_uv [expr {$total * 1e6}] \
                droop_v_per_s [expr {($leak_n - $leak_p) / $cs}] \
                leak_p $leak_p leak_n $leak_n]
}

# Aperture and settled fraction from the short hold run: the first capture follows the
# preset and is left out of the fit, and the last is held to the record's end.
proc model_short_hold {path vdd vddl} {
    global capture_vectors capture_reading_delay
    set record [raw_record $path $capture_vectors]
    set found [capture_find $record $vdd $vddl]
    set captures [dict get $found captures]
    set readings [capture_readings $record $captures]
    capture_check_common_mode $readings
    if {[llength $captures] != 5} {
        error "the short hold run holds [llength $captures] captures, 5 expected"
    }

    set measured [lrange $captures 1 end]
    set helds [lmap reading [lrange $readings 1 end] {dict get $reading held}]
    set edges [lmap capture $measured {dict get $capture edge}]
    set fit [fit_sine [dict get $record time] [dict get $record vin] $edges $helds]
    foreach verdict [fit_verdicts $fit] {
        if {$verdict ne ""} {
            error "a capture of the short hold run does not fit the input: $verdict"
        }
    }

    set times [dict get $record time]
    set last [lindex $readings end]
    set final [capture_differential $record [lindex $times end]]
    if {[lindex $times end] - [dict get $last time] < 150e-9 || abs($final) < 0.1} {
        error "the last hold is too short or too small to show the settled fraction"
    }
    return [dict create aperture_ns [expr {[dict get $fit delay] * 1e9}] \
                settled_fraction [expr {[dict get $last held] / $final}] \
                gain [dict get $fit gain] final_v $final \
                hold_ns [expr {([lindex $times end] - [dict get [lindex $captures end] edge]) * 1e9}]]
}

# Model parameters as plusargs
proc model_plusargs {parameters} {
    set plusargs {}
    dict for {name value} $parameters {
        lappend plusargs +$name=[format %.12g $value]
    }
    return $plusargs
}

# One run of the model's testbench, returning the held values
proc model_run {binary folder parameters points bin seed noise {mode 0}} {
    global model_decimation model_amplitude model_warmup
    file mkdir $folder
    set held [file join $folder held_${points}.txt]
    set arguments [concat [model_plusargs $parameters] \
                       +points=$points +bin=$bin +warmup=$model_warmup \
                       +decimation=$model_decimation +amplitude=$model_amplitude \
                       +seed=$seed +mode=$mode +held=$held]
    if {!$noise} {
        lappend arguments +noise_off
    }
    set log [file join $folder model_${points}.log]
    if {[catch {exec $binary {*}$arguments >& $log}]} {
        error "the model run over $points samples stopped (log in $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^bench_failures = (\d+)$} $text -> failures] || $failures != 0} {
        error "the model's testbench failed over $points samples (log in $log)"
    }
    return [model_held $held $points]
}

proc model_held {path points} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set values {}
    foreach line $lines {
        if {[string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set value [lindex $words 4]
        if {[llength $words] != 5 || ![string is double -strict $value]} {
            error "'$line' in $path is not a held sample"
        }
        lappend values $value
    }
    if {[llength $values] != $points} {
        error "$path holds [llength $values] samples, $points expected"
    }
    return $values
}

# Bin of the model's input in its record, from the input frequency and the sampling
# instants the testbench wrote, by the code the hold bench uses
proc model_fundamental {path points bin} {
    global model_decimation
    set channel [open $path]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $channel]] "\n"] #*]
    close $channel
    if {[llength $lines] != $points} {
        error "$path holds [llength $lines] samples, $points expected"
    }
    set span [expr {([lindex $lines end 2] - [lindex $lines 0 2]) * 1e-9}]
    set sample_rate [expr {($points - 1) / $span}]
    set frequency [expr {double($bin) / $points / ($model_decimation * 20e-9)}]
    return [dft_alias_bin $frequency $sample_rate $points]
}
