# ==========================================================================
# run_tt.tcl  every transistor bench at tt, then the results table
# ==========================================================================

set config [lindex $argv 0]
set cells [lrange $argv 1 end]
set benches {function ac noise sparam p1db}
if {![llength $cells]} {
    puts stderr "usage: tclsh scripts/run_tt.tcl CONFIG CELL ..."
    exit 2
}

# mismatch rows are left to the sign-off, which draws its 30 samples
set status [catch {exec signoff sim $config {*}$benches --corner tt --samples 0 2>@1} output]
puts $output

# the run names the cells it simulated from their schematics
if {![regexp -line {^Not a sign-off\. (.*); runs in } $output -> netlists]} {
    puts stderr "the run does not say which netlists it simulated"
    exit 2
}
if {$netlists eq "Extracted netlists"} {
    set schematic {}
} elseif {[regexp {^Schematic of (.*)$} $netlists -> listed]} {
    set schematic [split [string map {", " ,} $listed] ,]
} else {
    puts stderr "the run's statement of its netlists is not understood: $netlists"
    exit 2
}
set extracted [lmap cell $cells {expr {$cell in $schematic ? [continue] : $cell}}]

set name [file rootname [file tail $config]]
set table [file join build signoff "$name.sim.[join $benches +]" spec table.md]
if {![file exists $table]} {
    puts stderr "no results table at $table"
    exit 2
}
puts "\nResults at tt (Not a sign-off: only signoff run judges)\n"
puts "Every figure below comes from one run with these netlists:"
puts "  extracted layout: [expr {[llength $extracted] ? [join $extracted {, }] : "none"}]"
puts "  schematic:        [expr {[llength $schematic] ? [join $schematic {, }] : "none"}]\n"
set fh [open $table]
puts [read $fh]
close $fh
exit $status
