# wakrect: active full-bridge rectifier for a 200 Hz piezoelectric harvester (SKY130)

wakrect is a hard macro for sky130A: an active full-bridge rectifier for the piezoelectric
vibration harvester of a wireless sensor node. A cross-coupled pair of g5v0d10v5 PMOS switches
is the high side. The low side is two op-amp active diodes, each a ground-input common-gate
subthreshold op-amp driving a g5v0d10v5 NMOS switch. The op-amp's offset is built in with a
fixed positive polarity, set by the ratio of its input pair (M1 = 12, M2 = 7 like units), so the
switch turns off just before the current reverses. A turn-off comparator in each op-amp pulls
the switch's gate down once the sensed drain rises about 5 mV above ground. A 3-bit trim array
of like units moves the offset from 11.3 to 29.9 mV (trim bench, nominal part, tt, 35 C,
extracted active diode, sim run of commit efaaddf), and `trim/trim.py` is the production procedure
that picks each diode's code. A nanoamp beta-multiplier reference biases both op-amps. The
macro needs no clock.

The active diode (op-amp, trim array and switch) is drawn in Magic from the kit's device
generators (`layout/wak_active_diode.tcl`, 11 857 um2 in the CI run of efaaddf, picture in
`doc/wak_active_diode_layout.png`), clean in DRC and LVS, and every row is measured on its
extraction (capacitance only). The PMOS pair and the reference are simulated as schematics with
junction areas and estimated wire loads. The efficiency model is not built yet
(`signoff/pending`).

## Block diagram

```
        ACP o---+--------------------------+------------ MP1 (pfet_g5v0d10v5, gate ACN) --+
                |  wak_active_diode (ACP)  |                                             +--o VOUT
 transducer     |  wak_opamp + wak_trim    |                                             |  (1 uF and
 (bench: 200 Hz |  -> wak_nswitch -> VSS   |                                             |   the load,
  6 Vpp, 25 nF) |  trim word TP2..TP0      |                                             |   outside)
        ACN o---+--------------------------+------------ MP2 (pfet_g5v0d10v5, gate ACP) --+
                |  wak_active_diode (ACN)  |       wak_pswitch: n-wells on VOUT
                |  trim word TN2..TN0      |
                +--------------------------+
   VDD o-- wak_bias (beta multiplier, capacitor-held start-up) --IB--> both op-amps
   VSS o-- substrate, NMOS switch sources                VDD is tied to VOUT in the product
```

## Pins (`.subckt wakrect ACP ACN VOUT VDD VSS TP2 TP1 TP0 TN2 TN1 TN0`)

| pin | function |
|---|---|
| ACP, ACN | transducer terminals; each swings from about -0.6 V to VOUT + 0.6 V |
| VOUT | rectified output: PMOS sources and n-wells; the storage capacitor is outside |
| VDD | control supply (op-amps, trim arrays, reference), 1.8 to 3.3 V; tied to VOUT in the product, a pin of its own so that benches meter the control's current apart |
| VSS | ground, NMOS switch sources, substrate |
| TP2..TP0, TN2..TN0 | trim word of the ACP and the ACN diode, static CMOS levels; s = -4*T2 + 2*T1 + T0; all low (s = 0) is the nominal ratio; the offset rises with s |

## Results

The figures below are from the CI run of commit efaaddf (`.ci/run` on a clean clone with
`../shared` beside it and an empty HOME, 2026-12-22, 16 min 8 s on 8 cores). In every row the
active diode is its extracted layout (capacitance only), and the PMOS pair and the reference
are schematics with junction areas and estimated wire loads. signoff's status says "on the
schematic" wherever a schematic block takes part. The corners are tt (27 C, 2.8 V), ss_cold
(ss, 0 C, 1.8 V, resistors and capacitors high) and ff_hot (ff, 70 C, 3.3 V, low). No figure
comes from the model, which is not built yet.

