# tubias_n64: datasheet

Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `c984e2e8172ddb3d442ad115d44ba35c2d2e94241fbdae88b2b9dc45c9d58faf`; its views (every file of the design folder but docs/) sha256 `80ac1b86976c2d3664ee4e81df1b38e5557b8726cbfe310bf241ef54c61f2b7c`.

Regulator pair `tubias_pair` for 64 unit inverters: Iref 1 nA, pass width 8.00 µm, Miller 4 pF, OTA demonstrator of five `inv_1`. CACE's own pages: [tubias_pair.md](tubias_pair.md) (pins, conditions, symbol, schematic) and [tubias_pair_schematic.md](tubias_pair_schematic.md) (its summary table).

## Every row of the specification (full form)

Rows of `spec/spec.tsv`, held by `check/check.tcl` (`make check-full` on the schematic, `make check-cx-full` on the whole block's extraction). Typical: tt, 27 °C, nominal supply (and nominal resistor). Extracted: the whole block's extraction with every capacitance (`make sim-cx-full`, the netlist of the post-layout benches). Least and most: over the corners of the form, each with its corner. Monte Carlo: at typical on the schematic, µ ± σ of the row's quantity where a bench draws it (the specification's mismatch benches with their runs and seed, else the characterisation's, `make characterise`); "—" where no Monte Carlo bench draws the row's quantity. A row on the list of what tubias does not meet is shown as unmet with its line's figure.

| row | specification | limit | typical, schematic | typical, extracted | least, schematic | most, schematic | least, extracted | most, extracted | Monte Carlo, mismatch: µ ± σ | Monte Carlo, process: µ ± σ | verdict: schematic / extracted |
|---|---|---|--:|--:|--:|--:|--:|--:|---|---|---|
| supply | 0.9 V ±10% | 0.90 ±10% | — | — | 1.27 at fs_80_low | 1.51 at sf_0_low | 1.23 at fs_80_low | 1.51 at sf_0_low | — | — | **unmet** (listed: 1.51 V at sf_0_low) |
| iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.274 | -0.249 | -0.682 at ff_80_low | -0.03 at ss_80_high | -0.655 at ff_80_low | -0.0284 at ss_27_high | 10.7 ± 8.32 (`mc`, 200 runs) | -0.283 ± 0.0344 (characterisation, 200 runs) | pass |
| ota_vos | within 10 mV of Vref | ±10 | 0.0166 | 0.0156 | 0.00217 at sf_0_low | 0.0573 at ff_80_high | 0.00143 at sf_0_low | 0.0538 at ff_80_high | -6.05 ± 46.7 (`mc`, 200 runs) | 0.017 ± 0.00207 (characterisation, 200 runs) | pass |
| pm_vdd | at least 45° by a loop-gain probe | ≥45 | 81.6 | 78.8 | 77.4 at ss_0_high | 85.9 at ff_80_low | 72.8 at ss_0_nom | 84.6 at ff_80_low | — | — | pass |
| pm_vss | at least 45° by a loop-gain probe | ≥45 | 81.8 | 70.6 | 78.8 at fs_0_low | 84.8 at sf_80_high | 66.3 at fs_0_low | 76.0 at sf_80_low | — | — | pass |
| rej_dc | at least 30 dB | ≥30 | 17.7 | 17.7 | 15.8 at ss_0_low | 19.7 at ff_0_high | 15.8 at ss_0_low | 19.7 at ff_0_high | — | — | **unmet** (listed: 15.80 dB at ss_0_low) |
| rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.9 | 24.0 | 23.2 at ss_0_low | 24.5 at ff_80_high | 23.1 at ss_0_low | 24.8 at ff_80_high | — | — | pass |
| ipair | no more than 300 nA | ≤300 | 258 | 258 | 256 at sf_0_low | 259 at fs_80_high | 256 at sf_0_low | 259 at fs_80_high | — | — | pass |
| area | no more than 0.015 mm² | ≤0.015 | 0.0146 | 0.0146 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| headroom | — | ≥100 | 295 | 295 | 197 at fs_0_high | 421 at sf_80_nom | 197 at fs_0_high | 421 at sf_80_nom | — | — | pass |
| gm_vdd | — | ≥10 | 26.5 | 25.8 | 23.3 at ss_0_high | 32.2 at ff_80_low | 21.9 at ss_0_high | 32.2 at ff_80_low | — | — | pass |
| gm_vss | — | ≥10 | 39.5 | 24.8 | 35.4 at ss_0_low | 42.9 at sf_80_high | 24.5 at fs_0_high | 25.2 at ss_80_low | — | — | pass |
| rej_vss_dc | — | ≥30 | 63.5 | 63.5 | 62.6 at ff_80_low | 63.9 at fs_0_high | 62.6 at ff_80_low | 63.9 at fs_0_high | — | — | pass |
| rej_vss_100k | — | ≥10 | 42.9 | 45.9 | 40.2 at sf_80_low | 45.5 at ff_0_high | 38.1 at ff_80_high | 50.5 at fs_0_low | — | — | pass |
| rej_min | — | ≥0 | 2.58 | 2.42 | 2.28 at ss_80_low | 2.79 at ff_27_high | 1.93 at sf_0_low | 2.74 at ff_80_high | — | — | pass |
| startup | — | ≤10 | 1.35 | 1.38 | 0.561 at ss_0_nom | 4.01 at fs_80_low | 0.633 at sf_80_nom | 4.86 at fs_80_low | — | — | pass |
| stuck | — | ±5 | 0.000261 | 0.000445 | 2.01e-05 at tt_0_low | 0.00158 at fs_80_low | 8.71e-05 at fs_0_low | 0.00155 at fs_80_high | — | — | pass |
| aggr_ripple | — | info | 1.7 | 1.7 | 0.005 at fs_27_low | 8.36 at ff_0_high | 0.005 at fs_27_low | 8.36 at ff_0_high | — | — | info |
| aggr_vddc_pp | — | info | 0.261 | 0.264 | 0 at fs_27_low | 1.26 at ff_0_high | 0 at fs_27_low | 1.29 at ff_0_high | — | — | info |
| rej_100k_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.2 | 23.2 | 22.3 at ss_0_low | 23.8 at ff_80_high | 22.3 at ss_0_low | 24.0 at ff_80_high | — | — | pass |
| aggr_vssc | — | ≥10 | 42.1 | 47.9 | 39.5 at sf_80_low | 44.9 at ff_0_high | 32.7 at fs_27_low | 59.1 at fs_0_low | — | — | pass |
| iota_ctl | — | info | 4.99 | 4.99 | 4.97 at ff_80_low | 5 at ss_80_high | 4.97 at ff_80_low | 5 at ss_27_high | 6.99 ± 3.34 (characterisation, 200 runs) | 4.99 ± 0.00171 (characterisation, 200 runs) | spread 1.01× |
| iota_fix | — | info | 4.99 | 4.99 | 0.183 at ss_0_high | 421 at ff_80_low | 0.183 at ss_0_high | 421 at ff_80_low | 6.68 ± 3.22 (characterisation, 200 runs) | 5.77 ± 2.33 (characterisation, 200 runs) | spread 2301.86× |
| gbw_ctl | — | info | 71.2 | 67.0 | 37.2 at ff_80_low | 94.3 at ss_0_high | 36.9 at ff_80_low | 83.1 at ss_0_high | 76.0 ± 38.3 (characterisation, 200 runs) | 71.1 ± 4.09 (characterisation, 200 runs) | spread 2.53× / spread 2.25× |
| gbw_fix | — | info | 71.1 | 71.1 | 1.97 at ss_0_high | 1687 at ff_80_low | 1.97 at ss_0_high | 1687 at ff_80_low | 75.1 ± 35.7 (characterisation, 200 runs) | 75.7 ± 27.6 (characterisation, 200 runs) | spread 858.01× |
| gain_ctl | — | info | 43.5 | 43.5 | 34.3 at ff_80_low | 47.9 at ss_0_high | 34.3 at ff_80_low | 47.9 at ss_0_high | 43.1 ± 2.26 (characterisation, 200 runs) | 43.4 ± 1.06 (characterisation, 200 runs) | info |
| pm_ota | — | info | 80.4 | 68.5 | 74.2 at ss_0_low | 87.5 at ff_80_low | 58.5 at ss_0_high | 82.7 at ff_80_low | 80.7 ± 5.49 (characterisation, 200 runs) | 80.4 ± 1.19 (characterisation, 200 runs) | info |
| gain_fix | — | info | 43.5 | 43.5 | 34.0 at ff_80_low | 46.8 at ss_27_low | 34.0 at ff_80_low | 46.8 at ss_27_low | 42.9 ± 2.41 (characterisation, 200 runs) | 43.3 ± 1.17 (characterisation, 200 runs) | info |
| pm_ota_fix | — | info | 80.5 | 80.5 | 75.9 at ss_27_low | 89.5 at sf_0_high | 75.9 at ss_27_low | 89.5 at sf_0_high | 80.8 ± 5.14 (characterisation, 200 runs) | 81.1 ± 1.3 (characterisation, 200 runs) | info |
| slew_ctl | — | info | 640 | 346 | 115 at ff_80_low | 872 at ss_0_high | 155 at ff_80_low | 443 at ss_0_high | 710 ± 573 (characterisation, 56 runs) | 614 ± 29.2 (characterisation, 56 runs) | info |
| slew_fix | — | info | 641 | 641 | 50.0 at ss_0_high | 2516 at tt_80_low | 50.0 at ss_0_high | 2516 at tt_80_low | 792 ± 587 (characterisation, 56 runs) | 650 ± 193 (characterisation, 56 runs) | info |
| sys_err | — | ±2 | -0.274 | -0.249 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| mc_reg | — | ≤5 | 4.74 | 3.9 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| mc_mean | — | info | 7.51 | 7.15 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_inv | — | info | 47.5 | 48.3 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_shift | — | info | 10.7 | 11.1 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_vos | — | info | 46.7 | 43.2 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_vos_unit | — | ≤65 | 46.7 | 43.2 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| mc_vos_fix | — | info | 45.7 | 43.7 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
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
| iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.505 % | -0.274 % | pass | pass | yes |
| ota_vos | within 10 mV of Vref | ±10 | 0.002 mV | 0.057 mV | pass | pass | yes |
| ipair | no more than 300 nA | ≤300 | — | 259.025 nA | pass | pass | yes |
| headroom | — | ≥100 | 197.332 mV | — | pass | pass | yes |
| iota_ctl | — | info | 4.975 nA | 4.986 nA | pass | spread 1.00× | yes |
| sys_err | — | ±2 | -0.274 % | -0.274 % | pass | pass | yes |
| pm_vdd | at least 45° by a loop-gain probe | ≥45 | 77.498 deg | — | pass | pass | yes |
| pm_vss | at least 45° by a loop-gain probe | ≥45 | 78.796 deg | — | pass | pass | yes |
| gm_vdd | — | ≥10 | 23.290 dB | — | pass | pass | yes |
| gm_vss | — | ≥10 | 35.385 dB | — | pass | pass | yes |
| rej_dc | at least 30 dB | ≥30 | 15.817 dB | — | **FAIL** | **FAIL (listed)** | yes |
| rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.170 dB | — | pass | pass | yes |
| rej_vss_dc | — | ≥30 | 63.284 dB | — | pass | pass | yes |
| rej_vss_100k | — | ≥10 | 40.322 dB | — | pass | pass | yes |
| rej_min | — | ≥0 | 2.298 dB | — | pass | pass | yes |
| aggr_ripple | — | info | 0.268 mV | 1.739 mV | pass | info | yes |
| aggr_vddc_pp | — | info | 0.042 mV | 0.266 mV | pass | info | yes |
| rej_100k_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 22.297 dB | — | pass | pass | yes |
| aggr_vssc | — | ≥10 | 39.563 dB | — | pass | pass | yes |
| startup | — | ≤10 | — | 4.008 ms | pass | pass | yes |
| stuck | — | ±5 | 0.000 mV | 0.002 mV | pass | pass | yes |
| gbw_ctl | — | info | 38.302 kHz | 92.523 kHz | pass | spread 2.42× | yes |
| gain_ctl | — | info | 34.553 dB | 47.752 dB | pass | info | yes |
| pm_ota | — | info | 74.243 deg | 87.426 deg | pass | info | yes |
| slew_ctl | — | info | 140.610 V/ms | 833.142 V/ms | pass | info | yes |
| iota_fix | — | info | 0.270 nA | 223.157 nA | pass | spread 827.20× | yes |
| gbw_fix | — | info | 5.075 kHz | 1141.110 kHz | pass | spread 224.84× | yes |
| gain_fix | — | info | 34.572 dB | 44.052 dB | pass | info | yes |
| pm_ota_fix | — | info | 76.871 deg | 87.637 deg | pass | info | yes |
| slew_fix | — | info | 71.278 V/ms | 719.683 V/ms | pass | info | yes |
| mc_reg | — | ≤5 | — | 4.743 % | pass | pass | yes |
| mc_mean | — | info | 7.514 % | 7.514 % | pass | info | yes |
| mc_inv | — | info | 47.532 % | 47.532 % | pass | info | yes |
| mc_shift | — | info | 10.678 % | 10.678 % | pass | info | yes |
| mc_vos | — | info | 46.710 mV | 46.710 mV | pass | info | yes |
| mc_vos_unit | — | ≤65 | — | 46.710 mV | pass | pass | yes |
| mc_vos_fix | — | info | 45.666 mV | 45.666 mV | pass | info | yes |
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
| area | 0.01462 mm² | ≤0.015 | pass |
| Magic DRC | 0 errors | ≤0 | pass |
| KLayout DRC | 0 errors | ≤0 | pass |
| KLayout rule categories run | 236  | ≥100 | pass |
| netgen LVS | 1 match | ≥1 | pass |

CACE on the layout (netlist source `pex`; its tools run on the DUT cell `tubias_pair` alone, Magic DRC and the kit's KLayout deck with feol, beol and offgrid):

| parameter | CACE value | CACE |
|---|--:|---|
| area | 0.015 mm² | Pass |
| drc_magic | 0 | Pass |
| drc_klayout | 0 | Pass |
| lvs | 0 | Pass |

Every electrical row on tubias's flat extraction of the layout with every capacitance (`layout/pexc`, the netlist of the post-layout benches; CACE's verdicts are held against `make check-cx-short`), over the corners of the short form (38 rows, 2 not passing: rej_dc, supply):

| row | least | most | CACE |
|---|--:|--:|---|
| iload | -0.478 % | -0.250 % | Pass |
| ota_vos | 0.001 mV | 0.054 mV | Pass |
| ipair | 256.478 nA | 259.025 nA | Pass |
| headroom | 197.335 mV | 395.650 mV | Pass |
| iota_ctl | 4.976 nA | 4.988 nA | Pass |
| sys_err | -0.250 % | -0.250 % | Pass |
| pm_vdd | 73.051 deg | 84.605 deg | Pass |
| pm_vss | 66.608 deg | 75.832 deg | Pass |
| gm_vdd | 22.029 dB | 31.601 dB | Pass |
| gm_vss | 33.739 dB | 34.031 dB | Pass |
| rej_dc | 15.817 dB | 19.131 dB | **Fail** |
| rej_100k | 23.139 dB | 24.798 dB | Pass |
| rej_vss_dc | 63.285 dB | 63.507 dB | Pass |
| rej_vss_100k | 38.656 dB | 53.412 dB | Pass |
| rej_min | 1.924 dB | 2.742 dB | Pass |
| aggr_ripple | 0.268 mV | 1.739 mV | Pass |
| aggr_vddc_pp | 0.044 mV | 0.264 mV | Pass |
| rej_100k_aggr | 22.274 dB | 24.035 dB | Pass |
| aggr_vssc | 39.874 dB | 74.708 dB | Pass |
| startup | 0.749 ms | 4.854 ms | Pass |
| stuck | 0.000 mV | 0.001 mV | Pass |
| gbw_ctl | 38.312 kHz | 92.515 kHz | Pass |
| gain_ctl | 34.553 dB | 47.752 dB | Pass |
| pm_ota | 74.255 deg | 87.427 deg | Pass |
| slew_ctl | 140.684 V/ms | 832.639 V/ms | Pass |
| iota_fix | 0.270 nA | 223.157 nA | Pass |
| gbw_fix | 5.075 kHz | 1141.110 kHz | Pass |
| gain_fix | 34.572 dB | 44.052 dB | Pass |
| pm_ota_fix | 76.871 deg | 87.637 deg | Pass |
| slew_fix | 71.278 V/ms | 719.683 V/ms | Pass |
| mc_reg | 4.355 % | 4.355 % | Pass |
| mc_mean | 7.815 % | 7.815 % | Pass |
| mc_inv | 48.163 % | 48.163 % | Pass |
| mc_shift | 10.124 % | 10.124 % | Pass |
| mc_vos | 45.493 mV | 45.493 mV | Pass |
| mc_vos_unit | 45.493 mV | 45.493 mV | Pass |
| mc_vos_fix | 42.846 mV | 42.846 mV | Pass |
| supply | 1.310 V | 1.510 V | **Fail** |

CACE and tubias's check of the same extracted netlist: agree on every one of the 42 rows they share.

## Monte Carlo: the uncontrolled OTA beside the controlled one and beside the ASV-generator paper

Typical corner (tt, 27 °C, 1.80 V). Controlled: the OTA and the N loads on the regulated rails. Uncontrolled: the same five cells and N loads on fixed rails at the typical VDDctrl/VSSctrl. Process-only: the kit's process knobs drawn once per run for the whole die (fixed seeds 101...): the knobs of section mc, which ngspice would otherwise draw afresh for every device, and the threshold and oxide `*_mc` parameters that the kit's ngspice files hold at 0 and whose deviations only its comments give (nfet 6 mV, pfet_hvt 9 mV); mismatch-only: section tt_mm (fixed seeds 201...). The ASV-generator paper (180 nm, 0.35 V local supply) is the conventional OTA (Tables 2, 3) and the controlled one (Tables 6, 7); its Pd row is Itot times the supply and is left out. Each OTA instance draws its own mismatch: offset and current come from the unity-gain OTA, gain, GBW and phase margin from an open-loop copy, slew from a unity-gain step copy.

### Process-only (paper Tables 2 and 6)

200 runs. µ mean, σ standard deviation, σ/µ relative spread. Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).

| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ | paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ | ratio paper | ratio tubias |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| load current per unit inverter | nA | — | — | 1.09 | 0.446 | 41 % | — | — | 0.997 | 0.000344 | 0.035 % | — | 1181 |
| OTA supply current (paper: Itot) | nA | 4.38 | 2.32 | 5.77 | 2.33 | 40 % | 2.5 | 0.044 | 4.99 | 0.00171 | 0.034 % | 30.1 | 1177 |
| output offset, unity gain (paper: Voff) | mV | 2.3 | 0.99 | -0.102 | 1.6 | — | 0.03 | 0.022 | 0.017 | 0.00207 | — | 45.0 | 770 |
| DC gain | dB | 51.1 | 0.9 | 43.3 | 1.17 | 2.7 % | 51.2 | 1.9 | 43.4 | 1.06 | 2.4 % | 0.475 | 1.11 |
| GBW | kHz | 58.5 | 26.8 | 75.7 | 27.6 | 36 % | 33.4 | 2.03 | 71.1 | 4.09 | 5.7 % | 7.53 | 6.35 |
| phase margin | deg | 61.0 | 4.34 | 81.1 | 1.3 | 1.6 % | 58.2 | 4.31 | 80.4 | 1.19 | 1.5 % | 0.961 | 1.09 |
| slew rate, 100 mV step, 10 to 90 % (measured in the first 56 unc. and 56 ctl. runs) | V/ms | 148 | 80.4 | 650 | 193 | 30 % | 31.5 | 10.5 | 614 | 29.2 | 4.8 % | 1.64 | 6.26 |

