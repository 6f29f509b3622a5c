
# CACE Summary for tubias_ptat

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| ptat_iout: PTAT reference output at typical against its design value mirror_k × iref (8 nA at iref = 1 nA: the IREF pin's current); brief: —; tubias: ±2 | ngspice              | ptat_iout            |            -2 % |    0.013 % |            ​ |          ​ |          2 % |    0.013 % |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |    0.013 % |            ​ |          ​ |         22 % |    0.013 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.262 % |            ​ |          ​ |          5 % |   -0.262 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.148 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.280 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  15.971 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |   -0.268 % |            ​ |          ​ |         22 % |   -0.268 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.231 % |            ​ |          ​ |          5 % |   -0.231 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.332 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.333 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  14.497 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |    0.355 % |            ​ |          ​ |         22 % |    0.355 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.046 % |            ​ |          ​ |          5 % |   -0.046 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  0.933 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.226 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  18.838 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |   -0.409 % |            ​ |          ​ |         22 % |   -0.409 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.160 % |            ​ |          ​ |          5 % |   -0.160 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.343 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.345 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  14.480 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |    0.087 % |            ​ |          ​ |         22 % |    0.087 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |    1.355 % |            ​ |          ​ |          5 % |    1.355 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.213 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.299 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  14.539 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |  -13.088 % |            ​ |          ​ |         22 % |  -13.088 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |   -0.332 % |            ​ |          ​ |          5 % |   -0.332 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  1.339 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.336 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  12.633 nA |   Pass ✅    |
| ptat_target: PTAT reference output against the PTAT target mirror_k × iref × T/300.15 K; brief: —; tubias: ±22 | ngspice              | ptat_target          |           -22 % |   19.221 % |            ​ |          ​ |         22 % |   19.221 % |   Pass ✅    |
| ptat_slope: PTAT reference slope I(80 °C)/I(0 °C) against the ideal 353.15/273.15 = 1.293; brief: —; tubias: ±5 | ngspice              | ptat_slope           |            -5 % |    1.038 % |            ​ |          ​ |          5 % |    1.038 % |   Pass ✅    |
| ptat_psens: PTAT reference supply sensitivity, largest /ΔI/I//ΔVDD; brief: —; tubias: ≤3 | ngspice              | ptat_psens           |               ​ |          ​ |            ​ |          ​ |        3 %/V |  0.929 %/V |   Pass ✅    |
| ptat_vout: PTAT reference output over the IREF pin's voltage range, (max − min)/I; brief: —; tubias: ≤1 | ngspice              | ptat_vout            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.223 % |   Pass ✅    |
| ptat_own: PTAT reference's own supply current (VDD current less the output); brief: —; tubias: ≤26 | ngspice              | ptat_own             |               ​ |          ​ |            ​ |          ​ |        26 nA |  22.319 nA |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.060 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.198 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.000 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.060 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.061 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.596 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.222 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.001 % |   Pass ✅    |
| ptat_su: PTAT reference start-up: time to within 2 % of its DC output, after the end of the supply ramp; brief: —; tubias: ≤1 | ngspice              | ptat_su              |               ​ |          ​ |            ​ |          ​ |         1 ms |   0.050 ms |   Pass ✅    |
| ptat_stuck: PTAT reference output 6 ms after the ramp against its DC value (no stuck state); brief: —; tubias: ≤2 | ngspice              | ptat_stuck           |               ​ |          ​ |            ​ |          ​ |          2 % |    0.000 % |   Pass ✅    |
| ptat_mc: PTAT reference output, mismatch σ/µ; brief: —; tubias: ≤5 | ngspice              | ptat_mc              |               ​ |          ​ |            ​ |          ​ |          5 % |    3.918 % |   Pass ✅    |
| ptat_mc_settled: PTAT reference mismatch runs whose output still moved by more than 0.2 % over their last 100 µs; brief: —; tubias: ≤0 | ngspice              | ptat_mc_settled      |               ​ |          ​ |            ​ |          ​ |       0 runs | 0.000 runs |   Pass ✅    |
| ptat_mc_mean: PTAT reference output, mean over the mismatch runs; brief: —; tubias: info | ngspice              | ptat_mc_mean         |             any |   8.009 nA |          any |   8.009 nA |          any |   8.009 nA |   Pass ✅    |


## Plots
