# The one list of what tubias does not meet (spec/unmet.tsv) and the check's use of it, on
# synthetic result trees the tests write (build/test/test_unmet/unmet): a failing row fails the check
# unless the list holds it; a listed row that holds, or has no figure, fails (a stale list); a
# line without its best figure or its run fails; a listed row worse than its line's figure
# fails, on a line for every design (*) as on a line naming the design; the supply row fails
# just past each of its terms at one corner alone. The list itself: every line well formed,
# naming a row of a spec table (or a view of the specification not built) and a design of
# configs/ or * (every design). Every design's datasheet is made or listed as not built, and each
# page of it names the command and commit that wrote it and the design it describes, which must be
# its folder's (a stale page fails, listed or not).

source [file join $::root check unmet.tcl]

set ::unmet_dir [file join $::tbuild unmet]

# a spec table of four rows, one of each kind the synthetic tree feeds: the supply row, at
# least, at most, within ±
# (FULL: a fifth row whose bench the short form does not run, sim/corners.tcl full_only)
proc unmet_spec {{full 0}} {
    set f [file join $::unmet_dir spec.tsv]
    set rows [list \
        "id\tquantity\tspecification\tlimit\tunit\tconditions\tbench\treason" \
        "supply\tglobal supply\t0.9 V ±10%\t0.90 ±10%\tV\tsweep\tsupply:vmin\t" \
        "x_ge\tat least\t—\t≥30\tdB\t\top:a\tsynthetic" \
        "x_le\tat most\t—\t≤300\tnA\t\top:b\tsynthetic" \
        "x_abs\twithin\t—\t±15\t%\t\top:c\tsynthetic"]
    if {$full} { lappend rows "x_full\tfull form only\t—\t≥20\tdB\t\tmc_ptat:r\tsynthetic" }
    spit $f [join $rows \n]\n
    return $f
}

# a result tree of design syn for FORM (one folder: each call replaces the last): every corner's op.res with a b c, the low-supply
# corners' supply.res; CHANGES: list of {corner bench key value} ("" removes the key)
proc unmet_tree {form changes} {
    set i [interp create]
    $i eval [list source [file join $::root sim corners.tcl]]
    set b [file join $::unmet_dir syn]
    file delete -force $b
    foreach c [$i eval [list corners_of $form]] {
        set res {}
        if {[$i eval [list bench_runs $form $c op]]} { dict set res op [dict create a 31 b 299 c -14.9] }
        if {[$i eval [list bench_runs $form $c supply]]} { dict set res supply [dict create vmin 0.80 vdd_low 0.81 vdd_high 0.99] }
        foreach ch $changes {
            lassign $ch cc bench key v
            if {$cc ne $c || ![dict exists $res $bench]} { continue }
            if {$v eq ""} { dict unset res $bench $key } else { dict set res $bench $key $v }
        }
        dict for {bench d} $res {
            spit [file join $b $c $bench.res] [join [lmap {k v} $d {list $k $v}] \n]\n
        }
    }
    interp delete $i
    return $b
}

# a list holding LINES (each a dict of some columns; the rest well formed)
proc unmet_list {lines} {
    set f [file join $::unmet_dir unmet.tsv]
    set out [list [join $tubias::unmet::columns \t]]
    foreach l $lines {
        set d [dict merge [dict create row x_ge design syn form * view * status unmet figure "29.99 dB" corner ss_0_low \
            run "`make test`, commit 1234567" why "synthetic" attempts "0"] $l]
        lappend out [join [lmap k $tubias::unmet::columns {dict get $d $k}] \t]
    }
    spit $f [join $out \n]\n
    return $f
}

# run the check (of design DESIGN); returns {exit_code output verdict-of-each-row}
proc unmet_check {build list form {full 0} {design syn}} {
    lassign [run tclsh [file join $::root check check.tcl] [unmet_spec $full] $build $form --unmet $list --design $design] rc out
    set v {}
    set tsv [file join $build check_$form.tsv]
    if {[file exists $tsv]} {
        foreach r [read_tsv $tsv] { dict set v [dict get $r row] [dict get $r verdict] }
    }
    return [list $rc $out $v]
}

