# ============================================================================
# build.tcl
# Shared generator steps and the cell writer
# ============================================================================

namespace eval hx::build {}

# ---- Generator steps -------------------------------------------------------

# Content to ring gap. The 0.6 um clears M1.e between the ring's Metal1 and
# the straps, and pSD.j1 and Act.b between the ring's tap and the guarded gates
# and diffusion.
proc hx::build::gap {} {
    return 0.6
}

# Empty cell in the SG13G2 tech. A mirror axis left set by a generator that
# stopped on an error is cleared, so the next cell is drawn upright.
proc hx::build::fresh {name} {
    if {[tech name] ne "ihp-sg13g2"} {
        error "hx: Magic runs the technology '[tech name]'; Hervex draws for ihp-sg13g2 only (start Magic with the kit's ihp-sg13g2.magicrc)"
    }
    hx::draw::mirror ""
    load $name -silent
    select top cell
    box values -4000000i -4000000i 4000000i 4000000i
    erase *
    erase labels
    box values 0i 0i 0i 0i
}

# Latch-up reach: every point of the row's diffusion within LU.a (p+ in an
# n-well, to the well's ring) or LU.b (n+ in the substrate, to the substrate
# ring) of the ring's tap. The farthest point from a frame is the one nearest
# its centre, taken separately along x and y.
proc hx::build::reach {generator kind diff inner} {
    set rule [expr {$kind eq "nwell" ? "LU.a" : "LU.b"}]
    lassign $diff dx0 dy0 dx1 dy1
    lassign $inner ix0 iy0 ix1 iy1
    set far {}
    foreach {a b lo hi} [list $dx0 $dx1 $ix0 $ix1 $dy0 $dy1 $iy0 $iy1] {
        set c [expr {min(max(($lo + $hi) / 2.0, $a), $b)}]
        lappend far [expr {min($c - $lo, $hi - $c)}]
    }
    set d [expr {min([lindex $far 0], [lindex $far 1])}]
    if {$d > [hx::rule $rule] + 1e-9} {
        error "$generator: the row's diffusion reaches [format %.3f $d] um from the ring's tap, more than $rule ([hx::rule $rule] um); make w or the box smaller"
    }
}

proc hx::build::ring_around {kind net bbox tap_w} {
    return [hx::ring::band $kind $net [hx::draw::grow $bbox [gap]] $tap_w]
}

# Dummy gates strapped up into the ring
proc hx::build::tie_up {gatex padtop ring} {
    set sh [hx::mos::strip_half]
    set oy1 [lindex [dict get $ring outer] 3]
    foreach gx $gatex {
        hx::draw::rect metal1 [expr {$gx - $sh}] [expr {$padtop - 0.1}] \
            [expr {$gx + $sh}] $oy1
    }
}

# Dummy columns strapped down into the ring
proc hx::build::tie_down {colx cutbottom ring} {
    set sh [hx::mos::strip_half]
    set oy0 [lindex [dict get $ring outer] 1]
    foreach cx $colx {
        hx::draw::rect metal1 [expr {$cx - $sh}] $oy0 [expr {$cx + $sh}] $cutbottom
    }
}

# Bus port at mid-length, where a symmetric row draws its current. The label
# is placed 20 nm inside the top edge, above the topmost Via1 and its 50 nm
# M2.c1 endcap, so it sits on Metal2 itself.
proc hx::build::bus_port {net bx} {
    lassign $bx x0 y0 x1 y1
    hx::draw::pin $net metal2 [hx::draw::snap [expr {($x0 + $x1) / 2.0}]] \
        [hx::draw::snap [expr {$y1 - 0.02}]]
}

# Netlist device
proc hx::build::dev {name model d g s b w l ng {m 1}} {
    return [dict create name $name model $model d $d g $g s $s b $b \
                w $w l $l ng $ng m $m]
}

# Netlist resistor: its two ends, then the body's bulk
proc hx::build::res {name model a b bulk w l} {
    return [dict create name $name model $model pins [list $a $b $bulk] \
                w $w l $l]
}

# Netlist npn13G2: collector, base, emitter and substrate, its Nx, and the
# width and length of one emitter window in um (we le), which the kit's LVS
# form carries and the simulation form does not
proc hx::build::npn {name pins nx emitter} {
    return [dict create name $name model npn13G2 pins $pins params "Nx=$nx" \
                emitter $emitter]
}

# Generator result, ports in netlist order
proc hx::build::finish {name ports devices rings} {
    set bbox ""
    foreach r $rings { set bbox [hx::draw::union $bbox [dict get $r outer]] }
    return [dict create ports $ports bbox $bbox rings $rings devices $devices]
}

# ---- Cell lists ------------------------------------------------------------

# Cell list of the flow scripts
proc hx::build::list_path {} {
    if {[info exists ::env(HX_LIST)]} { return $::env(HX_LIST) }
    return [file join [file dirname $::hx::dir] cells primitives.tcl]
}

