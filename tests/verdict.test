# ============================================================================
# verdict.test
# tests/verdict.tcl on written logs and pending lists
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval verdict_t {
    variable tmp [hxt::scratch verdict]
    variable script [file join $hxt::root tests verdict.tcl]
    variable log [file join $tmp tcltest.log]
    variable pending [file join $tmp pending]
    variable header {Tests running in interp:  /usr/local/lib/magic/tcl/magicdnull
Tests located in:  /work/main/tests
Tests running in:  /work/main
Temporary files stored in /work/main
Test files sourced into current interpreter
Running tests that match:  *
Skipping test files that match:  l.*.test
Only running test files that match:  *.test
Tests began at Fri Dec 25 04:01:32 UTC 2026}
}

# ---- Logs and lists --------------------------------------------------------

# Items are {file NAME.test}, {pass NAME}, {fail NAME}, {skip NAME} and
# {line TEXT}. The summary line is counted from them unless {summary T P S F}
# gives it or {nosummary} leaves it out.
proc verdict_t::log {items} {
    variable header
    variable log
    set text $header\n
    set n [dict create pass 0 skip 0 fail 0]
    set summary auto
    foreach it $items {
        lassign $it kind a b c d
        switch -- $kind {
            file { append text $a\n }
            pass { append text "++++ $a PASSED\n"; dict incr n pass }
            skip { append text "++++ $a SKIPPED: knownBug\n"; dict incr n skip }
            fail {
                append text "\n\n==== $a checks something FAILED\n---- Result was:\n1\n"
                append text "---- Result should have been (exact matching):\n2\n==== $a FAILED\n\n"
                dict incr n fail
            }
            line { append text $a\n }
            summary { set summary [list $a $b $c $d] }
            nosummary { set summary "" }
        }
    }
    append text "\nTests ended at Fri Dec 25 04:01:33 UTC 2026\n"
    if {$summary eq "auto"} {
        dict with n {}
        set summary [list [expr {$pass + $skip + $fail}] $pass $skip $fail]
    }
    if {$summary ne ""} {
        lassign $summary t p s f
        append text "all.tcl:\tTotal\t$t\tPassed\t$p\tSkipped\t$s\tFailed\t$f\n"
    }
    append text "Sourced 1 Test Files.\n"
    hxt::spit $log $text
    return $log
}

proc verdict_t::pending {rows} {
    variable pending
    set text "# Open items. One row an item: KEY  reason.\nunbuilt:npn_cc  not built yet\n"
    foreach r $rows { append text "$r  a reason\n" }
    hxt::spit $pending $text
    return $pending
}

# Returns {exit-status {output lines}}
proc verdict_t::run {log pending} {
    variable script
    set code [catch {exec tclsh $script $log $pending 2>@1} out opts]
    set status 0
    if {$code} {
        lassign [dict get $opts -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} { error $out }
        # Drop exec's note on a non-zero exit
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $status [split [string trimright $out \n] \n]]
}

proc verdict_t::case {items rows} {
    return [run [log $items] [pending $rows]]
}

# ---- Outcomes --------------------------------------------------------------

test verdict-all-pass "a log with every test passing" -body {
    verdict_t::case {{file params.test} {pass params-a} {pass params-b} {pass params-c}} {}
} -result {0 {{3 passed, 0 failed}}}

test verdict-listed-miss "a failure listed in pending: exit 0, counted as failed" -body {
    verdict_t::case {{file params.test} {pass params-a} {fail params-b} {pass params-c}} \
        {tests:params:params-b}
} -result {0 {{listed miss: params-b} {2 passed, 1 failed}}}

test verdict-unlisted-failure "a failure not in pending: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a} {fail params-b}} {}
} -result {1 {{FAILED: params-b} {1 passed, 1 failed}}}

test verdict-stale-row-passes "a tests: row whose test passes: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a} {pass params-b}} {tests:params:params-b}
} -result {1 {{row to remove: tests:params:params-b} {2 passed, 0 failed}}}

test verdict-stale-row-gone "a tests: row whose test is not in the log: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a}} {tests:params:params-gone}
} -result {1 {{row to remove: tests:params:params-gone} {1 passed, 0 failed}}}

test verdict-skipped-listed "a skipped test counts as failed; listed, it is a listed miss" -body {
    verdict_t::case {{file params.test} {pass params-a} {skip params-b}} {tests:params:params-b}
} -result {0 {{listed miss: params-b (skipped)} {1 passed, 1 failed}}}

test verdict-skipped-unlisted "a skipped test that is not listed fails the verdict" -body {
    verdict_t::case {{file params.test} {pass params-a} {skip params-b}} {}
} -result {1 {{FAILED: params-b (skipped)} {1 passed, 1 failed}}}

# ---- Missing and empty inputs ----------------------------------------------

test verdict-missing-log "no log: exit 1" -body {
    verdict_t::run [file join $verdict_t::tmp nolog] [verdict_t::pending {}]
} -match glob -result {1 {{error: no log */nolog}}}

test verdict-empty-log "an empty log: exit 1" -body {
    hxt::spit $verdict_t::log "\n"
    verdict_t::run $verdict_t::log [verdict_t::pending {}]
} -match glob -result {1 {{error: empty log *}}}

