# ==========================================================================
# post.py  figures printed after each bench run
# ==========================================================================
import sys

import numpy as np

from . import MeasureError
from .data import read_wrdata, report, run_file
from .loop import tian_loop_gain, unity_gain, value_at
from .noise import integrated_rms
from .waveform import average, dropout, peak_excursion, settle_time

# --------------------------------------------------------------------------
# Timing shared with the ramp decks
# --------------------------------------------------------------------------
# Each ramp's start, and the window in which its result counts as final.
# startup.sp and bias_startup.sp use the same supply waveform.
RAMPS = [(0.0, 30e-6, 40e-6), (41.2e-6, 70e-6, 80e-6)]


def probe_gain(prefix):
    voltage = read_wrdata(run_file(f"{prefix}_voltage.dat"), ["fb_in", "fb_tap"], complex_values=True)
    current = read_wrdata(run_file(f"{prefix}_current.dat"), ["i_vinj"], complex_values=True)
    if not np.array_equal(voltage["x"], current["x"]):
        raise MeasureError("the probe's two runs have different frequencies")
    # vinj runs from fb_in to fb_tap, so the current on into the amplifier is -i(vinj)
    return voltage["x"], tian_loop_gain(voltage["fb_in"], voltage["fb_tap"], -current["i_vinj"])


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def loop():
    frequency, gain = probe_gain("loop")
    ugf, margin = unity_gain(frequency, gain)
    report(pm_deg=margin, ugf_khz=ugf / 1e3)


# nets that loop_handover.sp writes after its operating point
HANDOVER_NETS = ("vin", "request_h", "hard_h")


def handover_state(path):
    """Net voltages that loop_handover.sp writes as name and value pairs."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError:
        raise MeasureError(f"no state file {path}") from None
    if len(fields) != 2 * len(HANDOVER_NETS) or tuple(fields[0::2]) != HANDOVER_NETS:
        raise MeasureError(f"{path}: expected {' '.join(HANDOVER_NETS)} with a value each")
    try:
        values = [float(field) for field in fields[1::2]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: NaN or infinite values")
    return dict(zip(HANDOVER_NETS, values))


def loop_handover():
    # the margin counts only if the operating point is the hand-over itself
    state = handover_state(run_file("handover_state.txt"))
    if state["request_h"] < 0.5 * state["vin"]:
        raise MeasureError("request_h is low, so RANGE did not reach the range buffer")
    if state["hard_h"] > 0.5 * state["vin"]:
        raise MeasureError("hard_h is high, so the hard switch closed and the hand-over was not held")
    bare_and_island()


def bare_and_island():
    """Margins without and with the island capacitor, the lower one as pm_deg."""
    margins, frequencies = {}, {}
    for case, prefix in (("bare", "loop"), ("island", "loop_island")):
        frequency, gain = probe_gain(prefix)
        frequencies[case], margins[case] = unity_gain(frequency, gain)
    report(pm_deg=min(margins.values()), pm_bare_deg=margins["bare"], pm_island_deg=margins["island"],
           ugf_khz=frequencies["bare"] / 1e3, ugf_island_khz=frequencies["island"] / 1e3)


def psrr():
    supply = read_wrdata(run_file("psrr.dat"), ["vout"], complex_values=True)
    rejection_db = -20 * np.log10(np.abs(supply["vout"]))
    frequency, gain = probe_gain("psrr")
    ugf, _ = unity_gain(frequency, gain)
    report(psrr_10k_db=value_at(supply["x"], rejection_db, 10e3),
           psrr_100k_db=value_at(supply["x"], rejection_db, 100e3),
           ugf_khz=ugf / 1e3)


def noise():
    data = read_wrdata(run_file("noise.dat"), ["density"])
    report(noise_uvrms=integrated_rms(data["x"], data["density"], 10.0, 100e3) * 1e6)


def startup():
    data = read_wrdata(run_file("startup.dat"), ["vout"])
    time, vout = data["x"], data["vout"]
    settle, overshoot = [], []
    for start, final_from, final_to in RAMPS:
        final = average(time, vout, final_from, final_to)
        settle.append(settle_time(time, vout, start, final_to, final, 0.01))
        overshoot.append(peak_excursion(time, vout, start, final_to, final)[0])
    report(settle_us=max(settle) * 1e6, overshoot_mv=max(overshoot) * 1e3)


def bias_startup():
    data = read_wrdata(run_file("bias_startup.dat"), ["sink", "source"])
    time = data["x"]
    settle = []
    for name in ("sink", "source"):
        for start, final_from, final_to in RAMPS:
            final = average(time, data[name], final_from, final_to)
            if abs(final) < 1e-8:
                raise MeasureError(f"{name} current is {final:.3g} A once settled, so the reference did not start")
            settle.append(settle_time(time, data[name], start, final_to, final, 0.05))
    report(settle_us=max(settle) * 1e6)


def falls(source):
    """Index ranges of the runs where the source falls, at least ten points long."""
    falling = np.diff(source) < 0
    edges = np.flatnonzero(np.diff(np.concatenate(([0], falling.astype(int), [0]))))
    return [(start, stop + 1) for start, stop in zip(edges[::2], edges[1::2]) if stop - start >= 10]


def dropout_bench():
    data = read_wrdata(run_file("dropout.dat"), ["source", "vin", "vout"])
    runs = falls(data["source"])
    if len(runs) != 2:
        raise MeasureError(f"dropout.dat holds {len(runs)} falls of the input, not 2")
    readings, rise = [], []
    for a, b in runs:
        source, vout = data["source"][a:b], data["vout"][a:b]
        readings.append(dropout(source, vout, pin=data["vin"][a:b]))

        # highest output below 1.8 V in, against the output at 1.8 V
        reference = np.interp(1.8, source[::-1], vout[::-1])
        rise.append(np.max(vout[source <= 1.8]) - reference)
    first, second = readings
    report(dropout_mv=second * 1e3, dropout_rate_shift_mv=abs(first - second) * 1e3,
           dropout_rise_mv=max(rise) * 1e3)


BENCHES = {
    "loop": loop,
    "psrr": psrr,
    "noise": noise,
    "loop_fast": bare_and_island,
    "loop_handover": loop_handover,
    "startup": startup,
    "bias_startup": bias_startup,
    "dropout": dropout_bench,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m measure.post {{{','.join(sorted(BENCHES))}}}")
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
