# ============================================================================
# pexrc.tcl
# Wire resistors of each cell's extraction against pexrc rows
# ============================================================================
#   tclsh checks/pexrc.tcl REPORT PENDING CELL...  (by `make pexrc`)
# REPORT is the report.json of a signoff run that ran pex.

package require json

namespace eval pexrc {}

proc pexrc::slurp {path} {
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# ---- Signoff report --------------------------------------------------------

# Cell to wire resistor count, from the pex items. An item that did not
# pass, or whose text has no single count, is an error.
proc pexrc::counts {path} {
    set report [json::json2dict [slurp $path]]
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

# ---- Pending list ----------------------------------------------------------

# pexrc: rows as a dict cell to reason. Every reason must start with
# "tool:", because the row stands for a fault of the extraction.
proc pexrc::listed {path} {
    set out [dict create]
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {![string match pexrc:* $key]} { continue }
        if {![regexp {^pexrc:([A-Za-z0-9_]+)$} $key -> cell]} {
            error "$path line $n: cannot parse the key $key (pexrc:CELL)"
        }
        if {$reason eq ""} { error "$path line $n: $key has no reason" }
        if {![string match tool:* $reason]} { error "$path line $n: the reason of $key does not start with tool:" }
        if {[dict exists $out $cell]} { error "$path line $n: $key listed twice" }
        dict set out $cell $reason
    }
    return $out
}

# ---- Whole check -----------------------------------------------------------

# The lines of every cell and the summary, and the exit status. A cell
# whose extraction holds no wire resistor needs its row, and a row over a
# cell that has them must go.
proc pexrc::check {report pending cells} {
    if {![llength $cells]} { return [list [list "pex-rc: no cells to judge"] 1] }
    if {[catch {counts $report} counts]} { return [list [list "pex-rc: $counts"] 1] }
    if {[catch {listed $pending} rows]} { return [list [list "pex-rc: $rows"] 1] }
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
    foreach cell [dict keys $rows] {
        if {$cell ni $cells} {
            lappend lines "pexrc:$cell in signoff/pending names no cell of this run: remove the row"
            lappend failed pexrc:$cell
        }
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
