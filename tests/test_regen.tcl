# The committed designs/ are what configs/ generate today.
proc test_regen {} {
    set names {}
    set cmds {}
    foreach cfg [lsort [glob -directory [file join $::root configs] *.args]] {
        set name [file rootname [file tail $cfg]]
        set out [file join $::tbuild regen $name]
        file delete -force $out
        lappend names $name
        lappend cmds [list tclsh [file join $::root bin tubias] {*}[string trim [slurp $cfg]] --out $out]
    }
    foreach name $names r [run_parallel $cmds] {
        lassign $r rc msg
        if {$rc} { fail "$name: $msg" }
        set out [file join $::tbuild regen $name]
        # docs/ is make datasheet's, not the generator's
        set d [lsearch -all -inline -not -regexp [diff_trees [file join $::root designs $name] $out] {: docs(/|$)}]
        if {[llength $d]} { fail "$name: regeneration changes the committed design: $d (run make designs)" }
        note "$name: regenerated, identical"
    }
}
