# ============================================================================
# corecheck.test
# Second routes of the core loop and their limits
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::corecheck]} { source [file join $hxt::root checks corecheck.tcl] }

namespace eval corecheck_t {
    variable tmp [hxt::scratch corecheck]
    variable head "row,where,value,unit,netlist"
    variable n 0
    # the schematic run's figures at tt, 3.0 V
    variable rows {
        {core_vbgc,tt vdd=3.0,1.0412883795,V,schematic}
        {core_ibranch,tt vdd=3.0,9.9888574139,uA,schematic}
        {core_pm,tt vdd=3.0,69.7146,deg,schematic}
        {core_ugf,tt vdd=3.0,419.4559,kHz,schematic}
        {core_psrr_1k,tt vdd=3.0,86.06695,dB,schematic}
    }
}

proc corecheck_t::path {name} {
    variable tmp
    variable n
    return [file join $tmp [incr n]_$name]
}

proc corecheck_t::csv {lines} {
    variable head
    return [join [concat [list $head] $lines] \n]\n
}

proc corecheck_t::verdict {r} { return [lindex $r 0] }

proc corecheck_t::near {a b tol} { return [expr {abs($a - $b) <= $tol}] }

# A closed-loop step response sampled every dt: the amplifier's current
# settles at -amount through the second-order h(t) of zeta and wn (rad/s),
# and PG settles at amount * ohm with time constant tau. zeta of 1 or more
# gives the critically damped or overdamped h.
proc corecheck_t::response {zeta wn amount ohm tau {at 1e-6} {stop 11e-6} {dt 2e-9}} {
    set times {}
    set current {}
    set pg {}
    for {set k 0} {$k * $dt <= $stop} {incr k} {
        set t [expr {$k * $dt}]
        set u [expr {$t - $at}]
        if {$u <= 0} {
            set h 0.0
            set g 0.0
        } else {
            if {$zeta < 1} {
                set wd [expr {$wn * sqrt(1 - $zeta ** 2)}]
                set h [expr {1 - exp(-$zeta * $wn * $u) * (cos($wd * $u) + $zeta / sqrt(1 - $zeta ** 2) * sin($wd * $u))}]
            } else {
                set h [expr {1 - exp(-$wn * $u) * (1 + $wn * $u)}]
            }
            set g [expr {1 - exp(-$u / $tau)}]
        }
        lappend times $t
        lappend current [expr {-$amount * $h}]
        lappend pg [expr {2.245 + $amount * $ohm * $g}]
    }
    return [list $times $current $pg]
}

# The step analysis of a response, with the check's step time and a 1 ns edge
proc corecheck_t::analyse {wave {amount 2e-9}} {
    lassign $wave times current pg
    return [corecheck::step_response $times $current $pg 1e-6 1e-9 $amount]
}

# ---- values.csv ------------------------------------------------------------

test corecheck-main-no-file {a missing values file fails, naming it} -body {
    corecheck::main [file join $corecheck_t::tmp none.csv] [corecheck_t::path out]
} -returnCodes error -match glob -result {no *none.csv (run signoff run signoff/bandgap.toml first)}

test corecheck-main-no-row {a values file without the core rows fails before any simulation} -body {
    set p [corecheck_t::path values.csv]
    hxt::spit $p [corecheck_t::csv {{amp_gain,tt vcm=0.7 vdd=3.0,110.33,dB,schematic}}]
    set runs $spice::runs
    list [catch {corecheck::main $p [corecheck_t::path out]} msg] $msg [expr {$spice::runs - $runs}]
} -match glob -result {1 {*no schematic value of core_vbgc at tt vdd=3.0} 0}

test corecheck-main-other-supply {rows at 3.6 V alone do not stand in for 3.0 V} -body {
    set p [corecheck_t::path values.csv]
    hxt::spit $p [corecheck_t::csv [lmap r $corecheck_t::rows {string map {vdd=3.0 vdd=3.6} $r}]]
    corecheck::main $p [corecheck_t::path out]
} -returnCodes error -match glob -result {*no schematic value of core_vbgc at tt vdd=3.0}

test corecheck-main-garbled {a garbled phase margin fails, naming its line} -body {
    set p [corecheck_t::path values.csv]
    hxt::spit $p [corecheck_t::csv [lmap r $corecheck_t::rows {string map {69.7146 69,7146} $r}]]
    corecheck::main $p [corecheck_t::path out]
} -returnCodes error -match glob -result {*line 4: * has 6 fields, not 5}

