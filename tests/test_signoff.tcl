# make signoff: a call of the generator through what the configurations get (check/signoff.tcl),
# its margins table (check/margins.tcl), what a failed stage prints (check/signoff_verdict.tcl) and
# the lines cace_run.tcl prints for the rows where CACE and the check disagree (datasheet/agree.tcl),
# its usage errors, a run stopped and started again, and a planted call whose lighter calls form
# passes but whose sign-off fails.

source [file join $::root check margins.tcl]
source [file join $::root check signoff_verdict.tcl]
source [file join $::root datasheet agree.tcl]

# The least margin and the near mark, each kind of limit, on two unequal figures in both orders:
# swapping least and most, or the sign of a margin, fails one of them
proc test_signoff_margins_least {} {
    # {limit a b: margin of a, margin of b}
    foreach {lim a b ma mb} {
        {ge 45} 50 47 5 2
        {le 10} 7 9.5 3 0.5
        {abs 15} -14 3 1 12
        {abs 15} 14.5 -2 0.5 13
        {supply 0.90 10} 1.51 1.40 -0.70 -0.59
    } {
        foreach {xs cs} [list [list $a $b] {c1 c2} [list $b $a] {c2 c1}] {
            lassign [tubias::margins::least $lim $xs $cs] m c
            set want [expr {min($ma, $mb)}]
            set wc [expr {$ma < $mb ? "c1" : "c2"}]
            if {abs($m - $want) > 1e-9 || $c ne $wc} { fail "least margin of $xs ($cs) against $lim: $m at $c, not $want at $wc" }
        }
    }
    # a tie keeps the first corner; an info limit and no figure give no margin
    if {[tubias::margins::least {ge 1} {2 2} {c1 c2}] ne {1 c1}} { fail "a tie: [tubias::margins::least {ge 1} {2 2} {c1 c2}]" }
    foreach {lim xs} {info {2 3} {ge 1} {}} {
        lassign [tubias::margins::least $lim $xs [lrange {c1 c2} 0 [llength $xs]-1]] m c
        if {$m ne "" || $c ne "—"} { fail "$lim on '$xs' has a margin: '$m' at $c" }
    }
    # near: just inside and just outside a tenth, on each kind; a failing row, a zero limit, a
    # count and the unitless LVS verdict are not marked
    foreach {lim m unit want} {
        {ge 45} 4.49 deg 1   {ge 45} 4.51 deg 0   {le 300} 29.9 nA 1   {le 300} 30.1 nA 0
        {abs 15} 1.49 % 1    {abs 15} 1.51 % 0    {supply 0.90 10} 0.08 V 1   {supply 0.90 10} 0.082 V 0
        {ge 45} -0.01 deg 0  {ge 0} 0.001 dB 0    {le 0} 0 errors 0   {ge 100} 5 errors 0   {ge 1} 0 "" 0
        {ge 30} 0 dB 1       {ge 100} 5 categories 0   {le 0} 0 runs 0   {ge 100} 5 kHz 1
    } {
        if {[tubias::margins::near $lim $m $unit] != $want} { fail "near $lim, margin $m $unit: [tubias::margins::near $lim $m $unit], not $want" }
    }
    note "least margin on unequal figures in both orders for at least, at most, within ± and the supply row; near at a tenth on both sides"
}

