# ==========================================================================
# ac_imbalance.tcl  ac bench with unequal transformer windings
# ==========================================================================

set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set root    [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches command.tcl]

# sign, L split, R split
set runs {
    {pos   0.02   0.05}
    {neg  -0.02  -0.05}
}
set figures {cmrr_db gain_imbalance_db phase_error_deg gain_min_db supply_dm_db}

set in [open $netlist]
set text [read $in]
close $in

set results {}
foreach run $runs {
    lassign $run sign dl dr

    # netlist with both windings of every xfmr split
    set out [open [file join $dir imbalance_$sign.spice] w]
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^(x\S+)(\s+\S+){5}\s+xfmr(\s|$)} $line -> name]} {
            if {[regexp -nocase {\s(dl|dr)\s*=} $line]} {
                puts stderr "$name already sets dl or dr: $line"
                exit 2
            }
            puts $out "[string trimright $line] dl=$dl dr=$dr"
            lappend found [string tolower $name]
        } else {
            puts $out $line
        }
    }
    close $out
    if {[lsort $found] ne {xt1 xt2}} {
        puts stderr "expected the xfmr instances XT1 and XT2, found: [join $found {, }]"
        exit 2
    }

    # deck: the ac bench around the altered netlist
    set name ac_imbalance_$sign
    set deck [open [file join $dir $name.sp] w]
    puts $deck "* ac bench, windings split by dl=$dl dr=$dr"
    puts $deck ".include $header"
    puts $deck ".include [file join $dir imbalance_$sign.spice]"
    puts $deck ".include [file join $root benches ac.sp]"
    close $deck

    lassign [ngspice_run $dir $name] status log
    if {$status} {
        puts stderr $log
        exit 2
    }

    # figures, renamed for the sign
    set printed [single_numbers $log $figures missing]
    if {$missing ne ""} {
        puts stderr "no single figure $missing from the $sign run, see [file join $dir $name.log]"
        exit 2
    }
    dict for {figure value} $printed {
        regsub {_(db|deg)$} $figure "_${sign}_\\1" renamed
        lappend results $renamed $value
    }
}

foreach {name value} $results {
    puts "$name = $value"
}
