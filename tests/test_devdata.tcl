# The hand analysis rests on device data the script extracts from the kit's models:
# the committed data must be what the script gives today, and the document's
# generated tables and figures must be what the report writes from that data.

# A sample of the corners (typical, slow-cold, fast-hot, both skews) is extracted afresh
# and must give the committed rows byte for byte; `make devdata` reruns every corner.
set ::devdata_sample {tt_27 ss_0 ff_80 sf_0 fs_80}
proc devdata_rows {path corners} {
    set lines [split [string trim [slurp $path]] \n]
    set out [list [lindex $lines 0]]
    foreach l [lrange $lines 1 end] {
        set f [split $l \t]
        if {[string is integer -strict [lindex $f 1]] && "[lindex $f 0]_[lindex $f 1]" ni $corners} { continue }
        lappend out $l
    }
    return $out
}

proc test_devdata_reproduces {} {
    set out [file join $::tbuild devdata_out]
    file delete -force $out
    lassign [run tclsh [file join $::root analysis devdata.tcl] [file join $::tbuild devdata] $out $::devdata_sample] rc msg
    if {$rc} { fail $msg }
    foreach f {replica.tsv newuser.tsv mismatch.tsv decap.tsv} {
        set a [devdata_rows [file join $::root doc devdata $f] $::devdata_sample]
        set b [devdata_rows [file join $out $f] $::devdata_sample]
        if {$a ne $b} { fail "doc/devdata/$f differs from a fresh extraction at the sampled corners (run make devdata)" }
        if {[llength $b] < 2} { fail "$f: the fresh extraction has no rows" }
    }
    # the comparison sees a changed figure
    set t [slurp [file join $out replica.tsv]]
    set bad [string map {"\ttt\t27\t1e-09\t" "\ttt\t27\t1e-09\t9"} $t]
    regsub -line {^(tt\t27\t1e-09\t)[0-9.]+} $t {\10.999} bad
    spit [file join $out replica.bad.tsv] $bad
    if {[devdata_rows [file join $out replica.bad.tsv] $::devdata_sample] eq [devdata_rows [file join $::root doc devdata replica.tsv] $::devdata_sample]} { fail "a changed figure went unseen" }
    set n [expr {[llength [devdata_rows [file join $out replica.tsv] $::devdata_sample]] - 1}]
    note "device data reproduced at $::devdata_sample: $n replica rows, new-user, mismatch and decoupling rows"
}

proc test_doc_tables_current {} {
    set doc [file join $::root doc hand-analysis.md]
    set out [file join $::tbuild hand-analysis.md]
    lassign [run tclsh [file join $::root analysis report.tcl] $doc [file join $::root doc devdata] $out] rc msg
    if {$rc} { fail $msg }
    if {[slurp $doc] ne [slurp $out]} { fail "doc/hand-analysis.md is stale against doc/devdata (run make doc)" }
    # and the comparison sees a retyped figure
    set bad [regsub {(<!--v:vmin_1n-->)[^<]*} [slurp $doc] {\11.20}]
    spit [file join $::tbuild hand-analysis.bad.md] $bad
    lassign [run tclsh [file join $::root analysis report.tcl] [file join $::tbuild hand-analysis.bad.md] [file join $::root doc devdata] [file join $::tbuild hand-analysis.fixed.md]] rc msg
    if {[slurp [file join $::tbuild hand-analysis.fixed.md]] eq $bad} { fail "a retyped figure was not rewritten" }
    set nt [regexp -all {<!--t:} [slurp $doc]]
    set nv [regexp -all {<!--v:} [slurp $doc]]
    note "hand analysis current: $nt generated tables, $nv generated figures"
}

# The offset table against the OTA's cell size (doc/devdata/ota_size.tsv, make ota-size) can
# be made again: the generator accepts a call for every stock size, and it is the call the
# committed table names (a tighter range once refused the largest cells and nobody saw it)
proc test_ota_size_calls {} {
    set b [file join $::tbuild ota_size_plan]
    file delete -force $b
    lassign [run tclsh [file join $::root analysis ota_size.tcl] $b "" 1 plan] rc out
    if {$rc} { fail "analysis/ota_size.tcl: $out" }
    set planned {}
    foreach {- k n i} [regexp -all -inline -line {^inv_(\d+): nload (\d+), iref (\S+) nA$} $out] { dict set planned $k [list $n $i] }
    set rows [read_tsv [file join $::root doc devdata ota_size.tsv]]
    if {[llength $rows] != [dict size $planned] || ![llength $rows]} { fail "[dict size $planned] sizes planned, [llength $rows] in doc/devdata/ota_size.tsv" }
    foreach r $rows {
        set k [dict get $r k]
        if {![dict exists $planned $k]} { fail "inv_$k is in the table but not planned" }
        lassign [dict get $planned $k] n i
        if {$n != [dict get $r nload] || abs($i - [dict get $r iref_nA]) > 1e-9} {
            fail "inv_$k: the table was made with nload [dict get $r nload], iref [dict get $r iref_nA] nA; the generator now takes nload $n, iref $i nA (run make ota-size)"
        }
    }
    note "every OTA size has an accepted call, the one the committed table names: [join [lmap {k c} $planned {format "inv_%s %s/%s nA" $k {*}$c}] {, }]"
}

