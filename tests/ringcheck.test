# ============================================================================
# ringcheck.test
# Guard-ring check on small drawn fixtures
# ============================================================================
# The fixtures are drawn here, in the Magic of `make test`, with the package's
# own ring band, then damaged by erasing boxes, written to GDS under a scratch
# build folder and checked from there. Lengths are in um.

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
source [file join $hxt::root checks rings.tcl]

namespace eval rct {
    variable tmp [hxt::scratch ringcheck]
    variable build [file join $tmp build]
    file mkdir [file join $build gds] [file join $build rings]
    # Everything a cut removes, by ring kind
    variable cut [dict create \
        sub   {*metal1,*psd,*hvpsd,*ptap,*hvptap} \
        nwell {*metal1,*nsd,*hvnsd,*ntap,*hvntap} ]
    variable kitrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    # The box every single-ring fixture guards, and the tap width
    variable inner {0 0 6 6}
    variable tw 0.6
}

# ---- Fixtures --------------------------------------------------------------

# Draws cell name with the script draw (which returns the ring records in
# declaration order), writes its GDS and its rings file.
proc rct::fixture {name draw} {
    variable build
    hx::build::fresh $name
    set rings [uplevel 1 $draw]
    gds write [file join $build gds $name.gds]
    declare $name $rings
    return $rings
}

proc rct::declare {name rings} {
    variable build
    hxt::spit [file join $build rings $name.rings] \
        [hx::build::rings_text [dict create rings $rings]]
}

proc rct::area {x0 y0 x1 y1} {
    box values [hx::draw::iu $x0]i [hx::draw::iu $y0]i [hx::draw::iu $x1]i [hx::draw::iu $y1]i
}

