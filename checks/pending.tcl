# ============================================================================
# pending.tcl
# Project rows of signoff/pending, by key
# ============================================================================

namespace eval pending {}

proc pending::slurp {path} {
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# KEY:CELL rows as a dict cell to reason. A key with no cell, a row with no
# reason, a reason that does not start with LEAD and a cell listed twice
# are errors.
proc pending::rows {path key {lead ""}} {
    set out [dict create]
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> found reason
        if {![string match $key:* $found]} { continue }
        if {![regexp "^$key:(\[A-Za-z0-9_\]+)\$" $found -> cell]} {
            error "$path line $n: cannot parse the key $found ($key:CELL)"
        }
        if {$reason eq ""} { error "$path line $n: $found has no reason" }
        if {![string match $lead* $reason]} { error "$path line $n: the reason of $found does not start with $lead" }
        if {[dict exists $out $cell]} { error "$path line $n: $found listed twice" }
        dict set out $cell $reason
    }
    return $out
}

# A line for each row whose cell is not among CELLS, and its key
proc pending::strays {rows key cells} {
    set out {}
    foreach cell [dict keys $rows] {
        if {$cell ni $cells} {
            lappend out "$key:$cell in signoff/pending names no cell of this run: remove the row" $key:$cell
        }
    }
    return $out
}
