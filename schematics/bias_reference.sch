v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -190 20 -160 {}
N 260 -190 260 -160 {}
N 20 -190 20 -240 {}
N 260 -190 260 -240 {}
N -20 -160 -20 -90 {}
N 220 -160 220 -90 {}
N 460 -160 460 -90 {}
N 20 200 20 230 {}
N -20 200 -20 110 {}
N 220 200 220 110 {}
N 460 200 460 110 {}
N 740 200 740 110 {}
N 20 -130 20 110 {}
N 260 -130 260 -90 {}
N 260 -90 260 170 {}
N 20 230 20 720 {}
N 260 590 260 720 {}
N 500 -190 500 -160 {}
N 500 -190 500 -240 {}
N 500 -130 620 -130 {}
N 500 200 500 230 {}
N 500 230 500 720 {}
N 500 170 620 170 {}
N 780 -190 780 -160 {}
N 780 -190 780 -240 {}
N 780 60 780 170 {}
N 780 200 780 230 {}
N 780 230 780 720 {}
N 1020 200 1020 230 {}
N 780 60 980 60 {}
N 980 60 980 200 {}
N 1020 170 1020 140 {}
N 1020 230 1020 720 {}
N 780 -240 1060 -240 {}
N 1020 720 1060 720 {}
N 260 -90 460 -90 {}
N -20 110 20 110 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
N 260 230 260 245 {}
N 260 245 260 260 {}
N 260 320 260 335 {}
N 260 335 260 350 {}
N 260 410 260 425 {}
N 260 425 260 440 {}
N 260 500 260 515 {}
N 260 515 260 530 {}
N 780 -130 780 0 {}
N 780 0 780 60 {}
N -20 -90 220 -90 {}
N 220 -90 260 -90 {}
N 460 110 740 110 {}
N -160 -240 20 -240 {}
N 20 -240 260 -240 {}
N 260 -240 500 -240 {}
N 500 -240 780 -240 {}
N 260 720 500 720 {}
N 500 720 780 720 {}
N 780 720 1020 720 {}
N 20 110 220 110 {}
N 220 110 460 110 {}
N -160 720 20 720 {}
N 20 720 260 720 {}
T {==================================================} -120 -420 0 0 0.3 0.3 {}
T {bias_reference.sch  PTAT beta multiplier, 1 uA out} -120 -390 0 0 0.4 0.4 {}
T {==================================================} -120 -350 0 0 0.3 0.3 {}
T {Core mirror} -120 -310 0 0 0.3 0.3 {}
T {1 uA into ngate} 30 -225 0 0 0.2 0.2 {}
T {diode, 8 um long for line} 270 -225 0 0 0.2 0.2 {}
T {Mirror devices interleave C A B B A C, 4 fingers each, on one diffusion.} -120 -290 0 0 0.2 0.2 {}
T {Core pair and resistor} -120 30 0 0 0.3 0.3 {}
T {unit, moderate inversion} 40 250 0 0 0.2 0.2 {}
T {8 units of M3, weak inversion} 280 130 0 0 0.2 0.2 {}
T {R1 to R4, 4 x 31.8 um rppd} 40 330 0 0 0.2 0.2 {}
T {67 kohm, 65 mV across} 40 350 0 0 0.2 0.2 {}
T {31.8 um keeps the series ends at} 40 380 0 0 0.2 0.2 {}
T {the single strip's 67 kohm.} 40 400 0 0 0.2 0.2 {}
T {Dummy strips at both sides are} 40 430 0 0 0.2 0.2 {}
T {drawn only in the layout.} 40 450 0 0 0.2 0.2 {}
T {Output legs} 460 -310 0 0 0.3 0.3 {}
T {sources 1 uA, copy of M2} 510 -225 0 0 0.2 0.2 {}
T {sinks 1 uA, copy of M3} 520 250 0 0 0.2 0.2 {}
T {Start-up} 720 -310 0 0 0.3 0.3 {}
T {M7 stays on at every supply. Gating it by ngate let stale charge} 720 -290 0 0 0.2 0.2 {}
T {on ngate after a short dip hold start-up off until 1.55 V at slow_cold.} 720 -270 0 0 0.2 0.2 {}
T {weak pull-up, 80 nA running} 790 -225 0 0 0.2 0.2 {}
T {quarter of M3, holds startup low} 800 250 0 0 0.2 0.2 {}
T {pulls pgate down while the core is off} 1040 250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -160 -240 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} -160 720 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 620 170 0 0 {name=p3 lab=ibias_n}
C {devices/iopin.sym} 620 -130 0 0 {name=p4 lab=ibias_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M1 l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -160 0 0 {name=M2 l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l4 lab=pgate}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=M4 l=4u w=256u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 140 0 1 {name=l8 lab=ngate}
C {devices/lab_pin.sym} 260 245 0 1 {name=l9 lab=rtop}
C {sg13g2_pr/rppd.sym} 260 290 0 0 {name=R1 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 335 0 1 {name=l11 lab=r1}
C {sg13g2_pr/rppd.sym} 260 380 0 0 {name=R2 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 425 0 1 {name=l13 lab=r2}
C {sg13g2_pr/rppd.sym} 260 470 0 0 {name=R3 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 515 0 1 {name=l15 lab=r3}
C {sg13g2_pr/rppd.sym} 260 560 0 0 {name=R4 w=0.5u l=31.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -160 0 0 {name=M5 l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=M6 l=4u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -160 0 0 {name=M7 l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=l23 lab=startup}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 200 0 0 {name=M8 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l26 lab=pgate}
