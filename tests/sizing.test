# ============================================================================
# sizing.test
# Bandgap hand analysis, its sizes and the ratio sweep
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*
if {![namespace exists ::bg]} { source [file join $hxt::root sizing bandgap.tcl] }
if {![namespace exists ::sweep]} { source [file join $hxt::root sizing ratio_sweep.tcl] }
if {![namespace exists ::sigma]} { source [file join $hxt::root checks sigma.tcl] }

namespace eval sizing_t {
    variable tmp    [hxt::scratch sizing]
    variable script [file join $hxt::root sizing bandgap.tcl]
    variable sweeper [file join $hxt::root sizing ratio_sweep.tcl]
    variable fake   [file join $hxt::root tests cases sizing fake_ngspice.sh]
    variable kitroot $::env(PDK_ROOT)
    variable n 0

    # Figures the table must hold, each once
    variable figures {
        core.n core.r1 core.unit_w core.unit_l core.unit_squares core.unit_tc core.icore_27
        core.dvbe_27 core.nf core.ratio core.ratio_least_tc core.n1 core.n2 core.ratio_units
        core.vbg_27 core.vbg_tc core.vbg_tc_units core.ratio_fixed_current
        vbe.typ.tm40 vbe.typ.t27 vbe.typ.t125 vbe.typ.slope
        vbe.bcs.tm40 vbe.bcs.t27 vbe.bcs.t125 vbe.bcs.slope
        vbe.wcs.tm40 vbe.wcs.t27 vbe.wcs.t125 vbe.wcs.slope
        mm.area_sigma mm.vbe1_sigma mm.vbe1_sigma_hand mm.vbe2_sigma mm.vbe2_sigma_hand
        mm.dvbe_sigma mm.dvbe_sigma_after mm.vbg_sigma mm.vbg_sigma_after mm.iptat_sigma mm.iptat_sigma_after
        amp.sigma_worst buf.sigma_worst amp.area_in amp.area_sink amp.area_load
        mos_mc.in.sigma_vgs mos_mc.in.sigma_vgs_hand mos_mc.sink.sigma_vgs mos_mc.sink.sigma_vgs_hand
        vbg.offset_sigma vbg.offset_tc_3sigma
        vbg_trim.lsb vbg_trim.bits vbg_trim.n2_low vbg_trim.n2_top vbg_trim.tc_worst vbg_trim.spread_3sigma
        ptat.nref ptat.nbase ptat.bits ptat.lsb ptat.reach_lo ptat.reach_hi
        ztat.a ztat.n3 ztat.tc ztat_trim.bits ztat_trim.lsb ztat_trim.error_max
        ztat.ptat_units_vbe1 ztat.n3_vbe1 ztat.vbe3_27 ztat.vbe3_slope ztat.i_27 ztat.tail_units ztat.tail_i
        branch.tt.total branch.ffhot.total
        su.ratio_sum su.bias_tt su.vnb_tt su.bias_ffhot su.vnb_ffhot su.fit_i_1 su.fit_i_2 su.fit_kp su.fit_vt
        su.bias_hand su.bias_hand_error su.cas_copy su.rhigh_bar_tt su.rhigh_bar_ffhot su.vdd_rise su.vdd_fall
        filter.fp_bcs filter.att_1m psrr.sum_1k psrr.sum_1m buf.follower_gm_gds
        sense.min sense.max pmos.vsg_least headroom.nmos_tail headroom.pmos_tail headroom.pmos_drain
        pg.cap area.total paper.ratio paper.n_here
        area.ztat_q3 area.ztat_mos area.su_bias area.su_detector area.su_comparator area.su_divider area.su_deglitch
    }

    # Lines of the branch table, in the order printed
    variable branches {
        core ptat_out ztat_out ztat_ptat ztat_conv amp core_cas buffer vbg_load su_cas always_on divider bias
    }

