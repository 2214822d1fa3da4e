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

* vout falls at 23 slopes from 0.02 to 2.7 V/us, each 1.25 times the one
* before, over 3 us or by 0.9 V, whichever comes first, so that the series
* runs from below the dead zone to beyond the limit at every corner. It
* returns at 1 V/us or within 0.3 us, which the rising path leaves alone
* with fb at ref. In the last third of each ramp that lasts 1.8 us or more,
* vin falls by 0.1 V on top.
vout    vout       0      pwl(0 1.2 10u 1.2 13u 1.14 13.6u 1.14 13.9u 1.2 15.4u 1.2
+                             18.4u 1.125 19u 1.125 19.3u 1.2 20.8u 1.2 23.8u 1.106 24.4u 1.106
+                             24.7u 1.2 26.2u 1.2 29.2u 1.083 29.8u 1.083 30.1u 1.2 31.6u 1.2
+                             34.6u 1.054 35.2u 1.054 35.5u 1.2 37u 1.2 40u 1.017 40.6u 1.017
+                             40.9u 1.2 42.4u 1.2 45.4u 0.971 46u 0.971 46.3u 1.2 47.8u 1.2
+                             50.8u 0.914 51.4u 0.914 51.7u 1.2 53.2u 1.2 56.2u 0.842
+                             56.8u 0.842 57.158u 1.2 58.7u 1.2 61.7u 0.753 62.3u 0.753
+                             62.747u 1.2 64.3u 1.2 67.3u 0.641 67.9u 0.641 68.459u 1.2
+                             70u 1.2 73u 0.502 73.6u 0.502 74.298u 1.2 75.8u 1.2
+                             78.8u 0.327 79.4u 0.327 80.273u 1.2 81.8u 1.2 84.274u 0.3
+                             84.874u 0.3 85.774u 1.2 87.3u 1.2 89.279u 0.3 89.879u 0.3
+                             90.779u 1.2 92.3u 1.2 93.883u 0.3 94.483u 0.3 95.383u 1.2
+                             96.9u 1.2 98.167u 0.3 98.767u 0.3 99.667u 1.2 101.2u 1.2
+                             102.213u 0.3 102.813u 0.3 103.713u 1.2 105.3u 1.2
+                             106.111u 0.3 106.711u 0.3 107.611u 1.2 109.2u 1.2
+                             109.849u 0.3 110.449u 0.3 111.349u 1.2 112.9u 1.2
+                             113.419u 0.3 114.019u 0.3 114.919u 1.2 116.5u 1.2
+                             116.915u 0.3 117.515u 0.3 118.415u 1.2 120u 1.2 120.332u 0.3
+                             120.932u 0.3 121.832u 1.2)
vdrop   drop       0      pwl(0 0 12u 0 13u -0.1 13.6u -0.1 13.9u 0 17.4u 0 18.4u -0.1
+                             19u -0.1 19.3u 0 22.8u 0 23.8u -0.1 24.4u -0.1 24.7u 0
+                             28.2u 0 29.2u -0.1 29.8u -0.1 30.1u 0 33.6u 0 34.6u -0.1
+                             35.2u -0.1 35.5u 0 39u 0 40u -0.1 40.6u -0.1 40.9u 0 44.4u 0
+                             45.4u -0.1 46u -0.1 46.3u 0 49.8u 0 50.8u -0.1 51.4u -0.1
+                             51.7u 0 55.2u 0 56.2u -0.1 56.8u -0.1 57.158u 0 60.7u 0
+                             61.7u -0.1 62.3u -0.1 62.747u 0 66.3u 0 67.3u -0.1 67.9u -0.1
+                             68.459u 0 72u 0 73u -0.1 73.6u -0.1 74.298u 0 77.8u 0
+                             78.8u -0.1 79.4u -0.1 80.273u 0 83.449u 0 84.274u -0.1
+                             84.874u -0.1 85.774u 0 88.619u 0 89.279u -0.1 89.879u -0.1
+                             90.779u 0)
vsup    vin        drop   {vdd}

visense sense_pass sense  0

xbias   vin 0 ibias_n ibias_p bias_reference
xamp    vin 0 ref fb amp_out ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+       error_amplifier
xpass   vin_pass 0 gate vout_pass sense_pass bleed_h ibias_n request_h request_l hard_h hard_l
+       pass_device
xrange  vin 0 range ibias_n ibias_p vout_sense range_h range_l boost_h boost_l
+       request_h request_l hard_h hard_l bleed_h range_buffer

.control
tran 5n 123.4u 0 50n
wrdata slope_down.dat i(vamp) i(vout) v(vout) v(vin)
.endc
