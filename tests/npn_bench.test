# ============================================================================
# npn_bench.test
# npn bench against hand calculations and broken cells
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the kit's models are needed" }
unset -nocomplain ::env(SPICE_USERINIT_DIR)

namespace eval nbench {
    variable tmp   [exec mktemp -d]
    variable vdd   3.3
    variable sizes {s m l}
    variable libs  {{cornerHBT.lib hbt_typ}}

    # Ideal cells from the LVS netlists
    variable ideal ""
    foreach s $sizes {
        append ideal [hxt::slurp [file join $hxt::root netlists npn_$s.spice]] \n
    }
}

# ---- Runs and hand figures -------------------------------------------------

proc nbench::names {} {
    set out vtln8_mv
    foreach s {s m l} { lappend out dvbe_${s}_mv dvbe_err_${s}_pct }
    return $out
}

proc nbench::measure {name cells {pdk ihp-sg13g2} {params ""}} {
    variable tmp
    variable vdd
    variable libs
    set deck [hxt::bench_deck benches/npn_cc.sch $tmp]
    hxt::figures [hxt::simulate $tmp $name $cells $libs $vdd $deck $pdk $params] [names]
}

proc nbench::ideal_figures {} {
    variable ideal
    variable ideal_figures
    if {![info exists ideal_figures]} { set ideal_figures [measure ideal $ideal] }
    return $ideal_figures
}

# VT ln 8 in mV at a temperature in degC
proc nbench::vtln8 {celsius} {
    return [expr {1e3 * 8.617333262e-5 * ($celsius + 273.15) * log(8)}]
}

# The forward emission coefficient nf of the kit's npn13G2 model card
proc nbench::kit_nf {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
    set in 0
    foreach line [split [hxt::slurp $path] \n] {
        if {[regexp -nocase {^\.subckt npn13G2 } $line]} { set in 1 }
        if {$in && [regexp {^\+\s*nf\s*=\s*([0-9.]+)\s*$} $line -> nf]} { return $nf }
        if {$in && [regexp -nocase {^\.ends} $line]} { break }
    }
    error "no nf in the npn13G2 card of $path"
}

# One cell with Q1 and Q8 exchanged at its ports
proc nbench::swapped {cells cell} {
    set from ".subckt $cell C1 B1 E1 C8 B8 E8 VSUB"
    set to   ".subckt $cell C8 B8 E8 C1 B1 E1 VSUB"
    if {[string first $from $cells] < 0} { error "swapped: no $cell" }
    string map [list $from $to] $cells
}

# One cell without one of its Q8 units
proc nbench::drop_unit {cells cell unit} {
    set out {}
    set in ""
    set hits 0
    foreach line [split $cells \n] {
        regexp {^\.subckt (\S+)} $line -> in
        if {$in eq $cell && [string match "$unit *" $line]} { incr hits; continue }
        lappend out $line
    }
    if {$hits != 1} { error "drop_unit: $hits units $unit in $cell" }
    join $out \n
}

# ---- Hand calculations -----------------------------------------------------

test npn-bench-vtln8-27 {VT ln 8 at 27 degC is 53.785 mV, as by hand} -body {
    set v [nbench::ideal_figures]
    expr {abs([dict get $v vtln8_mv] - [nbench::vtln8 27]) < 0.001 ? [format %.3f [dict get $v vtln8_mv]] : [dict get $v vtln8_mv]}
} -result 53.785

# The bench's VT follows the circuit temperature, which signoff sets per
# corner; here .temp stands in for it.
test npn-bench-vtln8-hot {at .temp 125 VT ln 8 is 71.345 mV, as by hand} -body {
    set v [nbench::measure hot $nbench::ideal ihp-sg13g2 ".temp 125"]
    expr {abs([dict get $v vtln8_mv] - [nbench::vtln8 125]) < 0.001 ? [format %.3f [dict get $v vtln8_mv]] : [dict get $v vtln8_mv]}
} -result 71.345

