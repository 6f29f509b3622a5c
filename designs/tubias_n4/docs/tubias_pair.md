# tubias_pair
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `899b12823427aee0c915e19857feac61e951488bc6a76b17a5695aa48a7674ba`; its views (every file of the design folder but docs/) sha256 `aadd30b42fefe2abf1683ad37bbd6ad804c82826baf0d2079a3c46b5230250de`.
<!-- tubias provenance -->

- Description: tubias_n4: replica-bias local-supply regulator pair for 4 stock inverters (Iref 1nA, pass width 2um, Miller 4pF, OTA demonstrator of inv_1)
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
  + Typical: 1.30685
- vssc_tt
  + Display: VSSC at typical
  + Description: VSSctrl at tt, 27 °C, nominal supply: the fixed rails of the uncontrolled OTA (filled in by make datasheet from the typical operating point)
  + Unit: V
  + Typical: 0.294929

## Symbol

![Symbol of tubias_pair](tubias_pair_symbol.svg)

## Schematic

![Schematic of tubias_pair](tubias_pair_schematic.svg)

## Layout

