.. ==========================================================================
.. design_notes.rst  design failures met while building brimreg
.. ==========================================================================

=====================
brimreg design notes
=====================

1. Design failures
==================

Each failure met while building the first cut is listed with its cause and
fix. Figures are from the scratch benches of each block at the typical
corner unless a corner is named, and from ``signoff sim`` for the whole
circuit.

1.1 Bias start-up pull-up too strong
------------------------------------

A 0.5/40 um start-up pull-up sourced 240 nA, more than the quarter-size
switch-off device could hold down, so the start-up device turned on again
above 1.9 V and the reference current jumped by 7 %. The pull-up was
weakened to 0.3/80 um (78 nA) against an 8/4 um switch-off device.

1.2 Bias start-up blocked after a supply dip
--------------------------------------------

With the start-up pull-up gated by the core's NMOS gate net, that net kept
about 0.47 V through a 1 us dip at slow_cold, because it drains only through
a diode in weak inversion. The start-up stayed off until the input reached
1.55 V and the second ramp settled at 11.6 us. The pull-up gate was tied to
ground, which gives 10.2 us.

1.3 Bias line sensitivity
-------------------------

With L = 2 um on the NMOS and 4 um on the PMOS devices, the sunk output
moved 3.9 % from 1.62 to 1.98 V. Channel lengths of 4 and 8 um bring it to
2.0 %.

1.4 Zero-current bias state hidden by DC analysis
-------------------------------------------------

A ``.dc`` sweep and a ``.op`` with nodesets at zero both found the running
state even with the start-up branch disabled, while a transient with it
disabled stayed at zero current. Start-up is therefore shown by transient
benches only (bias_startup, startup).

1.5 Amplifier tail leg short of current
---------------------------------------

The high-range tail leg carried 5.1 uA instead of 6.7 uA, because its 4 um
series switch dropped 11 mV and the leg runs in weak inversion. The leg
switches were widened to 40 um (PMOS) and 16 um (NMOS), leaving about 1 mV.

1.6 Gate pull-up never engaged during the ramp
----------------------------------------------

The keeper of the pull-up's gate was too weak at low input, so that gate
floated up on its own gate capacitance, the Miller capacitor held the pass
gate low and the output followed the input to 0.96 V. An inverter on
ibias_p now drives a strong keeper while the bias is off, with a 0.2 pF MIM
capacitor on the pull-up gate. The output still lags the input below about
0.9 V, because the pull-up and the pass device share the hv PMOS threshold.
The startup bench shows the resulting overshoot (section 2).

1.7 Segment switch with its well on VIN
---------------------------------------

With the PMOS half of each segment switch in a well on VIN, body effect and
the real minimum-load gate level at slow_cold (0.92 V, not 0.8 V) left
0.87 uS per 10+10 um, which would put each segment's gate corner near
5 MHz with the planned 100 um switches. The PMOS half now sits in its own
well tied to the segment gate, which gives at least 100 uS per 10+10 um, so
10 um of each device is enough (37.6 MHz corner at slow_cold). The drawn
pass device must give each switch its own well.

1.8 Range buffer crowbar on the segment gates
---------------------------------------------

With range_h and range_l switching together, the PMOS half of a segment
switch conducted while the segment pull-up was still on, and a 16 uA
crowbar reached the gate net. The buffer now orders its outputs through two
level sensors, so that pull-ups and switches never conduct together. The
peak disturbance fell to 2.4 uA.

1.9 Operating points from a cold start
--------------------------------------

Newton from ngspice's default guess failed on the whole regulator, or ended
in states with NaN node voltages or a dead loop, and gmin and source
stepping did not help. ngspice's transient operating point also failed,
because by default it applies the full supply as a step. Every operating
point is now a 40 us power-up with the supplies ramped over 10 us (ngspice's
``optran`` command in the sign-off configuration), which takes the bias
through its start-up as on the chip.

1.10 DC sweeps jump to invalid solutions
----------------------------------------

A ``.dc`` sweep of the input that started from a good operating point
returned zero for every node from its third point on. The regulation bench
now takes a separate power-up operating point at each line, load and range
setting, and the dropout bench ramps the input down in a transient at
5 mV/us, which the 0.2 to 0.9 MHz loop follows quasi-statically.

1.11 Ideal load sinks drag the output below ground
--------------------------------------------------

During a supply ramp an ideal 10 mA sink pulled the output to -28 V before
the loop ran, and the loop then never recovered. The benches' loads are
ideal sinks that fold back below about 0.1 V (a tanh of the output over
0.1 V), which is exact at 1.2 V and gives no small-signal conductance there.

1.12 Output rises when the input pair loses headroom
----------------------------------------------------

Below about 1.4 V of input at typical, the input pair's tail runs out of
headroom, the amplifier pulls the gate to ground, and the output rises to
about 1.26 V before it follows the input down. This lies below the input
range of the specification, so no row covers it. It makes the dropout
figure the drop across a fully-on pass device (74 mV at typical). It is
recorded here so that a later revision can clamp the gate.

2. Open items seen at the first cut
===================================

These rows miss in the runs named and are listed in ``signoff/pending``.

- RANGE change deviation is 199 mV at typical and 178 mV at slow_cold
  (``signoff sim signoff/brimreg.toml range_change``), against the project's
  36 mV. The worst edge is RANGE falling at 1 mA. The PMOS amplifier legs are
  gated by range_l, which rises before the segments disconnect, so the tail
  drops before the gate has moved.
- Start-up in the low range at 50 uA settles in 20.2 us at slow_cold
  (``signoff sim signoff/brimreg.toml startup --corner slow_cold``), against
  20 us.
