#!/usr/bin/env tclsh
# The margins table of a sign-off: for each row of the spec tables, its least margin over the
# corners of a form on the schematic and after extraction, the corner of each, and a mark on a
# row that holds within a tenth of its limit.
#   margins.tcl BUILD_DIR FORM [OUT.tsv]
# Reads the check's own tables (check/check.tcl writes BUILD_DIR/check_[cx_][ptat_]FORM.tsv: the
# figure at each corner, an extracted cell as "extracted (schematic)") and the spec tables for
# each row's limit and unit. A margin is how far the figure lies on the passing side of the
# limit, in the row's unit: figure − limit for "at least", limit − figure for "at most",
# bound − |figure| for "within ±", the specification's lowest supply − figure for the supply
# row; a failing figure has a negative margin. A row is marked "near" when its least margin,
# on either view, is at least 0 and under a tenth of its limit's magnitude (a limit of 0, as
# the rejection's minimum, has no tenth, and a count or the LVS verdict is held whole: those rows
# are not marked; a failing row reads FAIL in its verdict). Info rows and rows the form does not hold have no margin. Prints the table; writes
# OUT.tsv (default BUILD_DIR/margins_FORM.tsv). Exit 0 when it could be made, 2 when a check
# table of the schematic is missing or a cell cannot be read (a check that has not run leaves
# no margins: the sign-off then fails).
# Read as UTF-8 whatever the locale (see check/check.tcl)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
if {![llength [info commands tubias::slurp]]} { source [file join [file dirname [file normalize [info script]]] .. lib tubias files.tcl] }
if {![llength [info commands tubias::parse_limit]]} { source [file join [file dirname [file normalize [info script]]] .. lib tubias spec.tcl] }
namespace eval tubias::margins {
    variable spec_dir [file normalize [file join [file dirname [file normalize [info script]]] .. spec]]
    # each spec table and the tag of its check tables (check/check.tcl: check_[SOURCE_][TAG]FORM.tsv)
    variable tables {spec.tsv "" ptat.tsv ptat_}
}

# The margin of the figure X against LIM (tubias::parse_limit's form); "" for an info limit
proc tubias::margins::margin {lim x} {
    switch [lindex $lim 0] {
        ge     { return [expr {$x - [lindex $lim 1]}] }
        le     { return [expr {[lindex $lim 1] - $x}] }
        abs    { return [expr {[lindex $lim 1] - abs($x)}] }
        supply { return [expr {[lindex $lim 1] * (1 - [lindex $lim 2] / 100.0) - $x}] }
        info   { return "" }
    }
    error "a limit of kind '[lindex $lim 0]'"
}

# The least margin of the figures XS (one per corner of CORNERS) against LIM: {margin corner},
# the first corner of the least on a tie; {"" —} with no figure or an info limit
proc tubias::margins::least {lim xs corners} {
    set best ""
    set at —
    foreach x $xs c $corners {
        set m [margin $lim $x]
        if {$m eq ""} { return [list "" —] }
        if {$best eq "" || $m < $best} { set best $m; set at $c }
    }
    return [list $best $at]
}

# Is a least margin M "near" LIM: at least 0 and under a tenth of the limit's magnitude. A count
# (UNIT errors, runs or categories) or a verdict without a unit (the LVS row's 1) is held whole:
# not marked.
proc tubias::margins::near {lim m {unit x}} {
    if {$m eq "" || $m < 0 || $unit in {errors runs categories ""}} { return 0 }
    set l [expr {[lindex $lim 0] eq "supply" ? [lindex $lim 1] * (1 - [lindex $lim 2] / 100.0) : [lindex $lim 1]}]
    return [expr {$m < 0.1 * abs($l)}]
}

# A check table (check/check.tcl's TSV) -> dict: corners, rows (id -> {cells verdict}). A cell
# of an extracted table "x (y)" gives x. Errors on a table that is not one.
proc tubias::margins::read_check {path} {
    set lines [split [string trimright [tubias::slurp $path] \n] \n]
    set head [split [lindex $lines 0] \t]
    if {[lrange $head 0 2] ne {row specification limit} || [lindex $head end] ne "verdict" || [llength $head] < 5} {
        error "[file tail $path] is not a check table (its header is '[join $head { }]')"
    }
    set corners [lrange $head 3 end-1]
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set f [split $line \t]
        if {[llength $f] != [llength $head]} { error "line $n of [file tail $path] has [llength $f] fields, not [llength $head]" }
        dict set rows [lindex $f 0] [list [lrange $f 3 end-1] [lindex $f end]]
    }
    return [dict create corners $corners rows $rows]
}

