# PTAT reference for the IREF pin: hand analysis

Paper design of the reference current source that will feed `tubias_pair`'s IREF pin, built from
`sky130_fd_pr__pnp_05v5_W0p68L0p68` bipolars and a `sky130_fd_pr__res_xhigh_po` resistor, with the
kit's models. The generator builds `tubias_ptat` from it; §12 says what the generator changed and
what its benches measure.

Every number below comes from the tables that one command writes:

```
tclsh analysis/ptat.tcl build/ptat doc/devdata     # 819 s wall (880 s on a repeat) with 3 ngspice at once (nproc = 3)
```

(`doc/devdata/ptat_{vbe,dvbe,res,rtc,check,dcsweep,startup,startup_mc,escape,loop,mc,area,summary}.tsv`;
the same command writes the same bytes twice). Where a figure is
a mean or a spread over rows of a table, the `awk` line that made it is given beside it; where it
is arithmetic on table entries, the arithmetic is shown. Prose gives the reasoning. The script
writes its own decks from the kit's files: the `.lib tt` section's include order with the
`parameters_fet_<corner>` and `parameters_res_<low|nom|high>` files swapped, after the same
`.param` switches (`MC_MM_SWITCH=0`, `MC_PR_SWITCH=0`, `corner_factor=1`, `process_mc_factor=1`,
`mismatch_factor=1`), so the 5 transistor corners cross the 3 resistor corners.

## 1. What the block must do

- **Output**: the IREF pin sinks 8 × iref into an NMOS diode to VSS; the reference sources it from
  the global VDD (the design's own supply, 1.62/1.80/1.98 V). For the shipped configurations (iref = 1 nA per unit) that is
  **8 nA at 27 °C**. The pin sits at the diode's voltage: the checks hold the output at 0.3 to 1.0 V.
- **PTAT**: ideal ratio 353.15/273.15 = 1.293 from 0 to 80 °C, so the OTA's gm = I/(n·U_T) and GBW
  hold over temperature.
- **Budget**: the pair draws 271.1 × iref (4 loads; hand-analysis §5) or 256 × iref (16 and 64
  loads; README) of the 300 nA row, its IREF current included, and occupies 0.0129 / 0.0147 /
  0.0147 mm² of the 0.015 mm² row. Reference + pair should fit both rows.

## 2. Device data

### 2a. The vertical PNP

The kit's `pnp_05v5` subcircuits are `c b e`, and the collector is the substrate: every PNP here
is diode-connected with base and collector on VSS, fed at the emitter. Vbe and β = (Ie − Ib)/Ib
of a diode-connected device (`ptat_vbe.tsv`, tt):

| device | T (°C) | Vbe at 10 pA | Vbe at 1 nA | Vbe at 8 nA | β at 10 pA | β at 1 nA | β at 8 nA |
|---|---|---|---|---|---|---|---|
| W0p68L0p68 | 0 | 0.503 | 0.622 | 0.673 | 2.02 | 7.32 | 9.36 |
| W0p68L0p68 | 27 | 0.430 | 0.559 | 0.616 | 2.71 | 9.43 | 11.90 |
| W0p68L0p68 | 80 | 0.285 | 0.434 | 0.500 | 4.60 | 14.71 | 18.13 |
| W3p40L3p40 | 27 | 0.370 | 0.501 | 0.557 | 1.32 | 6.53 | 9.75 |

β is low (2.7 at 10 pA, 12 at 8 nA, tt 27 °C) and falls with current: the kit's model has a
recombination base current (`ise`, `ne` = 1.64). In the diode connection the base current flows to
VSS with the collector's, so a low β costs nothing but the emitter-to-collector split; it does
distort ΔVbe (below). Across the transistor corners Vbe at 8 nA moves by 2.1 mV at most (0.6143
sf to 0.6163 fs at 27 °C), β by 3× (6.95 sf to 16.92 fs): `awk -F'\t' '$4=="8e-09" && $3=="W0p68L0p68"' doc/devdata/ptat_vbe.tsv`.

ΔVbe of a unit at I_core against N units at I_core/N each (`ptat_dvbe.tsv`; n_eff = ΔVbe/(U_T·ln N)):

| N | ΔVbe at 8 nA, 0 °C (mV) | 27 °C (mV) | 80 °C (mV) | n_eff at 27 °C | 80 °C / 0 °C |
|---|---|---|---|---|---|
| 2 | 17.034 | 18.700 | 21.916 | 1.0430 | 1.287 |
| 3 | 27.019 | 29.657 | 34.748 | 1.0437 | 1.286 |
| 8 | 51.263 | 56.235 | 65.840 | 1.0456 | 1.284 |
| 24 | 78.629 | 86.183 | 100.794 | 1.0485 | 1.282 |

(last column: arithmetic, e.g. 65.840/51.263 = 1.284.) The ratio 80/0 °C is 1.284 for N = 8, within
0.7 % of the ideal 1.293: the model's n_eff (1.047 at 0 °C, 1.040 at 80 °C) falls slightly with
temperature. It barely depends on the core current (N = 8: 56.403, 56.235, 56.115 mV at 4, 8,
16 nA, 27 °C) nor on the transistor corner (56.197 to 56.252 mV at 27 °C). The larger
`W3p40L3p40` is closer to ideal (n_eff 1.0295 for N = 8) but a cell is 41.47 µm² against 13.84 µm²
(`ptat_area.tsv`): the 0p68 is chosen, and its n_eff is absorbed by the resistor value.

### 2b. The resistor: sheet, corners and a temperature-coefficient trap

From two lengths (20 and 100 µm) at 10 nA (`ptat_res.tsv`, combined library):

| width | res corner | Ω per µm | Ω per square | end resistance (Ω) |
|---|---|---|---|---|
| 0.35 | low | 6269.6 | 2194.3 | −175 |
| 0.35 | nom | 7375.9 | 2581.6 | −213 |
| 0.35 | high | 8482.3 | 2968.8 | −251 |
| 0.69 | nom | 3154.6 | 2176.7 | −3 |

The resistor corners are −15.0 % / +15.0 % (6269.6 and 8482.3 against 7375.9), the same at every
transistor corner. At 0.35 µm a square costs more (2582 Ω against 2177 Ω at 0.69: the model's
current-crowding term for w < 0.69) but a µm of length gives 2.34 times the resistance, which is
what sets the area (§5). The ends are a few hundred ohms, nothing against 283 kΩ per finger.

**Temperature coefficient: three different answers from the kit.** The table's `r_over_r27` column:

| source | R(0 °C)/R(27 °C) | R(80 °C)/R(27 °C) | R(0)/R(80) |
|---|---|---|---|
| combined library, as ngspice evaluates it | 1.0000 | 1.0000 | 1.000 |
| discrete library (`libs.tech/ngspice`), tt | 1.0417 | 0.9297 | 1.120 |
| combined model card's `tc1`/`tc2` (res nom), applied by hand | 1.0687 | 0.8766 | 1.219 |

The combined model's body resistor is written `r = {expression with v(t1,t2)}` (its voltage
coefficient), which makes it a behavioural resistor; ngspice then ignores the `tc1`/`tc2` of the
`.model resbody r` card (tc1 = −1.47e-3 − 5e-7·R_sheet = −2.47e-3 /K, tc2 = 2.7e-6, tnom 25). The
discrete library puts tc1 = −1.47e-3 on the instance, where ngspice applies it.