proc expect_check {what want build list {form short} {full 0} {design syn}} {
    lassign [unmet_check $build $list $form $full $design] rc out v
    if {($want eq "pass") != ($rc == 0)} { fail "$what: the check exited $rc, expected [expr {$want eq "pass" ? 0 : 1}]:\n$out" }
    set ::unmet_out $out
    return $v
}

proc test_unmet_list_holds_the_check {} {
    file delete -force $::unmet_dir
    set empty [unmet_list {}]
    expect_check "every row inside its limit, empty list" pass [unmet_tree short {}] $empty
    # a figure just past its limit at one corner, every other corner inside: not listed, it fails
    foreach {key past inside} {a 29.99 30 b 300.01 300 c 15.01 -15} {
        set b [unmet_tree short [list [list sf_0_low op $key $past]]]
        set v [expect_check "$key = $past at sf_0_low" fail $b $empty]
        set b [unmet_tree short [list [list sf_0_low op $key $inside]]]
        expect_check "$key = $inside at sf_0_low" pass $b $empty
    }
    # the same failing row on the list: the check passes and says so
    set b [unmet_tree short {{sf_0_low op a 29.99}}]
    set v [expect_check "a failing row on the list" pass $b [unmet_list {{row x_ge}}]]
    if {[dict get $v x_ge] ne "FAIL (listed)"} { fail "a listed failing row reads '[dict get $v x_ge]'" }
    # taken off the list: it fails
    expect_check "a failing row taken off the list" fail $b [unmet_list {{row x_le}}]
    # a holding row put on the list: stale, it fails
    set v [expect_check "a holding row put on the list" fail [unmet_tree short {}] [unmet_list {{row x_ge}}]]
    if {![string match "*stale*" [dict get $v x_ge]]} { fail "a listed holding row reads '[dict get $v x_ge]'" }
    # a listed row whose figure is missing at one corner: it fails
    set b [unmet_tree short {{sf_0_low op a 29.99} {ff_80_high op a ""}}]
    expect_check "a listed row with a missing figure" fail $b [unmet_list {{row x_ge}}]
    # a line for another design, form or view does not speak for this one
    set b [unmet_tree short {{sf_0_low op a 29.99}}]
    expect_check "a line of another design" fail $b [unmet_list {{row x_ge design other}}]
    expect_check "a line of the full form only" fail $b [unmet_list {{row x_ge form full}}]
    expect_check "a line of the extracted view only" fail $b [unmet_list {{row x_ge view extracted}}]
    expect_check "a line of the schematic view and the short form" pass $b [unmet_list {{row x_ge view schematic form short}}]
    # a checked row whose bench the form does not run: it fails unless the list holds it as not
    # built in that form; listed as unmet, it fails
    set b [unmet_tree short {}]
    expect_check "a row not run in the short form, not listed" fail $b [unmet_list {}] short 1
    set v [expect_check "a row not run in the short form, listed as not built" pass $b [unmet_list {{row x_full status {not built} figure none corner —}}] short 1]
    if {[dict get $v x_full] ne "not built (listed)"} { fail "a row listed as not built reads '[dict get $v x_full]'" }
    expect_check "a row not run in the short form, listed as unmet" fail $b [unmet_list {{row x_full}}] short 1
    expect_check "a row that has figures, listed as not built" fail $b [unmet_list {{row x_ge status {not built} figure none corner —}}]
    # a line without its best figure, without its run, without a reason, without attempts
    foreach {what l} {
        "no best figure" {figure ""}
        "a best figure with no number" {figure "about 30 dB"}
        "no run" {run ""}
        "a run with no commit" {run "`make test`"}
        "a run with no command" {run "commit 1234567"}
        "no reason" {why ""}
        "no count of attempts" {attempts "none"}
        "no corner" {corner ""}
        "an unknown status" {status "later"}
    } {
        expect_check "a listed line with $what" fail $b [unmet_list [list [dict merge {row x_ge} $l]]]
    }
    # a list that cannot be read: missing, a garbled header, a line of too few fields
    expect_check "no list" fail $b [file join $::unmet_dir none.tsv]
    set g [file join $::unmet_dir garbled.tsv]
    spit $g "row\tdesign\n"
    expect_check "a garbled header" fail $b $g
    spit $g "[join $tubias::unmet::columns \t]\nx_ge\tsyn\t*\n"
    expect_check "a line of three fields" fail $b $g
    note "a row just past each limit at one corner fails; listed, it passes as 'FAIL (listed)'; stale, malformed and missing lists fail"
}

