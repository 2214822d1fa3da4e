#!/usr/bin/env python3
# ==========================================================================
# range_buffer.py  types out the range buffer schematic
# ==========================================================================
import sys

lines = []
count = {"l": 0}


def put(text):
    lines.append(text)


def label(x, y, net, right):
    count["l"] += 1
    put(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count['l']} lab={net}}}")


def mos(kind, name, x, y, w, l, gate, source, drain, note):
    bulk = "vin" if kind == "pmos" else "vss"
    put(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 "
        f"{{name={name} l={l} w={w} ng=1 m=1 model=sg13_hv_{kind} spiceprefix=X}}")
    label(x - 20, y, gate, False)
    label(x + 20, y, bulk, True)
    top, bottom = (source, drain) if kind == "pmos" else (drain, source)
    label(x + 20, y - 30, top, True)
    label(x + 20, y + 30, bottom, True)
    text = f"{name}  {w} / {l}" + (f"\\n{note}" if note else "")
    put(f"T {{{text}}} {x + 90} {y - 30} 0 0 0.2 0.2 {{}}")


def inverter(index, x, input_net, output_net, pmos, nmos, note):
    mos("pmos", f"MP{index}", x, 0, pmos[0], pmos[1], input_net, "vin", output_net, note)
    mos("nmos", f"MN{index}", x, 150, nmos[0], nmos[1], input_net, "vss", output_net, "")


def nand(index, x, a, b, output_net, stack, pmos, nmos, note):
    mos("pmos", f"MP{index}", x, 400, pmos[0], pmos[1], a, "vin", output_net, note)
    mos("pmos", f"MP{index + 1}", x + 300, 400, pmos[0], pmos[1], b, "vin", output_net, "")
    mos("nmos", f"MN{index}", x, 550, nmos[0], nmos[1], a, stack, output_net, "")
    mos("nmos", f"MN{index + 1}", x, 700, nmos[0], nmos[1], b, "vss", stack, "")


put("v {xschem version=3.4.6 file_version=1.2}")
put("G {}")
put("K {}")
put("V {}")
put("S {}")
put("E {}")
put("T {range_buffer.sch  RANGE to slow, ordered range_h and range_l} 0 -400 0 0 0.5 0.5 {}")
put("T {Typed out by range_buffer.py beside this file. Edit the script, not this schematic.} 0 -360 0 0 0.25 0.25 {}")

# ports
for index, port in enumerate("vin vss range range_h range_l".split()):
    put(f"C {{devices/iopin.sym}} -400 {-300 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

# input inverters
put("T {input} -40 -150 0 0 0.3 0.3 {}")
inverter(1, 0, "range", "range_bar", ("2u", "0.45u"), ("1u", "0.45u"), "input, threshold near mid-rail")
inverter(2, 400, "range_bar", "range_buf", ("2u", "0.45u"), ("1u", "0.45u"), "")

# level sensors on the outputs
put("T {output level sensors} 760 -150 0 0 0.3 0.3 {}")
put("T {Sense each output with a threshold near vin minus a PMOS threshold, so the other output\\n"
    "moves only once the segment pull-ups are off (rising) or the p switches are open (falling).} "
    "760 -250 0 0 0.2 0.2 {}")
inverter(3, 800, "range_h", "h_set_n", ("4u", "0.45u"), ("0.45u", "20u"), "high threshold, weak n")
inverter(4, 1200, "h_set_n", "h_set", ("2u", "0.45u"), ("1u", "0.45u"), "")
inverter(5, 1600, "range_l", "l_set_n", ("4u", "0.45u"), ("0.45u", "20u"), "high threshold, weak n")
inverter(6, 2000, "l_set_n", "l_set", ("2u", "0.45u"), ("1u", "0.45u"), "")

# slow output gates
put("T {slow output gates, long channels set the edges} -40 300 0 0 0.3 0.3 {}")
nand(7, 0, "range_bar", "l_set", "range_h", "stack_h", ("0.45u", "15u"), ("0.45u", "22u"),
     "range_h, falls after range_l is up")
nand(9, 800, "range_buf", "h_set", "range_l", "stack_l", ("0.45u", "15u"), ("0.45u", "22u"),
     "range_l, falls after range_h is up")

# wire loads
put("C {sg13g2_pr/cap_cpara.sym} 1700 550 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}")
label(1700, 520, "range_h", True)
label(1700, 580, "vss", True)
put("C {sg13g2_pr/cap_cpara.sym} 1900 550 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}")
label(1900, 520, "range_l", True)
label(1900, 580, "vss", True)
put("T {output runs to the amplifier} 1660 470 0 0 0.2 0.2 {}")

sys.stdout.write("\n".join(lines) + "\n")