# The design attempts at the VDDctrl rejection at DC (doc/rej-dc-attempts.md, make
# rej-dc-attempts): the document's tables are what the committed figures give; every design,
# attempt and row of them ran at every corner of the full form; and the committed figures at the
# slow, cold, low-supply corner, where today's pair has its least rejection, are what the four
# pairs of the 4-load configuration give when simulated again.
set ::rejdc_script [file join $::root analysis rej_dc_attempts.tcl]
set ::rejdc_tsv    [file join $::root doc devdata rej_dc_attempts.tsv]
set ::rejdc_doc    [file join $::root doc rej-dc-attempts.md]

proc test_rej_dc_attempts_doc_current {} {
    set out [file join $::tbuild rej-dc-attempts.md]
    lassign [run tclsh $::rejdc_script report $::rejdc_tsv $::rejdc_doc $out] rc msg
    if {$rc} { fail $msg }
    if {[slurp $::rejdc_doc] ne [slurp $out]} { fail "doc/rej-dc-attempts.md is stale against doc/devdata/rej_dc_attempts.tsv (run the report of make rej-dc-attempts)" }
    # a retyped figure is written back
    set bad [regsub {(\| rej_dc \| ≥30 \| )[^|]*} [slurp $::rejdc_doc] {\130.1 }]
    if {$bad eq [slurp $::rejdc_doc]} { fail "the document has no rej_dc line to retype" }
    spit [file join $::tbuild rej-dc-attempts.bad.md] $bad
    lassign [run tclsh $::rejdc_script report $::rejdc_tsv [file join $::tbuild rej-dc-attempts.bad.md] [file join $::tbuild rej-dc-attempts.fixed.md]] rc msg
    if {$rc || [slurp [file join $::tbuild rej-dc-attempts.fixed.md]] ne [slurp $::rejdc_doc]} { fail "a retyped figure was not rewritten" }
    # a table the document names but the figures lack fails
    lassign [run tclsh $::rejdc_script report [file join $::root doc devdata replica.tsv] $::rejdc_doc [file join $::tbuild rej-dc-attempts.x.md]] rc msg
    if {!$rc} { fail "a report from a table of other figures passed" }
    # every design of the release, every attempt, every row at all 45 corners (one at typical)
    set rows [read_tsv $::rejdc_tsv]
    set designs [lsort [lmap f [glob [file join $::root configs *.args]] {file rootname [file tail $f]}]]
    foreach d $designs {
        foreach a {today a1 a2 a3} {
            set mine [lmap r $rows {expr {[dict get $r design] eq $d && [dict get $r attempt] eq $a ? $r : [continue]}}]
            if {[llength $mine] < 15} { fail "$d/$a: [llength $mine] rows in the committed figures" }
            foreach r $mine {
                set want [expr {[dict get $r row] in {sys_err mc_reg mc_vos_unit} ? 1 : 45}]
                if {[dict get $r corners] != $want} { fail "$d/$a [dict get $r row]: [dict get $r corners] corners, not $want" }
            }
        }
    }
    note "doc/rej-dc-attempts.md current; [llength $rows] rows of [llength $designs] designs x 4 pairs, each over every corner"
}

# the least favourable value of the study's rows, on unequal figures in both orders
proc test_rej_dc_attempts_worst {} {
    set ::rej_dc_attempts_procs 1
    uplevel #0 [list source $::rejdc_script]
    foreach {lim vals want} {
        {ge 30} {a 15.8 b 19.7} {a 15.8}
        {ge 30} {b 19.7 a 15.8} {a 15.8}
        {le 300} {a 274 b 271} {a 274}
        {le 300} {b 271 a 274} {a 274}
        {abs 15} {a -0.62 b 0.3} {a -0.62}
        {abs 15} {b 0.3 a -0.62} {a -0.62}
        {abs 15} {a 0.62 b -0.3} {a 0.62}
    } {
        set got [worst_of $lim $vals]
        if {$got ne $want} { fail "worst of $vals for $lim: $got, not $want" }
    }
    foreach nums {{-0.62 0.3 0.01} {0.01 0.3 -0.62}} {
        if {[range_of $nums] ne {-0.62 0.3}} { fail "least and most of $nums: [range_of $nums]" }
    }
    # the study's pair is held to xschem's netlist of the design line for line: a finger more on
    # one device, or a net moved, is a difference
    set p [design_dict [file join $::root designs tubias_n4]]
    set base [netlist_lines [study_spice tubias_pair [attempt_circuit today $p]]]
    if {$base ne [netlist_lines [study_spice tubias_pair [attempt_circuit today $p]]]} { fail "one netlist differs from itself" }
    foreach {what c} [list "MRP with 49 fingers" [dev_set [attempt_circuit today $p] MRP m 49] "MRN's gate on VTRIP" [dev_set [attempt_circuit today $p] MRN G VTRIP]] {
        if {[netlist_lines [study_spice tubias_pair $c]] eq $base} { fail "$what went unseen" }
    }
    note "least favourable: the least for at least, the most for at most, the farthest from 0 for within, and the least and the most, in either order; a changed device is not today's netlist"
}

