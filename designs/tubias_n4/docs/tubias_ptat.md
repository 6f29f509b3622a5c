# tubias_ptat
<!-- tubias provenance -->
Page written by `make JOBS=8` at commit aece57a; figures: made by the same command.
Design described: `tubias.design` sha256 `899b12823427aee0c915e19857feac61e951488bc6a76b17a5695aa48a7674ba`; its views (every file of the design folder but docs/) sha256 `aadd30b42fefe2abf1683ad37bbd6ad804c82826baf0d2079a3c46b5230250de`.
<!-- tubias provenance -->

- Description: tubias_n4: PTAT current reference for the pair's IREF pin, 8nA at 27 °C (self-biased ΔVbe cell, pnp_05v5 8 : 1, 24 fingers of res_xhigh_po_0p35 of 39.92 µm, start-up by a supply-edge kick)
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
  + Description: global supply, the design's own 1.80 V ±10 % (the specification's 0.9 V ±10 % is the supply row)
  + Type: power
  + Direction: inout
  + Vmin: 1.62
  + Vmax: 1.98
- VSS
  + Display: global ground
  + Description: global ground; the PNPs' collectors and bases
  + Type: ground
  + Direction: inout
- IOUT
  + Display: output current
  + Description: sources 8nA (mirror_k × Iref) at 27 °C, proportional to absolute temperature, into the pair's IREF pin
  + Type: signal
  + Direction: output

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
- rcorner
  + Display: Resistor corner
  + Description: sheet resistance of the kit's poly resistors: the kit's continuous/parameters_res_<rcorner>.spice in place of the nominal one in the corner's section (nom, low, high; sim/corners.tcl: resistors)
  + Typical: nom
- ptat_mc_runs
  + Display: Monte Carlo runs
  + Description: runs of the fixed-seed mismatch Monte Carlo (short form)
  + Typical: 100

## Symbol

![Symbol of tubias_ptat](tubias_ptat_symbol.svg)

## Schematic

![Schematic of tubias_ptat](tubias_ptat_schematic.svg)

## Layout

