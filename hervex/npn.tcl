# ============================================================================
# npn.tcl
# npn13G2 1:8 common-centroid array with a dummy ring
# ============================================================================

namespace eval hx::npn {
    # Metal tracks and trunks in um. The emitter path is wide and takes
    # four vias at every step, because one via is 9 ohm and the emitter's
    # drop adds to dVBE. Base and collector carry little or no drop into
    # VBE, as the bench and the core tie them at the ports.
    variable track_w     0.3
    variable track_pitch 0.6
    variable stub_w      0.3
    variable emit_w      0.9
    variable emit_pitch  1.2
    variable trunk_w     0.9
    variable trunk_pitch 1.2
    variable trunk_gap   0.4
    variable cut_pitch   0.41

    # Signal trunks from the array outwards, on both sides
    variable trunks {C1 B1 E1 C8 B8 E8}

    # PCell cells read into this Magic: cell -> {path mtime}
    variable read [dict create]
}

# hx::npn_cc parameters. Nx is the PCell's emitter count, 1 to 10.
hx::params::declare hx::npn_cc {
    nx    {int 1 10}
    tap_w {um 0.32 5}
}

# ---- The kit's PCell -------------------------------------------------------

# Folder of the PCell GDS and geometry files that klayout/npn13g2.py writes
proc hx::npn::pcell_dir {} {
    if {[info exists ::env(HX_NPN)]} { return $::env(HX_NPN) }
    return [file join [file dirname $::hx::dir] build npn]
}

# A geometry file's text to a dict: cell, nx, the boxes bbox, activ, C, B, E
# (x0 y0 x1 y1 in um) and emitters (a list of boxes). Every fault names the
# file and line.
proc hx::npn::geometry {path text} {
    set boxes {bbox activ C B E}
    set g [dict create emitters {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line}]} { error "$path line $n: '$line' does not parse" }
        set key [lindex $line 0]
        set vals [lrange $line 1 end]
        if {$key eq "cell"} {
            if {[llength $vals] != 1} { error "$path line $n: 'cell NAME' wanted, got '$line'" }
            dict set g cell [lindex $vals 0]
            continue
        }
        if {$key eq "nx"} {
            if {[llength $vals] != 1 || ![regexp {^[1-9][0-9]*$} [lindex $vals 0]]} {
                error "$path line $n: 'nx N' wanted, got '$line'"
            }
            dict set g nx [lindex $vals 0]
            continue
        }
        if {$key ni [concat $boxes emitter]} { error "$path line $n: unknown key '$key'" }
        if {[llength $vals] != 4} { error "$path line $n: $key wants four numbers x0 y0 x1 y1, got '$line'" }
        foreach v $vals {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $v]} { error "$path line $n: '$v' is not a number in um" }
        }
        lassign $vals x0 y0 x1 y1
        if {!($x0 < $x1 && $y0 < $y1)} { error "$path line $n: $key box '$vals' is empty" }
        if {$key eq "emitter"} {
            dict lappend g emitters $vals
        } elseif {[dict exists $g $key]} {
            error "$path line $n: $key given twice"
        } else {
            dict set g $key $vals
        }
    }
    foreach key [concat cell nx $boxes] {
        if {![dict exists $g $key]} { error "$path: no $key line" }
    }
    if {[llength [dict get $g emitters]] != [dict get $g nx]} {
        error "$path: [llength [dict get $g emitters]] emitter boxes for nx [dict get $g nx]"
    }

    # Every box within the cell's
    lassign [dict get $g bbox] bx0 by0 bx1 by1
    foreach {key bx} [concat [list activ [dict get $g activ] C [dict get $g C] B [dict get $g B] E [dict get $g E]] \
                          {*}[lmap e [dict get $g emitters] { list emitter $e }]] {
        lassign $bx x0 y0 x1 y1
        if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1} {
            error "$path: $key box '$bx' lies outside the cell's bbox"
        }
    }
    return $g
}

