# ============================================================================
# netlist.test
# LVS netlists and the pair and mirror finger patterns
# ============================================================================

source [file join [file dirname [file normalize [info script]]] hxtest.tcl]
namespace import -force ::tcltest::*

namespace eval netlist_t {
    variable tmp [hxt::scratch netlist]
    variable cells [hxt::primitives]
    variable built [dict create]
    # Numbers as the writer prints them. An integer with a leading zero is
    # refused because Tcl reads it as octal and SPICE as decimal.
    variable num {[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable int {[1-9][0-9]*}
}

# ---- Reading the netlist ---------------------------------------------------

# Reads one subcircuit as hx::netlist::text writes it. A line other than a
# comment, the .subckt line, a MOS line with all of w, l, ng and m, an rppd
# line with w and l, an npn13G2 line with Nx, or .ends is an error naming the
# line, so no missing value is read as zero.
proc netlist_t::parse {text} {
    variable num
    variable int
    set dev "^(X\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) w=($num)u l=($num)u ng=($int) m=($int)\$"
    set res "^(X\\S+) (\\S+) (\\S+) (\\S+) (rppd) w=($num)u l=($num)u\$"
    set npn "^(X\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (npn13G2) (Nx=$int)\$"
    set state before
    set n 0
    set devices {}
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} { continue }
        switch -- $state {
            before {
                if {![regexp {^\.subckt (\S+)((?: \S+)*)$} $line -> name ports]} {
                    error "netlist line $n: expected .subckt: $line"
                }
                set state body
            }
            body {
                if {$line eq ".ends"} {
                    set state after
                } elseif {[regexp $dev $line -> dn d g s b model w l ng m]} {
                    lappend devices [dict create name $dn model $model d $d g $g \
                                         s $s b $b w $w l $l ng $ng m $m]
                } elseif {[regexp $res $line -> dn a b bulk model w l]} {
                    lappend devices [dict create name $dn model $model \
                                         pins [list $a $b $bulk] w $w l $l]
                } elseif {[regexp $npn $line -> dn c b e bulk model params]} {
                    lappend devices [dict create name $dn model $model \
                                         pins [list $c $b $e $bulk] params $params]
                } else {
                    error "netlist line $n: not a device line with w, l, ng, m: $line"
                }
            }
            after { error "netlist line $n: text after .ends: $line" }
        }
    }
    if {$state ne "after"} { error "netlist: no .subckt ... .ends" }
    return [dict create name $name ports [string trim $ports] devices $devices]
}

# Reads one subcircuit as hx::netlist::kit_text writes it, in the same
# dicts as parse, each with its element letter as `kind` and an npn13G2
# with its emitter window as `emitter` {we le}. Any other line is an error
# naming it.
proc netlist_t::parse_kit {text} {
    variable num
    variable int
    set dev "^(M\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (sg13_hv_nmos|sg13_hv_pmos) w=($num)u l=($num)u ng=($int) m=($int)\$"
    set res "^(R\\S+) (\\S+) (\\S+) (\\S+) (rppd) w=($num)u l=($num)u\$"
    set npn "^(Q\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (npn13G2) le=($num)u we=($num)u (Nx=$int)\$"
    set state before
    set n 0
    set devices {}
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} { continue }
        switch -- $state {
            before {
                if {![regexp {^\.subckt (\S+)((?: \S+)*)$} $line -> name ports]} {
                    error "kit netlist line $n: expected .subckt: $line"
                }
                set state body
            }
            body {
                if {$line eq ".ends"} {
                    set state after
                } elseif {[regexp $dev $line -> dn d g s b model w l ng m]} {
                    lappend devices [dict create kind M name $dn model $model d $d g $g \
                                         s $s b $b w $w l $l ng $ng m $m]
                } elseif {[regexp $res $line -> dn a b bulk model w l]} {
                    lappend devices [dict create kind R name $dn model $model \
                                         pins [list $a $b $bulk] w $w l $l]
                } elseif {[regexp $npn $line -> dn c b e bulk model le we params]} {
                    lappend devices [dict create kind Q name $dn model $model \
                                         pins [list $c $b $e $bulk] params $params emitter [list $we $le]]
                } else {
                    error "kit netlist line $n: not a device line of the kit's form: $line"
                }
            }
            after { error "kit netlist line $n: text after .ends: $line" }
        }
    }
    if {$state ne "after"} { error "kit netlist: no .subckt ... .ends" }
    return [dict create name $name ports [string trim $ports] devices $devices]
}

