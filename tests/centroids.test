# ============================================================================
# centroids.test
# Mirror centroid reader against faults and a hand count
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
source [file join $hxt::root checks centroids.tcl]

namespace eval cnt {
    variable tmp [hxt::scratch centroids]
    variable build [file join $tmp build]
    file mkdir [file join $build gds]
    variable built [file join $hxt::root build gds]
    variable kitrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # Unit slots of mirror_s (bits 4, nref 3, nbase 4, w 1, l 1) left to
    # right, as hx::mirror::order 3 4 4 gave them
    variable order {b3 base b2 b3 ref b1 b3 base b2 b3 ref b0 b3 b2 base b3 b1 ref b3 b2 base b3}

    # Finger pitch of mirror_s, the contact column width Cnt.a + 2 Cnt.f
    # (0.16 + 2 x 0.11 = 0.38 um, hervex/rules.tcl) plus l = 1 um
    variable pitch 1.38

    # Head of a .ext file as Magic writes it for the kit (5 nm units)
    variable head "timestamp 0\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\n"
}

# ---- Helpers ---------------------------------------------------------------

proc cnt::check {cell} {
    variable build
    variable tmp
    return [centroids::cell $cell [file join $build gds $cell.gds] [file join $tmp ext]]
}

# A pmos finger line of a .ext, gate left edge x and length l in 5 nm units
proc cnt::finger {x l gate t1 t2} {
    return "device msubckt sg13_hv_pmos $x 0 [expr {$x + 1}] 1 l=$l w=200 \"VNW\" \"$gate\" 400 0 \"$t1\" 200 7600,276 \"$t2\" 200 7600,276\n"
}

# Group -> {fingers offset_um} from the unit order. The drain column of slot
# s lies (s - (N-1)/2) * 2 pitches from the row centre, and a unit's two
# fingers are centred on it.
proc cnt::hand {order pitch} {
    set n [llength $order]
    set fingers [dict create]
    set sum [dict create]
    set s 0
    foreach g $order {
        dict incr fingers $g 2
        if {![dict exists $sum $g]} { dict set sum $g 0.0 }
        dict set sum $g [expr {[dict get $sum $g] + ($s - ($n - 1) / 2.0) * 2 * $pitch}]
        incr s
    }
    set out [dict create pitch $pitch]
    dict for {g k} $fingers {
        dict set out $g [list $k [expr {[dict get $sum $g] / ($k / 2)}]]
    }
    return $out
}

# What of the reader's figures differs from the hand figures (pitch and
# offsets by more than 1 nm, finger counts at all), groups sorted by name
proc cnt::compare {figures hand} {
    set bad {}
    if {abs([dict get $figures pitch] - [dict get $hand pitch]) > 0.001} { lappend bad pitch }
    set groups [dict get $figures groups]
    foreach g [lsort -unique [concat [dict keys $groups] [dict keys [dict remove $hand pitch]]]] {
        if {![dict exists $groups $g] || ![dict exists $hand $g]} { lappend bad $g; continue }
        lassign [dict get $groups $g] net k um
        lassign [dict get $hand $g] hk hum
        if {$k != $hk || abs($um - $hum) > 0.001} { lappend bad $g }
    }
    return $bad
}

proc cnt::swap {hand a b} {
    set av [dict get $hand $a]
    dict set hand $a [dict get $hand $b]
    dict set hand $b $av
    return $hand
}

proc cnt::whole {cells} {
    variable tmp
    variable build
    variable kitrc
    set list [hxt::cell_list [file join $tmp list.tcl] $cells]
    lassign [hxt::run [list HX_LIST $list HX_BUILD $build] \
        magic -dnull -noconsole -rcfile $kitrc [file join $hxt::root checks centroids.tcl]] status out
    set lines [lsearch -all -inline -regexp [split $out \n] {^(cn_|mirror_|centroids: )}]
    return [list $status $lines [file exists [file join $build centroids pmos_mirror_centroids.md]]]
}

# ---- Layout faults ---------------------------------------------------------

test centroids-gds-missing "a missing GDS fails with a line naming the cell" -body {
    cnt::check cn_nogds
} -match glob -result {0 {{cn_nogds: no GDS */gds/cn_nogds.gds (is the cell built?)}} {}}

test centroids-gds-garbled "a GDS of a few bytes of text fails with a line naming the cell" -body {
    hxt::spit [file join $cnt::build gds cn_junk.gds] "not a stream\n"
    cnt::check cn_junk
} -match glob -result {0 {{cn_junk: GDS * does not start with a HEADER record}} {}}

test centroids-gds-other-cell "a GDS without the cell fails with a line naming the cell" -body {
    file copy -force [file join $cnt::built pair_s.gds] [file join $cnt::build gds cn_other.gds]
    cnt::check cn_other
} -match glob -result {0 {{cn_other: GDS * has no cell cn_other (it has: *pair_s)}} {}}

# ---- Extraction text -------------------------------------------------------

test centroids-ext-fields "a finger line gives its gate's left edge, length, gate and terminals" -body {
    centroids::parse_ext "$cnt::head[cnt::finger 68 200 G S D0][cnt::finger 344 200 G D0 S]"
} -result {200.0 {{68 0 200 G S D0} {344 0 200 G D0 S}}}

