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

4. Error amplifier repairs
==========================

These notes cover the second cut of the error amplifier: the hand-over
boost legs, the start-up in the low range, the state of the gate when the
amplifier runs out of headroom (DR15) and the over-voltage comparator.
Figures come from ``signoff sim signoff/brimreg.toml BENCH --corner
CORNER`` on the schematic unless stated otherwise.

4.1 Boost legs for the range hand-over
--------------------------------------

Every tail and sink leg is one unit device of 5 uA (15 fingers of 5 um on
the PMOS side, 15 fingers of 2 um on the NMOS side). The high range adds a
second leg and the boost adds two more units, switched at the rail end by
boost_l (tail) and boost_h (sinks). The amplifier then draws 11, 21, 31 and
40 uA in the low range, high range, low range boosted and high range
boosted (typical, open loop), so the boost raises the tail three times in
the low range and twice in the high range. The top level ties boost_h to
vss and boost_l to vin until the range buffer drives them.

4.2 Low-range start-up at slow_cold
-----------------------------------

In the low range the first cut ran a 3.3 uA tail. After the release at
about 1.46 V of input, that tail slewed the gate from VIN down to the
pass device's threshold at about 0.2 V/us and then charged the output at
It/Cc, so the 50 uA case settled in 20.2 us at slow_cold. The low-range
leg is now one 5 uA unit, and the same case settled in 17.6 us. The later
release of section 4.4 costs part of that gain back (see section 4.7).

4.3 Gate pulled to ground by a starved amplifier
------------------------------------------------

The first cut released the gate pull-up once its replica carried more than
the 0.08 uA keeper, so the release came about as soon as the replica
conducted at all. A starved amplifier then held the gate near ground
(1.12): the output rose to 1.40 V on a slow input ramp and to 1.29 V after
a dip to 1.2 V at typical. The replica's input device is now one dense
finger (5/4 um, 16 times the current density of the input pair) and its
keeper sinks 0.67 uA of the replica's 1 uA, so the pull-up holds the gate
at VIN until the pair has headroom and takes it back as soon as the pair
loses it. The dropout row binds this density: with a 5/8 um replica the
pull-up took the gate during the dropout sweep and dropout rose to 408 mV
at slow_cold, with 5/2 um it fell to 279 mV but the output overshot after
the dip at fast_hot.

A keeper gated by VIN (0.5/40 um) was tried so that the release node would
discharge without bias after a dip to 0 V. It drew about 1 uA at typical,
more than the replica, and held the pull-up on for good, so the output
stayed at 0 V. It was removed.

4.4 Release hysteresis
----------------------

With one threshold for both directions, a dip to 1.2 V at fast_hot took
the gate to VIN and released it again while the input was still rising at
0.2 V/us, and the restart overshot to 1.2376 V at 50 uA. A second keeper
of 0.17 uA now acts only while the pull-up is on (MHK in series with MHS,
driven by the inverted release node), so the release needs 0.83 uA from
the replica while the pull-up engages below 0.67 uA. The 0.2 pF capacitor
on the release node stays, because without it the release came faster and
the same restart overshot again (1.2376 V). The hysteresis leg was also
tried with its gate on ref, so that it would act only when hot, and the
fast_hot dip then ran into a limit cycle.

4.5 Over-voltage comparator
---------------------------

The comparator has its own PMOS pair on fb and ref (9 and 8 fingers of
2/2 um, wells on its tail) with a 1 uA tail, diode loads cross-coupled with
equal devices, and an output device that pulls the gate of the pull-up MOP
down against a 0.33 uA keeper. The 9 to 8 pair sets the trip at 7.5 mV
above ref and the release at 2.5 mV (typical, DC sweep of fb). The tail,
keeper and pull-up were changed again after the load-release dip of
section 4.11, which gives the sizes now in place. Three versions came
before this one.

- A plain 4 to 3 mirror load into an NMOS switch gave about 0.1 uA of net
  current near the trip, so the switch turned on only after the output had
  passed 1.25 V in the dip at typical.
- Latched 8/2 um loads with a 5 to 4 cross device tripped at 17 mV and
  took 0.5 us to switch at fast_hot, because about 300 fF hung on each
  latch node.
- Latched 2/2 um loads switched fast, but in 30 mismatch samples at
  typical one sample regulated 15 mV low (vout_min 1.185 V), because the
  loads' threshold mismatch reached the input one to one and moved the
  trip below ref. The loads are now 1/8 um in moderate inversion, which
  divides their mismatch at the input by about four. The same sample then
  gave 1.197 V, and the 30 samples gave 1.195 V (vout_low_mismatch) and
  1.205 V (vout_high_mismatch) at typical.

4.6 Limit cycle with a hard over-voltage pull-up
------------------------------------------------

With an 8/0.45 um MOP (about 1.5 mA) the loop_cext case at 50 uA in the
low range oscillated at about 250 kHz between 0.99 and 1.22 V: each trip
took the gate to VIN, the low-range tail needed microseconds to bring it
back, and the output overshot again. The power-up operating point landed
in that cycle, and the bench reported -5 degrees. A 4/0.45 um MOP (110 to
180 uA) still cycled in the same case at fast_hot. MOP is now 2/1 um, which
sources 25 to 37 uA with its gate at ground (typical, slow_cold, fast_hot),
far less than the few hundred microamps first planned. It still lifts the
gate fast enough for the dip at 0.2 V/us, and the power-up settles by 24 us
at fast_hot with 300 pF. Section 4.11 later weakened MOP to 2/3 um and
split it by range.

4.7 Figures of the second cut
-----------------------------

The table gives the worst case of each row at each corner, from one
``signoff sim`` run of each bench at each corner.

==================== ========= ========= ========= ========= =============
Row                  Limit     typical   slow_cold fast_hot  Unit
==================== ========= ========= ========= ========= =============
startup              20        13.6      19.7      11.2      us
startup_overshoot    60        0.0       0.0       37.3      mV
supply_ramp          1.236     1.209     1.201     1.231     V
dropout              350       274       336       210       mV
phase_margin         45        77.3      79.3      74.4      deg
phase_margin_island  45        53.5      58.4      47.8      deg
psrr_10k             35        38.5      38.0      39.0      dB
psrr_100k (stretch)  20        18.5      18.1      19.1      dB
noise                100       24.7      21.9      27.4      uVrms
undershoot           150       84.0      80.9      88.8      mV
bias_startup         12        10.1      10.2      7.7       us
iq_high              100       70.4      59.7      84.2      uA
iq_low               30        26.7      21.4      33.8      uA
==================== ========= ========= ========= ========= =============

Two figures are close to their limits. The low range at slow_cold settles
in 19.7 us, because the release needs 0.83 uA from a replica that has only
just enough headroom at 1.62 V. The island case in the low range at
fast_hot keeps 47.8 degrees, because the 5 uA low-range tail raised that
case's unity-gain frequency. The iq rows bind at typical only.

4.8 Attempt at psrr_100k
------------------------

The stretch row needs 20 dB at 100 kHz (10 mA, high range), where the
second cut gives 18.5, 18.1 and 19.1 dB at typical, slow_cold and fast_hot.
At 10 mA the loop gain at 100 kHz follows the unity-gain frequency, which
the adaptive tail sets. The attempt doubled the adaptive tail (MTS
160/2 um, 32 fingers) and both adaptive sinks (MSSL and MSSR 80/4 um, 16
fingers), which leaves the 50 uA cases and so phase_margin_island
unchanged. The psrr bench then gave the following.

========= ============== =============== =========
Corner    psrr_10k (dB)  psrr_100k (dB)  UGF (kHz)
========= ============== =============== =========
typical   40.9           21.0            1158
slow_cold 26.8           19.0            942
fast_hot  41.2           21.3            1209
========= ============== =============== =========

psrr_100k still missed at slow_cold, and psrr_10k fell below its 35 dB
there, most likely because the 30 uA tail at 1.62 V leaves the tail legs
without headroom and the loop gain at low frequency drops. The change was
not kept, and psrr_100k stays a missed stretch row.

4.9 Low-range start-up with the range buffer in place
-----------------------------------------------------

Once the range buffer drives the amplifier, the low-range start-up no
longer depends on the amplifier's low-range tail. At power-up the
sequencer holds the high-range legs and the boost on (range_h rising from
9 us, boost_h high, range_l and boost_l low) and then disconnects the pass
segments one at a time, so the gate slews on the boosted 20 uA tail. The
figures below come from ngspice runs of the startup deck at slow_cold
(50 uA, low range, first ramp only) on the netlists of ``make netlists``,
with the corner set as ``signoff sim`` sets it. The full
``signoff sim signoff/brimreg.toml startup --corner slow_cold -j 2 --out
build/sim_a2`` needs more than 20 minutes a case on this design and was
not run to the end.

The events of the first ramp are listed below.

=========== ====================================================
Time (us)   Event
=========== ====================================================
10.0        pull-up released (pullup_g above mid-rail)
12.0        gate at the pass threshold (0.96 V), output leaves 0 V
13.9        output inside 1 % of 1.200 V
19.5        segment disconnected, output dips 3.4 mV
21.4        segment disconnected, dip 4.7 mV
23.3        segment disconnected, dip 7.3 mV
25.2        last segment disconnected, dip 14.7 mV to 1.1855 V
26.8        legs and boost drop, output rises to 1.2076 V
=========== ====================================================

The amplifier settles the output by 13.9 us, 6 us inside the limit. The
settle figure of the row is set instead by the last disconnection at
25.2 us, which leaves the 1 % band (1.188 V) and so gives about 25.3 us.
Each disconnection removes the share 1/k of the pass current at a fixed
gate voltage, so the dips grow as the chain runs down to segment 1.

A start-up boost of the amplifier's own was tried. A 0.1 uA charge into a
0.6 pF MIM capacitor, reset while the pull-up is on, held start-up
switches in parallel with the boost switches (tail and both sinks) for
about 5 us after each release. The output entered the band at the same
13.9 us and stayed within 8 mV of the run without it over the first 16 us,
because the range buffer already holds the boost legs on through the whole
start-up. It was removed and the amplifier is
unchanged. The remaining miss belongs to the range buffer's power-up
sequence, which could, for example, start with the segments disconnected
when RANGE is low at power-up.

4.10 Island margin with a smaller base tail
-------------------------------------------

Because the range buffer boosts the tail through start-up, the 5 uA base
leg of section 4.2 is no longer needed for the low-range start-up, and it
is what sets the island case's unity-gain frequency. A trial split the
tail into a 3.3 uA base leg (MT1 50/2 um, 10 fingers) and a 6.7 uA
high-range leg (MT2 100/2 um, 20 fingers), which keeps the high-range tail
at 10 uA. ``signoff sim signoff/brimreg.toml loop_cext --corner fast_hot
-j 2 --out build/sim_a2_loop3`` then gave the margins below, against
``build/sim_a2_loop`` for the current sizes.

=================== ================ ================
Case (fast_hot)     current (deg)    trial (deg)
=================== ================ ================
low range, 50 uA    47.8 (289 kHz)   54.3 (231 kHz)
high range, 50 uA   52.9             53.1
low range, 1 mA     73.2             74.6
high range, 10 mA   90.0             90.0
=================== ================ ================

The trial was not kept, because the transient rows (startup, supply_ramp,
dropout, load_step) and psrr_10k were not run on it.

4.11 Output dip after the load returns
--------------------------------------

When the load falls from 10 mA to 1 mA (load_step bench, 1 us edges), the
amplifier cannot slew the gate as fast as the load falls, so the output
overshoots by about 80 mV and the over-voltage comparator trips. With the
drawn amplifier extracted, the pull-up then stayed on for about 0.6 us
after fb had fallen back through the release point. The gate was driven well above its 1 mA level
and the output fell to 0.858 V at typical (release_dip_mv 342.2). In the low
range a 1 mA to 50 uA step fell to 0.672 V. No row of the specification
bounds this dip. The change below holds it to 150 mV in the high range at
every corner and keeps the low range above 1.05 V at typical.

At 1 mA the pass device runs in weak inversion, so about 80 mV of gate
moves its current tenfold. A few tens of millivolts of excess gate voltage
for a few hundred nanoseconds are enough to drain the 100 pF output by
several hundred millivolts. The same amplifier on its schematic gave only
103 mV, which pointed at the layout. The extraction put 123 fF of wiring on
over_g, which the 0.33 uA keeper had to charge before MOP let go, and 30 fF
of it coupled over_g to bias_cn. Each trip kicked bias_cn down by 0.1 to
0.2 V and starved the cascode sink of the gate leg, which lifted the gate
further. The Metal4 trunks of inner nets ran over the whole block, and the
strap of MOK ran across the full width of the row it shared with the
adaptive tail, next to the strap of bias_cn.

The fix has four parts.

- Trunks of inner nets now stop at their own highest and lowest straps.
- MOK moved into the row of MOP, and the comparator's NMOS row moved up
  beside its input pair. over_g now carries 77 fF of wiring and nothing
  towards bias_cn.
- The comparator tail (MOT) doubled to 2 uA and the keeper (MOK) grew to
  4 uA (60/2 um, 12 fingers), so over_g swings back to VIN in about 0.1 us.
  MOX (8/1 um) still sinks far more than 4 uA once over_b is high.
- The pull-up is weaker and split by range. MOP (2/3 um) reaches the gate
  through MOPS, which range_l turns on in the high range, and MOPL
  (2/8 um) acts in both ranges. The low range needs the weaker pull-up
  because segment 0 alone holds the gate there, so each trip moves it
  several times further.

The table below lists the steps that led there. Every figure is from the
extracted amplifier. The high-range figures are release_dip_mv, and the
low-range figure is the lowest output after a 1 mA to 50 uA step at
typical. Rows marked "deck" come from an ngspice copy of the load_step
deck with the internal nodes saved and the corner's model sections, supply
and temperature typed in. The low-range deck powers up with RANGE low and
1 mA, steps to 50 uA at 50 us with a 1 us edge and runs to 80 us. Neither
deck is committed. The other rows come from ``signoff sim
signoff/brimreg.toml load_step --corner typical,slow_cold,fast_hot -j 3``.

