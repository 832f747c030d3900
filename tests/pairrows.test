# ============================================================================
# pairrows.test
# Pair row reader against planted layouts and a hand count
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
source [file join $hxt::root checks pairrows.tcl]

namespace eval prt {
    variable tmp [hxt::scratch pairrows]
    variable build [file join $tmp build]
    file mkdir [file join $build gds]
    variable built [file join $hxt::root build gds]
    variable kitrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

    # Listed parameters of the cells used, from cells/primitives.tcl
    variable listed [hxt::primitives]

    # Hand count of pairx_m (nf 4, ndummy 1, rows 2): nf / rows = 2 fingers
    # a side in each row, ndummy = 1 dummy at each end, the bottom row one
    # unit A B B A and the top row one unit B A A B. The bottom row's end
    # columns are A's drain D1, the top row's B's drain D2, and each row's
    # dummies share the end column beside them.
    variable hand {
        rows {
            {pattern dABBAd A 2 B 2 dummies 2 ends {D1 D1} drains D1}
            {pattern dBAABd A 2 B 2 dummies 2 ends {D2 D2} drains D2}
        }
        offsets {A {0.0 0.0} B {0.0 0.0}}
    }

    # Head of a .ext file as Magic writes it for the kit (5 nm units), and
    # one in 0.01 nm units for the cases at the 1 nm limit
    variable head "timestamp 0\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.5\n"
    variable fine "timestamp 0\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice()\nscale 1000 1 0.001\n"

    # Finger sizes {pitch l w} in each unit: pairx_m's in 5 nm units, and
    # the same in 0.01 nm units
    variable coarse_size {476 400 1000}
    variable fine_size {238000 200000 500000}

    # Column nets of pairx_m's rows as drawn
    variable bottom {dABBAd {VSUB D1 S D2 S D1 VSUB}}
    variable top    {dBAABd {VSUB D2 S D1 S D2 VSUB}}
    variable pairx  {nf 4 ndummy 1 rows 2}
    variable single {nf 2 ndummy 1 rows 1}
}

# ---- Helpers ---------------------------------------------------------------

proc prt::check {cell {generator hx::nmos_pair} {params {nf 4 ndummy 1 rows 2}}} {
    variable build
    variable tmp
    return [pairrows::cell $cell $generator $params [file join $build gds $cell.gds] [file join $tmp ext]]
}

# A finger line of a .ext, gate lower left x y in the file's units
proc prt::finger {x y l w gate t1 t2 {model sg13_hv_nmos} {bulk VSUB}} {
    return "device msubckt $model $x $y [expr {$x + 1}] [expr {$y + 1}] l=$l w=$w \"$bulk\" \"$gate\" 800 0 \"$t1\" $w 38000,1076 \"$t2\" $w 38000,1076\n"
}

# The finger lines of one row at height y: a pattern of A, B and d, the
# nets of its columns, the sizes {pitch l w} and changes {index {l dl w dw}}
# of single fingers
proc prt::row {y pattern cols size {changes {}}} {
    lassign $size pitch l w
    set out ""
    set i 0
    foreach s [split $pattern ""] {
        set gate [string map {A G1 B G2 d VSUB} $s]
        set dl 0
        set dw 0
        if {[dict exists $changes $i]} {
            set c [dict get $changes $i]
            if {[dict exists $c l]} { set dl [dict get $c l] }
            if {[dict exists $c w]} { set dw [dict get $c w] }
        }
        append out [finger [expr {$i * $pitch}] $y [expr {$l + $dl}] [expr {$w + $dw}] \
                        $gate [lindex $cols $i] [lindex $cols $i+1]]
        incr i
    }
    return $out
}

# pairx_m's two rows in 5 nm units, as the check reads them from the GDS
proc prt::pairx_text {} {
    variable head
    variable bottom
    variable top
    variable coarse_size
    return "$head[row 0 {*}$bottom $coarse_size][row 2100 {*}$top $coarse_size]"
}

proc prt::judge {text params} {
    return [pairrows::judge pr_text hx::nmos_pair $params t.ext $text]
}

