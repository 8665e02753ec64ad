# Tables that the documents take from run folders

source [file join [file dirname [info script]] cases support.tcl]

proc run_script {name args} {
    set command [list [info nameofexecutable] [file join $::project_directory scripts $name.tcl] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# RST list-table rows as lists of cells
proc table_rows {text} {
    set rows {}
    foreach block [lrange [split [regsub -all {\n   \* - } $text "\x01"] "\x01"] 1 end] {
        lappend rows [lmap cell [split [regsub -all {\n     - ?} $block "\x02"] "\x02"] {string trim $cell}]
    }
    return $rows
}

set datasheet_cases [file join $cases_directory datasheet]

test datasheet-1.1 {worst value at each corner and the margin to the nearer limit} -body {
    lassign [run_script datasheet_table $datasheet_cases "test run" [file join $datasheet_cases rows.toml]] status output
    list $status {*}[lrange [table_rows $output] 1 end]
} -result {0 {gain {at least 60 dB} 70.5 64 {} {} 64 {4 dB}} {offset {-5 to 5 mV} -1 -4.5 {} {} -4.5 {0.5 mV}} {{stretch_gain (stretch)} {at least 80 dB} 70.5 {} {} {} 70.5 {-9.5 dB}}}

test datasheet-1.2 {garbled value fails} -body {
    lassign [run_script datasheet_table [file join $datasheet_cases garbled] "test run" [file join $datasheet_cases rows.toml]] status output
    list $status $output
} -result {1 {datasheet_table: values.csv: unreadable line 'gain,tt,seventy,dB,layout'}}

test datasheet-1.3 {missing run folder fails} -body {
    lassign [run_script datasheet_table [scratch_path nothing] "test run" [file join $datasheet_cases rows.toml]] status output
    list $status [string match "datasheet_table: *values.csv is missing" $output]
} -result {1 1}

# Converged table from hold posts
proc hold_folder {name lines} {
    set folder [scratch_path converged/$name]
    file mkdir $folder
    set channel [open [file join $folder post.log] w]
    puts $channel [join $lines "\n"]
    close $channel
    return $folder
}

test converged-1.1 {figures and the worst common mode, in both orders} -body {
    hold_folder tt {
        {capture 0 at 50.100 ns: held -0.23686 V, common mode 1.2015 V, vcm 1.1997 V}
        {capture 1 at 130.100 ns: held 0.70276 V, common mode 1.1900 V, vcm 1.1992 V}
        {sfdr_db = 105.711} {edge_spread_ps = 0.141} {largest_spur_bin = 6} {hd2_dbc = -134.47}
        {hd3_dbc = -105.95} {aperture_ns = 0.3135}}
    hold_folder ss_125 {
        {capture 0 at 50.100 ns: held -0.23686 V, common mode 1.1950 V, vcm 1.1997 V}
        {capture 1 at 130.100 ns: held 0.70276 V, common mode 1.2100 V, vcm 1.1992 V}
        {sfdr_db = 96.488} {edge_spread_ps = 0.249} {largest_spur_bin = 6} {hd2_dbc = -116.99}
        {hd3_dbc = -99.76} {aperture_ns = 0.3789}}
    lassign [run_script converged_table [scratch_path converged]] status output
    list $status {*}[lmap row [lrange [table_rows $output] 1 end] {lrange $row 1 end}]
} -result {0 {96.488 0.249 6 -116.99 -99.76 0.3789 10.8} {105.711 0.141 6 -134.47 -105.95 0.3135 -9.2}}

test converged-1.2 {a run with no figures fails after its row} -body {
    hold_folder broken {{capture check failed}}
    lassign [run_script converged_table [scratch_path converged]] status output
    list $status [string match "*no value*figures had no value" $output]
} -result {1 1}

finish_tests
