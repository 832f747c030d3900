# ============================================================================
# ratios.tcl
# rppd array ratios read from the extracted netlists
# ============================================================================
#   tclsh checks/ratios.tcl EXTRACTED BENCHLOG OUTDIR     (run by `make ratios`)
# EXTRACTED holds signoff's extracted CELL.spice of every listed rppd array,
# BENCHLOG is the log of the bench rppd at tt, and HX_LIST names the cell
# list. LVS matches a resistor's merged size only within 1 %, so the drawn
# ratio is read here: the squares (l / w) of A's and B's bars between their
# ports, against NB / NA of the parameters, the bench's R_B / R_A and a hand
# calculation of R_A. The lines go to stdout and OUTDIR/check.txt; the
# report is written only when every array was read and held.

namespace eval ratios {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator hx::rppd_array
    variable report    rppd_array_ratios.md
    # Limits, in %: the drawn squares against the parameters, the squares
    # against the bench, and the bench's R_A against the hand calculation
    variable drawn_pct 1e-4
    variable bench_pct 0.5
    variable hand_pct  5.0
}

# ---- Extracted netlist -----------------------------------------------------

# A SPICE length in um, from 5u or from 5e-6 (in m)
proc ratios::um {text} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    if {[regexp "${number}u\$" $text]} { return [expr {double([string range $text 0 end-1])}] }
    if {[regexp "${number}\$" $text]} { return [expr {$text * 1e6}] }
    error "'$text' is no length"
}

# Cell text to {ports bars wires}: ports in order, each bar {name n1 n2 w l},
# each wire {n1 n2}. Wires are Magic's wiring resistors. A resistor of
# 1e12 ohm or more to node 0 is signoff's tie of a floating piece and is
# left out; any other line that is no rppd bar, wire, capacitor or comment
# is an error naming its line.
proc ratios::parse {text cell} {
    set ports ""
    set bars {}
    set wires {}
    set n 0
    set in 0
    set done 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $t -> name rest]} {
            if {$name ne $cell} { error "line $n: subcircuit $name, not $cell" }
            if {$ports ne ""} { error "line $n: a second .subckt $cell" }
            set ports [regexp -all -inline {\S+} $rest]
            set in 1
            continue
        }
        if {[regexp -nocase {^\.ends(?:\s+(\S+))?$} $t -> ename]} {
            if {!$in} { error "line $n: .ends with no .subckt" }
            if {$ename ne "" && $ename ne $cell} { error "line $n: .ends $ename in $cell" }
            set in 0
            set done 1
            continue
        }
        if {!$in} { error "line $n: '$t' outside the subcircuit" }
        if {[regexp -nocase {^x} $t]} {
            if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd((?:\s+\S+=\S+)+)$} $t -> name n1 n2 nb params]} {
                error "line $n: not an rppd bar: '$t'"
            }
            set p [dict create]
            foreach kv [regexp -all -inline {\S+=\S+} $params] {
                lassign [split $kv =] k v
                set k [string tolower $k]
                if {[dict exists $p $k]} { error "line $n: rppd bar with $k twice: '$t'" }
                dict set p $k $v
            }
            # One bar a line, as Magic extracts them
            if {[dict exists $p m] && [dict get $p m] ne "1"} {
                error "line $n: rppd bar with m=[dict get $p m]: '$t'"
            }
            foreach k {w l} {
                if {![dict exists $p $k]} { error "line $n: rppd bar with no $k: '$t'" }
                if {[catch {um [dict get $p $k]} v] || $v <= 0} {
                    error "line $n: rppd bar $k='[dict get $p $k]' is no length"
                }
                set $k $v
            }
            lappend bars [list $name $n1 $n2 $w $l]
            continue
        }
        if {[regexp -nocase {^r} $t]} {
            if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)$} $t -> n1 n2 v] || ![string is double -strict $v]} {
                error "line $n: not a resistor: '$t'"
            }
            if {$n1 eq "0" || $n2 eq "0"} {
                if {$v < 1e12} { error "line $n: a resistor of $v ohm to node 0: '$t'" }
                continue
            }
            lappend wires [list $n1 $n2]
            continue
        }
        if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+\S+$} $t]} { continue }
        error "line $n: '$t' is no rppd bar, wire or capacitor"
    }
    if {$ports eq ""} { error "no .subckt $cell" }
    if {$in || !$done} { error "no .ends of $cell" }
    if {![llength $bars]} { error "no rppd bar in $cell" }
    return [list $ports $bars $wires]
}

