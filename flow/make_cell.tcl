# ============================================================================
# make_cell.tcl
# Magic entry point that builds the listed cells
# ============================================================================

# Run as: HX_CELLS="NAME ..." magic -dnull -noconsole -rcfile $KITRC flow/make_cell.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hervex

# Cell list and build directory
set list [hx::build::list_path]
set build [hx::build::build_path]

# Build each cell, exit 1 if any fails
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
