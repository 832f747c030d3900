# Thick-oxide MOS finger rows, painted by Hervex (the kit's Magic device
# generators are not called). A row is one diffusion strip with vertical
# gate fingers; every source/drain column is contacted over its whole width
# so each finger sees the same contact resistance, and every gate has its
# own poly head above the diffusion.

namespace eval hx::mos {
    # Magic types and rule names per device kind.
    variable kinds [dict create \
        nhv {gate hvnfet diff hvndiff dc hvndc model sg13_hv_nmos lmin Gat.a3} \
        phv {gate hvpfet diff hvpdiff dc hvpdc model sg13_hv_pmos lmin Gat.a4} ]
}

proc hx::mos::kind {kind key} {
    variable kinds
    return [dict get $kinds $kind $key]
}

# Width of a source/drain column between two gates: one cut (Cnt.a) and its
# space to the gate on each side (Cnt.f).
proc hx::mos::sd_width {} {
    return [expr {[hx::rule Cnt.a] + 2 * [hx::rule Cnt.f]}]
}

# Centre-to-centre distance of neighbouring fingers.
proc hx::mos::pitch {l} {
    return [hx::draw::snap [expr {[sd_width] + $l}]]
}

# Metal1 strip half-width over a contact column, and half size of a gate's
# pad: Cnt.a plus the M1.c1 endcap on both sides, so the ends of a strip may
# sit flush with a cut.
proc hx::mos::strip_half {} {
    return [expr {[hx::rule Cnt.a] / 2.0 + [hx::rule M1.c1]}]
}

# One diffusion strip with n gate fingers starting at (x0, y0); w is the
# finger width (y), l the gate length (x). Returns the row's geometry:
# column and gate centres, diffusion box, and the y range of the cuts.
proc hx::mos::row {kind w l n x0 y0} {
    set cnt_a [hx::rule Cnt.a]
    set c0 [hx::draw::snap [expr {$x0 + [hx::rule Cnt.c] + $cnt_a / 2.0}]]
    set p [pitch $l]
    set colx {}
    set gatex {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend colx [hx::draw::snap [expr {$c0 + $i * $p}]]
    }
    # Each gate's left edge sits exactly Cnt.f from its left column's cuts;
    # its centre, which only places the head's cut and pad, is then snapped.
    set gatel {}
    for {set i 0} {$i < $n} {incr i} {
        set gl [hx::draw::snap [expr {[lindex $colx $i] + $cnt_a / 2.0 + [hx::rule Cnt.f]}]]
        lappend gatel $gl
        lappend gatex [hx::draw::snap [expr {$gl + $l / 2.0}]]
    }
    set x1 [hx::draw::snap [expr {[lindex $colx end] + $cnt_a / 2.0 + [hx::rule Cnt.c]}]]
    set y1 [hx::draw::snap [expr {$y0 + $w}]]
    hx::draw::rect [kind $kind diff] $x0 $y0 $x1 $y1
    foreach gl $gatel gx $gatex { finger $kind $gl $gx $l $y0 $y1 }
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

# One gate finger from its left edge gxl: the channel, the end cap below
# (Gat.c) and the contact head above, its cut centred at gx. The head's cut
# keeps Cnt.e from the diffusion and Cnt.d of poly around it; its Metal1 pad
# is where the gate's route starts.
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

# y of the gate contact's centre: Cnt.e above the diffusion's top edge.
proc hx::mos::head_cy {y1} {
    return [hx::draw::snap [expr {$y1 + [hx::rule Cnt.e] + [hx::rule Cnt.a] / 2.0}]]
}

# Where the Metal2 buses lie: below the row (bottom, for the source/drain
# columns) and above the gate heads (top, for the gates), each a list of
# {net height}, nearest to the row first, M2.e apart. The first bus below
# keeps 0.4 um more than the poly end cap (Gat.c) from the diffusion, the
# first above 0.4 um from the gate pads. Returns the bus boxes by net.
proc hx::mos::bus_boxes {rowg bottom top} {
    set sh [strip_half]
    set space [hx::rule M2.e]
    lassign [dict get $rowg diff] dx0 dy0 dx1 dy1
    set colx [dict get $rowg colx]
    set bx0 [hx::draw::snap [expr {[lindex $colx 0] - $sh}]]
    set bx1 [hx::draw::snap [expr {[lindex $colx end] + $sh}]]
    set buses [dict create]
    set y [hx::draw::snap [expr {$dy0 - [hx::rule Gat.c] - 0.4}]]
    foreach b $bottom {
        lassign $b net h
        dict set buses $net [list $bx0 [hx::draw::snap [expr {$y - $h}]] $bx1 $y]
        set y [hx::draw::snap [expr {$y - $h - $space}]]
    }
    set y [hx::draw::snap [expr {[pad_top $dy1] + 0.4}]]
    foreach b $top {
        lassign $b net h
        dict set buses $net [list $bx0 $y $bx1 [hx::draw::snap [expr {$y + $h}]]]
        set y [hx::draw::snap [expr {$y + $h + $space}]]
    }
    return $buses
}

# Top of a gate's Metal1 pad, a square of the strip's width (strip_half)
# around the head's cut.
proc hx::mos::pad_top {y1} {
    return [hx::draw::snap [expr {[head_cy $y1] + [strip_half]}]]
}

# Draw the buses and connect them: each column's strap runs down to its bus
# and lands on it through Via1 cuts; each gate's pad runs up to its bus.
# colnets and gatenets give each column's and gate's net. A gate whose net
# has no bus keeps its pad and is returned in `free`, a column whose net has
# no bus in `freecols` (dummies, which the caller ties to its ring).
proc hx::mos::route {rowg colnets gatenets bottom top} {
    set sh [strip_half]
    set v [hx::draw::via1_size]
    set endcap [hx::rule V1.c1]
    set buses [bus_boxes $rowg $bottom $top]
    dict for {net bx} $buses { hx::draw::rect metal2 {*}$bx }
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

# Centres of the Via1 cuts where a column lands on its bus: as many as the
# bus height holds at V1.a + V1.b pitch, keeping the M2.c1 endcap, so a wide
# source bus takes each finger's current through several cuts in parallel.
proc hx::mos::bus_vias {buses net} {
    lassign [bus_box $buses $net] x0 y0 x1 y1
    set a [hx::draw::via1_size]
    set e [hx::rule M2.c1]
    return [hx::draw::cut_centres [expr {$y0 + $e}] [expr {$y1 - $e}] $a \
                [expr {$a + [hx::rule V1.b]}]]
}
