# ============================================================================
# kit.test
# Refusal of kits other than ihp-sg13g2
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval kit_t {
    variable tmp [hxt::scratch kit]
    # The tests run on a copy of the repository because flow/make_cell.tcl
    # writes into the build/ beside it.
    variable copy [file join $tmp repo]
    file mkdir $copy
    foreach p {Makefile hervex flow cells klayout checks netlists signoff} {
        file copy [file join $hxt::root $p] [file join $copy $p]
    }
    # sky130A is installed on this machine, and its PDK variable names it.
    variable other [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# ---- Outputs ---------------------------------------------------------------

# Outputs of the copy under gds/, netlists/, rings/
proc kit_t::outputs {} {
    variable copy
    set out {}
    foreach d {gds netlists rings} {
        set dir [file join $copy build $d]
        if {[file isdirectory $dir]} {
            foreach f [hxt::files $dir] { lappend out $d/$f }
        }
    }
    return $out
}

proc kit_t::clean {} {
    variable copy
    file delete -force [file join $copy build]
}

# ---- Refusals --------------------------------------------------------------

test kit-make-nokit "make primitives KIT=nokit fails naming nokit, before Magic" -body {
    kit_t::clean
    lassign [hxt::run {} make -C $kit_t::copy primitives KIT=nokit] status out
    list [expr {$status != 0}] [string match "*no kit 'nokit'*" $out] \
        [file exists [file join $kit_t::copy build ring_sub_s.make.log]] [kit_t::outputs]
} -result {1 1 0 {}}

test kit-make-default-ignores-PDK "make's kit is ihp-sg13g2 even with PDK=sky130A set" -body {
    kit_t::clean
    lassign [hxt::run {PDK sky130A KIT ""} make -n -C $kit_t::copy primitives] status out
    list $status [string match "*-rcfile */ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc*" $out] \
        [string match *sky130A* $out]
} -result {0 1 0}

test kit-make-sky130A "make primitives KIT=sky130A: the package refuses, writes nothing" -body {
    kit_t::clean
    lassign [hxt::run {} make -C $kit_t::copy primitives KIT=sky130A] status out
    list [expr {$status != 0}] \
        [regexp {make_cell: \S+: [^\n]*'sky130A'[^\n]*ihp-sg13g2} $out] [kit_t::outputs]
} -result {1 1 {}}

test kit-magic-sky130A-make_cell "make_cell.tcl under sky130A's magicrc refuses pair_s" -body {
    kit_t::clean
    lassign [hxt::run {HX_CELLS pair_s} magic -dnull -noconsole -rcfile $kit_t::other \
                 [file join $kit_t::copy flow make_cell.tcl]] status out
    list $status [regexp {make_cell: pair_s: [^\n]*ihp-sg13g2} $out] \
        [string match "*make_cell: pair_s built*" $out] [kit_t::outputs]
} -result {1 1 0 {}}

# ---- Kit LVS runs ----------------------------------------------------------

test kit-kitlvs-nokit "make kitlvs KIT=nokit fails naming nokit, before any run" -body {
    kit_t::clean
    lassign [hxt::run {} make -C $kit_t::copy kitlvs KIT=nokit] status out
    list [expr {$status != 0}] [string match "*no kit 'nokit'*" $out] \
        [file exists [file join $kit_t::copy build kitlvs]]
} -result {1 1 0}

test kit-kitlvs-no-python "make kitlvs with a Python that does not exist fails naming it" -body {
    kit_t::clean
    lassign [hxt::run {} make -C $kit_t::copy kitlvs PYTHON_EXE=/nonexistent/python3] status out
    list [expr {$status != 0}] [string match "*no Python /nonexistent/python3*" $out] \
        [file exists [file join $kit_t::copy build kitlvs]]
} -result {1 1 0}

# Every listed cell runs and fails on its missing GDS, none is skipped
test kit-kitlvs-unbuilt "make kitlvs on cells not built fails for every cell" -body {
    kit_t::clean
    lassign [hxt::run {} make -C $kit_t::copy kitlvs KL_JOBS=2] status out
    set cells [split [string trim [exec tclsh [file join $kit_t::copy flow list_cells.tcl]]] \n]
    set lines [regexp -all -inline -line {^\S+ kit-lvs: no verdict .* crashed \(exit 1\): The input GDS file path \S*build/gds/\S+\.gds doesn't exist.*$} $out]
    list [expr {$status != 0}] [expr {[llength $lines] == [llength $cells]}] \
        [string match "*kit-lvs: [llength $cells] cells, 0 match, 0 listed misses, [llength $cells] failed*" $out]
} -result {1 1 1}

file delete -force $kit_t::tmp
cleanupTests