============================================== ======= ========= ======== ========= ======
Variant                                        typical slow_cold fast_hot low range  Source
                                               (mV)    (mV)      (mV)     (V)
============================================== ======= ========= ======== ========= ======
before the fix                                 342.2   not run   not run  0.672     signoff sim, deck
amplifier from its schematic                   103.1   not run   not run  not run   deck
wiring on over_g removed from the extraction   132.4   not run   not run  not run   deck
only over_g to bias_cn removed                 299.7   not run   not run  not run   deck
short trunks                                   213.5   not run   not run  not run   deck
short trunks, 2 uA tail, 4 uA keeper           113.4   80.4      177.7    1.059     deck
and MOK and the NMOS row moved                 141.5   not run   112.2    0.836     deck
and MOP 2/3 um                                 62.6    not run   35.3     1.030     deck
and MOX 4/1 um                                 not run not run   not run  1.052     deck
and MOP split by range (kept)                  85.5    53.0      82.8     1.110     signoff sim, deck
============================================== ======= ========= ======== ========= ======

The dip does not fall steadily down the table, because each trip can set
off a second one after the output recovers, and whether it does depends on
small changes of timing. Moving the wiring alone raised the typical dip
from 113.4 to 141.5 mV while it lowered the fast_hot one from 177.7 to
112.2 mV, and removing the coupling to bias_cn alone was not enough. An
earlier version of the change (2 uA tail, 4 uA keeper, MOX halved to
4/1 um and the same range split with MOP at 2/1 um) gave 119.6 mV at
typical with the short trunks (deck). It was dropped for the weaker MOP of
the table, which gave lower dips.

In the kept circuit the pull-up stays on for about 0.15 us after fb falls
back through the release point, against about 0.6 us before (typical,
deck). The output still trips the comparator twice on the way down, but
each trip now moves the gate by a few tens of millivolts at most. The model
bench's over-voltage run (``signoff sim signoff/brimreg.toml model --corner
typical -j 1``) measured the path at 9.1 uA with the gate held at 1.12 V,
a trip at 9.0 mV and a release at 4.1 mV of fb above ref, and delays of
0.24 us on and 0.43 us off for steps to +30 mV and back to -20 mV.

The other rows at typical are listed below, before the change (CI run of
section 2 of the README) and after it. The figures after it come from
``signoff sim signoff/brimreg.toml BENCH --corner typical -j N`` with N of
3 or less on the tree of commit c97e0f2, regulation with ``--samples 0``.

==================== ======== ======== =====
Row                  before   after    Unit
==================== ======== ======== =====
undershoot           83.86    83.89    mV
phase_margin         75.94    76.07    deg
phase_margin_island  52.48    52.56    deg
startup              14.56    14.34    us
startup_overshoot    52.1     4.89     mV
function_typical     1.2      1.2001   V
vout_low             1.2      1.2000   V
vout_high            1.2      1.2001   V
dropout              270.5    271.2    mV
supply_ramp          1.209    1.2088   V
range_change         21.68    21.63    mV
step_after_range     83.75    83.78    mV
iq_high              70.39    71.41    uA
iq_low               26.74    27.76    uA
model_agreement      not run  8.27     %
==================== ======== ======== =====

The extra 1 uA of comparator tail is the only new standing current, and
the keeper draws its 4 uA only while MOX is on. ``signoff run
signoff/error_amplifier.toml -j 1`` ended SIGNOFF PASS (DRC, LVS, gm of
43.0 uS at fast_hot), ``make rules`` passed and the tests passed. The loop
and loop_cext benches at slow_cold and fast_hot (``--corner
slow_cold,fast_hot -j 3``) gave phase margins of 78.14 and 73.04 degrees
(78.01 and 72.98 in the CI run) and island margins of 57.44 and 46.78
degrees (57.35 and 46.76). The other rows at slow_cold and fast_hot, the
low-range dip at those corners, the mismatch samples, the noise and psrr
benches and the crossings were not run for this change.

5. RANGE hand-over (range_buffer)
=================================

The circuit in use is the third attempt of section 5.9. Sections 5.1 to 5.7
describe the second attempt, a segment-by-segment sequencer, which was
removed again for the reasons of section 5.8.

5.1 Sequence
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

5.2 Why the order holds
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

5.3 Figures
-----------

The figures below are on the schematic with the amplifier legs raised by
range_h alone, because the amplifier did not take boost_h and boost_l yet.
Section 5.5 gives the figures with the boost wired.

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

5.4 Failures on the way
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

5.5 Figures with the boost wired
--------------------------------

With boost_h and boost_l wired into the amplifier, the range_change bench
gave the figures below. Each comes from ``signoff sim signoff/brimreg.toml
range_change --corner CORNER -j 2`` on the netlists of ``make netlists``.

=========================== ========== ========== ========== ======
Figure                      typical    slow_cold  fast_hot   Limit
=========================== ========== ========== ========== ======
range_change (mV)           24.0       no figure  87.1       36
step_after_range (mV)       84.5       no figure  90.2       150
=========================== ========== ========== ========== ======

The boost lowered the typical figure from 29.9 to 24.0 mV. At fast_hot
the worst edge is now RANGE rising at 1 mA, and the boost did not cause
it. Segment 1 crosses its active range (its gate from about 1.55 to
1.28 V) in about 1 us on the slow part of the ramp, and the gate net has
to rise 0.11 V over the same time. The loop follows with 14 mV of error at
fb, the output rises to 1.2334 V at 162.5 us, and the over-voltage
comparator then lifts the gate. The output falls to 1.1128 V (-87 mV)
within 0.1 us and recovers by 163.2 us. Up to the trip the output had
risen by 33 mV. The edge needs a slower crossing of the
active range, or a gate net that must move less per segment, and neither
is built yet.

5.6 Simulation time at slow_cold
--------------------------------

The range_change deck at slow_cold does not finish in 30 minutes. The
first 60 us took 1040 s (4343 time points). The time goes into the
factorisation of the circuit matrix, not into small time steps or
rejected points, and the range buffer causes it. The runs below were
made with ngspice on the same netlists, corner models and start-up file
as ``signoff sim``, outside the sign-off.

===================================================== ============
Case (slow_cold models)                                Run time (s)
===================================================== ============
Power-up operating point (optran, 40 us at zero VIN)   210
Same, range buffer replaced by resistors to its rails   6.5
Range buffer alone, zero supply, 40 us                  39
===================================================== ============

The range buffer alone spent 27.8 s of its 39 s in factorisation, at two
Newton iterations per time point and no rejected points. It holds about
400 transistors, and each PSP instance adds seven inner nodes, so it makes
about 2950 of the 3940 unknowns of the whole circuit. The cost grows much
faster than the number of steps, as the factorisation times of a chain of
range_step cells alone show (zero supply, 40 us).

================================================= ===================
Chain of range_step cells                          Factor time (s)
================================================= ===================
1 step                                             0.05
3 steps                                            0.44
10 steps                                           19.4
10 steps, done to prev link cut                    2.6
10 steps, hold to next link cut                    24.0
10 steps, both links cut, separate VIN             0.9
10 steps of 18 transistors each                    2.5
================================================= ===================

The forward link (done of one step into prev of the next) is what makes
the matrix fill up. Removing the wire loads, the near and above sensor or
the fast sink, replacing the MIM capacitor by a plain one, swapping the
request stack, or reversing the order of the instances changed the
factor time by less than a quarter, and a 0.45/0.45 um pull-up in the done
sensor did not change it. Steps cut down to 18 transistors (without the
near sensor, the fast sink and the switch_n and pull-up gates) cut it
tenfold, so the factor time grows roughly with the cube of the
transistors along the chain. A fix therefore needs a step with about half
its present 37 transistors, and each candidate should be checked first
on the ten-step chain deck, which runs in under a minute, before the
range_change bench.

5.7 Start-up with the sequencer in the loop
-------------------------------------------

The startup bench, run with ``signoff sim signoff/brimreg.toml startup
--corner CORNER -j 2``, now misses in the low range, where the second
cut of the amplifier alone gave 13.6 us at typical (section 4.7).

=============================== ========== ========== ======
Case                            typical    fast_hot   Limit
=============================== ========== ========== ======
startup, 50 uA, low range (us)  22.9       17.7       20
startup, 1 mA, low range (us)   19.7       no figure  20
startup, 50 uA, high range (us) 12.4       10.9       20
startup, 10 mA, high range (us) 12.9       10.1       20
startup_overshoot (mV)          14.5       37.1       60
=============================== ========== ========== ======

At fast_hot the 1 mA low-range case stopped with "timestep too small" at
node vin at 52.0 us, on the second ramp. Every ramp capacitor sits from
switch_p to vss, so each step powers up with switch_p near ground, that is
with its segment connected, and range_h rises with VIN. With RANGE low the
sequencer then runs the whole disconnection after the output has settled.
At typical switch_p5 leaves ground at 13 us, step 1 releases at 20 us and
range_h falls from 21 to 24 us, and each step moves the output by up to
9 mV (1.191 V at 18 us), so the last excursion ends at about 23 us. The
same walk follows the second ramp from 54 to 65 us.

The sequencer must power up in the state that RANGE asks for. Tying the
ramp capacitors to VIN would start every step released, which suits the
low range but makes a high-range start-up wait for the whole connection
(about 18 us). Neither change has been simulated yet.

The quiescent bench gave iq_high 70.7 uA and iq_low 27.0 uA at typical,
and 84.7 and 34.3 uA at fast_hot, where iq_low is not bound.

5.8 Return to the first cut's range buffer
------------------------------------------

The sequencer of sections 5.1 to 5.7 was taken out again, and the range
buffer and pass device are those of the first cut, with the amplifier's
boost_h and boost_l tied off (boost never asserted). The sequencer's
schematics stay in the project's history (``git show 0b8906a``). Three
findings made it unfit for this revision:

- It turned every slow_cold run into a long one. The power-up operating
  point alone took 210 s instead of 6.5 s, which puts every slow_cold
  bench with its 30 mismatch samples past the 30 minute CI budget, and the
  range_change deck did not finish at slow_cold at all.
- It powered up with every segment connected and then disconnected them
  one by one in the low range, so the low-range start-up missed at
  typical (22.9 us) and at slow_cold (about 25.3 us, section 4.9).
- At fast_hot the rising edge at 1 mA reached 87.1 mV, because segment 1
  raised the output 33 mV and the over-voltage comparator then pulled it
  87 mV low.

Two attempts at range_change are now recorded: the first cut's fast
hand-over (178 to 213 mV over the corners) and the sequencer (24.0 mV at
typical, 87.1 mV at fast_hot, no figure at slow_cold). The row stays open
in ``signoff/pending``. A third attempt must keep a step to about half of
the sequencer's 37 transistors (section 5.6), power up in the range that
RANGE asks for, and cross each segment's active range more slowly than
1 us.

With the first cut's range buffer back, ``signoff sim signoff/brimreg.toml
startup --corner slow_cold -j 2`` on the drawn core gave 19.39 us for the
low range at 50 uA against 20 us, and a start-up overshoot of 50.2 mV in
the high range at 50 uA against 60 mV. ``signoff sim signoff/brimreg.toml
range_change --corner typical -j 1`` gave 370 mV, worse than the first
cut's 199 mV. With RANGE rising at 1 mA the output rose to 1.315 V
and then fell to 0.830 V, because the fast hand-over's charge now also
trips the over-voltage comparator, whose pull-up then lifts the gate
further than the excursion needed (section 5.5 saw the same at fast_hot).
The third attempt must therefore keep the output below the comparator's
trip point of about 7.5 mV above regulation during the hand-over.

5.9 Third attempt: one auxiliary segment joined softly
------------------------------------------------------

The third attempt gives up the per-segment sequence. Segments 1 to 9 share
one gate net (aux), so the pass device is segment 0 plus one auxiliary
device of nine segments, and the whole hand-over is paced by one timer.
The range buffer holds 47 transistors and no chain, so the power-up
operating point at slow_cold stays as fast as with the first cut.

aux is joined to the gate net in two stages. A soft path (a 0.45/10 um
PMOS and a 0.45/10 um NMOS) closes as soon as RANGE rises, and aux slides
from VIN to the gate level over several microseconds while its charge
reaches the gate net at about a microamp. Once the timer has passed its
threshold, a hard transmission gate (20 um halves) is ramped on over 3 to
5 us, which keeps the aux pole above 20 MHz for the high range. When
RANGE falls the hard gate is ramped off and a 0.05 uA pull-up lifts aux
out of its active range over about 5 us, so the aux current fades at a
rate the loop can follow. Section 7.1 adds a finish path and a hold in the
pass device, so that the hard gate also waits until aux has reached the
gate level.

The range buffer's outputs are listed below.

======================== ==================================================
Output                   Behaviour
======================== ==================================================
request_h, request_l     RANGE buffered, soft path and pull-up
range_h, range_l         amplifier legs, on with RANGE, off about 10 us
                         after it falls
bleed_h                  bleed switch gate, slewed by 0.07 uA into 0.6 pF
hard_h, hard_l           hard transmission gate, on about 11 us after
                         RANGE rises, ramped by bias currents into 0.2 pF
boost_h, boost_l         amplifier tail boost, from RANGE rising until the
                         hard gate is on, and from RANGE falling until the
                         legs drop
======================== ==================================================

The timer is a 1 pF MIM capacitor to VIN, charged and discharged by about
0.08 uA from the amplifier's bias lines. Its capacitor and the slew
capacitor of hard_h sit on VIN, so that a power-up or a supply dip in the
high range finds the hand-over finished and both halves of the hard gate
on. The buffer also reads VOUT: while the output is below an NMOS
threshold, an NMOS bypasses the timer's slow discharge, so that a
power-up or a restart in the low range drops the legs and the boost at
once instead of 10 us later.

Steps that failed on the way, each run with the range_change or the
startup deck on the extracted core at typical unless named:

