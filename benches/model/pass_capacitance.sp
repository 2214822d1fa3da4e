* pass_capacitance.sp  gate and drain capacitances of the pass device
* ==========================================================================

* range controls at their settled levels
vrqh    request_h  0      {range_high * vdd}
vrql    request_l  0      {(1 - range_high) * vdd}
vhdh    hard_h     0      {range_high * vdd}
vhdl    hard_l     0      {(1 - range_high) * vdd}
vbld    bleed_h    0      {range_high * vdd}
* sense and ibias_n at the levels of the amplifier bench at this load
vsense  sense      0      {v_sense}
vbias   ibias_n    0      {v_bias}
vsup    vin        0      {vdd}

* gate driven with vout AC-grounded, then the other way round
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
