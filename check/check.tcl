#!/usr/bin/env tclsh
# Hold every measured figure of a design against a spec table (spec/spec.tsv, spec/ptat.tsv).
#   check.tcl SPEC BUILD_DIR FORM [--source schematic|cx|rcx] [--quiet] [--unmet LIST] [--design NAME]
# Prints one table (row, specification's figure, limit, value at each corner, verdict), writes
# BUILD_DIR/check_FORM.tsv (check_SOURCE_FORM.tsv), then, in its own name ("check: "), a line for
# each failing row (its worst figure and corner against its limit, or why it fails) and a closing
# line; exits 1 if any row fails, a figure has no figure, or a checked row does not run in the
# form, unless the list of what tubias does
# not meet (spec/unmet.tsv, or LIST) holds a line for that row of the design (NAME, by default
# the build folder's name; a line naming it, or a * line for every design) in that form and
# view, and the row's worst figure is no worse than the line's figure (worse, it fails and the
# check says both). A listed row that holds, or that has no figure, fails: the list is stale.
# With --source cx or rcx the figures come from the benches run on the extracted netlists
# (BUILD_DIR/SOURCE/<corner>) and each cell also shows the schematic's figure. Rows whose
# bench is layout:KEY read KEY from BUILD_DIR/layout/*.res (area, DRC, LVS). A figure is a finite decimal number: inf, nan, text, a missing key or
# file, or a result file with a line that is not KEY VALUE leaves the row without one, and the
# check prints why (check/verdict.tcl reads files, figures and limits; exit 2: a spec table,
# form or list that cannot be read).
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim corners.tcl]
source [file join $here .. lib tubias files.tcl]
source [file join $here unmet.tcl]
source [file join $here verdict.tcl]
namespace import tubias::slurp tubias::read_tsv
namespace import tubias::check::read_res tubias::check::figure tubias::check::parse_limit tubias::check::holds tubias::check::fmt

# ARR(corner,bench) -> what read_res made of BUILD/corner/bench.res (no entry: no file)
proc load_results {arr build corners} {
    upvar #0 $arr results
    foreach c $corners {
        foreach f [glob -nocomplain -directory [file join $build $c] *.res] {
            set results($c,[file rootname [file tail $f]]) [read_res $f]
        }
    }
}

# The figure KEY of BENCH at CORNER in ARR: {ok VALUE ""}, {missing "" WHY} or {bad TEXT WHY}
# (TEXT: what stands there instead of a figure). A file with a line that cannot be read gives
# no figure at all: the line might have been this one.
proc lookup {arr c bench key} {
    upvar #0 $arr results
    if {![info exists results($c,$bench)]} { return [list missing "" "$c/$bench.res is missing"] }
    set d $results($c,$bench)
    if {[llength [dict get $d errors]]} { return [list bad unreadable "$c/[join [dict get $d errors] {; }]"] }
    if {![dict exists $d pairs $key]} { return [list missing "" "$c/$bench.res has no $key"] }
    set v [dict get $d pairs $key]
    lassign [figure $v] st why
    if {$st ne "ok"} { return [list bad [string range $v 0 11] "$key at $c is $why"] }
    return [list ok $v ""]
}

# a cell without a figure: "missing", or the text that stands there ("nan", "inf", "unreadable")
proc shown {st v} {
    if {$st eq "missing"} { return missing }
    return $v
}

# why a row failed, a sentence per corner (printed after the table)
set whys {}
proc why {id text} {
    global whys
    dict lappend whys $id $text
}

