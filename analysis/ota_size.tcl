#!/usr/bin/env tclsh
# The OTA demonstrator against its cell size: for each stock inverter inv_k, a design with
# that OTA is generated and its op, ota and (full-form, 200-run) mismatch Monte Carlo benches
# are run at typical. The design is the first call the generator accepts of: 16 loads at
# 1 nA, 4 loads at 1 nA, then 4 loads at Iref lowered in 0.05 nA steps (the pass-current
# bound of the area row refuses the larger cells at 1 nA; the offset is the five cells' own
# mismatch, which neither N nor Iref sets). Writes OUT/ota_size.tsv:
#   k, offset sigma controlled and fixed (mV), load (pF, k x 1 pF), GBW (kHz), phase margin,
#   OTA current (nA), area of the five cells (um^2), runs, loads N and Iref (nA) of the design
#   tclsh analysis/ota_size.tcl BUILD_DIR OUT_DIR [JOBS] [plan]
# plan: generate the designs and print the call each size takes, simulate nothing (the test
# that the generator still accepts a call for every size)
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit
lassign $argv build outdir jobs mode
if {$jobs eq ""} { set jobs [exec nproc] }
set build [file normalize $build]
file mkdir $build

# Cell widths of the stock inverters (sites of 0.46 um, height 2.72 um), from the kit's LEF
proc cell_area {k} {
    global env
    set lef [slurp $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
    if {![regexp "MACRO sky130_fd_sc_hd__inv_$k\\s.*?SIZE (\\S+) BY (\\S+)" $lef -> w h]} { error "no LEF size for inv_$k" }
    return [expr {$w * $h}]
}

# the calls tried for each size, in order (nload iref)
set calls {{16 1n} {4 1n} {4 0.95n} {4 0.9n} {4 0.85n} {4 0.8n} {4 0.75n}}
set rules ""
set all {}
foreach k $tubias::ota_sizes {
    set d $build/design_inv_$k
    set b $build/build_inv_$k
    file delete -force $d $b
    set done 0
    foreach c $calls {
        lassign $c nload iref
        # the Miller capacitor at 6 pF per nA, inside its accepted 4 to 8 pF per nA
        set cm [format %.2fp [expr {6 * [tubias::parse_eng $iref] * 1e9}]]
        if {![catch {tubias::generate iref $iref nload $nload wpass 4u cmiller $cm ota inv_$k out $d name ota_inv_$k layout no} msg]} {
            set used($k) [list $nload [format %g [expr {[tubias::parse_eng $iref] * 1e9}]]]
            set done 1
            break
        }
    }
    if {!$done} { error "inv_$k: no call accepted; the last refusal: $msg" }
    if {$mode eq "plan"} { puts "inv_$k: nload [lindex $used($k) 0], iref [lindex $used($k) 1] nA"; continue }
    exec tclsh $root/sim/run.tcl netlist $d $b
    foreach bench {op ota mc} {
        set r $b/tt_27_nom/$bench.res
        lappend all $r
        set dep [expr {$bench eq "op" ? "" : "$b/tt_27_nom/op.res"}]
        append rules "$r: $dep\n\t@tclsh $root/sim/run.tcl bench $d $b tt_27_nom $bench full\n"
    }
}
if {$mode eq "plan"} { exit 0 }
spit $build/ota_size.mk "all: [join $all]\n$rules"
exec make -s -j$jobs -f $build/ota_size.mk all >@ stdout 2>@ stderr

proc res {file key} {
    foreach line [split [string trim [slurp $file]] \n] {
        if {[lindex $line 0] eq $key} { return [lindex $line 1] }
    }
    error "$file has no $key"
}
set out "k\tvos_sigma_mV\tvos_sigma_fixed_mV\tload_pF\tgbw_kHz\tpm_deg\tiota_nA\tcell_area_um2\tmc_runs\tnload\tiref_nA\n"
foreach k $tubias::ota_sizes {
    set b $build/build_inv_$k/tt_27_nom
    append out [join [list $k [format %.1f [res $b/mc.res ota_vos_sigma]] [format %.1f [res $b/mc.res fixed_vos_sigma]] \
        [format %g [expr {$k * 1.0}]] [format %.1f [res $b/ota.res gbw]] [format %.1f [res $b/ota.res pm]] [format %.2f [res $b/op.res iota]] [format %.1f [expr {5 * [cell_area $k]}]] \
        [format %.0f [res $b/mc.res mc_runs]] [lindex $used($k) 0] [format %g [lindex $used($k) 1]]] \t]\n
}
spit [file join $outdir ota_size.tsv] $out
puts -nonewline $out
