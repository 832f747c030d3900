# ============================================================================
# gap_grid.tcl
# Grid closure search, reference for the ring check
# ============================================================================
# The closure search of checks/rings.tcl up to commit b9bb7dd, renamed to
# rct::gap_grid. Its grid spans the whole band and inner box, so its time
# grows with the square of the number of tap edges. tests/ringcheck.test
# compares the bounded search with it on every drawn case, and
# tests/ringbench.tcl times both.

namespace eval rct {}

proc rct::gap_grid {strips outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    set xs [list [expr {$ox0 - 1}] $ox0 $ix0 $ix1 $ox1 [expr {$ox1 + 1}]]
    set ys [list [expr {$oy0 - 1}] $oy0 $iy0 $iy1 $oy1 [expr {$oy1 + 1}]]
    foreach s $strips {
        lappend ys [lindex $s 0] [lindex $s 1]
        lappend xs {*}[lindex $s 2]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    for {set i 0} {$i <= $nx} {incr i} { set xi([lindex $xs $i]) $i }
    for {set j 0} {$j <= $ny} {incr j} { set yj([lindex $ys $j]) $j }

    # Tap cells
    foreach s $strips {
        lassign $s y0 y1 iv
        for {set j $yj($y0)} {$j < $yj($y1)} {incr j} {
            foreach {a b} $iv {
                for {set i $xi($a)} {$i < $xi($b)} {incr i} { set tap($i,$j) 1 }
            }
        }
    }

    # Breadth-first from every inner cell through free cells, 8 neighbours
    set queue {}
    for {set i $xi($ix0)} {$i < $xi($ix1)} {incr i} {
        for {set j $yj($iy0)} {$j < $yj($iy1)} {incr j} {
            set from($i,$j) {}
            lappend queue [list $i $j]
        }
    }
    set head 0
    set exit {}
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        if {$i < $xi($ox0) || $i >= $xi($ox1) || $j < $yj($oy0) || $j >= $yj($oy1)} {
            set exit [list $i $j]
            break
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set p [expr {$i + $di}]
            set q [expr {$j + $dj}]
            if {$p < 0 || $q < 0 || $p >= $nx || $q >= $ny} { continue }
            if {[info exists tap($p,$q)] || [info exists from($p,$q)]} { continue }
            set from($p,$q) [list $i $j]
            lappend queue [list $p $q]
        }
    }
    if {$exit eq ""} { return {} }

    # Band cells of the path
    set path {}
    set c $exit
    while {$c ne ""} {
        lassign $c i j
        set inside [expr {$i >= $xi($ix0) && $i < $xi($ix1) && $j >= $yj($iy0) && $j < $yj($iy1)}]
        set outside [expr {$i < $xi($ox0) || $i >= $xi($ox1) || $j < $yj($oy0) || $j >= $yj($oy1)}]
        if {!$inside && !$outside} { lappend path $c }
        set c $from($i,$j)
    }
    lassign [lindex $path [expr {[llength $path] / 2}]] i j
    return [list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] \
                 [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]]
}
