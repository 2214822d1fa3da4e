#!/usr/bin/env python3
# ==========================================================================
# error_amplifier.py  types out the error amplifier schematic
# ==========================================================================
import sys

# --------------------------------------------------------------------------
# Device table
# --------------------------------------------------------------------------

TITLE = "error_amplifier.sch  PMOS-input folded cascode, adaptive tail"
PORTS = "vin vss ref fb gate ibias_n ibias_p sense range_h range_l boost_h boost_l".split()
# name kind W L ng (d g s b) note
DEV = [
 ("MPB",  "p", 15,  2,    3,  ("ibias_n","ibias_n","vin","vin"),            "holds ibias_n, 1 uA sunk by the bias"),
 ("MT1",  "p", 75,  2,    15, ("tail","ibias_n","vin","vin"),               "tail base leg, 5 uA, VSD 0.21 V at ss cold"),
 ("MSWT", "p", 40,  0.45, 8,  ("tail_switch","range_l","vin","vin"),        "high range tail switch, 1 mV drop"),
 ("MT2",  "p", 75,  2,    15, ("tail","ibias_n","tail_switch","vin"),       "tail high range leg, 5 uA"),
 ("MSWB", "p", 40,  0.45, 8,  ("boost_switch","boost_l","vin","vin"),       "boost tail switch"),
 ("MT3",  "p", 150, 2,    30, ("tail","ibias_n","boost_switch","vin"),      "tail boost leg, 10 uA in a hand-over"),
 ("MTS",  "p", 80,  2,    16, ("tail","sense_p","vin","vin"),               "adaptive tail, adds the sense current"),
 ("M1",   "p", 200, 2,    40, ("fold_l","fb","tail","tail"),                "fb input, gm 94 uS at 5 uA"),
 ("M2",   "p", 200, 2,    40, ("fold_r","ref","tail","tail"),               "ref input, well on tail"),
 ("MNB",  "n", 6,   10,   3,  ("ibias_p","ibias_p","vss","vss"),            "holds ibias_p, 1 uA sourced by the bias"),
 ("MS1L", "n", 30,  10,   15, ("fold_l","ibias_p","vss","vss"),             "folding sink base leg, 5 uA"),
 ("MS2L", "n", 30,  10,   15, ("fold_l","ibias_p","sink_switch_l","vss"),   "folding sink high range leg, 5 uA"),
 ("MSWL", "n", 16,  0.45, 4,  ("sink_switch_l","range_h","vss","vss"),      "high range sink switch"),
 ("MS3L", "n", 60,  10,   30, ("fold_l","ibias_p","boost_switch_l","vss"),  "folding sink boost leg, 10 uA"),
 ("MSBL", "n", 16,  0.45, 4,  ("boost_switch_l","boost_h","vss","vss"),     "boost sink switch"),
 ("MSSL", "n", 40,  4,    8,  ("fold_l","sense","vss","vss"),               "adaptive sink, adds the sense current"),
 ("MS1R", "n", 30,  10,   15, ("fold_r","ibias_p","vss","vss"),             "folding sink base leg, 5 uA"),
 ("MS2R", "n", 30,  10,   15, ("fold_r","ibias_p","sink_switch_r","vss"),   "folding sink high range leg, 5 uA"),
 ("MSWR", "n", 16,  0.45, 4,  ("sink_switch_r","range_h","vss","vss"),      "high range sink switch"),
 ("MS3R", "n", 60,  10,   30, ("fold_r","ibias_p","boost_switch_r","vss"),  "folding sink boost leg, 10 uA"),
 ("MSBR", "n", 16,  0.45, 4,  ("boost_switch_r","boost_h","vss","vss"),     "boost sink switch"),
 ("MSSR", "n", 40,  4,    8,  ("fold_r","sense","vss","vss"),               "adaptive sink, adds the sense current"),
 ("MCNL", "n", 20,  1,    4,  ("mirror","bias_cn","fold_l","vss"),          "NMOS cascode, fold at 0.27 V"),
 ("MCNR", "n", 20,  1,    4,  ("gate","bias_cn","fold_r","vss"),            "NMOS cascode, fold at 0.27 V"),
 ("MCPL", "p", 40,  1,    8,  ("mirror","bias_cp","top_l","vin"),           "PMOS cascode"),
 ("MCPR", "p", 40,  1,    8,  ("gate","bias_cp","top_r","vin"),             "PMOS cascode"),
 ("MTPL", "p", 20,  4,    4,  ("top_l","mirror","vin","vin"),               "top mirror, VSD 0.2 V, low gm"),
 ("MTPR", "p", 20,  4,    4,  ("top_r","mirror","vin","vin"),               "top mirror, VSD 0.2 V, low gm"),
 ("MBCN", "p", 2.5, 2,    1,  ("bias_cn","ibias_n","vin","vin"),            "NMOS cascode bias, 0.17 uA"),
 ("MDCN", "n", 0.5, 18,   1,  ("bias_cn","bias_cn","vss","vss"),            "NMOS cascode bias diode"),
 ("MBCP", "n", 1,   10,   1,  ("bias_cp","ibias_p","vss","vss"),            "PMOS cascode bias, 0.17 uA"),
 ("MDCP", "p", 0.5, 6,    1,  ("bias_cp","bias_cp","vin","vin"),            "PMOS cascode bias diode"),
 ("MSD",  "n", 40,  4,    8,  ("sense","sense","vss","vss"),                "sense diode, 0.81 V at 10 uA ss cold"),
 ("MSN",  "n", 40,  4,    8,  ("sense_p","sense","vss","vss"),              "sense copy for the tail"),
 ("MSP",  "p", 80,  2,    16, ("sense_p","sense_p","vin","vin"),            "sense diode for the tail"),
 ("MPU",  "p", 40,  0.45, 8,  ("gate","pullup_g","vin","vin"),              "start-up gate pull-up"),
 ("MRT",  "p", 15,  2,    3,  ("release_s","ibias_n","vin","vin"),          "release, tail replica, 1 uA"),
 ("MRI",  "p", 5,   4,    1,  ("pullup_g","ref","release_s","release_s"),   "release, input replica at ref, dense so it starves first"),
 ("MRK",  "n", 4,   10,   2,  ("pullup_g","ibias_p","vss","vss"),           "release keeper, 0.67 uA against the 1 uA replica"),
 ("MHP",  "p", 1,   1,    1,  ("pullup_n","pullup_g","vin","vin"),        "pull-up state, inverted"),
 ("MHN",  "n", 1,   1,    1,  ("pullup_n","pullup_g","vss","vss"),        "pull-up state, inverted"),
 ("MHK",  "n", 1,   10,   1,  ("pullup_g","ibias_p","hold","vss"),         "release hysteresis, 0.17 uA more keeper"),
 ("MHS",  "n", 1,   0.45, 1,  ("hold","pullup_n","vss","vss"),             "hysteresis leg on while the pull-up is on"),
 ("MKS",  "n", 2,   0.45, 1,  ("pullup_g","bias_absent","vss","vss"),       "pull-up keeper while bias is off"),
 ("MAP",  "p", 0.3, 40,   1,  ("bias_absent","ibias_p","vin","vin"),        "bias-off detector, 20 nA"),
 ("MAN",  "n", 2,   1,    1,  ("bias_absent","ibias_p","vss","vss"),        "bias-off detector"),
 ("MOT",  "p", 15,  2,    3,  ("over_tail","ibias_n","vin","vin"),        "over-voltage comparator tail, 1 uA"),
 ("MOA",  "p", 18,  2,    9,  ("over_a","fb","over_tail","over_tail"),      "comparator fb input, 9 to 8 trips 10 mV above ref"),
 ("MOB",  "p", 16,  2,    8,  ("over_b","ref","over_tail","over_tail"),     "comparator ref input"),
 ("MODA", "n", 1,   8,    1,  ("over_a","over_a","vss","vss"),              "comparator load diode, long so its mismatch is divided by 4"),
 ("MOCA", "n", 1,   8,    1,  ("over_a","over_b","vss","vss"),              "cross-coupled load"),
 ("MODB", "n", 1,   8,    1,  ("over_b","over_b","vss","vss"),              "comparator load diode, long so its mismatch is divided by 4"),
 ("MOCB", "n", 1,   8,    1,  ("over_b","over_a","vss","vss"),              "cross-coupled load"),
 ("MOX",  "n", 8,   1,    4,  ("over_g","over_b","vss","vss"),              "turns the over-voltage pull-up on, 5 uA"),
 ("MOK",  "p", 5,   2,    1,  ("over_g","ibias_n","vin","vin"),             "holds the over-voltage pull-up off, 0.33 uA"),
 ("MOP",  "p", 2,   1,    1,  ("gate","over_g","vin","vin"),                "over-voltage pull-up, a few hundred uA"),
]
CPARA = [
 ("C1", "gate",   "50f", "gate wire"),
 ("C2", "fb",     "20f", "fb wire"),
 ("C3", "fold_l", "20f", "fold wire"),
 ("C4", "fold_r", "20f", "fold wire"),
 ("C5", "tail",   "20f", "tail wire"),
]
CMIM = [
 ("C6", "pullup_g", "vss", 12, 12, "slows the release on a rising input"),
]

# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

out = []
out.append("v {xschem version=3.4.6 file_version=1.2}")
out += ["G {}", "K {}", "V {}", "S {}", "E {}"]
out.append(f"T {{{TITLE}}} 0 -400 0 0 0.4 0.4 {{}}")
out.append("T {Typed out by error_amplifier.py beside this file. Edit the script, not this schematic.} 0 -360 0 0 0.25 0.25 {}")
for k, p in enumerate(PORTS):
    out.append(f"C {{devices/iopin.sym}} -300 {-300 + 20*k} 0 0 {{name=p{k+1} lab={p}}}")

lab = [0]
def pin(x, y, net, left):
    lab[0] += 1
    flip = 0 if left else 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab[0]} lab={net}}}")

columns = 6
for k, (name, kind, w, l, ng, pins, note) in enumerate(DEV):
    x = 100 + 420 * (k % columns)
    y = 0 + 200 * (k // columns)
    model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
    out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X}}")
    out.append(f"T {{{note}}} {x+40} {y-60} 0 0 0.2 0.2 {{}}")
    d, g, s, b = pins
    pin(x - 20, y, g, True)
    pin(x + 20, y, b, False)
    if kind == "p":
        pin(x + 20, y - 30, s, False)
        pin(x + 20, y + 30, d, False)
    else:
        pin(x + 20, y - 30, d, False)
        pin(x + 20, y + 30, s, False)

row = (len(DEV) + columns - 1) // columns
for k, (name, net, value, note) in enumerate(CPARA):
    x = 100 + 420 * k
    y = 200 * row + 100
    out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    out.append(f"T {{{note}}} {x+30} {y-60} 0 0 0.2 0.2 {{}}")
    pin(x, y - 30, net, True)
    pin(x, y + 30, "vss", True)

for k, (name, top, bottom, w, l, note) in enumerate(CMIM):
    x = 100 + 420 * (len(CPARA) + k)
    y = 200 * row + 100
    out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}u l={l}u m=1 spiceprefix=X}}")
    out.append(f"T {{{note}}} {x+30} {y-60} 0 0 0.2 0.2 {{}}")
    pin(x, y - 30, top, True)
    pin(x, y + 30, bottom, True)

sys.stdout.write("\n".join(out) + "\n")
