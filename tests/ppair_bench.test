# ============================================================================
# ppair_bench.test
# PMOS and two-row pair bench against fixtures
# ============================================================================
#   tclsh tests/ppair_bench.test       (needs PDK_ROOT, xschem, ngspice, signoff)
package require tcltest 2.5
namespace import -force ::tcltest::*
# Run alone (tclsh) it takes tcltest options. Under tests/all.tcl, argv is
# Magic's own command line and the harness has configured tcltest already.
if {[info exists ::argv0] && [file tail $::argv0] eq "ppair_bench.test"} {
    ::tcltest::configure {*}$argv
}
source [file join [file dirname [file normalize [info script]]] hxtest.tcl]

if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set: the kit's models are needed"}
# signoff sets SPICE_USERINIT_DIR for its own runs. Here the kit's .spiceinit
# beside each deck must be the one that ngspice reads.
unset -nocomplain ::env(SPICE_USERINIT_DIR)

# State stays in this namespace because pair_bench.test, sourced into the
# same interpreter, keeps globals and procs of the same names.
namespace eval ppbench {
    variable root  $hxt::root
    variable vdd   3.3
    variable tmp   [exec mktemp -d]
    variable slots {s m l xm}

    # Ports as the cells have them. Side A is XMA (D1, G1). Sizes are the
    # listed cells' fingers, without dummies.
    variable balanced {
.subckt ppair_s D1 D2 G1 G2 S VNW
XMA D1 G1 S VNW sg13_hv_pmos w=8u l=1u ng=4 m=1
XMB D2 G2 S VNW sg13_hv_pmos w=8u l=1u ng=4 m=1
.ends
.subckt ppair_m D1 D2 G1 G2 S VNW
XMA D1 G1 S VNW sg13_hv_pmos w=20u l=2u ng=4 m=1
XMB D2 G2 S VNW sg13_hv_pmos w=20u l=2u ng=4 m=1
.ends
.subckt ppair_l D1 D2 G1 G2 S VNW
XMA D1 G1 S VNW sg13_hv_pmos w=66u l=5u ng=8 m=1
XMB D2 G2 S VNW sg13_hv_pmos w=66u l=5u ng=8 m=1
.ends
.subckt pairx_m D1 D2 G1 G2 S VSUB
XMA D1 G1 S VSUB sg13_hv_nmos w=20u l=2u ng=4 m=1
XMB D2 G2 S VSUB sg13_hv_nmos w=20u l=2u ng=4 m=1
.ends
}

    # Device of each slot of the bench
    variable device {s sg13_hv_pmos m sg13_hv_pmos l sg13_hv_pmos xm sg13_hv_nmos}
}

# ---- Fixture edits -----------------------------------------------------------

# Side A's w times k in the cells named (all by default)
proc ppbench::widen {cells k {only {ppair_s ppair_m ppair_l pairx_m}}} {
    set out {}
    set in ""
    set hits 0
    foreach line [split $cells \n] {
        regexp {^\.subckt (\S+)} $line -> in
        if {$in in $only && [regexp {^(XMA .* w=)([0-9.]+)u(.*)$} $line -> head w tail]} {
            set line "$head[format %.6g [expr {$w * $k}]]u$tail"
            incr hits
        }
        lappend out $line
    }
    if {$hits != [llength $only]} { error "widen: $hits of [llength $only] cells found" }
    join $out \n
}

# A capacitor from one port of each cell named to ground
proc ppbench::loaded {cells names port farad} {
    foreach name $names {
        set n [regsub "(?w)(^\\.subckt $name .*?)(^\\.ends\$)" $cells \
            "\\1Cprobe $port 0 $farad\n\\2" cells]
        if {$n != 1} { error "loaded: no subcircuit $name" }
    }
    return $cells
}

# One subcircuit of a netlist under another name, alone
proc ppbench::renamed {cells from to} {
    if {![regexp "(?w)^\\.subckt $from .*?^\\.ends\[^\n\]*\$" $cells body]} {
        error "renamed: no subcircuit $from"
    }
    regsub "^\\.subckt $from " $body ".subckt $to " body
    regsub "\\.ends\[^\n\]*\$" $body ".ends $to" body
    return $body
}

# ---- Deck edits --------------------------------------------------------------

