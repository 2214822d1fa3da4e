* noise.sp  output noise at 10 mA, high range, 1 kohm reference resistor included
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     dc 0.6 ac 1
rref   vrsrc vref  1k
rrange vin   range 1k
vset   setting 0  10m
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
noise v(vout) vref dec 40 10 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
