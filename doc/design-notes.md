# wakrect design notes

Each design failure met while building wakrect: what was seen, in which run, its cause and its
fix. Runs go through `signoff sim signoff/wakrect.toml BENCH --corner C` unless said
otherwise. Notes up to the layout's are on the schematic (junction areas and estimated wire
loads); later ones say whether the active diode was the schematic or its extraction.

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

## Trim reach: groups of 1, 2 and 2 units; the pair re-sized from 9/4 to 12/7

A review of the plan found that a trim array with 4 units beside M2 and a 2.2:1 pair could meet
every budget and still hardly raise a low part (s = +3 added 2.3 mV). The ratio plan of groups of
1 and 2 units beside M1 (T0, T1) and 2 units beside M2 (T2) gives steps of nearly even size both
ways. With the measured law (previous note), M1 = 9 and M2 = 4 put s = 0 at 31 mV and s = +3 at
42 mV, above the 28 mV limit.

Fix: M1 = 12 and M2 = 7 units, the same groups: the law gives 11.1 to 29.3 mV over s = -4..+3
at 27 C with s = 0 at 20.8 mV. Trim bench at tt after the change (nominal part, test condition
35 C, 2.8 V): 11.33, 14.46, 17.36, 20.06, 21.18, 24.32, 27.22, 29.92 mV, every code inside
10..32 mV; the untrimmed offset at 27 C read 20.69 mV.

The first netlist of the op-amp also carried 14 and 8 unit instances under a comment that said
9 and 4; the instance count is what the simulator sees, so the counts and comments were brought
together when the pair was re-sized.

## Trim procedure: readings not settled at the first code of each diode

Seen: in the mismatch runs of the trim bench at tt, some samples stopped with "not settled" at
the ACN diode's first code (after the supply ramp) and at the ACP diode's first code (after the
current reverses), and one sample read a wandering value at the lowest code.

Cause: at the first code of each diode the op-amp is coming out of saturation (its drain sat at
VOUT while the other diode conducted), which took longer than one 1.5 ms step in some samples.
The wandering reading came from the transient's 10 us maximum step: re-running that sample with
a 5 us maximum step read a steady value, so it was the integration, not the circuit.