# Magic's erase and split commands fail when called from a namespace, so
# they run at level 0.
proc rct::wipe {mask x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    foreach t [tech layers $mask] { uplevel #0 [list erase $t] }
}

proc rct::halve {command dir layers x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    foreach t $layers { uplevel #0 [list $command $dir $t] }
}

# A cut taken out and its tap and Metal1 put back
proc rct::uncut {x0 y0 x1 y1} {
    wipe hvpsc $x0 $y0 $x1 $y1
    hx::draw::rect hvpsd $x0 $y0 $x1 $y1
    hx::draw::rect metal1 $x0 $y0 $x1 $y1
}

proc rct::ring {kind {inner ""} {tw ""}} {
    if {$inner eq ""} { set inner $rct::inner }
    if {$tw eq ""} { set tw $rct::tw }
    return [hx::ring::band $kind [expr {$kind eq "sub" ? "VSUB" : "VNW"}] $inner $tw]
}

proc rct::shift {ring dx dy} {
    foreach key {outer inner} {
        lassign [dict get $ring $key] x0 y0 x1 y1
        dict set ring $key [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $ring
}

proc rct::check {name} {
    variable build
    return [ringcheck::cell $name $build]
}

# The point of "open near (x, y)" in a line, or {}
proc rct::near {line} {
    if {[regexp {open near \((-?[0-9.]+), (-?[0-9.]+)\)} $line -> x y]} { return [list $x $y] }
    return {}
}

proc rct::inside {p x0 y0 x1 y1} {
    lassign $p x y
    return [expr {$p ne "" && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}]
}

# ---- Good rings ------------------------------------------------------------

test ringcheck-sub-good "a closed, contacted substrate ring passes" -body {
    rct::fixture rc_sub_good { list [rct::ring sub] }
    rct::check rc_sub_good
} -result {1 {{rc_sub_good ring 1 sub: closed, contacted}}}

test ringcheck-nwell-good "a closed, contacted n-well ring passes" -body {
    rct::fixture rc_nw_good { list [rct::ring nwell] }
    rct::check rc_nw_good
} -result {1 {{rc_nw_good ring 1 nwell: closed, contacted}}}

# DR3: the npn13G2 PCell draws its own substrate tie around each unit.
# Four such ties inside the inner box, one of them touching its edge, and a
# loose tap square: none of them lies in the band, so the ring still passes.
test ringcheck-inner-ties "extra tap pieces inside the inner box do not make a good ring fail (DR3)" -body {
    rct::fixture rc_ties {
        foreach {x y} {0.6 0.6 3.6 0.6 0.6 3.6 3.6 3.6} {
            hx::ring::band sub VSUB [list $x $y [expr {$x + 1.2}] [expr {$y + 1.2}]] 0.3
        }
        hx::draw::rect hvpsd 0 2.8 0.4 3.2
        list [rct::ring sub]
    }
    rct::check rc_ties
} -result {1 {{rc_ties ring 1 sub: closed, contacted}}}

# The kit's own npn13G2 device (Magic's generator, two emitters) with its
# substrate tie and non-Manhattan pieces, in a ring 0.6 um off its edge.
# The tie's tap lies inside the inner box (200 internal units a um).
test ringcheck-npn13g2-inside "a good ring around the kit's npn13G2 device passes (DR3)" -body {
    rct::fixture rc_npn {
        box values 0 0 0 0
        magic::gencell sg13g2::npn13g2 q1 nx 2
        load rc_npn
        select top cell
        set bb [lmap v [box values] {hx::draw::snap $v}]
        select clear
        list [hx::ring::band sub VSUB [hx::draw::grow $bb 0.6] 0.6]
    }
    set layout [ringcheck::layout rc_npn [file join $rct::build gds rc_npn.gds] [file join $rct::tmp npn]]
    set inner [lmap v $bb {expr {int(round($v * 200))}}]
    set ties 0
    foreach r [dict get $layout tap_sub] {
        if {[ringcheck::clip $r $inner] ne ""} { incr ties }
    }
    list [expr {$ties > 0}] [rct::check rc_npn]
} -result {1 {1 {{rc_npn ring 1 sub: closed, contacted}}}}

# DR3 on the array itself: npn_s as built, 25 PCells each with its own
# substrate tie, all inside the declared inner box. Each unit's tie is found
# as tap inside that unit's PCell box, placed at (i px, j py).
test ringcheck-npn-cc "npn_s: every unit's own tie lies inside the inner box, and the ring passes (DR3)" -body {
    foreach d {gds rings} {
        file copy -force [file join $hxt::root build $d npn_s.$d] [file join $rct::build $d npn_s.$d]
    }
    set g [hx::npn::geometry npn13G2_Nx1.geom [hxt::slurp [file join $hxt::root build npn npn13G2_Nx1.geom]]]
    lassign [dict get $g activ] ax0 ay0 ax1 ay1
    set px [expr {$ax1 - $ax0}]
    set py [expr {$ay1 - $ay0}]
    set layout [ringcheck::layout npn_s [file join $rct::build gds npn_s.gds] [file join $rct::tmp npn_cc]]
    set upm [ringcheck::upm]
    set inner [dict get [lindex [ringcheck::read_rings [file join $rct::build rings npn_s.rings] $upm] 0] inner]
    set units 0
    for {set j 0} {$j < 5} {incr j} {
        for {set i 0} {$i < 5} {incr i} {
            lassign [dict get $g bbox] x0 y0 x1 y1
            set box [lmap {v o} [list $x0 [expr {$i * $px}] $y0 [expr {$j * $py}] $x1 [expr {$i * $px}] $y1 [expr {$j * $py}]] {
                expr {int(round(($v + $o) * $upm))}
            }]
            set own 0
            foreach r [dict get $layout tap_sub] {
                set c [ringcheck::clip $r $box]
                if {$c ne "" && [ringcheck::clip $c $inner] eq $c} { set own 1; break }
            }
            incr units $own
        }
    }
    list $units [rct::check npn_s]
} -result {25 {1 {{npn_s ring 1 sub: closed, contacted}}}}

# The check reads the flattened layout: a ring in a subcell placed with an
# offset is found where its top-level boxes say. getcell puts the child's
# bounding box, here its ring's outer box, at the box's lower left corner.
test ringcheck-subcell "a ring drawn in a subcell and placed at an offset passes" -body {
    hx::build::fresh rc_child
    set r [rct::ring sub]
    gds write [file join $rct::build gds rc_child.gds]
    rct::fixture rc_parent {
        box values [hx::draw::iu 20]i [hx::draw::iu 10]i [hx::draw::iu 20]i [hx::draw::iu 10]i
        getcell rc_child
        lassign [dict get $r outer] ox0 oy0
        set r [rct::shift $r [expr {20 - $ox0}] [expr {10 - $oy0}]]
        list $r
    }
    list [rct::check rc_parent] [lmap v [dict get $r outer] {format %.3f $v}]
} -result {{1 {{rc_parent ring 1 sub: closed, contacted}}} {20.000 10.000 27.200 17.200}}

# ---- Cuts ------------------------------------------------------------------

# A full-width cut of the bottom side over 1 um at its middle
test ringcheck-cut-side "a ring cut on a side is open near the cut" -body {
    rct::fixture rc_cut_side {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.5 -0.6 3.5 0
        list $r
    }
    lassign [rct::check rc_cut_side] ok lines
    set line [lindex $lines 0]
    list $ok [string match "rc_cut_side ring 1 sub: open near (3.000, -0.300), uncontacted on side bottom *" $line] $line
} -match glob -result {0 1 *}

test ringcheck-cut-side-nwell "an n-well ring cut on its left side is open near the cut" -body {
    rct::fixture rc_cut_nw {
        set r [rct::ring nwell]
        rct::wipe [dict get $rct::cut nwell] -0.6 2.0 0 3.0
        list $r
    }
    lassign [rct::check rc_cut_nw] ok lines
    list $ok [rct::near [lindex $lines 0]]
} -result {0 {-0.300 2.500}}

# The whole corner square: the bottom and left arms then meet at one point,
# (0, 0), which is no connection.
test ringcheck-cut-corner "a ring cut at a corner, arms left touching at one point, is open" -body {
    rct::fixture rc_cut_corner {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] -0.6 -0.6 0 0
        list $r
    }
    lassign [rct::check rc_cut_corner] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] -0.6 -0.6 0 0] [lindex $lines 0]
} -match glob -result {0 1 *}

test ringcheck-cut-corner-wide "a ring cut across a corner into both arms is open" -body {
    rct::fixture rc_cut_corner_wide {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 5.5 5.5 6.6 6.6
        list $r
    }
    lassign [rct::check rc_cut_corner_wide] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] 5.5 5.5 6.6 6.6]
} -result {0 1}

# A notch from the outer edge to 0.2 of the 0.6 um width, clear of the cuts
# (their lower edge is 0.22 um up): the ring stays one piece and passes.
test ringcheck-notch "a notch narrower than the tap width leaves the ring closed" -body {
    rct::fixture rc_notch {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.5 -0.6 3.5 -0.4
        list $r
    }
    rct::check rc_notch
} -result {1 {{rc_notch ring 1 sub: closed, contacted}}}

