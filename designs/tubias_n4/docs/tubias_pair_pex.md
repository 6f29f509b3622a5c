
# CACE Summary for tubias_pair

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.365 % |            ​ |          ​ |         15 % |   -0.365 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.016 mV |            ​ |          ​ |        10 mV |   0.016 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 272.431 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.982 nA |          any |   4.982 nA |          any |   4.982 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; brief: —; tubias: ±2 | ngspice              | sys_err              |            -2 % |   -0.365 % |            ​ |          ​ |          2 % |   -0.365 % |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 210.936 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.489 % |            ​ |          ​ |         15 % |   -0.489 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.002 mV |            ​ |          ​ |        10 mV |   0.002 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.268 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 210.936 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.976 nA |          any |   4.976 nA |          any |   4.976 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.552 % |            ​ |          ​ |         15 % |   -0.552 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.061 mV |            ​ |          ​ |        10 mV |   0.061 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 273.599 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.973 nA |          any |   4.973 nA |          any |   4.973 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.578 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.571 % |            ​ |          ​ |         15 % |   -0.571 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.001 mV |            ​ |          ​ |        10 mV |   0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.141 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.578 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.360 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.579 % |            ​ |          ​ |         15 % |   -0.579 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.009 mV |            ​ |          ​ |        10 mV |   0.009 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.481 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.360 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 79.862 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 76.009 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  27.140 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  41.057 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 73.584 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 72.493 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.113 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  41.176 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 85.182 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 80.271 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  33.485 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  41.230 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 75.663 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 77.738 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.784 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  41.024 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 81.058 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 71.721 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  29.198 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  40.987 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.727 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.005 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.356 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  37.498 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.281 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  15.818 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.041 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.200 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.568 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   0.859 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  19.132 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.970 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.150 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  33.385 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.604 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  16.468 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.267 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.127 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  37.971 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   0.972 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.561 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.411 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.209 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.572 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.287 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.305 mV |          any |   0.305 mV |          any |   0.305 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.144 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  37.695 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.075 mV |          any |   0.075 mV |          any |   0.075 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.097 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.799 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.301 mV |          any |   0.301 mV |          any |   0.301 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.113 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  33.594 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.149 mV |          any |   0.149 mV |          any |   0.149 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.247 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  38.236 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.051 mV |          any |   0.051 mV |          any |   0.051 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.517 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.616 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.710 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.590 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.460 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.003 mV |            ​ |          ​ |         5 mV |   0.003 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.537 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   3.716 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.793 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 71.141 kHz |          any | 71.141 kHz |          any | 71.141 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 80.409 deg |          any | 80.409 deg |          any | 80.409 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 635.778 V/ms |          any | 635.778 V/ms |          any | 635.778 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 92.476 kHz |          any | 92.476 kHz |          any | 92.476 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  47.752 dB |          any |  47.752 dB |          any |  47.752 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 74.225 deg |          any | 74.225 deg |          any | 74.225 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 827.729 V/ms |          any | 827.729 V/ms |          any | 827.729 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 38.233 kHz |          any | 38.233 kHz |          any | 38.233 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  34.551 dB |          any |  34.551 dB |          any |  34.551 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 87.387 deg |          any | 87.387 deg |          any | 87.387 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 139.232 V/ms |          any | 139.232 V/ms |          any | 139.232 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   4.982 nA |          any |   4.982 nA |          any |   4.982 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 71.026 kHz |          any | 71.026 kHz |          any | 71.026 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 80.503 deg |          any | 80.503 deg |          any | 80.503 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 640.718 V/ms |          any | 640.718 V/ms |          any | 640.718 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   0.270 nA |          any |   0.270 nA |          any |   0.270 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any |  5.070 kHz |          any |  5.070 kHz |          any |  5.070 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  44.047 dB |          any |  44.047 dB |          any |  44.047 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 76.871 deg |          any | 76.871 deg |          any | 76.871 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 71.213 V/ms |          any | 71.213 V/ms |          any | 71.213 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any | 223.046 nA |          any | 223.046 nA |          any | 223.046 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 1140.450 kHz |          any | 1140.450 kHz |          any | 1140.450 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  34.572 dB |          any |  34.572 dB |          any |  34.572 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 87.638 deg |          any | 87.638 deg |          any | 87.638 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 719.230 V/ms |          any | 719.230 V/ms |          any | 719.230 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; brief: —; tubias: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.454 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; brief: —; tubias: info | ngspice              | mc_mean              |             any |   23.500 % |          any |   23.500 % |          any |   23.500 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); brief: —; tubias: info | ngspice              | mc_inv               |             any |   46.835 % |          any |   46.835 % |          any |   46.835 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); brief: —; tubias: info | ngspice              | mc_shift             |             any |   12.287 % |          any |   12.287 % |          any |   12.287 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; brief: —; tubias: info | ngspice              | mc_vos               |             any |  45.708 mV |          any |  45.708 mV |          any |  45.708 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; brief: —; tubias: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  45.708 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; brief: —; tubias: info | ngspice              | mc_vos_fix           |             any |  45.289 mV |          any |  45.289 mV |          any |  45.289 mV |   Pass ✅    |
| area: regulator-pair area; brief: no more than 0.015 mm²; tubias: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |  0.013 mm² |   Pass ✅    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top_ptat (the pair, the loads, the OTA and the PTAT reference); brief: —; tubias: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; brief: —; tubias: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; brief: —; tubias: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |


## Plots
