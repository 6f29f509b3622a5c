# tubias: layout. One engine draws every block from the same device lists that
# write the schematics (tubias::pair_circuit, ota_circuit, top_circuit, ptat_circuit,
# top_ptat_circuit).
#
#   tubias::layout_script P    -> text of a Magic Tcl script (pure; no file I/O here)
#
# The script, run by Magic in an empty folder, generates one unit cell per
# (device kind, finger width, L) with the kit's generators (magic::gencell
# sky130::...), reads the terminals of each from its saved .mag, and then places
# and routes with the procs of namespace tubias::lay, which this file defines and
# the script carries verbatim. It writes tubias_pair.mag, tubias_ota.mag,
# tubias_top.mag, tubias_ptat.mag, tubias_top_ptat.mag, the generated device cells,
# and layout.manifest (geometry facts for the runner and the tests). Stock cells
# (standard cells, the kit's fixed PNP cell) are used by reference.
#
# The scheme (simple, and the same for any device list):
#  * a transistor of m parallel devices of width W is m*nf unit fingers (nf > 1
#    only when W exceeds the widest finger, rule fin_wmax; every finger, gate length,
#    MIM side and resistor length a whole number of twice the grid, or an error:
#    fingers, drawable); units of the same
#    (kind, finger W, L, body net) form one group, drawn as an array (block)
#    of rows with a guard ring (p-tap, or n-tap in an n-well). Units of
#    different devices in a group are interleaved so that every device's
#    centroid sits near the middle (matching of mirrors, replicas, pairs).
#  * a MOS capacitor (source = drain = body) has no current to match: its m x W
#    is redrawn as equal fingers up to capfin_wmax wide, nf to a generated cell
#    (shared source/drain), one cell to a row.
#  * groups whose units fit in one row share one ring per well and body (a
#    mixed block, tallest units first).
#  * met2 tracks run over the cells where the source/drain stripes leave room
#    (a via1 on the stripe; a gate drop between the stripes when L allows);
#    the other terminals drop on met1 to channels between the rows. Every other
#    row is flipped, so that two rows face each other with the same kind of
#    terminal and share a track.
#  * blocks are stacked in one column, those of one well and body next to each
#    other sharing the ring side between them (and the n-well); a bus of vertical
#    met3 columns, one per net (nets whose spans do not overlap share one), is
#    drawn over the left edge of the column; every track runs to its net's
#    column (via2). The column width is the one of the smallest bounding box.
#  * MIM capacitors (met3-met5 only) sit over the device column right of the bus:
#    each capacitor device's cells stacked in columns, plates bridged, columns in
#    tiers; under each tier one met5 track per net runs to the bus (via4 + via3).
#  * standard cells (inv_1) sit in abutted rows with tap_1 taps; the taps' wells
#    go to the global rails on met2 straps, the met1 rails to the regulated ones. An OTA
#    block of a larger inverter starts a row of its own below the loads (plan_top says why).
#  * devices of a kind drawn as an array of its own (a resistor of series fingers,
#    a common-centroid PNP array: plan_res, plan_pnp) are blocks of their own size in
#    the same column, with their own met2 tracks to the bus.
#  * cells of sub-cells (tubias_top_ptat) place them side by side and join the nets
#    that reach pins of two of them on met4 wires below them (plan_side).

namespace eval tubias {}
namespace eval tubias::lay {
    # Design rules and drawing choices, in micrometres: name {value meaning}.
    # Draw code reads them with [r name] (in nanometres); no bare number there.
    variable rules {
        grid        {0.005 "manufacturing grid; every coordinate is a multiple of it"}
        fin_wmax    {2.0  "widest single finger; a wider device becomes nf equal fingers"}
        capnf_max   {12 "most fingers of a MOS capacitor drawn in one cell (shared source/drain); a count, not a length"}
        capfin_wmax {26.0  "widest finger of a MOS capacitor (its m x W redrawn as equal fingers): one row stays within 2 x lu_max of its ring"}
        unit_gap    {0.27  "clear space between the boxes of two unit cells (diff 0.27, poly 0.21, li 0.17, met1 0.14)"}
        drop_w      {0.26  "width of a met1 drop from a terminal to its track (= via1)"}
        via1        {0.26  "via1 as drawn in Magic (cut 0.15 plus met1/met2 enclosure)"}
        via1_ext    {0.06  "met beyond a via1 at a wire end (via.4a/via.5a one-direction enclosure 0.03)"}
        via2        {0.28  "via2 as drawn (cut 0.20 plus met2 enclosure)"}
        via2_ext    {0.06  "met2 beyond via2 at a track end (via2.4a 0.045)"}
        via3        {0.32  "via3 as drawn (cut 0.20 plus met3 enclosure)"}
        via4        {1.20  "via4 as drawn (cut 0.80 plus met4 enclosure, via4.1 + 2*via4.4 = 1.18)"}
        mcon        {0.17  "mcon (li-met1 contact) as drawn"}
        mcon_ext    {0.06  "met1 beyond an mcon along a wire (met1.5 one-direction 0.06)"}
        mcon_encl   {0.03  "met1 around an mcon on every side (ct.4/met1.4)"}
        trk_w       {0.26  "met2 track width (= via1)"}
        trk_s       {0.16  "met2 track spacing (met2.2 0.14; 0.14 beside a 0.30 via2 landing)"}
        via2_pad    {0.30  "met2 under a via2 at the end of a track (via2 0.28 + enclosure)"}
        m1_s        {0.14  "met1 spacing (met1.2)"}
        via1_s      {0.17  "via1 spacing (via.2)"}
        trk_end     {0.10  "met2 track beyond its last via"}
        chan_margin {0.20  "clear space between a channel's outer track and the unit row"}
        ring_clear  {0.40  "units and channels to the guard ring's centre line (tap 0.085 + diff-tap 0.27; met2 body track 0.13 + 0.14 + a track 0.13)"}
        ring_w      {0.17  "guard ring: li line width (tap contact 0.17)"}
        ring_cut    {0.30  "guard ring: contact strip stops this far from each corner"}
        ring_m1_w   {0.23  "met1 over the bottom side of the ring (mcon 0.17 + 2*0.03)"}
        ring_via_p  {2.00  "pitch of the via1s from the ring's met1 to the body track"}
        nwell_encl  {0.40  "n-well beyond the n-tap ring (nwell.5 0.18, diff enclosure 0.18)"}
        block_gap   {1.40  "space between the outlines of two blocks, one with an n-well (nwell.2a spacing 1.27)"}
        block_gap_nn {0.60 "space between two p-tap rings (tap spacing 0.27, li 0.17, met2 tracks 0.14)"}
        lu_max      {14.0  "largest distance from a device to its tap ring (LU.2/LU.3 allow 15)"}
        bus_w       {0.34  "met3 bus column width (via2 0.28 + 2*0.025 met3.4; via3 0.32)"}
        bus_s       {0.30  "met3 bus column spacing (met3.2 0.30)"}
        bus_gap     {1.00  "bus to what may not be under it: the MIM array (with cap_gap), the top cell's rows"}
        cap_gap     {2.00  "bus to the MIM array (the bus's met4 pads; capm.11 1.34 from unrelated met3)"}
        mim_gap_x   {1.20  "between two MIM columns (capm.11: unrelated met3 1.34 from a MIM; the cell's met3 margin is 0.2)"}
        mim_gap_y   {0.45  "between two MIM cells of a column, their met3 bridged (capm.2a: 0.84 between MIMs; the cell margin is 0.2 each)"}
        m4_w        {0.30  "met4 minimum width (met4.1)"}
        m5_w        {1.60  "met5 track width (met5.1)"}
        m5_s        {1.60  "met5 track spacing (met5.2)"}
        m5_end      {0.40  "met5 beyond a via4 at a track end"}
        m4_pad      {1.60  "met4 landing pad around a via4 (via4 1.18 + enclosure)"}
        wt_span     {200.0 "device-column widths tried: from the widest unit up by this much"}
        wt_step     {1.00  "step of the device-column widths tried"}
        row_gap     {3.00  "pair to the first standard-cell row"}
        tap_pitch   {12.0  "largest distance between two taps of a row (LU: 15 to any device)"}
        bus_ext     {0.40  "bus column beyond its last connection"}
        pin_pad     {0.17  "side of a label pad painted over a standard-cell pin"}
        w_sens      {1.0   "weight of two sensitive nets running side by side (net_roles); a ratio, not a length"}
        w_loops     {4.0   "weight of two sensitive nets of different loops side by side; a ratio"}
        w_calm      {0.25  "weight of a sensitive net beside a calm one (a reference or sense pin); beside a rail: 0; a ratio"}
        area_max    {0.0148 "largest pair (bounding box, mm²) drawn with every sensitive net kept off the gates of others; a larger one is drawn lean (best_cell); an area, not a length"}
        order_tries {2000  "most stacking orders of the blocks tried (stack_order); a count"}
        shield_min  {5.0   "least weighted run of two sensitive bus columns side by side that gets a rail column between them"}
        ring_clear_thick {0.50 "thick-oxide units and channels to their ring's centre line (MV diffusion to MV tap 0.37 + tap 0.085)"}
        unit_gap_thick   {0.30 "clear space between two thick-oxide unit cells (MV diffusion spacing 0.30)"}
        ring_w_thick     {0.24 "thick-oxide guard ring line: the HVI grown around it (0.185 a side) is then 0.6 wide (hvi.1)"}
        pnp_mcon_p  {0.50  "pitch of the mcons along a PNP array's collector strips (mcon spacing 0.19)"}
        pnp_li_w    {0.17  "li painted under the mcons of a PNP array (li.6 counts the parent's own li, not the kit cell's; 0.17 from a neighbour's collector li)"}
        pnp_li_l    {0.40  "length of the li under a PNP base mcon, along the base ring's side (li.6 area 0.0561 at 0.17 wide)"}
        cell_gap    {2.00  "between two cells placed side by side in a parent (tubias_top_ptat)"}
        sheet_gap   {20.0  "between the cells on the sheet the layout flow's DRC stage checks each cell alone on (layout/run.tcl): beyond the reach of every rule of the KLayout deck (its widest spacings, met5.2 and capm.11, are under 2 um)"}
        wire_y0     {1.00  "first met4 wire joining the children's bus columns: this far below their bottom edge"}
        wire_w      {0.50  "met4 wire joining the children's bus columns (via3 0.32 + enclosure)"}
        wire_s      {0.40  "met4 wire spacing (met4.2 0.30)"}
    }
    # The tap_1 pad recipe (tap-local, from ../shared/LAYOUT.md §2): li-mcon-met1-via1
    # on the n-tap (VPB) and on the p-tap (VNB); x from the tap's left edge.
    variable tap_pads {
        VPB {mcon {0.145 1.90 0.315 2.07} m1 {0.085 1.70 0.375 2.30} via1 {0.10 1.87 0.36 2.13}}
        VNB {mcon {0.145 0.55 0.315 0.72} m1 {0.085 0.40 0.375 0.95} via1 {0.10 0.52 0.36 0.78}}
    }
    # met2 levels (row-local y of the track centre) for signal tracks inside a
    # standard-cell row, between the rails; the tap straps use the via1 levels above.
    variable row_levels {0.795 1.595 1.995}
    # the well tap of the standard-cell rows (not tapvpwrvgnd_1: it ties the wells to the rails)
    variable tapcell sky130_fd_sc_hd__tap_1
    # Kit names and device classes
    # (ox thick: thick-oxide devices take the *_thick rules, MV taps in their ring, and a
    # ring of their own)
    variable kinds {
        nfet     {gen sky130_fd_pr__nfet_01v8     well n}
        pfet     {gen sky130_fd_pr__pfet_01v8     well p}
        pfet_hvt {gen sky130_fd_pr__pfet_01v8_hvt well p}
        nfet_lvt {gen sky130_fd_pr__nfet_01v8_lvt well n}
        pfet_lvt {gen sky130_fd_pr__pfet_01v8_lvt well p}
        nfet_g5  {gen sky130_fd_pr__nfet_g5v0d10v5 well n ox thick}
    }
    # Devices drawn as arrays of their own (plan_res, plan_pnp), not as MOS unit fingers
    variable arrays {
        res {gen sky130_fd_pr__res_xhigh_po_0p35}
        pnp {gen sky130_fd_pr__pnp_05v5_W0p68L0p68}
    }
    # the rules in nanometres as r and kr converted them: made again from the rules above
    variable rule_nm
    variable kind_nm
    array unset rule_nm
    array unset kind_nm
}

#======================================================================
# Pure helpers (also usable from tclsh)
#======================================================================

# a rule in nanometres (integer)
proc tubias::lay::r {name} {
    # each rule converted once (the rules never change while tubias runs; the planners ask
    # for them millions of times in a search)
    variable rule_nm
    if {[info exists rule_nm($name)]} { return $rule_nm($name) }
    variable rules
    return [set rule_nm($name) [expr {int(round([lindex [dict get $rules $name] 0] * 1000))}]]
}
# a rule's value as written (counts)
proc tubias::lay::rv {name} {
    variable rules
    return [lindex [dict get $rules $name] 0]
}
# a rule for a device kind: thick-oxide kinds take NAME_thick where it exists
proc tubias::lay::kr {kind name} {
    variable kind_nm
    if {[info exists kind_nm($kind,$name)]} { return $kind_nm($kind,$name) }
    variable kinds
    variable rules
    set k [dict get $kinds $kind]
    if {[dict exists $k ox] && [dict exists $rules ${name}_[dict get $k ox]]} { return [set kind_nm($kind,$name) [r ${name}_[dict get $k ox]]] }
    return [set kind_nm($kind,$name) [r $name]]
}
# the well-and-body key of a group: blocks of one key may share a ring side; thick oxide apart
proc tubias::lay::wbkey {kind body} {
    variable kinds
    set k [dict get $kinds $kind]
    set wb [list [dict get $k well] $body]
    if {[dict exists $k ox]} { lappend wb [dict get $k ox] }
    return $wb
}
proc tubias::lay::nm {um} { return [expr {int(round($um * 1000))}] }
# snap nanometres to the grid (down, up, nearest)
proc tubias::lay::gdn {v} { set g [r grid]; return [expr {int(floor(double($v) / $g)) * $g}] }
proc tubias::lay::gup {v} { set g [r grid]; return [expr {int(ceil(double($v) / $g)) * $g}] }
proc tubias::lay::gnr {v} { set g [r grid]; return [expr {int(round(double($v) / $g)) * $g}] }
proc tubias::lay::um {v} { return [format %.3fum [expr {$v / 1000.0}]] }

# rectangles are {x0 y0 x1 y1} in nm
proc tubias::lay::rmove {rect dx dy} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
proc tubias::lay::rcentre {c w h} {
    lassign $c x y
    set hw [expr {$w / 2}]; set hh [expr {$h / 2}]
    return [list [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x - $hw + $w}] [expr {$y - $hh + $h}]]
}
proc tubias::lay::runion {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    return [list [expr {min([lindex $a 0],[lindex $b 0])}] [expr {min([lindex $a 1],[lindex $b 1])}] \
                [expr {max([lindex $a 2],[lindex $b 2])}] [expr {max([lindex $a 3],[lindex $b 3])}]]
}
proc tubias::lay::rtouch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