# The same notch to 5 nm short of the inner edge, cuts and all: one piece,
# so closed, and its side loses its contacts. The sliver's width is left to
# drc (Act.a); this check tests connection only.
test ringcheck-notch-sliver "a cut that leaves a 5 nm sliver is closed but uncontacted" -body {
    rct::fixture rc_sliver {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.5 -0.6 3.5 -0.005
        list $r
    }
    lassign [rct::check rc_sliver] ok lines
    list $ok [lindex $lines 0]
} -match glob -result {0 {rc_sliver ring 1 sub: closed, uncontacted on side bottom *}}

# ---- Contacts and Metal1 ---------------------------------------------------

# The left column's cuts erased and the side filled with tap and Metal1
# again: only the corner cuts of the bottom and top rows are left on it.
test ringcheck-side-uncontacted "a ring whose left side has no contacts fails as uncontacted" -body {
    rct::fixture rc_nocont {
        set r [rct::ring sub]
        rct::wipe hvpsc -0.6 0 0 6
        hx::draw::rect hvpsd -0.6 0 0 6
        hx::draw::rect metal1 -0.6 0 0 6
        list $r
    }
    lassign [rct::check rc_nocont] ok lines
    list $ok [lindex $lines 0]
} -match glob -result {0 {rc_nocont ring 1 sub: closed, uncontacted on side left (no contact within the pitch 0.410 um near (-0.300, *))}}

# Metal1 erased across the right side between two cuts (their edges at
# 2.91 and 3.09 um): the tap there is bare, the cuts are all kept.
test ringcheck-metal-broken "a side whose Metal1 is broken fails as uncontacted" -body {
    rct::fixture rc_m1 {
        set r [rct::ring sub]
        rct::wipe metal1 6 2.95 6.6 3.05
        list $r
    }
    lassign [rct::check rc_m1] ok lines
    list $ok [lindex $lines 0]
} -result {0 {rc_m1 ring 1 sub: closed, uncontacted on side right (tap without Metal1 near (6.300, 3.000))}}

# Metal1 erased over 1 um of the right side: Magic's erase of metal1 takes
# the cuts there with it and leaves their tap, so both faults show.
test ringcheck-metal-cut-long "Metal1 erased over 1 um of a side fails for its contacts and its Metal1" -body {
    rct::fixture rc_m1_long {
        set r [rct::ring sub]
        rct::wipe metal1 6 2.5 6.6 3.5
        list $r
    }
    lassign [rct::check rc_m1_long] ok lines
    list $ok [lindex $lines 0]
} -result {0 {rc_m1_long ring 1 sub: closed, uncontacted on side right (no contact within the pitch 0.410 um near (6.300, 3.000)), uncontacted on side right (tap without Metal1 near (6.300, 3.000))}}

# The generator's largest cut spacing here is 0.410 um (see
# ringcheck-pitch-hand), at the corner gaps of the side columns; the rows
# keep 0.34 um. Declared 5 nm under it, the left and right sides fail and
# the bottom and top do not; declared equal, all pass.
test ringcheck-pitch-limit "contacts at the declared pitch pass, 5 nm past it fail" -body {
    set r [lindex [rct::fixture rc_pitch { list [rct::ring sub] }] 0]
    set path [file join $rct::build rings rc_pitch.rings]
    set out {}
    foreach p {0.410 0.405} {
        dict set r pitch $p
        hxt::spit $path [hx::build::rings_text [dict create rings [list $r]]]
        lassign [rct::check rc_pitch] ok lines
        lappend out $ok [regsub -all {near \([^)]*\)} [lindex $lines 0] {near ...}]
    }
    set out
} -result {1 {rc_pitch ring 1 sub: closed, contacted} 0 {rc_pitch ring 1 sub: closed, uncontacted on side left (no contact within the pitch 0.405 um near ...), uncontacted on side right (no contact within the pitch 0.405 um near ...)}}

# Hand calculation for a 6 um box and 0.6 um tap (Cnt.a 0.16, Cnt.b 0.18,
# pitch 0.34): the corner cut centres sit 0.3 um in from the outer box, so
# 6.6 um apart; a column's cut edges must lie in 6.6 - 2 (0.08 + 0.18) =
# 6.08 um, which holds floor((6.08 - 0.16) / 0.34) + 1 = 18 cuts spanning
# 17 * 0.34 + 0.16 = 5.94 um; the 0.14 um left is shared, so the corner gap
# is 0.08 + 0.18 + 0.07 + 0.08 = 0.41 um.
test ringcheck-pitch-hand "the recorded largest cut spacing equals the hand calculation" -body {
    format %.3f [dict get [lindex [rct::fixture rc_hand { list [rct::ring sub] }] 0] pitch]
} -result 0.410

# ---- Two rings -------------------------------------------------------------

# Rings A around (0 0 6 6) and B around (10 0 16 6), B cut on its top side,
# declared in both orders
foreach {order cutn goodn} {AB 2 1 BA 1 2} {
    test ringcheck-two-rings-$order "two rings, one cut, declared $order: the cut one is named" -body {
        set recs [rct::fixture rc_two_$order {
            set a [rct::ring sub {0 0 6 6}]
            set b [rct::ring sub {10 0 16 6}]
            rct::wipe [dict get $rct::cut sub] 12.5 6 13.5 6.6
            expr {$order eq "AB" ? [list $a $b] : [list $b $a]}
        }]
        lassign [rct::check rc_two_$order] ok lines
        list $ok [lindex $lines $goodn-1] [rct::near [lindex $lines $cutn-1]] [llength $lines]
    } -result [list 0 "rc_two_$order ring $goodn sub: closed, contacted" {13.000 6.300} 2]
}

