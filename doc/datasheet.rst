.. ==========================================================================
.. datasheet.rst  brimreg capless LDO datasheet
.. ==========================================================================

=================
brimreg datasheet
=================

1. Description
==============

brimreg is a capless, low-noise 1.2 V LDO hard block on IHP SG13G2 for the
PLL and clock-data-recovery islands of an optical-link transceiver. It
regulates 1.2 V from an input of 1.62 to 1.98 V over -40 to 105 C, with
100 pF of on-chip MIM capacitance on the output and no external capacitor.
Its main figure is the integrated output noise from 10 Hz to 100 kHz.

A PMOS-input folded-cascode error amplifier drives the gate of a segmented
sg13_hv PMOS pass device, and the loop is closed through an rppd divider
with a feedback factor of 0.5 against the 0.6 V reference on VREF. The
loop is Miller compensated from the output to the pass-device gate through
a cap_cmim capacitor and an rsil nulling resistor, which takes the place of
a nanofarad output capacitor. A 1/1000 replica of the pass current adds to
the amplifier's tail, so the loop bandwidth and the PSRR rise with the
load while the margin at minimum load is kept.

RANGE selects a 10 mA or a 1 mA range. In the low range the amplifier runs
on smaller currents and nine of the ten pass segments are disconnected, so
the quiescent current follows the range. The range buffer carries out each
RANGE change as a timed hand-over. Segments 1 to 9 share one gate net,
which is first joined to the main gate net through a weak path and, about
12 us after RANGE rises, through a strong transmission gate, while the
amplifier's tail is boosted. No switch sits in the load current path.

The block diagram below shows the seven leaf blocks and the five pins.

::

   VIN ----+--------------------+--------------------------+
           |                    |                          |
   +-------+--------+  ibias  +-+---------------+  gate  +-+-----------+
   | bias_reference |-------->| error_amplifier |---+--->| pass_device |--+--> VOUT
   +----------------+         +--+-----+------+-+   |    +---+---------+  |
                                 ^     ^      ^     |        |            |
   VREF -------------------------+     |      +-----|--------+            |
                              ref   fb |    sense   |                     |
                                       |            +--- miller_network --+
                                       +---------------- feedback_divider -+
                                                         output_capacitor -+
                                                                          |
   RANGE ---> +--------------+ --> legs, boost to error_amplifier         |
              | range_buffer | --> segments, bleed to pass_device         |
              +--------------+ <-- VOUT ----------------------------------+

VSS is the ground of every block.

The leaf blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - Block
     - Contents
   * - bias_reference
     - self-biased beta multiplier in weak inversion with an rppd resistor
       and a start-up branch, one current sunk from and one sourced into
       the amplifier
   * - error_amplifier
     - PMOS-input folded cascode with fb on the non-inverting input, an
       adaptive tail fed by the sense current, range and boost legs, a gate
       pull-up that holds the pass device off until the tail conducts, and
       two slope paths: one lifts the gate while the output rises and fb
       is above ref, the other pulls it down while the output or the input
       falls in the high range
   * - pass_device
     - ten sg13_hv PMOS segments of 250 um at L = 0.45 um, segment 0
       always on, the 1/1000 sense replica and the minimum-load bleed of the
       high range
   * - feedback_divider
     - two interleaved rppd strings of unit resistors with end dummies and
       a cap_cmim across the upper string
   * - miller_network
     - twelve cap_cmim units (Cc) in series with two rsil strips (Rz)
   * - output_capacitor
     - 100 pF of cap_cmim
   * - range_buffer
     - VIN-level controls of the range hand-over: amplifier legs, tail
       boost, segment gate paths, segment pull-up and bleed switch

2. Pins and conditions of use
=============================

The block has five pins, which are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 46

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - input supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 1.2 V
     - regulated output, 50 uA to 10 mA (RANGE high) or 1 mA (RANGE low)
   * - VREF
     - input
     - 0.6 V
     - reference, driven through 1 kohm
   * - RANGE
     - input
     - CMOS, referred to VIN
     - high selects the 10 mA range

RANGE is a VIN-domain logic input, so the SoC must drive it from a
VIN-domain register or level shifter. The block has no other logic, no
clock and no enable pin. The conditions of use in the following table
belong to the pin table.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Condition
     - Limit
   * - Load on VOUT
     - at least 50 uA, guaranteed by the SoC
   * - Load before RANGE falls
     - at most 1 mA, the low range's rating
   * - Wait from RANGE rising until more than 1 mA is drawn
     - at least 20 us
   * - External capacitance on VOUT (island decoupling)
     - at most 300 pF

