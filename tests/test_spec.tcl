
# The specification tables: every row of the specification's table is present with the
# specification's words verbatim, and every row that reads a figure of the specification holds
# that figure as its limit (a limit never changes); the project's own rows carry their reason.

# the specification's rows (tests/cases/spec_rows.tsv) as a dict: its words -> its limit
proc spec_figures {spec_rows_path} {
    set out {}
    foreach b [read_tsv $spec_rows_path] { dict set out [dict get $b specification] [dict get $b spec_limit] }
    return $out
}

# ALL: every row of the specification's table must be in the table (spec/spec.tsv)
proc spec_problems {spec_path spec_rows_path {all 1}} {
    set rows [read_tsv $spec_path]
    set need {id quantity specification limit unit conditions bench processes temperatures supply resistors mc extraction reason}
    set head [split [lindex [split [slurp $spec_path] \n] 0] \t]
    set p {}
    if {$head ne $need} { lappend p "header is '$head', expected '$need'"; return $p }
    set byid {}
    foreach r $rows { dict set byid [dict get $r id] $r }
    foreach b [expr {$all ? [read_tsv $spec_rows_path] : {}}] {
        set id [dict get $b id]
        if {![dict exists $byid $id]} { lappend p "the specification's row '$id' is missing"; continue }
        set r [dict get $byid $id]
        if {[dict get $r specification] ne [dict get $b specification]} {
            lappend p "row '$id': specification column '[dict get $r specification]' is not the specification's '[dict get $b specification]'"
        }
    }
    # every row that quotes the specification holds the specification's figure as its limit
    set figs [spec_figures $spec_rows_path]
    foreach r $rows {
        set s [dict get $r specification]
        if {$s eq "—"} { continue }
        if {![dict exists $figs $s]} { lappend p "row '[dict get $r id]': specification column '$s' is none of the specification's rows"; continue }
        if {[string map {" " ""} [dict get $r limit]] ne [string map {" " ""} [dict get $figs $s]]} {
            lappend p "row '[dict get $r id]': limit '[dict get $r limit]' is not the specification's '[dict get $figs $s]'"
        }
    }
    foreach r $rows {
        if {[dict get $r limit] eq ""} { lappend p "row '[dict get $r id]' has no limit" }
        if {[dict get $r bench] eq ""} { lappend p "row '[dict get $r id]' names no bench" }
    }
    # the short form runs the info benches at fewer corners: they must feed info rows only
    foreach r $rows {
        set b [lindex [split [dict get $r bench] :] 0]
        if {$b in [info_benches] && [string trim [dict get $r limit]] ne "info"} {
            lappend p "row '[dict get $r id]' has the limit '[dict get $r limit]' but its bench '$b' is an info bench (sim/corners.tcl), run at fewer corners in the short form"
        }
    }
    return $p
}

# The specification's own text (shared/refs beside the repository, as CI lays it out)
proc spec_text {} {
    set f [file join $::root .. shared refs tubias-specification.txt]
    if {![file exists $f]} { fail "the specification's text is missing: [file normalize $f]" }
    return [slurp $f]
}

# The numbers of a limit's text, in order ("0.90 ±10%" -> 0.9 10; "≥30" -> 30)
proc limit_numbers {text} {
    return [lmap x [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $text] {expr {double($x)}}]
}

# a limit eased by one step of its last written digit: ≥ lower, ≤ and ± higher, a supply's
# tolerance wider; returns "" for a limit that has no side to ease (info)
proc ease_limit {limit} {
    set t [string map {" " ""} $limit]
    proc step {x} { return [expr {[regexp {\.([0-9]+)$} $x -> d] ? pow(10, -[string length $d]) : 1}] }
    proc fmtlike {x v} { return [expr {[regexp {\.([0-9]+)$} $x -> d] ? [format %.[string length $d]f $v] : [format %.0f $v]}] }
    if {[regexp {^≥(.+)$} $t -> x]} { return "≥[fmtlike $x [expr {$x - [step $x]}]]" }
    if {[regexp {^≤(.+)$} $t -> x]} { return "≤[fmtlike $x [expr {$x + [step $x]}]]" }
    if {[regexp {^±(.+)$} $t -> x]} { return "±[fmtlike $x [expr {$x + [step $x]}]]" }
    if {[regexp {^([0-9.]+)±([0-9.]+)%$} $t -> n pc]} { return "$n ±[fmtlike $pc [expr {$pc + [step $pc]}]]%" }
    return ""
}

