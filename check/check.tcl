#!/usr/bin/env tclsh
# Hold every measured figure of a design against spec/spec.tsv.
#   check.tcl SPEC BUILD_DIR FORM [--source schematic|cx|rcx] [--quiet]
# Prints one table (row, brief, limit, value at each corner, verdict), writes
# BUILD_DIR/check_FORM.tsv (check_SOURCE_FORM.tsv), and exits 1 if any row fails or a figure
# is missing. With --source cx or rcx the figures come from the benches run on the extracted
# netlists (BUILD_DIR/SOURCE/<corner>) and each cell also shows the schematic's figure.
# Rows whose bench is layout:KEY read KEY from BUILD_DIR/layout/*.res (area, DRC, LVS).
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim corners.tcl]
source [file join $here .. lib tubias files.tcl]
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

proc fmt {v} {
    if {$v eq ""} { return "—" }
    if {$v eq "nan"} { return "nan" }
    if {abs($v) >= 100} { return [format %.0f $v] }
    if {abs($v) >= 10}  { return [format %.1f $v] }
    return [format %.3g $v]
}

set argv [lassign $argv spec build form]
set quiet [expr {"--quiet" in $argv}]
set source schematic
if {[set i [lsearch $argv --source]] >= 0} { set source [lindex $argv $i+1] }
if {$source ni {schematic cx rcx}} { puts stderr "check: --source is schematic, cx or rcx, not '$source'"; exit 2 }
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

set out {}
set nfail 0
set table {}
lappend table [list row brief limit {*}$corners verdict]
foreach r $rows {
    set id [dict get $r id]
    set lim [parse_limit [dict get $r limit]]
    set bench [dict get $r bench]
    set vals {}
    set verdict pass
    if {[lindex $lim 0] eq "supply"} {
        # every supply of the range must be among the corners, and the headroom row must hold there
        lassign $lim - nom pc
        set need [list [expr {$nom * (1 - $pc / 100.0)}] $nom [expr {$nom * (1 + $pc / 100.0)}]]
        set have {}
        foreach c $corners {
            # the resistor corners run only the benches that hold a resistor
            if {![bench_runs $form $c op]} { lappend vals —; continue }
            set s [dict get $supplies [lindex [split $c _] 2]]
            lappend have $s
            set h [value $c op headroom]
            lappend vals [expr {$h eq "" ? "—" : "$s V"}]
            if {![holds {ge 100} $h]} { set verdict FAIL }
        }
        foreach s $need {
            set found 0
            foreach x $have { if {abs($x - $s) < 1e-6} { set found 1 } }
            if {!$found} { set verdict FAIL }
        }
    } elseif {[regexp {^layout:(\w+)$} $bench -> key]} {
        # one figure for the block, shown in the typical column
        set v [expr {[dict exists $layout $key] ? [dict get $layout $key] : ""}]
        foreach c $corners { lappend vals [expr {$c eq $typical ? ($v eq "" ? "missing" : $v) : "—"}] }
        if {$v eq "" || ![string is double -strict $v]} {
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
            lappend table [list $id [dict get $r brief] [dict get $r limit] {*}$vals "not in the $form form"]
            lappend out [list $id $vals "not in the $form form"]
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
            lappend table [list $id [dict get $r brief] [dict get $r limit] {*}$vals $verdict]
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
            if {$v eq ""} { set verdict FAIL; lappend vals "missing"; continue }
            set any 1
            if {$source ne "schematic" && $mode eq ""} {
                set sv [sch_value $c $b $key]
                lappend vals "[fmt $v] ([expr {$sv eq "" ? "—" : [fmt $sv]}])"
            } else {
                lappend vals [fmt $v]
            }
            if {[lindex $lim 0] eq "info"} { continue }
            if {![holds $lim $v]} { set verdict FAIL }
        }
        if {!$any} { set verdict FAIL }
        if {[lindex $lim 0] eq "info" && $verdict ne "FAIL"} { set verdict info }
    }
    if {[string match FAIL* $verdict]} { incr nfail }
    lappend table [list $id [dict get $r brief] [dict get $r limit] {*}$vals $verdict]
    lappend out [list $id $vals $verdict]
}

# Many corners (full form): print min, max and the worst corner per row instead of
# every column; BUILD_DIR/check_FORM.tsv keeps every value.
if {[llength $corners] > 8} {
    set summary [list [list row brief limit min max "worst corner" verdict]]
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
                    le  { if {$n > $wv} { set wv $n; set worst $k } }
                    abs { if {abs($n) > abs($wv)} { set wv $n; set worst $k } }
                }
            }
            set lo [fmt [tcl::mathfunc::min {*}$nums]]
            set hi [fmt [tcl::mathfunc::max {*}$nums]]
            set wc [expr {[lindex $lim 0] in {ge le abs} ? [lindex $corners $worst] : "—"}]
        } else {
            set lo —; set hi —; set wc —
        }
        lappend summary [list [lindex $row 0] [lindex $row 1] [lindex $row 2] $lo $hi $wc [lindex $row end]]
    }
    set printed $summary
} else {
    set printed $table
}

# print: brief column shortened to keep the table readable; the full text is in spec.tsv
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
if {$nfail} {
    puts "check: $nfail row(s) FAIL for [file tail $build] ($form form, $source)"
    exit 1
}
puts "check: every row holds for [file tail $build] ($form form, $source)"
exit 0
