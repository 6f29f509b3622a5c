#!/usr/bin/env tclsh
# tubias layout runner.
#   run.tcl build DESIGN_DIR OUT   Magic builds tubias_pair/_ota/_top/_ptat/_top_ptat into OUT/mag (and
#                                  OUT/layout.manifest)
#   run.tcl drc   DESIGN_DIR OUT   Magic drc(full) and KLayout's sky130A_mr.drc on each emitted cell alone
#                                  and on tubias_top_ptat, which holds every cell; each cell's drawn
#                                  bounding box -> OUT/drc.res
#   run.tcl lvs   DESIGN_DIR OUT   extraction (unique) + netgen against xschem's LVS netlists -> OUT/lvs.res
#   run.tcl pex   DESIGN_DIR OUT   flat extraction of each cell: R+C -> OUT/pex/<cell>.spice, C only ->
#                                  OUT/pexc/<cell>.spice; the whole block's with its probe ports
#                                  (lib/tubias/probe.tcl) -> <dir>/tubias_top_probe.spice and
#                                  tubias_top_ptat_probe.spice; counts in OUT/pex.res
#   run.tcl png   DESIGN_DIR OUT   pictures of tubias_top and tubias_top_ptat -> OUT/<cell>.png
#   run.tcl all   DESIGN_DIR OUT   all of the above, with stage times in OUT/times.res, then the gate
#   run.tcl gate  DESIGN_DIR OUT ?drc|lvs?  the layout's rows of spec/spec.tsv (drc_magic, drc_klayout,
#                                  drc_rules, lvs) held against OUT/drc.res and OUT/lvs.res, each
#                                  emitted cell's DRC counts alone among them, and the pair and the
#                                  reference as drawn held within the bounding boxes their area rows
#                                  read (OUT/build.res): exit 1, a sentence each, when one fails or
#                                  has no figure
# A stage exits 0 when it ran, whatever it found (a planted copy is checked by its results);
# the gate, and so `make layout`, `make drc` and `make lvs`, exits 1 when the layout fails.
# OUT is normally build/<name>/layout. Every stage starts from OUT/mag, so a stage can be
# rerun on a planted copy: run.tcl drc|lvs DESIGN_DIR OUT with OUT/mag edited.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require tubias
source [file join $root lib tubias layout.tcl]
source [file join $root layout verdict.tcl]
source [file join $root check verdict.tcl]
namespace import tubias::slurp tubias::spit

proc die {msg} { puts stderr "layout/run.tcl: $msg"; exit 1 }

set cells {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat}
# the cell that holds all others (DRC and LVS extraction run on it), and the cells extracted
# flat, each for what reads it: the whole block, tubias_top and tubias_top_ptat, for the
# post-layout benches of the pair's rows and of the block fed by the reference; tubias_ptat
# for the reference's own benches; tubias_ota for the OTA copies the ota and mc benches
# measure beside the block (the block's own OTA sits in it, in unity gain); tubias_pair for
# CACE's datasheet of the pair, whose device under test is the pair's symbol
# (datasheet/cace_run.tcl, source pex)
set topcell tubias_top_ptat
set pexcells {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat}
set rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

proc design_dict {design} {
    set f [file join $design tubias.design]
    if {![file exists $f]} { die "$design is not a tubias design (no tubias.design)" }
    set p {}
    foreach line [split [slurp $f] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} { continue }
        dict set p [lindex $line 0] [lindex $line 1]
    }
    # the design's own numbers win; keys the library added since come from tubias::params
    set user {}
    foreach k {iref nload wpass cmiller name} { if {[dict exists $p $k]} { dict set user $k [dict get $p $k] } }
    if {[dict exists $p ota_k] && [dict get $p ota_k] != 1} { dict set user ota inv_[dict get $p ota_k] }
    return [dict merge [tubias::params $user] $p]
}

# run Magic on a script in a folder; returns the log text
proc magic_run {dir script log} {
    global rcfile
    catch {exec sh -c "cd [list $dir] && magic -dnull -noconsole -rcfile [list $rcfile] $script.tcl > [list $log] 2>&1 < /dev/null"}
    return [slurp [file join $dir $log]]
}