# A line for every design (design *) and the figure a line vouches for: a listed row whose
# worst figure is worse than the line's (lower for at least; higher for at most and the supply
# row; larger in magnitude for within ±) fails plainly and the check says both figures; equal
# or better, it reads FAIL (listed), with the line's reason. For each kind, one printed step
# of the line's figure worse, equal and better, on a * line; worse on a line naming the
# design; a * line speaks for a design not among the three configurations, a line naming them
# does not; a line naming the design speaks before a * line; a * line whose figure cannot be
# held (malformed, no unit, another unit, none) fails; a * line stays stale where the row
# holds or has figures though listed as not built.
proc test_unmet_every_design_line {} {
    # ROW's figure at sf_0_low (the others hold), the line's figure, and the cases: the figure
    # at sf_0_low, and the verdict it must read
    set cases {
        x_ge   {op a}         "29.50 dB"  {29.49 FAIL  29.50 listed  29.51 listed}
        x_le   {op b}         "300.50 nA" {300.51 FAIL  300.50 listed  300.49 listed}
        x_abs  {op c}         "15.50 %"   {-15.51 FAIL  15.51 FAIL  -15.50 listed  15.50 listed  -15.49 listed  15.49 listed}
        x_abs  {op c}         "-15.50 %"  {15.51 FAIL  -15.51 FAIL  15.50 listed  -15.49 listed}
        supply {supply vmin}  "0.85 V"    {0.86 FAIL  0.85 listed  0.84 listed}
    }
    foreach {row bk fig want} $cases {
        lassign $bk bench key
        foreach {x w} $want {
            set b [unmet_tree short [list [list sf_0_low $bench $key $x]]]
            set what "$row = $x at sf_0_low, a * line at $fig"
            set v [expect_check $what [expr {$w eq "FAIL" ? "fail" : "pass"}] $b [unmet_list [list [list row $row design * figure $fig]]]]
            set got [dict get $v $row]
            if {$w eq "FAIL"} {
                if {$got ne "FAIL"} { fail "$what reads '$got', not FAIL" }
                if {![regexp -line "^check: $row fails: its worst figure, (\\S+) \\S+ at sf_0_low, is (lower|higher|larger in magnitude) than the [string map {. \.} $fig] that spec/unmet.tsv line 2 vouches for \\(a line for every design\\)\$" $::unmet_out -> shown] || $shown != $x} {
                    fail "$what: the check does not name both figures:\n$::unmet_out"
                }
            } else {
                if {$got ne "FAIL (listed)"} { fail "$what reads '$got', not FAIL (listed)" }
                if {![regexp -line "^check: $row is listed: its worst figure, \\S+ \\S+ at sf_0_low, against the list's [string map {. \.} $fig] .*every design\\): synthetic\$" $::unmet_out]} {
                    fail "$what: the check does not give the line's reason:\n$::unmet_out"
                }
            }
        }
    }
    # every line, not only a * line: a line naming the design, one step worse, fails plainly
    foreach {row bench key x fig} {x_ge op a 29.49 "29.50 dB" x_le op b 300.51 "300.50 nA" x_abs op c -15.51 "15.50 %" supply supply vmin 0.86 "0.85 V"} {
        set b [unmet_tree short [list [list sf_0_low $bench $key $x]]]
        set v [expect_check "$row = $x, a line naming the design at $fig" fail $b [unmet_list [list [list row $row figure $fig]]]]
        if {[dict get $v $row] ne "FAIL"} { fail "$row = $x against a line naming the design at $fig reads '[dict get $v $row]'" }
        expect_check "$row at the figure of a line naming the design" pass [unmet_tree short [list [list sf_0_low $bench $key [lindex [split $fig] 0]]]] [unmet_list [list [list row $row figure $fig]]]
    }
    # a design not among the three configurations (tubias_n30, as bin/tubias names a 30-load
    # call): a * line speaks for it, a line naming the three does not
    set b [unmet_tree short {{sf_0_low op a 29.6}}]
    set v [expect_check "tubias_n30 under a * line" pass $b [unmet_list {{row x_ge design * figure "29.50 dB"}}] short 0 tubias_n30]
    if {[dict get $v x_ge] ne "FAIL (listed)"} { fail "tubias_n30 under a * line reads '[dict get $v x_ge]'" }
    set v [expect_check "tubias_n30 under a line of the three" fail $b [unmet_list {{row x_ge design {tubias_n4 tubias_n16 tubias_n64} figure "29.50 dB"}}] short 0 tubias_n30]
    if {[dict get $v x_ge] ne "FAIL"} { fail "tubias_n30 under a line of the three reads '[dict get $v x_ge]'" }
    expect_check "tubias_n30 one step worse than a * line" fail [unmet_tree short {{sf_0_low op a 29.49}}] [unmet_list {{row x_ge design * figure "29.50 dB"}}] short 0 tubias_n30
    # a line naming the design speaks before a * line, whichever comes first
    set b [unmet_tree short {{sf_0_low op a 29.6}}]
    foreach order {{named every} {every named}} {
        set ls [lmap k $order {expr {$k eq "named" ? {row x_ge figure "29.70 dB"} : {row x_ge design * figure "29.50 dB"}}}]
        expect_check "29.6 dB, a named line at 29.70 and a * line at 29.50 ($order)" fail $b [unmet_list $ls]
        expect_check "29.6 dB, a named line at 29.50 and a * line at 29.70 ($order)" pass $b [unmet_list [lmap l $ls {dict set l figure [expr {[dict exists $l design] ? "29.70 dB" : "29.50 dB"}]}]]
    }
    # a * line whose figure cannot be held against the row's: the row fails plainly, the list
    # is malformed
    foreach fig {"about 29 dB" "29.5.0 dB" "29.50" "29.50 nA" "none" "" "inf dB" "0x1d dB"} {
        set v [expect_check "a * line with the figure '$fig'" fail $b [unmet_list [list [list row x_ge design * figure $fig]]]]
        if {[dict get $v x_ge] ne "FAIL"} { fail "a * line with the figure '$fig' leaves x_ge '[dict get $v x_ge]'" }
    }
    # a * line among named designs is malformed
    expect_check "a line for * and syn" fail $b [unmet_list {{row x_ge design {* syn} figure "29.50 dB"}}]
    # a * line where the row holds: stale for a configuration (the list's figures are the
    # configurations'), a pass for a call beyond them (the line speaks for the designs that
    # fail it: a row such as sys_ipair holds at the least iref)
    set cfgs [lsort [lmap f [glob -directory [file join $::root configs] *.args] {file rootname [file tail $f]}]]
    if {![llength $cfgs]} { fail "no configurations in configs/" }
    foreach c $cfgs {
        set v [expect_check "a * line where the row holds, for $c" fail [unmet_tree short {}] [unmet_list {{row x_ge design *}}] short 0 $c]
        if {![string match "*stale*" [dict get $v x_ge]]} { fail "a * line where the row holds reads '[dict get $v x_ge]' for $c" }
    }
    set v [expect_check "a * line where the row holds, for tubias_n30" pass [unmet_tree short {}] [unmet_list {{row x_ge design *}}] short 0 tubias_n30]
    if {[dict get $v x_ge] ne "pass"} { fail "a * line where the row holds reads '[dict get $v x_ge]' for tubias_n30" }
    # the other rules keep for a * line: listed as not built where it has figures, it is stale
    set v [expect_check "a * line, not built, where the row has figures" fail $b [unmet_list {{row x_ge design * status {not built} figure none corner —}}]]
    if {![string match "*stale*" [dict get $v x_ge]]} { fail "a * not-built line where the row has figures reads '[dict get $v x_ge]'" }
    set v [expect_check "a row not run in the short form, a * not-built line" pass [unmet_tree short {}] [unmet_list {{row x_full design * status {not built} figure none corner —}}] short 1 tubias_n30]
    if {[dict get $v x_full] ne "not built (listed)"} { fail "a row not run, under a * not-built line, reads '[dict get $v x_full]'" }
    note "a * line and a named line: one printed step worse fails plainly naming both figures, equal or better reads FAIL (listed), for at least, at most, within ± (both signs) and the supply row; a * line speaks for tubias_n30, a line of the three does not; the named line first; malformed figures, * among names, stale * lines fail (a * line where the row holds: stale for each configuration, a pass for tubias_n30)"
}

