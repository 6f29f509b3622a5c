# tubias_n16: the PTAT reference `tubias_ptat`, and the block fed by it

Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `ec17b3137186d9f5d763f3e68d297069c7bbb81c6779fb50709e098333e64f9e`; its views (every file of the design folder but docs/) sha256 `d0f84fd1c5467d6c8e8ec10490f12d131f097de6367ffbe0af1abaa01c334d7e`.

A self-biased ΔVbe reference (doc/ptat-analysis.md) that sources 8 nA (mirror_k × iref) at 27 °C into the pair's IREF pin, proportional to absolute temperature: 24 fingers of `res_xhigh_po_0p35`, 39.92 µm each (7.0616 MΩ at tt, 27 °C), Q2 : Q1 = 8 : 1 `pnp_05v5_W0p68L0p68`, PMOS mirror `pfet_01v8_lvt` 8/16 µm, NMOS pair `nfet_01v8` 8/16 µm, each with its self-cascode; start-up by a supply-edge kick. `tubias_top_ptat` is the served block with IREF from it: no ideal source on the block's inputs but Vref and the supplies.

## Every row of the reference and of the block fed by it (full form)

Rows of `spec/ptat.tsv`, held by `check/check.tcl` (`make check-full` on the schematic, `make check-cx-full` on the whole block's extraction). The corners cross the five transistor corners, 0/27/80 °C and 1.62/1.80/1.98 V with the resistor corners (names ending in `_rlow`, `_rhigh`: the kit's `parameters_res_low|high`, crossed by `sim/run.tcl`). An info row is printed, not held; its reason in `spec/ptat.tsv` says why. Typical: tt, 27 °C, nominal supply (and nominal resistor). Extracted: the whole block's extraction with every capacitance (`make sim-cx-full`, the netlist of the post-layout benches). Least and most: over the corners of the form, each with its corner. Monte Carlo: at typical on the schematic, µ ± σ of the row's quantity where a bench draws it (the specification's mismatch benches with their runs and seed, else the characterisation's, `make characterise`); "—" where no Monte Carlo bench draws the row's quantity. A row on the list of what tubias does not meet is shown as unmet with its line's figure.