proc res_write {path dict} {
    set out ""
    dict for {k v} $dict { append out "$k $v\n" }
    spit $path $out
}

# Magic timestamps are the only non-deterministic bytes of a .mag
proc normalise_mag {path} {
    set t [slurp $path]
    regsub -all -line {^timestamp \d+$} $t {timestamp 0} t
    spit $path $t
}

#---- build ----
# The design folder's own layout (DESIGN_DIR/mag, drawn by the generator) is taken as it
# is; a design without one (or with its own device lists in layout.circuits, as the
# synthetic test designs have) is drawn here with the same engine (tubias::draw_layout).
proc do_build {design out} {
    file delete -force [file join $out mag] [file join $out scratch]
    file mkdir $out
    set circuits {}
    if {[file exists [file join $design layout.circuits]]} { set circuits [slurp [file join $design layout.circuits]] }
    if {$circuits eq "" && [file exists [file join $design mag layout.manifest]]} {
        file copy [file join $design mag] [file join $out mag]
        set how "taken from [file join $design mag]"
    } else {
        set p [design_dict $design]
        if {[catch {tubias::draw_layout $p $out $circuits} err]} { die $err }
        set how "drawn"
    }
    set m [slurp [file join $out mag layout.manifest]]
    file copy -force [file join $out mag layout.manifest] [file join $out layout.manifest]
    file delete [file join $out mag layout.manifest]
    set keep [concat $::cells [dict get $m device_cells]]
    foreach c $keep {
        if {![file exists [file join $out mag $c.mag]]} { die "the layout has no $c.mag[expr {$how eq "drawn" ? "" : " (an old layout: regenerate the design)"}]" }
    }
    res_write [file join $out build.res] [dict create pair_area_mm2 [dict get $m pair_area_mm2] \
        pair_bbox_um [list [dict get $m pair_bbox_um]] ptat_area_mm2 [dict get $m ptat_area_mm2] \
        ptat_bbox_um [list [dict get $m ptat_bbox_um]] \
        pair_ptat_area_mm2 [format %.6f [expr {[dict get $m pair_area_mm2] + [dict get $m ptat_area_mm2]}]] \
        cells [llength $keep]]
    puts "build: [file tail $design]: pair [dict get $m pair_area_mm2] mm² ([join [dict get $m pair_bbox_um]] um), ptat [dict get $m ptat_area_mm2] mm² ([join [dict get $m ptat_bbox_um]] um), [llength $keep] cells, $how"
}

# a work folder holding copies of the built cells (Magic reads .mag from its folder)
proc workdir {out name} {
    set w [file join $out $name]
    file delete -force $w
    file mkdir $w
    set mags [glob -nocomplain -directory [file join $out mag] *.mag]
    if {![llength $mags]} { die "no cells in [file join $out mag]: run build first" }
    foreach f $mags { file copy $f $w }
    return $w
}

