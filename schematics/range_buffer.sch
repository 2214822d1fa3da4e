v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range_buffer.sch  RANGE hand-over sequencer} -1800 -900 0 0 0.5 0.5 {}
C {devices/iopin.sym} -2300 -800 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -2300 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -2300 -740 0 0 {name=p3 lab=range}
C {devices/iopin.sym} -2300 -710 0 0 {name=p4 lab=ibias_n}
C {devices/iopin.sym} -2300 -680 0 0 {name=p5 lab=range_h}
C {devices/iopin.sym} -2300 -650 0 0 {name=p6 lab=range_l}
C {devices/iopin.sym} -2300 -620 0 0 {name=p7 lab=boost_h}
C {devices/iopin.sym} -2300 -590 0 0 {name=p8 lab=boost_l}
C {devices/iopin.sym} -2300 -560 0 0 {name=p9 lab=switch_n1}
C {devices/iopin.sym} -2300 -530 0 0 {name=p10 lab=switch_n2}
C {devices/iopin.sym} -2300 -500 0 0 {name=p11 lab=switch_n3}
C {devices/iopin.sym} -2300 -470 0 0 {name=p12 lab=switch_n4}
C {devices/iopin.sym} -2150 -800 0 0 {name=p13 lab=switch_n5}
C {devices/iopin.sym} -2150 -770 0 0 {name=p14 lab=switch_n6}
C {devices/iopin.sym} -2150 -740 0 0 {name=p15 lab=switch_n7}
C {devices/iopin.sym} -2150 -710 0 0 {name=p16 lab=switch_n8}
C {devices/iopin.sym} -2150 -680 0 0 {name=p17 lab=switch_n9}
C {devices/iopin.sym} -2150 -650 0 0 {name=p18 lab=switch_p1}
C {devices/iopin.sym} -2150 -620 0 0 {name=p19 lab=switch_p2}
C {devices/iopin.sym} -2150 -590 0 0 {name=p20 lab=switch_p3}
C {devices/iopin.sym} -2150 -560 0 0 {name=p21 lab=switch_p4}
C {devices/iopin.sym} -2150 -530 0 0 {name=p22 lab=switch_p5}
C {devices/iopin.sym} -2150 -500 0 0 {name=p23 lab=switch_p6}
C {devices/iopin.sym} -2150 -470 0 0 {name=p24 lab=switch_p7}
C {devices/iopin.sym} -2000 -800 0 0 {name=p25 lab=switch_p8}
C {devices/iopin.sym} -2000 -770 0 0 {name=p26 lab=switch_p9}
C {devices/iopin.sym} -2000 -740 0 0 {name=p27 lab=pullup1}
C {devices/iopin.sym} -2000 -710 0 0 {name=p28 lab=pullup2}
C {devices/iopin.sym} -2000 -680 0 0 {name=p29 lab=pullup3}
C {devices/iopin.sym} -2000 -650 0 0 {name=p30 lab=pullup4}
C {devices/iopin.sym} -2000 -620 0 0 {name=p31 lab=pullup5}
C {devices/iopin.sym} -2000 -590 0 0 {name=p32 lab=pullup6}
C {devices/iopin.sym} -2000 -560 0 0 {name=p33 lab=pullup7}
C {devices/iopin.sym} -2000 -530 0 0 {name=p34 lab=pullup8}
C {devices/iopin.sym} -2000 -500 0 0 {name=p35 lab=pullup9}
T {RANGE input} -1800 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 -60 0 0 {name=MI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MI2 2u/0.45u\nthreshold near mid-rail} -1640 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 60 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI1 1u/0.45u} -1640 35 0 0 0.2 0.2 {}
N -1680 -60 -1680 -90 {}
N -1680 -90 -1660 -90 {}
C {devices/lab_pin.sym} -1660 -90 0 1 {name=l1 lab=vin}
N -1680 60 -1680 90 {}
N -1680 90 -1660 90 {}
C {devices/lab_pin.sym} -1660 90 0 1 {name=l2 lab=vss}
N -1680 -30 -1680 0 {}
N -1680 0 -1680 30 {}
N -1720 -60 -1720 0 {}
N -1720 0 -1720 60 {}
N -1720 0 -1760 0 {}
C {devices/lab_pin.sym} -1760 0 0 0 {name=l3 lab=range}
N -1680 0 -1620 0 {}
C {devices/lab_pin.sym} -1620 0 0 1 {name=l4 lab=range_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -1350 -60 0 0 {name=MI4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MI4 2u/0.45u} -1290 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1350 60 0 0 {name=MI3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MI3 1u/0.45u} -1290 35 0 0 0.2 0.2 {}
N -1330 -60 -1330 -90 {}
N -1330 -90 -1310 -90 {}
C {devices/lab_pin.sym} -1310 -90 0 1 {name=l5 lab=vin}
N -1330 60 -1330 90 {}
N -1330 90 -1310 90 {}
C {devices/lab_pin.sym} -1310 90 0 1 {name=l6 lab=vss}
N -1330 -30 -1330 0 {}
N -1330 0 -1330 30 {}
N -1370 -60 -1370 0 {}
N -1370 0 -1370 60 {}
N -1370 0 -1410 0 {}
C {devices/lab_pin.sym} -1410 0 0 0 {name=l7 lab=range_b}
N -1330 0 -1270 0 {}
C {devices/lab_pin.sym} -1270 0 0 1 {name=l8 lab=req}
T {ramp sink bias, 0.33 uA} -1000 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -60 0 0 {name=MB1 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MB1 5u/2u\na third of the amplifier's 1 uA} -840 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 60 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MB2 2u/4u\nnbias diode} -840 35 0 0 0.2 0.2 {}
N -880 -60 -880 -90 {}
N -880 -90 -860 -90 {}
C {devices/lab_pin.sym} -860 -90 0 1 {name=l9 lab=vin}
N -880 60 -880 90 {}
N -880 90 -860 90 {}
C {devices/lab_pin.sym} -860 90 0 1 {name=l10 lab=vss}
N -880 -30 -880 0 {}
N -880 0 -880 30 {}
N -920 60 -920 0 {}
N -920 0 -880 0 {}
N -920 -60 -960 -60 {}
C {devices/lab_pin.sym} -960 -60 0 0 {name=l11 lab=ibias_n}
N -880 0 -820 0 {}
C {devices/lab_pin.sym} -820 0 0 1 {name=l12 lab=nbias}
T {amplifier legs and bleed, range_h ramps on 0.17 uA so the bleed and legs change over 1 us} -1800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 440 0 0 {name=ML2 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML2 0.9u/0.45u} -1640 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 560 0 0 {name=ML1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML1 0.45u/0.45u} -1640 535 0 0 0.2 0.2 {}
N -1680 440 -1680 410 {}
N -1680 410 -1660 410 {}
C {devices/lab_pin.sym} -1660 410 0 1 {name=l13 lab=vin}
N -1680 560 -1680 590 {}
N -1680 590 -1660 590 {}
C {devices/lab_pin.sym} -1660 590 0 1 {name=l14 lab=vss}
N -1680 470 -1680 500 {}
N -1680 500 -1680 530 {}
N -1720 440 -1720 500 {}
N -1720 500 -1720 560 {}
N -1720 500 -1760 500 {}
C {devices/lab_pin.sym} -1760 500 0 0 {name=l15 lab=legs}
N -1680 500 -1620 500 {}
C {devices/lab_pin.sym} -1620 500 0 1 {name=l16 lab=legs_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -1350 440 0 0 {name=ML6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML6 0.45u/0.45u} -1290 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1350 560 0 0 {name=ML5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML5 0.45u/0.45u} -1290 535 0 0 0.2 0.2 {}
N -1330 440 -1330 410 {}
N -1330 410 -1310 410 {}
C {devices/lab_pin.sym} -1310 410 0 1 {name=l17 lab=vin}
N -1330 560 -1330 590 {}
N -1330 590 -1310 590 {}
C {devices/lab_pin.sym} -1310 590 0 1 {name=l18 lab=vss}
N -1330 470 -1330 500 {}
N -1330 500 -1330 530 {}
N -1370 440 -1370 500 {}
N -1370 500 -1370 560 {}
N -1370 500 -1410 500 {}
C {devices/lab_pin.sym} -1410 500 0 0 {name=l19 lab=legs}
N -1330 500 -1270 500 {}
C {devices/lab_pin.sym} -1270 500 0 1 {name=l20 lab=range_l}
C {sg13g2_pr/sg13_hv_pmos.sym} -950 320 0 0 {name=ML8 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML8 2.5u/2u\n0.17 uA} -890 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -950 440 0 0 {name=ML10 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ML10 0.45u/0.45u} -890 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -950 560 0 0 {name=ML9 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML9 0.45u/0.45u} -890 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -950 680 0 0 {name=ML7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ML7 1u/4u\n0.17 uA} -890 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -790 560 0 0 {name=CH model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {range_h ramp} -770 550 0 0 0.2 0.2 {}
N -930 320 -930 290 {}
N -930 290 -910 290 {}
C {devices/lab_pin.sym} -910 290 0 1 {name=l21 lab=vin}
N -930 440 -900 440 {}
C {devices/lab_pin.sym} -900 440 0 1 {name=l22 lab=vin}
N -930 560 -900 560 {}
C {devices/lab_pin.sym} -900 560 0 1 {name=l23 lab=vss}
N -930 680 -930 710 {}
N -930 710 -910 710 {}
C {devices/lab_pin.sym} -910 710 0 1 {name=l24 lab=vss}
N -930 350 -930 410 {}
N -930 590 -930 650 {}
N -930 350 -870 350 {}
C {devices/lab_pin.sym} -870 350 0 1 {name=l25 lab=high_p}
N -930 590 -870 590 {}
C {devices/lab_pin.sym} -870 590 0 1 {name=l26 lab=high_n}
N -930 470 -930 500 {}
N -930 500 -930 530 {}
N -930 500 -790 500 {}
N -790 500 -790 530 {}
N -790 590 -770 590 {}
C {devices/lab_pin.sym} -770 590 0 1 {name=l27 lab=vss}
N -970 440 -970 500 {}
N -970 500 -970 560 {}
N -970 500 -1010 500 {}
C {devices/lab_pin.sym} -1010 500 0 0 {name=l28 lab=legs_b}
N -970 320 -1010 320 {}
C {devices/lab_pin.sym} -1010 320 0 0 {name=l29 lab=ibias_n}
N -970 680 -1010 680 {}
C {devices/lab_pin.sym} -1010 680 0 0 {name=l30 lab=nbias}
N -790 500 -730 500 {}
C {devices/lab_pin.sym} -730 500 0 1 {name=l31 lab=range_h}
T {step 1 waits for range_h} -1800 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 1140 0 0 {name=MY3 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MY3 0.9u/0.45u} -1640 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 1140 0 0 {name=MY4 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MY4 0.9u/0.45u} -1500 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 1260 0 0 {name=MY1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MY1 0.45u/0.45u} -1640 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 1380 0 0 {name=MY2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MY2 0.45u/0.45u} -1640 1355 0 0 0.2 0.2 {}
N -1680 1140 -1680 1110 {}
N -1680 1110 -1660 1110 {}
C {devices/lab_pin.sym} -1660 1110 0 1 {name=l32 lab=vin}
N -1540 1140 -1540 1110 {}
N -1540 1110 -1520 1110 {}
C {devices/lab_pin.sym} -1520 1110 0 1 {name=l33 lab=vin}
N -1680 1380 -1680 1410 {}
N -1680 1410 -1660 1410 {}
C {devices/lab_pin.sym} -1660 1410 0 1 {name=l34 lab=vss}
N -1680 1260 -1650 1260 {}
C {devices/lab_pin.sym} -1650 1260 0 1 {name=l35 lab=vss}
N -1680 1170 -1680 1200 {}
N -1680 1200 -1680 1230 {}
N -1540 1170 -1540 1200 {}
N -1680 1200 -1540 1200 {}
N -1680 1290 -1680 1350 {}
N -1680 1290 -1710 1290 {}
C {devices/lab_pin.sym} -1710 1290 0 0 {name=l36 lab=mid_y}
N -1720 1140 -1720 1200 {}
N -1720 1200 -1720 1260 {}
N -1720 1200 -1760 1200 {}
C {devices/lab_pin.sym} -1760 1200 0 0 {name=l37 lab=done0}
N -1580 1140 -1600 1140 {}
C {devices/lab_pin.sym} -1600 1140 0 0 {name=l38 lab=range_h}
N -1720 1380 -1760 1380 {}
C {devices/lab_pin.sym} -1760 1380 0 0 {name=l39 lab=range_h}
N -1540 1200 -1480 1200 {}
C {devices/lab_pin.sym} -1480 1200 0 1 {name=l40 lab=ready_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -1250 1140 0 0 {name=MY6 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MY6 0.9u/0.45u} -1190 1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1250 1260 0 0 {name=MY5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MY5 0.45u/0.45u} -1190 1235 0 0 0.2 0.2 {}
N -1230 1140 -1230 1110 {}
N -1230 1110 -1210 1110 {}
C {devices/lab_pin.sym} -1210 1110 0 1 {name=l41 lab=vin}
N -1230 1260 -1230 1290 {}
N -1230 1290 -1210 1290 {}
C {devices/lab_pin.sym} -1210 1290 0 1 {name=l42 lab=vss}
N -1230 1170 -1230 1200 {}
N -1230 1200 -1230 1230 {}
N -1270 1140 -1270 1200 {}
N -1270 1200 -1270 1260 {}
N -1270 1200 -1310 1200 {}
C {devices/lab_pin.sym} -1310 1200 0 0 {name=l43 lab=ready_b}
N -1230 1200 -1170 1200 {}
C {devices/lab_pin.sym} -1170 1200 0 1 {name=l44 lab=ready}
T {boost from legs up until the last step is done} -1800 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1700 1840 0 0 {name=MO3 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MO3 0.9u/0.45u} -1640 1815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1560 1840 0 0 {name=MO4 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MO4 0.9u/0.45u} -1500 1815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 1960 0 0 {name=MO1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MO1 0.45u/0.45u} -1640 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1700 2080 0 0 {name=MO2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MO2 0.45u/0.45u} -1640 2055 0 0 0.2 0.2 {}
N -1680 1840 -1680 1810 {}
N -1680 1810 -1660 1810 {}
C {devices/lab_pin.sym} -1660 1810 0 1 {name=l45 lab=vin}
N -1540 1840 -1540 1810 {}
N -1540 1810 -1520 1810 {}
C {devices/lab_pin.sym} -1520 1810 0 1 {name=l46 lab=vin}
N -1680 2080 -1680 2110 {}
N -1680 2110 -1660 2110 {}
C {devices/lab_pin.sym} -1660 2110 0 1 {name=l47 lab=vss}
N -1680 1960 -1650 1960 {}
C {devices/lab_pin.sym} -1650 1960 0 1 {name=l48 lab=vss}
N -1680 1870 -1680 1900 {}
N -1680 1900 -1680 1930 {}
N -1540 1870 -1540 1900 {}
N -1680 1900 -1540 1900 {}
N -1680 1990 -1680 2050 {}
N -1680 1990 -1710 1990 {}
C {devices/lab_pin.sym} -1710 1990 0 0 {name=l49 lab=mid_o}
N -1720 1840 -1720 1900 {}
N -1720 1900 -1720 1960 {}
N -1720 1900 -1760 1900 {}
C {devices/lab_pin.sym} -1760 1900 0 0 {name=l50 lab=req}
N -1580 1840 -1600 1840 {}
C {devices/lab_pin.sym} -1600 1840 0 0 {name=l51 lab=done9}
N -1720 2080 -1760 2080 {}
C {devices/lab_pin.sym} -1760 2080 0 0 {name=l52 lab=done9}
N -1540 1900 -1480 1900 {}
C {devices/lab_pin.sym} -1480 1900 0 1 {name=l53 lab=settled_b}
C {sg13g2_pr/sg13_hv_pmos.sym} -1250 1840 0 0 {name=MO7 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MO7 0.9u/0.45u} -1190 1815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1110 1840 0 0 {name=MO8 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MO8 0.9u/0.45u} -1050 1815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1250 1960 0 0 {name=MO5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MO5 0.45u/0.45u} -1190 1935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1250 2080 0 0 {name=MO6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MO6 0.45u/0.45u} -1190 2055 0 0 0.2 0.2 {}
N -1230 1840 -1230 1810 {}
N -1230 1810 -1210 1810 {}
C {devices/lab_pin.sym} -1210 1810 0 1 {name=l54 lab=vin}
N -1090 1840 -1090 1810 {}
N -1090 1810 -1070 1810 {}
C {devices/lab_pin.sym} -1070 1810 0 1 {name=l55 lab=vin}
N -1230 2080 -1230 2110 {}
N -1230 2110 -1210 2110 {}
C {devices/lab_pin.sym} -1210 2110 0 1 {name=l56 lab=vss}
N -1230 1960 -1200 1960 {}
C {devices/lab_pin.sym} -1200 1960 0 1 {name=l57 lab=vss}
N -1230 1870 -1230 1900 {}
N -1230 1900 -1230 1930 {}
N -1090 1870 -1090 1900 {}
N -1230 1900 -1090 1900 {}
N -1230 1990 -1230 2050 {}
N -1230 1990 -1260 1990 {}
C {devices/lab_pin.sym} -1260 1990 0 0 {name=l58 lab=mid_b}
N -1270 1840 -1270 1900 {}
N -1270 1900 -1270 1960 {}
N -1270 1900 -1310 1900 {}
C {devices/lab_pin.sym} -1310 1900 0 0 {name=l59 lab=legs}
N -1130 1840 -1150 1840 {}
C {devices/lab_pin.sym} -1150 1840 0 0 {name=l60 lab=settled_b}
N -1270 2080 -1310 2080 {}
C {devices/lab_pin.sym} -1310 2080 0 0 {name=l61 lab=settled_b}
N -1090 1900 -1030 1900 {}
C {devices/lab_pin.sym} -1030 1900 0 1 {name=l62 lab=boost_l}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 1840 0 0 {name=MO10 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MO10 0.9u/0.45u} -740 1815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 1960 0 0 {name=MO9 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MO9 0.45u/0.45u} -740 1935 0 0 0.2 0.2 {}
N -780 1840 -780 1810 {}
N -780 1810 -760 1810 {}
C {devices/lab_pin.sym} -760 1810 0 1 {name=l63 lab=vin}
N -780 1960 -780 1990 {}
N -780 1990 -760 1990 {}
C {devices/lab_pin.sym} -760 1990 0 1 {name=l64 lab=vss}
N -780 1870 -780 1900 {}
N -780 1900 -780 1930 {}
N -820 1840 -820 1900 {}
N -820 1900 -820 1960 {}
N -820 1900 -860 1900 {}
C {devices/lab_pin.sym} -860 1900 0 0 {name=l65 lab=boost_l}
N -780 1900 -720 1900 {}
C {devices/lab_pin.sym} -720 1900 0 1 {name=l66 lab=boost_h}
T {wire loads} -1800 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -1700 2500 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
N -1700 2470 -1680 2470 {}
C {devices/lab_pin.sym} -1680 2470 0 1 {name=l67 lab=range_h}
N -1700 2530 -1680 2530 {}
C {devices/lab_pin.sym} -1680 2530 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1550 2500 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
N -1550 2470 -1530 2470 {}
C {devices/lab_pin.sym} -1530 2470 0 1 {name=l69 lab=range_l}
N -1550 2530 -1530 2530 {}
C {devices/lab_pin.sym} -1530 2530 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1400 2500 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
N -1400 2470 -1380 2470 {}
C {devices/lab_pin.sym} -1380 2470 0 1 {name=l71 lab=boost_h}
N -1400 2530 -1380 2530 {}
C {devices/lab_pin.sym} -1380 2530 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1250 2500 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
N -1250 2470 -1230 2470 {}
C {devices/lab_pin.sym} -1230 2470 0 1 {name=l73 lab=boost_l}
N -1250 2530 -1230 2530 {}
C {devices/lab_pin.sym} -1230 2530 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1100 2500 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
N -1100 2470 -1080 2470 {}
C {devices/lab_pin.sym} -1080 2470 0 1 {name=l75 lab=legs_b}
N -1100 2530 -1080 2530 {}
C {devices/lab_pin.sym} -1080 2530 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -950 2500 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
N -950 2470 -930 2470 {}
C {devices/lab_pin.sym} -930 2470 0 1 {name=l77 lab=ready}
N -950 2530 -930 2530 {}
C {devices/lab_pin.sym} -930 2530 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 2500 0 0 {name=CW7 model=cparasitic C=200f spiceprefix=X}
N -800 2470 -780 2470 {}
C {devices/lab_pin.sym} -780 2470 0 1 {name=l79 lab=vin}
N -800 2530 -780 2530 {}
C {devices/lab_pin.sym} -780 2530 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -650 2500 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
N -650 2470 -630 2470 {}
C {devices/lab_pin.sym} -630 2470 0 1 {name=l81 lab=range_b}
N -650 2530 -630 2530 {}
C {devices/lab_pin.sym} -630 2530 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 2500 0 0 {name=CW9 model=cparasitic C=50f spiceprefix=X}
N -500 2470 -480 2470 {}
C {devices/lab_pin.sym} -480 2470 0 1 {name=l83 lab=req}
N -500 2530 -480 2530 {}
C {devices/lab_pin.sym} -480 2530 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -350 2500 0 0 {name=CW10 model=cparasitic C=50f spiceprefix=X}
N -350 2470 -330 2470 {}
C {devices/lab_pin.sym} -330 2470 0 1 {name=l85 lab=nbias}
N -350 2530 -330 2530 {}
C {devices/lab_pin.sym} -330 2530 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1700 2650 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
N -1700 2620 -1680 2620 {}
C {devices/lab_pin.sym} -1680 2620 0 1 {name=l87 lab=high_p}
N -1700 2680 -1680 2680 {}
C {devices/lab_pin.sym} -1680 2680 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1550 2650 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
N -1550 2620 -1530 2620 {}
C {devices/lab_pin.sym} -1530 2620 0 1 {name=l89 lab=high_n}
N -1550 2680 -1530 2680 {}
C {devices/lab_pin.sym} -1530 2680 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1400 2650 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
N -1400 2620 -1380 2620 {}
C {devices/lab_pin.sym} -1380 2620 0 1 {name=l91 lab=ready_b}
N -1400 2680 -1380 2680 {}
C {devices/lab_pin.sym} -1380 2680 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1250 2650 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
N -1250 2620 -1230 2620 {}
C {devices/lab_pin.sym} -1230 2620 0 1 {name=l93 lab=settled_b}
N -1250 2680 -1230 2680 {}
C {devices/lab_pin.sym} -1230 2680 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1100 2650 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
N -1100 2620 -1080 2620 {}
C {devices/lab_pin.sym} -1080 2620 0 1 {name=l95 lab=mid_y}
N -1100 2680 -1080 2680 {}
C {devices/lab_pin.sym} -1080 2680 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -950 2650 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
N -950 2620 -930 2620 {}
C {devices/lab_pin.sym} -930 2620 0 1 {name=l97 lab=mid_o}
N -950 2680 -930 2680 {}
C {devices/lab_pin.sym} -930 2680 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 2650 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
N -800 2620 -780 2620 {}
C {devices/lab_pin.sym} -780 2620 0 1 {name=l99 lab=mid_b}
N -800 2680 -780 2680 {}
C {devices/lab_pin.sym} -780 2680 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -650 2650 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
N -650 2620 -630 2620 {}
C {devices/lab_pin.sym} -630 2620 0 1 {name=l101 lab=legs}
N -650 2680 -630 2680 {}
C {devices/lab_pin.sym} -630 2680 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 2650 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
N -500 2620 -480 2620 {}
C {devices/lab_pin.sym} -480 2620 0 1 {name=l103 lab=done0}
N -500 2680 -480 2680 {}
C {devices/lab_pin.sym} -480 2680 0 1 {name=l104 lab=vss}
T {ten equal steps: step 0 raises the legs, steps 1 to 9 connect segments 1 to 9} 300 -400 0 0 0.3 0.3 {}
T {rising RANGE runs down the chain on done, falling RANGE runs up it on hold} 300 -370 0 0 0.2 0.2 {}
C {range_step.sym} 500 -200 0 0 {name=xs0}
N 400 -260 370 -260 {}
C {devices/lab_pin.sym} 370 -260 0 0 {name=l105 lab=vin}
N 400 -240 370 -240 {}
C {devices/lab_pin.sym} 370 -240 0 0 {name=l106 lab=vss}
N 400 -220 370 -220 {}
C {devices/lab_pin.sym} 370 -220 0 0 {name=l107 lab=req}
N 400 -160 370 -160 {}
C {devices/lab_pin.sym} 370 -160 0 0 {name=l108 lab=ibias_n}
N 400 -140 370 -140 {}
C {devices/lab_pin.sym} 370 -140 0 0 {name=l109 lab=nbias}
N 400 -200 370 -200 {}
C {devices/lab_pin.sym} 370 -200 0 0 {name=l110 lab=vin}
N 600 -260 630 -260 {}
C {devices/lab_pin.sym} 630 -260 0 1 {name=l111 lab=done0}
N 600 -220 630 -220 {}
C {devices/lab_pin.sym} 630 -220 0 1 {name=l112 lab=spare_n}
N 600 -200 630 -200 {}
C {devices/lab_pin.sym} 630 -200 0 1 {name=l113 lab=spare_p}
N 600 -180 630 -180 {}
C {devices/lab_pin.sym} 630 -180 0 1 {name=l114 lab=legs}
N 600 -240 630 -240 {}
C {devices/lab_pin.sym} 630 -240 0 1 {name=l115 lab=hold0}
N 600 60 680 60 {}
N 680 60 680 -70 {}
N 680 -70 320 -70 {}
N 320 -70 320 -180 {}
N 320 -180 400 -180 {}
C {range_step.sym} 500 100 0 0 {name=xs1}
N 400 40 370 40 {}
C {devices/lab_pin.sym} 370 40 0 0 {name=l116 lab=vin}
N 400 60 370 60 {}
C {devices/lab_pin.sym} 370 60 0 0 {name=l117 lab=vss}
N 400 80 370 80 {}
C {devices/lab_pin.sym} 370 80 0 0 {name=l118 lab=req}
N 400 140 370 140 {}
C {devices/lab_pin.sym} 370 140 0 0 {name=l119 lab=ibias_n}
N 400 160 370 160 {}
C {devices/lab_pin.sym} 370 160 0 0 {name=l120 lab=nbias}
N 600 80 630 80 {}
C {devices/lab_pin.sym} 630 80 0 1 {name=l121 lab=switch_n1}
N 600 100 630 100 {}
C {devices/lab_pin.sym} 630 100 0 1 {name=l122 lab=switch_p1}
N 600 120 630 120 {}
C {devices/lab_pin.sym} 630 120 0 1 {name=l123 lab=pullup1}
N 400 100 370 100 {}
C {devices/lab_pin.sym} 370 100 0 0 {name=l124 lab=ready}
N 600 40 640 40 {}
N 640 40 640 210 {}
N 640 210 360 210 {}
N 360 210 360 400 {}
N 360 400 400 400 {}
N 600 360 680 360 {}
N 680 360 680 230 {}
N 680 230 320 230 {}
N 320 230 320 120 {}
N 320 120 400 120 {}
C {range_step.sym} 500 400 0 0 {name=xs2}
N 400 340 370 340 {}
C {devices/lab_pin.sym} 370 340 0 0 {name=l125 lab=vin}
N 400 360 370 360 {}
C {devices/lab_pin.sym} 370 360 0 0 {name=l126 lab=vss}
N 400 380 370 380 {}
C {devices/lab_pin.sym} 370 380 0 0 {name=l127 lab=req}
N 400 440 370 440 {}
C {devices/lab_pin.sym} 370 440 0 0 {name=l128 lab=ibias_n}
N 400 460 370 460 {}
C {devices/lab_pin.sym} 370 460 0 0 {name=l129 lab=nbias}
N 600 380 630 380 {}
C {devices/lab_pin.sym} 630 380 0 1 {name=l130 lab=switch_n2}
N 600 400 630 400 {}
C {devices/lab_pin.sym} 630 400 0 1 {name=l131 lab=switch_p2}
N 600 420 630 420 {}
C {devices/lab_pin.sym} 630 420 0 1 {name=l132 lab=pullup2}
N 600 340 640 340 {}
N 640 340 640 510 {}
N 640 510 360 510 {}
N 360 510 360 700 {}
N 360 700 400 700 {}
N 600 660 680 660 {}
N 680 660 680 530 {}
N 680 530 320 530 {}
N 320 530 320 420 {}
N 320 420 400 420 {}
C {range_step.sym} 500 700 0 0 {name=xs3}
N 400 640 370 640 {}
C {devices/lab_pin.sym} 370 640 0 0 {name=l133 lab=vin}
N 400 660 370 660 {}
C {devices/lab_pin.sym} 370 660 0 0 {name=l134 lab=vss}
N 400 680 370 680 {}
C {devices/lab_pin.sym} 370 680 0 0 {name=l135 lab=req}
N 400 740 370 740 {}
C {devices/lab_pin.sym} 370 740 0 0 {name=l136 lab=ibias_n}
N 400 760 370 760 {}
C {devices/lab_pin.sym} 370 760 0 0 {name=l137 lab=nbias}
N 600 680 630 680 {}
C {devices/lab_pin.sym} 630 680 0 1 {name=l138 lab=switch_n3}
N 600 700 630 700 {}
C {devices/lab_pin.sym} 630 700 0 1 {name=l139 lab=switch_p3}
N 600 720 630 720 {}
C {devices/lab_pin.sym} 630 720 0 1 {name=l140 lab=pullup3}
N 600 640 640 640 {}
N 640 640 640 810 {}
N 640 810 360 810 {}
N 360 810 360 1000 {}
N 360 1000 400 1000 {}
N 600 960 680 960 {}
N 680 960 680 830 {}
N 680 830 320 830 {}
N 320 830 320 720 {}
N 320 720 400 720 {}
C {range_step.sym} 500 1000 0 0 {name=xs4}
N 400 940 370 940 {}
C {devices/lab_pin.sym} 370 940 0 0 {name=l141 lab=vin}
N 400 960 370 960 {}
C {devices/lab_pin.sym} 370 960 0 0 {name=l142 lab=vss}
N 400 980 370 980 {}
C {devices/lab_pin.sym} 370 980 0 0 {name=l143 lab=req}
N 400 1040 370 1040 {}
C {devices/lab_pin.sym} 370 1040 0 0 {name=l144 lab=ibias_n}
N 400 1060 370 1060 {}
C {devices/lab_pin.sym} 370 1060 0 0 {name=l145 lab=nbias}
N 600 980 630 980 {}
C {devices/lab_pin.sym} 630 980 0 1 {name=l146 lab=switch_n4}
N 600 1000 630 1000 {}
C {devices/lab_pin.sym} 630 1000 0 1 {name=l147 lab=switch_p4}
N 600 1020 630 1020 {}
C {devices/lab_pin.sym} 630 1020 0 1 {name=l148 lab=pullup4}
N 600 940 640 940 {}
N 640 940 640 1110 {}
N 640 1110 360 1110 {}
N 360 1110 360 1300 {}
N 360 1300 400 1300 {}
N 600 1260 680 1260 {}
N 680 1260 680 1130 {}
N 680 1130 320 1130 {}
N 320 1130 320 1020 {}
N 320 1020 400 1020 {}
C {range_step.sym} 500 1300 0 0 {name=xs5}
N 400 1240 370 1240 {}
C {devices/lab_pin.sym} 370 1240 0 0 {name=l149 lab=vin}
N 400 1260 370 1260 {}
C {devices/lab_pin.sym} 370 1260 0 0 {name=l150 lab=vss}
N 400 1280 370 1280 {}
C {devices/lab_pin.sym} 370 1280 0 0 {name=l151 lab=req}
N 400 1340 370 1340 {}
C {devices/lab_pin.sym} 370 1340 0 0 {name=l152 lab=ibias_n}
N 400 1360 370 1360 {}
C {devices/lab_pin.sym} 370 1360 0 0 {name=l153 lab=nbias}
N 600 1280 630 1280 {}
C {devices/lab_pin.sym} 630 1280 0 1 {name=l154 lab=switch_n5}
N 600 1300 630 1300 {}
C {devices/lab_pin.sym} 630 1300 0 1 {name=l155 lab=switch_p5}
N 600 1320 630 1320 {}
C {devices/lab_pin.sym} 630 1320 0 1 {name=l156 lab=pullup5}
N 600 1240 640 1240 {}
N 640 1240 640 1410 {}
N 640 1410 360 1410 {}
N 360 1410 360 1600 {}
N 360 1600 400 1600 {}
N 600 1560 680 1560 {}
N 680 1560 680 1430 {}
N 680 1430 320 1430 {}
N 320 1430 320 1320 {}
N 320 1320 400 1320 {}
C {range_step.sym} 500 1600 0 0 {name=xs6}
N 400 1540 370 1540 {}
C {devices/lab_pin.sym} 370 1540 0 0 {name=l157 lab=vin}
N 400 1560 370 1560 {}
C {devices/lab_pin.sym} 370 1560 0 0 {name=l158 lab=vss}
N 400 1580 370 1580 {}
C {devices/lab_pin.sym} 370 1580 0 0 {name=l159 lab=req}
N 400 1640 370 1640 {}
C {devices/lab_pin.sym} 370 1640 0 0 {name=l160 lab=ibias_n}
N 400 1660 370 1660 {}
C {devices/lab_pin.sym} 370 1660 0 0 {name=l161 lab=nbias}
N 600 1580 630 1580 {}
C {devices/lab_pin.sym} 630 1580 0 1 {name=l162 lab=switch_n6}
N 600 1600 630 1600 {}
C {devices/lab_pin.sym} 630 1600 0 1 {name=l163 lab=switch_p6}
N 600 1620 630 1620 {}
C {devices/lab_pin.sym} 630 1620 0 1 {name=l164 lab=pullup6}
N 600 1540 640 1540 {}
N 640 1540 640 1710 {}
N 640 1710 360 1710 {}
N 360 1710 360 1900 {}
N 360 1900 400 1900 {}
N 600 1860 680 1860 {}
N 680 1860 680 1730 {}
N 680 1730 320 1730 {}
N 320 1730 320 1620 {}
N 320 1620 400 1620 {}
C {range_step.sym} 500 1900 0 0 {name=xs7}
N 400 1840 370 1840 {}
C {devices/lab_pin.sym} 370 1840 0 0 {name=l165 lab=vin}
N 400 1860 370 1860 {}
C {devices/lab_pin.sym} 370 1860 0 0 {name=l166 lab=vss}
N 400 1880 370 1880 {}
C {devices/lab_pin.sym} 370 1880 0 0 {name=l167 lab=req}
N 400 1940 370 1940 {}
C {devices/lab_pin.sym} 370 1940 0 0 {name=l168 lab=ibias_n}
N 400 1960 370 1960 {}
C {devices/lab_pin.sym} 370 1960 0 0 {name=l169 lab=nbias}
N 600 1880 630 1880 {}
C {devices/lab_pin.sym} 630 1880 0 1 {name=l170 lab=switch_n7}
N 600 1900 630 1900 {}
C {devices/lab_pin.sym} 630 1900 0 1 {name=l171 lab=switch_p7}
N 600 1920 630 1920 {}
C {devices/lab_pin.sym} 630 1920 0 1 {name=l172 lab=pullup7}
N 600 1840 640 1840 {}
N 640 1840 640 2010 {}
N 640 2010 360 2010 {}
N 360 2010 360 2200 {}
N 360 2200 400 2200 {}
N 600 2160 680 2160 {}
N 680 2160 680 2030 {}
N 680 2030 320 2030 {}
N 320 2030 320 1920 {}
N 320 1920 400 1920 {}
C {range_step.sym} 500 2200 0 0 {name=xs8}
N 400 2140 370 2140 {}
C {devices/lab_pin.sym} 370 2140 0 0 {name=l173 lab=vin}
N 400 2160 370 2160 {}
C {devices/lab_pin.sym} 370 2160 0 0 {name=l174 lab=vss}
N 400 2180 370 2180 {}
C {devices/lab_pin.sym} 370 2180 0 0 {name=l175 lab=req}
N 400 2240 370 2240 {}
C {devices/lab_pin.sym} 370 2240 0 0 {name=l176 lab=ibias_n}
N 400 2260 370 2260 {}
C {devices/lab_pin.sym} 370 2260 0 0 {name=l177 lab=nbias}
N 600 2180 630 2180 {}
C {devices/lab_pin.sym} 630 2180 0 1 {name=l178 lab=switch_n8}
N 600 2200 630 2200 {}
C {devices/lab_pin.sym} 630 2200 0 1 {name=l179 lab=switch_p8}
N 600 2220 630 2220 {}
C {devices/lab_pin.sym} 630 2220 0 1 {name=l180 lab=pullup8}
N 600 2140 640 2140 {}
N 640 2140 640 2310 {}
N 640 2310 360 2310 {}
N 360 2310 360 2500 {}
N 360 2500 400 2500 {}
N 600 2460 680 2460 {}
N 680 2460 680 2330 {}
N 680 2330 320 2330 {}
N 320 2330 320 2220 {}
N 320 2220 400 2220 {}
C {range_step.sym} 500 2500 0 0 {name=xs9}
N 400 2440 370 2440 {}
C {devices/lab_pin.sym} 370 2440 0 0 {name=l181 lab=vin}
N 400 2460 370 2460 {}
C {devices/lab_pin.sym} 370 2460 0 0 {name=l182 lab=vss}
N 400 2480 370 2480 {}
C {devices/lab_pin.sym} 370 2480 0 0 {name=l183 lab=req}
N 400 2540 370 2540 {}
C {devices/lab_pin.sym} 370 2540 0 0 {name=l184 lab=ibias_n}
N 400 2560 370 2560 {}
C {devices/lab_pin.sym} 370 2560 0 0 {name=l185 lab=nbias}
N 600 2480 630 2480 {}
C {devices/lab_pin.sym} 630 2480 0 1 {name=l186 lab=switch_n9}
N 600 2500 630 2500 {}
C {devices/lab_pin.sym} 630 2500 0 1 {name=l187 lab=switch_p9}
N 600 2520 630 2520 {}
C {devices/lab_pin.sym} 630 2520 0 1 {name=l188 lab=pullup9}
N 400 2520 370 2520 {}
C {devices/lab_pin.sym} 370 2520 0 0 {name=l189 lab=vss}
N 600 2440 630 2440 {}
C {devices/lab_pin.sym} 630 2440 0 1 {name=l190 lab=done9}
