.. ==========================================================================================
.. design_review.rst: review findings of wakrect and how each is covered
.. ==========================================================================================

Design review record
====================

Each finding below has its failing case, its severity, the fix or the reason for none, and the
test or run that covers it with its result. Severity is high where a binding row or the
diode's purpose fails, medium where a figure could be read wrong or a margin is thin, and low
for the bench's bookkeeping.

The runs named are the following.

- *CI run* (sections 1 to 8): ``.ci/run`` on a clean clone of commit 72827f3 with ``../shared``
  beside it and an empty HOME (24 min 30 s on 8 cores, with ``make plots`` on three of them for its first
  12 minutes). Its figures use the extracted active diode
  (capacitance only) with the PMOS pair and the reference as schematics. The figures of the
  circuit's rows equal those of the earlier CI run of commit efaaddf (16 min 8 s), whose
  circuit is the same; the model's rows and fault are new.
- *sim run*: ``signoff sim signoff/wakrect.toml BENCH --corner C``, one bench outside CI. Each
  says whether the active diode was its schematic or its extraction.
- *crossings run*: ``make crossings`` (commit 3c41f87, extracted), the corners of
  ``records/crossings.toml``.
- *yield run*: ``make yield`` (extracted), 300 samples at every corner and both supply ends,
  first on commit 3c41f87 and again on commit 79ad582.
- *model sweep*: ``make model-sweep`` (commit 283776c, extracted), the model bench at 35
  points at tt and 9 each at ss_cold and ff_hot.
- *turn-off CI run* (section 9): ``.ci/run`` on a clean clone of commit c47ed19, as above,
  24 min 55 s on 8 cores. Every row of both configurations was met and the drawn diode's
  configuration ended SIGNOFF PASS; the macro's configuration failed on its planted fault
  (section 9), which is now on the pending list. Its figures use the extracted active diode as redrawn for the turn-off
  circuit, with the PMOS pair and the reference as schematics.
- *short deck*: a copy of the harvest deck outside signoff with 3 settling and 2 measured
  cycles, run on the extracted active diode while the turn-off was designed; its lead is taken
  to the drain's zero, as in the bench.

Commit 3c41f87 differs from the CI run's circuit in one device: its turn-off comparator had six
sense units, not seven (design notes). Commit 79ad582 has the CI run's circuit.

1. Review of the plan
---------------------

The plan was reviewed before any circuit existed. Its findings DR1 to DR8 are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR1. The offset law missed that the input enters at M2's source: the planned 1.74 ratio
       gives 14 mV, not 20.
     - high
     - Sized on the law as measured, 38.5 mV per neper at 27 C (1.49 UT, design notes): pair
       12/7 units.
     - Trim bench, nominal part, tt (sim run of efaaddf, extracted): 11.31, 14.44, 17.33, 20.02,
       21.16, 24.28, 27.17, 29.87 mV at 35 C for s = -4 to +3.
   * - DR2. Codes with a tiny or negative offset cannot regulate at 50 uA.
     - high
     - Every code 10 to 32 mV, s = 0 hard-wired; switch R_on at most 200 ohm.
     - The offsets above; loop bench at all 8 codes (CI run): pm_deg 68.7 to 89.2 deg in the
       macro, and 67.4 to 88.9 deg for the drawn diode alone (its own configuration); switch_ron
       (CI run): 126.4 to 136.5 ohm.
   * - DR3. Efficiency read high while the output drifted.
     - medium
     - Numerator is the energy into C_L and R_L; preset from the charge balance; no efficiency
       when the drift exceeds 2 mV.
     - ``make records``, preset moved by +0.1 and -0.1 V at tt (schematic, first landing):
       97.75% as in the normal run, and no efficiency printed (drift 3.51 mV).
   * - DR4. Start-up could stall in the passive phase and the bench would pass it.
     - high
     - The startup bench's target is a preset copy's final output; a copy that never reaches 90%
       prints nothing.
     - startup at every corner (CI run): 15.16 to 16.12 cycles. The low-amplitude case is R1.
   * - DR5. The reverse bench would measure the sense current displaced through C_P.
     - medium
     - 6 s source-free transients, the last second averaged, no figure while C_P still displaces
       more than 0.2 nA.
     - reverse (CI run): 0.12 to 2.31 nA over the corners and the three rest states (2.31 nA at
       ff_hot with both switches blocking), settle_na at most 0.16 nA.
   * - DR6. Loop margin falls at 10 uA, near turn-off.
     - medium
     - pm_10ua_deg and chatter_count printed; see R2.
     - See R2.
   * - DR7. The trimmed offset had 1.4 mV of margin at 70 C.
     - medium
     - Untrimmed sigma at most 3 mV; trim at 35 C.
     - offset_trimmed, 30 samples, 3 corners, both supply ends (CI run): 16.61 to 23.80 mV; the
       yield run below.
   * - DR8. CI time of the trim runs.
     - low
     - One ngspice run a trim sample; every rectifier copy preset near its steady state.
     - ``.ci/run`` prints its wall time: 16 min 8 s.

