# Layout runner

`layout/run.tcl` draws the five cells of a design in Magic and checks them, each alone and
the whole block. The drawing
itself is `tubias::layout_script` (`lib/tubias/layout.tcl`): a pure Tcl proc that turns
the design's parameter dict into the text of a Magic script, from the same device lists
(`tubias::pair_circuit`, `ota_circuit`, `top_circuit`, `ptat_circuit`, `top_ptat_circuit`)
that write the schematics.

```
tclsh layout/run.tcl build DESIGN_DIR OUT   # Magic: OUT/mag/*.mag, OUT/layout.manifest, OUT/build.res
tclsh layout/run.tcl drc   DESIGN_DIR OUT   # Magic drc(full) + KLayout sky130A_mr.drc on each cell alone and on
                                            #   tubias_top_ptat -> OUT/drc.res
tclsh layout/run.tcl lvs   DESIGN_DIR OUT   # extract (unique) + netgen vs xschem LVS netlists -> OUT/lvs.res
tclsh layout/run.tcl pex   DESIGN_DIR OUT   # flat R+C and C-only of each cell but tubias_top_ptat ->
                                            #   OUT/pex/<cell>.spice, OUT/pexc/<cell>.spice, OUT/pex.res
tclsh layout/run.tcl png   DESIGN_DIR OUT   # KLayout pictures -> OUT/tubias_top.png, OUT/tubias_top_ptat.png
tclsh layout/run.tcl all   DESIGN_DIR OUT   # the five in order, stage times in OUT/times.res
```

`OUT` is normally `build/<name>/layout`. Every checking stage starts from `OUT/mag`, so a
stage can be rerun on an edited copy (the planted faults of `tests/test_layout.tcl` do this).

## What is drawn

