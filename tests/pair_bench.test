# ============================================================================
# pair_bench.test
# Pair bench against fixtures and hand calculations
# ============================================================================
#   tclsh tests/pair_bench.test        (needs PDK_ROOT, xschem, ngspice, signoff)
package require tcltest 2.5
namespace import ::tcltest::*
# Run alone (tclsh) it takes tcltest options. Under tests/all.tcl, argv is
# Magic's own command line and the harness has configured tcltest already.
if {[info exists ::argv0] && [file tail $::argv0] eq "pair_bench.test"} {
    ::tcltest::configure {*}$argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests hxtest.tcl]
if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set: the kit's models are needed"}
# signoff sets SPICE_USERINIT_DIR for its own runs. Here the kit's .spiceinit
# beside each deck must be the one that ngspice reads.
unset -nocomplain ::env(SPICE_USERINIT_DIR)
set kit    ihp-sg13g2
set vdd    3.3
set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
set tmp    [exec mktemp -d]

# ---- Fixture pairs -----------------------------------------------------------

# Ports D1 D2 G1 G2 S VSUB as the cells have them. Side A is XMA (D1, G1).
# Sizes are the s, m and l cells' 2, 5 and 10 um fingers.
set balanced {
.subckt pair_s D1 D2 G1 G2 S VSUB
XMA D1 G1 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
XMB D2 G2 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
.ends
.subckt pair_m D1 D2 G1 G2 S VSUB
XMA D1 G1 S VSUB sg13_hv_nmos w=20u l=2u ng=4 m=1
XMB D2 G2 S VSUB sg13_hv_nmos w=20u l=2u ng=4 m=1
.ends
.subckt pair_l D1 D2 G1 G2 S VSUB
XMA D1 G1 S VSUB sg13_hv_nmos w=80u l=4u ng=8 m=1
XMB D2 G2 S VSUB sg13_hv_nmos w=80u l=4u ng=8 m=1
.ends
}

# Side A's w times k, in every pair (or in the one named)
proc widen {cells k {only pair_}} {
    set out {}
    set in {}
    foreach line [split $cells \n] {
        regexp {^\.subckt (\S+)} $line -> in
        if {[string match $only* $in] && [regexp {^(XMA .* w=)([0-9.]+)u(.*)$} $line -> head w tail]} {
            set line "$head[format %.6g [expr {$w * $k}]]u$tail"
        }
        lappend out $line
    }
    join $out \n
}

# A capacitor from one port of one pair to VSUB
proc loaded {cells cell port farad} {
    regsub "(?w)(^\\.subckt $cell .*?)(^\\.ends\$)" $cells \
        "\\1Cprobe $port VSUB $farad\n\\2"
}

# ---- Bench runs --------------------------------------------------------------

# The bench as netlisted from its schematic by the build's own script, once
proc bench_deck {} {
    hxt::bench_deck benches/pair.sch $::tmp
}

# One run folder at tt with extra parameter lines and the bench body given
proc simulate {name cells body {pdk ihp-sg13g2} {params ""}} {
    hxt::simulate $::tmp $name $cells {{cornerMOShv.lib mos_tt}} $::vdd $body $pdk $params
}

set offsets {vos_s_uv vos_m_uv vos_l_uv}
set drains {}
foreach s {s m l} {
    lappend drains cd1_${s}_ff cd2_${s}_ff cd_mismatch_${s}_pct
}

proc measure {name cells {pdk ihp-sg13g2} {params ""}} {
    hxt::figures [simulate $name $cells [bench_deck] $pdk $params] [concat $::offsets $::drains]
}

# The balanced fixture's figures, simulated once
proc balanced_figures {} {
    if {![info exists ::balanced_figures]} {
        set ::balanced_figures [measure balanced $::balanced]
    }
    return $::balanced_figures
}

# The bench's own circuit at its operating point (Vid = 0): gm and Id of
# each side of each pair, read from the devices.
proc op_point {name cells} {
    set probes {}
    foreach s {s m l} {
        foreach side {a b} {
            foreach p {gm ids} {lappend probes "@n.x_$s.xm$side.nsg13_hv_nmos\[$p\]"}
        }
    }
    set control ".control\nop\nprint [join $probes]\n.endc"
    regsub {(?w)^\.control$.*?^\.endc$} [bench_deck] $control body
    set log [simulate $name $cells $body]
    set found {}
    foreach {- s side p value} [regexp -all -inline -line \
            {^@n\.x_(.)\.xm(.)\.nsg13_hv_nmos\[(\w+)\]\s*=\s*(\S+)$} $log] {
        dict set found $s$side$p $value
    }
    if {[dict size $found] != 12} {error "op: read [dict size $found] of 12 values"}
    return $found
}

