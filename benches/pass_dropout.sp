* pass_dropout.sp  pass device current at the dropout point, high range
.include netlist/brimreg.spice

* input 350 mV above 1.2 V, gate at the amplifier's lowest level
vsup   vin   0     1.55
vout   vout  0     1.2
vgate  gate  0     0.45
xrange vin 0 vin range_h range_l range_buffer
xpass  vin 0 gate vout sense range_h range_l pass_device
vsense sense 0     0.8

.control
op
let pass_ma = i(vout) * 1000
echo "pass_ma = $&pass_ma"
.endc
.end
