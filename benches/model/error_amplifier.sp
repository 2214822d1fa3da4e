* error_amplifier.sp  tail, gm1, R1 and capacitances of the error amplifier
* ==========================================================================

* supplies and reference
vsup    vin        0      {vdd}
vpass   vin_pass   0      {vdd}
vref    ref        0      0.6
vout    vout       0      1.2

* the range buffer senses its own copy of vout
vsensed vout_sense 0      1.2

* RANGE at its level through the pin's 1 kohm
vrange  rsrc       0      {range_high * vdd}
rrange  rsrc       range  1k

* One 68 us slot per load point. The pass gate and the amplifier output are
* held apart at the same gate voltage, so the replica still feeds the sense
* port while the amplifier's output current is read.
vgate   gate       0      pwl(0 {vg1} 68u {vg1} 69u {vg2} 136u {vg2} 137u {vg3})

* held amplifier output, with the 20 mV step of each slot
vamp    amp_out    0      pwl(0 {vg1} 12u {vg1} 13u {vg1 + 0.02} 17u {vg1 + 0.02} 18u {vg1}
+                             68u {vg1} 69u {vg2} 80u {vg2} 81u {vg2 + 0.02} 85u {vg2 + 0.02}
+                             86u {vg2} 136u {vg2} 137u {vg3} 148u {vg3} 149u {vg3 + 0.02}
+                             153u {vg3 + 0.02} 154u {vg3})

* fb: a 10 mV ramp, then -150 mV, a ramp to +150 mV and back. The sweep
* comes last because the over-voltage path stays on for some microseconds
* after fb returns.
vfb     fb         0      pwl(0 0.6 21u 0.6 22u 0.61 23u 0.61 24u 0.6
+                             27u 0.6 32u 0.45 34u 0.45 64u 0.75 66u 0.75 68u 0.6
+                             89u 0.6 90u 0.61 91u 0.61 92u 0.6
+                             95u 0.6 100u 0.45 102u 0.45 132u 0.75 134u 0.75 136u 0.6
+                             157u 0.6 158u 0.61 159u 0.61 160u 0.6
+                             163u 0.6 168u 0.45 170u 0.45 200u 0.75 202u 0.75 204u 0.6)

* replica current into the amplifier's sense port
visense sense_pass sense  0

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+       error_amplifier
xpass   vin_pass 0 gate vout sense_pass bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout_sense range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.csparam stop_time = {68u * slots}

.control
tran 0.1u $&stop_time
wrdata amplifier.dat i(vamp) i(vfb) i(visense) i(vpass) v(fb) v(sense) v(ibias_n)
.endc
