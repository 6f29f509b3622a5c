# After extraction: the short form of every bench runs again on the extraction of the whole block
# (tubias_top for the pair's rows, tubias_top_ptat for the rows of the block fed by the
# reference: the pair, its loads, the OTA, their rows and taps and every top-level wire, flat,
# with every capacitance; build/<name>/layout, drawn and extracted by test_layout), and every row
# is held against the spec beside the schematic's figure. The benches reach inside the block
# through its probe ports (lib/tubias/probe.tcl): first the cuts that make them are held to
# the block, on the extraction and on the schematic, with planted faults; then the schematic's
# own probe netlist must read what the schematic's cells read. The flat R+C extraction of the
# 4-load design's whole block runs the operating-point, rejection and loop-gain benches at
# typical beside the C-only one, and the two are held to each other.

source [file join $::root lib tubias spec.tcl]
source [file join $::root lib tubias probe.tcl]
source [file join $::root check unmet.tcl]

proc post_res {path key} {
    if {![file exists $path]} { return "" }
    foreach line [split [string trim [slurp $path]] \n] {
        if {[lindex $line 0] eq $key} { return [lindex $line 1] }
    }
    return ""
}

# the design dict of a configuration (its tubias.design)
proc post_params {name} {
    set d {}
    foreach line [split [slurp [file join $::root designs $name tubias.design]] \n] {
        if {[regexp {^(\w+)\s+(\S+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# the probe netlist joined again: every cut node back on the net it was cut from, the cell's
# own name and pins; must be the extraction, line for line
proc post_rejoin {text cell npins} {
    set lines [lrange [split $text \n] 1 end]
    set map {probe_vdds VDDC probe_vsss VSSC probe_vota VDDC probe_irp IREF}
    set out {}
    foreach line $lines {
        if {[regexp "^\\.subckt ${cell}_probe (.*)\$" $line -> pins]} {
            lappend out ".subckt $cell [join [lrange [split $pins " "] 0 [expr {$npins - 1}]]]"
            continue
        }
        if {$line eq ".ends ${cell}_probe"} { lappend out ".ends"; continue }
        set w [split $line " "]
        lappend out [join [lmap t $w {expr {[dict exists $map $t] ? [dict get $map $t] : ([regexp {^probe_vl[0-9]+$} $t] ? "VDDC" : $t)}}] " "]
    }
    return [join $out \n]
}

# The probe netlists of every configuration, as the pex stage wrote them: joined again, each is
# the extraction; the cuts found the device lists' counts
proc test_post_layout_0_probe_cuts {} {
    foreach cfg [lsort [glob -directory [file join $::root configs] *.args]] {
        set name [file rootname [file tail $cfg]]
        set p [post_params $name]
        set lay [file join $::root build $name layout]
        foreach dir {pexc pex} {
            foreach {cell npins} {tubias_top 9 tubias_top_ptat 8} {
                set f [file join $lay $dir ${cell}_probe.spice]
                if {![file exists $f]} { fail "$name: no $dir/${cell}_probe.spice (the pex stage writes it)" }
                set t [string trimright [slurp $f] \n]
                set head [lindex [split $t \n] 0]
                set want "VDDS [dict get $p replica_mp], VSSS [dict get $p replica_mn]"
                if {[string first $want $head] < 0 || [string first "[dict get $p nload] loads" $head] < 0} { fail "$name: $dir/${cell}_probe.spice: '$head' (want $want, [dict get $p nload] loads)" }
                set ports [lrange [split [lindex [split $t \n] [lsearch -regexp [split $t \n] {^\.subckt}]] " "] 2 end]
                if {[llength $ports] != $npins + [llength [tubias::probe_ports $cell [dict get $p nload]]]} { fail "$name: $dir/${cell}_probe.spice has [llength $ports] ports" }
                if {$dir eq "pexc"} {
                    set orig [string trimright [slurp [file join $lay $dir $cell.spice]] \n]
                    if {[post_rejoin $t $cell $npins] ne $orig} { fail "$name: $dir/${cell}_probe.spice joined again is not $dir/$cell.spice" }
                }
            }
        }
        note "$name: probe ports of the whole block's extractions (C only and R+C) hold the device lists' counts; joined again, the C-only netlists are the extractions"
    }
}

# A cut that cannot find what the block holds stops: planted on copies of the 4-load
# configuration's C-only extraction, each just past its count on each side, and garbled inputs
proc test_post_layout_0_probe_faults {} {
    set name tubias_n4
    set p [post_params $name]
    set lay [file join $::root build $name layout]
    set top [slurp [file join $lay pexc tubias_top.spice]]
    set qtop [slurp [file join $lay pexc tubias_top_ptat.spice]]
    lassign [tubias::probe_prefixes [slurp [file join $lay mag tubias_top.mag]] [slurp [file join $lay mag tubias_top_ptat.mag]]] pre qpre
    set counts [tubias::probe_counts $p [slurp [file join $lay pexc tubias_ota.spice]] [slurp [file join $lay pexc tubias_ptat.spice]] [slurp $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]]
    if {[catch {tubias::probe_extracted $top tubias_top $p $pre $counts} m]} { fail "the unplanted extraction: $m" }
    # the load whose PMOS a plant removes or copies
    if {![regexp -line {^X\S+ (sky130_fd_sc_hd__inv_1_3\.Y) \1 VDDC VDD sky130_fd_pr__pfet_01v8_hvt .*$} $top lp]} { fail "no PMOS of load sky130_fd_sc_hd__inv_1_3 in the extraction" }
    if {![regexp -line {^X\S+ (sky130_fd_sc_hd__inv_1_3\.Y) \1 VSSC VSS sky130_fd_pr__nfet_01v8 .*$} $top ln]} { fail "no NMOS of load sky130_fd_sc_hd__inv_1_3 in the extraction" }
    if {![regexp -line {^X\S+ tubias_pair_0\.xp VREF VDDC VDD \S+ .* mult=48 m=48$} $top rp]} { fail "no replica line of 48 fingers in the extraction" }
    set newload "XP9 [join [lrange [split [string map {sky130_fd_sc_hd__inv_1_3.Y sky130_fd_sc_hd__inv_1_9.Y} $lp]] 1 end]]"
    set cases [list \
        "a load's PMOS gone" [list [string map [list $lp\n ""] $top] tubias_top $p $pre $counts] "holds 3 loads" \
        "a fifth load" [list [string map [list $lp\n "$lp\n$newload\n"] $top] tubias_top $p $pre $counts] "holds 5 loads" \
        "a load with two PMOS" [list [string map [list $lp\n "$lp\nXP99 [join [lrange [split $lp] 1 end]]\n"] $top] tubias_top $p $pre $counts] "has 2 PMOS" \
        "the replica one finger short" [list [string map [list $rp [string map {mult=48 mult=47 m=48 m=47} $rp]] $top] tubias_top $p $pre $counts] "VDDS of tubias_top's extraction finds 47" \
        "the replica one finger long" [list [string map [list $rp [string map {mult=48 mult=49 m=48 m=49} $rp]] $top] tubias_top $p $pre $counts] "VDDS of tubias_top's extraction finds 49" \
        "the replica's gate on the OTA" [list [string map [list $rp [string map {" VREF VDDC " " tubias_ota_0.sky130_fd_sc_hd__inv_1_0.Y VDDC "} $rp]] $top] tubias_top $p $pre $counts] "lies on two cuts" \
        "the OTA one PMOS short of its own extraction" [list $top tubias_top $p $pre [dict replace $counts ota_p [expr {[dict get $counts ota_p] + 1}]]] "VOTA of tubias_top's extraction finds [dict get $counts ota_p]" \
        "the OTA one PMOS over its own extraction" [list $top tubias_top $p $pre [dict replace $counts ota_p [expr {[dict get $counts ota_p] - 1}]]] "VOTA of tubias_top's extraction finds [dict get $counts ota_p]" \
        "the reference's output one device over" [list $qtop tubias_top_ptat $p $qpre [dict replace $counts ref_out [expr {[dict get $counts ref_out] - 1}]]] "IRP of tubias_top_ptat's extraction finds [dict get $counts ref_out]" \
        "the reference's output one device short" [list $qtop tubias_top_ptat $p $qpre [dict replace $counts ref_out [expr {[dict get $counts ref_out] + 1}]]] "IRP of tubias_top_ptat's extraction finds [dict get $counts ref_out]" \
        "a cut's name already a node" [list [string map {tubias_pair_0.yb probe_vota} $top] tubias_top $p $pre $counts] "already has a node probe_vota" \
        "not flat" [list "$top\n.subckt extra a b\n.ends\n" tubias_top $p $pre $counts] "not flat" \
        "empty" [list "" tubias_top $p $pre $counts] "no subcircuit tubias_top" \
        "the other cell" [list $qtop tubias_top $p $pre $counts] "no subcircuit tubias_top" \
        "the pair's prefix wrong" [list $top tubias_top $p [dict replace $pre pair tubias_pair_7.] $counts] "holds 5 loads" \
        "the replica drain's net renamed" [list [string map {tubias_pair_0.xp tubias_pair_0.xq} $top] tubias_top $p $pre $counts] "VDDS of tubias_top's extraction finds 0" \
    ]
    set caught 0
    foreach {what call want} $cases {
        if {![catch {tubias::probe_extracted {*}$call} m]} { fail "$what: the cuts were made" }
        if {[string first $want $m] < 0} { fail "$what: '$m', not '$want'" }
        incr caught
    }
    # the schematic's: xschem's netlists, planted
    set sch [file join $::root build $name netlist schematic]
    set st [slurp [file join $sch tubias_top.spice]]
    set sq [slurp [file join $sch tubias_top_ptat.spice]]
    if {[catch {tubias::probe_schematic $st $sq 4} m]} { fail "the unplanted schematic: $m" }
    set scases [list \
        "the sense pins untied" [list [string map {"VDDC VSSC VDDC VSSC tubias_pair" "VDDC VSSC VDDS VSSS tubias_pair"} $st] $sq 4] "does not tie its sense pins" \
        "one load more than the call" [list $st $sq 3] "holds 4 loads, not 3" \
        "one load fewer than the call" [list $st $sq 5] "holds 4 loads, not 5" \
        "the OTA on VDD" [list [regsub -line {^(xXOTA INP INN OUT) VDDC } $st {\1 VDD }] $sq 4] "OTA's VPWR" \
        "no top" [list "" $sq 4] "no subcircuit tubias_pair" \
        "the reference off IREF" [list $st [string map {"VDD VSS IREF tubias_ptat" "VDD VSS IRX tubias_ptat"} $sq] 4] "not on IREF" \
    ]
    foreach {what call want} $scases {
        if {![catch {tubias::probe_schematic {*}$call} m]} { fail "$what: the cuts were made" }
        if {[string first $want $m] < 0} { fail "$what: '$m', not '$want'" }
        incr caught
    }
    note "$caught planted cuts stopped, each with its sentence"
}

# The benches' whole-block lines run on the schematic's own probe netlist (source sw) read what
# the schematic's cells read, at typical, for the 4-load configuration: the probes sit where the
# schematic's ammeters and sense pins sit. A planted copy with two cuts' ports swapped (load 1's
# VPWR and the OTA's) must read otherwise.
proc test_post_layout_0_probe_schematic {} {
    set name tubias_n4
    set design [file join $::root designs $name]
    set b [file join $::root build $name]
    set benches {op psrr lg op_ptat lg_ptat}
    set plant [file join $::tbuild probe_swap]
    file delete -force $plant
    file mkdir [file join $plant netlist]
    file copy [file join $b netlist schematic] [file join $plant netlist schematic]
    set f [file join $plant netlist schematic tubias_top_probe.spice]
    set t [slurp $f]
    if {![regsub -line {^(\.subckt tubias_top_probe .* )probe_vota probe_vl1 } $t {\1probe_vl1 probe_vota } t]} { fail "the schematic's probe netlist has no ports probe_vota probe_vl1 to swap" }
    spit $f $t
    set cmds {}
    foreach bench $benches {
        file delete -force [file join $b sw tt_27_nom $bench.res]
        lappend cmds [list tclsh [file join $::root sim run.tcl] bench $design $b tt_27_nom $bench short sw]
    }
    lappend cmds [list tclsh [file join $::root sim run.tcl] bench $design $plant tt_27_nom op short sw]
    foreach c $cmds r [run_parallel $cmds] {
        lassign $r rc msg
        if {$rc} { fail "[lrange $c 3 end]: $msg" }
    }
    set n 0
    foreach bench $benches {
        set s [file join $b tt_27_nom $bench.res]
        if {![file exists $s]} { fail "no schematic result $s (test_short_form runs it)" }
        foreach line [split [string trim [slurp $s]] \n] {
            lassign $line k v
            if {$k in {sim_seconds sim_reused}} { continue }
            set w [post_res [file join $b sw tt_27_nom $bench.res] $k]
            if {![string is double -strict $v] || ![string is double -strict $w]} { fail "$bench $k: schematic '$v', whole-block lines '$w'" }
            if {abs($w - $v) > 1e-4 * max(abs($v), 1e-3)} { fail "$bench $k: the whole-block lines read $w, the schematic's cells $v" }
            incr n
        }
    }
    set moved {}
    foreach k {iota iload_min iload_max} {
        set v [post_res [file join $b tt_27_nom op.res] $k]
        set w [post_res [file join $plant sw tt_27_nom op.res] $k]
        if {![string is double -strict $w] || abs($w - $v) > 1e-4 * abs($v)} { lappend moved "$k $v -> $w" }
    }
    if {![llength $moved]} { fail "the probe netlist with load 1's and the OTA's ports swapped reads what the schematic reads" }
    note "$n figures of [join $benches {, }] at tt_27_nom: the whole-block lines on the schematic's probe netlist read the schematic's cells' to 1e-4; two ports swapped: [join $moved {; }]"
}

# The block's section of a bench must be whole for the runner to put the extraction in its place:
# a bench without its *@END line, or without its *@WHOLE lines, stops the run
proc test_post_layout_0_block_lines {} {
    set name tubias_n4
    set b [file join $::root build $name]
    foreach {what edit} {
        "no *@END" {regsub -line {^\*@END$} $t "" t}
        "no *@WHOLE lines" {regsub -all -line {^\*@WHOLE .*$} $t "" t}
        "two *@SCHEMATIC" {regsub -line {^(\*@SCHEMATIC.*)$} $t "\\1\n\\1" t}
    } {
        set d [file join $::tbuild block_lines design]
        file delete -force [file dirname $d]
        file mkdir [file dirname $d]
        file copy [file join $::root designs $name] $d
        set f [file join $d bench op.spice]
        set t [slurp $f]
        if {![eval $edit]} { fail "$what: the op bench has no line to change" }
        spit $f $t
        foreach source {cx schematic} {
            lassign [run tclsh [file join $::root sim run.tcl] bench $d $b tt_27_nom op short $source] rc msg
            if {!$rc || [string first "is not one *@SCHEMATIC ... *@END section" $msg] < 0} { fail "$what, $source: the run went on ($rc: $msg)" }
        }
    }
    note "a bench whose block section is broken stops the run, on the schematic and on the extraction"
}

proc test_post_layout_1_short_form {} {
    set jobs [string trim [exec nproc]]
    set mks {}
    foreach cfg [lsort [glob -directory [file join $::root configs] *.args]] {
        set name [file rootname [file tail $cfg]]
        set b [file join $::root build $name]
        foreach c {tubias_top_probe tubias_top_ptat_probe tubias_ota tubias_ptat} {
            if {![file exists [file join $b layout pexc $c.spice]]} { fail "$name: no extracted netlist $c (test_layout extracts it)" }
        }
        if {![file exists [file join $b check_short.tsv]]} { fail "$name: no schematic results (test_short runs them)" }
        file delete -force [file join $b cx]
        lassign [run tclsh [file join $::root sim run.tcl] plan [file join $::root designs $name] $b short cx] rc msg
        if {$rc} { fail "$name: $msg" }
        lappend mks -f [file join $b cx_short.mk]
    }
    set t0 [clock seconds]
    lassign [run make -s -j$jobs {*}$mks all] rc out
    if {$rc} { fail "post-layout benches failed:\n$out" }
    note "post-layout short form, 3 configurations: [expr {[clock seconds] - $t0}] s wall on $jobs jobs"
    set bad {}
    foreach cfg [lsort [glob -directory [file join $::root configs] *.args]] {
        set name [file rootname [file tail $cfg]]
        foreach spec {spec.tsv ptat.tsv} {
            lassign [run tclsh [file join $::root check check.tcl] [file join $::root spec $spec] [file join $::root build $name] short --source cx] rc out
            puts "== $name, spec/$spec (the whole block extracted; schematic in brackets)\n$out"
            if {$rc} { lappend bad "$name ($spec)" }
        }
    }
    if {[llength $bad]} { fail "rows fail after extraction for: $bad" }
}

# The R+C extraction of the 4-load configuration's whole block against its C-only extraction, at
# typical: the operating point, the rejection and both loops. The wiring's resistance, in series
# between each rail's pin and the pass device, the capacitors and the cells, carries nA: its IR
# drop is microvolts, so every DC figure must agree to the bounds below (each about ten times
# the difference seen when they were set, and far below any row's margin); at 100 kHz and at the
# loop's crossover the same resistance sits in series with the decoupling and the Miller
# capacitors and moves the AC figures, by as much as 3.8 dB of VSSctrl rejection at 100 kHz, 4 dB
# of the VSSctrl loop's gain margin and 3.2 degrees of its phase margin when they were set: those
# must agree within a factor of 2 (6 dB) of the rail's ripple at 100 kHz and of the loop gain at
# the phase crossover, 1 dB of the least rejection, 5 degrees of phase margin and 20 % of
# crossover frequency, and every R+C figure must hold its row's limit (spec/spec.tsv; a row on
# the list, rej_dc, is held by the check as listed). The C-only netlist is what every corner
# runs (each R+C bench takes 20 to 100 times as long).
# are figures R and C farther apart than BOUND (a number in their unit, or rFRACTION of C)?
proc post_apart {r c bound} {
    set lim [expr {[string match r* $bound] ? [string range $bound 1 end] * abs($c) : $bound}]
    return [expr {abs($r - $c) > $lim}]
}

proc test_post_layout_2_resistance {} {
    # the comparison, planted: just past each kind of bound on each side is apart, just inside is not
    foreach {r c bound want} {
        10.051 10 0.05 1   9.949 10 0.05 1   10.049 10 0.05 0   9.951 10 0.05 0
        12.1 10 r0.2 1     7.9 10 r0.2 1     11.9 10 r0.2 0     8.1 10 r0.2 0
        -7.9 -10 r0.2 1    -12.1 -10 r0.2 1
    } {
        if {[post_apart $r $c $bound] != $want} { fail "post_apart $r $c $bound is not $want" }
    }
    set name tubias_n4
    set b [file join $::root build $name]
    foreach c {tubias_top_probe} {
        if {![file exists [file join $b layout pex $c.spice]]} { fail "$name: no R+C netlist $c (test_layout extracts it)" }
    }
    # the corner of the short form where the C-only extraction reads the least rejection (row
    # rej_min), whose R+C figure is held to the rows too
    set weak ""
    foreach d [glob -nocomplain -directory [file join $b cx] -type d *] {
        set v [post_res [file join $d psrr.res] rej_vddc_min]
        if {[string is double -strict $v] && ($weak eq "" || $v < $wv)} { set weak [file tail $d]; set wv $v }
    }
    if {$weak eq ""} { fail "$name: no C-only psrr result of the short form (test_post_layout_1_short_form runs it)" }
    set rules ""
    set all {}
    foreach {corner bench} [list tt_27_nom op tt_27_nom psrr tt_27_nom lg $weak psrr] {
        set r [file join $b rcx $corner $bench.res]
        file delete -force $r
        lappend all $r
        append rules "$r:\n\t@tclsh [file join $::root sim run.tcl] bench [file join $::root designs $name] $b $corner $bench short rcx\n"
    }
    spit [file join $b rcx_typical.mk] "all: [join $all]\n$rules"
    set t0 [clock seconds]
    lassign [run make -s -j[string trim [exec nproc]] -f [file join $b rcx_typical.mk] all] rc out
    if {$rc} { fail "R+C benches failed:\n$out" }
    # bench key absolute-bound (in the key's unit) or relative bound (r: a fraction)
    set bounds {
        op iload_dev 0.05 op ipair 0.5 op ota_vos 0.01 op vddc 1e-4 op vssc 1e-4 op headroom 0.1
        psrr rej_vddc_dc 0.05 psrr rej_vssc_dc 0.05 lg a0_p 0.2 lg a0_n 0.2
        psrr rej_vddc_100k 6 psrr rej_vssc_100k 6 psrr rej_vddc_min 1
        lg pm_p 5 lg pm_n 5 lg gm_p 6 lg gm_n 6 lg fc_p r0.2 lg fc_n r0.2
    }
    set line "R+C (C only) \[schematic\] at tt_27_nom, $name's whole block:"
    set bad {}
    foreach {bench key bound} $bounds {
        set r [post_res [file join $b rcx tt_27_nom $bench.res] $key]
        set c [post_res [file join $b cx tt_27_nom $bench.res] $key]
        set s [post_res [file join $b tt_27_nom $bench.res] $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $r] || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $c]} { lappend bad "$key: R+C '$r', C only '$c'"; continue }
        if {[post_apart $r $c $bound]} { lappend bad "$key: R+C $r against C only $c, more than $bound apart" }
        append line " $key [format %.5g $r] ([format %.5g $c]) \[[format %.5g $s]\]"
    }
    note "$line ([expr {[clock seconds] - $t0}] s)"
    if {[llength $bad]} { fail [join $bad {; }] }
    # every row these benches hold, on the R+C figures (limits read from spec/spec.tsv)
    set held {}
    set listed [lmap u [tubias::unmet::read [file join $::root spec unmet.tsv]] {
        expr {[dict get $u design] in [list * $name] && [dict get $u status] eq "unmet" ? [dict get $u row] : [continue]}
    }]
    foreach r [read_tsv [file join $::root spec spec.tsv]] {
        if {![regexp {^(op|psrr|lg):(\w+)(@tt)?$} [dict get $r bench] -> bench key]} { continue }
        if {[dict get $r id] in $listed} { continue }
        set lim [tubias::spec_limit spec.tsv [dict get $r id]]
        if {[lindex $lim 0] eq "info"} { continue }
        set v [post_res [file join $b rcx tt_27_nom $bench.res] $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || ![tubias::limit_holds $lim $v]} { fail "with R+C, row [dict get $r id] ($key) reads '$v' against [dict get $r limit]" }
        lappend held [dict get $r id]
    }
    note "with R+C the rows [join $held {, }] hold at tt_27_nom"
    set held {}
    set line ""
    foreach r [read_tsv [file join $::root spec spec.tsv]] {
        if {![regexp {^psrr:(\w+)$} [dict get $r bench] -> key] || [dict get $r id] in $listed} { continue }
        set lim [tubias::spec_limit spec.tsv [dict get $r id]]
        set v [post_res [file join $b rcx $weak psrr.res] $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || ![tubias::limit_holds $lim $v]} { fail "with R+C at $weak, row [dict get $r id] ($key) reads '$v' against [dict get $r limit]" }
        append line " [dict get $r id] [format %.5g $v] ([format %.5g [post_res [file join $b cx $weak psrr.res] $key]])"
    }
    note "with R+C (C only) at $weak, where the C-only short form reads the least rejection:$line"
}

# The study's table summed up: dict loop -> its gain margins apart, least first; the most the
# phase margins lie apart (deg); the most the crossovers lie apart (%); the line of the least
# sense-pin gain margin
proc lg_break_summary {rows} {
    set apart {VDDctrl {} VSSctrl {}}
    set dpm 0; set dfc 0; set least ""
    foreach r $rows {
        dict lappend apart [dict get $r loop] [dict get $r gm_apart]
        set dpm [expr {max($dpm, abs([dict get $r pm_amp] - [dict get $r pm_sense]))}]
        set dfc [expr {max($dfc, abs([dict get $r fc_amp_khz] / [dict get $r fc_sense_khz] - 1) * 100)}]
        if {$least eq "" || [dict get $r gm_sense] < [dict get $least gm_sense]} { set least $r }
    }
    dict for {k v} $apart { dict set apart $k [lsort -real $v] }
    return [list $apart $dpm $dfc $least]
}

# Where the loop-gain probe breaks the loop (README, "Design choices", sense pins): the committed
# study (doc/devdata/lg_break.tsv, make lg-break) is what analysis/lg_break.tcl gives today on the
# 4-load configuration's whole block, and the README's figures are the table's: the sense pins
# read the lower gain margin at every line, the phase margins and crossovers agree within what
# the README says, and the least sense-pin gain margin is the one it quotes
proc test_post_layout_3_lg_break {} {
    set doc [file join $::root doc devdata lg_break.tsv]
    set rows [read_tsv $doc]
    set out [file join $::tbuild lg_break.tsv]
    file delete -force $out
    lassign [run tclsh [file join $::root analysis lg_break.tcl] [file join $::root build] $out tubias_n4] rc msg
    if {$rc} { fail "lg_break.tcl: $msg" }
    set again {}
    foreach r [read_tsv $out] { dict set again [dict get $r design],[dict get $r corner],[dict get $r loop] $r }
    set n 0
    foreach r $rows {
        set k [dict get $r design],[dict get $r corner],[dict get $r loop]
        if {[dict get $r design] ne "tubias_n4"} { continue }
        if {![dict exists $again $k]} { fail "the rerun has no line $k" }
        foreach c {pm_sense gm_sense pm_amp gm_amp} {
            set a [dict get $r $c]; set b [dict get [dict get $again $k] $c]
            if {abs($a - $b) > 0.02 * abs($a)} { fail "$k $c: committed $a, today $b" }
        }
        incr n
    }
    if {$n != 10} { fail "the committed table holds $n lines of tubias_n4, not 10 (5 corners, 2 loops)" }
    if {[llength $rows] != 30} { fail "the committed table holds [llength $rows] lines, not 30" }
    # the summary, planted: two unequal tables in both orders give the same least and most
    set a {design a corner c1 loop VDDctrl pm_sense 70 gm_sense 20 fc_sense_khz 1 pm_amp 70.5 gm_amp 21 fc_amp_khz 1.01 gm_apart 1}
    set b {design b corner c2 loop VDDctrl pm_sense 60 gm_sense 25 fc_sense_khz 2 pm_amp 61 gm_amp 28 fc_amp_khz 1.9 gm_apart 3}
    foreach order [list [list $a $b] [list $b $a]] {
        lassign [lg_break_summary $order] ap dpm dfc least
        if {[dict get $ap VDDctrl] ne {1 3} || $dpm != 1.0 || abs($dfc - 5.0) > 1e-9 || [dict get $least gm_sense] != 20} { fail "lg_break_summary of two lines reads [list $ap $dpm $dfc] and the least [dict get $least gm_sense]" }
    }
    # the README's figures, from the table
    lassign [lg_break_summary $rows] apart dpm dfc least
    foreach r $rows {
        foreach c {pm_sense gm_sense fc_sense_khz pm_amp gm_amp fc_amp_khz gm_apart} {
            if {![regexp {^[-+]?[0-9.]+$} [dict get $r $c]]} { fail "[dict get $r design] [dict get $r corner] $c: '[dict get $r $c]' is no figure" }
        }
    }
    set readme [slurp [file join $::root README.md]]
    set want {}
    foreach {loop fmt} {VDDctrl %.1f VSSctrl %.2g} {
        set l [dict get $apart $loop]
        if {[lindex $l 0] < 0} { fail "$loop: the amplifier's input reads a lower gain margin than the sense pins somewhere ([lindex $l 0] dB)" }
        lappend want "[format %.1f [lindex $l 0]] to [format $fmt [lindex $l end]] dB higher on the $loop loop"
    }
    lappend want "phase margin within [format %.1f $dpm]°" "crossover within [format %.1f $dfc] %" "least sense-pin gain margin is [dict get $least gm_sense] dB"
    foreach w $want {
        if {[string first $w [regsub -all {\s+} $readme " "]] < 0} { fail "the README does not say '$w', which the table gives" }
    }
    note "lg_break: tubias_n4's 10 lines again within 2 %; the README's [llength $want] figures are the table's ([join $want {; }])"
}
