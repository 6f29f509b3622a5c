# tubias hand analysis

Every figure in a table or marked inline below is written by `analysis/report.tcl` from the
kit's models (`analysis/devdata.tcl`, output in `doc/devdata/`); `make doc` refreshes them and
`make test` fails if they are stale. Prose states the reasoning; the numbers come from the script.
Device data: gate and drain of each replica at Vref = 0.75 V, source where the current puts it,
body on the global rail at 1.62 V (the lowest supply), for tt/ss/ff/sf/fs at 0, 27 and 80 °C.

Corner letters: in the kit's `sf` section the nfet is fast and the pfet slow (measured: Vgs,n
lowest and |Vgs,p| highest of all sections at `sf`); `fs` is the opposite. The library's header
comment says the reverse; tubias names corners by the section it loads.

## 1. Unit current per load inverter

tubias's configurations use **Iref = 1 nA per inverter**. The choice sits between three pulls:

- The OTA's GBW scales with the inverter current (section 9): at 1 nA and 1 pF it is about
  <!--v:ota_gbw-->72<!--/v--> kHz, enough for the sensor-rate loops these amplifiers serve.
- The rail span the loads need grows by about 2·n·kT/q·ln 2 ≈ 40 mV per doubling of current
  (table in section 3); at 4 nA the lowest workable supply is <!--v:vmin_4n-->1.51<!--/v--> V,
  still inside 1.62 V.
- The pair's own current is <!--v:budget_k-->271.1<!--/v--> × Iref (section 5): the replicas
  are large so that their mismatch averages out (section 5b). The 300 nA row then allows Iref up to
  <!--v:iref_max_budget-->1.11<!--/v--> nA, and the generator accepts up to 1.3 nA.

The ASV-generator paper biased its inverters at about 0.5 nA (its Section 4); 1 nA doubles the GBW for the same capacitor and
stays in weak inversion (gm/Id ≈ <!--v:gmid_n-->27.3<!--/v--> /V for the nfet at 27 °C).

## 2. The replica devices

`sky130_fd_sc_hd__inv_1` is an `nfet_01v8` 0.65/0.15 and a **`pfet_01v8_hvt`** 1.0/0.15. The specification
names `pfet_01v8` for the PMOS replica. A replica only works if it tracks the load's transistor
over process and temperature, so both types were tried: the script sets VDDctrl with each replica
type at 1 nA and measures the current of a self-biased `inv_1` on those rails.

<!--t:replica_type-->
| corner | T (°C) | inv_1 current, pfet_01v8_hvt replica (nA) | inv_1 current, pfet_01v8 replica (nA) |
|---|---|---|---|
| tt | 0 | 1.000 | 0.067 |
| tt | 27 | 1.000 | 0.061 |
| tt | 80 | 1.000 | 0.060 |
| ss | 0 | 1.000 | 0.050 |
| ss | 27 | 1.000 | 0.046 |
| ss | 80 | 1.000 | 0.046 |
| ff | 0 | 1.000 | 0.099 |
| ff | 27 | 1.000 | 0.088 |
| ff | 80 | 1.000 | 0.082 |
| sf | 0 | 1.000 | 0.062 |
| sf | 27 | 1.000 | 0.057 |
| sf | 80 | 1.000 | 0.058 |
| fs | 0 | 1.000 | 0.092 |
| fs | 27 | 1.000 | 0.082 |
| fs | 80 | 1.000 | 0.076 |
<!--/t-->

With the hvt replica the load carries Iref within <!--v:hvt_err-->0.0<!--/v--> % at every corner;
with a `pfet_01v8` replica it carries <!--v:reg_lo-->46<!--/v--> to <!--v:reg_hi-->99<!--/v--> pA
per nA, because the regular-Vt device sits some 150 mV lower and its threshold moves differently
over the corners. **Decision: the PMOS replica is `pfet_01v8_hvt`, sized 1.0/0.15 like the cell.**
The NMOS replica is `nfet_01v8` 0.65/0.15. This departs from the specification's wording and is listed in
the README ("Design choices beside the specification"). The VDDctrl replica is <!--v:mp-->48<!--/v--> and the VSSctrl replica
<!--v:mn-->192<!--/v--> parallel fingers, each carrying Iref, so that their own mismatch averages
out (section 5b sizes them); bodies stay on the global rails (VPB at VDD, VNB at 0), exactly as
the loads'.

Replica data at Iref = 1 nA (k_b is the body factor dVs/dVb = gmb/(gm+gmb+gds) of the PMOS
replica, which section 7 needs):

