v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range_step.sch  one step of the range hand-over} -200 -800 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=req}
C {devices/iopin.sym} -600 -610 0 0 {name=p4 lab=prev}
C {devices/iopin.sym} -600 -580 0 0 {name=p5 lab=next}
C {devices/iopin.sym} -600 -550 0 0 {name=p6 lab=pbias}
C {devices/iopin.sym} -600 -520 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -600 -490 0 0 {name=p8 lab=done}
C {devices/iopin.sym} -600 -460 0 0 {name=p9 lab=hold}
C {devices/iopin.sym} -600 -430 0 0 {name=p10 lab=switch_n}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=switch_p}
C {devices/iopin.sym} -600 -370 0 0 {name=p12 lab=pullup}
T {request, req prev + next} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MA4 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA4 0.9u/0.45u} 60 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MA5 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA5 0.9u/0.45u} 60 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -60 0 0 {name=MA6 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MA6 0.9u/0.45u} 200 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MA1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MA1 0.45u/0.45u} 60 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MA2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MA2 0.45u/0.45u} 60 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 60 0 0 {name=MA3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MA3 0.45u/0.45u} 200 35 0 0 0.2 0.2 {}
N 20 -180 20 -210 {}
N 20 -210 40 -210 {}
C {devices/lab_pin.sym} 40 -210 0 1 {name=l1 lab=vin}
N 20 -60 50 -60 {}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l2 lab=vin}
N 160 -60 190 -60 {}
C {devices/lab_pin.sym} 190 -60 0 1 {name=l3 lab=vin}
N 20 180 20 210 {}
N 20 210 40 210 {}
C {devices/lab_pin.sym} 40 210 0 1 {name=l4 lab=vss}
N 160 60 160 90 {}
N 160 90 180 90 {}
C {devices/lab_pin.sym} 180 90 0 1 {name=l5 lab=vss}
N 20 60 50 60 {}
C {devices/lab_pin.sym} 50 60 0 1 {name=l6 lab=vss}
N 20 -150 20 -120 {}
N 20 -120 20 -90 {}
N 20 -120 160 -120 {}
N 160 -120 160 -90 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 160 -30 160 0 {}
N 20 0 160 0 {}
N 160 0 160 30 {}
N 20 90 20 150 {}
N 20 90 80 90 {}
C {devices/lab_pin.sym} 80 90 0 1 {name=l7 lab=mid_n}
N 20 -150 180 -150 {}
C {devices/lab_pin.sym} 180 -150 0 1 {name=l8 lab=mid_p}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N -20 0 -60 0 {}
C {devices/lab_pin.sym} -60 0 0 0 {name=l9 lab=req}
N -20 -180 -60 -180 {}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l10 lab=next}
N 120 -60 100 -60 {}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l11 lab=prev}
N -20 180 -60 180 {}
C {devices/lab_pin.sym} -60 180 0 0 {name=l12 lab=prev}
N 120 60 100 60 {}
C {devices/lab_pin.sym} 100 60 0 0 {name=l13 lab=next}
N 160 0 220 0 {}
C {devices/lab_pin.sym} 220 0 0 1 {name=l14 lab=target_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -60 0 0 {name=MT2 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MT2 0.9u/0.45u} 560 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=MT1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MT1 0.45u/0.45u} 560 35 0 0 0.2 0.2 {}
N 520 -60 520 -90 {}
N 520 -90 540 -90 {}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l15 lab=vin}
N 520 60 520 90 {}
N 520 90 540 90 {}
C {devices/lab_pin.sym} 540 90 0 1 {name=l16 lab=vss}
N 520 -30 520 0 {}
N 520 0 520 30 {}
N 480 -60 480 0 {}
N 480 0 480 60 {}
N 480 0 440 0 {}
C {devices/lab_pin.sym} 440 0 0 0 {name=l17 lab=target_b}
N 520 0 580 0 {}
C {devices/lab_pin.sym} 580 0 0 1 {name=l18 lab=target}
T {switch_p ramp, bias current into C1} 840 -400 0 0 0.3 0.3 {}
T {fast sink only while switch_p is within a PMOS threshold of VIN,\nthen 0.1 uA, so each segment gate crosses its active range slowly} 840 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -180 0 0 {name=MR1 l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MR1 2.5u/2u\n0.17 uA down the ramp when released} 960 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -60 0 0 {name=MR2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MR2 0.45u/0.45u} 960 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 60 0 0 {name=MR3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MR3 0.45u/0.45u} 960 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 180 0 0 {name=MR4 l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MR4 0.45u/4u\n0.07 uA, slow part of the fall} 960 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 60 0 0 {name=MF3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MF3 0.45u/0.45u} 1140 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 180 0 0 {name=MF4 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MF4 0.45u/0.45u} 1140 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=MF5 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MF5 8u/4u\n1.3 uA, fast part of the fall} 1140 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 60 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {ramp, 0.22 pF} 1300 50 0 0 0.2 0.2 {}
N 920 -180 920 -210 {}
N 920 -210 940 -210 {}
C {devices/lab_pin.sym} 940 -210 0 1 {name=l19 lab=vin}
N 920 -60 950 -60 {}
C {devices/lab_pin.sym} 950 -60 0 1 {name=l20 lab=vin}
N 920 60 950 60 {}
C {devices/lab_pin.sym} 950 60 0 1 {name=l21 lab=vss}
N 920 180 920 210 {}
N 920 210 940 210 {}
C {devices/lab_pin.sym} 940 210 0 1 {name=l22 lab=vss}
N 1100 60 1130 60 {}
C {devices/lab_pin.sym} 1130 60 0 1 {name=l23 lab=vss}
N 1100 180 1130 180 {}
C {devices/lab_pin.sym} 1130 180 0 1 {name=l24 lab=vss}
N 1100 300 1100 330 {}
N 1100 330 1120 330 {}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l25 lab=vss}
N 920 -150 920 -90 {}
N 920 90 920 150 {}
N 1100 90 1100 150 {}
N 1100 210 1100 270 {}
N 920 -150 980 -150 {}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l26 lab=source_p}
N 920 90 890 90 {}
C {devices/lab_pin.sym} 890 90 0 0 {name=l27 lab=sink_n}
N 1100 90 1160 90 {}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l28 lab=fast_a}
N 1100 210 1160 210 {}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l29 lab=fast_b}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 920 0 1100 0 {}
N 1100 0 1100 30 {}
N 1100 0 1280 0 {}
N 1280 0 1280 30 {}
N 1280 90 1300 90 {}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l30 lab=vss}
N 880 -60 880 0 {}
N 880 0 880 60 {}
N 880 0 840 0 {}
C {devices/lab_pin.sym} 840 0 0 0 {name=l31 lab=target}
N 880 -180 840 -180 {}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l32 lab=pbias}
N 880 180 840 180 {}
C {devices/lab_pin.sym} 840 180 0 0 {name=l33 lab=nbias}
N 1060 60 1040 60 {}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l34 lab=target}
N 1060 180 1040 180 {}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l35 lab=above}
N 1060 300 1040 300 {}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l36 lab=nbias}
N 1280 0 1340 0 {}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l37 lab=switch_p}
T {thresholds on switch_p} 1600 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -60 0 0 {name=MD2 l=4u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MD2 0.45u/4u\nlow threshold} 1660 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD1 2u/0.45u\nnext step may start} 1660 35 0 0 0.2 0.2 {}
N 1620 -60 1620 -90 {}
N 1620 -90 1640 -90 {}
C {devices/lab_pin.sym} 1640 -90 0 1 {name=l38 lab=vin}
N 1620 60 1620 90 {}
N 1620 90 1640 90 {}
C {devices/lab_pin.sym} 1640 90 0 1 {name=l39 lab=vss}
N 1620 -30 1620 0 {}
N 1620 0 1620 30 {}
N 1580 -60 1580 0 {}
N 1580 0 1580 60 {}
N 1580 0 1540 0 {}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l40 lab=switch_p}
N 1620 0 1680 0 {}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l41 lab=done}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -60 0 0 {name=MD4 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MD4 0.9u/0.45u} 2010 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 60 0 0 {name=MD3 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MD3 0.45u/0.45u} 2010 35 0 0 0.2 0.2 {}
N 1970 -60 1970 -90 {}
N 1970 -90 1990 -90 {}
C {devices/lab_pin.sym} 1990 -90 0 1 {name=l42 lab=vin}
N 1970 60 1970 90 {}
N 1970 90 1990 90 {}
C {devices/lab_pin.sym} 1990 90 0 1 {name=l43 lab=vss}
N 1970 -30 1970 0 {}
N 1970 0 1970 30 {}
N 1930 -60 1930 0 {}
N 1930 0 1930 60 {}
N 1930 0 1890 0 {}
C {devices/lab_pin.sym} 1890 0 0 0 {name=l44 lab=done}
N 1970 0 2030 0 {}
C {devices/lab_pin.sym} 2030 0 0 1 {name=l45 lab=done_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -60 0 0 {name=MH2 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MH2 0.9u/0.45u\nmid threshold} 2360 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 60 0 0 {name=MH1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MH1 0.45u/0.45u\nprevious step may leave} 2360 35 0 0 0.2 0.2 {}
N 2320 -60 2320 -90 {}
N 2320 -90 2340 -90 {}
C {devices/lab_pin.sym} 2340 -90 0 1 {name=l46 lab=vin}
N 2320 60 2320 90 {}
N 2320 90 2340 90 {}
C {devices/lab_pin.sym} 2340 90 0 1 {name=l47 lab=vss}
N 2320 -30 2320 0 {}
N 2320 0 2320 30 {}
N 2280 -60 2280 0 {}
N 2280 0 2280 60 {}
N 2280 0 2240 0 {}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l48 lab=switch_p}
N 2320 0 2380 0 {}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l49 lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 -60 0 0 {name=MK2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MK2 2u/0.45u\nhigh threshold, VIN less} 2710 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 60 0 0 {name=MK1 l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MK1 0.45u/4u\none PMOS threshold} 2710 35 0 0 0.2 0.2 {}
N 2670 -60 2670 -90 {}
N 2670 -90 2690 -90 {}
C {devices/lab_pin.sym} 2690 -90 0 1 {name=l50 lab=vin}
N 2670 60 2670 90 {}
N 2670 90 2690 90 {}
C {devices/lab_pin.sym} 2690 90 0 1 {name=l51 lab=vss}
N 2670 -30 2670 0 {}
N 2670 0 2670 30 {}
N 2630 -60 2630 0 {}
N 2630 0 2630 60 {}
N 2630 0 2590 0 {}
C {devices/lab_pin.sym} 2590 0 0 0 {name=l52 lab=switch_p}
N 2670 0 2730 0 {}
C {devices/lab_pin.sym} 2730 0 0 1 {name=l53 lab=near}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -60 0 0 {name=MF2 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MF2 0.9u/0.45u} 3060 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 60 0 0 {name=MF1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MF1 0.45u/0.45u} 3060 35 0 0 0.2 0.2 {}
N 3020 -60 3020 -90 {}
N 3020 -90 3040 -90 {}
C {devices/lab_pin.sym} 3040 -90 0 1 {name=l54 lab=vin}
N 3020 60 3020 90 {}
N 3020 90 3040 90 {}
C {devices/lab_pin.sym} 3040 90 0 1 {name=l55 lab=vss}
N 3020 -30 3020 0 {}
N 3020 0 3020 30 {}
N 2980 -60 2980 0 {}
N 2980 0 2980 60 {}
N 2980 0 2940 0 {}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l56 lab=near}
N 3020 0 3080 0 {}
C {devices/lab_pin.sym} 3080 0 0 1 {name=l57 lab=above}
T {switch_n = target and done, rises on 0.07 uA} 3340 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -300 0 0 {name=MS3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS3 1u/2u\n0.07 uA} 3460 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -180 0 0 {name=MS4 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS4 0.45u/0.45u} 3460 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -60 0 0 {name=MS5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MS5 0.45u/0.45u} 3460 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 60 0 0 {name=MS1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS1 0.45u/0.45u} 3460 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 60 0 0 {name=MS2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MS2 0.45u/0.45u} 3600 35 0 0 0.2 0.2 {}
N 3420 -300 3420 -330 {}
N 3420 -330 3440 -330 {}
C {devices/lab_pin.sym} 3440 -330 0 1 {name=l58 lab=vin}
N 3420 -180 3450 -180 {}
C {devices/lab_pin.sym} 3450 -180 0 1 {name=l59 lab=vin}
N 3420 -60 3450 -60 {}
C {devices/lab_pin.sym} 3450 -60 0 1 {name=l60 lab=vin}
N 3420 60 3420 90 {}
N 3420 90 3440 90 {}
C {devices/lab_pin.sym} 3440 90 0 1 {name=l61 lab=vss}
N 3560 60 3560 90 {}
N 3560 90 3580 90 {}
C {devices/lab_pin.sym} 3580 90 0 1 {name=l62 lab=vss}
N 3420 -270 3420 -210 {}
N 3420 -150 3420 -90 {}
N 3420 -270 3480 -270 {}
C {devices/lab_pin.sym} 3480 -270 0 1 {name=l63 lab=source_n}
N 3420 -150 3480 -150 {}
C {devices/lab_pin.sym} 3480 -150 0 1 {name=l64 lab=stack_n}
N 3420 -30 3420 0 {}
N 3420 0 3420 30 {}
N 3420 0 3560 0 {}
N 3560 0 3560 30 {}
N 3380 -300 3340 -300 {}
C {devices/lab_pin.sym} 3340 -300 0 0 {name=l65 lab=pbias}
N 3380 -180 3340 -180 {}
C {devices/lab_pin.sym} 3340 -180 0 0 {name=l66 lab=target_b}
N 3380 -60 3340 -60 {}
C {devices/lab_pin.sym} 3340 -60 0 0 {name=l67 lab=done_b}
N 3380 60 3340 60 {}
C {devices/lab_pin.sym} 3340 60 0 0 {name=l68 lab=target_b}
N 3520 60 3500 60 {}
C {devices/lab_pin.sym} 3500 60 0 0 {name=l69 lab=done_b}
N 3560 0 3620 0 {}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l70 lab=switch_n}
T {pullup = target or not hold} 3850 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -180 0 0 {name=MU3 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MU3 0.9u/0.45u} 3960 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -60 0 0 {name=MU4 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MU4 0.9u/0.45u} 3960 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 60 0 0 {name=MU1 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MU1 0.45u/0.45u} 3960 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 60 0 0 {name=MU2 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MU2 0.45u/0.45u} 4100 35 0 0 0.2 0.2 {}
N 3920 -180 3920 -210 {}
N 3920 -210 3940 -210 {}
C {devices/lab_pin.sym} 3940 -210 0 1 {name=l71 lab=vin}
N 3920 -60 3950 -60 {}
C {devices/lab_pin.sym} 3950 -60 0 1 {name=l72 lab=vin}
N 3920 60 3920 90 {}
N 3920 90 3940 90 {}
C {devices/lab_pin.sym} 3940 90 0 1 {name=l73 lab=vss}
N 4060 60 4060 90 {}
N 4060 90 4080 90 {}
C {devices/lab_pin.sym} 4080 90 0 1 {name=l74 lab=vss}
N 3920 -150 3920 -90 {}
N 3920 -150 3980 -150 {}
C {devices/lab_pin.sym} 3980 -150 0 1 {name=l75 lab=stack_u}
N 3920 -30 3920 0 {}
N 3920 0 3920 30 {}
N 3920 0 4060 0 {}
N 4060 0 4060 30 {}
N 3880 -180 3840 -180 {}
N 3840 -180 3840 60 {}
N 3840 60 3880 60 {}
N 3840 -180 3800 -180 {}
C {devices/lab_pin.sym} 3800 -180 0 0 {name=l76 lab=target}
N 3880 -60 3860 -60 {}
C {devices/lab_pin.sym} 3860 -60 0 0 {name=l77 lab=hold}
N 4020 60 4000 60 {}
C {devices/lab_pin.sym} 4000 60 0 0 {name=l78 lab=hold}
N 4060 0 4120 0 {}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l79 lab=pullup_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -60 0 0 {name=MU6 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MU6 0.9u/0.45u} 4360 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 60 0 0 {name=MU5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MU5 0.45u/0.45u} 4360 35 0 0 0.2 0.2 {}
N 4320 -60 4320 -90 {}
N 4320 -90 4340 -90 {}
C {devices/lab_pin.sym} 4340 -90 0 1 {name=l80 lab=vin}
N 4320 60 4320 90 {}
N 4320 90 4340 90 {}
C {devices/lab_pin.sym} 4340 90 0 1 {name=l81 lab=vss}
N 4320 -30 4320 0 {}
N 4320 0 4320 30 {}
N 4280 -60 4280 0 {}
N 4280 0 4280 60 {}
N 4280 0 4240 0 {}
C {devices/lab_pin.sym} 4240 0 0 0 {name=l82 lab=pullup_b}
N 4320 0 4380 0 {}
C {devices/lab_pin.sym} 4380 0 0 1 {name=l83 lab=pullup}
T {wire loads} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
N 0 490 20 490 {}
C {devices/lab_pin.sym} 20 490 0 1 {name=l84 lab=target}
N 0 550 20 550 {}
C {devices/lab_pin.sym} 20 550 0 1 {name=l85 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 520 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
N 150 490 170 490 {}
C {devices/lab_pin.sym} 170 490 0 1 {name=l86 lab=target_b}
N 150 550 170 550 {}
C {devices/lab_pin.sym} 170 550 0 1 {name=l87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
N 300 490 320 490 {}
C {devices/lab_pin.sym} 320 490 0 1 {name=l88 lab=done}
N 300 550 320 550 {}
C {devices/lab_pin.sym} 320 550 0 1 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 520 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
N 450 490 470 490 {}
C {devices/lab_pin.sym} 470 490 0 1 {name=l90 lab=hold}
N 450 550 470 550 {}
C {devices/lab_pin.sym} 470 550 0 1 {name=l91 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
N 600 490 620 490 {}
C {devices/lab_pin.sym} 620 490 0 1 {name=l92 lab=switch_n}
N 600 550 620 550 {}
C {devices/lab_pin.sym} 620 550 0 1 {name=l93 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 520 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
N 750 490 770 490 {}
C {devices/lab_pin.sym} 770 490 0 1 {name=l94 lab=pullup}
N 750 550 770 550 {}
C {devices/lab_pin.sym} 770 550 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
N 900 490 920 490 {}
C {devices/lab_pin.sym} 920 490 0 1 {name=l96 lab=done_b}
N 900 550 920 550 {}
C {devices/lab_pin.sym} 920 550 0 1 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 520 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
N 1050 490 1070 490 {}
C {devices/lab_pin.sym} 1070 490 0 1 {name=l98 lab=above}
N 1050 550 1070 550 {}
C {devices/lab_pin.sym} 1070 550 0 1 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 520 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
N 1200 490 1220 490 {}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l100 lab=pullup_b}
N 1200 550 1220 550 {}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 670 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
N 0 640 20 640 {}
C {devices/lab_pin.sym} 20 640 0 1 {name=l102 lab=mid_p}
N 0 700 20 700 {}
C {devices/lab_pin.sym} 20 700 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 670 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
N 150 640 170 640 {}
C {devices/lab_pin.sym} 170 640 0 1 {name=l104 lab=mid_n}
N 150 700 170 700 {}
C {devices/lab_pin.sym} 170 700 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 670 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
N 300 640 320 640 {}
C {devices/lab_pin.sym} 320 640 0 1 {name=l106 lab=source_p}
N 300 700 320 700 {}
C {devices/lab_pin.sym} 320 700 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 670 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
N 450 640 470 640 {}
C {devices/lab_pin.sym} 470 640 0 1 {name=l108 lab=sink_n}
N 450 700 470 700 {}
C {devices/lab_pin.sym} 470 700 0 1 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 670 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
N 600 640 620 640 {}
C {devices/lab_pin.sym} 620 640 0 1 {name=l110 lab=fast_a}
N 600 700 620 700 {}
C {devices/lab_pin.sym} 620 700 0 1 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 670 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
N 750 640 770 640 {}
C {devices/lab_pin.sym} 770 640 0 1 {name=l112 lab=fast_b}
N 750 700 770 700 {}
C {devices/lab_pin.sym} 770 700 0 1 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 670 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
N 900 640 920 640 {}
C {devices/lab_pin.sym} 920 640 0 1 {name=l114 lab=source_n}
N 900 700 920 700 {}
C {devices/lab_pin.sym} 920 700 0 1 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 670 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
N 1050 640 1070 640 {}
C {devices/lab_pin.sym} 1070 640 0 1 {name=l116 lab=stack_n}
N 1050 700 1070 700 {}
C {devices/lab_pin.sym} 1070 700 0 1 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 670 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
N 1200 640 1220 640 {}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l118 lab=stack_u}
N 1200 700 1220 700 {}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l119 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 820 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
N 0 790 20 790 {}
C {devices/lab_pin.sym} 20 790 0 1 {name=l120 lab=near}
N 0 850 20 850 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l121 lab=vss}
