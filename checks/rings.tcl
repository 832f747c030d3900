# ============================================================================
# rings.tcl
# Guard-ring check: input files, layout reading and geometry
# ============================================================================
# Rectangles are {x0 y0 x1 y1} in Magic internal units (integers). Only the
# procs under Layout need a running Magic.

namespace eval ringcheck {
    # Tap diffusion of each ring kind, as Magic layer masks. A contact of the
    # kind is a type of its mask that also carries Metal1.
    variable masks [dict create \
        sub   {*psd,*hvpsd,*ptap,*hvptap} \
        nwell {*nsd,*hvnsd,*ntap,*hvntap} ]
    variable fields {kind net outer_x0 outer_y0 outer_x1 outer_y1 inner_x0 inner_y0 inner_x1 inner_y1 contact_pitch}

    # Metal levels, Metal1 to TopMetal2 (metal7 in Magic)
    variable levels 7
}

# ---- Input files -----------------------------------------------------------

# Rings file to a list of dicts {kind net outer inner pitch}, lengths in
# internal units (upm a um). Every fault is an error naming the file and line.
proc ringcheck::read_rings {path upm} {
    variable fields
    if {![file isfile $path]} { error "no rings file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set rings {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line} len] || $len != [llength $fields]} {
            error "$path line $n: [llength $fields] fields wanted ([join $fields { }]), got '$line'"
        }
        lassign $line kind net
        if {$kind ni {sub nwell}} {
            error "$path line $n: ring kind '$kind' is neither sub nor nwell"
        }
        set v {}
        foreach name [lrange $fields 2 end] word [lrange $line 2 end] {
            if {![string is double -strict $word]} {
                error "$path line $n: '$word' where $name (a number in um) goes"
            }
            set u [expr {$word * $upm}]
            if {abs($u - round($u)) > 1e-6} {
                error "$path line $n: $name = $word um is off the layout grid"
            }
            lappend v [expr {int(round($u))}]
        }
        lassign $v ox0 oy0 ox1 oy1 ix0 iy0 ix1 iy1 pitch
        if {!($ox0 < $ix0 && $oy0 < $iy0 && $ix1 < $ox1 && $iy1 < $oy1 && $ix0 < $ix1 && $iy0 < $iy1)} {
            error "$path line $n: the outer box does not strictly contain the inner box"
        }
        if {$pitch <= 0} {
            error "$path line $n: contact_pitch = [lindex $line end] um is not positive"
        }
        lappend rings [dict create kind $kind net $net line $n pitch $pitch \
                           outer [list $ox0 $oy0 $ox1 $oy1] inner [list $ix0 $iy0 $ix1 $iy1]]
    }
    if {![llength $rings]} { error "rings file $path declares no ring" }
    return $rings
}

# ---- Rectangles ------------------------------------------------------------

proc ringcheck::clip {r b} {
    lassign $r x0 y0 x1 y1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($x0, $bx0)}]; set y0 [expr {max($y0, $by0)}]
    set x1 [expr {min($x1, $bx1)}]; set y1 [expr {min($y1, $by1)}]
    if {$x0 >= $x1 || $y0 >= $y1} { return {} }
    return [list $x0 $y0 $x1 $y1]
}

# r less the box b, as up to four rectangles
proc ringcheck::minus {r b} {
    set c [clip $r $b]
    if {$c eq ""} { return [list $r] }
    lassign $r x0 y0 x1 y1
    lassign $c cx0 cy0 cx1 cy1
    set out {}
    if {$y0 < $cy0} { lappend out [list $x0 $y0 $x1 $cy0] }
    if {$cy1 < $y1} { lappend out [list $x0 $cy1 $x1 $y1] }
    if {$x0 < $cx0} { lappend out [list $x0 $cy0 $cx0 $cy1] }
    if {$cx1 < $x1} { lappend out [list $cx1 $cy0 $x1 $cy1] }
    return $out
}

# The parts of rects between the outer and the inner box
proc ringcheck::in_band {rects outer inner} {
    set out {}
    foreach r $rects {
        set c [clip $r $outer]
        if {$c ne ""} { lappend out {*}[minus $c $inner] }
    }
    return $out
}

