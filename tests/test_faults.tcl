# Planted faults must fail the check on the row the specification names, while the
# unfaulted design passes it (test_short): a target row counts as caught only when it has a
# figure at every corner where it is held and one of them lies past its limit; a missing or
# NaN figure is a failed plant, whatever the row's verdict. Every fault is planted in each of
# the three configurations and only the benches that bear on it run (an
# unstable loop makes the transient benches crawl). Rows of benches not run show as missing
# in the faulted table and are not counted as moved; the other rows that moved are printed.
source [file join $::root check verdict.tcl]
source [file join $::root check unmet.tcl]

proc check_rows {tsv} {
    set rows {}
    foreach line [lrange [split [string trim [slurp $tsv]] \n] 1 end] {
        set cells [split $line \t]
        dict set rows [lindex $cells 0] $cells
    }
    return $rows
}

# Is ROW of a check table (check_rows) caught: its verdict FAIL, a figure at every corner
# where it is held (a cell other than "—"), and one of them past the row's limit? Returns ""
# when it is, else why not.
proc caught {table row} {
    if {![dict exists $table $row]} { return "the faulted check table has no row $row" }
    set cells [dict get $table $row]
    set lim [tubias::check::parse_limit [lindex $cells 2]]
    if {[lindex $lim 0] ni {ge le abs}} { return "row $row has no limit a figure can be past ([lindex $cells 2])" }
    set past {}
    set figures 0
    foreach cell [lrange $cells 3 end-1] {
        if {$cell eq "—"} { continue }
        # an extracted cell reads "extracted (schematic)": the first figure counts
        set x [lindex [split $cell " "] 0]
        if {[lindex [tubias::check::figure $x] 0] ne "ok"} { return "a corner of row $row has no figure ('$cell'): [join [lrange $cells 3 end] { | }]" }
        incr figures
        if {![tubias::check::holds $lim $x]} { lappend past $x }
    }
    if {!$figures} { return "row $row has no figure at any corner" }
    if {![llength $past]} { return "every figure of row $row holds its limit [lindex $cells 2]: [join [lrange $cells 3 end] { | }]" }
    if {[lindex $cells end] ne "FAIL"} { return "row $row has figures past its limit but reads '[lindex $cells end]'" }
    return ""
}