### Mismatch-only (paper Tables 3 and 7)

200 runs. µ mean, σ standard deviation, σ/µ relative spread. Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).

| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ | paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ | ratio paper | ratio tubias |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| load current per unit inverter | nA | — | — | 1.1 | 0.0692 | 6.3 % | — | — | 1.11 | 0.0914 | 8.2 % | — | 0.765 |
| OTA supply current (paper: Itot) | nA | 4.31 | 1.11 | 6.68 | 3.22 | 48 % | 2.62 | 0.27 | 6.99 | 3.34 | 48 % | 2.49 | 1.01 |
| output offset, unity gain (paper: Voff) | mV | 3.1 | 18.1 | -1.26 | 43.6 | — | -0.9 | 15.8 | -2.88 | 48.0 | — | 1.14 | 0.907 |
| DC gain | dB | 49.1 | 10.1 | 42.9 | 2.41 | 5.6 % | 51.3 | 2.54 | 43.1 | 2.26 | 5.2 % | 4.16 | 1.07 |
| GBW | kHz | 56.2 | 12.6 | 75.1 | 35.7 | 48 % | 34.7 | 9.83 | 76.0 | 38.3 | 50 % | 0.792 | 0.944 |
| phase margin | deg | 62.9 | 10.0 | 80.8 | 5.14 | 6.4 % | 58.3 | 7.3 | 80.7 | 5.49 | 6.8 % | 1.27 | 0.935 |
| slew rate, 100 mV step, 10 to 90 % (measured in the first 56 unc. and 56 ctl. runs) | V/ms | 146 | 30.5 | 792 | 587 | 74 % | 31.9 | 10.5 | 710 | 573 | 81 % | 0.636 | 0.918 |

## Plots

![hist_iload.png](hist_iload.png)

![hist_gbw.png](hist_gbw.png)

![bode.png](bode.png)

![rejection.png](rejection.png)

![temp_iload.png](temp_iload.png)

![temp_gbw.png](temp_gbw.png)

## Run time

CACE, short form on the schematic: 112 s wall.

Characterisation (Monte Carlo, curves, temperature points not already in the build tree): 185 s wall on 8 jobs.
Monte Carlo: 400 runs in 16 ngspice processes, 3.55 s per run (models loaded once per process).

## The PTAT reference

The reference that feeds IREF and the block fed by it have a page of their own: [ptat.md](ptat.md).

