# The pair's area known before it is drawn (lib/tubias/area.tcl): the closed forms of the
# unit cells against the cells the kit's generator draws; the estimate against the drawn areas
# of the fixture tests/cases/pair_area.tsv (made by `make area-fixture`, tests/area_fixture.tcl:
# make it again whenever the layout engine or the device lists change, and this file says so);
# the full search on three of its calls; a few of its calls drawn again, to the last digit. The
# generator's refusals one step either side of the area row are in tests/test_inputs.tcl
# (test_area_refused, test_bounds_area, test_area_last_guard).

proc area_pkg {} {
    set lib [file join $::root lib]
    if {$lib ni $::auto_path} { lappend ::auto_path $lib }
    package require tubias
}

set ::area_fixture_path [file join $::root tests cases pair_area.tsv]
set ::area_columns {id iref nload wpass cmiller ota pair_area_mm2 wt spare}
set ::area_remake "make the fixture again (make area-fixture) if the layout engine or the device lists changed"

# The fixture read strictly: its header line (the command and the commit that made it), the
# column line, every field in its form, the ids 0, 1, ... in order and as many calls as the
# header says; anything else is an error naming the line
proc area_fixture {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {![regexp {^# drawn pair areas: made by `tclsh tests/area_fixture\.tcl \S+ (\d+)` at commit ([0-9a-f]{7,40})[^,]*, (\d+) calls, } [lindex $lines 0] -> n commit ncalls]} {
        error "line 1 is not the fixture's header: [lindex $lines 0]"
    }
    if {[lindex $lines 1] ne [join $::area_columns \t]} { error "line 2 is not the fixture's columns: [lindex $lines 1]" }
    set forms {id {^\d+$} iref {^[0-9]+(\.[0-9]+)?n$} nload {^\d+$} wpass {^[0-9]+(\.[0-9]+)?u$}
               cmiller {^[0-9]+(\.[0-9]+)?p$} ota {^inv_\d+$} pair_area_mm2 {^0\.\d{6}$} wt {^\d+\.\d+$} spare {^[01]$}}
    set rows {}
    set i 2
    foreach line [lrange $lines 2 end] {
        incr i
        set f [split $line \t]
        if {[llength $f] != [llength $::area_columns]} { error "line $i has [llength $f] fields, not [llength $::area_columns]: $line" }
        set r {}
        foreach k $::area_columns v $f {
            if {![regexp [dict get $forms $k] $v]} { error "line $i: $k '$v' is not in its form" }
            dict set r $k $v
        }
        if {[dict get $r id] != [llength $rows]} { error "line $i: id [dict get $r id], expected [llength $rows]" }
        lappend rows $r
    }
    if {[llength $rows] != $ncalls || $ncalls != $n + 4} { error "the header says $ncalls calls ($n sampled and 4 fixed), the fixture has [llength $rows]" }
    return [dict create commit $commit rows $rows]
}

# a fixture row as the generator's parameter dict, and as the call text
proc area_call {r} {
    set call {}
    foreach k {iref nload wpass cmiller ota} { lappend call $k [dict get $r $k] }
    return $call
}
proc area_params {r} { return [tubias::params [concat [area_call $r] out x]] }

# The fixture reads, and each of its garbled copies is refused by the reader
proc test_area_fixture_read {} {
    set fx [area_fixture $::area_fixture_path]
    set rows [dict get $fx rows]
    set text [slurp $::area_fixture_path]
    set lines [split [string trimright $text \n] \n]
    set bad [dict create \
        "a field missing" [lreplace $lines 5 5 [join [lrange [split [lindex $lines 5] \t] 0 end-1] \t]] \
        "an area garbled" [lreplace $lines 5 5 [regsub {\t0\.(\d{6})\t} [lindex $lines 5] "\t0.\\1x\t"]] \
        "an area of five digits" [lreplace $lines 5 5 [regsub {\t0\.(\d{5})\d\t} [lindex $lines 5] "\t0.\\1\t"]] \
        "a spare of 2" [lreplace $lines 5 5 [regsub {\t[01]$} [lindex $lines 5] "\t2"]] \
        "the header line removed" [lrange $lines 1 end] \
        "a call removed" [lreplace $lines end end] \
        "two calls swapped" [lreplace $lines 4 5 [lindex $lines 5] [lindex $lines 4]]]
    set dir [file join $::tbuild area_fixture_bad]
    file delete -force $dir
    dict for {what ls} $bad {
        if {[join $ls \n] eq [string trimright $text \n]} { fail "the garbled copy '$what' is the fixture itself" }
        set f [file join $dir fixture.tsv]
        spit $f [join $ls \n]\n
        if {![catch {area_fixture $f} msg]} { fail "the fixture reader took a copy with $what" }
    }
    note "[llength $rows] calls made at commit [dict get $fx commit]; [dict size $bad] garbled copies refused by the reader"
}

#---- The closed forms against the kit's generator ----
# The unit cells of the pair of every tenth fixture call (the configurations among them) and a
# seeded sample of other sizes: each kind the closed form covers, W 0.42 to 2 um and 20 to 26 um,
# L 0.15 to 20 um, nf 1 to 12, MIM squares and rectangles. Magic draws each with the kit's
# generator as the engine does (unit_infos, cap_infos) and reads it back (mos_geometry,
# mim_geometry); every coordinate must be the closed form's. Planted: the closed form one grid
# step off in a MOS constant, then in a MIM constant, must each be seen on every cell it moves.
proc area_form_cells {} {
    area_pkg
    set mos {}; set mim {}
    foreach r [dict get [area_fixture $::area_fixture_path] rows] {
        if {[dict get $r id] % 10} { continue }
        lassign [tubias::pair_plan_input [area_params $r]] groups caps
        foreach g $groups {
            set nfs [expr {[dict get $g quiet] ? [lsort -integer -unique [list 1 2 [expr {min(12, [llength [dict get $g units]])}]]] : 1}]
            foreach nf $nfs { lappend mos [list [dict get $g kind] [dict get $g w] [dict get $g l] $nf] }
        }
        foreach c $caps { lappend mim [lrange $c 3 4] }
    }
    set seed 4711
    set rnd {{n} { upvar seed seed; set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]; return [expr {$seed % $n}] }}
    foreach kind $tubias::lay::form_kinds {
        for {set i 0} {$i < 8} {incr i} {
            lappend mos [list $kind [expr {420 + 5 * [apply $rnd 317]}] [lindex {150 180 250 500 505 1000 2000 4000 8000 16000 20000} [apply $rnd 11]] 1]
        }
    }
    for {set i 0} {$i < 8} {incr i} { lappend mos [list nfet [expr {20000 + 5 * [apply $rnd 1201]}] [lindex {2000 4000 8000} [apply $rnd 3]] [expr {1 + [apply $rnd 12]}]] }
    for {set i 0} {$i < 6} {incr i} { set w [expr {2000 + 10 * [apply $rnd 2301]}]; lappend mim [list $w $w] }
    lappend mim {12340 20500} {25000 8010}
    return [list [lsort -unique $mos] [lsort -unique $mim]]
}

# the differences between the cells drawn (lines {mos KIND W L NF GEO} / {mim W L GEO}) and
# the closed forms as they stand: {cell difference} pairs
proc area_form_diffs {drawn} {
    set diffs {}
    foreach line $drawn {
        if {[lindex $line 0] eq "mos"} {
            lassign $line - kind w l nf geo
            set f [tubias::lay::unit_form $kind $w $l $nf]
        } else {
            lassign $line - w l geo
            set f [tubias::lay::mim_form $w $l]
        }
        foreach k [dict keys $geo] {
            if {[dict get $geo $k] ne [dict get $f $k]} { lappend diffs [list [lrange $line 0 end-1] "$k: drawn [dict get $geo $k], form [dict get $f $k]"] }
        }
    }
    return $diffs
}

proc test_area_forms {} {
    area_pkg
    lassign [area_form_cells] mos mim
    set dir [file join $::tbuild area_forms]
    file delete -force $dir
    file mkdir $dir
    set s "namespace eval ::tubias::lay {}\n[tubias::lay_script]"
    append s [list set mos $mos]\n[list set mim $mim]\n
    append s {
set out [open cells.txt w]
foreach c $mos {
    lassign $c kind w l nf
    lassign [tubias::lay::gen [dict get $::tubias::lay::kinds $kind gen] [list w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf $nf m 1 guard 0 topc 1 botc 0]] cell mag
    puts $out [list mos $kind $w $l $nf [tubias::lay::mos_geometry $mag $nf]]
}
foreach c $mim {
    lassign $c w l
    lassign [tubias::lay::gen sky130_fd_pr__cap_mim_m3_1 [list w [expr {$w / 1000.0}] l [expr {$l / 1000.0}]]] cell mag
    puts $out [list mim $w $l [tubias::lay::mim_geometry $mag]]
}
close $out
quit -noprompt
}
    spit [file join $dir cells.tcl] $s
    lassign [run sh -c "cd [list $dir] && magic -dnull -noconsole -rcfile [list $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc] cells.tcl < /dev/null"] rc log
    set f [file join $dir cells.txt]
    if {![file exists $f]} { fail "Magic drew no cells: [lrange [split $log \n] end-3 end]" }
    set drawn [split [string trim [slurp $f]] \n]
    if {[llength $drawn] != [llength $mos] + [llength $mim]} { fail "Magic drew [llength $drawn] cells of [expr {[llength $mos] + [llength $mim]}]" }
    set diffs [area_form_diffs $drawn]
    if {[llength $diffs]} { fail "[llength $diffs] coordinates differ from the closed forms: [join [lmap d [lrange $diffs 0 4] {join $d {, }}] {; }]" }
    # planted: one constant of each kind of cell one grid step off; every cell it moves is seen
    set keep $tubias::lay::forms
    try {
        foreach {name n} [list mos_end [llength $mos] mim_by [llength $mim]] {
            set tubias::lay::forms $keep
            dict set tubias::lay::forms $name [list [expr {[lindex [dict get $keep $name] 0] + [tubias::lay::r grid]}] planted]
            set cells [lsort -unique [lmap d [area_form_diffs $drawn] {lindex $d 0}]]
            if {[llength $cells] != $n} { fail "$name one grid step off: [llength $cells] of $n cells differ" }
        }
    } finally {
        set tubias::lay::forms $keep
    }
    file delete -force $dir
    note "[llength $mos] MOS and [llength $mim] MIM cells drawn by the kit's generator are their closed forms, every coordinate; one grid step off in mos_end or mim_by is seen on every cell"
}

# The guard in the drawing (check_forms, run in Magic before a choice made in tclsh is drawn):
# the closed forms of the 4-load pair pass it; one coordinate of one cell a grid step off fails
# it with a sentence naming the cell
proc test_area_check_forms {} {
    area_pkg
    set p [tubias::params {iref 1n nload 4 wpass 2u cmiller 4p out x}]
    lassign [tubias::pair_plan_input $p] groups caps infos capinfo
    if {[catch {tubias::lay::check_forms $groups $caps $infos $capinfo} msg]} { fail "the closed forms themselves fail the guard: $msg" }
    set key [lindex [dict keys $infos] 0]
    set geo [dict get $infos $key]
    dict set geo bbox [lreplace [dict get $geo bbox] 0 0 [expr {[lindex [dict get $infos $key bbox] 0] - [tubias::lay::r grid]}]]
    if {![catch {tubias::lay::check_forms $groups $caps [dict replace $infos $key $geo] $capinfo} msg]} { fail "a unit cell one grid step wider than its closed form passed the guard" }
    if {![regexp {^tubias layout: the unit cell .* closed form} $msg]} { fail "the guard's sentence: $msg" }
    set ckey [lindex [dict keys $capinfo] 0]
    set cgeo [dict get $capinfo $ckey]
    dict set cgeo top [lreplace [dict get $cgeo top] 3 3 [expr {[lindex [dict get $cgeo top] 3] + [tubias::lay::r grid]}]]
    if {![catch {tubias::lay::check_forms $groups $caps $infos [dict replace $capinfo $ckey $cgeo]} msg2]} { fail "a MIM top plate one grid step taller than its closed form passed the guard" }
    note "the 4-load pair's closed forms pass; a unit cell and a MIM plate a grid step off fail: $msg"
}

# A device the closed forms do not cover (planted in a child: the pair's PMOS replica drawn as a
# pfet_lvt, whose cell the closed form was not read for) stops the estimate, and with it the
# call, with a sentence naming the kind; nothing is written
proc test_area_no_form {} {
    set dir [file join $::tbuild area_no_form]
    file delete -force $dir
    file mkdir $dir
    set prog "lappend auto_path [list [file join $::root lib]]\npackage require tubias\n"
    append prog "# deliberate test bug: the PMOS replica of a kind without a closed form\n"
    append prog "rename tubias::pair_circuit tubias::pair_circuit_kit\n"
    append prog "proc tubias::pair_circuit {p} { set c \[tubias::pair_circuit_kit \$p\]; dict set c devices \[lmap d \[dict get \$c devices\] {expr {\[lindex \$d 0\] eq {MRP} ? \[lreplace \$d 1 1 pfet_lvt\] : \$d}}\]; return \$c }\n"
    append prog "if {\[catch {tubias::generate iref 1n nload 4 wpass 2u cmiller 4p out [list [file join $dir d]]} m\]} { puts \$m; exit 1 }\n"
    spit [file join $dir prog.tcl] $prog
    lassign [run tclsh [file join $dir prog.tcl]] rc msg
    if {!$rc} { fail "a pair with a pfet_lvt replica was accepted: $msg" }
    if {![regexp {^tubias: no closed form of the pfet_lvt unit cell .*\.$} $msg] || [string first \n $msg] >= 0} { fail "not the sentence naming the kind: $msg" }
    if {[file exists [file join $dir d]]} { fail "something was written" }
    file delete -force $dir
    note $msg
}

#---- The estimate against the fixture ----
# Every fixture call, no drawing: (1) the layout the drawing chose (its device-column width and
# form), planned on the closed forms, is the drawn area to the last digit: the search runs the
# same planning on the same geometry, so its estimate is the drawn area (test_area_search runs it
# whole on three calls); (2) the quick screen is never over the drawn area by more than its margin,
# so it refuses no call the row holds; the calls it does refuse are counted.
# area_hold: the verdict on one call, a list of what fails (empty: it holds)
proc area_hold {drawn planned screen margin} {
    set out {}
    if {$planned ne $drawn} { lappend out "planned on the closed forms $planned mm², drawn $drawn mm²" }
    if {round($screen * 1e6) - round($margin * 1e6) > round($drawn * 1e6)} { lappend out "the screen $screen mm² is over the drawn $drawn mm² by more than its margin $margin mm²" }
    return $out
}

proc test_area_estimate {} {
    area_pkg
    set fx [area_fixture $::area_fixture_path]
    set row $tubias::area_max
    set m [dict get $tubias::area_screen margin]
    set fails {}
    set over 0; set fast 0; set worst ""; set t0 [clock milliseconds]; set tscreen 0
    foreach r [dict get $fx rows] {
        set p [area_params $r]
        lassign [tubias::pair_plan_input $p] groups caps infos capinfo pins
        set plan [tubias::lay::best_cell $groups $caps $infos $capinfo $pins {} [list wt [dict get $r wt] spare [dict get $r spare]]]
        lassign [dict get $plan bbox] x0 y0 x1 y1
        set planned [format %.6f [expr {($x1 - $x0) * ($y1 - $y0) / 1e12}]]
        set t1 [clock milliseconds]
        set screen [format %.6f [tubias::pair_area_screen $p]]
        set tscreen [expr {max($tscreen, [clock milliseconds] - $t1)}]
        set drawn [dict get $r pair_area_mm2]
        foreach f [area_hold $drawn $planned $screen $m] { lappend fails "call [dict get $r id] ([area_call $r]): $f" }
        set d [expr {$screen - $drawn}]
        if {$worst eq "" || $d > [lindex $worst 0]} { set worst [list $d [dict get $r id]] }
        if {$drawn > $row} {
            incr over
            if {round($screen * 1e6) > round(($row + $m) * 1e6)} { incr fast }
        } elseif {round($screen * 1e6) > round(($row + $m) * 1e6)} {
            lappend fails "call [dict get $r id] ([area_call $r]): drawn $drawn mm² within the row, refused by the screen at $screen mm²"
        }
    }
    if {[llength $fails]} { fail "[llength $fails] calls: [join [lrange $fails 0 4] {; }]; $::area_remake" }
    # planted: the verdict one step (1e-6 mm²) past each of its limits fails, at them holds
    set a 0.014924
    foreach {what args want} [list \
        "planned at the drawn area, the screen under it" [list $a $a 0.014000 0.0005] 0 \
        "planned one digit over the drawn area" [list $a 0.014925 0.014924 0.0005] 1 \
        "planned one digit under the drawn area" [list $a 0.014923 0.014924 0.0005] 1 \
        "screen at the drawn area plus its margin" [list $a $a 0.015424 0.0005] 0 \
        "screen one digit past the drawn area plus its margin" [list $a $a 0.015425 0.0005] 1] {
        if {[llength [area_hold {*}$args]] != $want} { fail "area_hold with $what: [expr {$want ? "held" : "failed"}]" }
    }
    set n [llength [dict get $fx rows]]
    note "$n calls, the decision the drawing's on each: every planned area is the drawn one, to the last digit; the screen is over the drawn area by [format %.6f [lindex $worst 0]] mm² at most (call [lindex $worst 1]), within its margin of $m mm²; of the $over calls drawn over the $row mm² row it refuses $fast, the search the other [expr {$over - $fast}]; none of the [expr {$n - $over}] within it is refused ([expr {([clock milliseconds] - $t0) / 1000}] s; the slowest screen $tscreen ms)"
}

# The whole search (tubias::pair_area, as the generator runs it) on three fixture calls: a
# configuration drawn in the full form, one in the lean form, and the README's refused call,
# whose drawn pair is larger than its best planning run: area and choice are the drawing's
proc test_area_search {} {
    area_pkg
    set rows [dict get [area_fixture $::area_fixture_path] rows]
    set notes {}
    foreach id {1 2 3} {
        set r [lindex $rows $id]
        set t0 [clock milliseconds]
        set a [tubias::pair_area [area_params $r]]
        set t [expr {[clock milliseconds] - $t0}]
        if {[dict get $a area] ne [dict get $r pair_area_mm2] || [dict get $a choice] ne [list wt [dict get $r wt] spare [dict get $r spare]]} {
            fail "call $id ([area_call $r]): the search gives [dict get $a area] mm² at [dict get $a choice], the drawing [dict get $r pair_area_mm2] mm² at wt [dict get $r wt] spare [dict get $r spare]; $::area_remake"
        }
        lappend notes "call $id [dict get $a area] mm² at [dict get $a choice] in [format %.1f [expr {$t / 1000.0}]] s"
    }
    note [join $notes {; }]
}

# Three fixture calls drawn again: two the row holds through the generator (bin/tubias: the
# search's choice, drawn after Magic checks the closed forms), one over it with the engine's own
# search in Magic (tubias::draw_layout, as the fixture was made); each drawn area is the fixture's
# to the last digit, or the fixture is stale. Planted: a fixture area one digit off is seen; and
# the generator, its closed forms one grid step off in a child (mos_end), refuses to draw the
# search's choice (Magic's guard, check_forms) and leaves nothing. Two at a time.
# the same area to the fixture's sixth decimal, as numbers (a figure read through expr loses its
# trailing zero: 0.012760 is 0.01276)
proc area_same {what drawn fixture} {
    if {![string is double -strict $drawn] || ![string is double -strict $fixture] || abs($drawn - $fixture) > 5e-7} { return "$what: drawn $drawn mm², the fixture says $fixture mm²" }
    return ""
}
proc test_area_drawn {} {
    area_pkg
    set rows [dict get [area_fixture $::area_fixture_path] rows]
    set dir [file join $::tbuild area_drawn]
    file delete -force $dir
    file mkdir $dir
    set over ""
    foreach r [lrange $rows 4 end] { if {[dict get $r pair_area_mm2] > $tubias::area_max} { set over [dict get $r id]; break } }
    if {$over eq ""} { fail "the fixture has no sampled call over the row" }
    set cmds {}
    foreach id {1 0} {
        set args {}
        foreach {k v} [area_call [lindex $rows $id]] { lappend args --$k $v }
        lappend cmds [list tclsh [file join $::root bin tubias] {*}$args --out [file join $dir d$id]]
    }
    set lib [list lappend auto_path [file join $::root lib]]\npackage\ require\ tubias\n
    spit [file join $dir own.tcl] "$lib\nfile mkdir [list [file join $dir own]]\nputs \[dict get \[tubias::draw_layout \[tubias::params [list [concat [area_call [lindex $rows $over]] out x]]\] [list [file join $dir own]]\] pair_area_mm2\]\n"
    lappend cmds [list tclsh [file join $dir own.tcl]]
    file mkdir [file join $dir planted]
    spit [file join $dir planted.tcl] "$lib\ndict set tubias::lay::forms mos_end {150 planted}\nif {\[catch {tubias::generate iref 1n nload 4 wpass 2u cmiller 4p out [list [file join $dir planted d]]} m\]} { puts \$m; exit 1 }\n"
    lappend cmds [list tclsh [file join $dir planted.tcl]]
    lassign [run_parallel $cmds 2] r1 r0 rover rplanted
    set notes {}
    foreach id [list 1 0 $over] rr [list $r1 $r0 $rover] {
        lassign $rr rc msg
        if {$rc} { fail "call $id: $msg" }
        set drawn [expr {$id == $over ? [string trim $msg] : [dict get [slurp [file join $dir d$id mag layout.manifest]] pair_area_mm2]}]
        set why [area_same "call $id ([area_call [lindex $rows $id]])" $drawn [dict get [lindex $rows $id] pair_area_mm2]]
        if {$why ne ""} { fail "$why; $::area_remake" }
        lappend notes "call $id $drawn mm²"
    }
    set r [lindex $rows 1]
    set off [format %.6f [expr {[dict get $r pair_area_mm2] + 1e-6}]]
    if {[area_same planted [dict get $r pair_area_mm2] $off] eq ""} { fail "a fixture area one digit off ($off) was not seen" }
    if {[area_same planted 0.01276 0.012760] ne ""} { fail "0.01276 and 0.012760 read as two areas" }
    if {[area_same planted x0.012760 0.012760] eq ""} { fail "a garbled drawn area was taken for the fixture's" }
    lassign $rplanted rc msg
    if {!$rc} { fail "the closed forms a grid step off: the choice was drawn" }
    if {![regexp {the layout could not be drawn: the unit cell .* closed form .*nothing was changed\.$} $msg]} { fail "the closed forms a grid step off: $msg" }
    set left [glob -nocomplain -directory [file join $dir planted] *]
    if {[llength $left]} { fail "the closed forms a grid step off: something was left: $left" }
    file delete -force $dir
    note "drawn again as the fixture says: [join $notes {, }] (call $over over the row, by Magic's own search); a fixture area one digit off is seen; closed forms a grid step off: not drawn, nothing left ([string range $msg 0 160]...)"
}
