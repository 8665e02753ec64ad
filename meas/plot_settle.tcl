# Plot of the settling after a full-scale step

source [file join [file dirname [info script]] post.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh meas/plot_settle.tcl CAPTURE_RAW VDD VDDL PNG"
    exit 2
}
lassign $argv raw_path vdd vddl png_path

if {[catch {
    set record [raw_record $raw_path $capture_vectors]
    set times [dict get $record time]
    set captures [dict get [capture_find $record $vdd $vddl] captures]
    if {[llength $captures] < 2} {
        error "$raw_path: the step needs two captures, found [llength $captures]"
    }

    # The +FS capture and its final value at the record end
    set edge [dict get [lindex $captures end] edge]
    set final [capture_differential $record [lindex $times end]]
    set rows {}
    foreach time $times {
        if {$time < $edge - 5e-9 || $time > $edge + 100e-9} {
            continue
        }
        set differential [capture_differential $record $time]
        lappend rows [format "%.4f %.6f %.5f" [expr {($time - $edge) * 1e9}] $differential \
                          [expr {($differential - $final) * 1e3}]]
    }

    set script [join [list \
        "set terminal pngcairo size 640,480 font ',9'" \
        "set output '$png_path'" \
        "\$step << EOD" {*}$rows EOD \
        "set multiplot layout 2,1" \
        "set xlabel 'time after the captured CLK edge (ns)'" \
        "set ylabel 'differential (V)'" \
        "unset key" \
        "plot \$step using 1:2 with lines" \
        "set ylabel 'error to final (mV)'" \
        "set yrange \[-2:2\]" \
        "set arrow from 50, graph 0 to 50, graph 1 nohead dt 2" \
        "plot \$step using 1:3 with lines, 0.5 dt 3 lc rgb 'gray', -0.5 dt 3 lc rgb 'gray'" \
        "unset multiplot"] "\n"]
    exec gnuplot << $script 2>@ stderr
} message]} {
    puts stderr "plot_settle: $message"
    exit 1
}
