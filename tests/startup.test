# ============================================================================
# startup.test
# The block's top, ZTAT generator, start-up cell, benches and faults
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval startup_t {
    variable tmp [hxt::scratch startup]
    variable cell [file join $hxt::root blocks bandgap]
    variable sizes [file join $hxt::root blocks bandgap sizes.tcl]
    variable models {sg13_hv_pmos sg13_hv_nmos rppd rhigh npn13G2 cap_cmim bg_amp bg_core bg_ztat bg_startup}
    variable kit {sg13_hv_pmos sg13_hv_nmos rppd rhigh npn13G2 cap_cmim}
    variable n 0
    # bg is declared here first, because a global bg left by another test
    # file would take the sizes otherwise
    namespace eval s { variable bg }
    namespace eval s [list source $sizes]
}

proc startup_t::path {name} {
    variable tmp
    variable n
    return [file join $tmp [incr n]_$name]
}

# ---- Helpers -----------------------------------------------------------------

proc startup_t::committed {name} { return [hxt::slurp [file join $hxt::root netlists $name.spice]] }

# {status output file} of blocks/netlist.sh on a schematic into NAME.spice
proc startup_t::netlist {sch name} {
    set dir [path net]
    file mkdir $dir
    set out [file join $dir $name.spice]
    lassign [hxt::run {} sh -c {cd "$1" && sh blocks/netlist.sh "$2" "$3"} sh $hxt::root $sch $out] status text
    return [list $status $text $out]
}

# Instance lines of a netlist: name -> {nodes model params}
proc startup_t::devices {text} {
    variable models
    set out [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} { continue }
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        for {set k 1} {$k < [llength $words]} {incr k} {
            if {[lindex $words $k] in $models} { break }
        }
        if {$k == [llength $words]} { error "no known model on: $line" }
        dict set out [lindex $words 0] [list [lrange $words 1 $k-1] [lindex $words $k] [join [lrange $words $k+1 end]]]
    }
    return $out
}

proc startup_t::nodes {devices name} { return [lindex [dict get $devices $name] 0] }

proc startup_t::param {devices name key} {
    if {![regexp "(?:^| )$key=(\\S+)" [lindex [dict get $devices $name] 2] -> v]} { return "" }
    return $v
}

# Nodes met along the bars named PREFIX_* from node from
proc startup_t::walk {devices prefix from} {
    set bars [lsearch -all -inline -glob [dict keys $devices] ${prefix}_*]
    set at $from
    set path [list $from]
    while {[llength $bars]} {
        set next {}
        foreach b $bars {
            lassign [nodes $devices $b] p m
            if {$p eq $at} { lappend next $b $m } elseif {$m eq $at} { lappend next $b $p }
        }
        if {[llength $next] != 2} { break }
        lassign $next b at
        set bars [lsearch -all -inline -not -exact $bars $b]
        lappend path $at
    }
    return $path
}

# A copy of the committed start-up schematic with a fault patch applied
proc startup_t::planted {patch} {
    variable cell
    set copy [path planted]
    file mkdir [file join $copy blocks bandgap]
    foreach f {bg_startup.sch sizes.tcl} { file copy [file join $cell $f] [file join $copy blocks bandgap $f] }
    lassign [hxt::run {} patch -p1 -d $copy -i [file join $hxt::root tests faults $patch]] status text
    return [list $status $text [file join $copy blocks bandgap bg_startup.sch]]
}

# ---- Generated views -----------------------------------------------------------

test startup-sch-current {the committed schematics and symbols are what their generators type out} -body {
    set out {}
    foreach c {bg_ztat bg_startup bandgap} {
        set dir [startup_t::path gen]
        lassign [hxt::run {} tclsh [file join $hxt::root blocks bandgap ${c}_sch.tcl] $dir] status text
        lappend out $c $status
        foreach ext {sch sym} {
            lappend out [string equal [hxt::slurp [file join $dir $c.$ext]] [hxt::slurp [file join $startup_t::cell $c.$ext]]]
        }
    }
    set out
} -result {bg_ztat 0 1 1 bg_startup 0 1 1 bandgap 0 1 1}

