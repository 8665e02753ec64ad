# 32-point DFT and SFDR

source [file join [file dirname [info script]] cases support.tcl]

# Sum of cosines, each {bin amplitude phase}, over 32 points
proc tones {components {dc 0.0}} {
    set values {}
    for {set n 0} {$n < 32} {incr n} {
        set value $dc
        foreach component $components {
            lassign $component bin amplitude phase
            set value [expr {$value + $amplitude * cos(2 * acos(-1) * $bin * $n / 32 + $phase)}]
        }
        lappend values $value
    }
    return $values
}

test dft-1.1 {pure tone at bin 7 reaches the numerical floor} -body {
    set sfdr [dft_sfdr [tones {{7 0.8 0.4}}] 7]
    expr {$sfdr > 250}
} -result 1

test dft-1.2 {third harmonic at -60 dBc, aliased to bin 11} -body {
    format %.3f [dft_sfdr [tones {{7 0.8 0.4} {21 0.8e-3 1.1}}] 7]
} -result 60.000

test dft-1.3 {third harmonic within 0.01 dB} -body {
    near [dft_sfdr [tones {{7 0.8 0.4} {21 0.8e-3 1.1}}] 7] 60.0 0.01
} -result 1

test dft-1.4 {DC is left out} -body {
    near [dft_sfdr [tones {{7 0.8 0.4} {21 0.8e-3 1.1}} 0.5] 7] 60.0 0.01
} -result 1

# Largest spur, both orders of size and bin
test dft-2.1 {larger spur in the higher bin} -body {
    format %.3f [dft_sfdr [tones {{7 0.8 0} {3 0.8e-3 0} {11 1.6e-3 0}}] 7]
} -result 53.979

test dft-2.2 {larger spur in the lower bin} -body {
    format %.3f [dft_sfdr [tones {{7 0.8 0} {3 1.6e-3 0} {11 0.8e-3 0}}] 7]
} -result 53.979

test dft-2.3 {doubling a spur costs 6.02 dB} -body {
    set single [dft_sfdr [tones {{7 0.8 0} {5 0.8e-3 0}}] 7]
    set double [dft_sfdr [tones {{7 0.8 0} {5 1.6e-3 0}}] 7]
    format %.3f [expr {$single - $double}]
} -result 6.021

test dft-2.4 {spur at Nyquist carries its whole power} -body {
    format %.3f [dft_sfdr [tones {{7 0.8 0} {16 0.8e-3 0}}] 7]
} -result 56.990

test dft-2.5 {spur larger than the tone gives a negative SFDR} -body {
    format %.3f [dft_sfdr [tones {{7 0.8e-3 0} {9 0.8 0}}] 7]
} -result -60.000

# Scale
test dft-3.1 {one-sided power of a sine is half its square amplitude} -body {
    set powers [dft_power [tones {{7 0.8 0.2}}]]
    list [llength $powers] [format %.6f [lindex $powers 7]]
} -result {17 0.320000}

test dft-3.2 {DC power} -body {
    format %.6f [lindex [dft_power [tones {} 0.5]] 0]
} -result 0.250000

test dft-3.3 {no power at the fundamental fails} -body {
    dft_sfdr [tones {{5 0.8 0}}] 7
} -returnCodes error -result {no power in the fundamental bin 7}

test dft-3.4 {fundamental outside the spectrum fails} -body {
    dft_sfdr [tones {{7 0.8 0}}] 17
} -returnCodes error -result {fundamental bin 17 is outside 1 to 16}

# Alias bin of the input
test dft-4.1 {bins 25, 27 and 7 of a 32-point record} -body {
    set rate 12.5e6
    lmap bin {25 27 7} {dft_alias_bin [expr {$bin * $rate / 32}] $rate 32}
} -result {7 5 7}

test dft-4.2 {bin 1601 of a 4096-point record} -body {
    dft_alias_bin [expr {1601 * 12.5e6 / 4096}] 12.5e6 4096
} -result 1601

test dft-4.3 {a tone between bins is refused} -body {
    dft_alias_bin [expr {25.3 * 12.5e6 / 32}] 12.5e6 32
} -returnCodes error -match glob -result {*25.300 cycles*not coherent}

test dft-4.4 {a tone at the sample rate aliases to DC} -body {
    dft_alias_bin 12.5e6 12.5e6 32
} -returnCodes error -result {the tone aliases to DC}

test dft-4.5 {frequency of a sine from its crossings, and a flat input fails} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 2900} {incr n} {
        set time [expr {$n * 1e-9}]
        lappend times $time
        lappend values [expr {1.2 + 0.4 * sin(2 * acos(-1) * 9.765625e6 * $time + 0.3)}]
    }
    list [near [wave_frequency $times $values] 9.765625e6 10] \
        [catch {wave_frequency $times [lrepeat [llength $times] 1.2]} message] $message
} -result {1 1 {the signal does not vary, so it has no frequency}}

test dft-5.1 {harmonic bins of bin 7 and bin 5 in 32 points} -body {
    list [dft_harmonic_bin 7 2 32] [dft_harmonic_bin 7 3 32] [dft_harmonic_bin 5 3 32] [dft_harmonic_bin 5 7 32]
} -result {14 11 15 3}