# The supply row: the lowest supply the sweep holds at each low-supply corner against the
# specification's 0.81 V, and the design's own range against 0.81 to 0.99 V
proc test_unmet_supply_row {} {
    set empty [unmet_list {}]
    foreach {what want ch} {
        "every corner at 0.80 V"           pass {}
        "0.81 V at one corner"             pass {{sf_0_low supply vmin 0.81}}
        "0.811 V at one corner"            fail {{sf_0_low supply vmin 0.811}}
        "0.811 V at the other corner"      fail {{fs_0_low supply vmin 0.811}}
        "a design range from 0.82 V"       fail {{ss_0_low supply vdd_low 0.82}}
        "a design range to 0.98 V"         fail {{ss_0_low supply vdd_high 0.98}}
        "a sweep that found no supply"     fail {{sf_0_low supply vmin nan}}
        "a corner without its figure"      fail {{sf_0_low supply vmin ""}}
        "a corner without its range"       fail {{sf_0_low supply vdd_low ""}}
        "a garbled figure"                 fail {{sf_0_low supply vmin 0.8x}}
    } {
        expect_check "supply row, $what" $want [unmet_tree short $ch] $empty
    }
    # the greatest of the corners' lowest supplies is the row's worst corner (full form
    # summary), whichever corner holds it
    foreach {hi lo} {ss_0_low fs_80_low fs_80_low ss_0_low} {
        set b [unmet_tree full [list [list $hi supply vmin 1.43] [list $lo supply vmin 1.21]]]
        lassign [unmet_check $b $empty full] rc out
        if {![regexp -line {^supply\s.*$} $out line]} { fail "no supply line in the summary:\n$out" }
        if {[lindex $line end-1] ne $hi} { fail "the supply row's worst corner is '[lindex $line end-1]', expected $hi: $line" }
    }
    note "the supply row fails at 0.811 V at one corner alone, with a range not covering 0.81 or 0.99 V, on nan, a garbled or a missing figure; its worst corner is the greatest"
}

