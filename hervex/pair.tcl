# ============================================================================
# pair.tcl
# Symmetric hv NMOS differential pair in one row
# ============================================================================

namespace eval hx::pair {}

# hx::nmos_pair parameters
hx::params::declare hx::nmos_pair {
    w      {um 0.32 50}
    l      {um 0.45 20}
    nf     {int 2 64 2}
    ndummy {int 1 4}
    tap_w  {um 0.32 5}
}

# Side of each active finger
proc hx::pair::sides {nf} {
    set out {}
    for {set u 0} {$u < $nf / 2} {incr u} {
        lappend out A B B A
    }
    return $out
}

# Net of each diffusion column, from D1
proc hx::pair::columns {sides} {
    set cols [list D1]
    foreach s $sides {
        if {[lindex $cols end] eq "S"} {
            lappend cols [expr {$s eq "A" ? "D1" : "D2"}]
        } else {
            lappend cols S
        }
    }
    return $cols
}

proc hx::nmos_pair {name params} {
    hx::params::check hx::nmos_pair $params
    dict with params {}
    hx::build::fresh $name

    # Gate and column nets, dummies on VSUB
    set sides [hx::pair::sides $nf]
    set dummies [lrepeat $ndummy VSUB]
    set gates [concat $dummies [string map {A G1 B G2} $sides] $dummies]
    set cols [concat [lrepeat $ndummy VSUB] [hx::pair::columns $sides] [lrepeat $ndummy VSUB]]

    # Row, buses and ring
    set n [llength $gates]
    set rowg [hx::mos::row nhv $w $l $n 0 0]
    set rt [hx::mos::route $rowg $cols $gates \
                {{S 1.25} {D1 0.5} {D2 0.5}} {{G1 0.3} {G2 0.3}}]
    set ring [hx::build::ring_around sub VSUB [dict get $rt bbox] $tap_w]
    hx::build::reach hx::nmos_pair sub [dict get $rowg diff] [dict get $ring inner]
    hx::build::tie_up [dict get $rt free] [dict get $rt padtop] $ring
    hx::build::tie_down [dict get $rt freecols] [dict get $rt cutbottom] $ring

    # Ports and devices
    foreach net {D1 D2 G1 G2 S} {
        hx::build::bus_port $net [dict get $rt buses $net]
    }
    hx::ring::pin $ring
    set wt [expr {$w * $nf}]
    set devs [list \
        [hx::build::dev XMA sg13_hv_nmos D1 G1 S VSUB $wt $l $nf] \
        [hx::build::dev XMB sg13_hv_nmos D2 G2 S VSUB $wt $l $nf] \
        [hx::build::dev XMD sg13_hv_nmos D1 VSUB VSUB VSUB \
             [expr {$w * 2}] $l 2] ]
    return [hx::build::finish $name {D1 D2 G1 G2 S VSUB} $devs [list $ring]]
}
