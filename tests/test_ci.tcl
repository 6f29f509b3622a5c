# CI as a new machine runs it: .ci/check-tools stops with a sentence naming what is missing,
# and the cheap part of the suite passes with the environment cleared to PATH and PDK_ROOT (no
# locale, so Tcl's system encoding is ISO 8859-1, and an empty HOME).

# a folder of links to the programs NAMES, found on the PATH (a PATH without the others)
proc ci_bin {dir names} {
    file delete -force $dir
    file mkdir $dir
    foreach n $names {
        set p [lindex [auto_execok $n] 0]
        if {$p eq ""} { fail "$n is not on the PATH to link" }
        # a version manager's shim needs its own PATH: link the interpreter it runs
        if {$n eq "python3"} { lassign [run python3 -c "import sys; print(sys.executable)"] rc p }
        file link -symbolic [file join $dir $n] $p
    }
    return $dir
}

# .ci/check-tools on a changed PATH or kit: every tool there passes; a PATH without ngspice,
# no PDK_ROOT, a kit without its model library, a python3 without venv and one without tkinter
# each stop it with the sentence that names them
proc test_ci_tool_check {} {
    set dir [file join $::tbuild ci]
    set script [file join $::root .ci check-tools]
    if {![file exists $script]} { fail ".ci/check-tools is missing" }
    set shell {bash sh grep sed tr env dirname}
    set tools {tclsh make git ngspice xschem magic netgen klayout python3}
    set all [ci_bin [file join $dir all] [concat $shell $tools]]
    set nongspice [ci_bin [file join $dir nongspice] [concat $shell [lsearch -all -inline -not $tools ngspice]]]
    # a python3 whose venv module is missing: a stand-in that gives its version and fails imports
    set nopy [ci_bin [file join $dir novenv] [concat $shell [lsearch -all -inline -not $tools python3]]]
    spit [file join $nopy python3] "#!/bin/sh\nif \[ \"\$1\" = --version \]; then echo 'Python 3.99.0'; exit 0; fi\nexit 1\n"
    file attributes [file join $nopy python3] -permissions 0755
    # a python3 without tkinter: the real one, but an import of tkinter fails
    set notk [ci_bin [file join $dir notk] [concat $shell [lsearch -all -inline -not $tools python3]]]
    lassign [run python3 -c "import sys; print(sys.executable)"] rc realpy
    spit [file join $notk python3] "#!/bin/sh\ncase \"\$*\" in *tkinter*) exit 1;; esac\nexec [list $realpy] \"\$@\"\n"
    file attributes [file join $notk python3] -permissions 0755
    set emptykit [file join $dir emptykit]
    file mkdir $emptykit
    set pdk $::env(PDK_ROOT)
    set seen {}
    foreach {what path kit rcwant pattern} [list \
        "every tool and the kit" $all $pdk 0 {*ngspice  ngspice-*} \
        "a PATH without ngspice" $nongspice $pdk 1 {*CI: ngspice is not on the PATH: tubias needs it for every bench.*CI: stopped*} \
        "a python3 without venv" $nopy $pdk 1 {*python3 (*) has no venv module with ensurepip*} \
        "a python3 without tkinter" $notk $pdk 1 {*python3 (*) has no tkinter*} \
        "no PDK_ROOT" $all "" 1 {*CI: PDK_ROOT is not set*} \
        "a kit without its model library" $all $emptykit 1 {*the kit has no $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice*}] {
        set envl [list env -i PATH=$path HOME=[file join $dir home]]
        if {$kit ne ""} { lappend envl PDK_ROOT=$kit }
        lassign [run {*}$envl bash $script] rc out
        if {$rc != $rcwant || ![string match $pattern $out]} { fail "$what: .ci/check-tools exited $rc, expected $rcwant and '$pattern':\n$out" }
        lappend seen "$what: exit $rc"
    }
    note [join $seen {; }]
}

