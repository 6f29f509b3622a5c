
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
    set need {id quantity specification limit unit conditions bench reason}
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
    lappend planted "reason removed" [regsub -line {^(ptat_mc(\t[^\t]*){6}\t).*$} $text {\1}]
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
