# ============================================================================
# startcheck.tcl
# Supply-good thresholds and BGOK delay against second routes
# ============================================================================

set ::startcheck_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::startcheck_root sizing spice.tcl]
source [file join $::startcheck_root checks values.tcl]

namespace eval startcheck {
    variable root          $::startcheck_root
    variable netlists      [file join $root netlists]
    variable cells         {bg_amp bg_core bg_ztat bg_startup bandgap}
    variable libraries     {{cornerMOShv.lib mos_tt} {cornerHBT.lib hbt_typ} {cornerRES.lib res_typ} {cornerCAP.lib cap_typ}}
    variable options       ".options reltol=1e-5 rshunt=1e12 itl1=1000"
    variable temp          27

    # bench row compared
    variable row           coreup_bgok
    variable where         tt
    variable coreup_ramp   10e-6
    variable coreup_vdd    3.3

    # nodes of the block
    variable sgb           x1.xstart.sgb
    variable dg            x1.xstart.dg
    variable charger       x1.xstart.xmg1.nsg13_hv_pmos

    # DC sweeps of VDD
    variable sweep_lo      2.0
    variable sweep_hi      3.0
    variable sweep_step    0.002

    # supply ramp up and down
    variable ramp_top      3.3
    variable ramp_rise     1e-3
    variable ramp_hold     100e-6
    variable ramp_fall     1e-3
    variable ramp_end      2.0
    variable ramp_max      200e-9

    # trigger stage and deglitch
    variable stage         {XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMO1 XMO2}
    variable stage_ports   {VDD VSUB DG BGOKB BGOK}
    variable trip_step     0.001
    variable cap_freq      1e6
    variable hold_mv       1.0
    variable hold_agree    0.05

    # limits
    variable routes_mv     20
    variable hysteresis_mv 50
    variable hand_tol      0.05
    variable bgok_tol      0.25
}

# ---- Waveforms ---------------------------------------------------------------

# The scale and count vectors of a wrdata file, at least rows rows
proc startcheck::columns {path count rows} {
    if {![file exists $path]} { error "no waveform $path" }
    set columns [lrepeat [expr {$count + 1}] {}]
    set n 0
    foreach line [split [pending::slurp $path] \n] {
        incr n
        if {[string trim $line] eq ""} { continue }
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2 * $count} { error "$path line $n: '$line' has [llength $f] fields, not [expr {2 * $count}]" }
        foreach x $f {
            if {![regexp $spice::number $x]} { error "$path line $n: '$x' is no number" }
        }
        set s [lindex $f 0]
        foreach {u v} $f {
            if {$u != $s} { error "$path line $n: scales $s and $u" }
        }
        lset columns 0 end+1 [expr {double($s)}]
        set i 0
        foreach {u v} $f { lset columns [incr i] end+1 [expr {double($v)}] }
    }
    set found [llength [lindex $columns 0]]
    if {$found < $rows} { error "$path: $found rows, fewer than $rows" }
    return $columns
}

# The crossing nearest the good end, where ys sits below its levels. The
# samples are walked from that end to the first one at or above its level.
# Returns the sample on the good side, the one past it and the fraction of
# the way between them where the difference is zero.
proc startcheck::crossing {xs ys levels from name unit} {
    set n [llength $ys]
    if {$n < 2 || [llength $levels] != $n || [llength $xs] != $n} {
        error "$name: [llength $xs] points, $n values, [llength $levels] levels"
    }
    switch -- $from {
        start   { set k 0; set step 1 }
        end     { set k [expr {$n - 1}]; set step -1 }
        default { error "no good end '$from' (start or end)" }
    }
    set d [expr {[lindex $ys $k] - [lindex $levels $k]}]
    if {$d >= 0} {
        error [format "%s is not below its level at the good end (%.6g %s)" $name [lindex $xs $k] $unit]
    }
    set first [lindex $xs $k]
    for {set j [expr {$k + $step}]} {$j >= 0 && $j < $n} {incr j $step} {
        set e [expr {[lindex $ys $j] - [lindex $levels $j]}]
        if {$e >= 0} { return [list $k $j [expr {$d / ($d - $e)}]] }
        set k $j
        set d $e
    }
    error [format "%s stays below its level from %.6g to %.6g %s, no crossing" $name $first [lindex $xs $k] $unit]
}

proc startcheck::at {column position} {
    lassign $position a b f
    set u [lindex $column $a]
    return [expr {$u + $f * ([lindex $column $b] - $u)}]
}

