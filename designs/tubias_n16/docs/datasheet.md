# tubias_n16: datasheet

Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `ec17b3137186d9f5d763f3e68d297069c7bbb81c6779fb50709e098333e64f9e`; its views (every file of the design folder but docs/) sha256 `d0f84fd1c5467d6c8e8ec10490f12d131f097de6367ffbe0af1abaa01c334d7e`.

Regulator pair `tubias_pair` for 16 unit inverters: Iref 1 nA, pass width 4.00 µm, Miller 4 pF, OTA demonstrator of five `inv_12`. CACE's own pages: [tubias_pair.md](tubias_pair.md) (pins, conditions, symbol, schematic) and [tubias_pair_schematic.md](tubias_pair_schematic.md) (its summary table).

## Every row of the specification (full form)

Rows of `spec/spec.tsv`, held by `check/check.tcl` (`make check-full` on the schematic, `make check-cx-full` on the whole block's extraction). Typical: tt, 27 °C, nominal supply (and nominal resistor). Extracted: the whole block's extraction with every capacitance (`make sim-cx-full`, the netlist of the post-layout benches). Least and most: over the corners of the form, each with its corner. Monte Carlo: at typical on the schematic, µ ± σ of the row's quantity where a bench draws it (the specification's mismatch benches with their runs and seed, else the characterisation's, `make characterise`); "—" where no Monte Carlo bench draws the row's quantity. A row on the list of what tubias does not meet is shown as unmet with its line's figure.

| row | specification | limit | typical, schematic | typical, extracted | least, schematic | most, schematic | least, extracted | most, extracted | Monte Carlo, mismatch: µ ± σ | Monte Carlo, process: µ ± σ | verdict: schematic / extracted |
|---|---|---|--:|--:|--:|--:|--:|--:|---|---|---|
| supply | 0.9 V ±10% | 0.90 ±10% | — | — | 1.21 at fs_80_low | 1.51 at sf_0_low | 1.18 at fs_80_low | 1.51 at sf_0_low | — | — | **unmet** (listed: 1.51 V at sf_0_low) |
| iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.265 | -0.253 | -0.623 at ff_80_low | -0.0264 at ss_80_high | -0.625 at ff_80_low | -0.0401 at ss_27_high | 9.4 ± 13.1 (`mc`, 200 runs) | -0.321 ± 0.0369 (characterisation, 200 runs) | pass |
| ota_vos | within 10 mV of Vref | ±10 | 0.0143 | 0.0136 | 0.000365 at sf_0_low | 0.05 at ff_80_high | -0.000192 at sf_0_low | 0.0479 at ff_80_high | 0.0937 ± 11.8 (`mc`, 200 runs) | 0.0154 ± 0.00212 (characterisation, 200 runs) | pass |
| pm_vdd | at least 45° by a loop-gain probe | ≥45 | 82.1 | 79.8 | 78.0 at ss_0_high | 86.1 at ff_80_low | 74.2 at ss_0_high | 85.1 at ff_80_low | — | — | pass |
| pm_vss | at least 45° by a loop-gain probe | ≥45 | 81.9 | 73.4 | 78.9 at fs_0_low | 85.0 at sf_80_high | 69.1 at fs_0_low | 78.6 at sf_80_low | — | — | pass |
| rej_dc | at least 30 dB | ≥30 | 17.7 | 17.7 | 15.8 at ss_0_low | 19.7 at ff_0_high | 15.8 at ss_0_low | 19.7 at ff_0_high | — | — | **unmet** (listed: 15.80 dB at ss_0_low) |
| rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 24.0 | 24.0 | 23.1 at ss_0_low | 24.7 at ff_80_high | 23.1 at ss_0_low | 24.9 at ff_80_high | — | — | pass |
| ipair | no more than 300 nA | ≤300 | 258 | 258 | 256 at sf_0_low | 259 at fs_80_high | 256 at sf_0_low | 259 at fs_80_high | — | — | pass |
| area | no more than 0.015 mm² | ≤0.015 | 0.0149 | 0.0149 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| headroom | — | ≥100 | 295 | 295 | 197 at fs_0_high | 421 at sf_80_nom | 197 at fs_0_high | 421 at sf_80_nom | — | — | pass |
| gm_vdd | — | ≥10 | 26.6 | 25.4 | 23.5 at ss_0_high | 32.3 at ff_80_low | 21.9 at sf_0_high | 31.3 at ff_80_low | — | — | pass |
| gm_vss | — | ≥10 | 39.6 | 27.2 | 35.5 at ss_0_low | 42.9 at sf_80_high | 26.9 at fs_0_high | 27.5 at ss_80_low | — | — | pass |
| rej_vss_dc | — | ≥30 | 63.5 | 63.5 | 62.6 at ff_80_low | 63.9 at fs_0_high | 62.6 at ff_80_low | 63.9 at fs_0_high | — | — | pass |
| rej_vss_100k | — | ≥10 | 40.6 | 49.3 | 38.4 at ss_0_low | 42.8 at ff_0_high | 42.9 at ff_80_high | 58.4 at sf_80_low | — | — | pass |
| rej_min | — | ≥0 | 2.7 | 2.55 | 2.36 at sf_0_low | 2.89 at ff_27_high | 2.07 at sf_0_low | 2.84 at ff_80_high | — | — | pass |
| startup | — | ≤10 | 0.688 | 0.735 | 0.638 at sf_80_low | 5.41 at fs_80_low | 0.696 at tt_80_high | 6.16 at fs_80_low | — | — | pass |
| stuck | — | ±5 | 0.000291 | 0.000463 | 8.11e-05 at sf_27_low | 0.00131 at fs_80_nom | 4.6e-05 at sf_0_low | 0.00129 at fs_80_low | — | — | pass |
| aggr_ripple | — | info | 1.7 | 1.7 | 0.005 at fs_27_low | 8.36 at ff_0_high | 0.005 at fs_27_low | 8.36 at ff_0_high | — | — | info |
| aggr_vddc_pp | — | info | 0.257 | 0.262 | 0 at fs_27_low | 1.25 at ff_0_high | 0 at fs_27_low | 1.28 at ff_0_high | — | — | info |
| rej_100k_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.3 | 23.3 | 22.3 at ss_0_low | 24.0 at ff_80_high | 22.3 at ss_0_low | 24.1 at ff_80_high | — | — | pass |
| aggr_vssc | — | ≥10 | 40.2 | 48.0 | 37.8 at ss_0_low | 42.9 at ff_0_high | 42.3 at ss_0_low | 53.9 at sf_80_low | — | — | pass |
| iota_ctl | — | info | 59.8 | 59.8 | 59.6 at ff_80_low | 60.0 at ss_80_high | 59.6 at ff_80_low | 60.0 at ss_80_high | 76.0 ± 7.6 (characterisation, 200 runs) | 59.8 ± 0.022 (characterisation, 200 runs) | spread 1.01× |
| iota_fix | — | info | 59.8 | 59.8 | 2.19 at ss_0_high | 5054 at ff_80_low | 2.19 at ss_0_high | 5054 at ff_80_low | 75.5 ± 7.57 (characterisation, 200 runs) | 67.4 ± 28.8 (characterisation, 200 runs) | spread 2303.49× |
| gbw_ctl | — | info | 72.1 | 70.1 | 37.8 at ff_80_low | 95.5 at ss_0_high | 37.6 at ff_80_low | 89.9 at ss_0_high | 87.6 ± 18.5 (characterisation, 200 runs) | 72.0 ± 4.34 (characterisation, 200 runs) | spread 2.53× / spread 2.39× |
| gbw_fix | — | info | 71.1 | 71.1 | 1.97 at ss_0_high | 1688 at ff_80_low | 1.97 at ss_0_high | 1688 at ff_80_low | 86.4 ± 14.9 (characterisation, 200 runs) | 73.6 ± 27.3 (characterisation, 200 runs) | spread 858.01× |
| gain_ctl | — | info | 43.5 | 43.5 | 34.3 at ff_80_low | 47.9 at ss_0_high | 34.3 at ff_80_low | 47.9 at ss_0_high | 43.4 ± 1.09 (characterisation, 200 runs) | 43.4 ± 1.11 (characterisation, 200 runs) | info |
| pm_ota | — | info | 79.8 | 73.6 | 73.6 at ss_0_low | 86.8 at ff_80_low | 65.0 at ss_0_low | 84.4 at ff_80_low | 80.2 ± 3.85 (characterisation, 200 runs) | 79.8 ± 1.24 (characterisation, 200 runs) | info |
| gain_fix | — | info | 43.5 | 43.5 | 34.0 at ff_80_low | 47.5 at ss_0_low | 34.0 at ff_80_low | 47.5 at ss_0_low | 43.5 ± 0.928 (characterisation, 200 runs) | 43.4 ± 1.26 (characterisation, 200 runs) | info |
| pm_ota_fix | — | info | 80.5 | 80.5 | 75.9 at ss_27_low | 89.5 at sf_0_high | 75.9 at ss_27_low | 89.5 at sf_0_high | 80.7 ± 1.67 (characterisation, 200 runs) | 81.1 ± 1.42 (characterisation, 200 runs) | info |
| slew_ctl | — | info | 621 | 436 | 104 at ff_80_low | 839 at ss_0_high | 158 at ff_80_low | 568 at ss_0_high | 738 ± 192 (characterisation, 56 runs) | 593 ± 30.8 (characterisation, 56 runs) | info |
| slew_fix | — | info | 641 | 641 | 50.0 at ss_0_high | 2516 at tt_80_low | 50.0 at ss_0_high | 2516 at tt_80_low | 752 ± 204 (characterisation, 56 runs) | 688 ± 198 (characterisation, 56 runs) | info |
| sys_err | — | ±2 | -0.265 | -0.253 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | pass |
| mc_reg | — | ≤5 | 4.19 | 4.07 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| mc_mean | — | info | 11.9 | 12.5 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_inv | — | info | 48.7 | 48.6 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_shift | — | info | 9.4 | 11.2 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_vos | — | info | 11.8 | 12.0 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| mc_vos_unit | — | ≤65 | 40.8 | 41.6 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| mc_vos_fix | — | info | 14.1 | 12.3 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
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
| iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.504 % | -0.265 % | pass | pass | yes |
| ota_vos | within 10 mV of Vref | ±10 | 0.000 mV | 0.050 mV | pass | pass | yes |
| ipair | no more than 300 nA | ≤300 | — | 259.039 nA | pass | pass | yes |
| headroom | — | ≥100 | 197.348 mV | — | pass | pass | yes |
| iota_ctl | — | info | 59.698 nA | 59.841 nA | pass | spread 1.00× | yes |
| sys_err | — | ±2 | -0.265 % | -0.265 % | pass | pass | yes |
| pm_vdd | at least 45° by a loop-gain probe | ≥45 | 78.068 deg | — | pass | pass | yes |
| pm_vss | at least 45° by a loop-gain probe | ≥45 | 78.938 deg | — | pass | pass | yes |
| gm_vdd | — | ≥10 | 23.516 dB | — | pass | pass | yes |
| gm_vss | — | ≥10 | 35.534 dB | — | pass | pass | yes |
| rej_dc | at least 30 dB | ≥30 | 15.817 dB | — | **FAIL** | **FAIL (listed)** | yes |
| rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.113 dB | — | pass | pass | yes |
| rej_vss_dc | — | ≥30 | 63.282 dB | — | pass | pass | yes |
| rej_vss_100k | — | ≥10 | 38.361 dB | — | pass | pass | yes |
| rej_min | — | ≥0 | 2.363 dB | — | pass | pass | yes |
| aggr_ripple | — | info | 0.267 mV | 1.739 mV | pass | info | yes |
| aggr_vddc_pp | — | info | 0.042 mV | 0.260 mV | pass | info | yes |
| rej_100k_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 22.254 dB | — | pass | pass | yes |
| aggr_vssc | — | ≥10 | 37.847 dB | — | pass | pass | yes |
| startup | — | ≤10 | — | 5.409 ms | pass | pass | yes |
| stuck | — | ±5 | 0.000 mV | 0.001 mV | pass | pass | yes |
| gbw_ctl | — | info | 38.842 kHz | 93.711 kHz | pass | spread 2.41× | yes |
| gain_ctl | — | info | 34.558 dB | 47.768 dB | pass | info | yes |
| pm_ota | — | info | 73.614 deg | 86.736 deg | pass | info | yes |
| slew_ctl | — | info | 125.945 V/ms | 799.856 V/ms | pass | info | yes |
| iota_fix | — | info | 3.237 nA | 2678.400 nA | pass | spread 827.52× | yes |
| gbw_fix | — | info | 5.075 kHz | 1141.100 kHz | pass | spread 224.83× | yes |
| gain_fix | — | info | 34.572 dB | 47.522 dB | pass | info | yes |
| pm_ota_fix | — | info | 76.867 deg | 87.638 deg | pass | info | yes |
| slew_fix | — | info | 71.263 V/ms | 719.321 V/ms | pass | info | yes |
| mc_reg | — | ≤5 | — | 4.193 % | pass | pass | yes |
| mc_mean | — | info | 11.938 % | 11.938 % | pass | info | yes |
| mc_inv | — | info | 48.695 % | 48.695 % | pass | info | yes |
| mc_shift | — | info | 9.402 % | 9.402 % | pass | info | yes |
| mc_vos | — | info | 11.782 mV | 11.782 mV | pass | info | yes |
| mc_vos_unit | — | ≤65 | — | 40.814 mV | pass | pass | yes |
| mc_vos_fix | — | info | 14.146 mV | 14.146 mV | pass | info | yes |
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
| area | 0.01492 mm² | ≤0.015 | pass |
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
| iload | -0.493 % | -0.254 % | Pass |
| ota_vos | -0.000 mV | 0.048 mV | Pass |
| ipair | 256.485 nA | 259.039 nA | Pass |
| headroom | 197.351 mV | 395.673 mV | Pass |
| iota_ctl | 59.704 nA | 59.848 nA | Pass |
| sys_err | -0.254 % | -0.254 % | Pass |
| pm_vdd | 74.400 deg | 85.130 deg | Pass |
| pm_vss | 69.314 deg | 78.096 deg | Pass |
| gm_vdd | 22.134 dB | 31.359 dB | Pass |
| gm_vss | 39.075 dB | 44.971 dB | Pass |
| rej_dc | 15.818 dB | 19.131 dB | **Fail** |
| rej_100k | 23.108 dB | 24.857 dB | Pass |
| rej_vss_dc | 63.281 dB | 63.501 dB | Pass |
| rej_vss_100k | 42.806 dB | 48.420 dB | Pass |
| rej_min | 2.066 dB | 2.840 dB | Pass |
| aggr_ripple | 0.268 mV | 1.739 mV | Pass |
| aggr_vddc_pp | 0.043 mV | 0.262 mV | Pass |
| rej_100k_aggr | 22.242 dB | 24.093 dB | Pass |
| aggr_vssc | 42.638 dB | 47.227 dB | Pass |
| startup | 0.734 ms | 6.137 ms | Pass |
| stuck | 0.000 mV | 0.001 mV | Pass |
| gbw_ctl | 38.803 kHz | 93.589 kHz | Pass |
| gain_ctl | 34.558 dB | 47.768 dB | Pass |
| pm_ota | 73.682 deg | 86.746 deg | Pass |
| slew_ctl | 126.260 V/ms | 800.745 V/ms | Pass |
| iota_fix | 3.237 nA | 2678.400 nA | Pass |
| gbw_fix | 5.075 kHz | 1141.100 kHz | Pass |
| gain_fix | 34.572 dB | 47.522 dB | Pass |
| pm_ota_fix | 76.867 deg | 87.638 deg | Pass |
| slew_fix | 71.263 V/ms | 719.321 V/ms | Pass |
| mc_reg | 4.267 % | 4.267 % | Pass |
| mc_mean | 13.323 % | 13.323 % | Pass |
| mc_inv | 48.479 % | 48.479 % | Pass |
| mc_shift | 9.173 % | 9.173 % | Pass |
| mc_vos | 13.897 mV | 13.897 mV | Pass |
| mc_vos_unit | 48.142 mV | 48.142 mV | Pass |
| mc_vos_fix | 13.946 mV | 13.946 mV | Pass |
| supply | 1.310 V | 1.510 V | **Fail** |

CACE and tubias's check of the same extracted netlist: agree on every one of the 42 rows they share.

## Monte Carlo: the uncontrolled OTA beside the controlled one and beside the ASV-generator paper

Typical corner (tt, 27 °C, 1.80 V). Controlled: the OTA and the N loads on the regulated rails. Uncontrolled: the same five cells and N loads on fixed rails at the typical VDDctrl/VSSctrl. Process-only: the kit's process knobs drawn once per run for the whole die (fixed seeds 101...): the knobs of section mc, which ngspice would otherwise draw afresh for every device, and the threshold and oxide `*_mc` parameters that the kit's ngspice files hold at 0 and whose deviations only its comments give (nfet 6 mV, pfet_hvt 9 mV); mismatch-only: section tt_mm (fixed seeds 201...). The ASV-generator paper (180 nm, 0.35 V local supply) is the conventional OTA (Tables 2, 3) and the controlled one (Tables 6, 7); its Pd row is Itot times the supply and is left out. Each OTA instance draws its own mismatch: offset and current come from the unity-gain OTA, gain, GBW and phase margin from an open-loop copy, slew from a unity-gain step copy.

### Process-only (paper Tables 2 and 6)

200 runs. µ mean, σ standard deviation, σ/µ relative spread. Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).

| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ | paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ | ratio paper | ratio tubias |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| load current per unit inverter | nA | — | — | 1.06 | 0.447 | 42 % | — | — | 0.997 | 0.000369 | 0.037 % | — | 1142 |
| OTA supply current (paper: Itot) | nA | 4.38 | 2.32 | 67.4 | 28.8 | 43 % | 2.5 | 0.044 | 59.8 | 0.022 | 0.037 % | 30.1 | 1162 |
| output offset, unity gain (paper: Voff) | mV | 2.3 | 0.99 | 0.0207 | 1.64 | — | 0.03 | 0.022 | 0.0154 | 0.00212 | — | 45.0 | 774 |
| DC gain | dB | 51.1 | 0.9 | 43.4 | 1.26 | 2.9 % | 51.2 | 1.9 | 43.4 | 1.11 | 2.6 % | 0.475 | 1.13 |
| GBW | kHz | 58.5 | 26.8 | 73.6 | 27.3 | 37 % | 33.4 | 2.03 | 72.0 | 4.34 | 6 % | 7.53 | 6.15 |
| phase margin | deg | 61.0 | 4.34 | 81.1 | 1.42 | 1.7 % | 58.2 | 4.31 | 79.8 | 1.24 | 1.6 % | 0.961 | 1.12 |
| slew rate, 100 mV step, 10 to 90 % (measured in the first 56 unc. and 56 ctl. runs) | V/ms | 148 | 80.4 | 688 | 198 | 29 % | 31.5 | 10.5 | 593 | 30.8 | 5.2 % | 1.64 | 5.54 |

