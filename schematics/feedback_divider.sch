v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback_divider.sch  rppd divider, beta 0.5, with flat-beta capacitor} 0 -620 0 0 0.4 0.4 {}
T {Units are placed interleaved, D1 T1 B1 T2 B2 ... T8 B8 D2, so both strings see the same gradient.} 0 -580 0 0 0.2 0.2 {}
T {Each unit is 9.3 kohm (w 1 um, l 36 um). Two strings of eight give 150 kohm and 8 uA at 1.2 V.} 0 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -200 -480 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -200 -460 0 0 {name=p3 lab=vss}
T {upper string} 0 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=RT1 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -380 0 0 {name=lt1a lab=vout}
C {devices/lab_pin.sym} 0 -320 0 0 {name=lt1b lab=t1}
C {sg13g2_pr/rppd.sym} 100 -350 0 0 {name=RT2 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -380 0 0 {name=lt2a lab=t1}
C {devices/lab_pin.sym} 100 -320 0 0 {name=lt2b lab=t2}
C {sg13g2_pr/rppd.sym} 200 -350 0 0 {name=RT3 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -380 0 0 {name=lt3a lab=t2}
C {devices/lab_pin.sym} 200 -320 0 0 {name=lt3b lab=t3}
C {sg13g2_pr/rppd.sym} 300 -350 0 0 {name=RT4 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -380 0 0 {name=lt4a lab=t3}
C {devices/lab_pin.sym} 300 -320 0 0 {name=lt4b lab=t4}
C {sg13g2_pr/rppd.sym} 400 -350 0 0 {name=RT5 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -380 0 0 {name=lt5a lab=t4}
C {devices/lab_pin.sym} 400 -320 0 0 {name=lt5b lab=t5}
C {sg13g2_pr/rppd.sym} 500 -350 0 0 {name=RT6 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -380 0 0 {name=lt6a lab=t5}
C {devices/lab_pin.sym} 500 -320 0 0 {name=lt6b lab=t6}
C {sg13g2_pr/rppd.sym} 600 -350 0 0 {name=RT7 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -380 0 0 {name=lt7a lab=t6}
C {devices/lab_pin.sym} 600 -320 0 0 {name=lt7b lab=t7}
C {sg13g2_pr/rppd.sym} 700 -350 0 0 {name=RT8 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -380 0 0 {name=lt8a lab=t7}
C {devices/lab_pin.sym} 700 -320 0 0 {name=lt8b lab=fb}
T {lower string} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RB1 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -180 0 0 {name=lb1a lab=fb}
C {devices/lab_pin.sym} 0 -120 0 0 {name=lb1b lab=b1}
C {sg13g2_pr/rppd.sym} 100 -150 0 0 {name=RB2 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -180 0 0 {name=lb2a lab=b1}
C {devices/lab_pin.sym} 100 -120 0 0 {name=lb2b lab=b2}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=RB3 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=lb3a lab=b2}
C {devices/lab_pin.sym} 200 -120 0 0 {name=lb3b lab=b3}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RB4 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -180 0 0 {name=lb4a lab=b3}
C {devices/lab_pin.sym} 300 -120 0 0 {name=lb4b lab=b4}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RB5 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -180 0 0 {name=lb5a lab=b4}
C {devices/lab_pin.sym} 400 -120 0 0 {name=lb5b lab=b5}
C {sg13g2_pr/rppd.sym} 500 -150 0 0 {name=RB6 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=lb6a lab=b5}
C {devices/lab_pin.sym} 500 -120 0 0 {name=lb6b lab=b6}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=RB7 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -180 0 0 {name=lb7a lab=b6}
C {devices/lab_pin.sym} 600 -120 0 0 {name=lb7b lab=b7}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=RB8 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=lb8a lab=b7}
C {devices/lab_pin.sym} 700 -120 0 0 {name=lb8b lab=vss}
T {end dummies} 0 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=RD1 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 20 0 0 {name=ld1a lab=vss}
C {devices/lab_pin.sym} 0 80 0 0 {name=ld1b lab=vss}
C {sg13g2_pr/rppd.sym} 100 50 0 0 {name=RD2 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 20 0 0 {name=ld2a lab=vss}
C {devices/lab_pin.sym} 100 80 0 0 {name=ld2b lab=vss}
T {feed-forward capacitor} 300 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=CFF model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 0 {name=lc1 lab=fb}
C {devices/lab_pin.sym} 300 80 0 0 {name=lc2 lab=vout}
T {0.5 pF, matches the input pair gate capacitance at fb} 340 40 0 0 0.2 0.2 {}
T {wire load} 600 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 50 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 600 20 0 0 {name=lw1 lab=fb}
C {devices/lab_pin.sym} 600 80 0 0 {name=lw2 lab=vss}
T {fb route to the amplifier, 150 um} 640 40 0 0 0.2 0.2 {}
