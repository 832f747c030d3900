# ============================================================================
# draw.tcl
# Painting in um on the SG13G2 5 nm grid
# ============================================================================

namespace eval hx::draw {
    # Mirror axis y of the drawing, or "" for none
    variable axis ""
}

# ---- Grid ------------------------------------------------------------------

# The kit's magicrc sets one internal unit to 5 nm. A value off the grid is an
# error here, so Magic never rounds it silently.
proc hx::draw::iu {um} {
    set g [hx::rule grid]
    set n [expr {round($um / $g)}]
    if {abs($n * $g - $um) > 1e-6} {
        error "hx::draw: $um um is off the [expr {$g * 1000}] nm grid"
    }
    return $n
}

# Derived values to the grid (parameters are checked, never rounded)
proc hx::draw::snap {um} {
    set g [hx::rule grid]
    return [expr {round($um / $g) * $g}]
}

proc hx::draw::snapdown {um} {
    set g [hx::rule grid]
    return [expr {floor($um / $g + 1e-9) * $g}]
}

# Shapes drawn while an axis is set are mirrored about y = axis, so a row
# drawn by the usual procs comes out upside down. The caller maps what those
# procs return with hx::draw::mirrored.
proc hx::draw::mirror {y} {
    variable axis
    set axis $y
}

proc hx::draw::mirrored {bx y} {
    lassign $bx x0 y0 x1 y1
    return [list $x0 [snap [expr {2 * $y - $y1}]] $x1 [snap [expr {2 * $y - $y0}]]]
}

proc hx::draw::rect {layer x0 y0 x1 y1} {
    variable axis
    if {$axis ne ""} {
        lassign [list [expr {2 * $axis - $y1}] [expr {2 * $axis - $y0}]] y0 y1
    }
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values [iu $x0]i [iu $y0]i [iu $x1]i [iu $y1]i
    paint $layer
}

# ---- Cuts ------------------------------------------------------------------

# Paint Via1 as V1.a plus 5 nm on each side, the border that the kit's Magic
# output style keeps around a Via1 cut.
proc hx::draw::via1_size {} {
    return [expr {[hx::rule V1.a] + 0.01}]
}

# Painted size of a cut type: Via2 and Via3 have the same border as Via1
proc hx::draw::cut_size {type} {
    switch -- $type {
        via1    { return [via1_size] }
        via2    { return [expr {[hx::rule V2.a] + 0.01}] }
        via3    { return [expr {[hx::rule V3.a] + 0.01}] }
        default { return [hx::rule Cnt.a] }
    }
}

# One square cut centred at (cx, cy). Magic writes a painted square of
# exactly the cut size as one cut.
proc hx::draw::cut {type cx cy} {
    set a [cut_size $type]
    set h [expr {$a / 2.0}]
    rect $type [snap [expr {$cx - $h}]] [snap [expr {$cy - $h}]] \
        [snap [expr {$cx - $h + $a}]] [snap [expr {$cy - $h + $a}]]
}

# Cut centres with the cut edges inside a to b, centred in the span
proc hx::draw::cut_centres {a b size pitch} {
    set n [expr {int(floor(($b - $a - $size) / $pitch + 1e-9)) + 1}]
    if {$n < 1} { return {} }
    set span [expr {($n - 1) * $pitch + $size}]
    set first [snap [expr {$a + ($b - $a - $span) / 2.0 + $size / 2.0}]]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [snap [expr {$first + $i * $pitch}]]
    }
    return $out
}

# Contact column at cx
proc hx::draw::cut_column {type cx y0 y1} {
    set a [hx::rule Cnt.a]
    set ys [cut_centres $y0 $y1 $a [expr {$a + [hx::rule Cnt.b]}]]
    foreach cy $ys { cut $type $cx $cy }
    return $ys
}

# Contact row at cy
proc hx::draw::cut_row {type x0 x1 cy} {
    set a [hx::rule Cnt.a]
    set xs [cut_centres $x0 $x1 $a [expr {$a + [hx::rule Cnt.b]}]]
    foreach cx $xs { cut $type $cx $cy }
    return $xs
}

# ---- Pins and boxes --------------------------------------------------------

# Every port is labelled once, on metal, as signoff's lvs requires.
proc hx::draw::pin {name layer x y} {
    box values [iu $x]i [iu $y]i [iu $x]i [iu $y]i
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Boxes as x0 y0 x1 y1 in um
proc hx::draw::grow {bx d} {
    lassign $bx x0 y0 x1 y1
    return [list [snap [expr {$x0 - $d}]] [snap [expr {$y0 - $d}]] \
                 [snap [expr {$x1 + $d}]] [snap [expr {$y1 + $d}]]]
}

proc hx::draw::union {a b} {
    if {$a eq ""} { return $b }
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] \
                 [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}
