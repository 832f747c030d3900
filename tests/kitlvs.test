# ============================================================================
# kitlvs.test
# Kit LVS reader against the deck's own outputs
# ============================================================================
# The databases in tests/fixtures/kitlvs are the kit deck's output, remade by
# tests/fixtures/kitlvs/make.sh. The run folders, exit statuses, pending
# lists and broken databases are written here into a scratch folder.

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::kitlvs]} { source [file join $hxt::root checks kitlvs.tcl] }

namespace eval kitlvs_t {
    variable tmp [hxt::scratch kitlvs]
    variable fix [file join $hxt::root tests fixtures kitlvs]
    variable dash \u2014
    variable n 0
    # the netlist each fixture's run compared, as tests/fixtures/kitlvs/make.sh runs it
    variable netlist [dict create \
        ring_sub_s.match  netlists/ring_sub_s.cdl \
        ring_sub_s.w      tests/cases/kitlvs/ring_sub_s_w.cdl \
        ring_sub_s.xform  netlists/ring_sub_s.spice \
        ring_nw_s.match   netlists/ring_nw_s.cdl \
        ring_nw_s.l       tests/cases/kitlvs/ring_nw_s_l.cdl \
        rppd_s.dummies    netlists/rppd_s.cdl \
        rppd_s.bar        tests/cases/kitlvs/rppd_s_bar.cdl \
        pair_s.swap       tests/cases/kitlvs/pair_s_swap.cdl \
        mirror_s.rename   tests/cases/kitlvs/mirror_s_rename.cdl \
        pair_s.extra      tests/cases/kitlvs/pair_s_extra.cdl \
        npn_s.dummy15     tests/cases/kitlvs/npn_s_dummy15.cdl \
        rppd_s.dummy2     netlists/rppd_s.cdl]
    # a pending list with no kitlvs: row
    variable none "# no rows\nunbuilt:x  something not built\n"
    # what the deck's mismatch on ring_sub_s.w differs in, as the reader
    # prints it, and a row quoting it
    variable w_differs "devices: schematic M1 (sg13_hv_nmos L 0.5 W 1.9) without a layout partner; layout \$1 (sg13_hv_nmos L 0.5 W 2) without a schematic partner | nets: schematic D, G, S, VSUB without a layout partner; layout D, G, S, VSUB without a schematic partner | pins: schematic D, G, S, VSUB without a layout partner; layout D, G, S, VSUB without a schematic partner"
    variable w_row "kitlvs:ring_sub_s   the deck reports $w_differs\n"
}

# ---- Helpers ---------------------------------------------------------------

# A fresh runs folder. Each cell gets a run folder from a spec: a fixture's
# name (its database and summary log, exit status 0), or a dict of rc, out
# (a fixture file for run.out), db (a fixture whose database is taken, and
# its summary unless summary says otherwise), text (the database's own
# text), summary (a fixture whose summary log is taken, or none) and
# summary_text (the summary log's own text); `none` leaves the cell without
# a run folder. RUNS/netlists gets each cell's netlist: the one that made
# its database fixture, else the committed one.
proc kitlvs_t::runs {specs} {
    variable tmp
    variable fix
    variable n
    variable netlist
    set runs [file join $tmp runs[incr n]]
    file mkdir [file join $runs netlists]
    dict for {cell spec} $specs {
        set from netlists/$cell.cdl
        if {[llength $spec] == 1 && $spec ne "none"} { set spec [dict create rc 0 db $spec] }
        if {$spec ne "none" && [dict exists $spec db]} { set from [dict get $netlist [dict get $spec db]] }
        file copy [file join $hxt::root $from] [file join $runs netlists $cell.cdl]
        if {$spec eq "none"} { continue }
        set dir [file join $runs $cell]
        file mkdir $dir
        if {[dict exists $spec rc]} { hxt::spit [file join $dir run.rc] "[dict get $spec rc]\n" }
        if {[dict exists $spec out]} {
            file copy [file join $fix [dict get $spec out]] [file join $dir run.out]
        }
        if {[dict exists $spec db]} {
            file copy [file join $fix [dict get $spec db].lvsdb] [file join $dir $cell.lvsdb]
            if {![dict exists $spec summary]} { dict set spec summary [dict get $spec db] }
        }
        if {[dict exists $spec text]} { hxt::spit [file join $dir $cell.lvsdb] [dict get $spec text] }
        set log [file join $dir lvs_run_2026_12_25_11_35_30.log]
        if {[dict exists $spec summary] && [dict get $spec summary] ne "none"} {
            file copy [file join $fix [dict get $spec summary].summary.log] $log
        }
        if {[dict exists $spec summary_text]} { hxt::spit $log [dict get $spec summary_text] }
    }
    return $runs
}

