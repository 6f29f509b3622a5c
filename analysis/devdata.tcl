#!/usr/bin/env tclsh
# Device data from the kit's models for the hand analysis (doc/hand-analysis.md).
#   devdata.tcl BUILD_DIR OUT_DIR
# For every process corner and 0/27/80 C, at several currents per unit:
#  - the replicas as the loop holds them: gate and drain at Vref, source where the
#    current sets it, body on the global rail (nfet_01v8 0.65/0.15, pfet_01v8_hvt 1/0.15,
#    and pfet_01v8 1/0.15 for the replica-type decision);
#  - gm/Id, gds, gmb of each, and the body factor dVs/dVb that the loop passes to the rail;
#  - the current of a self-biased inv_1 whose rails are set by each PMOS replica type;
#  - the new user's check: inv_1, input tied to output, VNB 0, VPB 0.9, VGND 0.1.
#  - mismatch: sigma of Vgs of each device kind tubias matches (fixed-seed Monte Carlo);
#  - the thin-oxide decoupling capacitor: capacitance per gate area against the rail voltage.
# Writes OUT_DIR/replica.tsv, newuser.tsv, mismatch.tsv and decap.tsv.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim corners.tcl]

set vref 0.75
# the design's lowest global supply (the generator's fixed vdd_nom, vdd_tol)
lappend auto_path [file join $here .. lib]
package require tubias
set vdd_low [dict get [tubias::supplies $tubias::design] low]
set currents {0.25e-9 0.5e-9 1e-9 2e-9 4e-9}

source [file join $here .. lib tubias files.tcl]
namespace import tubias::slurp tubias::spit

lassign $argv build outdir only
# ONLY (optional): a list of <process>_<temperature> corners to run, e.g. "tt_27 ss_0 ff_80";
# the tables then hold those corners only (the test checks a sample this way)
proc wanted {c t} {
    global only
    return [expr {$only eq "" || "${c}_$t" in $only}]
}
file mkdir $build
set pdk $env(PDK_ROOT)

# the kit's section SECTION as the benches load it (tubias::model_section: its parameter files
# and the model files tubias's devices need), written into BUILD_DIR: its include line
proc models {section} {
    global pdk build
    set f [file normalize [file join $build models_$section.spice]]
    spit $f [tubias::model_section $pdk $section]
    return ".include $f"
}