# each row of spec_rows.tsv against the specification's text: its quote is there and carries
# the limit's numbers
proc quote_problems {rows text} {
    set p {}
    foreach b $rows {
        set q [dict get $b quote]
        if {$q eq "" || [string first $q $text] < 0} { lappend p "row '[dict get $b id]': '$q' is not in the specification's text"; continue }
        set want [limit_numbers $q]
        set have [limit_numbers [dict get $b spec_limit]]
        if {$want ne $have} { lappend p "row '[dict get $b id]': the limit '[dict get $b spec_limit]' has the numbers $have, the specification's '$q' $want" }
    }
    return $p
}

proc test_spec_table {} {
    set spec [file join $::root spec spec.tsv]
    set figs [file join $::root tests cases spec_rows.tsv]
    set p [spec_problems $spec $figs]
    if {[llength $p]} { fail [join $p "; "] }
    # each figure of spec_rows.tsv is the specification's: its words are in the specification's
    # text, and the limit's numbers are the numbers of those words
    set text [spec_text]
    set p [quote_problems [read_tsv $figs] $text]
    if {[llength $p]} { fail [join $p "; "] }
    # planted: a figure changed, a quote the text lacks, the text without the supply's line
    set rows [read_tsv $figs]
    set plants [list \
        "limit changed" [lmap b $rows {expr {[dict get $b id] eq "rej_dc" ? [dict set b spec_limit ≥35] : $b}}] $text \
        "quote garbled" [lmap b $rows {expr {[dict get $b id] eq "ipair" ? [dict set b quote "3000 nA"] : $b}}] $text \
        "text without the supply" $rows [regsub -all {0\.9 V ±10%} $text {}]]
    foreach {what r tx} $plants {
        if {![llength [quote_problems $r $tx]]} { fail "the specification's figures check did not catch: $what" }
    }
    note "[llength [read_tsv $spec]] rows; every row of the specification's table at the specification's figure"
}

# the checker must catch a dropped row, a retyped figure of the specification, and each
# limit of the specification eased by one step (one plant a row)
proc test_spec_table_catches_faults {} {
    set spec [file join $::root spec spec.tsv]
    set figs [file join $::root tests cases spec_rows.tsv]
    set text [slurp $spec]
    set lines [split $text \n]
    set planted {}
    lappend planted "row dropped" [join [lsearch -all -inline -not -regexp $lines {^pm_vss\t}] \n]
    lappend planted "specification retyped" [regsub {at least 30 dB} $text {at least 25 dB}]
    lappend planted "checked row on an info bench" [regsub -line {^(gbw_ctl\t[^\t]*\t[^\t]*\t)info} $text {\1≥30}]
    # a limit of the specification tightened by one step is not the specification's either
    lappend planted "rej_dc tightened to ≥31" [regsub -line {^(rej_dc\t[^\t]*\t[^\t]*\t)≥30} $text {\1≥31}]
    lappend planted "ipair tightened to ≤299" [regsub -line {^(ipair\t[^\t]*\t[^\t]*\t)≤300} $text {\1≤299}]
    foreach r [read_tsv $spec] {
        if {[dict get $r specification] eq "—"} { continue }
        set eased [ease_limit [dict get $r limit]]
        if {$eased eq ""} { fail "row '[dict get $r id]': cannot ease its limit '[dict get $r limit]'" }
        set n [regsub -line "^([dict get $r id]\t\[^\t\]*\t\[^\t\]*\t)\[^\t\]*" $text "\\1$eased" t2]
        if {$n != 1} { fail "could not plant an eased limit on row '[dict get $r id]'" }
        lappend planted "[dict get $r id] eased to $eased" $t2
    }
    foreach {what t} $planted {
        if {$t eq $text} { fail "could not plant '$what'" }
        set f [file join $::tbuild spec_[string map {" " _ ≥ ge ≤ le ± pm %% pc} $what].tsv]
        spit $f $t
        if {![llength [spec_problems $f $figs]]} { fail "the spec check did not catch: $what" }
    }
    note "caught: [join [dict keys $planted] {; }]"
}

# sim/corners.tcl's info benches
proc info_benches {} {
    set i [interp create]
    $i eval [list source [file join $::root sim corners.tcl]]
    set b [$i eval set info_benches]
    interp delete $i
    return $b
}

