# wakrect datasheet

Active full-bridge rectifier for a 200 Hz piezoelectric harvester, hard macro for sky130A.

## 1. Description

wakrect rectifies the output of a piezoelectric transducer into a storage capacitor at 96.98 to
97.62 % conversion efficiency (specification's bench, every corner, signoff run of commit
9c1ed54, extracted active diode). A cross-coupled pair of g5v0d10v5 PMOS switches forms the high side.
Each low-side leg is an active diode: a ground-input, common-gate, subthreshold op-amp that
drives a g5v0d10v5 NMOS switch and regulates its drain at a small negative voltage while current
flows. The op-amp's offset is built in with a fixed positive polarity, set by the width ratio of
its input pair, so the switch turns off just before the current reverses. Mismatch can move the
offset but not change its sign, so the storage capacitor does not discharge back into the
transducer and the gate does not chatter near zero current. A 3-bit array of like units trims
the ratio in production, and a nanoamp beta-multiplier reference biases both op-amps. The
control circuitry is powered from the output and needs no clock. Below the control's range the
reference holds both switches off and the body diodes rectify.

Main features, from the signoff run of commit 9c1ed54 with the extracted active diode:

- conversion efficiency of 96.9 % or more on the specification's bench at every corner;
- the switch off before its current's zero at every trim code, corner and supply end, by
  21.3 us or more on the turn-off bench, and at its trimmed code in 359 of 360 mismatch cases,
  with at most 0.00067 nC back a turn-off;
- 2.3 to 3.2 times the load power of a passive bridge of the same switch devices;
- built-in offset trimmed to 16.5 to 24.1 mV in every mismatch sample (limit 12 to 28 mV),
  production trim at one temperature with one forced current;
- 185 nA quiescent current at 2.8 V;
- start-up from 0 V in 16 to 27 input cycles with a 4.5 to 6 Vpp source.

## 2. Block diagram

The macro has five kinds of block. The figure below shows how they connect.

```
        ACP o---+--------------------------+------------ MP1 (pfet_g5v0d10v5, gate ACN) --+
                |  wak_active_diode (ACP)  |                                             +--o VOUT
 transducer     |  wak_opamp + wak_trim    |                                             |  (storage
 (200 Hz,       |  -> wak_nswitch -> VSS   |                                             |   capacitor
  C_P 25 nF)    |  trim word TP2..TP0      |                                             |   and load,
        ACN o---+--------------------------+------------ MP2 (pfet_g5v0d10v5, gate ACP) --+   outside)
                |  wak_active_diode (ACN)  |       wak_pswitch: n-wells on VOUT
                |  trim word TN2..TN0      |
                +--------------------------+
   VDD o-- wak_bias (beta multiplier, capacitor-held start-up) --IB--> both op-amps
   VSS o-- substrate, NMOS switch sources                VDD is tied to VOUT in the product
```

Each block is one SPICE file in `ip/`. The table below lists them.

| Block | Function | Main devices |
|---|---|---|
| `wak_pswitch` | high-side switches, each gated by the other terminal | two pfet_g5v0d10v5, W 100 um, L 0.5 um |
| `wak_nswitch` | low-side switch of one active diode | nfet_g5v0d10v5, W 45 um (9 fingers), L 0.5 um |
| `wak_opamp` | ground-input common-gate op-amp with a 48:1 second stage, a turn-off comparator and a turn-off kick | input pair of 12 and 7 like units, W 4 um, L 2 um; Miller capacitor 0.7 pF, 0.22 pF at s = -4 and -3 |
| `wak_trim` | trim units beside each side of the input pair and their switch drivers | groups of 1 and 2 units beside M1, 2 units beside M2 |
| `wak_bias` | beta-multiplier current reference with start-up, two outputs | 2.23 MOhm of res_high_po (4 x 0.35 um x 500 um) |
| `wak_active_diode` | op-amp, trim array, sense resistor and switch: the drawn core | 101 kOhm of res_high_po from the switch's drain to the sense units |
| `wakrect` | top level: the PMOS pair, two active diodes, the reference | |

