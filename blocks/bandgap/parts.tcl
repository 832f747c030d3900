# ============================================================================
# parts.tcl
# Kit devices placed in the typed-out bandgap schematics
# ============================================================================
# Every size attribute is a tcleval() of the bg array, which
# blocks/netlist.sh reads from sizes.tcl before xschem netlists the cell.

namespace eval parts { variable count 0 }

proc parts::wire {x1 y1 x2 y2 net} { return "N $x1 $y1 $x2 $y2 {lab=$net}\n" }
proc parts::label {x y net flip} { return [sch::label l[incr parts::count] $x $y $net $flip] }

# One kit MOS of bg(KEY_*) at (x, y), a short wire and a label on each pin
proc parts::mos {name key x y d g s b {m 1}} {
    global bg
    set kind $bg(${key}_kind)
    set sym [expr {$kind eq "pmos" ? "sg13g2_pr/sg13_hv_pmos.sym" : "sg13g2_pr/sg13_hv_nmos.sym"}]
    set model [expr {$kind eq "pmos" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    # PMOS: source up, drain down; NMOS: drain up, source down
    set dy [expr {$kind eq "pmos" ? 30 : -30}]
    set attrs "name=$name w=\"tcleval(\$bg(${key}_w)u)\" l=\"tcleval(\$bg(${key}_l)u)\" ng=\"tcleval(\$bg(${key}_ng))\" m=$m model=$model spiceprefix=X"
    set out [sch::component $sym $x $y 0 0 $attrs]
    set xd [expr {$x + 20}]
    append out [wire $xd [expr {$y + $dy}] $xd [expr {$y + 2 * $dy}] $d] [label $xd [expr {$y + 2 * $dy}] $d 1]
    append out [wire $xd [expr {$y - $dy}] $xd [expr {$y - 2 * $dy}] $s] [label $xd [expr {$y - 2 * $dy}] $s 1]
    append out [wire [expr {$x - 20}] $y [expr {$x - 50}] $y $g] [label [expr {$x - 50}] $y $g 0]
    append out [wire $xd $y [expr {$x + 50}] $y $b] [label [expr {$x + 50}] $y $b 1]
    return $out
}

# A stack of bg(KEY_series) devices from d (top of an NMOS stack, bottom of
# a PMOS one) to s, one column at x; inner nets NAME_1, NAME_2, ...
proc parts::stack {name key x y d g s b} {
    global bg
    set n $bg(${key}_series)
    set step [expr {$bg(${key}_kind) eq "pmos" ? 140 : -140}]
    set out ""
    set top $d
    for {set k 1} {$k <= $n} {incr k} {
        set bot [expr {$k == $n ? $s : "${name}_$k"}]
        set inst [expr {$n == 1 ? $name : "${name}_$k"}]
        append out [mos $inst $key $x [expr {$y - ($k - 1) * $step}] $top $g $bot $b]
        set top $bot
    }
    return $out
}

# One resistor bar (rppd unless named) of bg(KEY_w) x bg(KEY_l), P up,
# with labels on its pins
proc parts::bar {name key x y p m body {model rppd}} {
    set attrs "name=$name w=\"tcleval(\$bg(${key}_w)u)\" l=\"tcleval(\$bg(${key}_l)u)\" model=$model body=$body spiceprefix=X b=0 m=1"
    return "[sch::component sg13g2_pr/$model.sym $x $y 0 0 $attrs][label $x [expr {$y - 30}] $p 1][label $x [expr {$y + 30}] $m 1]"
}

# A string of bars from the first net of nets to the last, in columns of
# rows bars from (x, y)
proc parts::string {name key x y nets body {rows 15} {model rppd}} {
    set out ""
    for {set k 1} {$k < [llength $nets]} {incr k} {
        set col [expr {($k - 1) / $rows}]
        set row [expr {($k - 1) % $rows}]
        append out [bar ${name}_$k $key [expr {$x + 80 * $col}] [expr {$y + 100 * $row}] \
            [lindex $nets [expr {$k - 1}]] [lindex $nets $k] $body $model]
    }
    return $out
}

# A diode-connected npn13G2 of one emitter, collector and base on net c
proc parts::npn {name x y c e} {
    set out [sch::component sg13g2_pr/npn13G2.sym $x $y 0 0 "name=$name model=npn13G2 spiceprefix=X Nx=1"]
    append out [label [expr {$x + 20}] [expr {$y - 30}] $c 1] [label [expr {$x - 20}] $y $c 0]
    append out [label [expr {$x + 20}] [expr {$y + 30}] $e 1] [label [expr {$x + 20}] $y $e 1]
    return $out
}

# An npn13G2 of one emitter with its four pins on nets of their own
proc parts::npn3 {name x y c b e sub} {
    set out [sch::component sg13g2_pr/npn13G2.sym $x $y 0 0 "name=$name model=npn13G2 spiceprefix=X Nx=1"]
    append out [label [expr {$x + 20}] [expr {$y - 30}] $c 1] [label [expr {$x - 20}] $y $b 0]
    append out [label [expr {$x + 20}] [expr {$y + 30}] $e 1] [label [expr {$x + 20}] $y $sub 1]
    return $out
}

# A cap_cmim of bg(KEY_side) um square from plus to minus
proc parts::mim {name key x y plus minus} {
    set out [sch::component sg13g2_pr/cap_cmim.sym $x $y 0 0 \
        "name=$name model=cap_cmim w=\"tcleval(\$bg(${key}_side)e-6)\" l=\"tcleval(\$bg(${key}_side)e-6)\" m=1 spiceprefix=X"]
    append out [label $x [expr {$y - 30}] $plus 1][label $x [expr {$y + 30}] $minus 1]
    return $out
}

# The cell's pins, in the subcircuit's port order: {name sym} pairs
proc parts::pins {x y pins} {
    set out ""
    foreach {pin sym} $pins {
        append out [sch::component devices/$sym.sym $x $y 0 0 "name=p[incr parts::count] lab=$pin"]
        incr y 40
    }
    return $out
}

# A cell's symbol: pins as {name side dir} in port order, sides left,
# right, top and bottom, each side's pins 40 apart from its start
proc parts::symbol {generator cell pins {format "@name @pinlist @symname"} {type subcircuit}} {
    set out "* generated by $generator; do not edit\n"
    append out "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append out "K {type=$type\nformat=\"$format\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append out "L 4 -80 -80 80 -80 {}\nL 4 80 -80 80 80 {}\nL 4 80 80 -80 80 {}\nL 4 -80 80 -80 -80 {}\n"
    array set next {left -40 right -40 top -40 bottom -40}
    foreach {pin side dir} $pins {
        set at $next($side)
        incr next($side) 40
        switch $side {
            left   { set x -100; set y $at; set x0 -80; set y0 $at; set tx -75; set ty [expr {$at - 8}] }
            right  { set x 100; set y $at; set x0 80; set y0 $at; set tx 40; set ty [expr {$at - 8}] }
            top    { set x $at; set y -100; set x0 $at; set y0 -80; set tx [expr {$at + 3}]; set ty -75 }
            bottom { set x $at; set y 100; set x0 $at; set y0 80; set tx [expr {$at + 3}]; set ty 60 }
        }
        append out "L 4 $x $y $x0 $y0 {}\n"
        append out "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$pin dir=$dir}\n"
        append out "T {$pin} $tx $ty 0 0 0.15 0.15 {}\n"
    }
    append out "T {@name} -75 -105 0 0 0.2 0.2 {}\nT {$cell} -75 85 0 0 0.2 0.2 {}\n"
    return $out
}
