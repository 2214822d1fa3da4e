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

4. RANGE hand-over (range_buffer)
=================================

4.1 Sequence
------------

The range buffer turns RANGE into a chain of ten equal steps
(``range_step``). Step 0 raises the amplifier legs (range_h, range_l) and
the boost, and steps 1 to 9 each connect one pass segment. Every step owns
a ramp node, switch_p, that a bias current moves across a 0.22 pF MIM
capacitor. The currents are mirrored from the amplifier's ibias_n line, so
no step is timed by a device threshold. With RANGE rising, a step starts
when the previous one reports done, and with RANGE falling, a step starts
when the next one has released its hold, so the chain runs backwards. The
request of step k is ``req and done(k-1), or hold(k+1)``.

One step connects its segment in this order:

1. The segment pull-up is released at once.
2. switch_p falls on 1.3 uA until it passes the hold threshold (about
   VIN/2), then on 0.1 uA. The PMOS half of the transmission gate has its
   well on the segment gate, so the segment gate follows switch_p one
   threshold above it and enters its active range on the slow part of the
   ramp.
3. Below the done threshold (about 0.45 V) switch_n rises on 0.07 uA and
   the next step starts.

Disconnection runs the same step backwards. switch_n falls, switch_p
rises on 0.17 uA, and once it passes the hold threshold the pull-up is
engaged and the previous step starts. The pull-up of each segment is
limited to about 0.1 uA by a PMOS on ibias_n in the pass device, so a
segment turns off over 1 to 2 us, and a pull-up that overlaps its
transmission gate puts at most 0.1 uA into the gate net.

range_h ramps on 0.17 uA into its own 0.22 pF capacitor, so the bleed and
the amplifier legs change over about 1 us, and step 1 waits until range_h
has passed mid-rail. The boost (boost_h high, boost_l low) is asserted
while the legs are up and the last step is not done, that is from RANGE
rising until step 9 is done, and from RANGE falling until the legs drop.
Settled, the sequencer draws only the 0.33 uA of its nbias diode.

The ports of the range buffer and the new ports of the pass device are
listed below.

======================== ========= ==============================================
Port                     Direction Function
======================== ========= ==============================================
range                    input     RANGE pin, VIN levels
ibias_n                  input     amplifier's PMOS bias line, 1 uA reference
range_h, range_l         output    amplifier legs and bleed, high range when
                                   range_h is high and range_l low
boost_h, boost_l         output    amplifier tail boost during the hand-over
switch_n1 to switch_n9   output    NMOS half of segment k's gate switch
switch_p1 to switch_p9   output    PMOS half of segment k's gate switch
pullup1 to pullup9       output    segment k's pull-up, on when low
======================== ========= ==============================================

The pass device keeps range_h for its bleed and takes ibias_n for the
pull-up limit.

4.2 Why the order holds
-----------------------

Below the loop's unity-gain frequency the output moves by about 20 mV per
microamp into the gate net, so the sequence keeps every source of gate
current small and spread out. A segment gate holds about 0.25 pC between
VIN and the gate level, and it is moved by a ramp, not switched, so its
charge reaches the gate net at 0.1 to 0.3 uA. The larger effect is the
segment's own drain current, which grows by the factor (k+1)/k at a fixed
gate voltage when segment k+1 connects. That current appears while the
segment gate crosses its active range, roughly VIN less one PMOS threshold
down to the gate level. This range always lies on the slow part of the
ramp, because the fast part ends one PMOS threshold below VIN and the
segment gate sits one threshold above switch_p. Disconnection is paced by
the 0.1 uA pull-up in the same way. Only one segment is in its active range
at a time, the amplifier legs and the bleed ramp before the first segment
moves and after the last one has stopped, and the boost covers the whole
hand-over. The chain itself draws no current once settled.

4.3 Figures
-----------

