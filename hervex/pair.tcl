namespace eval hx::pair {}

# hx::nmos_pair: a symmetric sg13_hv_nmos differential pair in one row.
# Each side has nf fingers (nf a multiple of 4) in units of eight,
#   S D1 S D2 S D2 S D1 S   (fingers A A B B B B A A),
# so both sides share one centroid, every drain diffusion is shared by two
# fingers of its own side, and the row ends in source diffusions. ndummy
# dummy fingers at each end keep the outer active fingers' poly and
# diffusion surroundings like the inner ones'; they are shorted (both
# diffusions on S, gate on VSUB). Buses: S, D1, D2 below; G1, G2 above.

# The smallest w and tap_w, 0.32 um, is TGO.f - 2 TGO.a: Magic grows the
# thick-oxide marker by TGO.a around hv diffusion, and a narrower strip gives
# a marker under TGO.f. (Cnt.a + 2 Cnt.c, 0.30 um, is the contact's own.)
hx::params::declare hx::nmos_pair {
    w      {um 0.32 50}
    l      {um 0.45 20}
    nf     {int 4 64 4}
    ndummy {int 1 4}
    tap_w  {um 0.32 5}
}

# Gate (side) of every active finger, left to right.
proc hx::pair::sides {nf} {
    set out {}
    for {set u 0} {$u < $nf / 4} {incr u} {
        lappend out A A B B B B A A
    }
    return $out
}

# Net of every diffusion column under the side pattern: a drain sits
# between two fingers of one side, a source between fingers of either side.
proc hx::pair::columns {sides} {
    set cols [list S]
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
    set sides [hx::pair::sides $nf]
    set dummies [lrepeat $ndummy VSUB]
    set gates [concat $dummies [string map {A G1 B G2} $sides] $dummies]
    set cols [concat [lrepeat $ndummy S] [hx::pair::columns $sides] [lrepeat $ndummy S]]
    set n [llength $gates]
    set rowg [hx::mos::row nhv $w $l $n 0 0]
    set rt [hx::mos::route $rowg $cols $gates \
                {{S 1.25} {D1 0.5} {D2 0.5}} {{G1 0.3} {G2 0.3}}]
    set ring [hx::build::ring_around sub VSUB [dict get $rt bbox] $tap_w]
    hx::build::tie_up [dict get $rt free] [dict get $rt padtop] $ring
    foreach net {D1 D2 G1 G2 S} {
        hx::build::bus_port $net [dict get $rt buses $net]
    }
    hx::ring::pin $ring
    set wt [expr {$w * $nf}]
    set devs [list \
        [hx::build::dev XMA sg13_hv_nmos D1 G1 S VSUB $wt $l $nf] \
        [hx::build::dev XMB sg13_hv_nmos D2 G2 S VSUB $wt $l $nf] \
        [hx::build::dev XMD sg13_hv_nmos S VSUB S VSUB \
             [expr {$w * 2 * $ndummy}] $l [expr {2 * $ndummy}]] ]
    return [hx::build::finish $name {D1 D2 G1 G2 S VSUB} $devs [list $ring]]
}
