* pass_capacitance.sp  gate and drain capacitances of the pass device
* ==========================================================================
* Gate and vout are held at one load point, vout AC-grounded in the first
* run and the gate in the second. Range controls, sense and bias as in
* pass_device.sp.

vrqh    request_h  0      {range_high * vdd}
vrql    request_l  0      {(1 - range_high) * vdd}
vhdh    hard_h     0      {range_high * vdd}
vhdl    hard_l     0      {(1 - range_high) * vdd}
vbld    bleed_h    0      {range_high * vdd}
vsense  sense      0      0.7
vbias   ibias_n    0      {vdd - 0.65}
vsup    vin        0      {vdd}

vgate   gate       0      dc {vg} ac 1
vout    vout       0      dc 1.2 ac 0

xpass   vin 0 gate vout sense bleed_h ibias_n request_h request_l hard_h hard_l pass_device

.control
ac lin 1 1meg 1meg
wrdata pass_gate_drive.dat i(vgate) i(vout)
alter vgate ac = 0
alter vout ac = 1
ac lin 1 1meg 1meg
wrdata pass_vout_drive.dat i(vgate) i(vout)
.endc
