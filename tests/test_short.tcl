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

# The supply sweep's figure against the project's own op and lg benches, run independently at
# the supply it found and one step (10 mV) below, tubias_n4 at ss_0_low (test_short_form's
# results): at vmin the current row, both headrooms, both replica drains and both loops hold and
# the op and lg figures are the sweep's; one step below, one of the DC criteria fails.
proc test_short_supply_edge {} {
    set name tubias_n4
    set corner ss_0_low
    set b [file join $::root build $name]
    set sres [file join $b $corner supply.res]
    if {![file exists $sres]} { fail "no $sres (test_short_form runs the supply sweep)" }
    set s {}
    foreach line [split [string trim [slurp $sres]] \n] { dict set s {*}$line }
    foreach k {vmin headroom iload_dev xp_err xn_err pm_p pm_n gm_p gm_n} {
        if {![dict exists $s $k] || ![string is double -strict [dict get $s $k]] || [string match -nocase *nan* [dict get $s $k]]} { fail "the sweep's $k is missing or not a number: [slurp $sres]" }
    }
    set vmin [dict get $s vmin]
    lappend ::auto_path [file join $::root lib]
    package require tubias
    lassign [tubias::spec_limits {iload headroom pm_vdd pm_vss gm_vdd gm_vss}] dev hr pm1 pm2 gm1 gm2
    set out {}
    foreach {tag v} [list at $vmin below [format %.6g [expr {$vmin - 0.01}]]] {
        # a copy of the design whose lowest supply is V: sim/run.tcl runs its low corners there
        set d [file join $::tbuild edge $tag design]
        set eb [file join $::tbuild edge $tag build]
        file delete -force [file dirname $d]
        file mkdir $d [file join $eb netlist]
        file copy [file join $::root designs $name bench] [file join $d bench]
        file copy [file join $b netlist schematic] [file join $eb netlist schematic]
        set t [slurp [file join $::root designs $name tubias.design]]
        if {![regsub -line {^(vdd_low\s+)\S+$} $t "\\1$v" t]} { fail "tubias.design has no vdd_low" }
        spit [file join $d tubias.design] $t
        foreach bench {op lg} {
            lassign [run tclsh [file join $::root sim run.tcl] bench $d $eb $corner $bench short] rc msg
            if {$rc} { fail "$tag: $bench: $msg" }
            foreach line [split [string trim [slurp [file join $eb $corner $bench.res]]] \n] { dict set out $tag {*}$line }
        }
    }
    set at [dict get $out at]
    set below [dict get $out below]
    # at vmin every criterion holds, and the independent op and lg give the sweep's figures
    set holds [expr {abs([dict get $at iload_dev]) <= $dev && [dict get $at headroom] >= $hr
        && abs([dict get $at xp_err]) <= $tubias::supply_servo && abs([dict get $at xn_err]) <= $tubias::supply_servo
        && [dict get $at pm_p] >= max($pm1, $pm2) && [dict get $at pm_n] >= max($pm1, $pm2) && [dict get $at gm_p] >= max($gm1, $gm2) && [dict get $at gm_n] >= max($gm1, $gm2)}]
    if {!$holds} { fail "at the sweep's vmin $vmin V the op and lg benches do not hold every criterion: $at" }
    foreach {k tol} {headroom 0.5 iload_dev 0.05 xp_err 0.1 xn_err 0.1 pm_p 0.1 pm_n 0.1 gm_p 0.1 gm_n 0.1} {
        if {abs([dict get $at $k] - [dict get $s $k]) > $tol} { fail "$k at $vmin V: the op/lg benches read [dict get $at $k], the sweep [dict get $s $k]" }
    }
    # one step below, a DC criterion fails
    set fails [expr {abs([dict get $below iload_dev]) > $dev || [dict get $below headroom] < $hr
        || abs([dict get $below xp_err]) > $tubias::supply_servo || abs([dict get $below xn_err]) > $tubias::supply_servo}]
    if {!$fails} { fail "10 mV below the sweep's vmin $vmin V every DC criterion still holds: $below" }
    note "$name, $corner: vmin $vmin V; the op and lg benches there read headroom [format %.1f [dict get $at headroom]] mV, pm [format %.1f [dict get $at pm_p]]/[format %.1f [dict get $at pm_n]] deg (the sweep's to 0.5 mV, 0.1 deg); 10 mV below, headroom [format %.1f [dict get $below headroom]] mV"
}