    # Keys the ZTAT generator and the start-up cell read from the sizes,
    # with their values
    variable devices {
        ztat_follower {nmos 10 1 2 1} ztat_diode {nmos 2 2 1 1}
        su_bias {pmos 0.5 50 1 2} su_unit_n {nmos 1 10 1 1} su_unit_p {pmos 1 10 1 1} su_thr {nmos 1 20 1 1}
        su_pulldown {nmos 1 40 1 1} su_det_cas {pmos 0.4 1 1 1} su_cas_ref {pmos 0.4 10 1 1}
        su_cas_diode {nmos 2 1 1 1} su_switch {nmos 1 1 1 1} su_inj_limit {nmos 4 1 1 1}
        su_boost_limit {nmos 16 1 1 1} su_pair {pmos 10 2 2 1} su_load {nmos 2 4 1 1} su_stage2 {nmos 1 2 1 1}
        su_hys {pmos 1 1 1 1} su_logic_n {nmos 1 1 1 1} su_logic_p {pmos 1 1 1 1} su_out_n {nmos 2 0.5 1 1}
        su_out_p {pmos 4 0.5 1 1}
    }
    variable values {
        ztat_diode_units 20 ztat_tail_units 1 su_nb_units 2 su_pb_units 2 su_tail_units 4
        su_div_w 0.5 su_div_l 50 su_div_n 24 su_div_bottom 10 su_cdg_side 16 startup_units 4
    }

    # The analysis's own budget checks, by name
    variable checks {
        ratio_units amp_sigma amp_bias_branches amp_tail_ratio amp_sink_ratio buf_sigma vbg_tc_trimmed vbg_spread ptat_lsb ptat_reach_lo
        ptat_reach_hi ztat_error ztat_tc idd_ffhot su_bias_hand su_cas_density psrr_1k psrr_1m follower filter_fp
        pmos_tail pmos_drain area
    }
}

# ---- Helpers ---------------------------------------------------------------

# Figures a and b within a fraction tol of b
proc sizing_t::near {a b tol} {
    return [expr {abs($a / $b - 1) <= $tol}]
}

# bg::ztat on a made-up core with Q3's VBE a log of its current, and shift
# volts added to it on the even passes: {0 units n3 first-units} or
# {1 message}. The kit's npn_vbe is put back whatever happens.
proc sizing_t::fake_ztat {shift} {
    variable fake_shift $shift
    variable fake_p
    variable fake_v
    set temps [bg::temps]
    set fake_p [lmap t $temps {expr {10e-6 * ($t + 273.15) / 300.15}}]
    set fake_v [lmap t $temps {expr {0.7265 - 1.11e-3 * ($t - 27) + 1e-6 * ($t - 27) ** 2}}]
    set table [dict create temps $temps icore $fake_p vbe1 $fake_v]
    set core [dict create tables [dict create]]
    foreach combo [dict keys $bg::combos] { dict set core tables $combo $table }
    set bars [dict create]
    foreach res {typ bcs wcs} { dict set bars $res [lrepeat [llength $temps] 2680.0] }
    rename ::bg::npn_vbe ::sizing_t::kit_npn_vbe
    proc ::bg::npn_vbe {hbt currents tag} {
        set shift [expr {[regexp {^ztat_[0-9]*[02468]$} $tag] ? $sizing_t::fake_shift : 0.0}]
        set out [lmap t [bg::temps] i $currents i1 $sizing_t::fake_p v $sizing_t::fake_v {
            expr {$v + [bg::vt $t] * log($i / $i1) + $shift}
        }]
        return [list $out $out]
    }
    try {
        set status [catch {bg::ztat $core $bars 100} result]
    } finally {
        rename ::bg::npn_vbe {}
        rename ::sizing_t::kit_npn_vbe ::bg::npn_vbe
    }
    if {$status} { return [list 1 $result] }
    return [list 0 [dict get $result units] [dict get $result n3] [dict get $result first units]]
}

proc sizing_t::path {name} {
    variable tmp
    variable n
    return [file join $tmp [incr n]_$name]
}

# Output without the line that exec adds on a non-zero exit
proc sizing_t::bare {out} {
    return [regsub {\n?child process exited abnormally$} $out ""]
}

