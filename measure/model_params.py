# ==========================================================================
# model_params.py  Verilog-A model parameters from block simulations
# ==========================================================================
import json
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasureError
from .data import read_wrdata, report
from .fitting import (amplifier_current, fit_segment, fit_transfer, segment_current,
                      through_origin, worst_relative_error)

# --------------------------------------------------------------------------
# Operating points
# --------------------------------------------------------------------------
VOUT = 1.2
REFERENCE = 0.6
LOADS = {"high": [50e-6, 1e-3, 10e-3], "low": [50e-6, 1e-3]}
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# --------------------------------------------------------------------------
# Timing shared with the decks
# --------------------------------------------------------------------------
# pass_device.sp: gate ramps from vdd to 0.2 V, with vout at 1.2, 1.18, 1.22 V
PASS_RAMPS = [(2e-6, 42e-6), (46e-6, 86e-6), (90e-6, 130e-6)]
PASS_OFF = (1e-6, 2e-6)
VOUT_STEP = 0.02

# error_amplifier.sp: windows inside each 68 us slot
SLOT = 68e-6
SETTLED = (10e-6, 12e-6)
OUTPUT_LOW = (11e-6, 12e-6)
OUTPUT_RAMP = (12.2e-6, 12.8e-6)
OUTPUT_HIGH = (16e-6, 17e-6)
OUTPUT_STEP = (0.02, 1e-6)
INPUT_BEFORE = (20e-6, 21e-6)
INPUT_RAMP = (21.2e-6, 21.8e-6)
INPUT_STEP = (0.01, 1e-6)
SINK_HOLD = (33e-6, 34e-6)
TRANSFER_RAMP = (34e-6, 64e-6)
SOURCE_HOLD = (65e-6, 66e-6)

# range_buffer.sp: 10 ns RANGE edges
RANGE_FALL = 2.005e-6
RANGE_RISE = 42.005e-6

DECKS = os.path.join("benches", "model")
ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|error:|aborted|interrupted|too small|singular", re.IGNORECASE)


# --------------------------------------------------------------------------
# Running ngspice
# --------------------------------------------------------------------------

class Simulator:
    """Runs one block deck at a time inside the corner's run folder."""

    def __init__(self, workdir, header, netlist):
        self.workdir = os.path.abspath(workdir)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    def run(self, name, deck, **parameters):
        top = os.path.join(self.workdir, f"{name}.sp")
        lines = [f"* {name}  block run for the model parameters",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        if parameters:
            lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
        lines += [f".include {os.path.join(self.root, DECKS, deck + '.sp')}", ".end", ""]
        with open(top, "w") as handle:
            handle.write("\n".join(lines))

        log = os.path.join(self.workdir, f"{name}.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.workdir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            problems = [line.strip() for line in handle
                        if ERROR_PATTERN.search(line) and not line.startswith("Circuit:")]
        if result.returncode != 0 or problems:
            detail = problems[0] if problems else f"exit code {result.returncode}"
            raise MeasureError(f"ngspice failed on {name}: {detail} (see {log})")

    def data(self, filename, names, complex_values=False):
        path = os.path.join(self.workdir, filename)
        if not os.path.isfile(path):
            raise MeasureError(f"no data file {path}")
        with open(path) as handle:
            rows = [line for line in handle if line.strip()]
        if len(rows) > 1:
            return read_wrdata(path, names, complex_values)

        # a single operating point or frequency, which read_wrdata refuses
        width = 3 if complex_values else 2
        try:
            fields = np.array([float(field) for field in rows[0].split()]) if rows else np.array([])
        except ValueError:
            raise MeasureError(f"{path}: not a number: {rows[0].strip()}") from None
        if fields.size != width * len(names) or not np.all(np.isfinite(fields)):
            raise MeasureError(f"{path}: expected one row of {width * len(names)} finite numbers")
        result = {"x": fields[:1]}
        for index, name in enumerate(names):
            base = index * width
            value = fields[base + 1] + 1j * fields[base + 2] if complex_values else fields[base + 1]
            result[name] = np.array([value])
        return result


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    return float(np.mean(values[inside]))


def largest_jump(time, values, start, stop, span):
    """Time within start..stop at which values rise most from -span to +span."""
    grid = np.arange(start + 3 * span, stop - span, 20e-9)
    rise = np.interp(grid + span, time, values) - np.interp(grid - span, time, values)
    return float(grid[int(np.argmax(rise))])


def crossing(time, values, level, after, rising):
    """First time after 'after' at which values pass level in the given sense."""
    inside = time > after
    t, v = time[inside], values[inside]
    beyond = v >= level if rising else v <= level
    passes = np.flatnonzero(beyond[1:] & ~beyond[:-1]) + 1
    if passes.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after "
                           f"{after * 1e6:.2f} us")
    index = int(passes[0])
    fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def single(values, name):
    if values.size != 1:
        raise MeasureError(f"{name}: expected one value, got {values.size}")
    return values[0]