# The differences named in a judged line, as a list, or {} when it passed
proc prt::differs {result} {
    set line [lindex $result 1 0]
    if {![regexp {: differs: (.*)$} $line -> bad]} { return {} }
    return [split [string map {", " \x01} $bad] \x01]
}

# What of the check's figures differs from the hand figures: counts,
# patterns and nets at all, offsets by more than 1 nm
proc prt::against {figures hand} {
    set bad {}
    set got [dict get $figures rows]
    set want [dict get $hand rows]
    if {[llength $got] != [llength $want]} { lappend bad rows }
    foreach g $got w $want r [lsearch -all $want *] {
        if {$g eq "" || $w eq ""} { break }
        foreach key {pattern A B dummies ends drains} {
            if {[dict get $g $key] ne [dict get $w $key]} { lappend bad "row $r $key" }
        }
    }
    foreach s {A B} {
        foreach a [dict get $figures offsets $s] b [dict get $hand offsets $s] axis {x y} {
            if {abs($a - $b) > 0.001} { lappend bad "$s $axis" }
        }
    }
    return $bad
}

# The whole check in a child Magic over a cell list of the entries given,
# with build folder dir: {status lines report-written}
proc prt::whole {entries dir} {
    variable tmp
    variable kitrc
    set list [hxt::cell_list [file join $tmp list_[file tail $dir].tcl] $entries]
    lassign [hxt::run [list HX_LIST $list HX_BUILD $dir] \
        magic -dnull -noconsole -rcfile $kitrc [file join $hxt::root checks pairrows.tcl]] status out
    return [list $status [lines $dir $out] [file exists [file join $dir pairrows pair_rows.md]]]
}

# The check's lines from BUILD/pairrows/check.txt, because Magic's own
# output shares stdout. Without that file, the tail of Magic's output.
proc prt::lines {dir out} {
    set path [file join $dir pairrows check.txt]
    if {![file exists $path]} { return [list "no check.txt" {*}[lrange [split $out \n] end-10 end]] }
    return [split [string trimright [hxt::slurp $path] \n] \n]
}

# pairx_m built in a child Magic from a scratch copy of the repository with
# a fault patch applied, then the whole check on it
proc prt::planted {patch} {
    variable tmp
    variable kitrc
    variable listed
    set copy [file join $tmp $patch]
    file delete -force $copy
    file mkdir $copy
    foreach p {hervex flow cells} {
        file copy [file join $hxt::root $p] [file join $copy $p]
    }
    exec patch -p1 -d $copy -i [file join $hxt::root tests faults $patch.patch]
    set build [file join $copy build]
    set list [hxt::cell_list [file join $copy list.tcl] [list [list pairx_m {*}[dict get $listed pairx_m]]]]
    lassign [hxt::run [list HX_LIST $list HX_BUILD $build HX_CELLS pairx_m] \
        magic -dnull -noconsole -rcfile $kitrc [file join $copy flow make_cell.tcl]] status out
    if {$status || ![string match "*make_cell: pairx_m built*" $out]} {
        error "pairx_m from the $patch copy was not built: $out"
    }
    lassign [hxt::run [list HX_LIST $list HX_BUILD $build] \
        magic -dnull -noconsole -rcfile $kitrc [file join $hxt::root checks pairrows.tcl]] status out
    return [list $status [lines $build $out]]
}

# ---- Built cells -----------------------------------------------------------

test pairrows-hand-pairx_m "the built pairx_m reads as the hand count of its parameters" -body {
    lassign [dict get $prt::listed pairx_m] generator params
    lassign [pairrows::cell pairx_m $generator $params [file join $prt::built pairx_m.gds] \
                 [file join $prt::tmp ext]] ok lines figures
    list $ok [prt::against $figures $prt::hand] [string match "*: as listed" [lindex $lines 0]]
} -result {1 {} 1}