set argv [lassign $argv spec build form]
set quiet [expr {"--quiet" in $argv}]
set source schematic
if {[set i [lsearch $argv --source]] >= 0} { set source [lindex $argv $i+1] }
if {$source ni {schematic cx rcx}} { puts stderr "check: --source is schematic, cx or rcx, not '$source'"; exit 2 }
set unmet_path [file join $here .. spec unmet.tsv]
if {[set i [lsearch $argv --unmet]] >= 0} { set unmet_path [lindex $argv $i+1] }
set design [file tail [file normalize $build]]
if {[set i [lsearch $argv --design]] >= 0} { set design [lindex $argv $i+1] }
set view [expr {$source eq "schematic" ? "schematic" : "extracted"}]
if {[catch {tubias::unmet::read $unmet_path} unmet]} { puts stderr "check: $unmet"; exit 2 }
set unmet_bad {}
foreach l $unmet {
    if {[tubias::unmet::concerns $l $design]} { lappend unmet_bad {*}[tubias::unmet::problems $l] }
}
if {[catch {corners_of $form} corners]} { puts stderr "check: $corners"; exit 2 }
if {$source ne "schematic"} {
    # the schematic's figures, for the side-by-side cells
    load_results sch $build $corners
    load_results results [file join $build $source] $corners
    # benches that run on the schematic only (the OTA on fixed rails has no regulator):
    # their figures are the schematic's
    foreach c $corners {
        foreach b $schematic_only {
            if {[info exists sch($c,$b)] && ![info exists results($c,$b)]} { set results($c,$b) $sch($c,$b) }
        }
    }
} else {
    load_results results $build $corners
}
# layout figures: every KEY VALUE line of BUILD_DIR/layout/*.res; a line that cannot be read,
# or a key two files give, leaves every layout row without a figure
set layout {}
set layout_errors {}
set layout_files [lsort [glob -nocomplain -directory [file join $build layout] *.res]]
foreach f $layout_files {
    set d [read_res $f]
    lappend layout_errors {*}[lmap e [dict get $d errors] {string cat layout/ $e}]
    dict for {k v} [dict get $d pairs] {
        if {[dict exists $layout $k]} { lappend layout_errors "layout/*.res give $k twice" }
        dict set layout $k $v
    }
}
# a schematic's figure beside an extracted one: the figure, or what stands in its place
proc sch_cell {c bench key lim} {
    if {![array exists ::sch]} { return — }
    lassign [lookup sch $c $bench $key] st v
    if {$st eq "ok"} { return [fmt $v $lim] }
    if {$st eq "missing"} { return — }
    return $v
}
if {[catch {read_tsv $spec} rows]} { puts stderr "check: cannot read the spec table $spec: $rows"; exit 2 }
# every row's limit and bench must read before any is judged
foreach r $rows {
    if {[catch {parse_limit [dict get $r limit]} msg]} { puts stderr "check: $spec row [dict get $r id]: $msg"; exit 2 }
    set b [dict get $r bench]
    set ok [expr {[lindex $msg 0] eq "supply" ? [regexp {^\w+:\w+$} $b] : [regexp {^(layout:\w+|\w+:\w+(@spread|@tt)?)$} $b]}]
    if {!$ok} { puts stderr "check: $spec row [dict get $r id]: the bench '$b' is not BENCH:KEY, BENCH:KEY@spread, BENCH:KEY@tt or layout:KEY"; exit 2 }
}
set notes {}

# A row's verdict held against the list (spec/unmet.tsv): VERDICT is the row's own (pass,
# FAIL, info, "not in the FORM form"), KIND its limit's kind, UNIT its unit, MISSING how many
# of its figures were missing or not numbers, XS and XC its figures and their corners. A
# failing row that the list holds as unmet (a line naming the design, or a * line for every
# design), every figure present and its worst no worse than the line's figure
# (tubias::unmet::vouches), reads "FAIL (listed)" and does not fail the check; worse than the
# line's figure, it reads FAIL and the check says both figures. A checked row that the form
# does not run reads "not built (listed)" when the list holds it as not built. Anything else
# the list says of a row is stale and fails; so does a checked row not run in the form and
# not listed.
set worse {}
set reasons {}
proc listed_verdict {id verdict kind unit missing {xs {}} {xc {}}} {
    global unmet design form view worse reasons
    set l [tubias::unmet::find $unmet $id $design $form $view]
    set notrun [string match "not in the *" $verdict]
    if {$l eq ""} {
        if {$notrun && $kind ne "info"} { return "FAIL ($verdict, and not on the list of what tubias does not meet)" }
        if {$notrun} { return "info: $verdict" }
        return $verdict
    }
    set at "spec/unmet.tsv line [dict get $l line]"
    set whose [expr {[dict get $l design] eq "*" ? "every design" : [dict get $l design]}]
    if {[dict get $l status] eq "not built"} {
        if {$notrun} {
            dict set reasons $id "not built in the $form form ($at, $whose): [dict get $l why]"
            return "not built (listed)"
        }
        return "FAIL (listed as not built in $at, but it has figures: a stale line)"
    }
    if {$notrun} { return "FAIL (listed as unmet in $at, but not run in the $form form)" }
    if {$kind eq "info"} { return "FAIL (an info row, listed in $at)" }
    if {$missing} { return $verdict }
    if {$verdict eq "FAIL"} {
        # the worst figure: the least for at least, the most for at most and the supply row,
        # the largest magnitude for within ±
        set wc [lindex [tubias::check::least_most_worst [list $kind] $xs $xc] 2]
        set x [lindex $xs [lsearch -exact $xc $wc]]
        if {$x eq ""} {
            dict set worse $id "it has no figure to hold against the [dict get $l figure] of $at"
            return FAIL
        }
        set y [lindex [tubias::unmet::figure [dict get $l figure]] 0]
        # printed with the digits that tell it from the line's figure
        set shown [fmt $x]
        if {$y ne ""} {
            switch $kind {
                ge  { set shown [fmt $x [list ge $y]] }
                abs { set shown [fmt $x [list abs [expr {abs($y)}]]] }
                default { set shown [fmt $x [list le $y]] }
            }
        }
        set own "its worst figure, $shown[expr {$unit eq "" ? "" : " $unit"}] at $wc,"
        set no [tubias::unmet::vouches $l $kind $unit $x]
        if {$no ne ""} {
            dict set worse $id "$own $no"
            return FAIL
        }
        dict set reasons $id "$own against the list's [dict get $l figure] at [dict get $l corner] ($at, $whose): [dict get $l why]"
        return "FAIL (listed)"
    }
    # a line for every design speaks for the designs that fail the row: a call of the generator
    # beyond the configurations that holds it passes; a configuration that holds it makes the
    # line stale (the list's figures and runs are the configurations')
    if {[dict get $l design] eq "*" && $design ni [configurations]} {
        dict set reasons $id "it holds here; $at speaks for every design that fails it"
        return $verdict
    }
    return "FAIL (listed as unmet in $at, but it holds: a stale line)"
}
# the names of the configurations of the first release (configs/*.args)
proc configurations {} {
    global here
    return [lsort [lmap f [glob -nocomplain -directory [file join $here .. configs] *.args] {file rootname [file tail $f]}]]
}

