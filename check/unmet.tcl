# The one list of what tubias does not meet (spec/unmet.tsv): reading it, the shape of each
# line, and which line speaks for a row of a design in a form and a view. check/check.tcl
# holds its verdicts against it; tests/run.tcl prints it at the end of make test.
if {![llength [info commands tubias::read_tsv]]} { source [file join [file dirname [file normalize [info script]]] .. lib tubias files.tcl] }
namespace eval tubias::unmet {
    variable columns {row design form view status figure corner run why attempts}
    variable statuses {unmet {not built}}
}

# The lines of the list as dicts (key line: its line number in the file). A header other than
# the columns, or a line with another number of fields, raises an error that names it.
proc tubias::unmet::read {path} {
    variable columns
    if {![file exists $path]} { error "the list of what tubias does not meet, $path, is missing" }
    set out {}
    set head ""
    set n 0
    foreach l [split [tubias::slurp $path] \n] {
        incr n
        if {[string match #* $l] || [string trim $l] eq ""} { continue }
        set cells [split $l \t]
        if {$head eq ""} {
            set head $cells
            if {$head ne $columns} { error "$path: header '[join $head { }]' is not '[join $columns { }]'" }
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            error "$path line $n: [llength $cells] fields, not [llength $columns] (tab-separated)"
        }
        set d [dict create line $n]
        foreach k $columns v $cells { dict set d $k [string trim $v] }
        lappend out $d
    }
    if {$head eq ""} { error "$path has no header line" }
    return $out
}

# What is wrong with one line, as a list of sentences (empty when it is well formed)
proc tubias::unmet::problems {l} {
    variable statuses
    set p {}
    set at "line [dict get $l line] ([dict get $l row], [dict get $l design])"
    if {![regexp {^[a-z][a-z0-9_]*(:[a-z0-9_]+)?$} [dict get $l row]]} { lappend p "$at: the row '[dict get $l row]' is not a row id" }
    if {![regexp {^([A-Za-z_]\w*( [A-Za-z_]\w*)*|\*)$} [dict get $l design]]} { lappend p "$at: no design (one name, several separated by spaces, or * alone for every design)" }
    foreach f [split [dict get $l form]] { if {$f ni {short full fault calls *}} { lappend p "$at: form '$f' is none of short, full, fault, calls, *" } }
    if {[dict get $l form] eq ""} { lappend p "$at: no form" }
    foreach v [split [dict get $l view]] { if {$v ni {schematic extracted *}} { lappend p "$at: view '$v' is none of schematic, extracted, *" } }
    if {[dict get $l view] eq ""} { lappend p "$at: no view" }
    set st [dict get $l status]
    if {$st ni $statuses} { lappend p "$at: status '$st' is neither 'unmet' nor 'not built'" }
    # the best figure: a number and its unit; a view never built may have none yet ("none")
    set fig [dict get $l figure]
    if {[llength [figure $fig]] != 2 && !($st eq "not built" && $fig eq "none")} {
        lappend p "$at: no best figure (a number and its unit[expr {$st eq "not built" ? ", or none" : ""}]): '$fig'"
    }
    if {![regexp {^((tt|ss|ff|sf|fs)_-?\d+_(low|nom|high)(_r[a-z]+)?|layout|—)$} [dict get $l corner]]} {
        lappend p "$at: corner '[dict get $l corner]' is not a corner name, layout or —"
    }
    # the run that made the figure: a command and a commit
    if {![regexp {`[^`]+`} [dict get $l run]] || ![regexp {\m[0-9a-f]{7,40}\M} [dict get $l run]]} {
        lappend p "$at: the run '[dict get $l run]' names no command (in backquotes) and commit"
    }
    if {[dict get $l why] eq ""} { lappend p "$at: no reason why" }
    if {![regexp {^\d+\M} [dict get $l attempts]]} { lappend p "$at: the attempts '[dict get $l attempts]' do not start with a count" }
    return $p
}

# A line's figure as {NUMBER UNIT}: a decimal number (a sign, digits with one point at most,
# an exponent) and its unit after one space; {} when the figure is not that ("none", text, a
# number without its unit)
proc tubias::unmet::figure {text} {
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?) (\S+)$} $text -> x - - unit]} { return {} }
    if {!(abs(double($x)) < Inf)} { return {} }
    return [list $x $unit]
}

# The line for ROW of DESIGN in FORM (short, full, fault, calls) and VIEW (schematic or extracted),
# or "" when none speaks for it. A line's design may name several, separated by spaces, or be
# * for every design: a line that names DESIGN speaks for it before a * line does (a cause of
# the design's own before the one every design shares).
proc tubias::unmet::find {lines row design form view} {
    foreach pass {named every} {
        foreach l $lines {
            set ds [split [dict get $l design]]
            if {[dict get $l row] ne $row || ($pass eq "named" ? $design ni $ds : $ds ne "*")} { continue }
            set forms [split [dict get $l form]]
            set views [split [dict get $l view]]
            if {("*" in $forms || $form in $forms) && ("*" in $views || $view in $views)} { return $l }
        }
    }
    return ""
}

# Does line L concern DESIGN: does it name it, or is it a * line (every design)?
proc tubias::unmet::concerns {l design} {
    set ds [split [dict get $l design]]
    return [expr {$ds eq "*" || $design in $ds}]
}

# Is the design's worst figure X no worse than the figure line L vouches for? KIND: the row's
# limit kind (ge: at least, le: at most, supply: the supply row's lowest supply, abs: within
# ±), UNIT: the row's unit. The list holds a failing row as unmet at its figure: a design
# that does worse than that (lower for at least; higher for at most and for the supply row;
# larger in magnitude for within ±) is not what the line says. Equal is no worse: the line's
# figure is the bound, written on the side of its run that does not favour the design.
# Returns "" when the line vouches for X, or what is wrong, to follow "its worst figure, X at
# CORNER,": worse than the line's figure, or a figure that cannot be held against X (none,
# not a number and its unit, another unit, a kind without a side).
proc tubias::unmet::vouches {l kind unit x} {
    set at "spec/unmet.tsv line [dict get $l line]"
    set whose [expr {[dict get $l design] eq "*" ? "a line for every design" : "a line for [dict get $l design]"}]
    set f [figure [dict get $l figure]]
    if {![llength $f]} { return "cannot be held against $at ($whose), whose figure '[dict get $l figure]' is not a number and its unit" }
    lassign $f y u
    if {$u ne $unit} { return "cannot be held against $at ($whose), whose figure [dict get $l figure] is in $u, not in the row's $unit" }
    switch $kind {
        ge          { set worse [expr {$x < $y}]; set how lower }
        le - supply { set worse [expr {$x > $y}]; set how higher }
        abs         { set worse [expr {abs($x) > abs($y)}]; set how "larger in magnitude" }
        default     { return "cannot be held against $at ($whose): a row of kind '$kind' has no side to be worse on" }
    }
    if {$worse} { return "is $how than the [dict get $l figure] that $at vouches for ($whose)" }
    return ""
}

# The list as make test prints it: one paragraph a line
proc tubias::unmet::text {lines} {
    set out {}
    foreach l $lines {
        lappend out "- [dict get $l row], [expr {[dict get $l design] eq "*" ? "every design" : [dict get $l design]}] ([dict get $l form] form, [dict get $l view] view): [dict get $l status]; best figure [dict get $l figure] at [dict get $l corner]"
        lappend out "    run: [dict get $l run]"
        lappend out "    why: [dict get $l why]"
        lappend out "    attempts: [dict get $l attempts]"
    }
    return [join $out \n]
}
