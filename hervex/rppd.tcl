# ============================================================================
# rppd.tcl
# rppd ratio array: two resistors of interleaved unit bars
# ============================================================================

namespace eval hx::rppd {
    # Active bars at most, A's and B's together
    variable maxbars 64
}

# hx::rppd_array parameters. The ratio is R_B / R_A, and A is na bars in
# series. The largest ratio that fits 64 bars is 63, with na 1.
hx::params::declare hx::rppd_array {
    ratio  {real 1 63}
    na     {int 1 32}
    w      {um 0.5 10}
    l      {um 0.5 50}
    ndummy {int 1 4}
    tap_w  {um 0.32 5}
}

# ---- Resistor forms --------------------------------------------------------

# B as {sb pb}, sb series segments of pb parallel bars with sb / pb equal to
# ratio x na. The smallest pb gives the fewest bars, because the bar count
# grows as pb squared. A form past maxbars is refused with the nearest ratio
# that fits.
proc hx::rppd::form {ratio na} {
    variable maxbars
    set room [expr {$maxbars - $na}]
    set units [expr {$ratio * $na}]
    for {set pb 1} {$pb * $pb * $units <= $room + 1e-9} {incr pb} {
        set sb [expr {round($units * $pb)}]
        if {abs($sb - $units * $pb) < 1e-9 * $units * $pb} {
            return [list $sb $pb]
        }
    }

    # Nearest ratio that fits, the smaller pb and sb first on a tie
    set best {}
    for {set pb 1} {$pb <= $room} {incr pb} {
        for {set sb 1} {$sb * $pb <= $room} {incr sb} {
            set r [expr {double($sb) / $pb / $na}]
            set d [expr {abs($r - $ratio)}]
            if {$best eq "" || $d < [lindex $best 0] - 1e-12} {
                set best [list $d $r $sb $pb]
            }
        }
    }
    lassign $best d r sb pb
    error "hx::rppd_array: ratio $ratio with na $na is not made of whole bars within $maxbars bars. The nearest is [hx::netlist::num $r] (B of $sb segments of $pb bars, [expr {$na + $sb * $pb}] bars in all)."
}

# ---- Bar order -------------------------------------------------------------

# Resistor of each bar slot, left to right. A, never the larger (the ratio
# is at least 1), takes slots spread evenly and mirrored about the row
# centre. Where na is odd and the row even, its middle bar sits half a slot
# left of the centre.
proc hx::rppd::order {na nb} {
    if {$na > $nb} { error "hx::rppd::order: A has more bars than B" }
    set n [expr {$na + $nb}]
    set slots [lrepeat $n B]
    for {set i 0} {$i < $na / 2} {incr i} {
        set p [expr {int(floor(($i + 0.5) * $n / double($na)))}]
        lset slots $p A
        lset slots [expr {$n - 1 - $p}] A
    }
    if {$na % 2} { lset slots [expr {($n - 1) / 2}] A }
    return $slots
}

# Centroid of A less centroid of B, in slots
proc hx::rppd::offset {slots} {
    foreach r {A B} { set sum($r) 0.0; set cnt($r) 0 }
    set i 0
    foreach s $slots {
        set sum($s) [expr {$sum($s) + $i}]
        incr cnt($s)
        incr i
    }
    return [expr {$sum(A) / $cnt(A) - $sum(B) / $cnt(B)}]
}

# Nodes of one resistor as {side slots}, from its slots in row order and p
# bars a segment. Node j joins segments j - 1 and j, and the even nodes lie
# at the bottom heads.
proc hx::rppd::nodes {slots p} {
    set s [expr {[llength $slots] / $p}]
    set out {}
    for {set j 0} {$j <= $s} {incr j} {
        set on {}
        foreach k [list [expr {$j - 1}] $j] {
            if {$k < 0 || $k >= $s} { continue }
            lappend on {*}[lrange $slots [expr {$k * $p}] [expr {($k + 1) * $p - 1}]]
        }
        lappend out [list [expr {$j % 2 ? "top" : "bottom"}] [lsort -integer $on]]
    }
    return $out
}

# Net of node j of s on resistor r
proc hx::rppd::net {r j s} {
    if {$j == 0} { return ${r}1 }
    if {$j == $s} { return ${r}2 }
    return ${r}_$j
}

# ---- Drawing ---------------------------------------------------------------

# Bar to bar space, as the kit's Magic rppd generator draws it
proc hx::rppd::space {} {
    return 0.48
}

# Head length beyond the body. Magic puts the salicide block's edge on the
# body's end, and the cut row sits exactly Rppd.c from it.
proc hx::rppd::head {} {
    return [expr {[hx::rule Rppd.c] + [hx::rule Cnt.a] + [hx::rule Cnt.d]}]
}

# Metal2 tracks: width, gap to the heads and to each other
proc hx::rppd::track {} {
    return {0.5 0.1 0.3}
}

# Track span in y: inner or outer, above the top heads or below the bottom
proc hx::rppd::track_y {l side which} {
    lassign [track] tw g0 g1
    set d0 [expr {[head] + $g0 + ($which eq "outer" ? $tw + $g1 : 0)}]
    set d1 [expr {$d0 + $tw}]
    if {$side eq "top"} {
        return [list [expr {$l + $d0}] [expr {$l + $d1}]]
    }
    return [list [expr {-$d1}] [expr {-$d0}]]
}