proc test_rej_dc_attempts_reproduce {} {
    set b [file join $::tbuild rejdc]
    file delete -force $b
    lassign [run tclsh $::rejdc_script run $b 2 tubias_n4 --corners ss_0_low] rc out
    if {$rc} { fail "the study at ss_0_low: [string range $out end-400 end]" }
    # figures of the committed run at ss_0_low on the 4-load pairs
    set want {}
    foreach r [read_tsv [file join $::root doc devdata rej_dc_attempts_corners.tsv]] {
        if {[dict get $r design] eq "tubias_n4" && [dict get $r corner] eq "ss_0_low"} { dict set want [dict get $r attempt] [dict get $r row] [dict get $r figure] }
    }
    if {[dict size $want] != 4} { fail "the committed figures hold [dict size $want] pairs of tubias_n4 at ss_0_low, not 4" }
    set ::rej_dc_attempts_procs 1
    uplevel #0 [list source $::rejdc_script]
    set n 0
    set cmp {}
    dict for {a figs} $want {
        dict for {id v} $figs {
            set row [lsearch -inline -index 0 [rows_held] $id]
            lassign $row - bench key
            set f [file join $b tubias_n4 $a build ss_0_low $bench.res]
            if {![file exists $f] || ![regexp -line "^$key (\\S+)$" [slurp $f] -> got]} { fail "$a: no figure $key in the new run" }
            lappend cmp $a $id $got $v
            incr n
        }
    }
    set bad [rejdc_compare $cmp]
    if {[llength $bad]} { fail "the new run differs from the committed figures: [join $bad {; }]" }
    # the comparison sees a figure twice as large, and one of the other sign
    foreach {how m} {doubled 2.0 "of the other sign" -1.0} {
        set planted [lreplace $cmp 2 2 [expr {[lindex $cmp 2] * $m}]]
        if {![llength [rejdc_compare $planted]]} { fail "a figure $how went unseen" }
    }
    # a result without a figure it holds, or a figure that is no number, is never a pass
    set op [file join $b tubias_n4 a3 build ss_0_low op.res]
    set keep [slurp $op]
    spit $op [regsub -line {^iload_dev \S+$} $keep {iload_dev nan}]
    lassign [run tclsh $::rejdc_script summary $b [file join $b s.tsv] tubias_n4] rc out
    set s [lmap r [read_tsv [file join $b s.tsv]] {expr {[dict get $r attempt] eq "a3" && [dict get $r row] eq "iload" ? $r : [continue]}}]
    if {$rc || [llength $s] != 1 || [dict get [lindex $s 0] holds] ne "no"} { fail "a row whose figure is nan did not read as failing: $s" }
    spit $op [regsub -line {^iload_dev \S+\n} $keep {}]
    lassign [run tclsh $::rejdc_script summary $b [file join $b s.tsv] tubias_n4] rc out
    if {!$rc} { fail "a summary passed with a figure missing from its result" }
    file delete $op
    lassign [run tclsh $::rejdc_script summary $b [file join $b s.tsv] tubias_n4] rc out
    if {!$rc} { fail "a summary passed with a result missing" }
    spit $op $keep
    note "$n figures of the four 4-load pairs at ss_0_low as committed; a doubled or inverted figure, a nan, a missing line or result are seen"
}

# figures {attempt row new committed ...} that differ by more than 1e-3 of their size (or 1e-3)
proc rejdc_compare {cmp} {
    set bad {}
    foreach {a id got v} $cmp {
        if {[catch {expr {abs($got - $v) > 1e-3 * max(1.0, abs($v))}} off] || $off} { lappend bad "$a $id: $got against $v" }
    }
    return $bad
}

# The design attempts at the specification's global supply, 0.9 V ±10 % (doc/supply-attempts.md,
# make supply-attempts): the document's tables are what the committed figures give; every
# attempt and row ran at every corner of the full form, whose supply corners are the
# specification's 0.81, 0.90 and 0.99 V; the study's engine reads the supply row's figure (the
# highest lowest supply) and holds it at the specification's lowest supply; and the committed
# figures at sf (the kit's fast nfet, slow pfet), 0 °C and 0.81 V, where attempt 3 is weakest,
# are what the four pairs give when simulated again.
set ::supply_script [file join $::root analysis supply_attempts.tcl]
set ::supply_tsv    [file join $::root doc devdata supply_attempts.tsv]
set ::supply_doc    [file join $::root doc supply-attempts.md]