# The npn13G2 PCell's emitter window {we le} in um, as the kit's PCell code
# declares its defaults
proc netlist_t::kit_emitter {} {
    set code [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python \
                  sg13g2_pycell_lib ihp npn13G2_code.py]
    set text [hxt::slurp $code]
    foreach k {we le} {
        if {![regexp "specs\\('$k', '(\[0-9.\]+)u'" $text -> v($k)]} {
            error "no default $k in $code"
        }
    }
    return [list $v(we) $v(le)]
}

# The kit form against the simulation form: the same name and ports, and
# device by device the element letter before the simulation name without
# its X, the same pins, model and sizes; every npn13G2 with the PCell's
# emitter window
proc netlist_t::check_kit {cell} {
    set b [build $cell]
    set k [parse_kit [dict get $b cdl]]
    set p [parse [dict get $b spice]]
    set out {}
    foreach key {name ports} {
        if {[dict get $k $key] ne [dict get $p $key]} {
            lappend out "$key [dict get $k $key], simulation form [dict get $p $key]"
        }
    }
    set kd [dict get $k devices]
    set pd [dict get $p devices]
    if {[llength $kd] != [llength $pd]} { lappend out "[llength $kd] kit lines, [llength $pd] simulation lines" }
    set emitter [kit_emitter]
    foreach kl $kd pl $pd {
        if {$kl eq "" || $pl eq ""} { continue }
        set want [dict get $kl kind][string range [dict get $pl name] 1 end]
        if {[dict get $kl name] ne $want} { lappend out "[dict get $kl name]: not $want" }
        foreach key {model d g s b pins params w l ng m} {
            set a [expr {[dict exists $kl $key] ? [dict get $kl $key] : "none"}]
            set c [expr {[dict exists $pl $key] ? [dict get $pl $key] : "none"}]
            if {$a ne $c} { lappend out "[dict get $kl name] $key: kit $a, simulation $c" }
        }
        if {[dict exists $kl emitter]} {
            foreach v [dict get $kl emitter] e $emitter {
                if {![same $v $e]} { lappend out "[dict get $kl name] emitter [dict get $kl emitter], the PCell's $emitter" }
            }
        }
    }
    return $out
}

# Build once, keep netlist and saved view
proc netlist_t::build {cell} {
    variable tmp
    variable built
    if {![dict exists $built $cell]} {
        set list [file join $tmp cells.tcl]
        hxt::cell_list $list [list [list $cell {*}[dict get $netlist_t::cells $cell]]]
        set dir [file join $tmp build]
        set result [hx::build::cell $cell $list $dir]
        file mkdir [file join $tmp mag]
        save [file join $tmp mag $cell]
        dict set built $cell [dict create result $result \
            spice [hxt::slurp [file join $dir netlists $cell.spice]] \
            cdl [hxt::slurp [file join $dir netlists $cell.cdl]] \
            mag [hxt::slurp [file join $tmp mag $cell.mag]]]
    }
    return [dict get $built $cell]
}

proc netlist_t::same {a b} {
    return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}]
}

# Parsed device lines against returned devices
proc netlist_t::compare {parsed returned} {
    set out {}
    if {[llength $parsed] != [llength $returned]} {
        lappend out "[llength $parsed] device lines, [llength $returned] devices returned"
    }
    foreach p $parsed r $returned {
        if {$p eq "" || $r eq ""} { continue }
        set words [expr {[dict exists $r pins] ? {name model pins} : {name model d g s b}}]
        set sizes [expr {[dict exists $r pins] ? {w l} : {w l ng m}}]
        if {[dict exists $r params]} {
            lappend words params
            set sizes {}
        }
        set kind_ok 1
        foreach k $words {
            if {![dict exists $p $k] || [dict get $p $k] ne [dict get $r $k]} {
                lappend out "[dict get $r name] $k: netlist [expr {[dict exists $p $k] ? [dict get $p $k] : {none}}], returned [dict get $r $k]"
                if {![dict exists $p $k]} { set kind_ok 0 }
            }
        }
        # A MOS line read against a resistor (or the other way) has no sizes to compare
        if {!$kind_ok} { continue }
        foreach k $sizes {
            if {![same [dict get $p $k] [dict get $r $k]]} {
                lappend out "[dict get $r name] $k: netlist [dict get $p $k], returned [dict get $r $k]"
            }
        }
    }
    return $out
}

# ---- Hand counts -----------------------------------------------------------