| row | specification | limit | typical, schematic | typical, extracted | least, schematic | most, schematic | least, extracted | most, extracted | Monte Carlo, mismatch: µ ± σ | Monte Carlo, process: µ ± σ | verdict: schematic / extracted |
|---|---|---|--:|--:|--:|--:|--:|--:|---|---|---|
| ptat_iout | — | ±2 | 0.0283 | 0.0274 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | -0.0973 ± 4 (`ptat_mc`, 200 runs) | — | pass |
| ptat_target | — | ±22 | 0.0283 | 0.0274 | -13.4 at sf_80_low_rhigh | 19.2 at fs_80_high_rlow | -13.4 at sf_80_low_rhigh | 19.2 at fs_80_high_rlow | — | — | pass |
| ptat_slope | — | ±5 | -0.255 | -0.253 | -0.436 at ss_0_high_rhigh | 1.6 at fs_0_low_rhigh | -0.437 at ss_0_high_rhigh | 1.6 at fs_0_low_rhigh | — | — | pass |
| ptat_psens | — | ≤3 | 1.19 | 1.19 | 0.94 at fs_80_high_rhigh | 1.42 at sf_0_low_rhigh | 0.938 at fs_80_high_rhigh | 1.42 at sf_0_low_rhigh | — | — | pass |
| ptat_vout | — | ≤1 | 0.292 | 0.292 | 0.228 at fs_80_high | 0.369 at sf_0_low_rhigh | 0.228 at fs_80_high | 0.37 at sf_0_low_rhigh | — | — | pass |
| ptat_own | — | ≤26 | 16.0 | 16.0 | 12.6 at sf_0_low_rhigh | 22.3 at fs_80_high_rlow | 12.6 at sf_0_low_rhigh | 22.3 at fs_80_high_rlow | — | — | pass |
| ptat_su | — | ≤1 | 0.0602 | 0.0645 | 0.0485 at sf_80_high_rlow | 0.626 at fs_0_low_rhigh | 0.0517 at sf_80_high_rlow | 0.472 at fs_0_low_rhigh | — | — | pass |
| ptat_stuck | — | ≤2 | 0.00089 | 0.000825 | 4.06e-07 at ss_0_nom_rlow | 0.00165 at fs_0_nom_rhigh | 8.53e-07 at sf_27_low_rlow | 0.00164 at ff_0_high_rhigh | — | — | pass |
| ptat_mc | — | ≤5 | 4 | 4 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| ptat_mc_settled | — | ≤0 | 0 | 0 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| ptat_pmc | — | info | 0.0599 | 0.0651 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | the row is this Monte Carlo's figure (200 runs, seed 12) | info |
| ptat_mc_mean | — | info | 7.99 | 8.04 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| ptat_area | — | info | 0.00442 | 0.00442 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | info |
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.264 | -0.253 | -0.648 at ff_0_low_rhigh | 0.00985 at ss_80_high_rlow | -0.622 at ff_0_low_rhigh | -0.00785 at ss_80_high_rlow | — | — | pass |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.19 | -0.179 | -21.4 at sf_0_low_rhigh | 40.3 at fs_80_high_rlow | -21.4 at sf_0_low_rhigh | 40.3 at fs_80_high_rlow | 12.4 ± 15.1 (`mc_ptat`, 200 runs) | — | **unmet** (listed: 41.36 % at fs_80_high_rlow) |
| sys_ota_vos | within 10 mV of Vref | ±10 | 0.0143 | 0.0136 | 7.75e-05 at sf_0_low_rlow | 0.0494 at ff_80_high_rhigh | -0.000449 at sf_0_low_rlow | 0.0474 at ff_80_high_rhigh | 2.43 ± 14.0 (`mc_ptat`, 200 runs) | — | pass |
| sys_headroom | — | ≥100 | 295 | 295 | 195 at fs_0_high_rlow | 421 at sf_80_nom_rhigh | 195 at fs_0_high_rlow | 421 at sf_80_nom_rhigh | — | — | pass |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | 82.1 | 79.8 | 77.9 at ss_0_high_rhigh | 86.2 at ff_80_low | 74.1 at ss_0_high_rhigh | 85.1 at ff_80_low_rhigh | — | — | pass |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | 81.9 | 73.4 | 78.8 at fs_0_low_rhigh | 85.0 at sf_80_high_rlow | 68.8 at fs_0_low_rhigh | 78.8 at sf_80_low_rlow | — | — | pass |
| sys_gm_vdd | — | ≥10 | 26.6 | 25.4 | 23.3 at ss_0_high_rhigh | 32.3 at ff_80_low_rlow | 21.7 at sf_0_high_rhigh | 31.4 at ff_80_low_rlow | — | — | pass |
| sys_gm_vss | — | ≥10 | 39.6 | 27.2 | 35.4 at ss_0_low_rhigh | 43.3 at sf_80_high_rlow | 26.9 at fs_0_high_rlow | 27.5 at ss_80_low_rhigh | — | — | pass |
| sys_rej_dc | at least 30 dB | ≥30 | 17.7 | 17.7 | 15.8 at ss_0_low_rlow | 19.7 at ff_0_high_rhigh | 15.8 at ss_0_low_rlow | 19.7 at ff_0_high_rhigh | — | — | **unmet** (listed: 15.77 dB at ss_0_low_rlow) |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 24.0 | 24.0 | 21.8 at ss_80_low_rlow | 25.6 at ff_0_high_rhigh | 21.9 at ss_80_low_rlow | 25.7 at ff_0_high_rhigh | — | — | pass |
| sys_rej_min | — | ≥0 | 2.7 | 2.56 | 2.34 at sf_0_low_rlow | 2.92 at ff_27_high_rhigh | 2.05 at sf_0_low_rlow | 2.85 at ff_80_high_rhigh | — | — | pass |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.3 | 23.3 | 21.0 at ss_80_low_rlow | 25.2 at ff_0_high_rhigh | 21.1 at ss_80_low_rlow | 25.1 at ff_0_high_rhigh | — | — | pass |
| sys_rej_vss_dc | — | ≥30 | 59.9 | 59.9 | 58.9 at ss_0_low_rhigh | 60.6 at fs_0_high_rlow | 58.9 at ss_0_low_rhigh | 60.6 at fs_0_high_rlow | — | — | pass |
| sys_rej_vss_100k | — | ≥10 | 40.6 | 49.4 | 37.1 at sf_80_low_rlow | 44.1 at ff_0_high_rhigh | 42.6 at ff_80_high_rlow | 58.5 at sf_27_nom_rhigh | — | — | pass |
| sys_aggr_vssc | — | ≥10 | 40.2 | 48.1 | 37.0 at sf_80_low_rlow | 43.6 at ff_0_high_rhigh | 41.6 at fs_80_high_rlow | 56.1 at sf_0_high_rhigh | — | — | pass |
| sys_vos_unit | — | ≤65 | 48.4 | 40.5 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| sys_startup | — | ≤10 | 0.643 | 0.7 | 0.457 at ss_80_low_rlow | 6.75 at fs_80_low_rhigh | 0.492 at tt_80_high_rlow | 6.97 at fs_80_low_rhigh | — | — | pass |
| sys_stuck | — | ±5 | 0.00116 | 0.00115 | 3.52e-05 at sf_0_nom_rhigh | 0.00224 at ff_0_high_rhigh | 1.5e-05 at sf_0_low_rhigh | 0.00215 at ff_0_high_rhigh | — | — | pass |
| sys_stuck_ref | — | ±50 | 0.0746 | 0.0744 | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | — | — | pass |
| sys_ipair | no more than 300 nA | ≤300 | 274 | 274 | 215 at sf_0_low_rhigh | 386 at fs_80_high_rlow | 215 at sf_0_low_rhigh | 386 at fs_80_high_rlow | — | — | **unmet** (listed: 427.0 nA at fs_80_high_rlow) |
| sys_area | no more than 0.015 mm² | ≤0.015 | 0.0193 | 0.0193 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | **unmet** (listed: 0.020710 mm² at layout) |
| sys_iref | — | ±22 | 0.0746 | 0.0744 | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | — | — | pass |
| sys_mc | — | info | 13.5 | 14.3 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| sys_iota | — | info | 59.9 | 59.9 | 47.2 at sf_0_low_rhigh | 84.2 at fs_80_high_rlow | 47.2 at sf_0_low_rhigh | 84.2 at fs_80_high_rlow | — | — | spread 1.78× |
| sys_gbw | — | info | 72.2 | 70.2 | 38.8 at ff_80_low_rhigh | 102 at ss_27_high_rlow | 38.6 at ff_80_low_rhigh | 96.8 at ss_27_high_rlow | — | — | spread 2.63× / spread 2.51× |
| sys_pm_ota | — | info | 79.8 | 73.6 | 73.6 at ss_0_low_rhigh | 86.8 at ff_80_low_rhigh | 65.0 at ss_0_low_rhigh | 84.4 at ff_80_low_rhigh | — | — | info |