test corecheck-main-nokit {a kit that is not there fails before any simulation} -setup {
    set saved [expr {[info exists ::env(KIT)] ? $::env(KIT) : ""}]
} -body {
    set p [corecheck_t::path values.csv]
    hxt::spit $p [corecheck_t::csv $corecheck_t::rows]
    set ::env(KIT) nokit
    set runs $spice::runs
    list [catch {corecheck::main $p [corecheck_t::path out]} msg] $msg [expr {$spice::runs - $runs}]
} -cleanup {
    if {$saved eq ""} { unset -nocomplain ::env(KIT) } else { set ::env(KIT) $saved }
} -match glob -result {1 {no kit 'nokit' under *} 0}

test corecheck-main-no-report {a run that fails leaves no report behind} -setup {
    set saved [expr {[info exists ::env(KIT)] ? $::env(KIT) : ""}]
} -body {
    set p [corecheck_t::path values.csv]
    hxt::spit $p [corecheck_t::csv $corecheck_t::rows]
    set out [corecheck_t::path out]
    file mkdir $out
    hxt::spit [file join $out core_routes.md] "an earlier report\n"
    set ::env(KIT) nokit
    catch {corecheck::main $p $out}
    file exists [file join $out core_routes.md]
} -cleanup {
    if {$saved eq ""} { unset -nocomplain ::env(KIT) } else { set ::env(KIT) $saved }
} -result 0

# ---- Bench conditions ------------------------------------------------------

test corecheck-conditions-bench {the committed core bench: its CL and its two-line .nodeset, unescaped} -body {
    set p [file join $hxt::root benches core.sch]
    set c [corecheck::conditions [hxt::slurp $p] $p]
    set lines [split [dict get $c nodeset] \n]
    list [dict get $c cl] [llength $lines] [string match ".nodeset v(x1.top)=*" [lindex $lines 0]] \
        [string match "+ v(pg)={vdd-0.75} *" [lindex $lines 1]]
} -result {1.585e-12 2 1 1}

test corecheck-conditions-no-cl {a bench without the load fails} -body {
    corecheck::conditions ".nodeset v(a)=1\n" core.sch
} -returnCodes error -result {core.sch: 0 load capacitors CL, not one}

test corecheck-conditions-cl-twice {a bench with two loads named CL fails} -body {
    set t "C {capa.sym} 0 0 0 0 {name=CL value=1e-12 m=1}\nC {capa.sym} 0 0 0 0 {name=CL value=2e-12 m=1}\n.nodeset v(a)=1\n"
    corecheck::conditions $t core.sch
} -returnCodes error -result {core.sch: 2 load capacitors CL, not one}

test corecheck-conditions-cl-garbled {a load that is no number fails} -body {
    corecheck::conditions "C {capa.sym} 0 0 0 0 {name=CL value=1.5p5 m=1}\n.nodeset v(a)=1\n" core.sch
} -returnCodes error -result {core.sch: CL is '1.5p5', no positive number}

test corecheck-conditions-no-nodeset {a bench without its .nodeset fails} -body {
    corecheck::conditions "C {capa.sym} 0 0 0 0 {name=CL value=1e-12 m=1}\n" core.sch
} -returnCodes error -result {core.sch: 0 .nodeset lines, not one}

test corecheck-conditions-nodeset-twice {a bench with two .nodeset lines fails} -body {
    corecheck::conditions "C {capa.sym} 0 0 0 0 {name=CL value=1e-12 m=1}\n.nodeset v(a)=1\n.nodeset v(b)=2\n" core.sch
} -returnCodes error -result {core.sch: 2 .nodeset lines, not one}

# ---- Hand calculations -------------------------------------------------------

test corecheck-vbgc-hand {VBE1 plus taps / n1 of dVBE} -body {
    # 0.7 + 74 / 13 * 0.054 = 1.00738 V
    format %.6f [corecheck::vbgc_hand 0.7 0.646 74 13]
} -result 1.007385

test corecheck-branch-hand {dVBE over n1 unit bars} -body {
    # 0.054 V / (13 * 400 ohm) = 10.3846 uA
    format %.4f [expr {1e6 * [corecheck::branch_hand 0.7 0.646 13 400.0]}]
} -result 10.3846

