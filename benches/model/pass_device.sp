* pass_device.sp  pass and replica currents against gate and drain voltage
* ==========================================================================

* range controls at their settled levels, from range_high
vrqh    request_h  0      {range_high * vdd}
vrql    request_l  0      {(1 - range_high) * vdd}
vhdh    hard_h     0      {range_high * vdd}
vhdl    hard_l     0      {(1 - range_high) * vdd}
vbld    bleed_h    0      {range_high * vdd}

* Sense and ibias_n are held near their levels in the core. Sense moves only
* the replica current, which the amplifier bench measures in place, and
* ibias_n only the segment pull-up, idle while the segment gates sit at vin.
vsense  sense      0      0.7
vbias   ibias_n    0      {vdd - 0.65}
vsup    vin        0      {vdd}

* gate ramps from off to full drive three times, vout 1.2 V then 20 mV either side
vgate   gate       0      pwl(0 {vdd} 2u {vdd} 42u 0.2 44u {vdd} 46u {vdd} 86u 0.2
+                             88u {vdd} 90u {vdd} 130u 0.2)
vout    vout       0      pwl(0 1.2 43u 1.2 44u 1.18 87u 1.18 88u 1.22)

xpass   vin 0 gate vout sense bleed_h ibias_n request_h request_l hard_h hard_l pass_device

.control
tran 0.1u 130u
wrdata pass_sweep.dat i(vsup) i(vsense) i(vout) v(gate) v(vout)
.endc
