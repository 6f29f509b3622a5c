# tubias_n4: datasheet

Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `899b12823427aee0c915e19857feac61e951488bc6a76b17a5695aa48a7674ba`; its views (every file of the design folder but docs/) sha256 `aadd30b42fefe2abf1683ad37bbd6ad804c82826baf0d2079a3c46b5230250de`.

Regulator pair `tubias_pair` for 4 unit inverters: Iref 1 nA, pass width 2.00 µm, Miller 4 pF, OTA demonstrator of five `inv_1`. CACE's own pages: [tubias_pair.md](tubias_pair.md) (pins, conditions, symbol, schematic) and [tubias_pair_schematic.md](tubias_pair_schematic.md) (its summary table).

## Every row of the specification (full form)

Rows of `spec/spec.tsv`, held by `check/check.tcl` (`make check-full` on the schematic, `make check-cx-full` on the whole block's extraction). Typical: tt, 27 °C, nominal supply (and nominal resistor). Extracted: the whole block's extraction with every capacitance (`make sim-cx-full`, the netlist of the post-layout benches). Least and most: over the corners of the form, each with its corner. Monte Carlo: at typical on the schematic, µ ± σ of the row's quantity where a bench draws it (the specification's mismatch benches with their runs and seed, else the characterisation's, `make characterise`); "—" where no Monte Carlo bench draws the row's quantity. A row on the list of what tubias does not meet is shown as unmet with its line's figure.

| row | specification | limit | typical, schematic | typical, extracted | least, schematic | most, schematic | least, extracted | most, extracted | Monte Carlo, mismatch: µ ± σ | Monte Carlo, process: µ ± σ | verdict: schematic / extracted |
|---|---|---|--:|--:|--:|--:|--:|--:|---|---|---|
| supply | 0.9 V ±10% | 0.90 ±10% | — | — | 1.19 at fs_80_low | 1.51 at sf_0_low | 1.19 at fs_80_low | 1.51 at sf_0_low | — | — | **unmet** (listed: 1.51 V at sf_0_low) |
| iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.276 | -0.276 | -0.632 at ff_80_low | -0.0418 at ss_80_high | -0.663 at ff_80_low | -0.0587 at ss_27_high | 12.4 ± 28.0 (`mc`, 200 runs) | -0.291 ± 0.0315 (characterisation, 200 runs) | pass |
| ota_vos | within 10 mV of Vref | ±10 | 0.0132 | 0.0132 | -0.000576 at sf_0_low | 0.0471 at ff_80_high | -0.000539 at sf_0_low | 0.047 at ff_80_high | -4.67 ± 48.7 (`mc`, 200 runs) | 0.0136 ± 0.00163 (characterisation, 200 runs) | pass |
| pm_vdd | at least 45° by a loop-gain probe | ≥45 | 77.9 | 75.3 | 72.0 at sf_0_high | 83.8 at ff_80_low | 68.2 at ss_0_nom | 82.7 at ff_80_low | — | — | pass |
| pm_vss | at least 45° by a loop-gain probe | ≥45 | 80.4 | 71.3 | 77.4 at fs_0_low | 83.3 at sf_80_high | 67.3 at fs_0_low | 76.5 at ff_80_low | — | — | pass |
| rej_dc | at least 30 dB | ≥30 | 17.7 | 17.7 | 15.8 at ss_0_low | 19.7 at ff_0_high | 15.8 at ss_0_low | 19.7 at ff_0_high | — | — | **unmet** (listed: 15.80 dB at ss_0_low) |
| rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 24.0 | 23.8 | 23.0 at ss_0_low | 24.9 at ff_80_high | 22.9 at ss_0_low | 24.8 at ff_80_high | — | — | pass |
| ipair | no more than 300 nA | ≤300 | 273 | 273 | 271 at sf_0_low | 274 at fs_80_high | 271 at sf_0_low | 274 at fs_80_high | — | — | pass |
| area | no more than 0.015 mm² | ≤0.015 | 0.0128 | 0.0128 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| headroom | — | ≥100 | 295 | 295 | 197 at fs_0_high | 421 at sf_80_nom | 197 at fs_0_high | 421 at sf_80_nom | — | — | pass |
| gm_vdd | — | ≥10 | 24.5 | 23.0 | 21.4 at sf_0_nom | 30.1 at ff_80_low | 19.6 at sf_0_high | 29.0 at ff_80_low | — | — | pass |
| gm_vss | — | ≥10 | 36.6 | 23.4 | 32.6 at ss_0_low | 40.0 at sf_80_high | 23.1 at ff_0_high | 23.8 at ss_80_low | — | — | pass |
| rej_vss_dc | — | ≥30 | 63.5 | 63.5 | 62.6 at ff_80_low | 63.9 at fs_0_high | 62.6 at ff_80_low | 63.9 at fs_0_high | — | — | pass |
| rej_vss_100k | — | ≥10 | 42.1 | 37.2 | 38.3 at sf_80_low | 45.2 at fs_0_high | 33.2 at ff_80_high | 40.2 at ss_0_low | — | — | pass |
| rej_min | — | ≥0 | 1.45 | 1.22 | 1.07 at ss_0_low | 1.71 at ff_80_high | 0.744 at ss_0_low | 1.6 at ff_80_high | — | — | pass |
| startup | — | ≤10 | 1.13 | 1.17 | 0.648 at tt_80_nom | 4.44 at fs_80_low | 0.689 at tt_80_nom | 4.86 at fs_80_low | — | — | pass |
| stuck | — | ±5 | 0.000422 | 0.000319 | 1.26e-05 at ff_0_low | 0.00106 at tt_80_low | 2.62e-05 at ff_27_nom | 0.00138 at fs_80_nom | — | — | pass |
| aggr_ripple | — | info | 1.7 | 1.7 | 0.004 at fs_27_low | 8.36 at ff_0_high | 0.004 at fs_27_low | 8.36 at ff_0_high | — | — | info |
| aggr_vddc_pp | — | info | 0.277 | 0.288 | 0 at fs_27_low | 1.35 at ff_0_high | 0.001 at fs_27_low | 1.41 at ff_0_high | — | — | info |
| rej_100k_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.3 | 23.0 | 22.1 at ss_0_low | 24.2 at ff_80_high | 21.9 at ss_0_low | 23.9 at ff_80_high | — | — | pass |
| aggr_vssc | — | ≥10 | 42.5 | 37.4 | 38.8 at sf_80_low | 45.7 at fs_0_low | 33.4 at ff_80_high | 40.4 at ss_0_low | — | — | pass |
| iota_ctl | — | info | 4.99 | 4.99 | 4.97 at ff_80_low | 5 at ss_80_high | 4.97 at ff_80_low | 5 at ss_27_high | 7.43 ± 5.81 (characterisation, 200 runs) | 4.99 ± 0.00157 (characterisation, 200 runs) | spread 1.01× |
| iota_fix | — | info | 4.99 | 4.99 | 0.183 at ss_0_high | 421 at ff_80_low | 0.183 at ss_0_high | 421 at ff_80_low | 6.79 ± 2.75 (characterisation, 200 runs) | 5.72 ± 2.55 (characterisation, 200 runs) | spread 2305.13× |
| gbw_ctl | — | info | 71.2 | 67.0 | 37.3 at ff_80_low | 94.3 at ss_0_high | 36.9 at ff_80_low | 83.1 at ss_0_high | 72.0 ± 35.3 (characterisation, 200 runs) | 71.1 ± 3.98 (characterisation, 200 runs) | spread 2.53× / spread 2.25× |
| gbw_fix | — | info | 71.1 | 71.1 | 1.97 at ss_0_high | 1687 at ff_80_low | 1.97 at ss_0_high | 1687 at ff_80_low | 79.7 ± 37.5 (characterisation, 200 runs) | 74.3 ± 28.2 (characterisation, 200 runs) | spread 858.16× |
| gain_ctl | — | info | 43.5 | 43.5 | 34.3 at ff_80_low | 47.9 at ss_0_high | 34.3 at ff_80_low | 47.9 at ss_0_high | 43.2 ± 2.28 (characterisation, 200 runs) | 43.4 ± 1.04 (characterisation, 200 runs) | info |
| pm_ota | — | info | 80.4 | 68.5 | 74.2 at ss_0_low | 87.4 at ff_80_low | 58.4 at ss_0_high | 82.6 at ff_80_low | 81.2 ± 6.08 (characterisation, 200 runs) | 80.4 ± 1.15 (characterisation, 200 runs) | info |
| gain_fix | — | info | 43.5 | 43.5 | 34.0 at ff_80_low | 46.8 at ss_27_low | 34.0 at ff_80_low | 46.8 at ss_27_low | 42.9 ± 2.53 (characterisation, 200 runs) | 43.3 ± 1.16 (characterisation, 200 runs) | info |
| pm_ota_fix | — | info | 80.5 | 80.5 | 75.9 at ss_27_low | 89.5 at sf_0_high | 75.9 at ss_27_low | 89.5 at sf_0_high | 80.4 ± 5.39 (characterisation, 200 runs) | 81.2 ± 1.27 (characterisation, 200 runs) | info |
| slew_ctl | — | info | 637 | 345 | 115 at ff_80_low | 868 at ss_0_high | 155 at ff_80_low | 441 at ss_0_high | 795 ± 537 (characterisation, 56 runs) | 610 ± 27.5 (characterisation, 56 runs) | info |
| slew_fix | — | info | 641 | 641 | 49.9 at ss_0_high | 2516 at tt_80_low | 49.9 at ss_0_high | 2516 at tt_80_low | 679 ± 483 (characterisation, 56 runs) | 619 ± 185 (characterisation, 56 runs) | info |
| sys_err | — | ±2 | -0.276 | -0.276 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| mc_reg | — | ≤5 | 4.21 | 4.5 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| mc_mean | — | info | 24.9 | 25.0 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_inv | — | info | 51.9 | 48.5 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_shift | — | info | 12.4 | 8.48 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_vos | — | info | 48.7 | 50.8 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_vos_unit | — | ≤65 | 48.7 | 50.8 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| mc_vos_fix | — | info | 43.6 | 44.1 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| drc_magic | — | ≤0 | 0 | 0 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| drc_klayout | — | ≤0 | 0 | 0 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| drc_rules | — | ≥100 | 236 | 236 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| lvs | — | ≥1 | 1 | 1 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |

Rows on the list of what tubias does not meet (`spec/unmet.tsv`, printed by `make test`), each with its line's figure: the least favourable over the recorded run it names, and its design attempts:

- supply (*, form *, view *): unmet, best figure 1.51 V at sf_0_low; attempts 3 recorded (doc/supply-attempts.md).
- rej_dc (*, form *, view *): unmet, best figure 15.80 dB at ss_0_low; attempts 3 recorded (doc/rej-dc-attempts.md).

## Specification: CACE beside tubias's check (short form)

Every row of `spec/spec.tsv`: the specification's figure, the limit (the specification's where it has one), CACE's extreme values over the corners of the form, CACE's verdict and tubias's (`check/check.tcl`). A failing row is shown with its figures; "FAIL (listed)" is a row on the list of what tubias does not meet (`spec/unmet.tsv`). Spread rows (`@spread`) are info rows in CACE: the max/min ratio is tubias's.

