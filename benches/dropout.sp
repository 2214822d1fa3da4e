* dropout.sp  input ramped down slowly at 10 mA, high range
.include netlist/brimreg.spice
.include benches/load_sink.spice

* power up, settle, then fall from 1.98 to 1.1 V at 5 mV/us
vsup   vsrc  0     pwl(0 0 10u 1.98 30u 1.98 206u 1.1)
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange vsrc  range 1k

vset   setting 0  10m
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
tran 50n 206u
linearize
wrdata dropout.dat v(vsrc) v(vin) v(vout)
.endc
.end