Fix: 4.5 ms before the first ACN code, 1.5 ms more before the first ACP code, a 5 us maximum
step. For a while the "use" pass checked the settling only of the codes it reports; that hid
the ringing of the next note rather than curing it, and once the op-amp was mended the check of
every reading of both passes came back. Trim bench with that check, 30 samples at 1.8 and 3.3 V
at tt, ss_cold and ff_hot (sim runs after the op-amp's 48:1 change): all 180 runs gave values.

## Trim units beside M2 switched in their gates pulled REF down to SNS

Seen: the loop bench at ss_cold read pm_deg = -6.7 deg for the ACP diode at s = -2 (1.8 V), and
at 3.3 V a family of codes with 15 to 27 deg and 8 to 9 kHz crossings, while the same code on the
other, identical diode read 62 deg. The odd operating points had the diode's drain on its body
diode (-0.58 V), REF at -0.45 V and G at 0.16 V.

Cause: the M2-side trim group was switched in its gates: a pass switch from REF and an off-tie
to SNS. With SNS at -0.6 V one of the two always has a gate 0.6 V above its SNS side: the tie
when the group is on, the pass switch when it is off. Either joins REF to SNS, the pair loses its
bias, G falls and the switch stays off while its body diode conducts: a second stable state.

Fix: the M2-side units keep their gates on REF, like M2, and are switched in their drains, in
series with X; only gates see REF. Loop bench at ss_cold after the change: pm_deg 57.0 to
84.8 deg (1.8 V) and 63.0 to 86.4 deg (3.3 V), the same on both diodes at every code.

## Start-up stalled at 0.77 V: the op-amp could not turn its switch off at low supply

Seen: the startup bench at tt printed no cycles_to_90: the copy from 0 V levelled at 0.77 V
against a target of 1.95 V.

Cause: below about 1.1 V the op-amp's PMOS loads cannot lift X, so G has no pull-down. XP4 lifts
G whenever the drain goes low, and the switch's Cgd pumped it above VDD, so both switches stayed
on and shorted the transducer to ground. A hold-down from a bias-ready detector (a mirror of the
op-amp's bias diode) did not help: at 0.77 V the reference pulls IB to ground, so the mirror
reads "biased".

Fix: a clamp NMOS from G to VSS with its gate on SNS, in the op-amp. Whenever the switch's drain
is a threshold above ground the diode must block, so the clamp turns G off at any supply; in
regulation SNS sits near -Vos and the clamp is off. A run of the startup deck at tt with the
clamp (0 V copy only, 150 ms, outside CI) rose through 0.84 V at 20 ms and 1.77 V at 80 ms.

## A PMOS second stage added a systematic offset

Seen: with a PMOS common-source second stage, X sat about 1.4 V above REF and the offset read
about 5 mV above the law. These figures are kept in the op-amp's netlist comments from an
earlier run of this first cut; that run's bench and log are not kept.

Cause: M2 and its load XP2 then saw other drain voltages than M1 and XP1, so channel-length
modulation unbalanced the two branches' currents.

Fix: an NMOS common-source second stage, whose gate (X) sits near REF at every VDD, so both
branches see nearly the same drain voltages.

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

## Trim readings rang at ss_cold, 1.8 V: the second stage's right-half-plane zero

Seen: the trim bench at ss_cold stopped with "not settled" in 3 of 30 samples at 1.8 V; in the
"use" readings (0 C, 1.8 V, 10 uA) the codes with T1 on jumped between 0 and -15 mV in a
relaxation cycle of about 0.5 ms. The loop bench at ss_cold, 1.8 V, with 100 pF on the drain
(the tester's probe) instead of C_P and 10 uA, read a gain margin of only 3.4 to 10 dB, and
pm_10ua_deg with C_P went down to 13 deg.

Cause: the phase crossover moved with the Miller capacitor (16 kHz at 1 pF, 8 kHz at 4 pF), so
the lag came from the compensation itself: the right-half-plane zero gm3/Cc of the second stage,
whose 25 nA (a 16:1 pull-up mirror) gave gm3 of about 0.6 uS. A larger Cc left the gain margin
where it was; a weaker pull-up mirror made it worse; a 20 MOhm nulling resistor in series with
Cc fixed it but would need 18 mm of the kit's high-resistance poly.

Fix: the pull-up mirror 48:1 and the second-stage NMOS three times as wide, so gm3 and the
feed-forward through XP4 triple (about 45 nA while the diode conducts, nothing while it
blocks). Loop bench at ss_cold after the change: pm_deg 76.7 to 88.7 deg (1.8 V) and 76.2 to
89.1 deg (3.3 V), gain margin 24 to 37 dB, pm_10ua_deg 37.6 to 70.9 deg; with 100 pF and 10 uA
at 1.8 V: 82.7 to 88.9 deg, gain margin 10.4 to 18.5 dB (run outside CI from the loop deck).

## Start-up from 0 V at ss, 0 C with a 4.5 Vpp source stalled in the passive phase

Seen: the recorded run (`make records`: the startup deck at ss_cold with vpp = 4.5) printed no
cycles_to_90: the copy from 0 V levelled at 0.956 V over its last two cycles, while the copy
preset to the charge balance regulated at 1.459 V.

Cause: a run with the inner nodes saved showed that the reference had started and that G
reached VDD. The fault was at each change of half-cycle: the switch that had just conducted
stayed on for about 0.5 ms (G near 1.0 V) while its terminal rose to 0.2 to 0.56 V, and shorted
the transducer with 20 to 60 uA. G could fall only at XP2's sub-nanoamp current over Cc, and the
clamp XNC needs SNS above about 0.9 V, which the shorted terminal never reached. The stall was
marginal: a 120 ms run of the same circuit rose past 0.956 V, the 300 ms run did not.

Fix: a turn-off comparator in the op-amp. Node Z sits between half a branch's current (two load
units in series, so the ratio is exact) and six sense units like M2's, so it trips where SNS
crosses 0 V (seven units since, in a note below) and drives a pull-down XNZ on G. Startup at 4.5 Vpp afterwards (schematic):
cycles_to_90 16.20 (tt), 17.15 (ss_cold), 15.66 (ff_hot); at 6 Vpp 15.62, 15.67, 15.16. A
source of a quarter of a branch drawn as one narrow device (W 1 / L 16) gave 0.46 of XP1's
current, not 0.25, and put the trip at -21 to -44 mV, so the half branch is two whole load
units in series. The trip point read -3.7 to +2.9 mV over VDD 0.95 to 3.3 V at ss and ff (DC
sweep of a nominal part, schematic). The row startup_4v5 now holds it at every corner.

## Turn-off at the bottom trim code sends charge back

Seen: the harvest bench at ff_hot with both diodes at s = -4 (about 12.6 mV at 70 C) sent
0.085 nC back out of the output per cycle (0.84 uA peak), against 0.002 nC at s = 0; at tt
0.61 nC and at ss_cold 2.02 nC (schematic, before the comparator). The bench's qback_nc
integrates the negative part of each time step's mean current into the VOUT pin; integrating
sample by sample had counted about 20 nA of the solver's step-to-step ringing as backflow.

Cause: after the current's zero, G can fall only at XP2's current over Cc, and a small offset
leaves the switch too little time for that.

Attempts, with both diodes at s = -4, 6 Vpp, 95 kOhm:
1. The turn-off comparator of the previous note, tripping at 0 V (kept). Schematic: 0.0035 nC
   at ff_hot, 0.0061 at tt, 0.0475 at ss_cold; s = 0 reads 0.0030, 0.0018 and 0.0043 nC.
2. XNZ 6 um wide instead of 2: 0.0026 nC at ff_hot against 0.0022 nC at s = 0, no real gain.
3. Five sense units, tripping at about -6 mV: 0.0022 to 0.0032 nC at every corner, but
   chatter_count rose to 2 to 4 at s = -4 on all three corners. Rejected.
4. Extracted, the comparator lost most of its effect: 0.53 nC at tt, 1.54 at ss_cold and
   0.068 at ff_hot, because node Z, first drawn across the whole unit array and both load rows,
   carried 96 fF of wiring and its half-branch current charges it slowly. With the comparator's
   sense units grouped at the array's left end and its load units and pull-down at the left of
   their rows, Z carries 39 fF and the figures are 0.12, 0.50 and 0.0079 nC (extracted).

5. Seven sense units instead of six, forced by the next note: the comparator now trips at
   about +5 mV, and the backflow at s = -4 is 1.60 nC at tt, 3.59 at ss_cold and 0.38 at
   ff_hot (extracted); s = 0 reads 0.0099, 0.039 and 0.0048 nC.

Not fixed: at ss, 0 C the reversed current (about 2 uA through about 150 ohm) gives SNS only
about 0.3 mV of overdrive, so Z rises slowly, and a trip point near 0 V fights the loop at the
bottom code of a low part (next note). The row backflow_bottom_code (0.005 nC, set from the s = 0
figure at the worst corner on the schematic; the extracted s = 0 reads up to 0.039 nC) is on
the pending list. The charge is under 2% of the forward charge a
cycle; efficiency at s = -4 reads 98.0% at tt and ss_cold (extracted).

## The turn-off comparator fought the loop at the bottom code of a low part

Seen: the yield run on commit 3c41f87 (300 samples, every corner and both supply ends,
extracted) gave no value in 6 of 1800 runs, all at ss_cold: the trim procedure found the
reading in use at s = -4 not settled, for example -7.262 mV then -8.838 mV (sample 25, 1.8 V)
and -5.019 then -5.463 mV (sample 13, 3.3 V). Both samples are among the 30 that CI runs.

Cause: at 0 C the bottom code of a part whose offset sits 2 to 3 sigma low regulates the drain
at only -5 to -9 mV. The comparator with six sense units trips at about 0 V (-3.7 mV at the
slow end, from the DC sweep) with a mismatch sigma of about 1.6 mV (estimated), so in those
samples its trip point fell onto the regulated drain, and the comparator and the loop took the
gate in turn.

Fix: seven sense units against the same half branch, which moves the trip point by
k ln(7/6), about +5.4 mV at 0 C, and parts the two by more than four combined sigmas. Trim
bench at ss_cold afterwards, the 30 samples of CI at 1.8 and 3.3 V: every reading settled,
offset_mv 16.61 to 19.30 mV (extracted). Start-up from 4.5 Vpp still takes 17.66 cycles at
ss_cold and chatter_count stays 0 at every corner (extracted); the cost is the backflow at the
bottom code, attempt 5 of the previous note.

Not wholly mended: the yield run repeated on commit 79ad582 (the mended circuit, extracted)
gave no value in 1 of 1800 runs, sample 280 at ss_cold, 1.8 V, whose ACN diode read -6.830 then
-7.607 mV at s = -4 in use. It is on the pending list. The trip point and the lowest regulated
drain are still only about 9 mV apart at 0 C; a trip point further up costs backflow, so the
next step is a comparator whose trip follows -Vos rather than ground.

## Loop margin at 10 uA stays near 30 degrees

Seen: the loop bench's pm_10ua_deg reads 29.7 deg at worst (ff_hot, 3.3 V, s = +3, schematic),
against the target of 45 deg with the crossover below the drain pole I/(2 pi Vos C_P).

Attempts:
1. Cc 40 x 40 um (3.2 pF): pm_10ua_deg 50.9 deg at worst and pm_deg at least 85.6 deg, but the
   harvest bench then read chatter_count 2 at ff_hot, s = -4, 4.5 Vpp, and the backflow at s = 0
   rose to 0.031 nC at tt and 0.098 nC at ss_cold. Rejected. Even there the crossover (2.97 kHz)
   stayed above the 2.2 kHz drain pole.
2. Cc 32 x 32 um: 42.7 deg at ff_hot, 3.3 V (crossover 3.9 kHz). Fails.
3. The kept design, Cc 22 x 22 um (1 pF) with the turn-off comparator: 29.7 deg.

Cause: the fall rate of G (XP2's current over Cc) and the gain-bandwidth both scale as 1/Cc,
so a fast turn-off and 45 deg at 10 uA pull against each other through the one capacitor.

Not met: the target is on the pending list with the best figure. The harvest bench shows one
clean turn-off a cycle at every corner, every code tried (-4, 0, +3) and both stretch benches
(chatter_count 0 in all 27 runs, schematic), and the row chatter holds it in CI.

## Layout: generator cells need a box, and like units alone share a ring

Seen: while the active diode was drawn in `layout/wak_active_diode.tcl`, Magic's DRC (run on
the GDS read back, since a `.mag` hides the implants and markers that the GDS grows back) and
the kit's KLayout deck reported, in turn: an instance missing from the top cell; hvntm.2
(high-voltage n-tip implant spacing 0.7 um) between neighbouring NMOS units, 0.68 um apart;
licon.2 and partly overlapping subcells where devices of different heights shared a tap ring;
nwell.8 (2 um between separate high-voltage wells) between the two PMOS load rows.

Cause and fix, in the same order: `magic::gencell` places its cell at the current box and does
nothing useful without one, so the script sets a box before each call and reads the ring's size
back from the cell's outline. The generator's 0.38 um diffusion-to-tap space left the implants
0.68 um apart; the script passes `diff_tap_space 0.4` (0.72 um). Only identical units share a
ring now; other devices leave 0.6 um between rings. One drawn well covers both load rows, which
are both on VDD. The cell then read zero errors in both decks and an LVS match (`signoff run
signoff/wak_active_diode.toml --only drc,lvs,pex`).

## The passive bridge's operating point converged only through the transient fallback

Seen: signoff noted that the versus_passive bench's operating point fell back to ngspice's
transient operating point.

Cause: the deck ran an `op` of its own only to read the temperature for the passive preset.
signoff runs ngspice in its `hsa` compatibility mode, and there, with the capacitors open and no
preset, the passive bridge's terminals are held only by femtoamp leakage, so gmin and source
stepping fail. The active copy alone converged.

Fix: the temperature comes from the `temp` variable that signoff's `.temp` line sets, and the
extra `op` is gone; the transient's own operating point, held by the `.ic` presets, converges.
versus_passive at tt, ss_cold and ff_hot afterwards: power_ratio 2.728, 3.189 and 2.273, as
before, and no transient operating point in any log (schematic).

## The control draws more at rest than when blocking

Seen: with VDD tied to VOUT and the input stopped at the end of a conduction, the control drew
144.9 nA at tt, 2.8 V, against 121.2 nA with both terminals blocking, the state the first
quiescent bench rested in (quiescent bench, schematic).

Cause: after the input stops, the terminal that conducted last sits near 0 V, so its op-amp's
sense replica keeps the output mirror XP4 on; the draw decays over seconds as that terminal
leaks up to about 0.14 V.

Fix: the quiescent and reverse benches start from both end-of-conduction states with VDD tied
to VOUT through a meter, and take their figures from a transient; the quiescent row reads the
early window (10 to 20 ms), the higher one. The blocking state is kept beside them
(iq_blocking_na, reverse_blocking_na). In the blocking state both switches leak at the full
output, so its reverse current is twice the one after conduction (2.18 against 1.10 nA at
ff_hot, 70 C, 3.3 V, schematic); the reverse row is therefore judged in all three states.

## The loop bench of the diode alone needs the reference's highest bias

Seen: the loop bench of the active diode alone, fed 20 nA from the bench, read pm_deg 71.8 deg
at worst over the corners, but wak_bias gives 26.8 to 30.6 nA at ff_hot, and at 30.6 nA the
worst pm_deg fell to 64.4 deg and pm_10ua_deg to 26.8 deg (schematic, `--at ibias=30.6n`).

Cause: the op-amp's gain-bandwidth follows its bias current, so the crossover moves up and the
margin down as the bias rises.

Fix: the bench feeds 31 nA, the reference's highest output, at every corner.

## Trim reach figures repeated the test readings at both supply ends

Seen: the rows trim_reach_up and trim_reach_down were judged at 1.8 and 3.3 V, but their figure
came from the test readings, which the tester takes at 2.8 V and 35 C whatever the row's supply.

Cause and fix: the reach is what the procedure has to work with, so it belongs to the test
condition. The rows are now judged at vdd = 2.8 V alone, with the same 7 mV bound; the offset
that the chosen code gives at both supply ends is offset_trimmed's. The reach read at the row's
own supply and temperature instead would fall with absolute temperature, 0.89 times the test
value at 0 C.

## The sign bit's step is the smallest

The step from s = -1 (15/9) to s = 0 (12/7) is k ln(12 x 9 / (7 x 15)) = 1.1 mV, against 2.3 to
3.1 mV for the others, so a unit mismatch of about 1 mV can reverse the order of those two
codes. The procedure is unaffected: it reads all eight codes of each diode and takes the one
whose reading is nearest 20 mV, and never assumes that the offset rises with s. A reversed pair
only changes which of the two codes is picked, and the gap between the sorted readings, which
sets the residual error, stays under about 4 mV. The trim bench prints step_min_mv, the least
step between adjacent codes of each diode at the test condition, which is negative for a
reversed pair; the yield run counts them.

## The efficiency model below the control's supply range

Seen: the model bench's first cut (commit 35690e4, model of commit 54cca04) held the
specification's bench to 0.25 to 0.31 points at every corner, but stopped at every point of the
model sweep whose output settles below about 1 V: "the reference has not started at 0.53 V"
(tt, 95 kOhm, 3 Vpp). There the reference has not started, the op-amps do not regulate, and the
rectifier runs as a bridge of partly driven channels and body diodes. The model knew only the
regulated drop vos, the knee i R_on and a linear PMOS.

Attempts, each a sim run of the model bench on the extracted active diode:

1. Body diodes beside both switches, taken from a DC run of each with its channel off, and the
   block figures below 1.8 V taken as measured (commits cae2b23, 3b81491). tt, 20 kOhm: 2.74
   points at 3 Vpp, 18.68 points at 4.5 Vpp. The model put the NMOS path on its body diode
   (558 mV at 10 uA), though the drop run read 237 mV: the idle op-amp still holds the gate up,
   and the switch conducts with its drain as the source. R_on, measured with 10 mV across,
   says megohms there and hides that channel.
2. Each path's channel law fitted from the drop run, drop = V_ref + n UT ln(i / 10 uA) + i R,
   and the knee i R_on only where the op-amp drives the gate to VDD (commits 76f06fd, 3ad519c).
   The whole sweep (make model-sweep) missed at 7 of its 53 points and gave no figures at 3
   more: tt, 20 kOhm: -9.97, -22.26 and -8.95 points at 3, 4.5 and 6 Vpp; ss_cold, 20 kOhm,
   6 Vpp: -29.22 points. At 20 kOhm, 6 Vpp the gate reaches VDD = 0.83 V, and R_on, measured
   with the drain 10 mV above ground, is 3.5 kOhm; in conduction the drain swings 0.1 V below
   ground, the switch's gate-source voltage grows by as much, and the drop run reads a third
   of i R_on. The runs without figures drifted because their preset came from this model.
3. The NMOS path's law from the drop run over the currents that run covers (5 to 100 uA), and
   i R_on only above them (commit 7f32665), with three of the output's time constants of
   settling at light loads (commit 283776c). make model-sweep on commit 283776c: all 53
   points gave figures and 51 lie within 3 points. The misses are ss_cold, 95 kOhm, 3 Vpp
   (+17.42 points, the model 85.89 % against 68.47 %) and tt, 35 kOhm, 3 Vpp (-3.06 points).
   The 40 points whose output settles at 1 V or more are within 1.29 points, and the 25 at
   1.8 V or more within 0.81 points.

Cause of what is left: both misses settle where the reference has not started. At ss_cold,
95 kOhm, 3 Vpp the transistors settle at 0.862 V, just below the 0.9 V at which the reference
starts at ss_cold in the block runs. Those runs are DC operating points, and at the model's
0.923 V they find the reference partly running (6.5 nA of draw) and the switches driven, so the
model settles as an active rectifier. In the transient from the preset the reference stays off.
A DC block run cannot tell which state a supply that sits at the reference's threshold leaves
it in. At tt, 35 kOhm, 3 Vpp the output is 0.47 V, where both channels are barely driven and the
law fitted to the DC drop run is least exact.

Fix: the model and its bench as in attempt 3. The two points outside 3 points are listed
misses on the pending list. Both lie below the 1.8 V at which the control's range starts.

## The harvest run at 1 MOhm drifted past its settling check

Seen: in the model sweep on commit 7f32665 the transistor harvest at ss_cold, 1 MOhm, 9 Vpp
printed no efficiency: its output drifted 2.002 mV over the measured cycles, against 2 mV. The
same run on commit 3ad519c had failed the same way (2.003 mV).

Cause: at 1 MOhm the output's time constant C_L R / (1 + 4 f C_P R) is 48 ms, 9.5 cycles, so the
bench's 20 settling cycles leave 12 % of the preset's error. The model's preset was 7 mV low.

Fix: the model bench settles for 20 cycles or three of the output's time constants, whichever
is longer (29 cycles at 1 MOhm), commit 283776c. The specification's bench keeps 20 cycles. In
the model sweep on 283776c every point printed its efficiency.

## The switch turned off after the current's zero

Seen: in the harvest waveforms of the CI run of commit e026c49 (extracted) the ACN gate was
still at 0.71, 0.87 and 0.52 V (tt, ss_cold, ff_hot) when the bridge current crossed zero at
s = 0, and fell through 0.5 V 55, 76 and 5 us after it; at s = -4 it fell 141, 196 and 85 us
late and 0.38 to 3.59 nC a cycle went back.

Cause: near the zero the switch current falls faster than the loop can follow. The gate has to
fall by n UT for every e-fold of current, its rate is set by the first stage's few nanoamps
over the Miller capacitor, and the loop's crossover has to stay below the drain pole
I/(2 pi Vos C_P), which itself falls with the current. At s = -4 the 11 mV offset also let the
gate saturate at the current's peak, so the fall started late. The DC offset is what the drain
holds at 10 uA, not what the diode has at turn-off.

Attempts, each read with a shortened harvest deck outside signoff (3 settling and 2 measured
cycles, lead taken to the drain's zero as in the bench) unless a signoff run is named:

1. A replica of the switch (gate G) that pulls G down through a 100 nA sink once it passes
   less than 20 nA (schematic with the extraction's wire loads). tt, s = 0: the gate fell 1 to
   2 us late; tt, s = -4: 137 us late, 1.46 nC; ss_cold, s = -4: 225 us late. A gate-level
   trip cannot help a gate that lags: at s = -4 the gate was still at 1.12 V at the zero. With
   a 60 um switch the loop bench's operating points at 10 uA came out with the gate held at
   0.60 V by the kick, a second stable state.
2. The replica's source moved onto the drain, so a deep drain always ends the kick, and the
   kick sent into X rather than onto G (200 nA, which moves the loop's target 140 mV down);
   switch 45 um, Miller capacitor 0.7 pF, kick at 3 x IB. The macro's loop bench read no
   second state. Schematic with wire loads: ss_cold, s = -4, 21 us late; on the extraction
   (signoff sim harvest at ss_cold, s = -4) 0.253 nC back and 88 us late, tt, s = -4, 35 us
   late. The extraction lagged far more than the schematic with estimated loads.
3. A lag comparator on the drain with M2's structure and two more units (9 + 2 switched with
   T2), tripping 8 to 10 mV above -Vos at every code, driving the same kick. Schematic with
   wire loads: ss_cold, s = -4, 50 us late; tt, s = 0, 14 us late; its nanoamp node swung too
   slowly, and the extra units on REF cut the 50 uA margin to 47.6 deg at ff_hot. Rejected.
4. Compensation by code, kept: the low codes have the highest drain pole and the most margin,
   so the Miller capacitor is 0.22 pF at s = -4 and -3 and 0.7 pF at the other codes (a second
   MIM joined to X by two switches on T2B and T1P). Extracted, s = -4 at ss_cold then led by
   12 to 16 us. A kick current of 5 or 6 x IB at s < 0 (a switched source on T2B) also brought
   s = -2 ahead of the zero, but let the trim test's 10 uA trip the kick: in a 12-sample trim
   run at ff_hot, sample 3 read "use acp code -2: not settled (-44.778 mV then -56.976 mV)".
   The switched source was removed (4 x IB at every code), and the kick now holds only while
   the drain stays above about -70 mV (one sense unit against the comparator's mirror), so no
   forced current can keep a kicked state. The same 12-sample trim run at ff_hot then gave
   every reading, 20.19 to 23.36 mV after trim.

Fix, as kept: signoff sim harvest at every corner on commit 256aab4 (extracted): the gate leads
the drain's zero by 11.9 to 128 us at s = -4, 0 and +3, the charge back is 0.0014 to 0.0045 nC
a cycle at s = -4, -1, 0 and +3 (at ff_hot it is the switches' off leakage, about the same at
every code), no extra turn-on, and the load power is 39.29 to 40.05 uW. At ss_cold s = -2 still
falls about 10 us after the zero (shortened deck, 0.0021 nC back) and s = -1 about 5.5 us ahead.
The kick turns the switch off with about 1 uA still flowing; C_P takes that last charge with
a drain shift of a few millivolts, so the body diode does not conduct.

## The turn-off lead read to the bridge current's zero counted the sense branches

Seen: the first cut of benches/turnoff_lead.py took the zero as the end of the bridge current's
last forward lobe; on the mended circuit it read 179 to 198 us at tt (signoff sim harvest on
commit 0211303, extracted) where the shortened deck, reading the drain, gave 36 to 38 us.

Cause: once the switch is off, the sense branches' few nanoamps still flow from VDD into the
drain and keep the bridge current just above zero until the drain has risen some 50 mV.

Fix: the lead is taken to the drain's rise through 0 V. While the switch conducts its drain is
at -I R_on, so this is the current's zero; once it is off, it is the instant at which a switch
still on would start to pass charge back. Next run at tt (commit e4af426, extracted): 36.6 to
82.7 us.

## The turn-off comparator's trip point moved with the code

Seen: the comparator's sense units took their gate from REF, which the T0 and T1 groups widen,
so its trip point was +5.9, +2.9, 0 and -2.7 mV for W1 = 12 to 15 units (review of the third
landing).

Fix: Z's pull-up is a PMOS mirror of six fixed units like M1's (gate REF, source VSS), so the
trip is k ln(7/6) at every code: the unit current of both sides scales with 1/W1(s).

## The sense units carried most of the body-diode current

Seen: with the 17 sense-side units' sources on the drain, a DC run of the extracted diode with
current pulled out of the drain (VDD 0 V, tt) put 20, 36, 49 and 54 % of 1, 10, 50 and 100 uA
through the sense side.

Fix: the op-amp's sense node SENSE is fed from the drain through 101 kOhm of res_high_po (7 x
13.5 um, 0.35 um wide). The same run then read 14, 6.5, 2.3 and 1.4 %; the startup bench now
prints the sense side's share of the terminal's charge from 0 V, 0.085 % at 6 Vpp and 0.14 % at
4.5 Vpp (tt, extracted). The resistor adds 1.05 to 1.10 mV to every code's offset (trim bench,
nominal part, tt), which the trim takes out. The first cut of 5 x 17.5 um gave 91.9 kOhm: the
models that signoff loads give about 997 ohm/um plus about 680 ohm of contacts a segment, not the
per-width figure of the kit's documentation. A via on the resistor's contact head first failed
via.5a and via.4a; a metal-1 pad under it mended that.

## A kicked state could hold a forced current

Seen: the macro's loop bench at 10 uA, ff_hot, s < 0, found operating points with the gate at
0.33 to 0.37 V and the drain near the kicked target, and the trim run at ff_hot (nominal part)
read 248 mV for one diode in use.

Cause: with the kick on, the loop's target sits 140 mV below -Vos, where the switch is
saturated; a forced current up to about three times the trip current can then flow through a
switch whose gate is still below the replica's trip. At 6 x IB at ff, 70 C that reached 10 uA.

Fix: the kick passes through XND, whose gate ZD falls once the drain is below about -70 mV, and
the kick current is 4 x IB. The loop bench at ff_hot still finds such operating points at
10 uA and s < 0 at 3.3 V (its pm_10ua_deg there is not a margin); the trim bench's transient
does not enter them (12 samples at ff_hot above).

Not wholly mended: the state still held up to 8.6 uA at ff, 70 C, 3.3 V, and with XNR's threshold
30 mV up in-use readings settled in it. The replica that follows the switch current (the note
on the kick's replica below) removes it.

## Start-up bench: stopping once the crossing is fixed

Seen: the startup bench ran 60 cycles of two copies and took 5 min 58 s at tt. A first cut that
stopped at cycle 20 once copy P had settled gave 15.702 cycles at ss_cold, 6 Vpp, against
16.118 from a 40-cycle run: the target was 2.7 mV low and the first crossing moved half a cycle
with the ripple. A single checkpoint also ran on to 40 cycles at ss_cold, where P moved
0.501 mV over its 20th cycle.

Fix: the run halts at cycle 20 and at each cycle after it, and stops once P has settled and the
90 % crossing is fixed to within 0.05 cycle for any steady output within ten times P's last
change; otherwise it runs to 40 cycles, the row's limit. tt: 2 min 23 s, 15.62 and 16.62 cycles
at 6 and 4.5 Vpp (15.63 and 16.63 before); ss_cold: 16.115 cycles, against 16.118 from 40
cycles (signoff sim startup, extracted, on the circuit of commit c914af0).

## The efficiency model's turn-off

Seen: the model took the diode's DC offset as the drop at turn-off and so predicted no charge
back; at tt, s = -4 the transistors sent back 1.60 nC a cycle.

The turn-off block run (benches/turn_off.spice) drives the diode alone with the transducer's own
sinusoidal current through its zero at the source's peak, C_P on the drain returning to an
output with C_L and R_L, and prints the gate's lead, the drain's drop at the peak and the
charges after it. Failures met on the way, each at tt, s = -4 (circuit of commit c914af0):

1. A linear ramp from a DC state: the charge back depended on where the ramp began (0.07, 0.35
   and 1.52 nC from 10, 40 and 80 uA), because the gate at the zero is set by its slew since
   conduction began. Fixed by the sinusoidal current.
2. A start from a DC point at the start of conduction put the gate at its regulated 1.84 V,
   where the transistors turn on from 0 through the body diode (1.79 nC against 0.97 nC once the
   run starts with the drain 0.1 V up and the switch off).
3. At 3 Vpp the drain never reached ground before the peak; the start phase now follows the
   output.
4. C_P returned to an ideal output put the zero 7 us after the peak against 14 us on the
   harvest; C_L and R_L on the output mended it (1.00 to 0.93 nC).
5. The run's drop at the peak (9.5 mV at s = 0) against the DC vos of 20.7 mV put the model's
   output 8 mV high until the output's ripple at the peak was added.
6. Charge back is counted twice: once out of VOUT, and once more from the next conduction,
   which starts Q_back/C_P later.

## The model bench's planted fault gave no figure at ff_hot

Seen: with tests/faults/switch_width_cut.patch applied in a copy of the project, `signoff sim
signoff/wakrect.toml model --corner ff_hot` (extracted) stopped in the noise run, "the loop's
unity-gain frequency 0 Hz is below 1 Hz at 1.8000 V", before any figure was printed, so the
fault's row, model_ron, was not measured there. Printing ron_ohm as soon as the ron run was
read was not enough: the run printed "ron_ohm = 829.625" and exited 1, and signoff took no
figure from it ("1 of 1 runs gave no value").

Cause: the model bench printed every figure after the model's solve, and R_on was taken at the
model's output, which needs every block run. A bench command that exits non-zero gives signoff
no figure at all, so a figure printed before a failure is lost with it.

Fix: ron_ohm is R_on at the harvest deck's own preset (the charge balance with the budgeted
drop and draw, 1.92 V at tt), linear in conductance between the grid's supplies, printed as soon
as the ron run is read. A block run that finished and was read whole, but finds the circuit in
a state the model cannot take (a loop with no unity-gain crossing inside the control's range),
ends the bench with exit 0, the figures printed so far and none of the model's, so that
model_agreement fails unmeasured. A run that fails (ngspice's exit, an error line, a garbled or
unfinished log) still exits 1. The same run with the patch then read model_ron missed,
829.625 ohm at ff_hot, and model_agreement not measured. On the unpatched copy at tt the model
read 0.29496 points, as before.

## The trim run's pick and the procedure's

The turn-off at each diode's chosen code has to run in the same ngspice run as its readings,
since a second run is another mismatch draw. The deck therefore picks the code itself, by the
procedure's rule (the usable code nearest 20 mV, a tie going to the code nearer s = 0 and then
the higher one), runs both turn-offs there, and echoes its picks; trim.py recomputes them with
pick_code from the same readings and fails the part on any disagreement. This is one batch run
like every other bench, with nothing to synchronise; driving one interactive ngspice from
Python would keep a single implementation of the rule but needs a reader with time-outs and
prompt handling for every sample.

Seen: the readings that trim.py parsed were echoed with `$&`, which prints 6 significant digits,
while the deck compares its measures at 7: a tie within 0.1 uV, or a reading within that of the
settling or kicked limits, would be decided differently by the two.

Fix: ngspice keeps a measure at the 7 digits that it prints, so trim.py reads the measure lines
themselves (e_COND_DIODE_K = value) and both sides compare the very same numbers. A test runs
the deck's pick lines in ngspice on ties, unsettled and kicked codes and compares them with
pick_code.

## Trim deck: a parameter in braces inside a B source

Seen: a first cut of the trim pins' source for the turn-off runs,
`V={1-phase}*v(t2f) + {phase*ap2*vsup}`, gave 1.0 V for a 0.16 mV input at phase 0 and
2.99984 V in place of 2 V at phase 1 (a scratch deck, ngspice 45).

Cause: ngspice substitutes the braces' text into the B source's expression without
parentheses, so the first term read 1 - phase*v(t2f).

Fix: each braced term is put in parentheses, `V=({1 - phase})*v(t2f) + ({phase*ap2*vsup})`.

## The 400 Hz harvest settled for a number of cycles, not of time constants

Seen: the harvest deck settled 20 cycles at every frequency. The output's time constant is
C_L R / (1 + 4 f C_P R): 33 ms, 6.6 cycles at 200 Hz, but 19.8 ms, 7.9 cycles at 400 Hz, so
20 cycles there are 2.5 time constants and a preset 55 mV off would still drift more than 2 mV
over the measured cycles; the charge back per cycle is printed whether or not it drifts.

Fix: the deck settles 20 cycles or three time constants, whichever is longer (24 cycles at
400 Hz, 20 at 200 Hz on the specification's bench, as the model bench already did for light
loads). signoff sim harvest at tt, fsig = 400, s = 0 (extracted) then drifted 0.91 mV and sent
back 0.0453 nC a cycle; the preset follows fsig through the charge balance.

## Turn-off charge back includes the terminal's capacitance

The turn-off bench and the trim run count charge back as the positive part of the current into
the switch's drain (the turn-off bench) or into the terminal (the trim run, where SNS is joined to
D inside the macro). Both count the capacitance of that node charging as the drain rises after
the zero: about 0.05 pC a turn-off on the turn-off bench and about 0.33 pC in the trim run, where
the terminal's 0.3 pF wire load is included (signoff sim turn_off and trim at tt, extracted,
0.000049 to 0.000052 nC and 0.000325 nC with leads of 17 to 82 us). The figures are therefore
slightly high, against a 5 pC bound.

## Turn-off at the trimmed code under mismatch

Seen: with the turn-off run at each diode's picked code in the same run as its trim readings,
signoff sim trim at ss_cold, 1.8 V, 30 samples (commit fa96a71, extracted diode) read the gate
falling after the drain's zero in 33 of 60 diodes, by up to 48.7 us, and more than 0.005 nC back
in 7 of them, up to 0.0200 nC (sample 9, ACP at s = 0). The lagging diodes sit at s = 0, -1 and
-2 alike; on the nominal turn-off bench at ss_cold, 1.8 V only s = -2 lags (13.6 us), so the
spread comes from the mismatch of the turn-off's devices, not from the code. Two-sample runs at
tt, 1.8 V and ff_hot, 3.3 V read at most 0.00033 and 0.00064 nC.

Cause: the kick's cascode. The replica XNR passes XPW's current at the trip with its far end
WR held near ground by XNW, whose gate WC comes from one unit, XNB, at XPC's current. XNB
(W 2 / L 4, 8 um2) carried most of the cascode's offset, and a millivolt of WR is about a tenth
of the drain's -Vos at the trip. In the failing diode of the merged circuit (trim at ss_cold,
1.8 V, sample 6, ACP at s = -1, commit c2916dd, extracted) WR sat at -4.4 mV with the drain at
-8.5 mV: the replica saw half the switch's Vds, the kick fired at about 0.6 uA and the gate
fell 20.5 us after the zero, 0.0079 nC back (0.0068 nC at 3.3 V).

