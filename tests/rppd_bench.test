# ============================================================================
# rppd_bench.test
# rppd bench against fixtures and hand calculations
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::ratios]} { source [file join $hxt::root checks ratios.tcl] }

if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the kit's models are needed" }
unset -nocomplain ::env(SPICE_USERINIT_DIR)

namespace eval rbench {
    variable tmp   [exec mktemp -d]
    variable vdd   3.3
    variable sizes {s m l}
    variable libs  {{cornerRES.lib res_typ}}

    # Ideal cells from the LVS netlists
    variable ideal ""
    foreach s $sizes {
        append ideal [hxt::slurp [file join $hxt::root netlists rppd_$s.spice]] \n
    }
}

# ---- Fixtures and runs -----------------------------------------------------

# Bar `bar` of one cell with its l times k
proc rbench::stretch {cells cell bar k} {
    set out {}
    set in ""
    set hits 0
    foreach line [split $cells \n] {
        regexp {^\.subckt (\S+)} $line -> in
        if {$in eq $cell && [regexp "^($bar .* l=)(\[0-9.\]+)u(.*)\$" $line -> head l tail]} {
            set line "$head[format %.6g [expr {$l * $k}]]u$tail"
            incr hits
        }
        lappend out $line
    }
    if {$hits != 1} { error "stretch: $hits bars $bar in $cell" }
    join $out \n
}

# A and B exchanged at the ports of one cell
proc rbench::swapped {cells cell} {
    regsub "(?n)^\\.subckt $cell A1 A2 B1 B2 VSUB\$" $cells ".subckt $cell B1 B2 A1 A2 VSUB"
}

proc rbench::names {} {
    set out {}
    foreach s {s m l} { lappend out r_a_${s}_ohm r_b_${s}_ohm ratio_err_${s}_pct }
    lappend out ratio_err_pct
}

proc rbench::measure {name cells {pdk ihp-sg13g2}} {
    variable tmp
    variable vdd
    variable libs
    set deck [hxt::bench_deck benches/rppd.sch $tmp]
    hxt::figures [hxt::simulate $tmp $name $cells $libs $vdd $deck $pdk] [names]
}

# Ideal figures, simulated once
proc rbench::ideal_figures {} {
    variable ideal
    variable ideal_figures
    if {![info exists ideal_figures]} { set ideal_figures [measure ideal $ideal] }
    return $ideal_figures
}

# Width the kit's rppd model adds to a bar, in um: 6 nm in its subcircuit's
# weff and 6 nm more as the r3_cmc card's xw
proc rbench::widening {} {
    return 0.012
}

# One bar in ohm as the model has it: rsh l / (w + widening) and two heads
# of rz / w
proc rbench::bar {l w} {
    lassign [ratios::kit_rppd $::env(PDK_ROOT)] rsh rz
    return [expr {$rsh * $l / ($w + [widening]) + 2.0 * $rz / $w}]
}

# R_B change of one bar of n stretched by k, in %
proc rbench::one_bar_pct {l w n k} {
    set bar [bar $l $w]
    set body [expr {$bar - [bar 0 $w]}]
    return [expr {100.0 * $body * ($k - 1) / ($n * $bar)}]
}

# ---- Ideal cells -----------------------------------------------------------

# On the LVS netlists every bar is alike and there is no wiring, so what is
# left is the model's small voltage dependence between A and B.
test rppd-bench-ideal {the LVS netlists give every ratio error within 0.001 %} -body {
    set v [rbench::ideal_figures]
    set bad {}
    foreach s {s m l} {
        if {abs([dict get $v ratio_err_${s}_pct]) >= 0.001} { lappend bad $s=[dict get $v ratio_err_${s}_pct] }
    }
    set bad
} -result {}

# rppd_s's A is two 1/5 um bars. The model's bar, 260 x 5 / 1.012 + 2 x 35 =
# 1354.6 ohm, gives 2709.2 ohm; the plain squares and heads of
# checks/ratios.tcl give 2740 ohm, 1.1 % more.
test rppd-bench-hand-ra {R_A of rppd_s on the LVS netlist within 0.05 % of two bars by hand} -body {
    set v [rbench::ideal_figures]
    set hand [expr {2 * [rbench::bar 5 1]}]
    set d [ratios::pct [dict get $v r_a_s_ohm] $hand]
    expr {abs($d) < 0.05 ? "ok" : "R_A [dict get $v r_a_s_ohm] against $hand ohm, $d %"}
} -result ok

# ---- Worst size ------------------------------------------------------------

# One B bar stretched in rppd_s (8 bars) and one in rppd_m (41), by amounts
# that give about +0.95 % and -0.24 %, then the other way round. The worst
# figure must be the larger size's own error with its sign; each own error
# must be within 5 % of the hand estimate.
foreach {case ks km worst} {
    small  1.08  0.9  s
    middle 1.02  0.6  m
} {
    test rppd-bench-worst-$case "rppd_s bar x$ks and rppd_m bar x$km: ratio_err_pct is rppd_$worst's own error" -body {
        set cells [rbench::stretch [rbench::stretch $rbench::ideal rppd_s XRB3 $ks] rppd_m XRB20 $km]
        set v [rbench::measure worst_$case $cells]
        set bad {}
        foreach s {s m} k [list $ks $km] n {8 41} l {5 10} {
            set hand [rbench::one_bar_pct $l 1 $n $k]
            set own [dict get $v ratio_err_${s}_pct]
            if {abs($own / $hand - 1) > 0.05} { lappend bad "$s: $own %, by hand $hand %" }
        }
        set figure [dict get $v ratio_err_pct]
        if {$figure != [dict get $v ratio_err_${worst}_pct]} { lappend bad "ratio_err_pct $figure is not rppd_$worst's" }
        set bad
    } -result {}
}

# ---- Faults ----------------------------------------------------------------

# rppd_l with A and B exchanged: R_B / R_A is 1 / 16 of the ratio, so the
# error is 100 (1 / 256 - 1) = -99.6 %.
test rppd-bench-swapped {A and B exchanged in rppd_l: the error is -99.6 %} -body {
    set v [rbench::measure swapped [rbench::swapped $rbench::ideal rppd_l]]
    format %.1f [dict get $v ratio_err_l_pct]
} -result -99.6

test rppd-bench-no-netlist {no cells netlist: the measurement fails} -body {
    rbench::measure no_netlist ""
} -returnCodes error -match glob -result {ngspice failed in no_netlist: *include file cells.spice*}

test rppd-bench-one-cell-missing {a netlist without rppd_l: the measurement fails} -body {
    rbench::measure no_rppd_l [hxt::without $rbench::ideal rppd_l]
} -returnCodes error -match glob -result {ngspice failed in no_rppd_l: *unknown subckt*rppd_l}

test rppd-bench-nokit {a kit that is not there (PDK=nokit): the measurement fails} -body {
    rbench::measure nokit $rbench::ideal nokit
} -returnCodes error -match glob -result {ngspice failed in nokit: *nokit*}

test rppd-bench-missing-figure {a log without ratio_err_pct: the figures are an error} -body {
    hxt::figures "r_a_s_ohm = 1\n" [rbench::names]
} -returnCodes error -result {r_b_s_ohm printed 0 times}

file delete -force $rbench::tmp
cleanupTests
