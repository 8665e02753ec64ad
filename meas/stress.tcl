# Device voltages of a transient record against the kit's ratings

source [file join [file dirname [info script]] post.tcl]

set stress_mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set stress_skipped_models {cap_cmim cap_rfcmim cparasitic rparasitic rppd rhigh rsil ptap1 ntap1 dantenna dpantenna bondpad}
set stress_rating_params {
    stress_lv_vds stress_lv_vgate stress_hv_v stress_hv_vgate_short stress_hv_nmos_lmin stress_hv_pmos_lmin
}
set stress_reported 5

# Bench nets of the capture check, as the capture code names them
set stress_capture_nets {
    clk clk win win phi1e xdut.phi1e phi2 xdut.phi2 outp outp outn outn vcm xdut.vcm vddl vddl
}

# A margin within 1 nV of zero reads as zero. A voltage set exactly at a
# rating would otherwise fail on binary rounding.
set stress_tolerance 1e-9

# Netlist text

# Logical lines in lower case, relative includes read in place. Absolute
# includes and .lib lines are the kit's models, whose devices we take as leaves.
proc stress_lines {path {top 1}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set raw_lines [split $text "\n"]
    if {$top} {
        set raw_lines [lrange $raw_lines 1 end]
    }
    set joined {}
    foreach line $raw_lines {
        set line [string trimright $line "\r"]
        if {[string match +* $line]} {
            if {![llength $joined]} {
                error "$path: continuation line before any line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set lines {}
    set in_control 0
    foreach line $joined {
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set lower [string tolower $line]
        if {$in_control} {
            if {$lower eq ".endc"} {
                set in_control 0
            }
            continue
        }
        if {$lower eq ".control"} {
            set in_control 1
            continue
        }
        if {$lower eq ".end"} {
            break
        }
        if {[regexp -nocase {^\.inc(lude)?\s+(.+)$} $line -> _ name]} {
            set name [string trim $name "\"' "]
            if {[file pathtype $name] eq "relative"} {
                lappend lines {*}[stress_lines [file join [file dirname $path] $name] 0]
            }
            continue
        }
        lappend lines $lower
    }
    return $lines
}

# Words, braces and quotes kept whole
proc stress_words {line} {
    regsub -all {\s*=\s*} $line = line
    set words {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "'"} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
        }
        if {[string is space $char] && $depth == 0 && !$quoted} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

# Names and parameters
proc stress_split {words} {
    set names {}
    set parameters [dict create]
    foreach word $words {
        set equals [string first = $word]
        if {$equals > 0} {
            dict set parameters [string range $word 0 $equals-1] [string range $word $equals+1 end]
        } elseif {$word ne "params:"} {
            if {[dict size $parameters]} {
                error "'$word' follows the parameters"
            }
            lappend names $word
        }
    }
    return [list $names $parameters]
}

# Assignments of a .param line
proc stress_assignments {line} {
    regsub -all {\s*=\s*} $line = line
    set assignments [dict create]
    foreach {match name value} [regexp -all -inline {([a-z_][a-z0-9_]*)=(\{[^\}]*\}|'[^']*'|[^\s]+)} $line] {
        dict set assignments $name $value
    }
    return $assignments
}

# Parameters, subcircuits and top instances
proc stress_netlist {path} {
    set netlist [dict create params {} globals {} subckts {} top {}]
    set current ""
    foreach line [stress_lines $path] {
        set card [lindex [split $line] 0]
        if {$card eq ".param"} {
            set assignments [stress_assignments [string range $line 6 end]]
            if {$current eq ""} {
                dict set netlist params [dict merge [dict get $netlist params] $assignments]
            } else {
                dict set netlist subckts $current params \
                    [dict merge [dict get $netlist subckts $current params] $assignments]
            }
            continue
        }
        if {[string match {[mn]*} $card]} {
            error "$path: $card is a MOS element outside the kit's subcircuits, which is not judged"
        }
        if {$card ni {.subckt .ends .global} && ![string match x* $card]} {
            continue
        }
        if {[catch {stress_split [lrange [stress_words $line] 1 end]} split]} {
            error "$path: $split in '$line'"
        }
        lassign $split names parameters

        switch -glob -- $card {
            .subckt {
                if {$current ne ""} {
                    error "$path: subcircuit [lindex $names 0] is defined inside $current"
                }
                set current [lindex $names 0]
                dict set netlist subckts $current [dict create ports [lrange $names 1 end] \
                                                      params $parameters instances {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path: .ends without .subckt"
                }
                set current ""
            }
            .global {
                dict lappend netlist globals {*}$names
            }
            default {
                if {![llength $names]} {
                    error "$path: instance $card names no subcircuit"
                }
                set instance [list $card [lrange $names 0 end-1] [lindex $names end] $parameters]
                if {$current eq ""} {
                    dict lappend netlist top $instance
                } else {
                    set instances [dict get $netlist subckts $current instances]
                    lappend instances $instance
                    dict set netlist subckts $current instances $instances
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: subcircuit $current has no .ends"
    }
    return $netlist
}

# Parameter values

proc stress_number {text} {
    if {![regexp {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } elseif {$suffix ne ""} {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            set scale [dict get $scales $letter]
        }
    }
    return [expr {$mantissa * $scale}]
}

# Expression value, names looked up in texts
proc stress_value {text texts {depth 0}} {
    if {$depth > 50} {
        error "parameters refer to each other without end"
    }
    set original [string trim $text]
    if {[regexp {[][$\\]} $original]} {
        error "cannot evaluate '$original'"
    }
    set text $original
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]} {
        set text $inner
    }
    set number [stress_number [string trim $text]]
    if {$number ne ""} {
        return $number
    }
    set words [regexp -all -inline {(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*|[a-z_][a-z0-9_]*|\S} $text]
    set expression ""
    set count [llength $words]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $words $i]
        if {[string is digit [string index $word 0]] || [string index $word 0] eq "."} {
            set number [stress_number $word]
            if {$number eq ""} {
                error "cannot read the number '$word' in '$original'"
            }
            append expression $number
        } elseif {[regexp {^[a-z_]} $word]} {
            if {[lindex $words $i+1] eq "("} {
                append expression $word
            } elseif {[dict exists $texts $word]} {
                append expression ([stress_value [dict get $texts $word] $texts [expr {$depth + 1}]])
            } else {
                error "unknown parameter '$word' in '$original'"
            }
        } else {
            append expression $word
        }
        append expression " "
    }
    if {[catch {expr $expression} value] || ![string is double -strict $value]} {
        error "cannot evaluate '$original'"
    }
    return $value
}

# Flattening

# Node name as ngspice saves it
proc stress_net {netlist node prefix ports} {
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    if {$node in [dict get $netlist globals]} {
        return $node
    }
    return $prefix$node
}

# Flattened MOS devices
proc stress_devices {netlist} {
    set devices {}
    foreach instance [dict get $netlist top] {
        stress_expand $netlist $instance "" {} [dict get $netlist params] devices
    }
    return $devices
}

proc stress_expand {netlist instance prefix ports texts devices_name} {
    global stress_mos_models stress_skipped_models
    upvar 1 $devices_name devices
    lassign $instance name nodes cell parameters
    set path $prefix$name
    set nets [lmap node $nodes {stress_net $netlist $node $prefix $ports}]

    # Kit devices
    if {$cell in $stress_mos_models} {
        if {[llength $nets] != 4} {
            error "$path: $cell takes 4 nodes, not [llength $nets]"
        }
        set device [dict create name $path model $cell]
        foreach terminal {d g s b} net $nets {
            dict set device $terminal $net
        }
        foreach size {w l} {
            if {![dict exists $parameters $size]} {
                error "$path: $cell has no $size"
            }
            if {[catch {stress_value [dict get $parameters $size] $texts} value]} {
                error "$path: $size: $value"
            }
            dict set device $size $value
        }
        lappend devices $device
        return
    }
    if {$cell in $stress_skipped_models} {
        return
    }
    if {![dict exists $netlist subckts $cell]} {
        error "$path: subcircuit $cell is neither in the netlist nor a kit device that can be judged"
    }

    # Subcircuit, parameters from the caller's scope
    set subckt [dict get $netlist subckts $cell]
    set port_names [dict get $subckt ports]
    if {[llength $port_names] != [llength $nets]} {
        error "$path: $cell has [llength $port_names] ports, the instance gives [llength $nets] nodes"
    }
    set inner_ports [dict create]
    foreach port $port_names net $nets {
        dict set inner_ports $port $net
    }
    set overrides [dict create]
    dict for {parameter text} $parameters {
        if {[catch {stress_value $text $texts} value]} {
            error "$path: $parameter: $value"
        }
        dict set overrides $parameter $value
    }
    set inner_texts [dict merge [dict get $netlist params] [dict get $subckt params] $overrides]
    foreach child [dict get $subckt instances] {
        stress_expand $netlist $child $path. $inner_ports $inner_texts devices
    }
}

# Terminal nets but ground
proc stress_saved_nets {devices} {
    set nets {}
    foreach device $devices {
        foreach terminal {d g s b} {
            lappend nets [dict get $device $terminal]
        }
    }
    return [lsearch -all -inline -not -exact [lsort -unique $nets] 0]
}

# ngspice's source loads this file as a second, empty circuit. The file selects
# the deck's own circuit (number 2) again before its save lines.
proc stress_write_saves {path devices} {
    set lines [list "* stress: terminal nodes of every MOS device" .control "setcirc 2"]
    set nets [stress_saved_nets $devices]
    for {set i 0} {$i < [llength $nets]} {incr i 10} {
        lappend lines "save [join [lrange $nets $i $i+9]]"
    }
    lappend lines .endc .end
    set channel [open $path.tmp w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $path.tmp $path
}

# Judging

proc stress_ratings {netlist} {
    global stress_rating_params
    set ratings [dict create]
    set texts [dict get $netlist params]
    foreach name $stress_rating_params {
        if {![dict exists $texts $name]} {
            error "the netlist has no .param $name, so there is no rating to judge against"
        }
        dict set ratings $name [stress_value [dict get $texts $name] $texts]
    }
    return $ratings
}

# Worst |va - vb| and its time, once a pair
proc stress_pair_worst {vectors pairs_name a b} {
    upvar 1 $pairs_name pairs
    set key [lsort [list $a $b]]
    if {![dict exists $pairs $key]} {
        set times [dict get $vectors time]
        set columns {}
        foreach net [list $a $b] {
            if {$net eq "0"} {
                lappend columns [lrepeat [llength $times] 0.0]
            } else {
                lappend columns [dict get $vectors $net]
            }
        }
        lassign $columns va vb
        set worst -1.0
        foreach x $va y $vb time $times {
            set difference [expr {abs($x - $y)}]
            if {$difference > $worst} {
                set worst $difference
                set worst_time $time
            }
        }
        dict set pairs $key [list $worst $worst_time]
    }
    return [dict get $pairs $key]
}

# Checks as {voltage label time rating note}
proc stress_checks {device ratings vectors pairs_name} {
    upvar 1 $pairs_name pairs
    set model [dict get $device model]
    set length [dict get $device l]
    set note ""
    if {[string match sg13_lv_* $model]} {
        set drain_rating [dict get $ratings stress_lv_vds]
        set gate_rating [dict get $ratings stress_lv_vgate]
    } else {
        set drain_rating [dict get $ratings stress_hv_v]
        set gate_rating $drain_rating
        set minimum [dict get $ratings [string map {sg13_ stress_} $model]_lmin]
        if {$length < $minimum * (1 - 1e-9)} {
            set gate_rating [dict get $ratings stress_hv_vgate_short]
            set note [format " for L %.2f um, under %.2f um" [expr {$length * 1e6}] [expr {$minimum * 1e6}]]
        }
    }
    set checks {}
    foreach {label first second rating} [list vds d s $drain_rating vgs g s $gate_rating vgd g d $gate_rating] {
        lassign [stress_pair_worst $vectors pairs [dict get $device $first] [dict get $device $second]] voltage time
        set suffix [expr {$label eq "vds" ? "" : $note}]
        lappend checks [list $voltage $label $time $rating $suffix]
    }
    return $checks
}

proc stress_margin {check} {
    global stress_tolerance
    lassign $check voltage label time rating
    return [expr {floor(($rating - $voltage + $stress_tolerance) * 1e4) / 1e4 + 0.0}]
}

proc stress_describe {device check} {
    lassign $check voltage label time rating note
    return [format "%s (%s %.2f/%.2f um): |%s| %.4f V at %.3f ns against %.3f V%s, margin %.4f V" \
                [dict get $device name] [dict get $device model] \
                [expr {[dict get $device w] * 1e6}] [expr {[dict get $device l] * 1e6}] \
                $label $voltage [expr {$time * 1e9}] $rating $note [stress_margin $check]]
}

# The hold run must capture, since a circuit whose phases never moved would
# pass with an easy margin
proc stress_check_captures {vectors minimum vdd vddl} {
    global stress_capture_nets
    set times [dict get $vectors time]
    set record [dict create time $times]
    dict for {name net} $stress_capture_nets {
        if {![dict exists $vectors $net]} {
            error "the record lacks $net, which the capture check needs"
        }
        dict set record $name [dict get $vectors $net]
    }

    # From VDDL at 99%
    set levels [dict get $record vddl]
    set threshold [expr {0.99 * [lindex $levels end]}]
    set start [lindex $times 0]
    foreach time $times level $levels {
        if {$level < $threshold} {
            set start $time
        }
    }

    lassign [post_captures $record $vdd $vddl $start] captures
    if {[llength $captures] < $minimum} {
        error [format "%d complete captures after VDDL is up at %.3f ns, %d expected" \
                   [llength $captures] [expr {$start * 1e9}] $minimum]
    }
}

proc stress_judge {netlist_path raw_path minimum_captures supplies} {
    global stress_reported
    set netlist [stress_netlist $netlist_path]
    set ratings [stress_ratings $netlist]
    set devices [stress_devices $netlist]
    if {![llength $devices]} {
        error "$netlist_path holds no MOS device"
    }

    # Record
    set vectors [dict get [raw_read $raw_path] vectors]
    if {![dict exists $vectors time]} {
        error "$raw_path: no time vector, so this is not a transient record"
    }
    set missing [dict create]
    foreach device $devices {
        foreach terminal {d g s b} {
            set net [dict get $device $terminal]
            if {$net ne "0" && ![dict exists $vectors $net]} {
                dict lappend missing $net [dict get $device name]
            }
        }
    }
    if {[dict size $missing]} {
        set lines {}
        dict for {net names} $missing {
            lappend lines "  $net ([join [lsort -unique $names] {, }])"
        }
        error "$raw_path lacks [dict size $missing] device nodes, so not every device can be judged:\n[join $lines \n]"
    }
    set times [dict get $vectors time]
    if {$minimum_captures > 0} {
        stress_check_captures $vectors $minimum_captures {*}$supplies
    }
    puts [format "record from %.3f to %.3f ns, %d points" [expr {[lindex $times 0] * 1e9}] \
              [expr {[lindex $times end] * 1e9}] [llength $times]]

    # Worst check of each device
    set pairs [dict create]
    set results {}
    set counts [dict create]
    set above_short 0
    foreach device $devices {
        dict incr counts [dict get $device model]
        set checks [stress_checks $device $ratings $vectors pairs]
        set worst [lindex [lsort -real -index 0 -increasing \
                               [lmap check $checks {list [stress_margin $check] $check}]] 0 1]
        lappend results [list [stress_margin $worst] $device $worst]
        if {[string match sg13_hv_* [dict get $device model]]} {
            foreach check $checks {
                if {[lindex $check 0] > [dict get $ratings stress_hv_vgate_short]} {
                    incr above_short
                    break
                }
            }
        }
    }
    set results [lsort -real -index 0 -increasing $results]

    # Report
    set parts {}
    dict for {model count} $counts {
        lappend parts "$count $model"
    }
    puts "checked [join $parts {, }]"
    puts [format "%d hv devices see more than %.2f V on a terminal pair" $above_short \
              [dict get $ratings stress_hv_vgate_short]]
    set rank 0
    foreach result [lrange $results 0 $stress_reported-1] {
        lassign $result margin device check
        puts "worst [incr rank]: [stress_describe $device $check]"
    }
    return [list rating_margin_v [lindex $results 0 0] %.4f devices_checked [llength $devices] %d]
}

post_run stress {
    set options [post_options $argv {--captures 0}]
    set words [dict get $options positional]
    if {[lindex $words 0] eq "saves"} {
        if {[llength $words] != 3} {
            error "usage: stress.tcl saves NETLIST OUTPUT"
        }
        dict set options positional [lrange $words 1 end]
        lassign [post_raw_paths $options] netlist_path output_path
        set devices [stress_devices [stress_netlist $netlist_path]]
        stress_write_saves $output_path $devices
        puts "[llength [stress_saved_nets $devices]] nodes of [llength $devices] devices listed in $output_path"
    } else {
        if {![llength $words] && [info exists ::env(SIGNOFF_DIR)]} {
            dict set options positional {run.sp stress.raw}
        }
        set paths [post_raw_paths $options]
        if {[llength $paths] < 2} {
            error "usage: stress.tcl ?NETLIST RAW ?RAW ...??, got [llength $paths] names"
        }
        set minimum [post_count $options --captures]
        set supplies {}
        if {$minimum > 0} {
            set supplies [post_supplies $options]
        }

        # The capture count applies to the first record, the hold run
        set worst {}
        foreach raw [lrange $paths 1 end] {
            puts "record [file tail $raw]"
            set figures [stress_judge [lindex $paths 0] $raw $minimum $supplies]
            if {$worst eq "" || [lindex $figures 1] < [lindex $worst 1]} {
                set worst $figures
            }
            set minimum 0
        }
        post_figures $worst
    }
}
