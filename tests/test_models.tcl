# The kit's models as tubias loads them (lib/tubias/models.tcl): the section written at run time
# with the model files tubias's devices need, against the kit's whole section. The benches'
# figures must be the same to every printed digit; a device whose model the section leaves out
# must make the bench fail.

lappend ::auto_path [file join $::root lib]
package require tubias

# The kit's whole section SECTION at the resistor corner RES, as a deck loads it. HOW lib: the
# kit's .lib line (at RES nom only: the kit has no section for a resistor corner). HOW text:
# the section's own text, every include of the kit's (the legacy files too), each by its path,
# the resistor's parameter file in place of the nominal one at another RES: written here from
# the kit's file, not by tubias::model_section, into FILE, and included from there.
# Measured: ngspice takes 4.6 to 5.7 s on the .lib line of section tt, 0.19 s on the same
# section's files included one by one (README, "The kit's models"); test_models_lib_line holds
# the two to the same figures.
proc kit_models {section res how {file ""}} {
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {$how eq "lib"} {
        if {$res ne "nom"} { fail "the kit has no section $section at resistor corner $res" }
        return ".lib $lib $section"
    }
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section" [slurp $lib] -> body]} { fail "the kit has no section $section" }
    if {$res ne "nom" && [regsub -all {parameters_res_nom\.spice} $body parameters_res_$res.spice body] != 1} { fail "section $section does not include parameters_res_nom once" }
    regsub -all -line {^\.include "?([^"\s]+)"?$} $body ".include [file dirname $lib]/\\1" body
    spit $file "* the kit's whole section $section, parameters_res_$res (tests/test_models.tcl kit_models)\n$body\n"
    return ".include $file"
}

# A copy of DECK (a deck sim/run.tcl wrote, results beside it) in KDIR that loads the kit's
# whole section (kit_models HOW) in place of each of tubias's sections, its results in KDIR;
# returns {deck-text result-path}. A deck that loads no section of tubias's fails.
proc kit_deck {deck kdir how} {
    set text [slurp $deck]
    set res [file rootname $deck].res
    set bench [file rootname [file tail $deck]]
    # tubias's sections: the includes of models_*.spice beside the deck
    set lines [regexp -all -inline -line "^\\.include [string map {. \\.} [file dirname $deck]]/models_\\S+\\.spice\$" $text]
    if {![llength $lines]} { fail "$deck loads no section of tubias's" }
    file mkdir $kdir
    foreach line $lines {
        if {![regexp {/models_(.+?)(?:_r(low|high))?\.spice$} $line -> section r]} { fail "cannot read the section of $line" }
        set r [expr {$r eq "" ? "nom" : $r}]
        set text [string map [list $line [kit_models $section $r $how [file join $kdir kit_${section}_r$r.spice]]] $text]
    }
    if {[string first "[file dirname $deck]/models_" $text] >= 0} { fail "a section of tubias's is left in the kit's copy of $deck" }
    set kres [file join $kdir $bench.res]
    file copy -force [file join [file dirname $deck] .spiceinit] [file join $kdir .spiceinit]
    # the runner has ngspice write BENCH.res.part and moves it to BENCH.res (sim/run.tcl)
    return [list [string map [list $res.part $kres $res $kres] $text] $kres]
}

# The figures of a bench's result file as a dict (the runner's sim_* lines left out); a line
# that is not NAME VALUE, a value that is no number and not nan, or a file without figures
# is an error
proc res_figures {path} {
    if {![file exists $path]} { error "no result $path" }
    set out {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[llength $line] != 2} { error "[file tail $path]: unreadable line '$line'" }
        lassign $line k v
        if {[string match sim_* $k]} { continue }
        if {![string is double -strict $v] && $v ne "nan"} { error "[file tail $path]: $k is '$v', not a number" }
        if {[dict exists $out $k]} { error "[file tail $path]: $k twice" }
        dict set out $k $v
    }
    if {![dict size $out]} { error "[file tail $path] holds no figure" }
    return $out
}

