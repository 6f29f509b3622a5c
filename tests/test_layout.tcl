# The layout: every configuration builds in Magic from the device lists,
# is clean in Magic's drc(full) and in KLayout's sky130A_mr.drc, and matches its
# xschem schematics in LVS; a rebuild gives identical cells; and each check is seen
# to fail on a fault planted into a copy of a generated layout. The cells: the pair,
# the OTA, the served block, the PTAT reference (tubias_ptat) and the served block fed
# by it (tubias_top_ptat, which holds all the others: both DRC decks run on it).
#
# The committed designs are checked (test_regen holds them, layout included, to what the
# generator writes today); their layout flow runs in build/<name>/layout, where the
# post-layout benches (test_post_layout) find the extracted netlists.

set ::lay_runner [file join $::root layout run.tcl]
source [file join $::root lib tubias layout.tcl]

proc lay_res {path} {
    if {![file exists $path]} { fail "missing result $path" }
    set d {}
    foreach line [split [string trim [slurp $path]] \n] { dict set d [lindex $line 0] [lrange $line 1 end] }
    return $d
}

# a committed design of a configuration, and its layout folder
proc lay_design {name} {
    set design [file join $::root designs $name]
    if {![file exists [file join $design mag layout.manifest]]} { fail "$name: the design has no layout (run make designs)" }
    return [list $design [file join $::root build $name layout]]
}

proc lay_stage {stage design out} {
    set t0 [clock milliseconds]
    lassign [run tclsh $::lay_runner $stage $design $out] rc msg
    if {$rc} { fail "layout/run.tcl $stage [file tail [file dirname $out]]: $msg" }
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# the spec's area limit for the pair, in mm² (row `area`, limit like "≤0.015")
source [file join $::root lib tubias spec.tcl]
proc lay_area_limit {} {
    if {[catch {tubias::spec_limit spec.tsv area le} lim]} { fail $lim }
    return [lindex $lim 1]
}

# build, both DRC decks zero, LVS match (every cell), the pair within the area row,
# extraction, pictures; stage times noted
proc test_layout_1_configs {} {
    # the configurations' flows (build, drc, lvs, pex, png) side by side
    set names {}
    set cmds {}
    foreach cfg [lsort [glob -directory [file join $::root configs] *.args]] {
        set name [file rootname [file tail $cfg]]
        lassign [lay_design $name] design out
        file delete -force {*}[lmap f {times build drc lvs pex} {file join $out $f.res}]
        lappend names $name
        lappend cmds [list tclsh $::lay_runner all $design $out]
    }
    foreach name $names r [run_parallel $cmds] {
        lassign $r rc msg
        if {$rc} { fail "layout/run.tcl all $name: $msg" }
    }
    foreach name $names {
        lassign [lay_design $name] design out
        set t [lmap {k v} [lay_res [file join $out times.res]] {list [string map {_seconds ""} $k] [lindex $v 0]}]
        set t [concat {*}$t]
        set drc [lay_res [file join $out drc.res]]
        set lvs [lay_res [file join $out lvs.res]]
        set bld [lay_res [file join $out build.res]]
        set pex [lay_res [file join $out pex.res]]
        # the rows drc_rules, drc_magic, drc_klayout and lvs of spec/spec.tsv, their limits read there
        foreach {row res key why} [list \
            drc_rules $drc klayout_categories "KLayout's rule categories (feol/beol not on?)" \
            drc_magic $drc magic_drc "Magic drc(full) errors (see $out/drc/magic_drc.txt)" \
            drc_klayout $drc klayout_drc "KLayout errors (see $out/drc/klayout_drc.txt)" \
            lvs $lvs lvs_match "LVS ([dict get $lvs]; see $out/lvs/*.netgen.txt)"] {
            set lim [tubias::spec_limit spec.tsv $row]
            set v [expr {[dict exists $res $key] ? [dict get $res $key] : "missing"}]
            if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?$} $v] || ![tubias::limit_holds $lim $v]} { fail "$name: $why: '$v', row $row holds [dict get [tubias::spec_row spec.tsv $row] limit]" }
        }
        foreach c {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat} {
            if {![dict exists $pex ${c}_R] || [dict get $pex ${c}_R] == 0 || [dict get $pex ${c}_C] == 0} { fail "$name: extraction of $c has no R or no C" }
        }
        # the whole block's extractions with their probe ports, which the post-layout benches run
        foreach d {pexc pex} { foreach c {tubias_top_probe tubias_top_ptat_probe} {
            if {![file exists [file join $out $d $c.spice]]} { fail "$name: no $d/$c.spice" }
        } }
        foreach c {tubias_ptat tubias_top_ptat} {
            if {[dict get $lvs lvs_$c] != 1} { fail "$name: LVS of $c does not match" }
        }
        # the reference's extracted netlists keep the schematic's pin order
        foreach d {pex pexc} {
            set net [slurp [file join $out $d tubias_ptat.spice]]
            if {![regexp -line {^\.subckt tubias_ptat VDD VSS IOUT$} $net]} { fail "$name: $d/tubias_ptat.spice does not start .subckt tubias_ptat VDD VSS IOUT" }
        }
        set area [lindex [dict get $bld pair_area_mm2] 0]
        if {$area > [lay_area_limit]} { fail "$name: the pair's bounding box is $area mm², over the spec's area row ([lay_area_limit] mm²)" }
        note "$name: DRC Magic 0, KLayout 0 ([dict get $drc klayout_categories] categories); LVS match (pair, ota, top, ptat, top_ptat); pair $area mm² (area row [lay_area_limit]); ptat [lindex [dict get $bld ptat_area_mm2] 0] mm² ([join [dict get $bld ptat_bbox_um]] um)"
        note "$name: seconds: [join [lmap {k v} $t {format "%s %.1f" $k $v}] {, }]"
    }
}