proc kitlvs_t::pending {text} {
    variable tmp
    variable n
    set path [file join $tmp pending[incr n]]
    hxt::spit $path $text
    return $path
}

# The check on run folders from specs, in the order of cells given:
# {status lines}
proc kitlvs_t::check {specs {rows ""} {cells ""}} {
    variable none
    if {$cells eq ""} { set cells [dict keys $specs] }
    set p [pending [expr {$rows eq "" ? $none : $rows}]]
    set runs [runs $specs]
    lassign [kitlvs::check $runs [file join $runs netlists] $p $cells] lines status
    return [list $status $lines]
}

# One cell's line, with status
proc kitlvs_t::one {cell spec {rows ""}} {
    lassign [check [dict create $cell $spec] $rows] status lines
    return [list $status [lindex $lines 0]]
}

proc kitlvs_t::fixture_text {name {ext lvsdb}} {
    variable fix
    return [hxt::slurp [file join $fix $name.$ext]]
}

# ---- One run ---------------------------------------------------------------

test kitlvs-match "a database of a matching run reads as a match" -body {
    kitlvs_t::one ring_sub_s ring_sub_s.match
} -result {0 {ring_sub_s kit-lvs: match}}

test kitlvs-mismatch-w "the deck's mismatch on w = 1.9u names the devices with their sizes, the nets and pins, and fails" -body {
    kitlvs_t::one ring_sub_s ring_sub_s.w
} -result [list 1 "ring_sub_s kit-lvs: mismatch $kitlvs_t::dash $kitlvs_t::w_differs"]

test kitlvs-mismatch-l "the deck's mismatch on l = 0.6u of the n-well ring fails" -body {
    lassign [kitlvs_t::one ring_nw_s ring_nw_s.l] status line
    list $status [string match "ring_nw_s kit-lvs: mismatch $kitlvs_t::dash devices: schematic M1 (sg13_hv_pmos L 0.6 W 2) without a layout partner; layout \$1 (sg13_hv_pmos L 0.5 W 2)*" $line]
} -result {1 1}

# The simulation form (X lines) left the deck a subcircuit call, no device,
# and the schematic's top circuit unpaired: the form found at the third review
test kitlvs-xform "a netlist in X form gives a mismatch naming the unpaired top circuit" -body {
    kitlvs_t::one ring_sub_s ring_sub_s.xform
} -result [list 1 "ring_sub_s kit-lvs: mismatch $kitlvs_t::dash no schematic circuit paired with the layout's ring_sub_s | the layout's circuit ring_sub_s has no schematic partner"]

test kitlvs-empty "an empty database fails" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 0 text ""}] status line
    list $status [string match "*kit-lvs: no verdict $kitlvs_t::dash *ring_sub_s.lvsdb is empty" $line]
} -result {1 1}

test kitlvs-truncated "a database cut in half fails as truncated" -body {
    set t [kitlvs_t::fixture_text ring_sub_s.match]
    lassign [kitlvs_t::one ring_sub_s [dict create rc 0 text [string range $t 0 [expr {[string length $t] / 2}]]]] status line
    list $status [string match "*no verdict*ring_sub_s.lvsdb: truncated: * groups still open*" $line]
} -result {1 1}

test kitlvs-truncated-last "a database without its last ')' fails as truncated" -body {
    set t [string trimright [kitlvs_t::fixture_text ring_sub_s.match]]
    lassign [kitlvs_t::one ring_sub_s [dict create rc 0 text [string range $t 0 end-1]]] status line
    list $status [string match "*no verdict*truncated: 1 groups still open*" $line]
} -result {1 1}

test kitlvs-no-result "a run folder with no database fails" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 0}] status line
    list $status [string match "*no verdict $kitlvs_t::dash no result: *ring_sub_s.lvsdb is missing" $line]
} -result {1 1}