<!--t:replica1n-->
| corner | T (°C) | Vgs,n (V) | |Vgs,p| hvt (V) | span (V) | gm/Id n (1/V) | gm/Id p (1/V) | (gm+gmb)/gds p | body factor k_b | −20·log k_b (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.486 | 0.592 | 1.078 | 29.8 | 25.6 | 21.9 | 0.141 | 17.0 |
| tt | 27 | 0.455 | 0.533 | 0.988 | 27.3 | 25.1 | 21.2 | 0.140 | 17.1 |
| tt | 80 | 0.394 | 0.422 | 0.816 | 23.5 | 23.3 | 19.2 | 0.140 | 17.1 |
| ss | 0 | 0.520 | 0.659 | 1.179 | 30.0 | 24.8 | 31.9 | 0.162 | 15.8 |
| ss | 27 | 0.489 | 0.602 | 1.091 | 27.5 | 24.6 | 31.3 | 0.159 | 16.0 |
| ss | 80 | 0.429 | 0.495 | 0.924 | 23.7 | 23.0 | 29.0 | 0.156 | 16.2 |
| ff | 0 | 0.447 | 0.512 | 0.959 | 29.0 | 26.2 | 12.8 | 0.119 | 18.5 |
| ff | 27 | 0.415 | 0.452 | 0.867 | 26.6 | 25.5 | 12.3 | 0.119 | 18.5 |
| ff | 80 | 0.354 | 0.339 | 0.693 | 22.8 | 23.4 | 11.0 | 0.122 | 18.3 |
| sf | 0 | 0.420 | 0.673 | 1.093 | 30.1 | 26.0 | 23.7 | 0.150 | 16.5 |
| sf | 27 | 0.389 | 0.613 | 1.002 | 27.6 | 25.4 | 22.9 | 0.148 | 16.6 |
| sf | 80 | 0.329 | 0.502 | 0.830 | 23.7 | 23.4 | 20.8 | 0.147 | 16.7 |
| fs | 0 | 0.553 | 0.497 | 1.050 | 29.5 | 25.0 | 19.8 | 0.132 | 17.6 |
| fs | 27 | 0.521 | 0.439 | 0.960 | 27.1 | 24.7 | 19.2 | 0.132 | 17.6 |
| fs | 80 | 0.460 | 0.328 | 0.788 | 23.3 | 23.0 | 17.4 | 0.133 | 17.5 |
<!--/t-->

## 3. Rail span, headroom and the lowest global supply

The loop puts VDDctrl = Vref + |Vgs,p| and VSSctrl = Vref − Vgs,n. Each pass device needs about
0.1 V across it to stay out of deep triode (4 kT/q plus margin), so the global supply must cover
max Vgs,n + max |Vgs,p| + 0.2 V, with the maxima taken over every corner and temperature because
Vref is one fixed voltage. Vref must sit at least 0.1 V + max Vgs,n above ground and at least
0.1 V + max |Vgs,p| below the lowest supply:

<!--t:supply-->
| Iref (nA) | max Vgs,n (V) | max |Vgs,p| (V) | max span (V) | lowest supply (V) | Vref window at 1.62 V (V) |
|---|---|---|---|---|---|
| 0.25 | 0.515 | 0.632 | 1.100 | 1.35 | 0.62 to 0.89 |
| 0.50 | 0.534 | 0.652 | 1.139 | 1.39 | 0.63 to 0.87 |
| 1.00 | 0.553 | 0.673 | 1.179 | 1.43 | 0.65 to 0.85 |
| 2.00 | 0.572 | 0.695 | 1.221 | 1.47 | 0.67 to 0.83 |
| 4.00 | 0.591 | 0.719 | 1.266 | 1.51 | 0.69 to 0.80 |
<!--/t-->

At 1 nA the loads need a span of up to <!--v:span1n_max-->1.18<!--/v--> V and the pair needs
<!--v:vmin_1n-->1.43<!--/v--> V of global supply.

**The new user's check**, `inv_1` with input tied to output, VNB 0 V, VPB 0.9 V, VGND 0.1 V:

<!--t:newuser-->
| corner | T (°C) | current at VPWR 0.9 V (pA) | VPWR − VGND for 30 pA (V) |
|---|---|---|---|
| tt | 0 | 49.1 | 0.775 |
| tt | 27 | 281.7 | 0.673 |
| tt | 80 | 3787.0 | 0.475 |
| ss | 0 | 8.4 | > 0.80 |
| ss | 27 | 56.3 | 0.765 |
| ss | 80 | 967.0 | 0.574 |
| ff | 0 | 347.2 | 0.668 |
| ff | 27 | 1633.0 | 0.563 |
| ff | 80 | 16020.0 | > 0.80 |
| sf | 0 | 36.2 | 0.790 |
| sf | 27 | 218.5 | 0.689 |
| sf | 80 | 3165.0 | 0.492 |
| fs | 0 | 82.7 | 0.747 |
| fs | 27 | 439.8 | 0.645 |
| fs | 80 | 5252.0 | 0.447 |
<!--/t-->

Confirmed: at ss and 0 °C the cell carries <!--v:nu_ss0-->8.4<!--/v--> pA with VPWR at 0.9 V, and
no VPWR up to 0.9 V reaches 30 pA. Body effect makes it worse than the thresholds alone suggest:
VNB at 0 below a VGND of 0.1 V raises the nfet's threshold, and every regulated rail lies inside
the global ones. **What follows for the specification's 0.9 V ±10% row:** at 0.81 V a
replica-biased inverter can carry only tens of pA at the slow cold corners, where junction leakage
and mismatch swamp it, so today's design does not meet that row; it stays at the specification's
figure and is on the list of what tubias does not meet (`spec/unmet.tsv`, row `supply`, a line for
every design). Three design attempts at the row, each at transistor level over the 45 corners at
0.81, 0.90 and 0.99 V, are written in `doc/supply-attempts.md`: picoamperes per unit, the
lowest-headroom pass devices, and VSSctrl below ground from a negative rail made on chip. The design runs at its own supply, **1.80 V ±10%** (`vdd_nom` and `vdd_tol` of the
design dict), the kit's core supply for 01v8 devices and hd cells, which
covers the <!--v:vmin_1n-->1.43<!--/v--> V needed at −10 % with room for Iref up to 4 nA. The
supply bench (`bench/supply.spice`, row `supply`) measures where the built block stops holding its
current row, both rails' headroom and both loops: 1.22 to 1.51 V over the 15 low-supply corners of
the 4-load design (`make sim-full check-full DESIGNS=tubias_n4` at commit ca0a4aa; the headroom of
VDD − VDDctrl bounds it at 0 °C and at 27 °C but for ff, the replica drains' servo at 80 °C and at
ff, 27 °C), and 1.31 to 1.51 V at the short form's three for every configuration (`make test` at
ca0a4aa).

## 4. Vref and where it comes from

Vref is a pin of the pair. At 1 nA it must lie between <!--v:vref_lo-->0.65<!--/v--> V and
<!--v:vref_hi-->0.85<!--/v--> V (section 3); tubias uses **0.75 V**, near the middle, which also
leaves the error amplifiers' input pairs 0.2 V or more of tail headroom. In the benches Vref is an
ideal source (benches only). On silicon it comes from the user's reference: a resistive divider
of a quiet rail, or the next phase's PTAT reference. The OTA's input common mode is Vref too.

## 5. Error amplifiers, bias mirrors and the current budget

Each loop is the ASV-generator paper's Miller two-stage error amplifier (its Fig. 6), whose second stage is the
pass device itself:

- VDDctrl: NMOS input pair (1/1), replica drain on the diode side, PMOS mirror load (2/2); its
  output drives the gate of the PMOS pass device (W = the generator's pass-device width, L = 0.5).
  The Miller capacitor (`cap_mim_m3_1`) joins that gate to VDDctrl.
- VSSctrl: the complement, PMOS input pair, NMOS mirror load, NMOS pass device, Miller capacitor
  from its gate to VSSctrl.
- Bias, built of one unit device per polarity (nfet and pfet 2/4, each carrying Iref), so that every
  ratio is a count of identical units and holds over corners: the IREF pin feeds
  <!--v:kn-->8<!--/v--> NMOS unit diodes (it takes 8·Iref), which mirror into the VDDctrl replica
  (one unit per finger) and into <!--v:kp-->8<!--/v--> units that feed the PMOS unit diodes; those
  mirror into the VSSctrl replica. Each tail is two 0.5/8 devices in series: <!--v:tailr-->0.0625<!--/v-->·Iref.
- **No systematic error from the drain voltages.** A mirror output whose drain sits at Vref while its
  diode sits at its own Vgs carries several per cent more than its diode (the first design: +4.8 %
  and +9.7 % on the two replicas, +6.7 % on every load). The NMOS mirror is therefore cascoded: the
  IREF pin enters a cascode diode (1/1 units) stacked on the unit diodes, and every NMOS output has
  the same cascode unit on top, carrying the same current per unit, so each output unit sits at the
  diode's own drain voltage whatever its drain. The PMOS outputs need no cascode: their drains sit
  within a few hundred millivolts of their diodes' and the error is a fraction of a per cent. The
  tails are left uncascoded (their drain sits near the diode voltage, and their exact value only
  moves the crossover).
- **Start-up assist.** The tail is small (section 6), and alone it would slew the Miller capacitor
  for tens of milliseconds at power-up. Three devices (0.42/2) help in either direction and are off in
  regulation, where the replica drain sits at Vref. An nfet from the VDDctrl pass gate to the replica
  drain, gate at Vref: while the replica is starved its drain falls far below Vref and the device
  lets the mirror pull the pass gate down with up to the replica current. An nfet from the amplifier's
  mirror gate to Vref, gate on the replica drain: while the rail overshoots the replica drain rises
  towards VDDctrl, the device pulls the mirror gate down, and the mirror lifts the pass gate with many
  times the tail current. A pfet does the first job on the VSSctrl side. Each sits at Vgs = 0 in
  regulation; their leakage moves the load current by about 1 % at typical and 2 % at ff, 80 °C
  (the overshoot device is two units, section 6). (A capacitor from the pass
  gate to VDD, tried to hold the pass device off during the supply ramp, was removed: in series with
  the Miller capacitor it couples the global rail straight into VDDctrl and cost up to 4 dB of
  rejection at 100 kHz.)

<!--t:budget-->
| branch | × Iref | nA at Iref = 1 nA |
|---|---|---|
| IREF pin: cascode diode over 8 unit diodes | 8 | 8 |
| PMOS diode, 8 units (fed by 8 NMOS units) | 8 | 8 |
| VDDctrl replica (48 fingers) | 48 | 48 |
| VSSctrl replica (192 fingers) | 192 | 192 |
| VDDctrl error-amplifier tail | 0.0625 | 0.0625 |
| VSSctrl error-amplifier tail | 0.0625 | 0.0625 |
| start-up assist devices (off in regulation) | 0 | 0 |
| the pair's own unit loads, with the fewest loads (4 and an inv_1 OTA) | 15 | 15 |
| **total** | **271.1** | **271.1** |
<!--/t-->

The loads' current passes through the pass devices and is not the pair's.

## 5b. Matching: what the regulator adds to every load

A self-biased inverter in weak inversion carries I ∝ exp((VDDC − VSSC)/((n_n + n_p)·U_T)): its
current moves with either rail by S = 1/(1/(gm/Id)_n + 1/(gm/Id)_p) ≈ <!--v:sens-->13.1<!--/v--> /V at
27 °C, **whatever its own mismatch** (mismatch moves the constant in front, not the slope). The
regulator therefore moves every load together by S times the random error of the rails, and the
loads' own mismatch (a property of the stock cell) averages over N. The kit's mismatch data, per
device at its working current (fixed-seed Monte Carlo, 200 draws, tt, 27 °C):

<!--t:mismatch-->
| device | kind | W/L (µm) | current (nA) | σ(Vgs) (mV) | σ(I)/I at that Vgs (%) |
|---|---|---|---|---|---|
| rep_n | nfet_01v8 | 0.65/0.15 | 1 | 29.33 | 80.2 |
| rep_p | pfet_01v8_hvt | 1/0.15 | 1 | 13.26 | 33.3 |
| mir_n | nfet_01v8 | 2/4 | 1 | 1.35 | 3.7 |
| mir_p | pfet_01v8 | 2/4 | 1 | 2.09 | 5.2 |
| ea_in_n | nfet_01v8 | 1/1 | 0.0312 | 4.75 | 13.0 |
| ea_in_p | pfet_01v8 | 1/1 | 0.0312 | 5.58 | 14.0 |
| ea_ld_n | nfet_01v8 | 2/2 | 0.0312 | 1.79 | 4.9 |
| ea_ld_p | pfet_01v8 | 2/2 | 0.0312 | 2.95 | 7.4 |
<!--/t-->

The rails' random error, source by source (a replica of M fingers: σ(Vgs)/√M; a mirror of k diode
units into m output units: (gm/Id)·σ(Vgs)·√(1/k + 1/m) in current, divided by the replica's gm/Id
to give a rail voltage; an amplifier offset divided by the replica stage's gain):

<!--t:match-->
| error source | rail | σ of the rail (mV) | share of the load current σ/µ (%) |
|---|---|---|---|
| VDDctrl replica: 48 fingers of pfet_01v8_hvt 1.0/0.15 | VDDctrl | 1.91 | 2.50 |
| VSSctrl replica: 192 fingers of nfet_01v8 0.65/0.15 | VSSctrl | 2.12 | 2.77 |
| NMOS mirror to the VDDctrl replica (8 : 48 units) | VDDctrl | 0.56 | 0.74 |
| NMOS and PMOS mirrors to the VSSctrl replica (8 : 8, 8 : 192 units) | VSSctrl | 0.97 | 1.27 |
| VDDctrl amplifier offset (input pair and load) ÷ replica gain 22 | VDDctrl | 0.36 | 0.47 |
| VSSctrl amplifier offset (input pair and load) ÷ replica gain 20 | VSSctrl | 0.41 | 0.54 |
| **both rails** |  | VDDctrl 2.03, VSSctrl 2.36 | **4.1** |
<!--/t-->

The short-channel NMOS replica (σ(Vgs) ≈ 30 mV per finger) is the largest source, and what sets its
160 fingers; the hvt PMOS replica is three times better matched per finger and needs fewer. Every
finger costs Iref of the pair's current, so the budget of section 5 is mostly replica fingers: the
estimate above and the 300 nA row together give the finger counts. The mirrors are made of 2/4
units (σ ≈ 1.2 and 2.1 mV) and the amplifiers of 1/1 inputs over 2/2 loads, which keeps each of them
below the replicas. The mismatch Monte Carlo measures the share directly (spec row `mc_reg`): it
records both rails in every run and weighs them with the sensitivity of a sense inverter on ideal
rails. Against this estimate it finds the rails' spread some 15 % smaller and the sensitivity some
20 % larger (the estimate's S takes a lone replica's gm/Id): the two nearly cancel. The first design
(16 fingers each, uncascoded mirrors, 0.5/0.5 amplifier inputs) gave 11 %; a 32-finger VDDctrl
replica still gave 5.1 %, which is why it has 48.

How it scales: mismatch in weak inversion does not depend on the current, so the share is the same
at every Iref, and it does not depend on N (the regulator moves all loads alike). What scales is the
cost: the pair draws <!--v:budget_k-->271.1<!--/v-->·Iref, and the area of the replicas and mirrors
is fixed. The loads' own share of the mean is σ_inv/√N (about 50 % per `inv_1`), so below some 100
loads the loads' own mismatch dominates the mean; a single inverter is not held closer than its own
≈ 50 % by any regulator.

## 6. The loops

Loop of the VDDctrl rail, in order: VDDctrl → replica source (gm+gmb) → replica drain X, a
high-impedance node (gain A_DX = (gm+gmb+gds)/gds ≈ <!--v:adx-->22<!--/v--> at 27 °C; the cascoded
mirror adds almost no conductance there) → input pair (gm1 ≈ <!--v:gm1-->0.85<!--/v--> nS per side) →
pass gate → VDDctrl. The Miller capacitor Cc around the pass stage makes the first-stage output the
dominant pole; above it the loop gain is gm1·A_DX/(s·Cc), independent of the pass device and of the
load count, so the crossover is f_c = gm1·A_DX/(2π·Cc) ≈ <!--v:fc-->0.5<!--/v--> kHz at Cc = 4 pF.
What costs phase:

- the rail pole (gm_pass + G_L)/C_D, C_D being the decoupling of section 7 and G_L the loads'
  conductance (each self-biased load draws S·I). The decoupling that buys the 100 kHz rejection puts
  this pole near 10 kHz **for every N** (C_D scales with gm_pass), and the loads' conductance lifts it
  more for many loads than for few: the 4-load configuration has the least margin;
- the Miller right-half-plane zero gm_pass/Cc;
- how little the rail is damped: with few loads the conductance G_L is small. The pair therefore
  brings its own self-biased unit loads (pairs of the replica devices, gate tied to drain) up to
  <!--v:bleed_units-->24<!--/v--> units in all with the user's loads and the OTA's cells; with 4 loads
  and an `inv_1` OTA that is 15 units, 15·Iref of the budget, and it lifted the minimum rejection of
  the 4-load design from 0.4 to 1.4 dB at ss, 0 °C;
- the replica-drain pole M·gds/C_x (C_x ≈ 15 fF).

The crossover is therefore kept low: the amplifier's tail is 1/16 of Iref, and Cc is at least
4 pF per nA of Iref (4 pF in the three configurations). The bound comes from the rejection rather
than the phase margin: between the loop's crossover and the rail pole neither the loop nor the
decoupling acts, and a few degrees of phase beyond 90° there make |1 + T| slightly less than one, so
the rail passes the global ripple slightly amplified (a dip of the rejection below 0 dB, row
`rej_min`). With a tail of 1/16 of Iref, 4 loads and 4 pF per nA the dip reached −0.1 dB at ss,
0 °C; with one load and 7 pF per nA still −0.07 dB. The layout then costs the VDDctrl loop some
7° more (the replica drains couple to their sources and to the other loop's nodes: tens of fF), and
with it the dip fell to −0.4 dB in the first extracted 4-load design. Halving the tail (two tail
devices in series) halves the crossover, and the pair's own unit loads (below) damp the rail: with
4 pF per nA the rejection then stays above 1 dB at every short-form corner from 0.75 nA up before
extraction, and above 0 dB after (at 0.5 nA the fixed parasitics of the amplifier weigh more).
The wiring's resistance takes more: on the 4-load configuration's whole block extracted with R+C the
least rejection at ss, 0 °C, 1.62 V reads 0.28 dB, against 0.74 dB with every capacitance and no
resistance (`tclsh tests/run.tcl test_post_layout_2_resistance`, commit 1ac36b2); the corners run
with capacitance only.
The tail was 1/32 of Iref (two 0.5/16 devices) until the supply ramp of the start-up bench was
resolved in 0.5 µs steps (section 6): the 16-load block fed by the reference then took 9.44 ms to
settle at fs, 80 °C, 1.62 V, R high, and 10.002 ms after extraction, over the 10 ms row, its pass gate
slewing on the tail and the overshoot device MSQ; MSQ cannot grow (below). With 1/16 (two 0.5/8
devices) the same block settles in 6.75 ms, and the dip, with the pair's own loads and the
decoupling's MIM, stays above 1 dB on the schematic at the least iref and ratio (1.00 dB, 0.75 nA,
4 loads, 3 pF, ss, 0 °C, 1.62 V; 1.07 dB for the 4-load configuration), the phase margin above 72°
(schematic, `tclsh sim/run.tcl bench ...`, the generator of commit f82d554 with `tail_l` 8).
To first order the minimum of this kind of regulator is exactly 0 dB (between the crossover f_c and
the rail pole p_2 the feedthrough 1/|1 + jf/p_2| and 1/|1 + T| multiply to 1 at f = √(f_c·p_2));
the sign of the dip is set by the higher-order terms, which is why the margin comes from damping
and a low crossover rather than from the capacitor alone. Estimates, tt, 27 °C, Iref = 1 nA:

<!--t:loop-->
| loads N | Cmiller (pF) | pass current (nA) | DC loop gain (dB) | crossover f_c (kHz) | RHP zero (kHz) | replica-drain pole (kHz) | rail pole (kHz) | PM estimate (°) | rail C_D (pF) | decoupling cells |
|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 4.0 | 72.0 | 84 | 0.75 | 71.9 | 706 | 9.6 | 85 | 31.9 | 61 |
| 16 (inv_12 OTA) | 4.0 | 124.0 | 72 | 0.75 | 123.9 | 706 | 11.6 | 86 | 55.9 | 105 |
| 64 | 4.0 | 117.0 | 72 | 0.75 | 116.9 | 706 | 11.4 | 86 | 53.0 | 99 |
<!--/t-->

DC loop gain: A_DX times the first stage's gain (gm/Id · V_A/2 ≈ <!--v:a1-->55<!--/v-->, with an Early
voltage of <!--v:va-->4<!--/v--> V assumed for its devices) times the pass stage's gain into the
loads. Its inverse bounds the loop's own share of the systematic error far below 0.1 %.