proc test_supply_attempts_doc_current {} {
    set out [file join $::tbuild supply-attempts.md]
    lassign [run tclsh $::supply_script report $::supply_tsv $::supply_doc $out] rc msg
    if {$rc} { fail $msg }
    if {[slurp $::supply_doc] ne [slurp $out]} { fail "doc/supply-attempts.md is stale against doc/devdata/supply_attempts.tsv (run the report of make supply-attempts)" }
    # a retyped figure is written back
    set bad [regsub {(\| iload \| ±15 \| )[^|]*} [slurp $::supply_doc] {\1-1.0 }]
    if {$bad eq [slurp $::supply_doc]} { fail "the document has no iload line to retype" }
    spit [file join $::tbuild supply-attempts.bad.md] $bad
    lassign [run tclsh $::supply_script report $::supply_tsv [file join $::tbuild supply-attempts.bad.md] [file join $::tbuild supply-attempts.fixed.md]] rc msg
    if {$rc || [slurp [file join $::tbuild supply-attempts.fixed.md]] ne [slurp $::supply_doc]} { fail "a retyped figure was not rewritten" }
    # figures of another study fail
    lassign [run tclsh $::supply_script report [file join $::root doc devdata replica.tsv] $::supply_doc [file join $::tbuild supply-attempts.x.md]] rc msg
    if {!$rc} { fail "a report from a table of other figures passed" }
    # every attempt, every row at all 45 corners (one at typical, the supply row at the 15 low-supply ones)
    set rows [read_tsv $::supply_tsv]
    foreach a {today a1 a2 a3} {
        set mine [lmap r $rows {expr {[dict get $r design] eq "tubias_n4" && [dict get $r attempt] eq $a ? $r : [continue]}}]
        if {[llength $mine] < 20} { fail "$a: [llength $mine] rows in the committed figures" }
        foreach r $mine {
            set want [expr {[dict get $r row] in {sys_err mc_reg mc_vos_unit} ? 1 : [dict get $r row] eq "supply" ? 15 : 45}]
            if {[dict get $r corners] != $want} { fail "$a [dict get $r row]: [dict get $r corners] corners, not $want" }
        }
    }
    # the pump: every corner of the full form at both loads, every figure a number, its VNN peak
    # where the pair needs it; a retyped figure of its table is written back
    set pump [read_tsv [file join $::root doc devdata supply_pump.tsv]]
    if {[llength $pump] != 90} { fail "the pump's figures hold [llength $pump] runs, not 45 corners x 2 loads" }
    foreach r $pump {
        dict for {k v} $r { if {$k ni {corner process} && [catch {expr {double($v)}} x]} { fail "the pump at [dict get $r corner], [dict get $r il] A: $k is '$v'" } }
        if {[dict get $r vnn_max] > -0.42} { fail "the pump at [dict get $r corner], [dict get $r il] A: VNN's peak [dict get $r vnn_max] V, above the -0.42 V the pair needs" }
    }
    set bad [regsub {(\| VNN, mean over ten clock periods \(highest\) \| )[^|]*} [slurp $::supply_doc] {\1-0.9 V (tt_27_nom) }]
    if {$bad eq [slurp $::supply_doc]} { fail "the document has no line of the pump's highest VNN to retype" }
    spit [file join $::tbuild supply-attempts.bad.md] $bad
    lassign [run tclsh $::supply_script report $::supply_tsv [file join $::tbuild supply-attempts.bad.md] [file join $::tbuild supply-attempts.fixed.md]] rc msg
    if {$rc || [slurp [file join $::tbuild supply-attempts.fixed.md]] ne [slurp $::supply_doc]} { fail "a retyped figure of the pump was not rewritten" }
    # the list's supply line: three attempts, where they are written, and attempt 3's figures of the
    # rows it fails or comes nearest on, as the committed figures give them
    set line [lsearch -inline -regexp [split [slurp [file join $::root spec unmet.tsv]] \n] {^supply\t}]
    set att [lindex [split $line \t] end]
    if {![string match "3 (doc/supply-attempts.md;*" $att]} { fail "the list's supply line does not count three attempts written in doc/supply-attempts.md: $att" }
    foreach id {rej_dc ipair supply} {
        set r [lsearch -inline -regexp [lmap r $rows {expr {[dict get $r attempt] eq "a3" ? "[dict get $r row] [dict get $r worst] [dict get $r corner]" : [continue]}}] "^$id "]
        lassign $r - worst corner
        if {[string first "$worst " $att] < 0 && [string first "$worst)" $att] < 0} { fail "the list's supply line does not give attempt 3's $id, $worst at $corner" }
    }
    note "doc/supply-attempts.md current; [llength $rows] rows of the 4-load pair x 4 pairs, each over every corner; the pump at [llength $pump] runs; the list's supply line as the figures give it"
}