# The PCell of Nx emitters read into Magic after `gds readonly true`, so its
# layers are written out as the kit drew them. Returns its geometry. A
# missing or unreadable file is an error that names it and the make target
# that writes it.
proc hx::npn::load {nx} {
    variable read
    set cell npn13G2_Nx$nx
    set dir [pcell_dir]
    set gds [file join $dir $cell.gds]
    set geo [file join $dir $cell.geom]
    set how "(written by klayout/npn13g2.py; run `make npn`)"
    foreach p [list $gds $geo] {
        if {![file isfile $p] || ![file readable $p]} {
            error "hx::npn_cc: no readable PCell file $p $how"
        }
    }
    if {[catch {hx::build::gds_structures $gds} names]} {
        error "hx::npn_cc: PCell GDS unreadable: $names $how"
    }
    if {$cell ni $names} {
        error "hx::npn_cc: PCell GDS $gds has no cell $cell (it has: [join $names {, }]) $how"
    }
    set f [open $geo]
    set text [read $f]
    close $f
    if {[catch {geometry $geo $text} g]} { error "hx::npn_cc: PCell geometry unreadable: $g $how" }
    if {[dict get $g cell] ne $cell || [dict get $g nx] != $nx} {
        error "hx::npn_cc: $geo describes [dict get $g cell] (nx [dict get $g nx]), not $cell"
    }

    # Read the file once a Magic session, again when it changed
    set stamp [list [file normalize $gds] [file mtime $gds]]
    set have [expr {$cell in [cellname list allcells]}]
    if {!$have || ![dict exists $read $cell] || [dict get $read $cell] ne $stamp} {
        if {$have} {
            set users [cellname list parents $cell]
            if {[llength $users]} {
                error "hx::npn_cc: Magic holds another $cell, placed in [join $users {, }]; start a new Magic to read $gds"
            }
            cellname delete $cell -noprompt
        }
        set was [gds readonly]
        gds readonly true
        set bad [catch {gds read $gds} msg]
        gds readonly $was
        if {$bad || $cell ni [cellname list allcells]} {
            error "hx::npn_cc: Magic did not read $cell from $gds $how"
        }
        dict set read $cell $stamp
    }
    return $g
}

# ---- Placement -------------------------------------------------------------

# Role of the unit in column i, row j of the 5 x 5: Q1 at the centre, the
# eight units of Q8 around it, dummies in the outer ring
proc hx::npn::role {i j} {
    if {$i == 2 && $j == 2} { return Q1 }
    if {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3} { return Q8 }
    return D
}

# Net of a terminal (C, B or E) of a role
proc hx::npn::net {role term} {
    switch -- $role {
        Q1 { return ${term}1 }
        Q8 { return ${term}8 }
        D  { return VSUB }
    }
    error "hx::npn::net: no role '$role'"
}

# Nets of one terminal along row j, in track order: Q1's, Q8's, VSUB
proc hx::npn::row_nets {j term} {
    if {$j < 0 || $j > 4} { return {} }
    set have {}
    for {set i 0} {$i < 5} {incr i} { lappend have [net [role $i $j] $term] }
    set out {}
    foreach n [list ${term}1 ${term}8 VSUB] {
        if {$n in $have} { lappend out $n }
    }
    return $out
}

# Centre of a box, x or y, on the grid
proc hx::npn::mid {bx axis} {
    lassign $bx x0 y0 x1 y1
    if {$axis eq "x"} { return [hx::draw::snap [expr {($x0 + $x1) / 2.0}]] }
    return [hx::draw::snap [expr {($y0 + $y1) / 2.0}]]
}

# ---- Wiring ----------------------------------------------------------------

# Cuts of one type in a grid of nx by ny centred at (cx, cy)
proc hx::npn::cuts {type cx cy nx ny} {
    variable cut_pitch
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            hx::draw::cut $type [hx::draw::snap [expr {$cx + ($i - ($nx - 1) / 2.0) * $cut_pitch}]] \
                [hx::draw::snap [expr {$cy + ($j - ($ny - 1) / 2.0) * $cut_pitch}]]
        }
    }
}