# VDD where SGB crosses half of VDD on a DC sweep, and VBGC at the last
# point on the good side. VBGC is not interpolated because the point at the
# jump itself can sit a few mV off, 1.0452 V at 2.514 V on the sweep up at
# tt against 1.0413 V either side.
proc startcheck::threshold {vdd sgb vbgc from} {
    set half [lmap v $vdd {expr {$v / 2}}]
    set position [crossing $vdd $sgb $half $from "SGB against half of VDD" V]
    return [dict create v [at $vdd $position] vbgc [lindex $vbgc [lindex $position 0]]]
}

# VDD at SGB's crossings of half of VDD on the ramp up and on the ramp down,
# each nearest the top, where the supply is good
proc startcheck::edges {time vdd sgb top_start top_end} {
    set half [lmap v $vdd {expr {$v / 2}}]
    set up {}
    set down {}
    set k 0
    foreach t $time {
        if {$t <= $top_end} { lappend up $k }
        if {$t >= $top_start} { lappend down $k }
        incr k
    }
    if {[llength $up] < 2 || [llength $down] < 2} {
        error "ramp: [llength $up] samples up to the end of the top, [llength $down] from its start"
    }
    set out [dict create]
    foreach key {rise fall} indices [list $up $down] from {end start} {
        set times [lmap i $indices {lindex $time $i}]
        set position [crossing $times [lmap i $indices {lindex $sgb $i}] [lmap i $indices {lindex $half $i}] \
            $from "SGB against half of VDD on the ramp [expr {$key eq "rise" ? "up" : "down"}]" s]
        dict set out $key [at [lmap i $indices {lindex $vdd $i}] $position]
    }
    return $out
}

# ---- Netlists ----------------------------------------------------------------

# Lines of one subcircuit, continuation lines joined
proc startcheck::subcircuit {text name path} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {[regexp -nocase {^\.ends} $line]} { return $lines }
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string trim $line] ne "" && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    error "$path: no complete subcircuit $name"
}

# Nodes of an instance line: the fields between its name and its model
proc startcheck::nodes {line} {
    set f {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} { break }
        lappend f $word
    }
    return [lmap node [lrange $f 1 end-1] {string toupper $node}]
}

# The Schmitt trigger and output stage of bg_startup as a subcircuit of its
# own, each device line as drawn. A node of the stage other than its ports
# must reach no other device of the cell.
proc startcheck::trigger {text path} {
    variable stage
    variable stage_ports
    set lines [subcircuit $text bg_startup $path]
    set found [dict create]
    set others {}
    foreach line $lines {
        set name [string toupper [lindex $line 0]]
        if {$name in $stage} {
            if {[dict exists $found $name]} { error "$path: $name twice in bg_startup" }
            dict set found $name $line
        } elseif {![string match .* $name]} {
            lappend others $line
        }
    }
    foreach name $stage {
        if {![dict exists $found $name]} { error "$path: no $name in bg_startup" }
    }
    set private {}
    dict for {name line} $found {
        foreach node [nodes $line] {
            if {$node ni $stage_ports && $node ni $private} { lappend private $node }
        }
    }
    foreach line $others {
        foreach node [nodes $line] {
            if {$node in $private} { error "$path: node $node of the trigger stage also reaches [lindex $line 0]" }
        }
    }
    set out ".subckt startcheck_trigger $stage_ports\n"
    foreach name $stage { append out [dict get $found $name] \n }
    return "$out.ends\n"
}

# w, l and m of the deglitch capacitor as drawn
proc startcheck::drawn_cap {text path} {
    set lines [lsearch -all -inline -regexp [subcircuit $text bg_startup $path] {(?i)^XCDG\s}]
    if {[llength $lines] != 1} { error "$path: [llength $lines] capacitors XCDG in bg_startup, not one" }
    set line [lindex $lines 0]
    if {[lindex $line 3] ne "cap_cmim"} { error "$path: XCDG is '[lindex $line 3]', not cap_cmim" }
    set out [dict create m 1]
    foreach word [lrange $line 4 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set out [string tolower $key] $value }
    }
    foreach key {w l} {
        if {![dict exists $out $key]} { error "$path: XCDG has no $key" }
    }
    return $out
}

# ---- Decks -------------------------------------------------------------------

