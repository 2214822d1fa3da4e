* psrr.sp  supply rejection and loop UGF at 10 mA, high range
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     dc {vdd} ac 0
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange vin   range 1k
vset   setting 0  10m
xload  vout  setting load_sink

xcore  vin 0 vout vref range fb_tap fb_in brimreg_core
vinj   fb_in fb_tap dc 0 ac 0
iinj   0     fb_tap dc 0 ac 0

.control
alter @vsup[acmag] = 1
ac dec 40 10 1g
wrdata psrr.dat v(vout)
alter @vsup[acmag] = 0
alter @vinj[acmag] = 1
ac dec 40 10 1g
wrdata psrr_voltage.dat v(fb_in) v(fb_tap)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata psrr_current.dat i(vinj)
.endc
.end