proc ringcheck::centre {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Whether the box holds the point, edges included
proc ringcheck::holds {b p} {
    lassign $b x0 y0 x1 y1
    lassign $p x y
    return [expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}]
}

# The rects whose centres lie in the band, whole (a centre on the inner
# box's edge is in the band)
proc ringcheck::centred_in_band {rects outer inner} {
    lassign $inner ix0 iy0 ix1 iy1
    set out {}
    foreach r $rects {
        lassign [centre $r] cx cy
        if {![holds $outer [list $cx $cy]]} { continue }
        if {$cx > $ix0 && $cx < $ix1 && $cy > $iy0 && $cy < $iy1} { continue }
        lappend out $r
    }
    return $out
}

# Merged x intervals of {a b} pairs, as a flat sorted list a0 b0 a1 b1 ...
proc ringcheck::union1 {pairs} {
    set out {}
    foreach p [lsort -integer -index 0 $pairs] {
        lassign $p a b
        if {[llength $out] && $a <= [lindex $out end]} {
            if {$b > [lindex $out end]} { lset out end $b }
        } else {
            lappend out $a $b
        }
    }
    return $out
}

# a less b, both flat interval lists
proc ringcheck::diff1 {a b} {
    set out {}
    foreach {a0 a1} $a {
        set pos $a0
        foreach {b0 b1} $b {
            if {$b1 <= $pos || $b0 >= $a1} { continue }
            if {$b0 > $pos} { lappend out $pos $b0 }
            set pos [expr {max($pos, $b1)}]
            if {$pos >= $a1} { break }
        }
        if {$pos < $a1} { lappend out $pos $a1 }
    }
    return $out
}

# The union of rects as horizontal strips {y0 y1 intervals}, bottom up, each
# strip as tall as its intervals stay the same
proc ringcheck::strips {rects} {
    set ys {}
    foreach r $rects { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -integer -unique $ys]
    set rects [lsort -integer -index 1 $rects]
    set next 0
    set active {}
    set out {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]
        set yb [lindex $ys $k+1]
        while {$next < [llength $rects] && [lindex $rects $next 1] <= $ya} {
            lappend active [lindex $rects $next]
            incr next
        }
        set keep {}
        set pairs {}
        foreach r $active {
            if {[lindex $r 3] > $ya} {
                lappend keep $r
                lappend pairs [list [lindex $r 0] [lindex $r 2]]
            }
        }
        set active $keep
        set iv [union1 $pairs]
        if {![llength $iv]} { continue }
        lappend out [list $ya $yb $iv]
    }
    return [stack $out]
}

# Strips with equal intervals that touch become one
proc ringcheck::stack {strips} {
    set out {}
    foreach s $strips {
        lassign $s y0 y1 iv
        if {[llength $out]} {
            lassign [lindex $out end] p0 p1 piv
            if {$p1 == $y0 && $piv eq $iv} {
                lset out end [list $p0 $y1 $iv]
                continue
            }
        }
        lappend out $s
    }
    return $out
}

# The strips of a less those of b
proc ringcheck::andnot {a b} {
    set ys {}
    foreach s [concat $a $b] { lappend ys [lindex $s 0] [lindex $s 1] }
    set ys [lsort -integer -unique $ys]
    set out {}
    set ia 0
    set ib 0
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]
        while {$ia < [llength $a] && [lindex $a $ia 1] <= $ya} { incr ia }
        while {$ib < [llength $b] && [lindex $b $ib 1] <= $ya} { incr ib }
        set iva {}
        set ivb {}
        if {$ia < [llength $a] && [lindex $a $ia 0] <= $ya} { set iva [lindex $a $ia 2] }
        if {$ib < [llength $b] && [lindex $b $ib 0] <= $ya} { set ivb [lindex $b $ib 2] }
        set iv [diff1 $iva $ivb]
        if {[llength $iv]} { lappend out [list $ya [lindex $ys $k+1] $iv] }
    }
    return [stack $out]
}

# ---- Closed ----------------------------------------------------------------

