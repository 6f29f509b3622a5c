
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `ec17b3137186d9f5d763f3e68d297069c7bbb81c6779fb50709e098333e64f9e`; its views (every file of the design folder but docs/) sha256 `d0f84fd1c5467d6c8e8ec10490f12d131f097de6367ffbe0af1abaa01c334d7e`.
<!-- tubias provenance -->
# CACE Summary for tubias_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.265 % |            ​ |          ​ |         15 % |   -0.265 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.014 mV |            ​ |          ​ |        10 mV |   0.014 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 257.787 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 294.917 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |  59.841 nA |          any |  59.841 nA |          any |  59.841 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; specification: —; limit: ±2 | ngspice              | sys_err              |            -2 % |   -0.265 % |            ​ |          ​ |          2 % |   -0.265 % |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.432 % |            ​ |          ​ |         15 % |   -0.432 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.001 mV |            ​ |          ​ |        10 mV |   0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.630 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 210.913 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |  59.741 nA |          any |  59.741 nA |          any |  59.741 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.302 % |            ​ |          ​ |         15 % |   -0.302 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.050 mV |            ​ |          ​ |        10 mV |   0.050 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 259.039 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 395.671 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |  59.820 nA |          any |  59.820 nA |          any |  59.820 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.504 % |            ​ |          ​ |         15 % |   -0.504 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.000 mV |            ​ |          ​ |        10 mV |   0.000 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.485 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.550 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |  59.698 nA |          any |  59.698 nA |          any |  59.698 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.483 % |            ​ |          ​ |         15 % |   -0.483 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.007 mV |            ​ |          ​ |        10 mV |   0.007 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.872 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.348 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |  59.710 nA |          any |  59.710 nA |          any |  59.710 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.063 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 81.933 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  26.641 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  39.623 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 78.068 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 79.781 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.516 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  35.534 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 86.074 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 84.247 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  32.118 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  42.501 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 78.282 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 84.009 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.831 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.934 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 83.190 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 78.938 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  28.534 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  36.081 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.726 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.996 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.502 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.633 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.696 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  15.817 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.113 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.302 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  38.361 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.377 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  19.131 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  24.702 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.347 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  41.571 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.854 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  16.468 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.325 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.282 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  38.404 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.363 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.559 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.411 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.314 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.545 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   2.726 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.257 mV |          any |   0.257 mV |          any |   0.257 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.259 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.232 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.062 mV |          any |   0.062 mV |          any |   0.062 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.254 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  37.847 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.260 mV |          any |   0.260 mV |          any |   0.260 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  24.000 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  41.078 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.123 mV |          any |   0.123 mV |          any |   0.123 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.402 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  37.905 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.042 mV |          any |   0.042 mV |          any |   0.042 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.632 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.212 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.688 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.739 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.145 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.979 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   3.200 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   5.409 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.950 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 72.141 kHz |          any | 72.141 kHz |          any | 72.141 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  43.485 dB |          any |  43.485 dB |          any |  43.485 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 79.802 deg |          any | 79.802 deg |          any | 79.802 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 620.997 V/ms |          any | 620.997 V/ms |          any | 620.997 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 93.711 kHz |          any | 93.711 kHz |          any | 93.711 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  47.768 dB |          any |  47.768 dB |          any |  47.768 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 73.614 deg |          any | 73.614 deg |          any | 73.614 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 799.856 V/ms |          any | 799.856 V/ms |          any | 799.856 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 38.842 kHz |          any | 38.842 kHz |          any | 38.842 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  34.558 dB |          any |  34.558 dB |          any |  34.558 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 86.736 deg |          any | 86.736 deg |          any | 86.736 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 125.945 V/ms |          any | 125.945 V/ms |          any | 125.945 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |  59.837 nA |          any |  59.837 nA |          any |  59.837 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 71.084 kHz |          any | 71.084 kHz |          any | 71.084 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  43.485 dB |          any |  43.485 dB |          any |  43.485 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 80.503 deg |          any | 80.503 deg |          any | 80.503 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 641.113 V/ms |          any | 641.113 V/ms |          any | 641.113 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   3.237 nA |          any |   3.237 nA |          any |   3.237 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any |  5.075 kHz |          any |  5.075 kHz |          any |  5.075 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  47.522 dB |          any |  47.522 dB |          any |  47.522 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 76.867 deg |          any | 76.867 deg |          any | 76.867 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 71.263 V/ms |          any | 71.263 V/ms |          any | 71.263 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any | 2678.400 nA |          any | 2678.400 nA |          any | 2678.400 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 1141.100 kHz |          any | 1141.100 kHz |          any | 1141.100 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  34.572 dB |          any |  34.572 dB |          any |  34.572 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 87.638 deg |          any | 87.638 deg |          any | 87.638 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 719.321 V/ms |          any | 719.321 V/ms |          any | 719.321 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; specification: —; limit: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.193 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; specification: —; limit: info | ngspice              | mc_mean              |             any |   11.938 % |          any |   11.938 % |          any |   11.938 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); specification: —; limit: info | ngspice              | mc_inv               |             any |   48.695 % |          any |   48.695 % |          any |   48.695 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); specification: —; limit: info | ngspice              | mc_shift             |             any |    9.402 % |          any |    9.402 % |          any |    9.402 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; specification: —; limit: info | ngspice              | mc_vos               |             any |  11.782 mV |          any |  11.782 mV |          any |  11.782 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; specification: —; limit: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  40.814 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; specification: —; limit: info | ngspice              | mc_vos_fix           |             any |  14.146 mV |          any |  14.146 mV |          any |  14.146 mV |   Pass ✅    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.490 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.510 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.310 V |   Fail ❌    |
| area: regulator-pair area; specification: no more than 0.015 mm²; limit: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |
| drc_magic: Magic DRC errors, drc(full), counted on each cell the generator emits alone (tubias_pair, tubias_ota, tubias_ptat, tubias_top) and on the whole block, tubias_top_ptat, which holds them all; specification: —; limit: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on, on each cell the generator emits alone and on the whole block; specification: —; limit: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; specification: —; limit: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |


## Plots
