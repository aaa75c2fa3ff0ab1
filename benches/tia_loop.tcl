# ==========================================================================
# tia_loop.tcl  loop gain and phase margin of both mixer TIAs
# ==========================================================================

set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set root    [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches command.tcl]

set tia_ports {inp inn outp outn vbt vcm en vdd vss}

proc fail {message} {
    puts stderr "tia_loop: $message"
    exit 2
}

proc read_text {path} {
    if {[catch {open $path} fh]} {
        fail "cannot read $path"
    }
    set text [read $fh]
    close $fh
    # continuation lines joined, so every element is one line
    return [regsub -all {\n[ \t]*\+} $text " "]
}

# Lines of every subcircuit in the text, keyed by lower-case name; the
# .subckt line comes first and .ends is left out.
proc subcircuits {text} {
    set cells {}
    set name ""
    foreach line [split $text "\n"] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex [regexp -inline -all {\S+} $line] 1]]
            dict set cells $name [list $line]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend cells $name $line
        }
    }
    return $cells
}

proc is_element {line} {
    set first [lindex [regexp -inline {\S+} $line] 0]
    return [expr {$first ne "" && ![string match {[*.;]*} $first]}]
}

proc is_stub {cells name} {
    if {![dict exists $cells $name]} {
        fail "the netlist holds no subcircuit $name"
    }
    foreach line [lrange [dict get $cells $name] 1 end] {
        if {[is_element $line]} {
            return 0
        }
    }
    return 1
}

# An element line as {name nodes tail}: the nodes are the words before the
# first parameter, less the subcircuit or model name of an X or M line.
proc split_element {line} {
    set words [regexp -inline -all {\S+} $line]
    set name [lindex $words 0]
    set positional {}
    set tail {}
    foreach word [lrange $words 1 end] {
        if {$tail eq "" && ![string match *=* $word]} {
            lappend positional $word
        } else {
            lappend tail $word
        }
    }
    switch -glob -- [string tolower $name] {
        x* - m* {
            set tail [concat [lrange $positional end end] $tail]
            set nodes [lrange $positional 0 end-1]
        }
        r* - c* - l* {
            set tail [concat [lrange $positional 2 end] $tail]
            set nodes [lrange $positional 0 1]
        }
        default {
            fail "mix_tia holds $name, which this bench cannot read"
        }
    }
    return [list $name $nodes $tail]
}

set cells [subcircuits [read_text $netlist]]

# ==========================================================================
# Broken copy of mix_tia
# ==========================================================================
# Every element joining outn to inp or outp to inn is feedback and moves to
# fbn or fbp, and so does every element joining an output to the
# common-mode sense node, the inner node that resistors or capacitors join
# to both outputs. Both loops are then broken at the same place. vdd passes
# a 0 V source so that one TIA's current can be read.

proc replace_node {nodes from to} {
    set index [lsearch -exact $nodes $from]
    return [lreplace $nodes $index $index $to]
}

is_stub $cells mix_tia
set tia [dict get $cells mix_tia]
set ports [lrange [regexp -inline -all {\S+} [lindex $tia 0]] 2 end]
if {[string tolower $ports] ne $tia_ports} {
    fail "mix_tia ports are '$ports', expected '$tia_ports'"
}

# inner nodes that a resistor or capacitor joins to each output
set beside {outp {} outn {}}
foreach line [lrange $tia 1 end] {
    if {![is_element $line]} continue
    lassign [split_element $line] name nodes tail
    if {[string match -nocase *mos* [lindex $tail 0]]} continue
    set lower [string tolower $nodes]
    foreach output {outp outn} {
        if {$output ni $lower} continue
        foreach node $lower {
            if {$node ni $tia_ports} {
                dict lappend beside $output $node
            }
        }
    }
}
set sense {}
foreach node [lsort -unique [dict get $beside outp]] {
    if {$node in [dict get $beside outn]} {
        lappend sense $node
    }
}
if {[llength $sense] != 1} {
    fail "common-mode sense nodes joined to both outputs: '$sense', expected one"
}

set broken [list ".subckt mix_tia_loop $tia_ports fbp fbn" "Vidd vdd vdd_tia 0"]
set moved {p {} n {} cp {} cn {}}
foreach line [lrange $tia 1 end] {
    if {![is_element $line]} {
        lappend broken $line
        continue
    }
    lassign [split_element $line] name nodes tail
    set lower [string tolower $nodes]
    if {"outn" in $lower && "inp" in $lower} {
        set lower [replace_node $lower outn fbn]
        dict lappend moved n $name
    } elseif {"outp" in $lower && "inn" in $lower} {
        set lower [replace_node $lower outp fbp]
        dict lappend moved p $name
    } elseif {"outp" in $lower && $sense in $lower} {
        set lower [replace_node $lower outp fbp]
        dict lappend moved cp $name
    } elseif {"outn" in $lower && $sense in $lower} {
        set lower [replace_node $lower outn fbn]
        dict lappend moved cn $name
    }
    set lower [lmap node $lower {expr {$node eq "vdd" ? "vdd_tia" : $node}}]
    lappend broken [join [concat $name $lower $tail] " "]
}
lappend broken ".ends mix_tia_loop"
if {[llength [dict get $moved p]] == 0 || [llength [dict get $moved p]] != [llength [dict get $moved n]]} {
    fail "feedback found outp to inn: [dict get $moved p], outn to inp: [dict get $moved n]"
}
if {[llength [dict get $moved cp]] != [llength [dict get $moved cn]]} {
    fail "common-mode sense found outp to $sense: [dict get $moved cp], outn to $sense: [dict get $moved cn]"
}

