v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} 0 -300 0 0 0.3 0.3 {}
T {bias_reference.sch  PTAT beta multiplier, 1 uA out} 0 -270 0 0 0.4 0.4 {}
T {==================================================} 0 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=ibias_n}
C {devices/iopin.sym} -300 -40 0 0 {name=p4 lab=ibias_p}

T {Core mirror} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA into ngate} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=pgate}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ngate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vin}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror diode, long for line} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=pgate}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=vin}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vin}

T {Core pair and resistor} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit side, moderate inversion} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=ngate}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=ngate}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M4 l=4u w=256u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 units, weak inversion} 340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 300 0 0 {name=l13 lab=ngate}
C {devices/lab_pin.sym} 320 270 0 1 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 lab=rtop}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 320 500 0 0 {name=R1 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 530 0 1 {name=l50 lab=r1}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R2 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 570 0 1 {name=l51 lab=r1}
C {devices/lab_pin.sym} 320 630 0 1 {name=l52 lab=r2}
C {sg13g2_pr/rppd.sym} 320 700 0 0 {name=R3 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l53 lab=r2}
C {devices/lab_pin.sym} 320 730 0 1 {name=l54 lab=r3}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=R4 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 770 0 1 {name=l55 lab=r3}
T {67 kohm, 65 mV across} 360 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 470 0 1 {name=l17 lab=rtop}
C {devices/lab_pin.sym} 320 830 0 1 {name=l18 lab=vss}

T {Output legs} 600 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M5 l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources 1 uA, copy of M2} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=pgate}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l20 lab=vin}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 lab=ibias_p}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M6 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks 1 uA, copy of M3} 640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 300 0 0 {name=l23 lab=ngate}
C {devices/lab_pin.sym} 620 270 0 1 {name=l24 lab=ibias_n}
C {devices/lab_pin.sym} 620 330 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l26 lab=vss}

T {Start-up} 900 -150 0 0 0.3 0.3 {}
T {M7 stays on at every supply. Gating it by ngate let stale charge on ngate after a short dip hold start-up off until 1.55 V at slow_cold.} 900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M7 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, 80 nA running} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 0 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l28 lab=vin}
C {devices/lab_pin.sym} 920 30 0 1 {name=l29 lab=startup}
C {devices/lab_pin.sym} 920 0 0 1 {name=l30 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quarter of M3, holds startup low} 940 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 300 0 0 {name=l31 lab=ngate}
C {devices/lab_pin.sym} 920 270 0 1 {name=l32 lab=startup}
C {devices/lab_pin.sym} 920 330 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls pgate down while core is off} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=startup}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l36 lab=pgate}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l38 lab=vss}
