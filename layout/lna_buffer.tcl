# ==========================================================================
# lna_buffer.tcl  followers, sinks and supply switch, in Magic
# ==========================================================================

# --------------------------------------------------------------------------
# Geometry (um)
# --------------------------------------------------------------------------

set out_dir       build/layout
set top           lna_buffer

# Metal2 to Metal5 carry 2 mA/um (IHP SG13G2 Process Specification Rev.
# 1.2, Section 2.15, rated at 105 C, above the hot corner), Metal1 1 mA/um
# (the kit's technology LEF) and vias 0.4 mA each. A follower and its sink
# carry at most 1.4 mA, the top of the buffer bench's window, so outp and
# outn are 0.8 um of Metal3 and vdf, vdd and vss, which carry both halves,
# 1.5 um. A follower or sink strip carries at most two fingers' share
# (0.18 mA) and takes one via at each change of layer.

# The follower and sink strips are contacted over the middle half of each
# finger only. The Metal1 of a source strip facing its drain strip across
# the gate is most of the capacitance on outp and outn, and a full strip
# doubles it. The uncontacted ends add silicided diffusion in series with
# each finger, which the capacitance-only extraction leaves out.
set coverage      50

# Both rows are centred on y = 0, and outp and outn cross them there, one
# on each side of the centre line, on the drain strips of the sinks and
# the source strips of the followers.
set outp_strap    {1.1 1.9}
set outn_strap    {-1.9 -1.1}
set out_start     -50.5
set out_end       12.8
set pin_half      0.15

# followers M7 and M8, four-finger units with the sources on the inner
# strips, so the gate ring lies beside vdf
set follower(w)       11.25
set follower(l)       0.13
set follower(fingers) 4
set follower(first)   1.71
set follower(pitch)   3.42
set follower(half_h)  5.925
set follower(strip)   0.51
set follower(dummy_x) 14.625
set follower(dummy_w) 0.745
set follower(dummy_h) 5.995

# sinks M9 and M10, one 48-finger device whose drain strips are shared out
# between outp and outn
set sink(w)           25
set sink(l)           0.3
set sink(fingers)     48
set sink(x)           -34.64
set sink(strip)       0.68
set sink(half_h)      12.8
set sink(dummy_dx)    18.04
set sink(dummy_w)     0.83
set sink(dummy_h)     12.87
set sink(ties)        {-12 -4 4 12}
set sink(dummy_bar)   {10.0 11.0}

# buses, and the tops of the strips that rise to them
set vdf_bus       {6.5 8.0}
set vss_bus       {13.4 14.9}
set vdf_drop      2.52
set vss_drop      5.95

# gate tracks, Metal3
set gate_hi       {-7.1 -6.7}
set gate_lo       {-7.9 -7.5}
set gate_end      12.3
set gate_pin_x    3.4
set vbn_track     {-13.9 -13.5}

# supply switch M14, 12 fingers of 10 um, with its well tap and the en
# inverter M11 and M12 beside it
set switch_x      21.0
set switch_half_h 5.3
set switch_pitch  0.51
set switch_strips 6
set switch_vdf    {0.9 4.1}
set vdd_strap     {-4.1 -0.9}
set enb_track     {-7.2 -6.8}
set en_track      {-8.0 -7.6}
set small_y       -2.8
set tap_x         {25.2 26.2}
set tap_y         {-4.6 4.6}
set well          {16.9 -6.0 30.5 6.0}
set inverter_p_x  29.0
set inverter_n_x  32.5

# clamp M13 below the follower row's left end, next to the end of the vbn
# track, and enb to it on Metal2
set clamp_x       -13.0
set clamp_y       -11.3
set enb_link      {-9.65 -9.35}

# C1 beside the switch, its bottom plate on the vss bus and its top plate
# brought back over TopMetal1 to a Metal5 pad on vdf over M14
set cap_x         40.1
set cap_y         -0.87
set cap_half      15.6
set vdf_pad       {19.0 4.2 22.0 7.2}
set vdf_cut       {19.6 4.7 21.4 6.7}
set vdf_tab       {18.9 4.1 26.5 11.3}

# guard ring, which is the cell outline
set ring_w        0.46
set ring_left     -54.76
set ring_right    56.76
set ring_bottom   -17.6
set ring_top      15.86