Bleed switched with the legs
  The bleed's switch sat on range_h, whose fast edges are needed by the
  amplifier legs. At 50 uA the 36 uA bleed step moved the output by -32
  and +26 mV. The bleed now has its own slewed gate, bleed_h.

Slow amplifier-leg edges
  With range_h and range_l slewed over a microsecond, the tail switches
  (PMOS on range_l) closed long before the sink switches (NMOS on
  range_h), the fold nodes were pulled up and the gate went to VIN. The
  output fell to 0.52 V at 50 uA. The legs now switch with fast,
  complementary edges.

Soft path too weak at slow_cold
  With a PMOS-only soft path (0.45/16 um) aux stopped about one PMOS
  threshold above ground, 0.09 V above the gate level at 1 mA, and the
  hard gate then dumped that charge at once (-340 mV). An NMOS half was
  added, which carries the low gate levels of slow_cold, and the PMOS was
  shortened from 16 to 10 um (slow_cold 51 to 18.7 mV, fast_hot 23.4 to
  32.8 mV).

Resistive soft path
  A 500 kOhm rhigh strip in place of the soft transistors worked at
  slow_cold (24.6 mV) but moved aux in about 0.5 us at typical and
  fast_hot, because an off segment gate holds far less than its inverted
  capacitance. The output swung -312 mV at fast_hot.

Boost ended as the hard gate closed
  With the boost on only until the timer passed its threshold, the hard
  gate closed on a weaker loop, and the 50 uA edge at slow_cold reached
  +61 mV. The boost now lasts until hard_h has risen.

hard_h capacitor on ground
  With its slew capacitor on ground, hard_h held about 0.45 V through the
  1 us supply dip of the startup deck and then rose slowly, so the NMOS
  half of the hard gate stayed off during the restart at slow_cold, 10 mA,
  and aux lagged the gate net. The output overshot by 171.9 mV. The
  capacitor now sits on VIN.

Legs and boost on through a low-range restart
  With the timer on VIN, a low-range restart after the dip ran with the
  legs and the boost on for 10 us, and the start-up overshoot at 50 uA
  reached 63.4 mV against 60. With a NAND boost that left only the legs
  on it was still 65.0 mV.

Bias-absent preset
  Presetting the timer and the hard gate from RANGE while ibias_p was low
  failed in the dip, because ibias_p held 0.48 V through the 1 us at zero
  VIN. The timer, back on ground, had lost its charge through a PMOS
  drain, the hard gate opened during the restart, and the output
  overshot by 140.7 mV at 10 mA.

Discharge on aux near VIN
  Bypassing the slow discharge once aux was within a PMOS threshold of VIN
  fixed the restart, but at fast_hot and 50 uA aux sits only 0.37 V below
  VIN even when connected, so the legs dropped at once on a falling edge
  (-42.3 mV). The bypass now keys on the output instead.

The figures of the third attempt are given below, from the CI run of
commit a9f0c99 (``bash .ci/run`` in a fresh clone) on the extracted core.

=========================== ========== ========== ========== ======
Figure                      typical    slow_cold  fast_hot   Limit
=========================== ========== ========== ========== ======
range_change (mV)           21.68      16.95      32.51      36
step_after_range (mV)       83.75      128.1      88.89      150
startup (us)                14.56      19.48      11.62      20
startup_overshoot (mV)      52.1       48.07      17.57      60
=========================== ========== ========== ========== ======

In single runs of the same deck before the timer was slowed (0.1 uA
charge), the worst edge at fast_hot was RANGE rising at 1 mA (-32.8 mV as
the legs and the boost switch on, then +25.5 mV as aux arrives), and at
slow_cold the same edge (+18.7 mV as aux arrives). The low-range start-up
at slow_cold (19.48 us) keeps the thin margin of the first cut's buffer
(19.39 us), because the legs are off during it, so the start-up repair that
the review asked for with margin is met but not with margin. With the legs
on it took 14.7 us but overshot at typical, as listed above. The README's
table of the same run gives every row at every corner.

6. Layout
=========

Failures met while drawing the core in Magic, each with its cause and fix.

6.1 Miller network schematic shorted Rz's middle node to the output
-------------------------------------------------------------------

In the redrawn Miller network the output wire crossed Rz's middle wire at
the point where the rz_mid label sat, so xschem joined the two nets and
exited with status 10, and ``make extract`` stopped at the netlist. The
written netlist still looked right, because xschem named the nets before it
reported the short. The output port now sits at the right end of the
capacitor row, and no wire crosses Rz.

6.2 Amplifier bench current sources held near zero by optran
------------------------------------------------------------

The error amplifier's own bench takes its 1 uA bias inputs from ideal
current sources. With the ramped operating point of ``brimreg.toml``
(``optran``), those sources ended at about 3 % of their value, the tail
carried 0.16 uA instead of 5 uA and the bench read 2.2 uS. The block's
configuration uses a plain operating point, which converges at every corner
and gives 43 to 66 uS.

6.3 Narrow fingers under the Metal1 area rule
---------------------------------------------

The 0.3 um finger of the bias-off detector (MAP) left contact columns of
Metal1 below the M1.d minimum area, which the kit's deck flagged twice.
Every column of a finger narrower than 1 um now gets a short Metal1 stub
below the diffusion, as the bias reference's start-up pull-up already had.

6.4 Whole circuit on the drawn bias reference and Miller network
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

6.5 Wire capacitance of the drawn error amplifier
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

6.6 Whole circuit on the fully drawn core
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

6.7 Redrawn wiring of the drawn core
------------------------------------

The wiring of the error amplifier was redrawn after the extraction of the
CI run of commit e57405e. There fb ran about 395 um of Metal4 beside the
gate trunk, the pair's rows sat far from their NMOS cascodes so that fold_l
and fold_r ran 236 um side by side, trunks passed over five or six units on
one side of the pair and none on the other, and every tie ring, strap and
trunk was joined by a single cut.

The input pair, the enable's input pair and MRI now stand right of the
trunk field, so that no trunk passes over them and every unit of the pair
sees the same metal above it. The pair's rows are the last PMOS rows and
the NMOS cascode row is the first NMOS row. fb and ref come down a channel
of their own at the block's right edge, 3 um apart on either side of a
ground shield, and end at the pair. The gate trunk is at the far left of
the field. Contacts on a ring's net drop onto Metal3 rails over the ring's
top and bottom bands, which are cut down to the ring along their whole
length. Straps run only from their contacts to their net's nearest trunk
and land on it through four cuts, and every contact column lands on its
strap through two. The fold straps lie 3 um apart and change sides from row
to row, as fb and ref do in the pair's two rows.

The extracted capacitances before and after the redraw are compared in the
following table. A net's total is the sum of every capacitance on it, with
every other net taken as ground. The redrawn column is the redrawn script
with the device list of the latching comparator, extracted by ``signoff
run signoff/error_amplifier.toml -j 2``. Section 11.6 gives the figures of
the block with the slope paths added.

==================  =======  =======  ====
Net or pair         e57405e  Redrawn  Unit
==================  =======  =======  ====
fb                  227.6    134.9    fF
ref                 225.6    136.1    fF
gate                133.2    68.2     fF
fold_l              438.3    197.7    fF
fold_r              424.4    192.2    fF
tail                399.2    348.6    fF
gate to fb          20.4     none     fF
gate to ref         0.94     none     fF
fold_l to fold_r    83.5     18.1     fF
fb to ref           54.8     10.8     fF
==================  =======  =======  ====

Most of what remains on fb and ref is the pair's own gate wiring over the
tail well, 77 fF on each. The extracted wiring of the whole block fell from
4.08 to 2.91 pF. On that redrawn core ``signoff sim signoff/brimreg.toml
loop loop_cext --corner fast_hot -j 2`` gave phase margins of 73.98, 78.18,
87.60 and 92.27 degrees and island margins of 47.50, 52.78, 72.81 and 89.62
degrees (50 uA low, 50 uA high, full load low, full load high), against
73.03, 77.00, 86.24 and 90.66 and 46.76, 51.80, 71.59 and 88.03 degrees in
the CI run of e57405e.

The bias reference's PMOS mirror and 1:8 row gained one-finger end dummies
with every terminal on their ring's net, which LVS drops as in the
amplifier. The Miller network gained a substrate tie ring 2 um around both
rsil pieces, on a new vss pin, and the rsil bodies moved from vout to vss.

6.8 Well junctions missing from the extraction
----------------------------------------------

The kit's Magic extraction draws no junction between an n-well and the
substrate. Its extract section marks the n-well capacitance as values still
to be found, n-well appears only as a plate under metal and poly, and the
extracted netlists hold no diode and no area capacitance for any well. The
pair's well on tail (4753 um2, 329 um of edge in the redrawn block) should
add about 0.31 pF at 1.1 V, the enable's well on over_tail about 0.12 pF
and the replica's well on release_s about 0.02 pF, from the kit's only
n-well junction model (ddnwpsub, fitted for the isolation box, so a stand-in
only). One ngspice run of that model at the tail's size at tt and 1.1 V
gave 310.4 fF. The row stands in signoff/pending with a reason that starts
with 'tool:'.

The layout script lists every n-well rectangle with its net, and the wells
bench (``measure/wells.py``) merges them per net, adds one ddnwpsub of the
same area and edge for every well off vin inside the extracted amplifier,
and runs the island loop at 50 uA in both ranges and the psrr deck again.
Its rows phase_margin_wells and psrr_10k_wells stand in for the loop and
rejection figures until the extraction draws the junctions.

7. Crossing runs
================

The shortest bench of each block was run once, outside CI, at the three
crossings of the specification's ranges, with the drawn blocks extracted.
The command was ``make crossings`` (``signoff sim
crossings/brimreg_crossings.toml regulate bias_startup pass_dropout loop
startup range_change --corner slow_cold_bcs,fast_hot_low,slow_hot_low
--out build/crossings``, here with ``-j 8``) on commit ac01980, which
carries the third hand-over of section 5.9. The corners are slow_cold_bcs
(ss, -40 C, 1.62 V, bcs passives), fast_hot_low (ff, 105 C, 1.62 V) and
slow_hot_low (ss, 105 C, 1.62 V). The worst figure of each row at each
crossing is given in the following table.

====================== ============== ============== ============== =========
Row (bench)            slow_cold_bcs  fast_hot_low   slow_hot_low   Limit
====================== ============== ============== ============== =========
function (V)           1.2001         1.2000         1.2001         1.164 to 1.236
phase_margin (deg)     74.23          73.17          77.26          45 min
startup (us)           16.41          13.95          17.06          20 max
startup_overshoot (mV) 48.97          0.15           0.00           60 max
bias_startup (us)      10.33          10.13          10.28          12 max
pass_dropout (mA)      13.24          26.77          16.75          10 min
range_change (mV)      22.49          23.06          24.85          36 max
step_after_range (mV)  69.30          90.56          109.5          150 max
====================== ============== ============== ============== =========

The startup and range_change rows were run again on the pass device of
section 7.1 (commit bed8817, ``signoff sim crossings/brimreg_crossings.toml
range_change startup --corner slow_cold_bcs,fast_hot_low,slow_hot_low -j 2``)
and the table gives that run. The other rows are from commit ac01980 and
were not run again.

On commit ac01980 every row held at the crossings except range_change at
slow_cold_bcs, where RANGE rising at 1 mA gave 60.3 mV. No block stopped
working. With bcs passives the bias currents are higher and the MIM
capacitors smaller, so the range buffer's timer starts the hard switch
about a third sooner than at slow_cold, while aux still sits about 0.12 V
above the gate net. The hard switch then forced the two together. With the
timer charge at 0.1 uA (the commit before) the same case gave 79.0 mV, and
0.067 uA gave 44.5 mV in a run of the same deck outside the sign-off, at
the cost of a later hand-over at slow_cold. The third attempt of section
7.1 brings the case to 22.49 mV.

The first crossing run, on commit 25193ed with the first cut's range
buffer, gave range_change 162.0, 250.6 and 243.6 mV and start-up overshoot
55.13 mV at slow_cold_bcs. The other rows moved by less than 3 %.

``make crossings`` was run again on commit e57405e, whose circuit is the
one signed off in its CI run, in 4 minutes on eight cores. Every row held
at every crossing and no block stopped working. Its worst figures are given
in the following table.

====================== ============== ============== ============== =========
Row (bench)            slow_cold_bcs  fast_hot_low   slow_hot_low   Limit
====================== ============== ============== ============== =========
function (V)           1.2001         1.2000         1.2001         1.164 to 1.236
phase_margin (deg)     74.40          73.21          77.34          45 min
startup (us)           16.21          13.78          16.82          20 max
startup_overshoot (mV) 34.37          0.05           0.01           60 max
bias_startup (us)      10.33          10.13          10.47          12 max
pass_dropout (mA)      13.24          26.77          16.75          10 min
range_change (mV)      22.46          23.20          25.03          36 max
step_after_range (mV)  69.36          90.89          109.8          150 max
====================== ============== ============== ============== =========

7.1 Third attempt: a hard switch that waits for aux (pass_device)
-----------------------------------------------------------------

At slow_cold_bcs the soft path all but stops before aux reaches the gate
level. Near 0.8 V both soft transistors are below threshold, and a DC check
at 0.82 V on aux and 0.70 V on the gate net found 18 nA through the pair.
The loop meanwhile holds the gate net well below aux, because the nine
segments on aux already carry most of the load and segment 0 makes up the
rest. With the hard switch kept off, aux came within 30 mV of the gate net
only 18 us after RANGE rose at 1 mA, against 9 us for the timer. A
comparator alone would therefore have held the hand-over past the 20 us
wait, so the attempt adds a finish path as well. The additions sit in the
pass device, which keeps its ports, so the range buffer, the top level and
the benches are unchanged.

