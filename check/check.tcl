#!/usr/bin/env tclsh
# Hold every measured figure of a design against a spec table (spec/spec.tsv, spec/ptat.tsv).
#   check.tcl SPEC BUILD_DIR FORM [--source schematic|cx|rcx] [--quiet] [--unmet LIST] [--design NAME]
# Prints one table (row, specification's figure, limit, value at each corner, verdict), writes
# BUILD_DIR/check_FORM.tsv (check_SOURCE_FORM.tsv), and exits 1 if any row fails, a figure
# is missing or a checked row does not run in the form, unless the list of what tubias does
# not meet (spec/unmet.tsv, or LIST) holds a line for that row of the design (NAME, by default
# the build folder's name) in that form and view. A listed row that holds, or that has no
# figure, fails: the list is stale. With --source cx or rcx the figures come from the benches
# run on the extracted netlists (BUILD_DIR/SOURCE/<corner>) and each cell also shows the
# schematic's figure. Rows whose bench is layout:KEY read KEY from BUILD_DIR/layout/*.res
# (area, DRC, LVS).
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim corners.tcl]
source [file join $here .. lib tubias files.tcl]
source [file join $here unmet.tcl]
namespace import tubias::slurp tubias::read_tsv

# results(corner,bench) -> dict name value
proc load_results {build corners} {
    global results
    foreach c $corners {
        foreach f [glob -nocomplain -directory [file join $build $c] *.res] {
            set d {}
            foreach line [split [string trim [slurp $f]] \n] { dict set d [lindex $line 0] [lindex $line 1] }
            set results($c,[file rootname [file tail $f]]) $d
        }
    }
}

proc value {c bench key} {
    global results
    if {![info exists results($c,$bench)] || ![dict exists $results($c,$bench) $key]} { return "" }
    set v [dict get $results($c,$bench) $key]
    if {[string is double -strict $v] && $v eq $v && ![string match -nocase *nan* $v]} { return $v }
    return nan
}

# Parse a limit: returns {kind a b}: ge x | le x | abs x | info | supply nom pct
# (supply: the specification's global supply, nominal and tolerance in %)
proc parse_limit {text} {
    set t [string map {" " ""} $text]
    if {$t eq "info"} { return {info} }
    if {[regexp {^≥(.+)$} $t -> x]} { return [list ge $x] }
    if {[regexp {^≤(.+)$} $t -> x]} { return [list le $x] }
    if {[regexp {^±(.+)$} $t -> x]} { return [list abs $x] }
    if {[regexp {^([0-9.]+)±([0-9.]+)%$} $t -> n pc]} { return [list supply $n $pc] }
    error "check: cannot read limit '$text'"
}

proc holds {lim v} {
    if {$v eq "" || $v eq "nan"} { return 0 }
    switch [lindex $lim 0] {
        ge  { return [expr {$v >= [lindex $lim 1]}] }
        le  { return [expr {$v <= [lindex $lim 1]}] }
        abs { return [expr {abs($v) <= [lindex $lim 1]}] }
    }
    return 1
}

# five significant digits: a figure just past its limit (29.99 against ≥30) reads so
proc fmt {v} {
    if {$v eq ""} { return "—" }
    if {$v eq "nan"} { return "nan" }
    return [format %.5g $v]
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
    if {$design in [split [dict get $l design]]} { lappend unmet_bad {*}[tubias::unmet::problems $l] }
}
set corners [corners_of $form]
if {$source ne "schematic"} {
    # the schematic's figures, for the side-by-side cells
    load_results $build $corners
    array set sch [array get results]
    array unset results
    load_results [file join $build $source] $corners
    # benches that run on the schematic only (the OTA on fixed rails has no regulator):
    # their figures are the schematic's
    foreach c $corners {
        foreach b $schematic_only {
            if {[info exists sch($c,$b)] && ![info exists results($c,$b)]} { set results($c,$b) $sch($c,$b) }
        }
    }
} else {
    load_results $build $corners
}
# layout figures: every KEY VALUE line of BUILD_DIR/layout/*.res
set layout {}
foreach f [glob -nocomplain -directory [file join $build layout] *.res] {
    foreach line [split [string trim [slurp $f]] \n] {
        if {[llength $line] == 2} { dict set layout [lindex $line 0] [lindex $line 1] }
    }
}
proc sch_value {c bench key} {
    global sch
    if {![info exists sch($c,$bench)] || ![dict exists $sch($c,$bench) $key]} { return "" }
    return [dict get $sch($c,$bench) $key]
}
set rows [read_tsv $spec]
set notes {}

