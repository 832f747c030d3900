# ============================================================================
# emitters.tcl
# Q1 and Q8 emitter centroids of the npn arrays
# ============================================================================
# HX_LIST names the cell list (cells/primitives.tcl by default) and HX_BUILD
# the build folder (build). The check's lines also go to
# BUILD/emitters/check.txt, because Magic's own chatter shares stdout. The
# report is written only when every listed array was read.

namespace eval emitters {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator hx::npn_cc
    variable report    npn_cc_centroids.md

    # The PCell's emitter window (EmWind, GDS 33/0). The kit's cifinput
    # reads it as type gec where it lies on the Activ mask (1/20) of an npn.
    variable window_type gec
    variable window_um   {0.07 0.9}

    # Nets of the windows and the units of each, per nx
    variable roles {E1 {Q1 1} E8 {Q8 8} VSUB {dummies 16}}
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
}

# ---- Flat layout text ------------------------------------------------------

# The labels of a .mag file's text as {text type x0 y0 x1 y1}, coordinates
# in internal units (ipl a lambda) as in ringcheck::read_mag. Port lines
# are passed over. Any other line of the labels section is an error.
proc emitters::read_labels {path text ipl} {
    set out {}
    set box {(-?\d+) (-?\d+) (-?\d+) (-?\d+)}
    foreach item [ringcheck::mag_lines $path $text $ipl] {
        lassign $item n section k line
        if {$section ne "labels" || [regexp {^port } $line]} { continue }
        if {![regexp "^rlabel (\\S+) (?:s )?$box -?\\d+ (.+)\$" $line -> type x0 y0 x1 y1 name]
            && ![regexp "^flabel (\\S+) (?:s )?$box -?\\d+ \\S+ \\d+ -?\\d+ -?\\d+ -?\\d+ (.+)\$" $line -> type x0 y0 x1 y1 name]} {
            error "$path line $n: '$line' in section labels is not a label"
        }
        lappend out [list $name $type [expr {$x0 * $k}] [expr {$y0 * $k}] [expr {$x1 * $k}] [expr {$y1 * $k}]]
    }
    return $out
}

# ---- Geometry --------------------------------------------------------------

# Pairs {a b} of the rects (by index) that overlap or share an edge of
# some length. Rects meeting at a corner only are not connected.
proc emitters::touching {rects} {
    set order {}
    set k 0
    foreach r $rects { lappend order [list $k [lindex $r 0]]; incr k }
    set pairs {}
    set active {}
    foreach o [lsort -integer -index 1 $order] {
        set b [lindex $o 0]
        lassign [lindex $rects $b] bx0 by0 bx1 by1
        set keep {}
        foreach a $active {
            lassign [lindex $rects $a] ax0 ay0 ax1 ay1
            if {$ax1 < $bx0} { continue }
            lappend keep $a
            set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$ox >= 0 && $oy >= 0 && $ox + $oy > 0} { lappend pairs [list $a $b] }
        }
        set active [lappend keep $b]
    }
    return $pairs
}

# Root of node k in the union-find array parent
proc emitters::root {parentvar k} {
    upvar 1 $parentvar parent
    set r $k
    while {$parent($r) != $r} { set r $parent($r) }
    while {$parent($k) != $r} {
        set next $parent($k)
        set parent($k) $r
        set k $next
    }
    return $r
}

# The gec rects merged into windows, each the bounding box of rects that
# touch. A window that is no single rectangle is an error.
proc emitters::windows {rects upm} {
    set n [llength $rects]
    for {set k 0} {$k < $n} {incr k} { set parent($k) $k }
    foreach p [touching $rects] {
        lassign $p a b
        set parent([root parent $a]) [root parent $b]
    }
    set groups [dict create]
    for {set k 0} {$k < $n} {incr k} { dict lappend groups [root parent $k] [lindex $rects $k] }
    set out {}
    dict for {r members} $groups {
        lassign [lindex $members 0] x0 y0 x1 y1
        set area 0
        foreach m $members {
            lassign $m a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
            incr area [expr {($c - $a) * ($d - $b)}]
        }
        if {$area != ($x1 - $x0) * ($y1 - $y0)} {
            error "emitter window near [ringcheck::point [list $x0 $y0] $upm] um is no rectangle"
        }
        lappend out [list $x0 $y0 $x1 $y1]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $out]]
}

