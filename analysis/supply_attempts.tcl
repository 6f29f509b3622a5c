#!/usr/bin/env tclsh
# Design attempts at the specification's global supply, 0.9 V ±10 % (row supply), with every
# other row of the table held at 0.81, 0.90 and 0.99 V: doc/supply-attempts.md.
#   supply_attempts.tcl pump BUILD_DIR JOBS OUT_TSV [--corners C1,C2,...]   (attempt 3's charge pump)
#   supply_attempts.tcl run BUILD_DIR JOBS [DESIGN ...] [--corners C1,C2,...] [--attempts A1,A2,...] [--set NAME=VALUE ...]
#   supply_attempts.tcl summary BUILD_DIR OUT_TSV [--pump PUMP_TSV] [DESIGN ...]   (and OUT_corners.tsv)
#   supply_attempts.tcl report TSV DOC [OUT]
# (run, for attempt a3's rail, and summary, for its current, read the pump's figures in
# doc/devdata/supply_pump.tsv; summary --pump names other figures)
# The engine is the rejection study's (analysis/rej_dc_attempts.tcl: the pair written as xschem
# writes the design's netlists, the design's own benches through sim/run.tcl at the full form's
# 45 corners, the summary and the report); what differs is written here: each attempt's design
# dict (its global supply the specification's, so that the full form's supply corners are 0.81,
# 0.90 and 0.99 V; its own Iref and Vref) from which the generator's own bench procs write its
# benches, and its device list. The attempt "today" is the 4-load pair as drawn with only the
# supply moved. A bench that wrote no result (ngspice found no operating point) counts as a
# figure that fails its row. The attempts are studies of the schematic: none is a generator
# option, and none is drawn. Where an ideal element stands for a part (attempts a1 and a2's
# replica currents; attempt a3's negative rail, a plane fitted to the transistor-level charge
# pump, and the charge the pump takes from the supply), it is named here and in the document.
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set sa_here [file dirname [file normalize [info script]]]
set sa_argv $argv
set ::rej_dc_attempts_procs 1
source [file join $sa_here rej_dc_attempts.tcl]
unset ::rej_dc_attempts_procs
set argv $sa_argv

set study_name   supply_attempts
set table_prefix supply_
set missing_fails 1
set attempts {today a1 a2 a3}
set benches  {op lg psrr aggr startup mc supply}

# the specification's global supply (row supply): nominal and tolerance, read from the table
lassign [tubias::spec_limit spec.tsv supply {supply}] - spec_vdd spec_pct