# The instance line of one slot, split into name, D1, D2, G1, G2 and the rest
proc ppbench::instance {deck slot} {
    if {![regexp -line "^(x_$slot) (\\S+) (\\S+) (\\S+) (\\S+) (.*)\$" $deck line name d1 d2 g1 g2 rest]} {
        error "the deck has no instance x_$slot"
    }
    list $line $name $d1 $d2 $g1 $g2 $rest
}

# A source of volts in series with one gate (G1 or G2) of one slot, its
# positive end on the device side
proc ppbench::gate_source {deck slot port volts} {
    lassign [instance $deck $slot] line name d1 d2 g1 g2 rest
    set inner G_plant_$slot
    if {$port eq "G1"} {
        set new "$name $d1 $d2 $inner $g2 $rest\nVplant_$slot $inner $g1 $volts"
    } else {
        set new "$name $d1 $d2 $g1 $inner $rest\nVplant_$slot $inner $g2 $volts"
    }
    string map [list $line $new] $deck
}

# One slot with its D1 and D2 nets exchanged
proc ppbench::swap_drains {deck slot} {
    lassign [instance $deck $slot] line name d1 d2 g1 g2 rest
    string map [list $line "$name $d2 $d1 $g1 $g2 $rest"] $deck
}

# ---- Bench runs --------------------------------------------------------------

# The bench as netlisted from its schematic by the build's own script, once
proc ppbench::deck {} {
    variable tmp
    hxt::bench_deck benches/ppair.sch $tmp
}

# One run folder at tt with the cells, a deck (the bench by default) and
# extra parameter lines
proc ppbench::simulate {name cells {body ""} {pdk ihp-sg13g2} {params ""}} {
    variable tmp
    variable vdd
    if {$body eq ""} { set body [deck] }
    hxt::simulate $tmp $name $cells {{cornerMOShv.lib mos_tt}} $vdd $body $pdk $params
}

# Every printed figure
proc ppbench::names {} {
    variable slots
    set out {}
    foreach s $slots { lappend out vos_${s}_uv }
    foreach s $slots { lappend out cd1_${s}_ff cd2_${s}_ff cd_mismatch_${s}_pct }
    return $out
}

proc ppbench::measure {name cells {body ""} {pdk ihp-sg13g2}} {
    hxt::figures [simulate $name $cells $body $pdk] [names]
}

# Balanced figures, simulated once
proc ppbench::balanced_figures {} {
    variable balanced
    variable balanced_figures
    if {![info exists balanced_figures]} {
        set balanced_figures [measure balanced $balanced]
    }
    return $balanced_figures
}

# The bench's own circuit at its operating point (Vid = 0): gm and |Id| of
# each side of each slot, read from the devices
proc ppbench::op_point {name cells} {
    variable slots
    variable device
    set probes {}
    foreach s $slots {
        foreach side {a b} {
            foreach p {gm ids} { lappend probes "@n.x_$s.xm$side.n[dict get $device $s]\[$p\]" }
        }
    }
    set control ".control\nop\nprint [join $probes]\n.endc"
    regsub {(?w)^\.control$.*?^\.endc$} [deck] $control body
    set log [simulate $name $cells $body]
    set found {}
    foreach {- s side p value} [regexp -all -inline -line \
            {^@n\.x_(\w+)\.xm(.)\.nsg13_hv_[np]mos\[(\w+)\]\s*=\s*(\S+)$} $log] {
        dict set found $s$side$p [expr {abs($value)}]
    }
    if {[dict size $found] != 16} { error "op: read [dict size $found] of 16 values" }
    return $found
}

# Gate, drain and source voltages and drain currents of every slot at the
# operating point (Vid = 0), name -> value
proc ppbench::bias {name cells} {
    variable slots
    set probes {v(gp1) v(gp2) v(gn1) v(gn2)}
    foreach s $slots { lappend probes v(d1_$s) v(d2_$s) v(s_$s) i(vd1_$s) i(vd2_$s) }
    set control ".control\nop\nprint [join $probes]\n.endc"
    regsub {(?w)^\.control$.*?^\.endc$} [deck] $control body
    set log [simulate $name $cells $body]
    set found {}
    foreach probe $probes {
        if {![regexp -line "^[regsub -all {[()]} $probe {\\\0}]\\s*=\\s*(\\S+)\$" $log -> value]} {
            error "bias: no $probe in the log"
        }
        dict set found $probe $value
    }
    return $found
}

