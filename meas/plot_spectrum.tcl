# Plot of the spectrum of a model run's held samples

source [file join [file dirname [info script]] dft.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh meas/plot_spectrum.tcl HELD_TXT PNG"
    exit 2
}
lassign $argv held_path png_path

if {[catch {
    # Held value in the last column of each line
    set channel [open $held_path]
    set values {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set value [lindex $line end]
        if {[llength $line] < 2 || ![string is double -strict $value]} {
            close $channel
            error "$held_path: garbled line '$line'"
        }
        lappend values $value
    }
    close $channel
    if {[llength $values] < 32} {
        error "$held_path: [llength $values] held samples, fewer than 32"
    }

    # Bins against the largest, DC left out
    set powers [dft_spectrum $values]
    set peak [tcl::mathfunc::max {*}[lrange $powers 1 end]]
    set rows {}
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        lappend rows "$bin [expr {10 * log10(max([lindex $powers $bin], $peak * 1e-20) / $peak)}]"
    }

    set script [join [list \
        "set terminal pngcairo size 640,360 font ',9'" \
        "set output '$png_path'" \
        "\$spectrum << EOD" {*}$rows EOD \
        "set xlabel 'bin of [llength $values]'" \
        "set ylabel 'dB below the largest bin'" \
        "set yrange \[-160:5\]" \
        "set xrange \[0:[expr {[llength $values] / 2}]\]" \
        "unset key" \
        "plot \$spectrum using 1:2 with lines lw 0.5"] "\n"]
    exec gnuplot << $script 2>@ stderr
} message]} {
    puts stderr "plot_spectrum: $message"
    exit 1
}
