# ============================================================================
# ratios.test
# rppd ratio reader against netlists written directly
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::ratios]} { source [file join $hxt::root checks ratios.tcl] }

namespace eval ratios_t {
    variable tmp   [hxt::scratch ratios]
    variable cases [file join $hxt::root tests cases ratios]
    variable out   [file join $tmp out]

    # Hand cases and the parameters listed for them
    variable files [dict create rppd_s series rppd_m parallel rppd_l single]
    variable params [dict create \
        rppd_s {ratio 4   na 2 w 1 l 5  ndummy 1 tap_w 0.6} \
        rppd_m {ratio 1.5 na 1 w 1 l 5  ndummy 1 tap_w 0.6} \
        rppd_l {ratio 3   na 1 w 2 l 20 ndummy 2 tap_w 1}]

    # rsh_rppd of res_typ and rzspec of rppd (35e-6 ohm m), as read in the
    # kit's cornerRES.lib and resistors_mod.lib
    variable rsh 260.0
    variable rz  35.0

    # R_A by hand as squares x (rsh + 2 rz / l): 10 x 274, 5 x 274 and
    # 10 x 263.5 ohm. R_B is the listed ratio times R_A.
    variable bench [dict create \
        r_a_s_ohm 2740.0  r_b_s_ohm 10960.0 \
        r_a_m_ohm 1370.0  r_b_m_ohm 2055.0 \
        r_a_l_ohm 2635.0  r_b_l_ohm 7905.0]

    # Figures of series.spice by hand
    variable fig_s {na 2 nb 8 dummies 2 sq_a 10.0 sq_b 40.0 ratio 4.0 l 5.0}
}

# ---- Helpers ---------------------------------------------------------------

proc ratios_t::text {cell} {
    variable cases
    variable files
    return [hxt::slurp [file join $cases [dict get $files $cell].spice]]
}

# Line n (from 1) replaced
proc ratios_t::line {text n new} {
    set lines [split $text \n]
    lset lines [expr {$n - 1}] $new
    return [join $lines \n]
}

# A line put in just before .ends
proc ratios_t::add {text new} {
    regsub -line {^\.ends} $text "$new\n.ends"
}

# Lines matching pattern left out
proc ratios_t::drop {text pattern} {
    join [lsearch -all -inline -not -regexp [split $text \n] $pattern] \n
}

proc ratios_t::error_of {script} {
    if {![catch {uplevel 1 $script} msg]} { return "no error" }
    return $msg
}

proc ratios_t::figures {fig} {
    set out {}
    foreach k {na nb dummies sq_a sq_b ratio l} {
        lappend out [format %.6g [dict get $fig $k]]
    }
    return $out
}

# {ok bad} of judge, bad holding what failed: the quantity of a FAILED
# limit line, or any other line without its cell name
proc ratios_t::judged {cell fig bench} {
    variable params
    variable rsh
    variable rz
    regexp {^rppd_([sml])$} $cell -> size
    lassign [ratios::judge $cell [dict get $params $cell] $fig $bench $size $rsh $rz] ok lines
    set bad {}
    foreach line $lines {
        if {[string match "*: held" $line]} { continue }
        if {![regexp {^\S+: (.*) [-+][0-9.]+ % \(limit \S+ %\): FAILED$} $line -> what]} {
            regsub {^\S+: } $line {} what
        }
        lappend bad $what
    }
    return [list $ok $bad]
}

proc ratios_t::log_text {bench} {
    set text "Circuit: * run at tt, 3.3 v, 27 c\n\nNo. of Data Rows : 1\n"
    dict for {k v} $bench { append text "$k = $v\n" }
    return $text
}

