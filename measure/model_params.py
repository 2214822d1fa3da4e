# ==========================================================================
# model_params.py  Verilog-A model parameters from block simulations
# ==========================================================================
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasureError
from .data import read_wrdata, report
from .fitting import (amplifier_current, fit_rising_lag, fit_segment, fit_slope_path, fit_source_ratio,
                      segment_current, slope_for_current, through_origin, worst_relative_error)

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
# Slope paths and over-voltage enable
# --------------------------------------------------------------------------
# Ramps of slope_up.sp and slope_down.sp as (start, stop, volts) of the
# swept pin. Each path's current is read against the level held before its
# ramp, the slope from the ramp and the capacitance from the jump in the
# pin's current where the ramp ends. The vin ramps of slope_down.sp each
# fill the last third of one of its longer output ramps.
UP_RAMPS     = [(10e-6, 25e-6, 0.3), (48e-6, 54e-6, 0.3), (77e-6, 80e-6, 0.3), (103e-6, 104.5e-6, 0.3)]
FALLING_SLOPES = [0.02e6 * 1.25 ** index for index in range(23)]   # V/s
FALLING_LONGEST = 6e-6
FALLING_DEEPEST = 0.9


def falling_return(stop, swing):
    """Ends in us of the hold and of the return after an output ramp that ends at stop us."""
    held = round(stop + 0.6, 3)
    return held, round(held + max(0.3, -swing), 3)


def falling_ramps():
    """Output ramps of slope_down.sp, the vin ramps on them, and the deck's end.

    Each output ramp lasts FALLING_LONGEST or falls by FALLING_DEEPEST, holds
    0.6 us and returns at 1 V/us or within 0.3 us, and the next starts 1.5 us
    later on the next 0.1 us. Ramps of 1.8 us or more carry a 0.1 V vin ramp
    over their last third. Times are rounded to 1 ns and swings to 1 mV, as
    scripts/slope_down_ramps.py types them into the deck.
    """
    output, inputs = [], []
    start = 10.0
    for slope in FALLING_SLOPES:
        duration = min(FALLING_LONGEST, FALLING_DEEPEST / slope) * 1e6
        swing = round(slope * 1e-6 * duration, 3)
        stop = round(start + duration, 3)
        output.append((start * 1e-6, stop * 1e-6, -swing))
        if duration >= 1.8:
            inputs.append((round(stop - duration / 3, 3) * 1e-6, stop * 1e-6, -0.1))
        _, back = falling_return(stop, -swing)
        start = math.ceil(round((back + 1.5) * 10, 6)) / 10
    return output, inputs, start * 1e-6


DOWN_RAMPS, INPUT_RAMPS, FALLING_END = falling_ramps()
STEEP_RAMP   = (127.5e-6, 127.8e-6)
ENABLE_HELD  = (165e-6, 171e-6)
ENABLE_RAMP  = (180e-6, 186e-6)
ENABLE_STEP  = 210e-6
ENABLE_SLOPE = 5e3
SETTLED_SHARE = 0.05
BRACKET_SHARE = 0.02
LINEAR_SHARES = (0.1, 0.7)
LAG_STEP      = 5e-9


def ramp_response(time, current, start, stop, floor=SETTLED_SHARE * 1e-9):
    """Path current at the ramp's end against the level before it, and whether it had settled.

    It has settled when the last fifth of the ramp moved it by less than
    SETTLED_SHARE of its value or by less than floor.
    """
    before = window_mean(time, current, start - 1e-6, start - 0.05e-6)
    span = stop - start
    end = float(np.interp(stop - 0.02 * span, time, current))
    earlier = float(np.interp(stop - 0.22 * span, time, current))
    return end - before, abs(end - earlier) <= max(SETTLED_SHARE * abs(end - before), floor)


def pin_capacitance(time, current, ramps):
    values = []
    for start, stop, swing in ramps:
        slope = swing / (stop - start)
        during = float(np.interp(stop - 0.02e-6, time, current))
        after = window_mean(time, current, stop + 0.3e-6, stop + 0.5e-6)
        values.append((after - during) / slope)
    return float(np.median(values))


def rise_time(time, current, start, level, share=1 - np.exp(-1)):
    """Time from start until current has gone share of the way to level."""
    before = window_mean(time, current, start - 1e-6, start - 0.05e-6)
    target = before + share * (level - before)
    return crossing(time, current, target, start, rising=level > before) - start


