package ifneeded tulkin 0.1 [list source [file join $dir tulkin.tcl]]