# ---- Networks --------------------------------------------------------------

# Representative of node x in the merge dict rep
proc ratios::find {rep x} {
    while {[dict get $rep $x] ne $x} { set x [dict get $rep $x] }
    return $x
}

# Net of every node once wires are shorts: a dict node -> representative
proc ratios::merge {bars wires} {
    set rep [dict create]
    foreach b $bars {
        foreach x [lrange $b 1 2] { if {![dict exists $rep $x]} { dict set rep $x $x } }
    }
    foreach wr $wires {
        foreach x $wr { if {![dict exists $rep $x]} { dict set rep $x $x } }
        set a [find $rep [lindex $wr 0]]
        set b [find $rep [lindex $wr 1]]
        if {$a ne $b} { dict set rep $a $b }
    }
    set out [dict create]
    foreach x [dict keys $rep] { dict set out $x [find $rep $x] }
    return $out
}

# Nets reached from net a through bars: the component's nets
proc ratios::reach {bars net a} {
    set seen [dict create $a 1]
    set grew 1
    while {$grew} {
        set grew 0
        foreach b $bars {
            set x [dict get $net [lindex $b 1]]
            set y [dict get $net [lindex $b 2]]
            if {[dict exists $seen $x] != [dict exists $seen $y]} {
                dict set seen $x 1
                dict set seen $y 1
                set grew 1
            }
        }
    }
    return [dict keys $seen]
}

# Squares between nets a and b of the bars given, each bar w / l siemens a
# square: node equations with a at 0 and one unit of current into b, solved
# by Gaussian elimination with partial pivoting.
proc ratios::squares {bars net a b} {
    set nodes [lsearch -all -inline -not -exact [reach $bars $net $a] $a]
    if {$b ni $nodes} { error "no path of bars from $a to $b" }
    set n [llength $nodes]
    set idx [dict create]
    set i 0
    foreach x $nodes { dict set idx $x $i; incr i }
    set m [lrepeat $n [lrepeat [expr {$n + 1}] 0.0]]
    foreach bar $bars {
        lassign $bar - n1 n2 w l
        set x [dict get $net $n1]
        set y [dict get $net $n2]
        if {$x eq $y} { continue }
        set g [expr {double($w) / $l}]
        set ix [expr {[dict exists $idx $x] ? [dict get $idx $x] : -1}]
        set iy [expr {[dict exists $idx $y] ? [dict get $idx $y] : -1}]
        if {$ix < 0 && $x ne $a || $iy < 0 && $y ne $a} { continue }
        if {$ix >= 0} { lset m $ix $ix [expr {[lindex $m $ix $ix] + $g}] }
        if {$iy >= 0} { lset m $iy $iy [expr {[lindex $m $iy $iy] + $g}] }
        if {$ix >= 0 && $iy >= 0} {
            lset m $ix $iy [expr {[lindex $m $ix $iy] - $g}]
            lset m $iy $ix [expr {[lindex $m $iy $ix] - $g}]
        }
    }
    set ib [dict get $idx $b]
    lset m $ib $n 1.0
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $m $r $c]) > abs([lindex $m $p $c])} { set p $r }
        }
        if {abs([lindex $m $p $c]) < 1e-12} { error "the network from $a to $b is singular" }
        if {$p != $c} {
            set row [lindex $m $p]
            lset m $p [lindex $m $c]
            lset m $c $row
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} { continue }
            set f [expr {[lindex $m $r $c] / [lindex $m $c $c]}]
            if {$f == 0.0} { continue }
            for {set k $c} {$k <= $n} {incr k} {
                lset m $r $k [expr {[lindex $m $r $k] - $f * [lindex $m $c $k]}]
            }
        }
    }
    return [expr {[lindex $m $ib $n] / [lindex $m $ib $ib]}]
}

