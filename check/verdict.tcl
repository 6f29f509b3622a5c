# What the check (check/check.tcl) decides a figure by: reading a result file, telling a figure
# from anything else, reading a limit, holding a figure against it, printing it with enough
# digits to tell it from its limit, and the least, most and worst of a row over its corners.
# The tests (tests/test_check.tcl) call these procs directly as well as through the check.
if {![llength [info commands tubias::slurp]]} { source [file join [file dirname [file normalize [info script]]] .. lib tubias files.tcl] }
if {![llength [info commands tubias::parse_limit]]} { source [file join [file dirname [file normalize [info script]]] .. lib tubias spec.tcl] }
namespace eval tubias::check { namespace export read_res figure parse_limit supply_range holds fmt least_most_worst }

# A result file (a bench's BENCH.res, the layout's *.res): one "KEY VALUE" a line, VALUE one
# word or a braced list (the layout's bounding boxes). Returns a dict: pairs (KEY -> VALUE as
# written) and errors (one sentence per line that is not two fields, or a key written twice).
# Blank lines are skipped. A file that cannot be read is an error of its own (the caller says
# "missing").
proc tubias::check::read_res {path} {
    set pairs {}
    set errors {}
    set n 0
    foreach line [split [tubias::slurp $path] \n] {
        incr n
        if {[string trim $line] eq ""} { continue }
        if {![string is list -strict $line] || [llength $line] != 2} {
            lappend errors "line $n of [file tail $path] is not KEY VALUE: '[string range $line 0 59]'"
            continue
        }
        lassign $line k v
        if {[dict exists $pairs $k]} {
            lappend errors "[file tail $path] gives $k twice (line $n)"
            continue
        }
        dict set pairs $k $v
    }
    return [dict create pairs $pairs errors $errors]
}

# A figure: a finite decimal number as the benches print it. Returns {ok X} or {bad REASON}.
# inf, -inf, nan, hexadecimal, text, an empty value and a number too large for a double are
# not figures.
proc tubias::check::figure {v} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
        return [list bad "'[string range $v 0 29]' is not a number"]
    }
    set x [expr {double($v)}]
    if {!(abs($x) < Inf)} { return [list bad "'$v' is not a finite number"] }
    return [list ok $v]
}

# A limit of a spec table (lib/tubias/spec.tcl reads it for every reader of the tables)
proc tubias::check::parse_limit {text} { return [tubias::parse_limit $text] }

# The supply limit's ends: {low high} in V
proc tubias::check::supply_range {lim} {
    lassign $lim - nom pc
    return [list [expr {$nom * (1 - $pc / 100.0)}] [expr {$nom * (1 + $pc / 100.0)}]]
}

# Does the figure X (a finite number) hold LIM? Both ends are inclusive: "at least 45" holds 45.
# An info limit holds every figure.
proc tubias::check::holds {lim x} { return [tubias::limit_holds $lim $x] }

# A figure as the check prints it: five significant digits, more when five would read on the
# other side of LIM than the figure is, or equal to the limit's own figure when the figure is not
# (15.00001 against ±15 prints 15.00001, not 15; 29.99999 against ≥30 not 30).
proc tubias::check::fmt {x {lim info}} {
    if {[lindex $lim 0] ni {ge le abs}} { return [format %.5g $x] }
    set l [lindex $lim 1]
    set mag [expr {[lindex $lim 0] eq "abs" ? abs($x) : $x}]
    for {set d 5} {$d <= 17} {incr d} {
        set s [format %.${d}g $x]
        set smag [expr {[lindex $lim 0] eq "abs" ? abs($s) : $s}]
        if {[holds $lim $s] == [holds $lim $x] && ($smag != $l || $mag == $l)} { return $s }
    }
    return [format %.17g $x]
}

# The least and most of a row's figures over its corners, and its worst corner: the one
# farthest on the wrong side of the limit (the least for "at least", the most for "at most"
# and for the supply row, the largest magnitude for "within ±"; none for an info row).
# NUMS: the figures, CORNERS: the corner of each. Returns {least most worst_corner}; the
# corner is "—" when the row has no side.
proc tubias::check::least_most_worst {lim nums corners} {
    if {![llength $nums]} { return [list — — —] }
    set lo [lindex $nums 0]
    set hi $lo
    set worst [lindex $corners 0]
    set wv $lo
    foreach n $nums c $corners {
        if {$n < $lo} { set lo $n }
        if {$n > $hi} { set hi $n }
        switch [lindex $lim 0] {
            ge          { if {$n < $wv} { set wv $n; set worst $c } }
            le - supply { if {$n > $wv} { set wv $n; set worst $c } }
            abs         { if {abs($n) > abs($wv)} { set wv $n; set worst $c } }
        }
    }
    if {[lindex $lim 0] ni {ge le abs supply}} { set worst — }
    return [list $lo $hi $worst]
}