3. Electrical characteristics
=============================

Every figure comes from the sign-off run named below, with ngspice on the
kit's models at three corners and with 30 fixed-seed mismatch samples at
each corner for the accuracy rows. The error amplifier, bias reference and
Miller network are simulated from their capacitance-extracted layouts, and
the pass device, divider, output capacitor and range buffer from their
schematics with estimated wire loads. The View column states this for each
row as read from the run. The limits are the specification's, together with
the project's own rows for the range hand-over, the supply ramps, the pass
device at dropout and the island decoupling. Stretch rows are printed and
gate nothing.

.. include:: datasheet_characteristics.rst

The test conditions common to the benches are as follows. VIN is the
corner supply through 0.5 ohm, and VREF is 0.6 V through 1 kohm. Loads are
current sinks that fold back below about 0.1 V, except in the start-up
bench, where a resistor sets the load. RANGE is driven through 1 kohm, and
its edges in the range_change bench take 10 ns. Every operating point is
reached by a 40 us power-up with the supplies ramped over 10 us. The
dropout bench finds the knee with a fall at 5 mV/us and then falls through
a 45 mV window around it at 60 and at 30 uV/us. The dropout is read on the
slower fall, and the two readings must agree within 1 mV.

Three corners that cross the specification's ranges are run outside CI:
slow_cold_bcs (ss, -40 C, 1.62 V, bcs passives), fast_hot_low (ff, 105 C,
1.62 V) and slow_hot_low (ss, 105 C, 1.62 V). ``make crossings`` runs the
regulate, bias_startup, pass_dropout, loop, startup and range_change
benches there, and on commit e57405e every row of these benches held. The
worst range_change was 25.03 mV and the worst start-up 16.82 us, both at
slow_hot_low (brimreg design notes, section 7). The other benches are not
part of ``make crossings``. On commit 5b33b1e the dropout bench was run at
slow_cold_bcs, where the dropout at 10 mA held (338.6 mV), and the
load_release bench at slow_hot_low, where step_from_minimum fails
(173.6 mV against 150 mV) and release_overshoot fails too (115.4 mV
against 90 mV).

4. Typical curves
=================

The curves below are drawn from the data files of a sign-off run, and
each caption names that run and the view. The loop gain is measured with
Tian's probe between the divider tap and the amplifier's non-inverting
input, and the phase margin in each legend is the one the loop bench
reports.

.. include:: datasheet_curves.rst

5. Layout of the core
=====================

The error amplifier, bias reference and Miller network are drawn in Magic
on the kit's device generators. The pass device, divider, output capacitor
and range buffer are not drawn yet. The sizes of the drawn blocks, read
from the bounding boxes of the GDS that ``make layout`` writes, are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14

   * - Block
     - Width (um)
     - Height (um)
     - Area (mm2)
   * - error_amplifier
     - 207.5
     - 434.0
     - 0.090
   * - bias_reference
     - 216.8
     - 72.6
     - 0.016
   * - miller_network
     - 111.8
     - 119.2
     - 0.013

The input pair is common-centroid with dummy fingers, the mirrors and sinks
are interdigitated with dummies, the rppd strips are unit strips with
dummies, and the Miller capacitor is a 3 by 4 array of cap_cmim units of at
most 30 um. In the error amplifier the input pair, the enable's input
pair and the release device stand beside the trunk field, so that no trunk
runs over them, and fb and ref come down a channel of their own on either
side of a ground shield. The tie rings of the amplifier and the bias
reference carry rails that are cut down to them along their length, every
landing has two or more cuts, and a substrate tie ring on the Miller
network's vss pin surrounds Rz. The sign-off configuration of each block
requires zero errors in the kit's DRC deck and an LVS match against its
schematic, and all three ended SIGNOFF PASS in the CI run of commit
5b33b1e.

.. figure:: layout_error_amplifier.png

   Error amplifier.

.. figure:: layout_bias_reference.png

   Bias reference.

.. figure:: layout_miller_network.png

   Miller network.

6. Model and agreement
======================