# ---- Cuts across the band --------------------------------------------------

# Three steps across the bottom side, each touching the next only at a
# corner point: no tap crosses, so the ring is open.
test ringcheck-stair-cut "a stepped cut whose pieces touch only at corners is open" -body {
    rct::fixture rc_stair {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.5 -0.6 2.9 -0.4
        rct::wipe [dict get $rct::cut sub] 2.9 -0.4 3.3 -0.2
        rct::wipe [dict get $rct::cut sub] 3.3 -0.2 3.7 0
        list $r
    }
    lassign [rct::check rc_stair] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] 2.5 -0.6 3.7 0] [lindex $lines 0]
} -match glob -result {0 1 *}

# A 45 degree slot across the bottom side: the box 2.4 to 3.6 is cleared and
# the tap put back as two triangles, west of x - y = 3.0 and east of
# x - y = 3.6.
test ringcheck-slant-cut "a cut slanted at 45 degrees is open near the cut" -body {
    rct::fixture rc_slant {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.4 -0.6 3.6 0
        rct::halve splitpaint nw {hvpsd metal1} 2.4 -0.6 3.0 0
        rct::halve splitpaint se {hvpsd metal1} 3.0 -0.6 3.6 0
        list $r
    }
    lassign [rct::check rc_slant] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] 2.4 -0.6 3.6 0] [lindex $lines 0]
} -match glob -result {0 1 *}

# Tap and Metal1 removed from a 0.1 by 0.4 window between two bottom cuts
# (their edges at 2.74 and 2.92), tap left all round the window
test ringcheck-island "a hole inside a side, clear of the cuts, leaves the ring closed and contacted" -body {
    rct::fixture rc_island {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.78 -0.5 2.88 -0.1
        list $r
    }
    rct::check rc_island
} -result {1 {{rc_island ring 1 sub: closed, contacted}}}

# ---- Tap of the wrong kind -------------------------------------------------

test ringcheck-ntap-in-sub "a substrate ring bridged with n+ tap is open" -body {
    rct::fixture rc_ntap {
        set r [rct::ring sub]
        rct::wipe [dict get $rct::cut sub] 2.5 -0.6 3.5 0
        hx::draw::rect hvnsd 2.5 -0.6 3.5 0
        hx::draw::rect metal1 2.5 -0.6 3.5 0
        list $r
    }
    lassign [rct::check rc_ntap] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] 2.5 -0.6 3.5 0] [lindex $lines 0]
} -match glob -result {0 1 *}

test ringcheck-ptap-in-nwell "an n-well ring bridged with p+ tap is open" -body {
    rct::fixture rc_ptap {
        set r [rct::ring nwell]
        rct::wipe [dict get $rct::cut nwell] -0.6 2.5 0 3.5
        hx::draw::rect hvpsd -0.6 2.5 0 3.5
        hx::draw::rect metal1 -0.6 2.5 0 3.5
        list $r
    }
    lassign [rct::check rc_ptap] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] -0.6 2.5 0 3.5] [lindex $lines 0]
} -match glob -result {0 1 *}

# The n-well taken away under 1 um of the left side: the n+ there no longer
# ties the well, so the well ring is broken.
test ringcheck-nwell-gap "an n-well ring whose well is cut under one side is open" -body {
    rct::fixture rc_wellgap {
        set r [rct::ring nwell]
        rct::wipe nwell -1.3 2.5 0 3.5
        list $r
    }
    lassign [rct::check rc_wellgap] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] -0.6 2.5 0 3.5] [lindex $lines 0]
} -match glob -result {0 1 *}

test ringcheck-declared-kind "a good substrate ring declared as an n-well ring fails" -body {
    set r [lindex [rct::fixture rc_kind { list [rct::ring sub] }] 0]
    dict set r kind nwell
    rct::declare rc_kind [list $r]
    lassign [rct::check rc_kind] ok lines
    list $ok [string match "rc_kind ring 1 nwell: open near *" [lindex $lines 0]]
} -result {0 1}

# ---- Declared boxes --------------------------------------------------------

# The declared band takes in 0.5 um of bare field outside the tap. The
# record no longer describes the ring drawn, so the ring fails, and the line
# says so beside the contact gaps that the shifted centre line shows.
test ringcheck-outer-larger "a ring declared with an outer box 0.5 um too large fails as off its edges" -body {
    set r [lindex [rct::fixture rc_big { list [rct::ring sub] }] 0]
    dict set r outer {-1.1 -1.1 7.1 7.1}
    rct::declare rc_big [list $r]
    lassign [rct::check rc_big] ok lines
    list $ok [regexp -all {declared outer edge not met by the tap on side} [lindex $lines 0]]
} -result {0 4}

test ringcheck-outer-smaller "a good ring declared with an outer box 0.1 um too small passes" -body {
    set r [lindex [rct::fixture rc_small { list [rct::ring sub] }] 0]
    dict set r outer {-0.5 -0.5 6.5 6.5}
    rct::declare rc_small [list $r]
    rct::check rc_small
} -result {1 {{rc_small ring 1 sub: closed, contacted}}}

# ---- Shared sides ----------------------------------------------------------

