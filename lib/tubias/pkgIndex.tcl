package ifneeded tubias 0.1 [list source -encoding utf-8 [file join $dir tubias.tcl]]
