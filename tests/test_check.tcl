# The check (check/check.tcl) on synthetic result trees the tests write (build/test/test_check/check),
# fed both real spec tables: a tree in which every row holds, then for every row a figure just
# past its limit at one corner alone (each side of a ± limit, each term of the supply row), the
# same figure just inside and at the limit, and for each kind of row the figures that are none
# (inf, -inf, nan, text, a missing key, a missing file, a line that is not KEY VALUE). The
# least, most and worst corner the full form prints, on unequal figures in both orders. The
# procs of check/verdict.tcl are held directly too.

source [file join $::root check verdict.tcl]
source [file join $::root check unmet.tcl]
set ::chk_dir [file join $::tbuild check]

# the corners' logic of sim/corners.tcl, in an interpreter of its own
proc chk_corners {args} {
    if {![info exists ::chk_interp]} {
        set ::chk_interp [interp create]
        $::chk_interp eval [list source [file join $::root sim corners.tcl]]
    }
    return [$::chk_interp eval $args]
}

# The rows of a spec table (spec/TABLE) as dicts: id lim bench key mode; layout rows have
# bench "layout"
proc chk_rows {table} {
    set out {}
    foreach r [read_tsv [file join $::root spec $table]] {
        set lim [tubias::check::parse_limit [dict get $r limit]]
        set b [dict get $r bench]
        if {![regexp {^(\w+):(\w+)(@spread|@tt)?$} $b -> bench key mode]} { fail "$table row [dict get $r id]: bench '$b' does not read" }
        lappend out [dict create id [dict get $r id] lim $lim bench $bench key $key mode $mode]
    }
    return $out
}

# The corners where ROW is held in FORM (the layout's rows: the one figure, "layout")
proc chk_held {row form} {
    if {[dict get $row bench] eq "layout"} { return layout }
    set out {}
    foreach c [chk_corners corners_of $form] {
        if {![chk_corners bench_runs $form $c [dict get $row bench]]} { continue }
        if {[dict get $row mode] eq "@tt" && $c ne [chk_corners set typical]} { continue }
        lappend out $c
    }
    return $out
}

# A figure inside every limit on KEY of BENCH among ROWS (a key two rows read, such as the
# loads' current held within ±15 % at every corner and within ±2 % at typical, holds both)
proc chk_inside {rows bench key} {
    set lo -Inf; set hi Inf
    foreach r $rows {
        if {[dict get $r bench] ne $bench || [dict get $r key] ne $key} { continue }
        lassign [dict get $r lim] kind x
        switch $kind {
            ge  { set lo [expr {max($lo, $x)}] }
            le  { set hi [expr {min($hi, $x)}] }
            abs { set lo [expr {max($lo, -$x)}]; set hi [expr {min($hi, $x)}] }
        }
    }
    if {$lo > $hi} { fail "no figure holds every row on $bench:$key" }
    if {$lo > -Inf && $hi < Inf} { return [expr {($lo + $hi) / 2.0}] }
    if {$lo > -Inf} { return [expr {$lo + max(1.0, abs($lo)) / 2.0}] }
    if {$hi < Inf} { return [expr {$hi == 0 ? 0 : $hi / 2.0}] }
    return 1.0
}

# One step of a limit's last printed digit: a bench prints six significant digits
proc chk_step {x} {
    if {$x == 0} { return 1e-6 }
    return [expr {10.0 ** (floor(log10(abs($x))) - 5)}]
}

