# ============================================================================
# ringcheck.tcl
# Every listed cell's guard rings closed, contacted and strapped
# ============================================================================
# HX_LIST names the cell list (cells/primitives.tcl by default) and HX_BUILD
# the build folder (build). The lines also go to BUILD/ringcheck/report.txt,
# which `make ringcheck` prints, because Magic's own chatter shares stdout.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
namespace eval ringcheck {}

proc ringcheck::run {listpath builddir report} {
    if {[catch {
        package require hervex
        set cells [dict keys [hx::build::cells $listpath]]
    } msg]} {
        hx::build::say $report "ringcheck: cell list $listpath unreadable: $msg"
        return 1
    }
    if {![llength $cells]} {
        hx::build::say $report "ringcheck: cell list $listpath names no cell"
        return 1
    }
    set bad 0
    set rings 0
    foreach cell $cells {
        lassign [cell $cell $builddir] ok lines
        foreach line $lines { hx::build::say $report $line }
        incr rings [llength [lsearch -all $lines "$cell ring *"]]
        if {!$ok} { incr bad }
    }
    hx::build::say $report "ringcheck: [llength $cells] cells, $rings rings read, $bad cells failed ($listpath)"
    return [expr {$bad > 0}]
}

# A crash, a source error included, exits 1.
if {[catch {
    source [file join $root checks rings.tcl]
    ringcheck::main ringcheck report.txt ringcheck::run
} status]} {
    puts "ringcheck: crashed: $status"
    exit 1
}
exit $status
