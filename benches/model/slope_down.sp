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
* before, over 6 us or by 0.9 V, whichever comes first, so that the series
* runs from below the dead zone to beyond the limit at every corner. Just
* past the dead zone the mirror node settles over microseconds, hence the
* 6 us. vout returns at 1 V/us or within 0.3 us, which the rising path
* leaves alone with fb at ref. In the last third of each ramp that lasts
* 1.8 us or more, vin falls by 0.1 V on top. Both sources and the stop time
* are typed out by scripts/slope_down_ramps.py.
vout    vout       0      pwl(0 1.2 10u 1.2 16u 1.08 16.6u 1.08 16.9u 1.2 18.4u 1.2
+                             24.4u 1.05 25u 1.05 25.3u 1.2 26.8u 1.2 32.8u 1.012 33.4u 1.012
+                             33.7u 1.2 35.2u 1.2 41.2u 0.966 41.8u 0.966 42.1u 1.2 43.6u 1.2
+                             49.6u 0.907 50.2u 0.907 50.5u 1.2 52u 1.2 58u 0.834 58.6u 0.834
+                             58.966u 1.2 60.5u 1.2 66.5u 0.742 67.1u 0.742 67.558u 1.2 69.1u 1.2
+                             75.1u 0.628 75.7u 0.628 76.272u 1.2 77.8u 1.2 83.8u 0.485 84.4u 0.485
+                             85.115u 1.2 86.7u 1.2 92.7u 0.306 93.3u 0.306 94.194u 1.2 95.7u 1.2
+                             100.532u 0.3 101.132u 0.3 102.032u 1.2 103.6u 1.2 107.465u 0.3 108.065u 0.3
+                             108.965u 1.2 110.5u 1.2 113.592u 0.3 114.192u 0.3 115.092u 1.2 116.6u 1.2
+                             119.074u 0.3 119.674u 0.3 120.574u 1.2 122.1u 1.2 124.079u 0.3 124.679u 0.3
+                             125.579u 1.2 127.1u 1.2 128.683u 0.3 129.283u 0.3 130.183u 1.2 131.7u 1.2
+                             132.967u 0.3 133.567u 0.3 134.467u 1.2 136u 1.2 137.013u 0.3 137.613u 0.3
+                             138.513u 1.2 140.1u 1.2 140.911u 0.3 141.511u 0.3 142.411u 1.2 144u 1.2
+                             144.649u 0.3 145.249u 0.3 146.149u 1.2 147.7u 1.2 148.219u 0.3 148.819u 0.3
+                             149.719u 1.2 151.3u 1.2 151.715u 0.3 152.315u 0.3 153.215u 1.2 154.8u 1.2
+                             155.132u 0.3 155.732u 0.3 156.632u 1.2)
vdrop   drop       0      pwl(0 0 14u 0 16u -0.1 16.6u -0.1 16.9u 0 22.4u 0
+                             24.4u -0.1 25u -0.1 25.3u 0 30.8u 0 32.8u -0.1 33.4u -0.1
+                             33.7u 0 39.2u 0 41.2u -0.1 41.8u -0.1 42.1u 0 47.6u 0
+                             49.6u -0.1 50.2u -0.1 50.5u 0 56u 0 58u -0.1 58.6u -0.1
+                             58.966u 0 64.5u 0 66.5u -0.1 67.1u -0.1 67.558u 0 73.1u 0
+                             75.1u -0.1 75.7u -0.1 76.272u 0 81.8u 0 83.8u -0.1 84.4u -0.1
+                             85.115u 0 90.7u 0 92.7u -0.1 93.3u -0.1 94.194u 0 98.921u 0
+                             100.532u -0.1 101.132u -0.1 102.032u 0 106.177u 0 107.465u -0.1 108.065u -0.1
+                             108.965u 0 112.561u 0 113.592u -0.1 114.192u -0.1 115.092u 0 118.249u 0
+                             119.074u -0.1 119.674u -0.1 120.574u 0 123.419u 0 124.079u -0.1 124.679u -0.1
+                             125.579u 0)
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
tran 5n 158.2u 0 50n
wrdata slope_down.dat i(vamp) i(vout) v(vout) v(vin)
.endc
