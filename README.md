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
on the global rails.

It is for designers who build OTAs, comparators and filters from standard cells on sky130 and
want the bias of those cells to hold over corners. The source paper and the user's brief are in
`../shared/refs/`; the specification is `spec/spec.tsv`; the design reasoning is
`doc/hand-analysis.md`.

## On a fresh machine

```
make          # main job: generate the three configurations and characterise them over every corner
make test     # the tests (what CI runs): spec table, device data, generator, short form, planted faults
```

`make help` lists the other targets. `make` runs the full form (5 process corners × 0/27/80 °C ×
1.62/1.80/1.98 V, every bench, in parallel on `nproc` jobs) and prints the check table of each
configuration; `make test` runs the short form (typical, ss/0 °C/1.62 V, ff/80 °C/1.98 V,
sf/0 °C/1.62 V, fs/0 °C/1.62 V and a 20-run fixed-seed mismatch Monte Carlo at typical).
Neither needs anything beyond the tools below; nothing is downloaded.

Not there yet, and said so by the check table: the layout (Magic, DRC, LVS, extraction: its
area row reads "n/a (no layout yet)") and the CACE datasheet. Those are the next issues.

## The generator

One Tcl call, four parameters, one design folder:

```
bin/tubias --iref 1n --nload 16 --wpass 4u --cmiller 2.5p --out designs/tubias_n16
```

or from Tcl: `lappend auto_path lib; package require tubias; tubias::generate iref 1n nload 16
wpass 4u cmiller 2.5p out designs/tubias_n16`.

| parameter | meaning | accepted |
|---|---|---|
| `--iref` | reference current per unit inverter | 250 pA to 4 nA |
| `--nload` | number of unit inverters served (the OTA's five come on top) | 1 to 128 |
| `--wpass` | pass-device width, both rails | 1 µm to 50 µm |
| `--cmiller` | Miller capacitor of each loop (MIM, drawn as equal squares ≤ 25 µm) | 1 pF to 10 pF, and 0.5 to 4 pF per nA of `--iref` |
| `--out` | output folder: new, or an existing tubias design (which is replaced) | any path but the root, the working folder, a folder inside a design, or a path through a file |
| `--name` | optional design name, written into the schematics' titles, the benches and `tubias.design` (default `tubias_n<nload>`) | a letter or `_`, then up to 63 letters, digits or `_` (safe as a SPICE/Magic cell name and a file name) |

Engineering notation is accepted (`1n`, `2.5p`, `4u`). Each option is given once. Bad input gets
one sentence naming the parameter, its value and what is accepted, a non-zero exit, and nothing
written; `tubias::generate` refuses the same way (an error whose message is that sentence). The
same call twice gives identical files. The ranges come from `doc/hand-analysis.md` §10.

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
(schematics and symbols of the pair `tubias_pair` and the OTA demonstrator `tubias_ota`), `ref/`
(reference SPICE written straight from the device lists; netgen checks the schematics against
it) and `bench/` (ngspice bench templates, one per measured quantity: `op`, `lg` loop gain by
Tian's double injection, `psrr`, `aggr` clocked aggressor, `startup`, `ota`, `ota_fixed` the OTA on
fixed rails, `mc` mismatch Monte Carlo). Pins of the pair: `VDD VSS IREF VREF VDDC VSSC VDDS VSSS`;
`VDDS`/`VSSS` are the Kelvin sense inputs (replica sources), tied to `VDDC`/`VSSC` at the loads.

## Where things live

| folder | what |
|---|---|
| `lib/tubias/` | the generator: `params.tcl` (parameters, ranges, derived dict), `circuit.tcl` (device lists), `xschem.tcl`, `benches.tcl`, `tubias.tcl` (the call) |
| `bin/tubias` | command-line front end |
| `configs/` | the three calls of the first release (4, 16, 64 loads) |
| `designs/` | their generated schematics and benches (committed; a test checks they regenerate unchanged) |
| `sim/` | `corners.tcl` (corners as data), `run.tcl` (netlist, plan, run one bench) |
| `check/check.tcl` | holds every figure against `spec/spec.tsv` and prints the table |
| `spec/spec.tsv` | the specification: brief's figure, tubias's limit, reason where revised |
| `analysis/` | `devdata.tcl` (device data from the kit's models), `report.tcl` (fills the tables of the hand analysis) |
| `doc/` | `hand-analysis.md`, `devdata/` |
| `tests/` | `run.tcl` and the tests; `cases/` inputs the project wrote, `fixtures/` files from elsewhere (none yet) |

Build output goes to `build/` (netlists, filled decks, logs, `.res` results, `check_*.tsv`).

## Tools

All are on the machine and used where they lie; the kit is never written to.

| tool | use | from |
|---|---|---|
| Tcl 8.6 (`tclsh`) | generator, runner, check, tests | Debian package |
| ngspice 45 | every bench | on PATH |
| xschem 3.4 | schematics, netlisting (`-n -s -q -x` with the kit's xschemrc) | on PATH |
| netgen 1.5 | schematic against device list (and layout LVS, next issue) | on PATH |
| Magic 8.3, KLayout 0.30 | layout, DRC, extraction (next issue) | on PATH |
| CACE | datasheet (next issue; the command will install it in a virtualenv) | PyPI |
| sky130A | models (`libs.tech/combined/sky130.lib.spice`), `sky130_fd_sc_hd` | `$PDK_ROOT` |

One trap of the tools met here: ngspice is built with OpenMP and starts as many threads as the
CPUs it may use; several ngspice runs sharing a few cores then spin against each other (two runs on
two cores took eight times as long). `sim/run.tcl` writes `set num_threads=1` into each run's
`.spiceinit`; the parallelism comes from `make -j`.

## Deviations from the brief

- **Global supply 1.8 V ±10%, not 0.9 V ±10%.** At 0.81 V an `inv_1` with its bodies on the
  global rails carries 8 pA at ss and 0 °C; replica-biased loads at 1 nA need up to 1.43 V
  (`doc/hand-analysis.md` §3, `spec/spec.tsv` row `supply`).
- **PMOS replica `pfet_01v8_hvt`, not `pfet_01v8`.** `inv_1`'s PMOS is hvt; a regular-Vt replica
  sets the loads to 5–10 % of the intended current (§2).
- **VDDctrl rejection limits revised to ≥ 15 dB at DC and ≥ 0 dB at 100 kHz** (brief: 30 dB and
  20 dB). The replica's body sits on the global rail, so VDDctrl must follow it by the body factor
  (15.8–18.5 dB) to keep the load current; above the loop's few-kHz crossover a capless rail
  follows the global ripple (§7). The brief's figures stay printed beside the limits.
- **Sense pins VDDS/VSSS** added to the pair so that the loop gain is measured by a probe that
  breaks nothing, before and after layout.
- **The OTA demonstrator's five inverters are served in addition to the N loads** (a 4-load
  configuration could not hold a five-inverter OTA otherwise, §9).
- **"Typical" in the inverter-current row is the design value Iref**, which the loop is built to
  hold; the table shows the deviation from it at every corner.
- **Benches are ngspice decks with placeholders** filled per corner, not xschem bench schematics;
  CACE's xschem templates come with the datasheet issue.