# The tree where every row of both tables holds, for FORM: dict where -> bench -> key -> value
# (where: a corner, or "layout"). Info and spread figures differ from corner to corner.
proc chk_base {form} {
    set rows [concat [chk_rows spec.tsv] [chk_rows ptat.tsv]]
    set corners [chk_corners corners_of $form]
    set t {}
    foreach r $rows {
        set bench [dict get $r bench]
        set key [dict get $r key]
        if {[lindex [dict get $r lim] 0] eq "supply"} {
            foreach c [chk_held $r $form] { dict set t $c $bench [dict create $key 0.70 vdd_low 0.70 vdd_high 1.20] }
            continue
        }
        set v [chk_inside $rows $bench $key]
        set file [chk_layout_file [lindex [chk_held $r $form] 0] $bench $key]
        foreach c [chk_held $r $form] {
            set x $v
            if {[lindex [dict get $r lim] 0] eq "info"} { set x [format %.4g [expr {$v + 0.01 * [lsearch $corners $c]}]] }
            dict set t $c $file $key $x
        }
    }
    # the layout's files as the flow writes them (a braced bounding box among them)
    dict set t layout build pair_bbox_um {0 0 110.5 120.2}
    dict set t layout build cells 40
    return $t
}

# Write TREE (chk_base's shape) to DIR, with CHANGES: {where bench key value} sets a figure,
# value "-" removes the key, key "-" removes the file, key "+" appends VALUE as a line
proc chk_write {dir tree changes} {
    file delete -force $dir
    set extra {}
    foreach ch $changes {
        lassign $ch w b k v
        if {$k eq "-"} { dict unset tree $w $b; continue }
        if {$k eq "+"} { dict lappend extra $w,$b $v; continue }
        if {$v eq "-"} { dict unset tree $w $b $k; continue }
        dict set tree $w $b $k $v
    }
    dict for {w benches} $tree {
        dict for {b d} $benches {
            set lines [lmap {k v} $d {list $k $v}]
            if {[dict exists $extra $w,$b]} { lappend lines {*}[dict get $extra $w,$b] }
            spit [file join $dir $w $b.res] [join $lines \n]\n
        }
    }
    return $dir
}

# A list of what tubias does not meet for the synthetic design syn: every checked row whose
# bench FORM does not run, as not built
proc chk_list {form} {
    set f [file join $::chk_dir unmet_$form.tsv]
    set out [list [join $tubias::unmet::columns \t]]
    foreach table {spec.tsv ptat.tsv} {
        foreach r [chk_rows $table] {
            if {[dict get $r bench] eq "layout" || [lindex [dict get $r lim] 0] eq "info" || [llength [chk_held $r $form]]} { continue }
            lappend out [join [list [dict get $r id] syn $form * "not built" none — "`make test`, commit 1234567" synthetic 0] \t]
        }
    }
    spit $f [join $out \n]\n
    return $f
}

# Run the check of TABLE on DIR; returns {exit_code output verdicts} (verdicts: row -> verdict,
# cells: row -> corner -> cell)
proc chk_run {table dir form} {
    lassign [run tclsh [file join $::root check check.tcl] [file join $::root spec $table] $dir $form --unmet [chk_list $form] --design syn] rc out
    set tsv [file join $dir check_[expr {$table eq "spec.tsv" ? "" : "ptat_"}]$form.tsv]
    set v {}
    set cells {}
    if {[file exists $tsv]} {
        foreach r [read_tsv $tsv] {
            dict set v [dict get $r row] [dict get $r verdict]
            dict set cells [dict get $r row] $r
        }
    }
    return [list $rc $out $v $cells]
}

# The test's own reading of a limit (not the check's): at least, at most, within ±, all inclusive
proc chk_holds {lim x} {
    lassign $lim kind l
    switch $kind {
        ge  { return [expr {$x >= $l}] }
        le  { return [expr {$x <= $l}] }
        abs { return [expr {$x >= -$l && $x <= $l}] }
    }
    return 1
}

# The rows of TABLE a change of KEY of BENCH to X at CORNER fails (KEY "": every key of the
# file), each judged by its own limit; a figure that is none fails every row reading it
proc chk_expect_fail {table form bench key corner x} {
    set out {}
    foreach r [chk_rows $table] {
        if {[dict get $r bench] ne $bench || ($key ne "" && [dict get $r key] ne $key) || $corner ni [chk_held $r $form]} { continue }
        set lim [dict get $r lim]
        if {[lindex $lim 0] eq "supply"} { continue }
        if {$key eq "" || [lindex [tubias::check::figure $x] 0] ne "ok" || ![chk_holds $lim $x]
            || ([dict get $r mode] eq "@spread" && $x <= 0)} { lappend out [dict get $r id] }
    }
    return $out
}

