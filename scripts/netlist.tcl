# ==========================================================================
# netlist.tcl  one xschem schematic to a SPICE subcircuit
# ==========================================================================

lassign $argv schematic netlist
set folder [file dirname $netlist]
file mkdir $folder

# xschem needs a writable HOME with a .xschem folder, and crashes without HOME
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file normalize build/home]
}
file mkdir [file join $env(HOME) .xschem]
set env(PDK) ihp-sg13g2

# top_is_subckt writes the top cell as a real .subckt; undo in memory lets
# several runs start together
set options {set top_is_subckt 1; set undo_type memory}
set failed [catch {exec xschem -n -s -q -x --rcfile xschem/xschemrc --tcl $options -o $folder $schematic 2>@1} log]

# xschem can exit 0 without a netlist, with one cut short, or with a symbol
# it could not find written as a comment line in place of the device
set cell [file rootname [file tail $schematic]]
set expected [file join $folder $cell.spice]
set text {}
if {[file exists $expected]} {
    set fh [open $expected]
    set text [read $fh]
    close $fh
}
set missing [regexp -all -inline -line {^\*.*IS MISSING.*$} $text]
if {$failed || [llength $missing] || ![file exists $expected]} {
    file delete $expected
    if {[llength $missing]} {
        puts stderr "netlist of $cell names symbols that xschem could not find:\n[join $missing \n]"
    }
    puts stderr "xschem wrote no usable netlist for $schematic\n$log"
    exit 1
}
if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
    puts stderr "netlist of $cell has no complete .subckt"
    exit 1
}
if {$expected ne $netlist} {
    file rename -force $expected $netlist
}