| row | specification | limit | CACE min | CACE max | CACE | tubias check | agree |
|---|---|---|--:|--:|---|---|---|
| iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.515 % | -0.276 % | pass | pass | yes |
| ota_vos | within 10 mV of Vref | ±10 | -0.001 mV | 0.047 mV | pass | pass | yes |
| ipair | no more than 300 nA | ≤300 | — | 273.886 nA | pass | pass | yes |
| headroom | — | ≥100 | 197.359 mV | — | pass | pass | yes |
| iota_ctl | — | info | 4.974 nA | 4.986 nA | pass | spread 1.00× | yes |
| sys_err | — | ±2 | -0.276 % | -0.276 % | pass | pass | yes |
| pm_vdd | at least 45° by a loop-gain probe | ≥45 | 72.085 deg | — | pass | pass | yes |
| pm_vss | at least 45° by a loop-gain probe | ≥45 | 77.432 deg | — | pass | pass | yes |
| gm_vdd | — | ≥10 | 21.373 dB | — | pass | pass | yes |
| gm_vss | — | ≥10 | 32.578 dB | — | pass | pass | yes |
| rej_dc | at least 30 dB | ≥30 | 15.818 dB | — | **FAIL** | **FAIL (listed)** | yes |
| rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.028 dB | — | pass | pass | yes |
| rej_vss_dc | — | ≥30 | 63.279 dB | — | pass | pass | yes |
| rej_vss_100k | — | ≥10 | 39.080 dB | — | pass | pass | yes |
| rej_min | — | ≥0 | 1.074 dB | — | pass | pass | yes |
| aggr_ripple | — | info | 0.267 mV | 1.739 mV | pass | info | yes |
| aggr_vddc_pp | — | info | 0.045 mV | 0.277 mV | pass | info | yes |
| rej_100k_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 22.115 dB | — | pass | pass | yes |
| aggr_vssc | — | ≥10 | 39.383 dB | — | pass | pass | yes |
| startup | — | ≤10 | — | 4.444 ms | pass | pass | yes |
| stuck | — | ±5 | 0.000 mV | 0.001 mV | pass | pass | yes |
| gbw_ctl | — | info | 38.333 kHz | 92.532 kHz | pass | spread 2.41× | yes |
| gain_ctl | — | info | 34.553 dB | 47.751 dB | pass | info | yes |
| pm_ota | — | info | 74.215 deg | 87.392 deg | pass | info | yes |
| slew_ctl | — | info | 139.876 V/ms | 829.239 V/ms | pass | info | yes |
| iota_fix | — | info | 0.270 nA | 223.216 nA | pass | spread 827.75× | yes |
| gbw_fix | — | info | 5.075 kHz | 1141.030 kHz | pass | spread 224.83× | yes |
| gain_fix | — | info | 34.572 dB | 44.052 dB | pass | info | yes |
| pm_ota_fix | — | info | 76.865 deg | 87.638 deg | pass | info | yes |
| slew_fix | — | info | 71.249 V/ms | 719.069 V/ms | pass | info | yes |
| mc_reg | — | ≤5 | — | 4.213 % | pass | pass | yes |
| mc_mean | — | info | 24.938 % | 24.938 % | pass | info | yes |
| mc_inv | — | info | 51.885 % | 51.885 % | pass | info | yes |
| mc_shift | — | info | 12.406 % | 12.406 % | pass | info | yes |
| mc_vos | — | info | 48.738 mV | 48.738 mV | pass | info | yes |
| mc_vos_unit | — | ≤65 | — | 48.738 mV | pass | pass | yes |
| mc_vos_fix | — | info | 43.569 mV | 43.569 mV | pass | info | yes |
| supply | 0.9 V ±10% | 0.90 ±10% | — | 1.510 V | **FAIL** | **FAIL (listed)** | yes |
| area | no more than 0.015 mm² | ≤0.015 | — | — | skipped | pass | n/a |
| drc_magic | — | ≤0 | — | — | skipped | pass | n/a |
| drc_klayout | — | ≤0 | — | — | skipped | pass | n/a |
| lvs | — | ≥1 | — | — | skipped | pass | n/a |
| drc_rules | — | ≥100 | — | — | not in CACE run | pass | n/a |

