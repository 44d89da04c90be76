package ifneeded rocsa 0.1 [list source [file join $dir rocsa.tcl]]
