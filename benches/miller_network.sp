* miller_network.sp  Cc and Rz of the Miller network
* ==========================================================================
* The gate side is driven with vout held at ground. Below the zero the
* reactance gives Cc, and the real part of the impedance is Rz at every
* frequency because the resistor is in series with the array.

xdut 0 gate 0 miller_network
vdrive gate 0 dc 0 ac 1

.control
ac lin 1 10k 10k
let z = v(gate) / (-i(vdrive))
let cc_pf = -1e12 / (2 * pi * 10e3 * imag(z))
let rz_kohm = real(z) / 1e3
print cc_pf
print rz_kohm
.endc

.end