# Parse a .mag file's text: dict with scale (nm per unit), layers {layer {rects}},
# labels {{text layer rect} ...}, fixed (FIXED_BBOX rect or "")
proc tubias::lay::mag_parse {text} {
    set scale 10
    set layer ""
    set layers {}
    set labels {}
    set fixed ""
    foreach line [split $text \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 5 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        } elseif {[regexp {^[fr]?label (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> ly a b c d txt]} {
            lappend labels [list $txt $ly [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fixed [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    return [dict create scale $scale layers $layers labels $labels fixed $fixed]
}

# connected groups of rectangles (touching counts): list of bounding boxes
proc tubias::lay::components {rects} {
    set comps {}
    foreach r $rects {
        set merged [list $r]
        set bbox $r
        set keep {}
        foreach c $comps {
            set hit 0
            foreach x [lindex $c 1] { if {[rtouch $x $r]} { set hit 1; break } }
            if {$hit} {
                lappend merged {*}[lindex $c 1]
                set bbox [runion $bbox [lindex $c 0]]
            } else { lappend keep $c }
        }
        set comps [concat $keep [list [list $bbox $merged]]]
    }
    return [lmap c $comps {lindex $c 0}]
}

# geometry of a MOS unit cell from its parsed .mag: bbox (all drawn layers but
# wells), gate pad (top met1), source (left) and drain (right) met1 stripes
proc tubias::lay::mos_geometry {mag {nf 1}} {
    set layers [dict get $mag layers]
    set bbox ""
    dict for {ly rs} $layers {
        if {$ly in {checkpaint nwell pwell properties labels end}} { continue }
        foreach r $rs { set bbox [runion $bbox $r] }
    }
    set m1 {}
    foreach ly {metal1 viali} { if {[dict exists $layers $ly]} { lappend m1 {*}[dict get $layers $ly] } }
    set comps [components $m1]
    if {[llength $comps] != 2 * $nf + 1} { error "tubias layout: unit cell of $nf finger(s) has [llength $comps] met1 pieces, expected $nf gate(s) and [expr {$nf + 1}] source/drain stripes" }
    # the gate pads are the highest pieces; the stripes (S D S ...) the rest, left to right
    set comps [lsort -integer -decreasing -index 3 $comps]
    set gates [lsort -integer -index 0 [lrange $comps 0 $nf-1]]
    set sd [lsort -integer -index 0 [lrange $comps $nf end]]
    foreach gate $gates { foreach st $sd { if {[lindex $gate 1] <= [lindex $st 3]} { error "tubias layout: unit cell gate pad is not above its stripes" } } }
    return [dict create bbox $bbox G [lindex $gates 0] S [lindex $sd 0] D [lindex $sd 1] Gs $gates SDs $sd]
}

# geometry of a MIM cell: footprint (all layers), top plate (largest met4 piece),
# bottom-plate stub (met4 piece that carries via3 to met3)
proc tubias::lay::mim_geometry {mag} {
    set layers [dict get $mag layers]
    set bbox ""
    dict for {ly rs} $layers {
        if {$ly in {checkpaint}} { continue }
        foreach r $rs { set bbox [runion $bbox $r] }
    }
    set m4 [components [concat [dict get $layers metal4] [dict get $layers mimcapcontact] [dict get $layers via3]]]
    set best ""; set barea -1; set stub ""
    foreach c $m4 {
        lassign $c x0 y0 x1 y1
        set a [expr {double($x1 - $x0) * ($y1 - $y0)}]
        if {$a > $barea} { set barea $a; set best $c }
    }
    foreach c $m4 { if {$c ne $best} { set stub $c } }
    if {$stub eq ""} { error "tubias layout: MIM cell has no bottom-plate stub" }
    set plate ""
    foreach r [dict get $layers mimcapcontact] { set plate [runion $plate $r] }
    set m3 ""
    foreach r [dict get $layers metal3] { set m3 [runion $m3 $r] }
    return [dict create bbox $bbox top $plate stub $stub m3 $m3 mimcap [lindex [components [dict get $layers mimcap]] 0]]
}

# order of the units of a group: each device's units spread evenly over the sequence
proc tubias::lay::interleave {counts} {
    set keys {}
    set i 0
    foreach c $counts {
        for {set k 0} {$k < $c} {incr k} {
            lappend keys [list [expr {($k + 0.5) / $c}] $i $k]
        }
        incr i
    }
    return [lmap x [lsort -real -index 0 [lsort -integer -index 1 $keys]] {lrange $x 1 2}]
}

# Finger widths. The kit's Magic generators draw a device centred on its origin, so a
# finger width (or a gate length, a MIM side, a resistor length) of an odd number of grid
# steps comes out one step wider than asked: every size drawn is a whole number of
# twice the grid (fin_step, 10 nm). A width is split into equal fingers of that step
# that sum to it exactly, or not at all (an error, never a rounding).
proc tubias::lay::fin_step {} { return [expr {2 * [r grid]}] }
# a size in um as a whole number of nm (an error when it is not one)
proc tubias::lay::nm_exact {um what} {
    set v [nm $um]
    if {abs(double($um) * 1000 - $v) > 1e-6} { error "tubias layout: $what of $um um is no whole number of nm" }
    return $v
}
# a size in um that the generators draw as it is: a whole number of fin_step; in nm
proc tubias::lay::drawable {um what} {
    set v [nm_exact $um $what]
    if {$v <= 0 || $v % [fin_step] != 0} { error "tubias layout: $what of $um um is no whole number of [expr {[fin_step] / 1000.0}] um; the kit's generator would draw it [expr {[r grid] / 1000.0}] um wider" }
    return $v
}
# nf equal fingers of exactly FW_UM each (the device list's own finger width)
proc tubias::lay::fingers_of {w_um fw_um} {
    set w [nm_exact $w_um "a width"]
    set fw [drawable $fw_um "a finger"]
    if {$w % $fw != 0} { error "tubias layout: a width of $w_um um is no whole number of $fw_um um fingers" }
    return [list [expr {$w / $fw}] $fw]
}
# W_UM as {nf wf}: the fewest equal fingers no wider than the rule WMAX_RULE (nf from
# ceil(W / wmax) up to twice that, so that no finger is narrower than half the widest),
# each a whole number of fin_step, nf x wf = W exactly; an error when there is none
proc tubias::lay::fingers {w_um {wmax_rule fin_wmax}} {
    set w [nm_exact $w_um "a width"]
    set wmax [r $wmax_rule]
    set s [fin_step]
    set n0 [expr {max(1, int(ceil(double($w) / $wmax - 1e-9)))}]
    for {set n $n0} {$n <= 2 * $n0} {incr n} {
        if {$w % ($n * $s) == 0} { return [list $n [expr {$w / $n}]] }
    }
    error "tubias layout: a width of $w_um um splits into no equal fingers of at most [rv $wmax_rule] um that are whole numbers of [expr {$s / 1000.0}] um ($n0 to [expr {2 * $n0}] fingers tried)"
}
# the width nearest W_UM (in um, as text with two decimals) that fingers splits into
# ceil(W / wmax) fingers: the width a device list gives a device whose width is derived
# from a parameter (the pass devices), so that its fingers are drawn as the list says;
# of two as near, the wider
proc tubias::lay::drawable_width {w_um {wmax_rule fin_wmax}} {
    set s [fin_step]
    set wmax [r $wmax_rule]
    set w [nm $w_um]
    set c [expr {$w / $s}]
    set best ""
    # nf x (wf +- one step) lies within nf steps of fin_step, and so does (nf - 1) x wmax
    set reach [expr {int(ceil(double($w) / $wmax)) + 2}]
    for {set k [expr {max(1, $c - $reach)}]} {$k <= $c + $reach + 1} {incr k} {
        set cand [expr {$k * $s}]
        set n [expr {int(ceil(double($cand) / $wmax - 1e-9))}]
        if {$cand % ($n * $s) != 0} { continue }
        set d [expr {abs($cand - $w)}]
        if {$best eq "" || $d < $bd || ($d == $bd && $cand > $best)} { set best $cand; set bd $d }
    }
    if {$best eq ""} { error "tubias layout: no width near $w_um um splits into equal fingers of at most [rv $wmax_rule] um" }
    return [format %.[expr {max(0, 3 - int(floor(log10($s))))}]f [expr {$best / 1000.0}]]
}

#======================================================================
# Shielding: which nets may run beside which
#======================================================================
# Roles of the nets of a cell, from its device list: dict net -> {role side}.
#  quiet: a rail (a device's body, a MIM's bottom plate c1, a MOS capacitor's gate):
#         held by a supply or a regulation loop, a shield for its neighbours;
#  calm:  another pin that is no device's drain (driven from outside: a reference, a
#         sense input), a weaker shield;
#  sensitive: the rest (replica drains, amplifier nodes, mirror gates, tails, cascodes).
# A sensitive net takes the side of the loop whose Miller top plate (a MIM's c0) is
# fewest devices away through sensitive nets (sides numbered in device-list order); one
# as near to two loops, or to none, has no side ("").
proc tubias::lay::net_roles {groups caps pins} {
    set bodies {}; set quiet {}; set drains {}; set adj {}; set nets {}
    foreach g $groups {
        set body [dict get $g body]
        if {$body ni $bodies} { lappend bodies $body }
        dict for {dn sdg} [dict get $g nets] {
            lassign $sdg s d gg
            if {$s eq $body && $d eq $body} { if {$gg ni $quiet} { lappend quiet $gg }; continue }
            lappend drains $d
            foreach a [list $s $d $gg] {
                if {$a ni $nets} { lappend nets $a }
                foreach b [list $s $d $gg] { if {$a ne $b} { dict lappend adj $a $b } }
            }
        }
    }
    foreach c $caps {
        lassign $c - c0 c1
        if {$c1 ni $quiet} { lappend quiet $c1 }
        foreach a [list $c0 $c1] { if {$a ni $nets} { lappend nets $a } }
    }
    set roles {}
    foreach n [concat $pins $nets] {
        if {[dict exists $roles $n]} { continue }
        if {$n in $bodies} { dict set roles $n {quiet body} } elseif {$n in $quiet} { dict set roles $n {quiet ""} } elseif {$n in $pins && $n ni $drains} { dict set roles $n {calm ""} } else { dict set roles $n {sensitive ""} }
    }
    # sides: breadth-first from every loop's top plate at once, through sensitive nets
    set seeds {}
    foreach c $caps { set c0 [lindex $c 1]; if {[lindex [dict get $roles $c0] 0] eq "sensitive" && $c0 ni $seeds} { lappend seeds $c0 } }
    set dist {}
    set front {}
    set i 0
    foreach s $seeds { dict set dist $s [list 0 $i]; lappend front $s; incr i }
    set d 0
    while {[llength $front]} {
        incr d
        set next {}
        foreach a $front {
            set sa [lindex [dict get $dist $a] 1]
            if {![dict exists $adj $a]} { continue }
            foreach b [dict get $adj $a] {
                if {[lindex [dict get $roles $b] 0] ne "sensitive"} { continue }
                if {![dict exists $dist $b]} {
                    dict set dist $b [list $d $sa]; lappend next $b
                } else {
                    lassign [dict get $dist $b] db sb
                    if {$db == $d && $sb ne $sa} { dict set dist $b [list $d ""] }
                }
            }
        }
        set front $next
    }
    dict for {n ds} $dist { dict set roles $n [list sensitive [lindex $ds 1]] }
    return $roles
}

# how much coupling between two nets side by side matters (per unit length of run):
# rules w_sens (two sensitive nets), w_loops (two sensitive nets of different loops),
# w_calm (a sensitive net beside a calm one); nothing beside a quiet rail. A net the
# roles do not know counts as sensitive with no side.
proc tubias::lay::wpair {roles a b} {
    if {$a eq $b} { return 0 }
    lassign [expr {[dict exists $roles $a] ? [dict get $roles $a] : {sensitive ""}}] ra sa
    lassign [expr {[dict exists $roles $b] ? [dict get $roles $b] : {sensitive ""}}] rb sb
    if {$ra eq "sensitive" && $rb eq "sensitive"} {
        return [expr {$sa ne "" && $sb ne "" && $sa ne $sb ? [rv w_loops] : [rv w_sens]}]
    }
    if {($ra eq "sensitive" && $rb eq "calm") || ($ra eq "calm" && $rb eq "sensitive")} { return [rv w_calm] }
    return 0
}
proc tubias::lay::is_sens {roles n} {
    return [expr {![dict exists $roles $n] || [lindex [dict get $roles $n] 0] eq "sensitive"}]
}
# sort key of a sensitive net's side: the first loop's nets first, nets of no side
# between the first loop and the others
proc tubias::lay::sidekey {roles n} {
    set s [expr {[dict exists $roles $n] ? [lindex [dict get $roles $n] 1] : ""}]
    return [expr {$s eq "" ? 1 : ($s == 0 ? 0 : $s + 1)}]
}

# may a track of net run over gates of these nets? (not when it and one of them are
# sensitive nets: wpair of w_sens or more)
proc tubias::lay::over_gates {net gates} {
    variable roles
    if {![info exists roles]} { return 1 }
    # within a search (the memo and the roles stay the same) each question is answered once
    variable memo
    set mk [list over $net $gates]
    if {[info exists memo] && [dict exists $memo $mk]} { return [dict get $memo $mk] }
    set ok 1
    foreach g $gates { if {[wpair $roles $net $g] >= [rv w_sens]} { set ok 0; break } }
    if {[info exists memo]} { dict set memo $mk $ok }
    return $ok
}

# Order a stack of parallel tracks of equal run (over-cell slots, a channel's tracks):
# the sensitive nets by side, and the other nets put between the two sensitive
# neighbours whose coupling matters most, one at a time; those left over go first.
proc tubias::lay::shield_order {nets} {
    variable roles
    if {![info exists roles] || [llength $nets] < 3} { return $nets }
    # within a search (the memo and the roles stay the same) each stack is ordered once
    variable memo
    set mk [list shield $nets]
    if {[info exists memo] && [dict exists $memo $mk]} { return [dict get $memo $mk] }
    set out [shield_order_of $roles $nets]
    if {[info exists memo]} { dict set memo $mk $out }
    return $out
}
proc tubias::lay::shield_order_of {roles nets} {
    set sens {}; set sh {}; set calm {}
    foreach n $nets {
        if {[is_sens $roles $n]} { lappend sens $n } elseif {[lindex [dict get $roles $n] 0] eq "quiet"} { lappend sh $n } else { lappend calm $n }
    }
    set sh [concat $sh $calm]
    if {![llength $sh] || [llength $sens] < 2} { return $nets }
    set sens [lmap x [lsort -integer -index 0 [lmap n $sens {list [sidekey $roles $n] $n}]] {lindex $x 1}]
    # gaps[i]: shield between sens i and i+1
    set gaps [lrepeat [expr {[llength $sens] - 1}] ""]
    set left {}
    foreach q $sh {
        set best -1; set bg 0
        for {set i 0} {$i < [llength $gaps]} {incr i} {
            if {[lindex $gaps $i] ne ""} { continue }
            set a [lindex $sens $i]; set b [lindex $sens $i+1]
            set gain [expr {[wpair $roles $a $b] - [wpair $roles $a $q] - [wpair $roles $q $b]}]
            if {$gain > $bg} { set bg $gain; set best $i }
        }
        if {$best < 0} { lappend left $q } else { lset gaps $best $q }
    }
    set out $left
    set i 0
    foreach s $sens { lappend out $s; if {$i < [llength $gaps] && [lindex $gaps $i] ne ""} { lappend out [lindex $gaps $i] }; incr i }
    return $out
}

# The bus's columns, left to right: a list of columns, each a list of {net lo hi dup}.
# Sensitive nets are packed into columns of one side each (first fit by lower end:
# nets whose spans are apart share one), the first loop's columns left, the other
# loop's right, nets of no side between. Every other net (rails, calm pins) has a
# column of its own and is a shield: the greedy pass puts the shield that takes away
# the most weighted run of side-by-side sensitive columns (their overlap, weighed by
# wpair, less the shield's own coupling to the two) between them, one to a gap, until
# none gains. Where two sensitive columns still run side by side over shield_min or
# more, an extra column of a body rail (dup 1) goes between them, spanning their
# overlap and reaching down or up to a met2 track of that rail it connects to; these
# extra columns take only the room the bus has (maxcols columns in all), the gaps with
# the longest weighted run first. Shields placed in no gap stand at the left edge.
proc tubias::lay::bus_plan {span pins tracks {maxcols 0}} {
    variable roles
    if {![info exists roles]} { set roles {} }
    set sn {}; set shn {}
    dict for {net sp} $span {
        if {[is_sens $roles $net]} { lappend sn [list [sidekey $roles $net] {*}$sp $net] } else { lappend shn $net }
    }
    set sn [lsort -integer -index 0 [lsort -integer -index 1 [lsort -dictionary -index 3 $sn]]]
    set scols {}; set skeys {}; set ends {}
    foreach x $sn {
        lassign $x key lo hi net
        set k 0
        while {$k < [llength $scols] && ([lindex $skeys $k] != $key || [lindex $ends $k] + [r bus_s] > $lo)} { incr k }
        if {$k == [llength $scols]} { lappend scols {}; lappend skeys $key; lappend ends $hi }
        lset scols $k [concat [lindex $scols $k] [list [list $net $lo $hi ""]]]
        lset ends $k $hi
    }
    # shields: rails first, then calm nets; pins in pin order, then the rest by name
    set shl {}
    foreach net $shn {
        set role [lindex [dict get $roles $net] 0]
        set pi [lsearch -exact $pins $net]
        lappend shl [list [expr {$role eq "quiet" ? 0 : 1}] [expr {$pi < 0 ? [llength $pins] : $pi}] $net]
    }
    set shl [lmap x [lsort -integer -index 0 [lsort -integer -index 1 [lsort -dictionary -index 2 $shl]]] {lindex $x 2}]
    # the side-by-side runs of each gap: {lo hi weight a b}
    set ng [expr {max(0, [llength $scols] - 1)}]
    set runs {}
    for {set i 0} {$i < $ng} {incr i} {
        set rl {}
        foreach ea [lindex $scols $i] {
            lassign $ea a alo ahi
            foreach eb [lindex $scols $i+1] {
                lassign $eb b blo bhi
                set lo [expr {max($alo, $blo)}]; set hi [expr {min($ahi, $bhi)}]
                if {$hi > $lo} { lappend rl [list $lo $hi [wpair $roles $a $b] $a $b] }
            }
        }
        lappend runs $rl
    }
    set gapsh [lrepeat $ng ""]
    set free $shl
    while {[llength $free]} {
        set best ""; set bg 0
        for {set i 0} {$i < $ng} {incr i} {
            if {[lindex $gapsh $i] ne ""} { continue }
            foreach q $free {
                lassign [dict get $span $q] qlo qhi
                set gain 0.0
                foreach run [lindex $runs $i] {
                    lassign $run lo hi w a b
                    set len [expr {min($hi, $qhi) - max($lo, $qlo)}]
                    if {$len > 0} { set gain [expr {$gain + $len * ($w - [wpair $roles $a $q] - [wpair $roles $q $b])}] }
                }
                if {$gain > $bg} { set bg $gain; set best [list $i $q] }
            }
        }
        if {$best eq ""} { break }
        lassign $best i q
        lset gapsh $i [list [list $q {*}[dict get $span $q] ""]]
        set free [lsearch -all -inline -not -exact $free $q]
    }
    # extra rail columns where sensitive columns still run side by side
    set rails {}
    foreach net $shl { if {[dict get $roles $net] eq {quiet body}} { lappend rails $net } }
    set ry {}
    foreach t $tracks { lassign $t net lay yy; if {$lay eq "m2" && $net in $rails} { dict lappend ry $net $yy } }
    set rails [lmap n $rails {expr {[dict exists $ry $n] ? $n : [continue]}}]
    set reach [expr {[r via2_pad] / 2 + [r bus_ext]}]
    set want {}
    for {set i 0} {$i < $ng && [llength $rails]} {incr i} {
        set cov {}
        if {[lindex $gapsh $i] ne ""} { set cov [lrange [lindex $gapsh $i 0] 1 2] }
        set left 0.0; set glo ""; set ghi ""
        foreach run [lindex $runs $i] {
            lassign $run lo hi w
            if {$w <= 0} { continue }
            set len [expr {$hi - $lo}]
            if {[llength $cov]} { set len [expr {$len - max(0, min($hi, [lindex $cov 1]) - max($lo, [lindex $cov 0]))}] }
            if {$len <= 0} { continue }
            set left [expr {$left + $len * $w}]
            set glo [expr {$glo eq "" ? $lo : min($glo, $lo)}]; set ghi [expr {$ghi eq "" ? $hi : max($ghi, $hi)}]
        }
        if {$left < [r shield_min]} { continue }
        lappend want [list $i $left $glo $ghi]
    }
    set room [expr {$maxcols - [llength $scols] - [llength $shl]}]
    foreach w [lrange [lsort -real -decreasing -index 1 $want] 0 [expr {$room - 1}]] {
        lassign $w i - glo ghi
        # the rail with a track nearest the middle of the run (inside it if any)
        set mid [expr {($glo + $ghi) / 2}]
        set pick ""
        foreach net $rails {
            foreach yy [dict get $ry $net] {
                set out [expr {$yy - $reach < $glo ? $glo - $yy + $reach : ($yy + $reach > $ghi ? $yy + $reach - $ghi : 0)}]
                set key [list $out [expr {abs($yy - $mid)}]]
                if {$pick eq "" || [lindex $key 0] < [lindex $pick 0 0] || ([lindex $key 0] == [lindex $pick 0 0] && [lindex $key 1] < [lindex $pick 0 1])} { set pick [list $key $net $yy] }
            }
        }
        lassign $pick - net yy
        set e [list $net [expr {min($glo, $yy - $reach)}] [expr {max($ghi, $yy + $reach)}] 1]
        lset gapsh $i [concat [lindex $gapsh $i] [list $e]]
    }
    set cols [lmap q $free {list [list $q {*}[dict get $span $q] ""]}]
    for {set i 0} {$i < [llength $scols]} {incr i} {
        lappend cols [lindex $scols $i]
        if {$i < $ng} { foreach e [lindex $gapsh $i] { lappend cols [list $e] } }
    }
    return $cols
}

#======================================================================
# Device list -> groups of unit fingers and MIM cells
#======================================================================
# groups: list of dicts {key kind w l body devs {{name count} ...} units {{dev S D G} ...}}
proc tubias::lay::expand {circ} {
    variable kinds
    set groups {}
    set caps {}
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        if {$kind eq "mim"} {
            for {set i 0} {$i < [dict get $prm MF]} {incr i} {
                lappend caps [list $name [dict get $nets c0] [dict get $nets c1] [drawable [dict get $prm W] "$name's W"] [drawable [dict get $prm L] "$name's L"]]
            }
            continue
        }
        if {![dict exists $kinds $kind]} { error "tubias layout: device $name of kind '$kind' cannot be drawn in a block of this cell" }
        set body [dict get $nets B]
        # a MOS capacitor (source = drain = body) has no current to match: its parallel
        # devices are redrawn as fewer, wider fingers of the same L and the same total W
        if {[dict get $nets S] eq $body && [dict get $nets D] eq $body} {
            set split [list fingers [expr {[dict get $prm W] * int([dict get $prm m])}] capfin_wmax]
            set prm [dict replace $prm m 1]
        } elseif {[dict exists $prm fw]} {
            # a device list may fix the finger width (fw): the kit's models are binned by W, so
            # a device simulated as one wide finger is drawn as one (the PTAT reference's mirror)
            set split [list fingers_of [dict get $prm W] [dict get $prm fw]]
        } else {
            set split [list fingers [dict get $prm W]]
        }
        if {[catch $split r]} { error "$r (device $name)" }
        lassign $r nf wf
        set l [drawable [dict get $prm L] "$name's L"]
        set key [list $kind $wf $l $body]
        set cnt [expr {$nf * int([dict get $prm m])}]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create kind $kind w $wf l $l body $body devs {} nets {}]
        }
        set g [dict get $groups $key]
        dict lappend g devs [list $name $cnt]
        dict set g nets $name [list [dict get $nets S] [dict get $nets D] [dict get $nets G]]
        dict set groups $key $g
    }
    # Unit order. Devices that share gate and source (mirrors: their currents must
    # match) are interleaved, each device's units spread evenly over the array so
    # that the centroids coincide. Other groups (cascodes, pairs of unrelated
    # devices) keep each device's units together: fewer nets per row, fewer tracks.
    # A group holds the devices that have to match: those sharing a gate, or a source
    # other than the body (a mirror, a pair, the cascodes of one bias). Devices of the
    # same kind and size that share neither form groups of their own (id: the key and
    # a count), which the stacking then places where their nets lead (stack_order).
    set split {}
    dict for {key g} $groups {
        set devs [dict get $g devs]
        set n [llength $devs]
        set root {}
        for {set i 0} {$i < $n} {incr i} { lappend root $i }
        for {set i 0} {$i < $n} {incr i} {
            lassign [dict get $g nets [lindex $devs $i 0]] si - gi
            for {set j 0} {$j < $i} {incr j} {
                lassign [dict get $g nets [lindex $devs $j 0]] sj - gj
                if {$gi eq $gj || ($si eq $sj && $si ne [dict get $g body])} {
                    set a [lindex $root $i]; set b [lindex $root $j]
                    set lo [expr {min($a, $b)}]; set hi [expr {max($a, $b)}]
                    set root [lmap x $root {expr {$x == $hi ? $lo : $x}}]
                }
            }
        }
        set ci 0
        foreach r [lsort -integer -unique $root] {
            set sub [dict replace $g devs {} nets {} id [concat $key $ci]]
            for {set i 0} {$i < $n} {incr i} {
                if {[lindex $root $i] != $r} { continue }
                set dn [lindex $devs $i 0]
                dict lappend sub devs [lindex $devs $i]
                dict set sub nets $dn [dict get $g nets $dn]
            }
            lappend split [list $key $sub]
            incr ci
        }
    }
    set out {}
    foreach kg $split {
        lassign $kg key g
        set counts [lmap d [dict get $g devs] {lindex $d 1}]
        set gs {}
        foreach d [dict get $g devs] {
            lassign [dict get $g nets [lindex $d 0]] s d gg
            if {[list $gg $s] ni $gs} { lappend gs [list $gg $s] }
        }
        if {[llength $gs] == 1} {
            set order [interleave $counts]
        } else {
            set order {}
            set i 0
            foreach c $counts { for {set k 0} {$k < $c} {incr k} { lappend order [list $i $k] }; incr i }
        }
        set units {}
        foreach ik $order {
            lassign $ik i k
            set dn [lindex [dict get $g devs] $i 0]
            lassign [dict get $g nets $dn] s d gg
            lappend units [list $dn $s $d $gg $key]
        }
        dict set g units $units
        dict set g key $key
        # a MOS capacitor group (every unit's source and drain on the body): quiet
        # enough to carry MIM capacitors above it
        set quiet 1
        foreach un $units { lassign $un - s d; if {$s ne [dict get $g body] || $d ne [dict get $g body]} { set quiet 0 } }
        dict set g quiet $quiet
        lappend out $g
    }
    return [list $out $caps]
}

#======================================================================
# Block: an array of unit cells with tracks and a guard ring.
# Local frame: the ring's centre line is the rectangle (0,0)-(bw,bh).
# Every unit row has slots for met2 tracks over its cells, where the source and
# drain stripes run (a via1 lands right on a stripe) and, when the gate is long
# enough to leave room between the stripes, where a gate drop can come down the
# middle. Nets that find no slot get a track in a channel: source/drain below the
# row (met1 drop from the stripe), gate above it (met1 drop from the gate pad).
# Returns dict: bw bh well body outline insts paints tracks rows cols
#   insts  {{cell x y dev} ...}   unit origins
#   paints {{layer rect} ...}
#   tracks {{net cy x1} ...}      met2 tracks, to be run left to the bus
#======================================================================
proc tubias::lay::plan_block {g infos cols wt {avoid 1} {dry 0}} {
    set units [dict get $g units]
    set gk [dict get $g kind]
    set rc [kr $gk ring_clear]
    # rows of {x unit}: x is the left edge of the unit's box, from the ring clearance
    set keys [lsort -unique [lmap un $units {lindex $un 4}]]
    set rowsl {}
    if {[llength $keys] == 1} {
        lassign [dict get [dict get $infos [lindex $keys 0]] bbox] ux0 uy0 ux1 uy1
        set px [expr {$ux1 - $ux0 + [kr $gk unit_gap]}]
        set n [llength $units]
        set cols [expr {max(1, min($cols, $n))}]
        for {set row 0} {$row * $cols < $n} {incr row} {
            set r {}
            set i 0
            foreach un [lrange $units [expr {$row * $cols}] [expr {$row * $cols + $cols - 1}]] {
                lappend r [list [expr {($row % 2 ? $cols - 1 - $i : $i) * $px}] $un]
                incr i
            }
            lappend rowsl [lsort -integer -index 0 $r]
        }
        set width [expr {$cols * $px - [kr $gk unit_gap]}]
    } else {
        # a mixed block: units of several small groups, tallest first, packed left to right
        set hu {}
        foreach un $units {
            lassign [dict get [dict get $infos [lindex $un 4]] bbox] ux0 uy0 ux1 uy1
            lappend hu [list [expr {$uy1 - $uy0}] $un]
        }
        set units [lmap x [lsort -integer -decreasing -index 0 $hu] {lindex $x 1}]
        set r {}; set x 0; set width 0
        foreach un $units {
            lassign [dict get [dict get $infos [lindex $un 4]] bbox] ux0 uy0 ux1 uy1
            if {[llength $r] && $x + $ux1 - $ux0 > $wt - 2 * $rc} { lappend rowsl $r; set r {}; set x 0 }
            lappend r [list $x $un]
            set width [expr {max($width, $x + $ux1 - $ux0)}]
            set x [expr {$x + $ux1 - $ux0 + [kr $gk unit_gap]}]
        }
        lappend rowsl $r
    }
    # Within one search (best_cell, dry_areas: the memo, the net roles and the unit cells stay
    # the same) a block depends only on its rows, kind, body and form: the column widths a
    # search tries mostly break a mixed block's units into the same rows, so each block of
    # rows is planned once
    variable memo
    set mk [list block $gk [dict get $g body] $rowsl $width $cols $avoid $dry]
    if {[info exists memo] && [dict exists $memo $mk]} { return [dict get $memo $mk] }
    set b [plan_rows $g $infos $rowsl $width $cols $avoid $dry]
    if {[info exists memo]} { dict set memo $mk $b }
    return $b
}

# The block of plan_block from its rows ({x unit} each, x from the ring clearance) and the
# width they span. DRY: the block's size, tracks, rows and columns only (no instance, no paint:
# what the search's planning runs read), the same as the whole block's
proc tubias::lay::plan_rows {g infos rowsl width cols avoid {dry 0}} {
    set gk [dict get $g kind]
    set rc [kr $gk ring_clear]
    set tw [r trk_w]; set ts [r trk_s]
    set pitch [expr {$tw + $ts}]
    set cm [r chan_margin]
    set dw [r drop_w]; set v1 [r via1]; set ve [r via1_ext]
    # Every other row is flipped (mirrored about its middle): its gate pads face the
    # row below and its source/drain stripes the row above, so two rows face each other
    # with the same kind of terminals and a net they both need takes one track in the
    # channel between them. A channel holds the tracks of the nets dropping from the row
    # below, the shared net, then those of the nets dropping from the row above; the
    # sets are kept apart far enough that drops at the same x clear each other.
    set gr [r grid]
    # each kind of unit's cell, box, source/drain stripes and gate pads, read once
    foreach row $rowsl {
        foreach p $row {
            set key [lindex $p 1 4]
            if {[info exists ubox($key)]} { continue }
            set u [dict get $infos $key]
            set ucell($key) [dict get $u cell]
            set ubox($key) [dict get $u bbox]
            set usd($key) [expr {[dict exists $u SDs] ? [dict get $u SDs] : [list [dict get $u S] [dict get $u D]]}]
            set ugate($key) [expr {[dict exists $u Gs] ? [dict get $u Gs] : [list [dict get $u G]]}]
        }
    }
    set insts {}; set paints {}; set tracks {}
    set xmax {}
    set y $rc
    set pend {}
    set upn {}
    set rows [llength $rowsl]
    set sep [expr {max(0, $v1 + 2 * $ve + [r m1_s] - $pitch)}]
    for {set row 0} {$row <= $rows} {incr row} {
        set last [expr {$row == $rows}]
        set flip [expr {$row % 2}]
        set over {}; set dn {}; set un_ {}
        if {!$last} {
            set pos [lindex $rowsl $row]
            set rkeys [lsort -unique [lmap p $pos {lindex $p 1 4}]]
            # slots over the cell (unit-local y) where both stripes run: rows of one kind of unit only
            set slots {}
            set gate_inside 0
            set rowh 0
            foreach p $pos {
                lassign $ubox([lindex $p 1 4]) ux0 uy0 ux1 uy1
                set rowh [expr {max($rowh, $uy1 - $uy0)}]
            }
            if {[llength $rkeys] == 1} {
                set u [dict get $infos [lindex $rkeys 0]]
                lassign [dict get $u S] sx0 sy0 sx1 sy1
                lassign [dict get $u D] dx0 dy0 dx1 dy1
                set lo [expr {max($sy0, $dy0) + $v1 / 2 + $ve}]
                set hi [expr {min($sy1, $dy1) - $v1 / 2 - $ve}]
                if {$hi >= $lo} {
                    set k [expr {($hi - $lo) / $pitch + 1}]
                    set off [gdn [expr {($hi - $lo - ($k - 1) * $pitch) / 2}]]
                    for {set i 0} {$i < $k} {incr i} { lappend slots [expr {$lo + $off + $i * $pitch}] }
                }
                # a gate drop fits between the stripes (stripes widened to the via at their slots)
                set gap [expr {$dx0 - $sx1 - 2 * max(0, ($v1 - ($sx1 - $sx0)) / 2)}]
                set gate_inside [expr {$gap >= $dw + 2 * [r m1_s]}]
            }
            set sdn {}; set gn {}
            foreach cu $pos {
                lassign [lindex $cu 1] - s d gg
                foreach x [list $s $d] { if {$x ni $sdn} { lappend sdn $x } }
                if {$gg ni $gn} { lappend gn $gg }
            }
            # slots: source/drain nets first, then gates if they can come down the middle;
            # the rest go to the channel the terminals face. A slot runs over the gates of
            # the row: a sensitive net whose track would cross the gate of another sensitive
            # net (a mirror's output over the mirror's gate) takes the channel instead.
            set sdc {}; set gc {}
            set si 0
            set slotted {}
            foreach net $sdn {
                if {$si < [llength $slots] && ($avoid == 0 || [over_gates $net [concat $sdn $gn]])} { lappend slotted sd/$net; incr si } else { lappend sdc $net }
            }
            foreach net $gn {
                if {$gate_inside && $si < [llength $slots] && ($avoid == 0 || [over_gates $net [concat $sdn $gn]])} { lappend slotted g/$net; incr si } else { lappend gc $net }
            }
            # the nets that have slots take them in shielding order (see shield_order)
            set si 0
            foreach net [shield_order [lmap k $slotted {lindex [split $k /] 1}]] {
                set i [lsearch -glob $slotted */$net]
                dict set over [lindex $slotted $i] [lindex $slots $si]
                set slotted [lreplace $slotted $i $i]
                incr si
            }
            if {$flip} { set dn $gc; set un_ $sdc } else { set dn $sdc; set un_ $gc }
        }
        # the channel under this row (over the last row when last)
        set lower $upn
        # the shared net: one whose drops from the two sides either coincide or clear
        # each other (via1 and met1 spacing) at the track
        set shared ""
        set near [expr {max($dw + [r m1_s], $v1 + [r via1_s])}]
        foreach net $dn {
            if {$net ni $lower} { continue }
            set xs0 [lmap pd $pend {expr {[lindex $pd 2] eq $net ? [lindex $pd 0] : [continue]}}]
            set xs1 {}
            foreach cu $pos {
                lassign $cu xl un
                lassign $un - s d gg key
                set ox [expr {$rc + $xl - [lindex $ubox($key) 0]}]
                if {$flip} {
                    if {$gg eq $net && ![dict exists $over g/$net]} {
                        foreach gp $ugate($key) { lappend xs1 [expr {int(round(double($ox + ([lindex $gp 0] + [lindex $gp 2]) / 2.0) / $gr)) * $gr}] }
                    }
                } elseif {![dict exists $over sd/$net]} {
                    set k 0
                    foreach st $usd($key) {
                        if {($k % 2 ? $d : $s) eq $net} { lappend xs1 [expr {int(round(double($ox + ([lindex $st 0] + [lindex $st 2]) / 2.0) / $gr)) * $gr}] }
                        incr k
                    }
                }
            }
            set ok 1
            foreach a $xs0 { foreach b $xs1 { if {$a != $b && abs($a - $b) < $near} { set ok 0 } } }
            if {$ok} { set shared $net; break }
        }
        set lo_only [shield_order [lsearch -all -inline -not -exact $lower $shared]]
        set up_only [shield_order [lsearch -all -inline -not -exact $dn $shared]]
        # tracks {net side}: side lo takes the drops from below, up those from above
        set order {}
        set gaps {}
        foreach grp [list [lmap n $lo_only {list $n lo}] [expr {$shared eq "" ? {} : [list [list $shared both]]}] [lmap n $up_only {list $n up}]] {
            if {![llength $grp]} { continue }
            if {[llength $order]} { lappend gaps [llength $order] }
            lappend order {*}$grp
        }
        set nch [llength $order]
        set chan_lo {}; set chan_up {}
        if {$nch} {
            set k 0; set extra 0
            foreach ns $order {
                lassign $ns net side
                if {$k in $gaps} { incr extra $sep }
                set cy [expr {$y + $cm + $tw / 2 + $k * $pitch + $extra}]
                if {$side ne "up"} { dict set chan_lo $net $cy }
                if {$side ne "lo"} { dict set chan_up $net $cy }
                incr k
            }
            set chh [expr {2 * $cm + $nch * $pitch - $ts + $extra}]
        } else {
            set chh [expr {$row > 0 && !$last ? [kr $gk unit_gap] : 0}]
        }
        if {$row > 0 && !$last} { set chh [expr {max($chh, [kr $gk unit_gap])}] }
        set y [expr {$y + $chh}]
        # the drops of the row below up to this channel
        foreach pd $pend {
            lassign $pd cx rect net
            if {!$dry} { lappend paints {*}[drop $cx $rect [dict get $chan_lo $net]] }
            trk_span xmax $net/[dict get $chan_lo $net] $cx
        }
        set pend {}
        if {$last} { break }
        foreach cu $pos {
            lassign $cu xl un
            lassign $un dname s d gg key
            lassign $ubox($key) ux0 uy0 ux1 uy1
            set ox [expr {$rc + $xl - $ux0}]
            # a flipped unit (Magic's v) maps unit-local y to oy - y
            set oy [expr {$flip ? $y + $uy1 : $y - $uy0}]
            if {!$dry} { lappend insts [list $ucell($key) $ox $oy $dname $flip] }
            set terms {}
            set k 0
            foreach st $usd($key) {
                lappend terms sd [expr {$k % 2 ? $d : $s}] $st
                incr k
            }
            foreach gp $ugate($key) {
                lappend terms g $gg $gp
            }
            foreach {kind net rect} $terms {
                lassign $rect tx0 ty0 tx1 ty1
                if {$flip} {
                    set rect [list [expr {$ox + $tx0}] [expr {$oy - $ty1}] [expr {$ox + $tx1}] [expr {$oy - $ty0}]]
                } else {
                    set rect [list [expr {$tx0 + $ox}] [expr {$ty0 + $oy}] [expr {$tx1 + $ox}] [expr {$ty1 + $oy}]]
                }
                lassign $rect tx0 ty0 tx1 ty1
                set cx [expr {int(round(double(($tx0 + $tx1) / 2.0) / $gr)) * $gr}]
                if {[dict exists $over $kind/$net]} {
                    set sl [dict get $over $kind/$net]
                    set cy [expr {$flip ? $oy - $sl : $oy + $sl}]
                    if {$dry} {
                    } elseif {$kind eq "sd"} {
                        lappend paints [list metal1 [rcentre [list $cx $cy] [expr {max($v1, $tx1 - $tx0)}] [expr {$v1 + 2 * $ve}]]]
                        lappend paints [list via1 [rcentre [list $cx $cy] $v1 $v1]]
                    } else {
                        lappend paints {*}[drop $cx $rect $cy]
                    }
                    trk_span xmax $net/$cy $cx
                } elseif {$net in $dn && (($kind eq "sd") != $flip)} {
                    if {!$dry} { lappend paints {*}[drop $cx $rect [dict get $chan_up $net]] }
                    trk_span xmax $net/[dict get $chan_up $net] $cx
                } else {
                    lappend pend [list $cx $rect $net]
                }
            }
        }
        set y [expr {$y + $rowh}]
        set upn $un_
    }
    dict for {key lh} $xmax {
        lassign [split $key /] net cy
        lassign $lh lo hi
        lappend tracks [list $net $cy [expr {$hi + [r trk_end]}] [expr {$lo - [r trk_end]}]]
    }
    set bw [gup [expr {2 * $rc + $width}]]
    set bh [gup [expr {$y + $rc}]]
    # guard ring
    variable kinds
    set well [dict get [dict get $kinds [dict get $g kind]] well]
    set ctype [expr {$well eq "n" ? "psc" : "nsc"}]
    set dtype [expr {$well eq "n" ? "psd" : "nsd"}]
    # thick oxide: MV taps
    if {[dict exists [dict get $kinds $gk] ox]} { set ctype mv$ctype; set dtype mv$dtype }
    set hw [expr {[kr $gk ring_w] / 2}]
    set cut [r ring_cut]
    foreach side [list [list 0 0 $bw 0] [list 0 $bh $bw $bh] [list 0 0 0 $bh] [list $bw 0 $bw $bh]] {
        lassign $side x0 y0 x1 y1
        set line [list [expr {$x0 - $hw}] [expr {$y0 - $hw}] [expr {$x1 + $hw}] [expr {$y1 + $hw}]]
        lappend paints [list locali $line]
        if {$x0 == $x1} {
            lappend paints [list $ctype [list [expr {$x0 - $hw}] [expr {$y0 + $cut}] [expr {$x1 + $hw}] [expr {$y1 - $cut}]]]
        } else {
            lappend paints [list $ctype [list [expr {$x0 + $cut}] [expr {$y0 - $hw}] [expr {$x1 - $cut}] [expr {$y1 + $hw}]]]
        }
        lappend paints [list $dtype $line]
    }
    # bottom side: mcon + met1, via1s to the body track on met2
    set mw [r ring_m1_w]
    lappend paints [list viali [list $cut [expr {-[r mcon] / 2}] [expr {$bw - $cut}] [expr {[r mcon] / 2}]]]
    lappend paints [list metal1 [list [expr {$cut - [r mcon_ext]}] [expr {-$mw / 2}] [expr {$bw - $cut + [r mcon_ext]}] [expr {$mw / 2}]]]
    set vx [expr {$cut + $v1}]
    set lastv $vx
    while {$vx + $v1 / 2 + [r mcon_ext] <= $bw - $cut} {
        lappend paints [list metal1 [rcentre [list $vx 0] [expr {$v1 + 2 * $ve}] [expr {$v1 + 2 * $ve}]]]
        lappend paints [list via1 [rcentre [list $vx 0] $v1 $v1]]
        set lastv $vx
        set vx [expr {$vx + [r ring_via_p]}]
    }
    lappend tracks [list [dict get $g body] 0 [expr {$lastv + $v1 / 2 + [r trk_end]}] [expr {$cut + $v1 / 2 - [r trk_end]}]]
    set om [expr {$hw + ($well eq "p" ? [r nwell_encl] : 0)}]
    if {$well eq "p"} {
        lappend paints [list nwell [list -$om -$om [expr {$bw + $om}] [expr {$bh + $om}]]]
    }
    # what the ring's bottom side draws below the outline: the via1 pads on its met1, the body
    # track and that track's via2 landing on the bus (met3 around it); stack lifts the cell's
    # blocks by the most of any block
    set reach [expr {max($hw, $v1 / 2 + $ve, $tw / 2, [r ring_m1_w] / 2, [r via2_pad] / 2, [r bus_w] / 2)}]
    set below [gup [expr {max(0, $reach - $om)}]]
    if {$dry} { set paints {} }
    return [dict create bw $bw bh $bh well $well outline [list -$om -$om [expr {$bw + $om}] [expr {$bh + $om}]] \
                insts $insts paints $paints tracks $tracks rows $rows cols $cols body [dict get $g body] below $below]
}

# a met1 drop from a terminal to a track at cy: from the terminal's far edge to the
# via1 at the track, and the via
proc tubias::lay::drop {cx rect cy} {
    lassign $rect tx0 ty0 tx1 ty1
    set h [expr {[r via1] / 2 + [r via1_ext]}]
    set x0 [expr {$cx - [r drop_w] / 2}]
    return [list [list metal1 [list $x0 [expr {min($ty0, $cy - $h)}] [expr {$x0 + [r drop_w]}] [expr {max($ty1, $cy + $h)}]]] \
                 [list via1 [rcentre [list $cx $cy] [r via1] [r via1]]]]
}

# a track's span: the via edges of the leftmost and rightmost via on it
proc tubias::lay::trk_span {var key cx} {
    upvar 1 $var d
    set h [expr {[r via1] / 2}]
    if {[dict exists $d $key]} {
        lassign [dict get $d $key] lo hi
        dict set d $key [list [expr {min($lo, $cx - $h)}] [expr {max($hi, $cx + $h)}]]
    } else {
        dict set d $key [list [expr {$cx - $h}] [expr {$cx + $h}]]
    }
}

# Split a group into blocks of at most `cols` columns; if a block is wider than
# two LU distances its height is held under two LU distances (more blocks).
proc tubias::lay::plan_group {g infos cols {avoid 1} {dry 0}} {
    set units [dict get $g units]
    set n [llength $units]
    set cols [expr {max(1, min($cols, $n))}]
    set b [plan_block $g $infos $cols 0 $avoid $dry]
    set lu2 [expr {2 * [r lu_max]}]
    if {[dict get $b bw] <= $lu2 + 2 * [kr [dict get $g kind] ring_clear] || [dict get $b bh] <= $lu2 + 2 * [kr [dict get $g kind] ring_clear]} {
        return [list $b]
    }
    # rows that fit under the LU height
    set rows [dict get $b rows]
    set per [expr {max(1, int(floor(double($lu2) / ([dict get $b bh] / double($rows)))))}]
    while {$per > 1} {
        set t [dict replace $g units [lrange $units 0 [expr {$per * $cols - 1}]]]
        if {[dict get [plan_block $t $infos $cols 0 $avoid $dry] bh] <= $lu2 + 2 * [kr [dict get $g kind] ring_clear]} { break }
        incr per -1
    }
    # as many blocks as needed, the units shared evenly between them
    set nb [expr {($n + $per * $cols - 1) / ($per * $cols)}]
    set each [expr {($n + $nb - 1) / $nb}]
    set out {}
    for {set i 0} {$i < $n} {incr i $each} {
        set t [dict replace $g units [lrange $units $i [expr {$i + $each - 1}]]]
        set bb [plan_block $t $infos $cols 0 $avoid $dry]
        if {[dict get $bb bw] > $lu2 + 2 * [kr [dict get $g kind] ring_clear] && [dict get $bb bh] > $lu2 + 2 * [kr [dict get $g kind] ring_clear]} {
            error "tubias layout: a unit of [dict get $g kind] W=[dict get $g w]nm L=[dict get $g l]nm is larger than the latch-up distance in both directions"
        }
        lappend out $bb
    }
    return $out
}

# MOS capacitor fingers per row for a column of width wt: one cell of as many fingers
# (sharing source/drain) as fit, at most the largest cell generated
proc tubias::lay::capnf_row {g infos wt} {
    set key [dict get $g key]
    set n [llength [dict get $g units]]
    set best 1
    for {set k 2} {$k <= $n && [dict exists $infos [concat $key $k]]} {incr k} {
        lassign [dict get [dict get $infos [concat $key $k]] bbox] x0 y0 x1 y1
        if {$x1 - $x0 + 2 * [kr [dict get $g kind] ring_clear] <= $wt} { set best $k }
    }
    return $best
}

# the blocks of a MOS capacitor group: its fingers shared evenly over rows of one cell
# each (nf fingers at most), as many rows to a block as the latch-up height allows
proc tubias::lay::plan_capgroup {g infos nf {dry 0}} {
    set key [dict get $g key]
    set units [dict get $g units]
    set n [llength $units]
    set nrows [expr {($n + $nf - 1) / $nf}]
    set cells {}
    set i 0
    for {set row 0} {$row < $nrows} {incr row} {
        # the first (n mod nrows) rows take one finger more
        set k [expr {$n / $nrows + ($row < $n % $nrows ? 1 : 0)}]
        lassign [lindex $units $i] dn s d gg
        lappend cells [list $dn $s $d $gg [expr {$k == 1 ? $key : [concat $key $k]}]]
        incr i $k
    }
    # a mixed-block plan whose width takes one cell per row
    set wmax 0
    foreach c $cells {
        lassign [dict get [dict get $infos [lindex $c 4]] bbox] x0 y0 x1 y1
        set wmax [expr {max($wmax, $x1 - $x0)}]
    }
    set wt [expr {$wmax + 2 * [kr [dict get $g kind] ring_clear]}]
    set lim [expr {2 * [r lu_max] + 2 * [kr [dict get $g kind] ring_clear]}]
    set per $nrows
    while {$per > 1 && [dict get [plan_block [dict replace $g units [lrange $cells 0 $per-1]] $infos 0 $wt 1 $dry] bh] > $lim} { incr per -1 }
    set nb [expr {($nrows + $per - 1) / $per}]
    set each [expr {($nrows + $nb - 1) / $nb}]
    set out {}
    for {set i 0} {$i < $nrows} {incr i $each} {
        set b [plan_block [dict replace $g units [lrange $cells $i [expr {$i + $each - 1}]]] $infos 0 $wt 1 $dry]
        if {[dict get $b bh] > $lim && [dict get $b bw] > $lim} {
            error "tubias layout: a MOS capacitor cell of [dict get $g kind] W=[dict get $g w]nm L=[dict get $g l]nm is larger than the latch-up distance in both directions"
        }
        lappend out $b
    }
    return $out
}

#======================================================================
# Arrays of their own size: a resistor of series fingers, a PNP array.
# Each returns a block like plan_block's (local frame: the block's outline from
# (0,0) for the PNP array, the ring's centre line for the resistor), which
# plan_cell stacks in the device column as a section of its own; its met2 tracks
# run to the bus like any block's. marks: named rectangles (terminals).
#======================================================================
# Device list -> the MOS/MIM part (for expand) and the devices of each array kind
proc tubias::lay::split_arrays {circ} {
    variable arrays
    set rest {}
    set arr {}
    foreach dev [dict get $circ devices] {
        if {[dict exists $arrays [lindex $dev 1]]} { dict lappend arr [lindex $dev 1] $dev } else { lappend rest $dev }
    }
    return [list [dict replace $circ devices $rest] $arr]
}

# union-find on a dict node -> parent, in the caller's variable
proc tubias::lay::uf_find {pv x} {
    upvar 1 $pv p
    while {[dict get $p $x] ne $x} { set x [dict get $p $x] }
    return $x
}
proc tubias::lay::uf_join {pv a b} {
    upvar 1 $pv p
    set ra [uf_find p $a]; set rb [uf_find p $b]
    if {$ra ne $rb} { dict set p $ra $rb }
}

# The ends of the resistor fingers of one generated cell (nx fingers side by side):
# which net sits at each end. Dummy fingers (P = M = body) are split between the two
# sides, the others stand in device-list order between them. Each finger is turned
# so that the net it shares with its left neighbour sits at the end where that
# neighbour has it free: the fingers then form a serpentine, joined by met1 jumpers
# between neighbouring ends of one net. Returns {body seq ends}: seq the device
# names left to right, ends {{bottom_net top_net} ...}.
proc tubias::lay::res_order {devs} {
    set body ""
    foreach d $devs {
        lassign $d name kind nets
        if {$body eq ""} { set body [dict get $nets B] }
        if {[dict get $nets B] ne $body} { error "tubias layout: resistor $name has its body on [dict get $nets B], the others on $body" }
    }
    set dum {}; set act {}
    foreach d $devs {
        lassign $d name kind nets
        if {[dict get $nets P] eq $body && [dict get $nets M] eq $body} { lappend dum $d } else { lappend act $d }
    }
    set nl [expr {[llength $dum] / 2}]
    set seq [concat [lrange $dum 0 $nl-1] $act [lrange $dum $nl end]]
    set ends {}
    set used {}
    foreach d $seq {
        lassign $d name kind nets
        set pn [dict get $nets P]; set mn [dict get $nets M]
        set e [list $pn $mn]
        if {[llength $ends]} {
            lassign [lindex $ends end] pb pt
            if {"top" ni $used && $pt in [list $pn $mn]} {
                set e [list [expr {$pt eq $pn ? $mn : $pn}] $pt]
            } elseif {"bot" ni $used && $pb in [list $pn $mn]} {
                set e [list $pb [expr {$pb eq $pn ? $mn : $pn}]]
            }
            set used {}
            lassign $e b t
            if {$b eq $pb} { lappend used bot }
            if {$t eq $pt} { lappend used top }
        }
        lappend ends $e
    }
    return [list $body [lmap d $seq {lindex $d 0}] $ends]
}

# The resistor block. info: the generated cell (res_info): cell, fixed (ring centre
# line), outline, fingers {{bottom_pad top_pad} ...} left to right. outside: nets that
# the rest of the cell uses (they need a track). Jumpers join neighbouring ends of a
# net; the outermost fingers' ends on the body go to the ring (met1); every other group
# of joined ends whose net is used elsewhere, or that its net reaches in no other way,
# gets a via1 and a met2 track. Tracks sit in slots over the row of pads at their end.
proc tubias::lay::plan_res {devs info outside} {
    lassign [res_order $devs] body seq ends
    set fingers [dict get $info fingers]
    if {[llength $fingers] != [llength $seq]} { error "tubias layout: resistor cell has [llength $fingers] fingers for [llength $seq] devices" }
    lassign [dict get $info fixed] fx0 fy0 fx1 fy1
    set ox [expr {-$fx0}]; set oy [expr {-$fy0}]
    set bw [expr {$fx1 - $fx0}]; set bh [expr {$fy1 - $fy0}]
    set paints {}; set tracks {}; set marks {}
    set n [llength $seq]
    # pads in block coordinates
    set pads {}
    foreach f $fingers name $seq {
        lassign $f pb pt
        set pb [rmove $pb $ox $oy]; set pt [rmove $pt $ox $oy]
        lappend pads [list $pb $pt]
        dict set marks $name.bot $pb
        dict set marks $name.top $pt
    }
    # union-find over the ends {i e} and the ring
    set parent {ring ring}
    foreach i [lsearch -all $seq *] { foreach e {0 1} { dict set parent $i.$e $i.$e } }
    for {set i 0} {$i < $n - 1} {incr i} {
        foreach e {0 1} {
            if {[lindex $ends $i $e] eq [lindex $ends $i+1 $e]} {
                uf_join parent $i.$e [expr {$i + 1}].$e
                lassign [lindex $pads $i $e] ax0 ay0 ax1 ay1
                lassign [lindex $pads $i+1 $e] bx0 by0 bx1 by1
                lappend paints [list metal1 [list $ax0 [expr {min($ay0, $by0)}] $bx1 [expr {max($ay1, $by1)}]]]
            }
        }
    }
    # the outermost fingers' ends on the body: met1 to the ring's side
    foreach i [list 0 [expr {$n - 1}]] xr [list 0 $bw] {
        foreach e {0 1} {
            if {[lindex $ends $i $e] ne $body} { continue }
            uf_join parent $i.$e ring
            lassign [lindex $pads $i $e] px0 py0 px1 py1
            lappend paints [list metal1 [list [expr {min($xr, $px0)}] $py0 [expr {max($xr, $px1)}] $py1]]
        }
    }
    # groups of joined ends: {net ring? ends}
    set comps {}
    dict for {node -} $parent {
        if {$node eq "ring"} { continue }
        lassign [split $node .] i e
        dict lappend comps [uf_find parent $node] [list $i $e]
    }
    set bynet {}
    dict for {root nodes} $comps {
        set net [lindex $ends {*}[lindex $nodes 0]]
        dict lappend bynet $net [list $root $nodes]
    }
    set tw [r trk_w]; set pitch [expr {$tw + [r trk_s]}]
    set v1 [r via1]; set ve [r via1_ext]
    set slot {0 0 1 0}
    set xmax {}
    dict for {net cs} $bynet {
        foreach c $cs {
            lassign $c root nodes
            if {$root eq [uf_find parent ring]} { continue }
            if {$net ni $outside && [llength $cs] == 1} { continue }
            # the leftmost end of the group takes the via
            set nd [lindex [lsort -integer -index 0 $nodes] 0]
            lassign $nd i e
            lassign [lindex $pads $i $e] px0 py0 px1 py1
            set k [dict get $slot $e]
            dict incr slot $e
            set cy [expr {$e == 0 ? $py0 + $v1 / 2 + $ve + $k * $pitch : $py1 - $v1 / 2 - $ve - $k * $pitch}]
            if {$cy - $v1 / 2 - $ve < $py0 || $cy + $v1 / 2 + $ve > $py1} { error "tubias layout: too many tracks at one end of the resistor array" }
            set cx [gnr [expr {($px0 + $px1) / 2.0}]]
            lappend paints [list metal1 [rcentre [list $cx $cy] [expr {max($v1, $px1 - $px0)}] [expr {$v1 + 2 * $ve}]]]
            lappend paints [list via1 [rcentre [list $cx $cy] $v1 $v1]]
            lappend tracks [list $net $cy [expr {$cx + $v1 / 2 + [r trk_end]}] [expr {$cx - $v1 / 2 - [r trk_end]}]]
        }
    }
    # the ring (the body; met1 on its left and right sides): a via1 at each bottom corner
    # to the body track along the bottom side
    foreach vx [list 0 $bw] {
        lappend paints [list metal1 [rcentre [list $vx 0] [expr {$v1 + 2 * $ve}] [expr {$v1 + 2 * $ve}]]]
        lappend paints [list via1 [rcentre [list $vx 0] $v1 $v1]]
    }
    lappend tracks [list $body 0 [expr {$bw + $v1 / 2 + [r trk_end]}] [expr {-$v1 / 2 - [r trk_end]}]]
    lassign [dict get $info outline] o0 o1 o2 o3
    return [dict create bw $bw bh $bh well res outline [rmove [list $o0 $o1 $o2 $o3] $ox $oy] \
                insts [list [list [dict get $info cell] $ox $oy "" 0]] paints $paints tracks $tracks \
                rows 1 cols $n body $body wb [list res $body] marks $marks]
}

# The PNP array: one kit cell per device at the generator's pitch, rows x cols about
# square. The devices are grouped by emitter net; the groups take the positions in order
# of their distance from the centre (a position then its mirror through the centre), the
# smallest group first and the dummies (emitter on the collector's net, the body) last:
# Q1 in the middle, Q2 around it, the dummies as the outer ring, each group's centroid in
# the middle. Collector and base go to the body: a met1 strip over every column's
# collector side (mcons on its li), a met1 bar from the strip to the base ring's mcon
# (and on to the emitter for a dummy); the strips take via1s to the body track over the
# bottom row. The other emitters take a via1 on their pad and a met2 track per row and
# net, in slots over the pads (at most as many as the pad holds).
# info (pnp_info): cell pitch size {w h} emitter (pad rect) base_x coll_x {left right} coll_y {bottom top}
proc tubias::lay::plan_pnp {devs info} {
    set body ""
    foreach d $devs {
        lassign $d name kind nets
        if {$body eq ""} { set body [dict get $nets C] }
        if {[dict get $nets C] ne $body || [dict get $nets B] ne $body} { error "tubias layout: PNP $name: the array ties every base and collector to one net ($body)" }
    }
    set groups {}
    foreach d $devs { dict lappend groups [dict get [lindex $d 2] E] [lindex $d 0] }
    set gl {}
    set i 0
    dict for {net names} $groups {
        lappend gl [list [expr {$net eq $body ? 1 : 0}] [llength $names] $i $net $names]
        incr i
    }
    set gl [lsort -integer -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $gl]]]
    set n [llength $devs]
    set cols [expr {int(ceil(sqrt($n) - 1e-9))}]
    set rows [expr {($n + $cols - 1) / $cols}]
    set pos {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set dr [expr {2 * $r - ($rows - 1)}]; set dc [expr {2 * $c - ($cols - 1)}]
            lappend pos [list [expr {max(abs($dr), abs($dc))}] [expr {atan2($dr, $dc)}] $r $c]
        }
    }
    set pos [lsort -integer -index 0 [lsort -real -index 1 $pos]]
    set order {}
    set taken {}
    foreach p $pos {
        lassign $p - - r c
        if {[dict exists $taken $r.$c]} { continue }
        lappend order [list $r $c]; dict set taken $r.$c 1
        set mr [expr {$rows - 1 - $r}]; set mc [expr {$cols - 1 - $c}]
        if {![dict exists $taken $mr.$mc]} { lappend order [list $mr $mc]; dict set taken $mr.$mc 1 }
    }
    set at {}
    set k 0
    foreach g $gl {
        lassign $g - - - net names
        foreach name $names { dict set at [join [lindex $order $k] .] [list $name $net]; incr k }
    }
    set P [dict get $info pitch]
    lassign [dict get $info size] cw ch
    lassign [dict get $info emitter] ex0 ey0 ex1 ey1
    set ecx [expr {($ex0 + $ex1) / 2}]; set ecy [expr {($ey0 + $ey1) / 2}]
    set bx [dict get $info base_x]
    lassign [dict get $info coll_x] clx crx
    lassign [dict get $info coll_y] cby cty
    set W [expr {($cols - 1) * $P + $cw}]
    set H [expr {($rows - 1) * $P + $ch}]
    set mc [r mcon]; set me [r mcon_encl]; set mx [r mcon_ext]
    set v1 [r via1]; set ve [r via1_ext]
    set paints {}; set insts {}; set tracks {}; set marks {}
    # collector strips
    set sx {}
    for {set c 0} {$c < $cols} {incr c} { lappend sx [expr {$c * $P + $clx}] }
    lappend sx [expr {($cols - 1) * $P + $crx}]
    set sy0 $cby; set sy1 [expr {($rows - 1) * $P + $cty}]
    set np [expr {max(1, int(floor(double($sy1 - $sy0) / [r pnp_mcon_p])))}]
    set lw [expr {[r pnp_li_w] / 2}]
    set si 0
    foreach x $sx {
        lappend paints [list metal1 [list [expr {$x - $mc / 2 - $me}] [expr {$sy0 - $mc / 2 - $mx}] [expr {$x + $mc / 2 + $me}] [expr {$sy1 + $mc / 2 + $mx}]]]
        # li of the cell's own along the strip (li.6 counts a cell's own li), and mcons where
        # a unit's collector is under it (a position of the array may stay empty)
        lappend paints [list locali [list [expr {$x - $lw}] [expr {$sy0 - $mc / 2}] [expr {$x + $lw}] [expr {$sy1 + $mc / 2}]]]
        set c [expr {min($si, $cols - 1)}]
        for {set i 0} {$i <= $np} {incr i} {
            set yy [gnr [expr {$sy0 + double($sy1 - $sy0) * $i / $np}]]
            if {![dict exists $at [expr {min($rows - 1, $yy / $P)}].$c]} { continue }
            lappend paints [list viali [rcentre [list $x $yy] $mc $mc]]
        }
        incr si
        lappend paints [list metal1 [rcentre [list $x $cby] [expr {$v1 + 2 * $ve}] [expr {$v1 + 2 * $ve}]]]
        lappend paints [list via1 [rcentre [list $x $cby] $v1 $v1]]
    }
    lappend tracks [list $body $cby [expr {[lindex $sx end] + $v1 / 2 + [r trk_end]}] [expr {[lindex $sx 0] - $v1 / 2 - [r trk_end]}]]
    set pitch [expr {[r trk_w] + [r trk_s]}]
    for {set r 0} {$r < $rows} {incr r} {
        set rownets {}
        for {set c 0} {$c < $cols} {incr c} {
            if {![dict exists $at $r.$c]} { continue }
            lassign [dict get $at $r.$c] name net
            set ox [expr {$c * $P}]; set oy [expr {$r * $P}]
            lappend insts [list [dict get $info cell] $ox $oy $name 0]
            dict set marks $name.E [rmove [dict get $info emitter] $ox $oy]
            set y [expr {$oy + $ecy}]
            set bh [r drop_w]
            set xe [expr {$net eq $body ? $ox + $ecx : $ox + $bx + $mc / 2 + $mx}]
            lappend paints [list metal1 [list [expr {$ox + $clx - $mc / 2 - $me}] [expr {$y - $bh / 2}] $xe [expr {$y + $bh / 2}]]]
            lappend paints [list locali [rcentre [list [expr {$ox + $bx}] $y] [r pnp_li_w] [r pnp_li_l]]]
            lappend paints [list viali [rcentre [list [expr {$ox + $bx}] $y] $mc $mc]]
            if {$net ne $body} { dict lappend rownets $net [expr {$ox + $ecx}] }
        }
        set k [dict size $rownets]
        set i 0
        dict for {net xs} $rownets {
            set off [gnr [expr {($i - ($k - 1) / 2.0) * $pitch}]]
            if {abs($off) + $v1 / 2 > ($ey1 - $ey0) / 2} { error "tubias layout: more emitter nets in a row of the PNP array than its pads hold" }
            set y [expr {$r * $P + $ecy + $off}]
            foreach x $xs { lappend paints [list via1 [rcentre [list $x $y] $v1 $v1]] }
            lappend tracks [list $net $y [expr {[tcl::mathfunc::max {*}$xs] + $v1 / 2 + [r trk_end]}] [expr {[tcl::mathfunc::min {*}$xs] - $v1 / 2 - [r trk_end]}]]
            incr i
        }
    }
    return [dict create bw $W bh $H well pnp outline [list 0 0 $W $H] insts $insts paints $paints tracks $tracks \
                rows $rows cols $cols body $body wb [list pnp $body] marks $marks]
}

