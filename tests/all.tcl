# Runs every tests/*.test in this interpreter (Magic's Tcl when started by
# `make test`, so generator tests can draw) and writes the tcltest log to
# build/tests/tcltest.log, which tests/verdict.tcl reads. Exits 0; the verdict
# (listed misses against signoff/pending) is tests/verdict.tcl's.
# Magic's Tcl drops the `clock` command (its own command set has
# `clockwise`) while keeping ::tcl::clock; tcltest needs `clock`.
if {[info commands ::clock] eq "" && [namespace exists ::tcl::clock]} {
    namespace eval ::tcl::clock {
        namespace ensemble create -command ::clock -subcommands \
            {add clicks format microseconds milliseconds scan seconds}
    }
}
package require tcltest
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
file mkdir [file join $root build tests]
set log [file join $root build tests tcltest.log]
# tcltest appends to its outfile: start each run with an empty log.
file delete $log
tcltest::configure -testdir $here -singleproc 1 -verbose {pass error skip} \
    -outfile $log -errfile $log
if {[info exists env(HX_TESTS)]} { tcltest::configure -file $env(HX_TESTS) }
tcltest::runAllTests
set f [open $log]
set text [read $f]
close $f
puts $text
exit 0
