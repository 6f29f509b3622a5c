# tubias

Replica-bias local-supply regulators for amplifiers built from stock `sky130_fd_sc_hd` inverters.

Inverters biased in weak inversion lose their bias point over process and temperature: an
`inv_1` on fixed rails changes its current by a factor of several hundred between the slow-cold
and fast-hot corners. tubias generates a pair of capless regulators that make the inverters' own
supply rails, VDDctrl and VSSctrl, so that every inverter on them carries a set current per unit
and sits at its trip point Vref. Replica transistors, typed and sized like the cell's, carry a
mirrored reference current with their gates at Vref; a Miller two-stage error amplifier (its
second stage is the pass device, compensated with `cap_mim_m3_1`) servos each replica's source
rail until its drain sits at Vref. The loads take VPWR/VGND from the regulated rails; VPB/VNB stay
on the global rails. Every call also emits the pair's reference: `tubias_ptat`, a PTAT current
source of `pnp_05v5` and `res_xhigh_po` that feeds the IREF pin, and `tubias_top_ptat`, the served
block with no ideal source on its inputs but Vref and the supplies (see "The PTAT reference").

It is for designers who build OTAs, comparators and filters from standard cells on sky130 and
want the bias of those cells to hold over corners. The user's specification and the papers are
in `../shared/refs/`; the specification's table, every row at the specification's own figure,
with tubias's own rows beside it, is `spec/spec.tsv` (the pair) and `spec/ptat.tsv` (the
reference, and the block fed by it); the design reasoning is `doc/hand-analysis.md` and
`doc/ptat-analysis.md`. What tubias does not meet yet is one list, `spec/unmet.tsv`, that
`make test` prints at its end (see "What tubias does not meet").

## On a fresh machine

```
make          # main job: generate the three configurations with their layouts, check the layouts,
              # simulate them over every corner before and after extraction, CACE datasheets,
              # Monte Carlo (process-only and mismatch-only, 200 runs each) and plots
make test     # the tests (what CI runs): spec table, the check and the benches' measures on
              # planted figures, generator, layout (DRC, LVS, extraction), short form before and
              # after extraction, the model section against the kit's whole section, planted
              # faults, range extremes, CACE, the datasheet's tables
```

