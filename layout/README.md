# Layout runner

`layout/run.tcl` draws the three cells of a design in Magic and checks them. The drawing
itself is `tubias::layout_script` (`lib/tubias/layout.tcl`): a pure Tcl proc that turns
the design's parameter dict into the text of a Magic script, from the same device lists
(`tubias::pair_circuit`, `ota_circuit`, `top_circuit`) that write the schematics.

```
tclsh layout/run.tcl build DESIGN_DIR OUT   # Magic: OUT/mag/*.mag, OUT/layout.manifest, OUT/build.res
tclsh layout/run.tcl drc   DESIGN_DIR OUT   # Magic drc(full) + KLayout sky130A_mr.drc -> OUT/drc.res
tclsh layout/run.tcl lvs   DESIGN_DIR OUT   # extract (unique) + netgen vs xschem LVS netlists -> OUT/lvs.res
tclsh layout/run.tcl pex   DESIGN_DIR OUT   # flat R+C of each cell -> OUT/pex/<cell>.spice, OUT/pex.res
tclsh layout/run.tcl png   DESIGN_DIR OUT   # KLayout picture of tubias_top -> OUT/tubias_top.png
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
  the column, via4 + via3 onto the bus column). Pins are met3 labels on the bus columns in
  the schematic's pin order; internal nets are labelled too, so extracted netlists name
  them (`x0.xp` works in a bench).
- **tubias_ota**: the stock inverters by reference in one row with `sky130_fd_sc_hd__tap_1`
  taps; their VPB/VNB pads are the ports, the met1 rails carry VPWR/VGND; nets with several
  pins get met2 tracks between the rails.
- **tubias_top**: the pair, and below it (right of the bus columns) abutted rows (alternately flipped) of the load
  inverters and the OTA. Taps every `tap_pitch`; their wells go to VDD/VSS on met2 straps,
  the met1 rails to VDDC/VSSC on the pair's bus columns, which continue down as trunks. The
  sense pins VDDS/VSSS join the rails at the row farthest from the pair.

Design rules and drawing choices are one dict, `tubias::lay::rules` (value and meaning); the
draw code has no bare numbers.

## Results

| file | keys |
|---|---|
| `build.res` | `pair_area_mm2` (bounding box of tubias_pair), `pair_bbox_um`, `cells` |
| `drc.res` | `magic_drc` (error boxes over the whole hierarchy), `klayout_drc` (items), `klayout_categories` (rules the deck ran; > 100 means feol/beol were on), `klayout_seconds` |
| `lvs.res` | `lvs_<cell>` 1/0 per cell, `lvs_shorted_ports` (Magic warnings), `lvs_match` |
| `pex.res` | R and C counts per cell |
| `times.res` | seconds per stage (`all` only) |

LVS passes only on "Circuits match uniquely." with no property errors, no "electrically
shorted" port warning in Magic's log, and no tubias or stock cell left as a black box.