# A row's verdict held against the list (spec/unmet.tsv): VERDICT is the row's own (pass,
# FAIL, info, "not in the FORM form"), KIND its limit's kind, MISSING how many of its figures
# were missing or not numbers. A failing row that the list holds as unmet, every figure
# present, reads "FAIL (listed)" and does not fail the check; a checked row that the form does
# not run reads "not built (listed)" when the list holds it as not built. Anything else the
# list says of a row is stale and fails; so does a checked row not run in the form and not
# listed.
proc listed_verdict {id verdict kind missing} {
    global unmet design form view
    set l [tubias::unmet::find $unmet $id $design $form $view]
    set notrun [string match "not in the *" $verdict]
    if {$l eq ""} {
        if {$notrun && $kind ne "info"} { return "FAIL ($verdict, and not on the list of what tubias does not meet)" }
        if {$notrun} { return "info: $verdict" }
        return $verdict
    }
    set at "spec/unmet.tsv line [dict get $l line]"
    if {[dict get $l status] eq "not built"} {
        if {$notrun} { return "not built (listed)" }
        return "FAIL (listed as not built in $at, but it has figures: a stale line)"
    }
    if {$notrun} { return "FAIL (listed as unmet in $at, but not run in the $form form)" }
    if {$kind eq "info"} { return "FAIL (an info row, listed in $at)" }
    if {$missing} { return $verdict }
    if {$verdict eq "FAIL"} { return "FAIL (listed)" }
    return "FAIL (listed as unmet in $at, but it holds: a stale line)"
}

set out {}
set nfail 0
set table {}
lappend table [list row specification limit {*}$corners verdict]
foreach r $rows {
    set id [dict get $r id]
    set lim [parse_limit [dict get $r limit]]
    set bench [dict get $r bench]
    set vals {}
    set verdict pass
    set nmissing 0
    if {[lindex $lim 0] eq "supply"} {
        # the specification's global supply, nom ±pc %: the design holds it when, at every
        # corner where the supply sweep runs, the lowest supply at which it still holds its
        # current row, both rails' headroom and both loops (BENCH's figure, V) is at most the
        # specification's lowest, and its own supply range (the sweep's vdd_low, vdd_high)
        # covers the specification's
        lassign $lim - nom pc
        set lo [expr {$nom * (1 - $pc / 100.0)}]
        set hi [expr {$nom * (1 + $pc / 100.0)}]
        if {![regexp {^(\w+):(\w+)$} $bench -> b key]} { error "check: the supply row's bench '$bench' is not BENCH:KEY" }
        set any 0
        foreach c $corners {
            if {![bench_runs $form $c $b $source]} { lappend vals —; continue }
            set v [value $c $b $key]
            if {$v eq ""} { set verdict FAIL; incr nmissing; lappend vals missing; continue }
            set any 1
            if {$source ne "schematic"} {
                set sv [sch_value $c $b $key]
                lappend vals "[fmt $v] ([expr {$sv eq "" ? "—" : [fmt $sv]}])"
            } else {
                lappend vals [fmt $v]
            }
            if {$v eq "nan"} { set verdict FAIL; incr nmissing; continue }
            if {!($v <= $lo + 1e-9)} { set verdict FAIL }
            foreach {k side} {vdd_low lo vdd_high hi} {
                set rv [value $c $b $k]
                if {$rv eq "" || $rv eq "nan"} { set verdict FAIL; incr nmissing; continue }
                if {$side eq "lo" ? !($rv <= $lo + 1e-9) : !($rv >= $hi - 1e-9)} {
                    set verdict FAIL
                    lappend notes "$id: the design runs at [value $c $b vdd_low] to [value $c $b vdd_high] V, which does not cover the specification's [format %.3g $lo] to [format %.3g $hi] V"
                }
            }
        }
        if {!$any} { set verdict FAIL; incr nmissing }
    } elseif {[regexp {^layout:(\w+)$} $bench -> key]} {
        # one figure for the block, shown in the typical column
        set v [expr {[dict exists $layout $key] ? [dict get $layout $key] : ""}]
        foreach c $corners { lappend vals [expr {$c eq $typical ? ($v eq "" ? "missing" : $v) : "—"}] }
        if {$v eq "" || ![string is double -strict $v]} {
            incr nmissing
            set verdict "FAIL (no layout figure; run make layout)"
        } elseif {[lindex $lim 0] ne "info" && ![holds $lim $v]} {
            set verdict FAIL
        } elseif {[lindex $lim 0] eq "info"} {
            set verdict info
        }
    } else {
        regexp {^(\w+):(\w+)(%typ|@spread|@tt)?$} $bench -> b key mode
        # a bench that this form does not run at any corner (the full form's only): no verdict
        if {![llength [lmap c $corners {expr {[bench_runs $form $c $b $source] ? $c : [continue]}}]]} {
            set vals [lmap c $corners {list —}]
            set verdict [listed_verdict $id "not in the $form form" [lindex $lim 0] 0]
            if {[string match FAIL* $verdict]} { incr nfail }
            lappend table [list $id [dict get $r specification] [dict get $r limit] {*}$vals $verdict]
            lappend out [list $id $vals $verdict]
            continue
        }
        if {$mode eq "@spread"} {
            set xs {}
            foreach c $corners {
                if {![bench_runs $form $c $b $source]} { lappend vals —; continue }
                set v [value $c $b $key]
                if {$v eq ""} { set v nan; lappend vals missing } else { lappend vals [fmt $v] }
                lappend xs $v
            }
            if {[llength $xs] && [lsearch $xs nan] < 0} {
                set lo [tcl::mathfunc::min {*}$xs]
                set hi [tcl::mathfunc::max {*}$xs]
                set verdict [format "spread %.2f×" [expr {$lo > 0 ? $hi / $lo : 0}]]
            } else {
                set verdict "missing"
                incr nfail
            }
            lappend table [list $id [dict get $r specification] [dict get $r limit] {*}$vals $verdict]
            lappend out [list $id $vals $verdict]
            continue
        }
        set typ [value $typical $b $key]
        set any 0
        foreach c $corners {
            set v [value $c $b $key]
            if {$mode eq "%typ" && $v ne "" && $v ne "nan"} {
                set v [expr {($typ eq "" || $typ eq "nan") ? "nan" : 100.0 * ($v / $typ - 1)}]
            }
            # a bench that does not run at this corner in this form
            if {![bench_runs $form $c $b $source]} { lappend vals —; continue }
            # a row held at the typical corner only
            if {$mode eq "@tt" && $c ne $typical} { lappend vals —; continue }
            if {$v eq ""} { set verdict FAIL; incr nmissing; lappend vals "missing"; continue }
            set any 1
            if {$source ne "schematic" && $mode eq ""} {
                set sv [sch_value $c $b $key]
                lappend vals "[fmt $v] ([expr {$sv eq "" ? "—" : [fmt $sv]}])"
            } else {
                lappend vals [fmt $v]
            }
            if {[lindex $lim 0] eq "info"} { continue }
            if {$v eq "nan"} { incr nmissing }
            if {![holds $lim $v]} { set verdict FAIL }
        }
        if {!$any} { set verdict FAIL; incr nmissing }
        if {[lindex $lim 0] eq "info" && $verdict ne "FAIL"} { set verdict info }
    }
    set verdict [listed_verdict $id $verdict [lindex $lim 0] $nmissing]
    if {[string match FAIL* $verdict] && $verdict ne "FAIL (listed)"} { incr nfail }
    lappend table [list $id [dict get $r specification] [dict get $r limit] {*}$vals $verdict]
    lappend out [list $id $vals $verdict]
}

