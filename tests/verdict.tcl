# verdict.tcl -- the CI's verdict on one run of the tests.
#   tclsh tests/verdict.tcl LOG PENDING
# LOG is the tcltest log of tests/all.tcl (build/tests/tcltest.log), PENDING
# the open-items list (signoff/pending). A failed test is excused only by a
# row `tests:SUITE:CASE  reason` of PENDING, where SUITE is the root name of
# the test file (tcltest writes each file's name on a line of its own before
# its tests; a test seen before any file line takes the part of its name
# before the first '-') and CASE is the full test name, so the row of
# params-pair-w-below-min in params.test is tests:params:params-pair-w-below-min.
#
# Prints one line a failed test, `listed miss: NAME` or `FAILED: NAME`; one
# line a tests: row whose test passed or is not in the log, `row to remove:
# KEY`; `error: ...` for a log or list it cannot read; and last
# `N passed, N failed` (every failed test, listed or not).
# Exit 1 on an unlisted failure, a stale row, a missing or empty log, a log
# without tcltest's summary line or with more than one run in it, a line it
# cannot parse, a summary that disagrees with the counted lines, or a test
# file that stopped with an error (its remaining tests never ran); else 0.

namespace eval verdict {
    variable errors {}
    # Lines of tcltest's log that carry no test result (tcltest 2.5,
    # runAllTests and cleanupTests with -verbose {pass error skip}).
    variable chatter {
        {^Tests running in interp:  }
        {^Tests located in:  }
        {^Tests running in:  }
        {^Temporary files stored in }
        {^Test files (sourced into current interpreter|run in separate interpreters)$}
        {^(Skipping tests|Running tests|Skipping test files|Only running test files) that match:  }
        {^Tests (began|ended) at }
        {^Sourced \d+ Test Files?\.$}
        {^Files with failing tests: }
        {^Number of tests skipped for each constraint:$}
        {^\t\d+\t\S+$}
        {^Test files exiting with errors:\s*$}
        {^  \S+\.test$}
        {^Warning: files left behind:$}
        {^\t\S+:\t}
        {^env array elements (created|changed|removed):\t}
        {^WARNING: }
        {^\S+:\d+: error: test failed: }
        {^\+\+\+\+ \S+ took \d+ \S+$}
        {^---- \S+ start$}
    }
}

proc verdict::problem {msg} {
    variable errors
    lappend errors $msg
}

proc verdict::fatal {msg} {
    puts "error: $msg"
    exit 1
}

proc verdict::slurp {path what} {
    if {![file isfile $path]} { fatal "no $what $path" }
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# tests: rows of the pending list, in order: {key suite case}.
proc verdict::rows {path} {
    set out {}
    set seen {}
    set n 0
    foreach line [split [slurp $path "pending list"] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)(?:\s+(.*))?$} $line -> key reason]} { continue }
        if {![string match tests:* $key]} { continue }
        if {![regexp {^tests:([^:\s]+):([^:\s]+)$} $key -> suite case]} {
            problem "$path line $n: cannot parse the key $key (tests:SUITE:CASE)"
        } elseif {[string trim $reason] eq ""} {
            problem "$path line $n: $key has no reason"
        } elseif {$key in $seen} {
            problem "$path line $n: $key listed twice"
        } else {
            lappend seen $key
            lappend out [list $key $suite $case]
        }
    }
    return $out
}

proc verdict::suite_of {file name} {
    if {$file ne ""} { return $file }
    return [lindex [split $name -] 0]
}

