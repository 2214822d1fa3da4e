# ==========================================================================
# model.py  Verilog-A model against the transistors
# ==========================================================================
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import MeasureError
from .data import read_wrdata, report
from .loop import tian_loop_gain, unity_gain
from .waveform import average

MODEL_SOURCE = "model/brimreg.va"
MODEL_MODULE = "brimreg_loop"
LOOP_DECK    = "benches/loop.sp"
TOP_NETLIST  = "netlist/brimreg.spice"

# operating point of the comparison: 10 mA in the high range
COMPARED = {"range_high": 1, "full_load": 1}

# load steps of the comparison, high range
STEP_DECK     = "benches/load_step.sp"
RELEASE_DECK  = "benches/load_release.sp"
STEP_SETTINGS = {"range_high": 1}
ALLOWANCE_SHARE = 0.2
ALLOWANCE_FLOOR = 10.0        # mV


# --------------------------------------------------------------------------
# Running ngspice and OpenVAF
# --------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def run(command, folder, log_name):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return log_path


def run_deck(folder, name, text):
    """Write a deck into its own folder, run it, and fail on any error line."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log_path = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    with open(log_path) as log:
        for line in log:
            if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
                raise MeasureError(f"{log_path}: {line.strip()}")


def compile_model(folder):
    """Compile the model source into this run's folder, so the run judges the source."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "brimreg.osdi")
    source = os.path.abspath(MODEL_SOURCE)
    if not os.path.isfile(source):
        raise MeasureError(f"no model source {MODEL_SOURCE}")
    run(["openvaf", source, "-o", target], folder, "openvaf.log")
    if not os.path.isfile(target):
        raise MeasureError("openvaf wrote no brimreg.osdi")
    return target


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def model_card(parameters, name="brimreg_model"):
    lines = [f".model {name} {MODEL_MODULE}"]
    for key in sorted(parameters):
        lines.append(f"+ {key:<14} = {parameters[key]:.8g}")
    return "\n".join(lines) + "\n"


def model_core(osdi, parameters):
    """brimreg_core and brimreg on the model, with the transistor ports."""
    return (f".control\npre_osdi {osdi}\n.endc\n\n"
            ".subckt brimreg_core vin vss vout vref range fb_tap fb_in\n"
            "nloop vin vss vout vref range fb_tap fb_in brimreg_model\n"
            ".ends brimreg_core\n\n"
            ".subckt brimreg vin vss vout vref range\n"
            "xcore vin vss vout vref range fb fb brimreg_core\n"
            ".ends brimreg\n\n" + model_card(parameters))


def bench_body(deck, settings, keep_top=True):
    """A bench deck without its title line and .end, with its parameters set.

    keep_top=False drops the include of the transistor top level, so that
    a model core can stand in its place.
    """
    with open(deck) as handle:
        lines = handle.read().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if not keep_top and line.strip() == f".include {TOP_NETLIST}":
            continue
        body.append(line)
    params = " ".join(f"{key}={value}" for key, value in settings.items())
    head = f".param {params}\n" if params else ""
    return head + "\n".join(body) + "\n.end\n"


def transistor_deck(title, settings, deck=LOOP_DECK, netlist=None):
    header = environment("SIGNOFF_HEADER")
    netlist = netlist or environment("SIGNOFF_NETLIST")
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            + bench_body(deck, settings))


def model_deck(title, osdi, parameters, settings, deck=LOOP_DECK, header=None):
    header = header or environment("SIGNOFF_HEADER")
    return (f"* {title}\n.include {header}\n" + model_core(osdi, parameters)
            + bench_body(deck, settings, keep_top=False))


