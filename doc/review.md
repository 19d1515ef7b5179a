# wakrect review table

Each finding of the design review of the plan (DR1..DR8) and of its second review, with the
test or run that closes it, and its result with the run that made it. Every figure here is from
the schematic (junction areas, estimated wire loads); none is from the model or an extracted
layout, which are not built yet. "CI run" is `.ci/run` on a clean clone of commit 1857853
(its `signoff run signoff/wakrect.toml`, SIGNOFF OPEN); "sim run" is
`signoff sim signoff/wakrect.toml BENCH --corner C` on the same circuits, outside CI. The CI run
read the same worst and least figures for every row that the sim runs below give (its table is
in the README); the per-code offsets, the recorded runs and the crossing run are sim runs only.

## Design review of the plan

| finding | test or run that closes it | result | state |
|---|---|---|---|
| DR1 offset law sizing | trim bench, nominal part at tt (sim run, `--samples 0`): the code-by-code offsets beside the law, in the design notes | 11.32, 14.46, 17.36, 20.06, 21.19, 24.33, 27.23, 29.93 mV at 35 C for s = -4..+3, against 11.4 .. 30.1 mV from the measured law 38.5 mV per neper at 27 C (1.49 UT, not UT: design notes, "The offset law") | closed; the pair is 12/7 units on the measured law |
| DR2 every code inside 10..32 mV; loop at all 8 codes | the nominal offsets above; loop bench (both diodes, all 8 codes, 0 printed when G sits within 0.1 V of a rail) in the CI run at tt, ss_cold, ff_hot, 1.8 and 3.3 V; switch_ron bench for the switch's R_on budget | every code 11.3 .. 29.9 mV, monotonic, steps 1.1 .. 3.1 mV; pm_deg 66.0 .. 89.1 deg, no code at 0 (sim runs at tt, ss_cold, ff_hot); R_on 126 Ohm at ss_cold, 128 at tt, 137 at ff_hot with the gate at 1.8 V (budget 200) | closed |
| DR3 harvest energy accounting, preset, drift gate | harvest bench (numerator: rectifier output current times VOUT; preset from the charge balance with {vpp}, {rload}; no efficiency when abs(drift_mv) > 2); recorded runs with the preset moved by +/-100 mV (`make records`) | at tt: 97.75% normal (drift 1.01 mV); preset +100 mV: 97.75% (drift -1.49 mV), within 0.5 points; preset -100 mV: drift 3.51 mV, no efficiency printed (sim runs) | closed |
| DR4 startup preset copy and fixed target | startup bench (a 0 V copy against a preset copy's mean over its last two cycles; nothing printed when the 0 V copy never gets to 90%) at every corner in CI; the crossing run at ss, 0 C from 4.5 Vpp (`make records`) | cycles_to_90 15.6 (tt), 16.1 (ss_cold), 15.2 (ff_hot) (sim runs); the crossing run printed nothing: the 0 V copy stalls at 0.956 V while the preset copy regulates at 1.459 V | bench closed; the design target (operation from 1.3 V at ss, 0 C) is open and on the pending list |
| DR5 reverse bench equilibrium and settle_na | reverse bench: source-free transients of 6 s from both end-of-conduction states, the last second averaged, settle_na printed, no reverse_na above 0.2 nA | at 70 C, 3.3 V: reverse_na 0.38 nA (tt), 0.080 (ss_cold), 1.10 (ff_hot), settle_na 0.11 .. 0.17 nA (sim runs) | closed |
| DR6 pm_10ua_deg and chatter_count printed | loop bench prints pm_10ua_deg (reported); harvest prints chatter_count | pm_10ua_deg 30.7 .. 70.9 deg over corners, codes and supply ends; chatter_count 0 at every corner, 6 Vpp, 50 kOhm and 4.5 Vpp (sim runs) | printed; the design target (crossover below the drain pole down to 10 uA) is not shown: margins of 31 deg at 10 uA say the crossover sits near that pole at the high codes |
| DR7 trim at 35 C | trim bench: the test readings at 35 C and 2.8 V, the code reported at the corner's temperature and both supply ends, 30 samples, in CI | offset_trimmed 16.66 .. 23.84 mV over tt, ss_cold, ff_hot, 1.8 and 3.3 V, 30 samples each (sim runs); worst margin 4.2 mV (23.84 mV at ff_hot against 28); untrimmed sigma 2.06 .. 2.10 mV (budget 3) | closed |
| DR8 one ngspice run per trim sample; CI wall time | `trim/trim.py` writes one deck a sample (test and use passes in one run, one mismatch draw); `.ci/run` prints its wall time | CI run: 5 min 49 s on 8 cores, 180 trim runs among its items | closed |

## Second review of the plan

| case | result |
|---|---|
| 1. The trim array can meet its budget yet hardly raise a low part | Held for the plan (4 units beside M2). Fixed: groups of 1 and 2 units beside M1 and 2 beside M2, the pair re-sized to 12/7 on the measured law; a trim-reach budget of 7 mV each way (a part 9 mV off, 3 sigma of the 3 mV budget, lands within 2 mV of 20 mV) is kept as the rows trim_reach_up and trim_reach_down of `signoff/wakrect.toml`. Trim bench: reach up 7.87 .. 9.20 mV and down 9.21 .. 10.91 mV over every sample, corner and supply end (sim runs). |