## 3. Pins

The macro's subcircuit is `wakrect ACP ACN VOUT VDD VSS TP2 TP1 TP0 TN2 TN1 TN0`. Its pins are
listed below.

| Pin | Type | Function |
|---|---|---|
| ACP, ACN | analog | transducer terminals; each swings from about -0.6 V to VOUT + 0.6 V |
| VOUT | power out | rectified output: PMOS sources and n-wells; the storage capacitor is outside |
| VDD | power in | control supply for the op-amps, trim arrays and reference, 1.8 to 3.3 V; tied to VOUT in the product, a pin of its own so that the control's draw can be metered |
| VSS | ground | ground, NMOS switch sources, substrate |
| TP2, TP1, TP0 | digital in | trim word of the ACP active diode, static CMOS levels (VSS or VDD) |
| TN2, TN1, TN0 | digital in | trim word of the ACN active diode, static CMOS levels |

The trim word is a 3-bit two's complement code, s = -4 T2 + 2 T1 + T0. All pins low (s = 0) is
the nominal ratio with every trim switch off, so a part works before its trim is applied and
while VDD is too low to drive a trim switch. The offset rises with s.

## 4. Operating conditions

The macro's rows are specified and verified under the conditions below; the notes after the
table say where a bench condition puts the output below the control's range.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Output and control supply, VOUT = VDD | 1.8 | 2.8 | 3.3 | V |
| Junction temperature | 0 | 27 | 70 | C |
| Source frequency | | 200 | | Hz |
| Transducer capacitance C_P | | 25 | | nF |
| Source amplitude (bench) | 4.5 | 6 | | V peak to peak |
| Storage capacitor (bench) | | 1 | | uF |
| Load (bench) | 50 | 95 | | kOhm |

The output's own level follows the source and the load, and two of the bench conditions leave
it below the 1.8 V from which the control is specified (signoff run of commit 9c1ed54,
extracted active diode):