# ==========================================================================
# Mixer copy with the two loops brought out
# ==========================================================================

set mixer_text [read_text [file join $root spice mixer.spice]]
set mixer [dict get [subcircuits $mixer_text] mixer]
set stubs {}
foreach cell {mix_gm mix_sw mix_lo mix_tia mix_bias} {
    if {[is_stub $cells $cell]} {
        lappend stubs $cell
    }
}
if {"mix_bias" in $stubs && "mix_gm" ni $stubs} {
    fail "mix_bias is a stub, but mix_gm needs its vbg"
}
if {[llength $stubs]} {
    puts stderr "tia_loop: stub leaves [join $stubs {, }]"
}

set first [regsub -nocase {^\.subckt\s+mixer\s} [lindex $mixer 0] ".subckt mixer_loop "]
set copy [list "$first fip fin fqp fqn"]
set found {}
foreach line [lrange $mixer 1 end] {
    if {![is_element $line]} {
        lappend copy $line
        continue
    }
    lassign [split_element $line] name nodes tail
    set cell [string tolower [lindex $tail 0]]
    if {$cell eq "mix_tia"} {
        switch -- [string tolower [lindex $nodes 0]] {
            bip {set extra {fip fin}; lappend found i}
            bqp {set extra {fqp fqn}; lappend found q}
            default {fail "mixer instance $name of mix_tia starts at [lindex $nodes 0]"}
        }
        set line [join [concat $name $nodes $extra mix_tia_loop [lrange $tail 1 end]] " "]
    } elseif {$cell eq "mix_bias" && "mix_bias" in $stubs} {
        set line [join [concat $name $nodes tia_loop_bias [lrange $tail 1 end]] " "]
    }
    lappend copy $line
}
lappend copy ".ends mixer_loop"
if {[lsort $found] ne {i q}} {
    fail "mixer holds TIAs [lsort $found], expected one I and one Q"
}

set fh [open [file join $dir tia_loop_cells.spice] w]
puts $fh [join $broken "\n"]
puts $fh ""
puts $fh [join $copy "\n"]
# Stand-in for a mix_bias still a stub: vbt from 20 uA into its diode and
# vcm at 0.45 vdd, as the leaf will give them.
puts $fh {
.subckt tia_loop_bias ibias_mix en vbg vbt vcm vdd vss
Ibt   vdd  vbt  dc 20u
XMbt  vbt  vbt  vss vss sg13_lv_nmos w=2u l=1u ng=1
Ecm   vcm  vss  vdd vss 0.45
Rib   ibias_mix vss 10k
.ends tia_loop_bias}
close $fh

# ==========================================================================
# Deck
# ==========================================================================
# Each loop is measured with the others closed. Tian's voltage run gives
# tv = -v(amplifier side) / v(feedback side), and the current run gives ti,
# the ratio of the injected current entering the amplifier side to that
# entering the feedback side. A differential loop is driven in antiphase
# and read as half the difference; a common-mode loop is driven in phase
# and read as the mean.

# control lines of one loop's two runs, written to FILE; the runs are the
# analyses numbered FIRST and FIRST + 1 of the deck
proc tian_runs {mode voltage current out fed first file} {
    lassign $voltage vp vn
    lassign $current ip in
    lassign $out op on
    lassign $fed fp fn
    set lines {}
    if {$mode eq "dm"} {
        set sign -
    } else {
        set sign +
        lappend lines "alter $vn acphase=0" "alter $in acphase=0"
    }
    lappend lines \
        "alter $vp acmag=0.5" \
        "alter $vn acmag=0.5" \
        "ac dec 40 10k 1g" \
        "let tv = -(v($op) $sign v($on)) / (v($fp) $sign v($fn))" \
        "alter $vp acmag=0" \
        "alter $vn acmag=0" \
        "alter $ip acmag=0.5" \
        "alter $in acmag=0.5" \
        "ac dec 40 10k 1g" \
        "let ia = (i($vp) $sign i($vn)) / 2" \
        "let ti = ia / (0.5 - ia)" \
        "let tv = ac$first.tv" \
        "wrdata $file tv ti" \
        "alter $ip acmag=0" \
        "alter $in acmag=0"
    if {$mode eq "cm"} {
        lappend lines "alter $vn acphase=180" "alter $in acphase=180"
    }
    return [join $lines "\n"]
}

