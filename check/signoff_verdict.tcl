# What a failed stage of the sign-off prints (check/signoff.tcl sources it; tests/test_signoff.tcl
# holds it on planted outputs): the command that failed, shortened, with its exit, and its own
# verdict, not lines picked by their words.
#   signoff_command CMD                        the command, shortened (no long paths)
#   signoff_voices CMD                         the prefixes of the command's own voice
#   signoff_verdict CMD STDOUT STDERR          the command's own verdict, one line each
#   signoff_failure CMD HOW STDOUT STDERR LOG ?MOST?   the lines printed under "signoff: STAGE: FAIL"
# A command's own verdict is everything it wrote to its standard error (tubias's scripts write
# there why they stop: "layout/run.tcl: ...", "run.tcl: ...", "cace_run.tcl: ...", "check: ..." on
# exit 2, make's "make: *** ..."), after the lines of its standard output that it printed in its
# own name (its voice, below). A command that said neither: its last 6 lines, said to be that; one
# that printed nothing: a sentence saying so.

# The voice of each command the sign-off runs: the prefixes that start the lines it prints on its
# standard output in its own name, as its verdict. A command is known by the script it runs, its
# folder and name, and its sub-command (signoff_command's text, matched in order; the first
# pattern that matches gives the prefixes):
# - layout/run.tcl: each step speaks as itself (build:, drc:, lvs:, pex:), its gate as gate:;
# - check/check.tcl as check:, check/margins.tcl as margins:, datasheet/cace_run.tcl as cace_run:;
# - sim/run.tcl as run.tcl: (its complaints come on its standard error; its standard output is
#   the progress of its benches);
# - make -f X.mk: the benches' Makefile that sim/run.tcl plan writes, whose recipes are sim/run.tcl
#   bench: make: and run.tcl:; any other make: make: (make venv's complaints come on its standard
#   error);
# - bin/tubias (the generator) as tubias:.
# CACE's progress lines that cace_run.tcl prints ("  [3/9] drc_magic: Fail ..."), the benches'
# ("  tt_27_nom/op (2.1 s)") and the check's table are in no voice: they are no verdict.
set ::signoff_voices {
    {layout/run.tcl gate *}     {gate:}
    {layout/run.tcl build *}    {build:}
    {layout/run.tcl drc *}      {drc:}
    {layout/run.tcl lvs *}      {lvs:}
    {layout/run.tcl pex *}      {pex:}
    {check/check.tcl *}         {check:}
    {check/margins.tcl *}       {margins:}
    {datasheet/cace_run.tcl *}  {cace_run:}
    {sim/run.tcl *}             {run.tcl:}
    {make *-f *.mk*}            {make: run.tcl:}
    {make *}                    {make:}
    {bin/tubias *}              {tubias:}
}

# CMD (a list: a program and its arguments) as a line, short: the Tcl interpreter that runs a
# script left out, the script as its folder and name (layout/run.tcl), any other path as its last
# part (the design folder: design; a benches' Makefile: calls.mk)
proc signoff_command {cmd} {
    if {[string match tclsh* [file tail [lindex $cmd 0]]] && [llength $cmd] > 1} { set cmd [lrange $cmd 1 end] }
    set words {}
    foreach w $cmd {
        if {[llength $words] == 0 && [string match */* $w]} {
            lappend words [file join [file tail [file dirname $w]] [file tail $w]]
        } elseif {[string match /* $w]} {
            lappend words [file tail $w]
        } else {
            lappend words $w
        }
    }
    return [join $words " "]
}

# The prefixes of CMD's own voice (::signoff_voices); none for a command the list does not know
proc signoff_voices {cmd} {
    # a space after it: a pattern ending in " *" matches a command of no argument too
    set c "[signoff_command $cmd] "
    foreach {pattern voices} $::signoff_voices {
        if {[string match $pattern $c]} { return $voices }
    }
    return {}
}

# CMD's own verdict, from its standard output OUT and error ERR: the lines of OUT in its voice,
# then every line of ERR (blank lines left out); a command that said neither, its last 6 lines
# after a sentence that says they are that; one that printed nothing, a sentence saying so
proc signoff_verdict {cmd out err} {
    set voices [signoff_voices $cmd]
    set lines {}
    foreach l [split $out \n] {
        foreach v $voices {
            if {[string first $v $l] == 0} { lappend lines [string trimright $l]; break }
        }
    }
    foreach l [split $err \n] {
        if {[string trim $l] ne ""} { lappend lines [string trimright $l] }
    }
    if {[llength $lines]} { return $lines }
    set said [lmap l [split $out \n] {expr {[string trim $l] eq "" ? [continue] : [string trimright $l]}}]
    if {![llength $said]} { return [list "(it printed nothing, on its standard output or its standard error)"] }
    set last [lrange $said end-5 end]
    return [list "(it said nothing in its own name; its last [llength $last] line[expr {[llength $last] == 1 ? "" : "s"}]:)" {*}$last]
}

# The lines a failed stage prints under "signoff: STAGE: FAIL", for its failing command CMD, which
# ended as HOW says ("exit 1", "killed by SIGKILL"), with its standard output OUT and error ERR;
# LOG holds the whole output of the stage's commands. The command and how it ended; its verdict
# (signoff_verdict), at most MOST lines: past that, the first MOST - 1, how many more there are
# and where, and the last (a verdict's closing line); last, the log.
proc signoff_failure {cmd how out err log {most 30}} {
    set v [signoff_verdict $cmd $out $err]
    if {[llength $v] > $most} {
        set v [list {*}[lrange $v 0 $most-2] "... [expr {[llength $v] - $most}] more line(s) of its verdict in $log ..." [lindex $v end]]
    }
    return [list "[signoff_command $cmd]: $how" {*}[lmap l $v {string cat "  " $l}] "the whole output of the stage's commands: $log"]
}