# Problems between two results A (tubias's section) and B (the kit's): a figure in one and not
# the other, or printed differently (ngspice prints six digits: any difference is beyond the
# last one it prints). Returns {problems figures nan-figures}.
proc res_compare {a b} {
    set probs {}
    if {[catch {res_figures $a} fa]} { return [list [list $fa] 0 0] }
    if {[catch {res_figures $b} fb]} { return [list [list $fb] 0 0] }
    set nan 0
    foreach k [lsort -unique [concat [dict keys $fa] [dict keys $fb]]] {
        if {![dict exists $fa $k]} { lappend probs "$k only with the kit's section"; continue }
        if {![dict exists $fb $k]} { lappend probs "$k only with tubias's section"; continue }
        if {[dict get $fa $k] ne [dict get $fb $k]} { lappend probs "$k: [dict get $fa $k] with tubias's section, [dict get $fb $k] with the kit's" }
        if {[dict get $fa $k] eq "nan"} { incr nan }
    }
    return [list $probs [dict size $fa] $nan]
}

# The comparison's own gate: equal figures pass; one figure one step off in its last printed
# digit (either way, either file), a figure missing from either file, a garbled line, a word
# for a number, an empty file, a missing file fail.
proc test_models_compare_gate {} {
    set dir [file join $::tbuild models gate]
    file delete -force $dir
    set good "vddc 1.3068\nvssc 0.29493\nheadroom 294.93\nsim_seconds 0.5\n"
    set cases [list \
        same          $good                                       0 \
        sim_only      "vddc 1.3068\nvssc 0.29493\nheadroom 294.93\nsim_seconds 7.1\nsim_reused 1\n" 0 \
        last_up       "vddc 1.3068\nvssc 0.29494\nheadroom 294.93\n" 1 \
        last_down     "vddc 1.3068\nvssc 0.29493\nheadroom 294.92\n" 1 \
        missing       "vddc 1.3068\nheadroom 294.93\n"            1 \
        extra         "${good}stuck 0.1\n"                         1 \
        garbled       "vddc 1.3068\nvssc\nheadroom 294.93\n"       1 \
        word          "vddc 1.3068\nvssc low\nheadroom 294.93\n"   1 \
        nan           "vddc 1.3068\nvssc nan\nheadroom 294.93\n"   1 \
        empty         ""                                           1 \
        none          {}                                           1 \
    ]
    spit [file join $dir good.res] $good
    set bad {}
    foreach {name text expect} $cases {
        set f [file join $dir $name.res]
        if {$name ne "none"} { spit $f $text }
        foreach {x y} [list [file join $dir good.res] $f $f [file join $dir good.res]] {
            set n [llength [lindex [res_compare $x $y] 0]]
            if {($n > 0) != $expect} { lappend bad "$name ([file tail $x] against [file tail $y]): [expr {$expect ? "passed" : "failed"}]" }
        }
    }
    if {[llength $bad]} { fail "the comparison decides wrongly: [join $bad {; }]" }
    note "[expr {[llength $cases] / 3}] cases, each in both orders: the same figures pass; a last digit one step off either way, a missing or extra figure, a garbled line, a word, nan against a number, an empty or missing file fail"
}