# ---- Extracted cells and the kit's junction model ----------------------------

# signoff's extraction of the three pair cells, the netlist the bench runs on
# in sign-off (read once)
proc extracted {} {
    if {![info exists ::extracted]} {
        exec sh -c {cd "$1" && signoff extract signoff/primitives.toml pair_s pair_m pair_l} sh $::root
        set ::extracted ""
        foreach cell {pair_s pair_m pair_l} {
            append ::extracted [hxt::slurp [file join $::root build extracted $cell.spice]] \n
        }
    }
    return $::extracted
}

# Junction geometry on one net of one extracted cell: bottom area (m2),
# STI edge and gate edge (m), summed over the drain and source terminals on
# it. Magic's pd and ps include the gate edge, which the model's swjuncap = 3
# takes off again (LS = PD - W, LG = W at ng = 1).
proc junction_geometry {netlist cell net} {
    if {![regexp "(?w)^\\.subckt $cell .*?^\\.ends\[^\n\]*\$" $netlist body]} {
        error "no subcircuit $cell in the extracted netlist"
    }
    set si {p 1e-12 u 1e-6 n 1e-9}
    set area 0.0
    set sti  0.0
    set gate 0.0
    set terminals 0
    foreach line [lrange [split $body \n] 1 end-1] {
        if {[regexp {^(\*|Rw|Cw)} $line]} { continue }
        if {![regexp {^X\S+ (\S+) \S+ (\S+) \S+ sg13_hv_nmos (.*)$} $line -> d s rest]} {
            error "extracted $cell: cannot read: $line"
        }
        set p [dict create]
        foreach {- key value unit} [regexp -all -inline {(\w+)=([0-9.eE+-]+)([pun]?)} $rest] {
            dict set p $key [expr {$value * ($unit eq "" ? 1 : [dict get $si $unit])}]
        }
        foreach key {ad pd as ps w} {
            if {![dict exists $p $key]} { error "extracted $cell: no $key in: $line" }
        }
        if {[dict exists $p ng] && [dict get $p ng] != 1} {
            error "extracted $cell: ng [dict get $p ng], the geometry is read for ng = 1 only"
        }
        foreach node [list $d $s] a {ad as} per {pd ps} {
            if {[lindex [split $node _] 0] ne $net} { continue }
            incr terminals
            set area [expr {$area + [dict get $p $a]}]
            set sti  [expr {$sti + [dict get $p $per] - [dict get $p w]}]
            set gate [expr {$gate + [dict get $p w]}]
        }
    }
    if {$terminals == 0} { error "extracted $cell: no device terminal on $net" }
    return [dict create area $area sti $sti gate $gate terminals $terminals]
}

# The typical corner's multiplier of one zero-bias junction capacitance
proc multiplier {part} {
    set corner [hxt::slurp [file join $::models cornerMOShv.lib]]
    if {![regexp {(?s)\.LIB mos_tt\n(.*?)\.ENDL mos_tt} $corner -> tt]} {
        error "no section mos_tt in cornerMOShv.lib"
    }
    if {![regexp "sg13g2_hv_nmos_cjor$part\\s*=\\s*(\[0-9.\]+)" $tt -> k]} {
        error "mos_tt sets no sg13g2_hv_nmos_cjor$part"
    }
    return $k
}

# The hv NMOS junction parameters of the kit's model card and the typical
# corner's multipliers of the three zero-bias capacitances
proc kit_juncap {} {
    set card [hxt::slurp [file join $::models sg13g2_moshv_parm.lib]]
    if {![regexp {(?s)\.model sg13g2_hv_nmos_psp .*?(?=\n\.model|\Z)} $card block]} {
        error "no model sg13g2_hv_nmos_psp in sg13g2_moshv_parm.lib"
    }
    set params [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\S+)} $block] {
        dict set params [string tolower $key] [string trim $value ']
    }
    set out [dict create]
    foreach key {swjuncap swjunasym} want {3.0 0.0} {
        if {![dict exists $params $key] || [dict get $params $key] != $want} {
            error "the card's $key is not $want: the hand calculation assumes it"
        }
    }
    foreach part {bot sti gat} {
        foreach key [list cjor$part vbir$part p$part] {
            if {![dict exists $params $key]} { error "the card has no $key" }
        }
        set expr [dict get $params cjor$part]
        if {![regexp "^(\[0-9.eE+-\]+)\\*sg13g2_hv_nmos_cjor$part\$" $expr -> c0]} {
            error "cjor$part = '$expr' is not of the form NUMBER*sg13g2_hv_nmos_cjor$part"
        }
        set k [multiplier $part]
        dict set out $part [list [expr {$c0 * $k}] [dict get $params vbir$part] [dict get $params p$part]]
    }
    return $out
}

