# ============================================================================
# pkgIndex.tcl
# Package index of hervex
# ============================================================================

package ifneeded hervex 0.1 [list source [file join $dir hervex.tcl]]
