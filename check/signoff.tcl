#!/usr/bin/env tclsh
# One call of the generator through its own sign-off, as a new user's call would go:
#   signoff.tcl [--jobs N] OUT GENERATOR-OPTIONS...    (the options of bin/tubias, --out excluded)
# 1. the generator writes the design into OUT/design, its layout drawn (a refusal ends here);
# 2. the layout flow (layout/run.tcl build, drc, lvs, then its gate: both DRC decks at 0, every cell
#    matched by netgen, every drawn finger as the device list gives it) into OUT/build/layout;
# 3. the benches the call's sizes decide (the calls form of sim/corners.tcl: op, psrr and lg of the
#    pair at the short form's corners, of the block fed by the reference at typical and the
#    resistor corners) into OUT/build;
# 4. the check of both spec tables in the calls form, against the list of what tubias does not
#    meet, under the design's own name.
# Prints one line a stage and a closing line; writes OUT/signoff.res (a line a stage: STAGE 0|1,
# and STAGE_seconds). Exit 0: the call signs off; 1: a stage failed (each says why); 3: the
# generator refused the call; 2: bad usage.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib tubias files.tcl]
namespace import tubias::slurp tubias::spit

proc usage {msg} { puts stderr "signoff.tcl: $msg\nusage: signoff.tcl \[--jobs N\] OUT GENERATOR-OPTIONS..."; exit 2 }

set jobs 1
if {[lindex $argv 0] eq "--jobs"} {
    set jobs [lindex $argv 1]
    if {![string is integer -strict $jobs] || $jobs < 1} { usage "--jobs takes a count, not '$jobs'" }
    set argv [lrange $argv 2 end]
}
set argv [lassign $argv out]
if {$out eq "" || ![llength $argv]} { usage "no output folder or no generator options" }
if {[lsearch -exact $argv --out] >= 0} { usage "the output folder is OUT; give no --out" }
set out [file normalize $out]
set design [file join $out design]
set build [file join $out build]
set lay [file join $build layout]
file delete -force $design $build [file join $out signoff.res]
file mkdir $out

# run a command; returns {exit_code output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} msg opts]
    regsub {\nchild process exited abnormally$} $msg {} msg
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        return [list [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}] $msg]
    }
    return [list 0 $msg]
}

set res {}
set failed {}
# a stage: its command lines run in order until one fails; records STAGE 0|1 and its seconds
proc stage {name cmds} {
    global res failed
    set t0 [clock milliseconds]
    set ok 1
    set text {}
    foreach c $cmds {
        lassign [run {*}$c] rc msg
        lappend text $msg
        if {$rc} { set ok 0; break }
    }
    dict set res $name $ok
    dict set res ${name}_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {!$ok} {
        lappend failed $name
        # the failing command's own sentences: its lines that say FAIL, fail, or a check's verdict
        set why [lmap l [split [join $text \n] \n] {expr {[regexp {FAIL|fail|check: |gate: |refus|no |could not|stopped} $l] ? [string trim $l] : [continue]}}]
        puts "signoff: $name: FAIL"
        foreach l [lrange $why 0 15] { puts "    $l" }
    } else {
        puts "signoff: $name: ok ([dict get $res ${name}_seconds] s)"
    }
    return $ok
}
proc finish {code} {
    global res out failed
    set text ""
    dict for {k v} $res { append text "$k $v\n" }
    spit [file join $out signoff.res] $text
    exit $code
}

set tclsh [info nameofexecutable]
# 1. the generator (its refusal is a sentence and exit 1: the call is not accepted)
set t0 [clock milliseconds]
lassign [run $tclsh [file join $root bin tubias] {*}$argv --out $design] rc msg
dict set res generate [expr {!$rc}]
dict set res generate_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$rc} {
    puts "signoff: generate: refused: [string trim $msg]"
    finish 3
}
puts "signoff: generate: ok ([dict get $res generate_seconds] s): [string trim $msg]"
set name ""
foreach line [split [slurp [file join $design tubias.design]] \n] {
    if {[lindex $line 0] eq "name"} { set name [lindex $line 1] }
}
if {$name eq ""} { puts "signoff: the design has no name in its tubias.design"; finish 1 }

# 2. the layout: build, DRC, LVS, then the gate that holds the layout's rows
set runner [file join $root layout run.tcl]
stage layout [list [list $tclsh $runner build $design $lay] [list $tclsh $runner drc $design $lay] \
    [list $tclsh $runner lvs $design $lay] [list $tclsh $runner gate $design $lay]]

# 3. the benches of the calls form (the layout's failure does not stop them: every stage is seen)
set simr [file join $root sim run.tcl]
stage benches [list [list $tclsh $simr netlist $design $build] [list $tclsh $simr plan $design $build calls] \
    [list make -s -j$jobs -f [file join $build calls.mk] all]]

# 4. the check of both tables (each on its own, so both verdicts are printed)
foreach s {spec ptat} {
    stage check_$s [list [list $tclsh [file join $root check check.tcl] [file join $root spec $s.tsv] $build calls --design $name]]
}
if {[llength $failed]} {
    puts "signoff: $name ([join $argv]): FAILS at [join $failed {, }]"
    finish 1
}
puts "signoff: $name ([join $argv]): signs off"
finish 0
