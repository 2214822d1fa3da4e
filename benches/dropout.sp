* dropout.sp  input swept down at 10 mA, high range
.include netlist/brimreg.spice

vsup   vin   0     1.98
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange vin   range 1k
iload  vout  0     10m

xdut   vin 0 vout vref range brimreg

.control
dc vsup 1.98 1.2 -0.005
wrdata dropout.dat v(vout)
.endc
.end
