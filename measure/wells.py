# ==========================================================================
# wells.py  loop and rejection with the amplifier's well junctions
# ==========================================================================
# The kit's Magic extraction draws no junction between an n-well and the
# substrate. This bench sizes one kit junction for each n-well of the drawn
# error amplifier that is not on vin, from the wells that the layout script
# lists, reads its capacitance at the corner, adds that capacitance inside
# the extracted amplifier, and runs the island loop and the psrr deck.
import math
import os
import re
import sys

import klayout.db as db
import numpy as np

from . import MeasureError
from .data import read_wrdata, report
from .loop import value_at
from .model import environment, loop_ugf, run_deck, transistor_deck

WELLS      = "build/layout/error_amplifier.wells"
CELL       = "error_amplifier"
JUNCTION   = "ddnwpsub"
# The pair wells sit near ref plus a source-gate voltage, so every junction
# is read at 1.2 V of reverse bias.
WELL_BIAS  = 1.2
LOOP_DECK  = "benches/loop_cext.sp"
PSRR_DECK  = "benches/psrr.sp"

# island cases at 50 uA, the lowest margins of the loop rows
LOOP_CASES = [{"range_high": 0, "full_load": 0, "cext": 300e-12},
              {"range_high": 1, "full_load": 0, "cext": 300e-12}]


# --------------------------------------------------------------------------
# Wells
# --------------------------------------------------------------------------

def read_wells(path=WELLS):
    """Area (um2) and perimeter (um) of the merged n-well of every net."""
    if not os.path.isfile(path):
        raise MeasureError(f"no well list {path}; run make layout first")
    regions = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 5:
                raise MeasureError(f"{path}:{number}: expected a net and four coordinates")
            net, *corners = fields
            x1, y1, x2, y2 = (round(float(value) * 1000) for value in corners)
            regions.setdefault(net, db.Region()).insert(db.Box(x1, y1, x2, y2))
    wells = {}
    for net, region in regions.items():
        merged = region.merged()
        wells[net] = (merged.area() / 1e6, merged.perimeter() / 1e3)
    return wells


def equivalent_rectangle(area, perimeter):
    """Width and length with the well's area and perimeter."""
    half = perimeter / 4
    root = half * half - area
    if root < 0:
        raise MeasureError(f"a well of {area:.1f} um2 cannot have only {perimeter:.1f} um of edge")
    return half + math.sqrt(root), half - math.sqrt(root)


def junction_sizes(wells):
    """Width and length of the kit junction of every well off vin."""
    sizes = {}
    for net, (area, perimeter) in sorted(wells.items()):
        if net == "vin":
            continue
        length, width = equivalent_rectangle(area, perimeter)
        sizes[net] = (width, length)
    if not sizes:
        raise MeasureError("the well list holds no well off vin")
    return sizes


def junction_capacitance(folder, net, width, length):
    """Capacitance of the kit's n-well junction at the corner and WELL_BIAS.

    The full junction model, with its 500 kohm series resistance, stalled
    the transient operating point of the loop deck, so only its small-signal
    capacitance goes into the netlist.
    """
    header = environment("SIGNOFF_HEADER")
    text = (f"* junction of the {net} well\n.include {header}\n"
            f"xwell well 0 {JUNCTION} w={width:.3f}u l={length:.3f}u\n"
            f"vbias well 0 dc {WELL_BIAS} ac 1\n"
            ".control\nac lin 1 100k 100k\n"
            "let farad = imag(i(vbias)) / (2 * pi * 100k)\n"
            "echo \"farad = $&farad\"\n.endc\n.end\n")
    case_folder = os.path.join(folder, f"junction_{net}")
    run_deck(case_folder, "junction", text)
    with open(os.path.join(case_folder, "junction.log")) as handle:
        found = re.findall(r"^farad = (\S+)", handle.read(), re.MULTILINE)
    if not found:
        raise MeasureError(f"the {net} junction deck printed no capacitance")
    return abs(float(found[-1]))


def junction_lines(capacitances):
    return [f"cwell_{net} {net} vss {farad:.6g}" for net, farad in sorted(capacitances.items())]


def with_junctions(netlist, lines):
    """The cells netlist with the junctions inside the amplifier's subcircuit."""
    pattern = re.compile(rf"(?im)^\.ends\s+{CELL}\s*$")
    if not re.search(rf"(?im)^\.subckt\s+{CELL}\b", netlist) or not pattern.search(netlist):
        raise MeasureError(f"the cells netlist holds no subcircuit {CELL}")
    return pattern.sub(lambda match: "\n".join(lines) + "\n" + match.group(0), netlist, count=1)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def rejection(folder, frequency):
    data = read_wrdata(os.path.join(folder, "psrr.dat"), ["vout"], complex_values=True)
    return value_at(data["x"], -20 * np.log10(np.abs(data["vout"])), frequency)


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        with open(environment("SIGNOFF_NETLIST")) as handle:
            netlist = handle.read()
        wells = read_wells()
        capacitances = {net: junction_capacitance(folder, net, *size)
                        for net, size in junction_sizes(wells).items()}
        lines = junction_lines(capacitances)
        netlist_path = os.path.abspath(os.path.join(folder, "cells_wells.spice"))
        with open(netlist_path, "w") as handle:
            handle.write(with_junctions(netlist, lines))

        figures = {}
        for case in LOOP_CASES:
            name = "low" if case["range_high"] == 0 else "high"
            case_folder = os.path.join(folder, f"loop_{name}")
            run_deck(case_folder, "loop", transistor_deck(
                f"island loop with well junctions, {name} range", case, LOOP_DECK, netlist_path))
            ugf, margin = loop_ugf(case_folder)
            figures[f"pm_{name}_deg"] = margin
            figures[f"ugf_{name}_khz"] = ugf / 1e3

        psrr_folder = os.path.join(folder, "psrr")
        run_deck(psrr_folder, "psrr", transistor_deck("rejection with well junctions", {}, PSRR_DECK,
                                                      netlist_path))
        figures["psrr_10k_db"] = rejection(psrr_folder, 10e3)
        figures["psrr_100k_db"] = rejection(psrr_folder, 100e3)
    except MeasureError as error:
        sys.exit(f"wells: {error}")

    figures["pm_deg"] = min(figures["pm_low_deg"], figures["pm_high_deg"])
    tail_area, _ = wells.get("tail", (0.0, 0.0))
    report(tail_well_um2=tail_area, tail_junction_ff=capacitances.get("tail", 0.0) * 1e15, **figures)


if __name__ == "__main__":
    main()
