# The global supply, 0.9 V ±10 %: three design attempts

The specification asks for a global supply of 0.9 V ±10 % (row `supply`). tubias's pair works from
about 1.4 V at 1 nA per unit and is characterised at its own 1.80 V ±10 % (the hand analysis,
section 3). This document records three attempts at a pair that holds the specification's rows at
0.81, 0.90 and 0.99 V over the five processes and 0 to 80 °C, each at transistor level on the 4-load
pair, and what each gives at the 45 corners of the full form on the schematic.

## What the attempts have to get around

- **The loads.** An `inv_1` with its input on its output, VPB at 0.9 V and VGND 0.1 V above VNB,
  carries 8.4 pA at ss, 0 °C (hand analysis, section 3, the new user's check). With VPB and VNB on
  the global rails, as the specification wants, and both regulated rails inside the global ones, a
  unit current of a few picoamperes is all the slow cold corners allow.
- **The kit's 01v8 PMOS.** In the pair's first runs at 0.81 V (ss, 0 °C) ngspice gave the
  `pfet_01v8` mirror diode (W 2, L 4) a threshold of 1.07 V and the pass device (W 2, L 0.5) 1.02 V:
  with its gate at ground the pass device carried 8 nA, and the bias diode 2.7 of its 4 nA. A PMOS
  mirror or pass device of that kind needs gate drive beyond the supply, or a larger W/L.
- **Leakage.** The low-Vt devices that would need less drive leak more than the rail's current at
  the hot fast corners: low-Vt pass devices cannot be turned off (attempt 2), and a low-Vt PMOS
  bias diode (W 2, L 4) sat at Vsg = 13 mV at fs, 80 °C, where its outputs copied its current by
  their drain voltage: the VSSctrl replica got 1.74 nA per finger for 0.5 nA. At picoamperes per
  unit the junctions alone matter: see attempt 1.

Three ways follow: make the unit current as small as the loads allow at the global rails (1); make
the pass devices need as little headroom as the kit allows (2); let a regulated rail go beyond a
global one, from a rail made on chip (3).

## How they were run

`make supply-attempts` runs `analysis/supply_attempts.tcl` four times: `pump` (attempt 3's charge
pump at transistor level, below), `run`, `summary` and `report`. `run` uses the rejection study's
engine (`analysis/rej_dc_attempts.tcl`, described in `doc/rej-dc-attempts.md`):

- the pair's device list as the generator makes it (`tubias::pair_circuit`), changed as the attempt
  says (the procedure `attempt_circuit`);
- written as xschem writes the project's netlists;
- the design's own benches `op`, `lg`, `psrr`, `aggr`, `startup`, `mc` and `supply` through
  `sim/run.tcl`.

What differs: each attempt's design dict (`attempt_dict`) takes the specification's supply, 0.90 V
±10 %, read from the table, so that the full form's supply corners are 0.81, 0.90 and 0.99 V, and
its own Iref and Vref; the generator's own bench procedures write its benches from that dict.
Before it runs, the study holds that the netlist it writes of today's device list is xschem's
netlist of the design, line for line. The column `today` is the pair as drawn with only the supply
moved. A bench that wrote no result (ngspice found no operating point) counts as a figure that
fails its row; the tables mark a figure that found nothing `nan`.

Ideal elements stand in for parts, and are named where they do: the replicas' currents in attempts 1
and 2 (ideal current sources), and attempt 3's negative rail and the charge it takes from the
supply (behavioural sources fitted to the transistor-level pump, whose own overhead the summary
adds to the pair's current).

The figures below are of commit 69ccb2f (`make supply-attempts JOBS=6`: 12 min 20 s on six jobs,
the pump 551 s and the pairs' benches 187 s of it). Each cell is the least favourable figure over the corners the row runs at (45; the 15 low-supply
corners for `supply`; typical for `sys_err` and the Monte Carlo rows) with its corner; a failing figure is
in bold with ✗. `area` and the layout's rows are not run: none of the attempts is drawn.

The numbers each attempt was given were chosen with the script's `--set` and `--corners` options at
six to eight corners (`tclsh analysis/supply_attempts.tcl run DIR 8 --corners tt_27_nom,ss_0_low,
ff_80_high,sf_0_low,fs_0_low,fs_80_low --attempts A --set NAME=VALUE`, on working copies between
commits 4e09fef and 69ccb2f); the figures quoted in each attempt below that are not in the tables
come from those runs, and the scripts' head names the run behind each number.

### Attempt 1: picoamperes per unit

Change: 0.5 pA per unit, Vref 0.35 V (the middle of the trip points at that current at 0.81 V), the
pass devices and amplifiers as drawn, their bias from IREF at 1 nA per unit as drawn. The replicas'
currents come from ideal sources of 48 and 192 × 0.5 pA in place of their mirrors: the attempt
asks whether the loads follow the replicas at all at that current, before any picoampere mirror
(whose leakage would have to match) is built.

A first run with the whole pair at 0.5 pA per unit (its amplifiers' tails at 31 fA) left neither
loop servoing: the replica drains sat 6 to 176 mV from Vref at the six corners run. With the
amplifiers at their drawn bias the loops still do not hold. At tt, 27 °C, 0.90 V the VDDctrl
replica carries 11 pA of its 24 pA with 16 mV across it, its drain 270 mV above Vref, the pass
device off (its gate at the supply; 1e-17 A) and VDDctrl at 0.636 V: the rail is fed by the reverse
current of the n-well junctions of the replica's 48 fingers, the bleed devices and the loads'
sources, from VPB on the global rail, and a pass device can only source current, never take it
away. At 80 °C the VSSctrl side does the same the other way: its n+ junctions to the substrate
draw more than the rail carries and the NMOS pass device cannot feed it (the VSSctrl replica's
drain 152 mV below Vref at ff, 80 °C, 0.99 V). The loads' current follows the junctions, not the
replicas: −112 % to +333 % over the 45 corners (table below).

### Attempt 2: the lowest-headroom pass devices the kit allows

Change: attempt 1 at 2 pA per unit, the pass devices of the low-Vt kind (`pfet_01v8_lvt` L 0.35,
`nfet_01v8_lvt` L 0.15), 20 µm wide, so that a few millivolts across each carry the rail's current.
They cannot be turned off: with the pass gate at the supply VDDctrl still sits at 0.81 V at ss,
0 °C, 0.81 V and at 0.93 V at fs, 80 °C, 0.99 V (the VDDctrl replica's drain from 390 mV above
Vref at sf, 0 °C, 0.81 V to 583 mV at fs, 80 °C, 0.99 V), and the loads carry from −41 % to 1276 times their
current. The least headroom a pass device can work with is set by the ratio of its on-current at
the slow cold corner, its gate at the far rail, to its off-current at the fast hot corner, its gate
on its source: at picoamperes no 01v8 device of the kit spans it, and the regular-Vt ones need
the headroom that attempt 1 ran out of.

### Attempt 3: VSSctrl below ground, from a negative rail made on chip

Change: VSSctrl goes below ground, towards a rail VNN. VDDctrl stays under the supply. Vref is
0.08 V and the unit current 0.4 nA: the pump takes from the supply at least the current it
delivers, so the VSSctrl side's current counts twice against the 300 nA row. Every change is in
`attempt_circuit`, every number with its reason in the script's head:

- the NMOS bias (the IREF diode and cascode, the PMOS bias diode's sink) sits on VNN, in an
  isolated p-well (deep n-well) whose body is VNN; at 0.81 V the PMOS bias diode's gate goes near
  ground at the slow cold corners, where a sink on ground ran out of headroom (at sf, 0 °C its
  drain sat at 58 mV, the sink's cascode collapsed, the bias current followed the supply and the
  VSSctrl rejection at DC fell to 23.5 dB);
- the VDDctrl amplifier keeps its NMOS pair and PMOS mirror, the pair and its tail on VNN, so that
  its output reaches from near the supply to below ground: the 01v8 pass device, which must turn
  off at the hot corners (with a low-Vt one the pair drew 6 µA at ff, 80 °C, 0.99 V), gets its
  gate driven below ground at the cold ones instead;
- the VSSctrl amplifier's NMOS mirror and the VSSctrl pass device sit on VNN; its PMOS pair is of
  the low-Vt kind (its inputs near ground);
- the PMOS bias at four times the drawn W/L over half the length (W 4, L 2): ngspice gave the
  drawn mirror diode (W 2, L 4) a threshold of 1.07 V at ss, 0 °C;
- the replica's sink on ground, without its cascode, from a diode of its own (8 units fed by 8
  PMOS units of the bias): a low impedance at the replica drain keeps the VDDctrl loop's phase
  margin (a cascoded sink on VNN gave 17 to 35° at ss, 0 °C, 0.99 V); at 3.1 kT/q across it a
  unit carries about 95.5 %, so 51 units for the replica's 48;
- the start-up assist MSP removed (it would conduct whenever the pass gate sits below Vref, as it
  must at the cold corners), MSQ kept; without MSP the tails grow from a sixteenth of a unit to one
  (VSSctrl) and two (VDDctrl): a sixteenth at 0.5 nA slews the Miller capacitor at 8 V/s;
- the Miller capacitors 3 squares (VDDctrl) and 4 (VSSctrl), and a MIM capacitor of 4 squares from
  VSSctrl to ground: VNN follows the supply, and the Miller capacitor from the VSSctrl pass gate,
  which rides on VNN, carries the supply's ripple onto VSSctrl (7.1 dB at 100 kHz with the drawn
  capacitor and no decoupling, on an ideal rail following the supply); every capacitor then scaled
  by 0.8 with the unit current (the numbers were chosen at 0.5 nA).

VNN is a behavioural source standing for the pump: at each process and temperature a plane in the
supply and in the current the pair sinks into it, fitted by least squares to the transistor-level
pump's mean VNN at 0.81, 0.90 and 0.99 V and its two loads (below), never above ground (a pump
does not lift its rail while the supply ramps), with the pump's reservoir capacitor on it. So the
pair sees the rail the pump gives at its own load, at DC and, through the plane's slopes, at AC:
an unregulated inverting pump follows its supply, and its output resistance (1.7 MΩ at sf, 0 °C,
where it is largest) is in the VSSctrl loop. A behavioural current source draws from the supply
the current VNN sinks (what an ideal inverting pump takes); the pump's own overhead is added to
the row `ipair` by the summary, at the same corner, the greater of its two loads'. The pump's ripple
(at twice its clock, above 1 MHz) is not in the pair's benches: the two are simulated apart. The
headroom row is read as min(VDD − VDDctrl, VSSctrl − VNN).

At the 45 corners attempt 3 holds every row the benches measure but two. `rej_dc` fails for the
cause the rejection study records (the replica's body on the global rail): 15.21 dB. `mc_reg`, the
regulator's share of the mismatch, reads 5.06 % against 5 %: the replica's sink now mirrors its
current through a second diode and a PMOS stage. A run with that diode and its feed at 16 units in
place of 8 read 4.998 % with the pair's current at 297.1 nA (at tt, 27 °C, 0.90 V; fs, 80 °C,
0.99 V; ss, 0 °C, 0.81 and 0.99 V), both at their limits; the committed figures keep 8. The pair's
current holds at 293.8 nA with the pump's overhead (fs, 80 °C, 0.99 V). The VSSctrl replica's drain
sits up to 8.0 mV from Vref (fs, 80 °C, 0.81 V), against the 10 mV the supply row's bench allows:
on an ideal rail of −0.54 V at 0.81 V it read 11.8 mV there, and the supply row failed at that
corner.

### The charge pump behind attempt 3

`analysis/supply_pump.spice`, run by `analysis/supply_attempts.tcl pump` at the 45 corners of the
full form and two loads into VNN, 100 and 140 nA (the pair sinks at most 110 nA into VNN over the
45 corners, at fs, 80 °C, 0.99 V). It is a two-phase cross-coupled inverting pump (1 : −1), of kit
devices only, 33 MOS devices in all:

- the flying capacitors two `cap_mim_m3_1` of 19 × 19 µm, driven in antiphase;
- the switches to ground `pfet_01v8_lvt` W 0.8, L 1 (n-well on ground), to VNN `nfet_01v8_lvt`
  W 1, L 0.15 (an isolated p-well on VNN), each gated by the other flying node;
- a reservoir `cap_mim_m3_1` of 16 × 16 µm from VNN to ground;
- a three-stage ring starved on both edges, a copy of a stage and three inverters as buffers, and
  two inverters driving the flying capacitors;
- the ring's bias a 4 nA branch into an nfet diode and one mirrored 4 nA branch into a pfet diode.

An ideal 4 nA current source stands for the reference branch that would bias the ring. Every MIM
capacitor carries a bottom-plate capacitance of 1 % of its own to ground, which the kit's model
lacks. Each run is a 150 µs transient from every node at 0 V, with a 1 ns largest step (with 5 ns
the supply current's average read 2 to 6 nA low); the figures are over ten whole clock periods
from the first clock edge after 75 µs. The ring's clock stays above 500 kHz, five times the rows'
100 kHz, and the ripple sits at twice the clock. Earlier sizings were dropped for their overhead:
flying capacitors of 24 × 24 µm and drivers three times as wide drew up to 130 nA beyond the load
at fs, 80 °C; regular-Vt switches to ground stopped the pump at sf, 0 °C, 0.81 V, where their
threshold is about 0.8 V against a gate drive of about 0.55 V.

<!--t:supply_pump-->
| figure | 100 nA into VNN | 140 nA into VNN |
|---|---|---|
| VNN, mean over ten clock periods (highest) | -0.6793 V (sf_0_low) | -0.5342 V (sf_0_low) |
| VNN, ripple's peak (highest) | -0.6198 V (sf_0_low) | -0.4552 V (sf_0_low) |
| VNN ripple, peak to peak (largest) | 104.3 mV (ff_80_high) | 126.2 mV (ff_80_high) |
| supply current beyond the load: clock, bias, drivers, parasitics (greatest) | 70.44 nA (fs_80_high) | 66.87 nA (fs_80_high) |
| clock (slowest) | 0.5601 MHz (ff_80_high) | 0.5601 MHz (ff_80_high) |
| clock (fastest) | 0.9222 MHz (ss_80_low) | 0.9222 MHz (ss_80_low) |
| VNN within 5 % of its mean after a supply step (longest) | 22.34 µs (sf_0_low) | 37.21 µs (sf_0_low) |
| corners whose VNN peak is above -0.42 V | none of 45 | none of 45 |
<!--/t-->

The pump's overhead at fs and ff, 80 °C is mostly the low-Vt ground switches' leakage and gate
charge, the bottom plates and the buffers.

**Area, estimated, not drawn.** The pump: 0.00205 mm² (its MIM capacitors with 1.5 µm around
each, its 33 devices at W × L plus 1 µm² each, and half as much again for wiring). The pair: the
drawn 4-load pair measures 0.012755 mm²; attempt 3 has 14 MIM squares of 457 µm² (their side scaled
by √0.8, 1.5 µm around each) where the drawn pair has 11 of 562 µm² (+0.00021 mm²), 12 MOS
decoupling units fewer (8 × 8 µm with 1 µm around each: −0.00097 mm²), 16 bias units more
(+0.00016 mm²) and a deep n-well around the devices on VNN with its spacing (taken as 0.001 mm²):
about 0.0129 mm² if the added MIM area stacks over the devices, as the drawn pair's MIM decoupling
does, 0.0132 mm² beside them. With the pump, 0.0150 to 0.0152 mm² against the area row's 0.015 mm²:
the row is not decided until the attempt is drawn.

## The figures

<!--t:supply_tubias_n4-->
| row | limit | today | a1 | a2 | a3 |
|---|---|---|---|---|---|
| supply | 0.90 ±10% | **nan (ff_0_low) ✗** | **nan (ff_0_low) ✗** | **nan (ff_0_low) ✗** | 0.81 (sf_0_low) |
| iload | ±15 | **-99.99 (sf_0_low) ✗** | **332.7 (fs_80_high) ✗** | **1.275e+05 (fs_80_high) ✗** | -2.394 (fs_0_low) |
| ota_vos | ±10 | **-313.9 (sf_0_low) ✗** | **156.9 (sf_80_high) ✗** | **-97.66 (fs_80_low) ✗** | 0.04652 (fs_0_low) |
| pm_vdd | ≥45 | **nan (ff_0_high) ✗** | **nan (ff_0_high) ✗** | **nan (ff_0_high) ✗** | 47.63 (ss_0_high) |
| pm_vss | ≥45 | **nan (ff_0_high) ✗** | **nan (ff_0_nom) ✗** | **-58.12 (ss_27_high) ✗** | 50.55 (ss_0_low) |
| rej_dc | ≥30 | **-0.001918 (ff_0_low) ✗** | **1.712 (sf_0_low) ✗** | **0.0001638 (ss_0_low) ✗** | **15.21 (ss_0_low) ✗** |
| rej_100k | ≥20 | **1.921 (tt_80_high) ✗** | 54.15 (fs_80_high) | **0.007097 (ff_0_low) ✗** | 25.38 (fs_80_low) |
| ipair | ≤300 | 249.8 (fs_80_high) | 16.69 (ff_80_high) | 58.31 (fs_80_high) | 293.8 (fs_80_high) |
| headroom | ≥100 | **0.002618 (ss_0_high) ✗** | **89.71 (sf_0_low) ✗** | **0.001851 (tt_0_low) ✗** | 107.2 (sf_0_low) |
| gm_vdd | ≥10 | 12.39 (ff_80_high) | **-8.046 (sf_0_low) ✗** | **nan (fs_0_high) ✗** | 15.04 (ss_0_high) |
| gm_vss | ≥10 | 76.55 (fs_80_high) | **-19.14 (fs_27_high) ✗** | **-7.807 (ss_27_high) ✗** | 21.69 (ss_27_high) |
| rej_vss_dc | ≥30 | **2.621 (fs_80_high) ✗** | **14.39 (fs_80_high) ✗** | **11.96 (sf_80_low) ✗** | 55.65 (fs_80_low) |
| rej_vss_100k | ≥10 | 27.56 (ff_27_high) | 27.95 (ff_27_high) | **5.253 (ff_27_low) ✗** | 14.61 (fs_27_high) |
| rej_min | ≥0 | **-0.001919 (ff_0_low) ✗** | **-3.24 (sf_0_low) ✗** | 0.0001542 (ss_0_low) | 1.833 (ss_0_high) |
| startup | ≤10 | **11.06 (sf_80_low) ✗** | **19.96 (fs_0_high) ✗** | **19.58 (ss_27_high) ✗** | 8.733 (ss_0_low) |
| stuck | ±5 | **252.5 (ff_80_high) ✗** | **391.7 (sf_0_nom) ✗** | **92.66 (sf_27_nom) ✗** | 0.0004858 (ss_27_nom) |
| rej_100k_aggr | ≥20 | **1.376 (tt_80_high) ✗** | 53.83 (fs_80_high) | **-0.09895 (ff_27_low) ✗** | 24.62 (fs_80_low) |
| aggr_vssc | ≥10 | 27.55 (ff_27_high) | 27.44 (ff_27_high) | **4.587 (ff_27_low) ✗** | 13.78 (fs_27_low) |
| sys_err | ±2 | **-99.92 ✗** | **-91.48 ✗** | **1878 ✗** | -1.224 |
| mc_reg | ≤5 | **12.47 ✗** | **57.53 ✗** | **26.37 ✗** | **5.062 ✗** |
| mc_vos_unit | ≤65 | 50.68 | 47.92 | 53.94 | 37.97 |
<!--/t-->

## What follows for the list

None of the three holds every row. The supply line of the list stays unmet with "3 attempts", and
the design keeps its own 1.80 V ±10 %. Attempts 1 and 2 show why no pair whose regulated rails lie
inside 0.81 V can hold the current row: at picoamperes per unit the junctions feed or drain the
rails, and a pass device that needs no headroom cannot be turned off. Attempt 3 holds every row the
benches measure at 0.81, 0.90 and 0.99 V but `rej_dc` (out of reach of the architecture, with its
own three attempts) and the regulator's share of the mismatch (5.06 % against 5 %), with the pair's
current at 293.8 nA with the transistor-level pump's overhead; its area, estimated, is 0.0150 to
0.0152 mm² against 0.015 mm², undecided until it is drawn. What attempt 3 would still need before it
could become a configuration of its own: a drawing (the area row and the extracted benches), a
reference branch for the pump's ring in place of its ideal 4 nA, the pump and the pair simulated
together (its ripple at twice its clock on the pair's rows), and a margin on the mismatch row.