#======================================================================
# The regulator pair (or any cell of transistors and MIM caps)
#   infos: dict key -> unit geometry (with cell); capinfo: dict {w l} -> MIM geometry
#   pins: the port order; wt: target width of the device column
# Returns dict: bbox paints insts labels bus tracks blocks caps
#======================================================================
proc tubias::lay::plan_cell {groups caps infos capinfo pins wt {dry 0} {fixed {}}} {
    # Blocks. A group whose units fit in one row shares a ring with the other such groups
    # of its well and body (a mixed block) instead of taking a slice of the column on its
    # own. Blocks of one well and body are stacked next to each other and share the ring
    # side between them (and their n-well): the body is the same net.
    variable kinds
    set blocks {}
    set small {}
    set wbs {}
    set byw {}
    foreach g $groups {
        set u [dict get $infos [dict get $g key]]
        lassign [dict get $u bbox] ux0 uy0 ux1 uy1
        set px [expr {$ux1 - $ux0 + [kr [dict get $g kind] unit_gap]}]
        set cols [expr {max(1, int(floor(double($wt - 2 * [kr [dict get $g kind] ring_clear] + [kr [dict get $g kind] unit_gap]) / $px)))}]
        set wb [wbkey [dict get $g kind] [dict get $g body]]
        if {$wb ni $wbs} { lappend wbs $wb }
        if {[dict get $g quiet]} {
            # MOS capacitors: rows of multi-finger cells
            variable memo
            set mk [list cap [dict get $g id] [capnf_row $g $infos $wt] $dry]
            if {![info exists memo] || ![dict exists $memo $mk]} { dict set memo $mk [plan_capgroup $g $infos [lindex $mk 2] $dry] }
            dict lappend byw $wb [lmap b [dict get $memo $mk] {dict set b wb $wb}]
            continue
        }
        if {[llength [dict get $g units]] * $px - [kr [dict get $g kind] unit_gap] <= $wt - 2 * [kr [dict get $g kind] ring_clear]} {
            if {![dict exists $small $wb]} { dict set small $wb [dict create kind [dict get $g kind] body [dict get $g body] units {}] }
            dict set small $wb units [concat [dict get $small $wb units] [dict get $g units]]
            continue
        }
        # a group's blocks depend only on its column count: plan each once
        variable memo
        # Sensitive nets are kept off the gates of other sensitive nets (plan_block,
        # over_gates); in the lean form (spare 0, see best_cell) only where that takes no
        # more blocks: a block more costs a ring and the room between blocks.
        variable spare
        set mk [list [dict get $g id] $cols $spare $dry]
        if {![info exists memo] || ![dict exists $memo $mk]} {
            # each form of a group's blocks once (the lean pass reuses the first's)
            foreach avoid {1 0} {
                set ak [list avoid [dict get $g id] $cols $avoid $dry]
                if {![info exists memo] || ![dict exists $memo $ak]} { dict set memo $ak [plan_group $g $infos $cols $avoid $dry] }
                if {$spare} { break }
            }
            set a [dict get $memo [list avoid [dict get $g id] $cols 1 $dry]]
            if {!$spare} {
                set b [dict get $memo [list avoid [dict get $g id] $cols 0 $dry]]
                if {[llength $b] < [llength $a]} { set a $b }
            }
            dict set memo $mk $a
        }
        dict lappend byw $wb [lmap b [dict get $memo $mk] {dict set b wb $wb}]
    }
    dict for {wb g} $small {
        set b [plan_block $g $infos 0 $wt 1 $dry]
        dict set b wb $wb
        dict lappend byw $wb [list $b]
    }
    # arrays of their own size (resistor, PNP: plan_res, plan_pnp), each a section of its own
    foreach b $fixed {
        set wb [dict get $b wb]
        if {$wb ni $wbs} { lappend wbs $wb }
        dict lappend byw $wb [list $b]
    }
    # byw: per well and body, its chunks (a group's blocks, or a mixed block), which
    # stay together; the order of the chunks (and of the wells) is the one that keeps
    # the sensitive nets' runs shortest (see stack_order); the planning runs (dry) that
    # only size the cell keep the device-list order (the order changes no block size)
    set sections {}
    foreach wb $wbs {
        if {![dict exists $byw $wb]} { continue }
        lappend sections [lmap ch [dict get $byw $wb] {lmap b $ch {dict set b below [block_below $b]}}]
    }
    if {$dry} {
        foreach sec $sections { foreach ch $sec { lappend blocks {*}$ch } }
    } else {
        set blocks [stack_order $sections $caps $capinfo $pins]
    }
    # Everything is first placed with the device column at x = 0; the bus (whose
    # width depends on how its columns pack) goes left of it at the end.
    set paints {}; set insts {}; set tracks {}
    set colw 0
    set placed {}
    set marks {}
    lassign [stack $blocks] offs y
    foreach b $blocks off $offs {
        lassign [dict get $b outline] ox0 oy0 ox1 oy1
        lassign $off dx dy
        if {!$dry} {
            foreach p [dict get $b paints] { lappend paints [list [lindex $p 0] [rmove [lindex $p 1] $dx $dy]] }
            foreach i [dict get $b insts] { lassign $i c x yy dn flip; lappend insts [list $c [expr {$x + $dx}] [expr {$yy + $dy}] $dn $flip] }
            # named rectangles of a block (terminals the tests plant faults on)
            if {[dict exists $b marks]} { dict for {k rect} [dict get $b marks] { dict set marks $k [rmove $rect $dx $dy] } }
        }
        foreach t [dict get $b tracks] { lassign $t net cy x1 x0; lappend tracks [list $net m2 [expr {$cy + $dy}] [expr {$x1 + $dx}] [expr {$x0 + $dx}]] }
        set colw [expr {max($colw, $ox1 + $dx)}]
        lappend placed [list [rmove [dict get $b outline] $dx $dy] [dict get $b rows] [dict get $b cols]]
    }
    set devtop $y
    # The bus: vertical met3 columns at the left edge, drawn over the device column
    # (the blocks have no met3: their met2 tracks pass under the columns of other nets
    # and take a via2 at their own). The MIM capacitors go right of the bus, over the
    # device column (they are met3-met5 only; see plan_mims). Their met5 tracks add to
    # the bus, so its width is guessed, and the MIMs placed again if the guess was short.
    set bp [expr {[r bus_w] + [r bus_s]}]
    # the bus's first column starts where its via pads stay inside the cell
    set busx0 [gup [expr {max([r via2] / 2 + [r via2_ext], [r via3] / 2 + [r via1_ext]) - [r bus_w] / 2}]]
    set dtracks $tracks
    set dpaints $paints
    set dinsts $insts
    set busw 0
    while 1 {
        set tracks $dtracks; set paints $dpaints; set insts $dinsts
        set mx0 [gup [expr {$busx0 + $busw + [r bus_gap] + [r cap_gap]}]]
        set mp [plan_mims $caps $capinfo $mx0 $colw]
        lappend paints {*}[dict get $mp paints]
        lappend insts {*}[dict get $mp insts]
        lappend tracks {*}[dict get $mp tracks]
        set capplaced [dict get $mp placed]
        set captop [dict get $mp top]
        set right [expr {max($colw, [dict get $mp right])}]
        set top [expr {max($devtop, $captop)}]
        # The bus: vertical met3 columns. A net's column spans its connections, bus_ext
        # beyond the last at each end, but not past the cell's lower and upper edges; a pin's
        # runs down to y = 0 (the top cell continues it there). Every via on a column has its
        # met3 around it inside the cell (stack lifts the blocks so); one that would not is an
        # error of the engine. Nets whose spans are apart share a column.
        set span {}
        foreach t $tracks {
            lassign $t net lay yy x1
            set half [expr {$lay eq "m2" ? [r via2_pad] / 2 : [r m4_pad] / 2}]
            # the met3 the via on the column needs (via2 or via3 with met3 around it)
            set land [expr {max([r bus_w], $lay eq "m2" ? [r via2] : [r via3]) / 2}]
            if {$yy - $land < 0 || $yy + $land > $top} { error "tubias layout: a via of net $net on the bus at y = [expr {$yy / 1000.0}] um lies past the cell's edge" }
            set lo [expr {max(0, $yy - $half - [r bus_ext])}]; set hi [expr {min($top, $yy + $half + [r bus_ext])}]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $lo)}] [expr {max($b, $hi)}]]
            } else { dict set span $net [list $lo $hi] }
        }
        foreach p $pins {
            if {![dict exists $span $p]} { error "tubias layout: pin $p of the cell touches no device" }
            dict set span $p [list 0 [lindex [dict get $span $p] 1]]
        }
        # room for extra rail columns: as many as keep the MIMs within the device column
        set slack [expr {max(0, $colw - [dict get $mp right])}]
        set cols [bus_plan $span $pins $tracks [expr {($busw + $slack + [r bus_s]) / $bp}]]
        set nb [llength $cols]
        set need [expr {$nb * $bp - [r bus_s]}]
        if {$need <= $busw} { break }
        set busw $need
    }
    # a net's own column (busx) and the extra rail columns of a shield net (xcols {x lo hi})
    set busx {}; set xcols {}
    set k 0
    foreach col $cols {
        foreach e $col {
            lassign $e net lo hi dup
            set x [expr {$busx0 + $k * $bp}]
            if {$dup eq ""} { dict set busx $net $x } else { dict lappend xcols $net [list $x $lo $hi] }
        }
        incr k
    }
    # where rows of the top cell may start: right of the bus
    set xcol [gup [expr {$busx0 + $busw + [r bus_gap]}]]
    if {$dry} { return [dict create bbox [list 0 0 $right $top]] }
    set bus {}
    dict for {net sp} $span {
        set x0 [dict get $busx $net]
        set rect [list $x0 [lindex $sp 0] [expr {$x0 + [r bus_w]}] [lindex $sp 1]]
        lappend paints [list metal3 $rect]
        dict set bus $net $rect
    }
    # an extra rail column, within the cell's edges as the others (its vias' met3 stays inside)
    dict for {net xs} $xcols {
        foreach xc $xs { lassign $xc x0 lo hi; lappend paints [list metal3 [list $x0 [expr {max(0, $lo)}] [expr {$x0 + [r bus_w]}] [expr {min($top, $hi)}]]] }
    }
    set pads {}
    foreach t $tracks {
        lassign $t net lay yy x1 tx0
        set bx [expr {[dict get $busx $net] + [r bus_w] / 2}]
        if {$lay eq "m2"} {
            # the track runs from its leftmost column or its leftmost via, whichever is
            # further left, with a via2 at its own column and at every extra column of
            # its net that spans it
            set bxs [list $bx]
            set reach [expr {[r via2_pad] / 2 + [r bus_ext]}]
            if {[dict exists $xcols $net]} {
                foreach xc [dict get $xcols $net] {
                    lassign $xc x0 lo hi
                    if {$lo <= $yy - $reach && $yy + $reach <= $hi} { lappend bxs [expr {$x0 + [r bus_w] / 2}] }
                }
            }
            set px0 [expr {[tcl::mathfunc::min {*}$bxs] - [r via2] / 2 - [r via2_ext]}]
            set px1 [expr {[tcl::mathfunc::max {*}$bxs] + [r via2] / 2 + [r via2_ext]}]
            lappend paints [list metal2 [list [expr {min($px0, $tx0)}] [expr {$yy - [r trk_w] / 2}] [expr {max($px1, $x1)}] [expr {$yy + [r trk_w] / 2}]]]
            foreach c $bxs {
                dict lappend pads $net/$c [list [expr {$c - [r via2] / 2 - [r via2_ext]}] [expr {$yy - [r via2_pad] / 2}] [expr {$c + [r via2] / 2 + [r via2_ext]}] [expr {$yy + [r via2_pad] / 2}]]
                lappend paints [list via2 [rcentre [list $c $yy] [r via2] [r via2]]]
            }
        } else {
            # met5 track; at the bus: via4 on a met4 pad, via3 down to the column
            set pw [r m4_pad]
            set px0 [expr {$bx - [r via3] / 2 - [r via1_ext]}]
            lappend paints [list metal4 [list $px0 [expr {$yy - $pw / 2}] [expr {$px0 + $pw + [r via4]}] [expr {$yy + $pw / 2}]]]
            lappend paints [list via3 [rcentre [list $bx $yy] [r via3] [r via3]]]
            set v4x [expr {$px0 + $pw + [r via4] - $pw / 2}]
            lappend paints [list via4 [rcentre [list $v4x $yy] [r via4] [r via4]]]
            lappend paints [list metal5 [list [expr {$v4x - [r via4] / 2 - [r m5_end]}] [expr {$yy - [r m5_w] / 2}] $x1 [expr {$yy + [r m5_w] / 2}]]]
        }
    }
    # via2 landings of one net closer than the met2 spacing are joined into one pad
    dict for {net rs} $pads {
        set rs [lsort -integer -index 1 $rs]
        set cur [lindex $rs 0]
        foreach r [lrange $rs 1 end] {
            if {[lindex $r 1] - [lindex $cur 3] < [r trk_s]} { set cur [runion $cur $r] } else { lappend paints [list metal2 $cur]; set cur $r }
        }
        lappend paints [list metal2 $cur]
    }
    set labels {}
    set i 1
    foreach p $pins {
        lassign [dict get $bus $p] x0 y0 x1 y1
        lappend labels [list $p metal3 [list $x0 $y0 $x1 [expr {$y0 + [r bus_w]}]] $i]
        incr i
    }
    # internal nets are named too (not ports): extracted netlists then carry xp, gp, ...
    dict for {net rect} $bus {
        if {$net in $pins} { continue }
        lassign $rect x0 y0 x1 y1
        set ym [gnr [expr {($y0 + $y1) / 2.0}]]
        lappend labels [list $net metal3 [list $x0 $ym $x1 [expr {$ym + [r bus_w]}]] ""]
    }
    set bbox [list 0 0 $right $top]
    return [dict create bbox $bbox paints $paints insts $insts labels $labels bus $bus busx $busx xcols $xcols \
                tracks $tracks blocks $placed caps $capplaced xcol $xcol devtop $devtop captop $captop marks $marks]
}

