package ifneeded itslope 0.1 [list source [file join $dir itslope.tcl]]