test centroids-ext-no-devices "a .ext with no device lines fails with a line naming the cell" -body {
    centroids::judge cn_text bad.ext "${cnt::head}node \"S\" 0 0 0 0 space 0 0\n"
} -result {0 {{cn_text: bad.ext: no device lines}} {}}

test centroids-ext-garbled "a device line that does not parse fails with a line naming the cell" -body {
    centroids::judge cn_text bad.ext "$cnt::head[cnt::finger 68 200 G S D0]device msubckt sg13_hv_pmos 344 0 345 1 l=200 w=200 \"VNW\" \"G\"\n"
} -result {0 {{cn_text: bad.ext: line 7: device line does not parse as an sg13_hv_pmos finger: 'device msubckt sg13_hv_pmos 344 0 345 1 l=200 w=200 "VNW" "G"'}} {}}

test centroids-ext-terminals "a finger between two drain nets fails" -body {
    centroids::judge cn_text bad.ext "$cnt::head[cnt::finger 68 200 G S D0][cnt::finger 344 200 G D0 DR]"
} -result {0 {{cn_text: bad.ext: finger at x = 1.720 um has terminals 'D0' and 'DR', not S and one group net}} {}}

test centroids-ext-pitch "a gate pitch that changes along the row fails" -body {
    centroids::judge cn_text bad.ext "$cnt::head[cnt::finger 68 200 G S D0][cnt::finger 344 200 G D0 S][cnt::finger 622 200 G S D0]"
} -result {0 {{cn_text: bad.ext: unequal gate pitch: neighbouring gate centres 1.380 um, 1.390 um apart}} {}}

# One switched unit, S D0 OUT D0 S under gates G T0 T0 G: the switch fingers
# are counted apart and the two mirror fingers make b0, centred
test centroids-ext-switches "switch fingers are counted apart from the groups" -body {
    set text $cnt::head
    foreach x {68 344 620 896} gate {G T0 T0 G} t1 {S D0 OUT D0} t2 {D0 OUT D0 S} {
        append text [cnt::finger $x 200 $gate $t1 $t2]
    }
    lassign [centroids::judge cn_text sw.ext $text] ok lines figures
    list $ok [dict get $figures switches] [dict get $figures active] [dict get $figures groups]
} -result {1 2 2 {b0 {D0 2 0.0 0.0}}}

test centroids-ext-gate "a finger whose gate is no mirror, dummy or switch net fails" -body {
    centroids::judge cn_text bad.ext "$cnt::head[cnt::finger 68 200 G S D0][cnt::finger 344 200 X D0 S]"
} -result {0 {{cn_text: bad.ext: finger at x = 1.720 um has gate 'X', neither G, VNW nor a switch gate}} {}}

# ---- Hand count ------------------------------------------------------------

test centroids-order-literal "the unit order written here is the generator's for mirror_s" -body {
    hx::mirror::order 3 4 4
} -result $cnt::order

test centroids-hand-mirror_s "the built mirror_s reads as the hand count of its unit order, within 1 nm" -body {
    lassign [centroids::cell mirror_s [file join $cnt::built mirror_s.gds] [file join $cnt::tmp ext]] ok lines figures
    list $ok [cnt::compare $figures [cnt::hand $cnt::order $cnt::pitch]]
} -result {1 {}}

test centroids-hand-tight "the comparison catches a doubled pitch and two swapped groups" -body {
    set figures [lindex [centroids::cell mirror_s [file join $cnt::built mirror_s.gds] [file join $cnt::tmp ext]] 2]
    set hand [cnt::hand $cnt::order $cnt::pitch]
    list [cnt::compare $figures [cnt::hand $cnt::order [expr {2 * $cnt::pitch}]]] \
         [cnt::compare $figures [cnt::swap $hand b0 ref]]
} -result {{pitch b0 ref} {b0 ref}}

# ---- Whole check -----------------------------------------------------------

test centroids-whole-good "the check over a built mirror exits 0 and writes the report" -body {
    file copy -force [file join $cnt::built mirror_s.gds] [file join $cnt::build gds mirror_s.gds]
    lassign [cnt::whole [list [list mirror_s hx::pmos_mirror [lindex [dict get [hxt::primitives] mirror_s] 1]]]] status lines written
    set text [hxt::slurp [file join $cnt::build centroids pmos_mirror_centroids.md]]
    list $status $lines $written [lindex [split $text \n] 0]
} -match glob -result {0 {{mirror_s: 44 active fingers in 6 groups, 2 dummies, pitch 1.380 um} {centroids: 1 mirrors, 0 failed *}} 1 {Generated by `make centroids` (checks/centroids.tcl) from build/gds, copied here by `make reports`; do not edit.}}

test centroids-whole-unbuilt "a listed mirror with no GDS exits 1, is named and leaves no report" -body {
    set params [lindex [dict get [hxt::primitives] mirror_s] 1]
    cnt::whole [list [list mirror_s hx::pmos_mirror $params] [list cn_never_built hx::pmos_mirror $params]]
} -match glob -result {1 {{mirror_s: *} {cn_never_built: no GDS * (is the cell built?)} {centroids: 2 mirrors, 1 failed *}} 0}

test centroids-whole-no-mirror "a cell list with no mirror exits 1" -body {
    cnt::whole [list [list ring_sub_s hx::ring {kind sub}]]
} -match glob -result {1 {{centroids: cell list * lists no hx::pmos_mirror cell}} 0}

file delete -force $cnt::tmp
cleanupTests
