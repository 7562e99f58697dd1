package ifneeded epocharc 0.1 [list source [file join $dir epocharc.tcl]]