# The script with the environment changes given, into a fresh folder:
# {status output table-exists sizes-exists folder}
proc sizing_t::run {envs} {
    variable script
    set dir [path run]
    file mkdir $dir
    lassign [hxt::run $envs tclsh $script -run [file join $dir sim] \
        -table [file join $dir table.txt] -sizes [file join $dir sizes.tcl]] status out
    set out [bare $out]
    return [list $status $out [file exists [file join $dir table.txt]] [file exists [file join $dir sizes.tcl]] $dir]
}

# {status, the last line, whether any figure line was printed, whether
# either file was written} of a run that must fail
proc sizing_t::fails {envs} {
    lassign [run $envs] status out table sizes
    set last [lindex [split [string trim $out] \n] end]
    return [list $status $last [regexp -line {^\S+\s+= } $out] [expr {$table || $sizes}]]
}

# A kit root with the kit's ngspice folder linked file by file, without
# the files named
proc sizing_t::kit_without {names} {
    variable kitroot
    set root [path pdk]
    set src [file join $kitroot ihp-sg13g2 libs.tech ngspice]
    set dst [file join $root ihp-sg13g2 libs.tech ngspice]
    file mkdir [file join $dst models]
    file link -symbolic [file join $dst .spiceinit] [file join $src .spiceinit]
    foreach f [glob -directory [file join $src models] -tails *] {
        if {$f in $names} { continue }
        file link -symbolic [file join $dst models $f] [file join $src models $f]
    }
    return $root
}

# Table of a good run, made once
proc sizing_t::good {} {
    variable good
    if {![info exists good]} {
        set good [run {}]
        if {[lindex $good 0] != 0} { error "the sizing run failed: [lindex $good 1]" }
    }
    return $good
}

proc sizing_t::table {} {
    return [sweep::table [file join [lindex [good] 4] table.txt]]
}

# Status and lines of the comparison with the bench's figures changed
proc sizing_t::compare {changes} {
    set bench [dict create ratio_least_tc 5.70907 iptat_27 9.98866e-06 vbg_27 1.04128 tc_least 7.65414]
    set hand [dict create core.ratio 5.70924 core.r1 5537.3 core.nf 1.018 core.n 8 \
        vbe.typ.t27 0.726517 core.ratio_units 5.69231 core.vbg_tc 7.65483]
    foreach {k v} $changes { dict set bench $k $v }
    lassign [sweep::compare $hand $bench] lines status
    return [list $status [llength [lsearch -all $lines *DISAGREES*]]]
}

# ---- The analysis ----------------------------------------------------------

test sizing-table {the table holds every figure once, each a number} -body {
    lassign [sizing_t::good] status out
    set missing {}
    foreach f $sizing_t::figures {
        set lines [regexp -all -inline -line "^[string map {. \\.} $f]\\s+= \\S+" $out]
        if {[llength $lines] != 1} { lappend missing "$f ([llength $lines])" }
    }
    set missing
} -result {}

test sizing-table-file {the table file holds the printed lines} -body {
    lassign [sizing_t::good] status out - - dir
    set file [hxt::slurp [file join $dir table.txt]]
    expr {[string first [string trim $file] $out] >= 0}
} -result 1

test sizing-sizes-current {blocks/bandgap/sizes.tcl is what the analysis writes} -body {
    set dir [lindex [sizing_t::good] 4]
    string equal [hxt::slurp [file join $dir sizes.tcl]] [hxt::slurp [file join $hxt::root blocks bandgap sizes.tcl]]
} -result 1

