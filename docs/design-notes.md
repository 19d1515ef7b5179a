# wakrect design notes

Each design failure met while building wakrect: what was seen, in which run, its cause and its
fix. All runs are on the schematic (junction areas and estimated wire loads), through
`signoff sim signoff/wakrect.toml BENCH --corner C` unless said otherwise.

## The offset law: the source counts with m/(n UT), not 1/UT

Seen: the first trim bench run at tt (nominal part, 27 C, 10 uA) read the active diode's offset
at codes -4..+3 as 15.6, 19.6, 23.3, 26.6, 31.2, 35.2, 38.9, 42.2 mV, against 10.5..28.4 mV
from Vos = UT ln(W1/W2) with M1 = 9 and M2 = 4 units. Every code read 1.49 times the law: the
offset is 38.5 mV per neper of W1/W2 (ln 9/4 = 0.811 gives 31.2 mV; ln 9/6 = 0.405 gives 15.6 mV).

Cause: the law assumes that a source shift moves the subthreshold current with 1/UT, because the
threshold rises with the source-to-body voltage by (n - 1) times the shift. That holds only
when the slope factor n comes from the depletion capacitance alone. In the kit's g5v0d10v5 NMOS
model the slope factor includes more than the body factor m (interface and coupling terms), so
the source counts with m/(n UT), and the offset is (n/m) UT ln(W1/W2), with n/m = 1.49 at tt.
The ratio is still a pure ratio of like units, so the offset stays proportional to the log of
the ratio and to absolute temperature, which the trim bench confirms (35 C reads 1.024 times
27 C, against 308/300 = 1.027).

Fix: the pair and trim units are sized on the measured law, 38.5 mV per neper at 27 C (see the
next note).

## Trim reach: 9/4 with groups of 1, 2 and 2 units

A review of the plan found that a trim array with 4 units beside M2 and a 2.2:1 pair could meet
every budget and still hardly raise a low part (s = +3 added 2.3 mV). The ratio plan of groups of
1 and 2 units beside M1 (T0, T1) and 2 units beside M2 (T2) gives steps of nearly even size both
ways. With the measured law (previous note), M1 = 9 and M2 = 4 put s = 0 at 31 mV and s = +3 at
42 mV, above the 28 mV limit; see the pair sizing in `ip/wak_opamp.spice` for the counts now used
and the trim bench's code-by-code offsets.

## Reference start-up latched with a mirrored pull-down

Seen: the first bias_start run at tt read 962 nA (10 us ramp, 1.8 V) and 6.2 uA (3.3 V) out of
the reference, against about 20 nA.

Cause: the start-up node SU was pulled down by a mirror of the core's diode MN1 and up by a
mirror of the PMOS diode. The injector's own current raised MN1's current, so the pull-down
won, SU stayed low and the injector stayed on: a second stable state at microamps.

Fix: no pull-down on SU. A MIM capacitor holds SU at VSS while VDD ramps; once the core runs, a
half-size mirror of the PMOS diode charges SU to VDD and turns the injector off. SU follows VDD
down through that device's drain junction when the supply collapses, so the next ramp starts
again. Next bias_start run at tt: 31.8 nA at 1.8 V and 36.8 nA at 3.3 V from both ramps.

## Reference current above its law

Seen: that run gave 31.8 nA out (42 nA in the core) with RS = 1.43 MOhm, where
I = UT ln(4)/RS gives 25 nA.

Cause: MN2's drain sits lower than MN1's, and drain-induced barrier lowering adds to ln(4)
(and the slope factor of the note above enters here too).

Fix: RS raised to 2.23 MOhm (4 x 500 um of res_high_po, 0.35 um wide), set from the bias_start
run: 20.6 nA (1.8 V) and 24.0 nA (3.3 V) at tt; 16.8 and 19.9 nA at ss_cold; 26.8 and 30.6 nA
at ff_hot.

## Trim procedure: the test temperature was not applied

Seen: in the first trim bench run at tt, the test readings (meant at 35 C) equalled the readings
at the corner (27 C) to six digits.

Cause: ngspice's `reset` restores the deck's options, so an `option temp` written before
`reset` was undone and both passes ran at the header's temperature.

Fix: `trim/trim.py` sets the temperature after each `reset`; a test of the deck checks the
order. Next run at tt: the s = 0 offset reads 31.95 mV at 35 C and 31.19 mV at 27 C.

## Trim procedure: a reading on the last time point

Seen: the same run stopped with "garbled reading line" for the last code of the ACP diode.

Cause: the last reading was measured at the transient's stop time, where an ngspice `meas ...
at=` fails and leaves an empty value.

Fix: the transient runs 100 us past the last reading. The script refused the empty value, as
it should; the test of the deck now checks that every reading lies inside the transient.