Finish path
  A 0.04 uA reference from ibias_n is mirrored into a PMOS diode on aux
  (MFD) and copied 1:1 from aux into the gate net (MFC). It is enabled in
  the high range from the time hard_l has fallen a PMOS threshold below
  VIN, about 1.3 us after the timer at slow_cold_bcs, until hard_h has
  risen. aux then keeps moving at a rate set by a bias current where the
  soft path stalls. At typical and fast_hot aux has arrived before the
  timer, and the path carries only its reference.

Arrival comparator
  A copy of an aux segment and a copy of segment 0 (MCA and MCG, 2/2 um,
  1/555 of a segment) are compared through a 1:2 NMOS mirror. arrived_l
  falls once the aux copy carries half the current of the gate copy, which
  is about 20 mV at -40 C in weak inversion. In the low range aux is at VIN
  and the comparator draws nothing.

Hold
  While arrived_l is high and hard_h low, an NMOS (MHC) clamps hard_l an
  NMOS threshold below VIN against the 0.13 uA ramp sink of the range
  buffer. At slow_cold_bcs hard_l then waits at about 0.75 V, below the
  point where the finish path is enabled and above the point where the
  hard PMOS conducts. Once aux has arrived, hard_l resumes its own ramp and
  the hard switch closes on a difference of about 20 mV instead of
  0.12 V. MHQ turns the hold off while hard_h is high, so a power-up or a
  supply dip in the high range keeps the hard switch on.

The hold has no time-out of its own. hard_h, which would release it,
rises only slowly while hard_l is clamped, so the timer is no longer a hard
upper bound on the hand-over. A comparator that never trips would leave the
hard switch open, and the finish path, which keeps pulling aux onto the gate
level, is what rules that out. The comparator copies are 2/2 um for
matching, and aux on the gate level gives a twofold margin on the trip
current.

Steps that failed on the way, each run with the range_change deck outside
the sign-off at the corner settings of ``signoff sim`` unless named:

Stronger NMOS half of the soft path
  A 2/2 um NMOS in place of the 0.45/10 um one closed the final gap at
  slow_cold_bcs, but it conducts hardest at the low gate levels of the
  low range, so aux fell early and the 1 mA edge gave +43.1 mV. fast_hot
  gave 46.3 mV.

Finish path from RANGE rising
  Enabled by the request alone, the finish path also sped up aux in its
  active range at fast_hot. The over-voltage comparator tripped, and
  range_change gave 358.5 mV.

Comparator on the hard PMOS gate
  Gating the hard PMOS's gate directly with the comparator left a power-up
  in the high range with the hard switch open, because aux never settles
  on the gate net without it. The output cycled, and range_change gave
  102.6 mV at fast_hot. With hard_h overriding the comparator, the
  release stepped the hard PMOS's gate by 1.26 V at once, and its overlap
  capacitance kicked the gate net by 35 mV (39.6 mV at slow_cold_bcs). The
  hold on hard_l replaced it, because hard_l then continues on its own
  ramp.

Hold node charged to VIN
  With MHQ on the VIN side of the clamp, the node between them sat at VIN
  while the clamp was off. The 1 to 10 mA step tripped the comparator,
  the clamp dumped that node into hard_l (+28 mV), the hard PMOS weakened,
  and step_after_range at slow_cold rose from 128.1 to 144.5 mV. MHS now
  ties the node to hard_l once hard_h has risen, which gave 131.0 mV.

Reference left on in the high range
  Without MFE3 the finish path stayed on through the high range, and its
  reference, drawn from aux, came out of the gate net. The regulation
  bench at typical (``signoff sim``) read up to 1.20114 V in the high
  range, against 1.20010 V before. MFE3 now turns the reference off once hard_h has risen.

The figures of the third attempt are given below, each from ``signoff sim
signoff/brimreg.toml BENCH --corner CORNER -j 2`` on the netlists of ``make
netlists``, with the drawn blocks extracted. The figures of the CI run of
commit a9f0c99 are in brackets.

======================= ============== ============== ============== ==============
Figure                  typical        slow_cold      fast_hot       Limit
======================= ============== ============== ============== ==============
range_change (mV)       21.68 (21.68)  16.95 (16.95)  32.14 (32.51)  36
step_after_range (mV)   84.19 (83.75)  131.1 (128.1)  89.04 (88.89)  150
startup (us)            14.56 (14.56)  19.48 (19.48)  11.62 (11.62)  20
startup_overshoot (mV)  51.82 (52.1)   48.13 (48.07)  17.58 (17.57)  60
function (V)            1.2001         1.2001         1.2000         1.164 to 1.236
iq_high (uA)            70.40 (70.39)                                100
iq_low (uA)             26.74 (26.74)                                30
======================= ============== ============== ============== ==============

At slow_cold_bcs, ``signoff sim crossings/brimreg_crossings.toml
range_change --corner slow_cold_bcs -j 2`` gave 22.49 mV (RANGE rising at
50 uA) and step_after_range 69.30 mV. The 1 mA edge that gave 60.3 mV now
rises by 16.8 mV. Both edges peak while the loop follows aux through the
finish path, not when the hard switch closes. step_after_range at slow_cold
lost 3 mV, because the gates of MHQ, MHS and MFE3 load hard_h, whose ramp
reaches 0.80 V instead of 0.86 V when the step comes.
The regulation bench at typical (``signoff sim signoff/brimreg.toml
regulation --corner typical --samples 0``) reads 1.20002 to 1.20010 V
over its thirteen settings, as before the attempt, and load_step at
slow_cold gives an undershoot of 79.83 mV against 79.7 mV before.

8. CI run time on the drawn core
================================

The CI run of commit 2f53a50 in a fresh clone (``bash .ci/run`` with an
empty HOME, eight cores) passed ``make test`` and the bias reference's
configuration (SIGNOFF PASS), and then spent about 65 minutes in the
regulation bench of ``signoff/brimreg.toml`` alone. The whole run ended
after 86 minutes with brimreg SIGNOFF OPEN (20 of 22 rows met, range_change
and model_agreement open) and SIGNOFF PASS for the three drawn blocks,
against a budget of 30 minutes. For its first 12 minutes it shared the machine
with the crossing runs of section 7. Each regulation run, one corner or one
mismatch sample, takes 10 to 11 minutes (335 s for a few), because the
bench powers the regulator up twelve times (three input levels, two loads,
two ranges), each time through the 40 us ramped operating point. A run
with ngspice's KLU solver took 17 minutes against 11, so the solver is not
the fix. The range buffer is the first cut's, so the added cost lies in the
repaired amplifier (62 devices) and the extracted netlists of the drawn
blocks. Which of the two dominates was not measured.

All 93 regulation runs finished after about 65 minutes. Their output
window over the nominal run and the 30 mismatch samples at each corner,
read from each run's log (``vout_min`` and ``vout_max``), is given in the
following table.

=========== ======== =============== =============== ================
Corner      Runs     Lowest (V)      Highest (V)     Limit (V)
=========== ======== =============== =============== ================
typical     31 of 31 1.19576         1.20383         1.164 to 1.236
slow_cold   31 of 31 1.19573         1.2037          1.164 to 1.236
fast_hot    31 of 31 1.19564         1.20375         1.164 to 1.236
=========== ======== =============== =============== ================

The CI run of commit a9f0c99 (``bash .ci/run`` in a fresh clone with an
empty HOME) passed in 19 minutes, of which the spec check of
``signoff/brimreg.toml`` took 1067 s, with brimreg SIGNOFF OPEN (21 of 22
rows met, model_agreement open) and SIGNOFF PASS for the three drawn
blocks. Two changes brought the run back into the budget. The regulation
bench now powers up once to the corner supply and then steps the input, the
load and RANGE within one 195 us transient, reading the output over the
last microsecond of each of its thirteen settings. At typical it gives
1.20002 to 1.20010 V, against 1.20001 to 1.20010 V from the twelve
operating points, in about 40 s instead of about 10 minutes. Its time step
is held to 50 ns. With 200 ns, 26 of the 93 runs of a CI run stopped with
"timestep too small" at node vin while RANGE fell (115 to 137 us). With 50
ns, the five failed runs that were tried again (the fast_hot nominal run
and four mismatch samples) finished, and ngspice's rshunt of 1 Tohm instead
rescued four of the five. The next CI run still lost one sample of 90
(typical, sample 24, at 128.9 us). The range buffer's fourteen internal
nodes (the stacks of its starved gates and the boost gate) had no wire
load, the same bare-node failure that section 5.4 met. With 5 fF on each of
them that sample finished at 50 ns, although at 200 ns one of three earlier
failures still stopped. The power-up operating point of every bench now
runs on 100 ns steps instead of 20 ns. The four loop cases at typical gave
the same phase margins to the last digit in 85 s instead of 155 s
(``signoff sim signoff/brimreg.toml loop --corner typical -j 2``).

8.1 A mismatch sample lost while RANGE fell
-------------------------------------------

The CI run of commit d187f2f (``bash .ci/run`` in a fresh clone with an
empty HOME) ended SIGNOFF FAIL for brimreg, because the regulation run of
typical sample 5 stopped with "timestep too small" at vin, 33 ns into the
falling RANGE edge at 115 us. The other 92 runs finished. Run again by
hand from its run folder, the sample stopped at the same instant. With
``.option rshunt=1e12`` in the deck it finished, and a gmin of 1e-15 did not
help. The CI run of commit 812f7aa, which carried the shunts, then lost
typical sample 21 in the same way, 37 ns into the same edge, so the shunts
only moved the failure. On that sample's run folder, run again by hand, the
trapezoidal method and a RANGE fall of 1 us instead of 0.1 us both finished
with all thirteen settings read in 117 s, and a time step of 20 ns finished
in 224 s. A run at 10 ns was stopped before it ended. The deck
now lets RANGE fall over 1 us, and the shunts are gone again. The edge is
no figure of this bench, and the range_change bench keeps its 10 ns edges.
The circuit event that stalls the time step in the 0.1 us fall was not
found. With the 1 us fall, all 93 runs of ``signoff sim signoff/brimreg.toml
regulation --corner typical,slow_cold,fast_hot --samples 30 -j 8`` on
commit 22e4908 finished in 28 minutes. vout_low_mismatch gave 1.1949,
1.1950 and 1.1946 V and vout_high_mismatch 1.2062, 1.2063 and 1.2059 V
(typical, slow_cold, fast_hot). The CI run of commit e57405e (``bash
.ci/run`` in a fresh clone with an empty HOME), which carries the same deck,
finished all 93 runs and ended SIGNOFF PASS for brimreg with the same
figures: vout_low_mismatch 1.1949, 1.1950 and 1.1946 V and
vout_high_mismatch 1.2062, 1.2063 and 1.2059 V.