Rows on the list of what tubias does not meet (`spec/unmet.tsv`, printed by `make test`), each with its line's figure: the least favourable over the recorded run it names, and its design attempts:

- sys_iload27 (*, form *, view *): unmet, best figure 41.36 % at fs_80_high_rlow; attempts 0 recorded.
- sys_rej_dc (*, form *, view *): unmet, best figure 15.77 dB at ss_0_low_rlow; attempts 0 recorded.
- sys_ipair (*, form *, view *): unmet, best figure 427.0 nA at fs_80_high_rlow; attempts 0 recorded.
- sys_area (*, form *, view *): unmet, best figure 0.020710 mm² at layout; attempts 0 recorded.

## CACE beside tubias's check (short form, schematic)

CACE's own pages: [tubias_ptat.md](tubias_ptat.md). Rows of the reference (`ptat_*`):

| row | specification | limit | CACE min | CACE max | CACE | tubias check | agree |
|---|---|---|--:|--:|---|---|---|
| ptat_iout | — | ±2 | 0.028 % | 0.028 % | pass | pass | yes |
| ptat_target | — | ±22 | -13.087 % | 19.241 % | pass | pass | yes |
| ptat_slope | — | ±5 | -0.317 % | 1.361 % | pass | pass | yes |
| ptat_psens | — | ≤3 | — | 1.407 %/V | pass | pass | yes |
| ptat_vout | — | ≤1 | — | 0.365 % | pass | pass | yes |
| ptat_own | — | ≤26 | — | 22.322 nA | pass | pass | yes |
| ptat_su | — | ≤1 | — | 0.593 ms | pass | pass | yes |
| ptat_stuck | — | ≤2 | — | 0.001 % | pass | pass | yes |
| ptat_mc | — | ≤5 | — | 3.916 % | pass | pass | yes |
| ptat_mc_settled | — | ≤0 | — | 0.000 runs | pass | pass | yes |
| ptat_mc_mean | — | info | 8.011 nA | 8.011 nA | pass | info | yes |
| ptat_pmc | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| ptat_area | — | info | — | — | not in CACE run | info | n/a |
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | — | — | not in CACE run | pass | n/a |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_ota_vos | within 10 mV of Vref | ±10 | — | — | not in CACE run | pass | n/a |
| sys_headroom | — | ≥100 | — | — | not in CACE run | pass | n/a |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | — | — | not in CACE run | pass | n/a |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | — | — | not in CACE run | pass | n/a |
| sys_gm_vdd | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_gm_vss | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_rej_dc | at least 30 dB | ≥30 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | pass | n/a |
| sys_rej_min | — | ≥0 | — | — | not in CACE run | pass | n/a |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | pass | n/a |
| sys_rej_vss_dc | — | ≥30 | — | — | not in CACE run | pass | n/a |
| sys_rej_vss_100k | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_aggr_vssc | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_vos_unit | — | ≤65 | — | — | not in CACE run | not built (listed) | n/a |
| sys_startup | — | ≤10 | — | — | not in CACE run | pass | n/a |
| sys_stuck | — | ±5 | — | — | not in CACE run | pass | n/a |
| sys_stuck_ref | — | ±50 | — | — | not in CACE run | pass | n/a |
| sys_ipair | no more than 300 nA | ≤300 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_area | no more than 0.015 mm² | ≤0.015 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_iref | — | ±22 | — | — | not in CACE run | pass | n/a |
| sys_mc | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| sys_iota | — | info | — | — | not in CACE run | spread 1.78× | n/a |
| sys_gbw | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| sys_pm_ota | — | info | — | — | not in CACE run | info: not in the short form | n/a |