#---- drc: each emitted cell alone and the whole block, Magic drc(full) and KLayout's full deck ----
# A user places any of the cells in a layout of their own: each must be clean on its own, not
# only inside tubias_top_ptat, where a parent's metal may cover what a child leaves open at its
# edge. Magic checks each cell loaded as the top of its own hierarchy, one after another
# (tubias_top_ptat, which holds every cell, is the whole block). KLayout checks one sheet that
# holds each cell once, sheet_gap apart, so that no cell's shapes reach another's: one run
# (its hierarchical mode checks a cell drawn twice once, in each of its contexts), each item
# then counted for the cell it lies in.
set sheet tubias_drc_sheet
proc do_drc {design out} {
    global env cells topcell sheet
    set w [workdir $out drc]
    # a cell Magic cannot read it makes anew, empty, and an empty cell has no errors: each cell
    # must be there, and hold something
    foreach c $cells {
        if {![file exists [file join $w $c.mag]]} { die "no $c.mag in [file join $out mag]: nothing to check" }
        if {![regexp -line {^(use |rect )} [slurp [file join $w $c.mag]]]} { die "$c is empty: its .mag holds no cell and no shape, nothing to check" }
    }
    if {[file exists [file join $w $sheet.mag]]} { die "the layout holds a cell named $sheet, the name of the DRC stage's own sheet" }
    spit [file join $w drc.tcl] [string map [list @TOP@ $topcell @CELLS@ [list $cells] @SHEET@ $sheet @GAP@ [tubias::lay::rv sheet_gap]] {
drc style drc(full)
set mf [open magic_drc.txt w]
set cf [open magic_drc.count w]
set boxes {}
foreach c @CELLS@ {
    load $c
    select top cell
    if {![llength [cellname list childinst $c]]} {
        set f [open magic_drc.empty w]; puts $f "$c: no cell in it"; close $f
        quit -noprompt
    }
    expand
    drc check
    drc catchup
    set n 0
    foreach {why bs} [drc listall why] {
        incr n [llength $bs]
        puts $mf "$c\t[llength $bs]\t$why\t[lmap b [lrange $bs 0 4] {lmap v $b {expr {$v * 0.005}}}]"
    }
    puts $cf "$c $n"
    dict set boxes $c [lmap v [box values] {expr {$v * 0.005}}]
}
close $mf
close $cf
# each cell's drawn bounding box (um), which the gate holds the layout's own to
set bf [open drawn.bbox w]
dict for {c b} $boxes { puts $bf [list $c {*}$b] }
close $bf
# the sheet: each cell once, left to right, its bounding box's lower left on y = 0
load @SHEET@
set x 0.0
set pf [open sheet.place w]
foreach c @CELLS@ {
    lassign [dict get $boxes $c] x0 y0 x1 y1
    set xu [format %.3fum $x]
    box values $xu 0um $xu 0um
    getcell $c
    puts $pf [list $c [list $x 0.0 [expr {$x + $x1 - $x0}] [expr {$y1 - $y0}]] [list $x0 $y0]]
    set x [expr {$x + $x1 - $x0 + @GAP@}]
}
close $pf
gds write @SHEET@.gds
load @TOP@
gds write @TOP@.gds
load tubias_top
gds write tubias_top.gds
quit -noprompt
}]
    magic_run $w drc drc.log
    if {[file exists [file join $w magic_drc.empty]]} { die "[string trim [slurp [file join $w magic_drc.empty]]] in Magic: nothing to check" }
    set mcount {}
    if {[file exists [file join $w magic_drc.count]]} {
        foreach line [split [string trim [slurp [file join $w magic_drc.count]]] \n] { dict set mcount [lindex $line 0] [lindex $line 1] }
    }
    set nmag 0
    foreach c $cells {
        if {![dict exists $mcount $c] || ![string is integer -strict [dict get $mcount $c]]} { die "Magic DRC did not finish on $c (see $w/drc.log)" }
        incr nmag [dict get $mcount $c]
    }
    if {![file exists [file join $w sheet.place]] || ![file exists [file join $w $sheet.gds]]} { die "Magic wrote no sheet of the cells for KLayout (see $w/drc.log)" }
    set placed {}
    set origin {}
    foreach line [split [string trim [slurp [file join $w sheet.place]]] \n] {
        dict set placed [lindex $line 0] [lindex $line 1]
        # the cell's own coordinates of a point on the sheet: less where its box stands, plus
        # its box's lower left in the cell
        dict set origin [lindex $line 0] [list [expr {[lindex $line 2 0] - [lindex $line 1 0]}] [expr {[lindex $line 2 1] - [lindex $line 1 1]}]]
    }
    set t1 [clock milliseconds]
    set deck $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
    catch {exec klayout -b -r $deck -rd input=[file join $w $sheet.gds] -rd report=[file join $w klayout.lyrdb] \
               -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 > [file join $w klayout.log] 2>@1}
    set kt [expr {([clock milliseconds] - $t1) / 1000.0}]
    if {![file exists [file join $w klayout.lyrdb]]} { die "KLayout wrote no report (see $w/klayout.log)" }
    set text [slurp [file join $w klayout.lyrdb]]
    if {[catch {tubias::layv::lyrdb $text} r]} { die "KLayout's report [file join $w klayout.lyrdb]: $r" }
    set ncat [llength [dict get $r categories]]
    set nitems [dict get $r items]
    set bycat [dict get $r bycat]
    # the run's rule categories against the deck's own list with feol, beol and offgrid on
    if {[catch {tubias::layv::deck_categories [slurp $deck] $::deck_groups} want]} { die "the kit's deck $deck: $want" }
    set lack [lmap c $want {expr {$c in [dict get $r categories] ? [continue] : $c}}]
    if {[llength $lack]} { die "KLayout ran $ncat rule categories; the deck with feol, beol and offgrid on has [llength $want], and [llength $lack] did not run: [join [lrange $lack 0 9] {, }][expr {[llength $lack] > 10 ? ", ..." : ""}]" }
    # each item for the cell it lies in
    if {[catch {tubias::layv::lyrdb_items $text} items]} { die "KLayout's report [file join $w klayout.lyrdb]: $items" }
    if {[llength $items] != $nitems} { die "KLayout's report [file join $w klayout.lyrdb] has $nitems items, of which [llength $items] could be read" }
    if {[catch {tubias::layv::attribute $items $sheet $placed} r]} { die "KLayout's report [file join $w klayout.lyrdb]: $r" }
    lassign $r bycell items
    set lines {}
    dict for {c k} $bycat { lappend lines "$k\t$c" }
    spit [file join $w klayout_drc.txt] [join $lines \n]\n
    set lines {}
    foreach it $items {
        set v [lindex [dict get $it values] 0]
        set c [dict get $it where]
        if {[dict get $it cell] eq $sheet && [dict exists $origin $c]} {
            # on the sheet: where it lies in the cell alone
            lassign [tubias::layv::value_point $v] x y
            lassign [dict get $origin $c] dx dy
            set v "[format {(%.3f, %.3f)} [expr {$x + $dx}] [expr {$y + $dy}]] in $c alone (on the sheet: $v)"
        }
        lappend lines "$c\t[dict get $it category]\t$v"
    }
    spit [file join $w klayout_items.txt] [join $lines \n]\n
    set res [dict create magic_drc $nmag klayout_drc $nitems klayout_categories $ncat klayout_seconds $kt]
    set drawn {}
    if {[file exists [file join $w drawn.bbox]]} {
        foreach line [split [string trim [slurp [file join $w drawn.bbox]]] \n] { dict set drawn [lindex $line 0] [lrange $line 1 end] }
    }
    foreach c $cells {
        dict set res magic_drc_$c [dict get $mcount $c]
        dict set res klayout_drc_$c [expr {[dict exists $bycell $c] ? [dict get $bycell $c] : 0}]
        if {![dict exists $drawn $c] || [llength [dict get $drawn $c]] != 4} { die "Magic wrote no bounding box of $c (see $w/drc.log)" }
        dict set res drawn_$c [list [dict get $drawn $c]]
    }
    # items in no checked cell: in a device or stock cell (every cell that holds it carries it),
    # or on the sheet outside every cell
    set other 0
    dict for {c k} $bycell { if {$c ni $cells} { incr other $k } }
    dict set res klayout_drc_other $other
    res_write [file join $out drc.res] $res
    puts "drc: Magic $nmag, KLayout $nitems ($ncat rule categories checked); each cell alone, Magic/KLayout: [join [lmap c $cells {format %s\ %d/%d $c [dict get $res magic_drc_$c] [dict get $res klayout_drc_$c]}] {, }][expr {$other ? ", in no cell of these $other" : ""}]"
    if {$nmag} { puts [slurp [file join $w magic_drc.txt]] }
    if {$nitems} { puts [slurp [file join $w klayout_items.txt]] }
}