| Condition | Output, mean (V) | Lowest (V) | Efficiency (%) | Gate ahead of the drain's zero (us) |
|---|---|---|---|---|
| 6 Vpp, 95 kOhm (the specification's bench) | 1.937 to 1.945 | 1.917 to 1.926 | 96.98 to 97.62 | 31.9 to 95.6 |
| 4.5 Vpp, 95 kOhm | 1.447 to 1.456 | 1.432 to 1.441 | 96.00 to 96.60 | 38.8 to 116.0 |
| 6 Vpp, 50 kOhm | 1.478 to 1.485 | 1.454 to 1.460 | 96.52 to 96.83 | 25.0 to 89.8 |
| 3 Vpp, 95 kOhm, settled 60 cycles (make records) | 0.620 to 0.959 | 0.614 to 0.950 | 49.4 to 93.2 | switches off at tt and ss_cold |

At 4.5 Vpp and at 50 kOhm the output sits at 1.43 to 1.49 V, below 1.8 V: the reference and
the op-amps still run there and the rows above are met, but the control is outside its
specified supply range. Below about 1.06 V at ss_cold, 0.97 V at tt and 0.85 V at ff_hot
(the hold-off's trip, 30 mismatch samples, make records) the reference cuts the op-amps' bias
and holds both switches off, and the body diodes rectify: at 3 Vpp the output settles at
0.62 to 0.66 V at tt and ss_cold with less charge back than at 4.5 Vpp. At ff_hot and 3 Vpp
the output keeps the state it came from, 0.71 V from 0 V or 0.96 V with the switches running
from above the trip.

Nothing in the macro limits its output. With a light load and a strong source the output rises
above the 3.3 V that the control is specified to: a review run of the third landing read
4.27 V at every corner with 1 MOhm and 9 Vpp, where the PMOS switches see 4.43 V from source to
gate. The table below gives the absolute maximum ratings.

| Parameter | Max | Unit | Condition |
|---|---|---|---|
| VOUT = VDD | 3.3 | V | the control's specified range; the load or a shunt outside must keep the output below it |
| ACP, ACN | VOUT + 0.6 | V | the PMOS drains' junctions to their well |
| ACP, ACN, below VSS | -0.6 | V | the NMOS drains' junctions to the substrate |

The verification corners are tt (27 C, 2.8 V, typical resistors and capacitors), ss_cold (ss,
0 C, 1.8 V, resistors and capacitors high) and ff_hot (ff, 70 C, 3.3 V, low). The rectifier
benches make their own output from the transducer, so the corner's supply applies only to the
DC benches. Mismatch runs use 30 fixed-seed samples at each corner.

## 5. Electrical characteristics

The table below gives each characteristic over the three verification corners from the signoff
run of commit 9c1ed54 (`signoff run signoff/wakrect.toml`, 26 min 27 s on 8 cores) and, for the
diode's own rows, from `signoff sim` runs of `signoff/wak_active_diode.toml` on the same
circuit. The CI run of commit b4ce42c (`.ci/run` on a clean clone, 22 min 44 s on 8 cores)
repeats every figure of both. The macro's configuration extracts the active diode with capacitance only, since its
long harvests would take hours with the wires' resistance; the PMOS pair and the reference are
schematics with junction areas and estimated wire loads, which is why signoff's own table says
"on the schematic". The diode's own configuration, whose benches are short, extracts resistance
and capacitance (rows marked rc). Where a row holds several figures (supply ends, samples,
diodes, codes), min and max run over all of them.

| Parameter | Conditions | Min | Max | Limit | Unit |
|---|---|---|---|---|---|
| Conversion efficiency | 6 Vpp, 25 nF, 1 uF, 95 kOhm | 96.98 | 97.62 | at least 80 | % |
| Conversion efficiency, 50 kOhm load | 6 Vpp | 96.52 | 96.83 | at least 80 (stretch) | % |
| Conversion efficiency, 4.5 Vpp source | 95 kOhm | 96.00 | 96.60 | at least 75 (stretch) | % |
| Load power at tt | 6 Vpp, 95 kOhm | 39.77 | 39.77 | at least 35 | uW |
| Load power at s = 0 | 6 Vpp, 95 kOhm | 39.54 | 39.91 | at least 39 | uW |
| Load power at s = -4 and +3 | 6 Vpp, 95 kOhm | 39.30 | 40.02 | at least 39 | uW |
| Turn-off lead: gate through 0.5 V ahead of the drain's zero, harvest | s = -4, -2, 0 and +3 | 23.8 | 110.5 | at least 0 | us |
| Turn-off lead, one diode's turn-off bench | every code, VDD 1.8 and 3.3 V | 21.3 | 111.0 | at least 0 | us |
| Charge back per turn-off, turn-off bench | every code, VDD 1.8 and 3.3 V | 0.00004 | 0.00021 | at most 0.005 | nC |
| Charge back per turn-off at the trimmed code | 30 samples, VDD 1.8 and 3.3 V | 0.00034 | 0.00067 | at most 0.005 | nC |
| Turn-off lead at the trimmed code | 30 samples, VDD 1.8 and 3.3 V | -1.42 | 151.3 | at least 0 (stretch) | us |
| Charge back out of the output per cycle | s = -4, -2, -1, 0 and +3 | 0.0015 | 0.0047 | at most 0.005 | nC |
| Charge back per cycle at 400 Hz | s = -4 and 0 | 0.0019 | 0.0057 | at most 0.005 (missed at ss_cold, s = 0) | nC |
| Extra gate turn-ons | s = -4, -2, -1, 0 and +3 | 0 | 0 | at most 0 | per cycle |
| Lowest output in steady state | 6 Vpp, 95 kOhm | 1.917 | 1.926 | at least 1.8 | V |
| Load power over the passive bridge's | same bench | 2.26 | 3.18 | at least 1.8 | x |
| Built-in offset after trim | 30 samples, VDD 1.8 and 3.3 V | 16.53 | 24.09 | 12 to 28 | mV |
| Built-in offset before trim, s = 0 | 30 samples, VDD 1.8 and 3.3 V | 16.82 | 27.35 | reported | mV |
| Trim reach up from s = 0 | 30 samples, 35 C, 2.8 V | 8.17 | 9.19 | at least 7 | mV |
| Trim reach down from s = 0 | 30 samples, 35 C, 2.8 V | 8.92 | 10.72 | at least 7 | mV |
| Least step between adjacent codes | 30 samples, 35 C, 2.8 V | 0.13 | 2.15 | at least 0 (stretch) | mV |
| Reverse current from VOUT | source stopped, 70 C, 3.3 V, each rest state | 0.24 | 3.41 | at most 5 | nA |
| Phase margin, macro | every code, 50 uA, VDD 1.8 and 3.3 V | 52.94 | 79.83 | at least 45 | deg |
| Phase margin, diode alone (rc) | every code, 50 uA, VDD 1.8 and 3.3 V | 54.14 | 82.19 | at least 45 | deg |
| Start-up from 0 V to 90 % | 6 Vpp, 95 kOhm | 15.62 | 17.13 | at most 40 | cycles |
| Start-up from 0 V to 90 % | 4.5 Vpp, 95 kOhm | 16.65 | 27.12 | at most 40 | cycles |
| Quiescent current of the control | VOUT = VDD = 2.8 V, source stopped, tt | 156.6 | 185.0 | at most 1000 | nA |
| Reference output current | 500 us after a 10 us or 50 ms ramp, VDD 1.8 and 3.3 V | 16.3 | 29.8 | at least 2, at most 40 | nA |
| NMOS switch on-resistance (rc) | gate at VDD = 1.8 V, 10 mV across | 193.0 | 199.8 | at most 200 | Ohm |
| Model against transistors | efficiency, 6 Vpp, 95 kOhm | 0.30 | 0.31 | at most 3 | points |
| NMOS on-resistance that the model takes | VDD = VOUT of the bench | 76.8 | 84.2 | at most 200 | Ohm |

The harvest's charge back counts every charge out of the output over a cycle, the turn-off's
and the rest together; the turn-off bench counts one diode's turn-off alone, the charging of its
drain node included (design notes). The two on-resistance rows
differ by the wires: the model takes the switch on the capacitance-only extraction at the
output, about 80 ohm, while switch_ron includes the 0.4 um source and drain tracks (about 53
and 58 ohm), which the redraw widens.

The phase margin of the active diode alone comes from `signoff/wak_active_diode.toml`, whose
loop bench drives the extracted diode with the reference's highest bias. The on-resistance row
uses the drawn diode alone.

## 6. Typical curves

The curves below are generated by `doc/plots.py` (`make plots`) from the runs named under
each. Every curve uses the extracted active diode, with the PMOS pair and the reference as
schematics, unless it says it comes from the model.

![Efficiency against load](efficiency_vs_load.png)

Efficiency against load at each source amplitude, at tt (model sweep, `make model-sweep`, commit 283776c). The lines
are the model and the markers the transistors. Below about 1 V of output the reference has
not started and the rectifier runs as a passive bridge of partly driven channels, which is
where the efficiency falls away.

![Efficiency against amplitude](efficiency_vs_amplitude.png)

Efficiency against source amplitude at 95 kOhm (model sweep, `make model-sweep`, commit 283776c), at tt with ss_cold
and ff_hot where the sweep has them.

![Built-in offset before and after trim](offset_histogram.png)

Built-in offset of both active diodes after the production trim and of the ACN diode at s = 0
before it, over 300 mismatch samples at each corner and both supply ends (`make yield` on the
circuit of commit 79e9615, extracted active diode): all 1800 runs gave figures, and the 3600
trimmed offsets lie at 15.90 to 24.19 mV (mean 19.80, sigma 1.84 mV), none outside 12 to 28 mV;
8 of the 1800 untrimmed offsets lie outside. The yield run's misses are in
`doc/design_review.rst`, section 10.

![Start-up from 0 V](startup.png)

Output from 0 V with a 6 Vpp source into 95 kOhm and 1 uF at each corner (startup bench,
the runs of `make plots` on commit 79e9615, extracted active diode): 90 % at 15.6 to 17.1
cycles.

![Turn-off](turn_off.png)

Gate, drain and bridge current of the ACN active diode around the end of its conduction at tt,
s = 0 (harvest bench, the runs of `make plots` on commit 79e9615, extracted active diode). The
kick pulls the gate down while about 2 uA still flows, 2.8 us before the bridge current's zero;
the drain then rises from about -12 mV through zero tens of microseconds later, the lead that the
turnoff_lead rows measure (58.8 us at tt, s = 0, the least over both diodes and the measured
cycles, signoff run of commit 9c1ed54).

## 7. Trim procedure

The production trim sets each active diode's built-in offset to the code nearest 20 mV. The
procedure is `trim/trim.py`, and it runs as one ngspice transient a part on the whole macro.

The tester holds VOUT and VDD at 2.8 V and the part at 35 C, the middle of the temperature
range. The ratio term of the offset is proportional to absolute temperature while the mismatch
that the trim corrects is not, so a part trimmed at 35 C stays inside its limits at both ends
of the range. The tester pulls 10 uA out of the terminal under test (the conduction direction)
and holds the idle terminal at VOUT through the PMOS switch. The loop then regulates the
tested drain at minus the offset.

The procedure takes the following steps for each active diode:

1. Apply each of the 8 codes in turn, s = -4 to +3, for 0.75 ms each, the first from 2.25 ms
   after the forced current starts and the other diode's first 0.75 ms after the current
   reverses.
2. Read the drain voltage at three quarters of each step and at its end. A code whose two
   readings differ by more than 0.2 mV is unusable and is left out, and so is a code that
   reads an offset above 50 mV, the turn-off kick's second state.
3. Take the offset of each usable code as minus the drain voltage, and pick the code whose
   offset is nearest 20 mV. A tie goes to the code nearer s = 0. The part is rejected only when
   no usable code lies inside 12 to 28 mV.
4. Write the code to the trim pins (in the product, to the fuses or register that drive them).

The nominal offsets of the eight codes at the test condition are given below (trim bench,
nominal part, tt, extracted active diode, `signoff sim` run of commit 9c1ed54; both diodes read
alike). The sense resistor adds about 1.1 mV to every code.

| Code s | -4 | -3 | -2 | -1 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|---|
| Offset (mV) | 12.48 | 15.58 | 18.44 | 21.11 | 22.36 | 25.46 | 28.32 | 30.99 |

The smallest step, between s = -1 and s = 0, is the sign bit's: the two trim units beside M2
and the groups beside M1 do not step evenly there. The step stays positive in every sample of
the yield run.

The macro's trim bench (`trim/trim.py`, the trim rows) runs the procedure at the test condition
and then, in the same run and mismatch sample, reads each diode at s = 0 and at its picked code
at the corner's temperature and supply (the trimmed and untrimmed offsets), and runs each
diode's turn-off at its picked code on the transducer of the turn-off bench (the trimmed
turn-off rows).

## 8. Layout

The active diode (op-amp, trim array and NMOS switch) is drawn in Magic from the kit's device
generators by `layout/wak_active_diode.tcl`, and `make layout` writes its GDS. The cell is
24 712 um2 (`signoff run --only drc,lvs` of the diode's configuration on commit 9c1ed54's
layout). It is clean in Magic's and KLayout's DRC and matches its schematic in netgen's LVS.

![Layout of wak_active_diode](wak_active_diode_layout.png)

The input pair, the trim units and the comparator's sense units form one row of like units with
dummies at both ends, since the offset is a ratio of like units. The PMOS loads are
cross-quadded. The switch sits apart at the right in its own guard ring tied to VSS, away from
the op-amp's inputs, because its drain swings below ground at every turn-on. The Miller
capacitor is two MIM capacitors side by side above the switch, the second joined to X by the
trim switches of the low codes. The sense resistor is a serpentine at the right end of the
device row. The devices of the turn-off kick (the replica XNR, its cascode XNW and XNB, the
mirrors XPC and XPW, the pull-downs XNK, XNG and XNH), of the comparator's fixed reference and of
the hold-off (XPL, XNN, XPN, XPH, XNHD and XNHC) sit in the existing rows; the redraw of the cell
to the rules of the whole macro is the next step (the review's T6 to T10, U10 and P1 to P4). The
PMOS pair and the reference are not drawn yet; they are simulated as schematics with junction
areas and estimated wire loads.

## 9. Verification

The macro is signed off by `signoff`, the project's sign-off command, which is not part of
this repository. `make test` runs the pytest tests, builds the layout and runs `signoff run` on
both configurations in `signoff/`. Only a run whose last line is SIGNOFF PASS is signed off.
While an item stands on `signoff/pending`, the best a run can end with is SIGNOFF OPEN.

### 9.1 Configurations

The two configurations are listed below.

| Configuration | Kind | What it checks |
|---|---|---|
| `signoff/wak_active_diode.toml` | analog | the drawn active diode alone, extracted with resistance and capacitance (KLU solver): DRC in Magic and KLayout, LVS in netgen, its loop and switch_ron rows, two planted faults |
| `signoff/wakrect.toml` | models | every row of the macro at tt, ss_cold and ff_hot, with the active diode extracted with capacitance only and the PMOS pair and reference as schematics, the trim rows with 30 mismatch samples, and one planted fault |

### 9.2 Benches

Each bench is a plain ngspice deck in `benches/` or a Python command that writes its own decks.
The table below lists them with the rows they hold.

| Bench | Set-up | Rows |
|---|---|---|
| harvest | the specification's bench: 6 Vpp at 200 Hz behind 25 nF, into 1 uF and 95 kOhm, 20 cycles or three output time constants to settle from the charge-balance preset and 5 measured | efficiency, load_power_typ, vout_min, efficiency_50k, efficiency_4v5, turnoff_lead, backflow, backflow_400hz, chatter, load_power_codes and their s = 0 rows |
| turn_off | one active diode with the reference, VDD = VOUT at the supply end, the transducer's current through its zero (6 Vpp, 9 Vpp from 3 V), every code | turnoff_lead_codes, backflow_codes |
| versus_passive | the harvest bench beside a passive bridge of the same switch devices, diode-connected | power_ratio |
| trim | the production trim (`trim/trim.py`) on the whole macro at the test condition, then each diode at s = 0 and at its picked code at the corner's temperature and supply, then each diode's turn-off at its picked code, all in one run of one mismatch sample | offset_trimmed, offset_untrimmed, trim_reach_up, trim_reach_down, trim_monotonic, backflow_trimmed, turnoff_lead_trimmed |
| reverse | VOUT held, source stopped, each rest state for 6 s, the last second averaged | reverse_current |
| loop | loop broken at each diode's sense input, 50 uA and 10 uA of conduction current, every code (the diode's configuration: 50 uA) | phase_margin |
| startup | a copy from 0 V on every node against a copy preset to the charge balance, from 20 to at most 40 cycles, stopping once the 90 % crossing is fixed, 5 us step limit; it also prints the sense units' share of the terminal's charge | startup, startup_4v5 |
| switch_ron | the drawn diode with its sense input below ground, 10 mV across the switch | switch_ron |
| quiescent | VOUT and VDD held, source stopped, the VDD current from a transient | quiescent |
| bias_start | the reference under both active diodes, supply ramps of 10 us and 50 ms | bias_start |
| model | block runs, the efficiency model and one harvest run at the same corner (section 9.3) | model_agreement |
| model_ron | the model bench's R_on block run alone | model_ron |

### 9.3 Efficiency model

The efficiency model, `model/wakrect_model.py`, balances the charge of each half-cycle of
the source behind C_P against the output. Each half-cycle the bridge swings 2 (V + V_edge)
before the next pair conducts, so the output current is I = 4 f C_P (A - V - V_edge), where
V_edge is the drop left across the conducting pair when its current ends: the regulated offset
vos for an active diode. The losses are the conduction drop of each path integrated over the
conduction current, the quiescent draw and the reverse current from the output, and the
charge that the op-amp's input noise sends back at turn-off. The noise term is an estimate from
`.noise`: the rms input noise integrated from 1 Hz to the loop's unity-gain frequency spreads
the turn-off point about vos, and only the part of that spread below zero conducts backwards.
With vos near 20 mV and an rms noise near 17 uV, that term is zero.

Each path's drop is written as its physical parts. The NMOS path is regulated at vos until its
gate reaches VDD, then follows i R_on, with its body diode beside it. The PMOS path is a channel
with an ohmic part and a subthreshold part, with its drain-to-well diode beside it. The model
bench (`model/model_bench.py`) takes every parameter from block runs at the corner: a DC sweep
of the conduction current through the whole macro, the switch with its gate driven to VDD, the
body diodes, the macro at rest for its draw and reverse current, and a `.noise` run of the
op-amp with the switch replaced by its small-signal load. It repeats these runs at a grid of
supplies around the output, solves the model, and runs the transistor harvest bench at the
same corner for the comparison.

The table below gives the model against the transistors on the specification's bench (6 Vpp,
95 kOhm), with the parameters that the model took at its output.

