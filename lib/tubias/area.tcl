# tubias: the pair's drawn area, known before it is drawn (pure Tcl, no Magic).
#
# The layout engine (layout.tcl) plans the pair from its device list and the geometry of
# the unit cells that the kit's generators draw (magic::gencell, read back from the saved
# cells); its planning procs are pure. This file gives those unit cells in closed form
# (unit_form, mim_form: every coordinate plan_cell reads, as mos_geometry and mim_geometry
# return it), so that the engine's own search (best_cell) runs in tclsh on the device list
# alone and returns the pair that Magic would draw: the same choice, the same bounding box.
#
#   tubias::pair_area P        -> dict area (mm², as layout.manifest's pair_area_mm2) and
#                                 choice ({wt UM spare 0|1}: the device-column width and form)
#   tubias::pair_area_screen P -> the quick estimate (mm²): seven of the search's planning runs
#
# The search's planning runs size the cell only (layout.tcl plan_cell, DRY: each block's size and
# tracks, no shape), and each block is planned once a search; the drawing plans its choice whole.
# On the fixture's 100 calls (tests/cases/pair_area.tsv) the search took 6 to 20 s a call, 12.0 s
# the median, where planning every shape of every run it took 12 to 54 s (27.9 s the median), and
# chose the same width, form and area on every call (README, "On a fresh machine", names the run).
# The generator (area_screen_decide, area_decide) first refuses a call whose quick estimate is over
# the area row by more than the screen's margin, in a fraction of a second; then runs the search,
# refuses a pair over the row, and hands the search's choice to the drawing (tubias::draw_layout),
# which checks in Magic that every unit cell the kit's generator drew is the closed form's and
# draws that choice: the drawn pair is the estimate, to the last digit. The drawn check after the
# layout stays as a last guard.

namespace eval tubias::lay {
    # The unit cells of the kit's generators in closed form, in nanometres. A MOS cell of nf
    # fingers of width W and length L (nf 1, guard 0, topc 1, botc 0, as unit_infos asks):
    # the fingers stand mos_pitch + L apart, x centred on 0; the stripes are mos_sd wide,
    # centred on the finger boundaries; a gate pad is L - 2 mos_gate_in wide, at least
    # mos_gate_min, centred on its finger; the cell ends mos_end beyond the outer stripes'
    # centres. Along y (W centred on 0), per well of the device kind (the p-channel cell is
    # taller by its n-well's enclosure): bbox from -W/2 - lo to W/2 + hi, gate pad from
    # W/2 + g0 to W/2 + g1, stripes from -W/2 - sd to W/2 - sd. A MIM cell of side w by l
    # (x by y), centred on 0: bbox (= its met3) w/2 + mim_bx, l/2 + mim_by beyond the centre;
    # the top plate from -(w/2 + mim_tx0) to w/2 - mim_tx1, l/2 - mim_ty; the bottom-plate stub
    # from w/2 + mim_sx0 to w/2 + mim_sx1, l/2 + mim_sy; the mimcap layer from -(w/2 + mim_cx)
    # to w/2 - mim_cx, l/2. A coordinate off the 5 nm grid (W/2 of an odd number of grid
    # steps) is rounded away from 0, as the generator rounds it. Read from cells the kit's
    # generator drew (nfet, nfet_lvt, pfet, pfet_hvt: W 0.42 to 2 um and 20 to 26 um, L 0.15
    # to 20 um, nf 1 to 12; MIM 2 to 25 um, square and not); tests/test_area.tcl holds them to
    # the generator, and every drawing that takes the search's choice checks them (build).
    variable forms {
        mos_pitch    {290 "finger pitch beyond L: a source/drain stripe and its gate clearances"}
        mos_sd       {230 "source/drain met1 stripe width"}
        mos_gate_in  {20  "gate pad inside the gate's ends, each side"}
        mos_gate_min {290 "narrowest gate pad (its poly contact)"}
        mos_end      {145 "cell end beyond the outer stripe's centre"}
        mos_y_n      {{285 285 5 235 155} "n-channel cell along W: bbox below and above, gate pad from and to, stripes' offset"}
        mos_y_p      {{310 305 25 255 180} "p-channel cell along W (its n-well enclosure): the same five"}
        mim_bx       {930 "MIM bbox and met3 beyond half the side, along x"}
        mim_by       {200 "MIM bbox and met3 beyond half the side, along y"}
        mim_tx0      {530 "MIM top plate's left end beyond half the side"}
        mim_tx1      {930 "MIM top plate's right end inside half the side"}
        mim_ty       {200 "MIM top plate inside half the side, along y"}
        mim_sx0      {430 "MIM bottom-plate stub from half the side, along x"}
        mim_sx1      {910 "MIM bottom-plate stub to half the side, along x"}
        mim_sy       {140 "MIM bottom-plate stub beyond half the side, along y"}
        mim_cx       {730 "mimcap layer shifted left of the centre by this much"}
    }
    # the device kinds the closed form was read for (others: no estimate)
    variable form_kinds {nfet nfet_lvt pfet pfet_hvt}
}