# Ports, devices, gate fingers drawn and gate fingers netlisted, from the
# listed parameters. The pair dummy beside each end drain column is a device
# D1 VSUB VSUB VSUB. The ndummy - 1 dummies further out have all four
# terminals on VSUB and are drawn but appear in no netlist. The mirror's
# inner dummies beside its end source columns are one device S VNW VNW VNW,
# and its outer dummies sit wholly on VNW in the same way.
proc netlist_t::hand {generator params} {
    dict with params {}
    switch -- $generator {
        hx::ring {
            lassign [expr {$kind eq "sub" ? {sg13_hv_nmos VSUB} : {sg13_hv_pmos VNW}}] model bulk
            return [dict create ports [list D G S $bulk] drawn $nf netlisted $nf devices [list \
                [hx::build::dev XM1 $model D G S $bulk [expr {$nf * $w}] $l $nf]]]
        }
        hx::nmos_pair - hx::pmos_pair {
            lassign [expr {$generator eq "hx::nmos_pair" ? {sg13_hv_nmos VSUB} : {sg13_hv_pmos VNW}}] model bulk
            set devices [list \
                [hx::build::dev XMA $model D1 G1 S $bulk [expr {$nf * $w}] $l $nf] \
                [hx::build::dev XMB $model D2 G2 S $bulk [expr {$nf * $w}] $l $nf]]
            if {$rows == 1} {
                lappend devices [hx::build::dev XMD $model D1 $bulk $bulk $bulk [expr {2 * $w}] $l 2]
            } else {
                lappend devices \
                    [hx::build::dev XMD1 $model D1 $bulk $bulk $bulk [expr {2 * $w}] $l 2] \
                    [hx::build::dev XMD2 $model D2 $bulk $bulk $bulk [expr {2 * $w}] $l 2]
            }
            return [dict create ports [list D1 D2 G1 G2 S $bulk] \
                drawn [expr {2 * $nf + 2 * $ndummy * $rows}] \
                netlisted [expr {2 * $nf + 2 * $rows}] devices $devices]
        }
        hx::pmos_mirror {
            set units [expr {$nref + $nbase + (1 << $bits) - 1}]
            set ports {DR DB}
            set devices [list \
                [hx::build::dev XMR sg13_hv_pmos DR G S VNW [expr {2 * $nref * $w}] $l [expr {2 * $nref}]] \
                [hx::build::dev XMB sg13_hv_pmos DB G S VNW [expr {2 * $nbase * $w}] $l [expr {2 * $nbase}]]]
            set switched [list \
                [hx::build::dev XSR sg13_hv_pmos RO TON DR VNW [expr {2 * $nref * $w}] $l [expr {2 * $nref}]] \
                [hx::build::dev XSB sg13_hv_pmos OUT TON DB VNW [expr {2 * $nbase * $w}] $l [expr {2 * $nbase}]]]
            set gates {}
            for {set k 0} {$k < $bits} {incr k} {
                set nf [expr {2 << $k}]
                lappend ports D$k
                lappend gates T$k
                lappend devices [hx::build::dev XM$k sg13_hv_pmos D$k G S VNW [expr {$nf * $w}] $l $nf]
                lappend switched [hx::build::dev XS$k sg13_hv_pmos OUT T$k D$k VNW [expr {$nf * $w}] $l $nf]
            }
            lappend ports G S
            if {$switches} {
                lappend ports OUT RO TON {*}$gates
                lappend devices {*}$switched
            }
            lappend ports VNW
            lappend devices [hx::build::dev XMD sg13_hv_pmos S VNW VNW VNW [expr {2 * $w}] $l 2]
            set fingers [expr {2 * $units * (1 + $switches)}]
            return [dict create ports $ports devices $devices \
                drawn [expr {$fingers + 2 * $ndummy}] netlisted [expr {$fingers + 2}]]
        }
        hx::rppd_array {
            # Listed arrays have B in series only: ratio x na whole bars
            set nb [expr {round($ratio * $na)}]
            if {abs($nb - $ratio * $na) > 1e-9} { error "no hand count for a parallel B" }
            set devices {}
            foreach {r n} [list A $na B $nb] {
                for {set k 0} {$k < $n} {incr k} {
                    set from [expr {$k == 0 ? "${r}1" : "${r}_$k"}]
                    set to [expr {$k == $n - 1 ? "${r}2" : "${r}_[expr {$k + 1}]"}]
                    lappend devices [hx::build::res XR$r$k rppd $from $to VSUB $w $l]
                }
            }
            for {set k 0} {$k < 2 * $ndummy} {incr k} {
                lappend devices [hx::build::res XRD$k rppd VSUB VSUB VSUB $w $l]
            }
            set bars [expr {$na + $nb + 2 * $ndummy}]
            return [dict create ports {A1 A2 B1 B2 VSUB} devices $devices \
                drawn $bars netlisted $bars]
        }
        hx::npn_cc {
            # Rows bottom up, columns left to right: Q1 at the centre of
            # the 5 x 5, Q8 in the 3 x 3 around it, dummies on VSUB outside
            set devices {}
            set emitter [kit_emitter]
            set q8 0
            set d 0
            for {set j 0} {$j < 5} {incr j} {
                for {set i 0} {$i < 5} {incr i} {
                    if {$i == 2 && $j == 2} {
                        lappend devices [hx::build::npn XQ1 {C1 B1 E1 VSUB} $nx $emitter]
                    } elseif {abs($i - 2) <= 1 && abs($j - 2) <= 1} {
                        lappend devices [hx::build::npn XQ8_[incr q8] {C8 B8 E8 VSUB} $nx $emitter]
                    } else {
                        lappend devices [hx::build::npn XD[incr d] {VSUB VSUB VSUB VSUB} $nx $emitter]
                    }
                }
            }
            return [dict create ports {C1 B1 E1 C8 B8 E8 VSUB} devices $devices \
                drawn 25 netlisted 25]
        }
    }
    error "no hand count for $generator"
}

