# Prints the names of the cells in cells/primitives.tcl (or the list named
# by HX_LIST), one a line, for the Makefile (tclsh hervex/list_cells.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
set list [file join $root cells primitives.tcl]
if {[info exists env(HX_LIST)]} { set list $env(HX_LIST) }
puts [join [dict keys [hx::build::cells $list]] \n]