- PSRR at 100 kHz is 18.5 dB at typical, against the stretch goal of 20 dB.

3. Checks of the kit's models
=============================

Two checks of the kit's noise models were run once by hand with ngspice at
the typical corner. They are not part of CI.

- One rppd unit of the divider (w 1 um, l 36 um) with no current gave
  12.43 nV/rtHz in ``.noise``, against 12.47 nV/rtHz for 4kTR of its
  9.32 kohm.
- A device-by-device breakdown of the noise bench (10 mA, high range,
  10 Hz to 100 kHz) adds up to the bench's 24.7 uVrms. The largest
  contributors are the two adaptive sink legs of the amplifier (8.6 uVrms
  each), the input pair (7.9 uVrms each), the top mirror (5.0 uVrms each),
  the sixteen divider units (4.4 uVrms each, flicker included) and the
  1 kohm reference resistor (2.6 uVrms). None is negative or NaN.

4. Layout
=========

Failures met while drawing the core in Magic, each with its cause and fix.

4.1 Miller network schematic shorted Rz's middle node to the output
-------------------------------------------------------------------

In the redrawn Miller network the output wire crossed Rz's middle wire at
the point where the rz_mid label sat, so xschem joined the two nets and
exited with status 10, and ``make extract`` stopped at the netlist. The
written netlist still looked right, because xschem named the nets before it
reported the short. The output port now sits at the right end of the
capacitor row, and no wire crosses Rz.

4.2 Amplifier bench current sources held near zero by optran
-------------------------------------------------------------

The error amplifier's own bench takes its 1 uA bias inputs from ideal
current sources. With the ramped operating point of ``brimreg.toml``
(``optran``), those sources ended at about 3 % of their value, the tail
carried 0.16 uA instead of 5 uA and the bench read 2.2 uS. The block's
configuration uses a plain operating point, which converges at every corner
and gives 43 to 66 uS.

4.3 Narrow fingers under the Metal1 area rule
---------------------------------------------

The 0.3 um finger of the bias-off detector (MAP) left contact columns of
Metal1 below the M1.d minimum area, which the kit's deck flagged twice.
Every column of a finger narrower than 1 um now gets a short Metal1 stub
below the diffusion, as the bias reference's start-up pull-up already had.

4.4 Whole circuit on the drawn bias reference and Miller network
----------------------------------------------------------------

The whole circuit was simulated at the typical corner with the
capacitance-extracted bias reference and Miller network, and again with
``--schematic``, one bench at a time (``signoff sim signoff/brimreg.toml
BENCH --corner typical -j 2``). The error amplifier was still the schematic
in both runs. The figures are compared in the following table.

====================================  ==========  =========
Figure (typical)                      Schematic   Extracted
====================================  ==========  =========
phase_margin, 50 uA, low range (deg)  80.47       80.46
phase_margin, 50 uA, high range       82.27       82.29
phase_margin, 1 mA, low range         89.53       89.57
phase_margin, 10 mA, high range       94.04       94.11
psrr_10k (dB)                         38.45       38.41
psrr_100k (dB)                        18.53       18.49
noise, 10 Hz to 100 kHz (uVrms)       24.68       24.68
undershoot, 1 to 10 mA (mV)           83.77       84.06
====================================  ==========  =========

4.5 Wire capacitance of the drawn error amplifier
-------------------------------------------------

Every net of the amplifier runs on a Metal3 strap below or above each row
that uses it, to a Metal4 trunk over the rows. The first cut put the trunks
in a field at the right of the widest row, which made the block 0.137 mm2
and gave the fold nodes about 0.65 pF of wire. With the trunks over the
rows and the sink rows three units wide, the block is 187 by 415 um and the
wire capacitance of the estimated nets is as in the following table.

=========  ==========  =========
Net        Estimate    Extracted
=========  ==========  =========
gate       50 fF       125 fF
fb         20 fF       232 fF
fold_l     20 fF       480 fF
fold_r     20 fF       472 fF
tail       20 fF       455 fF
=========  ==========  =========

The fold nodes sit at the sources of the NMOS cascodes, so their wire
moves a non-dominant pole to roughly 20 MHz in the low range (70 uS of
cascode gm against about 0.5 pF).

4.6 Whole circuit on the fully drawn core
-----------------------------------------

The revised error amplifier's schematic is not in this tree, so the whole
circuit on all three drawn blocks was run once on a scratch copy of that
schematic, its five estimated wire loads left out for the extracted run.
Each figure comes from ``signoff sim signoff/brimreg.toml BENCH -j 2`` at
the corner named, with ``--schematic`` for the first column, and is given in
the following table.

==============================================  ==========  =========
Figure                                          Schematic   Extracted
==============================================  ==========  =========
phase_margin, 50 uA, low range, typical (deg)   77.27       75.89
phase_margin, 50 uA, high range, typical        81.67       80.01
phase_margin, 1 mA, low range, typical          88.46       86.58
phase_margin, 10 mA, high range, typical        92.96       90.86
phase_margin_island, 50 uA, low, fast_hot       47.81       46.66
phase_margin_island, 50 uA, high, fast_hot      53.03       51.53
psrr_10k, typical (dB)                          38.49       38.59
noise, typical (uVrms)                          24.65       24.59
undershoot, typical (mV)                        83.91       85.26
==============================================  ==========  =========

The drawn core costs 1 to 2 degrees of margin. The island case at 50 uA in
the low range keeps only 1.7 degrees above its 45 degree limit at
fast_hot. An earlier schematic of the amplifier read 59 degrees there,
because its ramped operating point ended with the output at 1.05 V, not
regulated, and the margin was taken around that state.