# Gate rectangles (or other types) of the saved cell as {width height} in
# um. A unit is 10 nm over the file's magscale, which Magic writes as 1 2
# (5 nm) only where some edge needs the finer grid.
proc netlist_t::gates {mag {types {hvnmos hvpmos hvnfet hvpfet}}} {
    set out {}
    set in 0
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $mag -> num den]} { set unit [expr {0.01 * $num / $den}] }
    foreach line [split $mag \n] {
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            set in [expr {$type in $types}]
        } elseif {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend out [list [expr {($x1 - $x0) * $unit}] [expr {($y1 - $y0) * $unit}]]
        }
    }
    return $out
}

# ---- Listed cells ----------------------------------------------------------

# Netlist against the returned result
proc netlist_t::check_subckt {cell} {
    set b [build $cell]
    set p [parse [dict get $b spice]]
    set out {}
    if {[dict get $p name] ne $cell} { lappend out ".subckt [dict get $p name], not $cell" }
    set want [dict get $b result ports]
    if {[dict get $p ports] ne $want} { lappend out "ports [dict get $p ports], returned $want" }
    return $out
}

proc netlist_t::check_devices {cell} {
    set b [build $cell]
    set p [parse [dict get $b spice]]
    return [compare [dict get $p devices] [dict get $b result devices]]
}

# Netlist against the hand counts
proc netlist_t::check_hand {cell} {
    variable cells
    lassign [dict get $cells $cell] generator params
    set h [hand $generator $params]
    set p [parse [dict get [build $cell] spice]]
    set out [compare [dict get $p devices] [dict get $h devices]]
    if {[dict get $p ports] ne [dict get $h ports]} {
        lappend out "ports [dict get $p ports], by hand [dict get $h ports]"
    }
    return $out
}

# Placed npn13G2 PCells of a saved cell, as its use lines of the PCell cell
proc netlist_t::units {mag nx} {
    return [llength [regexp -all -line -inline "^use npn13G2_Nx$nx " $mag]]
}

# Drawn gates (rppd bodies for an array, placed PCells for an npn array)
# against netlist ng (bar or device lines) and the hand count
proc netlist_t::check_drawn {cell} {
    variable cells
    lassign [dict get $cells $cell] generator params
    set b [build $cell]
    if {$generator eq "hx::npn_cc"} {
        set h [hand $generator $params]
        set placed [units [dict get $b mag] [dict get $params nx]]
        set lines [llength [dict get [parse [dict get $b spice]] devices]]
        set out {}
        if {$placed != [dict get $h drawn]} { lappend out "$placed units placed, [dict get $h drawn] by hand" }
        if {$lines != [dict get $h netlisted]} { lappend out "$lines device lines, [dict get $h netlisted] by hand" }
        return $out
    }
    set bars [expr {$generator eq "hx::rppd_array"}]
    set g [gates [dict get $b mag] [expr {$bars ? "ppolyres" : {hvnmos hvpmos hvnfet hvpfet}}]]
    set ng 0
    foreach d [dict get [parse [dict get $b spice]] devices] {
        incr ng [expr {$bars ? 1 : [dict get $d ng]}]
    }
    set h [hand $generator $params]
    set out {}
    if {[llength $g] != [dict get $h drawn]} {
        lappend out "[llength $g] gates drawn, [dict get $h drawn] by hand"
    }
    if {$ng != [dict get $h netlisted]} {
        lappend out "netlist ng adds to $ng, [dict get $h netlisted] by hand"
    }
    foreach r $g {
        lassign $r gw gh
        if {$bars} { lassign [list $gh $gw] gw gh }
        if {![same $gw [dict get $params l]] || ![same $gh [dict get $params w]]} {
            lappend out "gate $gw x $gh um, not l [dict get $params l] x w [dict get $params w]"
        }
    }
    return $out
}