The Verilog-A model (``model/brimreg.va``, compiled with OpenVAF) describes
the loop by its equations. The error amplifier is a transconductance gm1
into R1 and C1, with a tail It = It0(RANGE) + k Isense that sets gm1, R1
and the slew limit of both directions, an over-voltage enable, and the two
slope paths, each a gain on the output's slope past a dead zone with its own
limit and lag. The rising path's lag falls as its current grows, as a diode
node's does. The pass
device is one EKV law per segment with its output conductance and gate
capacitances, and RANGE sets the number of segments and the tail through
the hand-over time of the range buffer. The Miller network, the divider
with its fb capacitances, the output capacitor and the bleed complete it.
The model is continuous in time only.

Every parameter is measured at each corner by block simulations of the same
netlists, with the drawn core extracted, in the sign-off's model bench. The
bench then reads the loop's unity-gain frequency at 10 mA in the high range
through Tian's probe at the same position on the model and on the
transistors. The row model_agreement bounds the difference at 20 %. The
bench also runs the 1 to 10 mA step and back and the 10 mA to 50 uA release
on both, and the row model_steps bounds each difference at 20 % of the
transistors' figure or 10 mV, whichever is larger. The
tables below come from ``make model``, which runs the model bench and the
load_step bench at the three corners and then replays the long records on
each corner's parameters.

.. include:: datasheet_model.rst

.. figure:: plots/long_record.png

   Long load-step record on the model. Left, the share of time that the
   output spends at each level over the whole record at each corner.
   Right, an excerpt at typical with the load.

On the 1 to 10 mA step the model undershoots by 58.7 to 74.2 mV against
66.8 to 75.7 mV on the transistors, and on the return it overshoots by 45.8
to 55.9 mV against 53.1 to 55.8 mV (make model on c7b7873). The row
model_steps read 0.49, 0.61 and 0.76 at typical, slow_cold and fast_hot
in the CI run of commit 5b33b1e. Its largest term is the overshoot on the
return to 1 mA at fast_hot, 45.9 mV on the model against 54.1 mV. The
model's falling path answers short falls a little early, because it lacks
the charging of that path's mirror node.

7. Logic
========

brimreg contains no synthesisable logic. RANGE drives the transistor-level
range buffer, and there is no clock or register, so there is no Icarus
reset test, OpenROAD flow or logic fault.

8. Open items
=============

In the CI run of commit 5b33b1e, brimreg ended SIGNOFF OPEN and each drawn
block SIGNOFF PASS. The items still open in ``signoff/pending`` are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 58

   * - Item
     - State
   * - standby range
     - the third, sub-milliamp standby range is later work and is not
       built
   * - line_step
     - missed after three recorded attempts (brimreg design notes,
       section 11.4). The worst case is a falling input at 50 uA in the
       low range, 231.8 mV at slow_cold against 36 mV, and the high range
       gives 51.9 to 73.7 mV. An input slew limit of 0.05 V/us is proposed
       for the pin table.
   * - RANGE hand-over
     - phase_margin_handover, range_change with 300 pF and the rows at ss,
       -40 C, 1.98 V are missed (brimreg design notes, section 12). While
       the hard switch is open, aux hangs on the gate net through the soft
       path alone, which leaves -14.6 to 8.7 degrees with 300 pF and up to
       58.2 mV of ringing at RANGE rising. A coupling capacitor met these
       rows but cost the low-range start-up at slow_cold, and every way
       tried of keeping it off the gate net in the low range left a
       disturbance of 35 to 85 mV when RANGE rises.
   * - island loop at ff, -40 C, 1.98 V
     - phase_margin_island_cold_high_input is missed with 42.09 degrees at
       50 uA in the high range with 300 pF (brimreg design notes, section
       13.3). The rising slope path conducts at rest there, and each of
       three attempts that met the row raised release_overshoot past
       90 mV. With every block on its schematic the case gives 2.78
       degrees. In the low range the power-up of this case stops in
       ngspice's transient operating point on the extracted core, so its
       row has no figure yet, and the schematic gives 42.40 degrees.
   * - well junctions
     - the kit's Magic extraction draws no n-well junction to the
       substrate. The wells bench adds the junctions' capacitance to the
       extracted amplifier, and its rows phase_margin_wells and
       psrr_10k_wells stand in for the island loop and the rejection.

The stretch row psrr_100k misses its 20 dB at every corner of the run in
section 3. It gates nothing, and the attempt to meet it is recorded in the
brimreg design notes, section 4.8.