# The label names on the metal connected to each window, one sorted list a
# window. paint maps a type to its rects and metals a type to the metal
# layers it carries (a via carries two). The nets are traced here through
# metal alone, because the kit's connect rules do not join gec to Metal1 and
# Magic's `select net` on a window starts from whichever layer it takes
# there (gec, pbase or Metal1 were seen in one batch run). A window's net is
# that of the Metal1 over it.
proc emitters::window_nets {windows paint metals labels} {
    # Nodes by metal layer
    set nodes {}
    set on [dict create]
    dict for {type rects} $paint {
        if {![dict exists $metals $type]} { continue }
        foreach r $rects {
            set k [llength $nodes]
            lappend nodes $r
            foreach m [dict get $metals $type] { dict lappend on $m $k }
        }
    }

    # Connected nodes joined
    for {set k 0} {$k < [llength $nodes]} {incr k} { set parent($k) $k }
    dict for {m ids} $on {
        foreach p [touching [lmap k $ids { lindex $nodes $k }]] {
            lassign $p a b
            set parent([root parent [lindex $ids $a]]) [root parent [lindex $ids $b]]
        }
    }

    # Labels of each net, on the paint of their own layer
    set names [dict create]
    foreach l $labels {
        lassign $l name type lx0 ly0 lx1 ly1
        if {![dict exists $metals $type]} { continue }
        foreach m [dict get $metals $type] {
            if {![dict exists $on $m]} { continue }
            foreach k [dict get $on $m] {
                lassign [lindex $nodes $k] x0 y0 x1 y1
                if {$lx1 < $x0 || $lx0 > $x1 || $ly1 < $y0 || $ly0 > $y1} { continue }
                dict lappend names [root parent $k] $name
            }
        }
    }

    # Nets of the Metal1 over each window
    set metal1 [expr {[dict exists $on metal1] ? [dict get $on metal1] : {}}]
    set out {}
    foreach w $windows {
        lassign $w wx0 wy0 wx1 wy1
        set found {}
        foreach k $metal1 {
            lassign [lindex $nodes $k] x0 y0 x1 y1
            if {min($x1, $wx1) - max($x0, $wx0) <= 0 || min($y1, $wy1) - max($y0, $wy0) <= 0} { continue }
            set r [root parent $k]
            if {[dict exists $names $r]} { lappend found {*}[dict get $names $r] }
        }
        lappend out [lsort -unique $found]
    }
    return $out
}

# ---- Centroids -------------------------------------------------------------

# Faults of the windows, each {x0 y0 x1 y1} with its label list in nets,
# against nx units of the PCell: sizes, nets and counts. upm is the units a
# um.
proc emitters::faults {windows nets upm nx} {
    variable window_um
    variable roles
    if {![llength $windows]} {
        return [list "no emitter window (EmWind, GDS 33/0) in the layout"]
    }
    set out {}

    # Window size
    lassign $window_um wu hu
    set odd {}
    foreach w $windows {
        lassign $w x0 y0 x1 y1
        if {abs($x1 - $x0 - $wu * $upm) > 0.5 || abs($y1 - $y0 - $hu * $upm) > 0.5} { lappend odd $w }
    }
    if {[llength $odd]} {
        lassign [lindex $odd 0] x0 y0 x1 y1
        lappend out [format "%s not %s x %s um, the first at %s um being %.3f x %.3f um" \
                         [counted [llength $odd]] $wu $hu [ringcheck::point [ringcheck::centre [lindex $odd 0]] $upm] \
                         [expr {($x1 - $x0) / double($upm)}] [expr {($y1 - $y0) / double($upm)}]]
    }

    # Nets
    set count [dict create]
    set stray [dict create]
    foreach w $windows found $nets {
        if {[llength $found] == 1 && [dict exists $roles $found]} {
            dict incr count $found
        } else {
            dict lappend stray $found $w
        }
    }
    dict for {found members} $stray {
        set where [ringcheck::point [ringcheck::centre [lindex $members 0]] $upm]
        if {![llength $found]} {
            set on "on no labelled net"
        } else {
            set on "on [expr {[llength $found] > 1 ? "nets" : "net"}] [join $found {, }]"
        }
        lappend out "[counted [llength $members]] $on, the first at $where um"
    }
    if {[dict size $stray]} { return $out }

    # Counts
    set have {}
    set want {}
    dict for {net role} $roles {
        lappend have "$net [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]"
        lappend want [expr {[lindex $role 1] * $nx}]
    }
    foreach h $have w $want {
        if {[lindex $h 1] != $w} {
            lappend out "emitter counts [join $have {, }] do not fit one Q1 unit, eight Q8 units and sixteen dummies of nx $nx ([join $want {, }] wanted)"
            break
        }
    }
    return $out
}