The CI run of commit d187f2f took 51 minutes, against the 30 minutes that
CI aims at. The
regulation bench alone took 30 minutes, with 115 to 203 s for each of its
93 runs on eight busy cores. One run alone on an idle machine took 95 to
100 s, against about 40 s measured for the same deck when it was
introduced, and the nominal run at typical took the same time on commit
420a588, before the changes of sections 4.11, 7.1 and 10.1. The slower
runs therefore do not come from those changes. Whether the machine or an
earlier change is the cause was not found. In the CI run of commit
e57405e, the 93 regulation runs took 48 to 65 s each (median 53 s, read
from the times of each run folder's deck and log), and the whole CI run
took 22 minutes on eight cores. That commit differs from 22e4908 only in
the model bench and the documents, so the circuit and the deck were the
same, and the slower runs above are put down to the machine they ran on.

9. Model
========

The Verilog-A model (``model/brimreg.va``) holds the loop as its
equations. The amplifier's output current saturates at its tail It =
It0(RANGE) + k Isense, and gm1 and 1/R1 are proportional to It. Each pass
segment follows an EKV law of its gate voltage, and RANGE sets the segment
count and the tail through a lag. The Miller network, divider, fb
capacitances, output capacitor and bleed are plain elements. The
over-voltage pull-up is a lagged comparator with hysteresis. The model bench (``python3 -m
measure.model``, bench ``model`` of the sign-off) runs at every corner. It
measures every parameter by block runs of the same netlists (``measure.
model_params``, decks in ``benches/model/``), compiles the model with
OpenVAF into its run folder, and runs ``benches/loop.sp`` at 10 mA in the
high range twice, once on the transistors and once with the model in place
of ``brimreg_core``, so Tian's probe sits at the same place in both.

The failures met while building the block runs are listed below.

9.1 Sweeps cost one power-up per point
--------------------------------------

A ``dc`` sweep of the pass gate over the core ran the 40 us ramped
operating point at every point, about 8.5 s each, so a 320-point sweep
would have taken 45 minutes. Every sweep is now a slow transient ramp after
a single operating point, and the small-signal figures of the amplifier
come from 20 mV and 10 mV ramps of its held output and of fb. At slow_cold
and 50 uA these agree with an AC run of the same block within 3 % (gm1
89.2 against 89.3 uS, R1 133 against 134 Mohm, 0.149 pF at the output,
0.66 against 0.64 pF at fb). The pass device alone needs no ramped start,
so its capacitances still come from AC runs. A whole corner takes about
two minutes on one core.

9.2 Over-voltage path still on after the input sweep
----------------------------------------------------

At slow_cold the over-voltage path kept about 27 uA flowing into the held
output for some 5 us after fb came back from +150 mV, and R1 read 820 ohm.
The input sweep now comes last in each load point's slot, after the output
step and the fb ramp, and the run stops when the held output draws more
than half the tail at zero input.

9.3 Output capacitance of the switched segments
-----------------------------------------------

In the high range the capacitance seen at vout rises with load, from about
1.3 pF at 50 uA to 16 pF at 10 mA (typical). vout reaches the nine switched
segment gates through their gate-drain capacitance and the segment switches'
resistance, and those segments' transconductance turns that into a current
at vout that leads the voltage. It is not junction capacitance, and it
grows where the switches are weakest. The model takes the mean over the
three loads, and the run keeps the value at each load.

9.4 Segment release after RANGE falls
-------------------------------------

request_h follows a falling RANGE within a few nanoseconds, but the
segments go on conducting while their pull-up raises the shared segment
gate. tau_fall is therefore taken when that gate is a threshold (the fitted
v_th) below vin, 5.8 us at typical. The request_h and hard_h times are kept
beside it in the run's points.

9.5 Over-voltage pull-up as a comparator
----------------------------------------

The first model added the over-voltage current as a smooth step of the
input with no memory. On the long records it let go as soon as fb came
back below the trip, so the model's output after a load release showed
none of the dip that the transistors showed. The pull-up is now a
comparator with hysteresis whose state lags by one time constant when it
turns on and another when it turns off. ``benches/model/overvoltage.sp``
holds the gate and steps fb to +30 mV and to -20 mV for the delays, then
ramps it at 1 mV/us through the trip and back through the release. On
commit 420a588, before the change of section 4.11, the run at typical
(``signoff sim signoff/brimreg.toml model --corner typical``) read 37.0 uA,
a trip at 9.0 mV and a release at 1.1 mV, and delays of 0.57 us on and
1.16 us off. The unity-gain error was unchanged at 8.4 %.

After the change of section 4.11 the pull-up switches on within 0.18 us at
fast_hot, and ``make model`` stopped there with "over-voltage release
4.94 mV is not below its trip". The current had been taken as the
difference between the end of the +30 mV step and a window 0.15 to 0.3 us
after it, which the faster path had already entered. The current came out
as 4.6 uA, and half of it was crossed by the amplifier's own slope on both
ramps. The current is now read from the largest jump on the rising ramp,
less the amplifier's slope across it, and each delay is read at half that
jump. On the data of that run the three corners give 15.1, 10.8 and
15.1 uA (typical, slow_cold, fast_hot), trips at 9.07, 7.86 and 9.32 mV
and releases at 4.14, 2.31 and 6.34 mV.

9.6 Long records stopped by the comparator's lag
-------------------------------------------------

With the parameters of the pull-up of section 4.11 (15.1 uA, 9.07 mV trip,
4.14 mV release, 0.34 and 0.62 us lags at typical), the long record at
typical stopped at 1.71 ms with "timestep too small" on the model's
implicit equation, in ``make model`` on a fresh clone of commit 812f7aa.
The state node chose its on or off time constant by a hard comparison of
the state with its target, so its derivative jumped as the two crossed.
The choice is now a tanh blend of the two rates over 0.02 of the state's
swing. The three records then finished in 31 s (typical) and 51 s
(slow_cold and fast_hot together) on the model bench's parameters of that
run.

10. Datasheet curves
====================

10.1 Rebound after the step that follows RANGE rising
-----------------------------------------------------

On commit 959f0ec, ``signoff sim signoff/brimreg.toml range_change --corner
slow_cold,typical,fast_hot -j 3`` showed the output at slow_cold rising to
1.2512 V at 181.48 us, after the 131.1 mV undershoot of the 1 to 10 mA
step that comes 20 us after RANGE rises. It stayed above the 1.236 V edge
of the accuracy window for 0.56 us. Typical and fast_hot stayed at or below
1.2001 V after the same step. No row bounds the overshoot after a load
step, so nothing gated it.

The cause was found in a probe copy of the run folder's deck that also
wrote the gate net, aux, hard_h and hard_l. At slow_cold the timer passes
its threshold 12.75 us after RANGE rises and aux reaches the gate net at
15.5 us, so hard_l leaves its hold and hard_h starts its ramp on the range
buffer's 0.07 uA into CHH at about 0.18 V/us. At the step hard_l was at
0 V but hard_h only at 0.79 V, and it came within 0.1 V of VIN at
184.2 us. With the gate net at 0.81 V the NMOS half of the hard switch was
off, and the PMOS half is weak at -40 C. During the step the gate net fell
to 0.31 V while aux lagged at 0.61 V, and that lag in the loop made the
output overshoot after the undershoot.

A first fix widened MH9 in the range buffer from 1/2 um to 8/2 um (commit
2f746bd). It removed the rebound at slow_cold, but ``signoff sim
crossings/brimreg_crossings.toml range_change startup --corner
slow_cold_bcs,fast_hot_low,slow_hot_low -j 3`` gave range_change 67.2 mV at
slow_cold_bcs (RANGE rising at 1 mA, 1.2672 V). While the hold keeps hard_l
an NMOS threshold below VIN, both transistors of the hard_h inverter
conduct, and the 0.55 uA source beat the inverter's 0.17 uA sink. hard_h
rose at 10.5 us, before aux arrived at 11.3 us, turned the hold off
through MHQ, and the hard switch closed on the full difference between aux
and the gate net. The range buffer's ramp must therefore stay slow for as
long as hard_l is held.

The fix (commit df3c4e8) keeps MH9 at 1/2 um and adds a rise path to the
pass device. MHR1 (7/2 um, about 0.5 uA from ibias_n) feeds hard_h through
MHR2, on once hard_l has fallen, and MHR3, on once arrived_l has fallen.
hard_h then reaches VIN about 1 us after aux has arrived, and the rise
path is off in the low range, where arrived_l is high, and once hard_l
rises after RANGE falls. The gate net now falls from 0.81 to 0.57 V during
the step at slow_cold, and aux stays within 11.3 mV of it (299.6 mV
before the fix).

The times of the hand-over after RANGE rises at 1 mA, from probe copies of
the decks of the runs below, are given in the following table. The timer
time is timer_h passing mid-rail, arrival is aux within 20 mV of the gate
net, and the end is hard_h within 0.1 V of VIN.

============================ ========= ========= ========= =============
Time after RANGE rises (us)  typical   slow_cold fast_hot  slow_cold_bcs
============================ ========= ========= ========= =============
timer                        9.14      12.75     6.42      8.42
aux arrived                  5.34      15.50     2.97      11.38
hard_h at VIN, fix           11.71     16.76     8.13      12.19
hard_h at VIN, before        18.07     24.16     13.47
============================ ========= ========= ========= =============

The slow_cold_bcs times come from a probe copy with the same devices under
other names, whose printed figures equal those of the crossing run, and
the times before the fix come from a probe copy of the run on commit
959f0ec. The fast_hot_low and slow_hot_low crossings were not probed.

The figures of the fix are given below, from ``signoff sim
signoff/brimreg.toml range_change --corner slow_cold,typical,fast_hot -j 3``
and the crossing command above, both on commit df3c4e8 with the drawn
blocks extracted. The rebound columns are read from each run's
range_change.dat after 180 us. The figures before the fix come from the
run on commit 959f0ec above and, for the crossings, from section 7.1.

============================ ========= ========= ========= ============= ============ ============ ======
Figure                       typical   slow_cold fast_hot  slow_cold_bcs fast_hot_low slow_hot_low Limit
============================ ========= ========= ========= ============= ============ ============ ======
highest after the step (V)   1.2001    1.2001    1.2000    1.2001        1.2000       1.2001       1.236
range_change (mV)            21.67     16.94     32.02     22.44         23.14        24.98        36
step_after_range (mV)        84.09     81.55     89.05     69.42         90.57        109.6        150
step_after_range before (mV) 84.19     131.1     89.04     69.30         90.56        109.5        150
============================ ========= ========= ========= ============= ============ ============ ======

The crossing run also gave startup at most 17.06 us and startup_overshoot
at most 47.32 mV. ``signoff sim signoff/brimreg.toml startup load_step loop
regulation quiescent --corner typical --samples 0 -j 3`` on the same commit
gave startup 14.54 us, startup_overshoot 47.85 mV, undershoot 84.00 mV,
phase margin at least 75.93 deg, regulation 1.20002 to 1.20010 V, iq_high
70.40 uA and iq_low 26.74 uA. ``signoff sim signoff/brimreg.toml startup
load_step --corner slow_cold,fast_hot -j 3`` gave startup 19.46 us at
slow_cold, startup_overshoot at most 46.17 mV and undershoot 79.82 and
88.92 mV. The datasheet's RANGE change curve was not redrawn.

11. Transients within the ratings
=================================

11.1 Enable and slope paths
---------------------------

The latching over-voltage comparator of section 4.5 is gone. Three small
circuits in the error amplifier take its place, and none of them draws
current from the gate net or the tail while the output is still.

- The enable is a PMOS pair on fb and ref (18/2 um each, 1 uA tail) with
  diode loads. A sink of half the tail on each load (MOSA, MOSB) holds the
  mirror MOX off at rest. Past about 5 mV of fb above ref MOX sinks eight
  times the excess against a 0.5 uA keeper and pulls over_g low.
- The rising-output path senses the output's slope through 2.3 pF (CD1,
  CD2) into a diode node held at 0.1 uA. Its mirror has a dead zone of
  0.1 uA of capacitor current (about 43 mV/us), and past it the path sources
  fifty times the excess into the gate, 250 times in the high range, through
  a switch that the enable closes.
- The falling-output path senses the output through 1.16 pF (CU) and the
  input through 0.6 pF (CF) into a diode node held at 1 uA. When the
  capacitors draw more than 0.1 uA out of it, the mirror's excess sinks
  gate current, thirty times the excess, limited to about 27 uA. Its mirror
  share (MUS, 1.8 uA) and its output (MUQ) are switched on in the high
  range only. A follower (MUC) from a two-diode replica catches
  the node about 0.2 V below its bias after a collapse of the supply.

A path driven by the output's slope can only push the gate while the output
still moves. When the pass current matches the load, the output stops and
the push stops, so the path cannot carry the gate past the level that the
new load needs. A path driven by the level of fb keeps pushing for as long
as the output stays high, which it does while the charge already stored in
the output capacitor drains, and so it overshoots the gate. That difference
is the reason for the change, as the attempts below show.

11.2 Attempts at the load release
---------------------------------

Each attempt below replaced the over-voltage group in a trial netlist of
the amplifier typed out in build/ and not committed. The figures come from
``signoff sim`` of the load_release bench at typical on the schematic of
the amplifier, with the bias reference and the Miller network extracted.
The first pair of figures is the high range (10 mA to 50 uA), the second
the low range (1 mA to 50 uA).

============================================ =============== ===============
Trial                                        High range      Low range
                                             peak / lowest   peak / lowest
============================================ =============== ===============
latching comparator (before)                 72.0 / 1.0645   47.1 / 1.1397
no over-voltage path at all                  214.7 / 1.1997  133.0 / 1.1998
proportional pull-up, about 140 uS           164.5 / 1.1793  126.4 / 1.1999
level-switched 12 uA source                  90.3 / 1.1487   67.5 / 1.1820
level-switched, limited by a pass replica    94.3 / 1.1862   67.9 / 1.1817
slope path, 2.3 pF, gain 100, enabled        109.6 / 1.2001  79.9 / 1.2000
slope path, fast mirrors, gain 150           61.8 / 1.1870   33.0 / 1.1869
============================================ =============== ===============

Peaks are in mV above the level before and lowest outputs in V. The
proportional pull-up fades as fb returns, but at 20 mV of fb above ref it
already doubled the loop's transconductance, and the loop_fast bench gave
25.0 degrees with 300 pF at 50 uA in the high range (typical). Its release
still peaked at 164 mV. The level-switched source turned on while the load
was still ramping, cut the pass current below the load, and the output
fell 100 mV in 0.1 us before it rebounded. With a faster enable the same
source took the output to 1.36 V on the rebound. Only the slope path kept
the lowest output at the level before, and with short mirrors (L = 0.5 um)
it also met the peak.

11.3 Failures of the slope paths
--------------------------------

The falling path first sensed the output through a PMOS diode node on VIN.
That node follows VIN, so a rising input drew current through its capacitor
exactly as a falling output does, and the path pulled the gate down while
the input rose. The line_step bench at typical gave 168 to 189 mV on the
rising edge. The node is now an NMOS diode node on vss, and the VIN
capacitor (CF) was added to the same node on purpose, so that a falling
input now reads as a falling output.

With the large shares of both paths in both ranges, the operating point of
the loop bench stopped with "timestep too small" in the low range at
fast_hot, at 50 uA and at 1 mA, and so did loop_fast and loop_cext in some
low-range cases. Segment 0 alone loads the gate net in the low range, so
each path's own loop through the pass device is several times faster there
than in the high range and rings with the mirrors' delay. The large shares
(MDQH, and MUQ through MUSW) now act in the high range only, and the low
range keeps a tenfold rising path. The low range needs no falling path,
because its step from 50 uA to 1 mA undershoots by 82 to 95 mV.

The startup bench drops the input from 1.62 V to 0 V in 0.2 us between its
two ramps. CF and CU dragged the falling path's node far below its bias,
and its 0.5 uA bias needed microseconds to bring it back, while the mirror
pulled the gate down with its full 12 uA. The second ramp then overshot by
68.3 mV at slow_cold in the low range at 50 uA, against 1.3 mV before. The
follower MUC from a replica of two diodes now catches the node about 0.2 V
below its bias. The same case then gave 45.7 mV.

Two traps of the tools cost time on the way. The loop_fast bench first
held the gate with a plain current source, and optran left it at zero, so
40 uA appeared to move fb by only 1.5 mV. The hold is now a transconductor
driven by a voltage source, which optran ramps like the supplies. Its case
without island decoupling first used 1 fF on the 0.2 ohm ESR, a time
constant of 0.2 fs, which stalled optran. That case now uses 1 Gohm.

The supply_ramp deck stops with "timestep too small" at 87 us in one case
at typical when the amplifier comes from its schematic, and it does so with
the latching comparator of e57405e too (its full-load high-range case). The
extracted amplifier of the CI runs has never stopped there. Sign-off runs
on the extracted amplifier only.

11.4 Input steps
----------------

The line_step bench steps the input from 1.62 to 1.98 V and back with 1 us
edges at 50 uA and at full load in both ranges. It sets the input levels
itself, so the corner's supply does not enter it. The three attempts are
listed below with the largest excursion of the four cases at typical.

1. The falling path on a PMOS diode node on VIN (section 11.3): 197 mV.
   The rising edge made it worse, as explained there.
2. The rising path alone, enabled past 5 mV: 197 mV, now on the falling
   edge in the low range at 50 uA, where the gate must fall with the input
   and only the low range's tail pulls it. The rising edge stayed between
   41 and 48 mV.
