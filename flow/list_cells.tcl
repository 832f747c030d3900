# ============================================================================
# list_cells.tcl
# Names of the listed cells, one a line
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
puts [join [dict keys [hx::build::cells [hx::build::list_path]]] \n]
