# wakrect: active full-bridge rectifier for a 200 Hz piezoelectric harvester (SKY130)

wakrect is a hard macro for sky130A: an active full-bridge rectifier for the piezoelectric
vibration harvester of a wireless sensor node. A cross-coupled pair of g5v0d10v5 PMOS switches
is the high side; the low side is two op-amp active diodes, each a ground-input common-gate
subthreshold op-amp driving a g5v0d10v5 NMOS switch. The op-amp's offset is built in with a
fixed positive polarity, set by the ratio of its input pair (M1 = 12, M2 = 7 like units), so the
switch turns off just before the current reverses: no backflow from the storage capacitor and no
chatter at turn-off. A 3-bit trim array of like units moves the offset from about 11 to 30 mV
(two's complement word, s = 0 hard-wired with every trim switch off), and `trim/trim.py` is the
production procedure that picks each diode's code. A nanoamp beta-multiplier reference biases
both op-amps. Everything is hand-written SPICE on the kit's devices; the macro needs no clock.

State: first cut, every block in transistors, on the schematic (junction areas and estimated
wire loads). The layout of the active diode, the model and the planted faults are not built yet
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

RESULTS_TABLE

## Use

Tools: ngspice, `signoff` (the project's sign-off command, which the project needs and does not
contain), GNU make, python3 with numpy, scipy and pytest (`requirements.txt`; `make venv` puts
them in `build/venv`), and the sky130A kit under `$PDK_ROOT`.

    make                                  # the main bench (harvest) at the typical corner
    make test                             # what CI runs: pytest, signoff run, the pending list
    make sim BENCH=loop CORNER=ss_cold    # one bench at one corner, while designing
    make records                          # the recorded runs outside CI (docs/review.md)

`make test` is the test command; `.ci/run` installs the Python packages, checks the tools and
calls it. Only the last line of `signoff run`, SIGNOFF PASS, means signed off. With items on
`signoff/pending` the best a run can end with is SIGNOFF OPEN.

## Files

| path | what |
|---|---|
| `ip/` | one block a file: `wak_pswitch`, `wak_nswitch`, `wak_opamp`, `wak_trim`, `wak_bias`, `wak_active_diode` (op-amp + trim array + switch), `wakrect` (top level) |
| `benches/` | plain ngspice decks: harvest, versus_passive (with `passive_bridge.spice`), reverse, loop, startup, quiescent, bias_start, switch_ron |
| `trim/trim.py` | the production trim procedure, run by signoff as the trim bench (one ngspice run a sample) |
| `tests/` | pytest tests of the trim procedure's measurement code; `tests/cases/` holds their made-up inputs |
| `signoff/` | `wakrect.toml` (cells, benches, the project's own rows), `wakrect.limits.toml` (the locked rows, an unchanged copy), `pending` |
| `docs/` | `review.md` (the review table), `design-notes.md` (each design failure, its cause and fix) |
