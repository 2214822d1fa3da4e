* noise.sp  output noise at 10 mA, high range, 1 kohm reference resistor included
.include netlist/brimreg.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     dc 0.6 ac 1
rref   vrsrc vref  1k
rrange vin   range 1k
* load: an ideal sink that folds back below about 0.1 V, so the output is
* never dragged below ground before the loop runs
vset   setting 0  10m
bload  vout  0     i = v(setting) * tanh(v(vout) / 0.1)

xdut   vin 0 vout vref range brimreg

.control
op
noise v(vout) vref dec 40 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
