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
C {devices/iopin.sym} -700 -250 0 0 {name=p6 lab=range_h}
C {devices/iopin.sym} -700 -220 0 0 {name=p7 lab=range_l}
C {devices/iopin.sym} -700 -190 0 0 {name=p8 lab=boost_h}
C {devices/iopin.sym} -700 -160 0 0 {name=p9 lab=boost_l}
C {devices/iopin.sym} -700 -130 0 0 {name=p10 lab=request_h}
C {devices/iopin.sym} -700 -100 0 0 {name=p11 lab=request_l}
C {devices/iopin.sym} -700 -70 0 0 {name=p12 lab=hard_h}
C {devices/iopin.sym} -700 -40 0 0 {name=p13 lab=hard_l}
C {devices/iopin.sym} -700 -10 0 0 {name=p14 lab=bleed_h}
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
T {Timer} 760 -690 0 0 0.3 0.3 {}
L 4 760 -652 830 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=MT1 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MT1  1.5u / 2u
0.1 uA charge, crosses mid-rail
about 9 us after RANGE rises} 830 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MT2  1u / 0.45u
charge switch} 830 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MT3  1u / 0.45u
discharge switch} 830 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MT4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MT4  0.5u / 10u
0.08 uA discharge, legs drop about
10 us after RANGE falls} 830 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 910 -250 0 1 {name=l6 lab=vin}
C {devices/lab_pin.sym} 910 250 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l8 lab=ibias_n}
C {devices/lab_pin.sym} 780 420 0 0 {name=l9 lab=ibias_p}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=request_l}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 2 0 {name=CT model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {CT  26u x 26u
1 pF to vin, so the timer powers
up in the high-range state} 1115 -158 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1000 0 0 0 {name=l11 lab=timer}
T {Timer threshold} 1460 -690 0 0 0.3 0.3 {}
L 4 1460 -652 1650 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -420 0 0 {name=MS1 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS1  0.45u / 2u
threshold inverter, long to limit
crowbar on the slow ramp} 1530 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 420 0 0 {name=MS2 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS2  0.45u / 2u
threshold inverter} 1530 472 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -420 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS3  1u / 0.45u
timer_h buffer} 1830 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 420 0 0 {name=MS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS4  0.5u / 0.45u
timer_h buffer} 1830 472 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1650 0 0 0 {name=l12 lab=timer_l}
C {devices/lab_pin.sym} 1950 0 0 1 {name=l13 lab=timer_h}
T {Amplifier legs} 2260 -690 0 0 0.3 0.3 {}
L 4 2260 -652 2438 -652 {}
T {on with the request, off after the timer} 2260 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -420 0 0 {name=ML1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML1  0.45u / 0.45u
NOR, fast edges keep tail and sink
switches together} 2330 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -250 0 0 {name=ML2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML2  0.45u / 0.45u
NOR} 2330 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 420 0 0 {name=ML3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML3  0.45u / 0.45u
NOR} 2330 472 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 420 0 0 {name=ML4 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML4  0.45u / 0.45u
NOR} 2580 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2410 -250 0 1 {name=l14 lab=vin}
C {devices/lab_pin.sym} 2280 -420 0 0 {name=l15 lab=request_h}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l16 lab=timer_h}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l17 lab=request_h}
C {devices/lab_pin.sym} 2530 420 0 0 {name=l18 lab=timer_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -420 0 0 {name=ML5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML5  0.45u / 0.45u
range_h inverter} 2880 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 420 0 0 {name=ML6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML6  0.45u / 0.45u
range_h inverter} 2880 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l19 lab=range_l}
C {devices/lab_pin.sym} 3000 0 0 1 {name=l20 lab=range_h}
T {Bleed slew} 3260 -690 0 0 0.3 0.3 {}
L 4 3260 -652 3390 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -420 0 0 {name=MD1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MD1  1u / 2u
0.07 uA, bleed switch turns on
over about 3 us} 3330 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -250 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MD2  1u / 0.45u
bleed slew switch} 3330 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 250 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD3  1u / 0.45u
bleed slew switch} 3330 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 420 0 0 {name=MD4 l=10u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD4  0.4u / 10u
0.07 uA} 3330 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3410 -250 0 1 {name=l21 lab=vin}
C {devices/lab_pin.sym} 3410 250 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 3280 -420 0 0 {name=l23 lab=ibias_n}
C {devices/lab_pin.sym} 3280 420 0 0 {name=l24 lab=ibias_p}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l25 lab=range_l}
C {sg13g2_pr/cap_cmim.sym} 3600 150 0 1 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {CD  20u x 20u
0.6 pF, a 36 uA bleed step would
move the output 20 mV} 3615 192 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l26 lab=bleed_h}
T {Hard switch drive} 4060 -690 0 0 0.3 0.3 {}
L 4 4060 -652 4274 -652 {}
T {on after the timer with the request, off at once, slewed} 4060 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -420 0 0 {name=MH3 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH3  3u / 2u
0.2 uA, hard switch off over about
2 us} 4130 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -250 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH1  1u / 0.45u
NAND} 4130 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -250 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH2  1u / 0.45u
NAND} 4430 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 80 0 0 {name=MH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH4  1u / 0.45u
NAND} 4130 132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 250 0 0 {name=MH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH5  1u / 0.45u
NAND} 4130 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 420 0 0 {name=MH6 l=10u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH6  0.8u / 10u
0.13 uA, hard PMOS half on over
about 3 us} 4130 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4210 -250 0 1 {name=l27 lab=vin}
C {devices/lab_pin.sym} 4510 -250 0 1 {name=l28 lab=vin}
C {devices/lab_pin.sym} 4210 80 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 4210 250 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 4080 -420 0 0 {name=l31 lab=ibias_n}
C {devices/lab_pin.sym} 4080 420 0 0 {name=l32 lab=ibias_p}
C {devices/lab_pin.sym} 4080 -250 0 0 {name=l33 lab=request_h}
C {devices/lab_pin.sym} 4380 -250 0 0 {name=l34 lab=timer_h}
C {devices/lab_pin.sym} 4080 80 0 0 {name=l35 lab=request_h}
C {devices/lab_pin.sym} 4080 250 0 0 {name=l36 lab=timer_h}
C {sg13g2_pr/cap_cmim.sym} 4600 150 0 1 {name=CH model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {CH  12u x 12u
slew capacitor} 4615 192 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4740 0 0 0 {name=l37 lab=hard_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -420 0 0 {name=MH9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH9  1u / 2u
0.07 uA, hard NMOS half on over
about 4 us} 5030 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -250 0 0 {name=MH7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH7  1u / 0.45u
hard_h inverter} 5030 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 250 0 0 {name=MH8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH8  1u / 0.45u
hard_h inverter} 5030 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 420 0 0 {name=MH10 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH10  1u / 10u
0.17 uA} 5030 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5110 -250 0 1 {name=l38 lab=vin}
C {devices/lab_pin.sym} 5110 250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 4980 -420 0 0 {name=l40 lab=ibias_n}
C {devices/lab_pin.sym} 4980 420 0 0 {name=l41 lab=ibias_p}
C {sg13g2_pr/cap_cmim.sym} 5300 -200 2 0 {name=CHH model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {CHH  12u x 12u
slew capacitor, to vin so a high-
range power-up starts with the n
half on} 5315 -158 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5440 0 0 0 {name=l42 lab=hard_h}
T {Hard switch done} 5660 -690 0 0 0.3 0.3 {}
L 4 5660 -652 5862 -652 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -420 0 0 {name=MQ1 l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MQ1  0.45u / 2u
ends the boost once the hard
switch is on} 5730 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 420 0 0 {name=MQ2 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MQ2  0.45u / 2u
ends the boost once the hard
switch is on} 5730 472 0 0 0.15 0.15 {}
T {Boost} 6160 -690 0 0 0.3 0.3 {}
L 4 6160 -652 6230 -652 {}
T {from RANGE rising until the hard switch is on,
from RANGE falling until the legs drop} 6160 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -420 0 0 {name=MB2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB2  0.45u / 0.45u
AOI22} 6230 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -420 0 0 {name=MB1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB1  0.45u / 0.45u
AOI22} 6530 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -250 0 0 {name=MB3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB3  0.45u / 0.45u
AOI22} 6230 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -250 0 0 {name=MB4 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB4  0.45u / 0.45u
AOI22} 6530 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 250 0 0 {name=MB5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB5  0.45u / 0.45u
AOI22} 6230 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 250 0 0 {name=MB7 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB7  0.45u / 0.45u
AOI22} 6530 302 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 420 0 0 {name=MB6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB6  0.45u / 0.45u
AOI22} 6230 472 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 420 0 0 {name=MB8 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB8  0.45u / 0.45u
AOI22} 6530 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6310 -250 0 1 {name=l43 lab=vin}
C {devices/lab_pin.sym} 6610 -250 0 1 {name=l44 lab=vin}
C {devices/lab_pin.sym} 6310 250 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 6610 250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 6480 -420 0 0 {name=l47 lab=request_h}
C {devices/lab_pin.sym} 6180 -250 0 0 {name=l48 lab=request_l}
C {devices/lab_pin.sym} 6480 -250 0 0 {name=l49 lab=timer_h}
C {devices/lab_pin.sym} 6180 250 0 0 {name=l50 lab=request_h}
C {devices/lab_pin.sym} 6480 250 0 0 {name=l51 lab=request_l}
C {devices/lab_pin.sym} 6480 420 0 0 {name=l52 lab=timer_h}
C {devices/lab_wire.sym} 5900 -200 0 0 {name=l53 lab=hard_done_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 -420 0 0 {name=MB9 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB9  0.45u / 0.45u
boost_h inverter} 6930 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 420 0 0 {name=MB10 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB10  0.45u / 0.45u
boost_h inverter} 6930 472 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6760 0 0 0 {name=l54 lab=boost_l}
C {devices/lab_pin.sym} 7050 0 0 1 {name=l55 lab=boost_h}
T {Estimated wire loads} 7260 -690 0 0 0.3 0.3 {}
L 4 7260 -652 7510 -652 {}
C {sg13g2_pr/cap_cpara.sym} 7300 300 0 0 {name=W1 model=cparasitic C=20f spiceprefix=X}
T {W1  20f
wire load} 7315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7300 200 0 1 {name=l56 lab=request_h}
C {sg13g2_pr/cap_cpara.sym} 7500 300 0 0 {name=W2 model=cparasitic C=20f spiceprefix=X}
T {W2  20f
wire load} 7515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7500 200 0 1 {name=l57 lab=request_l}
C {sg13g2_pr/cap_cpara.sym} 7700 300 0 0 {name=W3 model=cparasitic C=5f spiceprefix=X}
T {W3  5f
wire load} 7715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7700 200 0 1 {name=l58 lab=timer_l}
C {sg13g2_pr/cap_cpara.sym} 7900 300 0 0 {name=W4 model=cparasitic C=10f spiceprefix=X}
T {W4  10f
wire load} 7915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7900 200 0 1 {name=l59 lab=timer_h}
C {sg13g2_pr/cap_cpara.sym} 8100 300 0 0 {name=W5 model=cparasitic C=30f spiceprefix=X}
T {W5  30f
wire load} 8115 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8100 200 0 1 {name=l60 lab=boost_h}
C {sg13g2_pr/cap_cpara.sym} 8300 300 0 0 {name=W6 model=cparasitic C=30f spiceprefix=X}
T {W6  30f
wire load} 8315 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8300 200 0 1 {name=l61 lab=boost_l}
C {sg13g2_pr/cap_cpara.sym} 8500 300 0 0 {name=W7 model=cparasitic C=30f spiceprefix=X}
T {W7  30f
wire load} 8515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8500 200 0 1 {name=l62 lab=hard_h}
C {sg13g2_pr/cap_cpara.sym} 8700 300 0 0 {name=W8 model=cparasitic C=50f spiceprefix=X}
T {W8  50f
wire load} 8715 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8700 200 0 1 {name=l63 lab=range_l}
C {sg13g2_pr/cap_cpara.sym} 8900 300 0 0 {name=W9 model=cparasitic C=50f spiceprefix=X}
T {W9  50f
wire load} 8915 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8900 200 0 1 {name=l64 lab=range_h}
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
N 760 -250 760 0 {}
N 760 -250 780 -250 {}
N 760 0 760 250 {}
N 760 250 780 250 {}
N 820 -560 820 -450 {}
N 820 -560 1100 -560 {}
N 820 -450 820 -420 {}
N 820 -390 820 -280 {}
N 820 -250 910 -250 {}
N 820 -220 820 0 {}
N 820 0 820 220 {}
N 820 0 1000 0 {}
N 820 250 910 250 {}
N 820 280 820 390 {}
N 820 420 820 450 {}
N 820 450 820 560 {}
N 820 560 1520 560 {}
N 1000 0 1100 0 {}
N 1100 -560 1100 -230 {}
N 1100 -560 1520 -560 {}
N 1100 -170 1100 0 {}
N 1100 0 1460 0 {}
N 1460 -420 1460 0 {}
N 1460 -420 1480 -420 {}
N 1460 0 1460 420 {}
N 1460 420 1480 420 {}
N 1520 -560 1520 -450 {}
N 1520 -560 1820 -560 {}
N 1520 -450 1520 -420 {}
N 1520 -390 1520 0 {}
N 1520 0 1520 390 {}
N 1520 0 1650 0 {}
N 1520 420 1520 450 {}
N 1520 450 1520 560 {}
N 1520 560 1820 560 {}
N 1650 0 1760 0 {}
N 1760 -420 1760 0 {}
N 1760 -420 1780 -420 {}
N 1760 0 1760 420 {}
N 1760 420 1780 420 {}
N 1820 -560 1820 -450 {}
N 1820 -560 2320 -560 {}
N 1820 -450 1820 -420 {}
N 1820 -390 1820 0 {}
N 1820 0 1820 390 {}
N 1820 0 1950 0 {}
N 1820 420 1820 450 {}
N 1820 450 1820 560 {}
N 1820 560 2320 560 {}
N 2320 -560 2320 -450 {}
N 2320 -560 2870 -560 {}
N 2320 -450 2320 -420 {}
N 2320 -390 2320 -280 {}
N 2320 -250 2410 -250 {}
N 2320 -220 2320 0 {}
N 2320 0 2320 390 {}
N 2320 0 2570 0 {}
N 2320 420 2320 450 {}
N 2320 450 2320 560 {}
N 2320 560 2570 560 {}
N 2570 0 2570 390 {}
N 2570 0 2700 0 {}
N 2570 420 2570 450 {}
N 2570 450 2570 560 {}
N 2570 560 2870 560 {}
N 2700 0 2810 0 {}
N 2810 -420 2810 0 {}
N 2810 -420 2830 -420 {}
N 2810 0 2810 420 {}
N 2810 420 2830 420 {}
N 2870 -560 2870 -450 {}
N 2870 -560 3320 -560 {}
N 2870 -450 2870 -420 {}
N 2870 -390 2870 0 {}
N 2870 0 2870 390 {}
N 2870 0 3000 0 {}
N 2870 420 2870 450 {}
N 2870 450 2870 560 {}
N 2870 560 3320 560 {}
N 3260 -250 3260 0 {}
N 3260 -250 3280 -250 {}
N 3260 0 3260 250 {}
N 3260 250 3280 250 {}
N 3320 -560 3320 -450 {}
N 3320 -560 4120 -560 {}
N 3320 -450 3320 -420 {}
N 3320 -390 3320 -280 {}
N 3320 -250 3410 -250 {}
N 3320 -220 3320 0 {}
N 3320 0 3320 220 {}
N 3320 0 3600 0 {}
N 3320 250 3410 250 {}
N 3320 280 3320 390 {}
N 3320 420 3320 450 {}
N 3320 450 3320 560 {}
N 3320 560 3600 560 {}
N 3600 0 3600 120 {}
N 3600 0 3700 0 {}
N 3600 180 3600 560 {}
N 3600 560 4120 560 {}
N 4120 -560 4120 -450 {}
N 4120 -560 5020 -560 {}
N 4120 -450 4120 -420 {}
N 4120 -390 4120 -300 {}
N 4120 -300 4120 -280 {}
N 4120 -300 4420 -300 {}
N 4120 -250 4210 -250 {}
N 4120 -220 4120 0 {}
N 4120 0 4120 50 {}
N 4120 0 4420 0 {}
N 4120 80 4210 80 {}
N 4120 110 4120 220 {}
N 4120 250 4210 250 {}
N 4120 280 4120 390 {}
N 4120 420 4120 450 {}
N 4120 450 4120 560 {}
N 4120 560 4600 560 {}
N 4420 -300 4420 -280 {}
N 4420 -250 4510 -250 {}
N 4420 -220 4420 0 {}
N 4420 0 4600 0 {}
N 4600 0 4600 120 {}
N 4600 0 4740 0 {}
N 4600 180 4600 560 {}
N 4600 560 5020 560 {}
N 4740 0 4960 0 {}
N 4960 -250 4960 0 {}
N 4960 -250 4980 -250 {}
N 4960 0 4960 250 {}
N 4960 250 4980 250 {}
N 5020 -560 5020 -450 {}
N 5020 -560 5300 -560 {}
N 5020 -450 5020 -420 {}
N 5020 -390 5020 -280 {}
N 5020 -250 5110 -250 {}
N 5020 -220 5020 0 {}
N 5020 0 5020 220 {}
N 5020 0 5300 0 {}
N 5020 250 5110 250 {}
N 5020 280 5020 390 {}
N 5020 420 5020 450 {}
N 5020 450 5020 560 {}
N 5020 560 5720 560 {}
N 5300 -560 5300 -230 {}
N 5300 -560 5720 -560 {}
N 5300 -170 5300 0 {}
N 5300 0 5440 0 {}
N 5440 0 5560 0 {}
N 5560 0 5660 0 {}
N 5660 -420 5660 0 {}
N 5660 -420 5680 -420 {}
N 5660 0 5660 420 {}
N 5660 420 5680 420 {}
N 5720 -560 5720 -450 {}
N 5720 -560 6220 -560 {}
N 5720 -450 5720 -420 {}
N 5720 -390 5720 0 {}
N 5720 0 5720 390 {}
N 5720 0 5900 0 {}
N 5720 420 5720 450 {}
N 5720 450 5720 560 {}
N 5720 560 6220 560 {}
N 5900 -420 5900 -200 {}
N 5900 -420 6180 -420 {}
N 5900 -200 5900 0 {}
N 5900 0 5900 420 {}
N 5900 420 6180 420 {}
N 6220 -560 6220 -450 {}
N 6220 -560 6520 -560 {}
N 6220 -450 6220 -420 {}
N 6220 -390 6220 -300 {}
N 6220 -300 6220 -280 {}
N 6220 -300 6520 -300 {}
N 6220 -250 6310 -250 {}
N 6220 -220 6220 0 {}
N 6220 0 6220 220 {}
N 6220 0 6520 0 {}
N 6220 250 6310 250 {}
N 6220 280 6220 390 {}
N 6220 420 6220 450 {}
N 6220 450 6220 560 {}
N 6220 560 6520 560 {}
N 6520 -560 6520 -450 {}
N 6520 -560 6920 -560 {}
N 6520 -450 6520 -420 {}
N 6520 -390 6520 -300 {}
N 6520 -300 6520 -280 {}
N 6520 -250 6610 -250 {}
N 6520 -220 6520 0 {}
N 6520 0 6520 220 {}
N 6520 0 6760 0 {}
N 6520 250 6610 250 {}
N 6520 280 6520 390 {}
N 6520 420 6520 450 {}
N 6520 450 6520 560 {}
N 6520 560 6920 560 {}
N 6760 0 6860 0 {}
N 6860 -420 6860 0 {}
N 6860 -420 6880 -420 {}
N 6860 0 6860 420 {}
N 6860 420 6880 420 {}
N 6920 -560 6920 -450 {}
N 6920 -450 6920 -420 {}
N 6920 -390 6920 0 {}
N 6920 0 6920 390 {}
N 6920 0 7050 0 {}
N 6920 420 6920 450 {}
N 6920 450 6920 560 {}
N 6920 560 7000 560 {}
N 7000 560 7300 560 {}
N 7300 200 7300 270 {}
N 7300 330 7300 560 {}
N 7300 560 7500 560 {}
N 7500 200 7500 270 {}
N 7500 330 7500 560 {}
N 7500 560 7700 560 {}
N 7700 200 7700 270 {}
N 7700 330 7700 560 {}
N 7700 560 7900 560 {}
N 7900 200 7900 270 {}
N 7900 330 7900 560 {}
N 7900 560 8100 560 {}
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
