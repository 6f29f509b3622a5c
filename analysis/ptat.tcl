#!/usr/bin/env tclsh
# Hand analysis of the next-phase PTAT reference (doc/ptat-analysis.md), from the kit's models.
#   ptat.tcl BUILD_DIR OUT_DIR
# (tclsh analysis/ptat.tcl build/ptat doc/devdata). Decks and logs go to BUILD_DIR, tables to
# OUT_DIR/ptat_*.tsv. Measures:
#  - sky130_fd_pr__pnp_05v5_W0p68L0p68 and _W3p40L3p40, diode-connected (base and collector on
#    VSS, as the vertical PNP's collector is the substrate): Vbe and base current against the
#    emitter current, 1 pA to 32 nA, every process corner at 0/27/80 C; Delta-Vbe for the
#    emitter ratios of the candidates;
#  - sky130_fd_pr__res_xhigh_po, widths 0.35 and 0.69 um: resistance per um and per square and
#    the end resistance at the resistor corners (parameters_res_{low,nom,high}) crossed with the
#    transistor corners and temperatures; the same resistor in the kit's discrete library
#    (libs.tech/ngspice) and the temperature coefficient its combined model card states; a minimal
#    deck on whether ngspice applies a model card's tc1/tc2 to a resistor whose value is an
#    expression; res_high_po and res_generic_po over temperature, and the res_high_po share in
#    series that would bring the slope back to 353.15/273.15 under the card's or discrete TC;
#  - the chosen topology at transistor level: output current into a voltage held at 0.3 to 1.0 V,
#    core current and own supply current over 5 process x 3 resistor corners x 0/27/80 C x
#    1.62/1.80/1.98 V; once with the resistor as ngspice evaluates it, once with the model card's
#    temperature coefficient applied (by its length), once without the start-up; a DC sweep of
#    VDD from 0 V; start-up transients of VDD ramps (start-up variants none, leaker, kick; the
#    resistor corners at the cold corners); the core's slow escape without start-up (gate
#    charging currents and slopes) and its open-loop return ratio against current; start-up
#    under mismatch; fixed-seed Monte Carlo (mismatch, process);
#  - the layout size of the resistor arrays and of the devices, from the kit's Magic generators.
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
source [file join $here .. sim corners.tcl]
lappend auto_path [file join $here .. lib]
package require tubias
namespace import tubias::slurp tubias::spit

lassign $argv build outdir only
if {$build eq "" || $outdir eq ""} { puts stderr "usage: ptat.tcl BUILD_DIR OUT_DIR \[PROCESSES\]"; exit 2 }
# PROCESSES (optional): the process corners of the transistor-level checks, e.g. "tt ss"
set chk_processes [expr {$only eq "" ? $processes : $only}]
file mkdir $build $outdir
set build [file normalize $build]
set pdk $env(PDK_ROOT)
set comb $pdk/sky130A/libs.tech/combined
set rescorners {low nom high}
set vdds  {1.62 1.80 1.98}
set vouts {0.3 0.5 0.7 0.9 1.0}
# simulators at once: every core (one thread each, .spiceinit below)
set jobs_max [string trim [exec nproc]]

#---- the design (section numbers refer to doc/ptat-analysis.md) ----
# Output: 8 x iref sourced into the pair's IREF pin, iref = 1 nA at 27 C.
dict set D iout     8e-9        ;# target output current at 27 C, A
dict set D ncore    1           ;# core branch current / output current (output mirror 1:1)
dict set D N        8           ;# emitter ratio Q2:Q1, unit sky130_fd_pr__pnp_05v5_W0p68L0p68
dict set D qdev     pnp_05v5_W0p68L0p68
dict set D rw       0.35        ;# resistor width, um (res_xhigh_po_0p35)
dict set D lfmax    40          ;# longest finger, um (array aspect: about square with the rest)
dict set D pdev     pfet_01v8_lvt ;# PMOS mirror (pfet_01v8 needs ~1 V of Vsg at ss, 0 C: section 4)
dict set D wp 4 ; dict set D lp 8
dict set D ndev     nfet_01v8   ;# NMOS pair that forces V(e1) = V(top of R)
dict set D wn 4 ; dict set D ln 8
# self-cascodes (section 4): every mirror and pair device has a shorter, wider device of lower
# threshold on its drain side with the same gate, so the matched devices see equal drain voltages
dict set D pdevc    pfet_01v8_lvt
dict set D wpc 16 ; dict set D lpc 2
dict set D ndevc    nfet_01v8_lvt
dict set D wnc 4 ; dict set D lnc 2
# start-up (section 7): a power-on kick. CS (MIM, VDD to S) lifts S with the supply; MST (gate S)
# pulls the PMOS gate P to VSS while S is high; MSK, a thick-oxide nfet with its gate on the forcing
# pair's gate G, discharges S once G is up (core running, G = 0.96 to 1.30 V against 0.3 V or less
# in the slow low-current state). No static path: S sits at 0 V once the core runs.
dict set D wst 0.42 ; dict set D lst 4      ;# MST nfet_01v8, P to VSS
dict set D sk_dev nfet_g5v0d10v5             ;# MSK, thick oxide (threshold above the low-state G)
dict set D wsk 0.42 ; dict set D lsk 1
dict set D cs_w 5 ; dict set D cs_l 5        ;# CS cap_mim_m3_1, um
# start-up variants of the transients: none; the first analysis' leaker (MST P to e1, MSK
# nfet_01v8 0.42/0.5 on G, ML pfet_01v8_lvt 4/0.5 leaking S up); the kick above (the design)
set su_variants {none leaker kick}
set su_design kick
set mc_runs 200
set mc_seed 11

#---- kit model text: the .lib tt section with the corner files swapped ----
proc models {fet res} {
    global comb
    set s ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach f [list parameters_fet_$fet parameters_res_$res parameters_cap_nom models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append s ".include $comb/continuous/$f.spice\n"
    }
    return $s
}
proc spiceinit {dir} {
    global pdk
    file mkdir $dir
    spit [file join $dir .spiceinit] "[slurp $pdk/sky130A/libs.tech/ngspice/spinit]\nset num_threads=1\n"
}

