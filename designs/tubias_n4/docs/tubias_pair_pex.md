
# CACE Summary for tubias_pair

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.365 % |            ​ |          ​ |         15 % |   -0.365 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.016 mV |            ​ |          ​ |        10 mV |   0.016 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 272.431 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.982 nA |          any |   4.982 nA |          any |   4.982 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; specification: —; limit: ±2 | ngspice              | sys_err              |            -2 % |   -0.365 % |            ​ |          ​ |          2 % |   -0.365 % |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.489 % |            ​ |          ​ |         15 % |   -0.489 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.002 mV |            ​ |          ​ |        10 mV |   0.002 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.268 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 210.936 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.976 nA |          any |   4.976 nA |          any |   4.976 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.552 % |            ​ |          ​ |         15 % |   -0.552 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.061 mV |            ​ |          ​ |        10 mV |   0.061 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 273.599 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.973 nA |          any |   4.973 nA |          any |   4.973 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.571 % |            ​ |          ​ |         15 % |   -0.571 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.001 mV |            ​ |          ​ |        10 mV |   0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.141 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.578 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.579 % |            ​ |          ​ |         15 % |   -0.579 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.009 mV |            ​ |          ​ |        10 mV |   0.009 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.481 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.360 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 79.862 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 76.009 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  27.140 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  41.057 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 73.584 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 72.493 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.113 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  41.176 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 85.182 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 80.271 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  33.485 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  41.230 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 75.663 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 77.738 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.784 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  41.024 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 81.058 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 71.721 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  29.198 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.987 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.727 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.005 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.356 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  37.498 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.281 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  15.818 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.041 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.200 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.568 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   0.859 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  19.132 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.970 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.150 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  33.385 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.604 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  16.468 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.267 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.127 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  37.971 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   0.972 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.561 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.411 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.209 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.572 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.287 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.305 mV |          any |   0.305 mV |          any |   0.305 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.144 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  37.695 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.075 mV |          any |   0.075 mV |          any |   0.075 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.097 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.799 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.301 mV |          any |   0.301 mV |          any |   0.301 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.113 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  33.594 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.149 mV |          any |   0.149 mV |          any |   0.149 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.247 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  38.236 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.051 mV |          any |   0.051 mV |          any |   0.051 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.517 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.616 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.738 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.590 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.460 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.003 mV |            ​ |          ​ |         5 mV |   0.003 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.537 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   3.716 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.789 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 71.141 kHz |          any | 71.141 kHz |          any | 71.141 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 80.409 deg |          any | 80.409 deg |          any | 80.409 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 635.814 V/ms |          any | 635.814 V/ms |          any | 635.814 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 92.476 kHz |          any | 92.476 kHz |          any | 92.476 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  47.752 dB |          any |  47.752 dB |          any |  47.752 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 74.225 deg |          any | 74.225 deg |          any | 74.225 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 827.789 V/ms |          any | 827.789 V/ms |          any | 827.789 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 38.233 kHz |          any | 38.233 kHz |          any | 38.233 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  34.551 dB |          any |  34.551 dB |          any |  34.551 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 87.387 deg |          any | 87.387 deg |          any | 87.387 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 139.233 V/ms |          any | 139.233 V/ms |          any | 139.233 V/ms |   Pass ✅    |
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
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; specification: —; limit: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.454 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; specification: —; limit: info | ngspice              | mc_mean              |             any |   23.500 % |          any |   23.500 % |          any |   23.500 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); specification: —; limit: info | ngspice              | mc_inv               |             any |   46.835 % |          any |   46.835 % |          any |   46.835 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); specification: —; limit: info | ngspice              | mc_shift             |             any |   12.287 % |          any |   12.287 % |          any |   12.287 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; specification: —; limit: info | ngspice              | mc_vos               |             any |  45.708 mV |          any |  45.708 mV |          any |  45.708 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; specification: —; limit: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  45.708 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; specification: —; limit: info | ngspice              | mc_vos_fix           |             any |  45.289 mV |          any |  45.289 mV |          any |  45.289 mV |   Pass ✅    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.490 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.510 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.310 V |   Fail ❌    |
| area: regulator-pair area; specification: no more than 0.015 mm²; limit: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |  0.013 mm² |   Pass ✅    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top_ptat (the pair, the loads, the OTA and the PTAT reference); specification: —; limit: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; specification: —; limit: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; specification: —; limit: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |


## Plots