# A around (0 0 6 6) and B around (6.6 0 12.6 6) share the band 6.0 to 6.6.
test ringcheck-shared-side "two rings sharing a side both pass" -body {
    rct::fixture rc_shared {
        list [rct::ring sub {0 0 6 6}] [rct::ring sub {6.6 0 12.6 6}]
    }
    rct::check rc_shared
} -result {1 {{rc_shared ring 1 sub: closed, contacted} {rc_shared ring 2 sub: closed, contacted}}}

test ringcheck-shared-side-cut "a cut in a shared side opens both rings, near the cut" -body {
    rct::fixture rc_shared_cut {
        set a [rct::ring sub {0 0 6 6}]
        set b [rct::ring sub {6.6 0 12.6 6}]
        rct::wipe [dict get $rct::cut sub] 6.0 2.5 6.6 3.5
        list $a $b
    }
    lassign [rct::check rc_shared_cut] ok lines
    list $ok [llength $lines] \
        [rct::inside [rct::near [lindex $lines 0]] 6.0 2.5 6.6 3.5] \
        [rct::inside [rct::near [lindex $lines 1]] 6.0 2.5 6.6 3.5] \
        [string match "*uncontacted on side right*" [lindex $lines 0]] \
        [string match "*uncontacted on side left*" [lindex $lines 1]]
} -result {0 2 1 1 1 1}

# ---- Missing cuts ----------------------------------------------------------

# The bottom row holds cuts at -0.40, -0.06, 0.28, ... 6.40 (step 0.34) on
# y = -0.3; the one at 3.00 is taken out, leaving a 0.68 um spacing.
test ringcheck-row-cut "one cut missing from the bottom row is uncontacted there" -body {
    rct::fixture rc_rowcut {
        set r [rct::ring sub]
        rct::uncut 2.92 -0.38 3.08 -0.22
        list $r
    }
    rct::check rc_rowcut
} -result {0 {{rc_rowcut ring 1 sub: closed, uncontacted on side bottom (no contact within the pitch 0.410 um near (3.000, -0.300))}}}

# The corner cut at (-0.40, -0.30) ends both the bottom row and the left
# column.
test ringcheck-corner-cut "a missing corner cut leaves the bottom and left sides uncontacted" -body {
    rct::fixture rc_cornercut {
        set r [rct::ring sub]
        rct::uncut -0.48 -0.38 -0.32 -0.22
        list $r
    }
    lassign [rct::check rc_cornercut] ok lines
    list $ok [lindex $lines 0]
} -match glob -result {0 {rc_cornercut ring 1 sub: closed, uncontacted on side bottom (*), uncontacted on side left (*)}}

# The bottom cuts between the corners replaced by cuts at 0.0, 0.5, ... 6.0
# that overlap the band by only 20 nm. Their spacing is past the 0.41 um
# pitch, and the first and last lie 0.4 um from the corner cuts.
test ringcheck-cuts-straddling "cuts 0.5 um apart overlapping the band by 20 nm leave the side uncontacted" -body {
    rct::fixture rc_straddle {
        set r [rct::ring sub]
        rct::uncut -0.2 -0.6 6.2 0
        for {set k 0} {$k <= 12} {incr k} {
            set x [expr {0.5 * $k}]
            hx::draw::rect hvpsc [expr {$x - 0.08}] -0.74 [expr {$x + 0.08}] -0.58
        }
        list $r
    }
    lassign [rct::check rc_straddle] ok lines
    list $ok [lindex $lines 0]
} -match glob -result {0 {rc_straddle ring 1 sub: closed, uncontacted on side bottom (*)}}

test ringcheck-cuts-outside "cuts just outside the band do not contact the side" -body {
    rct::fixture rc_outside {
        set r [rct::ring sub]
        rct::uncut -0.2 -0.6 6.2 0
        for {set k 1} {$k <= 19} {incr k} {
            set x [expr {-0.4 + 0.34 * $k}]
            hx::draw::rect hvpsc [expr {$x - 0.08}] -0.76 [expr {$x + 0.08}] -0.6
        }
        list $r
    }
    lassign [rct::check rc_outside] ok lines
    list $ok [lindex $lines 0]
} -match glob -result {0 {rc_outside ring 1 sub: closed, uncontacted on side bottom (*)}}

# ---- Metal1 ----------------------------------------------------------------

# Metal1 erased between two cuts on the left side and between two on the top
test ringcheck-bare-two-sides "tap bare on two sides names both sides" -body {
    rct::fixture rc_bare2 {
        set r [rct::ring sub]
        rct::wipe metal1 -0.6 2.95 0 3.05
        rct::wipe metal1 3.12 6 3.22 6.6
        list $r
    }
    lassign [rct::check rc_bare2] ok lines
    set line [lindex $lines 0]
    list $ok [string match "*side left (tap without Metal1*" $line] \
        [string match "*side top (tap without Metal1*" $line] $line
} -match glob -result {0 1 1 *}

# Via1 stacked on the right column's cuts below y = 3 under a Metal2 strap
test ringcheck-via-partial "Via1 and Metal2 over part of a side leave a good ring passing" -body {
    rct::fixture rc_via {
        set r [rct::ring sub]
        hx::draw::rect metal2 6.0 0 6.6 3.0
        foreach y {0.11 0.45 0.79 1.13 1.47 1.81 2.15 2.49 2.83} {
            hx::draw::cut via1 6.3 $y
        }
        list $r
    }
    rct::check rc_via
} -result {1 {{rc_via ring 1 sub: closed, contacted}}}

# ---- Shapes ----------------------------------------------------------------

