# Every accepted call signs off, not only the three configurations: a fixed list of calls beyond
# them (tests/cases/calls.tsv), spread over the accepted ranges (each parameter at both ends of its
# range, the cmiller/iref ratio at both ends, the largest pass current, every OTA size, pass widths
# that are odd multiples of the grid before quantisation), each through check/signoff.tcl in its
# lighter calls form, for CI's time (make signoff's default, the short form, is what the
# configurations get; tests/test_signoff.tcl takes a call through it): the generator with its
# layout, the layout's gate (both DRC decks, LVS with tubias's finger check), the benches the
# call's sizes decide (op, psrr and lg of the pair at the short form's corners and of the block fed
# by the reference at typical and the resistor corners, and both start-up benches at their weakest
# corner), and the check of both tables against the list of what tubias does not meet. The list is
# fixed: no call is chosen by chance here (make draw is the random draw, a score).

lappend ::auto_path [file join $::root lib]
package require tubias

# the list: {name {generator options} covers} a call (FILE: another list, a planted one)
proc calls_list {{file ""}} {
    if {$file eq ""} { set file [file join $::root tests cases calls.tsv] }
    set out {}
    foreach r [read_tsv $file] {
        foreach k {name args covers} { if {![dict exists $r $k] || [dict get $r $k] eq ""} { error "[file tail $file]: a call without its $k" } }
        lappend out [list [dict get $r name] [dict get $r args] [dict get $r covers]]
    }
    if {![llength $out]} { error "[file tail $file] holds no call" }
    return $out
}
# generator options as the dict tubias::params takes
proc call_dict {opts} {
    set d {}
    foreach {k v} $opts { dict set d [string range $k 2 end] $v }
    return $d
}

# What a list of calls leaves uncovered (empty: all), or an error naming a call the generator
# refuses by its ranges, ratio or pass current (the area row: test_calls_sign_off, where the
# generator decides it, 6 to 20 s a call). Covered: every OTA size; each parameter at both ends of
# its range and the cmiller/iref ratio at both of its; a call at the most loads its iref and cell
# accept; a pass width as given whose equal fingers are odd multiples of the 5 nm grid.
proc calls_uncovered {calls} {
    set u $tubias::user
    set seen {}
    set names {}
    foreach c $calls {
        lassign $c name opts covers
        if {$name in $names} { error "call $name is listed twice" }
        lappend names $name
        set d [call_dict $opts]
        set why [tubias::accepts $d 0]
        if {$why ne ""} { error "call $name ($opts) is not accepted: $why" }
        set p [tubias::params $d]
        dict set seen ota[dict get $p ota_k] 1
        foreach k {iref wpass cmiller nload} {
            set v [dict get $p $k]
            foreach e {min max} { if {abs($v - [dict get $u $k $e]) <= 1e-9 * abs([dict get $u $k $e])} { dict set seen $k$e 1 } }
        }
        set r [expr {[dict get $p cmiller] / [dict get $p iref]}]
        foreach e {min max} { if {abs($r - [dict get $tubias::ratio $e]) <= 1e-9 * [dict get $tubias::ratio $e]} { dict set seen ratio$e 1 } }
        # the most loads accepted at this iref and cell: one more is refused
        if {[tubias::accepts [dict merge $d [list nload [expr {[dict get $p nload] + 1}]]] 0] ne ""} { dict set seen nloadmost 1 }
        # a pass width as given whose ceil(W / 2 um) equal fingers are no whole number of 10 nm
        set w [expr {round([tubias::parse_eng [dict get $d wpass]] * 1e9)}]
        set nf [expr {int(ceil($w / 2000.0 - 1e-9))}]
        if {$w % (10 * $nf) != 0} { dict set seen oddgrid 1 }
    }
    set want {iref_min iref_max wpass_min wpass_max cmiller_min cmiller_max nload_min ratio_min ratio_max nload_most oddgrid}
    foreach k $tubias::ota_sizes { lappend want ota$k }
    return [lmap w $want {expr {[dict exists $seen [string map {_ ""} $w]] ? [continue] : $w}}]
}

