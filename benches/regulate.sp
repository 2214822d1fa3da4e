* regulate.sp  whole regulator after a supply ramp
.include netlist/brimreg.spice

* supply, reference and RANGE through their source impedances
vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange vin   range 1k

* 10 mA load at 1.2 V
rload  vout  0     120

xdut   vin 0 vout vref range brimreg

.control
tran 20n 40u
meas tran vout_v avg v(vout) from=30u to=40u
.endc
.end
