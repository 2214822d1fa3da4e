* loop.sp  loop gain by Tian's probe at the non-inverting input
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
vrange rsrc  0     {range_high * vdd}
rrange rsrc  range 1k

* 50 uA, or the range's full load
vset   setting 0  {full_load > 0.5 ? (range_high > 0.5 ? 10m : 1m) : 50u}
xload  vout  setting load_sink

xcore  vin 0 vout vref range fb_tap fb_in brimreg_core

* probe: series voltage source and shunt current source at the break
vinj   fb_in fb_tap dc 0 ac 0
iinj   0     fb_tap dc 0 ac 0

.control
alter @vinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_voltage.dat v(fb_in) v(fb_tap)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_current.dat i(vinj)
.endc
.end