test startup-bench-current {the committed benches and the cell symbol are what their generator types out} -body {
    set dir [startup_t::path gen]
    lassign [hxt::run {} tclsh [file join $hxt::root benches startup_sch.tcl] $dir] status text
    set out [list $status]
    foreach f {coreup.sch coreup_slow.sch coredc.sch bandgap_cell.sym} {
        lappend out [string equal [hxt::slurp [file join $dir $f]] [hxt::slurp [file join $hxt::root benches $f]]]
    }
    set out
} -result {0 1 1 1 1}

test startup-netlist-current {make netlists' netlists of the committed schematics equal the committed netlists byte for byte} -body {
    set out {}
    foreach c {bg_ztat bg_startup bandgap} {
        lassign [startup_t::netlist [file join blocks bandgap $c.sch] $c] status text file
        lappend out $status [string equal [hxt::slurp $file] [startup_t::committed $c]]
    }
    set out
} -result {0 1 0 1 0 1}

test startup-netlist-first-line {each netlist says in its first line that it is generated} -body {
    lmap c {bg_ztat bg_startup bandgap} { string match "* generated by blocks/netlist.sh *" [lindex [split [startup_t::committed $c] \n] 0] }
} -result {1 1 1}

test startup-netlist-ports {the subcircuits' ports} -body {
    lmap c {bg_ztat bg_startup bandgap} {
        regexp -line "^\\.subckt $c (.*)\$" [startup_t::committed $c] -> ports
        set ports
    }
} -result {{VDD VSUB PG IBIAS} {VDD VSUB PG VBGC IBIAS BGOK} {VDD VSUB VBGC BGOK}}

test startup-netlist-no-ideal {the three cells hold kit devices and own cells only, no ideal element} -body {
    set out {}
    foreach c {bg_ztat bg_startup bandgap} {
        foreach line [split [startup_t::committed $c] \n] {
            if {[regexp {^[A-WYZa-wyz]} $line] && ![string match .* $line] && ![string match \\** $line]} { lappend out "$c: $line" }
        }
    }
    set out
} -result {}

test startup-netlist-m {no own subcircuit carries m, and every kit device takes m from sizes.tcl or 1} -body {
    set out {}
    foreach c {bg_ztat bg_startup bandgap} {
        set d [startup_t::devices [startup_t::committed $c]]
        dict for {name v} $d {
            set m [startup_t::param $d $name m]
            if {[lindex $v 1] ni $startup_t::kit} {
                if {$m ne ""} { lappend out "$c $name m=$m" }
            } elseif {$m eq ""} {
                if {[lindex $v 1] ne "npn13G2"} { lappend out "$c $name no m" }
            }
        }
    }
    set out
} -result {}

# ---- Top -----------------------------------------------------------------------

test startup-top-cells {the top places the core with AOUT and PG on one net, the ZTAT generator and the start-up} -body {
    set d [startup_t::devices [startup_t::committed bandgap]]
    list [lsort [dict keys $d]] [startup_t::nodes $d XCORE] [lindex [dict get $d XCORE] 1] \
        [startup_t::nodes $d XZTAT] [startup_t::nodes $d XSTART]
} -result {{XCORE XSTART XZTAT} {VDD VSUB VBGC IBIAS PG PG} bg_core {VDD VSUB PG IBIAS} {VDD VSUB PG VBGC IBIAS BGOK}}

# ---- ZTAT generator --------------------------------------------------------------

test ztat-netlist-devices {Q3 from ZC to ZN with its base on ZB, the follower, the PTAT copy and ZN's diode} -body {
    set d [startup_t::devices [startup_t::committed bg_ztat]]
    list [startup_t::nodes $d XQ3] [startup_t::nodes $d XMZF] [startup_t::nodes $d XMZQ] [startup_t::param $d XMZQ m] \
        [startup_t::nodes $d XMZD] [startup_t::param $d XMZD m] [expr {[startup_t::param $d XMZQ m] == $startup_t::s::bg(ztat_ptat_units)}]
} -result [list {ZC ZB ZN VSUB} {VDD ZC ZB VSUB} {ZC PG VDD VDD} $startup_t::s::bg(ztat_ptat_units) {ZN ZN VSUB VSUB} $startup_t::s::bg(ztat_diode_units) 1]

