#!/usr/bin/env tclsh
# The least favourable figure, over a fixed list of calls across the generator's accepted
# ranges (a sweep, not a bound), of the spec/unmet.tsv `*` lines of rows a call's parameters
# move: supply, rej_dc, sys_rej_dc, sys_ipair and sys_iload27
# -> doc/devdata/range_worst.tsv (each line's run column names this sweep).
#   range_worst.tcl run BUILD_DIR JOBS [CALL ...]
#   range_worst.tcl summary BUILD_DIR OUT_TSV
# run: each call of the fixed list below (all by default), written by bin/tubias into
# BUILD_DIR/<call>/design, netlisted by xschem into BUILD_DIR/<call>/build, and each row's bench
# (spec/spec.tsv or spec/ptat.tsv, column bench) run on the schematic at the row's corners:
# supply at every low-supply corner the short form runs it at, rej_dc at {ss,sf,fs}_0_low and
# ss_0_nom, sys_rej_dc at ss_0_low with R nominal, low and high, sys_ipair and sys_iload27 (the
# fed block's op bench) at 80 °C with R low, at fs and high supply, ff and high supply, fs and
# nominal supply (the reference's largest current). The calls of `confirm` run
# their row's bench at every corner the full form runs it at too; the calls of `extract` are
# drawn (layout/run.tcl all) and run their row's bench at the row's corners on the whole
# block's C-only extraction (source cx) as well. Benches through sim/run.tcl bench, at most JOBS
# at once (make -j), one ngspice thread each.
# summary: one line per row, call, corner and view (schematic or extracted) with the call's
# options and the row's figure (rej_vddc_dc in dB, the supply bench's vmin in V); it prints each
# row's least favourable call and corner for each view.
# The calls: the three configurations (configs/*.args), one parameter at a time from the
# 4-load configuration (iref 0.75 to 1.05 nA with cmiller 4.2 pF, the one value the whole iref
# range accepts; nload up to the most the pass current accepts at 1 nA with inv_1; wpass 1 to
# 20 um; cmiller 4 to 7 pF; the OTA's cell), the 16 corners of the box iref x nload x wpass x
# cmiller (each at both ends, nload's upper end the most accepted at that iref, cmiller's
# the ends cmiller/iref and the 3 to 7 pF range leave), the largest OTA cells at both iref
# ends, and three calls inside the box beside its least favourable corner. Every call is one the
# generator accepts (tubias::accepts, the area row included): the run stops on a refusal.
# Read as UTF-8 whatever the locale (see sim/run.tcl; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit tubias::read_tsv
source [file join $root sim corners.tcl]

proc die {msg} { puts stderr "range_worst: $msg"; exit 1 }

#---- the rows: where each is held, its least favourable side, the corners every call runs ----
# {row spec-table least-favourable corners}: least favourable is max (the largest figure), min
# or absmax (the farthest from 0, a row within ±); the bench and key come from the spec table
set rows {
    supply      {spec/spec.tsv max {}}
    rej_dc      {spec/spec.tsv min {ss_0_low sf_0_low fs_0_low ss_0_nom}}
    sys_rej_dc  {spec/ptat.tsv min {ss_0_low_rlow ss_0_low_rhigh ss_0_low}}
    sys_ipair   {spec/ptat.tsv max {fs_80_high_rlow ff_80_high_rlow fs_80_nom_rlow}}
    sys_iload27 {spec/ptat.tsv absmax {fs_80_high_rlow ff_80_high_rlow fs_80_nom_rlow}}
    startup     {spec/spec.tsv max {fs_80_low sf_0_high ss_0_high sf_27_high}}
    sys_startup {spec/ptat.tsv max {fs_80_low_rhigh sf_0_high ss_0_high sf_27_high sf_0_high_rhigh ss_0_high_rhigh}}
}
# the rows of the start-up grid below run at their corners on the grid's calls only
set grid_rows {startup sys_startup}