# The section's text (tubias::model_section) from the kit as installed, and from copies of the
# kit's library damaged one way each, which must be refused.
proc test_models_section_text {} {
    set pdk $::env(PDK_ROOT)
    set lib [tubias::kit_library $pdk]
    set dir [file dirname $lib]
    set probs {}
    foreach section {tt ss ff sf fs tt_mm ss_mm ff_mm sf_mm fs_mm} {
        foreach res {nom low high} {
            if {[catch {tubias::model_section $pdk $section $res} t]} { lappend probs "$section/$res: $t"; continue }
            set inc [lmap {- f} [regexp -all -inline -line {^\.include (\S+)$} $t] {set f}]
            set fet [string map {_mm ""} $section]
            set want [list continuous/parameters_fet_$fet continuous/parameters_res_$res continuous/parameters_cap_nom \
                          continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_resistors \
                          continuous/models_capacitors rescap/res_typical__cap_typical]
            set got [lmap f $inc {string range [file rootname $f] [string length $dir]+1 end}]
            if {$got ne $want} { lappend probs "$section/$res includes {$got}, not {$want}" }
            foreach f $inc { if {![file readable $f]} { lappend probs "$section/$res: no file $f" } }
            set mm [expr {[string match *_mm $section] ? 1 : 0}]
            if {![regexp -line "^\\.param MC_MM_SWITCH=$mm\$" $t]} { lappend probs "$section/$res: MC_MM_SWITCH is not $mm" }
            if {[regexp {diodes|corners/|__lin|sonos|specialized} [join $inc]]} { lappend probs "$section/$res includes a file it leaves out" }
        }
    }
    if {[llength $probs]} { fail [join $probs \n] }
    # damaged copies of the kit's library: each must be refused
    set text [slurp $lib]
    set fake [file join $::tbuild models fakekit]
    set plants [list \
        "no models_bjt"           {\n\.include continuous/models_bjt\.spice}                       "" \
        "two models_fet"          {(\n\.include continuous/models_fet\.spice)}                     {\1\1} \
        "no rescap file"          {\n\.include rescap/res_typical__cap_typical\.spice}             "" \
        "an unreadable line"      {(\n\.include continuous/models_global\.spice)}                 "\\1\n.option nokit" \
        "no parameters_res_nom"   {\n\.include continuous/parameters_res_nom\.spice}               "" \
    ]
    set caught {}
    foreach {what re sub} $plants {
        file delete -force $fake
        set l [file join $fake sky130A libs.tech combined sky130.lib.spice]
        # the damage to section tt only, where the runner reads it
        if {![regexp {\n\.lib tt\n.*?\n\.endl tt} $text sec]} { fail "the kit has no section tt" }
        if {![regsub $re $sec $sub bad]} { fail "plant '$what' changes nothing" }
        spit $l [string map [list $sec $bad] $text]
        set res [expr {$what eq "no parameters_res_nom" ? "high" : "nom"}]
        if {![catch {tubias::model_section $fake tt $res} msg]} { fail "a kit library with $what was read: $msg" }
        lappend caught "$what ($msg)"
    }
    # the runner on the last damaged kit: the bench fails, naming why
    set src [file join $::root build tubias_n4 netlist schematic]
    if {![file exists [file join $src tubias_ptat.spice]]} { fail "no netlists of tubias_n4 (test_short_form makes them)" }
    set b [file join $::tbuild models fakerun]
    file delete -force $b
    file mkdir [file join $b netlist]
    file copy $src [file join $b netlist schematic]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake
    lassign [run tclsh [file join $::root sim run.tcl] bench [file join $::root designs tubias_n4] $b tt_27_nom_rhigh ptat] rc out
    set ::env(PDK_ROOT) $saved
    if {!$rc || ![string match *parameters_res_nom* $out]} { fail "the runner ran a bench on a kit library without parameters_res_nom (exit $rc): $out" }
    if {[file exists [file join $b tt_27_nom_rhigh ptat.res]]} { fail "the refused bench left a result" }
    lappend caught "the runner, bench ptat at tt_27_nom_rhigh on that kit (exit $rc: $out)"
    if {![catch {tubias::model_section $pdk nokit nom} msg]} { fail "section nokit was read" }
    lappend caught "section nokit ($msg)"
    if {![catch {tubias::model_section [file join $::tbuild models nopdk] tt nom} msg]} { fail "a missing kit was read" }
    lappend caught "no kit ($msg)"
    note "30 sections (5 process corners, with and without mismatch, 3 resistor corners): the corner's parameter files and the 6 model files, no legacy file"
    foreach c $caught { note "refused: $c" }
}

# The corners of the comparison of BENCH: the typical one at which it runs (tt_27_nom, or
# tt_27_low for a bench that runs at the low supply only) and one extreme, slow and cold at the
# low supply (ss_0_low; ss_0_low_rhigh for a bench of the block fed by the reference, the only
# slow corner of the short form where it runs, and for the reference's benches that run at no
# nominal-resistor corner); a typical-only bench at typical only.
proc models_corners {i bench} {
    set typ [lindex [lmap c {tt_27_nom tt_27_low} {expr {[$i eval [list bench_runs full $c $bench]] ? $c : [continue]}}] 0]
    if {$bench in [$i eval {set typical_only}]} { return [list $typ] }
    set cands [expr {$bench in [$i eval {set feed_benches}] ? {ss_0_low_rhigh} : {ss_0_low ss_0_low_rhigh}}]
    set ext [lindex [lmap c $cands {expr {[$i eval [list bench_runs full $c $bench]] && ([$i eval [list bench_runs short $c $bench]] || $bench in [$i eval {set full_only}]) ? $c : [continue]}}] 0]
    if {$typ eq "" || $ext eq ""} { fail "$bench: no typical or extreme corner to compare at" }
    return [list $typ $ext]
}

