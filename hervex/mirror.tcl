# ============================================================================
# mirror.tcl
# Binary-grouped hv PMOS mirror in one finger row
# ============================================================================

namespace eval hx::mirror {}

# hx::pmos_mirror parameters. A unit is two fingers on one drain column, and
# nref, nbase and the binary groups 1, 2, 4 ... are counted in units. With
# switches, each unit's two fingers feed a series switch finger each, on a
# shared output column.
hx::params::declare hx::pmos_mirror {
    bits     {int 1 7}
    nref     {int 1 64}
    nbase    {int 1 64}
    w        {um 0.32 50}
    l        {um 0.40 20}
    ndummy   {int 1 4}
    tap_w    {um 0.32 5}
    switches {int 0 1}
}

# ---- Groups and their order ------------------------------------------------

# Groups as {name net units output switch-gate}: reference, base, then bit 0
# upwards. The output and switch gate are used only with switches; the
# reference and base switches are always on, through TON.
proc hx::mirror::groups {nref nbase bits} {
    set out [list [list ref DR $nref RO TON] [list base DB $nbase OUT TON]]
    for {set k 0} {$k < $bits} {incr k} {
        lappend out [list b$k D$k [expr {1 << $k}] OUT T$k]
    }
    return $out
}

# Group of every unit slot along the row, left to right. Each group takes
# mirrored slot pairs, so its centroid is the row centre; a group with an odd
# unit count also takes one single slot, and the singles fill the innermost
# slots, smallest group first. The pairs of each group are spread over the
# half row at (j + 0.5) / pairs of its length.
proc hx::mirror::order {nref nbase bits} {
    set groups [groups $nref $nbase $bits]
    set n 0
    foreach g $groups { incr n [lindex $g 2] }
    set slots [lrepeat $n ""]
    set c [expr {($n - 1) / 2.0}]

    # Singles, innermost slots right of centre first
    set singles {}
    set i 0
    foreach g $groups {
        if {[lindex $g 2] % 2} { lappend singles [list [lindex $g 2] $i [lindex $g 0]] }
        incr i
    }
    set inner {}
    for {set s 0} {$s < $n} {incr s} {
        lappend inner [list [expr {abs($s - $c)}] [expr {$s < $c}] $s]
    }
    set inner [lsort -real -index 0 [lsort -integer -index 1 $inner]]
    foreach single [lsort -integer -index 0 [lsort -integer -index 1 $singles]] place $inner {
        if {$single eq ""} { break }
        lset slots [lindex $place 2] [lindex $single 2]
    }

    # Mirrored pairs, outermost first
    set marks {}
    set i 0
    foreach g $groups {
        set pairs [expr {[lindex $g 2] / 2}]
        for {set j 0} {$j < $pairs} {incr j} {
            lappend marks [list [expr {($j + 0.5) / $pairs}] $i [lindex $g 0]]
        }
        incr i
    }
    set free {}
    for {set s 0} {$s < $c} {incr s} {
        if {[lindex $slots $s] eq ""} { lappend free $s }
    }
    foreach mark [lsort -real -index 0 [lsort -integer -index 1 $marks]] s $free {
        lset slots $s [lindex $mark 2]
        lset slots [expr {$n - 1 - $s}] [lindex $mark 2]
    }
    return $slots
}

# Centroid offset of each group from the row centre, in finger pitches. A
# unit's centre is its middle column, span pitches from the next unit's.
proc hx::mirror::offsets {slots {span 2}} {
    set c [expr {([llength $slots] - 1) / 2.0}]
    set sum [dict create]
    set count [dict create]
    set s 0
    foreach g $slots {
        dict incr count $g
        if {![dict exists $sum $g]} { dict set sum $g 0.0 }
        dict set sum $g [expr {[dict get $sum $g] + $span * ($s - $c)}]
        incr s
    }
    set out [dict create]
    dict for {g total} $sum {
        dict set out $g [expr {$total / [dict get $count $g]}]
    }
    return $out
}