# The PTAT reference's table (spec/ptat.tsv): the limits of its own rows are tubias's, set by the
# hand analysis, so every checked row carries its reason; a row that quotes the specification's
# words holds the specification's figure (spec_problems).
proc ptat_spec_problems {spec_path spec_rows_path} {
    set p [spec_problems $spec_path $spec_rows_path 0]
    foreach r [read_tsv $spec_path] {
        if {[string trim [dict get $r limit]] ne "info" && [string trim [dict get $r reason]] eq ""} { lappend p "row '[dict get $r id]': limit '[dict get $r limit]' has no reason" }
    }
    return $p
}

proc test_ptat_spec_table {} {
    set spec [file join $::root spec ptat.tsv]
    set figs [file join $::root tests cases spec_rows.tsv]
    set p [ptat_spec_problems $spec $figs]
    if {[llength $p]} { fail [join $p "; "] }
    set text [slurp $spec]
    set planted {}
    lappend planted "reason removed" [regsub -line {^(ptat_mc\t.*\t)[^\t]+$} $text {\1}]
    lappend planted "specification retyped" [regsub {at least 45° by a loop-gain probe} $text {at least 40° by a loop-gain probe}]
    lappend planted "checked row on an info bench" [regsub -line {^(sys_gbw\t[^\t]*\t[^\t]*\t)info} $text {\1≥30}]
    set nspec 0
    foreach r [read_tsv $spec] {
        if {[dict get $r specification] eq "—"} { continue }
        incr nspec
        set eased [ease_limit [dict get $r limit]]
        if {$eased eq ""} { fail "row '[dict get $r id]': cannot ease its limit '[dict get $r limit]'" }
        regsub -line "^([dict get $r id]\t\[^\t\]*\t\[^\t\]*\t)\[^\t\]*" $text "\\1$eased" t2
        lappend planted "[dict get $r id] eased to $eased" $t2
    }
    foreach {what t} $planted {
        if {$t eq $text} { fail "could not plant '$what'" }
        set f [file join $::tbuild ptat_spec_[string map {" " _ ≥ ge ≤ le ± pm %% pc} $what].tsv]
        spit $f $t
        if {![llength [ptat_spec_problems $f $figs]]} { fail "the check of spec/ptat.tsv did not catch: $what" }
    }
    note "[llength [read_tsv $spec]] rows, $nspec at the specification's figure; caught: [join [dict keys $planted] {; }]"
}

# Every row's limit against tests/cases/limits.tsv: no limit moves unseen (planted: one project
# limit tightened, one eased, a row added without its limit there, a row gone)
proc limits_problems {tables frozen} {
    set want {}
    foreach r [read_tsv $frozen] { dict set want [dict get $r table]/[dict get $r id] [dict get $r limit] }
    set have {}
    foreach {name path} $tables { foreach r [read_tsv $path] { dict set have $name/[dict get $r id] [dict get $r limit] } }
    set p {}
    dict for {k v} $have {
        if {![dict exists $want $k]} { lappend p "$k: limit '$v' is not in tests/cases/limits.tsv" } elseif {[dict get $want $k] ne $v} { lappend p "$k: limit '$v', tests/cases/limits.tsv '[dict get $want $k]'" }
    }
    dict for {k v} $want { if {![dict exists $have $k]} { lappend p "$k: in tests/cases/limits.tsv, not in its table" } }
    return $p
}

proc test_limits_frozen {} {
    set tables [list spec.tsv [file join $::root spec spec.tsv] ptat.tsv [file join $::root spec ptat.tsv]]
    set frozen [file join $::root tests cases limits.tsv]
    set p [limits_problems $tables $frozen]
    if {[llength $p]} { fail [join $p "; "] }
    set text [slurp [file join $::root spec spec.tsv]]
    set plants [list \
        "headroom tightened" [regsub -line {^(headroom(\t[^\t]*){2}\t)≥100} $text {\1≥101}] \
        "mc_reg eased" [regsub -line {^(mc_reg(\t[^\t]*){2}\t)≤5} $text {\1≤6}] \
        "a row added" "$text[join {x_new q — ≥1 dB c op:x r} \t]\n" \
        "a row gone" [regsub -line {^stuck\t.*\n} $text {}]]
    foreach {what t} $plants {
        if {$t eq $text} { fail "could not plant '$what'" }
        set f [file join $::tbuild limits_plant.tsv]
        spit $f $t
        if {![llength [limits_problems [list spec.tsv $f ptat.tsv [file join $::root spec ptat.tsv]] $frozen]]} { fail "not caught: $what" }
    }
    note "[llength [read_tsv $frozen]] limits as frozen; caught: [join [dict keys $plants] {, }]"
}