# the kit's KLayout deck's switches as tubias runs it (feol, beol, offgrid on; the seal ring,
# floating-metal and SRAM checks as the deck sets them by default; the aluminium back end)
set deck_groups {FEOL 1 BEOL 1 OFFGRID 1 SEAL 0 FLOATING_MET 0 SRAM_EXCLUDE 1 {backend_flow = AL} 1}

#---- lvs: extraction of each cell, netgen against xschem's LVS netlists ----
proc xschem_lvs {design dir cell} {
    global env
    set sch [file normalize [file join $design xschem $cell.sch]]
    set net [file join $dir $cell.spice]
    file delete -force $net
    # run in the schematic's folder: xschem finds tubias's own symbols there
    set here [pwd]
    cd [file dirname $sch]
    catch {exec xschem -n -s -q -x -r --rcfile $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
               --tcl "set lvs_netlist 1" -o [file normalize $dir] $sch < /dev/null > [file join $dir $cell.xschem.log] 2>@1}
    cd $here
    if {![file exists $net] || [file size $net] == 0} { die "xschem wrote no LVS netlist for $sch" }
    set std $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set t ".include $std\n[slurp $net]"
    spit [file join $dir $cell.sch.spice] $t
    return [file join $dir $cell.sch.spice]
}

proc do_lvs {design out} {
    global env cells topcell
    set w [workdir $out lvs]
    file mkdir [file join $w ext]
    # Labels repeated on separate pieces of one cell are renamed apart first (extract
    # unique): an open with the same label on both pieces then fails LVS instead of
    # passing. One extraction of the top writes the .ext of every cell; each cell's
    # netlist is then written from its own .ext. Nothing is saved.
    set s "extract path ext\n"
    foreach c $cells { append s "load $c\nselect top cell\nextract unique\n" }
    append s "load $topcell\nselect top cell\nextract all\next2spice lvs\n"
    foreach c $cells { append s "load $c\next2spice -p ext -o $c.lay.spice\nputs \"EXTRACTED $c\"\n" }
    append s "quit -noprompt\n"
    spit [file join $w lvs.tcl] $s
    set log [magic_run $w lvs lvs.log]
    # Magic's shorted-port warnings, by the cell whose extraction printed them
    set shortby [tubias::layv::shorted_by_cell $log]
    # the cells drawn from unit cells, with their device lists and the layout's units
    # (the design's own device lists when it holds them, as the synthetic test designs do,
    # as the build stage draws them)
    set p [design_dict $design]
    set circuits {}
    if {[file exists [file join $design layout.circuits]]} { set circuits [slurp [file join $design layout.circuits]] }
    set man {}
    foreach line [split [string trim [slurp [file join $out layout.manifest]]] \n] { dict set man [lindex $line 0] [lindex $line 1] }
    set fingerplan {}
    foreach {c key units} {tubias_pair pair units tubias_ptat ptat ptat_units} {
        set circ [expr {[dict exists $circuits $key] ? [dict get $circuits $key] : [tubias::${key}_circuit $p]}]
        dict set fingerplan $c [list [dict get $circ devices] [dict get $man $units]]
    }
    set shorted 0
    dict for {c l} $shortby { incr shorted [llength $l] }
    set res {}
    set all 1
    foreach c $cells {
        if {![file exists [file join $w $c.lay.spice]]} { die "Magic extracted no $c (see $w/lvs.log)" }
        set sch [xschem_lvs $design $w $c]
        set rep [file join $w $c.netgen.txt]
        file delete -force $rep
        # a netgen that cannot run, or writes no report, fails this cell's LVS; the others go on
        set runerr ""
        if {[catch {exec netgen -batch lvs "[file join $w $c.lay.spice] $c" "$sch $c" $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $rep > [file join $w $c.netgen.log] 2>@1} msg opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ni {CHILDSTATUS NONE}} { set runerr $msg }
        }
        set r [expr {[file exists $rep] ? [slurp $rep] : ""}]
        lassign [tubias::layv::lvs_cell $r $runerr [expr {[dict exists $shortby $c] ? [dict get $shortby $c] : {}}]] ok why
        # every drawn finger against the device list (netgen sums parallel fingers)
        if {[dict exists $fingerplan $c]} {
            lassign [dict get $fingerplan $c] devices units
            set fp [tubias::layv::fingers [slurp [file join $w $c.lay.spice]] $c $devices $units]
            if {[llength $fp]} { set ok 0; lappend why {*}$fp }
            dict set res fingers_$c [expr {![llength $fp]}]
        }
        if {!$ok} { set all 0 }
        dict set res lvs_$c $ok
        puts "lvs: $c: [expr {$ok ? "Circuits match uniquely." : "FAIL: [join $why {; }]"}]"
    }
    dict set res lvs_shorted_ports $shorted
    dict set res lvs_match $all
    res_write [file join $out lvs.res] $res
}

