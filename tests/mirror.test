# ============================================================================
# mirror.test
# Mirror groups off centre, and the switch option
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval mirror_t {
    variable tmp [hxt::scratch mirror]
    variable built [dict create]
    # Finger pitch at l = 1 um (Cnt.a + 2 Cnt.f + l)
    variable pitch 1.38
}

# ---- Building --------------------------------------------------------------

# One cell through hx::build::cell as {code result files}
proc mirror_t::build {name params} {
    variable tmp
    variable built
    if {![dict exists $built $name]} {
        set list [file join $tmp cells.tcl]
        set dir [file join $tmp $name]
        file delete -force $dir
        hxt::cell_list $list [list [list $name hx::pmos_mirror $params]]
        set code [catch {hx::build::cell $name $list $dir} result]
        dict set built $name [list $code $result [hxt::files $dir]]
    }
    return [dict get $built $name]
}

# Centroid offset of each group in finger pitches. Units are two pitches
# apart and the row centre lies midway between the end units.
proc mirror_t::offsets {slots} {
    set c [expr {([llength $slots] - 1) / 2.0}]
    set out [dict create]
    foreach group [lsort -unique $slots] {
        set s [lsearch -all -exact $slots $group]
        set sum 0.0
        foreach i $s { set sum [expr {$sum + 2 * ($i - $c)}] }
        dict set out $group [expr {$sum / [llength $s]}]
    }
    return $out
}

proc mirror_t::figures {offsets groups} {
    variable pitch
    set out {}
    foreach group $groups {
        set off [dict get $offsets $group]
        lappend out $group [format %.4f $off] [format %.3f [expr {$off * $pitch}]]
    }
    return $out
}

# ---- Refused ---------------------------------------------------------------

# Groups ref, base and b0 of one unit each take single slots. The ref single
# is placed at the centre slot 2 of five, base at slot 3 and b0 at slot 1,
# and b1 pairs at the ends, so base and b0 lie two pitches (2.760 um) off.
test mirror-odd-refused "bits 2, nref 1, nbase 1: refused as not centred, nothing written" -body {
    lassign [mirror_t::build odd_refused {bits 2 nref 1 nbase 1 w 1 l 1 ndummy 1 tap_w 0.6 switches 0}] \
        code message files
    set group ""
    set pitches ""
    set um ""
    set pattern {group '([^']+)' .* cannot be centred: .* lie ([0-9.]+) finger pitches \(([0-9.]+) um\)}
    regexp $pattern $message -> group pitches um
    list $code [expr {$group in {b0 base}}] $pitches $um $files
} -result {1 1 2 2.760 {}}

# ---- Drawn off centre ------------------------------------------------------

# Seven units around slot 3. The b0 single is placed at the centre, the ref
# single right of it and the base single left of it, then the one pair of
# each group outermost first: ref at 0 and 6, base at 1 and 5. Drains lie at
# -6 +2 +6 pitches for ref and -4 -2 +4 for base, so +2/3 and -2/3 pitch
# (+-0.920 um at l = 1 um).
set mirror_t::odd {bits 1 nref 3 nbase 3 w 1 l 1 ndummy 1 tap_w 0.6 switches 0}

test mirror-odd-drawn "bits 1, nref 3, nbase 3: drawn, all three files written" -body {
    lassign [mirror_t::build odd_drawn $mirror_t::odd] code result files
    list $code $files
} -result {0 {gds/odd_drawn.gds netlists/odd_drawn.cdl netlists/odd_drawn.spice rings/odd_drawn.rings}}

test mirror-odd-order "bits 1, nref 3, nbase 3: the result's order as worked by hand" -body {
    dict get [lindex [mirror_t::build odd_drawn $mirror_t::odd] 1] order
} -result {ref base base b0 ref base ref}

test mirror-odd-offsets "bits 1, nref 3, nbase 3: ref and base 2/3 pitch either side of centre" -body {
    set slots [dict get [lindex [mirror_t::build odd_drawn $mirror_t::odd] 1] order]
    mirror_t::figures [mirror_t::offsets $slots] {ref base b0}
} -result {ref 0.6667 0.920 base -0.6667 -0.920 b0 0.0000 0.000}

test mirror-odd-offsets-generator "bits 1, nref 3, nbase 3: hx::mirror::offsets gives the same figures" -body {
    set slots [dict get [lindex [mirror_t::build odd_drawn $mirror_t::odd] 1] order]
    mirror_t::figures [hx::mirror::offsets $slots] {ref base b0}
} -result {ref 0.6667 0.920 base -0.6667 -0.920 b0 0.0000 0.000}

# ---- Switches --------------------------------------------------------------

# With switches a unit is four fingers, S D OUT D S, so singles lie two
# pitches either side of an even row's centre. mirror_s's counts (nref 3,
# nbase 4, bits 4: 22 units) then put b0 two pitches off.
test mirror-switches-odd-refused "switches with nref 3, nbase 4, bits 4: refused, nothing written" -body {
    lassign [mirror_t::build sw_refused {bits 4 nref 3 nbase 4 w 1 l 1 ndummy 1 tap_w 0.6 switches 1}] \
        code message files
    list $code [regexp {cannot be centred: .* lie 2 finger pitches \(2\.760 um\)} $message] $files
} -result {1 1 {}}

