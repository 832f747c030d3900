# ============================================================================
# startcheck.test
# Supply-good and BGOK delay routes and their limits
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::startcheck]} { source [file join $hxt::root checks startcheck.tcl] }

namespace eval startcheck_t {
    variable tmp   [hxt::scratch startcheck]
    variable cases [file join $hxt::root tests cases startcheck]
    variable n 0
}

proc startcheck_t::path {name} {
    variable tmp
    variable n
    return [file join $tmp [incr n]_$name]
}

proc startcheck_t::verdict {r} { return [lindex $r 0] }

# A DC sweep from a to b: SGB at VDD (supply not good) between lo and hi
# volts and near 0 elsewhere, VBGC flat
proc startcheck_t::sweep {a b step lo hi} {
    set vdd {}
    set sgb {}
    set vbgc {}
    set sign [expr {$b > $a ? 1 : -1}]
    for {set k 0} {$k <= round(abs($b - $a) / $step)} {incr k} {
        set v [expr {$a + $sign * $k * $step}]
        lappend vdd $v
        lappend sgb [expr {$v > $lo && $v < $hi ? $v : 0.001}]
        lappend vbgc 1.0413
    }
    return [list $vdd $sgb $vbgc]
}

# The check's ramp sampled every dt: SGB high on the way up between 2.2 V
# and rise, and on the way down below fall
proc startcheck_t::ramp {rise fall {dt 1e-6}} {
    set time {}
    set vdd {}
    set sgb {}
    for {set k 0} {$k * $dt <= 2.1e-3 + 1e-12} {incr k} {
        set t [expr {$k * $dt}]
        if {$t <= 1e-3} {
            set v [expr {3.3 * $t / 1e-3}]
            set high [expr {$v > 2.2 && $v < $rise}]
        } elseif {$t <= 1.1e-3} {
            set v 3.3
            set high 0
        } else {
            set v [expr {3.3 - 1.3 * ($t - 1.1e-3) / 1e-3}]
            set high [expr {$v < $fall}]
        }
        lappend time $t
        lappend vdd $v
        lappend sgb [expr {$high ? $v : 0.001}]
    }
    return [list $time $vdd $sgb]
}

# Figures of one run at tt, each route good
proc startcheck_t::figures {} {
    return [dict create \
        kit     {ok /opt/pdk} \
        bench   {ok 12.7366} \
        divider {ok {24 10}} \
        up      {ok {v 2.5150 vbgc 1.041297}} \
        down    {ok {v 2.4170 vbgc 1.041295}} \
        ramp    {ok {rise 2.5167 fall 2.4148}} \
        cap     {ok {w 16e-6 l 16e-6 m 1 c 3.8656e-13}} \
        trip    {ok 2.0105} \
        hold    {ok 2.3529e-7}]
}

proc startcheck_t::verdicts {fig} {
    return [lmap r [startcheck::judge $fig] {lindex $r 0}]
}

# ---- Crossings -------------------------------------------------------------

test startcheck-crossing-interpolated {the crossing lies between the samples where SGB meets half of VDD} -body {
    # SGB from 1.30 V at 2.50 V to 0 at 2.51 V meets VDD/2 at 2.500383 V
    set t [startcheck::threshold {2.50 2.51} {1.30 0.0} {1.04 1.05} end]
    list [format %.6f [dict get $t v]] [dict get $t vbgc]
} -result {2.500383 1.05}

test startcheck-crossing-up-two {sweep up: the crossing nearest 3.0 V, not the one where SGB rises at 2.06 V} -body {
    lassign [startcheck_t::sweep 2.0 3.0 0.002 2.06 2.515] vdd sgb vbgc
    set v [dict get [startcheck::threshold $vdd $sgb $vbgc end] v]
    expr {$v > 2.514 && $v < 2.516}
} -result 1

test startcheck-crossing-down-two {sweep down: the crossing nearest 3.0 V, not the one where SGB falls at 2.03 V} -body {
    lassign [startcheck_t::sweep 3.0 2.0 0.002 2.03 2.417] vdd sgb vbgc
    set v [dict get [startcheck::threshold $vdd $sgb $vbgc start] v]
    expr {$v > 2.416 && $v < 2.418}
} -result 1