# The block at tt on the five netlists, with the given supply lines
proc startcheck::block {title lines} {
    variable netlists
    variable cells
    variable libraries
    variable options
    set d [spice::head $title $libraries]
    foreach cell $cells {
        set path [file join $netlists $cell.spice]
        if {![file isfile $path]} { error "no netlist $path" }
        append d ".include $path\n"
    }
    append d $lines "X1 vdd 0 vbgc bgok bandgap\n$options\n"
    return $d
}

# A second `dc` in the run of the sweep up starts at 3.0 V from another
# operating point (VBGC 1.126 V against the bench's 1.041 V), so each
# direction runs in its own deck from its own first point.
proc startcheck::sweep {dir direction} {
    variable sweep_lo
    variable sweep_hi
    variable sweep_step
    variable temp
    variable sgb
    if {$direction eq "up"} {
        lassign [list $sweep_lo $sweep_hi $sweep_step end] start stop step from
    } elseif {$direction eq "down"} {
        lassign [list $sweep_hi $sweep_lo [expr {-$sweep_step}] start] start stop step from
    } else {
        error "no sweep direction '$direction'"
    }
    set name startcheck_$direction
    set d [block "bandgap at tt, VDD swept $direction from $start to $stop V (checks/startcheck.tcl)" "VDD vdd 0 $start\n"]
    append d "[spice::control]option temp=$temp\ndc VDD $start $stop $step\nwrdata $name.dat v(vdd) v($sgb) v(vbgc)\n.endc\n.end\n"
    spice::run $dir $name $d
    set rows [expr {round(abs($stop - $start) / $sweep_step) + 1}]
    lassign [columns [file join $dir $name.dat] 3 $rows] scale vdd level vbgc
    if {[llength $vdd] != $rows} { error "$name.dat: [llength $vdd] points, not $rows" }
    foreach k {0 end} v [list $start $stop] {
        if {abs([lindex $vdd $k] - $v) > 1e-6} { error "$name.dat: VDD [lindex $vdd $k] V where the sweep has $v V" }
    }
    return [threshold $vdd $level $vbgc $from]
}

proc startcheck::ramp {dir} {
    variable ramp_top
    variable ramp_rise
    variable ramp_hold
    variable ramp_fall
    variable ramp_end
    variable ramp_max
    variable temp
    variable sgb
    set top_end [expr {$ramp_rise + $ramp_hold}]
    set stop [expr {$top_end + $ramp_fall}]
    set pwl "pwl(0 0 $ramp_rise $ramp_top $top_end $ramp_top $stop $ramp_end)"
    set d [block "bandgap at tt, VDD up to $ramp_top V and down to $ramp_end V (checks/startcheck.tcl)" "VDD vdd 0 dc 0 $pwl\n"]
    append d "[spice::control]option temp=$temp\ntran $ramp_max $stop 0 $ramp_max\nwrdata startcheck_ramp.dat v(vdd) v($sgb)\n.endc\n.end\n"
    spice::run $dir startcheck_ramp $d
    lassign [columns [file join $dir startcheck_ramp.dat] 2 [expr {round($stop / $ramp_max)}]] time vdd level
    if {abs([lindex $time end] - $stop) > 1e-9} { error "startcheck_ramp.dat ends at [lindex $time end] s, not $stop s" }
    return [edges $time $vdd $level $ramp_rise $top_end]
}

# C of the drawn cap_cmim from a 1 MHz AC run
proc startcheck::cap {dir drawn} {
    variable cap_freq
    variable temp
    set d [spice::head "cap_cmim as drawn in bg_startup (checks/startcheck.tcl)" {{cornerCAP.lib cap_typ}}]
    append d "VC p 0 dc 0 ac 1\nXC p 0 cap_cmim w=[dict get $drawn w] l=[dict get $drawn l] m=[dict get $drawn m]\n"
    append d "[spice::control]option temp=$temp\nac lin 1 $cap_freq $cap_freq\necho @ cap\n"
    append d "let cdg = -imag(i(vc)) / (2 * pi * $cap_freq)\nprint cdg\n.endc\n.end\n"
    return [cap_figure [spice::run $dir startcheck_cap $d] [file join $dir startcheck_cap.out]]
}

proc startcheck::cap_figure {log path} {
    set c [lindex [spice::get [spice::blocks $log $path] cap cdg $path] 0]
    if {$c <= 0} { error "$path: C_DG is $c F, not positive" }
    return $c
}