proc run_fault {fault target {benches {op lg psrr}} {spec spec.tsv} {config tubias_n16}} {
    set cfg [file join $::root configs $config.args]
    set d [file join $::tbuild faults design_${config}_$fault]
    set b [file join $::tbuild faults build_${config}_$fault]
    file delete -force $d $b
    if {[info procs ::deck_fault_$fault] ne ""} {
        # a fault planted in a bench of the committed design: a copy, patched by the test
        file copy [file join $::root designs $config] $d
        deck_fault_$fault $d
    } else {
        lassign [run tclsh [file join $::root tests faults.tcl] $fault $cfg $d] rc msg
        if {$rc} { fail $msg }
    }
    foreach f [glob -directory [file join $d bench] *.spice] {
        if {[file rootname [file tail $f]] ni $benches} { file delete $f }
    }
    foreach step [list [list netlist $d $b] [list plan $d $b fault]] {
        lassign [run tclsh [file join $::root sim run.tcl] {*}$step] rc msg
        if {$rc} { fail $msg }
    }
    # A bench the fault leaves as it was, on the same netlists, is one the configurations' short
    # form ran already (test_short_form): the faults' build trees start from a copy of its
    # results, which the runner takes only for the same deck on the same netlists, byte for
    # byte (sim/run.tcl reuse_key; at ff, 80 C, 1.98 V the planted first guess of opguess moves
    # op_ptat's solution, and the start-up held against it is simulated)
    # (made once a run: what an earlier run left is not taken)
    set seed [file join $::tbuild faults simreuse]
    if {![info exists ::faults_seeded]} {
        file delete -force $seed
        if {[file isdirectory [file join $::root build simreuse]]} { file copy [file join $::root build simreuse] $seed }
        set ::faults_seeded 1
    }
    lassign [run make -s -j[string trim [exec nproc]] -f [file join $b fault.mk] all] rc msg
    if {$rc} { fail "benches of the faulted design did not run: $msg" }
    lassign [run tclsh [file join $::root check check.tcl] [file join $::root spec $spec] $b fault --design $config] rc out
    puts $out
    set tag [expr {$spec eq "spec.tsv" ? "" : "[file rootname $spec]_"}]
    set clean [file join $::root build $config check_${tag}short.tsv]
    if {![file exists $clean]} { fail "no unfaulted check table; run test_short first" }
    set ok [check_rows $clean]
    set bad [check_rows [file join $b check_${tag}fault.tsv]]
    set corners [lrange [split [lindex [split [slurp [file join $b check_${tag}fault.tsv]] \n] 0] \t] 3 end-1]
    set by {}
    # a fault the list of what tubias does not meet holds as missed on this configuration
    # (row fault:NAME, form fault): every target must then stay uncaught, or the line is stale
    set listed [tubias::unmet::find [tubias::unmet::read [file join $::root spec unmet.tsv]] fault:$fault $config fault schematic]
    set missed {}
    foreach row $target {
        if {[lindex [dict get $ok $row] end] ne "pass"} { fail "$config: row $row does not pass on the unfaulted design" }
        set why [caught $bad $row]
        if {$why ne ""} { lappend missed "$row: $why" }
    }
    if {[llength $missed] && $listed ne ""} {
        note "$config: fault '$fault' NOT caught, a listed miss (spec/unmet.tsv line [dict get $listed line]): [join $missed {; }]"
        return
    }
    if {[llength $missed]} { fail "$config: fault '$fault' was not caught: [join $missed {; }]" }
    if {$listed ne ""} { fail "$config: fault '$fault' is caught, but spec/unmet.tsv line [dict get $listed line] lists it as missed: a stale line" }
    foreach row $target {
        # the figures past the limit, with their corners (check_fault.tsv)
        set cells [dict get $bad $row]
        set lim [tubias::check::parse_limit [lindex $cells 2]]
        set past {}
        foreach c $corners v [lrange $cells 3 end-1] {
            set x [lindex [split $v " "] 0]
            if {[lindex [tubias::check::figure $x] 0] eq "ok" && ![tubias::check::holds $lim $x]} { lappend past "$x at $c" }
        }
        lappend by "$row [lindex $cells 2]: [join $past {, }]"
    }
    # the check's own verdict follows its target rows
    if {$rc == 0} { fail "$config: the check exited 0 on a design with fault '$fault' whose row(s) [join $target {, }] fail" }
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
    note "$config: fault '$fault' caught by check/check.tcl [file tail $spec] (check_${tag}fault.tsv): [join $by {; }]; other rows that moved: [expr {[llength $moved] ? [join $moved {; }] : {none}}]"
}

# The rule itself, on rows of a made-up faulted table: a figure past the limit at one corner
# with the others present is caught; a missing or NaN figure, or every figure inside, is not
proc test_fault_caught_rule {} {
    set t {}
    foreach {row cells} {
        caught      {pm_vdd — ≥45 50.2 44.99 47.1 FAIL}
        caught_abs  {iload — ±15 3.1 -15.01 — FAIL}
        missing     {pm_vdd — ≥45 missing 40.1 47.1 FAIL}
        nan         {pm_vdd — ≥45 nan 40.1 47.1 FAIL}
        inf         {ipair — ≤300 inf 100 100 FAIL}
        inside      {pm_vdd — ≥45 45 46 47 FAIL}
        none        {pm_vdd — ≥45 — — — FAIL}
        passed      {pm_vdd — ≥45 44 46 47 pass}
        info        {gain_ctl — info 44 46 47 info}
    } { dict set t $row $cells }
    foreach {row want} {caught 1 caught_abs 1 missing 0 nan 0 inf 0 inside 0 none 0 passed 0 info 0} {
        set why [caught $t $row]
        if {($why eq "") != $want} { fail "row $row: [expr {$want ? "not caught: $why" : "counted as caught"}]" }
    }
    if {[caught $t absent] eq ""} { fail "a row the table lacks counted as caught" }
    note "caught: a figure past the limit at one corner (≥, ±); not caught: a missing, NaN or inf figure beside one past, every figure inside, no figure, a row that reads pass, an info row, a row the table lacks"
}

# every fault on every configuration
proc fault_configs {} { return [lsort [lmap f [glob -directory [file join $::root configs] *.args] {file rootname [file tail $f]}]] }
proc run_fault_all {fault target {benches {op lg psrr}} {spec spec.tsv}} {
    foreach config [fault_configs] { run_fault $fault $target $benches $spec $config }
}