# --------------------------------------------------------------------------
# Row patterns
# --------------------------------------------------------------------------
# Listed outward from the centre of each row. A is M7 or M9 (outp), B is M8
# or M10 (outn). The right half is the left half mirrored with A and B
# exchanged, so A and B share their centroid and the wiring of A is the
# mirror image of the wiring of B. The follower row lists units of four
# fingers, the sink row drain strips of two.

set follower(pattern) {A B B A}
set sink(pattern)     {A B B A A B B A A B B A}

# --------------------------------------------------------------------------
# Shapes
# --------------------------------------------------------------------------

# rect, via, small_via, pin and um
source [file join [file dirname [info script]] draw.tcl]

proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

proc middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

proc track {layer x0 x1 range} {
    rect $layer $x0 [lindex $range 0] $x1 [lindex $range 1]
}

proc mirror {pattern} {
    return [string map {A B B A} $pattern]
}

proc strap_of {type} {
    return [expr {$type eq "A" ? $::outp_strap : $::outn_strap}]
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# one generated cell of each size, placed by getcell
proc device {type name fingers width length args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $width l $length \
        nf $fingers conn_gates 1 gate_ring 1 viagate 0 guard 0 {*}$args
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "the device generator gave no cell for $name"
    }
    delete
    return $def
}

proc capacitor {name width length} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $width l $length
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "the device generator gave no cell for $name"
    }
    delete
    return $def
}

proc place {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

# --------------------------------------------------------------------------
# Ties
# --------------------------------------------------------------------------

# gate ring to a Metal3 track, below the device or above it
proc gate_tie {x y half_h direction track} {
    set sign      [expr {$direction eq "down" ? -1 : 1}]
    set ring_edge [expr {$y + $sign * ($half_h - 0.1)}]
    set pad_end   [expr {$y + $sign * ($half_h + 0.4)}]
    set via_y     [expr {$y + $sign * ($half_h + 0.25)}]
    set track_y   [middle $track]

    rect metal1 [expr {$x - 0.2}] [min $ring_edge $pad_end] \
                [expr {$x + 0.2}] [max $ring_edge $pad_end]
    small_via via1 $x $via_y
    rect metal2 [expr {$x - 0.15}] [min [expr {$track_y - 0.15}] $via_y] \
                [expr {$x + 0.15}] [max [expr {$track_y + 0.15}] $via_y]
    small_via via2 $x $track_y
}

# gate ring of a one-finger device from its left side, on Metal2, and on
# to Metal3 where the track is there
proc side_gate_tie {x y track {layer metal3}} {
    set pad_x   [expr {$x - 1.0}]
    set track_y [middle $track]
    rect metal1 [expr {$x - 1.25}] [expr {$y - 0.15}] [expr {$x - 0.585}] [expr {$y + 0.15}]
    small_via via1 $pad_x $y
    rect metal2 [expr {$pad_x - 0.15}] [min $y $track_y] \
                [expr {$pad_x + 0.15}] [max $y $track_y]
    if {$layer eq "metal3"} {
        small_via via2 $pad_x $track_y
    }
}

# source or drain strip to a Metal4 strap, through a Metal3 pad with one
# or more pairs of vias
proc strap_tie {x strap {pairs 1}} {
    set y    [middle $strap]
    set half [expr {0.45 * $pairs}]
    set last [expr {0.25 + 0.45 * ($pairs - 1)}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - $half}] \
                [expr {$x + 0.15}] [expr {$y + $half}]
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set offset [expr {0.25 + 0.45 * $pair}]
        small_via via2 $x [expr {$y - $offset}]
        small_via via3 $x [expr {$y + $offset}]
    }

    # Metal2 joins the via2 pads, whose gaps would be notches on the strip
    rect metal2 [expr {$x - 0.15}] [expr {$y - $last - 0.15}] \
                [expr {$x + 0.15}] [expr {$y - 0.1}]
}

