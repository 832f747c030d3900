# ============================================================================
# rules.tcl
# LU.b and wide-line spacing verdicts and margin table
# ============================================================================
#   tclsh checks/rules.tcl DIR RUN CELL...  (by `make rules`)
# DIR/CELL.rules holds the lines of checks/rules.py on one cell and
# DIR/CELL.rc its exit status. RUN labels the run in the table.

source [file join [file dirname [file normalize [info script]]] pending.tcl]

namespace eval rules {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable order {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
    variable layers {
        Metal1    {M1.e M1.f}
        Metal2    {M2.e M2.f}
        Metal3    {M3.e M3.f}
        Metal4    {M4.e M4.f}
        Metal5    {M5.e M5.f}
        TopMetal2 {TM2.bR}
    }
    variable slack  0.001   ;# um a printed margin may stray from figure and limit
    variable report rules.md
}

# ---- Lines of rules.py -----------------------------------------------------

# Layer of a wide-line rule, as the lines name it
proc rules::layer_of {rule} {
    variable layers
    dict for {layer names} $layers {
        if {$rule in $names} { return $layer }
    }
    return ""
}

# One record a line, in rule order: a dict of rule, figure, limit, margin,
# verdict and detail, where an n/a of a wide-line rule also carries why
# (wide or near) and, for near, the search window.
proc rules::parse {text cell} {
    variable order
    variable slack
    set text [string trimright $text]
    if {$text eq ""} { error "is empty" }
    set records {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 7} {
            error "line $n has [llength $fields] fields, not 7 or more: '[string trim $line]'"
        }
        lassign $fields name rule figure limit margin verdict
        set detail [join [lrange $fields 6 end] " "]
        if {$name ne $cell} { error "line $n names the cell $name, not $cell" }

        # Rule order
        set want [lindex $order [expr {$n - 1}]]
        if {$want eq ""} { error "line $n ($rule) follows TM2.bR, the last rule" }
        if {$rule ne $want} {
            if {[lsearch -exact [lrange $order 0 [expr {$n - 2}]] $rule] >= 0} {
                error "line $n gives $rule a second time, where $want belongs"
            }
            error "line $n holds $rule where $want belongs (a rule missing or out of order)"
        }

        # Fields
        if {$figure ne "-" && ![regexp {^[0-9]+\.[0-9]{3}$} $figure]} {
            error "line $n ($rule): the figure '$figure' is no number with three decimals"
        }
        if {![regexp {^(0|[1-9][0-9]*)(\.[0-9]+)?$} $limit] || $limit <= 0} {
            error "line $n ($rule): the limit '$limit' is no positive number"
        }
        if {$margin ne "-" && ![regexp {^-?[0-9]+\.[0-9]{3}$} $margin]} {
            error "line $n ($rule): the margin '$margin' is no number with three decimals"
        }
        if {$verdict ni {pass fail n/a}} {
            error "line $n ($rule): the verdict '$verdict' is not pass, fail or n/a"
        }
        if {($figure eq "-") != ($margin eq "-")} {
            error "line $n ($rule): the figure '$figure' and the margin '$margin' must both be numbers or both '-'"
        }
        set record [dict create rule $rule figure $figure limit $limit margin $margin \
                        verdict $verdict detail $detail]

        # Verdicts without a figure
        if {$figure eq "-"} {
            if {$verdict eq "pass"} { error "line $n ($rule): a pass with no figure" }
            if {$rule ne "LU.b"} {
                if {$verdict eq "fail"} { error "line $n ($rule): a fail with no space measured" }
                set layer [layer_of $rule]
                if {[regexp {^no (\S+) line wider than \S+ um$} $detail -> named]} {
                    dict set record why wide
                } elseif {[regexp {^no (\S+) shape within ([0-9]+(?:\.[0-9]+)?) um beside } $detail -> named window]} {
                    dict set record why near
                    dict set record window $window
                } else {
                    error "line $n ($rule): an n/a for an unknown reason '$detail'"
                }
                if {$named ne $layer} { error "line $n ($rule): the reason names $named, not $layer" }
            }
            lappend records $record
            continue
        }

        # Verdicts with a figure
        if {$verdict eq "n/a"} { error "line $n ($rule): an n/a with the figure $figure" }
        if {![regexp {^at -?[0-9]+(\.[0-9]+)? -?[0-9]+(\.[0-9]+)?$} $detail]} {
            error "line $n ($rule): a $verdict with a figure but '$detail' for its place, not 'at X Y'"
        }
        set expect [expr {$rule eq "LU.b" ? $limit - $figure : $figure - $limit}]
        if {abs($margin - $expect) > $slack + 1e-9} {
            error "line $n ($rule): the margin $margin disagrees with the figure $figure and the limit $limit ([format %.3f $expect])"
        }
        if {$verdict eq "fail" && $margin >= 0} { error "line $n ($rule): a fail with the margin $margin" }
        if {$verdict eq "pass" && $margin < 0} { error "line $n ($rule): a pass with the margin $margin" }
        lappend records $record
    }
    if {[llength $records] < [llength $order]} {
        error "has [llength $records] lines and no line for [lindex $order [llength $records]]"
    }
    return $records
}

