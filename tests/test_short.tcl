# The short form of every bench for every configuration, held against the spec: the pair's
# table and the PTAT reference's (with the block fed by it).
proc test_short_form {} {
    set jobs [string trim [exec nproc]]
    set t0 [clock seconds]
    lassign [run make -C $::root -s sim-short JOBS=$jobs] rc out
    set dt [expr {[clock seconds] - $t0}]
    if {$rc} { fail "sim-short failed:\n$out" }
    note "short form, 3 configurations: $dt s wall on $jobs jobs"
    set bad {}
    foreach d [lsort [glob -directory [file join $::root designs] -type d *]] {
        set name [file tail $d]
        foreach spec {spec.tsv ptat.tsv} {
            lassign [run tclsh [file join $::root check check.tcl] [file join $::root spec $spec] [file join $::root build $name] short] rc out
            puts "== $name: spec/$spec\n$out"
            if {$rc} { lappend bad "$name ($spec)" }
        }
    }
    if {[llength $bad]} { fail "rows fail for: $bad" }
}