# Blocks stacked in one column in this order: their offsets {dx dy} and the top. Blocks
# of one well and body share the ring side between them; others stand block_gap apart
# (block_gap_nn between two p-tap rings).
# The blocks stand as far above y = 0 as the one that draws furthest below its outline does
# (block_below: the ring's bottom side of a p-tap ringed block, the body track's via pads), so
# that nothing of the cell lies below its lower edge whichever block comes first: the cell is
# then clean on its own, and its bounding box (the area row) holds all it draws. The lead does
# not depend on the blocks' order, so the planning runs, which keep the device-list order, size
# the cell the drawing draws.
proc tubias::lay::stack {blocks} {
    set y [tcl::mathfunc::max 0 {*}[lmap b $blocks {dict get $b below}]]
    set prev ""
    set offs {}
    foreach b $blocks {
        lassign [dict get $b outline] ox0 oy0 ox1 oy1
        if {$prev ne ""} {
            if {[dict get $b wb] eq [dict get $prev wb]} {
                # the ring line of this block's bottom side on the last one's top side
                set y [expr {$y + 2 * $oy0}]
            } else {
                set y [expr {$y + ([dict get $prev well] eq "n" && [dict get $b well] eq "n" ? [r block_gap_nn] : [r block_gap])}]
            }
        }
        set dx [gup [expr {-$ox0}]]
        set dy [gup [expr {$y - $oy0}]]
        lappend offs [list $dx $dy]
        set y [expr {$oy1 + $dy}]
        set prev $b
    }
    return [list $offs $y]
}

