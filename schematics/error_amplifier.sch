v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -900 -1300 0 0 0.3 0.3 {}
T {error_amplifier.sch  PMOS-input folded cascode, adaptive tail} -900 -1270 0 0 0.4 0.4 {}
T {==================================================} -900 -1230 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1200 -900 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -1200 -870 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1200 -840 0 0 {name=p3 lab=ref}
C {devices/iopin.sym} -1200 -810 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -1200 -780 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} -1200 -750 0 0 {name=p6 lab=ibias_n}
C {devices/iopin.sym} -1200 -720 0 0 {name=p7 lab=ibias_p}
C {devices/iopin.sym} -1200 -690 0 0 {name=p8 lab=sense}
C {devices/iopin.sym} -1200 -660 0 0 {name=p9 lab=range_h}
C {devices/iopin.sym} -1200 -630 0 0 {name=p10 lab=range_l}
C {devices/iopin.sym} -1200 -600 0 0 {name=p11 lab=boost_h}
C {devices/iopin.sym} -1200 -570 0 0 {name=p12 lab=boost_l}
C {devices/iopin.sym} -1200 -540 0 0 {name=p13 lab=vout}
N -900 -1000 5500 -1000 {}
C {devices/lab_pin.sym} -900 -1000 0 0 {name=l1 lab=vin}
N -900 100 5500 100 {}
C {devices/lab_pin.sym} -900 100 0 0 {name=l2 lab=vss}
T {Bias lines and cascode bias} -900 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -900 0 0 {name=MPB l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds ibias_n, 1 uA sunk by the bias} -770 -950 0 0 0.15 0.15 {}
N -780 -900 -780 -930 {}
N -780 -930 -780 -1000 {}
N -780 -870 -780 -850 {}
N -780 -850 -840 -850 {}
N -840 -850 -840 -900 {}
N -840 -900 -820 -900 {}
C {devices/lab_pin.sym} -840 -850 0 0 {name=l3 lab=ibias_n}
C {sg13g2_pr/sg13_hv_pmos.sym} -650 -900 0 0 {name=MBCN l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.17 uA} -620 -950 0 0 0.15 0.15 {}
N -630 -900 -630 -930 {}
N -630 -930 -630 -1000 {}
N -670 -900 -700 -900 {}
N -700 -900 -700 -850 {}
N -700 -850 -780 -850 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -650 -780 0 0 {name=MDCN l=18u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode bias diode} -620 -740 0 0 0.15 0.15 {}
N -630 -870 -630 -840 {}
N -630 -840 -630 -810 {}
N -670 -780 -690 -780 {}
N -690 -780 -690 -840 {}
N -690 -840 -630 -840 {}
C {devices/lab_pin.sym} -690 -840 0 0 {name=l4 lab=bias_cn}
N -630 -780 -630 -750 {}
N -630 -750 -630 -720 {}
C {devices/lab_pin.sym} -630 -720 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -400 0 0 {name=MDCP l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode bias diode} -320 -340 0 0 0.15 0.15 {}
N -330 -400 -330 -430 {}
N -330 -430 -330 -470 {}
C {devices/lab_pin.sym} -330 -470 0 1 {name=l6 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} -350 -200 0 0 {name=MBCP l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.17 uA} -320 -160 0 0 0.15 0.15 {}
N -330 -200 -330 -170 {}
N -330 -170 -330 100 {}
C {devices/lab_pin.sym} -370 -200 0 0 {name=l7 lab=ibias_p}
N -330 -370 -330 -350 {}
N -330 -350 -330 -230 {}
N -370 -400 -390 -400 {}
N -390 -400 -390 -350 {}
N -390 -350 -330 -350 {}
C {devices/lab_pin.sym} -390 -350 0 0 {name=l8 lab=bias_cp}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -200 0 0 {name=MNB l=10u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds ibias_p, 1 uA from the bias} -560 -160 0 0 0.15 0.15 {}
N -480 -200 -480 -170 {}
N -480 -170 -480 100 {}
N -480 -230 -480 -250 {}
N -480 -250 -540 -250 {}
N -540 -250 -540 -200 {}
N -540 -200 -520 -200 {}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l9 lab=ibias_p}
T {Sense mirrors} -250 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=MSD l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense diode, 0.81 V at 10 uA ss cold} -260 -140 0 0 0.15 0.15 {}
N -180 -200 -180 -170 {}
N -180 -170 -180 100 {}
N -180 -230 -180 -250 {}
N -180 -250 -240 -250 {}
N -240 -250 -240 -200 {}
N -240 -200 -220 -200 {}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l10 lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 -200 0 0 {name=MSN l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense copy for the tail} -20 -160 0 0 0.15 0.15 {}
N -30 -200 -30 -170 {}
N -30 -170 -30 100 {}
N -70 -200 -100 -200 {}
N -100 -200 -100 -250 {}
N -100 -250 -180 -250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 -900 0 0 {name=MSP l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sense diode for the tail} -20 -950 0 0 0.15 0.15 {}
N -30 -900 -30 -930 {}
N -30 -930 -30 -1000 {}
N -30 -870 -30 -840 {}
N -30 -840 -30 -230 {}
N -70 -900 -90 -900 {}
N -90 -900 -90 -840 {}
N -90 -840 -30 -840 {}
C {devices/lab_pin.sym} -90 -840 0 0 {name=l11 lab=sense_p}
T {Tail legs, input pair, folding sinks, cascodes and top mirror} 200 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -900 0 0 {name=MTPL l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top mirror, VSD 0.2 V, low gm} 230 -950 0 0 0.15 0.15 {}
N 220 -900 220 -930 {}
N 220 -930 220 -1000 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -780 0 0 {name=MCPL l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode} 230 -830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -780 0 0 {name=l12 lab=bias_cp}
N 220 -780 310 -780 {}
C {devices/lab_pin.sym} 310 -780 0 1 {name=l13 lab=vin}
N 220 -870 220 -810 {}
C {devices/lab_wire.sym} 220 -810 0 0 {name=l14 lab=top_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -450 0 0 {name=MCNL l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, fold at 0.27 V} 230 -500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l15 lab=bias_cn}
N 220 -450 310 -450 {}
C {devices/lab_pin.sym} 310 -450 0 1 {name=l16 lab=vss}
N 220 -750 220 -620 {}
N 220 -620 220 -480 {}
N 180 -900 140 -900 {}
N 140 -900 140 -620 {}
N 140 -620 220 -620 {}
C {devices/lab_pin.sym} 140 -900 0 0 {name=l17 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -900 0 1 {name=MTPR l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top mirror} 1390 -950 0 0 0.15 0.15 {}
N 1460 -900 1460 -930 {}
N 1460 -930 1460 -1000 {}
C {devices/lab_pin.sym} 1500 -900 0 1 {name=l18 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -780 0 1 {name=MCPR l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode} 1378 -830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 -780 0 1 {name=l19 lab=bias_cp}
N 1460 -780 1370 -780 {}
C {devices/lab_pin.sym} 1370 -780 0 0 {name=l20 lab=vin}
N 1460 -870 1460 -810 {}
C {devices/lab_wire.sym} 1460 -810 0 0 {name=l21 lab=top_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -450 0 1 {name=MCNR l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode} 1378 -500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 -450 0 1 {name=l22 lab=bias_cn}
N 1460 -450 1370 -450 {}
C {devices/lab_pin.sym} 1370 -450 0 0 {name=l23 lab=vss}
N 1460 -750 1460 -600 {}
N 1460 -600 1460 -480 {}
N 1460 -600 1560 -600 {}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=l24 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -900 0 0 {name=MTS l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {adaptive tail, adds the sense current} 440 -1060 0 0 0.15 0.15 {}
N 600 -900 600 -930 {}
N 600 -930 600 -1000 {}
C {devices/lab_pin.sym} 560 -900 0 0 {name=l26 lab=sense_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -900 0 0 {name=MT1 l=2u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail base leg, 5 uA, VSD 0.21 V at ss cold} 640 -1040 0 0 0.15 0.15 {}
N 760 -900 760 -930 {}
N 760 -930 760 -1000 {}
C {devices/lab_pin.sym} 720 -900 0 0 {name=l27 lab=ibias_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -900 0 0 {name=MSWT l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high range tail switch, 1 mV drop} 840 -1060 0 0 0.15 0.15 {}
N 920 -900 920 -930 {}
N 920 -930 920 -1000 {}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l28 lab=range_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -780 0 0 {name=MT2 l=2u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail high range leg, 5 uA} 930 -740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -780 0 0 {name=l29 lab=ibias_n}
N 920 -780 1010 -780 {}
C {devices/lab_pin.sym} 1010 -780 0 1 {name=l30 lab=vin}
N 920 -870 920 -810 {}
C {devices/lab_wire.sym} 920 -810 0 0 {name=l31 lab=tail_switch}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -900 0 0 {name=MSWB l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {boost tail switch} 1040 -1040 0 0 0.15 0.15 {}
N 1080 -900 1080 -930 {}
N 1080 -930 1080 -1000 {}
C {devices/lab_pin.sym} 1040 -900 0 0 {name=l32 lab=boost_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -780 0 0 {name=MT3 l=2u w=150u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail boost leg, 10 uA in a hand-over} 1090 -830 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 -780 0 0 {name=l33 lab=ibias_n}
N 1080 -780 1170 -780 {}
C {devices/lab_pin.sym} 1170 -780 0 1 {name=l34 lab=vin}
N 1080 -870 1080 -810 {}
C {devices/lab_wire.sym} 1080 -810 0 0 {name=l35 lab=boost_switch}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -600 0 0 {name=M1 l=2u w=200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fb input, gm 94 uS at 5 uA} 770 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -600 0 1 {name=M2 l=2u w=200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ref input, well on tail} 970 -560 0 0 0.15 0.15 {}
N 760 -600 760 -630 {}
N 760 -630 760 -700 {}
N 920 -600 920 -630 {}
N 920 -630 920 -700 {}
N 600 -870 600 -700 {}
N 760 -870 760 -700 {}
N 920 -750 920 -700 {}
N 1080 -750 1080 -700 {}
N 600 -700 760 -700 {}
N 760 -700 920 -700 {}
N 920 -700 1080 -700 {}
C {devices/lab_wire.sym} 760 -700 0 0 {name=l36 lab=tail}
N 720 -600 680 -600 {}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l38 lab=fb}
C {devices/lab_pin.sym} 960 -600 0 1 {name=l40 lab=ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MS1L l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink base leg, 5 uA} 230 -150 0 0 0.15 0.15 {}
N 220 -200 220 -170 {}
N 220 -170 220 100 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l41 lab=ibias_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=MS2L l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high range leg, 5 uA} 390 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l42 lab=ibias_p}
N 380 -200 470 -200 {}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MSWL l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high range sink switch} 390 40 0 0 0.15 0.15 {}
N 380 0 380 30 {}
N 380 30 380 100 {}
C {devices/lab_pin.sym} 340 0 0 0 {name=l44 lab=range_h}
N 380 -170 380 -30 {}
C {devices/lab_wire.sym} 380 -30 0 0 {name=l45 lab=sink_switch_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -200 0 0 {name=MS3L l=10u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost leg, 10 uA} 550 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l46 lab=ibias_p}
N 540 -200 630 -200 {}
C {devices/lab_pin.sym} 630 -200 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MSBL l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost sink switch} 550 40 0 0 0.15 0.15 {}
N 540 0 540 30 {}
N 540 30 540 100 {}
C {devices/lab_pin.sym} 500 0 0 0 {name=l48 lab=boost_h}
N 540 -170 540 -30 {}
C {devices/lab_wire.sym} 540 -30 0 0 {name=l49 lab=boost_switch_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -200 0 0 {name=MSSL l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive sink, adds the sense current} 710 -130 0 0 0.15 0.15 {}
N 700 -200 700 -170 {}
N 700 -170 700 100 {}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l50 lab=sense}
N 220 -420 220 -300 {}
N 760 -570 760 -300 {}
N 220 -230 220 -300 {}
N 380 -230 380 -300 {}
N 540 -230 540 -300 {}
N 700 -230 700 -300 {}
N 220 -300 380 -300 {}
N 380 -300 540 -300 {}
N 540 -300 700 -300 {}
N 700 -300 760 -300 {}
C {devices/lab_wire.sym} 220 -300 0 0 {name=l51 lab=fold_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -200 0 1 {name=MS1R l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink base leg, 5 uA} 1490 -150 0 0 0.15 0.15 {}
N 1460 -200 1460 -170 {}
N 1460 -170 1460 100 {}
C {devices/lab_pin.sym} 1500 -200 0 1 {name=l53 lab=ibias_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -200 0 1 {name=MS2R l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high range leg} 1330 -130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 -200 0 1 {name=l54 lab=ibias_p}
N 1300 -200 1210 -200 {}
C {devices/lab_pin.sym} 1210 -200 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 0 0 1 {name=MSWR l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high range sink switch} 1330 40 0 0 0.15 0.15 {}
N 1300 0 1300 30 {}
N 1300 30 1300 100 {}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l56 lab=range_h}
N 1300 -170 1300 -30 {}
C {devices/lab_wire.sym} 1300 -30 0 0 {name=l57 lab=sink_switch_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -200 0 1 {name=MS3R l=10u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost leg} 1170 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l58 lab=ibias_p}
N 1140 -200 1050 -200 {}
C {devices/lab_pin.sym} 1050 -200 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 1 {name=MSBR l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost sink switch} 1170 40 0 0 0.15 0.15 {}
N 1140 0 1140 30 {}
N 1140 30 1140 100 {}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l60 lab=boost_h}
N 1140 -170 1140 -30 {}
C {devices/lab_wire.sym} 1140 -30 0 0 {name=l61 lab=boost_switch_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 1 {name=MSSR l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive sink} 1010 -130 0 0 0.15 0.15 {}
N 980 -200 980 -170 {}
N 980 -170 980 100 {}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l62 lab=sense}
N 1460 -420 1460 -300 {}
N 920 -570 920 -300 {}
N 1460 -230 1460 -300 {}
N 1300 -230 1300 -300 {}
N 1140 -230 1140 -300 {}
N 980 -230 980 -300 {}
N 920 -300 980 -300 {}
N 980 -300 1140 -300 {}
N 1140 -300 1300 -300 {}
N 1300 -300 1460 -300 {}
C {devices/lab_wire.sym} 980 -300 0 0 {name=l63 lab=fold_r}
T {Gate pull-up, held until the tail replica conducts} 1760 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -900 0 0 {name=MPU l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start-up gate pull-up} 1830 -800 0 0 0.15 0.15 {}
N 1820 -900 1820 -930 {}
N 1820 -930 1820 -1000 {}
N 1820 -870 1820 -830 {}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l65 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -900 0 0 {name=MRT l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {release, tail replica, 1 uA} 2030 -960 0 0 0.15 0.15 {}
N 2020 -900 2020 -930 {}
N 2020 -930 2020 -1000 {}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=l66 lab=ibias_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -780 0 0 {name=MRI l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input replica at ref, dense so it starves first} 2030 -740 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 -780 0 0 {name=l67 lab=ref}
N 2020 -870 2020 -810 {}
C {devices/lab_wire.sym} 2020 -810 0 0 {name=l68 lab=release_s}
N 2020 -780 2020 -810 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MRK l=10u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {release keeper, 0.5 uA against the 1 uA replica} 1880 -130 0 0 0.15 0.15 {}
N 2020 -200 2020 -170 {}
N 2020 -170 2020 100 {}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l69 lab=ibias_p}
N 2020 -750 2020 -650 {}
N 2020 -650 2020 -560 {}
N 2020 -560 2020 -300 {}
N 2020 -300 2020 -230 {}
C {devices/lab_wire.sym} 2020 -650 0 0 {name=l70 lab=pullup_g}
N 2020 -650 1760 -650 {}
N 1760 -650 1760 -900 {}
N 1760 -900 1780 -900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 -200 0 0 {name=MKS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper while the bias is off} 2180 -150 0 0 0.15 0.15 {}
N 2170 -200 2170 -170 {}
N 2170 -170 2170 100 {}
N 2170 -230 2170 -300 {}
N 2170 -300 2020 -300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -560 0 0 {name=MHP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up state, inverted} 2130 -610 0 0 0.15 0.15 {}
N 2120 -560 2120 -590 {}
N 2120 -590 2120 -620 {}
C {devices/lab_pin.sym} 2120 -620 0 1 {name=l71 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -440 0 0 {name=MHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 -440 2120 -410 {}
N 2120 -410 2120 -380 {}
C {devices/lab_pin.sym} 2120 -380 0 1 {name=l72 lab=vss}
N 2120 -530 2120 -500 {}
N 2120 -500 2120 -470 {}
C {devices/lab_wire.sym} 2120 -500 0 0 {name=l73 lab=pullup_n}
N 2080 -560 2060 -560 {}
N 2060 -560 2060 -440 {}
N 2060 -440 2080 -440 {}
N 2060 -560 2060 -650 {}
N 2060 -650 2020 -650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -480 0 0 {name=MHK l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {release hysteresis, 0.33 uA more keeper} 1700 -540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1860 -480 0 0 {name=l74 lab=ibias_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -360 0 0 {name=MHS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {on while the pull-up is on} 1700 -320 0 0 0.15 0.15 {}
N 1900 -360 1900 -330 {}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l75 lab=vss}
N 1900 -480 1990 -480 {}
C {devices/lab_pin.sym} 1990 -480 0 1 {name=l76 lab=vss}
N 1900 -510 1900 -560 {}
N 1900 -560 2020 -560 {}
N 1900 -450 1900 -390 {}
C {devices/lab_wire.sym} 1900 -390 0 0 {name=l77 lab=hold}
C {devices/lab_pin.sym} 1860 -360 0 0 {name=l78 lab=pullup_n}
C {sg13g2_pr/cap_cmim.sym} 1900 -270 0 0 {name=C6 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {slows the release on a rising input} 1780 -240 0 0 0.15 0.15 {}
N 1900 -300 2020 -300 {}
C {devices/lab_pin.sym} 1900 -240 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -450 0 0 {name=MAP l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias-off detector, 20 nA} 2330 -420 0 0 0.15 0.15 {}
N 2320 -450 2320 -480 {}
C {devices/lab_pin.sym} 2320 -480 0 1 {name=l80 lab=vin}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=l81 lab=ibias_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=MAN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias-off detector} 2330 -150 0 0 0.15 0.15 {}
N 2320 -200 2320 -170 {}
N 2320 -170 2320 100 {}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l82 lab=ibias_p}
N 2320 -420 2320 -330 {}
N 2320 -330 2320 -230 {}
C {devices/lab_wire.sym} 2320 -330 0 0 {name=l83 lab=bias_absent}
N 2320 -330 2110 -330 {}
N 2110 -330 2110 -200 {}
N 2110 -200 2130 -200 {}
T {Over-voltage enable, on about 5 mV above ref} 2560 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 -900 0 0 {name=MOT l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2760 -900 2760 -930 {}
N 2760 -930 2760 -1000 {}
C {devices/lab_pin.sym} 2720 -900 0 0 {name=lo1 lab=ibias_n}
N 2760 -870 2760 -700 {}
T {tail, 1 uA} 2770 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -600 0 0 {name=MOA l=2u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fb input} 2390 -540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -600 0 1 {name=MOB l=2u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ref input} 3010 -540 0 0 0.15 0.15 {}
N 2560 -600 2560 -630 {}
N 2560 -630 2560 -700 {}
N 2960 -600 2960 -630 {}
N 2960 -630 2960 -700 {}
N 2560 -700 2760 -700 {}
N 2760 -700 2960 -700 {}
C {devices/lab_wire.sym} 2760 -700 0 0 {name=lo2 lab=over_tail}
C {devices/lab_pin.sym} 2520 -600 0 0 {name=lo3 lab=fb}
C {devices/lab_pin.sym} 3000 -600 0 1 {name=lo4 lab=ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -200 0 0 {name=MODA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2560 -200 2560 -170 {}
N 2560 -170 2560 100 {}
N 2560 -570 2560 -300 {}
N 2560 -300 2560 -230 {}
N 2520 -200 2500 -200 {}
N 2500 -200 2500 -300 {}
N 2500 -300 2560 -300 {}
C {devices/lab_wire.sym} 2560 -300 0 0 {name=lo5 lab=over_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -200 0 1 {name=MOSA l=10u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2700 -200 2700 -170 {}
N 2700 -170 2700 100 {}
C {devices/lab_pin.sym} 2740 -200 0 1 {name=lo6 lab=ibias_p}
N 2560 -300 2700 -300 {}
N 2700 -300 2700 -230 {}
T {dead zone, half the tail} 2590 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -200 0 0 {name=MOSB l=10u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2820 -200 2820 -170 {}
N 2820 -170 2820 100 {}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=lo7 lab=ibias_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -200 0 1 {name=MODB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2960 -200 2960 -170 {}
N 2960 -170 2960 100 {}
N 2960 -570 2960 -340 {}
N 2960 -340 2960 -320 {}
N 2960 -320 2960 -300 {}
N 2960 -300 2960 -260 {}
N 2960 -260 2960 -230 {}
C {devices/lab_wire.sym} 2960 -340 0 0 {name=lo8 lab=over_b}
N 2820 -230 2820 -260 {}
N 2820 -260 2960 -260 {}
N 3000 -200 3040 -200 {}
N 3040 -200 3040 -300 {}
N 3040 -300 2960 -300 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 -200 0 0 {name=MOX l=4u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3170 -200 3170 -170 {}
N 3170 -170 3170 100 {}
N 3130 -200 3100 -200 {}
N 3100 -200 3100 -320 {}
N 3100 -320 2960 -320 {}
T {off at rest, x8 past the dead zone} 3180 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3150 -900 0 0 {name=MOK l=2u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3170 -900 3170 -930 {}
N 3170 -930 3170 -1000 {}
C {devices/lab_pin.sym} 3130 -900 0 0 {name=lo9 lab=ibias_n}
T {keeper, 0.5 uA} 3180 -960 0 0 0.15 0.15 {}
N 3170 -870 3170 -600 {}
N 3170 -600 3170 -230 {}
C {devices/lab_wire.sym} 3170 -600 0 0 {name=lo10 lab=over_g}
T {Rising-output slope path, gated by the enable} 3450 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -420 0 0 {name=CD1 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 -420 0 0 {name=CD2 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -390 0 0 {name=lo11 lab=vout}
C {devices/lab_pin.sym} 3600 -390 0 0 {name=lo12 lab=vout}
T {2.3 pF from VOUT} 3440 -340 0 0 0.15 0.15 {}
N 3500 -450 3500 -500 {}
N 3600 -450 3600 -500 {}
N 3500 -500 3600 -500 {}
N 3600 -500 3660 -500 {}
N 3660 -500 3720 -500 {}
N 3720 -500 3820 -500 {}
C {devices/lab_wire.sym} 3720 -500 0 0 {name=lo13 lab=dv}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -900 0 0 {name=MDB l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3720 -900 3720 -930 {}
N 3720 -930 3720 -1000 {}
C {devices/lab_pin.sym} 3680 -900 0 0 {name=lo14 lab=ibias_n}
N 3720 -870 3720 -500 {}
T {0.1 uA keeps dv alive} 3730 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -200 0 0 {name=MDD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3720 -200 3720 -170 {}
N 3720 -170 3720 100 {}
N 3720 -230 3720 -500 {}
N 3680 -200 3660 -200 {}
N 3660 -200 3660 -500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 -200 0 0 {name=MDM l=0.5u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3880 -200 3880 -170 {}
N 3880 -170 3880 100 {}
N 3840 -200 3820 -200 {}
N 3820 -200 3820 -500 {}
T {x5} 3890 -150 0 0 0.15 0.15 {}
N 3880 -230 3880 -650 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -900 0 0 {name=MDS l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3880 -900 3880 -930 {}
N 3880 -930 3880 -1000 {}
C {devices/lab_pin.sym} 3840 -900 0 0 {name=lo15 lab=ibias_n}
N 3880 -870 3880 -650 {}
T {1 uA, twice the rest current} 3890 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -900 0 0 {name=MDP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4020 -900 4020 -930 {}
N 4020 -930 4020 -1000 {}
N 4020 -870 4020 -650 {}
N 3980 -900 3960 -900 {}
N 3960 -900 3960 -650 {}
N 3880 -650 3960 -650 {}
N 3960 -650 4020 -650 {}
N 4020 -650 4100 -650 {}
C {devices/lab_wire.sym} 4020 -650 0 0 {name=lo16 lab=dm}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 -900 0 0 {name=MDQ l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4160 -900 4160 -930 {}
N 4160 -930 4160 -1000 {}
N 4120 -900 4100 -900 {}
N 4100 -900 4100 -650 {}
T {x10 into the gate in both ranges} 4170 -960 0 0 0.15 0.15 {}
N 4160 -870 4160 -730 {}
C {devices/lab_wire.sym} 4160 -790 0 0 {name=lo17 lab=dq}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 -700 0 0 {name=MDW l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -700 0 0 {name=lo18 lab=over_g}
N 4160 -700 4240 -700 {}
C {devices/lab_pin.sym} 4240 -700 0 1 {name=lo19 lab=vin}
N 4160 -670 4160 -600 {}
C {devices/lab_pin.sym} 4160 -600 0 1 {name=lo20 lab=gate}
T {enable} 4170 -640 0 0 0.15 0.15 {}
T {Falling-output and input slope path} 4450 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -420 0 0 {name=CU model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 -390 0 0 {name=lo21 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 4420 -420 0 0 {name=CU2 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -390 0 0 {name=lo21b lab=vout}
N 4420 -450 4420 -500 {}
N 4420 -500 4500 -500 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -420 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -390 0 0 {name=lo22 lab=vin}
T {2.3 pF from VOUT, 0.6 pF from VIN} 4400 -340 0 0 0.15 0.15 {}
N 4500 -450 4500 -500 {}
N 4600 -450 4600 -500 {}
N 4500 -500 4600 -500 {}
N 4600 -500 4660 -500 {}
N 4660 -500 4720 -500 {}
N 4720 -500 4820 -500 {}
C {devices/lab_wire.sym} 4720 -500 0 0 {name=lo23 lab=du}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -900 0 0 {name=MUB l=2u w=7.5u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4720 -900 4720 -930 {}
N 4720 -930 4720 -1000 {}
N 4800 -960 4880 -960 {}
C {devices/lab_pin.sym} 4680 -900 0 0 {name=lo24 lab=ibias_n}
N 4720 -870 4720 -500 {}
T {0.5 uA, small dead zone} 4730 -880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -200 0 0 {name=MUD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4720 -200 4720 -170 {}
N 4720 -170 4720 100 {}
N 4720 -230 4720 -500 {}
N 4680 -200 4660 -200 {}
N 4660 -200 4660 -500 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4860 -200 0 0 {name=MUM l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4880 -200 4880 -170 {}
N 4880 -170 4880 100 {}
N 4840 -200 4820 -200 {}
N 4820 -200 4820 -500 {}
T {x6, long for matching} 4890 -150 0 0 0.15 0.15 {}
N 4880 -230 4880 -650 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4860 -900 0 0 {name=MUS l=2u w=35u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4880 -900 4930 -900 {}
C {devices/lab_pin.sym} 4930 -900 0 1 {name=lo921 lab=vin}
N 4880 -930 4880 -960 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4780 -1060 0 0 {name=MUSV l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4760 -1060 0 0 {name=lo922 lab=range_l}
N 4800 -1030 4800 -960 {}
N 4800 -1090 4800 -1120 {}
C {devices/lab_pin.sym} 4800 -1120 0 1 {name=lo923 lab=vin}
N 4800 -1060 4850 -1060 {}
C {devices/lab_pin.sym} 4850 -1060 0 1 {name=lo924 lab=vin}
C {devices/lab_wire.sym} 4840 -960 0 0 {name=lo925 lab=usup}
T {mirror share of the falling path, high range only} 4820 -1100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4840 -900 0 0 {name=lo25 lab=ibias_n}
N 4880 -870 4880 -650 {}
T {2.33 uA, 22 % below the 3 uA rest sink} 4890 -880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -200 0 0 {name=MUP l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5020 -200 5020 -170 {}
N 5020 -170 5020 100 {}
N 5020 -230 5020 -650 {}
N 4980 -200 4960 -200 {}
N 4960 -200 4960 -650 {}
N 4880 -650 4960 -650 {}
N 4960 -650 5020 -650 {}
N 5020 -650 5100 -650 {}
C {devices/lab_wire.sym} 5020 -650 0 0 {name=lo26 lab=um}
C {sg13g2_pr/sg13_hv_nmos.sym} 5140 -200 0 0 {name=MUQ l=0.5u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5160 -200 5200 -200 {}
C {devices/lab_pin.sym} 5200 -200 0 1 {name=lo914 lab=vss}
N 5160 -170 5160 -60 {}
C {devices/lab_wire.sym} 5160 -60 0 0 {name=lo915 lab=uq}
C {sg13g2_pr/sg13_hv_nmos.sym} 5140 20 0 0 {name=MUSW l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 20 0 0 {name=lo916 lab=range_h}
N 5160 -60 5160 -10 {}
N 5160 20 5160 50 {}
N 5160 50 5160 100 {}
T {high range only} 5180 60 0 0 0.15 0.15 {}
N 5120 -200 5100 -200 {}
N 5100 -200 5100 -650 {}
T {x15 out of the gate, high range} 5170 -150 0 0 0.15 0.15 {}
N 5160 -230 5160 -400 {}
C {devices/lab_pin.sym} 5160 -400 0 1 {name=lo27 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -900 0 0 {name=MURB l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5320 -900 5320 -930 {}
N 5320 -930 5320 -1000 {}
C {devices/lab_pin.sym} 5280 -900 0 0 {name=lo900 lab=ibias_n}
N 5320 -870 5320 -350 {}
C {devices/lab_wire.sym} 5320 -350 0 0 {name=lo901 lab=uc2}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -200 0 0 {name=MUR2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5320 -350 5320 -230 {}
N 5280 -200 5260 -200 {}
N 5260 -200 5260 -350 {}
N 5260 -350 5320 -350 {}
N 5320 -200 5380 -200 {}
C {devices/lab_pin.sym} 5380 -200 0 1 {name=lo902 lab=vss}
N 5320 -170 5320 -60 {}
C {devices/lab_wire.sym} 5320 -60 0 0 {name=lo903 lab=uc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 20 0 0 {name=MUR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5320 -60 5320 -10 {}
N 5280 20 5260 20 {}
N 5260 20 5260 -60 {}
N 5260 -60 5320 -60 {}
N 5320 20 5320 50 {}
N 5320 50 5320 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4840 -560 0 1 {name=MUC l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4820 -590 4820 -620 {}
C {devices/lab_pin.sym} 4820 -620 0 0 {name=lo904 lab=vin}
N 4820 -530 4820 -500 {}
N 4820 -560 4780 -560 {}
C {devices/lab_pin.sym} 4780 -560 0 0 {name=lo905 lab=vss}
N 4860 -560 4900 -560 {}
C {devices/lab_pin.sym} 4900 -560 0 1 {name=lo906 lab=uc2}
T {catches du about 0.2 V below its bias after a collapse} 4880 -600 0 0 0.15 0.15 {}
T {two diodes, 0.1 uA} 5340 -960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -900 0 0 {name=MDQH l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4280 -900 4260 -900 {}
N 4260 -900 4260 -820 {}
N 4260 -820 4100 -820 {}
N 4320 -870 4320 -790 {}
N 4320 -790 4160 -790 {}
N 4320 -900 4370 -900 {}
C {devices/lab_pin.sym} 4370 -900 0 1 {name=lo910 lab=vin}
N 4320 -930 4320 -960 {}
C {devices/lab_wire.sym} 4320 -960 0 0 {name=lo911 lab=dqs}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -1060 0 0 {name=MDSW l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4280 -1060 0 0 {name=lo912 lab=range_l}
N 4320 -1060 4320 -1090 {}
N 4320 -1090 4320 -1120 {}
C {devices/lab_pin.sym} 4320 -1120 0 1 {name=lo913 lab=vin}
N 4320 -1030 4320 -960 {}
T {x40 more in the high range only, because segment 0 alone makes the low-range loop through this path ring} 4340 -1010 0 0 0.15 0.15 {}