test kitlvs-no-folder "a cell without a run folder fails" -body {
    lassign [kitlvs_t::one ring_sub_s none] status line
    list $status [string match "*no verdict $kitlvs_t::dash no run folder *ring_sub_s" $line]
} -result {1 1}

test kitlvs-no-rc "a run folder without run.rc fails as not finished, whatever its database says" -body {
    lassign [kitlvs_t::one ring_sub_s {db ring_sub_s.match}] status line
    list $status [string match "*no verdict*run.rc: the run did not finish" $line]
} -result {1 1}

test kitlvs-rc-garbled "an exit status that is no integer fails" -body {
    lassign [kitlvs_t::one ring_sub_s {rc zero db ring_sub_s.match}] status line
    list $status [string match "*no verdict $kitlvs_t::dash exit status unreadable*" $line]
} -result {1 1}

test kitlvs-timed-out "a run stopped by the hang guard fails as timed out" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 124 db ring_sub_s.match}] status line
    list $status [string match "*no verdict $kitlvs_t::dash timed out*" $line]
} -result {1 1}

test kitlvs-exit-125 "exit status 125, one past timeout's own, is a crash, not a time-out" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 125 db ring_sub_s.match}] status line
    list $status [string match "*no verdict $kitlvs_t::dash run_lvs.py crashed (exit 125)*" $line]
} -result {1 1}

test kitlvs-some-4 "four names are all shown" -body {
    kitlvs::some {a b c d}
} -result {a, b, c, d}

test kitlvs-some-5 "a fifth name is counted, not shown" -body {
    kitlvs::some {a b c d e}
} -result {a, b, c, d and 1 more}

test kitlvs-crashed "a crashed run fails and names the deck's error" -body {
    kitlvs_t::one ring_sub_s {rc 1 out crash.out}
} -result [list 1 "ring_sub_s kit-lvs: no verdict $kitlvs_t::dash run_lvs.py crashed (exit 1): The input GDS file path TMP/none.gds doesn't exist, please recheck."]

test kitlvs-crashed-no-output "a crashed run without output still fails" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 2}] status line
    list $status [string match "*crashed (exit 2): no output*" $line]
} -result {1 1}

test kitlvs-other-cell "a database of another cell fails and names what it holds" -body {
    lassign [kitlvs_t::one ring_sub_s ring_nw_s.match] status line
    list $status [string match "*no verdict*: no layout circuit ring_sub_s in the database (it holds: ring_nw_s)" $line]
} -result {1 1}

foreach {case from to what} {
    header    "#%lvsdb-klayout" "#%l2n-klayout"  "first line"
    extra     "\nZ(\n"          "\n)Z(\n"         "no open group"
    quote     "\nZ(\n"          "\nZ('open\n"     "unparsed text"
    no-xref   "\nZ(\n"          "\nQ(\n"          "0 cross-reference sections"
    two-xref  "\nH(\n"          "\nZ(\n)\nH(\n"   "2 cross-reference sections"
    entry     "\n   N("         "\n   Y("         "unknown cross-reference entry"
} {
    test kitlvs-garbled-$case "a garbled database ($case) fails as unreadable" -body {
        set t [kitlvs_t::fixture_text ring_sub_s.match]
        if {[string first $from $t] < 0} { error "fixture has no '$from'" }
        set t [string map [list $from $to] $t]
        lassign [kitlvs_t::one ring_sub_s [dict create rc 0 text $t]] status line
        list $status [string match "*no verdict*unreadable*$what*" $line]
    } -result {1 1}
}

# ---- Summary log -----------------------------------------------------------

# The deck's summary (lvs_run_STAMP.log) is a second reading of the same run:
# a database read the wrong way round shows as a disagreement.
test kitlvs-summary-missing "a run without its summary log fails" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 0 db ring_sub_s.match summary none}] status line
    list $status [string match "*no verdict $kitlvs_t::dash 0 summary logs lvs_run_*.log in *, not one" $line]
} -result {1 1}

test kitlvs-summary-two "a run with two summary logs fails" -body {
    set runs [kitlvs_t::runs {ring_sub_s ring_sub_s.match}]
    file copy [file join $kitlvs_t::fix ring_sub_s.match.summary.log] \
        [file join $runs ring_sub_s lvs_run_2026_12_25_11_40_00.log]
    lassign [kitlvs::check $runs [file join $runs netlists] [kitlvs_t::pending $kitlvs_t::none] ring_sub_s] lines status
    list $status [string match "*no verdict*2 summary logs*" [lindex $lines 0]]
} -result {1 1}

