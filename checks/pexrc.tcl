# ============================================================================
# pexrc.tcl
# Wire resistors of each cell's extraction against pexrc rows
# ============================================================================
#   tclsh checks/pexrc.tcl REPORT PENDING CELL...  (by `make pexrc`)
# REPORT is the report.json of a signoff run that ran pex.

package require json

source [file join [file dirname [file normalize [info script]]] pending.tcl]

namespace eval pexrc {}

# ---- Signoff report --------------------------------------------------------

# Cell to wire resistor count, from the pex items. An item that did not
# pass, or whose text has no single count, is an error.
proc pexrc::counts {path} {
    set report [json::json2dict [pending::slurp $path]]
    if {![dict exists $report checks pex items]} { error "$path has no pex check" }
    set out [dict create]
    foreach item [dict get $report checks pex items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} { error "$path: a pex item has no $key" }
        }
        set cell [dict get $item name]
        set text [dict get $item text]
        if {[dict get $item status] ne "pass"} {
            error "$path: pex of $cell did not pass ([dict get $item status]: $text)"
        }
        if {[regexp -all {resistors of wiring} $text] != 1 ||
            ![regexp {^\S+ fF and (\d+) resistors of wiring\M} $text -> n]} {
            error "$path: cannot read the wire resistors of $cell from \"$text\""
        }
        if {[dict exists $out $cell]} { error "$path: pex of $cell given twice" }
        dict set out $cell [scan $n %d]
    }
    return $out
}

# ---- Whole check -----------------------------------------------------------

# The lines of every cell and the summary, and the exit status. A cell
# whose extraction holds no wire resistor needs its row, whose reason
# starts with "tool:", and a row over a cell that has them must go.
proc pexrc::check {report pending cells} {
    if {![llength $cells]} { return [list [list "pex-rc: no cells to judge"] 1] }
    if {[catch {counts $report} counts]} { return [list [list "pex-rc: $counts"] 1] }
    if {[catch {pending::rows $pending pexrc tool:} rows]} { return [list [list "pex-rc: $rows"] 1] }
    set lines {}
    set failed {}
    set wired 0
    set listed 0
    foreach cell $cells {
        set row [dict exists $rows $cell]
        if {![dict exists $counts $cell]} {
            lappend lines "$cell pex-rc: no verdict, the report has no pex item for it"
            lappend failed $cell
            continue
        }
        set n [dict get $counts $cell]
        if {$n > 0 && $row} {
            lappend lines "$cell pex-rc: $n wire resistors, but signoff/pending lists pexrc:$cell: remove the row"
            lappend failed $cell
        } elseif {$n > 0} {
            lappend lines "$cell pex-rc: $n wire resistors"
            incr wired
        } elseif {$row} {
            lappend lines "$cell pex-rc: 0 wire resistors (listed miss: pexrc:$cell)"
            incr listed
        } else {
            lappend lines "$cell pex-rc: 0 wire resistors, and signoff/pending has no pexrc:$cell row"
            lappend failed $cell
        }
    }
    foreach {line key} [pending::strays $rows pexrc $cells] {
        lappend lines $line
        lappend failed $key
    }
    set sum "pex-rc: [llength $cells] cells, $wired with wire resistors, $listed listed misses, [llength $failed] failed"
    if {[llength $failed]} { append sum ": [join $failed {, }]" }
    lappend lines $sum
    return [list $lines [expr {[llength $failed] ? 1 : 0}]]
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when it
# is the script tclsh was started with. Every error exits 1.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] < 3} { error "usage: tclsh checks/pexrc.tcl REPORT PENDING CELL..." }
        lassign [pexrc::check {*}[lrange $::argv 0 1] [lrange $::argv 2 end]] lines status
        foreach l $lines { puts $l }
    } msg]} {
        puts "pex-rc: crashed: $msg"
        exit 1
    }
    exit $status
}
