* loop_fast.sp  loop gain at 50 uA with the fast path held on
.include netlist/brimreg.spice
.include benches/load_sink.spice

vsup   vsrc  0     {vdd}
rsup   vsrc  vin   0.5
vref   vrsrc 0     0.6
rref   vrsrc vref  1k
vrange rsrc  0     {range_high * vdd}
rrange rsrc  range 1k
vset   setting 0  50u
xload  vout  setting load_sink

* island decoupling with its ESR, switched in for the second pair of probe
* runs; until then 1 fF through 1 Gohm stands in, because 1 fF on 0.2 ohm
* stalls the transient operating point
cisland vout  cesr 1f
resr    cesr  0    1g

xcore  vin 0 vout vref range fb_tap fb_in gate brimreg_leaves
vinj   fb_in fb_tap dc 0 ac 0
iinj   0     fb_tap dc 0 ac 0

* gate sink that the amplifier must answer with fb above ref, set through
* a voltage, because optran holds a plain current source at zero
ghold  gate  0     hold 0  1
vhold  hold  0     dc 0
vtarget target 0   {hold_mv * 1m}

.control
* hold current by secant steps from below until fb sits hold_mv above
* ref, because a sink beyond what the amplifier can answer leaves no
* operating point; shell variables, because every op starts a new plot
op
let target = v(target)
set target = $&target
let excess = v(fb_in) - v(vref)
set last_excess = $&excess
set last_hold = 0
set hold = 0.5e-6
set searching = 1
repeat 8
  if $searching > 0
    alter vhold dc = $hold
    op
    let excess = v(fb_in) - v(vref)
    let slope = (excess - $last_excess) / ($hold - $last_hold)
    let next = $hold + 0.97 * ($target - excess) / slope
    if abs($target - excess) > 0.02m
      set last_excess = $&excess
      set last_hold = $hold
      set hold = $&next
    else
      set searching = 0
    end
  end
end

* the last op of the search already holds fb at its target
if $searching > 0
  alter vhold dc = $hold
  op
end

let hold_ua = $hold * 1e6
let fb_excess_mv = (v(fb_in) - v(vref)) * 1000
echo "hold_ua = $&hold_ua"
echo "fb_excess_mv = $&fb_excess_mv"
* loop gain without and then with 300 pF, from the same hold current
alter @vinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_voltage.dat v(fb_in) v(fb_tap)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_current.dat i(vinj)

alter cisland = 300p
alter resr = 0.2
alter @iinj[acmag] = 0
alter @vinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_island_voltage.dat v(fb_in) v(fb_tap)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
wrdata loop_island_current.dat i(vinj)
.endc
.end