# nref 2, nbase 2, bits 3: eleven units, b0 at the centre slot
set mirror_t::switched {bits 3 nref 2 nbase 2 w 1 l 0.5 ndummy 1 tap_w 0.6 switches 1}

test mirror-switches-drawn "switches: drawn, ports of the switches in the netlist" -body {
    lassign [mirror_t::build sw_drawn $mirror_t::switched] code result files
    list $code [dict get $result ports] $files
} -result {0 {DR DB D0 D1 D2 G S OUT RO TON T0 T1 T2 VNW} {gds/sw_drawn.gds netlists/sw_drawn.cdl netlists/sw_drawn.spice rings/sw_drawn.rings}}

# Each unit's columns and gates, written out: S D OUT D with gates G T T G,
# the reference's output RO and the reference and base switches on TON
test mirror-switches-units "switches: every unit is S Dk OUTk Dk under gates G Tk Tk G" -body {
    set slots [dict get [lindex [mirror_t::build sw_drawn $mirror_t::switched] 1] order]
    set groups [hx::mirror::groups 2 2 3]
    lassign [hx::mirror::nets $groups $slots 1 1] cols gates
    set want {ref {DR RO TON} base {DB OUT TON} b0 {D0 OUT T0} b1 {D1 OUT T1} b2 {D2 OUT T2}}
    set bad {}
    set s 0
    foreach slot $slots {
        lassign [dict get $want $slot] drain output gate
        set c [lrange $cols [expr {1 + 4 * $s}] [expr {5 + 4 * $s}]]
        set g [lrange $gates [expr {1 + 4 * $s}] [expr {4 + 4 * $s}]]
        if {$c ne [list S $drain $output $drain S] || $g ne [list G $gate $gate G]} {
            lappend bad "unit $s ($slot): columns $c, gates $g"
        }
        incr s
    }
    list [llength $slots] [lindex $slots 5] $bad
} -result {11 b0 {}}

test mirror-switches-centred "switches: every group centred exactly" -body {
    set slots [dict get [lindex [mirror_t::build sw_drawn $mirror_t::switched] 1] order]
    lsort -unique [dict values [hx::mirror::offsets $slots 4]]
} -result 0.0

# ---- Switches at work ------------------------------------------------------

# The switched cell's LVS netlist (which signoff's lvs holds to the layout)
# at every code: the reference is a diode through its own always-on switch,
# OUT is held at the diode's voltage, and T0 .. T2 low switch their groups
# in. Each unit carries 0.5 uA, so OUT must give (2 + code) x 0.5 uA, and a
# switched-off group nothing. A swapped switch gate, a switch on the wrong
# group or the reference switch on a binary gate breaks the staircase.
proc mirror_t::staircase {netlist} {
    variable tmp
    set dir [file join $tmp staircase]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set deck "* switched mirror at every code\n.lib cornerMOShv.lib mos_tt\n$netlist\n"
    append deck "VDD VDD 0 3.3\nX1 DR DB D0 D1 D2 G S OUT RO TON T0 T1 T2 VDD sw_drawn\n"
    append deck "VS S VDD 0\nVG G RO 0\nIR RO 0 1u\nE1 H 0 G 0 1\nVOUT OUT H 0\nVTON TON 0 0\n"
    append deck "VT0 T0 0 3.3\nVT1 T1 0 3.3\nVT2 T2 0 3.3\n.control\nset num_threads=1\n"
    for {set code 0} {$code < 8} {incr code} {
        for {set k 0} {$k < 3} {incr k} {
            append deck "alter vt$k [expr {($code >> $k) & 1 ? 0 : 3.3}]\n"
        }
        append deck "op\nlet out_$code = i(vout)*1e6\nprint out_$code\n"
    }
    append deck ".endc\n.end\n"
    hxt::spit [file join $dir run.sp] $deck
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 ngspice -b run.sp >ngspice.log 2>&1} sh $dir
    set log [hxt::slurp [file join $dir ngspice.log]]
    set out {}
    for {set code 0} {$code < 8} {incr code} {
        if {![regexp -line "^out_$code = (\\S+)\$" $log -> value]} {
            error "code $code: no output current in the log"
        }
        lappend out $value
    }
    return $out
}

test mirror-switches-staircase "switches: OUT gives (2 + code) x 0.5 uA at every code, within 1 %" -body {
    lassign [mirror_t::build sw_drawn $mirror_t::switched] code result files
    set netlist [hxt::slurp [file join $mirror_t::tmp sw_drawn netlists sw_drawn.spice]]
    set bad {}
    set code 0
    foreach value [mirror_t::staircase $netlist] {
        set want [expr {(2 + $code) * 0.5}]
        if {abs($value / $want - 1) > 0.01} { lappend bad "code $code: $value uA, not $want" }
        incr code
    }
    set bad
} -result {}

file delete -force $mirror_t::tmp
cleanupTests