#---- the reference as a subcircuit: pins vdd out (VSS is node 0) ----
# LF: finger length of the resistor (NF fingers in series); sense sources in both emitters.
proc ptat_sub {name lf nf {su kick} {probe 0}} {
    set D $::D
    set q sky130_fd_pr__[dict get $D qdev]
    set p "sky130_fd_pr__[dict get $D pdev] w=[dict get $D wp] l=[dict get $D lp]"
    set n "sky130_fd_pr__[dict get $D ndev] w=[dict get $D wn] l=[dict get $D ln]"
    set pc "sky130_fd_pr__[dict get $D pdevc] w=[dict get $D wpc] l=[dict get $D lpc]"
    set nc "sky130_fd_pr__[dict get $D ndevc] w=[dict get $D wnc] l=[dict get $D lnc]"
    set s ".subckt $name vdd out\n"
    # PROBE: the gates of the PMOS (node P) and of the NMOS pair (node G) hang on 0 V sources,
    # whose currents are the gates' charging currents (section 7)
    if {$probe} {
        set gp pp; set gn gg
        append s "Vpp p pp 0\nVgg g gg 0\n"
    } else {
        set gp p; set gn g
    }
    # PMOS mirror M3 (diode), M4, M5 (output), each over its cascode
    append s "XM3 p3 $gp vdd vdd $p\nXM3c p $gp p3 vdd $pc\n"
    append s "XM4 p4 $gp vdd vdd $p\nXM4c g $gp p4 vdd $pc\n"
    append s "XM5 p5 $gp vdd vdd $p\nXM5c out $gp p5 vdd $pc\n"
    # NMOS pair: M1 (diode) on Q1's emitter, M2 on the resistor
    append s "XM1 n1 $gn e1 0 $n\nXM1c g $gn n1 0 $nc\n"
    append s "XM2 n2 $gn a 0 $n\nXM2c p $gn n2 0 $nc\n"
    set prev a
    for {set i 1} {$i <= $nf} {incr i} {
        set nxt [expr {$i == $nf ? "e2" : "r$i"}]
        append s "XR$i $prev $nxt 0 sky130_fd_pr__res_xhigh_po w=[dict get $D rw] l=$lf\n"
        set prev $nxt
    }
    append s "Vse1 e1 e1q 0\nXQ1 0 0 e1q $q\nVse2 e2 e2q 0\n"
    for {set i 1} {$i <= [dict get $D N]} {incr i} { append s "XQ2_$i 0 0 e2q $q\n" }
    switch $su {
        none {}
        leaker {
            append s "XMST p s e1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
            append s "XMSK s g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\n"
            append s "XML s vdd vdd vdd sky130_fd_pr__[dict get $D pdev] w=4 l=0.5\n"
        }
        kick {
            append s "XCS vdd s sky130_fd_pr__cap_mim_m3_1 W=[dict get $D cs_w] L=[dict get $D cs_l] MF=1\n"
            append s "XMST p s 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $D wst] l=[dict get $D lst]\n"
            append s "XMSK s g 0 0 sky130_fd_pr__[dict get $D sk_dev] w=[dict get $D wsk] l=[dict get $D lsk]\n"
        }
        default { error "ptat: no start-up variant $su" }
    }
    append s ".ends $name\n"
    return $s
}

#---- running decks: at most $jobs_max at once ----
proc run_decks {jobs} {
    global jobs_max
    if {![llength $jobs]} { return }
    set list [join [lmap j $jobs {list [lindex $j 0] [lindex $j 1]}] \n]
    exec xargs -P $jobs_max -n 2 sh -c "cd \"\$0\" && ngspice -b \"\$1.spice\" > \"\$1.log\" 2>&1" << $list
    foreach j $jobs {
        lassign $j dir kind out
        if {![file exists $out]} { puts stderr "ptat: $dir/$kind gave no output (see $kind.log)"; exit 1 }
    }
}
proc deck {dir kind text} {
    spiceinit $dir
    set out [file join $dir $kind.out]
    file delete -force $out
    spit [file join $dir $kind.spice] [string map [list @OUT@ $out] $text]
    return [list $dir $kind $out]
}
proc lines {out} { return [split [string trim [slurp $out]] \n] }

#---- device decks: PNP and resistors ----
# emitter currents: decades from 1 pA, and I/M for the core currents and ratios of section 2
set icores {4e-9 8e-9 16e-9}
set ratios {1 2 3 8 24}
set ilist {1e-12 1e-11 1e-10 32e-9}
foreach ic $icores { foreach m $ratios { lappend ilist [expr {$ic / $m}] } }
set ilist [lsort -real -unique [lmap i $ilist {format %.6g $i}]]
proc dev_text {fet res temp} {
    global ilist
    set s "* PNP and res_xhigh_po data, $fet, res $res, $temp C\n[models $fet $res].temp $temp\n"
    # diode-connected PNPs: base through a 0 V source (its current is the base current)
    append s "Iqa 0 ea 1n\nVba 0 ba 0\nXQa 0 ba ea sky130_fd_pr__pnp_05v5_W0p68L0p68\n"
    append s "Iqb 0 eb 1n\nVbb 0 bb 0\nXQb 0 bb eb sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
    # resistors: two lengths per width give the body (per um) and the two ends
    foreach {tag w l} {a 0.35 20 b 0.35 100 c 0.69 20 d 0.69 100} {
        append s "XR$tag r$tag 0 0 sky130_fd_pr__res_xhigh_po w=$w l=$l\nIr$tag 0 r$tag 10n\n"
    }
    append s ".control\n"
    foreach i $ilist {
        append s "alter iqa dc = $i\nalter iqb dc = $i\nop\n"
        append s "echo VBE $fet $temp $i \$&v(ea) \$&i(vba) \$&v(eb) \$&i(vbb) >> @OUT@\n"
    }
    append s "echo RES $fet $res $temp \$&v(ra) \$&v(rb) \$&v(rc) \$&v(rd) >> @OUT@\nquit\n.endc\n.end\n"
    return $s
}
# the same resistor in the kit's discrete library (libs.tech/ngspice), tt, over temperature
proc discrete_text {} {
    global pdk
    set s "* res_xhigh_po in libs.tech/ngspice, tt\n.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n"
    foreach {tag w l} {a 0.35 20 b 0.35 100 c 0.69 20 d 0.69 100} {
        append s "XR$tag r$tag 0 0 sky130_fd_pr__res_xhigh_po w=$w l=$l\nIr$tag 0 r$tag 10n\n"
    }
    append s ".control\n"
    foreach t {0 27 80} {
        append s "set temp = $t\nop\necho RESD tt nom $t \$&v(ra) \$&v(rb) \$&v(rc) \$&v(rd) >> @OUT@\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

# the temperature-coefficient question (section 2b), a minimal deck: the same .model card with
# tc1/tc2 on a resistor whose value is an expression of a node voltage (as the kit's body
# resistor), on a constant resistor, and the same tc1/tc2 on the expression resistor's instance;
# then the kit's res_xhigh_po, res_high_po (two lengths) and res_generic_po, at 10 nA, 0/27/80 C,
# in the combined (tt, res nom) and the discrete library (tt)
set rtc_elems {behav_model_tc const_model_tc behav_instance_tc xhigh_po_0p35_l100 high_po_0p35_l20 high_po_0p35_l100 generic_po_0p35_l100}
proc rtc_text {lib} {
    global pdk comb
    if {$lib eq "combined"} {
        set s "* minimal deck: model tc1/tc2 on a behavioural resistor, combined library\n[models tt nom]"
        append s ".model rt r tc1=-2.47e-3 tc2=2.7e-6 tnom=25\n"
        append s "I1 0 n1 1u\nR1 n1 0 rt r=\{1e6*(1+0*v(n1))\}\nI2 0 n2 1u\nR2 n2 0 rt r=1e6\n"
        append s "I3 0 n3 1u\nR3 n3 0 r=\{1e6*(1+0*v(n3))\} tc1=-2.47e-3 tc2=2.7e-6\n"
        set nodes {n1 n2 n3 n4 n5 n6 n7}
    } else {
        set s "* the kit's resistors in the discrete library\n.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt\n"
        set nodes {n4 n5 n6 n7}
    }
    append s "I4 0 n4 10n\nX4 n4 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100\n"
    append s "I5 0 n5 10n\nX5 n5 0 0 sky130_fd_pr__res_high_po w=0.35 l=20\n"
    append s "I6 0 n6 10n\nX6 n6 0 0 sky130_fd_pr__res_high_po w=0.35 l=100\n"
    append s "I7 0 n7 10n\nX7 n7 0 sky130_fd_pr__res_generic_po w=0.35 l=100\n.control\n"
    foreach t {0 27 80} {
        append s "set temp = $t\nop\necho RTC $lib $t [join [lmap n $nodes {string cat "\$&v($n)"}]] >> @OUT@\n"
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

puts "ptat: device data ..."
set t0 [clock seconds]
set jobs {}
foreach c $processes {
    foreach r $rescorners {
        foreach t $temperatures {
            lappend jobs [deck [file join $build dev ${c}_${r}_$t] dev [dev_text $c $r $t]]
        }
    }
}
lappend jobs [deck [file join $build dev discrete] dev [discrete_text]]
foreach lib {combined discrete} { lappend jobs [deck [file join $build dev rtc_$lib] dev [rtc_text $lib]] }
run_decks $jobs

# collect: VBE -> vbe(corner,temp,dev,i), ib; RES -> R per finger
set vbe {}; set res {}; set resd {}; set rtc {}
foreach j $jobs {
    foreach l [lines [lindex $j 2]] {
        switch [lindex $l 0] {
            VBE {
                lassign $l - c t i va iba vb ibb
                set i [format %.6g $i]
                dict set vbe $c $t W0p68L0p68 $i [list $va [expr {abs($iba)}]]
                dict set vbe $c $t W3p40L3p40 $i [list $vb [expr {abs($ibb)}]]
            }
            RES  { lassign $l - c r t a b cc d; dict set res $c $r $t [list $a $b $cc $d] }
            RESD { lassign $l - c r t a b cc d; dict set resd $t [list $a $b $cc $d] }
            RTC  { dict set rtc [lindex $l 1] [lindex $l 2] [lrange $l 3 end] }
        }
    }
}
set ir 10e-9
# R = rho_l * l + r_end: from the two lengths (20 and 100 um)
proc rfit {volts} {
    global ir
    lassign $volts a b c d
    set out {}
    foreach {s l} [list $a $b $c $d] {
        set rl [expr {($l - $s) / $ir / 80.0}]
        lappend out $rl [expr {$s / $ir - 20 * $rl}]
    }
    return $out ;# per-um and end resistance for w 0.35, then 0.69
}

#---- table: PNP Vbe and beta ----
set tv "corner\ttemp\tdevice\tie_A\tvbe_V\tib_A\tbeta\n"
dict for {c byt} $vbe {
    dict for {t bydev} $byt {
        dict for {dev byi} $bydev {
            foreach i $ilist {
                lassign [dict get $byi $i] v ib
                set beta [expr {$ib > 0 ? ($i - $ib) / $ib : 0}]
                append tv [join [list $c $t $dev $i [format %.5f $v] [format %.4g $ib] [format %.2f $beta]] \t]\n
            }
        }
    }
}
spit [file join $outdir ptat_vbe.tsv] $tv

#---- table: Delta-Vbe = Vbe(I) - Vbe(I/M) (a unit at I against M units at I each/M... per unit I/M) ----
set kq 8.617333e-5
set td "corner\ttemp\tdevice\ticore_A\tratio\tdvbe_mV\tdvbe_over_ut_ln\n"
dict for {c byt} $vbe {
    dict for {t bydev} $byt {
        dict for {dev byi} $bydev {
            foreach ic $icores {
                foreach m [lrange $ratios 1 end] {
                    set hi [lindex [dict get $byi [format %.6g $ic]] 0]
                    set lo [lindex [dict get $byi [format %.6g [expr {$ic / $m}]]] 0]
                    set dv [expr {$hi - $lo}]
                    set neff [expr {$dv / ($kq * ($t + 273.15) * log($m))}]
                    append td [join [list $c $t $dev $ic $m [format %.3f [expr {$dv * 1e3}]] [format %.4f $neff]] \t]\n
                }
            }
        }
    }
}
spit [file join $outdir ptat_dvbe.tsv] $td
proc dvbe {c t dev ic m} {
    global vbe
    set byi [dict get $vbe $c $t $dev]
    return [expr {[lindex [dict get $byi [format %.6g $ic]] 0] - [lindex [dict get $byi [format %.6g [expr {$ic / $m}]]] 0]}]
}

#---- the model card's temperature coefficient of the resistor body (combined library) ----
set mr [slurp $comb/continuous/models_resistors.spice]
if {![regexp {\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.model resbody r tc1 = \{([^\}]*)\} tc2 = (\S+) tnom = (\S+)} $mr -> tc1expr tc2 tnom]} {
    error "ptat: the kit's res_xhigh_po model card changed shape"
}
set rsh {}
foreach r $rescorners {
    regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.]+)\+corner_factor\*([-0-9.]+)\}} [slurp $comb/continuous/parameters_res_$r.spice] -> a b
    dict set rsh $r [expr {$a + $b}]
}
proc card_tc1 {r} {
    global tc1expr rsh
    return [expr [string map [list sw_sky130_fd_pr__res_xhigh_po_rs [dict get $rsh $r]] $tc1expr]]
}
proc card_factor {r t} {
    global tc2 tnom
    set d [expr {$t - $tnom}]
    return [expr {1 + [card_tc1 $r] * $d + $tc2 * $d * $d}]
}