# Each outer corner cut off at 45 degrees over 0.2 um, clear of the corner
# cut (its outer corner lies at x + y = -0.86, the chamfer at -1.0)
test ringcheck-chamfer "a good ring with chamfered outer corners passes" -body {
    rct::fixture rc_chamfer {
        set r [rct::ring sub]
        set layers [tech layers hvpsd,metal1]
        rct::halve spliterase sw $layers -0.6 -0.6 -0.4 -0.4
        rct::halve spliterase se $layers 6.4 -0.6 6.6 -0.4
        rct::halve spliterase nw $layers -0.6 6.4 -0.4 6.6
        rct::halve spliterase ne $layers 6.4 6.4 6.6 6.6
        list $r
    }
    rct::check rc_chamfer
} -result {1 {{rc_chamfer ring 1 sub: closed, contacted}}}

test ringcheck-wide-tap "a good ring of 5 um tap passes" -body {
    rct::fixture rc_wide { list [rct::ring sub {0 0 20 20} 5] }
    rct::check rc_wide
} -match glob -result {1 {{rc_wide ring 1 sub: closed, contacted}}}

test ringcheck-wide-tap-cut "a ring of 5 um tap cut across its left side is open there" -body {
    rct::fixture rc_wide_cut {
        set r [rct::ring sub {0 0 20 20} 5]
        rct::wipe [dict get $rct::cut sub] -5 8 0 9
        list $r
    }
    lassign [rct::check rc_wide_cut] ok lines
    list $ok [rct::inside [rct::near [lindex $lines 0]] -5 8 0 9] [lindex $lines 0]
} -match glob -result {0 1 *}

# ---- Subcells --------------------------------------------------------------

# A symmetric ring keeps its boxes in every orientation: placed with its
# bounding box at (20, 10), outer (20 10 27.2 17.2) and inner
# (20.6 10.6 26.6 16.6).
test ringcheck-child-orient "a good ring in a rotated or mirrored subcell passes" -body {
    set out {}
    foreach orient {90 180 270 h v 90h} {
        # The check clears every cell of the GDS it reads, the child included.
        hx::build::fresh rc_orient_child
        set r [rct::shift [rct::ring sub] 20.6 10.6]
        set name rc_orient_[string map {h m} $orient]
        rct::fixture $name {
            rct::area 20 10 20 10
            getcell rc_orient_child $orient
            list $r
        }
        lappend out [lindex [rct::check $name] 0]
    }
    set out
} -result {1 1 1 1 1 1}

# The child is cut at (3.0, -0.3) on its bottom side. Magic's 90 turns
# (x, y) into (y, -x), so the cut lands on the parent's left side at
# (20.3, 13.6).
test ringcheck-child-rotated-cut "a cut in a rotated subcell ring is reported where it lands" -body {
    hx::build::fresh rc_child_cut
    set r [rct::ring sub]
    rct::wipe [dict get $rct::cut sub] 2.5 -0.6 3.5 0
    set r [rct::shift $r 20.6 10.6]
    rct::fixture rc_rot_cut {
        rct::area 20 10 20 10
        getcell rc_child_cut 90
        list $r
    }
    lassign [rct::check rc_rot_cut] ok lines
    set line [lindex $lines 0]
    list $ok [rct::inside [rct::near $line] 20 13.1 20.6 14.1] \
        [string match "*uncontacted on side left*" $line] $line
} -match glob -result {0 1 1 *}

# ---- Large rings -----------------------------------------------------------

test ringcheck-large "a good 500 um ring passes" -body {
    rct::fixture rc_large { list [rct::ring sub {0 0 500 500}] }
    rct::check rc_large
} -result {1 {{rc_large ring 1 sub: closed, contacted}}}

# Notches 0.5 um wide and 0.1 um deep every 2 um in the outer edge of every
# side of a 200 um ring, clear of the cuts: still closed and contacted.
test ringcheck-large-notched "a notched 200 um ring passes" -body {
    rct::fixture rc_notched {
        set r [rct::ring sub {0 0 200 200}]
        set mask [dict get $rct::cut sub]
        for {set x 1} {$x < 199} {incr x 2} {
            rct::wipe $mask $x -0.6 [expr {$x + 0.5}] -0.5
            rct::wipe $mask $x 200.5 [expr {$x + 0.5}] 200.6
            rct::wipe $mask -0.6 $x -0.5 [expr {$x + 0.5}]
            rct::wipe $mask 200.5 $x 200.6 [expr {$x + 0.5}]
        }
        list $r
    }
    rct::check rc_notched
} -result {1 {{rc_notched ring 1 sub: closed, contacted}}}

# ---- Foreign grid ----------------------------------------------------------

# A Metal2 square at (20.001, 0.001) is written into the stream by the test, off the
# 5 nm grid, so Magic rescales its input while reading. The records are the
# GDS's own: BOUNDARY, LAYER 10, DATATYPE 0, XY and ENDEL before ENDSTR.
test ringcheck-off-grid "a good ring in a GDS with a shape off the 5 nm grid passes" -body {
    rct::fixture rc_offgrid { list [rct::ring sub] }
    set path [file join $rct::build gds rc_offgrid.gds]
    set f [open $path rb]; set data [read $f]; close $f
    set xy {20001 1 20501 1 20501 501 20001 501 20001 1}
    set element [binary format SccSccSSccSSccI10Scc 4 0x08 0 6 0x0d 2 10 6 0x0e 2 0 44 0x10 3 $xy 4 0x11 0]
    set at [string last [binary format Scc 4 0x07 0] $data]
    set f [open $path wb]
    puts -nonewline $f "[string range $data 0 $at-1]$element[string range $data $at end]"
    close $f
    list [rct::check rc_offgrid] [ringcheck::upm]
} -result {{1 {{rc_offgrid ring 1 sub: closed, contacted}}} 200}

