# PTAT reference for the IREF pin: hand analysis (next phase)

Paper design of the reference current source that will feed `tubias_pair`'s IREF pin, built from
`sky130_fd_pr__pnp_05v5_W0p68L0p68` bipolars and a `sky130_fd_pr__res_xhigh_po` resistor, with the
kit's models. Nothing here is in the generator yet; a later session builds it from this analysis.

Every number below comes from the tables that one command writes:

```
tclsh analysis/ptat.tcl build/ptat doc/devdata     # 366 s wall with 4 ngspice at once
```

(`doc/devdata/ptat_{vbe,dvbe,res,check,dcsweep,startup,mc,area,summary}.tsv`). Where a figure is
a mean or a spread over rows of a table, the `awk` line that made it is given beside it; where it
is arithmetic on table entries, the arithmetic is shown. Prose gives the reasoning. The script
writes its own decks from the kit's files: the `.lib tt` section's include order with the
`parameters_fet_<corner>` and `parameters_res_<low|nom|high>` files swapped, after the same
`.param` switches (`MC_MM_SWITCH=0`, `MC_PR_SWITCH=0`, `corner_factor=1`, `process_mc_factor=1`,
`mismatch_factor=1`), so the 5 transistor corners cross the 3 resistor corners.

## 1. What the block must do

- **Output**: the IREF pin sinks 8 × iref into an NMOS diode to VSS; the reference sources it from
  the global VDD (1.62/1.80/1.98 V). For the shipped configurations (iref = 1 nA per unit) that is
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
discrete library puts tc1 = −1.47e-3 on the instance, where ngspice applies it. The project's
benches use the combined library, so **every bench will see a resistor with no temperature
coefficient**, while the kit's own card says −0.25 %/K. Which one silicon follows is not something
a simulation can settle; this analysis carries both: copy A of every check is the resistor as
ngspice evaluates it, copy B has each finger's length scaled by the card's R(T)/R(25 °C) (columns
`*_cardtc_*` of `ptat_check.tsv`).

The kit's process Monte Carlo does not vary this resistor either: `parameters_res_nom.spice` gives
its sheet resistance as `2000 + MC_PR_SWITCH*GAUSS(0,0.04,1)`, a relative deviation of a nominal 0,
i.e. zero. A lone resistor of the design's size had σ = 0.000 % over 200 process runs and 0.243 %
over 200 mismatch runs (`ptat_mc.tsv`, column `r_test_Mohm`; `awk -F'\t' 'NR>1{n[$1]++;s[$1]+=$6;q[$1]+=$6*$6}END{for(k in n){m=s[k]/n[k];print k,100*sqrt(q[k]/n[k]-m*m)/m}}' doc/devdata/ptat_mc.tsv`).
Its ±15 % spread lives only in the resistor corners, which is why they are crossed here.

## 3. Topology

A PTAT current from ΔVbe is I = n_eff·U_T·ln N / R. At 8 nA and N = 8 that is R = 56.235 mV / 8 nA =
**7.03 MΩ** (`ptat_summary.tsv`, `r_from_dvbe`), 953 µm of 0.35 µm poly. Candidates, all with the
same ΔVbe cell (numbers: ΔVbe from `ptat_dvbe.tsv` at the core current, R area from the drawn
array, 971.3 µm² for 7.09 MΩ = 137 µm²/MΩ, `ptat_area.tsv`):

| | topology | core current per branch | R (MΩ) | R area (µm²) | own current (2 core branches) | note |
|---|---|---|---|---|---|---|
| T1 | self-biased ΔVbe cell, core = output, output mirror 1:1 | 8 nA | 7.03 | ≈ 963 | 16 nA | chosen |
| T2 | core at 2× the output, output mirror 2:1 down | 16 nA | 56.115/16 = 3.51 | ≈ 481 | 32 nA | halves R, fails the current row at 27 °C already (§7) |
| T3 | core at ½ the output, output mirror 1:2 up | 4 nA | 56.403/4 = 14.10 | ≈ 1932 | 8 nA | saves 8 nA, doubles the largest area |
| T4 | weak-inversion MOS β-multiplier (no PNP), I = n·U_T·ln K/R | 8 nA | ≈ 1.42 × 7.03 = 10.0 | ≈ 1370 | 16 nA | n = 1/(27.3 /V × 25.87 mV) = 1.42 from `doc/devdata/replica.tsv` (nfet gm/Id at 27 °C); not the brief's PNP; n moves with process |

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
      M2  gate G      M1  gate G                 start-up: MST P→e1, gate S
       │ a             │ e1                                MSK S→VSS, gate G
       R (25 × 38.465 µm, w 0.35)                          ML  VDD→S, gate VDD (leaker)
       │ e2            Q1 (1 × W0p68L0p68)
      Q2 (8 × W0p68L0p68)          all PNP: base and collector on VSS