# the study's supply corners are the specification's; the supply row's least favourable figure is
# the highest, held at the specification's lowest supply; each attempt's pair is what it says
proc test_supply_attempts_engine {} {
    set ::supply_attempts_procs 1
    uplevel #0 [list source $::supply_script]
    unset ::supply_attempts_procs
    lassign [tubias::parse_limit [dict get [tubias::spec_row spec.tsv supply] limit]] kind nom pct
    set p [design_dict [file join $::root designs tubias_n4]]
    foreach a {today a1 a2 a3} {
        set q [attempt_dict $a $p]
        foreach {k f} {vdd_low -1 vdd_nom 0 vdd_high 1} {
            if {abs([dict get $q $k] - $nom * (1 + $f * $pct / 100.0)) > 1e-9} { fail "$a: $k [dict get $q $k] V, not the specification's [expr {$nom * (1 + $f * $pct / 100.0)}] V" }
        }
    }
    set lim [list $kind $nom $pct]
    foreach {vals want} {
        {a 0.80 b 0.81} {b 0.81}
        {b 0.81 a 0.80} {b 0.81}
    } {
        if {[worst_of $lim $vals] ne $want} { fail "the least favourable lowest supply of $vals: [worst_of $lim $vals], not $want" }
    }
    if {![holds $lim 0.81] || [holds $lim 0.8101] || ![holds $lim 0.80]} { fail "the supply row at 0.81 V (holds), 0.8101 V (fails), 0.80 V (holds): [holds $lim 0.81] [holds $lim 0.8101] [holds $lim 0.80]" }
    # today's pair is xschem's netlist of the design; a1 and a2 carry ideal sources for the
    # replicas' currents and no mirror of theirs; a3 has the pin VNN and its benches the pump's
    # stand-in, its headroom read against VNN; today's benches are the design's own
    set base [netlist_lines [study_spice tubias_pair [attempt_circuit today $p]]]
    set xs [file join $::tbuild supply_xs]
    file delete -force $xs
    lassign [run tclsh [file join $::root sim run.tcl] netlist [file join $::root designs tubias_n4] $xs] rc msg
    if {$rc} { fail "xschem netlists: $msg" }
    if {$base ne [netlist_lines [slurp [file join $xs netlist schematic tubias_pair.spice]]]} { fail "today's pair is not xschem's netlist of the 4-load design" }
    foreach a {a1 a2} {
        set t [study_spice tubias_pair [attempt_circuit $a $p]]
        if {![regexp -line {^IIRP xp VSS } $t] || ![regexp -line {^IIRN VDD xn } $t] || [regexp -line {^XMNRP } $t]} { fail "$a: the replicas' currents are not the ideal sources alone" }
    }
    set c [attempt_circuit a3 $p]
    if {[lindex [dict get $c pins] end] ne "VNN"} { fail "a3's pair has no pin VNN: [dict get $c pins]" }
    set op [attempt_bench a3 [tubias::bench_op [attempt_dict a3 $p]] [attempt_dict a3 $p]]
    foreach re {{^X0 vdd 0 iref vref vddc vssc vdds vsss vnn tubias_pair$} {^Bpump vdd 0 I = i\(Vnn\)$} {^let headroom = min\(@VDD@ - v\(vddc\), v\(vssc\) - v\(vnn\)\)\*1e3$}} {
        if {![regexp -line $re $op]} { fail "a3's op bench has no line $re" }
    }
    set q [attempt_dict today $p]
    if {[attempt_bench today [tubias::bench_op $q] $q] ne [tubias::bench_op $q]} { fail "today's op bench is changed by the study" }
    # attempt 3's pair current takes the pump's overhead at its corner, the greater of its loads'
    # in either order; a corner the pump did not run, or a figure it did not give, leaves none
    foreach {rows want} {
        {{tt_27_nom 100e-9 2e-8} {tt_27_nom 140e-9 3e-8}} 280.0
        {{tt_27_nom 140e-9 3e-8} {tt_27_nom 100e-9 2e-8}} 280.0
        {{ss_0_low 100e-9 2e-8}} nan
        {{tt_27_nom 100e-9 2e-8} {tt_27_nom 140e-9 nan}} nan
    } {
        set t "corner\tprocess\ttemp\tvdd\til\tvnn_mean\tvnn_max\tvnn_pp\tfclk\tivdd\toverhead\ttset\n"
        foreach r $rows { lassign $r c il o; append t "$c\ttt\t27\t0.9\t$il\t-0.8\t-0.78\t0.05\t8e5\t2e-7\t$o\t4e-6\n" }
        set f [file join $::tbuild pump_planted.tsv]
        spit $f $t
        set ::pump_tsv $f
        unset -nocomplain ::pump_fig
        set got [adjust_figure tubias_n4 a3 tt_27_nom ipair 250.0]
        if {$got ne $want && !([string is double -strict $got] && [string is double -strict $want] && abs($got - $want) < 1e-9)} { fail "a3's pair current with the pump $rows: $got, not $want" }
        if {[adjust_figure tubias_n4 a2 tt_27_nom ipair 250.0] != 250.0 || [adjust_figure tubias_n4 a3 tt_27_nom iload 1.0] != 1.0} { fail "the pump's overhead reached another attempt or row" }
    }
    # the pump's table: the highest VNN, the greatest overhead and the slowest clock over the
    # corners in either order, and a single corner whose peak is just above what the pair needs
    set head "corner\tprocess\ttemp\tvdd\til\tvnn_mean\tvnn_max\tvnn_pp\tfclk\tivdd\toverhead\ttset\n"
    set ra "tt_27_nom\ttt\t27\t0.9\t1e-07\t-0.80\t-0.76\t0.04\t8e5\t2e-7\t5e-8\t4e-6\n"
    set rb "sf_0_low\tsf\t0\t0.81\t1e-07\t-0.60\t-0.55\t0.05\t6e5\t1.5e-7\t4e-8\t9e-6\n"
    set rc "fs_80_high\tfs\t80\t0.99\t1e-07\t-0.90\t-0.86\t0.03\t1.1e6\t2.5e-7\t9e-8\t3e-6\n"
    foreach order [list "$ra$rb$rc" "$rc$rb$ra"] {
        set f [file join $::tbuild pump_planted.tsv]
        spit $f "$head$order"
        set t [pump_table $f]
        foreach re {{VNN, mean over ten clock periods \(highest\) \| -0\.6 V \(sf_0_low\)} {greatest\) \| 90 nA \(fs_80_high\)} {clock \(slowest\) \| 0\.6 MHz \(sf_0_low\)} {clock \(fastest\) \| 1\.1 MHz \(fs_80_high\)} {above -0\.42 V \| none of 3 \|}} {
            if {![regexp $re $t]} { fail "the pump's table from planted figures lacks $re:\n$t" }
        }
        spit $f "$head[string map {"\t-0.55\t" "\t-0.41\t"} $order]"
        if {![regexp {above -0\.42 V \| \*\*sf_0_low ✗\*\* \|} [pump_table $f]]} { fail "a corner whose VNN peak is 10 mV above the need went unseen" }
    }
    unset -nocomplain ::pump_fig
    set ::pump_tsv [file join $::root doc devdata supply_pump.tsv]
    note "supply corners [dict get [attempt_dict a3 $p] vdd_low], [dict get [attempt_dict a3 $p] vdd_nom], [dict get [attempt_dict a3 $p] vdd_high] V as the specification's; the highest lowest supply in either order; 0.81 V holds, 0.8101 V fails; each pair and bench as its attempt says"
}