test ztat-netlist-r3 {R3 runs n3 rppd bars of r3_w x r3_l from ZB to ZN, bodies on VSUB} -body {
    set d [startup_t::devices [startup_t::committed bg_ztat]]
    set path [startup_t::walk $d XR3 ZB]
    set bad {}
    foreach b [lsearch -all -inline -glob [dict keys $d] XR3_*] {
        if {[lindex [startup_t::nodes $d $b] 2] ne "VSUB" || [startup_t::param $d $b w] ne "$startup_t::s::bg(r3_w)u" || [startup_t::param $d $b l] ne "$startup_t::s::bg(r3_l)u"} { lappend bad $b }
    }
    list [expr {[llength $path] - 1}] [lindex $path end] $bad
} -result [list $startup_t::s::bg(n3) ZN {}]

test ztat-netlist-tail {IBIAS sinks ztat_tail_units of ZN's unit under a cascode on ZB} -body {
    set d [startup_t::devices [startup_t::committed bg_ztat]]
    list [startup_t::nodes $d XMTC] [startup_t::nodes $d XMTS] [startup_t::param $d XMTC m] [startup_t::param $d XMTS m]
} -result [list {IBIAS ZB TS VSUB} {TS ZN VSUB VSUB} $startup_t::s::bg(ztat_tail_units) $startup_t::s::bg(ztat_tail_units)]

# ---- Start-up --------------------------------------------------------------------

test startup-netlist-bias {the always-on bias is su_bias_series long PMOS from VDD to NB, every gate on VSUB} -body {
    set d [startup_t::devices [startup_t::committed bg_startup]]
    set stack [lsort [lsearch -all -inline -glob [dict keys $d] XMAB_*]]
    set gates [lsort -unique [lmap b $stack { lindex [startup_t::nodes $d $b] 1 }]]
    set ends [lmap b $stack { list [lindex [startup_t::nodes $d $b] 0] [lindex [startup_t::nodes $d $b] 2] }]
    list [llength $stack] $gates [lindex [startup_t::nodes $d XMNB] 0] [lsort [concat {*}$ends]]
} -result [list $startup_t::s::bg(su_bias_series) VSUB NB [lsort {NB MAB_1 MAB_1 VDD}]]

test startup-netlist-detector {the detector copies the core leg on PG under a copy of the cascode gate, loaded by the threshold sink on NB} -body {
    set d [startup_t::devices [startup_t::committed bg_startup]]
    list [startup_t::nodes $d XMDET] [startup_t::param $d XMDET m] [startup_t::nodes $d XMDC] [startup_t::nodes $d XMTH] \
        [startup_t::nodes $d XMCRS] [startup_t::nodes $d XMCDS_1]
} -result [list {DETS PG VDD VDD} $startup_t::s::bg(startup_units) {DET VCPS DETS VDD} {DET NB VSUB VSUB} {VCPS IBIAS VDD VDD} {VCPS VCPS MCDS_1 VSUB}]

test startup-netlist-injection {INJ pulls PG and IBIAS down through limiters on NB} -body {
    set d [startup_t::devices [startup_t::committed bg_startup]]
    lmap x {XMI1P XMI1N XMINJ XMINL XMBW XMBL} { startup_t::nodes $d $x }
} -result {{INJ DET VDD VDD} {INJ DET VSUB VSUB} {PG INJ IL VSUB} {IL NB VSUB VSUB} {IBIAS INJ BL VSUB} {BL NB VSUB VSUB}}

test startup-netlist-divider {su_div_n rhigh bars from VDD to VSUB, VDIV su_div_bottom bars above VSUB, the hysteresis switch across the top bar} -body {
    set d [startup_t::devices [startup_t::committed bg_startup]]
    set path [startup_t::walk $d XRD VDD]
    set models [lsort -unique [lmap b [lsearch -all -inline -glob [dict keys $d] XRD_*] { lindex [dict get $d $b] 1 }]]
    list [expr {[llength $path] - 1}] [lindex $path end] [expr {[llength $path] - 1 - [lsearch $path VDIV]}] $models \
        [startup_t::nodes $d XMHY] [lindex $path 1]
} -result [list $startup_t::s::bg(su_div_n) VSUB $startup_t::s::bg(su_div_bottom) rhigh {RD_1 SGB VDD VDD} RD_1]