Against the Miller capacitor (4 loads, 2 µm pass device, Iref 1 nA):

<!--t:loop_cc-->
| Cmiller (pF) | f_c (kHz) | RHP zero (kHz) | PM estimate (°) |
|---|---|---|---|
| 1.0 | 3.02 | 287.7 | 72 |
| 2.0 | 1.51 | 143.9 | 80 |
| 3.0 | 1.01 | 95.9 | 83 |
| 4.0 | 0.75 | 71.9 | 85 |
| 10.0 | 0.30 | 28.8 | 88 |
<!--/t-->

The estimate gives at least <!--v:pm_est_min-->85<!--/v-->° for the three configurations; the
simulated margins are lower (the estimate ignores the pass gate's capacitance and the coupling of the
two loops), which is why the limit of 45° is met with the extra margin the lower crossover gives. The
start-up no longer scales with Cc/tail: the assist devices of section 5 move the pass gate with the
replica current in either direction, so neither the rise of the rail nor the recovery from its
overshoot waits on the tail. The overshoot device MSQ needs more than one unit: its source sits at
Vref, so even at full overshoot (replica drain near VDDctrl, Vgs ≈ 0.4 V) the body effect keeps it
in weak inversion. With one 0.42/2 µm unit the 16-load pair overshot by 90 mV at fs, 80 °C, 1.62 V
and took 9.9 ms to come back within 5 mV (11.0 ms after extraction, over the 10 ms row: `make`,
row `startup`); the pass gate was moving on about 60 pA. Four units gave 6.1 ms, eight 4.4 ms,
sixteen 3.0 ms (schematic, same corner). Eight units were drawn until 2026-12-16, when they were
found to lock the 4-load pair into a **relaxation cycle**: at ss, 0 °C, 1.98 V VDDctrl swings from
1.31 to 1.57 V for as long as simulated (80 ms), the pass gate between 0.99 V and the supply, the
replica drain between 0.14 and 1.56 V, a period of about 0.25 ms; the overshoot device slams the
pass device off, the rail sags under its few loads until the start-up device MSP slams it on again.
The equilibrium itself is stable (a 50 mV supply step from the operating point dies away, and the
loop-gain probe gives 77° and more): the cycle is a second, large-signal attractor, reached from the
supply ramp. The start-up bench had integrated with a 20 µs time step, with which the ramp happened
to land on the equilibrium; with 5, 2 and 1 µs, trapezoidal or Gear, every run ends in the cycle
(ss_0_high, sf_0_high, sf_27_high with 5 µs). Four units still cycled at sf, 27 °C, 1.98 V with a
2 µs step; **two units** settle at all 45 corners of all three configurations with a 2 µs step as
with 5 µs (worst 7.9 ms, 16 loads, fs, 80 °C, 1.62 V; 6.4 ms for 4 and 64 loads), so the generator
draws two (`boostq_m`): three settle with a 5 µs step but cycle with a 2 µs one at sf, 27 °C, 1.98 V,
four and more cycle at 5 µs (the 4-load pair, the supply ramp in 0.5 µs steps, commit f82d554;
weakening MSP, L twice to four times longer, did not stop it). The start-up bench integrates with at most 5 µs, the short and fault forms
run it at ss, 0 °C, 1.98 V too, and a planted fault (eight units, 4 loads) must fail it there. The
recovery at fs, 80 °C, 1.62 V is slower than with eight (7.9 against 4.4 ms for 16 loads), inside
the 10 ms row. In regulation its Vgs is 0, about four decades
below that drive (≈ 90 mV per decade at 80 °C). That leakage is a fraction of a picoampere, far
below the tail, but the first stage turns it into offset with a transconductance of only about
0.4 nS: eight units had moved the systematic error at typical from −0.26 % to −0.96 % and the worst
corner's load current from −0.6 % to −2.2 % (ff, 80 °C, 1.98 V; `make`, rows `sys_err` and `iload`),
inside the ±2 % and ±15 % rows; with two units the 4-load pair's systematic error at typical is −0.36 % and its worst corner −0.86 % (ff, 80 °C, 1.62 V; 45-corner full form of the schematic).

