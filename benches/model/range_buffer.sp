* range_buffer.sp  segment hand-over times after RANGE edges
* ==========================================================================

* core without its loop, gate and amplifier output held at the 1 mA level
vsup    vin        0      {vdd}
vref    ref        0      0.6
vfb     fb         0      0.6
vout    vout       0      1.2
vgate   gate       0      {vg}
vamp    amp_out    0      {vg}

* RANGE falls at 2 us and rises at 42 us, 10 ns edges
vrange  rsrc       0      pwl(0 {vdd} 2u {vdd} 2.01u 0 42u 0 42.01u {vdd})
rrange  rsrc       range  1k

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+       error_amplifier
xpass   vin 0 gate vout sense bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.control
tran 0.05u 82u
wrdata range_buffer.dat v(range) v(request_h) v(hard_h) v(xpass.aux)
.endc
