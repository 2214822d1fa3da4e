v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass_device.sch  segmented sg13_hv PMOS pass device} 0 -700 0 0 0.5 0.5 {}
T {Typed out by pass_device.py beside this file. Edit the script, not this schematic.} 0 -650 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=sense}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=range_h}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=range_l}
T {segment 0} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=vin}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=vout}
T {MP0  250u / 0.45u  ng=50\npass segment, 5 um fingers} 90 -30 0 0 0.2 0.2 {}
T {always on} -40 120 0 0 0.25 0.25 {}
T {segment 1} 660 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP1 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 lab=segment1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l6 lab=vin}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=vin}
C {devices/lab_pin.sym} 720 30 0 1 {name=l8 lab=vout}
T {MP1  250u / 0.45u  ng=50\npass segment, high range only} 790 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 250 0 0 {name=l9 lab=range_h}
C {devices/lab_pin.sym} 720 250 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 720 220 0 1 {name=l11 lab=gate}
C {devices/lab_pin.sym} 720 280 0 1 {name=l12 lab=segment1}
T {MN1  10u / 0.45u  ng=2\ngate switch, n half} 790 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 450 0 0 {name=MS1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 450 0 0 {name=l13 lab=range_l}
C {devices/lab_pin.sym} 720 450 0 1 {name=l14 lab=segment1}
C {devices/lab_pin.sym} 720 420 0 1 {name=l15 lab=segment1}
C {devices/lab_pin.sym} 720 480 0 1 {name=l16 lab=gate}
T {MS1  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 790 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 650 0 0 {name=MU1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 650 0 0 {name=l17 lab=range_h}
C {devices/lab_pin.sym} 720 650 0 1 {name=l18 lab=vin}
C {devices/lab_pin.sym} 720 620 0 1 {name=l19 lab=vin}
C {devices/lab_pin.sym} 720 680 0 1 {name=l20 lab=segment1}
T {MU1  1u / 2u  ng=1\nsegment off in low range} 790 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 250 0 0 {name=C1 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l21 lab=segment1}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l22 lab=vss}
T {segment gate wire} 1160 240 0 0 0.2 0.2 {}
T {segment 2} 1360 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP2 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 lab=segment2}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24 lab=vin}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l25 lab=vin}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l26 lab=vout}
T {MP2  250u / 0.45u  ng=50\npass segment, high range only} 1490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=MN2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l27 lab=range_h}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l29 lab=gate}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l30 lab=segment2}
T {MN2  10u / 0.45u  ng=2\ngate switch, n half} 1490 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 450 0 0 {name=MS2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l31 lab=range_l}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l32 lab=segment2}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l33 lab=segment2}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l34 lab=gate}
T {MS2  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 1490 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 650 0 0 {name=MU2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l35 lab=range_h}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l36 lab=vin}
C {devices/lab_pin.sym} 1420 620 0 1 {name=l37 lab=vin}
C {devices/lab_pin.sym} 1420 680 0 1 {name=l38 lab=segment2}
T {MU2  1u / 2u  ng=1\nsegment off in low range} 1490 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 250 0 0 {name=C2 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l39 lab=segment2}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l40 lab=vss}
T {segment gate wire} 1860 240 0 0 0.2 0.2 {}
T {segment 3} 2060 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP3 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l41 lab=segment3}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l42 lab=vin}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l43 lab=vin}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l44 lab=vout}
T {MP3  250u / 0.45u  ng=50\npass segment, high range only} 2190 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=MN3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l45 lab=range_h}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l47 lab=gate}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l48 lab=segment3}
T {MN3  10u / 0.45u  ng=2\ngate switch, n half} 2190 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 450 0 0 {name=MS3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l49 lab=range_l}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l50 lab=segment3}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l51 lab=segment3}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l52 lab=gate}
T {MS3  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 2190 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 650 0 0 {name=MU3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 650 0 0 {name=l53 lab=range_h}
C {devices/lab_pin.sym} 2120 650 0 1 {name=l54 lab=vin}
C {devices/lab_pin.sym} 2120 620 0 1 {name=l55 lab=vin}
C {devices/lab_pin.sym} 2120 680 0 1 {name=l56 lab=segment3}
T {MU3  1u / 2u  ng=1\nsegment off in low range} 2190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 250 0 0 {name=C3 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l57 lab=segment3}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l58 lab=vss}
T {segment gate wire} 2560 240 0 0 0.2 0.2 {}
T {segment 4} 2760 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP4 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l59 lab=segment4}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l60 lab=vin}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l61 lab=vin}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l62 lab=vout}
T {MP4  250u / 0.45u  ng=50\npass segment, high range only} 2890 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 250 0 0 {name=MN4 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l63 lab=range_h}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l65 lab=gate}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l66 lab=segment4}
T {MN4  10u / 0.45u  ng=2\ngate switch, n half} 2890 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 450 0 0 {name=MS4 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 450 0 0 {name=l67 lab=range_l}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l68 lab=segment4}
C {devices/lab_pin.sym} 2820 420 0 1 {name=l69 lab=segment4}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l70 lab=gate}
T {MS4  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 2890 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 650 0 0 {name=MU4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l71 lab=range_h}
C {devices/lab_pin.sym} 2820 650 0 1 {name=l72 lab=vin}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l73 lab=vin}
C {devices/lab_pin.sym} 2820 680 0 1 {name=l74 lab=segment4}
T {MU4  1u / 2u  ng=1\nsegment off in low range} 2890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3220 250 0 0 {name=C4 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l75 lab=segment4}
C {devices/lab_pin.sym} 3220 280 0 1 {name=l76 lab=vss}
T {segment gate wire} 3260 240 0 0 0.2 0.2 {}
T {segment 5} 3460 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MP5 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l77 lab=segment5}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l78 lab=vin}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l79 lab=vin}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l80 lab=vout}
T {MP5  250u / 0.45u  ng=50\npass segment, high range only} 3590 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 250 0 0 {name=MN5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l81 lab=range_h}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l83 lab=gate}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l84 lab=segment5}
T {MN5  10u / 0.45u  ng=2\ngate switch, n half} 3590 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 450 0 0 {name=MS5 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l85 lab=range_l}
C {devices/lab_pin.sym} 3520 450 0 1 {name=l86 lab=segment5}
C {devices/lab_pin.sym} 3520 420 0 1 {name=l87 lab=segment5}
C {devices/lab_pin.sym} 3520 480 0 1 {name=l88 lab=gate}
T {MS5  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 3590 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 650 0 0 {name=MU5 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 650 0 0 {name=l89 lab=range_h}
C {devices/lab_pin.sym} 3520 650 0 1 {name=l90 lab=vin}
C {devices/lab_pin.sym} 3520 620 0 1 {name=l91 lab=vin}
C {devices/lab_pin.sym} 3520 680 0 1 {name=l92 lab=segment5}
T {MU5  1u / 2u  ng=1\nsegment off in low range} 3590 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3920 250 0 0 {name=C5 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 3920 220 0 1 {name=l93 lab=segment5}
C {devices/lab_pin.sym} 3920 280 0 1 {name=l94 lab=vss}
T {segment gate wire} 3960 240 0 0 0.2 0.2 {}
T {segment 6} 4160 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MP6 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l95 lab=segment6}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l96 lab=vin}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l97 lab=vin}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l98 lab=vout}
T {MP6  250u / 0.45u  ng=50\npass segment, high range only} 4290 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 250 0 0 {name=MN6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l99 lab=range_h}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 4220 220 0 1 {name=l101 lab=gate}
C {devices/lab_pin.sym} 4220 280 0 1 {name=l102 lab=segment6}
T {MN6  10u / 0.45u  ng=2\ngate switch, n half} 4290 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 450 0 0 {name=MS6 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 450 0 0 {name=l103 lab=range_l}
C {devices/lab_pin.sym} 4220 450 0 1 {name=l104 lab=segment6}
C {devices/lab_pin.sym} 4220 420 0 1 {name=l105 lab=segment6}
C {devices/lab_pin.sym} 4220 480 0 1 {name=l106 lab=gate}
T {MS6  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 4290 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 650 0 0 {name=MU6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 650 0 0 {name=l107 lab=range_h}
C {devices/lab_pin.sym} 4220 650 0 1 {name=l108 lab=vin}
C {devices/lab_pin.sym} 4220 620 0 1 {name=l109 lab=vin}
C {devices/lab_pin.sym} 4220 680 0 1 {name=l110 lab=segment6}
T {MU6  1u / 2u  ng=1\nsegment off in low range} 4290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4620 250 0 0 {name=C6 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 4620 220 0 1 {name=l111 lab=segment6}
C {devices/lab_pin.sym} 4620 280 0 1 {name=l112 lab=vss}
T {segment gate wire} 4660 240 0 0 0.2 0.2 {}
T {segment 7} 4860 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=MP7 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l113 lab=segment7}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l114 lab=vin}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l115 lab=vin}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l116 lab=vout}
T {MP7  250u / 0.45u  ng=50\npass segment, high range only} 4990 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 250 0 0 {name=MN7 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 250 0 0 {name=l117 lab=range_h}
C {devices/lab_pin.sym} 4920 250 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 4920 220 0 1 {name=l119 lab=gate}
C {devices/lab_pin.sym} 4920 280 0 1 {name=l120 lab=segment7}
T {MN7  10u / 0.45u  ng=2\ngate switch, n half} 4990 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 450 0 0 {name=MS7 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 450 0 0 {name=l121 lab=range_l}
C {devices/lab_pin.sym} 4920 450 0 1 {name=l122 lab=segment7}
C {devices/lab_pin.sym} 4920 420 0 1 {name=l123 lab=segment7}
C {devices/lab_pin.sym} 4920 480 0 1 {name=l124 lab=gate}
T {MS7  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 4990 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 650 0 0 {name=MU7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 650 0 0 {name=l125 lab=range_h}
C {devices/lab_pin.sym} 4920 650 0 1 {name=l126 lab=vin}
C {devices/lab_pin.sym} 4920 620 0 1 {name=l127 lab=vin}
C {devices/lab_pin.sym} 4920 680 0 1 {name=l128 lab=segment7}
T {MU7  1u / 2u  ng=1\nsegment off in low range} 4990 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5320 250 0 0 {name=C7 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 5320 220 0 1 {name=l129 lab=segment7}
C {devices/lab_pin.sym} 5320 280 0 1 {name=l130 lab=vss}
T {segment gate wire} 5360 240 0 0 0.2 0.2 {}
T {segment 8} 5560 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 0 0 0 {name=MP8 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l131 lab=segment8}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l132 lab=vin}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l133 lab=vin}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l134 lab=vout}
T {MP8  250u / 0.45u  ng=50\npass segment, high range only} 5690 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 250 0 0 {name=MN8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 250 0 0 {name=l135 lab=range_h}
C {devices/lab_pin.sym} 5620 250 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 5620 220 0 1 {name=l137 lab=gate}
C {devices/lab_pin.sym} 5620 280 0 1 {name=l138 lab=segment8}
T {MN8  10u / 0.45u  ng=2\ngate switch, n half} 5690 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 450 0 0 {name=MS8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 450 0 0 {name=l139 lab=range_l}
C {devices/lab_pin.sym} 5620 450 0 1 {name=l140 lab=segment8}
C {devices/lab_pin.sym} 5620 420 0 1 {name=l141 lab=segment8}
C {devices/lab_pin.sym} 5620 480 0 1 {name=l142 lab=gate}
T {MS8  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 5690 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 650 0 0 {name=MU8 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 650 0 0 {name=l143 lab=range_h}
C {devices/lab_pin.sym} 5620 650 0 1 {name=l144 lab=vin}
C {devices/lab_pin.sym} 5620 620 0 1 {name=l145 lab=vin}
C {devices/lab_pin.sym} 5620 680 0 1 {name=l146 lab=segment8}
T {MU8  1u / 2u  ng=1\nsegment off in low range} 5690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6020 250 0 0 {name=C8 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 6020 220 0 1 {name=l147 lab=segment8}
C {devices/lab_pin.sym} 6020 280 0 1 {name=l148 lab=vss}
T {segment gate wire} 6060 240 0 0 0.2 0.2 {}
T {segment 9} 6260 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 0 0 0 {name=MP9 l=0.45u w=250u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l149 lab=segment9}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l150 lab=vin}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l151 lab=vin}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l152 lab=vout}
T {MP9  250u / 0.45u  ng=50\npass segment, high range only} 6390 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 250 0 0 {name=MN9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 250 0 0 {name=l153 lab=range_h}
C {devices/lab_pin.sym} 6320 250 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 6320 220 0 1 {name=l155 lab=gate}
C {devices/lab_pin.sym} 6320 280 0 1 {name=l156 lab=segment9}
T {MN9  10u / 0.45u  ng=2\ngate switch, n half} 6390 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 450 0 0 {name=MS9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 450 0 0 {name=l157 lab=range_l}
C {devices/lab_pin.sym} 6320 450 0 1 {name=l158 lab=segment9}
C {devices/lab_pin.sym} 6320 420 0 1 {name=l159 lab=segment9}
C {devices/lab_pin.sym} 6320 480 0 1 {name=l160 lab=gate}
T {MS9  10u / 0.45u  ng=2\ngate switch, p half\nown n-well on segment gate} 6390 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 650 0 0 {name=MU9 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6280 650 0 0 {name=l161 lab=range_h}
C {devices/lab_pin.sym} 6320 650 0 1 {name=l162 lab=vin}
C {devices/lab_pin.sym} 6320 620 0 1 {name=l163 lab=vin}
C {devices/lab_pin.sym} 6320 680 0 1 {name=l164 lab=segment9}
T {MU9  1u / 2u  ng=1\nsegment off in low range} 6390 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6720 250 0 0 {name=C9 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 6720 220 0 1 {name=l165 lab=segment9}
C {devices/lab_pin.sym} 6720 280 0 1 {name=l166 lab=vss}
T {segment gate wire} 6760 240 0 0 0.2 0.2 {}
T {sense replica, 1/1000 in high range, 1/100 in low range} -40 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MR l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 950 0 0 {name=l167 lab=gate}
C {devices/lab_pin.sym} 20 950 0 1 {name=l168 lab=vin}
C {devices/lab_pin.sym} 20 920 0 1 {name=l169 lab=vin}
C {devices/lab_pin.sym} 20 980 0 1 {name=l170 lab=sense}
T {MR  2.5u / 0.45u  ng=1\nreplica, sources sense current} 90 920 0 0 0.2 0.2 {}
T {minimum-load bleed, high range} 660 800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 700 950 0 0 {name=R1 w=0.5u l=63u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 920 0 1 {name=l171 lab=vout}
C {devices/lab_pin.sym} 700 980 0 1 {name=l172 lab=bleed}
T {R1  0.5u / 63u  rppd\n36 uA at 1.2 V, typical} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1150 0 0 {name=MB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l173 lab=range_h}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 720 1120 0 1 {name=l175 lab=bleed}
C {devices/lab_pin.sym} 720 1180 0 1 {name=l176 lab=vss}
T {MB  2u / 0.45u  ng=1\nbleed switch, drops 50 mV} 790 1120 0 0 0.2 0.2 {}
T {wire loads} 1360 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 950 0 0 {name=CG model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 1400 920 0 1 {name=l177 lab=gate}
C {devices/lab_pin.sym} 1400 980 0 1 {name=l178 lab=vss}
T {gate net, 600 um along the device} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=CO model=cparasitic C=300f spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=l179 lab=vout}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l180 lab=vss}
T {vout bus} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 950 0 0 {name=CH model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l181 lab=range_h}
C {devices/lab_pin.sym} 2100 980 0 1 {name=l182 lab=vss}
T {range_h along the switches} 2140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1100 0 0 {name=CL model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l183 lab=range_l}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l184 lab=vss}
T {range_l along the switches} 2140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 950 0 0 {name=CS model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2800 920 0 1 {name=l185 lab=sense}
C {devices/lab_pin.sym} 2800 980 0 1 {name=l186 lab=vss}
T {sense} 2840 940 0 0 0.2 0.2 {}