test startcheck-crossing-none {an SGB low over the whole sweep has no crossing} -body {
    lassign [startcheck_t::sweep 2.0 3.0 0.002 5 5] vdd sgb vbgc
    startcheck::threshold $vdd $sgb $vbgc end
} -returnCodes error -result {SGB against half of VDD stays below its level from 3 to 2 V, no crossing}

test startcheck-crossing-never-good-up {sweep up: an SGB high at 3.0 V fails} -body {
    lassign [startcheck_t::sweep 2.0 3.0 0.002 1.0 5] vdd sgb vbgc
    startcheck::threshold $vdd $sgb $vbgc end
} -returnCodes error -result {SGB against half of VDD is not below its level at the good end (3 V)}

test startcheck-crossing-never-good-down {sweep down: an SGB high at 3.0 V fails} -body {
    lassign [startcheck_t::sweep 3.0 2.0 0.002 1.0 5] vdd sgb vbgc
    startcheck::threshold $vdd $sgb $vbgc start
} -returnCodes error -result {SGB against half of VDD is not below its level at the good end (3 V)}

test startcheck-edges-ramp {ramp: the rising edge past the false low at low VDD, and the falling edge} -body {
    lassign [startcheck_t::ramp 2.515 2.415] time vdd sgb
    set e [startcheck::edges $time $vdd $sgb 1e-3 1.1e-3]
    list [expr {abs([dict get $e rise] - 2.515) < 4e-3}] [expr {abs([dict get $e fall] - 2.415) < 2e-3}]
} -result {1 1}

test startcheck-edges-no-crossing {a ramp on which SGB never goes high on the way down fails} -body {
    lassign [startcheck_t::ramp 2.515 1.0] time vdd sgb
    startcheck::edges $time $vdd $sgb 1e-3 1.1e-3
} -returnCodes error -match glob -result {SGB against half of VDD on the ramp down stays below its level from * to 0.0021 s, no crossing}

test startcheck-edges-short {a run that stops before the top fails} -body {
    lassign [startcheck_t::ramp 2.515 2.415] time vdd sgb
    startcheck::edges [lrange $time 0 900] [lrange $vdd 0 900] [lrange $sgb 0 900] 1e-3 1.1e-3
} -returnCodes error -result {ramp: 901 samples up to the end of the top, 0 from its start}

# ---- Waveform files --------------------------------------------------------

test startcheck-columns-read {a wrdata file of two vectors gives the scale and both} -body {
    set p [startcheck_t::path sweep.dat]
    hxt::spit $p " 2.0e+00  2.0e+00  2.0e+00  1.0e-03 \n 2.002e+00  2.002e+00  2.002e+00  1.1e-03 \n"
    startcheck::columns $p 2 2
} -result {{2.0 2.002} {2.0 2.002} {0.001 0.0011}}

test startcheck-columns-garbled {a value that is no number fails, naming its line} -body {
    set p [startcheck_t::path sweep.dat]
    hxt::spit $p " 2.0e+00  2.0e+00  2.0e+00  1.0e-03 \n 2.002e+00  2.002e+00  2.002e+00  nan \n"
    startcheck::columns $p 2 2
} -returnCodes error -match glob -result {*line 2: 'nan' is no number}

test startcheck-columns-short {a sweep cut short fails} -body {
    set p [startcheck_t::path sweep.dat]
    hxt::spit $p " 2.0e+00  2.0e+00  2.0e+00  1.0e-03 \n"
    startcheck::columns $p 2 501
} -returnCodes error -match glob -result {*: 1 rows, fewer than 501}

test startcheck-columns-fields {a line with a field missing fails} -body {
    set p [startcheck_t::path sweep.dat]
    hxt::spit $p " 2.0e+00  2.0e+00  2.0e+00 \n"
    startcheck::columns $p 2 1
} -returnCodes error -match glob -result {*line 1: * has 3 fields, not 4}

test startcheck-columns-none {no waveform fails} -body {
    startcheck::columns [file join $startcheck_t::tmp none.dat] 2 1
} -returnCodes error -match glob -result {no waveform *none.dat}

# ---- Netlist parts ---------------------------------------------------------

