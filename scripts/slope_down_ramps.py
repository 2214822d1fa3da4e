#!/usr/bin/env python3
# ==========================================================================
# slope_down_ramps.py  types the falling ramps into slope_down.sp
# ==========================================================================
"""Rewrite the vout and vdrop sources and the stop time of
benches/model/slope_down.sp from measure.model_params.falling_ramps().

Usage: slope_down_ramps.py [DECK]
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.model_params import falling_ramps, falling_return  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "model", "slope_down.sp")
LEVEL = 1.2
PER_LINE = 6


def micro(seconds):
    return f"{round(seconds * 1e6, 3):g}u"


def source(name, node, points):
    """A PWL source over points (time, value), six points to a line."""
    fields = [f"{time if time == 0 else micro(time)} {value:g}" for time, value in points]
    head = f"{name:<8}{node:<11}0      pwl("
    lines = [head + " ".join(fields[:PER_LINE])]
    for index in range(PER_LINE, len(fields), PER_LINE):
        lines.append("+" + " " * (len(head) - 1) + " ".join(fields[index:index + PER_LINE]))
    return "\n".join(lines) + ")"


def main(argv):
    deck = argv[1] if len(argv) > 1 else DECK
    output, inputs, end = falling_ramps()

    vout, vdrop = [(0, LEVEL)], [(0, 0)]
    for start, stop, swing in output:
        low = round(LEVEL + swing, 3)
        held, back = (time * 1e-6 for time in falling_return(stop * 1e6, swing))
        vout += [(start, LEVEL), (stop, low), (held, low), (back, LEVEL)]
        ride = next((row for row in inputs if row[1] == stop), None)
        if ride:
            vdrop += [(ride[0], 0), (stop, ride[2]), (held, ride[2]), (back, 0)]

    text = open(deck).read()
    for name, node, points in (("vout", "vout", vout), ("vdrop", "drop", vdrop)):
        pattern = re.compile(rf"^{name} .*?\)\n", re.S | re.M)
        if not pattern.search(text):
            sys.exit(f"slope_down_ramps: no {name} source in {deck}")
        text = pattern.sub(lambda match: source(name, node, points) + "\n", text, count=1)
    text, count = re.subn(r"^tran 5n \S+ 0 50n$", f"tran 5n {micro(end)} 0 50n", text, flags=re.M)
    if count != 1:
        sys.exit(f"slope_down_ramps: no tran line in {deck}")
    open(deck, "w").write(text)


if __name__ == "__main__":
    main(sys.argv)