2. Second review of the plan
----------------------------

One case was found in a second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - The trim array can meet its budget yet hardly raise a low part (s = +3 added 2.3 mV).
     - high
     - Groups of 1 and 2 units beside M1, 2 beside M2; pair 12/7 units; 7 mV reach each way.
     - Rows trim_reach_up and trim_reach_down (CI run): up 7.86 to 9.07 mV, down 9.27 to 10.87
       mV.

3. Review of the first landing
------------------------------

R1 to R4 come from the first landing's CI run and recorded runs, R5 to R7 from a reading of its
netlists, benches and trim procedure.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1. From 0 V with a 4.5 Vpp source at ss, 0 C, start-up stalls at 0.956 V: the switch
       that had conducted stays on at each half-cycle change and shorts the transducer.
     - high
     - Turn-off comparator in the op-amp (node Z, pull-down XNZ), tripping about 5 mV above
       ground (design notes).
     - Row startup_4v5 at every corner (CI run): 15.66 to 17.66 cycles.
   * - R2. pm_10ua_deg reads 30.7 deg at worst, so G could ring at turn-off.
     - medium
     - Three recorded attempts: a larger Cc lifted the margin but slowed the turn-off into
       chatter, so Cc stays 1 pF (design notes). On the pending list.
     - pm_10ua_deg (CI run): 31.6 deg at worst (ff_hot, 3.3 V, extracted). Row chatter (CI run):
       0 in all 12 harvest runs; one turn-off a cycle.
   * - R3. The trim-reach rows repeated the 2.8 V reading at both supply ends.
     - low
     - The reach belongs to the test condition, so the rows are judged at 2.8 V alone; the
       offset at both supply ends is offset_trimmed's.
     - Rows trim_reach_up and trim_reach_down at vdd = 2.8 (CI run), figures as in section 2.
   * - R4. The passive bridge's operating point converged only through the transient fallback.
     - low
     - The deck's own operating point, run only to read the temperature, is gone; the
       temperature comes from signoff's ``.temp``.
     - versus_passive (CI run): power_ratio 2.28 to 3.20; no transient operating point in its
       logs, and signoff printed no note on it.
   * - R5. At the bottom code the switch turns off late and sends charge back (0.106 nC a cycle
       at ff_hot).
     - medium
     - Turn-off comparator, then its node Z drawn short (four attempts, design notes). Not met
       at tt and ss_cold: listed with its best figures.
     - Row backflow_bottom_code, s = -4 (CI run): 0.38 nC at ff_hot, 1.60 at tt and 3.59 at
       ss_cold, against 0.005; s = 0 reads 0.0048 to 0.039 nC.
   * - R6. The reverse and quiescent rows rested in a state the product does not reach.
     - medium
     - Both benches start from the end-of-conduction states with VDD tied to VOUT, figures from
       transients; the blocking state is printed beside them, and the reverse row judges all
       three states.
     - quiescent (CI run): 131.3 nA in the first window and 117.7 nA after 5 s at tt, 117.5 nA
       blocking; reverse at 70 C, 3.3 V (CI run): 0.12 to 2.31 nA over the corners and the three
       rest states (2.31 nA at ff_hot with both switches blocking), settle_na at most 0.16 nA.
   * - R7. The sign bit's step is 1.1 mV, so a few diodes come out non-monotonic.
     - low
     - None needed: the procedure reads all eight codes and takes the one nearest 20 mV, and
       never assumes that the offset rises with s (design notes).
     - Yield runs: 12 reversed pairs in 3588 diode readings on 3c41f87 (least step -0.14 mV),
       none on 79ad582, every trimmed offset inside 12 to 28 mV; row trim_monotonic reports it
       in CI (least step 0.35 mV).