Set-up, as `.ci/run` does it on a new machine: `apt-get update`, then `apt-get install tcl tcl8.6
make git coreutils findutils grep sed python3 python3-venv python3-tk` (CACE 2.13 loads
matplotlib's TkAgg backend, which needs tkinter). The EDA tools are the machine's own and
are not installed from Debian: ngspice 45, xschem 3.4, Magic 8.3, netgen 1.5 and KLayout 0.30, on
the PATH. The sky130A kit lies under `$PDK_ROOT`. `.ci/check-tools` prints each tool's version and
the kit's files, and stops with a sentence naming anything missing. CI runs `make test` with a new,
empty HOME. Every script reads its text, its arguments, its files and its pipes as UTF-8 whatever
the locale. `tests/test_ci.tcl` runs the cheap tests of a copy of the tree with the environment
cleared to PATH and PDK_ROOT (no LANG, an empty HOME). It also runs the tool check on a PATH
without ngspice, on a python3 without venv, and on a kit without its model library; each must stop
the check with its sentence.

`make help` lists the other targets. `make` runs the full form (5 process corners × 0/27/80 °C ×
1.62/1.80/1.98 V, every bench, in parallel on `nproc` jobs) on the schematics and again on the
extracted layouts, and prints the check table of each configuration (extracted figures beside the
schematic's), then writes the datasheets (see "The datasheet"), and prints its own time last
(`make: the main job in N s`). It takes hours. The three configurations' committed datasheets
come from one clean clone, with the environment cleared to PATH and PDK_ROOT, and three runs in
its build tree:
1. `taskset -c 2-7 make JOBS=6` at commit 1992c4b: the full form of the three on the schematic in
   3288 s (the 16-load configuration alone took 2390 s at bbf117d) and on the whole block's
   extraction in 2555 s. Its extracted check failed one figure: `slew_ctl` of the 16-load pair at
   ff, 0 °C, 1.80 V, where the ota bench's open-loop copy of the OTA drifted open-loop in the
   transient and dragged the regulated rails down (VDDctrl from 1.28 to 0.91 V). It was stopped
   in its datasheet stage, and the bench mended at e4bca39 (`lib/tubias/benches.tcl`,
   `ota_lines`).
2. `taskset -c 2-7 make JOBS=6` at e4bca39 (`git pull` into the same clone): every bench whose deck
   and netlists were byte for byte those of run 1 took run 1's result (`sim/run.tcl`, reuse); the
   OTA benches and the characterisation ran anew. Every row holds or is on the list, on both
   views of the three; CACE agrees with the check on every row of its twelve runs; exit 0 in
   3621 s.
3. `make JOBS=8` at aece57a, which wrote the committed pages, stamped with that commit: every
   bench result taken from runs 1 and 2 (the same decks), CACE's short form on both views again,
   and the characterisation again (its Monte Carlo is split into one batch a job, each batch with
   its own fixed seed, so the batches of eight jobs draw other runs than those of six): exit 0 in
   1892 s, of which the characterisation 729 s.

The 16-load configuration alone, on a clean clone at commit bbf117d (`taskset -c 2-7 make
DESIGNS=tubias_n16 JOBS=6`, beside a `make test` on the other two cores), ended 0 in 6568 s: the
full form 2390 s on the schematic (1414 bench results) and 1710 s on the extraction (1369), the
characterisation 1569 s, and the generation, layout, checks and CACE the other 899 s. The 4-load design's
full form alone, schematic only, took 13 min 18 s on 6 jobs at commit 1336afe, against 24 min 32 s at
9299e29 (see "The kit's models"); `make test` runs the short form (typical, ss/0 °C/1.62 V, ff/80 °C/1.98 V,
sf/0 °C/1.62 V, fs/0 °C/1.62 V and a 200-run fixed-seed mismatch Monte Carlo at typical, as many
as the full form) before and after extraction, and CACE's short form on `tubias_n4` (the pair and
the reference). The start-up bench runs at ss/0 °C/1.98 V too (`bench_extra`), and at fs/80 °C/1.62 V,
where the full form found its slowest recovery (`short_weakest`); the supply sweep
(`supply`) at the low-supply corners only (`low_supply_benches`: it sweeps down from there); the reference's
benches run at the five corners and at two resistor corners (ss/0 °C/1.62 V with R high,
fs/80 °C/1.98 V with R low; `res_short`), with a 100-run mismatch Monte Carlo; the block fed by the
reference at typical and those two resistor corners, before and after extraction alike (its Monte
Carlo and OTA benches, and the reference's process Monte Carlo, in the full form only). The fed
block's aggressor bench runs in the short form at the one corner where the full form found it
weakest, ss/80 °C/1.62 V with R low (the reference's largest current), and its start-up bench at
fs/80 °C/1.62 V with R high too (the slowest recovery from the rail's overshoot), both before and
after extraction (`short_weakest`). `make test` also takes a fixed list of calls beyond the three
configurations through their own sign-off (see "Every accepted call"). The
full form runs the reference's and the fed block's benches at every transistor corner crossed with
R low, nominal and high (135 corners). The benches of
the OTA demonstrator's own figures (`ota`, `ota_fixed`), whose rows are all info, run in the short
form at the first three corners only (`sim/corners.tcl`: `info_benches`; a test holds that they
feed no checked row); the full form runs them everywhere. Both install
CACE themselves (into `.venv`, see Tools); nothing else is needed beyond the tools below.

`make test` runs the test files side by side (`tests/run.tcl`): each file in a process and a run
folder of its own (`build/test/<file>`; its output kept in `build/test/logs/<file>.log` and printed
whole when the file ends), `JOBS` files at once (`nproc` by default; `tclsh tests/run.tcl -j N
[NAME...]` runs some files or tests), the tests of a file in the order it defines them. A file
that reads what a test of another file builds waits for that test, and for nothing else: the
post-layout benches for the configurations' layouts (`test_layout_1_configs`) and short form
(`test_short_form`); the models, the planted faults and CACE for the short form. Each is built once
a run. The project's Python (`make venv`) is made once, before the files that use it (CACE, the
datasheet's tables, the cleared environment's copy, which links it). The planted faults start from
a copy of the short form's results, which the bench runner takes only for a deck the fault left
byte for byte as it was (`reuse_key` below). The run prints each test's wall-clock time and
processor time (user and system, of the test's process and every process it started that ended
within the test) and each file's sums, then
the list of what tubias does not meet and the closing `N passed, N failed` line. A name that is
neither a file nor a test, a file whose process ends before a test has its verdict, a file that
exits other than its verdicts say, and the tests of files whose needs wait on one another (which never
start) each fail the run (`test_ci_runner_verdicts` plants each on a
copy of the runner); no test fails for being slow. The benches of a test run on `nproc` jobs.

The generator's layout search plans each block once a search and sizes its planning runs only, with
no shape (`lib/tubias/area.tcl`). `tubias::pair_area` was run on each of the 100 calls of the area
fixture (`tests/cases/pair_area.tsv`), one core a call and four calls at once, with the libraries of
commits 15824d8 and ea35068: both chose the same width, form and area on every call, and the search
took 12 s a call instead of 28 s (medians; 6 to 20 s instead of 12 to 54 s).

The suite's time on two cores, from a clean clone run as a new machine runs it: `env -i
PATH=/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin PDK_ROOT=<the kit> HOME=<an empty folder> CI=true
taskset -c 0,1 bash .ci/run`, on a 2.0 GHz virtual Xeon with eight cores. The 15824d8 run shared
the machine with other work on its other cores for its second half; the dfd1a36 run had the machine
to itself. The project's CI, on a faster host, recorded 2433 s for the landing that ended at 15824d8
and 1731 s for the one that ended at dfd1a36.

| commit | runner | tests | time | processor time (user and system) |
|---|---|---|---|---|
| 15824d8 | the files one after another | 149 passed, 0 failed | 94 min 31 s | 154 min |
| dfd1a36 | two files side by side (`-j 2`) | 150 passed, 0 failed | 71 min 10 s | 142 min |

| file | 15824d8: its tests (s) | dfd1a36: the file in the run (s) | dfd1a36: its processor time (s) |
|---|---:|---:|---:|
| `test_spec` | 6 | 4 | 4 |
| `test_unmet` | 3 | 2 | 2 |
| `test_check` | 36 | 33 | 23 |
| `test_measures` | 1 | 1 | 1 |
| `test_ci` | 155 | 113 | 128 |
| `test_inputs` | 209 | 156 | 127 |
| `test_devices` | 24 | 27 | 39 |
| `test_regen` | 64 | 54 | 43 |
| `test_schematic` | 34 | 39 | 26 |
| `test_devdata` | 155 | 211 | 212 |
| `test_layout` | 740 | 1391 | 1151 |
| `test_area` | 422 | 209 | 167 |
| `test_calls` | 890 | 1423 | 1212 |
| `test_signoff` | 318 | 420 | 356 |
| `test_short` | 706 | 1789 | 2067 |
| `test_models` | 222 | 296 | 295 |
| `test_post_layout` | 782 | 1218 | 1398 |
| `test_faults` | 499 | 584 | 691 |
| `test_ranges` | 154 | 256 | 266 |
| `test_cace` | 235 | 247 | 273 |
| `test_tables` | 8 | 6 | 6 |

The 15824d8 column is the sum of the file's tests, run one file after another; the dfd1a36 columns are
the file's process from start to end, with another file beside it on the two cores, and the
processor time the runner printed for it.

A bench whose filled deck and included netlists are byte for byte those of a run already made in
the same build tree takes that run's result instead of simulating again (`sim/run.tcl`,
`reuse_key`; its `.res` says `sim_reused 1` and its `.log` names the run). The PTAT reference
depends on iref alone, so the three configurations hold one reference, on the schematic and, its
extraction's capacitors written in one order, on the layout: its benches run once, not three times.
A test holds that a netlist changed by one resistor finger is simulated again. `make clean` (or
removing `build/simreuse`) forces every bench to run.

## The layout

Every call draws its block in Magic from the same device lists that write the schematic
(`lib/tubias/layout.tcl`, one engine for every call, design rules in one dict): `tubias_pair`
(the regulator pair: replicas and mirrors interleaved in unit arrays with their own guard rings,
both amplifiers, pass devices, the decoupling array with the Miller MIM capacitors over the
devices; the bus columns and channel tracks are ordered so that a rail runs between two
high-impedance nets of different loops wherever the area row allows), `tubias_ota` and `tubias_top` (the pair over abutted rows of stock `inv_1` loads and the
OTA, an OTA of a larger inverter in a row of its own, instanced by reference, with `tap_1` cells whose wells go to the global rails while the
cells' VPWR/VGND rails are strapped to VDDctrl/VSSctrl), `tubias_ptat` (the PTAT reference: the
resistor fingers in one array with a dummy finger at each side, joined in a serpentine in the order
of the device list; the 25 PNPs as a 5 × 5 common-centroid array, Q1 in the centre, the eight Q2
around it, 16 dummies outside; the MOS devices in the engine's unit arrays, the thick-oxide reset
device in a ring of its own; the kick capacitor over the devices) and `tubias_top_ptat` (the top
and the reference side by side, IOUT wired to IREF). The design folder holds the `.mag` files
(`mag/`); `make layout` checks them:

- DRC: each cell the generator emits is checked alone, as a user who places it in a layout of their
  own gets it (`tubias_pair`, `tubias_ota`, `tubias_ptat`, `tubias_top`), and so is the whole block,
  `tubias_top_ptat`, which holds them all: a cell that is clean only inside its parent, where the
  parent's metal covers what the cell leaves open at its edge, fails. Magic `drc(full)` checks each
  cell loaded as the top of its own hierarchy. The kit's KLayout deck `sky130A_mr.drc` runs with
  feol, beol and offgrid on, once, on a sheet that holds each of the five cells once, 20 µm apart
  (farther than any rule of the deck reaches); each item of its report counts for the cell it lies
  in (an item KLayout reports inside a cell is that cell's own; one it reports on the sheet, for
  the cell whose box holds it, given in the cell's own coordinates in `drc/klayout_items.txt`).
  Every count must be 0, each cell's and the whole block's; `drc.res` holds them
  (`magic_drc_<cell>`, `klayout_drc_<cell>`, the sums `magic_drc` and `klayout_drc`, and
  `klayout_drc_other` for an item in a device cell or on the sheet between the cells). The stage
  stops with a sentence in each of these cases:
  - one of the five cells is missing, or holds no cell and no shape (Magic would make an empty one,
    and both decks would count it clean);
  - an item of KLayout's report names no cell, has no value, or, on the sheet, holds no point;
  - KLayout's report lacks its items or categories section;
  - the run's rule categories fall short of the deck's own list with those three groups on.
    `layout/verdict.tcl` reads that list from the deck's text: 236 categories, the same as a run
    writes.
- Beyond the three configurations, the fixed list of calls of `make test` (see "Every accepted
  call signs off") draws one call of each OTA size, with the block across VPWR from a row of
  loads for some and across VGND for others (`test_calls_row_pairings` holds that both occur),
  and pass widths that the generator once drew a grid step wider than their device lists (2.03u,
  6.5u, 13.35u); both decks must count 0 on each, and LVS with the finger check must match, then
  the gate must hold.
- LVS: `extract unique`, then netgen with the kit's setup against xschem's LVS netlists of the
  pair, the OTA, the top, the reference and the top fed by it. Each cell is judged on its own, on
  these terms:
  - "match uniquely";
  - no property error;
  - no black box;
  - a whole report;
  - netgen ran;
  - no shorted-port warning from Magic while that cell was extracted;
  - every drawn finger of the pair and the reference matches the device list. This is tubias's
    own check, since netgen sums parallel fingers: one finger of 192 drawn a fifth narrower
    matches in netgen, and this check fails it.
- The planted faults are a fixed list, run on each of the three configurations
  (`tests/test_layout.tcl`):
  - a replica narrowed by a fifth;
  - a VDDC-VSSC short;
  - an open, and an open with both pieces labelled;
  - a unit cell moved to 0.1 µm from its neighbour;
  - one finger mis-sized;
  - the reference's cut emitter and shorted resistor fingers;
  - a met1 spacing one 5 nm grid step under its 0.14 µm rule, which each deck counts on its own;
  - a met3 sliver 0.10 µm wide hanging 0.30 µm below the pair's VDDC column, past the pair's lower
    edge, where `tubias_top`'s trunk of that column swallows it: `tubias_top` and `tubias_top_ptat`
    stay clean in both decks, the pair alone does not, and the gate fails naming it.
- On the netlists LVS reads, for each configuration:
  - the replica's W one grid step past netgen's 1 % tolerance on all 48 fingers (1.0 → 1.015 µm;
    1.010 µm still matches) fails;
  - so does its L one step past (0.15 → 0.155 µm);
  - so do the pair's IREF and VREF swapped in its subcircuit line as the top's netlist holds it.
- Extraction: flat, with every capacitance, and flat R+C, of each cell. The post-layout benches run
  on the extraction of the whole block, the C-only one: `tubias_top` (the pair, its loads, the OTA,
  their rows and taps and every top-level wire) for the pair's rows, `tubias_top_ptat` (the same
  beside the reference, with the wire from its output to IREF) for the rows of the block fed by it.
  Parallel identical devices are merged, as the schematic writes them. The benches reach inside
  the block through its probe ports (`lib/tubias/probe.tcl`). Each is a cut in the extracted
  netlist, brought out as a pair of pins, and nothing is added:
  - the replicas' source terminals against VDDctrl and VSSctrl (the sense pins, where the layout ties
    them to the rails; the loop-gain probe sits there);
  - each load's PMOS source and the OTA's PMOS sources against VDDctrl (the benches' ammeters);
  - the reference's output against IREF;
  - the replica drains, brought out to be read.

  Each cut must find the devices the device lists hold (the replicas' fingers, one PMOS per load and
  N loads, the OTA's PMOS devices as its own extraction has them, the reference's output devices as
  its own has them), and a device on two cuts stops the stage. The benches write the block twice:
  as the schematic's cells, and, in `*@WHOLE` comment lines, as one instance of the probe netlist
  with the same sources, ammeters and probes on the same nets. On an extraction `sim/run.tcl` runs
  the second. The pair's and the OTA's own extractions stay, for what reads them:
  - the OTA's: the two OTA copies the `ota` bench and the fixed-rail copy the `mc` bench measure
    beside the block (the block's own OTA sits in it, in unity gain);
  - the pair's: CACE's datasheet of the pair, whose device under test is the pair's symbol
    (`make datasheet`, source `pex`).

  CACE's layout column therefore reads the pair's own extraction; the datasheet's table of every
  row shows the whole block's extracted figures beside it (see "The datasheet").
- The spec rows `area` (the pair's bounding box), `drc_magic`, `drc_klayout`, `drc_rules`, `lvs`
  read these results; the generator refuses a call whose pair exceeds the area row before it draws
  (see "The generator"), and measures the drawn pair again as a last guard.
  `make layout`, `make drc` and `make lvs` end with the gate (`layout/run.tcl gate`), which holds
  the layout's rows against the results. It exits 1, with a sentence for each failing row, when a
  count is past its limit, a result is missing, or a figure is not a number. A stage run on its
  own exits 0 whenever it ran, because the planted copies are judged by their results.

The configurations' areas as `make designs` draws them at commit 7a5b4e1 (`mag/layout.manifest`).
The pair and the reference as drawn lie within these boxes, which the area rows read: the layout's
gate holds Magic's bounding box of each to them. Before that commit the bus columns of nets whose
lowest connection sat near the pair's lower edge ran 0.4 µm below it, and the MIM area's met5
tracks up to 0.2 µm past its right edge, outside the box the row read: on the 71 calls of the area
fixture's list that the generator accepted and the three configurations, drawn by the engine of
commit 4639789, the drawn pair was up to 0.6 % larger than the row's figure, and three of the calls
(rows 0.014997, 0.014926 and 0.014978 mm²; 0.015015, 0.015015 and 0.015008 mm² as drawn) were over
the row as drawn while the row passed; CACE, which measures the drawn cell, failed the area row of
the first of them (`--iref 0.85n --nload 15 --wpass 12.47u --cmiller 5.47p --ota inv_16`, which
the generator now refuses: 0.015002 mm²). The
blocks now stand as far above the lower edge as the one that draws furthest below its outline
(a p-tap ring's body track: 0.105 µm), the columns end at the cell's edges, and the MIM area's box
reaches its tracks' ends.

| configuration | pair | PTAT reference | picture |
|---|---|---|---|
| 4 loads | 0.012760 mm² | 0.004420 mm² | `doc/layout/tubias_n4.png`, `tubias_n4_ptat.png` |
| 16 loads, `inv_12` OTA | 0.014924 mm² | 0.004420 mm² | `doc/layout/tubias_n16.png`, `tubias_n16_ptat.png` |
| 64 loads | 0.014623 mm² | 0.004420 mm² | `doc/layout/tubias_n64.png`, `tubias_n64_ptat.png` |

`tubias_top`'s box is its cells' abutment boxes: the standard cells' n-well and rails reach
0.19 µm past them, as every `sky130_fd_sc_hd` cell's do.

Across the accepted ranges: the area fixture's calls but the three configurations (97: the
README's example and the 96 sampled), each through `bin/tubias`, then `layout/run.tcl build`,
`drc` and `gate DESIGN OUT drc`, at commit c35410f (two at a time on two cores): the generator
refused 6 over the area row; the other 91 are clean in
both decks, each emitted cell alone and the whole block, and the pair and the reference as drawn
lie within the boxes their area rows read. The same calls with the engine of commit 4639789 (each
cell alone clean too, by then) drew the boxes of the first paragraph.

![64 loads](doc/layout/tubias_n64.png)

## The datasheet

Every call writes `cace/tubias_ptat.yaml` too: the reference's CACE datasheet, from the same machinery
(`lib/tubias/cace.tcl`, `cace_duts`), holding the `ptat_*` rows of `spec/ptat.tsv`, with the resistor
corners as a condition `rcorner` (the kit's `continuous/parameters_res_<rcorner>.spice` in place of
the nominal one in the corner's section, as sim/ loads it: see "The kit's models"); `make datasheet` runs it on the schematic and on the flat extraction against
`check/check.tcl spec/ptat.tsv`, and `report.py` writes `docs/ptat.md` (the reference's and the fed
block's rows at every corner, the OTA against temperature with and without the reference).

Every call writes `cace/tubias_pair.yaml` (CACE format 5.2: pins, default conditions, one CACE
parameter per bench and corner holding every row of `spec/spec.tsv` with the specification's figure
beside the limit, and the physical parameters area, Magic DRC, KLayout DRC and LVS), the xschem bench
templates CACE runs (`cace/templates/`: the pair's symbol wired to the very text of `bench/`, so a
bench has one source) and the postprocessing script (`cace/scripts/`). Then:

- `make datasheet` runs CACE on the schematic and on the extracted layout
  (`DATASHEET_FORM=short`, the corners of `make test`, by default; `full` for every corner) and
  holds CACE's verdict against tubias's check of the same netlist row by row. `cace_run.tcl`
  stops with a sentence and exit 1 in each of these cases: CACE exits other than 0 (it runs with
  `--nofail`, so anything else means it could not run); it made no run folder or wrote no
  summary; there is no check table of the same form to compare with (`make check-FORM`, or
  `check-cx-FORM` for the extraction); CACE and the check disagree (it names the rows, then a line
  each, such as `cace_run: drc_magic: CACE FAIL (3 to 3), tubias's check pass`, CACE's least and most
  figures in parentheses). On CACE's own extractions
  (`layout`, `rcx`) there is no check to compare with, and a parameter CACE could not measure
  fails the run. `tests/test_cace.tcl` (`test_cace_run_gates`) runs a copy of the script with
  CACE replaced, once for each case. On the layout CACE
  runs on tubias's flat extraction with every capacitance of the pair alone
  (`DATASHEET_LAYOUT_SOURCE=pex`, the default; the post-layout benches run the whole block, and
  CACE's verdicts are held against the whole block's check, see "The layout"): CACE's own `pex` extraction is hierarchical
  (negative coupling capacitances, the standard cells' parasitics dropped) and its `rcx` keeps every
  finger a device of its own, which took 37 minutes for the 4-load short form
  (`DATASHEET_LAYOUT_SOURCE=rcx` still runs it); `make characterise` runs the process-only
  and mismatch-only Monte Carlo (fixed seeds, 200 runs each) of the controlled OTA and of the same
  cells on fixed rails, the loop-gain and rejection curves and the figures against temperature.
- Both write `designs/<name>/docs/datasheet.md` and `ptat.md` with their plots
  (`datasheet/report.py`). Each page opens with a table of every row of its spec table
  (`spec/spec.tsv`; `spec/ptat.tsv` on `ptat.md`), from tubias's check of the full form (the short
  form when the full one has not run): the limit; the figure at typical on the schematic and on
  the whole block's extraction; the least and most over the corners on each, with the corner;
  the Monte Carlo mean and σ at typical, where a bench draws the row's quantity (the
  specification's mismatch benches with their runs and seed, else the characterisation's
  mismatch-only and process-only runs; "—" for the rows no Monte Carlo bench draws: the loops'
  margins, the rejections, start-up, the pair's current, the headroom and the layout's rows are
  held at the corners only); and the verdict on each view. A failing row on the list reads
  **unmet** with the list's figure, its corner and its count of attempts. Then the CACE table
  beside the check, the physical rows, CACE on the layout, the Monte Carlo table laid out as the
  ASV-generator paper's Tables 2/3 and 6/7 with the paper's column and the
  uncontrolled/controlled ratio, and the plots. A failing row is printed with its number.
- Every page in `docs/`, CACE's own too (stamped after its title), names the command and the
  commit that wrote it (`make` passes its own variables: `make JOBS=8` on the
  committed pages),
  the run its figures come from, and the design it describes: the SHA-256 of `tubias.design` and
  of the design's views (every file of the design folder but `docs/`, as `sha256sum` lists them).
  `tests/test_unmet.tcl` computes both for each configuration with `sha256sum` and fails on a
  page that names another: a page left over from a changed design, or one changed by a bench
  whose parameters did not move, fails whether the list holds the datasheet or not
  (`test_unmet_datasheet_pages` plants each hash one digit off, a garbled hash, a page without
  them and a bench changed after the pages, on one page among good ones; `test_tables_design_hashes`
  holds `report.py`'s hashes to `sha256sum`'s). The generator keeps `docs/` when it regenerates a
  design with the same parameters and drops it when they change.
- Committed: `designs/tubias_n4/docs/`, `designs/tubias_n16/docs/` and `designs/tubias_n64/docs/`,
  the datasheets of the three configurations (`datasheet.md`, `ptat.md`, CACE's pages of the pair
  and of the reference on the schematic and on the flat extraction, six plots), written by `make
  JOBS=8` at commit aece57a (run 3 above): the 45-corner check of the pair and the 135-corner check
  of the reference and of the block fed by it, on the schematic and on the whole block's
  extraction; CACE's short form, which agrees with tubias's check on every row both hold; 200 +
  200 Monte Carlo runs each. Every row holds or is on the list; the listed rows read unmet with
  the list's figure.

## The generator

One Tcl call, four parameters, one design folder:

```
bin/tubias --iref 1n --nload 64 --wpass 8u --cmiller 4p --out designs/tubias_n64
```

or from Tcl: `lappend auto_path lib; package require tubias; tubias::generate iref 1n nload 64
wpass 8u cmiller 4p out designs/tubias_n64`.

| parameter | meaning | accepted | drawn as (how it is quantised) |
|---|---|---|---|
| `--iref` | reference current per unit inverter (the IREF pin takes 8 × iref) | 0.75 nA to 1.05 nA (the pair draws 256 to 274 × iref; 300 nA row) | taken as given; it sizes the reference's resistor, R = 7.062 MΩ × 1 nA / iref, as nf = ⌈R / (7375.9 Ω/µm × 40 µm − 212.8 Ω)⌉ equal fingers of a length on the 10 nm grid, the nearest to (R/nf + 212.8 Ω) / 7375.9 Ω/µm, at most 40 µm (24 × 39.92 µm at 1 nA, 32 fingers at 0.75 nA, 23 at 1.05 nA), and with nload the decoupling |
| `--nload` | number of unit inverters served (the OTA's cells come on top; the pair adds its own unit loads up to 24 in all) | 4 to 128, and the VDDctrl pass current (nload + 5·k + 48) × iref at most 125 nA, which binds first: at most 113 loads (at 0.75 nA with `inv_1`; `tests/test_inputs.tcl`, `test_bounds_pass`) | a whole number; with iref and the OTA cell it sets the decoupling, m = ⌈0.4 pF/nA × pass current / 0.4736 pF⌉ cells of 8 × 8 µm, drawn as 8m µm of width in the fewest equal fingers of at most 26 µm that are whole numbers of 10 nm (⌈8m/26⌉ fingers up to twice that; m is raised while none splits, which no m from 1 to 2000 needs): 61 cells as 20 × 24.4 µm |
| `--wpass` | pass-device width, both rails | 1 µm to 20 µm | the width W nearest wpass that is nf = ⌈W / 2 µm⌉ equal fingers of a whole number of 10 nm (of two as near, the wider): within nf × 5 nm of wpass; 6.5u is drawn as 4 × 1.63 = 6.52 µm, 2.03u as 2 × 1.02 = 2.04 µm, 2u, 4u and 8u as 1, 2 and 4 fingers of 2 µm. The schematic, `ref/`, the layout and the finger check all carry W |
| `--cmiller` | Miller capacitor of each loop (MIM, drawn as equal squares ≤ 25 µm) | 3 pF to 7 pF, and 4 to 8 pF per nA of `--iref` | MF = ⌈C / (2 fF/µm² × (25.15 µm)²)⌉ equal squares, of a side on the 10 nm grid, the nearest to √(C / MF / 2 fF/µm²) − 0.15 µm (5p: 4 × 24.85 µm); `tubias.design` holds what they make, `cmiller_drawn`. Above 4 pF per nA both amplifiers' tails are drawn shorter in proportion, `tail_l` = 8 µm × 4 pF/nA ÷ (cmiller/iref): the start-up recovers and the loop crosses over as at 4 pF per nA, so a larger capacitor buys no lower crossover (hand analysis §6). Below 4 pF, and beside a pass device outside 2 to 8 µm, the overshoot device MSQ of a rail with fewer than 44 unit loads (the user's, the OTA's five per cell size, the pair's own) is drawn longer, `boostq_l`, so that it does not lock the rail into a relaxation cycle |
| `--ota` | optional: the OTA demonstrator's stock cell `inv_k` (default `inv_1`); an `inv_k` counts as k unit loads and drives a k pF load | `inv_1`, `inv_2`, `inv_4`, `inv_6`, `inv_8`, `inv_12`, `inv_16` | the kit's cell as it is |
| the pair's area | the bounding box of `tubias_pair` as drawn (`mag/layout.manifest`, `pair_area_mm2`): it grows with `--cmiller` (the Miller arrays and the MIM decoupling over the devices) and with the pass current (the MOS decoupling), a little with `--wpass` | at most 0.015 mm² (`spec/spec.tsv` row `area`), decided before anything is drawn (see below); with `--layout no` nothing is drawn and the area is not decided | |
| `--out` | output folder: new, or an existing tubias design (which is replaced) | any path but the root, the working folder, a folder inside a design, or a path through a file | |
| `--name` | optional design name, written into the schematics' titles, the benches and `tubias.design` (default `tubias_n<nload>`) | a letter or `_`, then up to 63 letters, digits or `_` (safe as a SPICE/Magic cell name and a file name) | |
| `--layout` | optional: draw the Magic layout (`mag/`) or not | `yes` (default) or `no` | |

Every width and length the generator writes into a device list is drawn exactly as written:
the kit's Magic generators draw a device centred on its origin, so a finger width, gate length,
MIM side or resistor length of an odd number of 5 nm grid steps would come out one step larger
than the list says (netgen's 1 % tolerance hides it; the finger check of LVS does not). So every
such size is a whole number of 10 nm, and the layout's finger split (`lib/tubias/layout.tcl`,
`fingers`) returns equal fingers of a whole number of 10 nm that sum to the width exactly, or
stops with an error; it never rounds. `tests/test_devices.tcl` holds this for the device lists
of every value of each parameter on its own step (iref by 1 pA, nload by 1, wpass by 10 nm,
cmiller by 0.01 pF, each OTA cell), the others at their ends, without drawing.

The four parameters set everything else: the VDDctrl decoupling is derived from the pass current
(0.4 pF per nA, thin-oxide `nfet_01v8` capacitors in 8 µm cells, and MIM squares over them of the
Miller arrays' size covering half their gate area, fewer where the pair would otherwise exceed the
area row), the pass devices' length from their width and the largest pass current (W/L within 0.05
per nA of 1.40 × the typical pass current, L at least 0.5 µm; `doc/hand-analysis.md` §7), the Miller
arrays from `--cmiller`. Engineering notation is accepted (`1n`, `2.5p`, `4u`). Each option is given once. Bad input gets
one sentence naming the parameter, its value and what is accepted, a non-zero exit, and nothing
written; `tubias::generate` refuses the same way (an error whose message is that sentence). The
same call twice gives identical files. The ranges come from `doc/hand-analysis.md` §10. Every bound
is tried one step of its last digit inside and outside (`tests/test_inputs.tcl`, `test_bounds_*`).