test sizing-sizes-first-line {the sizes file says in its first line that it is generated} -body {
    set dir [lindex [sizing_t::good] 4]
    lindex [split [hxt::slurp [file join $dir sizes.tcl]] \n] 0
} -result {# generated by sizing/bandgap.tcl from the kit's models; do not edit}

foreach name $sizing_t::checks {
    test sizing-check-$name "the analysis's budget check $name passes" -body {
        dict get [sizing_t::table] check.$name
    } -result 1
}

test sizing-sizes-keys {the sizes hold the ZTAT generator's and the start-up cell's keys with their values} -body {
    set sizes [spice::sizes [file join [lindex [sizing_t::good] 4] sizes.tcl]]
    set wrong {}
    dict for {key device} $sizing_t::devices {
        foreach part {kind w l ng series} value $device {
            if {![dict exists $sizes ${key}_$part] || [dict get $sizes ${key}_$part] != $value} { lappend wrong ${key}_$part }
        }
    }
    dict for {key value} $sizing_t::values {
        if {![dict exists $sizes $key] || [dict get $sizes $key] != $value} { lappend wrong $key }
    }
    set wrong
} -result {}

test sizing-sizes-section {the start-up keys stand in their own section and startup_units stays with the amplifier} -body {
    set text [hxt::slurp [file join [lindex [sizing_t::good] 4] sizes.tcl]]
    set su [string first "# ---- Start-up, BGOK and always-on bias " $text]
    set amp [string first "# ---- Core amplifier " $text]
    set units [string first "set bg(startup_units)" $text]
    list [expr {$su > 0}] [expr {[string first "set bg(su_bias_kind)" $text] > $su}] [expr {$units > $amp && $units < $su}]
} -result {1 1 1}

test sizing-branch-lines {each column holds the branch lines in order and a total that is their sum} -body {
    lassign [sizing_t::good] status out
    set t [sizing_t::table]
    set wrong {}
    foreach tag {tt ffhot} {
        set names [lmap {all name} [regexp -all -inline -line "^branch\\.$tag\\.(\\S+)\\s+= " $out] {set name}]
        if {$names ne [list {*}$sizing_t::branches total]} { lappend wrong "$tag: $names" }
        set sum 0.0
        foreach name $sizing_t::branches { set sum [expr {$sum + [dict get $t branch.$tag.$name]}] }
        if {![sizing_t::near $sum [dict get $t branch.$tag.total] 1e-5]} { lappend wrong "$tag total" }
    }
    set wrong
} -result {}

test sizing-branch-ztat-split {the ZTAT generator's PTAT part is a times the core current and the two lines sum to its current} -body {
    set t [sizing_t::table]
    list [sizing_t::near [dict get $t branch.tt.ztat_ptat] [expr {[dict get $t ztat.a] * [dict get $t core.icore_27]}] 1e-5] \
        [sizing_t::near [expr {[dict get $t branch.tt.ztat_ptat] + [dict get $t branch.tt.ztat_conv]}] [dict get $t ztat.i_27] 1e-5]
} -result {1 1}

# By hand: 1 (diode) + 2/2 (PMOS branch) + 4/2 (tail) + 1/2 (second-stage
# load) + (1/20)/(1/10)/2 (threshold sink) + (1/40)/(1/10)/2 (pull-down)
test sizing-branch-always-on {the always-on line is the stack's current times 4.875} -body {
    set t [sizing_t::table]
    list [dict get $t su.ratio_sum] \
        [sizing_t::near [dict get $t branch.tt.always_on] [expr {4.875 * [dict get $t su.bias_tt]}] 1e-5] \
        [sizing_t::near [dict get $t branch.ffhot.always_on] [expr {4.875 * [dict get $t su.bias_ffhot]}] 1e-5]
} -result {4.875 1 1}

test sizing-branch-divider {the divider line is VDD over 24 rhigh bars, 3.3 V at tt and 3.6 V at ffhot} -body {
    set t [sizing_t::table]
    list [sizing_t::near [dict get $t branch.tt.divider] [expr {1e6 * 3.3 / (24 * [dict get $t su.rhigh_bar_tt])}] 1e-5] \
        [sizing_t::near [dict get $t branch.ffhot.divider] [expr {1e6 * 3.6 / (24 * [dict get $t su.rhigh_bar_ffhot])}] 1e-5]
} -result {1 1}

test sizing-branch-su-cas {the start-up cascode-gate copy is a fifth of amp_iref and scales with ZTAT as the core's does} -body {
    set t [sizing_t::table]
    list [dict get $t branch.tt.su_cas] [sizing_t::near [dict get $t branch.ffhot.su_cas] [expr {[dict get $t branch.ffhot.core_cas] / 5}] 1e-5]
} -result {0.1 1}

test sizing-bgok-thresholds {BGOK rises at VBGC 24/10 and falls at VBGC 23/10} -body {
    set t [sizing_t::table]
    set vbgc [dict get $t core.vbg_27_units]
    list [format %.2f [dict get $t su.vdd_rise]] [sizing_t::near [dict get $t su.vdd_rise] [expr {$vbgc * 2.4}] 1e-5] \
        [sizing_t::near [dict get $t su.vdd_fall] [expr {$vbgc * 2.3}] 1e-5]
} -result {2.50 1 1}

test sizing-ztat-tail-units {the amplifier's tail copy is one unit of the ZTAT diode, near amp_iref} -body {
    set t [sizing_t::table]
    list [dict get $t ztat.tail_units] [sizing_t::near [dict get $t ztat.tail_i] 0.5 0.05]
} -result {1 1}

# Q3 carries a times Q1's current, so its VBE sits nf VT ln(1/a) lower at
# 27 degC; series resistance and high injection leave well under 1 mV.
test sizing-ztat-vbe3-hand {VBE3 at 27 degC against VBE1 less nf VT ln(1/a)} -body {
    set t [sizing_t::table]
    set hand [expr {[dict get $t vbe.typ.t27] - [dict get $t core.nf] * [bg::vt 27] * log(1.0 / [dict get $t ztat.a])}]
    expr {abs([dict get $t ztat.vbe3_27] - $hand) <= 1e-3}
} -result 1

test sizing-amp-idd-row {the amplifier's supply-current row in signoff/bandgap.toml is the table's amplifier line at ff_bcs_3v6_hot to four digits} -body {
    set toml [hxt::slurp [file join $hxt::root signoff bandgap.toml]]
    if {![regexp {\[\[spec\]\]\s*name\s*=\s*"amp_idd"[^\[]*?\nmax\s*=\s*(\S+)} $toml -> max]} { error "no max in row amp_idd" }
    set line [format %.4g [dict get [sizing_t::table] branch.ffhot.amp]]
    expr {$max == $line ? 1 : "row $max, table $line"}
} -result 1

test sizing-npn-sigma {VBE sigma of the mismatch samples against VT times the kit's area sigma} -body {
    set t [sizing_t::table]
    lassign [sigma::range 100] lo hi
    set out {}
    foreach q {vbe1 vbe2} {
        set r [expr {[dict get $t mm.${q}_sigma] / [dict get $t mm.${q}_sigma_hand]}]
        lappend out [expr {$r >= $lo && $r <= $hi}]
    }
    set out
} -result {1 1}

# The kit's long NMOS sits above A_VT / sqrt(W L) by a few %, and 100
# samples spread about 14 % at 95 %, so the band is 25 %: it still catches
# a factor of 2 or a sigma taken from the wrong area.
test sizing-mos-sigma {VGS sigma of the MOS mismatch samples against the kit's coefficients over W L} -body {
    set t [sizing_t::table]
    set out {}
    foreach d {in sink} {
        set r [expr {[dict get $t mos_mc.$d.sigma_vgs] / [dict get $t mos_mc.$d.sigma_vgs_hand]}]
        lappend out [expr {abs($r - 1) <= 0.15}]
    }
    set out
} -result {1 1}

# By hand from the kit: cap_cmim at cap_bcs has 0.9 x 1.5 fF/um2 of area
# (cornerCAP.lib) and 40 aF/um of edge (CJSW, capacitors_mod.lib).
test sizing-filter-c-hand {the filter's MIM at bcs against its area and edge capacitance} -body {
    set t [sizing_t::table]
    set side [dict get $t filter.c_side]
    set hand [expr {1e12 * (0.9 * 1.5e-15 * $side * $side + 40e-18 * 4 * $side)}]
    expr {abs([dict get $t filter.c_bcs] / $hand - 1) <= 0.02}
} -result 1

# ---- The second route ------------------------------------------------------

test sizing-deck-current {sizing/ratio_sweep.spice is what blocks/bandgap/sizes.tcl gives} -body {
    set out [sizing_t::path deck.spice]
    lassign [hxt::run {} tclsh $sizing_t::sweeper deck [file join $hxt::root blocks bandgap sizes.tcl] $out] status text
    list $status [string equal [hxt::slurp $out] [hxt::slurp [file join $hxt::root sizing ratio_sweep.spice]]]
} -result {0 1}

test sizing-sweep-agrees {the sweep's ratio of least box TC, branch current, VBG and least TC agree with the hand analysis} -body {
    set dir [lindex [sizing_t::good] 4]
    lassign [hxt::run {} tclsh $sizing_t::sweeper run [sizing_t::path sweep] [file join $dir table.txt]] status out
    list $status [llength [regexp -all -inline -line {^compare\.\S+: .* agrees, } $out]]
} -result {0 4}

test sizing-compare-good {the comparison passes the sweep's own figures} -body {
    sizing_t::compare {}
} -result {0 0}

test sizing-compare-ratio-high {a ratio 1.5 % above the hand ratio fails} -body {
    sizing_t::compare [list ratio_least_tc [expr {5.70924 * 1.015}]]
} -result {1 1}

test sizing-compare-ratio-low {a ratio 1.5 % below the hand ratio fails} -body {
    sizing_t::compare [list ratio_least_tc [expr {5.70924 * 0.985}]]
} -result {1 1}

test sizing-compare-ratio-inside {a ratio 0.9 % off still agrees} -body {
    sizing_t::compare [list ratio_least_tc [expr {5.70924 * 1.009}]]
} -result {0 0}

test sizing-compare-iptat-double {a branch current twice the hand one fails} -body {
    sizing_t::compare [list iptat_27 [expr {2 * 9.98866e-06}]]
} -result {1 1}

test sizing-compare-iptat-sign {a branch current of the other sign fails} -body {
    sizing_t::compare [list iptat_27 -9.98866e-06]
} -result {1 1}

test sizing-compare-iptat-past {a branch current just past 2 % of the hand one fails} -body {
    sizing_t::compare [list iptat_27 [expr {9.88798e-06 * 1.0205}]]
} -result {1 1}

test sizing-compare-vbg-double {VBG with twice the PTAT term fails} -body {
    sizing_t::compare [list vbg_27 [expr {0.726517 + 2 * (1.04128 - 0.726517)}]]
} -result {1 1}

test sizing-compare-vbg-sign {VBG with the PTAT term subtracted fails} -body {
    sizing_t::compare [list vbg_27 [expr {0.726517 - (1.04128 - 0.726517)}]]
} -result {1 1}

test sizing-compare-vbg-past {VBG just past 1 % of the rebuilt one fails} -body {
    sizing_t::compare [list vbg_27 [expr {1.03819 * 1.0105}]]
} -result {1 1}

test sizing-compare-tc-double {a least box TC twice the hand one fails} -body {
    sizing_t::compare [list tc_least [expr {2 * 7.65483}]]
} -result {1 1}

test sizing-compare-tc-past {a least box TC just past 10 % of the hand one fails} -body {
    sizing_t::compare [list tc_least [expr {7.65483 * 0.895}]]
} -result {1 1}

test sizing-compare-missing {a sweep without its VBG figure is an error} -body {
    set bench [dict create ratio_least_tc 5.70907 iptat_27 9.98866e-06 tc_least 7.65414]
    set hand [dict create core.ratio 5.70924 core.r1 5537.3 core.nf 1.018 core.n 8 vbe.typ.t27 0.726517 core.ratio_units 5.69231 core.vbg_tc 7.65483]
    catch {sweep::compare $hand $bench} msg
    set msg
} -result {the sweep has no vbg_27}

# ---- Refusals --------------------------------------------------------------

test sizing-nokit {a kit name that is not under PDK_ROOT fails and prints no figure} -body {
    sizing_t::fails {KIT nokit}
} -result [list 1 "sizing: no kit 'nokit' under $::env(PDK_ROOT)" 0 0]

test sizing-missing-library {a kit without cornerHBT.lib fails, naming it} -body {
    set root [sizing_t::kit_without cornerHBT.lib]
    lassign [sizing_t::fails [list PDK_ROOT $root]] status last figures files
    list $status [string match "sizing: kit 'ihp-sg13g2' has no model library cornerHBT.lib (*" $last] $figures $files
} -result {1 1 0 0}

test sizing-ngspice-error {an ngspice run that reports an error fails} -body {
    lassign [sizing_t::fails [list HX_NGSPICE "bash $sizing_t::fake error"]] status last figures files
    list $status [string match "sizing: ngspice reported 'Error: unknown subckt: npn13G2' on *" $last] $figures $files
} -result {1 1 0 0}

test sizing-ngspice-exit {an ngspice run that exits non-zero fails} -body {
    lassign [sizing_t::fails [list HX_NGSPICE "bash $sizing_t::fake exit"]] status last figures files
    list $status [string match "sizing: ngspice failed on *" $last] $figures $files
} -result {1 1 0 0}

test sizing-ngspice-silent {an ngspice run that prints no value fails} -body {
    lassign [sizing_t::fails [list HX_NGSPICE "bash $sizing_t::fake silent"]] status last figures files
    list $status [string match "sizing: * (ngspice printed no value)" $last] $figures $files
} -result {1 1 0 0}

test sizing-ngspice-garbled {a garbled value fails} -body {
    lassign [sizing_t::fails [list HX_NGSPICE "bash $sizing_t::fake garbled"]] status last figures files
    list $status [string match "sizing: *vbe1 = '0.72x' in block t0 is no number" $last] $figures $files
} -result {1 1 0 0}

test sizing-unknown-option {an unknown option fails} -body {
    lassign [hxt::run {} tclsh $sizing_t::script -out x] status out
    list $status [string trim [sizing_t::bare $out]]
} -result {1 {sizing: unknown option -out (-run, -table, -sizes)}}

# ---- Pieces ----------------------------------------------------------------

test sizing-worst-ab {the worst corner is the greatest, listed first} -body {
    bg::worst {tt 8.9 ff_bcs 34.5 ss_wcs 33.5}
} -result ff_bcs

test sizing-worst-ba {the worst corner is the greatest, listed last} -body {
    bg::worst {ss_wcs 33.5 tt 8.9 ff_bcs 34.5}
} -result ff_bcs

test sizing-least-key-ab {the least TC wins, listed first} -body {
    bg::least_key {40 21.6 41 23.0 39 22.1}
} -result 40

test sizing-least-key-ba {the least TC wins, listed last} -body {
    bg::least_key {41 23.0 39 22.1 40 21.6}
} -result 40

test sizing-least-index-ab {the sweep's least TC, early in the list} -body {
    sweep::least_index {9.1 7.7 8.0 8.8}
} -result 1

test sizing-least-index-ba {the sweep's least TC, late in the list} -body {
    sweep::least_index {8.8 8.0 7.7 9.1}
} -result 2

test sizing-hand-check-high {a hand figure just past 30 % above the run's fails} -body {
    set saved $bg::lines
    set out [list [bg::hand_check t 1e-6 1.301e-6 0.30] [bg::hand_check t 1e-6 1.299e-6 0.30]]
    set bg::lines $saved
    set out
} -result {0 1}

test sizing-hand-check-low {a hand figure just past 30 % below the run's fails} -body {
    set saved $bg::lines
    set out [list [bg::hand_check t 1e-6 0.699e-6 0.30] [bg::hand_check t 1e-6 0.701e-6 0.30]]
    set bg::lines $saved
    set out
} -result {0 1}

# By hand: 10 uA/V2 times W/L 0.5/100 times 2.8^2 V2 is 0.392 uA, and with
# the diode 0.3 V above |VT| the triode term takes 0.09 V2 off.
test sizing-su-bias-hand-form {the stack's square law in saturation and with its triode term} -body {
    list [format %.4e [bg::su_bias_hand 20e-6 0.5 3.3 0.4]] [format %.4e [bg::su_bias_hand 20e-6 0.5 3.3 0.8]]
} -result {3.9200e-07 3.8750e-07}

test sizing-ztat-passes-settle {the ZTAT passes settle on a core whose Q3 follows its current} -body {
    lassign [sizing_t::fake_ztat 0.0] status units n3 first
    list $status [expr {$units > $first}]
} -result {0 1}

test sizing-ztat-passes-move {units that still move in the last ZTAT pass are an error} -body {
    lassign [sizing_t::fake_ztat -0.04] status msg
    list $status [string match "the ZTAT generator's units moved from * to * in the last of 4 passes" $msg]
} -result {1 1}

test sizing-least-greatest {least and greatest of numbers in both orders} -body {
    list [bg::least {3 1 2}] [bg::least {1 3 2}] [bg::greatest {3 1 2}] [bg::greatest {1 2 3}]
} -result {1 1 3 3}

test sizing-sweep-edge {a least box TC at the end of the sweep is an error} -body {
    catch {sweep::least {{5.69 8.9 1.04 1e-5} {5.60 7.0 0 0} {5.65 7.5 0 0} {5.70 8.0 0 0}}} msg
    set msg
} -result {the least box TC lies at the end of the sweep (R2/R1 5.6000), so the sweep does not hold it}

test sizing-box-tc-hand {box TC by hand: 10 mV over 1.01 V and 165 K is 60.0 ppm/degC} -body {
    format %.3f [bg::box_tc {-40 27 125} {1.0 1.01 1.0}]
} -result 60.006

test sizing-slope-hand {least-squares slope of a line and of its mirror image} -body {
    list [format %.6f [bg::slope {-40 27 125} {0.80 0.733 0.635}]] [format %.6f [bg::slope {125 27 -40} {0.635 0.733 0.80}]]
} -result {-0.001000 -0.001000}

test sizing-unit-counts {13 units of R1 hold 5.709 within 0.5 %} -body {
    bg::unit_counts 5.70924 13
} -result {13 74}

test sizing-unit-counts-twelve {12 units do not, so the search goes on to 13} -body {
    bg::unit_counts 5.70924 12
} -result {13 74}

# By hand: nref 101 is the least under 1 %, code 0 reaches 12.5 uA with
# nbase <= 80.8, code 63 reaches 7.5 uA with nbase >= 71.7, and the base
# is the middle, 76.
test sizing-output-mirror-hand {6 bits, 1 % LSB at 10 uA and +-25 %: nref 101, nbase 76} -body {
    set m [bg::output_mirror 6 10e-6 8e-6 12e-6 10e-6 0.01 0.25]
    list [dict get $m nref] [dict get $m nbase] [format %.4f [dict get $m lsb]]
} -result {101 76 0.0099}

test sizing-point-file-missing {a sweep point that ngspice did not write is an error} -body {
    catch {sweep::point_file [sizing_t::path none.txt]} msg
    string match "no point file * (ngspice printed no value)" $msg
} -result 1

test sizing-point-file-garbled {a garbled value in a sweep point is an error} -body {
    set p [sizing_t::path point.txt]
    hxt::spit $p " temp-sweep          v(t)                v(a)                v(b)                i(via)              i(vib)              v(e2)\n-4.0e+01 1.04 0.79 0.79 7.6e-06 7.6x-06 0.75\n"
    catch {sweep::point_file $p} msg
    string match "*line 2: '7.6x-06' is no number" $msg
} -result 1

test sizing-point-file-header {a sweep point with other columns is an error} -body {
    set p [sizing_t::path point.txt]
    hxt::spit $p " temp-sweep          v(t)                v(a)\n-4.0e+01 1.04 0.79\n"
    catch {sweep::point_file $p} msg
    string match "*header 'temp-sweep          v(t)                v(a)', not *" $msg
} -result 1

test sizing-table-garbled {a table line that is no figure is an error} -body {
    set p [sizing_t::path table.txt]
    hxt::spit $p "# head\ncore.ratio                         = 5.70924 \ncore.r1 5537.3 ohm\n"
    catch {sweep::table $p} msg
    string equal $msg "$p line 3: cannot read 'core.r1 5537.3 ohm'"
} -result 1

test sizing-sizes-garbled {a sizes file that does not run is an error} -body {
    set p [sizing_t::path sizes.tcl]
    hxt::spit $p "set bg(n1) 13\nset bg(n2\n"
    catch {spice::sizes $p} msg
    string match "$p: *" $msg
} -result 1

cleanupTests
