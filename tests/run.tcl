#!/usr/bin/env tclsh
# tubias tests: `make test` runs them all; `tclsh tests/run.tcl [-j N] [NAME...]` runs some (NAME:
# a test file, such as test_short, or a test, such as test_short_form).
#
# Each test file runs in a process of its own, in a run folder of its own (build/test/<file>),
# with its output kept in build/test/logs/<file>.log and printed whole when the file ends. Up to
# N files run at once (-j N, by default the machine's cores, nproc); within a file the tests run
# in the order the file defines them (a later test may use what an earlier one built). A file
# that reads what a test of another file builds waits for that test (::needs below): the
# configurations' layouts (test_layout_1_configs) and short form (test_short_form) are built
# once in a run and read by every test that needs them. The project's Python (.venv, make venv)
# is made once, before the files that use it start. A file that is ready starts in the order of
# ::test_files, which puts the longest chain of work first.
#
# A check that cannot run fails: a name that is neither a file nor a test, a file whose process
# ends before every test it started has its verdict, or exits other than its verdicts say, and the
# tests of files whose needs wait on one another (never started) fail the run. Nothing fails for being slow; each test's time and each file's sum are printed at the
# end, before the list of what tubias does not meet and the closing `N passed, N failed` line.
#
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set ::script [file normalize [info script]]
set ::troot [file normalize [file join [file dirname $::script] ..]]

# The files, in the order a ready file starts: the chain short form -> post-layout first, the
# layouts that the post-layout benches also wait for, then the longest of the rest
set ::test_files {test_short test_layout test_post_layout test_calls test_faults test_area test_signoff
    test_models test_cace test_inputs test_ranges test_ci test_devdata test_regen test_check
    test_schematic test_devices test_spec test_unmet test_measures test_tables}
# What a file reads that another builds: FILE {FILE:TEST ...} (the test must have ended) or
# FILE {FILE ...} (the whole file); venv is the project's Python (make venv), made once
set ::needs {
    test_post_layout {test_layout:test_layout_1_configs test_short:test_short_form}
    test_models      {test_short:test_short_form}
    test_faults      {test_short:test_short_form}
    test_calls       {venv}
    test_cace        {test_short:test_short_form venv}
    test_tables      {venv}
    test_ci          {venv}
}

# the test procs a file defines, in its order
proc file_tests {file} {
    set f [open [file join $::troot tests $file.tcl]]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return [lmap {- t} [regexp -all -inline -line {^proc (test_\w+) } $text] {set t}]
}

#---- one file, in a process of its own: run.tcl --file FILE [NAME...] ----
if {[lindex $argv 0] eq "--file"} {
    set argv [lassign $argv - file]
    # the file's own run folder, for its tests and what they start (tests/lib.tcl reads it)
    set ::env(TUBIAS_TEST_DIR) [file join $::troot build test $file]
    source [file join [file dirname $::script] lib.tcl]
    set path [file join $::root tests $file.tcl]
    # the file defines its procs at the global level, where the tests expect its variables
    uplevel #0 [list source $path]
    set order [file_tests $file]
    set defined [uplevel #0 {info procs test_*}]
    if {[lsort $order] ne [lsort $defined]} { puts "run.tcl: tests/$file.tcl: a test proc does not start a line: $defined"; exit 1 }
    # The processor time this process and the processes it started and saw end have used
    # (Linux's /proc/self/stat: user and system, its own and its children's), in seconds; ""
    # elsewhere. A command started in the background (tubias::run_parallel) counts once Tcl has
    # collected it, which it does at its next exec: one runs first.
    proc cpu_seconds {} {
        if {![info exists ::clk_tck]} { if {[catch {exec getconf CLK_TCK} ::clk_tck] || ![string is integer -strict $::clk_tck]} { set ::clk_tck "" } }
        catch {exec true}
        if {$::clk_tck eq "" || [catch {open /proc/self/stat} f]} { return "" }
        set st [read $f]
        close $f
        # the fields after the command's name, which is in parentheses
        set st [string range $st [string last ) $st]+2 end]
        lassign [lrange $st 11 14] ut sy cut csy
        return [expr {($ut + $sy + $cut + $csy) / double($::clk_tck)}]
    }
    set passed 0
    set failed {}
    foreach t $order {
        if {[llength $argv] && $file ni $argv && $t ni $argv} { continue }
        set s [clock milliseconds]
        set c0 [cpu_seconds]
        puts "-- $file: $t"
        flush stdout
        set rc [catch {uplevel #0 $t} msg opts]
        set c1 [cpu_seconds]
        set took "[format %.1f [expr {([clock milliseconds] - $s) / 1000.0}]] s[expr {$c0 ne "" && $c1 ne "" ? [format ", cpu %.1f s" [expr {$c1 - $c0}]] : ""}]"
        if {$rc} {
            puts "   FAIL ($took): $msg"
            if {[dict get $opts -errorcode] ne "TUBIAS_TEST"} { puts [dict get $opts -errorinfo] }
            lappend failed $t
        } else {
            puts "   pass ($took)"
            incr passed
        }
        flush stdout
    }
    puts "run.tcl: $file: $passed passed, [llength $failed] failed"
    exit [expr {[llength $failed] ? 1 : 0}]
}

#---- the whole run ----
source [file join [file dirname $::script] lib.tcl]
source [file join $::root check unmet.tcl]
set jobs ""
set names {}
set usage "usage: tclsh tests/run.tcl \[-j N\] \[NAME...\]"
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a in {-j --jobs}} {
        set jobs [lindex $argv [incr i]]
        if {![string is integer -strict $jobs] || $jobs < 1} { puts "tests: -j takes a whole number of at least 1, not '$jobs'.\n$usage"; exit 2 }
    } else {
        lappend names $a
    }
}
if {$jobs eq ""} { set jobs [string trim [exec nproc]] }
foreach f $::test_files { if {![file exists [file join $::root tests $f.tcl]]} { error "tests/$f.tcl is missing" } }

