#!/usr/bin/env python3
# ==========================================================================
# pass_device.py  types out the segmented pass device schematic
# ==========================================================================
import sys

lines = []
count = {"l": 0}


def put(text):
    lines.append(text)


def label(x, y, net, right):
    count["l"] += 1
    flip = 1 if right else 0
    put(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} lab={net}}}")


def mos(kind, name, x, y, w, l, ng, gate, source, drain, bulk, note):
    put(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 "
        f"{{name={name} l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X}}")
    label(x - 20, y, gate, False)
    label(x + 20, y, bulk, True)
    top, bottom = (source, drain) if kind == "pmos" else (drain, source)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    put(f"T {{{name}  {w} / {l}  ng={ng}\\n{note}}} {x + 90} {y - 30} 0 0 0.2 0.2 {{}}")


def cpara(name, x, y, net, value, note):
    put(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    label(x, y - 30, net, True)
    label(x, y + 30, "vss", True)
    put(f"T {{{note}}} {x + 40} {y - 10} 0 0 0.2 0.2 {{}}")


put("v {xschem version=3.4.6 file_version=1.2}")
put("G {}")
put("K {}")
put("V {}")
put("S {}")
put("E {}")
put("T {pass_device.sch  segmented sg13_hv PMOS pass device} 0 -700 0 0 0.5 0.5 {}")
put("T {Typed out by pass_device.py beside this file. Edit the script, not this schematic.} 0 -650 0 0 0.25 0.25 {}")

# ports
for index, port in enumerate("vin vss gate vout sense range_h range_l".split()):
    put(f"C {{devices/iopin.sym}} -600 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

# pass segments and their switches
pitch = 700
for segment in range(10):
    x = segment * pitch
    net = "gate" if segment == 0 else f"segment{segment}"
    put(f"T {{segment {segment}}} {x - 40} -150 0 0 0.3 0.3 {{}}")
    mos("pmos", f"MP{segment}", x, 0, "250u", "0.45u", 50, net, "vin", "vout", "vin",
        "pass segment, 5 um fingers" if segment == 0 else "pass segment, high range only")
    if segment == 0:
        put(f"T {{always on}} {x - 40} 120 0 0 0.25 0.25 {{}}")
        continue
    mos("nmos", f"MN{segment}", x, 250, "10u", "0.45u", 2, "range_h", net, "gate", "vss",
        "gate switch, n half")
    mos("pmos", f"MS{segment}", x, 450, "10u", "0.45u", 2, "range_l", net, "gate", net,
        "gate switch, p half\\nown n-well on segment gate")
    mos("pmos", f"MU{segment}", x, 650, "1u", "2u", 1, "range_h", "vin", net, "vin",
        "segment off in low range")
    cpara(f"C{segment}", x + 420, 250, net, "25f", "segment gate wire")

# replica, bleed and wire loads
y = 950
put(f"T {{sense replica, 1/1000 in high range, 1/100 in low range}} -40 {y - 150} 0 0 0.3 0.3 {{}}")
mos("pmos", "MR", 0, y, "2.5u", "0.45u", 1, "gate", "vin", "sense", "vin", "replica, sources sense current")

put(f"T {{minimum-load bleed, high range}} {pitch - 40} {y - 150} 0 0 0.3 0.3 {{}}")
put(f"C {{sg13g2_pr/rppd.sym}} {pitch} {y} 0 0 "
    f"{{name=R1 w=0.5u l=63u model=rppd body=vss spiceprefix=X b=0 m=1}}")
label(pitch, y - 30, "vout", True)
label(pitch, y + 30, "bleed", True)
put(f"T {{R1  0.5u / 63u  rppd\\n36 uA at 1.2 V, typical}} {pitch + 60} {y - 30} 0 0 0.2 0.2 {{}}")
mos("nmos", "MB", pitch, y + 200, "2u", "0.45u", 1, "range_h", "vss", "bleed", "vss",
    "bleed switch, drops 50 mV")

put(f"T {{wire loads}} {2 * pitch - 40} {y - 150} 0 0 0.3 0.3 {{}}")
cpara("CG", 2 * pitch, y, "gate", "200f", "gate net, 600 um along the device")
cpara("CO", 2 * pitch, y + 150, "vout", "300f", "vout bus")
cpara("CH", 3 * pitch, y, "range_h", "150f", "range_h along the switches")
cpara("CL", 3 * pitch, y + 150, "range_l", "150f", "range_l along the switches")
cpara("CS", 4 * pitch, y, "sense", "20f", "sense")

sys.stdout.write("\n".join(lines) + "\n")