# Hold the check's verdicts: the rows in FAILS fail, every other row reads as on the tree
# where all hold (BASE: row -> verdict); WHAT names the case. The exit code follows.
proc chk_expect {what table dir form fails base} {
    lassign [chk_run $table $dir $form] rc out v cells
    if {![dict size $v]} { fail "$what: the check wrote no table:\n$out" }
    set bad {}
    dict for {row verdict} $v {
        set want [expr {$row in $fails ? "FAIL" : [dict get $base $row]}]
        if {$want eq "FAIL" ? ![string match FAIL* $verdict] : $verdict ne $want} { lappend bad "$row reads '$verdict', expected '$want'" }
    }
    # every case and the verdicts it drew, for the record (build/test/test_check/check/cases.tsv)
    set f [open [file join $::chk_dir cases.tsv] a]
    puts $f [join [list $what $rc [join [lmap r $fails {string cat $r ": " [dict get $v $r]}] "; "]] \t]
    close $f
    if {[llength $bad]} { fail "$what: [join $bad {; }]\n$out" }
    if {($rc != 0) != ([llength $fails] > 0)} { fail "$what: the check exited $rc with [llength $fails] row(s) failing:\n$out" }
    return [list $out $cells]
}

# The tree where every row holds: both tables pass, and each row's verdict is kept as the base
proc test_check_all_hold {} {
    file delete -force $::chk_dir
    set dir [chk_write [file join $::chk_dir base] [chk_base short] {}]
    foreach table {spec.tsv ptat.tsv} {
        lassign [chk_run $table $dir short] rc out v
        if {$rc} { fail "every figure inside its limit, $table: the check exited $rc:\n$out" }
        set ::chk_verdicts($table) $v
        set failing [lmap {r x} $v {expr {[string match FAIL* $x] ? $r : [continue]}}]
        if {[llength $failing]} { fail "$table: rows fail on the tree where all hold: $failing" }
    }
    note "every row inside its limit at every corner: both tables pass ([dict size $::chk_verdicts(spec.tsv)] + [dict size $::chk_verdicts(ptat.tsv)] rows)"
}

