* miller_network.sp  impedance of the Miller network from gate to vout
* ==========================================================================

vgate   gate       0      dc 0 ac 1
xmill   0 gate 0 miller_network

.control
ac dec 10 1k 100meg
wrdata miller.dat i(vgate)
.endc
