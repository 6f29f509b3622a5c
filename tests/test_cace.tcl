# The CACE datasheets, one per block (the regulator pair, rows of spec/spec.tsv; the PTAT
# reference, the ptat_* rows of spec/ptat.tsv): made from the benches of sim/, held by CACE
# against the same limits as tubias's check, and the two agree on every row they share
# (short form, one design). The agreement check must catch a planted disagreement, both
# ways, for each block. A short fixed-seed Monte Carlo of the controlled and the
# uncontrolled OTA runs too.
# Needs the short form of tubias_n4 (test_short: its check tables check_short.tsv and
# check_ptat_short.tsv) and installs CACE (make -f mk/cace.mk venv).

lappend auto_path [file join $::root lib]
package require tubias
source [file join $::root datasheet agree.tcl]

# the configuration CI characterises: the smallest, whose benches run fastest
set ::cace_design tubias_n4
# its build tree: the one test_short fills (TUBIAS_CACE_BUILD: another, for a private run)
set ::cace_build [expr {[info exists ::env(TUBIAS_CACE_BUILD)] ? [file normalize $::env(TUBIAS_CACE_BUILD)] : [file join $::root build $::cace_design]}]

# CACE 2.13 was seen to stall (its own process spinning, no simulator running) with 5 jobs
# on 8 cores, and once with 2; the cause (sys.stdout swapped by parameter threads) is worked
# around by tubias::cace_command (test_cace_console_pinned). mk/cace.mk caps it the same way.
proc cace_jobs {} { return [expr {min([string trim [exec nproc]], 2)}] }

# The design CACE runs on: a copy of the configuration's folder (timestamps kept, docs/ left
# out) in this file's run folder, so that the pages cace_run.tcl writes into the design's docs/
# land there and never over the configuration's committed datasheet
proc cace_design_dir {} {
    set d [file join $::tbuild cace_designs $::cace_design]
    if {![file isdirectory $d]} {
        file mkdir [file dirname $d]
        lassign [run cp -a [file join $::root designs $::cace_design] $d] rc out
        if {$rc} { fail "could not copy the design for CACE: $out" }
        file delete -force [file join $d docs]
    }
    return $d
}

proc cace_venv {} {
    lassign [run make -C $::root -s -f mk/cace.mk venv] rc out
    if {$rc} { fail "make venv: $out" }
}

# The code blocks of a CACE template, as SPICE text, in the order of the file (the block
# before the DUT symbol, when there is one, then the rest of the bench)
proc template_code {sch} {
    set parts {}
    foreach {- v} [regexp -all -inline {value="((?:[^"\\]|\\.)*)"\}\n} $sch] {
        lappend parts [string map [list \\\\ \\ \\\" \" \\\{ \{ \\\} \}] $v]
    }
    if {![llength $parts]} { fail "template has no code block" }
    return [join $parts \n]
}