Attempts, each on that sample's deck with the extracted netlist edited, then on the trim runs:

1. XPW and XNW at 1.5 times the current (W 6 and W 3), a higher trip: lead -50.8 us, 0.045 nC.
   Rejected.
2. XNR at W 4.5 / L 1.5, half its threshold sigma: lead -24.3 us, 0.011 nC. Rejected.
3. XNB at W 4 / L 8: leads +76.7 and +119.1 us, but the longer L's own threshold moved the trip:
   on the turn-off bench at ss_cold, 1.8 V, s = -4 turned off 286 us before the zero, where
   the body diode then carries the rest. Rejected.
4. XNB and XPC as four units each: the test readings of that sample moved by up to 31 mV and
   one read 53.8 mV, a kicked state. Rejected.
5. Kept: XNB as four XNW units, two in series twice, one unit's W/L and short-channel law at
   four times its area. The turn-off bench leads by 21.3 to 111.0 us at every code, corner and
   supply end (signoff sim turn_off, circuit of commit 9c1ed54, extracted), as before; the
   30-sample trim runs at every corner and both supply ends send back 0.00034 to 0.00067 nC at
   the picked codes, and 359 of 360 gates fall before the zero (sample 16 at ss_cold, 1.8 V:
   -1.42 us, 0.00036 nC; signoff sim trim on the same circuit, with the trim deck's earlier
   timeline, whose trimmed offsets the deck of 9c1ed54 repeats within 0.001 mV).