# ---- Inputs ----------------------------------------------------------------

test ringcheck-rings-missing "a missing rings file fails with a line naming the cell" -body {
    rct::fixture rc_norings { list [rct::ring sub] }
    file delete [file join $rct::build rings rc_norings.rings]
    rct::check rc_norings
} -match glob -result {0 {{rc_norings: no rings file */rings/rc_norings.rings}}}

test ringcheck-rings-empty "an empty rings file fails" -body {
    rct::fixture rc_empty { list [rct::ring sub] }
    hxt::spit [file join $rct::build rings rc_empty.rings] ""
    rct::check rc_empty
} -match glob -result {0 {{rc_empty: rings file * declares no ring}}}

test ringcheck-rings-comment-only "a rings file of its header line only fails" -body {
    rct::fixture rc_header { list }
    rct::check rc_header
} -match glob -result {0 {{rc_header: rings file * declares no ring}}}

test ringcheck-rings-garbled "a word where a number goes fails, naming the field" -body {
    rct::fixture rc_garbled { list [rct::ring sub] }
    set path [file join $rct::build rings rc_garbled.rings]
    set text [hxt::slurp $path]
    hxt::spit $path [regsub {(\nsub VSUB \S+) \S+} $text {\1 wide}]
    rct::check rc_garbled
} -match glob -result {0 {{rc_garbled: * line 2: 'wide' where outer_y0 (a number in um) goes}}}

test ringcheck-rings-short "a ring line with a field missing fails" -body {
    rct::fixture rc_short { list [rct::ring sub] }
    set path [file join $rct::build rings rc_short.rings]
    hxt::spit $path [regsub { \S+\n$} [hxt::slurp $path] "\n"]
    rct::check rc_short
} -match glob -result {0 {{rc_short: * line 2: 11 fields wanted *}}}

test ringcheck-rings-kind "an unknown ring kind fails" -body {
    rct::fixture rc_kind { list [rct::ring sub] }
    set path [file join $rct::build rings rc_kind.rings]
    hxt::spit $path [string map {"\nsub " "\npwell "} [hxt::slurp $path]]
    rct::check rc_kind
} -match glob -result {0 {{rc_kind: * ring kind 'pwell' is neither sub nor nwell}}}

test ringcheck-rings-boxes "an inner box not inside the outer box fails" -body {
    rct::fixture rc_boxes { list [rct::ring sub] }
    hxt::spit [file join $rct::build rings rc_boxes.rings] \
        "sub VSUB 0 0 6 6 -0.6 -0.6 6.6 6.6 0.41\n"
    rct::check rc_boxes
} -match glob -result {0 {{rc_boxes: * line 1: the outer box does not strictly contain the inner box}}}

test ringcheck-gds-missing "a missing GDS fails with a line naming the cell" -body {
    rct::fixture rc_nogds { list [rct::ring sub] }
    file delete [file join $rct::build gds rc_nogds.gds]
    rct::check rc_nogds
} -match glob -result {0 {{rc_nogds: no GDS */gds/rc_nogds.gds (is the cell built?)}}}

test ringcheck-gds-garbage "a file that is no GDS stream fails" -body {
    rct::fixture rc_junk { list [rct::ring sub] }
    hxt::spit [file join $rct::build gds rc_junk.gds] "not a stream\n"
    rct::check rc_junk
} -match glob -result {0 {{rc_junk: GDS * does not start with a HEADER record}}}

test ringcheck-gds-truncated "a GDS cut short fails" -body {
    rct::fixture rc_trunc { list [rct::ring sub] }
    set path [file join $rct::build gds rc_trunc.gds]
    set f [open $path rb]; set data [read $f]; close $f
    set f [open $path wb]; puts -nonewline $f [string range $data 0 end-40]; close $f
    rct::check rc_trunc
} -match glob -result {0 {{rc_trunc: GDS * before ENDLIB}}}

test ringcheck-gds-other-cell "a GDS without the listed cell fails" -body {
    rct::fixture rc_other { list [rct::ring sub] }
    file copy -force [file join $rct::build gds rc_sub_good.gds] [file join $rct::build gds rc_other.gds]
    rct::check rc_other
} -match glob -result {0 {{rc_other: GDS * has no cell rc_other (it has: rc_sub_good)}}}

test ringcheck-mag-garbled "a flat copy with a line that is no rectangle fails" -body {
    set path [file join $rct::tmp garbled.mag]
    hxt::spit $path "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\nrect 0 0 ten 10\n<< end >>\n"
    list [catch {ringcheck::read_mag $path 2} msg] $msg
} -match glob -result {1 {* line 5: 'rect 0 0 ten 10' in section metal1 is not a rectangle}}

test ringcheck-mag-triangle "a triangle in a flat copy is dropped, the rectangles kept" -body {
    set path [file join $rct::tmp tri.mag]
    hxt::spit $path "magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\ntri 10 0 20 10 nw\n<< end >>\n"
    ringcheck::read_mag $path 2
} -result {metal1 {{0 0 10 10}}}