## CACE beside tubias's check (short form, flat extraction of the layout)

CACE's own pages: [tubias_ptat.md](tubias_ptat.md). Rows of the reference (`ptat_*`):

| row | specification | limit | CACE min | CACE max | CACE | tubias check | agree |
|---|---|---|--:|--:|---|---|---|
| ptat_iout | — | ±2 | 0.027 % | 0.027 % | pass | pass | yes |
| ptat_target | — | ±22 | -13.087 % | 19.241 % | pass | pass | yes |
| ptat_slope | — | ±5 | -0.317 % | 1.360 % | pass | pass | yes |
| ptat_psens | — | ≤3 | — | 1.407 %/V | pass | pass | yes |
| ptat_vout | — | ≤1 | — | 0.364 % | pass | pass | yes |
| ptat_own | — | ≤26 | — | 22.322 nA | pass | pass | yes |
| ptat_su | — | ≤1 | — | 0.443 ms | pass | pass | yes |
| ptat_stuck | — | ≤2 | — | 0.001 % | pass | pass | yes |
| ptat_mc | — | ≤5 | — | 3.516 % | pass | pass | yes |
| ptat_mc_settled | — | ≤0 | — | 0.000 runs | pass | pass | yes |
| ptat_mc_mean | — | info | 8.060 nA | 8.060 nA | pass | info | yes |
| ptat_pmc | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| ptat_area | — | info | — | — | not in CACE run | info | n/a |
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | — | — | not in CACE run | pass | n/a |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_ota_vos | within 10 mV of Vref | ±10 | — | — | not in CACE run | pass | n/a |
| sys_headroom | — | ≥100 | — | — | not in CACE run | pass | n/a |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | — | — | not in CACE run | pass | n/a |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | — | — | not in CACE run | pass | n/a |
| sys_gm_vdd | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_gm_vss | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_rej_dc | at least 30 dB | ≥30 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | pass | n/a |
| sys_rej_min | — | ≥0 | — | — | not in CACE run | pass | n/a |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | pass | n/a |
| sys_rej_vss_dc | — | ≥30 | — | — | not in CACE run | pass | n/a |
| sys_rej_vss_100k | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_aggr_vssc | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_vos_unit | — | ≤65 | — | — | not in CACE run | not built (listed) | n/a |
| sys_startup | — | ≤10 | — | — | not in CACE run | pass | n/a |
| sys_stuck | — | ±5 | — | — | not in CACE run | pass | n/a |
| sys_stuck_ref | — | ±50 | — | — | not in CACE run | pass | n/a |
| sys_ipair | no more than 300 nA | ≤300 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_area | no more than 0.015 mm² | ≤0.015 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_iref | — | ±22 | — | — | not in CACE run | pass | n/a |
| sys_mc | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| sys_iota | — | info | — | — | not in CACE run | spread 1.78× | n/a |
| sys_gbw | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| sys_pm_ota | — | info | — | — | not in CACE run | info: not in the short form | n/a |