# a constant of the closed form (nm, or a list of them)
proc tubias::lay::fv {name} {
    variable forms
    return [lindex [dict get $forms $name] 0]
}
# a coordinate (nm, possibly half a grid step off) on the grid, rounded away from 0
proc tubias::lay::gaway {v} {
    set g [r grid]
    set q [expr {double($v) / $g}]
    return [expr {int($q >= 0 ? ceil($q - 1e-9) : floor($q + 1e-9)) * $g}]
}

# The unit cell of KIND, W and L (nm), NF fingers, as mos_geometry returns it from the cell
# the generator draws (bbox G S D Gs SDs)
proc tubias::lay::unit_form {kind w l {nf 1}} {
    variable kinds
    variable form_kinds
    if {$kind ni $form_kinds} { error "tubias: no closed form of the $kind unit cell (the area estimate has those of [join $form_kinds {, }]), so the area row cannot be decided before drawing." }
    lassign [fv mos_y_[dict get $kinds $kind well]] blo bhi g0 g1 sd
    set hw [expr {$w / 2.0}]
    set pitch [expr {$l + [fv mos_pitch]}]
    set x0 [expr {-$nf * $pitch / 2.0}]
    set gh [expr {max($l / 2.0 - [fv mos_gate_in], [fv mos_gate_min] / 2.0)}]
    set hs [expr {[fv mos_sd] / 2.0}]
    set sy0 [gaway [expr {-$hw - $sd}]]; set sy1 [gaway [expr {$hw - $sd}]]
    set gy0 [gaway [expr {$hw + $g0}]]; set gy1 [gaway [expr {$hw + $g1}]]
    set sds {}; set gs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$x0 + $i * $pitch}]
        lappend sds [list [gaway [expr {$c - $hs}]] $sy0 [gaway [expr {$c + $hs}]] $sy1]
        if {$i < $nf} {
            set m [expr {$c + $pitch / 2.0}]
            lappend gs [list [gaway [expr {$m - $gh}]] $gy0 [gaway [expr {$m + $gh}]] $gy1]
        }
    }
    set bx [gaway [expr {-$x0 + [fv mos_end]}]]
    return [dict create bbox [list [expr {-$bx}] [gaway [expr {-$hw - $blo}]] $bx [gaway [expr {$hw + $bhi}]]] \
                G [lindex $gs 0] S [lindex $sds 0] D [lindex $sds 1] Gs $gs SDs $sds]
}

# The MIM cell of side W by L (nm), as mim_geometry returns it (bbox top stub m3 mimcap)
proc tubias::lay::mim_form {w l} {
    set hx [expr {$w / 2.0}]; set hy [expr {$l / 2.0}]
    set bb [list [gaway [expr {-$hx - [fv mim_bx]}]] [gaway [expr {-$hy - [fv mim_by]}]] [gaway [expr {$hx + [fv mim_bx]}]] [gaway [expr {$hy + [fv mim_by]}]]]
    return [dict create bbox $bb \
                top [list [gaway [expr {-$hx - [fv mim_tx0]}]] [gaway [expr {-$hy + [fv mim_ty]}]] [gaway [expr {$hx - [fv mim_tx1]}]] [gaway [expr {$hy - [fv mim_ty]}]]] \
                stub [list [gaway [expr {$hx + [fv mim_sx0]}]] [gaway [expr {-$hy - [fv mim_sy]}]] [gaway [expr {$hx + [fv mim_sx1]}]] [gaway [expr {$hy + [fv mim_sy]}]]] \
                m3 $bb \
                mimcap [list [gaway [expr {-$hx - [fv mim_cx]}]] [gaway [expr {-$hy}]] [gaway [expr {$hx - [fv mim_cx]}]] [gaway $hy]]]
}

