* error_amplifier.sp  tail, gm1, R1 and capacitances of the error amplifier
* ==========================================================================
* The pass gate and the amplifier output are held by separate sources at the
* gate voltage of each load, and vout at 1.2 V, so the replica drives the
* sense port as in the loop. Each load point takes one 66 us slot: the input
* sweep from -150 to +150 mV, a 20 mV step of the held output, and a 10 mV
* ramp of fb.

* supplies and reference
vsup    vin        0      {vdd}
vpass   vin_pass   0      {vdd}
vref    ref        0      0.6
vout    vout       0      1.2
vsensed vout_sense 0      1.2

* RANGE at its level through the pin's 1 kohm
vrange  rsrc       0      {range_high * vdd}
rrange  rsrc       range  1k

* pass gate at each point's gate voltage
vgate   gate       0      pwl(0 {vg1} 66u {vg1} 67u {vg2} 132u {vg2} 133u {vg3})

* held amplifier output, with the 20 mV step of each slot
vamp    amp_out    0      pwl(0 {vg1} 55u {vg1} 56u {vg1 + 0.02} 60u {vg1 + 0.02} 61u {vg1}
+                             66u {vg1} 67u {vg2} 121u {vg2} 122u {vg2 + 0.02} 126u {vg2 + 0.02}
+                             127u {vg2} 132u {vg2} 133u {vg3} 187u {vg3} 188u {vg3 + 0.02}
+                             192u {vg3 + 0.02} 193u {vg3})

* fb: -150 mV, ramp to +150 mV, back to 0, then a 10 mV ramp, in every slot
vfb     fb         0      pwl(0 0.6 6u 0.6 11u 0.45 13u 0.45 43u 0.75 45u 0.75 50u 0.6
+                             62u 0.6 63u 0.61 64u 0.61 65u 0.6
+                             72u 0.6 77u 0.45 79u 0.45 109u 0.75 111u 0.75 116u 0.6
+                             128u 0.6 129u 0.61 130u 0.61 131u 0.6
+                             138u 0.6 143u 0.45 145u 0.45 175u 0.75 177u 0.75 182u 0.6
+                             194u 0.6 195u 0.61 196u 0.61 197u 0.6)

* replica current into the amplifier's sense port
visense sense_pass sense  0

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l
+       error_amplifier
xpass   vin_pass 0 gate vout sense_pass bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout_sense range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.csparam stop_time = {66u * slots}

.control
tran 0.1u $&stop_time
wrdata amplifier.dat i(vamp) i(vfb) i(visense) i(vpass) v(fb) v(amp_out) v(gate)
.endc
