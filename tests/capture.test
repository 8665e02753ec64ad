# Capture windows, phase edges and the common-mode check

source [file join [file dirname [info script]] cases support.tcl]

proc find {args} {
    set record [dict get [synthetic_record step 0.5e-9 {*}$args] record]
    return [capture_find $record 3.3 1.2]
}

proc find_error {args} {
    catch {find {*}$args} message
    return $message
}

proc cut_record {record end} {
    set times [dict get $record time]
    set last [lsearch -sorted -real -bisect $times $end]
    dict for {name values} $record {
        dict set record $name [lrange $values 0 $last]
    }
    return $record
}

proc nanoseconds {value} {
    format %.3f [expr {$value * 1e9}]
}

# Normal record
test capture-1.1 {edges, phases and readings of five captures} -body {
    set captures [dict get [find captures 5] captures]
    lmap capture $captures {
        list [nanoseconds [dict get $capture edge]] [nanoseconds [dict get $capture phi1e_fall]] \
            [nanoseconds [dict get $capture phi2_rise]] [nanoseconds [dict get $capture reading]]
    }
} -result {{70.000 70.400 71.500 120.000} {150.000 150.400 151.500 200.000} {230.000 230.400 231.500 280.000} {310.000 310.400 311.500 360.000} {390.000 390.400 391.500 440.000}}

test capture-1.2 {held values and common mode at the readings} -body {
    set record [dict get [synthetic_record captures 3 input levels levels {0.5 -0.25 0.7} cm_offset 0.004] record]
    set captures [dict get [capture_find $record 3.3 1.2] captures]
    lmap reading [capture_readings $record $captures] {
        format "%.5f %.4f %.4f" [dict get $reading held] [dict get $reading common_mode] [dict get $reading vcm]
    }
} -result {{0.50000 1.2040 1.2000} {-0.25000 1.2040 1.2000} {0.70000 1.2040 1.2000}}

test capture-1.3 {thresholds follow the supplies} -body {
    set record [dict get [synthetic_record captures 3 vdd 2.97 vddl 1.08] record]
    llength [dict get [capture_find $record 2.97 1.08] captures]
} -result 3

test capture-1.4 {a window cut by the record end is left out with a note} -body {
    set record [dict get [synthetic_record captures 4] record]
    set record [cut_record $record 300e-9]
    set found [capture_find $record 3.3 1.2]
    list [llength [dict get $found captures]] [dict get $found notes]
} -result {3 {{window 3 (290.300 ns) is cut off by the record end and is not used}}}

test capture-1.5 {windows before the start time are ignored} -body {
    set record [dict get [synthetic_record captures 5 faults {{no_phi1e 1}}] record]
    llength [dict get [capture_find $record 3.3 1.2 200e-9] captures]
} -result 3

# Missing, doubled and swapped edges
test capture-2.1 {missing phi1e fall} -body {
    find_error captures 5 faults {{no_phi1e 2}}
} -result "capture check failed:\n  window 2 (210.300 ns) holds 0 phi1e falls where exactly one is expected"

test capture-2.2 {doubled phi1e fall} -body {
    find_error captures 5 faults {{extra_phi1e 3}}
} -result "capture check failed:\n  window 3 (290.300 ns) holds 2 phi1e falls where exactly one is expected"

test capture-2.3 {WIN held over two CLK edges} -body {
    find_error captures 5 faults {{long_win 3}}
} -result "capture check failed:\n  window 2 (210.300 ns) ends at 270.300 ns, before its reading\n  window 3 (270.300 ns) holds 2 captured CLK edges where exactly one is expected"

test capture-2.4 {phi2 inverted} -body {
    find_error captures 2 faults {{invert phi2}}
} -result "capture check failed:\n  window 0 (50.300 ns) is out of order: CLK 70.000 ns, phi1e fall 70.400 ns, phi2 rise 60.100 ns, reading 120.000 ns\n  window 1 (130.300 ns) is out of order: CLK 150.000 ns, phi1e fall 150.400 ns, phi2 rise 140.100 ns, reading 200.000 ns"

