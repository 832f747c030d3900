# ============================================================================
# mirror_bench.test
# Mirror bench against fixtures and hand calculations
# ============================================================================
#   tclsh tests/mirror_bench.test      (needs PDK_ROOT, xschem, ngspice, signoff)
package require tcltest 2.5
namespace import -force ::tcltest::*
# Run alone (tclsh) it takes tcltest options. Under tests/all.tcl, argv is
# Magic's own command line and the harness has configured tcltest already.
if {[info exists ::argv0] && [file tail $::argv0] eq "mirror_bench.test"} {
    ::tcltest::configure {*}$argv
}
source [file join [file dirname [file normalize [info script]]] hxtest.tcl]

if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set: the kit's models are needed"}
# signoff sets SPICE_USERINIT_DIR for its own runs. Here the .spiceinit
# beside each deck must be the one that ngspice reads.
unset -nocomplain ::env(SPICE_USERINIT_DIR)

# State stays in this namespace because pair_bench.test, sourced into the
# same interpreter, keeps globals of the same names (::balanced_figures).
namespace eval mbench {
    variable root      $hxt::root
    variable vdd       3.3
    variable tmp       [exec mktemp -d]
    variable sizes     {s m l}
    variable trim_bits 6

    # Listed sizes
    variable cells [dict create]
    dict for {name entry} [hxt::primitives] {
        if {[regexp {^mirror_([sml])$} $name -> s]} {
            dict set cells $s [lindex $entry 1]
        }
    }
    # Ideal cells from the LVS netlists
    variable balanced ""
    foreach s $sizes {
        append balanced [hxt::slurp [file join $root netlists mirror_$s.spice]] \n
    }
}

# ---- Fixture mirrors -------------------------------------------------------

# Group w on one drain net times k
proc mbench::scale {cells cell drain k} {
    set out {}
    set in ""
    set hits 0
    foreach line [split $cells \n] {
        regexp {^\.subckt (\S+)} $line -> in
        if {$in eq $cell && [regexp "^(X\\S+ $drain .* w=)(\[0-9.\]+)u(.*)\$" $line -> head w tail]} {
            set line "$head[format %.6g [expr {$w * $k}]]u$tail"
            incr hits
        }
        lappend out $line
    }
    if {$hits != 1} { error "scale: $hits devices on $drain in $cell" }
    join $out \n
}

# ---- Bench runs ------------------------------------------------------------

# One run folder at tt: the LVS or fixture cells and the bench as netlisted
# once from its schematic
proc mbench::simulate {name cells {pdk ihp-sg13g2}} {
    variable tmp
    variable vdd
    hxt::simulate $tmp $name $cells {{cornerMOShv.lib mos_tt}} $vdd \
        [hxt::bench_deck benches/mirror.sch $tmp] $pdk
}

# Every printed figure
proc mbench::names {} {
    variable cells
    variable sizes
    set out {}
    foreach s $sizes {
        lappend out i_${s}_ref_ua i_${s}_base_ua
        for {set k 0} {$k < [dict get $cells $s bits]} {incr k} { lappend out i_${s}_b${k}_ua }
        lappend out ratio_err_${s}_pct base_err_${s}_pct dnl_${s}_lsb
    }
    lappend out dnl_lsb
}

proc mbench::measure {name cells {pdk ihp-sg13g2}} {
    hxt::figures [simulate $name $cells $pdk] [names]
}

# Balanced figures, simulated once
proc mbench::balanced_figures {} {
    variable balanced
    variable balanced_figures
    if {![info exists balanced_figures]} {
        set balanced_figures [measure balanced $balanced]
    }
    return $balanced_figures
}

# Extracted cells, read once
proc mbench::extracted {} {
    variable root
    variable extracted
    if {![info exists extracted]} {
        exec sh -c {cd "$1" && signoff extract signoff/primitives.toml mirror_s mirror_m mirror_l} sh $root
        set extracted ""
        foreach cell {mirror_s mirror_m mirror_l} {
            append extracted [hxt::slurp [file join $root build extracted $cell.spice]] \n
        }
    }
    return $extracted
}

# ---- Hand calculations -----------------------------------------------------

# Binary group errors in %
proc mbench::group_errors {v s} {
    variable cells
    set nref [dict get $cells $s nref]
    set ref [dict get $v i_${s}_ref_ua]
    set out {}
    for {set k 0} {$k < [dict get $cells $s bits]} {incr k} {
        lappend out [expr {100 * ([dict get $v i_${s}_b${k}_ua] * $nref / ($ref * (1 << $k)) - 1)}]
    }
    return $out
}