test pairrows-hand-tight "the hand comparison catches swapped rows and a centroid moved 2 nm" -body {
    lassign [dict get $prt::listed pairx_m] generator params
    set figures [lindex [pairrows::cell pairx_m $generator $params [file join $prt::built pairx_m.gds] \
                             [file join $prt::tmp ext]] 2]
    set swapped [dict create rows [lreverse [dict get $prt::hand rows]] offsets [dict get $prt::hand offsets]]
    set moved $prt::hand
    dict set moved offsets B {0.0 0.002}
    list [prt::against $figures $swapped] [prt::against $figures $moved]
} -result {{{row 0 pattern} {row 0 ends} {row 0 drains} {row 1 pattern} {row 1 ends} {row 1 drains}} {{B y}}}

test pairrows-one-row-pair_m "the built pair_m passes as one row with D1 at both ends" -body {
    lassign [dict get $prt::listed pair_m] generator params
    lassign [pairrows::cell pair_m $generator $params [file join $prt::built pair_m.gds] \
                 [file join $prt::tmp ext]] ok lines figures
    list $ok $lines
} -result {1 {{pair_m: row 0 dABBAABBAd (A 4, B 4, dummies 2, ends D1 D1, dummy drains D1), centroids A (0.000, 0.000) B (0.000, 0.000) um: as listed}}}

# ---- Planted layouts -------------------------------------------------------

test pairrows-planted-rows-swapped "pairx_m with its rows swapped fails, naming D2 at the bottom row's ends" -body {
    lassign [prt::planted pair_rows_swapped] status lines
    set line [lindex $lines 0]
    list $status [llength $lines] \
        [string match "*row 0 ends D2 D2 (D1 D1 wanted)*" $line] \
        [string match "*row 0 dummy drains D2 (D1 wanted)*" $line] \
        [string match "*row 1 ends D1 D1 (D2 D2 wanted)*" $line] \
        [string match "pairrows: 1 pairs, 1 failed *" [lindex $lines 1]]
} -result {1 2 1 1 1 1}

test pairrows-planted-row-shift "pairx_m with its top row rotated by one finger fails, naming the centroids" -body {
    lassign [prt::planted pair_row_shift] status lines
    set line [lindex $lines 0]
    list $status [llength $lines] \
        [string match "*centroids A (-1.190, 0.000) B (1.190, 0.000) um: differs: *" $line] \
        [string match "*A's centroid 2.3800 um left of B's" $line] \
        [string match "pairrows: 1 pairs, 1 failed *" [lindex $lines 1]]
} -result {1 2 1 1 1}

# ---- Inputs ----------------------------------------------------------------

test pairrows-gds-missing "a missing GDS fails with a line naming the cell" -body {
    prt::check pr_nogds
} -match glob -result {0 {{pr_nogds: no GDS */gds/pr_nogds.gds (is the cell built?)}} {}}

test pairrows-gds-garbled "a GDS of a few bytes of text fails with a line naming the cell" -body {
    hxt::spit [file join $prt::build gds pr_junk.gds] "not a stream\n"
    prt::check pr_junk
} -match glob -result {0 {{pr_junk: GDS * does not start with a HEADER record}} {}}

test pairrows-gds-other-cell "a GDS without the cell fails with a line naming the cell" -body {
    file copy -force [file join $prt::built pair_s.gds] [file join $prt::build gds pr_other.gds]
    prt::check pr_other
} -match glob -result {0 {{pr_other: GDS * has no cell pr_other (it has: *pair_s)}} {}}

test pairrows-ext-garbled "a device line cut short fails, naming its line" -body {
    set text "[prt::pairx_text]device msubckt sg13_hv_nmos 68 0 69 1 l=400 w=1000 \"VSUB\" \"G1\"\n"
    prt::judge $text $prt::pairx
} -result {0 {{pr_text: t.ext: line 18: device line does not parse as an sg13_hv_nmos finger: 'device msubckt sg13_hv_nmos 68 0 69 1 l=400 w=1000 "VSUB" "G1"'}} {}}

test pairrows-ext-no-scale "a .ext without its scale line fails" -body {
    prt::judge [string map [list "scale 1000 1 0.5\n" ""] [prt::pairx_text]] $prt::pairx
} -result {0 {{pr_text: t.ext: no scale line}} {}}