# signoff's extraction of pair_m and pairx_m (read once)
proc ppbench::extracted {} {
    variable root
    variable extracted
    if {![info exists extracted]} {
        exec sh -c {cd "$1" && signoff extract signoff/primitives.toml pair_m pairx_m} sh $root
        set extracted [dict create]
        foreach cell {pair_m pairx_m} {
            dict set extracted $cell [hxt::slurp [file join $root build extracted $cell.spice]]
        }
    }
    return $extracted
}

# The fixture PMOS cells with one extracted NMOS cell in pairx_m's slot
proc ppbench::with_extracted {cell} {
    variable balanced
    set cells [hxt::without $balanced pairx_m]
    append cells \n [renamed [dict get [extracted] $cell] $cell pairx_m] \n
}

# The cases run inside ppbench and read its variables.
namespace eval ppbench {

# ---- Conditions --------------------------------------------------------------

# At the supply given to the run: PMOS gates at 0.7 V, their drains at
# 0.5 V and their sources at least 0.5 V above the gates, pairx_m's gates at vdd/2 and
# drains at vdd - 0.5 V, and 10 uA in every drain.
test ppair-bias {the operating point holds the bench's stated conditions} -body {
    set b [bias bias $balanced]
    set want [dict create v(gp1) 0.7 v(gp2) 0.7 v(gn1) [expr {$vdd / 2}] v(gn2) [expr {$vdd / 2}]]
    foreach s $slots {
        set drain [expr {$s eq "xm" ? $vdd - 0.5 : 0.5}]
        dict set want v(d1_$s) $drain
        dict set want v(d2_$s) $drain
        dict set want i(vd1_$s) 10e-6
        dict set want i(vd2_$s) 10e-6
    }
    set bad {}
    dict for {probe value} $want {
        if {abs([dict get $b $probe] / $value - 1) > 1e-4} { lappend bad "$probe [dict get $b $probe], not $value" }
    }
    foreach s {s m l} {
        if {[dict get $b v(s_$s)] < 0.7 + 0.5} { lappend bad "v(s_$s) [dict get $b v(s_$s)]" }
    }
    set bad
} -result {}

# ---- Offset ------------------------------------------------------------------

test ppair-balanced {equal devices give |vos| < 1 uV in every slot} -body {
    set v [balanced_figures]
    set bad {}
    foreach s $slots {
        set value [dict get $v vos_${s}_uv]
        if {abs($value) >= 1.0} { lappend bad vos_${s}_uv=$value }
    }
    set bad
} -result {}

# Side A 1 % wider is the stronger side. vos is V(G1) - V(G2) for every
# slot, and a PMOS turns on as its gate falls, so the PMOS cells need G1
# higher (vos > 0) and pairx_m needs G1 lower (vos < 0). At equal currents,
# first order, |vos| = (Id/gm) dW/W, and the current split |dId|/gm at the
# operating point (vos = 0) stands for it within 10 % at every size. The
# w change alone holds within 20 % for the 5 um and wider fingers. Both
# catch a factor of 2 and a swapped sense.
test ppair-unbalanced {vos of a 1 % wider side A has the sign of its device type and the size of dId/gm} -body {
    set cells [widen $balanced 1.01]
    set v [measure unbalanced $cells]
    set op [op_point unbalanced_op $cells]
    set bad {}
    foreach s $slots {
        set sense [expr {$s eq "xm" ? -1 : 1}]
        set ia [dict get $op ${s}aids]
        set ib [dict get $op ${s}bids]
        set gm [expr {([dict get $op ${s}agm] + [dict get $op ${s}bgm]) / 2}]
        set by_split [expr {$sense * 1e6 * ($ia - $ib) / $gm}]
        set by_w [expr {$sense * 1e6 * ($ia + $ib) / 2 / $gm * 0.01}]
        set vos [dict get $v vos_${s}_uv]
        if {$vos * $sense <= 0 || abs($vos / $by_split - 1) > 0.10} {
            lappend bad "$s: vos $vos uV, dId/gm $by_split uV"
        }
        if {$s ne "s" && abs($vos / $by_w - 1) > 0.20} {
            lappend bad "$s: vos $vos uV, (Id/gm) dW/W $by_w uV"
        }
    }
    set bad
} -result {}

# The hand check. 1 mV in series with G1 of ppair_m, positive at the gate,
# gives side A's device V(G1) + 1 mV. Balance holds the devices' own gate
# difference at the balanced offset, so V(G1) - V(G2) must fall by 1 mV
# (vos_m -1000 uV), whatever the device type. The same source on G2 of
# pairx_m raises vos_xm by 1000 uV. A 10 uV tolerance catches a factor of
# 2 (500 or 2000 uV) and a swapped sign. s and l stay balanced.
test ppair-gate-source {1 mV in series with G1 of ppair_m and G2 of pairx_m moves vos_m by -1000 uV and vos_xm by +1000 uV} -body {
    set body [gate_source [gate_source [deck] m G1 1m] xm G2 1m]
    set v [measure gate_source $balanced $body]
    set base [balanced_figures]
    set bad {}
    foreach s $slots want {0 -1000 0 1000} tolerance {1 10 1 10} {
        set move [expr {[dict get $v vos_${s}_uv] - [dict get $base vos_${s}_uv]}]
        if {abs($move - $want) > $tolerance} { lappend bad [format "%s: moved %.3f uV, not %d" $s $move $want] }
    }
    set bad
} -result {}

# ---- Drain capacitance -------------------------------------------------------

test ppair-cd-balanced {equal devices give cd1 = cd2 within 0.1 % in every slot} -body {
    set v [balanced_figures]
    set bad {}
    foreach s $slots {
        set c1 [dict get $v cd1_${s}_ff]
        set c2 [dict get $v cd2_${s}_ff]
        if {$c1 <= 0 || abs($c1 / $c2 - 1) > 1e-3 || abs([dict get $v cd_mismatch_${s}_pct]) > 0.1} {
            lappend bad "$s: cd1 $c1 fF, cd2 $c2 fF"
        }
    }
    set bad
} -result {}

# 10 fF added to one drain of every cell, D1 and then D2: that drain's
# figure grows by 10 fF, the other's stays, and the mismatch takes the sign
# of the loaded side. Catches a swapped drain in any slot.
foreach {port own other sign} {D1 cd1 cd2 1 D2 cd2 cd1 -1} {
    test ppair-cd-probe-$port "10 fF on $port of every cell moves $own only" -body {
        set base [balanced_figures]
        set cells [loaded $balanced {ppair_s ppair_m ppair_l pairx_m} $port 10f]
        set v [measure probe_$port $cells]
        set bad {}
        foreach s $slots {
            set grow [expr {[dict get $v ${own}_${s}_ff] - [dict get $base ${own}_${s}_ff]}]
            set stay [expr {[dict get $v ${other}_${s}_ff] - [dict get $base ${other}_${s}_ff]}]
            if {abs($grow - 10) > 0.05 || abs($stay) > 0.01 || [dict get $v cd_mismatch_${s}_pct] * $sign <= 0} {
                lappend bad [format "%s: grow %.4f fF, stay %.4f fF" $s $grow $stay]
            }
        }
        set bad
    } -result {}
}

# signoff's extracted pairx_m in its own slot at tt: both drains carry the
# same diffusion and wiring, so cd1 and cd2 agree within 2 %.
test ppair-cd-pairx-extracted {extracted pairx_m: |cd_mismatch_xm| < 2 %} -body {
    set v [measure pairx_extracted [with_extracted pairx_m]]
    set c1 [dict get $v cd1_xm_ff]
    set c2 [dict get $v cd2_xm_ff]
    set mismatch [dict get $v cd_mismatch_xm_pct]
    list [expr {$c1 > 0 && $c2 > 0}] [expr {abs($mismatch) < 2}] \
        [format "cd1 %.3f fF, cd2 %.3f fF, %.3f %%" $c1 $c2 $mismatch]
} -match glob -result {1 1 *}

# The one-row pair_m, extracted, in pairx_m's slot: D1 has the end columns
# and the dummies' drains, so cd1 is above cd2 (by about 29 % in the pair
# bench). A bench that swapped the drains would show it below. The pair
# bench, given the same cell in all three of its slots, must print the same
# offset and drain figures, because pairx_m's slot runs under exactly its
# conditions.
test ppair-cd-pair-m-extracted {extracted pair_m in pairx_m's slot: cd1 above cd2, and the pair bench's own figures} -body {
    set cells [extracted]
    set v [measure pair_m_extracted [with_extracted pair_m]]
    set one [dict get $cells pair_m]
    set nmos "$one\n[renamed $one pair_m pair_s]\n[renamed $one pair_m pair_l]\n"
    set log [simulate pair_m_in_pair $nmos [hxt::bench_deck benches/pair.sch $tmp]]
    set pair [hxt::figures $log {vos_m_uv cd1_m_ff cd2_m_ff cd_mismatch_m_pct}]
    set bad {}
    if {[dict get $v cd_mismatch_xm_pct] < 10} { lappend bad "cd_mismatch_xm [dict get $v cd_mismatch_xm_pct] %" }
    foreach figure {cd1 cd2 cd_mismatch} unit {ff ff pct} {
        set here [dict get $v ${figure}_xm_$unit]
        set there [dict get $pair ${figure}_m_$unit]
        if {abs($here / $there - 1) > 1e-3} { lappend bad "$figure: $here here, $there in the pair bench" }
    }
    if {abs([dict get $v vos_xm_uv] - [dict get $pair vos_m_uv]) > 0.01} {
        lappend bad "vos: [dict get $v vos_xm_uv] uV here, [dict get $pair vos_m_uv] uV in the pair bench"
    }
    set bad
} -result {}

# The same extracted pair_m in a copy of the deck with D1 and D2 exchanged
# at pairx_m's slot: the mismatch changes sign, to within 0.1 % of its size.
test ppair-cd-swapped-drains {drains swapped in the deck: pair_m's cd_mismatch flips sign} -body {
    set cells [with_extracted pair_m]
    set straight [dict get [measure pair_m_extracted_again $cells] cd_mismatch_xm_pct]
    set swapped [dict get [measure pair_m_swapped $cells [swap_drains [deck] xm]] cd_mismatch_xm_pct]
    list [expr {$straight > 10}] [expr {$swapped < -10}] [expr {abs($swapped / $straight + 1) < 1e-3}] \
        [format "straight %.3f %%, swapped %.3f %%" $straight $swapped]
} -match glob -result {1 1 1 *}

# ---- Refused inputs ----------------------------------------------------------

test ppair-no-netlist {no cells netlist: the measurement fails} -body {
    measure no_netlist ""
} -returnCodes error -match glob -result {ngspice failed in no_netlist: *include file cells.spice*}

test ppair-one-cell-missing {a netlist without pairx_m: the measurement fails} -body {
    measure no_pairx_m [hxt::without $balanced pairx_m]
} -returnCodes error -match glob -result {ngspice failed in no_pairx_m: *unknown subckt*pairx_m*}

# Side A 1.5 times as wide puts the offset some 40 mV out, beyond the
# +-20 mV sweep: above it for ppair_s, below it for pairx_m.
foreach {cell slot} {ppair_s s pairx_m xm} {
    test ppair-beyond-sweep-$slot "an offset of $cell beyond the sweep: no number" -body {
        measure beyond_$slot [widen $balanced 1.5 $cell]
    } -returnCodes error -match glob -result "ngspice: *vid_$slot*"
}

test ppair-nokit {a kit that is not there (PDK=nokit): the measurement fails} -body {
    measure nokit $balanced "" nokit
} -returnCodes error -match glob -result {ngspice failed in nokit: *nokit*}

test ppair-deck-no-slot {a deck without the slot to edit: an error} -body {
    swap_drains "* bench\n.end\n" xm
} -returnCodes error -result {the deck has no instance x_xm}

# ---- Garbled logs ------------------------------------------------------------

variable good ""
variable values {}
foreach name [names] {
    set value [format %.6e [expr {0.5 * ([llength $values] + 1)}]]
    append good "$name = $value\n"
    lappend values $value
}
test ppair-parse-good {a clean log gives all sixteen figures} -body {
    dict values [hxt::figures $good [names]]
} -result $values

foreach {case text message} [list \
        nan      [regsub -line {^(cd_mismatch_xm_pct =).*$} $good {\1 nan}] {cd_mismatch_xm_pct = 'nan' is no number} \
        missing  [regsub -line {^vos_xm_uv = .*\n} $good {}]              {vos_xm_uv printed 0 times} \
        twice    "${good}vos_l_uv = 0\n"                                 {vos_l_uv printed 2 times} \
        failed   "meas dc vid_xm when i(vd1_xm)=vexprint1 failed!\n$good" {ngspice: *failed!}] {
    test ppair-parse-$case "a garbled log ($case) is an error" -body {
        hxt::figures $text [names]
    } -returnCodes error -match glob -result $message
}
}

file delete -force $ppbench::tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {exit 1}
