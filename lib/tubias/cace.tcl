# tubias: the CACE datasheets of a design, from the same device lists and benches as sim/.
#
# A design has one CACE datasheet per block CACE characterises (cace_duts below: the
# regulator pair tubias_pair, rows of spec/spec.tsv; the PTAT reference tubias_ptat, the
# ptat_* rows of spec/ptat.tsv). Every proc takes the block (default: the pair) and reads
# its name, pins, spec table and rows from cace_duts (its benches: those its rows name);
# nothing is written per block.
#
#   tubias::cace_views P          -> dict path -> text for cace/, every block (pure: reads
#                                    spec/ and sim/corners.tcl, writes nothing)
#   tubias::cace_yaml P FORM ?RAILS? ?BLOCK?
#                                 -> a block's datasheet, full form (every corner: what cace/
#                                    holds) or short form (the corners of `make test`)
#   tubias::cace_bench P BENCH ?BLOCK?  -> the bench text of sim/ with CACE's placeholders
#   tubias::bench_mcchar, bench_lg_wave, bench_psrr_wave
#                                 -> characterisation benches (datasheet/characterise.tcl),
#                                    made from the benches of sim/
#
# A CACE bench is an xschem schematic: the DUT symbol (the block) wired to the bench's
# own nets, and code blocks holding the rest of the bench that benches.tcl writes for sim/
# (the lines before the DUT in a block netlisted first, the others after it), its
# @PLACEHOLDERS@ mapped to CACE{...}. Nothing of a bench is retyped here.
# Every bench writes "name value" lines; a postprocessing script (cace/scripts/) turns the
# lines into one named result per spec row, in SI units, so CACE holds each row against
# the limit of the spec table with the specification's figure printed beside it.

namespace eval tubias {
    # the block CACE characterises by default: the regulator pair (the OTA is the
    # demonstrator that the benches load it with, included from ref/ as written from its
    # device list)
    variable cace_block tubias_pair
    # The blocks CACE characterises: block -> dict of
    #   circuit     its device list (circuit.tcl), for its pins
    #   spec        the spec table (spec/<spec>); its rows whose id matches rows are the block's
    #   tag         the check table's tag (check/check.tcl SPEC writes check_<tag>_FORM.tsv, the
    #               pair's table check_FORM.tsv) and the CACE root's (cace_<tag>_FORM)
    #   script      the postprocessing script in cace/scripts/
    #   netlists    other netlists of tubias the benches include: cell -> CACE's path
    #   conditions  default conditions beside corner, temperature and supply
    #   layout_tools  layout rows (bench layout:KEY) a CACE tool measures:
    #               KEY -> {tool named_result unit}; the others stay with tubias's check,
    #               which reads every layout figure from build/<name>/layout/*.res
    #   pins        name display type direction description (@IREFPIN@, @VREF@ filled in)
    #   what        what the datasheet's header calls the block ("" for the pair)
    #   description a lambda of the design's parameter dict: the datasheet's description
    variable cace_duts {
        tubias_pair {
            circuit pair_circuit
            spec spec.tsv
            rows *
            tag ""
            script tubias_results.py
            netlists {tubias_ota {CACE{root}/ref/tubias_ota.spice}}
            conditions {mc_runs vddc_tt vssc_tt}
            layout_tools {
                pair_area_mm2 {magic_area  area       mm²}
                area          {magic_area  area       mm²}
                magic_drc     {magic_drc   drc_errors {}}
                klayout_drc   {klayout_drc drc_errors {}}
                lvs_match     {netgen_lvs  lvs_errors {}}
            }
            pins {
                VDD  "global supply"     power  inout "global supply, the design's own @VDDRANGE@ (the specification's 0.9 V ±10 % is the supply row); the loads' VPB"
                VSS  "global ground"     ground inout "global ground; the loads' VNB"
                IREF "reference current" signal input "takes @IREFPIN@ (mirror_k × Iref) from VDD"
                VREF "reference voltage" signal input "trip point the replicas' drains are held at (@VREF@ V)"
                VDDC "VDDctrl"           power  output "regulated upper rail of the loads (their VPWR)"
                VSSC "VSSctrl"           power  output "regulated lower rail of the loads (their VGND)"
                VDDS "VDDctrl sense"     signal input "Kelvin sense of VDDctrl, tied to VDDC at the loads"
                VSSS "VSSctrl sense"     signal input "Kelvin sense of VSSctrl, tied to VSSC at the loads"
            }
            what ""
            description {p {
                return "[dict get $p name]: replica-bias local-supply regulator pair for [dict get $p nload] stock inverters (Iref [fmt_eng [dict get $p iref] A], pass width [fmt_eng [dict get $p wpass] m], Miller [fmt_eng [dict get $p cmiller] F], OTA demonstrator of inv_[dict get $p ota_k])"
            }}
        }
        tubias_ptat {
            circuit ptat_circuit
            spec ptat.tsv
            rows ptat_*
            tag ptat
            script tubias_ptat_results.py
            netlists {}
            conditions {rcorner ptat_mc_runs}
            layout_tools {}
            pins {
                VDD  "global supply"     power  inout "global supply, the design's own @VDDRANGE@ (the specification's 0.9 V ±10 % is the supply row)"
                VSS  "global ground"     ground inout "global ground; the PNPs' collectors and bases"
                IOUT "output current"    signal output "sources @IREFPIN@ (mirror_k × Iref) at 27 °C, proportional to absolute temperature, into the pair's IREF pin"
            }
            what "the PTAT reference tubias_ptat"
            description {p {
                return "[dict get $p name]: PTAT current reference for the pair's IREF pin, [fmt_eng [expr {[dict get $p mirror_k] * [dict get $p iref]}] A] at 27 °C (self-biased ΔVbe cell, pnp_05v5 [dict get $p ptat_n] : 1, [dict get $p ptat_nf] fingers of res_xhigh_po_0p35 of [dict get $p ptat_lf] µm, start-up by a supply-edge kick)"
            }}
        }
    }
}

# A field of a block's entry in cace_duts
proc tubias::cace_dut {block key} {
    variable cace_duts
    if {![dict exists $cace_duts $block]} { error "tubias: CACE characterises no block '$block' (cace_duts: [dict keys $cace_duts])" }
    return [dict get $cace_duts $block $key]
}

# The blocks with a CACE datasheet
proc tubias::cace_dut_names {} {
    variable cace_duts
    return [dict keys $cace_duts]
}

#---- CACE's command ----

