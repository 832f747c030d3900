# Magic entry point of `make primitives`: builds the cells named in the
# environment variable HX_CELLS (space separated) from cells/primitives.tcl
# into build/. Run as
#   magic -dnull -noconsole -rcfile $KITRC hervex/make_cell.tcl
# Exits non-zero, with the generator's message, if any cell fails.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex
set status 0
foreach name $env(HX_CELLS) {
    if {[catch {hx::build::cell $name [file join $root cells primitives.tcl] [file join $root build]} msg]} {
        puts stderr "make_cell: $name: $msg"
        set status 1
    } else {
        puts "make_cell: $name built"
    }
}
exit $status