## Physical parameters

From the layout flow (`make layout`: `build/<name>/layout/*.res`, DRC counted on each cell the generator emits alone and on the whole block, `tubias_top_ptat`), which tubias's check holds:

| parameter | value | limit | verdict |
|---|--:|---|---|
| area | 0.01276 mm² | ≤0.015 | pass |
| Magic DRC | 0 errors | ≤0 | pass |
| KLayout DRC | 0 errors | ≤0 | pass |
| KLayout rule categories run | 236  | ≥100 | pass |
| netgen LVS | 1 match | ≥1 | pass |

CACE on the layout (netlist source `pex`; its tools run on the DUT cell `tubias_pair` alone, Magic DRC and the kit's KLayout deck with feol, beol and offgrid):

| parameter | CACE value | CACE |
|---|--:|---|
| area | 0.013 mm² | Pass |
| drc_magic | 0 | Pass |
| drc_klayout | 0 | Pass |
| lvs | 0 | Pass |

Every electrical row on tubias's flat extraction of the layout with every capacitance (`layout/pexc`, the netlist of the post-layout benches; CACE's verdicts are held against `make check-cx-short`), over the corners of the short form (38 rows, 2 not passing: rej_dc, supply):

| row | least | most | CACE |
|---|--:|--:|---|
| iload | -0.516 % | -0.277 % | Pass |
| ota_vos | -0.001 mV | 0.047 mV | Pass |
| ipair | 271.350 nA | 273.886 nA | Pass |
| headroom | 197.359 mV | 395.690 mV | Pass |
| iota_ctl | 4.974 nA | 4.986 nA | Pass |
| sys_err | -0.277 % | -0.277 % | Pass |
| pm_vdd | 68.575 deg | 82.730 deg | Pass |
| pm_vss | 67.651 deg | 76.610 deg | Pass |
| gm_vdd | 19.732 dB | 29.049 dB | Pass |
| gm_vss | 40.261 dB | 40.522 dB | Pass |
| rej_dc | 15.818 dB | 19.131 dB | **Fail** |
| rej_100k | 22.869 dB | 24.804 dB | Pass |
| rej_vss_dc | 63.280 dB | 63.498 dB | Pass |
| rej_vss_100k | 33.205 dB | 40.077 dB | Pass |
| rej_min | 0.743 dB | 1.596 dB | Pass |
| aggr_ripple | 0.267 mV | 1.739 mV | Pass |
| aggr_vddc_pp | 0.047 mV | 0.288 mV | Pass |
| rej_100k_aggr | 21.906 dB | 23.935 dB | Pass |
| aggr_vssc | 33.388 dB | 40.291 dB | Pass |
| startup | 1.140 ms | 4.859 ms | Pass |
| stuck | 0.000 mV | 0.001 mV | Pass |
| gbw_ctl | 38.324 kHz | 92.507 kHz | Pass |
| gain_ctl | 34.553 dB | 47.751 dB | Pass |
| pm_ota | 74.230 deg | 87.393 deg | Pass |
| slew_ctl | 139.900 V/ms | 828.912 V/ms | Pass |
| iota_fix | 0.270 nA | 223.216 nA | Pass |
| gbw_fix | 5.075 kHz | 1141.030 kHz | Pass |
| gain_fix | 34.572 dB | 44.052 dB | Pass |
| pm_ota_fix | 76.865 deg | 87.638 deg | Pass |
| slew_fix | 71.249 V/ms | 719.069 V/ms | Pass |
| mc_reg | 4.672 % | 4.672 % | Pass |
| mc_mean | 26.156 % | 26.156 % | Pass |
| mc_inv | 47.355 % | 47.355 % | Pass |
| mc_shift | 9.801 % | 9.801 % | Pass |
| mc_vos | 42.744 mV | 42.744 mV | Pass |
| mc_vos_unit | 42.744 mV | 42.744 mV | Pass |
| mc_vos_fix | 45.828 mV | 45.828 mV | Pass |
| supply | 1.310 V | 1.510 V | **Fail** |

