# ==========================================================================
# lna_bias.tcl  bench-current mirror, trims, enable, power mode and steer driver
# ==========================================================================

# --------------------------------------------------------------------------
# Geometry (um)
# --------------------------------------------------------------------------

set out_dir        build/layout
set top            lna_bias

# guard ring, which is the cell outline, with its lower left corner at 0 0
set ring_w         0.46
set ring_right     278.06
set ring_top       84.4

# Mirror row, MB0 to MB5 in unit fingers of 2 um, centred on MB2
set mirror_x       46.0
set mirror_y       2.9
set mirror_pitch   3.2
set dummy_pitch    3.6

# lower edges of the NMOS row and the PMOS row, and the stack lines below
# them where each route down changes from Metal2 to Metal4
set lower_edge     11.5
set upper_edge     55.6
set lower_stack    11.0
set upper_stack    53.5
set stagger        0.9

# Substrate strip above the NMOS row, and well taps above and below the
# PMOS row. The 24 um mirror fingers need both well taps, because no P+
# may lie more than 20 um from one (LU.a).
set substrate_y    {38.2 38.66}
set substrate_end  64.0
set tap_y          {81.0 81.46}
set lower_tap_y    {54.56 55.02}
set tap_x          {2.5 119.0}
set well           {1.99 54.02 119.5 82.0}

# Tracks, Metal3, listed upward from the first. Every branch here carries
# at most 0.12 mA at any corner, the hot ones included (code 3 at ff_cold),
# so 0.3 um tracks (0.6 mA at 2 mA/um, IHP SG13G2 Process Specification
# Rev. 1.2, Section 2.15, rated at 105 C) and one via (0.4 mA) at each
# change of layer are enough. Metal1 (1 mA/um in the kit's technology LEF)
# carries the gate rings and the guard ring, which takes the mirror row's
# sources, about 0.33 mA. vss gathers the sink diode and the clamps
# (0.5 um) and vdd feeds both PMOS mirror pairs, about 0.5 mA (1 um). MV1
# and the steer driver carry more only while they charge Cv and Cs, for a
# few ns after an edge of en or low_gain.
set track_space    0.3
set channel(lower)  {4.5  ibias t8 t5 t2 t1 t6 tsum vss}
set channel(middle) {39.2 low_gain low_power trim0 trim1 en enb lpb lp_on lpn lq rd rs rg pg pk vbn vcas stn sx steer vdd}
set channel(upper)  {82.3 vdd}
array set track_w {
    lower,vss      0.5
    upper,vdd      1.0
}

# vdd from the middle channel to the upper one, between pairs and MP2
set vdd_link_x     74.4
set vdd_pin_x      {74.1 74.7}
set vss_pin_y      {20.0 20.6}

# decoupling capacitors, each by the centre of its MIM, and the gaps
# beside them where the top plates are tapped
#   name  size  x      y
set capacitors {
    Cb    30    140.1  17.56
    Cr    30    140.1  50.76
    Cv    50    185.3  27.56
    Cs    60    245.5  32.56
}
set plate_surround 0.6

#   net    x       tap y   capacitor
set taps {
    vbn    122.5   17.56   Cb
    rg     121.5   50.76   Cr
    vcas   157.7   27.56   Cv
    steer  213.3   32.56   Cs
}