# Magic writes a .mag in lambda (10 nm here) when every coordinate allows,
# and in internal units (5 nm) with a line "magscale 1 2" when not.
test ringcheck-mag-scale "a flat copy's coordinates come back in internal units, with or without magscale" -body {
    set path [file join $rct::tmp scale.mag]
    set out {}
    foreach head {"" "magscale 1 2\n"} {
        hxt::spit $path "magic\ntech ihp-sg13g2\n${head}<< metal1 >>\nrect -3 0 10 7\n<< end >>\n"
        lappend out [dict get [ringcheck::read_mag $path 2] metal1]
    }
    set out
} -result {{{-6 0 20 14}} {{-3 0 10 7}}}

# ---- Geometry --------------------------------------------------------------

# Rectangles in internal units: a square ring 10 wide around (0 0 100 100)
namespace eval rct {
    variable sq_outer {-10 -10 110 110}
    variable sq_inner {0 0 100 100}
    variable sq [list {-10 -10 110 0} {-10 100 110 110} {-10 0 0 100} {100 0 110 100}]
}

test ringcheck-geom-closed "the four sides of a square ring enclose the box" -body {
    ringcheck::gap [ringcheck::strips $rct::sq] $rct::sq_outer $rct::sq_inner
} -result {}

test ringcheck-geom-corner-touch "arms meeting only at a corner point leave a gap there" -body {
    set r [list {0 -10 110 0} {-10 100 110 110} {-10 0 0 100} {100 0 110 100}]
    ringcheck::gap [ringcheck::strips $r] $rct::sq_outer $rct::sq_inner
} -result {-5.0 -5.0}

test ringcheck-geom-empty "a band with no tap is open" -body {
    expr {[ringcheck::gap {} $rct::sq_outer $rct::sq_inner] ne ""}
} -result 1

test ringcheck-geom-union-orders "interval union is the same whatever the order" -body {
    list [ringcheck::union1 {{0 5} {5 9} {20 30}}] [ringcheck::union1 {{20 30} {5 9} {0 5}}] \
         [ringcheck::union1 {{0 10} {2 3}}] [ringcheck::union1 {{2 3} {0 10}}]
} -result {{0 9 20 30} {0 9 20 30} {0 10} {0 10}}

test ringcheck-geom-andnot "tap less Metal1 leaves only the bare part" -body {
    set tap [ringcheck::strips {{0 0 100 10}}]
    set m1 [ringcheck::strips {{0 0 40 10} {60 0 100 10} {40 0 60 4}}]
    ringcheck::andnot $tap $m1
} -result {{4 10 {40 60}}}

# Cuts of 16 at centres 8, 42, 76 along a side spanning 0 to 76: with pitch
# 34 every point is covered; with the middle cut moved up by 1, the first
# centre spacing is 35 and fails, and moved down by 1, the second does.
test ringcheck-geom-contact-gaps "a gap one unit past the pitch fails, on either side of a cut" -body {
    set out {}
    foreach mid {34 35 33} {
        set cuts [list {0 -8 16 8} [list $mid -8 [expr {$mid + 16}] 8] {68 -8 84 8}]
        lappend out [lsearch -all -inline -index 0 \
            [ringcheck::contact_gaps $cuts {-8 -8 84 84} {8 8 68 68} 34] bottom]
    }
    set out
} -result {{} {{bottom 25.5 0.0}} {{bottom 58.5 0.0}}}

# ---- Whole check -----------------------------------------------------------

proc rct::listed {name cells} {
    variable tmp
    set path [file join $tmp $name.tcl]
    set text "# written by tests/ringcheck.test\n"
    foreach c $cells { append text "hx::cell $c hx::ring {}\n" }
    hxt::spit $path $text
    return $path
}

proc rct::whole {list} {
    variable build
    variable kitrc
    lassign [hxt::run [list HX_LIST $list HX_BUILD $build] \
        magic -dnull -noconsole -rcfile $kitrc [file join $hxt::root checks ringcheck.tcl]] status out
    set lines [lsearch -all -inline -regexp [split $out \n] {^(rc_|ringcheck: )}]
    return [list $status $lines]
}

test ringcheck-whole-good "the check over good cells exits 0 with a line a ring" -body {
    rct::whole [rct::listed good {rc_sub_good rc_nw_good}]
} -match glob -result {0 {{rc_sub_good ring 1 sub: closed, contacted} {rc_nw_good ring 1 nwell: closed, contacted} {ringcheck: 2 cells, 2 rings read, 0 cells failed *}}}

test ringcheck-whole-cut "the check over a list with one cut ring exits 1" -body {
    lassign [rct::whole [rct::listed cut {rc_sub_good rc_cut_side}]] status lines
    list $status [lindex $lines end]
} -match glob -result {1 {ringcheck: 2 cells, 2 rings read, 1 cells failed *}}

test ringcheck-whole-unbuilt "a listed cell with no GDS exits 1 and is named" -body {
    lassign [rct::whole [rct::listed unbuilt {rc_sub_good rc_never_built}]] status lines
    list $status [lindex $lines 1]
} -match glob -result {1 {rc_never_built: no GDS *}}

test ringcheck-whole-no-list "a missing cell list exits 1" -body {
    lassign [rct::whole [file join $rct::tmp nolist.tcl]] status lines
    list $status [string match "ringcheck: cell list * unreadable*" [lindex $lines 0]]
} -result {1 1}

test ringcheck-whole-empty-list "a cell list naming no cell exits 1" -body {
    rct::whole [rct::listed none {}]
} -match glob -result {1 {{ringcheck: cell list * names no cell}}}

file delete -force $rct::tmp
cleanupTests
