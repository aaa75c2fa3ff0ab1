# ==========================================================================
# draw.tcl  rectangle, via and pin procedures shared by the layout scripts
# ==========================================================================
# Sourced by lna_core.tcl, lna_buffer.tcl and lna_bias.tcl. Coordinates are
# in um, and every shape is painted in the cell being edited.

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

array set via_metals {
    via1 {metal1 metal2}
    via2 {metal2 metal3}
    via3 {metal3 metal4}
    via4 {metal4 metal5}
}

# a via area with both of its metals 0.05 beyond it on every side
proc via {cut x0 y0 x1 y1} {
    foreach metal $::via_metals($cut) {
        rect $metal [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] \
                    [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    rect $cut $x0 $y0 $x1 $y1
}

proc small_via {cut x y} {
    via $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a metal shape with its label, made port number index of the cell
proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select clear
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area label
    port make $index
    select clear
}