4. Findings of this landing
---------------------------

These were found while the active diode was drawn and the benches were moved to its
extraction. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - The Miller capacitor's bottom plate (metal 3) is on X, the first stage's high-impedance
       output, so its capacitance to the substrate loads X; the layout also adds 48 fF from G to
       X beside the capacitor.
     - low
     - None yet: the margins hold on the extraction. Writing the capacitor as X to G (top plate
       on X) would put the plate's substrate capacitance on G, which the second stage drives.
     - phase_margin on the extraction (CI run): 67.4 deg at worst for the diode alone.
   * - The switch has a guard ring tied to VSS but no n-well ring around it, so electrons that
       its drain injects into the substrate at each turn-on are not collected before they reach
       the op-amp's input array, 27 um away.
     - medium
     - None yet: the extraction does not model substrate injection, so no bench shows it. An
       n-well ring tied to VDD around the switch's ring is the usual cure.
     - Not run; no bench here can show it.
   * - The loop bench of the diode alone returns C_P to an ideal AC ground, where the macro has
       the PMOS switch's on-resistance in series; at 10 uA that bench reads up to 4.6 deg less
       than the macro's loop bench.
     - low
     - None needed: the difference is on the safe side.
     - Loop bench of the diode alone against the macro's at tt (sim runs, schematic): pm_deg
       within 0.7 deg, pm_10ua_deg 32.2 against 36.8 deg at s = +3, 1.8 V.
   * - The turn-off comparator, tripping at 0 V, fought the loop at the bottom code of low parts
       at 0 C: 6 of 1800 yield runs did not settle.
     - high
     - A seventh sense unit moves the trip point to about +5 mV (design notes); not wholly
       mended.
     - Trim bench at ss_cold, 30 samples, both supply ends (sim run, extracted): all settled;
       CI run: offset_trimmed as above. Second yield run: 1 of 1800 runs still not settled,
       a listed miss.
   * - The turn-off comparator's node Z was first drawn across the whole unit array and both
       load rows (96 fF), which slowed it tenfold against the schematic.
     - medium
     - Its devices grouped at one end of their rows: 39 fF.
     - Harvest at s = -4, tt (sim runs, extracted): 0.53 nC, then 0.12 nC a cycle.

5. Crossings
------------

Each block's shortest bench was run once at the crossings of the ranges, outside CI. The table
below gives the figures of the crossings run.

The crossings run covers five corners beyond the three of CI: ff_hot_low (ff, 70 C, 1.8 V,
resistors and capacitors low), ss_hot_low (ss, 70 C, 1.8 V, high), ff_cold_high (ff, 0 C,
3.3 V, low), ss_cold_rclow (ss, 0 C, 1.8 V, low) and ff_hot_rchigh (ff, 70 C, 3.3 V, high).
The loop and bias_start rows run at both supply ends at each corner, and the rectifier benches
make their own output.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ss_cold_rclow
     - ff_hot_rchigh
   * - efficiency_pct (6 Vpp, 95 kOhm)
     - 97.41
     - 97.39
     - 97.88
     - 97.80
     - 97.47
   * - efficiency_pct (50 kOhm / 4.5 Vpp)
     - 96.84 / 96.51
     - 96.62 / 96.41
     - 97.31 / 97.08
     - 97.06 / 96.88
     - 96.85 / 96.58
   * - chatter_count, every harvest run
     - 0
     - 0
     - 0
     - 0
     - 0
   * - qback_nc at s = -4 (row 0.005)
     - 0.0079
     - 0.073
     - 0.111
     - 0.264
     - 0.0055
   * - startup cycles_to_90 (6 / 4.5 Vpp)
     - 15.16 / 15.66
     - 15.62 / 16.16
     - 15.62 / 16.61
     - 15.67 / 17.16
     - 15.16 / 15.67
   * - pm_deg, least (1.8 / 3.3 V)
     - 71.2 / 68.8
     - 78.5 / 78.1
     - 72.3 / 70.6
     - 72.2 / 71.4
     - 78.9 / 77.7
   * - pm_10ua_deg, least (1.8 / 3.3 V)
     - 34.4 / 31.7
     - 41.1 / 39.5
     - 34.2 / 32.0
     - 33.8 / 32.3
     - 41.8 / 39.3
   * - iref_na (1.8 / 3.3 V)
     - 26.8 / 30.6
     - 20.9 / 24.0
     - 21.7 / 25.5
     - 22.3 / 26.3
     - 20.2 / 23.2
   * - switch_ron ron_ohm (1.8 V)
     - 136.5
     - 159.5
     - 108.6
     - 126.4
     - 136.5
   * - trim, nominal part: offset_untrimmed_mv
     - 23.30
     - 23.23
     - 18.98
     - 18.99
     - 23.21