# CACE's command line, from its venv under ROOT (make venv), to which its own arguments are
# appended. CACE 2.13 swaps the process-wide sys.stdout for a CustomPrint while a parameter's
# postprocessing script runs (parameter_ngspice.py), from each parameter's own thread: with
# parameters running side by side one thread can put back another's CustomPrint, which then
# stays; its write() logs through rich, whose console writes to whatever sys.stdout is, so
# every log line recurses into itself under the logging lock and CACE spins with no simulator
# running (seen on the PTAT reference's short form with 2 jobs: its stack under gdb py-bt
# was rich -> CustomPrint.write -> info -> rich; likely also the stall once seen with 5 jobs).
# Here CACE's console is pinned to the real stdout before CACE starts, so a CustomPrint left
# behind only logs. Everything else is CACE's cli() as the cace command runs it.
proc tubias::cace_command {root} {
    return [list [file join $root .venv bin python] -c [join {
        "import sys"
        "import cace.logging.logger as cace_logger"
        "cace_logger.console.file = sys.__stdout__"
        "from cace.cace_cli import cli"
        "sys.argv[0] = 'cace'"
        "cli()"
    } \n]]
}

#---- What the datasheet reads from the project: spec rows, corners ----

proc tubias::cace_root {} {
    variable libdir
    return [file normalize [file join $libdir .. ..]]
}

# sim/corners.tcl, read in a child interpreter (it sets plain variables)
proc tubias::cace_corners {} {
    variable cace_corners_read
    if {[info exists cace_corners_read]} { return $cace_corners_read }
    set i [interp create]
    $i eval [list source [file join [cace_root] sim corners.tcl]]
    set out {}
    foreach v {processes temperatures typical short typical_only mc_runs ptat_mc_runs resistors} {
        dict set out $v [$i eval [list set $v]]
    }
    # the supply corners: the design's own supply (the generator's fixed vdd_nom, vdd_tol)
    variable design
    dict set out supplies [supplies $design]
    # which bench runs at which corner of a form: corners.tcl's own rule, asked of the same
    # interpreter, which stays for that
    variable cace_corners_interp $i
    set cace_corners_read $out
    return $out
}

# Does BENCH run at CORNER in FORM? (sim/corners.tcl's bench_runs)
proc tubias::cace_bench_runs {form corner bench} {
    variable cace_corners_interp
    cace_corners
    return [$cace_corners_interp eval [list bench_runs $form $corner $bench]]
}

# The corners of a form (sim/corners.tcl's corners_of), resistor corners included
proc tubias::cace_corners_of {form} {
    variable cace_corners_interp
    cace_corners
    return [$cace_corners_interp eval [list corners_of $form]]
}

# A corner name -> {process temperature supply-name resistor} (resistor: nom without _r...)
proc tubias::cace_corner_parts {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?\d+)_(low|nom|high)(?:_r([a-z]+))?$} $name -> pr t s r]} {
        error "tubias: corner '$name' of sim/corners.tcl is not <process>_<temp>_<supply>\[_r<resistor>\]"
    }
    return [list $pr $t $s [expr {$r eq "" ? "nom" : $r}]]
}

# Resistor corners (beside nom) at which BENCH runs in FORM: the corners of a form with a
# resistor other than nominal, where sim/corners.tcl's bench_runs says the bench runs.
# A bench with resistor corners carries CACE's condition rcorner (cace_bench says how).
proc tubias::cace_bench_rcorners {form bench} {
    set out {}
    foreach name [cace_corners_of $form] {
        set r [lindex [cace_corner_parts $name] 3]
        if {$r ne "nom" && $r ni $out && [cace_bench_runs $form $name $bench]} { lappend out $r }
    }
    return $out
}

# Does BENCH run at a resistor corner in either form? Then its template selects the
# resistor's parameter file by the condition rcorner.
proc tubias::cace_bench_has_rcorners {bench} {
    return [expr {[llength [cace_bench_rcorners full $bench]] || [llength [cace_bench_rcorners short $bench]]}]
}

# Limit text of a spec table -> {ge x} {le x} {abs x} {info} {supply nom pct} (tubias::parse_limit)
proc tubias::cace_limit {text {spec spec.tsv}} {
    if {[catch {parse_limit $text} lim]} { error "tubias: $lim of spec/$spec" }
    return $lim
}

# Rows of BLOCK's spec table that are the block's (cace_duts: spec, rows) as dicts, each with
# bench, key, mode (""|spread|tt), lim
proc tubias::cace_rows {{block tubias_pair}} {
    set out {}
    foreach r [read_tsv [file join [cace_root] spec [cace_dut $block spec]]] {
        if {![string match [cace_dut $block rows] [dict get $r id]]} { continue }
        set b [dict get $r bench]
        set lim [cace_limit [dict get $r limit] [cace_dut $block spec]]
        if {[lindex $lim 0] eq "supply"} {
            # the supply row: CACE holds the lowest supply the sweep finds against the
            # specification's lowest; tubias's check also holds the design's own range
            if {![regexp {^(\w+):(\w+)$} $b -> bench key]} { error "tubias: the supply row's bench '$b' of spec/[cace_dut $block spec] is not BENCH:KEY" }
            dict set r cbench $bench
            dict set r key $key
            dict set r mode ""
            set lim [list le [format %.6g [expr {[lindex $lim 1] * (1 - [lindex $lim 2] / 100.0)}]]]
        } elseif {[regexp {^(\w+):(\w+)(?:@(spread|tt))?$} $b -> bench key mode]} {
            dict set r cbench $bench
            dict set r key $key
            dict set r mode $mode
        } else {
            error "tubias: cannot read the bench '$b' of spec/[cace_dut $block spec]"
        }
        dict set r lim $lim
        lappend out $r
    }
    return $out
}

#---- The bench text with CACE's placeholders ----