# Rising trip point of DG at the bench's supply
proc startcheck::trip {dir stage} {
    variable libraries
    variable options
    variable coreup_vdd
    variable trip_step
    variable temp
    set d [spice::head "Schmitt trigger of bg_startup as drawn, DG swept up (checks/startcheck.tcl)" [lrange $libraries 0 0]]
    append d $stage "VDD vdd 0 $coreup_vdd\nVDG dg 0 0\nXT vdd 0 dg bgokb bgok startcheck_trigger\n$options\n"
    append d "[spice::control]option temp=$temp\ndc VDG 0 $coreup_vdd $trip_step\nwrdata startcheck_trip.dat v(bgokb)\n.endc\n.end\n"
    spice::run $dir startcheck_trip $d
    set rows [expr {round($coreup_vdd / $trip_step) + 1}]
    lassign [columns [file join $dir startcheck_trip.dat] 1 $rows] vdg bgokb
    set half [lrepeat [llength $vdg] [expr {$coreup_vdd / 2}]]
    return [at $vdg [crossing $vdg $bgokb $half end "BGOKB against half of VDD" V]]
}

# MG1's current into DG held at half the trip point. The source sits on
# the cell's node itself, which ngspice joins by its expanded name.
proc startcheck::hold {dir vtrip} {
    variable coreup_vdd
    variable temp
    variable dg
    variable charger
    set v [expr {$vtrip / 2}]
    set d [block [format "bandgap at tt and %g V with DG held at %.4f V (checks/startcheck.tcl)" $coreup_vdd $v] "VDD vdd 0 $coreup_vdd\nVDG $dg 0 $v\n"]
    append d "[spice::control]option temp=$temp\nop\necho @ hold\n"
    append d "let icharge = @n.$charger\[ids\]\nlet iheld = i(vdg)\nlet vheld = v($dg)\nprint icharge iheld vheld\n.endc\n.end\n"
    return [hold_figures [spice::run $dir startcheck_hold $d] [file join $dir startcheck_hold.out] $v]
}

# The current in the source holding DG must be MG1's. A difference means
# that MG3 or a gate of the trigger takes current, so the cell is not in
# its charging state.
proc startcheck::hold_figures {log path v} {
    variable hold_mv
    variable hold_agree
    lassign [spice::get [spice::blocks $log $path] hold {icharge iheld vheld} $path] i held vheld
    if {abs($vheld - $v) > 1e-3 * $hold_mv} { error [format "%s: DG at %.4f V, not held at %.4f V" $path $vheld $v] }
    if {$i <= 0} { error [format "%s: MG1 carries %.4g A, no charge into DG" $path $i] }
    if {abs($held - $i) > $hold_agree * $i} {
        error [format "%s: the source holding DG takes %.4g A, MG1 gives %.4g A" $path $held $i]
    }
    return $i
}

# ---- Hand calculations -------------------------------------------------------

# VDD at which VDIV meets VBGC, with all bars on the rising edge and the
# top one shorted by MHY on the falling edge
proc startcheck::hand {vbgc bars bottom edge} {
    if {$bottom <= 0 || $bars <= $bottom} { error "a divider of $bars bars tapped $bottom above VSUB" }
    switch -- $edge {
        rise    { return [expr {$vbgc * $bars / double($bottom)}] }
        fall    { return [expr {$vbgc * ($bars - 1) / double($bottom)}] }
        default { error "no edge '$edge' (rise or fall)" }
    }
}

# t_sg, t_dg and their sum in seconds
proc startcheck::predicted {vrise cdg vtrip icharge} {
    variable coreup_ramp
    variable coreup_vdd
    foreach {name v} [list C_DG $cdg V_trip $vtrip I_charge $icharge V_rise $vrise] {
        if {$v <= 0} { error "$name is $v, not positive" }
    }
    set tsg [expr {$coreup_ramp * $vrise / $coreup_vdd}]
    set tdg [expr {$cdg * $vtrip / $icharge}]
    return [dict create t_sg $tsg t_dg $tdg t [expr {$tsg + $tdg}]]
}

# ---- Comparisons ---------------------------------------------------------------

# Each returns {verdict text}, the verdict "held" or "MISSED"
proc startcheck::agree {name dc ramp limit} {
    set d [expr {1e3 * ($dc - $ramp)}]
    return [list [expr {abs($d) <= $limit ? "held" : "MISSED"}] \
        [format "%s: DC %.1f mV, transient %.1f mV, difference %+.1f mV (limit %g)" $name [expr {1e3 * $dc}] [expr {1e3 * $ramp}] $d $limit]]
}

