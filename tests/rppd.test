# ============================================================================
# rppd.test
# rppd array forms, bar order, netlist and drawn centroids
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::centroids]} { source [file join $hxt::root checks centroids.tcl] }
if {![namespace exists ::ratios]} { source [file join $hxt::root checks ratios.tcl] }

namespace eval rppd_t {
    variable tmp   [hxt::scratch rppd]
    variable list  [file join $tmp cells.tcl]
    variable build [file join $tmp build]
    variable cells [hxt::primitives]
    variable base  [lindex [dict get $cells rppd_s] 1]
}

# ---- Helpers ---------------------------------------------------------------

# Error text of a build of one cell in the scratch folder, and what it left
proc rppd_t::refusal {values} {
    variable list
    variable build
    file delete -force $build
    hxt::cell_list $list [list [list bad hx::rppd_array $values]]
    if {![catch {hx::build::cell bad $list $build} msg]} { return accepted }
    set left [expr {[file exists $build] ? [hxt::files $build] : {}}]
    return [list $msg $left]
}

# Bars of a built GDS from Magic's extraction: {x t1 t2 w l} each, x the
# body's left edge, w and l in 5 nm units
proc rppd_t::bars {cell gds} {
    variable tmp
    set ext [centroids::extracted $cell $gds [file join $tmp ext]]
    set text [hxt::slurp $ext]
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^device rsubckt rppd (-?\d+) .* w=(\d+) l=(\d+) } $line -> x w l]} { continue }
        set names [regexp -all -inline {"[^"]*"} $line]
        lappend out [list $x [string trim [lindex $names end-1] \"] [string trim [lindex $names end] \"] $w $l]
    }
    if {![llength $out]} { error "no rppd device in $ext" }
    return $out
}

# Mean left edge of the bars joined to net a through bars, in 5 nm units,
# and their count. The .ext names one node a net, so every name is its own.
proc rppd_t::centroid {bars a} {
    set as {}
    set net [dict create]
    foreach b $bars {
        lassign $b x t1 t2
        lappend as [list $x $t1 $t2 1 1]
        dict set net $t1 $t1
        dict set net $t2 $t2
    }
    set nets [ratios::reach $as $net $a]
    set sum 0.0
    set n 0
    foreach b $bars {
        lassign $b x t1 t2
        if {$t1 in $nets && $t2 in $nets} {
            set sum [expr {$sum + $x}]
            incr n
        }
    }
    return [list [expr {$sum / $n}] $n]
}

# ---- Forms -----------------------------------------------------------------

# B as sb segments of pb bars: 10.25 x 4 = 41 units; 6.5 x 1 = 13 / 2 takes
# 2 bars a segment; 63 x 1 fills the 64 bars exactly.
foreach {ratio na form} {
    4     2  {8 1}
    10.25 4  {41 1}
    16    1  {16 1}
    1     1  {1 1}
    6.5   1  {13 2}
    2.25  1  {9 4}
    63    1  {63 1}
    31    2  {62 1}
} {
    test rppd-form-$ratio-$na "ratio $ratio with na $na gives B = $form" -body {
        hx::rppd::form $ratio $na
    } -result $form
}

# 10.25 x 1 = 41 / 4 takes 164 bars; 64 x 1 takes 65, one past the limit;
# the nearest to 3.14159 within 64 bars is 13 / 4 (22 / 7 takes 154).
foreach {ratio na nearest} {
    10.25 1 10
    64    1 63
    31.5  2 31
    3.14159 1 3.25
} {
    test rppd-form-refused-$ratio-$na "ratio $ratio with na $na is refused, naming $nearest" -body {
        catch {hx::rppd::form $ratio $na} msg
        expr {[string match "*not made of whole bars within 64 bars. The nearest is $nearest (*" $msg] ? "ok" : $msg}
    } -result ok
}

test rppd-form-refused-writes-nothing {a ratio no whole bars give is refused by the generator and nothing is written} -body {
    lassign [rppd_t::refusal [dict replace $rppd_t::base ratio 10.25 na 1]] msg left
    list [string match "*The nearest is 10 (*" $msg] $left
} -result {1 {}}

test rppd-bars-at-limit {64 active bars build, and 65 are refused with nothing written} -body {
    set at [hxt::cell_list $rppd_t::list [list [list at hx::rppd_array [dict replace $rppd_t::base ratio 63 na 1]]]]
    file delete -force $rppd_t::build
    set built [expr {[catch {hx::build::cell at $at $rppd_t::build}] ? "refused" : "built"}]
    lassign [rppd_t::refusal [dict replace $rppd_t::base ratio 31.5 na 2]] msg left
    list $built [string match "*within 64 bars*" $msg] $left
} -result {built 1 {}}

# ---- Bar order -------------------------------------------------------------

# rppd_s: A's two bars at (i + 0.5) x 10 / 2 = 2.5, rounded down to slot 2,
# and its mirror 7. rppd_m: 45 slots, A at 5, 16 and their mirrors 39, 28.
test rppd-order-s {the order of 2 A bars among 8 B bars, by hand} -body {
    join [hx::rppd::order 2 8] {}
} -result BBABBBBABB

test rppd-order-m {A's slots among 41 B bars, by hand} -body {
    lsearch -all [hx::rppd::order 4 41] A
} -result {5 16 28 39}

test rppd-order-more-a {more A bars than B is an error, because the ratio is at least 1} -body {
    hx::rppd::order 8 2
} -returnCodes error -result {hx::rppd::order: A has more bars than B}

test rppd-order-equal {equal counts mirror about the centre} -body {
    join [hx::rppd::order 2 2] {}
} -result BAAB

# Both counts odd and the row even: the middle bar sits half a slot off, so
# A's centroid lies 2/3 slot from B's (B A B B).
test rppd-order-both-odd {1 A and 3 B: offset -2/3 slot, within one} -body {
    list [join [hx::rppd::order 1 3] {}] [format %.4f [hx::rppd::offset [hx::rppd::order 1 3]]]
} -result {BABB -0.6667}

test rppd-order-offsets {every count pair up to 64 bars, B not the fewer, keeps the centroids within one slot} -body {
    set bad {}
    for {set na 1} {$na <= 32} {incr na} {
        for {set nb $na} {$na + $nb <= 64} {incr nb} {
            set slots [hx::rppd::order $na $nb]
            set off [hx::rppd::offset $slots]
            set even [expr {($na + $nb) % 2 == 1 || ($na % 2 == 0 && $nb % 2 == 0)}]
            if {abs($off) > 1 + 1e-9 || ($even && abs($off) > 1e-9)} { lappend bad "$na:$nb $off" }
            if {[llength [lsearch -all $slots A]] != $na} { lappend bad "$na:$nb A count" }
        }
    }
    set bad
} -result {}

# ---- Nodes -----------------------------------------------------------------

# B of rppd form 13 x 2: node 0 at the bottom joins the first two bars, node
# 1 at the top the first four, and the last node (13, odd) is at the top.
test rppd-nodes-parallel {nodes of 13 segments of 2 bars} -body {
    set nodes [hx::rppd::nodes [lsearch -all [hx::rppd::order 1 26] B] 2]
    list [llength $nodes] [lindex $nodes 0] [lindex $nodes 1 0] \
        [llength [lindex $nodes 1 1]] [lindex $nodes end 0] [llength [lindex $nodes end 1]]
} -result {14 {bottom {0 1}} top 4 top 2}

# ---- Netlist ---------------------------------------------------------------

# rppd_m: A of 4 bars in series A1 A_1 A_2 A_3 A2, B of 41, 2 dummies on VSUB
test rppd-netlist-m {rppd_m's netlist holds 4 A, 41 B and 2 dummy bars, chained by hand} -body {
    set text [hxt::slurp [file join $hxt::root netlists rppd_m.spice]]
    set a [regexp -all -inline -line {^XRA\d+ \S+ \S+} $text]
    list [llength $a] [regexp -all -line {^XRB\d+ } $text] \
        [regexp -all -line {^XRD\d+ VSUB VSUB VSUB rppd w=1u l=10u$} $text] \
        [lmap x $a { lrange $x 1 2 }]
} -result {4 41 2 {{A1 A_1} {A_1 A_2} {A_2 A_3} {A_3 A2}}}

test rppd-netlist-parallel {ratio 2.5 with na 1: B of 5 segments of 2 bars in the netlist} -body {
    set r [hx::rppd_array par [dict replace $rppd_t::base ratio 2.5 na 1]]
    set ends {}
    foreach d [dict get $r devices] {
        if {[string match XRB* [dict get $d name]]} { lappend ends [lrange [dict get $d pins] 0 1] }
    }
    set ends
} -result {{B1 B_1} {B1 B_1} {B_1 B_2} {B_1 B_2} {B_2 B_3} {B_2 B_3} {B_3 B_4} {B_3 B_4} {B_4 B2} {B_4 B2}}

# ---- Drawn layout ----------------------------------------------------------

# Read from Magic's extraction of the flow's GDS: A's and B's bar counts and
# centroids. Every listed size has an odd row or even counts, so the
# centroids coincide.
foreach cell {rppd_s rppd_m rppd_l} {
    test rppd-drawn-centroids-$cell "$cell: A and B as listed, centroids on one another" -body {
        lassign [dict get $rppd_t::cells $cell] gen p
        lassign [hx::rppd::form [dict get $p ratio] [dict get $p na]] sb pb
        set bars [rppd_t::bars $cell [file join $hxt::root build gds $cell.gds]]
        lassign [rppd_t::centroid $bars A1] xa na
        lassign [rppd_t::centroid $bars B1] xb nb
        set pitch [expr {([dict get $p w] + [hx::rppd::space]) / 0.005}]
        list [expr {$na == [dict get $p na]}] [expr {$nb == $sb * $pb}] \
            [format %.3f [expr {($xa - $xb) / $pitch}]]
    } -result {1 1 0.000}
}

# Dummy bars (both ends on VSUB) as {count places size}: a place is the
# bar's index from the row's left end, or from its right end (-1, -2 ...)
# in the right half, and size is 1 when each has the unit's w and l
proc rppd_t::dummies {bars p} {
    set row [lsort -integer -index 0 $bars]
    set n [llength $row]
    set places {}
    set size 1
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $row $i] x t1 t2 w l
        if {$t1 ne "VSUB" || $t2 ne "VSUB"} { continue }
        lappend places [expr {2 * $i < $n ? $i : $i - $n}]
        if {$w * 0.005 != [dict get $p w] || $l * 0.005 != [dict get $p l]} { set size 0 }
    }
    return [list [llength $places] $places $size]
}