**Confirmed with a minimal deck** (`ptat_rtc.tsv`, 1 MΩ test resistors at 1 µA, the kit's at
10 nA, `tt`, res nom): one `.model rt r tc1=-2.47e-3 tc2=2.7e-6 tnom=25`, three resistors:

| element | R(0 °C)/R(27 °C) | R(80 °C)/R(27 °C) |
|---|---|---|
| `R1 n1 0 rt r={1e6*(1+0*v(n1))}` (value an expression of a node voltage, model card's TC) | 1.0000 | 1.0000 |
| `R2 n2 0 rt r=1e6` (constant value, same card) | 1.0687 | 0.8766 |
| `R3 n3 0 r={1e6*(1+0*v(n3))} tc1=-2.47e-3 tc2=2.7e-6` (expression, TC on the instance) | 1.0687 | 0.8767 |
| kit `res_xhigh_po` w 0.35 l 100, combined | 1.0000 | 1.0000 |
| kit `res_xhigh_po` w 0.35 l 100, discrete | 1.0416 | 0.9297 |

The same card gives a flat resistor the moment the value depends on a node voltage, and the card's
slope when the value is constant or when the coefficients sit on the instance (R3, relative to
27 °C: the instance's tnom is the simulator's 27 °C). So the behaviour is ngspice's, not the kit
body's: a model card's `tc1`/`tc2` do not reach a behavioural resistor. It is a known issue:
**google/skywater-pdk#169, "ngspice does not apply tc1, tc2 to resistors with equation for
r"** (https://github.com/google/skywater-pdk/issues/169, opened 2020-10-06 by R. T. Edwards, open
in the stored copy), which names the two ways out: an ngspice change, or every `r=` equation of a
modelled resistor expanded by R·(1 + tc1·(T − tnom) + tc2·(T − tnom)²). The combined library of
this machine's kit still has the 2020 form. A bench can get the card's slope without touching the
kit by putting the coefficients on the instance (R3) in its own copy of the subcircuit; this
analysis instead scales the finger length (copy B below), which gives the same R(T).

Which slope silicon follows is not something a simulation can settle: the card says −0.25 %/K,
the discrete library −0.15 %/K (its own `tc1` only, no sheet term); the combined library, as
evaluated, 0. This analysis carries both ends: copy A of every check is the resistor as ngspice
evaluates it, copy B has each finger's length scaled by the card's R(T)/R(25 °C) (columns
`*_cardtc_*` of `ptat_check.tsv`).

