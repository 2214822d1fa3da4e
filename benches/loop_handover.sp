* loop_handover.sp  loop gain at 50 uA while RANGE hands over to aux
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
vrange rsrc  0     {vdd}
rrange rsrc  range 1k
vset   setting 0  50u
xload  vout  setting load_sink

* island decoupling with its ESR, 1 fF for the first pair of probe runs and
* 300 pF for the second. The ESR is 1 Gohm outside the ac analysis, so that
* the power-up operating point cannot land in a ring that the loop under
* test may sustain with 300 pF.
cisland vout  cesr 1f
resr    cesr  0    1g ac=0.2

xcore  vin 0 vout vref range fb_tap fb_in brimreg_core
vinj   fb_in fb_tap dc 0 ac 0
iinj   0     fb_tap dc 0 ac 0

* The range buffer's timer is held below its threshold by 1 uF, so the
* power-up ends in the hand-over state: RANGE high, aux joined to the gate
* net through the soft path alone and the hard switch still open.
chold  xcore.xleaves.xrange.timer 0 1u

.control
* state of the hand-over, which the post script checks
op
let vin_v = v(vin)
let hard_h_v = v(xcore.xleaves.hard_h)
let request_h_v = v(xcore.xleaves.request_h)
echo "vin $&vin_v request_h $&request_h_v hard_h $&hard_h_v" > handover_state.txt

alter @vinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_voltage.dat v(fb_in) v(fb_tap)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_current.dat i(vinj)

alter cisland = 300p
alter @iinj[acmag] = 0
alter @vinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_island_voltage.dat v(fb_in) v(fb_tap)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_island_current.dat i(vinj)
.endc
.end
