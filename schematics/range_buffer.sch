v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {range_buffer.sch  RANGE to slow, ordered range_h and range_l} 0 -400 0 0 0.5 0.5 {}
T {Typed out by range_buffer.py beside this file. Edit the script, not this schematic.} 0 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=range}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=range_h}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=range_l}
T {input} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=range}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vin}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=range_bar}
T {MP1  2u / 0.45u\ninput, threshold near mid-rail} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=range}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=range_bar}
C {devices/lab_pin.sym} 20 180 0 1 {name=l8 lab=vss}
T {MN1  1u / 0.45u} 90 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=range_bar}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=vin}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=vin}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=range_buf}
T {MP2  2u / 0.45u} 490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l13 lab=range_bar}
C {devices/lab_pin.sym} 420 150 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 420 120 0 1 {name=l15 lab=range_buf}
C {devices/lab_pin.sym} 420 180 0 1 {name=l16 lab=vss}
T {MN2  1u / 0.45u} 490 120 0 0 0.2 0.2 {}
T {output level sensors} 760 -150 0 0 0.3 0.3 {}
T {Sense each output with a threshold near vin minus a PMOS threshold, so the other output\nmoves only once the segment pull-ups are off (rising) or the p switches are open (falling).} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=range_h}
C {devices/lab_pin.sym} 820 0 0 1 {name=l18 lab=vin}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l19 lab=vin}
C {devices/lab_pin.sym} 820 30 0 1 {name=l20 lab=h_set_n}
T {MP3  4u / 0.45u\nhigh threshold, weak n} 890 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN3 l=20u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=l21 lab=range_h}
C {devices/lab_pin.sym} 820 150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 820 120 0 1 {name=l23 lab=h_set_n}
C {devices/lab_pin.sym} 820 180 0 1 {name=l24 lab=vss}
T {MN3  0.45u / 20u} 890 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=h_set_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l26 lab=vin}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 lab=vin}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l28 lab=h_set}
T {MP4  2u / 0.45u} 1290 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l29 lab=h_set_n}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l31 lab=h_set}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l32 lab=vss}
T {MN4  1u / 0.45u} 1290 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 lab=range_l}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l34 lab=vin}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l35 lab=vin}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l36 lab=l_set_n}
T {MP5  4u / 0.45u\nhigh threshold, weak n} 1690 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=MN5 l=20u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l37 lab=range_l}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l39 lab=l_set_n}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l40 lab=vss}
T {MN5  0.45u / 20u} 1690 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l41 lab=l_set_n}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l42 lab=vin}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l43 lab=vin}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l44 lab=l_set}
T {MP6  2u / 0.45u} 2090 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l45 lab=l_set_n}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l47 lab=l_set}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l48 lab=vss}
T {MN6  1u / 0.45u} 2090 120 0 0 0.2 0.2 {}
T {slow output gates, long channels set the edges} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP7 l=15u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=range_bar}
C {devices/lab_pin.sym} 20 400 0 1 {name=l50 lab=vin}
C {devices/lab_pin.sym} 20 370 0 1 {name=l51 lab=vin}
C {devices/lab_pin.sym} 20 430 0 1 {name=l52 lab=range_h}
T {MP7  0.45u / 15u\nrange_h, falls after range_l is up} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MP8 l=15u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l53 lab=l_set}
C {devices/lab_pin.sym} 320 400 0 1 {name=l54 lab=vin}
C {devices/lab_pin.sym} 320 370 0 1 {name=l55 lab=vin}
C {devices/lab_pin.sym} 320 430 0 1 {name=l56 lab=range_h}
T {MP8  0.45u / 15u} 390 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN7 l=22u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 550 0 0 {name=l57 lab=range_bar}
C {devices/lab_pin.sym} 20 550 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l59 lab=range_h}
C {devices/lab_pin.sym} 20 580 0 1 {name=l60 lab=stack_h}
T {MN7  0.45u / 22u} 90 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN8 l=22u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l61 lab=l_set}
C {devices/lab_pin.sym} 20 700 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 670 0 1 {name=l63 lab=stack_h}
C {devices/lab_pin.sym} 20 730 0 1 {name=l64 lab=vss}
T {MN8  0.45u / 22u} 90 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MP9 l=15u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l65 lab=range_buf}
C {devices/lab_pin.sym} 820 400 0 1 {name=l66 lab=vin}
C {devices/lab_pin.sym} 820 370 0 1 {name=l67 lab=vin}
C {devices/lab_pin.sym} 820 430 0 1 {name=l68 lab=range_l}
T {MP9  0.45u / 15u\nrange_l, falls after range_h is up} 890 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MP10 l=15u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l69 lab=h_set}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l70 lab=vin}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l71 lab=vin}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l72 lab=range_l}
T {MP10  0.45u / 15u} 1190 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 550 0 0 {name=MN9 l=22u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 550 0 0 {name=l73 lab=range_buf}
C {devices/lab_pin.sym} 820 550 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 820 520 0 1 {name=l75 lab=range_l}
C {devices/lab_pin.sym} 820 580 0 1 {name=l76 lab=stack_l}
T {MN9  0.45u / 22u} 890 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MN10 l=22u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 700 0 0 {name=l77 lab=h_set}
C {devices/lab_pin.sym} 820 700 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 820 670 0 1 {name=l79 lab=stack_l}
C {devices/lab_pin.sym} 820 730 0 1 {name=l80 lab=vss}
T {MN10  0.45u / 22u} 890 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 550 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l81 lab=range_h}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 550 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l83 lab=range_l}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l84 lab=vss}
T {output runs to the amplifier} 1660 470 0 0 0.2 0.2 {}
