* regulation.sp  output over line, load and range
.include netlist/brimreg.spice
.include benches/load_sink.spice

* the transient operating point powers up to the corner supply, then line
* steps at 50 uA and full load in each range
vsup   vsrc  0     pwl(0 {vdd}
+                      6u {vdd} 7u 1.62 12u 1.62 13u 1.8 18u 1.8 19u 1.98
+                      32u 1.98 33u 1.8 38u 1.8 39u 1.62
+                      87u 1.62 88u 1.8 93u 1.8 94u 1.98
+                      107u 1.98 108u 1.8 113u 1.8 114u 1.62)
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE follows the supply through the driver, low from 51 us. The 1 us
* fall keeps mismatch samples from stopping with "timestep too small" at vin.
* The range buffer hands the segments back for up to 24 us at slow_cold, so
* the first low-range setting waits 35 us.
vhigh  high  0     pwl(0 1 51u 1 52u 0)
brange rsrc  0     v = v(vsrc) * v(high)
rrange rsrc  range 1k

* 50 uA, 10 mA, 1 mA in the high range, then 1 mA and 50 uA in the low.
* Each line step settles within 0.02 mV in 4 us at typical and slow_cold.
vset   setting 0   pwl(0 50u 24u 50u 25u 10m 44u 10m 45u 1m 99u 1m 100u 50u)
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
tran 50n 119u

* output averaged over the last microsecond of each setting
let vout_min = 10
let vout_max = 0
foreach end 6 12 18 24 32 38 44 87 93 99 107 113 119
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
