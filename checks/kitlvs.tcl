# ============================================================================
# kitlvs.tcl
# Verdicts of the kit's KLayout LVS deck, one a cell
# ============================================================================
#   tclsh checks/kitlvs.tcl RUNS NETLISTS PENDING CELL...  (by `make kitlvs`)
# RUNS/CELL is one cell's run folder as `make kitlvs` leaves it: run.rc,
# run.out, the deck's database CELL.lvsdb and its summary lvs_run_STAMP.log.
# NETLISTS/CELL.cdl is the netlist the run compared.
# The verdict comes from the database's cross-reference, and the summary's
# outcome line must agree with it, so a misread database never passes.

source [file join [file dirname [file normalize [info script]]] pending.tcl]

namespace eval kitlvs {
    variable timed_out 124   ;# exit status of `timeout` when it stopped the run
    variable shown     4     ;# names of a kind shown before "and N more"
    variable dash      \u2014
}

# ---- Comparison database ---------------------------------------------------

# The database text as a tree. Its short format is words, quoted strings
# 'like this', and groups KEY( ... ) or ( ... ). Each item comes back as
# {a WORD} or {n KEY ITEMS}, a bare group with the key "". Comment lines
# start with '#'. Anything the pattern does not take, a ')' too many and a
# group left open at the end are errors, so a truncated file is never read
# as a short one.
proc kitlvs::tree {text} {
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} { append body $line \n }
    }
    set pat {'(?:[^'\\]|\\.)*'|[^\s()']*\(|\)|[^\s()']+}
    set rest [string trim [regsub -all $pat $body ""]]
    if {$rest ne ""} {
        error "unreadable: unparsed text '[string range $rest 0 30]'"
    }
    set stack [list {}]
    set keys {}
    foreach t [regexp -all -inline $pat $body] {
        if {$t eq ")"} {
            if {![llength $keys]} { error "unreadable: a ')' with no open group" }
            set items [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set key [lindex $keys end]
            set keys [lrange $keys 0 end-1]
            lset stack end [linsert [lindex $stack end] end [list n $key $items]]
        } elseif {[string index $t end] eq "(" && [string index $t 0] ne "'"} {
            lappend keys [string range $t 0 end-1]
            lappend stack {}
        } else {
            if {[string index $t 0] eq "'"} {
                set t [string map {\\' ' \\\\ \\} [string range $t 1 end-1]]
            }
            lset stack end [linsert [lindex $stack end] end [list a $t]]
        }
    }
    if {[llength $keys]} {
        error "truncated: [llength $keys] groups still open at the end ([join $keys { in }])"
    }
    return [lindex $stack 0]
}

# Groups of ITEMS with KEY, in order
proc kitlvs::groups {items key} {
    set out {}
    foreach it $items {
        if {[lindex $it 0] eq "n" && [lindex $it 1] eq $key} { lappend out [lindex $it 2] }
    }
    return $out
}

# Words of ITEMS, a bare empty group read as "" (no partner)
proc kitlvs::words {items} {
    set out {}
    foreach it $items {
        if {[lindex $it 0] eq "a"} {
            lappend out [lindex $it 1]
        } elseif {[lindex $it 1] eq "" && ![llength [lindex $it 2]]} {
            lappend out ""
        }
    }
    return $out
}

# The name I(NAME) inside a group, or ""
proc kitlvs::name_of {items} {
    foreach g [groups $items I] {
        return [lindex [words $g] 0]
    }
    return ""
}

# Circuits of a netlist section (layout J or reference H): name to a dict
# of nets (id to name), pins (index to name) and devices (id to {name
# description}), the description being the class and its sizes (W L w l
# Nx, and m where not 1). The cross-reference counts pins from 0 in the
# order listed.
proc kitlvs::circuits {items} {
    set out [dict create]
    foreach c [groups $items X] {
        set name [lindex [words $c] 0]
        set pins [dict create]
        set k 0
        foreach p [groups $c P] {
            set pn [name_of $p]
            dict set pins $k [expr {$pn eq "" ? "#$k" : $pn}]
            incr k
        }
        set nets [dict create]
        foreach n [groups $c N] {
            set id [lindex [words $n] 0]
            set nn [name_of $n]
            dict set nets $id [expr {$nn eq "" ? "\$$id" : $nn}]
        }
        set devs [dict create]
        foreach d [groups $c D] {
            lassign [words $d] id class
            # A layout device names its abstract, D$CLASS or D$CLASS$N
            regexp {^D\$(.+?)(?:\$[0-9]+)?$} $class -> class
            set dn [name_of $d]
            set sizes {}
            foreach e [groups $d E] {
                lassign [words $e] k v
                if {$k in {W L w l Nx} || ($k eq "m" && $v ne "1")} { lappend sizes "$k $v" }
            }
            set desc [join [concat [list $class] $sizes] { }]
            dict set devs $id [list [expr {$dn eq "" ? "\$$id" : $dn}] $desc]
        }
        dict set out $name [dict create nets $nets pins $pins devices $devs]
    }
    return $out
}

# The database as {layout reference xref}: the two netlists' circuits and
# the cross-reference's circuit pairs, each {layout schematic status
# entries messages} with entries {kind a b status} and messages {severity
# text}. Kinds: N net, P pin, D device, X subcircuit. A missing partner
# is "".
proc kitlvs::database {text} {
    set first [string trim [lindex [split $text \n] 0]]
    if {$first ne "#%lvsdb-klayout"} {
        error "unreadable: first line '[string range $first 0 40]', not #%lvsdb-klayout"
    }
    set top [tree $text]
    foreach {key what} {J layout H reference Z cross-reference} {
        set g [groups $top $key]
        if {[llength $g] != 1} {
            error "unreadable: [llength $g] $what sections ($key), not one"
        }
        set sec($key) [lindex $g 0]
    }
    set pairs {}
    foreach x [groups $sec(Z) X] {
        lassign [words $x] a b status
        set entries {}
        foreach z [groups $x Z] {
            foreach it $z {
                if {[lindex $it 0] ne "n"} { continue }
                set kind [lindex $it 1]
                if {$kind ni {N P D X}} { error "unreadable: unknown cross-reference entry $kind\(...)" }
                lassign [words [lindex $it 2]] ea eb es
                lappend entries [list $kind $ea $eb $es]
            }
        }
        set msgs {}
        foreach l [groups $x L] {
            foreach m [groups $l M] {
                set severity [lindex [words $m] 0]
                foreach t [groups $m B] { lappend msgs [list $severity [lindex [words $t] 0]] }
            }
        }
        lappend pairs [list $a $b $status $entries $msgs]
    }
    return [list [circuits $sec(J)] [circuits $sec(H)] $pairs]
}

# ---- What differs ----------------------------------------------------------

# Name of object ID of KIND in circuit CIRCUIT of one side
proc kitlvs::label {side circuit kind id} {
    switch -- $kind {
        N {
            if {[dict exists $side $circuit nets $id]} { return [dict get $side $circuit nets $id] }
        }
        P {
            if {[dict exists $side $circuit pins $id]} { return [dict get $side $circuit pins $id] }
        }
        D {
            if {[dict exists $side $circuit devices $id]} {
                lassign [dict get $side $circuit devices $id] n c
                return "$n ($c)"
            }
        }
    }
    return "#$id"
}

# Up to `shown` names, then "and N more"
proc kitlvs::some {names} {
    variable shown
    set n [llength $names]
    if {$n <= $shown} { return [join $names {, }] }
    return "[join [lrange $names 0 [expr {$shown - 1}]] {, }] and [expr {$n - $shown}] more"
}

# Error messages of a pair. With `said` only those that the entries do not
# already tell, so a net without a partner is not named twice.
proc kitlvs::errors {msgs {said 0}} {
    set out {}
    foreach m $msgs {
        lassign $m severity text
        if {$severity ne "E"} { continue }
        if {$said && [regexp {^Net \S+ is not matching any net from reference netlist$} $text]} { continue }
        lappend out $text
    }
    return $out
}

# One circuit pair's differences as text. An entry differs when it has no
# partner or a status other than 1; nets paired from an ambiguous group
# (status W) are named as such. The deck's error messages follow.
proc kitlvs::differences {layout reference pair} {
    lassign $pair a b status entries msgs
    if {$a eq ""} { return "the schematic's circuit $b has no layout partner" }
    if {$b eq ""} { return "the layout's circuit $a has no schematic partner" }
    set parts {}
    foreach {kind what} {D devices N nets P pins X subcircuits} {
        set lay {}
        set sch {}
        set both {}
        set guess {}
        foreach e $entries {
            lassign $e k ea eb es
            if {$k ne $kind || ($es eq "1" && $ea ne "" && $eb ne "")} { continue }
            if {$ea eq ""} {
                lappend sch [label $reference $b $kind $eb]
            } elseif {$eb eq ""} {
                lappend lay [label $layout $a $kind $ea]
            } elseif {$es eq "W"} {
                lappend guess "[label $layout $a $kind $ea] / [label $reference $b $kind $eb]"
            } else {
                lappend both "[label $layout $a $kind $ea] / [label $reference $b $kind $eb]"
            }
        }
        set say {}
        if {[llength $sch]} { lappend say "schematic [some $sch] without a layout partner" }
        if {[llength $lay]} { lappend say "layout [some $lay] without a schematic partner" }
        if {[llength $both]} { lappend say "layout / schematic [some $both] not matching" }
        if {[llength $guess]} { lappend say "layout / schematic [some $guess] paired from an ambiguous group" }
        if {[llength $say]} { lappend parts "$what: [join $say {; }]" }
    }
    set errs [errors $msgs 1]
    if {[llength $errs]} { lappend parts "deck errors: [some $errs]" }
    if {![llength $parts]} {
        set first [lindex $msgs 0 1]
        set parts [list "circuit $a / $b status '$status'[expr {$first ne "" ? ": $first" : ""}]"]
    }
    return [join $parts { | }]
}

# Verdict of one database as {match|mismatch WHAT TOP PINS}, TOP being 1
# where the layout circuit CELL has a schematic partner, whose pins are
# PINS. A cell matches when that pair exists and every pair has the status
# 1 and no error message (the deck's port check writes its faults there).
# A database without the layout circuit CELL comes from another run and is
# an error.
proc kitlvs::verdict {text cell} {
    lassign [database $text] layout reference pairs
    if {![dict exists $layout $cell]} {
        error "no layout circuit $cell in the database (it holds: [join [dict keys $layout] {, }])"
    }
    set top 0
    set pins {}
    set bad {}
    foreach p $pairs {
        lassign $p a b status
        if {$a eq $cell && $b ne ""} {
            set top 1
            if {[dict exists $reference $b]} { set pins [dict values [dict get $reference $b pins]] }
        }
        if {$status ne "1" || $a eq "" || $b eq "" || [llength [errors [lindex $p 4]]]} {
            lappend bad [differences $layout $reference $p]
        }
    }
    if {!$top} {
        set bad [linsert $bad 0 "no schematic circuit paired with the layout's $cell"]
    }
    if {[llength $bad]} { return [list mismatch [join $bad { | }] $top $pins] }
    return [list match "" $top $pins]
}

# Ports of the netlist's .subckt CELL line
proc kitlvs::netlist_ports {path cell} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && [string equal -nocase $name $cell]} {
            lappend found [regexp -all -inline {\S+} $rest]
        }
    }
    if {[llength $found] != 1} { error "[llength $found] .subckt $cell lines in $path, not one" }
    return [lindex $found 0]
}