# Every row with a limit: a figure one step of its last digit past the limit at one corner
# alone (both sides of a ± limit) fails that row and only the rows that read the same figure;
# the printed cell reads past the limit too. One step inside, and at the limit, it holds.
proc test_check_just_past_every_row {} {
    if {![info exists ::chk_verdicts(spec.tsv)]} { fail "test_check_all_hold did not run" }
    set base [chk_base short]
    set n 0
    set dir [file join $::chk_dir plant]
    foreach table {spec.tsv ptat.tsv} {
        set i 0
        foreach r [chk_rows $table] {
            incr i
            lassign [dict get $r lim] kind x
            if {$kind ni {ge le abs}} { continue }
            set held [chk_held $r short]
            if {![llength $held]} { continue }
            # one corner alone, a different one from row to row
            set c [lindex $held [expr {$i % [llength $held]}]]
            set bench [dict get $r bench]
            set key [dict get $r key]
            set d [chk_step $x]
            switch $kind {
                ge  { set past [list [expr {$x - $d}]]; set inside [list $x [expr {$x + $d}]] }
                le  { set past [list [expr {$x + $d}]]; set inside [list $x [expr {$x - $d}]] }
                abs { set past [list [expr {$x + $d}] [expr {-$x - $d}]]; set inside [list $x [expr {-$x}] [expr {$x - $d}] [expr {$d - $x}]] }
            }
            foreach v $past {
                set v [format %.12g $v]
                set wb [chk_layout_file $c $bench $key]
                set fails [expr {$c eq "layout" ? [list [dict get $r id]] : [chk_expect_fail $table short $bench $key $c $v]}]
                if {[dict get $r id] ni $fails} { fail "[dict get $r id]: $v is not past [dict get $r lim] by the test's own reading" }
                lassign [chk_expect "[dict get $r id] = $v at $c" $table [chk_write $dir $base [list [list $c $wb $key $v]]] short $fails $::chk_verdicts($table)] out cells
                # the printed figure reads past the limit and is not the limit's own figure
                set col [expr {$c eq "layout" ? [chk_corners set typical] : $c}]
                set cell [lindex [dict get $cells [dict get $r id] $col] 0]
                if {[lindex [tubias::check::figure $cell] 0] ne "ok" || [chk_holds [dict get $r lim] $cell] || abs($cell) == $x} {
                    fail "[dict get $r id] = $v at $c prints as '$cell' beside the limit [dict get $r lim]"
                }
                incr n
            }
            foreach v $inside {
                set v [format %.12g $v]
                set fails [expr {$c eq "layout" ? {} : [chk_expect_fail $table short $bench $key $c $v]}]
                if {[dict get $r id] in $fails} { fail "[dict get $r id]: $v is not inside [dict get $r lim] by the test's own reading" }
                chk_expect "[dict get $r id] = $v at $c" $table [chk_write $dir $base [list [list $c [chk_layout_file $c $bench $key] $key $v]]] short $fails $::chk_verdicts($table)
                incr n
            }
        }
    }
    note "$n planted figures, each at one corner of one row: one step past its limit fails the row (and those reading the same figure past theirs), one step inside and at the limit holds; every failing figure prints past its limit"
}

# the result file a figure lives in: the bench's at a corner; the layout's build, drc or lvs
proc chk_layout_file {where bench key} {
    if {$where ne "layout"} { return $bench }
    if {[string match *area* $key]} { return build }
    if {[string match lvs* $key]} { return lvs }
    return drc
}

# The supply row, each of its three terms at one corner alone: the lowest supply held just
# above the specification's lowest, the design's own range starting just above it or ending
# just below its highest; at the ends themselves it holds
proc test_check_supply_terms {} {
    set base [chk_base short]
    set dir [file join $::chk_dir plant]
    set lows [chk_held [chk_row supply] short]
    if {[llength $lows] < 2} { fail "the supply sweep runs at [llength $lows] corner(s) of the short form" }
    set c [lindex $lows end]
    foreach {term v want} {vmin 0.810001 FAIL vmin 0.81 pass vdd_low 0.810001 FAIL vdd_low 0.81 pass
                           vdd_high 0.989999 FAIL vdd_high 0.99 pass vmin inf FAIL vmin -inf FAIL vdd_high inf FAIL vdd_low -inf FAIL
                           vmin nan FAIL vmin - FAIL vdd_high - FAIL} {
        set fails [expr {$want eq "FAIL" ? {supply} : {}}]
        lassign [chk_expect "supply: $term = $v at $c" spec.tsv [chk_write $dir $base [list [list $c supply $term $v]]] short $fails $::chk_verdicts(spec.tsv)] out
        if {$want eq "FAIL" && [lindex [tubias::check::figure $v] 0] ne "ok" && ![regexp -line {^check: supply has no figure.*$} $out]} { fail "supply: $term = $v: the check does not say why:\n$out" }
    }
    note "supply row at $c: vmin, vdd_low 0.810001 V and vdd_high 0.989999 V fail, 0.81 and 0.99 V hold; inf, -inf, nan and a missing term fail with their reason"
}