# Figures of one cell's extracted text: squares and bar counts of A and B
# between their ports, and the dummies. Every bar must lie on A, on B, or
# have both ends on VSUB; A, B and VSUB must be apart.
proc ratios::measure {text cell} {
    lassign [parse $text $cell] ports bars wires
    # A bench connects by position, so the order is the array's own
    if {$ports ne {A1 A2 B1 B2 VSUB}} {
        error "$cell has the ports '$ports', not A1 A2 B1 B2 VSUB in that order"
    }
    set net [merge $bars $wires]
    foreach p {A1 A2 B1 B2 VSUB} {
        if {![dict exists $net $p]} { error "port $p of $cell joins no bar" }
        set at($p) [dict get $net $p]
    }
    set comp(A) [reach $bars $net $at(A1)]
    set comp(B) [reach $bars $net $at(B1)]
    foreach {x y} {A B A VSUB B VSUB} {
        set other [expr {$y eq "VSUB" ? [list $at(VSUB)] : $comp($y)}]
        foreach nd $comp($x) {
            if {$nd in $other} { error "$cell: $x's bars reach [expr {$y eq "VSUB" ? "VSUB" : "$y's"}] net $nd" }
        }
    }
    set count [dict create A 0 B 0 dummies 0]
    set on(A) {}
    set on(B) {}
    foreach bar $bars {
        set x [dict get $net [lindex $bar 1]]
        set y [dict get $net [lindex $bar 2]]
        if {$x eq $at(VSUB) && $y eq $at(VSUB)} {
            dict incr count dummies
        } elseif {$x in $comp(A) && $y in $comp(A)} {
            dict incr count A
            lappend on(A) $bar
        } elseif {$x in $comp(B) && $y in $comp(B)} {
            dict incr count B
            lappend on(B) $bar
        } else {
            error "$cell: bar [lindex $bar 0] ([lindex $bar 1], [lindex $bar 2]) lies on neither A, B nor VSUB"
        }
    }
    set sq_a [squares $on(A) $net $at(A1) $at(A2)]
    set sq_b [squares $on(B) $net $at(B1) $at(B2)]
    set ls {}
    foreach bar [concat $on(A) $on(B)] { lappend ls [lindex $bar 4] }
    return [dict create na [dict get $count A] nb [dict get $count B] \
                dummies [dict get $count dummies] sq_a $sq_a sq_b $sq_b \
                ratio [expr {$sq_b / $sq_a}] l [lsort -unique -real $ls]]
}

# ---- Kit and bench figures -------------------------------------------------

# rppd's typical sheet resistance (ohm a square) and head resistance
# (ohm um, each end divided by w), read from the kit's model files
proc ratios::kit_rppd {pdkroot} {
    set dir [file join $pdkroot ihp-sg13g2 libs.tech ngspice models]
    set f [open [file join $dir cornerRES.lib]]
    set text [read $f]
    close $f
    # Each value is searched only inside its own section
    if {![regexp -nocase {\.lib res_typ\s(.*?)\.endl} $text -> section] ||
        ![regexp -nocase -line {^\s*\.param rsh_rppd\s*=\s*([0-9.eE+-]+)\s*$} $section -> rsh]} {
        error "no rsh_rppd in the res_typ section of $dir/cornerRES.lib"
    }
    set f [open [file join $dir resistors_mod.lib]]
    set text [read $f]
    close $f
    if {![regexp -nocase {\.subckt rppd\s(.*?)\.ends} $text -> section] ||
        ![regexp -nocase -line {^\+rzspec\s*=\s*([0-9.eE+-]+)\s*$} $section -> rz]} {
        error "no rzspec in .subckt rppd of $dir/resistors_mod.lib"
    }
    foreach v [list $rsh $rz] {
        if {![string is double -strict $v] || $v <= 0} { error "rppd model value '$v' is no positive number" }
    }
    return [list [expr {double($rsh)}] [expr {$rz * 1e6}]]
}

# Hand calculation in ohm: each bar is rsh l / w plus a head of rz / w at
# each end, so a network of sq squares of bars of length l is
# sq (rsh + 2 rz / l)
proc ratios::hand {sq l rsh rz} {
    return [expr {$sq * ($rsh + 2.0 * $rz / $l)}]
}

# Every 'name = value' line of a log. A value that is no number, or a name
# printed twice, is an error.
proc ratios::bench_figures {text} {
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set out [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s*=\s*(.*?)\s*$} $text] {
        if {![regexp $number $value]} { error "bench log: $name = '$value' is no number" }
        if {[dict exists $out $name]} { error "bench log: $name printed twice" }
        dict set out $name $value
    }
    return $out
}

# ---- Judgement -------------------------------------------------------------

# Difference of a from b in %
proc ratios::pct {a b} {
    return [expr {100.0 * ($a / $b - 1.0)}]
}

