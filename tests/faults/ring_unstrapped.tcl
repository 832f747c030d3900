# ============================================================================
# ring_unstrapped.tcl
# Deliberate test bug: one substrate ring left floating
# ============================================================================
# This is a deliberate test bug, planted by signoff in a copy of the project
# (fault ring_unstrapped of signoff/primitives.toml), never in the product.
# The VSUB label of pair_l's substrate ring sits on the ring's own Metal1, so
# the strap is opened by moving that label off the ring: it is erased from
# the band and put on a separate Metal1 square 1 um left of the ring, in
# build/gds/pair_l.gds. The port still exists and the ring floats. The check
# `make ringcheck` must then print "unstrapped" for that ring.
#
# Run as `tclsh tests/faults/ring_unstrapped.tcl` from the project root; it
# starts Magic on itself with the kit's magicrc.

set cell pair_l
set net  VSUB

if {[info commands magic::tech] eq "" && [info commands tech] eq ""} {
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $rc [info script] </dev/null >@stdout 2>@stderr
    exit 0
}

proc fail {msg} {
    puts "ring_unstrapped: $msg"
    exit 1
}

# The first substrate ring's boxes, in um
set f [open build/rings/$cell.rings]
set rings [lsearch -all -inline -not -glob [split [read $f] \n] {#*}]
close $f
set ring [lsearch -inline -index 0 $rings sub]
if {$ring eq ""} { fail "build/rings/$cell.rings declares no substrate ring" }
lassign $ring kind - ox0 oy0 ox1 oy1 ix0 iy0 ix1 iy1

gds read build/gds/$cell.gds
load $cell

# Labels off each side of the band. A side whose labels are not all VSUB
# is left alone, because erase takes every label in the box.
set moved 0
foreach side [list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
                   [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]] {
    lassign $side x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select area label
    set names [lmap l [lindex [what -list] 1] {lindex $l 0}]
    select clear
    if {$net ni $names} { continue }
    if {[llength [lsearch -all -not -exact $names $net]]} { continue }
    erase label
    incr moved [llength $names]
}
if {!$moved} { fail "no $net label found alone on a side of $cell's substrate ring" }

# The label's new Metal1 square, clear of the ring
set y [expr {($iy0 + $iy1) / 2.0}]
box values [expr {$ox0 - 1.4}]um [expr {$y - 0.2}]um [expr {$ox0 - 1.0}]um [expr {$y + 0.2}]um
paint metal1
box values [expr {$ox0 - 1.2}]um ${y}um [expr {$ox0 - 1.2}]um ${y}um
label $net FreeSans 0.2 0 0 0 c metal1
port make

gds write build/gds/$cell.gds
puts [format "ring_unstrapped: %d %s label(s) moved off %s's substrate ring to Metal1 at (%.3f, %.3f) um" $moved $net $cell [expr {$ox0 - 1.2}] $y]
exit 0
