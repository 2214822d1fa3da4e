.. ==========================================================================
.. design_review.rst  findings against the brimreg plan
.. ==========================================================================

==========================
brimreg design review
==========================

1. Scope
========

The plan was read by reviewers who had no part in it and had only the
specification and the plan. They worked concrete cases by hand at the worst
corner and reported only faults they could show. Nothing was simulated in
the review itself. Each finding below is fixed in the plan the design was
built from, and the last column names the bench or row that now covers it.

2. First review
===============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - slow_cold, 1.55 to 1.62 V in, 10 mA. A pass device sized from its
       deep-triode resistance sits at the edge of saturation at dropout and
       carries only 4.5 to 6 mA.
     - Pass device sized for its current at the dropout point with the kit
       model: 2.5 mm at L = 0.45 um carries 10 mA at a 0.5 V gate.
     - dropout row at slow_cold; pass_dropout bench and its project row
   * - DR2
     - serious
     - fast_hot, high range, 50 uA. The divider's source resistance and the
       input pair's gate capacitance form a pole near 3 to 4 MHz that costs
       15 to 20 degrees.
     - Divider lowered to 150 kohm, and a cap_cmim across the upper string
       keeps the feedback factor flat.
     - phase_margin row at fast_hot, full_load 0
   * - DR3
     - serious
     - slow_cold, 1.62 V, 50 uA. A VIN-driven transmission gate with the
       gate net near 0.8 V conducts only in weak inversion, putting each
       switched segment's gate corner near the UGF.
     - Segment switches sized from their subthreshold conductance at
       slow_cold. Amplifier legs switched in series at their rail ends.
     - phase_margin row at slow_cold, full_load 0; crossing run at ss,
       -40 C, 1.62 V with bcs passives (not run yet)
   * - DR4
     - serious
     - slow_cold, 10 mA, 10 kHz. A fixed tail leaves about 37 dB of loop
       gain, so PSRR lands between 34.5 and 35.7 dB.
     - Adaptive tail: the pass device's 1/1000 replica adds to the tail and
       both folding sinks.
     - psrr_10k row at slow_cold; the psrr bench prints the UGF at 10 mA
   * - DR5
     - serious
     - typical, 1 mA, RANGE falls. Segment 0 alone needs 0.35 V more gate
       drive, so the output drops about 0.36 V while the slow low-range tail
       recovers.
     - Amplifier legs switch up before the segments connect and down after
       they disconnect, with segment edges of a few microseconds.
     - range_change bench and its project row of 36 mV
   * - DR6
     - minor
     - 10 us ramp. A weak pull-up cannot hold the gate against the Miller
       capacitor's displacement current, so the output follows VIN and
       overshoots.
     - Gate pull-up of at least 3 uA, released by a replica of the tail.
     - startup row in both ranges; the startup bench prints the overshoot
   * - DR7
     - minor
     - Any corner, 50 uA. With Rz of 1 to 2 kohm the nulling zero lies at
       8 MHz or above.
     - Rz of 2.5 to 3 kohm, and no phase counted from the zero at minimum
       load.
     - phase_margin row
   * - DR8
     - minor
     - fast_hot, 76 uA. At an inversion coefficient near 0.3, gm2 is about
       1.2 mS, so p2 is lower than the weak-inversion estimate.
     - Bleed raised to 36 uA, p2 taken from the inversion coefficient.
     - phase_margin row at fast_hot
   * - DR9
     - minor
     - Any case. The PMOS pass stage inverts, so fb must drive the
       non-inverting input, and a probe on the inverting input breaks only
       the reference path.
     - fb on the non-inverting input, Tian's probe between the divider tap
       and that input.
     - loop bench
   * - DR10
     - minor
     - slow_cold, 1 to 10 mA in 1 us. The PTAT tail is lowest there, so the
       undershoot is about 120 mV rather than the typical estimate.
     - Budget taken at slow_cold, with the adaptive tail raising the slew
       during the ramp.
     - undershoot row at slow_cold
   * - DR11
     - minor
     - The accuracy row binds with 3 sigma of mismatch at every corner, but
       mismatch ran at typical only.
     - 30 fixed-seed samples at each of the three corners.
     - vout_low_mismatch and vout_high_mismatch rows

3. Second review
================

A second reading of the plan found the two cases below. They are recorded
here in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR12
     - serious
     - Low range at 1 mA, RANGE rises and the SoC draws 10 mA at once. With
       slow segment edges only segment 0 conducts at first, so the output
       capacitor discharges within tens of nanoseconds.
     - The pin table gives the time from RANGE rising until more than 1 mA
       may be drawn (20 us). The range_change bench steps the load to
       10 mA at that time.
     - step_after_range project row, every corner
   * - DR13
     - serious
     - 300 pF of island decoupling on VOUT, high range, 50 uA, fast_hot.
       The output pole falls to about 0.4 MHz and the margin to about
       35 degrees, while the ideal-load phase_margin row still passes.
     - The pin table gives the largest external capacitance on VOUT
       (300 pF). The compensation is checked at 50 uA and full load, in
       both ranges, with none and with that maximum. The first cut keeps
       54 degrees with 300 pF at fast_hot and 50 uA, because its UGF at
       minimum load is lower than the plan's.
     - phase_margin row (none) and phase_margin_island project row (300 pF)
