#!/usr/bin/env tclsh
# tubias tests: `make test` runs them all; `tclsh tests/run.tcl NAME...` runs some.
# Order matters: the cheap checks first, then the short form, then the planted faults;
# within a file, the tests run in the order the file defines them (a later test may use
# what an earlier one built).
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
source [file join [file dirname [info script]] lib.tcl]
set ::test_files {test_spec test_unmet test_check test_measures test_ci test_inputs test_devices test_regen test_schematic test_devdata test_layout test_area test_calls test_signoff test_short test_models test_post_layout test_faults test_ranges test_cace test_tables}
foreach f $::test_files { if {![file exists [file join $::root tests $f.tcl]]} { error "tests/$f.tcl is missing" } }

# run the tests of one file (those named in ONLY, or all); returns {passed failed}
proc run_file {file only} {
    set path [file join $::root tests $file.tcl]
    # the file defines its procs at the global level, where the tests expect its variables
    uplevel #0 [list source $path]
    set order [lmap {- t} [regexp -all -inline -line {^proc (test_\w+) } [slurp $path]] {set t}]
    set defined [uplevel #0 {info procs test_*}]
    if {[lsort $order] ne [lsort $defined]} { error "tests/$file.tcl: a test proc does not start a line: $defined" }
    set passed 0
    set failed {}
    foreach t $order {
        if {[llength $only] && $file ni $only && $t ni $only} { rename ::$t {}; continue }
        set s [clock seconds]
        puts "-- $file: $t"
        if {[catch {uplevel #0 $t} msg opts]} {
            puts "   FAIL: $msg"
            if {[dict get $opts -errorcode] ne "TUBIAS_TEST"} { puts [dict get $opts -errorinfo] }
            lappend failed $t
        } else {
            puts "   pass ([expr {[clock seconds] - $s}] s)"
            incr passed
        }
        rename ::$t {}
    }
    return [list $passed $failed]
}

set t0 [clock seconds]
set npassed 0
set nfailed {}
foreach f $::test_files {
    lassign [run_file $f $argv] p fl
    incr npassed $p
    lappend nfailed {*}$fl
}
puts "tests: [expr {[clock seconds] - $t0}] s"
# the one list of what tubias does not meet, whole, just before the closing line; a list
# that cannot be read fails the run
source [file join $::root check unmet.tcl]
if {[catch {tubias::unmet::read [file join $::root spec unmet.tsv]} lines]} {
    puts "tests: $lines"
    lappend nfailed unmet_list
} else {
    puts "\nWhat tubias does not meet (spec/unmet.tsv, [llength $lines] lines):"
    puts [tubias::unmet::text $lines]
    puts ""
}
if {[llength $nfailed]} { puts "tests FAILED: $nfailed" }
puts "$npassed passed, [llength $nfailed] failed"
exit [expr {[llength $nfailed] ? 1 : 0}]