# bottom plates on Metal5 down to the guard ring, one for each column
set plates {
    {124.5 155.7 66.36}
    {159.7 210.9 53.16}
    {214.9 276.1 63.16}
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

#   type      kind  w    l     fingers
set types {
    unit      nmos  2    2     1
    trim      nmos  8    0.13  1
    enable    nmos  16   0.13  1
    switch    nmos  2    0.13  1
    wide      nmos  4    0.13  1
    small_n   nmos  1    0.13  1
    half_n    nmos  0.5  0.13  1
    sink      nmos  25   0.3   4
    replica_p pmos  10   2     20
    mirror_p  pmos  24   2     8
    small_p   pmos  1    0.13  1
    nor_p     pmos  2    0.13  1
    gate_p    pmos  4    0.13  1
    switch_p  pmos  10   0.13  1
    vcas_p    pmos  10   0.13  2
    driver_p  pmos  4    0.13  2
}

# The mirror row, listed outward from MB2 on each side, with a dummy at
# each end. Each unit takes its source on the left strip and its drain on
# the right one.
set mirror_half {MB3 MB0 MB4 MB1 MB0 MB5 MB1 MB0 MB4 MB1 MB0 MB5}
array set mirror_drain {MB0 ibias MB1 t6 MB2 t1 MB3 t2 MB4 t8 MB5 t5}

# Each strip, left to right, goes up to the channel above its row (rise),
# down to the one below (drop, or drop2 one step lower so that the pads of
# neighbouring strips do not face each other), or up with a via onto the
# gate ring (diode). A gate is tied beside its ring on one side (-1 left,
# 1 right), clear of the strips that leave the same way.

#   device  type      x      strips                                          gate
set lower_row {
    MS1     trim      5.0    {{t6 drop} {tsum drop2}}                        {vdd 1}
    MS2     trim      8.0    {{t1 drop} {tsum drop2}}                        {trim0 1}
    MS3     trim      11.0   {{t2 drop} {tsum drop2}}                        {trim1 1}
    MS4     enable    14.0   {{tsum drop} {pg rise}}                         {en -1}
    MS5     enable    17.0   {{t8 drop} {pk rise}}                           {en -1}
    MK0     sink      21.5   {{vss drop} {vbn diode} {vss drop} {vbn diode} {vss drop}} {}
    MT1     switch    26.0   {{rd rise} {rg rise}}                           {en 1}
    MD1     small_n   29.0   {{vss drop} {rg rise}}                          {enb -1}
    MD2     small_n   32.0   {{vss drop} {rd rise}}                          {enb -1}
    MV2     small_n   35.0   {{vss drop} {vcas rise}}                        {enb -1}
    MI2     half_n    38.0   {{vss drop} {enb rise}}                         {en -1}
    MN3     small_n   41.0   {{stn rise} {sx rise}}                          {en 1}
    MN4     small_n   44.0   {{vss drop} {sx rise}}                          {low_gain -1}
    MN6     wide      47.0   {{vss drop} {steer rise}}                       {stn -1}
    MS6     trim      50.0   {{t5 drop} {t8 drop2}}                          {lpn 1}
    ML2     half_n    53.0   {{vss drop} {lpb rise}}                         {low_power -1}
    ML5     half_n    56.0   {{vss drop} {lp_on rise}}                       {lpb -1}
    ML6     half_n    59.0   {{vss drop} {lp_on rise}}                       {enb -1}
    ML8     half_n    62.0   {{vss drop} {lpn rise}}                         {lp_on -1}
}

# MP0, MP1 and MP6 share one device of 20 fingers, whose drains pair the
# fingers: five pairs are the diode (pg), two the output kept in low power
# (rd) and three the output cut there (rs). The order puts the three
# centroids within 0.3 pair of the middle. MP3 and MP4 share one device of
# 8 fingers: the drains of the first pair of fingers and of the last are
# the diode, the two middle pairs are the output, so both share one
# centroid.
set upper_row {
    MP016   replica_p 27.3   {{vdd rise} {rs drop} {vdd rise} {pg diode} {vdd rise} {rd drop} {vdd rise} {pg diode} {vdd rise} {pg diode} {vdd rise} {rs drop} {vdd rise} {pg diode} {vdd rise} {rd drop} {vdd rise} {pg diode} {vdd rise} {rs drop} {vdd rise}} {}
    MP34    mirror_p  63.8   {{vdd rise} {pk diode} {vdd rise} {vbn drop} {vdd rise} {vbn drop} {vdd rise} {pk diode} {vdd rise}} {}
    MP2     small_p   76.3   {{vdd rise} {pg drop}}                          {en -1}
    MP5     small_p   79.3   {{vdd rise} {pk drop}}                          {en -1}
    MI1     small_p   82.3   {{vdd rise} {enb drop}}                         {en -1}
    MT2     gate_p    85.3   {{rd drop} {rg drop2}}                          {enb 1}
    MV1     vcas_p    89.3   {{vdd rise} {vcas drop} {vdd rise}}             {enb -1}
    MN1     small_p   93.3   {{vdd rise} {stn drop}}                         {en -1}
    MN2     small_p   96.3   {{vdd rise} {stn drop}}                         {low_gain -1}
    MN5     driver_p  100.3  {{vdd rise} {steer drop} {vdd rise}}            {stn -1}
    MP7     switch_p  104.3  {{rs drop} {rd drop2}}                          {lp_on 1}
    ML1     small_p   107.3  {{vdd rise} {lpb drop}}                         {low_power -1}
    ML3     nor_p     110.3  {{vdd rise} {lq drop}}                          {lpb -1}
    ML4     nor_p     113.3  {{lq drop} {lp_on drop2}}                       {enb 1}
    ML7     small_p   116.3  {{vdd rise} {lpn drop}}                         {lp_on -1}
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

proc vertical {layer x y0 y1} {
    rect $layer [expr {$x - 0.1}] [min $y0 $y1] [expr {$x + 0.1}] [max $y0 $y1]
}

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

# one generated cell of each type, and the outline that the routes use
proc generate {type kind width length fingers} {
    global cell geometry

    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $type w $width l $length \
        nf $fingers conn_gates 1 gate_ring 1 viagate 0 guard 0
    set def [instance list celldef $type]
    if {$def eq ""} {
        error "the device generator gave no cell for $type"
    }
    delete
    set cell($type) $def

    # strip pitch, strip ends, and the outer edges of the ring and poly
    set pitch [expr {$length + 0.38}]
    set geometry($type) [dict create fingers $fingers pitch $pitch \
        strip [expr {$width / 2.0 - 0.1}] \
        ring_x [expr {$fingers * $pitch / 2.0 + 0.49}] \
        ring_y [expr {$width / 2.0 + 0.3}] \
        poly_y [expr {$width / 2.0 + 0.37}]]
}

proc place {name type x y} {
    global cell placed

    box values 0 0 0 0
    getcell $cell($type) child 0 0 parent [um $x] [um $y]
    identify $name
    set placed($name) [list $type $x $y]
}

proc part {name key} {
    global placed geometry
    lassign $placed($name) type x y
    return [dict get $geometry($type) $key]
}

proc centre {name} {
    return [lrange $::placed($name) 1 2]
}

proc strip_x {name index} {
    lassign [centre $name] x
    return [expr {$x + ($index - [part $name fingers] / 2.0) * [part $name pitch]}]
}

# the end of a strip's Metal2 above (1) or below (-1) the device centre
proc strip_end {name face} {
    lassign [centre $name] x y
    return [expr {$y + $face * [part $name strip]}]
}

# --------------------------------------------------------------------------
# Routes
# --------------------------------------------------------------------------

proc track {channel net} {
    return $::tracks($channel,$net)
}

proc reach {channel net x} {
    lappend ::reaches($channel,$net) $x
}

# Metal2 up to the track, via2 on it
proc rise {net channel x y} {
    set track_y [middle [track $channel $net]]
    vertical metal2 $x $y [expr {$track_y + 0.15}]
    small_via via2 $x $track_y
    reach $channel $net $x
}

# Metal2 down to the stack, via2 and via3 on a Metal3 pad, then Metal4
# down to the track and via3 on it
proc drop {net channel x y stack} {
    set track_y [middle [track $channel $net]]
    set lower   [expr {$stack - 0.45}]
    vertical metal2 $x $y [expr {$stack - 0.15}]
    small_via via2 $x $stack
    rect metal3 [expr {$x - 0.15}] [expr {$lower - 0.15}] \
                [expr {$x + 0.15}] [expr {$stack + 0.15}]
    small_via via3 $x $lower
    vertical metal4 $x $lower [expr {$track_y - 0.15}]
    small_via via3 $x $track_y
    reach $channel $net $x
}

# a via1 onto the gate ring, above (1) or below (-1), where a strip leaves
# through it
proc diode {name index face} {
    lassign [centre $name] x0 y0
    set x      [strip_x $name $index]
    set ring_y [part $name ring_y]
    set edge   [expr {$y0 + $face * ($ring_y - 0.1)}]
    set end    [expr {$y0 + $face * ($ring_y + 0.4)}]
    rect metal1 [expr {$x - 0.2}] [min $edge $end] [expr {$x + 0.2}] [max $edge $end]
    small_via via1 $x [expr {$y0 + $face * ($ring_y + 0.25)}]
}

# gate ring to a via1 beside the ring on one side, above or below;
# returns the via's place
proc gate_pad {name side face} {
    lassign [centre $name] x0 y0
    set ring_x [part $name ring_x]
    set ring_y [part $name ring_y]
    set x      [expr {$x0 + $side * ($ring_x + 0.35)}]
    set inner  [expr {$x0 + $side * ($ring_x - 0.2)}]
    set outer  [expr {$x + $side * 0.2}]
    set edge   [expr {$y0 + $face * ($ring_y - 0.1)}]
    set end    [expr {$y0 + $face * ($ring_y + 0.4)}]
    set y      [expr {$y0 + $face * ($ring_y + 0.25)}]
    rect metal1 [min $inner $outer] [min $edge $end] [max $inner $outer] [max $edge $end]
    small_via via1 $x $y
    return [list $x $y]
}

# --------------------------------------------------------------------------
# Mirror row
# --------------------------------------------------------------------------

# every terminal of a dummy on the guard ring
proc dummy {name} {
    lassign [centre $name] x y
    set ring_x [part $name ring_x]
    set ring_y [part $name ring_y]
    rect metal1 [expr {$x - $ring_x}] [expr {$y - $ring_y}] \
                [expr {$x + $ring_x}] [expr {$y + $ring_y}]
    rect metal1 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y
}

proc mirror_unit {name device x} {
    global mirror_y mirror_drain ring_w

    place $name unit $x $mirror_y

    # source to the guard ring
    set source [strip_x $name 0]
    vertical metal2 $source [strip_end $name -1] [expr {$ring_w / 2.0 - 0.15}]
    small_via via1 $source [expr {$ring_w / 2.0}]

    # drain to its track, and the diode of MB0 onto the shared gate ring
    set drain [strip_x $name 1]
    rise $mirror_drain($device) lower $drain [strip_end $name 1]
    if {$device eq "MB0"} {
        diode $name 1 1
    }
}

# The units abut, so their gate rings overlap in one Metal1 ring. The
# dummies stand a little apart, so that their rings stay on vss.
proc mirror_row {} {
    global mirror_x mirror_y mirror_pitch dummy_pitch mirror_half

    mirror_unit MB2 MB2 $mirror_x
    foreach side {-1 1} name {left right} {
        set index 1
        foreach device $mirror_half {
            set x [expr {$mirror_x + $side * $index * $mirror_pitch}]
            mirror_unit ${device}_${name}_$index $device $x
            incr index
        }
        set x [expr {$mirror_x + $side * (($index - 1) * $mirror_pitch + $dummy_pitch)}]
        place MB_dummy_$name unit $x $mirror_y
        dummy MB_dummy_$name
    }
}

# --------------------------------------------------------------------------
# NMOS and PMOS rows
# --------------------------------------------------------------------------

# rises leave a row upward and drops downward, to the channels given
proc device_row {rows edge stack above below} {
    global geometry stagger tap_y

    foreach {name type x strips gate} $rows {
        set y [expr {$edge + [dict get $geometry($type) poly_y]}]
        place $name $type $x $y

        set index 0
        foreach exit $strips {
            lassign $exit net how
            set strip [strip_x $name $index]
            switch $how {
                rise {
                    rise $net $above $strip [strip_end $name 1]
                    if {$above eq "upper"} {
                        small_via via1 $strip [middle $tap_y]
                    }
                }
                diode {
                    if {$above eq "upper"} {
                        diode $name $index -1
                        drop $net $below $strip [strip_end $name -1] $stack
                    } else {
                        diode $name $index 1
                        rise $net $above $strip [strip_end $name 1]
                    }
                }
                drop {
                    drop $net $below $strip [strip_end $name -1] $stack
                }
                drop2 {
                    drop $net $below $strip [strip_end $name -1] [expr {$stack - $stagger}]
                }
            }
            incr index
        }

        # NMOS gates leave upward, PMOS gates downward
        if {$gate ne ""} {
            lassign $gate net side
            if {$above eq "upper"} {
                lassign [gate_pad $name $side -1] gate_x gate_y
                drop $net $below $gate_x $gate_y $stack
            } else {
                lassign [gate_pad $name $side 1] gate_x gate_y
                rise $net $above $gate_x $gate_y
            }
        }
    }
}

# one well over the PMOS row, and its taps on vdd
proc well {} {
    global well tap_x tap_y lower_tap_y
    lassign $well x0 y0 x1 y1
    lassign $tap_x tap0 tap1
    rect nwell $x0 $y0 $x1 $y1
    foreach range [list $tap_y $lower_tap_y] {
        tap nsd nsc $tap0 [lindex $range 0] $tap1 [lindex $range 1]
    }
}

proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect metal1     $x0 $y0 $x1 $y1
    set inset [expr {(min($x1 - $x0, $y1 - $y0) - 0.16) / 2.0}]
    rect $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                  [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# --------------------------------------------------------------------------
# Channels
# --------------------------------------------------------------------------

proc channels {} {
    global channel track_w track_space tracks

    foreach name [array names channel] {
        set nets [lassign $channel($name) y]
        foreach net $nets {
            set width 0.3
            if {[info exists track_w($name,$net)]} {
                set width $track_w($name,$net)
            }
            set tracks($name,$net) [list $y [expr {$y + $width}]]
            set y [expr {$y + $width + $track_space}]
        }
    }
}

proc draw_tracks {} {
    global reaches

    foreach key [array names reaches] {
        lassign [split $key ,] name net
        set xs [lsort -real $reaches($key)]
        set x0 [max 0 [expr {[lindex $xs 0] - 0.15}]]
        set x1 [expr {[lindex $xs end] + 0.15}]
        lassign [track $name $net] y0 y1
        rect metal3 $x0 $y0 $x1 $y1
    }
}

# vss of the lower channel onto the left side of the guard ring
proc vss_tie {} {
    global ring_w
    set x [expr {$ring_w / 2.0}]
    set y [middle [track lower vss]]
    reach lower vss 0
    small_via via2 $x $y
    small_via via1 $x [expr {$y - 0.45}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# vdd of the middle channel up to the upper one, on Metal4, with a stack
# down onto the lower well tap on its way
proc vdd_link {} {
    global vdd_link_x lower_tap_y
    set y0 [middle [track middle vdd]]
    set y1 [middle [track upper vdd]]
    small_via via3 $vdd_link_x $y0
    small_via via3 $vdd_link_x $y1
    vertical metal4 $vdd_link_x $y0 $y1
    reach middle vdd $vdd_link_x
    reach upper vdd $vdd_link_x

    # pads 0.5 um long, because a lone 0.3 um square is under the Metal2 area
    set y [middle $lower_tap_y]
    foreach cut {via1 via2 via3} {
        via $cut [expr {$vdd_link_x - 0.25}] [expr {$y - 0.1}] \
                 [expr {$vdd_link_x + 0.25}] [expr {$y + 0.1}]
    }
}

# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

proc capacitors {} {
    global capacitors mim

    foreach {name size x y} $capacitors {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $size l $size wmax $size lmax $size
        set def [instance list celldef $name]
        if {$def eq ""} {
            error "the capacitor generator gave no cell for $name"
        }
        delete
        box values 0 0 0 0
        getcell $def child 0 0 parent [um $x] [um $y]
        identify $name
        set mim($name) [list [expr {$x - $size / 2.0}] $size]
    }
}

# A top plate is tapped in the gap on its left: Metal4 from the track to
# the tap, via4, and TopVia1 from a Metal5 pad, clear of both bottom
# plates, to a TopMetal1 strip that runs onto the plate.
proc top_plate {net x y name} {
    global mim

    set track_y [middle [track middle $net]]
    set via_y   [expr {$y - 0.45}]
    small_via via3 $x $track_y
    vertical metal4 $x $track_y [expr {$via_y + 0.15}]
    small_via via4 $x $via_y
    rect metal5 [expr {$x - 0.41}] [expr {$via_y - 0.3}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    set inside  [expr {[lindex $mim($name) 0] + 2.0}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] $inside [expr {$y + 0.82}]
    reach middle $net $x
}

# Bottom plates joined on Metal5 and taken down to the guard ring through
# a row of vias of each level
proc bottom_plates {} {
    global plates ring_w
    set y0 [expr {$ring_w / 2.0 - 0.1}]
    set y1 [expr {$ring_w / 2.0 + 0.1}]
    foreach plate $plates {
        lassign $plate x0 x1 y_top
        rect metal5 $x0 0 $x1 $y_top
        foreach cut {via1 via2 via3 via4} {
            via $cut [expr {$x0 + 1.0}] $y0 [expr {$x1 - 1.0}] $y1
        }
    }
}

# --------------------------------------------------------------------------
# Guard ring and pins
# --------------------------------------------------------------------------

proc guard_ring {} {
    global ring_w ring_right ring_top

    set sides [list \
        [list 0 0 $ring_right $ring_w] \
        [list 0 [expr {$ring_top - $ring_w}] $ring_right $ring_top] \
        [list 0 0 $ring_w $ring_top] \
        [list [expr {$ring_right - $ring_w}] 0 $ring_right $ring_top]]
    foreach side $sides {
        tap psd psc {*}$side
    }
}

# the strip that keeps every NMOS device within reach of a substrate tie
proc substrate {} {
    global substrate_y substrate_end
    tap psd psc 0 [lindex $substrate_y 0] $substrate_end [lindex $substrate_y 1]
}

# in the schematic's order, on the left edge but vdd on the top edge
proc pins {} {
    global ring_w ring_top vdd_pin_x vss_pin_y

    set index 1
    foreach {net channel} {
        ibias lower  en middle  low_gain middle  low_power middle  trim1 middle
        trim0 middle  rg middle  rd middle  vcas middle  steer middle  vbn middle
    } {
        lassign [track $channel $net] y0 y1
        reach $channel $net 0
        pin $net $index metal3 0 $y0 0.6 $y1
        incr index
    }

    lassign $vdd_pin_x x0 x1
    rect metal3 $x0 [lindex [track upper vdd] 1] $x1 $ring_top
    pin vdd 12 metal3 $x0 [expr {$ring_top - 0.6}] $x1 $ring_top
    pin vss 13 metal1 0 [lindex $vss_pin_y 0] $ring_w [lindex $vss_pin_y 1]
}

# --------------------------------------------------------------------------
# Bias block
# --------------------------------------------------------------------------

proc draw_bias {} {
    global out_dir top types lower_row upper_row lower_edge upper_edge
    global lower_stack upper_stack taps

    # Magic's load reads a cell left by an earlier run and would draw over it
    file mkdir $out_dir
    cd $out_dir
    file delete -force $top.mag $top.gds
    load $top -silent
    catch {cellname delete "(UNNAMED)"}

    foreach {type kind width length fingers} $types {
        generate $type $kind $width $length $fingers
    }
    channels

    mirror_row
    device_row $lower_row $lower_edge $lower_stack middle lower
    device_row $upper_row $upper_edge $upper_stack upper middle
    well
    substrate
    vss_tie
    vdd_link

    capacitors
    foreach {net x y name} $taps {
        top_plate $net $x $y $name
    }
    bottom_plates

    guard_ring
    pins
    draw_tracks

    # checks
    select top cell
    set count [llength [instance list children]]
    if {$count != 65} {
        error "expected 27 mirror units, 34 devices and 4 capacitors, found $count"
    }
    if {[port last] != 13} {
        error "expected 13 ports, found [port last]"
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

if {[catch draw_bias message]} {
    puts stderr "lna_bias.tcl: $message"
    exit 1
}
quit -noprompt