# ---- One run ---------------------------------------------------------------

proc kitlvs::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The first error KLayout itself printed, else the first that run_lvs.py
# lists, else the output's last line
proc kitlvs::last_error {path} {
    if {[catch {slurp $path} text]} { return "no output ($path unreadable)" }
    set lines [lmap l [split $text \n] { string trim $l }]
    foreach l $lines {
        if {[regexp {(?:^|[^|]\s)ERROR: (.+)$} $l -> m]} { return $m }
    }
    foreach l $lines {
        if {[regexp {\|\s*ERROR\s*\|\s*-\s+(.+)$} $l -> m]} { return $m }
    }
    foreach l [lreverse $lines] {
        if {$l ne ""} { return $l }
    }
    return "no output"
}

# One cell's run folder: {match ""}, {mismatch WHAT} or {failed WHY}. The
# deck drops a netlist port that connects to nothing before it compares,
# so the ports of NETLIST are held against the schematic pins it kept.
proc kitlvs::run_verdict {runs cell netlist} {
    variable timed_out
    set dir [file join $runs $cell]
    if {![file isdirectory $dir]} { return [list failed "no run folder $dir"] }
    set rcp [file join $dir run.rc]
    if {![file isfile $rcp]} { return [list failed "no exit status $rcp: the run did not finish"] }
    if {[catch {string trim [slurp $rcp]} rc] || ![string is integer -strict $rc]} {
        return [list failed "exit status unreadable in $rcp"]
    }
    set out [file join $dir run.out]
    if {$rc == $timed_out} { return [list failed "timed out: run_lvs.py was stopped by the hang guard ($out)"] }
    if {$rc != 0} { return [list failed "run_lvs.py crashed (exit $rc): [last_error $out]"] }
    set db [file join $dir $cell.lvsdb]
    if {![file isfile $db]} { return [list failed "no result: $db is missing"] }
    if {[catch {slurp $db} text]} { return [list failed "$db unreadable: $text"] }
    if {[string trim $text] eq ""} { return [list failed "$db is empty"] }
    if {[catch {verdict $text $cell} v]} { return [list failed "$db: $v"] }
    if {[catch {outcome $dir} said]} { return [list failed $said] }
    lassign $v status why top pins
    if {$said ne $status} {
        set what [expr {$status eq "match" ? "a match" : "a mismatch ($why)"}]
        return [list failed "the deck's summary says $said, its database $what"]
    }
    if {[catch {netlist_ports $netlist $cell} ports]} { return [list failed $ports] }

    # Without a schematic partner there are no kept pins to hold them against
    set kept [lmap p $pins { string toupper $p }]
    set lost {}
    foreach p $ports {
        if {$top && [string toupper $p] ni $kept} { lappend lost $p }
    }
    if {[llength $lost]} {
        set part "ports: netlist [some $lost] connected to nothing (the deck dropped them)"
        set why [expr {$status eq "match" ? $part : "$why | $part"}]
        set status mismatch
    }
    return [list $status $why]
}