# Every kind of row (at least, at most, within ±, typical only, spread, info, the layout's at
# most and at least) at one corner: a figure that is none fails the row, and the check says why
proc test_check_no_figure {} {
    set base [chk_base short]
    set dir [file join $::chk_dir plant]
    set kinds {pm_vdd ipair iload sys_err iota_ctl gain_ctl area lvs ptat_su ptat_iout sys_iota ptat_area}
    set n 0
    foreach id $kinds {
        set r [chk_row $id]
        set table [dict get $r table]
        set held [chk_held $r short]
        if {![llength $held]} { fail "$id is held at no corner of the short form" }
        set c [lindex $held end]
        set bench [dict get $r bench]
        set key [dict get $r key]
        set file [chk_layout_file $c $bench $key]
        foreach {what ch} [list \
            inf [list $c $file $key inf] -inf [list $c $file $key -inf] nan [list $c $file $key nan] \
            "a word" [list $c $file $key abc] "a hexadecimal" [list $c $file $key 0x1f] "1e999" [list $c $file $key 1e999] \
            "a missing key" [list $c $file $key -] "a missing file" [list $c $file - -] \
            "a line of one word" [list $c $file + oops] "a line of three words" [list $c $file + "$key 1 2"] \
            "an unbalanced brace" [list $c $file + "x \{"] "the key twice" [list $c $file + "$key 1"]] {
            if {$c eq "layout"} {
                set fails [chk_layout_fails $table {*}[lrange $ch 1 3]]
            } else {
                set fails [chk_expect_fail $table short $bench [expr {[lindex $ch 2] in {- +} ? "" : $key}] $c [lindex $ch 3]]
            }
            if {$id ni $fails} { lappend fails $id }
            lassign [chk_expect "$id: $what at $c" $table [chk_write $dir $base [list $ch]] short $fails $::chk_verdicts($table)] out
            if {![regexp -line "^check: $id has no figure where it is held: .+\$" $out]} { fail "$id: $what at $c: the check does not say why:\n$out" }
            incr n
        }
    }
    note "$n cases over [llength $kinds] rows of every kind: inf, -inf, nan, a word, hexadecimal, 1e999, a missing key or file, a line that is not KEY VALUE, a key given twice: each fails its row, and the check says why"
}

# The layout's rows of TABLE that a change of KEY in layout/FILE.res fails (chk_write's
# CHANGES): a figure that is none, its rows; a missing file, the rows of its keys; a line that
# cannot be read or a key twice, every layout row (which key it was is unknown)
proc chk_layout_fails {table file key v} {
    set out {}
    foreach r [chk_rows $table] {
        if {[dict get $r bench] ne "layout"} { continue }
        set k [dict get $r key]
        if {$key eq "+" || ($key eq "-" && [chk_layout_file layout layout $k] eq $file) || $k eq $key} { lappend out [dict get $r id] }
    }
    return $out
}

# A row of either table by its id, with its table
proc chk_row {id} {
    foreach table {spec.tsv ptat.tsv} {
        foreach r [chk_rows $table] { if {[dict get $r id] eq $id} { return [dict set r table $table] } }
    }
    fail "no row $id in the spec tables"
}

# A spread row (max/min of a positive quantity over the corners) fails on a figure at or
# below zero at one corner; its ratio reads the greatest over the least, whichever corner holds them
proc test_check_spread {} {
    set base [chk_base short]
    set dir [file join $::chk_dir plant]
    set r [chk_row iota_ctl]
    set held [chk_held $r short]
    foreach v {0 -1.5} {
        lassign [chk_expect "iota_ctl = $v at [lindex $held 1]" spec.tsv [chk_write $dir $base [list [list [lindex $held 1] op iota $v]]] short {iota_ctl} $::chk_verdicts(spec.tsv)] out
        if {![regexp -line {^check: iota_ctl has no figure.*above zero.*$} $out]} { fail "iota_ctl = $v: the check does not say why:\n$out" }
    }
    # every corner 2, one 8 and one 0.5: the spread is 16 whichever holds which
    foreach {a b} {0 1 1 0} {
        set ch [lmap c $held {list $c op iota 2}]
        lappend ch [list [lindex $held $a] op iota 8] [list [lindex $held $b] op iota 0.5]
        lassign [chk_run spec.tsv [chk_write $dir $base $ch] short] rc out v
        if {[dict get $v iota_ctl] ne "spread 16.00×"} { fail "a spread of 0.5 to 8 reads '[dict get $v iota_ctl]'" }
    }
    note "a spread row fails on 0 and -1.5 at one corner; 0.5 and 8 in either order read 16.00×"
}

