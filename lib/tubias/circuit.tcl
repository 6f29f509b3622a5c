# tubias: the circuits as device lists. One proc per block; each returns
#   {pins {...} devices {{name kind nets params} ...}}
# where kind is a kit device (nfet, pfet, pfet_hvt, nfet_lvt, pfet_lvt, nfet_g5, mim, pnp,
# res) or a stock cell (inv),
# nets is a dict terminal -> net, params a dict of sizes in micrometres.
# The xschem writer and the reference netlist both read these lists.

namespace eval tubias {}

proc tubias::mos {name kind d g s b w l {m 1}} {
    return [list $name $kind [dict create D $d G $g S $s B $b] [dict create W $w L $l m $m]]
}
# the same, drawn as fingers of its whole width W (fw): the kit's models are binned by W, and a
# device the schematic simulates as one wide finger must be drawn as one (the layout engine
# otherwise cuts it into fingers of at most 2 um, which it simulates differently)
proc tubias::mos1 {args} {
    set d [mos {*}$args]
    lset d 3 [dict replace [lindex $d 3] fw [dict get [lindex $d 3] W]]
    return $d
}

#---- Regulator pair ----
# VDDS/VSSS are the Kelvin sense inputs (replica sources); the user ties them to
# VDDC/VSSC at the loads. The loop-gain bench breaks the loop there.
# Mirrors are built of one unit device per polarity, each unit carrying Iref, so that
# every ratio is a count of identical units (hand analysis section 5). The IREF pin
# takes mirror_k units' worth, mirror_k x Iref.
proc tubias::pair_circuit {p} {
    foreach k {replica_mn replica_mp mirror_k mirror_kp mir_wn mir_ln mir_wp mir_lp
               casc_w casc_l tail_w tail_l ea_in_w ea_in_l ea_load_w ea_load_l pass_l
               wpass_um decap_side decap_m inv_wn inv_wp inv_l boost_w boost_l boostq_m} {
        set $k [dict get $p $k]
    }
    # MSQ's length: boost_l unless params lengthened it (boostq_l)
    set boostq_l [expr {[dict exists $p boostq_l] ? [dict get $p boostq_l] : $boost_l}]
    set d {}
    #---- NMOS bias: IREF into a cascode diode over mirror_k unit diodes ----
    # The cascode devices of every NMOS output carry the same current per unit as MCN,
    # so each output's unit sits at the diode's drain voltage bn (no systematic error
    # from the replica drain at Vref).
    lappend d [mos MCN  nfet IREF IREF bn VSS $casc_w $casc_l $mirror_k]
    lappend d [mos MDN  nfet bn   bn   VSS VSS $mir_wn $mir_ln $mirror_k]
    lappend d [mos MNRP nfet rp   bn   VSS VSS $mir_wn $mir_ln $replica_mp]
    lappend d [mos MCRP nfet xp   IREF rp  VSS $casc_w $casc_l $replica_mp]
    lappend d [mos MNDP nfet rd   bn   VSS VSS $mir_wn $mir_ln $mirror_kp]
    lappend d [mos MCDP nfet pb   IREF rd  VSS $casc_w $casc_l $mirror_kp]
    # tails: two long devices in series, 1/16 of a unit, so that the amplifier's tail and with
    # it the loop's crossover stay low (the rejection's dip) while the Miller capacitor slews
    # fast enough after the rail's start-up overshoot (hand analysis section 6)
    lappend d [mos MNTP nfet tp   bn   tq  VSS $tail_w $tail_l]
    lappend d [mos MNTQ nfet tq   bn   VSS VSS $tail_w $tail_l]
    #---- PMOS bias: mirror_kp unit diodes, outputs to the VSSctrl replica and tail ----
    lappend d [mos MDP  pfet pb   pb   VDD VDD $mir_wp $mir_lp $mirror_kp]
    lappend d [mos MPRN pfet xn   pb   VDD VDD $mir_wp $mir_lp $replica_mn]
    lappend d [mos MPTN pfet tn   pb   tr  VDD $tail_w $tail_l]
    lappend d [mos MPTR pfet tr   pb   VDD VDD $tail_w $tail_l]
    #---- Replicas: typed and sized like the inv_1 transistors, bodies on the global rails ----
    lappend d [mos MRP pfet_hvt xp VREF VDDS VDD $inv_wp $inv_l $replica_mp]
    lappend d [mos MRN nfet     xn VREF VSSS VSS $inv_wn $inv_l $replica_mn]
    #---- EA for VDDctrl: NMOS pair (replica drain on the diode side), PMOS mirror, PMOS pass ----
    lappend d [mos MP1 nfet d1p xp   tp  VSS $ea_in_w $ea_in_l]
    lappend d [mos MP2 nfet gp  VREF tp  VSS $ea_in_w $ea_in_l]
    lappend d [mos MP3 pfet d1p d1p  VDD VDD $ea_load_w $ea_load_l]
    lappend d [mos MP4 pfet gp  d1p  VDD VDD $ea_load_w $ea_load_l]
    lappend d [mos MPP pfet VDDC gp  VDD VDD $wpass_um $pass_l]
    # Start-up assist: off (Vgs = 0) once the replica drain sits at Vref; while the replica
    # is starved (xp far below Vref) it lets the mirror pull the pass gate down with up
    # to the replica current instead of the tail current alone (hand analysis section 6).
    lappend d [mos MSP nfet gp  VREF xp  VSS $boost_w $boost_l]
    # and the converse: while the rail overshoots the replica drain rises towards VDDctrl,
    # this device pulls the amplifier's mirror gate down and the mirror lifts the pass gate
    # with many times the tail current; off (Vgs = 0) in regulation. Its source sits at
    # Vref, so body effect keeps it in weak inversion even at full overshoot: boostq_m
    # units in parallel (hand analysis section 6: recovery from the overshoot at fs, 80 °C;
    # more units lock the 4-load pair's rail into a relaxation cycle with MSP when cold),
    # longer below the configurations' Miller capacitor or beside a pass device narrower
    # or wider than theirs (params: boostq_l)
    lappend d [mos MSQ nfet d1p xp  VREF VSS $boost_w $boostq_l $boostq_m]
    lappend d [list CP mim [dict create c0 gp c1 VDDC] [dict create W [dict get $p mim_side] L [dict get $p mim_side] MF [dict get $p mim_mf]]]
    #---- EA for VSSctrl: PMOS pair, NMOS mirror, NMOS pass ----
    lappend d [mos MN1 pfet d1n xn   tn  VDD $ea_in_w $ea_in_l]
    lappend d [mos MN2 pfet gn VREF tn  VDD $ea_in_w $ea_in_l]
    lappend d [mos MN3 nfet d1n d1n  VSS VSS $ea_load_w $ea_load_l]
    lappend d [mos MN4 nfet gn d1n  VSS VSS $ea_load_w $ea_load_l]
    lappend d [mos MNP nfet VSSC gn VSS VSS $wpass_um $pass_l]
    lappend d [mos MSN pfet gn  VREF xn  VDD $boost_w $boost_l]
    lappend d [list CN mim [dict create c0 gn c1 VSSC] [dict create W [dict get $p mim_side] L [dict get $p mim_side] MF [dict get $p mim_mf]]]
    #---- Minimum load: self-biased unit inverters drawn from the replica devices ----
    # With few loads the rail lacks the conductance that damps the loop (hand analysis
    # section 6); the pair brings its own up to bleed_units unit loads in all.
    if {[dict get $p bleed_m] > 0} {
        lappend d [mos MBN nfet     yb yb VSSC VSS $inv_wn $inv_l [dict get $p bleed_m]]
        lappend d [mos MBP pfet_hvt yb yb VDDC VDD $inv_wp $inv_l [dict get $p bleed_m]]
    }
    #---- Decoupling of VDDctrl: thin-oxide NMOS capacitors, gate on the rail ----
    # Sized by the generator from the PMOS pass current (hand analysis section 7).
    lappend d [mos CDP nfet VSS VDDC VSS VSS $decap_side $decap_side $decap_m]
    # and MIM capacitors over them, of the Miller arrays' square (params: decap_mim_mf)
    if {[dict get $p decap_mim_mf] > 0} {
        lappend d [list CDM mim [dict create c0 VDDC c1 VSS] [dict create W [dict get $p mim_side] L [dict get $p mim_side] MF [dict get $p decap_mim_mf]]]
    }
    return [dict create pins {VDD VSS IREF VREF VDDC VSSC VDDS VSSS} devices $d]
}