proc emitters::counted {n} {
    return [expr {$n == 1 ? "1 emitter window" : "$n emitter windows"}]
}

# Figures of windows already judged fault free: nx, and per net its window
# count and centroid {n x y} in um, and the offset Q1 - Q8 {dx dy} in um.
# Centres are summed doubled, so the sums stay integers.
proc emitters::measure {windows nets upm nx} {
    variable roles
    set sums [dict create]
    foreach net [dict keys $roles] { dict set sums $net {0 0 0} }
    foreach w $windows found $nets {
        lassign $w x0 y0 x1 y1
        lassign [dict get $sums $found] n sx sy
        dict set sums $found [list [incr n] [expr {$sx + $x0 + $x1}] [expr {$sy + $y0 + $y1}]]
    }
    set out [dict create nx $nx]
    dict for {net s} $sums {
        lassign $s n sx sy
        dict set out $net [list $n [expr {$sx / (2.0 * $n * $upm)}] [expr {$sy / (2.0 * $n * $upm)}]]
    }
    lassign [dict get $out E1] - x1 y1
    lassign [dict get $out E8] - x8 y8
    dict set out offset [list [expr {$x1 - $x8}] [expr {$y1 - $y8}]]
    return $out
}

# Lines and figures of one cell from its windows and their nets:
# {ok lines figures}
proc emitters::judge {cell windows nets upm nx} {
    set bad [faults $windows $nets $upm $nx]
    if {[llength $bad]} {
        return [list 0 [lmap b $bad { string cat "$cell: " $b }] {}]
    }
    set fig [measure $windows $nets $upm $nx]
    lassign [dict get $fig offset] dx dy
    set line [format "%s: nx %d, %d emitter windows (E1 %d, E8 %d, VSUB %d), offset Q1 - Q8 (%s, %s) um" \
                  $cell $nx [llength $windows] [lindex [dict get $fig E1] 0] [lindex [dict get $fig E8] 0] \
                  [lindex [dict get $fig VSUB] 0] [hx::build::fixed %.3f $dx] [hx::build::fixed %.3f $dy]]
    return [list 1 [list $line] $fig]
}

# ---- Layout (Magic) --------------------------------------------------------

# The cell of a GDS, read and flattened by Magic, as {paint labels upm}:
# paint by the technology's long type names in internal units, labels as
# read_labels gives them and upm the units a um. The flat copy is saved
# under workdir and parsed. Any cell the GDS defines is deleted from memory
# before and after, so a cell drawn earlier in the same Magic cannot stand
# in for the file.
proc emitters::flat {cell gds workdir} {
    set names [hx::build::gds_structures $gds]
    if {$cell ni $names} {
        error "GDS $gds has no cell $cell (it has: [join $names {, }])"
    }
    set copy emitters_flat_$cell
    set mag [file join $workdir $copy.mag]
    ringcheck::forget [concat $copy [lreverse $names]]

    # The cells read are cleared again whatever happens, so a failed read
    # leaves nothing that a later generator or check would trip over.
    set bad [catch {
        gds read $gds
        if {$cell ni [cellname list allcells]} { error "Magic did not read cell $cell from $gds" }
        load $cell
        flatten $copy
        load $copy
        file mkdir $workdir
        file delete $mag
        # A path given to save would rename the cell; the cell's folder is set.
        cellname filepath $copy $workdir
        save
    } msg opts]
    ringcheck::forget [concat $copy [lreverse $names]]
    if {$bad} { return -options $opts $msg }
    if {![file isfile $mag]} { error "Magic wrote no flat copy $mag" }

    # The scale is read after the GDS, which may change Magic's grid.
    set upm [ringcheck::upm]
    set ipl [expr {$upm / [ringcheck::upm lambda]}]
    set paint [dict create]
    dict for {type rects} [ringcheck::read_mag $mag $ipl] {
        if {[catch {ringcheck::names $type} long] || [llength $long] != 1} {
            error "$mag: layer '$type' is not a type of the technology"
        }
        dict lappend paint $long {*}$rects
    }
    set f [open $mag]
    set text [read $f]
    close $f
    return [list $paint [read_labels $mag $text $ipl] $upm]
}