# Largest |DNL| over every code from the printed currents: the output at
# code c is the base plus the groups whose bits are set, and the LSB is the
# endpoint step (I(2^bits - 1) - I(0)) / (2^bits - 1).
proc mbench::dnl_by_hand {v s} {
    variable cells
    set bits [dict get $cells $s bits]
    set codes [expr {1 << $bits}]
    set output {}
    for {set c 0} {$c < $codes} {incr c} {
        set current [dict get $v i_${s}_base_ua]
        for {set k 0} {$k < $bits} {incr k} {
            if {$c & (1 << $k)} { set current [expr {$current + [dict get $v i_${s}_b${k}_ua]}] }
        }
        lappend output $current
    }
    set lsb [expr {([lindex $output end] - [lindex $output 0]) / ($codes - 1)}]
    set worst 0.0
    for {set c 1} {$c < $codes} {incr c} {
        set dnl [expr {abs(([lindex $output $c] - [lindex $output $c-1]) / $lsb - 1)}]
        if {$dnl > $worst} { set worst $dnl }
    }
    return $worst
}

# Larger of the trim sizes' figures
proc mbench::dnl_lsb_by_hand {v} {
    variable cells
    variable sizes
    variable trim_bits
    set worst 0.0
    foreach s $sizes {
        if {[dict get $cells $s bits] == $trim_bits} {
            set worst [expr {max($worst, [dnl_by_hand $v $s])}]
        }
    }
    return $worst
}

# Figures of the sizes given, off balance by 0.01 % or 0.001 LSB or more
proc mbench::unbalanced {v sizes} {
    set bad {}
    foreach s $sizes {
        foreach name [list ratio_err_${s}_pct base_err_${s}_pct] {
            if {abs([dict get $v $name]) >= 0.01} { lappend bad $name=[dict get $v $name] }
        }
        if {[dict get $v dnl_${s}_lsb] >= 0.001} { lappend bad dnl_${s}_lsb=[dict get $v dnl_${s}_lsb] }
    }
    return $bad
}

# DNL figures of the sizes given, and dnl_lsb, more than 1e-4 LSB off the
# hand calculation
proc mbench::dnl_misses {v sizes} {
    set bad {}
    foreach s $sizes {
        set hand [dnl_by_hand $v $s]
        if {abs([dict get $v dnl_${s}_lsb] - $hand) > 1e-4} {
            lappend bad "dnl_${s}_lsb [dict get $v dnl_${s}_lsb], by hand $hand"
        }
    }
    set hand [dnl_lsb_by_hand $v]
    if {abs([dict get $v dnl_lsb] - $hand) > 1e-4} { lappend bad "dnl_lsb [dict get $v dnl_lsb], by hand $hand" }
    return $bad
}

