v {xschem version=3.4.6 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
L 4 -100 -60 -80 -60 {}
T {vin} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=req dir=inout}
L 4 -100 -20 -80 -20 {}
T {req} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=prev dir=inout}
L 4 -100 0 -80 0 {}
T {prev} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=next dir=inout}
L 4 -100 20 -80 20 {}
T {next} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pbias dir=inout}
L 4 -100 40 -80 40 {}
T {pbias} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=inout}
L 4 -100 60 -80 60 {}
T {nbias} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=done dir=inout}
L 4 80 -60 100 -60 {}
T {done} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=hold dir=inout}
L 4 80 -40 100 -40 {}
T {hold} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=switch_n dir=inout}
L 4 80 -20 100 -20 {}
T {switch_n} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=switch_p dir=inout}
L 4 80 0 100 0 {}
T {switch_p} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=pullup dir=inout}
L 4 80 20 100 20 {}
T {pullup} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