# Whether the tap strips enclose the inner box. The free space between the
# strips is cut into one piece a strip and interval, and pieces of
# neighbouring strips join where their closed intervals meet, so the tap
# counts as 4-connected and the space around it as 8-connected: a gap down to
# one corner point leaks. The work grows with the number of intervals, about
# linearly with the ring's perimeter. Returns {} when closed, or the point
# {x y} of a gap: the middle of the band part of the middle band piece on a
# shortest chain of pieces from the inner box to outside the outer box.
proc ringcheck::gap {strips outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    set xl [expr {$ox0 - 1}]
    set xr [expr {$ox1 + 1}]
    set ys [list [expr {$oy0 - 1}] $oy0 $iy0 $iy1 $oy1 [expr {$oy1 + 1}]]
    foreach s $strips { lappend ys [lindex $s 0] [lindex $s 1] }
    set ys [lsort -integer -unique $ys]

    # Free pieces, row by row
    set n 0
    set rows {}
    set k 0
    set ns [llength $strips]
    for {set r 0} {$r < [llength $ys] - 1} {incr r} {
        set ya [lindex $ys $r]
        set yb [lindex $ys $r+1]
        while {$k < $ns && [lindex $strips $k 1] <= $ya} { incr k }
        set iv {}
        if {$k < $ns && [lindex $strips $k 0] <= $ya} { set iv [lindex $strips $k 2] }
        set ids {}
        foreach {a b} [diff1 [list $xl $xr] $iv] {
            set piece($n) [list $a $ya $b $yb]
            lappend ids $n
            incr n
        }
        lappend rows $ids
    }

    # Joins between neighbouring rows
    for {set r 0} {$r < [llength $rows] - 1} {incr r} {
        set lo [lindex $rows $r]
        set hi [lindex $rows $r+1]
        set i 0
        set j 0
        while {$i < [llength $lo] && $j < [llength $hi]} {
            set p [lindex $lo $i]
            set q [lindex $hi $j]
            lassign $piece($p) pa py pb
            lassign $piece($q) qa qy qb
            if {max($pa, $qa) <= min($pb, $qb)} {
                lappend next($p) $q
                lappend next($q) $p
            }
            if {$pb < $qb} {
                incr i
            } elseif {$qb < $pb} {
                incr j
            } else {
                incr i
                incr j
            }
        }
    }

    # Breadth-first from the pieces over the inner box
    set queue {}
    for {set p 0} {$p < $n} {incr p} {
        lassign $piece($p) a ya b yb
        if {$ya >= $iy0 && $yb <= $iy1 && $a < $ix1 && $b > $ix0} {
            set from($p) {}
            lappend queue $p
        }
    }
    set head 0
    set exit {}
    while {$head < [llength $queue]} {
        set p [lindex $queue $head]
        incr head
        lassign $piece($p) a ya b yb
        if {$a < $ox0 || $b > $ox1 || $ya < $oy0 || $yb > $oy1} {
            set exit $p
            break
        }
        if {![info exists next($p)]} { continue }
        foreach q $next($p) {
            if {[info exists from($q)]} { continue }
            set from($q) $p
            lappend queue $q
        }
    }
    if {$exit eq ""} { return {} }

    # Band parts of the chain
    set parts {}
    for {set p $exit} {$p ne ""} {set p $from($p)} {
        set band [in_band [list $piece($p)] $outer $inner]
        if {[llength $band]} { lappend parts [lindex $band 0] }
    }
    return [centre [lindex $parts [expr {[llength $parts] / 2}]]]
}

# ---- Contacted -------------------------------------------------------------

# Side strips of a ring: name, box, long axis (0 x, 1 y) and the span of the
# ring's centre line along it, corner to corner
proc ringcheck::sides {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    set sx [list [expr {($ox0 + $ix0) / 2.0}] [expr {($ix1 + $ox1) / 2.0}]]
    set sy [list [expr {($oy0 + $iy0) / 2.0}] [expr {($iy1 + $oy1) / 2.0}]]
    return [list \
        bottom [list $ox0 $oy0 $ox1 $iy0] 0 $sx [expr {($oy0 + $iy0) / 2.0}] \
        top    [list $ox0 $iy1 $ox1 $oy1] 0 $sx [expr {($iy1 + $oy1) / 2.0}] \
        left   [list $ox0 $oy0 $ix0 $oy1] 1 $sy [expr {($ox0 + $ix0) / 2.0}] \
        right  [list $ix1 $oy0 $ox1 $oy1] 1 $sy [expr {($ix1 + $ox1) / 2.0}] ]
}