# a redraw of the committed design writes the same bytes
proc test_layout_2_rebuild_identical {} {
    lassign [lay_design tubias_n4] design out
    set again [file join $::tbuild layout redraw_n4]
    file delete -force $again
    lassign [run tclsh << "lappend auto_path [list [file join $::root lib]]; package require tubias
        set a \[string trim \[tubias::slurp [list [file join $::root configs tubias_n4.args]]\]\]
        set args {}; foreach {k v} \$a { dict set args \[string range \$k 2 end\] \$v }
        tubias::draw_layout \[tubias::params \$args\] [list $again]"] rc msg
    if {$rc} { fail "redraw: $msg" }
    set d [diff_trees [file join $design mag] [file join $again mag]]
    if {[llength $d]} { fail "a redraw differs from the committed layout: [join $d {; }]" }
    note "tubias_n4: a redraw gives the committed .mag files byte for byte ([llength [tree [file join $again mag]]] files)"
}

#---- planted faults ----
# Every fault of the fixed list is planted in a copy of each configuration's built layout
# (build/<name>/layout, from test_layout_1), and the flow's stage that must catch it runs on
# the three copies side by side.
source [file join $::root layout verdict.tcl]
proc lay_names {} { return [lsort [lmap f [glob -directory [file join $::root configs] *.args] {file rootname [file tail $f]}]] }

# a copy of the built layout of configuration NAME, with its own folder for each fault
proc lay_fault_copy {name tag} {
    lassign [lay_design $name] design out
    if {![file exists [file join $out mag]]} { fail "$name: no built layout in $out (test_layout_1 builds it)" }
    set f [file join $::tbuild layout fault_${name}_$tag]
    file delete -force $f
    file mkdir $f
    file copy [file join $out mag] [file join $f mag]
    file copy [file join $out layout.manifest] [file join $f layout.manifest]
    # the build stage's results (the cells' bounding boxes the gate holds the drawn cells to)
    file copy [file join $out build.res] [file join $f build.res]
    set m {}
    foreach line [split [string trim [slurp [file join $out layout.manifest]]] \n] { dict set m [lindex $line 0] [lindex $line 1] }
    return [list $design $f $m]
}

# run one stage of the flow on several copies at once: JOBS {design folder} pairs; returns
# {exit_code output} of each; STRICT: a stage that stops fails the test
proc lay_stages {stage jobs {strict 1}} {
    set cmds [lmap {design f} $jobs {list tclsh $::lay_runner $stage $design $f}]
    set out [run_parallel $cmds]
    if {$strict} {
        foreach {design f} $jobs r $out {
            lassign $r rc msg
            if {$rc} { fail "layout/run.tcl $stage on [file tail $f]: $msg" }
        }
    }
    return $out
}

# run Magic on commands in the copy's mag folder (where the cells are)
proc lay_magic {dir cmds} {
    global env
    spit [file join $dir mag plant.tcl] "$cmds\nquit -noprompt\n"
    lassign [run sh -c "cd [list [file join $dir mag]] && magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc plant.tcl < /dev/null"] rc msg
    file delete [file join $dir mag plant.tcl]
    return $msg
}

proc um {v} { return [format %.3fum $v] }

# A unit cell's .mag text with its channel a fifth narrower: the first rect of the device layer
# loses its top fifth, which becomes plain poly so that the gate stays joined to its contact
proc lay_narrow {t what} {
    if {![regexp {<< (pmoshvt|pmos|nmos) >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t all ly x0 y0 x1 y1]} { fail "$what: no channel" }
    set y1n [expr {$y1 - ($y1 - $y0) / 5}]
    set t [string map [list $all "<< $ly >>\nrect $x0 $y0 $x1 $y1n"] $t]
    if {![regsub {<< poly >>\n} $t "<< poly >>\nrect $x0 $y1n $x1 $y1\n" t]} { fail "$what: no poly" }
    return $t
}

# the unplanted copies pass: the checks can tell a good layout from a bad one
proc test_layout_3_fault_baseline {} {
    set jobs {}
    foreach name [lay_names] { lassign [lay_fault_copy $name none] design f m; lappend jobs $design $f }
    lay_stages lvs $jobs
    foreach {design f} $jobs {
        set lvs [lay_res [file join $f lvs.res]]
        if {[dict get $lvs lvs_match] != 1} { fail "the unplanted copy of [file tail $design] does not match: nothing to plant into" }
    }
    note "unplanted copies of [join [lay_names] {, }]: LVS match"
}

# (a) a replica narrower in the layout only -> property error
proc test_layout_4_fault_missized_replica {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name size] design f m
        set cell ""
        foreach u [dict get $m units] { if {[lindex $u 0] eq "MRP"} { set cell [lindex $u 1]; break } }
        if {$cell eq ""} { fail "$name: no MRP units in the manifest" }
        set path [file join $f mag $cell.mag]
        spit $path [lay_narrow [slurp $path] "$name: $cell"]
        lappend jobs $design $f
    }
    lay_stages lvs $jobs
    set seen {}
    foreach {design f} $jobs {
        set lvs [lay_res [file join $f lvs.res]]
        set rep [slurp [file join $f lvs tubias_pair.netgen.txt]]
        if {[dict get $lvs lvs_tubias_pair] != 0} { fail "[file tail $design]: LVS did not catch the replica narrowed by 20% in the layout" }
        if {![regexp {Property errors were found} $rep] || ![regexp -line {^ *w circuit1: } $rep]} { fail "[file tail $design]: LVS failed, but not on the replica's width" }
        lappend seen "[file tail $design]: [string trim [lindex [regexp -inline -line {^ *w circuit1: .*$} $rep] 0]]"
    }
    note "caught: replica MRP narrowed in the layout only (tubias_pair.netgen.txt) -> [join $seen {; }]"
}

# (b) two nets shorted: a met3 bridge between the VDDC and VSSC bus columns
proc test_layout_5_fault_short {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name short] design f m
        set a [dict get $m bus VDDC]; set b [dict get $m bus VSSC]
        set x0 [expr {min([lindex $a 0], [lindex $b 0])}]; set x1 [expr {max([lindex $a 2], [lindex $b 2])}]
        set y [expr {max([lindex $a 1], [lindex $b 1]) + 2.0}]
        lay_magic $f "load tubias_pair\nbox values [um $x0] [um $y] [um $x1] [um [expr {$y + 0.4}]]\npaint metal3\nsave tubias_pair"
        lappend jobs $design $f
    }
    lay_stages lvs $jobs
    set seen {}
    foreach {design f} $jobs {
        set lvs [lay_res [file join $f lvs.res]]
        if {[dict get $lvs lvs_match] != 0 || [dict get $lvs lvs_tubias_pair] != 0} { fail "[file tail $design]: LVS did not catch VDDC shorted to VSSC" }
        if {[dict get $lvs lvs_tubias_ota] != 1 || [dict get $lvs lvs_tubias_ptat] != 1} { fail "[file tail $design]: a short in the pair failed the OTA's or the reference's LVS too: [dict get $lvs]" }
        lappend seen "[file tail $design]: pair 0, shorted-port warnings [dict get $lvs lvs_shorted_ports]"
    }
    note "caught: VDDC-VSSC short (lvs.res) -> [join $seen {; }]; the OTA and the reference still match"
}

