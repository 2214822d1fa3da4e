* regulation.sp  output over line, load and range
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k

* RANGE pulled to vin (high) or vss (low) by the driver's resistance
rhigh  vsrc  range 1k
rlow   range 0     1e12

vset   setting 0  dc 50u
xload  vout  setting load_sink

xdut   vin 0 vout vref range brimreg

.control
let vout_min = 10
let vout_max = 0
let line = vector(3) * 0.18 + 1.62

* high range at 50 uA and 10 mA, then low range at 50 uA and 1 mA
foreach config 1 2 3 4
  if $config = 3
    alter rhigh = 1e12
    alter rlow = 1k
  end
  if $config = 1 | $config = 3
    alter @vset[dc] = 50u
  end
  if $config = 2
    alter @vset[dc] = 10m
  end
  if $config = 4
    alter @vset[dc] = 1m
  end
  foreach point 0 1 2
    alter @vsup[dc] = line[$point]
    op
    if v(vout) < vout_min
      let vout_min = v(vout)
    end
    if v(vout) > vout_max
      let vout_max = v(vout)
    end
    destroy
  end
end

echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
