
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `c984e2e8172ddb3d442ad115d44ba35c2d2e94241fbdae88b2b9dc45c9d58faf`; its views (every file of the design folder but docs/) sha256 `80ac1b86976c2d3664ee4e81df1b38e5557b8726cbfe310bf241ef54c61f2b7c`.
<!-- tubias provenance -->
# CACE Summary for tubias_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.274 % |            ​ |          ​ |         15 % |   -0.274 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.017 mV |            ​ |          ​ |        10 mV |   0.017 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 257.777 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 294.901 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.986 nA |          any |   4.986 nA |          any |   4.986 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; specification: —; limit: ±2 | ngspice              | sys_err              |            -2 % |   -0.274 % |            ​ |          ​ |          2 % |   -0.274 % |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.429 % |            ​ |          ​ |         15 % |   -0.429 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.003 mV |            ​ |          ​ |        10 mV |   0.003 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.623 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 210.926 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.979 nA |          any |   4.979 nA |          any |   4.979 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.349 % |            ​ |          ​ |         15 % |   -0.349 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.057 mV |            ​ |          ​ |        10 mV |   0.057 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 259.025 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 395.648 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.983 nA |          any |   4.983 nA |          any |   4.983 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.505 % |            ​ |          ​ |         15 % |   -0.505 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.002 mV |            ​ |          ​ |        10 mV |   0.002 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.478 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.565 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.975 nA |          any |   4.975 nA |          any |   4.975 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.502 % |            ​ |          ​ |         15 % |   -0.502 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.009 mV |            ​ |          ​ |        10 mV |   0.009 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.865 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.332 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.975 nA |          any |   4.975 nA |          any |   4.975 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 81.632 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 81.778 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  26.465 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  39.526 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 77.498 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 79.618 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.290 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  35.385 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 85.840 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 84.098 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  32.047 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  42.396 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 77.605 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 83.781 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.598 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.874 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.852 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 78.796 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  28.326 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  35.979 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.725 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.922 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.508 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  42.905 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.582 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  15.817 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.170 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.304 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.399 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.299 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  19.130 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  24.481 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.359 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  43.374 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.715 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  16.466 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.375 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.284 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.322 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.298 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.558 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.463 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.317 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  43.213 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.648 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.261 mV |          any |   0.261 mV |          any |   0.261 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.166 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.116 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.063 mV |          any |   0.063 mV |          any |   0.063 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.297 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.579 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.266 mV |          any |   0.266 mV |          any |   0.266 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.768 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.663 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.123 mV |          any |   0.123 mV |          any |   0.123 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.442 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.563 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.268 mV |          any |   0.268 mV |          any |   0.268 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.042 mV |          any |   0.042 mV |          any |   0.042 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.667 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.563 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.347 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.218 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.745 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.005 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.826 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   4.008 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.878 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 71.198 kHz |          any | 71.198 kHz |          any | 71.198 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 80.435 deg |          any | 80.435 deg |          any | 80.435 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 639.754 V/ms |          any | 639.754 V/ms |          any | 639.754 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 92.523 kHz |          any | 92.523 kHz |          any | 92.523 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  47.752 dB |          any |  47.752 dB |          any |  47.752 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 74.243 deg |          any | 74.243 deg |          any | 74.243 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 833.142 V/ms |          any | 833.142 V/ms |          any | 833.142 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 38.302 kHz |          any | 38.302 kHz |          any | 38.302 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  34.553 dB |          any |  34.553 dB |          any |  34.553 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 87.426 deg |          any | 87.426 deg |          any | 87.426 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 140.610 V/ms |          any | 140.610 V/ms |          any | 140.610 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   4.986 nA |          any |   4.986 nA |          any |   4.986 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 71.084 kHz |          any | 71.084 kHz |          any | 71.084 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 80.502 deg |          any | 80.502 deg |          any | 80.502 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 641.159 V/ms |          any | 641.159 V/ms |          any | 641.159 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   0.270 nA |          any |   0.270 nA |          any |   0.270 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any |  5.075 kHz |          any |  5.075 kHz |          any |  5.075 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  44.052 dB |          any |  44.052 dB |          any |  44.052 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 76.871 deg |          any | 76.871 deg |          any | 76.871 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 71.278 V/ms |          any | 71.278 V/ms |          any | 71.278 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any | 223.157 nA |          any | 223.157 nA |          any | 223.157 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 1141.110 kHz |          any | 1141.110 kHz |          any | 1141.110 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  34.572 dB |          any |  34.572 dB |          any |  34.572 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 87.637 deg |          any | 87.637 deg |          any | 87.637 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 719.683 V/ms |          any | 719.683 V/ms |          any | 719.683 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; specification: —; limit: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.743 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; specification: —; limit: info | ngspice              | mc_mean              |             any |    7.514 % |          any |    7.514 % |          any |    7.514 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); specification: —; limit: info | ngspice              | mc_inv               |             any |   47.532 % |          any |   47.532 % |          any |   47.532 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); specification: —; limit: info | ngspice              | mc_shift             |             any |   10.678 % |          any |   10.678 % |          any |   10.678 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; specification: —; limit: info | ngspice              | mc_vos               |             any |  46.710 mV |          any |  46.710 mV |          any |  46.710 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; specification: —; limit: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  46.710 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; specification: —; limit: info | ngspice              | mc_vos_fix           |             any |  45.666 mV |          any |  45.666 mV |          any |  45.666 mV |   Pass ✅    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.490 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.510 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.310 V |   Fail ❌    |
| area: regulator-pair area; specification: no more than 0.015 mm²; limit: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |
| drc_magic: Magic DRC errors, drc(full), counted on each cell the generator emits alone (tubias_pair, tubias_ota, tubias_ptat, tubias_top) and on the whole block, tubias_top_ptat, which holds them all; specification: —; limit: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on, on each cell the generator emits alone and on the whole block; specification: —; limit: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; specification: —; limit: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |


## Plots
