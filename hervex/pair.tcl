# ============================================================================
# pair.tcl
# Symmetric hv NMOS and PMOS differential pairs
# ============================================================================

namespace eval hx::pair {
    # Ring kind by pair kind; the ring kind sets the device and bulk net
    variable kinds [dict create \
        nmos {ring sub   generator hx::nmos_pair} \
        pmos {ring nwell generator hx::pmos_pair} ]
}

# Parameters of both kinds, l from the device's least gate length. With
# rows 2, each row holds nf/2 fingers a side in units of four, so nf is then
# a multiple of 4 (checked in the body).
apply {kinds {
    dict for {kind k} $kinds {
        set lmin [hx::rule [hx::mos::kind [hx::ring::guarded [dict get $k ring] dk] lmin]]
        hx::params::declare [dict get $k generator] [list \
            w      {um 0.32 50} \
            l      [list um $lmin 20] \
            nf     {int 2 64 2} \
            ndummy {int 1 4} \
            tap_w  {um 0.32 5} \
            rows   {int 1 2} ]
    }
}} $hx::pair::kinds

# ---- Finger order ----------------------------------------------------------

# Side of each active finger: units A B B A, or B A A B with swap
proc hx::pair::sides {nf {swap 0}} {
    set unit [expr {$swap ? {B A A B} : {A B B A}}]
    set out {}
    for {set u 0} {$u < $nf / 2} {incr u} {
        lappend out {*}$unit
    }
    return $out
}

# Drain net of a side
proc hx::pair::drain {side} {
    return [expr {$side eq "A" ? "D1" : "D2"}]
}

# Net of each diffusion column, from the first side's drain
proc hx::pair::columns {sides} {
    set cols [list [drain [lindex $sides 0]]]
    foreach s $sides {
        if {[lindex $cols end] eq "S"} {
            lappend cols [drain $s]
        } else {
            lappend cols S
        }
    }
    return $cols
}

# ---- Dummy ties --------------------------------------------------------------

# Free columns of one row end joined to its free gate pads in Metal1 at pad
# height: each column's strip goes up to the pad tops, and one bar spans the
# end's columns and pads. Used in the two-row form, where one row's ties may
# not cross the other row.
proc hx::pair::jog {colx gatex cuttop pady0 padtop} {
    set sh [hx::mos::strip_half]
    foreach cx $colx {
        hx::draw::rect metal1 [expr {$cx - $sh}] $cuttop [expr {$cx + $sh}] $padtop
    }
    set all [lsort -real [concat $colx $gatex]]
    if {![llength $all]} { return }
    # The row's two ends, split at the middle
    set mid [expr {([lindex $all 0] + [lindex $all end]) / 2.0}]
    set left {}
    set right {}
    foreach x $all {
        if {$x < $mid} { lappend left $x } else { lappend right $x }
    }
    foreach xs [list $left $right] {
        if {![llength $xs]} { continue }
        hx::draw::rect metal1 [expr {[lindex $xs 0] - $sh}] $pady0 \
            [expr {[lindex $xs end] + $sh}] $padtop
    }
}

# ---- Two-row risers ----------------------------------------------------------

# Metal3 riser at x joining a net's bus boxes: each bus is drawn on to the
# riser's far edge and takes a column of Via2 under it.
proc hx::pair::riser {x boxes} {
    set h 0.25
    set e [hx::rule V2.c1]
    set a [hx::draw::cut_size via2]
    set pitch [expr {$a + [hx::rule V2.b]}]
    set ys {}
    foreach bx $boxes {
        lassign $bx x0 y0 x1 y1
        hx::draw::rect metal2 [expr {min($x0, $x - $h)}] $y0 [expr {max($x1, $x + $h)}] $y1
        foreach cy [hx::draw::cut_centres [expr {$y0 + $e}] [expr {$y1 - $e}] $a $pitch] {
            hx::draw::cut via2 $x $cy
        }
        lappend ys $y0 $y1
    }
    set ys [lsort -real $ys]
    hx::draw::rect metal3 [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] [lindex $ys end]
    return [list [expr {$x - $h}] [lindex $ys 0] [expr {$x + $h}] [lindex $ys end]]
}

# ---- Generator body ----------------------------------------------------------

