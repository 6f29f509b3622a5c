# VDDctrl rejection at DC: three design attempts

The specification asks for at least 30 dB of VDDctrl rejection of the global rail at DC (row
`rej_dc`) and for the loads' current within ±15 % of typical over tt/ff/ss/sf/fs and 0 to 80 °C
(row `iload`, which tubias holds at the supply's −10 %, nominal and +10 % too). Today's pair gives
15.8 to 19.7 dB: the loads' n-wells (VPB) sit on the global rail, as the specification wants, so a
rise of the supply raises the threshold of every load's PMOS by the body factor, and the VDDctrl
loop, whose replica has its body on the global rail too, raises VDDctrl by the same amount to keep
the current (the hand analysis, section 7: k_b = 0.12 to 0.16 V/V). This document records three
attempts at meeting both rows, each at transistor level with the pair's own Miller two-stage error
amplifiers, and what each gives at the 45 corners of the full form on the schematic.

## What the attempts have to get around

A self-biased load carries a current set by its span VDDctrl − VSSctrl and by how far each of its
bodies sits from its source: VDD − VDDctrl for the PMOS, VSSctrl − 0 for the NMOS. With VPB on the
global rail, a supply that moves by dV moves the PMOS threshold by about k_b·dV, and the current
holds only if the span follows by as much. The span can follow through VDDctrl (today's pair:
VDDctrl moves k_b·dV, 15.8 to 19.7 dB), through VSSctrl, or not at all (the current moves). So
there are three ways to try:

1. **VDDctrl held fixed, nothing follows.** The VDDctrl replica in an n-well of its own, on its
   source: VDDctrl no longer sees the supply, and the load current moves with it.
2. **VDDctrl follows partly, tuned to 30 dB.** Part of the replica's body on the global rail, part
   on its own source, so that VDDctrl moves by a fraction of the body factor.
3. **VSSctrl follows instead.** VDDctrl held fixed as in 1, and the loads' trip point made inside
   the block by a load-type PMOS diode whose body sits on the global rail: VSSctrl, servoed to that
   trip point, takes up the whole body effect.

## How they were run

`make rej-dc-attempts` (`analysis/rej_dc_attempts.tcl run`, then `summary` and `report`) takes
each configuration's device list as the generator makes it (`tubias::pair_circuit`), changes it as
the attempt says (the procedure `attempt_circuit` holds every change), writes it as xschem writes the
project's netlists (every MOS device with its junction areas and perimeters, and `mult` beside `m`,
which the kit's mismatch reads), and runs the design's own benches on it: `op`, `lg`, `psrr`, `aggr`
and `startup` at the 45 corners of the full form (five processes, 0, 27 and 80 °C, 1.62, 1.80 and
1.98 V) and the mismatch Monte Carlo `mc` at typical with its fixed seed and 200 runs. The column
`today` is the pair as drawn, through the same path: the study first holds that the netlist it writes
from today's device list is xschem's netlist of the design, line for line, and today's figures agree
with those of `make`: on the 4-load pair 15.8175 dB at DC at ss, 0 °C, 1.62 V, against 15.8179 dB
in the full form at commit f746b08 (`spec/unmet.tsv`). Vref and IREF come from the
benches' sources, as in every bench of the project; nothing ideal is added to the pair. The
attempts are studies of the schematic: none is drawn, none is a generator option.

Two changes to the benches, both in the study only:

- attempt 3's pair has one pin more, VTRIP, which its benches connect to the OTA's input (see
  "The OTA's output against Vref" below); its op bench reads the OTA's output against VTRIP and prints
  it against the Vref pin beside (`ota_vos_pin`), its Monte Carlo reads the OTA's offset against
  VTRIP, and its benches set Vref to 0.77 V;
- the loop-gain bench finds the gain margin where the unwrapped loop phase falls through −180°.
  Attempt 3's VSSctrl loop starts on the branch 360° higher at some corners, where the bench reads
  nan; the study moves the phase to the branch of its value at the crossover, as the bench already
  does for the phase margin. Today's figures do not change with it. Where a loop's phase does not
  reach −180° below 100 MHz at all, the gain margin stays nan, and the study counts it as a failed
  row.

The figures below are of commit 87b54b8 (`make rej-dc-attempts JOBS=8`). Each cell is the least
favourable figure over the corners the row runs at (45, or typical for `sys_err` and the Monte Carlo
rows) with its corner; a failing figure is in bold with ✗. The rows are those of the specification
table that these benches hold, each against its own limit; `supply` (its own bench), `area` and the
layout's rows are not run, since none of the attempts is drawn.

The numbers each attempt was given were chosen with the script's `--set` option at single corners
(`tclsh analysis/rej_dc_attempts.tcl run build/rejdc_sweeps/NAME 2 DESIGN --corners C --attempts A
--set NUMBER=VALUE ...`, commit 56d3f14, 4 or 16 loads as said); those runs give the figures quoted
in each attempt below.

### Attempt 1: VDDctrl held by a replica in its own n-well

Change: the VDDctrl replica's body on its source (VDDS) instead of the global rail. Without the
body effect its |Vgs| at Iref is smaller than the loads', whose n-wells still sit on the global rail:
with its 48 fingers fed 48 units VDDctrl sits at 1.221 V at typical on the 4-load pair, 86 mV below
today's 1.307 V, and the loads carry 24 % of Iref (−75.8 %). The replica's
current density is raised to match at typical (tt, 27 °C, 1.80 V): its 48 units of current flow in
fewer fingers. The op bench at typical on the 4-load pair read +78.5, +42.3, +19.7 and +4.2 % for
3, 4, 5 and 6 fingers fed 48 units, −7.3 % for 7; 6 fingers fed 46, 45 and 44 units read +0.86,
−0.80 and −2.47 %: **6 fingers, 45 units.**

### Attempt 2: partial tracking, tuned to 30 dB

Change: of the replica's fingers, `a2_global` keep their body on the global rail and `a2_own` sit in
an n-well on the replica's source; the loop moves VDDctrl by the body factor times the share of the
current the first carry (the own-well fingers carry about 7.5 times more per finger at the same
|Vgs|: attempt 1 matched the loads with 45 units in 6 fingers). The share and the units were chosen at typical and at ss, 0 °C, 1.62 V, where the body
factor is largest, on the 4-load pair (op and psrr benches): fed 40 units, 5 own-well fingers with
1, 2 and 3 global ones read 34.8, 29.9 and 27.3 dB there, 6 own-well fingers 36.6, 31.5 and 28.8 dB;
6 and 2 fed 40 and 50 units read −11.9 and +3.9 % at typical: **6 own-well fingers, 2 on the global
rail, 48 units.**

### Attempt 3: the trip point made inside the block

Changes:
- the VDDctrl replica in its own n-well, as in attempt 1, with 8 fingers fed 8 units: VDDctrl's
  exact value no longer reaches the loads' current, so it needs no matching of its own;
- a diode of the loads' PMOS type (`pfet_01v8_hvt` 1.0/0.15, 48 fingers, body on the global rail)
  from the sensed VDDctrl down to a new node VTRIP, sunk by a cascoded NMOS mirror output of 48 units:
  VTRIP sits where a load's PMOS carrying Iref puts its drain, whatever the supply;
- the VSSctrl replica's gate, its amplifier's reference input and its start-up device at VTRIP
  instead of Vref: VSSctrl settles where an NMOS with its gate and drain at VTRIP carries Iref. A
  load with its input at VTRIP then carries Iref in both devices, with each body where the loads'
  are;
- Vref 0.77 V instead of 0.75 V: the trip point sits below Vref by the body effect (41 to 158 mV
  over the corners), and with 0.75 V VSSctrl's headroom read 93.4 mV at fs, 0 °C, 1.98 V on the
  4-load pair (112.3 mV with 0.77 V);
- the VSSctrl amplifier's tail halved (its two devices 16 µm long, not 8). VSSctrl now follows
  VDDctrl below its loop's crossover, so the loads' current no longer changes with VDDctrl there, and
  the VDDctrl rail loses the loads' damping between its own crossover and its decoupling's pole: the
  rejection's dip (row `rej_min`) read −0.57 dB at ss, 0 °C, 1.80 V on the 4-load pair with the
  design's tail, and −0.42, −0.27 and +0.003 dB with 10, 12 and 16 µm (without the assist below);
- eight units of an overshoot assist for the VSSctrl side (`pfet_01v8` 0.42/2, source and n-well on
  Vref, gate on the VSSctrl replica's drain, drain on the amplifier's mirror gate), the counterpart of
  the VDDctrl side's MSQ. At start-up VDDctrl overshoots and sags, VTRIP sags with it, the VSSctrl
  replica starves and its start-up device drives the NMOS pass gate to the supply; alone, the tail
  then slews it back, and the 16-load pair at sf, 0 °C, 1.98 V settled in 14.8 ms with the design's
  tail and 19.7 ms with the halved one (139 mV from its operating point at 20 ms); with 2, 4 and 8
  units of the assist, 14.7, 11.9 and 9.6 ms.

The pair draws 48 − 40 = 8 units more than today's: the diode's 48 against the VDDctrl replica's
40 fewer.

## The figures

### tubias_n4

<!--t:rejdc_tubias_n4-->
| row | limit | today | a1 | a2 | a3 |
|---|---|---|---|---|---|
| iload | ±15 | -0.6323 (ff_80_low) | **114.7 (sf_0_low) ✗** | **100.3 (sf_0_low) ✗** | -0.5416 (sf_80_low) |
| ota_vos | ±10 | 0.04713 (ff_80_high) | 3.948 (ff_80_high) | 3.71 (ff_80_high) | -0.02086 (ff_80_low) |
| pm_vdd | ≥45 | 72.02 (sf_0_high) | 75.87 (sf_0_high) | 75.97 (sf_0_high) | 66.94 (ss_0_nom) |
| pm_vss | ≥45 | 77.43 (fs_0_low) | 77.3 (fs_0_high) | 77.35 (fs_0_high) | 67.86 (ss_0_low) |
| rej_dc | ≥30 | **15.82 (ss_0_low) ✗** | 54.33 (ff_80_low) | 31.13 (ss_0_low) | 54.62 (ff_80_low) |
| rej_100k | ≥20 | 23.03 (ss_0_low) | 20.71 (sf_0_low) | 20.8 (sf_0_low) | 22.49 (ss_0_low) |
| ipair | ≤300 | 274 (fs_80_high) | 285.6 (sf_0_low) | 286.5 (sf_0_low) | 282.2 (fs_80_high) |
| headroom | ≥100 | 197.1 (fs_0_high) | 152.1 (sf_0_low) | 156.3 (sf_0_low) | 112.3 (fs_0_high) |
| gm_vdd | ≥10 | 21.36 (sf_0_nom) | 23.53 (sf_0_high) | 23.63 (sf_0_high) | 22.24 (ss_0_high) |
| gm_vss | ≥10 | 32.58 (ss_0_low) | 32.78 (ss_0_high) | 32.81 (ss_0_high) | **nan (ff_0_high) ✗** |
| rej_vss_dc | ≥30 | 62.59 (ff_80_low) | 62.5 (ff_80_low) | 62.51 (ff_80_low) | **15.86 (ss_0_low) ✗** |
| rej_vss_100k | ≥10 | 38.27 (sf_80_low) | 36.84 (ff_80_high) | 36.97 (ff_80_high) | 26.43 (ss_0_low) |
| rej_min | ≥0 | 1.074 (ss_0_low) | 0.7096 (ss_80_high) | 0.6984 (ss_80_high) | 0.003245 (ss_0_high) |
| startup | ≤10 | 4.444 (fs_80_low) | 5.558 (fs_80_nom) | 5.449 (fs_80_nom) | 7.909 (fs_80_high) |
| stuck | ±5 | 0.001063 (tt_80_low) | 0.001206 (ss_80_low) | 0.001146 (ff_80_low) | 0.003495 (sf_80_high) |
| rej_100k_aggr | ≥20 | 22.11 (ss_0_low) | **16.34 (sf_0_low) ✗** | **17.5 (sf_0_low) ✗** | 21.61 (sf_0_low) |
| aggr_vssc | ≥10 | 38.78 (sf_80_low) | 37.8 (sf_0_low) | 38.02 (ff_80_high) | 26.06 (ss_0_low) |
| sys_err | ±2 | -0.276 | -0.8012 | 0.7871 | -0.1492 |
| mc_reg | ≤5 | 4.213 | **8.655 ✗** | **8.502 ✗** | 4.339 |
| mc_vos_unit | ≤65 | 48.74 | 48.85 | 41.29 | 45.77 |
<!--/t-->

### tubias_n16

<!--t:rejdc_tubias_n16-->
| row | limit | today | a1 | a2 | a3 |
|---|---|---|---|---|---|
| iload | ±15 | -0.6225 (ff_80_low) | **114.6 (sf_0_low) ✗** | **100.3 (sf_0_low) ✗** | -0.5159 (sf_80_low) |
| ota_vos | ±10 | 0.04995 (ff_80_high) | 3.951 (ff_80_high) | 3.712 (ff_80_high) | -0.01902 (sf_80_low) |
| pm_vdd | ≥45 | 77.99 (ss_0_high) | 79.13 (ss_80_high) | 79.41 (ss_80_high) | 64.01 (ss_0_low) |
| pm_vss | ≥45 | 78.94 (fs_0_low) | 78.75 (fs_0_nom) | 78.84 (fs_0_nom) | 62.09 (ss_0_low) |
| rej_dc | ≥30 | **15.82 (ss_0_low) ✗** | 54.08 (ff_80_low) | 31.12 (ss_0_low) | 54.62 (ff_80_low) |
| rej_100k | ≥20 | 23.11 (ss_0_low) | **17.95 (sf_0_low) ✗** | **18.43 (sf_0_low) ✗** | 21.62 (ss_0_low) |
| ipair | ≤300 | 259.1 (fs_80_high) | 256.1 (fs_80_high) | 259.1 (fs_80_high) | 267.4 (fs_80_high) |
| headroom | ≥100 | 197.1 (fs_0_high) | 152.1 (sf_0_low) | 156.3 (sf_0_low) | 112.3 (fs_0_high) |
| gm_vdd | ≥10 | 23.46 (ss_0_high) | 25.13 (ss_80_high) | 25.17 (ss_80_high) | 13.89 (fs_27_high) |
| gm_vss | ≥10 | 35.53 (ss_0_low) | 35.68 (fs_0_high) | 35.74 (fs_0_high) | 31.79 (ss_0_high) |
| rej_vss_dc | ≥30 | 62.6 (ff_80_low) | 62.39 (sf_80_low) | 62.4 (ff_80_low) | **15.86 (ss_0_low) ✗** |
| rej_vss_100k | ≥10 | 38.36 (ss_0_low) | 27.24 (sf_0_low) | 28.04 (sf_0_low) | 33.19 (sf_80_low) |
| rej_min | ≥0 | 2.363 (sf_0_low) | 1.401 (fs_80_high) | 1.419 (fs_80_high) | 0.4796 (fs_0_low) |
| startup | ≤10 | 5.409 (fs_80_low) | 6.64 (fs_80_high) | 6.506 (fs_80_high) | 9.632 (sf_0_high) |
| stuck | ±5 | 0.001311 (fs_80_nom) | 0.001409 (ff_80_low) | 0.001199 (fs_80_low) | 0.003341 (sf_80_high) |
| rej_100k_aggr | ≥20 | 22.25 (ss_0_low) | **12.73 (sf_0_low) ✗** | **14.45 (sf_0_low) ✗** | 20.69 (ss_0_low) |
| aggr_vssc | ≥10 | 37.85 (ss_0_low) | 23.21 (sf_0_low) | 25.15 (sf_0_low) | 31.88 (sf_80_low) |
| sys_err | ±2 | -0.2646 | -0.7933 | 0.7959 | -0.1284 |
| mc_reg | ≤5 | 4.193 | **8.574 ✗** | **9.292 ✗** | 4.626 |
| mc_vos_unit | ≤65 | 40.81 | 40.65 | 47.76 | 44.67 |
<!--/t-->

### tubias_n64

<!--t:rejdc_tubias_n64-->
| row | limit | today | a1 | a2 | a3 |
|---|---|---|---|---|---|
| iload | ±15 | -0.6817 (ff_80_low) | **114.6 (sf_0_low) ✗** | **100.2 (sf_0_low) ✗** | -0.4854 (sf_80_low) |
| ota_vos | ±10 | 0.05732 (ff_80_high) | 3.96 (ff_80_high) | 3.721 (ff_80_high) | 0.01855 (fs_80_high) |
| pm_vdd | ≥45 | 77.45 (ss_0_high) | 79.85 (ss_80_high) | 80.05 (ss_80_high) | 64.14 (ss_0_low) |
| pm_vss | ≥45 | 78.8 (fs_0_low) | 78.31 (fs_0_high) | 78.41 (fs_0_high) | 62.76 (ss_0_low) |
| rej_dc | ≥30 | **15.82 (ss_0_low) ✗** | 54.16 (ff_80_low) | 31.12 (ss_0_low) | 54.66 (ff_80_low) |
| rej_100k | ≥20 | 23.17 (ss_0_low) | **19.07 (sf_0_low) ✗** | **19.41 (sf_0_low) ✗** | 22.91 (ss_0_low) |
| ipair | ≤300 | 259.1 (fs_80_high) | 256.1 (fs_80_high) | 259.1 (fs_80_high) | 267.3 (fs_80_high) |
| headroom | ≥100 | 197.1 (fs_0_high) | 152.1 (sf_0_low) | 156.3 (sf_0_low) | 112.2 (fs_0_high) |
| gm_vdd | ≥10 | 23.26 (ss_0_high) | 25.79 (ss_0_high) | 25.74 (ss_0_high) | 15.55 (fs_27_high) |
| gm_vss | ≥10 | 35.39 (ss_0_low) | 35.35 (fs_0_high) | 35.43 (fs_0_high) | **nan (ff_0_high) ✗** |
| rej_vss_dc | ≥30 | 62.62 (ff_80_low) | 62.43 (ff_80_low) | 62.44 (ff_80_low) | **15.86 (ss_0_low) ✗** |
| rej_vss_100k | ≥10 | 40.16 (sf_80_low) | 31.97 (sf_0_low) | 32.63 (sf_0_low) | 26.35 (ss_0_low) |
| rej_min | ≥0 | 2.284 (ss_80_low) | 1.854 (ss_80_high) | 1.836 (ss_80_high) | 0.4973 (fs_0_low) |
| startup | ≤10 | 4.008 (fs_80_low) | 5.848 (fs_80_high) | 5.701 (fs_80_high) | 7.596 (fs_80_high) |
| stuck | ±5 | 0.001576 (fs_80_low) | 0.002063 (fs_80_low) | 0.001987 (fs_80_nom) | 0.003262 (sf_80_nom) |
| rej_100k_aggr | ≥20 | 22.3 (ss_0_low) | **14.46 (sf_0_low) ✗** | **15.9 (sf_0_low) ✗** | 22.07 (sf_0_low) |
| aggr_vssc | ≥10 | 39.55 (sf_80_low) | 28.8 (sf_0_low) | 30.31 (sf_0_low) | 26.02 (ss_0_low) |
| sys_err | ±2 | -0.2739 | -0.8133 | 0.7764 | -0.1012 |
| mc_reg | ≤5 | 4.743 | **9.797 ✗** | **8.587 ✗** | 4.222 |
| mc_vos_unit | ≤65 | 46.71 | 46.51 | 44.19 | 46.86 |
<!--/t-->

## The OTA's output against Vref

The row reads "OTA output DC within 10 mV of Vref", in unity gain. Today and in attempts 1 and 2
the loads' trip point is the Vref pin: the replicas' gates and drains sit at Vref, the OTA's input
is tied to Vref, and the row reads the OTA's output minus the Vref pin. In attempt 3 the trip point
is made inside the block (VTRIP) and moves with the supply; an inverter OTA works only with its input
at its inverters' trip point, so its input is tied to VTRIP, and the row reads the output minus
VTRIP: the OTA's own offset. Against the Vref pin the same output reads the trip point's distance
from it, printed by the op bench as `ota_vos_pin`: −95.7 mV at typical on the 4-load pair (commit
87b54b8), far outside 10 mV. A user of attempt 3 would take the OTA's common mode from the VTRIP pin,
not from the reference.

## What follows

Every figure in this section is from the tables above (commit 87b54b8, `make rej-dc-attempts`)
or from the same run's result files under `build/rej_dc_attempts`.

- **Attempt 1** holds VDDctrl: 54.08 to 54.33 dB at DC, the least at ff, 80 °C, 1.62 V. The loads'
  current then runs from −51 % to +115 % of Iref over the 45 corners, in every configuration:
  −33 % to +39 % at 1.80 V alone on the 4-load pair (the replica in its own n-well no longer tracks the loads' body
  effect over process and temperature, and the calibration holds at typical only), +115 % at the
  supply's low end (sf, 0 °C) and −51 % at its high end. Where the current doubles, the pass device's
  transconductance outgrows its decoupling: the 100 kHz rejection reads 17.95 dB by AC and 12.73 dB
  with the aggressor on the 16-load pair (sf, 0 °C, 1.62 V), and the aggressor's row fails on every
  pair. Six replica fingers instead of 48 double the regulator's share of the mismatch: `mc_reg`
  8.57 to 9.80 %.
- **Attempt 2** puts VDDctrl at 31.12 dB at the least (ss, 0 °C, 1.62 V; up to 51.7 dB elsewhere):
  the share of the current in the fingers with their body on the global rail moves with the
  corner, so the tuning holds 30 dB at the corner it was tuned at and much more elsewhere. The current
  row fails as in attempt 1, −49 % to +100 % (−31 % to +38 % at 1.80 V on the 4-load pair), and so do the aggressor's
  100 kHz row at sf, 0 °C, 1.62 V (14.45 to 17.50 dB), the AC 100 kHz row there on the 16- and
  64-load pairs (18.43 and 19.41 dB) and `mc_reg` (8.50 to 9.29 %).
- **Attempt 3** meets both rows: 54.62 to 54.66 dB at DC and the loads within −0.55 % to +0.16 %
  of Iref at every corner of every configuration. It also holds every other row of the specification
  these benches hold: both loops' phase margins (62.09° at the least, VSSctrl, 16 loads, ss, 0 °C,
  1.62 V), the 100 kHz rejection by AC (21.62 dB) and with the aggressor (20.69 dB, 16 loads, ss,
  0 °C, 1.62 V), the pair's current (282.2 nA at most, 4 loads, fs, 80 °C, 1.98 V), the OTA's output
  read against its input at the trip point (within 0.03 mV), and the mismatch Monte Carlo (`mc_reg` 4.22 to
  4.63 %). It fails rows of tubias's own:
  - `rej_vss_dc`, VSSctrl's rejection at DC, 15.86 dB against 30 dB: VSSctrl now carries the whole
    body effect, by construction;
  - `gm_vss`: the VSSctrl loop's phase does not reach −180° below 100 MHz at 17 of the 4-load pair's
    corners and at all 45 of the 64-load pair's (at ff, 0 °C, 1.98 V on the 4-load pair its least
    phase is −157° at 100 MHz, where the loop gain is −71 dB, and the loop gain stays below −19 dB
    above 10 kHz). The bench has no gain margin to read, and the row counts nan as a failure, as
    every check of the project does;
  - two rows hold by little: the rejection's dip `rej_min` by 0.003 dB on the 4-load pair (ss,
    0 °C, 1.98 V), and the start-up in 9.63 ms on the 16-load pair (sf, 0 °C, 1.98 V);
  - against the Vref pin the OTA's output reads −158 to −41 mV (the trip point's distance from Vref
    over the corners on the 4-load pair), not within 10 mV.

**No attempt meets every row**, so none becomes a generator option, and `rej_dc` stays on the list
(`spec/unmet.tsv`) with today's figure, 15.81 dB, and these three attempts. With VPB and VNB on the
global rails, the loads' span must follow the supply by the body factor, and whichever rail
follows reads 16 to 20 dB at DC. Attempt 3 shows that the specification's rows can be met with
VSSctrl as that rail. Two decisions are the user's: whether VSSctrl may follow the supply (its 30 dB
row is tubias's own, not the specification's), and whether the OTA may take its common mode from the
pair's trip-point pin instead of the reference. If the answer to both is yes, attempt 3 needs the
VSSctrl loop's gain-margin reading, more margin for the dip and the start-up, its layout (the
VDDctrl replica's own n-well, the diode), extraction and the fed block before it can be a generator
option.