# --------------------------------------------------------------------------
# Passive blocks
# --------------------------------------------------------------------------

def divider(simulator):
    simulator.run("divider", "feedback_divider")
    dc = simulator.data("divider_dc.dat", ["vout", "bottom"])
    upper = -single(dc["vout"], "divider current")
    lower = single(dc["bottom"], "divider current")
    r_top = (VOUT - REFERENCE) / upper
    r_bottom = REFERENCE / lower

    from_vout = simulator.data("divider_vout.dat", ["fb"], complex_values=True)
    from_fb = simulator.data("divider_fb.dat", ["fb"], complex_values=True)
    omega = 2 * np.pi * single(from_vout["x"], "divider frequency")
    c_ff = single(from_vout["fb"], "fb current").imag / omega
    c_total = -single(from_fb["fb"], "fb current").imag / omega
    return {"r_top": r_top, "r_bottom": r_bottom, "c_ff": c_ff, "c_fb": c_total - c_ff}


def miller(simulator):
    simulator.run("miller", "miller_network")
    data = simulator.data("miller.dat", ["gate"], complex_values=True)
    frequency = data["x"]
    impedance = -1 / data["gate"]
    used = frequency <= 10e6
    omega = 2 * np.pi * frequency[used]

    # Z = r_z + (1 / c_c) / (j omega), solved on relative errors
    weight = 1 / np.abs(impedance[used])
    columns = np.stack([np.ones_like(omega), 1 / (1j * omega)], axis=1) * weight[:, None]
    target = impedance[used] * weight
    stacked = np.concatenate([columns.real, columns.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    r_z, elastance = solution
    model = r_z + elastance / (1j * omega)
    error = float(np.max(np.abs(model / impedance[used] - 1)))
    return {"c_c": 1 / elastance, "r_z": r_z}, {"miller_fit_error": error}


def output_capacitor(simulator):
    simulator.run("output_capacitor", "output_capacitor")
    data = simulator.data("output_capacitor.dat", ["vout"], complex_values=True)
    omega = 2 * np.pi * single(data["x"], "output capacitor frequency")
    return {"c_out": -single(data["vout"], "vout current").imag / omega}


# --------------------------------------------------------------------------
# Pass device
# --------------------------------------------------------------------------

def pass_sweep(simulator, range_high):
    """Drain, replica and vout-pin currents on the three gate ramps of one range."""
    label = "high" if range_high else "low"
    simulator.run(f"pass_{label}", "pass_device", range_high=range_high)
    data = simulator.data("pass_sweep.dat", ["supply", "sense", "pin", "gate", "vout"])
    os.replace(os.path.join(simulator.workdir, "pass_sweep.dat"),
               os.path.join(simulator.workdir, f"pass_sweep_{label}.dat"))
    time = data["x"]
    drain = -data["supply"] - data["sense"]
    ramps = []
    for start, stop in PASS_RAMPS:
        inside = (time >= start) & (time <= stop)
        order = np.argsort(data["gate"][inside])
        ramps.append({"gate": data["gate"][inside][order], "drain": drain[inside][order],
                      "pin": data["pin"][inside][order]})
    bleed = window_mean(time, drain - data["pin"], *PASS_OFF)
    return ramps, bleed


def gate_for_pin_current(ramp, current):
    """Gate voltage at which the pass device delivers current into vout."""
    gate, pin = ramp["gate"], ramp["pin"]
    # pin current falls as the gate rises
    if not pin.min() < current < pin.max():
        raise MeasureError(f"no gate voltage in the sweep gives {current * 1e3:.3g} mA")
    return float(np.interp(current, pin[::-1], gate[::-1]))


def pass_capacitances(simulator, vg, range_high, label, v_sense, v_bias):
    simulator.run(f"pass_capacitance_{label}", "pass_capacitance", range_high=range_high, vg=vg,
                  v_sense=v_sense, v_bias=v_bias)
    gate_drive = simulator.data("pass_gate_drive.dat", ["gate", "vout"], complex_values=True)
    vout_drive = simulator.data("pass_vout_drive.dat", ["gate", "vout"], complex_values=True)
    omega = 2 * np.pi * single(gate_drive["x"], "pass frequency")
    c_gate = -single(gate_drive["gate"], "gate current").imag / omega
    c_gd = single(vout_drive["gate"], "gate current").imag / omega
    c_vout = -single(vout_drive["vout"], "vout current").imag / omega
    return {"c_gs": c_gate - c_gd, "c_gd": c_gd, "c_db": c_vout - c_gd}


# --------------------------------------------------------------------------
# Error amplifier
# --------------------------------------------------------------------------

def amplifier_points(simulator, range_high, gates):
    label = "high" if range_high else "low"
    slots = len(gates)
    padded = list(gates) + [gates[-1]] * (3 - slots)
    simulator.run(f"amplifier_{label}", "error_amplifier", range_high=range_high, slots=slots,
                  vg1=padded[0], vg2=padded[1], vg3=padded[2])
    data = simulator.data("amplifier.dat", ["out", "fb_current", "sense", "supply", "fb", "sense_v", "bias_v"])
    os.replace(os.path.join(simulator.workdir, "amplifier.dat"),
               os.path.join(simulator.workdir, f"amplifier_{label}.dat"))
    time = data["x"]
    points = []
    for slot in range(slots):
        base = slot * SLOT

        def mean(window, name):
            return window_mean(time, data[name], base + window[0], base + window[1])

        sense = mean(SETTLED, "sense")
        drain = -mean(SETTLED, "supply") - sense
        sink = -mean(SINK_HOLD, "out")
        source = mean(SOURCE_HOLD, "out")

        inside = (time >= base + TRANSFER_RAMP[0]) & (time <= base + TRANSFER_RAMP[1])
        offset = data["fb"][inside] - REFERENCE
        current = data["out"][inside]
        order = np.argsort(offset)
        offset, current = offset[order], current[order]

        # gm at the input offset where the held output draws no current
        if not current.min() < 0 < current.max():
            raise MeasureError(f"the {label} range amplifier output never crosses zero current")
        balance = float(np.interp(0.0, current, offset))
        near = np.abs(offset - balance) <= 4e-3
        if np.count_nonzero(near) < 4:
            raise MeasureError("too few samples near the balance point for gm")
        gm = float(np.polyfit(offset[near], current[near], 1)[0])

        low, high = mean(OUTPUT_LOW, "out"), mean(OUTPUT_HIGH, "out")
        if max(abs(low), abs(high)) > 0.5 * sink:
            raise MeasureError(f"the {label} range amplifier drives {max(abs(low), abs(high)) * 1e6:.3g} uA "
                               "into its held output at zero input, so the over-voltage path is still on")
        ramp = mean(OUTPUT_RAMP, "out")
        r1 = OUTPUT_STEP[0] / (low - high)
        c_amp = (0.5 * (low + high) - ramp) / (OUTPUT_STEP[0] / OUTPUT_STEP[1])
        c_in = -(mean(INPUT_RAMP, "fb_current") - mean(INPUT_BEFORE, "fb_current")) \
            / (INPUT_STEP[0] / INPUT_STEP[1])

        # a coarse copy of the transfer, every 10 mV
        grid = np.round(np.arange(-0.15, 0.1501, 0.01), 3)
        coarse = np.interp(grid, offset, current)
        points.append({"vg": gates[slot], "isense": sense, "drain": drain, "it": sink,
                       "v_sense": mean(SETTLED, "sense_v"), "v_bias": mean(SETTLED, "bias_v"),
                       "source": source, "gm1": gm, "balance_offset": balance, "r1": r1,
                       "c_amp": c_amp, "c_in": c_in,
                       "transfer": {"offset_v": grid.tolist(), "current_a": coarse.tolist()},
                       "_sweep": (offset, current)})
    return points


# --------------------------------------------------------------------------
# Range buffer
# --------------------------------------------------------------------------

def range_times(simulator, vdd, vg, v_th):
    simulator.run("range_buffer", "range_buffer", vg=vg)
    data = simulator.data("range_buffer.dat", ["range", "request_h", "hard_h", "aux"])
    time = data["x"]
    half = vdd / 2
    hard_joined = crossing(time, data["hard_h"], half, RANGE_RISE, rising=True) - RANGE_RISE
    hard_released = crossing(time, data["hard_h"], half, RANGE_FALL, rising=False) - RANGE_FALL
    request_falls = crossing(time, data["request_h"], half, RANGE_FALL, rising=False) - RANGE_FALL
    # The request line falls within nanoseconds, but the segments conduct until
    # their gates have been pulled up to within a threshold of vin.
    segments_off = crossing(time, data["aux"], vdd - v_th, RANGE_FALL, rising=True) - RANGE_FALL
    if segments_off > RANGE_RISE - RANGE_FALL:
        raise MeasureError("the segment gates did not reach vin less a threshold before RANGE rose")
    return {"tau_rise": hard_joined, "tau_fall": segments_off}, {
        "hard_h_rise_s": hard_joined, "hard_h_fall_s": hard_released,
        "request_h_fall_s": request_falls, "segment_gates_off_s": segments_off}


# --------------------------------------------------------------------------
# Over-voltage pull-up
# --------------------------------------------------------------------------
# Times of overvoltage.sp: fb steps to +30 mV and to -20 mV, then ramps at
# 1 mV/us up through the trip and down through the release.
OV_STEP_ON, OV_STEP_OFF = 10.01e-6, 20.01e-6
OV_RAMP_UP, OV_RAMP_DOWN = (35e-6, 75e-6), (75e-6, 115e-6)
OV_JUMP_SPAN = 1e-6
LN2 = np.log(2.0)


def overvoltage(simulator, vdd, vg):
    """Current, trip, release and the two delays of the over-voltage path.

    The path switches as a comparator with hysteresis after a delay, so
    the current is read from its jump on the slow ramp, the delays from the
    steps and the thresholds from the ramps, each ramp crossing moved back
    by its delay. The model's lag reaches half way in ln 2 times its time
    constant.
    """
    simulator.run("overvoltage", "overvoltage", vdd=vdd, vg=vg)
    data = simulator.data("overvoltage.dat", ["out", "fb"])
    time, out, fb = data["x"], data["out"], data["fb"]

    # jump on the rising ramp, less the amplifier's own rise over the same span before it
    jump_time = largest_jump(time, out, *OV_RAMP_UP, OV_JUMP_SPAN)
    earlier, before, after = np.interp(jump_time + np.array([-3, -1, 1]) * OV_JUMP_SPAN, time, out)
    i_ov = float((after - before) - (before - earlier))
    if i_ov <= 0:
        raise MeasureError("the over-voltage path did not switch on during the rising ramp")

    full_on = window_mean(time, out, OV_STEP_OFF - 1e-6, OV_STEP_OFF - 0.05e-6)
    off = window_mean(time, out, OV_RAMP_UP[0] - 6e-6, OV_RAMP_UP[0] - 1e-6)
    on_delay = crossing(time, out, full_on - i_ov / 2, OV_STEP_ON, rising=True) - OV_STEP_ON
    off_delay = crossing(time, out, off + i_ov / 2, OV_STEP_OFF, rising=False) - OV_STEP_OFF

    middle = off + i_ov / 2
    trip_time = crossing(time, out, middle, OV_RAMP_UP[0], rising=True) - on_delay
    release_time = crossing(time, out, middle, OV_RAMP_DOWN[0], rising=False) - off_delay
    v_trip = float(np.interp(trip_time, time, fb)) - REFERENCE
    v_release = float(np.interp(release_time, time, fb)) - REFERENCE
    if not v_release < v_trip:
        raise MeasureError(f"over-voltage release {v_release * 1e3:.2f} mV is not below its trip")
    return ({"i_ov": i_ov, "v_trip": v_trip, "v_release": v_release,
             "tau_ov_on": on_delay / LN2, "tau_ov_off": off_delay / LN2},
            {"ov_on_delay_s": on_delay, "ov_off_delay_s": off_delay, "ov_gate": vg})


# --------------------------------------------------------------------------
# All blocks at one corner
# --------------------------------------------------------------------------

def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        values[name] = value
    return values


def measure(workdir):
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    temperature = float(settings["SIGNOFF_TEMP"])
    thermal_voltage = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    simulator = Simulator(workdir, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    parameters = {}
    points = {"vdd": vdd, "temperature": temperature}

    # divider, Miller network, output capacitor
    parameters.update(divider(simulator))
    miller_values, miller_points = miller(simulator)
    parameters.update(miller_values)
    points.update(miller_points)
    parameters.update(output_capacitor(simulator))
    divider_current = VOUT / (parameters["r_top"] + parameters["r_bottom"])

    # pass device sweeps
    high_ramps, bleed = pass_sweep(simulator, 1)
    low_ramps, _ = pass_sweep(simulator, 0)
    parameters["r_bleed"] = VOUT / bleed
    gates = {"high": [gate_for_pin_current(high_ramps[0], load + divider_current) for load in LOADS["high"]],
             "low": [gate_for_pin_current(low_ramps[0], load + divider_current) for load in LOADS["low"]]}

    def drain_at(ramp, vg):
        return float(np.interp(vg, ramp["gate"], ramp["drain"]))

    ratios = [drain_at(high_ramps[0], vg) / drain_at(low_ramps[0], vg) for vg in gates["high"]]
    segments = float(np.mean(ratios))
    parameters["segments_high"] = segments

    # one segment, fitted between half the lightest and twice the heaviest load
    lightest = drain_at(high_ramps[0], gates["high"][0]) / segments
    heaviest = drain_at(high_ramps[0], gates["high"][-1]) / segments
    ramp = high_ramps[0]
    per_segment = ramp["drain"] / segments
    window = (per_segment > 0.5 * lightest) & (per_segment < 2 * heaviest)
    vsg = vdd - ramp["gate"][window]
    i_spec, v_th, n_slope = fit_segment(vsg, per_segment[window], thermal_voltage)
    parameters.update({"i_spec": i_spec, "v_th": v_th, "n_slope": n_slope})
    high_error = worst_relative_error(segment_current(vsg, i_spec, v_th, n_slope, thermal_voltage),
                                      per_segment[window])
    low_window = (low_ramps[0]["drain"] > 0.5 * lightest) & (low_ramps[0]["drain"] < 2 * heaviest)
    low_vsg = vdd - low_ramps[0]["gate"][low_window]
    low_error = worst_relative_error(segment_current(low_vsg, i_spec, v_th, n_slope, thermal_voltage),
                                     low_ramps[0]["drain"][low_window])
    points["segment_fit"] = {"worst_error_high": high_error, "worst_error_low_range": low_error,
                             "vsg_min": float(vsg.min()), "vsg_max": float(vsg.max())}

    # error amplifier with the replica on its sense port
    amplifier = {label: amplifier_points(simulator, 1 if label == "high" else 0, gates[label])
                 for label in ("high", "low")}
    high, low = amplifier["high"], amplifier["low"]
    k_sense, it0_high = np.polyfit([p["isense"] for p in high], [p["it"] for p in high], 1)
    it0_low = float(np.mean([p["it"] - k_sense * p["isense"] for p in low]))
    parameters.update({"it0_high": float(it0_high), "it0_low": it0_low, "k_sense": float(k_sense)})
    every = high + low
    tails = np.array([p["it"] for p in every])
    gms = np.array([p["gm1"] for p in every])
    resistances = np.array([p["r1"] for p in every])
    parameters["gm_per_it"] = through_origin(tails, gms)

    # R1 spans decades between the loads, so R1 * It is fitted on a log scale
    parameters["r1_it"] = float(np.exp(np.mean(np.log(resistances * tails))))
    parameters["c_amp"] = float(np.mean([p["c_amp"] for p in every]))
    parameters["c_in"] = float(np.mean([p["c_in"] for p in every]))
    segment_zero = [p["drain"] / segments for p in high] + [p["drain"] for p in low]
    parameters["replica"] = float(np.mean([p["isense"] / drain for p, drain in zip(every, segment_zero)]))

    # output conductance at each load, and capacitances at the amplifier's sense and bias levels
    parameters["vsd_ref"] = vdd - VOUT
    lambdas = {"high": [], "low": []}
    capacitances = {"high": [], "low": []}
    load_points = {}
    for label, ramps in (("high", high_ramps), ("low", low_ramps)):
        for load, vg, point in zip(LOADS[label], gates[label], amplifier[label]):
            name = f"{label}_{load * 1e6:g}ua"
            drain = drain_at(ramps[0], vg)
            conductance = (drain_at(ramps[1], vg) - drain_at(ramps[2], vg)) / (2 * VOUT_STEP)
            lambdas[label].append(conductance / drain)
            caps = pass_capacitances(simulator, vg, 1 if label == "high" else 0, name,
                                     point["v_sense"], point["v_bias"])
            capacitances[label].append(caps)
            load_points[name] = {"vg": vg, "load": load, "pass_drain": drain, "gds": conductance,
                                 "lambda": conductance / drain, **caps}
    parameters["lambda"] = float(np.mean(lambdas["high"]))
    for label in ("high", "low"):
        for key in ("c_gs", "c_gd", "c_db"):
            parameters[f"{key}_{label}"] = float(np.mean([caps[key] for caps in capacitances[label]]))

    up_ratio, i_ov, v_ov, w_ov = fit_transfer([(*p["_sweep"], p["it"], p["gm1"]) for p in every])
    parameters.update({"up_ratio": up_ratio, "w_ov": w_ov})

    # the over-voltage path at the 1 mA gate voltage of the high range
    switching, switching_points = overvoltage(simulator, vdd, gates["high"][1])
    parameters.update(switching)
    points["overvoltage"] = {**switching_points, "transfer_fit_i_ov": i_ov, "transfer_fit_v_ov": v_ov}
    transfer_error = max(
        float(np.max(np.abs(amplifier_current(p["_sweep"][0], p["it"], p["gm1"], up_ratio, i_ov, v_ov, w_ov)
                            - p["_sweep"][1]))) / (p["it"] + i_ov)
        for p in every)
    points["fit_errors"] = {
        "it_against_isense_high": worst_relative_error(
            [it0_high + k_sense * p["isense"] for p in high], [p["it"] for p in high]),
        "gm_per_it": worst_relative_error(parameters["gm_per_it"] * tails, gms),
        "r1_it_worst_factor": float(np.exp(np.max(np.abs(np.log(resistances * tails / parameters["r1_it"]))))),
        "transfer_of_full_scale": transfer_error,
        "segment_high": high_error,
        "segment_low_range": low_error,
        "miller": miller_points["miller_fit_error"],
    }
    for label in ("high", "low"):
        for load, point in zip(LOADS[label], amplifier[label]):
            name = f"{label}_{load * 1e6:g}ua"
            point.pop("_sweep")
            load_points[name].update(point)
    points["loads"] = load_points
    points["lambda_each"] = lambdas

    # segment hand-over, at the 1 mA gate voltage of the high range
    times, time_points = range_times(simulator, vdd, gates["high"][1], v_th)
    parameters.update(times)
    points["range_edges"] = time_points

    for name, value in parameters.items():
        if not np.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
    return {"parameters": {name: float(value) for name, value in parameters.items()}, "points": points}


def main():
    try:
        workdir = os.environ.get("SIGNOFF_DIR")
        if not workdir:
            raise MeasureError("SIGNOFF_DIR is not set")
        result = measure(workdir)
    except MeasureError as error:
        sys.exit(f"model_params: {error}")
    with open(os.path.join(workdir, "model_parameters.json"), "w") as handle:
        json.dump(result, handle, indent=2, sort_keys=True)
    values = result["parameters"]
    report(it0_high_ua=values["it0_high"] * 1e6,
           it0_low_ua=values["it0_low"] * 1e6,
           k_sense_ratio=values["k_sense"],
           gm_per_it_per_v=values["gm_per_it"],
           r1_it_v=values["r1_it"],
           c_gs_high_pf=values["c_gs_high"] * 1e12,
           c_c_pf=values["c_c"] * 1e12,
           r_z_kohm=values["r_z"] * 1e-3,
           i_spec_ua=values["i_spec"] * 1e6,
           v_th_mv=values["v_th"] * 1e3,
           tau_rise_us=values["tau_rise"] * 1e6,
           tau_fall_us=values["tau_fall"] * 1e6)


if __name__ == "__main__":
    main()
