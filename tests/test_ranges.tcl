# The generator's accepted ranges, simulated at their extremes: each corner call of the
# ranges (lowest and highest Iref with the fewest and the most loads the pass-current bound
# allows, narrowest and widest pass device, Miller capacitor at both ends of its ratio)
# must hold the rows that bound the ranges at the extreme corners (slow-cold-low, where the
# margins and the rejection's dip are smallest, and fast-hot-high, where start-up is slowest).
# The PTAT reference of each call (its resistor scales as 1/iref) is held there too, and at
# typical against its design value.

set ::range_calls {
    lo_few  {iref 0.75n nload 4   wpass 1u  cmiller 3p}
    lo_many {iref 0.75n nload 113 wpass 20u cmiller 6p}
    hi_few  {iref 1.05n nload 4   wpass 1u  cmiller 4.2p}
    hi_many {iref 1.05n nload 66  wpass 20u cmiller 7p}
}
# rows held here, by their ids in the spec tables (bench, key and limit read from there)
set ::range_rows {iload headroom ipair pm_vdd pm_vss rej_100k rej_min startup ptat_target ptat_su}
source [file join $::root lib tubias spec.tcl]

# the bench, key and limit of spec row ID (spec/spec.tsv, else spec/ptat.tsv)
proc range_row {id} {
    foreach table {spec.tsv ptat.tsv} {
        if {[catch {tubias::spec_row $table $id} r]} { continue }
        if {![regexp {^(\w+):(\w+)(@tt)?$} [dict get $r bench] -> bench key]} { fail "row $id: bench '[dict get $r bench]' does not read" }
        return [list $bench $key [tubias::spec_limit $table $id]]
    }
    fail "no row $id in the spec tables"
}
set ::range_corners {ss_0_low ff_80_high}
# the calls whose PTAT reference is held: one per iref extreme (the reference depends on iref
# alone, so the other two calls have the same one)
set ::ptat_calls {lo_few hi_few}

proc range_value {res key} {
    foreach line [split [string trim [slurp $res]] \n] {
        if {[lindex $line 0] eq $key} { return [lindex $line 1] }
    }
    return nan
}

proc test_ranges_extremes {} {
    set jobs [string trim [exec nproc]]
    set base [file join $::tbuild ranges]
    file delete -force $base
    set all {}
    set rules ""
    # the calls side by side, each generated (with its layout: the generator refuses a call
    # whose drawn pair is over the area row, and these calls must be accepted) and netlisted
    set cmds {}
    foreach {name call} $::range_calls {
        set d [file join $base design_$name]
        set b [file join $base build_$name]
        lappend cmds [list sh -c {g=$0 r=$1 d=$2 b=$3; shift 3; tclsh "$g" "$@" && tclsh "$r" netlist "$d" "$b"} [file join $::root bin tubias] \
            [file join $::root sim run.tcl] $d $b {*}[concat {*}[lmap {k v} $call {list --$k $v}]] --out $d]
    }
    foreach {name call} $::range_calls r [run_parallel $cmds] {
        lassign $r rc msg
        if {$rc} { fail "$name: the generator refused an accepted call, or its netlist failed: $msg" }
    }
    foreach {name call} $::range_calls {
        set d [file join $base design_$name]
        set b [file join $base build_$name]
        foreach c $::range_corners {
            foreach bench [concat {op lg psrr startup} [expr {$name in $::ptat_calls ? {ptat ptat_su} : {}}]] {
                set r [file join $b $c $bench.res]
                lappend all $r
                # the start-up holds its end against op's operating point at its corner: after op
                set deps [expr {$bench eq "startup" ? [file join $b $c op.res] : ""}]
                append rules "$r: $deps\n\t@tclsh [file join $::root sim run.tcl] bench $d $b $c $bench\n"
            }
        }
        # the reference's resistor scales as 1/iref: its output at typical
        if {$name in $::ptat_calls} {
            set r [file join $b tt_27_nom ptat.res]
            lappend all $r
            append rules "$r:\n\t@tclsh [file join $::root sim run.tcl] bench $d $b tt_27_nom ptat\n"
        }
    }
    spit [file join $base ranges.mk] "all: [join $all]\n$rules"
    lassign [run make -s -j$jobs -f [file join $base ranges.mk] all] rc msg
    if {$rc} { fail "benches of the range extremes did not run: $msg" }
    set bad {}
    foreach {name call} $::range_calls {
        set line "$name:"
        foreach row $::range_rows {
            lassign [range_row $row] bench key lim
            if {[string match ptat* $bench] && $name ni $::ptat_calls} { continue }
            set vals {}
            foreach c $::range_corners {
                set v [range_value [file join $base build_$name $c $bench.res] $key]
                lappend vals [format %.3g $v]
                set ok [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] && [tubias::limit_holds $lim $v]}]
                if {!$ok} { lappend bad "$name $row $c = $v" }
            }
            append line " $row [join $vals /]"
        }
        note $line
    }
    lassign [range_row ptat_iout] bench key lim
    foreach name $::ptat_calls {
        set v [range_value [file join $base build_$name tt_27_nom $bench.res] $key]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v] || ![tubias::limit_holds $lim $v]} { lappend bad "$name ptat_iout tt_27_nom = $v" }
        note "$name: PTAT reference at typical [format %.3g $v] % from mirror_k x iref"
    }
    if {[llength $bad]} { fail "rows fail at the range extremes: [join $bad {; }]" }
}