# The cheap tests in a copy of the work tree (its tracked files), run with the environment
# cleared to PATH and PDK_ROOT: no LANG (Tcl's system encoding is then ISO 8859-1) and a new
# empty HOME. Each must pass there as here.
proc test_ci_cleared_environment {} {
    set dir [file join $::tbuild ci_env]
    file delete -force $dir
    set tree [file join $dir tree]
    lassign [run git -C $::root ls-files --cached --others --exclude-standard] rc files
    if {$rc} { fail "git ls-files: $files" }
    foreach f [split $files \n] {
        if {$f eq "" || ![file exists [file join $::root $f]]} { continue }
        file mkdir [file dirname [file join $tree $f]]
        # a file of the build's that another test file removes meanwhile (CACE's pages in a
        # design's docs/, tests/run.tcl runs the files side by side) is not copied; any other
        # file that cannot be copied fails the test
        if {[catch {file copy [file join $::root $f] [file join $tree $f]} msg] && [file exists [file join $::root $f]]} { fail "copying $f: $msg" }
    }
    # the specification's text beside the tree, as beside the repository
    file link -symbolic [file join $dir shared] [file normalize [file join $::root .. shared]]
    # the project's Python for the datasheet's tables (made by make venv; never installed here)
    if {[file isdirectory [file join $::root .venv]]} { file link -symbolic [file join $tree .venv] [file join $::root .venv] }
    file mkdir [file join $dir home]
    set envl [list env -i PATH=$::env(PATH) PDK_ROOT=$::env(PDK_ROOT) HOME=[file join $dir home]]
    # the condition is real: no locale, so Tcl reads in ISO 8859-1 unless told otherwise
    lassign [run {*}$envl tclsh << {puts [encoding system]}] rc enc
    if {[string trim $enc] eq "utf-8"} { fail "with the environment cleared Tcl's system encoding is already UTF-8: the test shows nothing" }
    # the tests that read the spec tables' signs, write or compare generated text, or take
    # a folder's name with letters beyond ASCII (the generator's own input tests but the
    # slowest, which draw layouts)
    set cheap {test_spec test_unmet test_check test_measures test_tables test_regen
               test_bad_inputs test_existing_folder test_out_unusual_legal test_name test_internal_error
               test_bounds_iref test_bounds_wpass test_bounds_nload test_bounds_cmiller test_bounds_pass}
    set t0 [clock seconds]
    lassign [run {*}$envl tclsh [file join $tree tests run.tcl] {*}$cheap] rc out
    set last [lindex [split [string trimright $out] \n] end]
    if {$rc || ![regexp {^(\d+) passed, 0 failed$} $last -> n]} {
        fail "the cheap tests with the environment cleared (system encoding [string trim $enc]): exit $rc, '$last':\n[join [lsearch -all -inline -regexp [split $out \n] {^(-- |   FAIL)}] \n]"
    }
    note "with only PATH and PDK_ROOT (Tcl's system encoding [string trim $enc], HOME empty): $n tests ([join $cheap {, }]) pass in a copy of the tree ([expr {[clock seconds] - $t0}] s)"
}

# The runner's own verdicts (tests/run.tcl), on a copy of it whose list of files is replaced by
# planted ones (a deliberate test bug: the copy's ::test_files and ::needs name the files below):
# a test that fails, a file whose process ends in the middle of a test, a file whose process exits
# other than its verdicts say, a name that is neither a file nor a test, files whose needs wait on
# one another, and a file of the list that is missing each fail the run; a file that needs another's test starts only once that test has its
# verdict; the runner prints each test's time and each file's sum, and the sums add up.
proc ci_runner_copy {dir files needs} {
    file delete -force $dir
    foreach d {tests lib/tubias check spec} { file mkdir [file join $dir $d] }
    file copy [file join $::root tests lib.tcl] [file join $dir tests lib.tcl]
    file copy [file join $::root lib tubias files.tcl] [file join $dir lib tubias files.tcl]
    file copy [file join $::root check unmet.tcl] [file join $dir check unmet.tcl]
    file copy [file join $::root spec unmet.tsv] [file join $dir spec unmet.tsv]
    set t [slurp [file join $::root tests run.tcl]]
    # each of the two settings, from its line to the line that closes its braces
    foreach {var value} [list test_files $files needs $needs] {
        set a [string first "\nset ::$var \{" $t]
        if {$a < 0} { fail "tests/run.tcl has no 'set ::$var' to plant in" }
        set b $a
        while {[set b [string first "\}\n" $t [expr {$b + 1}]]] >= 0 && ![info complete [string range $t $a $b]]} {}
        if {$b < 0} { fail "tests/run.tcl: 'set ::$var' does not close" }
        set t [string replace $t $a $b "\n# DELIBERATE TEST BUG (tests/test_ci.tcl, test_ci_runner_verdicts): the planted files\nset ::$var [list $value]"]
    }
    spit [file join $dir tests run.tcl] "# DELIBERATE TEST BUG (tests/test_ci.tcl, test_ci_runner_verdicts): a copy that runs planted test files\n$t"
    return [file join $dir tests run.tcl]
}