# The least, most and worst corner the full form prints, for every kind of limit, on two
# corners with unequal figures, in both orders; and the procs on their own
proc test_check_least_most_worst {} {
    # the procs: each kind, both orders
    foreach {lim a b lo hi worst} {
        {ge 30} 31 45 31 45 A   {ge 30} 45 31 31 45 B
        {le 300} 280 120 120 280 A   {le 300} 120 280 120 280 B
        {abs 15} -9 4 -9 4 A   {abs 15} 4 -9 -9 4 B   {abs 15} 9 -4 -4 9 A
        {supply 0.9 10} 1.43 1.21 1.21 1.43 A   {supply 0.9 10} 1.21 1.43 1.21 1.43 B
        {info} 3 7 3 7 —   {info} 7 3 3 7 —
    } {
        set got [tubias::check::least_most_worst $lim [list $a $b] {A B}]
        if {$got ne [list $lo $hi $worst]} { fail "least_most_worst $lim {$a $b}: $got, expected {$lo $hi $worst}" }
    }
    # the whole check, full form: a table of four rows on figures of op and supply
    set f [file join $::chk_dir mini.tsv]
    spit $f [join [list \
        "id\tquantity\tspecification\tlimit\tunit\tconditions\tbench\treason" \
        "supply\tglobal supply\t0.9 V ±10%\t0.90 ±10%\tV\t\tsupply:vmin\t" \
        "x_ge\tat least\t—\t≥30\tdB\t\top:a\tsynthetic" \
        "x_le\tat most\t—\t≤300\tnA\t\top:b\tsynthetic" \
        "x_abs\twithin\t—\t±15\t%\t\top:c\tsynthetic" \
        "x_info\tprinted\t—\tinfo\tnA\t\top:d\tsynthetic"] \n]\n
    set empty [file join $::chk_dir empty.tsv]
    spit $empty [join $tubias::unmet::columns \t]\n
    set corners [chk_corners corners_of full]
    set lows [lmap c $corners {expr {[chk_corners bench_runs full $c supply] ? $c : [continue]}}]
    foreach {A B S1 S2} {ss_0_low ff_80_high ss_0_low fs_0_low ff_80_high ss_0_low fs_0_low ss_0_low} {
        set t {}
        foreach c $corners {
            if {[regexp {_r[a-z]+$} $c]} { continue }
            dict set t $c op [dict create a 40 b 200 c 1 d 5]
            if {$c in $lows} { dict set t $c supply [dict create vmin 0.70 vdd_low 0.70 vdd_high 1.20] }
        }
        # A holds the least of a, b, c (the worst of "at least" and of "within ±": -9 against 4)
        # and the greatest of d, B the greatest of a, b and the least of d; S1 the greatest of
        # the lowest supplies, S2 the next
        dict set t $A op [dict create a 31 b 120 c -9 d 9]
        dict set t $B op [dict create a 45 b 280 c 4 d 2]
        dict set t $S1 supply vmin 0.79
        dict set t $S2 supply vmin 0.75
        set dir [chk_write [file join $::chk_dir full] $t {}]
        lassign [run tclsh [file join $::root check check.tcl] $f $dir full --unmet $empty --design syn] rc out
        if {$rc} { fail "full form, every row inside: the check exited $rc:\n$out" }
        foreach {row lo hi worst} [list x_ge 31 45 $A x_le 120 280 $B x_abs -9 4 $A x_info 2 9 — supply 0.7 0.79 $S1] {
            if {![regexp -line "^$row\\s.*\$" $out line]} { fail "no line $row in the full form's summary:\n$out" }
            set cells [regexp -all -inline {\S+} [lindex [regexp -inline {\s(\S+\s+\S+\s+\S+)\s+\S+$} $line] 1]]
            if {$cells ne [list $lo $hi $worst]} { fail "$row (A = $A, B = $B, S1 = $S1): least, most, worst read '$cells', expected '$lo $hi $worst': $line" }
        }
    }
    note "least, most and worst corner of ≥, ≤, ±, the supply row and an info row: right in both orders, by the procs and in the full form's summary"
}

