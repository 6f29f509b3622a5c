#!/usr/bin/env tclsh
# Run CACE on a design's datasheet of one block.
#   cace_run.tcl ?--block BLOCK? DESIGN_DIR BUILD_DIR FORM JOBS ?SOURCE? ?PARAMETER...?
# BLOCK: a block of tubias::cace_duts, tubias_pair (default: the regulator pair, rows of
# spec/spec.tsv) or tubias_ptat (the PTAT reference, the ptat_* rows of spec/ptat.tsv).
# FORM: short (the corners of make test) or full (every corner, the datasheet as committed
# in DESIGN_DIR/cace). SOURCE: schematic (default) or layout, pex, rcx once the layout exists.
# PARAMETER: CACE parameters to run (patterns, as cace -p), e.g. the physical ones only; only
# their benches' templates are made ready (the layout's rows alone need no operating point).
# CACE runs in BUILD_DIR/cace_FORM (the pair) or BUILD_DIR/cace_TAG_FORM (another block; TAG
# as its check table's, e.g. cace_ptat_short), _SOURCE appended off the schematic: a root
# laid out as CACE expects (cace/, xschem/, ref/ linked from the design), so that its
# netlist/, runs/ and docs/ stay in the build tree.
# Writes ROOT/verdicts.tsv: parameter, row, CACE's min/typ/max, status; beside tubias's
# check of the same netlist (BUILD_DIR/check_[cx_][TAG_]FORM.tsv) ROOT/agree.tsv, and exits 1
# when the two disagree on a row, naming the rows, then a line each: CACE's verdict with its least
# and most figures, and the check's. It stops with a sentence (exit 1) when CACE exits other than
# 0, makes no run folder or writes no summary, or when the check table of the same form is
# missing; on CACE's own extractions (layout, rcx), which no check reads, when CACE could not
# measure a parameter.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
lappend auto_path [file join $root lib]
package require tubias
source [file join $here agree.tcl]
namespace import tubias::slurp tubias::spit

proc die {msg} { puts stderr "cace_run.tcl: $msg"; exit 1 }

set block tubias_pair
if {[set i [lsearch -exact $argv --block]] >= 0} {
    set block [lindex $argv $i+1]
    set argv [lreplace $argv $i $i+1]
}
set only [lassign $argv design build form jobs source]
if {$source eq ""} { set source schematic }
if {$form ni {short full} || ![string is integer -strict $jobs] || $block ni [tubias::cace_dut_names]} {
    die "usage: cace_run.tcl ?--block [join [tubias::cace_dut_names] |]? DESIGN_DIR BUILD_DIR short|full JOBS ?SOURCE? ?PARAMETER...?"
}
set tag [tubias::cace_dut $block tag]
set design [file normalize $design]
set build [file normalize $build]
if {![file executable [file join $root .venv bin cace]]} { die "CACE is not installed; run make venv" }
# CACE's cli(), with its console pinned to the real stdout (tubias::cace_command says why)
set cace [tubias::cace_command $root]
set p [tubias::read_design $design]

# The typical operating point of a source's netlists (schematic, or cx: tubias's flat
# extraction), run when FILE (a file it leaves: op.res, op.nodeset) is missing or older than the
# bench; returns FILE's path. WHY is said when it runs.
proc typical_op {design build nsrc file why} {
    return [corner_op $design $build $nsrc [dict get [tubias::cace_corners] typical] op $file $why]
}

# The same for the op bench OPBENCH at CORNER
proc corner_op {design build nsrc corner opbench file why} {
    global root
    set path [file join $build {*}[expr {$nsrc eq "cx" ? "cx" : ""}] $corner $file]
    if {![file exists $path] || [file mtime $path] < [file mtime [file join $design bench $opbench.spice]]} {
        puts "cace_run: operating point at $corner for $why ($nsrc $corner/$opbench)"
        if {$nsrc eq "schematic" && [catch {exec tclsh [file join $root sim run.tcl] netlist $design $build 2>@1} msg]} { die $msg }
        if {[catch {exec tclsh [file join $root sim run.tcl] bench $design $build $corner $opbench short $nsrc 2>@1} msg]} { die $msg }
    }
    return $path
}

