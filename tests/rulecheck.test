# ============================================================================
# rulecheck.test
# checks/rules.py on drawn cases and bad input
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval rulecheck_t {
    variable tmp    [hxt::scratch rulecheck]
    variable python /opt/eda/bin/python3
    if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
    variable script [file join $hxt::root checks rules.py]
    variable made   {}
}

# ---- Helpers ---------------------------------------------------------------

# The cases are drawn once, by their own generator, into the scratch folder.
proc rulecheck_t::cases {} {
    variable made
    variable tmp
    variable python
    if {$made eq ""} {
        set made [file join $tmp cases]
        exec $python [file join $hxt::root tests cases rules make_cases.py] $made 2>@1
    }
    return $made
}

# rules.py on one GDS: {exit-status lines}
proc rulecheck_t::run {gds top args} {
    variable python
    variable script
    set st [catch {exec $python $script {*}$args --top $top $gds 2>@1} out opts]
    set rc 0
    if {$st} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code ne "CHILDSTATUS"} { error $out }
        set rc [lindex [dict get $opts -errorcode] 2]
        regsub {\n?child process exited abnormally$} $out "" out
    }
    return [list $rc [split [string trimright $out \n] \n]]
}

proc rulecheck_t::case {name} {
    return [run [file join [cases] $name.gds] $name]
}

# One rule's line of a case, without the cell name and the place
proc rulecheck_t::rule {name rule} {
    lassign [case $name] rc lines
    foreach line $lines {
        if {[lindex $line 1] eq $rule} {
            return [list $rc {*}[lrange $line 2 5]]
        }
    }
    error "$name: no $rule line in: [join $lines |]"
}

# The place of one rule's figure, rounded to 0.01 um
proc rulecheck_t::place {name rule} {
    lassign [case $name] rc lines
    foreach line $lines {
        if {[lindex $line 1] eq $rule && [lindex $line 6] eq "at"} {
            return [list [format %.2f [lindex $line 7]] [format %.2f [lindex $line 8]]]
        }
    }
    error "$name: no place on a $rule line in: [join $lines |]"
}

# ---- LU.b ------------------------------------------------------------------

test rulecheck-lu-19.9 "an N+ area whose far edge is 19.9 um from its tie passes" -body {
    rulecheck_t::rule lu_19_9 LU.b
} -result {0 19.900 20.000 0.100 pass}

test rulecheck-lu-20.1 "an N+ area whose far edge is 20.1 um from its tie fails" -body {
    rulecheck_t::rule lu_20_1 LU.b
} -result {1 20.100 20.000 -0.100 fail}

test rulecheck-lu-gap-20.1 "an N+ area whose near edge is 20.1 um from its tie fails at its far edge" -body {
    rulecheck_t::rule lu_gap_20_1 LU.b
} -result {1 20.400 20.000 -0.400 fail}

test rulecheck-lu-two-ab "N+ areas at 15 and 21 um, the 15 um one drawn first: the 21 um one is named" -body {
    list {*}[rulecheck_t::rule lu_two_ab LU.b] [lindex [rulecheck_t::place lu_two_ab LU.b] 0]
} -result {1 21.000 20.000 -1.000 fail -21.00}

test rulecheck-lu-two-ba "N+ areas at 15 and 21 um, the 21 um one drawn first: the 21 um one is named" -body {
    list {*}[rulecheck_t::rule lu_two_ba LU.b] [lindex [rulecheck_t::place lu_two_ba LU.b] 0]
} -result {1 21.000 20.000 -1.000 fail -21.00}

test rulecheck-lu-nwell "an N+ area inside an n-well is not judged" -body {
    rulecheck_t::rule lu_nwell LU.b
} -result {0 - 20.000 - n/a}

# The two below are off the tie's corner, so the distance is a diagonal:
# hypot(12, 16) = 20.000 to the far corner, and hypot(19.805, 8.44) =
# 21.528 to the far corner of an area whose near corner is at 21.005.
test rulecheck-lu-diag-20 "an N+ area whose far corner is 20.000 um away on a diagonal passes" -body {
    rulecheck_t::rule lu_diag_20 LU.b
} -result {0 20.000 20.000 0.000 pass}

test rulecheck-lu-oct-21 "an N+ area 21 um off the tie's corner at 22.5 degrees fails at its far corner" -body {
    list {*}[rulecheck_t::rule lu_oct_21 LU.b] [rulecheck_t::place lu_oct_21 LU.b]
} -result {1 21.528 20.000 -1.528 fail {20.80 10.44}}

# ---- Metal1 ----------------------------------------------------------------

test rulecheck-m1e-0.21 "Metal1: 0.21 um beside a 0.5 um line fails M1.e" -body {
    rulecheck_t::rule m1e_0_21 M1.e
} -result {1 0.210 0.220 -0.010 fail}

