#!/usr/bin/env python3
# ==========================================================================
# datasheet_plots.py  typical curves of the datasheet
# ==========================================================================
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError
from measure.data import read_wrdata
from measure.loop import tian_loop_gain, unity_gain
from run_folder import (RunError, case_folder, check_run, load_config, read_report,
                        view_of)

WIDTH_IN  = 8.0
HEIGHT_IN = 5.0
DPI       = 100
COLOURS   = ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]


# --------------------------------------------------------------------------
# Data of one plot
# --------------------------------------------------------------------------

class Curves:
    """Per-corner data of one plot, and the folders it came from."""

    def __init__(self, run, corners):
        self.run = run
        self.corners = corners
        self.names = [corner["name"] for corner in corners]
        self.folders = []
        self.data = {}
        self.view = None

    def read(self, bench, corner, file, vectors, complex_values=False, **settings):
        folder = case_folder(self.run, bench, corner, **settings)
        self.folders.append(folder)
        try:
            return read_wrdata(os.path.join(folder, file), vectors, complex_values)
        except MeasureError as error:
            raise RunError(str(error)) from None


def corner_label(corner):
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"


def loop_curves(run, corners, full_load):
    curves = Curves(run, corners)
    for corner in curves.names:
        voltage = curves.read("loop", corner, "loop_voltage.dat", ["fb_in", "fb_tap"], True,
                              full_load=full_load, range_high=1)
        current = curves.read("loop", corner, "loop_current.dat", ["i_vinj"], True,
                              full_load=full_load, range_high=1)
        if not np.array_equal(voltage["x"], current["x"]):
            raise RunError(f"loop at {corner}: the probe's two runs have different frequencies")
        # vinj runs from fb_in to fb_tap, so the current on into the amplifier is -i(vinj)
        gain = tian_loop_gain(voltage["fb_in"], voltage["fb_tap"], -current["i_vinj"])
        try:
            ugf, margin = unity_gain(voltage["x"], gain)
        except MeasureError as error:
            raise RunError(f"loop at {corner}: {error}") from None
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360.0 * np.round(phase[0] / 360.0)
        curves.data[corner] = (voltage["x"], 20 * np.log10(np.abs(gain)), phase, ugf, margin)
    return curves


def psrr_curves(run, corners):
    curves = Curves(run, corners)
    for corner in curves.names:
        data = curves.read("psrr", corner, "psrr.dat", ["vout"], True)
        curves.data[corner] = (data["x"], -20 * np.log10(np.abs(data["vout"])))
    return curves


def noise_curves(run, corners):
    curves = Curves(run, corners)
    for corner in curves.names:
        data = curves.read("noise", corner, "noise.dat", ["density"])
        curves.data[corner] = (data["x"], data["density"] * 1e9)
    return curves


def load_step_curves(run, corners):
    curves = Curves(run, corners)
    for corner in curves.names:
        curves.data[corner] = curves.read("load_step", corner, "load_step.dat", ["vout", "setting"])
    return curves


def startup_curves(run, corners):
    curves = Curves(run, corners)
    for corner in curves.names:
        curves.data[corner] = [
            curves.read("startup", corner, "startup.dat", ["vout"], full_load=1, range_high=1),
            curves.read("startup", corner, "startup.dat", ["vout"], full_load=0, range_high=0)]
    return curves


def range_change_curves(run, corners):
    curves = Curves(run, corners)
    for corner in curves.names:
        curves.data[corner] = curves.read("range_change", corner, "range_change.dat",
                                          ["vout", "setting", "range"], cext=0)
    return curves


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def figure(rows=1, ratios=None):
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                             gridspec_kw={"height_ratios": ratios} if ratios else None)
    return fig, np.atleast_1d(axes)


def finish(fig, path, label, view):
    fig.text(0.01, 0.01, f"{label}, {view}", fontsize=8, color="dimgray")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    title = fig.axes[0].get_title()
    fig.savefig(path, dpi=DPI, metadata={"Title": title, "Run": label, "View": view})
    plt.close(fig)