# The kit's LVS deck purges these bars from the layout side, so this count
# in the built GDS is what holds them.
foreach cell {rppd_s rppd_m rppd_l} {
    test rppd-drawn-dummies-$cell "$cell: ndummy bars of the unit's size at each end of the row, both ends on VSUB" -body {
        set p [lindex [dict get $rppd_t::cells $cell] 1]
        set bars [rppd_t::bars $cell [file join $hxt::root build gds $cell.gds]]
        set nd [dict get $p ndummy]
        set ends {}
        for {set i 0} {$i < $nd} {incr i} { lappend ends $i }
        for {set i $nd} {$i > 0} {incr i -1} { lappend ends -$i }
        expr {[rppd_t::dummies $bars $p] eq [list [expr {2 * $nd}] $ends 1]}
    } -result 1
}

# The same count on rppd_s drawn with two dummy bars a side
# (tests/cases/kitlvs/cells.tcl), the layout the kit deck passes under the
# rppd_s row
test rppd-drawn-dummies-more {rppd_s drawn with ndummy 2 reads four dummy bars, two at each end} -body {
    set dir [file join $rppd_t::tmp dummy2]
    file delete -force $dir
    hx::build::cell rppd_s [file join $hxt::root tests cases kitlvs cells.tcl] $dir
    set p [dict replace [lindex [dict get $rppd_t::cells rppd_s] 1] ndummy 2]
    rppd_t::dummies [rppd_t::bars rppd_s [file join $dir gds rppd_s.gds]] $p
} -result {4 {0 1 -2 -1} 1}