#---- the calls ----
set calls {}
foreach f [lsort [glob -directory [file join $root configs] *.args]] {
    lappend calls [file rootname [file tail $f]] [string trim [slurp $f]]
}
# one parameter at a time from the 4-load configuration (--iref 1n --nload 4 --wpass 2u --cmiller 4p)
foreach i {0.75 0.85 0.95 1 1.05} {
    lappend calls iref$i "--iref ${i}n --nload 4 --wpass 2u --cmiller 4.2p"
}
foreach n {16 32 72} {
    lappend calls nload$n "--iref 1n --nload $n --wpass 2u --cmiller 4p"
}
foreach w {1 4 8 20} {
    lappend calls wpass$w "--iref 1n --nload 4 --wpass ${w}u --cmiller 4p"
}
foreach c {5.5 7} {
    lappend calls cmiller$c "--iref 1n --nload 4 --wpass 2u --cmiller ${c}p"
}
foreach k {4 12} {
    lappend calls ota$k "--iref 1n --nload 4 --wpass 2u --cmiller 4p --ota inv_$k"
}
# the box's corners: at 0.75 nA nload 4 to 113 and cmiller 3 to 6 pF, at 1.05 nA nload 4 to 66
# and cmiller 4.2 to 7 pF (the pass current, (nload + 5 + 48) x iref, at most 125 nA)
foreach {i nmax clo chi} {0.75 113 3 6 1.05 66 4.2 7} {
    foreach n [list 4 $nmax] { foreach w {1 20} { foreach c [list $clo $chi] {
        lappend calls box_${i}_${n}_${w}_$c "--iref ${i}n --nload $n --wpass ${w}u --cmiller ${c}p"
    } } }
}
# the largest OTA cells: inv_16 at 0.75 nA (with its most loads, 38, at both ends of cmiller; and
# the fixed list's k16, 10 loads at 6 pF/nA), inv_6 at 0.75 nA and 3 pF on a rail of 34 and 43
# unit loads (the longer MSQ's slowest recoveries), 38 and 39 loads beside the 44 units from
# which MSQ stays at boost_l, inv_12 at 1.05 nA (4 loads;
# with a 20 um pass device the area row refuses it, 0.015060 mm², and 8 um is drawn instead)
foreach {id a} {
    ota16_0.75_38_1  {--iref 0.75n --nload 38 --wpass 1u --cmiller 3p --ota inv_16}
    ota16_0.75_38_20 {--iref 0.75n --nload 38 --wpass 20u --cmiller 3p --ota inv_16}
    ota16_0.75_38_1_6 {--iref 0.75n --nload 38 --wpass 1u --cmiller 6p --ota inv_16}
    ota16_0.75_10_6.5_4.5 {--iref 0.75n --nload 10 --wpass 6.5u --cmiller 4.5p --ota inv_16}
    ota6_0.75_4_1_3  {--iref 0.75n --nload 4 --wpass 1u --cmiller 3p --ota inv_6}
    ota6_0.75_13_1_3 {--iref 0.75n --nload 13 --wpass 1u --cmiller 3p --ota inv_6}
    ota6_0.75_13_20_3 {--iref 0.75n --nload 13 --wpass 20u --cmiller 3p --ota inv_6}
    n38_0.75_20_3    {--iref 0.75n --nload 38 --wpass 20u --cmiller 3p}
    n39_0.75_20_3    {--iref 0.75n --nload 39 --wpass 20u --cmiller 3p}
    ota12_1.05_4_1   {--iref 1.05n --nload 4 --wpass 1u --cmiller 4.2p --ota inv_12}
    ota12_1.05_4_8   {--iref 1.05n --nload 4 --wpass 8u --cmiller 4.2p --ota inv_12}
} { lappend calls $id $a }
# inside the box, beside its least favourable corner (1.05 nA, 4 loads, 20 um, 7 pF): more loads
# (the pass device's L falls from 3.78 to 2.29 um as the pass current grows past the pair's own
# 24 units) and a narrower pass device
foreach {id a} {
    in_1.05_16_20_7 {--iref 1.05n --nload 16 --wpass 20u --cmiller 7p}
    in_1.05_32_20_7 {--iref 1.05n --nload 32 --wpass 20u --cmiller 7p}
    in_1.05_4_12_7  {--iref 1.05n --nload 4 --wpass 12u --cmiller 7p}
} { lappend calls $id $a }

