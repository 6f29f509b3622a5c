# tubias_n64: the PTAT reference `tubias_ptat`, and the block fed by it

Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `c984e2e8172ddb3d442ad115d44ba35c2d2e94241fbdae88b2b9dc45c9d58faf`; its views (every file of the design folder but docs/) sha256 `80ac1b86976c2d3664ee4e81df1b38e5557b8726cbfe310bf241ef54c61f2b7c`.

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
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.274 | -0.249 | -0.68 at ff_0_low_rhigh | 0.0079 at ss_80_high_rlow | -0.65 at ff_80_low_rhigh | -0.000701 at ss_80_high_rlow | — | — | pass |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.199 | -0.175 | -21.4 at sf_0_low_rhigh | 40.2 at fs_80_high_rlow | -21.4 at sf_0_low_rhigh | 40.2 at fs_80_high_rlow | 11.9 ± 9.82 (`mc_ptat`, 200 runs) | — | **unmet** (listed: 41.36 % at fs_80_high_rlow) |
| sys_ota_vos | within 10 mV of Vref | ±10 | 0.0167 | 0.0156 | 0.00191 at sf_0_low_rlow | 0.0567 at ff_80_high_rhigh | 0.00119 at sf_0_low_rlow | 0.0532 at ff_80_high_rhigh | 2.36 ± 40.2 (`mc_ptat`, 200 runs) | — | pass |
| sys_headroom | — | ≥100 | 295 | 295 | 195 at fs_0_high_rlow | 421 at sf_80_nom_rhigh | 195 at fs_0_high_rlow | 421 at sf_80_nom_rhigh | — | — | pass |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | 81.6 | 78.8 | 77.4 at ss_0_high | 85.9 at ff_80_low | 72.7 at ss_0_nom_rhigh | 84.6 at ff_80_low_rhigh | — | — | pass |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | 81.8 | 70.6 | 78.6 at fs_0_low_rhigh | 84.9 at sf_80_high_rlow | 66.0 at fs_0_low_rhigh | 76.2 at sf_80_low_rlow | — | — | pass |
| sys_gm_vdd | — | ≥10 | 26.5 | 25.8 | 23.1 at ss_0_high_rhigh | 32.2 at ff_80_low_rlow | 21.7 at ss_0_high_rhigh | 32.8 at ff_80_low_rlow | — | — | pass |
| sys_gm_vss | — | ≥10 | 39.5 | 24.8 | 35.3 at ss_0_low_rhigh | 43.2 at sf_80_high_rlow | 24.5 at fs_0_high_rlow | 25.2 at ss_80_low_rhigh | — | — | pass |
| sys_rej_dc | at least 30 dB | ≥30 | 17.7 | 17.7 | 15.8 at ss_0_low_rlow | 19.7 at ff_0_high | 15.8 at ss_0_low_rlow | 19.7 at ff_0_high_rhigh | — | — | **unmet** (listed: 15.77 dB at ss_0_low_rlow) |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.9 | 24.0 | 21.7 at ss_80_low_rlow | 25.6 at ff_0_high_rhigh | 21.8 at ss_80_low_rlow | 25.6 at ff_0_high_rhigh | — | — | pass |
| sys_rej_min | — | ≥0 | 2.59 | 2.44 | 2.28 at sf_0_low_rlow | 2.81 at ff_27_high_rhigh | 1.9 at sf_0_low_rlow | 2.76 at ff_80_high_rhigh | — | — | pass |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.2 | 23.2 | 20.9 at ss_80_low_rlow | 25.1 at ff_0_high_rhigh | 21.0 at ss_80_low_rlow | 25.1 at ff_0_high_rhigh | — | — | pass |
| sys_rej_vss_dc | — | ≥30 | 59.9 | 59.9 | 58.9 at ss_0_low_rhigh | 60.6 at fs_0_high_rlow | 58.9 at ss_0_low_rhigh | 60.6 at fs_0_high_rlow | — | — | pass |
| sys_rej_vss_100k | — | ≥10 | 42.9 | 45.9 | 39.3 at sf_80_low_rlow | 46.8 at fs_0_high_rhigh | 38.3 at ff_80_high_rhigh | 61.6 at ss_80_low_rlow | — | — | pass |
| sys_aggr_vssc | — | ≥10 | 42.1 | 47.9 | 39.0 at sf_80_low_rlow | 45.9 at fs_0_high_rhigh | 31.8 at fs_27_low_rhigh | 69.1 at fs_0_low_rlow | — | — | pass |
| sys_vos_unit | — | ≤65 | 40.2 | 46.7 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| sys_startup | — | ≤10 | 0.65 | 0.844 | 0.428 at sf_80_low_rlow | 5.72 at fs_80_low_rhigh | 0.446 at sf_80_low_rlow | 5.96 at fs_80_low_rhigh | — | — | pass |
| sys_stuck | — | ±5 | 0.00111 | 0.00108 | 2.77e-05 at fs_0_low | 0.00221 at ff_0_high_rhigh | 3.33e-05 at tt_27_low | 0.00204 at ff_0_high_rhigh | — | — | pass |
| sys_stuck_ref | — | ±50 | 0.0746 | 0.0745 | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | — | — | pass |
| sys_ipair | no more than 300 nA | ≤300 | 274 | 274 | 215 at sf_0_low_rhigh | 386 at fs_80_high_rlow | 215 at sf_0_low_rhigh | 386 at fs_80_high_rlow | — | — | **unmet** (listed: 427.0 nA at fs_80_high_rlow) |
| sys_area | no more than 0.015 mm² | ≤0.015 | 0.019 | 0.019 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | **unmet** (listed: 0.020710 mm² at layout) |
| sys_iref | — | ±22 | 0.0746 | 0.0745 | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | — | — | pass |
| sys_mc | — | info | 8.78 | 7.38 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| sys_iota | — | info | 4.99 | 4.99 | 3.93 at sf_0_low_rhigh | 7.01 at fs_80_high_rlow | 3.93 at sf_0_low_rhigh | 7.01 at fs_80_high_rlow | — | — | spread 1.78× |
| sys_gbw | — | info | 71.3 | 67.1 | 38.2 at ff_80_low_rhigh | 101 at ss_27_high_rlow | 37.9 at ff_80_low_rhigh | 89.9 at ss_27_high_rlow | — | — | spread 2.64× / spread 2.38× |
| sys_pm_ota | — | info | 80.4 | 68.5 | 74.2 at ss_0_low_rhigh | 87.5 at ff_80_low_rhigh | 58.4 at ss_0_high_rhigh | 82.6 at ff_80_low_rhigh | — | — | info |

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
| tt | 0 | 79.9 | 73.3 | 79.1 | 79.1 | 4.98 | 4.54 |
| tt | 27 | 71.2 | 71.3 | 80.4 | 80.4 | 4.99 | 4.99 |
| tt | 80 | 55.8 | 65.5 | 82.8 | 82.7 | 4.99 | 5.86 |
| ss | 0 | 93.5 | 85.6 | 74.3 | 74.3 | 4.99 | 4.54 |
| ss | 27 | 85.7 | 85.7 | 75.5 | 75.5 | 4.99 | 4.99 |
| ss | 80 | 70.4 | 82.4 | 78.0 | 77.9 | 4.99 | 5.86 |
| ff | 0 | 56.7 | 52.0 | 85.0 | 85.0 | 4.98 | 4.54 |
| ff | 27 | 49.7 | 49.8 | 85.9 | 85.9 | 4.98 | 4.99 |
| ff | 80 | 37.8 | 44.6 | 87.4 | 87.4 | 4.97 | 5.87 |
| sf | 0 | 79.3 | 72.5 | 79.6 | 79.6 | 4.98 | 4.53 |
| sf | 27 | 70.5 | 70.4 | 80.9 | 80.9 | 4.99 | 4.98 |
| sf | 80 | 55.0 | 64.5 | 83.2 | 83.1 | 4.99 | 5.85 |
| fs | 0 | 78.6 | 72.2 | 79.0 | 79.0 | 4.98 | 4.55 |
| fs | 27 | 70.2 | 70.4 | 80.4 | 80.4 | 4.99 | 5 |
| fs | 80 | 55.2 | 65.9 | 82.8 | 82.7 | 4.98 | 5.97 |

GBW spread over these 15 points, fixed Iref: 2.47× (37.8 to 93.5 kHz).
GBW spread over these 15 points, PTAT reference: 1.92× (44.6 to 85.7 kHz).