## The kick's replica read the gate, not the switch current

Seen: on commit f96353e (extracted) a forced DC current held the kicked state well above the
current that trips it, and at ss, 0 C the gate at s = -2 fell after the drain's zero. A one-diode
turn-off deck (the turn-off bench with its supply at the corner's and a loop over the eight codes,
lead taken to the drain's zero) read -13.6 us at s = -2 with the gate still at 0.82 V at the zero,
and +2.1 to +46.8 us at the other codes (ss_cold, 1.8 V). A DC deck that ramps a current out of
one diode's drain (100 pF on it) from 10 uA down to 0.2 uA and back up at 0.5 uA/ms entered the
kick at 3.04 uA falling and left it at 4.65 uA rising (tt, 35 C, 2.8 V).

Cause: the replica XNR sat with its far end on WB, near the supply, so it was saturated and read
the gate-source voltage alone. In regulation at -Vos the switch passes only 1 - exp(-Vos/UT) of
its saturated current (0.55 at 20 mV) while the replica passes all of its own; in the kicked state
at -85 mV both are saturated. The replica therefore reads about 1.8 times more switch current in
the kicked state than in regulation at the same current, which is the hysteresis that holds a
forced current. When the loop lags, the drain rises toward 0 V with G still high: the switch
current falls with its drain voltage, but the replica's does not, so the kick does not fire.

Fix: the replica's far end WR is held at ground by a common-gate cascode XNW, whose gate WC comes
from one like unit XNB fed by one unit XPC of XPW's four, so at the trip XNW's source sits at
ground. The replica then passes its share of the switch current at the switch's own drain
voltage, in regulation, in the kicked state and in a lag. A forced current trips the kick where
it also lets go, and a lagging loop trips it once the switch current, not the gate, has fallen.
XNG and XNH pull G down directly once WB passes about 0.6 V (with ZD high), because XNK needs WB
a threshold above X, about 1.3 V, before the kick into X begins.

Attempts, with the DC deck and the turn-off deck (schematic unless marked extracted):

1. Cascode with XNR at W 2 / L 4 (the old W/L, 2.9 mV sigma): the kick was on at 10 uA at tt,
   35 C; the long replica passes far less than its W/L share of the L 0.5 switch at low drain
   voltage. Rejected.
2. XNR W 6 / L 2: trip 0.66 uA (ss, 0 C, 1.8 V) to 3.79 uA (ff, 70 C, 3.3 V), a spread of 5.7;
   W 2 / L 0.5: 1.20 to 2.18 uA; W 4 / L 1: 0.66 to 2.67 uA. L 0.75 is kept, near the switch's.
3. The bias and reference mirrors written as single wide devices (XPC W 4 against XPW W 16): WR
   sat 20 mV above ground at the trip at ss_cold, since the models bin by width. Written as the
   units that are drawn, a DC check put it within 1 mV.
4. Extracted, XNR W 4.5 / L 0.75 without XNG: the trip came at the designed current, but WB took
   about 40 us to reach XNK's threshold, and the leads at ss_cold, 1.8 V were -17.6 (s = -2) to
   +15.3 us. With XNG and XNH: +1.7 to +28.3 us.
5. Extracted, XNR W 2.25 (trip doubled), kept: +21.5 to +49.1 us at ss_cold, 1.8 V.
6. Extracted, larger cascode and mirror units (W 4 / L 8 and W 8 / L 8, WR's sigma from about
   4.7 to 2 mV): the L 8 mirrors deliver less, and the trip fell to 0.40 uA at ss_cold with
   leads down to +0.9 us. With six units each, +7.7 us, but 16 of 30 leads negative in the ten
   mismatch samples below; with XNR W 1.5 as well, 10 of 30, and the DC deck held the kick to
   7.9 uA at ff, 70 C, 3.3 V with XNR's threshold 3 sigma up. Rejected for the design of attempt
   5. An XNB 12 % narrower than its units (WR about 4 mV above ground) gave -12.3 us at s = -2:
   a replica that sees more drain voltage than the switch misses the lag.

Figures of the kept design (attempt 5), all extracted, on commit 4a1fb85's circuit. The one-diode
turn-off deck over all eight codes gives the following lead to the drain's zero, charge back
per turn-off and switch current at the kick (WB through 0.3 V); 6 Vpp at 1.8 V and 9 Vpp at
3.3 V, where 6 Vpp cannot lift the output.

| corner, supply | lead (us) | charge back (nC) | current at the kick (uA) |
|---|---|---|---|
| tt, 1.8 V | 48.0 to 76.3 | at most 0.00005 | 1.62 to 1.84 |
| tt, 3.3 V | 41.6 to 65.1 | at most 0.00007 | 2.01 to 2.27 |
| ss_cold, 1.8 V | 21.5 to 49.1 | at most 0.00006 | 1.01 to 1.23 |
| ss_cold, 3.3 V | 21.1 to 44.7 | at most 0.00008 | 1.29 to 1.54 |
| ff_hot, 1.8 V | 84.8 to 111.1 | at most 0.00016 | 2.52 to 2.74 |
| ff_hot, 3.3 V | 68.9 to 91.0 | at most 0.00021 | 3.09 to 3.37 |

The harvest bench (signoff sim harvest at each corner and code) gives the following figures.

| corner | s = -4 | s = -2 | s = -1 | s = 0 | s = +3 |
|---|---|---|---|---|---|
| lead (us), tt | 53.2 | 48.8 | 55.2 | 58.8 | 76.7 |
| lead (us), ss_cold | 29.9 | 23.3 | 29.0 | 32.9 | 50.3 |
| lead (us), ff_hot | 86.2 | 84.8 | 90.9 | 93.5 | 110.7 |
| charge back (nC), tt | 0.0016 | 0.0016 | 0.0016 | 0.0016 | 0.0016 |
| charge back (nC), ss_cold | 0.0014 | 0.0014 | 0.0014 | 0.0014 | 0.0014 |
| charge back (nC), ff_hot | 0.0045 | 0.0046 | 0.0046 | 0.0045 | 0.0045 |
| load power (uW), tt | 39.90 | 39.87 | 39.80 | 39.76 | 39.54 |
| load power (uW), ss_cold | 40.01 | 40.00 | 39.94 | 39.90 | 39.70 |
| load power (uW), ff_hot | 39.71 | 39.65 | 39.57 | 39.53 | 39.29 |
| efficiency (%), tt | 97.97 | 97.58 | 97.46 | 97.38 | 96.98 |
| efficiency (%), ss_cold | 98.19 | 97.81 | 97.71 | 97.62 | 97.25 |
| efficiency (%), ff_hot | 97.57 | 97.18 | 97.05 | 96.97 | 96.52 |

No run shows an extra gate turn-on. The charge back at ff_hot is the switches' off leakage, as
before. The cascode's bias adds about 17 nA a diode that always flows: the quiescent bench reads
158.4 and 187.4 nA (124.5 and 153.5 before), and the efficiency at s = 0 is 0.1 to 0.2 points
lower than before.

The replica's larger gate and the new devices on G cost 0.7 degree of margin at 50 uA: the
diode's own loop bench reads 49.19 deg at worst (ff_hot, 1.8 V, s = +3; 49.87 before) and the
macro's 52.97 deg (ff_hot, 3.3 V; 53.65 before). Start-up takes 15.15 to 15.68 cycles at 6 Vpp and
15.64 to 17.61 at 4.5 Vpp, the power ratio is 2.26 to 3.18 and the reverse current at most
3.41 nA, as before.

The kick's trip and the charge it leaves. The DC deck (one diode, the current ramped down and
up) reads the kick's entry and exit currents below; with the replica following the switch
current they differ by 1 to 12 %, where they differed by 53 % (3.04 and 4.65 uA at tt, 35 C)
before.

