# Hervex: parameterised Magic 8.3 layout primitives for IHP SG13G2.
# Load in a Magic session started with the kit's magicrc:
#   lappend auto_path /path/to/hervex-repo; package require hervex
namespace eval hx {
    variable dir [file dirname [file normalize [info script]]]
}
foreach f {rules draw params netlist mos ring pair build} {
    source [file join $hx::dir $f.tcl]
}
package provide hervex 0.1