# The project's own list: well formed, every line naming a row of the spec tables (or a
# view: datasheet, cace:<row>) and a design of configs/
proc test_unmet_list_well_formed {} {
    set lines [tubias::unmet::read [file join $::root spec unmet.tsv]]
    set rows {}
    foreach s {spec.tsv ptat.tsv} { foreach r [read_tsv [file join $::root spec $s]] { lappend rows [dict get $r id] } }
    set designs [lmap f [glob -directory [file join $::root configs] *.args] {file rootname [file tail $f]}]
    set p {}
    foreach l $lines { lappend p {*}[tubias::unmet::problems $l] {*}[line_names_problems $l $rows $designs] }
    lappend p {*}[datasheet_problems $lines $designs [file join $::root designs]]
    if {[llength $p]} { fail [join $p "; "] }
    # planted: a call's line of another form, or naming another design, and a row of nothing
    foreach {what l} {
        "a call's line of the short form" {row call:x design x form short}
        "a call's line naming another design" {row call:x design y form calls}
        "a row of nothing" {row nothing design tubias_n4 form *}
        "a design of nothing" {row rej_dc design nodesign form *}
    } {
        set d [dict merge {line 0 view * status unmet} $l]
        if {![llength [line_names_problems $d $rows $designs]]} { fail "$what was not refused" }
    }
    set d {line 0 row call:x design x form calls view * status unmet}
    if {[llength [line_names_problems $d $rows $designs]]} { fail "a call's line was refused: [line_names_problems $d $rows $designs]" }
    note "[llength $lines] lines, each well formed (planted: a call's line of the short form, one naming another design, a row and a design of nothing: refused)"
}