#---- table: resistor ----
set tr "library\tcorner\tres_corner\ttemp\tw_um\tohm_per_um\tohm_per_sq\tr_end_ohm\tr_over_r27\n"
dict for {c byr} $res {
    dict for {r byt} $byr {
        set r27 [rfit [dict get $byt 27]]
        dict for {t v} $byt {
            foreach {rl re} [rfit $v] w {0.35 0.69} rl27 [list [lindex $r27 0] [lindex $r27 2]] {
                append tr [join [list combined $c $r $t $w [format %.1f $rl] [format %.1f [expr {$rl * $w}]] [format %.1f $re] [format %.4f [expr {$rl / $rl27}]]] \t]\n
            }
        }
    }
}
set r27 [rfit [dict get $resd 27]]
dict for {t v} $resd {
    foreach {rl re} [rfit $v] w {0.35 0.69} rl27 [list [lindex $r27 0] [lindex $r27 2]] {
        append tr [join [list discrete tt nom $t $w [format %.1f $rl] [format %.1f [expr {$rl * $w}]] [format %.1f $re] [format %.4f [expr {$rl / $rl27}]]] \t]\n
    }
}
foreach r $rescorners {
    foreach t $temperatures {
        append tr [join [list card_tc any $r $t - - - - [format %.4f [expr {[card_factor $r $t] / [card_factor $r 27]}]]] \t]\n
    }
}
spit [file join $outdir ptat_res.tsv] $tr
# table: the minimal deck. R = V / I (1 uA for the 1 MOhm test resistors, 10 nA for the kit's)
set trtc "library\telement\ttemp\tr_ohm\tr_over_r27\n"
dict for {lib byt} $rtc {
    set els [expr {$lib eq "combined" ? $rtc_elems : [lrange $rtc_elems 3 end]}]
    foreach t {0 27 80} {
        foreach el $els v [dict get $byt $t] v27 [dict get $byt 27] {
            set i [expr {[string match *model_tc $el] || [string match *instance_tc $el] ? 1e-6 : 1e-8}]
            dict set rtcr $lib $el $t [expr {$v / $v27}]
            dict set rtco $lib $el $t [expr {$v / $i}]
            append trtc [join [list $lib $el $t [format %.1f [expr {$v / $i}]] [format %.4f [expr {$v / $v27}]]] \t]\n
        }
    }
}
spit [file join $outdir ptat_rtc.tsv] $trtc
puts "ptat: device data done ([expr {[clock seconds] - $t0}] s)"