3. The feed-forward capacitor CF from VIN into the falling path's node,
   which sinks gate current while the input falls: 47.9 mV at typical
   (trial netlist, rising edge in the high range at 50 uA) and 141 mV at
   slow_cold in the low range at 50 uA, where the falling path is now off.

The kept design has the falling path in the high range only (section
11.3), so the low range is back to the second attempt's figure. The CI run
of a6d51a2 gave 200.5, 231.7 and 171.7 mV (typical, slow_cold, fast_hot),
all in the low range at 50 uA on a falling input, and 51.9 to 74.1 mV in
the high range. The row is still missed, so it stands in signoff/pending
with its best figure. A falling input in the low range at 50 uA is the worst case: the
gate must follow the input down against 14 pF of Miller capacitance with a
5 uA tail, and the loop's unity-gain frequency there is 0.2 to 0.3 MHz.

11.5 Loop with the enable held on
---------------------------------

The loop_fast bench holds fb 20 mV above ref, four times the enable's
threshold, by sinking a DC current from the gate net, and then measures the
loop with Tian's probe at 50 uA in both ranges, with and without the 300 pF
island decoupling. The sink is found by secant steps from below, because a
sink beyond what the amplifier can answer leaves no operating point at all.
With the enable on, neither slope path adds transconductance, since each
acts on the output's slope through its dead zone and the output is still.
The held state only steers the input pair, which lowers gm1. On the
schematic of the amplifier at typical the bench gave 56.86 and 61.06
degrees with 300 pF and 78.26 and 81.95 degrees without (low and high
range), at hold currents of 1.19 and 1.90 uA.

11.6 The slope paths drawn
--------------------------

The enable, the two slope paths and their five capacitors were added to the
redrawn amplifier of section 6.7. The block is now 221.5 by 551.1 um, and
``signoff run signoff/error_amplifier.toml -j 2`` ended SIGNOFF PASS with gm
of 53.3, 65.7 and 43.0 uS (typical, slow_cold, fast_hot). The capacitors
stand in one row under the transistor rows, so the dv and du trunks run
several hundred micrometres from their bias devices near the top, far from
gate, fb and ref but not short. The extracted totals are listed below,
summed over every capacitance on the net with the MIM capacitors
themselves left out.

==================  =======  =====
Net or pair         Total    Unit
==================  =======  =====
fb                  137.6    fF
ref                 140.1    fF
gate                86.4     fF
fold_l              201.7    fF
fold_r              198.2    fF
tail                352.6    fF
dv                  85.1     fF
du                  87.3     fF
gate to fb          none
gate to ref         none
fold_l to fold_r    16.8     fF
du to gate          0.19     fF
==================  =======  =====

The kit's generator names each generated cell by a short hash of its
parameters. Two of the new devices collided, and the generator drew one
over the other's cell without a message, which failed DRC and LVS. The
script now renames every generated cell after its instance.

11.7 Model of the slope paths
-----------------------------

The model's lagged comparator is gone. The enable is a tanh of fb above
ref with its own lag. The rising path is a gain on the output's slope past
a dead zone, limited to the current it gave on a 1 V/us ramp, and the
falling path is a gain on the output's falling slope plus a share of the
input's, with its own limit and lag. From the pins only the product of each
path's gain and capacitor can be measured, so the model is written in those
products (microamperes per V/us) and the dead zones as slopes. The decks
``benches/model/slope_up.sp`` and ``benches/model/slope_down.sp`` hold the
gate at the 1 mA level and the pass device's own output at 1.2 V, and ramp
vout or vin at several slopes.

The first model held the rising path's current through a fixed lag taken
at its steepest settled ramp (0.36 us at typical) and let it fall to zero
at that lag when the output stopped. On the 10 mA to 50 uA release it kept
pushing the gate for tenths of a microsecond after the output peaked, and
the model's output fell 85 mV where the transistors' fell by nothing, so
model_steps read 8.5. Two changes in the equations followed what the
circuit does. The diode node settles faster the more current it carries,
so the lag is a charge over that current, measured from every settled ramp
(1/lag against current is a straight line). And a falling output drives the
node down through the same capacitor, so the path's state follows the
signed slope down to minus its limit and only its output is cut at zero.
With both, ``signoff sim`` of the model bench at typical, with the
amplifier from its schematic, gave model_steps 0.61: undershoot 58.1
against 66.2 mV, overshoot 48.8 against 48.7 mV, and a release dip of
0.1 mV against none.

11.8 Sizing on the extracted amplifier
--------------------------------------

The drawn amplifier adds about 85 fF of wiring to each sense node and more
to the mirror nodes, and it answered more slowly than its schematic. The
runs below are ``signoff sim signoff/brimreg.toml BENCH --corner
typical,slow_cold,fast_hot -j 6`` on the extracted core of the working
tree at each step, the worst case in the high range at fast_hot.

=========================================== =============== ============== =============
Step                                        release (mV)    step from      range_change
                                                            minimum (mV)   (mV)
=========================================== =============== ============== =============
rising x150, falling x15 at 0.8 uA          95.46           151.4          25.46
rising x200, falling x20 at 0.8 uA          90.03           152.7          not run
rising x250, falling x15 at 1.8 uA, its     85.83           115.8          59.91
bias switched by range
the same, the 1 uA bias always on           86.66           130.5          25.47
=========================================== =============== ============== =============

A larger output device of the falling path made the step from minimum load
worse, because the path's mirror node charges from the mirror share alone
and the larger gate only slowed it. A larger share sped the node up, but
it costs quiescent current, and iq_low had 0.4 uA to spare. The share and
the output are therefore switched on in the high range only, where the
low range does not need them (section 11.3). Switching the sense node's
own bias as well left that node to recover for microseconds after RANGE
rose, and the mirror pulled the gate down during the hand-over, so
range_change rose to 59.9 mV at fast_hot. That bias now stays on in both
ranges, and iq_low read 29.30 uA at typical.

The supply_ramp deck at 500 ns of largest step stopped with "timestep too
small" at 1.08 ms, in the brown-out's recovery through the dropout point,
at typical and fast_hot at 10 mA in the high range on the extracted
amplifier. A rerun of the same deck stopped at the same point, and with
the largest step at 200 ns it finished with a peak of 1.2036 V. The deck
now steps at most 200 ns.


11.9 CI run of a6d51a2
----------------------

``bash .ci/run`` in a fresh clone of commit a6d51a2 with an empty HOME
ended SIGNOFF FAIL for brimreg after 2569 s of spec runs (43 minutes for
brimreg alone), while bias_reference, error_amplifier and miller_network
ended SIGNOFF PASS and both planted circuit faults were caught. The rows
that failed are listed below with their cause and the change that
followed.

- vout_low_mismatch and vout_high_mismatch. Two of the 90 mismatch runs
  stopped with "timestep too small" at 124 and 129 us, and among the runs
  that finished the highest output reached 1.316 to 1.330 V in one or two
  samples at every corner. The falling path's mirror share (1.8 uA) sat
  only 10 % below its sense mirror's rest current (2.0 uA), in devices of
  1/0.5 and 2/0.5 um, so in those samples the share won at rest and the
  path sank up to 27 uA from the gate in the high range. MUD and MUM are
  now 2/2 and 4/2 um and the share is 1.2 uA, 40 % below the rest current,
  which limits the path to 18 uA and raises its dead zone to 0.4 uA. Both
  stopped runs finished when their decks were rerun with a largest step of
  200 ns (1.1985 and 1.1994 V lowest). On the whole set with the new sizes,
  though, a largest step of 200 ns stopped 17 of 79 finished or stopped
  runs at 115.4 us, as RANGE falls at 1 mA, and the highest output over the
  finished ones was 1.2026 V. The deck's own largest step is its 50 ns
  print step, so 200 ns had loosened it, and the deck keeps its own. With
  its own step, ``signoff sim signoff/brimreg.toml regulation --corner
  typical,slow_cold,fast_hot -j 6`` on the extracted amplifier with the new
  sizes still stopped 3 of the 90 mismatch runs (typical samples 18 and one
  other, one at fast_hot) between 124 and 129 us, while the range buffer
  hands the segments back after RANGE fell at 1 mA. The finished runs gave
  1.182 to 1.2027 V, with sigma 4.4 mV on the lowest output at slow_cold.
  The cause of the stops was not found, and the two mismatch rows stand in
  signoff/pending.
- model_agreement and model_steps at slow_cold. The line of 1/lag against
  current crossed zero below the origin there, and the model bench stopped.
  A floor below zero has no meaning, so the line is then taken through the
  origin. After the falling path's mirror was resized (first item), the
  model bench at slow_cold stopped again, because only the two steepest
  output ramps of ``benches/model/slope_down.sp`` now pass the path's dead
  zone of about 0.34 V/us. A retimed deck with ramps of 0.4 to 1.5 V/us put
  the slow_cold ramps into the limit (6.8 uA there), and at typical and
  fast_hot no input ramp fell between the dead zone and the limit, so the
  bench stopped at all three corners. The retimed deck was not kept, and
  both model rows stand in signoff/pending until the deck finds each
  corner's dead zone and limit by itself.
- phase_margin_wells and psrr_10k_wells. The kit's full junction model,
  with its 500 kohm series resistance, stalled the loop deck's transient
  operating point in the low range at every corner. The bench now reads the
  junction's capacitance at the corner with a small deck of its own and
  adds that capacitance to the amplifier.
- line_step missed, as listed in signoff/pending (231.7 mV at slow_cold,
  low range, 50 uA).

The same run gave release_overshoot at most 86.66 mV, release_lowest at
least 1.1886 V, step_from_minimum at most 130.5 mV, phase_margin_fast at
least 50.23 degrees, startup at most 19.57 us, startup_overshoot at most
41.35 mV and range_change at most 25.47 mV, all at fast_hot or slow_cold,
and supply_ramp at most 1.2090 V.

11.10 Model bench and the resized falling path
----------------------------------------------

Commit e4057e3 biased the falling path at 0.5 uA with a x6 mirror against a
2.33 uA share, and its output MUQ sinks about 15 times the excess. The
path's dead zone fell to 0.09 to 0.19 V/us and its limit to 12 to 37 uA
over the three corners, and ``make model`` on e4057e3 stopped in the block
measurement of the path. At typical and slow_cold fewer than three of the
five output ramps of ``benches/model/slope_down.sp`` stayed below the
limit, and at fast_hot no input ramp fell between the dead zone and the
limit.

The deck now lets vout fall at 23 slopes from 0.02 to 2.7 V/us, each 1.25
times the one before, for 3 us or by 0.9 V, whichever comes first. The
bench stops if the slowest ramp gives more than 2 % of the largest current
or if one of the two steepest gives less than 98 % of it, so that a path
outside the series fails instead of being misread. The settled ramps below
70 % of the limit give gain, dead zone and width. In the last third of each
ramp that lasts 1.8 us or more, vin falls by 0.1 V on top, and each such
ramp whose current stays between 10 and 70 % of the limit gives one reading
of the input weight. The old deck's vin ramps fell by 0.3 V, which took vin
to 1.32 V at slow_cold, and the amplifier's output current ran off to 0.8
mA there.

A copy of the extracted amplifier with a 0 V source under MUSW, typed out
in build/ and not committed, gave the transistors' falling-path current on
the load step at typical. On the step from 1 to 10 mA it reached 0.15 uA.
The model's equations of the time, run in numpy on the same output
waveform, sank up to 5.3 uA for more than a microsecond, because they
applied the lag after the dead zone. In the circuit the lag is that of the
capacitor node du, and the mirror's dead zone and limit come after it. The
model's falling path now lags the linear drive and cuts only its output at
zero and at the limit, as its rising path already did. Its lag is read at
the 63 % point of every settled ramp between 10 and 70 % of the limit,
through the slope that the fitted path needs for that current, and the
median is kept. The ramps of each corner gave lags within 10 % of each
other.

The bench runs on the working tree before the model changed gave
model_steps 1.90, 3.37 and 5.46 (typical, fast_hot, slow_cold). With the
new falling path alone, the model's load steps, rerun in build/ against the
transistor results of those runs, gave 1.70 at typical, where the model
overshot by 71.2 mV against 53.2 mV, and 5.45 at slow_cold, where it
overshot by 116.4 mV against 55.7 mV. Both came from the rising path's
reading. Its fit of gain, dead zone and width stopped in one of several
local minima, and currents equal to four digits gave a gain of 393 pF in
one run and 335 pF in another (microamperes per V/us). At slow_cold the
line of 1/lag against current crossed zero below the origin, so lag_floor
was set to zero, and the model's rising state, whose rate is its own
current plus that floor, never left zero. The rise times were no lag in any
case, since the path gives nothing until the lagged slope has passed its
dead zone. The fit now starts from three widths and keeps the best, the
rising path is fitted on its ramps below 70 % of its limit as the falling
path is, and lag_charge and lag_floor are fitted by running the model's own
state equation on the four ramps against the measured currents.

The figures below come from ``signoff sim signoff/brimreg.toml model
--corner CORNER -j 1`` on commit f50d44a, typical and slow_cold side by
side and fast_hot alone. Gains are in pF, which is microamperes per V/us.
Both rows are met at all three corners and have left signoff/pending.

=========  ===============  ===========  ======  =========  =====  =====  ======
Corner     model_agreement  model_steps  k_down  s_down     limit  lag    input
           (%)                           (pF)    (V/us)     (uA)   (us)   weight
=========  ===============  ===========  ======  =========  =====  =====  ======
typical    8.34             0.493        69.1    0.127      23.06  0.347  0.415
slow_cold  10.26            0.318        57.2    0.091      12.16  0.420  0.384
fast_hot   6.66             0.881        77.0    0.192      37.29  0.289  0.396
=========  ===============  ===========  ======  =========  =====  =====  ======

