* startup.sp  two supply ramps from 0 V with a dip between
.include netlist/brimreg.spice

* 10 us ramp, hold, 1 us dip to 0 V, second 10 us ramp
vsup   vsrc  0     pwl(0 0 10u {vdd} 40u {vdd} 40.2u 0 41.2u 0 51.2u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE follows the supply through the driver, high or low
erange rsrc  0     vsrc 0 {range_high}
rrange rsrc  range 1k

* resistive load for 50 uA or the range's full load at 1.2 V
rload  vout  0     {1.2 / (full_load > 0.5 ? (range_high > 0.5 ? 10m : 1m) : 50u)}

xdut   vin 0 vout vref range brimreg

.control
* steps of at most 50 ns, within 5 ns and 0.5 mV of 20 ns steps
tran 20n 80u 0 50n
wrdata startup.dat v(vout)
.endc
.end