# The figures of a row's cells: {xs corners}; a cell that is neither a figure, "x (y)" nor a
# dash ("—": not run there), such as "missing" or "nan", is an error
proc tubias::margins::figures {cells corners} {
    set num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set xs {}
    set at {}
    foreach v $cells c $corners {
        if {$v eq "—"} { continue }
        if {![regexp "^($num)( \\(.*\\))?\$" $v -> x]} { error "the cell at $c reads '$v'" }
        lappend xs $x
        lappend at $c
    }
    return [list $xs $at]
}

# The margins of a build folder's checks of FORM: a list of dicts, one a row of both tables:
# id, table, limit, unit, sch {margin corner}, cx {margin corner} ("" when the form has no
# extracted check), near 0|1, verdict (the schematic's, then the extracted one's)
proc tubias::margins::collect {build form} {
    variable tables
    variable spec_dir
    set out {}
    foreach {table tag} $tables {
        set spec [tubias::read_tsv [file join $spec_dir $table]]
        set sch [file join $build check_$tag$form.tsv]
        set cx [file join $build check_cx_$tag$form.tsv]
        if {![file exists $sch]} { error "no check of the schematic for $table ([file tail $sch]): the check did not run" }
        set s [read_check $sch]
        set x [expr {[file exists $cx] ? [read_check $cx] : ""}]
        foreach r $spec {
            set id [dict get $r id]
            set lim [tubias::parse_limit [dict get $r limit]]
            set row [dict create id $id table $table limit [dict get $r limit] unit [dict get $r unit] sch {} cx {} near 0 verdict {}]
            set verdicts {}
            foreach view {sch cx} t [list $s $x] {
                if {$t eq ""} { continue }
                if {![dict exists $t rows $id]} { error "the check table of $table ([expr {$view eq "sch" ? "schematic" : "extracted"}]) has no row $id" }
                lassign [dict get $t rows $id] cells verdict
                lappend verdicts $verdict
                if {[lindex $lim 0] eq "info" || [string match "not *" $verdict] || [string match "info*" $verdict] || [string match "spread*" $verdict]} {
                    dict set row $view [list "" —]
                    continue
                }
                # a cell that is no figure ("missing", "nan"): the check failed the row; no margin
                if {[catch {figures $cells [dict get $t corners]} fc]} { dict set row $view [list "" "no figure: $fc"]; continue }
                lassign $fc xs at
                if {[string match layout:* [dict get $r bench]]} { set at [lmap c $at {list layout}] }
                set m [least $lim $xs $at]
                dict set row $view $m
                if {[near $lim [lindex $m 0] [dict get $r unit]]} { dict set row near 1 }
            }
            dict set row verdict [join $verdicts " / "]
            lappend out $row
        }
    }
    return $out
}

# the table's text (a margin printed with four significant digits, signed)
proc tubias::margins::text {rows} {
    set table [list [list row limit unit "schematic: least margin" at "extracted: least margin" at near verdict]]
    foreach r $rows {
        set cells [list [dict get $r id] [dict get $r limit] [dict get $r unit]]
        foreach view {sch cx} {
            lassign [dict get $r $view] m c
            if {[dict get $r $view] eq ""} { lappend cells "not run" —; continue }
            lappend cells [expr {$m eq "" ? "—" : [format %+.4g $m]}] $c
        }
        lappend cells [expr {[dict get $r near] ? "NEAR" : ""}] [dict get $r verdict]
        lappend table $cells
    }
    return $table
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv build form outf
    if {$build eq "" || $form eq ""} { puts stderr "usage: margins.tcl BUILD_DIR FORM \[OUT.tsv\]"; exit 2 }
    if {$outf eq ""} { set outf [file join $build margins_$form.tsv] }
    if {[catch {tubias::margins::collect $build $form} rows]} { puts stderr "margins: $rows"; exit 2 }
    set table [tubias::margins::text $rows]
    tubias::spit $outf [join [lmap r $table {join $r \t}] \n]\n
    set widths {}
    foreach row $table {
        set i 0
        foreach cell $row {
            set w [string length $cell]
            if {[llength $widths] <= $i} { lappend widths $w } elseif {$w > [lindex $widths $i]} { lset widths $i $w }
            incr i
        }
    }
    foreach row $table {
        set line ""
        set i 0
        foreach cell $row { append line [format "%-*s  " [lindex $widths $i] $cell]; incr i }
        puts [string trimright $line]
    }
    set near [lmap r $rows {expr {[dict get $r near] ? [dict get $r id] : [continue]}}]
    puts "margins: [llength $near] row(s) within a tenth of their limit[expr {[llength $near] ? ": [join $near {, }]" : ""}] (a limit of 0, a count and the LVS verdict are not marked); written to $outf"
    exit 0
}
