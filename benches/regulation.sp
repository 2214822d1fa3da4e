* regulation.sp  output over line, load and range
.include netlist/brimreg.spice

vsup   vin   0     {vdd}
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE pulled to vin (high) or vss (low) by the driver's resistance
rhigh  vin   range 1k
rlow   range 0     1e12

iload  vout  0     50u

xdut   vin 0 vout vref range brimreg

.control
let vout_min = 10
let vout_max = 0

* high range, 50 uA and 10 mA
alter @iload[dc] = 50u
dc vsup 1.62 1.98 0.06
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
if lowest < vout_min
  let vout_min = lowest
end
if highest > vout_max
  let vout_max = highest
end

alter @iload[dc] = 10m
dc vsup 1.62 1.98 0.06
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
if lowest < vout_min
  let vout_min = lowest
end
if highest > vout_max
  let vout_max = highest
end

* low range, 50 uA and 1 mA
alter rhigh = 1e12
alter rlow = 1k
alter @iload[dc] = 50u
dc vsup 1.62 1.98 0.06
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
if lowest < vout_min
  let vout_min = lowest
end
if highest > vout_max
  let vout_max = highest
end

alter @iload[dc] = 1m
dc vsup 1.62 1.98 0.06
let lowest = vecmin(v(vout))
let highest = vecmax(v(vout))
if lowest < vout_min
  let vout_min = lowest
end
if highest > vout_max
  let vout_max = highest
end

echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
