#!/usr/bin/env tclsh
# One call of the generator through its own sign-off, as far as the configurations go in make test:
#   signoff.tcl [--jobs N] [--form short|full|calls] [--first] OUT GENERATOR-OPTIONS...
# (the options of bin/tubias, --out excluded; --name NAME names the design, by default the folder's
# name). The forms:
# - short (the default) and full: what the configurations get in make test (short) or in make
#   (full), stage by stage:
#   1. generate: the generator writes the design into OUT/design, its layout drawn (a refusal
#      ends here);
#   2. layout: the layout flow (layout/run.tcl build, drc, lvs, pex) into OUT/build/layout, then
#      its gate: both DRC decks at 0, every cell matched by netgen, every drawn finger as the
#      device list gives it;
#   3. benches: every bench of the form on the schematic (the aggressor, the start-up, the Monte
#      Carlo, the supply sweep, the OTA's benches with the rest) into OUT/build;
#   4. check_spec, check_ptat: both spec tables against the list of what tubias does not meet,
#      under the design's own name;
#   5. benches_cx: the same benches on the whole block's extraction (OUT/build/cx);
#   6. check_cx_spec, check_cx_ptat: the extracted figures against both tables;
#   7. cace: CACE's datasheet of the pair and of the reference, in the form, on the schematic and
#      on tubias's extraction (datasheet/cace_run.tcl), each held against the check;
#   8. margins: each row's least margin over the corners, schematic and extracted, with its
#      corner, a row within a tenth of its limit marked (check/margins.tcl).
# - calls: the lighter check that make test runs on its fixed list of calls (tests/cases/calls.tsv)
#   for time: generate, layout without the extraction, the calls form's benches of the schematic
#   (sim/corners.tcl calls_benches), both checks and the margins of the schematic.
# A stage that fails does not stop the others (every stage is seen) unless --first is given; a stage
# whose input a failed stage did not make fails saying so.
# Resuming: OUT/signoff.call records the call, the form and a digest of tubias's own sources; a
# stage that ended well leaves a stamp in OUT/stamps, and a run started again on the same call,
# form and sources keeps the stamped stages and the benches already run (a bench's result file is
# written whole or not at all: sim/run.tcl), and runs the rest. The same call after a change of
# the sources starts afresh; a form changed keeps the design and the layout and runs the benches
# again. OUT holding another call's sign-off, or files that are no sign-off, is refused, and
# nothing is touched.
# Prints one line a stage and a closing line; writes OUT/signoff.res (a line a stage: STAGE 0|1,
# and STAGE_seconds) and OUT/margins.tsv, and the whole output of each stage's commands, each
# command with its standard error apart and how it ended, in OUT/logs/STAGE.log. A stage that
# fails prints, under "signoff: STAGE: FAIL", the command that failed (shortened: the script's
# folder and name, no long paths) and its exit, then that command's own verdict
# (check/signoff_verdict.tcl): everything it wrote to its standard error (why it stops:
# "layout/run.tcl: ...", "run.tcl: ...", "cace_run.tcl: ...", make's "make: *** ..."), after the
# lines of its standard output in its own name (the layout's gate "gate: ", the check "check: ",
# datasheet/cace_run.tcl "cace_run: ", the margins "margins: ": the list there says which command
# speaks as what); a command that said neither, its last 6 lines, said to be that. At most 30 lines
# (past that, how many more and where); last, the stage's log. A stage whose input is missing says
# which file. Exit 0: the call signs off; 1: a stage failed; 3: the generator refused the call; 2:
# bad usage, or an OUT that is not this call's.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib tubias files.tcl]
source [file join $here signoff_verdict.tcl]
namespace import tubias::slurp tubias::spit

proc usage {msg} { puts stderr "signoff.tcl: $msg\nusage: signoff.tcl \[--jobs N\] \[--form short|full|calls\] \[--first\] OUT GENERATOR-OPTIONS..."; exit 2 }