# What a failed stage prints, on planted outputs of the commands the sign-off runs (no sign-off
# runs): the failing command's own verdict, not lines picked by their words. CACE's progress lines
# (some of parameters that pass, all with the words fail, FAIL, error or no) stay out, and the
# cace_run: lines come out; the gate's, the check's lines; a command's standard error whole; a
# command that said nothing in its own name, its last 6 lines, said to be that; one that printed
# nothing, a sentence; a verdict longer than the most kept, cut with how many more and where, its
# last line kept.
proc test_signoff_verdict {} {
    set tclsh [info nameofexecutable]
    set r /x/tubias
    set o /x/build/signoff/mine
    set log $o/logs/STAGE.log
    set cace [list $tclsh $r/datasheet/cace_run.tcl --block tubias_pair $o/design $o/build short 2 pex]
    set out [join {
        "cace_run: mine tubias_pair, short form on pex, 2 jobs"
        "  [1/9] op_ss_0_low: Pass (elapsed 20 s, about 160 s left)"
        "  [2/9] psrr_tt: Pass (no error, elapsed 40 s, about 140 s left)"
        "  [3/9] drc_magic: Fail (elapsed 60 s, about 120 s left)"
        "  [4/9] drc_klayout: FAIL (error in the deck, elapsed 80 s, about 100 s left)"
        "  [5/9] lvs: Pass (could not fail, elapsed 90 s, about 90 s left)"
        "cace_run: mine tubias_pair, short form: CACE done in 180 s (9 rows, 2 not passing); verdicts in /x/verdicts.tsv"
        "cace_run: CACE and tubias's check DISAGREE on: drc_magic, drc_klayout"
        "cace_run: drc_magic: CACE FAIL (3 to 3), tubias's check pass"
        "cace_run: drc_klayout: CACE FAIL (1 to 1), tubias's check pass"
        "cace_run: CACE's pages in /x/design/docs"
    } \n]
    set v [signoff_verdict $cace $out ""]
    set want [lsearch -all -inline -glob [split $out \n] cace_run:*]
    if {$v ne $want} { fail "CACE's output: the verdict is\n[join $v \n]\nnot\n[join $want \n]" }
    if {[signoff_voices $cace] ne "cace_run:"} { fail "cace_run.tcl speaks as '[signoff_voices $cace]'" }
    set f [signoff_failure $cace "exit 1" $out "" $log]
    if {[lindex $f 0] ne "datasheet/cace_run.tcl --block tubias_pair design build short 2 pex: exit 1"} { fail "the failing command reads '[lindex $f 0]'" }
    if {[lindex $f end] ne "the whole output of the stage's commands: $log"} { fail "the last line is '[lindex $f end]', not the log" }
    if {[string first /x/tubias [lindex $f 0]] >= 0 || [string first $tclsh [lindex $f 0]] >= 0} { fail "a long path in '[lindex $f 0]'" }
    # the gate: its own lines, not the other steps'
    set gate [list $tclsh $r/layout/run.tcl gate $o/design $o/build/layout]
    set out "times: build_seconds 3\ngate: mine: row drc_magic: magic_drc is 2, against 0\ngate: mine: row lvs: lvs_match is 0, against 1\nno error here\n  a FAIL in passing"
    set v [signoff_verdict $gate $out ""]
    if {$v ne [lrange [split $out \n] 1 2]} { fail "the gate's verdict: [join $v \n]" }
    if {[lindex [signoff_failure $gate "exit 1" $out "" $log] 0] ne "layout/run.tcl gate design layout: exit 1"} { fail "the gate's command: [lindex [signoff_failure $gate "exit 1" $out "" $log] 0]" }
    # the check: its lines, not its table (whose rows say FAIL)
    set chk [list $tclsh $r/check/check.tcl $r/spec/spec.tsv $o/build calls --design mine]
    set out "row\tspecification\tlimit\ttt_27_nom\tverdict\nrej_dc\tDC rejection\t>=60\t55\tFAIL\niload\tload current\t<=2\t1\tpass\ncheck: rej_dc fails: 55 dB at tt_27_nom, against >=60\ncheck: 1 row(s) FAIL for mine (calls form, schematic)"
    set v [signoff_verdict $chk $out ""]
    if {$v ne [lrange [split $out \n] 3 4]} { fail "the check's verdict: [join $v \n]" }
    # standard error whole, after the lines in the command's own name; the benches' progress out
    set mk [list make -s -j2 -f $o/build/calls.mk all]
    set out "  tt_27_nom/op (2.1 s)\n  ss_0_low/op (2.3 s)\n  ff_80_high/lg (no convergence error, 4 s)"
    set err "run.tcl: ngspice stopped on ss_0_low/lg: see /x/ss_0_low/lg.log\nmake: *** \[/x/ss_0_low/lg.res\] Error 1"
    set v [signoff_verdict $mk $out $err]
    if {$v ne [split $err \n]} { fail "the benches' verdict: [join $v \n]" }
    if {[lindex [signoff_failure $mk "exit 2" $out $err $log] 0] ne "make -s -j2 -f calls.mk all: exit 2"} { fail "make's command: [lindex [signoff_failure $mk "exit 2" $out $err $log] 0]" }
    set v [signoff_verdict $chk "check: note" "check: cannot read the spec table /x/spec.tsv: no such file"]
    if {$v ne {{check: note} {check: cannot read the spec table /x/spec.tsv: no such file}}} { fail "the check's exit 2: [join $v \n]" }
    # said nothing in its own name: its last 6 lines, said to be that; a command the list does not know
    set venv [list make -s -C $r venv]
    set out [join [lmap i {1 2 3 4 5 6 7 8} {string cat "pip line $i"}] \n]\n\n
    set v [signoff_verdict $venv $out ""]
    if {[llength $v] != 7 || ![string match "*nothing in its own name*last 6 lines*" [lindex $v 0]] || [lrange $v 1 end] ne [lmap i {3 4 5 6 7 8} {string cat "pip line $i"}]} { fail "a command that said nothing in its own name: [join $v \n]" }
    set v [signoff_verdict [list /usr/bin/false] "one line" ""]
    if {$v ne [list "(it said nothing in its own name; its last 1 line:)" "one line"]} { fail "a command the list does not know: [join $v \n]" }
    # printed nothing: a sentence, never nothing
    foreach c [list $gate $venv] {
        set v [signoff_verdict $c "" " \n"]
        if {[llength $v] != 1 || ![string match "*printed nothing*" [lindex $v 0]]} { fail "a command that printed nothing: '$v'" }
        if {[llength [signoff_failure $c "killed by SIGKILL" "" "" $log]] != 3} { fail "a command that printed nothing: [signoff_failure $c "killed by SIGKILL" "" "" $log]" }
    }
    # a long verdict: the first 29 lines, how many more and where, the last
    set ls {}
    for {set i 1} {$i <= 40} {incr i} { lappend ls "check: row$i fails: x" }
    set out [join [lappend ls "check: 40 row(s) FAIL for mine"] \n]
    set f [signoff_failure $chk "exit 1" $out "" $log]
    set v [lrange $f 1 end-1]
    if {[llength $v] != 31 || [lindex $v 28] ne "  check: row29 fails: x" || ![string match "*11 more line(s) of its verdict in $log*" [lindex $v 29]] || [lindex $v end] ne "  check: 40 row(s) FAIL for mine"} { fail "a verdict of 41 lines: [join $f \n]" }
    note "CACE's output: [llength [signoff_verdict $cace [join $want \n] ""]] cace_run: lines, no progress line; the gate's, the check's lines; standard error whole; the last 6 lines of a command that said nothing in its own name; a sentence for one that printed nothing; 41 lines cut to 29, the count and the last"
}

