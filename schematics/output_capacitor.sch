v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_capacitor.sch  100 pF of MIM on the output} 0 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
T {C2} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=64.5e-6 l=64.5e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 lab=vss}
T {16 units of 6.25 pF, 100 pF} 40 -170 0 0 0.2 0.2 {}
T {top plates on vout} 40 -150 0 0 0.2 0.2 {}
T {wire load} 240 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 240 -150 0 0 {name=C2 model=cparasitic C=300f spiceprefix=X}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l3 lab=vout}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l4 lab=vss}
T {output bus across the array, 600 um} 280 -160 0 0 0.2 0.2 {}