#---- sizing the resistor from the measured Delta-Vbe (tt, 27 C) ----
set ic [expr {[dict get $D iout] * [dict get $D ncore]}]
set dv27 [dvbe tt 27 W0p68L0p68 $ic [dict get $D N]]
set rl35 [lindex [rfit [dict get $res tt nom 27]] 0]
set re35 [lindex [rfit [dict get $res tt nom 27]] 1]
proc fingers {rtot} {
    global D rl35 re35
    set ltot [expr {$rtot / $rl35}]
    set nf [expr {int(ceil($ltot / [dict get $D lfmax]))}]
    set lf [expr {($rtot / $nf - $re35) / $rl35}]
    return [list $nf [format %.3f $lf]]
}
set rdesign [expr {$dv27 / $ic}]
lassign [fingers $rdesign] nf lf
# one trim step: the mirrors' and the pair's systematic errors move the core off dv/R; scale R once
set trim_dir [file join $build trim]
set tt_text "* trim, tt 27 C\n[models tt nom].temp 27\n[ptat_sub ptat $lf $nf]Vdd vdd 0 1.8\nVo o 0 0.9\nX1 vdd o ptat\n.control\nop\necho TRIM \$&i(vo) >> @OUT@\nquit\n.endc\n.end\n"
set j [deck $trim_dir trim $tt_text]
run_decks [list $j]
set i0 [lindex [lindex [lines [lindex $j 2]] 0] 1]
set rfinal [expr {$rdesign * $i0 / [dict get $D iout]}]
lassign [fingers $rfinal] nf lf
puts "ptat: R from dVbe = [format %.3f [expr {$rdesign / 1e6}]] MOhm, trimmed [format %.3f [expr {$rfinal / 1e6}]] MOhm: $nf fingers of $lf um"

#---- the slope with a temperature coefficient (section 2b): a res_high_po share in series ----
# I = dVbe/R: for I(80)/I(0) = 353.15/273.15 the total R must go as dVbe(80)/dVbe(0) divided by
# that ratio. R = Rx fx(T) + Rh fh(T) (fx: res_xhigh_po by the card's or the discrete library's
# TC; fh: res_high_po as ngspice evaluates it, a constant-valued model card whose tc it applies)
set dvr [expr {[dvbe tt 80 W0p68L0p68 $ic [dict get $D N]] / [dvbe tt 0 W0p68L0p68 $ic [dict get $D N]]}]
set qr [expr {$dvr / (353.15 / 273.15)}]
set rh20 [dict get $rtco combined high_po_0p35_l20 27]
set rh100 [dict get $rtco combined high_po_0p35_l100 27]
set rlh [expr {($rh100 - $rh20) / 80.0}]
set reh [expr {$rh20 - 20 * $rlh}]
set comp {}
foreach {tag lib fx0 fx80} [list card combined [expr {[card_factor nom 0] / [card_factor nom 27]}] [expr {[card_factor nom 80] / [card_factor nom 27]}] \
                               discrete discrete [dict get $rtcr discrete xhigh_po_0p35_l100 0] [dict get $rtcr discrete xhigh_po_0p35_l100 80]] {
    set fh0 [dict get $rtcr $lib high_po_0p35_l100 0]
    set fh80 [dict get $rtcr $lib high_po_0p35_l100 80]
    set x [expr {($fx80 - $qr * $fx0) / ($qr * $fh0 - $fh80)}]
    set rx [expr {$rfinal / (1 + $x)}]
    set rh [expr {$rfinal - $rx}]
    set nfh [expr {int(ceil($rh / $rlh / [dict get $D lfmax]))}]
    set lfh [format %.3f [expr {($rh / $nfh - $reh) / $rlh}]]
    lassign [fingers $rx] nfx lfx
    dict set comp $tag [list [expr {$dvr * $fx0 / $fx80}] $x $rx $rh $nfx $lfx $nfh $lfh]
}

#---- transistor-level check of the chosen topology ----
# copy A: the resistor as ngspice evaluates it; copy B: finger length scaled by the model card's
# R(T)/R(tnom) (ngspice drops a model's tc1/tc2 where the instance value is an expression);
# copy C: copy A without its start-up (what the start-up costs and moves)
proc check_text {fet res temp} {
    global D nf lf vdds vouts
    set f [card_factor $res $temp]
    set lfb [format %.4f [expr {($lf - 0.0592) * $f + 0.0592}]]
    set s "* PTAT reference check, $fet, res $res, $temp C\n[models $fet $res].temp $temp\n"
    append s [ptat_sub ptatA $lf $nf] [ptat_sub ptatB $lfb $nf] [ptat_sub ptatC $lf $nf none]
    append s "VA va 0 1.8\nVOA oa 0 0.9\nXA va oa ptatA\nVB vb 0 1.8\nVOB ob 0 0.9\nXB vb ob ptatB\n"
    append s "VC vc 0 1.8\nVOC oc 0 0.9\nXC vc oc ptatC\n.control\n"
    # from 0 V up, first in the deck: a DC sweep follows the solution it starts on (the dead one, if
    # it held). Run after the operating points of the deck, 3 of 45 sweeps ended on a non-physical
    # point (P below VSS, tens of uA); from the deck's own first solution they end on the op.
    append s "alter voa dc = 0.9\ndc va 0 1.98 0.01\n"
    foreach v $vdds {
        set tag [string map {. p} $v]
        append s "meas dc s$tag find i(voa) at=$v\n"
    }
    append s "echo DCS $fet $res $temp \$&s1p62 \$&s1p80 \$&s1p98 >> @OUT@\n"
    foreach v $vdds {
        foreach o $vouts {
            append s "alter va dc = $v\nalter vb dc = $v\nalter vc dc = $v\nalter voa dc = $o\nalter vob dc = $o\nalter voc dc = $o\nop\n"
            append s "echo CHK $fet $res $temp $v $o \$&i(voa) \$&i(v.xa.vse2) \$&i(va) \$&i(vob) \$&i(v.xb.vse2) \$&i(vb) \$&v(xa.e1) \$&v(xa.a) \$&v(xa.e2) \$&v(xa.g) \$&v(xa.p) \$&v(xa.s) \$&i(voc) \$&i(vc) >> @OUT@\n"
        }
    }
    append s "quit\n.endc\n.end\n"
    return $s
}

# start-up: VDD ramps from 0 V (PWL), 10 us and 1 ms to 1.62 V, 10 us to 1.98 V, for each
# start-up variant in SUS; 6 ms simulated
set ramps {10u 1.62 1m 1.62 10u 1.98}
proc startup_text {fet res temp sus} {
    global nf lf ramps
    # Gear integration: with the trapezoidal rule one deck (tt, res high, 0 C) aborted, timestep
    # too small on a PNP 108 us into the kick of the 10 us ramp to 1.98 V
    set s "* PTAT reference start-up, $fet, res $res, $temp C\n[models $fet $res].temp $temp\n.option method=gear\n"
    foreach su $sus { append s [ptat_sub ptat_$su $lf $nf $su] }
    set k 0
    set ctl ".control\ntran 2u 6m\n"
    foreach su $sus {
        foreach {ramp v} $ramps {
            incr k
            append s "V$k v$k 0 pwl(0 0 $ramp $v)\nVO$k o$k 0 0.9\nX$k v$k o$k ptat_$su\n"
            foreach tm {0.5m 1m 2m 4m 6m} { append ctl "meas tran i${k}_[string map {. p} $tm] find i(vo$k) at=$tm\n" }
            # first time within 2 % of the final value; the largest supply current after the ramp
            append ctl "let fin$k = i${k}_6m\nlet lo$k = 0.98*fin$k\nmeas tran t$k when i(vo$k)=\$&lo$k rise=1\n"
            append ctl "meas tran pk$k min i(v$k) from=$ramp to=6m\n"
            append ctl "echo ST $fet $res $temp $su $ramp $v \$&i${k}_0p5m \$&i${k}_1m \$&i${k}_2m \$&i${k}_4m \$&i${k}_6m \$&pk$k \$&t$k >> @OUT@\n"
        }
    }
    append s $ctl "quit\n.endc\n.end\n"
    return $s
}

