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

- *CI run*: ``.ci/run`` on a clean clone of commit @CI_COMMIT@ with ``../shared`` beside it and
  an empty HOME (@CI_TIME@ on 8 cores). Its figures use the extracted active diode
  (capacitance only) with the PMOS pair and the reference as schematics.
- *sim run*: ``signoff sim signoff/wakrect.toml BENCH --corner C``, one bench outside CI. Each
  says whether the active diode was its schematic or its extraction.
- *crossings run*: ``make crossings`` (commit 3c41f87, extracted), the corners of
  ``records/crossings.toml``.
- *yield run*: ``make yield`` (commit 3c41f87, extracted), 300 samples at every corner and
  both supply ends.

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
     - Trim bench, nominal part, tt (sim run, extracted): 11.31, 14.44, 17.33, 20.02, 21.16,
       24.28, 27.17, 29.87 mV at 35 C for s = -4 to +3.
   * - DR2. Codes with a tiny or negative offset cannot regulate at 50 uA.
     - high
     - Every code 10 to 32 mV, s = 0 hard-wired; switch R_on at most 200 ohm.
     - The offsets above; loop bench at all 8 codes (CI run): pm_deg @PM_RANGE@; switch_ron
       (CI run): @RON@.
   * - DR3. Efficiency read high while the output drifted.
     - medium
     - Numerator is the energy into C_L and R_L; preset from the charge balance; no efficiency
       when the drift exceeds 2 mV.
     - ``make records``, preset moved by +0.1 and -0.1 V at tt (schematic, first landing):
       97.75% as in the normal run, and no efficiency printed (drift 3.51 mV).
   * - DR4. Start-up could stall in the passive phase and the bench would pass it.
     - high
     - The startup bench's target is a preset copy's final output; a copy that never reaches
       90% prints nothing.
     - startup at every corner (CI run): @SU6@ cycles. The low-amplitude case is R1.
   * - DR5. The reverse bench would measure the sense current displaced through C_P.
     - medium
     - 6 s source-free transients, the last second averaged, no figure while C_P still
       displaces more than 0.2 nA.
     - reverse (CI run): @REV@.
   * - DR6. Loop margin falls at 10 uA, near turn-off.
     - medium
     - pm_10ua_deg and chatter_count printed; see R2.
     - See R2.
   * - DR7. The trimmed offset had 1.4 mV of margin at 70 C.
     - medium
     - Untrimmed sigma at most 3 mV; trim at 35 C.
     - offset_trimmed, 30 samples, 3 corners, both supply ends (CI run): @OFFT@; the yield run
       below.
   * - DR8. CI time of the trim runs.
     - low
     - One ngspice run a trim sample; every rectifier copy preset near its steady state.
     - ``.ci/run`` prints its wall time: @CI_TIME@.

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
     - Rows trim_reach_up and trim_reach_down (CI run): up @RUP@, down @RDOWN@.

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
     - Turn-off comparator in the op-amp (node Z, pull-down XNZ), tripping where SNS crosses
       0 V (design notes).
     - Row startup_4v5 at every corner (CI run): @SU45@ cycles.
   * - R2. pm_10ua_deg reads 30.7 deg at worst, so G could ring at turn-off.
     - medium
     - Three attempts, none kept: a larger Cc lifted the margin but slowed the turn-off into
       chatter (design notes). Listed on the pending list.
     - pm_10ua_deg (CI run): @PM10@. Row chatter (CI run): @CHAT@; one turn-off a cycle.
   * - R3. The trim-reach rows repeated the 2.8 V reading at both supply ends.
     - low
     - The reach belongs to the test condition, so the rows are judged at 2.8 V alone; the
       offset at both supply ends is offset_trimmed's.
     - Rows trim_reach_up and trim_reach_down at vdd = 2.8 (CI run), figures as in section 2.
   * - R4. The passive bridge's operating point converged only through the transient
       fallback.
     - low
     - The deck's own operating point, run only to read the temperature, is gone; the
       temperature comes from signoff's ``.temp``.
     - versus_passive (CI run): @PR@; @R4NOTE@
   * - R5. At the bottom code the switch turns off late and sends charge back (0.106 nC a
       cycle at ff_hot).
     - medium
     - Turn-off comparator, then its node Z drawn short (four attempts, design notes). Not met
       at tt and ss_cold: listed with its best figures.
     - Row backflow_bottom_code, s = -4 (CI run): @QB@.
   * - R6. The reverse and quiescent rows rested in a state the product does not reach.
     - medium
     - Both benches start from the end-of-conduction states with VDD tied to VOUT, figures
       from transients; the blocking state is printed beside them, and the reverse row judges
       all three states.
     - quiescent (CI run): @IQ@; reverse at 70 C, 3.3 V (CI run): @REV@.
   * - R7. The sign bit's step is 1.1 mV, so a few diodes come out non-monotonic.
     - low
     - None needed: the procedure reads all eight codes and takes the one nearest 20 mV, and
       never assumes that the offset rises with s (design notes).
     - Yield run: step_min_mv @STEPMIN@.

4. Crossings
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
bottom code misses its row at every crossing but ff_hot_rchigh, as at the CI corners (R5), and
is on the pending list.

5. Trim yield
-------------

The trim bench was run with 300 mismatch samples at every corner and both supply ends. The
table below gives the yield run's figures.

@YIELD@

6. Checks not made
------------------

The plan's block budgets that no bench meters on its own are listed here. The op-amp's DC
gain (60 dB) and the slew of G (5 us) are not measured alone; the phase_margin, chatter and
efficiency rows judge the loop they belong to. The switches' off leakage is not measured
apart from the reverse current, whose row holds the sum. The PMOS pair's drop comes from DC
runs of the first landing outside CI (13.6 mV at 94 uA, ss, 0 C, 1.8 V) and is inside the
efficiency row.