# The list covers what it says (cheap: no drawing); planted copies of it, each one item short of
# a term, or garbled, must not
proc test_calls_cover {} {
    if {[catch {calls_list} calls]} { fail $calls }
    if {[catch {calls_uncovered $calls} missing]} { fail $missing }
    if {[llength $missing]} { fail "the list of calls does not cover: $missing" }
    # planted cases, one for each term: an end of a range moved one step beyond the list's
    # calls (the list no longer reaches it), or the list changed; what each must leave
    # uncovered, or the error it must raise
    set saved [list $tubias::user $tubias::ratio $tubias::pass_max $tubias::ota_sizes]
    set plants {
        "iref from 0.749n" {dict set tubias::user iref min 0.749e-9} iref_min
        "iref to 1.051n" {dict set tubias::user iref max 1.051e-9} iref_max
        "wpass from 0.99u" {dict set tubias::user wpass min 0.99e-6} wpass_min
        "wpass to 20.01u" {dict set tubias::user wpass max 20.01e-6} wpass_max
        "cmiller from 2.99p" {dict set tubias::user cmiller min 2.99e-12} cmiller_min
        "cmiller to 7.01p" {dict set tubias::user cmiller max 7.01e-12} cmiller_max
        "nload from 3" {dict set tubias::user nload min 3} nload_min
        "ratio from 3.99 pF/nA" {dict set tubias::ratio min 3.99e-3} ratio_min
        "ratio to 8.01 pF/nA" {dict set tubias::ratio max 8.01e-3} ratio_max
        "pass current to 126 nA" {set tubias::pass_max 126e-9} nload_most
        "an inv_20 among the cells" {lappend tubias::ota_sizes 20} ota20
        "the odd-grid widths as drawn" {set list [lmap c $list {lassign $c n o v; if {[set i [lsearch $o --wpass]] >= 0} { set o [lreplace $o $i+1 $i+1 [tubias::params [call_dict $o]]]; set o [lreplace $o $i+1 $i+1 [dict get [lindex $o $i+1] wpass_um]u] }; list $n $o $v}]} oddgrid
        "k4 at 1.06n" {set list [lmap c $list {lassign $c n o v; if {$n eq "k4"} { set o [lreplace $o 1 1 1.06n] }; list $n $o $v}]} refused
        "lo twice" {lappend list [lindex $list 0]} twice
    }
    set seen {}
    foreach {what plant want} $plants {
        set list $calls
        eval $plant
        set r [catch {calls_uncovered $list} m]
        lassign $saved tubias::user tubias::ratio tubias::pass_max tubias::ota_sizes
        switch $want {
            refused { if {!$r || ![string match "*not accepted*" $m]} { fail "planted: $what: '$m', not a refusal" } }
            twice   { if {!$r || ![string match "*twice*" $m]} { fail "planted: $what: '$m', not a call listed twice" } }
            default {
                if {$r} { fail "planted: $what: $m" }
                if {$m ne $want} { fail "planted: $what: uncovered '$m', expected '$want'" }
            }
        }
        lappend seen "$what: [expr {$r ? [string range $m 0 50] : $m}]"
    }
    # garbled lists: a call without its options, a list of no call
    set f [file join $::tbuild calls_cover.tsv]
    spit $f "name\targs\tcovers\nlo\t\tthe least\n"
    if {![catch {calls_list $f} m] || ![string match "*without its args*" $m]} { fail "a call without its options read: $m" }
    spit $f "name\targs\tcovers\n"
    if {![catch {calls_list $f} m] || ![string match "*holds no call*" $m]} { fail "a list of no call read: $m" }
    note "[llength $calls] calls: every OTA size, each parameter and the ratio at both ends, the most loads, an odd-grid pass width"
    note "planted lists: [join $seen {; }]; a call without its options and a list of no call refused"
}