# {ok lines row} of one cell. fig from measure, bench the bench's figures,
# params the listed ones, size the bench's size letter.
proc ratios::judge {cell params fig bench size rsh rz} {
    variable drawn_pct
    variable bench_pct
    variable hand_pct
    set lines {}
    set ok 1
    lassign [hx::rppd::form [dict get $params ratio] [dict get $params na]] sb pb
    set want_na [dict get $params na]
    set want_nb [expr {$sb * $pb}]
    set ratio [dict get $params ratio]
    foreach k {na nb} {
        if {[dict get $fig $k] != [set want_$k]} {
            lappend lines "$cell: [string toupper $k] [dict get $fig $k] bars extracted, [set want_$k] listed"
            set ok 0
        }
    }
    foreach k [list r_a_${size}_ohm r_b_${size}_ohm] {
        if {![dict exists $bench $k]} {
            return [list 0 [concat $lines [list "$cell: the bench log has no $k"]] {}]
        }
    }
    set ra [dict get $bench r_a_${size}_ohm]
    set rb [dict get $bench r_b_${size}_ohm]
    if {$ra <= 0 || $rb <= 0} {
        return [list 0 [concat $lines [list "$cell: the bench's R_A $ra or R_B $rb is not positive"]] {}]
    }
    set d_drawn [pct [dict get $fig ratio] $ratio]
    set d_bench [pct [dict get $fig ratio] [expr {$rb / $ra}]]
    set checks [list "squares ratio against NB/NA" $d_drawn $drawn_pct \
                     "squares ratio against the bench's R_B/R_A" $d_bench $bench_pct]

    # The hand calculation takes one bar length
    set ha ""
    set d_hand ""
    if {[llength [dict get $fig l]] == 1} {
        set ha [hand [dict get $fig sq_a] [dict get $fig l] $rsh $rz]
        set d_hand [pct $ra $ha]
        lappend checks "bench R_A against the hand calculation" $d_hand $hand_pct
    } else {
        lappend lines "$cell: A's and B's bars differ in l ([dict get $fig l])"
        set ok 0
    }
    foreach {what d lim} $checks {
        set verdict [expr {abs($d) <= $lim ? "held" : "FAILED"}]
        if {$verdict ne "held"} { set ok 0 }
        lappend lines [format "%s: %s %s %% (limit %s %%): %s" $cell $what [hx::build::fixed %+.6f $d] $lim $verdict]
    }
    set row [dict create ratio $ratio na $want_na sb $sb pb $pb fig $fig ra $ra rb $rb \
                 ha $ha d_drawn $d_drawn d_bench $d_bench d_hand $d_hand]
    return [list $ok $lines $row]
}

# ---- Report ----------------------------------------------------------------

# B's form as words
proc ratios::form_text {sb pb} {
    if {$pb == 1} { return "$sb in series" }
    return "$sb in series of $pb in parallel"
}