test startcheck-trigger-drawn {the trigger stage of the committed bg_startup: its eight devices, nothing else} -body {
    set p [file join $hxt::root netlists bg_startup.spice]
    set lines [split [string trim [startcheck::trigger [hxt::slurp $p] $p]] \n]
    list [llength $lines] [lindex $lines 0] [lmap l [lrange $lines 1 end-1] {lindex $l 0}] [lindex $lines end]
} -result {10 {.subckt startcheck_trigger VDD VSUB DG BGOKB BGOK} {XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMO1 XMO2} .ends}

test startcheck-trigger-missing {a cell without MT6 fails} -body {
    set p [file join $hxt::root netlists bg_startup.spice]
    startcheck::trigger [regsub -line {^XMT6 .*$} [hxt::slurp $p] {}] $p
} -returnCodes error -match glob -result {*: no XMT6 in bg_startup}

test startcheck-trigger-leak {a node of the stage that reaches another device fails} -body {
    set p [file join $hxt::root netlists bg_startup.spice]
    startcheck::trigger [regsub -line {^XMG3 DG } [hxt::slurp $p] {XMG3 T4 }] $p
} -returnCodes error -match glob -result {*: node T4 of the trigger stage also reaches XMG3}

test startcheck-cap-drawn {the deglitch capacitor as drawn} -body {
    set p [file join $hxt::root netlists bg_startup.spice]
    startcheck::drawn_cap [hxt::slurp $p] $p
} -result {m 1 w 16e-6 l 16e-6}

test startcheck-cap-missing {a cell without CDG fails} -body {
    set p [file join $hxt::root netlists bg_startup.spice]
    startcheck::drawn_cap [regsub -line {^XCDG .*$} [hxt::slurp $p] {}] $p
} -returnCodes error -match glob -result {*: 0 capacitors XCDG in bg_startup, not one}

# ---- ngspice logs ----------------------------------------------------------

test startcheck-log-cap {the capacitance printed in block cap} -body {
    startcheck::cap_figure "@ cap\ncdg = 3.865600000000e-13\n" cap.out
} -result 3.8656e-13

test startcheck-log-cap-missing {a log without the capacitance fails} -body {
    set p [file join $startcheck_t::cases cap_no_figure.out]
    startcheck::cap_figure [hxt::slurp $p] $p
} -returnCodes error -match glob -result {*cap_no_figure.out: no cdg in block cap (ngspice printed no value)}

test startcheck-log-hold {MG1's current when DG is held and the source takes it} -body {
    startcheck::hold_figures "@ hold\nicharge = 2.3529e-07\niheld = 2.3528e-07\nvheld = 1.00525\n" hold.out 1.00525
} -result 2.3529e-7

test startcheck-log-hold-missing {a log without MG1's current fails} -body {
    set p [file join $startcheck_t::cases hold_no_figure.out]
    startcheck::hold_figures [hxt::slurp $p] $p 1.0052
} -returnCodes error -match glob -result {*hold_no_figure.out: no icharge in block hold (ngspice printed no value)}

test startcheck-log-hold-loose {a DG that the source did not hold fails} -body {
    startcheck::hold_figures "@ hold\nicharge = 2.3e-07\niheld = 2.3e-07\nvheld = 3.3\n" hold.out 1.0052
} -returnCodes error -result {hold.out: DG at 3.3000 V, not held at 1.0052 V}

test startcheck-log-hold-drain {a held DG that also feeds MG3 fails} -body {
    startcheck::hold_figures "@ hold\nicharge = 2.3e-07\niheld = -1.0e-06\nvheld = 1.00525\n" hold.out 1.00525
} -returnCodes error -result {hold.out: the source holding DG takes -1e-06 A, MG1 gives 2.3e-07 A}

test startcheck-log-hold-none {no current from MG1 fails} -body {
    startcheck::hold_figures "@ hold\nicharge = 0\niheld = 0\nvheld = 1.00525\n" hold.out 1.00525
} -returnCodes error -result {hold.out: MG1 carries 0 A, no charge into DG}

# ---- values.csv ------------------------------------------------------------

test startcheck-bench-read {t_bgok at tt of the sign-off run} -body {
    startcheck::bench [file join $startcheck_t::cases values.csv]
} -result 12.7366