The area row is the one rule the ranges above do not hold: of 96 calls spread over them
(`tests/cases/pair_area.tsv`, drawn at 9d1c7ee), 41 are drawn over 0.015 mm². The generator decides it from the device
list before it draws or writes anything (`lib/tubias/area.tcl`). The layout engine plans the pair
from the unit cells the kit's generators draw; `area.tcl` gives those cells in closed form, so the
engine's own search runs in Tcl without Magic and finds the pair Magic would draw, to the last digit of
its area. Each refusal is one sentence with the call, the estimate, the row and what to lower:
- a quick screen first: five of the search's planning runs, the lean form at five device-column
  widths, in about 0.5 s, on the pair without MIM over its decoupling. It refuses a call whose
  screen is over the row by more than its margin of 0.0005 mm²;
- then the search, 5 to 20 s as it took inside Magic before: with every MIM square over the
  decoupling (`decap_mim_max`, half the MOS gate area) when that pair fits the row; else the most
  squares that fit (a bisection on the screen, held by the search); a call whose pair does not fit
  even without them is refused.
  Its choice, the device-column width and form, is what Magic draws, once it has checked that every
  unit cell the kit's generator drew is the closed form's. An accepted call takes about as long as
  before: the search has moved out of Magic;
- the drawn pair is measured after drawing as a last guard.

The fixture holds 100 calls drawn by `make area-fixture` at 9d1c7ee: the three configurations, the
first call timed below and 96 calls spread over the ranges, each with the most MIM squares over its
decoupling (`decap_mim_max`; the generator draws fewer where the row asks, see "The four parameters"
below). On it (`tclsh tests/run.tcl test_area` at commit 9b506af, with the screen of seven widths):
- the screen was never over the drawn area by more than 0.000327 mm². It plans at the seven widths
  the fixture's pairs were drawn at most often. With the first four alone, on the fixture of
  f82d554, a call of three MIM columns was over it by 0.000827 mm² and refused though it fits,
  hence the fifth. With the amplifiers' tails shortened as cmiller/iref grows, two calls at 6.5
  and 7 pF were drawn at widths the five missed, by up to 0.0013 mm², hence the last two;
- the screen refused 26 of the 41 calls drawn over the row, and none of the 59 within it;
- the search refused the other 15.

`tests/test_area.tcl` holds each fixture call to its drawn area and the screen to its margin. It
also holds the closed forms to the cells the kit's generator draws, and draws three fixture calls
again. `test_bounds_area` tries the limits of the screen and of the search.

Timed on this machine while other jobs ran (load about 6 on its 8 cores), each command in turn at
88b809c (before) and at 2efae51 (after):

| call | before | after |
|---|---|---|
| `bin/tubias --iref 0.95n --nload 37 --wpass 1.5u --cmiller 7p --ota inv_8 --out X` (drawn at 0.029971 mm²), refused | 18.8 to 25.5 s (6 runs), after drawing | 0.36 to 0.64 s (3 runs), by the screen |
| `--iref 0.83n --nload 67 --wpass 6.59u --cmiller 4.76p --ota inv_4` (0.023453 mm²), refused | 19.1 to 22.7 s (3 runs), after drawing | 13.3 and 16.1 s, by the search, nothing drawn |
| the 4-load configuration, accepted and drawn | 9.7 to 18.0 s (11 runs) | 10.6 to 18.5 s (8 runs) |
| the 64-load configuration, accepted and drawn | 20.1 to 24.7 s (3 runs) | 16.4 and 19.5 s |

The machine's load moves the 4-load call more than the change does. The 64-load call is faster
because its search's second, lean pass now reuses the block plans of the first pass.

The output folder is normalised first (`designs/tubias_n4/`, `./designs/x/../tubias_n4` and
`designs/tubias_n4` are one folder; a name starting with `~` is a folder of that name, not a home
folder); missing parent folders are made. A folder is a tubias design when its `tubias.design`
starts with the generator's header line; anything else that exists at `--out` (a file, a folder,
a symbolic link) is refused, never touched. The design is built in memory, written into a hidden
folder `.tubias-new.<pid>` beside the target, and moved in; an existing design is first moved
aside to `.tubias-old.<pid>` and removed only after the new one is in place. If any step fails,
the existing design is back in place byte for byte and no temporary folder or made parent is
left; the sentence says which step failed and why. Only a process killed mid-write (Ctrl-C,
`kill`) can leave a `.tubias-new.<pid>` folder beside the target, with the existing design intact,
or, killed in the instant between the two moves, the existing design in `.tubias-old.<pid>`;
remove the first, rename the second back.

A design folder holds `tubias.design` (the parameter dict every view derives from), `xschem/`
(schematics and symbols of the pair `tubias_pair`, the OTA demonstrator `tubias_ota`, the top, the
reference and the top fed by it), `ref/`
(reference SPICE written straight from the device lists; netgen checks the schematics against
it) and `bench/` (ngspice bench templates, one per measured quantity: `op`, `lg` loop gain by
Tian's double injection, `psrr`, `aggr` clocked aggressor, `startup`, `ota`, `ota_fixed` the OTA on
fixed rails, `mc` mismatch Monte Carlo, `supply` the lowest global supply at which the block still
holds its current row, both rails' headroom and both loops (a DC sweep down from the design's lowest
supply, then Tian's loop gain of both loops at the edge; row `supply`); `ptat`, `ptat_su`, `ptat_mc` the reference alone; `op_ptat`,
`lg_ptat`, `psrr_ptat`, `aggr_ptat`, `startup_ptat`, `ota_ptat`, `mc_ptat` the same benches with
IREF from the reference, written by the same procs). The reference is `tubias_ptat` (pins
`VDD VSS IOUT`), the block fed by it `tubias_top_ptat`. Pins of the pair: `VDD VSS IREF VREF VDDC VSSC VDDS VSSS`;
`VDDS`/`VSSS` are the Kelvin sense inputs (replica sources), tied to `VDDC`/`VSSC` at the loads.

### Every accepted call signs off

