# The specification table: every row of the brief is present with the brief's figure
# verbatim, and a limit that differs from the brief's carries a reason.

proc spec_problems {spec_path brief_path} {
    set rows [read_tsv $spec_path]
    set need {id quantity brief limit unit conditions bench reason}
    set head [split [lindex [split [slurp $spec_path] \n] 0] \t]
    set p {}
    if {$head ne $need} { lappend p "header is '$head', expected '$need'" }
    set byid {}
    foreach r $rows { dict set byid [dict get $r id] $r }
    foreach b [read_tsv $brief_path] {
        set id [dict get $b id]
        if {![dict exists $byid $id]} { lappend p "brief row '$id' is missing"; continue }
        set r [dict get $byid $id]
        if {[dict get $r brief] ne [dict get $b brief]} {
            lappend p "row '$id': brief column '[dict get $r brief]' is not the brief's '[dict get $b brief]'"
        }
        set same [expr {[string map {" " ""} [dict get $r limit]] eq [string map {" " ""} [dict get $b brief_limit]]}]
        set reason [string trim [dict get $r reason]]
        if {!$same && $reason eq ""} { lappend p "row '$id': limit '[dict get $r limit]' differs from the brief's '[dict get $b brief_limit]' without a reason" }
        if {$same && $reason ne ""} { lappend p "row '$id': has a reason but keeps the brief's limit" }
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

# sim/corners.tcl's info benches
proc info_benches {} {
    set i [interp create]
    $i eval [list source [file join $::root sim corners.tcl]]
    set b [$i eval set info_benches]
    interp delete $i
    return $b
}

proc test_spec_table {} {
    set spec [file join $::root spec spec.tsv]
    set brief [file join $::root tests cases brief_rows.tsv]
    set p [spec_problems $spec $brief]
    if {[llength $p]} { fail [join $p "; "] }
    set revised [lmap r [read_tsv $spec] {expr {[dict get $r reason] ne "" ? [dict get $r id] : [continue]}}]
    note "[llength [read_tsv $spec]] rows; limits revised at milestone one: $revised"
}

# the checker must catch a dropped row, a retyped brief figure and an unexplained limit
proc test_spec_table_catches_faults {} {
    set spec [file join $::root spec spec.tsv]
    set brief [file join $::root tests cases brief_rows.tsv]
    set text [slurp $spec]
    set lines [split $text \n]
    set planted {}
    lappend planted "row dropped" [join [lsearch -all -inline -not -regexp $lines {^pm_vss\t}] \n]
    lappend planted "brief retyped" [regsub {at least 30 dB} $text {at least 25 dB}]
    lappend planted "limit changed without reason" [regsub -line {^(ota_vos\t[^\t]*\t[^\t]*\t)±10} $text {\1±20}]
    lappend planted "reason removed" [regsub -line {^(rej_dc(\t[^\t]*){6}\t).*$} $text {\1}]
    lappend planted "checked row on an info bench" [regsub -line {^(gbw_ctl\t[^\t]*\t[^\t]*\t)info} $text {\1≥30}]
    foreach {what t} $planted {
        set f [file join $::tbuild spec_$what.tsv]
        spit $f $t
        if {![llength [spec_problems $f $brief]]} { fail "the spec check did not catch: $what" }
    }
    note "caught: [dict keys $planted]"
}

# The PTAT reference's table (spec/ptat.tsv): its limits are tubias's own, set by the hand
# analysis, so every checked row carries its reason; a row that prints a brief figure beside
# its own quotes one of the brief's verbatim.
proc ptat_spec_problems {spec_path brief_path} {
    set p [spec_problems $spec_path [file join $::tbuild no_brief_rows.tsv]]
    set briefs [lmap b [read_tsv $brief_path] {dict get $b brief}]
    foreach r [read_tsv $spec_path] {
        set id [dict get $r id]
        if {[dict get $r brief] ni [concat — $briefs]} { lappend p "row '$id': brief column '[dict get $r brief]' is none of the brief's figures" }
        if {[string trim [dict get $r limit]] ne "info" && [string trim [dict get $r reason]] eq ""} { lappend p "row '$id': limit '[dict get $r limit]' has no reason" }
    }
    return $p
}

proc test_ptat_spec_table {} {
    spit [file join $::tbuild no_brief_rows.tsv] "id\tbrief\tbrief_limit\n"
    set spec [file join $::root spec ptat.tsv]
    set brief [file join $::root tests cases brief_rows.tsv]
    set p [ptat_spec_problems $spec $brief]
    if {[llength $p]} { fail [join $p "; "] }
    set text [slurp $spec]
    set planted {}
    lappend planted "reason removed" [regsub -line {^(ptat_mc(\t[^\t]*){6}\t).*$} $text {\1}]
    lappend planted "brief retyped" [regsub {at least 45° by a loop-gain probe} $text {at least 40° by a loop-gain probe}]
    lappend planted "checked row on an info bench" [regsub -line {^(sys_gbw\t[^\t]*\t[^\t]*\t)info} $text {\1≥30}]
    foreach {what t} $planted {
        if {$t eq $text} { fail "could not plant '$what'" }
        set f [file join $::tbuild ptat_spec_$what.tsv]
        spit $f $t
        if {![llength [ptat_spec_problems $f $brief]]} { fail "the check of spec/ptat.tsv did not catch: $what" }
    }
    note "[llength [read_tsv $spec]] rows; caught: [dict keys $planted]"
}
