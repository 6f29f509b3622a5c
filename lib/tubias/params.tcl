# tubias: the parameter dict. Every view (schematic, benches, layout, datasheet)
# is derived from the dict that `tubias::params` returns; nothing else holds a size.

namespace eval tubias {
    #---- The four user parameters: name, unit, allowed range, why ----
    # Ranges come from doc/hand-analysis.md (section "Ranges the generator accepts").
    variable user {
        iref    {unit A  min 0.75e-9 max 1.05e-9 what "reference current per unit inverter"}
        nload   {unit {} min 4       max 128   what "number of unit inverters served" integer 1}
        wpass   {unit m  min 1e-6    max 20e-6 what "pass-device width"}
        cmiller {unit F  min 3e-12 max 7e-12 what "Miller capacitor"}
    }

    # Cmiller per Iref, in F/A: the loop crosses over at a frequency proportional to
    # iref/cmiller; below the minimum it nears the rail pole that the decoupling sets and,
    # with few loads, the rail's rejection dips below 0 dB just above the crossover; above
    # the maximum the Miller array outgrows the area row (hand analysis sections 6 and 10).
    variable ratio {min 4e-3 max 8e-3 why "the loop's crossover scales with iref/cmiller; cmiller/iref must lie between 4 and 8 pF per nA"}
    # The PMOS pass current, (nload + 5 k + replica fingers) x iref, sets the decoupling
    # the 100 kHz rejection needs, and with it the pair's area (hand analysis section 8).
    variable pass_max 125e-9
    # The overshoot device MSQ is drawn longer than boost_l below the configurations' Miller
    # capacitor cc (F), and kw times longer for a pass device narrower than wmin or wider than
    # wmax (m), the configurations' span, on a rail of fewer than units unit loads (the user's,
    # the OTA's five per cell size and the pair's own up to bleed_units; params, hand analysis
    # section 6)
    variable boostq {cc 4e-12 kw 2 wmin 2e-6 wmax 8e-6 units 44}

    #---- Fixed design decisions (doc/hand-analysis.md) ----
    # The design's own global supply, nominal and relative tolerance (every bench runs at
    # vdd_nom and at its ends, vdd_low and vdd_high, which params derives; the specification's
    # 0.9 V ±10 % is held by the supply row, which today's design does not meet:
    # spec/unmet.tsv), and the reference voltage, in volts.
    variable design {
        vdd_nom      1.80
        vdd_tol      0.10
        vref         0.75
        replica_mn   192
        replica_mp   48
        mirror_k     8
        mirror_kp    8
        mir_wn       2
        mir_ln       4
        mir_wp       2
        mir_lp       4
        casc_w       1
        casc_l       1
        tail_w       0.5
        tail_l       8
        boost_w      0.42
        boost_l      2
        boostq_m     2
        ea_in_w      1
        ea_in_l      1
        ea_load_w    2
        ea_load_l    2
        pass_l_min   0.5
        pass_wl_na   0.05
        ptat_imax    1.40
        mim_ca       2e-15
        mim_dw       0.15
        mim_unit_max 25
        inv_wn       0.65
        inv_wp       1.0
        inv_l        0.15
        ota_cl       1e-12
        ota_k        1
        decap_side   8
        bleed_units  24
        decap_ca     7.4e-15
        decap_per_a  4.0e-4
        decap_mim_r  0.5
        ptat_n       8
        ptat_dummies 16
        ptat_r_1n    7.0620e6
        ptat_rho     7375.9
        ptat_rend    -212.8
        ptat_lfmax   40
        ptat_rdummy  2
        ptat_wp      8
        ptat_lp      16
        ptat_wpc     8
        ptat_mpc     2
        ptat_lpc     2
        ptat_wn      8
        ptat_ln      16
        ptat_wnc     4
        ptat_lnc     2
        ptat_wst     0.42
        ptat_lst     4
        ptat_wsk     0.42
        ptat_lsk     1
        ptat_cs      5
        ptat_vout    0.9
        ptat_vout_min 0.3
        ptat_vout_max 1.0
    }
    # PTAT reference (doc/ptat-analysis.md): ptat_n emitter ratio of Q2 to Q1 in a 5 x 5
    # common-centroid array with ptat_dummies dummies; ptat_r_1n the resistor at iref = 1 nA
    # (Delta-Vbe over the core current, trimmed once at tt, 27 C), scaled as 1/iref;
    # ptat_rho and ptat_rend the res_xhigh_po_0p35 sheet per um and end resistance at tt,
    # 27 C (doc/devdata/ptat_res.tsv); fingers of at most ptat_lfmax um, ptat_rdummy dummy
    # fingers; wp/lp the PMOS mirror (pfet_01v8_lvt), wpc/lpc their self-cascodes, wn/ln the
    # NMOS forcing pair (nfet_01v8), wnc/lnc its self-cascodes (nfet_01v8_lvt); wst/lst the
    # start-up pull-down, wsk/lsk its thick-oxide reset; ptat_cs the kick MIM's side, um;
    # ptat_vout the output's voltage in the benches of the reference alone (the IREF pin's
    # cascode diode), ptat_vout_min/max the range its output-voltage sweep covers, V.
    # Stock inverter sizes the OTA demonstrator may use (an inv_k counts as k unit loads)
    variable ota_sizes {1 2 4 6 8 12 16}
}

