* pass_dropout.sp  pass device current at the dropout point, high range
.include netlist/brimreg.spice

* input 350 mV above 1.2 V, gate at the amplifier's lowest level
vsup   vin   0     1.55
vout   vout  0     1.2
vgate  gate  0     0.45
vsense sense 0     0.8

* range buffer outputs of the settled high range
vhigh  high  0     1.55
vlow   low   0     0

* pull-up bias, idle while its switch is off
vbias  ibias_n 0   0.75

xpass  vin 0 gate vout sense high ibias_n high low high low pass_device

.control
op
let pass_ma = i(vout) * 1000
echo "pass_ma = $&pass_ma"
.endc
.end