| condition | enters at (uA) | leaves at (uA) |
|---|---|---|
| tt, 35 C, 2.8 V (test) | 2.26 | 2.29 |
| tt, 27 C, 2.8 V (use) | 2.19 | 2.27 |
| ss, 35 C, 2.8 V (test) | 1.65 | 1.72 |
| ss, 0 C, 1.8 V (use) | 1.14 | 1.28 |
| ff, 35 C, 2.8 V (test) | 3.16 | 3.26 |
| ff, 70 C, 3.3 V (use) | 3.71 | 3.86 |
| ff, 70 C, 3.3 V, XNR threshold -3 sigma (-18.9 mV) | 2.82 | 2.95 |
| ff, 70 C, 3.3 V, XNR threshold +3 sigma (+18.9 mV) | 4.88 | 5.13 |
| ff, 35 C, 2.8 V, XNR +3 sigma | 4.31 | 4.39 |

The trip figures of this note were measured with XNB as one unit, before the cascode's fix of
the note "Turn-off at the trimmed code under mismatch"; with that fix the turn-off bench's
nominal leads over every code, corner and supply end range from 21.3 to 111.0 us, against 19.5
to 109.6 us before, and the trip's spread under mismatch was not measured again.

The switch current at the kick in the turn-off deck, 1.01 to 3.37 uA over the corners and
supplies, leaves I^2/(2 C_P A omega^2) behind: 4.3 pC at ss_cold and 32 pC at ff_hot (6 Vpp at
1.8 V and 9 Vpp at 3.3 V). XNR's 6.3 mV sigma moves the trip by about 10 % a sigma (the +-3
sigma rows above). The cascode's offset, about 4.7 mV sigma from XNB, XPC and the units of XNW
and XPW, moves the replica's drain voltage against the switch's; at Vos = 20 mV that is about
15 % a sigma, at the bottom code's 11 mV about 33 %. Ten mismatch samples of the turn-off deck at
ss_cold, 1.8 V gave a median trip of 2.05, 1.87 and 1.46 uA at s = -4, -2 and -1, with 0.40 to
4.44 uA at s = -1 (0.7 to 83 pC).