# (c) a net opened: the VDDC bus column cut between two of its connections; first
# plain, then with the VDDC label repeated on the cut-off piece (the false-pass trap)
proc test_layout_6_fault_open {} {
    foreach relabel {0 1} {
        set jobs {}
        foreach name [lay_names] {
            lassign [lay_fault_copy $name open$relabel] design f m
            set col [dict get $m bus VDDC]
            set ys {}
            foreach t [dict get $m tracks] { if {[lindex $t 0] eq "VDDC"} { lappend ys [lindex $t 2] } }
            set ys [lsort -real -unique $ys]
            if {[llength $ys] < 2} { fail "$name: VDDC has fewer than two connections on its column" }
            # cut above the lowest connection
            set yc [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
            lassign $col x0 - x1 -
            set cmd "load tubias_pair\nbox values [um [expr {$x0 - 0.05}]] [um [expr {$yc - 0.2}]] [um [expr {$x1 + 0.05}]] [um [expr {$yc + 0.2}]]\nerase metal3\n"
            if {$relabel} {
                append cmd "box values [um $x0] [um [expr {$yc + 0.5}]] [um $x1] [um [expr {$yc + 0.84}]]\nlabel VDDC c metal3\n"
            }
            append cmd "save tubias_pair"
            lay_magic $f $cmd
            lappend jobs $design $f
        }
        lay_stages lvs $jobs
        foreach {design f} $jobs {
            set lvs [lay_res [file join $f lvs.res]]
            if {[dict get $lvs lvs_tubias_pair] != 0} {
                fail "[file tail $design]: LVS did not catch the VDDC column cut[expr {$relabel ? " with both pieces labelled VDDC" : ""}]"
            }
        }
        note "caught: VDDC opened[expr {$relabel ? ", both pieces labelled VDDC" : ""}] (lvs_tubias_pair 0) in [join [lay_names] {, }]"
    }
}

# (d) shapes moved closer than the rules: one unit cell shifted towards its neighbour,
# leaving 0.1 um where the rules need 0.27 (diff) and 0.14 (met1)
proc test_layout_7_fault_spacing {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name spacing] design f m
        # a unit with a left neighbour in the same row: the replica array
        set row {}
        foreach u [dict get $m units] { if {[lindex $u 0] eq "MRN"} { dict lappend row [lindex $u 3] [lindex $u 2] } }
        set y [lindex [dict keys $row] 0]
        set xs [lsort -real [dict get $row $y]]
        set x [lindex $xs 1]
        set shift [expr {[tubias::lay::r unit_gap] / 1000.0 - 0.1}]
        set cell ""
        foreach u [dict get $m units] { if {[lindex $u 0] eq "MRN"} { set cell [lindex $u 1]; break } }
        # select the instance whose origin is (x, y) and move it left
        set cmd "load tubias_pair\nset hit {}\nforeach i \[cellname list childinst tubias_pair\] {\n"
        append cmd "  if {\[instance list celldef \$i\] ne \"$cell\"} continue\n"
        append cmd "  lassign \[instance list abutment \$i\] a b c d\n"
        append cmd "  if {abs((\$a + \$c) * 0.0025 - $x) < 0.003 && abs((\$b + \$d) * 0.0025 - $y) < 0.003} { lappend hit \$i }\n}\n"
        append cmd "if {\[llength \$hit\] != 1} { puts \"PLANT FAILED \$hit\" } else { select cell \[lindex \$hit 0\]; move w [um $shift]; puts \"PLANTED \$hit\" }\nsave tubias_pair"
        set log [lay_magic $f $cmd]
        if {![regexp {PLANTED} $log]} { fail "$name: could not move the unit cell: [string range $log end-300 end]" }
        lappend jobs $design $f
    }
    lay_stages drc $jobs
    set seen {}
    foreach {design f} $jobs {
        set drc [lay_res [file join $f drc.res]]
        if {[dict get $drc magic_drc] == 0} { fail "[file tail $design]: Magic DRC did not catch a unit cell moved 0.1 um from its neighbour" }
        if {[dict get $drc klayout_drc] == 0} { fail "[file tail $design]: KLayout DRC did not catch a unit cell moved 0.1 um from its neighbour" }
        lappend seen "[file tail $design]: Magic [dict get $drc magic_drc] error boxes, KLayout [dict get $drc klayout_drc] items"
    }
    note "caught: spacing cut to 0.1 um (drc.res) -> [join $seen {; }]"
}

# The engine is not tied to today's device list: a synthetic pair with other kinds of
# arrays (a cascoded mirror of 64 + 8 + 4 interleaved units, gate lengths of 12 and 30 um,
# a 20 um pass device split into fingers, 64 hvt replicas, 100 MOS capacitors of 5 x 5 um,
# MIMs of 10 and 30 um) is drawn by the same code, clean in both DRC decks, and matches.
proc test_layout_8_synthetic_device_list {} {
    lappend ::auto_path [file join $::root lib]
    package require tubias
    # the design parameters (they only set the loads and the OTA here) are those of a
    # shipped configuration, so that the test follows the accepted ranges
    set user [list name tubias_syn]
    foreach {k v} [slurp [file join $::root configs tubias_n4.args]] { dict set user [string range $k 2 end] $v }
    set p [tubias::params $user]
    set mos tubias::mos
    set d {}
    lappend d [$mos MB  nfet IREF IREF VSS VSS 2 4 4]
    lappend d [$mos MO1 nfet n1 IREF VSS VSS 2 4 64]
    lappend d [$mos MO2 nfet n2 IREF VSS VSS 2 4 8]
    lappend d [$mos MC1 nfet VDDS VREF n1 VSS 1 1 64]
    lappend d [$mos MC2 nfet VSSS VREF n2 VSS 1 1 8]
    lappend d [$mos ML  nfet n3 IREF VSS VSS 0.5 30 2]
    lappend d [$mos MLP pfet n3 n3 VDD VDD 0.42 12 1]
    lappend d [$mos MPW pfet VDDC n3 VDD VDD 20 0.5 1]
    lappend d [$mos MH  pfet_hvt VSSC VREF VDD VDD 1.0 0.15 64]
    lappend d [$mos CD  nfet VSS VDDC VSS VSS 5 5 100]
    lappend d [list CA mim [dict create c0 n3 c1 VDDC] [dict create W 10 L 10 MF 3]]
    lappend d [list CB mim [dict create c0 VREF c1 VSSC] [dict create W 30 L 30 MF 1]]
    set pair [dict create pins {VDD VSS IREF VREF VDDC VSSC VDDS VSSS} devices $d]
    set ota [tubias::ota_circuit $p]
    set top [tubias::top_circuit $p]
    set b [file join $::tbuild layout synthetic]
    set design [file join $b design]
    file delete -force $b
    spit [file join $design tubias.design] [tubias::design_text $p]
    spit [file join $design layout.circuits] [dict create pair $pair]
    spit [file join $design xschem tubias_pair.sch] [tubias::xschem_sch tubias_pair $pair "synthetic pair"]
    spit [file join $design xschem tubias_pair.sym] [tubias::xschem_sym tubias_pair $pair]
    spit [file join $design xschem tubias_ota.sch] [tubias::xschem_sch tubias_ota $ota "OTA"]
    spit [file join $design xschem tubias_ota.sym] [tubias::xschem_sym tubias_ota $ota]
    spit [file join $design xschem tubias_top.sch] [tubias::xschem_sch tubias_top $top "synthetic top"]
    spit [file join $design xschem tubias_top.sym] [tubias::xschem_sym tubias_top $top]
    set ptat [tubias::ptat_circuit $p]
    spit [file join $design xschem tubias_ptat.sch] [tubias::xschem_sch tubias_ptat $ptat "PTAT reference"]
    spit [file join $design xschem tubias_ptat.sym] [tubias::xschem_sym tubias_ptat $ptat]
    spit [file join $design xschem tubias_top_ptat.sch] [tubias::xschem_sch tubias_top_ptat [tubias::top_ptat_circuit $p] "synthetic top fed by the PTAT reference"]
    set out [file join $b layout]
    foreach st {build drc lvs} { lay_stage $st $design $out }
    set drc [lay_res [file join $out drc.res]]
    set lvs [lay_res [file join $out lvs.res]]
    if {[dict get $drc magic_drc] != 0 || [dict get $drc klayout_drc] != 0} { fail "synthetic: DRC Magic [dict get $drc magic_drc], KLayout [dict get $drc klayout_drc] (see $out/drc)" }
    if {[dict get $lvs lvs_match] != 1} { fail "synthetic: LVS does not match ([dict get $lvs])" }
    note "synthetic device list: DRC 0/0, LVS match, pair [dict get [lay_res [file join $out build.res]] pair_area_mm2] mm²"
}

#---- planted faults in the PTAT reference (tubias_ptat, inside tubias_top_ptat) ----
# a named rectangle of the reference (a PNP's emitter pad, a resistor finger's end pad), um
proc lay_mark {m key} {
    if {![dict exists $m ptat_marks $key]} { fail "the manifest has no mark $key of tubias_ptat" }
    return [dict get $m ptat_marks $key]
}

