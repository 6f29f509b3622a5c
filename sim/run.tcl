#!/usr/bin/env tclsh
# tubias simulation runner.
#   run.tcl netlist DESIGN_DIR BUILD_DIR          xschem netlists of the design's schematics
#   run.tcl plan    DESIGN_DIR BUILD_DIR FORM [SOURCE]          Makefile of every (corner, bench) of a form
#   run.tcl bench   DESIGN_DIR BUILD_DIR CORNER BENCH [FORM [SOURCE]]  fill one bench template and run it
# SOURCE is schematic (xschem's netlists, results in BUILD_DIR/<corner>), cx (the flat
# extraction of the layout with every capacitance, BUILD_DIR/layout/pexc, results in
# BUILD_DIR/cx/<corner>) or rcx (the flat R+C extraction, layout/pex, results in rcx/).
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here .. lib tubias files.tcl]
source [file join $here .. lib tubias models.tcl]
source [file join $here .. lib tubias opref.tcl]
source [file join $here .. lib tubias probe.tcl]
namespace import tubias::slurp tubias::spit

proc die {msg} { puts stderr "run.tcl: $msg"; exit 1 }

# A corner name of DESIGN -> {process temperature supply-volts resistor}: the supply is the
# design's own (its dict's vdd_low, vdd_nom, vdd_high: sim/corners.tcl supply_keys)
proc corner_parts {design name} {
    global resistors
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?\d+)_(low|nom|high)(?:_r([a-z]+))?$} $name -> proc temp sup res]} {
        die "corner '$name' is not <process>_<temp>_<low|nom|high>\[_r<resistor>\]"
    }
    if {$res eq ""} { set res nom } elseif {$res ni $resistors} { die "corner '$name': resistor corner '$res' is none of $resistors" }
    return [list $proc $temp [dict get [design_supplies $design] $sup] $res]
}

# the design's supply corners in volts, from its tubias.design (sim/corners.tcl supply_keys)
proc design_supplies {design} {
    global supply_keys
    set f [file join $design tubias.design]
    if {![file exists $f]} { die "no $f" }
    set d {}
    foreach line [split [slurp $f] \n] {
        if {[regexp {^(\w+)\s+(\S.*)$} $line -> k v]} { dict set d $k $v }
    }
    set out {}
    dict for {name k} $supply_keys {
        if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { die "$f has no number $k (the design's global supply): regenerate the design" }
        dict set out $name [dict get $d $k]
    }
    return $out
}

proc benches_of {design} {
    return [lsort [lmap f [glob -directory [file join $design bench] *.spice] {file rootname [file tail $f]}]]
}

#---- netlist: xschem, then make the top level a real subcircuit ----
proc do_netlist {design build} {
    global env
    set out [file join $build netlist schematic]
    file mkdir $out
    foreach cell {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat} {
        set net [file join $out $cell.spice]
        file delete -force $net
        set sch [file normalize [file join $design xschem $cell.sch]]
        # xschem exits 10 on warnings: trust the file, not the exit code
        # run in the schematic's folder: xschem finds tubias's own symbols there
        set log [file normalize [file join $out $cell.log]]
        catch {exec sh -c "cd [list [file dirname $sch]] && xschem -n -s -q -x -r --rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc -o [list [file normalize $out]] [list $sch] > [list $log] 2>&1"}
        if {![file exists $net] || [file size $net] == 0} { die "xschem wrote no netlist for $sch (see $log)" }
        set t [slurp $net]
        if {[regexp -line {^\*.*IS MISSING} $t line]} { die "xschem could not resolve a symbol of $cell: $line" }
        regsub -line {^\*\*\.subckt } $t {.subckt } t
        regsub -line {^\*\*\.ends$} $t {.ends} t
        regsub -line {^\.end$} $t {} t
        regsub -line {^\*\* sch_path:.*$} $t "** from xschem/$cell.sch" t
        if {![regexp -line {^\.subckt } $t]} { die "netlist of $cell has no .subckt line" }
        # xschem writes the top cell first and its subcircuits after it: put the
        # definitions first so that every reader (netgen too) knows them when used
        if {[regexp {^(.*?)(\.subckt .*?\n\.ends\n)(.*)$} $t -> head top rest] && [regexp -line {^\.subckt } $rest]} {
            set t "$head$rest\n$top"
        }
        spit $net $t
    }
    # the whole block with its probe ports (lib/tubias/probe.tcl), as the extraction's
    set nload [dict get [design_params $design] nload]
    if {[catch {tubias::probe_schematic [slurp [file join $out tubias_top.spice]] [slurp [file join $out tubias_top_ptat.spice]] $nload} probes]} { die "the probe ports of the schematic: $probes" }
    dict for {cell text} $probes { spit [file join $out $cell.spice] $text }
}