#---- pex: flat R+C extraction, renamed to the cell's own name, pins in port order ----
proc do_pex {design out} {
    global pexcells
    set w [workdir $out pexwork]
    set s ""
    foreach c $pexcells {
        # C only (every coupling and ground capacitance, wires ideal) and R+C
        append s "load $c\nflatten ${c}_cflat\nload ${c}_cflat\nselect top cell\nextract no resistance\nextract all\next2spice lvs\next2spice cthresh 0\next2spice -o ${c}_c.spice\n"
        append s "load $c\nflatten ${c}_flat\nload ${c}_flat\nselect top cell\nextract do resistance\nextract all\next2sim labels on\next2sim\nextresist tolerance 10\nextresist all\next2spice lvs\next2spice cthresh 0\next2spice extresist on\next2spice -o ${c}_rc.spice\nputs \"PEX $c\"\n"
    }
    append s "quit -noprompt\n"
    spit [file join $w pex.tcl] $s
    magic_run $w pex pex.log
    file mkdir [file join $out pex] [file join $out pexc]
    set res {}
    foreach c $pexcells {
        set f [file join $w ${c}_rc.spice]
        if {![file exists $f]} { die "Magic wrote no RC netlist of $c (see $w/pex.log)" }
        set t [slurp $f]
        regsub -all -line "^(\\.subckt|\\.ends) ${c}_flat\\y" $t "\\1 $c" t
        spit [file join $out pex $c.spice] $t
        dict set res ${c}_R [regexp -all -line {^R} $t]
        dict set res ${c}_C [regexp -all -line {^C} $t]
        set f [file join $w ${c}_c.spice]
        if {![file exists $f]} { die "Magic wrote no C netlist of $c (see $w/pex.log)" }
        set t [slurp $f]
        regsub -all -line "^(\\.subckt|\\.ends) ${c}_cflat\\y" $t "\\1 $c" t
        lassign [merge_parallel $t] t nb na
        spit [file join $out pexc $c.spice] [canonical_caps $t]
        dict set res ${c}_Conly [regexp -all -line {^C} $t]
        dict set res ${c}_devices $nb
        dict set res ${c}_merged $na
    }
    # the whole block's extractions with their probe ports, which the post-layout benches run
    # (lib/tubias/probe.tcl): each cut must find the devices the block holds
    global env
    set p [design_dict $design]
    lassign [tubias::probe_prefixes [slurp [file join $out mag tubias_top.mag]] [slurp [file join $out mag tubias_top_ptat.mag]]] pre(tubias_top) pre(tubias_top_ptat)
    set kit [slurp $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    foreach dir {pexc pex} {
        set counts [tubias::probe_counts $p [slurp [file join $out $dir tubias_ota.spice]] [slurp [file join $out $dir tubias_ptat.spice]] $kit]
        foreach c {tubias_top tubias_top_ptat} {
            if {[catch {tubias::probe_extracted [slurp [file join $out $dir $c.spice]] $c $p $pre($c) $counts} t]} { die "the probe ports of $dir/$c.spice: $t" }
            spit [file join $out $dir ${c}_probe.spice] $t\n
        }
    }
    dict set res probe_cuts [llength [tubias::probe_ports tubias_top_ptat [dict get $p nload]]]
    res_write [file join $out pex.res] $res
    puts "pex: [join [lmap {k v} $res {list $k $v}] {, }]"
}

# The capacitors of a flat netlist in one order whatever Magic's session held before: each
# with its two nodes in sorted order, the lines sorted and numbered again, in the place of the
# first. Magic writes them in an order (and orientation) that depends on the cells loaded
# before; so ordered, the same cell extracts to the same text in every configuration (the
# PTAT reference: sim/run.tcl then reuses its results, see reuse_key).
proc canonical_caps {text} {
    set lines {}
    set caps {}
    set at -1
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> a b rest]} {
            if {$at < 0} { set at [llength $lines] }
            lappend caps "[join [lsort [list $a $b]]] $rest"
            continue
        }
        lappend lines $line
    }
    if {$at < 0} { return $text }
    set n -1
    set cl [lmap c [lsort $caps] {format "C%d %s" [incr n] $c}]
    return [join [linsert $lines $at {*}$cl] \n]
}