#---- Engineering notation ----
# Accepts 1n, 2.5p, 4u, 1e-9, 16, 4um; returns a double or raises an error.
proc tubias::parse_eng {text} {
    set t [string trim $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)$} $t -> num suffix]} {
        error "not a number"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set s [string tolower $suffix]
    # strip a trailing unit letter (A, F, m for metres after a prefix, V)
    foreach unit {a f m v} {
        if {[string length $s] > 1 && [string index $s end] eq $unit && [dict exists $scale [string range $s 0 end-1]]} {
            set s [string range $s 0 end-1]
            break
        }
    }
    if {$s eq ""} { return [expr {double($num)}] }
    if {$s eq "meg"} { return [expr {$num * 1e6}] }
    if {[dict exists $scale $s]} { return [expr {$num * [dict get $scale $s]}] }
    error "unknown suffix '$suffix'"
}

proc tubias::fmt_eng {value {unit ""}} {
    if {$value == 0} { return "0$unit" }
    foreach {p s} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $p * 1000 * (1 - 1e-9)} {
            return "[format %g [expr {$value / $p}]]$s$unit"
        }
    }
    return "[format %g $value]$unit"
}

#---- Validation: one sentence naming parameter, value and range ----
proc tubias::check_user {args_dict} {
    variable user
    set out {}
    foreach name [dict keys $user] {
        set spec [dict get $user $name]
        set unit [dict get $spec unit]
        set range "[fmt_eng [dict get $spec min] $unit] to [fmt_eng [dict get $spec max] $unit]"
        if {![dict exists $args_dict $name]} {
            error "tubias: parameter '$name' ([dict get $spec what]) is missing; allowed range $range."
        }
        set raw [dict get $args_dict $name]
        if {[catch {parse_eng $raw} v]} {
            error "tubias: parameter '$name' = '$raw' is not a number; allowed range $range."
        }
        if {[dict exists $spec integer]} {
            if {$v != floor($v)} {
                error "tubias: parameter '$name' = '$raw' is not an integer; allowed range $range."
            }
            set v [expr {int($v)}]
        }
        if {$v <= 0} {
            error "tubias: parameter '$name' = '$raw' must be positive; allowed range $range."
        }
        if {$v < [dict get $spec min] * (1 - 1e-9) || $v > [dict get $spec max] * (1 + 1e-9)} {
            error "tubias: parameter '$name' = '$raw' is out of range; allowed range $range."
        }
        dict set out $name $v
    }
    # The loop's crossover and its start-up slew both scale with Iref/Cmiller (the error
    # amplifier's tail is a fixed fraction of Iref): hand analysis section 6 and 10.
    variable ratio
    set lo [expr {[dict get $ratio min] * [dict get $out iref]}]
    set hi [expr {[dict get $ratio max] * [dict get $out iref]}]
    set c [dict get $out cmiller]
    if {$c < $lo * (1 - 1e-9) || $c > $hi * (1 + 1e-9)} {
        error "tubias: parameter 'cmiller' = '[dict get $args_dict cmiller]' does not suit iref = '[dict get $args_dict iref]' ([dict get $ratio why]); allowed range for this iref [fmt_eng [expr {max($lo, [dict get $user cmiller min])}] F] to [fmt_eng [expr {min($hi, [dict get $user cmiller max])}] F]."
    }
    # name: safe as a SPICE/Magic cell name and as a file name
    if {[dict exists $args_dict name] && ![regexp {^[A-Za-z_][A-Za-z0-9_]{0,63}$} [dict get $args_dict name]]} {
        error "tubias: parameter 'name' = '[string map {\n \\n \r \\r \t \\t} [dict get $args_dict name]]' is not a safe cell name; accepted: a letter or underscore, then up to 63 letters, digits or underscores."
    }
    # layout: yes (default) draws the Magic layout with the views; no leaves it out
    if {[dict exists $args_dict layout] && [dict get $args_dict layout] ni {yes no}} {
        error "tubias: parameter 'layout' = '[string map {\n \\n} [dict get $args_dict layout]]' is neither yes nor no; accepted: yes (draw the Magic layout, the default) or no."
    }
    # ota: the OTA demonstrator's cell, one of the stock inverter sizes
    variable ota_sizes
    if {[dict exists $args_dict ota]} {
        set o [dict get $args_dict ota]
        if {![regexp {^inv_([0-9]+)$} $o -> k] || $k ni $ota_sizes} {
            error "tubias: parameter 'ota' = '[string map {\n \\n \r \\r \t \\t} $o]' is not a stock inverter of the OTA demonstrator; accepted: [join [lmap k $ota_sizes {expr {"inv_$k"}}] {, }]."
        }
        dict set out ota_k $k
    }
    # the decoupling, and so the area, grows with the pass current
    variable pass_max
    variable design
    set k [expr {[dict exists $out ota_k] ? [dict get $out ota_k] : [dict get $design ota_k]}]
    set ip [expr {(max([dict get $out nload] + 5 * $k, [dict get $design bleed_units]) + [dict get $design replica_mp]) * [dict get $out iref]}]
    if {$ip > $pass_max * (1 + 1e-9)} {
        set nmax [expr {int(floor($pass_max / [dict get $out iref] + 1e-9)) - 5 * $k - [dict get $design replica_mp]}]
        if {$nmax < [dict get $user nload min]} { set nmax 0 }
        error "tubias: parameter 'nload' = '[dict get $args_dict nload]' with iref = '[dict get $args_dict iref]' puts [fmt_eng $ip A] through the VDDctrl pass device (nload + 5 x [expr {$k}] OTA units + [dict get $design replica_mp] replica fingers, times iref); the decoupling this needs must fit the $::tubias::area_max mm² area row, so at most [fmt_eng $pass_max A] is accepted: [expr {$nmax >= 1 ? "allowed range for this iref and OTA cell [dict get $user nload min] to $nmax" : "no nload fits this iref and OTA cell; lower iref or choose a smaller OTA cell"}]."
    }
    foreach name [dict keys $args_dict] {
        if {![dict exists $user $name] && $name ni {out name ota layout}} {
            error "tubias: unknown parameter '$name'; known parameters are [join [dict keys $user] {, }]."
        }
    }
    return $out
}

