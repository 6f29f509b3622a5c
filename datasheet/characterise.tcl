#!/usr/bin/env tclsh
# Full characterisation of one design beyond the check: process-only and mismatch-only
# Monte Carlo of the controlled and the uncontrolled OTA, loop-gain and rejection curves
# at the extreme corners, load current and GBW over temperature at every process corner.
#   characterise.tcl DESIGN_DIR BUILD_DIR JOBS ?RUNS? ?BATCHES? ?PARTS? ?SLEW_RUNS?
# RUNS: Monte Carlo runs of each kind (default 200), split into BATCHES ngspice processes
# (default JOBS) with fixed seeds, each loading the models once. PARTS: all (default) or
# mc (the Monte Carlo only: the short form of CI). SLEW_RUNS: the runs of each kind that
# also measure the slew (default 50; its transient costs ten times the rest of a run). Every deck goes through
# sim/run.tcl bench (placeholders, .spiceinit, one thread); the extra benches are made by
# lib/tubias/cace.tcl from the benches of sim/. Results: BUILD_DIR/char/ (a result newer
# than its bench is kept: a second run redoes only what changed).
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit

proc die {msg} { puts stderr "characterise.tcl: $msg"; exit 1 }

lassign $argv design build jobs runs batches parts slew
if {$parts eq ""} { set parts all }
if {$slew eq ""} { set slew 50 }
if {$parts ni {all mc}} { die "PARTS is all or mc, not '$parts'" }
if {![string is integer -strict $jobs] || $jobs < 1} { die "usage: characterise.tcl DESIGN_DIR BUILD_DIR JOBS ?RUNS? ?BATCHES?" }
if {$runs eq ""} { set runs 200 }
if {$batches eq ""} { set batches $jobs }
if {![string is integer -strict $runs] || $runs < 2 || ![string is integer -strict $batches]} { die "RUNS (at least 2) and BATCHES are counts" }
set batches [expr {max(1, min($batches, $runs))}]
set design [file normalize $design]
set build [file normalize $build]
set p [tubias::read_design $design]
set c [tubias::cace_corners]
set typ [dict get $c typical]
set run_tcl [file join $root sim run.tcl]
set seeds {process 101 mismatch 201}

#---- the extra benches, in a design folder of their own beside the real one ----
set char [file join $build char]
set xd [file join $char design]
file mkdir [file join $xd bench]
# a template is rewritten only when it changes, so that results still valid are kept
proc put {path text} {
    if {![file exists $path] || [slurp $path] ne $text} { spit $path $text }
}
foreach sub {xschem ref tubias.design} {
    if {![file exists [file join $xd $sub]]} { file link -symbolic [file join $xd $sub] [file join $design $sub] }
}
put [file join $xd bench op.spice] [tubias::bench_op $p]
put [file join $xd bench lg_wave.spice] [tubias::bench_lg_wave $p]
put [file join $xd bench psrr_wave.spice] [tubias::bench_psrr_wave $p]
set per [expr {int(ceil(double($runs) / $batches))}]
set mcjobs {}
foreach kind {process mismatch} {
    set left $runs
    for {set b 0} {$left > 0} {incr b} {
        set n [expr {min($per, $left)}]
        set name mc_${kind}_$b
        set sl [expr {min($n, int(ceil(double($slew) / $batches)))}]
        put [file join $xd bench $name.spice] [tubias::bench_mcchar $p $kind [expr {[dict get $seeds $kind] + $b}] $n $sl]
        lappend mcjobs [list $xd $char $typ $name $n]
        incr left -$n
    }
}

#---- the job list: {design build corner bench runs} ----
# a result newer than its template (and than the typical operating point it may read) is kept
proc fresh {d b corner bench} {
    set res [file join $b $corner $bench.res]
    return [expr {[file exists $res] && [file mtime $res] >= [file mtime [file join $d bench $bench.spice]]}]
}
set jobs_list {}
# Monte Carlo first: the longest
foreach j $mcjobs {
    if {![fresh {*}[lrange $j 0 3]]} { lappend jobs_list $j }
}
foreach corner [expr {$parts eq "all" ? {ss_0_low tt_27_nom ff_80_high} : {}}] {
    foreach bench {lg_wave psrr_wave} {
        if {![fresh $xd $char $corner $bench]} { lappend jobs_list [list $xd $char $corner $bench 0] }
    }
}
# over temperature at every process corner, nominal supply: results of the full form
foreach pr [expr {$parts eq "all" ? [dict get $c processes] : {}}] {
    foreach t [dict get $c temperatures] {
        foreach b {op ota ota_fixed} {
            # in char/ (the design's own benches): other runs in the build tree (make
            # sim-*, make test) remove and rewrite the results of BUILD_DIR/<corner>
            if {[fresh $design $char ${pr}_${t}_nom $b]} { continue }
            # the typical operating point ran first (the fixed rails come from it)
            if {$b eq "op" && "${pr}_${t}_nom" eq $typ} { continue }
            lappend jobs_list [list $design $char ${pr}_${t}_nom $b 0]
        }
    }
}