# The start-up grid: the fewest loads (4), whose rail the overshoot device MSQ locks into the
# relaxation cycle first (hand analysis section 6), at Miller capacitors and currents across the
# accepted ranges (the ratio from 4 to 8 pF/nA) and pass widths from 1 to 20 um; the start-up
# rows at the cycle's corners (cold or 27 °C, 1.98 V; R high for the fed block) and at the slowest
# recovery (fs, 80 °C, 1.62 V; R high); the three configurations and the calls above run them too
foreach {c i} {3 0.75 3.5 0.875 4 1 4.2 1.05 4.5 0.75 5 1 5.6 1.05 6 0.75} {
    foreach w {1 1.5 2 3 5 8 10 14 20} {
        lappend calls grid_${c}_${i}_$w "--iref ${i}n --nload 4 --wpass ${w}u --cmiller ${c}p"
    }
}

# the least favourable call of each row on the schematic (found by this sweep: the largest iref
# with the widest pass device; the supply row's figure, 10 mV steps, is the same for every call
# of iref 0.95 nA or more, and the 20 um pass device at 0.75 nA reads the most at fs_0_low),
# run at every corner the full form runs the row's bench at, to confirm the row's worst corner
set confirm {
    {supply box_1.05_4_20_7} {supply box_0.75_4_20_3}
    {rej_dc box_1.05_4_20_7}
    {sys_rej_dc box_1.05_4_20_7}
}
# calls drawn and run on the whole block's C-only extraction at the row's corners: the least
# favourable call of the rows, and the 4-load configuration beside it
set extract {
    {supply box_1.05_4_20_7} {rej_dc box_1.05_4_20_7} {sys_rej_dc box_1.05_4_20_7} {sys_ipair box_1.05_4_20_7}
    {sys_iload27 box_0.75_113_20_3} {startup box_0.75_113_1_3} {sys_startup box_0.75_113_1_3}
    {supply tubias_n4} {rej_dc tubias_n4} {sys_rej_dc tubias_n4} {sys_ipair tubias_n4} {sys_iload27 tubias_n4}
}

#---- helpers ----
# the row's bench and key (spec table column bench, BENCH:KEY)
proc row_bench {row} {
    global rows root
    set spec [lindex [dict get $rows $row] 0]
    foreach r [read_tsv [file join $root $spec]] {
        if {[dict get $r id] eq $row} {
            if {![regexp {^(\w+):(\w+)$} [dict get $r bench] -> b k]} { die "$row: bench '[dict get $r bench]' is not BENCH:KEY" }
            return [list $b $k]
        }
    }
    die "no row $row in $spec"
}
# the corners every call runs the row at; the supply row: where the short form runs its bench
proc row_corners {row} {
    global rows
    set cs [lindex [dict get $rows $row] 2]
    if {[llength $cs]} { return $cs }
    lassign [row_bench $row] b
    return [lmap c [corners_of short] {expr {[bench_runs short $c $b] ? $c : [continue]}}]
}
# every corner the full form runs the row's bench at
proc row_corners_full {row} {
    lassign [row_bench $row] b
    return [lmap c [corners_of full] {expr {[bench_runs full $c $b] ? $c : [continue]}}]
}
# {row view corners} the call CALL runs at
proc call_runs {call} {
    global rows confirm extract grid_rows
    set out {}
    foreach row [dict keys $rows] {
        # the start-up grid's calls run the start-up rows only
        if {[string match grid_* $call] && $row ni $grid_rows} { continue }
        set cs [row_corners $row]
        if {[lsearch -exact $confirm [list $row $call]] >= 0} {
            set cs [concat $cs [lmap c [row_corners_full $row] {expr {$c in $cs ? [continue] : $c}}]]
        }
        lappend out $row schematic $cs
        if {[lsearch -exact $extract [list $row $call]] >= 0} { lappend out $row extracted [row_corners $row] }
    }
    return $out
}
proc drawn {call} {
    global extract
    return [expr {[lsearch -exact -index 1 $extract $call] >= 0}]
}