# what runs: FILE -> its tests (all, or those named); a name that is no file and no test fails
set run {}
set unknown {}
set all {}
foreach f $::test_files { dict set all $f [file_tests $f] }
foreach n $names {
    set hit 0
    dict for {f ts} $all { if {$n eq $f || $n in $ts} { set hit 1 } }
    if {!$hit} { lappend unknown $n }
}
dict for {f ts} $all {
    set sel [expr {![llength $names] || $f in $names ? $ts : [lmap t $ts {expr {$t in $names ? $t : [continue]}}]}]
    if {[llength $sel]} { dict set run $f $sel }
}

set tlog [file join $::root build test logs]
file delete -force $tlog
file mkdir $tlog
set ::t0 [clock milliseconds]
proc elapsed {} { return [format %.0f [expr {([clock milliseconds] - $::t0) / 1000.0}]] }

# Jobs: the files, and venv when a file that runs needs it. State of each: wait, run, done.
set ::state {}
set ::ended {}        ;# FILE:TEST that have their verdict, and FILE (and venv) that ended
set ::results {}      ;# FILE -> {TEST {verdict seconds cpu-seconds} ...}
set ::exits {}        ;# FILE -> exit code, or a sentence why it has none
set ::running 0
dict for {f -} $run { dict set ::state $f wait; dict set ::results $f {} }
set ::venv_needed 0
dict for {f -} $run {
    if {[dict exists $::needs $f] && "venv" in [dict get $::needs $f]} { set ::venv_needed 1 }
}
if {$::venv_needed} { dict set ::state venv wait }

# a job is ready when each of its needs that runs here has ended
proc ready {job} {
    if {$job eq "venv" || ![dict exists $::needs $job]} { return 1 }
    foreach n [dict get $::needs $job] {
        set nf [lindex [split $n :] 0]
        if {![dict exists $::state $nf]} { continue }
        if {[string match *:* $n] && [lindex [split $n :] 1] ni [dict get $::run $nf]} { continue }
        if {$n ni $::ended && $nf ni $::ended} { return 0 }
    }
    return 1
}

proc start {job} {
    dict set ::state $job run
    incr ::running
    set ::out($job) ""
    set ::cur($job) ""
    if {$job eq "venv"} {
        set cmd [list make -C $::root -s -f mk/cace.mk venv]
    } else {
        set cmd [list [info nameofexecutable] $::script --file $job {*}[expr {[llength $::names] ? $::names : {}}]]
    }
    set ::log($job) [open [file join $::tlog $job.log] w]
    fconfigure $::log($job) -encoding utf-8
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0 -encoding utf-8
    fileevent $ch readable [list line $job $ch]
    set ::start($job) [clock milliseconds]
    puts "tests: [elapsed] s: $job started"
    flush stdout
}