# The check as `make ratios` starts it, on the cells given with the texts
# given as their extracted netlists. Returns {status lines report-written}.
proc ratios_t::whole {cells texts log {envs {}}} {
    variable tmp
    variable out
    variable params
    set entries {}
    foreach cell $cells { lappend entries [list $cell hx::rppd_array [dict get $params $cell]] }
    set list [hxt::cell_list [file join $tmp list.tcl] $entries]
    set extracted [file join $tmp extracted]
    file delete -force $extracted
    file mkdir $extracted
    dict for {cell text} $texts { hxt::spit [file join $extracted $cell.spice] $text }
    set benchlog [file join $tmp run.log]
    file delete $benchlog
    if {$log ne ""} { hxt::spit $benchlog $log }
    lassign [hxt::run [concat [list HX_LIST $list] $envs] \
        tclsh [file join $hxt::root checks ratios.tcl] $extracted $benchlog $out] status text
    set lines [lsearch -all -inline -regexp [split $text \n] {^(rppd_|ratios: )}]
    return [list $status $lines [file exists [file join $out rppd_array_ratios.md]]]
}

# ---- Hand cases ------------------------------------------------------------

# A 2 bars and B 8 bars in series of 5 squares each, two dummies
test ratios-hand-series "the 2:8 case measures as counted by hand" -body {
    ratios_t::figures [ratios::measure [ratios_t::text rppd_s] rppd_s]
} -result {2 8 2 10 40 4 5}

# B of 3 segments of 2 parallel 5-square bars: 3 x 2.5 squares
test ratios-hand-parallel "the series-parallel case measures as solved by hand" -body {
    ratios_t::figures [ratios::measure [ratios_t::text rppd_m] rppd_m]
} -result {1 6 2 5 7.5 1.5 5}

# Bars of w 2 and l 20, A of one bar, four dummies
test ratios-hand-single "the case with A of one bar measures as counted by hand" -body {
    ratios_t::figures [ratios::measure [ratios_t::text rppd_l] rppd_l]
} -result {1 3 4 10 30 3 20}

# Bridge a-c 1, a-d 2, c-b 2, d-b 1, c-d 1 square. With 1 A into b and a at
# 0 the network's symmetry gives Vd = Vb - Vc, then Vc = 3 Vb / 7 and
# 5 Vb / 7 = 1, so 1.4 squares. w and l are written as reals, because
# squares divides them in expr and integers would divide as integers.
test ratios-hand-bridge "a bridge that is no series-parallel network solves as by hand" -body {
    set bars {{X0 a c 1.0 1.0} {X1 a d 1.0 2.0} {X2 c b 1.0 2.0} {X3 d b 1.0 1.0} {X4 c d 1.0 1.0}}
    format %.9f [ratios::squares $bars [ratios::merge $bars {}] a b]
} -result 1.400000000

# ---- A and B swapped -------------------------------------------------------

