#!/usr/bin/env tclsh
# Design attempts at the specification's global supply, 0.9 V ±10 % (row supply), with every
# other row of the table held at 0.81, 0.90 and 0.99 V: doc/supply-attempts.md.
#   supply_attempts.tcl run BUILD_DIR JOBS [DESIGN ...] [--corners C1,C2,...] [--attempts A1,A2,...] [--set NAME=VALUE ...]
#   supply_attempts.tcl summary BUILD_DIR OUT_TSV [DESIGN ...]   (and OUT_corners.tsv)
#   supply_attempts.tcl report TSV DOC [OUT]
# The engine is the rejection study's (analysis/rej_dc_attempts.tcl: the pair written as xschem
# writes the design's netlists, the design's own benches through sim/run.tcl at the full form's
# 45 corners, the summary and the report); what differs is written here: each attempt's design
# dict (its global supply the specification's, so that the full form's supply corners are 0.81,
# 0.90 and 0.99 V; its own Iref and Vref) from which the generator's own bench procs write its
# benches, and its device list. The attempt "today" is the 4-load pair as drawn with only the
# supply moved. A bench that wrote no result (ngspice found no operating point) counts as a
# figure that fails its row. The attempts are studies of the schematic: none is a generator
# option, and none is drawn. Where an ideal element stands for a part (attempt a3's negative
# rail, the charge pump's output), it is named here and in the document.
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
# half a nanoampere per unit: the pump takes from the supply at least the current it delivers, so
# the VSSctrl side's current counts twice against the pair's 300 nA
set a3_iref 0.5e-9
# Vref near ground, so that VDDctrl = Vref + |Vgs,p| leaves the pass device 100 mV at sf, 0 °C,
# 0.81 V (0.10 V left 85 mV)
set a3_vref 0.08
# VNN at the nominal supply (in proportion elsewhere): the VSSctrl pass device 100 mV or more
# below VSSctrl, which sits 0.3 V below ground at the cold corners
set a3_vnn  -0.80
# the amplifiers' tails in units of the bias (the drawn pair's two long devices in series make a
# sixteenth): without the drawn pair's start-up assist MSP a sixteenth at 0.5 nA slews the Miller
# capacitor at 8 V/s; the VSSctrl tail one unit, the VDDctrl tail two (one left the start-up at
# 13.0 ms at sf, 0 °C, 0.81 V; more than two slowed it again)
set a3_tail  1
set a3_tailp 2
# the Miller capacitors in squares of the drawn array (4 squares, 4 pF): VDDctrl's 3 (start-up
# 7.5 ms against 9.3 ms with 4, phase margin 50° at ss, 0 °C, 0.99 V against 41° with 2 and a
# tail of two units); VSSctrl's 2, with a decoupling MIM capacitor of 8 squares from VSSctrl to
# ground: VNN follows the supply, and the Miller capacitor from the VSSctrl pass gate, which
# rides on VNN, carries the supply's ripple onto VSSctrl (7.1 dB at 100 kHz at ff, 80 °C with 4
# squares and no decoupling, 9.2 dB with 2 and 4 squares, 11.2 dB with 2 and 8)
set a3_cpmf 3
set a3_cnmf 2
set a3_cdn  8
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
            foreach n {MCN MCRP MCDP MP1 MP2} { set c [dev_set $c $n B VNN] }
            foreach n {MDN MNRP MNDP MN3 MN4 MNP} { set c [dev_set $c $n S VNN B VNN] }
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
            dict set c pins [concat [dict get $c pins] VNN]
        }
    }
    return $c
}

# the SPICE device kinds the study writes beyond the rejection study's
if {[llength [info commands study_spice_base]]} { rename study_spice_base {} }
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

# a3's benches: the pair's pin VNN on a controlled source that stands for the charge pump (an
# unregulated inverting pump gives a rail that follows the supply: a3_vnn at the nominal supply,
# in proportion elsewhere, AC too), and the pump's input current, which the bench draws from the
# global rail so that the pair's current counts it (an ideal inverting pump takes from the supply
# the charge it delivers, the least it can take; the transistor-level pump's overhead is added in
# the document); VSSctrl's headroom is read against VNN
proc attempt_bench {a text q} {
    if {$a in {a1 a2}} {
        # the amplifiers' bias from IREF at a?_ibias per unit, as drawn
        set ib [expr {[dict get $q mirror_k] * [set ::${a}_ibias]}]
        if {[regsub -all {(\.param vdd=@VDD@ vref=\S+ iref=\S+ irefpin=)\S+} $text "\\1$ib" text] != 1} { die "$a: the bench has no .param line of vdd, vref, iref and irefpin" }
    }
    if {$a ne "a3"} { return $text }
    set k [expr {-$::a3_vnn / $::spec_vdd}]
    set n [regsub -all -line {^(X0 vdd 0 iref vref vddc vssc vdds vsss) tubias_pair$} $text "\\1 vnn tubias_pair\n* the charge pump (ideal): its rail, -$k x the supply, and the charge it takes from the supply\nEnn vnnx 0 vdd 0 -$k\nVnn vnn vnnx 0\nBpump vdd 0 I = i(Vnn)" text]
    if {$n != 1} { die "a3: the bench has [expr {$n ? "more than one" : "no"}] X0 line of the pair" }
    regsub -all {(min\(@VDD@ - v\(vddc\), v\(vssc\))\)} $text {min(@VDD@ - v(vddc), v(vssc) - v(vnn))} text
    regsub -all {(min\(v\(vdd\) - v\(vddc\), v\(vssc\))\)} $text {min(v(vdd) - v(vddc), v(vssc) - v(vnn))} text
    return $text
}

proc study_inputs {d a ddir p sdes} {
    global benches
    set q [attempt_dict $a $p]
    tubias::spit [file join $sdes tubias.design] [tubias::design_text $q]
    foreach b $benches {
        tubias::spit [file join $sdes bench $b.spice] [attempt_bench $a [tubias::bench_$b $q] $q]
    }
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
        set argv [lassign $argv build jobs]
        set designs {}; set corners {}; set atts $attempts
        while {[llength $argv]} {
            set argv [lassign $argv x]
            switch -- $x {
                --corners  { set argv [lassign $argv v]; set corners [split $v ,] }
                --attempts { set argv [lassign $argv v]; set atts [split $v ,] }
                --set      { set argv [lassign $argv v]; lassign [split $v =] k val
                             if {![info exists ::$k] || ![string match a?_* $k]} { die "--set: no attempt number '$k'" }
                             set ::$k $val }
                default    { lappend designs $x }
            }
        }
        if {![llength $designs]} { set designs tubias_n4 }
        do_run $build $jobs $designs $corners $atts
    }
    summary {
        set argv [lassign $argv build out]
        set designs $argv
        if {![llength $designs]} { set designs tubias_n4 }
        do_summary $build $out $designs
    }
    default { die "usage: supply_attempts.tcl run BUILD JOBS \[DESIGN ...\] \[--corners ...\] \[--attempts ...\] | summary BUILD OUT \[DESIGN ...\] | report TSV DOC \[OUT\]" }
}