# ---- Extracted ratio of a parallel form ------------------------------------

# The ratio reader on signoff's extraction of a scratch cell whose B is 13
# series segments of 2 parallel bars
test rppd-extracted-parallel {ratio 6.5 with na 1 (B of 13 segments of 2 bars) reads 6.5 squares over one in the extracted netlist} -body {
    set dir [file join $rppd_t::tmp par]
    file delete -force $dir
    set cl [hxt::cell_list [file join $rppd_t::tmp par.tcl] \
                [list [list rppd_par hx::rppd_array [dict replace $rppd_t::base ratio 6.5 na 1]]]]
    hx::build::cell rppd_par $cl $dir
    set rel [string range $dir [string length $hxt::root/] end]
    set toml [file join $rppd_t::tmp par.toml]
    hxt::spit $toml "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n\[library\]\ncells = \[\"rppd_par\"\]\nlayout = \"$rel/gds/{cell}.gds\"\nschematic = \"$rel/netlists/{cell}.spice\"\nparasitics = \"rc\"\n"
    file delete [file join $hxt::root build extracted rppd_par.spice]
    lassign [hxt::run {} sh -c {cd "$1" && signoff extract "$2" rppd_par} sh $hxt::root $toml] st out
    if {$st} { error "signoff extract: $out" }
    set fig [ratios::measure [hxt::slurp [file join $hxt::root build extracted rppd_par.spice]] rppd_par]
    list [dict get $fig na] [dict get $fig nb] [format %.6f [dict get $fig ratio]]
} -result {1 26 6.500000}

file delete -force $rppd_t::tmp
cleanupTests
