package ifneeded laura 0.1 [list source [file join $dir laura.tcl]]
