# Discrete Fourier transform and SFDR

# One-sided power of bins 0 to N/2, each in the square of the input's unit.
# Angles are reduced modulo N before the cosine to keep the numerical floor
# near 300 dB.
proc dft_power {values} {
    set count [llength $values]
    if {$count < 4} {
        error "a DFT needs at least four values"
    }
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {2 * acos(-1) * (($bin * $index) % $count) / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        set power [expr {($real ** 2 + $imaginary ** 2) / double($count) ** 2}]
        if {$bin > 0 && 2 * $bin < $count} {
            set power [expr {2 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# Power in the fundamental bin, which must lie inside the spectrum and hold
# power. A fundamental 200 dB below the largest bin counts as absent.
proc dft_fundamental_power {powers fundamental} {
    if {$fundamental < 1 || $fundamental >= [llength $powers]} {
        error "fundamental bin $fundamental is outside 1 to [expr {[llength $powers] - 1}]"
    }
    set signal [lindex $powers $fundamental]
    if {$signal <= 1e-20 * [tcl::mathfunc::max {*}$powers]} {
        error "no power in the fundamental bin $fundamental"
    }
    return $signal
}

# Fundamental over the largest other bin, DC excluded. An exact zero spur is
# held at 300 dB so that a number is still printed.
proc dft_sfdr {values fundamental} {
    set powers [dft_power $values]
    set signal [dft_fundamental_power $powers $fundamental]
    set spur 0.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $fundamental} {
            set spur [expr {max($spur, [lindex $powers $bin])}]
        }
    }
    set spur [expr {max($spur, $signal * 1e-30)}]
    return [expr {10 * log10($signal / $spur)}]
}

# Bin of a tone in a record of points taken at sample_rate, folded into 1 to
# points/2. A tone that does not fit a whole number of cycles is refused.
proc dft_alias_bin {frequency sample_rate points} {
    if {!($frequency > 0 && $sample_rate > 0)} {
        error "frequency and sample rate must be positive"
    }
    set cycles [expr {$frequency * $points / $sample_rate}]
    set bin [expr {round($cycles)}]
    if {abs($cycles - $bin) > 0.05} {
        error [format "the tone spans %.3f cycles of the %d-point record, so it is not coherent" $cycles $points]
    }
    set bin [dft_harmonic_bin $bin 1 $points]
    if {$bin == 0} {
        error "the tone aliases to DC"
    }
    return $bin
}

# Bin of the harmonic of the given order, folded into 0 to points/2
proc dft_harmonic_bin {fundamental order points} {
    set bin [expr {($fundamental * $order) % $points}]
    if {2 * $bin > $points} {
        set bin [expr {$points - $bin}]
    }
    return $bin
}

# Largest bin other than DC and the fundamental, as {bin power}
proc dft_largest_spur {powers fundamental} {
    set largest {0 -1.0}
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $fundamental && [lindex $powers $bin] > [lindex $largest 1]} {
            set largest [list $bin [lindex $powers $bin]]
        }
    }
    return $largest
}

# Power of a bin against the fundamental, held at -300 dBc for an exact zero
proc dft_dbc {powers fundamental bin} {
    set signal [lindex $powers $fundamental]
    return [expr {10 * log10(max([lindex $powers $bin], $signal * 1e-30) / $signal)}]
}

# One-sided power as dft_power gives it, by an iterative radix-2 FFT, for a
# power-of-two count of values
proc dft_fft_power {values} {
    set count [llength $values]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "an FFT needs a power of two of at least four values, not $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }

    # Bit-reversed order
    set bits [expr {int(round(log($count) / log(2)))}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset real $reversed [expr {double([lindex $values $index])}]
    }

    # Butterflies, with each twiddle angle taken modulo the count as in dft_power
    for {set span 1} {$span < $count} {set span [expr {2 * $span}]} {
        set stride [expr {$count / (2 * $span)}]
        for {set offset 0} {$offset < $span} {incr offset} {
            set angle [expr {-2 * acos(-1) * (($offset * $stride) % $count) / $count}]
            set cosine [expr {cos($angle)}]
            set sine [expr {sin($angle)}]
            for {set top $offset} {$top < $count} {incr top [expr {2 * $span}]} {
                set bottom [expr {$top + $span}]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$bottom_real * $cosine - $bottom_imaginary * $sine}]
                set product_imaginary [expr {$bottom_real * $sine + $bottom_imaginary * $cosine}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
            }
        }
    }

    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set power [expr {([lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2) / double($count) ** 2}]
        if {$bin > 0 && 2 * $bin < $count} {
            set power [expr {2 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# Power spectrum by the FFT where the count allows it, otherwise by the DFT
proc dft_spectrum {values} {
    set count [llength $values]
    if {$count >= 4 && ($count & ($count - 1)) == 0} {
        return [dft_fft_power $values]
    }
    return [dft_power $values]
}

# Fundamental over everything else but DC, in dB
proc dft_sndr {values fundamental} {
    set powers [dft_spectrum $values]
    set signal [dft_fundamental_power $powers $fundamental]
    set rest [expr {[tcl::mathop::+ {*}[lrange $powers 1 end]] - $signal}]
    set rest [expr {max($rest, $signal * 1e-30)}]
    return [expr {10 * log10($signal / $rest)}]
}

# SFDR as dft_sfdr gives it, from the FFT's spectrum where the count allows it
proc dft_fft_sfdr {values fundamental} {
    set powers [dft_spectrum $values]
    dft_fundamental_power $powers $fundamental
    set spur [lindex [dft_largest_spur $powers $fundamental] 0]
    return [expr {-[dft_dbc $powers $fundamental $spur]}]
}