Trim with XNR's threshold moved by 3 sigma in both diodes (make xnr-threshold: ff_hot and ss_cold,
1.8 and 3.3 V, -18.9 and +18.9 mV, nominal part): all 32 readings of each of the 8 runs regulate,
from 10.99 to 34.22 mV, each settled within 0.004 mV, and the trimmed offset is 23.07 to 23.37 mV
at ff_hot and 18.73 to 18.99 mV at ss_cold.

Under mismatch (ten samples of the turn-off deck at ss_cold, 1.8 V, s = -4, -2 and -1), 3 of
the 30 leads are negative and 2 charges exceed 0.005 nC, both in sample 3 (0.136 nC at s = -4,
0.0094 nC at s = -2), where the part's offset at these codes is a few millivolts and the loop
does not regulate: the drain sits at -I R_on with the gate near its top. The circuit of commit
f96353e on the same ten samples gave 20 negative leads and 7 charges above 0.005 nC (0.0407 nC
at worst, s = -2). In the 30-sample trim runs at every corner and both supply ends, every chosen
code reads clean (offset_trimmed 16.67 to 23.53 mV), but some bottom-code readings of two samples
did not settle, all in the ACP diode: s = -4 of sample 15 (the test reading at tt and ff_hot, in
use at tt and at ss_cold, 3.3 V) and s = -4 and -3 of sample 9 in use at ff_hot, 3.3 V (188 mV
then 58 mV, and 2.5 mV). Where a code's offset is a few millivolts, the cascode's offset can put
the replica's drain voltage below the switch's; the replica then reads less than the switch
passes, and kick and loop take the gate in turn. The procedure leaves an unsettled code out. The
circuit of commit f96353e read all 30 samples clean at ff_hot, 3.3 V. This is not mended.

