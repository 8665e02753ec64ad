# Figures printed as 'name = value' in a run's logs
proc run_figures {folder} {
    set figures [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path]
        foreach line [split [read $channel] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

# Reading with the largest output common mode against VCM, in mV, from a hold
# post's capture lines, or "" where the run has none
proc run_worst_common_mode {folder} {
    set path [file join $folder post.log]
    if {![file exists $path]} {
        return ""
    }
    set worst ""
    set channel [open $path]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {common mode ([-0-9.]+) V, vcm ([-0-9.]+) V} $line -> common vcm]} {
            set offset [expr {($common - $vcm) * 1e3}]
            if {$worst eq "" || abs($offset) > abs($worst)} {
                set worst $offset
            }
        }
    }
    close $channel
    return $worst
}
