* load_step.sp  1 to 10 mA load step and back, 1 us edges, high range
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange vin   range 1k
vset   setting 0  pwl(0 0 10u 1m 40u 1m 41u 10m 60u 10m 61u 1m)
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
* steps of at most 20 ns, as in load_release.sp
tran 10n 80u 0 20n
meas tran before avg v(vout) from=35u to=40u
meas tran lowest min v(vout) from=40u to=60u
meas tran loaded avg v(vout) from=55u to=60u
meas tran highest max v(vout) from=60u to=80u
meas tran released min v(vout) from=60u to=80u
let undershoot_mv = (before - lowest) * 1000
let overshoot_mv = (highest - loaded) * 1000
let release_dip_mv = (loaded - released) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "release_dip_mv = $&release_dip_mv"
wrdata load_step.dat v(vout) v(setting)
.endc
.end