#---- The conditions each row is held at, as the tables give them ----
# Columns processes, temperatures, supply (the design's own supply corners: low, nom, high, its
# dict's vdd_low, vdd_nom, vdd_high), resistors (nom, low, high), mc (the Monte Carlo's runs per
# form and its seed) and extraction (cx: the rows are held again on the flat extraction with
# every capacitance, layout/pexc; none: the schematic only; layout: the layout's own figures)
# are held against sim/corners.tcl (which corners of the full form run the row's bench) and
# against the text of every bench of every design (its seed; its temperature, supply,
# process and run count taken from the corner and the form, never written in).

# CORNERS: a sim/corners.tcl; BENCHES: design folders whose bench/*.spice are read; TABLES:
# spec tables. Returns the problems, one sentence each.
proc conditions_problems {tables corners benches} {
    set i [interp create]
    $i eval [list source $corners]
    set typical [$i eval set typical]
    set full [$i eval corners_of full]
    set p {}
    set cols {processes temperatures supply resistors mc extraction}
    foreach table $tables {
        foreach r [read_tsv $table] {
            set id [dict get $r id]
            set at "[file tail $table] row $id"
            foreach c $cols { if {![dict exists $r $c] || [dict get $r $c] eq ""} { lappend p "$at has no column $c"; continue } }
            if {![regexp {^(\w+):(\w+)(@spread|@tt)?$} [dict get $r bench] -> b k mode]} { lappend p "$at: bench '[dict get $r bench]' does not read"; continue }
            if {$b eq "layout"} {
                set want [list — — — — — layout]
            } else {
                # the corners of the full form where the row is held
                set ps {}; set ts {}; set ss {}; set rs {}
                foreach c $full {
                    if {![$i eval [list bench_runs full $c $b]]} { continue }
                    if {$mode eq "@tt" && $c ne $typical} { continue }
                    lassign [split $c _] pc tc sc rc
                    set rc [expr {$rc eq "" ? "nom" : [string range $rc 1 end]}]
                    foreach {v var} [list $pc ps $tc ts $sc ss $rc rs] { if {$v ni [set $var]} { lappend $var $v } }
                }
                set texts {}
                foreach d $benches {
                    set f [file join $d bench $b.spice]
                    if {![file exists $f]} { lappend p "$at: [file tail $d] has no bench $b"; continue }
                    dict set texts [file tail $d] [slurp $f]
                }
                if {![dict size $texts]} { continue }
                set text [lindex [dict values $texts] 0]
                # a bench without the corner's model section draws its own process (the kit's mc)
                if {[string first @CORNER@ $text] < 0} { set ps mc }
                set mc —
                if {[regexp {setseed} $text]} {
                    set key [expr {[string first @PTAT_MC_RUNS@ $text] >= 0 ? "ptat_mc_runs" : "mc_runs"}]
                    set runs [$i eval set $key]
                    set mc {}
                    foreach form {short fault full} {
                        set ran [llength [lmap c [$i eval [list corners_of $form]] {expr {[$i eval [list bench_runs $form $c $b]] ? $c : [continue]}}]]
                        if {$ran} { lappend mc $form [dict get $runs $form] }
                    }
                    set seeds [lsort -unique [lmap {dn t} $texts {expr {[regexp {\msetseed\s+(\S+)} $t -> s] ? $s : "none"}}]]
                    if {[llength $seeds] != 1} { lappend p "$at: the designs' $b benches draw with the seeds [join $seeds {, }]" }
                    lappend mc seed [lindex $seeds 0]
                }
                set want [list [join $ps] [join $ts] [join $ss] [join $rs] $mc [expr {$b in [$i eval set schematic_only] ? "none" : "cx"}]]
            }
            foreach c $cols w $want {
                if {[dict exists $r $c] && [dict get $r $c] ne $w} { lappend p "$at: $c '[dict get $r $c]', the benches run at '$w'" }
            }
        }
    }
    # every bench takes its conditions from the corner and the form: one .temp line, @TEMP@;
    # the supply @VDD@; a Monte Carlo's runs @MC_RUNS@ or @PTAT_MC_RUNS@
    foreach d $benches {
        foreach f [lsort [glob -directory [file join $d bench] *.spice]] {
            set t [slurp $f]
            set at "[file tail $d]/bench/[file tail $f]"
            set temps [regexp -all -inline -line {^\.temp.*$} $t]
            if {$temps ne {{.temp @TEMP@}}} { lappend p "$at: its temperature lines are '[join $temps {; }]', not one '.temp @TEMP@'" }
            if {[regexp -line {^\s*(\.option\s+temp|option\s+temp|set\s+temp)} $t]} { lappend p "$at: sets a temperature of its own" }
            if {![regexp -line {^\.param vdd=@VDD@( |$)} $t]} { lappend p "$at: its supply is not the corner's (.param vdd=@VDD@)" }
            if {[regexp {setseed} $t] && ![regexp -line {^let runs = @(PTAT_)?MC_RUNS@$} $t]} { lappend p "$at: its Monte Carlo's runs are not the form's (let runs = @MC_RUNS@)" }
        }
    }
    interp delete $i
    return $p
}

