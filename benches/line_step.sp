* line_step.sp  input steps between 1.62 and 1.98 V, 1 us edges
.include netlist/brimreg.spice
.include benches/load_sink.spice

* powered up at 1.62 V by the transient operating point, up to 1.98 V at
* 10 us, back down at 30 us
vsup   vsrc  0     pwl(0 1.62 10u 1.62 11u 1.98 30u 1.98 31u 1.62)
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
erange rsrc  0     vsrc 0 {range_high}
rrange rsrc  range 1k

vset   setting 0  {full_load > 0.5 ? (range_high > 0.5 ? 10m : 1m) : 50u}
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
* steps of at most 20 ns, as in load_release.sp
tran 10n 50u 0 20n
meas tran settled avg v(vout) from=5u to=10u
meas tran high_rise max v(vout) from=10u to=30u
meas tran low_rise min v(vout) from=10u to=30u
meas tran high_fall max v(vout) from=30u to=50u
meas tran low_fall min v(vout) from=30u to=50u
let rise_mv = max(abs(high_rise - settled), abs(low_rise - settled)) * 1000
let fall_mv = max(abs(high_fall - settled), abs(low_fall - settled)) * 1000
let line_step_mv = max(rise_mv, fall_mv)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "line_step_mv = $&line_step_mv"
wrdata line_step.dat v(vout) v(vin)
.endc
.end
