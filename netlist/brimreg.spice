* ==========================================================================
* brimreg.spice  top level of the brimreg LDO
* ==========================================================================

* --------------------------------------------------------------------------
* Core with the feedback path open at fb
* --------------------------------------------------------------------------
* fb_tap is the divider's tap and fb_in the amplifier's non-inverting input.
* brimreg joins them; the loop and psrr benches put Tian's probe between.

.subckt brimreg_core vin vss vout vref range fb_tap fb_in
xbias  vin vss ibias_n ibias_p                                         bias_reference
xamp   vin vss vref fb_in gate ibias_n ibias_p sense range_h range_l boost_h boost_l
+      error_amplifier
xpass  vin vss gate vout sense range_h ibias_n
+      switch_n1 switch_n2 switch_n3 switch_n4 switch_n5 switch_n6 switch_n7 switch_n8 switch_n9
+      switch_p1 switch_p2 switch_p3 switch_p4 switch_p5 switch_p6 switch_p7 switch_p8 switch_p9
+      pullup1 pullup2 pullup3 pullup4 pullup5 pullup6 pullup7 pullup8 pullup9
+      pass_device
xdiv   vout fb_tap vss                                                 feedback_divider
xmill  vout gate                                                       miller_network
xcout  vout vss                                                        output_capacitor
xrange vin vss range ibias_n range_h range_l boost_h boost_l
+      switch_n1 switch_n2 switch_n3 switch_n4 switch_n5 switch_n6 switch_n7 switch_n8 switch_n9
+      switch_p1 switch_p2 switch_p3 switch_p4 switch_p5 switch_p6 switch_p7 switch_p8 switch_p9
+      pullup1 pullup2 pullup3 pullup4 pullup5 pullup6 pullup7 pullup8 pullup9
+      range_buffer
.ends brimreg_core

* --------------------------------------------------------------------------
* Hard block
* --------------------------------------------------------------------------

.subckt brimreg vin vss vout vref range
xcore vin vss vout vref range fb fb brimreg_core
.ends brimreg
