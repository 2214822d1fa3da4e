* regulation.sp  output over line, load and range
.include netlist/brimreg.spice
.include benches/load_sink.spice

* power-up to the corner supply, then line steps at 50 uA and full load in
* each range
vsup   vsrc  0     pwl(0 0 10u {vdd}
+                      40u {vdd} 41u 1.62 50u 1.62 51u 1.8 60u 1.8 61u 1.98
+                      85u 1.98 86u 1.8 95u 1.8 96u 1.62
+                      140u 1.62 141u 1.8 150u 1.8 151u 1.98
+                      175u 1.98 176u 1.8 185u 1.8 186u 1.62)
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE follows the supply through the driver, low from 115 us. The 1 us
* fall keeps mismatch samples from stopping with "timestep too small" at vin.
vhigh  high  0     pwl(0 1 115u 1 116u 0)
brange rsrc  0     v = v(vsrc) * v(high)
rrange rsrc  range 1k

* 50 uA, 10 mA, 1 mA in the high range, then 1 mA and 50 uA in the low
vset   setting 0   pwl(0 50u 70u 50u 71u 10m 105u 10m 106u 1m 160u 1m 161u 50u)
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
tran 50n 195u

* output averaged over the last microsecond of each setting
let vout_min = 10
let vout_max = 0
foreach end 40 50 60 70 85 95 105 140 150 160 175 185 195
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