#---- Two-stage inverter OTA demonstrator (five inv_1) ----
# I1..I4 form the differential-to-single-ended first stage, I5 the second stage.
proc tubias::ota_circuit {p} {
    set d {}
    foreach {name a y} {I1 INP o1  I2 INN n2  I3 n2 n2  I4 n2 o1  I5 o1 OUT} {
        lappend d [list $name inv [dict create A $a Y $y VPWR VPWR VGND VGND VPB VPB VNB VNB] [dict create k [dict get $p ota_k]]]
    }
    return [dict create pins {INP INN OUT VPWR VGND VPB VNB} devices $d]
}

#---- PTAT reference: IOUT sources 8 x iref (PTAT) into the pair's IREF pin ----
# A self-biased Delta-Vbe cell (doc/ptat-analysis.md sections 3 and 4): the NMOS forcing pair
# MN1/MN2 holds Q1's emitter e1 and the top a of R at one voltage, so Delta-Vbe of Q1 (one
# unit) against Q2 (ptat_n units) sits across R; the PMOS mirror copies the core current
# to IOUT. Every mirror and pair device has a self-cascode (shorter, wider, lower threshold,
# same gate) so the matched devices see equal drain voltages. Start-up: a power-on kick,
# CS lifts S with the supply edge, MST pulls the PMOS gate p down until MSK (thick oxide,
# gate on g) discharges S once the core runs; no static path.
proc tubias::ptat_circuit {p} {
    foreach k {ptat_n ptat_dummies ptat_nf ptat_lf ptat_rdummy ptat_wp ptat_lp ptat_wpc ptat_lpc ptat_mpc
               ptat_wn ptat_ln ptat_wnc ptat_lnc ptat_wst ptat_lst ptat_wsk ptat_lsk ptat_cs} {
        set $k [dict get $p $k]
    }
    set d {}
    #---- PMOS mirror: MP3 (diode through its cascode), MP4 to the pair, MP5 the output ----
    # Every device is one finger of its width, in the schematic as in the layout: with the
    # layout's 2 um fingers the lvt PMOS mirror made the slope 5.3 % steep at fs, 0 C and the
    # output 23.5 % over its PTAT target at fs, 80 C, R low (the kit's W = 2 um bin), against
    # 1.6 % and 19.2 % as one 8 um finger. The cascodes are ptat_mpc fingers of ptat_wpc.
    foreach {m dn} {3 p 4 g 5 IOUT} {
        lappend d [mos1 MP$m  pfet_lvt p$m p VDD VDD $ptat_wp $ptat_lp]
        lappend d [mos1 MP${m}C pfet_lvt $dn p p$m VDD $ptat_wpc $ptat_lpc $ptat_mpc]
    }
    #---- NMOS forcing pair: MN1 (diode through its cascode) on Q1, MN2 on the resistor ----
    lappend d [mos1 MN1  nfet     n1 g e1 VSS $ptat_wn $ptat_ln]
    lappend d [mos1 MN1C nfet_lvt g  g n1 VSS $ptat_wnc $ptat_lnc]
    lappend d [mos1 MN2  nfet     n2 g a  VSS $ptat_wn $ptat_ln]
    lappend d [mos1 MN2C nfet_lvt p  g n2 VSS $ptat_wnc $ptat_lnc]
    #---- R: ptat_nf fingers in series from a to e2, and dummy fingers on VSS ----
    set prev a
    for {set i 1} {$i <= $ptat_nf} {incr i} {
        set nxt [expr {$i == $ptat_nf ? "e2" : "r$i"}]
        lappend d [list R$i res [dict create P $prev M $nxt B VSS] [dict create L $ptat_lf]]
        set prev $nxt
    }
    for {set i 1} {$i <= $ptat_rdummy} {incr i} {
        lappend d [list RD$i res [dict create P VSS M VSS B VSS] [dict create L $ptat_lf]]
    }
    #---- Vertical PNPs (collector = substrate): Q1 one unit, Q2 ptat_n units, dummies ----
    lappend d [list Q1 pnp [dict create C VSS B VSS E e1] {}]
    for {set i 1} {$i <= $ptat_n} {incr i} {
        lappend d [list Q2_$i pnp [dict create C VSS B VSS E e2] {}]
    }
    for {set i 1} {$i <= $ptat_dummies} {incr i} {
        lappend d [list QD$i pnp [dict create C VSS B VSS E VSS] {}]
    }
    #---- Start-up kick: CS's bottom plate on VDD, S carries its top plate and MST's gate ----
    lappend d [list CS mim [dict create c0 s c1 VDD] [dict create W $ptat_cs L $ptat_cs MF 1]]
    lappend d [mos MST nfet    p s VSS VSS $ptat_wst $ptat_lst]
    lappend d [mos MSK nfet_g5 s g VSS VSS $ptat_wsk $ptat_lsk]
    return [dict create pins {VDD VSS IOUT} devices $d]
}