# The unit geometries of a cell's groups and MIMs in closed form, keyed as unit_infos and
# cap_infos key them (a MOS capacitor's multi-finger cells too); cell: the generator's cell
# name where Magic gives one (here none: the planning does not read it)
proc tubias::lay::form_infos {groups caps} {
    set infos {}
    foreach g $groups {
        set key [dict get $g key]
        if {[dict exists $infos $key]} { continue }
        dict set infos $key [dict replace [unit_form [dict get $g kind] [dict get $g w] [dict get $g l]] cell form]
        if {[dict get $g quiet]} {
            for {set nf 2} {$nf <= min([llength [dict get $g units]], [rv capnf_max])} {incr nf} {
                dict set infos [concat $key $nf] [dict replace [unit_form [dict get $g kind] [dict get $g w] [dict get $g l] $nf] cell form]
            }
        }
    }
    set capinfo {}
    foreach c $caps {
        lassign $c - - - w l
        if {![dict exists $capinfo [list $w $l]]} { dict set capinfo [list $w $l] [dict replace [mim_form $w $l] cell form] }
    }
    return [list $infos $capinfo]
}

# In Magic, before a choice made in tclsh is drawn: every unit cell the generator drew must be
# the closed form's, or the choice is not the one this drawing would make
proc tubias::lay::check_forms {groups caps infos capinfo} {
    lassign [form_infos $groups $caps] finfos fcapinfo
    foreach {what drawn form} [list "unit cell" $infos $finfos "MIM cell" $capinfo $fcapinfo] {
        dict for {key f} $form {
            set d [dict remove [dict get $drawn $key] cell]
            foreach k [dict keys $d] {
                if {[dict get $d $k] ne [dict get $f $k]} {
                    error "tubias layout: the $what $key of the kit's generator has $k [dict get $d $k] nm, its closed form (area.tcl) [dict get $f $k] nm; the area estimate's choice cannot be drawn"
                }
            }
        }
    }
}

#---- The pair's area from its device list ----

# the pair's groups, MIMs, unit geometries and pins
proc tubias::pair_plan_input {p} {
    set pair [pair_circuit $p]
    lassign [lay::expand $pair] groups caps
    lassign [lay::form_infos $groups $caps] infos capinfo
    return [list $groups $caps $infos $capinfo [dict get $pair pins]]
}

# The area of the pair as Magic draws it: the engine's own search on the closed forms
proc tubias::pair_area {p} {
    lassign [pair_plan_input $p] groups caps infos capinfo pins
    set plan [lay::best_cell $groups $caps $infos $capinfo $pins]
    lassign [dict get $plan bbox] x0 y0 x1 y1
    return [dict create area [format %.6f [expr {($x1 - $x0) * ($y1 - $y0) / 1e12}]] choice [dict get $plan choice]]
}

