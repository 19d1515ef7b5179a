# wakrect: active full-bridge rectifier for a 200 Hz piezoelectric harvester (SKY130)

wakrect is a hard macro for sky130A: an active full-bridge rectifier for the piezoelectric
vibration harvester of a wireless sensor node. A cross-coupled pair of g5v0d10v5 PMOS switches
is the high side. The low side is two op-amp active diodes, each a ground-input common-gate
subthreshold op-amp driving a g5v0d10v5 NMOS switch. The op-amp's offset is built in with a
fixed positive polarity, set by the ratio of its input pair, so the switch turns off just
before the current reverses. A 3-bit trim array of like units sets that offset in production,
and `trim/trim.py` is the procedure that picks each diode's code. A nanoamp beta-multiplier
reference biases both op-amps, and the control is powered from the output; below the control's
range it holds both switches off and the body diodes rectify. The active diode is drawn in
Magic and every row is measured on its extraction: with resistance and capacitance in its own
configuration (`signoff/wak_active_diode.toml`, short DC and AC benches) and with capacitance
only in the macro's (`signoff/wakrect.toml`, whose harvests run for tens of cycles). A Python model predicts the
efficiency from block simulations and is held within 3 points of the transistors on the
specification's bench at every corner.

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions, electrical
characteristics, typical curves, trim procedure, layout and verification.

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

## Results

The figures below are from the CI run of commit b4ce42c (`.ci/run` on a clean clone with
`../shared` beside it and an empty HOME, 2026-12-24, 22 min 44 s on 8 cores, exit 0; a second clean-clone run of commit 4c4941d,
which changes only docs, plots, comments and a test helper, ended the same in 26 min 14 s); each
table is signoff's `spec/table.md` of that run, copied. The corners are tt (27 C, 2.8 V),
ss_cold (ss, 0 C, 1.8 V, resistors and capacitors high) and ff_hot (ff, 70 C, 3.3 V, low).

`signoff run signoff/wak_active_diode.toml` ended SIGNOFF PASS: zero DRC errors, an LVS match,
both rows on the diode's extraction with resistance and capacitance, and both planted faults
caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the extracted op-amp and switch loop at every trim code, 50 uA mid-conduction current, both supply ends | at least 45 | 54.143 | deg | ff_hot vdd=1.8 | 54.143 | 82.192 | met |
| On-resistance of one NMOS switch with its source and drain wires, gate at VDD = 1.8 V, 10 mV across it | at most 200 | 199.8 | Ohm | ff_hot vdd=1.8 | 193.01 | 199.8 | met |