def draw_loop(curves, title):
    fig, (gain_axis, phase_axis) = figure(2)
    for colour, corner in zip(COLOURS, curves.corners):
        frequency, gain_db, phase, ugf, margin = curves.data[corner["name"]]
        label = f"{corner_label(corner)}, PM {margin:.1f} deg at {ugf / 1e6:.2f} MHz"
        gain_axis.semilogx(frequency, gain_db, color=colour, linewidth=1, label=label)
        phase_axis.semilogx(frequency, phase, color=colour, linewidth=1)
    gain_axis.axhline(0, color="gray", linewidth=0.5)
    gain_axis.set_ylim(-60, 120)
    gain_axis.set_ylabel("Loop gain (dB)")
    gain_axis.set_title(title)
    gain_axis.legend(fontsize=8)
    phase_axis.axhline(-180, color="gray", linewidth=0.5)
    phase_axis.set_ylim(-270, 45)
    phase_axis.set_yticks([-270, -180, -90, 0])
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    return fig


def draw_loop_50ua(curves):
    return draw_loop(curves, "Loop gain and phase, 50 uA, RANGE high")


def draw_loop_10ma(curves):
    return draw_loop(curves, "Loop gain and phase, 10 mA, RANGE high")


def draw_psrr(curves):
    fig, (axis,) = figure()
    for colour, corner in zip(COLOURS, curves.corners):
        frequency, rejection = curves.data[corner["name"]]
        axis.semilogx(frequency, rejection, color=colour, linewidth=1, label=corner_label(corner))
    axis.set_title("PSRR, 10 mA, RANGE high")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return fig


