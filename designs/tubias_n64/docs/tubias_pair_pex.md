
# CACE Summary for tubias_pair

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 294.906 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.877 % |            ​ |          ​ |         15 % |   -0.877 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.039 mV |            ​ |          ​ |        10 mV |   0.039 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 257.565 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 294.906 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.956 nA |          any |   4.956 nA |          any |   4.956 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; brief: —; tubias: ±2 | ngspice              | sys_err              |            -2 % |   -0.877 % |            ​ |          ​ |          2 % |   -0.877 % |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 211.102 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.735 % |            ​ |          ​ |         15 % |   -0.735 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.010 mV |            ​ |          ​ |        10 mV |   0.010 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.399 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 211.102 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.963 nA |          any |   4.963 nA |          any |   4.963 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 395.660 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -2.049 % |            ​ |          ​ |         15 % |   -2.049 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.171 mV |            ​ |          ​ |        10 mV |   0.171 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 258.784 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 395.660 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.899 nA |          any |   4.899 nA |          any |   4.899 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.720 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -0.772 % |            ​ |          ​ |         15 % |   -0.772 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.011 mV |            ​ |          ​ |        10 mV |   0.011 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.283 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.720 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.961 nA |          any |   4.961 nA |          any |   4.961 nA |   Pass ✅    |
| supply: global supply (1.80 ±10% V; held as headroom ≥ 100 mV at each supply); brief: 0.9 V ±10%; tubias: 1.80 ±10% | ngspice              | supply               |          100 mV | 197.340 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; brief: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; tubias: ±15 | ngspice              | iload                |           -15 % |   -1.106 % |            ​ |          ​ |         15 % |   -1.106 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; brief: within 10 mV of Vref; tubias: ±10 | ngspice              | ota_vos              |          -10 mV |   0.028 mV |            ​ |          ​ |        10 mV |   0.028 mV |   Pass ✅    |
| ipair: regulator-pair current; brief: no more than 300 nA; tubias: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 256.632 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); brief: —; tubias: ≥100 | ngspice              | headroom             |          100 mV | 197.340 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_ctl             |             any |   4.945 nA |          any |   4.945 nA |          any |   4.945 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.061 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 75.879 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  33.700 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  32.751 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 76.629 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 72.499 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  28.304 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  32.855 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 86.373 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 80.011 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  39.831 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  32.843 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 78.856 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 78.345 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  30.076 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  32.773 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.655 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; brief: at least 45° by a loop-gain probe; tubias: ≥45 | ngspice              | pm_vss               |          45 deg | 71.436 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vdd               |           10 dB |  35.235 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; brief: —; tubias: ≥10 | ngspice              | gm_vss               |           10 dB |  32.690 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.749 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.918 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.366 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  48.969 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.393 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  15.829 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.200 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.206 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  47.836 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.058 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  19.185 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  23.442 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.167 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.087 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.548 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  16.481 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.333 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.140 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  49.934 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.054 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; brief: at least 30 dB; tubias: ≥15 | ngspice              | rej_dc               |           15 dB |  17.586 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k             |           20 dB |  22.479 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; brief: —; tubias: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.215 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; brief: —; tubias: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  54.293 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); brief: —; tubias: ≥0 | ngspice              | rej_min              |            0 dB |   2.502 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.284 mV |          any |   0.284 mV |          any |   0.284 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.155 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  51.715 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.068 mV |          any |   0.068 mV |          any |   0.068 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.348 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  47.031 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.287 mV |          any |   0.287 mV |          any |   0.287 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.684 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.387 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.137 mV |          any |   0.137 mV |          any |   0.137 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.410 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  53.899 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; brief: —; tubias: info | ngspice              | aggr_ripple          |             any |   0.268 mV |          any |   0.268 mV |          any |   0.268 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; brief: —; tubias: info | ngspice              | aggr_vddc_pp         |             any |   0.046 mV |          any |   0.046 mV |          any |   0.046 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); brief: at least 20 dB, with a clocked digital aggressor beside the block; tubias: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.671 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); brief: —; tubias: ≥10 | ngspice              | aggr_vssc            |           10 dB |  60.006 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.177 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.764 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.601 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.534 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.002 mV |            ​ |          ​ |         5 mV |   0.002 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; brief: —; tubias: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   0.762 ms |   Pass ✅    |
| stuck: start-up end state minus operating point (no stuck state); brief: —; tubias: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 70.790 kHz |          any | 70.790 kHz |          any | 70.790 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  43.479 dB |          any |  43.479 dB |          any |  43.479 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 80.437 deg |          any | 80.437 deg |          any | 80.437 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 636.436 V/ms |          any | 636.436 V/ms |          any | 636.436 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 92.286 kHz |          any | 92.286 kHz |          any | 92.286 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  47.758 dB |          any |  47.758 dB |          any |  47.758 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 74.243 deg |          any | 74.243 deg |          any | 74.243 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 830.392 V/ms |          any | 830.392 V/ms |          any | 830.392 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_ctl              |             any | 37.629 kHz |          any | 37.629 kHz |          any | 37.629 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; brief: —; tubias: info | ngspice              | gain_ctl             |             any |  34.540 dB |          any |  34.540 dB |          any |  34.540 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; brief: —; tubias: info | ngspice              | pm_ota               |             any | 87.431 deg |          any | 87.431 deg |          any | 87.431 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; brief: —; tubias: info | ngspice              | slew_ctl             |             any | 137.278 V/ms |          any | 137.278 V/ms |          any | 137.278 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   4.955 nA |          any |   4.955 nA |          any |   4.955 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 70.693 kHz |          any | 70.693 kHz |          any | 70.693 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  43.479 dB |          any |  43.479 dB |          any |  43.479 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 80.500 deg |          any | 80.500 deg |          any | 80.500 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 638.723 V/ms |          any | 638.723 V/ms |          any | 638.723 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any |   0.269 nA |          any |   0.269 nA |          any |   0.269 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any |  5.037 kHz |          any |  5.037 kHz |          any |  5.037 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  44.015 dB |          any |  44.015 dB |          any |  44.015 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 76.921 deg |          any | 76.921 deg |          any | 76.921 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 71.011 V/ms |          any | 71.011 V/ms |          any | 71.011 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | iota_fix             |             any | 221.846 nA |          any | 221.846 nA |          any | 221.846 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); brief: —; tubias: info | ngspice              | gbw_fix              |             any | 1136.740 kHz |          any | 1136.740 kHz |          any | 1136.740 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; brief: —; tubias: info | ngspice              | gain_fix             |             any |  34.578 dB |          any |  34.578 dB |          any |  34.578 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; brief: —; tubias: info | ngspice              | pm_ota_fix           |             any | 87.631 deg |          any | 87.631 deg |          any | 87.631 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; brief: —; tubias: info | ngspice              | slew_fix             |             any | 720.916 V/ms |          any | 720.916 V/ms |          any | 720.916 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; brief: —; tubias: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.349 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; brief: —; tubias: info | ngspice              | mc_mean              |             any |    7.304 % |          any |    7.304 % |          any |    7.304 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); brief: —; tubias: info | ngspice              | mc_inv               |             any |   47.405 % |          any |   47.405 % |          any |   47.405 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); brief: —; tubias: info | ngspice              | mc_shift             |             any |    9.225 % |          any |    9.225 % |          any |    9.225 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; brief: —; tubias: info | ngspice              | mc_vos               |             any |  46.608 mV |          any |  46.608 mV |          any |  46.608 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; brief: —; tubias: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  46.608 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; brief: —; tubias: info | ngspice              | mc_vos_fix           |             any |  43.921 mV |          any |  43.921 mV |          any |  43.921 mV |   Pass ✅    |
| area: regulator-pair area; brief: no more than 0.015 mm²; tubias: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |  0.015 mm² |   Pass ✅    |
| drc_magic: Magic DRC errors, drc(full), counted over the whole hierarchy of tubias_top; brief: —; tubias: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on; brief: —; tubias: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| lvs: LVS of tubias_pair, tubias_ota and tubias_top against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; brief: —; tubias: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |


## Plots
