
# CACE Summary for tubias_pair

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 294.917 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.953 % |            ​ |          ​ |         15 % |   -0.953 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.040 mV |            ​ |          ​ |        10 mV |   0.040 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 257.574 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 294.917 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |  59.430 nA |          any |  59.430 nA |          any |  59.430 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; brief: —; tubias: ±2 | ngspice              | sys_err              |            -2 % |   -0.953 % |            ​ |          ​ |          2 % |   -0.953 % |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 211.125 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.789 % |            ​ |          ​ |         15 % |   -0.789 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.011 mV |            ​ |          ​ |        10 mV |   0.011 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.405 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 211.125 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |  59.526 nA |          any |  59.526 nA |          any |  59.526 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 395.682 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -2.184 % |            ​ |          ​ |         15 % |   -2.184 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.176 mV |            ​ |          ​ |        10 mV |   0.176 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 258.797 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 395.682 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |  58.706 nA |          any |  58.706 nA |          any |  58.706 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.750 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.846 % |            ​ |          ​ |         15 % |   -0.846 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.012 mV |            ​ |          ​ |        10 mV |   0.012 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.289 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.750 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |  59.492 nA |          any |  59.492 nA |          any |  59.492 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.349 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -1.185 % |            ​ |          ​ |         15 % |   -1.185 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.030 mV |            ​ |          ​ |        10 mV |   0.030 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.640 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.349 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |  59.291 nA |          any |  59.291 nA |          any |  59.291 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 85.374 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 84.560 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  29.625 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  46.337 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 81.982 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 82.913 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  26.062 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  42.246 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 87.928 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 86.133 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  35.081 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  49.017 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 83.261 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 85.920 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  26.928 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  46.587 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 85.723 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 82.005 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  31.444 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  43.317 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.748 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.081 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.361 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.905 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.641 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  15.829 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.174 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.203 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  38.470 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.350 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  19.184 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.850 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.157 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  42.396 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.748 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  16.479 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.395 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.135 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  38.641 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.398 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.585 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.502 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.212 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.629 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.670 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.274 mV |          any |   0.274 mV |          any |   0.274 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.354 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.633 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.068 mV |          any |   0.068 mV |          any |   0.068 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.331 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  38.046 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.275 mV |          any |   0.275 mV |          any |   0.275 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.146 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  41.979 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.133 mV |          any |   0.133 mV |          any |   0.133 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.494 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  38.177 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.268 mV |          any |   0.268 mV |          any |   0.268 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.045 mV |          any |   0.045 mV |          any |   0.045 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.731 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.412 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.616 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.716 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.544 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.329 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   3.137 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 71.715 kHz |          any | 71.715 kHz |          any | 71.715 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  43.490 dB |          any |  43.490 dB |          any |  43.490 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 79.755 deg |          any | 79.755 deg |          any | 79.755 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 613.685 V/ms |          any | 613.685 V/ms |          any | 613.685 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 93.478 kHz |          any | 93.478 kHz |          any | 93.478 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  47.775 dB |          any |  47.775 dB |          any |  47.775 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 73.566 deg |          any | 73.566 deg |          any | 73.566 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 792.472 V/ms |          any | 792.472 V/ms |          any | 792.472 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 38.123 kHz |          any | 38.123 kHz |          any | 38.123 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  34.544 dB |          any |  34.544 dB |          any |  34.544 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 86.699 deg |          any | 86.699 deg |          any | 86.699 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 119.007 V/ms |          any | 119.007 V/ms |          any | 119.007 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |  59.429 nA |          any |  59.429 nA |          any |  59.429 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 70.656 kHz |          any | 70.656 kHz |          any | 70.656 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  43.490 dB |          any |  43.490 dB |          any |  43.490 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 80.500 deg |          any | 80.500 deg |          any | 80.500 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 638.417 V/ms |          any | 638.417 V/ms |          any | 638.417 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   3.221 nA |          any |   3.221 nA |          any |   3.221 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any |  5.033 kHz |          any |  5.033 kHz |          any |  5.033 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  47.517 dB |          any |  47.517 dB |          any |  47.517 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 76.923 deg |          any | 76.923 deg |          any | 76.923 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 70.970 V/ms |          any | 70.970 V/ms |          any | 70.970 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any | 2661.060 nA |          any | 2661.060 nA |          any | 2661.060 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 1136.270 kHz |          any | 1136.270 kHz |          any | 1136.270 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  34.578 dB |          any |  34.578 dB |          any |  34.578 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 87.631 deg |          any | 87.631 deg |          any | 87.631 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 720.721 V/ms |          any | 720.721 V/ms |          any | 720.721 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; brief: —; tubias: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.571 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; brief: —; tubias: info | ngspice              | mc_mean              |             any |   13.568 % |          any |   13.568 % |          any |   13.568 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); brief: —; tubias: info | ngspice              | mc_inv               |             any |   47.665 % |          any |   47.665 % |          any |   47.665 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); brief: —; tubias: info | ngspice              | mc_shift             |             any |    9.178 % |          any |    9.178 % |          any |    9.178 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; brief: —; tubias: info | ngspice              | mc_vos               |             any |  13.851 mV |          any |  13.851 mV |          any |  13.851 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; brief: —; tubias: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  47.981 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; brief: —; tubias: info | ngspice              | mc_vos_fix           |             any |  15.873 mV |          any |  15.873 mV |          any |  15.873 mV |   Pass ✅    |
| area: regulator-pair area; brief: no more than 0.015 mm²; tubias: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top; brief: —; tubias: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; brief: —; tubias: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| lvs: LVS of tubias_pair, tubias_ota and tubias_top against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; brief: —; tubias: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |


## Plots