**What a TC would cost, if the card is right.** I = ΔVbe/R; ΔVbe(80 °C)/ΔVbe(0 °C) = 1.2844
(N = 8, 8 nA, tt; `ptat_summary.tsv` `dvbe_ratio_80_0`). With the card's TC the slope becomes
1.2844 / (0.8766/1.0687) = **1.5658** (`slope_est_card`; the
whole circuit, copy B, gives 1.55 to 1.64, §6); with the discrete library's, 1.4390
(`slope_est_discrete`). A resistor of positive TC in series can take the slope back to
353.15/273.15 = 1.2929: `res_high_po` (p+ poly, 994.9 Ω/µm at w 0.35, a constant-valued model card
whose TC ngspice applies: R(0)/R(27) = 0.9873, R(80)/R(27) = 1.0301, about +0.054 %/K) and
`res_generic_po` (n+ poly, 0.9765 / 1.0496, +0.09 %/K, but 16394.6 Ω for 100 µm, 6 times less per µm). For the total R(T) to
go as ΔVbe(T) divided by the ideal slope, the high_po share must be x = R_high/R_xhigh =
(f_x(80) − q·f_x(0)) / (q·f_h(0) − f_h(80)) with q = 1.2844/1.2929 (`comp_*` rows of the summary;
the arrays drawn by the kit's generators, `ptat_area.tsv`):

| TC of res_xhigh_po believed | x | res_xhigh_po | res_high_po | arrays (µm²) |
|---|---|---|---|---|
| card (−0.25 %/K) | 3.750 | 1.4920 MΩ, 6 × 33.743 µm | 5.5958 MΩ, 141 × 38.920 µm | 243.7 + 5288.7 = 5532.4 |
| discrete (−0.15 %/K) | 2.135 | 2.2607 MΩ, 8 × 38.341 µm | 4.8272 MΩ, 122 × 38.800 µm | 345.3 + 4570.9 = 4916.2 |

against 971.3 µm² for the resistor now: **5 to 5.7 times the resistor area, 0.0049 to 0.0055 mm²,
more than twice what the area row leaves beside the smallest pair (§5)**. `res_generic_po` would be
worse still. So a series TC correction is not affordable in this block; the other means are a
CTAT share of the output current (a Vbe/R branch: Vbe ≈ 0.6 V at a few nA needs a resistor of order
100 MΩ, worse still; arithmetic, not simulated), a trim of the slope at test (two temperatures), or accepting the super-PTAT
slope and holding the OTA's GBW with something else. Which of these, if any, waits for the answer to
which TC is real (§11).

The kit's process Monte Carlo does not vary this resistor either: `parameters_res_nom.spice` gives
its sheet resistance as `2000 + MC_PR_SWITCH*GAUSS(0,0.04,1)`, a relative deviation of a nominal 0,
i.e. zero. A lone resistor of the design's size had σ = 0.000 % over 200 process runs and 0.242 %
over 200 mismatch runs (`ptat_mc.tsv`, column `r_test_Mohm`; `awk -F'\t' 'NR>1{n[$1]++;s[$1]+=$6;q[$1]+=$6*$6}END{for(k in n){m=s[k]/n[k];v=q[k]/n[k]-m*m;if(v<0)v=0;print k,100*sqrt(v)/m}}' doc/devdata/ptat_mc.tsv`).
Its ±15 % spread lives only in the resistor corners, which is why they are crossed here.

## 3. Topology

A PTAT current from ΔVbe is I = n_eff·U_T·ln N / R. At 8 nA and N = 8 that is R = 56.235 mV / 8 nA =
**7.03 MΩ** (`ptat_summary.tsv`, `r_from_dvbe`), 953 µm of 0.35 µm poly. Candidates, all with the
same ΔVbe cell (numbers: ΔVbe from `ptat_dvbe.tsv` at the core current, R area from the drawn
array, 971.3 µm² for 7.09 MΩ = 137 µm²/MΩ, `ptat_area.tsv`):

| | topology | core current per branch | R (MΩ) | R area (µm²) | own current (2 core branches) | note |
|---|---|---|---|---|---|---|
| T1 | self-biased ΔVbe cell, core = output, output mirror 1:1 | 8 nA | 7.03 | ≈ 963 | 16 nA | chosen |
| T2 | core at 2× the output, output mirror 2:1 down | 16 nA | 56.115/16 = 3.51 | ≈ 481 | 32 nA | halves R, fails the current row at 27 °C already (§8) |
| T3 | core at ½ the output, output mirror 1:2 up | 4 nA | 56.403/4 = 14.10 | ≈ 1932 | 8 nA | saves 8 nA, doubles the largest area |
| T4 | weak-inversion MOS β-multiplier (no PNP), I = n·U_T·ln K/R | 8 nA | ≈ 1.42 × 7.03 = 10.0 | ≈ 1370 | 16 nA | n = 1/(27.3 /V × 25.87 mV) = 1.42 from `doc/devdata/replica.tsv` (nfet gm/Id at 27 °C); not the specification's PNP; n moves with process |

Two further "less R" tricks were weighed and rejected with numbers: a smaller emitter ratio
(N = 3: 29.657 mV, R = 3.71 MΩ) halves R but doubles the current error per mV of offset
(1/ΔVbe: 3.4 %/mV against 1.8 %/mV at N = 8), and the offset of the forcing pair is already the
second largest mismatch term (§6); a larger one (N = 24: 86.183 mV, 10.77 MΩ) lowers it to
1.2 %/mV for 53 % more resistor and a 7 × 7 PNP array (678 µm² against 346 µm²). An op-amp that
forces the two emitters (instead of a self-biased NMOS pair) would give the PMOS mirror equal drain
voltages and better supply rejection, but adds a tail and a compensation capacitor to a budget that
has no room (§7) and the same offset problem.

**Choice: T1, N = 8.** Its own current (two core branches) is the least of the options that keep the
resistor near 1000 µm²; T2 breaks the current row and T3 the area row outright.

## 4. The chosen circuit

```
 VDD ──┬───────────────┬───────────────┬──────────── (bodies of the PMOS on VDD)
      M3 (diode)      M4              M5
      M3c             M4c             M5c ──── OUT (IREF pin)
       │ P             │ G
      M2c             M1c (diode: gate = G)
      M2  gate G      M1  gate G                 start-up: CS  VDD→S (MIM 5 × 5 µm)
       │ a             │ e1                                MST P→VSS, gate S
       R (25 × 38.467 µm, w 0.35)                          MSK S→VSS, gate G (thick oxide)
       │ e2            Q1 (1 × W0p68L0p68)
      Q2 (8 × W0p68L0p68)          all PNP: base and collector on VSS
```

- **PNP**: Q1 one unit, Q2 eight units of `sky130_fd_pr__pnp_05v5_W0p68L0p68`, each unit its own
  instance (own mismatch draw). Common-centroid layout: a 3 × 3 block with Q1 in the centre and Q2
  around it, inside a ring of 16 dummies (emitters tied to VSS): 5 × 5 cells at the kit's 3.72 µm
  pitch = 25 × 13.84 = 346 µm².
- **Resistor**: R = 56.235 mV / 8 nA = 7.029 MΩ; with this R the output came out at 8.0665 nA (the
  mirrors' and pair's small errors), so the script scales R once: **7.0879 MΩ = 25 fingers of
  `sky130_fd_pr__res_xhigh_po_0p35`, 38.467 µm each, in series** (≈ 2748 drawn squares of 0.35 µm). The kit's generator draws them (`nx 25`, guard ring) in 21.93 × 44.29 µm = **971.3 µm²**;
  the same R at 0.69 µm needs 57 fingers of 39.4 µm, 3070.4 µm². Add one dummy finger at each side
  of the array in layout (≈ 2 × 0.83 µm × 44 µm ≈ 73 µm², an estimate from the 0.35 + 0.48 µm pitch
  of the generator's rules) so the outer fingers etch like the inner ones; matching does not matter
  for a single resistor, its absolute value does (§6).
- **Forcing pair** M1/M2: `nfet_01v8` 4/8 µm, in weak inversion, so V(e1) = V(a) and ΔVbe sits across R.
- **PMOS mirror** M3 (diode), M4, M5 (output, 1:1): `pfet_01v8_lvt` 4/8 µm. Why lvt: the right
  branch needs VDD ≥ Ve + V_DS(M2) + V_SG(M3). In an exploratory scan (not in the tables) a `pfet_01v8` needed 0.86 to
  1.03 V of V_SG at 8 nA at ss, 0 °C over the nine W/L tried (0.5/4 to 8/4, 2/16), leaving nothing
  for M2 at 1.62 V (Ve = 0.673 V); the lvt device needed 0.42 to 0.58 V. The table confirms the margin with lvt: the NMOS composite
  keeps at least P − a = 0.380 V (sf, R low, 0 °C, 1.62 V) and the PMOS composite VDD − G =
  0.322 V (fs, R low, 0 °C, 1.62 V):
  `awk -F'\t' 'NR>1 && $4=="1.62"{v=$16-$13; if(min==""||v<min){min=v}} END{print min}' doc/devdata/ptat_check.tsv`.
- **Self-cascodes**: every mirror and pair device has a shorter, wider, lower-threshold device on
  its drain side with the same gate (PMOS: `pfet_01v8_lvt` 16/2; NMOS: `nfet_01v8_lvt` 4/2). They
  make M1 and M2 see the same drain voltage, and M3/M4/M5 likewise, whatever VDD and the output
  voltage. The first design without them moved by 19 %/V of supply at tt, 27 °C (exploratory run;
  the forcing pair's drain-induced offset rose by about 2 mV over 1.62 to 1.98 V); with them the
  worst corner is 2.31 %/V (§6). They cost no headroom worth the name (the margins above include them).
- **Start-up** (§7): a power-on kick. CS (`cap_mim_m3_1` 5 × 5 µm) from VDD to S; MST (`nfet_01v8`
  0.42/4) pulls P to VSS while S is high; MSK (`nfet_g5v0d10v5` 0.42/1, thick oxide, gate on G)
  discharges S once the core runs. No static path.

## 5. Area

From the kit's Magic generators (`ptat_area.tsv`, bounding boxes):

| part | count × area (µm²) | µm² |
|---|---|---|
| resistor array, 25 fingers, guard ring | 1 × 971.3 | 971.3 |
| PNP array 5 × 5 (1 + 8 + 16 dummies), 3.72 µm pitch | 25 × 13.84 | 346.0 |
| PMOS mirror 4/8 lvt | 3 × 61.7 | 185.1 |
| PMOS cascodes 16/2 lvt | 3 × 72.0 | 216.0 |
| NMOS pair 4/8 | 2 × 60.8 | 121.6 |
| NMOS cascodes 4/2 lvt | 2 × 24.2 | 48.4 |
| start-up MST 0.42/4, MSK 0.42/1 (thick oxide), CS (MIM 5 × 5 µm) | 15.0 + 9.8 + 37.0 | 61.8 |
| **devices** | | **1950.2** |

With the resistor's dummy fingers (≈ 73 µm²) and, as an assumption, 30 % for wiring and spacing of
the MOS devices (0.3 × 595.9 = 178.8 µm²), the reference needs **≈ 0.0022 mm²** (1950.2 + 73 +
178.8 = 2202 µm²). CS is on metal 3/4 and can sit over the MOS devices; MSK is the block's only
thick-oxide device and brings the thick-oxide spacing rules with it, which the generator's bounding
box does not include (not quantified here). The pair leaves
0.015 − 0.0129 = 0.0021 mm² (4 loads) and 0.0003 mm² (16 and 64 loads). **It does not fit beside
the 16- and 64-load pairs, by about 0.0019 mm² (13 % of the row)**, and only just, if at all, beside
the 4-load pair. The reason is the resistor: 7 MΩ of the kit's highest-resistance poly is 0.001 mm²
by itself. The MIM capacitors already sit over the pair's devices (hand-analysis §8), so there is
no free area under them. A better-matched mirror (§6) adds more.

## 6. Transistor-level results

Copy A (resistor as ngspice evaluates it) / copy B (card's TC), output at 0.9 V unless stated
(`ptat_summary.tsv`, aggregated by the script from `ptat_check.tsv`; 5 transistor × 3 resistor
corners × 0/27/80 °C × 1.62/1.80/1.98 V × output 0.3/0.5/0.7/0.9/1.0 V):

| quantity | ngspice (A) | card TC (B) |
|---|---|---|
| output at tt, R nom, 27 °C, 1.80 V | 8.000 nA | 8.0398 nA |
| ratio 80 °C / 0 °C, tt, R nom (9.4023/7.2805; 10.7699/6.8498) | 1.291 | 1.572 |
| ratio 80/0 °C, every process × resistor corner | 1.2891 to 1.3404 | 1.5533 to 1.6412 |
| output at 27 °C against 8 nA, every process × resistor corner | −13.19 % to +18.03 % | −12.74 % to +18.58 % |
| output against the PTAT target 8 nA × T/300.15 K, every corner and temperature | −13.36 % to +20.87 % | −18.59 % to +36.62 % |
| supply sensitivity, largest \|ΔI/I\|/ΔVDD over 1.62 to 1.98 V | 2.31 %/V | 2.31 %/V |
| output voltage 0.3 to 1.0 V, largest \|ΔI/I\| | 0.61 % | 0.62 % |
| own supply current at typical (VDD current less the output) | 15.943 nA | — |
| own supply current, largest (fs, R low, 80 °C, 1.98 V, 0.3 V out) | 22.57 nA | 25.54 nA |
| of which the start-up (design less the core without it), every check point | 6.6 to 20.3 pA | — |

- **Slope.** As ngspice evaluates the kit, the reference is PTAT to within 3.7 %: 1.289 to 1.340
  against 1.293. With the card's resistor TC it is super-PTAT, 1.55 to 1.64: the resistor's −22 %
  from 0 to 80 °C comes on top of ΔVbe's +28 %. A gm-constant bias wants 1.29; so on the card's
  word this reference would over-correct, making the OTA's GBW rise by about 1.57/1.29 = 1.22 from
  0 to 80 °C, about as much as a constant current makes it fall. Correcting it needs a second
  temperature coefficient (a resistor of positive TC in series, or a CTAT share of the current);
  §2b prices the series resistor at 5 to 5.7 times the present resistor area; open (§11).
- **Process corners alone** move the output by little: at 27 °C, R nom, from 7.9725 nA (sf) to
  8.0427 nA (fs), −0.34 % to +0.53 % (`awk -F'\t' '$2=="nom" && $3==27 && $4=="1.80" && $5=="0.9"' doc/devdata/ptat_check.tsv`).
  Against the PTAT target at 0 °C (8 × 273.15/300.15 = 7.2804 nA) they give 7.2532 to 7.3112 nA,
  at 80 °C (9.4128 nA) 9.3671 to 9.7448 nA (fs is the outlier: +3.5 %). **The resistor corners
  dominate**: −13.2 % (R high) and +18.0 % (R low) at 27 °C. Only a trim of the resistor (or a
  reference whose current does not depend on an absolute resistance) removes them.
- **Supply and load**: 2.31 %/V at the worst corner, i.e. ±0.42 % over 1.62 to 1.98 V; 0.61 % over
  0.3 to 1.0 V of output voltage. The self-cascodes did this (§4).
- **DC sweep of VDD from 0 V** (`ptat_dcsweep.tsv`): at every corner the sweep ends on the same
  solution as the operating point (largest difference 0.0002 nA). It proves nothing about start-up:
  a quasi-static sweep cannot see the slow charging of §7a. The sweep runs first in its deck; run
  after the deck's 15 operating points, 3 of the 45 sweeps (an earlier run, not in the tables)
  ended on a non-physical point with P at −0.62 V and tens of µA, which KCL at P excludes (every
  device on P can only source into it below VSS).

**Monte Carlo** (200 runs each, seed 11, tt, 27 °C, 1.80 V; `ptat_mc.tsv`):

| kind | mean (nA) | σ/µ of the output |
|---|---|---|
| mismatch (section `tt_mm`) | 7.9863 | **8.47 %** |
| process (section `mc`, its knobs redrawn once per run as `tubias::process_knobs` does) | 8.0033 | 0.12 % |

The process figure is small because the section varies neither the resistor (§2b) nor, much, the
PNP; the resistor corners (±15 %) stand for process here. The mismatch figure breaks down as
(`awk -F'\t' '$1=="mismatch"{n++;r=$3/$4;s+=r;q+=r*r;c+=$4;cq+=$4*$4;e+=$7;eq+=$7*$7}END{m=s/n;mc=c/n;me=e/n;print 100*sqrt(q/n-m*m)/m,100*sqrt(cq/n-mc*mc)/mc,sqrt(eq/n-me*me)}' doc/devdata/ptat_mc.tsv`):
output mirror M5 against M3, σ(Iout/Icore) = 4.77 %; core current 5.06 %, of which the forcing
pair's offset σ(V(e1) − V(a)) = 1.673 mV is 1.673/56.2 = 3.0 % and the rest the M3/M4 ratio and the
PNPs. The lvt PMOS 4/8 matches poorly at 8 nA in weak inversion. To reach 3 % overall, by Pelgrom
scaling, the three PMOS need about (4.77/2)² ≈ 6× their area (≈ +930 µm²) and the pair
(3.0/1.5)² = 4× (≈ +360 µm²), which the area row cannot give (§5). A user who needs better
absolute accuracy will trim R, which also takes out the mirror's and pair's errors at one temperature.

## 7. Start-up

### 7a. What holds the core low: slow charging of the gates, not a second state

The first version of this analysis found 5 of 45 transients stuck at 2 to 64 pA with its leaker
start-up and put it down to thin-oxide gate tunnelling of the forcing pair on node G. The kit's
models do not support that: none of the 373 `igcmod` switches in `models_fet.spice` is set, and
no `igbmod` either (`model_igmod_nonzero` = 0 in `ptat_summary.tsv`): the simulator has no gate
tunnelling to give. Three measurements say what happens instead.

**There is no second DC state.** With the loop opened at the PMOS gate P (the gates driven at Vp,
M3's and M2c's drains held at Vp by two sources; `ptat_loop.tsv`, 1.62 V, R nom), the current M2
pulls out of P against what M3 puts in is, over every transistor corner and temperature:

| corner | T (°C) | lowest current of the sweep (pA) | ratio there | at 100 pA | at 1 nA | at 4 nA | smallest up to 4 nA | ratio 1 at (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.0674 | 57.627 | 2.677 | 2.036 | 1.307 | 1.326 | 7.2260 |
| tt | 27 | 0.3954 | 15.745 | 2.699 | 2.082 | 1.359 | 1.360 | 7.9411 |
| tt | 80 | 11.4915 | 9.890 | 3.124 | 2.162 | 1.448 | 1.459 | 9.3285 |
| ss | 0 | 0.0257 | 139.273 | 2.668 | 2.033 | 1.306 | 1.325 | 7.2167 |
| ss | 27 | 0.0657 | 61.638 | 2.686 | 2.079 | 1.358 | 1.361 | 7.9313 |
| ss | 80 | 1.6729 | 11.957 | 2.745 | 2.151 | 1.447 | 1.460 | 9.3147 |
| ff | 0 | 0.5063 | 12.493 | 2.694 | 2.039 | 1.308 | 1.329 | 7.2357 |
| ff | 27 | 3.6859 | 9.373 | 2.780 | 2.087 | 1.360 | 1.362 | 7.9524 |
| ff | 80 | 73.2174 | 9.034 | 7.075 | 2.280 | 1.457 | 1.472 | 9.3644 |
| sf | 0 | 0.0166 | 220.107 | 2.664 | 2.032 | 1.305 | 1.307 | 7.2090 |
| sf | 27 | 0.0349 | 114.354 | 2.682 | 2.077 | 1.357 | 1.365 | 7.9243 |
| sf | 80 | 0.4884 | 19.616 | 2.721 | 2.149 | 1.446 | 1.463 | 9.3078 |
| fs | 0 | 2.9166 | 8.759 | 2.745 | 2.042 | 1.308 | 1.311 | 7.2423 |
| fs | 27 | 17.9635 | 8.767 | 3.350 | 2.100 | 1.362 | 1.367 | 7.9632 |
| fs | 80 | 247.0629 | 7.922 | - | 2.885 | 1.500 | 1.503 | 9.5015 |

From the lowest current of the sweep (V_SG = 0.01 V) up to 4 nA the ratio stays above 1
(smallest 1.307, sf 0 °C), and it crosses 1 once, at the operating point (7.2090 to 9.5015 nA): whatever the
current, M2 discharges P faster than M3 charges it, so the current can only grow. The DC sweep
from 0 V agrees (§6). A stuck run is a slow run.

**It is slow because pA charge the gates.** Without any start-up (`ptat_escape.tsv`: 10 µs ramp to
1.62 V, 200 ms simulated, the gates of P and G wired through 0 V sources) the core reaches 2 % of its
DC value after 36.828 ms at sf 0 °C, 25.192 ms at ss 0 °C, 10.348 ms at sf 27 °C, 5.956 ms at tt 0 °C and 3.96 ms at ss 27 °C; every other corner within 0.145 ms. At ss, 0 °C, 2 and 5 ms after the ramp:

| ss, 0 °C, R nom | at 2 ms | at 5 ms |
|---|---|---|
| output (= mirror) current | 6.636 pA | 4.596 pA |
| V(G), V(P) | 0.1791 V, 1.3910 V | 0.2843 V, 1.4058 V |
| current into the gates on G (M1, M2, M1c, M2c) | 6.814 pA | 4.233 pA |
| slope of G, and C = current / slope | 43.995 mV/ms, 0.155 pF | 29.825 mV/ms, 0.142 pF |
| current into the gates on P, and C | 3.968 pA, 0.393 pF | 0.794 pA, 0.387 pF |
| emitter current of Q1, of Q2 (8 units) | 0.0835 pA, 0.2795 pA | 0.1405 pA, 0.7850 pA |

The mirror carries 4.596 pA. Of M4's current into G, 4.233 pA flows into the gates of M1, M2,
M1c, M2c, which charge at 29.825 mV/ms, i.e. a gate capacitance of 0.142 pF on G; Q1 gets
0.1405 pA. That is the "difference drawn by the gates on node G" the first analysis saw: a
displacement current, C·dV/dt, not tunnelling. G sits at 0.2843 V and has to climb to its
operating 1.2798 V (`ptat_check.tsv`, ss, R nom, 0 °C, 1.62 V) before M1 and M2 carry nA:
0.142 pF × (1.2798 − 0.2843) V / 4.596 pA = 31 ms at this current (arithmetic), the order
of the 25.192 ms the run takes. The loop gain is there (2.804 at 10 pA, ss 0 °C, `ratio_10pA`) but it multiplies
picoamperes that fill 0.1-pF nodes.

**Why cold.** What the core starts from is the current that flows just after the ramp, set by
subthreshold and junction currents that fall steeply with temperature: the smallest output current
of the escape runs is 4.332 pA at ss 0 °C, 16.999 pA at ss 27 °C and 9344.240 pA, its DC value, at ss 80 °C
(`iout_min_pA`); at 80 °C every corner is at its DC value within 145 µs, at 0 °C the sf corner
needs 36.828 ms. A start-up therefore has to inject charge, not balance leakages: the first
analysis' leaker (an always-on lvt PMOS against an nfet on G) had to be strong enough to beat the
pA of the cold corners, and drew up to about 210 nA at fast-PMOS 80 °C corners (first version of
this analysis; the leaker is no longer in the check table).

### 7b. The start-up: a power-on kick sensed on G

```
 VDD ──┤├── S        CS: cap_mim_m3_1 5 × 5 µm
            S ── gate MST (nfet_01v8 0.42/4): P → VSS
            S ── drain MSK (nfet_g5v0d10v5 0.42/1, thick oxide): S → VSS, gate G
```

- **On**: CS lifts S with the supply as VDD rises. S has no DC path except MSK, so it holds what the
  edge gave it; while S is above MST's threshold, MST pulls P towards VSS, the mirror conducts
  hard and charges G in microseconds. The "on" condition is the supply edge stored on CS, not a
  balance of two leakages.
- **Off**: MSK discharges S once G is up. G runs at 0.9569 to 1.2985 V over every check point
  (`ptat_check.tsv`, column `vg`); in the slow escape of §7a it is at 0.0734 V (sf 0 °C) to
  0.6736 V (ss 27 °C) 2 ms after the ramp (`ptat_escape.tsv`, the corners not yet started). MSK is
  thick-oxide so that its threshold sits between the two and the kick is not cut short while the
  core still runs at picoamperes. Exploratory runs (not in the tables; 69 transients like the
  table's, with R low/high at ss and sf 0/27 °C, an earlier sizing): with MST's source on e1, as in
  the first analysis, the slowest run took 1.9 ms with the thick-oxide MSK, 5.7 ms with a
  `nfet_01v8` 0.42/1 as MSK and 4.5 ms with CS 3 × 3 µm; with MST's source on VSS, 1.0 ms.
- **No static current**: once S is at 0 V, MST has V_GS = 0 and MSK V_DS = 0. Measured as the VDD
  current of the design less the same core without start-up (copy C of `ptat_check.tsv`, every
  corner, supply and output voltage): 6.6 to 20.3 pA, output included; the output moves
  by +0.0259 % to +0.0827 % (`su_*` rows of the summary). By reasoning (the table does not
  separate them) they are MST's off-state current out of P and the junction currents of the added
  devices; the target was ≤ 1 nA and ≤ 0.5 %.

**Transients** (`ptat_startup.tsv`; VDD ramps of 10 µs and 1 ms to 1.62 V and 10 µs to 1.98 V, 6 ms
simulated; every transistor corner at 0/27/80 °C with R nom, and R low/high at the cold corners
ss 0 °C, sf 0 °C, sf 27 °C, tt 0 °C; `never` = not within 2 % of the DC value at 6 ms):

| start-up | runs | not within 2 % at 6 ms | where |
|---|---|---|---|
| none | 69 | **31** | ss 0 °C (9: every ramp, every resistor corner), sf 0 °C (9), sf 27 °C (9), tt 0 °C (4: R nom and low on the 1 ms ramp, R high on both ramps to 1.62 V) |
| leaker (the first analysis' design: MST into e1, ML `pfet_01v8_lvt` 4/0.5; R nom only) | 45 | **5** | sf 0 °C (3), sf 27 °C (1 ms ramp), ss 0 °C (10 µs to 1.62 V) |
| **kick (the design)** | 69 | **0** | — |

(`awk -F'\t' '$13=="never"' doc/devdata/ptat_startup.tsv | cut -f1-6`.) With the kick, the
10 µs ramps are within 2 % 5.6 µs after t = 0 at the latest, the 1 ms ramps 1.0068 ms (i.e.
within the ramp or just after it); the largest supply current after the ramp is 0.069 µA (the kick
itself, over in microseconds; column `ipeak_after_ramp_uA`). The start-up transients are integrated
with Gear: with the trapezoidal rule one deck (tt, R high, 0 °C) aborted ("timestep too small" on a
PNP during the kick of the 10 µs ramp to 1.98 V).

**Under mismatch** (`ptat_startup_mc.tsv`: sections ss_mm, sf_mm, tt_mm at 0 °C and sf_mm at 27 °C,
20 runs each, seed 5, two copies per run on the 10 µs and the 1 ms ramp, each against its own
DC value): 0 of 160 transients not within 2 % at 6 ms; the outputs span 6.0482 to 8.9430 nA
(the mismatch spread).

**Exploratory** (runs not in the tables): ramps of 10 ms and 100 ms to 1.62 V at tt, ss and sf 0 °C,
sf 27 °C, ff and fs 80 °C all started during the ramp (within 2 % at 70 to 87 % of the ramp time,
VDD 1.13 to 1.40 V); without start-up the 10 ms ramp stayed low at ss and sf 0 °C.

**What it does not cover.** The kick fires on a supply edge. If the core were knocked out later
while VDD stays up, S is at 0 V and nothing re-arms it; the core would still restart by itself
(§7a: no second DC state) but at the slow pace of the table above (tens of ms cold). A supply dip
should re-arm S by about the dip's depth (not simulated). In silicon the thin-oxide gates do leak (the kit's cards omit
it), which changes the slow escape but not the kick; CS should have its bottom plate on VDD so S
carries only the top plate and MST's gate.

## 8. Current budget against the pair

All currents at iref = 1 nA; the pair's multiple from hand-analysis §5 (4 loads: 271.1) and the
README (16 and 64 loads: 256); the reference's own current is the VDD current less the output
(`own_nA` of `ptat_check.tsv`, output at 0.9 V, 1.80 V): its two core branches, the start-up adding
picoamperes (§7b).

| | 4 loads | 16 / 64 loads |
|---|---|---|
| 27 °C, tt: pair + own (15.943 nA measured) | 271.1 + 15.9 = 287.0 nA | 256 + 15.9 = 271.9 nA |
| 80 °C, tt: pair scaled with Iref (× 9.4023/8.0004 = 1.1752) | 318.6 nA | 300.9 nA |
| 80 °C, tt: + own (18.745 nA measured) | 337.3 nA | 319.6 nA |
| 80 °C, R low corner, tt (iout 11.0474 nA, × 1.3809): pair + own (22.026 nA) | 396.4 nA | 375.5 nA |

**With a PTAT Iref the pair alone exceeds 300 nA at 80 °C** (4 loads by 19 nA, 16/64 loads by
1 nA): everything the pair draws is mirrored from IREF, so it rises 17.5 % from 27 to 80 °C. The
reference's own 16 to 19 nA (core) then takes the total to 337 / 320 nA at typical process, 12 % /
6.5 % over the row, and the low-resistor corner to 396 / 376 nA. To fit at 80 °C at typical
process the shipped iref would have to fall to 300/337.3 = 0.89 nA (4 loads) or 300/319.6 = 0.94 nA
(16/64 loads) at 27 °C, and to 300/396.4 = 0.76 nA / 300/375.5 = 0.80 nA to cover the
low-resistor corner; that
trades the OTA's GBW for the row and is the user's call, not this analysis'.

## 9. The ±15 % inverter-current row against a PTAT Iref

The regulator holds every load at Iref (hand-analysis §5b: systematic error under 2 %), so the
loads follow the reference. Relative to their own 27 °C value (tt, R nom, 1.80 V):

| | 0 °C | 80 °C |
|---|---|---|
| ngspice (A): 7.2805, 9.4023 against 8.0004 nA | −9.0 % | **+17.5 %** |
| card TC (B): 6.8498, 10.7699 against 8.0398 nA | −14.8 % | **+34.0 %** |
| ideal PTAT: 273.15/300.15, 353.15/300.15 | −9.0 % | **+17.7 %** |

So the specification's row "inverter current within ±15 % of typical over tt/ff/ss/sf/fs and 0 to 80 °C",
read with "typical" as the 27 °C current, **fails at 80 °C by construction** with any PTAT Iref
(even an ideal one), and by 19 points with the card's resistor TC. Read against a PTAT target
(the design value at each temperature, which is how `spec.tsv`'s `iload` row is worded today:
"typical is the reference current per unit the loop is built to hold"), the transistor corners stay
within −0.5 % to +3.5 % (§6), but the resistor corners alone reach −13.4 % to +20.9 %, which also
breaks ±15 % without a trim. Options (none chosen here; no limit is relaxed):

1. Keep the `iload` row as the regulator's row (loads against the Iref actually delivered, ideal or
   PTAT) and give the reference rows of its own (§10), so the two effects are measured apart.
2. Hold the loads against a PTAT target, with the reference's resistor trimmed (or its ±15 % corner
   excluded as a trimmed quantity).
3. Keep a constant Iref for the ±15 % row and accept the OTA's GBW falling with temperature: the
   ASV-generator paper used PTAT precisely to hold GBW (its Table 5 shows its current moving 1.945 to 3.56 nA
   from 0 to 80 °C).
4. Ask the user to word the specification's row to name the quantity it means (current, or current over its PTAT target).

## 10. Expected rows and proposed limits

| row | measured here | proposed limit | reason |
|---|---|---|---|
| output at typical (tt, R nom, 27 °C, 1.80 V, 0.9 V out) | 8.000 nA | 8 nA ± 2 % | R sized from ΔVbe and trimmed once in the script; the generator must do the same per iref |
| ratio 80/0 °C | 1.289 to 1.340 (ngspice); 1.553 to 1.641 (card TC) | 1.25 to 1.40 | ideal 1.293; the card-TC figures fail it (open question 1) |
| spread over process incl. resistor corners, 27 °C | −13.19 % to +18.03 % | ±20 % untrimmed | the resistor's ±15 % and its 1/R; transistor corners alone −0.34 % to +0.53 % |
| supply sensitivity 1.62 to 1.98 V | 2.31 %/V worst | ≤ 3 %/V | self-cascodes |
| output voltage 0.3 to 1.0 V | 0.61 % | ≤ 1 % | self-cascoded output |
| start-up, 0 V, ramps 10 µs and 1 ms, every corner | 0 of 69 stuck (45 at R nom, 24 at R low/high at the cold corners); 0 of 160 under mismatch; slowest 1.0068 ms | within 2 % in 6 ms at every run | met (§7b) |
| mismatch MC σ/µ | 8.47 % | ≤ 5 % (needs ≈ 2× mirror area) or info | pair offset 3.0 %, output mirror 4.77 % |
| process MC σ/µ | 0.12 % | info only | the kit's section `mc` varies no resistor |
| own supply current | 15.943 nA typical; 22.57 nA largest (fs, R low, 80 °C, 1.98 V); start-up's share 6.6 to 20.3 pA | ≤ 20 nA at every corner | two core branches of a PTAT current: **fails** at R low, 80 °C (75 of 675 check points, every transistor corner there: `awk -F'\t' 'NR>1 && $8>20' doc/devdata/ptat_check.tsv`); the start-up is not the cause |
| start-up's effect on the output | +0.0259 % to +0.0827 % | ≤ 0.5 % | MST's off-state current out of P (reasoning) |
| reference + pair current | 287.0 nA (4 loads, 27 °C); 337.3 nA at 80 °C | ≤ 300 nA (specification) | **fails** at 80 °C (§8) |
| reference area | ≈ 0.0022 mm² | pair + reference ≤ 0.015 mm² | **fails** for 16/64 loads by ≈ 0.0019 mm² (§5) |

## 11. What remains for the generator and layout phase

1. **Resistor temperature coefficient**: that ngspice drops the combined card's TC is confirmed and
   known (skywater-pdk #169, §2b); which of 0, −0.15 %/K (discrete library) or −0.25 %/K (combined
   card) silicon follows is not, and needs the foundry's data or a measurement. If it is the card,
   the slope is 1.57 and a series `res_high_po` correction costs 5 to 5.7 times the resistor's
   area (§2b), which this block does not have: the choice between a slope trim, a different way of
   holding the OTA's GBW, or a relaxed slope row goes to the user.
2. **Start-up** (§7): the power-on kick starts every transient of the table, the resistor corners
   at the cold corners and the mismatch runs, with picoamperes of own current. Still open: it does
   not re-arm without a supply edge (the core then restarts by itself, slowly at cold); the S node
   must be checked on the extracted layout (CS's bottom plate on VDD, the thick-oxide MSK's
   spacing); silicon's thin-oxide gate leakage, absent from the kit's cards, changes the slow escape
   of §7a and is not simulated.
3. **Budget**: the 300 nA row cannot hold a PTAT Iref at 80 °C at iref = 1 nA (§8); decide iref,
   or the row, with the user. The area row cannot hold the reference beside the 16/64-load pairs.
4. **Matching**: 8.47 % σ/µ; larger PMOS (and pair) cost area the row does not have; or a trim.
5. **Generator**: R scales as 1/iref (iref 0.75 to 1.05 nA → 9.45 to 6.75 MΩ from 7.0875 MΩ × 1/iref),
   finger count ⌈R/(7375.9 Ω/µm × 40 µm)⌉; a trim step like the script's; the output into the
   pin's cascode diode (0.3 to 1.0 V covered).
6. **Layout**: common-centroid 5 × 5 PNP array with 16 dummies, resistor array with a dummy finger
   each side and its guard ring, PMOS/NMOS pairs interleaved; the pair's MIM capacitors cannot
   cover the reference (their area is already spent over the pair).
7. **Benches**: a start-up transient per corner (the DC sweep from 0 V cannot see a slow start;
   integrate with Gear, §7b), the resistor corners crossed with the transistor corners, and a
   mismatch Monte Carlo.

## 12. What the generator builds (2026-12-16)

`tubias::ptat_circuit` (lib/tubias/circuit.tcl) draws the circuit of §4 from the parameter dict
(params.tcl, `ptat_*`), with these changes, each for a reason measured by the benches:

| | §4 | generator | why |
|---|---|---|---|
| PMOS mirror, NMOS pair | 4/8 µm | **8/16 µm** (four times the gate area, the same W/L) | mismatch σ/µ 8.06 % (seed 12; 8.47 % with seed 11) against the 5 % row; 8/16 gives 4.0 % (Pelgrom: half) with the same V_SG and headroom |
| R at iref = 1 nA | 7.0879 MΩ, 25 × 38.467 µm | **7.0620 MΩ, 24 × 39.92 µm** | trimmed once more for the larger devices (7.9708 nA untrimmed); fingers of at most 40 µm on the 10 nm grid; scaled as 1/iref (32 fingers at 0.75 nA, 23 at 1.05 nA) |
| kick capacitor | VDD on the top plate | **bottom plate (m3) on VDD** | §7b: S carries only the top plate and MST's gate |
| dummies | 16 PNPs, a resistor finger each side | the same, in the device list | so that LVS compares them |
| fingers | — | **mirror, pair and cascodes one finger of the device's width** (PMOS cascodes 2 × 8 µm) | the kit's models are binned by W: drawn as the layout engine's 2 µm fingers, the lvt PMOS mirror made the slope 5.3 % steep at fs, 0 °C and the output 23.5 % over target at fs, 80 °C, R low after extraction; as one 8 µm finger 1.4 % and 19.2 % |

**Benches** (lib/tubias/benches.tcl; corners as data in sim/corners.tcl): `ptat` (output and own
current at the corner, the output swept 0.3 to 1.0 V, VDD swept 1.62 to 1.98 V, and the slope from
a DC sweep of the temperature 0 to 80 °C, which gives the operating points of the 0 °C and 80 °C
corners to every digit printed), `ptat_su` (two
copies on 10 µs and 1 ms ramps, Gear, 6 ms), `ptat_mc` (mismatch) and `ptat_pmc` (process, section
mc with its knobs drawn per run). The resistor corners cross the transistor corners in the runner
(`sim/run.tcl`, through `tubias::model_section`: the model section's own text with
`parameters_res_nom` swapped, and of its model files those tubias's devices need), so every bench
may run at `<corner>_rlow|_rhigh`.

**Traps of the kit's models, met here.** A DC sweep's first point is solved afresh: at ff, 27 °C,
1.62 V, R low the supply sweep started on the core's off state (12 pA), which the operating point
and the start-up kick avoid; the `ptat` bench runs such a sweep again from its other end
(`tubias::ptat_sweep`, three of the 135 supply sweeps). And the resistor model: under mismatch, `op`
from scratch landed in one
run of 200 (seed 12, run 64) on a non-physical solution: the nodes of the resistor string at
kilovolts, where the body's voltage coefficient, 1 − bp2 + bp2·√(1 + (bq2·|V|·Efac)²) with
bp2 = −0.1228, makes the resistance negative; the output read 34 µA. The same happened in one OTA
bench of the fed block (fs, 27 °C, 1.62 V: GBW 9 MHz). So the mismatch Monte Carlo starts each run
from 0 V by a supply ramp and a 300 µs transient (0 of 200 unsettled), and the fed block's benches
give Newton a first guess of the IREF pin's voltage (a nodeset, not used in the start-up transient,
where it moved the unpowered state and the reference did not start at ss, 27 °C, 1.62 V, R high).
The row `sys_iref` holds the delivered current against the PTAT target at every corner, which a
non-physical solution fails.

**Results** (`make check-full`, 4-load design, 135 corners; the reference is the same in every
configuration): output at typical 8.002 nA (+0.028 %); against the PTAT target −13.4 % (sf, 80 °C,
1.62 V, R high) to +19.2 % (fs, 80 °C, 1.98 V, R low); slope against 1.293 −0.44 % to +1.6 %; supply
sensitivity ≤ 1.42 %/V (three supply sweeps were run again from the other end, bench note above);
output over 0.3 to 1.0 V ≤ 0.37 %; own current 12.6 to 22.3 nA; start-up ≤ 0.63 ms after the ramp,
no run stuck; mismatch σ/µ 4.00 % (200 runs, 0 unsettled); process σ/µ 0.060 %. After extraction (`tubias_ptat` drawn by the layout engine, 0.00442 mm², 22.76 × 194.12 µm)
the typical output is 8.002 nA (C only), as on the schematic, and the short form's figures agree
with the schematic's to four digits.

**The block fed by it** (`tubias_top_ptat`; benches `<bench>_ptat`): every checked row of the pair
but VDDctrl's rejection at DC holds at the 135 corners (README, "The PTAT reference"), the loads
within −0.85 % of what the reference delivers. Not met, with figures in the README, and written in
the list of what tubias does not meet (`spec/unmet.tsv`): VDDctrl's rejection at DC, bound by body
effect below the specification's 30 dB as on the pair alone (hand analysis §7; row `sys_rej_dc`);
the pair and the reference together pass 300 nA at 80 °C (up to 406 nA; `sys_ipair`) and
0.015 mm² (0.0173 to 0.0191 mm²; `sys_area`), for the reasons of §5 and §8; the loads against their
27 °C value move −21.4 % to +40.1 % (§9; `sys_iload27`). Not a row of the specification's table:
the OTA's GBW spreads 1.98× over the 45 transistor corners at the nominal resistor (2.53× with a
fixed Iref), 2.64× with the resistor corners, against the ASV-generator paper's 1.31× (its
Table 5): within a process corner the reference holds it to 1.04× to 1.17× from 0 to 80 °C, but at
the same current per unit the OTA is 1.7 times faster at ss than at ff, which a PTAT reference does
not address. The OTA's GBW is A1·gm5/(2π·CL) (its load is the dominant pole, hand analysis §9): the regulator holds the current and gm5, but the first
stage's gain A1 is the cells' intrinsic gain, which the process moves (at 27 °C, 1.80 V the DC
gain is 47.1 dB at ss and 37.2 dB at ff; the square root of that ratio, 1.77×, is the GBW's,
measured 1.73×; README, "What it does not do"). A Miller-compensated OTA, whose GBW is
gm1/(2π·Cc), would follow the current, but with these cells below the output pole
gm5/(2π·CL) ≈ 8 kHz.

**Found on the way, in the pair.** The fed block's start-up at the full form exposed a relaxation
cycle of the 4-load pair's VDDctrl at ss/sf, cold, 1.98 V, which a 20 µs time step had hidden; the
generator now draws two overshoot-assist units instead of eight and the start-up bench integrates
with at most 5 µs (doc/hand-analysis.md §6).