# The lines cace_run.tcl prints under its DISAGREE line (tubias::agree::disagreement_lines), on a
# planted table made by tubias::agree::compare: among agreeing rows, one CACE fails and the check
# passes, and one the other way; a line each, naming its row, both verdicts and CACE's least and
# most figures (unequal, so that a swap shows)
proc disagree_verdict {parameter row min max status} { dict create parameter $parameter row $row min $min typ "" max $max status $status }
proc disagree_check {row verdict} { dict create row $row specification x limit x verdict $verdict }
proc test_signoff_disagreement_lines {} {
    interp alias {} v {} disagree_verdict
    interp alias {} c {} disagree_check
    set verdicts [list \
        [v op_ss headroom "210.936 mV" "250.004 mV" "Pass ✅"] [v op_ff headroom "294.915 mV" "310.250 mV" "Pass ✅"] \
        [v drc_magic drc_magic "3" "4" "Fail ❌"] \
        [v psrr_ss rej_dc "58.100 dB" "61.200 dB" "Pass ✅"] [v psrr_ff rej_dc "59.300 dB" "64.700 dB" "Pass ✅"] \
        [v lvs lvs "1" "1" "Pass ✅"] [v op_ipair ipair "" "271.268 nA" "Pass ✅"]]
    set check [list [c headroom pass] [c drc_magic pass] [c rej_dc FAIL] [c lvs pass] [c ipair pass] [c area info]]
    lassign [tubias::agree::compare $verdicts $check] table bad
    if {$bad ne {drc_magic rej_dc}} { fail "the planted table disagrees on '$bad', not drc_magic and rej_dc" }
    set l [tubias::agree::disagreement_lines $table]
    set want [list "drc_magic: CACE FAIL (3 to 4), tubias's check pass" "rej_dc: CACE pass (58.100 dB to 64.700 dB), tubias's check FAIL"]
    if {$l ne $want} { fail "the disagreement lines:\n[join $l \n]\nnot\n[join $want \n]" }
    if {[llength [tubias::agree::disagreement_lines [lmap r $table {dict set r agree yes}]]]} { fail "lines for a table that agrees" }
    note [join $l "; "]
}