# The records of one cell from DIR. A missing file, an exit status that is
# not 0, 1 or 2, a run that could not measure, an unparsed line and an
# exit status that disagrees with the lines are errors.
proc rules::cell_records {dir cell} {
    set path [file join $dir $cell.rules]
    set rc_path [file join $dir $cell.rc]
    foreach p [list $path $rc_path] {
        if {![file exists $p]} { error "$p is missing" }
    }
    set rc [string trim [pending::slurp $rc_path]]
    if {$rc ni {0 1 2}} { error "$rc_path holds '$rc', not the exit status 0, 1 or 2" }
    set text [pending::slurp $path]
    if {$rc == 2} {
        set said [lindex [split [string trim $text] \n] 0]
        regexp -line "^rules\\.py: [string map {. \\.} $cell]: error: .*\$" $text said
        if {$said eq ""} { set said "(no output)" }
        error "rules.py could not measure (exit 2): $said"
    }
    if {[catch {parse $text $cell} records]} { error "$path $records" }
    set failing {}
    foreach r $records {
        if {[dict get $r verdict] eq "fail"} { lappend failing [dict get $r rule] }
    }
    if {$rc == 0 && [llength $failing]} {
        error "rules.py exited 0, but its line for [lindex $failing 0] fails"
    }
    if {$rc == 1 && ![llength $failing]} { error "rules.py exited 1, but none of its lines fails" }
    return $records
}

# ---- Verdict ---------------------------------------------------------------

# The wide-line record of least margin, or "" when none has a figure. A
# tie goes to the first in rule order.
proc rules::least {records} {
    set best ""
    foreach r [lrange $records 1 end] {
        if {[dict get $r figure] eq "-"} { continue }
        if {$best eq "" || [dict get $r margin] < [dict get $best margin]} { set best $r }
    }
    return $best
}

# {ok line} of one parsed cell
proc rules::verdict {cell records} {
    set failed {}
    foreach r $records {
        if {[dict get $r verdict] ne "fail"} { continue }
        if {[dict get $r figure] eq "-"} {
            lappend failed "[dict get $r rule] [dict get $r detail]"
        } else {
            lappend failed [format "%s %s um (margin %s) %s" [dict get $r rule] \
                                [dict get $r figure] [dict get $r margin] [dict get $r detail]]
        }
    }
    if {[llength $failed]} { return [list 0 "$cell rules: fail, [join $failed {, }]"] }

    set lu [lindex $records 0]
    if {[dict get $lu verdict] eq "n/a"} {
        set text "LU.b n/a"
    } else {
        set text "LU.b [dict get $lu figure] um (margin [dict get $lu margin])"
    }
    set best [least $records]
    if {$best ne ""} {
        append text ", least wide-line margin [dict get $best margin] um ([dict get $best rule])"
    } elseif {[wide_lines $records]} {
        append text ", no shape near a wide line"
    } else {
        append text ", no wide line"
    }
    return [list 1 "$cell rules: pass, $text"]
}

# ---- Margin table ----------------------------------------------------------

# True when some layer of the cell holds a wide line
proc rules::wide_lines {records} {
    foreach r [lrange $records 1 end] {
        if {![dict exists $r why] || [dict get $r why] eq "near"} { return 1 }
    }
    return 0
}

# Table entry of one layer: the least space measured, else what the n/a
# lines say. Of two windows the smaller is given, because nothing lies
# within it beside either rule's wide lines.
proc rules::layer_entry {records layer} {
    variable layers
    set names [dict get $layers $layer]
    set space ""
    set window ""
    foreach r $records {
        if {[dict get $r rule] ni $names} { continue }
        if {[dict get $r figure] ne "-"} {
            if {$space eq "" || [dict get $r figure] < $space} { set space [dict get $r figure] }
        } elseif {[dict get $r why] eq "near"} {
            if {$window eq "" || [dict get $r window] < $window} { set window [dict get $r window] }
        }
    }
    if {$space ne ""} { return $space }
    if {$window ne ""} { return "none within $window um" }
    return "no wide line"
}

