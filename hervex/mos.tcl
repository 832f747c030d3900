# ============================================================================
# mos.tcl
# Thick-oxide MOS finger rows and their Metal2 buses
# ============================================================================

# ---- Device kinds ----------------------------------------------------------

namespace eval hx::mos {
    # Magic types and rule names per device kind
    variable kinds [dict create \
        nhv {gate hvnfet diff hvndiff dc hvndc model sg13_hv_nmos lmin Gat.a3} \
        phv {gate hvpfet diff hvpdiff dc hvpdc model sg13_hv_pmos lmin Gat.a4} ]
}

proc hx::mos::kind {kind key} {
    variable kinds
    return [dict get $kinds $kind $key]
}

# ---- Finger rows -----------------------------------------------------------

# Source/drain column width
proc hx::mos::sd_width {} {
    return [expr {[hx::rule Cnt.a] + 2 * [hx::rule Cnt.f]}]
}

# Finger pitch
proc hx::mos::pitch {l} {
    return [hx::draw::snap [expr {[sd_width] + $l}]]
}

# Half width of a column strip and a gate pad. The M1.c1 endcap is taken on
# every side, so a strip may end flush with its last cut.
proc hx::mos::strip_half {} {
    return [expr {[hx::rule Cnt.a] / 2.0 + [hx::rule M1.c1]}]
}

# One diffusion strip of n fingers at (x0, y0), w along y and l along x. It is
# painted layer by layer, without the kit's Magic device generators.
proc hx::mos::row {kind w l n x0 y0} {
    set cnt_a [hx::rule Cnt.a]
    set c0 [hx::draw::snap [expr {$x0 + [hx::rule Cnt.c] + $cnt_a / 2.0}]]
    set p [pitch $l]
    set colx {}
    set gatex {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend colx [hx::draw::snap [expr {$c0 + $i * $p}]]
    }

    # Each gate's left edge is placed exactly Cnt.f from its left column's
    # cuts. Its centre only places the head's cut and pad, so it is snapped.
    set gatel {}
    for {set i 0} {$i < $n} {incr i} {
        set gl [hx::draw::snap [expr {[lindex $colx $i] + $cnt_a / 2.0 + [hx::rule Cnt.f]}]]
        lappend gatel $gl
        lappend gatex [hx::draw::snap [expr {$gl + $l / 2.0}]]
    }

    # Diffusion and fingers
    set x1 [hx::draw::snap [expr {[lindex $colx end] + $cnt_a / 2.0 + [hx::rule Cnt.c]}]]
    set y1 [hx::draw::snap [expr {$y0 + $w}]]
    hx::draw::rect [kind $kind diff] $x0 $y0 $x1 $y1
    foreach gl $gatel gx $gatex { finger $kind $gl $gx $l $y0 $y1 }

    # Contact columns and their strips
    set cuts {}
    foreach cx $colx {
        set cuts [hx::draw::cut_column [kind $kind dc] $cx \
                      [expr {$y0 + [hx::rule Cnt.c]}] [expr {$y1 - [hx::rule Cnt.c]}]]
    }
    set h [expr {$cnt_a / 2.0}]
    set cy0 [hx::draw::snap [expr {[lindex $cuts 0] - $h}]]
    set cy1 [hx::draw::snap [expr {[lindex $cuts end] + $h}]]
    set sh [strip_half]
    foreach cx $colx {
        hx::draw::rect metal1 [expr {$cx - $sh}] $cy0 [expr {$cx + $sh}] $cy1
    }
    return [dict create kind $kind w $w l $l n $n colx $colx gatex $gatex \
                diff [list $x0 $y0 $x1 $y1] cuty [list $cy0 $cy1]]
}

# One gate finger, its end cap and its contact head
proc hx::mos::finger {kind gxl gx l y0 y1} {
    set a [hx::rule Cnt.a]
    set gxr [hx::draw::snap [expr {$gxl + $l}]]
    hx::draw::rect [kind $kind gate] $gxl $y0 $gxr $y1
    hx::draw::rect poly $gxl [expr {$y0 - [hx::rule Gat.c]}] $gxr $y0
    set cy [head_cy $y1]
    set ytop [hx::draw::snap [expr {$cy + $a / 2.0 + [hx::rule Cnt.d]}]]
    hx::draw::rect poly $gxl $y1 $gxr $ytop
    hx::draw::cut pc $gx $cy
}

# Gate contact centre, Cnt.e above the diffusion
proc hx::mos::head_cy {y1} {
    return [hx::draw::snap [expr {$y1 + [hx::rule Cnt.e] + [hx::rule Cnt.a] / 2.0}]]
}