`signoff run signoff/wakrect.toml` ended SIGNOFF OPEN: every row was met but the charge back at
400 Hz, which misses at ss_cold, s = 0 (0.0057 nC against 0.005) and stands on
`signoff/pending` with its reason; its planted fault was caught at every corner. In every row
the active diode is its extraction with capacitance only, and the PMOS pair and the reference
are schematics with junction areas and estimated wire loads, which is why signoff's status says
"on the schematic". The rows from "How far the top code" onward are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion efficiency: 200 Hz, 6 Vpp behind 25 nF, into 1 uF and 95 kOhm, five steady cycles (extracted active diode once drawn) | at least 80 | 96.976 | % | ff_hot | 96.976 | 97.618 | met on the schematic |
| Load power over that of the passive bridge of the same switch devices, diode-connected, on the same bench | at least 1.8 | 2.2597 | x | ff_hot | 2.2597 | 3.1809 | met on the schematic |
| Built-in offset of each active diode after the production trim, every fixed-seed mismatch sample, both supply ends | at least 12, at most 28 | 24.085 | mV | ff_hot vdd=3.3 sample 12 | 16.525 | 24.085 | met on the schematic |
| Mean reverse current through the switches from the output capacitor, input stopped, 70 C, 3.3 V | at most 5 | 3.4149 | nA | ff_hot temp=70 vdd=3.3 | 0.24044 | 3.4149 | met on the schematic |
| Phase margin of each op-amp and switch loop at every trim code, 50 uA mid-conduction current, both supply ends | at least 45 | 52.945 | deg | ff_hot vdd=3.3 | 52.945 | 79.827 | met on the schematic |
| Input cycles from a 0 V output to 90% of the final output, 95 kOhm load | at most 40 | 17.126 | cycles | ss_cold | 15.624 | 17.126 | met on the schematic |
| Quiescent current of all control circuitry (both op-amps, trim arrays, reference) at 2.8 V | at most 1000 | 185 | nA | tt vdd=2.8 | 156.63 | 185 | met on the schematic |
| Main function at typical: load power on the specification's bench, which gives about 38 uW | at least 35 | 39.767 | uW | tt | 39.767 | 39.767 | met on the schematic |
| Main function at every corner: the lowest output in steady state stays inside the 1.8 to 3.3 V the control circuitry works from | at least 1.8 | 1.917 | V | ff_hot | 1.917 | 1.9256 | met on the schematic |
| The beta-multiplier reference starts: its output current 500 us after a 10 us and after a 50 ms supply ramp (a dead reference gives picoamps) | at least 2 | 16.333 | nA | ss_cold vdd=1.8 | 16.333 | 29.834 | met on the schematic |
| The model's efficiency against the transistors' on the specification's bench, parameters from block runs at the same corner | at most 3 | 0.31339 | points | ff_hot | 0.29665 | 0.31339 | met on the schematic |
| Built-in offset before trim at the nominal code, every sample: the spread before trim, reported | no limit | 18.924 | mV | tt vdd=1.8 sample 1 | 16.824 | 27.352 | measured on the schematic (stretch) |
| Stretch: conversion efficiency with a 50 kOhm load | at least 80 | 96.515 | % | ff_hot rload=50000 | 96.515 | 96.827 | met on the schematic (stretch) |
| Stretch: conversion efficiency with a 4.5 V peak-to-peak source | at least 75 | 95.998 | % | ff_hot vpp=4.5 | 95.998 | 96.595 | met on the schematic (stretch) |
| How far the top code raises each diode's offset above s = 0 at the test condition (35 C, 2.8 V), read in the run that trims for 1.8 V, every mismatch sample | at least 7 | 8.1749 | mV | ff_hot vdd=1.8 sample 28 | 8.1749 | 9.1886 | met on the schematic |
| How far the bottom code lowers each diode's offset below s = 0 at the test condition (35 C, 2.8 V), read in the run that trims for 1.8 V, every mismatch sample | at least 7 | 8.9191 | mV | ff_hot vdd=1.8 sample 28 | 8.9191 | 10.719 | met on the schematic |
| Least offset step between adjacent trim codes at the test condition (35 C, 2.8 V), read in the run that trims for 1.8 V, every mismatch sample: negative where two codes are reversed | at least 0 | 0.1344 | mV | ss_cold vdd=1.8 sample 18 | 0.1344 | 2.1454 | met on the schematic (stretch) |
| Charge back through each active diode's switch per turn-off at its trimmed code, every fixed-seed mismatch sample, both supply ends | at most 0.005 | 0.00067163 | nC | ff_hot vdd=3.3 sample 17 | 0.00034123 | 0.00067163 | met on the schematic |
| Time from each active diode's gate fall through 0.5 V to the drain's zero at its trimmed code, every fixed-seed mismatch sample, both supply ends; reported | at least 0 | -1.4182 | us | ss_cold vdd=1.8 sample 16 | -1.4182 | 151.29 | missed on the schematic (stretch) |
| On-resistance of the NMOS switch that the efficiency model takes, gate at VDD = VOUT of the specification's bench | at most 200 | 84.184 | Ohm | ff_hot | 76.776 | 84.184 | met on the schematic |
| Input cycles from a 0 V output to 90% of the final output with a 4.5 V peak-to-peak source | at most 40 | 27.123 | cycles | ss_cold vpp=4.5 | 16.651 | 27.123 | met on the schematic |
| Time from each switch gate's fall through 0.5 V to the drain's zero that ends its conduction, least over both diodes and the measured cycles; positive when the gate falls first | at least 0 | 23.816 | us | ss_cold trim=-2 | 23.816 | 110.52 | met on the schematic |
| Time from each switch gate's fall through 0.5 V to the drain's zero that ends its conduction at s = 0, least over both diodes and the measured cycles; positive when the gate falls first | at least 0 | 31.861 | us | ss_cold | 31.861 | 95.642 | met on the schematic |
| Charge back out of the output per input cycle, both diodes at the same trim code | at most 0.005 | 0.0046757 | nC | ff_hot trim=-2 | 0.0015037 | 0.0046757 | met on the schematic |
| Charge back out of the output per input cycle, both diodes at s = 0 | at most 0.005 | 0.0046637 | nC | ff_hot | 0.0015106 | 0.0046637 | met on the schematic |
| Charge back out of the output per input cycle at 400 Hz, both diodes at the same trim code | at most 0.005 | 0.0057136 | nC | ss_cold fsig=400 trim=0 | 0.0019171 | 0.0057136 | missed on the schematic |
| Extra gate turn-ons per input cycle, both diodes, on the specification's bench | at most 0 | 0 | per cycle | tt trim=-4 | 0 | 0 | met on the schematic |
| Extra gate turn-ons per input cycle, both diodes at s = 0, on the specification's bench | at most 0 | 0 | per cycle | tt | 0 | 0 | met on the schematic |
| Time from one active diode's gate fall through 0.5 V to the drain's zero that ends its conduction, each of the eight trim codes, VDD = VOUT at both supply ends; positive when the gate falls first | at least 0 | 21.284 | us | ss_cold vdd=3.3 | 21.284 | 111.04 | met on the schematic |
| Charge back through one active diode's switch per turn-off, each of the eight trim codes, VDD = VOUT at both supply ends | at most 0.005 | 0.00020751 | nC | ff_hot vdd=3.3 | 4.1975e-05 | 0.00020751 | met on the schematic |
| Load power on the specification's bench, both diodes at the same trim code | at least 39 | 39.296 | uW | ff_hot trim=3 | 39.296 | 40.016 | met on the schematic |
| Load power on the specification's bench, both diodes at s = 0 | at least 39 | 39.535 | uW | ff_hot | 39.535 | 39.91 | met on the schematic |
| The reference's output current 500 us after a 10 us and after a 50 ms supply ramp is no more than its law allows: a latched core reads hundreds of nanoamps | at most 40 | 29.834 | nA | ff_hot vdd=3.3 | 16.333 | 29.834 | met on the schematic |

## Use

    make          # the main bench (harvest) at the typical corner
    make test     # the tests: pytest, the layout, signoff run on both configurations

`make test` is what `.ci/run` calls after it installs the Python packages of
`requirements.txt` into `build/venv`. It needs ngspice, Magic, netgen, KLayout, GNU make,
python3 and the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command,
which this repository does not contain. Only a run whose last line is SIGNOFF PASS is signed
off; with items on `signoff/pending` the best a run can end with is SIGNOFF OPEN. The other
make targets (one bench at one corner, the layout, the recorded runs outside CI and the plots)
are listed in the datasheet, section 9.5.
