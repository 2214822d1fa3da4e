* error_amplifier.sp  transconductance of the error amplifier, low range
* ==========================================================================
* The output is held at 0.9 V and fb carries the AC drive, so the AC current
* into the output source is the amplifier's transconductance. The bias
* inputs take the reference's 1 uA from ideal sources.

xdut vin 0 ref fb gate ibias_n ibias_p sense 0 vin 0 vin vout error_amplifier
vout vout 0 1.2
vsupply vin 0 {vdd}
vref ref 0 0.6
vfb fb 0 dc 0.6 ac 1
vgate gate 0 0.9
isink ibias_n 0 1u
isource vin ibias_p 1u

.control
op
ac lin 1 1k 1k
let gm_us = mag(i(vgate)) * 1e6
print gm_us
.endc

.end
