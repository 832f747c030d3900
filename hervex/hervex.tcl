# ============================================================================
# hervex.tcl
# Package loader for the Hervex layout primitives
# ============================================================================

namespace eval hx {
    variable dir [file dirname [file normalize [info script]]]
}

# Sources in load order
foreach f {rules draw params netlist mos ring pair mirror rppd npn build} {
    source [file join $hx::dir $f.tcl]
}
package provide hervex 0.1