test kitlvs-summary-fail-database-match "a summary that says FAIL over a matching database fails" -body {
    kitlvs_t::one ring_sub_s {rc 0 db ring_sub_s.match summary ring_sub_s.w}
} -result [list 1 "ring_sub_s kit-lvs: no verdict $kitlvs_t::dash the deck's summary says mismatch, its database a match"]

test kitlvs-summary-pass-database-mismatch "a summary that says PASS over a mismatching database fails" -body {
    lassign [kitlvs_t::one ring_sub_s {rc 0 db ring_sub_s.w summary ring_sub_s.match}] status line
    list $status [string match "*no verdict $kitlvs_t::dash the deck's summary says match, its database a mismatch (devices: *" $line]
} -result {1 1}

test kitlvs-summary-unknown "a summary whose outcome is neither PASS nor FAIL fails and quotes it" -body {
    set t [string map {"Comparison mode: PASS (netlists match).     " "Comparison mode: outcome unknown (x)."} \
               [kitlvs_t::fixture_text ring_sub_s.match summary.log]]
    lassign [kitlvs_t::one ring_sub_s [dict create rc 0 db ring_sub_s.match summary none summary_text $t]] status line
    list $status [string match "*no verdict*gives the outcome 'Comparison mode: outcome unknown (x).'" $line]
} -result {1 1}

test kitlvs-summary-no-outcome "a summary without an outcome line fails" -body {
    set t [kitlvs_t::fixture_text ring_sub_s.match summary.log]
    set t [join [lsearch -all -inline -not -glob [split $t \n] "*Outcome*"] \n]
    lassign [kitlvs_t::one ring_sub_s [dict create rc 0 db ring_sub_s.match summary none summary_text $t]] status line
    list $status [string match "*no verdict*0 outcome lines in *" $line]
} -result {1 1}

# ---- Two cells -------------------------------------------------------------

foreach {case specs cells bad} {
    nw-bad-sub-first  {ring_sub_s ring_sub_s.match ring_nw_s ring_nw_s.l}   {ring_sub_s ring_nw_s} ring_nw_s
    nw-bad-nw-first   {ring_sub_s ring_sub_s.match ring_nw_s ring_nw_s.l}   {ring_nw_s ring_sub_s} ring_nw_s
    sub-bad-sub-first {ring_sub_s ring_sub_s.w ring_nw_s ring_nw_s.match}   {ring_sub_s ring_nw_s} ring_sub_s
    sub-bad-nw-first  {ring_sub_s ring_sub_s.w ring_nw_s ring_nw_s.match}   {ring_nw_s ring_sub_s} ring_sub_s
} {
    test kitlvs-two-$case "one of two cells mismatches ($case): the summary fails and names $bad" -body {
        lassign [kitlvs_t::check $specs "" $cells] status lines
        list $status [lindex $lines end] [llength $lines]
    } -result [list 1 "kit-lvs: 2 cells, 1 match, 0 listed misses, 1 failed: $bad" 3]
}

test kitlvs-two-lines-in-order "each cell's line comes in the order of the cells given" -body {
    lassign [kitlvs_t::check {ring_sub_s ring_sub_s.w ring_nw_s ring_nw_s.match} "" {ring_nw_s ring_sub_s}] status lines
    lmap l [lrange $lines 0 1] { lrange $l 0 2 }
} -result {{ring_nw_s kit-lvs: match} {ring_sub_s kit-lvs: mismatch}}

test kitlvs-two-match "two matching cells pass" -body {
    kitlvs_t::check {ring_sub_s ring_sub_s.match ring_nw_s ring_nw_s.match}
} -result {0 {{ring_sub_s kit-lvs: match} {ring_nw_s kit-lvs: match} {kit-lvs: 2 cells, 2 match, 0 listed misses, 0 failed}}}

# ---- Pending rows ----------------------------------------------------------