dict for {cell entry} $netlist_t::cells {
    test netlist-$cell-subckt "$cell: .subckt name and ports as returned" \
        -body [list netlist_t::check_subckt $cell] -result {}
    test netlist-$cell-devices "$cell: every device line as returned" \
        -body [list netlist_t::check_devices $cell] -result {}
    test netlist-$cell-hand "$cell: devices and ports as counted by hand" \
        -body [list netlist_t::check_hand $cell] -result {}
    test netlist-$cell-drawn "$cell: gate fingers or bars in Magic against the netlist and the hand count" \
        -body [list netlist_t::check_drawn $cell] -result {}
    test netlist-$cell-kit "$cell: the kit LVS form holds the simulation form's devices" \
        -body [list netlist_t::check_kit $cell] -result {}
}

# ---- Pair finger pattern ---------------------------------------------------

# Patterns written out by hand. A unit of four fingers is A B B A over
# D1 S D2 S D1, and neighbouring units share their end D1 columns.
test netlist-pair-sides-nf4 "sides for nf = 4" -body {
    hx::pair::sides 4
} -result {A B B A A B B A}

test netlist-pair-columns-nf4 "columns for nf = 4" -body {
    hx::pair::columns [hx::pair::sides 4]
} -result {D1 S D2 S D1 S D2 S D1}

test netlist-pair-sides-nf8 "sides for nf = 8" -body {
    hx::pair::sides 8
} -result {A B B A A B B A A B B A A B B A}

test netlist-pair-columns-nf8 "columns for nf = 8" -body {
    hx::pair::columns [hx::pair::sides 8]
} -result {D1 S D2 S D1 S D2 S D1 S D2 S D1 S D2 S D1}

# Mean finger index of side A and side B
proc netlist_t::centroids {sides} {
    set sum [dict create A 0 B 0]
    set n [dict create A 0 B 0]
    set i 0
    foreach s $sides {
        dict incr sum $s $i
        dict incr n $s
        incr i
    }
    return [list [expr {[dict get $sum A] / double([dict get $n A])}] \
                 [expr {[dict get $sum B] / double([dict get $n B])}]]
}

# Both centroids at (2 nf - 1) / 2
test netlist-pair-centroid-nf4 "side A and B centroids for nf = 4" -body {
    netlist_t::centroids [hx::pair::sides 4]
} -result {3.5 3.5}

test netlist-pair-centroid-nf8 "side A and B centroids for nf = 8" -body {
    netlist_t::centroids [hx::pair::sides 8]
} -result {7.5 7.5}

# Each side must have nf fingers and both centroids must lie at the row
# centre. A drain sits between two fingers of its side (one at a row end), a
# source between one finger of each side, and D1 is at both ends.
proc netlist_t::pattern_faults {nf} {
    set sides [hx::pair::sides $nf]
    set cols [hx::pair::columns $sides]
    set out {}
    foreach s {A B} {
        set k [llength [lsearch -all $sides $s]]
        if {$k != $nf} { lappend out "nf $nf: $k fingers on side $s" }
    }
    lassign [centroids $sides] ca cb
    if {$ca != $cb || $ca != (2 * $nf - 1) / 2.0} { lappend out "nf $nf: centroids $ca $cb" }
    if {[llength $cols] != 2 * $nf + 1 || [lindex $cols 0] ne "D1" || [lindex $cols end] ne "D1"} {
        lappend out "nf $nf: columns $cols"
    }
    for {set c 0} {$c < [llength $cols]} {incr c} {
        set around [lsort [lrange $sides [expr {max($c - 1, 0)}] [expr {min($c, 2 * $nf - 1)}]]]
        set want [dict get {D1 A D2 B S {A B}} [lindex $cols $c]]
        if {[lindex $cols $c] ne "S" && ($c == 0 || $c == 2 * $nf)} {
            set ok [expr {$around eq $want}]
        } elseif {[lindex $cols $c] ne "S"} {
            set ok [expr {$around eq [list $want $want]}]
        } else {
            set ok [expr {$around eq $want}]
        }
        if {!$ok} { lappend out "nf $nf: column $c [lindex $cols $c] beside fingers $around" }
    }
    return $out
}

test netlist-pair-pattern-every-nf "every allowed nf: centroids, drains and sources shared as designed" -body {
    lassign [dict get [hx::params::spec hx::nmos_pair] nf] kind min max mult
    set out {}
    for {set nf $min} {$nf <= $max} {incr nf $mult} {
        lappend out {*}[netlist_t::pattern_faults $nf]
    }
    set out
} -result {}

# The row above in the two-row form, written out by hand: B A A B over
# D2 S D1 S D2
test netlist-pair-sides-swapped-nf2 "swapped sides for nf = 2" -body {
    hx::pair::sides 2 1
} -result {B A A B}

