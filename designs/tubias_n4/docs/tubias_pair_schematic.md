
# CACE Summary for tubias_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.964 % |            ​ |          ​ |         15 % |   -0.964 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.039 mV |            ​ |          ​ |        10 mV |   0.039 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 272.347 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.952 nA |          any |   4.952 nA |          any |   4.952 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; brief: —; tubias: ±2 | ngspice              | sys_err              |            -2 % |   -0.964 % |            ​ |          ​ |          2 % |   -0.964 % |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 211.121 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.800 % |            ​ |          ​ |         15 % |   -0.800 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.010 mV |            ​ |          ​ |        10 mV |   0.010 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.226 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 211.121 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.960 nA |          any |   4.960 nA |          any |   4.960 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -2.194 % |            ​ |          ​ |         15 % |   -2.194 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.172 mV |            ​ |          ​ |        10 mV |   0.172 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 273.362 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 395.702 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.892 nA |          any |   4.892 nA |          any |   4.892 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.746 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.857 % |            ​ |          ​ |         15 % |   -0.857 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.011 mV |            ​ |          ​ |        10 mV |   0.011 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.103 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.746 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.957 nA |          any |   4.957 nA |          any |   4.957 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.359 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -1.189 % |            ​ |          ​ |         15 % |   -1.189 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.029 mV |            ​ |          ​ |        10 mV |   0.029 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.395 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.359 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.941 nA |          any |   4.941 nA |          any |   4.941 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.510 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 83.115 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  27.840 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  43.873 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 77.801 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 81.167 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  24.181 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  39.669 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 86.457 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 85.222 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  33.559 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  46.484 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 78.929 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 84.022 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  24.767 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  44.290 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 83.551 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 80.632 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  29.775 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  40.682 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.748 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.224 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.357 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  42.461 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.518 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  15.829 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.186 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.200 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  44.672 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.182 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  19.184 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  24.159 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.150 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.272 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.725 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  16.479 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.483 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.131 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  41.899 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.279 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.585 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.595 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.210 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  45.544 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   1.503 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.294 mV |          any |   0.294 mV |          any |   0.294 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.440 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.927 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.072 mV |          any |   0.072 mV |          any |   0.072 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.285 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  45.495 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.291 mV |          any |   0.291 mV |          any |   0.291 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.421 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.588 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.143 mV |          any |   0.143 mV |          any |   0.143 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.524 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  42.496 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.049 mV |          any |   0.049 mV |          any |   0.049 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.778 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  46.277 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.994 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.005 mV |            ​ |          ​ |         5 mV |   0.005 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.529 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.007 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.440 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.007 mV |            ​ |          ​ |         5 mV |   0.007 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.708 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 70.775 kHz |          any | 70.775 kHz |          any | 70.775 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  43.479 dB |          any |  43.479 dB |          any |  43.479 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 80.399 deg |          any | 80.399 deg |          any | 80.399 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 633.613 V/ms |          any | 633.613 V/ms |          any | 633.613 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 92.280 kHz |          any | 92.280 kHz |          any | 92.280 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  47.758 dB |          any |  47.758 dB |          any |  47.758 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 74.202 deg |          any | 74.202 deg |          any | 74.202 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 826.532 V/ms |          any | 826.532 V/ms |          any | 826.532 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 37.594 kHz |          any | 37.594 kHz |          any | 37.594 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  34.539 dB |          any |  34.539 dB |          any |  34.539 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 87.395 deg |          any | 87.395 deg |          any | 87.395 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 136.094 V/ms |          any | 136.094 V/ms |          any | 136.094 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   4.952 nA |          any |   4.952 nA |          any |   4.952 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 70.650 kHz |          any | 70.650 kHz |          any | 70.650 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  43.479 dB |          any |  43.479 dB |          any |  43.479 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 80.500 deg |          any | 80.500 deg |          any | 80.500 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 638.315 V/ms |          any | 638.315 V/ms |          any | 638.315 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   0.268 nA |          any |   0.268 nA |          any |   0.268 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any |  5.033 kHz |          any |  5.033 kHz |          any |  5.033 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  44.011 dB |          any |  44.011 dB |          any |  44.011 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 76.920 deg |          any | 76.920 deg |          any | 76.920 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 70.953 V/ms |          any | 70.953 V/ms |          any | 70.953 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any | 221.769 nA |          any | 221.769 nA |          any | 221.769 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 1136.190 kHz |          any | 1136.190 kHz |          any | 1136.190 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  34.577 dB |          any |  34.577 dB |          any |  34.577 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 87.632 deg |          any | 87.632 deg |          any | 87.632 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 720.461 V/ms |          any | 720.461 V/ms |          any | 720.461 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; brief: —; tubias: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.454 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; brief: —; tubias: info | ngspice              | mc_mean              |             any |   24.084 % |          any |   24.084 % |          any |   24.084 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); brief: —; tubias: info | ngspice              | mc_inv               |             any |   48.303 % |          any |   48.303 % |          any |   48.303 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); brief: —; tubias: info | ngspice              | mc_shift             |             any |    8.128 % |          any |    8.128 % |          any |    8.128 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; brief: —; tubias: info | ngspice              | mc_vos               |             any |  46.242 mV |          any |  46.242 mV |          any |  46.242 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; brief: —; tubias: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  46.242 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; brief: —; tubias: info | ngspice              | mc_vos_fix           |             any |  47.229 mV |          any |  47.229 mV |          any |  47.229 mV |   Pass ✅    |
| area: regulator-pair area; brief: no more than 0.015 mm²; tubias: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top; brief: —; tubias: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; brief: —; tubias: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| lvs: LVS of tubias_pair, tubias_ota and tubias_top against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; brief: —; tubias: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |


## Plots
