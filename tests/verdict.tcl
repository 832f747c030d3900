# ============================================================================
# verdict.tcl
# CI verdict on a tcltest log against signoff/pending
# ============================================================================

# Usage: tclsh tests/verdict.tcl LOG PENDING

namespace eval verdict {
    variable errors {}
    # Log lines without a test result, as tcltest 2.5 writes them from
    # runAllTests and cleanupTests with -verbose {pass error skip}.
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

# ---- Errors and input ------------------------------------------------------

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

# ---- Pending list ----------------------------------------------------------

# A failure is excused only by a row `tests:SUITE:CASE  reason`. Rows come
# back in file order as {key suite case}.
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

# ---- Log -------------------------------------------------------------------

# SUITE is the root name of the test file. A test seen before any file line
# takes the part of its name before the first '-'.
proc verdict::suite_of {file name} {
    if {$file ne ""} { return $file }
    return [lindex [split $name -] 0]
}

# Returns the tests in log order as {suite name PASSED|SKIPPED|FAILED}, and
# {total passed skipped failed} of every summary line. tcltest writes the
# name of each test file on a line of its own before that file's tests.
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
            # Any text up to the report's closing line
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
            # Suite of the tests that follow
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

# tcltest appends to its log. Two summary lines mean the log was not deleted
# before the run, and its counts no longer belong to one run.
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

# ---- Verdict ---------------------------------------------------------------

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
        # A skipped test never ran and is counted as failed.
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