test pairrows-ext-no-devices "a .ext with no device lines fails" -body {
    prt::judge "${prt::head}node \"S\" 0 0 0 0 space 0 0\n" $prt::pairx
} -result {0 {{pr_text: t.ext: no device lines}} {}}

test pairrows-ext-other-model "PMOS fingers read for an NMOS pair fail" -body {
    set text "$prt::head[prt::finger 0 0 400 1000 G1 D1 S sg13_hv_pmos VNW]"
    prt::judge $text $prt::pairx
} -match glob -result {0 {{pr_text: t.ext: line 6: device line does not parse as an sg13_hv_nmos finger: *}} {}}

test pairrows-ext-gate "a finger whose gate is neither side's nor the bulk fails" -body {
    set text [string map {{"VSUB" "G2" 800 0 "S" 1000 38000,1076 "D2"} {"VSUB" "X" 800 0 "S" 1000 38000,1076 "D2"}} [prt::pairx_text]]
    prt::judge $text $prt::pairx
} -result {0 {{pr_text: t.ext: finger at (4.760, 0.000) um has gate 'X', neither G1, G2 nor VSUB}} {}}

test pairrows-ext-other-bulk "an NMOS dummy with its gate on VNW fails as a gate of neither side" -body {
    set text "$prt::head[prt::finger 0 0 400 1000 VNW VSUB D1][prt::row 0 dABBAd {VSUB D1 S D2 S D1 VSUB} $prt::coarse_size]"
    prt::judge $text $prt::single
} -result {0 {{pr_text: t.ext: finger at (0.000, 0.000) um has gate 'VNW', neither G1, G2 nor VSUB}} {}}

test pairrows-ext-terminals "a G1 finger on D2 fails" -body {
    prt::judge "$prt::head[prt::row 0 dABBAd {VSUB D2 S D2 S D1 VSUB} $prt::coarse_size]" $prt::single
} -result {0 {{pr_text: t.ext: finger at (2.380, 0.000) um has gate G1 and terminals 'D2' and 'S', not D1 and S}} {}}

test pairrows-missing-finger "pairx_m with one B finger gone from the bottom row fails, naming the count" -body {
    set lines [split [prt::pairx_text] \n]
    set text [join [lreplace $lines 7 7] \n]
    list [lindex [prt::judge $text $prt::pairx] 0] [prt::differs [prt::judge $text $prt::pairx]]
} -result {0 {{row 0 B fingers 1 (2 wanted)} {A's centroid 0.3967 um left of B's} {A's centroid 1.7500 um below B's}}}

test pairrows-ext-pmos "a PMOS pair's fingers read with VNW as the bulk" -body {
    set text $prt::head
    foreach s [split dABBAd ""] t1 {VNW D1 S D2 S D1} t2 {D1 S D2 S D1 VNW} x {0 476 952 1428 1904 2380} {
        append text [prt::finger $x 0 400 1000 [string map {A G1 B G2 d VNW} $s] $t1 $t2 sg13_hv_pmos VNW]
    }
    lindex [pairrows::judge pr_text hx::pmos_pair $prt::single t.ext $text] 1
} -result {{pr_text: row 0 dABBAd (A 2, B 2, dummies 2, ends D1 D1, dummy drains D1), centroids A (0.000, 0.000) B (0.000, 0.000) um: as listed}}

# ---- Picks and orders ------------------------------------------------------

test pairrows-order-free "line order and terminal order in the .ext do not change the figures" -body {
    set text [prt::pairx_text]
    set lines [lsearch -all -inline -glob [split $text \n] device*]
    set flipped [lmap l $lines {
        regsub {("[^"]*" \d+ \S+) ("[^"]*" \d+ \S+)$} $l {\2 \1}
    }]
    set other "$prt::head[join [lreverse $flipped] \n]\n"
    list [expr {$flipped ne $lines}] [expr {[prt::judge $text $prt::pairx] eq [prt::judge $other $prt::pairx]}] \
        [lindex [prt::judge $other $prt::pairx] 0]
} -result {1 1 1}

