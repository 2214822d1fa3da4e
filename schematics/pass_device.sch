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
T {Finish path} -60 700 0 0 0.3 0.3 {}
L 4 -60 738 83 738 {}
T {carries aux onto the gate level on a bias
current once the hard switch drive has started} -60 755 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -60 820 0 0 {name=l23 lab=vin}
N -60 820 20 820 {}
N 20 820 20 870 {}
N 20 870 20 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MFB l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFB  0.6u / 2u
0.04 uA reference from ibias_n} 160 875 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 900 0 0 {name=l24 lab=ibias_n}
N 20 930 20 980 {}
N 20 980 20 1020 {}
C {devices/lab_wire.sym} 20 980 0 0 {name=l25 lab=finish_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1050 0 0 {name=MFE1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFE1  0.45u / 0.45u
on once hard_l has fallen} 160 1025 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l26 lab=hard_l}
N 20 1050 60 1050 {}
C {devices/lab_pin.sym} 60 1050 0 1 {name=l27 lab=vin}
N 20 1080 20 1120 {}
N 20 1120 20 1170 {}
C {devices/lab_wire.sym} 20 1120 0 0 {name=l28 lab=finish_c}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MFE2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFE2  0.45u / 0.45u
high range only} 160 1175 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l29 lab=request_l}
N 20 1200 60 1200 {}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l30 lab=vin}
N 20 1230 20 1275 {}
N 20 1275 20 1320 {}
C {devices/lab_wire.sym} 20 1275 0 0 {name=l31 lab=finish_d}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1350 0 0 {name=MFE3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFE3  0.45u / 0.45u
off once hard_h has risen, so the
reference leaves the gate net afterwards} 160 1325 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l32 lab=hard_h}
N 20 1350 60 1350 {}
C {devices/lab_pin.sym} 60 1350 0 1 {name=l33 lab=vin}
N 20 1380 20 1430 {}
N 20 1430 20 1470 {}
N -20 1430 20 1430 {}
N -20 1430 -20 1500 {}
C {devices/lab_wire.sym} 20 1430 0 0 {name=l34 lab=finish_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MFN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MFN  1u / 2u
reference diode} 160 1475 0 0 0.15 0.15 {}
N 20 1500 20 1530 {}
N 20 1530 20 1570 {}
N 20 1430 380 1430 {}
N 380 1430 380 1500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MFK l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MFK  1u / 2u
sinks the reference from finish_g} 560 1475 0 0 0.15 0.15 {}
N 420 1500 420 1530 {}
N 420 1530 420 1570 {}
C {devices/lab_pin.sym} -60 1570 0 0 {name=l35 lab=vss}
N -60 1570 20 1570 {}
N 20 1570 420 1570 {}
C {devices/lab_pin.sym} 340 980 0 0 {name=l36 lab=aux}
N 340 980 420 980 {}
N 420 980 820 980 {}
N 820 980 1420 980 {}
N 420 980 420 1020 {}
N 420 1020 420 1050 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1050 0 0 {name=MFD l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFD  1u / 2u
diode on aux, well on aux} 560 1025 0 0 0.15 0.15 {}
N 420 1080 420 1150 {}
N 420 1150 420 1180 {}
N 420 1180 420 1470 {}
N 380 1050 380 1150 {}
N 380 1150 420 1150 {}
N 420 1150 780 1150 {}
N 780 1150 780 1050 {}
N 820 980 820 1020 {}
N 820 1020 820 1050 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1050 0 0 {name=MFC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFC  1u / 2u
copies the reference from aux into
the gate net where the soft path stalls} 960 1025 0 0 0.15 0.15 {}
N 820 1080 820 1110 {}
C {devices/lab_pin.sym} 820 1110 0 1 {name=l37 lab=gate}
N 1420 980 1420 1020 {}
N 1420 1020 1420 1050 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1050 0 0 {name=MFU l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MFU  0.45u / 0.45u
ties finish_g to aux in the low range} 1560 1025 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l38 lab=request_h}
N 1420 1080 1420 1180 {}
N 420 1180 1420 1180 {}
C {devices/lab_wire.sym} 780 1150 0 0 {name=l39 lab=finish_g}
T {Arrival comparator} 1740 700 0 0 0.3 0.3 {}
L 4 1740 738 1974 738 {}
T {arrived_l falls once the aux copy carries half
the gate copy current, about 20 mV at -40 C} 1740 755 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1740 820 0 0 {name=l40 lab=vin}
N 1740 820 1820 820 {}
N 1820 820 2320 820 {}
N 1820 820 1820 870 {}
N 1820 870 1820 900 {}
N 2320 820 2320 870 {}
N 2320 870 2320 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=MCA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MCA  2u / 2u
aux copy, 1/555 of a segment,
long for matching} 1960 875 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l41 lab=aux}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 900 0 0 {name=MCG l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MCG  2u / 2u
gate copy, same size} 2460 875 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l42 lab=gate}
N 1820 930 1820 1100 {}
N 1820 1100 1820 1170 {}
N 1780 1100 1820 1100 {}
N 1780 1100 1780 1200 {}
N 1820 1100 2200 1100 {}
N 2200 1100 2200 1200 {}
N 2200 1200 2280 1200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MCD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MCD  1u / 2u
diode of the aux copy} 1960 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1200 0 0 {name=MCM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MCM  2u / 2u
twice the diode} 2460 1175 0 0 0.15 0.15 {}
N 2320 930 2320 1050 {}
N 2320 1050 2320 1170 {}
N 2320 1050 2420 1050 {}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l43 lab=arrived_l}
C {devices/lab_wire.sym} 2200 1100 0 0 {name=l44 lab=aux_copy}
N 1820 1200 1820 1230 {}
N 1820 1230 1820 1280 {}
N 2320 1200 2320 1230 {}
N 2320 1230 2320 1280 {}
C {devices/lab_pin.sym} 1740 1280 0 0 {name=l45 lab=vss}
N 1740 1280 1820 1280 {}
N 1820 1280 2320 1280 {}
T {Hard switch hold} 2840 700 0 0 0.3 0.3 {}
L 4 2840 738 3048 738 {}
T {keeps hard_l an NMOS threshold below VIN
until aux has arrived} 2840 755 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 820 0 0 {name=l46 lab=vin}
N 2920 820 2920 870 {}
N 2920 870 2920 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 900 0 0 {name=MHQ l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MHQ  0.45u / 10u
off once hard_h has risen, so a power-up
or a dip in the high range keeps the hard
switch on, long for little leakage} 3060 875 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 900 0 0 {name=l47 lab=hard_h}
N 2920 930 2920 980 {}
N 2920 980 2920 1020 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1050 0 0 {name=MHC l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MHC  0.45u / 0.45u
clamps hard_l against the 0.13 uA
ramp sink of the range buffer} 3060 1025 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 1050 0 0 {name=l48 lab=arrived_l}
N 2920 1050 2980 1050 {}
C {devices/lab_pin.sym} 2980 1050 0 1 {name=l49 lab=vss}
N 2920 1080 2920 1130 {}
C {devices/lab_pin.sym} 2920 1130 0 1 {name=l50 lab=hard_l}
N 2920 980 3520 980 {}
N 3520 980 3520 1020 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1050 0 0 {name=MHS l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MHS  0.45u / 0.45u
empties hold into hard_l once hard_h
has risen, so a load step that trips the
comparator does not kick hard_l} 3660 1025 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3480 1050 0 0 {name=l51 lab=hard_h}
N 3520 1050 3580 1050 {}
C {devices/lab_pin.sym} 3580 1050 0 1 {name=l52 lab=vss}
N 3520 1080 3520 1130 {}
N 2920 1130 3520 1130 {}
C {devices/lab_wire.sym} 2920 980 0 0 {name=l53 lab=hold}
N 4250 600 4500 600 {}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=CF1 model=cparasitic C=5f spiceprefix=X}
T {CF1  5f
finish reference} 4515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4500 200 0 1 {name=l54 lab=finish_b}
N 4500 200 4500 270 {}
N 4500 330 4500 600 {}
N 4500 600 4750 600 {}
C {sg13g2_pr/cap_cpara.sym} 4750 300 0 0 {name=CF2 model=cparasitic C=5f spiceprefix=X}
T {CF2  5f
finish enable} 4765 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4750 200 0 1 {name=l55 lab=finish_c}
N 4750 200 4750 270 {}
N 4750 330 4750 600 {}
N 4750 600 5000 600 {}
C {sg13g2_pr/cap_cpara.sym} 5000 300 0 0 {name=CF3 model=cparasitic C=5f spiceprefix=X}
T {CF3  5f
finish enable} 5015 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5000 200 0 1 {name=l56 lab=finish_d}
N 5000 200 5000 270 {}
N 5000 330 5000 600 {}
N 5000 600 5250 600 {}
C {sg13g2_pr/cap_cpara.sym} 5250 300 0 0 {name=CF4 model=cparasitic C=5f spiceprefix=X}
T {CF4  5f
finish diode} 5265 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5250 200 0 1 {name=l57 lab=finish_n}
N 5250 200 5250 270 {}
N 5250 330 5250 600 {}
N 5250 600 5500 600 {}
C {sg13g2_pr/cap_cpara.sym} 5500 300 0 0 {name=CF5 model=cparasitic C=5f spiceprefix=X}
T {CF5  5f
finish mirror gates} 5515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5500 200 0 1 {name=l58 lab=finish_g}
N 5500 200 5500 270 {}
N 5500 330 5500 600 {}
N 5500 600 5750 600 {}
C {sg13g2_pr/cap_cpara.sym} 5750 300 0 0 {name=CC1 model=cparasitic C=5f spiceprefix=X}
T {CC1  5f
to the hold clamp} 5765 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5750 200 0 1 {name=l59 lab=arrived_l}
N 5750 200 5750 270 {}
N 5750 330 5750 600 {}
N 5750 600 6000 600 {}
C {sg13g2_pr/cap_cpara.sym} 6000 300 0 0 {name=CC2 model=cparasitic C=5f spiceprefix=X}
T {CC2  5f
comparator diode} 6015 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6000 200 0 1 {name=l60 lab=aux_copy}
N 6000 200 6000 270 {}
N 6000 330 6000 600 {}
N 6000 600 6250 600 {}
C {sg13g2_pr/cap_cpara.sym} 6250 300 0 0 {name=CH1 model=cparasitic C=5f spiceprefix=X}
T {CH1  5f
hold stack} 6265 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6250 200 0 1 {name=l61 lab=hold}
N 6250 200 6250 270 {}
N 6250 330 6250 600 {}
T {Hard switch rise} 4300 700 0 0 0.3 0.3 {}
L 4 4300 738 4506 738 {}
T {lifts hard_h once aux has arrived, so the hand-over
ends well inside the 20 us wait at slow_cold} 4300 755 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4240 820 0 0 {name=l62 lab=vin}
N 4240 820 4320 820 {}
N 4320 820 4320 870 {}
N 4320 870 4320 900 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 900 0 0 {name=MHR1 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MHR1  7u / 2u
0.5 uA, hard_h to VIN in about 1 us.
Kept out of the range buffer, whose own
source must stay below its inverter's
sink while hard_l is held} 4460 875 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4280 900 0 0 {name=l63 lab=ibias_n}
N 4320 930 4320 980 {}
N 4320 980 4320 1020 {}
C {devices/lab_wire.sym} 4320 980 0 0 {name=l64 lab=rise_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 1050 0 0 {name=MHR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MHR2  1u / 0.45u
on once hard_l has fallen} 4460 1025 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4280 1050 0 0 {name=l65 lab=hard_l}
N 4320 1050 4360 1050 {}
C {devices/lab_pin.sym} 4360 1050 0 1 {name=l66 lab=vin}
N 4320 1080 4320 1120 {}
N 4320 1120 4320 1170 {}
C {devices/lab_wire.sym} 4320 1120 0 0 {name=l67 lab=rise_c}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 1200 0 0 {name=MHR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MHR3  1u / 0.45u
on once aux has arrived} 4460 1175 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4280 1200 0 0 {name=l68 lab=arrived_l}
N 4320 1200 4360 1200 {}
C {devices/lab_pin.sym} 4360 1200 0 1 {name=l69 lab=vin}
N 4320 1230 4320 1280 {}
C {devices/lab_pin.sym} 4320 1280 0 1 {name=l70 lab=hard_h}
N 6250 600 6500 600 {}
C {sg13g2_pr/cap_cpara.sym} 6500 300 0 0 {name=CR1 model=cparasitic C=5f spiceprefix=X}
T {CR1  5f
rise source} 6515 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6500 200 0 1 {name=l71 lab=rise_b}
N 6500 200 6500 270 {}
N 6500 330 6500 600 {}
N 6500 600 6750 600 {}
C {sg13g2_pr/cap_cpara.sym} 6750 300 0 0 {name=CR2 model=cparasitic C=5f spiceprefix=X}
T {CR2  5f
rise enable} 6765 345 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6750 200 0 1 {name=l72 lab=rise_c}
N 6750 200 6750 270 {}
N 6750 330 6750 600 {}