# the design's parameters (tubias.design: KEY VALUE lines)
proc design_params {design} {
    set d {}
    foreach line [split [slurp [file join $design tubias.design]] \n] {
        if {[regexp {^(\w+)\s+(\S.*)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

#---- plan: one make target per result file ----
# where a source's netlists are read and its results written
proc source_dirs {build source} {
    switch $source {
        schematic { return [list [file join $build netlist schematic] $build] }
        rcx       { return [list [file join $build layout pex] [file join $build rcx]] }
        cx        { return [list [file join $build layout pexc] [file join $build cx]] }
        sw        { return [list [file join $build netlist schematic] [file join $build sw]] }
        default   { die "source '$source' is neither schematic, cx, rcx nor sw" }
    }
}

proc do_plan {design build form {source schematic}} {
    global typical schematic_only
    lassign [source_dirs $build $source] src out
    set res {}
    set rules {}
    if {[catch {corners_of $form} corners]} { die $corners }
    set benches [benches_of $design]
    # op benches that a start-up bench needs at a corner where the form does not run them
    set needed {}
    foreach c $corners {
        foreach b $benches {
            if {![bench_runs $form $c $b $source]} { continue }
            # the OTA on fixed rails has no regulator: its figures do not change with the
            # pair's layout, and the check takes them from the schematic's run
            if {$b in $schematic_only && $source ne "schematic"} { continue }
            set r [file join $out $c $b.res]
            set deps [list [file join $design bench $b.spice]]
            set tpl [slurp [file join $design bench $b.spice]]
            # benches that read the typical operating point (its rails @VDDC_TT@, its node
            # voltages @NODESET_TT@) run after it
            if {[regexp {@(VDDC|VSSC|NODESET)_TT@} $tpl]} { lappend deps [file join $out $typical op.res] }
            # a start-up bench holds its end against the op bench of its feed at its own corner
            # (@OPREF@, @OPREF_PTAT@: tubias::opref_bench) and runs after it
            set ob [tubias::opref_bench $tpl]
            if {$ob ne ""} {
                if {$ob ni $benches} { die "$b holds its end state against the $ob bench's operating point, but [file tail $design] has no $ob bench" }
                lappend deps [file join $out $c $ob.res]
                if {![bench_runs $form $c $ob $source]} { dict set needed $c $ob 1 }
            }
            lappend res $r
            append rules "$r: [join $deps]\n\t@tclsh [file join [file dirname [info script]] run.tcl] bench $design $build $c $b $form $source\n"
        }
    }
    # those op benches run for the start-up's sake: no row of the form holds their figures there
    # (check/check.tcl reads a bench only where bench_runs says it runs)
    dict for {c obs} $needed {
        foreach ob [dict keys $obs] {
            set r [file join $out $c $ob.res]
            append rules "$r: [file join $design bench $ob.spice]\n\t@tclsh [file join [file dirname [info script]] run.tcl] bench $design $build $c $ob $form $source\n"
        }
    }
    set mk "# generated by sim/run.tcl plan: $form form, $source\nall: [join $res " \\\n  "]\n$rules"
    spit [file join $build [expr {$source eq "schematic" ? "$form.mk" : "${source}_$form.mk"}]] $mk
}

# The block's lines of a bench for SOURCE (lib/tubias/benches.tcl, dut): on the schematic the
# schematic's cells (the *@WHOLE lines stay comments); on an extraction (cx, rcx) and on sw (the
# schematic's own probe netlist, which a test holds to the schematic's figures) the whole block's
# netlist with its probe ports, the *@WHOLE lines, in place of the lines from *@SCHEMATIC to *@END.
proc block_lines {tpl source} {
    set lines [split $tpl \n]
    set a [lsearch -all -regexp $lines {^\*@SCHEMATIC\y}]
    set b [lsearch -all -exact $lines {*@END}]
    set w [lsearch -all -regexp $lines {^\*@WHOLE }]
    if {![llength $a] && ![llength $b] && ![llength $w]} { return $tpl }
    if {[llength $a] != 1 || [llength $b] != 1 || [lindex $b 0] < [lindex $a 0] || ![llength $w]} {
        error "the bench's block is not one *@SCHEMATIC ... *@END section with its *@WHOLE lines"
    }
    if {$source eq "schematic"} { return $tpl }
    set out [lreplace $lines [lindex $a 0] [lindex $b 0]]
    return [join [lmap x $out {expr {[string match {\*@WHOLE *} $x] ? [string range $x 8 end] : $x}}] \n]
}

#---- bench: fill the template and run ngspice in the corner folder ----
proc do_bench {design build corner bench {form short} {source schematic}} {
    global env typical mc_runs ptat_mc_runs
    lassign [corner_parts $design $corner] proc temp vdd rcorner
    lassign [source_dirs $build $source] src out
    set tpl [slurp [file join $design bench $bench.spice]]
    # the block's lines for this source (before anything is written)
    if {[catch {block_lines $tpl $source} tpl]} { die "$corner/$bench: $tpl" }
    # every netlist the bench includes must exist for this source (a comment includes nothing)
    foreach {- cell} [regexp -all -inline -line {^\.include @NETLIST@/(\w+)\.spice} $tpl] {
        if {![file exists [file join $src $cell.spice]]} { die "no $source netlist of $cell in $src" }
    }
    set dir [file join $out $corner]
    file mkdir $dir
    set res [file normalize [file join $dir $bench.res]]
    # ngspice writes the result as BENCH.res.part (and what it writes beside it, .nodes, .runs,
    # .wave, under that name); BENCH.res, the make target, appears whole or not at all, so that a
    # run stopped midway leaves no result a make started again would take for done
    set part $res.part
    file delete -force $res $res.nodes {*}[glob -nocomplain $part*]
    # the calls form runs no Monte Carlo bench; a deck of one would take the short form's runs
    set rform [expr {$form eq "calls" ? "short" : $form}]
    set map [list @PDK_ROOT@ $env(PDK_ROOT) @CORNER@ $proc @TEMP@ $temp @VDD@ $vdd \
                 @NETLIST@ [file normalize $src] @RESULT@ $part \
                 @MC_RUNS@ [dict get $mc_runs $rform] @PTAT_MC_RUNS@ [dict get $ptat_mc_runs $rform]]
    if {[string first @VDDC_TT@ $tpl] >= 0} {
        set op [slurp [file join $out $typical op.res]]
        if {![regexp -line {^vddc (\S+)} $op -> vddc] || ![regexp -line {^vssc (\S+)} $op -> vssc]} {
            die "typical op.res has no vddc/vssc"
        }
        lappend map @VDDC_TT@ $vddc @VSSC_TT@ $vssc
    }
    # the operating point the start-up's end is held against: the op bench of its feed at this
    # corner, on the same netlists (tubias::opref_text writes its rails and reference current)
    set ob [tubias::opref_bench $tpl]
    if {$ob ne ""} {
        set stem [file join $out $corner $ob]
        foreach ext {res nodeset} {
            if {![file exists $stem.$ext]} { die "$corner/$bench is held against the operating point of $ob at $corner, which has no $ob.$ext: run $ob at $corner first" }
        }
        if {[catch {tubias::opref_text $ob $corner [slurp $stem.nodeset] [slurp $stem.res]} optext]} { die "$corner/$bench: $optext" }
        set opref [file normalize [file join $dir $bench.opref]]
        spit $opref $optext
        lappend map [expr {$ob eq "op" ? "@OPREF@" : "@OPREF_PTAT@"}] $opref
    }
    if {[string first @NODESET_TT@ $tpl] >= 0} {
        set ns [file normalize [file join $out $typical op.nodeset]]
        if {![file exists $ns]} { die "no node voltages of the typical operating point ($ns): run its op bench first" }
        lappend map @NODESET_TT@ $ns
    }
    set text [string map $map $tpl]
    # each section of the kit's library the bench loads: the section as tubias loads it
    # (lib/tubias/models.tcl: its parameter files, the resistor corner's in place of the
    # nominal one, and only the model files tubias's devices need), written beside the deck
    set n 0
    while {[regexp -line {^\.lib (\S+)/sky130\.lib\.spice (\S+)$} $text line libdir section]} {
        if {[file normalize $libdir] ne [file normalize [file dirname [tubias::kit_library $env(PDK_ROOT)]]]} {
            die "$corner/$bench loads a library that is not the kit's: $line"
        }
        if {[catch {tubias::model_section $env(PDK_ROOT) $section $rcorner} sec]} { die "$corner/$bench: $sec" }
        set mf [file join $dir models_$section[expr {$rcorner eq "nom" ? "" : "_r$rcorner"}].spice]
        set tmp $mf.[pid]
        spit $tmp $sec
        file rename -force $tmp $mf
        set text [string map [list $line ".include [file normalize $mf]"] $text]
        incr n
    }
    if {[regexp -line {^\.lib .*$} $text line]} { die "$corner/$bench: a library line tubias does not read: $line" }
    if {!$n && $rcorner ne "nom"} { die "$corner/$bench: a resistor corner, but the bench loads no section of the kit's library" }
    set deck [file join $dir $bench.spice]
    spit $deck $text
    # the same deck on the same netlists ran already in this build tree: take its result
    set key [reuse_key $text $part]
    set slot [reuse_slot $build $key]
    set nodeset [file join $dir $bench.nodeset]
    file delete $nodeset
    if {[file exists [file join $slot result]] && [slurp [file join $slot key]] eq $key} {
        if {[file exists [file join $slot nodeset]]} { file copy [file join $slot nodeset] $nodeset }
        set lines [lmap line [split [string trim [slurp [file join $slot result]]] \n] {
            expr {[lindex $line 0] eq "sim_seconds" ? [continue] : $line}
        }]
        lappend lines "sim_seconds 0" "sim_reused 1"
        spit $part [join $lines \n]\n
        file rename -force $part $res
        spit [file join $dir $bench.log] "run.tcl: not simulated; the result of [slurp [file join $slot from]], the same deck on the same netlists\n"
        puts "  $corner/$bench (reused from [slurp [file join $slot from]])"
        return
    }
    # benches of one corner run in parallel: replace .spiceinit atomically
    # one thread per ngspice: parallelism comes from make -j, and OpenMP threads of
    # several ngspice spinning on the same cores slowed each run eightfold here
    set tmp [file join $dir .spiceinit.[pid]]
    spit $tmp "[slurp $env(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit]\nset num_threads=1\n"
    file rename -force $tmp [file join $dir .spiceinit]
    set t0 [clock milliseconds]
    catch {exec sh -c "cd [list $dir] && ngspice -b $bench.spice > $bench.log 2>&1"}
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![file exists $part] || [file size $part] == 0} {
        die "$corner/$bench wrote no result (see $dir/$bench.log)"
    }
    # a measurement that failed leaves an empty value: keep it visible as nan
    set lines {}
    foreach line [split [string trim [slurp $part]] \n] {
        set name [lindex $line 0]
        set val [lindex $line 1]
        if {$val eq "" || [catch {expr {double($val)}}]} { set val nan }
        lappend lines "$name $val"
    }
    lappend lines "sim_seconds $dt"
    nodeset_write $part.nodes $nodeset
    # what ngspice wrote beside the result (.runs, .wave) under the result's own name
    foreach f [glob -nocomplain $part?*] { file rename -force $f $res[string range $f [string length $part] end] }
    spit $part [join $lines \n]\n
    reuse_store $slot $key $part $nodeset $res
    file rename -force $part $res
    puts "  $corner/$bench ([format %.1f $dt] s)"
}

# The node voltages a bench printed (print all > @RESULT@.nodes: "name = value" lines) as
# .nodeset lines: the nodes of the netlists only (not branch currents, not the kit's models'
# internal nodes, whose names hold #, nor Magic's unnamed ones); a name another deck lacks,
# ngspice ignores with a warning.
proc nodeset_write {dump out} {
    if {![file exists $dump]} { return }
    set lines {}
    foreach line [split [slurp $dump] \n] {
        if {[regexp {^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$} $line -> name v] && [string is double -strict $v]} {
            lappend lines ".nodeset v($name)=$v"
        }
    }
    spit $out "* node voltages of [file rootname [file tail $dump]] (sim/run.tcl nodeset_write)\n[join $lines \n]\n"
    file delete $dump
}

#---- reuse: a bench run already made in this build tree ----
# A bench whose deck and included files are those of a run already made in the same build
# tree (BUILD_DIR's parent: every configuration of a make or a test) takes that run's result
# instead of simulating again. The PTAT reference depends on iref alone, so the three
# configurations of the first release hold one reference, on the schematic and, its
# extraction's capacitors written in one order (layout/run.tcl canonical_caps), on the layout:
# its benches ran three times. The key is the filled deck without its comment lines and with
# its result path as a placeholder, each file it includes from outside the kit (netlists,
# a resistor corner's models, a nodeset) replaced by that file's text; a result is reused
# only when the stored key is that text, byte for byte (the slot's name, a CRC and the
# length, only finds it).
proc reuse_key {text res} {
    global env
    set key {}
    foreach line [split $text \n] {
        if {[string match {\**} $line]} { continue }
        if {[regexp {^\.include (\S+)$} $line -> path] && ![string match $env(PDK_ROOT)/* $path]} {
            lappend key "**** .include [file tail $path]" [slurp $path] "**** end"
            continue
        }
        lappend key [string map [list $res @RESULT@] $line]
    }
    return [join $key \n]
}

proc reuse_slot {build key} {
    return [file join [file dirname [file normalize $build]] simreuse [format %08x-%d [zlib crc32 $key] [string length $key]]]
}

# keep a run's result (and the node voltages it left, if any) for reuse: each file written
# aside and moved in, the result last (runs of one deck in two configurations at once write
# the same bytes)
proc reuse_store {slot key res nodeset {from ""}} {
    file mkdir $slot
    set files [list key $key from [expr {$from eq "" ? $res : $from}]]
    if {[file exists $nodeset]} { lappend files nodeset [slurp $nodeset] }
    lappend files result [slurp $res]
    foreach {name text} $files {
        set tmp [file join $slot $name.[pid]]
        spit $tmp $text
        file rename -force $tmp [file join $slot $name]
    }
}

set argv [lassign $argv cmd]
switch $cmd {
    netlist { do_netlist {*}$argv }
    plan    { do_plan {*}$argv }
    bench   { do_bench {*}$argv }
    default { die "unknown command '$cmd'" }
}
