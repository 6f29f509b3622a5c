# tubias_n4: the PTAT reference `tubias_ptat`, and the block fed by it

Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `899b12823427aee0c915e19857feac61e951488bc6a76b17a5695aa48a7674ba`; its views (every file of the design folder but docs/) sha256 `aadd30b42fefe2abf1683ad37bbd6ad804c82826baf0d2079a3c46b5230250de`.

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
| sys_iload | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.276 | -0.276 | -0.652 at ff_0_low_rhigh | -0.00584 at ss_80_high_rlow | -0.657 at ff_80_low_rhigh | -0.0285 at ss_80_high_rlow | — | — | pass |
| sys_iload27 | within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | ±15 | -0.202 | -0.201 | -21.4 at sf_0_low_rhigh | 40.3 at fs_80_high_rlow | -21.4 at sf_0_low_rhigh | 40.2 at fs_80_high_rlow | 9.87 ± 26.0 (`mc_ptat`, 200 runs) | — | **unmet** (listed: 41.36 % at fs_80_high_rlow) |
| sys_ota_vos | within 10 mV of Vref | ±10 | 0.0132 | 0.0132 | -0.000837 at sf_0_low_rlow | 0.0466 at ff_80_high_rhigh | -0.000829 at sf_0_low_rlow | 0.0464 at ff_80_high_rhigh | -1.99 ± 46.9 (`mc_ptat`, 200 runs) | — | pass |
| sys_headroom | — | ≥100 | 295 | 295 | 195 at fs_0_high_rlow | 421 at sf_80_nom_rhigh | 195 at fs_0_high_rlow | 421 at sf_80_nom_rhigh | — | — | pass |
| sys_pm_vdd | at least 45° by a loop-gain probe | ≥45 | 77.9 | 75.3 | 71.8 at sf_0_high_rhigh | 83.8 at ff_80_low_rhigh | 68.0 at ss_0_nom_rhigh | 82.7 at ff_80_low_rhigh | — | — | pass |
| sys_pm_vss | at least 45° by a loop-gain probe | ≥45 | 80.4 | 71.3 | 77.3 at fs_0_low_rhigh | 83.4 at sf_80_high | 67.0 at fs_0_low_rhigh | 76.7 at ff_80_low_rlow | — | — | pass |
| sys_gm_vdd | — | ≥10 | 24.5 | 23.0 | 21.2 at ss_0_nom_rhigh | 30.1 at ff_80_low_rhigh | 19.5 at sf_0_high_rhigh | 29.1 at ff_80_low_rlow | — | — | pass |
| sys_gm_vss | — | ≥10 | 36.6 | 23.4 | 32.5 at ss_0_low_rhigh | 40.5 at sf_80_high_rlow | 23.1 at ff_0_high_rlow | 23.8 at ss_80_low_rhigh | — | — | pass |
| sys_rej_dc | at least 30 dB | ≥30 | 17.7 | 17.7 | 15.8 at ss_0_low_rlow | 19.7 at ff_0_high_rhigh | 15.8 at ss_0_low_rlow | 19.7 at ff_0_high_rhigh | — | — | **unmet** (listed: 15.77 dB at ss_0_low_rlow) |
| sys_rej_100k | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 24.1 | 23.8 | 22.0 at ss_80_low_rlow | 25.7 at ff_0_high_rhigh | 21.8 at ss_80_low_rlow | 25.5 at ff_0_high_rhigh | — | — | pass |
| sys_rej_min | — | ≥0 | 1.45 | 1.24 | 1.08 at ss_0_low_rlow | 1.72 at ff_80_high_rhigh | 0.743 at ss_0_low_rlow | 1.61 at ff_80_high_rhigh | — | — | pass |
| sys_rej_aggr | at least 20 dB, with a clocked digital aggressor beside the block | ≥20 | 23.3 | 23.0 | 21.1 at ss_80_low_rlow | 25.2 at ff_0_high_rhigh | 20.9 at ss_80_low_rlow | 24.8 at ff_0_high_rhigh | — | — | pass |
| sys_rej_vss_dc | — | ≥30 | 59.9 | 59.9 | 58.9 at ss_0_low_rhigh | 60.6 at fs_0_high_rlow | 58.9 at ss_0_low_rhigh | 60.6 at fs_0_high_rlow | — | — | pass |
| sys_rej_vss_100k | — | ≥10 | 42.2 | 37.2 | 38.5 at sf_80_low_rhigh | 46.0 at fs_0_high_rlow | 33.2 at ff_80_high_rhigh | 40.4 at ss_0_low_rhigh | — | — | pass |
| sys_aggr_vssc | — | ≥10 | 42.6 | 37.4 | 39.0 at sf_80_low_rhigh | 46.6 at fs_0_nom_rlow | 33.4 at ff_80_high_rhigh | 41.1 at ss_0_low_rhigh | — | — | pass |
| sys_vos_unit | — | ≤65 | 46.9 | 43.8 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | pass |
| sys_startup | — | ≤10 | 0.641 | 0.706 | 0.441 at ss_80_high_rlow | 5.55 at fs_80_low_rhigh | 0.492 at tt_80_nom_rlow | 5.67 at fs_80_low_rhigh | — | — | pass |
| sys_stuck | — | ±5 | 0.00115 | 0.00111 | 4.66e-05 at fs_0_low_rlow | 0.00229 at ff_0_high_rhigh | 4.86e-05 at tt_0_low_rhigh | 0.00212 at ff_0_high_rhigh | — | — | pass |
| sys_stuck_ref | — | ±50 | 0.0746 | 0.0744 | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | — | — | pass |
| sys_ipair | no more than 300 nA | ≤300 | 289 | 289 | 227 at sf_0_low_rhigh | 407 at fs_80_high_rlow | 227 at sf_0_low_rhigh | 407 at fs_80_high_rlow | — | — | **unmet** (listed: 427.0 nA at fs_80_high_rlow) |
| sys_area | no more than 0.015 mm² | ≤0.015 | 0.0172 | 0.0172 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | — | — | **unmet** (listed: 0.020710 mm² at layout) |
| sys_iref | — | ±22 | 0.0746 | 0.0744 | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | -13.3 at sf_80_low_rhigh | 19.3 at fs_80_high_rlow | — | — | pass |
| sys_mc | — | info | 23.7 | 26.1 | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | one corner (tt_27_nom) | the row is this Monte Carlo's figure (200 runs, seed 12) | — | info |
| sys_iota | — | info | 4.99 | 4.99 | 3.93 at sf_0_low_rhigh | 7.01 at fs_80_high_rlow | 3.93 at sf_0_low_rhigh | 7.01 at fs_80_high_rlow | — | — | spread 1.78× |
| sys_gbw | — | info | 71.3 | 67.1 | 38.3 at ff_80_low_rhigh | 101 at ss_27_high_rlow | 37.9 at ff_80_low_rhigh | 89.9 at ss_27_high_rlow | — | — | spread 2.63× / spread 2.37× |
| sys_pm_ota | — | info | 80.4 | 68.5 | 74.2 at ss_0_low_rhigh | 87.4 at ff_80_low_rhigh | 58.3 at ss_0_high_rhigh | 82.6 at ff_80_low_rhigh | — | — | info |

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
| tt | 0 | 79.9 | 73.3 | 79.0 | 79.1 | 4.98 | 4.54 |
| tt | 27 | 71.2 | 71.3 | 80.4 | 80.4 | 4.99 | 4.99 |
| tt | 80 | 55.8 | 65.6 | 82.8 | 82.7 | 4.99 | 5.86 |
| ss | 0 | 93.5 | 85.6 | 74.3 | 74.3 | 4.99 | 4.54 |
| ss | 27 | 85.7 | 85.7 | 75.5 | 75.5 | 4.99 | 4.99 |
| ss | 80 | 70.4 | 82.4 | 77.9 | 77.8 | 4.99 | 5.86 |
| ff | 0 | 56.8 | 52.0 | 85.0 | 85.0 | 4.98 | 4.54 |
| ff | 27 | 49.7 | 49.8 | 85.9 | 85.9 | 4.98 | 4.99 |
| ff | 80 | 37.8 | 44.6 | 87.4 | 87.4 | 4.98 | 5.88 |
| sf | 0 | 79.3 | 72.5 | 79.5 | 79.6 | 4.98 | 4.53 |
| sf | 27 | 70.5 | 70.4 | 80.9 | 80.9 | 4.99 | 4.98 |
| sf | 80 | 55.0 | 64.6 | 83.2 | 83.1 | 4.98 | 5.85 |
| fs | 0 | 78.7 | 72.2 | 79.0 | 79.0 | 4.98 | 4.55 |
| fs | 27 | 70.2 | 70.4 | 80.4 | 80.4 | 4.99 | 5 |
| fs | 80 | 55.2 | 65.9 | 82.8 | 82.7 | 4.99 | 5.97 |

GBW spread over these 15 points, fixed Iref: 2.47× (37.8 to 93.5 kHz).
GBW spread over these 15 points, PTAT reference: 1.92× (44.6 to 85.7 kHz).

