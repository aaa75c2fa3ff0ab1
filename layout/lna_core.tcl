# ==========================================================================
# lna_core.tcl  input pair, cascodes, steering and replica, in Magic
# ==========================================================================

# --------------------------------------------------------------------------
# Geometry (um)
# --------------------------------------------------------------------------

set out_dir       build/layout
set top           lna_core

# devices
set finger_w      5
set finger_l      0.13
set pitch         2.4
set first_unit    4.2
set cascode_y     9.4

# outline of a generated unit with its gate ring
set unit_half_w   1.0
set ring_half_h   2.8
set strip_end     2.47
set outer_strip   0.51
set replica_strip 0.255

# gate tracks below the input row, Metal3
set gate_hi       {-4.0 -3.6}
set gate_lo       {-4.8 -4.4}
set gate_end      50.4
set gate_pin_x    14.0

# Source and drain straps over each row, Metal4. Metal2 to Metal5 carry
# 2 mA/um (IHP SG13G2 Process Specification Rev. 1.2, Section 2.15, rated
# at 105 C, above the hot corner), so the 3.8 mA of a half needs 1.9 um.
# Straps are drawn 2.2 um wide and feeders 2.4 um, and every change of
# layer that carries a whole half has at least 12 vias of 0.4 mA.
set strap_hi      {0.25 2.45}
set strap_lo      {-2.45 -0.25}
set strap_end     50.3
set feeder_x      26.0
set feeder_half   1.2

# channel between the rows, Metal3. x1p takes the lower track on the left
# and x1n the lower one on the right, and rg and rd run the full width, so
# that each track sees its mirror image's neighbours.
set x1_lo_track   {3.3 3.7}
set rg_track      {4.1 4.4}
set rd_track      {4.8 5.1}
set x1_hi_track   {5.5 5.9}
set x1_end        50.6

# In low gain each steering cascode takes about 2.85 mA from its x1 track,
# more than a Metal3 track carries, so Metal4 buses over the channel carry
# it to the risers. The buses swap at the centre like the straps.
set x1_lo_bus     {2.69 4.49}
set x1_hi_bus     {4.91 6.71}

# above the cascode row, Metal3
set vcas_track    {12.8 13.2}
set steer_track   {13.45 13.85}

# Steering cascodes, MG1 left of the replica and MG2 right, above the
# cascode row. Sources (x1) are the even strips counted from the centre,
# drains (vdd) the odd ones. The straps and risers follow the rule above,
# and each strip tie has two pairs of vias, because an inner strip carries
# two fingers' share (0.41 mA).
set mg_finger_w   20
set mg_fingers    14
set mg_x          4.26
set mg_y          24.8
set mg_half_h     10.3
set mg_pitch      0.51
set mg_strips     7
set mg_source     {18.7 20.9}
set mg_source_end 3.4
set mg_drain      {28.7 30.9}
set mg_drain_end  8.32
set riser_x       5.6

# vdd stub from the drain strap to the top edge, for both halves (5.7 mA)
set vdd_half      1.7

# guard ring, which is the cell outline
set ring_w        0.46
set ring_left     -54.46
set ring_right    54.46
set ring_bottom   -5.86
set ring_top      36.46

# Substrate strip between the cascode row and the steering cascodes, drawn
# like a side of the guard ring and joined to it at both ends. The steering
# cascodes' 20 um fingers run from 14.8 to 34.8 um, so their lower ends lie
# 20.2 um from the ring below the rows and 21.2 um from the ring above, and
# N+ may lie no more than 20 um from a substrate tie (LU.b). Its lower
# edge is given; it is as wide as the ring.
set substrate_y   12.9

# --------------------------------------------------------------------------
# Row pattern
# --------------------------------------------------------------------------
# Two-finger units are listed outward from the replica. A is M1 in the input
# row and M3 in the cascode row, B is M2 and M4. The right side is the left
# side mirrored with A and B exchanged, so A, B and the replica share one
# centroid and the wiring of A is the mirror image of the wiring of B.

set outward(left)  {A B B A A B B A A B B A A B B A A B B A}
set outward(right) {B A A B B A A B B A A B B A A B B A A B}

# The gate ring runs beside the outer strips, so the input row takes its
# sources there and its drain in the middle. The ring then adds to the gate
# to source capacitance and not to the Miller capacitance.