# The bench of benches.tcl for CACE: returns {dut head text}; the DUT line (X<n> ... BLOCK) is
# taken out (the schematic's DUT symbol stands for it; the block's netlist is CACE's), HEAD
# is the text before it, TEXT the text after it; DUT is {instance nets}. The template keeps
# that order (HEAD in a code block netlisted first): ngspice draws mismatch in the order of
# the devices, so the same order gives CACE's Monte Carlo the very draws of sim/'s.
# A bench with two copies of the block (ptat_su: one per supply ramp) keeps the second in
# TEXT, where sim/ has it: xschem writes every symbol before the code blocks, so a second
# symbol would move the copy ahead of its supply and change the devices' order; the line
# names the same subcircuit, which CACE{DUT_path} defines.
# DUT is empty for a bench without the block (ota_fixed: the OTA on fixed rails).
# The kit's models: each .lib line of the bench (the kit's section @CORNER@ or @CORNER@_mm)
# becomes an include of the section as tubias loads it (tubias::model_section, as sim/run.tcl
# writes it per run), from a folder that datasheet/cace_run.tcl fills before CACE runs and
# names in its copy of the templates (cace_models_token; a condition would print the
# machine's path in the datasheet):
#   .include TUBIAS_MODELS/CACE{corner}_rCACE{rcorner}.spice     (a bench with resistor corners)
#   .include TUBIAS_MODELS/CACE{corner}_rnom.spice               (every other bench)
# so CACE and sim/ load the same text at every corner, the resistor corner's parameter file
# in place of the nominal one (tests/test_cace.tcl holds CACE's figures to sim/'s).
proc tubias::cace_bench {p bench {block tubias_pair}} {
    set s [bench_$bench $p]
    set dut ""
    set head {}
    set lines {}
    foreach line [split [string trimright $s \n] \n] {
        if {$dut eq "" && [regexp "^(X\\w+) (.*) $block\$" $line -> inst nets]} {
            set dut [list $inst $nets]
            set head $lines
            set lines {}
            continue
        }
        if {$line eq ".end"} { continue }
        # the whole block's lines (benches.tcl, dut: the block on an extraction, run by sim/):
        # CACE's device under test is the block's symbol, its netlist CACE's
        if {[string match {\*@*} $line]} { continue }
        lappend lines $line
        # one thread per ngspice, as sim/run.tcl's .spiceinit does (CACE copies the kit's)
        if {$line eq ".control"} { lappend lines "set num_threads=1" }
    }
    set out [list $dut]
    set map [list \
        "@PDK_ROOT@" "CACE{PDK_ROOT}" \
        "@CORNER@" "CACE{corner}" \
        "@TEMP@" "CACE{temperature}" \
        "@VDD@" "CACE{vdd}" \
        "@NETLIST@/$block.spice" "CACE{DUT_path}" \
    ]
    dict for {cell path} [cace_dut $block netlists] { lappend map "@NETLIST@/$cell.spice" $path }
    lappend map \
        "@RESULT@" "CACE{simpath}/CACE{filename}_CACE{N}.data" \
        "@MC_RUNS@" "CACE{mc_runs}" \
        "@PTAT_MC_RUNS@" "CACE{ptat_mc_runs}" \
        "@VDDC_TT@" "CACE{vddc_tt}" \
        "@VSSC_TT@" "CACE{vssc_tt}" \
        "@NODESET_TT@" [cace_nodeset_token] \
        "@OPREF@" [cace_opref_path] \
        "placeholders are filled per corner by sim/run.tcl" "placeholders are filled per condition by CACE"
    set rc [expr {[cace_bench_has_rcorners $bench] ? "CACE{rcorner}" : "nom"}]
    set nlib 0
    foreach part [list [join $head \n] [join $lines \n]\n] {
        foreach {line section} [regexp -all -inline -line {^\.lib @PDK_ROOT@/sky130A/libs\.tech/combined/sky130\.lib\.spice (@CORNER@(?:_mm)?)$} $part] {
            set part [string map [list $line [cace_models_line $section $rc]] $part]
            incr nlib
        }
        set part [string map $map $part]
        if {[regexp -line {^\.lib .*$} $part line]} { error "tubias: bench '$bench' loads a library CACE's templates do not: $line" }
        if {[regexp {@[A-Z_]+@} $part ph]} { error "tubias: bench '$bench' keeps placeholder $ph for CACE" }
        lappend out $part
    }
    if {$rc ne "nom" && !$nlib} { error "tubias: bench '$bench' runs at resistor corners but loads no section of the kit's library" }
    return $out
}

# The line of a template that loads the kit's section SECTION (@CORNER@ or @CORNER@_mm) at
# the resistor corner RC (CACE{rcorner}, or nom), as cace_bench says
proc tubias::cace_models_line {section rc} {
    return ".include [cace_models_token]/[string map {@CORNER@ CACE{corner}} $section]_r$rc.spice"
}

# The folder of the sections in a template: datasheet/cace_run.tcl puts its path there and
# writes into it every file that cace_models_files names
proc tubias::cace_models_token {} { return TUBIAS_MODELS }

# the sections, by their file name under that folder: {name section rcorner} of each process
# corner, with and without mismatch, at each resistor corner (nom and sim/'s)
proc tubias::cace_models_files {} {
    set out {}
    foreach proc [dict get [cace_corners] processes] {
        foreach sec [list $proc ${proc}_mm] {
            foreach r [concat nom [dict get [cace_corners] resistors]] {
                lappend out [list ${sec}_r$r.spice $sec $r]
            }
        }
    }
    return $out
}

# The Monte Carlo's first guess (bench_mc: the typical operating point's node voltages) in a
# template: datasheet/cace_run.tcl puts the path of that file, which the op bench of the same
# netlists left in the build tree, into its copy of the templates (a condition would print the
# machine's path in the datasheet), so that CACE solves from the guess sim/ solves from
proc tubias::cace_nodeset_token {} { return TUBIAS_NODESET_TT }

# The operating point the start-up bench holds its end against (@OPREF@: the op bench's at
# the same corner; tubias::opref_text) in a template: a file of a folder that
# datasheet/cace_run.tcl fills before CACE runs, one file per corner, named by CACE's own
# spelling of the conditions (cace_opref_name), and names in its copy of the templates
proc tubias::cace_opref_token {} { return TUBIAS_OPREF }
proc tubias::cace_opref_path {} { return "[cace_opref_token]/op_CACE{corner}_CACE{temperature}_CACE{vdd}.spice" }

# The name of that file at process PROC, temperature TEMP and supply VDD (volts), as CACE
# spells the template's conditions: it writes a condition's value as Python's str() of the
# number the datasheet's YAML holds (an integer as such, a real number in its shortest form:
# 1.8, not 1.80), which Tcl's own shortest form of a double matches
proc tubias::cace_opref_name {proc temp vdd} {
    set num {{v} { expr {[string is integer -strict $v] ? $v : double($v)} }}
    return "op_${proc}_[apply $num $temp]_[apply $num $vdd].spice"
}