# Each call of the list through its own sign-off, side by side: every one must sign off.
proc test_calls_sign_off {} {
    set base [file join $::tbuild calls]
    file delete -force $base
    set cmds {}
    set calls [calls_list]
    foreach c $calls {
        lassign $c name opts
        lappend cmds [list tclsh [file join $::root check signoff.tcl] --form calls [file join $base $name] {*}$opts --name $name]
    }
    set t0 [clock seconds]
    set res [run_parallel $cmds]
    set dt [expr {[clock seconds] - $t0}]
    set bad {}
    foreach c $calls r $res {
        lassign $c name opts
        lassign $r rc out
        set times [lmap l [split $out \n] {expr {[regexp {^signoff: (\w+): ok \(([0-9.]+) s\)} $l -> s t] ? "$s $t s" : [continue]}}]
        if {$rc} {
            lappend bad "$name ($opts), exit $rc:\n$out"
        } else {
            note "$name ($opts): signs off ([join $times {, }])"
        }
    }
    if {[llength $bad]} { fail "[llength $bad] of [llength $calls] calls do not sign off:\n[join $bad \n\n]" }
    note "[llength $calls] calls signed off in $dt s side by side"
}

# CACE's layout rows of the pair (datasheet/cace_run.tcl on the layout source, the four
# physical parameters only), from its verdicts.tsv in BUILD: {rows problems}, rows {row {min max
# status}}, problems one sentence each for no verdicts, a row missing, or a row not passing
proc cace_layout_rows {build} {
    set f [file join $build cace_short_layout verdicts.tsv]
    if {![file exists $f]} { return [list {} [list "CACE wrote no verdicts ($f)"]] }
    set out {}
    foreach r [read_tsv $f] {
        if {[dict exists $r parameter] && [dict get $r parameter] in {area drc_magic drc_klayout lvs}} {
            dict set out [dict get $r parameter] [list [dict get $r min] [dict get $r max] [dict get $r status]]
        }
    }
    set p {}
    foreach k {area drc_magic drc_klayout lvs} {
        if {![dict exists $out $k]} { lappend p "CACE's verdicts have no row $k"; continue }
        if {![string match Pass* [lindex [dict get $out $k] 2]]} { lappend p "CACE's $k is '[lindex [dict get $out $k] 2]' ([lindex [dict get $out $k] 1])" }
    }
    return [list $out $p]
}

# The reading of CACE's layout rows on planted verdicts: four rows passing hold; each row failing
# alone, or missing, and the verdicts missing, each give their sentence
proc test_calls_cace_rows_reading {} {
    set b [file join $::tbuild cace_rows]
    set head "parameter\trow\tmin\ttyp\tmax\tstatus\nop_tt_27_nom\tiload\t\t\t\tSkip\n"
    set good {area {0.014 mm²} drc_magic 0 drc_klayout 0 lvs 0}
    set seen {}
    foreach {what edit want} {
        "all four passing" {} ""
        "area failing" {area Fail} "*CACE's area is 'Fail*"
        "Magic DRC failing" {drc_magic Fail} "*CACE's drc_magic is 'Fail*"
        "KLayout DRC failing" {drc_klayout Fail} "*CACE's drc_klayout is 'Fail*"
        "LVS failing" {lvs Fail} "*CACE's lvs is 'Fail*"
        "LVS missing" {lvs @drop@} "*have no row lvs*"
        "no verdicts" {@none@ 1} "*CACE wrote no verdicts*"
    } {
        file delete -force $b
        file mkdir [file join $b cace_short_layout]
        set t $head
        dict for {k v} $good {
            set st [expr {[dict exists $edit $k] ? [dict get $edit $k] : "Pass"}]
            if {$st eq "@drop@"} { continue }
            append t "$k\t$k\t\t\t$v\t$st\n"
        }
        if {![dict exists $edit @none@]} { spit [file join $b cace_short_layout verdicts.tsv] $t }
        lassign [cace_layout_rows $b] rows p
        set p [join $p {; }]
        if {$want eq "" ? $p ne "" : ![string match $want $p] || [llength [split $p \;]] != 1} { fail "$what: '$p', expected '$want'" }
        lappend seen "$what: [expr {$p eq "" ? "holds" : $p}]"
    }
    note [join $seen {; }]
}