# Many corners (full form): print min, max and the worst corner per row instead of
# every column; BUILD_DIR/check_FORM.tsv keeps every value.
if {[llength $corners] > 8} {
    set summary [list [list row specification limit min max "worst corner" verdict]]
    foreach row [lrange $table 1 end] {
        set vals [lrange $row 3 end-1]
        set nums {}
        set idx {}
        set i 0
        foreach v $vals {
            # an rcx cell reads "extracted (schematic)": the first figure counts
            set v [lindex [split $v " "] 0]
            if {[string is double -strict $v] && $v ne "nan"} { lappend nums $v; lappend idx $i }
            incr i
        }
        if {[llength $nums]} {
            set lim [parse_limit [lindex $row 2]]
            # the worst corner: the one farthest on the wrong side of the limit
            set worst [lindex $idx 0]
            set wv [lindex $nums 0]
            foreach n $nums k $idx {
                switch [lindex $lim 0] {
                    ge  { if {$n < $wv} { set wv $n; set worst $k } }
                    le - supply { if {$n > $wv} { set wv $n; set worst $k } }
                    abs { if {abs($n) > abs($wv)} { set wv $n; set worst $k } }
                }
            }
            set lo [fmt [tcl::mathfunc::min {*}$nums]]
            set hi [fmt [tcl::mathfunc::max {*}$nums]]
            set wc [expr {[lindex $lim 0] in {ge le abs supply} ? [lindex $corners $worst] : "—"}]
        } else {
            set lo —; set hi —; set wc —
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