#---- Kit names of the device kinds ----
proc tubias::kit_model {kind {prm {}}} {
    if {$kind eq "inv"} {
        return sky130_fd_sc_hd__inv_[expr {[dict exists $prm k] ? [dict get $prm k] : 1}]
    }
    return [dict get {
        nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8
        pfet_hvt sky130_fd_pr__pfet_01v8_hvt mim sky130_fd_pr__cap_mim_m3_1
        nfet_lvt sky130_fd_pr__nfet_01v8_lvt pfet_lvt sky130_fd_pr__pfet_01v8_lvt
        nfet_g5 sky130_fd_pr__nfet_g5v0d10v5 pnp sky130_fd_pr__pnp_05v5_W0p68L0p68
        res sky130_fd_pr__res_xhigh_po_0p35
        inv sky130_fd_sc_hd__inv_1
    } $kind]
}

#---- Reference SPICE of a block, straight from the device list ----
# Used to check the xschem netlist (netgen compares the two) and by the layout's LVS.
proc tubias::reference_spice {cell circ} {
    set lines [list ".subckt $cell [dict get $circ pins]"]
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        switch $kind {
            mim {
                lappend lines "X$name [dict get $nets c0] [dict get $nets c1] [kit_model mim] W=[dict get $prm W] L=[dict get $prm L] m=[dict get $prm MF]"
            }
            inv {
                lappend lines "x$name [dict get $nets A] [dict get $nets VGND] [dict get $nets VNB] [dict get $nets VPB] [dict get $nets VPWR] [dict get $nets Y] [kit_model inv $prm]"
            }
            sub {
                lappend lines "x$name [join [dict values $nets]] [dict get $prm cell]"
            }
            pnp {
                lappend lines "X$name [dict get $nets C] [dict get $nets B] [dict get $nets E] [kit_model pnp] m=1"
            }
            res {
                lappend lines "X$name [dict get $nets P] [dict get $nets M] [dict get $nets B] [kit_model res] L=[dict get $prm L] mult=1 m=1"
            }
            default {
                lappend lines "X$name [dict get $nets D] [dict get $nets G] [dict get $nets S] [dict get $nets B] [kit_model $kind] L=[dict get $prm L] W=[dict get $prm W] nf=1 m=[dict get $prm m]"
            }
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

#---- The served block: pair, N unit loads, the OTA demonstrator ----
# Loads have input tied to output (each sits at its trip point, as in the OTA); the
# sense pins are tied to the rails here, at the loads.
proc tubias::top_circuit {p} {
    set d {}
    lappend d [list X0 sub [dict create VDD VDD VSS VSS IREF IREF VREF VREF VDDC VDDC VSSC VSSC VDDS VDDC VSSS VSSC] {cell tubias_pair}]
    for {set i 1} {$i <= [dict get $p nload]} {incr i} {
        lappend d [list L$i inv [dict create A y$i Y y$i VPWR VDDC VGND VSSC VPB VDD VNB VSS] {k 1}]
    }
    lappend d [list XOTA sub [dict create INP INP INN INN OUT OUT VPWR VDDC VGND VSSC VPB VDD VNB VSS] {cell tubias_ota}]
    return [dict create pins {VDD VSS IREF VREF VDDC VSSC INP INN OUT} devices $d]
}

#---- The served block fed by the PTAT reference: no current input, only Vref and supplies ----
proc tubias::top_ptat_circuit {p} {
    set d {}
    lappend d [list XREF sub [dict create VDD VDD VSS VSS IOUT IREF] {cell tubias_ptat}]
    lappend d [list XTOP sub [dict create VDD VDD VSS VSS IREF IREF VREF VREF VDDC VDDC VSSC VSSC INP INP INN INN OUT OUT] {cell tubias_top}]
    return [dict create pins {VDD VSS VREF VDDC VSSC INP INN OUT} devices $d]
}