proc test_ci_runner_verdicts {} {
    set dir [file join $::tbuild runner]
    set files {test_pa test_pb test_pc test_pd test_pe}
    set needs {test_pb {test_pa:test_pa_first}}
    set rt [ci_runner_copy $dir $files $needs]
    # test_pa: its first test leaves a mark after a pause, its second fails; test_pb needs the
    # first's mark; test_pc's process ends inside its second test; test_pd's tests pass (the first
    # waits for a child that keeps a processor busy) but its process exits 5; test_pe's test fails
    # but its process exits 0
    set mark [file join $dir mark]
    spit [file join $dir tests test_pa.tcl] "proc test_pa_first {} { after 1500; spit [list $mark] {done} }\nproc test_pa_second {} { fail {planted failure} }\n"
    spit [file join $dir tests test_pb.tcl] "proc test_pb_reads {} { if {!\[file exists [list $mark]\]} { fail {started before test_pa_first ended} } }\n"
    spit [file join $dir tests test_pc.tcl] "proc test_pc_first {} {}\nproc test_pc_ends {} { exit 0 }\nproc test_pc_after {} {}\n"
    # The busy child counts to a fixed number and writes the processor time it used (its own
    # /proc/self/stat, in the system's clock ticks), whatever else the machine is doing; the test
    # starts it beside a second command in the background, as tubias::run_parallel starts them
    set busy [file join $dir busy]
    set child {for {set i 0} {$i < 4000000} {incr i} {}; set f [open /proc/self/stat]; set st [read $f]; close $f; set st [string range $st [string last ) $st]+2 end]; puts [expr {([lindex $st 11] + [lindex $st 12]) / double([exec getconf CLK_TCK])}]}
    spit [file join $dir tests test_pd.tcl] "proc test_pd_busy {} { lassign \[lindex \[run_parallel \[list \[list [list [info nameofexecutable]] << [list $child]\] \[list true\]\]\] 0\] rc cpu; spit [list $busy] \$cpu }\nproc test_pd_exits {} { rename ::exit ::exit_real; proc ::exit {args} { ::exit_real 5 } }\n"
    spit [file join $dir tests test_pe.tcl] "proc test_pe_fails {} { rename ::exit ::exit_real; proc ::exit {args} { ::exit_real 0 }; fail {planted failure} }\n"
    set seen {}
    # the whole list, two files at a time: 5 tests pass; test_pa_second, test_pc_ends and
    # test_pc_after (no verdict), test_pd's exit, test_pe_fails and test_pe's exit fail
    lassign [run tclsh $rt -j 2] rc out
    set last [lindex [split [string trimright $out] \n] end]
    if {$rc == 0 || $last ne "5 passed, 6 failed"} { fail "the planted files: exit $rc, '$last' (expected 5 passed, 6 failed):\n$out" }
    foreach want {test_pa_second test_pc_ends test_pc_after test_pd:exit test_pe_fails test_pe:exit} {
        if {![regexp -line "^tests FAILED: .*\\m[string map {: \\:} $want]\\M" $out]} { fail "the run does not name $want among its failures:\n$out" }
    }
    foreach want {{test_pc_after * FAIL: no verdict} {FAIL: the file's process exited 5, where its verdicts say 0} {FAIL: the file's process exited 0, where its verdicts say 1}} {
        if {![string match "*$want*" $out]} { fail "the summary does not say '$want':\n$out" }
    }
    # each test's time and processor time, and each file's sums: its tests' times added up
    foreach f $files {
        if {![regexp -line "^  $f +(\[0-9.\]+) +(\[0-9.\]+)$" $out -> sum csum]} { fail "no sum line for $f:\n$out" }
        set tsum 0.0
        set tcsum 0.0
        foreach {- - s c} [regexp -all -inline -line "^    (${f}_\\w+) +(\[0-9.\]+) +(\[0-9.\]+) +(?:pass|FAIL)" $out] { set tsum [expr {$tsum + $s}]; set tcsum [expr {$tcsum + $c}] }
        if {abs($tsum - $sum) > 0.2 || abs($tcsum - $csum) > 0.2} { fail "$f: its sums $sum and $csum s are not its tests' $tsum and $tcsum s" }
    }
    # the pause is wall clock, not processor time
    if {![regexp -line {^    test_pa_first +([0-9.]+) +([0-9.]+) +pass} $out -> tfirst cfirst] || $tfirst < 1.4 || $cfirst > 1.0} { fail "test_pa_first's times are not its pause of 1.5 s, waiting: [expr {[info exists tfirst] ? "$tfirst s, cpu $cfirst s" : {none}}]" }
    # a child's processor time is the test's: at least what the child says it used (to the
    # runner's tenth of a second and the ticks' hundredth)
    set own [string trim [slurp $busy]]
    if {![string is double -strict $own] || $own < 0.1} { fail "the busy child used $own s of processor time: too little to tell" }
    if {![regexp -line {^    test_pd_busy +([0-9.]+) +([0-9.]+) +pass} $out -> tbusy cbusy] || $cbusy < $own - 0.06} { fail "test_pd_busy's processor time is not its child's $own s: [expr {[info exists cbusy] ? "$tbusy s, cpu $cbusy s" : {none}}]" }
    lappend seen "the planted files: $last"
    # the passing part alone, one file at a time and two: test_pb starts after test_pa_first
    foreach j {1 2} {
        file delete -force $mark
        lassign [run tclsh $rt -j $j test_pa_first test_pb] rc out
        set last [lindex [split [string trimright $out] \n] end]
        if {$rc != 0 || $last ne "2 passed, 0 failed"} { fail "-j $j, the passing tests: exit $rc, '$last':\n$out" }
        lappend seen "-j $j, test_pa_first and test_pb: $last"
    }
    # a name of no file and no test, a job count that is no number
    lassign [run tclsh $rt test_pa_first test_nosuch] rc out
    set last [lindex [split [string trimright $out] \n] end]
    if {$rc == 0 || $last ne "1 passed, 1 failed" || ![string match "*'test_nosuch' is neither a test file nor a test of one*" $out]} { fail "an unknown name: exit $rc, '$last':\n$out" }
    lappend seen "an unknown name: $last"
    foreach j {x 0} {
        lassign [run tclsh $rt -j $j test_pa_first] rc out
        if {$rc == 0 || ![string match "*-j takes a whole number*" $out]} { fail "-j $j: exit $rc: $out" }
        lappend seen "-j $j: exit $rc"
    }
    # two files whose needs wait on one another: neither starts, and their tests fail; the run
    # ends (a guard of 300 s ends a runner that waits for ever, which fails as well)
    set rtc [ci_runner_copy [file join $dir circle] {test_pa test_pb} {test_pa {test_pb:test_pb_reads} test_pb {test_pa:test_pa_first}}]
    foreach f {test_pa test_pb} { file copy [file join $dir tests $f.tcl] [file join $dir circle tests $f.tcl] }
    lassign [run timeout 300 tclsh $rtc -j 2] rc out
    set last [lindex [split [string trimright $out] \n] end]
    if {$rc == 0 || $last ne "0 passed, 3 failed" || ![string match "*test_pb_reads * FAIL: no verdict (never started: what it needs (test_pa:test_pa_first) waits on a file that waits on it)*" $out]} { fail "needs in a circle: exit $rc, '$last' (expected 0 passed, 3 failed):\n$out" }
    lappend seen "needs in a circle: $last"
    # a file of the list missing
    file delete [file join $dir tests test_pd.tcl]
    lassign [run tclsh $rt test_pa_first] rc out
    if {$rc == 0 || ![string match "*tests/test_pd.tcl is missing*" $out]} { fail "a missing test file: exit $rc: $out" }
    lappend seen "a file of the list missing: exit $rc"
    note [join $seen {; }]
}