# Text of an xschem attribute value in double quotes
proc tubias::xquote {text} {
    return [string map [list \\ \\\\ \" \\\" \{ \\\{ \} \\\}] $text]
}

# The CACE template of a bench: DUT symbol on the bench's nets, and the bench as code.
proc tubias::cace_template {p bench {block tubias_pair}} {
    variable benches
    lassign [cace_bench $p $bench $block] dut head text
    lassign $dut inst nets
    set pins [dict get [[cace_dut $block circuit] $p] pins]
    if {$nets ne "" && [llength $nets] != [llength $pins]} { error "tubias: bench '$bench' connects [llength $nets] nets to [llength $pins] pins" }
    set out [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend out "T {[dict get $p name]: [dict get $benches $bench] (CACE template, generated by tubias)} -400 -200 0 0 0.4 0.4 {}"
    if {$nets ne ""} {
        lappend out "C {$block.sym} 0 0 0 0 {name=$inst}"
        set li 0
        foreach pin $pins net $nets {
            lassign [dict get [sub_pins $pins] $pin] ox oy
            lappend out [xlabel $ox $oy $net $li]
            incr li
        }
    }
    if {$head ne ""} {
        lappend out "C {devices/code_shown.sym} -800 -100 0 0 {name=HEAD only_toplevel=false place=header value=\"[xquote $head]\"}"
    }
    lappend out "C {devices/code_shown.sym} -400 260 0 0 {name=BENCH only_toplevel=false value=\"[xquote $text]\"}"
    return [join $out \n]\n
}

#---- The datasheet ----

proc tubias::yq {text} {
    # a YAML double-quoted scalar
    return "\"[string map [list \\ \\\\ \" \\\"] $text]\""
}

# Blocks of conditions a form runs: {suffix procs temps supplies ?resistors?}; a CACE
# parameter crosses its conditions, so the short form (points, not a cross) is one block per
# corner. A block of a bench with resistor corners (BENCH given) has a fifth element, the
# values of the condition rcorner (nom, low, high): the full form crosses them with the
# rest, as sim/corners.tcl's corners_of does; a block of any other bench has none, and its
# template no rcorner.
proc tubias::cace_blocks {form {bench ""}} {
    set c [cace_corners]
    set sup [dict get $c supplies]
    set rcs [expr {$bench eq "" ? {} : [cace_bench_rcorners $form $bench]}]
    switch $form {
        full {
            set b [list "" [dict get $c processes] [dict get $c temperatures] [dict values $sup]]
            if {[llength $rcs]} { lappend b [concat nom $rcs] }
            return [list $b]
        }
        short {
            set out {}
            foreach name [cace_corners_of short] {
                lassign [cace_corner_parts $name] pr t s r
                set b [list _$name [list $pr] [list $t] [list [dict get $sup $s]]]
                if {[llength $rcs] || $r ne "nom"} { lappend b [list $r] }
                lappend out $b
            }
            return $out
        }
    }
    error "tubias: form '$form' is neither full nor short"
}

proc tubias::cace_is_typical {block} {
    set c [cace_corners]
    lassign [split [dict get $c typical] _] pr t s
    lassign $block - procs temps sups rcs
    return [expr {$procs eq [list $pr] && $temps eq [list $t] && [llength $sups] == 1 && abs([lindex $sups 0] - [dict get $c supplies $s]) < 1e-9 && $rcs in {{} nom}}]
}

# Parameters of a form: list of {name bench block rows}
proc tubias::cace_params {form {block tubias_pair}} {
    variable benches
    set c [cace_corners]
    lassign [split [dict get $c typical] _] tpr tt ts
    set rows [cace_rows $block]
    set out {}
    foreach bench [dict keys $benches] {
        set mine [lmap r $rows {expr {[dict get $r cbench] eq $bench ? $r : [continue]}}]
        if {![llength $mine]} { continue }
        # a typical-only bench that the short form does not run (sim/corners.tcl: full_only)
        if {$form eq "short" && $bench in [dict get $c typical_only] && ![cace_bench_runs short [dict get $c typical] $bench]} { continue }
        set typblock [list _typical [list $tpr] [list $tt] [list [dict get $c supplies $ts]]]
        if {[llength [cace_bench_rcorners $form $bench]]} { lappend typblock nom }
        set blocks [cace_blocks $form $bench]
        # the short form's blocks are single corners: keep those where the bench runs
        # (the short form runs the benches of info rows at the extremes only)
        if {$form eq "short" && $bench ni [dict get $c typical_only]} {
            set blocks [lmap b $blocks {expr {[cace_bench_runs short [string range [lindex $b 0] 1 end] $bench] ? $b : [continue]}}]
        }
        if {$bench in [dict get $c typical_only]} {
            set blocks [lmap b $blocks {expr {[cace_is_typical $b] ? $b : [continue]}}]
            if {![llength $blocks]} { set blocks [list [lreplace $typblock 0 0 ""]] }
        }
        set has_typ 0
        foreach b $blocks {
            set typ [cace_is_typical $b]
            if {$typ} { set has_typ 1 }
            set rs [lmap r $mine {expr {[dict get $r mode] ne "tt" || $typ ? $r : [continue]}}]
            lappend out [list $bench[lindex $b 0] $bench $b $rs]
        }
        # rows held at typical only, when no block of the form is the typical corner
        set ttrows [lmap r $mine {expr {[dict get $r mode] eq "tt" ? $r : [continue]}}]
        if {!$has_typ && [llength $ttrows]} {
            lappend out [list ${bench}_typical $bench $typblock $ttrows]
        }
    }
    return $out
}

# Limit of a row as CACE spec entries (YAML lines, indented by IND)
proc tubias::cace_spec_entries {lim ind} {
    switch [lindex $lim 0] {
        ge  { return "${ind}minimum:\n${ind}  value: [lindex $lim 1]\n" }
        le  { return "${ind}maximum:\n${ind}  value: [lindex $lim 1]\n" }
        abs { return "${ind}minimum:\n${ind}  value: -[lindex $lim 1]\n${ind}maximum:\n${ind}  value: [lindex $lim 1]\n" }
        default {
            return "${ind}minimum:\n${ind}  value: any\n${ind}typical:\n${ind}  value: any\n${ind}maximum:\n${ind}  value: any\n"
        }
    }
}

proc tubias::cace_row_display {r} {
    set lim [dict get $r lim]
    set spec [dict get $r specification]
    set d "[dict get $r id]: [dict get $r quantity]"
    if {[dict get $r bench] eq "supply:vmin"} {
        append d " (the specification's [dict get $r limit] V: the lowest supply held is at most [lindex $lim 1] V; the range the design runs at is held by tubias's check)"
    }
    if {[dict get $r mode] eq "spread"} { append d " (the max/min ratio is in tubias's check table)" }
    # no "|": CACE prints the display into a Markdown table
    append d "; specification: $spec; limit: [dict get $r limit]"
    return [string map {| /} $d]
}

# RAILS (dict vddc_tt, vssc_tt in volts), when given, fills the fixed rails of the
# uncontrolled OTA; make datasheet takes them from the typical operating point.
proc tubias::cace_yaml {p form {rails {}} {block tubias_pair}} {
    variable benches
    set script [cace_dut $block script]
    set c [cace_corners]
    set y ""
    set what [cace_dut $block what]
    append y "# CACE datasheet of [dict get $p name][expr {$what eq "" ? "" : ": $what"}] ([string map {full "full form: every corner" short "short form: the corners of make test"} $form])\n"
    append y "# generated by tubias from spec/[cace_dut $block spec], sim/corners.tcl and the benches; do not edit\n"
    append y "name: $block\n"
    append y "description: [yq [apply [list {*}[cace_dut $block description] ::tubias] $p]]\n"
    append y "commit: \"\"\n"
    append y "PDK: sky130A\n"
    append y "cace_format: 5.2\n"
    append y "authorship:\n  designer: \"tubias generator\"\n  license: \"Apache-2.0\"\n"
    append y "paths:\n"
    foreach {k v} {root .. schematic xschem netlist netlist runs runs documentation docs templates cace/templates scripts cace/scripts magic mag layout gds} {
        append y "  $k: $v\n"
    }
    append y "pins:\n"
    set pmap [list @IREFPIN@ [fmt_eng [expr {[dict get $p mirror_k] * [dict get $p iref]}] A] @VREF@ [dict get $p vref] \
        @VDDRANGE@ "[dict get $p vdd_nom] V ±[format %g [expr {100 * [dict get $p vdd_tol]}]] %"]
    foreach {pin disp type dir desc} [string map $pmap [cace_dut $block pins]] {
        append y "  $pin:\n    display: [yq $disp]\n    description: [yq $desc]\n    type: $type\n    direction: $dir\n"
        if {$type eq "power" && $pin eq "VDD"} {
            append y "    Vmin: [dict get $c supplies low]\n    Vmax: [dict get $c supplies high]\n"
        }
    }
    lassign [split [dict get $c typical] _] tpr tt ts
    append y "default_conditions:\n"
    append y "  corner:\n    display: Corner\n    description: \"process corner: the kit's section of sky130.lib.spice of that name (_mm adds mismatch), with the model files tubias's devices need (tubias::model_section)\"\n    typical: $tpr\n"
    append y "  temperature:\n    display: Temperature\n    unit: °C\n    typical: $tt\n"
    append y "  vdd:\n    display: VDD\n    description: \"global supply\"\n    unit: V\n    typical: [dict get $c supplies $ts]\n"
    foreach r [cace_dut $block conditions] {
        switch $r {
            mc_runs - ptat_mc_runs {
                append y "  $r:\n    display: \"Monte Carlo runs\"\n    description: \"runs of the fixed-seed mismatch Monte Carlo ($form form)\"\n    typical: [dict get $c $r $form]\n"
            }
            vddc_tt - vssc_tt {
                append y "  $r:\n    display: \"[string toupper [string range $r 0 3]] at typical\"\n"
                append y "    description: \"[expr {$r eq "vddc_tt" ? "VDDctrl" : "VSSctrl"}] at tt, 27 °C, nominal supply: the fixed rails of the uncontrolled OTA (filled in by make datasheet from the typical operating point)\"\n    unit: V\n"
                if {[dict exists $rails $r]} { append y "    typical: [dict get $rails $r]\n" }
            }
            rcorner {
                append y "  rcorner:\n    display: \"Resistor corner\"\n"
                append y "    description: \"sheet resistance of the kit's poly resistors: the kit's continuous/parameters_res_<rcorner>.spice in place of the nominal one in the corner's section (nom, low, high; sim/corners.tcl: resistors)\"\n"
                append y "    typical: nom\n"
            }
            default { error "tubias: no default condition '$r' (cace_duts of $block)" }
        }
    }
    append y "parameters:\n"
    foreach prm [cace_params $form $block] {
        lassign $prm name bench cblock rows
        lassign $cblock suffix procs temps sups rcs
        append y "  $name:\n"
        append y "    display: [yq "[dict get $benches $bench][expr {$suffix eq "" ? "" : " ([string trimleft $suffix _])"}]"]\n"
        append y "    description: [yq "bench $bench of sim/ (lib/tubias/benches.tcl), run by CACE"]\n"
        append y "    spec:\n"
        foreach r $rows {
            append y "      [dict get $r id]:\n"
            append y "        display: [yq [cace_row_display $r]]\n"
            if {[dict get $r reason] ne ""} {
                append y "        description: [yq "basis of the limit: [dict get $r reason]"]\n"
            }
            if {[dict get $r unit] ne ""} { append y "        unit: [yq [dict get $r unit]]\n" }
            append y [cace_spec_entries [dict get $r lim] "        "]
        }
        append y "    tool:\n      ngspice:\n        template: $bench.sch\n        format: ascii\n        suffix: .data\n"
        append y "        variables: \[null, null, null, null\]\n"
        append y "        script: $script\n"
        append y "        script_variables: \[[join [lmap r $rows {dict get $r id}] {, }]\]\n"
        append y "    conditions:\n"
        set conds [list corner $procs temperature $temps vdd $sups]
        if {[llength $cblock] > 4} { lappend conds rcorner $rcs }
        foreach {cond vals} $conds {
            if {[llength $vals] == 1} {
                append y "      $cond:\n        typical: [lindex $vals 0]\n"
            } else {
                append y "      $cond:\n        enumerate: \[[join $vals {, }]\]\n"
            }
        }
    }
    set only [cace_layout_only $block]
    if {[llength $only]} {
        append y "# rows of spec/[cace_dut $block spec] that no CACE tool measures, held by tubias's check only\n"
        append y "# (check/check.tcl reads them from build/<name>/layout/*.res):\n"
        foreach r [cace_rows $block] {
            if {[dict get $r id] in $only} { append y "#   [dict get $r id]: [cace_row_display $r]\n" }
        }
    }
    set others [cace_other_rows $block]
    if {[llength $others]} {
        append y "# rows of spec/[cace_dut $block spec] that are not [expr {$what eq "" ? $block : $what}]'s, held by tubias's check only:\n"
        append y "#   [join $others {, }]\n"
    }
    foreach ph [cace_physical $block] {
        lassign $ph id tool res unit max disp r
        append y "  $id:\n    display: [yq $disp]\n    spec:\n      $res:\n"
        append y "        display: [yq [cace_row_display $r]]\n"
        if {[dict get $r lim] eq {ge 1}} {
            append y "        description: \"tubias holds lvs_match ≥ 1 (every cell matches); CACE counts LVS errors\"\n"
        }
        if {$unit ne ""} { append y "        unit: [yq $unit]\n" }
        append y "        maximum:\n          value: $max\n"
        if {$tool eq "klayout_drc"} {
            # without feol and beol the kit's deck runs no rule and reports clean
            append y "    tool:\n      klayout_drc:\n        args: \[-rd, feol=1, -rd, beol=1, -rd, offgrid=1\]\n"
        } else {
            append y "    tool: $tool\n"
        }
    }
    return $y
}

#---- Postprocessing: "name value" lines -> one named result per row, SI units ----
proc tubias::cace_script_text {{block tubias_pair}} {
    set map {}
    foreach r [cace_rows $block] {
        set lim [dict get $r lim]
        # a missing or failed measurement fails the row, as in tubias's check:
        # it stands in as -inf where a minimum holds, +inf where only a maximum does
        set fill [dict get {ge -inf abs -inf le inf info nan} [lindex $lim 0]]
        lappend map "    [yq [dict get $r id]]: ([yq [dict get $r cbench]], [yq [dict get $r key]], [yq [dict get $r unit]], float([yq $fill])),"
    }
    return [string map [list @MAP@ [join $map \n] @SPEC@ [cace_dut $block spec]] {# CACE postprocessing of tubias benches (generated by tubias; do not edit).
# Each bench writes "name value" lines to CACE{simpath}/CACE{filename}_CACE{N}.data;
# this turns them into one result per row of spec/@SPEC@, in SI units.
import math
import os

from cace.common.spiceunits import spice_unit_convert

# row id: (bench, result name, unit of the bench's figure, value if missing)
ROWS = {
@MAP@
}


def read(path):
    values = {}
    if os.path.isfile(path):
        with open(path, encoding="utf-8") as f:
            for line in f:
                words = line.split()
                if len(words) == 2:
                    try:
                        values[words[0]] = float(words[1])
                    except ValueError:
                        values[words[0]] = math.nan
    return values


def postprocess(results, conditions):
    bench = conditions["filename"]
    values = read(os.path.join(conditions["simpath"], f"{bench}_{conditions['N']}.data"))
    out = {}
    for row, (b, key, unit, missing) in ROWS.items():
        if b != bench:
            continue
        v = values.get(key, math.nan)
        if math.isnan(v):
            v = missing
        elif unit:
            v = float(spice_unit_convert((unit, str(v))))
        out[row] = [v]
    return out
}]
}

# Every file of cace/ for a design, as a dict path -> text (views of tubias.tcl add it):
# the datasheet of each block, its templates and its script (cace/templates/ is shared: a
# bench is one block's)
proc tubias::cace_views {p} {
    set v {}
    foreach block [cace_dut_names] {
        dict set v cace/$block.yaml [cace_yaml $p full {} $block]
        foreach bench [lsort -unique [lmap prm [cace_params full $block] {lindex $prm 1}]] {
            if {[dict exists $v cace/templates/$bench.sch]} { error "tubias: bench '$bench' is in the datasheets of two blocks" }
            dict set v cace/templates/$bench.sch [cace_template $p $bench $block]
        }
        dict set v cace/scripts/[cace_dut $block script] [cace_script_text $block]
    }
    return $v
}

# The parameter dict of a design folder (its tubias.design)
proc tubias::read_design {dir} {
    set p {}
    foreach line [split [slurp [file join $dir tubias.design]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} { continue }
        dict set p {*}$line
    }
    return $p
}

#---- Characterisation benches (make characterise): built from the benches of sim/ ----
# Templates with the placeholders of sim/run.tcl; datasheet/characterise.tcl runs them
# through sim/run.tcl bench. Extra output goes to files named after @RESULT@.

# Rename the devices and nodes of a netlist fragment, token by token (MAP: old -> new)
proc tubias::rename_tokens {text map} {
    set out {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match {\**} $line]} { lappend out $line; continue }
        set toks {}
        foreach t [split $line " "] {
            lappend toks [expr {[dict exists $map $t] ? [dict get $map $t] : $t}]
        }
        lappend out [join $toks " "]
    }
    return [join $out \n]\n
}

# Waveforms: the loop-gain and rejection benches, writing their curves beside the result
# (@RESULT@_p.wave, @RESULT@_n.wave: frequency, |T| in dB, phase; @RESULT@.wave: rejections)
proc tubias::bench_lg_wave {p} {
    set s [bench_lg $p]
    set n [regsub -all -line {^meas ac fc_(\w+) when} $s "wrdata @RESULT@_\\1.wave mag ph\n&" s]
    if {$n != 2} { error "tubias: lg bench changed shape (found $n loops)" }
    return $s
}
proc tubias::bench_psrr_wave {p} {
    set s [bench_psrr $p]
    if {![regsub -line {^let ro = .*$} $s "&\nwrdata @RESULT@.wave rd rs ro" s]} { error "tubias: psrr bench changed shape" }
    return $s
}

# The kit's process Monte Carlo as global draws. Section mc of sky130.lib.spice gives each
# process knob as ".param NAME = BASE + MC_PR_SWITCH*AGAUSS(0,S,1)"; ngspice draws such a
# param afresh wherever a device subcircuit uses it, so "process" variation comes out per
# device (two identical devices side by side differ), which is mismatch. Here the section
# is rebuilt from the kit's own files with every knob a constant, and the bench redraws
# the knobs once per run (alterparam, then reset): one draw for the whole die.
# Returns {deck knobs}: the section's text (@PDK_ROOT@ for the kit), knobs {name base kind s}.
proc tubias::process_knobs {} {
    global env
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![regexp {\n\.lib mc\n(.*?)\n\.endl mc} [slurp [file join $lib sky130.lib.spice]] -> sec]} {
        error "tubias: the kit's sky130.lib.spice has no section mc"
    }
    set deck "* section mc of the kit, its process knobs as constants redrawn per run\n"
    set knobs {}
    foreach line [split $sec \n] {
        if {![regexp {^\.include (\S+)} $line -> inc]} { append deck $line\n; continue }
        set text [slurp [file join $lib $inc]]
        # the *_mc parameters (threshold, oxide) that the kit's ngspice files set to 0,
        # with their deviations only in the comments ("vary NAME dist=gauss std=S*process_mc_factor",
        # the process statistics of the original deck): drawn here as those comments say
        set vary {}
        foreach {- n dist sd pc} [regexp -all -inline -line {^\*\s+vary\s+(\w+_mc)\s+dist=(gauss)\s+std=([0-9.eE+-]+)\*process_mc_factor(\s+percent=yes)?} $text] {
            if {[regexp -line "^\\+\\s*$n\\s*=\\s*(\\S+)\\s*\$" $text -> base]} {
                lappend vary [list $n $base [expr {$pc ne "" ? "PERCENT" : "VARY"}] $sd]
            }
        }
        if {[llength $vary]} {
            append deck "* from $inc (its *_mc process parameters are redrawn per run)\n"
            foreach l [split $text \n] {
                if {![string match {\**} $l] && [string trim $l] ne ""} { append deck [regsub {\s*;.*$} $l ""]\n }
            }
            lappend knobs {*}$vary
            continue
        }
        if {![string match -nocase *MC_PR_SWITCH* $text]} {
            append deck ".include @PDK_ROOT@/sky130A/libs.tech/combined/$inc\n"
            continue
        }
        append deck "* from $inc\n"
        foreach l [split $text \n] {
            if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*\{?([-+0-9.eE]+)(?:\+corner_factor\*([-+0-9.eE]+))?\}?\s*\+\s*(?:process_mc_factor\*)?MC_PR_SWITCH\*(AGAUSS|GAUSS|EXP\(AGAUSS)\(0,([0-9.eE+-]+),1\)\)?\s*$} $l -> n a b kind sd]} {
                # corner_factor and process_mc_factor are 1 in section mc
                set base [expr {$a + ($b eq "" ? 0 : $b)}]
                append deck ".param $n = $base\n"
                lappend knobs [list $n $base $kind $sd]
            } elseif {[string match -nocase *MC_PR_SWITCH* $l]} {
                error "tubias: cannot read the process knob '$l' of $inc"
            } elseif {![string match {\**} $l]} {
                append deck $l\n
            }
        }
    }
    return [list $deck $knobs]
}