# Tracks of every channel, as {group layer net y width}, the group being
# the terminal (C, B or E) whose stubs land on it. The channel above row j
# holds, bottom up, the Metal2 collector tracks of row j, then the Metal2
# base tracks of row j + 1 counted down from the top, and across both the
# wide Metal4 emitter tracks of row j. c0 and b0 are the first collector and
# base track heights over a unit's origin (b0 in the row above).
proc hx::npn::tracks {py c0 b0} {
    variable track_w
    variable track_pitch
    variable emit_w
    variable emit_pitch
    set e0 [expr {$c0 + ($emit_w - $track_w) / 2.0}]
    set out {}
    for {set j -1} {$j <= 4} {incr j} {
        set cn [row_nets $j C]
        set bn [row_nets [expr {$j + 1}] B]
        set top [expr {$py + $b0 - ([llength $bn] - 1) * $track_pitch}]
        set bottom [expr {$c0 + ([llength $cn] - 1) * $track_pitch}]
        if {[llength $cn] && [llength $bn] && $top - $bottom < $track_pitch - 1e-9} {
            error "hx::npn_cc: [llength $cn] collector and [llength $bn] base tracks do not fit between rows $j and [expr {$j + 1}]"
        }
        set k 0
        foreach n $cn {
            lappend out [list C metal2 $n [hx::draw::snap [expr {$j * $py + $c0 + $k * $track_pitch}]] $track_w]
            incr k
        }
        set k 0
        foreach n [row_nets $j E] {
            lappend out [list E metal4 $n [hx::draw::snap [expr {$j * $py + $e0 + $k * $emit_pitch}]] $emit_w]
            incr k
        }
        set k 0
        foreach n $bn {
            lappend out [list B metal2 $n [hx::draw::snap [expr {($j + 1) * $py + $b0 - $k * $track_pitch}]] $track_w]
            incr k
        }
    }
    return $out
}

# y of the track of a terminal's net between lo and hi
proc hx::npn::track_y {tracks term net lo hi} {
    foreach t $tracks {
        lassign $t gr l n y
        if {$gr eq $term && $n eq $net && $y > $lo && $y < $hi} { return $y }
    }
    error "hx::npn: no $term track of $net between $lo and $hi"
}

# Vertical stub of a width on a layer from y0 to y1 at x
proc hx::npn::stub {layer x y0 y1 w} {
    set h [expr {$w / 2.0}]
    hx::draw::rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# A unit's three stubs: the collector up and the base down on Metal1 to
# their Metal2 tracks, and the emitter from four Via2 on the PCell's Metal2
# plate up on wide Metal3 to four Via3 on its Metal4 track
proc hx::npn::unit_stubs {g tracks role ox oy py} {
    variable track_w
    variable stub_w
    variable emit_w
    set h [expr {$track_w / 2.0}]
    set eh [expr {$emit_w / 2.0}]
    set xc [expr {$ox + [mid [dict get $g C] x]}]
    set xb [expr {$ox + [mid [dict get $g B] x]}]
    set xe [expr {$ox + [mid [dict get $g E] x]}]
    set ye [expr {$oy + [mid [dict get $g E] y]}]
    set cy0 [expr {$oy + [lindex [dict get $g C] 1]}]
    set by1 [expr {$oy + [lindex [dict get $g B] 3]}]

    set y [track_y $tracks C [net $role C] $oy [expr {$oy + $py}]]
    stub metal1 $xc $cy0 [expr {$y + $h}] $stub_w
    hx::draw::cut via1 $xc $y

    set y [track_y $tracks B [net $role B] [expr {$oy - $py}] $oy]
    stub metal1 $xb [expr {$y - $h}] $by1 $stub_w
    hx::draw::cut via1 $xb $y

    set y [track_y $tracks E [net $role E] $oy [expr {$oy + $py}]]
    cuts via2 $xe $ye 2 2
    stub metal3 $xe [expr {$ye - $eh}] [expr {$y + $eh}] $emit_w
    cuts via3 $xe $y 2 2
}

# Via stack from a track's layer down to the ring's Metal1 at (x, y), with
# pads 0.5 um long and as wide as the track on the layers between. Where a
# Via1 of another VSUB track lies within one cut pitch, the Metal2 pad
# overlaps that track and its Via1 is left out (V1.b). done holds the Via1
# already placed, as {x y}.
proc hx::npn::down_to_ring {layer x y w done} {
    variable cut_pitch
    set h [expr {$w / 2.0}]
    if {$layer eq "metal4"} {
        hx::draw::cut via3 $x $y
        hx::draw::rect metal3 [expr {$x - 0.25}] [expr {$y - $h}] [expr {$x + 0.25}] [expr {$y + $h}]
        hx::draw::cut via2 $x $y
        hx::draw::rect metal2 [expr {$x - 0.25}] [expr {$y - $h}] [expr {$x + 0.25}] [expr {$y + $h}]
    }
    foreach p $done {
        lassign $p px py
        if {abs($px - $x) < 1e-6 && abs($py - $y) < $cut_pitch - 1e-6} { return $done }
    }
    hx::draw::cut via1 $x $y
    lappend done [list $x $y]
    return $done
}

# Height of a trunk's label: the middle of the stretch, at least 0.3 um
# long, that no track crosses (0.1 um clear of each) and that lies nearest
# the trunk's span lo to hi, searched from bottom to top of the array. A
# point on a via would take the label to the metal above, and one under a
# crossing track would name both metals. The tracks that cross trunk n are
# VSUB's and those whose trunk lies further out.
proc hx::npn::label_y {tracks trunks n lo hi bottom top} {
    set t [lsearch -exact $trunks $n]
    set free [list [list $bottom $top]]
    foreach tr $tracks {
        lassign $tr gr layer m y w
        if {$m ne "VSUB" && [lsearch -exact $trunks $m] < $t} { continue }
        set a [expr {$y - $w / 2.0 - 0.1}]
        set b [expr {$y + $w / 2.0 + 0.1}]
        set next {}
        foreach f $free {
            lassign $f f0 f1
            if {$b <= $f0 || $a >= $f1} { lappend next $f; continue }
            if {$a > $f0} { lappend next [list $f0 $a] }
            if {$b < $f1} { lappend next [list $b $f1] }
        }
        set free $next
    }
    set best {}
    foreach f $free {
        lassign $f f0 f1
        if {$f1 - $f0 < 0.3} { continue }
        set d [expr {$f1 < $lo ? $lo - $f1 : ($f0 > $hi ? $f0 - $hi : 0.0)}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $f0 $f1] }
    }
    if {$best eq ""} {
        error "hx::npn_cc: no place on trunk $n that no track crosses, for its label"
    }
    lassign $best d f0 f1
    return [hx::draw::snap [expr {($f0 + $f1) / 2.0}]]
}