set fh [open [file join $dir tia_loop.sp] w]
puts $fh "* tia_loop  Tian's two runs on each loop of the mixer TIAs"
puts $fh ".include $header"
puts $fh ".include $netlist"
puts $fh ".include [file join $dir tia_loop_cells.spice]"
puts $fh {
* supply, enable and bias current
Vdd    vdd    0      {vdd}
Ven    en_s   0      {vdd}
Ren    en_s   en     1k
Ibm    0      ibias_mix  dc 50u

* LO held still, first with l0 on, so the I TIA sees the gm stage through
* the switches and Cy and the Q TIA sees only CBB, then with l90 on
Vli    lo_i   0      dc {vdd}
Vlq    lo_q   0      dc 0
Vlib   lo_ib  0      dc 0
Vlqb   lo_qb  0      dc 0

* input biased as from the amplifier's followers, AC-grounded
Vrf    rf_cm  0      {vdd/2}
Rrfp   rf_cm  inp    25
Rrfn   rf_cm  inn    25

Xmix   inp inn ip in qp qn lo_i lo_q lo_ib lo_qb ibias_mix en vdd 0 fip fin fqp fqn  mixer_loop

* probes: series voltage and shunt current, differential until a
* common-mode run turns the n side's phase
Vzip   fip    ip     dc 0 ac 0
Vzin   fin    in     dc 0 ac 0 180
Izip   0      fip    dc 0 ac 0
Izin   0      fin    dc 0 ac 0 180
Vzqp   fqp    qp     dc 0 ac 0
Vzqn   fqn    qn     dc 0 ac 0 180
Izqp   0      fqp    dc 0 ac 0
Izqn   0      fqn    dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all

op
let in_cm = (v(xmix.bip) + v(xmix.bin)) / 2
let out_cm = (v(ip) + v(in)) / 2
let idd_tia = i(v.xmix.xti.vidd) * 1e3
let supply = v(vdd)
echo "tia_in_cm_v = $&in_cm"
echo "tia_out_cm_v = $&out_cm"
echo "idd_tia_ma = $&idd_tia"}
puts $fh "\n* l0 on: differential loops, then each TIA's common-mode loop"
puts $fh [tian_runs dm {vzip vzin} {izip izin} {ip in} {fip fin} 1 loop_i.txt]
puts $fh [tian_runs dm {vzqp vzqn} {izqp izqn} {qp qn} {fqp fqn} 3 loop_q.txt]
puts $fh [tian_runs cm {vzip vzin} {izip izin} {ip in} {fip fin} 5 cm_i_on.txt]
puts $fh [tian_runs cm {vzqp vzqn} {izqp izqn} {qp qn} {fqp fqn} 7 cm_q_open.txt]
puts $fh "\n* l90 on"
puts $fh "setplot op1"
puts $fh "alter vli dc = 0"
puts $fh "alter vlq dc = \$&supply"
puts $fh [tian_runs cm {vzip vzin} {izip izin} {ip in} {fip fin} 9 cm_i_open.txt]
puts $fh [tian_runs cm {vzqp vzqn} {izqp izqn} {qp qn} {fqp fqn} 11 cm_q_on.txt]
puts $fh ".endc\n.end"
close $fh

# ==========================================================================
# Run and figures
# ==========================================================================

set loops {
    {}  {i loop_i.txt q loop_q.txt}
    cm_ {i_on cm_i_on.txt i_open cm_i_open.txt q_on cm_q_on.txt q_open cm_q_open.txt}
}
foreach {prefix files} $loops {
    foreach {label output} $files {
        file delete -force [file join $dir $output]
    }
}
lassign [ngspice_run $dir tia_loop] status log
if {$status} {
    puts stderr $log
    fail "ngspice failed, see [file join $dir tia_loop.log]"
}
if {[regexp -line -nocase {^\s*error\M.*$} $log line]} {
    fail "ngspice reported '$line', see [file join $dir tia_loop.log]"
}
set figures [single_numbers $log {tia_in_cm_v tia_out_cm_v idd_tia_ma} missing]
if {$missing ne ""} {
    fail "no single figure $missing, see [file join $dir tia_loop.log]"
}

# margins of the differential loops, then of the common-mode loops
cd $dir
foreach {prefix files} $loops {
    set arguments [list --prefix $prefix]
    set names {}
    foreach {label output} $files {
        if {![file exists $output]} {
            fail "the deck wrote no $output, see [file join $dir tia_loop.log]"
        }
        lappend arguments $label=$output
        lappend names ${prefix}pm_${label}_deg ${prefix}fc_${label}_mhz ${prefix}gain_1mhz_${label}_db
    }
    lappend names ${prefix}pm_deg ${prefix}fc_mhz ${prefix}gain_1mhz_db
    if {[catch {exec python3 [file join $root rf loop.py] {*}$arguments 2>@1} output]} {
        fail "loop.py: $output"
    }
    set loop [single_numbers $output $names missing]
    if {$missing ne ""} {
        fail "loop.py printed no single figure $missing"
    }
    set figures [dict merge $figures $loop]
}

dict for {name value} $figures {
    puts "$name = $value"
}
