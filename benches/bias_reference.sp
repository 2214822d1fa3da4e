* bias_reference.sp  output currents after a supply ramp
* ==========================================================================
* Both outputs work into fixed voltages that stand for the amplifier's
* diode loads, 0.9 V above vss and 0.9 V below vin.

xdut vin 0 nload pload bias_reference
vsupply vin 0 pwl(0 0 10u {vdd})
vsink nload 0 dc 0.9
vsource pload vin dc -0.9

.tran 20n 60u

.control
run
meas tran in_20 find i(vsink) at=20u
meas tran in_60 find i(vsink) at=60u
meas tran ip_60 find i(vsource) at=60u
let ibias_n_ua = -in_60 * 1e6
let ibias_p_ua = ip_60 * 1e6
let settled_pct = 100 * in_20 / in_60
print ibias_n_ua
print ibias_p_ua
print settled_pct
.endc

.end
