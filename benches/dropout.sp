* dropout.sp  input ramped down slowly at 10 mA, high range, twice
.include netlist/brimreg.spice
.include benches/load_sink.spice

* Input falls
* The first run falls from 1.98 to 1.3 V at 5 mV/us to find the knee. The
* second falls at 5 mV/us to 40 mV above that knee and on through a 45 mV
* window at 60 uV/us, comes back, settles and falls through the window
* again at 30 uV/us. The two slow readings must agree within 1 mV, so a
* reading taken late on a slow collapse cannot pass for the settled one.
* A dc sweep would give settled levels outright, but the kit's resistor
* model leaves its inner nodes singular in dc, and every point then falls
* back to a fresh power-up.
.param top    = 1.98
.param bottom = 1.3
.param fast   = 5e3
.param first  = 5e3
.param second = 5e3
.param t1 = {30u + (1.98 - top) / fast}
.param t2 = {t1 + (top - bottom) / first}
.param t3 = {t2 + 10u}
.param t4 = {t3 + 60u}
.param t5 = {t4 + (1.98 - top) / fast}
.param t6 = {t5 + (top - bottom) / second}
vsup   vsrc  0     pwl(0 0 10u 1.98 30u 1.98 {t1} {top} {t2} {bottom}
+                      {t3} 1.98 {t4} 1.98 {t5} {top} {t6} {bottom})
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
rrange vsrc  range 1k

vset   setting 0  10m
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
* Gear-2 stops with 'timestep too small' at the gate pull-up latch's
* edge on a slow input, so these runs integrate with backward Euler.
option maxord=1
* knee
tran 0.5u 166u 0 0.1u
meas tran knee find v(vin) when v(vout)=1.1 fall=1

* two slow falls through the window, rates in V/s
let upper = knee + 0.04
let lower = knee - 0.005
let first = 60
let second = 30
alterparam top = $&upper
alterparam bottom = $&lower
alterparam first = $&first
alterparam second = $&second
reset
let window = upper - lower
let finish = 30u + 2 * (1.98 - upper) / 5e3 + window / first + window / second + 70u
tran 0.5u $&finish 0 0.2u
linearize
wrdata dropout.dat v(vsrc) v(vin) v(vout)
.endc
.end
