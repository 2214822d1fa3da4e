* regulation.sp  output over line, load and range
.include netlist/brimreg.spice
.include benches/load_sink.spice

* the transient operating point powers up to the corner supply, then line
* steps at 50 uA and full load in each range
vsup   vsrc  0     pwl(0 {vdd}
+                      10u {vdd} 11u 1.62 20u 1.62 21u 1.8 30u 1.8 31u 1.98
+                      55u 1.98 56u 1.8 65u 1.8 66u 1.62
+                      110u 1.62 111u 1.8 120u 1.8 121u 1.98
+                      145u 1.98 146u 1.8 155u 1.8 156u 1.62)
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE follows the supply through the driver, low from 85 us. The 1 us
* fall keeps mismatch samples from stopping with "timestep too small" at vin.
vhigh  high  0     pwl(0 1 85u 1 86u 0)
brange rsrc  0     v = v(vsrc) * v(high)
rrange rsrc  range 1k

* 50 uA, 10 mA, 1 mA in the high range, then 1 mA and 50 uA in the low
vset   setting 0   pwl(0 50u 40u 50u 41u 10m 75u 10m 76u 1m 130u 1m 131u 50u)
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
tran 50n 165u

* output averaged over the last microsecond of each setting
let vout_min = 10
let vout_max = 0
foreach end 10 20 30 40 55 65 75 110 120 130 145 155 165
  let window_end = $end * 1e-6
  let window_start = window_end - 1e-6
  meas tran vout_setting avg v(vout) from=$&window_start to=$&window_end
  echo "setting ending at $end us: $&vout_setting V"
  if vout_setting < vout_min
    let vout_min = vout_setting
  end
  if vout_setting > vout_max
    let vout_max = vout_setting
  end
end

echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
