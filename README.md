# wakrect: active full-bridge rectifier for a 200 Hz piezoelectric harvester (SKY130)

wakrect is a hard macro for sky130A: an active full-bridge rectifier for the piezoelectric
vibration harvester of a wireless sensor node. A cross-coupled pair of g5v0d10v5 PMOS switches
is the high side. The low side is two op-amp active diodes, each a ground-input common-gate
subthreshold op-amp driving a g5v0d10v5 NMOS switch. The op-amp's offset is built in with a
fixed positive polarity, set by the ratio of its input pair, so the switch turns off just
before the current reverses. A 3-bit trim array of like units sets that offset in production,
and `trim/trim.py` is the procedure that picks each diode's code. A nanoamp beta-multiplier
reference biases both op-amps, and the control is powered from the output. The active diode is
drawn in Magic and every row is measured on its extraction. A Python model predicts the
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

The figures below are from the CI run of commit c47ed19 (`.ci/run` on a clean clone with
`../shared` beside it and an empty HOME, 2026-12-23, 24 min 55 s on 8 cores). In every row the
active diode is its extracted layout (capacitance only), and the PMOS pair and the reference are
schematics with junction areas and estimated wire loads; signoff's status says "on the
schematic" wherever a schematic block takes part. The corners are tt (27 C, 2.8 V), ss_cold (ss,
0 C, 1.8 V, resistors and capacitors high) and ff_hot (ff, 70 C, 3.3 V, low).

`signoff run signoff/wak_active_diode.toml` ended SIGNOFF PASS: zero DRC errors, an LVS match,
its loop row on the extraction and both of its planted faults caught. In `signoff run
signoff/wakrect.toml` every row was met; its planted switch-width fault was caught at tt and
ss_cold but the model bench gave no figure under it at ff_hot, so that run ended SIGNOFF FAIL.
That item is now on `signoff/pending` with its reason, with which the configuration ends
SIGNOFF OPEN. The table follows; the rows from "How far the top code" onward are the project's
own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion efficiency: 200 Hz, 6 Vpp behind 25 nF, into 1 uF and 95 kOhm, five steady cycles (extracted active diode once drawn) | at least 80 | 97.168 | % | ff_hot | 97.168 | 97.717 | met on the schematic |
| Load power over that of the passive bridge of the same switch devices, diode-connected, on the same bench | at least 1.8 | 2.2635 | x | ff_hot | 2.2635 | 3.1832 | met on the schematic |
| Built-in offset of each active diode after the production trim, every fixed-seed mismatch sample, both supply ends | at least 12, at most 28 | 23.532 | mV | ff_hot vdd=3.3 sample 24 | 16.561 | 23.532 | met on the schematic |
| Mean reverse current through the switches from the output capacitor, input stopped, 70 C, 3.3 V | at most 5 | 3.4089 | nA | ff_hot temp=70 vdd=3.3 | 0.23695 | 3.4089 | met on the schematic |
| Phase margin of each op-amp and switch loop at every trim code, 50 uA mid-conduction current, both supply ends | at least 45 | 53.65 | deg | ff_hot vdd=3.3 | 53.65 | 80.371 | met on the schematic |
| Input cycles from a 0 V output to 90% of the final output, 95 kOhm load | at most 40 | 16.114 | cycles | ss_cold | 15.15 | 16.114 | met on the schematic |
| Quiescent current of all control circuitry (both op-amps, trim arrays, reference) at 2.8 V | at most 1000 | 153.47 | nA | tt vdd=2.8 | 124.45 | 153.47 | met on the schematic |
| Main function at typical: load power on the specification's bench, which gives about 38 uW | at least 35 | 39.813 | uW | tt | 39.813 | 39.813 | met on the schematic |
| Main function at every corner: the lowest output in steady state stays inside the 1.8 to 3.3 V the control circuitry works from | at least 1.8 | 1.9185 | V | ff_hot | 1.9185 | 1.9263 | met on the schematic |
| The beta-multiplier reference starts: its output current 500 us after a 10 us and after a 50 ms supply ramp (a dead reference gives picoamps) | at least 2 | 16.834 | nA | ss_cold vdd=1.8 | 16.834 | 30.622 | met on the schematic |
| The model's efficiency against the transistors' on the specification's bench, parameters from block runs at the same corner | at most 3 | 0.3481 | points | ff_hot | 0.29496 | 0.3481 | met on the schematic |
| Built-in offset before trim at the nominal code, every sample: the spread before trim, reported | no limit | 20.863 | mV | tt vdd=1.8 sample 1 | 16.561 | 27.534 | measured on the schematic (stretch) |
| Stretch: conversion efficiency with a 50 kOhm load | at least 80 | 96.64 | % | ff_hot rload=50000 | 96.64 | 96.895 | met on the schematic (stretch) |
| Stretch: conversion efficiency with a 4.5 V peak-to-peak source | at least 75 | 96.235 | % | ff_hot vpp=4.5 | 96.235 | 96.676 | met on the schematic (stretch) |
| How far the top code raises each diode's offset above s = 0 at the test condition (35 C, 2.8 V), every mismatch sample | at least 7 | 8.1328 | mV | ss_cold vdd=2.8 sample 17 | 8.1328 | 9.4088 | met on the schematic |
| How far the bottom code lowers each diode's offset below s = 0 at the test condition (35 C, 2.8 V), every mismatch sample | at least 7 | 9.0785 | mV | ss_cold vdd=2.8 sample 19 | 9.0785 | 10.606 | met on the schematic |
| Least offset step between adjacent trim codes at the test condition (35 C, 2.8 V), every mismatch sample: negative where two codes are reversed | at least 0 | 0.3255 | mV | ss_cold vdd=2.8 sample 6 | 0.3255 | 2.2589 | met on the schematic (stretch) |
| On-resistance of one NMOS switch, gate at VDD = 1.8 V, 10 mV across it | at most 200 | 91.072 | Ohm | ff_hot vdd=1.8 | 84.303 | 91.072 | met |
| On-resistance of the NMOS switch that the efficiency model takes, gate at VDD = VOUT of the specification's bench | at most 200 | 83.195 | Ohm | ff_hot | 75.243 | 83.195 | met on the schematic |
| Input cycles from a 0 V output to 90% of the final output with a 4.5 V peak-to-peak source | at most 40 | 19.645 | cycles | ss_cold vpp=4.5 | 15.645 | 19.645 | met on the schematic |
| Time from each switch gate's fall through 0.5 V to the zero of the bridge current that ends its conduction, least over both diodes and the measured cycles; positive when the gate falls first | at least 0 | 11.928 | us | ss_cold trim=-4 | 11.928 | 127.96 | met on the schematic |
| Charge back out of the output per input cycle, both diodes at the same trim code | at most 0.005 | 0.0045462 | nC | ff_hot trim=-1 | 0.0013845 | 0.0045462 | met on the schematic |
| Extra gate turn-ons per input cycle, both diodes, on the specification's bench | at most 0 | 0 | per cycle | tt trim=-4 | 0 | 0 | met on the schematic |
| Load power on the specification's bench, both diodes at the same trim code | at least 39 | 39.294 | uW | ff_hot trim=3 | 39.294 | 40.05 | met on the schematic |
| The reference's output current 500 us after a 10 us and after a 50 ms supply ramp is no more than its law allows: a latched core reads hundreds of nanoamps | at most 40 | 30.622 | nA | ff_hot vdd=3.3 | 16.834 | 30.622 | met on the schematic |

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
