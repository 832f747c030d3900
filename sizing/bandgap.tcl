# ============================================================================
# bandgap.tcl
# Bandgap hand analysis and sizes from the kit
# ============================================================================

package require math::statistics
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval bg {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Physical constants (CODATA 2018)
    variable k_q   8.617333262e-5
    variable tzero 273.15

    # ---- Design choices ----------------------------------------------------
    # Widths and lengths in um, currents in A. A MOS device is
    # {kind w l ng series}: w the total width over ng fingers, and series
    # devices of length l stacked, which the runs take as one device of the
    # whole length.
    variable design [dict create]

    # core and temperature range
    dict set design n              8
    dict set design icore          10e-6
    dict set design t0             27
    dict set design tmin           -40
    dict set design tmax           125
    dict set design tstep          5
    dict set design vdd_min        3.0
    dict set design vdd_typ        3.3
    dict set design vdd_max        3.6
    dict set design rppd_w         1.0
    dict set design n1_min         4
    dict set design n1_max         40
    dict set design ratio_tol      0.005

    # trims and outputs
    dict set design vbg_lsb_max    5.0e-3
    dict set design vbg_bits_max   7
    dict set design ptat_bits      6
    dict set design ptat_range     0.25
    dict set design ptat_lsb_max   0.01
    dict set design ztat_lsb_max   0.015
    dict set design ztat_bits_max  7
    dict set design iptat          10e-6
    dict set design iztat          10e-6
    dict set design r3_w           0.5
    dict set design r3_l           5.0
    dict set design mirror_unit    {pmos 1.0 3 2 1}

    # ZTAT generator as drawn: Q3 on node ZN, the drain and gate of
    # ztat_diode_units units of ztat_diode, R3 from Q3's base ZB to ZN, and
    # the follower from VDD to ZB
    dict set design ztat_follower    {nmos 10 1 2 1}
    dict set design ztat_diode       {nmos 2 2 1 1}
    dict set design ztat_diode_units 20
    dict set design ztat_passes      4

    # core amplifier, folded cascode with a PMOS input. amp_iref is sunk at
    # the pin IBIAS through a diode of amp_ref; the tail is amp_tail
    # fingers of it. Four bias branches of amp_iref make up amp_ibias: the
    # reference itself, the sinks' reference stack (amp_sref, one sink
    # finger at the sinks' current density), the NMOS cascode gate (a
    # diode of amp_vcn) and the PMOS cascode gate (a diode of amp_vcp fed
    # by a copy of amp_sref).
    dict set design amp_itail      4e-6
    dict set design amp_ifold      1e-6
    dict set design amp_ibias      2e-6
    dict set design amp_iref       0.5e-6
    dict set design amp_in         {pmos 80 5 8 1}
    dict set design amp_sink       {nmos 10 17.5 4 4}
    dict set design amp_load       {pmos 8 20 2 1}
    dict set design amp_ref        {pmos 2 10 1 1}
    dict set design amp_tail       {pmos 16 10 8 1}
    dict set design amp_sref       {nmos 2.5 17.5 1 6}
    dict set design amp_casn       {nmos 4 4 1 1}
    dict set design amp_casp       {pmos 8 2 2 1}
    dict set design amp_vcn        {nmos 1 25 1 4}
    dict set design amp_vcp        {pmos 1 10 1 1}
    dict set design amp_sigma_max  0.42e-3

    # core mirror cascodes, one a leg, their gate from a copy of amp_ref
    # into stacked NMOS diodes (ground-referred, as the top node is), and
    # the loop's compensation MIM from PG to VDD
    dict set design core_cas       {pmos 10 1 2 1}
    dict set design core_cas_ref   {pmos 2 10 1 1}
    dict set design core_cas_diode {nmos 10 1 1 1}
    dict set design core_cas_stack 2
    dict set design core_cc_side   40

    # buffer, NMOS pair into an NMOS follower, and filter
    dict set design buf_itail      4e-6
    dict set design buf_in         {nmos 40 4 8 1}
    dict set design buf_load       {pmos 8 10 2 1}
    dict set design buf_ifollow    10e-6
    dict set design buf_follower   {nmos 20 2 4 1}
    dict set design buf_sigma_max  1.0e-3
    dict set design filter_fp_max  50e3
    dict set design filter_r_w     0.5
    dict set design filter_r_l     50.0
    dict set design vbg_load_i     2e-6

    # start-up, BGOK and always-on bias. su_bias has its gate at VSUB and
    # its well at VDD; the bias diode is su_nb_units of su_unit_n. The
    # cell's logic (injection inverter, ready gate, deglitch switch,
    # Schmitt trigger) has su_logic_count devices of each kind.
    dict set design su_bias        {pmos 0.5 50 1 2}
    dict set design su_unit_n      {nmos 1 10 1 1}
    dict set design su_nb_units    2
    dict set design su_pb_units    2
    dict set design su_unit_p      {pmos 1 10 1 1}
    dict set design su_thr         {nmos 1 20 1 1}
    dict set design su_tail_units  4
    dict set design su_pulldown    {nmos 1 40 1 1}
    dict set design su_det_cas     {pmos 0.4 1 1 1}
    dict set design su_cas_ref     {pmos 0.4 10 1 1}
    dict set design su_cas_diode   {nmos 2 1 1 1}
    dict set design su_switch      {nmos 1 1 1 1}
    dict set design su_inj_limit   {nmos 4 1 1 1}
    dict set design su_boost_limit {nmos 16 1 1 1}
    dict set design su_pair        {pmos 10 2 2 1}
    dict set design su_load        {nmos 2 4 1 1}
    dict set design su_stage2      {nmos 1 2 1 1}
    dict set design su_hys         {pmos 1 1 1 1}
    dict set design su_logic_n     {nmos 1 1 1 1}
    dict set design su_logic_p     {pmos 1 1 1 1}
    dict set design su_logic_count 8
    dict set design su_out_n       {nmos 2 0.5 1 1}
    dict set design su_out_p       {pmos 4 0.5 1 1}
    dict set design su_div_w       0.5
    dict set design su_div_l       50
    dict set design su_div_n       24
    dict set design su_div_bottom  10
    dict set design su_cdg_side    16
    dict set design su_fit_vsg     {2.8 3.3}
    dict set design su_hand_tol    0.30

    # start-up, bias and budgets
    dict set design startup_units  4
    dict set design bias_i         3e-6
    dict set design idd_design_max 170e-6
    dict set design psrr_each_1k   60.0
    dict set design psrr_row_1k    50.0
    dict set design psrr_core_1m   -6.0
    dict set design psrr_buf_1m    40.0
    dict set design psrr_row_1m    25.0
    dict set design tail_vdsat     0.3
    dict set design tc_row         50.0
    dict set design ztat_tc_row    60.0
    dict set design spread_row     8e-3
    dict set design mc_seed        4711
    dict set design mc_count       400

    # Area estimate. The npn array is npn_s as signoff measured it at
    # ab624a0; the rest are rough drawn pitches of a finger or a bar.
    dict set design area_row       40000
    dict set design area_npn       1782.6
    dict set design npn_cells      25
    dict set design mos_pitch_l    1.0
    dict set design mos_pitch_w    1.5
    dict set design mirror_extra   1.25
    dict set design ring_factor    1.5
    dict set design rppd_pitch     2.0
    dict set design rppd_head      3.0
    dict set design mim_factor     1.2
    dict set design paper_ratio    10.25

    # Combinations of HBT and resistor corners that the locked corners use,
    # by the name of the first locked corner that has each
    variable combos {
        tt                        {typ typ}
        ss_wcs_3v0_hot            {wcs wcs}
        ff_bcs_3v6_hot            {bcs bcs}
        sf_resbcs_hbtwcs_3v0_hot  {wcs bcs}
        fs_reswcs_hbtbcs_3v6_cold {bcs wcs}
        hbt_bcs                   {bcs typ}
        hbt_wcs                   {wcs typ}
    }

    variable lines {}
    variable run ""
}

# ---- Report ----------------------------------------------------------------

# One `name = value unit` line of the table; value formatted with fmt
proc bg::put {name value unit {fmt %.6g}} {
    variable lines
    if {![string is double -strict $value]} { error "figure $name is '$value', no number" }
    lappend lines [format "%-34s = %s %s" $name [format $fmt $value] $unit]
    return $value
}

proc bg::d {key} {
    variable design
    return [dict get $design $key]
}

# ---- Arithmetic ------------------------------------------------------------

proc bg::vt {t} {
    variable k_q
    variable tzero
    return [expr {$k_q * ($t + $tzero)}]
}

proc bg::temps {} {
    return [spice::temps [d tmin] [d tmax] [d tstep] [d t0]]
}

