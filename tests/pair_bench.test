# pair_bench.test -- a second simulation of the pair bench (benches/pair.sch),
# outside signoff: ngspice run directly with the kit's tt models on fixture
# pairs, against a hand calculation from the operating point.
#   tclsh tests/pair_bench.test        (needs PDK_ROOT, xschem and ngspice)
package require tcltest 2.5
namespace import ::tcltest::*
# Run alone (tclsh) it takes tcltest options; under tests/all.tcl, argv is
# Magic's own command line and the harness has configured tcltest already.
if {[info exists ::argv0] && [file tail $::argv0] eq "pair_bench.test"} {
    ::tcltest::configure {*}$argv
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set: the kit's models are needed"}
# signoff sets SPICE_USERINIT_DIR for its own runs; here the kit's .spiceinit
# beside each deck must be the one that ngspice reads.
unset -nocomplain ::env(SPICE_USERINIT_DIR)
set kit ihp-sg13g2
set tmp [exec mktemp -d]

# Fixture pairs, ports D1 D2 G1 G2 S VSUB as the cells have them. Side A is
# XMA (D1, G1). Sizes are the provisional s, m and l: 2, 5 and 10 um fingers.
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

# Side A's w times k, in every pair (or in the one named).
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

proc without {cells name} {
    regsub "(?w)^\\.subckt $name .*?^\\.ends\$" $cells {}
}

proc write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# The bench as netlisted from its schematic, by the same script as the build
# (once; later calls read the same file).
proc bench_deck {} {
    set out $::tmp/pair.spice
    if {![file exists $out]} {
        exec sh -c {cd "$1" && sh benches/netlist.sh benches/pair.sch "$2"} sh $::root $out
    }
    set f [open $out]
    set text [read $f]
    close $f
    return $text
}

# One run folder: the kit's .spiceinit beside a deck of models, cells, the tt
# supply (signoff's .param vdd), and the bench. No cells file: cells is "".
proc simulate {name cells body {pdk ihp-sg13g2}} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    if {$cells ne ""} {write $dir/cells.spice $cells}
    write $dir/run.sp "* $name\n.lib cornerMOShv.lib mos_tt\n.include cells.spice\n.param vdd=3.3\n$body"
    set code [catch {exec sh -c {cd "$1" && PDK="$2" ngspice -b run.sp >ngspice.log 2>&1} sh $dir $pdk}]
    set f [open $dir/ngspice.log]
    set log [read $f]
    close $f
    if {$code} {
        set why "exit code not 0"
        regexp -line {^\s*(Error|ERROR).*$} $log why
        error "ngspice failed in $name: [string trim $why]"
    }
    return $log
}

# The lines 'name = number' of a log, one each; any error, failed measure or
# malformed value is an error, never a zero.
proc figures {log names} {
    if {[regexp -line {^\s*(Error|ERROR|Fatal|Warning from checkvalid).*$|^.*failed!.*$} $log bad]} {
        error "ngspice: [string trim $bad]"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\s*=.*\$" $log]
        if {[llength $lines] != 1} {error "$name printed [llength $lines] times"}
        set value [string trim [lindex [split [lindex $lines 0] =] 1]]
        if {![regexp $number $value]} {error "$name = '$value' is no number"}
        dict set found $name $value
    }
    return $found
}

proc measure {name cells {pdk ihp-sg13g2}} {
    figures [simulate $name $cells [bench_deck] $pdk] {vos_s_uv vos_m_uv vos_l_uv}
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

# (a) Equal devices: no offset, to well under the 100 uV row.
test pair-balanced {equal devices give |vos| < 1 uV at every size} -body {
    set v [measure balanced $balanced]
    set bad {}
    dict for {name value} $v {if {abs($value) >= 1.0} {lappend bad $name=$value}}
    set bad
} -result {}

# (b) Side A 1 % wider is the stronger side, so G1 needs less drive: vos < 0.
# First order, at equal currents: vos = -(Id/gm) * dW/W. With dW/W = 1 % this
# holds for the 5 and 10 um fingers of pair_m and pair_l (within 20 %); the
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

# (c) What must fail, and never print a zero.
test pair-no-netlist {no cells netlist: the measurement fails} -body {
    measure no_netlist ""
} -returnCodes error -match glob -result {ngspice failed in no_netlist: *include file cells.spice*}

test pair-one-cell-missing {a netlist without pair_l: the measurement fails} -body {
    measure no_pair_l [without $balanced pair_l]
} -returnCodes error -match glob -result {ngspice failed in no_pair_l: *unknown subckt*pair_l*}

test pair-beyond-sweep {an offset beyond the +-20 mV sweep: no number} -body {
    measure beyond [widen $balanced 1.5 pair_s]
} -returnCodes error -match glob -result {ngspice: *measure*vid_s*}

test pair-nokit {a kit that is not there (PDK=nokit): the measurement fails} -body {
    measure nokit $balanced nokit
} -returnCodes error -match glob -result {ngspice failed in nokit: *}

set good "vos_s_uv = 1.0e-06\nvos_m_uv = -2.5e+00\nvos_l_uv = 3\n"
test pair-parse-good {a clean log gives its three figures} -body {
    figures $good {vos_s_uv vos_m_uv vos_l_uv}
} -result {vos_s_uv 1.0e-06 vos_m_uv -2.5e+00 vos_l_uv 3}

foreach {case log} [list \
        nan        [string map {-2.5e+00 nan} $good] \
        empty      [string map {-2.5e+00 {}} $good] \
        cut        [string range $good 0 end-12] \
        trailing   [string map {-2.5e+00 -2.5e+00x} $good] \
        twice      "${good}vos_m_uv = 0\n" \
        failed     "meas dc vid_s when i(vd1_s)=vexprint1 failed!\n$good" \
        rhs        "Error: RHS \"vid_s*1e6\" invalid\n$good"] {
    test pair-parse-$case "a garbled log ($case) is an error" -body {
        figures $log {vos_s_uv vos_m_uv vos_l_uv}
    } -returnCodes error -result * -match glob
}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
if {[info script] eq $::argv0 && $failed} {exit 1}
