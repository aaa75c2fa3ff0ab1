# ==========================================================================
# command.tcl  ngspice run and figure lines for command benches
# ==========================================================================

# Runs NAME.sp in the run folder and keeps its output in NAME.log.
# Returns the exit status and the output.
proc ngspice_run {dir name} {
    cd $dir
    set status [catch {exec ngspice -b $name.sp 2>@1} log]
    set fh [open [file join $dir $name.log] w]
    puts $fh $log
    close $fh
    return [list $status $log]
}

# "name = value" lines of a log as a dict. Each name must be printed
# exactly once, as a number; the first that is not is returned as missing.
proc single_numbers {text names missingVar} {
    upvar 1 $missingVar missing
    set missing {}
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $lines] != 2 || ![string is double -strict [lindex $lines 1]]} {
            set missing $name
            return {}
        }
        dict set found $name [lindex $lines 1]
    }
    return $found
}
