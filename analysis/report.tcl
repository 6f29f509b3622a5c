#!/usr/bin/env tclsh
# Fill the generated tables and figures of doc/hand-analysis.md from the device data.
#   report.tcl DOC DEVDATA_DIR [OUT]
# In DOC, <!--t:NAME-->...<!--/t--> holds a generated table and <!--v:NAME-->...<!--/v-->
# a generated figure; everything between the markers is rewritten, nothing else.
# With OUT the result goes there (the test compares it with DOC).
# Read as UTF-8 whatever the locale: without one, Tcl reads a script, its arguments, the files
# it opens and its pipes as ISO 8859-1, and the limits' signs (>=, <=, +/-) or a folder's name
# would not be what they are (the arguments decoded again, the script run again as UTF-8 from
# here; the lines above are ASCII)
if {[encoding system] ne "utf-8"} { if {[info exists ::argv]} { set ::argv [encoding convertfrom utf-8 [encoding convertto [encoding system] $::argv]] }; encoding system utf-8; return [uplevel #0 [list source -encoding utf-8 [info script]]] }
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require tubias

namespace import tubias::slurp tubias::spit tubias::read_tsv

lassign $argv docpath devdir outpath
if {$outpath eq ""} { set outpath $docpath }

#---- the device data ----
set rep [read_tsv [file join $devdir replica.tsv]]
set nu  [read_tsv [file join $devdir newuser.tsv]]
proc rows_at {iref} {
    global rep
    return [lmap r $rep {expr {abs([dict get $r iref] / $iref - 1) < 1e-3 ? $r : [continue]}}]
}
proc row_at {corner temp iref} {
    foreach r [rows_at $iref] {
        if {[dict get $r corner] eq $corner && [dict get $r temp] == $temp} { return $r }
    }
    error "no device data for $corner $temp $iref"
}

#---- design constants, from the generator's own dict ----
set D $tubias::design
set Mn     [dict get $D replica_mn]
set Mp     [dict get $D replica_mp]
set kn     [dict get $D mirror_k]
set kp     [dict get $D mirror_kp]
set h      0.1    ;# pass-device headroom per rail, V (about 4 kT/q plus margin: out of deep triode)
set vlow   1.62   ;# global supply at -10 %
set vref   [dict get $D vref]
# each tail is two devices in series (twice the length)
set tailr  [expr {(double([dict get $D tail_w]) / (2 * [dict get $D tail_l])) / (double([dict get $D mir_wn]) / [dict get $D mir_ln])}]
set iu     1e-9
# the configurations of the first release, as configs/*.args give them
set configs {}
foreach f [lsort -dictionary [glob [file join $here .. configs *.args]]] {
    set a {}
    foreach {k v} [string trim [slurp $f]] { dict set a [string range $k 2 end] $v }
    lappend configs $a
}
set configs [lsort -command {apply {{a b} {expr {[dict get $a nload] - [dict get $b nload]}}}} $configs]
# capacitances the estimates assume (fF): replica drain node, per inverter on a rail,
# per replica source, per micrometre of pass-device drain
set cx_f   15
set cinv_f 2
set crep_f 0.5
set cpd_f  0.5

#---- helpers ----
proc f {fmt v} { return [format $fmt $v] }
proc table {head rows} {
    set out "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append out "| [join $r { | }] |\n" }
    return $out
}
set T {}
set V {}

#---- replica data at 1 nA ----
set rows {}
set kbs {}
set spans {}
foreach r [rows_at $iu] {
    set vn [dict get $r vgs_n]
    set vp [dict get $r vgs_p_hvt]
    set gmp [dict get $r gm_p_hvt]; set gdsp [dict get $r gds_p_hvt]; set gmbp [dict get $r gmb_p_hvt]
    set kb [expr {$gmbp / ($gmp + $gmbp + $gdsp)}]
    lappend kbs $kb
    lappend spans [expr {$vn + $vp}]
    lappend rows [list [dict get $r corner] [dict get $r temp] [f %.3f $vn] [f %.3f $vp] [f %.3f [expr {$vn + $vp}]] \
        [f %.1f [expr {[dict get $r gm_n] / $iu}]] [f %.1f [expr {$gmp / $iu}]] \
        [f %.1f [expr {($gmp + $gmbp) / $gdsp}]] [f %.3f $kb] [f %.1f [expr {-20 * log10($kb)}]]]
}
dict set T replica1n [table {corner "T (°C)" "Vgs,n (V)" "\|Vgs,p\| hvt (V)" "span (V)" "gm/Id n (1/V)" "gm/Id p (1/V)" "(gm+gmb)/gds p" "body factor k_b" "−20·log k_b (dB)"} $rows]
dict set V kb_min [f %.2f [tcl::mathfunc::min {*}$kbs]]
dict set V kb_max [f %.2f [tcl::mathfunc::max {*}$kbs]]
dict set V rejdc_min [f %.1f [expr {-20 * log10([tcl::mathfunc::max {*}$kbs])}]]
dict set V rejdc_max [f %.1f [expr {-20 * log10([tcl::mathfunc::min {*}$kbs])}]]
dict set V span1n_max [f %.2f [tcl::mathfunc::max {*}$spans]]

#---- replica type: the load current when each PMOS replica sets VDDctrl ----
set rows {}
set hv {}
set rg {}
foreach r [rows_at $iu] {
    lappend hv [expr {[dict get $r iinv_hvt_rails] / $iu}]
    lappend rg [expr {[dict get $r iinv_reg_rails] / $iu}]
    lappend rows [list [dict get $r corner] [dict get $r temp] [f %.3f [expr {[dict get $r iinv_hvt_rails] * 1e9}]] [f %.3f [expr {[dict get $r iinv_reg_rails] * 1e9}]]]
}
dict set T replica_type [table {corner "T (°C)" "inv_1 current, pfet_01v8_hvt replica (nA)" "inv_1 current, pfet_01v8 replica (nA)"} $rows]
dict set V hvt_err [f %.1f [expr {100 * max(abs([tcl::mathfunc::max {*}$hv] - 1), abs([tcl::mathfunc::min {*}$hv] - 1))}]]
dict set V reg_lo [f %.0f [expr {1000 * [tcl::mathfunc::min {*}$rg]}]]
dict set V reg_hi [f %.0f [expr {1000 * [tcl::mathfunc::max {*}$rg]}]]

#---- supply: what the rails need, and the lowest global supply ----
set rows {}
foreach i {0.25e-9 0.5e-9 1e-9 2e-9 4e-9} {
    set vn [tcl::mathfunc::max {*}[lmap r [rows_at $i] {dict get $r vgs_n}]]
    set vp [tcl::mathfunc::max {*}[lmap r [rows_at $i] {dict get $r vgs_p_hvt}]]
    set sp [tcl::mathfunc::max {*}[lmap r [rows_at $i] {expr {[dict get $r vgs_n] + [dict get $r vgs_p_hvt]}}]]
    set vmin [expr {$vn + $vp + 2 * $h}]
    set lo [expr {$h + $vn}]
    set hi [expr {$vlow - $h - $vp}]
    lappend rows [list [f %.2f [expr {$i * 1e9}]] [f %.3f $vn] [f %.3f $vp] [f %.3f $sp] [f %.2f $vmin] "[f %.2f $lo] to [f %.2f $hi]"]
    if {$i == 1e-9} {
        dict set V vmin_1n [f %.2f $vmin]
        dict set V vref_lo [f %.2f $lo]
        dict set V vref_hi [f %.2f $hi]
        dict set V vgsn_max [f %.3f $vn]
        dict set V vgsp_max [f %.3f $vp]
    }
    if {$i == 4e-9} { dict set V vmin_4n [f %.2f $vmin]; dict set V vref_hi_4n [f %.2f $hi] }
}
dict set T supply [table {"Iref (nA)" "max Vgs,n (V)" "max \|Vgs,p\| (V)" "max span (V)" "lowest supply (V)" "Vref window at 1.62 V (V)"} $rows]

#---- the new user's check ----
set rows {}
foreach r $nu {
    set s [dict get $r span_for_30pA]
    if {$s eq ""} { set s "> 0.80" } else { set s [f %.3f $s] }
    lappend rows [list [dict get $r corner] [dict get $r temp] [f %.1f [expr {[dict get $r i_at_0v9] * 1e12}]] $s]
    if {[dict get $r corner] eq "ss" && [dict get $r temp] == 0} { dict set V nu_ss0 [f %.1f [expr {[dict get $r i_at_0v9] * 1e12}]] }
}
dict set T newuser [table {corner "T (°C)" "current at VPWR 0.9 V (pA)" "VPWR − VGND for 30 pA (V)"} $rows]

#---- current budget of the pair, in units of Iref ----
set branches [list \
    "IREF pin: cascode diode over $kn unit diodes" $kn \
    "PMOS diode, $kp units (fed by $kp NMOS units)" $kp \
    "VDDctrl replica ($Mp fingers)" $Mp \
    "VSSctrl replica ($Mn fingers)" $Mn \
    "VDDctrl error-amplifier tail" $tailr \
    "VSSctrl error-amplifier tail" $tailr \
    "start-up assist devices (off in regulation)" 0 \
    "the pair's own unit loads, with the fewest loads (4 and an inv_1 OTA)" [expr {max(0, [dict get $D bleed_units] - 4 - 5)}]]
set rows {}
set tot 0
foreach {what k} $branches {
    lappend rows [list $what [f %.3g $k] [f %.3g [expr {$k * 1.0}]]]
    set tot [expr {$tot + $k}]
}
lappend rows [list "**total**" "**[f %.1f $tot]**" "**[f %.1f $tot]**"]
dict set T budget [table {branch "× Iref" "nA at Iref = 1 nA"} $rows]
dict set V budget_k [f %.1f $tot]
dict set V iref_max_budget [f %.2f [expr {300.0 / $tot}]]
dict set V bleed_units [dict get $D bleed_units]
dict set V tailr [f %.4g $tailr]
dict set V mn $Mn
dict set V mp $Mp
dict set V kn $kn
dict set V kp $kp

#---- matching: what moves every load together ----
# A self-biased inverter in weak inversion carries I ~ exp((VDDC - VSSC)/((n_n + n_p) UT)):
# its current moves with either rail by S = 1/(1/(gm/Id)_n + 1/(gm/Id)_p), whatever its own
# mismatch. The regulator's share is S times the rails' random error; each error source
# below is a rail error (V), from the kit's mismatch data at tt, 27 C.
set mm {}
foreach r [read_tsv [file join $devdir mismatch.tsv]] { dict set mm [dict get $r tag] [dict get $r sigma_vgs] }
set r27 [row_at tt 27 $iu]
set gin [expr {[dict get $r27 gm_n] / $iu}]
set gip [expr {[dict get $r27 gm_p_hvt] / $iu}]
set S [expr {1.0 / (1.0 / $gin + 1.0 / $gip)}]
set adxp [expr {([dict get $r27 gm_p_hvt] + [dict get $r27 gmb_p_hvt] + [dict get $r27 gds_p_hvt]) / [dict get $r27 gds_p_hvt]}]
set adxn [expr {([dict get $r27 gm_n] + [dict get $r27 gmb_n] + [dict get $r27 gds_n]) / [dict get $r27 gds_n]}]
set rows {}
set vdd2 0
set vss2 0
proc mrow {what rail sv} {
    global rows vdd2 vss2 S
    if {$rail eq "VDDctrl"} { set ::vdd2 [expr {$::vdd2 + $sv * $sv}] } else { set ::vss2 [expr {$::vss2 + $sv * $sv}] }
    lappend rows [list $what $rail [f %.2f [expr {$sv * 1e3}]] [f %.2f [expr {100 * $S * $sv}]]]
}
mrow "VDDctrl replica: $Mp fingers of pfet_01v8_hvt [dict get $D inv_wp]/[dict get $D inv_l]" VDDctrl [expr {[dict get $mm rep_p] / sqrt($Mp)}]
mrow "VSSctrl replica: $Mn fingers of nfet_01v8 [dict get $D inv_wn]/[dict get $D inv_l]" VSSctrl [expr {[dict get $mm rep_n] / sqrt($Mn)}]
set en [expr {$gin * [dict get $mm mir_n]}]
set ep [expr {$gip * [dict get $mm mir_p]}]
mrow "NMOS mirror to the VDDctrl replica ($kn : $Mp units)" VDDctrl [expr {$en * sqrt(1.0 / $kn + 1.0 / $Mp) / $gip}]
mrow "NMOS and PMOS mirrors to the VSSctrl replica ($kn : $kp, $kp : $Mn units)" VSSctrl [expr {sqrt($en * $en * (1.0 / $kn + 1.0 / $kp) + $ep * $ep * (1.0 / $kp + 1.0 / $Mn)) / $gin}]
mrow "VDDctrl amplifier offset (input pair and load) ÷ replica gain [f %.0f $adxp]" VDDctrl [expr {sqrt(2 * pow([dict get $mm ea_in_n], 2) + 2 * pow([dict get $mm ea_ld_p], 2)) / $adxp}]
mrow "VSSctrl amplifier offset (input pair and load) ÷ replica gain [f %.0f $adxn]" VSSctrl [expr {sqrt(2 * pow([dict get $mm ea_in_p], 2) + 2 * pow([dict get $mm ea_ld_n], 2)) / $adxn}]
set share [expr {100 * $S * sqrt($vdd2 + $vss2)}]
lappend rows [list "**both rails**" "" "VDDctrl [f %.2f [expr {sqrt($vdd2) * 1e3}]], VSSctrl [f %.2f [expr {sqrt($vss2) * 1e3}]]" "**[f %.1f $share]**"]
dict set T match [table {"error source" rail "σ of the rail (mV)" "share of the load current σ/µ (%)"} $rows]
set rows {}
dict for {tag sv} $mm {
    foreach r [read_tsv [file join $devdir mismatch.tsv]] {
        if {[dict get $r tag] eq $tag} {
            lappend rows [list $tag [dict get $r device] "[dict get $r w]/[dict get $r l]" [f %.3g [expr {[dict get $r current] * 1e9}]] [f %.2f [expr {$sv * 1e3}]] [f %.1f [expr {100 * ([string match *pfet* [dict get $r device]] ? $gip : $gin) * $sv}]]]
        }
    }
}
dict set T mismatch [table {device kind "W/L (µm)" "current (nA)" "σ(Vgs) (mV)" "σ(I)/I at that Vgs (%)"} $rows]
dict set V sens [f %.1f $S]
dict set V share_est [f %.1f $share]

#---- the decoupling of VDDctrl ----
set dc [read_tsv [file join $devdir decap.tsv]]
set cmin [tcl::mathfunc::min {*}[lmap r $dc {dict get $r c_per_um2_fF}]]
set cmax [tcl::mathfunc::max {*}[lmap r $dc {dict get $r c_per_um2_fF}]]
set rows {}
foreach r $dc { if {[dict get $r vgate] == 1.2 || [dict get $r vgate] == 1.4} { lappend rows [list [dict get $r corner] [dict get $r temp] [dict get $r vgate] [f %.2f [dict get $r c_per_um2_fF]]] } }
dict set T decap_density [table {corner "T (°C)" "gate voltage (V)" "C per gate area (fF/µm²)"} $rows]
dict set V decap_cmin [f %.2f $cmin]
dict set V decap_cmax [f %.2f $cmax]
dict set V decap_ca [f %.1f [expr {[dict get $D decap_ca] * 1e15}]]
dict set V decap_side [dict get $D decap_side]
set gmid_max [tcl::mathfunc::max {*}[lmap r [rows_at $iu] {expr {[dict get $r gm_p_hvt] / $iu}}]]
dict set V gmid_pmax [f %.1f $gmid_max]
set w100 [expr {2 * acos(-1) * 1e5}]
set x [expr {$w100 * [dict get $D decap_per_a] / $gmid_max}]
dict set V decap_x [f %.1f $x]
dict set V decap_per_a [f %.2f [expr {[dict get $D decap_per_a] * 1e3}]]
dict set V rej100_est [f %.1f [expr {20 * log10(hypot(1, $x))}]]

#---- loops: estimates for the three configurations at tt, 27 C, Iref = 1 nA ----
set r [row_at tt 27 $iu]
set gmid_n [expr {[dict get $r gm_n] / $iu}]
set gmid_p [expr {[dict get $r gm_p_hvt] / $iu}]
set adx $adxp
set gm1 [expr {$gmid_n * $tailr / 2 * $iu}]
set gx [expr {$Mp * [dict get $r gds_p_hvt]}]
set px [expr {$gx / ($cx_f * 1e-15)}]
set va 4.0   ;# Early voltage assumed for the amplifier's 1 to 2 um devices in weak inversion, V
set a1 [expr {$gmid_n * $va / 2}]
proc loop_est {cfg {c ""}} {
    global gmid_p Mp iu cinv_f px a1 adx gm1 D
    set p [tubias::params $cfg]
    set n [dict get $p nload]
    if {$c eq ""} { set c [dict get $p cmiller] }
    set wc [expr {$gm1 * $adx / $c}]
    set ipass [expr {[dict get $p pass_units] * $iu}]
    set gmpass [expr {$gmid_p * $ipass}]
    set z [expr {$gmpass / $c}]
    set nu [expr {$n + 5 * [dict get $p ota_k]}]
    set cd [expr {[dict get $p decap_c] + $nu * $cinv_f * 1e-15}]
    # the rail: pass gm and the loads' conductance (a self-biased inverter draws its
    # current's sensitivity to the rail) against the decoupling
    set gl [expr {$nu * $iu * $gmid_p / 2}]
    set p2 [expr {($gmpass + $gl) / $cd}]
    set pm [expr {90 - (atan($wc / $z) + atan($wc / $px) + atan($wc / $p2)) * 180 / acos(-1)}]
    set abd [expr {2.0 * ($nu + $Mp) / $nu}]
    set a0 [expr {20 * log10($adx * $a1 * $abd)}]
    return [dict create wc $wc ipass $ipass gmpass $gmpass z $z cd $cd p2 $p2 pm $pm a0 $a0 decap_m [dict get $p decap_m]]
}
set rows {}
set pms {}
set tp [expr {2 * acos(-1)}]
foreach cfg $configs {
    set e [loop_est $cfg]
    dict with e {}
    lappend pms $pm
    set n [dict get $cfg nload]
    lappend rows [list "$n[expr {[dict exists $cfg ota] ? " ([dict get $cfg ota] OTA)" : ""}]" [f %.1f [expr {[tubias::parse_eng [dict get $cfg cmiller]] * 1e12}]] [f %.1f [expr {$ipass * 1e9}]] [f %.0f $a0] [f %.2f [expr {$wc / $tp / 1e3}]] [f %.1f [expr {$z / $tp / 1e3}]] \
        [f %.0f [expr {$px / $tp / 1e3}]] [f %.1f [expr {$p2 / $tp / 1e3}]] [f %.0f $pm] [f %.1f [expr {$cd * 1e12}]] $decap_m]
}
dict set T loop [table {"loads N" "Cmiller (pF)" "pass current (nA)" "DC loop gain (dB)" "crossover f_c (kHz)" "RHP zero (kHz)" "replica-drain pole (kHz)" "rail pole (kHz)" "PM estimate (°)" "rail C_D (pF)" "decoupling cells"} $rows]
set rows {}
foreach c {1e-12 2e-12 3e-12 4e-12 10e-12} {
    set e [loop_est [lindex $configs 0] $c]
    lappend rows [list [f %.1f [expr {$c * 1e12}]] [f %.2f [expr {[dict get $e wc] / $tp / 1e3}]] [f %.1f [expr {[dict get $e z] / $tp / 1e3}]] [f %.0f [dict get $e pm]]]
}
dict set T loop_cc [table {"Cmiller (pF)" "f_c (kHz)" "RHP zero (kHz)" "PM estimate (°)"} $rows]
dict set V va [f %g $va]
dict set V a1 [f %.0f $a1]
dict set V gm1 [f %.2f [expr {$gm1 * 1e9}]]
dict set V adx [f %.0f $adx]
dict set V fc [f %.2f [expr {$gm1 * $adx / 6e-12 / $tp / 1e3}]]
dict set V pm_est_min [f %.0f [tcl::mathfunc::min {*}$pms]]
dict set V gmid_n [f %.1f $gmid_n]
dict set V gmid_p [f %.1f $gmid_p]

#---- area estimate of the pair ----
set rows {}
set amax 0
foreach cfg $configs {
    set n [dict get $cfg nload]
    set p [tubias::params $cfg]
    set circ [tubias::pair_circuit $p]
    set gate 0
    set mim 0
    set dec 0
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        if {$kind eq "mim"} {
            set mim [expr {$mim + [dict get $prm MF] * pow([dict get $prm W] + 2.0, 2)}]
        } elseif {[string match CD* $name]} {
            set dec [expr {$dec + [dict get $prm m] * ([dict get $prm W] + 1.5) * ([dict get $prm L] + 1.5)}]
        } else {
            # drawn device with diffusion and contacts: (W + 1.5 um) x (L + 1.5 um) per finger
            set gate [expr {$gate + [dict get $prm m] * ([dict get $prm W] + 1.5) * ([dict get $prm L] + 1.5)}]
        }
    }
    set route 2.0   ;# devices and wiring: twice the device boxes
    # the MIM capacitors sit over the decoupling array where it is large enough
    set tot_um [expr {max($mim, $dec) + $route * $gate}]
    set amax [expr {max($amax, $tot_um)}]
    lappend rows [list $n [f %.0f $mim] [f %.0f $dec] [f %.0f [expr {$route * $gate}]] "**[f %.0f $tot_um]** ([f %.4f [expr {$tot_um * 1e-6}]] mm²)"]
}
dict set T area [table {"loads N" "MIM capacitors (µm²)" "decoupling array (µm²)" "other devices with wiring (µm²)" "pair estimate"} $rows]
dict set V area_mm2 [f %.4f [expr {$amax * 1e-6}]]

#---- OTA demonstrator (paper eq. 8-10 with the kit's inverter) ----
set gmi [expr {[dict get $r gm_n] + [dict get $r gm_p_hvt]}]
set gdsi [expr {[dict get $r gds_n] + [dict get $r gds_p_hvt]}]
set a1 [expr {$gmi / (2 * $gdsi)}]
set a2 [expr {$gmi / $gdsi}]
set cl [dict get $D ota_cl]
set gbw [expr {$a1 * $gmi / $cl / 2 / acos(-1)}]
dict set T ota [table {quantity estimate} [list \
    [list "inverter gm = gm,n + gm,p at 1 nA (nS)" [f %.1f [expr {$gmi * 1e9}]]] \
    [list "inverter gds = gds,n + gds,p (nS)" [f %.2f [expr {$gdsi * 1e9}]]] \
    [list "first stage gain ½(1+gm2/gm3)·gm1/(gds1+gds4)" [f %.1f $a1]] \
    [list "second stage gain gm5/gds5" [f %.1f $a2]] \
    [list "DC gain (dB)" [f %.1f [expr {20 * log10($a1 * $a2)}]]] \
    [list "GBW with 1 pF (kHz)" [f %.0f [expr {$gbw / 1e3}]]] \
    [list "supply current, five inverters (nA)" [f %.1f 5.0]] \
    [list "output DC in unity gain" "Vref (every inverter's trip point sits at Vref)"]]]
dict set V ota_gain [f %.0f [expr {20 * log10($a1 * $a2)}]]
dict set V ota_gbw [f %.0f [expr {$gbw / 1e3}]]

#---- the OTA demonstrator against its cell size (analysis/ota_size.tcl) ----
set rows {}
set best ""
foreach r [read_tsv [file join $devdir ota_size.tsv]] {
    set k [dict get $r k]
    lappend rows [list inv_$k $k [dict get $r vos_sigma_mV] [dict get $r vos_sigma_fixed_mV] [f %.1f [expr {[dict get $r vos_sigma_mV] * sqrt($k)}]] [dict get $r load_pF] [dict get $r gbw_kHz] [dict get $r pm_deg] [dict get $r iota_nA] [dict get $r cell_area_um2] [dict get $r nload] [dict get $r iref_nA]]
    if {$best eq "" && [dict get $r vos_sigma_mV] <= 15.8} { set best $k }
}
dict set T ota_size [table {cell "unit loads k" "offset σ, regulated (mV)" "offset σ, fixed rails (mV)" "σ·√k (mV)" "load (pF)" "GBW (kHz)" "phase margin (°)" "OTA current (nA)" "five cells (µm²)" "design: loads N" "design: Iref (nA)"} $rows]
dict set V ota_best [expr {$best eq "" ? "none" : "inv_$best"}]
dict set V ota_runs [dict get [lindex [read_tsv [file join $devdir ota_size.tsv]] 0] mc_runs]

#---- ranges the generator accepts ----
set rows {}
dict for {name spec} $tubias::user {
    set u [dict get $spec unit]
    lappend rows [list $name [dict get $spec what] [tubias::fmt_eng [dict get $spec min] $u] [tubias::fmt_eng [dict get $spec max] $u]]
}
lappend rows [list "cmiller / iref" "Miller capacitor per unit of reference current" \
    "[f %g [expr {[dict get $tubias::ratio min] * 1e3}]] pF/nA" "[f %g [expr {[dict get $tubias::ratio max] * 1e3}]] pF/nA"]
lappend rows [list "(nload + 5·k + [dict get $D replica_mp])·iref" "current of the VDDctrl pass device (k: the OTA's cell inv_k)" "" [tubias::fmt_eng $tubias::pass_max A]]
lappend rows [list "ota" "the OTA demonstrator's cell" "inv_[lindex $tubias::ota_sizes 0]" "inv_[lindex $tubias::ota_sizes end] (stock sizes [join $tubias::ota_sizes {, }])"]
lappend rows [list "pair area" "bounding box of tubias_pair, decided before drawing (lib/tubias/area.tcl)" "" "$tubias::area_max mm²"]
dict set T ranges [table {parameter meaning min max} $rows]

#---- rewrite the markers ----
set doc [slurp $docpath]
foreach {kind store} {t T v V} {
    dict for {name text} [set $store] {
        set re "(<!--$kind:$name-->).*?(<!--/$kind-->)"
        if {![regexp $re $doc]} { continue }
        set body [expr {$kind eq "t" ? "\n$text" : $text}]
        set doc [regsub -all $re $doc "\\1[string map {\\ \\\\ & \\&} $body]\\2"]
    }
}
# a marker in the document that the report does not fill is an error too
foreach {all kind name} [regexp -all -inline {<!--(t|v):(\w+)-->} $doc] {
    if {![dict exists [set [string map {t T v V} $kind]] $name]} { puts stderr "report: unknown marker $kind:$name"; exit 1 }
}
spit $outpath $doc
puts "report: wrote $outpath"