test pairrows-rows-count "one row where two are listed, and two where one is, both fail" -body {
    set one "$prt::head[prt::row 0 {*}$prt::bottom $prt::coarse_size]"
    list [prt::differs [prt::judge $one $prt::pairx]] \
         [prt::differs [prt::judge [prt::pairx_text] {nf 4 ndummy 1 rows 1}]]
} -result {{{rows 1 (2 wanted)} {A fingers in all 2 (4 wanted)} {B fingers in all 2 (4 wanted)}} {{rows 2 (1 wanted)} {row 0 A fingers 2 (4 wanted)} {row 0 B fingers 2 (4 wanted)}}}

test pairrows-finger-count "fewer fingers than listed and more than listed both fail" -body {
    set two "$prt::head[prt::row 0 {*}$prt::bottom $prt::coarse_size]"
    set four "$prt::head[prt::row 0 dABBAABBAd {VSUB D1 S D2 S D1 S D2 S D1 VSUB} $prt::coarse_size]"
    list [prt::differs [prt::judge $two {nf 4 ndummy 1 rows 1}]] \
         [prt::differs [prt::judge $four {nf 2 ndummy 1 rows 1}]] \
         [prt::differs [prt::judge $two {nf 2 ndummy 2 rows 1}]] \
         [prt::differs [prt::judge $four {nf 4 ndummy 1 rows 1}]]
} -result {{{row 0 A fingers 2 (4 wanted)} {row 0 B fingers 2 (4 wanted)}} {{row 0 A fingers 4 (2 wanted)} {row 0 B fingers 4 (2 wanted)}} {{row 0 dummies 2 (4 wanted)}} {}}

test pairrows-ends-each "a wrong net at either end of a row is read at that end" -body {
    set left "$prt::head[prt::row 0 dBAABBAd {VSUB D2 S D1 S D2 S D1 VSUB} $prt::coarse_size]"
    set right "$prt::head[prt::row 0 dABBAABd {VSUB D1 S D2 S D1 S D2 VSUB} $prt::coarse_size]"
    set p {nf 3 ndummy 1 rows 1}
    list [lsearch -inline -glob [prt::differs [prt::judge $left $p]] {row 0 ends*}] \
         [lsearch -inline -glob [prt::differs [prt::judge $right $p]] {row 0 ends*}]
} -result {{row 0 ends D2 D1 (D1 D1 wanted)} {row 0 ends D1 D2 (D1 D1 wanted)}}

test pairrows-centroid-x-limit "A 1 nm from B in x passes, 1.1 nm fails, either side" -body {
    set out {}
    foreach change {{1 {l 400}} {1 {l 440}} {2 {l 440}}} {
        lassign $change i c
        set text "$prt::fine[prt::row 0 {*}$prt::bottom $prt::fine_size [dict create $i $c]]"
        lappend out [prt::differs [prt::judge $text $prt::single]]
    }
    set out
} -result {{} {{A's centroid 0.0011 um right of B's}} {{A's centroid 0.0011 um left of B's}}}

test pairrows-centroid-y-limit "A 1 nm from B in y passes, 1.1 nm fails, either side" -body {
    set out {}
    foreach change {{1 {w 400}} {1 {w 440}} {2 {w 440}}} {
        lassign $change i c
        set text "$prt::fine[prt::row 0 {*}$prt::bottom $prt::fine_size [dict create $i $c]]"
        lappend out [prt::differs [prt::judge $text $prt::single]]
    }
    set out
} -result {{} {{A's centroid 0.0011 um above B's}} {{A's centroid 0.0011 um below B's}}}

test pairrows-centroid-rows "a top row of A B B A over A B B A leaves the centroids equal but fails on the row" -body {
    set text "$prt::head[prt::row 0 {*}$prt::bottom $prt::coarse_size][prt::row 2100 {*}$prt::bottom $prt::coarse_size]"
    prt::differs [prt::judge $text $prt::pairx]
} -result {{row 1 pattern dABBAd (dBAABd wanted)} {row 1 ends D1 D1 (D2 D2 wanted)} {row 1 dummy drains D1 (D2 wanted)}}

