#!/usr/bin/env tclsh
# The OTA demonstrator against its cell size: for each stock inverter inv_k, a 16-load
# design with that OTA is generated and its op, ota and (full-form, 200-run) mismatch
# Monte Carlo benches are run at typical. Writes OUT/ota_size.tsv:
#   k, offset sigma controlled and fixed (mV), load (pF, k x 1 pF), GBW (kHz), phase margin,
#   OTA current (nA), area of the five cells (um^2)
#   tclsh analysis/ota_size.tcl BUILD_DIR OUT_DIR [JOBS]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require tubias
namespace import tubias::slurp tubias::spit
lassign $argv build outdir jobs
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

set rules ""
set all {}
foreach k $tubias::ota_sizes {
    set d $build/design_inv_$k
    set b $build/build_inv_$k
    file delete -force $d $b
    tubias::generate iref 1n nload 16 wpass 4u cmiller 6p ota inv_$k out $d name ota_inv_$k
    exec tclsh $root/sim/run.tcl netlist $d $b
    foreach bench {op ota mc} {
        set r $b/tt_27_nom/$bench.res
        lappend all $r
        set dep [expr {$bench eq "op" ? "" : "$b/tt_27_nom/op.res"}]
        append rules "$r: $dep\n\t@tclsh $root/sim/run.tcl bench $d $b tt_27_nom $bench full\n"
    }
}
spit $build/ota_size.mk "all: [join $all]\n$rules"
exec make -s -j$jobs -f $build/ota_size.mk all >@ stdout 2>@ stderr

proc res {file key} {
    foreach line [split [string trim [slurp $file]] \n] {
        if {[lindex $line 0] eq $key} { return [lindex $line 1] }
    }
    error "$file has no $key"
}
set out "k\tvos_sigma_mV\tvos_sigma_fixed_mV\tload_pF\tgbw_kHz\tpm_deg\tiota_nA\tcell_area_um2\tmc_runs\n"
foreach k $tubias::ota_sizes {
    set b $build/build_inv_$k/tt_27_nom
    append out [join [list $k [format %.1f [res $b/mc.res ota_vos_sigma]] [format %.1f [res $b/mc.res fixed_vos_sigma]] \
        [format %g [expr {$k * 1.0}]] [format %.1f [res $b/ota.res gbw]] [format %.1f [res $b/ota.res pm]] [format %.2f [res $b/op.res iota]] [format %.1f [expr {5 * [cell_area $k]}]] \
        [format %.0f [res $b/mc.res mc_runs]]] \t]\n
}
spit [file join $outdir ota_size.tsv] $out
puts -nonewline $out