# Sides whose contacts leave a stretch of the centre line uncovered, as
# {side x y} at the middle of the first such stretch. A cut belongs to each
# side strip that holds its centre within half a pitch of the side's centre
# line, so a corner cut counts for both of its sides and the next cut of a
# row does not. A cut of width w (its smaller size) covers its own length
# and (pitch - w) / 2 beyond each end, so square cuts at a centre spacing up
# to the pitch cover the whole span.
proc ringcheck::contact_gaps {cuts outer inner pitch} {
    set out {}
    foreach {side box axis span across} [sides $outer $inner] {
        set cover {}
        foreach r $cuts {
            lassign $r x0 y0 x1 y1
            lassign [centre $r] cx cy
            if {![holds $box [list $cx $cy]]} { continue }
            set off [expr {$axis == 0 ? $cy - $across : $cx - $across}]
            if {abs($off) > $pitch / 2.0} { continue }
            set w [expr {min($x1 - $x0, $y1 - $y0)}]
            if {$axis == 0} { set a $x0; set b $x1 } else { set a $y0; set b $y1 }
            set ext [expr {max(0.0, ($pitch - $w) / 2.0)}]
            lappend cover [list [expr {$a - $ext}] [expr {$b + $ext}]]
        }
        lassign $span s0 s1
        set pos $s0
        set hole {}
        foreach c [lsort -real -index 0 $cover] {
            lassign $c a b
            if {$a > $pos} { set hole [list $pos $a]; break }
            set pos [expr {max($pos, $b)}]
            if {$pos >= $s1} { break }
        }
        if {$hole eq "" && $pos < $s1} { set hole [list $pos $s1] }
        if {$hole ne ""} {
            set m [expr {([lindex $hole 0] + [lindex $hole 1]) / 2.0}]
            if {$axis == 0} { lappend out [list $side $m $across] } else { lappend out [list $side $across $m] }
        }
    }
    return $out
}

# Sides whose declared outer edge no tap reaches, as when the rings file
# does not describe the ring drawn
proc ringcheck::off_edges {strips outer} {
    lassign $outer ox0 oy0 ox1 oy1
    set met {}
    foreach s $strips {
        lassign $s y0 y1 iv
        if {$y0 == $oy0} { lappend met bottom }
        if {$y1 == $oy1} { lappend met top }
        if {[lindex $iv 0] == $ox0} { lappend met left }
        if {[lindex $iv end] == $ox1} { lappend met right }
    }
    set out {}
    foreach side {bottom top left right} {
        if {$side ni $met} { lappend out $side }
    }
    return $out
}

# The side of the band that holds the point x y
proc ringcheck::side_of {x y inner} {
    lassign $inner ix0 iy0 ix1 iy1
    if {$y <= $iy0} { return bottom }
    if {$y >= $iy1} { return top }
    if {$x <= $ix0} { return left }
    return right
}

# ---- Strapped -------------------------------------------------------------

