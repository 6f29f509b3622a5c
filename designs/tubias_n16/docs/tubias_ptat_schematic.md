
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `ec17b3137186d9f5d763f3e68d297069c7bbb81c6779fb50709e098333e64f9e`; its views (every file of the design folder but docs/) sha256 `d0f84fd1c5467d6c8e8ec10490f12d131f097de6367ffbe0af1abaa01c334d7e`.
<!-- tubias provenance -->
# CACE Summary for tubias_ptat

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| ptat_iout: PTAT reference output at typical against its design value mirror_k × iref (8 nA at iref = 1 nA: the IREF pin's current); specification: —; limit: ±2 | ngspice              | ptat_iout            |            -2 % |    0.028 % |            ​ |          ​ |          2 % |    0.028 % |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |    0.028 % |            ​ |          ​ |         22 % |    0.028 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.255 % |            ​ |          ​ |          5 % |   -0.255 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.186 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.292 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  15.972 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |   -0.268 % |            ​ |          ​ |         22 % |   -0.268 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.217 % |            ​ |          ​ |          5 % |   -0.217 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.394 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.352 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  14.495 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |    0.376 % |            ​ |          ​ |         22 % |    0.376 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.043 % |            ​ |          ​ |          5 % |   -0.043 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  0.957 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.234 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  18.841 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |   -0.411 % |            ​ |          ​ |         22 % |   -0.411 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.144 % |            ​ |          ​ |          5 % |   -0.144 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.407 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.365 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  14.479 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |    0.093 % |            ​ |          ​ |         22 % |    0.093 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |    1.361 % |            ​ |          ​ |          5 % |    1.361 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.243 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.309 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  14.540 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |  -13.087 % |            ​ |          ​ |         22 % |  -13.087 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.317 % |            ​ |          ​ |          5 % |   -0.317 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.402 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.356 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  12.632 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; specification: —; limit: ±22 | ngspice              | ptat_target          |           -22 % |   19.241 % |            ​ |          ​ |         22 % |   19.241 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; specification: —; limit: ±5 | ngspice              | ptat_slope           |            -5 % |    1.040 % |            ​ |          ​ |          5 % |    1.040 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; specification: —; limit: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  0.947 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; specification: —; limit: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.229 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); specification: —; limit: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  22.322 nA |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.060 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.198 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.000 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.060 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.061 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.593 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.223 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; specification: —; limit: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.050 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); specification: —; limit: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.000 % |   Pass ✅    |
| ptat_mc: PTAT reference output, mismatch σ/µ; specification: —; limit: ≤5 | ngspice              | ptat_mc              |               ​ |          ​ |            ​ |          ​ |          5 % |    3.916 % |   Pass ✅    |
| ptat_mc_settled: PTAT reference mismatch runs whose output still moved by more than 0.2 % over their last 100 µs; specification: —; limit: ≤0 | ngspice              | ptat_mc_settled      |               ​ |          ​ |            ​ |          ​ |       0 runs | 0.000 runs |   Pass ✅    |
| ptat_mc_mean: PTAT reference output, mean over the mismatch runs; specification: —; limit: info | ngspice              | ptat_mc_mean         |             any |   8.011 nA |          any |   8.011 nA |          any |   8.011 nA |   Pass ✅    |


## Plots