# Order of a mirror whose every group is centred within one finger pitch
proc hx::mirror::balanced {params} {
    dict with params {}
    set slots [order $nref $nbase $bits]
    set p [hx::mos::pitch $l]
    dict for {g off} [offsets $slots [span $switches]] {
        if {abs($off) > 1 + 1e-9} {
            set units [lindex [lsearch -inline -index 0 [groups $nref $nbase $bits] $g] 2]
            error "hx::pmos_mirror: group '$g' of $units unit(s) cannot be centred: its centroid would lie [format %.3g [expr {abs($off)}]] finger pitches ([format %.3f [expr {abs($off) * $p}]] um) from the row centre, more than one pitch (make nref or nbase even)"
        }
    }
    return $slots
}

# Fingers a unit
proc hx::mirror::span {switches} {
    return [expr {$switches ? 4 : 2}]
}

# Diffusion column nets and gate nets of the whole row, dummies included. A
# unit is S D S, or S D OUT D S with switches.
proc hx::mirror::nets {groups slots ndummy {switches 0}} {
    set by [dict create]
    foreach g $groups { dict set by [lindex $g 0] $g }
    set cols [lrepeat $ndummy VNW]
    set gates [lrepeat $ndummy VNW]
    foreach slot $slots {
        lassign [dict get $by $slot] group net units output gate
        if {$switches} {
            lappend cols S $net $output $net
            lappend gates G $gate $gate G
        } else {
            lappend cols S $net
            lappend gates G G
        }
    }
    lappend cols S {*}[lrepeat $ndummy VNW]
    lappend gates {*}[lrepeat $ndummy VNW]
    return [list $cols $gates]
}

# Netlist name of a group's device: XMR, XMB, XM0 ... or XSR, XSB, XS0 ...
proc hx::mirror::device {prefix group} {
    return $prefix[string map {ref R base B b {}} $group]
}

# ---- Generator -------------------------------------------------------------

# The source bus carries the whole row's current, so it is drawn wide to keep
# the IR drop along the row small against the row's gate overdrive.
proc hx::pmos_mirror {name params} {
    hx::params::check hx::pmos_mirror $params
    set slots [hx::mirror::balanced $params]
    dict with params {}
    hx::build::fresh $name

    # Row and buses
    set groups [hx::mirror::groups $nref $nbase $bits]
    lassign [hx::mirror::nets $groups $slots $ndummy $switches] cols gates
    set bottom {{S 2.0}}
    foreach g $groups { lappend bottom [list [lindex $g 1] 0.5] }
    set top {{G 0.3}}
    set extra {}
    if {$switches} {
        lappend bottom {OUT 0.5} {RO 0.5}
        lappend top {TON 0.3}
        set extra {OUT RO TON}
        foreach g [lrange $groups 2 end] {
            lappend top [list [lindex $g 4] 0.3]
            lappend extra [lindex $g 4]
        }
    }
    set rowg [hx::mos::row phv $w $l [llength $gates] 0 0]
    set rt [hx::mos::route $rowg $cols $gates $bottom $top]

    # N-well ring, dummies tied into it
    set ring [hx::build::ring_around nwell VNW [dict get $rt bbox] $tap_w]
    hx::build::reach hx::pmos_mirror nwell [dict get $rowg diff] [dict get $ring inner]
    hx::build::tie_up [dict get $rt free] [dict get $rt padtop] $ring
    hx::build::tie_down [dict get $rt freecols] [dict get $rt cutbottom] $ring

    # Ports and devices
    set ports {}
    foreach g $groups { lappend ports [lindex $g 1] }
    lappend ports G S {*}$extra
    foreach net $ports { hx::build::bus_port $net [dict get $rt buses $net] }
    hx::ring::pin $ring
    lappend ports VNW
    set devs {}
    set switched {}
    foreach g $groups {
        lassign $g group net units output gate
        set nf [expr {2 * $units}]
        set wt [expr {$w * $nf}]
        lappend devs [hx::build::dev [hx::mirror::device XM $group] sg13_hv_pmos $net G S VNW $wt $l $nf]
        lappend switched [hx::build::dev [hx::mirror::device XS $group] sg13_hv_pmos $output $gate $net VNW $wt $l $nf]
    }
    if {$switches} { lappend devs {*}$switched }
    lappend devs [hx::build::dev XMD sg13_hv_pmos S VNW VNW VNW [expr {$w * 2}] $l 2]
    set result [hx::build::finish $name $ports $devs [list $ring]]
    dict set result order $slots
    return $result
}