test netlist-pair-columns-swapped-nf4 "swapped columns for nf = 4" -body {
    hx::pair::columns [hx::pair::sides 4 1]
} -result {D2 S D1 S D2 S D1 S D2}

# Both rows of a two-row pair of nf a side: equal finger counts and
# centroids, and the same number of columns and of end columns on D1 and D2
proc netlist_t::two_row_faults {nf} {
    set out {}
    set count [dict create D1 0 D2 0 endD1 0 endD2 0]
    set fingers {}
    foreach r {0 1} {
        set sides [hx::pair::sides [expr {$nf / 2}] $r]
        set cols [hx::pair::columns $sides]
        foreach c $cols {
            if {$c ne "S"} { dict incr count $c }
        }
        foreach c [list [lindex $cols 0] [lindex $cols end]] { dict incr count end$c }
        lappend fingers $sides
    }
    foreach s {A B} {
        set k 0
        foreach sides $fingers { incr k [llength [lsearch -all $sides $s]] }
        if {$k != $nf} { lappend out "nf $nf: $k fingers on side $s" }
    }
    foreach sides $fingers {
        lassign [centroids $sides] ca cb
        if {$ca != $cb} { lappend out "nf $nf: row centroids $ca $cb" }
    }
    if {[dict get $count D1] != [dict get $count D2] || [dict get $count endD1] != 2 || [dict get $count endD2] != 2} {
        lappend out "nf $nf: columns $count"
    }
    return $out
}

test netlist-pair-two-rows-every-nf "every nf allowed with rows 2: counts, centroids and drain columns equal" -body {
    lassign [dict get [hx::params::spec hx::nmos_pair] nf] kind min max mult
    set out {}
    for {set nf $min} {$nf <= $max} {incr nf $mult} {
        if {$nf % 4 == 0} { lappend out {*}[netlist_t::two_row_faults $nf] }
    }
    set out
} -result {}

# ---- Mirror finger pattern -------------------------------------------------

# Groups as {name net units}, written out from the parameters
proc netlist_t::mirror_groups {nref nbase bits} {
    set out [list [list ref DR $nref] [list base DB $nbase]]
    for {set k 0} {$k < $bits} {incr k} {
        lappend out [list b$k D$k [expr {1 << $k}]]
    }
    return $out
}

# Unit of gate j (two fingers a unit), or dummy
proc netlist_t::mirror_unit {gates ndummy j} {
    if {[lindex $gates $j] ne "G"} { return dummy }
    return [expr {($j - $ndummy) / 2}]
}

# One size of mirror row as {faults offcentre}. Column i lies i finger
# pitches from the left end and a unit's centre is its drain column, so twice
# a group's centroid offset, times its units, is the integer sum of
# 2 i - (columns - 1) over its drains.
proc netlist_t::mirror_row {bits nref nbase ndummy} {
    set groups [mirror_groups $nref $nbase $bits]
    set slots [hx::mirror::order $nref $nbase $bits]
    lassign [hx::mirror::nets $groups $slots $ndummy] cols gates
    set size "bits $bits nref $nref nbase $nbase ndummy $ndummy"
    set faults {}

    # Units of every group
    set n 0
    set owner [dict create]
    set drains [dict create]
    set sum [dict create]
    foreach g $groups {
        lassign $g group drain units
        incr n $units
        dict set owner $drain $group
        dict set drains $group 0
        dict set sum $group 0
        set k [llength [lsearch -all -exact $slots $group]]
        if {$k != $units} { lappend faults "$size: $group takes $k units, not $units" }
    }
    if {[llength $slots] != $n} { lappend faults "$size: [llength $slots] slots for $n units" }

    # End dummies
    set ncols [llength $cols]
    if {$ncols != 2 * $n + 2 * $ndummy + 1 || [llength $gates] != $ncols - 1} {
        lappend faults "$size: $ncols columns and [llength $gates] gates"
        return [list $faults {}]
    }
    set ends [lrepeat $ndummy VNW]
    foreach {what list} [list columns $cols gates $gates] {
        if {[lrange $list 0 $ndummy-1] ne $ends || [lrange $list end-[expr {$ndummy - 1}] end] ne $ends} {
            lappend faults "$size: $what do not end on $ndummy VNW dummies"
        }
    }
    if {[lrange $gates $ndummy end-$ndummy] ne [lrepeat [expr {2 * $n}] G]} {
        lappend faults "$size: gates between the dummies are not all G"
    }

    # Source and drain columns
    for {set i 0} {$i < $ncols} {incr i} {
        set c [lindex $cols $i]
        set left [mirror_unit $gates $ndummy [expr {$i - 1}]]
        set right [mirror_unit $gates $ndummy $i]
        if {$c eq "VNW"} {
            if {$i >= $ndummy && $i < $ncols - $ndummy} { lappend faults "$size: VNW column $i inside the row" }
        } elseif {$i == 0 || $i == $ncols - 1} {
            lappend faults "$size: $c column $i at a row end"
        } elseif {$c eq "S"} {
            if {$left eq $right} { lappend faults "$size: source column $i inside unit $left" }
        } elseif {[dict exists $owner $c]} {
            set group [dict get $owner $c]
            if {$left eq "dummy" || $left ne $right || [lindex $slots $left] ne $group} {
                lappend faults "$size: drain $c at column $i beside units $left and $right"
            }
            dict incr drains $group
            dict incr sum $group [expr {2 * $i - ($ncols - 1)}]
        } else {
            lappend faults "$size: column $i is $c"
        }
    }

    # Centroids
    set offcentre {}
    foreach g $groups {
        lassign $g group drain units
        if {[dict get $drains $group] != $units} {
            lappend faults "$size: $group has [dict get $drains $group] drain columns, not $units"
            continue
        }
        if {abs([dict get $sum $group]) > 2 * $units} { lappend offcentre $group }
    }
    return [list $faults $offcentre]
}