## The OTA against temperature: fixed Iref beside the PTAT reference

Controlled OTA (on the regulated rails), 1.80 V, nominal resistor; `ota`/`op` with the ideal Iref, `ota_ptat`/`op_ptat` with IREF from the reference.

| process | T (°C) | GBW, fixed Iref (kHz) | GBW, PTAT (kHz) | PM, fixed (°) | PM, PTAT (°) | OTA current, fixed (nA) | OTA current, PTAT (nA) |
|---|--:|--:|--:|--:|--:|--:|--:|
| tt | 0 | 81.0 | 74.2 | 78.5 | 78.5 | 59.8 | 54.5 |
| tt | 27 | 72.1 | 72.2 | 79.8 | 79.8 | 59.8 | 59.9 |
| tt | 80 | 56.5 | 66.4 | 82.2 | 82.1 | 59.8 | 70.4 |
| ss | 0 | 94.7 | 86.7 | 73.7 | 73.7 | 59.8 | 54.5 |
| ss | 27 | 86.7 | 86.7 | 74.9 | 74.9 | 59.9 | 59.8 |
| ss | 80 | 71.3 | 83.4 | 77.3 | 77.2 | 59.9 | 70.3 |
| ff | 0 | 57.5 | 52.7 | 84.4 | 84.4 | 59.7 | 54.5 |
| ff | 27 | 50.3 | 50.4 | 85.2 | 85.2 | 59.8 | 59.9 |
| ff | 80 | 38.3 | 45.2 | 86.8 | 86.7 | 59.7 | 70.5 |
| sf | 0 | 80.3 | 73.5 | 79.0 | 79.0 | 59.8 | 54.4 |
| sf | 27 | 71.4 | 71.3 | 80.3 | 80.3 | 59.8 | 59.8 |
| sf | 80 | 55.7 | 65.4 | 82.5 | 82.4 | 59.8 | 70.2 |
| fs | 0 | 79.6 | 73.1 | 78.4 | 78.4 | 59.8 | 54.6 |
| fs | 27 | 71.1 | 71.3 | 79.8 | 79.8 | 59.8 | 60.0 |
| fs | 80 | 55.9 | 66.8 | 82.1 | 82.1 | 59.8 | 71.6 |

GBW spread over these 15 points, fixed Iref: 2.47× (38.3 to 94.7 kHz).
GBW spread over these 15 points, PTAT reference: 1.92× (45.2 to 86.7 kHz).