set jobs 1
set form short
set first 0
while {[string match --* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        --jobs {
            set jobs [lindex $argv 1]
            if {![string is integer -strict $jobs] || $jobs < 1} { usage "--jobs takes a count, not '$jobs'" }
            set argv [lrange $argv 2 end]
        }
        --form {
            set form [lindex $argv 1]
            if {$form ni {short full calls}} { usage "--form is short, full or calls, not '$form'" }
            set argv [lrange $argv 2 end]
        }
        --first { set first 1; set argv [lrange $argv 1 end] }
        default { usage "unknown option '[lindex $argv 0]' before the output folder" }
    }
}
set argv [lassign $argv out]
if {$out eq "" || ![llength $argv]} { usage "no output folder or no generator options" }
if {[lsearch -exact $argv --out] >= 0} { usage "the output folder is OUT; give no --out" }
if {[llength $argv] % 2} { usage "the generator's options come in pairs (--iref 1n ...), and '[join $argv]' is not" }
set out [file normalize $out]
# the design's name: --name, or the folder's; a cell name the generator accepts (it says why not)
set name [file tail $out]
if {[set i [lsearch -exact $argv --name]] >= 0 && $i % 2 == 0} { set name [lindex $argv $i+1] } else { lappend argv --name $name }
if {![regexp {^[A-Za-z_][A-Za-z0-9_]{0,63}$} $name]} {
    usage "the design's name '[string map {\n \\n \t \\t} $name]' is not a safe cell name: a letter or underscore, then up to 63 letters, digits or underscores"
}
set design [file join $out design]
set build [file join $out build]
set lay [file join $build layout]
set stamps [file join $out stamps]

# what this sign-off is: the call, the form, and a digest of tubias's own sources (a change of
# the generator, the benches, the layout engine, the checks or the tables starts afresh)
proc sources_digest {} {
    global root
    set text {}
    set dirs [lmap d {bin lib layout sim check spec datasheet} {file join $root $d}]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach f [lsort [glob -nocomplain -directory $d *]] {
            if {[file isdirectory $f]} { lappend dirs $f; continue }
            if {[string match *.pyc $f]} { continue }
            append text [string range $f [string length $root] end] \n [slurp $f]
        }
    }
    return [format %08x-%d [zlib crc32 $text] [string length $text]]
}
set call [join $argv]
set digest [sources_digest]
set sigfile [file join $out signoff.call]
if {[file exists $out] && ![file isdirectory $out]} { usage "$out exists and is not a folder" }
set keep {}
set inside [lmap f [glob -nocomplain -directory $out * .*] {expr {[file tail $f] in {. ..} ? [continue] : $f}}]
if {[file isdirectory $out] && [llength $inside]} {
    if {![file exists $sigfile]} {
        usage "$out holds files that are not a tubias sign-off; give another NAME or remove that folder"
    }
    set sig [slurp $sigfile]
    if {![regexp -line {^call (.*)$} $sig -> was]} { usage "$sigfile cannot be read; remove $out and start again" }
    if {$was ne $call} {
        usage "$out holds the sign-off of another call ($was); give another NAME or remove that folder"
    }
    set wasform ""
    set wasdigest ""
    regexp -line {^form (.*)$} $sig -> wasform
    regexp -line {^sources (.*)$} $sig -> wasdigest
    if {$wasdigest ne $digest} {
        puts "signoff: tubias's sources changed since the sign-off in $out began: it starts afresh"
        file delete -force $design $build $stamps [file join $out simreuse] [file join $out signoff.res] [file join $out margins.tsv] [file join $out logs]
    } elseif {$wasform ne $form} {
        puts "signoff: $out was signed off in the $wasform form: the design and the layout stay, the benches run again in the $form form"
        # the calls form's layout has no extraction
        foreach s [concat benches benches_cx cace [expr {$wasform eq "calls" ? "layout" : ""}]] { file delete -force [file join $stamps $s] }
        foreach f [glob -nocomplain -directory $build *] {
            if {[file tail $f] ni {layout netlist}} { file delete -force $f }
        }
        file delete -force [file join $out simreuse]
    }
    set keep [lmap f [glob -nocomplain -directory $stamps *] {file tail $f}]
    if {[llength $keep]} { puts "signoff: resuming the sign-off in $out: [join $keep {, }] ended well before and stay" }
}
file mkdir $out $stamps
spit $sigfile "call $call\nform $form\nsources $digest\n"
file delete -force [file join $out signoff.res]