proc startcheck::hysteresis {name rise fall least} {
    set h [expr {1e3 * ($rise - $fall)}]
    return [list [expr {$h > $least ? "held" : "MISSED"}] \
        [format "%s: rising %.1f mV, falling %.1f mV, rising above falling by %+.1f mV (more than %g)" $name [expr {1e3 * $rise}] [expr {1e3 * $fall}] $h $least]]
}

proc startcheck::against_hand {name v hand how tol} {
    if {$hand <= 0} { error "$name: a hand figure of $hand V" }
    set r [expr {$v / $hand}]
    set lo [expr {1 - $tol}]
    set hi [expr {1 + $tol}]
    return [list [expr {$r >= $lo && $r <= $hi ? "held" : "MISSED"}] \
        [format "%s: %.1f mV, hand %.1f mV (%s), ratio %.4f (limits %.3f to %.3f)" $name [expr {1e3 * $v}] [expr {1e3 * $hand}] $how $r $lo $hi]]
}

# A threshold against VBGC of its DC sweep through the divider
proc startcheck::hand_line {name v sweep divider edge} {
    variable hand_tol
    lassign $divider bars bottom
    set vbgc [dict get $sweep vbgc]
    set hand [hand $vbgc $bars $bottom $edge]
    set used [expr {$edge eq "rise" ? $bars : $bars - 1}]
    return [against_hand $name $v $hand [format "VBGC %.2f mV of the DC sweep beside its crossing x %d / %d" [expr {1e3 * $vbgc}] $used $bottom] $hand_tol]
}

proc startcheck::delay {name bench parts how tol} {
    set t [dict get $parts t]
    if {$t <= 0} { error "$name: a predicted time of $t s" }
    set r [expr {1e-6 * $bench / $t}]
    set lo [expr {1 - $tol}]
    set hi [expr {1 + $tol}]
    return [list [expr {$r >= $lo && $r <= $hi ? "held" : "MISSED"}] \
        [format "%s: bench %.3f us, predicted %.3f us = t_sg %.3f us + t_dg %.3f us (%s), ratio %.4f (limits %.3f to %.3f)" \
            $name $bench [expr {1e6 * $t}] [expr {1e6 * [dict get $parts t_sg]}] [expr {1e6 * [dict get $parts t_dg]}] $how $r $lo $hi]]
}

# ---- Routes ------------------------------------------------------------------

# Each figure is stored as {ok value} or {failed why}
proc startcheck::route {figures key label script} {
    upvar 1 $figures fig
    if {[catch {uplevel 1 $script} r]} {
        dict set fig $key [list failed "$label: $r"]
    } else {
        dict set fig $key [list ok $r]
    }
}

proc startcheck::need {fig args} {
    set out {}
    foreach key $args {
        if {![dict exists $fig $key]} { error "no figure $key" }
        lassign [dict get $fig $key] status value
        if {$status ne "ok"} { error $value }
        lappend out $value
    }
    return $out
}

# Bench figure of the coreup row in values.csv
proc startcheck::bench {values} {
    variable row
    variable where
    return [values::value [values::load $values] $row $where $values]
}

# The divider's bars and tap from sizes.tcl
proc startcheck::divider {path} {
    set bg [spice::sizes $path]
    set out {}
    foreach key {su_div_n su_div_bottom} {
        if {![dict exists $bg $key]} { error "$path has no $key" }
        set v [dict get $bg $key]
        if {![string is integer -strict $v]} { error "$path: $key is '$v', no whole number" }
        lappend out $v
    }
    return $out
}