# Devices of a flat netlist that sit in parallel (same model, terminals and sizes, junction
# areas included) become one instance with m = their count, and for transistors and PNPs
# mult = the count as well (the kit's mismatch model divides its spread by sqrt(mult); m
# alone would draw one device's mismatch for all): the same circuit, simulated several times faster,
# as xschem's netlists write a multiplied device. Returns {text devices_before devices_after}.
proc merge_parallel {text} {
    set out {}
    set order {}
    set count {}
    set first {}
    set before 0
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*\ysky130_fd_pr__\S+.*)$} $line -> name rest] && ![regexp {\ym=} $rest]} {
            incr before
            set key [string trim $rest]
            if {![dict exists $count $key]} { lappend order $key; dict set first $key $name; lappend out "@DEV@$key" }
            dict incr count $key
            continue
        }
        lappend out $line
    }
    set lines {}
    foreach line $out {
        if {[string match @DEV@* $line]} {
            set key [string range $line 5 end]
            set n [dict get $count $key]
            # the kit's transistors and PNPs take the count as mult too: their mismatch
            # scales with it (1/sqrt(mult) in the model cards)
            set mult [expr {[regexp {sky130_fd_pr__([np]fet|pnp)} $key] ? " mult=$n" : ""}]
            lappend lines "X[dict get $first $key] $key[expr {$n > 1 ? "$mult m=$n" : ""}]"
        } else {
            lappend lines $line
        }
    }
    return [list [join $lines \n] $before [llength $order]]
}

