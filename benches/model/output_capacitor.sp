* output_capacitor.sp  admittance of the output capacitor
* ==========================================================================

vout    vout       0      dc 1.2 ac 1
xcout   vout 0 output_capacitor

.control
ac lin 1 1meg 1meg
wrdata output_capacitor.dat i(vout)
.endc
