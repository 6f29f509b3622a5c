# CACE's verdicts against tubias's check, row by row.
#   source it: tubias::agree::summary_rows, tubias::agree::compare, tubias::agree::disagreement_lines
#   or run it: tclsh agree.tcl VERDICTS_TSV CHECK_TSV OUT_TSV   (exit 1 on a disagreement)
# A row's CACE verdict is FAIL when any CACE parameter holding it fails (or errs), pass when
# every one passes; tubias's is its check table's verdict (pass, info and spread rows pass).
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
if {![llength [info commands tubias::read_tsv]]} { source [file join [file dirname [file normalize [info script]]] .. lib tubias files.tcl] }
if {![llength [info commands tubias::unmet::find]]} { source [file join [file dirname [file normalize [info script]]] .. check unmet.tcl] }
namespace eval tubias::agree {}

# CACE's summary.md -> list of {parameter row min typ max status}, in datasheet order.
# ORDER: {parameter row result} in the order the datasheet lists its named results (result:
# the named result CACE prints; row: the spec row it stands for).
proc tubias::agree::summary_rows {text order} {
    set out {}
    set i 0
    foreach line [split $text \n] {
        set cells [lmap x [split [string trim $line |] |] {string trim [string map [list \u200b ""] $x]}]
        if {[llength $cells] != 10 || [lindex $cells 0] eq "Parameter" || [string match :-* [lindex $cells 0]]} { continue }
        lassign [lindex $order $i] pname row result
        if {[lindex $cells 2] ne $result} { error "CACE summary row [expr {$i + 1}] is '[lindex $cells 2]', expected $result of $pname" }
        lappend out [list $pname $row [lindex $cells 4] [lindex $cells 6] [lindex $cells 8] [lindex $cells 9]]
        incr i
    }
    if {$i != [llength $order]} { error "CACE summary has $i rows, the datasheet [llength $order]" }
    return $out
}

