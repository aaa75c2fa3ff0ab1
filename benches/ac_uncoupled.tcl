# ==========================================================================
# ac_uncoupled.tcl  ac bench with uncoupled coils in place of T1, T2
# ==========================================================================
# Each xfmr instance becomes two coils of (1+k)L at the same winding Q, so
# the differential tuning is unchanged and only the coupling is gone.

set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set root    [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches command.tcl]

# the ac bench by default, or another deck of benches/ and its figures
set bench   ac.sp
set figures {gain_min_db cmrr_db}
if {[llength $argv]} {
    set bench   [lindex $argv 0]
    set figures [lrange $argv 1 end]
}
if {![llength $figures] || ![file exists [file join $root benches $bench]]} {
    puts stderr "usage: tclsh benches/ac_uncoupled.tcl ?DECK FIGURE ...?, with DECK in benches/"
    exit 2
}
set deckname [file rootname $bench]

# netlist with the transformers split
set in [open $netlist]
set text [read $in]
close $in
set out [open [file join $dir uncoupled.spice] w]
set split 0
foreach line [split $text "\n"] {
    if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+xfmr\s+l=(\S+)\s*$} $line -> name p1 p2 s1 s2 vss l]} {
        puts $out "${name}p $p1 $p2 $vss coil l={1.8*$l}"
        puts $out "${name}s $s1 $s2 $vss coil l={1.8*$l}"
        incr split
    } else {
        puts $out $line
    }
}
close $out
if {$split != 2} {
    puts stderr "expected two xfmr instances (T1, T2), found $split"
    exit 2
}

# deck: the bench around the altered netlist
set deck [open [file join $dir ${deckname}_uncoupled.sp] w]
puts $deck "* $deckname bench, uncoupled coils"
puts $deck ".include $header"
puts $deck ".include [file join $dir uncoupled.spice]"
puts $deck ".include [file join $root benches $bench]"
close $deck

lassign [ngspice_run $dir ${deckname}_uncoupled] status log
if {$status} {
    puts stderr $log
    exit 2
}
set printed [single_numbers $log $figures missing]
if {$missing ne ""} {
    puts stderr "$deckname bench printed no single number for $missing, see [file join $dir ${deckname}_uncoupled.log]"
    exit 2
}
dict for {figure value} $printed {
    puts "$figure = $value"
}
