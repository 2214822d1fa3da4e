v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -300 -480 0 0 0.3 0.3 {}
T {miller_network.sch  Miller capacitor with nulling resistor} -300 -450 0 0 0.4 0.4 {}
T {==================================================} -300 -410 0 0 0.3 0.3 {}
C {devices/iopin.sym} 960 -80 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -420 20 0 1 {name=p2 lab=gate}
C {devices/iopin.sym} -420 100 0 1 {name=p3 lab=vss}
T {Rz bodies on vss, the substrate tie beside the strips} -360 80 0 0 0.2 0.2 {}
T {Cc, 12 x 1.17 pF, 14 pF} 0 -320 0 0 0.25 0.25 {}
T {27.86 um units: the kit's Magic generator stops at 30 um, and 12 units keep 14 pF within 0.1 %.} 0 -290 0 0 0.2 0.2 {}
T {Bottom plates face vout, so their substrate capacitance lands on the low-impedance output.} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 0 -180 0 -220 {lab=mid}
N 0 -120 0 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 80 -150 0 0 {name=C2 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 80 -180 80 -220 {lab=mid}
N 80 -120 80 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 160 -150 0 0 {name=C3 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 160 -180 160 -220 {lab=mid}
N 160 -120 160 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 240 -150 0 0 {name=C4 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 240 -180 240 -220 {lab=mid}
N 240 -120 240 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 320 -150 0 0 {name=C5 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 320 -180 320 -220 {lab=mid}
N 320 -120 320 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C6 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 400 -180 400 -220 {lab=mid}
N 400 -120 400 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 480 -150 0 0 {name=C7 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 480 -180 480 -220 {lab=mid}
N 480 -120 480 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 560 -150 0 0 {name=C8 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 560 -180 560 -220 {lab=mid}
N 560 -120 560 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 640 -150 0 0 {name=C9 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 640 -180 640 -220 {lab=mid}
N 640 -120 640 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 720 -150 0 0 {name=C10 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 720 -180 720 -220 {lab=mid}
N 720 -120 720 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=C11 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 800 -180 800 -220 {lab=mid}
N 800 -120 800 -80 {lab=vout}
C {sg13g2_pr/cap_cmim.sym} 880 -150 0 0 {name=C12 model=cap_cmim w=27.86e-6 l=27.86e-6 m=1 spiceprefix=X}
N 880 -180 880 -220 {lab=mid}
N 880 -120 880 -80 {lab=vout}
N -200 -220 880 -220 {lab=mid}
N 0 -80 960 -80 {lab=vout}
T {UGF beta gm1 / 2 pi Cc, 0.57 MHz at 100 uS} 400 -40 0 0 0.2 0.2 {}
T {Rz, two straight 100 um rsil pieces} -360 -380 0 0 0.25 0.25 {}
T {2.78 kohm, zero near 6 MHz, above 1/gm2} -360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -200 -150 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -200 -180 -200 -220 {lab=mid}
C {sg13g2_pr/rsil.sym} -200 -10 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N -200 -120 -200 -40 {lab=rz_mid}
N -200 20 -420 20 {lab=gate}
T {The rsil bodies are tied to vout because the block has no ground pin.} -360 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} -200 -80 0 1 {name=l2 lab=rz_mid}