CACE and tubias's check of the same extracted netlist: agree on every one of the 42 rows they share.

## Monte Carlo: the uncontrolled OTA beside the controlled one and beside the ASV-generator paper

Typical corner (tt, 27 °C, 1.80 V). Controlled: the OTA and the N loads on the regulated rails. Uncontrolled: the same five cells and N loads on fixed rails at the typical VDDctrl/VSSctrl. Process-only: the kit's process knobs drawn once per run for the whole die (fixed seeds 101...): the knobs of section mc, which ngspice would otherwise draw afresh for every device, and the threshold and oxide `*_mc` parameters that the kit's ngspice files hold at 0 and whose deviations only its comments give (nfet 6 mV, pfet_hvt 9 mV); mismatch-only: section tt_mm (fixed seeds 201...). The ASV-generator paper (180 nm, 0.35 V local supply) is the conventional OTA (Tables 2, 3) and the controlled one (Tables 6, 7); its Pd row is Itot times the supply and is left out. Each OTA instance draws its own mismatch: offset and current come from the unity-gain OTA, gain, GBW and phase margin from an open-loop copy, slew from a unity-gain step copy.

### Process-only (paper Tables 2 and 6)

200 runs. µ mean, σ standard deviation, σ/µ relative spread. Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).

| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ | paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ | ratio paper | ratio tubias |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| load current per unit inverter | nA | — | — | 1.08 | 0.473 | 44 % | — | — | 0.997 | 0.000315 | 0.032 % | — | 1383 |
| OTA supply current (paper: Itot) | nA | 4.38 | 2.32 | 5.72 | 2.55 | 45 % | 2.5 | 0.044 | 4.99 | 0.00157 | 0.031 % | 30.1 | 1417 |
| output offset, unity gain (paper: Voff) | mV | 2.3 | 0.99 | -0.133 | 1.6 | — | 0.03 | 0.022 | 0.0136 | 0.00163 | — | 45.0 | 983 |
| DC gain | dB | 51.1 | 0.9 | 43.3 | 1.16 | 2.7 % | 51.2 | 1.9 | 43.4 | 1.04 | 2.4 % | 0.475 | 1.12 |
| GBW | kHz | 58.5 | 26.8 | 74.3 | 28.2 | 38 % | 33.4 | 2.03 | 71.1 | 3.98 | 5.6 % | 7.53 | 6.76 |
| phase margin | deg | 61.0 | 4.34 | 81.2 | 1.27 | 1.6 % | 58.2 | 4.31 | 80.4 | 1.15 | 1.4 % | 0.961 | 1.1 |
| slew rate, 100 mV step, 10 to 90 % (measured in the first 56 unc. and 56 ctl. runs) | V/ms | 148 | 80.4 | 619 | 185 | 30 % | 31.5 | 10.5 | 610 | 27.5 | 4.5 % | 1.64 | 6.65 |