# The figure as printed: enough digits to tell it from its limit
proc test_check_printed_digits {} {
    foreach {x lim want} {
        15.00001 {abs 15} 15.00001   -15.00001 {abs 15} -15.00001   15.01 {abs 15} 15.01
        29.99999 {ge 30} 29.99999   300.0001 {le 300} 300.0001   0.0150001 {le 0.015} 0.0150001
        12.3456789 {abs 15} 12.346   30 {ge 30} 30   44.99999999 {ge 45} 44.99999999   1.000000001e-07 {le 1e-07} 1.000000001e-07
    } {
        set s [tubias::check::fmt $x $lim]
        if {$s ne $want} { fail "$x against $lim prints '$s', expected '$want'" }
    }
    note "15.00001 against ±15, 29.99999 against ≥30, 300.0001 against ≤300 print every digit that tells them from the limit; 12.3456789 prints 12.346"
}

# The readers on their own: figures, limits, result files
proc test_check_readers {} {
    foreach {v want} {1.5 ok -2e-3 ok +7 ok .5 ok 5. ok inf bad -inf bad nan bad NaN bad 0x1f bad abc bad {} bad 1e999 bad 1,5 bad {1 2} bad} {
        if {[lindex [tubias::check::figure $v] 0] ne $want} { fail "figure '$v' reads [tubias::check::figure $v], expected $want" }
    }
    foreach {text want} {"≥ 45" {ge 45} "≤0.015" {le 0.015} "± 15" {abs 15} "0.90 ±10%" {supply 0.90 10} info {info}} {
        if {[tubias::check::parse_limit $text] ne $want} { fail "limit '$text' reads [tubias::check::parse_limit $text]" }
    }
    foreach text {"≥" "≥abc" "≥ 4 5" "± -3" "about 30" "" "0.9 V ±10 %" "≥inf"} {
        if {![catch {tubias::check::parse_limit $text}]} { fail "the limit '$text' was read as [tubias::check::parse_limit $text]" }
    }
    set f [file join $::chk_dir readers.res]
    file mkdir $::chk_dir
    spit $f "a 1\n\nb {0 0 1 2}\nc\nd 1 2\ne \{\na 3\n"
    set d [tubias::check::read_res $f]
    if {[dict get $d pairs] ne {a 1 b {0 0 1 2}}} { fail "read_res pairs: [dict get $d pairs]" }
    if {[llength [dict get $d errors]] != 4} { fail "read_res found [llength [dict get $d errors]] errors, expected 4 (c, d, e, a twice): [dict get $d errors]" }
    # a spec table whose limit or bench cannot be read: the check stops with exit 2 and a sentence
    foreach {what row} {"a limit" "x\tq\t—\tabout 30\tdB\t\top:a\t" "a bench" "x\tq\t—\t≥30\tdB\t\top-a\t" "a mode" "x\tq\t—\t≥30\tdB\t\top:a%typ\t"} {
        set s [file join $::chk_dir bad_spec.tsv]
        spit $s "id\tquantity\tspecification\tlimit\tunit\tconditions\tbench\treason\n$row\n"
        lassign [run tclsh [file join $::root check check.tcl] $s [file join $::chk_dir base] short --unmet [chk_list short] --design syn] rc out
        if {$rc != 2 || ![string match "check: *" $out]} { fail "a spec table with $what that does not read: exit $rc: $out" }
    }
    foreach {what argv} [list "a missing spec table" [list [file join $::chk_dir none.tsv] [file join $::chk_dir base] short] \
                            "an unknown form" [list [file join $::root spec spec.tsv] [file join $::chk_dir base] medium]] {
        lassign [run tclsh [file join $::root check check.tcl] {*}$argv --unmet [chk_list short] --design syn] rc out
        if {$rc != 2} { fail "$what: the check exited $rc: $out" }
    }
    note "figures: decimals read, inf, nan, hexadecimal, text, 1e999 do not; limits that do not read stop the check (exit 2); a result file's lines that are not KEY VALUE, or a key twice, are errors"
}