proc test_supply_attempts_reproduce {} {
    set b [file join $::tbuild supplyatt]
    file delete -force $b
    set c sf_0_low
    lassign [run tclsh $::supply_script run $b 2 tubias_n4 --corners $c] rc out
    if {$rc} { fail "the study at $c: [string range $out end-400 end]" }
    set want {}
    foreach r [read_tsv [file join $::root doc devdata supply_attempts_corners.tsv]] {
        if {[dict get $r corner] eq $c} { dict set want [dict get $r attempt] [dict get $r row] [dict get $r figure] }
    }
    if {[dict size $want] != 4} { fail "the committed figures hold [dict size $want] pairs at $c, not 4" }
    set ::supply_attempts_procs 1
    uplevel #0 [list source $::supply_script]
    unset ::supply_attempts_procs
    set cmp {}
    dict for {a figs} $want {
        dict for {id v} $figs {
            lassign [lsearch -inline -index 0 [rows_held] $id] - bench key
            set f [file join $b tubias_n4 $a build $c $bench.res]
            if {![file exists $f] || ![regexp -line "^$key (\\S+)$" [slurp $f] -> got]} { set got none }
            # a figure that did not come (nan, none) must not come now either
            if {$v in {nan none} || $got in {nan none}} {
                if {$v ne $got} { lappend cmp $a $id 1e9 0 }
                continue
            }
            lappend cmp $a $id $got $v
        }
    }
    set bad [rejdc_compare $cmp]
    if {[llength $bad]} { fail "the new run differs from the committed figures: [join $bad {; }]" }
    foreach {how m} {doubled 2.0 "of the other sign" -1.0} {
        set planted [lreplace $cmp 2 2 [expr {[lindex $cmp 2] * $m}]]
        if {![llength [rejdc_compare $planted]]} { fail "a figure $how went unseen" }
    }
    # a result without a figure it holds, a nan, or a result missing, is never a pass: in this
    # study a bench that wrote no result is a failed figure, and the summary goes on
    set op [file join $b tubias_n4 a3 build $c op.res]
    set keep [slurp $op]
    spit $op [regsub -line {^iload_dev \S+$} $keep {iload_dev nan}]
    lassign [run tclsh $::supply_script summary $b [file join $b s.tsv] tubias_n4] rc out
    set s [lmap r [read_tsv [file join $b s.tsv]] {expr {[dict get $r attempt] eq "a3" && [dict get $r row] eq "iload" ? $r : [continue]}}]
    if {$rc || [llength $s] != 1 || [dict get [lindex $s 0] holds] ne "no"} { fail "a row whose figure is nan did not read as failing: $s" }
    file delete $op
    lassign [run tclsh $::supply_script summary $b [file join $b s.tsv] tubias_n4] rc out
    set s [lmap r [read_tsv [file join $b s.tsv]] {expr {[dict get $r attempt] eq "a3" && [dict get $r row] eq "iload" ? $r : [continue]}}]
    if {$rc || [llength $s] != 1 || [dict get [lindex $s 0] holds] ne "no"} { fail "a row whose bench wrote no result did not read as failing: $s" }
    spit $op [regsub -line {^iload_dev \S+\n} $keep {}]
    lassign [run tclsh $::supply_script summary $b [file join $b s.tsv] tubias_n4] rc out
    if {!$rc} { fail "a summary passed with a figure missing from its result" }
    spit $op $keep
    # the pump's figures garbled: a column missing stops the summary; a corner missing leaves attempt
    # 3's pair current without a figure, which fails its row
    set pt [slurp [file join $::root doc devdata supply_pump.tsv]]
    spit [file join $b p1.tsv] [regsub -all -line {\toverhead\t} $pt "\toverhead_\t"]
    lassign [run tclsh $::supply_script summary $b [file join $b s.tsv] --pump [file join $b p1.tsv] tubias_n4] rc out
    if {!$rc} { fail "a summary passed with the pump's overhead column missing" }
    spit [file join $b p2.tsv] [regsub -all -line "^$c\t.*\n" $pt {}]
    lassign [run tclsh $::supply_script summary $b [file join $b s.tsv] --pump [file join $b p2.tsv] tubias_n4] rc out
    set s [lmap r [read_tsv [file join $b s.tsv]] {expr {[dict get $r attempt] eq "a3" && [dict get $r row] eq "ipair" ? $r : [continue]}}]
    if {$rc || [llength $s] != 1 || [dict get [lindex $s 0] holds] ne "no"} { fail "attempt 3's pair current without the pump at $c did not read as failing: $s" }
    # the pump at fs, 80 °C, 0.99 V, where its overhead is greatest, both loads
    lassign [run tclsh $::supply_script pump $b 2 [file join $b pump.tsv] --corners fs_80_high] rc out
    if {$rc} { fail "the pump at fs_80_high: [string range $out end-400 end]" }
    set new [read_tsv [file join $b pump.tsv]]
    set pcmp {}
    foreach r [read_tsv [file join $::root doc devdata supply_pump.tsv]] {
        if {[dict get $r corner] ne "fs_80_high"} { continue }
        set m [lsearch -inline -exact -index 1 [lmap n $new {list $n [dict get $n il]}] [dict get $r il]]
        if {$m eq ""} { fail "the new pump run has no load [dict get $r il]" }
        foreach k {vnn_mean vnn_max fclk overhead} { lappend pcmp pump "$k [dict get $r il]" [dict get [lindex $m 0] $k] [dict get $r $k] }
    }
    if {[llength $pcmp] != 32} { fail "[expr {[llength $pcmp] / 4}] figures of the pump compared, not 8" }
    set bad [rejdc_compare $pcmp]
    if {[llength $bad]} { fail "the pump's new run differs from its committed figures: [join $bad {; }]" }
    note "[expr {[llength $cmp] / 4}] figures of the four pairs at $c and 8 of the pump at fs_80_high as committed; a doubled or inverted figure, a nan and a missing result read as failing, a missing line or pump column stops the summary, a corner missing from the pump fails the pair's current"
}

