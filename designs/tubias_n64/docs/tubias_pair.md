# tubias_pair
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `c984e2e8172ddb3d442ad115d44ba35c2d2e94241fbdae88b2b9dc45c9d58faf`; its views (every file of the design folder but docs/) sha256 `80ac1b86976c2d3664ee4e81df1b38e5557b8726cbfe310bf241ef54c61f2b7c`.
<!-- tubias provenance -->

- Description: tubias_n64: replica-bias local-supply regulator pair for 64 stock inverters (Iref 1nA, pass width 8um, Miller 4pF, OTA demonstrator of inv_1)
- Commit: 
- PDK: sky130A

## Authorship

- Designer: tubias generator
- License: Apache-2.0
- Company: None
- Created: None
- Last modified: None

## Pins

- VDD
  + Display: global supply
  + Description: global supply, the design's own 1.80 V ±10 % (the specification's 0.9 V ±10 % is the supply row); the loads' VPB
  + Type: power
  + Direction: inout
  + Vmin: 1.62
  + Vmax: 1.98
- VSS
  + Display: global ground
  + Description: global ground; the loads' VNB
  + Type: ground
  + Direction: inout
- IREF
  + Display: reference current
  + Description: takes 8nA (mirror_k × Iref) from VDD
  + Type: signal
  + Direction: input
- VREF
  + Display: reference voltage
  + Description: trip point the replicas' drains are held at (0.75 V)
  + Type: signal
  + Direction: input
- VDDC
  + Display: VDDctrl
  + Description: regulated upper rail of the loads (their VPWR)
  + Type: power
  + Direction: output
- VSSC
  + Display: VSSctrl
  + Description: regulated lower rail of the loads (their VGND)
  + Type: power
  + Direction: output
- VDDS
  + Display: VDDctrl sense
  + Description: Kelvin sense of VDDctrl, tied to VDDC at the loads
  + Type: signal
  + Direction: input
- VSSS
  + Display: VSSctrl sense
  + Description: Kelvin sense of VSSctrl, tied to VSSC at the loads
  + Type: signal
  + Direction: input

## Default Conditions

- corner
  + Display: Corner
  + Description: process corner: the kit's section of sky130.lib.spice of that name (_mm adds mismatch), with the model files tubias's devices need (tubias::model_section)
  + Typical: tt
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
- vdd
  + Display: VDD
  + Description: global supply
  + Unit: V
  + Typical: 1.8
- mc_runs
  + Display: Monte Carlo runs
  + Description: runs of the fixed-seed mismatch Monte Carlo (short form)
  + Typical: 200
- vddc_tt
  + Display: VDDC at typical
  + Description: VDDctrl at tt, 27 °C, nominal supply: the fixed rails of the uncontrolled OTA (filled in by make datasheet from the typical operating point)
  + Unit: V
  + Typical: 1.30682
- vssc_tt
  + Display: VSSC at typical
  + Description: VSSctrl at tt, 27 °C, nominal supply: the fixed rails of the uncontrolled OTA (filled in by make datasheet from the typical operating point)
  + Unit: V
  + Typical: 0.294901

## Symbol

![Symbol of tubias_pair](tubias_pair_symbol.svg)

## Schematic

![Schematic of tubias_pair](tubias_pair_schematic.svg)

## Layout