```

- **PNP**: Q1 one unit, Q2 eight units of `sky130_fd_pr__pnp_05v5_W0p68L0p68`, each unit its own
  instance (own mismatch draw). Common-centroid layout: a 3 × 3 block with Q1 in the centre and Q2
  around it, inside a ring of 16 dummies (emitters tied to VSS): 5 × 5 cells at the kit's 3.72 µm
  pitch = 25 × 13.84 = 346 µm².
- **Resistor**: R = 56.235 mV / 8 nA = 7.029 MΩ; with this R the output came out at 8.0662 nA (the
  mirrors' and pair's small errors), so the script scales R once: **7.0875 MΩ = 25 fingers of
  `sky130_fd_pr__res_xhigh_po_0p35`, 38.465 µm each, in series** (2747 drawn squares of 0.35 µm). The kit's generator draws them (`nx 25`, guard ring) in 21.93 × 44.29 µm = **971.3 µm²**;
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
  worst corner is 2.32 %/V (§6). They cost no headroom worth the name (the margins above include them).
- **Start-up**: §7 — not solved.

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
| start-up MST, MSK, ML | 7.5 + 6.2 + 15.2 | 28.9 |
| **devices** | | **1917.3** |

With the resistor's dummy fingers (≈ 73 µm²) and, as an assumption, 30 % for wiring and spacing of
the MOS devices (0.3 × 600 = 180 µm²), the reference needs **≈ 0.0022 mm²**. The pair leaves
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
| ratio 80 °C / 0 °C, tt, R nom (9.4012/7.2805; 10.7689/6.8498) | 1.291 | 1.572 |
| ratio 80/0 °C, every process × resistor corner | 1.2890 to 1.3403 | 1.5533 to 1.6412 |
| output at 27 °C against 8 nA, every process × resistor corner | −13.19 % to +18.03 % | −12.74 % to +18.58 % |
| output against the PTAT target 8 nA × T/300.15 K, every corner and temperature | −13.40 % to +20.87 % | −18.59 % to +36.62 % |
| supply sensitivity, largest \|ΔI/I\|/ΔVDD over 1.62 to 1.98 V | 2.32 %/V | 2.32 %/V |
| output voltage 0.3 to 1.0 V, largest \|ΔI/I\| | 0.61 % | 0.62 % |
| own supply current at typical (VDD current less the output) | 16.388 nA | — |
| own supply current, largest | 248.40 nA (§7) | 251.38 nA |

- **Slope.** As ngspice evaluates the kit, the reference is PTAT to within 3.7 %: 1.289 to 1.340
  against 1.293. With the card's resistor TC it is super-PTAT, 1.55 to 1.64: the resistor's −22 %
  from 0 to 80 °C comes on top of ΔVbe's +28 %. A gm-constant bias wants 1.29; so on the card's
  word this reference would over-correct, making the OTA's GBW rise by about 1.57/1.29 = 1.22 from
  0 to 80 °C, about as much as a constant current makes it fall. Correcting it needs a second
  temperature coefficient (a resistor of positive TC in series, or a CTAT share of the current);
  that is open (§10).
- **Process corners alone** move the output by little: at 27 °C, R nom, from 7.9724 nA (sf) to
  8.0428 nA (fs), −0.34 % to +0.54 % (`awk -F'\t' '$2=="nom" && $3==27 && $4=="1.80" && $5=="0.9"' doc/devdata/ptat_check.tsv`).
  Against the PTAT target at 0 °C (8 × 273.15/300.15 = 7.2804 nA) they give 7.2531 to 7.3111 nA,
  at 80 °C (9.4128 nA) 9.3639 to 9.7445 nA (fs is the outlier: +3.5 %). **The resistor corners
  dominate**: −13.2 % (R high) and +18.0 % (R low) at 27 °C. Only a trim of the resistor (or a
  reference whose current does not depend on an absolute resistance) removes them.
- **Supply and load**: 2.32 %/V at the worst corner, i.e. ±0.42 % over 1.62 to 1.98 V; 0.61 % over
  0.3 to 1.0 V of output voltage. The self-cascodes did this (§4).
- **DC sweep of VDD from 0 V** (`ptat_dcsweep.tsv`): at every corner the sweep ends on the same
  solution as the operating point (largest difference 0.0002 nA). It proves nothing about start-up:
  the transient below gets stuck where this sweep does not.

**Monte Carlo** (200 runs each, seed 11, tt, 27 °C, 1.80 V; `ptat_mc.tsv`):

| kind | mean (nA) | σ/µ of the output |
|---|---|---|
| mismatch (section `tt_mm`) | 7.9863 | **8.48 %** |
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

## 7. Start-up: not solved

The self-biased cell has a low-current state besides the operating point. Transients from 0 V
(VDD ramps of 10 µs and 1 ms to 1.62 V and of 10 µs to 1.98 V, 6 ms simulated, R nom, every
transistor corner at 0/27/80 °C; `ptat_startup.tsv`, `never` = not within 2 % of the DC value at
6 ms), for three start-up variants:

| start-up | runs that did not start (of 45) | where |
|---|---|---|
| none | 10 | ss 0 °C (3), sf 0 °C (3), sf 27 °C (3), tt 0 °C (1 ms ramp) |
| weak leaker (ML `pfet_01v8_lvt` 0.42/0.5) | 9 | ss 0 °C, sf 0 °C, sf 27 °C |
| design (ML `pfet_01v8_lvt` 4/0.5) | 5 | sf 0 °C (3), sf 27 °C (1 ms ramp), ss 0 °C (10 µs to 1.62 V: 6.64 of 7.23 nA at 6 ms) |

(`awk -F'\t' '$12=="never"' doc/devdata/ptat_startup.tsv | cut -f1-5,10,11`.) In the stuck runs
the output sits at 2 to 64 pA. At 27 and 80 °C the cell starts by itself at every other corner;
the stuck state is a cold, slow-nfet-or-slow-pfet phenomenon.

What was tried: MST (`nfet_01v8` 0.42/1) pulls the PMOS gate P down into Q1's emitter while node S
is high; ML leaks S up; MSK (gate on G) pulls S down once the core runs. It fails both ways:

- **Cold**: the detector looks at G, but in the stuck state G is not low. In an exploratory run
  (tt, 0 °C, earlier sizing, numbers not in the tables) the stuck core carried tens of pA with M2
  carrying about three times M1's current, the difference drawn by the gates on node G: thin-oxide
  gate tunnelling of the large forcing pair. That current, insensitive to temperature, is what makes
  the low state stable at cold. G then sits high enough that MSK holds S low.
- **Hot**: the leaker's own current at fast-PMOS corners, 80 °C, is up to about 210 nA
  (own current 229.7 nA at fs, R nom, 80 °C, 1.80 V against 2 × 9.5150 = 19.0 nA of core), so the
  design variant blows the current row by itself (own current up to 248.40 nA).

A leakage-referenced start-up cannot work here: subthreshold leakage spans four decades over the
corners and 0 to 80 °C while the window it must sit in (above the stuck state, below a per-cent of
8 nA) is one decade. **Open for the next session**: a start-up whose "on" condition does not rest
on leakage — e.g. sense the current itself against a copy of the pair's own bias, a power-on pulse
that holds MST on for a defined time after VDD rises (and a retry), or remove the stuck state by
taking the forcing pair's gate current off node G (smaller or thick-oxide forcing pair; the latter
costs headroom and matching). Whatever is chosen must pass the transient table above at every
corner with no more than about 1 nA of own current. Until then, **the rows below that depend on
start-up and own current are not met by this design**.

## 8. Current budget against the pair

All currents at iref = 1 nA; the pair's multiple from hand-analysis §5 (4 loads: 271.1) and the
README (16 and 64 loads: 256); the reference's own current without the failed leaker is its two
core branches (`icore` of `ptat_check.tsv`).

| | 4 loads | 16 / 64 loads |
|---|---|---|
| 27 °C, tt: pair + own (16.388 nA measured) | 271.1 + 16.4 = 287.5 nA | 256 + 16.4 = 272.4 nA |
| 80 °C, tt: pair scaled with Iref (× 9.4012/8.0005 = 1.1751) | 318.6 nA | 300.8 nA |
| 80 °C, tt: + own, core only (2 × 9.3429) | 337.3 nA | 319.5 nA |
| 80 °C, tt: + own as measured with the design start-up (29.357 nA) | 347.9 nA | 330.2 nA |
| 80 °C, R low corner (iout 11.0464 nA, × 1.381): pair + core own (2 × 10.9803) | 396.3 nA | 375.4 nA |

**With a PTAT Iref the pair alone exceeds 300 nA at 80 °C** (4 loads by 19 nA, 16/64 loads by
1 nA): everything the pair draws is mirrored from IREF, so it rises 17.5 % from 27 to 80 °C. The
reference's own 16 to 19 nA (core) then takes the total to 337 / 320 nA at typical process, 12 % /
6.5 % over the row, and the low-resistor corner to 396 / 375 nA. To fit at 80 °C at typical
process the shipped iref would have to fall to 300/337.3 = 0.89 nA (4 loads) or 300/319.5 = 0.94 nA
(16/64 loads) at 27 °C, and to 0.76 nA / 0.80 nA to cover the low-resistor corner; that
trades the OTA's GBW for the row and is the user's call, not this analysis'.

## 9. The ±15 % inverter-current row against a PTAT Iref

The regulator holds every load at Iref (hand-analysis §5b: systematic error under 2 %), so the
loads follow the reference. Relative to their own 27 °C value (tt, R nom, 1.80 V):

| | 0 °C | 80 °C |
|---|---|---|
| ngspice (A): 7.2805, 9.4012 against 8.0005 nA | −9.0 % | **+17.5 %** |
| card TC (B): 6.8498, 10.7689 against 8.0398 nA | −14.8 % | **+33.9 %** |
| ideal PTAT: 273.15/300.15, 353.15/300.15 | −9.0 % | **+17.7 %** |

So the brief's row "inverter current within ±15 % of typical over tt/ff/ss/sf/fs and 0 to 80 °C",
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
   paper used PTAT precisely to hold GBW (its Table 5 shows its current moving 1.945 to 3.56 nA
   from 0 to 80 °C).
4. Change the brief's row to name the quantity it means (current, or current over its PTAT target).

## 10. Expected rows and proposed limits

| row | measured here | proposed limit | reason |
|---|---|---|---|
| output at typical (tt, R nom, 27 °C, 1.80 V, 0.9 V out) | 8.000 nA | 8 nA ± 2 % | R sized from ΔVbe and trimmed once in the script; the generator must do the same per iref |
| ratio 80/0 °C | 1.289 to 1.340 (ngspice); 1.553 to 1.641 (card TC) | 1.25 to 1.40 | ideal 1.293; the card-TC figures fail it (open question 1) |
| spread over process incl. resistor corners, 27 °C | −13.19 % to +18.03 % | ±20 % untrimmed | the resistor's ±15 % and its 1/R; transistor corners alone −0.34 % to +0.54 % |
| supply sensitivity 1.62 to 1.98 V | 2.32 %/V worst | ≤ 3 %/V | self-cascodes |
| output voltage 0.3 to 1.0 V | 0.61 % | ≤ 1 % | self-cascoded output |
| start-up, 0 V, ramps 10 µs and 1 ms, every corner | 5 of 45 stuck | within 2 % in 6 ms at all 45 | **fails** (§7) |
| mismatch MC σ/µ | 8.48 % | ≤ 5 % (needs ≈ 2× mirror area) or info | pair offset 3.0 %, output mirror 4.77 % |
| process MC σ/µ | 0.12 % | info only | the kit's section `mc` varies no resistor |
| own supply current | 16.388 nA typical; 248.40 nA worst with the leaker | ≤ 20 nA at every corner | two core branches; the leaker **fails** |
| reference + pair current | 287.5 nA (4 loads, 27 °C); 337.3 nA at 80 °C | ≤ 300 nA (brief) | **fails** at 80 °C (§8) |
| reference area | ≈ 0.0022 mm² | pair + reference ≤ 0.015 mm² | **fails** for 16/64 loads by ≈ 0.0019 mm² (§5) |

## 11. What remains for the generator and layout phase

1. **Resistor temperature coefficient**: find out which of 0, −0.15 %/K (discrete library) or
   −0.25 %/K (combined card) the benches should believe; if the card, the slope needs a second TC.
2. **Start-up** (§7): a design that does not rest on leakage, passing the 45-run transient table.
3. **Budget**: the 300 nA row cannot hold a PTAT Iref at 80 °C at iref = 1 nA (§8); decide iref,
   or the row, with the user. The area row cannot hold the reference beside the 16/64-load pairs.
4. **Matching**: 8.48 % σ/µ; larger PMOS (and pair) cost area the row does not have; or a trim.
5. **Generator**: R scales as 1/iref (iref 0.75 to 1.05 nA → 9.45 to 6.75 MΩ from 7.0875 MΩ × 1/iref),
   finger count ⌈R/(7375.9 Ω/µm × 40 µm)⌉; a trim step like the script's; the output into the
   pin's cascode diode (0.3 to 1.0 V covered).
6. **Layout**: common-centroid 5 × 5 PNP array with 16 dummies, resistor array with a dummy finger
   each side and its guard ring, PMOS/NMOS pairs interleaved; the pair's MIM capacitors cannot
   cover the reference (their area is already spent over the pair).
7. **Benches**: a start-up transient per corner (the DC sweep from 0 V does not find the stuck state),
   the resistor corners crossed with the transistor corners, and a mismatch Monte Carlo.