# The fixed list of tests/cases/layout_calls.tsv through the layout flow and CACE's layout rows:
# each call generated with its layout, the layout flow's build, DRC (each emitted cell alone and
# the whole block) and LVS with its gate, then CACE on the layout, the pair's area, Magic DRC,
# KLayout DRC and LVS as CACE's own tools check tubias_pair alone: every one Pass. Then the same
# CACE rows on a copy of the call's design carrying a deliberate test bug (a met3 sliver 0.10 um
# wide below the pair's VDDC column, past its lower edge, which tubias_top's trunk covers): both
# DRC rows must fail there, and the area and LVS rows still pass.
proc test_calls_layout_rows {} {
    set base [file join $::tbuild layout_calls]
    file delete -force $base
    if {[catch {calls_list [file join $::root tests cases layout_calls.tsv]} calls]} { fail $calls }
    set cmds {}
    foreach c $calls {
        lassign $c name opts
        set d [file join $base $name]
        lappend cmds [list sh -c "tclsh [list [file join $::root bin tubias]] $opts --name $name --out [list [file join $d design]] && for s in build drc lvs gate; do tclsh [list [file join $::root layout run.tcl]] \$s [list [file join $d design]] [list [file join $d build layout]] || exit 1; done && tclsh [list [file join $::root datasheet cace_run.tcl]] --block tubias_pair [list [file join $d design]] [list [file join $d build]] short 1 layout area drc_magic drc_klayout lvs"]
    }
    set bad {}
    foreach c $calls r [run_parallel $cmds] {
        lassign $c name opts
        lassign $r rc out
        set d [file join $base $name]
        if {$rc} { lappend bad "$name ($opts): exit $rc:\n$out"; continue }
        lassign [cace_layout_rows [file join $d build]] rows p
        if {[llength $p]} { lappend bad "$name ($opts): [join $p {; }]"; continue }
        note "$name ($opts): the layout flow's gate holds (each cell alone and the whole block); CACE: area [lindex [dict get $rows area] 1], Magic DRC [lindex [dict get $rows drc_magic] 1], KLayout DRC [lindex [dict get $rows drc_klayout] 1], LVS errors [lindex [dict get $rows lvs] 1], every row Pass"
    }
    if {[llength $bad]} { fail [join $bad \n\n] }
    # the planted copy of the first call's design: CACE's DRC rows must fail on the sliver
    lassign [lindex $calls 0] name
    set d [file join $base $name]
    set pd [file join $base planted]
    file mkdir $pd
    file copy [file join $d design] [file join $pd design]
    file delete -force [file join $pd design docs]
    set m {}
    foreach line [split [string trim [slurp [file join $pd design mag layout.manifest]]] \n] { dict set m [lindex $line 0] [lindex $line 1] }
    lassign [dict get $m bus VDDC] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]
    spit [file join $pd design mag plant.tcl] "# DELIBERATE TEST BUG (tests/test_calls.tcl, test_calls_layout_rows): a met3 sliver 0.10 um wide below the pair's VDDC column\nload tubias_pair\nbox values [format %.3fum [expr {$cx - 0.05}]] -0.300um [format %.3fum [expr {$cx + 0.05}]] 0um\npaint metal3\nsave tubias_pair\nquit -noprompt\n"
    lassign [run sh -c "cd [list [file join $pd design mag]] && magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc plant.tcl < /dev/null"] rc out
    file delete [file join $pd design mag plant.tcl]
    lassign [run tclsh [file join $::root datasheet cace_run.tcl] --block tubias_pair [file join $pd design] [file join $pd build] short 1 layout area drc_magic drc_klayout lvs] rc out
    if {$rc} { fail "CACE on the planted copy: exit $rc:\n$out" }
    lassign [cace_layout_rows [file join $pd build]] rows p
    foreach k {area drc_magic drc_klayout lvs} { if {![dict exists $rows $k]} { fail "the planted copy: CACE's verdicts have no row $k" } }
    foreach {k want} {drc_magic Fail drc_klayout Fail area Pass lvs Pass} {
        if {![string match $want* [lindex [dict get $rows $k] 2]]} { fail "the planted copy (a met3 sliver below the pair's edge): CACE's $k is '[lindex [dict get $rows $k] 2]', not $want" }
    }
    note "planted: a met3 sliver below the pair's edge -> CACE's Magic DRC [lindex [dict get $rows drc_magic] 1] and KLayout DRC [lindex [dict get $rows drc_klayout] 1], both Fail; area and LVS Pass"
}

