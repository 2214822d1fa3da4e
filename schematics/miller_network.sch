v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {miller_network.sch  Miller capacitor with nulling resistor} 0 -420 0 0 0.4 0.4 {}
T {Bottom plates face vout, so their substrate capacitance lands on the low-impedance output.} 0 -380 0 0 0.2 0.2 {}
T {The rsil body is tied to vout because the block has no ground pin. Its parasitic is about 20 fF.} 0 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -200 -280 0 0 {name=p2 lab=gate}
T {Cc, 4 x 3.5 pF} 0 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=48.3e-6 l=48.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 120 -150 0 0 {name=C2 model=cap_cmim w=48.3e-6 l=48.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l4 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 240 -150 0 0 {name=C3 model=cap_cmim w=48.3e-6 l=48.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l6 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 360 -150 0 0 {name=C4 model=cap_cmim w=48.3e-6 l=48.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l8 lab=vout}
T {UGF beta gm1 / 2 pi Cc, 0.57 MHz at 100 uS} 400 -160 0 0 0.2 0.2 {}
T {Rz} 0 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 40 0 0 {name=R1 w=0.5e-6 l=200e-6 model=rsil body=vout spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 10 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 0 70 0 0 {name=l10 lab=gate}
T {2.7 kohm, zero near 6 MHz, above 1/gm2} 40 30 0 0 0.2 0.2 {}
T {wire load} 200 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 40 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 10 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 200 70 0 0 {name=l12 lab=vout}
T {mid net, 100 um} 240 30 0 0 0.2 0.2 {}
