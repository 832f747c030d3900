# ============================================================================
# pairrows.tcl
# Pair finger rows read from the extracted layout
# ============================================================================

namespace eval pairrows {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable report pair_rows.md

    # Model and bulk net by generator
    variable kinds [dict create \
        hx::nmos_pair {model sg13_hv_nmos bulk VSUB} \
        hx::pmos_pair {model sg13_hv_pmos bulk VNW} ]

    # Gate and drain of each side, and the unit of each row from the bottom
    variable sides [dict create A {gate G1 drain D1} B {gate G2 drain D2}]
    variable units {ABBA BAAB}

    # Largest A to B centroid distance, in x and in y (um)
    variable tolerance 0.001
}

# ---- Extracted devices -----------------------------------------------------

proc pairrows::where {finger upm} {
    lassign $finger x y
    return [format "(%.3f, %.3f) um" [expr {$x / $upm}] [expr {$y / $upm}]]
}

# Side of a finger: A, B, or d for a dummy
proc pairrows::side_of {finger upm bulk} {
    variable sides
    lassign $finger x y l w gate t1 t2
    if {$gate eq $bulk} { return d }
    dict for {s net} $sides {
        if {$gate ne [dict get $net gate]} { continue }
        set drain [dict get $net drain]
        if {[lsort [list $t1 $t2]] ne [lsort [list $drain S]]} {
            error "finger at [where $finger $upm] has gate $gate and terminals '$t1' and '$t2', not $drain and S"
        }
        return $s
    }
    set gates [lmap s [dict keys $sides] { dict get $sides $s gate }]
    error "finger at [where $finger $upm] has gate '$gate', neither [join $gates {, }] nor $bulk"
}

# ---- Diffusion columns -----------------------------------------------------

# The nets left and right of each finger of a row sorted by x, as {L R}
# pairs, ? where the terminals do not tell. Magic's terminal order is not
# taken as left to right. Neighbours one least step apart with a net in
# common share the column between them, and a finger's other terminal then
# gives its far column.
proc pairrows::columns {row upm} {
    set n [llength $row]
    set terms [lmap f $row { lrange $f 5 6 }]
    set least ""
    for {set i 1} {$i < $n} {incr i} {
        set step [expr {[lindex $row $i 0] - [lindex $row $i-1 0]}]
        if {$least eq "" || $step < $least} { set least $step }
    }

    # Joined neighbours, and the columns settled at once
    set cols [lrepeat $n {? ?}]
    set joined [list 0]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $terms $i] t1 t2
        if {$t1 eq $t2} { lset cols $i [list $t1 $t1] }
        if {!$i} { continue }
        set common {}
        foreach t [lindex $terms $i] {
            if {$t in [lindex $terms $i-1]} { lappend common $t }
        }
        set common [lsort -unique $common]
        set step [expr {[lindex $row $i 0] - [lindex $row $i-1 0]}]
        lappend joined [expr {$step == $least && [llength $common]}]
        if {[lindex $joined $i] && [llength $common] == 1} {
            lset cols $i-1 1 [lindex $common 0]
            lset cols $i 0 [lindex $common 0]
        }
    }

    # Other terminals and shared columns, until nothing changes
    set more 1
    while {$more} {
        set more 0
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $cols $i] left right
            if {($left eq "?") != ($right eq "?")} {
                set known [expr {$left eq "?" ? $right : $left}]
                set t [lindex $terms $i]
                set k [lsearch -exact $t $known]
                if {$k < 0} {
                    error "finger at [where [lindex $row $i] $upm] has terminals '[join $t {' and '}]', but its neighbour puts '$known' beside it"
                }
                lset cols $i [expr {$left eq "?" ? 0 : 1}] [lindex $t [expr {1 - $k}]]
                set more 1
            }
            if {$i && [lindex $joined $i]} {
                set a [lindex $cols $i-1 1]
                set b [lindex $cols $i 0]
                if {$a eq "?" && $b ne "?"} { lset cols $i-1 1 $b; set more 1 }
                if {$b eq "?" && $a ne "?"} { lset cols $i 0 $a; set more 1 }
                if {$a ne "?" && $b ne "?" && $a ne $b} {
                    error "fingers at [where [lindex $row $i-1] $upm] and [where [lindex $row $i] $upm] put '$a' and '$b' in the column between them"
                }
            }
        }
    }

    # Every finger told between its own two terminals
    foreach f $row c $cols t $terms {
        if {"?" ni $c && [lsort $c] ne [lsort $t]} {
            error "finger at [where $f $upm] has terminals '[join $t {' and '}]', but its neighbours put '[join $c {' and '}]' beside it"
        }
    }
    return $cols
}