# A planted build folder: check tables of both spec tables, schematic and extracted, every row at
# three corners well inside its limit; then one row planted at a time
proc margins_plant {dir {edit {}}} {
    file delete -force $dir
    file mkdir $dir
    set corners {tt_27_nom ss_0_low ff_80_high}
    foreach {table tag} {spec.tsv "" ptat.tsv ptat_} {
        foreach src {"" cx_} {
            set lines [list [join [list row specification limit {*}$corners verdict] \t]]
            foreach r [read_tsv [file join $::root spec $table]] {
                set lim [tubias::parse_limit [dict get $r limit]]
                switch [lindex $lim 0] {
                    ge     { set v [expr {[lindex $lim 1] + max(1, abs([lindex $lim 1]))}] }
                    le     { set v [expr {[lindex $lim 1] - max(1, abs([lindex $lim 1])) * 0.5}] }
                    abs    { set v [expr {[lindex $lim 1] * 0.2}] }
                    supply { set v 0.5 }
                    info   { set v 1 }
                }
                set cells [lmap c $corners {expr {$src eq "" ? $v : "$v ($v)"}}]
                set id [dict get $r id]
                if {[dict exists $edit $src$id]} { set cells [dict get $edit $src$id] }
                lappend lines [join [list $id x [dict get $r limit] {*}$cells pass] \t]
            }
            spit [file join $dir check_$src${tag}short.tsv] [join $lines \n]\n
        }
    }
}
proc margins_row {rows id} {
    foreach r $rows { if {[dict get $r id] eq $id} { return $r } }
    fail "no row $id in the margins"
}
proc test_signoff_margins_table {} {
    set dir [file join $::tbuild margins]
    margins_plant $dir
    if {[catch {tubias::margins::collect $dir short} rows]} { fail "the planted folder: $rows" }
    set near [lmap r $rows {expr {[dict get $r near] ? [dict get $r id] : [continue]}}]
    if {[llength $near]} { fail "rows marked near with every figure well inside: $near" }
    # one corner just past the limit on the schematic, the others inside: the least margin is the
    # failing corner's, and negative; the same on the extraction for a row of the reference's table
    margins_plant $dir {pm_vdd {50 44.99 60} cx_ptat_su {{0.2 (0.2)} {0.3 (0.3)} {1.001 (0.4)}}}
    set rows [tubias::margins::collect $dir short]
    lassign [dict get [margins_row $rows pm_vdd] sch] m c
    if {abs($m + 0.01) > 1e-9 || $c ne "ss_0_low"} { fail "pm_vdd: $m at $c, not -0.01 at ss_0_low" }
    lassign [dict get [margins_row $rows ptat_su] cx] m c
    if {abs($m + 0.001) > 1e-9 || $c ne "ff_80_high"} { fail "ptat_su extracted: $m at $c, not -0.001 at ff_80_high" }
    lassign [dict get [margins_row $rows ptat_su] sch] m c
    if {$m < 0} { fail "ptat_su on the schematic reads the extracted figure: $m" }
    # near on one view only (the extracted one, then the schematic one), each side of the limit
    foreach {edit id want} {
        {cx_ipair {{100 (100)} {271 (100)} {100 (100)}}} ipair 1
        {cx_ipair {{100 (100)} {269 (100)} {100 (100)}}} ipair 0
        {iload {1 -13.6 2}} iload 1
        {iload {1 -13.4 2}} iload 0
        {rej_100k {25 21.9 30}} rej_100k 1
        {rej_100k {25 22.1 30}} rej_100k 0
    } {
        margins_plant $dir $edit
        set r [margins_row [tubias::margins::collect $dir short] $id]
        if {[dict get $r near] != $want} { fail "$edit: near [dict get $r near], not $want" }
    }
    # a cell that is no figure leaves the row without a margin, said
    margins_plant $dir {headroom {120 missing 130}}
    lassign [dict get [margins_row [tubias::margins::collect $dir short] headroom] sch] m c
    if {$m ne "" || ![string match "no figure*" $c]} { fail "a missing cell: '$m' '$c'" }
    # the script: a garbled header, a row missing, a check table missing: exit 2, a sentence
    set s [file join $::root check margins.tcl]
    margins_plant $dir
    lassign [run tclsh $s $dir short [file join $dir m.tsv]] rc out
    if {$rc || ![file exists [file join $dir m.tsv]]} { fail "the planted folder: exit $rc: $out" }
    set f [file join $dir check_short.tsv]
    set t [slurp $f]
    foreach {what text} [list header [regsub {^row\t} $t "id\t"] row [regsub -line {^pm_vdd\t.*\n} $t ""] missing ""] {
        margins_plant $dir
        if {$what eq "missing"} { file delete $f } else { spit $f $text }
        lassign [run tclsh $s $dir short] rc out
        if {$rc != 2 || ![string match "margins: *" $out]} { fail "check table with its $what garbled: exit $rc: $out" }
    }
    note "a single corner just past the limit sets the least margin, on either view and table; near on one view marks the row, each side of a tenth; a missing cell, a garbled or missing table fail"
}