# The outcome of the deck's summary log, match or mismatch. A folder with
# no summary or more than one, or a summary without one known outcome line,
# is an error.
proc kitlvs::outcome {dir} {
    set logs [glob -nocomplain -directory $dir lvs_run_*.log]
    if {[llength $logs] != 1} {
        error "[llength $logs] summary logs lvs_run_*.log in $dir, not one"
    }
    set log [lindex $logs 0]
    set found [regexp -all -inline -line {\|\s*Outcome\s*\|([^|]*)\|\s*$} [slurp $log]]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] outcome lines in $log, not one"
    }
    set said [string trim [lindex $found 1]]
    switch -- $said {
        "Comparison mode: PASS (netlists match)." { return match }
        "Comparison mode: FAIL (netlists do not match)." { return mismatch }
    }
    error "$log gives the outcome '$said'"
}

# ---- Whole check -----------------------------------------------------------

# The lines of every cell and the summary, and the exit status. A row
# excuses a mismatch only when its reason quotes the differences exactly as
# printed here, so a new fault on a listed cell still fails.
proc kitlvs::check {runs netlists pending cells} {
    variable dash
    if {![llength $cells]} { return [list [list "kit-lvs: no cells to judge"] 1] }
    if {[catch {pending::rows $pending kitlvs} rows]} { return [list [list "kit-lvs: $rows"] 1] }
    set lines {}
    set failed {}
    set counts [dict create match 0 listed 0]
    foreach cell $cells {
        lassign [run_verdict $runs $cell [file join $netlists $cell.cdl]] v why
        set row [dict exists $rows $cell]
        switch -- $v {
            match {
                if {$row} {
                    lappend lines "$cell kit-lvs: match, but signoff/pending lists kitlvs:$cell: remove the row"
                    lappend failed $cell
                } else {
                    lappend lines "$cell kit-lvs: match"
                    dict incr counts match
                }
            }
            mismatch {
                if {$row && [string first $why [dict get $rows $cell]] >= 0} {
                    lappend lines "$cell kit-lvs: mismatch $dash $why (listed miss: kitlvs:$cell)"
                    dict incr counts listed
                } elseif {$row} {
                    lappend lines "$cell kit-lvs: mismatch $dash $why (kitlvs:$cell in signoff/pending quotes other differences)"
                    lappend failed $cell
                } else {
                    lappend lines "$cell kit-lvs: mismatch $dash $why"
                    lappend failed $cell
                }
            }
            default {
                lappend lines "$cell kit-lvs: no verdict $dash $why"
                lappend failed $cell
            }
        }
    }
    foreach {line key} [pending::strays $rows kitlvs $cells] {
        lappend lines $line
        lappend failed $key
    }
    set sum "kit-lvs: [llength $cells] cells, [dict get $counts match] match, [dict get $counts listed] listed misses, [llength $failed] failed"
    if {[llength $failed]} { append sum ": [join $failed {, }]" }
    lappend lines $sum
    return [list $lines [expr {[llength $failed] ? 1 : 0}]]
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when it
# is the script tclsh was started with. Every error exits 1.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fconfigure stdout -encoding utf-8
    if {[catch {
        if {[llength $::argv] < 3} { error "usage: tclsh checks/kitlvs.tcl RUNS NETLISTS PENDING CELL..." }
        lassign [kitlvs::check {*}[lrange $::argv 0 2] [lrange $::argv 3 end]] lines status
        foreach l $lines { puts $l }
    } msg]} {
        puts "kit-lvs: crashed: $msg"
        exit 1
    }
    exit $status
}