# One bar with its left edge at x0: body, heads and their cut rows
proc hx::rppd::bar {x0 w l} {
    set hh [head]
    set x1 [expr {$x0 + $w}]
    hx::draw::rect pres $x0 0 $x1 $l
    hx::draw::rect poly $x0 [expr {-$hh}] $x1 0
    hx::draw::rect poly $x0 $l $x1 [expr {$l + $hh}]
    set cy [expr {[hx::rule Rppd.c] + [hx::rule Cnt.a] / 2.0}]
    set d [hx::rule Cnt.d]
    foreach y [list [expr {-$cy}] [expr {$l + $cy}]] {
        hx::draw::cut_row pc [expr {$x0 + $d}] [expr {$x1 - $d}] $y
    }
}

# Metal1 from a head's cuts out to y, M1.c1 past the cut row's inner edge
proc hx::rppd::lead {x0 w l side y} {
    set e [expr {[hx::rule Rppd.c] - [hx::rule M1.c1]}]
    set y0 [expr {$side eq "top" ? $l + $e : -$e}]
    hx::draw::rect metal1 $x0 $y0 [expr {$x0 + $w}] $y
}

# Via1 row across a bar's lead at the centre of a track
proc hx::rppd::vias {x0 w ty} {
    set a [hx::draw::via1_size]
    set e [hx::rule V1.c1]
    set cy [hx::draw::snap [expr {([lindex $ty 0] + [lindex $ty 1]) / 2.0}]]
    set xs [hx::draw::cut_centres [expr {$x0 + $e}] [expr {$x0 + $w - $e}] \
                $a [expr {$a + [hx::rule V1.b]}]]
    foreach cx $xs { hx::draw::cut via1 $cx $cy }
}

proc hx::rppd_array {name params} {
    hx::params::check hx::rppd_array $params
    dict with params {}
    lassign [hx::rppd::form $ratio $na] sb pb
    set nb [expr {$sb * $pb}]
    set slots [hx::rppd::order $na $nb]
    set off [hx::rppd::offset $slots]
    if {abs($off) > 1 + 1e-9} {
        error "hx::rppd_array: A's and B's centroids lie [format %.3f $off] bars apart, more than one"
    }
    hx::build::fresh $name

    # Bars, dummies at both ends
    set row [concat [lrepeat $ndummy D] $slots [lrepeat $ndummy D]]
    set pitch [hx::draw::snap [expr {$w + [hx::rppd::space]}]]
    set n [llength $row]
    for {set i 0} {$i < $n} {incr i} {
        hx::rppd::bar [expr {$i * $pitch}] $w $l
    }

    # Tracks and leads. A's track is the inner one at the top and B's at the
    # bottom, which gives every bar one short and one long lead.
    set which [dict create A,top inner A,bottom outer B,top outer B,bottom inner]
    set devs {}
    set ports {}
    foreach r {A B} p [list 1 $pb] {
        set mine {}
        for {set i 0} {$i < [llength $slots]} {incr i} {
            if {[lindex $slots $i] eq $r} { lappend mine [expr {$i + $ndummy}] }
        }
        set nodes [hx::rppd::nodes $mine $p]
        set s [expr {[llength $nodes] - 1}]
        set j 0
        foreach node $nodes {
            lassign $node side on
            set ty [hx::rppd::track_y $l $side [dict get $which $r,$side]]
            set far [expr {$side eq "top" ? [lindex $ty 1] : [lindex $ty 0]}]
            foreach i $on {
                set x0 [expr {$i * $pitch}]
                hx::rppd::lead $x0 $w $l $side $far
                hx::rppd::vias $x0 $w $ty
            }
            set bx [list [expr {[lindex $on 0] * $pitch}] [lindex $ty 0] \
                        [expr {[lindex $on end] * $pitch + $w}] [lindex $ty 1]]
            hx::draw::rect metal2 {*}$bx
            set net [hx::rppd::net $r $j $s]
            if {$j == 0 || $j == $s} { dict set ports $net $bx }
            incr j
        }

        # Devices
        set k 0
        foreach i $mine {
            set seg [expr {$k / $p}]
            lappend devs [hx::build::res XR$r$k rppd [hx::rppd::net $r $seg $s] \
                              [hx::rppd::net $r [expr {$seg + 1}] $s] VSUB $w $l]
            incr k
        }
    }

    # EXTBlock as a mask hint, because Magic writes none for rppd
    set hh [hx::rppd::head]
    set e [hx::rule Rppd.d]
    set xb [list [expr {-$e}] [expr {-$hh - $e}] \
                [expr {($n - 1) * $pitch + $w + $e}] [expr {$l + $hh + $e}]]
    set hint {}
    foreach v $xb { lappend hint [hx::draw::iu [hx::draw::snap $v]]i }
    property MASKHINTS_EXTBLOCK [join $hint { }]

    # Ring and dummy straps
    set bot [lindex [hx::rppd::track_y $l bottom outer] 0]
    set top [lindex [hx::rppd::track_y $l top outer] 1]
    set bbox [list [lindex $xb 0] $bot [lindex $xb 2] $top]
    set ring [hx::build::ring_around sub VSUB $bbox $tap_w]
    lassign [dict get $ring outer] - oy0 - oy1
    set k 0
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $row $i] ne "D"} { continue }
        hx::rppd::lead [expr {$i * $pitch}] $w $l top $oy1
        hx::rppd::lead [expr {$i * $pitch}] $w $l bottom $oy0
        lappend devs [hx::build::res XRD$k rppd VSUB VSUB VSUB $w $l]
        incr k
    }

    # Ports
    foreach net {A1 A2 B1 B2} { hx::build::bus_port $net [dict get $ports $net] }
    hx::ring::pin $ring
    return [hx::build::finish $name {A1 A2 B1 B2 VSUB} $devs [list $ring]]
}
