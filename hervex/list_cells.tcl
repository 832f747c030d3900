# Prints the names of the cells in cells/primitives.tcl, one a line, for the
# Makefile and .ci/run (tclsh hervex/list_cells.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
puts [join [dict keys [hx::build::cells [file join $root cells primitives.tcl]]] \n]
