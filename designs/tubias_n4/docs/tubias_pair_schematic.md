
# CACE Summary for tubias_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.364 % |            ​ |          ​ |         15 % |   -0.364 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.016 mV |            ​ |          ​ |        10 mV |   0.016 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 272.431 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.982 nA |          any |   4.982 nA |          any |   4.982 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; specification: —; limit: ±2 | ngspice              | sys_err              |            -2 % |   -0.364 % |            ​ |          ​ |          2 % |   -0.364 % |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.488 % |            ​ |          ​ |         15 % |   -0.488 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.002 mV |            ​ |          ​ |        10 mV |   0.002 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.268 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 210.936 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.976 nA |          any |   4.976 nA |          any |   4.976 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.551 % |            ​ |          ​ |         15 % |   -0.551 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.061 mV |            ​ |          ​ |        10 mV |   0.061 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 273.599 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.973 nA |          any |   4.973 nA |          any |   4.973 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.570 % |            ​ |          ​ |         15 % |   -0.570 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.001 mV |            ​ |          ​ |        10 mV |   0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.141 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.577 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.579 % |            ​ |          ​ |         15 % |   -0.579 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.009 mV |            ​ |          ​ |        10 mV |   0.009 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.481 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.359 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.569 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 83.124 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  28.184 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  43.871 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 78.067 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 81.173 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  24.494 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  39.648 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 86.406 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 85.236 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  33.952 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  46.501 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 79.201 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 84.022 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  25.142 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  44.284 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 83.632 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 80.640 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  30.049 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.683 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.727 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.254 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.357 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  42.486 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.535 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  15.818 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.246 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.201 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  44.611 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.214 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  19.132 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  24.128 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.150 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.386 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.744 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  16.468 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.526 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.127 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  41.876 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.306 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.561 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.618 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.210 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  45.591 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.518 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.293 mV |          any |   0.293 mV |          any |   0.293 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.478 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.943 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.072 mV |          any |   0.072 mV |          any |   0.072 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.347 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  45.423 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.290 mV |          any |   0.290 mV |          any |   0.290 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.399 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.688 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.142 mV |          any |   0.142 mV |          any |   0.142 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.574 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.461 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.048 mV |          any |   0.048 mV |          any |   0.048 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.808 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  46.313 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.665 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.478 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.344 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.003 mV |            ​ |          ​ |         5 mV |   0.003 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.440 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   3.540 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.708 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 71.163 kHz |          any | 71.163 kHz |          any | 71.163 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 80.400 deg |          any | 80.400 deg |          any | 80.400 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 636.062 V/ms |          any | 636.062 V/ms |          any | 636.062 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 92.499 kHz |          any | 92.499 kHz |          any | 92.499 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  47.752 dB |          any |  47.752 dB |          any |  47.752 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 74.210 deg |          any | 74.210 deg |          any | 74.210 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 828.123 V/ms |          any | 828.123 V/ms |          any | 828.123 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 38.242 kHz |          any | 38.242 kHz |          any | 38.242 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  34.551 dB |          any |  34.551 dB |          any |  34.551 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 87.385 deg |          any | 87.385 deg |          any | 87.385 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 139.212 V/ms |          any | 139.212 V/ms |          any | 139.212 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   4.982 nA |          any |   4.982 nA |          any |   4.982 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 71.026 kHz |          any | 71.026 kHz |          any | 71.026 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 80.503 deg |          any | 80.503 deg |          any | 80.503 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 640.712 V/ms |          any | 640.712 V/ms |          any | 640.712 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   0.270 nA |          any |   0.270 nA |          any |   0.270 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any |  5.070 kHz |          any |  5.070 kHz |          any |  5.070 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  44.047 dB |          any |  44.047 dB |          any |  44.047 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 76.871 deg |          any | 76.871 deg |          any | 76.871 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 71.213 V/ms |          any | 71.213 V/ms |          any | 71.213 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any | 223.046 nA |          any | 223.046 nA |          any | 223.046 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 1140.450 kHz |          any | 1140.450 kHz |          any | 1140.450 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  34.572 dB |          any |  34.572 dB |          any |  34.572 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 87.638 deg |          any | 87.638 deg |          any | 87.638 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 719.211 V/ms |          any | 719.211 V/ms |          any | 719.211 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; specification: —; limit: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.453 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; specification: —; limit: info | ngspice              | mc_mean              |             any |   24.079 % |          any |   24.079 % |          any |   24.079 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); specification: —; limit: info | ngspice              | mc_inv               |             any |   48.286 % |          any |   48.286 % |          any |   48.286 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); specification: —; limit: info | ngspice              | mc_shift             |             any |    8.774 % |          any |    8.774 % |          any |    8.774 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; specification: —; limit: info | ngspice              | mc_vos               |             any |  46.298 mV |          any |  46.298 mV |          any |  46.298 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; specification: —; limit: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  46.298 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; specification: —; limit: info | ngspice              | mc_vos_fix           |             any |  47.254 mV |          any |  47.254 mV |          any |  47.254 mV |   Pass ✅    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.490 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.510 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.310 V |   Fail ❌    |
| area: regulator-pair area; specification: no more than 0.015 mm²; limit: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top_ptat (the pair, the loads, the OTA and the PTAT reference); specification: —; limit: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; specification: —; limit: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; specification: —; limit: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |


## Plots