# (e) a Q2 emitter cut off its net: the via1 from its pad to the e2 track erased
proc test_layout_9_fault_ptat_emitter {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name pnp] design f m
        lassign [lay_mark $m Q2_1.E] x0 y0 x1 y1
        lay_magic $f "load tubias_ptat\nbox values [um $x0] [um $y0] [um $x1] [um $y1]\nerase via1\nsave tubias_ptat"
        lappend jobs $design $f
    }
    lay_stages lvs $jobs
    set seen {}
    foreach {design f} $jobs {
        set lvs [lay_res [file join $f lvs.res]]
        if {[dict get $lvs lvs_tubias_ptat] != 0} { fail "[file tail $design]: LVS did not catch Q2_1's emitter cut off e2" }
        if {[dict get $lvs lvs_tubias_top_ptat] != 0} { fail "[file tail $design]: LVS of tubias_top_ptat did not fail with Q2_1's emitter cut off" }
        if {[dict get $lvs lvs_tubias_pair] != 1} { fail "[file tail $design]: a fault in the reference failed the pair's LVS too" }
        set rep [slurp [file join $f lvs tubias_ptat.netgen.txt]]
        regexp -line {^Final result: (.*)$} $rep -> final
        lappend seen "[file tail $design]: $final"
    }
    note "caught: Q2_1's emitter off e2 (tubias_ptat.netgen.txt) -> [join $seen {; }]"
}

# (f) two resistor fingers shorted: met1 from R2's top pad to R3's (nets r1 and r3: R2 and
# R3 drop out of the series chain)
proc test_layout_10_fault_ptat_res_short {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name res] design f m
        lassign [lay_mark $m R2.top] ax0 ay0 ax1 ay1
        lassign [lay_mark $m R3.top] bx0 by0 bx1 by1
        lay_magic $f "load tubias_ptat\nbox values [um [expr {min($ax0, $bx0)}]] [um $ay0] [um [expr {max($ax1, $bx1)}]] [um [expr {$ay0 + 0.5}]]\npaint metal1\nsave tubias_ptat"
        lappend jobs $design $f
    }
    lay_stages lvs $jobs
    set seen {}
    foreach {design f} $jobs {
        set lvs [lay_res [file join $f lvs.res]]
        if {[dict get $lvs lvs_tubias_ptat] != 0} { fail "[file tail $design]: LVS did not catch resistor fingers R2 and R3 shorted" }
        set rep [slurp [file join $f lvs tubias_ptat.netgen.txt]]
        regexp -line {^Final result: (.*)$} $rep -> final
        lappend seen "[file tail $design]: $final[expr {[regexp {Property errors were found} $rep] ? " Property errors were found." : ""}]"
    }
    note "caught: R2-R3 shorted (tubias_ptat.netgen.txt) -> [join $seen {; }]"
}

# (g) a spacing one grid step under its rule in the reference: R2's top pad widened to 0.135 um
# from R3's, where met1 needs 0.14; each deck on its own counts it
proc test_layout_11_fault_ptat_spacing {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name ptatdrc] design f m
        lassign [lay_mark $m R2.top] ax0 ay0 ax1 ay1
        lassign [lay_mark $m R3.top] bx0 by0 bx1 by1
        if {$bx0 <= $ax1} { fail "$name: R3 is not right of R2" }
        lay_magic $f "load tubias_ptat\nbox values [um $ax0] [um $ay0] [um [expr {$bx0 - 0.135}]] [um [expr {$ay0 + 0.5}]]\npaint metal1\nsave tubias_ptat"
        lappend jobs $design $f
    }
    lay_stages drc $jobs
    set seen {}
    foreach {design f} $jobs {
        set drc [lay_res [file join $f drc.res]]
        if {[dict get $drc magic_drc] == 0} { fail "[file tail $design]: Magic DRC did not catch met1 0.135 um apart in tubias_ptat (rule 0.14)" }
        if {[dict get $drc klayout_drc] == 0} { fail "[file tail $design]: KLayout DRC did not catch met1 0.135 um apart in tubias_ptat (rule 0.14)" }
        lappend seen "[file tail $design]: Magic [dict get $drc magic_drc], KLayout [dict get $drc klayout_drc] ([string trim [slurp [file join $f drc klayout_drc.txt]]])"
    }
    note "caught: met1 0.135 um from a resistor pad, one grid step under 0.14 (drc.res) -> [join $seen {; }]"
}

# (h) one finger of 192 mis-sized: the first unit of MPRN (the loads' mirror, W = 2) points to a
# copy of its cell whose channel is a fifth narrower. Netgen sums the parallel fingers (0.4 / 384
# is 0.1 %, inside its 1 %); tubias's own check of every finger against the device list
# (layout/verdict.tcl fingers) must fail the pair's LVS.
proc test_layout_12_fault_one_finger {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name finger] design f m
        set cell ""
        foreach u [dict get $m units] { if {[lindex $u 0] eq "MPRN"} { set cell [lindex $u 1]; break } }
        if {$cell eq ""} { fail "$name: no MPRN units in the manifest" }
        spit [file join $f mag ${cell}_one.mag] [lay_narrow [slurp [file join $f mag $cell.mag]] "$name: $cell"]
        set pair [slurp [file join $f mag tubias_pair.mag]]
        if {![regsub -line "^use $cell  (${cell}_0)\$" $pair "use ${cell}_one  \\1" pair]} { fail "$name: tubias_pair.mag has no use of ${cell}_0" }
        spit [file join $f mag tubias_pair.mag] $pair
        lappend jobs $design $f
    }
    set r [lay_stages lvs $jobs]
    set seen {}
    foreach {design f} $jobs res $r {
        set lvs [lay_res [file join $f lvs.res]]
        if {[dict get $lvs lvs_tubias_pair] != 0 || [dict get $lvs fingers_tubias_pair] != 0} { fail "[file tail $design]: one MPRN finger drawn a fifth narrower passed the pair's LVS: [dict get $lvs]" }
        if {![regexp -line {^lvs: tubias_pair: FAIL: .*no unit of the device list.*$} [lindex $res 1] line]} { fail "[file tail $design]: the LVS stage does not say which finger: [lindex $res 1]" }
        set rep [slurp [file join $f lvs tubias_pair.netgen.txt]]
        regexp -line {^Final result: (.*)$} $rep -> final
        lappend seen "[file tail $design]: netgen '$final'[expr {[regexp {Property errors were found} $rep] ? " with property errors" : " without a property error"}]; [string range $line 0 160]"
    }
    note "caught by the finger check (lvs.res fingers_tubias_pair 0) -> [join $seen {; }]"
}

#---- LVS: the smallest damage netgen must see, and each term of its verdict ----
# netgen with the kit's setup on a layout netlist and a (damaged) schematic netlist of CELL;
# returns {final property-errors report}
proc lvs_netgen {dir lay sch cell} {
    set rep [file join $dir [file rootname [file tail $sch]].netgen.txt]
    file delete -force $rep
    catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $rep > $rep.log 2>@1}
    if {![file exists $rep]} { fail "netgen wrote no report for $sch" }
    set r [slurp $rep]
    set final ""
    regexp -line {^Final result: (.*)$} $r -> final
    return [list $final [regexp {Property errors were found} $r] $r]
}