# The tests of the log in order, {suite name PASSED|SKIPPED|FAILED}, and the
# counts {total passed skipped failed} of every summary line.
proc verdict::results {path} {
    set text [slurp $path log]
    if {[string trim $text] eq ""} { fatal "empty log $path" }
    set tests {}
    set summaries {}
    set file ""
    set open ""
    set n 0
    foreach line [split [string trimright $text \n] \n] {
        incr n
        if {$open ne ""} {
            # Inside a failure report any text may appear, up to its closing line.
            if {$line eq "==== $open FAILED"} {
                lappend tests [list [suite_of $file $open] $open FAILED]
                set open ""
            }
            continue
        }
        if {$line eq ""} {
            continue
        } elseif {[regexp {^\+\+\+\+ (\S+) (PASSED)$} $line -> name st] ||
                  [regexp {^\+\+\+\+ (\S+) (SKIPPED): } $line -> name st]} {
            lappend tests [list [suite_of $file $name] $name $st]
        } elseif {[regexp {^==== (\S+) FAILED$} $line]} {
            problem "$path line $n: a failure's closing line without its report: $line"
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set open $name
        } elseif {[regexp {^(\S+)\.test$} $line -> file]} {
            # the tests that follow are this file's: SUITE is its root name
        } elseif {[regexp {^Test file error: (.*)$} $line -> msg]} {
            problem "$path line $n: test file [expr {$file eq "" ? "?" : "$file.test"}] stopped: $msg"
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                       $line -> t p s f]} {
            lappend summaries [list $t $p $s $f]
        } elseif {![chatter $line]} {
            problem "$path line $n: cannot parse: $line"
        }
    }
    if {$open ne ""} { problem "$path: the log ends inside the failure report of $open" }
    return [list $tests $summaries]
}

proc verdict::chatter {line} {
    variable chatter
    foreach re $chatter {
        if {[regexp $re $line]} { return 1 }
    }
    return 0
}

proc verdict::count {tests st} {
    set n 0
    foreach t $tests { if {[lindex $t 2] eq $st} { incr n } }
    return $n
}

# tcltest appends to its log, so two summary lines mean a log that was not
# removed before the run: its counts are no longer one run's.
proc verdict::check_summary {path tests summaries} {
    if {[llength $summaries] == 0} {
        problem "$path: no summary line (FILE:  Total N  Passed N  Skipped N  Failed N)"
        return
    }
    if {[llength $summaries] > 1} {
        problem "$path: [llength $summaries] summary lines, the log holds more than one run"
        return
    }
    lassign [lindex $summaries 0] t p s f
    set cp [count $tests PASSED]
    set cs [count $tests SKIPPED]
    set cf [count $tests FAILED]
    if {$t != [llength $tests] || $p != $cp || $s != $cs || $f != $cf} {
        problem "$path: summary Total $t Passed $p Skipped $s Failed $f, lines Total [llength $tests] Passed $cp Skipped $cs Failed $cf"
    }
}

proc verdict::main {argv} {
    variable errors
    if {[llength $argv] != 2} { fatal "usage: tclsh tests/verdict.tcl LOG PENDING" }
    lassign $argv log pending
    lassign [results $log] tests summaries
    set rows [rows $pending]
    check_summary $log $tests $summaries
    set bad [llength $errors]
    set listed [dict create]
    foreach r $rows { dict set listed [lindex $r 0] 1 }
    set status [dict create]
    foreach t $tests {
        lassign $t suite name st
        dict set status tests:$suite:$name $st
        if {$st eq "PASSED"} { continue }
        # A skipped test did not run: it is no pass, so it counts as failed.
        set why [expr {$st eq "SKIPPED" ? " (skipped)" : ""}]
        if {[dict exists $listed tests:$suite:$name]} {
            puts "listed miss: $name$why"
        } else {
            puts "FAILED: $name$why"
            incr bad
        }
    }
    foreach r $rows {
        set key [lindex $r 0]
        if {![dict exists $status $key] || [dict get $status $key] eq "PASSED"} {
            puts "row to remove: $key"
            incr bad
        }
    }
    foreach e $errors { puts "error: $e" }
    puts "[count $tests PASSED] passed, [expr {[count $tests FAILED] + [count $tests SKIPPED]}] failed"
    exit [expr {$bad > 0}]
}

verdict::main $argv
