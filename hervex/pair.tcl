namespace eval hx::pair {}

# hx::nmos_pair: a symmetric sg13_hv_nmos differential pair in one row.
# Each side has nf fingers (nf even) in units of four, A B B A, with
#   D1 S D2 S D1   (fingers A B B A)
# so both sides share one centroid and every source column is shared by one
# finger of each side: the tail current divides equally over the source
# straps, and their IR drop is common mode. (Source-ended units, S D1 S D2 S
# D2 S D1 S, leave the end source columns carrying one finger where the
# inner ones carry two; on the extracted pair_s that alone gave -9 uV.)
# The row ends in D1 columns, whose strap resistance acts only through the
# drain conductance. ndummy dummy fingers at each end keep the outer active
# fingers' poly and diffusion surroundings like the inner ones'; gate and
# outer diffusion on VSUB. Buses: S, D1, D2 below; G1, G2 above.

hx::params::declare hx::nmos_pair {
    w      {um 0.32 50}
    l      {um 0.45 20}
    nf     {int 2 64 2}
    ndummy {int 1 4}
    tap_w  {um 0.32 5}
}

# Gate (side) of every active finger, left to right.
proc hx::pair::sides {nf} {
    set out {}
    for {set u 0} {$u < $nf / 2} {incr u} {
        lappend out A B B A
    }
    return $out
}

# Net of every diffusion column under the side pattern: the row starts on
# D1, and a drain and a source column alternate.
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
    set sides [hx::pair::sides $nf]
    set dummies [lrepeat $ndummy VSUB]
    set gates [concat $dummies [string map {A G1 B G2} $sides] $dummies]
    set cols [concat [lrepeat $ndummy VSUB] [hx::pair::columns $sides] [lrepeat $ndummy VSUB]]
    set n [llength $gates]
    set rowg [hx::mos::row nhv $w $l $n 0 0]
    set rt [hx::mos::route $rowg $cols $gates \
                {{S 1.25} {D1 0.5} {D2 0.5}} {{G1 0.3} {G2 0.3}}]
    set ring [hx::build::ring_around sub VSUB [dict get $rt bbox] $tap_w]
    hx::build::tie_up [dict get $rt free] [dict get $rt padtop] $ring
    hx::build::tie_down [dict get $rt freecols] [dict get $rt cutbottom] $ring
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