The figures below are on the schematic with the amplifier legs raised by
range_h alone, because the amplifier does not take boost_h and boost_l yet.
The boost can only lower them.

=========================== ========== ========== ========== ======
Figure                      typical    slow_cold  fast_hot   Limit
=========================== ========== ========== ========== ======
range_change (mV)           29.9       no figure  42.6       36
step_after_range (mV)       84.0       no figure  89.2       150
iq_high, iq_low (uA)        69.0, 22.1                       100, 30
=========================== ========== ========== ========== ======

The typical and fast_hot range_change figures come from ngspice runs of
the range_change deck on the netlists of ``make netlists``, with the
corner's models, supply and temperature set as ``signoff sim`` sets them
(``signoff sim signoff/brimreg.toml range_change --corner fast_hot -j 2
--out build/sim_range`` gave 80.0 mV one revision earlier, before the fast
part of the ramp was ended near VIN). The quiescent figures come from the
quiescent deck run the same way at typical. The worst edge at fast_hot is
RANGE rising at 1 mA (+42.7 mV), followed by RANGE falling at 1 mA
(-33.2 mV). A start-up at 10 mA in the high range at typical settles to
1.200 V by 12 us on the first ramp and 10.8 us after the dip.

slow_cold has no figure. ``signoff sim signoff/brimreg.toml range_change
--corner slow_cold -j 2 --out build/sim_range_sc`` did not finish within
its 30 minutes, and earlier slow_cold runs of the same deck stopped with
"timestep too small" at 43.5, 80.6 and 121.8 us. The first cut finished
this corner, so the sequencer is what slows it, and the corner needs a
faster-simulating sequencer before the row can be judged there.

4.4 Failures on the way
-----------------------

Pull-up engaged while the gate switch conducted
  The first step engaged the segment's 1/2 um pull-up at mid-rail of
  switch_p. With the segment gate pulled to VIN, the PMOS half of the gate
  switch still had a full threshold of drive, and the gate net jumped by
  8 mV at every step. The pull-up is now limited to 0.1 uA by a PMOS on
  ibias_n, so an overlap puts at most 0.1 uA into the gate net.

Segments turned off in 40 ns
  At 50 uA a segment's gate only has to rise about 50 mV to turn off, and
  the strong pull-up did that in about 40 ns. Each segment removed about
  10 uA of pass current at once and the output dipped 21 mV per step. The
  0.1 uA pull-up stretches the turn-off to 1 to 2 us.

Segment 1 connected in 0.25 us
  With a single ramp of 1.3 V/us, segment 1 crossed its active range in
  0.25 us at 1 mA, the pass current doubled faster than the loop could
  follow, and the output rose 65 mV (typical). The ramp now falls fast only
  to the hold threshold and then on 0.1 uA, which gave 36 mV. Slowing the
  last part to 0.07 uA gave 31.9 mV.

Slow part of the ramp missed at fast_hot
  With the fast part ending at the hold threshold (about VIN/2), the
  active range of a segment at fast_hot (switch_p near 1.0 to 1.2 V) fell
  on the fast part, and RANGE rising at 1 mA gave 80.0 mV. A separate
  sensor with a threshold one PMOS threshold below VIN now ends the fast
  part, which gives 42.6 mV at fast_hot and 29.9 mV at typical.

Bleed switched in one step
  range_h drove the 36 uA bleed with a sharp edge, which is a 36 uA load
  step at 50 uA and moved the output by 21 mV on both edges. range_h now
  ramps on 0.17 uA into 0.22 pF, and step 1 waits until it has passed
  mid-rail.

Bare sequencer nodes stopped the simulator
  Transients stopped with "timestep too small" at node vin, even with the
  range buffer alone, while every node was quiet. Wire loads of 2 to 20 fF
  on every node of the step and of the buffer removed the failure at
  typical and fast_hot. It can still come back: a variant with a longer
  slow sink (0.45/6 um) stopped at 44 us at fast_hot.