# the slow escape of the core without start-up (section 7): 10 us ramp to 1.62 V, 200 ms; at
# 2 and 5 ms the gate nodes G (NMOS pair) and P (PMOS mirror), their gates' charging currents
# (0 V sources in the gate wiring) and slopes, the PNP emitter currents
proc escape_text {fet temp} {
    global nf lf
    # Gear integration: the trapezoidal rule left capacitor currents ringing in the settled state
    # (gate currents of up to 0.2 nA at a constant node)
    set s "* PTAT core without start-up, slow escape, $fet, $temp C\n[models $fet nom].temp $temp\n.option method=gear\n[ptat_sub ptat_probe $lf $nf none 1]"
    append s "V1 v1 0 pwl(0 0 10u 1.62)\nVO1 o1 0 0.9\nX1 v1 o1 ptat_probe\n.control\ntran 10u 200m\n"
    append s "meas tran fin find i(vo1) at=200m\nlet lo = 0.98*fin\nmeas tran tw when i(vo1)=\$&lo rise=1\n"
    append s "meas tran imin min i(vo1) from=0.5m to=200m\nmeas tran tmin when i(vo1)=imin\n"
    set e "echo ESC $fet $temp \$&fin \$&tw \$&imin"
    foreach tm {2m 5m} {
        set g [string map {m ms} $tm]
        foreach {n x} {io i(vo1) vg v(x1.g) vp v(x1.p) igg i(v.x1.vgg) ipp i(v.x1.vpp) iq1 i(v.x1.vse1) iq2 i(v.x1.vse2)} {
            append s "meas tran ${n}_$g find $x at=$tm\n"
            append e " \$&${n}_$g"
        }
        # slopes: the node 0.1 ms either side (ngspice's meas has no deriv)
        set ms [string trimright $tm m]
        foreach {n x} {dg v(x1.g) dp v(x1.p)} {
            append s "meas tran ${n}a_$g find $x at=[expr {$ms - 0.1}]m\nmeas tran ${n}b_$g find $x at=[expr {$ms + 0.1}]m\n"
            append e " \$&${n}a_$g \$&${n}b_$g"
        }
    }
    append s "$e >> @OUT@\nquit\n.endc\n.end\n"
    return $s
}

# open-loop return ratio of the core without start-up at 1.62 V: the PMOS gates driven at Vp,
# the diode M3/M3c and the pair's M2c drain each held at Vp by its own source; I(M2) / I(M3)
# against I(M3) (above 1: the current grows; 1 at the operating point)
proc loop_text {fet temp} {
    global nf lf
    set sub [ptat_sub ptat_ol $lf $nf none]
    set sub [string map {"XM3c p p p3" "XM3c rr3 p p3" "XM2c p g n2" "XM2c rr2 g n2" ".subckt ptat_ol vdd out" ".subckt ptat_ol vdd out p rr2 rr3"} $sub]
    set s "* PTAT core, open loop at P, $fet, $temp C\n[models $fet nom].temp $temp\n$sub"
    append s "Vdd vdd 0 1.62\nVo o 0 0.9\nVp p 0 1.2\nEr2 r2x 0 p 0 1\nVr2 rr2 r2x 0\nEr3 r3x 0 p 0 1\nVr3 rr3 r3x 0\nX1 vdd o p rr2 rr3 ptat_ol\n"
    append s ".control\nset wr_singlescale\noption numdgt=7\ndc vp 0.8 1.61 0.002\nlet ip3 = i(vr3)\nlet in2 = -i(vr2)\nwrdata @OUT@ ip3 in2\nquit\n.endc\n.end\n"
    return $s
}
# the loop table from the sweep: ratio at given currents (log interpolation), the smallest ratio
# from the sweep's lowest current up to 4 nA, the current where the ratio crosses 1
proc loop_row {out} {
    set pts {}
    foreach l [lines $out] {
        lassign $l vp ip3 in2
        if {![string is double -strict $ip3] || $ip3 <= 0} { continue }
        lappend pts [list $ip3 [expr {$in2 / $ip3}]]
    }
    set pts [lsort -real -index 0 $pts]
    set row [list [format %.4f [expr {[lindex $pts 0 0] * 1e12}]] [format %.3f [lindex $pts 0 1]]]
    foreach i {1e-11 1e-10 1e-9 4e-9} {
        set r -
        foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
            if {[lindex $a 0] <= $i && $i <= [lindex $b 0]} {
                set f [expr {log($i / [lindex $a 0]) / log([lindex $b 0] / [lindex $a 0])}]
                set r [format %.3f [expr {[lindex $a 1] + $f * ([lindex $b 1] - [lindex $a 1])}]]
                break
            }
        }
        lappend row $r
    }
    set rmin [tcl::mathfunc::min {*}[lmap p $pts {expr {[lindex $p 0] <= 4e-9 ? [lindex $p 1] : 1e9}}]]
    set i1 -
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        if {[lindex $a 1] >= 1 && [lindex $b 1] < 1} {
            set f [expr {([lindex $a 1] - 1) / ([lindex $a 1] - [lindex $b 1])}]
            set i1 [format %.4f [expr {1e9 * [lindex $a 0] * ([lindex $b 0] / [lindex $a 0]) ** $f}]]
            break
        }
    }
    return [concat $row [list [format %.3f $rmin] $i1]]
}

# start-up under mismatch (section <corner>_mm), fixed seed, at the cold corners: two copies (each
# its own draw), 10 us and 1 ms ramps to 1.62 V; each copy's DC value from an op on the same draw
# (the sources' dc value) before the transient
set su_mc_corners {ss 0 sf 0 sf 27 tt 0}
set su_mc_runs 20
set su_mc_seed 5
proc sumc_text {fet temp} {
    global comb nf lf su_mc_runs su_mc_seed
    set s "* PTAT reference start-up under mismatch, $fet, $temp C, seed $su_mc_seed\n.lib $comb/sky130.lib.spice ${fet}_mm\n.temp $temp\n[ptat_sub ptat $lf $nf]"
    append s "V1 v1 0 dc 1.62 pwl(0 0 10u 1.62)\nVO1 o1 0 0.9\nX1 v1 o1 ptat\nV2 v2 0 dc 1.62 pwl(0 0 1m 1.62)\nVO2 o2 0 0.9\nX2 v2 o2 ptat\n"
    append s ".control\nsetseed $su_mc_seed\nlet k = 0\ndowhile k < $su_mc_runs\n  reset\n  op\n  set d1 = \$&i(vo1)\n  set d2 = \$&i(vo2)\n  tran 5u 6m\n"
    append s "  meas tran f1 find i(vo1) at=6m\n  meas tran f2 find i(vo2) at=6m\n"
    append s "  echo SMC $fet $temp \$&k \$d1 \$&f1 \$d2 \$&f2 >> @OUT@\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $s
}

# Monte Carlo: mismatch (section tt_mm) and process (section mc, its knobs redrawn once per
# run as the project's characterisation does, tubias::process_knobs); tt, 27 C, 1.8 V, 0.9 V out
proc mc_text {kind} {
    global comb pdk nf lf mc_runs mc_seed D
    if {$kind eq "mismatch"} {
        set lib ".lib $comb/sky130.lib.spice tt_mm\n"
        set draw ""
    } else {
        lassign [tubias::process_knobs] deck knobs
        set lib [string map [list @PDK_ROOT@ $pdk] $deck]
        set draw [tubias::process_draw $knobs]\n
    }
    set s "* PTAT reference, $kind Monte Carlo, seed $mc_seed, $mc_runs runs\n$lib.temp 27\n[ptat_sub ptat $lf $nf]"
    append s "Vdd vdd 0 1.8\nVo o 0 0.9\nX1 vdd o ptat\n"
    # a lone resistor of the same size, to show what the section varies of it
    append s "XRt rt 0 0 sky130_fd_pr__res_xhigh_po w=[dict get $D rw] l=[expr {$lf * $nf}]\nIrt 0 rt 10n\n"
    append s ".control\nsetseed $mc_seed\nlet runs = $mc_runs\nlet k = 0\ndowhile k < runs\n$draw  reset\n  op\n"
    append s "  echo MC $kind \$&k \$&i(vo) \$&i(v.x1.vse2) \$&i(vdd) \$&v(rt) \$&v(x1.e1) \$&v(x1.a) >> @OUT@\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $s
}