# ---- Rows and centroids ----------------------------------------------------

# Fingers to a dict of rows from the bottom up, each {pattern A B dummies
# ends drains}, and offsets A and B {x y}: each side's centroid from the
# centre of every active finger, in um. Centres are kept doubled (2x + l,
# 2y + w), so the sums stay integers.
proc pairrows::measure {upm fingers bulk} {
    set ys [lsort -integer -unique [lmap f $fingers { lindex $f 1 }]]
    set rows {}
    set sum [dict create A {0 0} B {0 0}]
    set count [dict create A 0 B 0]
    foreach y $ys {
        set row [lsort -integer -index 0 [lsearch -all -inline -index 1 -exact $fingers $y]]
        set pattern ""
        foreach f $row {
            set s [side_of $f $upm $bulk]
            append pattern $s
            if {$s eq "d"} { continue }
            lassign $f x y l w
            lassign [dict get $sum $s] sx sy
            dict set sum $s [list [expr {$sx + 2 * $x + $l}] [expr {$sy + 2 * $y + $w}]]
            dict incr count $s
        }
        set cols [columns $row $upm]

        # End columns of the active fingers, and the dummies' other nets
        set ends {}
        if {[regexp -indices {[AB].*[AB]|[AB]} $pattern span]} {
            lassign $span first last
            set ends [list [lindex $cols $first 0] [lindex $cols $last 1]]
        }
        set drains {}
        foreach f $row s [split $pattern ""] {
            if {$s ne "d"} { continue }
            foreach t [lrange $f 5 6] {
                if {$t ne $bulk} { lappend drains $t }
            }
        }
        lappend rows [dict create pattern $pattern \
            A [regexp -all A $pattern] B [regexp -all B $pattern] dummies [regexp -all d $pattern] \
            ends $ends drains [lsort -unique $drains]]
    }

    foreach s {A B} {
        if {![dict get $count $s]} { error "no side $s finger" }
    }
    set n [expr {[dict get $count A] + [dict get $count B]}]
    set all [lmap c {0 1} { expr {[lindex [dict get $sum A] $c] + [lindex [dict get $sum B] $c]} }]
    set offsets [dict create]
    foreach s {A B} {
        set k [dict get $count $s]
        dict set offsets $s [lmap c {0 1} {
            expr {(double([lindex [dict get $sum $s] $c]) / $k - double([lindex $all $c]) / $n) / 2.0 / $upm}
        }]
    }
    return [dict create rows $rows offsets $offsets]
}

# ---- Comparison ------------------------------------------------------------

