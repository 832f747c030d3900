# ============================================================================
# pexrc.test
# Wire resistor rows against signoff's pex report
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::pexrc]} { source [file join $hxt::root checks pexrc.tcl] }

namespace eval pexrc_t {
    variable tmp    [hxt::scratch pexrc]
    variable report [hxt::slurp [file join $hxt::root tests fixtures pexrc report.json]]
    variable n 0
    variable rows   "pexrc:npn_s   tool: no wire resistors\n"
}

# ---- Helpers ---------------------------------------------------------------

proc pexrc_t::file_of {text} {
    variable tmp
    variable n
    set path [file join $tmp f[incr n]]
    hxt::spit $path $text
    return $path
}

# The fixture report with one pex item's text replaced
proc pexrc_t::with_text {cell text} {
    variable report
    set re [format {("name": "%s",\s*"status": "pass",\s*"text": ")[^"]*(")} $cell]
    if {![regsub $re $report "\\1$text\\2" out]} { error "no pex item of $cell in the fixture" }
    return $out
}

# The check on a report text and pending text: {status lines}
proc pexrc_t::check {report rows cells} {
    lassign [pexrc::check [file_of $report] [file_of $rows] $cells] lines status
    return [list $status $lines]
}

proc pexrc_t::wires {cell n} {
    return [with_text $cell "1.5 fF and $n resistors of wiring in build/signoff/primitives/netlists/$cell.spice"]
}

# ---- Report as signoff wrote it --------------------------------------------

test pexrc-fixture "every listed cell of the fixture: npn_s listed, the others wired" -body {
    pexrc_t::check $pexrc_t::report $pexrc_t::rows {npn_s pair_s}
} -result {0 {{npn_s pex-rc: 0 wire resistors (listed miss: pexrc:npn_s)} {pair_s pex-rc: 60 wire resistors} {pex-rc: 2 cells, 1 with wire resistors, 1 listed misses, 0 failed}}}

test pexrc-committed-rows "the committed rows of signoff/pending stand over the fixture's npn cells" -body {
    set p [file join $hxt::root signoff pending]
    lassign [pexrc::check [pexrc_t::file_of $pexrc_t::report] $p {npn_s npn_m npn_l}] lines status
    list $status [lindex $lines end]
} -result {0 {pex-rc: 3 cells, 0 with wire resistors, 3 listed misses, 0 failed}}

test pexrc-no-row "a cell without wire resistors and without a row fails" -body {
    pexrc_t::check $pexrc_t::report "# none\n" npn_m
} -result {1 {{npn_m pex-rc: 0 wire resistors, and signoff/pending has no pexrc:npn_m row} {pex-rc: 1 cells, 0 with wire resistors, 0 listed misses, 1 failed: npn_m}}}

# ---- One resistor, just past none ------------------------------------------

test pexrc-one-with-row "one wire resistor under a row asks for the row's removal" -body {
    pexrc_t::check [pexrc_t::wires npn_s 1] $pexrc_t::rows npn_s
} -result {1 {{npn_s pex-rc: 1 wire resistors, but signoff/pending lists pexrc:npn_s: remove the row} {pex-rc: 1 cells, 0 with wire resistors, 0 listed misses, 1 failed: npn_s}}}

test pexrc-one-without-row "one wire resistor without a row passes" -body {
    lindex [pexrc_t::check [pexrc_t::wires npn_s 1] "# none\n" npn_s] 0
} -result 0

test pexrc-zero-row "the same cell at zero passes under its row" -body {
    lindex [pexrc_t::check [pexrc_t::wires npn_s 0] $pexrc_t::rows npn_s] 0
} -result 0

# ---- Two cells, both orders ------------------------------------------------

foreach order {{npn_s npn_m} {npn_m npn_s}} {
    test pexrc-two-[join $order -] "of two unlisted cells one wired and one not ([join $order {, }]), only npn_m fails" -body {
        lassign [pexrc_t::check [pexrc_t::wires npn_s 12] "# none\n" $order] status lines
        list $status [lindex $lines end]
    } -result {1 {pex-rc: 2 cells, 1 with wire resistors, 0 listed misses, 1 failed: npn_m}}
}

# ---- Broken report ---------------------------------------------------------

foreach {case text what} {
    garbled   "\{ \"checks\": \{ \"pex\": "                     "*"
    no-pex    "\{\"checks\": \{\"drc\": \{\"items\": \[\]\}\}\}" "*has no pex check"
    no-text   "\{\"checks\": \{\"pex\": \{\"items\": \[\{\"name\": \"npn_s\", \"status\": \"pass\"\}\]\}\}\}" "*a pex item has no text"
    failed    "\{\"checks\": \{\"pex\": \{\"items\": \[\{\"name\": \"npn_s\", \"status\": \"fail\", \"text\": \"no netlist\"\}\]\}\}\}" "*pex of npn_s did not pass (fail: no netlist)"
} {
    test pexrc-report-$case "a report that is $case fails" -body {
        lassign [pexrc_t::check $text $pexrc_t::rows npn_s] status lines
        list $status [llength $lines] [string match "pex-rc: $what" [lindex $lines 0]]
    } -result {1 1 1}
}

foreach {case text} {
    no-count  "131.6 fF and no resistors of wiring"
    two       "131.6 fF and 0 resistors of wiring, 3 resistors of wiring"
    other     "131.6 fF of wiring"
} {
    test pexrc-text-$case "an item whose text is unread ($case) fails" -body {
        lassign [pexrc_t::check [pexrc_t::with_text npn_s $text] $pexrc_t::rows npn_s] status lines
        list $status [string match "pex-rc: *cannot read the wire resistors of npn_s*" [lindex $lines 0]]
    } -result {1 1}
}

test pexrc-item-twice "a cell with two pex items fails" -body {
    set item {{"name": "npn_s", "status": "pass", "text": "1 fF and 0 resistors of wiring in x"}}
    lassign [pexrc_t::check "\{\"checks\": \{\"pex\": \{\"items\": \[$item, $item\]\}\}\}" $pexrc_t::rows npn_s] status lines
    list $status [lindex $lines 0]
} -match glob -result {1 {pex-rc: *: pex of npn_s given twice}}

test pexrc-report-missing "a missing report fails" -body {
    lassign [pexrc::check [file join $pexrc_t::tmp no_report.json] [pexrc_t::file_of $pexrc_t::rows] npn_s] lines status
    list $status [string match "pex-rc: couldn't open*" [lindex $lines 0]]
} -result {1 1}

test pexrc-cell-absent "a cell the report does not name fails without a verdict" -body {
    lassign [pexrc_t::check $pexrc_t::report $pexrc_t::rows {npn_s npn_q}] status lines
    list $status [lindex $lines 1]
} -result {1 {npn_q pex-rc: no verdict, the report has no pex item for it}}

test pexrc-no-cells "a run of no cells fails" -body {
    pexrc_t::check $pexrc_t::report $pexrc_t::rows {}
} -result {1 {{pex-rc: no cells to judge}}}

# ---- Pending rows ----------------------------------------------------------

foreach {case rows what} {
    no-cell    "pexrc:    tool: x\n"                             "cannot parse the key"
    no-reason  "pexrc:npn_s\n"                                   "has no reason"
    not-tool   "pexrc:npn_s   signoff gives no wire resistors\n" "does not start with tool:"
    twice      "pexrc:npn_s  tool: a\npexrc:npn_s  tool: b\n"    "listed twice"
} {
    test pexrc-pending-$case "a garbled pexrc: row ($case) fails with a line" -body {
        lassign [pexrc_t::check $pexrc_t::report $rows npn_s] status lines
        list $status [llength $lines] [string match "pex-rc: *line *$what*" [lindex $lines 0]]
    } -result {1 1 1}
}

test pexrc-pending-other "a row naming a cell outside the run fails" -body {
    lassign [pexrc_t::check $pexrc_t::report "$pexrc_t::rows\npexrc:npn_q  tool: gone\n" npn_s] status lines
    list $status [lindex $lines 1]
} -result {1 {pexrc:npn_q in signoff/pending names no cell of this run: remove the row}}

test pexrc-pending-missing "a missing pending list fails" -body {
    lassign [pexrc::check [pexrc_t::file_of $pexrc_t::report] [file join $pexrc_t::tmp no_pending] npn_s] lines status
    list $status [string match "pex-rc: couldn't open*" [lindex $lines 0]]
} -result {1 1}

# ---- Entry -----------------------------------------------------------------

test pexrc-entry "the script exits 1 without arguments and follows the verdict otherwise" -body {
    set script [file join $hxt::root checks pexrc.tcl]
    set r [pexrc_t::file_of $pexrc_t::report]
    set p [pexrc_t::file_of $pexrc_t::rows]
    lassign [hxt::run {} tclsh $script] s0 o0
    lassign [hxt::run {} tclsh $script $r $p npn_s] s1 o1
    lassign [hxt::run {} tclsh $script $r $p npn_s npn_m] s2 o2
    list $s0 [string match "pex-rc: crashed: usage:*" $o0] $s1 [lindex [split $o1 \n] end] \
        $s2 [string match "*1 failed: npn_m*" $o2]
} -result {1 1 0 {pex-rc: 1 cells, 0 with wire resistors, 1 listed misses, 0 failed} 1 1}

file delete -force $pexrc_t::tmp
cleanupTests