puts "ptat: transistor-level checks ..."
set t1 [clock seconds]
set jobs {}
foreach c $chk_processes {
    foreach r $rescorners {
        foreach t $temperatures {
            lappend jobs [deck [file join $build chk ${c}_${r}_$t] chk [check_text $c $r $t]]
        }
    }
    foreach t $temperatures {
        lappend jobs [deck [file join $build st ${c}_nom_$t] st [startup_text $c nom $t $su_variants]]
        lappend jobs [deck [file join $build esc ${c}_$t] esc [escape_text $c $t]]
        lappend jobs [deck [file join $build loop ${c}_$t] loop [loop_text $c $t]]
    }
}
# the resistor corners at the cold corners (where the core alone is slowest), with and without
# the start-up; and the start-up under mismatch there
foreach {c t} $su_mc_corners {
    if {$c ni $chk_processes} { continue }
    foreach r {low high} {
        lappend jobs [deck [file join $build st ${c}_${r}_$t] st [startup_text $c $r $t [list none $su_design]]]
    }
    lappend jobs [deck [file join $build sumc ${c}_$t] sumc [sumc_text $c $t]]
}
foreach kind {mismatch process} {
    lappend jobs [deck [file join $build mc $kind] mc [mc_text $kind]]
}
run_decks $jobs
puts "ptat: checks done ([expr {[clock seconds] - $t1}] s)"

#---- collect the checks ----
set tc "fet\tres\ttemp\tvdd\tvout\tiout_nA\ticore_nA\town_nA\tiout_cardtc_nA\ticore_cardtc_nA\town_cardtc_nA\tve1\tva\tve2\tvg\tvp\tvs\tiout_nosu_nA\town_nosu_nA\n"
set tdc "fet\tres\ttemp\tsweep_iout_1p62_nA\tsweep_iout_1p80_nA\tsweep_iout_1p98_nA\top_iout_1p62_nA\top_iout_1p80_nA\top_iout_1p98_nA\n"
set tst "fet\tres\ttemp\tstartup\tramp\tvdd_final\tiout_0p5ms_nA\tiout_1ms_nA\tiout_2ms_nA\tiout_4ms_nA\tiout_6ms_nA\tdc_iout_nA\tt_within_2pct_ms\tipeak_after_ramp_uA\n"
set tesc "fet\ttemp\tiout_200ms_nA\tt_within_2pct_ms\tiout_min_pA"
foreach g {2ms 5ms} {
    foreach x {iout_pA vg_V vp_V igate_g_pA igate_p_pA iq1_pA iq2_pA dvg_dt_mV_per_ms dvp_dt_mV_per_ms cg_pF cp_pF} { append tesc "\t${x}_$g" }
}
append tesc \n
set tlg "fet\ttemp\ti_lowest_pA\tratio_lowest\tratio_10pA\tratio_100pA\tratio_1nA\tratio_4nA\tratio_min_to_4nA\ti_ratio1_nA\n"
set tsmc "fet\ttemp\trun\tdc_10us_copy_nA\tiout_6ms_10us_nA\tstarted_10us\tdc_1ms_copy_nA\tiout_6ms_1ms_nA\tstarted_1ms\n"
set tmc "kind\trun\tiout_nA\ticore_nA\town_nA\tr_test_Mohm\tve1_minus_va_mV\n"
set chk {}; set dcs {}; set st {}; set esc {}; set lg {}; set smc {}
proc nA {x} { return [format %.4f [expr {$x * 1e9}]] }
foreach j $jobs {
    foreach l [lines [lindex $j 2]] {
        switch [lindex $l 0] {
            CHK {
                lassign $l - c r t v o ioa ica ia iob icb ib e1 a e2 g p s ioc ivc
                set own_a [expr {-$ia - $ioa}]
                set own_b [expr {-$ib - $iob}]
                set own_c [expr {-$ivc - $ioc}]
                dict set chk $c $r $t $v $o [list $ioa $ica $own_a $iob $icb $own_b $ioc $own_c]
                append tc [join [list $c $r $t $v $o [nA $ioa] [nA $ica] [nA $own_a] [nA $iob] [nA $icb] [nA $own_b] \
                    [format %.4f $e1] [format %.4f $a] [format %.4f $e2] [format %.4f $g] [format %.4f $p] [format %.4f $s] [nA $ioc] [nA $own_c]] \t]\n
            }
            DCS { lassign $l - c r t a b cc; dict set dcs $c $r $t [list $a $b $cc] }
            ST  {
                # a transient that aborted leaves its measures empty: the run counts as not started
                if {[llength $l] < 13} { error "ptat: start-up transient without its measures: $l" }
                lassign $l - c r t su ramp vf a b cc d e pk tt2
                lappend st [list $c $r $t $su $ramp $vf $a $b $cc $d $e $tt2 $pk]
            }
            ESC { dict set esc [lindex $l 1] [lindex $l 2] [lrange $l 3 end] }
            SMC { lappend smc [lrange $l 1 end] }
            MC {
                lassign $l - kind k io icr idd vr e1 a
                append tmc [join [list $kind [expr {int($k)}] [format %.4f [expr {$io * 1e9}]] [format %.4f [expr {$icr * 1e9}]] \
                    [format %.4f [expr {(-$idd - $io) * 1e9}]] [format %.4f [expr {$vr / 10e-9 / 1e6}]] [format %.4f [expr {($e1 - $a) * 1e3}]]] \t]\n
                dict lappend mc $kind $io
            }
        }
    }
}
spit [file join $outdir ptat_check.tsv] $tc
dict for {c byr} $dcs {
    dict for {r byt} $byr {
        dict for {t sw} $byt {
            set ops [lmap v $vdds {expr {[lindex [dict get $chk $c $r $t $v 0.9] 0] * 1e9}}]
            append tdc [join [concat [list $c $r $t] [lmap x $sw {format %.4f [expr {$x * 1e9}]}] [lmap x $ops {format %.4f $x}]] \t]\n
        }
    }
}
spit [file join $outdir ptat_dcsweep.tsv] $tdc
set stuck {}
foreach row $st {
    lassign $row c r t su ramp vf a b cc d e tt2 pk
    set dc [expr {[lindex [dict get $chk $c $r $t [format %.2f $vf] 0.9] 0] * 1e9}]
    # the time within 2 % counts only if the run ends there (a stuck run can cross early)
    set ok [expr {abs($e * 1e9 / $dc - 1) < 0.02 && [string is double -strict $tt2]}]
    set tw [expr {$ok ? [format %.4f [expr {$tt2 * 1e3}]] : "never"}]
    dict lappend stuck $su $ok
    append tst [join [list $c $r $t $su [string map {u us m ms} $ramp] $vf {*}[lmap x [list $a $b $cc $d $e] {nA $x}] [format %.4f $dc] $tw [format %.3f [expr {-$pk * 1e6}]]] \t]\n
}
spit [file join $outdir ptat_startup.tsv] $tst
dict for {c byt} $esc {
    dict for {t v} $byt {
        lassign $v fin tw imin
        set row [list $c $t [nA $fin] [expr {[string is double -strict $tw] ? [format %.3f [expr {$tw * 1e3}]] : "never"}] [format %.3f [expr {$imin * 1e12}]]]
        foreach {io vg vp igg ipp iq1 iq2 dga dgb dpa dpb} [lrange $v 3 end] {
            # V/s (= mV/ms) over the 0.2 ms around the time
            set dg [expr {($dgb - $dga) / 0.2e-3}]
            set dp [expr {($dpb - $dpa) / 0.2e-3}]
            # charging current of the gates over the node's slope: the gate capacitance
            lappend row [format %.3f [expr {$io * 1e12}]] [format %.4f $vg] [format %.4f $vp] [format %.3f [expr {$igg * 1e12}]] [format %.3f [expr {$ipp * 1e12}]] \
                [format %.4f [expr {$iq1 * 1e12}]] [format %.4f [expr {$iq2 * 1e12}]] [format %.3f [expr {$dg}]] [format %.3f [expr {$dp}]] \
                [format %.3f [expr {$dg != 0 ? $igg / $dg * 1e12 : 0}]] [format %.3f [expr {$dp != 0 ? $ipp / $dp * 1e12 : 0}]]
        }
        append tesc [join $row \t]\n
    }
}
spit [file join $outdir ptat_escape.tsv] $tesc
foreach j $jobs {
    lassign $j dir kind out
    if {$kind ne "loop"} { continue }
    lassign [split [file tail $dir] _] c t
    append tlg [join [concat [list $c $t] [loop_row $out]] \t]\n
}
spit [file join $outdir ptat_loop.tsv] $tlg
set smc_fail 0
foreach row $smc {
    lassign $row c t k d1 f1 d2 f2
    set ok1 [expr {abs($f1 / $d1 - 1) < 0.02}]
    set ok2 [expr {abs($f2 / $d2 - 1) < 0.02}]
    incr smc_fail [expr {!$ok1 + !$ok2}]
    append tsmc [join [list $c $t [expr {int($k)}] [nA $d1] [nA $f1] $ok1 [nA $d2] [nA $f2] $ok2] \t]\n
}
spit [file join $outdir ptat_startup_mc.tsv] $tsmc
spit [file join $outdir ptat_mc.tsv] $tmc

