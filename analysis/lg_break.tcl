#!/usr/bin/env tclsh
# Where the loop-gain probe breaks each loop of the extracted whole block, and what another
# point reads: doc/devdata/lg_break.tsv.
#   lg_break.tcl BUILD_ROOT OUT_TSV [DESIGN ...]
# For each design (all three by default) whose layout and post-layout short form have run
# (make layout sim-cx-short: BUILD_ROOT/<design>/layout/pexc and cx/<corner>/lg.res), the lg
# bench's figures at the short form's corners with the loop broken at the sense pins (the
# project's bench, its results read as they are) beside the same Tian double injection at the
# error amplifier's input: the whole block's C-only extraction with its probe ports, the
# replica drain's net (xp, xn) cut once more, between the replica and its current source on one
# side and every other device on that net on the other (the amplifier's input gates and its
# assist device), the probe in the cut, the sense pins tied. Both readings are of the same
# netlist at the same corner; a difference comes from paths that close the loop without
# passing the point broken.
# Read as UTF-8 whatever the locale (see sim/run.tcl; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit
source [file join $root sim corners.tcl]

proc die {msg} { puts stderr "lg_break: $msg"; exit 1 }

if {[llength $argv] < 2} { die "usage: lg_break.tcl BUILD_ROOT OUT_TSV \[DESIGN ...\]" }
set argv [lassign $argv broot out]
set broot [file normalize $broot]
set designs [expr {[llength $argv] ? $argv : [lsort [lmap f [glob -directory [file join $root configs] *.args] {file rootname [file tail $f]}]]}]

proc params {design} {
    set d {}
    foreach line [split [slurp [file join $design tubias.design]] \n] {
        if {[regexp {^(\w+)\s+(\S+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# the probe netlist with the replica drains cut again: on each of xp and xn, the terminals of
# every device but the replica (on the sense cut) and its current source (gate on IREF for xp,
# on the PMOS mirror's gate pb for xn) move to probe_xpa / probe_xna, two more ports
proc amp_cut {text} {
    set out {}
    set n {p 0 n 0}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt tubias_top_probe } $line]} { lappend out "$line probe_xpa probe_xna"; continue }
        set d [tubias::probe_device $line]
        if {$d eq "" || ![regexp {_[np]fet_} [lindex $d 2]]} { lappend out $line; continue }
        lassign $d name terms model params
        lassign $terms td tg ts tb
        foreach {s net sense src} {p tubias_pair_0.xp probe_vdds IREF n tubias_pair_0.xn probe_vsss tubias_pair_0.pb} {
            if {$net ni $terms || $sense in $terms || $tg eq $src} { continue }
            set terms [lmap t $terms {expr {$t eq $net ? "probe_x${s}a" : $t}}]
            dict incr n $s
        }
        lappend out [join [concat [list $name] $terms [list $model] $params] " "]
    }
    if {[dict get $n p] == 0 || [dict get $n n] == 0} { error "no amplifier input on xp or xn (cut $n)" }
    return [list [join $out \n] $n]
}

set rows [list [join {design corner loop pm_sense gm_sense fc_sense_khz pm_amp gm_amp fc_amp_khz gm_apart} \t]]
foreach name $designs {
    set design [file join $root designs $name]
    set b [file join $broot $name]
    set pexc [file join $b layout pexc tubias_top_probe.spice]
    if {![file exists $pexc]} { die "no $pexc: run make layout first" }
    if {[catch {amp_cut [slurp $pexc]} r]} { die "$name: $r" }
    lassign $r cut ncut
    set w [file join $b lg_break]
    file mkdir $w
    spit [file join $w tubias_top_probe.spice] $cut\n
    foreach f {tubias_pair tubias_ota} { file copy -force [file join $b layout pexc $f.spice] [file join $w $f.spice] }
    # the lg bench on the whole block, the probe moved to the amplifier's input
    set p [params $design]
    set tpl [tubias::bench_lg $p]
    set lines {}
    set skip 0
    foreach line [split $tpl \n] {
        if {[string match {\*@SCHEMATIC*} $line]} { set skip 1; continue }
        if {$line eq "*@END"} { set skip 0; continue }
        if {$skip} { continue }
        if {[string match {\*@WHOLE *} $line]} { set line [string range $line 8 end] }
        lappend lines $line
    }
    set t [join $lines \n]
    set t [string map {" tubias_top_probe" " probe_xpa probe_xna tubias_top_probe"} $t]
    set t [string map [list "Vprp vdds vddc dc 0 ac 0\nIprp 0 vddc dc 0 ac 0\nVprn vsss vssc dc 0 ac 0\nIprn 0 vssc dc 0 ac 0\n" \
        "Vsp vdds vddc 0\nVsn vsss vssc 0\nVprp probe_xpa x0.xp dc 0 ac 0\nIprp 0 x0.xp dc 0 ac 0\nVprn probe_xna x0.xn dc 0 ac 0\nIprn 0 x0.xn dc 0 ac 0\n"] $t]
    foreach {r node} {vddc x0.xp vssc x0.xn} { set t [string map [list "= v($r)" "= v($node)"] $t] }
    if {[string first "Vprp probe_xpa" $t] < 0 || [string first "probe_xna tubias_top_probe" $t] < 0} { die "$name: the lg bench is not of the shape this study changes" }
    foreach corner [corners_of short] {
        if {![bench_runs short $corner lg cx]} { continue }
        lassign [split $corner _] proc temp sup
        set vdd [dict get $p [dict get $supply_keys $sup]]
        set dir [file join $w $corner]
        file mkdir $dir
        set res [file join $dir lg.res]
        file delete -force $res
        if {[catch {tubias::model_section $env(PDK_ROOT) $proc nom} sec]} { die $sec }
        spit [file join $dir models.spice] $sec
        set deck [string map [list @PDK_ROOT@ $env(PDK_ROOT) @NETLIST@ $w @TEMP@ $temp @VDD@ $vdd @RESULT@ $res] $t]
        regsub -line {^\.lib .*$} $deck ".include [file join $dir models.spice]" deck
        spit [file join $dir lg.spice] $deck
        spit [file join $dir .spiceinit] "[slurp $env(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit]\nset num_threads=1\n"
        catch {exec sh -c "cd [list $dir] && ngspice -b lg.spice > lg.log 2>&1"}
        if {![file exists $res]} { die "$name $corner: no result (see $dir/lg.log)" }
        set amp {}
        foreach line [split [string trim [slurp $res]] \n] { dict set amp {*}$line }
        set sense {}
        set sr [file join $b cx $corner lg.res]
        if {![file exists $sr]} { die "no $sr: run make sim-cx-short first" }
        foreach line [split [string trim [slurp $sr]] \n] { dict set sense {*}$line }
        foreach l {p n} {
            set vals {}
            foreach d [list $sense $amp] { foreach k {pm gm fc} { lappend vals [dict get $d ${k}_$l] } }
            set apart [expr {[lindex $vals 1] eq "nan" || [lindex $vals 4] eq "nan" ? "nan" : [format %.2f [expr {[lindex $vals 4] - [lindex $vals 1]}]]}]
            lappend rows [join [concat $name $corner [expr {$l eq "p" ? "VDDctrl" : "VSSctrl"}] [lmap v $vals {format %.4g $v}] $apart] \t]
        }
        puts "lg_break: $name $corner done"
    }
}
spit $out [join $rows \n]\n
puts "lg_break: [expr {[llength $rows] - 1}] lines -> $out"