- **tubias_pair**: every transistor of the device list is cut into unit fingers (m
  parallel devices, a device wider than `fin_wmax` split into equal fingers). Units of the
  same kind, finger width, length and body form an array with a tap ring (p-tap, or n-tap
  in an n-well). In arrays of devices sharing gate and source (mirrors) the devices' units
  are interleaved so that their centroids coincide; other arrays keep each device's units
  together. A MOS capacitor (source = drain = body: the VDDctrl decoupling) has no current
  to match, so its m × W is redrawn as equal fingers of the same L up to `capfin_wmax`
  wide (one row stays within the latch-up distance of its ring), several fingers to a
  generated cell sharing source/drain, one cell to a row (LVS adds the widths up; the
  total W and L are the schematic's). Groups whose units fit in one row share one ring per
  well and body (tallest units first). Each unit row has met2 tracks over its cells (a
  via1 lands on the source/drain stripe; a gate drop comes down the middle when the gate
  is long enough) and channels between the rows for the rest; every other row is flipped,
  so that facing rows share the track of a net they both need. The arrays are stacked in
  one column, those of one well and body next to each other sharing the ring side between
  them (and the n-well). A bus of vertical met3 columns, one per net (nets whose spans do
  not overlap share a column), is drawn over the left edge of the column (the arrays have
  no met3): every track runs to its net's column (via2). The column width is the one that
  gives the smallest bounding box. The MIM capacitors (met3 to met5 only) sit over the
  arrays right of the bus: each capacitor device's squares stacked in columns with their
  plates bridged (met3 bottom plates, met4 top plates and stubs), columns side by side in
  tiers; under each tier one met5 track per net runs to the bus (via4 on a met4 strap from
  the column, via4 + via3 onto the bus column). A pin's column runs down to the cell's lower
  edge, where tubias_top continues it; no column runs past the cell's edges, and the blocks
  stand as far above the lower edge as the one that draws furthest below its outline (a p-tap
  ring's body track and its via pads, 0.105 um), whatever block comes first: the cell as drawn
  lies within the bounding box the area row reads, and is clean on its own. Pins are met3 labels on the bus columns in the schematic's pin order; internal nets are labelled too, so extracted netlists name
  them (`x0.xp` works in a bench).
- **tubias_ota**: the stock inverters by reference in one row with `sky130_fd_sc_hd__tap_1`
  taps; their VPB/VNB pads are the ports, the met1 rails carry VPWR/VGND; nets with several
  pins get met2 tracks between the rails.
- **tubias_top**: the pair, and below it (right of the bus columns) abutted rows (alternately flipped) of the load
  inverters and the OTA. Taps every `tap_pitch`; their wells go to VDD/VSS on met2 straps,
  the met1 rails to VDDC/VSSC on the pair's bus columns, which continue down as trunks. The
  sense pins VDDS/VSSS join the rails at the row farthest from the pair.
- **tubias_ptat** (the PTAT reference): the same engine as the pair (`best_cell`). Its MOS
  devices are unit fingers in ringed arrays as above (`nfet_lvt` and `pfet_lvt` like the
  others; the thick-oxide `nfet_g5` in a ring of its own with MV taps, the `*_thick` rules).
  Two kinds are arrays of their own size, stacked in the same column as sections of their
  own, their met2 tracks to the same bus:
  - the resistor (`plan_res`): one generated `res_xhigh_po_0p35` cell of all its fingers
    (`nx`, guard ring with met1 on its left and right sides), the dummy fingers (P = M =
    body) split between the two sides, the others in device-list order between them, each
    turned so that the net it shares with its left neighbour sits at the same end: a
    serpentine of met1 jumpers. The dummies' ends go to the ring; the chain's ends (and any
    net the rest of the cell uses) take a via1 and a track over the row of end pads; the
    ring takes a via1 at each bottom corner to the body track. The finger count and length
    come from the parameter dict (`ptat_nf`, `ptat_lf`: 23 to 32 fingers over iref 0.75 to
    1.05 nA today).
  - the PNPs (`plan_pnp`): the kit's fixed cell that `magic::gencell
    sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68` places (used by reference, never saved), one
    per device at the generator's step, rows × cols about square. Grouped by emitter net,
    the groups take the positions by distance from the centre (a position and then its
    mirror through the centre), the smallest group first and the dummies (emitter on the
    body) last: Q1 in the middle, the eight Q2 around it, the 16 dummies as the outer ring.
    A met1 strip with mcons over each column's collector, a met1 bar to each base (and on to
    the emitter for a dummy); via1s from the strips to the body track over the bottom row;
    each row's other emitter nets on met2 tracks in slots over the emitter pads.
  The MIM (CS) sits over the device column as the pair's do. Pins VDD VSS IOUT.
- **tubias_top_ptat**: tubias_ptat and tubias_top side by side (`plan_side`, `cell_gap`
  apart, bottoms at y = 0). Each net that reaches pins of both (IREF from IOUT, VDD, VSS)
  gets a met4 wire below the cells, reached from each child's bus column continued down in
  met3 with a via3. Ports in the schematic's pin order, on the wire or on a shape over the
  child's own pin.

Design rules and drawing choices are one dict, `tubias::lay::rules` (value and meaning); the
draw code has no bare numbers.

## Results

| file | keys |
|---|---|
| `build.res` | `pair_area_mm2` (bounding box of tubias_pair), `pair_bbox_um`, `ptat_area_mm2` and `ptat_bbox_um` (tubias_ptat), `cells` |
| `drc.res` | `magic_drc_<cell>` (Magic's error boxes with the cell loaded as its own top) and `klayout_drc_<cell>` (KLayout's items that lie in it on the sheet, or that KLayout reports inside it) for each of the five cells, `klayout_drc_other` (items in a device cell, or on the sheet between the cells), `magic_drc` and `klayout_drc` (the sums), `klayout_categories` (rules the deck ran; > 100 means feol/beol were on), `klayout_seconds` |
| `lvs.res` | `lvs_<cell>` 1/0 per cell, `lvs_shorted_ports` (Magic warnings), `lvs_match` |
| `pex.res` | R and C counts per cell (pair, ota, top, ptat); parallel devices merged in `pexc` (transistors and PNPs with `mult` too) |
| `times.res` | seconds per stage (`all` only) |

LVS passes only on "Circuits match uniquely." with no property errors, no "electrically
shorted" port warning in Magic's log, and no tubias or stock cell left as a black box.