#---- run ----
proc do_run {build jobs names} {
    global root calls
    file mkdir $build
    set t0 [clock seconds]
    # the designs, JOBS at a time (the generator decides the area row before it draws: 10 to 20 s)
    set cmds {}
    foreach id $names {
        set d [file join $build $id design]
        file delete -force $d
        lappend cmds [list tclsh [file join $root bin tubias] {*}[dict get $calls $id] --out $d]
    }
    foreach id $names r [tubias::run_parallel $cmds $jobs [file join $build .gen]] {
        lassign $r rc out
        if {$rc} { die "$id: the generator refused or failed: $out" }
        spit [file join $build $id call.args] "[dict get $calls $id]\n"
    }
    puts "range_worst: [llength $names] designs in [expr {[clock seconds] - $t0}] s"
    foreach id $names {
        if {[catch {exec tclsh [file join $root sim run.tcl] netlist [file join $build $id design] [file join $build $id build]} msg]} { die "$id: netlist: $msg" }
    }
    # the layouts of the calls run on the extraction
    set lay [lmap id $names {expr {[drawn $id] ? $id : [continue]}}]
    if {[llength $lay]} {
        set t1 [clock seconds]
        set cmds [lmap id $lay {list tclsh [file join $root layout run.tcl] all [file join $build $id design] [file join $build $id build layout]}]
        foreach id $lay r [tubias::run_parallel $cmds $jobs [file join $build .lay]] {
            lassign $r rc out
            if {$rc} { die "$id: layout/run.tcl all failed: $out" }
        }
        puts "range_worst: [llength $lay] layouts in [expr {[clock seconds] - $t1}] s"
    }
    # one make target per result; a start-up bench holds its end against the op bench of its
    # feed at the same corner (tubias::opref_bench), which runs first
    set targets {}
    set rules {}
    set deps {}
    foreach id $names {
        set d [file join $build $id design]
        set b [file join $build $id build]
        foreach {row view cs} [call_runs $id] {
            lassign [row_bench $row] bench
            foreach c $cs {
                set src [expr {$view eq "extracted" ? "cx" : "schematic"}]
                set r [file join $b {*}[expr {$src eq "cx" ? "cx" : ""}] $c $bench.res]
                if {$r in $targets} { continue }
                lappend targets $r
                set ob [tubias::opref_bench [slurp [file join $d bench $bench.spice]]]
                set dep ""
                if {$ob ne ""} {
                    set dep [file join $b {*}[expr {$src eq "cx" ? "cx" : ""}] $c $ob.res]
                    if {![dict exists $deps $dep]} {
                        dict set deps $dep 1
                        append rules "$dep:\n\t@tclsh [file join $root sim run.tcl] bench $d $b $c $ob full $src\n"
                    }
                }
                append rules "$r: $dep\n\t@tclsh [file join $root sim run.tcl] bench $d $b $c $bench full $src\n"
            }
        }
    }
    set mk [file join $build range_worst.mk]
    spit $mk "# generated by analysis/range_worst.tcl run\nall: [join $targets " \\\n  "]\n$rules"
    set t1 [clock seconds]
    # every result anew (a deck already run on the same netlists is taken from sim/run.tcl's reuse)
    foreach r [concat $targets [dict keys $deps]] { file delete -force $r }
    set rc [catch {exec make --no-print-directory -k -j$jobs -f $mk all >@ stdout 2>@ stderr}]
    puts "range_worst: [llength $targets] bench runs in [expr {[clock seconds] - $t1}] s on $jobs jobs; [llength $names] calls in [expr {[clock seconds] - $t0}] s"
    if {$rc} { die "a bench failed (make exit); see the logs under $build" }
}

