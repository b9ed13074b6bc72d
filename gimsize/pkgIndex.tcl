package ifneeded gimsize 0.1 [list source [file join $dir gimsize.tcl]]