# The schematic netlist LVS reads for CELL of configuration NAME (test_layout_1's run), with
# the replica MRP's line changed by FROM -> TO; "" leaves it as it is
proc lvs_damaged {name cell tag from to} {
    lassign [lay_design $name] design out
    set lvsdir [file join $out lvs]
    set sch [file join $lvsdir $cell.sch.spice]
    set lay [file join $lvsdir $cell.lay.spice]
    if {![file exists $sch] || ![file exists $lay]} { fail "$name: no LVS netlists of $cell in $lvsdir (test_layout_1 makes them)" }
    set dir [file join $::tbuild layout lvs_damage $name]
    file mkdir $dir
    set t [slurp $sch]
    if {$from ne ""} {
        if {[string first $from $t] < 0} { fail "$name: $cell.sch.spice has no '$from' to damage" }
        set t [string map [list $from $to] $t]
    }
    set f [file join $dir ${cell}_$tag.spice]
    spit $f $t
    return [lvs_netgen $dir $lay $f $cell]
}

# The netlist line of the replica MRP (pfet_01v8_hvt, all its fingers: m=) in CELL's LVS netlist
proc lvs_replica_line {name cell} {
    lassign [lay_design $name] design out
    set t [slurp [file join $out lvs $cell.sch.spice]]
    if {![regexp -line {^XMRP .* L=(\S+) W=(\S+) nf=1 m=(\d+)$} $t line l w m]} { fail "$name: no replica line XMRP in $cell.sch.spice" }
    return [list $line $l $w $m]
}

# The smallest step of the 5 nm grid past netgen's 1 % tolerance (the kit's setup: MOS W and L),
# and the largest within it: {past within}
proc lvs_steps {x} {
    set grid 0.005
    set past [expr {$x + (floor(0.01 * $x / $grid + 1e-9) + 1) * $grid}]
    set within [expr {$x + floor(0.01 * $x / $grid + 1e-9) * $grid}]
    return [list [format %.4g $past] [format %.4g $within]]
}

# one device's W past the tolerance on all its fingers (the replica's line holds every finger,
# m=), for each configuration: LVS fails on a property error while DRC has nothing to see (the
# layout is untouched); the largest step within the tolerance matches
proc test_lvs_tolerance_w {} { lvs_tolerance W }
proc test_lvs_tolerance_l {} { lvs_tolerance L }
proc lvs_tolerance {which} {
    set seen {}
    foreach name [lay_names] {
        lassign [lvs_replica_line $name tubias_pair] line l w m
        set x [expr {$which eq "W" ? $w : $l}]
        lassign [lvs_steps $x] past within
        foreach {tag v want} [list past $past fail within $within match] {
            # no step of the grid within the tolerance (L = 0.15: 1 % is 1.5 nm): nothing to match
            if {$v == $x} { continue }
            set to [string map [list " $which=$x " " $which=$v "] $line]
            if {$to eq $line} { fail "$name: could not change $which in '$line'" }
            lassign [lvs_damaged $name tubias_pair ${which}_$tag $line $to] final prop rep
            set ok [expr {$final eq "Circuits match uniquely." && !$prop}]
            if {$want eq "fail" && $ok} { fail "$name: the replica's $which $x -> $v (m=$m) matched" }
            if {$want eq "match" && !$ok} { fail "$name: the replica's $which $x -> $v, within netgen's tolerance, did not match: $final" }
            if {$want eq "fail"} { lappend seen "$name: $which $x -> $v on all $m fingers: [string trim [lindex [regexp -inline -line "^ *[string tolower $which] circuit1: .*\$" $rep] 0]]" }
        }
    }
    note "caught, the pair's LVS alone (Property errors were found): [join $seen {; }]; one grid step less, within the 1 %, matches (where the grid has such a step)"
}

# two ports swapped in the subcircuit line of the pair as the top's netlist holds it: the
# top's LVS fails (its instance of the pair now wires IREF and VREF crosswise) while the pair's
# own LVS, which matches pins by name, still matches
proc test_lvs_port_swap_pair_in_top {} {
    set seen {}
    foreach name [lay_names] {
        lassign [lay_design $name] design out
        set t [slurp [file join $out lvs tubias_top.sch.spice]]
        if {![regexp -line {^\.subckt tubias_pair (.*)$} $t line ports]} { fail "$name: the top's netlist holds no .subckt tubias_pair" }
        set i [lsearch $ports IREF]; set j [lsearch $ports VREF]
        if {$i < 0 || $j < 0} { fail "$name: the pair's ports are '$ports'" }
        set swapped [lreplace [lreplace $ports $i $i VREF] $j $j IREF]
        lassign [lvs_damaged $name tubias_top swap $line ".subckt tubias_pair [join $swapped]"] final prop
        if {$final eq "Circuits match uniquely." && !$prop} { fail "$name: the top matched with the pair's IREF and VREF swapped in its subcircuit line" }
        lassign [lvs_damaged $name tubias_pair same "" ""] pfinal pprop
        if {$pfinal ne "Circuits match uniquely." || $pprop} { fail "$name: the pair's own LVS does not match: $pfinal" }
        lappend seen "$name: tubias_top '$final'"
    }
    note "caught: IREF and VREF swapped in .subckt tubias_pair of the top's netlist -> [join $seen {; }]; the pair alone still matches"
}

# Each term of a cell's LVS verdict (layout/verdict.tcl lvs_cell) on its own fails that cell
# while the others match: the reports of the 4-load configuration's real run, one of them
# damaged at a time
proc test_lvs_verdict_terms {} {
    lassign [lay_design tubias_n4] design out
    set cells {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat}
    set reps {}
    foreach c $cells {
        set f [file join $out lvs $c.netgen.txt]
        if {![file exists $f]} { fail "no netgen report $f (test_layout_1 makes it)" }
        dict set reps $c [slurp $f]
    }
    set log "Extracting tubias_pair into ext/tubias_pair.ext:\nExtracting tubias_ota into ext/tubias_ota.ext:\n"
    set ota [dict get $reps tubias_ota]
    set cut [string range $ota 0 [expr {[string first "Final result" $ota] - 1}]]
    set seen {}
    foreach {what report runerr log2} [list \
        "no 'match uniquely'" [string map {"Final result: Circuits match uniquely." "Final result: Netlists do not match."} $ota] "" $log \
        "a property error" "$ota\nProperty errors were found.\n" "" $log \
        "a shorted port" $ota "" "${log}Warning:  Ports \"INP\" and \"INN\" are electrically shorted.\nEXTRACTED tubias_ota\n" \
        "a black box" "Cell sky130_fd_sc_hd__inv_1 (1) is a black box; will not flatten\n$ota" "" $log \
        "a report cut short" $cut "" $log \
        "no report" "" "" $log \
        "netgen missing" "" "couldn't execute \"netgen\": no such file or directory" $log] {
        set shortby [tubias::layv::shorted_by_cell $log2]
        set bad {}
        foreach c $cells {
            set r [expr {$c eq "tubias_ota" ? $report : [dict get $reps $c]}]
            set e [expr {$c eq "tubias_ota" ? $runerr : ""}]
            lassign [tubias::layv::lvs_cell $r $e [expr {[dict exists $shortby $c] ? [dict get $shortby $c] : {}}]] ok why
            if {!$ok} { lappend bad $c }
            if {$c eq "tubias_ota" && !$ok} { set reason [join $why {; }] }
        }
        if {$bad ne "tubias_ota"} { fail "$what in tubias_ota: the cells that fail are '$bad', expected tubias_ota alone" }
        lappend seen "$what: $reason"
    }
    # the shorted-port lines ext2spice repeats after the extraction are not taken for a cell's
    set shortby [tubias::layv::shorted_by_cell "Extracting tubias_ota into x:\nEXTRACTED tubias_ota\nWarning:  Ports \"A\" and \"B\" are electrically shorted.\n"]
    if {[dict size $shortby]} { fail "a shorted-port line printed after the extraction was taken for a cell's: $shortby" }
    note "tubias_ota alone fails on each: [join $seen {; }]"
}