test verdict-missing-pending "no pending list: exit 1" -body {
    verdict_t::run [verdict_t::log {{file params.test} {pass params-a}}] \
        [file join $verdict_t::tmp nopending]
} -match glob -result {1 {{error: no pending list */nopending}}}

# ---- Garbled logs and lists ------------------------------------------------

test verdict-no-summary "a log without tcltest's summary line: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a} {nosummary}} {}
} -match glob -result {1 {{error: *no summary line*} {1 passed, 0 failed}}}

test verdict-garbled-line "a line of no known form: exit 1, naming the line" -body {
    verdict_t::case {{file params.test} {pass params-a} {line {+++ params-b PASSD}}} {}
} -match glob -result {1 {{error: *line 12: cannot parse: +++ params-b PASSD} {1 passed, 0 failed}}}

test verdict-summary-disagrees "a summary that disagrees with the counted lines: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a} {fail params-b} {summary 2 2 0 0}} \
        {tests:params:params-b}
} -match glob -result {1 {{listed miss: params-b} {error: *summary Total 2 Passed 2 Skipped 0 Failed 0, lines Total 2 Passed 1 Skipped 0 Failed 1} {1 passed, 1 failed}}}

test verdict-two-runs "a log holding two runs (tcltest appends): exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a}
        {line "all.tcl:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0"} {file params.test} {pass params-a}} {}
} -match glob -result {1 {{error: *2 summary lines*} {2 passed, 0 failed}}}

test verdict-file-error "a test file that stopped with an error: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a} {line {Test file error: invalid command name "foo"}}} {}
} -match glob -result {1 {{error: *params.test stopped: invalid command name "foo"} {1 passed, 0 failed}}}

test verdict-cut-in-failure "a log that ends inside a failure report: exit 1" -body {
    verdict_t::log {{file params.test} {pass params-a}}
    set f [open $verdict_t::log a]
    puts $f "\n\n==== params-b checks FAILED\n---- Result was:"
    close $f
    verdict_t::run $verdict_t::log [verdict_t::pending {}]
} -match glob -result {1 {*{error: *ends inside the failure report of params-b}*}}

test verdict-bad-pending-key "a tests: key not of the form tests:SUITE:CASE: exit 1" -body {
    verdict_t::case {{file params.test} {pass params-a}} {tests:params-a}
} -match glob -result {1 {{error: *cannot parse the key tests:params-a*} {1 passed, 0 failed}}}

# ---- Two failures ----------------------------------------------------------

# Only params-x is listed, in either log order
foreach {case order} {
    listed-first  {params-x params-y}
    listed-second {params-y params-x}
} {
    test verdict-two-failures-$case "two failures, params-x listed, log order $order" \
        -body [list verdict_t::case [list {file params.test} {pass params-a} \
                   [list fail [lindex $order 0]] [list fail [lindex $order 1]]] {tests:params:params-x}] \
        -result [list 1 [list \
            [expr {[lindex $order 0] eq "params-x" ? "listed miss: params-x" : "FAILED: params-y"}] \
            [expr {[lindex $order 1] eq "params-x" ? "listed miss: params-x" : "FAILED: params-y"}] \
            {1 passed, 2 failed}]]
}

# ---- Suite of a test -------------------------------------------------------

test verdict-suite-from-file "the suite of a test comes from its file line" -body {
    verdict_t::case {{file kit.test} {fail params-odd}} {tests:kit:params-odd}
} -result {0 {{listed miss: params-odd} {0 passed, 1 failed}}}

test verdict-suite-not-prefix "the name's prefix does not excuse a test of another file" -body {
    verdict_t::case {{file kit.test} {fail params-odd}} {tests:params:params-odd}
} -result {1 {{FAILED: params-odd} {row to remove: tests:params:params-odd} {0 passed, 1 failed}}}

test verdict-suite-from-prefix "without a file line the suite is the name's prefix" -body {
    verdict_t::case {{fail rules-x} {pass rules-y}} {tests:rules:rules-x}
} -result {0 {{listed miss: rules-x} {1 passed, 1 failed}}}

# ---- Log written by tcltest ------------------------------------------------

# tcltest in a child tclsh, with the options of tests/all.tcl
test verdict-real-tcltest-log "a log as tcltest 2.5 writes it" -body {
    set dir [file join $verdict_t::tmp real]
    file mkdir $dir
    hxt::spit [file join $dir demo.test] {
package require tcltest
namespace import ::tcltest::*
test demo-pass {passes} -body {expr 1} -result 1
test demo-error {raises} -body {error boom} -result 1
test demo-skip {skipped} -constraints notThere -body {expr 1} -result 1
test demo-nodesc {} -body {expr 1} -result 2
cleanupTests
}
    set out [file join $dir log]
    hxt::spit [file join $dir run.tcl] [string map [list DIR $dir OUT $out] {
package require tcltest
tcltest::configure -testdir DIR -singleproc 1 -verbose {pass error skip} -outfile OUT -errfile OUT
tcltest::runAllTests
}]
    exec tclsh [file join $dir run.tcl]
    verdict_t::run $out [verdict_t::pending {tests:demo:demo-error tests:demo:demo-skip tests:demo:demo-nodesc}]
} -result {0 {{listed miss: demo-error} {listed miss: demo-skip (skipped)} {listed miss: demo-nodesc} {1 passed, 3 failed}}}

file delete -force $verdict_t::tmp
cleanupTests