# After extraction (--source cx): the extracted figures are judged, the schematic's printed
# beside them; a bench run on the schematic only (the OTA on fixed rails) reads the
# schematic's. A figure just past its limit in the extracted tree alone fails the row; the
# same figure in the schematic's tree alone does not.
proc test_check_extracted {} {
    set base [chk_base short]
    set dir [file join $::chk_dir cx]
    # the extracted tree: every bench but the schematic-only ones, under BUILD/cx
    set cx {}
    dict for {w benches} $base {
        if {$w eq "layout"} { continue }
        dict for {b d} $benches {
            if {$b ni [chk_corners set schematic_only]} { dict set cx $w $b $d }
        }
    }
    set c ss_0_low
    foreach {what sch ext want} [list \
        "every figure inside" {} {} pass \
        "pm_p 44.9999 extracted" {} [list [list $c lg pm_p 44.9999]] FAIL \
        "pm_p 44.9999 on the schematic only" [list [list $c lg pm_p 44.9999]] {} pass \
        "pm_p nan extracted" {} [list [list $c lg pm_p nan]] FAIL \
        "lg.res missing extracted" {} [list [list $c lg - -]] FAIL] {
        chk_write $dir $base $sch
        set t $cx
        foreach ch $ext {
            lassign $ch w b k v
            if {$k eq "-"} { dict unset t $w $b } else { dict set t $w $b $k $v }
        }
        dict for {w benches} $t {
            dict for {b d} $benches { spit [file join $dir cx $w $b.res] [join [lmap {k v} $d {list $k $v}] \n]\n }
        }
        lassign [run tclsh [file join $::root check check.tcl] [file join $::root spec spec.tsv] $dir short --source cx --unmet [chk_list short] --design syn] rc out
        set v {}
        foreach r [read_tsv [file join $dir check_cx_short.tsv]] { dict set v [dict get $r row] $r }
        set verdict [dict get $v pm_vdd verdict]
        if {($want eq "FAIL") != [string match FAIL* $verdict] || ($rc != 0) != ($want eq "FAIL")} { fail "$what: pm_vdd reads '$verdict', the check exited $rc:\n$out" }
        # the cell: extracted (schematic)
        set cell [dict get $v pm_vdd $c]
        if {$what eq "every figure inside" && $cell ne "67.5 (67.5)"} { fail "$what: the cell reads '$cell'" }
        if {$what eq "pm_p 44.9999 on the schematic only" && $cell ne "67.5 (44.9999)"} { fail "$what: the cell reads '$cell'" }
        if {$what eq "pm_p 44.9999 extracted" && $cell ne "44.9999 (67.5)"} { fail "$what: the cell reads '$cell'" }
        # the OTA on fixed rails: the schematic's figure stands
        if {[dict get $v gain_fix verdict] ne "info"} { fail "$what: gain_fix reads '[dict get $v gain_fix verdict]'" }
    }
    note "extracted: 44.9999° of phase margin in the extracted tree fails pm_vdd (cell '44.9999 (67.5)'), in the schematic's alone it does not; nan or a missing file extracted fails; the fixed-rails OTA reads the schematic's"
}