# ---- Buses and straps ------------------------------------------------------

# Metal2 bus boxes by net, nearest the row first, M2.e apart. The first bus
# below is placed 0.4 um beyond the poly end cap, the first above 0.4 um
# beyond the gate pads.
proc hx::mos::bus_boxes {rowg bottom top} {
    set sh [strip_half]
    set space [hx::rule M2.e]
    lassign [dict get $rowg diff] dx0 dy0 dx1 dy1
    set colx [dict get $rowg colx]
    set bx0 [hx::draw::snap [expr {[lindex $colx 0] - $sh}]]
    set bx1 [hx::draw::snap [expr {[lindex $colx end] + $sh}]]
    set buses [dict create]

    # Source and drain buses
    set y [hx::draw::snap [expr {$dy0 - [hx::rule Gat.c] - 0.4}]]
    foreach b $bottom {
        lassign $b net h
        dict set buses $net [list $bx0 [hx::draw::snap [expr {$y - $h}]] $bx1 $y]
        set y [hx::draw::snap [expr {$y - $h - $space}]]
    }

    # Gate buses
    set y [hx::draw::snap [expr {[pad_top $dy1] + 0.4}]]
    foreach b $top {
        lassign $b net h
        dict set buses $net [list $bx0 $y $bx1 [hx::draw::snap [expr {$y + $h}]]]
        set y [hx::draw::snap [expr {$y + $h + $space}]]
    }
    return $buses
}

# Top of a gate pad
proc hx::mos::pad_top {y1} {
    return [hx::draw::snap [expr {[head_cy $y1] + [strip_half]}]]
}

# Buses, column straps and gate pads. A gate or column whose net has no bus
# is left unrouted and returned in free or freecols, for the caller to tie.
proc hx::mos::route {rowg colnets gatenets bottom top} {
    set sh [strip_half]
    set v [hx::draw::via1_size]
    set endcap [hx::rule V1.c1]
    set buses [bus_boxes $rowg $bottom $top]
    dict for {net bx} $buses { hx::draw::rect metal2 {*}$bx }

    # Column straps down to their buses
    lassign [dict get $rowg cuty] cuty0 cuty1
    set freecols {}
    foreach cx [dict get $rowg colx] net $colnets {
        if {![dict exists $buses $net]} {
            lappend freecols $cx
            continue
        }
        set vys [bus_vias $buses $net]
        set yb [hx::draw::snap [expr {[lindex $vys 0] - $v / 2.0 - $endcap}]]
        hx::draw::rect metal1 [expr {$cx - $sh}] $yb [expr {$cx + $sh}] $cuty0
        foreach vy $vys { hx::draw::cut via1 $cx $vy }
    }

    # Gate pads up to their buses
    set dy1 [lindex [dict get $rowg diff] 3]
    set cy [head_cy $dy1]
    set free {}
    foreach gx [dict get $rowg gatex] net $gatenets {
        set pady0 [hx::draw::snap [expr {$cy - [strip_half]}]]
        set pady1 [pad_top $dy1]
        if {[dict exists $buses $net]} {
            set bcy [bus_centre $buses $net]
            set pady1 [hx::draw::snap [expr {$bcy + $v / 2.0 + $endcap}]]
            hx::draw::cut via1 $gx $bcy
        } else {
            lappend free $gx
        }
        hx::draw::rect metal1 [expr {$gx - $sh}] $pady0 [expr {$gx + $sh}] $pady1
    }

    set bbox [dict get $rowg diff]
    dict for {net bx} $buses { set bbox [hx::draw::union $bbox $bx] }
    return [dict create buses $buses free $free freecols $freecols \
                bbox $bbox cutbottom $cuty0 padtop [pad_top $dy1]]
}

proc hx::mos::bus_box {buses net} {
    if {![dict exists $buses $net]} {
        error "hx::mos::route: no bus for net '$net'"
    }
    return [dict get $buses $net]
}

proc hx::mos::bus_centre {buses net} {
    lassign [bus_box $buses $net] x0 y0 x1 y1
    return [hx::draw::snap [expr {($y0 + $y1) / 2.0}]]
}

# Via1 centres where a column lands on its bus, as many as the bus holds
proc hx::mos::bus_vias {buses net} {
    lassign [bus_box $buses $net] x0 y0 x1 y1
    set a [hx::draw::via1_size]
    set e [hx::rule M2.c1]
    return [hx::draw::cut_centres [expr {$y0 + $e}] [expr {$y1 - $e}] $a \
                [expr {$a + [hx::rule V1.b]}]]
}