test ratios-swap-labels "A's and B's nets exchanged give 1/ratio, and judge fails" -body {
    set text [ratios_t::text rppd_s]
    set head [lindex [split $text \n] 6]
    set text [ratios_t::line [string map {A1 B1 B1 A1 A2 B2 B2 A2} $text] 7 $head]
    set fig [ratios::measure $text rppd_s]
    list [ratios_t::figures $fig] [ratios_t::judged rppd_s $fig $ratios_t::bench]
} -result {{8 2 2 40 10 0.25 5} {0 {{NA 8 bars extracted, 2 listed} {NB 2 bars extracted, 8 listed} {squares ratio against NB/NA} {squares ratio against the bench's R_B/R_A} {bench R_A against the hand calculation}}}}

# The bench connects the extracted cell by port position, so B1 B2 in the
# first two places put the bench's R_A on the 8 bars.
test ratios-swap-ports "A1/B1 and A2/B2 exchanged in the .subckt line are not held" -body {
    set text [ratios_t::line [ratios_t::text rppd_s] 7 ".subckt rppd_s B1 B2 A1 A2 VSUB"]
    if {[catch {ratios::measure $text rppd_s} fig]} { return "not held: $fig" }
    lassign [ratios_t::judged rppd_s $fig $ratios_t::bench] ok
    expr {$ok ? "held with figures [ratios_t::figures $fig]" : "not held"}
} -match glob -result {not held: rppd_s has the ports 'B1 B2 A1 A2 VSUB', not A1 A2 B1 B2 VSUB in that order}

# ---- Netlist faults --------------------------------------------------------

test ratios-bar-garbled "a garbled or cut rppd line is an error naming its line" -body {
    set text [ratios_t::text rppd_s]
    lmap new {
        "X3 A1__t0 net_a1 VSUB__t2 rppd l= w=1u postsim=1"
        "X3 A1__t0 net_a1 VSUB__t2 rppd l=5u"
        "X3 A1__t0 net_a1"
        "X3 A1__t0 net_a1 VSUB__t2 rppd l=5x w=1u postsim=1"
    } {
        ratios_t::error_of {ratios::measure [ratios_t::line $text 11 $new] rppd_s}
    }
} -result {{line 11: not an rppd bar: 'X3 A1__t0 net_a1 VSUB__t2 rppd l= w=1u postsim=1'} {line 11: rppd bar with no w: 'X3 A1__t0 net_a1 VSUB__t2 rppd l=5u'} {line 11: not an rppd bar: 'X3 A1__t0 net_a1'} {line 11: rppd bar l='5x' is no length}}

test ratios-bar-multiplied "a bar line with m=2 or with l given twice is an error naming its line" -body {
    set text [ratios_t::text rppd_s]
    lmap new {
        "X3 A1__t0 net_a1 VSUB__t2 rppd l=5u w=1u m=2"
        "X3 A1__t0 net_a1 VSUB__t2 rppd l=5u w=1u l=4u"
    } {
        ratios_t::error_of {ratios::measure [ratios_t::line $text 11 $new] rppd_s}
    }
} -result {{line 11: rppd bar with m=2: 'X3 A1__t0 net_a1 VSUB__t2 rppd l=5u w=1u m=2'} {line 11: rppd bar with l twice: 'X3 A1__t0 net_a1 VSUB__t2 rppd l=5u w=1u l=4u'}}

test ratios-device-unknown "a transistor line is an error naming its line" -body {
    ratios::measure [ratios_t::add [ratios_t::text rppd_s] "M0 A1 B1 VSUB VSUB sg13_lv_nmos w=1u l=1u"] rppd_s
} -returnCodes error -result {line 37: 'M0 A1 B1 VSUB VSUB sg13_lv_nmos w=1u l=1u' is no rppd bar, wire or capacitor}

# signoff ties a floating piece to node 0 through 1e15 ohm; the limit is 1e12
test ratios-tie-limit "a resistor to node 0 of 1e12 ohm is a tie, of 9.99e11 ohm an error" -body {
    set text [ratios_t::text rppd_s]
    list [ratios_t::figures [ratios::measure [ratios_t::add $text "Rfloat1 net_f1 0 1e12"] rppd_s]] \
         [ratios_t::error_of {ratios::measure [ratios_t::add $text "Rfloat1 net_f1 0 9.99e11"] rppd_s}]
} -result {{2 8 2 10 40 4 5} {line 37: a resistor of 9.99e11 ohm to node 0: 'Rfloat1 net_f1 0 9.99e11'}}

test ratios-subckt-faults "no .ends, no .subckt, another cell's .subckt, a port missing or no text at all are errors" -body {
    set text [ratios_t::text rppd_s]
    list [ratios_t::error_of {ratios::measure [ratios_t::drop $text {^\.ends}] rppd_s}] \
         [ratios_t::error_of {ratios::measure [ratios_t::drop $text {^\.subckt}] rppd_s}] \
         [ratios_t::error_of {ratios::measure $text rppd_m}] \
         [ratios_t::error_of {ratios::measure [ratios_t::line $text 7 ".subckt rppd_s A1 A2 B1 B2"] rppd_s}] \
         [ratios_t::error_of {ratios::measure "" rppd_s}]
} -result {{no .ends of rppd_s} {line 7: 'X0 VSUB__t0 VSUB__t1 VSUB__t2 rppd l=5u w=1u postsim=1' outside the subcircuit} {line 7: subcircuit rppd_s, not rppd_m} {rppd_s has the ports 'A1 A2 B1 B2', not A1 A2 B1 B2 VSUB in that order} {no .subckt rppd_s}}

test ratios-bar-stray "a bar on neither A, B nor VSUB is an error naming the bar" -body {
    set text [ratios_t::text rppd_s]
    list [ratios_t::error_of {ratios::measure [ratios_t::add $text "X12 net_f1 net_f2 VSUB rppd l=5u w=1u postsim=1"] rppd_s}] \
         [ratios_t::error_of {ratios::measure [ratios_t::add $text "X12 VSUB net_f1 VSUB rppd l=5u w=1u postsim=1"] rppd_s}]
} -result {{rppd_s: bar X12 (net_f1, net_f2) lies on neither A, B nor VSUB} {rppd_s: bar X12 (VSUB, net_f1) lies on neither A, B nor VSUB}}

test ratios-bar-joins "A's bars reaching B's net or VSUB, and B's reaching VSUB, are errors" -body {
    set text [ratios_t::text rppd_s]
    lmap ends {"net_a1 net_b4" "net_a1 VSUB" "net_b4 VSUB"} {
        ratios_t::error_of {ratios::measure [ratios_t::add $text "X12 $ends VSUB rppd l=5u w=1u postsim=1"] rppd_s}
    }
} -match glob -result {{rppd_s: A's bars reach B's net *} {rppd_s: A's bars reach VSUB net *} {rppd_s: B's bars reach VSUB net *}}

# ---- Limits ----------------------------------------------------------------

# drawn_pct is 1e-4 %
test ratios-limit-drawn "the squares ratio 0.9e-4 % off NB/NA holds and 1.1e-4 % off fails, both signs" -body {
    lmap d {0.9e-4 -0.9e-4 1.1e-4 -1.1e-4} {
        ratios_t::judged rppd_s [dict replace $ratios_t::fig_s ratio [expr {4 * (1 + $d / 100)}]] $ratios_t::bench
    }
} -result {{1 {}} {1 {}} {0 {{squares ratio against NB/NA}}} {0 {{squares ratio against NB/NA}}}}

# bench_pct is 0.5 %: R_B set so that 4 / (R_B / R_A) is 1 + d / 100
test ratios-limit-bench "the squares ratio 0.49 % off the bench's R_B/R_A holds and 0.51 % off fails, both signs" -body {
    lmap d {0.49 -0.49 0.51 -0.51} {
        ratios_t::judged rppd_s $ratios_t::fig_s [dict replace $ratios_t::bench r_b_s_ohm [expr {4 * 2740.0 / (1 + $d / 100)}]]
    }
} -result {{1 {}} {1 {}} {0 {{squares ratio against the bench's R_B/R_A}}} {0 {{squares ratio against the bench's R_B/R_A}}}}

# hand_pct is 5 %: R_A set to 2740 ohm x (1 + d / 100), R_B to 4 R_A
test ratios-limit-hand "the bench's R_A 4.9 % off the hand calculation holds and 5.1 % off fails, both signs" -body {
    lmap d {4.9 -4.9 5.1 -5.1} {
        set ra [expr {2740.0 * (1 + $d / 100)}]
        ratios_t::judged rppd_s $ratios_t::fig_s [dict replace $ratios_t::bench r_a_s_ohm $ra r_b_s_ohm [expr {4 * $ra}]]
    }
} -result {{1 {}} {1 {}} {0 {{bench R_A against the hand calculation}}} {0 {{bench R_A against the hand calculation}}}}

test ratios-limit-counts "bar counts off the listed NA or NB, unequal l and a bench R_A of 0 fail" -body {
    list [ratios_t::judged rppd_s [dict replace $ratios_t::fig_s na 3] $ratios_t::bench] \
         [ratios_t::judged rppd_s [dict replace $ratios_t::fig_s nb 7] $ratios_t::bench] \
         [ratios_t::judged rppd_s [dict replace $ratios_t::fig_s l {5.0 10.0}] $ratios_t::bench] \
         [ratios_t::judged rppd_s $ratios_t::fig_s [dict replace $ratios_t::bench r_a_s_ohm 0]]
} -result {{0 {{NA 3 bars extracted, 2 listed}}} {0 {{NB 7 bars extracted, 8 listed}}} {0 {{A's and B's bars differ in l (5.0 10.0)}}} {0 {{the bench's R_A 0 or R_B 10960.0 is not positive}}}}

# ---- Bench log and kit -----------------------------------------------------

test ratios-log-missing "figures the log lacks fail the cells that need them, naming each" -body {
    set bench [ratios::bench_figures "r_a_s_ohm = 2.74e+03\nr_b_m_ohm = 2.055e+03\nratio_err_s_pct = 0\n"]
    list [ratios_t::judged rppd_s $ratios_t::fig_s $bench] \
         [ratios_t::judged rppd_m {na 1 nb 6 dummies 2 sq_a 5.0 sq_b 7.5 ratio 1.5 l 5.0} $bench]
} -result {{0 {{the bench log has no r_b_s_ohm}}} {0 {{the bench log has no r_a_m_ohm}}}}

test ratios-log-garbled "a garbled value line is an error naming it" -body {
    ratios::bench_figures "r_a_s_ohm = 2.74e+03\nr_b_s_ohm = 1.096e+0.4\n"
} -returnCodes error -result {bench log: r_b_s_ohm = '1.096e+0.4' is no number}

test ratios-log-garbled-repeat "a figure printed again with a garbled value fails" -body {
    set log "r_a_s_ohm = 2740\nr_b_s_ohm = 10960\nr_b_s_ohm = 1.096e+0.4\n"
    if {[catch {ratios::bench_figures $log} bench]} { return 0 }
    lindex [ratios_t::judged rppd_s $ratios_t::fig_s $bench] 0
} -result 0

test ratios-log-repeat "a figure printed twice is an error" -body {
    ratios::bench_figures "r_a_s_ohm = 2740\nr_a_s_ohm = 2740\n"
} -returnCodes error -result {bench log: r_a_s_ohm printed twice}

test ratios-kit-figures "rsh and rz of the kit are 260 ohm and 35 ohm um" -body {
    ratios::kit_rppd $::env(PDK_ROOT)
} -result {260.0 35.0}

test ratios-kit-missing "a PDK_ROOT with no model files is an error naming the file" -body {
    set root [file join $ratios_t::tmp nokit]
    file mkdir [file join $root ihp-sg13g2 libs.tech ngspice models]
    ratios::kit_rppd $root
} -returnCodes error -match glob -result {couldn't open "*/nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib": no such file or directory}

# res_typ without rsh_rppd, while the ss corner after it has one
test ratios-kit-section "a res_typ section without rsh_rppd is an error" -body {
    set dir [file join $ratios_t::tmp typ_short ihp-sg13g2 libs.tech ngspice models]
    file mkdir $dir
    hxt::spit [file join $dir cornerRES.lib] ".LIB res_typ\n  .param rsh_rhigh = 1360\n.ENDL res_typ\n\n.LIB res_ss\n  .param rsh_rppd  = 286.0\n.ENDL res_ss\n"
    hxt::spit [file join $dir resistors_mod.lib] ".subckt rppd 1 2 bn\n.param w=0.5e-6 l=0.5e-6\n+rzspec=35e-6\nR1 1 2 1k\n.ends rppd\n"
    ratios::kit_rppd [file join $ratios_t::tmp typ_short]
} -returnCodes error -match glob -result {no rsh_rppd in the res_typ section of *}

# ---- Whole check -----------------------------------------------------------

# A rounding residue of -1e-16 in the last column prints as +0.000000.
test ratios-whole-good "the three hand cases with a bench log exit 0 and write the report" -body {
    set texts {}
    foreach cell {rppd_s rppd_m rppd_l} { dict set texts $cell [ratios_t::text $cell] }
    lassign [ratios_t::whole {rppd_s rppd_m rppd_l} $texts [ratios_t::log_text $ratios_t::bench]] status lines written
    set report [split [hxt::slurp [file join $ratios_t::out rppd_array_ratios.md]] \n]
    list $status [llength [lsearch -all $lines "*: held"]] [lindex $lines end] $written \
         [lindex $report 0] [lsearch -all -inline -regexp $report {^\| rppd_. \| [0-9.]+ \| [0-9]+ \| [0-9]+ \(}]
} -match glob -result {0 9 {ratios: 3 arrays, 0 failed (*/list.tcl)} 1 {Generated by `make ratios` (checks/ratios.tcl) from signoff's extracted netlists and the bench rppd at tt, copied here by `make reports`; do not edit.} {{| rppd_s | 4 | 2 | 8 (8 in series) | 2 | 10.0000 | 40.0000 | 4.000000 | +0.000000 |} {| rppd_m | 1.5 | 1 | 6 (3 in series of 2 in parallel) | 2 | 5.0000 | 7.5000 | 1.500000 | +0.000000 |} {| rppd_l | 3 | 1 | 3 (3 in series) | 4 | 10.0000 | 30.0000 | 3.000000 | +0.000000 |}}}

test ratios-whole-garbled "one garbled case exits 1, names its line and leaves no report" -body {
    set texts {}
    foreach cell {rppd_s rppd_m rppd_l} { dict set texts $cell [ratios_t::text $cell] }
    dict set texts rppd_m [ratios_t::line [dict get $texts rppd_m] 12 "X4 A1__t0 A2__t0 VSUB__t2 rppd l=5u"]
    file mkdir $ratios_t::out
    hxt::spit [file join $ratios_t::out rppd_array_ratios.md] "left from an earlier run\n"
    lassign [ratios_t::whole {rppd_s rppd_m rppd_l} $texts [ratios_t::log_text $ratios_t::bench]] status lines written
    list $status [lsearch -all -inline -regexp $lines {^(rppd_m|ratios): }] $written
} -match glob -result {1 {{rppd_m: */extracted/rppd_m.spice: line 12: rppd bar with no w: 'X4 A1__t0 A2__t0 VSUB__t2 rppd l=5u'} {ratios: 3 arrays, 1 failed (*)}} 0}

test ratios-whole-no-netlist "a listed array with no extracted netlist exits 1 naming the file, with no report" -body {
    ratios_t::whole {rppd_s} {} [ratios_t::log_text $ratios_t::bench]
} -match glob -result {1 {{rppd_s: */extracted/rppd_s.spice: couldn't open "*/extracted/rppd_s.spice": no such file or directory} {ratios: 1 arrays, 1 failed (*)}} 0}

test ratios-whole-no-inputs "no bench log, or a kit with no model files, exits 1 with no report" -body {
    set texts [dict create rppd_s [ratios_t::text rppd_s]]
    list [ratios_t::whole {rppd_s} $texts ""] \
         [ratios_t::whole {rppd_s} $texts [ratios_t::log_text $ratios_t::bench] [list PDK_ROOT [file join $ratios_t::tmp nokit]]]
} -match glob -result {{1 {{ratios: couldn't open "*/run.log": no such file or directory}} 0} {1 {{ratios: couldn't open "*/nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib": no such file or directory}} 0}}

file delete -force $ratios_t::tmp
cleanupTests