test startcheck-bench-no-file {a missing values file fails, naming it} -body {
    startcheck::bench [file join $startcheck_t::tmp none.csv]
} -returnCodes error -match glob -result {no *none.csv (run signoff run signoff/bandgap.toml first)}

test startcheck-bench-no-row {a values file without the row fails} -body {
    startcheck::bench [file join $startcheck_t::cases values_no_row.csv]
} -returnCodes error -match glob -result {*: no schematic value of coreup_bgok at tt}

test startcheck-bench-garbled {a garbled value fails} -body {
    startcheck::bench [file join $startcheck_t::cases values_garbled.csv]
} -returnCodes error -match glob -result {*line 2: coreup_bgok at tt is '12.73e6us', no number}

# ---- Hand calculations -----------------------------------------------------

test startcheck-hand-edges {24 bars tapped 10 above VSUB: 2.4 VBGC rising, 2.3 VBGC falling} -body {
    list [format %.4f [startcheck::hand 1.04 24 10 rise]] [format %.4f [startcheck::hand 1.04 24 10 fall]]
} -result {2.4960 2.3920}

test startcheck-hand-divider {a tap at or above the top is an error} -body {
    startcheck::hand 1.04 10 10 rise
} -returnCodes error -result {a divider of 10 bars tapped 10 above VSUB}

test startcheck-predicted {t_sg and t_dg of round figures} -body {
    # 10 us x 2.475 / 3.3 = 7.5 us; 400 fF x 2 V / 200 nA = 4 us
    set p [startcheck::predicted 2.475 400e-15 2.0 200e-9]
    lmap k {t_sg t_dg t} {format %.4f [expr {1e6 * [dict get $p $k]}]}
} -result {7.5000 4.0000 11.5000}

test startcheck-predicted-no-current {no charging current is an error, not an endless delay} -body {
    startcheck::predicted 2.5 400e-15 2.0 0
} -returnCodes error -result {I_charge is 0, not positive}

# ---- Limits ----------------------------------------------------------------

test startcheck-routes-limits {DC and transient just inside and just past 20 mV apart, either way} -body {
    lmap t {2.5199 2.4801 2.5201 2.4799} { startcheck_t::verdict [startcheck::agree r 2.5 $t 20] }
} -result {held held MISSED MISSED}

test startcheck-hysteresis-limits {rising just over and just under 50 mV above falling} -body {
    lmap f {2.4649 2.4651} { startcheck_t::verdict [startcheck::hysteresis h 2.515 $f 50] }
} -result {held MISSED}

test startcheck-hysteresis-swapped {the edges in both orders: swapped or equal edges miss} -body {
    list [startcheck_t::verdict [startcheck::hysteresis h 2.515 2.417 50]] \
         [startcheck_t::verdict [startcheck::hysteresis h 2.417 2.515 50]] \
         [startcheck_t::verdict [startcheck::hysteresis h 2.515 2.515 50]]
} -result {held MISSED MISSED}

test startcheck-hand-limits {a threshold just inside and just past 5 % of its hand figure, either way} -body {
    lmap v {2.6249 2.3751 2.6251 2.3749} { startcheck_t::verdict [startcheck::against_hand t $v 2.5 how 0.05] }
} -result {held held MISSED MISSED}

test startcheck-delay-limits {a bench t_bgok just inside and just past 25 % of the prediction, either way} -body {
    set p [dict create t_sg 6e-6 t_dg 4e-6 t 10e-6]
    lmap b {12.49 7.51 12.51 7.49} { startcheck_t::verdict [startcheck::delay d $b $p how 0.25] }
} -result {held held MISSED MISSED}

test startcheck-line-routes {the line gives both routes, the difference and the limit} -body {
    lindex [startcheck::agree "rising threshold, DC against transient" 2.5150 2.5167 20] 1
} -result {rising threshold, DC against transient: DC 2515.0 mV, transient 2516.7 mV, difference -1.7 mV (limit 20)}

# ---- Judging ---------------------------------------------------------------

test startcheck-judge-good {a run with every figure good holds all nine lines} -body {
    startcheck_t::verdicts [startcheck_t::figures]
} -result {held held held held held held held held held}