#---- the attempts' numbers, each with its reason (doc/supply-attempts.md) ----
# a1: picoamperes per unit, everything fed from the global rails as today. The replicas' currents
# come from ideal sources of a1_iref per finger (standing for a picoampere mirror, whose leakage
# would have to be matched: the attempt asks whether the loads follow the replicas at all
# when their own currents are that small), the amplifiers keep their bias from IREF at a1_ibias
# per unit, as drawn; Vref the middle of the trip points over the corners at that current
set a1_iref  0.5e-12
set a1_ibias 1e-9
set a1_vref  0.35
# a2: a1 with the lowest-headroom pass devices the kit allows: of the low-Vt kind, a2_wpass um
# wide, so that a few millivolts across each carry the rail's current, and the unit current
# raised to what the span then allows
set a2_iref  2e-12
set a2_ibias 1e-9
set a2_vref  0.35
set a2_wpass 20
# a3: VSSctrl below ground. VDDctrl stays under the global rail; the loads' span reaches below
# ground towards a rail VNN (a controlled source standing for the on-chip charge pump, whose own
# current, clock, ripple and area are studied apart: doc/supply-attempts.md, attempt 3), which the
# NMOS bias, the amplifiers' NMOS devices and the VSSctrl pass device sit on (their p-well isolated
# by a deep n-well). Each number was chosen with the study's runs at six to eight corners
# (doc/supply-attempts.md, attempt 3, lists them):
# 0.4 nA per unit: the pump takes from the supply at least the current it delivers, so the VSSctrl
# side's current counts twice against the pair's 300 nA (at 0.5 nA the pair drew 278 nA at fs,
# 80 °C, 0.99 V with an ideal pump, 136 nA of it into VNN, before the pump's own overhead); the
# numbers below were chosen at 0.5 nA and the capacitors then scaled with the current (a3_cscale)
set a3_iref 0.4e-9
# Vref near ground, so that VDDctrl = Vref + |Vgs,p| leaves the pass device 100 mV at sf, 0 °C,
# 0.81 V (0.10 V left 85 mV)
set a3_vref 0.08
# VNN: at each process and temperature a plane in the supply and the current the pair sinks into
# it, fitted to the transistor-level pump's mean VNN at 0.81, 0.90 and 0.99 V and its two loads
# (pump_vnn_fit): the pair sees the rail the pump gives at its own load, at DC and, through the
# plane's slopes, at AC
# the amplifiers' tails in units of the bias (the drawn pair's two long devices in series make a
# sixteenth): without the drawn pair's start-up assist MSP a sixteenth at 0.5 nA slews the Miller
# capacitor at 8 V/s; the VSSctrl tail one unit, the VDDctrl tail two (one left the start-up at
# 13.0 ms at sf, 0 °C, 0.81 V; more than two slowed it again)
set a3_tail  1
set a3_tailp 2
# the Miller capacitors in squares of the drawn array (4 squares, 4 pF), and a decoupling MIM
# capacitor from VSSctrl to ground: VNN follows the supply, and the Miller capacitor from the VSSctrl
# pass gate, which rides on VNN, carries the supply's ripple onto VSSctrl. VDDctrl's 3 (start-up
# 7.5 ms against 9.3 ms with 4, phase margin 50° at ss, 0 °C, 0.99 V against 41° with 2 and a tail
# of two units, at 0.5 nA); VSSctrl's 4 and 4 squares of decoupling: with an ideal rail following the
# supply, 4 squares and none read 7.1 dB at 100 kHz (ff, 80 °C, 0.5 nA), 3 and 10 held 11 dB and
# 50°; on the pump's fitted rail, whose output resistance the VSSctrl loop sees, 3 and 10 gave
# the loop 44.4° at ss, 0 °C, 0.99 V, 4 and 8 gave 47.9° at ss, 0 °C, 0.81 V, 4 and 4 50.6° with
# 14.8 dB at 100 kHz
set a3_cpmf 3
set a3_cnmf 4
set a3_cdn  4
# the replica's sink on ground without its cascode, its drain at Vref (3.1 kT/q at 27 °C): a low
# impedance at the replica drain keeps the VDDctrl loop's phase margin (the sink on VNN with its
# cascode gave 17 to 35° at ss, 0 °C, 0.99 V); at that drain voltage a unit carries about
# 1 - exp(-3.1) = 95.5 % of its current: 51 units for the replica's 48; its gate from a diode of
# a3_sdiode units on ground fed by as many PMOS units of the bias (one unit read 6.0 % for the
# regulator's share of the mismatch, against 5 %)
set a3_sink   51
set a3_sdiode 8
# the PMOS bias at a3_pscale times the drawn width over half the drawn length: the 01v8 pfet's
# threshold at 0.81 V (1.07 V at ss, 0 °C for the drawn W 2, L 4) left the drawn mirror without its
# current; a low-Vt mirror leaked more than Iref at fs, 80 °C
set a3_pscale 4
# the VDDctrl pass device as drawn (4 and 8 um moved the start-up by 0.3 and 0.7 ms only)
set a3_wpass 2
# the VSSctrl amplifier's NMOS mirror length (um)
set a3_eal 2
# the capacitors (Miller, decoupling) in proportion to the unit current, from the numbers above
# chosen at 0.5 nA per unit: 0.4/0.5
set a3_cscale 0.8

# the design dict of attempt A from the design's dict P
proc attempt_dict {a p} {
    global spec_vdd spec_pct
    dict set p vdd_nom [format %.2f $spec_vdd]
    dict set p vdd_tol [expr {$spec_pct / 100.0}]
    dict for {k v} [tubias::supplies $p] { dict set p vdd_$k $v }
    switch $a {
        today {}
        a1 - a2 - a3 {
            dict set p iref [set ::${a}_iref]
            dict set p vref [set ::${a}_vref]
        }
        default { die "no attempt '$a'" }
    }
    return $p
}

# CIRC with the devices NAMES of kind KIND
proc dev_kind {circ names kind} {
    set devs [dict get $circ devices]
    foreach n $names {
        set i [lsearch -index 0 $devs $n]
        if {$i < 0} { die "no device $n in the pair" }
        lset devs $i 1 $kind
    }
    dict set circ devices $devs
    return $circ
}