def slope_up(simulator, vdd, vg, range_high):
    label = "high" if range_high else "low"
    name = f"slope_up_{label}"
    simulator.run(name, "slope_up", vdd=vdd, vg=vg, range_high=range_high)
    os.replace(os.path.join(simulator.workdir, "slope_up.dat"),
               os.path.join(simulator.workdir, f"{name}.dat"))
    data = simulator.data(f"{name}.dat", ["out", "pin", "vout", "fb"])
    time, out = data["x"], data["out"]

    slopes, currents = [], []
    for start, stop, swing in UP_RAMPS:
        current, settled = ramp_response(time, out, start, stop)
        if settled:
            slopes.append(swing / (stop - start))
            currents.append(current)
    if len(slopes) < 3:
        raise MeasureError(f"fewer than three rising ramps settle in the {label} range")

    # the 1 V/us ramp asks far beyond the path's reach, so its peak is the limit
    before = window_mean(time, out, STEEP_RAMP[0] - 1e-6, STEEP_RAMP[0] - 0.05e-6)
    within = (time >= STEEP_RAMP[0]) & (time <= STEEP_RAMP[1] + 2e-6)
    limit = float(np.max(out[within])) - before
    if limit < max(currents):
        raise MeasureError(f"the {label} rising path gives less on the steep ramp than on the slow ones")

    # The path rounds off softly into its limit, which the model's sharp
    # limit cannot follow, so only the ramps below the knee are fitted.
    linear = [index for index, current in enumerate(currents) if current < LINEAR_SHARES[1] * limit]
    if len(linear) < 3:
        raise MeasureError(f"fewer than three settled rising ramps stay below the {label} path's limit")
    gain, dead_zone, width = fit_slope_path(np.array(slopes)[linear], np.array(currents)[linear])

    # rise times for the fit's start
    driven = [index for index in range(len(slopes)) if currents[index] > 0.1 * max(currents)]
    if len(driven) < 2:
        raise MeasureError(f"fewer than two rising ramps drive the {label} path for its lag")
    lags = [rise_time(time, out, UP_RAMPS[index][0], currents[index]) for index in driven]

    # The diode node settles faster the more current it carries, and the
    # path gives nothing until the lagged slope has passed the dead zone, so
    # a rise time is no lag. The model's own equations run on every ramp
    # instead, and its charge and floor are fitted to the measured currents.
    ramps = []
    for start, stop, _ in UP_RAMPS:
        grid = np.arange(start - 0.5e-6, stop + 1.5e-6, LAG_STEP)
        held = window_mean(time, out, start - 1e-6, start - 0.05e-6)
        ramps.append((np.gradient(np.interp(grid, time, data["vout"]), grid),
                      np.interp(grid, time, out) - held))
    floor = 0.1 * limit
    charge, floor = fit_rising_lag(ramps, LAG_STEP, gain, dead_zone, width, limit,
                                   (float(np.median(lags)) * (float(np.median(currents)) + floor), floor))
    result = {"gain": gain, "dead_zone": dead_zone, "width": width, "limit": limit,
              "lag_charge": charge, "lag_floor": floor, "lags": lags,
              "capacitance": pin_capacitance(time, data["pin"], UP_RAMPS),
              "slopes": slopes, "currents": currents}
    if range_high:
        result.update(enable(time, out, data["fb"]))
    return result


def enable(time, out, fb):
    """Threshold, width and lag of the over-voltage enable, from the rising path's current."""
    grid = np.linspace(0, 1, 301)
    held = np.interp(ENABLE_HELD[0] + grid * (ENABLE_HELD[1] - ENABLE_HELD[0]), time, out)
    moving = np.interp(ENABLE_RAMP[0] + grid * (ENABLE_RAMP[1] - ENABLE_RAMP[0]), time, out)
    offset = np.interp(ENABLE_RAMP[0] + grid * (ENABLE_RAMP[1] - ENABLE_RAMP[0]), time, fb) - REFERENCE
    path = moving - held
    if path[-1] <= 0:
        raise MeasureError("the rising path does not switch on as fb passes ref")
    share = path / path[-1]

    # the step gives the lag, by which each ramp crossing is moved back
    step_level = window_mean(time, out, ENABLE_STEP + 3e-6, ENABLE_STEP + 4e-6)
    lag = rise_time(time, out, ENABLE_STEP, step_level)
    shift = ENABLE_SLOPE * lag

    def at(level):
        index = int(np.argmax(share >= level))
        if index == 0:
            raise MeasureError(f"the enable never passes {level:.0%} on the fb ramp")
        return float(np.interp(level, share[index - 1:index + 1], offset[index - 1:index + 1])) - shift

    low, middle, high = at(0.25), at(0.5), at(0.75)
    return {"threshold": middle, "enable_width": (high - low) / (2 * np.arctanh(0.5)), "enable_lag": lag}