# ngspice lines that redraw the process knobs (AGAUSS(0,s,1): normal with deviation s;
# GAUSS(0,r,1): relative to a nominal of 0, so 0, as the kit's expression gives)
proc tubias::process_draw {knobs} {
    set l {}
    foreach k $knobs {
        lassign $k n base kind sd
        switch $kind {
            AGAUSS  { lappend l "  let pv = $base + $sd*sgauss(0)" "  alterparam $n = \$&pv" }
            GAUSS   { }
            VARY    { lappend l "  let pv = $base + $sd*sgauss(0)" "  alterparam $n = \$&pv" }
            PERCENT { lappend l "  let pv = $base*(1 + $sd/100*sgauss(0))" "  alterparam $n = \$&pv" }
            default { lappend l "  let pv = $base + exp($sd*sgauss(0))" "  alterparam $n = \$&pv" }
        }
    }
    return [join $l \n]
}

# Process-only (KIND process: section mc, drawn once per run) or mismatch-only (KIND mismatch: section
# @CORNER@_mm) Monte Carlo of the controlled OTA and the uncontrolled one, RUNS runs from
# SEED. The controlled block is the DUT of sim/ (pair, N loads, OTA in unity gain) with
# the open-loop and slew copies of the ota bench on the regulated rails; the uncontrolled
# one is the same: the same OTA and N loads on fixed rails at the typical VDDctrl/VSSctrl,
# with the copies of the ota_fixed bench. One line per run to @RESULT@.runs:
#   run iload_c iload_u iota_c iota_u vos_c vos_u gain_c gain_u gbw_c gbw_u pm_c pm_u slew_c slew_u
# (nA per load, nA, mV, dB, kHz, deg, V/ms; 1e99 where a measurement found nothing).
# Slew: 10 to 90 % of the step the output makes (the ota bench takes vref ± 40 mV).
# Each OTA instance draws its own mismatch: offset and current come from the unity-gain
# OTA, gain, GBW and phase margin from the open-loop copy, slew from the slew copy.
# SLEW_RUNS: the first runs that also run the slew transient (the rest skip it: the
# transient of one run costs ten times its operating point and AC analysis).
proc tubias::bench_mcchar {p kind seed runs {slew_runs ""}} {
    if {$slew_runs eq ""} { set slew_runs $runs }
    set n [dict get $p nload]
    set section [dict get {process mc mismatch @CORNER@_mm} $kind]
    set s [bench_header $p "$kind-only Monte Carlo of the controlled and the uncontrolled OTA, seed $seed, $runs runs" $section]
    set draw ""
    if {$kind eq "process"} {
        lassign [process_knobs] deck knobs
        set libline ".lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice mc"
        if {[string first $libline $s] < 0} { error "tubias: bench header changed shape" }
        set s [string map [list $libline [string trimright $deck \n]] $s]
        set draw [process_draw $knobs]\n
    }
    set dut [dut $p]
    append s "Vdd vdd 0 {vdd}\n" $dut
    # controlled: open-loop and slew copies on the regulated rails, as in the ota bench
    append s [ota_lines $p vddc vssc]
    # uncontrolled: fixed rails, the unity-gain OTA of the ota_fixed bench, the same N loads
    foreach line [split [bench_ota_fixed $p] \n] {
        if {[regexp {^(Vfp|Vfn|Vfo|Xf|Clf) } $line]} { append s $line\n }
    }
    set map {}
    foreach line [split $dut \n] {
        if {[regexp {^(Vl|Xl)(\d+) } $line -> k i]} {
            dict set map Vl$i Vu$i; dict set map Xl$i Xu$i; dict set map vl$i vu$i; dict set map y$i yu$i
        }
    }
    dict set map vddc fp; dict set map vssc fn
    append s [rename_tokens [join [lsearch -all -inline -regexp [split $dut \n] {^(Vl|Xl)\d+ }] \n] $map]
    set omap {}
    foreach t {Vinp inp Xo inn o Lfb Cfb Vfbc fbc Sfb fbsw Clo Vst st Xs sn Cls vddc vssc} { dict set omap $t ${t}f }
    dict set omap vddc fp; dict set omap vssc fn
    append s [rename_tokens [ota_lines $p vddc vssc] $omap]
    set cols {iload_c iload_u iota_c iota_u vos_c vos_u gain_c gain_u gbw_c gbw_u pm_c pm_u slew_c slew_u}
    set save {v(out) v(fout) v(vref) v(o) v(of) v(sn) v(snf) i(vota) i(vfo)}
    for {set i 1} {$i <= $n} {incr i} { lappend save i(vl$i) i(vu$i) }
    append s ".control\nset num_threads=1\nsave [join $save]\nsetseed $seed\nsetplot const\nlet runs = $runs\n"
    foreach c $cols { append s "let $c = vector(runs)*0 + 1e99\n" }
    append s "let k = 0\ndowhile k < runs\n" $draw "  reset\n  op\n"
    append s [collect_loads $p] \n
    append s "let iload_c\[k\] = mean(il)*1e9\n"
    append s [string map {"let il = " "let iu = " "let il\[" "let iu\[" "i(vl" "i(vu"} [collect_loads $p]] \n
    append s [join {
        "let iload_u[k] = mean(iu)*1e9"
        "let iota_c[k] = i(vota)*1e9"
        "let iota_u[k] = i(vfo)*1e9"
        "let vos_c[k] = (v(out) - v(vref))*1e3"
        "let vos_u[k] = (v(fout) - v(vref))*1e3"
        "alter vfbc dc = 0"
        "alter vfbcf dc = 0"
        "ac dec 20 1 100meg"
    } \n] \n
    # the measurements of ota_control, on each copy
    foreach {sfx o} {c o u of} {
        append s [join [list \
            "let a = db(v($o))" \
            "let ph = 180/pi*cph(v($o))" \
            "meas ac g_$sfx find a at=1" \
            "meas ac f_$sfx when a=0 fall=1" \
            "meas ac p_$sfx find ph when a=0 fall=1" \
            "let gain_$sfx\[k\] = g_$sfx" \
            "let gbw_$sfx\[k\] = f_$sfx/1e3" \
            "let pm_$sfx\[k\] = 180 + p_$sfx" \
        ] \n] \n
    }
    # the transient of the ota bench (ota_control), and the time of the step it applies
    variable ota_step_us
    if {![regexp -line {^tran \S+ (\S+).*$} [ota_control] tranline tstop]} { error "tubias: ota_control has no tran line" }
    # the open-loop copies' switches closed for the transient, as ota_control closes the bench's
    # (ota_lines says why); opened again above before each run's AC analysis
    append s "if k < $slew_runs\n" "alter vfbc dc = 1\nalter vfbcf dc = 1\n" $tranline\n
    # 10 and 90 % of the step the output really makes: with mismatch the output sits at
    # the offset, not at vref, so the fixed levels of the ota bench may never be crossed
    foreach {sfx o} {c sn u snf} {
        append s [join [list \
            "meas tran v0_$sfx find v($o) at=[expr {$ota_step_us - 0.1}]u" \
            "meas tran v1_$sfx find v($o) at=$tstop" \
            "let lo_$sfx = v0_$sfx + 0.1*(v1_$sfx - v0_$sfx)" \
            "let hi_$sfx = v0_$sfx + 0.9*(v1_$sfx - v0_$sfx)" \
            "meas tran t10_$sfx when v($o)=\$&lo_$sfx rise=1 from=${ota_step_us}u" \
            "meas tran t90_$sfx when v($o)=\$&hi_$sfx rise=1 from=${ota_step_us}u" \
            "let slew_$sfx\[k\] = 0.8*(v1_$sfx - v0_$sfx)/(t90_$sfx - t10_$sfx)/1e3" \
        ] \n] \n
    }
    append s "end\n" "  echo tubias-mc-run \$&k of \$&runs\n  destroy all\n  let k = k + 1\nend\n"
    append s "let j = 0\ndowhile j < runs\n"
    set vars {}
    foreach c $cols { append s "  let x_$c = $c\[j\]\n"; lappend vars "\$&x_$c" }
    append s "  echo \$&j [join $vars] >> @RESULT@.runs\n  let j = j + 1\nend\n"
    append s "let mc_runs = runs\n" [emit {mc_runs}] \n
    append s "quit\n.endc\n.end\n"
    return $s
}