# Lines of every comparison from the figures. A comparison whose figures
# failed is missed, with the reason.
proc startcheck::judge {fig} {
    variable routes_mv
    variable hysteresis_mv
    variable bgok_tol
    variable coreup_ramp
    variable coreup_vdd
    variable cap_freq
    set results {}
    set checks {
        {"rising threshold, DC against transient" {
            lassign [need $fig up ramp] up ramp
            agree $name [dict get $up v] [dict get $ramp rise] $routes_mv
        }}
        {"falling threshold, DC against transient" {
            lassign [need $fig down ramp] down ramp
            agree $name [dict get $down v] [dict get $ramp fall] $routes_mv
        }}
        {"hysteresis of the DC sweeps" {
            lassign [need $fig up down] up down
            hysteresis $name [dict get $up v] [dict get $down v] $hysteresis_mv
        }}
        {"hysteresis of the transient" {
            lassign [need $fig ramp] ramp
            hysteresis $name [dict get $ramp rise] [dict get $ramp fall] $hysteresis_mv
        }}
        {"rising threshold of the DC sweep against hand" {
            lassign [need $fig up divider] up divider
            hand_line $name [dict get $up v] $up $divider rise
        }}
        {"rising threshold of the transient against hand" {
            lassign [need $fig ramp up divider] ramp up divider
            hand_line $name [dict get $ramp rise] $up $divider rise
        }}
        {"falling threshold of the DC sweep against hand" {
            lassign [need $fig down divider] down divider
            hand_line $name [dict get $down v] $down $divider fall
        }}
        {"falling threshold of the transient against hand" {
            lassign [need $fig ramp down divider] ramp down divider
            hand_line $name [dict get $ramp fall] $down $divider fall
        }}
        {"t_bgok at tt against ramp and deglitch" {
            lassign [need $fig bench up cap trip hold] bench up cap trip hold
            set parts [predicted [dict get $up v] [dict get $cap c] $trip $hold]
            set how [format "t_sg = %g us x V_rise_dc %.4f V / %g V, t_dg = C_DG %.2f fF x V_trip %.4f V / I_charge %.2f nA, C_DG of cap_cmim w=%s l=%s m=%s from a %g MHz AC run" \
                [expr {1e6 * $coreup_ramp}] [dict get $up v] $coreup_vdd [expr {1e15 * [dict get $cap c]}] $trip [expr {1e9 * $hold}] \
                [dict get $cap w] [dict get $cap l] [dict get $cap m] [expr {1e-6 * $cap_freq}]]
            delay $name $bench $parts $how $bgok_tol
        }}
    }
    foreach check $checks {
        lassign $check name script
        if {[catch $script r]} {
            lappend results [list MISSED "$name: $r"]
        } else {
            lappend results $r
        }
    }
    return $results
}

# ---- Entry ---------------------------------------------------------------------

proc startcheck::main {values outdir} {
    variable root
    variable netlists
    file delete [file join $outdir check.txt]
    set run [file join $outdir run]
    set fig [dict create]

    route fig kit "kit" {
        set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set kitname [expr {[info exists ::env(KIT)] ? $::env(KIT) : "ihp-sg13g2"}]
        spice::kit $pdkroot $kitname
    }
    route fig bench "coreup bench" { bench $values }
    route fig divider "divider sizes" { divider [file join $root blocks bandgap sizes.tcl] }

    # supply-good thresholds
    route fig up "DC sweep up" {
        need $fig kit
        sweep [file join $run up] up
    }
    route fig down "DC sweep down" {
        need $fig kit
        sweep [file join $run down] down
    }
    route fig ramp "supply ramp" {
        need $fig kit
        ramp [file join $run ramp]
    }

    # deglitch
    set startup [file join $netlists bg_startup.spice]
    route fig cap "C_DG" {
        need $fig kit
        if {![file isfile $startup]} { error "no netlist $startup" }
        set drawn [drawn_cap [pending::slurp $startup] $startup]
        dict set drawn c [cap [file join $run cap] $drawn]
    }
    route fig trip "V_trip" {
        need $fig kit
        if {![file isfile $startup]} { error "no netlist $startup" }
        trip [file join $run trip] [trigger [pending::slurp $startup] $startup]
    }
    route fig hold "I_charge" {
        need $fig kit
        hold [file join $run hold] [need $fig trip]
    }

    # lines
    set lines {}
    set bad 0
    foreach r [judge $fig] {
        lassign $r verdict line
        lappend lines "startcheck: $verdict $line"
        if {$verdict ne "held"} { incr bad }
    }
    file mkdir $outdir
    spice::spit [file join $outdir check.txt] [join $lines \n]\n
    puts [join $lines \n]
    return [expr {$bad ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} { puts "usage: tclsh checks/startcheck.tcl VALUES OUTDIR"; exit 1 }
    if {[catch {startcheck::main {*}$::argv} rc]} {
        puts "startcheck: $rc"
        catch {
            file mkdir [lindex $::argv 1]
            spice::spit [file join [lindex $::argv 1] check.txt] "startcheck: $rc\n"
        }
        exit 1
    }
    exit $rc
}
