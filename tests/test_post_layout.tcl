# After extraction: the short form of every bench runs again on the netlists
# extracted from each configuration's layout (build/<name>/layout, drawn and extracted by
# test_layout), and every row is held against the spec beside the schematic's figure: the
# pair's rows, and the PTAT reference's and those of the block fed by it (its extraction too).
# The benches run on the flat extraction with every capacitance (parallel identical
# devices merged, as the schematic writes them); the flat R+C extraction of the 4-load
# design runs the operating-point and rejection benches at typical too, to show what the
# wiring resistance adds (nothing at these currents, to the digits shown).

source [file join $::root lib tubias spec.tcl]

proc post_res {path key} {
    if {![file exists $path]} { return "" }
    foreach line [split [string trim [slurp $path]] \n] {
        if {[lindex $line 0] eq $key} { return [lindex $line 1] }
    }
    return ""
}

proc test_post_layout_1_short_form {} {
    set jobs [string trim [exec nproc]]
    set mks {}
    foreach cfg [lsort [glob -directory [file join $::root configs] *.args]] {
        set name [file rootname [file tail $cfg]]
        set b [file join $::root build $name]
        if {![file exists [file join $b layout pexc tubias_pair.spice]]} { fail "$name: no extracted netlist (test_layout extracts it)" }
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
            puts "== $name, spec/$spec (extracted; schematic in brackets)\n$out"
            if {$rc} { lappend bad "$name ($spec)" }
        }
    }
    if {[llength $bad]} { fail "rows fail after extraction for: $bad" }
}

proc test_post_layout_2_resistance {} {
    set name tubias_n4
    set b [file join $::root build $name]
    if {![file exists [file join $b layout pex tubias_pair.spice]]} { fail "$name: no R+C netlist (test_layout extracts it)" }
    set rules ""
    set all {}
    foreach bench {op psrr} {
        set r [file join $b rcx tt_27_nom $bench.res]
        file delete -force $r
        lappend all $r
        append rules "$r:\n\t@tclsh [file join $::root sim run.tcl] bench [file join $::root designs $name] $b tt_27_nom $bench short rcx\n"
    }
    spit [file join $b rcx_typical.mk] "all: [join $all]\n$rules"
    set t0 [clock seconds]
    lassign [run make -s -j[string trim [exec nproc]] -f [file join $b rcx_typical.mk] all] rc out
    if {$rc} { fail "R+C benches failed:\n$out" }
    set rows {iload_dev op iload_dev ota_vos op ota_vos rej_vddc_dc psrr rej_vddc_dc rej_vddc_100k psrr rej_vddc_100k rej_vddc_min psrr rej_vddc_min}
    set line "R+C (C only) \[schematic\] at tt_27_nom, $name:"
    set bad {}
    foreach {label bench key} $rows {
        set r [post_res [file join $b rcx tt_27_nom $bench.res] $key]
        set c [post_res [file join $b cx tt_27_nom $bench.res] $key]
        set s [post_res [file join $b tt_27_nom $bench.res] $key]
        if {$r eq "" || $r eq "nan"} { lappend bad "$label missing" ; continue }
        append line " $label [format %.3g $r] ([format %.3g $c]) \[[format %.3g $s]\]"
    }
    note "$line ([expr {[clock seconds] - $t0}] s)"
    if {[llength $bad]} { fail [join $bad {; }] }
    # the same limits hold with the wiring resistance: the rows at 100 kHz and over frequency,
    # and the systematic error at typical (limits read from spec/spec.tsv)
    foreach row {rej_100k rej_min sys_err} {
        set r [tubias::spec_row spec.tsv $row]
        regexp {^(\w+):(\w+)} [dict get $r bench] -> bench key
        set lim [tubias::spec_limit spec.tsv $row]
        set v [post_res [file join $b rcx tt_27_nom $bench.res] $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || ![tubias::limit_holds $lim $v]} { fail "with R+C, row $row ($key) reads '$v' against [dict get $r limit]" }
    }
}