#---- the fixed rails of the uncontrolled OTA (the pair's): the typical operating point ----
set rails {}
if {"vddc_tt" in [tubias::cace_dut $block conditions]} {
    set opres [typical_op $design $build schematic op.res "the fixed rails"]
    set op [slurp $opres]
    if {![regexp -line {^vddc (\S+)} $op -> vddc] || ![regexp -line {^vssc (\S+)} $op -> vssc]} { die "$opres has no vddc/vssc" }
    set rails [dict create vddc_tt $vddc vssc_tt $vssc]
}

#---- the CACE root ----
set croot [file join $build cace_[expr {$tag eq "" ? "" : "${tag}_"}]$form[expr {$source eq "schematic" ? "" : "_$source"}]]
file delete -force $croot
file mkdir [file join $croot cace]
if {[file isdirectory [file join $design cace templates]]} {
    foreach sub {templates scripts} {
        file copy [file join $design cace $sub] [file join $croot cace $sub]
    }
} else {
    # a design written before the generator emitted cace/: the same views, made here
    puts "cace_run: [file tail $design] has no cace/ (regenerate it); using tubias::cace_views"
    dict for {path text} [tubias::cace_views $p] { spit [file join $croot $path] $text }
}
# the benches of the parameters CACE runs: the ones named (PARAMETER patterns), or every one;
# only their templates are made ready below (the layout's rows alone need no operating point)
set needed [lsort -unique [lmap prm [tubias::cace_params $form $block] {
    set id [lindex $prm 0]
    if {[llength $only] && ![llength [lmap pat $only {expr {[string match $pat $id] ? 1 : [continue]}}]]} { continue }
    lindex $prm 1
}]]
# the Monte Carlo's first guess (tubias::cace_nodeset_token): the node voltages the typical
# op bench left for the netlists CACE simulates (tubias's flat extraction for the layout)
set token [tubias::cace_nodeset_token]
foreach sch [glob -nocomplain -directory [file join $croot cace templates] *.sch] {
    if {[file rootname [file tail $sch]] ni $needed} { continue }
    if {[string first $token [slurp $sch]] < 0} { continue }
    set ns [typical_op $design $build [expr {$source eq "schematic" ? "schematic" : "cx"}] op.nodeset "the Monte Carlo's first guess"]
    spit $sch [string map [list $token [file normalize $ns]] [slurp $sch]]
}
# the operating point a start-up bench holds its end against (tubias::cace_opref_token): at
# every corner of the form where CACE runs the bench, the op bench of the bench's feed on the
# netlists CACE simulates, written as sim/run.tcl writes it for its own run
# (tubias::opref_text), under the name CACE's conditions spell (tubias::cace_opref_name)
set token [tubias::cace_opref_token]
set odir [file join $croot opref]
foreach sch [glob -nocomplain -directory [file join $croot cace templates] *.sch] {
    if {[file rootname [file tail $sch]] ni $needed} { continue }
    if {[string first $token [slurp $sch]] < 0} { continue }
    set bench [file rootname [file tail $sch]]
    set ob [tubias::opref_bench [slurp [file join $design bench $bench.spice]]]
    if {$ob eq ""} { die "the CACE template $bench.sch reads an operating point, but [file tail $design]'s $bench bench holds its end against none: regenerate the design" }
    set nsrc [expr {$source eq "schematic" ? "schematic" : "cx"}]
    foreach c [tubias::cace_corners_of $form] {
        if {![tubias::cace_bench_runs $form $c $bench]} { continue }
        lassign [tubias::cace_corner_parts $c] pr t s r
        if {$r ne "nom"} { die "$bench runs at the resistor corner $c, and its operating point's file has no resistor in its name" }
        set stem [file rootname [corner_op $design $build $nsrc $c $ob $ob.res "the start-up's end state"]]
        if {![file exists $stem.nodeset]} { corner_op $design $build $nsrc $c $ob $ob.nodeset "the start-up's end state" }
        if {[catch {tubias::opref_text $ob $c [slurp $stem.nodeset] [slurp $stem.res]} text]} { die "$bench at $c: $text" }
        spit [file join $odir [tubias::cace_opref_name $pr $t [dict get [tubias::cace_corners] supplies $s]]] $text
    }
    spit $sch [string map [list $token $odir] [slurp $sch]]
}
# the kit's models (tubias::cace_models_token): the sections as sim/run.tcl writes them
# (tubias::model_section), one file per process corner, with and without mismatch, and
# resistor corner, in ROOT/models
set mdir [file join $croot models]
foreach m [tubias::cace_models_files] {
    lassign $m name section r
    if {[catch {tubias::model_section $env(PDK_ROOT) $section $r} text]} { die $text }
    spit [file join $mdir $name] $text
}
set token [tubias::cace_models_token]
set nmodels 0
foreach sch [glob -nocomplain -directory [file join $croot cace templates] *.sch] {
    if {[string first $token [slurp $sch]] < 0} { continue }
    spit $sch [string map [list $token $mdir] [slurp $sch]]
    incr nmodels
}
if {!$nmodels} { die "no CACE template of [file tail $design] loads the kit's models through [tubias::cace_models_token]: regenerate the design" }
if {[catch {tubias::cace_yaml $p $form $rails $block} yaml]} { die "[file tail $design]: no $block datasheet ($yaml): regenerate the design" }
spit [file join $croot cace $block.yaml] $yaml
foreach bench [lsort -unique [lmap prm [tubias::cace_params $form $block] {lindex $prm 1}]] {
    if {![file exists [file join $croot cace templates $bench.sch]]} { die "[file tail $design] has no CACE template of $bench ($block): regenerate it" }
}
foreach sub {xschem ref mag} {
    if {[file exists [file join $design $sub]]} { file link -symbolic [file join $croot $sub] [file join $design $sub] }
}

