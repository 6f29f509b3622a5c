
# CACE Summary for tubias_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.364 % |            ​ |          ​ |         15 % |   -0.364 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.016 mV |            ​ |          ​ |        10 mV |   0.016 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 272.431 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.982 nA |          any |   4.982 nA |          any |   4.982 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; brief: —; tubias: ±2 | ngspice              | sys_err              |            -2 % |   -0.364 % |            ​ |          ​ |          2 % |   -0.364 % |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 210.936 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.488 % |            ​ |          ​ |         15 % |   -0.488 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.002 mV |            ​ |          ​ |        10 mV |   0.002 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.268 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 210.936 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.976 nA |          any |   4.976 nA |          any |   4.976 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.551 % |            ​ |          ​ |         15 % |   -0.551 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.061 mV |            ​ |          ​ |        10 mV |   0.061 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 273.599 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.973 nA |          any |   4.973 nA |          any |   4.973 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.577 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.570 % |            ​ |          ​ |         15 % |   -0.570 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.001 mV |            ​ |          ​ |        10 mV |   0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.141 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.577 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.359 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.579 % |            ​ |          ​ |         15 % |   -0.579 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.009 mV |            ​ |          ​ |        10 mV |   0.009 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.481 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.359 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.971 nA |          any |   4.971 nA |          any |   4.971 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.569 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 83.124 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  28.184 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  43.871 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 78.067 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 81.173 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  24.494 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  39.648 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 86.406 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 85.236 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  33.952 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  46.501 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 79.201 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 84.022 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  25.142 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  44.284 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 83.632 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 80.640 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  30.049 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  40.683 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.727 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.254 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.357 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  42.486 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.535 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  15.818 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.246 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.201 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  44.611 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.214 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  19.132 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  24.128 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.150 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.386 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.744 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  16.468 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.526 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.127 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  41.876 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.306 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.561 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.618 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.210 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  45.591 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.518 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.293 mV |          any |   0.293 mV |          any |   0.293 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.478 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.943 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.072 mV |          any |   0.072 mV |          any |   0.072 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.347 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  45.423 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.290 mV |          any |   0.290 mV |          any |   0.290 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.399 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.688 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.142 mV |          any |   0.142 mV |          any |   0.142 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.574 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.461 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.048 mV |          any |   0.048 mV |          any |   0.048 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.808 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  46.313 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.665 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.478 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.344 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.003 mV |            ​ |          ​ |         5 mV |   0.003 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.440 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   3.540 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.708 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 71.163 kHz |          any | 71.163 kHz |          any | 71.163 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  43.474 dB |          any |  43.474 dB |          any |  43.474 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 80.400 deg |          any | 80.400 deg |          any | 80.400 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 636.082 V/ms |          any | 636.082 V/ms |          any | 636.082 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 92.499 kHz |          any | 92.499 kHz |          any | 92.499 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  47.752 dB |          any |  47.752 dB |          any |  47.752 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 74.210 deg |          any | 74.210 deg |          any | 74.210 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 828.072 V/ms |          any | 828.072 V/ms |          any | 828.072 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 38.242 kHz |          any | 38.242 kHz |          any | 38.242 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  34.551 dB |          any |  34.551 dB |          any |  34.551 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 87.385 deg |          any | 87.385 deg |          any | 87.385 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 139.210 V/ms |          any | 139.210 V/ms |          any | 139.210 V/ms |   Pass ✅    |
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
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; brief: —; tubias: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.452 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; brief: —; tubias: info | ngspice              | mc_mean              |             any |   24.078 % |          any |   24.078 % |          any |   24.078 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); brief: —; tubias: info | ngspice              | mc_inv               |             any |   48.288 % |          any |   48.288 % |          any |   48.288 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); brief: —; tubias: info | ngspice              | mc_shift             |             any |    8.779 % |          any |    8.779 % |          any |    8.779 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; brief: —; tubias: info | ngspice              | mc_vos               |             any |  46.267 mV |          any |  46.267 mV |          any |  46.267 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; brief: —; tubias: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  46.267 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; brief: —; tubias: info | ngspice              | mc_vos_fix           |             any |  47.254 mV |          any |  47.254 mV |          any |  47.254 mV |   Pass ✅    |
| area: regulator-pair area; brief: no more than 0.015 mm²; tubias: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top_ptat (the pair, the loads, the OTA and the PTAT reference); brief: —; tubias: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; brief: —; tubias: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; brief: —; tubias: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |


## Plots
