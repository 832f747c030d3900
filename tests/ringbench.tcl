# ============================================================================
# ringbench.tcl
# Ring check run time against ring size
# ============================================================================
# Prints the time of the ring check on square substrate rings, plain and
# notched, with the grid search of tests/gap_grid.tcl beside the bounded
# one. It is a benchmark, run with `make ringbench`, never a timed test.

# Magic's Tcl has no clock command; rebuilt as in tests/all.tcl
if {[info commands ::clock] eq "" && [namespace exists ::tcl::clock]} {
    namespace eval ::tcl::clock {
        namespace ensemble create -command ::clock -subcommands \
            {add clicks format microseconds milliseconds scan seconds}
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
source [file join $root checks rings.tcl]
source [file join $root tests gap_grid.tcl]
drc off

set build [file join $root build ringbench]
file mkdir [file join $build gds] [file join $build rings]

# Notches 0.5 um wide and 0.1 um deep every 1 um along the outer edge of
# every side, clear of the cuts
proc notch {size} {
    set types [tech layers *metal1,*psd,*hvpsd,*ptap,*hvptap]
    set far [expr {$size + 0.5}]
    set edge [expr {$size + 0.6}]
    for {set a 0.25} {$a < $size} {set a [expr {$a + 1.0}]} {
        set b [expr {$a + 0.5}]
        foreach box [list [list $a -0.6 $b -0.5] [list $a $far $b $edge] \
                          [list -0.6 $a -0.5 $b] [list $far $a $edge $b]] {
            box values {*}[lmap v $box {format %di [hx::draw::iu $v]}]
            foreach t $types { uplevel #0 [list erase $t] }
        }
    }
}

proc seconds {script} {
    set t0 [clock microseconds]
    set value [uplevel 1 $script]
    return [list [format %.3f [expr {([clock microseconds] - $t0) / 1e6}]] $value]
}

puts [format "%-12s %9s %7s %8s %8s %8s %9s %8s %8s" ring perimeter pieces read_s parse_s judge_s bounded_s grid_s strap_s]
foreach size {50 200 500} {
    foreach form {plain notched} {
        set name ringbench_${form}_$size
        hx::build::fresh $name
        set r [hx::ring::band sub VSUB [list 0 0 $size $size] 0.6]
        hx::ring::pin $r
        if {$form eq "notched"} { notch $size }
        gds write [file join $build gds $name.gds]
        set f [open [file join $build rings $name.rings] w]
        puts -nonewline $f [hx::build::rings_text [dict create rings [list $r]]]
        close $f

        lassign [seconds { ringcheck::layout $name [file join $build gds $name.gds] [file join $build flat] }] read layout
        set mag [file join $build flat ringcheck_flat_$name.mag]
        set ipl [expr {[ringcheck::upm internal] / [ringcheck::upm lambda]}]
        set parse [lindex [seconds { ringcheck::read_mag $mag $ipl; ringcheck::read_labels $mag $ipl }] 0]
        set upm [ringcheck::upm]
        set ring [lindex [ringcheck::read_rings [file join $build rings $name.rings] $upm] 0]
        lassign [seconds { ringcheck::judge $name 1 $ring $layout $upm }] judge result
        if {![lindex $result 0]} { puts "ringbench: [lindex $result 1]"; exit 1 }

        set outer [dict get $ring outer]
        set inner [dict get $ring inner]
        set band [ringcheck::in_band [dict get $layout tap_sub] $outer $inner]
        set tap [ringcheck::strips $band]
        set bounded [lindex [seconds { ringcheck::gap $tap $outer $inner }] 0]
        set grid [lindex [seconds { rct::gap_grid $tap $outer $inner }] 0]
        set cuts [ringcheck::centred_in_band [dict get $layout cont_sub] $outer $inner]
        set layout [ringcheck::indexed $layout $upm]
        set strap [lindex [seconds { ringcheck::strapped [dict get $layout index] $cuts [dict get $layout labels] VSUB }] 0]
        puts [format "%-12s %9.1f %7d %8s %8s %8s %9s %8s %8s" "$form $size" [expr {4 * ($size + 1.2)}] [llength $band] $read $parse $judge $bounded $grid $strap]
    }
}
exit 0