# Where each call's OTA block sits against the rows of loads (tubias_top: the pair on top, rows of
# loads below it; an OTA of a larger inverter than the loads' starts a row of its own once a row
# of loads lies above it, and otherwise follows the loads in the first row: the layout engine's
# plan_top). Among the calls whose OTA cell is larger than inv_1, one must put the block across
# VPWR and one across VGND from a row of loads, where the implants of the two rows meet (both DRC
# decks held every call at 0 in test_calls_sign_off).
proc test_calls_row_pairings {} {
    source [file join $::root lib tubias layout.tcl]
    set tap [tubias::lay::mag_parse [slurp $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$::tubias::lay::tapcell.mag]]
    set rh [expr {[tubias::lay::cellh $tap] / 5}]
    set gap [expr {[tubias::lay::r row_gap] / 5}]
    set rails {}
    set seen {}
    foreach c [calls_list] {
        lassign $c name opts
        set k [expr {[dict exists [call_dict $opts] ota] ? [string range [dict get [call_dict $opts] ota] 4 end] : 1}]
        if {$k == 1} { continue }
        set f [file join $::tbuild calls $name build layout mag tubias_top.mag]
        if {![file exists $f]} { fail "$name: no tubias_top.mag (test_calls_sign_off draws it)" }
        # the block's row: rows start row_gap below the pair, rowh tall, row 0 flipped
        if {![regexp {use tubias_ota\s+\S+[^\n]*\n[^\n]*\ntransform 1 0 -?\d+ 0 (-?1) (-?\d+)} [slurp $f] -> sy oy]} { fail "$name: tubias_top.mag has no tubias_ota" }
        set row [expr {$sy < 0 ? (-$oy - $gap) / $rh : (-$oy - $gap) / $rh - 1}]
        set rail [expr {$row == 0 ? "beside" : ($row % 2 ? "VPWR" : "VGND")}]
        lappend rails $rail
        lappend seen "$name (inv_$k): row $row[expr {$row ? ", across $rail from a row of loads" : ", beside the loads in the first row"}]"
    }
    foreach want {VPWR VGND} { if {$want ni $rails} { fail "no call puts an OTA block of a larger cell across $want from a row of loads ([join $seen {; }]); choose other calls" } }
    note [join $seen {; }]
}

# The lines a sign-off's output prints under each "signoff: STAGE: FAIL" line, up to the next line
# of the sign-off's own: a dict STAGE -> lines
proc signoff_fail_blocks {out} {
    set blocks {}
    set stage ""
    foreach l [split $out \n] {
        if {[regexp {^signoff: (\w+): FAIL$} $l -> s]} { set stage $s; dict set blocks $s {}; continue }
        if {[string match signoff:* $l]} { set stage ""; continue }
        if {$stage ne ""} { dict lappend blocks $stage $l }
    }
    return $blocks
}