test corecheck-branch-hand-no-bar {a unit bar of no resistance is an error} -body {
    corecheck::branch_hand 0.7 0.646 13 0
} -returnCodes error -result {an rppd unit of 0 ohm}

# ---- Second-order loop -------------------------------------------------------

test corecheck-zeta-half {zeta 0.5: 16.3 % overshoot, 51.8 deg} -body {
    set z 0.5
    list [format %.1f [expr {100 * [corecheck::overshoot $z]}]] [format %.1f [corecheck::margin $z]] \
        [format %.4f [corecheck::zeta [corecheck::overshoot $z]]]
} -result {16.3 51.8 0.5000}

test corecheck-zeta-0707 {zeta 0.707: 4.3 % overshoot, 65.5 deg} -body {
    set z 0.707
    list [format %.1f [expr {100 * [corecheck::overshoot $z]}]] [format %.1f [corecheck::margin $z]] \
        [format %.4f [corecheck::zeta [corecheck::overshoot $z]]]
} -result {4.3 65.5 0.7070}

test corecheck-zeta-order {more overshoot, less margin, in both orders} -body {
    set a [corecheck::margin [corecheck::zeta 0.027]]
    set b [corecheck::margin [corecheck::zeta 0.163]]
    list [expr {$a > $b}] [expr {[corecheck::margin [corecheck::zeta 0.163]] < [corecheck::margin [corecheck::zeta 0.027]]}]
} -result {1 1}

test corecheck-zeta-none {no overshoot or an undamped one has no damping ratio} -body {
    list [catch {corecheck::zeta 0} a] $a [catch {corecheck::zeta 1.0} b] $b [catch {corecheck::zeta -0.02} c]
} -result {1 {an overshoot of 0 has no damping ratio between 0 and 1} 1 {an overshoot of 1.0 has no damping ratio between 0 and 1} 1}

test corecheck-crossover {zeta 0.5 and wn of 1 MHz: crossover 786.2 kHz} -body {
    # tpeak = pi / (wn sqrt(1 - zeta^2)); crossover = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)
    set z 0.5
    set tp [expr {acos(-1) / (2 * acos(-1) * 1e6 * sqrt(1 - $z * $z))}]
    format %.1f [corecheck::crossover $z $tp]
} -result 786.2

test corecheck-crossover-no-peak {a first peak at no time is an error} -body {
    corecheck::crossover 0.5 0
} -returnCodes error -result {a first peak at 0 s}

# ---- Step response ---------------------------------------------------------

test corecheck-step-second-order {a sampled second-order response gives back its overshoot, peak and margin} -body {
    set wn [expr {2 * acos(-1) * 600e3}]
    set s [corecheck_t::analyse [corecheck_t::response 0.5 $wn 2e-9 6e4 0.3e-6]]
    set tp [expr {acos(-1) / ($wn * sqrt(0.75))}]
    list [format %.2f [expr {100 * [dict get $s mp]}]] [corecheck_t::near [dict get $s tpeak] $tp 4e-9] \
        [format %.1f [corecheck::margin [corecheck::zeta [dict get $s mp]]]] [format %.3f [dict get $s ratio]] \
        [format %.0f [dict get $s pg_ohm]]
} -result {16.30 1 51.8 1.000 60000}

test corecheck-step-negative {a step out of PG gives the same overshoot} -body {
    set wn [expr {2 * acos(-1) * 600e3}]
    set s [corecheck_t::analyse [corecheck_t::response 0.75 $wn -2e-9 6e4 0.3e-6] -2e-9]
    format %.3f [expr {100 * [dict get $s mp]}]
} -result [format %.3f [expr {100 * exp(-acos(-1) * 0.75 / sqrt(1 - 0.75 ** 2))}]]