A call the generator accepts is the product, not only the three configurations. `make signoff
ARGS="--iref 1n --nload 16 --wpass 4u --cmiller 4p" NAME=mine` takes one call through what the
configurations get in `make test` (`check/signoff.tcl`, everything into `build/signoff/NAME`, nothing
into the project's own folders):
1. `generate`: the generator writes the design with its layout (a refusal ends here, exit 3);
2. `layout`: the layout flow: build, both DRC decks, LVS with the finger check, the extraction, then
   the layout's gate;
3. `benches`: every bench of the short form on the schematic (the operating point, the rejection,
   both loops, the aggressor, both start-up benches, the Monte Carlo, the supply sweep, the OTA's
   benches, the reference's own and the fed block's), then `check_spec` and `check_ptat`: both
   spec tables under the design's own name, against the list of what tubias does not meet;
4. `benches_cx`: the same benches on the whole block's extraction, then `check_cx_spec` and
   `check_cx_ptat`;
5. `cace`: CACE's short form of the pair and of the reference, on the schematic and on the
   extraction, each held against the check of the same netlists (`datasheet/cace_run.tcl`; it
   installs CACE into `.venv` first, as `make venv`);
6. `margins`: for each row, its least margin over the corners on the schematic and after
   extraction, with its corner, and `NEAR` on a row that holds within a tenth of its limit
   (`check/margins.tcl`; into `build/signoff/NAME/margins.tsv`). A margin is how far the figure lies
   on the passing side, in the row's unit (negative: it fails); a limit of 0, a count and the LVS
   verdict are not marked.

`FORM=full` runs the full form instead (every corner, as `make` runs the configurations).
`FORM=calls` is the lighter check that `make test` runs on its fixed list of calls for CI's time
(below): the layout without the extraction, and of the schematic only the operating point, the
rejection and both loops of the pair at the short form's five corners and of the fed block at
typical and the two resistor corners, and both start-up benches at their weakest corner (the pair
at fs, 80 °C, 1.62 V; the fed block at fs, 80 °C, 1.62 V, R high); its check prints the other rows
`not held in the calls form`.

It prints a line a stage, the margins, and exits 0 when every stage holds, non-zero when one fails
(each stage runs and says why; `FIRST=1` stops at the first that fails). Under a failed stage's
`signoff: STAGE: FAIL` it prints the command that failed, shortened (`layout/run.tcl gate design
layout: exit 1`), then that command's own verdict: everything it wrote to its standard error (why
a script stops: `layout/run.tcl: ...`, `run.tcl: ...`, `cace_run.tcl: ...`, make's `make: ***
...`), after the lines of its standard output it printed in its own name (the layout's gate
`gate: `, the check `check: `, `cace_run.tcl` `cace_run: `, the margins `margins: `;
`check/signoff_verdict.tcl` lists which command speaks as what). The sign-off runs the check
with `--quiet`, so that a failing check's verdict is a line for each failing row and its closing
line, not the reasons of the rows the list holds. CACE's progress lines, the benches' and the
check's table are not printed there. A command that said neither prints its last
6 lines, said to be that; a verdict of more than 30 lines is cut, saying how many more there are.
The whole output of each stage's commands, each with its standard error and how it ended, is in
`build/signoff/NAME/logs/STAGE.log`, named on the failure's last line. Bad usage is one sentence
and a non-zero exit, and touches nothing: no `ARGS`, a `NAME` that is not a safe cell name (a
letter or underscore, then up to 63 letters, digits or underscores), a `FORM` that is none of the
three, a `NAME` whose folder holds another call's sign-off or files that are no sign-off. A sign-off stopped midway and started again with the
same call keeps what ended well (a stamp a stage in `build/signoff/NAME/stamps`) and the benches'
results already written (a result file is written whole or not at all), and runs the rest; the same
call after a change of tubias's own sources starts afresh.

`make signoff` on two cores at commit 912c156 (`taskset -c 0,1 make signoff ARGS="--iref 0.9n
--nload 24 --wpass 5u --cmiller 4.5p --ota inv_2" NAME=user1 JOBS=2`, on a clean clone with CACE
already installed) signed off in 8 min 49 s: generation 10 s, layout 33 s, the schematic's benches
116 s, the extraction's 118 s, CACE 253 s. On six cores at commit 9b506af, beside a `make test`
on the other two (`taskset -c 2-7 make signoff ARGS="--iref 0.86n --nload 33 --wpass 3.3u
--cmiller 5.9p --ota inv_8" NAME=user3 JOBS=6`, a clean clone with CACE installed), a call that is
in none of the fixed lists signed off in 7 min 12 s: generation 22.5 s, layout 24.9 s, the
schematic's benches 61.4 s, the extraction's 47.9 s, CACE 275.0 s; its margins mark six rows
near their limit (area, rej_100k_aggr, mc_reg, ptat_mc, sys_rej_100k, sys_rej_aggr). CACE runs at
most two jobs whatever JOBS is, hence its like time in both runs. The same call on four cores at
commit 5b2f9a6, beside a `make test` and a `make draw` on two cores each (`taskset -c 4-7 ...
JOBS=4`), took 16 min 55 s, CACE 577.5 s of it.

`tests/test_signoff.tcl` holds the sign-off itself: the margins' least value on two unequal figures
in both orders for each kind of limit, a row just past its limit at a single corner on either view
and table, the near mark each side of a tenth, a missing cell and a garbled or missing check table;
what a failed stage prints, on planted outputs of its commands (CACE's progress lines, some of
parameters that pass, carrying the words fail, error or no, left out and the `cace_run:` lines
kept; the gate's and the check's lines; a standard error whole; the last 6 lines of a command that
said nothing in its own name; a sentence for one that printed nothing; a long verdict cut); the
lines `cace_run.tcl` prints for each row where CACE and the check disagree, on a planted table;
the bad usages above, each leaving its folder as it was (the name at 64 characters and 65), and
`make draw`'s; a sign-off started again on stamps of the same sources, whose extracted benches fail
without the extraction and say so, and on stamps of other sources, which start afresh; and a planted
call. On a copy of the tree carrying a deliberate test bug (the overshoot device MSQ drawn with four
times its units, which locks the 4-load pair's rail into the relaxation cycle at ss, 0 °C, 1.98 V),
the 4-load configuration's call goes through `make signoff FORM=calls`, is killed while its benches
run, is started again (it keeps the stages that ended and the results written, and signs off), and
then through `make signoff FIRST=1`, which must fail at the schematic's check on the start-up row.

`make test` takes a fixed list of calls beyond the configurations through the calls form, the
lighter check (`tests/cases/calls.tsv`, `tests/test_calls.tcl`): each parameter at both ends of its
range, the cmiller/iref ratio at both of its, the most loads the pass current allows, every OTA
cell, and pass widths whose fingers were odd multiples of the grid as given (6.5u, 2.03u, 13.35u).
Every one must sign off. `test_calls_cover` holds what the list covers, each term with a planted
case (a range's end moved one step beyond the list, a cell size added, the odd widths as drawn, a
refused call, a call listed twice, garbled lists); `test_calls_row_pairings` holds that the calls
put an OTA block of a larger inverter across VPWR from a row of loads and across VGND;
`test_calls_form_corners` holds the calls form's corners bench by bench against `FORM=calls` as
described above, with three planted copies; `test_calls_layout_rows` takes a second fixed list
(`tests/cases/layout_calls.tsv`) through the layout flow and CACE's layout rows of the pair (area,
Magic DRC, KLayout DRC and LVS, which CACE's own tools check on `tubias_pair` alone), each of which
must pass, and holds that CACE's two DRC rows fail on a copy of the first call's design carrying the
met3 sliver of the planted faults above. That list holds the list's least favourable call for
`rej_dc` and `sys_ipair` (`--iref 1.05n --nload 4 --wpass 20u --cmiller 7p`), whose pair, with a
p-tap ring at the bottom of its device column, once drew a via2 of its VSS column 0.055 µm past its
lower edge: clean inside `tubias_top_ptat`, dirty alone (met3.4, m3.1), so that `make signoff`
failed at CACE's DRC of the pair alone. The engine now lifts the blocks clear of the cell's lower
edge (see "The layout"), and the call signs off: `make signoff ARGS="--iref 1.05n --nload 4
--wpass 20u --cmiller 7p --ota inv_1" NAME=worst JOBS=2` on a clean clone at commit c35410f,
sharing the machine's eight cores with a `make` on six and a `make test` on two, signed off in the
short form in 670 s (CACE 300 s of it); `test_calls_signoff_fails` takes a call through a copy
of the tree with two deliberate test bugs (the layout's gate failing, the list without its `rej_dc`
line), which must fail at those two stages and pass the others, printing under each failed stage the
failing command, its own verdict (`gate: planted failure`; the check's `check: rej_dc fails: ...`
and its closing line) and its log, and no other line; and holds that `make layout`, `make drc` and
`make lvs` on that copy exit non-zero.

`make draw N=20 SEED=1` is a score, not a gate: N calls drawn at random from the accepted ranges
(each parameter on its own step, the OTA cell among the seven; a draw the generator refuses is drawn
again and counted), each through `make signoff`'s sign-off in its short form (`FORM=calls` for the
lighter check), JOBS calls at a time on one job each, and the fraction that signs off. It prints a
line for `spec/unmet.tsv` (row `call:NAME`, the form) for each call that does not. With the calls
form (the only one the draw ran before commit 912c156) it was run at commit ce0d98f on two cores
(`taskset -c 0,1 make draw N=20 SEED=1 JOBS=2`): 20 of 20 calls signed off, in 20 min 37 s; 46 draws
were refused on the way (32 by the pass current, 13 by the cmiller/iref ratio, 1 by the area row).
Run again at commit ec62686 with seed 2 (`taskset -c 0,1 make draw N=20 SEED=2 JOBS=2`, beside a
`make` on the other six cores): 20 of 20 signed off, in 18 min 33 s; 44 draws refused (24 by the
pass current, 16 by the cmiller/iref ratio, 4 by the area row). In the short form, make draw's
default since commit 912c156, at commit 9b506af on six cores beside a `make test` on the other two
(`taskset -c 2-7 make draw N=6 SEED=20261219 JOBS=6`, on a clean clone with CACE installed first): 6
of 6 calls signed off, in 21 min 6 s; 25 draws refused (18 by the pass current, 6 by the
cmiller/iref ratio, 1 by the area row). At commit 5b2f9a6 on two cores (`taskset -c 2,3 make draw
N=2 SEED=20261219 JOBS=2`, the same way, beside a `make test` on two other cores and, for its first
17 minutes, a `make signoff` on four): the same seed's first two calls signed off, in 37 min 15 s;
16 draws refused (12 by the pass current, 3 by the cmiller/iref ratio, 1 by the area row). On one
job each, call_0 took 17 min 34 s and call_1 (49 loads, `inv_6`) 36 min 34 s, CACE 493 s and 957 s
of it.

In `make test` on two cores at commit ec62686 (`CI=true taskset -c 0,1 bash .ci/run`, Debian's
Python) all seven calls signed off, in 287 s side by side: each 10 to 38 s to generate (the area
search included; k6, which fits one of the three MIM squares over the decoupling and so takes
more than one search, the 38 s), 21 to 26 s for the layout's stages and 19 to 57 s for the benches.

## What mismatch does to the loads

The regulator holds the *design point*; it cannot hold each cell. Figures from the 200-run fixed-seed
Monte Carlo at tt, 27 °C, 1.8 V (64 loads, Iref 1 nA; `make` prints them per configuration, rows
`mc_*`):

- **One inverter**: a self-biased `inv_1` at 1 nA spreads by σ/µ ≈ 48 % around its design current.
  That is the stock cell's own mismatch in weak inversion (its nfet alone has σ(Vgs) ≈ 30 mV) and no
  regulator changes it. The distribution is log-normal: the *mean* current of many cells sits about
  11 % above Iref, while the median sits at Iref.
- **The mean of N loads**: the loads' own part averages to 48 %/√N; the regulator adds what moves
  every load together, σ ≈ 4.2 to 4.6 % on the schematics and up to 4.8 % on the 16-load extraction (spec row `mc_reg`, limit 5 %; 200 runs in every form: the margin is thin), from the replicas' and mirrors'
  mismatch. For 64 loads the mean spreads σ ≈ 7.6 %; for 4 loads, ≈ 24 %.
- **Systematic**: at typical, with no mismatch, the loads carry Iref within 1 % (row `sys_err`:
  −0.36 % for 4 loads since the overshoot-assist went from eight units to two; −0.96 % before), and
  within 0.9 % over the 45 corners (row `iload`, 4 loads); most of it is the leakage of the start-up
  assist devices (hand analysis §6).
- **The OTA**: its offset is set by its own five cells' mismatch, σ ≈ 45 mV for `inv_1` cells on
  regulated and on fixed rails alike (the regulator adds none), falling as 1/√k with `inv_k` cells:
  `inv_12` gives ≈ 14 mV, below the ASV-generator paper's 15.8 mV (its Table 7). The table is in `doc/hand-analysis.md` §9.

## The PTAT reference

Every call emits `tubias_ptat` from the same parameter dict (`tubias::ptat_circuit`; schematic,
symbol, reference SPICE, benches, layout, CACE datasheet) and `tubias_top_ptat`, the served block
whose IREF comes from it. The design follows `doc/ptat-analysis.md` (§12 says what the generator
changed): a self-biased ΔVbe cell, Q2 : Q1 = 8 : 1 `pnp_05v5_W0p68L0p68` (base and collector on the
substrate), an NMOS pair (`nfet_01v8` 8/16 µm) that holds Q1's emitter and the top of R at one
voltage, a PMOS mirror (`pfet_01v8_lvt` 8/16 µm) that copies the core current to IOUT, every one of
them with a self-cascode, and a start-up kick (a 5 × 5 µm MIM lifts a node with the supply edge,
which pulls the PMOS gate down until a thick-oxide device resets it; no static path). R is
ΔVbe over the core current, 7.062 MΩ at iref = 1 nA, scaled as 1/iref (24 fingers of
`res_xhigh_po_0p35`, 39.92 µm each, at 1 nA; 32 at 0.75 nA). It sources mirror_k × iref (8 nA) at
27 °C into IREF.