**Beyond the configurations: the tail and MSQ follow the call.** The three configurations sit at
4 pF per nA, 4 pF and 2 to 8 µm pass devices. Two things change off that point. Both were measured
on the schematic, at every corner of the full form: 45 for `startup`, 135 for `startup_ptat`.
The figures of this paragraph come from working copies of commit 513f1b9 that carried the two
rules below as drafts in `lib/tubias/params.tcl`; the scripts of those runs and scans were not
kept in the tree, so no command here reproduces them. The rules as committed are held by
`make range-worst` at commit 1d0d829 (end of this paragraph).
- *The recovery slows as cmiller/iref grows.* While the rail overshoots, the replica drain sits near
  VDDctrl, so the whole tail flows into the mirror. The net current into the pass gate is the tail
  plus MSQ's current through the mirror. MSQ fades as the drain nears Vref, and the tail alone
  carries the last part. That time goes as Cc·ΔV/I_tail, about 0.19 V of pass-gate swing. Before the
  rule below, the fed block of `--iref 0.875n --nload 4 --wpass 13.35u --cmiller 7p --ota inv_6`
  (8 pF/nA) took 10.78 ms at fs, 80 °C, 1.62 V, R high, over the 10 ms row, and 0.75 nA with
  113 loads, 1 µm and 6 pF took 11.48 ms. The generator now shortens both tail devices in
  proportion to the ratio: `tail_l` = 8 µm × 4 pF/nA ÷ (cmiller/iref), 4 µm at 8 pF/nA. The tail
  current per Miller capacitance then stays that of 4 pF/nA, and with it the crossover gm1·A_DX/Cc.
  The two calls then take 7.50 and 8.19 ms, at the same worst corner. A Miller capacitor above
  4 pF/nA therefore buys no lower crossover than 4 pF/nA gives. It is accepted, and it costs area.
  Its phase margin and least rejection stay those of 4 pF/nA: 77.5° and 1.71 dB for the first
  call at ss, 0 °C, 1.62 V, against 80.8° and 1.75 dB before.
- *MSQ's current does not scale with the call.* It slews the pass gate over Cc against the tail,
  which the rule above keeps proportional to Cc. Above the configurations' strength against either,
  it locks the fewest loads' rail into the relaxation cycle at sf, 0 °C, 1.98 V and at the same
  corner with R high. This was seen on `--iref 0.75n --nload 4 --wpass 1u --cmiller 3p`
  (end state 29.6 mV off), on 1 nA with 4 pF and a 1 µm or 20 µm pass device, and on
  `--iref 1.05n --nload 4 --wpass 1u --cmiller 4.2p`. Below 4 pF, MSQ is therefore drawn longer
  as (4 pF/cmiller)², since in weak inversion its current goes nearly as 1/L: 1.65 times less from
  2 to 3.56 µm in a DC sweep. Beside a pass device narrower than 2 µm or wider than 8 µm it is
  drawn twice as long again, and it is never drawn shorter than 2 µm. The pass-width factor is
  fitted to threshold scans of the product L·Cc at which the cycle starts, in µm·pF:

  | pass width | still cycles at L·Cc | settles at L·Cc |
  |---|---|---|
  | 1 µm | up to 8.4 | 10 and above |
  | 2 µm | none seen | 8 (the 4-load configuration) |
  | 20 µm | up to 13.5 (3 pF) | 15 (3 pF); 11.2 (4.2 pF) |

  The cycle needs a lightly loaded rail. With MSQ at 2 µm, 3 pF, 0.75 nA and a 20 µm pass device
  it cycles at 26, 29 and 32 unit loads on the rail (the pair's own bring every rail to 24), and
  not at 41 or 48. The same holds for a 1 µm pass device: not at 29, nor at 48 with 1 nA and
  4 pF. Lengthened, MSQ only slows the recovery on a well-loaded rail. An `inv_16` OTA with 38
  loads (118 units) took 10.26 ms at fs, 80 °C, 1.62 V, R high with MSQ at 7.11 µm, over the row,
  and 7.03 ms at 2 µm. So the lengthening applies only below 44 units. Five calls were run at every
  corner of the full form with the lengthening: 0.75 nA at 3 pF with 4 loads and 1 µm, with 4 loads
  and 20 µm, and with 113 loads and 1 µm; 0.8 nA with 3.2 pF; 1.05 nA with 4.2 pF. None cycles, at
  the 5 µs step or at 2 µs on the cold and high-supply corners. The configurations' circuits are
  unchanged. A grid of 72 four-load calls covers the rest at the cycle's corners and at the slowest
  recovery, together with the accepted ranges' other ends (`make range-worst`, rows `startup` and
  `sys_startup`, `doc/devdata/range_worst.tsv`): Miller capacitors from 3 to 6 pF, iref from 0.75
  to 1.05 nA, and pass widths from 1 to 20 µm.

