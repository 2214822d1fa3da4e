v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {error_amplifier.sch  PMOS-input folded cascode, adaptive tail} 0 -400 0 0 0.4 0.4 {}
T {Typed out by error_amplifier.py beside this file. Edit the script, not this schematic.} 0 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -260 0 0 {name=p3 lab=ref}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -300 -220 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=ibias_n}
C {devices/iopin.sym} -300 -180 0 0 {name=p7 lab=ibias_p}
C {devices/iopin.sym} -300 -160 0 0 {name=p8 lab=sense}
C {devices/iopin.sym} -300 -140 0 0 {name=p9 lab=range_h}
C {devices/iopin.sym} -300 -120 0 0 {name=p10 lab=range_l}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=boost_h}
C {devices/iopin.sym} -300 -80 0 0 {name=p12 lab=boost_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MPB l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds ibias_n, 1 uA sunk by the bias} 140 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 0 0 0 {name=l1 lab=ibias_n}
C {devices/lab_pin.sym} 120 0 0 1 {name=l2 lab=vin}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 lab=vin}
C {devices/lab_pin.sym} 120 30 0 1 {name=l4 lab=ibias_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT1 l=2u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail base leg, 5 uA, VSD 0.21 V at ss cold} 560 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 0 0 0 {name=l5 lab=ibias_n}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 lab=vin}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l7 lab=vin}
C {devices/lab_pin.sym} 540 30 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MSWT l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high range tail switch, 1 mV drop} 980 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 0 0 0 {name=l9 lab=range_l}
C {devices/lab_pin.sym} 960 0 0 1 {name=l10 lab=vin}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l11 lab=vin}
C {devices/lab_pin.sym} 960 30 0 1 {name=l12 lab=tail_switch}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=MT2 l=2u w=75u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail high range leg, 5 uA} 1400 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l13 lab=ibias_n}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l14 lab=vin}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l15 lab=tail_switch}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 0 0 0 {name=MSWB l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {boost tail switch} 1820 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l17 lab=boost_l}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l18 lab=vin}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l19 lab=vin}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l20 lab=boost_switch}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MT3 l=2u w=150u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail boost leg, 10 uA in a hand-over} 2240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l21 lab=ibias_n}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l22 lab=vin}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l23 lab=boost_switch}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MTS l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {adaptive tail, adds the sense current} 140 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 200 0 0 {name=l25 lab=sense_p}
C {devices/lab_pin.sym} 120 200 0 1 {name=l26 lab=vin}
C {devices/lab_pin.sym} 120 170 0 1 {name=l27 lab=vin}
C {devices/lab_pin.sym} 120 230 0 1 {name=l28 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=M1 l=2u w=200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fb input, gm 94 uS at 5 uA} 560 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 200 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 540 200 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} 540 170 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 540 230 0 1 {name=l32 lab=fold_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 200 0 0 {name=M2 l=2u w=200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ref input, well on tail} 980 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 200 0 0 {name=l33 lab=ref}
C {devices/lab_pin.sym} 960 200 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 960 170 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 960 230 0 1 {name=l36 lab=fold_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MNB l=10u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds ibias_p, 1 uA sourced by the bias} 1400 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l37 lab=ibias_p}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l39 lab=ibias_p}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 200 0 0 {name=MS1L l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink base leg, 5 uA} 1820 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l41 lab=ibias_p}
C {devices/lab_pin.sym} 1800 200 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l43 lab=fold_l}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MS2L l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink high range leg, 5 uA} 2240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l45 lab=ibias_p}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l47 lab=fold_l}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l48 lab=sink_switch_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MSWL l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high range sink switch} 140 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 400 0 0 {name=l49 lab=range_h}
C {devices/lab_pin.sym} 120 400 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 120 370 0 1 {name=l51 lab=sink_switch_l}
C {devices/lab_pin.sym} 120 430 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MS3L l=10u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink boost leg, 10 uA} 560 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 400 0 0 {name=l53 lab=ibias_p}
C {devices/lab_pin.sym} 540 400 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 540 370 0 1 {name=l55 lab=fold_l}
C {devices/lab_pin.sym} 540 430 0 1 {name=l56 lab=boost_switch_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 400 0 0 {name=MSBL l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost sink switch} 980 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 400 0 0 {name=l57 lab=boost_h}
C {devices/lab_pin.sym} 960 400 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 960 370 0 1 {name=l59 lab=boost_switch_l}
C {devices/lab_pin.sym} 960 430 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 400 0 0 {name=MSSL l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive sink, adds the sense current} 1400 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l61 lab=sense}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l63 lab=fold_l}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 400 0 0 {name=MS1R l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink base leg, 5 uA} 1820 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l65 lab=ibias_p}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l67 lab=fold_r}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MS2R l=10u w=30u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink high range leg, 5 uA} 2240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l69 lab=ibias_p}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l71 lab=fold_r}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l72 lab=sink_switch_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MSWR l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {high range sink switch} 140 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 600 0 0 {name=l73 lab=range_h}
C {devices/lab_pin.sym} 120 600 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 120 570 0 1 {name=l75 lab=sink_switch_r}
C {devices/lab_pin.sym} 120 630 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MS3R l=10u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
T {folding sink boost leg, 10 uA} 560 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 600 0 0 {name=l77 lab=ibias_p}
C {devices/lab_pin.sym} 540 600 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 540 570 0 1 {name=l79 lab=fold_r}
C {devices/lab_pin.sym} 540 630 0 1 {name=l80 lab=boost_switch_r}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 600 0 0 {name=MSBR l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {boost sink switch} 980 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 600 0 0 {name=l81 lab=boost_h}
C {devices/lab_pin.sym} 960 600 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 960 570 0 1 {name=l83 lab=boost_switch_r}
C {devices/lab_pin.sym} 960 630 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 600 0 0 {name=MSSR l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {adaptive sink, adds the sense current} 1400 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l85 lab=sense}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l87 lab=fold_r}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 600 0 0 {name=MCNL l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, fold at 0.27 V} 1820 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 600 0 0 {name=l89 lab=bias_cn}
C {devices/lab_pin.sym} 1800 600 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l91 lab=mirror}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l92 lab=fold_l}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MCNR l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, fold at 0.27 V} 2240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l93 lab=bias_cn}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l95 lab=gate}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l96 lab=fold_r}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=MCPL l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode} 140 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 800 0 0 {name=l97 lab=bias_cp}
C {devices/lab_pin.sym} 120 800 0 1 {name=l98 lab=vin}
C {devices/lab_pin.sym} 120 770 0 1 {name=l99 lab=top_l}
C {devices/lab_pin.sym} 120 830 0 1 {name=l100 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MCPR l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode} 560 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 800 0 0 {name=l101 lab=bias_cp}
C {devices/lab_pin.sym} 540 800 0 1 {name=l102 lab=vin}
C {devices/lab_pin.sym} 540 770 0 1 {name=l103 lab=top_r}
C {devices/lab_pin.sym} 540 830 0 1 {name=l104 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 800 0 0 {name=MTPL l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top mirror, VSD 0.2 V, low gm} 980 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 800 0 0 {name=l105 lab=mirror}
C {devices/lab_pin.sym} 960 800 0 1 {name=l106 lab=vin}
C {devices/lab_pin.sym} 960 770 0 1 {name=l107 lab=vin}
C {devices/lab_pin.sym} 960 830 0 1 {name=l108 lab=top_l}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 800 0 0 {name=MTPR l=4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top mirror, VSD 0.2 V, low gm} 1400 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l109 lab=mirror}
C {devices/lab_pin.sym} 1380 800 0 1 {name=l110 lab=vin}
C {devices/lab_pin.sym} 1380 770 0 1 {name=l111 lab=vin}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l112 lab=top_r}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 800 0 0 {name=MBCN l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {NMOS cascode bias, 0.17 uA} 1820 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 800 0 0 {name=l113 lab=ibias_n}
C {devices/lab_pin.sym} 1800 800 0 1 {name=l114 lab=vin}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l115 lab=vin}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l116 lab=bias_cn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 800 0 0 {name=MDCN l=18u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode bias diode} 2240 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l117 lab=bias_cn}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l119 lab=bias_cn}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MBCP l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PMOS cascode bias, 0.17 uA} 140 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l121 lab=ibias_p}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 120 970 0 1 {name=l123 lab=bias_cp}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=MDCP l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode bias diode} 560 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l125 lab=bias_cp}
C {devices/lab_pin.sym} 540 1000 0 1 {name=l126 lab=vin}
C {devices/lab_pin.sym} 540 970 0 1 {name=l127 lab=vin}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l128 lab=bias_cp}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1000 0 0 {name=MSD l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense diode, 0.81 V at 10 uA ss cold} 980 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l129 lab=sense}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 960 970 0 1 {name=l131 lab=sense}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1000 0 0 {name=MSN l=4u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sense copy for the tail} 1400 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l133 lab=sense}
C {devices/lab_pin.sym} 1380 1000 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1380 970 0 1 {name=l135 lab=sense_p}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1000 0 0 {name=MSP l=2u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sense diode for the tail} 1820 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l137 lab=sense_p}
C {devices/lab_pin.sym} 1800 1000 0 1 {name=l138 lab=vin}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l139 lab=vin}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l140 lab=sense_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1000 0 0 {name=MPU l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {start-up gate pull-up} 2240 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l141 lab=pullup_g}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l142 lab=vin}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l143 lab=vin}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l144 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MRT l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {release, tail replica, 1 uA} 140 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l145 lab=ibias_n}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l146 lab=vin}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l147 lab=vin}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l148 lab=release_s}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=MRI l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {release, input replica at ref, dense so it starves first} 560 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l149 lab=ref}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l150 lab=release_s}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l151 lab=release_s}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l152 lab=pullup_g}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1200 0 0 {name=MRK l=10u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {release keeper, 0.67 uA against the 1 uA replica} 980 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l153 lab=ibias_p}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l155 lab=pullup_g}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1200 0 0 {name=MHP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up state, inverted} 1400 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l157 lab=pullup_g}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l158 lab=vin}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l159 lab=vin}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l160 lab=pullup_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1200 0 0 {name=MHN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up state, inverted} 1820 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l161 lab=pullup_g}
C {devices/lab_pin.sym} 1800 1200 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l163 lab=pullup_n}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1200 0 0 {name=MHK l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {release hysteresis, 0.17 uA more keeper} 2240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l165 lab=ibias_p}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l167 lab=pullup_g}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l168 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1400 0 0 {name=MHS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis leg on while the pull-up is on} 140 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l169 lab=pullup_n}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l171 lab=hold}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=MKS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-up keeper while bias is off} 560 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l173 lab=bias_absent}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l175 lab=pullup_g}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1400 0 0 {name=MAP l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias-off detector, 20 nA} 980 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l177 lab=ibias_p}
C {devices/lab_pin.sym} 960 1400 0 1 {name=l178 lab=vin}
C {devices/lab_pin.sym} 960 1370 0 1 {name=l179 lab=vin}
C {devices/lab_pin.sym} 960 1430 0 1 {name=l180 lab=bias_absent}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1400 0 0 {name=MAN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias-off detector} 1400 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l181 lab=ibias_p}
C {devices/lab_pin.sym} 1380 1400 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1380 1370 0 1 {name=l183 lab=bias_absent}
C {devices/lab_pin.sym} 1380 1430 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1400 0 0 {name=MOT l=2u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {over-voltage comparator tail, 1 uA} 1820 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 1400 0 0 {name=l185 lab=ibias_n}
C {devices/lab_pin.sym} 1800 1400 0 1 {name=l186 lab=vin}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l187 lab=vin}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l188 lab=over_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1400 0 0 {name=MOA l=2u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator fb input, 9 to 8 trips 10 mV above ref} 2240 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1400 0 0 {name=l189 lab=fb}
C {devices/lab_pin.sym} 2220 1400 0 1 {name=l190 lab=over_tail}
C {devices/lab_pin.sym} 2220 1370 0 1 {name=l191 lab=over_tail}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l192 lab=over_a}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1600 0 0 {name=MOB l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator ref input} 140 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l193 lab=ref}
C {devices/lab_pin.sym} 120 1600 0 1 {name=l194 lab=over_tail}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l195 lab=over_tail}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l196 lab=over_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=MODA l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {comparator load diode, long so its mismatch is divided by 4} 560 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l197 lab=over_a}
C {devices/lab_pin.sym} 540 1600 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l199 lab=over_a}
C {devices/lab_pin.sym} 540 1630 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1600 0 0 {name=MOCA l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cross-coupled load} 980 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l201 lab=over_b}
C {devices/lab_pin.sym} 960 1600 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 960 1570 0 1 {name=l203 lab=over_a}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1600 0 0 {name=MODB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {comparator load diode, long so its mismatch is divided by 4} 1400 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1340 1600 0 0 {name=l205 lab=over_b}
C {devices/lab_pin.sym} 1380 1600 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1380 1570 0 1 {name=l207 lab=over_b}
C {devices/lab_pin.sym} 1380 1630 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1600 0 0 {name=MOCB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cross-coupled load} 1820 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 1600 0 0 {name=l209 lab=over_a}
C {devices/lab_pin.sym} 1800 1600 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l211 lab=over_b}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1600 0 0 {name=MOX l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {turns the over-voltage pull-up on, 5 uA} 2240 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l213 lab=over_b}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2220 1570 0 1 {name=l215 lab=over_g}
C {devices/lab_pin.sym} 2220 1630 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1800 0 0 {name=MOK l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the over-voltage pull-up off, 0.33 uA} 140 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1800 0 0 {name=l217 lab=ibias_n}
C {devices/lab_pin.sym} 120 1800 0 1 {name=l218 lab=vin}
C {devices/lab_pin.sym} 120 1770 0 1 {name=l219 lab=vin}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l220 lab=over_g}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1800 0 0 {name=MOP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {over-voltage pull-up, a few hundred uA} 560 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l221 lab=over_g}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l222 lab=vin}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l223 lab=vin}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l224 lab=gate}
C {sg13g2_pr/cap_cpara.sym} 100 2100 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
T {gate wire} 130 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 2070 0 0 {name=l225 lab=gate}
C {devices/lab_pin.sym} 100 2130 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2100 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {fb wire} 550 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 2070 0 0 {name=l227 lab=fb}
C {devices/lab_pin.sym} 520 2130 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 2100 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {fold wire} 970 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 2070 0 0 {name=l229 lab=fold_l}
C {devices/lab_pin.sym} 940 2130 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2100 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
T {fold wire} 1390 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 2070 0 0 {name=l231 lab=fold_r}
C {devices/lab_pin.sym} 1360 2130 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 2100 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
T {tail wire} 1810 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 2070 0 0 {name=l233 lab=tail}
C {devices/lab_pin.sym} 1780 2130 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 2100 0 0 {name=C6 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {slows the release on a rising input} 2230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 2070 0 0 {name=l235 lab=pullup_g}
C {devices/lab_pin.sym} 2200 2130 0 0 {name=l236 lab=vss}