The worst term of model_steps is the release dip at typical and fast_hot,
42.76 mV in the model against 33.95 mV at fast_hot, and the undershoot at
slow_cold. The model still lacks the charging of the mirror node um, which
sits near vss at rest and must rise to MUP's threshold before MUQ conducts,
so on short falls the model's path answers a little early. The input weight
falls from about 0.5 to 0.3 as the path nears its limit, and the model
keeps the mean.

The slope decks now step at most 50 ns instead of 20 ns. Both decks were
run at typical with each step and read with the new code, the rising deck
in its old order and the falling deck before the levels of its five slowest
ramps were corrected. The larger step moved the falling path's gain, dead
zone and limit by at most 0.02 %, its lag by 0.16 % and its input weight by
0.11 %, and the rising path's gain, dead zone and limit by at most 0.03 %,
lag_charge and lag_floor by 0.65 and 0.91 % and the enable's figures by at
most 0.37 %. The steep ramp of ``benches/model/slope_up.sp`` now follows
the four slow ramps, and the low range stops after it at 130 us, since its
enable is not read. The high range stops at 215 us, after its last reading.
The deck times below were taken at fast_hot, the old decks from e4057e3
alone or two at a time on eight cores, and the new ones inside the bench
run above.

=================  ========  =======
Deck               Before    After
=================  ========  =======
slope_up, high     108.8 s   50 s
slope_up, low      113.5 s   36 s
slope_down         76.4 s    53 s
=================  ========  =======

The bench at fast_hot took 384.7 s. On e4057e3 it stops at slope_down, so
its full time could not be taken, and with the old slope decks it would
have taken about 545 s by these deck times.

11.11 CI run of 53ab7a6
-----------------------

``bash .ci/run`` in a fresh clone of commit 53ab7a6 ended SIGNOFF FAIL for
brimreg after 1948 s of spec runs and 2071 s in all. The rows that failed
or stood open are listed below with their cause and the change that
followed.

- step_from_minimum in the high range, 159.7, 151.6 and 174.3 mV at
  typical, slow_cold and fast_hot. The falling path's share had been cut to
  1.2 uA for mismatch (section 11.9), and its dead zone of 0.4 uA of
  capacitor current (about 0.34 V/us) held the path off for most of the
  load's 1 us edge. The dead zone is the rest sink less the share, so it
  shrinks with the sense node's bias while the mismatch margin, a ratio of
  two mirrors, stays. The trials below are ``signoff sim`` of the
  load_release bench at fast_hot in the high range, on the amplifier's
  schematic with the other drawn blocks extracted.

  The table lists each trial's bias, mirror ratio and share, with the
  share's margin below the rest sink.

  ============================================== ============== =============
  Trial                                          margin         step from
                                                                minimum (mV)
  ============================================== ============== =============
  1 uA, x2, 1.2 uA (53ab7a6)                     40 %           168.3
  1 uA, x4, 3 uA                                 25 %           150.1
  1 uA, x3, 2.33 uA                              22 %           143.7
  the same, CU doubled to 2.3 pF                 22 %           130.8
  0.5 uA, x6, 2.33 uA                            22 %           135.5
  0.5 uA, x8, 3 uA                               25 %           137.9
  0.5 uA, x6, 2.33 uA, CU doubled                22 %           123.2
  0.5 uA, x6, 2.33 uA, CU tripled                22 %           118.7
  ============================================== ============== =============

  The larger mirror loads the sense node with its gate, so x8 answered more
  slowly than x6, and a larger output device (MUQ 45/0.5 um) gave 138.8 mV
  against 135.5 mV. The extracted amplifier at 0.5 uA, x6 and 2.33 uA gave
  151.5 mV at fast_hot, 16 mV above its schematic. The kept design is that
  sizing (MUB 7.5/2 um, MUM 12/2 um in six fingers of the diode's size,
  MUS 35/2 um) with a second 1.16 pF capacitor (CU2) beside CU, drawn in the
  row of slope capacitors. It takes 0.5 uA off the bias that stays on in
  both ranges. On the extracted amplifier it gave 141.5 mV at fast_hot and
  133.1 mV at typical in the high range, with release_lowest 1.1726 and
  1.1842 V. Before CU2 was added, the same sizing gave range_change 24.94
  mV, startup overshoot at most 41.28 mV and phase_margin_fast at least
  50.75 degrees at fast_hot on the schematic, and the regulation deck's 62
  runs at typical and fast_hot, 60 of them mismatch samples, all finished
  with 1.19267 to 1.20531 V on the extracted amplifier.
- vout_low_mismatch and vout_high_mismatch, 3 of 90 runs stopped (typical
  samples 18 and 30, fast_hot sample 14). Each stopped within 50 ns of
  timer_l leaving the rail, as the range buffer's 1 pF timer ramped down
  through the threshold of a plain inverter (MS1, MS2) that drove a 5 fF
  node. The run of typical sample 18 from the CI run's own folder finished
  with 50 fF on timer_l and timer_h, which points at the inverter's slow
  crossing rather than the slope paths. The inverter is now a Schmitt
  trigger, its input stack 0.45/1 um in series and weak feedback devices
  (MS7 0.45/5 um, MS8 0.45/10 um) that give thresholds of 0.83 and 0.67 V
  at 1.62 V (0.95 and 0.82 V at 1.98 V) against 0.71 V before. All three
  stopped runs finished with it, on the CI run's extracted amplifier, at
  1.1973 to 1.2004 V. The timer's rising threshold is 0.12 V later, so the
  hand-over after RANGE rises is about 1.5 us longer.
- A largest step of 200 ns in the regulation deck, tried for run time with
  the Schmitt trigger, still stopped 3 of the first 14 runs at typical (at
  115.3 us as RANGE fell and at 128.7 us) and saved only about 15 % per
  run, so the deck keeps its 50 ns step.
- CI time. The spec runs of 53ab7a6 summed to about 15,200 s of single
  runs on eight cores: regulation 6,160 s, supply_ramp 1,695 s, model
  1,239 s, loop_fast 1,134 s and line_step 1,096 s led. The mismatch
  samples are the specification's own, so the regulation deck was kept
  whole. It and line_step now start at their supply, because the transient
  operating point already powers the circuit up over 40 us, which saves 30
  us of each; regulation gave the same levels to 0.01 mV at typical and
  fast_hot. load_release and line_step step at most 20 ns, which moved the
  peaks of load_release by less than 1 mV against 10 ns at fast_hot and
  ran 1.8 times faster. supply_ramp steps at most 500 ns again, because with
  the Schmitt trigger it no longer stops in the brown-out's recovery (four
  cases each at typical and fast_hot, peak 1.2090 V against 1.2090 V at
  200 ns in the CI run). loop_fast skips the operating point that repeated
  its search's last. startup steps at most 50 ns instead of 20 ns, which
  at slow_cold moved the settling time by 4 ns and the overshoot by 0.5 mV
  and ran 1.35 times faster. range_change steps at most 50 ns, which gave
  25.844 against 25.842 mV and step_after_range 75.39 against 75.69 mV at
  fast_hot, and load_step at most 20 ns. KLU as the linear solver saved 4 %
  on a regulation run and was not kept. CI now starts every configuration
  in signoff/ at once, so that the drawn blocks' DRC, LVS and extraction
  overlap brimreg's simulations.
- The model bench after CU2. ``signoff sim signoff/brimreg.toml model
  --corner typical,slow_cold,fast_hot -j 3`` on commit 7ebe003 stopped
  at typical and slow_cold with "fewer than two slopes drive the path
  beyond its dead zone". CU2 doubled the path's gain, so the ramps between
  its dead zone (0.07 V/us at typical) and its limit were now the slow
  ones, and they had not settled within the 2 us before their vin ramps.
  Just past the dead zone the mirror node um charges from the small
  difference between the share and the mirror, and it takes microseconds.
  The output ramps now last up to 6 us, the deck 158.2 us instead of 123.4
  us. Its two PWL sources are typed out by scripts/slope_down_ramps.py from
  the rule in measure/model_params.py, which with 3 us gives the earlier
  deck point for point. Run alone on the same block netlists, the new deck
  read dead zones of 0.067, 0.045 and 0.097 V/us, limits of 23.1, 12.2 and
  37.5 uA and lags of 0.56, 0.70 and 0.46 us (typical, slow_cold,
  fast_hot), with an input weight of about 0.2, half its value before CU2.

11.12 CI run of 6e6bf4e
-----------------------

``bash .ci/run`` in a fresh clone of commit 6e6bf4e with an empty HOME took
1994 s. bias_reference, error_amplifier and miller_network ended SIGNOFF
PASS and brimreg SIGNOFF FAIL, its spec runs taking 1896 s and its two
planted faults, both caught, 82 s. Every new row of section 11 was met at
every corner except line_step, which stands in signoff/pending, and the
model rows gave model_agreement 8.33, 10.28 and 6.66 % and model_steps
0.49, 0.61 and 0.75 (typical, slow_cold, fast_hot). What failed is listed
below with its cause and fix.

- vout_low_mismatch and vout_high_mismatch, 2 of 90 runs stopped (slow_cold
  samples 14 and 15, at 108.5 and 108.6 us), and supply_ramp, 1 of 12 runs
  stopped (fast_hot, 50 uA, high range, at 2.07 ms), each with "timestep
  too small". Both mismatch runs stopped as timer_l left the rail, 23.5 us
  after RANGE fell. The Schmitt trigger of section 11.11 had added two
  stack nodes with no wire load (schmitt_p, schmitt_n), the bare-node
  failure of section 5.4 again. With 5 fF on each (W24, W25), as on the
  range buffer's other stack nodes, the two mismatch runs finished from
  the CI run's own folders at 1.19944 and 1.19919 V lowest, and the
  supply_ramp case peaked at 1.2100 V.
- A waveform of the regulation deck at slow_cold showed that its first
  low-range setting was read 24 us after RANGE fell, while the range
  buffer was still handing the segments back, and that the next setting
  was still moving by more than 0.1 mV. That setting now waits 35 us.
  Every other setting had settled within 0.02 mV 4 us after its edge at
  typical and slow_cold, so the line settings now last 5 us and the load
  settings 7 us, and the deck runs 119 us instead of 165 us.
- CI time. The spec runs summed to 14,376 s of single runs (regulation
  6,091 s, model 1,361 s, loop_fast 1,185 s, supply_ramp 1,147 s). Three
  ways to shorten the regulation runs failed. A largest step of 100 ns
  stopped 13 of the first 45 runs, at RANGE's fall and at the timer's
  edge. reltol of 1e-3 stopped the typical run at RANGE's fall. A 250 ns
  step in the transient operating point made the loop bench slower (490 s
  against 168 s for its four cases at typical). The bench list was put in
  the order of the longest single runs first, but signoff starts the
  benches in the order of the rows that use them, so that changed nothing.
  loop_fast takes both probe pairs, without and with 300 pF, from one hold
  search, in 6 runs instead of 12, and reports the lower margin. At
  typical and fast_hot it gave the same figures to the last digit as the
  separate runs (56.324 and 50.258 degrees the lowest).
- With the shorter deck, ``signoff sim signoff/brimreg.toml regulation
  --corner typical,slow_cold,fast_hot -j 8`` finished all 93 runs in 637 s,
  4887 s of single runs. The nominal runs gave 1.19973 to 1.2003 V, and
  the mismatch rows 1.19101 V lowest and 1.20427 V highest, both at
  slow_cold.

11.13 CI run of 2b4b7e5
-----------------------

``bash .ci/run`` in a fresh clone of commit 2b4b7e5 took 1641 s, with
brimreg's spec runs at 1546 s and 11,696 s of single runs. All 93
regulation runs and all 12 supply_ramp runs finished. brimreg ended
SIGNOFF FAIL only because range_change stopped at fast_hot with "timestep
too small" at 167.06 us, at the timer's edge 7 us after RANGE rose, on the
50 ns largest step that section 11.11 had given it. With its own 20 ns
step again, ``signoff sim signoff/brimreg.toml range_change --corner
typical,slow_cold,fast_hot -j 3`` finished at every corner with 25.83 mV
at most and step_after_range 75.69 mV at most.

``bash .ci/run`` in a fresh clone of commit ccf0abe then took 1734 s, with
brimreg's spec runs at 1652 s and its two planted faults, both caught, at
67 s. brimreg ended SIGNOFF OPEN, with line_step as its one failed row and
that row in signoff/pending, and bias_reference, error_amplifier and
miller_network ended SIGNOFF PASS.

12. Loop through the RANGE hand-over
====================================

12.1 Fault
----------

From RANGE rising until the hard switch closes (8 to 22 us), aux, the gate
net of segments 1 to 9, hangs on the gate net through the soft path alone.
The soft path's resistance and aux's capacitance put a lagging pole-zero
pair near the loop's crossing, and the tail boost, then on, raises the
crossing onto it. The benches of ccf0abe measured the loop only in the
settled ranges and ran range_change without external capacitance.

Two benches now cover the hand-over. loop_handover holds the range
buffer's timer below its threshold with 1 uF, so that the operating point
is the hand-over with aux on the soft path, and reads the loop at 50 uA
without and with 300 pF from one operating point. range_change runs
without and with 300 pF and ends with a 60 us low spell, after which the
timer has run down and the hand-over is the longest. Both also run at ss,
-40 C and 1.98 V. ``signoff sim signoff/brimreg.toml loop_handover
range_change --corner typical,slow_cold,fast_hot -j 4`` on the circuit of
e70ff1a with the decks of d3386d3 (each capacitance its own loop_handover
case, range_change edges 10 us later than now) gave the figures below.

============================== ============ ============ ============ ============
Figure                         typical      slow_cold    fast_hot     slow_cold,
                                                                      1.98 V
============================== ============ ============ ============ ============
hand-over margin, none (deg)   27.26        43.77        21.17        31.92
hand-over margin, 300 pF (deg) -11.97       8.69         -14.59       -7.58
range_change, 300 pF (mV)      52.51        16.66        58.22        74.80
step_after_range, none (mV)    68.14        69.02        75.69        136.75
step_after_range, 300 pF (mV)  72.20        76.08        76.38        159.33
============================== ============ ============ ============ ============

