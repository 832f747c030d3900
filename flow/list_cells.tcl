# ============================================================================
# list_cells.tcl
# Names of the listed cells, one a line
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex

# All cells, or those of the generator named as the argument
set gen [lindex $argv 0]
set out {}
dict for {name entry} [hx::build::cells [hx::build::list_path]] {
    if {$gen eq "" || [lindex $entry 0] eq $gen} { lappend out $name }
}
puts [join $out \n]
