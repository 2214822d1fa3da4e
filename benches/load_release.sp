* load_release.sp  steps between minimum and full load, 1 us edges
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
erange rsrc  0     vsrc 0 {range_high}
rrange rsrc  range 1k

* 50 uA, full load at 40 us, back to 50 uA at 60 us
.param full = {range_high > 0.5 ? 10m : 1m}
vset   setting 0  pwl(0 50u 40u 50u 41u {full} 60u {full} 61u 50u)
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
* steps of at most 20 ns read the peaks within 1 mV of 10 ns steps
tran 10n 100u 0 20n
meas tran before avg v(vout) from=35u to=40u
meas tran lowest min v(vout) from=40u to=60u
meas tran loaded avg v(vout) from=55u to=60u
meas tran peak max v(vout) from=60u to=100u
meas tran trough min v(vout) from=60u to=100u
let step_from_minimum_mv = (before - lowest) * 1000
let release_overshoot_mv = (peak - loaded) * 1000
let release_lowest_v = trough
echo "step_from_minimum_mv = $&step_from_minimum_mv"
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "release_lowest_v = $&release_lowest_v"
wrdata load_release.dat v(vout) v(setting)
.endc
.end