# What a line of the list names that is none of the rows, views and designs it may name
proc line_names_problems {l rows designs} {
    set p {}
    set r [dict get $l row]
    if {$r ni $rows && $r ne "datasheet" && !([regexp {^cace:(\w+)$} $r -> cr] && $cr in $rows) && !([regexp {^fault:(\w+)$} $r -> fr] && $fr in [planted_faults]) && ![regexp {^call:\w+$} $r]} { lappend p "line [dict get $l line]: '$r' is no row of the spec tables, no datasheet, no cace:<row>, no fault:<planted fault> and no call:<name>" }
    if {[string match fault:* $r] && [dict get $l form] ne "fault"} { lappend p "line [dict get $l line]: a planted fault's line is of the fault form, not '[dict get $l form]'" }
    # a call of the random draw that does not sign off (make draw): its own name, the calls form
    if {[regexp {^call:(\w+)$} $r -> cn]} {
        if {[dict get $l form] ne "calls" || [dict get $l design] ne $cn} { lappend p "line [dict get $l line]: a call's line names the call as its design and is of the calls form, not '[dict get $l design]', '[dict get $l form]'" }
        return $p
    }
    foreach d [split [dict get $l design]] { if {$d ni $designs && $d ne "*"} { lappend p "line [dict get $l line]: design '$d' is none of configs/ nor * (every design)" } }
    return $p
}

proc test_unmet_datasheet_lines {} {
    set designs [lmap f [glob -directory [file join $::root configs] *.args] {file rootname [file tail $f]}]
    # planted: a design without a datasheet and no line; a line for a design that has one
    set tmp [file join $::unmet_dir designs]
    file delete -force $tmp
    file mkdir [file join $tmp a docs] [file join $tmp b]
    spit [file join $tmp a tubias.design] "# tubias design parameters (generated; edit configs/, not this file)\nname a\n"
    lassign [design_hashes [file join $tmp a]] dh vh
    spit [file join $tmp a docs datasheet.md] "# a\n\nPage written by `make` at commit 0123abc; figures: made by the same command.\nDesign described: `tubias.design` sha256 `$dh`; its views (every file of the design folder but docs/) sha256 `$vh`.\n"
    set ok [tubias::unmet::read [unmet_list {{row datasheet design b status {not built} figure none corner — form * view *}}]]
    if {[llength [datasheet_problems $ok {a b} $tmp]]} { fail "a listed missing datasheet was refused: [datasheet_problems $ok {a b} $tmp]" }
    foreach {what l} {
        "a missing datasheet not listed" {}
        "a datasheet that exists, listed" {{row datasheet design {a b} status {not built} figure none corner — form * view *}}
    } {
        if {![llength [datasheet_problems [tubias::unmet::read [unmet_list $l]] {a b} $tmp]]} { fail "not caught: $what" }
    }
    note "every design's datasheet made or listed (planted: one missing and unlisted, one made and listed: caught)"
}