test rulecheck-m1e-0.23 "Metal1: 0.23 um beside a 0.5 um line passes M1.e" -body {
    rulecheck_t::rule m1e_0_23 M1.e
} -result {0 0.230 0.220 0.010 pass}

test rulecheck-m1e-run-0.99 "Metal1: a run of 0.99 um beside a wide line is not judged by M1.e" -body {
    lrange [rulecheck_t::rule m1e_run_0_99 M1.e] 0 4
} -result {0 - 0.220 - n/a}

test rulecheck-m1e-run-1.01 "Metal1: a run of 1.01 um at 0.19 um beside a wide line fails M1.e" -body {
    rulecheck_t::rule m1e_run_1_01 M1.e
} -result {1 0.190 0.220 -0.030 fail}

test rulecheck-m1e-w-0.30 "Metal1: a line exactly 0.30 um wide is not wide" -body {
    rulecheck_t::rule m1e_w_0_30 M1.e
} -result {0 - 0.220 - n/a}

test rulecheck-m1e-w-0.31 "Metal1: a line 0.31 um wide is wide, and 0.19 um beside it fails" -body {
    rulecheck_t::rule m1e_w_0_31 M1.e
} -result {1 0.190 0.220 -0.030 fail}

test rulecheck-m1e-two-ab "Metal1: two wide pairs at 0.25 and 0.23 um, the 0.25 um pair drawn first" -body {
    rulecheck_t::rule m1e_two_ab M1.e
} -result {0 0.230 0.220 0.010 pass}

test rulecheck-m1e-two-ba "Metal1: two wide pairs at 0.25 and 0.23 um, the 0.23 um pair drawn first" -body {
    rulecheck_t::rule m1e_two_ba M1.e
} -result {0 0.230 0.220 0.010 pass}

test rulecheck-m1e-two-place "Metal1: both drawing orders name the same place" -body {
    expr {[rulecheck_t::place m1e_two_ab M1.e] eq [rulecheck_t::place m1e_two_ba M1.e]}
} -result 1

test rulecheck-m1f-0.59 "Metal1: 0.59 um beside a 10.5 um line fails M1.f and passes M1.e" -body {
    list [rulecheck_t::rule m1f_0_59 M1.f] [rulecheck_t::rule m1f_0_59 M1.e]
} -result {{1 0.590 0.600 -0.010 fail} {1 0.590 0.220 0.370 pass}}

test rulecheck-m1f-0.61 "Metal1: 0.61 um beside a 10.5 um line passes M1.f" -body {
    rulecheck_t::rule m1f_0_61 M1.f
} -result {0 0.610 0.600 0.010 pass}

# ---- Metal2 ----------------------------------------------------------------

test rulecheck-m2e-0.23 "Metal2: 0.23 um beside a 0.5 um line fails M2.e" -body {
    rulecheck_t::rule m2e_0_23 M2.e
} -result {1 0.230 0.240 -0.010 fail}

test rulecheck-m2e-0.25 "Metal2: 0.25 um beside a 0.5 um line passes M2.e" -body {
    rulecheck_t::rule m2e_0_25 M2.e
} -result {0 0.250 0.240 0.010 pass}

test rulecheck-m2e-run-0.99 "Metal2: a run of 0.99 um beside a wide line is not judged by M2.e" -body {
    lrange [rulecheck_t::rule m2e_run_0_99 M2.e] 0 4
} -result {0 - 0.240 - n/a}

test rulecheck-m2e-two-ab "Metal2: two wide pairs at 0.27 and 0.25 um, the 0.27 um pair drawn first" -body {
    rulecheck_t::rule m2e_two_ab M2.e
} -result {0 0.250 0.240 0.010 pass}

test rulecheck-m2e-two-ba "Metal2: two wide pairs at 0.27 and 0.25 um, the 0.25 um pair drawn first" -body {
    rulecheck_t::rule m2e_two_ba M2.e
} -result {0 0.250 0.240 0.010 pass}

test rulecheck-m2f-0.59 "Metal2: 0.59 um beside a 10.5 um line fails M2.f" -body {
    rulecheck_t::rule m2f_0_59 M2.f
} -result {1 0.590 0.600 -0.010 fail}

test rulecheck-m2f-0.61 "Metal2: 0.61 um beside a 10.5 um line passes M2.f" -body {
    rulecheck_t::rule m2f_0_61 M2.f
} -result {0 0.610 0.600 0.010 pass}

# ---- TopMetal2 -------------------------------------------------------------

test rulecheck-tm2-4.99 "TopMetal2: 4.99 um beside a 5.5 um line fails TM2.bR" -body {
    rulecheck_t::rule tm2_4_99 TM2.bR
} -result {1 4.990 5.000 -0.010 fail}