# Junction capacitance in fF at reverse bias vr: C0 (1 + vr / VBIR)^-P for the
# bottom, STI edge and gate edge. The card's 21 degC reference moves the
# figure at 27 degC by well under 1 %.
proc junction_hand {geometry vr} {
    set card [kit_juncap]
    set total 0.0
    foreach part {bot sti gat} size {area sti gate} {
        lassign [dict get $card $part] c0 vbir p
        set total [expr {$total + [dict get $geometry $size] * $c0 * pow(1 + $vr / $vbir, -$p)}]
    }
    return [expr {$total * 1e15}]
}

# The bench's drain bias against VSUB: vdd - vfold
proc drain_bias {} {
    if {![regexp -line {^\.param .*\mvfold=([0-9.]+)} [bench_deck] -> vfold]} {
        error "the bench deck sets no vfold"
    }
    return [expr {$::vdd - $vfold}]
}

# ---- Offset ------------------------------------------------------------------

# Equal devices: no offset, to well under the 100 uV row
test pair-balanced {equal devices give |vos| < 1 uV at every size} -body {
    set v [balanced_figures]
    set bad {}
    foreach name $offsets {
        set value [dict get $v $name]
        if {abs($value) >= 1.0} {lappend bad $name=$value}
    }
    set bad
} -result {}

# Side A 1 % wider is the stronger side, so G1 needs less drive and vos < 0.
# At equal currents, first order, vos = -(Id/gm) dW/W. With dW/W = 1 % this
# holds for the 5 and 10 um fingers of pair_m and pair_l (within 20 %). The
# kit's narrow-width effect gives the 2 um fingers of pair_s only about 0.67 %
# more current for 1 % more w, so for every size the current split dId/Id of
# the operating point at vos = 0 stands for dW/W too (within 10 %). Both catch
# a factor of 2 (the gates driven with the whole Vid each) and a swapped sense.
test pair-unbalanced {vos of a 1 % wider side A matches -(Id/gm) dW/W} -body {
    set cells [widen $balanced 1.01]
    set v [measure unbalanced $cells]
    set op [op_point unbalanced_op $cells]
    set bad {}
    foreach s {s m l} {
        set ia [dict get $op ${s}aids]
        set ib [dict get $op ${s}bids]
        set gm [expr {([dict get $op ${s}agm] + [dict get $op ${s}bgm]) / 2}]
        set by_split [expr {-1e6 * ($ia - $ib) / $gm}]
        set by_w [expr {-1e6 * ($ia + $ib) / 2 / $gm * 0.01}]
        set vos [dict get $v vos_${s}_uv]
        if {$vos >= 0 || abs($vos / $by_split - 1) > 0.10} {lappend bad "$s: vos $vos uV, -dId/gm $by_split uV"}
        if {$s ne "s" && abs($vos / $by_w - 1) > 0.20} {lappend bad "$s: vos $vos uV, -(Id/gm) dW/W $by_w uV"}
    }
    set bad
} -result {}

# ---- Drain capacitance -------------------------------------------------------

# Equal devices load both drains alike
test pair-cd-balanced {equal devices give cd1 = cd2 within 0.1 %} -body {
    set v [balanced_figures]
    set bad {}
    foreach s {s m l} {
        set c1 [dict get $v cd1_${s}_ff]
        set c2 [dict get $v cd2_${s}_ff]
        if {$c1 <= 0 || abs($c1 / $c2 - 1) > 1e-3 || abs([dict get $v cd_mismatch_${s}_pct]) > 0.1} {
            lappend bad "$s: cd1 $c1 fF, cd2 $c2 fF"
        }
    }
    set bad
} -result {}

# 10 fF added to one drain of pair_m, on D1 and then on D2: that drain's
# figure grows by 10 fF, the other's stays, and the mismatch takes the sign
# of the loaded side. Catches a swapped drain, a factor of 2 and the sense.
foreach {port own other sign} {D1 cd1 cd2 1 D2 cd2 cd1 -1} {
    test pair-cd-probe-$port "10 fF on $port of pair_m moves $own only" -body {
        set base [balanced_figures]
        set v [measure probe_$port [loaded $balanced pair_m $port 10f]]
        set grow [expr {[dict get $v ${own}_m_ff] - [dict get $base ${own}_m_ff]}]
        set stay [expr {[dict get $v ${other}_m_ff] - [dict get $base ${other}_m_ff]}]
        set mismatch [dict get $v cd_mismatch_m_pct]
        list [expr {abs($grow - 10) < 0.05}] [expr {abs($stay) < 0.01}] \
            [expr {$mismatch * $sign > 0}] [format "grow %.4f stay %.4f" $grow $stay]
    } -match glob -result {1 1 1 *}
}