# What of the figures differs from the rows that the listed parameters
# give, as phrases
proc pairrows::compare {figures params} {
    variable units
    variable sides
    variable tolerance
    set nf [dict get $params nf]
    set ndummy [dict get $params ndummy]
    set rows [dict get $params rows]
    set got [dict get $figures rows]
    set bad {}

    # Rows and fingers
    if {[llength $got] != $rows} {
        lappend bad "rows [llength $got] ($rows wanted)"
        foreach s {A B} {
            set total 0
            foreach row $got { incr total [dict get $row $s] }
            if {$total != $nf} { lappend bad "$s fingers in all $total ($nf wanted)" }
        }
    }
    set nfr [expr {$nf / $rows}]
    set r 0
    foreach row $got unit [lrange $units 0 [expr {$rows - 1}]] {
        if {$row eq "" || $unit eq ""} { break }
        set drain [dict get $sides [string index $unit 0] drain]
        set counted 1
        foreach {key want} [list A $nfr B $nfr dummies [expr {2 * $ndummy}]] {
            set have [dict get $row $key]
            if {$have != $want} {
                set noun [expr {$key eq "dummies" ? $key : "$key fingers"}]
                lappend bad "row $r $noun $have ($want wanted)"
                set counted 0
            }
        }
        set pattern [string repeat d $ndummy][string repeat $unit [expr {$nfr / 2}]][string repeat d $ndummy]
        if {$counted && [dict get $row pattern] ne $pattern} {
            lappend bad "row $r pattern [dict get $row pattern] ($pattern wanted)"
        }
        set ends [dict get $row ends]
        if {$ends ne [list $drain $drain]} {
            lappend bad "row $r ends [nets $ends] ($drain $drain wanted)"
        }
        if {[dict get $row drains] ne $drain} {
            lappend bad "row $r dummy drains [nets [dict get $row drains]] ($drain wanted)"
        }
        incr r
    }

    # Centroids
    lassign [dict get $figures offsets A] ax ay
    lassign [dict get $figures offsets B] bx by
    foreach d [list [expr {$ax - $bx}] [expr {$ay - $by}]] words {{{left of} {right of}} {below above}} {
        if {abs($d) > $tolerance + 1e-9} {
            lappend bad [format "A's centroid %.4f um %s B's" [expr {abs($d)}] \
                             [lindex $words [expr {$d > 0}]]]
        }
    }
    return $bad
}

proc pairrows::nets {nets} {
    if {![llength $nets]} { return none }
    return [join $nets " "]
}

# One line of the figures
proc pairrows::describe {cell figures} {
    set parts {}
    set r 0
    foreach row [dict get $figures rows] {
        dict with row {}
        lappend parts [format "row %d %s (A %d, B %d, dummies %d, ends %s, dummy drains %s)" \
                           $r $pattern $A $B $dummies [nets $ends] [nets $drains]]
        incr r
    }
    set xy [lmap s {A B} {
        lassign [dict get $figures offsets $s] x y
        format "%s (%s, %s)" $s [hx::build::fixed %.3f $x] [hx::build::fixed %.3f $y]
    }]
    lappend parts "centroids [join $xy { }] um"
    return "$cell: [join $parts {, }]"
}

# Lines and figures of one cell from the text of its .ext file extpath:
# {ok lines figures}
proc pairrows::judge {cell generator params extpath text} {
    variable kinds
    if {[catch {
        if {![dict exists $kinds $generator]} { error "generator $generator is not a pair" }
        set kind [dict get $kinds $generator]
        lassign [centroids::fingers $text [dict get $kind model]] upm fingers
        set figures [measure $upm $fingers [dict get $kind bulk]]
        set bad [compare $figures $params]
    } msg]} {
        return [list 0 [list "$cell: $extpath: $msg"] {}]
    }
    set line [describe $cell $figures]
    if {[llength $bad]} {
        return [list 0 [list "$line: differs: [join $bad {, }]"] $figures]
    }
    return [list 1 [list "$line: as listed"] $figures]
}

# {ok lines figures} of one cell from its GDS
proc pairrows::cell {cell generator params gds workdir} {
    if {![file isfile $gds]} { return [list 0 [list "$cell: no GDS $gds (is the cell built?)"] {}] }
    if {[catch {
        set ext [centroids::extracted $cell $gds $workdir]
        set f [open $ext]
        set text [read $f]
        close $f
    } msg]} {
        return [list 0 [list "$cell: $msg"] {}]
    }
    return [judge $cell $generator $params $ext $text]
}

# ---- Report ----------------------------------------------------------------