def draw_noise(curves):
    fig, (axis,) = figure()
    for colour, corner in zip(COLOURS, curves.corners):
        frequency, density = curves.data[corner["name"]]
        axis.loglog(frequency, density, color=colour, linewidth=1, label=corner_label(corner))
    axis.set_title("Output noise density, 10 mA, RANGE high, 1 kohm on VREF")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise density (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return fig


def draw_load_step(curves):
    fig, (vout_axis, load_axis) = figure(2, [3, 1])
    for colour, corner in zip(COLOURS, curves.corners):
        data = curves.data[corner["name"]]
        time = data["x"] * 1e6
        window = time >= 30
        vout_axis.plot(time[window], data["vout"][window], color=colour, linewidth=1,
                       label=corner_label(corner))
        # the bench's setting node carries the load current in volts
        load_axis.plot(time[window], data["setting"][window] * 1e3, color=colour, linewidth=1)
    vout_axis.set_title("Load step 1 to 10 mA in 1 us, RANGE high")
    vout_axis.set_ylabel("VOUT (V)")
    vout_axis.legend(fontsize=8)
    load_axis.set_ylabel("Load (mA)")
    load_axis.set_xlabel("Time (us)")
    for axis in (vout_axis, load_axis):
        axis.grid(True, linewidth=0.3)
    return fig


def draw_startup(curves):
    fig, axes = figure(2)
    titles = ["10 mA, RANGE high", "50 uA, RANGE low"]
    for colour, corner in zip(COLOURS, curves.corners):
        for axis, data in zip(axes, curves.data[corner["name"]]):
            axis.plot(data["x"] * 1e6, data["vout"], color=colour, linewidth=1,
                      label=corner_label(corner))
    axes[0].set_title("Start-up on a 10 us VIN ramp, and again after a 1 us dip to 0 V")
    for axis, title in zip(axes, titles):
        axis.set_ylabel("VOUT (V)")
        axis.text(0.99, 0.08, title, transform=axis.transAxes, ha="right", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, loc="center right")
    axes[1].set_xlabel("Time (us)")
    return fig


def draw_range_change(curves):
    fig, (vout_axis, range_axis, load_axis) = figure(3, [3, 1, 1])
    for colour, corner in zip(COLOURS, curves.corners):
        data = curves.data[corner["name"]]
        time = data["x"] * 1e6
        window = time >= 20
        vout_axis.plot(time[window], data["vout"][window], color=colour, linewidth=1,
                       label=corner_label(corner))
        range_axis.plot(time[window], data["range"][window], color=colour, linewidth=1)
        load_axis.semilogy(time[window], data["setting"][window] * 1e3, color=colour, linewidth=1)
    vout_axis.set_title("RANGE edges at 50 uA and 1 mA, then 1 to 10 mA 20 us after RANGE rises")
    vout_axis.set_ylabel("VOUT (V)")
    vout_axis.legend(fontsize=8)
    range_axis.set_ylabel("RANGE (V)")
    load_axis.set_yticks([0.05, 1, 10], ["0.05", "1", "10"])
    load_axis.minorticks_off()
    load_axis.set_ylabel("Load (mA)")
    load_axis.set_xlabel("Time (us)")
    for axis in (vout_axis, range_axis, load_axis):
        axis.grid(True, linewidth=0.3)
    return fig


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

PLOTS = {
    "loop_50ua":    (lambda run, corners: loop_curves(run, corners, 0), draw_loop_50ua),
    "loop_10ma":    (lambda run, corners: loop_curves(run, corners, 1), draw_loop_10ma),
    "psrr":         (psrr_curves, draw_psrr),
    "noise":        (noise_curves, draw_noise),
    "load_step":    (load_step_curves, draw_load_step),
    "startup":      (startup_curves, draw_startup),
    "range_change": (range_change_curves, draw_range_change),
}


def write_curves(folder, path):
    """The figures of the datasheet's curves, captioned from each PNG's own run and view."""
    where = os.path.relpath(folder, os.path.dirname(path))
    blocks, missing = [f".. Generated by scripts/datasheet_plots.py from the PNGs in {where}. Do not edit."], []
    for name in PLOTS:
        png = os.path.join(folder, f"{name}.png")
        if not os.path.isfile(png):
            missing.append(png)
            continue
        with Image.open(png) as image:
            text = image.text
        if not {"Title", "Run", "View"} <= set(text):
            missing.append(f"{png} (no run or view in its metadata)")
            continue
        blocks += ["", f".. figure:: {os.path.relpath(png, os.path.dirname(path))}", "",
                   f"   {text['Title']}, from the {text['Run']} ({text['View']})."]
    if missing:
        sys.exit("datasheet_plots: curves not written, because these plots are missing:\n  "
                 + "\n  ".join(missing))
    with open(path, "w") as handle:
        handle.write("\n".join(blocks) + "\n")
    print(f"wrote {path}")


def choose(text, known, what):
    names = [name for name in text.split(",") if name] if text else list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        sys.exit(f"datasheet_plots: unknown {what} {', '.join(unknown)} (known: {', '.join(known)})")
    return names


def main(argv):
    parser = argparse.ArgumentParser(description="Typical curves of the datasheet from a sign-off run")
    parser.add_argument("label", help='name of the run for the footers, such as "CI run of commit abc1234"')
    parser.add_argument("--run", default="build/signoff/brimreg", help="sign-off run folder")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--curves", default="doc/datasheet_curves.rst", help="figure list for the datasheet")
    parser.add_argument("--only", help="comma-separated plots, default all")
    parser.add_argument("--corners", help="comma-separated corners, default every corner of the configuration")
    args = parser.parse_args(argv[1:])

    config = load_config()
    by_name = {corner["name"]: corner for corner in config["corners"]}
    corners = [by_name[name] for name in choose(args.corners, list(by_name), "corner")]
    plots = choose(args.only, list(PLOTS), "plot")

    # Read everything first, so that a missing file leaves no plot half renewed.
    curves, errors = {}, []
    try:
        check_run(args.run)
        report = read_report(args.run)
    except RunError as error:
        sys.exit(f"datasheet_plots: {error}")
    for name in plots:
        try:
            curves[name] = PLOTS[name][0](args.run, corners)
            curves[name].view = view_of(curves[name].folders, report)
        except (RunError, MeasureError) as error:
            errors.append(f"{name}: {error}")
    if errors:
        sys.exit("datasheet_plots: no plot written, because data is missing\n  " + "\n  ".join(errors))

    os.makedirs(args.out, exist_ok=True)
    for name in plots:
        fig = PLOTS[name][1](curves[name])
        path = os.path.join(args.out, f"{name}.png")
        finish(fig, path, args.label, curves[name].view)
        print(f"wrote {path}")
    write_curves(args.out, args.curves)


if __name__ == "__main__":
    main(sys.argv)