#---- The design's supply corners: {low V nom V high V} from vdd_nom and vdd_tol ----
# two decimals where they are exact (1.62, 1.80, 1.98), so that the benches' text is stable
proc tubias::supplies {p} {
    set out {}
    foreach {name k} {low -1 nom 0 high 1} {
        set v [expr {[dict get $p vdd_nom] * (1 + $k * [dict get $p vdd_tol])}]
        dict set out $name [expr {abs($v * 100 - round($v * 100)) < 1e-9 ? [format %.2f $v] : [format %.6g $v]}]
    }
    return $out
}

#---- The dict: user values plus everything derived from them ----
proc tubias::params {args_dict} {
    variable design
    set p [check_user $args_dict]
    set p [dict merge $design $p]
    # The error amplifiers' tails: tail_l at the least cmiller/iref, shorter in proportion as
    # cmiller/iref grows, so that the tail current per Miller capacitance, which slews the
    # pass gate back after the rail's start-up overshoot, and with it the loop's crossover,
    # stay those of the least ratio (hand analysis section 6); on the 10 nm step
    variable ratio
    set r [expr {[dict get $ratio min] * [dict get $p iref] / [dict get $p cmiller]}]
    if {$r < 1 - 1e-9} {
        dict set p tail_l [format %.2f [expr {round([dict get $p tail_l] * $r / 0.01) * 0.01}]]
    }
    # The overshoot device MSQ: boostq_m units of boost_w/boost_l in the configurations. Its
    # current does not scale with iref; it slews the pass gate over the Miller capacitor
    # against the tail, which the rule above holds in proportion to the Miller capacitor, and
    # stronger than the configurations' against both it locks the fewest loads' rail in a
    # relaxation cycle with MSP when cold (sf, 0 °C, 1.98 V, the reference's R high). Below the
    # configurations' Miller capacitor it is therefore lengthened as (boostq cc / cmiller)² (in
    # weak inversion its current goes nearly as 1/L), and kw times more for a pass device
    # narrower or wider than the configurations' (wmin to wmax), with which the cycle starts
    # at a weaker MSQ; never shortened. The cycle needs a lightly loaded rail: from boostq units
    # unit loads on (the pair's own bring every rail to bleed_units) it was not seen with MSQ at
    # boost_l, and there the longer MSQ only slows the recovery, so it stays at boost_l (hand
    # analysis section 6). On the 10 nm step, and in the dict only where it differs from boost_l
    variable boostq
    set k [expr {pow([dict get $boostq cc] / [dict get $p cmiller], 2)}]
    if {[dict get $p wpass] < [dict get $boostq wmin] * (1 - 1e-9) || [dict get $p wpass] > [dict get $boostq wmax] * (1 + 1e-9)} {
        set k [expr {$k * [dict get $boostq kw]}]
    }
    if {max([dict get $p nload] + 5 * [dict get $p ota_k], [dict get $p bleed_units]) >= [dict get $boostq units]} { set k 1 }
    if {$k > 1 + 1e-9} {
        dict set p boostq_l [format %.2f [expr {round([dict get $p boost_l] * $k / 0.01) * 0.01}]]
    }
    # MIM Miller capacitor: MF equal squares no larger than mim_unit_max on a side.
    set ca [dict get $p mim_ca]
    set dw [dict get $p mim_dw]
    set umax [expr {$ca * pow([dict get $p mim_unit_max] + $dw, 2)}]
    set nu [expr {int(ceil([dict get $p cmiller] / $umax - 1e-9))}]
    set side [expr {sqrt([dict get $p cmiller] / $nu / $ca) - $dw}]
    # on twice the 5 nm manufacturing grid: the kit's generator draws the cell centred on
    # its origin, and a side of an odd number of grid steps would come out a step larger
    set side [expr {round($side / 0.01) * 0.01}]
    dict set p mim_mf $nu
    dict set p mim_side [format %.2f $side]
    dict set p cmiller_drawn [expr {$nu * $ca * pow($side + $dw, 2)}]
    dict set p vdd_low [dict get [supplies $p] low]
    dict set p vdd_high [dict get [supplies $p] high]
    # the pass devices' width as the layout draws it: the width nearest wpass that splits into
    # nf = ceil(W / 2 um) equal fingers, each a whole number of 10 nm (lib/tubias/layout.tcl,
    # drawable_width), so that schematic, layout and finger check carry one figure
    dict set p wpass_um [lay::drawable_width [expr {[dict get $p wpass] * 1e6}]]
    # The OTA demonstrator's load: 1 pF per unit of cell size, so that an inv_k OTA has the
    # bandwidth and phase margin of an inv_1 one and only its matching changes
    dict set p ota_load [expr {[dict get $p ota_cl] * [dict get $p ota_k]}]
    # Current of the PMOS pass device: N loads, the OTA's five cells (inv_k = k units),
    # the VDDctrl replica. Its transconductance sets the decoupling VDDctrl needs to
    # reject global ripple at 100 kHz (hand analysis section 7).
    # the pair's own unit loads: up to bleed_units with the user's loads and the OTA's
    dict set p bleed_m [expr {max(0, [dict get $p bleed_units] - [dict get $p nload] - 5 * [dict get $p ota_k])}]
    set units [expr {[dict get $p nload] + 5 * [dict get $p ota_k] + [dict get $p bleed_m] + [dict get $p replica_mp]}]
    dict set p pass_units $units
    # The pass devices follow the largest current the block draws: the pair fed by the PTAT
    # reference at fs, 80 °C with R low, ptat_imax times its typical current. A device whose
    # W/L is large for that current sits deep in weak inversion, where its gm/Id, and with it
    # the global ripple it drives into VDDctrl at 100 kHz, is at its largest (hand analysis
    # section 7): L is the shortest, pass_l_min, or as long as holds W/L to pass_wl_na per nA
    # of that current, on the 10 nm step, rounded up
    set imax [expr {$units * [dict get $p iref] * [dict get $p ptat_imax]}]
    set lw [expr {[dict get $p wpass_um] / ([dict get $p pass_wl_na] * $imax * 1e9)}]
    dict set p pass_l [format %.2f [expr {max([dict get $p pass_l_min], ceil($lw / 0.01 - 1e-6) * 0.01)}]]
    # The decoupling: thin-oxide MOS capacitors in decap_side squares, decap_per_a per unit of
    # the typical pass current, and MIM capacitors over them of the Miller arrays' square
    # (VDDctrl on the top plate, VSS on the bottom) covering decap_mim_r of their gate area:
    # MIM sits on met3/met4 above the devices and, that far, takes no area of its own (hand
    # analysis section 7: the rejection at the largest current, and what the area row leaves)
    set cdec [expr {[dict get $p decap_per_a] * $units * [dict get $p iref]}]
    set side2 [expr {pow([dict get $p decap_side], 2)}]
    set cu [expr {[dict get $p decap_ca] * $side2}]
    # the count, rounded up to one whose m x W the layout splits into equal fingers of the
    # 10 nm step (lib/tubias/layout.tcl, fingers): any count of 8 um cells does today
    set m [expr {int(ceil($cdec / $cu - 1e-9))}]
    set m0 $m
    while {[catch {lay::fingers [expr {[dict get $p decap_side] * $m}] capfin_wmax}]} {
        if {[incr m] > 2 * $m0} { error "tubias: no count of [dict get $p decap_side] um decoupling cells from $m0 to [expr {2 * $m0}] splits into equal fingers the layout draws" }
    }
    dict set p decap_m $m
    # the MIM squares over it: at most decap_mim_r of its gate area (decap_mim_max); the
    # generator draws fewer where the pair would otherwise exceed the area row (tubias.tcl,
    # decoupling_mim), and the design holds what it draws (decap_mim_mf)
    dict set p decap_mim_max [expr {int(floor([dict get $p decap_mim_r] * [dict get $p decap_m] * $side2 / pow([dict get $p mim_side] + $dw, 2) + 1e-9))}]
    set p [decap_mim $p [dict get $p decap_mim_max]]
    # PTAT reference: the resistor for 8 x iref at 27 C, in equal fingers of a length on
    # twice the 5 nm grid (the generator centres each finger on its origin) and, its end
    # resistance included, of at most ptat_lfmax
    set r [expr {[dict get $p ptat_r_1n] * 1e-9 / [dict get $p iref]}]
    set nf [expr {int(ceil($r / ([dict get $p ptat_rho] * [dict get $p ptat_lfmax] + [dict get $p ptat_rend]) - 1e-9))}]
    set lf [expr {($r / $nf - [dict get $p ptat_rend]) / [dict get $p ptat_rho]}]
    dict set p ptat_nf $nf
    dict set p ptat_lf [format %.2f [expr {round($lf / 0.01) * 0.01}]]
    dict set p ptat_r [expr {$nf * ([dict get $p ptat_rho] * [dict get $p ptat_lf] + [dict get $p ptat_rend])}]
    if {[dict exists $args_dict name]} {
        dict set p name [dict get $args_dict name]
    } else {
        dict set p name "tubias_n[dict get $p nload]"
    }
    return $p
}

# The design P with N MIM squares over its MOS decoupling (decap_mim_mf, and the capacitance
# of the whole decoupling, decap_c)
proc tubias::decap_mim {p n} {
    set ca [dict get $p mim_ca]
    set cu [expr {[dict get $p decap_ca] * pow([dict get $p decap_side], 2)}]
    dict set p decap_mim_mf $n
    dict set p decap_c [expr {[dict get $p decap_m] * $cu + $n * $ca * pow([dict get $p mim_side] + [dict get $p mim_dw], 2)}]
    return $p
}

# Whether the generator accepts a call: "" or its refusal's sentence. AREA 1: the area row too,
# as the generator decides it before drawing (area.tcl: the screen, then the search on the pair
# without MIM over its decoupling, the least the generator draws; 6 to 20 s); AREA 0: the
# ranges, the ratio and the pass current alone, at once
proc tubias::accepts {args_dict {area 1}} {
    if {[catch {params $args_dict} p]} { return $p }
    if {$area && [catch {area_screen_decide [decap_mim $p 0]; area_decide [decap_mim $p 0]} msg]} { return $msg }
    return ""
}