#---- DRC: inputs that would read as clean ----
# The finger check (layout/verdict.tcl fingers) on a small extraction written here: a MOS
# capacitor drawn as cells of four fingers each (the device's fingers are the device lines of
# its units' cells, not its units), one of whose instance lines ext2spice continues on a "+"
# line, and a transistor of one finger. The clean text passes; one capacitor finger 1 nm
# narrower, a finger just past the check's 0.1 nm tolerance (and one just within), a third
# capacitor cell instanced on a continued line, a cell no unit stands for, and a text with no
# instance each fail (or pass) as they must.
proc test_lvs_fingers_reading {} {
    set f {X%d n1 g n2 VSUBS sky130_fd_pr__nfet_01v8 ad=3.3 pd=23.3 as=3.3 ps=23.3 w=%s l=8}
    set cap ".subckt capc a b c d e f g h i VSUBS\n"
    foreach i {0 1 2 3} w {23 23 23 @W@} { append cap [format $f $i $w]\n }
    append cap ".ends\n.subckt unit d g s b\nX0 d g s b sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1\n.ends\n"
    set top ".subckt top VDD VSS\nXcapc_0 VDD VSS VDD VSS VDD VSS VDD\n+ VSS VDD VSS capc\nXcapc_1 VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS capc\n@MORE@Xunit_0 a b VDD VDD unit\n.ends\n"
    set devices {{CDP nfet {D VSS G VDDC S VSS B VSS} {W 8 L 8 m 23}} {M1 pfet {D a G b S VDD B VDD} {W 1 L 1 m 1}}}
    set units {{CDP capc 0 0} {CDP capc 0 30} {M1 unit 0 60}}
    set seen {}
    foreach {what w more text want} [list \
        "clean" 23 "" "" "" \
        "a capacitor finger 1 nm narrower" 22.999 "" "" "*CDP: a finger (capc) is drawn w=22.999 l=8; the device list gives w=23 *over 8 fingers*" \
        "a finger 0.2 nm past" 23.0002 "" "" "*CDP: a finger (capc) is drawn w=23.0002*" \
        "a finger 0.05 nm off" 23.00005 "" "" "" \
        "a third capacitor cell on a continued line" 23 "Xcapc_2 VDD VSS VDD VSS VDD VSS VDD\n+ VSS VDD VSS\n+ capc\n" "" "*top draws capc 3 time(s); the layout plans 2 (CDP)*" \
        "a cell no unit stands for" 23 "Xother_0 VDD\n+ VSS VDD VDD unit2\n" ".subckt unit2 d g s b\nX0 d g s b sky130_fd_pr__pfet_01v8 w=2 l=1\n.ends\n" "*top draws unit2 (sky130_fd_pr__pfet_01v8 w=2 l=1) 1 time(s), and it is no unit of the device list*" \
        "no instance" 23 "" "" "*holds no instance in nothing*"] {
        set lay "[string map [list @W@ $w] $cap]$text[string map [list @MORE@ $more] $top]"
        set cell [expr {$what eq "no instance" ? "nothing" : "top"}]
        set p [tubias::layv::fingers $lay $cell $devices $units]
        if {$want eq "" ? [llength $p] : ![string match $want [join $p {; }]]} { fail "$what: expected '$want', the check said '[join $p {; }]'" }
        lappend seen "$what: [expr {[llength $p] ? [join $p {; }] : "passes"}]"
    }
    note [join $seen { | }]
}

# A missing or empty cell, the top or another (each is checked alone), stops the DRC stage with
# its sentence (Magic would make an empty one, which both decks count clean); a KLayout report without its items or categories
# section is refused; the rule categories of a run are the deck's own list with feol, beol and
# offgrid on, and a run with one group off stops the stage; the deck's reading is held
# against the categories of a real run
proc test_drc_inputs {} {
    lassign [lay_design tubias_n4] design out
    set jobs {}
    lassign [lay_fault_copy tubias_n4 nocell] - f1 -
    file delete [file join $f1 mag tubias_top_ptat.mag]
    lassign [lay_fault_copy tubias_n4 emptycell] - f2 -
    spit [file join $f2 mag tubias_top_ptat.mag] "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
    # a copy of the flow with a deliberate test bug: KLayout run with the back-end group off
    set rt [file join $::tbuild layout beoloff run.tcl]
    set text [slurp $::lay_runner]
    if {[string first {-rd beol=1} $text] < 0} { fail "layout/run.tcl no longer runs KLayout with -rd beol=1" }
    set from {set root [file dirname $here]}
    if {[string first $from $text] < 0} { fail "layout/run.tcl no longer finds the project by '$from'" }
    spit $rt "# A DELIBERATE TEST BUG (tests/test_layout.tcl, test_drc_inputs): this copy of layout/run.tcl\n# runs the KLayout deck with beol off.\n[string map [list {-rd beol=1} {-rd beol=0} $from "set root [list $::root]"] $text]"
    lassign [lay_fault_copy tubias_n4 beoloff] - f3 -
    # each emitted cell is checked alone: one of them missing, or empty, stops the stage too
    lassign [lay_fault_copy tubias_n4 noota] - f4 -
    file delete [file join $f4 mag tubias_ota.mag]
    lassign [lay_fault_copy tubias_n4 emptypair] - f5 -
    spit [file join $f5 mag tubias_pair.mag] "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
    # a copy of the flow with a deliberate test bug: Magic writes no count for the OTA alone
    set rm [file join $::tbuild layout nootacount run.tcl]
    set from2 {    puts $cf "$c $n"}
    if {[string first $from2 $text] < 0} { fail "layout/run.tcl no longer writes Magic's count of a cell by '$from2'" }
    spit $rm "# A DELIBERATE TEST BUG (tests/test_layout.tcl, test_drc_inputs): this copy of layout/run.tcl\n# writes no Magic count for tubias_ota.\n[string map [list $from2 {    if {$c ne "tubias_ota"} { puts $cf "$c $n" }} $from "set root [list $::root]"] $text]"
    lassign [lay_fault_copy tubias_n4 nootacount] - f6 -
    # a cell of the layout bearing the name of the stage's own sheet
    lassign [lay_fault_copy tubias_n4 sheetname] - f7 -
    file copy [file join $f7 mag tubias_ota.mag] [file join $f7 mag tubias_drc_sheet.mag]
    set r [run_parallel [list [list tclsh $::lay_runner drc $design $f1] [list tclsh $::lay_runner drc $design $f2] [list tclsh $rt drc $design $f3] \
        [list tclsh $::lay_runner drc $design $f4] [list tclsh $::lay_runner drc $design $f5] [list tclsh $rm drc $design $f6] [list tclsh $::lay_runner drc $design $f7]]]
    set seen {}
    foreach {what want} {"a missing top cell" "*no tubias_top_ptat.mag*" "an empty top cell" "*tubias_top_ptat is empty*" "KLayout with beol off" "*did not run: *"
                         "a missing OTA cell" "*no tubias_ota.mag*" "an empty pair" "*tubias_pair is empty*"
                         "no Magic count for the OTA" "*Magic DRC did not finish on tubias_ota*" "a cell named as the sheet" "*holds a cell named tubias_drc_sheet*"} res $r {
        lassign $res rc msg
        if {!$rc || ![string match $want $msg]} { fail "$what: the DRC stage exited $rc:\n$msg" }
        lappend seen "$what: [string trim [lindex [split [string trim $msg] \n] end]]"
    }
    # KLayout's report: without its items or categories section it is refused
    set rdb [slurp [file join $out drc klayout.lyrdb]]
    if {[catch {tubias::layv::lyrdb $rdb} d]} { fail "the real report is refused: $d" }
    foreach {what t} [list "no items section" [regsub {<items>.*</items>|<items/>} $rdb ""] "no categories section" [regsub {<categories>.*</categories>} $rdb ""]] {
        if {$t eq $rdb} { fail "could not plant $what" }
        if {![catch {tubias::layv::lyrdb $t} m]} { fail "a report with $what was read: $m" }
        lappend seen "a report with $what: $m"
    }
    # the deck's categories with the three groups on are the real run's; with one off, fewer
    set deck [slurp $::env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc]
    set groups {FEOL 1 BEOL 1 OFFGRID 1 SEAL 0 FLOATING_MET 0 SRAM_EXCLUDE 1 {backend_flow = AL} 1}
    set all [tubias::layv::deck_categories $deck $groups]
    if {[lsort $all] ne [lsort -unique [dict get $d categories]]} { fail "the deck's reading ([llength $all]) is not the real run's categories ([llength [dict get $d categories]])" }
    foreach g {FEOL BEOL OFFGRID} {
        set part [tubias::layv::deck_categories $deck [dict set groups $g 0]]
        if {[llength $part] >= [llength $all]} { fail "the deck with $g off still has [llength $part] categories" }
        lappend seen "$g off: [llength $part] of [llength $all] categories"
        dict set groups $g 1
    }
    note [join $seen {; }]
}