# Metal1 strip up to a Metal3 strap that crosses it. The cuts are
# stretched along the strip, because a single cut leaves its Metal2 under
# the minimum area.
proc drop {x y} {
    foreach cut {via1 via2} {
        via $cut [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    }
}

# Metal1 strip end on Metal2 up to a Metal4 bus
proc riser {x y bus} {
    via via1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    set top [expr {[middle $bus] - 0.25}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
    strap_tie $x $bus
}

# Metal1 up to Metal4 at one point
proc stack {x y} {
    foreach cut {via1 via2 via3} {
        via $cut [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    }
}

# Metal2 from a strip end to y, ending on a via
proc stub {x strip_end y cut} {
    rect metal2 [expr {$x - 0.1}] [min $strip_end $y] [expr {$x + 0.1}] [max $strip_end $y]
    small_via $cut $x $y
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

# Eight units, sources on outp or outn, drains up to vdf and gates down to
# dp or dn, with a one-finger dummy at each end
proc follower_row {unit dummy} {
    global follower

    foreach side {left right} sign {-1 1} {
        set pattern $follower(pattern)
        if {$side eq "right"} {
            set pattern [mirror $pattern]
        }
        set index 0
        foreach type $pattern {
            set x [expr {$sign * ($follower(first) + $index * $follower(pitch))}]
            place $unit follower_${type}_${side}_$index $x 0

            set y [middle [strap_of $type]]
            foreach dx [list -$follower(strip) $follower(strip)] {
                drop [expr {$x + $dx}] $y
            }
            foreach dx [list [expr {-2 * $follower(strip)}] 0 [expr {2 * $follower(strip)}]] {
                riser [expr {$x + $dx}] $::vdf_drop $::vdf_bus
            }

            # A on the left is mirrored by B on the right
            set first [expr {($type eq "A") == ($side eq "left")}]
            set track [expr {$first ? $::gate_lo : $::gate_hi}]
            gate_tie $x 0 $follower(half_h) down $track
            incr index
        }
        place $dummy follower_dummy_$side [expr {$sign * $follower(dummy_x)}] 0
    }
}

# Strips from the left, even ones sources on vss, odd ones drains shared
# out by the pattern, with a one-finger dummy at each end
proc sink_row {device dummy} {
    global sink

    place $device sink_row $sink(x) 0
    set half   [expr {$sink(fingers) / 2}]
    set drains [concat [lreverse $sink(pattern)] [mirror $sink(pattern)]]
    for {set strip 0} {$strip <= $sink(fingers)} {incr strip} {
        set x [expr {$sink(x) + ($strip - $half) * $sink(strip)}]
        if {$strip % 2 == 0} {
            riser $x $::vss_drop $::vss_bus
        } else {
            drop $x [middle [strap_of [lindex $drains [expr {$strip / 2}]]]]
        }
    }
    foreach dx $sink(ties) {
        gate_tie [expr {$sink(x) + $dx}] 0 $sink(half_h) down $::vbn_track
    }
    foreach side {left right} sign {-1 1} {
        place $dummy sink_dummy_$side [expr {$sink(x) + $sign * $sink(dummy_dx)}] 0
    }
}

# Dummies with every terminal on the guard ring. The inner two are joined
# and rise to the ring above, the outer sink dummy reaches the ring beside
# it and the outer follower dummy the ring below.
proc dummies {} {
    global follower sink ring_left ring_top ring_bottom ring_w

    set inner_x  [expr {$sink(x) + $sink(dummy_dx)}]
    set outer_x  [expr {$sink(x) - $sink(dummy_dx)}]
    foreach x [list $inner_x $outer_x] {
        rect metal1 [expr {$x - $sink(dummy_w)}] -$sink(dummy_h) \
                    [expr {$x + $sink(dummy_w)}] $sink(dummy_h)
    }
    foreach x [list -$follower(dummy_x) $follower(dummy_x)] {
        rect metal1 [expr {$x - $follower(dummy_w)}] -$follower(dummy_h) \
                    [expr {$x + $follower(dummy_w)}] $follower(dummy_h)
    }

    rect metal1 [expr {$inner_x + $sink(dummy_w)}] -$follower(dummy_h) \
                [expr {-$follower(dummy_x) - $follower(dummy_w)}] $follower(dummy_h)
    rect metal1 [expr {$inner_x - 0.5}] $sink(dummy_h) \
                [expr {$inner_x + 0.5}] [expr {$ring_top - $ring_w}]
    lassign $sink(dummy_bar) bar0 bar1
    rect metal1 [expr {$ring_left + $ring_w}] $bar0 [expr {$outer_x - $sink(dummy_w)}] $bar1
    rect metal1 [expr {$follower(dummy_x) - 0.5}] [expr {$ring_bottom + $ring_w}] \
                [expr {$follower(dummy_x) + 0.5}] -$follower(dummy_h)
}

# --------------------------------------------------------------------------
# Routes
# --------------------------------------------------------------------------

# Two routes that swap tracks at x = 0. The one low on the left stays on
# its layer through a vertical step, and the other crosses it on the
# jumper layer.
proc twist {layer jumper cut lo hi end step gap via_w} {
    lassign $lo lo0 lo1
    lassign $hi hi0 hi1
    set gap_end [expr {$step + $gap}]
    set via_in  [expr {$gap_end + 0.1}]
    set via_out [expr {$via_in + $via_w}]
    set reach   [expr {$via_out + 0.1}]

    track $layer -$end $step $lo
    rect  $layer -$step $lo0 $step $hi1
    track $layer -$step $end $hi

    track $layer -$end -$gap_end $hi
    track $layer $gap_end $end $lo
    rect  $jumper -$reach $lo0 $reach $hi1
    via   $cut -$via_out [expr {$hi0 + 0.1}] -$via_in [expr {$hi1 - 0.1}]
    via   $cut $via_in [expr {$lo0 + 0.1}] $via_out [expr {$lo1 - 0.1}]
}

# outp and outn, wide where they carry the follower current and narrow on
# to the pins; dp and dn below the follower row
proc routes {} {
    global ring_left out_start out_end pin_half

    foreach strap [list $::outp_strap $::outn_strap] {
        track metal3 $out_start $out_end $strap
        set y [middle $strap]
        rect metal3 $ring_left [expr {$y - $pin_half}] $out_start [expr {$y + $pin_half}]
    }
    twist metal3 metal4 via3 $::gate_lo $::gate_hi $::gate_end 0.2 0.4 0.2
}

# vdf over the follower row and M14, vss over both rows and C1
proc buses {} {
    global follower ring_left ring_right ring_w switch_x

    set last      [expr {[llength $follower(pattern)] - 1}]
    set vdf_start [expr {-$follower(first) - $last * $follower(pitch) - 2 * $follower(strip) - 0.3}]
    track metal4 $vdf_start [expr {$switch_x + 3.55}] $::vdf_bus
    rect  metal4 [expr {$switch_x - 3.55}] [lindex $::switch_vdf 0] \
                 [expr {$switch_x + 3.55}] [lindex $::vdf_bus 1]

    track metal4 $ring_left $ring_right $::vss_bus
    set y [middle $::vss_bus]
    foreach x [list [expr {$ring_left + $ring_w / 2.0}] [expr {$ring_right - $ring_w / 2.0}]] {
        foreach cut {via1 via2 via3} {
            via $cut [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.6}]
        }
    }

    track metal4 [expr {$switch_x - 3.55}] $ring_right $::vdd_strap
    track metal3 $ring_left [expr {$::clamp_x - 0.105}] $::vbn_track
}

# --------------------------------------------------------------------------
# Supply switch and enable
# --------------------------------------------------------------------------

# M14 beside the follower row. Its drains (the even strips from the left)
# join vdf and its sources vdd. An inner strip carries two fingers' share
# (0.47 mA), so each tie has two pairs of vias.
proc supply_switch {device} {
    global switch_x switch_pitch switch_strips

    place $device M14 $switch_x 0
    for {set strip -$switch_strips} {$strip <= $switch_strips} {incr strip} {
        set strap [expr {$strip % 2 == 0 ? $::switch_vdf : $::vdd_strap}]
        strap_tie [expr {$switch_x + $strip * $switch_pitch}] $strap 2
    }
    gate_tie $switch_x 0 $::switch_half_h down $::enb_track

    # enb on down to the clamp's link
    lassign $::enb_link link0 link1
    rect metal2 [expr {$switch_x - 0.15}] $link0 [expr {$switch_x + 0.15}] [middle $::enb_track]
}

# n well of M14 and M11, with its tap on vdd
proc well {} {
    global tap_x tap_y small_y

    lassign $::well x0 y0 x1 y1
    rect nwell $x0 $y0 $x1 $y1
    lassign $tap_x tap0 tap1
    lassign $tap_y tap_bottom tap_top
    rect nsd    $tap0 $tap_bottom $tap1 $tap_top
    rect metal1 $tap0 $tap_bottom $tap1 $tap_top
    set centre [middle $tap_x]
    rect nsc [expr {$centre - 0.08}] [expr {$tap_bottom + 0.15}] \
             [expr {$centre + 0.08}] [expr {$tap_top - 0.15}]
    stack $centre [expr {$small_y - 0.6}]
    stack $centre [expr {$small_y + 0.6}]
}

# M11 and M12 make enb from en beside M14, and M13 clamps vbn while enb is
# high. Each gate is taken from the left side of its ring, because the
# drain and source stubs leave the strips above and below it.
proc enable {pmos nmos_half nmos} {
    global small_y inverter_p_x inverter_n_x clamp_x clamp_y
    global en_track enb_track enb_link vbn_track ring_bottom ring_w

    set vss_y [expr {$ring_bottom + $ring_w / 2.0}]
    set enb_y [middle $enb_track]

    # M11, source on the vdd strap
    place $pmos M11 $inverter_p_x $small_y
    side_gate_tie $inverter_p_x $small_y $en_track
    stub [expr {$inverter_p_x - 0.255}] [expr {$small_y - 0.47}] $enb_y via2
    strap_tie [expr {$inverter_p_x + 0.255}] $::vdd_strap

    # M12, source on the guard ring
    place $nmos_half M12 $inverter_n_x $small_y
    side_gate_tie $inverter_n_x $small_y $en_track
    stub [expr {$inverter_n_x - 0.255}] [expr {$small_y - 0.22}] $enb_y via2
    stub [expr {$inverter_n_x + 0.255}] [expr {$small_y - 0.22}] $vss_y via1

    track metal3 [expr {$inverter_p_x - 1.15}] $::ring_right $en_track
    track metal3 [expr {$::switch_x - 0.15}] [expr {$inverter_n_x - 0.105}] $enb_track

    # M13, drain down to the vbn track, source on the guard ring
    place $nmos M13 $clamp_x $clamp_y
    side_gate_tie $clamp_x $clamp_y $enb_link metal2
    stub [expr {$clamp_x - 0.255}] [expr {$clamp_y - 0.47}] [middle $vbn_track] via2
    stub [expr {$clamp_x + 0.255}] [expr {$clamp_y - 0.47}] $vss_y via1
    track metal2 [expr {$clamp_x - 1.15}] [expr {$::switch_x + 0.15}] $enb_link
}

# --------------------------------------------------------------------------
# Decoupling capacitor
# --------------------------------------------------------------------------

proc decoupling {capacitor} {
    global cap_x cap_y cap_half

    place $capacitor C1 $cap_x $cap_y

    # bottom plate down to the vss bus
    set x0 [expr {$cap_x - $cap_half + 0.5}]
    set x1 [expr {$cap_x + $cap_half - 0.5}]
    set y1 [min [lindex $::vss_bus 1] [expr {$cap_y + $cap_half}]]
    via via4 $x0 [expr {[lindex $::vss_bus 0] + 0.1}] $x1 [expr {$y1 - 0.2}]

    # top plate over TopMetal1 and TopVia1 to a Metal5 pad on vdf
    lassign $::vdf_pad x0 y0 x1 y1
    rect metal5 $x0 $y0 $x1 $y1
    via via4 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    lassign $::vdf_tab x0 y0 x1 y1
    rect metal6 $x0 $y0 $x1 $y1
    lassign $::vdf_cut x0 y0 x1 y1
    rect via5 $x0 $y0 $x1 $y1
}

# --------------------------------------------------------------------------
# Guard ring and pins
# --------------------------------------------------------------------------

proc guard_ring {} {
    global ring_w ring_left ring_right ring_bottom ring_top

    set left_in   [expr {$ring_left + $ring_w}]
    set right_in  [expr {$ring_right - $ring_w}]
    set bottom_in [expr {$ring_bottom + $ring_w}]
    set top_in    [expr {$ring_top - $ring_w}]
    set sides [list \
        [list $ring_left $ring_bottom $ring_right $bottom_in] \
        [list $ring_left $top_in      $ring_right $ring_top] \
        [list $ring_left $ring_bottom $left_in    $ring_top] \
        [list $right_in  $ring_bottom $ring_right $ring_top]]
    set inset [expr {($ring_w - 0.16) / 2.0}]
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect psd    $x0 $y0 $x1 $y1
        rect metal1 $x0 $y0 $x1 $y1
        rect psc    [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                    [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# in the schematic's order, each on its route at the cell edge
proc pins {} {
    global ring_left ring_right ring_bottom gate_pin_x pin_half

    set bottom [expr {$ring_bottom + 0.6}]
    set left   [expr {$ring_left + 0.6}]
    set right  [expr {$ring_right - 0.6}]
    set outp_y [middle $::outp_strap]
    set outn_y [middle $::outn_strap]
    lassign $::vbn_track vbn0 vbn1
    lassign $::en_track  en0  en1
    lassign $::vdd_strap vdd0 vdd1
    lassign $::vss_bus   vss0 vss1

    foreach x [list -$gate_pin_x $gate_pin_x] {
        rect metal3 [expr {$x - $pin_half}] $ring_bottom [expr {$x + $pin_half}] [lindex $::gate_lo 1]
    }
    set gate0 [expr {$gate_pin_x - $pin_half}]
    set gate1 [expr {$gate_pin_x + $pin_half}]

    pin dp    1  metal3 -$gate1    $ring_bottom                   -$gate0     $bottom
    pin dn    2  metal3 $gate0     $ring_bottom                   $gate1      $bottom
    pin outp  3  metal3 $ring_left [expr {$outp_y - $pin_half}]   $left       [expr {$outp_y + $pin_half}]
    pin outn  4  metal3 $ring_left [expr {$outn_y - $pin_half}]   $left       [expr {$outn_y + $pin_half}]
    pin vbn   5  metal3 $ring_left $vbn0                          $left       $vbn1
    pin en    6  metal3 $right     $en0                           $ring_right $en1
    pin vdd   7  metal4 $right     $vdd0                          $ring_right $vdd1
    pin vss   8  metal4 $ring_left $vss0                          $left       $vss1
}

# --------------------------------------------------------------------------
# Buffer
# --------------------------------------------------------------------------

proc draw_buffer {} {
    global out_dir top follower sink coverage

    # Magic's load reads a cell left by an earlier run and would draw over it
    file mkdir $out_dir
    cd $out_dir
    file delete -force $top.mag $top.gds
    load $top -silent
    catch {cellname delete "(UNNAMED)"}

    set strips [list diffcov $coverage viasrc 0 viadrn 0]
    set follower_unit  [device sg13_lv_nmos follower $follower(fingers) \
                            $follower(w) $follower(l) {*}$strips]
    set follower_dummy [device sg13_lv_nmos follower_dummy 1 $follower(w) $follower(l) {*}$strips]
    set sink_device    [device sg13_lv_nmos sink $sink(fingers) $sink(w) $sink(l) {*}$strips]
    set sink_dummy     [device sg13_lv_nmos sink_dummy 1 $sink(w) $sink(l) {*}$strips]
    set switch_cell    [device sg13_lv_pmos supply_switch 12 10 0.13]
    set inverter_p     [device sg13_lv_pmos inverter_p 1 1 0.13]
    set inverter_n     [device sg13_lv_nmos inverter_n 1 0.5 0.13]
    set clamp          [device sg13_lv_nmos clamp 1 1 0.13]
    set capacitor_cell [capacitor decoupling 30 30]

    follower_row $follower_unit $follower_dummy
    sink_row $sink_device $sink_dummy
    dummies
    routes
    buses
    supply_switch $switch_cell
    well
    enable $inverter_p $inverter_n $clamp
    decoupling $capacitor_cell
    guard_ring
    pins

    # checks
    select top cell
    set count [llength [instance list children]]
    if {$count != 18} {
        error "expected 8 follower units, the sink row, 4 dummies, M11 to M14 and C1, found $count"
    }
    if {[port last] != 8} {
        error "expected 8 ports, found [port last]"
    }

    # generated cells are written too
    writeall force
    gds write $top
    foreach file [list $top.mag $top.gds] {
        if {![file exists $file] || [file size $file] == 0} {
            error "$file was not written"
        }
    }
}

if {[catch draw_buffer message]} {
    puts stderr "lna_buffer.tcl: $message"
    exit 1
}
quit -noprompt