# ---- Generator -------------------------------------------------------------

proc hx::npn_cc {name params} {
    hx::params::check hx::npn_cc $params
    dict with params {}
    foreach v {trunk_w trunk_pitch trunk_gap trunks} { upvar #0 ::hx::npn::$v $v }

    # The PCell is read before the cell is opened, because gds read loads it
    set g [hx::npn::load $nx]
    set cell npn13G2_Nx$nx
    hx::build::fresh $name

    # Units abut on their Activ rings
    lassign [dict get $g activ] ax0 ay0 ax1 ay1
    set px [hx::draw::snap [expr {$ax1 - $ax0}]]
    set py [hx::draw::snap [expr {$ay1 - $ay0}]]
    lassign [dict get $g E] ex0 ey0 ex1 ey1
    set c0 [hx::draw::snap [expr {$ey1 + 0.5}]]
    set b0 [hx::draw::snap [expr {$ey0 - 0.5}]]
    set tracks [hx::npn::tracks $py $c0 $b0]

    # One emitter window's width and length (we le), for the kit's LVS form
    lassign [lindex [dict get $g emitters] 0] wx0 wy0 wx1 wy1
    set sides [lsort -real [list [expr {$wx1 - $wx0}] [expr {$wy1 - $wy0}]]]
    set window [lmap v $sides { hx::draw::snap $v }]

    # 5 x 5 units, each wired the same way, and the devices in row order
    set devs {}
    set count [dict create Q8 0 D 0]
    for {set j 0} {$j < 5} {incr j} {
        for {set i 0} {$i < 5} {incr i} {
            set ox [hx::draw::snap [expr {$i * $px}]]
            set oy [hx::draw::snap [expr {$j * $py}]]
            box values 0i 0i 0i 0i
            getcell $cell child 0 0 parent [hx::draw::iu $ox]i [hx::draw::iu $oy]i
            set role [hx::npn::role $i $j]
            hx::npn::unit_stubs $g $tracks $role $ox $oy $py
            set pins [lmap t {C B E} { hx::npn::net $role $t }]
            lappend pins VSUB
            if {$role eq "Q1"} {
                set dn XQ1
            } else {
                dict incr count $role
                set dn [expr {$role eq "Q8" ? "XQ8_" : "XD"}][dict get $count $role]
            }
            lappend devs [hx::build::npn $dn $pins $nx $window]
        }
    }

    # Array extent, then the trunk columns on both sides
    lassign [dict get $g bbox] bx0 by0 bx1 by1
    set xl [expr {$bx0}]
    set xr [expr {4 * $px + $bx1}]
    set trunk_x [dict create]
    set t 0
    foreach n $trunks {
        set off [expr {$trunk_gap + $trunk_w / 2.0 + $t * $trunk_pitch}]
        dict set trunk_x $n [list [hx::draw::snap [expr {$xl - $off}]] [hx::draw::snap [expr {$xr + $off}]]]
        incr t
    }
    set ylo [expr {$by0}]
    set yhi [expr {4 * $py + $by1}]
    foreach tr $tracks {
        lassign $tr gr layer n y w
        set ylo [expr {min($ylo, $y - $w / 2.0)}]
        set yhi [expr {max($yhi, $y + $w / 2.0)}]
    }

    # Ring around the trunks and the array. The PCells' own substrate ties
    # lie inside its inner box (DR3).
    set gap [hx::build::gap]
    set outer_t [expr {$trunk_gap + $trunk_w + ([llength $trunks] - 1) * $trunk_pitch}]
    set inner [list [hx::draw::snap [expr {$xl - $outer_t - $gap}]] [hx::draw::snap [expr {$ylo - $gap}]] \
                    [hx::draw::snap [expr {$xr + $outer_t + $gap}]] [hx::draw::snap [expr {$yhi + $gap}]]]
    set ring [hx::ring::band sub VSUB $inner $tap_w 0]
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    set rl [hx::draw::snap [expr {$ox0 + $tap_w / 2.0}]]
    set rr [hx::draw::snap [expr {$ox1 - $tap_w / 2.0}]]

    # Tracks: a signal track from its left trunk to its right trunk, a VSUB
    # track onto the ring's two sides. A collector or base track lands on
    # its trunk through two Via2, an emitter track through four Via3.
    set th [expr {$trunk_w / 2.0}]
    set span [dict create]
    set done {}
    foreach tr [lsort -index 1 $tracks] {
        lassign $tr gr layer n y w
        set h [expr {$w / 2.0}]
        if {$n eq "VSUB"} {
            hx::draw::rect $layer [expr {$rl - 0.25}] [expr {$y - $h}] [expr {$rr + 0.25}] [expr {$y + $h}]
            foreach x [list $rl $rr] { set done [hx::npn::down_to_ring $layer $x $y $w $done] }
            continue
        }
        lassign [dict get $trunk_x $n] tl trr
        hx::draw::rect $layer [expr {$tl - $th}] [expr {$y - $h}] [expr {$trr + $th}] [expr {$y + $h}]
        foreach x [list $tl $trr] {
            if {$layer eq "metal2"} {
                hx::npn::cuts via2 $x $y 2 1
            } else {
                hx::npn::cuts via3 $x $y 2 2
            }
        }
        set lo [expr {$y - $h}]
        set hi [expr {$y + $h}]
        if {[dict exists $span $n]} {
            lassign [dict get $span $n] l0 h0
            set lo [expr {min($lo, $l0)}]
            set hi [expr {max($hi, $h0)}]
        }
        dict set span $n [list $lo $hi]
    }

    # Metal3 trunks, each labelled on its left column where no track
    # crosses, and drawn on to that point
    foreach n $trunks {
        lassign [dict get $span $n] lo hi
        set y [hx::npn::label_y $tracks $trunks $n $lo $hi $ylo $yhi]
        set lo [expr {min($lo, $y - 0.3)}]
        set hi [expr {max($hi, $y + 0.3)}]
        foreach x [dict get $trunk_x $n] {
            hx::draw::rect metal3 [expr {$x - $th}] $lo [expr {$x + $th}] $hi
        }
        hx::draw::pin $n metal3 [lindex [dict get $trunk_x $n] 0] $y
    }
    hx::ring::pin $ring

    set ports {C1 B1 E1 C8 B8 E8 VSUB}
    return [hx::build::finish $name $ports $devs [list $ring]]
}