# How far a block draws below its outline's bottom edge (nanometres, 0 or more): a ringed
# block's own figure (plan_rows: the ring's bottom side), or, for a block of its own size
# (plan_res, plan_pnp, always planned whole), what its shapes and its tracks' via2 landings on
# the bus reach. A ringed block planned whole that draws lower than its figure is an error of the
# engine: the planning runs, which have no shapes, would size another cell. plan_cell sets it as
# the block's key below, which stack reads.
proc tubias::lay::block_below {b} {
    lassign [dict get $b outline] ox0 oy0 ox1 oy1
    set lo $oy0
    foreach p [dict get $b paints] { set lo [expr {min($lo, [lindex $p 1 1])}] }
    foreach t [dict get $b tracks] {
        set lo [expr {min($lo, [lindex $t 1] - max([r via2_pad], [r bus_w]) / 2)}]
    }
    set drawn [gup [expr {$oy0 - $lo}]]
    if {[dict exists $b below]} {
        if {$drawn > [dict get $b below]} { error "tubias layout: a block draws [expr {$drawn / 1000.0}] um below its outline, more than the [expr {[dict get $b below] / 1000.0}] um its plan gives" }
        return [dict get $b below]
    }
    return $drawn
}

# all orders of a list
proc tubias::lay::perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [perms [lreplace $l $i $i]] { lappend out [concat [list [lindex $l $i]] $p] }
    }
    return $out
}

