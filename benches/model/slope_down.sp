* slope_down.sp  falling-output and input slope path
* ==========================================================================

* supplies and reference
vpass   vin_pass   0      {vdd}
vref    ref        0      0.6
vfb     fb         0      0.6
vsensed vout_sense 0      1.2

* RANGE at its level through the pin's 1 kohm
vrange  rsrc       0      {range_high * vdd}
rrange  rsrc       range  1k

* The amplifier output is held at the gate voltage of one load below vin,
* so that the vin ramps leave its drive unchanged. The pass device drives
* its own held vout, so that vout's source carries only the slope paths.
vgate   gate       0      {vg}
vheld   vout_pass  0      1.2
bheld   held       0      v = v(vin) + {vg - vdd}
vamp    amp_out    held   0

* vout falls by 0.4 V at 0.2, 0.4 and 0.6 V/us and by 0.6 V at 0.8 and 1.5
* V/us, past the 0.34 V/us dead zone, and returns at 0.1 V/us, which the
* rising path leaves alone with fb at ref. Then vin falls by 0.3 V at 0.2,
* 0.4 and 0.8 V/us and returns at 0.04 V/us.
vout    vout       0      pwl(0 1.2 10u 1.2 12u 0.8 15u 0.8 19u 1.2
+                             30u 1.2 31u 0.8 34u 0.8 38u 1.2
+                             46u 1.2 46.667u 0.8 49.667u 0.8 53.667u 1.2
+                             60u 1.2 60.75u 0.6 63.75u 0.6 69.75u 1.2
+                             76u 1.2 76.4u 0.6 79.4u 0.6 85.4u 1.2)
vsup    vin        0      pwl(0 {vdd} 91u {vdd} 92.5u {vdd - 0.3} 95.5u {vdd - 0.3}
+                             103u {vdd} 108u {vdd} 108.75u {vdd - 0.3} 111.75u {vdd - 0.3}
+                             119.25u {vdd} 124u {vdd} 124.375u {vdd - 0.3} 127.375u {vdd - 0.3}
+                             134.875u {vdd} 140u {vdd})

visense sense_pass sense  0

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+       error_amplifier
xpass   vin_pass 0 gate vout_pass sense_pass bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout_sense range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.control
tran 5n 140u 0 20n
wrdata slope_down.dat i(vamp) i(vout) v(vout) v(vin)
.endc
