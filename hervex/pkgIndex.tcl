package ifneeded hervex 0.1 [list source [file join $dir hervex.tcl]]