`signoff run signoff/wak_active_diode.toml` ended SIGNOFF PASS: zero DRC errors in Magic and
KLayout, an LVS match, its loop row on the extraction, and both planted faults caught (the
input-pair ratio inverted fails phase_margin, a trim unit's drain left open fails LVS). Its
row is the following.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the extracted op-amp and switch loop at every trim code, 50 uA mid-conduction current, both supply ends | at least 45 | 67.354 | deg | ff_hot vdd=1.8 | 67.354 | 88.88 | met |

`signoff run signoff/wakrect.toml` ended SIGNOFF OPEN. Its table is copied below. The rows from
"How far the top code" onward are the project's own. Two rows are open on `signoff/pending`:
the model's agreement (not built) and the backflow at the bottom trim code (five recorded
attempts, design notes).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion efficiency: 200 Hz, 6 Vpp behind 25 nF, into 1 uF and 95 kOhm, five steady cycles (extracted active diode once drawn) | at least 80 | 97.412 | % | ff_hot | 97.412 | 97.849 | met on the schematic |
| Load power over that of the passive bridge of the same switch devices, diode-connected, on the same bench | at least 1.8 | 2.2763 | x | ff_hot | 2.2763 | 3.195 | met on the schematic |
| Built-in offset of each active diode after the production trim, every fixed-seed mismatch sample, both supply ends | at least 12, at most 28 | 23.804 | mV | ff_hot vdd=3.3 sample 15 | 16.611 | 23.804 | met on the schematic |
| Mean reverse current through the switches from the output capacitor, input stopped, 70 C, 3.3 V | at most 5 | 2.3147 | nA | ff_hot temp=70 vdd=3.3 | 0.11546 | 2.3147 | met on the schematic |
| Phase margin of each op-amp and switch loop at every trim code, 50 uA mid-conduction current, both supply ends | at least 45 | 68.735 | deg | ff_hot vdd=3.3 | 68.735 | 89.212 | met on the schematic |
| Input cycles from a 0 V output to 90% of the final output, 95 kOhm load | at most 40 | 16.118 | cycles | ss_cold | 15.162 | 16.118 | met on the schematic |
| Quiescent current of all control circuitry (both op-amps, trim arrays, reference) at 2.8 V | at most 1000 | 131.28 | nA | tt vdd=2.8 | 117.71 | 131.28 | met on the schematic |
| Main function at typical: load power on the specification's bench, which gives about 38 uW | at least 35 | 39.972 | uW | tt | 39.972 | 39.972 | met on the schematic |
| Main function at every corner: the lowest output in steady state stays inside the 1.8 to 3.3 V the control circuitry works from | at least 1.8 | 1.9237 | V | ff_hot | 1.9237 | 1.9287 | met on the schematic |
| The beta-multiplier reference starts: its output current 500 us after a 10 us and after a 50 ms supply ramp (a dead reference gives picoamps) | at least 2 | 16.835 | nA | ss_cold vdd=1.8 | 16.835 | 30.622 | met on the schematic |
| The model's efficiency against the transistors' on the specification's bench, parameters from block runs at the same corner | at most 3 |  | points |  |  |  | not measured |
| Built-in offset before trim at the nominal code, every sample: the spread before trim, reported | no limit | 21.729 | mV | tt vdd=1.8 sample 1 | 15.065 | 26.433 | measured on the schematic (stretch) |
| Stretch: conversion efficiency with a 50 kOhm load | at least 80 | 96.841 | % | ff_hot rload=50000 | 96.841 | 97.059 | met on the schematic (stretch) |
| Stretch: conversion efficiency with a 4.5 V peak-to-peak source | at least 75 | 96.513 | % | ff_hot vpp=4.5 | 96.513 | 96.935 | met on the schematic (stretch) |
| How far the top code raises each diode's offset above s = 0 at the test condition (35 C, 2.8 V), every mismatch sample | at least 7 | 7.8627 | mV | ss_cold vdd=2.8 sample 27 | 7.8627 | 9.0711 | met on the schematic |
| How far the bottom code lowers each diode's offset below s = 0 at the test condition (35 C, 2.8 V), every mismatch sample | at least 7 | 9.2672 | mV | ss_cold vdd=2.8 sample 19 | 9.2672 | 10.867 | met on the schematic |
| Least offset step between adjacent trim codes at the test condition (35 C, 2.8 V), every mismatch sample: negative where two codes are reversed | at least 0 | 0.3522 | mV | ss_cold vdd=2.8 sample 4 | 0.3522 | 2.1199 | met on the schematic (stretch) |
| On-resistance of one NMOS switch, gate at VDD = 1.8 V, 10 mV across it | at most 200 | 136.48 | Ohm | ff_hot vdd=1.8 | 126.36 | 136.48 | met |
| Input cycles from a 0 V output to 90% of the final output with a 4.5 V peak-to-peak source | at most 40 | 17.659 | cycles | ss_cold vpp=4.5 | 15.664 | 17.659 | met on the schematic |
| Extra gate turn-ons per input cycle, both diodes, on the specification's bench | at most 0 | 0 | per cycle | tt | 0 | 0 | met on the schematic |
| Charge back out of the output per input cycle with both diodes at the bottom trim code | at most 0.005 | 3.5864 | nC | ss_cold trim=-4 | 0.37729 | 3.5864 | missed on the schematic |