test capture-2.5 {phi1e inverted} -body {
    find_error captures 1 faults {{invert phi1e}}
} -result "capture check failed:\n  window 0 (50.300 ns) is out of order: CLK 70.000 ns, phi1e fall 60.500 ns, phi2 rise 71.500 ns, reading 120.000 ns"

test capture-2.6 {no WIN at all} -body {
    set record [dict get [synthetic_record captures 2] record]
    dict set record win [lrepeat [llength [dict get $record time]] 0.0]
    catch {capture_find $record 3.3 1.2} message
    set message
} -result {no WIN rise in the record}

test capture-2.7 {phases at VDDL levels are not seen against VDD} -body {
    set record [dict get [synthetic_record captures 2] record]
    dict set record phi2 [lmap value [dict get $record phi2] {expr {$value * 1.2 / 3.3}}]
    catch {capture_find $record 3.3 1.2} message
    set message
} -match glob -result "capture check failed:\n  window 0 (50.300 ns) holds 0 phi2 rises*"

test capture-2.8 {long problem lists are shortened} -body {
    find_error captures 12 faults {{invert phi1e}}
} -match glob -result "*\n  and 4 more"

# Ringing on an edge
test capture-3.1 {a glitch inside the hysteresis band is one edge} -body {
    set record [dict get [synthetic_record captures 2 step 0.1e-9] record]
    set times [dict get $record time]
    set values [dict get $record phi1e]
    set index [lsearch -sorted -real -bisect $times 70.5e-9]
    lset values $index 1.9
    lset values $index+1 1.5
    lset values $index+2 1.75
    dict set record phi1e $values
    llength [dict get [capture_find $record 3.3 1.2] captures]
} -result 2

# Common mode
proc common_mode_check {args} {
    set record [dict get [synthetic_record captures 4 step 0.5e-9 {*}$args] record]
    set captures [dict get [capture_find $record 3.3 1.2] captures]
    catch {capture_check_common_mode [capture_readings $record $captures]} message
    return $message
}

test capture-4.1 {15 mV off passes} -body {
    list [common_mode_check cm_offset 0.015] [common_mode_check cm_offset -0.015]
} -result {{} {}}

test capture-4.2 {25 mV off fails, both signs} -body {
    list [common_mode_check cm_offset 0.025] [common_mode_check cm_offset -0.025]
} -result [list "common-mode check failed:\n  at 120.000 ns the output common mode is 25.0 mV off vcm\n  at 200.000 ns the output common mode is 25.0 mV off vcm\n  at 280.000 ns the output common mode is 25.0 mV off vcm\n  at 360.000 ns the output common mode is 25.0 mV off vcm" \
               "common-mode check failed:\n  at 120.000 ns the output common mode is -25.0 mV off vcm\n  at 200.000 ns the output common mode is -25.0 mV off vcm\n  at 280.000 ns the output common mode is -25.0 mV off vcm\n  at 360.000 ns the output common mode is -25.0 mV off vcm"]

test capture-4.3 {drift after the first reading fails} -body {
    # 14.4 mV at the first reading, then 24, 33.6 and 43.2 mV
    common_mode_check cm_rate 1.2e5
} -result "common-mode check failed:\n  at 200.000 ns the output common mode is 24.0 mV off vcm\n  at 280.000 ns the output common mode is 33.6 mV off vcm\n  at 360.000 ns the output common mode is 43.2 mV off vcm"

test capture-4.4 {last reading alone 25 mV off fails} -body {
    list [common_mode_check cm_step {300e-9 0.025}] [common_mode_check cm_step {300e-9 -0.025}]
} -result [list "common-mode check failed:\n  at 360.000 ns the output common mode is 25.0 mV off vcm" \
               "common-mode check failed:\n  at 360.000 ns the output common mode is -25.0 mV off vcm"]

finish_tests
