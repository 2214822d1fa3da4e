* bias_startup.sp  bias reference start-up into the amplifier's bias devices
.include netlist/brimreg.spice

* 10 us ramp, hold, 1 us dip to 0 V, second 10 us ramp
vsup   vsrc  0       pwl(0 0 10u {vdd} 40u {vdd} 40.2u 0 41.2u 0 51.2u {vdd})
rsup   vsrc  vin     0.5

xbias  vin 0 bias_n bias_p bias_reference

* ammeters into the amplifier's bias inputs
vmeter_n amp_n bias_n 0
vmeter_p bias_p amp_p 0

* the amplifier as load, in the high range, inputs at the reference
vref   vrsrc 0       0.6
rref   vrsrc vref    1k
rfb    vrsrc fb      37.5k
xrange vin 0 vin amp_n amp_p load_out range_h range_l boost_h boost_l request_h request_l hard_h hard_l
+      bleed_h range_buffer
xamp   vin 0 vref fb gate amp_n amp_p sense range_h range_l boost_h boost_l load_out
+      error_amplifier
xmill  gate load_out 0 miller_network
vload  load_out 0 1.2

.control
tran 20n 80u
wrdata bias_startup.dat i(vmeter_n) i(vmeter_p)
.endc
.end