# Bad usage: one sentence, a non-zero exit, nothing touched: no ARGS, an unsafe NAME, a NAME whose
# folder holds another call's sign-off or files that are no sign-off
proc test_signoff_usage {} {
    set b [file join $::tbuild signoff_usage]
    file delete -force $b
    file mkdir $b
    set call {ARGS=--iref 1n --nload 4 --wpass 2u --cmiller 4p}
    lassign [run make -C $::root -s signoff BUILD=$b] rc out
    if {$rc == 0 || ![string match "*make signoff: no call given*" $out]} { fail "no ARGS: exit $rc: $out" }
    foreach name {{a b} ../x 9x x-y {}} {
        lassign [run make -C $::root -s signoff BUILD=$b $call NAME=$name] rc out
        if {$rc == 0 || ![string match "*signoff.tcl: the design's name*is not a safe cell name*" $out]} { fail "NAME '$name': exit $rc: $out" }
    }
    if {[llength [glob -nocomplain -directory $b *]]} { fail "a refused NAME left: [glob -directory $b *]" }
    # a folder holding another call's sign-off, and one holding other files: untouched
    set other [file join $b signoff other]
    spit [file join $other signoff.call] "call --iref 0.9n --nload 4 --wpass 2u --cmiller 4p --name other\nform short\nsources 0\n"
    spit [file join $other design keep.txt] "a file\n"
    set own [file join $b signoff own]
    spit [file join $own notes.txt] "the user's\n"
    foreach {name want} {other "*holds the sign-off of another call*" own "*holds files that are not a tubias sign-off*"} {
        set before [snapshot [file join $b signoff]]
        lassign [run make -C $::root -s signoff BUILD=$b $call NAME=$name] rc out
        if {$rc == 0 || ![string match $want $out]} { fail "NAME $name: exit $rc: $out" }
        set d [snapshot_diff $before [snapshot [file join $b signoff]]]
        if {[llength $d]} { fail "NAME $name: the folder changed: $d" }
    }
    # the name's length: 64 characters pass its check (the folder's own files then refuse it), 65 do not
    set n64 a[string repeat x 63]
    spit [file join $b signoff $n64 notes.txt] "the user's\n"
    foreach {name want} [list $n64 "*holds files that are not a tubias sign-off*" ${n64}x "*signoff.tcl: the design's name*is not a safe cell name*"] {
        set before [snapshot [file join $b signoff]]
        lassign [run make -C $::root -s signoff BUILD=$b $call NAME=$name] rc out
        if {$rc == 0 || ![string match $want $out]} { fail "NAME of [string length $name] characters: exit $rc: $out" }
        if {[llength [snapshot_diff $before [snapshot [file join $b signoff]]]]} { fail "NAME of [string length $name] characters: the folder changed" }
    }
    # a form that is none of the three, through make and through the script; make draw's usage
    set before [snapshot $b]
    foreach {cmd want} [list \
        [list make -C $::root -s signoff BUILD=$b $call NAME=f FORM=long] "*make signoff: FORM is short, full or calls, not 'long'*" \
        [list [info nameofexecutable] [file join $::root check signoff.tcl] --form Short [file join $b signoff f] --iref 1n] "*--form is short, full or calls, not 'Short'*" \
        [list make -C $::root -s draw BUILD=$b N=1 FORM=fast] "*make draw: FORM is short, full or calls, not 'fast'*" \
        [list [info nameofexecutable] [file join $::root check draw.tcl] 1 1 [file join $b draw] 1 long] "*FORM is short, full or calls, not 'long'*" \
        [list [info nameofexecutable] [file join $::root check draw.tcl] 0 1 [file join $b draw] 1 calls] "*N is a count of calls, not '0'*" \
        [list [info nameofexecutable] [file join $::root check draw.tcl] 1 -1 [file join $b draw] 1 calls] "*SEED is a whole number, not '-1'*" \
        [list [info nameofexecutable] [file join $::root check draw.tcl] 1 1 [file join $b draw] 0 calls] "*JOBS is a count, not '0'*" \
        [list [info nameofexecutable] [file join $::root check draw.tcl] 1 1 {} 1 calls] "*no output folder*" \
    ] {
        lassign [run {*}$cmd] rc out
        if {$rc != 2 || ![string match $want $out]} { fail "[lrange $cmd 1 end]: exit $rc: $out" }
    }
    if {[llength [snapshot_diff $before [snapshot $b]]]} { fail "a refused form or draw changed [snapshot_diff $before [snapshot $b]]" }
    note "no ARGS, five unsafe names, a folder of another call and one of other files, a name of 65 characters (64 pass), forms that are none of the three, make draw's bad counts: refused with a sentence, nothing touched"
}