#---- summary ----
proc do_summary {build out} {
    global calls rows
    set lines [list [join {row call options corner view figure} \t]]
    foreach row [dict keys $rows] {
        lassign [row_bench $row] bench key
        foreach view {schematic extracted} {
            dict for {id args} $calls {
                set b [file join $build $id build]
                if {![file isdirectory $b]} { continue }
                foreach {r v cs} [call_runs $id] {
                    if {$r ne $row || $v ne $view} { continue }
                    foreach c $cs {
                        set f [file join $b {*}[expr {$view eq "extracted" ? "cx" : ""}] $c $bench.res]
                        if {![file exists $f]} { die "$id: no result $f (the run did not finish)" }
                        if {![regexp -line "^$key (\\S+)\$" [slurp $f] -> x]} { die "$f: no line $key" }
                        lappend lines [join [list $row $id $args $c $view $x] \t]
                    }
                }
            }
        }
    }
    spit $out "[join $lines \n]\n"
    puts "range_worst: [expr {[llength $lines] - 1}] lines -> $out"
    foreach w [least_favourable $rows [lrange $lines 1 end]] {
        lassign $w row view ids c x
        set id [lindex $ids 0]
        puts "range_worst: $row, $view: least favourable $x at $c, call $id ([dict get $calls $id])[expr {[llength $ids] > 1 ? ", and [expr {[llength $ids] - 1}] more calls read it: [join [lrange $ids 1 end] {, }]" : ""}]"
    }
}

# The least favourable figure of each row and view over the lines of the summary (row, call,
# options, corner, view, figure, tab-separated): the largest for a row whose side in ROWS is
# max, the least for min, the farthest from 0 for absmax; a figure that is no number is the least
# favourable of all. Returns
# {row view calls corner figure} a row and view, CALLS every call that reads that figure (a tie:
# the supply row's 10 mV steps), CORNER the first's.
proc least_favourable {rows lines} {
    set worst {}
    foreach l $lines {
        lassign [split $l \t] row id - c view x
        set side [lindex [dict get $rows $row] 1]
        set k [expr {[string is double -strict $x] && $x == $x ? ($side eq "max" ? $x : $side eq "absmax" ? abs($x) : -$x) : "Inf"}]
        if {![dict exists $worst $row $view] || $k > [lindex [dict get $worst $row $view] 0]} {
            dict set worst $row $view [list $k [list $id] $c $x]
        } elseif {$k == [lindex [dict get $worst $row $view] 0] && $id ni [lindex [dict get $worst $row $view] 1]} {
            dict set worst $row $view [lreplace [dict get $worst $row $view] 1 1 [concat [lindex [dict get $worst $row $view] 1] $id]]
        }
    }
    set out {}
    dict for {row vs} $worst {
        dict for {view w} $vs { lappend out [list $row $view {*}[lrange $w 1 end]] }
    }
    return $out
}

# sourced by a test (tests/test_devdata.tcl): the procs only
if {[info exists ::range_worst_procs_only]} { return }
set argv [lassign $argv cmd]
switch $cmd {
    run {
        set argv [lassign $argv build jobs]
        if {$build eq "" || ![string is integer -strict $jobs] || $jobs < 1} { die "usage: range_worst.tcl run BUILD_DIR JOBS \[CALL ...\]" }
        set names [expr {[llength $argv] ? $argv : [dict keys $calls]}]
        foreach id $names { if {![dict exists $calls $id]} { die "no call '$id' (the list: [dict keys $calls])" } }
        do_run [file normalize $build] $jobs $names
    }
    summary {
        lassign $argv build out
        if {$out eq ""} { die "usage: range_worst.tcl summary BUILD_DIR OUT_TSV" }
        do_summary [file normalize $build] $out
    }
    default { die "usage: range_worst.tcl run BUILD_DIR JOBS \[CALL ...\] | summary BUILD_DIR OUT_TSV" }
}