proc ratios::report_text {rows rsh rz} {
    variable bench_pct
    variable hand_pct
    set out "Generated by `make ratios` (checks/ratios.tcl) from signoff's extracted netlists and the bench rppd at tt, copied here by `make reports`; do not edit.\n\n"
    append out "# rppd array ratios\n\n"
    append out [hx::build::wrap "Signoff's lvs matches the merged length of each resistor only within 1 %, twice the ratio row's limit, so the ratio drawn in each hx::rppd_array cell is read here from its netlist extracted by `signoff extract signoff/primitives.toml CELL`: the bars between A1 and A2 and between B1 and B2, each l / w squares, solved as a network with the wiring as shorts."]
    append out "\n## 1. Drawn ratio\n\n"
    append out [hx::build::wrap "Table 1 gives, for each cell, the listed ratio NB/NA, the bars found on A and on B, and the squares of each between its ports."] \n
    append out "| cell | ratio (listed) | A bars | B bars (listed form) | dummies | A squares | B squares | squares ratio | against the listed ratio (%) |\n"
    append out "|---|---:|---:|---|---:|---:|---:|---:|---:|\n"
    dict for {cell r} $rows {
        set f [dict get $r fig]
        append out [format "| %s | %s | %d | %d (%s) | %d | %.4f | %.4f | %.6f | %s |\n" $cell \
                        [hx::netlist::num [dict get $r ratio]] [dict get $f na] [dict get $f nb] \
                        [form_text [dict get $r sb] [dict get $r pb]] [dict get $f dummies] \
                        [dict get $f sq_a] [dict get $f sq_b] [dict get $f ratio] [hx::build::fixed %+.6f [dict get $r d_drawn]]]
    }
    append out "\n## 2. Against the bench\n\n"
    append out [hx::build::wrap "Table 2 sets the squares ratio beside the bench's R_B/R_A at tt, on the same extracted netlists, wiring and heads included. They agree within $bench_pct %."] \n
    append out "| cell | R_A (ohm) | R_B (ohm) | R_B/R_A | squares ratio against it (%) |\n"
    append out "|---|---:|---:|---:|---:|\n"
    dict for {cell r} $rows {
        append out [format "| %s | %.1f | %.1f | %.6f | %s |\n" $cell [dict get $r ra] [dict get $r rb] \
                        [expr {[dict get $r rb] / [dict get $r ra]}] [hx::build::fixed %+.4f [dict get $r d_bench]]]
    }
    append out "\n## 3. Hand calculation of R_A\n\n"
    append out [hx::build::wrap [format "Table 3 compares the bench's R_A at tt with a hand calculation: each bar is %s ohm a square times l / w, plus a head of %s ohm um / w at each end (rsh_rppd of the kit's res_typ corner and rzspec of its rppd model), so R_A is its squares times (rsh + 2 rz / l). The kit's model widens every bar by 12 nm, and on an extracted bar (postsim=1) it takes 4.5 ohm um / w off each head, so the bars alone come out a little below the hand figure, the more so the narrower and shorter they are, and the wiring adds some of that back. They agree within %s %%, and a factor of 2, or A and B swapped, would miss by far more." \
                              [hx::netlist::num $rsh] [hx::netlist::num $rz] $hand_pct]] \n
    append out "| cell | A squares | l (um) | R_A by hand (ohm) | R_A of the bench (ohm) | bench against hand (%) |\n"
    append out "|---|---:|---:|---:|---:|---:|\n"
    dict for {cell r} $rows {
        set f [dict get $r fig]
        append out [format "| %s | %.4f | %s | %.1f | %.1f | %s |\n" $cell [dict get $f sq_a] \
                        [hx::netlist::num [dict get $f l]] [dict get $r ha] [dict get $r ra] [hx::build::fixed %+.3f [dict get $r d_hand]]]
    }
    return $out
}

# ---- Whole check -----------------------------------------------------------

# Exit status of the whole check, its lines also in OUTDIR/check.txt
proc ratios::run {listpath extracted benchlog outdir} {
    variable report
    file mkdir $outdir
    set path [file join $outdir $report]
    file delete $path
    set log [open [file join $outdir check.txt] w]
    set code [catch {check $listpath $extracted $benchlog $path $log} result opts]
    close $log
    return -options $opts $result
}

proc ratios::check {listpath extracted benchlog path log} {
    variable generator
    if {[catch {hx::build::cells_of $listpath $generator} cells]} {
        hx::build::say $log "ratios: $cells"
        return 1
    }
    set arrays [dict keys $cells]
    if {[catch {
        set f [open $benchlog]
        set bench [bench_figures [read $f]]
        close $f
        lassign [kit_rppd $::env(PDK_ROOT)] rsh rz
    } msg]} {
        hx::build::say $log "ratios: $msg"
        return 1
    }
    set bad 0
    set rows [dict create]
    foreach cell $arrays {
        if {![regexp {^rppd_([sml])$} $cell -> size]} {
            hx::build::say $log "$cell: no size of the bench rppd (it measures rppd_s, rppd_m and rppd_l)"
            incr bad
            continue
        }
        set sp [file join $extracted $cell.spice]
        if {[catch {
            set f [open $sp]
            set text [read $f]
            close $f
            set fig [measure $text $cell]
        } msg]} {
            hx::build::say $log "$cell: $sp: $msg"
            incr bad
            continue
        }
        if {[catch {
            judge $cell [dict get $cells $cell] $fig $bench $size $rsh $rz
        } verdict]} {
            hx::build::say $log "$cell: $verdict"
            incr bad
            continue
        }
        lassign $verdict ok lines row
        foreach line $lines { hx::build::say $log $line }
        if {$ok} { dict set rows $cell $row } else { incr bad }
    }
    hx::build::say $log "ratios: [llength $arrays] arrays, $bad failed ($listpath)"
    if {$bad} { return 1 }
    hx::build::write_text $path [report_text $rows $rsh $rz]
    return 0
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when it
# is the script tclsh was started with. Every error exits 1.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] != 3} { error "usage: tclsh checks/ratios.tcl EXTRACTED BENCHLOG OUTDIR" }
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        lappend auto_path $ratios::root
        package require hervex
        set status [ratios::run [hx::build::list_path] {*}$::argv]
    } msg]} {
        puts "ratios: crashed: $msg"
        exit 1
    }
    exit $status
}