Its rows (`spec/ptat.tsv`, limits from the hand analysis with their reasons) over the 45 × 3
corners (transistor corners × R low/nominal/high), `make check-full DESIGNS=tubias_n4` at commit
ca0a4aa (`check/check.tcl spec/ptat.tsv build/tubias_n4 full`; the reference is the same in all
three configurations), least and most value over the corners with the corner where each occurs:

| row | limit | least | most | verdict |
|---|---|--:|--:|---|
| ptat_iout | ±2 | 0.0283 (tt_27_nom) | 0.0283 (tt_27_nom) | pass |
| ptat_target | ±22 | -13.4 (sf_80_low_rhigh) | 19.2 (fs_80_high_rlow) | pass |
| ptat_slope | ±5 | -0.436 (ss_0_high_rhigh) | 1.6 (fs_80_low_rhigh) | pass |
| ptat_psens | ≤3 | 0.94 (fs_80_high_rhigh) | 1.42 (sf_0_low_rhigh) | pass |
| ptat_vout | ≤1 | 0.228 (fs_80_high) | 0.369 (sf_0_low_rhigh) | pass |
| ptat_own | ≤26 | 12.6 (sf_0_low_rhigh) | 22.3 (fs_80_high_rlow) | pass |
| ptat_su | ≤1 | 0.0485 (sf_80_high_rlow) | 0.626 (fs_0_low_rhigh) | pass |
| ptat_stuck | ≤2 | 4.06e-07 (ss_0_nom_rlow) | 0.00165 (fs_0_nom_rhigh) | pass |
| ptat_mc | ≤5 | 4 (tt_27_nom) | 4 (tt_27_nom) | pass |
| ptat_mc_settled | ≤0 | 0 (tt_27_nom) | 0 (tt_27_nom) | pass |
| ptat_pmc | info | 0.0599 (tt_27_nom) | 0.0599 (tt_27_nom) | info |
| ptat_mc_mean | info | 7.99 (tt_27_nom) | 7.99 (tt_27_nom) | info |
| ptat_area | info | 0.004418 mm² (22.76 × 194.12 µm, every configuration) | | info |

The served block fed by it (`<bench>_ptat` benches, rows `sys_*`) holds the pair's rows that a
PTAT Iref leaves meaningful: the loads against the current the reference delivers, the OTA's DC
output, headroom, both phase and gain margins, the rejection rows and the start-up.

| row | limit | least | most | verdict |
|---|---|--:|--:|---|
| sys_iload | ±15 | -0.849 (ff_80_low_rhigh) | -0.0836 (ss_80_high_rlow) | pass |
| sys_iload27 | ±15 | -21.4 (sf_0_low_rhigh) | 40.1 (fs_80_high_rlow) | FAIL (listed) |
| sys_ota_vos | ±10 | 0.000963 (sf_0_low_rlow) | 0.0598 (ff_80_high_rhigh) | pass |
| sys_headroom | ≥100 | 195 (fs_0_high_rlow) | 421 (sf_80_nom_rhigh) | pass |
| sys_pm_vdd | ≥45 | 77.9 (ss_0_low_rhigh) | 86.4 (ff_80_low) | pass |
| sys_pm_vss | ≥45 | 80.6 (fs_0_low_rhigh) | 85.3 (sf_80_nom) | pass |
| sys_gm_vdd | ≥10 | 24.2 (ss_0_high_rhigh) | 34.3 (ff_80_low_rlow) | pass |
| sys_gm_vss | ≥10 | 39.6 (ss_0_low_rlow) | 47.1 (sf_80_high_rlow) | pass |
| sys_rej_dc | ≥30 | 15.8 (ss_0_low_rlow) | 19.7 (ff_0_high_rhigh) | FAIL (listed) |
| sys_rej_100k | ≥20 | 21.2 (ss_80_low_rlow) | 24.9 (ff_0_high_rhigh) | pass |
| sys_rej_min | ≥0 | 1.21 (ss_0_low_rlow) | 1.75 (ff_27_high_rhigh) | pass |
| sys_rej_aggr | ≥20 | 20.4 (ss_80_low_rlow) | 24.4 (ff_0_high_rhigh) | pass |
| sys_rej_vss_dc | ≥30 | 58.8 (ss_0_low_rhigh) | 60.5 (fs_0_high_rlow) | pass |
| sys_rej_vss_100k | ≥10 | 38.8 (sf_80_low_rhigh) | 46.7 (fs_0_high_rlow) | pass |
| sys_aggr_vssc | ≥10 | 39.3 (sf_80_low_rhigh) | 47.2 (fs_0_nom_rlow) | pass |
| sys_vos_unit | ≤65 | 54.2 (tt_27_nom) | 54.2 (tt_27_nom) | pass |
| sys_startup | ≤10 | 0.685 (ss_0_high_rlow) | 7.66 (fs_80_low_rhigh) | pass |
| sys_stuck | ±5 | 2.06e-07 (sf_27_low_rhigh) | 0.00414 (ff_0_high_rhigh) | pass |
| sys_ipair | ≤300 | 227 (sf_0_low_rhigh) | 406 (fs_80_high_rlow) | FAIL (listed) |
| sys_area | ≤0.015 | 0.017322 mm² (the pair's 0.012904 plus the reference's 0.004418) | | FAIL (listed) |
| sys_iref | ±22 | -13.3 (sf_80_low_rhigh) | 19.3 (fs_80_high_rlow) | pass |
| sys_mc | info | 24.6 (tt_27_nom) | 24.6 (tt_27_nom) | info |
| sys_iota | info | 3.93 (sf_0_low_rhigh) | 7 (fs_80_high_rlow) | spread 1.78× |
| sys_gbw | info | 38.2 (ff_80_low_rhigh) | 101 (ss_27_high_rlow) | spread 2.64× |
| sys_pm_ota | info | 74.2 (ss_0_low_rhigh) | 87.4 (ff_80_low_rhigh) | info |

From 998da89 the start-up's end state is held against op_ptat's operating point at the same
corner, and the row `sys_stuck_ref` holds the state the reference ends in; the table above is
older than both ("The start-up rows" has the figures since).

What it does not do, with figures (`make check-full`, 4 loads); the rows are on the list
(`spec/unmet.tsv`):

- **300 nA for the pair and its reference together** (row `sys_ipair`): 288 nA at typical, but up
  to 406 nA (fs, 80 °C, 1.98 V, R low; row `sys_ipair`). Everything the pair draws is mirrored from
  IREF, so it follows the PTAT current (+17.5 % from 27 to 80 °C, +38 % with R low), and the
  reference adds 13 to 22 nA of its own. To hold 300 nA everywhere, iref would have to fall to about
  0.74 nA at 27 °C, or R be trimmed (doc/ptat-analysis.md §8).
- **0.015 mm² for the pair and its reference together** (row `sys_area`): the reference is 0.00442 mm², so 0.0173 mm²
  with the 4-load pair, 0.0191 mm² with the 16-load and 0.0190 mm² with the 64-load pair. 7 MΩ of the kit's
  highest-resistance poly is 0.001 mm² by itself, and the mirror and pair, at four times the hand
  analysis' gate area for the mismatch row and drawn as one finger each (below), are laid out in one
  column of the engine's unit arrays.
- **The specification's current row read against the 27 °C value** (`sys_iload27`): −21.4 % to +40.1 %.
  The regulator holds the loads within −0.85 % of what the reference gives (`sys_iload`); the rest is
  the PTAT slope by design and the untrimmed resistor (`ptat_target`: −13.4 % to +19.2 %).
- **The OTA's GBW within 1.3×** (the aim of the PTAT feed, the ASV-generator paper's Table 5: not a
  row of the specification's table): over the 45 transistor corners at the nominal resistor the
  reference brings the controlled OTA's spread from 2.53× (fixed Iref: 37.2 to 94.3 kHz) to 1.98×
  (43.8 to 86.7 kHz), with 16 and 64 loads alike (2.53× → 1.97×, 2.53× → 1.98×); with the resistor
  corners 2.64×. Within one process corner it holds the GBW from 0 to 80 °C to 1.04× to 1.17× (fixed
  Iref: 1.33× to 1.50×). What remains is the process corner itself: at 27 °C, where both feeds give
  the same 1 nA per unit, the OTA makes 85.6 kHz at ss and 49.7 kHz at ff (4 loads). Why: the OTA
  has no compensation capacitor, its 1 pF load is the dominant pole, so its GBW is
  A1·gm5/(2π·CL) (`doc/hand-analysis.md` §9) and carries the first stage's gain A1 besides the
  second stage's gm. The regulator holds the current (4.97 to 4.99 nA in the five cells at the five
  processes, 27 °C, 1.80 V) and so gm5, but not the cells' intrinsic gain gm/gds: the
  minimum-length cells' drain conductance in weak inversion moves with the process (DIBL), and the
  regulated rails span 1118 mV at ss against 888 mV at ff. Measured at 27 °C, 1.80 V (4 loads,
  fixed Iref; `sim/run.tcl bench designs/tubias_n4 BUILD <p>_27_nom op|ota full`): DC gain 47.1 dB
  at ss, 37.2 dB at ff, 43.5 dB at tt (43.1 sf, 43.5 fs); with A1 ≈ A2 ≈ gm/gds the GBW should go
  as the square root of the DC gain: 9.9 dB is 3.14×, whose root is 1.77×; measured 85.7 / 49.6 kHz = 1.73×. What
  would hold the GBW across process is an OTA whose GBW is a gm over a capacitor (Miller
  compensation, GBW = gm1/(2π·Cc)); with these cells it would have to stay below the output pole
  gm5/(2π·CL), about 8 kHz at 1 nA and 1 pF, a tenth of today's GBW. The table against
  temperature is in each design's `docs/ptat.md` once `make` has run.
- **The pair outside its accepted iref range**: at 80 °C with R low the reference gives the pair
  1.4 nA per unit, above the 1.05 nA the generator accepts for a fixed Iref (and 0.79 nA at 0 °C with
  R high, close to its 0.75 nA floor); the rows above hold there, but the generator's range checks
  do not yet know about a PTAT feed.

The mirror, the pair and their cascodes are drawn as one finger of the device's width (device
list key `fw`), as the schematic simulates them: the kit's models are binned by W, and the layout
engine's usual 2 µm fingers made the lvt PMOS mirror a different device, 5.3 % too steep at fs,
0 °C and 23.5 % over its target at fs, 80 °C, R low after extraction (1.4 % and 19.2 % as drawn
now, schematic and extraction alike to four digits).

Two figures of the kit's models carry more doubt than the tables show: ngspice drops the combined
`res_xhigh_po` card's temperature coefficient (upstream google/skywater-pdk#169; the card's TC would
make the slope about 1.57 instead of 1.29), and under mismatch Newton's method was seen to land on a
non-physical solution of the resistor model (nodes of the resistor string at kilovolts, where its
voltage coefficient makes the body resistance negative), so the reference's Monte Carlo starts every
run from 0 V by a supply ramp and counts a run that has not settled (row `ptat_mc_settled`).

## Where things live

