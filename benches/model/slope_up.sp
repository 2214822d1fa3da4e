* slope_up.sp  rising-output slope path and over-voltage enable
* ==========================================================================

* supplies and reference
vsup    vin        0      {vdd}
vpass   vin_pass   0      {vdd}
vref    ref        0      0.6
vsensed vout_sense 0      1.2

* RANGE at its level through the pin's 1 kohm
vrange  rsrc       0      {range_high * vdd}
rrange  rsrc       range  1k

* Pass gate and amplifier output are held apart at the gate voltage of one
* load. The pass device drives its own held vout, so that vout's source
* carries only the current of the slope paths.
vgate   gate       0      {vg}
vheld   vout_pass  0      1.2
vamp    amp_out    0      {vg}

* vout rises by 0.3 V at 0.02, 0.05, 0.1 and 0.2 V/us with fb 20 mV above
* ref, and returns at 0.02 V/us, below the falling path's dead zone. A
* 1 V/us ramp then finds the path's largest current, and the low range
* stops there. In the high range fb ramps through the enable at 5 mV/us
* with vout held and with vout rising at 0.05 V/us, and steps by 40 mV
* while vout rises.
vout    vout       0      pwl(0 1.2 10u 1.2 25u 1.5 28u 1.5 43u 1.2
+                             48u 1.2 54u 1.5 57u 1.5 72u 1.2
+                             77u 1.2 80u 1.5 83u 1.5 98u 1.2
+                             103u 1.2 104.5u 1.5 107.5u 1.5 122.5u 1.2
+                             127.5u 1.2 127.8u 1.5 130.5u 1.5 145.5u 1.2
+                             180u 1.2 186u 1.5 189u 1.5 204u 1.2
+                             208u 1.2 214u 1.5)
vfb     fb         0      pwl(0 0.62 155u 0.62 157u 0.59 165u 0.59 171u 0.62 173u 0.62
+                             175u 0.59 180u 0.59 186u 0.62 189u 0.62 191u 0.59
+                             210u 0.59 210.01u 0.63)

visense sense_pass sense  0

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+       error_amplifier
xpass   vin_pass 0 gate vout_pass sense_pass bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout_sense range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.csparam stop_time = {range_high > 0.5 ? 215u : 130u}

.control
tran 5n $&stop_time 0 50n
wrdata slope_up.dat i(vamp) i(vout) v(vout) v(fb)
.endc