# Names as words: a, a and b, a, b and c
proc rules::names {cells} {
    if {[llength $cells] < 2} { return [lindex $cells 0] }
    return "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end]"
}

proc rules::table {run cells results} {
    variable layers
    set out "Generated by `make rules` (checks/rules.tcl) from the lines of checks/rules.py, copied here by `make reports`; do not edit.\n\n"
    append out "# LU.b and wide-line spacing margins\n\n"
    append out [hx::build::wrap "Each listed cell's GDS was measured by checks/rules.py for LU.b, the farthest distance from N+ Activ in the substrate to a substrate tie, and for the spaces beside wide lines of Metal1 to Metal5 (M1.e to M5.f) and TopMetal2 (TM2.bR) against the kit's limits. Run $run."]
    append out "\n## 1. Margins\n\n"
    append out [hx::build::wrap "Table 1 gives, for each cell, the LU.b distance and its margin, the least space in um beside a wide line on each layer, and the least margin of the wide-line rules with its rule."] \n
    append out "| cell | LU.b distance (um) | LU.b margin (um) | [join [dict keys $layers] { | }] | least wide-line margin |\n"
    append out "|---|---:|---:|[string repeat ---:| [dict size $layers]]---:|\n"
    set bare {}
    set lu_na [dict create]
    foreach cell $cells {
        set records [dict get $results $cell]
        set lu [lindex $records 0]
        if {[dict get $lu verdict] eq "n/a"} {
            set row [list n/a n/a]
            dict lappend lu_na [dict get $lu detail] $cell
        } else {
            set row [list [dict get $lu figure] [dict get $lu margin]]
        }
        foreach layer [dict keys $layers] { lappend row [layer_entry $records $layer] }
        set best [least $records]
        lappend row [expr {$best eq "" ? "-" : "[dict get $best margin] ([dict get $best rule])"}]
        if {![wide_lines $records]} { lappend bare $cell }
        append out "| $cell | [join $row { | }] |\n"
    }

    # Notes under the table
    set notes "A margin is the LU.b limit less the distance, or a space less the limit of its rule, and a negative margin is a violation. A layer entry of \"none within S um\" means that no shape lies within S um of the layer's wide lines over the parallel run of its rule, and \"no wide line\" that the layer holds none."
    if {[llength $bare]} {
        append notes " No layer of [names $bare] holds a wide line."
    } else {
        append notes " Every cell holds a wide line on at least one layer."
    }
    dict for {reason which} $lu_na {
        append notes " LU.b is n/a for [names $which] ($reason)."
    }
    if {![dict size $lu_na]} { append notes " LU.b applies to every cell." }
    append out \n [hx::build::wrap $notes]
    return $out
}

# ---- Whole check -----------------------------------------------------------

# The lines of every cell and the summary, and the exit status. The table
# is written only when every cell was read, failed or not, and a table
# left from an earlier run is removed first.
proc rules::check {dir run cells} {
    variable report
    set path [file join $dir $report]
    file delete $path
    if {![llength $cells]} { return [list [list "rules: no cells to judge"] 1] }
    set lines {}
    set failed {}
    set results [dict create]
    set unread 0
    foreach cell $cells {
        if {[catch {cell_records $dir $cell} records]} {
            lappend lines "$cell rules: no verdict, $records"
            lappend failed $cell
            incr unread
            continue
        }
        dict set results $cell $records
        lassign [verdict $cell $records] ok line
        lappend lines $line
        if {!$ok} { lappend failed $cell }
    }
    set sum "rules: [llength $cells] cells, [llength $failed] failed"
    if {[llength $failed]} { append sum ": [join $failed {, }]" }
    lappend lines $sum
    if {!$unread} {
        set tmp $path.tmp[pid]
        set f [open $tmp w]
        fconfigure $f -encoding utf-8
        puts -nonewline $f [table $run $cells $results]
        close $f
        file rename -force $tmp $path
    }
    return [list $lines [expr {[llength $failed] ? 1 : 0}]]
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when it
# is the script tclsh was started with. Every error exits 1.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        lappend auto_path $rules::root
        package require hervex
        if {[llength $::argv] < 2} { error "usage: tclsh checks/rules.tcl DIR RUN CELL..." }
        lassign [rules::check [lindex $::argv 0] [lindex $::argv 1] [lrange $::argv 2 end]] lines status
        foreach l $lines { puts $l }
    } msg]} {
        puts "rules: crashed: $msg"
        exit 1
    }
    exit $status
}