# the log of a stage: the whole output of its commands
proc stage_log {name} { return [file join $::out logs $name.log] }

# run a command of stage STAGE, its standard error apart from its output (in a file beside the
# stage's log, read and removed), both added to the stage's log with the command and how it
# ended; returns {exit_code stdout stderr how}, HOW "exit N" or "killed by SIGNAL" (exit_code 1)
proc run {stage args} {
    set log [stage_log $stage]
    set errf [file rootname $log].stderr
    file mkdir [file dirname $log]
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args 2> $errf} out opts]
    regsub {(^|\n)child process exited abnormally$} $out {} out
    set err [expr {[file exists $errf] ? [slurp $errf] : ""}]
    file delete $errf
    set how "exit 0"
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set rc [lindex $ec 2]; set how "exit $rc" }
            CHILDKILLED { set rc 1; set how "killed by [lindex $ec 2]" }
            default     { set rc 1; set how "could not run: [string trim $out]"; set out "" }
        }
    }
    set f [open $log a]
    fconfigure $f -encoding utf-8
    puts $f "\$ [join $args]"
    if {$out ne ""} { puts $f $out }
    if {[string trim $err] ne ""} { puts $f "--- its standard error:\n[string trimright $err]" }
    puts $f "--- $how ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s)\n"
    close $f
    return [list $rc $out $err $how]
}

set res {}
set failed {}
set t_all [clock milliseconds]
# a stage: its command lines run in order until one fails; records STAGE 0|1 and its seconds. A
# stage stamped by an earlier run of the same sign-off is kept (STAMP 1) and not run again.
# NEEDS: {file why} pairs, a file the stage reads that something before it makes; without one
# the stage fails, saying why.
proc stage {name cmds {stamp 0} {needs {}}} {
    global res failed keep stamps first
    if {$stamp && $name in $keep} {
        dict set res $name 1
        dict set res ${name}_seconds 0.0
        puts "signoff: $name: ok (ended well in an earlier run; kept)"
        return 1
    }
    file delete -force [file join $stamps $name] [stage_log $name]
    set t0 [clock milliseconds]
    set ok 1
    set why {}
    foreach {f why_f} $needs {
        if {![file exists $f]} { set ok 0; lappend why "no $f: $why_f" }
    }
    if {$ok} {
        foreach c $cmds {
            lassign [run $name {*}$c] rc out err how
            # the failing command and its own verdict (check/signoff_verdict.tcl)
            if {$rc} { set ok 0; set why [signoff_failure $c $how $out $err [stage_log $name]]; break }
        }
    }
    dict set res $name $ok
    dict set res ${name}_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {!$ok} {
        lappend failed $name
        puts "signoff: $name: FAIL"
        foreach l $why { puts "    $l" }
        if {$first} { finish 1 }
    } else {
        if {$stamp} { spit [file join $stamps $name] "[clock format [clock seconds] -gmt 1]\n" }
        puts "signoff: $name: ok ([dict get $res ${name}_seconds] s)"
    }
    return $ok
}
proc finish {code} {
    global res out failed name call t_all
    set text ""
    dict set res total_seconds [format %.1f [expr {([clock milliseconds] - $t_all) / 1000.0}]]
    dict for {k v} $res { append text "$k $v\n" }
    spit [file join $out signoff.res] $text
    if {$code == 1} { puts "signoff: $name ($call): FAILS at [join $failed {, }] ([dict get $res total_seconds] s)" }
    exit $code
}

