# ============================================================================
# ring_cut.tcl
# Deliberate test bug: one guard-ring segment cut
# ============================================================================
# This is a deliberate test bug, planted by signoff in a copy of the project
# (fault ring_cut of signoff/primitives.toml), never in the product. It cuts
# the bottom side of pair_m's ring at its middle over 2 um: tap, contacts and
# Metal1 across the ring's full width, in build/gds/pair_m.gds. The check
# `make ringcheck` must then print "open" for that ring.
#
# Run as `tclsh tests/faults/ring_cut.tcl` from the project root; it starts
# Magic on itself with the kit's magicrc.

set cell   pair_m
set length 2.0

if {[info commands magic::tech] eq "" && [info commands tech] eq ""} {
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec magic -dnull -noconsole -rcfile $rc [info script] </dev/null >@stdout 2>@stderr
    exit 0
}

# The ring's boxes from its rings file, in um
set f [open build/rings/$cell.rings]
set rings [lsearch -all -inline -not -glob [split [read $f] \n] {#*}]
close $f
lassign [lindex $rings 0] kind net ox0 oy0 ox1 oy1 ix0 iy0 ix1 iy1
set xm [expr {($ox0 + $ox1) / 2.0}]

gds read build/gds/$cell.gds
load $cell
box values [expr {$xm - $length / 2.0}]um ${oy0}um [expr {$xm + $length / 2.0}]um ${iy0}um
# Magic's erase takes type names, not masks: the masks are expanded first.
foreach t [tech layers *metal1,*psd,*hvpsd,*ptap,*hvptap] { erase $t }
gds write build/gds/$cell.gds
puts "ring_cut: $cell ring 1 cut over x [expr {$xm - $length / 2.0}] to [expr {$xm + $length / 2.0}] um, y $oy0 to $iy0 um"
exit 0