### Mismatch-only (paper Tables 3 and 7)

200 runs. µ mean, σ standard deviation, σ/µ relative spread. Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).

| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ | paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ | ratio paper | ratio tubias |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| load current per unit inverter | nA | — | — | 1.11 | 0.274 | 25 % | — | — | 1.12 | 0.287 | 26 % | — | 0.97 |
| OTA supply current (paper: Itot) | nA | 4.31 | 1.11 | 6.79 | 2.75 | 40 % | 2.62 | 0.27 | 7.43 | 5.81 | 78 % | 2.49 | 0.517 |
| output offset, unity gain (paper: Voff) | mV | 3.1 | 18.1 | -1.59 | 47.1 | — | -0.9 | 15.8 | -0.292 | 50.4 | — | 1.14 | 0.935 |
| DC gain | dB | 49.1 | 10.1 | 42.9 | 2.53 | 5.9 % | 51.3 | 2.54 | 43.2 | 2.28 | 5.3 % | 4.16 | 1.12 |
| GBW | kHz | 56.2 | 12.6 | 79.7 | 37.5 | 47 % | 34.7 | 9.83 | 72.0 | 35.3 | 49 % | 0.792 | 0.958 |
| phase margin | deg | 62.9 | 10.0 | 80.4 | 5.39 | 6.7 % | 58.3 | 7.3 | 81.2 | 6.08 | 7.5 % | 1.27 | 0.896 |
| slew rate, 100 mV step, 10 to 90 % (measured in the first 56 unc. and 56 ctl. runs) | V/ms | 146 | 30.5 | 679 | 483 | 71 % | 31.9 | 10.5 | 795 | 537 | 67 % | 0.636 | 1.05 |

## Plots

![hist_iload.png](hist_iload.png)

![hist_gbw.png](hist_gbw.png)

![bode.png](bode.png)

![rejection.png](rejection.png)

![temp_iload.png](temp_iload.png)

![temp_gbw.png](temp_gbw.png)

## Run time

CACE, short form on the schematic: 44 s wall.

Characterisation (Monte Carlo, curves, temperature points not already in the build tree): 57 s wall on 8 jobs.
Monte Carlo: 400 runs in 16 ngspice processes, 1.01 s per run (models loaded once per process).

## The PTAT reference

The reference that feeds IREF and the block fed by it have a page of their own: [ptat.md](ptat.md).