set tclsh [info nameofexecutable]
# 1. the generator (its refusal is a sentence and exit 1: the call is not accepted)
if {"generate" in $keep} {
    dict set res generate 1
    dict set res generate_seconds 0.0
    puts "signoff: generate: ok (ended well in an earlier run; kept)"
} else {
    file delete -force [file join $stamps generate]
    set t0 [clock milliseconds]
    file delete -force [stage_log generate]
    lassign [run generate $tclsh [file join $root bin tubias] {*}$argv --out $design] rc msg err
    dict set res generate [expr {!$rc}]
    dict set res generate_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc} {
        # its sentence is on its standard error
        puts "signoff: generate: refused: [string trim [string trim $msg]\n[string trim $err]]"
        # nothing of this call stays: a folder made for it is removed whole
        file delete -force $out
        exit 3
    }
    spit [file join $stamps generate] "[clock format [clock seconds] -gmt 1]\n"
    puts "signoff: generate: ok ([dict get $res generate_seconds] s): [string trim $msg]"
}

# 2. the layout: build, DRC, LVS (and the extraction, but in the calls form), then the gate
set runner [file join $root layout run.tcl]
set lsteps {build drc lvs}
if {$form ne "calls"} { lappend lsteps pex }
stage layout [concat [lmap s $lsteps {list $tclsh $runner $s $design $lay}] [list [list $tclsh $runner gate $design $lay]]] 1

# 3. the benches of the form on the schematic, then 4. both checks (each on its own, so both
# verdicts are printed; --quiet: a failing check's verdict is its failing rows, not the reasons
# of the rows the list holds, which its table marks)
set simr [file join $root sim run.tcl]
set mk [list make -s -j$jobs -f]
stage benches [list [list $tclsh $simr netlist $design $build] [list $tclsh $simr plan $design $build $form] \
    [list {*}$mk [file join $build $form.mk] all]] 1
set check [file join $root check check.tcl]
foreach s {spec ptat} {
    stage check_$s [list [list $tclsh $check [file join $root spec $s.tsv] $build $form --quiet --design $name]]
}
if {$form ne "calls"} {
    # 5. the benches on the whole block's extraction, 6. both checks of the extracted figures
    set needs {}
    foreach c {tubias_top_probe tubias_top_ptat_probe} { lappend needs [file join $lay pexc $c.spice] "the layout stage did not extract it" }
    stage benches_cx [list [list $tclsh $simr plan $design $build $form cx] [list {*}$mk [file join $build cx_$form.mk] all]] 1 $needs
    foreach s {spec ptat} {
        stage check_cx_$s [list [list $tclsh $check [file join $root spec $s.tsv] $build $form --source cx --quiet --design $name]]
    }
    # 7. CACE's datasheet of each block, on the schematic and on tubias's extraction, each held
    # against the check of the same netlists
    set cace [file join $root datasheet cace_run.tcl]
    # CACE in the project's .venv (make venv: nothing to do once it is there)
    set cmds [list [list make -s -C $root venv]]
    foreach b {tubias_pair tubias_ptat} {
        foreach src {schematic pex} { lappend cmds [list $tclsh $cace --block $b $design $build $form [expr {min($jobs, 2)}] $src] }
    }
    stage cace $cmds 1
}
# 8. the margins: each row's least margin over the corners, both views (a table that cannot be
# made fails the sign-off)
set t0 [clock milliseconds]
file delete -force [file join $out margins.tsv] [stage_log margins]
set c [list $tclsh [file join $here margins.tcl] $build $form [file join $out margins.tsv]]
lassign [run margins {*}$c] rc text err how
dict set res margins [expr {!$rc}]
dict set res margins_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$rc} {
    lappend failed margins
    puts "signoff: margins: FAIL"
    foreach l [signoff_failure $c $how $text $err [stage_log margins]] { puts "    $l" }
} else {
    puts "signoff: margins: each row's least margin over the $form form's corners ([file join $out margins.tsv]):\n$text"
}
if {[llength $failed]} { finish 1 }
dict set res total_seconds [format %.1f [expr {([clock milliseconds] - $t_all) / 1000.0}]]
puts "signoff: $name ($call): signs off in the $form form ([dict get $res total_seconds] s on $jobs jobs)"
finish 0