# The sign-off's own verdicts: usage errors exit 2; a call the generator refuses exits 3 with its
# sentence; and on a copy of the tree carrying two deliberate test bugs (the layout's gate always
# failing, the list of what tubias does not meet without its DC-rejection line) a call fails at
# the layout and at the pair's check, and its other stages are still run and pass. Under each
# failing stage the sign-off prints the failing command and its own verdict and nothing else (the
# gate's planted line; the check's line of rej_dc and its closing line), and names the stage's
# log, which holds the whole output; no line of the benches' or the layout steps' progress.
proc test_calls_signoff_fails {} {
    set s [file join $::root check signoff.tcl]
    set base [file join $::tbuild calls_plant]
    file delete -force $base
    foreach {args want} [list {} 2 [list $base] 2 [list --jobs x $base --iref 1n] 2 [list --form x $base --iref 1n] 2 [list $base --iref 1n --out x] 2 [list $base --iref 1n --nload] 2] {
        lassign [run tclsh $s {*}$args] rc out
        if {$rc != $want} { fail "signoff.tcl $args: exit $rc, not $want: $out" }
    }
    lassign [run tclsh $s [file join $base refused] --iref 1.06n --nload 4 --wpass 2u --cmiller 5p] rc out
    if {$rc != 3 || ![string match "*refused: tubias: parameter 'iref'*" $out]} { fail "a refused call: exit $rc: $out" }
    if {[file exists [file join $base refused]]} { fail "a refused call left its folder" }
    # the copy: the scripts, the library, the tables, no build tree
    set copy [file join $base tree]
    file mkdir $copy
    foreach d {bin lib check layout sim spec} { file copy [file join $::root $d] [file join $copy $d] }
    # deliberate test bug 1: the layout's gate fails whatever the results
    set f [file join $copy layout run.tcl]
    set t [slurp $f]
    if {![regsub {\nproc do_gate \{[^\n]*\{\n} $t "&    # DELIBERATE TEST BUG (tests/test_calls.tcl): the gate fails whatever the layout holds\n    puts \"gate: planted failure\"; exit 1\n" t]} { fail "layout/run.tcl: no proc do_gate to plant the gate's failure in" }
    spit $f $t
    # deliberate test bug 2: the list without the line that holds the pair's DC rejection
    set f [file join $copy spec unmet.tsv]
    set lines [split [slurp $f] \n]
    set kept [lmap l $lines {expr {[string match "rej_dc\t*" $l] ? [continue] : $l}}]
    if {[llength $kept] == [llength $lines]} { fail "spec/unmet.tsv has no rej_dc line to take out" }
    spit $f "# DELIBERATE TEST BUG (tests/test_calls.tcl): the rej_dc line is taken out\n[join $kept \n]"
    lassign [run tclsh [file join $copy check signoff.tcl] --form calls [file join $base call] --iref 1n --nload 4 --wpass 2u --cmiller 4p --name plant] rc out
    if {$rc != 1} { fail "the planted copy: exit $rc, not 1: $out" }
    foreach {stage verdict} {generate ok layout FAIL benches ok check_spec FAIL check_ptat ok} {
        if {![regexp -line "^signoff: $stage: $verdict" $out]} { fail "the planted copy: stage $stage is not '$verdict':\n$out" }
    }
    if {![string match "*FAILS at layout, check_spec*" $out]} { fail "the planted copy's closing line names other stages:\n$out" }
    # under each failing stage, the failing command and its own verdict, no other line: the
    # command's script with its exit, the lines it printed in its own name, the stage's log
    set blocks [signoff_fail_blocks $out]
    set log [file join $base call logs layout.log]
    set want [list "    layout/run.tcl gate design layout: exit 1" "      gate: planted failure" "    the whole output of the stage's commands: $log"]
    if {[dict get $blocks layout] ne $want} { fail "the planted copy's layout failure prints\n[join [dict get $blocks layout] \n]\nnot\n[join $want \n]" }
    # the log holds every step's output, the gate's too
    foreach w {"build: design:" "drc: Magic 0, KLayout 0" "lvs: " "gate: planted failure" "--- exit 1"} {
        if {![file exists $log] || [string first $w [slurp $log]] < 0} { fail "the layout's log $log does not hold '$w'" }
    }
    set b [dict get $blocks check_spec]
    set log [file join $base call logs check_spec.log]
    if {[lindex $b 0] ne "    check/check.tcl spec.tsv build calls --quiet --design plant: exit 1" || [lindex $b end] ne "    the whole output of the stage's commands: $log"} { fail "the planted copy's check_spec failure does not name the check and its log:\n[join $b \n]" }
    set v [lrange $b 1 end-1]
    if {![llength [lsearch -all -glob $v "      check: rej_dc fails: *"]] || ![string match "      check: 1 row(s) FAIL for plant (calls form, schematic)*" [lindex $v end]]} { fail "the planted copy's check_spec failure does not show the check's verdict on rej_dc and its closing line:\n[join $b \n]" }
    set other [lsearch -all -inline -not -glob $v "      check: *"]
    if {[llength $other]} { fail "the planted copy's check_spec failure prints lines not in the check's name: [join $other \n]" }
    # the log holds the check's whole output (run --quiet: its verdict) and how it ended; its table is its file
    if {![file exists $log] || [string first "check: rej_dc fails:" [slurp $log]] < 0 || [string first "--- exit 1" [slurp $log]] < 0} { fail "the check's log $log does not hold its verdict and its exit" }
    if {![regexp -line {^rej_dc\t.*\tFAIL$} [slurp [file join $base call build check_calls.tsv]]]} { fail "the check's table build/check_calls.tsv does not fail rej_dc" }
    # no line of the benches' progress or of the layout's steps anywhere in the sign-off's output
    set noise [lsearch -all -inline -regexp [split $out \n] {^\s+(\S+/\S+ \([0-9.]+ s\)|(build|drc|lvs|pex|times): )}]
    if {[llength $noise]} { fail "the planted copy's sign-off prints other commands' progress:\n[join $noise \n]" }
    # make layout, drc and lvs on that copy (the call's design in its designs/): each ends with the
    # gate, and must exit non-zero
    file copy [file join $::root Makefile] [file join $::root mk] $copy
    file mkdir [file join $copy designs] [file join $copy configs]
    file copy [file join $base call design] [file join $copy designs plant]
    spit [file join $copy configs plant.args] "--iref 1n --nload 4 --wpass 2u --cmiller 4p\n"
    foreach target {layout drc lvs} {
        lassign [run make -C $copy -s $target DESIGNS=plant] rc out
        if {$rc == 0 || ![string match "*planted failure*" $out]} { fail "make $target on the planted copy: exit $rc: $out" }
    }
    note "usage errors exit 2; a refused call exits 3; the planted copy fails at layout and check_spec, and its other stages pass, printing under each the failing command and its own verdict alone; make layout, drc and lvs on it exit non-zero"
    foreach st {layout check_spec} { note "signoff: $st: FAIL\n[join [dict get $blocks $st] \n]" }
}

# The start-up rules the generator applies beyond the configurations (lib/tubias/params.tcl, hand
# analysis section 6): the amplifiers' tail shortened in proportion as cmiller/iref grows above
# 4 pF/nA; the overshoot device MSQ lengthened below 4 pF, twice more beside a pass device outside
# 2 to 8 um, on a rail of fewer than 44 unit loads only. Each term at its edge and one step past it
# on both sides, and the configurations' sizes untouched.
proc test_calls_startup_rules {} {
    foreach {opts tail msq} {
        {iref 1n nload 4 wpass 2u cmiller 4p}                 8     2
        {iref 0.875n nload 4 wpass 13.35u cmiller 7p ota inv_6} 4.00 2
        {iref 0.75n nload 4 wpass 2u cmiller 4.5p}            5.33  2
        {iref 0.75n nload 4 wpass 2u cmiller 3p}              8     3.56
        {iref 0.75n nload 4 wpass 1u cmiller 3p}              8     7.11
        {iref 0.75n nload 4 wpass 20u cmiller 3p}             8     7.11
        {iref 0.75n nload 4 wpass 8u cmiller 3p}              8     3.56
        {iref 1n nload 4 wpass 1u cmiller 4p}                 8     4.00
        {iref 1n nload 4 wpass 8u cmiller 4p}                 8     2
        {iref 0.75n nload 38 wpass 20u cmiller 3p}            8     7.11
        {iref 0.75n nload 39 wpass 20u cmiller 3p}            8     2
        {iref 0.75n nload 4 wpass 1u cmiller 3p ota inv_8}    8     2
        {iref 0.75n nload 4 wpass 1u cmiller 3p ota inv_6}    8     7.11
        {iref 1n nload 4 wpass 2u cmiller 4.1p}               7.80  2
        {iref 0.95n nload 4 wpass 2u cmiller 3.9p}            7.79  2.10
        {iref 1n nload 4 wpass 1u cmiller 4.1p}               7.80  3.81
        {iref 0.75n nload 4 wpass 1.99u cmiller 3p}           8     7.11
        {iref 0.75n nload 4 wpass 2.01u cmiller 3p}           8     3.56
        {iref 0.75n nload 4 wpass 7.99u cmiller 3p}           8     3.56
        {iref 0.75n nload 4 wpass 8.01u cmiller 3p}           8     7.11
    } {
        set p [tubias::params $opts]
        set l [expr {[dict exists $p boostq_l] ? [dict get $p boostq_l] : [dict get $p boost_l]}]
        if {abs([dict get $p tail_l] - $tail) > 1e-9 || abs($l - $msq) > 1e-9} { fail "$opts: tail_l [dict get $p tail_l], MSQ's L $l; not $tail and $msq" }
        # the device list draws what the dict says
        set msqd [lsearch -inline -index 0 [dict get [tubias::pair_circuit $p] devices] MSQ]
        if {abs([dict get [lindex $msqd 3] L] - $msq) > 1e-9} { fail "$opts: MSQ drawn at L [dict get [lindex $msqd 3] L], not $msq" }
    }
    note "the tail at 4 and 4.1 pF/nA and above, MSQ at 3.9, 4 and 4.1 pF and below, beside 1, 1.99, 2, 2.01, 7.99, 8, 8.01 and 20 um, at 43 and 44 unit loads, with inv_6 and inv_8: as the rules say"
}

# The calls form's corners, bench by bench (sim/corners.tcl bench_runs), against what the README
# says the form runs: the pair's operating point, rejection and loops at the short form's five
# corners, the fed block's at typical and the two resistor corners of the short form, each start-up
# bench at its weakest corner alone, and no other bench. Planted on copies of sim/corners.tcl: the
# start-up benches at every short corner, a bench added to the form, a corner added to the short
# form's; each must differ.
proc calls_form_table {corners} {
    set i [interp create]
    $i eval [list source $corners]
    set out {}
    foreach f [lsort [glob -directory [file join $::root designs tubias_n4 bench] *.spice]] {
        set b [file rootname [file tail $f]]
        set cs [lmap c [$i eval corners_of calls] {expr {[$i eval [list bench_runs calls $c $b]] ? $c : [continue]}}]
        if {[llength $cs]} { dict set out $b [lsort $cs] }
    }
    interp delete $i
    return $out
}
proc test_calls_form_corners {} {
    set pair [lsort {tt_27_nom ss_0_low ff_80_high sf_0_low fs_0_low}]
    set fed [lsort {tt_27_nom ss_0_low_rhigh fs_80_high_rlow}]
    set want [dict create lg $pair lg_ptat $fed op $pair op_ptat $fed psrr $pair psrr_ptat $fed \
        startup fs_80_low startup_ptat fs_80_low_rhigh]
    set src [file join $::root sim corners.tcl]
    set got [calls_form_table $src]
    if {[lsort -stride 2 $got] ne [lsort -stride 2 $want]} { fail "the calls form runs [lsort -stride 2 $got], not [lsort -stride 2 $want]" }
    set dir [file join $::tbuild calls_form_corners]
    file mkdir $dir
    set text [slurp $src]
    foreach {what from to} [list \
        "the start-up benches at every short corner" "set calls_weakest_only {startup startup_ptat}" "set calls_weakest_only {}" \
        "the supply sweep added"                     "set calls_benches \x7bop psrr lg"               "set calls_benches \x7bsupply op psrr lg" \
        "a corner added to the short form's"         "set res_short    {ss_0_low_rhigh fs_80_high_rlow}" "set res_short    {ss_0_low_rhigh fs_80_high_rlow tt_27_high_rlow}" \
    ] {
        if {[string first $from $text] < 0} { fail "sim/corners.tcl has no '$from' to plant $what in" }
        set f [file join $dir corners.tcl]
        spit $f [string map [list $from $to] $text]
        if {[lsort -stride 2 [calls_form_table $f]] eq [lsort -stride 2 $want]} { fail "planted ($what): the calls form's corners read as the README's" }
    }
    note "the calls form: op, psrr and lg at the five short corners, their fed block's at typical and R low/high, startup at fs_80_low and startup_ptat at fs_80_low_rhigh alone, no other bench; three planted copies differ"
}