def slope_down(simulator, vdd, vg):
    simulator.run("slope_down", "slope_down", vdd=vdd, vg=vg, range_high=1)
    data = simulator.data("slope_down.dat", ["out", "pin", "vout", "vin"])
    time, out = data["x"], -data["out"]

    # output ramps before vin falls
    inputs = [next((index for index, (inner, _, _) in enumerate(INPUT_RAMPS) if start < inner < stop), None)
              for start, stop, _ in DOWN_RAMPS]
    quiet = [(start, stop if index is None else INPUT_RAMPS[index][0]) for (start, stop, _), index
             in zip(DOWN_RAMPS, inputs)]
    slopes = np.array([-swing / (stop - start) for start, stop, swing in DOWN_RAMPS])
    currents = np.array([ramp_response(time, out, start, end)[0] for start, end in quiet])
    limit = float(currents.max())
    if currents[0] > BRACKET_SHARE * limit:
        raise MeasureError("the slowest falling ramp already drives the path beyond its dead zone")
    if currents[-2:].min() < (1 - BRACKET_SHARE) * limit:
        raise MeasureError("the steepest falling ramps do not hold the path at its limit")

    # gain, dead zone and width below the knee
    settled = np.array([ramp_response(time, out, start, end, floor=BRACKET_SHARE * limit)[1]
                        for start, end in quiet])
    linear = settled & (currents < LINEAR_SHARES[1] * limit)
    if np.count_nonzero(linear) < 3:
        raise MeasureError("fewer than three settled falling ramps stay below the sink limit")
    gain, dead_zone, width = fit_slope_path(slopes[linear], currents[linear])

    # The lag acts on the slope ahead of the dead zone, so a ramp's current
    # reaches 63 % of its settled value only once the lagged slope has
    # come far enough past the dead zone to give that much.
    driven = np.flatnonzero(settled & (currents > LINEAR_SHARES[0] * limit)
                            & (currents < LINEAR_SHARES[1] * limit))
    if driven.size == 0:
        raise MeasureError("no settled falling ramp drives the path between its dead zone and limit")
    share = 1 - np.exp(-1)
    lags = []
    for index in driven:
        lagged = slope_for_current(share * currents[index], gain, dead_zone, width)
        rise = rise_time(time, out, DOWN_RAMPS[index][0], currents[index], share)
        lags.append(float(-rise / np.log(1 - lagged / slopes[index])))
    lag = float(np.median(lags))

    # Each vin ramp rides on a settled output ramp and is read from its own
    # start, since the output ramp still creeps up over the microsecond
    # before it. Its end is read through the lag.
    input_slopes, weights = [], []
    for ramp, index in enumerate(inputs):
        if index is None or not settled[ramp]:
            continue
        start, stop, swing = INPUT_RAMPS[index]
        late = stop - 0.02 * (stop - start)
        held, end = np.interp([start, late], time, out)
        step = (end - held) / (1 - np.exp(-(late - start) / lag))
        base = currents[ramp]
        if base < LINEAR_SHARES[0] * limit or base + step > LINEAR_SHARES[1] * limit:
            continue
        input_slope = -swing / (stop - start)
        moved = (slope_for_current(base + step, gain, dead_zone, width)
                 - slope_for_current(base, gain, dead_zone, width))
        input_slopes.append(input_slope)
        weights.append(float(moved / input_slope))
    if not weights:
        raise MeasureError("no vin ramp drives the falling path between its dead zone and limit")
    return {"gain": gain, "dead_zone": dead_zone, "width": width, "limit": limit, "lag": lag,
            "input_weight": float(np.mean(weights)),
            "capacitance": pin_capacitance(time, data["pin"], DOWN_RAMPS),
            "slopes": slopes.tolist(), "currents": currents.tolist(), "settled": settled.tolist(),
            "lags": lags, "input_slopes": input_slopes, "input_weights": weights}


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

    up_ratio = fit_source_ratio([(*p["_sweep"], p["it"], p["gm1"]) for p in every])
    parameters["up_ratio"] = up_ratio
    transfer_error = max(
        float(np.max(np.abs(amplifier_current(p["_sweep"][0], p["it"], p["gm1"], up_ratio)
                            - p["_sweep"][1]))) / p["it"]
        for p in every)

    # slope paths at the 1 mA gate voltage of each range
    rising = {label: slope_up(simulator, vdd, gates[label][1], label == "high") for label in ("high", "low")}
    falling = slope_down(simulator, vdd, gates["high"][1])
    high_rise = rising["high"]
    parameters.update({
        "k_up_high":   high_rise["gain"],
        "k_up_low":    rising["low"]["gain"],
        "s_up":        high_rise["dead_zone"],
        "w_up":        high_rise["width"],
        "i_max_up_high": high_rise["limit"],
        "i_max_up_low":  rising["low"]["limit"],
        "lag_charge":  high_rise["lag_charge"],
        "lag_floor":   high_rise["lag_floor"],
        "v_enable":    high_rise["threshold"],
        "w_enable":    high_rise["enable_width"],
        "tau_enable":  high_rise["enable_lag"],
        "k_down":      falling["gain"],
        "s_down":      falling["dead_zone"],
        "w_down":      falling["width"],
        "i_max_down":  falling["limit"],
        "tau_down":    falling["lag"],
        "input_weight": falling["input_weight"],
        "c_slope":     high_rise["capacitance"],
    })
    points["slope_paths"] = {"rising": rising, "falling": falling}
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