# The stacking order of the blocks: sections (one per well and body) of chunks (a group's
# blocks, or a mixed block). Every order of the sections and of the chunks in each is
# tried (when there are no more than order_tries) and the one whose sensitive nets
# (net_roles) have the shortest bus runs is kept: the sum over those nets of the height
# between their lowest and highest track, a sensitive pin counted from y = 0 and the
# MIMs' met5 tracks (placed as plan_mims will) counted in. First best in a fixed
# enumeration: the same device list gives the same order.
proc tubias::lay::stack_order {sections caps capinfo pins} {
    variable roles
    set dflt {}
    foreach sec $sections { foreach ch $sec { lappend dflt {*}$ch } }
    if {![info exists roles]} { return $dflt }
    set n 1
    for {set i 1} {$i <= [llength $sections]} {incr i} { set n [expr {$n * $i}] }
    foreach sec $sections { for {set i 1} {$i <= [llength $sec]} {incr i} { set n [expr {$n * $i}] } }
    if {$n > [rv order_tries]} { return $dflt }
    # fixed points: sensitive pins at 0, the MIMs' met5 tracks
    lassign [stack $dflt] offs
    set colw 0
    foreach b $dflt off $offs { set colw [expr {max($colw, [lindex [dict get $b outline] 2] + [lindex $off 0])}] }
    set fixed {}
    foreach p $pins { if {[is_sens $roles $p]} { dict set fixed $p [list 0 0] } }
    foreach t [dict get [plan_mims $caps $capinfo 0 $colw] tracks] {
        lassign $t net - yy
        if {[is_sens $roles $net]} {
            if {[dict exists $fixed $net]} { lassign [dict get $fixed $net] lo hi; dict set fixed $net [list [expr {min($lo, $yy)}] [expr {max($hi, $yy)}]] } else { dict set fixed $net [list $yy $yy] }
        }
    }
    # each block's sensitive nets: {net lo hi} in its own frame
    set ranges {}
    foreach sec $sections {
        foreach ch $sec {
            foreach b $ch {
                set r {}
                foreach t [dict get $b tracks] {
                    lassign $t net cy
                    if {![is_sens $roles $net]} { continue }
                    if {[dict exists $r $net]} { lassign [dict get $r $net] lo hi; dict set r $net [list [expr {min($lo, $cy)}] [expr {max($hi, $cy)}]] } else { dict set r $net [list $cy $cy] }
                }
                lappend ranges $r
            }
        }
    }
    # chunks as lists of block indices
    set k 0
    set secs {}
    foreach sec $sections {
        set s {}
        foreach ch $sec { set c {}; foreach b $ch { lappend c $k; incr k }; lappend s $c }
        lappend secs $s
    }
    set all [concat {*}[lmap sec $sections {concat {*}$sec}]]
    set best ""; set bcost 0
    foreach sorder [perms $secs] {
        set orders {{}}
        foreach s $sorder {
            set next {}
            foreach o $orders { foreach p [perms $s] { lappend next [concat $o {*}$p] } }
            set orders $next
        }
        foreach o $orders {
            set bl [lmap i $o {lindex $all $i}]
            lassign [stack $bl] offs
            set sp $fixed
            foreach i $o off $offs {
                set dy [lindex $off 1]
                dict for {net lh} [lindex $ranges $i] {
                    lassign $lh lo hi
                    set lo [expr {$lo + $dy}]; set hi [expr {$hi + $dy}]
                    if {[dict exists $sp $net]} { lassign [dict get $sp $net] a b; dict set sp $net [list [expr {min($a, $lo)}] [expr {max($b, $hi)}]] } else { dict set sp $net [list $lo $hi] }
                }
            }
            set cost 0
            dict for {net lh} $sp { set cost [expr {$cost + [lindex $lh 1] - [lindex $lh 0]}] }
            if {$best eq "" || $cost < $bcost} { set best $bl; set bcost $cost }
        }
    }
    return $best
}

# MIM capacitors, right of the bus (x >= mx0) over the device column. A capacitor
# device's MF cells stand in columns of `rows` cells, mim_gap_y apart; in a column the
# bottom plates are one met3 shape (bridges over the gaps), the top plates are joined
# by met4 bridges and so are the bottom-plate stubs. Columns stand mim_gap_x apart in
# tiers no wider than wmax (a column wider than that gets a tier of its own); under
# each tier runs one met5 track per net of its columns (to the bus on the left), and
# each column drops a met4 strap from its lowest top plate and one from its lowest
# stub to its nets' tracks, with a via4 there. The number of rows is the one that
# makes the stack of tiers lowest.
# Returns dict: paints insts tracks placed right top
proc tubias::lay::plan_mims {caps capinfo mx0 wmax} {
    set paints {}; set insts {}; set tracks {}; set placed {}
    if {![llength $caps]} { return [dict create paints {} insts {} tracks {} placed {} right 0 top 0] }
    set devs {}
    foreach c $caps { dict lappend devs [lindex $c 0] $c }
    set nmax 0
    dict for {dn cs} $devs { set nmax [expr {max($nmax, [llength $cs])}] }
    set m5p [expr {[r m5_w] + [r m5_s]}]
    set best ""
    for {set rows 1} {$rows <= $nmax} {incr rows} {
        # columns {cells width height}, then tiers of columns
        set cols {}
        dict for {dn cs} $devs {
            set ci [dict get $capinfo [lrange [lindex $cs 0] 3 4]]
            lassign [dict get $ci bbox] bx0 by0 bx1 by1
            for {set k 0} {$k < [llength $cs]} {incr k $rows} {
                set col [lrange $cs $k [expr {$k + $rows - 1}]]
                lappend cols [list $col [expr {$bx1 - $bx0}] [expr {[llength $col] * ($by1 - $by0 + [r mim_gap_y]) - [r mim_gap_y]}]]
            }
        }
        set tiers {}; set cur {}; set x $mx0
        foreach c $cols {
            if {[llength $cur] && $x + [lindex $c 1] > $wmax} { lappend tiers $cur; set cur {}; set x $mx0 }
            lappend cur $c
            set x [expr {$x + [lindex $c 1] + [r mim_gap_x]}]
        }
        lappend tiers $cur
        set h 0
        set tplan {}
        foreach t $tiers {
            set nets {}
            foreach c $t { foreach cap [lindex $c 0] { foreach net [lrange $cap 1 2] { if {$net ni $nets} { lappend nets $net } } } }
            set strip [expr {[r m4_pad] + ([llength $nets] - 1) * $m5p + [r m5_s]}]
            set ch 0
            foreach c $t { set ch [expr {max($ch, [lindex $c 2])}] }
            lappend tplan [list $t $nets $h $strip]
            set h [expr {$h + $strip + $ch + [r mim_gap_x]}]
        }
        if {$best eq "" || $h < [lindex $best 0]} { set best [list $h $tplan] }
    }
    set right 0; set top 0
    foreach tp [lindex $best 1] {
        lassign $tp t nets y0 strip
        set ynet {}
        set i 0
        foreach net $nets { dict set ynet $net [expr {$y0 + [r m4_pad] / 2 + $i * $m5p}]; incr i }
        set ya [expr {$y0 + $strip}]
        set x $mx0
        set via_x1 {}
        foreach c $t {
            set col [lindex $c 0]
            lassign [lindex $col 0] - c0 c1 w l
            set ci [dict get $capinfo [list $w $l]]
            lassign [dict get $ci bbox] bx0 by0 bx1 by1
            lassign [dict get $ci m3] m3x0 m3y0 m3x1 m3y1
            lassign [dict get $ci top] tx0 ty0 tx1 ty1
            lassign [dict get $ci stub] sx0 sy0 sx1 sy1
            if {$tx1 - $tx0 < [r m4_pad] || $sy1 - $sy0 < [r m4_pad]} {
                error "tubias layout: MIM of [expr {$w / 1000.0}] x [expr {$l / 1000.0}] um is too small for its met4 straps"
            }
            set ox [gup [expr {$x - $bx0}]]
            set pitch [expr {$by1 - $by0 + [r mim_gap_y]}]
            set oy0 [gup [expr {$ya - $by0}]]
            set tc [expr {$ox + ($tx0 + $tx1) / 2}]
            set j 0
            foreach cap $col {
                set oy [expr {$oy0 + $j * $pitch}]
                lappend insts [list [dict get $ci cell] $ox $oy [lindex $cap 0]]
                lappend placed [list [lindex $cap 0] [rmove [list $bx0 $by0 $bx1 $by1] $ox $oy]]
                if {$j > 0} {
                    # bridges over the gap to the cell below: met3 plate, met4 top plate, met4 stub
                    set py [expr {$oy - $pitch}]
                    lappend paints [list metal3 [list [expr {$ox + $m3x0}] [expr {$py + $m3y1}] [expr {$ox + $m3x1}] [expr {$oy + $m3y0}]]]
                    lappend paints [list metal4 [list [expr {$tc - [r m4_pad] / 2}] [expr {$py + $ty1}] [expr {$tc + [r m4_pad] / 2}] [expr {$oy + $ty0}]]]
                    lappend paints [list metal4 [list [expr {$ox + $sx0}] [expr {$py + $sy1}] [expr {$ox + $sx1}] [expr {$oy + $sy0}]]]
                }
                set top [expr {max($top, $oy + $by1)}]
                incr j
            }
            # straps from the lowest cell down to the tracks, via4 at the ends
            set sc [expr {$ox + ($sx0 + $sx1) / 2}]
            foreach {net cx yend} [list $c0 $tc [expr {$oy0 + $ty0}] $c1 $sc [expr {$oy0 + $sy0}]] {
                set yt [dict get $ynet $net]
                lappend paints [list metal4 [list [expr {$cx - [r m4_pad] / 2}] [expr {$yt - [r m4_pad] / 2}] [expr {$cx + [r m4_pad] / 2}] [expr {$yend + [r m4_pad] / 2}]]]
                lappend paints [list via4 [rcentre [list $cx $yt] [r via4] [r via4]]]
                set xe [expr {$cx + [r via4] / 2 + [r m5_end]}]
                dict set via_x1 $net [expr {[dict exists $via_x1 $net] ? max([dict get $via_x1 $net], $xe) : $xe}]
            }
            # the strap's met4 pad and the met5 track beyond its via4
            set right [expr {max($right, $ox + $bx1, $sc + max([r m4_pad] / 2, [r via4] / 2 + [r m5_end]))}]
            set x [expr {$ox + $bx1 + [r mim_gap_x]}]
        }
        dict for {net x1} $via_x1 { lappend tracks [list $net m5 [dict get $ynet $net] $x1 $x1] }
    }
    return [dict create paints $paints insts $insts tracks $tracks placed $placed right $right top $top]
}

# The areas (mm²) of the plans that best_cell's search compares (dry, the device-list order)
# at the device-column widths WTS (nm), in the form SPARE (1, or 0: lean): the area
# estimate's quick screen (area.tcl) runs a few of them
proc tubias::lay::dry_areas {groups caps infos capinfo pins spare_form wts {fixed {}}} {
    variable memo
    unset -nocomplain memo
    variable roles [net_roles $groups $caps $pins]
    variable spare $spare_form
    set out {}
    foreach wt $wts {
        lassign [dict get [plan_cell $groups $caps $infos $capinfo $pins $wt 1 $fixed] bbox] x0 y0 x1 y1
        lappend out [expr {double($x1 - $x0) * ($y1 - $y0) / 1e12}]
    }
    return $out
}

# Choose the device-column width and the MIM grid columns with the smallest bounding box
# (fixed: blocks of their own size, plan_res and plan_pnp; no column narrower than they are)
# CHOICE ({wt UM spare 0|1}, the search's result made beforehand: tubias::pair_area) skips
# the search and plans that column width and form
proc tubias::lay::best_cell {groups caps infos capinfo pins {fixed {}} {choice {}}} {
    # block plans are remembered per cell (the group ids of two cells may coincide)
    variable memo
    unset -nocomplain memo
    set wmin 0
    foreach g $groups {
        lassign [dict get [dict get $infos [dict get $g key]] bbox] ux0 uy0 ux1 uy1
        set wmin [expr {max($wmin, $ux1 - $ux0 + 2 * [kr [dict get $g kind] ring_clear])}]
    }
    foreach b $fixed {
        lassign [dict get $b outline] ox0 oy0 ox1 oy1
        set wmin [expr {max($wmin, [gup [expr {$ox1 - $ox0}]])}]
    }
    variable roles [net_roles $groups $caps $pins]
    # first with every sensitive net off the gates of others; if that pair is larger
    # than area_max, again in the lean form (see plan_cell)
    variable spare
    if {[llength $choice]} {
        set spare [dict get $choice spare]
        set best [expr {int(round([dict get $choice wt] * 1000))}]
        set plan [plan_cell $groups $caps $infos $capinfo $pins $best 0 $fixed]
        dict set plan choice [list wt [expr {$best / 1000.0}] spare $spare]
        return $plan
    }
    foreach spare {1 0} {
        set best ""
        set barea 0
        for {set wt $wmin} {$wt <= $wmin + [r wt_span]} {incr wt [r wt_step]} {
            set plan [plan_cell $groups $caps $infos $capinfo $pins $wt 1 $fixed]
            lassign [dict get $plan bbox] x0 y0 x1 y1
            set a [expr {double($x1 - $x0) * ($y1 - $y0)}]
            if {$best eq "" || $a < $barea - 1e-6} { set best $wt; set barea $a }
        }
        set plan [plan_cell $groups $caps $infos $capinfo $pins $best 0 $fixed]
        lassign [dict get $plan bbox] x0 y0 x1 y1
        if {($x1 - $x0) * ($y1 - $y0) / 1e12 <= [rv area_max]} { break }
    }
    dict set plan choice [list wt [expr {$best / 1000.0}] spare $spare]
    return $plan
}

#======================================================================
# Standard-cell rows (pure planning). Items are {inv NAME} or {sub NAME width}.
# Row-local y: 0 = VGND rail centre of a normal row, height 2.72.
#======================================================================
# the OTA-like cell: a tap, then the inverters; nets with several pins get met2
# tracks on the row levels, pins reached by met1 stubs (mcon on the pin's label box)
proc tubias::lay::plan_stdrow {circ stock} {
    variable tap_pads
    variable row_levels
    variable tapcell
    set paints {}; set insts {}; set labels {}
    set tapw [cellw [dict get $stock $tapcell]]
    lappend insts [list $tapcell 0 0 tap]
    set x $tapw
    set pins {}
    set nets {}
    set since 0
    foreach dev [dict get $circ devices] {
        lassign $dev name kind dn prm
        if {$kind ne "inv"} { error "tubias layout: a standard-cell row holds inv only, not $kind ($name)" }
        set cn [dict get $prm cell]
        set inv [dict get $stock $cn]
        set invw [cellw $inv]
        # another tap when the cells since the last one would get too far from it (LU);
        # it joins the wells through the well itself, so it needs no metal
        if {$since + $invw > [r tap_pitch]} {
            lappend insts [list $tapcell $x 0 tap]
            set x [expr {$x + $tapw}]
            set since 0
        }
        set since [expr {$since + $invw}]
        lappend insts [list $cn $x 0 $name]
        foreach pin {A Y} {
            set box [pin_box $inv $pin]
            set net [dict get $dn $pin]
            dict lappend pins $net [rmove $box $x 0]
        }
        foreach pin {VPWR VGND VPB VNB} {
            set net [dict get $dn $pin]
            if {[dict exists $nets $pin] && [dict get $nets $pin] ne $net} { error "tubias layout: $name: $pin on $net, the row's is [dict get $nets $pin]" }
            dict set nets $pin $net
        }
        set x [expr {$x + $invw}]
    }
    set width $x
    # tap pads: VPB and VNB on met2 pads
    foreach w {VPB VNB} {
        dict for {ly rect} [dict get $tap_pads $w] {
            lappend paints [list [expr {$ly eq "m1" ? "metal1" : ($ly eq "mcon" ? "viali" : "via1")}] [lmap v $rect {nm $v}]]
        }
        lassign [lmap v [dict get $tap_pads $w via1] {nm $v}] x0 y0 x1 y1
        lappend paints [list metal2 [list [expr {$x0 - [r via1_ext]}] $y0 [expr {$x1 + [r via1_ext]}] $y1]]
    }
    # signal nets: one pin -> label pad; several -> a met2 track on a free level
    set levels [lmap v $row_levels {nm $v}]
    set used {}
    set sig {}
    dict for {net boxes} $pins {
        if {[llength $boxes] < 2} { continue }
        set xs [lmap b $boxes {expr {([lindex $b 0] + [lindex $b 2]) / 2}}]
        set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
        set lv ""
        foreach l $levels {
            set ok 1
            foreach u $used { lassign $u ul ulo uhi; if {$ul == $l && $lo <= $uhi + [r via1] + [r trk_s] && $ulo <= $hi + [r via1] + [r trk_s]} { set ok 0 } }
            if {$ok} { set lv $l; break }
        }
        if {$lv eq ""} { error "tubias layout: no free met2 level in the row for net $net" }
        lappend used [list $lv $lo $hi]
        set v1 [r via1]
        lappend paints [list metal2 [list [expr {$lo - $v1 / 2 - [r trk_end]}] [expr {$lv - [r trk_w] / 2}] [expr {$hi + $v1 / 2 + [r trk_end]}] [expr {$lv + [r trk_w] / 2}]]]
        foreach b $boxes {
            lassign $b bx0 by0 bx1 by1
            set cx [expr {($bx0 + $bx1) / 2}]; set cy [expr {($by0 + $by1) / 2}]
            lappend paints [list viali $b]
            set dw [r drop_w]
            set ylo [expr {min($by0 - [r mcon_ext], $lv - $v1 / 2 - [r via1_ext])}]
            set yhi [expr {max($by1 + [r mcon_ext], $lv + $v1 / 2 + [r via1_ext])}]
            lappend paints [list metal1 [list [expr {$cx - $dw / 2}] $ylo [expr {$cx - $dw / 2 + $dw}] $yhi]]
            lappend paints [list via1 [rcentre [list $cx $lv] $v1 $v1]]
        }
        lappend sig $net
    }
    # ports: label pads over single pins of port nets, rails, tap pads
    set plist [dict get $circ pins]
    set i 1
    foreach p $plist {
        set found 0
        set rh [cellh [dict get $stock $tapcell]]
        foreach {role ly rect} [list VPWR metal1 [list 0 [expr {$rh - [r pin_pad] / 2}] [r pin_pad] [expr {$rh + [r pin_pad] / 2}]] \
                                    VGND metal1 [list 0 [expr {-[r pin_pad] / 2}] [r pin_pad] [expr {[r pin_pad] / 2}]] \
                                    VPB metal2 [lmap v [dict get $tap_pads VPB via1] {nm $v}] \
                                    VNB metal2 [lmap v [dict get $tap_pads VNB via1] {nm $v}]] {
            if {[dict exists $nets $role] && [dict get $nets $role] eq $p} {
                if {$ly eq "metal1"} { lappend paints [list metal1 $rect] }
                lappend labels [list $p $ly $rect $i]; set found 1; break
            }
        }
        if {!$found} {
            if {![dict exists $pins $p]} { error "tubias layout: port $p of the row touches no pin" }
            set b [lindex [dict get $pins $p] 0]
            if {$p in $sig} {
                lappend labels [list $p metal1 $b $i]
            } else {
                lappend paints [list locali $b]
                lappend labels [list $p locali $b $i]
            }
        }
        incr i
    }
    return [dict create width $width paints $paints insts $insts labels $labels pins $pins nets $nets]
}