| folder | what |
|---|---|
| `lib/tubias/` | the generator: `params.tcl` (parameters, ranges, derived dict), `spec.tcl` (the spec tables: a row, its limit), `circuit.tcl` (device lists), `xschem.tcl`, `benches.tcl`, `probe.tcl` (the whole block's netlists with their probe ports, schematic and extraction), `layout.tcl` (the Magic layout engine), `cace.tcl` (the CACE datasheet and characterisation benches), `models.tcl` (the kit's model section as the benches load it), `tubias.tcl` (the call) |
| `bin/tubias` | command-line front end |
| `configs/` | the three calls of the first release (4, 16, 64 loads) |
| `designs/` | their generated schematics, benches and layouts (`mag/`; committed; a test checks they regenerate unchanged) |
| `layout/` | `run.tcl`: build, DRC, LVS, extraction (with the whole block's probe netlists) and picture of a design's layout |
| `sim/` | `corners.tcl` (corners as data: process, temperature, supply, resistor), `run.tcl` (netlist, plan, run one bench; it writes the model section each bench loads, `lib/tubias/models.tcl`, a resistor corner's `parameters_res_*` in place of the nominal one) |
| `check/` | `check.tcl` holds every figure against a spec table (`spec/spec.tsv`, `spec/ptat.tsv`) and prints the table; `verdict.tcl` reads result files, figures and limits, prints a figure beside its limit, and takes a row's least, most and worst corner; `unmet.tcl` reads the list of what tubias does not meet; `signoff.tcl` takes a call through its sign-off (`make signoff`), `signoff_verdict.tcl` what a failed stage of it prints, `margins.tcl` its margins table, `draw.tcl` the random draw's score (`make draw`) |
| `spec/spec.tsv` | the pair's table: every row of the specification's table at the specification's figure (column `specification`), tubias's own rows with their reasons |
| `spec/ptat.tsv` | the PTAT reference's rows and those of the block fed by it: tubias's own limits, each with its reason; a row that reads one of the specification's holds its figure |
| `spec/unmet.tsv` | the one list of what tubias does not meet or has not built: row, design, form and view, best figure and its corner, the run that made it, why, attempts; `check/unmet.tcl` reads it |
| `datasheet/` | `cace_run.tcl` (CACE on a design, verdicts beside the check), `agree.tcl`, `characterise.tcl` (Monte Carlo, curves), `report.py` (the datasheet page and plots); `mk/cace.mk` holds their targets |
| `analysis/` | `devdata.tcl` (device data from the kit's models: replicas, mismatch, decoupling), `ota_size.tcl` (the OTA against its cell size), `report.tcl` (fills the tables of the hand analysis), `ptat.tcl` (the PTAT reference's device data and transistor-level checks behind its hand analysis, `tclsh analysis/ptat.tcl build/ptat doc/devdata`), `rej_dc_attempts.tcl` (the design attempts at the VDDctrl rejection at DC, `make rej-dc-attempts`), `supply_attempts.tcl` and `supply_pump.spice` (the design attempts at the 0.9 V supply and the charge pump behind the third, on the rejection study's engine, `make supply-attempts`), `lg_break.tcl` (the loop-gain probe at the sense pins against the error amplifier's input on the extracted whole block, `make lg-break`), `range_worst.tcl` (the least favourable figure of a fixed sweep of calls across the accepted ranges behind the list's `*` lines and the start-up rows, `make range-worst`) |
| `doc/` | `hand-analysis.md`, `ptat-analysis.md` (the reference), `rej-dc-attempts.md` (three design attempts at the VDDctrl rejection at DC), `supply-attempts.md` (three design attempts at the 0.9 V supply), `devdata/`, `layout/` (pictures) |
| `tests/` | `run.tcl` and the tests; `cases/` inputs the project wrote, `fixtures/` files from elsewhere (none yet) |

Build output goes to `build/` (netlists, filled decks, logs, `.res` results, `check_*.tsv`).

## Tools

All are on the machine and used where they lie; the kit is never written to.

| tool | use | from |
|---|---|---|
| Tcl 8.6 (`tclsh`) | generator, runner, check, tests | Debian package |
| ngspice 45 | every bench | on PATH |
| xschem 3.4 | schematics, netlisting (`-n -s -q -x` with the kit's xschemrc) | on PATH |
| netgen 1.5 | schematic against device list, layout LVS | on PATH |
| Magic 8.3, KLayout 0.30 | layout, DRC, extraction, pictures | on PATH |
| CACE 2.13.0 (with matplotlib, numpy) | datasheet; installed by `make venv` (which `make`, `make datasheet` and `make test` call) into `.venv` | package registry |
| sky130A | models (the sections of `libs.tech/combined/sky130.lib.spice`, loaded as `tubias::model_section` writes them: see "The kit's models"), `sky130_fd_sc_hd` | `$PDK_ROOT` |

One trap of the tools met here: ngspice is built with OpenMP and starts as many threads as the
CPUs it may use; several ngspice runs sharing a few cores then spin against each other (two runs on
two cores took eight times as long). `sim/run.tcl` writes `set num_threads=1` into each run's
`.spiceinit`; the parallelism comes from `make -j`. Another: every analysis in an ngspice
control loop leaves a plot behind, and the interpreter's lookups scan every plot, so a 200-run
Monte Carlo slows as it goes (the 64-load mismatch run took 274 s, 83 s with each run's plot
destroyed, the figures the same to every digit); the Monte Carlo loops `destroy all` at the end of
each run. And from zero, Newton's method failed in every mismatch run of the pair, which then
went through dynamic gmin stepping: the typical `op` bench leaves its node voltages, `sim/run.tcl`
writes them as `.nodeset`, and the mismatch Monte Carlo starts each run from them (the 16-load run
four times faster, its figures within 10⁻⁴ of a σ; CACE's copy of the bench gets the same file).

## The kit's models

The kit's combined library gives each process corner a `.lib` section. After the corner's
parameter files, it includes every model file of the kit: the continuous models and the legacy
discrete ones (RF devices, vpp capacitors, SONOS and SRAM cells).

Loading the models this way took most of a short bench's time, and the time went to ngspice's
`.lib` line, not to the legacy files. A one-resistor deck (`ngspice -b`, one core, three runs
each, measured here on the day of commit 1336afe) took:

| deck loads | time |
|---|---|
| the kit's `.lib` line, section `tt` | 4.6 to 5.7 s |
| the same section's 13 files, included one by one | 0.18 to 0.20 s |
| tubias's section (below) | 0.08 to 0.09 s |

The benches now load the section as `tubias::model_section` (`lib/tubias/models.tcl`) writes it
at run time from the kit's own section text:
- its `.param` switches;
- its parameter files (at a resistor corner, `parameters_res_low|high` in place of
  `parameters_res_nom`);
- of its model files, the six that tubias's devices need: `continuous/models_global`,
  `models_fet`, `models_bjt`, `models_resistors`, `models_capacitors`, and the section's
  `rescap/res_<r>__cap_<c>.spice` (it defines `res_xhigh_po_0p35`, the reference's resistor).

Each file is included by its path under `$PDK_ROOT`; nothing of the kit is copied. Left out are
`models_diodes` and the legacy files. No netlist of tubias holds a device of theirs; one that did
would make ngspice fail, and the bench with it.

Where the section is written:
- `sim/run.tcl` writes it beside each deck (`models_<section>[_r<res>].spice`);
- `datasheet/cace_run.tcl` writes the same text for CACE's templates, which name its folder
  `TUBIAS_MODELS`;
- `analysis/devdata.tcl` writes it for the device data.

The process Monte Carlo's decks (`ptat_pmc`, `make characterise`) build their own section from
section `mc` (`tubias::process_knobs`) and still include every file of it.

`tests/test_models.tcl` holds this:
- Every bench of one design (`tubias_n4`) that loads the kit's models runs at typical and at one slow, cold,
  low-supply corner with tubias's section and again with the kit's whole section (its text, every
  file it includes). Every figure must be the same to the last printed digit. One design is
  enough: every bench is one template for every design, but for its sizes, and tubias's section
  holds whole model files (every bin of a device). The test fails when another design's netlists
  name a kit device that `tubias_n4`'s do not.
- The kit's `.lib` line, the section's text and tubias's section must give the same figures on
  eight decks: the op bench of each design at two corners, the reference, and a 30-run Monte
  Carlo.
- A diode and a vpp capacitor planted in the reference's netlist must make the runner fail, and
  the same deck must run with the kit's whole section.
- Damaged copies of the kit's library must be refused.

What changed, measured on this machine. The two `make` runs of each pair used the same cores,
each beside a clean clone's `make test` on two other cores:

| run | before (9299e29) | after | ratio | figures |
|---|---|---|---|---|
| one 4-load `op` bench at typical (`tclsh sim/run.tcl bench designs/tubias_n4 build/tubias_n4 tt_27_nom op short`) | 8.0 s | 0.5 s (1336afe) | 16× | the same |
| `make sim-short JOBS=2` (three designs, `taskset -c 2,3`) | 16 min 51 s | 7 min 19 s (f1990c2) | 2.3× | 192 results, 1635 figures, the same to every printed digit |
| `make sim-full DESIGNS=tubias_n4 JOBS=6` (`taskset -c 2-7`) | 24 min 32 s | 13 min 18 s (1336afe) | 1.84× | 1414 results, 11119 figures, the same to every printed digit |
| the device data at five corners (`test_devdata_reproduces`, two cores) | 52 s | 4 s (1336afe) | 13× | every row of `doc/devdata` the same byte for byte at all fifteen corners (`make devdata`) |

The full form reached 1.84×, not the 3× aimed at. What it spends now is simulation: of its
4736 s of bench time, the transient benches of the block fed by the reference, each at 135
corners, take 2822 s (`aggr_ptat` 1058 s, `startup_ptat` 1010 s, `ota_ptat` 754 s). On the short
form, the start-up, Monte Carlo, supply-sweep, aggressor and OTA benches take most of the time.
Two attempts were measured and not kept:
- **Several temperatures in one ngspice process.** Three temperatures of the 16-load `op` bench
  in one process (`option temp` and `destroy all` between them) took 1.18 to 1.57 s, against 2.26
  to 3.07 s in three processes (three repetitions on one core, `taskset -c 7`), with the same
  figures byte for byte. What one run still spends beside its analysis is about
  0.5 s; over the short form's 192 runs, that is under a tenth of its time. The runner keeps one
  corner a run, so its make rules, reuse and results stay one file each.
- **A coarser time step.** The 16-load start-up bench's largest step went from 5 µs to 10 µs and
  20 µs. The run took 5.5 s and 3.3 s against 7.5 s, but `t_settle` moved from 0.982847 ms to
  0.983733 ms and 0.981508 ms, and `stuck` from 1.18 µV to 5.03 µV at 20 µs. The figures
  changed, so the step stays. Sparse 1.3 (ngspice's default here) stays too: KLU saved 6 % on the
  same bench (8.1 s against 8.6 s) but moved `t_settle` to 0.984894 ms.

## What tubias does not meet

Every limit is the specification's; none is eased. What the design does not meet, and what of
the specification is not built yet, is one list: `spec/unmet.tsv`, one line per row, design, form
and view, with the best figure and its corner, the run that made it (command and commit), why,
and the design attempts recorded so far. `make test` prints it whole just before its closing
`N passed, N failed` line. `check/check.tcl` holds each row against it: a failing row that the
list holds reads `FAIL (listed)` and does not fail the check; a failing row that it does not hold
fails; a listed row that holds, or that has no figure, fails too (a stale list), and so does a
line without its best figure, its run, its reason or its count of attempts (`tests/test_unmet.tcl`
plants each). A row of the specification that a form does not run (the fed block's aggressor and
Monte Carlo rows in the short form) is listed as not built in that form, and so are CACE's
physical rows on the schematic (CACE runs its layout tools on a layout source only), and the
datasheets not yet made from today's design. A planted fault that a configuration's check does
not catch is listed too (row `fault:NAME`, fault form), with the figure it drew. Today that is the
eight-assist plant on the 16- and 64-load pairs, which still settle within 2.2 ms. The fault test
reports a listed miss as such. It fails on a miss that is not listed, and on a listed fault that
is caught.

A line's design names one or more of the configurations, or is `*`: a line for every design, for
a row that fails for every design for one cause they share. A `*` line reads the same on a
user's own call (`bin/tubias ... --out DIR`, checked under its build folder's name or `--design
NAME`) as on the three configurations: `FAIL (listed)`, and the check prints the line's reason
beside the design's worst figure (`check: ROW is listed: its worst figure, X at CORNER, against
the list's Y ...`). A line naming a design speaks for it before a `*` line does, for a cause of
that design's own. A `*` line where one of the three configurations holds the row is stale and
fails, as any listed row that holds; a call beyond them that holds the row passes it (the line
speaks for the designs that fail it: `sys_ipair` holds at the least iref, 291.5 nA at 0.75 nA).

Each unmet line vouches for a figure: the value at the worst corner, of the designs it names or,
on a `*` line, the least favourable over the accepted calls that were run (the three
configurations and a call at each end of the iref range, where `sys_ipair`, `sys_iload27` and
`sys_area` are least favourable), written to the side that does not favour the design (15.8177 dB
is listed as 15.81 dB); `sys_area`'s is a bound, the area row's 0.015 mm² for the pair plus the
reference at the least iref. A design whose worst figure is worse
than the line's (lower for "at least"; higher for "at most" and for the supply row's lowest
supply; larger in magnitude for "within ±") fails plainly, and the check names both figures
(`check: ROW fails: its worst figure, X at CORNER, is lower than the Y that spec/unmet.tsv line N
vouches for`); equal or better, it reads `FAIL (listed)`. The rule holds for every unmet line,
not only `*` lines: a line is what the list knows of a row, and a design that falls below it is
something the list has not seen (a change that made the design worse, or a user's call outside
what was run), which `FAIL (listed)` would otherwise hide. A line's figure that is not a number
and the row's unit fails the row and the list.

Today the list holds, for every design (`*` lines), the global supply (the specification's 0.9 V
±10 %: the design runs at its own 1.80 V ±10 %, and the supply bench finds the lowest supply at
which it still holds its current row, both rails' headroom and both loops; `doc/hand-analysis.md`
§3; three design attempts at it, `doc/supply-attempts.md`), the VDDctrl rejection at DC (the specification's 30 dB: the replica's body on the global rail
bounds it near 16 to 19 dB, §7; three design attempts at it, `doc/rej-dc-attempts.md`), and, for the block fed by the PTAT reference, its DC rejection,
its current with the reference (300 nA), its area with the reference (0.015 mm²), the load current
against the design value at 27 °C (±15 %; see "The PTAT reference"), and the fed block's Monte
Carlo row, which the short form does not run; the CACE rows are `*` lines too.

A user's call reads these rows as the configurations do: `make signoff ARGS="..."` (see "Every
accepted call signs off") or, for the short form, `bin/tubias ... --out build/mine/design`, then
`tclsh layout/run.tcl all`, `tclsh sim/run.tcl netlist`, `plan ... short` and `make -f
build/mine/short.mk -j2 all`, and `check/check.tcl spec/spec.tsv|spec/ptat.tsv build/mine short
--design NAME`. The `*` figures are the least favourable of a sweep of fixed calls across the accepted ranges,
not the three configurations' (a call outside the sweep may read a little worse, and then fails
plainly). `make range-worst` (`analysis/range_worst.tcl`, `doc/devdata/range_worst.tsv`)
takes a fixed list of 121 calls through each row's bench at the row's worst corners, on the schematic
and, for the least favourable calls, after extraction. The list holds the configurations, one
parameter at a time, the corners of the box iref × loads × pass width × Miller capacitor, the
largest OTA cells, and a grid of 72 four-load calls for the start-up rows. At commit 1d0d829 iref
moves each of the five rows:
- `rej_dc`: 15.8099 dB at 1.05 nA, 20 µm and 7 pF, against the configurations' 15.8168 to
  15.8175 dB. The line read 15.81 dB before, so that call failed plainly;
- `sys_rej_dc`: 15.7724 dB for the same call;
- `supply`: 1.51 V from 0.95 nA up;
- `sys_ipair`: 426.958 nA for the same call;
- `sys_iload27`: 41.3514 % at 0.75 nA with 113 loads and 6 pF. Before, the fixed list's `k16` read
  41.303 % against the line's 41.21 % and failed plainly (the same call in this sweep).

The sweep's start-up rows hold at every call (`sys_startup` at most 9.29 ms on the schematic:
0.75 nA, 38 loads, `inv_16`, 6 pF). `tests/test_devdata.tcl` holds each line to the sweep, and each
start-up row to its limit. With `--layout no` the layout's rows (area, DRC, LVS, sys_area) have no figure
and fail as missing.

### Rows near their limit

Rows that hold but sit within a tenth of their limit over the full form, on the schematic or after
extraction, each with its reason. Each figure is the least margin over the three configurations'
45 corners (the pair's rows) or 135 (the block fed by the reference), read from the tables
`check/check.tcl` writes (`build/<design>/check_full.tsv`, `check_ptat_full.tsv` and their `cx_`
twins). The schematic's column comes from `make` on a clean clone at commit ec62686 (`taskset -c
2-7 make JOBS=6`). The column after extraction comes from the whole block's extraction: `taskset
-c 2-7 make sim-full sim-cx-full JOBS=6`, then `make check-full check-cx-full`, at commit 77ad995,
whose benches and netlists are today's. The schematic's figures of that run are the same to the
digits shown. Every row holds or is on the list for the three configurations, on the schematic
and on the whole block.

| row | limit | schematic | after extraction | reason |
|---|---|---|---|---|
| `sys_rej_aggr` | ≥20 dB | 20.867 dB (4.3 %), 64 loads, ss, 80 °C, 1.62 V, R low | 20.869 dB (4.3 %), 4 loads, the same corner | the 100 kHz rejection at the block's largest current (the reference's 1.40 × at 80 °C with R low); the decoupling is bounded by the area row (hand analysis §7, "At the largest current"); 19.549 dB (64 loads, schematic, commit f746b08) before the pass devices' W/L rule and the MIM over the decoupling |
| `sys_rej_100k` | ≥20 dB | 21.66 dB (8.3 %), 64 loads, ss, 80 °C, 1.62 V, R low | 21.756 dB (8.8 %), 4 loads, the same corner | the same quantity by the AC bench |
| `rej_100k_aggr` | ≥20 dB | 22.115 dB (10.6 %), 4 loads, ss, 0 °C, 1.62 V | 21.91 dB (9.6 %), 4 loads, the same corner | the pair's 100 kHz rejection where the pass device's gm/Id is highest (cold); the decoupling, sized at 0.4 pF per nA of pass current and bounded by the area row, gives 19.7 dB by the hand estimate at the highest gm/Id of every corner at once (hand analysis §7) |
| `area` | ≤0.015 mm² | 0.014924 mm² (0.5 %), 16 loads | the same drawing | the generator fills the area row with MIM over the decoupling as far as the row allows (a rule: the pair is decided before drawing and can never exceed it) |
| `ipair` | ≤300 nA | 274.0 nA (8.7 %), 4 loads, fs, 80 °C, 1.98 V | 274.01 nA (8.7 %), the same | the pair draws 256 to 274 × iref by design (hand analysis §5); iref's upper end, 1.05 nA, is set by this row |
| `mc_reg` | ≤5 % | 4.7428 % (5.1 %), 64 loads, 200 runs | 4.5164 % (9.7 %), 4 loads, 200 runs | the replicas' and mirrors' mismatch, at four times the hand analysis' gate area; a 200-run estimate (README, "What mismatch does to the loads"), whose worst design moves between the schematic and the extraction |
| `rej_min` | ≥0 dB | 1.0736 dB, 4 loads, ss, 0 °C, 1.62 V | 0.74438 dB, 4 loads, the same corner; 0.27961 dB with the wiring's resistance (R+C, `test_post_layout_2_resistance`, commit 1ac36b2) | the dip of the rejection between the loop's crossover and the rail pole (hand analysis §6); a limit of 0 dB has no relative margin, and the R+C extraction takes more than half of it at this corner, which only typical and this corner run with R+C |

`lvs` (≥1) and the DRC counts (≤0) are verdicts, not figures. The start-up rows, which sat at
9.98 ms against 10 ms after extraction (16 loads, fs, 80 °C, 1.62 V, R high, commit f746b08), now
hold with more than a quarter to spare since the error amplifiers' tail was doubled (hand analysis
§6): `sys_startup` 6.7515 ms on the schematic (commit ec62686) and 7.1061 ms on the whole block's
extraction (commit 77ad995), `startup` 5.4093 and 6.1571 ms (16 loads; fs, 80 °C, 1.62 V, R high
for the fed block). The ± rows keep at least 12 % of
their limit (`sys_iref` 19.303 % against ±22 %, `ptat_target` 19.241 %); the rows on the list of
what tubias does not meet are in that section.

### The spec tables' columns

Each row of `spec/spec.tsv` and `spec/ptat.tsv` has these columns: its id, quantity, the
specification's words, the limit, the unit, the conditions in words, and the bench and key that
measure it. Six more columns give the conditions it is held at, in a form the tests read:
- `processes`: the five corners, `tt` for a typical-only row, or `mc` for the kit's process
  statistics;
- `temperatures`: in °C;
- `supply`: `low`, `nom`, `high`, which are the design dict's `vdd_low`, `vdd_nom`, `vdd_high`;
- `resistors`: `nom`, `low`, `high`, the poly resistors' sheet corners;
- `mc`: for a Monte Carlo row, its runs per form and its seed, as `short 200 fault 30 full 200
  seed 12`;
- `extraction`: `cx` for a row held again on tubias's flat extraction of the whole block (`tubias_top`,
  or `tubias_top_ptat` for the block fed by the reference) with every capacitance,
  `none` for a row on the schematic only, `layout` for the layout's own figures.

The last column is the reason. `tests/test_spec.tcl` (`test_spec_conditions`) holds these columns
against `sim/corners.tcl`, that is, against the corners of the full form where the row's bench
runs and the runs each form gives a Monte Carlo. It also holds them against the text of every
bench of every design. Each bench must take its temperature, supply, process and run count from
the corner and the form, and give one seed. The test plants each of these on a copy and must fail
on it:
- a temperature changed, in `sim/corners.tcl` and in the table;
- a run count changed, in `sim/corners.tcl` and in the table;
- a seed changed, in a bench and in the table;
- a temperature, a run count or a supply written into a bench;
- a schematic-only row marked for the extraction.

A limit is read from the tables (`lib/tubias/spec.tcl`) wherever it is used, never typed again.
That covers the check; the generator's area refusal and its pass-current sentence; the supply
sweep's criteria; the physical table of `report.py`; and the limits that `test_ranges`,
`test_post_layout` and `test_layout` hold.

### How the check decides

`check/check.tcl` reads each bench's result file (`KEY VALUE` a line) at each corner where a
row is held, and the layout's `layout/*.res`:
- A figure is a finite decimal number. `inf`, `-inf`, `nan`, a word, a hexadecimal number, a
  missing key or file, a line that is not `KEY VALUE`, or a key written twice leave the row
  without a figure at that corner. The row fails, and the check prints why
  (`check: ROW has no figure where it is held: ...`). Every other failing row gets a line too,
  after the table (`check: ROW fails: its worst figure, X at CORNER, against its limit L`, or
  why it fails), then the closing line (`check: N row(s) FAIL for DESIGN ...`). A line of
  `layout/*.res` that cannot be read leaves every layout row without a figure, since the line it
  stands for is unknown.
- A limit holds at its own figure: at least 45° holds 45°. The supply row has three terms at each
  low-supply corner: the lowest supply held is at most 0.81 V, and the design's own range starts at
  or below 0.81 V and ends at or above 0.99 V.
- A spread row is the most over the least of a positive quantity. A figure at or below zero fails
  it.
- A figure prints with five significant digits, or with more when five would read on the other
  side of its limit or as the limit itself: 15.00001 % beside ±15 prints `15.00001`, not `15`.
- The full form prints each row's least, most and worst corner. The worst is the least for "at
  least", the most for "at most" and the supply row, and the largest magnitude for "within ±".
  An info row has no worst corner.

What tests what:
- **`tests/test_check.tcl`** runs the check on result trees that the test writes:
  - A tree where every row of both tables holds must pass.
  - Every row with a limit gets a figure one step of its last printed digit past the limit, at one
    corner alone. A ± limit gets this on both sides. The row fails, along with only those rows
    that read the same figure and are also past their own limit. The printed cell must read past
    the limit too.
  - The same figure one step inside the limit, and exactly at it, must hold.
  - Each term of the supply row gets the same treatment.
  - Rows of every kind each get twelve kinds of input that are not a figure: at least, at most,
    within ±, typical only, spread, info, the layout's. Each must fail with its reason.
  - A tree of extracted figures with the schematic's beside them is checked too.
  - The least, most and worst corner are checked on unequal figures in both orders.
  - Every case and the verdicts it drew are written to `build/test/test_check/check/cases.tsv`.
- **`tests/test_measures.tcl`** takes the benches' own least and most measures as the benches
  write them: the headroom as the smaller rail; the start-up time and the stuck state as the
  larger of the two rails, the stuck state against the op bench's rails as the runner passes them
  (the file `tubias::opref_text` writes); the reference's state at the start-up's end as the
  larger of its two deviations, with its sign; the reference's sweeps as max − min; its start-up
  time and end error as the later and larger of its two copies. It runs them on tiny decks of
  ideal sources, in both orders. The stuck state and the reference's state also run just inside
  and just past each side of their rows' limits, and the file of the op bench's figures is fed
  node voltages and results without a figure, or with one that is not a number.
- **`tests/test_tables.tcl`** checks CACE's least and most (`datasheet/agree.tcl`) and the
  datasheet's tables (`datasheet/report.py`) the same way.
- **Planted faults** (`tests/test_faults.tcl`) count as caught only when the target row has a
  figure at every corner where it is held and one of them lies past its limit. A missing or NaN
  figure is a failed plant.

The reference's start-up bench gives a figure even when a copy never comes within 2 % of its DC
output in its 6 ms. The measurement then reads the window's end: 5.99 ms from the 10 µs ramp's
end, 5 ms from the 1 ms ramp's end. Before, such a copy left the figure empty. The planted
reference without its start-up kick showed this at ss, 0 °C, 1.62 V.

### The start-up rows

The start-up benches (`startup` with a fixed Iref, `startup_ptat` fed by the reference) ramp the
supply in 10 µs and run 20 ms. `t_settle` (rows `startup`, `sys_startup`) is the time after which
both rails stay within 5 mV of their values at the end. The end state is then held against the
operating point that the op bench of the same feed found at the same corner on the same netlists
(`op` for `startup`, `op_ptat` for `startup_ptat`):

- `stuck` (rows `stuck`, `sys_stuck`, ±5 mV) is the larger difference of the two rails.
- With the reference, `ref_dev` (row `sys_stuck_ref`, ±50 %) is the larger deviation of two
  currents from the design current mirror_k × iref × T/300.15 K: the current the reference
  delivers over the transient's last 2 ms, and the current in op_ptat's operating point.

The plan runs the op bench first, also at a corner where the form holds none of its rows (ss,
0 °C, 1.98 V in the short and fault forms). The runner passes the op bench's rails (its node
voltages) and its reference current to the deck as ngspice constants, in a file beside the deck
(`lib/tubias/opref.tcl`). CACE's start-up template reads the same file, which
`datasheet/cace_run.tcl` writes per corner. The runner stops with a sentence if the op bench's
result or node voltages lack a figure, or hold one that is not a number.

Before 998da89 the bench ran a plain `op` of its own after the transient. On the 64-load
extraction at tt, 27 °C, 1.98 V, R high, the transient ended on op_ptat's solution (6.988 nA
into IREF, VDDctrl 1.32501 V, VSSctrl 0.298787 V). That op landed on another DC solution of the
block, 362.797 mV above the end on VDDctrl and 212.745 mV below it on VSSctrl, so `sys_stuck`
read 362.797 mV. op_ptat's own deck without its first guess of IREF lands there too: the
reference on the kit's resistor model's non-physical solution, 17 078 nA into IREF, VDDctrl
1.68781 V, VSSctrl 0.0860451 V. A `.nodeset` toward
op_ptat's solution would steer the transient's own operating point at t = 0 as well; the dut's
comment in `lib/tubias/benches.tcl` says what a single node's guess did to the reference's start.
The rails alone cannot tell a transient that never started held against an operating point that
did not start either, since their rails agree. That case is what `sys_stuck_ref` is for.

Figures, `tclsh sim/run.tcl bench designs/D build/D CORNER startup|startup_ptat full [cx]`, the op
bench of the corner run first. Before is at f746b08, after at 998da89, on the same netlists:

| design | corner | source | bench | stuck before (mV) | stuck after (mV) | ref_dev after (%) |
|---|---|---|---|--:|--:|--:|
| 64 loads | tt_27_high_rhigh | extraction | startup_ptat | 362.797 | 0.00251513 | -12.6514 |
| 64 loads | tt_27_nom | extraction | startup_ptat | 0.00191545 | 0.00194334 | 0.074375 |
| 4 loads | tt_27_nom | schematic | startup_ptat | 0.0022143 | 0.00222022 | 0.0745 |
| 4 loads | ss_0_high | schematic | startup_ptat | 0.00199454 | 0.00204671 | 0.227876 |
| 4 loads | tt_27_high_rhigh | schematic | startup_ptat | 0.00286581 | 0.00282632 | -12.6514 |
| 4 loads | ss_0_low_rhigh | schematic | startup_ptat | 0.00235282 | 0.00224865 | -13.0876 |
| 4 loads | fs_80_high_rlow | schematic | startup_ptat | 0.00140474 | 0.00188148 | 19.3025 |
| 4 loads | tt_27_nom | schematic | startup | 0.00143198 | 0.00144867 | — |
| 4 loads | ss_0_high | schematic | startup | 0.000789978 | 0.000769932 | — |
| 4 loads | ff_80_high | schematic | startup | 0.00252651 | 0.00217454 | — |
| 16 loads | tt_27_nom | schematic | startup_ptat | 0.00210218 | 0.00214958 | 0.0745 |
| 16 loads | ss_0_high | schematic | startup_ptat | 0.00191342 | 0.00190418 | 0.227876 |
| 16 loads | tt_27_high_rhigh | schematic | startup_ptat | 0.00284729 | 0.00286382 | -12.6514 |
| 16 loads | ss_0_low_rhigh | schematic | startup_ptat | 0.00228356 | 0.000452121 | -13.0877 |
| 16 loads | fs_80_high_rlow | schematic | startup_ptat | 0.00139869 | 0.00162379 | 19.3025 |
| 16 loads | tt_27_nom | schematic | startup | 0.00118023 | 0.00117696 | — |
| 16 loads | ss_0_high | schematic | startup | 0.000732346 | 0.000752395 | — |
| 16 loads | ff_80_high | schematic | startup | 0.0026016 | 0.00241082 | — |
| 64 loads | tt_27_nom | schematic | startup_ptat | 0.00200328 | 0.00203809 | 0.0745 |
| 64 loads | ss_0_high | schematic | startup_ptat | 0.00180905 | 0.00178863 | 0.227876 |
| 64 loads | tt_27_high_rhigh | schematic | startup_ptat | 0.00269932 | 0.00270497 | -12.6514 |
| 64 loads | ss_0_low_rhigh | schematic | startup_ptat | 0.00214257 | 0.00217386 | -13.0876 |
| 64 loads | fs_80_high_rlow | schematic | startup_ptat | 0.00101589 | 0.00111625 | 19.3025 |
| 64 loads | tt_27_nom | schematic | startup | 0.00102019 | 0.00121826 | — |
| 64 loads | ss_0_high | schematic | startup | 0.00069418 | 0.000766012 | — |
| 64 loads | ff_80_high | schematic | startup | 0.00223455 | 0.00210885 | — |

`t_settle` is the same in every case. `ref_dev` is that of the reference: the three
configurations share one reference (the same iref), and read the same figures to within
0.0001 %. The end's current agrees with op_ptat's to within 0.0013 % of the design current.

The end's current is a mean over the last 2 ms because trapezoidal integration alternates the
IREF node's current from one step to the next. On the same extraction it alternated between
9.74 and 4.24 nA, while the rails held to the microvolt. The last point alone read −47.0 %. The
mean is 6.988 nA, op_ptat's figure.

The bench runs one analysis fewer than before (no `op`), and its run time stayed about the same.
Three alternating runs of each deck on one core,
16 loads, tt_27_nom, at f746b08 and 998da89 (user CPU, median): `startup` 8.13 s before and 7.73 s
after, `startup_ptat` 17.0 s before and 14.9 s after. The host was loaded, and single runs moved
by up to 1.4×. The short and fault forms run `op` and `op_ptat` once more per design, at ss,
0 °C, 1.98 V; each op bench takes about 1 to 2 s there.

Planted (`tests/test_faults.tcl`, each on the three configurations, fault form, at b7d3584):

- **`test_fault_ptat_no_kick_fed_block`**: the reference without its start-up kick stays in its
  zero-current state through the transient at tt_27_nom, ss_0_low and ss_0_high. It starts at
  ff_80_high.
  - `sys_stuck_ref` reads −99.918, −99.959 and −99.949 % at the corners where it stays dead.
  - `sys_stuck` reads 154.96 to 511.78 mV there.
  - `sys_startup` fails at tt_27_nom and ss_0_high, at 13.9 to 18.9 ms. At ss_0_low it reads
    1.75 ms (16 loads) and 8.55 ms (4 loads), since the rails settle in the dead state. Only the
    end-state rows see the dead reference at every one of those corners.
  - The old measure (f746b08's deck on the same 4-load plant) caught it too. Its own op found the
    started reference there, and it read stuck 193.021, 465.846 and 154.964 mV.
- **`test_fault_op_not_the_block`**: a copy of op_ptat starts Newton in the non-physical solution
  (a deliberate test bug patched into the copy). It reports 20 249 nA into IREF at ff_80_high on
  every configuration, and 5 633 nA at ss_0_low on 16 loads.
  - `sys_stuck_ref` reads +2.1503e+05 % there (+77 277 % at ss_0_low).
  - `sys_stuck` reads 298.94, 323.16 and 381.44 mV (4, 16 and 64 loads).
  - `sys_iref` and `sys_iload` fail with it.

The table of the fed block's rows in "The PTAT reference" is of ca0a4aa, before the end state
was held against op_ptat and before `sys_stuck_ref`. The short form reads
`sys_stuck_ref` from −13.088 % (ss_0_low_rhigh) to 19.302 % (fs_80_high_rlow) on the three
configurations (`tests/run.tcl test_short_form`, which runs `make sim-short`, at 3a27c2c).

### Design choices beside the specification

- **The design's own global supply is 1.80 V ±10 %,** a named parameter of the design dict
  (`vdd_nom`, `vdd_tol`; `sim/corners.tcl` reads each corner's supply from it): every row is held
  at 1.62, 1.80 and 1.98 V. At 0.81 V an `inv_1` with its bodies on the global rails carries 8 pA at
  ss and 0 °C; replica-biased loads at 1 nA need up to 1.43 V (`doc/hand-analysis.md` §3). The
  supply row (`spec/spec.tsv` row `supply`) holds the specification's 0.9 V ±10 % and is on the list.
  Three design attempts at it, each run on the 4-load pair's schematic at the 45 corners of the full
  form at 0.81, 0.90 and 0.99 V (`make supply-attempts` at commit 69ccb2f, `doc/supply-attempts.md`),
  found none that holds every row. At picoamperes per unit the wells' junctions feed and drain the
  rails and the loads' current follows them (−112 % to +333 %); low-Vt pass devices cannot be turned
  off (up to 1276 times the current). Letting VSSctrl go below ground, towards a rail that an on-chip
  charge pump makes (simulated apart at transistor level; the pair sees a rail fitted to it), holds
  every row the benches measure but the DC rejection (15.21 dB, the replica's body as ever) and the
  regulator's share of the mismatch (5.06 % against 5 %), with the pair's current at 293.8 nA with
  the pump's overhead; its area, estimated, sits at the row's 0.015 mm², undecided until it is
  drawn.
- **PMOS replica `pfet_01v8_hvt`, not `pfet_01v8`.** `inv_1`'s PMOS is hvt; a regular-Vt replica
  sets the loads to 5–10 % of the intended current (§2).
- **VDDctrl rejection at 100 kHz from on-chip decoupling**: the pair carries thin-oxide MOS
  capacitors sized from its pass current, and the 100 kHz row is measured twice, by the AC bench and
  from the clocked aggressor's transient (Fourier at 100 kHz); both count. The DC row (30 dB) is on
  the list: the replica's body sits on the global rail, so VDDctrl follows it by the body factor
  (15.8 to 18.5 dB) to keep the load current (§7). Three design attempts at both rows, each run at
  the 45 corners of the three configurations' schematics (`make rej-dc-attempts` at commit 87b54b8,
  `doc/rej-dc-attempts.md`), found none that meets every row: holding VDDctrl fixed (54 dB) or
  letting it follow part of the body effect (31 dB) moves the load current by up to +115 % and
  +100 %; making the loads' trip point inside the block and letting VSSctrl follow the supply meets
  both rows (54.6 dB, the load current within 0.6 %) but takes VSSctrl's own DC rejection to 15.9 dB
  and reads the OTA against that trip point instead of the Vref pin. Whether VSSctrl may follow the
  supply, and the OTA take its common mode from the pair, is the user's decision.
- **The IREF pin takes 8 × the per-unit current** (8 nA for the 1 nA configurations): the bias
  mirrors are built of identical units each carrying Iref (§5).
- **Sense pins VDDS/VSSS** added to the pair so that the loop gain is measured by a probe that
  breaks nothing, before and after layout. On the extracted whole block the layout ties them to
  the rails, and the probe sits in the cut between the replicas' source terminals and the rail
  (`lib/tubias/probe.tcl`). That is where the rail is sensed: every path by which the regulator
  corrects its rail passes the point. The amplifier's Miller loop and the other rail's loop stay
  closed there, as they are in use, and the point is the same on the schematic and the extraction.
  Breaking instead at the error amplifier's input (the replica drain's net cut between the replica
  with its current source and the amplifier's devices) reads:
  - the phase margin within 1.1° and the crossover within 1.0 %;
  - the gain margin 0.5 to 2.6 dB higher on the VDDctrl loop and 4.9 to 13 dB higher on the VSSctrl
    loop, at every short-form corner of the three configurations.

  The sense-pin reading is thus the lower gain margin everywhere: the rows are held at the lower
  of the two readings. These figures come from `make lg-break` (`analysis/lg_break.tcl`, the
  whole block's C-only extraction at the short form's corners, commit 1ac36b2),
  `doc/devdata/lg_break.tsv`; its least sense-pin gain margin is 19.65 dB (4 loads, sf, 0 °C,
  1.62 V, VDDctrl), against ≥10 dB.
- **The OTA demonstrator's five inverters are served in addition to the N loads** (a 4-load
  configuration could not hold a five-inverter OTA otherwise, §9). The 16-load configuration's OTA
  is built of `inv_12` cells (so that one demonstrator meets the 15.8 mV offset σ of the ASV-generator
  paper, its Table 7); the others
  use `inv_1`.
- **"Typical" in the inverter-current row is the design value Iref**, which the loop is built to
  hold; the table shows the deviation from it at every corner.
- **The post-layout benches run on the whole block's flat extraction with every capacitance, not on
  the flat R+C one**; the R+C one is held beside it at typical. The R+C netlists make each bench
  20 to 100 times slower, which the 60-minute CI cannot carry for every corner.
  `test_post_layout_2_resistance` runs the 4-load configuration's whole block both ways at typical,
  and the rejection bench again at the short form's corner of least rejection. At commit 1ac36b2
  (`tclsh tests/run.tcl test_post_layout_2_resistance`), R+C against C only:
  - DC figures: within 0.006 points of load current, 0.1 nA of pair current, 0.2 µV of OTA
    offset and 0.003 dB of rejection. The IR drop of nA in the wiring is microvolts; the test holds
    each of these to about ten times the difference seen.
  - AC figures at 100 kHz and at the loops' crossovers: the wiring resistance sits there in series
    with the decoupling and the Miller capacitors. At typical it takes 3.8 dB from the VSSctrl
    rejection at 100 kHz (33.4 against 37.2 dB), 0.39 dB from the least VDDctrl rejection (0.84
    against 1.22 dB) and 2 to 3.2° from the phase margins, and moves the gain margins by −1 and
    +4 dB. At ss, 0 °C, 1.62 V the least rejection reads 0.28 dB with R+C against 0.74 dB (row
    `rej_min`, ≥0 dB).
  - The test holds the AC figures to a factor of 2 (6 dB) of the 100 kHz ripple and of the loop
    gain at the phase crossover, 1 dB of the least rejection, 5° of phase margin and 20 % of
    crossover frequency. Every R+C figure must also hold its row.
  The C-only extraction is therefore optimistic for `rej_min` on the 4-load block; see "Rows near
  their limit".
- **Benches are ngspice decks with placeholders** filled per corner; CACE's xschem templates wrap
  the same text in code blocks around the pair's symbol.
- **The block fed by the PTAT reference holds the current row twice**: against the Iref the
  reference delivers (`spec/ptat.tsv` row `sys_iload`, ±15 %: the regulator's own error) and
  against the design value at 27 °C (`sys_iload27`, ±15 %, on the list): a PTAT current moves −9 % /
  +17.7 % from 0 to 80 °C by design and the untrimmed resistor ±15 % more. The specification's row
  is also held with a fixed Iref (`spec/spec.tsv` row `iload`). Which reading the user wants, and
  whether the reference is trimmed, is the user's decision.
- **The pair and its reference together are held at 300 nA and 0.015 mm²** (`sys_ipair`,
  `sys_area`: the pair's bounding box plus the reference's) and are on the list (see "The PTAT
  reference"); the pair alone holds both (`ipair`, `area`).
- **The reference's mismatch Monte Carlo starts every run from 0 V** by a supply ramp and a 300 µs
  transient instead of an operating point (see "The PTAT reference").
- **CACE runs with at most 2 jobs.** CACE 2.13 was seen to stall here with 5 jobs on 8 cores (its
  own process spinning with no simulator running); with 2 it finishes (the short form of `tubias_n4`
  in about 250 s).