# Build folder of the flow scripts and checks
proc hx::build::build_path {} {
    if {[info exists ::env(HX_BUILD)]} { return $::env(HX_BUILD) }
    return [file join [file dirname $::hx::dir] build]
}

# Listed cells as name, generator and params
proc hx::build::cells {path} {
    set i [interp create -safe]
    $i eval {set ::cells {}; namespace eval hx {}}
    $i eval {proc hx::cell {name generator params} {
        if {[dict exists $::cells $name]} { error "cell '$name' listed twice" }
        dict set ::cells $name [list $generator $params]
    }}
    set f [open $path]
    set src [read $f]
    close $f
    $i eval $src
    set cells [$i eval {set ::cells}]
    interp delete $i
    return $cells
}

# Listed cells of one generator as name -> params, in list order. A list
# that cannot be read, or that lists no such cell, is an error.
proc hx::build::cells_of {path generator} {
    if {[catch {cells $path} cells]} { error "cell list $path unreadable: $cells" }
    set out [dict create]
    dict for {name entry} $cells {
        if {[lindex $entry 0] eq $generator} { dict set out $name [lindex $entry 1] }
    }
    if {![dict size $out]} { error "cell list $path lists no $generator cell" }
    return $out
}

# Listed cells PREFIX_s, _m and _l of one generator, as size -> params
proc hx::build::sizes {path generator prefix} {
    set out {}
    dict for {name params} [cells_of $path $generator] {
        if {[regexp "^${prefix}_(\[sml\])\$" $name -> s]} { dict set out $s $params }
    }
    if {[lsort [dict keys $out]] ne {l m s}} {
        error "$path must list ${prefix}_s, ${prefix}_m and ${prefix}_l ($generator)"
    }
    return $out
}

# ---- Output files ----------------------------------------------------------

# Names of the structures in a GDS stream, in file order. A file that is no
# well-formed stream up to its ENDLIB is an error.
proc hx::build::gds_structures {path} {
    if {![file isfile $path]} { error "no GDS $path" }
    set f [open $path rb]
    set data [read $f]
    close $f
    set size [string length $data]
    set pos 0
    set names {}
    set first 1
    while {1} {
        if {$pos + 4 > $size} { error "GDS $path ends at byte $pos before ENDLIB" }
        binary scan $data @${pos}Sucucu len type dtype
        if {$first && $type != 0x00} { error "GDS $path does not start with a HEADER record" }
        if {$len < 4 || $len % 2} {
            error "GDS $path has a bad record length $len at byte $pos"
        }
        if {$pos + $len > $size} { error "GDS $path ends inside a record at byte $pos before ENDLIB" }
        set first 0
        if {$type == 0x06} {
            set name [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
            lappend names [string trimright $name \0]
        }
        incr pos $len
        if {$type == 0x04} { break }
    }
    return $names
}

# One line of a check, to stdout and to its file
proc hx::build::say {chan line} {
    puts $line
    puts $chan $line
}

# A number in the format given, a rounded -0 written without its sign
proc hx::build::fixed {fmt v} {
    set t [format $fmt $v]
    if {[regexp {^-0\.?0*$} $t]} { set t [format $fmt 0.0] }
    return $t
}

# A report paragraph in lines of at most 76 characters
proc hx::build::wrap {text} {
    set out ""
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            append out $line \n
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    return "$out$line\n"
}

# Rings file, one line a ring
proc hx::build::rings_text {result} {
    set out "# generated by `make primitives` (hervex/build.tcl): kind net outer_x0 outer_y0 outer_x1 outer_y1 inner_x0 inner_y0 inner_x1 inner_y1 contact_pitch (um), the pitch being the largest centre spacing of neighbouring cuts along a side, corners included\n"
    foreach r [dict get $result rings] {
        set nums [concat [dict get $r outer] [dict get $r inner] [dict get $r pitch]]
        set line [list [dict get $r kind] [dict get $r net]]
        foreach v $nums { lappend line [format %.3f $v] }
        append out "[join $line { }]\n"
    }
    return $out
}

# Write through a temporary file and a rename
proc hx::build::write_text {path text} {
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# One listed cell to GDS, both netlist forms and rings file
proc hx::build::cell {name listpath builddir} {
    set cells [cells $listpath]
    if {![dict exists $cells $name]} {
        error "hx::build: '$name' is not listed in $listpath"
    }
    lassign [dict get $cells $name] generator params
    set result [$generator $name $params]
    foreach d {gds mag netlists rings} { file mkdir [file join $builddir $d] }

    # Name the extension: Magic adds .gds only to a path with no dot in it.
    set tmp [file join $builddir gds tmp_[pid]_$name.gds]
    gds write $tmp
    file rename -force $tmp [file join $builddir gds $name.gds]
    hx::netlist::write $name $result [file join $builddir netlists $name.spice]
    hx::netlist::write_kit $name $result [file join $builddir netlists $name.cdl]
    write_text [file join $builddir rings $name.rings] [rings_text $result]
    return $result
}
