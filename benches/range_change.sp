* range_change.sp  RANGE edges at 50 uA and 1 mA, then a step to full load
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE falls at 30 and 110 us and rises at 70 and 170 us, 10 ns edges.
* The last low spell is 60 us long, so that the range buffer's timer has
* run down and the last hand-over is the longest one.
vrange rsrc  0     pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0 70u 0 70.01u {vdd}
+                      110u {vdd} 110.01u 0 170u 0 170.01u {vdd})
rrange rsrc  range 1k

* 50 uA, then 1 mA from 90 us, then full load 20 us after RANGE rises
vset   setting 0  pwl(0 50u 90u 50u 91u 1m 190u 1m 191u 10m)
xload  vout  setting load_sink

* island decoupling with its ESR, or none
cisland vout  cesr {cext > 0 ? cext : 1f}
resr    cesr  0    {cext > 0 ? 0.2 : 1g}

xdut   vin 0 vout vref range brimreg

.control
tran 20n 210u

* reference level before each edge, then the widest excursion after it
meas tran level1 avg v(vout) from=25u to=30u
meas tran high1 max v(vout) from=30u to=70u
meas tran low1 min v(vout) from=30u to=70u
meas tran level2 avg v(vout) from=65u to=70u
meas tran high2 max v(vout) from=70u to=90u
meas tran low2 min v(vout) from=70u to=90u
meas tran level3 avg v(vout) from=105u to=110u
meas tran high3 max v(vout) from=110u to=170u
meas tran low3 min v(vout) from=110u to=170u
meas tran level4 avg v(vout) from=165u to=170u
meas tran high4 max v(vout) from=170u to=190u
meas tran low4 min v(vout) from=170u to=190u
meas tran level5 avg v(vout) from=185u to=190u
meas tran low5 min v(vout) from=190u to=210u

let deviation_mv = 0
let deviation_mv = max(deviation_mv, max(high1 - level1, level1 - low1) * 1000)
let deviation_mv = max(deviation_mv, max(high2 - level2, level2 - low2) * 1000)
let deviation_mv = max(deviation_mv, max(high3 - level3, level3 - low3) * 1000)
let deviation_mv = max(deviation_mv, max(high4 - level4, level4 - low4) * 1000)
let step_after_range_mv = (level5 - low5) * 1000
echo "deviation_mv = $&deviation_mv"
echo "step_after_range_mv = $&step_after_range_mv"
wrdata range_change.dat v(vout) v(setting) v(range)
.endc
.end
