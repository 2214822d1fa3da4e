* loop_cext.sp  loop gain with the island's own decoupling on VOUT
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
vrange rsrc  0     {range_high * vdd}
rrange rsrc  range 1k
vset   setting 0  {full_load > 0.5 ? (range_high > 0.5 ? 10m : 1m) : 50u}
xload  vout  setting load_sink

* the island's decoupling, outside the block, with its ESR
cisland vout  cesr {cext}
resr    cesr  0    0.2

xcore  vin 0 vout vref range fb_tap fb_in brimreg_core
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
