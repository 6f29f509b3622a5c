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
        file copy [file join $::root $f] [file join $tree $f]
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
