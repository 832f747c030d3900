# ============================================================================
# all.tcl
# Runner for every tests/*.test file
# ============================================================================

# Magic's Tcl drops the `clock` command (its own command set has `clockwise`)
# but keeps ::tcl::clock. The ensemble is rebuilt here because tcltest needs
# `clock`.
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

# Log for tests/verdict.tcl
file mkdir [file join $root build tests]
set log [file join $root build tests tcltest.log]
# The log is deleted before every run because tcltest appends to its outfile.
file delete $log

# Every test file is sourced into this interpreter (-singleproc 1) because
# generator tests draw in the Magic that `make test` starts.
tcltest::configure -testdir $here -singleproc 1 -verbose {pass error skip} \
    -outfile $log -errfile $log
if {[info exists env(HX_TESTS)]} { tcltest::configure -file $env(HX_TESTS) }
tcltest::runAllTests

# Echo the log. Its path is asked of tcltest again because the test files
# run at global level and may reuse any variable name of this file.
set f [open [tcltest::configure -outfile]]
puts [read $f]
close $f

# The runner always exits 0 and leaves the verdict to tests/verdict.tcl.
exit 0
