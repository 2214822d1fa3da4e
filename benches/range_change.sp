* range_change.sp  RANGE edges at 50 uA and 1 mA, then a step to full load
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE falls at 40 and 120 us and rises at 80 and 180 us, 10 ns edges.
* The last low spell is 60 us long, so that the range buffer's timer has
* run down and the last hand-over is the longest one.
vrange rsrc  0     pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 80u 0 80.01u {vdd}
+                      120u {vdd} 120.01u 0 180u 0 180.01u {vdd})
rrange rsrc  range 1k

* 50 uA, then 1 mA from 100 us, then full load 20 us after RANGE rises
vset   setting 0  pwl(0 50u 100u 50u 101u 1m 200u 1m 201u 10m)
xload  vout  setting load_sink

* island decoupling with its ESR, or none
cisland vout  cesr {cext > 0 ? cext : 1f}
resr    cesr  0    {cext > 0 ? 0.2 : 1g}

xdut   vin 0 vout vref range brimreg

.control
tran 20n 220u

* reference level before each edge, then the widest excursion after it
meas tran level1 avg v(vout) from=35u to=40u
meas tran high1 max v(vout) from=40u to=80u
meas tran low1 min v(vout) from=40u to=80u
meas tran level2 avg v(vout) from=75u to=80u
meas tran high2 max v(vout) from=80u to=100u
meas tran low2 min v(vout) from=80u to=100u
meas tran level3 avg v(vout) from=115u to=120u
meas tran high3 max v(vout) from=120u to=180u
meas tran low3 min v(vout) from=120u to=180u
meas tran level4 avg v(vout) from=175u to=180u
meas tran high4 max v(vout) from=180u to=200u
meas tran low4 min v(vout) from=180u to=200u
meas tran level5 avg v(vout) from=195u to=200u
meas tran low5 min v(vout) from=200u to=220u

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