# Each strap next to the channel carries the half of the x1 bus beside it
# (sp under x1p on the left, dn over x1n), because a strap of the other half
# there turns the common mode of x1 into a differential signal.

#   row      centre      gate tie  A on the left takes  strap on
set rows {
    input    0           down      hi                   outer
    cascode  $cascode_y  up        hi                   middle
}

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

proc shift {range dy} {
    return [list [expr {[lindex $range 0] + $dy}] [expr {[lindex $range 1] + $dy}]]
}

proc track {layer x0 x1 range} {
    rect $layer $x0 [lindex $range 0] $x1 [lindex $range 1]
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# one generated cell of each size, placed by getcell
proc device {name fingers width} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w $width l $::finger_l \
        nf $fingers conn_gates 1 gate_ring 1 viagate 0 guard 0
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "the device generator gave no cell for $name"
    }
    delete
    return $def
}

proc unit {def name x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
}

proc unit_x {side index} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    return [expr {$sign * ($::first_unit + $index * $::pitch)}]
}

# --------------------------------------------------------------------------
# Ties
# --------------------------------------------------------------------------

# gate ring to a Metal3 track, below the row or above it
proc gate_tie {x row_y direction track {half_h ""}} {
    if {$half_h eq ""} {
        set half_h $::ring_half_h
    }
    set sign      [expr {$direction eq "down" ? -1 : 1}]
    set ring_edge [expr {$row_y + $sign * ($half_h - 0.1)}]
    set pad_end   [expr {$row_y + $sign * ($half_h + 0.4)}]
    set via_y     [expr {$row_y + $sign * ($half_h + 0.25)}]
    set track_y   [middle $track]

    rect metal1 [expr {$x - 0.2}] [min $ring_edge $pad_end] \
                [expr {$x + 0.2}] [max $ring_edge $pad_end]
    small_via via1 $x $via_y
    rect metal2 [expr {$x - 0.15}] [min [expr {$track_y - 0.15}] $via_y] \
                [expr {$x + 0.15}] [max [expr {$track_y + 0.15}] $via_y]
    small_via via2 $x $track_y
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

# Metal2 from a strip of the input row up to y, or down to y from a strip
# of the cascode row
proc column_strip {x row y} {
    if {$row eq "input"} {
        set y0 [expr {$::strip_end - 0.07}]
        set y1 [expr {$y + 0.15}]
    } else {
        set y0 [expr {$y - 0.15}]
        set y1 [expr {$::cascode_y - $::strip_end + 0.07}]
    }
    rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

proc row {unit name row_y gate_direction left_a strips} {
    global outward

    foreach side {left right} {
        set index 0
        foreach type $outward($side) {
            set x [unit_x $side $index]
            unit $unit ${name}_${type}_${side}_$index $x $row_y

            # A on the left is mirrored by B on the right
            set first [expr {($type eq "A") == ($side eq "left")}]
            set strap [expr {($left_a eq "lo") == $first ? $::strap_lo : $::strap_hi}]
            if {$strips eq "outer"} {
                strap_tie [expr {$x - $::outer_strip}] [shift $strap $row_y]
                strap_tie [expr {$x + $::outer_strip}] [shift $strap $row_y]
            } else {
                strap_tie $x [shift $strap $row_y]
            }

            if {$gate_direction eq "down"} {
                set track [expr {$first ? $::gate_lo : $::gate_hi}]
            } else {
                set track $::vcas_track
            }
            gate_tie $x $row_y $gate_direction $track
            incr index
        }
        unit $unit ${name}_dummy_$side [unit_x $side $index] $row_y
    }
}

# middle strips of the input row and outer strips of the cascode row, and
# each track to its bus halfway to the next unit inward
proc x1_columns {} {
    global outward outer_strip pitch x1_end

    foreach side {left right} {
        set sign   [expr {$side eq "left" ? -1 : 1}]
        set inward [expr {-$sign * $pitch / 2.0}]
        set index 0
        foreach type $outward($side) {
            set x [unit_x $side $index]
            set first [expr {($type eq "A") == ($side eq "left")}]
            set y [middle [expr {$first ? $::x1_lo_track : $::x1_hi_track}]]
            foreach {strip row} [list $x input [expr {$x - $outer_strip}] cascode \
                                      [expr {$x + $outer_strip}] cascode] {
                column_strip $strip $row $y
                small_via via2 $strip $y
            }
            small_via via3 [expr {$x + $inward}] $y
            incr index
        }

        # tracks end at the innermost via3, clear of the replica's stubs
        set inner [expr {$sign * ($::first_unit - $pitch / 2.0 - 0.15)}]
        set outer [expr {$sign * $x1_end}]
        track metal3 [min $inner $outer] [max $inner $outer] $::x1_lo_track
        track metal3 [min $inner $outer] [max $inner $outer] $::x1_hi_track
    }

    # x1p rides the jumper, as sp and dp do below and above it
    twist metal4 metal5 via4 $::x1_lo_bus $::x1_hi_bus $x1_end 1.1 0.4 1.2 lo
}

# dummies at the row ends, every terminal on the guard ring
proc dummies {} {
    foreach side {left right} {
        set x [unit_x $side [llength $::outward($side)]]
        set ring_inner [expr {($side eq "left" ? -1 : 1) * ($::ring_right - $::ring_w)}]
        foreach row_y [list 0 $::cascode_y] {
            rect metal1 [expr {$x - $::unit_half_w}] [expr {$row_y - $::ring_half_h}] \
                        [expr {$x + $::unit_half_w}] [expr {$row_y + $::ring_half_h}]
            rect metal1 [min $x $ring_inner] [expr {$row_y - 0.5}] \
                        [max $x $ring_inner] [expr {$row_y + 0.5}]
        }
    }
}

# --------------------------------------------------------------------------
# Replica column
# --------------------------------------------------------------------------

proc replica_column {replica} {
    global replica_strip strip_end cascode_y ring_left ring_bottom ring_w

    unit $replica replica_input 0 0
    unit $replica replica_cascode 0 $cascode_y

    # r1, input drain to cascode source
    rect metal2 [expr {-$replica_strip - 0.1}] [expr {$strip_end - 0.07}] \
                [expr {-$replica_strip + 0.1}] [expr {$cascode_y - $strip_end + 0.07}]

    # rg from the input gate ring, at its upper right corner
    set y [middle $::rg_track]
    rect metal1 0.55 2.64 0.85 3.0
    small_via via1 0.7 2.85
    rect metal2 0.55 2.7 0.85 [expr {$y + 0.15}]
    small_via via2 0.7 $y
    track metal3 $ring_left $::x1_end $::rg_track

    # rd from the cascode drain
    set y [middle $::rd_track]
    rect metal2 [expr {$replica_strip - 0.1}] [expr {$y - 0.15}] \
                [expr {$replica_strip + 0.1}] [expr {$cascode_y - $strip_end + 0.07}]
    small_via via2 $replica_strip $y
    track metal3 $ring_left $::x1_end $::rd_track

    # cascode gate on vcas
    gate_tie 0 $cascode_y up $::vcas_track

    # input source to the guard ring
    set y [expr {$ring_bottom + $ring_w / 2.0}]
    rect metal2 [expr {$replica_strip - 0.1}] [expr {$y - 0.15}] \
                [expr {$replica_strip + 0.1}] [expr {-$strip_end + 0.07}]
    small_via via1 $replica_strip $y
}

# --------------------------------------------------------------------------
# Steering cascodes
# --------------------------------------------------------------------------

# MG1 on x1p and MG2 on x1n, each drawn as the mirror image of the other.
# Each source strap rises on Metal5 from its bus, 1.5 um clear of the drain
# twist's jumper. The jumper is dp on both sides, so a riser beside it
# would couple to dp alone.
proc steering {device} {
    global mg_x mg_y mg_pitch mg_strips mg_source mg_drain riser_x feeder_half

    set bus $::x1_lo_bus
    foreach name {MG1 MG2} sign {-1 1} {
        set centre [expr {$sign * $mg_x}]
        unit $device $name $centre $mg_y

        for {set strip -$mg_strips} {$strip <= $mg_strips} {incr strip} {
            set strap [expr {$strip % 2 == 0 ? $mg_source : $mg_drain}]
            strap_tie [expr {$centre + $strip * $mg_pitch}] $strap 2
        }
        track metal4 [expr {$centre - $::mg_source_end}] \
                     [expr {$centre + $::mg_source_end}] $mg_source

        set x0 [expr {$sign * $riser_x - $feeder_half}]
        set x1 [expr {$sign * $riser_x + $feeder_half}]
        rect metal5 $x0 [lindex $bus 0] $x1 [lindex $mg_source 1]
        foreach strap [list $bus $mg_source] {
            via via4 [expr {$x0 + 0.1}] [expr {[lindex $strap 0] + 0.1}] \
                     [expr {$x1 - 0.1}] [expr {[lindex $strap 1] - 0.1}]
        }

        gate_tie $centre $mg_y down $::steer_track $::mg_half_h
    }

    # one drain strap for both, and its stub to the vdd pin
    track metal4 -$::mg_drain_end $::mg_drain_end $mg_drain
    rect metal4 -$::vdd_half [lindex $mg_drain 0] $::vdd_half $::ring_top

    # full width, so that both drain feeders cross it
    track metal3 $::ring_left $::x1_end $::steer_track
}

# --------------------------------------------------------------------------
# Pairs of routes
# --------------------------------------------------------------------------

# Two routes that swap tracks at x = 0. One stays on its layer through a
# vertical step, and the other, by default the one high on the left,
# crosses it on the jumper layer.
proc twist {layer jumper cut lo hi end step gap via_w {jumps hi}} {
    lassign $lo lo0 lo1
    lassign $hi hi0 hi1
    set gap_end [expr {$step + $gap}]
    set via_in  [expr {$gap_end + 0.1}]
    set via_out [expr {$via_in + $via_w}]
    set reach   [expr {$via_out + 0.1}]
    if {$jumps eq "hi"} {
        lassign [list $lo $hi] stay_left jump_left
    } else {
        lassign [list $hi $lo] stay_left jump_left
    }
    set stay_right $jump_left
    set jump_right $stay_left

    track $layer -$end $step $stay_left
    rect  $layer -$step $lo0 $step $hi1
    track $layer -$step $end $stay_right

    track $layer -$end -$gap_end $jump_left
    track $layer $gap_end $end $jump_right
    rect  $jumper -$reach $lo0 $reach $hi1
    via   $cut -$via_out [expr {[lindex $jump_left 0] + 0.1}] \
               -$via_in  [expr {[lindex $jump_left 1] - 0.1}]
    via   $cut $via_in   [expr {[lindex $jump_right 0] + 0.1}] \
               $via_out  [expr {[lindex $jump_right 1] - 0.1}]
}

proc pairs {} {
    global strap_lo strap_hi strap_end cascode_y

    # gp and gn
    twist metal3 metal4 via3 $::gate_lo $::gate_hi $::gate_end 0.2 0.4 0.2

    # sp and sn
    twist metal4 metal5 via4 $strap_lo $strap_hi $strap_end 1.1 0.4 1.2

    # dn and dp
    twist metal4 metal5 via4 [shift $strap_lo $cascode_y] [shift $strap_hi $cascode_y] \
        $strap_end 1.1 0.4 1.2
}

# feeders from the straps to the cell edges, and stubs to the gate pins
proc feeders {} {
    global feeder_x feeder_half strap_lo strap_hi cascode_y ring_bottom ring_top

    set drain_strap [shift $strap_hi $cascode_y]
    foreach sign {-1 1} {
        set x0 [expr {$sign * $feeder_x - $feeder_half}]
        set x1 [expr {$sign * $feeder_x + $feeder_half}]

        # sp and sn are on the input row's upper strap, past the lower one
        rect metal5 $x0 $ring_bottom $x1 [lindex $strap_hi 1]
        via  via4 [expr {$x0 + 0.1}] [expr {[lindex $strap_hi 0] + 0.1}] \
                  [expr {$x1 - 0.1}] [expr {[lindex $strap_hi 1] - 0.1}]
        rect metal5 $x0 [lindex $drain_strap 0] $x1 $ring_top
        via  via4 [expr {$x0 + 0.1}] [expr {[lindex $drain_strap 0] + 0.1}] \
                  [expr {$x1 - 0.1}] [expr {[lindex $drain_strap 1] - 0.1}]

        set x [expr {$sign * $::gate_pin_x}]
        rect metal3 [expr {$x - 0.3}] $ring_bottom [expr {$x + 0.3}] [lindex $::gate_lo 1]
    }
}

# --------------------------------------------------------------------------
# Guard ring and pins
# --------------------------------------------------------------------------

# one substrate tie of the guard ring's width: P+ diffusion, Metal1 over
# it, and contacts inset to their 0.16 um across the width
proc tie_strip {x0 y0 x1 y1} {
    set inset [expr {($::ring_w - 0.16) / 2.0}]
    rect psd    $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect psc    [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

proc guard_ring {} {
    global ring_w ring_left ring_right ring_bottom ring_top

    set left_in   [expr {$ring_left + $ring_w}]
    set right_in  [expr {$ring_right - $ring_w}]
    set bottom_in [expr {$ring_bottom + $ring_w}]
    set top_in    [expr {$ring_top - $ring_w}]
    tie_strip $ring_left $ring_bottom $ring_right $bottom_in
    tie_strip $ring_left $top_in      $ring_right $ring_top
    tie_strip $ring_left $ring_bottom $left_in    $ring_top
    tie_strip $right_in  $ring_bottom $ring_right $ring_top
}

# under the vcas and steer tracks, clear of the gate ties' Metal1 pads
proc substrate_strip {} {
    tie_strip $::ring_left $::substrate_y \
              $::ring_right [expr {$::substrate_y + $::ring_w}]
}

# in the schematic's order, each on its route at the cell edge
proc pins {} {
    global ring_left ring_bottom ring_top ring_w feeder_x feeder_half gate_pin_x
    global vdd_half

    set bottom [expr {$ring_bottom + 0.6}]
    set top    [expr {$ring_top - 0.6}]
    set left   [expr {$ring_left + 0.6}]
    set gate0  [expr {$gate_pin_x - 0.3}]
    set gate1  [expr {$gate_pin_x + 0.3}]
    set feed0  [expr {$feeder_x - $feeder_half}]
    set feed1  [expr {$feeder_x + $feeder_half}]
    lassign $::vcas_track  vcas0  vcas1
    lassign $::steer_track steer0 steer1
    lassign $::rg_track    rg0    rg1
    lassign $::rd_track    rd0    rd1

    pin gp    1  metal3 -$gate1     $ring_bottom -$gate0  $bottom
    pin gn    2  metal3 $gate0      $ring_bottom $gate1   $bottom
    pin sp    3  metal5 -$feed1     $ring_bottom -$feed0  $bottom
    pin sn    4  metal5 $feed0      $ring_bottom $feed1   $bottom
    pin dp    5  metal5 -$feed1     $top         -$feed0  $ring_top
    pin dn    6  metal5 $feed0      $top         $feed1   $ring_top
    pin vcas  7  metal3 $ring_left  $vcas0       $left    $vcas1
    pin steer 8  metal3 $ring_left  $steer0      $left    $steer1
    pin rg    9  metal3 $ring_left  $rg0         $left    $rg1
    pin rd    10 metal3 $ring_left  $rd0         $left    $rd1
    pin vdd   11 metal4 -$vdd_half  $top         $vdd_half $ring_top
    pin vss   12 metal1 $ring_left  -0.3         [expr {$ring_left + $ring_w}] 0.3
}

# --------------------------------------------------------------------------
# Core
# --------------------------------------------------------------------------

proc draw_core {} {
    global out_dir top rows cascode_y

    # Magic's load reads a cell left by an earlier run and would draw over it
    file mkdir $out_dir
    cd $out_dir
    file delete -force $top.mag $top.gds
    load $top -silent
    catch {cellname delete "(UNNAMED)"}

    set unit     [device unit 2 $::finger_w]
    set replica  [device replica 1 $::finger_w]
    set steering [device steering $::mg_fingers $::mg_finger_w]

    foreach {name centre gate_direction left_a strips} [subst $rows] {
        row $unit $name $centre $gate_direction $left_a $strips
    }
    replica_column $replica
    x1_columns
    steering $steering
    dummies
    pairs
    track metal3 $::ring_left $::x1_end $::vcas_track
    feeders
    guard_ring
    substrate_strip
    pins

    # checks
    select top cell
    set count [llength [instance list children]]
    if {$count != 88} {
        error "expected 84 units, 2 replica and 2 steering devices, found $count"
    }
    if {[port last] != 12} {
        error "expected 12 ports, found [port last]"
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

if {[catch draw_core message]} {
    puts stderr "lna_core.tcl: $message"
    exit 1
}
quit -noprompt