# The pages' provenance (datasheet_page_problems): on a copy of a configuration's design folder
# with two pages written here, one the datasheet's own and one as CACE's, each naming its
# command, commit and design, every page that names another design is caught, one page alone
# among good ones: each hash one digit off, a view of the design changed after the pages were
# written, a garbled hash, a page without the design or without its command and commit; a file
# added under docs/ is no view and moves nothing
proc test_unmet_datasheet_pages {} {
    set d [file join $::unmet_dir pages tubias_n4]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $::root designs tubias_n4] $d
    file delete -force [file join $d docs]
    file mkdir [file join $d docs]
    lassign [design_hashes $d] dh vh
    set wrote "Page written by `make` at commit 0123abc; figures: made by the same command."
    set good [list $wrote "Design described: `tubias.design` sha256 `$dh`; its views (every file of the design folder but docs/) sha256 `$vh`."]
    proc write_pages {d lines} {
        spit [file join $d docs datasheet.md] "# tubias_n4: datasheet\n\n[join $lines \n]\n\nrows\n"
        spit [file join $d docs tubias_pair.md] "# tubias_pair\n<!-- tubias provenance -->\n[join $lines \n]\n<!-- tubias provenance -->\n- Description: x\n"
    }
    write_pages $d $good
    if {[llength [datasheet_page_problems $d]]} { fail "good pages refused: [datasheet_page_problems $d]" }
    spit [file join $d docs hist.png] "not a view"
    if {[llength [datasheet_page_problems $d]]} { fail "a file added under docs/ moved the design's hash: [datasheet_page_problems $d]" }
    # one digit off: the last hex digit of each hash turned
    set off [dict create 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 a a b b c c d d e e f f 0]
    set dh2 [string range $dh 0 end-1][dict get $off [string index $dh end]]
    set vh2 [string range $vh 0 end-1][dict get $off [string index $vh end]]
    set bad [dict create \
        "tubias.design's hash one digit off" [list $wrote [string map [list $dh $dh2] [lindex $good 1]]] \
        "the views' hash one digit off" [list $wrote [string map [list $vh $vh2] [lindex $good 1]]] \
        "a garbled hash (a digit short)" [list $wrote [string map [list $dh [string range $dh 1 end]] [lindex $good 1]]] \
        "no design named" [list $wrote] \
        "no command and commit" [list [lindex $good 1]] \
        "a command without its commit" [list "Page written by `make` at commit ; figures: made by the same command." [lindex $good 1]]]
    foreach what [dict keys $bad] {
        foreach page {datasheet.md tubias_pair.md} {
            write_pages $d $good
            set t [slurp [file join $d docs $page]]
            set t [string map [list [join $good \n] [join [dict get $bad $what] \n]] $t]
            spit [file join $d docs $page] $t
            set p [datasheet_page_problems $d]
            if {[llength $p] != 1 || ![string match "tubias_n4/docs/$page *" [lindex $p 0]]} { fail "$what on $page alone: [expr {[llength $p] ? [join $p {; }] : {not caught}}]" }
        }
    }
    # a view changed after the pages were written: one byte of a bench
    write_pages $d $good
    set b [file join $d bench op.spice]
    spit $b "[slurp $b] "
    set p [datasheet_page_problems $d]
    if {[llength $p] != 2 || ![string match "*views have SHA-256*" [lindex $p 0]]} { fail "a bench changed after the pages: [expr {[llength $p] ? [join $p {; }] : {not caught}}]" }
    # the design's own parameters gone: the check cannot run, and says so
    file delete [file join $d tubias.design]
    if {![catch {datasheet_page_problems $d} msg]} { fail "pages held against a design without its tubias.design: [expr {[llength $msg] ? [join $msg {; }] : {passed}}]" }
    note "good pages taken; caught on one page alone of two: each hash one digit off, a garbled hash, no design, no command and commit, no commit; caught on both: a bench changed after the pages; a file added under docs/ moves nothing; without tubias.design the check stops ($msg)"
}

