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

# The runner's reuse (sim/run.tcl reuse_key): in one build tree, a bench of the same deck on
# the same netlists takes the result made before; a netlist changed by one device does not.
# The reference's bench in three copies of tubias_n4's build: a and b the same, c with one
# resistor finger of 24 lengthened by 10 %.
proc test_short_reuse {} {
    set base [file join $::tbuild reuse]
    file delete -force $base
    set design [file join $::root designs tubias_n4]
    set src [file join $::root build tubias_n4 netlist schematic]
    if {![file exists [file join $src tubias_ptat.spice]]} { fail "no netlists of tubias_n4 (test_short_form makes them)" }
    foreach b {a b c} {
        file mkdir [file join $base $b netlist]
        file copy $src [file join $base $b netlist schematic]
    }
    set f [file join $base c netlist schematic tubias_ptat.spice]
    if {![regsub -line {^(XR1 .*res_xhigh_po\S* L=)39\.92 } [slurp $f] {\143.91 } t]} { fail "tubias_ptat has no finger XR1 of L=39.92 to change" }
    spit $f $t
    set out {}
    foreach b {a b c} {
        lassign [run tclsh [file join $::root sim run.tcl] bench $design [file join $base $b] tt_27_nom ptat] rc msg
        if {$rc} { fail "$b: $msg" }
        set r {}
        foreach line [split [string trim [slurp [file join $base $b tt_27_nom ptat.res]]] \n] { dict set r {*}$line }
        dict set out $b $r
    }
    set ra [dict get $out a]; set rb [dict get $out b]; set rc [dict get $out c]
    if {[dict exists $ra sim_reused]} { fail "the first run was not simulated" }
    if {![dict exists $rb sim_reused]} { fail "the same deck on the same netlists was simulated again" }
    if {[dict exists $rc sim_reused]} { fail "a changed netlist took the result of another" }
    if {[dict get $ra iout] ne [dict get $rb iout]} { fail "the reused result differs: [dict get $ra iout] against [dict get $rb iout]" }
    if {[dict get $rc iout] >= [dict get $ra iout]} { fail "a longer resistor did not lower the reference's output: [dict get $rc iout] against [dict get $ra iout]" }
    note "same deck and netlists: reused ([dict get $rb iout] nA); one finger 10 % longer: simulated again, [format %.4g [dict get $rc iout]] nA against [format %.4g [dict get $ra iout]] nA"
}