#---- a pool of JOBS processes, with progress ----
set t0 [clock milliseconds]
proc elapsed {} { return [expr {([clock milliseconds] - $::t0) / 1000.0}] }
proc hms {s} { set s [expr {int(round($s))}]; return [format "%d:%02d:%02d" [expr {$s / 3600}] [expr {$s / 60 % 60}] [expr {$s % 60}]] }

set timing {}
proc start {job} {
    global run_tcl running
    lassign $job d b corner bench n
    # the extra outputs are appended to or written beside the result: start them afresh
    foreach f [glob -nocomplain [file join $b $corner $bench.res.runs] [file join $b $corner $bench.res*.wave]] { file delete $f }
    set ch [open |[list tclsh $run_tcl bench $d $b $corner $bench full 2>@1] r]
    fconfigure $ch -blocking 0
    set running($ch) [list $job [elapsed] ""]
    fileevent $ch readable [list reader $ch]
}
proc reader {ch} {
    global running
    append ::out($ch) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} msg]
    lassign $running($ch) job t
    unset running($ch)
    lassign $job d b corner bench n
    set dt [expr {[elapsed] - $t}]
    lappend ::timing [list $corner/$bench $n $dt]
    incr ::done
    if {$rc} { lappend ::failed "$corner/$bench: [string trim $::out($ch)]" }
    unset ::out($ch)
    set ::weight_done [expr {$::weight_done + [weight $job]}]
    progress "$corner/$bench [expr {$rc ? "FAILED" : "done"}] in [format %.0f $dt] s"
    set ::wake 1
}
# work estimate of a job, in units of one plain bench: a Monte Carlo run counts as ~1/4
proc weight {job} { lassign $job d b corner bench n; return [expr {$n > 0 ? 1.0 + $n / 4.0 : 1.0}] }
proc progress {what} {
    global total_w weight_done done jobs_list
    set el [elapsed]
    # Monte Carlo batches still running: count their finished runs from the log
    set w $weight_done
    foreach ch [array names ::running] {
        lassign $::running($ch) job
        lassign $job d b corner bench n
        if {$n > 0 && [file exists [file join $b $corner $bench.log]]} {
            set k [regexp -all {tubias-mc-run} [slurp [file join $b $corner $bench.log]]]
            set w [expr {$w + $k / 4.0}]
        }
    }
    set eta [expr {$w > 0 ? ($total_w - $w) * $el / $w : 0}]
    puts [format "  \[%d/%d jobs, %3.0f%%\] %s; elapsed %s, about %s left" $done [llength $jobs_list] [expr {100.0 * $w / $total_w}] $what [hms $el] [hms $eta]]
    flush stdout
}

set done 0
set failed {}
set weight_done 0.0
set total_w 0.0
foreach j $jobs_list { set total_w [expr {$total_w + [weight $j]}] }
set nmc [llength [lsearch -all -regexp $jobs_list {mc_(process|mismatch)_}]]
puts "characterise: [file tail $design]: $runs process and $runs mismatch Monte Carlo runs in [llength $mcjobs] batches ($nmc to run), [expr {[llength $jobs_list] - $nmc}] other benches to run, $jobs jobs"
# the typical operating point first: the uncontrolled OTA's rails come from it
foreach {d b} [list $xd $char] {
    if {[fresh $d $b $typ op]} { continue }
    if {[catch {exec tclsh $run_tcl netlist $d $b 2>@1} msg]} { die $msg }
    if {[catch {exec tclsh $run_tcl bench $d $b $typ op full 2>@1} msg]} { die $msg }
}
set queue $jobs_list
array set running {}
set last 0
while {[llength $queue] || [array size running]} {
    while {[llength $queue] && [array size running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    set wake 0
    after 1000 {set ::wake 1}
    vwait ::wake
    if {[elapsed] - $last >= 30} {
        set last [elapsed]
        set names {}
        foreach ch [array names running] {
            lassign [lindex $running($ch) 0] d b corner bench
            lappend names $corner/$bench
        }
        progress "running: [join $names {, }]"
    }
}
set wall [elapsed]
set lines [list [join {job runs seconds} \t]]
foreach t $timing { lappend lines [join [list [lindex $t 0] [lindex $t 1] [format %.1f [lindex $t 2]]] \t] }
lappend lines "wall\t-\t[format %.1f $wall]" "jobs\t-\t$jobs"
spit [file join $char timing.tsv] [join $lines \n]\n
set mc_s 0.0; set mc_n 0
foreach t $timing { if {[lindex $t 1] > 0} { set mc_s [expr {$mc_s + [lindex $t 2]}]; incr mc_n [lindex $t 1] } }
puts "characterise: [file tail $design] done in [hms $wall] on $jobs jobs; Monte Carlo [format %.2f [expr {$mc_n ? $mc_s / $mc_n : 0}]] s per run (one process per batch, models loaded once)"
if {[llength $failed]} { puts "characterise: failed:\n  [join $failed "\n  "]"; exit 1 }
