# ============================================================================
# benches.test
# Netlisted testbenches that signoff runs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A deck must define no copy of a cell it measures, because signoff supplies
# the extracted cells and a copy left in the deck could be the one simulated
# (design review DR2). It must also print the figures its rows read. The
# summary holds the uncommented .subckt names, the cells of the x lines (last
# word) and the printed figures. A missing deck is an error.
proc deck_summary {path} {
    if {![file exists $path]} { error "no netlisted bench $path" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set defs {}
    set cells {}
    set prints {}
    foreach line $lines {
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> n]} { lappend defs $n }
        if {[regexp -nocase {^x\S*\s.*\s(\S+)\s*$} $t -> c]} { lappend cells $c }
        if {[regexp {^print\s+(\S+)} $t -> p]} { lappend prints $p }
    }
    return [dict create defs $defs cells [lsort $cells] prints [lsort $prints]]
}

# Figures that the rows of signoff/primitives.toml and its limits read from
# one bench
proc row_figures {bench} {
    set out {}
    foreach name {primitives.toml primitives.limits.toml} {
        set f [open [file join $::root signoff $name]]
        set text [read $f]
        close $f
        foreach {- figure} [regexp -all -inline -line "^\\s*figure\\s*=\\s*\"$bench\\.(\\S+)\"" $text] {
            lappend out $figure
        }
    }
    return [lsort $out]
}

# ---- Pair deck -------------------------------------------------------------

test benches-pair-defines-no-cell {the pair deck defines no subcircuit} -body {
    dict get [deck_summary [file join $root build benches pair.spice]] defs
} -result {}

test benches-pair-instantiates-three-sizes {the pair deck uses pair_s, _m, _l} -body {
    dict get [deck_summary [file join $root build benches pair.spice]] cells
} -result {pair_l pair_m pair_s}

test benches-pair-prints-row-figures {the pair deck prints the offset and drain capacitance figures} -body {
    dict get [deck_summary [file join $root build benches pair.spice]] prints
} -result {cd1_l_ff cd1_m_ff cd1_s_ff cd2_l_ff cd2_m_ff cd2_s_ff cd_mismatch_l_pct cd_mismatch_m_pct cd_mismatch_s_pct vos_l_uv vos_m_uv vos_s_uv}

# ---- PMOS and two-row pair deck --------------------------------------------

test benches-ppair-defines-no-cell {the ppair deck defines no subcircuit} -body {
    dict get [deck_summary [file join $root build benches ppair.spice]] defs
} -result {}

test benches-ppair-instantiates-four-cells {the ppair deck uses ppair_s, _m, _l and pairx_m, once each} -body {
    dict get [deck_summary [file join $root build benches ppair.spice]] cells
} -result {pairx_m ppair_l ppair_m ppair_s}

# The ppair rows' figures that the deck prints (the sigma rows read the
# offsets again, so each name is listed once)
test benches-ppair-prints-row-figures {the ppair deck prints every figure its rows read} -body {
    set prints [dict get [deck_summary [file join $root build benches ppair.spice]] prints]
    set printed {}
    foreach figure [lsort -unique [row_figures ppair]] {
        if {$figure in $prints} { lappend printed $figure }
    }
    set printed
} -result {cd1_l_ff cd1_m_ff cd1_s_ff cd1_xm_ff cd2_l_ff cd2_m_ff cd2_s_ff cd2_xm_ff cd_mismatch_l_pct cd_mismatch_m_pct cd_mismatch_s_pct cd_mismatch_xm_pct vos_l_uv vos_m_uv vos_s_uv vos_xm_uv}

# ---- Mirror deck -----------------------------------------------------------

test benches-mirror-defines-no-cell {the mirror deck defines no subcircuit} -body {
    dict get [deck_summary [file join $root build benches mirror.spice]] defs
} -result {}

test benches-mirror-instantiates-three-sizes {the mirror deck uses mirror_s, _m, _l} -body {
    dict get [deck_summary [file join $root build benches mirror.spice]] cells
} -result {mirror_l mirror_m mirror_s}

# The rows' figures that the deck prints. A row whose figure is not printed
# is missing from the list.
test benches-mirror-prints-row-figures {the mirror deck prints every figure its rows read} -body {
    set prints [dict get [deck_summary [file join $root build benches mirror.spice]] prints]
    set printed {}
    foreach figure [row_figures mirror] {
        if {$figure in $prints} { lappend printed $figure }
    }
    set printed
} -result {dnl_lsb ratio_err_l_pct ratio_err_m_pct ratio_err_s_pct}

# ---- rppd deck -------------------------------------------------------------

test benches-rppd-defines-no-cell {the rppd deck defines no subcircuit} -body {
    dict get [deck_summary [file join $root build benches rppd.spice]] defs
} -result {}

test benches-rppd-instantiates-three-sizes {the rppd deck uses rppd_s, _m, _l} -body {
    dict get [deck_summary [file join $root build benches rppd.spice]] cells
} -result {rppd_l rppd_m rppd_s}

test benches-rppd-prints-row-figures {the rppd deck prints every figure its rows read} -body {
    set prints [dict get [deck_summary [file join $root build benches rppd.spice]] prints]
    set printed {}
    foreach figure [row_figures rppd] {
        if {$figure in $prints} { lappend printed $figure }
    }
    set printed
} -result {ratio_err_l_pct ratio_err_m_pct ratio_err_s_pct}

# ---- Reader ----------------------------------------------------------------

test benches-reader-catches-copy {a deck with a copy of a cell is seen} -setup {
    set tmp [file join $root build tests benches_copy.spice]
    file mkdir [file dirname $tmp]
    set f [open $tmp w]
    puts $f "* bench\n.subckt pair_s D1 D2 G1 G2 S VSUB\n.ends\nx1 a b c d e 0 pair_s\n.end"
    close $f
} -body {
    dict get [deck_summary $tmp] defs
} -cleanup { file delete $tmp } -result {pair_s}

# Any subcircuit instance is listed, so an extra or misnamed cell shows
test benches-reader-lists-every-instance {every x line's cell is listed, twice if used twice} -setup {
    set tmp [file join $root build tests benches_extra.spice]
    file mkdir [file dirname $tmp]
    set f [open $tmp w]
    puts $f "* bench\nx1 a b c d e 0 pairx_m\nx2 a b c d e 0 pairx_m\nx3 a b c d e VDD spare_cell\n.end"
    close $f
} -body {
    dict get [deck_summary $tmp] cells
} -cleanup { file delete $tmp } -result {pairx_m pairx_m spare_cell}

test benches-reader-missing-deck {a missing deck is an error, not an empty summary} -body {
    deck_summary [file join $root build benches no_such_bench.spice]
} -returnCodes error -match glob -result {no netlisted bench *}

cleanupTests
