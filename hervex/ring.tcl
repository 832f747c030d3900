# ============================================================================
# ring.tcl
# Closed guard rings and the ring cell
# ============================================================================

# ---- Ring bands ------------------------------------------------------------

namespace eval hx::ring {
    # Tap and tap-contact types by ring kind and oxide
    variable types [dict create \
        sub,1   {tap hvpsd cont hvpsc}  sub,0   {tap psd cont psc} \
        nwell,1 {tap hvnsd cont hvnsc}  nwell,0 {tap nsd cont nsc} ]

    # Guarded device kind and the ring's net by ring kind
    variable guarded [dict create \
        sub   {dk nhv net VSUB} \
        nwell {dk phv net VNW} ]
}

proc hx::ring::guarded {kind key} {
    variable guarded
    return [dict get $guarded $kind $key]
}

# Contact pitch along a side
proc hx::ring::pitch {} {
    return [expr {[hx::rule Cnt.a] + [hx::rule Cnt.b]}]
}

# Largest centre spacing of neighbouring cuts along the ring. The rows keep
# the pitch; a column starts Cnt.b clear of the corner cut and is centred in
# what is left, so each corner gap lies between one and one and a half pitches.
proc hx::ring::spacing {xs ys yb yt} {
    set most 0.0
    foreach list [list $xs [concat $yb $ys $yt]] {
        for {set i 1} {$i < [llength $list]} {incr i} {
            set d [expr {[lindex $list $i] - [lindex $list $i-1]}]
            if {$d > $most} { set most $d }
        }
    }
    return [hx::draw::snap $most]
}

# Ring of tap width tw around a box, and its record for the rings file
proc hx::ring::band {kind net inner tw {hv 1}} {
    variable types
    set t [dict get $types $kind,$hv]
    set outer [hx::draw::grow $inner $tw]
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    if {$kind eq "nwell"} {
        # The well covers the ring and the box it guards. NW.e1 is its
        # enclosure of an n+ tie inside thick oxide.
        hx::draw::rect nwell {*}[hx::draw::grow $outer [hx::rule NW.e1]]
    }

    # Tap and Metal1 on every side
    set sides [list \
        bottom [list $ox0 $oy0 $ox1 $iy0] top [list $ox0 $iy1 $ox1 $oy1] \
        left [list $ox0 $iy0 $ix0 $iy1] right [list $ix1 $iy0 $ox1 $iy1] ]
    foreach {side bx} $sides {
        hx::draw::rect [dict get $t tap] {*}$bx
        hx::draw::rect metal1 {*}$bx
    }
    set spacing [contacts [dict get $t cont] $outer $inner $tw]
    return [dict create kind $kind net $net outer $outer inner $inner \
                pitch $spacing]
}

# Cuts on the centre line of each side. The top and bottom rows take the
# corners, and the side columns stop Cnt.b short of them. Returns the
# largest spacing of neighbouring cuts.
proc hx::ring::contacts {type outer inner tw} {
    lassign $outer ox0 oy0 ox1 oy1
    set c [hx::rule Cnt.c]
    set a [hx::rule Cnt.a]
    set mid [expr {$tw / 2.0}]
    set yb [hx::draw::snap [expr {$oy0 + $mid}]]
    set yt [hx::draw::snap [expr {$oy1 - $mid}]]
    set xl [hx::draw::snap [expr {$ox0 + $mid}]]
    set xr [hx::draw::snap [expr {$ox1 - $mid}]]
    set xs [hx::draw::cut_row $type [expr {$ox0 + $c}] [expr {$ox1 - $c}] $yb]
    hx::draw::cut_row $type [expr {$ox0 + $c}] [expr {$ox1 - $c}] $yt
    set y0 [expr {$yb + $a / 2.0 + [hx::rule Cnt.b]}]
    set y1 [expr {$yt - $a / 2.0 - [hx::rule Cnt.b]}]
    set ys [hx::draw::cut_column $type $xl $y0 $y1]
    hx::draw::cut_column $type $xr $y0 $y1
    return [spacing $xs $ys $yb $yt]
}

# Net label on the left side, at its outer edge clear of the cuts
proc hx::ring::pin {record} {
    lassign [dict get $record outer] ox0 oy0 ox1 oy1
    lassign [dict get $record inner] ix0 iy0 ix1 iy1
    hx::draw::pin [dict get $record net] metal1 [expr {$ox0 + 0.02}] \
        [hx::draw::snap [expr {($iy0 + $iy1) / 2.0}]]
}

# ---- Ring cell -------------------------------------------------------------

# The ring cell guards a finger row because signoff's lvs refuses a cell with
# no device. The smallest w and tap_w (0.32 um) are TGO.f - 2 TGO.a, as for
# hx::nmos_pair.
hx::params::declare hx::ring {
    kind    {enum sub nwell}
    inner_w {um 2 500}
    inner_h {um 2 500}
    w       {um 0.32 50}
    l       {um 0.45 20}
    nf      {int 1 64}
    tap_w   {um 0.32 5}
}

proc hx::ring {name params} {
    hx::params::check hx::ring $params
    dict with params {}
    hx::build::fresh $name

    # sg13_hv_nmos in a substrate ring, sg13_hv_pmos in an n-well ring
    set dk [hx::ring::guarded $kind dk]
    set net [hx::ring::guarded $kind net]

    # Row and buses
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$i % 2 ? "D" : "S"}] }
    set rowg [hx::mos::row $dk $w $l $nf 0 0]
    set rt [hx::mos::route $rowg $cols [lrepeat $nf G] {{S 0.5} {D 0.5}} {{G 0.3}}]

    # Inner box fit
    set need [hx::draw::grow [dict get $rt bbox] [hx::build::gap]]
    lassign $need x0 y0 x1 y1
    foreach {key have want} [list inner_w $inner_w [expr {$x1 - $x0}] inner_h $inner_h [expr {$y1 - $y0}]] {
        if {$have < $want - 1e-9} {
            error "hx::ring: key '$key' = '$have' is too small for the guarded row ($w/$l um x $nf needs [format %.3f $want] um)"
        }
    }

    # Ring centred on the row
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set inner [list [hx::draw::snap [expr {$cx - $inner_w / 2.0}]] \
                    [hx::draw::snap [expr {$cy - $inner_h / 2.0}]]]
    lappend inner [hx::draw::snap [expr {[lindex $inner 0] + $inner_w}]] \
                  [hx::draw::snap [expr {[lindex $inner 1] + $inner_h}]]
    set ring [hx::ring::band $kind $net $inner $tap_w]
    hx::build::reach hx::ring $kind [dict get $rowg diff] $inner

    # Ports and devices
    foreach p {D G S} { hx::build::bus_port $p [dict get $rt buses $p] }
    hx::ring::pin $ring
    set model [hx::mos::kind $dk model]
    set devs [list [hx::build::dev XM1 $model D G S $net [expr {$w * $nf}] $l $nf]]
    return [hx::build::finish $name [list D G S $net] $devs [list $ring]]
}