# the pair of attempt A from design dict P
proc attempt_circuit {a p} {
    set p [attempt_dict $a $p]
    set c [tubias::pair_circuit $p]
    switch $a {
        today {}
        a1 - a2 {
            # the replicas' currents from ideal sources (kind isrc: from its net p to its net n)
            dict set c devices [lsearch -all -inline -not -index 0 -regexp [dict get $c devices] {^(MNRP|MCRP|MPRN)$}]
            set c [dev_add $c [list IRP isrc [dict create p xp n VSS] [dict create I [expr {[dict get $p replica_mp] * [set ::${a}_iref]}]]]]
            set c [dev_add $c [list IRN isrc [dict create p VDD n xn] [dict create I [expr {[dict get $p replica_mn] * [set ::${a}_iref]}]]]]
        }
    }
    switch $a {
        a2 {
            set c [dev_set $c MPP W $::a2_wpass L 0.35]
            set c [dev_set $c MNP W $::a2_wpass L 0.15]
            set c [dev_kind $c {MPP} pfet_lvt]
            set c [dev_kind $c {MNP} nfet_lvt]
        }
        a3 {
            # Vref near ground; VSSctrl below it. The NMOS bias sits on the negative rail VNN
            # (bodies there too, an isolated p-well in a deep n-well): the IREF diode and its
            # cascode and the PMOS bias diode's sink, whose drain (the PMOS gate) goes near
            # ground at the slow cold corners. The VDDctrl amplifier keeps its NMOS pair and
            # PMOS mirror, its output reaching from near the supply down to the pair's sources,
            # below ground: the pair and its tail on VNN. The VSSctrl amplifier's NMOS mirror
            # and the VSSctrl pass device sit on VNN.
            foreach n {MCN MCDP MP1 MP2} { set c [dev_set $c $n B VNN] }
            foreach n {MDN MNDP MN3 MN4 MNP} { set c [dev_set $c $n S VNN B VNN] }
            foreach n {MN3 MN4} { set c [dev_set $c $n L $::a3_eal] }
            # each amplifier's tail two devices in series of the bias unit's width, a3_tailp
            # (VDDctrl) and a3_tail (VSSctrl) units of the bias in all
            set tl [expr {[dict get $p mir_ln] / (2.0 * $::a3_tailp)}]
            set c [dev_set $c MNTP S tq B VNN W [dict get $p mir_wn] L $tl]
            set c [dev_set $c MNTQ S VNN B VNN W [dict get $p mir_wn] L $tl]
            set w [expr {[dict get $p mir_wp] * $::a3_pscale / 2.0}]
            set l [expr {[dict get $p mir_lp] / 2.0}]
            foreach n {MDP MPRN} { set c [dev_set $c $n W $w L $l] }
            foreach n {MPTN MPTR} { set c [dev_set $c $n W $w L [expr {$l / (2.0 * $::a3_tail)}]] }
            # the replica's sink on ground, without its cascode, a3_sink units, its gate from a
            # diode of its own on ground that as many PMOS units of the bias feed
            dict set c devices [lsearch -all -inline -not -index 0 [dict get $c devices] MCRP]
            set c [dev_set $c MNRP D xp S VSS B VSS G bns m $::a3_sink]
            set c [dev_add $c [tubias::mos MPBS pfet bns pb VDD VDD $w $l $::a3_sdiode]]
            set c [dev_add $c [tubias::mos MDS nfet bns bns VSS VSS [dict get $p mir_wn] [dict get $p mir_ln] $::a3_sdiode]]
            # MSP (the start-up assist from the replica drain to the pass gate) would conduct
            # whenever the pass gate sits below Vref, as it now must at the cold corners: the
            # attempt has none; MSQ (the overshoot assist on the mirror's diode) keeps its levels
            dict set c devices [lsearch -all -inline -not -index 0 [dict get $c devices] MSP]
            # the PMOS bias widened (a3_pscale); the VSSctrl pair of the low-Vt kind (its inputs
            # near ground); the pass device, which must turn off, stays 01v8, its gate driven
            # below ground instead
            set c [dev_kind $c {MN1 MN2} pfet_lvt]
            set c [dev_set $c MPP W $::a3_wpass]
            set c [dev_set $c CP MF $::a3_cpmf]
            set c [dev_set $c CN MF $::a3_cnmf]
            if {$::a3_cdn > 0} {
                set c [dev_add $c [list CDN mim [dict create c0 VSSC c1 VSS] [dict create W [dict get $p mim_side] L [dict get $p mim_side] MF $::a3_cdn]]]
            }
            # every capacitor in proportion to the unit current (a3_cscale): the MIM squares'
            # side by its square root, the MOS decoupling's count
            set side [format %.2f [expr {[dict get $p mim_side] * sqrt($::a3_cscale)}]]
            foreach n {CP CN CDN CDM} {
                if {[lsearch -index 0 [dict get $c devices] $n] >= 0} { set c [dev_set $c $n W $side L $side] }
            }
            set c [dev_set $c CDP m [expr {max(1, round([dict get $p decap_m] * $::a3_cscale))}]]
            dict set c pins [concat [dict get $c pins] VNN]
        }
    }
    return $c
}