# the label box of a pin of a stock cell on li; with several, the one whose
# centre is nearest to y (or the first)
proc tubias::lay::pin_box {cell pin {y ""}} {
    set best ""
    foreach l [dict get $cell labels] {
        lassign $l txt ly rect
        if {$txt ne $pin || $ly ne "locali"} { continue }
        if {$y eq ""} { return $rect }
        set d [expr {abs(([lindex $rect 1] + [lindex $rect 3]) / 2 - $y)}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $rect] }
    }
    if {$best eq ""} { error "tubias layout: stock cell has no li label $pin" }
    return [lindex $best 1]
}
proc tubias::lay::cellh {cell} {
    return [expr {[lindex [dict get $cell fixed] 3] - [lindex [dict get $cell fixed] 1]}]
}
# the largest met1 label box of a name (a standard cell's rail)
proc tubias::lay::rail_rect {cell name} {
    set best ""; set ba -1
    foreach l [dict get $cell labels] {
        lassign $l txt ly rect
        if {$txt ne $name || $ly ne "metal1"} { continue }
        lassign $rect x0 y0 x1 y1
        if {($x1 - $x0) * ($y1 - $y0) > $ba} { set ba [expr {($x1 - $x0) * ($y1 - $y0)}]; set best $rect }
    }
    if {$best eq ""} { error "tubias layout: stock cell has no met1 label $name" }
    return $best
}
proc tubias::lay::cellw {cell} {
    return [expr {[lindex [dict get $cell fixed] 2] - [lindex [dict get $cell fixed] 0]}]
}

# The served block: the pair on top, rows of loads and the OTA below it.
#   pairplan: plan of the pair (bus, bbox); ota: plan of the OTA row cell
proc tubias::lay::plan_top {circ pairplan otaplan stock} {
    variable tap_pads
    variable tapcell
    set tapw [cellw [dict get $stock $tapcell]]
    set rowh [cellh [dict get $stock $tapcell]]
    set ::tubias::lay::rowh $rowh
    # half the height of the met1 rails, from the tap cell's VGND rail
    lassign [rail_rect [dict get $stock $tapcell] VGND] - ry0 - ry1
    set railh [expr {($ry1 - $ry0) / 2}]
    lassign [dict get $pairplan bbox] px0 py0 px1 py1
    set xr0 [dict get $pairplan xcol]
    set xr1 $px1
    set paints {}; set insts {}; set labels {}
    # pair instance: its origin at (0, 0) of the top; rows below
    set pairdev ""; set otadev ""
    set items {}
    set rails {}
    foreach dev [dict get $circ devices] {
        lassign $dev name kind dn prm
        switch $kind {
            sub {
                if {[dict get $prm cell] eq "tubias_pair"} { set pairdev $dev } else { set otadev $dev; lappend items [list sub $name [dict get $otaplan width]] }
            }
            inv {
                if {[dict get $dn A] ne [dict get $dn Y]} { error "tubias layout: load $name must have A tied to Y" }
                lappend items [list inv $name [cellw [dict get $stock [dict get $prm cell]]] [dict get $prm cell]]
                foreach pin {VPWR VGND VPB VNB} { dict set rails $pin [dict get $dn $pin] }
            }
            default { error "tubias layout: top-level device $name of kind $kind is not supported" }
        }
    }
    if {$pairdev eq ""} { error "tubias layout: the top has no tubias_pair" }
    lappend insts [list tubias_pair 0 0 [lindex $pairdev 0] 0]
    # rows, filled left to right; a tap starts each row and follows every tap_pitch.
    # The OTA block (the last item: no row lies below it) joins a row of loads only when its
    # inverters are the loads' own cell; of any other cell it starts a row of its own, after
    # that row's tap, once a row lies above it. What this holds: the implants where two rows
    # meet at a rail. The kit's cells carry their own psdm/nsdm, in bands to their edges and
    # 0.19 past the rails, and tap_1 the opposite one from 0.19 inside each rail; Magic derives
    # a cell's implant from its diffusion (0.125 around it, 0.11 short of the rails) and puts
    # in the parent what two cells need beyond their own: two ends facing each other across
    # the rail, 0.22 to 0.38 apart along it, get a bridge 0.38 wide reaching 0.49 past it. Magic's
    # implant of inv_2 to inv_16 ends 0.01 to 0.175 inside the cell's edge (inv_1's 0.215 and
    # 0.245); where such an end and a load's meet that way beside a tap, the bridge enters the
    # tap: a sliver 5 nm into its opposite implant, nearer than 0.38 to the next cell's, which
    # KLayout counts (psdm.1, nsdm.1) and Magic's DRC does not see. Which offsets of the block
    # under a load row do it depends on the cell (drawn once for every neighbourhood the fill
    # gives from 8 to 64 um rows and 1 to 120 loads: 108 of 493 failed when every block joined
    # the rows); an OTA of inv_1 meets the rows with taps and inv_1 alone, and one in a row of
    # its own meets the row above at one offset a size: 249 neighbourhoods, all clean;
    # tests/test_calls.tcl draws a call of each size and holds that both rails occur.
    set loadcells [lsort -unique [lmap it $items {expr {[lindex $it 0] eq "inv" ? [lindex $it 3] : [continue]}}]]
    set otacells [lsort -unique [lmap i [dict get $otaplan insts] {expr {[lindex $i 0] eq $tapcell ? [continue] : [lindex $i 0]}}]]
    set ownrow [expr {[llength [lmap c $otacells {expr {$c in $loadcells ? [continue] : $c}}]] > 0}]
    set rows {}
    set cur {}
    set x [expr {$xr0 + $tapw}]
    set sincetap 0
    lappend cur [list tap $xr0]
    foreach it $items {
        lassign $it kind name w cn
        if {($x + $w > $xr1 || ($kind eq "sub" && $ownrow && [llength $rows])) && [llength $cur] > 1} {
            lappend rows $cur
            set cur [list [list tap $xr0]]
            set x [expr {$xr0 + $tapw}]
            set sincetap 0
        }
        if {$kind eq "inv" && $sincetap + $w > [r tap_pitch]} {
            lappend cur [list tap $x]
            set x [expr {$x + $tapw}]
            set sincetap 0
        }
        lappend cur [list $kind $x $name $cn]
        set x [expr {$x + $w}]
        set sincetap [expr {$sincetap + $w}]
    }
    lappend rows $cur
    # row i (0 = just below the pair) is flipped when i is even: rows i, i+1 share rails
    set ytop [expr {-[r row_gap]}]
    set n [llength $rows]
    set rowinfo {}
    for {set i 0} {$i < $n} {incr i} {
        # row-local y 0 (VGND side) maps to: normal rows base, flipped rows base+h going down
        set base [expr {$ytop - ($i + 1) * $rowh}]
        set flip [expr {$i % 2 == 0}]
        lappend rowinfo [list $base $flip]
        set row [lindex $rows $i]
        set last 0
        foreach e $row {
            lassign $e kind x name cn
            set oy [expr {$flip ? $base + $rowh : $base}]
            set cell [dict get [list tap $tapcell inv $cn sub tubias_ota] $kind]
            lappend insts [list $cell $x $oy [expr {$kind eq "tap" ? "" : $name}] $flip]
            if {$kind eq "tap"} {
                foreach w {VPB VNB} {
                    dict for {ly rect} [dict get $tap_pads $w] {
                        lappend paints [list [dict get {m1 metal1 mcon viali via1 via1} $ly] [ymap [rmove [lmap v $rect {nm $v}] $x 0] $base $flip]]
                    }
                }
                set last [expr {max($last, $x)}]
            } elseif {$kind eq "inv"} {
                # A tied to Y: mcon on both label boxes, a met1 bar between
                set inv [dict get $stock $cn]
                set a [pin_box $inv A]; set yy [pin_box $inv Y [expr {([lindex $a 1] + [lindex $a 3]) / 2}]]
                foreach b [list $a $yy] { lappend paints [list viali [ymap [rmove $b $x 0] $base $flip]] }
                set bar [list [expr {[lindex $a 0] - [r mcon_ext]}] [expr {[lindex $a 1] - [r mcon_encl]}] [expr {[lindex $yy 2] + [r mcon_ext]}] [expr {[lindex $a 3] + [r mcon_encl]}]]
                lappend paints [list metal1 [ymap [rmove $bar $x 0] $base $flip]]
            } else {
                # the OTA's own tap is its first item: the straps reach it
                set last [expr {max($last, $x)}]
                set otapos [list $x $oy $flip]
            }
        }
        # straps: VPB and VNB on met2 from the bus to the last tap
        foreach w {VPB VNB} {
            lassign [lmap v [dict get $tap_pads $w via1] {nm $v}] vx0 vy0 vx1 vy1
            set net [dict get $rails $w]
            set bx [dict get $pairplan busx $net]
            set vc [expr {($vy0 + $vy1) / 2}]
            set s [list [expr {$bx + [r bus_w] / 2 - [r via2] / 2 - [r via2_ext]}] [expr {$vc - [r via2_pad] / 2}] [expr {$last + $vx1 + [r via1_ext]}] [expr {$vc + [r via2_pad] / 2}]]
            lappend paints [list metal2 [ymap $s $base $flip]]
            set c [list [expr {$bx + [r bus_w] / 2}] [expr {($vy0 + $vy1) / 2}]]
            lappend paints [list via2 [ymap [rcentre $c [r via2] [r via2]] $base $flip]]
        }
    }
    # rails: every distinct rail line, met1 from the bus to the row start, via stacks to the columns
    set railnets {}
    for {set i 0} {$i <= $n} {incr i} {
        # line between row i-1 and row i (from the top): y = ytop - i*h
        set yl [expr {$ytop - $i * $rowh}]
        # which rail: row 0 is flipped, its top (y = ytop) is VGND
        set role [expr {$i % 2 == 0 ? "VGND" : "VPWR"}]
        lappend railnets [list $yl $role]
    }
    set lastvpwr ""
    foreach rl $railnets {
        lassign $rl yl role
        set net [dict get $rails $role]
        set cols [list $net]
        if {$role eq "VPWR"} { set lastvpwr $yl }
        lappend railcols [list $yl $role $cols]
    }
    # the sense pins join the regulated rails at the rail farthest from the pair
    set sense {}
    foreach {pairpin role} {VDDS VPWR VSSS VGND} {
        set net [dict get [lindex $pairdev 2] $pairpin]
        dict set sense $role [list $pairpin $net]
    }
    set lastof {}
    foreach rl $railcols { lassign $rl yl role; dict set lastof $role $yl }
    foreach rl $railcols {
        lassign $rl yl role cols
        set net [dict get $rails $role]
        set cl [list [dict get $pairplan busx $net]]
        lassign [dict get $sense $role] pp pn
        if {$yl == [dict get $lastof $role]} { lappend cl [dict get $pairplan busx $pp] }
        set xmin [tcl::mathfunc::min {*}$cl]
        lappend paints [list metal1 [list $xmin [expr {$yl - $railh}] $xr0 [expr {$yl + $railh}]]]
        foreach bx $cl {
            set cx [expr {$bx + [r bus_w] / 2}]
            set v1x [expr {$bx + [r bus_w] + [r bus_s] / 2}]
            lappend paints [list via1 [rcentre [list $v1x $yl] [r via1] [r via1]]]
            lappend paints [list metal2 [list [expr {$cx - [r via2] / 2 - [r via2_ext]}] [expr {$yl - [r via2_pad] / 2}] [expr {$v1x + [r via1] / 2 + [r via1_ext]}] [expr {$yl + [r via2_pad] / 2}]]]
            lappend paints [list via2 [rcentre [list $cx $yl] [r via2] [r via2]]]
        }
    }
    set ybot [expr {$ytop - $n * $rowh}]
    # trunks: the pair's columns of the nets used below, down to the last rail
    set trunk {}
    foreach role {VPWR VGND VPB VNB} { lappend trunk [dict get $rails $role] }
    foreach role {VPWR VGND} { lappend trunk [lindex [dict get $sense $role] 0] }
    foreach net [lsort -unique $trunk] {
        set bx [dict get $pairplan busx $net]
        lappend paints [list metal3 [list $bx [expr {$ybot - [r bus_ext]}] [expr {$bx + [r bus_w]}] 0]]
    }
    # ports
    set pairnets [lindex $pairdev 2]
    set i 1
    foreach p [dict get $circ pins] {
        set done 0
        dict for {pp net} $pairnets {
            if {$net eq $p} {
                set bx [dict get $pairplan busx $pp]
                set rect [list $bx [expr {$py0 + [r bus_w]}] [expr {$bx + [r bus_w]}] [expr {$py0 + 2 * [r bus_w]}]]
                lappend paints [list metal3 $rect]
                lappend labels [list $p metal3 $rect $i]
                set done 1; break
            }
        }
        if {!$done && $otadev ne ""} {
            dict for {op net} [lindex $otadev 2] {
                if {$net eq $p && [dict exists [dict get $otaplan pins] $op]} {
                    lassign $otapos ox oy fl
                    set b [lindex [dict get [dict get $otaplan pins] $op] 0]
                    set rect [ymap [rmove $b $ox 0] [expr {$fl ? $oy - $rowh : $oy}] $fl]
                    lappend paints [list locali $rect]
                    lappend labels [list $p locali $rect $i]
                    set done 1; break
                }
            }
        }
        if {!$done} { error "tubias layout: top pin $p is reached by nothing" }
        incr i
    }
    # the rows' right end: an item wider than what is left of the pair's width starts a row of
    # its own and may reach past it (a large OTA cell)
    set rx $px1
    foreach row $rows {
        foreach e $row {
            lassign $e kind x name cn
            set w [expr {$kind eq "tap" ? $tapw : ($kind eq "sub" ? [dict get $otaplan width] : [cellw [dict get $stock $cn]])}]
            set rx [expr {max($rx, $x + $w)}]
        }
    }
    set bbox [list 0 [expr {$ybot - [r bus_ext]}] $rx $py1]
    return [dict create paints $paints insts $insts labels $labels bbox $bbox rows $n]
}

# A cell of sub-cells side by side (tubias_top_ptat: the PTAT reference and the served
# block), left to right in device-list order, cell_gap apart, bottoms at y = 0.
#   subs: dict cell -> {bbox labels} of each child's plan (labels {text layer rect port})
# A net that reaches pins of two or more children (IREF from the reference's IOUT, the
# supplies) gets a met4 wire below the cells (wire_y0 down, one per net); each such pin
# must be a bus column (a met3 label), which is continued down in met3 to its wire with
# a via3. Ports in the device list's pin order: on the net's wire, or on a parent shape
# over the child's own pin label.
proc tubias::lay::plan_side {circ subs} {
    set insts {}; set paints {}; set labels {}
    set x 0
    set conns {}
    set bbox ""
    foreach dev [dict get $circ devices] {
        lassign $dev name kind nets prm
        if {$kind ne "sub"} { error "tubias layout: $name: a cell of sub-cells holds sub-cells only, not $kind" }
        set cell [dict get $prm cell]
        if {![dict exists $subs $cell]} { error "tubias layout: $name: no plan of $cell" }
        lassign [dict get $subs $cell bbox] x0 y0 x1 y1
        set ox [expr {$x - $x0}]
        lappend insts [list $cell $ox 0 $name 0]
        set bbox [runion $bbox [list [expr {$x0 + $ox}] $y0 [expr {$x1 + $ox}] $y1]]
        set x [expr {$x1 + $ox + [r cell_gap]}]
        # the child's pins: net of the parent -> {layer rect}
        dict for {pin net} $nets {
            set found ""
            foreach l [dict get $subs $cell labels] {
                lassign $l text ly rect idx
                if {$text eq $pin && $idx ne ""} { set found [list $ly [rmove $rect $ox 0]]; break }
            }
            if {$found eq ""} { error "tubias layout: $name: $cell has no pin $pin" }
            dict lappend conns $net $found
        }
    }
    set wires {}
    set k 0
    set hw [expr {[r wire_w] / 2}]
    dict for {net cs} $conns {
        if {[llength $cs] < 2} { continue }
        set yw [expr {-[r wire_y0] - $k * ([r wire_w] + [r wire_s])}]
        set xs {}
        foreach c $cs {
            lassign $c ly rect
            if {$ly ne "metal3"} { error "tubias layout: net $net joins a pin that is not a bus column ($ly)" }
            lassign $rect cx0 cy0 cx1 cy1
            set xc [expr {($cx0 + $cx1) / 2}]
            lappend xs $xc
            lappend paints [list metal3 [list $cx0 [expr {$yw - [r via3] / 2 - [r bus_ext]}] $cx1 $cy1]]
            lappend paints [list via3 [rcentre [list $xc $yw] [r via3] [r via3]]]
        }
        set ext [expr {[r via3] / 2 + [r via1_ext]}]
        set w [list [expr {[tcl::mathfunc::min {*}$xs] - $ext}] [expr {$yw - $hw}] [expr {[tcl::mathfunc::max {*}$xs] + $ext}] [expr {$yw + $hw}]]
        lappend paints [list metal4 $w]
        dict set wires $net $w
        set bbox [runion $bbox [list [lindex $w 0] [expr {$yw - [r via3] / 2 - [r bus_ext]}] [lindex $w 2] [lindex $w 3]]]
        incr k
    }
    set i 1
    foreach p [dict get $circ pins] {
        if {[dict exists $wires $p]} {
            lassign [dict get $wires $p] wx0 wy0 wx1 wy1
            lappend labels [list $p metal4 [list $wx0 $wy0 [expr {$wx0 + $wy1 - $wy0}] $wy1] $i]
        } elseif {[dict exists $conns $p]} {
            lassign [lindex [dict get $conns $p] 0] ly rect
            lappend paints [list $ly $rect]
            lappend labels [list $p $ly $rect $i]
        } else {
            error "tubias layout: pin $p reaches no sub-cell"
        }
        incr i
    }
    # internal nets on wires are named too
    dict for {net w} $wires {
        if {$net in [dict get $circ pins]} { continue }
        lassign $w wx0 wy0 wx1 wy1
        lappend labels [list $net metal4 [list $wx0 $wy0 [expr {$wx0 + $wy1 - $wy0}] $wy1] ""]
    }
    return [dict create insts $insts paints $paints labels $labels bbox $bbox wires $wires]
}

