# ============================================================================
# shift.tcl
# Copies of a built npn array with units moved or dropped
# ============================================================================
# Units are found by their placement, the PCell reference of column i, row j
# lying at (i px, j py). Only that reference moves, so the array's own wiring
# stays where it was drawn.

namespace eval emitcase {}

# An eight-byte GDS real (excess-64, base-16 exponent)
proc emitcase::real8 {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63 ? -1 : 1}]
    set exp [expr {(($word >> 56) & 0x7f) - 64}]
    set mant [expr {$word & 0xffffffffffffff}]
    return [expr {$sign * $mant / double(2**56) * 16.0**$exp}]
}

proc emitcase::record {type dtype body} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $dtype]$body
}

# A copy of src's cell as cell name in dst, with the units at {i j dx dy}
# moved (um) and those at {i j} dropped. pitch is {px py} in um.
proc emitcase::write {src cell dst name pitch moves drops} {
    lassign $pitch px py
    set f [open $src rb]
    set data [read $f]
    close $f

    set size [string length $data]
    set out ""
    set pos 0
    set inside 0
    set element ""
    set per_um ""
    set seen {}
    while {$pos + 4 <= $size} {
        binary scan $data @${pos}Sucucu len type dtype
        if {$len < 4 || $pos + $len > $size} { error "$src: bad record at byte $pos" }
        set rec [string range $data $pos [expr {$pos + $len - 1}]]
        set body [string range $rec 4 end]
        incr pos $len

        # Database units a um, from the metres a unit of the library
        if {$type == 0x03} { set per_um [expr {1e-6 / [real8 [string range $body 8 15]]}] }

        # The cell to copy, renamed
        if {$type == 0x06} {
            set inside [expr {[string trimright $body \0] eq $cell}]
            if {$inside} {
                set text $name
                if {[string length $text] % 2} { append text \0 }
                append out [record 0x06 0x06 $text]
                continue
            }
        }

        # Its references, held until ENDEL
        if {$inside && $type == 0x0a} { set element $rec; set at ""; continue }
        if {$element eq ""} { append out $rec; continue }
        append element $rec
        if {$type == 0x10} { binary scan $body II x y; set at [string length $element] }
        if {$type != 0x11} { continue }
        if {$at eq ""} { error "$src: a reference in $cell has no XY record" }

        set i [expr {round($x / ($px * $per_um))}]
        set j [expr {round($y / ($py * $per_um))}]
        set unit ""
        if {$x == round($i * $px * $per_um) && $y == round($j * $py * $per_um)} { set unit [list $i $j] }
        if {$unit ne ""} { lappend seen $unit }
        if {$unit in $drops} { set element ""; continue }
        foreach m $moves {
            lassign $m mi mj dx dy
            if {[list $mi $mj] ne $unit} { continue }
            set newx [expr {$x + $dx * $per_um}]
            set newy [expr {$y + $dy * $per_um}]
            if {abs($newx - round($newx)) > 1e-6 || abs($newy - round($newy)) > 1e-6} {
                error "move $dx $dy um is off the database grid"
            }
            set xy [binary format II [expr {round($newx)}] [expr {round($newy)}]]
            set element [string replace $element [expr {$at - 8}] [expr {$at - 1}] $xy]
        }
        append out $element
        set element ""
    }
    if {$per_um eq ""} { error "$src: no UNITS record" }
    foreach unit [concat [lmap m $moves { lrange $m 0 1 }] $drops] {
        if {$unit ni $seen} { error "$src: no unit at column [lindex $unit 0], row [lindex $unit 1] in $cell" }
    }

    set f [open $dst wb]
    puts -nonewline $f $out
    close $f
    return $dst
}
