* ==========================================================================
* brimreg.spice  top level of the brimreg LDO
* ==========================================================================

* --------------------------------------------------------------------------
* Leaves
* --------------------------------------------------------------------------
* fb_tap is the divider's tap and fb_in the amplifier's non-inverting input.
* The gate net is brought out only for the bench that holds the fast path on.

.subckt brimreg_leaves vin vss vout vref range fb_tap fb_in gate
xbias  vin vss ibias_n ibias_p                                         bias_reference
xamp   vin vss vref fb_in gate ibias_n ibias_p sense range_h range_l boost_h boost_l vout
+      error_amplifier
xpass  vin vss gate vout sense bleed_h ibias_n request_h request_l hard_h hard_l
+      pass_device
xdiv   vout fb_tap vss                                                 feedback_divider
xmill  vout gate vss                                                   miller_network
xcout  vout vss                                                        output_capacitor
xrange vin vss range ibias_n ibias_p vout range_h range_l boost_h boost_l request_h
+      request_l hard_h hard_l bleed_h range_buffer
.ends brimreg_leaves

* --------------------------------------------------------------------------
* Core with the feedback path open at fb
* --------------------------------------------------------------------------
* brimreg joins fb_tap and fb_in; the loop and psrr benches put Tian's probe
* between them.

.subckt brimreg_core vin vss vout vref range fb_tap fb_in
xleaves vin vss vout vref range fb_tap fb_in gate brimreg_leaves
.ends brimreg_core

* --------------------------------------------------------------------------
* Hard block
* --------------------------------------------------------------------------

.subckt brimreg vin vss vout vref range
xcore vin vss vout vref range fb fb brimreg_core
.ends brimreg
