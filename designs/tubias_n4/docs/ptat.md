# tubias_n4: the PTAT reference `tubias_ptat`, and the block fed by it

A self-biased ΔVbe reference (doc/ptat-analysis.md) that sources 8 nA (mirror_k × iref) at 27 °C into the pair's IREF pin, proportional to absolute temperature: 24 fingers of `res_xhigh_po_0p35`, 39.92 µm each (7.0616 MΩ at tt, 27 °C), Q2 : Q1 = 8 : 1 `pnp_05v5_W0p68L0p68`, PMOS mirror `pfet_01v8_lvt` 8/16 µm, NMOS pair `nfet_01v8` 8/16 µm, each with its self-cascode; start-up by a supply-edge kick. `tubias_top_ptat` is the served block with IREF from it: no ideal source on the block's inputs but Vref and the supplies.

Rows of `spec/ptat.tsv`, held by `check/check.tcl` (`make check-short`, `check-full`). The corners cross the five transistor corners, 0/27/80 °C and 1.62/1.80/1.98 V with the resistor corners (names ending in `_rlow`, `_rhigh`: the kit's `parameters_res_low|high`, crossed by `sim/run.tcl`). An info row is printed, not held; its reason in `spec/ptat.tsv` says why.

## CACE beside tubias's check (short form, schematic)

CACE's own pages: [tubias_ptat.md](tubias_ptat.md). Rows of the reference (`ptat_*`):

| row | specification | limit | CACE min | CACE max | CACE | tubias check | agree |
|---|---|---|--:|--:|---|---|---|
| ptat_iout | — | ±2 | 0.028 % | 0.028 % | pass | pass | yes |
| ptat_target | — | ±22 | -13.09 % | 19.24 % | pass | pass | yes |
| ptat_slope | — | ±5 | -0.317 % | 1.361 % | pass | pass | yes |
| ptat_psens | — | ≤3 | — | 1.407 %/V | pass | pass | yes |
| ptat_vout | — | ≤1 | — | 0.365 % | pass | pass | yes |
| ptat_own | — | ≤26 | — | 22.32 nA | pass | pass | yes |
| ptat_su | — | ≤1 | — | 0.593 ms | pass | pass | yes |
| ptat_stuck | — | ≤2 | — | 0.001 % | pass | pass | yes |
| ptat_mc | — | ≤5 | — | 3.916 % | pass | pass | yes |
| ptat_mc_settled | — | ≤0 | — | 0 runs | pass | pass | yes |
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
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | not built (listed) | n/a |
| sys_rej_vss_dc | — | ≥30 | — | — | not in CACE run | pass | n/a |
| sys_rej_vss_100k | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_aggr_vssc | — | ≥10 | — | — | not in CACE run | not built (listed) | n/a |
| sys_vos_unit | — | ≤65 | — | — | not in CACE run | not built (listed) | n/a |
| sys_startup | — | ≤10 | — | — | not in CACE run | pass | n/a |
| sys_stuck | — | ±5 | — | — | not in CACE run | pass | n/a |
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
| ptat_iout | — | ±2 | 0.028 % | 0.028 % | pass | pass | yes |
| ptat_target | — | ±22 | -13.09 % | 19.24 % | pass | pass | yes |
| ptat_slope | — | ±5 | -0.317 % | 1.36 % | pass | pass | yes |
| ptat_psens | — | ≤3 | — | 1.407 %/V | pass | pass | yes |
| ptat_vout | — | ≤1 | — | 0.366 % | pass | pass | yes |
| ptat_own | — | ≤26 | — | 22.32 nA | pass | pass | yes |
| ptat_su | — | ≤1 | — | 0.473 ms | pass | pass | yes |
| ptat_stuck | — | ≤2 | — | 0.001 % | pass | pass | yes |
| ptat_mc | — | ≤5 | — | 4.065 % | pass | pass | yes |
| ptat_mc_settled | — | ≤0 | — | 0 runs | pass | pass | yes |
| ptat_mc_mean | — | info | 8.044 nA | 8.044 nA | pass | info | yes |
| ptat_pmc | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| ptat_area | — | info | — | — | not in CACE run | info | n/a |
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | — | — | not in CACE run | pass | n/a |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | — | — | not in CACE run | pass | n/a |
| sys_ota_vos | within 10 mV of Vref | ±10 | — | — | not in CACE run | pass | n/a |
| sys_headroom | — | ≥100 | — | — | not in CACE run | pass | n/a |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | — | — | not in CACE run | pass | n/a |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | — | — | not in CACE run | pass | n/a |
| sys_gm_vdd | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_gm_vss | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_rej_dc | at least 30 dB | ≥30 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | pass | n/a |
| sys_rej_min | — | ≥0 | — | — | not in CACE run | pass | n/a |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | — | — | not in CACE run | not built (listed) | n/a |
| sys_rej_vss_dc | — | ≥30 | — | — | not in CACE run | pass | n/a |
| sys_rej_vss_100k | — | ≥10 | — | — | not in CACE run | pass | n/a |
| sys_aggr_vssc | — | ≥10 | — | — | not in CACE run | not built (listed) | n/a |
| sys_vos_unit | — | ≤65 | — | — | not in CACE run | not built (listed) | n/a |
| sys_startup | — | ≤10 | — | — | not in CACE run | pass | n/a |
| sys_stuck | — | ±5 | — | — | not in CACE run | pass | n/a |
| sys_ipair | no more than 300 nA | ≤300 | — | — | not in CACE run | pass | n/a |
| sys_area | no more than 0.015 mm² | ≤0.015 | — | — | not in CACE run | FAIL (listed) | n/a |
| sys_iref | — | ±22 | — | — | not in CACE run | pass | n/a |
| sys_mc | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| sys_iota | — | info | — | — | not in CACE run | spread 1.00× | n/a |
| sys_gbw | — | info | — | — | not in CACE run | info: not in the short form | n/a |
| sys_pm_ota | — | info | — | — | not in CACE run | info: not in the short form | n/a |

## Full form (schematic)

| row | specification | limit | least | at | most | at | corners | verdict |
|---|---|---|--:|---|--:|---|--:|---|
| ptat_iout | — | ±2 | 0.0283 | tt_27_nom | 0.0283 | tt_27_nom | 1 | pass |
| ptat_target | — | ±22 | -13.4 | sf_80_low_rhigh | 19.2 | fs_80_high_rlow | 135 | pass |
| ptat_slope | — | ±5 | -0.436 | ss_0_high_rhigh | 1.6 | fs_80_low_rhigh | 135 | pass |
| ptat_psens | — | ≤3 | 0.94 | fs_80_high_rhigh | 1.42 | sf_0_low_rhigh | 135 | pass |
| ptat_vout | — | ≤1 | 0.228 | fs_80_high | 0.369 | sf_0_low_rhigh | 135 | pass |
| ptat_own | — | ≤26 | 12.6 | sf_0_low_rhigh | 22.3 | fs_80_high_rlow | 135 | pass |
| ptat_su | — | ≤1 | 0.0485 | sf_80_high_rlow | 0.626 | fs_0_low_rhigh | 135 | pass |
| ptat_stuck | — | ≤2 | 4.06e-07 | ss_0_nom_rlow | 0.00165 | fs_0_nom_rhigh | 135 | pass |
| ptat_mc | — | ≤5 | 4 | tt_27_nom | 4 | tt_27_nom | 1 | pass |
| ptat_mc_settled | — | ≤0 | 0 | tt_27_nom | 0 | tt_27_nom | 1 | pass |
| ptat_pmc | — | info | 0.0599 | tt_27_nom | 0.0599 | tt_27_nom | 1 | info |
| ptat_mc_mean | — | info | 7.99 | tt_27_nom | 7.99 | tt_27_nom | 1 | info |
| ptat_area | — | info | 0.00442 | tt_27_nom | 0.00442 | tt_27_nom | 1 | info |
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.849 | ff_80_low_rhigh | -0.0836 | ss_80_high_rlow | 135 | pass |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -21.4 | sf_0_low_rhigh | 40.1 | fs_80_high_rlow | 135 | **FAIL (listed)** |
| sys_ota_vos | within 10 mV of Vref | ±10 | 0.000963 | sf_0_low_rlow | 0.0598 | ff_80_high_rhigh | 135 | pass |
| sys_headroom | — | ≥100 | 195 | fs_0_high_rlow | 421 | sf_80_nom_rhigh | 135 | pass |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | 77.9 | ss_0_low_rhigh | 86.4 | ff_80_low | 135 | pass |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | 80.6 | fs_0_low_rhigh | 85.3 | sf_80_nom | 135 | pass |
| sys_gm_vdd | — | ≥10 | 24.2 | ss_0_high_rhigh | 34.3 | ff_80_low_rlow | 135 | pass |
| sys_gm_vss | — | ≥10 | 39.6 | ss_0_low_rlow | 47.1 | sf_80_high_rlow | 135 | pass |
| sys_rej_dc | at least 30 dB | ≥30 | 15.8 | ss_0_low_rlow | 19.7 | ff_0_high_rhigh | 135 | **FAIL (listed)** |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 21.2 | ss_80_low_rlow | 24.9 | ff_0_high_rhigh | 135 | pass |
| sys_rej_min | — | ≥0 | 1.21 | ss_0_low_rlow | 1.75 | ff_27_high_rhigh | 135 | pass |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 20.4 | ss_80_low_rlow | 24.4 | ff_0_high_rhigh | 135 | pass |
| sys_rej_vss_dc | — | ≥30 | 58.8 | ss_0_low_rhigh | 60.5 | fs_0_high_rlow | 135 | pass |
| sys_rej_vss_100k | — | ≥10 | 38.8 | sf_80_low_rhigh | 46.7 | fs_0_high_rlow | 135 | pass |
| sys_aggr_vssc | — | ≥10 | 39.3 | sf_80_low_rhigh | 47.2 | fs_0_nom_rlow | 135 | pass |
| sys_vos_unit | — | ≤65 | 54.2 | tt_27_nom | 54.2 | tt_27_nom | 1 | pass |
| sys_startup | — | ≤10 | 0.685 | ss_0_high_rlow | 7.66 | fs_80_low_rhigh | 135 | pass |
| sys_stuck | — | ±5 | 2.06e-07 | sf_27_low_rhigh | 0.00414 | ff_0_high_rhigh | 135 | pass |
| sys_ipair | no more than 300 nA | ≤300 | 227 | sf_0_low_rhigh | 406 | fs_80_high_rlow | 135 | **FAIL (listed)** |
| sys_area | no more than 0.015 mm² | ≤0.015 | 0.0173 | tt_27_nom | 0.0173 | tt_27_nom | 1 | **FAIL (listed)** |
| sys_iref | — | ±22 | -13.3 | sf_80_low_rhigh | 19.3 | fs_80_high_rlow | 135 | pass |
| sys_mc | — | info | 24.6 | tt_27_nom | 24.6 | tt_27_nom | 1 | info |
| sys_iota | — | info | 3.93 | sf_0_low_rhigh | 7 | fs_80_high_rlow | 135 | spread 1.78× |
| sys_gbw | — | info | 38.2 | ff_80_low_rhigh | 101 | ss_27_high_rlow | 135 | spread 2.64× |
| sys_pm_ota | — | info | 74.2 | ss_0_low_rhigh | 87.4 | ff_80_low_rhigh | 135 | info |

## Full form (extracted layout, every capacitance)

| row | specification | limit | least | at | most | at | corners | verdict |
|---|---|---|--:|---|--:|---|--:|---|
| ptat_iout | — | ±2 | 0.0282 | tt_27_nom | 0.0282 | tt_27_nom | 1 | pass |
| ptat_target | — | ±22 | -13.4 | sf_80_low_rhigh | 19.2 | fs_80_high_rlow | 135 | pass |
| ptat_slope | — | ±5 | -0.436 | ss_0_high_rhigh | 1.6 | fs_80_low_rhigh | 135 | pass |
| ptat_psens | — | ≤3 | 0.94 | fs_80_high_rhigh | 1.42 | sf_0_low_rhigh | 135 | pass |
| ptat_vout | — | ≤1 | 0.228 | fs_80_high | 0.369 | sf_0_low_rhigh | 135 | pass |
| ptat_own | — | ≤26 | 12.6 | sf_0_low_rhigh | 22.3 | fs_80_high_rlow | 135 | pass |
| ptat_su | — | ≤1 | 0.0517 | sf_80_high_rlow | 0.508 | ff_0_low_rhigh | 135 | pass |
| ptat_stuck | — | ≤2 | 4e-07 | fs_80_low | 0.00164 | ff_0_high_rhigh | 135 | pass |
| ptat_mc | — | ≤5 | 4.11 | tt_27_nom | 4.11 | tt_27_nom | 1 | pass |
| ptat_mc_settled | — | ≤0 | 0 | tt_27_nom | 0 | tt_27_nom | 1 | pass |
| ptat_pmc | — | info | 0.0651 | tt_27_nom | 0.0651 | tt_27_nom | 1 | info |
| ptat_mc_mean | — | info | 8.04 | tt_27_nom | 8.04 | tt_27_nom | 1 | info |
| ptat_area | — | info | 0.00442 | tt_27_nom | 0.00442 | tt_27_nom | 1 | info |
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.85 | ff_80_low_rhigh | -0.0842 | ss_80_high_rlow | 135 | pass |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -21.4 | sf_0_low_rhigh | 40.1 | fs_80_high_rlow | 135 | **FAIL (listed)** |
| sys_ota_vos | within 10 mV of Vref | ±10 | 0.000972 | sf_0_low_rlow | 0.0596 | ff_80_high_rhigh | 135 | pass |
| sys_headroom | — | ≥100 | 195 | fs_0_high_rlow | 421 | sf_80_nom_rhigh | 135 | pass |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | 73.4 | ss_0_low_rhigh | 85.2 | ff_80_low_rhigh | 135 | pass |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | 71.6 | fs_0_low_rhigh | 80.5 | ff_80_low_rlow | 135 | pass |
| sys_gm_vdd | — | ≥10 | 22.7 | ss_0_high_rhigh | 33.9 | ff_80_low_rlow | 135 | pass |
| sys_gm_vss | — | ≥10 | 40.8 | ff_0_high_rlow | 41.5 | ss_80_low_rhigh | 135 | pass |
| sys_rej_dc | at least 30 dB | ≥30 | 15.8 | ss_0_low_rlow | 19.7 | ff_0_high_rhigh | 135 | **FAIL (listed)** |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 20.9 | ss_80_low_rlow | 24.7 | ff_0_high_rhigh | 135 | pass |
| sys_rej_min | — | ≥0 | 0.856 | ss_0_low_rlow | 1.61 | ff_80_high_rhigh | 135 | pass |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 20.1 | ss_80_low_rlow | 24.0 | ff_0_high_rhigh | 135 | pass |
| sys_rej_vss_dc | — | ≥30 | 58.8 | ss_0_low_rhigh | 60.5 | fs_0_high_rlow | 135 | pass |
| sys_rej_vss_100k | — | ≥10 | 33.4 | ff_80_high_rhigh | 40.9 | ss_0_low | 135 | pass |
| sys_aggr_vssc | — | ≥10 | 33.6 | ff_80_high_rhigh | 41.6 | ss_0_low_rhigh | 135 | pass |
| sys_vos_unit | — | ≤65 | 48.6 | tt_27_nom | 48.6 | tt_27_nom | 1 | pass |
| sys_startup | — | ≤10 | 0.731 | tt_80_nom_rlow | 8.03 | fs_80_low_rhigh | 135 | pass |
| sys_stuck | — | ±5 | 3.32e-07 | sf_0_nom_rhigh | 0.00401 | sf_0_high_rhigh | 135 | pass |
| sys_ipair | no more than 300 nA | ≤300 | 227 | sf_0_low_rhigh | 406 | fs_80_high_rlow | 135 | **FAIL (listed)** |
| sys_area | no more than 0.015 mm² | ≤0.015 | 0.0173 | tt_27_nom | 0.0173 | tt_27_nom | 1 | **FAIL (listed)** |
| sys_iref | — | ±22 | -13.3 | sf_80_low_rhigh | 19.3 | fs_80_high_rlow | 135 | pass |
| sys_mc | — | info | 23.6 | tt_27_nom | 23.6 | tt_27_nom | 1 | info |
| sys_iota | — | info | 3.93 | sf_0_low_rhigh | 7 | fs_80_high_rlow | 135 | spread 1.78× |
| sys_gbw | — | info | 37.8 | ff_80_low_rhigh | 89.9 | ss_27_high_rlow | 135 | spread 2.38× |
| sys_pm_ota | — | info | 58.3 | ss_0_high_rhigh | 82.6 | ff_80_low_rhigh | 135 | info |

## The OTA against temperature: fixed Iref beside the PTAT reference

Controlled OTA (on the regulated rails), 1.80 V, nominal resistor; `ota`/`op` with the ideal Iref, `ota_ptat`/`op_ptat` with IREF from the reference.

| process | T (°C) | GBW, fixed Iref (kHz) | GBW, PTAT (kHz) | PM, fixed (°) | PM, PTAT (°) | OTA current, fixed (nA) | OTA current, PTAT (nA) |
|---|--:|--:|--:|--:|--:|--:|--:|
| tt | 0 | 79.9 | 73.2 | 79.0 | 79.0 | 4.98 | 4.54 |
| tt | 27 | 71.2 | 71.2 | 80.4 | 80.4 | 4.98 | 4.99 |
| tt | 80 | 55.7 | 65.5 | 82.8 | 82.7 | 4.98 | 5.86 |
| ss | 0 | 93.4 | 85.6 | 74.3 | 74.3 | 4.98 | 4.54 |
| ss | 27 | 85.7 | 85.6 | 75.5 | 75.5 | 4.99 | 4.98 |
| ss | 80 | 70.3 | 82.3 | 77.9 | 77.8 | 4.99 | 5.86 |
| ff | 0 | 56.7 | 52.0 | 85.0 | 85.0 | 4.97 | 4.54 |
| ff | 27 | 49.6 | 49.7 | 85.8 | 85.8 | 4.97 | 4.98 |
| ff | 80 | 37.7 | 44.5 | 87.4 | 87.3 | 4.97 | 5.86 |
| sf | 0 | 79.3 | 72.5 | 79.5 | 79.5 | 4.98 | 4.53 |
| sf | 27 | 70.4 | 70.4 | 80.8 | 80.8 | 4.98 | 4.98 |
| sf | 80 | 55.0 | 64.5 | 83.2 | 83.1 | 4.98 | 5.85 |
| fs | 0 | 78.6 | 72.2 | 79.0 | 79.0 | 4.98 | 4.54 |
| fs | 27 | 70.2 | 70.4 | 80.4 | 80.4 | 4.98 | 5 |
| fs | 80 | 55.1 | 65.9 | 82.8 | 82.7 | 4.98 | 5.96 |

GBW spread over these 15 points, fixed Iref: 2.48× (37.7 to 93.4 kHz).
GBW spread over these 15 points, PTAT reference: 1.92× (44.5 to 85.6 kHz).