| Corner | Model efficiency (%) | Transistors (%) | Difference (points) | VOUT model / transistors (V) | vos (mV) | R_on (Ohm) | R_p (Ohm) | I_q (nA) | I_leak (nA) | Noise (uV rms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 97.68 | 97.39 | 0.30 | 1.943 / 1.943 | 21.65 | 77.5 | 121.6 | 165.8 | 0.093 | 79.3 |
| ss_cold | 97.92 | 97.62 | 0.30 | 1.946 / 1.946 | 19.81 | 75.5 | 124.5 | 134.8 | 0.061 | 75.9 |
| ff_hot | 97.29 | 96.97 | 0.31 | 1.938 / 1.937 | 24.46 | 83.4 | 122.1 | 217.0 | 1.168 | 82.8 |

These figures come from the model bench in the signoff run of commit 9c1ed54, each block
parameter interpolated at the model's output between the grid's supplies. The model reads 0.30
to 0.31 points high at every corner. The turn-on, where the body diode conducts while the op-amp
slews the gate up, is not in the model.

With the NMOS switch cut to a tenth of its width (the planted fault of section 9.4) the R_on
that the model takes rises to 826.2, 866.2 and 828.3 Ohm at tt, ss_cold and ff_hot against 76.8
to 84.2 Ohm, and the row model_ron catches it at every corner (the model's R_on block run, sim
run on a patched copy of commit 9c1ed54's circuit). The transistors' efficiency under that
fault was not rerun; in the CI run of commit 72827f3 it fell to 94.81 to 94.93 %.

The model was also run against the transistors over load and amplitude by `make model-sweep`
(commit 283776c, extracted active diode): 7 loads from 20 kOhm to 1 MOhm and 5 amplitudes from
3 to 9 Vpp at tt, and 3 loads and 3 amplitudes at ss_cold and ff_hot. Each point makes its own
block runs and one harvest run. The table below summarises it by corner, and `make
model-sweep` prints every point.

| Corner | Points | Within 3 points | Worst point (model less transistors) | Worst with the output at 1 V or more |
|---|---|---|---|---|
| tt | 35 | 34 | -3.06 points at 35 kOhm, 3 Vpp | +0.98 points at 1 MOhm, 3 Vpp (28 points) |
| ss_cold | 9 | 8 | +17.42 points at 95 kOhm, 3 Vpp | +1.29 points at 1 MOhm, 3 Vpp (6 points) |
| ff_hot | 9 | 9 | -2.41 points at 20 kOhm, 3 Vpp | +0.64 points at 1 MOhm, 3 Vpp (6 points) |

The two points outside 3 points settle below the output at which the reference starts, outside
the control's 1.8 to 3.3 V range. At ss_cold, 95 kOhm, 3 Vpp the transistors settle at 0.862 V
with the reference off, while the model's DC block runs find it partly running at 0.92 V. Both
are listed misses (section 9.6), and the design notes give their cause and the three attempts
made.

The model's turn-off comes from a block run of the active diode alone (`benches/turn_off.spice`):
the transducer's own sinusoidal current through its zero at the source's peak, C_P on the drain,
and C_L and R_L on the output. It gives the drain's drop at the peak, the charge that the switch
passes after it, forward and back, and the gate's lead. The edge drop of the NMOS path is the
drop at the peak less that late charge over C_P, charge sent back costs twice (once out of the
output and once from the next conduction), a leading gate costs the body diode's drop on its
last forward charge, and the output's ripple at the peak is in closed form. At tt the model
agrees with the transistors within 0.23 points at s = -4 and 0.29 points at s = +3 (model bench,
`signoff sim ... model --at trim=-4,3`, commit 256aab4, extracted), the runs that `make
model-sweep` adds. The rest of the sweep was not rerun on the turn-off circuit.

### 9.4 Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project.
The faults and the checks that must catch them are listed below.

| Fault | Configuration | Must fail |
|---|---|---|
| input-pair ratio inverted (M1 7 units, M2 12): the offset turns negative | wak_active_diode | phase_margin |
| a trim unit's drain left unconnected in the layout | wak_active_diode | LVS |
| NMOS switch width cut tenfold, in the schematic and the layout | wakrect | model_ron, on the model's R_on block run |

### 9.5 Runs outside CI

Runs too long for CI are make targets, and their results are recorded in
`doc/design_review.rst`. They are listed below with the targets used while designing.

| Target | Run |
|---|---|
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner, while designing |
| `make layout` | `build/layout/wak_active_diode.gds` from the Magic script |
| `make crossings` | each block's shortest bench at five corners beyond CI's (`records/crossings.toml`) |
| `make yield` | the trim bench with 300 mismatch samples (YIELD_SAMPLES) at every corner and both supply ends |
| `make model-sweep` | the model against the transistors over loads of 20 kOhm to 1 MOhm and 3 to 9 Vpp |
| `make records` | the harvest preset moved by 100 mV each way, the harvest at s = -3 and at 3 Vpp (20 and 60 cycles of settling) at every corner, the start from 0 V at 3 Vpp for up to 60 cycles, and the hold-off's trip in 30 samples |
| `make xnr-threshold` | the trim with the kick replica's threshold moved by 3 sigma each way in both diodes, ff_hot and ss_cold, both supply ends |
| `make plots` | the PNGs of this datasheet |

### 9.6 Open items

The items below stand on `signoff/pending`, each with its figures and reason there, and with
its attempts in `doc/design-notes.md`: the charge back at 400 Hz at ss_cold, s = 0 (0.0057 nC
against 0.005); the loop margin at 10 uA (16.7 deg at worst, s = -3); the model sweep below the
reference's start, which was not rerun on this circuit; the redraw of the active diode (the
review's layout findings; switch_ron meets 200 ohm by 0.2 ohm with its wires extracted); and
the PMOS pair, the reference and the whole macro, not drawn yet. The yield run's record is in
`doc/design_review.rst`.