# The metal shapes of a layout indexed for the strap trace. metal holds the
# rectangles of each level (1 Metal1 to 7 TopMetal2), a via in the lists of
# both its levels, and via those joining each level to the next. Returns a
# dict: size, metal, buckets ("level bx by" to shape numbers) and links
# ("level i" to the same via's {level j} on the other level).
proc ringcheck::metal_index {metal via size} {
    set buckets [dict create]
    set at [dict create]
    set viakeys [dict create]
    dict for {level rects} $via {
        foreach r $rects {
            dict set viakeys "$level $r" 1
            dict set viakeys "[expr {$level + 1}] $r" 1
        }
    }
    dict for {level rects} $metal {
        set i 0
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            for {set bx [expr {$x0 / $size}]} {$bx <= $x1 / $size} {incr bx} {
                for {set by [expr {$y0 / $size}]} {$by <= $y1 / $size} {incr by} {
                    dict lappend buckets "$level $bx $by" $i
                }
            }
            if {[dict exists $viakeys "$level $r"]} { dict set at "$level $r" $i }
            incr i
        }
    }
    set links [dict create]
    dict for {level rects} $via {
        set upper [expr {$level + 1}]
        foreach r $rects {
            foreach l [list $level $upper] {
                if {![dict exists $at "$l $r"]} { error "via \{$r\} is missing from the shapes of metal level $l" }
            }
            set a [dict get $at "$level $r"]
            set b [dict get $at "$upper $r"]
            dict lappend links "$level $a" [list $upper $b]
            dict lappend links "$upper $b" [list $level $a]
        }
    }
    return [dict create size $size metal $metal buckets $buckets links $links]
}

# Shapes of one level that meet the rectangle r: along an edge or over an
# area when edge is 1, at any point (a label's) when 0
proc ringcheck::touching {index level r edge} {
    set size [dict get $index size]
    set buckets [dict get $index buckets]
    if {![dict exists $index metal $level]} { return {} }
    set rects [dict get $index metal $level]
    lassign $r x0 y0 x1 y1
    set out {}
    for {set bx [expr {$x0 / $size}]} {$bx <= $x1 / $size} {incr bx} {
        for {set by [expr {$y0 / $size}]} {$by <= $y1 / $size} {incr by} {
            if {![dict exists $buckets "$level $bx $by"]} { continue }
            foreach i [dict get $buckets "$level $bx $by"] {
                if {[info exists seen($i)]} { continue }
                set seen($i) 1
                lassign [lindex $rects $i] a0 b0 a1 b1
                set w [expr {min($x1, $a1) - max($x0, $a0)}]
                set h [expr {min($y1, $b1) - max($y0, $b0)}]
                if {$w < 0 || $h < 0} { continue }
                if {$edge && $w == 0 && $h == 0} { continue }
                lappend out $i
            }
        }
    }
    return $out
}

# Whether metal and vias alone lead from the ring's cuts to a label of net.
# labels is a list of {text levels rect}. Diffusion, wells and the substrate
# are never followed, so only the cuts join the ring to its metal.
proc ringcheck::strapped {index cuts labels net} {
    set goal [dict create]
    foreach label $labels {
        lassign $label text levels r
        if {$text ne $net} { continue }
        foreach level $levels {
            foreach i [touching $index $level $r 0] { dict set goal "$level $i" 1 }
        }
    }
    if {![dict size $goal]} { return 0 }

    # Breadth-first from the Metal1 shapes on each cut not yet reached. A
    # strapped ring mostly stops within the first cut's search.
    set links [dict get $index links]
    foreach c $cuts {
        set queue {}
        foreach i [touching $index 1 $c 1] {
            if {[info exists seen(1,$i)]} { continue }
            set seen(1,$i) 1
            lappend queue [list 1 $i]
        }
        set head 0
        while {$head < [llength $queue]} {
            lassign [lindex $queue $head] level i
            incr head
            if {[dict exists $goal "$level $i"]} { return 1 }
            set next [lmap j [touching $index $level [lindex [dict get $index metal $level] $i] 1] {list $level $j}]
            if {[dict exists $links "$level $i"]} { lappend next {*}[dict get $links "$level $i"] }
            foreach shape $next {
                lassign $shape l j
                if {[info exists seen($l,$j)]} { continue }
                set seen($l,$j) 1
                lappend queue $shape
            }
        }
    }
    return 0
}

# ---- Verdict ---------------------------------------------------------------