# The model's collector current goes as exp(VBE / (nf VT)), so a 1:8 pair at
# equal currents gives nf VT ln 8, 54.75 mV with nf 1.018, and series
# resistance adds a little more on Q1. Q1, the single unit, has the larger
# VBE.
test npn-bench-hand-dvbe {npn_s: dVBE positive and within 2 % of nf VT ln 8} -body {
    set v [nbench::ideal_figures]
    set hand [expr {[nbench::kit_nf] * [nbench::vtln8 27]}]
    set d [dict get $v dvbe_s_mv]
    expr {$d > 0 && abs($d / $hand - 1) < 0.02 ? "ok" : "dVBE $d mV against $hand mV"}
} -result ok

test npn-bench-error-figure {dvbe_err is 100 (dvbe / vtln8 - 1) for every size} -body {
    set v [nbench::ideal_figures]
    set bad {}
    foreach s {s m l} {
        set want [expr {100.0 * ([dict get $v dvbe_${s}_mv] / [dict get $v vtln8_mv] - 1)}]
        if {abs($want - [dict get $v dvbe_err_${s}_pct]) > 0.001} { lappend bad $s }
    }
    set bad
} -result {}

# ---- Broken cells ----------------------------------------------------------

# Q1 and Q8 exchanged: dVBE changes sign, so the error is about -200 %
test npn-bench-swapped {Q1 and Q8 exchanged in npn_m: dVBE negative, error near -200 %} -body {
    set ref [dict get [nbench::ideal_figures] dvbe_m_mv]
    set v [nbench::measure swapped [nbench::swapped $nbench::ideal npn_m]]
    set d [dict get $v dvbe_m_mv]
    set e [dict get $v dvbe_err_m_pct]
    expr {abs($d + $ref) < 0.01 * $ref && $e < -195 && $e > -210 ? "ok" : "dVBE $d mV, error $e %"}
} -result ok

# Seven units in Q8: dVBE falls by nf VT ln (8 / 7), 3.52 mV at 27 degC
test npn-bench-seven-units {one Q8 unit of npn_l missing: dVBE 3.52 mV lower, as by hand} -body {
    set ref [dict get [nbench::ideal_figures] dvbe_l_mv]
    set v [nbench::measure seven [nbench::drop_unit $nbench::ideal npn_l XQ8_3]]
    set drop [expr {$ref - [dict get $v dvbe_l_mv]}]
    set hand [expr {[nbench::kit_nf] * [nbench::vtln8 27] * log(8.0 / 7) / log(8)}]
    expr {abs($drop / $hand - 1) < 0.03 ? "ok" : "drop $drop mV against $hand mV"}
} -result ok

test npn-bench-no-netlist {no cells netlist: the measurement fails} -body {
    nbench::measure no_netlist ""
} -returnCodes error -match glob -result {ngspice failed in no_netlist: *include file cells.spice*}

test npn-bench-one-cell-missing {a netlist without npn_m: the measurement fails} -body {
    nbench::measure no_npn_m [hxt::without $nbench::ideal npn_m]
} -returnCodes error -match glob -result {ngspice failed in no_npn_m: *unknown subckt*npn_m}

test npn-bench-nokit {a kit that is not there (PDK=nokit): the measurement fails} -body {
    nbench::measure nokit $nbench::ideal nokit
} -returnCodes error -match glob -result {ngspice failed in nokit: *nokit*}

test npn-bench-missing-figure {a log without dvbe_err_l_pct: the figures are an error} -body {
    hxt::figures "vtln8_mv = 53.785\ndvbe_s_mv = 55\ndvbe_err_s_pct = 2\ndvbe_m_mv = 55\ndvbe_err_m_pct = 2\ndvbe_l_mv = 55\n" [nbench::names]
} -returnCodes error -result {dvbe_err_l_pct printed 0 times}

file delete -force $nbench::tmp
cleanupTests