With XNB in four units and the trim deck's present timeline (signoff run of commit 9c1ed54),
one test reading of the 30 samples at every corner did not settle: ACP at s = -4 in sample 28 at
ff_hot, -14.23 mV at three quarters of its step and -17.04 mV at its end, where the deck's
earlier timelines (first step at 4.5 ms, or steps of 0.5 ms) read it settled at 14.99 mV. The
procedure leaves the code out and trims the part from the rest (offset 20.6 to 24.1 mV at
ff_hot); its reach down is not printed for that diode. Not mended.

## Charge back at 400 Hz

Seen: the harvest bench at 400 Hz (signoff sim harvest with fsig = 400, commit f96353e,
extracted) sent back 0.042, 0.377 and 0.0039 nC a cycle at s = 0 (tt, ss_cold, ff_hot).

Cause: the current falls at twice the rate near its zero, 0.24 uA/us, and the 188 uA peak puts
the gate near its top at the low codes, so the loop lags throughout the tail: at ss_cold the
gate falls at about 1.5 mV/us (s = 0) and 3.5 mV/us (s = -4, from the rail), the drain sits at
-I R_on, and the switch current reaches the kick's trip (about 1 uA at ss_cold) only a few
microseconds before the zero.

Attempts, each on the harvest bench at 400 Hz (extracted) unless the one-diode deck is named
(at 400 Hz and 2.35 V, the output of the harvest there):

1. The replica and gate pull-down of the previous note, kept: s = 0 sends 0.0020, 0.0104 and
   0.0040 nC (tt, ss_cold, ff_hot) and s = -4 0.0021, 0.0391 and 0.0040 nC; the lead at ss_cold
   is -7.8 us (s = 0) and -11.2 us (s = -4).
2. Twice the comparator's gain: XPW and XNW of eight units, XNR W 4.5 for the same trip. Deck at
   ss_cold: s = 0 0.0079 nC (-8.7 us), s = -4 0.0095 nC (-8.1 us), against 0.0067 and 0.0202 nC
   for attempt 1; no gain at s = 0. Rejected.
3. The trip 1.5 times higher (XNR W 1.5): s = 0 at ss_cold 0.0037 nC (-3.7 us), s = -4 0.0248 nC
   (-8.9 us). It meets the row at s = 0 but not at s = -4, and it raises the DC trip at ff,
   70 C, 3.3 V toward the trim test's 10 uA (about 5.6 uA, and 7.7 uA at +3 sigma of XNR, scaled
   from the kept design's DC figures). Rejected.

Not met: the row holds at tt and ff_hot at both codes and fails at ss_cold, best 0.0104 nC at
s = 0 and 0.0391 nC at s = -4 (attempt 1, kept), against 0.377 nC before. At s = -4 the loop does
not regulate at the 400 Hz peak (offset about 10 mV at 0 C against R_on times 188 uA), so the
gate starts its fall from the rail; any current-sensing kick fires near the zero there, and the
gate cannot come down earlier without a faster loop, which the 45 degree margin at 50 uA does
not leave.

With the hold-off merged and XNB in four units (signoff run of commit 9c1ed54, extracted) the
row reads 0.0021 nC at tt and 0.0041 nC at ff_hot at both codes, 0.0019 nC at ss_cold, s = -4,
and 0.0057 nC at ss_cold, s = 0 (the gate 5.5 us after the drain's zero, 0.71 uA back at its
peak): the best figure, still 14 % over its bound. The figure depends on the harvest's step
limit: at 5 us, not 2 us, ss_cold reads 0.0040 nC at s = 0 and 0.0025 nC at s = -2 against
0.0057 and 0.0068 nC, while the 200 Hz figures move by no more than 0.5 %; the row keeps 2 us.

## Below the control's range the switches sent charge back

Seen: the recorded 3 Vpp harvest (make records, commit 256aab4, extracted) settled at 0.84 V at
ss_cold with 9.96 nC back a cycle (64.3 %), and at 0.966 V at tt with 0.0126 nC, against 0.00086
and 0.0010 nC at 4.5 Vpp. From 0 V at 3 Vpp the output settled at 0.79 V at tt, against 0.966 V
from the preset.

Cause: at ss_cold and 0.84 V the reference gives about 1 % of its law, but the gate still rises:
XM2R pulls Y down to the negative drain, so XP4 sees more than VDD across it at any bias. Every
pull-down scales with the bias, and after the zero the gate stayed at 0.85 to 0.91 V for about
0.4 ms while up to 30 uA flowed back (sim run of the harvest bench, schematic). The op-amps also
fail for want of supply, not bias alone: with the reference on a 1.8 V supply of its own and
the op-amps at VDD = VOUT, ss_cold still sent back 10.9 nC at 0.82 V; at tt, with the op-amps'
supply held apart from VOUT, the charge back read 0.0030, 0.00051 nC at 1.0 and 1.1 V (extracted)
against 0.0126 nC at 0.966 V. No turn-off works at that supply, so the switches are held off.

Fix, in three attempts, each checked on the harvest at 3 and 4.5 Vpp and the startup at 4.5 Vpp:

1. A detector in the reference compares VR with UT' ln(b/a) (b units with their sources on VR
   against a units on VSS, gates on VN, a PMOS mirror between them) and, below it, opens MN5's
   and MN6's sources and holds IB1 and IB2 at VDD; in the op-amp the pull-up's mirror (XPD, XP4)
   draws through XPL, a PMOS on IB, so a cut bias leaves nothing to lift the gate. With 9 : 4 the
   trip sat at 1.082 V at ss_cold on a slow ramp, close to the 4.5 Vpp passive level; 2 : 1 put
   it at VR = 30 mV at every corner, 1.066, 0.972 and 0.846 V (ss_cold, tt, ff_hot, schematic).
   The 3 Vpp harvest then met its bound at every corner, but the 4.5 Vpp start at ss_cold took
   34.2 cycles on the schematic and did not reach 90 % in 40 on the extraction: the output
   levelled at 1.04 V, just below the trip. The cut op-amp let X follow SNS below ground through
   the sense units, and the Miller capacitor took G to -0.35 V, which stopped the switch's channel
   from sharing the body diode's current (1.064 V against 1.108 V with G tied to VSS through a
   trial 100 MOhm, schematic, 4.5 Vpp, ss_cold).
