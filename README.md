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
efficiency from block simulations and is held within 3 points of the transistors.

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

RESULTS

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