# One body for both kinds. A row is dummies, units of A B B A and dummies,
# with S and drain buses below it and gate buses above. With rows 2 the
# second row is B A A B drawn upside down above the first, its gate buses
# facing the first row's, so the cell maps onto itself turned half a turn
# with A and B swapped, and D1 and D2 see the same diffusion, wiring and
# neighbours.
proc hx::pair::draw {kind name params} {
    variable kinds
    set k [dict get $kinds $kind]
    set generator [dict get $k generator]
    hx::params::check $generator $params
    dict with params {}
    if {$rows == 2 && $nf % 4} {
        error "$generator: key 'nf' = '$nf' is not a multiple of 4, which rows 2 needs (nf/2 fingers a side in each row, in units of four)"
    }
    hx::build::fresh $name
    set dk [hx::ring::guarded [dict get $k ring] dk]
    set bulk [hx::ring::guarded [dict get $k ring] net]
    set nfr [expr {$nf / $rows}]

    # Rows, the second mirrored 0.6 um above the first one's gate buses
    set dummies [lrepeat $ndummy $bulk]
    set rowgs {}
    set rts {}
    set axes {}
    set buses [dict create]
    set bbox ""
    set diff ""
    for {set r 0} {$r < $rows} {incr r} {
        set axis ""
        if {$r} {
            set axis [hx::draw::snap [expr {[lindex [dict get [lindex $rts 0] bbox] 3] + 0.3}]]
        }
        set sides [sides $nfr $r]
        set gates [concat $dummies [string map {A G1 B G2} $sides] $dummies]
        set cols [concat $dummies [columns $sides] $dummies]
        set d [expr {$r ? {D2 D1} : {D1 D2}}]
        set g [expr {$r ? {G2 G1} : {G1 G2}}]
        hx::draw::mirror $axis
        set rowg [hx::mos::row $dk $w $l [llength $gates] 0 0]
        set rt [hx::mos::route $rowg $cols $gates \
                    [list {S 1.25} [list [lindex $d 0] 0.5] [list [lindex $d 1] 0.5]] \
                    [list [list [lindex $g 0] 0.3] [list [lindex $g 1] 0.3]]]
        hx::draw::mirror ""
        lappend rowgs $rowg
        lappend rts $rt
        lappend axes $axis
        set real [list [dict get $rt bbox] [dict get $rowg diff]]
        if {$r} { set real [lmap bx $real { hx::draw::mirrored $bx $axis }] }
        set bbox [hx::draw::union $bbox [lindex $real 0]]
        set diff [hx::draw::union $diff [lindex $real 1]]
        dict for {net bx} [dict get $rt buses] {
            dict lappend buses $net [expr {$r ? [hx::draw::mirrored $bx $axis] : $bx}]
        }
    }

    # Two rows: Metal3 risers beside the rows join each net's two buses,
    # S at both ends, D1 and G1 on the left, D2 and G2 on the right.
    if {$rows == 2} {
        lassign $bbox bx0 by0 bx1 by1
        set step 0.8
        foreach {net side n} {S l 1 D1 l 2 G1 l 3 S r 1 D2 r 2 G2 r 3} {
            set x [hx::draw::snap [expr {$side eq "l" ? $bx0 - 0.25 - $n * $step \
                                                     : $bx1 + 0.25 + $n * $step}]]
            set bbox [hx::draw::union $bbox [riser $x [dict get $buses $net]]]
        }
    }

    # Ring, the dummies tied into it
    set ring [hx::build::ring_around [dict get $k ring] $bulk $bbox $tap_w]
    hx::build::reach $generator [dict get $k ring] $diff [dict get $ring inner]
    if {$rows == 1} {
        set rt [lindex $rts 0]
        hx::build::tie_up [dict get $rt free] [dict get $rt padtop] $ring
        hx::build::tie_down [dict get $rt freecols] [dict get $rt cutbottom] $ring
    } else {
        # Dummy gates to their outer columns, and those out to the ring
        foreach rowg $rowgs rt $rts axis $axes {
            set near $ring
            if {$axis ne ""} {
                dict set near outer [hx::draw::mirrored [dict get $ring outer] $axis]
            }
            set dy1 [lindex [dict get $rowg diff] 3]
            set pady0 [hx::draw::snap [expr {[hx::mos::head_cy $dy1] - [hx::mos::strip_half]}]]
            hx::draw::mirror $axis
            jog [dict get $rt freecols] [dict get $rt free] [lindex [dict get $rowg cuty] 1] \
                $pady0 [dict get $rt padtop]
            hx::build::tie_down [dict get $rt freecols] [dict get $rt cutbottom] $near
            hx::draw::mirror ""
        }
    }

    # Ports: D2 and G2 on the second row's buses, where D1 and G1 sit in
    # the first, so that both sides reach their ports alike
    foreach net {D1 D2 G1 G2 S} {
        set at [expr {$rows == 2 && $net in {D2 G2} ? "end" : 0}]
        hx::build::bus_port $net [lindex [dict get $buses $net] $at]
    }
    hx::ring::pin $ring
    set model [hx::mos::kind $dk model]
    set wt [expr {$w * $nf}]
    set w2 [expr {$w * 2}]
    set devs [list \
        [hx::build::dev XMA $model D1 G1 S $bulk $wt $l $nf] \
        [hx::build::dev XMB $model D2 G2 S $bulk $wt $l $nf] ]
    if {$rows == 1} {
        lappend devs [hx::build::dev XMD $model D1 $bulk $bulk $bulk $w2 $l 2]
    } else {
        lappend devs [hx::build::dev XMD1 $model D1 $bulk $bulk $bulk $w2 $l 2] \
                     [hx::build::dev XMD2 $model D2 $bulk $bulk $bulk $w2 $l 2]
    }
    return [hx::build::finish $name [list D1 D2 G1 G2 S $bulk] $devs [list $ring]]
}

# ---- Entry points ------------------------------------------------------------

# sg13_hv_nmos in a substrate ring, bulk VSUB
proc hx::nmos_pair {name params} {
    return [hx::pair::draw nmos $name $params]
}

# sg13_hv_pmos in an n-well ring whose net VNW is a port of its own, so the
# user ties the bulk to S or to VDD
proc hx::pmos_pair {name params} {
    return [hx::pair::draw pmos $name $params]
}