# Least-squares slope of ys against xs
proc bg::slope {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "slope of $n points against [llength $ys]" }
    set mx 0.0
    set my 0.0
    foreach x $xs y $ys { set mx [expr {$mx + $x}]; set my [expr {$my + $y}] }
    set mx [expr {$mx / $n}]
    set my [expr {$my / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    return [expr {$sxy / $sxx}]
}

# Least and greatest of a list of numbers
proc bg::least {values} {
    if {![llength $values]} { error "least of no values" }
    return [tcl::mathfunc::min {*}$values]
}
proc bg::greatest {values} {
    if {![llength $values]} { error "greatest of no values" }
    return [tcl::mathfunc::max {*}$values]
}

# Key of the greatest value in a dict key -> value; the first key wins a tie
proc bg::worst {values} {
    if {![dict size $values]} { error "worst of no values" }
    set best ""
    dict for {k v} $values {
        if {$best eq "" || $v > $top} { set best $k; set top $v }
    }
    return $best
}

# Key of the least value; the first key wins a tie
proc bg::least_key {values} {
    if {![dict size $values]} { error "least of no values" }
    set best ""
    dict for {k v} $values {
        if {$best eq "" || $v < $low} { set best $k; set low $v }
    }
    return $best
}

# Box TC in ppm/degC of ys over temps, against its value at t0
proc bg::box_tc {temps ys} {
    return [spice::box_tc $temps $ys [d t0]]
}

# VBG(T) = VBE1 + r dVBE from a table
proc bg::vbg {table r {e 0.0}} {
    set out {}
    foreach v1 [dict get $table vbe1] dv [dict get $table dvbe] { lappend out [expr {$v1 + $r * $dv + $e}] }
    return $out
}

proc bg::at_t0 {table key} {
    set i [lsearch -exact [dict get $table temps] [d t0]]
    return [lindex [dict get $table $key] $i]
}

# Ratio of least box TC by golden section between lo and hi, a fixed count
proc bg::least_tc_ratio {table lo hi} {
    set temps [dict get $table temps]
    set g [expr {(sqrt(5.0) - 1) / 2}]
    set a $lo
    set b $hi
    for {set i 0} {$i < 60} {incr i} {
        set c [expr {$b - $g * ($b - $a)}]
        set e [expr {$a + $g * ($b - $a)}]
        if {[box_tc $temps [vbg $table $c]] < [box_tc $temps [vbg $table $e]]} { set b $e } else { set a $c }
    }
    return [expr {($a + $b) / 2}]
}

# ---- Resistor --------------------------------------------------------------

# R(T) of one bar w x l (um) of an rppd or rhigh model at a resistor
# corner, ohm
proc bg::bar_r {model res w l} {
    variable run
    set temps [temps]
    set deck [spice::head "$model bar $w x $l at res_$res" [list [list cornerRES.lib res_$res]]]
    append deck "VR r 0 1\nXR r 0 0 $model w=${w}e-6 l=${l}e-6\n"
    append deck [spice::control]
    set i 0
    foreach t $temps {
        append deck "option temp=$t\nop\necho @ t$i\nlet r = -1/i(vr)\nprint r\n"
        incr i
    }
    append deck ".endc\n.end\n"
    set name ${model}_${res}_[string map {. p} $l]
    set text [spice::run $run $name $deck]
    set b [spice::blocks $text $name]
    set out {}
    for {set j 0} {$j < $i} {incr j} { lappend out [lindex [spice::get $b t$j r $name] 0] }
    return $out
}

proc bg::rppd_r {res w l} {
    return [bar_r rppd $res $w $l]
}

# ---- npn13G2 ---------------------------------------------------------------

# VBE of Q1 (one Nx = 1) and Q2 (n of them in parallel), diode-connected,
# each branch carrying currents(T); returns {vbe1 vbe2} lists
proc bg::npn_vbe {hbt currents tag} {
    variable run
    set n [d n]
    set temps [temps]
    set deck [spice::head "npn13G2 1:$n at hbt_$hbt along the core current" [list [list cornerHBT.lib hbt_$hbt]]]
    append deck "I1 0 c1 [lindex $currents 0]\nXQ1 c1 c1 0 0 npn13G2 Nx=1\nI2 0 c2 [lindex $currents 0]\n"
    for {set u 1} {$u <= $n} {incr u} { append deck "XQ2_$u c2 c2 0 0 npn13G2 Nx=1\n" }
    append deck [spice::control]
    set i 0
    foreach t $temps c $currents {
        append deck "option temp=$t\nalter I1 dc = $c\nalter I2 dc = $c\nop\necho @ t$i\nlet vbe1 = v(c1)\nlet vbe2 = v(c2)\nprint vbe1 vbe2\n"
        incr i
    }
    append deck ".endc\n.end\n"
    set name npn_${hbt}_$tag
    set text [spice::run $run $name $deck]
    set b [spice::blocks $text $name]
    set v1 {}
    set v2 {}
    for {set j 0} {$j < $i} {incr j} {
        lassign [spice::get $b t$j {vbe1 vbe2} $name] a c
        lappend v1 $a
        lappend v2 $c
    }
    return [list $v1 $v2]
}

# The core at one corner combination: VBE1, dVBE and the current along
# I(T) R1(T) = dVBE(T), with R1(T) from the resistor table. The current is
# first VT ln n / R1 and then dVBE / R1 of the previous pass, until it
# moves less than 1e-5 (a fixed count of passes).
proc bg::core_table {hbt r1s tag} {
    set temps [temps]
    set currents {}
    foreach t $temps r $r1s { lappend currents [expr {[vt $t] * log([d n]) / $r}] }
    for {set pass 1} {$pass <= 6} {incr pass} {
        lassign [npn_vbe $hbt $currents ${tag}_$pass] v1 v2
        set next {}
        set moved 0.0
        foreach a $v1 c $v2 r $r1s i $currents {
            set inew [expr {($a - $c) / $r}]
            lappend next $inew
            set moved [expr {max($moved, abs($inew / $i - 1))}]
        }
        if {$moved < 1e-5} {
            set dv {}
            foreach a $v1 c $v2 { lappend dv [expr {$a - $c}] }
            return [dict create temps $temps vbe1 $v1 vbe2 $v2 dvbe $dv icore $currents r1 $r1s passes $pass moved $moved]
        }
        set currents $next
    }
    error "core current at hbt_$hbt did not settle in 6 passes (last move [format %.2g $moved])"
}

# ---- MOS devices -----------------------------------------------------------

# Model name and subcircuit instance of a device kind
proc bg::model {kind} {
    switch -- $kind {
        pmos { return sg13_hv_pmos }
        nmos { return sg13_hv_nmos }
        default { error "no MOS kind '$kind' (pmos, nmos)" }
    }
}

# Instance lines of a diode-connected device carrying current i: a PMOS
# from the supply node vp, an NMOS to ground, body on its source
proc bg::diode {name device i} {
    lassign $device kind w l ng series
    set l [expr {$l * $series}]
    set m [model $kind]
    if {$kind eq "pmos"} {
        return "I$name d$name 0 $i\nX$name d$name d$name vp vp $m w=${w}u l=${l}u ng=$ng\n"
    }
    return "I$name 0 d$name $i\nX$name d$name d$name 0 0 $m w=${w}u l=${l}u ng=$ng\n"
}

# Instance line of a device with its pins d g s b, a series stack as one
# device of the whole length
proc bg::instance {name d g s b device} {
    lassign $device kind w l ng series
    return "X$name $d $g $s $b [model $kind] w=${w}u l=[expr {$l * $series}]u ng=$ng\n"
}

# Operating points of diode-connected devices, name -> {device current},
# at one MOS corner and the temperatures given: dict tT -> name ->
# {vgs gm vth vdss cgg}
proc bg::mos_op {corner devices temps tag} {
    variable run
    set deck [spice::head "hv MOS operating points at mos_$corner" [list [list cornerMOShv.lib mos_$corner]]]
    append deck "Vp vp 0 [d vdd_min]\n"
    dict for {name entry} $devices { append deck [diode $name {*}$entry] }
    append deck [spice::control]
    set i 0
    foreach t $temps {
        append deck "option temp=$t\nop\necho @ t$i\n"
        dict for {name entry} $devices {
            set kind [lindex $entry 0 0]
            set m [model $kind]
            set vgs [expr {$kind eq "pmos" ? "v(vp) - v(d$name)" : "v(d$name)"}]
            append deck "let ${name}_vgs = $vgs\n"
            foreach p {gm vth vdss cgg} { append deck "let ${name}_$p = @n.x[string tolower $name].n$m\[$p\]\n" }
            append deck "print ${name}_vgs ${name}_gm ${name}_vth ${name}_vdss ${name}_cgg\n"
        }
        incr i
    }
    append deck ".endc\n.end\n"
    set dname mos_${corner}_$tag
    set b [spice::blocks [spice::run $run $dname $deck] $dname]
    set out [dict create]
    set i 0
    foreach t $temps {
        dict for {name entry} $devices {
            set v [spice::get $b t$i [lmap p {vgs gm vth vdss cgg} {string cat ${name}_ $p}] $dname]
            foreach p {vgs gm vth vdss cgg} x $v { dict set out $t $name $p [expr {abs($x)}] }
        }
        incr i
    }
    return $out
}

# gm/gds of an NMOS follower at current i, drain on vdd, source near vs
proc bg::follower {corner device i vdd vs t} {
    variable run
    lassign $device kind w l ng series
    set l [expr {$l * $series}]
    set m [model $kind]
    set deck [spice::head "NMOS follower at mos_$corner" [list [list cornerMOShv.lib mos_$corner]]]
    append deck "Vd vd 0 $vdd\nVg g 0 [expr {$vs + 1.0}]\nIs s 0 $i\nXF vd g s 0 $m w=${w}u l=${l}u ng=$ng\n"
    append deck [spice::control]
    append deck "option temp=$t\nop\necho @ f\nlet vsrc = v(s)\nlet gm = @n.xf.n$m\[gm\]\nlet gds = @n.xf.n$m\[gds\]\nprint vsrc gm gds\n.endc\n.end\n"
    set name follower_${corner}_[string map {- m} $t]
    lassign [spice::get [spice::blocks [spice::run $run $name $deck] $name] f {vsrc gm gds} $name] vsrc gm gds
    return [list $vsrc $gm $gds]
}

# ---- Mismatch samples ------------------------------------------------------

# Sample standard deviation, by tcllib (n - 1 in the denominator)
proc bg::stdev {values} {
    if {[llength $values] < 2} { error "a sigma of [llength $values] samples" }
    return [math::statistics::stdev $values]
}

# One operating point with count independent copies of Q1, of the n-unit
# Q2 and of one rppd unit bar under the kit's mismatch libraries, at
# current i a branch: {vbe1s vbe2s rs}
proc bg::npn_mc {i w l} {
    variable run
    set count [d mc_count]
    set deck [spice::head "npn13G2 and rppd mismatch samples" \
        [list {cornerHBT.lib hbt_typ_mismatch} {cornerRES.lib res_typ_mismatch}] [d mc_seed]]
    for {set k 0} {$k < $count} {incr k} {
        append deck "Ia$k 0 a$k $i\nXQa$k a$k a$k 0 0 npn13G2 Nx=1\nIb$k 0 b$k $i\n"
        for {set u 1} {$u <= [d n]} {incr u} { append deck "XQb${k}_$u b$k b$k 0 0 npn13G2 Nx=1\n" }
        append deck "Vr$k r$k 0 1\nXR$k r$k 0 0 rppd w=${w}e-6 l=${l}e-6\n"
    }
    append deck [spice::control]
    append deck "option temp=[d t0]\nop\n"
    for {set k 0} {$k < $count} {incr k} {
        append deck "echo @ s$k\nlet vbe1 = v(a$k)\nlet vbe2 = v(b$k)\nlet r = -1/i(vr$k)\nprint vbe1 vbe2 r\n"
    }
    append deck ".endc\n.end\n"
    set b [spice::blocks [spice::run $run npn_mc $deck] npn_mc]
    set out {{} {} {}}
    for {set k 0} {$k < $count} {incr k} {
        lassign [spice::get $b s$k {vbe1 vbe2 r} npn_mc] a c r
        lset out 0 end+1 $a
        lset out 1 end+1 $c
        lset out 2 end+1 $r
    }
    return $out
}

# Sigma of VGS of count copies of each diode-connected device at the MOS
# corner's mismatch library: name -> sigma (V)
proc bg::mos_mc {corner devices t} {
    variable run
    set count [d mc_count]
    set deck [spice::head "hv MOS mismatch samples at mos_$corner" [list [list cornerMOShv.lib mos_${corner}_mismatch]] [d mc_seed]]
    append deck "Vp vp 0 [d vdd_min]\n"
    dict for {name entry} $devices {
        for {set k 0} {$k < $count} {incr k} { append deck [diode ${name}$k {*}$entry] }
    }
    append deck [spice::control]
    append deck "option temp=$t\nop\n"
    dict for {name entry} $devices {
        set kind [lindex $entry 0 0]
        for {set k 0} {$k < $count} {incr k} {
            set vgs [expr {$kind eq "pmos" ? "v(vp) - v(d$name$k)" : "v(d$name$k)"}]
            append deck "echo @ $name$k\nlet vgs = $vgs\nprint vgs\n"
        }
    }
    append deck ".endc\n.end\n"
    set dname mos_mc_$corner
    set b [spice::blocks [spice::run $run $dname $deck] $dname]
    set out [dict create]
    dict for {name entry} $devices {
        set v {}
        for {set k 0} {$k < $count} {incr k} { lappend v [lindex [spice::get $b $name$k vgs $dname] 0] }
        dict set out $name [stdev $v]
    }
    return $out
}

# ---- Capacitor -------------------------------------------------------------

# Capacitance of one cap_cmim w x l (um) at a cap corner, from the current
# of a 1 V AC source at 1 kHz
proc bg::cmim_c {cap w l} {
    variable run
    set deck [spice::head "cap_cmim $w x $l at cap_$cap" [list [list cornerCAP.lib cap_$cap]]]
    append deck "V1 p 0 dc 0 ac 1\nXC p 0 cap_cmim w=${w}e-6 l=${l}e-6\n"
    append deck [spice::control]
    append deck "option temp=[d t0]\nac lin 1 1k 1k\necho @ c\nlet c = mag(i(v1)) / (2 * pi * 1e3)\nprint c\n.endc\n.end\n"
    set name cmim_$cap
    return [lindex [spice::get [spice::blocks [spice::run $run $name $deck] $name] c c $name] 0]
}

# ---- Resistor unit ---------------------------------------------------------

# Bar length (um, 5 nm grid) of rppd width w whose resistance at typ and
# t0 is ohms, from two bars and a check run of the rounded one
proc bg::unit_length {w ohms} {
    set i [lsearch -exact [temps] [d t0]]
    set ra [lindex [rppd_r typ $w 2] $i]
    set rb [lindex [rppd_r typ $w 4] $i]
    set per [expr {($rb - $ra) / 2.0}]
    set l [expr {2 + ($ohms - $ra) / $per}]
    set l [expr {round($l / 0.005) * 0.005}]
    if {$l < 0.5} { error "an rppd unit of [format %.1f $ohms] ohm would be [format %.3f $l] um long, under 0.5 um" }
    return [format %.3f $l]
}

# R(T) of a bar at every resistor corner: res -> list
proc bg::rppd_corners {w l} {
    set out [dict create]
    foreach res {typ bcs wcs} { dict set out $res [rppd_r $res $w $l] }
    return $out
}

# Core tables of every corner combination with R1 of n1 units of the bar
proc bg::core_tables {n1 bars} {
    variable combos
    set out [dict create]
    dict for {combo hr} $combos {
        lassign $hr hbt res
        set r1s [lmap r [dict get $bars $res] {expr {$n1 * $r}}]
        dict set out $combo [core_table $hbt $r1s $combo]
    }
    return $out
}

# R2/R1 for zero least-squares slope of VBG over the range
proc bg::zero_slope_ratio {table} {
    set temps [dict get $table temps]
    return [expr {-[slope $temps [dict get $table vbe1]] / [slope $temps [dict get $table dvbe]]}]
}

# Least n1 from n1_min whose nearest n2 gives the ratio within ratio_tol:
# {n1 n2}
proc bg::unit_counts {ratio n1_from} {
    for {set n1 $n1_from} {$n1 <= [d n1_max]} {incr n1} {
        set n2 [expr {round($ratio * $n1)}]
        if {abs(double($n2) / $n1 / $ratio - 1) <= [d ratio_tol]} { return [list $n1 $n2] }
    }
    error "no R1 of $n1_from to [d n1_max] units gives R2/R1 = [format %.4f $ratio] within [expr {100 * [d ratio_tol]}] %"
}

# ---- Core ------------------------------------------------------------------

# R1, the unit bar, the unit counts and the core tables. The unit's length
# follows n1, and the ratio follows the unit's temperature coefficient, so
# n1 is searched again until it holds (a fixed count of rounds).
proc bg::core {} {
    set temps [temps]
    set i0 [lsearch -exact $temps [d t0]]
    set w [d rppd_w]

    # R1 from dVBE at the design current
    lassign [npn_vbe typ [lrepeat [llength $temps] [d icore]] fixed] v1 v2
    set fixed [dict create temps $temps vbe1 $v1 vbe2 $v2 \
        dvbe [lmap a $v1 c $v2 {expr {$a - $c}}]]
    set dvbe0 [lindex [dict get $fixed dvbe] $i0]
    set r1 [expr {$dvbe0 / [d icore]}]

    set n1 [expr {max([d n1_min], int(ceil($dvbe0 / [d vbg_lsb_max])))}]
    for {set round 1} {$round <= 4} {incr round} {
        set l [unit_length $w [expr {$r1 / $n1}]]
        set bars [rppd_corners $w $l]
        set tables [core_tables $n1 $bars]
        set ratio [zero_slope_ratio [dict get $tables tt]]
        lassign [unit_counts $ratio $n1] n1_new n2
        if {$n1_new == $n1} {
            return [dict create fixed $fixed r1_design $r1 n1 $n1 n2 $n2 unit_l $l unit_w $w \
                bars $bars tables $tables ratio $ratio rounds $round]
        }
        set n1 $n1_new
    }
    error "the unit counts did not settle in 4 rounds (last R1 of $n1 units)"
}

# ---- VBG trim --------------------------------------------------------------

# Box TC of the trimmed VBG of a core table: the code's R2/R1 nulls the
# error at t0 against target with a constant error e added, then moves by
# half an LSB either way (the code's rounding). Returns the worse TC.
proc bg::trimmed_tc {table target e n1} {
    set temps [dict get $table temps]
    set exact [expr {($target - $e - [at_t0 $table vbe1]) / [at_t0 $table dvbe]}]
    set out 0.0
    foreach half {-0.5 0.5} {
        set out [expr {max($out, [box_tc $temps [vbg $table [expr {$exact + $half / $n1}] $e]])}]
    }
    return $out
}

# The VBG code: bits, nominal code and R2 string. Code c taps R2 at
# n2_low + c units from node A; R2a and R2b are n2_top units each. The
# range holds every corner's error at t0 with 3 sigma of the spread about
# it, both signs.
proc bg::vbg_trim {core target sigma} {
    set n1 [dict get $core n1]
    set n2 [dict get $core n2]
    set tt [dict get $core tables tt]
    set lsb [expr {[at_t0 $tt dvbe] / $n1}]
    set need 0.0
    set r [expr {double($n2) / $n1}]
    dict for {combo table} [dict get $core tables] {
        set err [expr {$target - [lindex [vbg $table $r] [lsearch -exact [dict get $table temps] [d t0]]]}]
        set need [expr {max($need, abs($err) + 3 * $sigma)}]
    }
    set half [expr {int(ceil($need / $lsb))}]
    for {set bits 1} {$bits <= [d vbg_bits_max]} {incr bits} {
        set codes [expr {1 << $bits}]
        set nom [expr {$codes / 2}]
        if {$nom >= $half && $codes - 1 - $nom >= $half} {
            return [dict create lsb $lsb bits $bits nominal $nom n2_low [expr {$n2 - $nom}] \
                n2_top [expr {$n2 - $nom + $codes - 1}] need $need half_codes $half]
        }
    }
    error "a VBG code of up to [d vbg_bits_max] bits does not reach +-[format %.1f [expr {1e3 * $need}]] mV in steps of [format %.2f [expr {1e3 * $lsb}]] mV"
}

# ---- PTAT and ZTAT trims ---------------------------------------------------

# Output mirror (nbase + code) / nref of a current that lies between ilo
# and ihi, for a target current: the least nref whose LSB at the typical
# current inom is under lsb_max, with a base that reaches both ends and
# the range given each way. Returns nref nbase and the reach.
proc bg::output_mirror {bits inom ilo ihi target lsb_max range} {
    set top [expr {(1 << $bits) - 1}]
    set lo [expr {min($ilo, $inom * (1 - $range))}]
    set hi [expr {max($ihi, $inom * (1 + $range))}]
    for {set nref 1} {$nref <= 512} {incr nref} {
        if {$inom / $nref / $target >= $lsb_max} { continue }
        # code 0 must reach the highest current, the top code the lowest
        set base_max [expr {int(floor($target * $nref / $hi))}]
        set base_min [expr {int(ceil($target * $nref / $lo)) - $top}]
        if {$base_min > $base_max || $base_max < 1} { continue }
        set nbase [expr {max(1, ($base_min + $base_max) / 2)}]
        return [dict create nref $nref nbase $nbase bits $bits \
            lsb [expr {$inom / $nref / $target}] \
            reach_lo [expr {$target * $nref / ($nbase + $top) / $inom - 1}] \
            reach_hi [expr {$target * $nref / $nbase / $inom - 1}] \
            need_lo [expr {$ilo / $inom - 1}] need_hi [expr {$ihi / $inom - 1}] \
            nominal [expr {round($target * $nref / $inom) - $nbase}]]
    }
    error "no output mirror of $bits bits up to 512 reference units covers [format %.3g $ilo] to [format %.3g $ihi] A with an LSB under [expr {100 * $lsb_max}] %"
}

# The ZTAT generator's a and R3 for one converter voltage: a I_core + v / R3
# with R3 of n3 bars of resistance rs(T) and a in units of a mirror of
# nref. For each n3 near the one of zero least-squares slope, a is the
# nearest to iztat at t0, and the n3 of least box TC is taken. Returns the
# units, n3 and the box TC.
proc bg::ztat_fit {p vbes rs nref} {
    set temps [temps]
    set i0 [lsearch -exact $temps [d t0]]
    set v [lmap a $vbes r $rs {expr {$a / $r}}]
    set sp [slope $temps $p]
    set sv [slope $temps $v]

    # a p + b v = iztat at t0 and a sp + b sv = 0, b = 1 / n3
    set det [expr {[lindex $p $i0] * $sv - $sp * [lindex $v $i0]}]
    set b [expr {-[d iztat] * $sp / $det}]
    set start [expr {max(1, round(1.0 / $b))}]
    set tcs [dict create]
    for {set n3 [expr {max(1, $start - 3)}]} {$n3 <= $start + 3} {incr n3} {
        set units [expr {round(([d iztat] - [lindex $v $i0] / $n3) / [lindex $p $i0] * $nref)}]
        if {$units < 1} { continue }
        set a [expr {double($units) / $nref}]
        dict set tcs $n3 [box_tc $temps [lmap i $p u $v {expr {$a * $i + $u / $n3}}]]
    }
    set n3 [least_key $tcs]
    if {$n3 == [lindex [dict keys $tcs] 0] || $n3 == [lindex [dict keys $tcs] end]} {
        error "the ZTAT generator's least box TC lies at R3 = $n3 bars, the end of the search"
    }
    set units [expr {round(([d iztat] - [lindex $v $i0] / $n3) / [lindex $p $i0] * $nref)}]
    return [dict create units $units n3 $n3 tc [dict get $tcs $n3]]
}

# The ZTAT generator a I_core + VBE3 / R3, with VBE3 Q3's own VBE at
# a I_core(T). The first fit takes VBE1 at I_core; each pass runs Q3 at
# the previous a and fits again, a fixed count of passes, and the units
# or n3 moving in the last pass is an error. Returns a, its units, n3,
# the box TC, the first fit, and VBE3, the PTAT part, the converter's
# current and their sum over temperature at every corner combination.
proc bg::ztat {core r3bars nref} {
    variable combos
    set tt [dict get $core tables tt]
    set p [dict get $tt icore]
    set rs [dict get $r3bars typ]
    set first [ztat_fit $p [dict get $tt vbe1] $rs $nref]
    set fit $first
    for {set pass 1} {$pass <= [d ztat_passes]} {incr pass} {
        set last $fit
        set a [expr {double([dict get $fit units]) / $nref}]
        set vbe3 [lindex [npn_vbe typ [lmap i $p {expr {$a * $i}}] ztat_$pass] 0]
        set fit [ztat_fit $p $vbe3 $rs $nref]
    }
    foreach k {units n3} {
        if {[dict get $fit $k] != [dict get $last $k]} {
            error "the ZTAT generator's $k moved from [dict get $last $k] to [dict get $fit $k] in the last of [d ztat_passes] passes"
        }
    }

    set units [dict get $fit units]
    set n3 [dict get $fit n3]
    set a [expr {double($units) / $nref}]
    set out [dict create a $a units $units n3 $n3 tc [dict get $fit tc] first $first \
        vbe3 [dict create] ptat [dict create] conv [dict create] currents [dict create]]
    dict for {combo hr} $combos {
        lassign $hr hbt res
        set ptat [lmap i [dict get $core tables $combo icore] {expr {$a * $i}}]
        set vbe3 [lindex [npn_vbe $hbt $ptat ztat_$combo] 0]
        set conv [lmap u $vbe3 r [dict get $r3bars $res] {expr {$u / ($n3 * $r)}}]
        dict set out vbe3 $combo $vbe3
        dict set out ptat $combo $ptat
        dict set out conv $combo $conv
        dict set out currents $combo [lmap i $ptat c $conv {expr {$i + $c}}]
    }
    return $out
}

# ---- Always-on bias --------------------------------------------------------

# The su_bias stack from vdd, gate at VSUB, into the diode of su_nb_units
# units of su_unit_n, at one MOS corner and temperature: {current vnb}
proc bg::su_bias_op {corner vdd t} {
    variable run
    set deck [spice::head "always-on bias at mos_$corner, $vdd V" [list [list cornerMOShv.lib mos_$corner]]]
    append deck "Vdd vdd 0 $vdd\n[instance P nb 0 vdd vdd [d su_bias]]"
    for {set u 1} {$u <= [d su_nb_units]} {incr u} { append deck [instance N$u nb nb 0 0 [d su_unit_n]] }
    append deck [spice::control]
    append deck "option temp=$t\nop\necho @ b\nlet ibias = -i(vdd)\nlet vnb = v(nb)\nprint ibias vnb\n.endc\n.end\n"
    set name su_bias_${corner}_[string map {- m} $t]
    return [spice::get [spice::blocks [spice::run $run $name $deck] $name] b {ibias vnb} $name]
}

# KP and |VT| of one su_bias unit, fitted to the square law through its
# drain current at two VSG with the drain at ground (saturated), mos_tt at
# t0: {kp vt current1 current2}, the currents in the order of vsgs
proc bg::su_bias_fit {vdd vsgs} {
    variable run
    if {[llength $vsgs] != 2} { error "the su_bias fit takes two VSG, not '$vsgs'" }
    lassign [d su_bias] kind w l ng series
    set unit [list $kind $w $l $ng 1]
    set deck [spice::head "one su_bias unit at mos_tt, two VSG" [list {cornerMOShv.lib mos_tt}]]
    set k 0
    foreach vsg $vsgs {
        append deck "Vs$k s$k 0 $vdd\nVg$k g$k 0 [expr {$vdd - $vsg}]\n[instance U$k 0 g$k s$k s$k $unit]"
        incr k
    }
    append deck [spice::control]
    append deck "option temp=[d t0]\nop\necho @ f\nlet i0 = -i(vs0)\nlet i1 = -i(vs1)\nprint i0 i1\n.endc\n.end\n"
    lassign [spice::get [spice::blocks [spice::run $run su_bias_fit $deck] su_bias_fit] f {i0 i1} su_bias_fit] c1 c2
    lassign $vsgs v1 v2
    set g [expr {(sqrt($c2) - sqrt($c1)) / ($v2 - $v1)}]
    set vt [expr {$v1 - sqrt($c1) / $g}]
    set kp [expr {2 * $g ** 2 / [aspect $unit]}]
    return [list $kp $vt $c1 $c2]
}

# Square-law current of the su_bias stack. Its gate sits at VSUB, so VSG
# is VDD and the stack leaves saturation once vnb passes |VT|; the triode
# term then takes (vnb - |VT|)^2 off.
proc bg::su_bias_hand {kp vt vdd vnb} {
    set triode [expr {max(0.0, $vnb - $vt)}]
    return [expr {$kp / 2 * [aspect [d su_bias]] * (($vdd - $vt) ** 2 - $triode ** 2)}]
}

# ---- Whole analysis --------------------------------------------------------

proc bg::mv {v} { return [expr {1e3 * $v}] }
proc bg::ua {v} { return [expr {1e6 * $v}] }
proc bg::pct {v} { return [expr {100.0 * $v}] }
proc bg::db {v} { return [expr {20 * log10($v)}] }

# Gate area W L of a device, um2
proc bg::wl {device} {
    lassign $device kind w l ng series
    return [expr {double($w) * $l * $series}]
}

# W over L of a device, its series stack's whole length
proc bg::aspect {device} {
    lassign $device kind w l ng series
    return [expr {double($w) / ($l * $series)}]
}

# Drawn area estimate of a device, um2: every finger takes its length and
# a contact column by its width and the diffusion ends
proc bg::footprint {device} {
    lassign $device kind w l ng series
    return [expr {$ng * $series * ($l + [d mos_pitch_l]) * (double($w) / $ng + [d mos_pitch_w])}]
}

# Drawn area estimate of count rppd bars w x l, um2
proc bg::bars {count w l} {
    return [expr {$count * ($w + [d rppd_pitch]) * ($l + [d rppd_head])}]
}

# A pass/miss line: 1 when value <= limit (or >= with sense min)
proc bg::check {name value limit {sense max}} {
    set ok [expr {$sense eq "max" ? $value <= $limit : $value >= $limit}]
    put check.$name $ok [expr {$ok ? "pass" : "MISS ([format %.4g $value] against $sense [format %.4g $limit])"}] %d
    return $ok
}

# A pass/miss line of a hand figure against a run's: 1 while the hand
# figure lies within limit (a fraction of the run's) either way
proc bg::hand_check {name run hand limit} {
    return [check $name [expr {abs($hand / $run - 1)}] $limit]
}

proc bg::analyse {} {
    variable combos
    variable lines
    set lines {}
    set temps [temps]
    set i0 [lsearch -exact $temps [d t0]]
    set ihot [lsearch -exact $temps [d tmax]]
    set icold [lsearch -exact $temps [d tmin]]
    set s [dict create]

    # ---- Core
    set core [core]
    set tt [dict get $core tables tt]
    set n1 [dict get $core n1]
    set n2 [dict get $core n2]
    set ratio [dict get $core ratio]
    set fixed [dict get $core fixed]
    set bar_typ [dict get $core bars typ]
    put core.n [d n] "" %d
    put core.vbe1_fixed_27 [lindex [dict get $fixed vbe1] $i0] "V (Q1 at a fixed [ua [d icore]] uA, hbt typ)"
    put core.vbe1_fixed_slope [mv [slope $temps [dict get $fixed vbe1]]] mV/K
    put core.ratio_fixed_current [zero_slope_ratio $fixed] "(R2/R1 from VBE at a fixed current, for comparison)"
    put core.r1 [expr {$n1 * [lindex $bar_typ $i0]}] "ohm (res typ, 27 degC)"
    put core.unit_w [dict get $core unit_w] um
    put core.unit_l [dict get $core unit_l] um
    put core.unit_squares [expr {[dict get $core unit_l] / [dict get $core unit_w]}] "squares (drawn)"
    put core.unit_r [lindex $bar_typ $i0] "ohm (res typ, 27 degC)"
    put core.unit_tc [expr {1e6 * [slope $temps $bar_typ] / [lindex $bar_typ $i0]}] "ppm/K (least squares)"
    put core.icore_27 [ua [at_t0 $tt icore]] "uA (dVBE / R1)"
    put core.icore_m40 [ua [lindex [dict get $tt icore] $icold]] uA
    put core.icore_125 [ua [lindex [dict get $tt icore] $ihot]] uA
    put core.dvbe_27 [mv [at_t0 $tt dvbe]] mV
    put core.dvbe_over_vtln8 [expr {[at_t0 $tt dvbe] / ([vt [d t0]] * log([d n]))}] ""
    put core.nf [hbt_nf] "(kit: npn13G2 card)"
    put core.ratio $ratio "(R2/R1, zero least-squares slope of VBG)"
    set least [least_tc_ratio $tt [expr {0.95 * $ratio}] [expr {1.05 * $ratio}]]
    put core.ratio_least_tc $least "(least box TC from the same table)"
    put core.n1 $n1 units %d
    put core.n2 $n2 units %d
    set rq [expr {double($n2) / $n1}]
    put core.ratio_units $rq ""
    put core.ratio_units_err [pct [expr {$rq / $ratio - 1}]] %
    set vbg_tt [vbg $tt $ratio]
    set target [lindex $vbg_tt $i0]
    put core.vbg_27 $target "V (at core.ratio, the VBG trim's target)"
    put core.vbg_tc [box_tc $temps $vbg_tt] "ppm/degC (box, before any trim)"
    put core.vbg_27_units [lindex [vbg $tt $rq] $i0] V
    put core.vbg_tc_units [box_tc $temps [vbg $tt $rq]] "ppm/degC (box, at N2/N1, before any trim)"

    # VBE(T) along the core current, hbt corners at res typ
    foreach {combo hbt} {tt typ hbt_bcs bcs hbt_wcs wcs} {
        set table [dict get $core tables $combo]
        foreach i [list $icold $i0 $ihot] {
            put vbe.$hbt.t[string map {- m} [lindex $temps $i]] [lindex [dict get $table vbe1] $i] V
        }
        put vbe.$hbt.slope [mv [slope $temps [dict get $table vbe1]]] "mV/K (least squares, along the core current)"
    }

    # ---- Mismatch samples (npn, rppd unit)
    lassign [npn_mc [d icore] [dict get $core unit_w] [dict get $core unit_l]] s1 s2 rs
    set sarea [hbt_sigma]
    set g [expr {$rq + [vt [d t0]] / [at_t0 $tt dvbe]}]
    set dvs [lmap a $s1 c $s2 {expr {$a - $c}}]
    set vbgs [lmap a $s1 x $dvs {expr {$a + $g * $x}}]
    set su [expr {[stdev $rs] / ([tcl::mathop::+ {*}$rs] / [llength $rs])}]
    set sratio [expr {$su * sqrt(1.0 / $n1 + 1.0 / $n2)}]
    set sdv [stdev $dvs]
    set svbg [expr {sqrt([stdev $vbgs] ** 2 + ($rq * [at_t0 $tt dvbe] * $sratio) ** 2)}]
    set siptat [expr {sqrt(($sdv / [at_t0 $tt dvbe]) ** 2 + $su ** 2 / $n1)}]
    put mm.area_sigma $sarea "(kit: one area factor a npn13G2 instance)"
    put mm.vbe1_sigma [mv [stdev $s1]] "mV ([d mc_count] samples)"
    put mm.vbe1_sigma_hand [mv [expr {[vt [d t0]] * $sarea}]] "mV (VT times the area sigma)"
    put mm.vbe2_sigma [mv [stdev $s2]] "mV ([d mc_count] samples of [d n] instances)"
    put mm.vbe2_sigma_hand [mv [expr {[vt [d t0]] * $sarea / sqrt([d n])}]] mV
    put mm.dvbe_sigma [mv $sdv] mV
    put mm.unit_r_sigma [pct $su] "% ([d mc_count] samples of one unit bar)"
    put mm.ratio_sigma [pct $sratio] "% (R2/R1 of N1 and N2 units)"
    put mm.vbg_gain $g "(VBG per volt of dVBE error, R2/R1 + VT/dVBE)"
    put mm.vbg_sigma [mv $svbg] "mV (before the VBG trim)"
    put mm.iptat_sigma [pct $siptat] "% (before the PTAT trim)"

    # ---- MOS devices
    set ptat_i0 [at_t0 $tt icore]
    set devices [dict create \
        in    [list [d amp_in] [expr {[d amp_itail] / 2}]] \
        sink  [list [d amp_sink] [expr {[d amp_itail] / 2 + [d amp_ifold]}]] \
        load  [list [d amp_load] [d amp_ifold]] \
        nin   [list [lreplace [d amp_in] 0 0 nmos] [expr {[d amp_itail] / 2}]] \
        bin   [list [d buf_in] [expr {[d buf_itail] / 2}]] \
        bload [list [d buf_load] [expr {[d buf_itail] / 2}]]]
    set ops [dict create]
    foreach corner {tt ss ff sf fs} {
        dict set ops $corner [mos_op $corner $devices [list [d tmin] [d t0] [d tmax]] amp]
    }
    set kit [mos_kit]

    # Mismatch samples of the input device and the sink against the estimate
    # from the kit's coefficients. The kit's samples sit a few % above the
    # estimate, so the budget takes the larger of the two for each kind.
    set scale [dict create]
    set mc [mos_mc tt [dict create in [dict get $devices in] sink [dict get $devices sink]] [d t0]]
    foreach name {in sink} {
        lassign [dict get $devices $name] device i
        set kind [string toupper [lindex $device 0]]
        set area [wl $device]
        set op [dict get $ops tt [d t0] $name]
        set hand [expr {sqrt(([dict get $kit $kind avt] / sqrt($area)) ** 2 + ([dict get $kit $kind factuo] / sqrt($area) * $i / [dict get $op gm]) ** 2)}]
        put mos_mc.$name.sigma_vgs [mv [dict get $mc $name]] "mV ([d mc_count] samples, mos_tt_mismatch)"
        put mos_mc.$name.sigma_vgs_hand [mv $hand] "mV (A_VT and factuo of the kit over W L)"
        dict set scale $kind [expr {max(1.0, [dict get $mc $name] / $hand)}]
    }
    put mos_mc.scale_pmos [dict get $scale PMOS] "(the offset budget's factor on the PMOS devices)"
    put mos_mc.scale_nmos [dict get $scale NMOS] "(and on the NMOS devices)"



    # input-referred sigma of the core amplifier and the buffer at a corner
    # and temperature: pair, sinks and load at their gm ratios
    set amp_sigma {}
    set buf_sigma {}
    foreach {corner t} [list tt [d t0] ff [d tmax]] {
        set op [dict get $ops $corner $t]
        set parts [dict create]
        foreach {name in} {in in sink in load in bin bin bload bin} {
            lassign [dict get $devices $name] device i
            set kind [string toupper [lindex $device 0]]
            set area [wl $device]
            set svt [expr {[dict get $kit $kind avt] / sqrt($area)}]
            set sb [expr {[dict get $kit $kind factuo] / sqrt($area)}]
            set gm [dict get $op $name gm]
            set gin [dict get $op $in gm]
            dict set parts $name [expr {[dict get $scale $kind] * sqrt(2.0) * sqrt(($svt * $gm) ** 2 + ($sb * $i) ** 2) / $gin}]
        }
        set tag [expr {$corner eq "tt" ? "tt" : "ffhot"}]
        set a [expr {sqrt([dict get $parts in] ** 2 + [dict get $parts sink] ** 2 + [dict get $parts load] ** 2)}]
        set b [expr {sqrt([dict get $parts bin] ** 2 + [dict get $parts bload] ** 2)}]
        put amp.$tag.gm_in [ua [dict get $op in gm]] "uS (at [ua [lindex [dict get $devices in] 1]] uA)"
        put amp.$tag.gm_ratio_sink [expr {[dict get $op sink gm] / [dict get $op in gm]}] ""
        put amp.$tag.gm_ratio_load [expr {[dict get $op load gm] / [dict get $op in gm]}] ""
        foreach name {in sink load} { put amp.$tag.sigma_$name [mv [dict get $parts $name]] mV }
        put amp.$tag.sigma [mv $a] "mV (input-referred, true sigma)"
        foreach name {bin bload} { put buf.$tag.sigma_$name [mv [dict get $parts $name]] mV }
        put buf.$tag.sigma [mv $b] "mV (input-referred)"
        lappend amp_sigma $a
        lappend buf_sigma $b
    }
    set sa [greatest $amp_sigma]
    set sb [greatest $buf_sigma]
    put amp.sigma_worst [mv $sa] mV
    put buf.sigma_worst [mv $sb] mV
    foreach name {in sink load} {
        put amp.area_$name [wl [lindex [dict get $devices $name] 0]] "um2 (W L of one side)"
    }

    # constant error at VBG and the slope the VBG trim leaves of it
    set se [expr {sqrt(($g * $sa) ** 2 + $sb ** 2)}]
    put vbg.offset_sigma [mv $se] "mV (core amplifier times mm.vbg_gain, and the buffer)"
    set slope_tc [box_tc $temps [lmap v $vbg_tt dv [dict get $tt dvbe] {
        expr {$v + 3 * $se * (1 - $dv / [at_t0 $tt dvbe])}
    }]]
    put vbg.offset_tc_3sigma $slope_tc "ppm/degC (box TC at tt with 3 sigma of it, after the VBG trim)"

    # ---- VBG trim
    set vt_trim [vbg_trim $core $target [expr {sqrt($svbg ** 2 + $se ** 2)}]]
    dict for {k v} $vt_trim {
        if {$k eq "lsb" || $k eq "need"} { put vbg_trim.$k [mv $v] mV } else { put vbg_trim.$k $v "" %d }
    }
    put vbg_trim.spread_3sigma [mv [expr {3 * [dict get $vt_trim lsb] / sqrt(12)}]] "mV (3 sigma of the code's rounding)"
    put mm.vbg_sigma_after [mv [expr {[dict get $vt_trim lsb] / sqrt(12)}]] "mV (after the VBG trim: the code's rounding)"
    put mm.dvbe_sigma_after [mv $sdv] "mV (no trim moves dVBE)"
    set tcs [dict create]
    dict for {combo table} [dict get $core tables] {
        if {$combo in {hbt_bcs hbt_wcs}} { continue }
        set worst 0.0
        foreach e [list [expr {-3 * $se}] 0.0 [expr {3 * $se}]] {
            set worst [expr {max($worst, [trimmed_tc $table $target $e $n1])}]
        }
        dict set tcs $combo $worst
        put vbg_trim.$combo.tc_untrimmed [box_tc $temps [vbg $table $rq]] ppm/degC
        put vbg_trim.$combo.error_27 [mv [expr {[lindex [vbg $table $rq] $i0] - $target}]] "mV (before the trim)"
        put vbg_trim.$combo.tc_trimmed $worst "ppm/degC (worst of +-3 sigma offset and +-LSB/2)"
    }
    set wc [worst $tcs]
    put vbg_trim.tc_worst [dict get $tcs $wc] "ppm/degC ($wc)"

    # ---- PTAT trim
    set ilist [lmap c [dict keys $combos] {at_t0 [dict get $core tables $c] icore}]
    set ilo [expr {[least $ilist] * (1 - 3 * $siptat)}]
    set ihi [expr {[greatest $ilist] * (1 + 3 * $siptat)}]
    set ptat [output_mirror [d ptat_bits] $ptat_i0 $ilo $ihi [d iptat] [d ptat_lsb_max] [d ptat_range]]
    dict for {k v} $ptat {
        if {$k in {nref nbase bits nominal}} { put ptat.$k $v "" %d } else { put ptat.$k [pct $v] % }
    }
    put ptat.lsb_at_ihi [pct [expr {$ihi / [dict get $ptat nref] / [d iptat]}]] "% (LSB at the highest core current)"
    put mm.iptat_sigma_after [pct [expr {[dict get $ptat lsb] / sqrt(12)}]] "% (after the PTAT trim: the code's rounding)"

    # ---- ZTAT generator and trim
    set r3bars [rppd_corners [d r3_w] [d r3_l]]
    set z [ztat $core $r3bars [dict get $ptat nref]]
    set nzp [dict get $z units]
    set vbe3 [dict get $z vbe3 tt]
    put ztat.ptat_units_vbe1 [dict get $z first units] "units (the first fit, VBE1 at the core current)" %d
    put ztat.n3_vbe1 [dict get $z first n3] "bars (the first fit)" %d
    put ztat.a [dict get $z a] "(PTAT part, times the core current)"
    put ztat.ptat_units $nzp "units of the PTAT mirror (a times ptat.nref)" %d
    put ztat.n3 [dict get $z n3] "bars of [d r3_w] x [d r3_l] um (R3)" %d
    put ztat.r3 [expr {[dict get $z n3] * [lindex [dict get $r3bars typ] $i0]}] "ohm (res typ, 27 degC)"
    put ztat.vbe3_27 [lindex $vbe3 $i0] "V (Q3 at a times the core current, hbt typ)"
    put ztat.vbe3_slope [mv [slope $temps $vbe3]] "mV/K (least squares)"
    put ztat.i_27 [ua [lindex [dict get $z currents tt] $i0]] "uA (before its trim)"
    put ztat.tc [dict get $z tc] "ppm/degC (box, tt)"
    set igen [lindex [dict get $z currents tt] $i0]
    set tail_units [expr {round([d amp_iref] * [d ztat_diode_units] / $igen)}]
    if {$tail_units < 1} {
        error "the amplifier's tail copy of the ZTAT diode would be $tail_units units ([ua [d amp_iref]] uA of [format %.3g [ua $igen]] uA over [d ztat_diode_units] units)"
    }
    put ztat.tail_units $tail_units "(units of ztat_diode in the amplifier's tail copy)" %d
    put ztat.tail_i [ua [expr {$igen * $tail_units / [d ztat_diode_units]}]] "uA (tt, 27 degC, against amp_iref [ua [d amp_iref]] uA)"
    set zlist [lmap c [dict keys $combos] {lindex [dict get $z currents $c] $i0}]
    set ziz [lindex [dict get $z currents tt] $i0]
    set sz [expr {[dict get $z a] * $ptat_i0 * $siptat / $ziz}]
    set zt ""
    for {set bits 2} {$bits <= [d ztat_bits_max]} {incr bits} {
        if {![catch {output_mirror $bits $ziz [expr {[least $zlist] * (1 - 3 * $sz)}] \
                [expr {[greatest $zlist] * (1 + 3 * $sz)}] [d iztat] [d ztat_lsb_max] 0.0} zt]} { break }
        set zt ""
    }
    if {$zt eq ""} { error "no ZTAT output mirror of up to [d ztat_bits_max] bits covers its spread" }
    dict for {k v} $zt {
        if {$k in {nref nbase bits nominal}} { put ztat_trim.$k $v "" %d } else { put ztat_trim.$k [pct $v] % }
    }
    put ztat_trim.error_max [pct [expr {[dict get $zt lsb] / 2}]] "% (half an LSB, against the +-2 % row)"

    # ---- Branch currents
    set iz0 $ziz
    set branches [dict create]
    set su_cas_i [expr {[d amp_iref] * [aspect [d su_cas_ref]] / [aspect [d amp_ref]]}]
    set core_cas_i [expr {[d amp_iref] * [aspect [d core_cas_ref]] / [aspect [d amp_ref]]}]
    set pb [expr {double([d su_pb_units]) / [d su_nb_units]}]
    set nunit [expr {[d su_nb_units] * [aspect [d su_unit_n]]}]
    set su_ratio [expr {1 + $pb + $pb * [d su_tail_units] / [d su_pb_units] + $pb / [d su_pb_units] \
        + [aspect [d su_thr]] / $nunit + [aspect [d su_pulldown]] / $nunit}]
    put su.ratio_sum $su_ratio "(always-on branches once BGOK is high, per unit of the stack's current)"
    set su_ops [dict create]
    set rhigh [dict create]
    foreach {tag combo mos t vdd} [list tt tt tt [d t0] [d vdd_typ] ffhot ff_bcs_3v6_hot ff [d tmax] [d vdd_max]] {
        set table [dict get $core tables $combo]
        set it [lsearch -exact $temps $t]
        set ic [lindex [dict get $table icore] $it]
        set izc [lindex [dict get $z currents $combo] $it]
        set zs [expr {$izc / $iz0}]
        set res [lindex [dict get $combos $combo] 1]
        set rbar [lindex [bar_r rhigh $res [d su_div_w] [d su_div_l]] $it]
        dict set su_ops $tag [su_bias_op $mos $vdd $t]
        dict set rhigh $tag $rbar
        set rows [dict create \
            core      [expr {2 * $ic}] \
            ptat_out  [expr {[d iptat] * $ic / [at_t0 $table icore]}] \
            ztat_out  [expr {[d iztat] * $izc / [lindex [dict get $z currents $combo] $i0]}] \
            ztat_ptat [lindex [dict get $z ptat $combo] $it] \
            ztat_conv [lindex [dict get $z conv $combo] $it] \
            amp       [expr {$zs * ([d amp_itail] + 2 * [d amp_ifold] + [d amp_ibias])}] \
            core_cas  [expr {$zs * [d amp_iref]}] \
            buffer    [expr {$zs * ([d buf_itail] + [d buf_ifollow])}] \
            vbg_load  [d vbg_load_i] \
            su_cas    [expr {$zs * $su_cas_i}] \
            always_on [expr {$su_ratio * [lindex [dict get $su_ops $tag] 0]}] \
            divider   [expr {$vdd / ([d su_div_n] * $rbar)}] \
            bias      [expr {$zs * [d bias_i]}]]
        set sum 0.0
        dict for {name v} $rows {
            put branch.$tag.$name [ua $v] uA
            set sum [expr {$sum + $v}]
        }
        put branch.$tag.total [ua $sum] uA
        dict set branches $tag $sum
    }

    # ---- Start-up, BGOK and always-on bias
    lassign [dict get $su_ops tt] su_i su_vnb
    lassign [su_bias_fit [d vdd_typ] [d su_fit_vsg]] kp vtp fit1 fit2
    set su_hand [su_bias_hand $kp $vtp [d vdd_typ] $su_vnb]
    put su.bias_tt [ua $su_i] "uA (the stack into the bias diode, mos_tt, [d t0] degC, [d vdd_typ] V)"
    put su.vnb_tt $su_vnb "V (the bias diode)"
    put su.bias_ffhot [ua [lindex [dict get $su_ops ffhot] 0]] "uA (mos_ff, [d tmax] degC, [d vdd_max] V)"
    put su.vnb_ffhot [lindex [dict get $su_ops ffhot] 1] V
    lassign [d su_fit_vsg] vsg1 vsg2
    put su.fit_i_1 [ua $fit1] "uA (one su_bias unit at VSG $vsg1 V, drain at VSUB, mos_tt, [d t0] degC)"
    put su.fit_i_2 [ua $fit2] "uA (the same at VSG $vsg2 V)"
    put su.fit_kp [expr {1e6 * $kp}] "uA/V2 (square law through the two)"
    put su.fit_vt $vtp "V (|VT| of the same fit)"
    put su.bias_hand [ua $su_hand] "uA (square law, VSG = VDD, at the run's bias diode voltage)"
    put su.bias_hand_error [pct [expr {$su_hand / $su_i - 1}]] "% (against the run)"
    put su.cas_copy [ua $su_cas_i] "uA (the start-up cascode-gate copy at 27 degC, su_cas_ref over amp_ref)"
    foreach tag {tt ffhot} { put su.rhigh_bar_$tag [dict get $rhigh $tag] "ohm (rhigh [d su_div_w] x [d su_div_l] um)" }
    set vbgc [lindex [vbg $tt $rq] $i0]
    put su.vdd_rise [expr {$vbgc * [d su_div_n] / [d su_div_bottom]}] "V (VBGC [format %.4f $vbgc] V times su_div_n over su_div_bottom)"
    put su.vdd_fall [expr {$vbgc * ([d su_div_n] - 1) / [d su_div_bottom]}] "V (one top bar shorted)"

    # ---- PSRR split
    # The filter sits before the buffer, so the VBG pin's load (2 uA, 5 pF)
    # does not move its pole. Its MIM is the square of least drawn area with
    # its rppd bars, for the pole at bcs, from the area and edge
    # capacitance of two squares.
    set fbars [rppd_corners [d filter_r_w] [d filter_r_l]]
    set rbar [least [dict get $fbars bcs]]
    set c1 [cmim_c bcs 40 40]
    set c2 [cmim_c bcs 80 80]
    set per_edge [expr {(4 * $c1 - $c2) / (4 * 4 * 40.0)}]
    set per_area [expr {($c1 - 4 * 40 * $per_edge) / 1600.0}]
    set areas [dict create]
    for {set side 30} {$side <= 120} {incr side 2} {
        set c [expr {$per_area * $side * $side + 4 * $side * $per_edge}]
        set n [expr {int(ceil(1.0 / (2 * acos(-1) * [d filter_fp_max] * $c * $rbar)))}]
        dict set areas $side [expr {[d mim_factor] * $side * $side + [d ring_factor] * [bars $n [d filter_r_w] [d filter_r_l]]}]
    }
    set side [least_key $areas]
    if {$side == [lindex [dict keys $areas] 0] || $side == [lindex [dict keys $areas] end]} {
        error "the filter's least area lies at a MIM side of $side um, the end of the search"
    }
    set cb [cmim_c bcs $side $side]
    set cw [cmim_c wcs $side $side]
    set nf [expr {int(ceil(1.0 / (2 * acos(-1) * [d filter_fp_max] * $cb * $rbar)))}]
    set fp [expr {1.0 / (2 * acos(-1) * $nf * $rbar * $cb)}]
    set att [expr {10 * log10(1 + (1e6 / $fp) ** 2)}]
    set tau [expr {$nf * [greatest [dict get $fbars wcs]] * $cw}]
    put filter.c_side $side "um (cap_cmim square of least area with its bars)" %d
    put filter.n $nf "bars of [d filter_r_w] x [d filter_r_l] um" %d
    put filter.c_bcs [expr {1e12 * $cb}] "pF"
    put filter.fp_bcs [expr {1e-3 * $fp}] "kHz (least R and C at bcs)"
    put filter.tau_wcs [expr {1e6 * $tau}] "us (greatest R and C at wcs)"
    put filter.att_1m $att "dB"
    set sum1k [expr {-[db [expr {2 * 10 ** (-[d psrr_each_1k] / 20)}]]}]
    put psrr.sum_1k $sum1k "dB (core and buffer at [d psrr_each_1k] dB each, in phase)"
    set sum1m [expr {-[db [expr {10 ** ([d psrr_core_1m] / 20) * 10 ** (-$att / 20) + 10 ** (-[d psrr_buf_1m] / 20)}]]}]
    put psrr.sum_1m $sum1m "dB (core [d psrr_core_1m] dB at the filter, the filter, the buffer [d psrr_buf_1m] dB, in phase)"
    set gg {}
    foreach corner {tt ss ff} {
        foreach t [list [d tmin] [d tmax]] {
            lassign [follower $corner [d buf_follower] [expr {[d buf_ifollow] + [d vbg_load_i]}] [d vdd_min] $target $t] vs gm gds
            lappend gg [db [expr {$gm / $gds}]]
        }
    }
    put buf.follower_gm_gds [least $gg] "dB (least over tt, ss, ff at both ends of temperature)"

    # ---- Input pair headroom
    set sense_lo {}
    set sense_hi {}
    foreach i [list $icold $i0 $ihot] {
        set v [lmap c [dict keys $combos] {lindex [dict get $core tables $c vbe1] $i}]
        lappend sense_lo [least $v]
        lappend sense_hi [greatest $v]
    }
    put sense.min [least $sense_lo] "V (the core's sensing nodes, hot)"
    put sense.max [greatest $sense_hi] "V (cold)"
    set ntail {}
    set ptail {}
    set pdrain {}
    set vsg_all [dict create]
    foreach corner {tt ss ff sf fs} {
        foreach t [list [d tmin] [d t0] [d tmax]] lo $sense_lo hi $sense_hi {
            set op [dict get $ops $corner $t]
            lappend ntail [expr {$lo - [dict get $op nin vgs]}]
            lappend ptail [expr {[d vdd_min] - [d tail_vdsat] - $hi - [dict get $op in vgs]}]
            lappend pdrain [expr {$lo + [dict get $op in vth] - [dict get $op sink vdss]}]
            dict set vsg_all "$corner, $t degC" [expr {-[dict get $op in vgs]}]
        }
    }
    set wv [worst $vsg_all]
    put pmos.vsg_least [expr {-[dict get $vsg_all $wv]}] "V ($wv)"
    put headroom.nmos_tail [least $ntail] "V (NMOS input: tail node at the least sensing node, against [d tail_vdsat] V)"
    put headroom.pmos_tail [least $ptail] "V (PMOS input: VDD - tail vdsat - sensing node - VSG)"
    put headroom.pmos_drain [least $pdrain] "V (PMOS input: fold node window, VG + VTH - sink vdss)"

    # ---- Unit mirror device
    set iu [expr {$ptat_i0 / [dict get $ptat nref]}]
    set uop [mos_op tt [dict create unit [list [d mirror_unit] $iu]] [list [d t0]] unit]
    set u [dict get $uop [d t0] unit]
    put mirror.unit_i [expr {1e9 * $iu}] "nA (core current over ptat.nref)"
    put mirror.unit_vov [expr {[dict get $u vgs] - [dict get $u vth]}] "V (VSG - VTH, tt)"
    put mirror.unit_gm_id [expr {[dict get $u gm] / $iu}] "1/V"
    put mirror.unit_cgg [expr {1e15 * [dict get $u cgg]}] "fF (tt, 27 degC)"
    set pg_units [expr {2 * [dict get $ptat nref] + [dict get $ptat nbase] + (1 << [d ptat_bits]) - 1 + $nzp + [d startup_units]}]
    put pg.units $pg_units "(core legs, PTAT copy at full code, ZTAT generator's PTAT part, start-up detector)" %d
    put pg.cap [expr {1e12 * $pg_units * [dict get $u cgg]}] "pF (gate load of the amplifier's output, tt)"

    # ---- Area
    set n2top [dict get $vt_trim n2_top]
    set a_rppd [expr {[d ring_factor] * ([bars [expr {$n1 + 2 * $n2top}] [d rppd_w] [dict get $core unit_l]] \
        + [bars [dict get $z n3] [d r3_w] [d r3_l]] + [bars $nf [d filter_r_w] [d filter_r_l]])}]
    set a_mim [expr {[d mim_factor] * ($side * $side + [d core_cc_side] ** 2)}]
    set units [expr {2 * [dict get $ptat nref] + [dict get $ptat nbase] + (1 << [d ptat_bits]) - 1 + $nzp \
        + [dict get $zt nref] + [dict get $zt nbase] + (1 << [dict get $zt bits]) - 1}]
    set a_mirror [expr {[d ring_factor] * [d mirror_extra] * $units * [footprint [d mirror_unit]]}]
    set a_amp [expr {[d ring_factor] * (2 * ([footprint [d amp_in]] + [footprint [d amp_sink]] + [footprint [d amp_load]] \
        + [footprint [d amp_casn]] + [footprint [d amp_casp]]) + [footprint [d amp_tail]] + 3 * [footprint [d amp_ref]] \
        + 2 * [footprint [d amp_sref]] + [footprint [d amp_vcn]] + [footprint [d amp_vcp]])}]
    set a_buf [expr {[d ring_factor] * (2 * [footprint [d buf_in]] + 2 * [footprint [d buf_load]] + [footprint [d buf_follower]])}]
    put area.npn [d area_npn] "um2 (npn_s, the 5 x 5 array at Nx = 1)"
    put area.rppd $a_rppd "um2 (R1, R2a, R2b, R3 and the filter)"
    put area.mim $a_mim "um2 (filter and core compensation)"
    put area.mirrors $a_mirror "um2 ($units units, group cascodes and switches as [d mirror_extra] of them)"
    put area.amp $a_amp "um2 (pair, sinks, load, cascodes, tail and bias devices)"
    put area.buffer $a_buf um2
    set a_core [expr {[d ring_factor] * (2 * [footprint [d core_cas]] + [footprint [d core_cas_ref]] \
        + [d core_cas_stack] * [footprint [d core_cas_diode]])}]
    put area.core_bias $a_core "um2 (core mirror cascodes and their gate bias)"
    set ring [d ring_factor]
    set a_q3 [expr {[d area_npn] / [d npn_cells]}]
    set a_ztat [expr {$ring * ([footprint [d ztat_follower]] + ([d ztat_diode_units] + 2 * $tail_units) * [footprint [d ztat_diode]])}]
    set a_su_bias [expr {$ring * ([footprint [d su_bias]] + ([d su_nb_units] + [d su_pb_units]) * [footprint [d su_unit_n]] \
        + ([d su_pb_units] + [d su_tail_units] + 2) * [footprint [d su_unit_p]] + [footprint [d su_thr]] + [footprint [d su_pulldown]])}]
    set a_su_det [expr {$ring * ([d startup_units] * [footprint [d mirror_unit]] + [footprint [d su_det_cas]] \
        + [footprint [d su_cas_ref]] + [d core_cas_stack] * [footprint [d su_cas_diode]] \
        + 2 * [footprint [d su_switch]] + [footprint [d su_inj_limit]] + [footprint [d su_boost_limit]])}]
    set a_su_cmp [expr {$ring * (2 * [footprint [d su_pair]] + 2 * [footprint [d su_load]] + [footprint [d su_stage2]] \
        + [footprint [d su_hys]] + [d su_logic_count] * ([footprint [d su_logic_n]] + [footprint [d su_logic_p]]) \
        + [footprint [d su_out_n]] + [footprint [d su_out_p]])}]
    set a_su_div [expr {$ring * [bars [d su_div_n] [d su_div_w] [d su_div_l]]}]
    set a_su_cdg [expr {[d mim_factor] * [d su_cdg_side] ** 2}]
    put area.ztat_q3 $a_q3 "um2 (one npn, a [d npn_cells]th of npn_s)"
    put area.ztat_mos $a_ztat "um2 (ZTAT follower, its diode, the tail copy and its cascode)"
    put area.su_bias $a_su_bias "um2 (always-on bias stack, diodes and the branches it feeds)"
    put area.su_detector $a_su_det "um2 (detector units, its cascode and gate copy, injection and boost)"
    put area.su_comparator $a_su_cmp "um2 (comparator pair, load, second stage, hysteresis, logic, output)"
    put area.su_divider $a_su_div "um2 ([d su_div_n] rhigh bars of [d su_div_w] x [d su_div_l] um)"
    put area.su_deglitch $a_su_cdg "um2 (deglitch MIM [d su_cdg_side] x [d su_cdg_side] um)"
    set total [expr {[d area_npn] + $a_rppd + $a_mim + $a_mirror + $a_amp + $a_buf + $a_core \
        + $a_q3 + $a_ztat + $a_su_bias + $a_su_det + $a_su_cmp + $a_su_div + $a_su_cdg}]
    put area.total $total um2

    # ---- The paper's ratio
    put paper.ratio [d paper_ratio] "(its process)"
    put paper.n_here [expr {exp(log([d n]) * $ratio / [d paper_ratio])}] "(density ratio that would give it here)"
    put paper.vbe_slope_here [mv [expr {-[d paper_ratio] * [slope $temps [dict get $tt dvbe]]}]] "mV/K (VBE slope that would give it at n = [d n])"

    # ---- Budget checks
    check ratio_units [expr {abs($rq / $ratio - 1)}] [d ratio_tol]
    check amp_sigma $sa [d amp_sigma_max]
    # the amplifier's ratios: four bias branches of amp_iref, the tail and
    # the sinks at the current density of their references (W over L)
    set wlr {apply {{device} { lassign $device k w l ng s; expr {double($w) / ($l * $s)} }}}
    check amp_bias_branches [expr {abs(4 * [d amp_iref] / [d amp_ibias] - 1)}] 1e-9
    check amp_tail_ratio [expr {abs([{*}$wlr [d amp_tail]] / [{*}$wlr [d amp_ref]] * [d amp_iref] / [d amp_itail] - 1)}] 1e-9
    check amp_sink_ratio [expr {abs([{*}$wlr [d amp_sink]] / [{*}$wlr [d amp_sref]] * [d amp_iref] / ([d amp_itail] / 2 + [d amp_ifold]) - 1)}] 1e-9
    check buf_sigma $sb [d buf_sigma_max]
    check vbg_tc_trimmed [dict get $tcs $wc] [d tc_row]
    check vbg_spread [expr {3 * [dict get $vt_trim lsb] / sqrt(12)}] [d spread_row]
    check ptat_lsb [dict get $ptat lsb] [d ptat_lsb_max]
    check ptat_reach_lo [expr {-[dict get $ptat reach_lo]}] [d ptat_range] min
    check ptat_reach_hi [dict get $ptat reach_hi] [d ptat_range] min
    check ztat_error [expr {[dict get $zt lsb] / 2}] 0.02
    check ztat_tc [dict get $z tc] [d ztat_tc_row]
    check idd_ffhot [dict get $branches ffhot] [d idd_design_max]
    hand_check su_bias_hand $su_i $su_hand [d su_hand_tol]
    check su_cas_density [expr {abs($su_cas_i / [aspect [d su_cas_diode]] / ($core_cas_i / [aspect [d core_cas_diode]]) - 1)}] 1e-9
    check psrr_1k $sum1k [d psrr_row_1k] min
    check psrr_1m $sum1m [d psrr_row_1m] min
    check follower [least $gg] [d psrr_buf_1m] min
    check filter_fp $fp [d filter_fp_max]
    check pmos_tail [least $ptail] 0.0 min
    check pmos_drain [least $pdrain] 0.0 min
    check area $total [d area_row]

    return [dict create core $core ptat $ptat zt $zt z $z vt_trim $vt_trim nf $nf c_side $side \
        pg_cap [expr {$pg_units * [dict get $u cgg]}] ztat_tail_units $tail_units]
}

# ---- Kit cards -------------------------------------------------------------

# nf of the npn13G2 card: one `+ nf = VALUE` line between .subckt npn13G2
# and its .ends
proc bg::hbt_nf {} {
    set path [file join $spice::models sg13g2_hbt_mod.lib]
    set in 0
    set found {}
    foreach line [split [pending::slurp $path] \n] {
        if {[regexp {^\.subckt npn13G2\s} $line]} { set in 1; continue }
        if {$in && [regexp {^\.ends} $line]} { break }
        if {$in && [regexp {^\+\s*nf\s*=\s*(\S+)\s*$} $line -> v]} { lappend found $v }
    }
    if {[llength $found] != 1 || ![regexp $spice::number [lindex $found 0]]} {
        error "$path: the npn13G2 card has [llength $found] nf lines, not one with a number"
    }
    return [expr {double([lindex $found 0])}]
}

# ---- Kit mismatch coefficients ---------------------------------------------

# Sigma of the npn13G2 area factor, read from the kit's mismatch card: the
# qarea line must keep the form agauss(1, SIGMA, ...).
proc bg::hbt_sigma {} {
    set path [file join $spice::models sg13g2_hbt_mod_mismatch.lib]
    set text [pending::slurp $path]
    set found [regexp -all -inline -line {^\.param qarea='agauss\(1, ([0-9.]+), \(mm_ok != 1 \? 0 : 1\)\)'$} $text]
    if {![llength $found]} { error "$path has no qarea line of the form agauss(1, SIGMA, ...)" }
    set values [lsort -unique [lmap {all v} $found {set v}]]
    if {[llength $values] != 1} { error "$path sets qarea with sigmas [join $values {, }]" }
    return [expr {double([lindex $values 0])}]
}

# A_VT and factuo spread of the kit's hv devices, through checks/sigma.tcl
proc bg::mos_kit {} {
    variable root
    if {![namespace exists ::sigma]} { uplevel #0 [list source [file join $root checks sigma.tcl]] }
    set dir [file dirname [file dirname [file dirname $spice::models]]]
    return [sigma::kit [file dirname $dir] [file tail $dir]]
}

# ---- Sizes file ------------------------------------------------------------

proc bg::device_sizes {prefix device} {
    lassign $device kind w l ng series
    return [list ${prefix}_kind $kind ${prefix}_w $w ${prefix}_l $l ${prefix}_ng $ng ${prefix}_series $series]
}

# Text of blocks/bandgap/sizes.tcl from the analysis result
proc bg::sizes_text {r} {
    set core [dict get $r core]
    set vt [dict get $r vt_trim]
    set ptat [dict get $r ptat]
    set zt [dict get $r zt]
    set z [dict get $r z]
    set rows [list \
        "Core" [list n [d n] icore [d icore] t0 [d t0] tmin [d tmin] tmax [d tmax] tstep [d tstep] \
            rppd_w [dict get $core unit_w] rppd_l [dict get $core unit_l] n1 [dict get $core n1] \
            n2 [dict get $core n2] ratio [format %.6f [dict get $core ratio]]] \
        "VBG trim on taps of R2a" [list vbg_bits [dict get $vt bits] vbg_nominal [dict get $vt nominal] \
            n2_low [dict get $vt n2_low] n2_top [dict get $vt n2_top]] \
        "PTAT output mirror" [list ptat_bits [d ptat_bits] ptat_nref [dict get $ptat nref] \
            ptat_nbase [dict get $ptat nbase] {*}[device_sizes mirror [d mirror_unit]]] \
        "ZTAT generator and output mirror" [list ztat_ptat_units [dict get $z units] r3_w [d r3_w] r3_l [d r3_l] \
            n3 [dict get $z n3] {*}[device_sizes ztat_follower [d ztat_follower]] {*}[device_sizes ztat_diode [d ztat_diode]] \
            ztat_diode_units [d ztat_diode_units] ztat_tail_units [dict get $r ztat_tail_units] \
            ztat_bits [dict get $zt bits] ztat_nref [dict get $zt nref] ztat_nbase [dict get $zt nbase]] \
        "Core amplifier" [list amp_itail [d amp_itail] amp_ifold [d amp_ifold] amp_ibias [d amp_ibias] \
            amp_iref [d amp_iref] \
            {*}[device_sizes amp_in [d amp_in]] {*}[device_sizes amp_sink [d amp_sink]] {*}[device_sizes amp_load [d amp_load]] \
            {*}[device_sizes amp_ref [d amp_ref]] {*}[device_sizes amp_tail [d amp_tail]] {*}[device_sizes amp_sref [d amp_sref]] \
            {*}[device_sizes amp_casn [d amp_casn]] {*}[device_sizes amp_casp [d amp_casp]] \
            {*}[device_sizes amp_vcn [d amp_vcn]] {*}[device_sizes amp_vcp [d amp_vcp]] \
            pg_cap [format %.4g [dict get $r pg_cap]] startup_units [d startup_units]] \
        "Core mirror cascodes and compensation" [list {*}[device_sizes core_cas [d core_cas]] \
            {*}[device_sizes core_cas_ref [d core_cas_ref]] {*}[device_sizes core_cas_diode [d core_cas_diode]] \
            core_cas_stack [d core_cas_stack] core_cc_w [d core_cc_side] core_cc_l [d core_cc_side]] \
        "Buffer and filter" [list buf_itail [d buf_itail] buf_ifollow [d buf_ifollow] \
            {*}[device_sizes buf_in [d buf_in]] {*}[device_sizes buf_load [d buf_load]] {*}[device_sizes buf_follower [d buf_follower]] \
            filter_n [dict get $r nf] filter_r_w [d filter_r_w] filter_r_l [d filter_r_l] \
            filter_c_w [dict get $r c_side] filter_c_l [dict get $r c_side]] \
        "Start-up, BGOK and always-on bias" [concat \
            [device_sizes su_bias [d su_bias]] [device_sizes su_unit_n [d su_unit_n]] \
            [list su_nb_units [d su_nb_units] su_pb_units [d su_pb_units]] \
            [device_sizes su_unit_p [d su_unit_p]] [device_sizes su_thr [d su_thr]] \
            [list su_tail_units [d su_tail_units]] \
            {*}[lmap key {su_pulldown su_det_cas su_cas_ref su_cas_diode su_switch su_inj_limit su_boost_limit
                su_pair su_load su_stage2 su_hys su_logic_n su_logic_p su_out_n su_out_p} {device_sizes $key [d $key]}] \
            [list su_div_w [d su_div_w] su_div_l [d su_div_l] su_div_n [d su_div_n] su_div_bottom [d su_div_bottom] \
                su_cdg_side [d su_cdg_side]]]]
    set out "# generated by sizing/bandgap.tcl from the kit's models; do not edit\n"
    append out "# ============================================================================\n"
    append out "# sizes.tcl\n# Bandgap device sizes and unit counts\n"
    append out "# ============================================================================\n"
    append out "# Lengths and widths in um (w the total over ng fingers, series devices of\n"
    append out "# length l stacked), currents in A, capacitance in F.\n"
    foreach {title values} $rows {
        set rule [string repeat - [expr {73 - [string length $title]}]]
        append out "\n# ---- $title $rule\n"
        foreach {k v} $values { append out [format "set bg(%s)%s %s\n" $k [string repeat " " [expr {22 - [string length $k]}]] $v] }
    }
    return $out
}

# ---- Entry -----------------------------------------------------------------

#   tclsh sizing/bandgap.tcl [-run DIR] [-table PATH] [-sizes PATH]
# PDK_ROOT and KIT name the kit (/opt/pdk and ihp-sg13g2 where unset).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set opts [dict create -run [file join $bg::root build sizing run] \
            -table [file join $bg::root build sizing table.txt] \
            -sizes [file join $bg::root blocks bandgap sizes.tcl]]
        if {[llength $::argv] % 2} { error "usage: tclsh sizing/bandgap.tcl \[-run DIR\] \[-table PATH\] \[-sizes PATH\]" }
        foreach {k v} $::argv {
            if {![dict exists $opts $k]} { error "unknown option $k (-run, -table, -sizes)" }
            dict set opts $k $v
        }
        set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set kit [expr {[info exists ::env(KIT)] ? $::env(KIT) : "ihp-sg13g2"}]
        spice::kit $pdkroot $kit
        set bg::run [dict get $opts -run]
        file mkdir $bg::run
        foreach p [list [dict get $opts -table] [dict get $opts -sizes]] { file delete $p }
        set start [::tcl::clock::milliseconds]
        set result [bg::analyse]
        set head "# generated by sizing/bandgap.tcl: kit $kit under $pdkroot, $spice::runs ngspice runs in [format %.1f [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]] s"
        set text "$head\n[join $bg::lines \n]\n"
        file mkdir [file dirname [dict get $opts -table]]
        spice::spit [dict get $opts -table] $text
        file mkdir [file dirname [dict get $opts -sizes]]
        spice::spit [dict get $opts -sizes] [bg::sizes_text $result]
        puts -nonewline $text
        puts "# sizes in [dict get $opts -sizes], table in [dict get $opts -table]"
    } msg]} {
        puts "sizing: $msg"
        exit 1
    }
    exit 0
}