Every binding row holds at every crossing; nothing had to be mended there. The backflow at the
bottom code missed its row at every crossing, ff_hot_rchigh included (0.0055 nC against
0.005), as at the CI corners (R5). The crossings were not rerun on the turn-off circuit of
section 9.

6. Trim yield
-------------

The trim bench was run with 300 mismatch samples at every corner and both supply ends. The
table below gives the yield run's figures.

The yield run was first made on commit 3c41f87, whose turn-off comparator had six sense
units. Six of its 1800 runs gave no value, all at ss_cold: the procedure found a reading in use
at s = -4 not settled (samples 25, 119, 133, 199 and 218 at 1.8 V, sample 13 at 3.3 V). Their
cause was the comparator, not the trim array (design notes), and a seventh sense unit mended
it. The run was then repeated on commit 79ad582, whose circuit is the CI run's. The table below
gives that second run's figures, read from its summary and from the figures that each run
printed; each run holds one mismatch sample of both diodes. The extracted netlist's device
order changed with the added unit, so the two runs drew different samples.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 22 12 18

   * - Corner, supply
     - Runs with a value
     - offset_mv after trim (12 to 28)
     - offset_untrimmed_mv, range (sigma)
     - Reversed code pairs
     - Least reach up / down (7)
   * - tt, 1.8 V
     - 300 of 300
     - 17.76 to 21.11
     - 15.04 to 25.36 (1.69)
     - 0 of 600
     - 7.86 / 8.87
   * - tt, 3.3 V
     - 300 of 300
     - 17.82 to 21.10
     - 15.09 to 25.27 (1.66)
     - 0 of 600
     - 7.86 / 8.87
   * - ss_cold, 1.8 V
     - 299 of 300
     - 16.24 to 19.49
     - 13.32 to 23.65 (1.69)
     - 0 of 598
     - 7.86 / 8.87
   * - ss_cold, 3.3 V
     - 300 of 300
     - 16.20 to 19.33
     - 13.36 to 23.54 (1.66)
     - 0 of 600
     - 7.86 / 8.87
   * - ff_hot, 1.8 V
     - 300 of 300
     - 20.26 to 24.09
     - 17.69 to 27.95 (1.68)
     - 0 of 600
     - 7.86 / 8.88
   * - ff_hot, 3.3 V
     - 300 of 300
     - 20.14 to 24.09
     - 17.73 to 27.87 (1.66)
     - 0 of 600
     - 7.86 / 8.88

No trimmed offset lies outside 12 to 28 mV, and the worst margin is 3.9 mV (24.09 mV at
ff_hot). The untrimmed sigma is 1.66 to 1.69 mV against the 3 mV budget. No code pair is
reversed in this run (least step 0.06 mV); the first run had 12 reversed pairs in 3588 diode
readings (least step -0.14 mV), and every one of those diodes was trimmed inside the window.

One run of the second yield gave no value: sample 280 at ss_cold, 1.8 V, whose ACN diode read
-6.830 then -7.607 mV at s = -4 in use, not settled. It is a listed miss, on the pending list.
The drain regulates there at about -7 mV, which puts the mended comparator's trip point within
reach of it in a sample some 3.5 sigma off; the code is one the procedure would not pick for
that part, but the procedure rightly refuses a part that rings at any code. The 30 samples of
CI all settle.

7. Findings of the model
------------------------