proc replica_deck {corner temp} {
    global pdk vref vdd_low currents
    set m {@m.x%s.msky130_fd_pr__%s[%s]}
    set s "* replica device data, $corner, $temp C
[models $corner]
.include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp $temp
Vdd vdd 0 $vdd_low
Vr vr 0 $vref
Xn vr vr sn 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
In sn 0 1n
Xh vr vr sh vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Ih vdd sh 1n
Xr vr vr sr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Ir vdd sr 1n
* self-biased inv_1 on rails copied from the replicas (hvt-set and regular-set)
Vdh dh 0 1
Vsh sh2 0 0
Xih yh sh2 0 vdd dh yh sky130_fd_sc_hd__inv_1
Vdr dr 0 1
Vsr sr2 0 0
Xir yr sr2 0 vdd dr yr sky130_fd_sc_hd__inv_1
.control
set wr_singlescale
"
    foreach i $currents {
        append s "alter in dc = $i\nalter ih dc = $i\nalter ir dc = $i\nop\n"
        append s "let vgsn = $vref - v(sn)\nlet vgsh = v(sh) - $vref\nlet vgsr = v(sr) - $vref\n"
        foreach {tag dev} {n nfet_01v8 h pfet_01v8_hvt r pfet_01v8} {
            append s "let gm_$tag = [format $m $tag $dev gm]\nlet gds_$tag = [format $m $tag $dev gds]\nlet gmb_$tag = [format $m $tag $dev gmbs]\n"
        }
        append s "let vsn = v(sn)\nlet vsh = v(sh)\nlet vsr = v(sr)\n"
        # keep the figures in variables: vectors belong to this op's plot only
        foreach v {vgsn vgsh vgsr gm_n gds_n gmb_n gm_h gds_h gmb_h gm_r gds_r gmb_r} {
            append s "set $v = \$&$v\n"
        }
        append s "alter vdh dc = \$&vsh\nalter vsh dc = \$&vsn\nalter vdr dc = \$&vsr\nalter vsr dc = \$&vsn\nop\n"
        append s "let ih = -i(vdh)\nlet ir = -i(vdr)\n"
        append s "echo $corner $temp $i \$vgsn \$vgsh \$vgsr \$gm_n \$gds_n \$gmb_n \$gm_h \$gds_h \$gmb_h \$gm_r \$gds_r \$gmb_r \$&ih \$&ir >> @OUT@\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

proc newuser_deck {corner temp} {
    global pdk
    return "* new-user check: inv_1 self-biased, VNB 0, VPB 0.9, VGND 0.1, $corner, $temp C
[models $corner]
.include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp $temp
Vpb vpb 0 0.9
Vpwr vpwr 0 0.9
Vgnd vgnd 0 0.1
X1 y vgnd 0 vpb vpwr y sky130_fd_sc_hd__inv_1
.control
dc vpwr 0.5 0.9 0.005
let i = -i(vpwr)
meas dc i09 find i at=0.9
meas dc v30p when i=30e-12 cross=1
let span30 = v30p - 0.1
echo $corner $temp \$&i09 \$&span30 >> @OUT@
quit
.endc
.end
"
}

#---- mismatch: sigma of Vgs of each device kind tubias matches, at its own current ----
# diode-connected devices fed their working current; tt_mm, 27 C, fixed seed, 200 draws
# sizes from the generator's design dict; the amplifiers' devices at half the tail current
lappend auto_path [file join $here .. lib]
package require tubias
set D $tubias::design
set itail [expr {1e-9 * (double([dict get $D tail_w]) / (2 * [dict get $D tail_l])) / (double([dict get $D mir_wn]) / [dict get $D mir_ln]) / 2}]
set mm_devices [list \
    rep_n   [list nfet_01v8     [dict get $D inv_wn] [dict get $D inv_l] 1e-9] \
    rep_p   [list pfet_01v8_hvt [dict get $D inv_wp] [dict get $D inv_l] 1e-9] \
    mir_n   [list nfet_01v8     [dict get $D mir_wn] [dict get $D mir_ln] 1e-9] \
    mir_p   [list pfet_01v8     [dict get $D mir_wp] [dict get $D mir_lp] 1e-9] \
    ea_in_n [list nfet_01v8     [dict get $D ea_in_w] [dict get $D ea_in_l] $itail] \
    ea_in_p [list pfet_01v8     [dict get $D ea_in_w] [dict get $D ea_in_l] $itail] \
    ea_ld_n [list nfet_01v8     [dict get $D ea_load_w] [dict get $D ea_load_l] $itail] \
    ea_ld_p [list pfet_01v8     [dict get $D ea_load_w] [dict get $D ea_load_l] $itail]]
proc mismatch_deck {} {
    global pdk mm_devices
    set s "* mismatch of Vgs per device kind, tt_mm, 27 C, seed 7
[models tt_mm]
.temp 27
Vdd vdd 0 1.8
"
    dict for {tag d} $mm_devices {
        lassign $d dev w l i
        if {[string match nfet* $dev]} {
            append s "I$tag 0 g$tag $i\nX$tag g$tag g$tag 0 0 sky130_fd_pr__$dev w=$w l=$l\n"
        } else {
            append s "I$tag g$tag 0 $i\nX$tag g$tag g$tag vdd vdd sky130_fd_pr__$dev w=$w l=$l\n"
        }
    }
    append s ".control\nsetseed 7\nlet runs = 200\n"
    foreach tag [dict keys $mm_devices] { append s "let a$tag = vector(runs)\n" }
    append s "let k = 0\ndowhile k < runs\n  reset\n  op\n"
    foreach tag [dict keys $mm_devices] { append s "  let a$tag\[k\] = v(g$tag)\n" }
    append s "  let k = k + 1\nend\n"
    foreach tag [dict keys $mm_devices] {
        append s "let s$tag = sqrt(mean((a$tag - mean(a$tag))*(a$tag - mean(a$tag))))\n"
        append s "echo $tag [dict get $mm_devices $tag] \$&s$tag >> @OUT@\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

#---- thin-oxide decoupling: capacitance per gate area against the rail voltage ----
proc decap_deck {corner temp} {
    global pdk
    set s "* nfet_01v8 8 x 8 um as a capacitor, gate on the rail, D=S=B=0, $corner, $temp C
[models $corner]
.temp $temp
Vg g 0 dc 1.2 ac 1
X1 0 g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
.control
"
    foreach v {1.0 1.2 1.4 1.6} {
        append s "alter vg dc = $v\nac lin 1 100k 100k\nlet c = abs(imag(i(vg)))/(2*pi*100e3)/64*1e15\necho $corner $temp $v \$&c >> @OUT@\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

#---- run every deck in parallel, nproc at a time ----
set jobs {}
foreach c $processes {
    foreach t $temperatures {
        if {![wanted $c $t]} { continue }
        foreach kind {replica newuser} {
            set dir [file join $build ${c}_$t]
            file mkdir $dir
            # one thread per ngspice (see sim/run.tcl)
            spit [file join $dir .spiceinit] "[slurp $pdk/sky130A/libs.tech/ngspice/spinit]\nset num_threads=1\n"
            set out [file normalize [file join $dir $kind.out]]
            file delete -force $out
            spit [file join $dir $kind.spice] [string map [list @OUT@ $out] [${kind}_deck $c $t]]
            lappend jobs [list $dir $kind $out]
        }
    }
}
foreach kind {mismatch} {
    set dir [file join $build mismatch]
    file mkdir $dir
    spit [file join $dir .spiceinit] "[slurp $pdk/sky130A/libs.tech/ngspice/spinit]\nset num_threads=1\n"
    set out [file normalize [file join $dir $kind.out]]
    file delete -force $out
    spit [file join $dir $kind.spice] [string map [list @OUT@ $out] [mismatch_deck]]
    lappend jobs [list $dir $kind $out]
}
foreach c {tt ss ff} {
    foreach t {0 80} {
        if {![wanted $c $t] && $only ne ""} { continue }
        set dir [file join $build ${c}_$t]
        set out [file normalize [file join $dir decap.out]]
        file delete -force $out
        spit [file join $dir decap.spice] [string map [list @OUT@ $out] [decap_deck $c $t]]
        lappend jobs [list $dir decap $out]
    }
}
set ncpu [string trim [exec nproc]]
set list [join [lmap j $jobs {list [lindex $j 0] [lindex $j 1]}] \n]
exec xargs -P $ncpu -n 2 sh -c {cd "$0" && ngspice -b "$1.spice" > "$1.log" 2>&1} << $list

#---- collect ----
set rep "corner\ttemp\tiref\tvgs_n\tvgs_p_hvt\tvgs_p_reg\tgm_n\tgds_n\tgmb_n\tgm_p_hvt\tgds_p_hvt\tgmb_p_hvt\tgm_p_reg\tgds_p_reg\tgmb_p_reg\tiinv_hvt_rails\tiinv_reg_rails\n"
set nu "corner\ttemp\ti_at_0v9\tspan_for_30pA\n"
set mm "tag\tdevice\tw\tl\tcurrent\tsigma_vgs\n"
set dc "corner\ttemp\tvgate\tc_per_um2_fF\n"
foreach j $jobs {
    lassign $j dir kind out
    if {![file exists $out]} { puts stderr "devdata: $dir/$kind gave no output (see $kind.log)"; exit 1 }
    foreach line [split [string trim [slurp $out]] \n] {
        set cells {}
        foreach v $line {
            if {[string is double -strict $v]} { lappend cells [format %.4g $v] } else { lappend cells $v }
        }
        switch $kind {
            replica  { append rep [join $cells \t]\n }
            newuser  { append nu [join $cells \t]\n }
            mismatch { append mm [join $cells \t]\n }
            decap    { append dc [join $cells \t]\n }
        }
    }
}
spit [file join $outdir replica.tsv] $rep
spit [file join $outdir newuser.tsv] $nu
spit [file join $outdir mismatch.tsv] $mm
spit [file join $outdir decap.tsv] $dc
puts "devdata: wrote $outdir/replica.tsv, newuser.tsv, mismatch.tsv and decap.tsv"