The rows phase_margin_handover, phase_margin_handover_high_input,
range_change (with 300 pF), range_change_high_input and
step_after_range_high_input are missed and stand in ``signoff/pending``.
The attempts below each met the hand-over rows and broke a row that holds
now, so none of them is in the circuit.

12.2 Attempts
-------------

Each attempt was run with ngspice on the corner settings of ``signoff
sim``, on the drawn blocks extracted, in scratch folders outside the
sign-off unless named. The coupling capacitor of the attempts is four
cap_cmim units of 40 x 40 um (9.6 pF). Near the gate level aux holds 2.4 to
3.1 pF (from the ratio of aux to gate at 1 MHz, 0.76 to 0.81, in the held
loop), so the capacitor makes aux follow the gate net by about 0.8 at the
crossing whatever the soft and hard paths do. With it, the held loop with
300 pF at fast_hot gave 42.1 degrees with the tail boost on and 50.2
without, so every attempt with the capacitor also left the boost out of
the rising hand-over. An ideal resistor of 3 k to 300 kohm in place of the
hard switch gave 48.2 to 52.3 degrees there, so the margin also holds
while the hard switch ramps on.

1. Low-range legs through the hand-over. Holding the amplifier legs in
   the low range until the hard switch closes, with no capacitor, left
   16.2, 28.0 and 7.4 degrees with 300 pF at typical, slow_cold and
   fast_hot. The lag pair, not the crossing, is the cause.
2. Capacitor from the gate net to aux, soft path 0.45/2 um. In the low
   range the gate net drags the capacitor in series with aux (about
   2.8 pF) down from VIN, and the low-range start-up at slow_cold took
   20.23 us against 20 us (19.54 us now). A PMOS follower from the gate
   net onto aux (1/1 um) never conducted and changed nothing.
3. Attempt 2 with the tail boost on in a low-range power-up until vout
   passes the range buffer's vout_low threshold. The CI run of 9184f98,
   which carries this attempt, met every hand-over row: the hand-over
   margin was 48.57 to 82.22 degrees, range_change 6.11 to 19.48 mV and
   step_after_range 68.01 to 77.94 mV at every corner and at 1.98 V, and
   the start-up at slow_cold took 16.17 us. The island margin fell to
   45.78 degrees (47.48 now), the low-range release overshoot rose to
   88.81 mV and the low-range start-up overshoot to 50.80 mV (36.44 now).
   The run failed, though. One regulation sample and five supply_ramp runs
   stopped with "timestep too small" at vin, because vout_low moves slowly
   and fed the boost gate directly, and model_agreement reached 35.0 %,
   because the pass device's gate ramps in the low range dragged aux along
   through the capacitor. With a Schmitt trigger on vout_low the stopped
   runs finished, but the 1 ms supply ramp at fast_hot in the low range
   then peaked at 1.2654 V against 1.236 V.
4. Capacitor on a node of its own, joined to aux by a 4 um transmission
   gate while RANGE is high and pulled up by 0.1 uA otherwise. The low
   range sees no capacitor (start-up 19.71 us, island margin 50.6
   degrees). The far plate follows the gate net down in the low range,
   though, and had climbed back only to 1.53 V of 1.8 V after the 60 us low
   spell, so the join dumped aux's charge into the gate net and RANGE
   rising at 1 mA dipped the output by 50.5 mV at typical.
5. Attempt 4 with a 0.45/20 um PMOS link to aux in place of the pull-up:
   53.5 mV at slow_cold. With 0.45/40 um: 45.1 mV at typical and a start-up
   of 19.84 us.
6. Attempt 4 with the transmission gate held on until the amplifier legs
   drop: 63.6 mV at typical and 77.6 mV at slow_cold.
7. Attempt 4 with a 1 uA pull-up while bleed_h is still high after RANGE
   falls: 35.3 mV at typical, 84.5 mV at slow_cold and 45.3 mV at ss,
   -40 C, 1.98 V.

Attempts 2 and 3 show that the capacitor must be kept from loading the
gate net in the low range, and attempts 4 to 7 that its far plate must
then sit exactly at aux's level when it is joined. A replica buffer that
holds the capacitor's gate-side plate on the gate voltage in the low range,
with aux held at VIN once its fade is over, would meet both, and was not
built.

12.3 CI run of ed6ee57
----------------------

``bash .ci/run`` in a fresh clone of commit ed6ee57 with an empty HOME took
3001 s on eight cores. brimreg ended SIGNOFF OPEN, with line_step and the
five hand-over rows of 12.1 as its failed rows, all in
``signoff/pending``, and bias_reference, error_amplifier and
miller_network ended SIGNOFF PASS. The spec runs summed to 22,271 s of
single runs (regulation 9,290 s, range_change 2,256 s for its 8 runs,
model 2,062 s, supply_ramp 1,848 s, loop_handover 626 s for its 4 runs).
The machine of this run is about twice as slow as that of ccf0abe: the
nominal regulation run at typical alone took 110 s on the circuit of
e70ff1a, against 48 to 65 s for each of the 93 runs in the CI run of
e57405e on eight busy cores. The CI run of 9184f98 on the same machine
took 3495 s. The first op of loop, loop_cext, psrr and noise, which their
ac and noise analyses repeat, is gone, which saves one transient power-up
in each of their 30 runs and in the 9 runs of the wells bench.

13. Dropout and the island loop at ff, -40 C
============================================

13.1 Gate pull-up released too early at slow_cold
-------------------------------------------------

The gate pull-up (XMPU) is held off while the release replica (XMRT
feeding XMRI, whose gate is on ref) conducts more than its keeper
(XMRK). As the input falls, XMRT leaves saturation, and once its current
drops below the keeper's, the pull-up turns the pass device off and the
output falls to 0 V. At ss and -40 C that happened at 1.542 V on the pin,
so the output left its 1 % window at a dropout of 354 to 362 mV on settled
input steps, against 350 mV. The pass device and the amplifier still
regulated there. With the keeper removed the output held 1.2 V down to
about 1.47 V in, and then rose towards the input, because the amplifier
runs out of headroom before the pass device does.

The dropout bench ramped the input at 5 mV/us, and near its threshold
the replica's node decays over tens of microseconds, so the ramp read the
collapse late (333.3 mV). A dc sweep cannot replace it, because the kit's
resistor model leaves its inner nodes singular in dc and every point then
falls back to a fresh power-up. The bench now finds the knee with one fast
fall and then falls through a 45 mV window around it twice, at 60 and
30 uV/us. The figure is read on the slower fall, the row dropout_settled
bounds the difference of the two readings to 1 mV, and the row
dropout_rise bounds any output rise before the release lets go to 12 mV.
On the old circuit these read 352.8 mV and 2.18 mV at slow_cold (0.5 and
0.25 mV/us falls).

Three ways of moving the collapse were tried, each with ``signoff sim`` on
the extracted amplifier.

1. XMRI at 5/2 um in place of 5/4 um, with C6 removed to speed the
   collapse: 297.2 mV at slow_cold, but at fast_hot the collapse came at
   1.31 V, after the amplifier had already lost the output (57.2 mV rise),
   and 3 of 12 supply_ramp runs stopped with "timestep too small".
2. XMRI at 5/3 um with C6: 329.1 mV at slow_cold and 174.7 mV at fast_hot
   with 2.0 mV of rise, but 2 of 12 supply_ramp runs stopped on the
   release edge, because the rising release now also came at a lower
   input.
3. The keeper split between release and hysteresis: XMRK at 0.5 uA in
   place of 0.67 uA and the hysteresis leg XMHK at 0.33 uA in place of
   0.17 uA, so the release on a rising input still needs 0.83 uA from the
   replica and only the collapse moves down. This is the circuit now.

With attempt 3, ``signoff sim signoff/brimreg.toml dropout --corner
slow_cold,typical,fast_hot`` gave the figures below.

=================================== ========== ========== ==========
Figure                              typical    slow_cold  fast_hot
=================================== ========== ========== ==========
dropout (mV)                        240.96     318.18     156.08
change with the slower fall (mV)    0.54       0.74       0.24
output rise before the release (mV) 1.18       1.05       5.70
=================================== ========== ========== ==========

At slow_cold_bcs (ss, -40 C, 1.62 V, bcs passives), ``signoff sim
crossings/brimreg_crossings.toml dropout --corner slow_cold_bcs`` gave
338.59 mV, a change of 0.62 mV with the slower fall and a rise of 0.79 mV.
At fast_hot the collapse comes 8 mV above the input at which the
amplifier loses the output, which the rise of 5.70 mV shows. The release
change has two costs in the CI run of 5b33b1e. The dip to 1.2 V in the
supply_ramp bench peaks at 1.228 V at fast_hot in the high range at 50 uA
(1.210 V in the CI run of ed6ee57), because the collapse during the dip
comes later, and the start-up overshoot at typical in the high range is
49.82 mV (39.67 mV before), because the larger hysteresis step lifts the
pull-up's gate faster once the latch flips.

13.2 Integration through the release edge
-----------------------------------------

With the release moved, runs that take the gate pull-up through its edge
on a slow input stopped with "timestep too small" at vin: 2 of 12
supply_ramp runs for attempt 3, on the 100 us ramp at typical in the high
range. A copy of that run went through the edge with a maximum step of
20 ns, or with backward Euler (``option maxord=1``) at the deck's own
steps. The supply_ramp and dropout decks now integrate with backward
Euler. All 12 supply_ramp runs then finished (run with attempt 3 of
section 13.3 also in the amplifier), and the dropout figures at slow_cold
and fast_hot matched those of Gear-2 to 0.01 mV. Each supply_ramp run
takes about twice as long.

13.3 Slope path on at rest at ff, -40 C and 1.98 V
--------------------------------------------------

At ff, -40 C and 1.98 V with 300 pF on VOUT, RANGE high and 50 uA, the
island loop had 42.1 degrees at a 662 kHz crossing. The over-voltage
enable's sinks, meant as half the tail each, carry 0.44 to 0.46 of it at
every corner, because their 1 um fingers mirror ibias_p short. Both
diodes therefore conduct at balance and over_g rests on its keeper, 0.04
to 0.06 V below VIN at typical, slow_cold and fast_hot but 0.55 V below
it at ff and -40 C. The slope path's sink mirror XMDM (0.5 um long) is
lifted by DIBL to about the 1 uA of XMDS at every corner, and past it at
ff and -40 C, where dm sat 0.46 V below VIN. XMDQ then fed about 37 nA
through XMDW into the gate at rest, inside the loop. The row
phase_margin_island_cold_high_input now holds this case (RANGE high, 50 uA
and full load). Three changes were tried on the extracted amplifier.

1. Sinks of 3.3 um in place of 3 um, 10 % over half the tail, together
   with attempt 2: over_g sat at VIN at rest at every corner, but the
   enable then tripped 15 to 25 mV above ref at fb, and release_overshoot
   rose to 110 to 193 mV on all six runs. The sinks alone gave 194 mV at
   its worst case, in a rerun of a copied run folder with the extracted
   netlist edited.
2. XMDD and XMDM 1 um long: dm stayed within 43 mV of VIN at ff and
   -40 C, and the margin rose to 57.9 degrees (85.0 degrees at full load).
   With the DIBL gone the slope path needs 0.3 to 0.5 uA more from dv
   before it acts, and release_overshoot rose to 86.97, 90.87, 98.04,
   105.77 and 118.72 mV at slow_cold high range, typical low and high and
   fast_hot low and high.
3. Attempt 2 with a 1 uA keeper on over_g: 106.8 to 123.5 mV of release
   overshoot at slow_cold and fast_hot.

The release overshoot leaves 4 mV at its worst case now, and the slope
path's speed there comes from the same DIBL that turns it on at rest at ff
and -40 C. A cascode on XMDM, with the dead zone set by its ratio alone,
would separate the two and was not built. The circuit is unchanged here,
and phase_margin_island_cold_high_input stands in ``signoff/pending``
with 42.09 degrees (92.06 degrees at full load).

In the low range at ff, -40 C and 1.98 V the power-up stops in ngspice's
transient operating point with "timestep too small" at vin, on this
circuit and on that of ee757a5, and also with backward Euler. Its row,
phase_margin_island_cold_high_input_low_range, stands in
``signoff/pending`` until the cause is found.

With every block on its schematic (``signoff sim --schematic`` of loop,
loop_cext, psrr, noise and load_step on 5b33b1e), the case is worse: 2.78
degrees at 50 uA in the high range and 42.40 degrees in the low range,
where the power-up then goes through. The rest current of the slope path
sits on the same knife edge in both views, and the extracted capacitances
move it.

13.4 CI run of 5b33b1e
----------------------

``bash .ci/run`` in a fresh clone of commit 5b33b1e with an empty HOME
took 2961 s on eight cores. brimreg ended SIGNOFF OPEN, with line_step,
the five hand-over rows of 12.1 and the two island rows of 13.3 as its
failed rows, all in ``signoff/pending``, and both planted faults caught.
bias_reference, error_amplifier and miller_network ended SIGNOFF PASS. The
spec runs of the decks summed to 19,905 s of single runs (regulation
7,511 s for 93 runs, supply_ramp 3,332 s for 12 with backward Euler,
range_change 1,737 s, loop_cext 1,399 s for 16, dropout 1,222 s for 3).
The run misses the 30-minute aim for CI by about 20 minutes. Backward
Euler and the slower dropout falls added about 2,000 s of single runs
against the decks of ed6ee57.

A second CI run, of commit 9db9803 in a fresh clone beside the shared
folder, took 2576 s and gave the same figures in every row. Its
configurations took: brimreg spec 2470 s and faults 85 s, error_amplifier
drc 35 s, lvs 9 s, pex 8 s and spec 56 s, bias_reference drc 14 s, lvs
2 s, pex 1 s, spec 8 s and faults 8 s, and miller_network drc 14 s, lvs
1 s, pex 1 s and spec 2 s. It still misses the 30-minute aim, by about
13 minutes.