# A sign-off started again reads its folder: the digest of tubias's sources written in it
# (check/signoff.tcl's own sources_digest, taken from the script) against the sources now. The
# same digest keeps the stages stamped; a stage that reads what an earlier stage makes fails when
# it is not there (benches_cx without the whole block's extraction), and says so. Another digest
# starts afresh: the stamps go and the generator runs again (here on a call it refuses, so that
# it ends there, exit 3, the folder removed).
proc test_signoff_resume_guards {} {
    set b [file join $::tbuild signoff_resume]
    file delete -force $b
    set out [file join $b r]
    set call {--iref 1n --nload 4 --wpass 2u --cmiller 2p --name r}
    regexp {\nproc sources_digest \{\} \{\n.*?\n\}\n} [slurp [file join $::root check signoff.tcl]] body
    if {![info exists body]} { fail "check/signoff.tcl has no sources_digest to read the digest with" }
    set i [interp create]
    $i eval [list set root $::root]
    $i eval [list source [file join $::root lib tubias files.tcl]]
    $i eval {namespace import tubias::slurp}
    $i eval $body
    set digest [$i eval sources_digest]
    interp delete $i
    set tclsh [info nameofexecutable]
    foreach {sources want rc_want} [list \
        $digest {*benches_cx: FAIL*tubias_top_probe.spice: the layout stage did not extract it*FAILS at check_spec, check_ptat, benches_cx, check_cx_spec, check_cx_ptat, margins*} 1 \
        0 {*sources changed since the sign-off*starts afresh*generate: refused*cmiller*} 3 \
    ] {
        file delete -force $out
        spit [file join $out signoff.call] "call $call\nform short\nsources $sources\n"
        foreach st {generate layout benches cace} { spit [file join $out stamps $st] "kept\n" }
        lassign [run $tclsh [file join $::root check signoff.tcl] --jobs 1 --form short $out {*}$call] rc text
        if {$rc != $rc_want || ![string match $want $text]} { fail "sources '$sources': exit $rc, not $rc_want:\n$text" }
        if {$sources eq $digest} {
            foreach st {generate layout benches cace} {
                if {[string first "$st: ok (ended well in an earlier run; kept)" $text] < 0} { fail "the same digest did not keep $st:\n$text" }
            }
        } elseif {[file exists $out]} { fail "the refused call left its folder: [tree $out]" }
    }
    note "the same digest keeps four stamped stages and benches_cx fails without the extraction, saying why; another digest starts afresh (the refused call then ends at the generator, exit 3, its folder removed)"
}

# A copy of the tree to plant a deliberate test bug in: the scripts, the library, the tables, the
# Makefile, no build tree
proc signoff_copy {copy} {
    file delete -force $copy
    file mkdir $copy
    foreach d {bin lib check layout sim spec datasheet mk configs Makefile} { file copy [file join $::root $d] [file join $copy $d] }
}

