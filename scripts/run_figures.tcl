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