test startup-netlist-bgok {BGOK is the output inverter of the Schmitt trigger on the deglitch node} -body {
    set d [startup_t::devices [startup_t::committed bg_startup]]
    lmap x {XMO1 XMO2 XMT2 XMT4 XCDG} { startup_t::nodes $d $x }
} -result {{BGOK BGOKB VDD VDD} {BGOK BGOKB VSUB VSUB} {BGOKB DG T1 VDD} {BGOKB DG T4 VSUB} {DG VSUB}}

test startup-netlist-size-missing {a size that sizes.tcl lacks fails and writes no netlist} -body {
    set dir [startup_t::path cell]
    file mkdir $dir
    file copy [file join $startup_t::cell bg_startup.sch] [file join $dir bg_startup.sch]
    hxt::spit [file join $dir sizes.tcl] [regsub -line {^set bg\(su_thr_l\).*$} [hxt::slurp $startup_t::sizes] ""]
    lassign [startup_t::netlist [file join $dir bg_startup.sch] bg_startup] status text file
    list [expr {$status != 0}] [file exists $file]
} -result {1 0}

# ---- Benches ---------------------------------------------------------------------

test startup-bench-no-nodeset {no bench of the block steers the solver: no .nodeset and no .ic} -body {
    lmap b {coreup coreup_slow coredc} {
        set deck [hxt::bench_deck [file join $hxt::root benches $b.sch] [startup_t::path deck]]
        regexp -nocase -line {^\s*\.(nodeset|ic)\M} $deck
    }
} -result {0 0 0}

test startup-bench-ramps {each transient states its ramp, length and maximum step} -body {
    lmap b {coreup coreup_slow} {
        set deck [hxt::bench_deck [file join $hxt::root benches $b.sch] [startup_t::path deck]]
        regexp -line {^VDD VDD GND dc \{vdd\} pwl\(0 0 (\S+) \{vdd\}\)$} $deck -> ramp
        regexp -line {^tran \S+ (\S+) 0 (\S+)$} $deck -> stop step
        list $ramp $stop $step
    }
} -result {{10e-6 100e-6 20e-9} {1e-3 1.1e-3 200e-9}}

test startup-bench-cell {each bench holds the block once, with BGOK loaded} -body {
    lmap b {coreup coreup_slow coredc} {
        set deck [hxt::bench_deck [file join $hxt::root benches $b.sch] [startup_t::path deck]]
        list [llength [regexp -all -inline -line {^x1 VDD GND VBGC BGOK bandgap$} $deck]] [regexp -line {^CB BGOK GND } $deck]
    }
} -result {{1 1} {1 1} {1 1}}

# ---- Faults ----------------------------------------------------------------------

test startup-fault-removed {startup_removed applies to a copy and the re-netlisted cell has no injection switch} -body {
    lassign [startup_t::planted startup_removed.patch] status text sch
    lassign [startup_t::netlist $sch bg_startup] nstatus ntext file
    set d [startup_t::devices [hxt::slurp $file]]
    list $status $nstatus [dict exists $d XMINJ] [dict size $d] [dict size [startup_t::devices [startup_t::committed bg_startup]]]
} -result [list 0 0 0 [expr {[dict size [startup_t::devices [startup_t::committed bg_startup]]] - 1}] [dict size [startup_t::devices [startup_t::committed bg_startup]]]]

test startup-fault-stuck-high {bgok_stuck_high applies to a copy and the output inverter's gates sit on VSUB} -body {
    lassign [startup_t::planted bgok_stuck_high.patch] status text sch
    lassign [startup_t::netlist $sch bg_startup] nstatus ntext file
    set d [startup_t::devices [hxt::slurp $file]]
    list $status $nstatus [startup_t::nodes $d XMO1] [startup_t::nodes $d XMO2]
} -result {0 0 {BGOK VSUB VDD VDD} {BGOK VSUB VSUB VSUB}}

test startup-fault-headers {each patch says in its first line that it is a deliberate test bug} -body {
    lmap p {startup_removed bgok_stuck_high} { string match "Deliberate test bug*" [lindex [split [hxt::slurp [file join $hxt::root tests faults $p.patch]] \n] 0] }
} -result {1 1}

cleanupTests