# row-local rectangle -> top coordinates (row base y; flipped rows mirror about the row)
proc tubias::lay::ymap {rect base flip} {
    variable rowh
    lassign $rect x0 y0 x1 y1
    set h $rowh
    if {$flip} { return [list $x0 [expr {$base + $h - $y1}] $x1 [expr {$base + $h - $y0}]] }
    return [list $x0 [expr {$base + $y0}] $x1 [expr {$base + $y1}]]
}

#======================================================================
# Magic side (these run inside Magic)
#======================================================================
proc tubias::lay::slurp {path} { set f [open $path]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }

# generate a cell with the kit's generator in the scratch cell, save it, parse it
proc tubias::lay::gen {dev params} {
    load tubias_scratch
    box 0um 0um 0um 0um
    magic::gencell sky130::$dev GEN {*}$params
    set cell [instance list celldef GEN]
    if {$cell eq ""} { error "tubias layout: gencell $dev $params made no cell" }
    select cell GEN
    delete
    load $cell
    save $cell
    load tubias_scratch
    return [list $cell [mag_parse [slurp $cell.mag]]]
}

proc tubias::lay::unit_infos {groups} {
    variable kinds
    set infos {}
    foreach g $groups {
        set key [dict get $g key]
        if {[dict exists $infos $key]} { continue }
        set gen [dict get [dict get $kinds [dict get $g kind]] gen]
        lassign [gen $gen [list w [expr {[dict get $g w] / 1000.0}] l [expr {[dict get $g l] / 1000.0}] nf 1 m 1 guard 0 topc 1 botc 0]] cell mag
        set geo [mos_geometry $mag]
        dict set geo cell $cell
        dict set infos $key $geo
        # a MOS capacitor's fingers may also be drawn nf to a cell, sharing source/drain
        if {[dict get $g quiet]} {
            for {set nf 2} {$nf <= min([llength [dict get $g units]], [rv capnf_max])} {incr nf} {
                lassign [gen $gen [list w [expr {[dict get $g w] / 1000.0}] l [expr {[dict get $g l] / 1000.0}] nf $nf m 1 guard 0 topc 1 botc 0]] cell mag
                set geo [mos_geometry $mag $nf]
                dict set geo cell $cell
                dict set infos [concat $key $nf] $geo
            }
        }
    }
    return $infos
}

proc tubias::lay::cap_infos {caps} {
    set out {}
    foreach c $caps {
        lassign $c - - - w l
        if {[dict exists $out [list $w $l]]} { continue }
        lassign [gen sky130_fd_pr__cap_mim_m3_1 [list w [expr {$w / 1000.0}] l [expr {$l / 1000.0}]]] cell mag
        set geo [mim_geometry $mag]
        dict set geo cell $cell
        dict set out [list $w $l] $geo
    }
    return $out
}

# the resistor array: one generated cell of all fingers (nx), its guard ring with met1 on
# every side; the fingers' end pads (met1) left to right
proc tubias::lay::res_info {devs} {
    variable arrays
    set l ""
    foreach d $devs {
        set dl [dict get [lindex $d 3] L]
        if {$l eq ""} { set l $dl }
        if {$dl != $l} { error "tubias layout: resistor fingers of different lengths ($l, $dl um) in one array" }
    }
    drawable $l "a resistor finger's L"
    # (met1 on the left and right sides of the ring only: with a third side the
    # generator's corner contacts break mcon.1/mcon.2)
    lassign [gen [dict get $arrays res gen] [list l $l nx [llength $devs] viagl 100 viagr 100]] cell mag
    set layers [dict get $mag layers]
    set outline ""
    dict for {ly rs} $layers {
        if {$ly in {checkpaint properties labels end}} { continue }
        foreach r $rs { set outline [runion $outline $r] }
    }
    set m1 {}
    foreach ly {metal1 viali} { if {[dict exists $layers $ly]} { lappend m1 {*}[dict get $layers $ly] } }
    set byx {}
    foreach c [dict get $layers xpolycontact] {
        lassign $c cx0 cy0 cx1 cy1
        set pad ""
        foreach r $m1 {
            lassign $r x0 y0 x1 y1
            if {$x0 >= $cx0 && $x1 <= $cx1 && $y0 >= $cy0 && $y1 <= $cy1} { set pad [runion $pad $r] }
        }
        if {$pad eq ""} { error "tubias layout: resistor contact without a met1 pad" }
        dict lappend byx $cx0 $pad
    }
    set fingers {}
    foreach x [lsort -integer [dict keys $byx]] {
        set ps [lsort -integer -index 1 [dict get $byx $x]]
        if {[llength $ps] != 2} { error "tubias layout: resistor finger with [llength $ps] end pads" }
        lappend fingers $ps
    }
    return [dict create cell $cell fixed [dict get $mag fixed] outline $outline fingers $fingers]
}

# the PNP unit: the kit's fixed cell that the generator places (used by reference, never
# saved), read from the kit; its pitch is the generator's step
proc tubias::lay::pnp_info {} {
    variable arrays
    set dev [dict get $arrays pnp gen]
    load tubias_scratch
    box 0um 0um 0um 0um
    magic::gencell sky130::$dev GEN
    set cell [instance list celldef GEN]
    if {$cell eq ""} { error "tubias layout: gencell $dev made no cell" }
    select cell GEN
    delete
    set pitch [nm [dict get [sky130::${dev}_defaults] xstep]]
    set mag [mag_parse [slurp $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag/$cell.mag]]
    set layers [dict get $mag layers]
    set size ""
    dict for {ly rs} $layers {
        if {$ly in {comment checkpaint properties labels end}} { continue }
        foreach r $rs { set size [runion $size $r] }
    }
    lassign $size sx0 sy0 sx1 sy1
    if {$sx0 != 0 || $sy0 != 0} { error "tubias layout: the PNP cell does not start at its origin" }
    set em ""
    foreach r [dict get $layers metal1] { set em [runion $em $r] }
    set bc [dict get $layers nsubdiffcont]
    set bx0 [tcl::mathfunc::min {*}[lmap r $bc {lindex $r 0}]]
    set base_x [expr {$bx0 + [r mcon] / 2}]
    set cc [dict get $layers psubdiffcont]
    set cx0 [tcl::mathfunc::min {*}[lmap r $cc {lindex $r 0}]]
    set cx1 [tcl::mathfunc::max {*}[lmap r $cc {lindex $r 2}]]
    set cy0 [tcl::mathfunc::min {*}[lmap r $cc {lindex $r 1}]]
    set cy1 [tcl::mathfunc::max {*}[lmap r $cc {lindex $r 3}]]
    set h [expr {[r mcon] / 2}]
    load tubias_scratch
    return [dict create cell $cell pitch $pitch size [list $sx1 $sy1] emitter $em base_x $base_x \
                coll_x [list [expr {$cx0 + $h}] [expr {$cx1 - $h}]] coll_y [list [expr {$cy0 + $h}] [expr {$cy1 - $h}]]]
}

proc tubias::lay::stock_cells {circ} {
    set out {}
    foreach dev [dict get $circ devices] {
        if {[lindex $dev 1] eq "inv"} { lappend out [dict get [lindex $dev 3] cell] }
    }
    return $out
}

# draw a plan into a new cell
proc tubias::lay::emit {cell plan} {
    load $cell
    # instances: {cell x y name [flip]}
    set k 0
    foreach i [dict get $plan insts] {
        lassign $i c x y name flip
        box values 0um 0um 0um 0um
        if {$flip ne "" && $flip} {
            getcell $c v child 0 0 parent [um $x] [um $y]
        } else {
            getcell $c child 0 0 parent [um $x] [um $y]
        }
        incr k
    }
    foreach p [dict get $plan paints] {
        lassign $p ly rect
        lassign $rect x0 y0 x1 y1
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        paint $ly
    }
    foreach l [dict get $plan labels] {
        lassign $l text ly rect idx
        lassign $rect x0 y0 x1 y1
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        label $text c $ly
        if {$idx ne ""} { port make $idx }
    }
    select clear
    save $cell
}

# the whole build: circuits in, cells and a manifest out
# CHOICE: the pair's column width and form chosen beforehand from the closed forms of the
# unit cells (area.tcl), drawn once the cells the generator drew are checked against them
proc tubias::lay::build {pair ota top ptat topptat {choice {}}} {
    load tubias_scratch
    lassign [expand $pair] groups caps
    set infos [unit_infos $groups]
    set capinfo [cap_infos $caps]
    set f [open layout.geometry w]
    puts $f [list groups $groups caps $caps infos $infos capinfo $capinfo pins [dict get $pair pins]]
    close $f
    if {[llength $choice]} { check_forms $groups $caps $infos $capinfo }
    set plan [best_cell $groups $caps $infos $capinfo [dict get $pair pins] {} $choice]
    emit tubias_pair $plan
    # stock cells: read from the kit, used by reference
    variable tapcell
    set pdk $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set stock {}
    foreach cn [concat $tapcell [stock_cells $ota] [stock_cells $top]] {
        if {![dict exists $stock $cn]} { dict set stock $cn [mag_parse [slurp $pdk/$cn.mag]] }
    }
    set oplan [plan_stdrow $ota $stock]
    emit tubias_ota $oplan
    set tplan [plan_top $top $plan $oplan $stock]
    emit tubias_top $tplan
    # the PTAT reference: its transistors and MIM as the pair's, the resistor and the PNPs
    # as arrays of their own in the same column
    lassign [split_arrays $ptat] pmos arr
    lassign [expand $pmos] pgroups pcaps
    set pinfos [unit_infos $pgroups]
    set pcapinfo [cap_infos $pcaps]
    set fixed {}
    if {[dict exists $arr res]} {
        # nets the rest of the cell uses (they need a track from the resistor)
        set outside [dict get $ptat pins]
        foreach dev [dict get $ptat devices] {
            if {[lindex $dev 1] ne "res"} { lappend outside {*}[dict values [lindex $dev 2]] }
        }
        set rdevs [dict get $arr res]
        lappend fixed [plan_res $rdevs [res_info $rdevs] [lsort -unique $outside]]
    }
    if {[dict exists $arr pnp]} { lappend fixed [plan_pnp [dict get $arr pnp] [pnp_info]] }
    set pplan [best_cell $pgroups $pcaps $pinfos $pcapinfo [dict get $ptat pins] $fixed]
    emit tubias_ptat $pplan
    # the served block fed by the reference: the two side by side
    set splan [plan_side $topptat [dict create tubias_ptat [dict filter $pplan key bbox labels] tubias_top [dict filter $tplan key bbox labels]]]
    emit tubias_top_ptat $splan
    # the generated device cells, saved by name (never writeall); the kit's fixed cells
    # (the PNP) are used by reference
    set gcells [lsort -unique [lmap i [concat [dict get $plan insts] [dict get $pplan insts]] {expr {[file exists [lindex $i 0].mag] ? [lindex $i 0] : [continue]}}]]
    # manifest
    lassign [dict get $plan bbox] x0 y0 x1 y1
    set m {}
    dict set m pair_bbox_um [lmap v [dict get $plan bbox] {expr {$v / 1000.0}}]
    dict set m pair_area_mm2 [format %.6f [expr {($x1 - $x0) * ($y1 - $y0) / 1e12}]]
    dict set m top_bbox_um [lmap v [dict get $tplan bbox] {expr {$v / 1000.0}}]
    dict set m choice [dict get $plan choice]
    dict set m rows [dict get $tplan rows]
    dict set m device_cells [lsort $gcells]
    dict set m units [lmap i [dict get $plan insts] {list [lindex $i 3] [lindex $i 0] [expr {[lindex $i 1] / 1000.0}] [expr {[lindex $i 2] / 1000.0}]}]
    set tr {}
    foreach t [dict get $plan tracks] { lassign $t net lay yy x1; lappend tr [list $net $lay [expr {$yy / 1000.0}] [expr {$x1 / 1000.0}]] }
    dict set m tracks $tr
    set bus {}
    dict for {net rect} [dict get $plan bus] { dict set bus $net [lmap v $rect {expr {$v / 1000.0}}] }
    dict set m bus $bus
    dict set m blocks [lmap b [dict get $plan blocks] {list [lmap v [lindex $b 0] {expr {$v / 1000.0}}] [lindex $b 1] [lindex $b 2]}]
    # the PTAT reference and the cell of both
    lassign [dict get $pplan bbox] x0 y0 x1 y1
    dict set m ptat_bbox_um [lmap v [dict get $pplan bbox] {expr {$v / 1000.0}}]
    dict set m ptat_area_mm2 [format %.6f [expr {($x1 - $x0) * ($y1 - $y0) / 1e12}]]
    dict set m ptat_choice [dict get $pplan choice]
    dict set m ptat_units [lmap i [dict get $pplan insts] {list [lindex $i 3] [lindex $i 0] [expr {[lindex $i 1] / 1000.0}] [expr {[lindex $i 2] / 1000.0}]}]
    set bus {}
    dict for {net rect} [dict get $pplan bus] { dict set bus $net [lmap v $rect {expr {$v / 1000.0}}] }
    dict set m ptat_bus $bus
    set tr {}
    foreach t [dict get $pplan tracks] { lassign $t net lay yy x1; lappend tr [list $net $lay [expr {$yy / 1000.0}] [expr {$x1 / 1000.0}]] }
    dict set m ptat_tracks $tr
    dict set m ptat_blocks [lmap b [dict get $pplan blocks] {list [lmap v [lindex $b 0] {expr {$v / 1000.0}}] [lindex $b 1] [lindex $b 2]}]
    set mk {}
    dict for {k rect} [dict get $pplan marks] { dict set mk $k [lmap v $rect {expr {$v / 1000.0}}] }
    dict set m ptat_marks $mk
    dict set m top_ptat_bbox_um [lmap v [dict get $splan bbox] {expr {$v / 1000.0}}]
    dict set m top_ptat_insts [lmap i [dict get $splan insts] {list [lindex $i 3] [lindex $i 0] [expr {[lindex $i 1] / 1000.0}] [expr {[lindex $i 2] / 1000.0}]}]
    set f [open layout.manifest w]
    dict for {k v} $m { puts $f [list $k $v] }
    close $f
}

#======================================================================
# The script
#======================================================================
# circuits: optional dict with keys pair, ota, top replacing the device lists of p
# (tests draw synthetic device lists through it)
# The engine as a script for Magic: its variables and every proc of tubias::lay, verbatim
proc tubias::lay_script {} {
    set s ""
    foreach v {rules tap_pads row_levels kinds arrays tapcell forms form_kinds} {
        append s [list set ::tubias::lay::$v [set ::tubias::lay::$v]]\n
    }
    foreach pr [lsort [info procs ::tubias::lay::*]] {
        set args {}
        foreach a [info args $pr] {
            if {[info default $pr $a d]} { lappend args [list $a $d] } else { lappend args $a }
        }
        append s [list proc $pr $args [info body $pr]]\n
    }
    return $s
}

# choice: the pair's column width and form chosen beforehand (tubias::pair_area), or none
proc tubias::layout_script {p {circuits {}} {choice {}}} {
    set pair [expr {[dict exists $circuits pair] ? [dict get $circuits pair] : [pair_circuit $p]}]
    set ota [expr {[dict exists $circuits ota] ? [dict get $circuits ota] : [ota_circuit $p]}]
    set top [expr {[dict exists $circuits top] ? [dict get $circuits top] : [top_circuit $p]}]
    set ptat [expr {[dict exists $circuits ptat] ? [dict get $circuits ptat] : [ptat_circuit $p]}]
    set topptat [expr {[dict exists $circuits top_ptat] ? [dict get $circuits top_ptat] : [top_ptat_circuit $p]}]
    set s "# tubias layout of [dict get $p name]: generated by tubias::layout_script; run by Magic in an empty folder\n"
    append s "namespace eval ::tubias::lay {}\n"
    # every stock inverter carries its kit cell name
    foreach c {pair ota top} {
        set devs {}
        foreach dev [dict get [set $c] devices] {
            lassign $dev name kind nets prm
            if {$kind eq "inv"} { dict set prm cell [kit_model inv $prm] }
            lappend devs [list $name $kind $nets $prm]
        }
        dict set $c devices $devs
    }
    append s [lay_script]
    append s "tubias::lay::build [list $pair] [list $ota] [list $top] [list $ptat] [list $topptat] [list $choice]\n"
    append s "quit -noprompt\n"
    return $s
}

#---- Drawing a design's layout: Magic in batch, the cells saved by name ----
# tubias::draw_layout P DIR ?CIRCUITS? ?CHOICE? runs the script of tubias::layout_script in a scratch
# folder inside DIR, moves tubias_pair/_ota/_top, the generated device cells they use and
# layout.manifest into DIR/mag (timestamps zeroed: a redraw gives the same bytes) and
# removes the scratch folder. Returns the manifest dict. Errors are one sentence.
proc tubias::draw_layout {p dir {circuits {}} {choice {}}} {
    global env
    set scratch [file join $dir .magic]
    set mag [file join $dir mag]
    file delete -force $scratch $mag
    file mkdir $scratch $mag
    spit [file join $scratch build.tcl] [layout_script $p $circuits $choice]
    set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    catch {exec sh -c "cd [list $scratch] && magic -dnull -noconsole -rcfile [list $rc] build.tcl > build.log 2>&1 < /dev/null"}
    set log [expr {[file exists [file join $scratch build.log]] ? [slurp [file join $scratch build.log]] : ""}]
    foreach line [split $log \n] {
        if {[regexp {tubias layout: (.*)$} $line -> why]} {
            file delete -force $scratch
            error "the layout could not be drawn: $why"
        }
    }
    if {![file exists [file join $scratch layout.manifest]]} {
        set tail [join [lrange [split [string trim $log] \n] end-3 end] " / "]
        file delete -force $scratch
        error "Magic did not finish the layout ($tail)"
    }
    set m [slurp [file join $scratch layout.manifest]]
    foreach c [concat {tubias_pair tubias_ota tubias_top tubias_ptat tubias_top_ptat} [dict get $m device_cells]] {
        set f [file join $scratch $c.mag]
        if {![file exists $f]} { file delete -force $scratch; error "Magic wrote no $c.mag" }
        set t [slurp $f]
        regsub -all -line {^timestamp \d+$} $t {timestamp 0} t
        spit [file join $mag $c.mag] $t
    }
    spit [file join $mag layout.manifest] $m
    file delete -force $scratch
    return $m
}