2. G held at VSS through the cut state: XNN (gate on VSS) draws current while SNS is below
   ground, XPH mirrors it 80 : 1 into H and XNH clamps G. XPH's source is IB, which sits at VDD
   only while cut; running, IB sits a PMOS threshold below VDD and XPH stays off even when a
   turn-on draws SNS down. H keeps its charge until REF returns (XNHD). The first cut had XNN's
   source on a node named SENSE inside the op-amp, whose port is SNS, and so floated: the hold
   half worked and G rose to 0.28 V at the zero (0.0017 nC back at tt, 3 Vpp, schematic). With
   the source on SNS the 4.5 Vpp start at ss_cold took 26.6 cycles (schematic).
3. The macro's loop bench then found no operating point in one case at ff_hot, 1.8 V (transient
   operating point failed, schematic and extracted), with the detector buffered by two
   inverters driving strong pull-ups (W 1 / L 0.5). Unbuffered with the same pull-ups it ran
   past its 10 minutes; with no pull-ups it converged, but at tt, 3 Vpp the op-amps stayed half
   biased from IB's leakage (0.898 V, 0.0033 nC back). Kept: the detector's output HD drives the
   output switches directly, and the pull-ups are weak (W 0.42 / L 10); the loop bench converges
   (55.9 deg at worst at ff_hot, 1.8 V, schematic) and the cut states are as in attempt 2.

Merged with the kick's replica and XNB in four units (make records on commit 9c1ed54,
extracted), the 3 Vpp harvest sends back 0.00077, 0.00071 and 0.0024 nC a cycle (tt, ss_cold,
ff_hot; 20 cycles from the preset) against 0.00114, 0.00094 and 0.0035 nC at 4.5 Vpp (signoff
run), the body diodes rectifying at tt and ss_cold (0.666 and 0.629 V, no gate turn-on) and the
switches running at ff_hot (0.959 V, 93.2 %), whose trip is lowest. Settled for 60 cycles it
reads 0.656 V and 53.2 % at tt, 0.620 V and 49.4 % at ss_cold and 0.959 V and 93.2 % at ff_hot.
From 0 V at 3 Vpp (60 cycles) the output settles at 0.657 V at tt and 0.620 V at ss_cold, as
from the preset, but at 0.709 V at ff_hot: from below the trip (0.842 to 0.858 V there in 30
samples) the body diodes alone do not lift the output to it, so at ff_hot and 3 Vpp the output
keeps the state it came from, 0.71 V passive or 0.96 V with the switches running; both send
back less than at 4.5 Vpp. The trip over 30 samples (hold_off_trip, records) is 0.965 to
0.983 V at tt, 1.056 to 1.076 V at ss_cold and 0.842 to 0.858 V at ff_hot, sigma 4 to 5 mV; at
ss_cold its highest sample sits 14 mV below the window's 1.09 V and about 25 mV below the
passive level of the 4.5 Vpp start.

## The trim's turn-off runs started from a supply ramp

Seen: after the hold-off was merged, signoff sim trim at ss_cold, 1.8 V, 10 samples (commit
c2916dd, extracted) read 7 of 20 trimmed turn-offs late, up to 0.932 nC back (sample 4, ACP).

Cause: the turn-off runs took the tester's VDD ramp from 0 V at their start. The reference
then left its cut state about 0.4 ms into the run, and H, which holds G low through the cut
state, discharged through XNHD for another 0.6 ms: the conduction began while XNHC still
clamped the gate. In use the supply is up and the reference running; the first turn-off after
a start from below the control's range can be late in the same way, once.

Fix: in the turn-off runs VDD is forced from t = 0 (the operating point has the reference
running), as on the turn-off bench. The same 10 samples then read 1 of 20 late (sample 6, ACP,
0.0079 nC), the cascode's offset of the previous note.

## The macro's loop bench found no operating point at ff_hot, 1.8 V

Seen: signoff sim loop at ff_hot, 1.8 V (commit c2916dd with XNB in four units, extracted):
the operating point of the ACP loop at s = +1, 50 uA failed in gmin stepping, source stepping
and the transient operating point (timestep too small). The same case alone converged, and so
did 49 uA; with reltol 1e-4 another case failed.

Cause: H, the op-amps' hold-off node, is held only by XNHD's subthreshold current while the
reference runs; Newton's iterates moved it to where XNHC clamps the gate.

Fix: `.nodeset` puts H at 0 V in both diodes, its running level. Every case converges without
the transient operating point, with the margins of the cases that converged before within
0.01 deg (52.94 deg at worst, ff_hot, 3.3 V).

## CI time

Seen: the CI run of commit 59af69f took 46 min 45 s, against the 25 minutes of the issue; the
macro's rows took 1674 s and the diode's configuration 890 s, its two loop runs on the
resistance extraction 164 and 242 s each and its fault the same again.

Changes, each with the figures it was checked on (signoff sim, extracted diode):

1. The diode's configuration uses KLU: the loop's operating point on the resistance extraction
   took 11.4 s and 1.7 s with it, and every margin and R_on reads as before to the printed
   digits. Its loop bench runs at 50 uA alone; the macro's loop bench reports 10 uA.
2. Trim deck: steps of 0.75 ms, not 1.5 ms, read within 0.004 mV (ss_cold, 10 samples); the
   first step from 2.25 ms, not 4.5 ms; in use only s = 0 and the picked code. The trimmed
   offsets of 30 samples at ss_cold, 1.8 V and ff_hot, 3.3 V read within 0.001 mV of the
   earlier timeline's; one test reading of those 60 runs, ACP at s = -4 in sample 28 at
   ff_hot, read unsettled where the 4.5 ms start had read it settled, and the procedure left
   that code out (the note on the kick's replica). 0.5 ms steps
   left readings unsettled after the sign bit's change (ss_cold, sample 18, 0.89 mV) and at
   ACP's first code (ff_hot, 3.3 V, sample 30). A trim run took 27.6 s of CPU under a full
   machine and takes 19.5 s.
3. The reach rows are judged on the runs that trim for 1.8 V: the tester's readings are the
   same in every run of a sample, so the 2.8 V runs (90) only repeated them.
4. Turn-off runs (bench and trim) at a 1 us step limit, not 0.5 us: leads within 1.3 us and
   charge back within 6 % at every code, corner and supply end.
5. Start-up at a 5 us step limit, not 2 us: cycles_to_90 27.123 and 16.651 against 27.123 and
   16.650 (ss_cold and ff_hot, 4.5 Vpp), each run 43 % shorter.
6. Not taken: the harvest at a 5 us step limit. At 200 Hz its figures moved by at most 0.04
   points and 3 us, but at 400 Hz, ss_cold the charge back moved from 0.0057 to 0.0040 nC
   (s = 0) and from 0.0068 to 0.0025 nC (s = -2), so the row it judges depends on the step.
7. The row model_ron is judged on the model bench's R_on block run alone (`model_bench.py
   --block ron`, the same deck and reading, 78.619, 76.776 and 84.184 ohm as the full bench
   prints), so its planted fault runs that block, 8 s, and not three model runs of 380 s.
8. `make signoff` runs both configurations at once, each into its own log.

Result: the CI run of commit b4ce42c took 22 min 44 s on 8 cores (exit 0); the diode's
configuration finished in about 3 minutes beside the macro's, whose rows took 1329 s and its
fault 8 s. The macro's rows hold 163 CPU-minutes, 59 of them the trim's 180 runs and 52 the
harvest's 27 (signoff run of commit 9c1ed54).

## The trimmed turn-off in 300 samples

Seen: make yield on the circuit of commit 79e9615 (300 samples at every corner and both supply
ends, extracted): every trimmed offset inside 12 to 28 mV (15.90 to 24.19 mV), but one of the
3600 trimmed turn-offs sends back 0.0117 nC (ss_cold, 1.8 V, sample 116, the gate 26.3 us after
the drain's zero), and 31 gates fall after the zero, all at ss_cold, against none of the 360 of
CI's 30 samples at tt and ff_hot and one at ss_cold.

Cause: not found. The tail sits at ss, 0 C, where the kick's trip current is lowest (about
1.1 uA nominal) and the current falls at its slowest, so the spread of the replica's and the
cascode's thresholds decides how far ahead of the zero the kick fires; XNB's four units halved
the cascode's part of it, and no run here separates the replica's from the cascode's share in
sample 116. Not mended; listed on the pending list (trim-yield-turnoff).