# a line of a job's output: kept, and a verdict of a test noted
proc line {job ch} {
    if {[gets $ch l] >= 0} {
        append ::out($job) $l\n
        puts $::log($job) $l
        if {[regexp {^-- (\w+): (\w+)$} $l -> f t] && $f eq $job} {
            set ::cur($job) $t
        } elseif {$::cur($job) ne "" && [regexp {^   (pass|FAIL) \(([0-9.]+) s(?:, cpu ([0-9.]+) s)?\)} $l -> v s c]} {
            dict set ::results $job $::cur($job) [list $v $s $c]
            lappend ::ended $job:$::cur($job)
            set ::cur($job) ""
            schedule
        }
        return
    }
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "none ($msg)"}]
    }
    close $::log($job)
    finish $job $code
}

proc finish {job code} {
    dict set ::exits $job $code
    dict set ::state $job done
    incr ::running -1
    lappend ::ended $job
    set dt [format %.0f [expr {([clock milliseconds] - $::start($job)) / 1000.0}]]
    puts "\n==== $job (ended at [elapsed] s, [expr {$dt}] s, exit $code)"
    puts -nonewline $::out($job)
    flush stdout
    schedule
}

proc schedule {} {
    set waiting {}
    foreach job [concat venv $::test_files] {
        if {![dict exists $::state $job] || [dict get $::state $job] ne "wait"} { continue }
        lappend waiting $job
        if {$::running < $::jobs && [ready $job]} { start $job }
    }
    if {!$::running} {
        # nothing runs and nothing waiting is ready: the needs of these files wait on one another,
        # and none of them starts (each of its tests fails for want of a verdict)
        foreach job $waiting {
            dict set ::state $job done
            dict set ::exits $job "never started: what it needs ([dict get $::needs $job]) waits on a file that waits on it"
            lappend ::ended $job
        }
        set ::alldone 1
    }
}

set ::jobs $jobs
set ::names $names
set ::run $run
set ::tlog $tlog
if {[dict size $::state]} {
    schedule
    # (schedule may end the run at once: nothing that waits could start)
    if {![info exists ::alldone]} { vwait ::alldone }
}
set wall [elapsed]

# the verdicts: a test without one, a file whose exit does not follow its verdicts, fails
set npassed 0
set nfailed {}
foreach n $unknown {
    puts "tests: '$n' is neither a test file nor a test of one"
    lappend nfailed "unknown:$n"
}
if {[dict exists $::exits venv] && [dict get $::exits venv] ne "0"} {
    puts "tests: the project's Python (make -f mk/cace.mk venv) could not be made (exit [dict get $::exits venv]): the files that use it fail on their own"
}
puts "\ntests: each test's time and each file's sum, in seconds: wall clock, and the processor time of\nthe test's processes (user and system, every process it waited for), where the system tells it"
set sum 0.0
set csum 0.0
dict for {f ts} $run {
    set fs 0.0
    set fc 0.0
    set lines {}
    set bad 0
    set nov 0
    foreach t $ts {
        if {[dict exists $::results $f $t]} {
            lassign [dict get $::results $f $t] v s c
            set fs [expr {$fs + $s}]
            if {$c ne ""} { set fc [expr {$fc + $c}] }
            lappend lines [format "    %-48s %8.1f %8s  %s" $t $s [expr {$c eq "" ? "-" : $c}] $v]
            if {$v eq "pass"} { incr npassed } else { lappend nfailed $t; incr bad }
        } else {
            lappend lines [format "    %-48s %8s %8s  %s" $t - - "FAIL: no verdict ([expr {[string is integer -strict [dict get $::exits $f]] ? "its file ended before it, exit [dict get $::exits $f]" : [dict get $::exits $f]}])"]
            lappend nfailed $t
            incr bad
            incr nov
        }
    }
    # a file whose every test has its verdict exits as they say (a test without one fails already)
    set code [dict get $::exits $f]
    if {$nov == 0 && $code ne [expr {$bad ? 1 : 0}]} {
        lappend lines "    FAIL: the file's process exited $code, where its verdicts say [expr {$bad ? 1 : 0}]"
        lappend nfailed "$f:exit"
    }
    set sum [expr {$sum + $fs}]
    set csum [expr {$csum + $fc}]
    puts [format "  %-50s %8.1f %8.1f" $f $fs $fc]
    puts [join $lines \n]
}
puts [format "tests: %.0f s of tests, %.0f s of processor time, in %s s on %d jobs" $sum $csum $wall $jobs]
# the one list of what tubias does not meet, whole, just before the closing line; a list
# that cannot be read fails the run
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