# Every bench of one design (whose kit devices cover every design's) that loads the kit's models, at typical and one extreme corner
# (models_corners), with tubias's section and with the kit's whole section (kit_models text:
# the section's own text, every file it includes): the same figures to every printed digit. tubias's runs are test_short_form's where the short
# form runs the bench there; the benches it does not run there (the full form's own:
# aggr_ptat, ota_ptat, mc_ptat) and the Monte Carlo benches run here with the planted-fault
# form's run count (30), tubias's section and the kit's on the same deck. The kit's deck is
# tubias's deck with the include of tubias's section replaced; a deck whose text, netlists
# included, is one already run (the reference's benches in three designs) runs once.
proc test_models_kit_agree {} {
    set i [interp create]
    $i eval [list source [file join $::root sim corners.tcl]]
    set top [file join $::tbuild models]
    file delete -force [file join $top run] [file join $top kit]
    set pairs {}
    set own {}
    # one design: every bench template is the same text in every design but for its sizes, and
    # tubias's section holds whole model files, every bin of a device in one; the kit's devices
    # that the other designs' netlists name must be among those of the one compared
    set one tubias_n4
    set kinds {}
    foreach d [lsort [glob -directory [file join $::root designs] -type d *]] {
        set name [file tail $d]
        set nets [glob -nocomplain -directory [file join $::root build $name netlist schematic] *.spice]
        if {![llength $nets]} { fail "no schematic netlists of $name (test_short_form makes them)" }
        set m {}
        foreach f $nets { foreach {x} [regexp -all -inline {\msky130_fd_pr__\w+} [slurp $f]] { if {$x ni $m} { lappend m $x } } }
        dict set kinds $name [lsort $m]
    }
    if {![dict exists $kinds $one]} { fail "no design $one to compare" }
    dict for {name m} $kinds {
        set extra [lmap x $m {expr {$x in [dict get $kinds $one] ? [continue] : $x}}]
        if {[llength $extra]} { fail "$name names kit devices that $one does not, so its benches must be compared too: $extra" }
    }
    foreach d [list [file join $::root designs $one]] {
        set name [file tail $d]
        set short [file join $::root build $name]
        if {![file exists [file join $short tt_27_nom op.res]]} { fail "no short form of $name (test_short_form makes it)" }
        foreach tpl [lsort [glob -directory [file join $d bench] *.spice]] {
            set bench [file rootname [file tail $tpl]]
            if {![regexp -line {^\.lib } [slurp $tpl]]} { continue }
            set mc [regexp {@(PTAT_)?MC_RUNS@} [slurp $tpl]]
            foreach c [models_corners $i $bench] {
                if {!$mc && [$i eval [list bench_runs short $c $bench]]} {
                    set deck [file join $short $c $bench.spice]
                    if {![file exists [file join $short $c $bench.res]]} { fail "$name: no result of $c/$bench (test_short_form makes it)" }
                } else {
                    # run here by the runner, fault form (30 Monte Carlo runs), in a build tree
                    # of this test holding the design's schematic netlists
                    set b [file join $top run $name]
                    if {![file isdirectory [file join $b netlist schematic]]} {
                        file mkdir [file join $b netlist]
                        file copy [file join $short netlist schematic] [file join $b netlist schematic]
                    }
                    dict lappend own $name [list $d $b $c $bench]
                    set deck [file join $b $c $bench.spice]
                }
                lappend pairs [list $name $c $bench $deck]
            }
        }
    }
    interp delete $i
    # the runner's own runs: the typical op first in each tree (benches read its rails and
    # node voltages), then the rest in parallel
    set cmds {}
    dict for {name runs} $own {
        lassign [lindex $runs 0] d b
        lappend cmds [list tclsh [file join $::root sim run.tcl] bench $d $b tt_27_nom op fault]
    }
    foreach r [run_parallel $cmds] { if {[lindex $r 0]} { fail "typical op: [lindex $r 1]" } }
    set cmds {}
    dict for {name runs} $own { foreach r $runs { lassign $r d b c bench; lappend cmds [list tclsh [file join $::root sim run.tcl] bench $d $b $c $bench fault] } }
    foreach r [run_parallel $cmds] c $cmds { if {[lindex $r 0]} { fail "[lrange $c 4 6]: [lindex $r 1]" } }
    # the kit's decks, one run per distinct deck
    set keys {}
    set kits {}
    set cmds {}
    foreach p $pairs {
        lassign $p name c bench deck
        set kdir [file join $top kit $name $c]
        set res [file rootname $deck].res
        lassign [kit_deck $deck $kdir text] text kres
        # the key: the deck's lines but its comments, each included file outside the kit by
        # its text (as sim/run.tcl's reuse_key)
        set key {}
        foreach line [split $text \n] {
            if {[string match {\**} $line]} { continue }
            if {[regexp {^\.include (\S+)$} $line -> path] && ![string match $::env(PDK_ROOT)/* $path]} {
                lappend key [slurp $path]
            } else {
                lappend key [string map [list $kres @RESULT@] $line]
            }
        }
        set key [join $key \n]
        if {[dict exists $keys $key]} {
            lappend kits [list $p $res $kres [dict get $keys $key]]
            continue
        }
        spit [file join $kdir $bench.spice] $text
        dict set keys $key $kres
        lappend kits [list $p $res $kres ""]
        lappend cmds [list sh -c "cd [list $kdir] && ngspice -b $bench.spice > $bench.log 2>&1"]
    }
    set t0 [clock seconds]
    run_parallel $cmds
    set dt [expr {[clock seconds] - $t0}]
    set same 0
    foreach k $kits {
        lassign $k p res kres from
        if {$from ne ""} { file copy -force $from $kres; incr same }
    }
    lassign [kit_problems $kits] probs nfig nnan
    if {[llength $probs]} { fail "[llength $probs] differences between tubias's section and the kit's:\n[join $probs \n]" }
    # the verdict over all runs: one kit's result with one figure one step off in its last
    # printed digit, every other the same, must give that one difference, either way
    foreach step {1 -1} {
        set k0 [lindex $kits end]
        lassign $k0 p res kres
        set figs [res_figures $kres]
        set key [lindex [lmap {k v} $figs {expr {$v ne "nan" && $v != 0 ? $k : [continue]}}] 0]
        set v [dict get $figs $key]
        # one unit of the sixth significant digit, as ngspice prints
        set e [expr {int(floor(log10(abs($v)))) - 5}]
        set w [format %.6g [expr {$v + $step * pow(10, $e)}]]
        set plant [file join $top plant [file tail $kres]]
        dict set figs $key $w
        spit $plant [join [lmap {k x} $figs {list $k $x}] \n]\n
        lassign [kit_problems [lreplace $kits end end [list $p $res $plant ""]]] pp
        if {[llength $pp] != 1 || ![string match "*$key: *" [lindex $pp 0]]} { fail "[lindex $p 0] [lindex $p 1]/[lindex $p 2] $key planted at $w against $v: the verdict over all runs gave [llength $pp] differences: $pp" }
    }
    note "a planted result, one figure one step off in its last digit either way among the [llength $kits]: that one difference"
    note "[llength $kits] runs ([join [lsort -unique [lmap k $kits {lindex $k 0 2}]] {, }]) of [llength [lsort -unique [lmap k $kits {lindex $k 0 0}]]] designs at typical and one extreme: $nfig figures the same to every printed digit ($nnan nan on both sides), [llength $cmds] runs with the kit's whole section in $dt s ($same decks the same as another's)"
}

# The differences of KITS ({pair tubias-result kit-result from} each, as test_models_kit_agree
# builds them) between tubias's section and the kit's: {problems figures nan-figures}
proc kit_problems {kits} {
    set probs {}
    set nfig 0
    set nnan 0
    foreach k $kits {
        lassign $k p res kres
        lassign $p name c bench
        lassign [res_compare $res $kres] pr n nan
        incr nfig $n
        incr nnan $nan
        foreach x $pr { lappend probs "$name $c/$bench: $x" }
    }
    return [list $probs $nfig $nnan]
}

# A device whose model tubias's section leaves out: in a copy of tubias_n4's netlists, the
# reference holds one diode (models_diodes) or one vpp capacitor (a legacy file), both ends on
# VSS. With tubias's section ngspice fails and the runner with it (an exit code, no result);
# with the kit's whole section the same deck runs: the device is the kit's.
proc test_models_lacking_model {} {
    set src [file join $::root build tubias_n4 netlist schematic]
    if {![file exists [file join $src tubias_ptat.spice]]} { fail "no netlists of tubias_n4 (test_short_form makes them)" }
    set design [file join $::root designs tubias_n4]
    foreach {tag line} {
        diode "XDplant VSS VSS sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4"
        vpp   "XCplant VSS VSS VSS sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield"
    } {
        set b [file join $::tbuild models lacking $tag]
        file delete -force $b
        file mkdir [file join $b netlist]
        file copy $src [file join $b netlist schematic]
        set f [file join $b netlist schematic tubias_ptat.spice]
        if {![regsub -line {^(\.subckt tubias_ptat .*)$} [slurp $f] "\\1\n$line" t]} { fail "tubias_ptat has no .subckt line" }
        spit $f $t
        lassign [run tclsh [file join $::root sim run.tcl] bench $design $b tt_27_nom ptat] rc out
        if {!$rc} { fail "$tag: the bench ran with a device whose model tubias's section lacks: $out" }
        if {[file exists [file join $b tt_27_nom ptat.res]]} { fail "$tag: the failed bench left a result" }
        set log [slurp [file join $b tt_27_nom ptat.log]]
        if {![regexp -line {^.*(unknown subckt|could not find|unable to find).*$} $log why]} { fail "$tag: ngspice's log names no missing model:\n$log" }
        # the kit's whole section: the same deck runs
        lassign [kit_deck [file join $b tt_27_nom ptat.spice] [file join $b kit] text] text kres
        spit [file join $b kit ptat.spice] $text
        run sh -c "cd [list [file join $b kit]] && ngspice -b ptat.spice > ptat.log 2>&1"
        if {[catch {res_figures $kres} figs]} { fail "$tag: with the kit's whole section the deck did not run either ($figs)" }
        note "$tag: tubias's section: the runner fails (ngspice: [string trim $why]); the kit's whole section: [dict size $figs] figures"
    }
}

# The kit's whole section as test_models_kit_agree loads it (its text, kit_models text) against
# its .lib line, which the benches loaded before: the op bench of every design at typical and at
# ss_0_low, the reference at typical, and the 4-load Monte Carlo of test_models_kit_agree's own
# run (30 runs: the draws follow the models' order), each with both: the same figures.
proc test_models_lib_line {} {
    set top [file join $::tbuild models libline]
    file delete -force $top
    set decks {}
    foreach d [lsort [glob -directory [file join $::root designs] -type d *]] {
        foreach c {tt_27_nom ss_0_low} { lappend decks [file join $::root build [file tail $d] $c op.spice] }
    }
    lappend decks [file join $::root build tubias_n4 tt_27_nom ptat.spice] [file join $::tbuild models run tubias_n4 tt_27_nom mc.spice]
    set cmds {}
    set outs {}
    foreach deck $decks {
        if {![file exists $deck]} { fail "no deck $deck (test_short_form and test_models_kit_agree make them)" }
        set tag [file join {*}[lrange [file split $deck] end-2 end-1]]
        foreach how {text lib} {
            set kdir [file join $top $how $tag]
            lassign [kit_deck $deck $kdir $how] text kres
            set bench [file rootname [file tail $deck]]
            spit [file join $kdir $bench.spice] $text
            lappend cmds [list sh -c "cd [list $kdir] && ngspice -b $bench.spice > $bench.log 2>&1"]
            dict lappend outs $deck $kres
        }
    }
    run_parallel $cmds
    set probs {}
    set nfig 0
    dict for {deck pair} $outs {
        lassign $pair t l
        lassign [res_compare $t $l] pr n
        incr nfig $n
        foreach x $pr { lappend probs "$deck: [string map {"tubias's section" "the section's text" "the kit's" "the .lib line's"} $x]" }
        # and both against tubias's section (the deck's own result)
        lassign [res_compare [file rootname $deck].res $l] pr
        foreach x $pr { lappend probs "$deck: $x" }
    }
    if {[llength $probs]} { fail "[llength $probs] differences:\n[join $probs \n]" }
    note "[dict size $outs] decks (op of every design at tt_27_nom and ss_0_low, ptat at tt_27_nom, the 4-load Monte Carlo): the kit's section by its .lib line, by its text and tubias's section give the same $nfig figures"
}