# Every row of a block (spec/spec.tsv's, spec/ptat.tsv's ptat_*) is in its datasheet, and each
# CACE bench is the bench of sim/: its code blocks, placeholders mapped back, are the
# committed designs/<name>/bench/ text without the DUT line (the template's symbol) and the
# end card, each include of the kit's section (tubias::cace_models_line) its .lib line.
proc test_cace_views_from_benches {} {
    foreach d [lsort [glob -directory [file join $::root designs] -type d *]] {
        set p [tubias::read_design $d]
        set v [tubias::cace_views $p]
        set ntpl 0
        foreach block [tubias::cace_dut_names] {
            set rows [lsearch -all -inline -glob -index 0 [lmap r [read_tsv [file join $::root spec [tubias::cace_dut $block spec]]] {list [dict get $r id] $r}] [tubias::cace_dut $block rows]]
            if {![llength $rows]} { fail "$block: no row of spec/[tubias::cace_dut $block spec]" }
            foreach form {full short} {
                set y [expr {$form eq "full" ? [dict get $v cace/$block.yaml] : [tubias::cace_yaml $p short {} $block]}]
                foreach r [lmap x $rows {lindex $x 1}] {
                    # a row whose bench the short form does not run (sim/corners.tcl: full_only)
                    set rb [lindex [split [dict get $r bench] :] 0]
                    if {$form eq "short" && $rb ne "layout" && ![llength [lmap c [dict get [tubias::cace_corners] short] {expr {[tubias::cace_bench_runs short $c $rb] ? $c : [continue]}}]]} { continue }
                    if {![regexp -line "^      [dict get $r id]:\$" $y] && ![regexp -line "^  [dict get $r id]:\$" $y] && ![regexp -line "^#   [dict get $r id]: " $y]} {
                        fail "[file tail $d]: row [dict get $r id] is not in the $form-form datasheet of $block"
                    }
                }
            }
            foreach bench [lsort -unique [lmap prm [tubias::cace_params full $block] {lindex $prm 1}]] {
                set f cace/templates/$bench.sch
                if {![dict exists $v $f]} { fail "[file tail $d]/$bench: no template $f" }
                set code [template_code [dict get $v $f]]
                if {[regexp {@[A-Z_]+@} $code ph]} { fail "[file tail $d]/$bench: template keeps $ph" }
                set map [list \
                    "CACE{PDK_ROOT}" @PDK_ROOT@ "CACE{corner}" @CORNER@ "CACE{temperature}" @TEMP@ "CACE{vdd}" @VDD@ \
                    "CACE{DUT_path}" @NETLIST@/$block.spice]
                dict for {cell path} [tubias::cace_dut $block netlists] { lappend map $path @NETLIST@/$cell.spice }
                lappend map \
                    "CACE{simpath}/CACE{filename}_CACE{N}.data" @RESULT@ "CACE{mc_runs}" @MC_RUNS@ "CACE{ptat_mc_runs}" @PTAT_MC_RUNS@ \
                    "CACE{vddc_tt}" @VDDC_TT@ "CACE{vssc_tt}" @VSSC_TT@ [tubias::cace_nodeset_token] @NODESET_TT@ \
                    [tubias::cace_opref_path] @OPREF@ \
                    "placeholders are filled per condition by CACE" "placeholders are filled per corner by sim/run.tcl" \
                    "set num_threads=1\n" ""
                # the kit's section, as tubias loads it from the folder cace_run.tcl fills: at
                # the condition rcorner for a bench with resistor corners, at nom for the others
                set rc [expr {[tubias::cace_bench_has_rcorners $bench] ? "CACE{rcorner}" : "nom"}]
                if {[regexp -line {^\.lib } [slurp [file join $d bench $bench.spice]]] && ![regexp -line {^\.include TUBIAS_MODELS/} $code]} { fail "[file tail $d]/$bench: the template loads no section through TUBIAS_MODELS" }
                if {$rc eq "nom" && [string match *CACE{rcorner}* $code]} {
                    fail "[file tail $d]/$bench: no resistor corner, but the template reads rcorner"
                }
                set map [concat [list \
                    [tubias::cace_models_line @CORNER@ $rc] ".lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@" \
                    [tubias::cace_models_line @CORNER@_mm $rc] ".lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@_mm"] $map]
                set back [string map $map $code]
                set sim [slurp [file join $d bench $bench.spice]]
                set sim [regsub -line "^X\\w+ .* $block\n" $sim ""]
                set sim [regsub {\.end\n$} $sim ""]
                # the whole block's lines (*@...: the block as one instance of its extraction,
                # which sim/ runs on an extraction) are not CACE's: its device under test is the
                # block's symbol
                set sim [regsub -all -line {^\*@.*\n} $sim ""]
                if {$back ne $sim} { fail "[file tail $d]/$bench: the CACE template is not the bench of sim/" }
                if {[regexp -line "^X\\w+ .* $block\$" [slurp [file join $d bench $bench.spice]]] && ![string match "*C {$block.sym}*" [dict get $v $f]]} {
                    fail "[file tail $d]/$bench: the template has no DUT symbol"
                }
                incr ntpl
            }
        }
        if {$ntpl != [llength [dict keys $v cace/templates/*]]} { fail "[file tail $d]: [llength [dict keys $v cace/templates/*]] templates, $ntpl of the datasheets' benches" }
        if {[file isdirectory [file join $d cace]]} {
            dict for {path text} $v {
                if {![file exists [file join $d $path]] || [slurp [file join $d $path]] ne $text} { fail "[file tail $d]: $path differs from the generator (make designs)" }
            }
        }
        note "[file tail $d]: [llength [dict keys $v cace/templates/*]] CACE templates are the benches of sim/; every row of [join [tubias::cace_dut_names] { and }] is in its datasheet"
    }
}

# CACE reads the datasheets (its own validator), full and short form, of every block
proc test_cace_datasheet_valid {} {
    cace_venv
    set p [tubias::read_design [file join $::root designs $::cace_design]]
    foreach block [tubias::cace_dut_names] {
        foreach form {full short} {
            set f [file join $::tbuild cace_valid ${block}_$form.yaml]
            spit $f [tubias::cace_yaml $p $form {} $block]
            lassign [run [file join $::root .venv bin python] -c "import sys; from cace.parameter import ParameterManager; m = ParameterManager(); sys.exit(1 if m.load_datasheet(sys.argv\[1\], False) or not m.get_datasheet()\['parameters'\] else 0)" $f] rc out
            if {$rc} { fail "CACE does not read the $form-form datasheet of $block: $out" }
        }
    }
    note "CACE reads the full- and short-form datasheets of [join [tubias::cace_dut_names] { and }]"
}

# Every figure CACE's benches wrote in CROOT's last run is sim/'s figure of that corner in
# BUILD (resistor corners included): returns {figures parameters}
proc cace_figures_match {croot b} {
    set run [lindex [lsort [glob -directory [file join $croot runs] -type d RUN_*]] end]
    set n 0
    set np 0
    foreach pdir [glob -directory [file join $run parameters] -type d *] {
        set pname [file tail $pdir]
        if {![regexp {^(\w+?)_((?:tt|ss|ff|sf|fs)_-?\d+_(?:low|nom|high)(?:_r[a-z]+)?)$} $pname -> bench corner]} { continue }
        set cres [file join $pdir run_0 ${bench}_0.data]
        set sres [file join $b $corner $bench.res]
        if {![file exists $cres] || ![file exists $sres]} { fail "$pname: missing $cres or $sres" }
        set sv {}
        foreach line [split [string trim [slurp $sres]] \n] { dict set sv [lindex $line 0] [lindex $line 1] }
        foreach line [split [string trim [slurp $cres]] \n] {
            lassign $line k x
            if {![dict exists $sv $k]} { fail "$pname: $k is not in sim/'s result" }
            set y [dict get $sv $k]
            # a figure that does not exist is nan on both sides (Tcl reads "nan" as a double)
            if {[string match -nocase *nan* $x] || [string match -nocase *nan* $y]} {
                if {![string match -nocase *nan* $x] || ![string match -nocase *nan* $y]} { fail "$pname: $k is '$x' in CACE, '$y' in sim/" }
            } elseif {[string is double -strict $x] && [string is double -strict $y]} {
                if {abs($x - $y) > 1e-6 * max(abs($x), abs($y), 1e-12)} { fail "$pname: $k is $x in CACE, $y in sim/" }
            } elseif {$y ne "nan"} { fail "$pname: $k is '$x' in CACE, $y in sim/" }
            incr n
        }
        incr np
    }
    return [list $n $np]
}

# CACE runs with its console pinned to the real stdout (tubias::cace_command): CACE's
# CustomPrint, put back out of order by two parameter threads, stays as sys.stdout; a log line
# then hangs CACE when its console follows sys.stdout, and passes with the console pinned.
# The race is played here in one thread, in the order the threads can take.
proc test_cace_console_pinned {} {
    cace_venv
    set cmd [tubias::cace_command $::root]
    set race [join {
        "from cace.logging import info"
        "class CustomPrint:"
        "    def __enter__(self):"
        "        self._stdout = sys.stdout"
        "        sys.stdout = self"
        "    def __exit__(self, *a):"
        "        sys.stdout = self._stdout"
        "    def write(self, text):"
        "        if text.rstrip():"
        "            info(text.rstrip())"
        "    def flush(self):"
        "        self._stdout.flush()"
        "    def __getattr__(self, attr):"
        "        return getattr(self._stdout, attr)"
        "a, b = CustomPrint(), CustomPrint()"
        "a.__enter__(); b.__enter__(); a.__exit__(); b.__exit__()"
        "assert isinstance(sys.stdout, CustomPrint)"
        "info('a log line after the race')"
        "sys.__stderr__.write('tubias-race-done\\n')"
    } \n]
    set code [lindex $cmd 2]
    set n [regsub {from cace\.cace_cli import cli\n.*$} $code $race pinned]
    if {!$n} { fail "tubias::cace_command changed shape" }
    # unpinned, the log line is not written (it would hang): the script says where the console
    # writes after the race, which is what hangs it (the CustomPrint left as sys.stdout, whose
    # write logs again under the logger's lock)
    set unpinned [regsub -line {^cace_logger\.console\.file = .*$} $pinned "pass"]
    set probe "sys.__stderr__.write('tubias-console-writes-to %s %s\\n' % (type(cace_logger.console.file).__name__, cace_logger.console.file is sys.__stdout__))"
    set unpinned [string map [list "info('a log line after the race')" $probe] $unpinned]
    if {[string first $probe $unpinned] < 0} { fail "the race script changed shape" }
    # The verdicts are read from what each script prints, never from the time it took. The
    # pinned script writes its log line and ends; 600 s is only a guard against a hang, and a
    # script it ends fails the test.
    lassign [run timeout 600 [lindex $cmd 0] -c $pinned] rc out
    if {$rc || ![string match *tubias-race-done* $out]} { fail "with the console pinned, a log line after the race did not pass (exit $rc): $out" }
    lassign [run timeout 600 [lindex $cmd 0] -c $unpinned] rc out
    if {$rc || ![regexp {tubias-console-writes-to (\w+) (\w+)} $out -> cls same]} { fail "the unpinned race did not say where the console writes (exit $rc): $out" }
    if {$cls ne "CustomPrint" || $same ne "False"} { fail "unpinned, after the race CACE's console writes to $cls (sys.__stdout__: $same): the race no longer leaves CustomPrint as the console's file, and the pin may no longer be needed" }
    note "after the race a log line passes with CACE's console pinned; unpinned the console writes to the CustomPrint left as sys.stdout, whose write logs again (the hang)"
}

# CACE on the schematic, short form, beside tubias's check of the same form: every shared
# row gives the same verdict, and every figure CACE's benches wrote is sim/'s figure.
proc test_cace_agrees_with_check {} {
    cace_venv
    set d [cace_design_dir]
    set b $::cace_build
    set chk [file join $b check_short.tsv]
    if {![file exists $chk]} { fail "no check table $chk: run test_short first" }
    set jobs [cace_jobs]
    set t0 [clock seconds]
    lassign [run tclsh [file join $::root datasheet cace_run.tcl] $d $b short $jobs] rc out
    set dt [expr {[clock seconds] - $t0}]
    puts $out
    if {$rc} { fail "cace_run failed or CACE and the check disagree" }
    set table [tubias::read_tsv [file join $b cace_short agree.tsv]]
    set shared [llength [lsearch -all -exact [lmap r $table {dict get $r agree}] yes]]
    if {$shared < 30} { fail "only $shared rows compared" }
    # the numbers: each CACE run's result lines against sim/run.tcl's result of that corner
    lassign [cace_figures_match [file join $b cace_short] $b] n -
    note "CACE and tubias's check agree on $shared rows; $n figures identical to sim/'s; CACE short form in $dt s on $jobs jobs"
}

# What stops cace_run.tcl, each with its sentence and exit 1: CACE that exits other than 0 (it
# could not run), CACE that made no run folder or wrote no summary, and no check table of the
# same form to hold its verdicts against. The procs on their own, then the script itself, a
# copy of it with a deliberate test bug: CACE replaced by a small shell script of the test's
# (exit 3; a run folder without its summary; the summary of the real run above), run on a copy
# of the build tree with and without its check table.
proc test_cace_run_gates {} {
    cace_venv
    set dir [file join $::tbuild cace_gates]
    file delete -force $dir
    # the procs
    set r [file join $dir procs]
    file mkdir [file join $r runs RUN_1]
    foreach {what status summary want} {
        "a run with its summary" 0 1 {}
        "exit 3" 3 1 {*exited with 3*}
        "killed" {CHILDKILLED 123 SIGKILL} 1 {*exited with CHILDKILLED 123 SIGKILL*}
        "no summary" 0 0 {*wrote no summary*}
    } {
        file delete -force [file join $r runs RUN_1 summary.md]
        if {$summary} { spit [file join $r runs RUN_1 summary.md] "|x|\n" }
        set p [tubias::agree::run_problems $status $r]
        if {$want eq "" ? [llength $p] : ![string match $want [join $p {; }]]} { fail "run_problems, $what: '[join $p {; }]'" }
    }
    if {![string match "*no run folder*" [join [tubias::agree::run_problems 0 [file join $dir none]]]]} { fail "run_problems: no run folder passed" }
    if {![catch {tubias::agree::check_table [file join $dir none] schematic "" short} m] || ![string match "no check table *" $m]} { fail "check_table: a missing table of the schematic was '$m'" }
    if {![catch {tubias::agree::check_table [file join $dir none] pex ptat short} m] || ![string match "*check_cx_ptat_short.tsv*" $m]} { fail "check_table: a missing table of the extraction was '$m'" }
    if {[tubias::agree::check_table [file join $dir none] rcx "" short] ne ""} { fail "check_table: CACE's own extraction has a check table" }
    # the script: a root of links to the project, with cace_run.tcl copied and CACE replaced
    set summaries [lsort [glob -nocomplain [file join $::cace_build cace_short runs RUN_* summary.md]]]
    if {![llength $summaries]} { fail "no summary of CACE's short form in [file join $::cace_build cace_short]: run test_cace_agrees_with_check first" }
    set root [file join $dir root]
    file mkdir [file join $root datasheet]
    foreach e {lib spec sim check designs .venv} { file link -symbolic [file join $root $e] [file join $::root $e] }
    file link -symbolic [file join $root datasheet agree.tcl] [file join $::root datasheet agree.tcl]
    set text [slurp [file join $::root datasheet cace_run.tcl]]
    set from {set cace [tubias::cace_command $root]}
    if {[string first $from $text] < 0} { fail "cace_run.tcl no longer builds CACE's command by '$from'" }
    set fake [file join $dir fake_cace.sh]
    set text [string map [list $from "set cace \[list sh [list $fake]\]"] $text]
    spit [file join $root datasheet cace_run.tcl] "# A DELIBERATE TEST BUG (tests/test_cace.tcl, test_cace_run_gates): this copy of\n# datasheet/cace_run.tcl runs the test's shell script in place of CACE.\n$text"
    set build [file join $dir build]
    set croot [file join $build cace_short]
    set cases [list \
        "CACE that exits 3" "echo planted: CACE cannot start; exit 3" 1 {*CACE exited with 3: it could not run*} \
        "CACE without a summary" "mkdir -p [list $croot/runs/RUN_1]; exit 0" 1 {*CACE wrote no summary.md*} \
        "no check table" "mkdir -p [list $croot/runs/RUN_1] && cp [list [lindex $summaries end]] [list $croot/runs/RUN_1/summary.md]" 1 {*no check table * to hold CACE's verdicts against*} \
        "its summary and the check table" "mkdir -p [list $croot/runs/RUN_1] && cp [list [lindex $summaries end]] [list $croot/runs/RUN_1/summary.md]" 0 {*agree on every row they share*}]
    set seen {}
    foreach {what script want_rc want} $cases {
        file delete -force $build
        file mkdir $build
        file copy [file join $::cace_build netlist] [file join $build netlist]
        # the operating points the templates read (the typical one; the start-up's at each of
        # its corners), so that the script runs no op bench of its own
        foreach f [glob -directory $::cace_build */op.res */op.nodeset] {
            set c [file tail [file dirname $f]]
            file mkdir [file join $build $c]
            file copy $f [file join $build $c [file tail $f]]
        }
        if {$what eq "its summary and the check table"} { file copy [file join $::cace_build check_short.tsv] $build }
        spit $fake "# test_cace_run_gates: in place of CACE\n$script\n"
        lassign [run tclsh [file join $root datasheet cace_run.tcl] [cace_design_dir] $build short 1] rc out
        if {$rc != $want_rc || ![string match $want $out]} { fail "cace_run.tcl, $what: exit $rc, expected $want_rc with '$want':\n$out" }
        lappend seen "$what: exit $rc"
    }
    note "run_problems and check_table on their own; cace_run.tcl with CACE replaced: [join $seen {; }]"
}

# The agreement check must see a disagreement: (1) CACE given a tighter limit than the
# check's (ipair ≤ 200 nA, the pair draws ~225 nA) fails the row; (2) a check table with a
# flipped verdict (iload FAIL) against CACE's real verdicts.
proc test_cace_agreement_catches_planted {} {
    cace_venv
    set b $::cace_build
    set croot [file join $b cace_short]
    set chk [tubias::read_tsv [file join $b check_short.tsv]]
    set good [tubias::read_tsv [file join $croot verdicts.tsv]]
    if {![llength $good]} { fail "no CACE verdicts: run test_cace_agrees_with_check first" }
    # (2) flipped check verdict
    set flipped [lmap r $chk {expr {[dict get $r row] eq "iload" ? [dict set r verdict FAIL] : $r}}]
    lassign [tubias::agree::compare $good $flipped] - bad
    if {$bad ne "iload"} { fail "a check table with iload flipped to FAIL gave disagreements '$bad', expected iload" }
    # (1) CACE with a planted limit, on the op benches only
    set y [slurp [file join $croot cace tubias_pair.yaml]]
    set n [regsub -all {(\n      ipair:\n(?:        [^\n]*\n)*?        maximum:\n          value: )300} $y {\1200} planted]
    if {$n == 0} { fail "could not plant the ipair limit" }
    set yp [file join $croot cace tubias_pair_planted.yaml]
    spit $yp $planted
    set rdir [file join $::tbuild cace_planted_runs]
    file delete -force $rdir
    lassign [run {*}[tubias::cace_command $::root] $yp --source schematic --jobs [cace_jobs] --no-progress-bar --nofail --run-path $rdir -p op_* --no-plot] rc out
    set sum [glob -nocomplain [file join $rdir RUN_* summary.md]]
    if {![llength $sum]} { fail "CACE made no summary for the planted datasheet: $out" }
    set p [tubias::read_design [file join $::root designs $::cace_design]]
    set order [tubias::cace_order short]
    set verdicts [lmap r [tubias::agree::summary_rows [slurp [lindex $sum 0]] $order] {
        dict create parameter [lindex $r 0] row [lindex $r 1] min [lindex $r 2] typ [lindex $r 3] max [lindex $r 4] status [lindex $r 5]
    }]
    lassign [tubias::agree::compare $verdicts $chk] - bad
    if {$bad ne "ipair"} { fail "CACE with ipair ≤ 200 nA gave disagreements '$bad', expected ipair" }
    note "caught: CACE failing ipair under a planted 200 nA limit; a check table with iload flipped"
}

# The PTAT reference's datasheet on the schematic, short form, beside tubias's check of the
# same netlist (check/check.tcl spec/ptat.tsv: check_ptat_short.tsv): every ptat_* row gives
# the same verdict, and every figure CACE's benches wrote is sim/'s, at the resistor corners
# too (CACE selects the resistor's parameter file by the condition rcorner).
proc test_cace_ptat_agrees_with_check {} {
    cace_venv
    set d [cace_design_dir]
    set b $::cace_build
    set chk [file join $b check_ptat_short.tsv]
    if {![file exists $chk]} { fail "no check table $chk: run test_short first" }
    set jobs [cace_jobs]
    set t0 [clock seconds]
    lassign [run tclsh [file join $::root datasheet cace_run.tcl] --block tubias_ptat $d $b short $jobs] rc out
    set dt [expr {[clock seconds] - $t0}]
    puts $out
    if {$rc} { fail "cace_run failed or CACE and the check disagree" }
    set croot [file join $b cace_ptat_short]
    set table [tubias::read_tsv [file join $croot agree.tsv]]
    # every ptat_* row that the short form measures: not the layout's (area, which tubias's check
    # reads from the layout flow) nor those of a bench the short form does not run (sim/corners.tcl
    # full_only: the process Monte Carlo)
    set shortc [dict get [tubias::cace_corners] short]
    set mine [lmap r [tubias::cace_rows tubias_ptat] {expr {[dict get $r cbench] ne "layout" && [llength [lmap c $shortc {expr {[tubias::cace_bench_runs short $c [dict get $r cbench]] ? $c : [continue]}}]] ? [dict get $r id] : [continue]}}]
    set shared [lmap r $table {expr {[dict get $r agree] eq "yes" ? [dict get $r row] : [continue]}}]
    if {[lsort $shared] ne [lsort $mine]} { fail "CACE and the check share rows '$shared', expected every ptat_* row of the short form: $mine" }
    # the resistor corners of the short form ran, and gave sim/'s figures
    set rc_params [lmap prm [tubias::cace_params short tubias_ptat] {expr {[llength [lindex $prm 2]] > 4 && [lindex $prm 2 4] ne "nom" ? [lindex $prm 0] : [continue]}}]
    if {![llength $rc_params]} { fail "the short form of tubias_ptat has no resistor corner" }
    set run [lindex [lsort [glob -directory [file join $croot runs] -type d RUN_*]] end]
    foreach prm $rc_params {
        if {![file isdirectory [file join $run parameters $prm]]} { fail "CACE did not run $prm" }
    }
    lassign [cace_figures_match $croot $b] n np
    if {$np != [llength [tubias::cace_params short tubias_ptat]]} { fail "$np CACE parameters compared with sim/, the datasheet has [llength [tubias::cace_params short tubias_ptat]]" }
    note "tubias_ptat: CACE and tubias's check agree on [llength $shared] rows; $n figures of $np parameters identical to sim/'s (resistor corners: [join $rc_params {, }]); CACE short form in $dt s on $jobs jobs"
}

# The PTAT reference's agreement check must see a disagreement: (1) CACE given a tighter
# limit than the check's, ptat_own ≤ 21 nA (the check holds ≤ 26), run on one parameter,
# fs_80_high_rlow, where the reference draws 22.3 nA of its own: CACE fails the row, the
# check passes it. At fs_80_high with the nominal resistor it draws 19.0 nA, so this is
# caught only if CACE really runs the low resistor corner. (2) a check table with a flipped
# verdict (ptat_target FAIL) against CACE's real verdicts.
proc test_cace_ptat_agreement_catches_planted {} {
    cace_venv
    set b $::cace_build
    set croot [file join $b cace_ptat_short]
    set chk [tubias::read_tsv [file join $b check_ptat_short.tsv]]
    set good [tubias::read_tsv [file join $croot verdicts.tsv]]
    if {![llength $good]} { fail "no CACE verdicts: run test_cace_ptat_agrees_with_check first" }
    # (2) flipped check verdict
    set flipped [lmap r $chk {expr {[dict get $r row] eq "ptat_target" ? [dict set r verdict FAIL] : $r}}]
    lassign [tubias::agree::compare $good $flipped] - bad
    if {$bad ne "ptat_target"} { fail "a check table with ptat_target flipped to FAIL gave disagreements '$bad', expected ptat_target" }
    # (1) CACE with a planted limit, on the low-resistor corner of the ptat bench only
    set pname ptat_fs_80_high_rlow
    if {$pname ni [lmap prm [tubias::cace_params short tubias_ptat] {lindex $prm 0}]} { fail "the short form has no parameter $pname (sim/corners.tcl res_short changed: choose another)" }
    set y [slurp [file join $croot cace tubias_ptat.yaml]]
    set n [regsub -all {(\n      ptat_own:\n(?:        [^\n]*\n)*?        maximum:\n          value: )26} $y {\121} planted]
    if {$n == 0} { fail "could not plant the ptat_own limit" }
    set yp [file join $croot cace tubias_ptat_planted.yaml]
    spit $yp $planted
    set rdir [file join $::tbuild cace_ptat_planted_runs]
    file delete -force $rdir
    lassign [run {*}[tubias::cace_command $::root] $yp --source schematic --jobs [cace_jobs] --no-progress-bar --nofail --run-path $rdir -p $pname --no-plot] rc out
    set sum [glob -nocomplain [file join $rdir RUN_* summary.md]]
    if {![llength $sum]} { fail "CACE made no summary for the planted datasheet: $out" }
    set verdicts [lmap r [tubias::agree::summary_rows [slurp [lindex $sum 0]] [tubias::cace_order short tubias_ptat]] {
        dict create parameter [lindex $r 0] row [lindex $r 1] min [lindex $r 2] typ [lindex $r 3] max [lindex $r 4] status [lindex $r 5]
    }]
    # the one parameter that ran: the others CACE skipped (a row's verdict mixing Pass and
    # Skip is an error to agree.tcl, rightly: CACE held it at some corners only)
    set verdicts [lmap v $verdicts {expr {[dict get $v parameter] eq $pname ? $v : [continue]}}]
    if {[lsort -unique [lmap v $verdicts {lindex [dict get $v status] 0}]] ni {Pass Fail {Fail Pass}}} { fail "the planted run of $pname gave statuses [lsort -unique [lmap v $verdicts {dict get $v status}]]" }
    lassign [tubias::agree::compare $verdicts $chk] - bad
    if {$bad ne "ptat_own"} { fail "CACE with ptat_own ≤ 21 nA at $pname gave disagreements '$bad', expected ptat_own" }
    note "caught: CACE failing ptat_own under a planted 21 nA limit at $pname; a check table with ptat_target flipped"
}

# A short fixed-seed Monte Carlo of the controlled and the uncontrolled OTA: the regulator
# holds the load current against process (global draws: the controlled OTA's offset stays
# far below its mismatch value), every run gives every figure.
proc test_cace_short_monte_carlo {} {
    set d [file join $::root designs $::cace_design]
    set b [file join $::tbuild char_short $::cace_design]
    file delete -force $b
    set jobs [string trim [exec nproc]]
    set t0 [clock seconds]
    # 4 of the 20 runs of each kind (2 per batch) run the slew transient, ten times a run's cost
    lassign [run tclsh [file join $::root datasheet characterise.tcl] $d $b $jobs 20 2 mc 4] rc out
    set dt [expr {[clock seconds] - $t0}]
    puts $out
    if {$rc} { fail "characterise failed" }
    foreach kind {process mismatch} {
        set rows {}
        foreach f [glob -directory [file join $b char tt_27_nom] mc_${kind}_*.res.runs] {
            foreach line [split [string trim [slurp $f]] \n] { lappend rows [lrange $line 1 end] }
        }
        if {[llength $rows] != 20} { fail "$kind: [llength $rows] runs, expected 20" }
        set nslew 0
        foreach r $rows {
            foreach x [lrange $r 0 11] { if {$x >= 1e98} { fail "$kind: a run without a figure: $r" } }
            set sl [lrange $r 12 13]
            if {[lindex $sl 0] < 1e98 && [lindex $sl 1] < 1e98} { incr nslew } elseif {[lindex $sl 0] < 1e98 || [lindex $sl 1] < 1e98} { fail "$kind: a run with one slew only: $r" }
        }
        if {$nslew != 4} { fail "$kind: $nslew runs measured the slew, expected 4" }
        foreach i {0 1 4} name {iload_c iload_u vos_c} {
            set xs [lmap r $rows {lindex $r $i}]
            set mu [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
            set var 0.0
            foreach x $xs { set var [expr {$var + ($x - $mu) ** 2}] }
            set s($kind,$name) [expr {sqrt($var / ([llength $xs] - 1))}]
            set m($kind,$name) $mu
        }
    }
    set rc [expr {$s(process,iload_c) / $m(process,iload_c)}]
    set ru [expr {$s(process,iload_u) / $m(process,iload_u)}]
    if {$rc * 5 > $ru} { fail "process: load current σ/µ controlled [format %.3g $rc], uncontrolled [format %.3g $ru]: the regulator does not hold it" }
    if {$s(process,vos_c) > 0.2 * $s(mismatch,vos_c)} { fail "process-only offset σ [format %.3g $s(process,vos_c)] mV against mismatch [format %.3g $s(mismatch,vos_c)] mV: the process draw is per device" }
    note "20 + 20 runs in $dt s on $jobs jobs; process-only load current σ/µ [format %.2g [expr {100 * $rc}]] % controlled, [format %.2g [expr {100 * $ru}]] % uncontrolled"
}

# The rendered datasheet (docs/, written by make datasheet) survives a regeneration with the
# same parameters and goes with a changed design, whose datasheet it no longer describes.
proc test_cace_docs_follow_parameters {} {
    set d [file join $::tbuild cace_docs d]
    file delete -force [file dirname $d]
    set gen [list tclsh [file join $::root bin tubias] --iref 1n --nload 4 --wpass 2u --cmiller 4p --layout no --out $d]
    lassign [run {*}$gen] rc out
    if {$rc} { fail "generate: $out" }
    spit [file join $d docs datasheet.md] "planted\n"
    lassign [run {*}$gen] rc out
    if {$rc} { fail "regenerate: $out" }
    if {![file exists [file join $d docs datasheet.md]] || [slurp [file join $d docs datasheet.md]] ne "planted\n"} { fail "docs/ lost on a regeneration with the same parameters" }
    lassign [run {*}[lreplace $gen 5 5 5]] rc out
    if {$rc} { fail "regenerate with nload 5: $out" }
    if {[file exists [file join $d docs]]} { fail "docs/ of the 4-load design kept in the 5-load one" }
    note "docs/ kept with the same parameters, dropped when nload changes"
}
