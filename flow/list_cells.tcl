# ============================================================================
# list_cells.tcl
# Names of the listed cells, one a line
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex

# All cells, or those of the generator named as the first argument. With a
# parameter name as the second, that parameter of each cell instead.
lassign $argv gen key
set out {}
dict for {name entry} [hx::build::cells [hx::build::list_path]] {
    lassign $entry g params
    if {$gen ne "" && $g ne $gen} { continue }
    if {$key eq ""} {
        lappend out $name
    } elseif {[dict exists $params $key]} {
        lappend out [dict get $params $key]
    } else {
        puts stderr "list_cells: cell $name has no parameter $key"
        exit 1
    }
}
puts [join $out \n]