# On the extracted pair_m, the junction part of each drain's figure (the run
# with the three zero-bias junction capacitances doubled, less the run at the
# corner's own) against the hand calculation from the extracted ad, pd, as, ps
# and the kit's card, at the bench's drain bias. D1 carries 6 terminals and
# D2 4, so a swapped drain fails by 50 %.
test pair-cd-junction-hand {the junction part of cd1_m and cd2_m within 10 % of the hand calculation} -body {
    set cells [extracted]
    set double {}
    foreach part {bot sti gat} {
        append double ".param sg13g2_hv_nmos_cjor$part=[expr {2 * [multiplier $part]}]\n"
    }
    set v1 [measure extracted_cd $cells]
    set v2 [measure extracted_cd_double $cells ihp-sg13g2 $double]
    set bad {}
    foreach net {D1 D2} name {cd1_m_ff cd2_m_ff} {
        set geometry [junction_geometry $cells pair_m $net]
        set hand [junction_hand $geometry [drain_bias]]
        set sim [expr {[dict get $v2 $name] - [dict get $v1 $name]}]
        if {abs($sim / $hand - 1) > 0.10} {
            lappend bad [format "%s: simulated junction %.3f fF, hand %.3f fF" $net $sim $hand]
        }
    }
    set bad
} -result {}

# ---- Refused inputs ----------------------------------------------------------

test pair-no-netlist {no cells netlist: the measurement fails} -body {
    measure no_netlist ""
} -returnCodes error -match glob -result {ngspice failed in no_netlist: *include file cells.spice*}

test pair-one-cell-missing {a netlist without pair_l: the measurement fails} -body {
    measure no_pair_l [hxt::without $balanced pair_l]
} -returnCodes error -match glob -result {ngspice failed in no_pair_l: *unknown subckt*pair_l*}

test pair-beyond-sweep {an offset beyond the +-20 mV sweep: no number} -body {
    measure beyond [widen $balanced 1.5 pair_s]
} -returnCodes error -match glob -result {ngspice: *measure*vid_s*}

test pair-nokit {a kit that is not there (PDK=nokit): the measurement fails} -body {
    measure nokit $balanced nokit
} -returnCodes error -match glob -result {ngspice failed in nokit: *}

test pair-cd-geometry-garbled {an extracted device line without ad: an error, not a zero} -body {
    junction_geometry ".subckt pair_m D1 D2 G1 G2 S VSUB\nX1 D1 G1 S VSUB sg13_hv_nmos pd=5.38u as=0.95p ps=5.38u w=5u l=2u\n.ends pair_m" pair_m D1
} -returnCodes error -match glob -result {extracted pair_m: no ad in: *}

test pair-cd-geometry-no-terminal {a net that no device touches: an error} -body {
    junction_geometry ".subckt pair_m D1 D2 G1 G2 S VSUB\nX1 D1 G1 S VSUB sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u\n.ends pair_m" pair_m D2
} -returnCodes error -match glob -result {extracted pair_m: no device terminal on D2}

# ---- Garbled logs ------------------------------------------------------------

set good "vos_s_uv = 1.0e-06\nvos_m_uv = -2.5e+00\nvos_l_uv = 3\n"
foreach {s c1 c2 mm} {s 9.6 7.3 27.2 m 19.1 14.2 28.9 l 64.8 53.4 19.3} {
    append good "cd1_${s}_ff = $c1\ncd2_${s}_ff = $c2\ncd_mismatch_${s}_pct = $mm\n"
}
test pair-parse-good {a clean log gives its twelve figures} -body {
    dict values [hxt::figures $good [concat $offsets $drains]]
} -result {1.0e-06 -2.5e+00 3 9.6 7.3 27.2 19.1 14.2 28.9 64.8 53.4 19.3}

foreach {case text} [list \
        nan        [string map {-2.5e+00 nan} $good] \
        empty      [string map {-2.5e+00 {}} $good] \
        cut        [string range $good 0 end-12] \
        trailing   [string map {-2.5e+00 -2.5e+00x} $good] \
        twice      "${good}vos_m_uv = 0\n" \
        failed     "meas dc vid_s when i(vd1_s)=vexprint1 failed!\n$good" \
        rhs        "Error: RHS \"vid_s*1e6\" invalid\n$good" \
        cd-nan     [string map {{cd1_m_ff = 19.1} {cd1_m_ff = nan}} $good] \
        cd-missing [string map {{cd2_l_ff = 53.4} {}} $good] \
        cd-vector  "Warning from checkvalid: vector cd1_s_ff is not available or has zero length.\n$good"] {
    test pair-parse-$case "a garbled log ($case) is an error" -body {
        hxt::figures $text [concat $offsets $drains]
    } -returnCodes error -result * -match glob
}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {exit 1}