test pairrows-columns-disagree "neighbours that put two nets in the column between them fail" -body {
    set text $prt::head
    foreach x {0 476 952 1428} gate {VSUB G1 G1 VSUB} t1 {VSUB S D1 VSUB} t2 {S D1 S D1} {
        append text [prt::finger $x 0 400 1000 $gate $t1 $t2]
    }
    prt::judge $text $prt::single
} -result {0 {{pr_text: t.ext: fingers at (2.380, 0.000) um and (4.760, 0.000) um put 'D1' and 'S' in the column between them}} {}}

test pairrows-columns-both-sides "a finger whose neighbours put one net on both its sides fails" -body {
    set text $prt::head
    foreach x {0 476 952} gate {VSUB G1 VSUB} t1 {VSUB D1 D1} t2 {D1 S VSUB} {
        append text [prt::finger $x 0 400 1000 $gate $t1 $t2]
    }
    prt::judge $text $prt::single
} -result {0 {{pr_text: t.ext: finger at (2.380, 0.000) um has terminals 'D1' and 'S', but its neighbours put 'D1' and 'D1' beside it}} {}}

test pairrows-one-side "a row of side A only fails for want of a side B finger" -body {
    prt::judge "$prt::head[prt::row 0 dAAd {VSUB D1 S D1 VSUB} $prt::coarse_size]" $prt::single
} -result {0 {{pr_text: t.ext: no side B finger}} {}}

# ---- Whole check -----------------------------------------------------------

test pairrows-whole-good "the check over built pairs of both kinds exits 0 and writes the report" -body {
    set build [file join $prt::tmp whole_good]
    file mkdir [file join $build gds]
    set entries {}
    foreach cell {pair_m pairx_m ppair_l} {
        file copy -force [file join $prt::built $cell.gds] [file join $build gds $cell.gds]
        lappend entries [list $cell {*}[dict get $prt::listed $cell]]
    }
    lassign [prt::whole $entries $build] status lines written
    set text [hxt::slurp [file join $build pairrows pair_rows.md]]
    list $status [llength $lines] [lindex $lines end] $written [lindex [split $text \n] 0]
} -match glob -result {0 4 {pairrows: 3 pairs, 0 failed *} 1 {Generated by `make pairrows` (checks/pairrows.tcl) from build/gds, copied here by `make reports`; do not edit.}}

test pairrows-whole-unbuilt "a listed pair with no GDS exits 1, is named and leaves no report" -body {
    set build [file join $prt::tmp whole_unbuilt]
    file mkdir [file join $build gds]
    file copy -force [file join $prt::built pair_m.gds] [file join $build gds pair_m.gds]
    set params [lindex [dict get $prt::listed pair_m] 1]
    prt::whole [list [list pair_m hx::nmos_pair $params] [list pr_never_built hx::pmos_pair $params]] $build
} -match glob -result {1 {{pair_m: * as listed} {pr_never_built: no GDS * (is the cell built?)} {pairrows: 2 pairs, 1 failed *}} 0}

test pairrows-whole-no-pair "a cell list with no pair exits 1" -body {
    set build [file join $prt::tmp whole_none]
    file mkdir $build
    prt::whole [list [list ring_sub_s hx::ring {kind sub}]] $build
} -match glob -result {1 {{pairrows: cell list * lists no hx::nmos_pair or hx::pmos_pair cell}} 0}

test pairrows-whole-no-list "a cell list that does not exist exits 1" -body {
    set build [file join $prt::tmp whole_nolist]
    file mkdir $build
    lassign [hxt::run [list HX_LIST [file join $prt::tmp nolist.tcl] HX_BUILD $build] \
        magic -dnull -noconsole -rcfile $prt::kitrc [file join $hxt::root checks pairrows.tcl]] status out
    list $status [prt::lines $build $out]
} -match glob -result {1 {{pairrows: cell list */nolist.tcl unreadable: *}}}

file delete -force $prt::tmp
cleanupTests