### Mismatch-only (paper Tables 3 and 7)

200 runs. µ mean, σ standard deviation, σ/µ relative spread. Ratio: σ/µ uncontrolled over σ/µ controlled (for the offset, whose mean is ~0: σ over σ).

| quantity | unit | paper unc. µ | paper unc. σ | tubias unc. µ | tubias unc. σ | tubias unc. σ/µ | paper ctl. µ | paper ctl. σ | tubias ctl. µ | tubias ctl. σ | tubias ctl. σ/µ | ratio paper | ratio tubias |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| load current per unit inverter | nA | — | — | 1.08 | 0.127 | 12 % | — | — | 1.13 | 0.153 | 13 % | — | 0.873 |
| OTA supply current (paper: Itot) | nA | 4.31 | 1.11 | 75.5 | 7.57 | 10 % | 2.62 | 0.27 | 76.0 | 7.6 | 10 % | 2.49 | 1 |
| output offset, unity gain (paper: Voff) | mV | 3.1 | 18.1 | 1.31 | 14.2 | — | -0.9 | 15.8 | 1.57 | 13.0 | — | 1.14 | 1.09 |
| DC gain | dB | 49.1 | 10.1 | 43.5 | 0.928 | 2.1 % | 51.3 | 2.54 | 43.4 | 1.09 | 2.5 % | 4.16 | 0.85 |
| GBW | kHz | 56.2 | 12.6 | 86.4 | 14.9 | 17 % | 34.7 | 9.83 | 87.6 | 18.5 | 21 % | 0.792 | 0.818 |
| phase margin | deg | 62.9 | 10.0 | 80.7 | 1.67 | 2.1 % | 58.3 | 7.3 | 80.2 | 3.85 | 4.8 % | 1.27 | 0.432 |
| slew rate, 100 mV step, 10 to 90 % (measured in the first 56 unc. and 56 ctl. runs) | V/ms | 146 | 30.5 | 752 | 204 | 27 % | 31.9 | 10.5 | 738 | 192 | 26 % | 0.636 | 1.04 |

## Plots

![hist_iload.png](hist_iload.png)

![hist_gbw.png](hist_gbw.png)

![bode.png](bode.png)

![rejection.png](rejection.png)

![temp_iload.png](temp_iload.png)

![temp_gbw.png](temp_gbw.png)

## Run time

CACE, short form on the schematic: 148 s wall.

Characterisation (Monte Carlo, curves, temperature points not already in the build tree): 487 s wall on 8 jobs.
Monte Carlo: 400 runs in 16 ngspice processes, 9.28 s per run (models loaded once per process).

## The PTAT reference

The reference that feeds IREF and the block fed by it have a page of their own: [ptat.md](ptat.md).