# CACE on the layout (source pex) runs on tubias's own flat extraction with every
# capacitance of the block it characterises, layout/pexc/<block>.spice (the pair's own, where the
# post-layout benches of make sim-cx-* run the whole block, tubias_top: CACE's device under test
# is the block's symbol, and its verdicts are held against the whole block's check): CACE's own
# pex extraction is hierarchical (negative coupling capacitances, the standard cells'
# parasitics lost; ../shared/LAYOUT.md) and its rcx keeps every finger a device of its own
# (tens of minutes a configuration). CACE takes a netlist newer than the layout as it is.
if {$source eq "pex"} {
    set pexc [file join $build layout pexc $block.spice]
    if {![file exists $pexc]} { die "no extracted netlist $pexc: run make layout first" }
    # CACE holds the netlist against the Magic layout it was extracted from (and writes
    # the GDS from it): the block's layout must be in the design
    if {![file exists [file join $design mag $block.mag]]} { die "$pexc but no layout [file join $design mag $block.mag]: regenerate the design with its layout" }
    set dst [file join $croot netlist pex $block.spice]
    file mkdir [file dirname $dst]
    file copy $pexc $dst
    file mtime $dst [clock seconds]
}

# physical parameters: CACE measures them on the design's Magic layout (mag/, linked above)
# when there is one, and only on a layout source (it skips them on the schematic); it
# writes the GDS for KLayout from the Magic layout itself
set physical {}
set skip {}
foreach ph [tubias::cace_physical $block] {
    lassign $ph id tool
    lappend physical $id
    if {![file exists [file join $design mag $block.mag]] || $source eq "schematic"} {
        lappend skip $id
    }
}

#---- run ----
set args [list [file join $croot cace $block.yaml] --source $source --jobs $jobs --no-progress-bar --nofail --max-runs 1]
if {[llength $only]} {
    lappend args --parameter {*}$only
} elseif {[llength $skip]} {
    lappend args --skip-parameter {*}$skip
}
puts "cace_run: [file tail $design] $block, $form form on $source, $jobs jobs"
set t0 [clock seconds]
set log [file join $croot cace.log]
# a wide console: CACE's log lines stay whole for the progress lines below
set env(COLUMNS) 200
set ch [open |[list {*}$cace {*}$args 2>@1] r]
set lf [open $log w]
fconfigure $ch -encoding utf-8
fconfigure $lf -encoding utf-8
set done 0
# parameters CACE runs: the ones named, or every one of the form less the skipped ones
set nparams [expr {[llength $only] ? [llength $only] : [llength [tubias::cace_params $form $block]] + [llength $physical] - [llength $skip]}]
while {[gets $ch line] >= 0} {
    puts $lf $line
    # progress: one line per parameter finished
    if {[regexp {^─+ Completed (.*): (\S+)} $line -> what how]} {
        incr done
        set el [expr {[clock seconds] - $t0}]
        set left [expr {$done ? int(double($el) / $done * ($nparams - $done)) : 0}]
        puts [format "  \[%d/%d\] %s: %s (elapsed %d s, about %d s left)" $done $nparams [string trim $what] $how $el $left]
    }
}
close $lf
# CACE's exit code: with --nofail it is 0 whatever the verdicts, and anything else is a CACE
# that could not run (a datasheet it refused, a parameter it could not queue, a crash)
set status 0
if {[catch {close $ch} msg opts]} {
    set ec [dict get $opts -errorcode]
    set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : [join [lrange $ec 0 2]]}]
}
set dt [expr {[clock seconds] - $t0}]

