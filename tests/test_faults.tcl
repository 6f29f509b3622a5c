# Planted faults must fail the check on the row the specification names, while the
# unfaulted design passes it (test_short). The other rows that moved are printed.
# Faults are planted in the 16-load configuration (unless a test names another) and only the benches that bear on
# them run (an unstable loop makes the transient benches crawl). Rows of benches
# not run
# show as missing in the faulted table and are not counted as moved.

proc check_rows {tsv} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $tsv]] \n] 1 end] {
        set cells [split $line \t]
        dict set rows [lindex $cells 0] $cells
    }
    return $rows
}

proc run_fault {fault target {benches {op lg psrr}} {spec spec.tsv} {config tubias_n16}} {
    set cfg [file join $::root configs $config.args]
    set d [file join $::tbuild faults design_$fault]
    set b [file join $::tbuild faults build_$fault]
    file delete -force $d $b
    lassign [run tclsh [file join $::root tests faults.tcl] $fault $cfg $d] rc msg
    if {$rc} { fail $msg }
    foreach f [glob -directory [file join $d bench] *.spice] {
        if {[file rootname [file tail $f]] ni $benches} { file delete $f }
    }
    foreach step [list [list netlist $d $b] [list plan $d $b fault]] {
        lassign [run tclsh [file join $::root sim run.tcl] {*}$step] rc msg
        if {$rc} { fail $msg }
    }
    lassign [run make -s -j[string trim [exec nproc]] -f [file join $b fault.mk] all] rc msg
    if {$rc} { fail "benches of the faulted design did not run: $msg" }
    lassign [run tclsh [file join $::root check check.tcl] [file join $::root spec $spec] $b fault] rc out
    puts $out
    if {$rc == 0} { fail "the check passed a design with fault '$fault'" }
    set tag [expr {$spec eq "spec.tsv" ? "" : "[file rootname $spec]_"}]
    set clean [file join $::root build $config check_${tag}short.tsv]
    if {![file exists $clean]} { fail "no unfaulted check table; run test_short first" }
    set ok [check_rows $clean]
    set bad [check_rows [file join $b check_${tag}fault.tsv]]
    foreach row $target {
        if {[lindex [dict get $ok $row] end] ne "pass"} { fail "row $row does not pass on the unfaulted design" }
        if {[lindex [dict get $bad $row] end] ne "FAIL"} { fail "fault '$fault' did not fail row $row: [dict get $bad $row]" }
    }
    set moved {}
    foreach row [dict keys $ok] {
        if {$row in $target} { continue }
        set after [dict get $bad $row]
        # a row whose bench did not run has no figure in the faulted table
        set figures [lmap x [lrange $after 3 end-1] {if {[string is double -strict $x] && $x ne "nan"} { set x } else { continue }}]
        if {![llength $figures]} { continue }
        if {[lindex [dict get $ok $row] end] ne [lindex $after end]} {
            lappend moved "$row: [lindex [dict get $ok $row] end] -> [lindex [dict get $bad $row] end]"
        }
    }
    note "fault '$fault' fails [join $target {, }]; other rows that moved: [expr {[llength $moved] ? [join $moved {; }] : {none}}]"
}

proc test_fault_replica_pfet_x4 {} { run_fault wp4 {iload} }
proc test_fault_no_miller {} { run_fault nomiller {pm_vdd pm_vss} }
# the 100 kHz rejection, by the AC bench and by the aggressor, rests on the decoupling
proc test_fault_no_decap {} { run_fault nodecap {rej_100k rej_100k_aggr} {op lg psrr aggr} }
# the regulator's share of the loads' spread rests on the replicas' size
proc test_fault_small_replicas {} { run_fault rep16 {mc_reg} {op mc} }
# The PTAT reference: its start-up rests on the kick (without it no run of the Monte Carlo
# settles in its 300 us either, which row ptat_mc_settled must see), its output on the emitter
# ratio (and so the current the fed block's IREF receives, row sys_iref), its mismatch row on
# the mirror's and the pair's gate area
proc test_fault_ptat_no_kick {} { run_fault nokick {ptat_su ptat_mc_settled} {ptat_su ptat_mc} ptat.tsv }
proc test_fault_ptat_emitter_ratio {} { run_fault q2half {ptat_iout sys_iref} {ptat op_ptat} ptat.tsv }
proc test_fault_ptat_small_mirror {} { run_fault smallmirror {ptat_mc} {ptat_mc} ptat.tsv }
# The start-up bench must see the relaxation cycle that eight overshoot-assist units lock the
# 4-load pair's rail into at ss, 0 C, 1.98 V (the corner the fault and short forms add for it)
proc test_fault_assist_cycle {} { run_fault assist8 {startup} {op startup} spec.tsv tubias_n4 }