#---- png: pictures of tubias_top and of the cell of all through KLayout ----
proc do_png {design out} {
    global env topcell
    set py [file join $out shot.py]
    spit $py {import os
try:
    import klayout.lay as lay
except ImportError:
    import pya as lay
v = lay.LayoutView(); v.set_config("background-color", "#ffffff"); v.set_config("grid-visible", "false")
v.load_layout(os.environ["GDS"], 0)
v.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
v.max_hier(); v.zoom_fit(); v.save_image(os.environ["PNG"], 1200, 1600)
}
    foreach c [list tubias_top $topcell] {
        set gds [file join $out drc $c.gds]
        if {![file exists $gds]} { die "no GDS of $c: run drc first" }
        set png [file join $out $c.png]
        file delete -force $png
        catch {exec env QT_QPA_PLATFORM=offscreen GDS=$gds PNG=$png klayout -z -r $py > [file join $out png.log] 2>@1}
        if {![file exists $png]} { die "KLayout wrote no picture of $c (see $out/png.log)" }
        puts "png: $png"
    }
}

proc timed {what script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    return [expr {([clock milliseconds] - $t0) / 1000.0}]
}

set argv [lassign $argv cmd]
# gate takes the stages to hold as a third word (drc, lvs; both when none)
set which {drc lvs}
if {$cmd eq "gate" && [llength $argv] == 3} {
    set which [lindex $argv 2]
    set argv [lrange $argv 0 1]
    if {$which ni {drc lvs}} { die "gate holds drc or lvs, not '$which'" }
}
if {[llength $argv] != 2} { die "usage: run.tcl build|drc|lvs|pex|png|all|gate DESIGN_DIR OUT ?drc|lvs?" }
set argv [lmap a $argv {file normalize $a}]
# The layout's rows of spec/spec.tsv against the stages' results; WHICH: drc, lvs or both.
# Returns the failures, one sentence each (a missing result or figure is one).
proc gate_problems {out which} {
    global cells
    set p {}
    set rows {}
    if {"drc" in $which} {
        # the whole block's counts, and each emitted cell's alone (a cell clean only inside its
        # parent fails), and what KLayout found in no cell of these (a device or stock cell)
        set pairs {drc_magic magic_drc drc_klayout klayout_drc drc_rules klayout_categories drc_klayout klayout_drc_other}
        foreach c $cells { lappend pairs drc_magic magic_drc_$c drc_klayout klayout_drc_$c }
        lappend rows drc.res $pairs
    }
    if {"lvs" in $which} { lappend rows lvs.res {lvs lvs_match} }
    foreach {file pairs} $rows {
        set f [file join $out $file]
        if {![file exists $f]} { lappend p "no $f: the stage did not run"; continue }
        set d [tubias::check::read_res $f]
        foreach e [dict get $d errors] { lappend p "$file: $e" }
        foreach {row key} $pairs {
            set lim [tubias::spec_limit spec.tsv $row]
            if {![dict exists $d pairs $key]} { lappend p "$file has no $key (row $row)"; continue }
            set v [dict get $d pairs $key]
            if {[lindex [tubias::check::figure $v] 0] ne "ok"} { lappend p "$file: $key is '$v', not a figure (row $row)"; continue }
            if {![tubias::limit_holds $lim $v]} {
                set alone [expr {[regexp {^(magic|klayout)_drc_(tubias_\w+)$} $key -> - c] ? " ($c alone)" : ""}]
                lappend p "row $row: $key is $v$alone, against [dict get [tubias::spec_row spec.tsv $row] limit]"
            }
        }
    }
    if {"drc" in $which} {
        # the area rows read the bounding boxes the layout gives (build.res); the cells as drawn
        # (drc.res, Magic's boxes) must lie within them, or a shape past the edge counts for nothing
        foreach {c key row} {tubias_pair pair_bbox_um area tubias_ptat ptat_bbox_um ptat_area} {
            set bf [file join $out build.res]
            set df [file join $out drc.res]
            if {![file exists $bf]} { lappend p "no $bf: the stage did not run"; break }
            if {![file exists $df]} { break }
            set b [tubias::check::read_res $bf]
            set d [tubias::check::read_res $df]
            if {![dict exists $b pairs $key]} { lappend p "build.res has no $key (row $row)"; continue }
            if {![dict exists $d pairs drawn_$c]} { lappend p "drc.res has no drawn_$c (row $row)"; continue }
            set bb [dict get $b pairs $key]
            set db [dict get $d pairs drawn_$c]
            if {[llength $bb] != 4 || [llength $db] != 4 || [llength [lmap v [concat $bb $db] {expr {[string is double -strict $v] ? $v : [continue]}}]] != 8} { lappend p "the bounding boxes of $c are not four figures each: '$bb' in build.res, '$db' in drc.res (row $row)"; continue }
            lassign $bb x0 y0 x1 y1
            lassign $db a0 b0 a1 b1
            if {$a0 < $x0 - 0.0005 || $b0 < $y0 - 0.0005 || $a1 > $x1 + 0.0005 || $b1 > $y1 + 0.0005} {
                lappend p "row $row: $c as drawn spans ($a0, $b0) to ($a1, $b1) um, past the bounding box the row reads, ($x0, $y0) to ($x1, $y1)"
            }
        }
    }
    return $p
}

proc do_gate {design out {which {drc lvs}}} {
    set p [gate_problems $out $which]
    if {[llength $p]} {
        foreach x $p { puts "gate: [file tail $design]: $x" }
        exit 1
    }
    puts "gate: [file tail $design]: the layout holds rows [join [expr {"drc" in $which ? {drc_magic drc_klayout drc_rules} : {}}] {, }][expr {"drc" in $which && "lvs" in $which ? ", " : ""}][expr {"lvs" in $which ? "lvs" : ""}][expr {"drc" in $which ? "; the pair and the reference as drawn lie within the bounding boxes the area rows read" : ""}]"
}

switch $cmd {
    gate  { do_gate {*}$argv $which }
    build { do_build {*}$argv }
    drc   { do_drc {*}$argv }
    lvs   { do_lvs {*}$argv }
    pex   { do_pex {*}$argv }
    png   { do_png {*}$argv }
    all {
        lassign $argv design out
        set t {}
        foreach st {build drc lvs pex png} { dict set t ${st}_seconds [timed $st [list do_$st $design $out]] }
        res_write [file join $out times.res] $t
        puts "times: $t"
        do_gate $design $out
    }
    default { die "unknown command '$cmd'" }
}