set out {}
set nfail 0
# the failing rows: {id verdict limit limit-as-written unit figures corners} each
set failing {}
set table {}
lappend table [list row specification limit {*}$corners verdict]
foreach r $rows {
    set id [dict get $r id]
    set lim [parse_limit [dict get $r limit]]
    set bench [dict get $r bench]
    # a row of a bench the form does not hold (the calls form holds those that a call's sizes
    # decide, sim/corners.tcl calls_benches): not judged there, and not on the list
    if {[regexp {^(\w+):} $bench -> b0] && $b0 ne "layout" && ![form_holds $form $b0]} {
        set vals [lmap c $corners {list —}]
        set verdict "not held in the $form form"
        lappend table [list $id [dict get $r specification] [dict get $r limit] {*}$vals $verdict]
        lappend out [list $id $vals $verdict]
        continue
    }
    set vals {}
    # the row's figures and their corners, for the list's figure (listed_verdict)
    set xs {}
    set xc {}
    set verdict pass
    # figures missing or not numbers (their reasons: why)
    set nmissing 0
    if {[lindex $lim 0] eq "supply"} {
        # the specification's global supply, nom ±pc %: the design holds it when, at every
        # corner where the supply sweep runs, the lowest supply at which it still holds its
        # current row, both rails' headroom and both loops (BENCH's figure, V) is at most the
        # specification's lowest, and its own supply range (the sweep's vdd_low, vdd_high)
        # covers the specification's. Three terms, each at every such corner.
        lassign [tubias::check::supply_range $lim] lo hi
        regexp {^(\w+):(\w+)$} $bench -> b key
        set any 0
        foreach c $corners {
            if {![bench_runs $form $c $b $source]} { lappend vals —; continue }
            set any 1
            set cell ""
            foreach {k side} [list $key lo vdd_low lo vdd_high hi] {
                lassign [lookup results $c $b $k] st v w
                if {$st ne "ok"} {
                    set verdict FAIL
                    incr nmissing
                    why $id $w
                    if {$k eq $key} { set cell [shown $st $v] }
                    continue
                }
                # 1 nV for the rounding of nom × (1 ± pc/100)
                set term [expr {$side eq "lo" ? [list le [expr {$lo + 1e-9}]] : [list ge [expr {$hi - 1e-9}]]}]
                if {$k eq $key} {
                    lappend xs $v
                    lappend xc $c
                    set cell [fmt $v $term]
                    if {$source ne "schematic"} { append cell " ([sch_cell $c $b $k $term])" }
                }
                if {![holds $term $v]} {
                    set verdict FAIL
                    if {$k ne $key} {
                        lappend notes "$id: the design runs at [lindex [lookup results $c $b vdd_low] 1] to [lindex [lookup results $c $b vdd_high] 1] V at $c, which does not cover the specification's [format %.3g $lo] to [format %.3g $hi] V"
                    }
                }
            }
            lappend vals $cell
        }
        if {!$any} { set verdict FAIL; incr nmissing; why $id "the supply sweep runs at no corner of the $form form" }
    } elseif {[regexp {^layout:(\w+)$} $bench -> key]} {
        # one figure for the block, shown in the typical column
        if {[llength $layout_errors]} {
            set st bad; set v unreadable; set w [join $layout_errors {; }]
        } elseif {![dict exists $layout $key]} {
            set st missing; set v ""
            set w [expr {[llength $layout_files] ? "layout/*.res has no $key" : "no layout/*.res"}]
        } else {
            lassign [figure [dict get $layout $key]] st w
            set v [dict get $layout $key]
            if {$st ne "ok"} { set w "$key is $w" }
        }
        if {$st eq "ok"} {
            set cell [fmt $v $lim]
            lappend xs $v
            lappend xc layout
        } else {
            set cell [shown $st [string range $v 0 11]]
        }
        foreach c $corners { lappend vals [if {$c eq $typical} { set cell } else { list — }] }
        if {$st eq "missing"} {
            incr nmissing
            why $id $w
            set verdict "FAIL (no layout figure; run make layout)"
        } elseif {$st ne "ok"} {
            incr nmissing
            why $id $w
            set verdict FAIL
        } elseif {![holds $lim $v]} {
            set verdict FAIL
        } elseif {[lindex $lim 0] eq "info"} {
            set verdict info
        }
    } else {
        regexp {^(\w+):(\w+)(@spread|@tt)?$} $bench -> b key mode
        # a bench that this form does not run at any corner (the full form's only): no verdict
        if {![llength [lmap c $corners {expr {[bench_runs $form $c $b $source] ? $c : [continue]}}]]} {
            set vals [lmap c $corners {list —}]
            set verdict [listed_verdict $id "not in the $form form" [lindex $lim 0] [dict get $r unit] 0]
            if {[string match FAIL* $verdict]} { incr nfail; lappend failing [list $id $verdict $lim [dict get $r limit] [dict get $r unit] {} {}] }
            lappend table [list $id [dict get $r specification] [dict get $r limit] {*}$vals $verdict]
            lappend out [list $id $vals $verdict]
            continue
        }
        set any 0
        foreach c $corners {
            # a bench that does not run at this corner in this form
            if {![bench_runs $form $c $b $source]} { lappend vals —; continue }
            # a row held at the typical corner only
            if {$mode eq "@tt" && $c ne $typical} { lappend vals —; continue }
            set any 1
            lassign [lookup results $c $b $key] st v w
            if {$st ne "ok"} {
                set verdict FAIL
                incr nmissing
                why $id $w
                lappend vals [shown $st $v]
                continue
            }
            lappend xs $v
            lappend xc $c
            set cell [fmt $v $lim]
            if {$source ne "schematic" && $mode eq ""} { append cell " ([sch_cell $c $b $key $lim])" }
            lappend vals $cell
            if {![holds $lim $v]} { set verdict FAIL }
        }
        if {!$any} { set verdict FAIL; incr nmissing; why $id "the $form form runs $b at no corner where the row is held" }
        if {$mode eq "@spread" && $verdict ne "FAIL"} {
            # the spread of a positive quantity (a current, a bandwidth): max/min
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            if {$lo > 0} {
                set verdict [format "spread %.2f×" [expr {$hi / $lo}]]
            } else {
                set verdict FAIL
                incr nmissing
                why $id "a spread is of figures above zero, and the least is [fmt $lo]"
            }
        } elseif {[lindex $lim 0] eq "info" && $verdict ne "FAIL"} {
            set verdict info
        }
    }
    set verdict [listed_verdict $id $verdict [lindex $lim 0] [dict get $r unit] $nmissing $xs $xc]
    if {[string match FAIL* $verdict] && $verdict ne "FAIL (listed)"} { incr nfail; lappend failing [list $id $verdict $lim [dict get $r limit] [dict get $r unit] $xs $xc] }
    lappend table [list $id [dict get $r specification] [dict get $r limit] {*}$vals $verdict]
    lappend out [list $id $vals $verdict]
}

