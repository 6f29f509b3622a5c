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
        foreach c {tubias_pair tubias_ota tubias_top tubias_ptat} {
            if {[dict get $pex ${c}_R] == 0 || [dict get $pex ${c}_C] == 0} { fail "$name: extraction of $c has no R or no C" }
        }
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
# a copy of the built layout of tubias_n4, with its own folder for each fault
proc lay_fault_copy {tag} {
    lassign [lay_design tubias_n4] design out
    # the layout is taken into the build tree once per test run
    if {![info exists ::lay_fault_built]} { lay_stage build $design $out; set ::lay_fault_built 1 }
    set f [file join $::tbuild layout fault_$tag]
    file delete -force $f
    file mkdir $f
    file copy [file join $out mag] [file join $f mag]
    file copy [file join $out layout.manifest] [file join $f layout.manifest]
    set m {}
    foreach line [split [string trim [slurp [file join $out layout.manifest]]] \n] { dict set m [lindex $line 0] [lindex $line 1] }
    return [list $design $f $m]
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

# the unplanted copy passes: the checks can tell a good layout from a bad one
proc test_layout_3_fault_baseline {} {
    lassign [lay_fault_copy none] design f m
    lay_stage lvs $design $f
    set lvs [lay_res [file join $f lvs.res]]
    if {[dict get $lvs lvs_match] != 1} { fail "the unplanted copy does not match: nothing to plant into" }
    note "unplanted copy of tubias_n4: LVS match"
}

# (a) a replica narrower in the layout only -> property error
proc test_layout_4_fault_missized_replica {} {
    lassign [lay_fault_copy size] design f m
    set cell ""
    foreach u [dict get $m units] { if {[lindex $u 0] eq "MRP"} { set cell [lindex $u 1]; break } }
    if {$cell eq ""} { fail "no MRP units in the manifest" }
    set path [file join $f mag $cell.mag]
    set t [slurp $path]
    # the channel: first rect of the device layer; cut its top fifth
    if {![regexp {<< (pmoshvt|pmos|nmos) >>\nrect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t all ly x0 y0 x1 y1]} { fail "no channel in $cell" }
    # the cut-off part of the channel becomes plain poly, so the gate stays joined to its contact
    set y1n [expr {$y1 - ($y1 - $y0) / 5}]
    set t [string map [list $all "<< $ly >>\nrect $x0 $y0 $x1 $y1n"] $t]
    if {![regsub {<< poly >>\n} $t "<< poly >>\nrect $x0 $y1n $x1 $y1\n" t]} { fail "no poly in $cell" }
    spit $path $t
    lay_stage lvs $design $f
    set lvs [lay_res [file join $f lvs.res]]
    set rep [slurp [file join $f lvs tubias_pair.netgen.txt]]
    if {[dict get $lvs lvs_tubias_pair] != 0} { fail "LVS did not catch the replica narrowed by 20% in the layout" }
    if {![regexp {Property errors were found} $rep] || ![regexp -line {^ *w circuit1: } $rep]} { fail "LVS failed, but not on the replica's width" }
    note "caught: replica MRP narrowed in the layout only -> [regexp -inline -line {^ *w circuit1: .*$} $rep]"
}

# (b) two nets shorted: a met3 bridge between the VDDC and VSSC bus columns
proc test_layout_5_fault_short {} {
    lassign [lay_fault_copy short] design f m
    set a [dict get $m bus VDDC]; set b [dict get $m bus VSSC]
    set x0 [expr {min([lindex $a 0], [lindex $b 0])}]; set x1 [expr {max([lindex $a 2], [lindex $b 2])}]
    set y [expr {max([lindex $a 1], [lindex $b 1]) + 2.0}]
    lay_magic $f "load tubias_pair\nbox values [um $x0] [um $y] [um $x1] [um [expr {$y + 0.4}]]\npaint metal3\nsave tubias_pair"
    lay_stage lvs $design $f
    set lvs [lay_res [file join $f lvs.res]]
    if {[dict get $lvs lvs_match] != 0 || [dict get $lvs lvs_tubias_pair] != 0} { fail "LVS did not catch VDDC shorted to VSSC" }
    if {[dict get $lvs lvs_shorted_ports] == 0} { note "(Magic printed no shorted-port warning)" }
    note "caught: VDDC-VSSC short (lvs.res: [dict get $lvs])"
}

# (c) a net opened: the VDDC bus column cut between two of its connections; first
# plain, then with the VDDC label repeated on the cut-off piece (the false-pass trap)
proc test_layout_6_fault_open {} {
    foreach relabel {0 1} {
        lassign [lay_fault_copy open$relabel] design f m
        set col [dict get $m bus VDDC]
        set ys {}
        foreach t [dict get $m tracks] { if {[lindex $t 0] eq "VDDC"} { lappend ys [lindex $t 2] } }
        set ys [lsort -real -unique $ys]
        if {[llength $ys] < 2} { fail "VDDC has fewer than two connections on its column" }
        # cut above the lowest connection
        set yc [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
        lassign $col x0 - x1 -
        set cmd "load tubias_pair\nbox values [um [expr {$x0 - 0.05}]] [um [expr {$yc - 0.2}]] [um [expr {$x1 + 0.05}]] [um [expr {$yc + 0.2}]]\nerase metal3\n"
        if {$relabel} {
            append cmd "box values [um $x0] [um [expr {$yc + 0.5}]] [um $x1] [um [expr {$yc + 0.84}]]\nlabel VDDC c metal3\n"
        }
        append cmd "save tubias_pair"
        lay_magic $f $cmd
        lay_stage lvs $design $f
        set lvs [lay_res [file join $f lvs.res]]
        if {[dict get $lvs lvs_tubias_pair] != 0} {
            fail "LVS did not catch the VDDC column cut[expr {$relabel ? " with both pieces labelled VDDC" : ""}]"
        }
        note "caught: VDDC opened[expr {$relabel ? ", both pieces labelled VDDC" : ""}]"
    }
}

# (d) shapes moved closer than the rules: one unit cell shifted towards its neighbour,
# leaving 0.1 um where the rules need 0.27 (diff) and 0.14 (met1)
proc test_layout_7_fault_spacing {} {
    lassign [lay_fault_copy spacing] design f m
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
    if {![regexp {PLANTED} $log]} { fail "could not move the unit cell: [string range $log end-300 end]" }
    lay_stage drc $design $f
    set drc [lay_res [file join $f drc.res]]
    if {[dict get $drc magic_drc] == 0} { fail "Magic DRC did not catch a unit cell moved 0.1 um from its neighbour" }
    if {[dict get $drc klayout_drc] == 0} { fail "KLayout DRC did not catch a unit cell moved 0.1 um from its neighbour" }
    note "caught: spacing cut to 0.1 um: Magic [dict get $drc magic_drc] error boxes, KLayout [dict get $drc klayout_drc] items"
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
    lassign [lay_fault_copy pnp] design f m
    lassign [lay_mark $m Q2_1.E] x0 y0 x1 y1
    lay_magic $f "load tubias_ptat\nbox values [um $x0] [um $y0] [um $x1] [um $y1]\nerase via1\nsave tubias_ptat"
    lay_stage lvs $design $f
    set lvs [lay_res [file join $f lvs.res]]
    if {[dict get $lvs lvs_tubias_ptat] != 0} { fail "LVS did not catch Q2_1's emitter cut off e2" }
    if {[dict get $lvs lvs_tubias_top_ptat] != 0} { fail "LVS of tubias_top_ptat did not fail with Q2_1's emitter cut off" }
    set rep [slurp [file join $f lvs tubias_ptat.netgen.txt]]
    regexp -line {^Final result: (.*)$} $rep -> final
    note "caught: Q2_1's emitter off e2 (tubias_ptat: $final)"
}

# (f) two resistor fingers shorted: met1 from R2's top pad to R3's (nets r1 and r3: R2 and
# R3 drop out of the series chain)
proc test_layout_10_fault_ptat_res_short {} {
    lassign [lay_fault_copy res] design f m
    lassign [lay_mark $m R2.top] ax0 ay0 ax1 ay1
    lassign [lay_mark $m R3.top] bx0 by0 bx1 by1
    lay_magic $f "load tubias_ptat\nbox values [um [expr {min($ax0, $bx0)}]] [um $ay0] [um [expr {max($ax1, $bx1)}]] [um [expr {$ay0 + 0.5}]]\npaint metal1\nsave tubias_ptat"
    lay_stage lvs $design $f
    set lvs [lay_res [file join $f lvs.res]]
    if {[dict get $lvs lvs_tubias_ptat] != 0} { fail "LVS did not catch resistor fingers R2 and R3 shorted" }
    set rep [slurp [file join $f lvs tubias_ptat.netgen.txt]]
    regexp -line {^Final result: (.*)$} $rep -> final
    note "caught: R2-R3 shorted (tubias_ptat: $final[expr {[regexp {Property errors were found} $rep] ? " Property errors were found." : ""}])"
}

# (g) a spacing cut in the reference: R2's top pad widened to 0.1 um from R3's (met1 0.14)
proc test_layout_11_fault_ptat_spacing {} {
    lassign [lay_fault_copy ptatdrc] design f m
    lassign [lay_mark $m R2.top] ax0 ay0 ax1 ay1
    lassign [lay_mark $m R3.top] bx0 by0 bx1 by1
    if {$bx0 <= $ax1} { fail "R3 is not right of R2" }
    lay_magic $f "load tubias_ptat\nbox values [um $ax0] [um $ay0] [um [expr {$bx0 - 0.1}]] [um [expr {$ay0 + 0.5}]]\npaint metal1\nsave tubias_ptat"
    lay_stage drc $design $f
    set drc [lay_res [file join $f drc.res]]
    if {[dict get $drc magic_drc] == 0} { fail "Magic DRC did not catch met1 0.1 um apart in tubias_ptat" }
    if {[dict get $drc klayout_drc] == 0} { fail "KLayout DRC did not catch met1 0.1 um apart in tubias_ptat" }
    note "caught: met1 0.1 um from a resistor pad in tubias_ptat: Magic [dict get $drc magic_drc] error boxes, KLayout [dict get $drc klayout_drc] items ([string trim [slurp [file join $f drc klayout_drc.txt]]])"
}