proc test_spec_conditions {} {
    set tables [list [file join $::root spec spec.tsv] [file join $::root spec ptat.tsv]]
    set corners [file join $::root sim corners.tcl]
    set benches [lsort [glob -directory [file join $::root designs] -type d *]]
    set p [conditions_problems $tables $corners $benches]
    if {[llength $p]} { fail [join $p "; "] }
    # planted, each on a copy: a temperature, a run count and a seed changed, in corners.tcl,
    # in a bench and in a table
    set dir [file join $::tbuild conditions]
    file delete -force $dir
    set ctext [slurp $corners]
    set plants {}
    foreach {what from to} {
        "a temperature changed in sim/corners.tcl" {set temperatures {0 27 80}} {set temperatures {0 27 85}}
        "a run count changed in sim/corners.tcl" {set mc_runs      {short 200 fault 30 full 200}} {set mc_runs      {short 200 fault 31 full 200}}
    } {
        if {[string first $from $ctext] < 0} { fail "sim/corners.tcl has no line '$from' to plant on" }
        set f [file join $dir corners_[llength $plants].tcl]
        spit $f [string map [list $from $to] $ctext]
        lappend plants $what [list $tables $f $benches]
    }
    set d0 [lindex $benches 0]
    foreach {what bench from to} {
        "a seed changed in a bench" mc "setseed 12" "setseed 13"
        "a temperature written into a bench" op ".temp @TEMP@" ".temp 27"
        "a run count written into a bench" ptat_mc "let runs = @PTAT_MC_RUNS@" "let runs = 150"
        "a supply written into a bench" lg "vdd=@VDD@" "vdd=1.8"
    } {
        set copy [file join $dir bench_[llength $plants] [file tail $d0]]
        file mkdir [file join $copy bench]
        foreach f [glob -directory [file join $d0 bench] *.spice] { file copy $f [file join $copy bench] }
        set f [file join $copy bench $bench.spice]
        if {[string first $from [slurp $f]] < 0} { fail "[file tail $d0]'s $bench bench has no '$from' to plant on" }
        spit $f [string map [list $from $to] [slurp $f]]
        lappend plants $what [list $tables $corners [lreplace $benches 0 0 $copy]]
    }
    set stext [slurp [lindex $tables 0]]
    foreach {what re to} {
        "a temperature changed in the table" {^(pm_vdd(\t[^\t]*){7}\t)0 27 80\t} "\\10 27 85\t"
        "a run count changed in the table" {^(mc_reg(\t[^\t]*){10}\t)short 200 fault 30} "\\1short 200 fault 31"
        "a seed changed in the table" {^(mc_vos(\t[^\t]*){10}\t)(.*) seed 12\t} "\\1\\3 seed 13\t"
        "the extraction of a schematic-only row" {^(gain_fix(\t[^\t]*){11}\t)none\t} "\\1cx\t"
    } {
        if {![regsub -line $re $stext $to t]} { fail "could not plant '$what'" }
        set f [file join $dir spec_[llength $plants].tsv]
        spit $f $t
        lappend plants $what [list [lreplace $tables 0 0 $f] $corners $benches]
    }
    set caught {}
    foreach {what args} $plants {
        set q [conditions_problems {*}$args]
        if {![llength $q]} { fail "not caught: $what" }
        lappend caught "$what ([lindex $q 0])"
    }
    note "every row's conditions are the benches'; caught: [join $caught {; }]"
}
