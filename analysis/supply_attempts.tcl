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
# ground to a3_vnn's rail (an ideal source standing for the on-chip charge pump, whose own
# current, clock, ripple and area are studied apart: doc/supply-attempts.md, attempt 3). The
# error amplifiers' and the VSSctrl side's NMOS devices sit on that rail (their p-well isolated
# by a deep n-well), so that the amplifiers' inputs work at Vref near ground.
set a3_iref 0.5e-9
set a3_vref 0.08
set a3_vnn  -0.80
# the amplifiers' tails, in units of the bias (the drawn pair's two long devices in series make a
# sixteenth): at half a nanoampere per unit a sixteenth slews the 4 pF Miller capacitor at 8 V/s,
# too slowly for the start-up row without the drawn pair's assist MSP (see a3 below): a whole
# unit (a quarter left VDDctrl 31 mV short of its end after 20 ms at sf, 0 °C, 0.81 V; one and a
# half units took the VSSctrl loop's phase margin to 41° at fs, 80 °C, 0.81 V)
set a3_tail 1.0
# the replica's sink, without its cascode, works at a drain voltage of Vref (3.1 kT/q at 27 °C,
# against its diode's 0.28 V) and carries about 1 - exp(-3.1) = 95.5 % of its units' current: 51
# units for the replica's 48 (at typical the loads read -4.7 % with 48, -2.7 % with 50: the study's
# runs at six corners, doc/supply-attempts.md)
set a3_sink 51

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
            # Vref near ground. The VDDctrl amplifier keeps its NMOS pair and PMOS mirror, whose
            # output reaches from near the supply down to the pair's sources, below ground: the
            # pair and its tail sit on the negative rail VNN (bodies there too, an isolated
            # p-well in a deep n-well), the tail mirrored from a diode on VNN that one PMOS unit
            # of the bias feeds. The replica's sink loses its cascode (the replica drain sits at
            # Vref). The VSSctrl amplifier's NMOS mirror and the VSSctrl pass device sit on VNN.
            foreach n {MP1 MP2} { set c [dev_set $c $n B VNN] }
            # each tail two devices in series of the bias unit's width, a3_tail of a unit in all
            set tl [expr {[dict get $p mir_ln] / (2.0 * $::a3_tail)}]
            set c [dev_set $c MNTP S tq B VNN G bnn W [dict get $p mir_wn] L $tl]
            set c [dev_set $c MNTQ S VNN B VNN G bnn W [dict get $p mir_wn] L $tl]
            set c [dev_add $c [tubias::mos MPBN pfet bnn pb VDD VDD [dict get $p mir_wp] [dict get $p mir_lp]]]
            set c [dev_add $c [tubias::mos MDNN nfet bnn bnn VNN VNN [dict get $p mir_wn] [dict get $p mir_ln]]]
            dict set c devices [lsearch -all -inline -not -index 0 [dict get $c devices] MCRP]
            set c [dev_set $c MNRP D xp m $::a3_sink]
            foreach n {MN3 MN4 MNP} { set c [dev_set $c $n S VNN B VNN] }
            # MSP (the start-up assist from the replica drain to the pass gate) would conduct
            # whenever the pass gate sits below Vref, as it now must at the cold corners: the
            # attempt has none; MSQ (the overshoot assist on the mirror's diode) keeps its levels
            dict set c devices [lsearch -all -inline -not -index 0 [dict get $c devices] MSP]
            # the PMOS bias at eight times its width over length (W 4, L 1; each tail two devices
            # W 1, L 2): at 0.81 V the 01v8 pfet's threshold (1.0 V at ss, 0 °C in the kit's
            # models) leaves the drawn mirrors (W 2, L 4) without the current they carry; a
            # low-Vt mirror leaks more than Iref at fs and ff, 80 °C, where its diode then sits
            # at Vsg ≈ 13 mV and its outputs copy by their drain voltage (the study's first runs,
            # doc/supply-attempts.md). The VSSctrl pair is of the low-Vt kind (its inputs near
            # ground); the pass device, which must turn off, stays 01v8, its gate driven below
            # ground instead.
            foreach n {MDP MPRN MPBN} { set c [dev_set $c $n W [expr {4 * [dict get $p mir_wp] / 2.0}] L [expr {[dict get $p mir_lp] / 4.0}]] }
            foreach n {MPTN MPTR} { set c [dev_set $c $n W [expr {4 * [dict get $p mir_wp] / 2.0}] L [expr {[dict get $p mir_lp] / 4.0 / (2.0 * $::a3_tail)}]] }
            set c [dev_kind $c {MN1 MN2} pfet_lvt]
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