test kitlvs-listed-miss "a mismatch listed as kitlvs:CELL with its differences passes as a listed miss" -body {
    lassign [kitlvs_t::check {ring_sub_s ring_sub_s.w ring_nw_s ring_nw_s.match} $kitlvs_t::w_row] status lines
    list $status [string match "*(listed miss: kitlvs:ring_sub_s)" [lindex $lines 0]] [lindex $lines end]
} -result {0 1 {kit-lvs: 2 cells, 1 match, 1 listed misses, 0 failed}}

test kitlvs-listed-match "the same row over a matching cell fails and asks for its removal" -body {
    kitlvs_t::check {ring_sub_s ring_sub_s.match} $kitlvs_t::w_row
} -result {1 {{ring_sub_s kit-lvs: match, but signoff/pending lists kitlvs:ring_sub_s: remove the row} {kit-lvs: 1 cells, 0 match, 0 listed misses, 1 failed: ring_sub_s}}}

test kitlvs-listed-failed-run "a listed cell whose run left no database still fails" -body {
    lassign [kitlvs_t::check {ring_sub_s {rc 0}} $kitlvs_t::w_row] status lines
    list $status [lindex $lines end]
} -result {1 {kit-lvs: 1 cells, 0 match, 0 listed misses, 1 failed: ring_sub_s}}

test kitlvs-listed-other "a row naming a cell outside the run fails" -body {
    lassign [kitlvs_t::check {ring_sub_s ring_sub_s.match} "kitlvs:pair_q   gone\n"] status lines
    list $status [lindex $lines 1]
} -result {1 {kitlvs:pair_q in signoff/pending names no cell of this run: remove the row}}

foreach {case rows what} {
    no-cell    "kitlvs:    reason\n"                         "cannot parse the key"
    no-reason  "kitlvs:ring_sub_s\n"                         "has no reason"
    twice      "kitlvs:ring_sub_s  a\nkitlvs:ring_sub_s  b\n" "listed twice"
} {
    test kitlvs-pending-$case "a garbled kitlvs: row ($case) fails with a line" -body {
        lassign [kitlvs_t::check {ring_sub_s ring_sub_s.match} $rows] status lines
        list $status [string match "kit-lvs: *line *$what*" [lindex $lines 0]]
    } -result {1 1}
}

test kitlvs-pending-missing "a missing pending list fails" -body {
    set runs [kitlvs_t::runs {ring_sub_s ring_sub_s.match}]
    lassign [kitlvs::check $runs [file join $runs netlists] \
                 [file join $kitlvs_t::tmp no_such_pending] ring_sub_s] lines status
    list $status [string match "kit-lvs: couldn't open*" [lindex $lines 0]]
} -result {1 1}

test kitlvs-no-cells "a run of no cells fails" -body {
    set runs [kitlvs_t::runs {}]
    kitlvs::check $runs [file join $runs netlists] [kitlvs_t::pending $kitlvs_t::none] {}
} -result {{{kit-lvs: no cells to judge}} 1}

test kitlvs-listed-other-differences "a row quoting other differences does not excuse a mismatch" -body {
    lassign [kitlvs_t::check {ring_sub_s ring_sub_s.w} "kitlvs:ring_sub_s   the deck reports w\n"] status lines
    list $status [string match "*(kitlvs:ring_sub_s in signoff/pending quotes other differences)" [lindex $lines 0]] [lindex $lines end]
} -result {1 1 {kit-lvs: 1 cells, 0 match, 0 listed misses, 1 failed: ring_sub_s}}

# ---- Ports, crashes and listed misses from the deck ------------------------

# pair_s_swap.cdl has D1 and D2 swapped. The deck pairs every net and
# device (status 1) and fails only on its port check, whose errors sit in
# the pair's log.
test kitlvs-port-swap "swapped drain ports give a mismatch that quotes the deck's port errors" -body {
    kitlvs_t::one pair_s pair_s.swap
} -result [list 1 "pair_s kit-lvs: mismatch $kitlvs_t::dash deck errors: Port mismatch 'D1' vs. 'D2', Port mismatch 'D2' vs. 'D1'"]

test kitlvs-port-rename "ports without a layout label give a mismatch naming the ambiguous nets" -body {
    kitlvs_t::one mirror_s mirror_s.rename
} -result [list 1 "mirror_s kit-lvs: mismatch $kitlvs_t::dash nets: layout / schematic D2 / DQ, DB / DZ paired from an ambiguous group | deck errors: Port mismatch 'D2' vs. 'DQ', Port mismatch 'DB' vs. 'DZ'"]

