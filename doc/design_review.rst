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

4. Review of the first cut
==========================

The waveforms of the first cut's CI run were read at every corner, and the
plan was read again against them. The findings are listed in the following
table in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR14
     - serious
     - 1 mA, RANGE edges, every corner. A fast hand-over dipped the output
       to 1.00 V at typical. A slow one still bunches about 5 pC into 2 us,
       because all nine segment gates cross the same 0.4 V of switch drive,
       and pull-ups that overlap their transmission gates add microamps of
       crowbar current. At about 20 mV per microamp into the gate net
       (60 mV on the low range's legs) the output moves 30 to 60 mV.
     - Segments 1 to 9 share one gate net, which joins the gate net
       through a soft path at once and through a hard transmission gate
       ramped on about 11 us later, and leaves it on a 0.05 uA pull-up. The
       amplifier legs switch with fast complementary edges, the bleed on
       its own slewed gate, and the tail is boosted until the hard gate is
       on or the legs have dropped. One bias-timed capacitor paces it all
       within 20 us. The plan's segment-by-segment sequencer was built
       and removed (design notes, sections 5.8 and 5.9).
     - range_change and step_after_range project rows, both edges, 50 uA and
       1 mA, every corner
   * - DR15
     - serious
     - Supply ramps and dips, every corner. When the pair ran out of
       headroom the first cut pulled the gate to ground. A re-ramp after a
       1 us dip overshot by 159 mV at fast_hot, and a slow input ramp took
       the output to 1.40 V at typical. A live amplifier saturated in a dip
       to 1.2 V needs 0.7 to 1.5 us to lift the gate 0.4 V when the input
       returns at 0.2 V/us, so the output reaches 1.34 V or more.
     - The dead amplifier leaves the gate at VIN. The loop keeps control
       down to the dropout point (about 1.54 V at slow_cold). A fast
       over-voltage path biased at 1 uA or less pulls the gate up with a
       few hundred microamps when fb exceeds ref by about 10 mV.
     - startup_overshoot project row (60 mV) and the supply_ramp bench and
       row (1.236 V), every corner, both ranges
   * - DR16
     - serious
     - Model against transistors at 10 mA. A model with one gm1 and no
       sense path predicts a 50 uA UGF of 0.43 to 0.58 MHz against 0.83 to
       0.95 MHz, an error of 30 to 55 %. Taking gm1 at 10 mA passes only by
       construction and slews twice too fast at 1 mA.
     - The model's tail current is It0(RANGE) plus k times the pass
       current, setting both gm1 and the slew. k comes from block runs at
       50 uA, 1 mA and 10 mA with the replica driving the sense port, and
       C1 and the fb capacitances are measured.
     - model_agreement row at every corner (with the model, still pending)
   * - DR17
     - medium
     - Drawing the Miller network. The kit's Magic generator clamps
       cap_cmim to 30 um without a message, so four 48 um units become
       5.5 pF. LVS fails, or, if the schematic follows, the UGF rises to
       1.45 MHz where p2 sits near 1 MHz.
     - Twelve units of at most 30 um in a 3 by 4 array. Every layout
       script reads back each device's size and stops if the generator
       changed it.
     - LVS of miller_network and phase_margin on the extracted core
   * - DR18
     - minor
     - LU.b on a drawn block. The kit's own check flags only N+ areas that
       touch no tap region, so an NMOS row over about 38 um wide inside one
       tie ring passes it while breaking the rule.
     - The project's rule script removes the taps grown by 20 um from the
       N+ area outside wells and requires nothing to remain.
     - measure/layout_rules.py with its tests, and the planted missing tie
   * - DR19
     - minor
     - slow_cold, 50 uA to 1 mA. The gate net sits between 0.72 and 0.85 V,
       between the thresholds of the segment switch's two halves, so each
       switch gives about 10 uS and the segment corner is near 2 MHz, which
       costs about 10 degrees.
     - None needed against 78 degrees of margin. It is watched whenever the
       compensation is retuned.
     - phase_margin row at slow_cold, full_load 0

5. Review of the signed-off design
==================================

The CI run of commit e57405e was read again with a set of cases that the
benches of that time did not contain: load releases to minimum load, steps
up from minimum load and input steps, all with 1 us edges, on the same
extracted core at the three corners. The drawn amplifier was read from its
script, its GDS and its extracted netlist. The findings are listed in the
following table in the project's words. The revised plan was then read by
one more reviewer, whose findings DR29 to DR34 follow in the same table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR20
     - serious
     - 10 mA to 50 uA in the high range and 1 mA to 50 uA in the low
       range. The output peaked at 1.280 to 1.312 V and then fell to
       1.013 to 1.054 V, because the over-voltage comparator let go
       0.43 us after fb had returned while only the minimum current
       drained the output.
     - The latching comparator is gone. An enable past a dead zone gates
       a path whose current follows the output's rising slope, so it stops
       as soon as the output stops rising (design notes, section 11).
     - release_overshoot and release_lowest project rows, both ranges,
       every corner
   * - DR21
     - serious
     - 50 uA to 10 mA in 1 us, high range. Undershoot of 154 to 179 mV
       against the 150 mV allowed from 1 mA, with the tail at its base
       value when the step starts.
     - A one-sided path that sinks gate current in proportion to the
       output's falling slope, off at rest and on no bias line of the
       tail or its replica.
     - step_from_minimum project row, both ranges, every corner
   * - DR22
     - serious
     - 1.62 to 1.98 V and back in 1 us at 10 mA moved the output by +55
       and -80 mV. No bench stepped the input.
     - A feed-forward capacitor from VIN into the falling path, and the
       rising path on the output's slope. Still short of the 36 mV budget
       after three attempts (design notes, section 11.4).
     - line_step bench and project row, open in signoff/pending with its
       best figure; psrr_100k
   * - DR23
     - serious
     - fb ran beside the gate trunk for about 395 um, 20.4 fF from gate to
       fb and 228 fF on fb.
     - fb and ref reach the pair down a shielded channel of their own and
       end there, far from the gate trunk.
     - phase_margin and phase_margin_island on the extracted core; the
       capacitance table of design notes, section 6.7
   * - DR24
     - medium
     - fold_l and fold_r ran 236 um side by side, 438 and 424 fF.
     - The pair's rows are the last PMOS rows and the cascode row the
       first NMOS row.
     - phase_margin on the extracted core; section 6.7
   * - DR25
     - medium
     - The fold trunks passed over one unit of M2 and none of M1, and the
       pair's n-well had no junction in the extracted netlist.
     - The pair stands clear of the trunk field. The kit's extraction
       draws no well junction at all, which stands in signoff/pending as
       a tool row.
     - vout mismatch rows; section 6.7
   * - DR26
     - medium
     - Single cuts at every landing, rings joined at one end, no end
       dummies on the bias mirror and its 1:8 row.
     - Multi-cut landings, ring rails cut down along their length, end
       dummies, and a substrate tie ring around the Miller network's Rz.
     - make rules, LVS of the three drawn blocks, vout mismatch rows
   * - DR27
     - medium
     - The model gave about a quarter of the transistors' overshoot on a
       release.
     - The model carries the enable and both slope paths with parameters
       measured at the corner.
     - model_steps project row, every corner
   * - DR28
     - serious
     - The metal of the power path reaches no bench.
     - A 1.0 ohm budget measured from the drawn geometry.
     - power_path bench, with the drawing of the power path (later work)
   * - DR29
     - serious
     - A capacitor from the output into the tail mirror cuts the tail and
       the start-up replica on every rising output.
     - No path touches the tail or its replica's bias line. The falling
       path acts on the gate net only and is off for a rising output.
     - startup and startup_overshoot at every corner
   * - DR30
     - serious
     - A capacitor from VIN to the gate carries nothing below the output
       pole.
     - The VIN capacitor drives a diode node whose mirrored current sinks
       gate current, which is the feed-forward current the gate needs.
     - line_step; psrr_100k; phase_margin_island
   * - DR31
     - serious
     - The input-step budget was taken at 10 mA, its mildest case.
     - The line_step row covers 50 uA and full load in both ranges.
     - line_step row, every case
   * - DR32
     - serious
     - A power path sized by current density alone gives about 12 ohm.
     - Straps and vias sized from the 1.0 ohm budget.
     - power_path bench (later work, with DR28)
   * - DR33
     - serious
     - Drawn range buffer and pass device lose their 5 fF loads.
     - Each load the circuit needs becomes a kit device.
     - regulation and range_change on the extracted blocks (later work)
   * - DR34
     - medium
     - A proportional over-voltage path adds to gm1 while it acts.
     - The new paths carry current only while the output moves, and the
       enable alone has no path to the gate. The loop is measured with fb
       held 20 mV above ref, with and without 300 pF, at 50 uA in both
       ranges.
     - phase_margin_fast project row, every corner
   * - DR35
     - serious
     - RANGE rising, 50 uA. Aux on the soft path alone leaves 21 to 44
       degrees, negative with 300 pF.
     - None yet. Seven attempts are recorded, design notes 12.2.
     - phase_margin_handover, range_change with 300 pF (pending)
   * - DR36
     - medium
     - The gate pull-up lets go at 1.542 V at ss and -40 C, so dropout
       reads 354 to 362 mV when settled.
     - Release keeper split, 0.5 uA and 0.33 uA of hysteresis.
     - dropout, dropout_settled and dropout_rise rows, every corner
   * - DR37
     - medium
     - ff, -40 C, 1.98 V, 300 pF. The rising slope path conducts at rest,
       42.1 degrees.
     - None yet. Three attempts are recorded, design notes 13.3.
     - phase_margin_island_cold_high_input (pending)