# The cases run inside mbench and read its variables.
namespace eval mbench {

# ---- Balanced mirrors ------------------------------------------------------

# What is left on the LVS netlists, about 1e-7 % and 1e-8 LSB, is drain
# junction leakage. The kit's model gives every device end diffusions of its
# own, so drain area is not quite in proportion to the finger count, and the
# residue grows several hundredfold at 125 degC.
test mirror-balanced {the LVS netlists give every ratio and base error within 0.01 % and DNL within 0.001 LSB} -body {
    set v [balanced_figures]
    set bad [unbalanced $v $sizes]
    if {[dict get $v dnl_lsb] >= 0.001} { lappend bad dnl_lsb=[dict get $v dnl_lsb] }
    set bad
} -result {}

# ---- Worst group -----------------------------------------------------------

# On mirror_m, b2 and b4 are moved in w, one by 1 % and the other by 0.5 % in
# the opposite sense. ratio_err_m_pct must be the 1 % group's own error with
# its sign, computed from the printed currents (within 1e-3 %, the rounding
# of seven printed digits), and not the other one's. The kit's narrow-width effect gives the 2 um fingers about
# 0.94 % more current for 1 % more w, so the expected figures are near +0.94
# and then -0.94. The w change alone predicts +-1, within 20 %. A signed
# maximum gives +0.47 in the second case, and a lost sign gives +0.94.
foreach {case b2 b4 worst sign} {
    wide   1.01  0.995 2  1
    narrow 1.005 0.99  4 -1
} {
    test mirror-worst-$case "b2 w x$b2 and b4 w x$b4: ratio_err_m_pct is b$worst's own error, sign kept" -body {
        set fixture [scale [scale $balanced mirror_m D2 $b2] mirror_m D4 $b4]
        set v [measure worst_$case $fixture]
        set errors [group_errors $v m]
        set own [lindex $errors $worst]
        set figure [dict get $v ratio_err_m_pct]
        set bad {}
        if {abs($figure - $own) > 1e-3} { lappend bad "ratio_err_m_pct $figure, b$worst's own error $own" }
        if {abs($own / $sign - 1) > 0.2} { lappend bad "b$worst's error $own %, not near $sign %" }
        foreach k {2 4} {
            if {$k != $worst && abs([lindex $errors $k]) >= abs($own)} {
                lappend bad "b$k's error [lindex $errors $k] is not the smaller"
            }
        }
        set bad
    } -result {}
}

# b1 of mirror_s 1 % wider (about 0.85 % more current at 1 um fingers) moves
# ratio_err_s_pct only, and m and l stay as balanced. Catches figures read
# from the wrong size.
test mirror-swapped-size {b1 of mirror_s 1 % wider moves mirror_s only} -body {
    set v [measure swapped_size [scale $balanced mirror_s D1 1.01]]
    set own [lindex [group_errors $v s] 1]
    set figure [dict get $v ratio_err_s_pct]
    set bad [unbalanced $v {m l}]
    if {abs($figure - $own) > 1e-3 || abs($own - 1) > 0.2} { lappend bad "ratio_err_s_pct $figure, b1's own error $own" }
    set bad
} -result {}

# The base group of mirror_m (DB, 16 fingers of 2 um) 1 % wider: base_err_m_pct
# must be its current against nbase / nref of the reference's, computed here
# from the printed currents (8 units each, so the plain current ratio), near
# +0.94 %, while the binary groups stay balanced.
test mirror-base-hand {DB of mirror_m 1 % wider: base_err_m_pct as computed from the printed currents} -body {
    set v [measure base_wide [scale $balanced mirror_m DB 1.01]]
    set hand [expr {100 * ([dict get $v i_m_base_ua] / [dict get $v i_m_ref_ua] - 1)}]
    set figure [dict get $v base_err_m_pct]
    set bad {}
    if {abs($figure - $hand) > 1e-3} { lappend bad "base_err_m_pct $figure, by hand $hand" }
    if {abs($hand - 1) > 0.2} { lappend bad "base error $hand %, not near 1 %" }
    if {abs([dict get $v ratio_err_m_pct]) >= 0.01} { lappend bad "ratio_err_m_pct [dict get $v ratio_err_m_pct]" }
    set bad
} -result {}

# ---- DNL by hand -----------------------------------------------------------

# b5 of mirror_m 2 % wider carries about 1.9 % more current, so the DNL at
# code 32 is about 31.5 x 0.019 = 0.59 LSB. Every code of both 6-bit
# sizes is enumerated from the printed currents and held to the bench's
# closed form within 1e-4 LSB.
test mirror-dnl-hand {a 2 % wider b5 of mirror_m: dnl_m_lsb and dnl_lsb as enumerated by hand} -body {
    set v [measure dnl_hand [scale $balanced mirror_m D5 1.02]]
    set hand [dnl_by_hand $v m]
    set bad [dnl_misses $v $sizes]
    if {abs($hand - 0.59) > 0.05} { lappend bad "hand DNL $hand LSB, not near 0.59" }
    set bad
} -result {}

# The same on signoff's extraction of the three cells at tt
test mirror-dnl-hand-extracted {on the extracted cells: dnl_m_lsb, dnl_l_lsb and dnl_lsb as enumerated by hand} -body {
    dnl_misses [measure dnl_extracted [extracted]] {m l}
} -result {}

# ---- Refused inputs --------------------------------------------------------

test mirror-no-netlist {no cells netlist: the measurement fails} -body {
    measure no_netlist ""
} -returnCodes error -match glob -result {ngspice failed in no_netlist: *include file cells.spice*}

test mirror-one-cell-missing {a netlist without mirror_l: the measurement fails} -body {
    measure no_mirror_l [hxt::without $balanced mirror_l]
} -returnCodes error -match glob -result {ngspice failed in no_mirror_l: *unknown subckt*mirror_l}

test mirror-nokit {a kit that is not there (PDK=nokit): the measurement fails} -body {
    measure nokit $balanced nokit
} -returnCodes error -match glob -result {ngspice failed in nokit: *nokit*}

# ---- Garbled logs ----------------------------------------------------------

# Clean log
variable good ""
variable values {}
foreach name [names] {
    set value [format %.10e [expr {0.25 * ([llength $values] + 1)}]]
    append good "$name = $value\n"
    lappend values $value
}
test mirror-parse-good {a clean log gives every figure} -body {
    dict values [hxt::figures $good [names]]
} -result $values

foreach {case text message} [list \
        nan        [regsub -line {^(ratio_err_m_pct =).*$} $good {\1 nan}] {ratio_err_m_pct = 'nan' is no number} \
        empty      [regsub -line {^(dnl_l_lsb =).*$} $good {\1}]          {dnl_l_lsb = '' is no number} \
        trailing   [regsub -line {^(i_m_b5_ua = .*)$} $good {\1x}]        {i_m_b5_ua = '*x' is no number} \
        missing    [regsub -line {^dnl_lsb = .*\n} $good {}]              {dnl_lsb printed 0 times} \
        cut        [string range $good 0 end-30]                        {dnl_l_lsb = '*' is no number} \
        twice      "${good}ratio_err_s_pct = 0\n"                       {ratio_err_s_pct printed 2 times} \
        failed     "let dnl = abs(i(v0_m)/lsb - 1) failed!\n$good"       {ngspice: *failed!} \
        error      "Error: no such vector v5_m\n$good"                   {ngspice: Error: no such vector v5_m} \
        checkvalid "Warning from checkvalid: vector dnl_m_lsb is not available or has zero length.\n$good" \
                   {ngspice: Warning from checkvalid: *}] {
    test mirror-parse-$case "a garbled log ($case) is an error" -body {
        hxt::figures $text [names]
    } -returnCodes error -match glob -result $message
}
}

file delete -force $mbench::tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {exit 1}