# the planted faults tests/faults.tcl knows (the cases of its switch)
proc planted_faults {} {
    set t [slurp [file join $::root tests faults.tcl]]
    if {![regexp {switch -- \$fault \{(.*?)\n\s+default } $t -> body]} { fail "tests/faults.tcl has no switch of faults" }
    return [lmap {- f} [regexp -all -inline -line {^\s+(\w+)\s+\{} $body] {set f}]
}

# A design's datasheet (docs/datasheet.md, made by make, or make datasheet and make characterise,
# from the design as it is: the generator drops docs/ when the design's parameters change)
# exists, or the list holds it as not built; never both. Every page of a design's docs/ (its own
# and CACE's) names the command and the commit that wrote it and the design it describes; a page
# whose design is not its folder's (datasheet_page_problems) is a problem whether the list holds
# the datasheet or not: a stale page is removed, not listed.
proc datasheet_problems {lines designs root} {
    set p {}
    foreach d $designs {
        set have [file exists [file join $root $d docs datasheet.md]]
        set l [tubias::unmet::find $lines datasheet $d full *]
        if {!$have && ($l eq "" || [dict get $l status] ne "not built")} { lappend p "$d has no docs/datasheet.md and the list holds no line datasheet, not built, for it" }
        if {$have && $l ne ""} { lappend p "line [dict get $l line]: $d has its docs/datasheet.md, but the list says it is not built: a stale line" }
        lappend p {*}[datasheet_page_problems [file join $root $d]]
    }
    return $p
}

# What is wrong with the pages of DESIGN/docs (every .md): each names the command that wrote it
# (in backquotes) and a commit, and the SHA-256 of the design's tubias.design and views, which
# must be the folder's own
proc datasheet_page_problems {design} {
    set p {}
    set pages [glob -nocomplain -directory [file join $design docs] *.md]
    if {![llength $pages]} { return $p }
    lassign [design_hashes $design] dh vh
    foreach f [lsort $pages] {
        set at "[file tail $design]/docs/[file tail $f]"
        set t [slurp $f]
        if {![regexp -line {^Page written by `[^`]+` at commit ([0-9a-f]{7,40})\M.*; figures: .+\.$} $t]} {
            lappend p "$at names no command (in backquotes) and commit that wrote it"
        }
        if {![regexp -line {^Design described: `tubias.design` sha256 `([0-9a-f]{64})`; its views \(every file of the design folder but docs/\) sha256 `([0-9a-f]{64})`\.$} $t -> pdh pvh]} {
            lappend p "$at names no design it describes (the SHA-256 of tubias.design and of its views)"
            continue
        }
        if {$pdh ne $dh} { lappend p "$at describes the design whose tubias.design has SHA-256 $pdh, not this one's $dh: a page of another design (make, and commit the pages)" }
        if {$pvh ne $vh} { lappend p "$at describes the design whose views have SHA-256 $pvh, not this one's $vh: a page of another version of the design (make, and commit the pages)" }
    }
    return $p
}

# CACE's skipped rows (datasheet/agree.tcl skipped_problems): a row CACE skipped must be on the
# list as cace:ROW, not built, for the design, form and view; a listed row CACE ran is stale
proc test_unmet_cace_skipped {} {
    source [file join $::root datasheet agree.tcl]
    set table [list [dict create row area cace skipped] [dict create row iload cace pass]]
    set ok [tubias::unmet::read [unmet_list {{row cace:area status {not built} figure none corner — form short view schematic}}]]
    if {[llength [tubias::agree::skipped_problems $table $ok syn short schematic]]} { fail "a listed skipped row was refused" }
    set every [tubias::unmet::read [unmet_list {{row cace:area design * status {not built} figure none corner — form * view schematic}}]]
    if {[llength [tubias::agree::skipped_problems $table $every tubias_n30 short schematic]]} { fail "a skipped row under a * line was refused" }
    foreach {what lines form view} [list \
        "a skipped row not listed" [unmet_list {}] short schematic \
        "a skipped row listed for the extracted view only" [unmet_list {{row cace:area status {not built} figure none corner — view extracted}}] short schematic \
        "a skipped row listed as unmet" [unmet_list {{row cace:area figure "1 mm²" corner layout}}] short schematic \
        "a row CACE ran, listed" [unmet_list {{row cace:area status {not built} figure none corner —} {row cace:iload status {not built} figure none corner —}}] short schematic] {
        if {![llength [tubias::agree::skipped_problems $table [tubias::unmet::read $lines] syn $form $view]]} { fail "not caught: $what" }
    }
    note "a skipped row under a line naming the design or a * line is taken; caught: a skipped row not listed, listed for another view, listed as unmet; a row CACE ran, listed"
}
