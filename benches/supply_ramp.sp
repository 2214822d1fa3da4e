* supply_ramp.sp  slow input ramps, a dip and a brown-out
.include netlist/brimreg.spice

* ramp over 100 us, dip to 1.2 V at 0.2 V/us, brown-out to 1.0 V over 1 ms,
* down to 0 V, then ramp over 1 ms
.param tdip  = {(vdd - 1.2) / 0.2e6}
.param tdown = {1.3m}
vsup   vsrc  0     pwl(0 0 100u {vdd} 150u {vdd}
+                      {150u + tdip} 1.2 {151u + tdip} 1.2 {151u + 2 * tdip} {vdd}
+                      250u {vdd} 750u 1.0 1.25m {vdd}
+                      {tdown} {vdd} {tdown + 10u} 0 {tdown + 30u} 0 {tdown + 1.03m} {vdd})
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
* Gear-2 stops with 'timestep too small' at the gate pull-up latch's
* edge on a slow input, so these runs integrate with backward Euler.
option maxord=1
save vout
tran 100n 2.4m 0 500n
meas tran ramp_fast_peak_v max v(vout) from=0     to=150u
meas tran dip_peak_v       max v(vout) from=150u  to=250u
meas tran brownout_peak_v  max v(vout) from=250u  to=1.3m
meas tran ramp_slow_peak_v max v(vout) from=1.3m  to=2.4m
let vout_peak_v = max(max(ramp_fast_peak_v, dip_peak_v), max(brownout_peak_v, ramp_slow_peak_v))
echo "vout_peak_v = $&vout_peak_v"
.endc
.end
