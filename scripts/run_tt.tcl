# ==========================================================================
# run_tt.tcl  every transistor bench at tt, then the results table
# ==========================================================================

set config [lindex $argv 0]
set benches {function ac noise sparam p1db}

# mismatch rows are left to the sign-off, which draws its 30 samples
set status [catch {exec signoff sim $config {*}$benches --corner tt --samples 0 >@stdout 2>@stderr}]

set name [file rootname [file tail $config]]
set table [file join build signoff "$name.sim.[join $benches +]" spec table.md]
if {![file exists $table]} {
    puts stderr "no results table at $table"
    exit 2
}
puts "\nResults at tt, schematic netlists (Not a sign-off: only signoff run judges)\n"
set fh [open $table]
puts [read $fh]
close $fh
exit $status