test kitlvs-crashed-reader "a crash inside KLayout names its own error, not the wrapper's" -body {
    lassign [kitlvs_t::one rppd_s {rc 1 out crash_reader.out}] status line
    list $status [string match "*crashed (exit 1): In *: ArgumentError: Poly resistor should have 3 nodes*" $line]
} -result {1 1}

# The row quotes the differences of the dummy bars as the reader prints them
namespace eval kitlvs_t {
    variable dummies "kitlvs:rppd_s   the deck purges the dummy bars; it reports devices: schematic RD0 (RPPD w 1 l 5 m 2) without a layout partner | nets: layout / schematic VSUB / VSUB not matching\n"
}

test kitlvs-listed-dummies "the rppd dummy miss passes under its row" -body {
    lassign [kitlvs_t::check {rppd_s rppd_s.dummies} $kitlvs_t::dummies] status lines
    list $status [lindex $lines end]
} -result {0 {kit-lvs: 1 cells, 0 match, 1 listed misses, 0 failed}}

test kitlvs-listed-more "a listed rppd cell with a bar 1 um short beside its dummies fails" -body {
    lassign [kitlvs_t::check {rppd_s rppd_s.bar} $kitlvs_t::dummies] status lines
    list $status [string match "*RB6 (RPPD w 1 l 39) without a layout partner*quotes other differences)" [lindex $lines 0]] [lindex $lines end]
} -result {1 1 {kit-lvs: 1 cells, 0 match, 0 listed misses, 1 failed: rppd_s}}

# ---- Tool rows of signoff/pending ------------------------------------------

# A cell's kitlvs: row as committed, with its newline
proc kitlvs_t::committed_row {cell} {
    set text [hxt::slurp [file join $hxt::root signoff pending]]
    if {![regexp -line "^kitlvs:$cell\\s.*\$" $text row]} { error "no kitlvs:$cell row in signoff/pending" }
    return "$row\n"
}

test kitlvs-tool-row-quoted "the committed tool: row of rppd_s excuses the dummy miss it quotes" -body {
    set row [kitlvs_t::committed_row rppd_s]
    lassign [kitlvs_t::check {rppd_s rppd_s.dummies} $row] status lines
    list [regexp {^kitlvs:rppd_s\s+tool: } $row] $status [lindex $lines end]
} -result {1 0 {kit-lvs: 1 cells, 0 match, 1 listed misses, 0 failed}}

test kitlvs-tool-row-changed "the same tool: row over differences that changed fails" -body {
    lassign [kitlvs_t::check {rppd_s rppd_s.bar} [kitlvs_t::committed_row rppd_s]] status lines
    list $status [string match "*(kitlvs:rppd_s in signoff/pending quotes other differences)" [lindex $lines 0]]
} -result {1 1}

test kitlvs-tool-row-match "a tool: row over a matching cell fails and asks for its removal" -body {
    kitlvs_t::check {ring_sub_s ring_sub_s.match} "kitlvs:ring_sub_s   tool: the deck purges; it reports $kitlvs_t::w_differs\n"
} -result {1 {{ring_sub_s kit-lvs: match, but signoff/pending lists kitlvs:ring_sub_s: remove the row} {kit-lvs: 1 cells, 0 match, 0 listed misses, 1 failed: ring_sub_s}}}

# ---- Dummies the deck keeps and drops --------------------------------------

# The npn dummies sit in PCell instances, so the purge leaves them and the
# deck compares their count: fifteen in the netlist against sixteen drawn.
test kitlvs-npn-dummy-count "an npn_s netlist one dummy short of the layout fails" -body {
    lassign [kitlvs_t::one npn_s npn_s.dummy15] status line
    list $status [string match "*(npn13G2 Nx 1 m 16) / D1 (NPN13G2 Nx 1 m 15)*" $line]
} -result {1 1}

# rppd_s drawn with two dummy bars a side against the netlist's one. The
# deck purges every drawn dummy bar before it compares, so this prints the
# listed differences word for word and passes under the committed row: a
# miss of the peer, listed in signoff/pending.
test kitlvs-rppd-dummy-count "an rppd_s layout with more dummy bars than its netlist fails under the committed row" -body {
    lassign [kitlvs_t::check {rppd_s rppd_s.dummy2} [kitlvs_t::committed_row rppd_s]] status lines
    list $status [lindex $lines end]
} -result {1 {kit-lvs: 1 cells, 0 match, 0 listed misses, 1 failed: rppd_s}}