#---- CACE's verdicts, row by row, from its summary (the table it prints and publishes) ----
set problems [tubias::agree::run_problems $status $croot]
if {[llength $problems]} { die "[join $problems {; }] (see $log)" }
set summary [file join [lindex [lsort [glob -directory [file join $croot runs] -type d RUN_*]] end] summary.md]
set order [tubias::cace_order $form $block]
if {[catch {tubias::agree::summary_rows [slurp $summary] $order} rows]} { die "$rows (see $summary)" }
set out [list [join {parameter row min typ max status} \t]]
foreach r $rows { lappend out [join $r \t] }
spit [file join $croot verdicts.tsv] [join $out \n]\n
set bad [llength [lsearch -all -regexp $out {\t(Fail|Error|Unknown|Canceled)[^\t]*$}]]
puts "cace_run: [file tail $design] $block, $form form: CACE done in $dt s ([llength $order] rows, $bad not passing); verdicts in [file join $croot verdicts.tsv]"
spit [file join $croot seconds] $dt\n

#---- beside tubias's check of the same form, when it has run ----
# the schematic's verdicts against the check on the schematic, the flat extraction's (pex)
# against the check on the same netlist (make check-cx-FORM); other sources have no counterpart
set disagree {}
if {[catch {tubias::agree::check_table $build $source $tag $form} chk]} { die $chk }
if {$chk eq ""} {
    # CACE's own extractions (layout, rcx): no check of the same netlist; a parameter CACE
    # could not measure fails the run
    puts "cace_run: no check of tubias runs on CACE's $source netlist; CACE's verdicts stand alone"
    set unmeasured [lsearch -all -inline -regexp [lrange $out 1 end] {\t(Error|Unknown|Canceled)[^\t]*$}]
    if {[llength $unmeasured]} { die "CACE could not measure [llength $unmeasured] parameter(s) on $source: [join [lmap l $unmeasured {lindex [split $l \t] 0}] {, }]" }
} else {
    lassign [tubias::agree::compare [tubias::read_tsv [file join $croot verdicts.tsv]] [tubias::read_tsv $chk]] table disagree
    tubias::agree::write $table [file join $croot agree.tsv]
    if {[llength $disagree]} {
        puts "cace_run: CACE and tubias's check DISAGREE on: [join $disagree {, }]"
        # each row's verdicts, CACE's with its figures
        foreach l [tubias::agree::disagreement_lines $table] { puts "cace_run: $l" }
    } else {
        puts "cace_run: CACE and tubias's check agree on every row they share"
    }
    # a row CACE skipped is on the list of what tubias does not meet, and the list is not stale
    if {[catch {tubias::unmet::read [file join $root spec unmet.tsv]} lines]} { die $lines }
    set skipped [tubias::agree::skipped_problems $table $lines [file tail $design] $form [expr {$source eq "schematic" ? "schematic" : "extracted"}]]
    foreach s $skipped { puts "cace_run: $s" }
    lappend disagree {*}[lmap s $skipped {list skipped}]
}

#---- CACE's rendered pages into the design's docs/ ----
set docs [file join $croot docs]
if {[file isdirectory $docs]} {
    file mkdir [file join $design docs]
    foreach f [glob -nocomplain -directory $docs *] {
        # CACE's full-size layout pictures (1.6 MB each) stay in the build tree; the layout
        # flow keeps its own picture of the block
        if {[string match *_?.png $f]} { continue }
        file delete -force [file join $design docs [file tail $f]]
        file copy $f [file join $design docs [file tail $f]]
    }
    set md [file join $design docs $block.md]
    if {[file exists $md]} {
        spit $md [regsub -all -line {^!\[Layout of [^\n]*\n?} [slurp $md] ""]
    }
    puts "cace_run: CACE's pages in [file join $design docs]"
}
if {[llength $disagree]} { exit 1 }