#---- layout size from the kit's Magic generators (nothing is saved) ----
# the resistor array as drawn (NF fingers, guard ring), the 0.69 um alternative of the same R,
# one PNP cell and its array pitch, and the MOS devices
set rl69 [lindex [rfit [dict get $res tt nom 27]] 2]
set re69 [lindex [rfit [dict get $res tt nom 27]] 3]
set nf69 [expr {int(ceil($rfinal / $rl69 / [dict get $D lfmax]))}]
set lf69 [format %.3f [expr {($rfinal / $nf69 - $re69) / $rl69}]]
set mdir [file join $build magic]
file mkdir $mdir
set ms {proc bb {inst} { select cell $inst; set b [box values]; return [lmap x $b {expr {$x * 0.005}}] }
}
append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 R35 l $lf nx $nf\nputs \"AREA res035 $nf $lf \[bb R35\]\"\n"
append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 R69 l $lf69 nx $nf69\nputs \"AREA res069 $nf69 $lf69 \[bb R69\]\"\n"
append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 Q1\nputs \"AREA pnp068 1 \[dict get \[sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_defaults\] xstep\] \[bb Q1\]\"\n"
append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q3\nputs \"AREA pnp340 1 \[dict get \[sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults\] xstep\] \[bb Q3\]\"\n"
foreach {tag dev w l} [list pmos [dict get $D pdev] [dict get $D wp] [dict get $D lp] nmos [dict get $D ndev] [dict get $D wn] [dict get $D ln] \
                           pmosc [dict get $D pdevc] [dict get $D wpc] [dict get $D lpc] nmosc [dict get $D ndevc] [dict get $D wnc] [dict get $D lnc] \
                           mst nfet_01v8 [dict get $D wst] [dict get $D lst] msk [dict get $D sk_dev] [dict get $D wsk] [dict get $D lsk]] {
    append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__$dev M$tag w $w l $l nf 1\nputs \"AREA $tag 1 $w $l \[bb M$tag\]\"\n"
}
append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Ccs w [dict get $D cs_w] l [dict get $D cs_l]\nputs \"AREA cs 1 [dict get $D cs_w] [dict get $D cs_l] \[bb Ccs\]\"\n"
# the TC-compensated resistor of section 2b: its res_xhigh_po and res_high_po arrays
dict for {tag v} $comp {
    lassign $v - - - - nfx lfx nfh lfh
    append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 RX$tag l $lfx nx $nfx\nputs \"AREA res035_$tag $nfx $lfx \[bb RX$tag\]\"\n"
    append ms "box 0um 0um 0um 0um\nmagic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RH$tag l $lfh nx $nfh\nputs \"AREA high035_$tag $nfh $lfh \[bb RH$tag\]\"\n"
}
append ms "quit -noprompt\n"
spit [file join $mdir area.tcl] $ms
set mout [exec sh -c "cd \"$mdir\" && magic -dnull -noconsole -rcfile \"$pdk/sky130A/libs.tech/magic/sky130A.magicrc\" area.tcl 2>&1"]
set ta "item\tcount\tparam1\tparam2\twidth_um\theight_um\tarea_um2\n"
foreach l [split $mout \n] {
    if {[lindex $l 0] ne "AREA"} { continue }
    if {[llength $l] == 8} {
        # the resistor (count = fingers, param1 = finger length) or a PNP (param1 = array pitch)
        lassign $l - tag n p1 x0 y0 x1 y1
        set p2 -
    } else {
        lassign $l - tag n p1 p2 x0 y0 x1 y1
    }
    if {[string match pnp* $tag]} {
        # one cell at the kit's array pitch (xstep); param2: the bounding box of a lone cell
        set p2 [format %.3f [expr {$x1 - $x0}]]
        append ta [join [list $tag 1 $p1 $p2 $p1 $p1 [format %.2f [expr {$p1 * $p1}]]] \t]\n
        continue
    }
    set wd [expr {$x1 - $x0}]; set ht [expr {$y1 - $y0}]
    append ta [join [list $tag $n $p1 $p2 [format %.2f $wd] [format %.2f $ht] [format %.1f [expr {$wd * $ht}]]] \t]\n
}
spit [file join $outdir ptat_area.tsv] $ta