# Sizes of the sweep as {bits nref nbase} -> {faults offcentre refused
# message}, every ndummy drawn for each, swept once for the tests below.
# Every nref and nbase from 1 to 64 takes about 20 s even at one ndummy a
# size, so the counts are 1 to 16 and the two largest.
proc netlist_t::mirror_sweep {} {
    variable mirror_sweep
    if {[info exists mirror_sweep]} { return $mirror_sweep }
    set spec [hx::params::spec hx::pmos_mirror]
    lassign [dict get $spec bits] - bmin bmax
    lassign [dict get $spec nref] - umin umax
    lassign [dict get $spec ndummy] - dmin dmax
    set counts {}
    for {set u $umin} {$u <= 16} {incr u} { lappend counts $u }
    lappend counts [expr {$umax - 1}] $umax
    set mirror_sweep [dict create]
    for {set bits $bmin} {$bits <= $bmax} {incr bits} {
        foreach nref $counts {
            foreach nbase $counts {
                set faults {}
                set offcentre {}
                for {set ndummy $dmin} {$ndummy <= $dmax} {incr ndummy} {
                    lassign [mirror_row $bits $nref $nbase $ndummy] f o
                    lappend faults {*}$f
                    set offcentre [lsort -unique [concat $offcentre $o]]
                }
                set refused [catch {hx::mirror::balanced \
                    [dict create bits $bits nref $nref nbase $nbase l 1 switches 0]} message]
                if {!$refused && $message ne [hx::mirror::order $nref $nbase $bits]} {
                    lappend faults "bits $bits nref $nref nbase $nbase: balanced returns $message"
                }
                dict set mirror_sweep [list $bits $nref $nbase] \
                    [list $faults $offcentre $refused $message]
            }
        }
    }
    return $mirror_sweep
}

# A group leaves the centre only by its single slot, and bit 0 always has one
# unit. With nref and nbase both odd the three singles take the centre slot
# and its two neighbours, where a one-unit group lies two pitches off, so the
# sizes with nref and nbase odd and one of them 1 are refused (two singles lie
# half a slot off, at most one pitch).
test netlist-mirror-pattern-every-size "every bits, nref, nbase and ndummy: units, drain and source columns, end dummies" -body {
    set out {}
    dict for {size entry} [netlist_t::mirror_sweep] { lappend out {*}[lindex $entry 0] }
    set out
} -result {}

test netlist-mirror-centroid-every-drawn "every size balanced accepts: each group within one finger pitch of the centre" -body {
    set out {}
    dict for {size entry} [netlist_t::mirror_sweep] {
        lassign $entry faults offcentre refused
        if {!$refused && [llength $offcentre]} { lappend out "$size: $offcentre off centre" }
    }
    set out
} -result {}

test netlist-mirror-balanced-refusals "balanced refuses only sizes with a group over one pitch off, and names one of them" -body {
    set out {}
    dict for {size entry} [netlist_t::mirror_sweep] {
        lassign $entry faults offcentre refused message
        if {!$refused} { continue }
        if {![regexp {group '([^']+)' .*cannot be centred} $message -> named] || $named ni $offcentre} {
            lappend out "$size: off centre {$offcentre}, refused with: $message"
        }
    }
    set out
} -result {}