# (i) a shape clean in its parent and dirty alone: a met3 sliver 0.10 um wide (m3.1 and met3.1
# need 0.30) hanging 0.30 um below the pair's VDDC column, past the pair's lower edge, where
# tubias_top continues that column down as a trunk of full width that swallows it. The whole
# block (tubias_top_ptat) and tubias_top stay clean in both decks; the pair alone is not, and the
# layout stage must fail on it, the gate naming the pair, and the pair as drawn reaching past the
# bounding box its area row reads.
proc test_layout_13_fault_alone {} {
    set jobs {}
    foreach name [lay_names] {
        lassign [lay_fault_copy $name alone] design f m
        lassign [dict get $m bus VDDC] x0 y0 x1 y1
        if {$y0 != 0} { fail "$name: the pair's VDDC column starts at y = $y0, not at the pair's lower edge" }
        set cx [expr {($x0 + $x1) / 2}]
        lay_magic $f "load tubias_pair\nbox values [um [expr {$cx - 0.05}]] [um -0.30] [um [expr {$cx + 0.05}]] [um 0]\npaint metal3\nsave tubias_pair"
        lappend jobs $design $f
    }
    lay_stages drc $jobs
    set seen {}
    foreach {design f} $jobs {
        set name [file tail $design]
        set drc [lay_res [file join $f drc.res]]
        foreach k {magic_drc_tubias_pair klayout_drc_tubias_pair} {
            if {![dict exists $drc $k] || [dict get $drc $k] == 0} { fail "$name: the sliver below the pair's edge: $k is [expr {[dict exists $drc $k] ? [dict get $drc $k] : "missing"}]; the pair alone is not clean" }
        }
        foreach c {tubias_top tubias_top_ptat} {
            foreach k [list magic_drc_$c klayout_drc_$c] {
                if {[dict get $drc $k] != 0} { fail "$name: the sliver is not covered in $c ($k [dict get $drc $k]): the plant does not test a cell clean only in its parent" }
            }
        }
        lassign [run tclsh $::lay_runner gate $design $f drc] rc msg
        if {$rc != 1 || ![string match "*row drc_magic: magic_drc_tubias_pair is * (tubias_pair alone), against ≤0*row drc_klayout: klayout_drc_tubias_pair is * (tubias_pair alone)*row area: tubias_pair as drawn spans (*, -0.3) to *, past the bounding box the row reads*" $msg]} { fail "$name: the gate on the sliver exited $rc:\n$msg" }
        lappend seen "$name: the pair alone Magic [dict get $drc magic_drc_tubias_pair], KLayout [dict get $drc klayout_drc_tubias_pair]; tubias_top and tubias_top_ptat 0 and 0; the gate exits 1"
    }
    note "caught: a met3 sliver below the pair's edge, covered in its parents -> [join $seen {; }]"
}

# The DRC stage's results, each emitted cell alone, against the gate (layout/run.tcl gate): a
# planted drc.res where everything is 0 holds; one cell's count just past the limit (1), on each
# deck, for each of the five cells, the others and the whole block at 0, fails naming that cell;
# so does one item KLayout found in no cell of these; a cell's count missing or not a figure
# fails too. The pair and the reference as drawn (drc.res) against the bounding boxes the area
# rows read (build.res): one grid step past each edge of the pair's, past the reference's bottom,
# fails; inside holds; a drawn box missing or garbled fails.
proc test_layout_drc_alone_gate {} {
    lassign [lay_design tubias_n4] design -
    set cells {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat}
    set clean [dict create magic_drc 0 klayout_drc 0 klayout_categories 236 klayout_seconds 1.0 klayout_drc_other 0]
    foreach c $cells { dict set clean magic_drc_$c 0; dict set clean klayout_drc_$c 0; dict set clean drawn_$c {0.0 0.0 40.0 300.0} }
    dict set clean drawn_tubias_ptat {0.0 0.0 22.76 194.22}
    set build {pair_area_mm2 0.012 pair_bbox_um {0.0 0.0 40.0 300.0} ptat_area_mm2 0.0044 ptat_bbox_um {0.0 0.0 22.76 194.22}}
    set g [file join $::tbuild layout gate_alone]
    set cases [list "everything 0" {} 0 "*holds rows drc_magic, drc_klayout, drc_rules; the pair and the reference as drawn lie within*"]
    foreach c $cells {
        lappend cases "$c alone, Magic 1" [list magic_drc_$c 1] 1 "*row drc_magic: magic_drc_$c is 1 ($c alone), against ≤0*"
        lappend cases "$c alone, KLayout 1" [list klayout_drc_$c 1] 1 "*row drc_klayout: klayout_drc_$c is 1 ($c alone), against ≤0*"
    }
    lappend cases "an item in no cell of these" {klayout_drc_other 1} 1 "*row drc_klayout: klayout_drc_other is 1, against ≤0*"
    lappend cases "the pair's Magic count missing" {magic_drc_tubias_pair @drop@} 1 "*drc.res has no magic_drc_tubias_pair (row drc_magic)*"
    lappend cases "the OTA's KLayout count garbled" {klayout_drc_tubias_ota x0} 1 "*klayout_drc_tubias_ota is 'x0', not a figure (row drc_klayout)*"
    # the pair and the reference as drawn against the bounding boxes the area rows read: one grid
    # step (5 nm) past each side of the pair's, past the reference's bottom; within holds
    foreach {side box} {left {-0.005 0.0 40.0 300.0} bottom {0.0 -0.005 40.0 300.0} right {0.0 0.0 40.005 300.0} top {0.0 0.0 40.0 300.005}} {
        lappend cases "the pair drawn 5 nm past its $side edge" [list drawn_tubias_pair $box] 1 "*row area: tubias_pair as drawn spans *, past the bounding box the row reads*"
    }
    lappend cases "the reference drawn 5 nm past its bottom edge" {drawn_tubias_ptat {0.0 -0.005 22.76 194.22}} 1 "*row ptat_area: tubias_ptat as drawn spans *past the bounding box*"
    lappend cases "the pair drawn 5 nm inside its box" {drawn_tubias_pair {0.005 0.005 39.995 299.995}} 0 "*holds rows*"
    lappend cases "the pair's drawn box missing" {drawn_tubias_pair @drop@} 1 "*drc.res has no drawn_tubias_pair (row area)*"
    lappend cases "the pair's drawn box garbled" {drawn_tubias_pair {0.0 x 40.0 300.0}} 1 "*the bounding boxes of tubias_pair are not four figures each*"
    set seen {}
    foreach {what edit want pattern} $cases {
        set d $clean
        dict for {k v} $edit { if {$v eq "@drop@"} { dict unset d $k } else { dict set d $k $v } }
        file delete -force $g
        file mkdir $g
        spit [file join $g drc.res] [join [lmap {k v} $d {list $k $v}] \n]\n
        spit [file join $g build.res] [join [lmap {k v} $build {list $k $v}] \n]\n
        lassign [run tclsh $::lay_runner gate $design $g drc] rc msg
        if {$rc != $want || ![string match $pattern $msg]} { fail "$what: the gate exited $rc, expected $want with '$pattern':\n$msg" }
        # the one planted term only: no other cell named
        if {$want && [llength [regexp -all -inline -line {^gate: .*$} $msg]] != 1} { fail "$what: the gate names more than the planted term:\n$msg" }
        lappend seen "$what: exit $rc"
    }
    note [join $seen {; }]
}