# the SPICE device kinds the study writes beyond the rejection study's
foreach f {study_spice_base do_report_base} { if {[llength [info commands $f]]} { rename $f {} } }
rename study_spice study_spice_base
proc study_spice {cell circ} {
    global mos_geom
    set lines [list ".subckt $cell [dict get $circ pins]"]
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        if {$kind eq "isrc"} {
            lappend lines "I$name [dict get $nets p] [dict get $nets n] [dict get $prm I]"
            continue
        }
        if {$kind in {nfet_lvt pfet_lvt}} {
            set m [dict get $prm m]
            lappend lines "X$name [dict get $nets D] [dict get $nets G] [dict get $nets S] [dict get $nets B] [tubias::kit_model $kind] L=[dict get $prm L] W=[dict get $prm W] $mos_geom mult=$m m=$m"
            continue
        }
        set one [study_spice_base x [dict create pins {} devices [list $dev]]]
        lappend lines [lindex [split $one \n] 1]
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}

# a3's benches: the pair's pin VNN on a behavioural source that stands for the charge pump, the
# line pump_vnn_fit gives at the bench's process and temperature in the supply (an unregulated
# inverting pump follows its supply, AC too), and the pump's input current, which the bench draws
# from the global rail so that the pair's current counts it (an ideal inverting pump takes from
# the supply the charge it delivers, the least it can take; the transistor-level pump's overhead
# is added by the summary, adjust_figure); VSSctrl's headroom is read against VNN
proc attempt_bench {a text q} {
    if {$a in {a1 a2}} {
        # the amplifiers' bias from IREF at a?_ibias per unit, as drawn
        set ib [expr {[dict get $q mirror_k] * [set ::${a}_ibias]}]
        if {[regsub -all {(\.param vdd=@VDD@ vref=\S+ iref=\S+ irefpin=)\S+} $text "\\1$ib" text] != 1} { die "$a: the bench has no .param line of vdd, vref, iref and irefpin" }
    }
    if {$a ne "a3"} { return $text }
    set prm {}
    dict for {pt abr} [pump_vnn_fit $::pump_tsv] { lassign $abr a b r; lappend prm "vnn_a_$pt=$a vnn_b_$pt=$b vnn_r_$pt=$r" }
    set stand "* the charge pump (ideal): its rail at this process and temperature, a plane in the supply and the load\n* fitted to the transistor-level pump's (analysis/supply_pump.spice), at most ground (a pump does not\n* raise its rail above ground while the supply ramps), and the charge it takes from the supply\n.param [join $prm "\n+ "]\nBnn vnnx 0 V = min(0, vnn_a_@CORNER@_@TEMP@ + vnn_b_@CORNER@_@TEMP@ * v(vdd) + vnn_r_@CORNER@_@TEMP@ * i(Vnn))\nVnn vnn vnnx 0\n* and the pump's reservoir capacitor on VNN, as analysis/supply_pump.spice has it\nXCnn vnn 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1\nBpump vdd 0 I = i(Vnn)"
    set n [regsub -all -line {^(X0 vdd 0 iref vref vddc vssc vdds vsss) tubias_pair$} $text "\\1 vnn tubias_pair\n$stand" text]
    if {$n != 1} { die "a3: the bench has [expr {$n ? "more than one" : "no"}] X0 line of the pair" }
    regsub -all {(min\(@VDD@ - v\(vddc\), v\(vssc\))\)} $text {min(@VDD@ - v(vddc), v(vssc) - v(vnn))} text
    regsub -all {(min\(v\(vdd\) - v\(vddc\), v\(vssc\))\)} $text {min(v(vdd) - v(vddc), v(vssc) - v(vnn))} text
    return $text
}

