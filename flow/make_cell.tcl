# Magic entry point of `make primitives`: builds the cells named in the
# environment variable HX_CELLS (space separated) from the cell list HX_LIST
# (default cells/primitives.tcl) into HX_BUILD (default build/). Run as
#   magic -dnull -noconsole -rcfile $KITRC hervex/make_cell.tcl
# Exits non-zero, with the generator's message, if any cell fails.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
set list [file join $root cells primitives.tcl]
set build [file join $root build]
if {[info exists env(HX_LIST)]} { set list $env(HX_LIST) }
if {[info exists env(HX_BUILD)]} { set build $env(HX_BUILD) }
set status 0
foreach name $env(HX_CELLS) {
    if {[catch {hx::build::cell $name $list $build} msg]} {
        puts stderr "make_cell: $name: $msg"
        set status 1
    } else {
        puts "make_cell: $name built"
    }
}
exit $status