test netlist-mirror-refused-sizes "the refused sizes are nref and nbase both odd with one of them 1" -body {
    set out {}
    dict for {size entry} [netlist_t::mirror_sweep] {
        lassign $size bits nref nbase
        set hand [expr {$nref % 2 && $nbase % 2 && min($nref, $nbase) == 1}]
        if {[lindex $entry 2] != $hand} { lappend out "$size: refused [lindex $entry 2], by hand $hand" }
    }
    set out
} -result {}

# ---- Parser ----------------------------------------------------------------

set netlist_t::good {* a comment
.subckt p D1 D2 VSUB
XMA D1 G1 S VSUB sg13_hv_nmos w=8u l=1u ng=4 m=1
.ends
}

test netlist-parse-good "a well-formed netlist reads back" -body {
    set p [netlist_t::parse $netlist_t::good]
    list [dict get $p name] [dict get $p ports] [dict get [lindex [dict get $p devices] 0] w]
} -result {p {D1 D2 VSUB} 8}

foreach {case from to} {
    missing-w  { w=8u}          {}
    empty-w    {w=8u}           {w=u}
    word-ng    {ng=4}           {ng=four}
    octal-ng   {ng=4}           {ng=04}
    missing-m  { m=1}           {}
    no-ends    {.ends}          {}
    two-ends   {.ends}          ".ends\n.ends"
} {
    test netlist-parse-$case "a garbled netlist ($case) is an error naming the line" \
        -body [list netlist_t::parse [string map [list $from $to] $netlist_t::good]] \
        -returnCodes error -match glob -result {netlist*}
}

# ---- Writer ----------------------------------------------------------------

# A ring at w = 49.995 um and nf = 63, both inside the spec, has a total
# width of 3149.685 um, which is past six significant digits.
test netlist-text-w-seven-digits "a total width of seven digits is written exactly" -body {
    set r [hx::build::finish x {D G S VSUB} \
        [list [hx::build::dev XM1 sg13_hv_nmos D G S VSUB [expr {49.995 * 63}] 0.5 63]] {}]
    dict get [lindex [dict get [netlist_t::parse [hx::netlist::text x $r]] devices] 0] w
} -result 3149.685

# Build dir with a dot in its path (as from `mktemp -d`)
test netlist-build-dir-with-dot "hx::build::cell writes all four files into a dotted dir" -body {
    set dir [file join $netlist_t::tmp with.dot]
    set list [file join $netlist_t::tmp cells.tcl]
    hxt::cell_list $list [list [list pair_s {*}[dict get $netlist_t::cells pair_s]]]
    catch {hx::build::cell pair_s $list $dir} msg
    list [hxt::files $dir]
} -result {{gds/pair_s.gds netlists/pair_s.cdl netlists/pair_s.spice rings/pair_s.rings}}

# ---- Kit form --------------------------------------------------------------

test netlist-kit-letters "each kind gets its element letter, and the deck's reader forms" -body {
    set r [hx::build::finish x {A B VSUB} [list \
        [hx::build::dev XMA sg13_hv_nmos A B A VSUB 2 0.5 2] \
        [hx::build::res XRA0 rppd A B VSUB 1 5] \
        [hx::build::npn XD1 {VSUB VSUB VSUB VSUB} 3 {0.07 0.9}]] {}]
    lrange [split [hx::netlist::kit_text x $r] \n] 5 end
} -result {{.subckt x A B VSUB} {MMA A B A VSUB sg13_hv_nmos w=2u l=0.5u ng=2 m=1} {RRA0 A B VSUB rppd w=1u l=5u} {QD1 VSUB VSUB VSUB VSUB npn13G2 le=0.9u we=0.07u Nx=3} .ends {}}

test netlist-kit-no-x "a device name without the X of a call is refused" -body {
    set r [hx::build::finish x {A B VSUB} [list [hx::build::res RA0 rppd A B VSUB 1 5]] {}]
    hx::netlist::kit_text x $r
} -returnCodes error -result {hx::netlist: device name RA0 does not start with X}

foreach {case from to} {
    x-line     {MMA }        {XMA }
    letter     {RRA0 }       {MRA0 }
    no-le      { le=0.9u}    {}
    no-ends    {.ends}       {}
} {
    test netlist-parse-kit-$case "a garbled kit netlist ($case) is an error naming the line" -body {
        set r [hx::build::finish x {A B VSUB} [list \
            [hx::build::dev XMA sg13_hv_nmos A B A VSUB 2 0.5 2] \
            [hx::build::res XRA0 rppd A B VSUB 1 5] \
            [hx::build::npn XD1 {VSUB VSUB VSUB VSUB} 3 {0.07 0.9}]] {}]
        netlist_t::parse_kit [string map [list $from $to] [hx::netlist::kit_text x $r]]
    } -returnCodes error -match glob -result {kit netlist*}
}

file delete -force $netlist_t::tmp
cleanupTests
