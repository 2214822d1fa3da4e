v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -700 -900 0 0 0.3 0.3 {}
T {range_buffer.sch  RANGE hand-over sequencer} -700 -870 0 0 0.4 0.4 {}
T {==================================================} -700 -830 0 0 0.3 0.3 {}
C {devices/iopin.sym} -700 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -700 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -340 0 0 {name=p3 lab=range}
C {devices/iopin.sym} -700 -310 0 0 {name=p4 lab=ibias_n}
C {devices/iopin.sym} -700 -280 0 0 {name=p5 lab=ibias_p}
C {devices/iopin.sym} -700 -250 0 0 {name=p6 lab=vout}
C {devices/iopin.sym} -700 -220 0 0 {name=p7 lab=range_h}
C {devices/iopin.sym} -700 -190 0 0 {name=p8 lab=range_l}
C {devices/iopin.sym} -700 -160 0 0 {name=p9 lab=boost_h}
C {devices/iopin.sym} -700 -130 0 0 {name=p10 lab=boost_l}
C {devices/iopin.sym} -700 -100 0 0 {name=p11 lab=request_h}
C {devices/iopin.sym} -700 -70 0 0 {name=p12 lab=request_l}
C {devices/iopin.sym} -700 -40 0 0 {name=p13 lab=hard_h}
C {devices/iopin.sym} -700 -10 0 0 {name=p14 lab=hard_l}
C {devices/iopin.sym} -700 20 0 0 {name=p15 lab=bleed_h}
C {devices/lab_pin.sym} -300 -560 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -300 560 0 0 {name=l2 lab=vss}
T {Input inverters} -40 -690 0 0 0.3 0.3 {}
L 4 -40 -652 150 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MI1  2u / 0.45u
RANGE input inverter} 30 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI2  1u / 0.45u
RANGE input inverter} 30 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 lab=range}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MI3  2u / 0.45u
request to soft path and pull-up} 330 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 420 0 0 {name=MI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI4  1u / 0.45u
request to soft path and pull-up} 330 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 150 0 0 0 {name=l4 lab=request_l}
C {devices/lab_pin.sym} 450 0 0 1 {name=l5 lab=request_h}
T {Fast timer discharge} 760 -690 0 0 0.3 0.3 {}
L 4 760 -652 1010 -652 {}
T {while the output is down, so a low-range
power-up or restart drops the legs at once} 760 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=MV2 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MV2  0.45u / 2u
0.03 uA pull-up} 830 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MV1 l=1u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MV1  0.45u / 1u
releases vout_low once the output
passes an NMOS threshold} 830 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l65 lab=ibias_n}
C {devices/lab_pin.sym} 780 420 0 0 {name=l66 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 1060 -200 2 0 {name=CV model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {CV  6u x 6u
to vin, so vout_low starts
asserted before the bias runs} 1075 -158 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 940 0 0 0 {name=l67 lab=vout_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 420 0 0 {name=MV3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MV3  1u / 0.45u
bypasses the 0.08 uA discharge} 1130 472 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1400 340 0 0 {name=l68 lab=timer_snk}
T {Timer} 1560 -690 0 0 0.3 0.3 {}
L 4 1560 -652 1630 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -420 0 0 {name=MT1 l=2u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MT1  1.2u / 2u
0.08 uA charge, crosses its threshold
about 12 us after RANGE rises} 1630 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -250 0 0 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MT2  1u / 0.45u
charge switch} 1630 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MT3  1u / 0.45u
discharge switch} 1630 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 420 0 0 {name=MT4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MT4  0.5u / 10u
0.08 uA discharge, legs drop about
10 us after RANGE falls} 1630 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1710 -250 0 1 {name=l6 lab=vin}
C {devices/lab_pin.sym} 1710 250 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l8 lab=ibias_n}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l9 lab=ibias_p}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l10 lab=request_l}
C {sg13g2_pr/cap_cmim.sym} 1900 -200 2 0 {name=CT model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {CT  26u x 26u
1 pF to vin, so a power-up or a
dip leaves the high-range state} 1915 -158 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1800 0 0 0 {name=l11 lab=timer}
T {Timer threshold} 2260 -690 0 0 0.3 0.3 {}
L 4 2260 -652 2450 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -420 0 0 {name=MS1 l=1u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS1, MS5  0.45u / 1u
Schmitt stack, two in series to
limit crowbar on the slow ramp} 2330 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -250 0 0 {name=MS5 l=1u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2410 -250 0 1 {name=l126 lab=vin}
C {devices/lab_wire.sym} 2320 -330 0 0 {name=l134 lab=schmitt_p}
C {devices/lab_wire.sym} 2320 330 0 0 {name=l135 lab=schmitt_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 250 0 0 {name=MS6 l=1u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2410 250 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 420 0 0 {name=MS2 l=1u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS2, MS6  0.45u / 1u
Schmitt stack} 2330 472 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -300 0 0 {name=MS7 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -300 0 1 {name=l128 lab=vin}
C {devices/lab_pin.sym} 2500 -240 3 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 300 0 0 {name=MS8 l=10u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2500 240 1 0 {name=l131 lab=vin}
T {MS7 0.45u / 5u, MS8 0.45u / 10u
weak feedback, thresholds about
0.83 and 0.67 V at 1.62 V, so the
timer no longer rests at the
inverter's high-gain point} 2330 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -420 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS3  1u / 0.45u
timer_h buffer} 2630 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=MS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS4  0.5u / 0.45u
timer_h buffer} 2630 472 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2450 0 0 0 {name=l12 lab=timer_l}
C {devices/lab_pin.sym} 2750 0 0 1 {name=l13 lab=timer_h}
T {Amplifier legs} 3060 -690 0 0 0.3 0.3 {}
L 4 3060 -652 3238 -652 {}
T {on with the request, off after the timer} 3060 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -420 0 0 {name=ML1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML1  0.45u / 0.45u
NOR, fast edges keep tail and sink
switches together} 3130 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -250 0 0 {name=ML2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML2  0.45u / 0.45u
NOR} 3130 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 420 0 0 {name=ML3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML3  0.45u / 0.45u
NOR} 3130 472 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3350 420 0 0 {name=ML4 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML4  0.45u / 0.45u
NOR} 3380 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3210 -250 0 1 {name=l14 lab=vin}
C {devices/lab_pin.sym} 3080 -420 0 0 {name=l15 lab=request_h}
C {devices/lab_pin.sym} 3080 -250 0 0 {name=l16 lab=timer_h}
C {devices/lab_pin.sym} 3080 420 0 0 {name=l17 lab=request_h}
C {devices/lab_pin.sym} 3330 420 0 0 {name=l18 lab=timer_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 3650 -420 0 0 {name=ML5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML5  0.45u / 0.45u
range_h inverter} 3680 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 420 0 0 {name=ML6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML6  0.45u / 0.45u
range_h inverter} 3680 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l19 lab=range_l}
C {devices/lab_pin.sym} 3800 0 0 1 {name=l20 lab=range_h}
T {Bleed slew} 4060 -690 0 0 0.3 0.3 {}
L 4 4060 -652 4190 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -420 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MD1  1u / 2u
0.07 uA, bleed switch turns on
over about 3 us} 4130 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -250 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MD2  1u / 0.45u
bleed slew switch} 4130 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 250 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD3  1u / 0.45u
bleed slew switch} 4130 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 420 0 0 {name=MD4 l=10u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD4  0.4u / 10u
0.07 uA} 4130 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4210 -250 0 1 {name=l21 lab=vin}
C {devices/lab_pin.sym} 4210 250 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 4080 -420 0 0 {name=l23 lab=ibias_n}
C {devices/lab_pin.sym} 4080 420 0 0 {name=l24 lab=ibias_p}
C {devices/lab_pin.sym} 4060 0 0 0 {name=l25 lab=range_l}
C {sg13g2_pr/cap_cmim.sym} 4400 150 0 1 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {CD  20u x 20u
0.6 pF, a 36 uA bleed step would
move the output 20 mV} 4415 192 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4500 0 0 1 {name=l26 lab=bleed_h}
T {Hard switch drive} 4860 -690 0 0 0.3 0.3 {}
L 4 4860 -652 5074 -652 {}
T {on after the timer with the request, off at once, slewed} 4860 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -420 0 0 {name=MH3 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH3  3u / 2u
0.2 uA, hard switch off over about
2 us} 4930 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -250 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH1  1u / 0.45u
NAND} 4930 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -250 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH2  1u / 0.45u
NAND} 5230 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 80 0 0 {name=MH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH4  1u / 0.45u
NAND} 4930 132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 250 0 0 {name=MH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH5  1u / 0.45u
NAND} 4930 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 420 0 0 {name=MH6 l=10u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH6  0.8u / 10u
0.13 uA, hard PMOS half on over
about 3 us} 4930 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5010 -250 0 1 {name=l27 lab=vin}
C {devices/lab_pin.sym} 5310 -250 0 1 {name=l28 lab=vin}
C {devices/lab_pin.sym} 5010 80 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 5010 250 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 4880 -420 0 0 {name=l31 lab=ibias_n}
C {devices/lab_pin.sym} 4880 420 0 0 {name=l32 lab=ibias_p}
C {devices/lab_pin.sym} 4880 -250 0 0 {name=l33 lab=request_h}
C {devices/lab_pin.sym} 5180 -250 0 0 {name=l34 lab=timer_h}
C {devices/lab_pin.sym} 4880 80 0 0 {name=l35 lab=request_h}
C {devices/lab_pin.sym} 4880 250 0 0 {name=l36 lab=timer_h}
C {sg13g2_pr/cap_cmim.sym} 5400 150 0 1 {name=CH model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {CH  12u x 12u
slew capacitor} 5415 192 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5540 0 0 0 {name=l37 lab=hard_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -420 0 0 {name=MH9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH9  1u / 2u
0.07 uA, hard NMOS half on over
about 4 us} 5830 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -250 0 0 {name=MH7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH7  1u / 0.45u
hard_h inverter} 5830 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 250 0 0 {name=MH8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH8  1u / 0.45u
hard_h inverter} 5830 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 420 0 0 {name=MH10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH10  1u / 10u
0.17 uA} 5830 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5910 -250 0 1 {name=l38 lab=vin}
C {devices/lab_pin.sym} 5910 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 5780 -420 0 0 {name=l40 lab=ibias_n}
C {devices/lab_pin.sym} 5780 420 0 0 {name=l41 lab=ibias_p}
C {sg13g2_pr/cap_cmim.sym} 6100 -200 2 0 {name=CHH model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {CHH  12u x 12u
slew capacitor, to vin so a
high-range power-up starts with
the n half on} 6115 -158 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6240 0 0 0 {name=l42 lab=hard_h}
T {Hard switch done} 6460 -690 0 0 0.3 0.3 {}
L 4 6460 -652 6662 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -420 0 0 {name=MQ1 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MQ1  0.45u / 2u
ends the boost once the hard
switch is on} 6530 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 420 0 0 {name=MQ2 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MQ2  0.45u / 2u
ends the boost once the hard
switch is on} 6530 472 0 0 0.15 0.15 {}
T {Boost} 6960 -690 0 0 0.3 0.3 {}
L 4 6960 -652 7030 -652 {}
T {from RANGE rising until the hard switch is on,
from RANGE falling until the legs drop} 6960 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -420 0 0 {name=MB2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB2  0.45u / 0.45u
AOI22} 7030 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -420 0 0 {name=MB1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB1  0.45u / 0.45u
AOI22} 7330 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -250 0 0 {name=MB3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB3  0.45u / 0.45u
AOI22} 7030 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -250 0 0 {name=MB4 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB4  0.45u / 0.45u
AOI22} 7330 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 250 0 0 {name=MB5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB5  0.45u / 0.45u
AOI22} 7030 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 250 0 0 {name=MB7 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB7  0.45u / 0.45u
AOI22} 7330 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 420 0 0 {name=MB6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB6  0.45u / 0.45u
AOI22} 7030 472 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 420 0 0 {name=MB8 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB8  0.45u / 0.45u
AOI22} 7330 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7110 -250 0 1 {name=l43 lab=vin}
C {devices/lab_pin.sym} 7410 -250 0 1 {name=l44 lab=vin}
C {devices/lab_pin.sym} 7110 250 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 7410 250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 7280 -420 0 0 {name=l47 lab=request_h}
C {devices/lab_pin.sym} 6980 -250 0 0 {name=l48 lab=request_l}
C {devices/lab_pin.sym} 7280 -250 0 0 {name=l49 lab=timer_h}
C {devices/lab_pin.sym} 6980 250 0 0 {name=l50 lab=request_h}
C {devices/lab_pin.sym} 7280 250 0 0 {name=l51 lab=request_l}
C {devices/lab_pin.sym} 7280 420 0 0 {name=l52 lab=timer_h}
C {devices/lab_wire.sym} 6700 -200 0 0 {name=l53 lab=hard_done_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -420 0 0 {name=MB9 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB9  0.45u / 0.45u
boost_h inverter} 7730 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 420 0 0 {name=MB10 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB10  0.45u / 0.45u
boost_h inverter} 7730 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7560 0 0 0 {name=l54 lab=boost_l}
C {devices/lab_pin.sym} 7850 0 0 1 {name=l55 lab=boost_h}
T {Estimated wire loads} 8060 -690 0 0 0.3 0.3 {}
L 4 8060 -652 8310 -652 {}
C {sg13g2_pr/cap_cpara.sym} 8100 300 0 0 {name=W1 model=cparasitic C=20f spiceprefix=X}
T {W1  20f
wire load} 8115 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8100 200 0 1 {name=l56 lab=request_h}
C {sg13g2_pr/cap_cpara.sym} 8300 300 0 0 {name=W2 model=cparasitic C=20f spiceprefix=X}
T {W2  20f
wire load} 8315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8300 200 0 1 {name=l57 lab=request_l}
C {sg13g2_pr/cap_cpara.sym} 8500 300 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
T {W3  5f
wire load} 8515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8500 200 0 1 {name=l58 lab=timer_l}
C {sg13g2_pr/cap_cpara.sym} 8700 300 0 0 {name=W4 model=cparasitic C=10f spiceprefix=X}
T {W4  10f
wire load} 8715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8700 200 0 1 {name=l59 lab=timer_h}
C {sg13g2_pr/cap_cpara.sym} 8900 300 0 0 {name=W5 model=cparasitic C=30f spiceprefix=X}
T {W5  30f
wire load} 8915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8900 200 0 1 {name=l60 lab=boost_h}
C {sg13g2_pr/cap_cpara.sym} 9100 300 0 0 {name=W6 model=cparasitic C=30f spiceprefix=X}
T {W6  30f
wire load} 9115 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9100 200 0 1 {name=l61 lab=boost_l}
C {sg13g2_pr/cap_cpara.sym} 9300 300 0 0 {name=W7 model=cparasitic C=30f spiceprefix=X}
T {W7  30f
wire load} 9315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9300 200 0 1 {name=l62 lab=hard_h}
C {sg13g2_pr/cap_cpara.sym} 9500 300 0 0 {name=W8 model=cparasitic C=50f spiceprefix=X}
T {W8  50f
wire load} 9515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9500 200 0 1 {name=l63 lab=range_l}
C {sg13g2_pr/cap_cpara.sym} 9700 300 0 0 {name=W9 model=cparasitic C=50f spiceprefix=X}
T {W9  50f
wire load} 9715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9700 200 0 1 {name=l64 lab=range_h}
N -300 -560 20 -560 {}
N -300 560 20 560 {}
N -40 -420 -40 0 {}
N -40 -420 -20 -420 {}
N -40 0 -40 420 {}
N -40 420 -20 420 {}
N 20 -560 20 -450 {}
N 20 -560 320 -560 {}
N 20 -450 20 -420 {}
N 20 -390 20 0 {}
N 20 0 20 390 {}
N 20 0 150 0 {}
N 20 420 20 450 {}
N 20 450 20 560 {}
N 20 560 320 560 {}
N 150 0 260 0 {}
N 260 -420 260 0 {}
N 260 -420 280 -420 {}
N 260 0 260 420 {}
N 260 420 280 420 {}
N 320 -560 320 -450 {}
N 320 -560 820 -560 {}
N 320 -450 320 -420 {}
N 320 -390 320 0 {}
N 320 0 320 390 {}
N 320 0 450 0 {}
N 320 420 320 450 {}
N 320 450 320 560 {}
N 320 560 820 560 {}
N 820 -560 820 -450 {}
N 820 -560 1060 -560 {}
N 820 -450 820 -420 {}
N 820 -390 820 0 {}
N 820 0 820 390 {}
N 820 0 940 0 {}
N 820 420 820 450 {}
N 820 450 820 560 {}
N 820 560 1120 560 {}
N 940 0 1060 0 {}
N 1060 -560 1060 -230 {}
N 1060 -560 1620 -560 {}
N 1060 -170 1060 0 {}
N 1060 0 1060 420 {}
N 1060 420 1080 420 {}
N 1120 340 1120 390 {}
N 1120 340 1400 340 {}
N 1120 420 1120 450 {}
N 1120 450 1120 560 {}
N 1120 560 1620 560 {}
N 1400 340 1620 340 {}
N 1560 -250 1560 0 {}
N 1560 -250 1580 -250 {}
N 1560 0 1560 250 {}
N 1560 250 1580 250 {}
N 1620 -560 1620 -450 {}
N 1620 -560 1900 -560 {}
N 1620 -450 1620 -420 {}
N 1620 -390 1620 -280 {}
N 1620 -250 1710 -250 {}
N 1620 -220 1620 0 {}
N 1620 0 1620 220 {}
N 1620 0 1800 0 {}
N 1620 250 1710 250 {}
N 1620 280 1620 340 {}
N 1620 340 1620 390 {}
N 1620 420 1620 450 {}
N 1620 450 1620 560 {}
N 1620 560 2320 560 {}
N 1800 0 1900 0 {}
N 1900 -560 1900 -230 {}
N 1900 -560 2320 -560 {}
N 1900 -170 1900 0 {}
N 1900 0 2260 0 {}
N 2260 -420 2260 -250 {}
N 2260 -250 2260 0 {}
N 2260 -250 2280 -250 {}
N 2260 -420 2280 -420 {}
N 2260 0 2260 250 {}
N 2260 250 2260 420 {}
N 2260 250 2280 250 {}
N 2260 420 2280 420 {}
N 2320 -560 2320 -450 {}
N 2320 -560 2620 -560 {}
N 2320 -450 2320 -420 {}
N 2320 -390 2320 -330 {}
N 2320 -330 2320 -280 {}
N 2320 -330 2500 -330 {}
N 2320 -250 2410 -250 {}
N 2320 -220 2320 0 {}
N 2320 0 2320 220 {}
N 2320 250 2410 250 {}
N 2320 280 2320 330 {}
N 2320 330 2320 390 {}
N 2320 330 2500 330 {}
N 2320 0 2440 0 {}
N 2440 0 2450 0 {}
N 2440 -300 2440 0 {}
N 2440 0 2440 300 {}
N 2440 -300 2460 -300 {}
N 2440 300 2460 300 {}
N 2500 -300 2540 -300 {}
N 2500 -270 2500 -240 {}
N 2500 270 2500 240 {}
N 2500 300 2540 300 {}
N 2320 420 2320 450 {}
N 2320 450 2320 560 {}
N 2320 560 2620 560 {}
N 2450 0 2560 0 {}
N 2560 -420 2560 0 {}
N 2560 -420 2580 -420 {}
N 2560 0 2560 420 {}
N 2560 420 2580 420 {}
N 2620 -560 2620 -450 {}
N 2620 -560 3120 -560 {}
N 2620 -450 2620 -420 {}
N 2620 -390 2620 0 {}
N 2620 0 2620 390 {}
N 2620 0 2750 0 {}
N 2620 420 2620 450 {}
N 2620 450 2620 560 {}
N 2620 560 3120 560 {}
N 3120 -560 3120 -450 {}
N 3120 -560 3670 -560 {}
N 3120 -450 3120 -420 {}
N 3120 -390 3120 -280 {}
N 3120 -250 3210 -250 {}
N 3120 -220 3120 0 {}
N 3120 0 3120 390 {}
N 3120 0 3370 0 {}
N 3120 420 3120 450 {}
N 3120 450 3120 560 {}
N 3120 560 3370 560 {}
N 3370 0 3370 390 {}
N 3370 0 3500 0 {}
N 3370 420 3370 450 {}
N 3370 450 3370 560 {}
N 3370 560 3670 560 {}
N 3500 0 3610 0 {}
N 3610 -420 3610 0 {}
N 3610 -420 3630 -420 {}
N 3610 0 3610 420 {}
N 3610 420 3630 420 {}
N 3670 -560 3670 -450 {}
N 3670 -560 4120 -560 {}
N 3670 -450 3670 -420 {}
N 3670 -390 3670 0 {}
N 3670 0 3670 390 {}
N 3670 0 3800 0 {}
N 3670 420 3670 450 {}
N 3670 450 3670 560 {}
N 3670 560 4120 560 {}
N 4060 -250 4060 0 {}
N 4060 -250 4080 -250 {}
N 4060 0 4060 250 {}
N 4060 250 4080 250 {}
N 4120 -560 4120 -450 {}
N 4120 -560 4920 -560 {}
N 4120 -450 4120 -420 {}
N 4120 -390 4120 -280 {}
N 4120 -250 4210 -250 {}
N 4120 -220 4120 0 {}
N 4120 0 4120 220 {}
N 4120 0 4400 0 {}
N 4120 250 4210 250 {}
N 4120 280 4120 390 {}
N 4120 420 4120 450 {}
N 4120 450 4120 560 {}
N 4120 560 4400 560 {}
N 4400 0 4400 120 {}
N 4400 0 4500 0 {}
N 4400 180 4400 560 {}
N 4400 560 4920 560 {}
N 4920 -560 4920 -450 {}
N 4920 -560 5820 -560 {}
N 4920 -450 4920 -420 {}
N 4920 -390 4920 -300 {}
N 4920 -300 4920 -280 {}
N 4920 -300 5220 -300 {}
N 4920 -250 5010 -250 {}
N 4920 -220 4920 0 {}
N 4920 0 4920 50 {}
N 4920 0 5220 0 {}
N 4920 80 5010 80 {}
N 4920 110 4920 220 {}
N 4920 250 5010 250 {}
N 4920 280 4920 390 {}
N 4920 420 4920 450 {}
N 4920 450 4920 560 {}
N 4920 560 5400 560 {}
N 5220 -300 5220 -280 {}
N 5220 -250 5310 -250 {}
N 5220 -220 5220 0 {}
N 5220 0 5400 0 {}
N 5400 0 5400 120 {}
N 5400 0 5540 0 {}
N 5400 180 5400 560 {}
N 5400 560 5820 560 {}
N 5540 0 5760 0 {}
N 5760 -250 5760 0 {}
N 5760 -250 5780 -250 {}
N 5760 0 5760 250 {}
N 5760 250 5780 250 {}
N 5820 -560 5820 -450 {}
N 5820 -560 6100 -560 {}
N 5820 -450 5820 -420 {}
N 5820 -390 5820 -280 {}
N 5820 -250 5910 -250 {}
N 5820 -220 5820 0 {}
N 5820 0 5820 220 {}
N 5820 0 6100 0 {}
N 5820 250 5910 250 {}
N 5820 280 5820 390 {}
N 5820 420 5820 450 {}
N 5820 450 5820 560 {}
N 5820 560 6520 560 {}
N 6100 -560 6100 -230 {}
N 6100 -560 6520 -560 {}
N 6100 -170 6100 0 {}
N 6100 0 6240 0 {}
N 6240 0 6360 0 {}
N 6360 0 6460 0 {}
N 6460 -420 6460 0 {}
N 6460 -420 6480 -420 {}
N 6460 0 6460 420 {}
N 6460 420 6480 420 {}
N 6520 -560 6520 -450 {}
N 6520 -560 7020 -560 {}
N 6520 -450 6520 -420 {}
N 6520 -390 6520 0 {}
N 6520 0 6520 390 {}
N 6520 0 6700 0 {}
N 6520 420 6520 450 {}
N 6520 450 6520 560 {}
N 6520 560 7020 560 {}
N 6700 -420 6700 -200 {}
N 6700 -420 6980 -420 {}
N 6700 -200 6700 0 {}
N 6700 0 6700 420 {}
N 6700 420 6980 420 {}
N 7020 -560 7020 -450 {}
N 7020 -560 7320 -560 {}
N 7020 -450 7020 -420 {}
N 7020 -390 7020 -300 {}
N 7020 -300 7020 -280 {}
N 7020 -300 7320 -300 {}
N 7020 -250 7110 -250 {}
N 7020 -220 7020 0 {}
N 7020 0 7020 220 {}
N 7020 0 7320 0 {}
N 7020 250 7110 250 {}
N 7020 280 7020 390 {}
N 7020 420 7020 450 {}
N 7020 450 7020 560 {}
N 7020 560 7320 560 {}
N 7320 -560 7320 -450 {}
N 7320 -560 7720 -560 {}
N 7320 -450 7320 -420 {}
N 7320 -390 7320 -300 {}
N 7320 -300 7320 -280 {}
N 7320 -250 7410 -250 {}
N 7320 -220 7320 0 {}
N 7320 0 7320 220 {}
N 7320 0 7560 0 {}
N 7320 250 7410 250 {}
N 7320 280 7320 390 {}
N 7320 420 7320 450 {}
N 7320 450 7320 560 {}
N 7320 560 7720 560 {}
N 7560 0 7660 0 {}
N 7660 -420 7660 0 {}
N 7660 -420 7680 -420 {}
N 7660 0 7660 420 {}
N 7660 420 7680 420 {}
N 7720 -560 7720 -450 {}
N 7720 -450 7720 -420 {}
N 7720 -390 7720 0 {}
N 7720 0 7720 390 {}
N 7720 0 7850 0 {}
N 7720 420 7720 450 {}
N 7720 450 7720 560 {}
N 7720 560 7800 560 {}
N 7800 560 8100 560 {}
N 8100 200 8100 270 {}
N 8100 330 8100 560 {}
N 8100 560 8300 560 {}
N 8300 200 8300 270 {}
N 8300 330 8300 560 {}
N 8300 560 8500 560 {}
N 8500 200 8500 270 {}
N 8500 330 8500 560 {}
N 8500 560 8700 560 {}
N 8700 200 8700 270 {}
N 8700 330 8700 560 {}
N 8700 560 8900 560 {}
N 8900 200 8900 270 {}
N 8900 330 8900 560 {}
N 8900 560 9100 560 {}
N 9100 200 9100 270 {}
N 9100 330 9100 560 {}
N 9100 560 9300 560 {}
N 9300 200 9300 270 {}
N 9300 330 9300 560 {}
N 9300 560 9500 560 {}
N 9500 200 9500 270 {}
N 9500 330 9500 560 {}
N 9500 560 9700 560 {}
N 9700 200 9700 270 {}
N 9700 330 9700 560 {}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l100 lab=timer_src}
C {devices/lab_pin.sym} 3120 -390 0 1 {name=l101 lab=legs_a}
C {devices/lab_pin.sym} 4120 -390 0 1 {name=l102 lab=bleed_src}
C {devices/lab_pin.sym} 4120 390 0 1 {name=l103 lab=bleed_snk}
C {devices/lab_pin.sym} 4920 -390 0 1 {name=l104 lab=hard_src}
C {devices/lab_pin.sym} 4920 220 0 1 {name=l105 lab=hard_a}
C {devices/lab_pin.sym} 4920 390 0 1 {name=l106 lab=hard_snk}
C {devices/lab_pin.sym} 5820 -390 0 1 {name=l107 lab=hh_src}
C {devices/lab_pin.sym} 5820 390 0 1 {name=l108 lab=hh_snk}
C {devices/lab_pin.sym} 7320 -390 0 1 {name=l109 lab=boost_a}
C {devices/lab_pin.sym} 7020 390 0 1 {name=l110 lab=boost_b}
C {devices/lab_pin.sym} 7320 390 0 1 {name=l111 lab=boost_c}
C {sg13g2_pr/cap_cpara.sym} 9900 300 0 0 {name=W10 model=cparasitic C=5f spiceprefix=X}
T {W10  5f
wire load} 9915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9900 200 0 1 {name=l112 lab=timer_src}
N 9900 200 9900 270 {}
N 9900 330 9900 560 {}
C {sg13g2_pr/cap_cpara.sym} 10100 300 0 0 {name=W11 model=cparasitic C=5f spiceprefix=X}
T {W11  5f
wire load} 10115 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10100 200 0 1 {name=l113 lab=legs_a}
N 10100 200 10100 270 {}
N 10100 330 10100 560 {}
C {sg13g2_pr/cap_cpara.sym} 10300 300 0 0 {name=W12 model=cparasitic C=5f spiceprefix=X}
T {W12  5f
wire load} 10315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10300 200 0 1 {name=l114 lab=bleed_src}
N 10300 200 10300 270 {}
N 10300 330 10300 560 {}
C {sg13g2_pr/cap_cpara.sym} 10500 300 0 0 {name=W13 model=cparasitic C=5f spiceprefix=X}
T {W13  5f
wire load} 10515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10500 200 0 1 {name=l115 lab=bleed_snk}
N 10500 200 10500 270 {}
N 10500 330 10500 560 {}
C {sg13g2_pr/cap_cpara.sym} 10700 300 0 0 {name=W14 model=cparasitic C=5f spiceprefix=X}
T {W14  5f
wire load} 10715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10700 200 0 1 {name=l116 lab=hard_src}
N 10700 200 10700 270 {}
N 10700 330 10700 560 {}
C {sg13g2_pr/cap_cpara.sym} 10900 300 0 0 {name=W15 model=cparasitic C=5f spiceprefix=X}
T {W15  5f
wire load} 10915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10900 200 0 1 {name=l117 lab=hard_a}
N 10900 200 10900 270 {}
N 10900 330 10900 560 {}
C {sg13g2_pr/cap_cpara.sym} 11100 300 0 0 {name=W16 model=cparasitic C=5f spiceprefix=X}
T {W16  5f
wire load} 11115 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11100 200 0 1 {name=l118 lab=hard_snk}
N 11100 200 11100 270 {}
N 11100 330 11100 560 {}
C {sg13g2_pr/cap_cpara.sym} 11300 300 0 0 {name=W17 model=cparasitic C=5f spiceprefix=X}
T {W17  5f
wire load} 11315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11300 200 0 1 {name=l119 lab=hh_src}
N 11300 200 11300 270 {}
N 11300 330 11300 560 {}
C {sg13g2_pr/cap_cpara.sym} 11500 300 0 0 {name=W18 model=cparasitic C=5f spiceprefix=X}
T {W18  5f
wire load} 11515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11500 200 0 1 {name=l120 lab=hh_snk}
N 11500 200 11500 270 {}
N 11500 330 11500 560 {}
C {sg13g2_pr/cap_cpara.sym} 11700 300 0 0 {name=W19 model=cparasitic C=5f spiceprefix=X}
T {W19  5f
wire load} 11715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11700 200 0 1 {name=l121 lab=boost_a}
N 11700 200 11700 270 {}
N 11700 330 11700 560 {}
C {sg13g2_pr/cap_cpara.sym} 11900 300 0 0 {name=W20 model=cparasitic C=5f spiceprefix=X}
T {W20  5f
wire load} 11915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11900 200 0 1 {name=l122 lab=boost_b}
N 11900 200 11900 270 {}
N 11900 330 11900 560 {}
C {sg13g2_pr/cap_cpara.sym} 12100 300 0 0 {name=W21 model=cparasitic C=5f spiceprefix=X}
T {W21  5f
wire load} 12115 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 12100 200 0 1 {name=l123 lab=boost_c}
N 12100 200 12100 270 {}
N 12100 330 12100 560 {}
C {sg13g2_pr/cap_cpara.sym} 12300 300 0 0 {name=W22 model=cparasitic C=5f spiceprefix=X}
T {W22  5f
wire load} 12315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 12300 200 0 1 {name=l124 lab=timer_snk}
N 12300 200 12300 270 {}
N 12300 330 12300 560 {}
C {sg13g2_pr/cap_cpara.sym} 12500 300 0 0 {name=W23 model=cparasitic C=5f spiceprefix=X}
T {W23  5f
wire load} 12515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 12500 200 0 1 {name=l125 lab=hard_done_l}
C {sg13g2_pr/cap_cpara.sym} 12700 300 0 0 {name=W24 model=cparasitic C=5f spiceprefix=X}
T {W24  5f
wire load} 12715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 12700 200 0 1 {name=l132 lab=schmitt_p}
N 12700 200 12700 270 {}
N 12700 330 12700 560 {}
C {sg13g2_pr/cap_cpara.sym} 12900 300 0 0 {name=W25 model=cparasitic C=5f spiceprefix=X}
T {W25  5f
wire load} 12915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 12900 200 0 1 {name=l133 lab=schmitt_n}
N 12900 200 12900 270 {}
N 12900 330 12900 560 {}
N 12500 200 12500 270 {}
N 12500 330 12500 560 {}
N 9700 560 12900 560 {}