# number at the start of a CACE value cell ("294.915 mV", "-inf %")
proc tubias::agree::num {cell} {
    if {[regexp {^\s*(-?inf|nan|-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $cell -> x]} { return $x }
    return ""
}

# The least (WHICH min) or most (max) of CELLS, {figure text} pairs of one row's min or max
# cells, as CACE printed it: its text, unit and digits kept (CACE prints three decimals; fewer
# would read 29.996 dB as 30 beside "at least 30"). -inf and inf order as numbers; a nan,
# a figure CACE could not make, has no order, and a least or most taken past it would hide it,
# so it is the row's least or most; no cell: "—".
proc tubias::agree::extreme {cells which} {
    if {![llength $cells]} { return — }
    foreach c $cells { if {[string match -nocase nan [lindex $c 0]]} { return [lindex $c 1] } }
    set sorted [lsort -real -index 0 $cells]
    return [lindex [expr {$which eq "min" ? [lindex $sorted 0] : [lindex $sorted end]}] 1]
}

# VERDICTS (rows of verdicts.tsv), CHECK (rows of check_FORM.tsv) -> {table disagreements}
# table: dicts row specification limit cace_min cace_max cace tubias agree
proc tubias::agree::compare {verdicts check} {
    set by {}
    foreach v $verdicts {
        set row [dict get $v row]
        dict lappend by $row $v
    }
    set chk {}
    foreach c $check { dict set chk [dict get $c row] $c }
    set table {}
    set bad {}
    dict for {row vs} $by {
        set statuses [lmap v $vs {lindex [dict get $v status] 0}]
        if {"Fail" in $statuses} {
            set cace FAIL
        } elseif {[llength [lsearch -all -inline -not -exact $statuses Pass]] == 0} {
            set cace pass
        } elseif {[llength [lsearch -all -inline -not -glob $statuses Skip*]] == 0} {
            set cace skipped
        } else {
            set cace "error ([join [lsort -unique $statuses] /])"
        }
        set lo {}; set hi {}
        foreach v $vs {
            foreach {k var} {min lo max hi} {
                set cell [string trim [dict get $v $k]]
                set x [num $cell]
                if {$x ne ""} { lappend $var [list $x $cell] }
            }
        }
        set cmin [extreme $lo min]
        set cmax [extreme $hi max]
        if {[dict exists $chk $row]} {
            set c [dict get $chk $row]
            set tv [dict get $c verdict]
            # a failing row on the list of what tubias does not meet reads "FAIL (listed)"
            set tub [expr {$tv eq "FAIL" || $tv eq "FAIL (listed)" ? "FAIL" : ($tv in {pass info} || [string match spread* $tv] ? "pass" : $tv)}]
            # a row one side did not run (the layout rows before the layout) is not shared
            set agree [expr {$cace eq "skipped" || [string match n/a* $tv] || [string match "FAIL (no layout figure*" $tv] ? "n/a" : ($cace eq $tub ? "yes" : "NO")}]
            if {$agree eq "NO"} { lappend bad $row }
            set specification [dict get $c specification]
            set limit [dict get $c limit]
        } else {
            set tv —; set specification —; set limit —; set agree "n/a"
        }
        lappend table [dict create row $row specification $specification limit $limit cace_min $cmin cace_max $cmax cace $cace tubias $tv agree $agree]
    }
    # rows of the check that CACE does not hold (layout rows before the layout lands)
    foreach c $check {
        if {![dict exists $by [dict get $c row]]} {
            lappend table [dict create row [dict get $c row] specification [dict get $c specification] limit [dict get $c limit] cace_min — cace_max — cace "not in CACE run" tubias [dict get $c verdict] agree n/a]
        }
    }
    return [list $table $bad]
}

# The rows of TABLE (compare's) on which CACE and tubias's check disagree, one line each, in the
# table's order: the row, CACE's verdict with its least and most figures, the check's verdict
# ("drc_magic: CACE FAIL (3 to 3), tubias's check pass")
proc tubias::agree::disagreement_lines {table} {
    set out {}
    foreach r $table {
        if {[dict get $r agree] ne "NO"} { continue }
        lappend out "[dict get $r row]: CACE [dict get $r cace] ([dict get $r cace_min] to [dict get $r cace_max]), tubias's check [dict get $r tubias]"
    }
    return $out
}

# A row that CACE skipped (its verdict "skipped": the physical rows on the schematic, where CACE
# runs no layout tool) is on the list of what tubias does not meet as cace:ROW, not built, for
# DESIGN in FORM and VIEW; a listed cace:ROW that CACE did not skip is a stale line. LINES: the
# list (tubias::unmet::read). Returns the problems, one sentence each.
proc tubias::agree::skipped_problems {table lines design form view} {
    set p {}
    foreach r $table {
        set row [dict get $r row]
        set l [tubias::unmet::find $lines cace:$row $design $form $view]
        set skipped [expr {[dict get $r cace] eq "skipped"}]
        if {$skipped && ($l eq "" || [dict get $l status] ne "not built")} {
            lappend p "CACE skipped row $row of $design ($form form, $view view), and spec/unmet.tsv holds no line cace:$row not built for it"
        }
        if {!$skipped && $l ne ""} {
            lappend p "spec/unmet.tsv line [dict get $l line] says CACE does not measure row $row of $design ($form form, $view view), but CACE's verdict is '[dict get $r cace]': a stale line"
        }
    }
    return $p
}

# What stops CACE's verdicts from being read, after CACE ran in ROOT (cace_run.tcl) with exit
# status STATUS (0, a number, or the words of a signal that ended it): one sentence each, none
# when its summary is there to read. With --nofail CACE exits 0 whatever its verdicts.
proc tubias::agree::run_problems {status root} {
    set p {}
    if {$status ne "0"} { lappend p "CACE exited with $status: it could not run" }
    set runs [lsort [glob -nocomplain -directory [file join $root runs] -type d RUN_*]]
    if {![llength $runs]} {
        lappend p "CACE made no run folder in [file join $root runs]"
    } elseif {![file exists [file join [lindex $runs end] summary.md]]} {
        lappend p "CACE wrote no summary.md in [lindex $runs end]"
    }
    return $p
}

# The check table CACE's verdicts are held against: tubias's check of the same netlist
# (BUILD/check_[cx_][TAG_]FORM.tsv: the schematic's, or the flat extraction's for source pex),
# "" for CACE's own extractions (layout, rcx), which no check of tubias reads. A table that
# should be there and is not is an error: a comparison that cannot run does not pass.
proc tubias::agree::check_table {build source tag form} {
    if {$source in {layout rcx}} { return "" }
    if {$source ni {schematic pex}} { error "no source '$source' (schematic, pex, layout or rcx)" }
    set chk [file join $build [expr {$source eq "pex" ? "check_cx_" : "check_"}][expr {$tag eq "" ? "" : "${tag}_"}]$form.tsv]
    if {![file exists $chk]} {
        error "no check table $chk to hold CACE's verdicts against: run the check of the same form first (make check-[expr {$source eq "pex" ? "cx-" : ""}]$form)"
    }
    return $chk
}

proc tubias::agree::write {table path} {
    set keys {row specification limit cace_min cace_max cace tubias agree}
    set lines [list [join $keys \t]]
    foreach r $table { lappend lines [join [lmap k $keys {dict get $r $k}] \t] }
    tubias::spit $path [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv verdicts check out
    lassign [tubias::agree::compare [tubias::read_tsv $verdicts] [tubias::read_tsv $check]] table bad
    tubias::agree::write $table $out
    if {[llength $bad]} {
        puts "agree: CACE and tubias's check disagree on: [join $bad {, }]"
        foreach l [tubias::agree::disagreement_lines $table] { puts "agree: $l" }
        exit 1
    }
    puts "agree: CACE and tubias's check agree on every row they share ([llength $table] rows; $out)"
}
