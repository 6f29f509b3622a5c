
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `899b12823427aee0c915e19857feac61e951488bc6a76b17a5695aa48a7674ba`; its views (every file of the design folder but docs/) sha256 `aadd30b42fefe2abf1683ad37bbd6ad804c82826baf0d2079a3c46b5230250de`.
<!-- tubias provenance -->
# CACE Summary for tubias_pair

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.277 % |            ​ |          ​ |         15 % |   -0.277 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.013 mV |            ​ |          ​ |        10 mV |   0.013 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 272.663 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 294.930 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.986 nA |          any |   4.986 nA |          any |   4.986 nA |   Pass ✅    |
| sys_err: load-inverter current at typical, no mismatch: the regulator's systematic error against Iref; specification: —; limit: ±2 | ngspice              | sys_err              |            -2 % |   -0.277 % |            ​ |          ​ |          2 % |   -0.277 % |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.444 % |            ​ |          ​ |         15 % |   -0.444 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.001 mV |            ​ |          ​ |        10 mV |   0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.504 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 210.910 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.978 nA |          any |   4.978 nA |          any |   4.978 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.315 % |            ​ |          ​ |         15 % |   -0.315 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.047 mV |            ​ |          ​ |        10 mV |   0.047 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 273.886 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 395.690 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.984 nA |          any |   4.984 nA |          any |   4.984 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.516 % |            ​ |          ​ |         15 % |   -0.516 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |  -0.001 mV |            ​ |          ​ |        10 mV |  -0.001 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.350 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.546 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.974 nA |          any |   4.974 nA |          any |   4.974 nA |   Pass ✅    |
| iload: load-inverter current, mean of the N loads, deviation from the design value Iref; specification: within ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C; limit: ±15 | ngspice              | iload                |           -15 % |   -0.490 % |            ​ |          ​ |         15 % |   -0.490 % |   Pass ✅    |
| ota_vos: OTA output DC minus Vref, unity gain; specification: within 10 mV of Vref; limit: ±10 | ngspice              | ota_vos              |          -10 mV |   0.006 mV |            ​ |          ​ |        10 mV |   0.006 mV |   Pass ✅    |
| ipair: regulator-pair current; specification: no more than 300 nA; limit: ≤300 | ngspice              | ipair                |               ​ |          ​ |            ​ |          ​ |       300 nA | 271.731 nA |   Pass ✅    |
| headroom: pass-device headroom, min(VDD − VDDctrl, VSSctrl); specification: —; limit: ≥100 | ngspice              | headroom             |          100 mV | 197.359 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iota_ctl: OTA supply current, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_ctl             |             any |   4.976 nA |          any |   4.976 nA |          any |   4.976 nA |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 75.491 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 71.612 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  23.101 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.342 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 68.575 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 68.314 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  19.898 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.492 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 82.730 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 76.610 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  29.049 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.522 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 69.019 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 74.151 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  19.732 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.261 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vdd: phase margin, VDDctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vdd               |          45 deg | 77.900 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| pm_vss: phase margin, VSSctrl loop; specification: at least 45° by a loop-gain probe; limit: ≥45 | ngspice              | pm_vss               |          45 deg | 67.651 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vdd: gain margin, VDDctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vdd               |           10 dB |  25.307 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| gm_vss: gain margin, VSSctrl loop; specification: —; limit: ≥10 | ngspice              | gm_vss               |           10 dB |  40.305 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.726 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.835 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.498 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  37.187 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.225 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  15.818 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  22.869 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.301 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  40.077 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   0.743 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  19.131 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  24.804 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.338 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  33.205 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.596 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  16.468 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.097 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.280 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  37.666 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   0.808 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_dc: VDDctrl rejection of the global rail at DC; specification: at least 30 dB; limit: ≥30 | ngspice              | rej_dc               |           30 dB |  17.560 dB |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| rej_100k: VDDctrl rejection of the global rail at 100 kHz; specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k             |           20 dB |  23.242 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_dc: VSSctrl rejection of the global rail at DC; specification: —; limit: ≥30 | ngspice              | rej_vss_dc           |           30 dB |  63.313 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_vss_100k: VSSctrl rejection of the global rail at 100 kHz; specification: —; limit: ≥10 | ngspice              | rej_vss_100k         |           10 dB |  39.126 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| rej_min: VDDctrl rejection, minimum from 1 Hz to 10 MHz (no peaking); specification: —; limit: ≥0 | ngspice              | rej_min              |            0 dB |   1.234 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.703 mV |          any |   1.703 mV |          any |   1.703 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.288 mV |          any |   0.288 mV |          any |   0.288 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.958 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  37.353 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.392 mV |          any |   0.392 mV |          any |   0.392 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.071 mV |          any |   0.071 mV |          any |   0.071 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  21.906 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  40.291 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   1.739 mV |          any |   1.739 mV |          any |   1.739 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.285 mV |          any |   0.285 mV |          any |   0.285 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  23.935 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  33.388 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.792 mV |          any |   0.792 mV |          any |   0.792 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.139 mV |          any |   0.139 mV |          any |   0.139 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.050 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  37.880 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_ripple: global-rail ripple the clocked aggressor causes, peak to peak; specification: —; limit: info | ngspice              | aggr_ripple          |             any |   0.267 mV |          any |   0.267 mV |          any |   0.267 mV |   Pass ✅    |
| aggr_vddc_pp: VDDctrl ripple with the aggressor, peak to peak; specification: —; limit: info | ngspice              | aggr_vddc_pp         |             any |   0.047 mV |          any |   0.047 mV |          any |   0.047 mV |   Pass ✅    |
| rej_100k_aggr: VDDctrl rejection at 100 kHz with the clocked aggressor running: global-rail ripple against VDDctrl ripple at the 100 kHz fundamental (Fourier over two clock periods, drift removed); specification: at least 20 dB, with a clocked digital aggressor beside the block; limit: ≥20 | ngspice              | rej_100k_aggr        |           20 dB |  22.331 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| aggr_vssc: VSSctrl rejection at 100 kHz with the aggressor (Fourier, as above); specification: —; limit: ≥10 | ngspice              | aggr_vssc            |           10 dB |  39.159 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.172 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.234 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.599 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.140 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   2.502 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.000 mV |            ​ |          ​ |         5 mV |   0.000 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   4.859 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| startup: start-up: both rails within 5 mV of their final value; specification: —; limit: ≤10 | ngspice              | startup              |               ​ |          ​ |            ​ |          ​ |        10 ms |   1.156 ms |   Pass ✅    |
| stuck: start-up end state minus the operating point of the op bench at the same corner (no stuck state); specification: —; limit: ±5 | ngspice              | stuck                |           -5 mV |   0.001 mV |            ​ |          ​ |         5 mV |   0.001 mV |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 71.198 kHz |          any | 71.198 kHz |          any | 71.198 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  43.473 dB |          any |  43.473 dB |          any |  43.473 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 80.414 deg |          any | 80.414 deg |          any | 80.414 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 636.862 V/ms |          any | 636.862 V/ms |          any | 636.862 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 92.507 kHz |          any | 92.507 kHz |          any | 92.507 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  47.751 dB |          any |  47.751 dB |          any |  47.751 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 74.230 deg |          any | 74.230 deg |          any | 74.230 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 828.912 V/ms |          any | 828.912 V/ms |          any | 828.912 V/ms |   Pass ✅    |
| gbw_ctl: OTA GBW, controlled (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_ctl              |             any | 38.324 kHz |          any | 38.324 kHz |          any | 38.324 kHz |   Pass ✅    |
| gain_ctl: OTA DC gain, controlled; specification: —; limit: info | ngspice              | gain_ctl             |             any |  34.553 dB |          any |  34.553 dB |          any |  34.553 dB |   Pass ✅    |
| pm_ota: OTA phase margin, controlled; specification: —; limit: info | ngspice              | pm_ota               |             any | 87.393 deg |          any | 87.393 deg |          any | 87.393 deg |   Pass ✅    |
| slew_ctl: OTA slew rate, controlled, 100 mV step in unity gain; specification: —; limit: info | ngspice              | slew_ctl             |             any | 139.900 V/ms |          any | 139.900 V/ms |          any | 139.900 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   4.986 nA |          any |   4.986 nA |          any |   4.986 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 71.079 kHz |          any | 71.079 kHz |          any | 71.079 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  43.473 dB |          any |  43.473 dB |          any |  43.473 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 80.503 deg |          any | 80.503 deg |          any | 80.503 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 641.041 V/ms |          any | 641.041 V/ms |          any | 641.041 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any |   0.270 nA |          any |   0.270 nA |          any |   0.270 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any |  5.075 kHz |          any |  5.075 kHz |          any |  5.075 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  44.052 dB |          any |  44.052 dB |          any |  44.052 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 76.865 deg |          any | 76.865 deg |          any | 76.865 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 71.249 V/ms |          any | 71.249 V/ms |          any | 71.249 V/ms |   Pass ✅    |
| iota_fix: OTA supply current, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | iota_fix             |             any | 223.216 nA |          any | 223.216 nA |          any | 223.216 nA |   Pass ✅    |
| gbw_fix: OTA GBW, fixed rails (spread max/min over corners) (the max/min ratio is in tubias's check table); specification: —; limit: info | ngspice              | gbw_fix              |             any | 1141.030 kHz |          any | 1141.030 kHz |          any | 1141.030 kHz |   Pass ✅    |
| gain_fix: OTA DC gain, fixed rails; specification: —; limit: info | ngspice              | gain_fix             |             any |  34.572 dB |          any |  34.572 dB |          any |  34.572 dB |   Pass ✅    |
| pm_ota_fix: OTA phase margin, fixed rails; specification: —; limit: info | ngspice              | pm_ota_fix           |             any | 87.638 deg |          any | 87.638 deg |          any | 87.638 deg |   Pass ✅    |
| slew_fix: OTA slew rate, fixed rails; specification: —; limit: info | ngspice              | slew_fix             |             any | 719.069 V/ms |          any | 719.069 V/ms |          any | 719.069 V/ms |   Pass ✅    |
| mc_reg: regulator's share of the spread of the loads' mean current (σ/µ): what moves every load together; specification: —; limit: ≤5 | ngspice              | mc_reg               |               ​ |          ​ |            ​ |          ​ |          5 % |    4.672 % |   Pass ✅    |
| mc_mean: spread of the mean current of the N loads (σ/µ): the regulator's share and the loads' own mismatch over N; specification: —; limit: info | ngspice              | mc_mean              |             any |   26.156 % |          any |   26.156 % |          any |   26.156 % |   Pass ✅    |
| mc_inv: one inverter's current, mismatch σ/µ (a property of the stock cell); specification: —; limit: info | ngspice              | mc_inv               |             any |   47.355 % |          any |   47.355 % |          any |   47.355 % |   Pass ✅    |
| mc_shift: mean load current under mismatch against Iref (log-normal spread raises the mean); specification: —; limit: info | ngspice              | mc_shift             |             any |    9.801 % |          any |    9.801 % |          any |    9.801 % |   Pass ✅    |
| mc_vos: OTA offset σ, controlled; specification: —; limit: info | ngspice              | mc_vos               |             any |  42.744 mV |          any |  42.744 mV |          any |  42.744 mV |   Pass ✅    |
| mc_vos_unit: OTA offset σ on the regulated rails, scaled to unit cells (σ·√k for inv_k): the regulator adds no offset of its own; specification: —; limit: ≤65 | ngspice              | mc_vos_unit          |               ​ |          ​ |            ​ |          ​ |        65 mV |  42.744 mV |   Pass ✅    |
| mc_vos_fix: OTA offset σ, fixed rails; specification: —; limit: info | ngspice              | mc_vos_fix           |             any |  45.828 mV |          any |  45.828 mV |          any |  45.828 mV |   Pass ✅    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.490 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.510 V |   Fail ❌    |
| supply: global supply: the lowest at which the design holds the current row, both rails' headroom and both loops (the specification's 0.90 ±10% V: the lowest supply held is at most 0.81 V; the range the design runs at is held by tubias's check); specification: 0.9 V ±10%; limit: 0.90 ±10% | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       0.81 V |    1.310 V |   Fail ❌    |
| area: regulator-pair area; specification: no more than 0.015 mm²; limit: ≤0.015 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |  0.013 mm² |   Pass ✅    |
| drc_magic: Magic DRC errors, drc(full), counted on each cell the generator emits alone (tubias_pair, tubias_ota, tubias_ptat, tubias_top) and on the whole block, tubias_top_ptat, which holds them all; specification: —; limit: ≤0 | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| drc_klayout: KLayout DRC errors, the kit's sky130A_mr.drc with feol, beol and offgrid on, on each cell the generator emits alone and on the whole block; specification: —; limit: ≤0 | klayout_drc          | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| lvs: LVS of tubias_pair, tubias_ota, tubias_top, tubias_ptat and tubias_top_ptat against xschem's netlists: 1 when every cell matches uniquely with no property error and no shorted port; specification: —; limit: ≥1 | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |


## Plots