The VSSctrl loop is the mirror image, without decoupling, and has more margin. The Kelvin sense pins
VDDS/VSSS (replica sources) let the loop-gain bench break each loop there with Tian's double injection
without disturbing the operating point.

## 7. Rejection of the global rail

**At DC** the loop holds the replica current, and the replica's body is on the global rail, as
the loads' VPB must be. Raising the global rail by dV raises VDDctrl by k_b·dV, with k_b between
<!--v:kb_min-->0.12<!--/v--> and <!--v:kb_max-->0.16<!--/v--> (section 2): the DC rejection of
VDDctrl is bound to <!--v:rejdc_min-->15.8<!--/v--> to <!--v:rejdc_max-->18.5<!--/v--> dB over the corners, and
should not be more: that motion is exactly what keeps the loads' current constant, since their VPB moves
too. The specification's 30 dB would require VDDctrl to ignore VPB and would move the load current
instead, unless VSSctrl takes up the tracking, so today's design does not meet it: the row stays at
the specification's **30 dB** and is on the list of what tubias does not meet (`spec/unmet.tsv`, row
`rej_dc`, a line for every design), the body-effect bound above being the reason. Three design
attempts at both rows, each run at the 45 corners on the schematic, are written in
`doc/rej-dc-attempts.md`. VSSctrl has its body reference at ground and is held
to 30 dB.

**At 100 kHz** the loop no longer acts (it crosses over near 1 to 2 kHz). The Miller capacitor
then holds the pass gate to VDDctrl, so global ripple v appears across the pass device's gate-source
and drives gm_pass·v into the rail's decoupling C_D: rejection ≈ 20·log|1 + jωC_D/gm_pass|. "Capless" means no off-chip capacitor: the decoupling is
on chip, part of the pair, drawn from the kit's thin-oxide `nfet_01v8` as a capacitor (gate on
VDDctrl, source, drain and body on VSS, in inversion since VDDctrl sits above 1 V). Its capacitance
per gate area over the corners, 0 and 80 °C, and the rail's voltage range:

<!--t:decap_density-->
| corner | T (°C) | gate voltage (V) | C per gate area (fF/µm²) |
|---|---|---|---|
| tt | 0 | 1.2 | 7.74 |
| tt | 0 | 1.4 | 7.81 |
| tt | 80 | 1.2 | 7.68 |
| tt | 80 | 1.4 | 7.76 |
| ss | 0 | 1.2 | 7.73 |
| ss | 0 | 1.4 | 7.80 |
| ss | 80 | 1.2 | 7.67 |
| ss | 80 | 1.4 | 7.75 |
| ff | 0 | 1.2 | 7.75 |
| ff | 0 | 1.4 | 7.82 |
| ff | 80 | 1.2 | 7.69 |
| ff | 80 | 1.4 | 7.76 |
<!--/t-->

