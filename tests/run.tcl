#!/usr/bin/env tclsh
# tubias tests: `make test` runs them all; `tclsh tests/run.tcl NAME...` runs some.
# Order matters: the cheap checks first, then the short form, then the planted faults.
source [file join [file dirname [info script]] lib.tcl]
set files {test_spec test_inputs test_regen test_schematic test_devdata test_layout test_short test_post_layout test_faults test_ranges test_cace}
set files [lmap f $files {expr {[file exists [file join $::root tests $f.tcl]] ? $f : [error "tests/$f.tcl is missing"]}}]
set only $argv
set failed {}
set passed 0
set t0 [clock seconds]
# arguments name test files (test_faults) or single tests (test_fault_no_miller)
foreach f $files {
    set path [file join $::root tests $f.tcl]
    source $path
    # in the order the file defines them: a later test may use what an earlier one built
    set order [lmap {- t} [regexp -all -inline -line {^proc (test_\w+) } [slurp $path]] {set t}]
    if {[lsort $order] ne [lsort [info procs test_*]]} { error "tests/$f.tcl: test procs not at the start of a line: [info procs test_*]" }
    foreach t $order {
        if {[llength $only] && $f ni $only && $t ni $only} { rename $t {}; continue }
        set s [clock seconds]
        puts "-- $f: $t"
        if {[catch {$t} msg opts]} {
            puts "   FAIL: $msg"
            if {[dict get $opts -errorcode] ne "TUBIAS_TEST"} { puts [dict get $opts -errorinfo] }
            lappend failed $t
        } else {
            puts "   pass ([expr {[clock seconds] - $s}] s)"
            incr passed
        }
        rename $t {}
    }
}
puts "tests: [expr {[clock seconds] - $t0}] s"
if {[llength $failed]} { puts "tests FAILED: $failed" }
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] ? 1 : 0}]