# One ring against the layout of ringcheck::layout. Returns {ok line}.
proc ringcheck::judge {cell n ring layout upm} {
    dict with ring {}
    set tap [strips [in_band [dict get $layout tap_$kind] $outer $inner]]
    set metal [strips [in_band [dict get $layout metal1] $outer $inner]]
    set cuts [centred_in_band [dict get $layout cont_$kind] $outer $inner]
    set ok 1
    set g [gap $tap $outer $inner]
    if {$g eq ""} {
        set words closed
    } else {
        set ok 0
        set words "open near [point $g $upm]"
    }
    set bad {}
    foreach s [contact_gaps $cuts $outer $inner $pitch] {
        lassign $s side x y
        lappend bad "uncontacted on side $side (no contact within the pitch [format %.3f [expr {double($pitch) / $upm}]] um near [point [list $x $y] $upm])"
    }
    set named {}
    foreach s [andnot $tap $metal] {
        lassign $s y0 y1 iv
        foreach {a b} $iv {
            set x [expr {($a + $b) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            set side [side_of $x $y $inner]
            if {$side in $named} { continue }
            lappend named $side
            lappend bad "uncontacted on side $side (tap without Metal1 near [point [list $x $y] $upm])"
        }
    }
    foreach side [off_edges $tap $outer] {
        lappend bad "declared outer edge not met by the tap on side $side"
    }
    if {[llength $bad]} {
        set ok 0
        append words ", " [join $bad ", "]
    } else {
        append words ", contacted"
    }
    if {![dict exists $layout index]} { set layout [indexed $layout $upm] }
    if {[strapped [dict get $layout index] $cuts [dict get $layout labels] $net]} {
        append words ", strapped"
    } else {
        set ok 0
        append words ", unstrapped (no metal path to a $net label)"
    }
    return [list $ok "$cell ring $n $kind: $words"]
}

# The layout with its metal index, in buckets of 1 um
proc ringcheck::indexed {layout upm} {
    dict set layout index [metal_index [dict get $layout metal] [dict get $layout via] $upm]
    return $layout
}

proc ringcheck::point {p upm} {
    lassign $p x y
    return [format "(%.3f, %.3f)" [expr {$x / $upm}] [expr {$y / $upm}]]
}

# ---- Layout (Magic) --------------------------------------------------------

# Units of the given kind (internal or lambda) a um in the running Magic
proc ringcheck::upm {{kind internal}} {
    set was [units]
    units $kind
    box values 0um 0um 1um 1um
    set upm [lindex [box values] 2]
    units {*}$was
    return $upm
}

# Long names of a Magic layer mask
proc ringcheck::names {mask} {
    return [tech layers $mask]
}

# The cell of a GDS, read and flattened by Magic, as a dict: the rectangles
# of the classes tap_sub, tap_nwell, cont_sub, cont_nwell and metal1, metal
# (level to rectangles, 1 Metal1 to 7 TopMetal2, a via in both its levels),
# via (level to the vias up from it) and the top cell's labels as {text
# levels rect}, levels empty off metal. The flat copy is saved under workdir
# and parsed; any cell the GDS defines is deleted from memory first, so a
# cell drawn earlier in the same Magic cannot stand in for the file.
proc ringcheck::layout {cell gds workdir} {
    variable masks
    variable levels
    set names [hx::build::gds_structures $gds]
    if {$cell ni $names} {
        error "GDS $gds has no cell $cell (it has: [join $names {, }])"
    }
    set flat ringcheck_flat_$cell
    set mag [file join $workdir $flat.mag]
    forget [concat $flat [lreverse $names]]

    # The cells read are cleared again whatever happens. Only the top
    # cell's labels are kept, because a subcell's label is no port of it.
    set bad [catch {
        gds read $gds
        if {$cell ni [cellname list allcells]} { error "Magic did not read cell $cell from $gds" }
        load $cell
        flatten -dotoplabels $flat
        load $flat
        file mkdir $workdir
        file delete $mag
        # A path given to save would rename the cell; the cell's folder is set.
        cellname filepath $flat $workdir
        save
    } msg opts]
    forget [concat $flat [lreverse $names]]
    if {$bad} { return -options $opts $msg }
    if {![file isfile $mag]} { error "Magic wrote no flat copy $mag" }

    # Classes by long type name
    set metal [names *metal1]
    set cls {}
    foreach kind {sub nwell} {
        foreach t [names [dict get $masks $kind]] {
            dict lappend cls $t tap_$kind
            if {$t in $metal} { dict lappend cls $t cont_$kind }
        }
    }
    foreach t $metal { dict lappend cls $t metal1 }
    set on {}
    for {set k 1} {$k <= $levels} {incr k} {
        set types [names *metal$k]
        if {![catch {names rmetal$k} r]} { lappend types {*}$r }
        foreach t $types {
            dict lappend cls $t m$k
            dict lappend on $t $k
        }
        if {$k > 1} {
            foreach t $below {
                if {$t in $types} { dict lappend cls $t v[expr {$k - 1}] }
            }
        }
        set below $types
    }

    set out [dict create tap_sub {} tap_nwell {} cont_sub {} cont_nwell {} metal1 {}]
    set ipl [expr {[upm internal] / [upm lambda]}]
    dict for {type rects} [read_mag $mag $ipl] {
        if {[catch {names $type} long] || [llength $long] != 1} {
            error "$mag: layer '$type' is not a type of the technology"
        }
        if {![dict exists $cls $long]} { continue }
        foreach c [dict get $cls $long] { dict lappend out $c {*}$rects }
    }
    set metal {}
    set via {}
    for {set k 1} {$k <= $levels} {incr k} {
        dict set metal $k [expr {[dict exists $out m$k] ? [dict get $out m$k] : {}}]
        dict unset out m$k
        if {$k < $levels} {
            dict set via $k [expr {[dict exists $out v$k] ? [dict get $out v$k] : {}}]
            dict unset out v$k
        }
    }
    dict set out metal $metal
    dict set out via $via

    set labels {}
    foreach label [read_labels $mag $ipl] {
        lassign $label n type r text
        if {$type eq "space"} {
            set long space
        } elseif {[catch {names $type} long] || [llength $long] != 1} {
            error "$mag line $n: label layer '$type' is not a type of the technology"
        }
        set at [expr {[dict exists $on $long] ? [dict get $on $long] : {}}]
        lappend labels [list $text $at $r]
    }
    dict set out labels $labels
    return $out
}

# Cells deleted from memory, parents first (a GDS lists children first).
# A cell that stays would be used in place of the file's, so it is an error.
proc ringcheck::forget {cells} {
    load ringcheck_scratch -silent
    foreach c $cells {
        if {$c ni [cellname list allcells]} { continue }
        # A cell that others in memory use is deleted after them, such as
        # a kit PCell that a generator placed in this Magic before.
        forget [cellname list parents $c]
        cellname delete $c -noprompt
    }
    foreach c $cells {
        if {$c in [cellname list allcells]} { error "cell $c cannot be cleared from Magic's memory" }
    }
}

# The lines of a .mag file's text as {n section k line}: its line number,
# its section and the internal units (ipl a lambda) of one of the file's
# units, which are lambda times the ratio of its magscale line (1 1 without
# one). Blank lines, the magscale line and section headers are left out.
proc ringcheck::mag_lines {path text ipl} {
    set out {}
    set section ""
    set n 0
    set num 1
    set den 1
    set k $ipl
    foreach line [split $text \n] {
        incr n
        if {$section eq "" && [regexp {^magscale (\d+) (\d+)$} $line -> num den]} { continue }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {($ipl * $num) % $den} { error "$path: magscale $num $den is no whole number of internal units" }
            set k [expr {$ipl * $num / $den}]
            continue
        }
        if {[string trim $line] eq ""} { continue }
        lappend out [list $n $section $k $line]
    }
    return $out
}

# A .mag file's paint as a dict type -> rectangles in internal units (ipl a
# lambda). Label, property and checkpaint sections are passed over. A
# triangle (a non-Manhattan piece, as in the npn13G2 device) is dropped, so
# it can only make a ring fail. Any other line in a paint section that is
# not a rectangle is an error.
proc ringcheck::read_mag {path ipl} {
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach item [mag_lines $path $text $ipl] {
        lassign $item n section k line
        if {$section eq "" || $section in {labels properties checkpaint end}} { continue }
        if {[regexp {^tri -?\d+ -?\d+ -?\d+ -?\d+ [ns][ew]$} $line]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "$path line $n: '$line' in section $section is not a rectangle"
        }
        dict lappend out $section [list [expr {$x0 * $k}] [expr {$y0 * $k}] [expr {$x1 * $k}] [expr {$y1 * $k}]]
    }
    return $out
}

# A .mag file's labels as {n type rect text}: the line number, the layer,
# the label's rectangle in internal units and its text. Port lines are
# passed over; any other line in the labels section is an error. A file
# without a labels section has none.
proc ringcheck::read_labels {path ipl} {
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set sides {(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+}
    foreach item [mag_lines $path $text $ipl] {
        lassign $item n section k line
        if {$section ne "labels"} { continue }
        if {[regexp {^port \d+ } $line]} { continue }
        if {![regexp "^rlabel (\\S+) (?:s )?$sides (\\S.*)\$" $line -> type x0 y0 x1 y1 name]
            && ![regexp "^flabel (\\S+) (?:s )?$sides \\S+ \\d+ -?\\d+ -?\\d+ -?\\d+ (\\S.*)\$" $line -> type x0 y0 x1 y1 name]} {
            error "$path line $n: '$line' in section labels is not a label"
        }
        lappend out [list $n $type [list [expr {$x0 * $k}] [expr {$y0 * $k}] [expr {$x1 * $k}] [expr {$y1 * $k}]] $name]
    }
    return $out
}

# ---- One cell --------------------------------------------------------------

# Lines and verdict of one listed cell: {ok lines}
proc ringcheck::cell {cell builddir} {
    set gds [file join $builddir gds $cell.gds]
    set rf [file join $builddir rings $cell.rings]
    if {![file isfile $gds]} { return [list 0 [list "$cell: no GDS $gds (is the cell built?)"]] }
    # The scale is read after the GDS, which may change Magic's grid.
    if {[catch {
        set layout [layout $cell $gds [file join $builddir ringcheck]]
        set upm [upm]
        set rings [read_rings $rf $upm]
        if {![llength [dict get $layout labels]]} {
            error "GDS $gds has no text in cell $cell, so no ring can be traced to its net"
        }
        set layout [indexed $layout $upm]
    } msg]} {
        return [list 0 [list "$cell: $msg"]]
    }
    set ok 1
    set lines {}
    set n 0
    foreach r $rings {
        incr n
        lassign [judge $cell $n $r $layout $upm] good line
        if {!$good} { set ok 0 }
        lappend lines $line
    }
    return [list $ok $lines]
}

# ---- Entry -----------------------------------------------------------------

# The listed cells of one generator, each through cmd, which is called with
# the cell's name and params and returns {ok lines figures}; the lines go to
# log, then a summary that names the cells by noun. Only when every cell
# passed, text makes the report of the figures (by cell), written to
# BUILD/FOLDER/REPORT. Returns the exit status.
proc ringcheck::listed {folder noun generator report listpath builddir log cmd text} {
    set path [file join $builddir $folder $report]
    file delete $path
    if {[catch {
        package require hervex
        set cells [hx::build::cells_of $listpath $generator]
    } msg]} {
        hx::build::say $log "$folder: $msg"
        return 1
    }
    set bad 0
    set figures [dict create]
    dict for {cell params} $cells {
        lassign [{*}$cmd $cell $params] ok lines fig
        foreach line $lines { hx::build::say $log $line }
        if {$ok} { dict set figures $cell $fig } else { incr bad }
    }
    hx::build::say $log "$folder: [dict size $cells] $noun, $bad failed ($listpath)"
    if {$bad} { return 1 }
    hx::build::write_text $path [{*}$text $figures]
    return 0
}

# A check over the listed cells, run by proc run with the list, the build
# folder and a channel to BUILD/FOLDER/FILE, where its lines also go
proc ringcheck::main {folder file run} {
    package require hervex
    set listpath [hx::build::list_path]
    set builddir [hx::build::build_path]
    drc off
    file mkdir [file join $builddir $folder]
    set chan [open [file join $builddir $folder $file] w]
    set status [$run $listpath $builddir $chan]
    close $chan
    return $status
}