# Report text, figures given as cell -> {generator figures}
proc pairrows::report_text {figures} {
    set out "Generated by `make pairrows` (checks/pairrows.tcl) from build/gds, copied here by `make reports`; do not edit.\n\n"
    append out "# Differential pair rows\n\n"
    append out [hx::build::wrap "The tables give the finger rows and side centroids of every hx::nmos_pair and hx::pmos_pair cell, read from Magic's extraction of its built GDS. Every cell matched the rows that its listed parameters give."]

    append out "\n## 1. Rows\n\n"
    append out [hx::build::wrap "Table 1 lists the rows of each cell from the bottom up. A pattern runs from left to right, with A for a finger of XMA (gate G1), B for one of XMB (gate G2) and d for a dummy. The end columns are the outer diffusion columns of the row's active fingers, and the dummy drains are the dummies' nets other than the bulk."] \n
    append out "| cell | row | pattern | A | B | dummies | end columns | dummy drains |\n"
    append out "|---|---:|---|---:|---:|---:|---|---|\n"
    dict for {cell entry} $figures {
        set r 0
        foreach row [dict get [lindex $entry 1] rows] {
            dict with row {}
            append out [format "| %s | %d | %s | %d | %d | %d | %s | %s |\n" \
                            $cell $r $pattern $A $B $dummies [nets $ends] [nets $drains]]
            incr r
        }
    }

    append out "\n## 2. Centroids\n\n"
    append out [hx::build::wrap "Table 2 gives each side's centroid from the centre of all active fingers of the cell, in um. The check allows the two sides to differ by at most 1 nm in x and in y."] \n
    append out "| cell | generator | A x | A y | B x | B y |\n"
    append out "|---|---|---:|---:|---:|---:|\n"
    dict for {cell entry} $figures {
        lassign $entry generator fig
        set row [list $cell $generator]
        foreach s {A B} {
            foreach v [dict get $fig offsets $s] { lappend row [hx::build::fixed %.3f $v] }
        }
        append out "| [join $row { | }] |\n"
    }
    return $out
}

# ---- Whole check -----------------------------------------------------------

# Every listed cell of both pair generators; the report is written only
# when every one passed. Returns the exit status.
proc pairrows::run {listpath builddir log} {
    variable kinds
    variable report
    set path [file join $builddir pairrows $report]
    file delete $path
    if {[catch {hx::build::cells $listpath} cells]} {
        hx::build::say $log "pairrows: cell list $listpath unreadable: $cells"
        return 1
    }
    set pairs [dict filter $cells script {name entry} {
        dict exists $kinds [lindex $entry 0]
    }]
    if {![dict size $pairs]} {
        hx::build::say $log "pairrows: cell list $listpath lists no [join [dict keys $kinds] { or }] cell"
        return 1
    }

    set bad 0
    set figures [dict create]
    dict for {cell entry} $pairs {
        lassign $entry generator params
        lassign [cell $cell $generator $params [file join $builddir gds $cell.gds] \
                     [file join $builddir pairrows ext]] ok lines fig
        foreach line $lines { hx::build::say $log $line }
        if {$ok} { dict set figures $cell [list $generator $fig] } else { incr bad }
    }
    hx::build::say $log "pairrows: [dict size $pairs] pairs, $bad failed ($listpath)"
    if {$bad} { return 1 }
    hx::build::write_text $path [report_text $figures]
    return 0
}

# ---- Entry -----------------------------------------------------------------

# HX_LIST and HX_BUILD pick the cell list and build folder, as for
# checks/centroids.tcl. The lines also go to BUILD/pairrows/check.txt
# because Magic's own output shares stdout. The tests source this file for
# its procs, so the check runs only when the file is the last word of
# Magic's command line, and every error, a source error included, exits 1.
if {[file normalize [lindex $::argv end]] ne [file normalize [info script]]} {
    source [file join $pairrows::root checks centroids.tcl]
    return
}
if {[catch {
    lappend auto_path $pairrows::root
    source [file join $pairrows::root checks centroids.tcl]
    ringcheck::main pairrows check.txt pairrows::run
} status]} {
    puts "pairrows: crashed: $status"
    exit 1
}
exit $status
