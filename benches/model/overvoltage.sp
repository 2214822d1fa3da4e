* overvoltage.sp  trip, release and delays of the over-voltage pull-up
* ==========================================================================

* supplies and reference
vsup    vin        0      {vdd}
vpass   vin_pass   0      {vdd}
vref    ref        0      0.6
vout    vout       0      1.2
vsensed vout_sense 0      1.2

* RANGE high through the pin's 1 kohm
vrange  rsrc       0      {vdd}
rrange  rsrc       range  1k

* pass gate and amplifier output held apart at the gate voltage of one load
vgate   gate       0      {vg}
vamp    amp_out    0      {vg}

* fb: steps of 10 ns to +30 mV and to -20 mV, each held 10 us, then slow
* ramps up through the trip and down through the release, 1 mV/us
vfb     fb         0      pwl(0 0.6 10u 0.6 10.01u 0.63 20u 0.63 20.01u 0.58 30u 0.58
+                             35u 0.59 75u 0.63 115u 0.59)

visense sense_pass sense  0

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+       error_amplifier
xpass   vin_pass 0 gate vout sense_pass bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout_sense range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.control
tran 5n 115u 0 20n
wrdata overvoltage.dat i(vamp) v(fb)
.endc