proc test_fault_replica_pfet_x4 {} { run_fault_all wp4 {iload} }
proc test_fault_no_miller {} { run_fault_all nomiller {pm_vdd pm_vss} }
# the 100 kHz rejection, by the AC bench and by the aggressor, rests on the decoupling
proc test_fault_no_decap {} { run_fault_all nodecap {rej_100k rej_100k_aggr} {op lg psrr aggr} }
# the regulator's share of the loads' spread rests on the replicas' size
proc test_fault_small_replicas {} { run_fault_all rep16 {mc_reg} {op mc} }
# The PTAT reference: its start-up rests on the kick (without it no run of the Monte Carlo
# settles in its 300 us either, which row ptat_mc_settled must see), its output on the emitter
# ratio (and so the current the fed block's IREF receives, row sys_iref), its mismatch row on
# the mirror's and the pair's gate area
proc test_fault_ptat_no_kick {} { run_fault_all nokick {ptat_su ptat_mc_settled} {ptat_su ptat_mc} ptat.tsv }
proc test_fault_ptat_emitter_ratio {} { run_fault_all q2half {ptat_iout sys_iref} {ptat op_ptat} ptat.tsv }
proc test_fault_ptat_small_mirror {} { run_fault_all smallmirror {ptat_mc} {ptat_mc} ptat.tsv }
# The start-up of the block fed by the reference holds its end against op_ptat's operating
# point: the reference without its kick stays in its zero-current state through the transient
# (-99.9 % of its design current at tt, 27 C, 4 loads), and both rows of the end state must see
# it (the rails far from op_ptat's, the reference's current far from its design value)
proc test_fault_ptat_no_kick_fed_block {} { run_fault_all nokick {sys_stuck sys_stuck_ref} {op_ptat startup_ptat} ptat.tsv }

# A fault planted in the op bench the start-up is held against: op_ptat's first guess moved
# into the kit's resistor model's non-physical solution (the reference's resistor string at
# kilovolts), where Newton stays at ff, 80 C, 1.98 V and the op bench reports 20 uA into IREF
# (the solution a plain op of the start-up bench found on the 64-load extraction at tt, 27 C,
# 1.98 V, R high, before the start-up was held against op_ptat). The operating point is then
# not the block's: the end state's rows must fail there, against a transient that started.
proc deck_fault_opguess {d} {
    set f [file join $d bench op_ptat.spice]
    set t [slurp $f]
    set nf ""
    foreach line [split [slurp [file join $d tubias.design]] \n] { regexp {^ptat_nf\s+(\d+)} $line -> nf }
    if {$nf eq ""} { fail "[file tail $d]: tubias.design has no ptat_nf" }
    # the string from 4.38 kV down by 208.4 V a finger, as the extraction's solution had it
    set v {{k} { expr {4381 - 208.4 * ($k - 1)} }}
    set ns [list "v(xref.a)=-0.9" "v(xref.e2)=[apply $v $nf]"]
    for {set k 1} {$k < $nf} {incr k} { lappend ns "v(xref.r$k)=[apply $v $k]" }
    for {set k 1} {$k <= $nf} {incr k} { lappend ns "v(xref.xr$k.x0.t1)=[apply $v $k]" "v(xref.xr$k.x0.t2)=[expr {$k > 1 ? [apply $v [expr {$k - 1}]] : -0.9}]" }
    if {![regsub -line {^\.nodeset v\(iref\)=\S+$} $t ".nodeset [join $ns]" t]} { fail "[file tail $d]: op_ptat has no first guess of IREF to plant on" }
    spit $f "* A DELIBERATE TEST BUG (tests/test_faults.tcl, deck_fault_opguess): this copy of op_ptat starts\n* Newton in the kit's resistor model's non-physical solution, not at its own first guess of IREF.\n$t"
}
proc test_fault_op_not_the_block {} { run_fault_all opguess {sys_stuck sys_stuck_ref} {op_ptat startup_ptat} ptat.tsv }

# The start-up bench must see the relaxation cycle that eight overshoot-assist units lock the
# pair's rail into at ss, 0 C, 1.98 V (the corner the fault and short forms add for it; seen
# first on the 4-load pair)
proc test_fault_assist_cycle {} { run_fault_all assist8 {startup} {op startup} }