# ---- Netlist ports ---------------------------------------------------------

# The deck drops a port on nothing and passes; the reader holds the
# netlist's ports against the pins the deck kept
test kitlvs-port-extra "a netlist port on nothing is a mismatch though the deck passes" -body {
    kitlvs_t::one pair_s pair_s.extra
} -result [list 1 "pair_s kit-lvs: mismatch $kitlvs_t::dash ports: netlist EXTRA connected to nothing (the deck dropped them)"]

test kitlvs-port-extra-on-mismatch "the dropped port is added to the deck's own differences" -body {
    set runs [kitlvs_t::runs {ring_sub_s ring_sub_s.w}]
    set f [file join $runs netlists ring_sub_s.cdl]
    hxt::spit $f [string map {"VSUB\n" "VSUB EXTRA\n"} [hxt::slurp $f]]
    lassign [kitlvs::check $runs [file join $runs netlists] [kitlvs_t::pending $kitlvs_t::none] ring_sub_s] lines status
    list $status [lindex $lines 0]
} -result [list 1 "ring_sub_s kit-lvs: mismatch $kitlvs_t::dash $kitlvs_t::w_differs | ports: netlist EXTRA connected to nothing (the deck dropped them)"]

test kitlvs-netlist-missing "a cell whose netlist is missing fails" -body {
    set runs [kitlvs_t::runs {ring_sub_s ring_sub_s.match}]
    file delete [file join $runs netlists ring_sub_s.cdl]
    lassign [kitlvs::check $runs [file join $runs netlists] [kitlvs_t::pending $kitlvs_t::none] ring_sub_s] lines status
    list $status [string match "ring_sub_s kit-lvs: no verdict $kitlvs_t::dash couldn't open*ring_sub_s.cdl*" [lindex $lines 0]]
} -result {1 1}

test kitlvs-netlist-other-cell "a netlist without .subckt CELL fails" -body {
    set runs [kitlvs_t::runs {ring_sub_s ring_sub_s.match}]
    file copy -force [file join $hxt::root netlists ring_nw_s.cdl] [file join $runs netlists ring_sub_s.cdl]
    lassign [kitlvs::check $runs [file join $runs netlists] [kitlvs_t::pending $kitlvs_t::none] ring_sub_s] lines status
    list $status [string match "*no verdict $kitlvs_t::dash 0 .subckt ring_sub_s lines in *, not one" [lindex $lines 0]]
} -result {1 1}

# ---- Entry -----------------------------------------------------------------

# Output lines without the note exec adds for a non-zero exit
proc kitlvs_t::printed {out} {
    lsearch -all -inline -not -exact [split $out \n] "child process exited abnormally"
}

test kitlvs-entry-usage "the script without arguments exits 1 with its usage" -body {
    lassign [hxt::run {} tclsh [file join $hxt::root checks kitlvs.tcl]] status out
    list $status [kitlvs_t::printed $out]
} -result {1 {{kit-lvs: crashed: usage: tclsh checks/kitlvs.tcl RUNS NETLISTS PENDING CELL...}}}

test kitlvs-entry-exit "the script's exit status follows the verdict, and its lines are printed" -body {
    set runs [kitlvs_t::runs {ring_sub_s ring_sub_s.match ring_nw_s ring_nw_s.l}]
    set p [kitlvs_t::pending $kitlvs_t::none]
    set script [file join $hxt::root checks kitlvs.tcl]
    set nl [file join $runs netlists]
    lassign [hxt::run {} tclsh $script $runs $nl $p ring_sub_s] s1 o1
    lassign [hxt::run {} tclsh $script $runs $nl $p ring_sub_s ring_nw_s] s2 o2
    list $s1 [lindex [kitlvs_t::printed $o1] end] $s2 [lindex [kitlvs_t::printed $o2] end]
} -result {0 {kit-lvs: 1 cells, 1 match, 0 listed misses, 0 failed} 1 {kit-lvs: 2 cells, 1 match, 0 listed misses, 1 failed: ring_nw_s}}

file delete -force $kitlvs_t::tmp
cleanupTests