test corecheck-step-no-overshoot {an overdamped response fails} -body {
    corecheck_t::analyse [corecheck_t::response 1.2 [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6]
} -returnCodes error -match glob -result {step response has no overshoot: 0 % past*}

test corecheck-step-overshoot-inside {an overshoot just over 0.1 % is read} -body {
    # zeta for 0.11 %
    set z [corecheck::zeta 0.0011]
    set s [corecheck_t::analyse [corecheck_t::response $z [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6]]
    format %.3f [expr {100 * [dict get $s mp]}]
} -result 0.110

test corecheck-step-overshoot-past {an overshoot just under 0.1 % fails} -body {
    set z [corecheck::zeta 0.0009]
    corecheck_t::analyse [corecheck_t::response $z [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6]
} -returnCodes error -match glob -result {step response has no overshoot: 0.09 % past*}

test corecheck-step-wrong-current {an output current that follows the step fails} -body {
    lassign [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6] t i p
    corecheck::step_response $t [lmap v $i {expr {-$v}}] $p 1e-6 1e-9 2e-9
} -returnCodes error -match glob -result {step response moves the wrong way: the output current*}

test corecheck-step-wrong-pg {a PG that moves against the step (a loop of the wrong sign) fails} -body {
    corecheck_t::analyse [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 -6e4 0.3e-6]
} -returnCodes error -match glob -result {step response moves the wrong way: PG changes by -0.00012 V*}

test corecheck-step-current-off {an output current that ends at 1.5 times the step fails} -body {
    lassign [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6] t i p
    corecheck::step_response $t [lmap v $i {expr {1.5 * $v}}] $p 1e-6 1e-9 2e-9
} -returnCodes error -match glob -result {step response runs off: the output current ends at 1.5 of the step*}

test corecheck-step-current-limits {the current's final ratio just inside and just past 0.9 and 1.1} -body {
    lassign [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6] t i p
    lmap f {0.899 0.901 1.099 1.101} {
        catch {corecheck::step_response $t [lmap v $i {expr {$f * $v}}] $p 1e-6 1e-9 2e-9}
    }
} -result {1 0 0 1}

test corecheck-step-pg-off {a PG that runs off by volts fails} -body {
    # 2 nA into 1.5 Gohm: 3 V
    corecheck_t::analyse [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 1.5e9 0.3e-6]
} -returnCodes error -match glob -result {step response runs off: PG moves 3 V*}

test corecheck-step-pg-limits {PG's change just under and just over 1 Mohm of the step} -body {
    lmap r {0.999e6 1.001e6} {
        catch {corecheck_t::analyse [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 $r 0.3e-6]}
    }
} -result {0 1}

test corecheck-step-runaway {a current that grows without end fails} -body {
    set times {}
    set current {}
    set pg {}
    for {set k 0} {$k <= 5500} {incr k} {
        set t [expr {$k * 2e-9}]
        lappend times $t
        lappend current [expr {$t <= 1e-6 ? 0.0 : -2e-9 * exp(($t - 1e-6) / 1e-6)}]
        lappend pg [expr {$t <= 1e-6 ? 2.245 : 2.245 + 1e-4 * exp(($t - 1e-6) / 1e-6)}]
    }
    corecheck::step_response $times $current $pg 1e-6 1e-9 2e-9
} -returnCodes error -match glob -result {step response runs off*}

test corecheck-step-drift {a PG still moving at the end has not settled} -body {
    # PG's time constant of 5 us against 10 us after the step
    corecheck_t::analyse [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 5e-6]
} -returnCodes error -match glob -result {step response has not settled*}

test corecheck-step-first-peak {the first lobe is read when a later one is larger} -body {
    # y: 0, up past 1 to 1.05, back under 1, up to 1.08, settled at 1
    set ys {0 0 0.5 1.02 1.05 1.03 0.98 1.04 1.08 1.01 1 1 1 1 1 1 1 1 1 1 1 1 1}
    set times {}
    set current {}
    set pg {}
    set k 0
    foreach y $ys {
        lappend times [expr {$k * 1e-6}]
        lappend current [expr {-2e-9 * $y}]
        lappend pg [expr {2.245 + 1e-4 * min($y, 1)}]
        incr k
    }
    set s [corecheck::step_response $times $current $pg 1.5e-6 0 2e-9]
    list [format %.3f [dict get $s mp]] [format %.2f [expr {1e6 * [dict get $s tpeak]}]]
} -result {0.050 2.50}

test corecheck-step-first-peak-larger {the first lobe larger than the later one: still the first} -body {
    set ys {0 0 0.5 1.02 1.08 1.03 0.98 1.04 1.05 1.01 1 1 1 1 1 1 1 1 1 1 1 1 1}
    set times {}
    set current {}
    set pg {}
    set k 0
    foreach y $ys {
        lappend times [expr {$k * 1e-6}]
        lappend current [expr {-2e-9 * $y}]
        lappend pg [expr {2.245 + 1e-4 * min($y, 1)}]
        incr k
    }
    set s [corecheck::step_response $times $current $pg 1.5e-6 0 2e-9]
    list [format %.3f [dict get $s mp]] [format %.2f [expr {1e6 * [dict get $s tpeak]}]]
} -result {0.080 2.50}

test corecheck-step-no-before {a waveform that starts after the step fails} -body {
    lassign [corecheck_t::response 0.75 [expr {2 * acos(-1) * 600e3}] 2e-9 6e4 0.3e-6] t i p
    corecheck::step_response $t $i $p -1e-6 1e-9 2e-9
} -returnCodes error -result {step response: no sample before the step at -1e-6 s}

test corecheck-step-zero {a step of nothing fails} -body {
    corecheck::step_response {0 1 2} {0 0 0} {1 1 1} 0.5 0 0
} -returnCodes error -result {step response: a step of 0}

test corecheck-step-short {vectors of unequal length fail} -body {
    corecheck::step_response {0 1 2} {0 0} {1 1 1} 0.5 0 1e-9
} -returnCodes error -result {step response: 3 times, 2 currents, 3 PG levels}

test corecheck-state-same {a deck that starts within 0.5 mV of the bench's VBGC goes on, either side} -body {
    list [corecheck::same_state 1.0417 1.0413] [corecheck::same_state 1.0409 1.0413]
} -result {{} {}}

test corecheck-state-other {a deck that starts just past 0.5 mV off, or latched, fails} -body {
    lmap level {1.0419 1.0407 2.2499} { catch {corecheck::same_state $level 1.0413} }
} -result {1 1 1}

test corecheck-state-line {the line gives both levels} -body {
    corecheck::same_state 2.2499 1.0412883795
} -returnCodes error -result {step response starts from another state: VBGC 2.2499 V, the bench's 1.0413 V}

# ---- Waveform file ---------------------------------------------------------

test corecheck-waveform-good {three vectors of wrdata} -body {
    set p [corecheck_t::path step.dat]
    hxt::spit $p " 0.0e+00  1.0e-15  0.0e+00  2.245e+00  0.0e+00  1.04e+00\n 1.0e-09 -2.0e-12  1.0e-09  2.246e+00  1.0e-09  1.04e+00\n"
    lmap column [corecheck::waveform $p 3] { lmap v $column { format %.4g $v } }
} -result {{0 1e-09} {1e-15 -2e-12} {2.245 2.246} {1.04 1.04}}

test corecheck-waveform-missing {a waveform that ngspice did not write fails} -body {
    corecheck::waveform [file join $corecheck_t::tmp none.dat] 3
} -returnCodes error -match glob -result {no waveform *none.dat}

test corecheck-waveform-empty {an empty waveform fails} -body {
    set p [corecheck_t::path step.dat]
    hxt::spit $p ""
    corecheck::waveform $p 3 200
} -returnCodes error -match glob -result {*: 0 samples, fewer than 200}

test corecheck-waveform-short {a line with a field missing fails} -body {
    set p [corecheck_t::path step.dat]
    hxt::spit $p "0 1 0 2 0 3\n1e-9 1 1e-9 2 1e-9\n"
    corecheck::waveform $p 3
} -returnCodes error -match glob -result {*line 2: * has 5 fields, not 6}

test corecheck-waveform-garbled {a value that is no number fails} -body {
    set p [corecheck_t::path step.dat]
    hxt::spit $p "0 1 0 2 0 3\n1e-9 nan 1e-9 2 1e-9 3\n"
    corecheck::waveform $p 3
} -returnCodes error -match glob -result {*line 2: 'nan' is no number}

test corecheck-waveform-times {columns of different times fail} -body {
    set p [corecheck_t::path step.dat]
    hxt::spit $p "0 1 0 2 0 3\n1e-9 1 2e-9 2 1e-9 3\n"
    corecheck::waveform $p 3
} -returnCodes error -match glob -result {*line 2: times 1e-9 and 2e-9}

test corecheck-waveform-back {time going back fails} -body {
    set p [corecheck_t::path step.dat]
    hxt::spit $p "2e-9 1 2e-9 2 2e-9 3\n1e-9 1 1e-9 2 1e-9 3\n"
    corecheck::waveform $p 3
} -returnCodes error -match glob -result {*line 2: time 1e-9 before 2e-9}

# ---- Limits ----------------------------------------------------------------

test corecheck-vbgc-inside {just under 0.5 mV apart holds, either way} -body {
    list [corecheck_t::verdict [corecheck::within v 1041.787 1041.288 0.5 mV 3]] \
         [corecheck_t::verdict [corecheck::within v 1040.789 1041.288 0.5 mV 3]]
} -result {held held}

test corecheck-vbgc-past {just past 0.5 mV misses, either way} -body {
    list [corecheck_t::verdict [corecheck::within v 1041.789 1041.288 0.5 mV 3]] \
         [corecheck_t::verdict [corecheck::within v 1040.787 1041.288 0.5 mV 3]]
} -result {MISSED MISSED}

test corecheck-vbgc-ptat-double {a PTAT term of twice the size misses} -body {
    set route [expr {1e3 * [corecheck::vbgc_hand 0.726525 [expr {0.726525 - 2 * 0.055295}] 74 13]}]
    corecheck_t::verdict [corecheck::within v 1041.288 $route 0.5 mV 3]
} -result MISSED

test corecheck-vbgc-ptat-sign {a PTAT term of the other sign misses} -body {
    set route [expr {1e3 * [corecheck::vbgc_hand 0.726525 [expr {0.726525 + 0.055295}] 74 13]}]
    corecheck_t::verdict [corecheck::within v 1041.288 $route 0.5 mV 3]
} -result MISSED

test corecheck-branch-limits {a branch ratio just inside and just past 0.98 and 1.02} -body {
    lmap r {0.9799 0.9801 1.0199 1.0201} { corecheck_t::verdict [corecheck::within_ratio i $r 1.0 0.98 1.02 uA] }
} -result {MISSED held held MISSED}

test corecheck-branch-double {the route at half or twice the bench misses} -body {
    list [corecheck_t::verdict [corecheck::within_ratio i 9.9889 [expr {9.9887 / 2}] 0.98 1.02 uA]] \
         [corecheck_t::verdict [corecheck::within_ratio i 9.9889 [expr {9.9887 * 2}] 0.98 1.02 uA]]
} -result {MISSED MISSED}

test corecheck-branch-sign {a bench current of the other sign misses, a route of the other sign is an error} -body {
    list [corecheck_t::verdict [corecheck::within_ratio i -9.9889 9.9887 0.98 1.02 uA]] \
         [catch {corecheck::within_ratio i 9.9889 -9.9887 0.98 1.02 uA} msg] $msg
} -result {MISSED 1 {i: second route -9.9887 uA is not positive}}

test corecheck-pm-limits {just under 5 deg apart holds, just past misses, either way} -body {
    lmap b {74.69 64.71 74.71 64.69} { corecheck_t::verdict [corecheck::within pm $b 69.70 5.0 deg 2] }
} -result {held held MISSED MISSED}

test corecheck-pm-half {a margin of half misses} -body {
    corecheck_t::verdict [corecheck::within pm [expr {69.71 / 2}] 67.83 5.0 deg 2]
} -result MISSED

test corecheck-pm-sign {a margin of the other sign misses} -body {
    corecheck_t::verdict [corecheck::within pm -69.71 67.83 5.0 deg 2]
} -result MISSED

test corecheck-ugf-limits {a crossover ratio just inside and just past 0.8 and 1.25} -body {
    lmap b {0.799 0.801 1.249 1.251} { corecheck_t::verdict [corecheck::within_ratio ugf $b 1.0 0.8 1.25 kHz] }
} -result {MISSED held held MISSED}

test corecheck-ugf-double {a crossover at half or twice the route misses} -body {
    list [corecheck_t::verdict [corecheck::within_ratio ugf [expr {419.46 / 2}] 397.62 0.8 1.25 kHz]] \
         [corecheck_t::verdict [corecheck::within_ratio ugf [expr {419.46 * 2}] 397.62 0.8 1.25 kHz]]
} -result {MISSED MISSED}

test corecheck-ugf-no-route {a route of zero is an error, not a pass} -body {
    corecheck::within_ratio ugf 419.46 0 0.8 1.25 kHz
} -returnCodes error -result {ugf: second route 0 kHz is not positive}

test corecheck-psrr-limits {just under 1.5 dB apart holds, just past misses, either way} -body {
    lmap b {87.51 84.53 87.53 84.51} { corecheck_t::verdict [corecheck::within psrr $b 86.02 1.5 dB 2] }
} -result {held held MISSED MISSED}

test corecheck-psrr-double {a ripple of twice the route's (6 dB) misses} -body {
    corecheck_t::verdict [corecheck::within psrr [expr {86.07 - 20 * log10(2)}] 86.02 1.5 dB 2]
} -result MISSED

test corecheck-psrr-sign {a rejection of the other sign misses} -body {
    corecheck_t::verdict [corecheck::within psrr -86.07 86.02 1.5 dB 2]
} -result MISSED

test corecheck-resolve-limits {two reltols just under 0.1 dB apart hold, just past misses} -body {
    lmap b {86.119 85.921 86.121 85.919} { corecheck_t::verdict [corecheck::within r $b 86.02 0.1 dB 3] }
} -result {held held MISSED MISSED}

test corecheck-within-line {the line gives both figures, the difference and the limit} -body {
    lindex [corecheck::within "VBGC at 3.0 V" 1041.288 1041.283 0.5 mV 3] 1
} -result {VBGC at 3.0 V: bench 1041.288 mV, second route 1041.283 mV, difference +0.005 mV (limit 0.5)}

test corecheck-within-labels {the resolution line names its two reltols} -body {
    lindex [corecheck::within "1 kHz rejection resolved" 86.025 86.016 0.1 dB 3 {"reltol 1e-8" "reltol 1e-7"}] 1
} -result {1 kHz rejection resolved: reltol 1e-8 86.025 dB, reltol 1e-7 86.016 dB, difference +0.009 dB (limit 0.1)}

cleanupTests

# ---- Zero-state fault ----------------------------------------------------------

# A report with the branch-current item of the fault's copy
proc corecheck_t::report {status text} {
    return "{\"verdict\": \"FAIL\", \"checks\": {\"spec\": {\"status\": \"fail\", \"items\": \[
        {\"name\": \"core_ibranch\", \"status\": \"fail\", \"text\": \"bg_core has no layout yet\"},
        {\"name\": \"core_ibranch/schematic\", \"status\": \"$status\", \"text\": \"$text\"}\]}}}"
}

test corecheck-zero-every-run {every run of the copy outside the row holds} -body {
    corecheck_t::verdict [corecheck::zero_state [corecheck_t::report fail \
        {-0.0009824336 uA (at least 5) at tt vdd=3.6; 18 values from -0.00098243 to 0.00039072, 18 outside}] r.json 18]
} -result held

test corecheck-zero-one-inside {one run of 18 inside the row (the core started there) is missed} -body {
    corecheck_t::verdict [corecheck::zero_state [corecheck_t::report fail \
        {-0.0009824336 uA (at least 5) at tt vdd=3.6; 18 values from -0.00098243 to 9.99, 17 outside}] r.json 18]
} -result MISSED

test corecheck-zero-fewer-runs {a copy that gave fewer values than runs is missed} -body {
    corecheck_t::verdict [corecheck::zero_state [corecheck_t::report fail \
        {-0.0009824336 uA (at least 5) at tt vdd=3.6; 17 values from -0.00098243 to 0.00039072, 17 outside}] r.json 18]
} -result MISSED

test corecheck-zero-passed {an item that passed in the copy is missed} -body {
    corecheck_t::verdict [corecheck::zero_state [corecheck_t::report pass \
        {7.06 uA (at least 5) at tt vdd=3.0; 18 values from 7.06 to 14.7, 0 outside}] r.json 18]
} -result MISSED

test corecheck-zero-error-text {an item that failed on an error, with no values, is missed} -body {
    corecheck_t::verdict [corecheck::zero_state [corecheck_t::report fail \
        {error core_ibranch/schematic: 1 of 18 runs gave no value}] r.json 18]
} -result MISSED

test corecheck-zero-garbled-pass {a passing item whose text has no count fails} -body {
    corecheck::zero_state [corecheck_t::report pass {met}] r.json 18
} -returnCodes error -match glob -result {*reads 'met', no count of values}

test corecheck-zero-no-item {a report without the item fails} -body {
    corecheck::zero_state {{"checks": {"spec": {"items": []}}}} r.json 18
} -returnCodes error -match glob -result {*0 items core_ibranch/schematic, not one}

test corecheck-zero-no-spec {a report without spec items fails} -body {
    corecheck::zero_state {{"checks": {}}} r.json 18
} -returnCodes error -match glob -result {*no spec items}

test corecheck-zero-not-json {a report that is no JSON fails} -body {
    corecheck::zero_state {verdict: FAIL} r.json 18
} -returnCodes error -match glob -result {r.json: no JSON*}