It varies only from <!--v:decap_cmin-->7.53<!--/v--> to <!--v:decap_cmax-->7.87<!--/v--> fF/µm²
(four times MIM's 2 fF/µm²); the generator counts <!--v:decap_ca-->7.4<!--/v--> fF/µm², the minimum
rounded down, in <!--v:decap_side-->8<!--/v--> µm square cells. The decoupling is sized from the
pass current, the only thing it depends on: **C_D = <!--v:decap_per_a-->0.4<!--/v--> pF per nA of PMOS
pass current**, the pass current being (N + 5·k + replica fingers)·Iref. At the highest gm/Id of
the pass device over the corners (<!--v:gmid_pmax-->26.2<!--/v--> /V, cold) this gives ωC_D/gm_pass =
<!--v:decap_x-->9.6<!--/v--> and a rejection of <!--v:rej100_est-->19.7<!--/v--> dB by this estimate, at
the specification's 20 dB (it takes the highest gm/Id of all corners at once); the 4-load block fed by
the PTAT reference read 21.2 to 24.9 dB over its 135 corners (`make check-full`, row `sys_rej_100k`,
README). The aggressor bench
measures the same quantity a second way: the global-rail ripple at the 100 kHz fundamental against
VDDctrl's, from the transient with 16 `inv_4` switching at 100 kHz on a 10 Ω, 1 nH, 100 pF global rail
(a Fourier coefficient over two clock periods, the rails' slow drift removed), and that row counts too.

How the aggressor reaches the rail: its switching current flows through the rail impedance and
moves the global VDD node the block sits on; the pair's bias (mirrors referenced to VDD), the pass
source and the loads' n-wells (VPB) all see that node.

**At the largest current.** The estimate above takes the typical pass current. The block fed by
the PTAT reference draws up to 1.40 times it (the reference's most over its 135 corners: fs, 80 °C,
R low, row `sys_iload27`), and there the rejection was lowest: with the decoupling above, the
64-load block read 19.55 dB in the aggressor bench at ss, 80 °C, 1.62 V, R low (full form, commit
f746b08), and a call of 1.05 nA, 4 loads and a 20 µm pass device 19.45 dB. At 80 °C gm/Id is lower
(23.0 to 23.4 /V at 1 nA against 24.9 to 26.2 /V at 0 °C, `doc/devdata/replica.tsv`), but not by the
1.40 the current rises: the largest transconductance is about 1.25 times the one the estimate takes.
Two things follow the largest current now, each measured with the aggressor bench of the fed block
at ss, 80 °C, 1.62 V, R low (schematic, `tclsh sim/run.tcl bench ... ss_80_low_rlow aggr_ptat full`,
on designs written by the generator of commit f080ad8 with `pass_l_min`, `pass_wl_na` or
`decap_mim_r` of its design dict set as each figure says):

- **The pass devices' W/L.** At a given current, a wider device sits deeper in weak inversion, where
  gm/Id is largest: at 1.05 nA, 4 loads, the rejection read 19.45, 19.96, 20.51, 21.17 and 21.36 dB
  for W/L 40, 20, 10, 4 and 2, and W = 20 µm with L = 0.5, 1 and 2 µm gave 19.45, 20.00 and 20.75 dB:
  the W/L, not W alone, sets it. The generator lengthens L (from 0.5 µm, on the 10 nm step) so that
  W/L stays within 0.05 per nA of the largest pass current, 1.40 × (N + 5·k + replica fingers)·Iref
  (`params.tcl`, `pass_wl_na`, `ptat_imax`): the 4- and 16-load pairs keep 0.5 µm, the 64-load pair
  takes 0.98 µm (20.03 dB for the 64-load block at 1.14 µm before the MIM below), the 1.05 nA,
  20 µm call 3.78 µm (21.32 dB). A longer L slowed the 16-load block's start-up (fs, 80 °C, 1.62 V,
  R high: 9.62 ms at L = 1 µm against 8.49 ms), which is why L is not lengthened where W/L allows.
- **MIM over the MOS decoupling.** The MOS capacitors leave met3 to met5 free above them; MIM
  capacitors there (VDDctrl on the top plate, VSS on the bottom, the Miller arrays' square) add
  capacitance at no area while the layout's MIM column has room: the generator adds squares covering
  half the MOS gate area (`decap_mim_r`), 9 to 11 % more for the three configurations
  (31.9, 55.7 and 52.9 pF). The 64-load block read 20.51 dB with them (L = 0.5 µm) and 20.88 dB with
  both changes.

The MOS decoupling itself stays at 0.4 pF per nA of the typical pass current: sized from the largest
current (1.25 times the capacitance, by the transconductance above) it would take the 16-load pair to
0.0167 mm², over the area row (drawn with `decap_per_a` at 0.5 pF per nA on the tree of commit
f746b08: 0.016711 mm²). What
the rejection has left at the largest current is a reason beside the row, in the README.

## 8. Area

<!--t:area-->
| loads N | MIM capacitors (µm²) | decoupling array (µm²) | other devices with wiring (µm²) | pair estimate |
|---|---|---|---|---|
| 4 | 6447 | 5505 | 13334 | **19782** (0.0198 mm²) |
| 16 | 8206 | 9476 | 13120 | **22596** (0.0226 mm²) |
| 64 | 8206 | 8935 | 13170 | **22105** (0.0221 mm²) |
<!--/t-->

This estimate places every part side by side, and its largest, <!--v:area_mm2-->0.0226<!--/v--> mm², is over
the 0.015 mm² row. The layout does not place them so: the Miller MIM capacitors (met3/met4) are drawn
over the devices and their wiring, which rule capm.10 allows wherever no MIM edge straddles diff,
poly, li or met1, so as long as the device column is wide enough to hold them they add no area of
their own; the drawn pairs measure 0.0128, 0.0149 and 0.0146 mm² for 4, 16 and 64 loads (row `area`,
`make layout` at commit de747ad). The decoupling is the largest part and grows with the pass current; the MIM arrays
grow with the Miller capacitor. The generator refuses calls whose pass current exceeds 125 nA
(section 10). It decides the area row itself from the device list before it draws
(`lib/tubias/area.tcl`): the layout engine's own search, run on the unit cells in closed form, gives
the drawn pair to the last digit of its area.

This table cannot decide the row: it has no room for how the engine packs the MIM arrays in tiers
over the device column. A tier holds one or two columns of MIM cells where the column's width lets
it. Where a column no longer fits, the array takes another tier and the pair grows by half or more.
The drawn pairs of 100 calls (`tests/cases/pair_area.tsv`, `make area-fixture`) show it:
- with a Miller capacitor of 4.3 pF or less, every pair is under the row but one, 0.01518 mm² at
  124 nA of pass current;
- from 6 pF, 17 of 26 pairs are over it;
- from 4.7 pF up, 11 pairs are drawn at 0.023 to 0.030 mm², although the engine's planning runs of
  them lie at 0.013 to 0.017 mm², four of them under the row. The engine chooses the column width on
  planning runs that stack the blocks in the device list's order. It then draws them in the order
  that keeps the sensitive nets' runs shortest, and that order can widen the bus by a column and
  push a MIM column into a new tier. The generator refuses these calls: it decides on the pair as
  drawn.

## 9. The OTA demonstrator

Five `inv_1` form the ASV-generator paper's two-stage OTA (its Fig. 1): I1 (non-inverting input), I2 (inverting
input), I3 (diode load of I2), I4 (mirror into the first-stage output), I5 (second stage). They sit
on VDDctrl/VSSctrl with VPB/VNB on the global rails. **They are served in addition to the N unit
loads**: a configuration for N loads carries N + 5 inverters (the 4-load configuration could not
hold a five-inverter OTA otherwise), and the pass current in section 6 counts them. Estimates from
the paper's equations 8 to 10 (its Section 2.2) with the kit's inverter at 1 nA, tt, 27 °C:

<!--t:ota-->
| quantity | estimate |
|---|---|
| inverter gm = gm,n + gm,p at 1 nA (nS) | 52.4 |
| inverter gds = gds,n + gds,p (nS) | 3.05 |
| first stage gain ½(1+gm2/gm3)·gm1/(gds1+gds4) | 8.6 |
| second stage gain gm5/gds5 | 17.2 |
| DC gain (dB) | 43.4 |
| GBW with 1 pF (kHz) | 72 |
| supply current, five inverters (nA) | 5.0 |
| output DC in unity gain | Vref (every inverter's trip point sits at Vref) |
<!--/t-->

Output DC: every inverter's trip point is Vref by construction, so the unity-gain output sits at
Vref but for the loop's residual error and mismatch (the 10 mV row is held at the process corners;
the mismatch Monte Carlo holds the offset spread). The uncontrolled OTA for comparison is the same
five cells on rails fixed at the typical VDDctrl and VSSctrl.

**Offset against the cell size.** Mismatch of minimum cells dominates the OTA's offset: five `inv_1`
give an offset σ of some 40 mV, on regulated and on fixed rails alike (the regulator adds none of
its own). The generator's `ota` option builds the OTA from any stock `sky130_fd_sc_hd__inv_k`; an
`inv_k` is k unit inverters in parallel (k unit nfets and k unit hvt pfets), so it counts as k unit
loads of the regulator and its offset falls as 1/√k. Its load is scaled with it (k × 1 pF), so that
every size has the bandwidth and phase margin of the `inv_1` OTA and only the matching changes (with a
fixed 1 pF an `inv_12` OTA has some 30° of phase margin left: its internal node grows with k while
its output pole does not). Measured at tt, 27 °C, Monte Carlo of <!--v:ota_runs-->200<!--/v--> runs
(`analysis/ota_size.tcl`), on a 16-load design at 1 nA where the generator accepts one; the largest
cells put more current through the VDDctrl pass device than the area row's decoupling covers
(section 10), so they are measured on the call the generator does accept (4 loads, and a lower Iref
if needed; the last two columns say which). The offset is the five cells' own mismatch, which
neither N nor Iref sets; GBW and current follow Iref.

<!--t:ota_size-->
| cell | unit loads k | offset σ, regulated (mV) | offset σ, fixed rails (mV) | σ·√k (mV) | load (pF) | GBW (kHz) | phase margin (°) | OTA current (nA) | five cells (µm²) | design: loads N | design: Iref (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 49.6 | 48.9 | 49.6 | 1 | 70.8 | 80.4 | 4.95 | 13.8 | 16 | 1 |
| inv_2 | 2 | 30.9 | 35.3 | 43.7 | 2 | 70.9 | 80.3 | 9.91 | 13.8 | 16 | 1 |
| inv_4 | 4 | 24.3 | 23.5 | 48.6 | 4 | 71.1 | 80.2 | 19.82 | 23.0 | 16 | 1 |
| inv_6 | 6 | 18.6 | 17.7 | 45.6 | 6 | 71.3 | 80.0 | 29.72 | 32.2 | 16 | 1 |
| inv_8 | 8 | 16.3 | 16.6 | 46.1 | 8 | 71.5 | 79.9 | 39.62 | 41.4 | 16 | 1 |
| inv_12 | 12 | 13.9 | 15.9 | 48.2 | 12 | 71.7 | 79.8 | 59.43 | 59.8 | 16 | 1 |
| inv_16 | 16 | 11.1 | 12.2 | 44.4 | 16 | 65.1 | 79.6 | 71.25 | 73.6 | 4 | 0.9 |
<!--/t-->

The smallest cell that meets the paper's 15.8 mV (its Table 7) is <!--v:ota_best-->inv_12<!--/v-->.
It costs k times the OTA's current, area and load, and k times the decoupling share of those cells
(section 7). The 16-load configuration uses it, so that one demonstrator meets the paper's figure.

## 10. Ranges the generator accepts

<!--t:ranges-->
| parameter | meaning | min | max |
|---|---|---|---|
| iref | reference current per unit inverter | 750pA | 1.05nA |
| nload | number of unit inverters served | 4 | 128 |
| wpass | pass-device width | 1um | 20um |
| cmiller | Miller capacitor | 3pF | 7pF |
| cmiller / iref | Miller capacitor per unit of reference current | 4 pF/nA | 8 pF/nA |
| (nload + 5·k + 48)·iref | current of the VDDctrl pass device (k: the OTA's cell inv_k) |  | 125nA |
| ota | the OTA demonstrator's cell | inv_1 | inv_16 (stock sizes 1, 2, 4, 6, 8, 12, 16) |
| pair area | bounding box of tubias_pair, decided before drawing (lib/tubias/area.tcl) |  | 0.015 mm² |
<!--/t-->

Iref: the upper end is the 300 nA budget of section 5 (<!--v:budget_k-->271.1<!--/v-->·Iref, 1 %
more at 80 °C); the lower end, 0.75 nA, is where the rejection's dip (section 6) stays above 0 dB
(the amplifier's fixed parasitic capacitances weigh more at lower currents). Loads: at least 4, and
the loop's crossover does not depend on N, but the decoupling does (section 7): the PMOS pass
current, (N + 5·k + 48)·Iref (at least 24 + 48 units with the pair's own loads), may not exceed
125 nA. That is the most whose decoupling fits the area row with the rest of the pair at 4 pF; it
does not hold the row at every accepted Miller capacitor. Of 96 calls spread over the other ranges,
41 are drawn over 0.015 mm² (section 8; the fixture of commit 9d1c7ee). The area row is therefore a rule of its own (last line of
the table). The generator decides it before it draws, from the device list:
- a quick screen refuses a call well over the row in a fraction of a second;
- the layout engine's search, run in Tcl on the unit cells in closed form, refuses any other call
  over the row. The drawing takes the search's choice;
- the pair is measured after drawing as a last guard (README, "The generator").

Pass width:
below 1 µm the pass device leaves weak inversion at the highest current and eats headroom; above
20 µm its gate-drain capacitance couples enough global ripple into the rail to take the 100 kHz
rejection within 1 dB of its limit (20.8 dB seen at 50 µm). Miller capacitor: section 6, 4 to 8 pF
per nA, and at most 7 pF. Above 4 pF per nA the amplifiers' tail grows with it, so the start-up's
recovery and the crossover stay those of 4 pF per nA. Below 4 pF the overshoot device MSQ of a rail with
fewer than 44 unit loads is drawn longer, and so it is beside a pass device outside 2 to 8 µm
(section 6). At 7 pF the Miller arrays (two of them) fit over the devices of some calls
only: 8 pF took the 66-load, 1.05 nA call to 0.01500 mm², and the 37-load, 0.95 nA call with an
`inv_8` OTA is drawn at 0.029971 mm² at 7 pF (section 8). The extremes of every range are
simulated at four extreme corners by the tests (`tests/test_ranges.tcl`).

## 11. The limits against the specification

Every row holds the specification's own figure; none is revised. The design runs at its own
supply, 1.80 V ±10 % (`vdd_nom`, `vdd_tol`), and the rows it does not meet are written in one list,
`spec/unmet.tsv`, which CI prints.

| row | specification | in `spec/unmet.tsv` | why |
|---|---|---|---|
| global supply | 0.9 V ±10% | yes, every design (the design runs at 1.80 V ±10%) | section 3 |
| inverter current | ±15% of typical over tt/ff/ss/sf/fs and 0 to 80 °C | no | |
| OTA output DC | within 10 mV of Vref | no | |
| phase margin, both loops | ≥ 45° by a loop-gain probe | no | |
| VDDctrl rejection at DC | ≥ 30 dB | yes, every design | section 7, body effect |
| VDDctrl rejection at 100 kHz | ≥ 20 dB with an aggressor | no (the on-chip decoupling) | section 7 |
| pair current | ≤ 300 nA | no | |
| pair area | ≤ 0.015 mm² | no | |

The block fed by the PTAT reference has rows of its own on the list (`sys_rej_dc`, `sys_ipair`,
`sys_area`, `sys_iload27`): doc/ptat-analysis.md §8, §9 and §12.