test rulecheck-tm2-5.01 "TopMetal2: 5.01 um beside a 5.5 um line passes TM2.bR" -body {
    rulecheck_t::rule tm2_5_01 TM2.bR
} -result {0 5.010 5.000 0.010 pass}

test rulecheck-tm2-run-49.9 "TopMetal2: a run of 49.9 um beside a wide line is not judged by TM2.bR" -body {
    lrange [rulecheck_t::rule tm2_run_49_9 TM2.bR] 0 4
} -result {0 - 5.000 - n/a}

test rulecheck-tm2-two-ab "TopMetal2: two wide pairs at 5.5 and 5.2 um, the 5.5 um pair drawn first" -body {
    rulecheck_t::rule tm2_two_ab TM2.bR
} -result {0 5.200 5.000 0.200 pass}

test rulecheck-tm2-two-ba "TopMetal2: two wide pairs at 5.5 and 5.2 um, the 5.2 um pair drawn first" -body {
    rulecheck_t::rule tm2_two_ba TM2.bR
} -result {0 5.200 5.000 0.200 pass}

# ---- Bad input -------------------------------------------------------------

test rulecheck-no-gds "a missing GDS fails with a line naming it" -body {
    lassign [rulecheck_t::run [file join $rulecheck_t::tmp none.gds] none] rc lines
    list $rc [regexp {^rules\.py: none: error: no GDS .*none\.gds$} [lindex $lines 0]] [llength $lines]
} -result {2 1 1}

test rulecheck-empty-file "an empty file fails as unreadable" -body {
    set path [file join $rulecheck_t::tmp empty.gds]
    hxt::spit $path ""
    lassign [rulecheck_t::run $path empty] rc lines
    list $rc [regexp {^rules\.py: empty: error: cannot read } [lindex $lines 0]]
} -result {2 1}

test rulecheck-garbled-file "a file of text fails as unreadable" -body {
    set path [file join $rulecheck_t::tmp text.gds]
    hxt::spit $path "not a stream file\n"
    lassign [rulecheck_t::run $path text] rc lines
    list $rc [regexp {^rules\.py: text: error: cannot read } [lindex $lines 0]]
} -result {2 1}

test rulecheck-no-cell "a GDS library with no cell fails" -body {
    set path [file join $rulecheck_t::tmp nocell.gds]
    exec $rulecheck_t::python -c "import klayout.db as db; db.Layout().write('$path')"
    lassign [rulecheck_t::run $path nocell] rc lines
    list $rc [regexp {^rules\.py: nocell: error: .*nocell\.gds holds no cell$} [lindex $lines 0]]
} -result {2 1}

test rulecheck-no-shapes "a top cell with no shapes fails" -body {
    set path [file join $rulecheck_t::tmp blank.gds]
    exec $rulecheck_t::python -c "import klayout.db as db; l = db.Layout(); l.create_cell('blank'); l.write('$path')"
    lassign [rulecheck_t::run $path blank] rc lines
    list $rc [regexp {^rules\.py: blank: error: cell blank of .* holds no shapes$} [lindex $lines 0]]
} -result {2 1}

test rulecheck-wrong-top "a GDS without the expected top cell fails and names the cells it has" -body {
    lassign [rulecheck_t::run [file join [rulecheck_t::cases] m1e_0_23.gds] pair_s] rc lines
    list $rc [regexp {^rules\.py: pair_s: error: .* has no cell pair_s \(top cells: m1e_0_23\)$} [lindex $lines 0]]
} -result {2 1}

test rulecheck-nokit "the made-up kit name nokit fails before the GDS is read" -body {
    lassign [rulecheck_t::run [file join [rulecheck_t::cases] m1e_0_23.gds] m1e_0_23 --kit nokit] rc lines
    list $rc [regexp {^rules\.py: m1e_0_23: error: no kit 'nokit' under } [lindex $lines 0]]
} -result {2 1}

# ---- Built cells against a hand count --------------------------------------

# ring_sub_l holds an N+ area 20 um tall, centred between the ring's tie
# sides, whose inner edges are 40 um apart (inner_h 40): the middle of the
# area is 20.000 um from either side, exactly at the limit.
test rulecheck-ring-sub-l "ring_sub_l's LU.b equals half its inner height" -body {
    set gds [file join $hxt::root build gds ring_sub_l.gds]
    lassign [rulecheck_t::run $gds ring_sub_l] rc lines
    set line [lindex $lines 0]
    list $rc [lrange $line 1 5] [lindex $line 8]
} -result {0 {LU.b 20.000 20.000 0.000 pass} 9.615}

cleanupTests