#---- design summary: the numbers the analysis quotes ----
set tsum "key\tvalue\tunit\tmeaning\n"
proc sum {k v u m} { global tsum; append tsum "$k\t$v\t$u\t$m\n" }
sum icore [format %.2f [expr {$ic * 1e9}]] nA "core branch current, design, 27 C"
sum dvbe27 [format %.3f [expr {$dv27 * 1e3}]] mV "Delta-Vbe, unit at icore against N units at icore/N each, tt 27 C"
sum r_from_dvbe [format %.4f [expr {$rdesign / 1e6}]] MOhm "dVbe/icore"
sum i_untrimmed [format %.4f [expr {$i0 * 1e9}]] nA "output at tt 27 C with R = dVbe/icore"
sum r_final [format %.4f [expr {$rfinal / 1e6}]] MOhm "R after one trim step"
sum nf $nf - "fingers of res_xhigh_po_0p35 in series"
sum lf $lf um "finger length"
sum ohm_per_um_035 [format %.1f $rl35] Ohm/um "res_xhigh_po w=0.35, tt nom 27 C"
sum r_end_035 [format %.1f $re35] Ohm "two ends of a 0.35 finger"
sum nf069 $nf69 - "fingers of res_xhigh_po_0p69 for the same R"
sum lf069 $lf69 um "their length"
foreach k [dict keys $D] { sum design_$k [dict get $D $k] - "design dict" }
# aggregates of the checks (copy A: the resistor as ngspice evaluates it; B: model card's TC)
proc io {c r t v o {copy 0}} { global chk; return [expr {[lindex [dict get $chk $c $r $t $v $o] [expr {$copy ? 3 : 0}]] * 1e9}] }
if {[dict exists $chk tt nom 27]} {
    sum iout_typ [format %.3f [io tt nom 27 1.80 0.9]] nA "tt, res nom, 27 C, 1.80 V, output at 0.9 V"
    sum iown_typ [format %.3f [expr {[lindex [dict get $chk tt nom 27 1.80 0.9] 2] * 1e9}]] nA "own supply current (VDD current less the output), typical"
}
foreach copy {0 1} tag {ng card} {
    set sl {}; set sp27 {}; set spt {}; set ps {}; set ld {}; set own {}
    dict for {c byr} $chk {
        dict for {r byt} $byr {
            lappend sl [expr {[io $c $r 80 1.80 0.9 $copy] / [io $c $r 0 1.80 0.9 $copy]}]
            foreach t $temperatures {
                # against the PTAT target 8 nA x T/300.15 K
                lappend spt [expr {[io $c $r $t 1.80 0.9 $copy] / (8.0 * ($t + 273.15) / 300.15) - 1}]
                foreach o $vouts {
                    lappend ps [expr {([io $c $r $t 1.98 $o $copy] - [io $c $r $t 1.62 $o $copy]) / [io $c $r $t 1.80 $o $copy] / 0.36}]
                }
                foreach v $vdds {
                    lappend ld [expr {([io $c $r $t $v 0.3 $copy] - [io $c $r $t $v 1.0 $copy]) / [io $c $r $t $v 0.9 $copy]}]
                    foreach o $vouts { lappend own [expr {[lindex [dict get $chk $c $r $t $v $o] [expr {$copy ? 5 : 2}]] * 1e9}] }
                }
            }
            lappend sp27 [expr {[io $c $r 27 1.80 0.9 $copy] / 8.0 - 1}]
        }
    }
    sum slope_min_$tag [format %.4f [tcl::mathfunc::min {*}$sl]] - "iout(80 C)/iout(0 C), 1.80 V, 0.9 V, over process x resistor corners"
    sum slope_max_$tag [format %.4f [tcl::mathfunc::max {*}$sl]] - "as above"
    sum dev27_min_$tag [format %.2f [expr {100 * [tcl::mathfunc::min {*}$sp27]}]] % "iout at 27 C against 8 nA, process x resistor corners"
    sum dev27_max_$tag [format %.2f [expr {100 * [tcl::mathfunc::max {*}$sp27]}]] % "as above"
    sum devptat_min_$tag [format %.2f [expr {100 * [tcl::mathfunc::min {*}$spt]}]] % "iout against 8 nA x T/300.15 K, process x resistor corners x 0/27/80 C"
    sum devptat_max_$tag [format %.2f [expr {100 * [tcl::mathfunc::max {*}$spt]}]] % "as above"
    sum psens_max_$tag [format %.2f [expr {100 * [tcl::mathfunc::max {*}[lmap x $ps {expr {abs($x)}}]]}]] %/V "largest |dI/I/dVDD| 1.62 to 1.98 V, every corner and output voltage"
    sum load_max_$tag [format %.2f [expr {100 * [tcl::mathfunc::max {*}[lmap x $ld {expr {abs($x)}}]]}]] % "largest |iout(0.3 V) - iout(1.0 V)|/iout(0.9 V), every corner and supply"
    sum own_max_$tag [format %.2f [tcl::mathfunc::max {*}$own]] nA "largest own supply current, every corner, supply and output voltage"
}
dict for {kind l} $mc {
    set n [llength $l]; set m [expr {([tcl::mathop::+ {*}$l]) / $n}]
    set v 0.0; foreach x $l { set v [expr {$v + ($x - $m) ** 2}] }
    sum mc_${kind}_mean [format %.4f [expr {$m * 1e9}]] nA "$n runs, seed $mc_seed"
    sum mc_${kind}_sigma_pct [format %.2f [expr {100 * sqrt($v / ($n - 1)) / $m}]] % "sigma/mean of iout"
}
# the start-up: what it costs and moves (copy A against copy C, every corner, supply and output)
set suown {}; set sudout {}
dict for {c byr} $chk {
    dict for {r byt} $byr {
        dict for {t byv} $byt {
            dict for {v byo} $byv {
                dict for {o x} $byo {
                    lassign $x ioa - own_a - - - ioc own_c
                    # own current of the start-up: the VDD current it adds beyond the core's and output's change
                    lappend suown [expr {(($own_a + $ioa) - ($own_c + $ioc)) * 1e12}]
                    lappend sudout [expr {100 * ($ioa / $ioc - 1)}]
                }
            }
        }
    }
}
sum su_supply_delta_max [format %.3f [tcl::mathfunc::max {*}$suown]] pA "largest VDD-current change from the start-up (design less none, output included), every check point"
sum su_supply_delta_min [format %.3f [tcl::mathfunc::min {*}$suown]] pA "as above, smallest"
sum su_dout_max [format %.4f [tcl::mathfunc::max {*}$sudout]] % "largest output change from the start-up, every check point"
sum su_dout_min [format %.4f [tcl::mathfunc::min {*}$sudout]] % "as above, smallest"
dict for {su oks} $stuck {
    sum startup_runs_$su [llength $oks] - "start-up transients of variant $su (table ptat_startup.tsv)"
    sum startup_stuck_$su [expr {[llength $oks] - [tcl::mathop::+ {*}$oks]}] - "of them not within 2 % of the DC value at 6 ms"
}
sum startup_mc_runs [expr {2 * [llength $smc]}] - "start-up transients under mismatch (ptat_startup_mc.tsv), seed $su_mc_seed"
sum startup_mc_stuck $smc_fail - "of them not within 2 % of their DC value at 6 ms"
# the kit's MOS cards: gate tunnelling switches (igcmod, igbmod) that are not 0
set mf [slurp $comb/continuous/models_fet.spice]
set ncards [regexp -all -nocase {igcmod\s*=\s*\d} $mf]
set non0 [regexp -all -nocase {ig[cb]mod\s*=\s*[1-9]} $mf]
sum model_igmod_cards $ncards - "model cards of models_fet.spice with an igcmod switch"
sum model_igmod_nonzero $non0 - "igcmod or igbmod switches not 0 (gate tunnelling modelled)"
# the resistor's temperature coefficient (section 2b)
sum dvbe_ratio_80_0 [format %.4f $dvr] - "dVbe(80 C)/dVbe(0 C), N = 8, icore, tt"
sum high_po_ohm_per_um_035 [format %.1f $rlh] Ohm/um "res_high_po w=0.35, combined, tt nom 27 C"
sum high_po_r_end_035 [format %.1f $reh] Ohm "its two ends"
dict for {tag v} $comp {
    lassign $v slope x rx rh nfx lfx nfh lfh
    sum slope_est_$tag [format %.4f $slope] - "dVbe ratio over the xhigh_po R(80)/R(0) with the $tag TC"
    sum comp_x_$tag [format %.3f $x] - "res_high_po / res_xhigh_po (27 C) for a slope of 353.15/273.15 with the $tag TC"
    sum comp_rx_$tag [format %.4f [expr {$rx / 1e6}]] MOhm "res_xhigh_po share"
    sum comp_rh_$tag [format %.4f [expr {$rh / 1e6}]] MOhm "res_high_po share"
    sum comp_high_fingers_$tag "$nfh x $lfh" um "res_high_po_0p35 fingers"
    sum comp_xhigh_fingers_$tag "$nfx x $lfx" um "res_xhigh_po_0p35 fingers"
}
spit [file join $outdir ptat_summary.tsv] $tsum
puts "ptat: wrote $outdir/ptat_{vbe,dvbe,res,rtc,check,dcsweep,startup,startup_mc,escape,loop,mc,area,summary}.tsv ([expr {[clock seconds] - $t0}] s)"