# The named results of a form's datasheet in the order CACE prints them:
# {parameter row result} (row: the spec row; result: CACE's named result)
proc tubias::cace_order {form {block tubias_pair}} {
    set order {}
    foreach prm [cace_params $form $block] {
        foreach r [lindex $prm 3] { lappend order [list [lindex $prm 0] [dict get $r id] [dict get $r id]] }
    }
    foreach ph [cace_physical $block] { lappend order [list [lindex $ph 0] [lindex $ph 0] [lindex $ph 2]] }
    return $order
}

# The physical parameters: {row_id tool result unit maximum display row} for every layout
# row of the block's spec table a CACE tool measures (cace_duts: layout_tools)
proc tubias::cace_physical {{block tubias_pair}} {
    set cace_layout_tools [cace_dut $block layout_tools]
    set out {}
    foreach r [cace_rows $block] {
        if {[dict get $r cbench] ne "layout" || ![dict exists $cace_layout_tools [dict get $r key]]} { continue }
        lassign [dict get $cace_layout_tools [dict get $r key]] tool res unit
        set lim [dict get $r lim]
        set max [expr {[lindex $lim 0] eq "le" ? [lindex $lim 1] : 0}]
        lappend out [list [dict get $r id] $tool $res $unit $max [dict get $r quantity] $r]
    }
    return $out
}

# Layout rows of the block's spec table that no CACE tool measures (tubias's check holds them)
proc tubias::cace_layout_only {{block tubias_pair}} {
    set cace_layout_tools [cace_dut $block layout_tools]
    set out {}
    foreach r [cace_rows $block] {
        if {[dict get $r cbench] eq "layout" && ![dict exists $cace_layout_tools [dict get $r key]]} { lappend out [dict get $r id] }
    }
    return $out
}

# Ids of the rows of the block's spec table that are not the block's (spec/ptat.tsv's sys_*
# rows: the served block fed by the reference, held by tubias's check only)
proc tubias::cace_other_rows {{block tubias_pair}} {
    set out {}
    foreach r [read_tsv [file join [cace_root] spec [cace_dut $block spec]]] {
        if {![string match [cace_dut $block rows] [dict get $r id]]} { lappend out [dict get $r id] }
    }
    return $out
}