# the pump's mean VNN at each process and temperature as a plane in the supply and the load,
# VNN = a + b * VDD + r * IL (r the pump's output resistance), fitted by least squares to its
# runs there (three supplies, two loads): {process_temp {a b r} ...}; fewer than three runs, a
# fit the runs do not decide, or a figure that is no number, is no fit
proc pump_vnn_fit {tsv} {
    if {![file exists $tsv]} { die "no figures of the pump ($tsv): run its pump step first (make supply-attempts)" }
    set pts {}
    foreach r [read_tsv $tsv] {
        if {[catch {expr {double([dict get $r vnn_mean])}} v] || $v != $v} { die "$tsv: the pump gave no VNN at [dict get $r corner], [dict get $r il] A" }
        dict lappend pts [dict get $r process]_[dict get $r temp] [list [dict get $r vdd] [dict get $r il] $v]
    }
    set out {}
    dict for {pt runs} $pts {
        if {[llength $runs] < 3} { die "$tsv: the pump ran [llength $runs] times at $pt, too few for a fit" }
        # the normal equations of y = a + b x + r i, solved by Cramer's rule
        set S {1 x i xx xi ii y xy iy}
        foreach k $S { set s($k) 0.0 }
        foreach run $runs {
            lassign $run x i y
            set s(1) [expr {$s(1) + 1}]; set s(x) [expr {$s(x) + $x}]; set s(i) [expr {$s(i) + $i}]
            set s(xx) [expr {$s(xx) + $x * $x}]; set s(xi) [expr {$s(xi) + $x * $i}]; set s(ii) [expr {$s(ii) + $i * $i}]
            set s(y) [expr {$s(y) + $y}]; set s(xy) [expr {$s(xy) + $x * $y}]; set s(iy) [expr {$s(iy) + $i * $y}]
        }
        set m [list [list $s(1) $s(x) $s(i)] [list $s(x) $s(xx) $s(xi)] [list $s(i) $s(xi) $s(ii)]]
        set rhs [list $s(y) $s(xy) $s(iy)]
        set d [det3 $m]
        if {abs($d) < 1e-30} { die "$tsv: the pump's runs at $pt do not decide a fit in supply and load" }
        set coef {}
        foreach c {0 1 2} {
            set mc $m
            foreach row {0 1 2} { lset mc $row $c [lindex $rhs $row] }
            lappend coef [format %.6g [expr {[det3 $mc] / $d}]]
        }
        array unset s
        dict set out $pt $coef
    }
    return $out
}
proc det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h k
    return [expr {$a * ($e * $k - $f * $h) - $b * ($d * $k - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc study_inputs {d a ddir p sdes} {
    global benches
    set q [attempt_dict $a $p]
    tubias::spit [file join $sdes tubias.design] [tubias::design_text $q]
    foreach b $benches {
        tubias::spit [file join $sdes bench $b.spice] [attempt_bench $a [tubias::bench_$b $q] $q]
    }
}

#---- the charge pump behind attempt 3, at transistor level (analysis/supply_pump.spice) ----
# The deck is a template: @PDK_ROOT@, @CORNER@ (the kit's section), @TEMP@, @VDD@ and @IL@ (the
# current the pair sinks into VNN, a DC source from ground into VNN) are filled per run; it prints
# `key value` lines (pump_keys). Every corner of the full form, at the supply corners of the
# study (0.81, 0.90, 0.99 V), at each load of pump_loads: at least the pair's largest sink
# current into VNN over the 45 corners (136 nA at fs, 80 °C, 0.99 V: the study's op bench, commit
# 8e8bde5), and a lighter one.
set pump_loads {100e-9 140e-9}
# the pair needs VNN at least 0.1 V below VSSctrl, whose lowest is -0.316 V (fs, 0 °C, every
# supply: the study's op bench): the pump's VNN, ripple's peak included, at or below -0.42 V
set pump_vnn_need -0.42
set pump_keys  {vnn_mean vnn_max vnn_pp fclk ivdd overhead tset}
set pump_tsv   [file join $root doc devdata supply_pump.tsv]

# the full form's corners without a resistor corner: process_temperature_supply
proc pump_corners {} {
    set out {}
    foreach c [corners_of full] { if {![regexp {_r} $c]} { lappend out $c } }
    return $out
}

proc do_pump {build jobs out corners} {
    global root pump_loads pump_keys env
    if {![llength $corners]} { set corners [pump_corners] }
    set q [attempt_dict a3 [design_dict [file join $root designs tubias_n4]]]
    set tpl [slurp [file join $root analysis supply_pump.spice]]
    foreach k {@PDK_ROOT@ @CORNER@ @TEMP@ @VDD@ @IL@} { if {![regexp -line "^\[^*\].*$k" $tpl]} { die "analysis/supply_pump.spice has no $k outside its comments" } }
    set spinit "[slurp $env(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit]\nset num_threads=1\n"
    set runs {}
    set mk "all:"
    set rules {}
    foreach c $corners {
        if {![regexp {^(tt|ss|ff|sf|fs)_(\d+)_(low|nom|high)$} $c -> proc temp sup]} { die "pump: '$c' is no corner of the full form" }
        set vdd [dict get $q vdd_$sup]
        foreach il $pump_loads {
            set dir [file normalize [file join $build pump ${c}_[format %g [expr {$il * 1e9}]]n]]
            file delete -force $dir
            file mkdir $dir
            spit [file join $dir .spiceinit] $spinit
            spit [file join $dir pump.spice] [string map [list @PDK_ROOT@ $env(PDK_ROOT) @CORNER@ $proc @TEMP@ $temp @VDD@ $vdd @IL@ $il] $tpl]
            lappend runs [list $c $proc $temp $vdd $il $dir]
            append mk " \\\n  $dir/pump.log"
            append rules "$dir/pump.log:\n\t@cd $dir && ngspice -b pump.spice > pump.log.part 2>&1; mv pump.log.part pump.log; echo '  pump $c [format %g [expr {$il * 1e9}]] nA'\n"
        }
    }
    set mkf [file join $build pump.mk]
    spit $mkf "$mk\n$rules"
    set t0 [clock seconds]
    catch {exec make --no-print-directory -k -j$jobs -f $mkf all >@ stdout 2>@ stderr}
    puts "$::study_name: the pump at [llength $runs] runs in [expr {[clock seconds] - $t0}] s on $jobs jobs"
    # every figure of every run; one that ngspice did not print is nan, which fails wherever read
    set lines [list [join [concat corner process temp vdd il $pump_keys] \t]]
    foreach r $runs {
        lassign $r c proc temp vdd il dir
        set log [expr {[file exists $dir/pump.log] ? [slurp $dir/pump.log] : ""}]
        set vals {}
        foreach k $pump_keys {
            if {![regexp -line "^$k (\\S+)\$" $log -> v] || [catch {expr {double($v)}} x] || $x != $x} { set x nan }
            lappend vals $x
        }
        lappend lines [join [concat $c $proc $temp $vdd $il $vals] \t]
    }
    spit $out "[join $lines \n]\n"
    puts "$::study_name: wrote $out"
}

# the pump's figures by corner: {corner {il {key value ...} ...} ...}
proc pump_figures {tsv} {
    global pump_keys
    if {![file exists $tsv]} { die "no figures of the pump ($tsv): run make supply-attempts" }
    set out {}
    foreach r [read_tsv $tsv] {
        foreach k [concat corner il $pump_keys] { if {![dict exists $r $k]} { die "$tsv has no column $k" } }
        foreach k $pump_keys { dict set out [dict get $r corner] [dict get $r il] $k [dict get $r $k] }
    }
    return $out
}

# attempt 3's pair current: the bench's figure (the pair's own current and the charge the pump
# delivers, which an ideal inverting pump takes from the supply) and the pump's overhead at the
# same corner, the greater of its loads'; a corner the pump did not run, or a figure it did not
# give, leaves no figure
proc adjust_figure {d a c id x} {
    if {$a ne "a3" || $id ne "ipair"} { return $x }
    if {![info exists ::pump_fig]} { set ::pump_fig [pump_figures $::pump_tsv] }
    if {![dict exists $::pump_fig $c]} { return nan }
    set o {}
    dict for {il f} [dict get $::pump_fig $c] { lappend o [dict get $f overhead] }
    if {"nan" in $o} { return nan }
    return [expr {$x + 1e9 * [tcl::mathfunc::max {*}$o]}]
}

# the pump's table in the document (<!--t:supply_pump-->): at each load the least favourable
# figure over the corners and where: the highest VNN (mean and peak), the largest ripple, the
# greatest overhead, the slowest and fastest clock, the longest settling
proc pump_table {tsv} {
    set rows [read_tsv $tsv]
    if {![llength $rows]} { die "$tsv has no figures" }
    set loads [lsort -real -unique [lmap r $rows {dict get $r il}]]
    set lines [list "| figure | [join [lmap il $loads {format "%g nA into VNN" [expr {$il * 1e9}]}] { | }] |" "|[string repeat ---| [expr {[llength $loads] + 1}]]"]
    foreach {k how label scale unit} {
        vnn_mean max "VNN, mean over ten clock periods (highest)" 1 V
        vnn_max  max "VNN, ripple's peak (highest)" 1 V
        vnn_pp   max "VNN ripple, peak to peak (largest)" 1e3 mV
        overhead max "supply current beyond the load: clock, bias, drivers, parasitics (greatest)" 1e9 nA
        fclk     min "clock (slowest)" 1e-6 MHz
        fclk     max "clock (fastest)" 1e-6 MHz
        tset     max "VNN within 5 % of its mean after a supply step (longest)" 1e6 µs
    } {
        set cells {}
        foreach il $loads {
            set best {}
            foreach r $rows {
                if {[dict get $r il] != $il} { continue }
                set v [dict get $r $k]
                if {$v eq "nan"} { set best [list nan [dict get $r corner]]; break }
                if {$best eq "" || ($how eq "max" ? $v > [lindex $best 0] : $v < [lindex $best 0])} { set best [list $v [dict get $r corner]] }
            }
            lassign $best v c
            lappend cells [expr {$v eq "nan" ? "**nan ($c) ✗**" : "[format %.4g [expr {$v * $scale}]] $unit ($c)"}]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    # the runs whose VNN peak rises above what the pair needs
    set cells {}
    foreach il $loads {
        set bad [lmap r $rows {expr {[dict get $r il] == $il && ([dict get $r vnn_max] eq "nan" || [dict get $r vnn_max] > $::pump_vnn_need) ? [dict get $r corner] : [continue]}}]
        lappend cells [expr {[llength $bad] ? "**[join $bad {, }] ✗**" : "none of [llength [lmap r $rows {expr {[dict get $r il] == $il ? 1 : [continue]}}]]"}]
    }
    lappend lines "| corners whose VNN peak is above $::pump_vnn_need V | [join $cells { | }] |"
    return [join $lines \n]
}

# the report: the engine's tables, then the pump's
rename do_report do_report_base
proc do_report {tsv doc out} {
    do_report_base $tsv $doc $out
    set t [slurp $out]
    set m "<!--t:supply_pump-->"
    set a [string first $m $t]
    set b [string first "<!--/t-->" $t $a]
    if {$a < 0 || $b < 0} { die "$doc has no table $m ... <!--/t-->" }
    spit $out "[string range $t 0 [expr {$a + [string length $m] - 1}]]\n[pump_table $::pump_tsv]\n[string range $t $b end]"
}

# the tests source this file for its procs alone
if {[info exists ::supply_attempts_procs]} { return }
set argv [lassign $argv cmd]
switch $cmd {
    report {
        lassign $argv tsv doc out
        if {$out eq ""} { set out $doc }
        do_report $tsv $doc $out
    }
    run {
        do_run {*}[run_args $argv tubias_n4]
    }
    pump {
        set argv [lassign $argv build jobs out]
        set corners {}
        if {[lindex $argv 0] eq "--corners"} { set corners [split [lindex $argv 1] ,] }
        if {$out eq ""} { die "usage: supply_attempts.tcl pump BUILD JOBS OUT_TSV \[--corners C1,...\]" }
        do_pump $build $jobs $out $corners
    }
    summary {
        set argv [lassign $argv build out]
        if {[lindex $argv 0] eq "--pump"} { set pump_tsv [lindex $argv 1]; set argv [lrange $argv 2 end] }
        set designs $argv
        if {![llength $designs]} { set designs tubias_n4 }
        do_summary $build $out $designs
    }
    default { die "usage: supply_attempts.tcl run BUILD JOBS \[DESIGN ...\] \[--corners ...\] \[--attempts ...\] | pump BUILD JOBS OUT_TSV \[--corners ...\] | summary BUILD OUT \[--pump PUMP_TSV\] \[DESIGN ...\] | report TSV DOC \[OUT\]" }
}