## Use

Tools: ngspice, Magic, netgen, KLayout, `signoff` (the project's sign-off command, which the
project needs and does not contain), GNU make, python3 with numpy, scipy and pytest
(`requirements.txt`; `make venv` puts them in `build/venv`), and the sky130A kit under
`$PDK_ROOT`. `make layout-png` draws the layout picture with KLayout's Python module.

    make                                  # the main bench (harvest) at the typical corner
    make test                             # what CI runs: pytest, signoff run, the pending list
    make sim BENCH=loop CORNER=ss_cold    # one bench at one corner, while designing
    make layout                           # build/layout/wak_active_diode.gds from the Magic script
    make records                          # recorded runs outside CI: preset moved, start-up at 4.5 Vpp
    make crossings                        # each block's shortest bench at the crossings of the ranges
    make yield                            # the trim bench with 300 samples at every corner and supply end

`make test` is the test command; `.ci/run` installs the Python packages, checks the tools and
calls it. It builds the layout before `signoff run`, since signoff builds nothing. Only the last line of `signoff run`, SIGNOFF PASS, means signed off. With items on
`signoff/pending` the best a run can end with is SIGNOFF OPEN.

## Files

| path | what |
|---|---|
| `ip/` | one block a file: `wak_pswitch`, `wak_nswitch`, `wak_opamp`, `wak_trim`, `wak_bias`, `wak_active_diode` (op-amp, trim array and switch, the drawn core), `wakrect` (top level) |
| `layout/` | `wak_active_diode.tcl` (the Magic script of the drawn core), `layout_png.py` (its picture) |
| `benches/` | plain ngspice decks: harvest, versus_passive (with `passive_bridge.spice`), reverse, loop, startup, quiescent, bias_start, switch_ron, and diode_loop (the drawn diode alone) |
| `trim/trim.py` | the production trim procedure, run by signoff as the trim bench (one ngspice run a sample) |
| `tests/` | pytest tests of the trim procedure's measurement code (`tests/cases/` holds their made-up inputs) and the planted faults (`tests/faults/`) |
| `signoff/` | `wakrect.toml` (the macro, with the extracted active diode), `wak_active_diode.toml` (the drawn diode: DRC, LVS, its loop row and two planted faults), the locked `*.limits.toml`, `pending` |
| `records/` | `crossings.toml`, the corners of the crossing runs outside CI |
| `doc/` | `design_review.rst` (review findings and the runs that cover them), `design-notes.md` (each design failure, its cause and fix), the layout picture |