#---- The quick screen ----
namespace eval tubias {
    # The screen: the lean form's (spare 0) planning runs at seven device-column widths (um),
    # the least of their areas. A pair over the area row is drawn in the lean form (best_cell),
    # at the width whose planning run is least, and on every call of the fixture
    # (tests/cases/pair_area.tsv) its drawn area was not below that run's. The seven are the
    # widths the fixture's pairs were drawn at most often (one, two or three MIM columns to a
    # tier): 83 of its 100 calls at 9d1c7ee. Where the search found a width the seven miss, the
    # screen exceeded the drawn area by 0.000327 mm² at most. History: on the fixture of f82d554
    # the first four alone exceeded it by 0.000827 mm², refusing a call of three MIM columns that
    # fits the row (hence 65.38); with the amplifiers' tails shortened as cmiller/iref grows
    # (params), two pairs of the fixture of 9d1c7ee at 6.5 and 7 pF were drawn at 69.38 and
    # 93.38 um, which the five then in use missed by 0.0013 and 0.0008 mm² (hence the last two).
    # Margin (mm²): how far over the row the screen must be to refuse; tests/test_area.tcl holds
    # the screen to it on every fixture call.
    variable area_screen {wt {39.38 43.38 65.38 68.38 69.38 92.38 93.38} margin 0.0005}
}

# The quick estimate of the pair's area (mm²): the least of the screen's planning runs
proc tubias::pair_area_screen {p} {
    variable area_screen
    lassign [pair_plan_input $p] groups caps infos capinfo pins
    set wts [lmap w [dict get $area_screen wt] {expr {int(round($w * 1000))}}]
    return [tcl::mathfunc::min {*}[lay::dry_areas $groups $caps $infos $capinfo $pins 0 $wts]]
}

#---- The generator's decision ----
# the call as the refusals name it
proc tubias::area_call_text {p} {
    return "iref = [fmt_eng [dict get $p iref] A], nload = [dict get $p nload], wpass = [fmt_eng [dict get $p wpass] m], cmiller = [fmt_eng [dict get $p cmiller] F], ota = inv_[dict get $p ota_k]"
}
proc tubias::area_lower {} {
    return "lower cmiller, or the current through the VDDctrl pass device (nload, iref, a smaller OTA cell)"
}

# Refuses, in a fraction of a second, a call whose quick estimate is over the area row
# (tubias::area_max) by more than the screen's margin
proc tubias::area_screen_decide {p} {
    variable area_max
    variable area_screen
    set m [dict get $area_screen margin]
    # in whole µm², as the sentence prints the estimate (mm² to six decimals)
    set s [expr {round([pair_area_screen $p] * 1e6)}]
    if {$s > round(($area_max + $m) * 1e6)} {
        refuse "the pair for [area_call_text $p] is estimated before drawing at [format %.6f [expr {$s / 1e6}]] mm², over the $area_max mm² area row by more than the estimate's margin of $m mm²; [area_lower]."
    }
    return [format %.6f [expr {$s / 1e6}]]
}

# Refuses a call whose pair, as the layout engine plans it, is over the area row; returns
# the search's choice, which the drawing takes
proc tubias::area_decide {p} {
    variable area_max
    set a [pair_area $p]
    if {[dict get $a area] > $area_max} {
        refuse "the pair for [area_call_text $p] would be drawn at [dict get $a area] mm² (its layout planned before drawing), over the $area_max mm² area row; [area_lower]."
    }
    return [dict get $a choice]
}

# The MIM squares over the MOS decoupling that the area row leaves room for: all of them
# (decap_mim_max) when the pair they make is within the row; else the most the quick screen
# finds within it (a bisection on their count), held by the search and lowered one at a time
# while the search finds the pair over the row; none where even the pair without them is over
# the row, which is then refused (area_decide). Returns {P choice}: the design with its count,
# the search's choice for the drawing. The pair grows with the squares only where the layout's
# MIM column has no room for them, so most calls take one search (hand analysis section 7).
proc tubias::decoupling_mim {p} {
    variable area_max
    set hi [dict get $p decap_mim_max]
    set a [pair_area [decap_mim $p $hi]]
    if {[dict get $a area] <= $area_max} { return [list [decap_mim $p $hi] [dict get $a choice]] }
    set lo 0
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[pair_area_screen [decap_mim $p $mid]] <= $area_max} { set lo $mid } else { set hi $mid }
    }
    for {set n $lo} {$n > 0} {incr n -1} {
        set a [pair_area [decap_mim $p $n]]
        if {[dict get $a area] <= $area_max} { return [list [decap_mim $p $n] [dict get $a choice]] }
    }
    set p0 [decap_mim $p 0]
    return [list $p0 [area_decide $p0]]
}