# A call whose lighter calls form passes but whose sign-off fails, stopped midway and started again
# on the way. On a copy of the tree carrying a deliberate test bug (the overshoot-assist device MSQ
# with four times its units: it locks the 4-load pair's rail into the relaxation cycle of the hand
# analysis, section 6, at ss, 0 °C, 1.98 V, a corner only the short form's start-up runs at, and
# speeds the recovery at the calls form's start-up corner), the 4-load configuration's call goes
# through make signoff FORM=calls, killed once while its benches run and started again: the second
# run keeps the stamped stages and the results already written, and the call signs off. Then the
# same call through make signoff in its default form, the short form, stopping at its first failing
# stage (FIRST=1): it must fail at the schematic's check with the start-up row.
proc test_signoff_fuller_fails {} {
    set base [file join $::tbuild signoff_plant]
    # afresh: a sign-off an earlier run of the test left there, of the same sources, would be resumed,
    # and its results, there from the start, would be taken for the ones written before the stop
    file delete -force $base
    set copy [file join $base tree]
    signoff_copy $copy
    set f [file join $copy lib tubias circuit.tcl]
    set t [slurp $f]
    set old {lappend d [mos MSQ nfet d1p xp  VREF VSS $boost_w $boostq_l $boostq_m]}
    if {[string first $old $t] < 0} { fail "lib/tubias/circuit.tcl: no MSQ line to plant the bug in" }
    set t [string map [list $old "# DELIBERATE TEST BUG (tests/test_signoff.tcl): MSQ drawn four times as many units\n    [string map {{$boostq_m]} {[expr {4 * $boostq_m}]]}} $old]"] $t]
    spit $f "# DELIBERATE TEST BUG (tests/test_signoff.tcl): the overshoot-assist device MSQ has four times its units\n$t"
    set b [file join $base build]
    set call "ARGS=[string trim [slurp [file join $::root configs tubias_n4.args]]]"
    set out [file join $b signoff plant]
    set log [file join $base first.log]
    # the calls form, stopped once its benches have written results (killed, as a machine that stops);
    # the test looks every 0.1 s, at most 18000 times: a guard against a run that hangs, far beyond
    # the few minutes the call takes with the other test files beside it (tests/run.tcl)
    set pid [exec setsid make -C $copy -s signoff FORM=calls JOBS=2 BUILD=$b $call NAME=plant >& $log &]
    set stopped 0
    for {set i 0} {$i < 18000} {incr i} {
        after 100
        # a bench's result, in a corner's folder (the layout's own .res files are not)
        if {[llength [glob -nocomplain -directory [file join $out build] *_*_*/*.res]] >= 3} {
            catch {exec kill -KILL -- -$pid}
            set stopped 1
            break
        }
        if {[catch {exec kill -0 $pid}]} { break }
    }
    if {!$stopped} { catch {exec kill -KILL -- -$pid}; fail "the calls form ended or wrote no result before it could be stopped: [slurp $log]" }
    after 500
    set kept {}
    foreach r [glob -nocomplain -directory [file join $out build] *_*_*/*.res] { dict set kept $r [file mtime $r] }
    lassign [run make -C $copy -s signoff FORM=calls JOBS=2 BUILD=$b $call NAME=plant] rc out2
    if {$rc} { fail "the planted call's calls form started again: exit $rc:\n$out2" }
    foreach want {{resuming the sign-off} {generate: ok (ended well in an earlier run; kept)} {layout: ok (ended well in an earlier run; kept)} {signs off in the calls form}} {
        if {[string first $want $out2] < 0} { fail "the calls form started again does not say '$want':\n$out2" }
    }
    # the results written before the stop were kept, not simulated again
    dict for {r t} $kept { if {![file exists $r] || [file mtime $r] != $t} { fail "$r, written before the stop, was made again" } }
    # the figures of the check have no hole
    if {[string match "*missing*" [slurp [file join $out build check_calls.tsv]]]} { fail "the resumed calls form's check has a missing figure" }
    # the short form (make signoff's default), stopping at its first failing stage
    lassign [run make -C $copy -s signoff FIRST=1 JOBS=2 BUILD=$b $call NAME=plant] rc out3
    if {$rc == 0} { fail "the planted call's sign-off: exit 0:\n$out3" }
    if {![regexp -line {^signoff: check_spec: FAIL$} $out3] || ![regexp {FAILS at check_spec\M} $out3]} { fail "the planted call's sign-off does not fail at check_spec:\n$out3" }
    set row [lsearch -inline -regexp [split [slurp [file join $out build check_short.tsv]] \n] {^startup\t}]
    if {![string match "*\tFAIL" $row]} { fail "the start-up row does not fail: $row" }
    note "the planted call: calls form stopped with [dict size $kept] results written, started again, kept them and signs off; the short form fails at check_spec: [lindex [split $row \t] end] ([join [lrange [split $row \t] 3 end-1] { }])"
}