# The sweep of the accepted ranges behind the list's `*` lines of the rows a call's parameters move
# (analysis/range_worst.tcl, make range-worst, doc/devdata/range_worst.tsv): its least
# favourable figure is the largest for the supply row and the least for the rejections, in
# either order, every call of a tie kept, a figure that is no number the least favourable of all;
# and each of those lines vouches for a figure no better than the sweep's least favourable
# on either view, so that every call of the sweep reads as the list says; a row of the sweep the
# list does not hold (the start-up rows) holds its limit at its least favourable figure. Planted:
# each * line one printed step better than the sweep, a figure garbled in the sweep, a row missing
# from it, each of which must fail
set ::range_worst_script [file join $::root analysis range_worst.tcl]
proc test_range_worst_lines {} {
    set ::range_worst_procs_only 1
    uplevel #0 [list source $::range_worst_script]
    set r {supply {x max {}} rej_dc {x min {}} sys_iload27 {x absmax {}}}
    foreach {lines want} {
        {"supply\ta\t-\tsf_0_low\tschematic\t1.50" "supply\tb\t-\tss_0_low\tschematic\t1.51"} {supply schematic b ss_0_low 1.51}
        {"supply\tb\t-\tss_0_low\tschematic\t1.51" "supply\ta\t-\tsf_0_low\tschematic\t1.50"} {supply schematic b ss_0_low 1.51}
        {"rej_dc\ta\t-\tss_0_low\tschematic\t15.81" "rej_dc\tb\t-\tsf_0_low\tschematic\t16.4"} {rej_dc schematic a ss_0_low 15.81}
        {"rej_dc\tb\t-\tsf_0_low\tschematic\t16.4" "rej_dc\ta\t-\tss_0_low\tschematic\t15.81"} {rej_dc schematic a ss_0_low 15.81}
        {"rej_dc\ta\t-\tss_0_low\tschematic\t15.81" "rej_dc\tb\t-\tss_0_low\tschematic\tnan"} {rej_dc schematic b ss_0_low nan}
        {"supply\ta\t-\tsf_0_low\tschematic\t1.51" "supply\tb\t-\tsf_0_low\tschematic\t1.51"} {supply schematic {a b} sf_0_low 1.51}
        {"sys_iload27\ta\t-\tfs_80_high_rlow\tschematic\t41.2" "sys_iload27\tb\t-\tss_0_low\tschematic\t-41.3"} {sys_iload27 schematic b ss_0_low -41.3}
        {"sys_iload27\tb\t-\tss_0_low\tschematic\t-41.3" "sys_iload27\ta\t-\tfs_80_high_rlow\tschematic\t41.2"} {sys_iload27 schematic b ss_0_low -41.3}
    } {
        set got [lindex [least_favourable $r $lines] 0]
        if {$got ne $want} { fail "least favourable of [join $lines { | }]: $got, not $want" }
    }
    # the lines against the committed sweep
    source [file join $::root check unmet.tcl]
    set sweep [lmap s [read_tsv [file join $::root doc devdata range_worst.tsv]] {join [dict values $s] \t}]
    set list [tubias::unmet::read [file join $::root spec unmet.tsv]]
    lassign [range_worst_problems $::rows $sweep $list] p seen
    if {[llength $p]} { fail [join $p "; "] }
    # planted: each * line one printed step better than the sweep's least favourable (it must no
    # longer vouch for it), a figure garbled in the sweep, a row missing from it
    set planted 0
    foreach {row better} {supply "1.50 V" rej_dc "15.81 dB" sys_rej_dc "15.78 dB" sys_ipair "426.9 nA" sys_iload27 "41.35 %"} {
        set l2 [lmap l $list {expr {[dict get $l row] eq $row ? [dict replace $l figure $better] : $l}}]
        if {$l2 eq $list} { fail "the list has no $row line to plant in" }
        lassign [range_worst_problems $::rows $sweep $l2] p2
        if {![llength $p2] || ![string match "$row, *worse than the line's $better*" [lindex $p2 0]]} { fail "planted $row at $better: [join $p2 {; }]" }
        incr planted
    }
    set i [lsearch -regexp $sweep {^rej_dc\t}]
    lassign [range_worst_problems $::rows [lreplace $sweep $i $i [join [lreplace [split [lindex $sweep $i] \t] end end 15.9x] \t]] $list] p2
    if {![llength $p2]} { fail "a garbled figure in the sweep passes" }
    lassign [range_worst_problems $::rows [lsearch -all -inline -not -regexp $sweep {^sys_ipair\t}] $list] p2
    if {![string match "*not 14*" [join $p2]]} { fail "the sweep without sys_ipair: [join $p2 {; }]" }
    note "least favourable in both orders, ties and nan; the lines vouch for the sweep's least favourable: [join $seen {; }]; $planted lines one step better, a garbled figure and a missing row fail"
}