# KLayout's items, each for the cell it belongs to (layout/verdict.tcl lyrdb_items, attribute):
# on a planted report, an item reported in a checked cell counts for it, one reported in a
# device cell for that cell, one on the sheet for the placed cell whose box holds its first
# point (the first and the last cell of the sheet, a point on a box's edge), and one on the
# sheet between the boxes for the sheet; a report whose item names no cell, has no value, or
# whose sheet item holds no point is refused.
proc test_layout_drc_items {} {
    set item {<item><tags/><category>'@C@'</category><cell>@CELL@</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>@V@</value></values></item>}
    proc mk {item rows} { set t "<report-database><categories/><items>"; foreach {c cell v} $rows { append t [string map [list @C@ $c @CELL@ $cell @V@ $v] $item] }; return "$t</items></report-database>" }
    set placed {a {0 0 10 20} b {30 0 35 5} c {55 0 60 8}}
    set rows {
        m3.1 a {edge-pair: (3.92,-0.055;3.92,0)|(4.2,0;4.2,-0.055)}
        m1.2 sky130_fd_pr__nfet_01v8_ABC {edge-pair: (1,1;1,2)/(1.1,1;1.1,2)}
        m3.4 sheet {edge-pair: (3.92,0.345;3.92,0.4)/(3.96,0.385;3.96,0.451)}
        m2.1 sheet {polygon: (35,2;36,2;36,3;35,3)}
        li.1 sheet {box: (59.5,7.9;60,8)}
        m3.2 sheet {edge: (20,1;21,1)}
    }
    set items [tubias::layv::lyrdb_items [mk $item $rows]]
    lassign [tubias::layv::attribute $items sheet $placed] counts out
    set want {a 1 sky130_fd_pr__nfet_01v8_ABC 1 b 1 c 1 sheet 1}
    # a: its own item; the first sheet item lies in a's box too
    dict set want a 2
    foreach k [dict keys $want] { if {![dict exists $counts $k] || [dict get $counts $k] != [dict get $want $k]} { fail "items by cell: $counts, not $want" } }
    if {[dict size $counts] != [dict size $want]} { fail "items by cell: $counts, not $want" }
    if {[lmap it $out {dict get $it where}] ne {a sky130_fd_pr__nfet_01v8_ABC a b c sheet}} { fail "each item's cell: [lmap it $out {dict get $it where}]" }
    set seen "six items: $counts"
    foreach {what rows pattern} [list \
        "an item naming no cell" {m3.1 {} {box: (1,1;2,2)}} "*names no cell*" \
        "an item with no value" [list m3.1 a {}] "*" \
        "a sheet item with no point" {m3.1 sheet {text: 'x'}} "*holds no point*"] {
        set t [mk $item $rows]
        if {$what eq "an item with no value"} { set t [string map {<values><value></value></values> <values/>} $t] }
        set r [catch {lassign [tubias::layv::attribute [tubias::layv::lyrdb_items $t] sheet $placed] counts} m]
        if {!$r || ![string match $pattern $m]} { fail "$what: read as $m" }
        lappend seen "$what: $m"
    }
    if {![catch {tubias::layv::lyrdb_items "<report-database><categories/><items><item><category>'x'</category><cell>a</cell><values><value>box: (1,1;2,2)</value></values></items></report-database>"} m]} { fail "an item that does not close was read: $m" }
    lappend seen "an item that does not close: $m"
    note [join $seen {; }]
}

# The gate `make layout`, `make drc` and `make lvs` end with (layout/run.tcl gate): the layout's
# rows of spec/spec.tsv against the stages' results, on the copies the faults above left. The
# unplanted copies hold; the spacing fault fails the DRC rows, the short the LVS row; a result
# file missing, or with a figure that is none, fails too.
proc test_layout_14_gate {} {
    set seen {}
    foreach name [lay_names] {
        lassign [lay_design $name] design out
        set base [file join $::tbuild layout fault_${name}_none]
        # the unplanted copy ran LVS only: its DRC results and its cells' bounding boxes are the
        # configuration's own
        file copy -force [file join $out drc.res] [file join $base drc.res]
        file copy -force [file join $out build.res] [file join $base build.res]
        set g [file join $::tbuild layout gate_$name]
        file delete -force $g
        file mkdir $g
        spit [file join $g drc.res] "magic_drc nan\nklayout_drc 0\nklayout_categories 236\n"
        foreach {what dir which want pattern} [list \
            "the unplanted copy" $base {} 0 "*holds rows*" \
            "the spacing fault" [file join $::tbuild layout fault_${name}_spacing] drc 1 "*row drc_magic: magic_drc is * against ≤0*row drc_klayout*" \
            "the short" [file join $::tbuild layout fault_${name}_short] lvs 1 "*row lvs: lvs_match is 0, against ≥1*" \
            "no lvs.res" $g lvs 1 "*lvs.res: the stage did not run*" \
            "a DRC count of nan" $g drc 1 "*magic_drc is 'nan', not a figure*"] {
            lassign [run tclsh $::lay_runner gate $design $dir {*}$which] rc msg
            if {$rc != $want || ![string match $pattern $msg]} { fail "$name, $what: the gate exited $rc, expected $want with '$pattern':\n$msg" }
            lappend seen "$name, $what: exit $rc"
        }
    }
    note [join $seen {; }]
}