test dft-5.2 {largest spur and its level, in both orders} -body {
    set first [dft_power [tones {{7 0.8 0.4} {11 0.8e-3 0.2} {14 0.4e-3 0.1}}]]
    set second [dft_power [tones {{7 0.8 0.4} {11 0.4e-3 0.2} {14 0.8e-3 0.1}}]]
    list [lindex [dft_largest_spur $first 7] 0] [format %.2f [dft_dbc $first 7 11]] \
        [lindex [dft_largest_spur $second 7] 0] [format %.2f [dft_dbc $second 7 11]]
} -result {11 -60.00 14 -66.02}

# FFT and SNDR
test dft-6.1 {FFT gives the DFT's spectrum} -body {
    set values [tones {{7 0.8 0.4} {11 0.8e-3 1.1} {16 0.1e-3 0}} 0.3]
    set largest 0.0
    foreach slow [dft_power $values] fast [dft_fft_power $values] {
        set largest [expr {max($largest, abs($slow - $fast))}]
    }
    expr {$largest < 1e-15}
} -result 1

test dft-6.2 {SNDR adds every spur, DC left out} -body {
    set single [dft_sndr [tones {{7 0.8 0} {11 0.8e-3 0}} 0.5] 7]
    set double [dft_sndr [tones {{7 0.8 0} {11 0.8e-3 0} {3 0.8e-3 0.2}}] 7]
    list [format %.3f $single] [format %.3f $double]
} -result {60.000 56.990}

test dft-6.3 {4096-point tone at the numerical floor, and a spur at -80 dBc} -body {
    set pure {}
    set spurred {}
    for {set n 0} {$n < 4096} {incr n} {
        set tone [expr {0.8 * sin(2 * acos(-1) * 893 * $n / 4096.0 + 0.3)}]
        lappend pure $tone
        lappend spurred [expr {$tone + 0.8e-4 * cos(2 * acos(-1) * 1417 * $n / 4096.0)}]
    }
    list [expr {[dft_sndr $pure 893] > 250}] [format %.3f [dft_sndr $spurred 893]] \
        [format %.3f [dft_fft_sfdr $spurred 893]]
} -result {1 80.000 80.000}

test dft-6.7 {FFT SFDR equals the DFT's} -body {
    set values [tones {{7 0.8 0.4} {11 0.8e-3 1.1} {3 1.6e-3 0.2}} 0.3]
    list [format %.6f [dft_fft_sfdr $values 7]] [format %.6f [dft_sfdr $values 7]] \
        [expr {[dft_fft_sfdr [tones {{7 0.8 0.4}}] 7] > 250}]
} -result {53.979400 53.979400 1}

test dft-6.4 {FFT refuses a count that is not a power of two} -body {
    dft_fft_power [lrange [tones {{7 0.8 0}}] 0 23]
} -returnCodes error -result {an FFT needs a power of two of at least four values, not 24}

test dft-6.5 {FFT refuses a value that is not a number} -body {
    dft_fft_power [lreplace [tones {{7 0.8 0}}] 3 3 nan0]
} -returnCodes error -result {'nan0' is not a number}

test dft-6.6 {SNDR fails without power in the fundamental} -body {
    dft_sndr [tones {{5 0.8 0}}] 7
} -returnCodes error -result {no power in the fundamental bin 7}

# Spectrum plot of a model run's held samples
proc held_file {name values} {
    set path [scratch_path $name]
    set channel [open $path w]
    puts $channel "# capture edge_ns sampled_at_ns input_v held_v"
    set index 0
    foreach value $values {
        puts $channel "$index [expr {$index * 80.0}] [expr {$index * 80.0 + 0.3}] $value $value"
        incr index
    }
    close $channel
    return $path
}

test plot-spectrum-1.1 {PNG of a 64-sample tone} -body {
    set values {}
    for {set n 0} {$n < 64} {incr n} {
        lappend values [expr {0.8 * sin(2 * acos(-1) * 13 * $n / 64)}]
    }
    set png [scratch_path spectrum.png]
    set result [run_post plot_spectrum [held_file tone.txt $values] $png]
    set channel [open $png rb]
    binary scan [read $channel 24] a8x8IuIu magic width height
    close $channel
    list [dict get $result status] [expr {$magic eq "\x89PNG\r\n\x1a\n"}] $width $height
} -result {0 1 640 360}

test plot-spectrum-1.2 {garbled and short records fail} -body {
    set garbled [held_file garbled.txt [concat [lrepeat 40 0.1] garbled]]
    set short [held_file short.txt [lrepeat 16 0.1]]
    list [dict get [run_post plot_spectrum $garbled [scratch_path g.png]] stderr] \
        [dict get [run_post plot_spectrum $short [scratch_path s.png]] stderr]
} -match glob -result {{plot_spectrum: *garbled.txt: garbled line '40 3200.0 3200.3 garbled garbled'} {plot_spectrum: *short.txt: 16 held samples, fewer than 32}}

finish_tests