# The * lines of LIST (tubias::unmet::read) against the sweep's lines SWEEP (range_worst.tsv, tab
# separated, no header) of the rows ROWS (range_worst.tcl's): {problems seen}
proc range_worst_problems {rows sweep list} {
    set p {}
    set seen {}
    set worst [least_favourable $rows $sweep]
    foreach w $worst {
        lassign $w row view ids c x
        set l [lsearch -inline -index 0 [lmap l $list {list [dict get $l row] $l}] $row]
        set table [file tail [lindex [dict get $rows $row] 0]]
        if {$l eq ""} {
            # a row the list does not hold: its least favourable figure holds the limit
            set lim [tubias::spec_limit $table $row]
            if {![string is double -strict $x] || ![tubias::limit_holds $lim $x]} { lappend p "$row, $view: the sweep's least favourable $x at $c ([join $ids {, }]) fails its limit [dict get [tubias::spec_row $table $row] limit], and the list has no line for it"; continue }
            lappend seen "$row $view $x (holds)"
            continue
        }
        set l [lindex $l 1]
        if {[dict get $l design] ne "*"} { lappend p "the line of $row is not a * line" }
        set y [lindex [tubias::unmet::figure [dict get $l figure]] 0]
        set side [lindex [dict get $rows $row] 1]
        if {![string is double -strict $x] || ($side eq "max" ? $x > $y : $side eq "absmax" ? abs($x) > abs($y) : $x < $y)} { lappend p "$row, $view: the sweep's least favourable $x at $c ([join $ids {, }]) is worse than the line's [dict get $l figure]"; continue }
        if {[string first "make range-worst" [dict get $l run]] < 0} { lappend p "the line of $row does not name its sweep (make range-worst) in its run column" }
        lappend seen "$row $view $x"
    }
    if {[llength $seen] != 2 * [dict size $rows]} { lappend p "the sweep holds [llength $seen] rows and views, not [expr {2 * [dict size $rows]}]: $seen" }
    return [list $p $seen]
}
