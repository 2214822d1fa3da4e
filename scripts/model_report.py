#!/usr/bin/env python3
# ==========================================================================
# model_report.py  model tables and long-record plot for the datasheet
# ==========================================================================
import argparse
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.data import read_wrdata  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]


def load(path):
    if not os.path.isfile(path):
        sys.exit(f"model_report: no {path}; run make model first")
    with open(path) as handle:
        return json.load(handle)


def table(title_sentence, header, rows):
    """An rst list-table, introduced by its sentence."""
    lines = [title_sentence, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n\n"


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def parameter_rows(parameters):
    def column(function):
        return [function(parameters[corner]) for corner in CORNERS]

    return [
        ["Tail at no load, high / low range (uA)"] + column(
            lambda p: f"{p['it0_high'] * 1e6:.2f} / {p['it0_low'] * 1e6:.2f}"),
        ["Tail gain from the sense current, k"] + column(lambda p: f"{p['k_sense']:.2f}"),
        ["gm1 / It (1/V)"] + column(lambda p: f"{p['gm_per_it']:.1f}"),
        ["R1 It (V)"] + column(lambda p: f"{p['r1_it']:.0f}"),
        ["Cc (pF) / Rz (kohm)"] + column(lambda p: f"{p['c_c'] * 1e12:.2f} / {p['r_z'] / 1e3:.2f}"),
        ["C1 in the high range (pF)"] + column(
            lambda p: f"{(p['c_amp'] + p['c_gs_high']) * 1e12:.2f}"),
        ["C2 in the high range (pF)"] + column(
            lambda p: f"{(p['c_out'] + p['c_db_high']) * 1e12:.1f}"),
        ["Feedback factor"] + column(
            lambda p: f"{p['r_bottom'] / (p['r_top'] + p['r_bottom']):.4f}"),
        ["Bleed resistance (kohm)"] + column(lambda p: f"{p['r_bleed'] / 1e3:.1f}"),
        ["Segments joined in the high range"] + column(lambda p: f"{p['segments_high']:.2f}"),
    ]


def agreement_rows(agreement):
    return [[corner,
             f"{agreement[corner]['ugf_transistor_khz']:.0f}",
             f"{agreement[corner]['ugf_model_khz']:.0f}",
             f"{agreement[corner]['ugf_error_pct']:.1f}",
             f"{agreement[corner]['pm_transistor_deg']:.1f} / {agreement[corner]['pm_model_deg']:.1f}"]
            for corner in CORNERS]


def record_rows(records):
    rows = []
    for corner in CORNERS:
        summary = records[corner]
        opening = summary["opening"]
        rows.append([corner, str(summary["load_steps"]), str(summary["range_changes"]),
                     f"{summary['load_undershoot_mv']:.1f}",
                     f"{summary['load_overshoot_mv']:.1f}",
                     f"{summary['range_deviation_mv']:.1f}",
                     f"{summary['vout_min_v']:.3f} to {summary['vout_max_v']:.3f}",
                     f"{opening['model_undershoot_mv']:.1f} / {opening['transistor_undershoot_mv']:.1f}",
                     f"{opening['model_overshoot_mv']:.1f} / {opening['transistor_overshoot_mv']:.1f}",
                     f"{opening['rms_difference_mv']:.2f}"])
    return rows


# --------------------------------------------------------------------------
# Plot
# --------------------------------------------------------------------------

def plot(records, record_folder, label, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    for corner in CORNERS:
        histogram = records[corner]["histogram_mv"]
        edges = np.array(histogram["edges"])
        share = np.array(histogram["time_share"])
        left.step(edges[:-1], np.maximum(share, 1e-7), where="post", label=corner)
    left.set_yscale("log")
    left.set_ylim(1e-6, 1)
    left.set_xlabel("VOUT - 1.2 V (mV)")
    left.set_ylabel("share of time")
    left.set_title("output over the whole record")
    left.legend(fontsize=8)

    data = read_wrdata(os.path.join(record_folder, "typical", "long_record.dat"),
                       ["vout", "setting", "range"])
    window = (data["x"] >= 1.0e-3) & (data["x"] <= 1.4e-3)
    time_us = data["x"][window] * 1e6
    right.plot(time_us, data["vout"][window], color="tab:blue", linewidth=0.8)
    right.set_xlabel("time (us)")
    right.set_ylabel("VOUT (V)", color="tab:blue")
    load_axis = right.twinx()
    load_axis.plot(time_us, data["setting"][window] * 1e3, color="tab:gray", linewidth=0.8)
    load_axis.set_ylabel("load (mA)", color="tab:gray")
    right.set_title("typical, 1.0 to 1.4 ms")

    figure.text(0.01, 0.01, f"Model view, {label}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="model tables and long-record plot")
    parser.add_argument("run", help="signoff sim folder of the model and load_step benches")
    parser.add_argument("records", help="folder of measure.long_record")
    parser.add_argument("label", help="the run's name, as the datasheet gives it")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()

    parameters, agreement, records = {}, {}, {}
    for corner in CORNERS:
        folder = os.path.join(args.run, "spec", "model", corner)
        parameters[corner] = load(os.path.join(folder, "model_parameters.json"))["parameters"]
        agreement[corner] = load(os.path.join(folder, "model_agreement.json"))
        records[corner] = load(os.path.join(args.records, corner, "summary.json"))

    os.makedirs(os.path.join(args.doc, "plots"), exist_ok=True)
    plot(records, args.records, args.label, os.path.join(args.doc, "plots", "long_record.png"))

    text = [f".. Generated by scripts/model_report.py from make model, {args.label}.",
            "   Do not edit; run make model again.", ""]
    text.append(table(
        f"The model's main parameters were measured by the model bench's block simulations "
        f"({args.label}).",
        ["Parameter"] + CORNERS, parameter_rows(parameters)))
    text.append(table(
        "The loop unity-gain frequency at 10 mA in the high range, read through Tian's probe at "
        "the same position, is compared below. The transistor netlists have the drawn core "
        "extracted.",
        ["Corner", "Transistors (kHz)", "Model (kHz)", "Error (%)",
         "Phase margin, transistors / model (deg)"], agreement_rows(agreement)))
    text.append(table(
        "The long records replay load steps between 50 uA and the range's full load with 1 us "
        "edges, and RANGE changes that keep to the pin table. Excursions are measured from the "
        "level held before each event. The first two steps are the load_step bench's 1 to 10 mA "
        "step and its return, laid over the transistors' run of that bench at the same corner.",
        ["Corner", "Load steps", "RANGE changes", "Worst undershoot (mV)",
         "Worst overshoot (mV)", "Worst at RANGE edges (mV)", "VOUT range (V)",
         "1 to 10 mA undershoot, model / transistors (mV)",
         "10 to 1 mA overshoot, model / transistors (mV)", "First steps, RMS difference (mV)"],
        record_rows(records)))
    with open(os.path.join(args.doc, "datasheet_model.rst"), "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main()