# Metal layers carried by each type of the technology that carries one, as
# a dict by long type name
proc emitters::metal_types {} {
    variable metals
    set out [dict create]
    foreach m $metals {
        foreach t [ringcheck::names *$m] { dict lappend out $t $m }
    }
    return $out
}

# ---- One cell --------------------------------------------------------------

# {ok lines figures} of one cell from its GDS, nx being its listed Nx
proc emitters::cell {cell gds workdir nx} {
    variable window_type
    if {![file isfile $gds]} { return [list 0 [list "$cell: no GDS $gds (is the cell built?)"] {}] }
    if {[catch {
        lassign [flat $cell $gds $workdir] paint labels upm
        set long [ringcheck::names $window_type]
        set rects [expr {[dict exists $paint $long] ? [dict get $paint $long] : {}}]
        set windows [windows $rects $upm]
        set nets [window_nets $windows $paint [metal_types] $labels]
    } msg]} {
        return [list 0 [list "$cell: $msg"] {}]
    }
    return [judge $cell $windows $nets $upm $nx]
}

# ---- Report ----------------------------------------------------------------

# Report text of the cells, figures given as cell -> figures
proc emitters::report_text {figures} {
    variable roles
    set out "Generated by `make emitters` (checks/emitters.tcl) from build/gds, copied here by `make reports`; do not edit.\n\n"
    append out "# npn13G2 array emitter centroids\n\n"
    append out [hx::build::wrap "The tables give the emitter count and centroid of Q1, Q8 and the dummies of each hx::npn_cc cell. They are read from the emitter windows (EmWind) of its built GDS, each window being assigned to the labelled net of the metal over it. Coordinates are taken from the cell origin, which is the first emitter centre of the bottom left unit."]
    set n 0
    dict for {cell fig} $figures {
        incr n
        set nx [dict get $fig nx]
        append out "\n## $n. $cell\n\n"
        append out [hx::build::wrap [format "Table %d lists the emitter windows of %s by net. Every unit has %d emitter%s (nx %d), and the last row is the offset of Q1's centroid from Q8's." \
                              $n $cell $nx [expr {$nx > 1 ? "s" : ""}] $nx]] \n
        append out "| device | net | units | emitters | x (um) | y (um) |\n"
        append out "|---|---|---:|---:|---:|---:|\n"
        dict for {net role} $roles {
            lassign $role device units
            lassign [dict get $fig $net] count x y
            append out [format "| %s | %s | %d | %d | %s | %s |\n" $device $net $units $count \
                            [hx::build::fixed %.3f $x] [hx::build::fixed %.3f $y]]
        }
        lassign [dict get $fig offset] dx dy
        append out [format "| Q1 - Q8 | | | | %s | %s |\n" [hx::build::fixed %.3f $dx] [hx::build::fixed %.3f $dy]]
    }
    return $out
}

# ---- Whole check -----------------------------------------------------------

proc emitters::run {listpath builddir log} {
    variable generator
    variable report
    set one {{builddir cell params} {
        if {![dict exists $params nx]} { return [list 0 [list "$cell: listed without nx"] {}] }
        emitters::cell $cell [file join $builddir gds $cell.gds] [file join $builddir emitters flat] [dict get $params nx]
    }}
    return [ringcheck::listed emitters arrays $generator $report $listpath $builddir $log \
                [list apply $one $builddir] emitters::report_text]
}

# ---- Entry -----------------------------------------------------------------

# The tests source this file for its procs, so the check runs only when the
# file is the last word of Magic's command line. Magic exits 0 after an
# error in its script, so every error here, a source error included, exits 1.
if {[file normalize [lindex $::argv end]] ne [file normalize [info script]]} {
    source [file join $emitters::root checks rings.tcl]
    return
}
if {[catch {
    lappend auto_path $emitters::root
    source [file join $emitters::root checks rings.tcl]
    ringcheck::main emitters check.txt emitters::run
} status]} {
    puts "emitters: crashed: $status"
    exit 1
}
exit $status
