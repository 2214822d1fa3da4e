* long_record.sp  thousands of load steps and RANGE changes, model only
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange rsrc  range 1k

* vrange (RANGE at rsrc) and vset (load in amperes as volts) up to 16 ms,
* written by measure.long_record
.include sequence.spice

xload  vout  setting load_sink
xdut   vin 0 vout vref range brimreg

.control
tran 50n 16m 0 200n
wrdata long_record.dat v(vout) v(setting) v(range)
.endc
.end
