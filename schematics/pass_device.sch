v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -1000 -1000 0 0 0.3 0.3 {}
T {pass_device.sch  segmented PMOS pass device with soft hand-over} -1000 -970 0 0 0.4 0.4 {}
T {==================================================} -1000 -930 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1000 -450 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -1000 -420 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1000 -390 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -1000 -360 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -1000 -330 0 0 {name=p5 lab=sense}
C {devices/iopin.sym} -1000 -300 0 0 {name=p6 lab=bleed_h}
C {devices/iopin.sym} -1000 -270 0 0 {name=p7 lab=ibias_n}
C {devices/iopin.sym} -1000 -240 0 0 {name=p8 lab=request_h}
C {devices/iopin.sym} -1000 -210 0 0 {name=p9 lab=request_l}
C {devices/iopin.sym} -1000 -180 0 0 {name=p10 lab=hard_h}
C {devices/iopin.sym} -1000 -150 0 0 {name=p11 lab=hard_l}
C {devices/lab_pin.sym} -500 -600 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -500 600 0 0 {name=l2 lab=vss}
T {Pass segments} -40 -730 0 0 0.3 0.3 {}
L 4 -40 -692 126 -692 {}
T {MP0 always on, MA1 to MA9 on the one gate net aux in the high range} -40 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MP0 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP0  250u / 0.45u  ng=50
pass segment, 5 um fingers, always
on} 30 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -450 0 0 {name=MA1 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA1  250u / 0.45u  ng=50
pass segment, high range only} 330 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MA2 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA2  250u / 0.45u  ng=50} 630 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -450 0 0 {name=MA3 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA3  250u / 0.45u  ng=50} 930 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=MA4 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA4  250u / 0.45u  ng=50} 1230 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -450 0 0 {name=MA5 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA5  250u / 0.45u  ng=50} 1530 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -450 0 0 {name=MA6 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA6  250u / 0.45u  ng=50} 1830 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -450 0 0 {name=MA7 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA7  250u / 0.45u  ng=50} 2130 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -450 0 0 {name=MA8 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA8  250u / 0.45u  ng=50} 2430 -398 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -450 0 0 {name=MA9 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA9  250u / 0.45u  ng=50} 2730 -398 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3100 -300 0 1 {name=l3 lab=vout}
T {Sense replica} -460 -730 0 0 0.3 0.3 {}
L 4 -460 -692 -294 -692 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -450 0 1 {name=MR l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MR  2.5u / 0.45u
replica, sources sense current,
1/1000 of the high range} -400 -398 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l4 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 390 100 0 0 {name=MSS l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MSS  0.45u / 10u
soft path, p half, well on aux} 420 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 100 2 1 {name=MSN l=10u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MSN  0.45u / 10u
soft path, n half, carries the low
gate levels of slow_cold} 670 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 750 100 0 1 {name=l5 lab=vss}
T {Soft path} 430 -150 0 0 0.3 0.3 {}
L 4 430 -112 548 -112 {}
T {aux slides to the gate level
over several microseconds} 430 -95 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 370 100 0 0 {name=l6 lab=request_l}
C {devices/lab_pin.sym} 620 100 0 0 {name=l7 lab=request_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 100 0 0 {name=MHP l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MHP  20u / 0.45u  ng=2
hard switch, p half, keeps the aux
pole above 20 MHz} 1020 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 100 2 1 {name=MHN l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MHN  20u / 0.45u  ng=2
hard switch, n half} 1270 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1350 100 0 1 {name=l8 lab=vss}
T {Hard switch} 1030 -150 0 0 0.3 0.3 {}
L 4 1030 -112 1172 -112 {}
T {ramped on once aux has arrived} 1030 -95 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 970 100 0 0 {name=l9 lab=hard_l}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l10 lab=hard_h}
C {devices/lab_pin.sym} -150 450 0 0 {name=l11 lab=gate}
T {Pull-up} 1560 -150 0 0 0.3 0.3 {}
L 4 1560 -112 1654 -112 {}
T {current-limited so that aux leaves
its active range slowly} 1560 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=MPS l=2u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPS  0.75u / 2u
0.05 uA pull-up source} 1630 152 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 230 0 0 {name=MPW l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPW  1u / 0.45u
pull-up switch, on in the low
range} 1630 282 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l12 lab=vin}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l13 lab=ibias_n}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l14 lab=request_h}
C {devices/lab_pin.sym} 1710 230 0 1 {name=l15 lab=vin}
C {devices/lab_wire.sym} 2400 -200 0 0 {name=l16 lab=aux}
T {Bleed} 2960 -730 0 0 0.3 0.3 {}
L 4 2960 -692 3030 -692 {}
T {minimum load, high range} 2960 -680 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 -150 0 0 {name=R1 w=0.5u l=63u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R1  0.5u / 63u
36 uA at 1.2 V, typical} 2810 -175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 50 0 0 {name=MB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB  2u / 0.45u
bleed switch on a slewed gate} 3010 102 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 3000 -40 0 0 {name=l17 lab=bleed}
C {devices/lab_pin.sym} 2960 50 0 0 {name=l18 lab=bleed_h}
T {Estimated wire loads} 3460 -730 0 0 0.3 0.3 {}
L 4 3460 -692 3710 -692 {}
C {sg13g2_pr/cap_cpara.sym} 3500 300 0 0 {name=C1 model=cparasitic C=100f spiceprefix=X}
T {C1  100f
aux net along the nine segments} 3515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3500 200 0 1 {name=l19 lab=aux}
C {sg13g2_pr/cap_cpara.sym} 3750 300 0 0 {name=CG model=cparasitic C=200f spiceprefix=X}
T {CG  200f
gate net, 600 um along the device} 3765 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3750 200 0 1 {name=l20 lab=gate}
C {sg13g2_pr/cap_cpara.sym} 4000 300 0 0 {name=CO model=cparasitic C=300f spiceprefix=X}
T {CO  300f
vout bus} 4015 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4000 200 0 1 {name=l21 lab=vout}
C {sg13g2_pr/cap_cpara.sym} 4250 300 0 0 {name=CS model=cparasitic C=20f spiceprefix=X}
T {CS  20f
sense} 4265 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4250 200 0 1 {name=l22 lab=sense}
N -500 -600 -220 -600 {}
N -500 600 3000 600 {}
N -220 -600 -220 -480 {}
N -220 -600 20 -600 {}
N -220 -480 -220 -450 {}
N -220 -420 -220 -300 {}
N -180 -450 -60 -450 {}
N -150 450 -60 450 {}
N -60 -450 -60 450 {}
N -60 -450 -20 -450 {}
N -60 450 410 450 {}
N 20 -600 20 -480 {}
N 20 -600 320 -600 {}
N 20 -480 20 -450 {}
N 20 -420 20 -300 {}
N 20 -300 320 -300 {}
N 260 -450 260 -200 {}
N 260 -450 280 -450 {}
N 260 -200 410 -200 {}
N 320 -600 320 -480 {}
N 320 -600 620 -600 {}
N 320 -480 320 -450 {}
N 320 -420 320 -300 {}
N 320 -300 620 -300 {}
N 410 -200 410 40 {}
N 410 -200 560 -200 {}
N 410 40 410 70 {}
N 410 40 660 40 {}
N 410 70 410 100 {}
N 410 130 410 160 {}
N 410 160 410 450 {}
N 410 160 660 160 {}
N 410 450 1010 450 {}
N 560 -450 560 -200 {}
N 560 -450 580 -450 {}
N 560 -200 860 -200 {}
N 620 -600 620 -480 {}
N 620 -600 920 -600 {}
N 620 -480 620 -450 {}
N 620 -420 620 -300 {}
N 620 -300 920 -300 {}
N 660 40 660 70 {}
N 660 100 750 100 {}
N 660 130 660 160 {}
N 860 -450 860 -200 {}
N 860 -450 880 -450 {}
N 860 -200 1010 -200 {}
N 920 -600 920 -480 {}
N 920 -600 1220 -600 {}
N 920 -480 920 -450 {}
N 920 -420 920 -300 {}
N 920 -300 1220 -300 {}
N 1010 -200 1010 40 {}
N 1010 -200 1160 -200 {}
N 1010 40 1010 70 {}
N 1010 40 1260 40 {}
N 1010 70 1010 100 {}
N 1010 130 1010 160 {}
N 1010 160 1010 450 {}
N 1010 160 1260 160 {}
N 1160 -450 1160 -200 {}
N 1160 -450 1180 -450 {}
N 1160 -200 1460 -200 {}
N 1220 -600 1220 -480 {}
N 1220 -600 1520 -600 {}
N 1220 -480 1220 -450 {}
N 1220 -420 1220 -300 {}
N 1220 -300 1520 -300 {}
N 1260 40 1260 70 {}
N 1260 100 1350 100 {}
N 1260 130 1260 160 {}
N 1460 -450 1460 -200 {}
N 1460 -450 1480 -450 {}
N 1460 -200 1760 -200 {}
N 1520 -600 1520 -480 {}
N 1520 -600 1820 -600 {}
N 1520 -480 1520 -450 {}
N 1520 -420 1520 -300 {}
N 1520 -300 1820 -300 {}
N 1620 20 1620 70 {}
N 1620 70 1620 100 {}
N 1620 130 1620 200 {}
N 1620 230 1710 230 {}
N 1620 260 1620 340 {}
N 1620 340 1910 340 {}
N 1760 -450 1760 -200 {}
N 1760 -450 1780 -450 {}
N 1760 -200 1910 -200 {}
N 1820 -600 1820 -480 {}
N 1820 -600 2120 -600 {}
N 1820 -480 1820 -450 {}
N 1820 -420 1820 -300 {}
N 1820 -300 2120 -300 {}
N 1910 -200 1910 340 {}
N 1910 -200 2060 -200 {}
N 2060 -450 2060 -200 {}
N 2060 -450 2080 -450 {}
N 2060 -200 2360 -200 {}
N 2120 -600 2120 -480 {}
N 2120 -600 2420 -600 {}
N 2120 -480 2120 -450 {}
N 2120 -420 2120 -300 {}
N 2120 -300 2420 -300 {}
N 2360 -450 2360 -200 {}
N 2360 -450 2380 -450 {}
N 2360 -200 2400 -200 {}
N 2400 -200 2660 -200 {}
N 2420 -600 2420 -480 {}
N 2420 -600 2720 -600 {}
N 2420 -480 2420 -450 {}
N 2420 -420 2420 -300 {}
N 2420 -300 2720 -300 {}
N 2660 -450 2660 -200 {}
N 2660 -450 2680 -450 {}
N 2720 -600 2720 -480 {}
N 2720 -480 2720 -450 {}
N 2720 -420 2720 -300 {}
N 2720 -300 3000 -300 {}
N 3000 -300 3000 -180 {}
N 3000 -300 3100 -300 {}
N 3000 -120 3000 -40 {}
N 3000 -40 3000 20 {}
N 3000 50 3000 80 {}
N 3000 80 3000 600 {}
N 3000 600 3200 600 {}
N 3200 600 3500 600 {}
N 3500 200 3500 270 {}
N 3500 330 3500 600 {}
N 3500 600 3750 600 {}
N 3750 200 3750 270 {}
N 3750 330 3750 600 {}
N 3750 600 4000 600 {}
N 4000 200 4000 270 {}
N 4000 330 4000 600 {}
N 4000 600 4250 600 {}
N 4250 200 4250 270 {}
N 4250 330 4250 600 {}
