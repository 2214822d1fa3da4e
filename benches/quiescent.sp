* quiescent.sp  supply current at 50 uA load, high then low range
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     pwl(0 0 10u {vdd})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE high until 60 us, then low, with 10 ns edges
vrange rsrc  0     pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0)
rrange rsrc  range 1k
vset   setting 0  50u
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
tran 20n 110u
meas tran supply_high avg i(vsup) from=40u to=60u
meas tran supply_low avg i(vsup) from=90u to=110u
let iq_high_ua = (-supply_high - 50u) * 1e6
let iq_low_ua = (-supply_low - 50u) * 1e6
echo "iq_high_ua = $&iq_high_ua"
echo "iq_low_ua = $&iq_low_ua"
.endc
.end