test startcheck-judge-parts {the t_bgok line gives the parts} -body {
    lindex [startcheck::judge [startcheck_t::figures]] end 1
} -match glob -result {t_bgok at tt against ramp and deglitch: bench 12.737 us, predicted 10.924 us = t_sg 7.621 us + t_dg 3.303 us (*C_DG 386.56 fF x V_trip 2.0105 V / I_charge 235.29 nA*), ratio 1.1659 *}

test startcheck-judge-swapped {transient edges swapped miss its hysteresis, both comparisons with DC and the falling edge's hand figure} -body {
    set fig [startcheck_t::figures]
    dict set fig ramp {ok {rise 2.4148 fall 2.5167}}
    startcheck_t::verdicts $fig
} -result {MISSED MISSED held MISSED held held held MISSED held}

test startcheck-judge-no-bench {no values row: the t_bgok line misses with the reason, the rest hold} -body {
    set p [file join $startcheck_t::cases values_no_row.csv]
    set fig [startcheck_t::figures]
    startcheck::route fig bench "coreup bench" { startcheck::bench $p }
    set r [startcheck::judge $fig]
    list [lmap x $r {lindex $x 0}] [lindex $r end 1]
} -match glob -result {{held held held held held held held held MISSED} {t_bgok at tt against ramp and deglitch: coreup bench: *no schematic value of coreup_bgok at tt}}

test startcheck-judge-no-sweep {a DC sweep that failed misses every line that reads it} -body {
    set fig [startcheck_t::figures]
    dict set fig down {failed {DC sweep down: ngspice reported 'Error: ...'}}
    set r [startcheck::judge $fig]
    list [lmap x $r {lindex $x 0}] [lindex $r 1 1]
} -result {{held MISSED MISSED held held held MISSED MISSED held} {falling threshold, DC against transient: DC sweep down: ngspice reported 'Error: ...'}}

test startcheck-judge-no-sizes {sizes without the divider miss the four hand lines} -body {
    set p [startcheck_t::path sizes.tcl]
    hxt::spit $p "set bg(n) 8\n"
    set fig [startcheck_t::figures]
    startcheck::route fig divider "divider sizes" { startcheck::divider $p }
    set r [startcheck::judge $fig]
    list [lmap x $r {lindex $x 0}] [lindex $r 4 1]
} -match glob -result {{held held held held MISSED MISSED MISSED MISSED held} {rising threshold of the DC sweep against hand: divider sizes: *sizes.tcl has no su_div_n}}

test startcheck-main-nokit {a kit that is not there misses every line, runs nothing and returns 1} -setup {
    set saved [expr {[info exists ::env(KIT)] ? $::env(KIT) : ""}]
} -body {
    set ::env(KIT) nokit
    set out [startcheck_t::path out]
    set runs $spice::runs
    set rc [startcheck::main [file join $startcheck_t::cases values.csv] $out]
    set lines [split [string trim [hxt::slurp [file join $out check.txt]]] \n]
    list $rc [expr {$spice::runs - $runs}] [llength $lines] [llength [lsearch -all $lines "startcheck: MISSED *"]] \
        [string match "*: DC sweep up: kit: no kit 'nokit' under *" [lindex $lines 0]]
} -cleanup {
    if {$saved eq ""} { unset -nocomplain ::env(KIT) } else { set ::env(KIT) $saved }
} -output * -match glob -result {1 0 9 9 1}

# ---- The real sweep --------------------------------------------------------

test startcheck-sweep-real {the DC sweep up of the committed netlists rises between 2.3 and 2.7 V} -body {
    set command [expr {[info exists ::env(HX_NGSPICE)] && $::env(HX_NGSPICE) ne "" ? $::env(HX_NGSPICE) : "ngspice"}]
    if {[auto_execok [lindex $command 0]] eq ""} { error "no $command on PATH" }
    set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kitname [expr {[info exists ::env(KIT)] ? $::env(KIT) : "ihp-sg13g2"}]
    spice::kit $pdkroot $kitname
    set v [dict get [startcheck::sweep [startcheck_t::path sweep] up] v]
    list [expr {$v > 2.3 && $v < 2.7}] [format %.4f $v]
} -match glob -result {1 *}

cleanupTests