def loop_ugf(folder):
    voltage = read_wrdata(os.path.join(folder, "loop_voltage.dat"), ["fb_in", "fb_tap"],
                          complex_values=True)
    current = read_wrdata(os.path.join(folder, "loop_current.dat"), ["i_vinj"],
                          complex_values=True)
    gain = tian_loop_gain(voltage["fb_in"], voltage["fb_tap"], -current["i_vinj"])
    return unity_gain(voltage["x"], gain)


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def compare(folder, osdi, parameters):
    transistor_folder = os.path.join(folder, "loop_transistors")
    run_deck(transistor_folder, "loop",
             transistor_deck("loop gain of the transistors, 10 mA, high range", COMPARED))
    ugf_transistors, margin_transistors = loop_ugf(transistor_folder)

    model_folder = os.path.join(folder, "loop_model")
    run_deck(model_folder, "loop",
             model_deck("loop gain of the model, 10 mA, high range", osdi, parameters, COMPARED))
    ugf_model, margin_model = loop_ugf(model_folder)

    error = abs(ugf_model - ugf_transistors) / ugf_transistors * 100
    return {"ugf_transistor_khz": ugf_transistors / 1e3, "ugf_model_khz": ugf_model / 1e3,
            "pm_transistor_deg": margin_transistors, "pm_model_deg": margin_model,
            "ugf_error_pct": error}


def step_figures(step_folder, release_folder):
    """Undershoot, overshoot and release dip in mV, in the windows of the two decks."""
    step = read_wrdata(os.path.join(step_folder, "load_step.dat"), ["vout", "setting"])
    time, vout = step["x"], step["vout"]
    before = average(time, vout, 35e-6, 40e-6)
    loaded = average(time, vout, 55e-6, 60e-6)
    rising = (time >= 40e-6) & (time <= 60e-6)
    falling = (time >= 60e-6) & (time <= 80e-6)

    release = read_wrdata(os.path.join(release_folder, "load_release.dat"), ["vout", "setting"])
    release_time, release_vout = release["x"], release["vout"]
    level = average(release_time, release_vout, 35e-6, 40e-6)
    after = (release_time >= 60e-6) & (release_time <= 100e-6)
    return {"undershoot": (before - vout[rising].min()) * 1e3,
            "overshoot": (vout[falling].max() - loaded) * 1e3,
            "release_dip": (level - release_vout[after].min()) * 1e3}


def compare_steps(folder, osdi, parameters):
    runs = []
    for view in ("transistors", "model"):
        for name, deck in (("load_step", STEP_DECK), ("load_release", RELEASE_DECK)):
            title = f"{name} on the {view}, high range"
            if view == "model":
                text = model_deck(title, osdi, parameters, STEP_SETTINGS, deck=deck)
            else:
                text = transistor_deck(title, STEP_SETTINGS, deck=deck)
            runs.append((os.path.join(folder, f"{name}_{view}"), name, text))

    # two runs at a time, one thread each
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda run: run_deck(*run), runs))

    transistors = step_figures(runs[0][0], runs[1][0])
    model = step_figures(runs[2][0], runs[3][0])
    figures = {}
    ratios = []
    for name in ("undershoot", "overshoot", "release_dip"):
        allowance = max(ALLOWANCE_SHARE * abs(transistors[name]), ALLOWANCE_FLOOR)
        difference = model[name] - transistors[name]
        figures[f"{name}_transistor_mv"] = transistors[name]
        figures[f"{name}_model_mv"] = model[name]
        figures[f"{name}_difference_mv"] = difference
        ratios.append(abs(difference) / allowance)
    figures["steps_ratio"] = max(ratios)
    return figures


def main():
    from . import model_params

    try:
        folder = environment("SIGNOFF_DIR")
        measured = model_params.measure(folder)
        parameters = measured["parameters"]
        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(measured, handle, indent=1, sort_keys=True)
        osdi = compile_model(os.path.join(folder, "model"))
        figures = compare(folder, osdi, parameters)
        figures.update(compare_steps(folder, osdi, parameters))
        with open(os.path.join(folder, "model_agreement.json"), "w") as handle:
            json.dump(figures, handle, indent=1, sort_keys=True)
    except MeasureError as error:
        sys.exit(f"model: {error}")

    report(it0_high_ua=parameters["it0_high"] * 1e6, k_sense_ratio=parameters["k_sense"],
           gm_per_it_per_v=parameters["gm_per_it"], cc_pf=parameters["c_c"] * 1e12,
           c1_pf=(parameters["c_amp"] + parameters["c_gs_high"]) * 1e12,
           c2_pf=(parameters["c_out"] + parameters["c_db_high"]) * 1e12,
           r_bleed_kohm=parameters["r_bleed"] / 1e3, **figures)

if __name__ == "__main__":
    main()