The efficiency model, its bench, the model sweep and the planted switch-width fault showed the
cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - The model bench stopped wherever the output settles below about 1 V (tt, 95 kOhm,
       3 Vpp: the reference has not started at 0.53 V), so the model had no figure for low
       amplitudes and loads.
     - medium
     - The model describes each path by its channel law from a DC drop run and its body diode,
       and the bench takes block figures below 1.8 V as measured (design notes, three
       attempts).
     - make model-sweep (commit 283776c, extracted): all 53 points gave figures, 51 within
       3 points; the two misses settle below the reference's start and are listed on the
       pending list.
   * - Below the control's range the switch's gate reaches VDD but R_on, measured with 10 mV
       across, is several times the drop that the switch shows in conduction, where its drain
       is the source and swings below ground (3.5 kOhm against about 1.1 kOhm at 0.83 V, tt).
     - medium
     - The model takes the NMOS path's law from the drop run over that run's currents and
       i R_on only above them.
     - make model-sweep: tt, 20 kOhm, 6 Vpp went from -8.95 to +2.73 points, ss_cold,
       20 kOhm, 6 Vpp from -29.22 to +0.12 points.
   * - A switch drawn a tenfold too narrow keeps the efficiency row (its drop stays below the
       row's loss budget) and only the R_on rows see it.
     - high
     - The planted fault switch_width_cut cuts both the schematic and the layout, and the row
       model_ron holds the R_on that the model takes at 200 Ohm.
     - CI run: switch_width_cut caught by model_ron, 1212 to 1267 Ohm; the transistors'
       efficiency fell only to 94.81 to 94.93 %, and the model followed within 0.35 points.
   * - The model reads 0.25 to 0.31 points high on the specification's bench at every corner:
       the turn-on, where the body diode conducts while the op-amp slews the gate up, is not
       in it.
     - low
     - None: the row allows 3 points.
     - CI run: model_agreement 0.25 to 0.31 points.
   * - The model bench's noise run puts the loop at its turn-off current (1 uA into C_P) at
       11 to 14 deg of phase margin near 1.7 kHz, below the 31.6 deg that the loop bench reads
       at 10 uA.
     - low
     - None: the turn-off is a large-signal event, and the harvest bench shows one clean
       turn-off a cycle (row chatter, 0 at every corner) and the backflow of s = 0 stays at
       0.0099 nC a cycle at tt.
     - Model bench, noise run (sim runs, schematic op-amp); harvest (CI run).
   * - The turn-off plot shows the gate falling through 0.5 V 55 us after the bridge current
       crosses zero, with up to 126 nA flowing back meanwhile.
     - low
     - None: the charge sent back, 0.0099 nC a cycle at tt, is 0.01 % of the 103 nC that a
       cycle delivers; the offset holds the drain near the turn-off point while the
       current is small, and the gate only drops as the drain passes it.
     - make plots: doc/turn_off.png (sim run of the harvest bench, tt, extracted).

8. Checks not made
------------------

The plan's block budgets that no bench meters on its own are listed here. The op-amp's DC
gain (60 dB) and the slew of G (5 us) are not measured alone; the phase_margin, chatter and
efficiency rows judge the loop they belong to. The switches' off leakage is not measured
apart from the reverse current, whose row holds the sum. The PMOS pair's drop comes from DC
runs of the first landing outside CI (13.6 mV at 94 uA, ss, 0 C, 1.8 V) and is inside the
efficiency row.

9. Review of the third landing
------------------------------

T1 to T13 come from a review of the drawn active diode, the model and the datasheet (commit
e026c49). The circuit findings are closed or listed here; the layout findings T6 to T10 and the
plan review of the whole macro drawn (P1 to P4) belong to the redraw of the cell and are open.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - T1. The switch turns off after the current's zero: at s = 0 the gate falls through
       0.5 V 55, 76 and 5 us late (tt, ss_cold, ff_hot), at s = -4 141, 196 and 85 us late,
       0.38 to 3.59 nC back a cycle.
     - high
     - A replica of the switch kicks the first stage once the current falls to about 1 uA;
       Miller capacitor 0.22 pF at s = -4 and -3 and 0.7 pF at the other codes; switch 45 um
       (four attempts, design notes).
     - Rows turnoff_lead (s = -4, 0, +3) and backflow (s = -4, -1, 0, +3) at every corner
       (turn-off CI run): lead 11.9 to 128.0 us (least at ss_cold, s = -4); 0.0014 to
       0.0045 nC back a cycle (most at ff_hot, where it is the switches' off leakage). 400 Hz (make records, commit 256aab4): the gate
       still lags at tt (24 us at s = 0) and ss_cold (55 us), 0.045 and 0.40 nC back against
       1.92 and 3.70 nC before; listed on the pending list.
   * - T2. Efficiency rises as backflow grows, so it hides a load-power loss at the bottom code.
     - medium
     - Load power held at three codes.
     - Row load_power_codes, at least 39 uW at s = -4, 0 and +3 (turn-off CI run): 39.29 to 40.05 uW (least at ff_hot,
       s = +3).
   * - T3. The comparator's trip point moves with the code (+5.9 to -2.7 mV).
     - medium
     - Z's reference is a mirror of six fixed M1-like units: k ln(7/6) at every code.
     - The backflow and chatter rows include s = -1 (turn-off CI run): chatter 0 at every
       code and corner.
   * - T4. The sense units' junctions carry most of the body-diode current.
     - medium
     - SNS feeds the sense units through 101 kOhm of res_high_po (about 1.1 mV of offset,
       trimmed out).
     - DC run of the extracted diode at tt: 54 % of 100 uA before, 1.4 % after. Startup bench
       (sim run, tt, commit 256aab4): sense_charge_pct 0.085 % at 6 Vpp, 0.14 % at 4.5 Vpp.
       Loop rows rerun (turn-off CI run): 53.65 deg at worst in the macro, and the diode
       alone's configuration passed.
   * - T5. bias_start passes a latched reference (962 nA would pass).
     - medium
     - Row reference_max, at most 40 nA: the law (3/4)(n/m) UT ln 4 / RS scaled from tt to
       70 C and the low resistor corner gives 32.2 nA, and 40 nA is a quarter above it.
     - Row reference_max (turn-off CI run): 16.8 to 30.6 nA.
   * - T6 to T10. The switch's current returns through the op-amp's ground track; no collector
       ring; REF beside SNS; the comparator off the centroid; pins inside the cell.
     - high to medium
     - The redraw of the cell, next.
     - Open. The devices that this landing adds are drawn in today's script; LVS and DRC pass
       and both faults of the diode's configuration fail as they should (turn-off CI run).
   * - T11. Below the control's range the gates still rise: at 3 Vpp, ss_cold, 7.9 nC back.
     - medium
     - The hold-off, built with U8 (section 10).
     - Harvest at 3 Vpp, every corner (make records, commit 256aab4, before the hold-off):
       9.96 nC at ss_cold (0.84 V, 64.3 %), 0.0126 nC at tt, 0.0024 nC at ff_hot, against
       0.00086, 0.0010 and 0.0034 nC at 4.5 Vpp. With the hold-off: section 10, U8.
   * - T12. No output limit: 4.27 V at 1 MOhm and 9 Vpp.
     - medium
     - The datasheet states the absolute maximum and its condition; a shunt limit is a later
       block.
     - Datasheet, section 4.
   * - T13. A 10 nF unbalanced terminal costs 4 to 5 points.
     - low
     - None: a parasitic of that size is not expected.
     - Recorded only.

The review also found statements of this record untrue, which are corrected here. The bottom
code's backflow row missed at ff_hot too (0.38 nC), not only at tt and ss_cold. The s = 0 figure
itself exceeded the 0.005 nC bound on the extraction, 0.0099 nC at tt and 0.039 nC at ss_cold.
The 3.59 nC at ss_cold was 3.5 % of the forward charge, not under 2 %. In the crossings table
the bottom code's 0.0055 nC at ff_hot_rchigh missed its row as well, so the backflow missed at
every crossing. The trim procedure then stopped at the first unsettled code, so the yield run's
miss could not be called a code that the procedure would not pick; it now treats an unsettled
code as unusable and goes on with the rest.

The yield run (make yield) was not rerun on the turn-off circuit of that landing (it was on the
circuit of the fourth landing's review, section 10): the CI run's 30 samples at every corner and
both supply ends all gave values (offset after trim 16.56 to 23.53 mV), and a
12-sample trim run at ff_hot gave every reading after the kick's hold was added. The listed
settling miss of the earlier yield run stays on the pending list with that reason.

The planted switch-width fault was caught by model_ron at tt and ss_cold; at ff_hot the model
bench's noise run, with the tenfold narrower switch, found no unity-gain crossing and the bench
exited before it printed ron_ohm, which signoff counts as an error, not a catch (U5, section 10,
which closes it).

10. Review of the fourth landing
--------------------------------

U1 to U11 come from a review of commit f96353e (the turn-off before the current's zero), P1 to
P4 from the review of the plan for the whole macro drawn. The runs named here are:

- *signoff run*: ``signoff run signoff/wakrect.toml`` on commit 9c1ed54 outside CI (26 min
  27 s on 8 cores, spec 1263 s); the figures are the extracted active diode's (capacitance
  only) with the PMOS pair and the reference as schematics. Every row was met except
  backflow_400hz; the run failed only on pending rows left to remove, which are removed.
- *CI run*: ``.ci/run`` on a clean clone of commit b4ce42c with ``../shared`` beside it and
  an empty HOME (22 min 44 s on 8 cores, exit 0). The diode's configuration ended SIGNOFF
  PASS; the macro's ended SIGNOFF OPEN with backflow_400hz its only open row, and its table
  equals the signoff run's figure for figure (same circuit; b4ce42c moves model_ron to the
  R_on block run and runs the configurations at once).
- *sim run*: ``signoff sim CONFIG BENCH`` on the circuit of commit 9c1ed54 (extracted), at
  the corners named.
- *records*: ``make records`` and ``make xnr-threshold`` on commit 9c1ed54.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - U1. A forced DC current can hold the kick's second state: with XNR's threshold 30 mV
       high at ff, 70 C, 3.3 V, in-use readings at -88.8 to -90.3 mV, settled.
     - high
     - The replica XNR (W 2.25 / L 0.75) reads the switch current at the switch's own drain
       voltage, its far end held near ground by a cascode; XNB of four units for half its
       sigma; the procedure rejects a reading above 50 mV.
     - ``make xnr-threshold`` (XNR's threshold -18.9 and +18.9 mV, 3 sigma, in both diodes,
       ff_hot and ss_cold, 1.8 and 3.3 V): all 32 readings of each of the 8 runs regulate,
       10.96 to 34.17 mV, settled within 0.003 mV. Trim rows at every corner (signoff run):
       no reading unusable as kicked. The trip's spread: design notes, "The kick's replica
       read the gate".
   * - U2. s = -2 falls 9.1 to 9.5 us after the drain's zero at ss_cold; the used codes were
       not held.
     - high
     - The replica's fix of U1.
     - Rows turnoff_lead_codes and backflow_codes on the turn-off bench at all eight codes,
       both supply ends, every corner (signoff run): leads 21.3 to 111.0 us, at most
       0.00021 nC. Harvest rows with s = -2 (turnoff_lead, backflow, chatter): 23.8 us at
       least, at most 0.0047 nC, no extra turn-on.
   * - U3. Under mismatch the turn-off was not shown: 0.067 and 0.0225 nC back in 20
       samples at ss, 0 C, s = -4.
     - high
     - The trim runs each diode's turn-off at its picked code in the same sample; the
       cascode's XNB of four units (design notes, "Turn-off at the trimmed code under
       mismatch").
     - Row backflow_trimmed, 30 samples, every corner, both supply ends (signoff run): 0.00034
       to 0.00067 nC. The lead (stretch row) is negative in 1 of 360 turn-offs, -1.42 us
       (ss_cold, 1.8 V, sample 16).
   * - U4. switch_ron misses once the wires' resistance is extracted (202.29 ohm at
       ff_hot); the diode's configuration extracted capacitance only.
     - high
     - The diode's configuration extracts resistance too; the redraw widens the tracks.
     - switch_ron on the resistance extraction (CI run, diode configuration): 193.01 to
       199.80 ohm (199.80 at ff_hot), met by 0.2 ohm since the cell grew; listed with the
       redraw on the pending list. Phase margin there: 54.14 deg at worst.
   * - U5. The model's planted fault gives no figure at ff_hot.
     - medium
     - The model bench prints each block figure as soon as its run is read; the row
       model_ron is judged on the model's R_on block run alone (bench model_ron, the same
       deck and reading).
     - switch_width_cut (sim run of the block bench on a patched copy): 826.2, 866.2 and
       828.3 ohm at tt, ss_cold and ff_hot against 200; unpatched 78.6, 76.8 and 84.2 ohm,
       as the full model bench prints. CI run: the fault is caught (faults 1 of 1, 8 s).
   * - U6. 400 Hz sends charge back: 0.042, 0.377 and 0.0039 nC at s = 0.
     - medium
     - Three attempts of its own (design notes, "Charge back at 400 Hz"), then the
       cascode's fix.
     - Row backflow_400hz at s = -4 and 0 (signoff run): 0.0019 to 0.0041 nC except
       ss_cold, s = 0: 0.0057 nC. Not met; on the pending list with its best figure.
   * - U7. The margin at 10 uA is 17.5 deg (ff_hot, 3.3 V, s = -3), not 20 to 40 deg as
       recorded.
     - medium
     - The record corrected; the turn-off rows cover every code.
     - Macro loop bench at 10 uA (sim run, every corner): 16.7 deg at ff_hot, 3.3 V, 18.5 deg
       at tt, 3.3 V, all at s = -3; the pending list says so. Harvest at s = -3 at every
       corner (records): see the design notes.
   * - U8. Below the control's range: 3 Vpp, ss_cold, 9.96 nC back; from 0 V at 3 Vpp two
       steady states; at 4.5 Vpp and 50 kOhm the output is 1.43 to 1.46 V and the gate falls
       after the zero.
     - medium
     - The hold-off (T11): below about 30 mV of VR the reference cuts both op-amps' bias,
       the pull-up draws through a PMOS on IB and G is held at VSS, so the body diodes
       rectify.
     - Harvest at 4.5 Vpp and 50 kOhm (signoff run): output 1.432 to 1.485 V, the gate
       ahead of the zero by 25.0 us at least. 3 Vpp harvest (records): 0.00077, 0.00071 and
       0.0024 nC (tt, ss_cold, ff_hot) against 0.00114, 0.00094 and 0.0035 nC at 4.5 Vpp,
       T11's test met. Start from 0 V at 3 Vpp, 60 cycles (records): 0.657 and 0.620 V at tt
       and ss_cold, as from the preset; at ff_hot 0.709 V against 0.959 V from the preset,
       two states on either side of the trip, both within the 4.5 Vpp charge back. The
       datasheet's operating conditions name these outputs.
   * - U9. The record: switch_ron "met" on capacitance only; headline and fault figures
       older than their run; pending reasons on old commits.
     - medium
     - The datasheet, README and pending list rewritten from the runs named here.
     - This record and the datasheet's figures name their runs.
   * - U10. The layout against the turn-off circuit: D through the op-amp's channels, Z at
       58.8 fF, the comparator's units off the centroid, XNR far from the switch, SNS a pin
       175 um from D.
     - medium
     - The redraw of the cell.
     - Open; on the pending list (active-diode-redraw).
   * - U11. A 10 nF unbalanced terminal sends back 17.6 nC a cycle.
     - low
     - None: a parasitic of that size is not expected.
     - Recorded only.
   * - P1. Spreading the comparator's units about the pair's centre crosses Z over the array.
     - high
     - One group, centred, loads and XNZ beside it, Z at most 40 fF.
     - Open; the redraw takes it.
   * - P2. A LEF that blocks only drawn shapes lets chip routes run over REF, Z and IB.
     - medium
     - The LEF blocks every metal over the macro (``lef write -hide``).
     - Open; the whole macro drawn takes it.
   * - P3. Sense units as body diodes.
     - medium
     - The SNS resistor (T4).
     - Built: 101 kOhm of res_high_po. Start-up bench (signoff run): sense_charge_pct at most
       0.87 % (ss_cold, 4.5 Vpp). Its drawing stays with the redraw.
   * - P4. A collector ring on VDD and wells near the switch.
     - medium
     - The collector on VSS by its own line; VOUT and VDD wells 50 um from switch drains.
     - Open; the redraw takes it.

The yield run (``make yield`` on the circuit of commit 79e9615, extracted, after the CI run):
300 samples at every corner and both supply ends, 1800 runs, every one with its figures. Its
misses, each with its sample, are listed on the pending list (trim-yield-turnoff):

- offset_trimmed: 3600 values, 15.90 to 24.19 mV, none outside 12 to 28 mV; before trim 8 of
  1800 lie outside (14.81 to 28.50 mV).
- backflow_trimmed: 1 of 3600 above 0.005 nC, 0.0117 nC at ss_cold, 1.8 V, sample 116, the
  gate 26.3 us after the drain's zero; every other turn-off sends back 0.00033 to 0.00093 nC.
- turnoff_lead_trimmed (stretch): 31 of 3600 negative, all at ss_cold, -26.3 to -0.18 us.
- trim_monotonic (stretch): negative in sample 257 alone, at every corner, -0.029 mV at worst.
- Readings left out by the procedure, not settled, no kicked state among them: ACN at s = -4
  of sample 149 at tt, ACN at s = -3 of sample 149 at ff_hot (-78.5 mV at three quarters of its
  step, -1.3 mV at its end) and ACP at s = -4 of sample 28 at ff_hot. Each part trims from its
  other codes.