# Many corners (full form): print least, most and the worst corner per row instead of
# every column; BUILD_DIR/check_FORM.tsv keeps every value.
if {[llength $corners] > 8} {
    set summary [list [list row specification limit min max "worst corner" verdict]]
    foreach row [lrange $table 1 end] {
        set nums {}
        set at {}
        foreach v [lrange $row 3 end-1] c $corners {
            # an extracted cell reads "extracted (schematic)": the first figure counts
            set v [lindex [split $v " "] 0]
            if {[lindex [figure $v] 0] eq "ok"} { lappend nums $v; lappend at $c }
        }
        set lim [parse_limit [lindex $row 2]]
        lassign [tubias::check::least_most_worst $lim $nums $at] lo hi wc
        if {[llength $nums]} {
            set flim [expr {[lindex $lim 0] eq "supply" ? [list le [lindex [tubias::check::supply_range $lim] 0]] : $lim}]
            set lo [fmt $lo $flim]
            set hi [fmt $hi $flim]
        }
        lappend summary [list [lindex $row 0] [lindex $row 1] [lindex $row 2] $lo $hi $wc [lindex $row end]]
    }
    set printed $summary
} else {
    set printed $table
}

# print: the specification's column shortened to keep the table readable; the full text is in spec.tsv
set widths {}
foreach row $printed {
    set i 0
    foreach cell $row {
        if {$i == 1} { set cell [string range $cell 0 27] }
        set w [string length $cell]
        if {[llength $widths] <= $i} { lappend widths $w } elseif {$w > [lindex $widths $i]} { lset widths $i $w }
        incr i
    }
}
# the pair's table spec/spec.tsv writes check_FORM.tsv; another table (spec/ptat.tsv) its own
set tag [expr {[file tail $spec] eq "spec.tsv" ? "" : "[file rootname [file tail $spec]]_"}]
set f [open [file join $build [expr {$source ne "schematic" ? "check_${source}_$tag$form.tsv" : "check_$tag$form.tsv"}]] w]
fconfigure $f -encoding utf-8 -translation lf
foreach row $table { puts $f [join $row \t] }
close $f
foreach row $printed {
    if {$quiet} { continue }
    set line ""
    set i 0
    foreach cell $row {
        if {$i == 1} { set cell [string range $cell 0 27] }
        append line [format "%-*s  " [lindex $widths $i] $cell]
        incr i
    }
    puts [string trimright $line]
}
foreach n [lsort -unique $notes] { if {!$quiet} { puts "check: $n" } }
# why each failing row lacks a figure, --quiet or not: at most four corners a row
dict for {id ws} $whys {
    set ws [lsort -unique $ws]
    puts "check: $id has no figure where it is held: [join [lrange $ws 0 3] {; }][expr {[llength $ws] > 4 ? " (and [expr {[llength $ws] - 4}] more)" : ""}]"
}
# a listed row worse than the list's figure, or that cannot be held against it: both figures,
# --quiet or not; the reason of each listed row, unless --quiet
dict for {id w} $worse { puts "check: $id fails: $w" }
# every other failing row, --quiet or not: its worst figure against its limit, or why it fails
# (a row without a figure has said why above)
foreach fr $failing {
    lassign $fr id verdict lim limtext unit xs xc
    if {[dict exists $worse $id] || [dict exists $whys $id]} { continue }
    if {$verdict ne "FAIL"} { puts "check: $id fails: [regsub {^FAIL \((.*)\)$} $verdict {\1}]"; continue }
    lassign [tubias::check::least_most_worst $lim $xs $xc] - - wc
    if {$wc in {— ""}} { puts "check: $id fails against its limit $limtext"; continue }
    set wv [lindex $xs [lsearch -exact $xc $wc]]
    puts "check: $id fails: its worst figure, [fmt $wv $lim][expr {$unit eq "" ? "" : " $unit"}] [expr {$wc eq "layout" ? "on the layout" : "at $wc"}], against its limit $limtext"
}
if {!$quiet} { dict for {id w} $reasons { puts "check: $id is listed: $w" } }
foreach n $unmet_bad { puts "check: spec/unmet.tsv: $n" }
set listed [lmap row $table {expr {[lindex $row end] in {"FAIL (listed)" "not built (listed)"} ? [lindex $row 0] : [continue]}}]
if {[llength $listed]} {
    puts "check: [llength $listed] row(s) of $design on the list of what tubias does not meet (spec/unmet.tsv): [join $listed {, }]"
}
if {$nfail || [llength $unmet_bad]} {
    puts "check: $nfail row(s) FAIL for $design ($form form, $source)[expr {[llength $unmet_bad] ? "; the list has [llength $unmet_bad] malformed line(s)" : ""}]"
    exit 1
}
puts "check: every row holds or is on the list for $design ($form form, $source)"
exit 0
