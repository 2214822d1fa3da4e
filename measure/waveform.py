# ==========================================================================
# waveform.py  settling, overshoot, averages and dropout
# ==========================================================================
import numpy as np

from . import MeasureError


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("waveform too short or misshapen")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return time, values


def average(time, values, start, stop):
    """Time average of a waveform over a window."""
    time, values = _window(time, values, start, stop)
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def settle_time(time, values, start, stop, final, band):
    """Time from start until the waveform stays within band of final.

    band is relative (0.01 for 1 %). Returns stop - start if the waveform is
    still outside the band at the end of the window.
    """
    time, values = _window(time, values, start, stop)
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    error = np.abs(values[inside] - final) > band * abs(final)
    if not np.any(error):
        return 0.0
    last = np.nonzero(error)[0][-1]
    if last == t.size - 1:
        return stop - start
    # linear crossing into the band after the last sample outside it
    v0, v1 = values[inside][last], values[inside][last + 1]
    edge = final + np.sign(v0 - final) * band * abs(final)
    share = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def peak_excursion(time, values, start, stop, reference):
    """Largest rise above and fall below a reference within a window."""
    time, values = _window(time, values, start, stop)
    inside = (time >= start) & (time <= stop)
    segment = values[inside]
    return float(max(segment.max() - reference, 0.0)), float(max(reference - segment.min(), 0.0))


def dropout(supply, output, nominal_supply=1.8, drop=0.01, pin=None):
    """Input less output where the output first falls drop below its value at nominal_supply.

    The supply is swept downward. pin, where given, is the input at the
    block's pin behind the source impedance and takes the supply's place in
    the difference. Returns the dropout voltage in volts.
    """
    supply = np.asarray(supply, dtype=float)
    output = np.asarray(output, dtype=float)
    pin = supply if pin is None else np.asarray(pin, dtype=float)
    if pin.shape != supply.shape:
        raise MeasureError("pin voltage and supply differ in length")
    if supply.shape != output.shape or supply.size < 3:
        raise MeasureError("dropout sweep too short or misshapen")
    if np.any(np.diff(supply) >= 0):
        raise MeasureError("supply must fall through the sweep")
    if not supply[-1] <= nominal_supply <= supply[0]:
        raise MeasureError(f"sweep does not contain {nominal_supply} V")

    reference = np.interp(nominal_supply, supply[::-1], output[::-1])
    limit = (1 - drop) * reference
    below = np.nonzero((supply <= nominal_supply) & (output < limit))[0]
    if below.size == 0:
        raise MeasureError("output never fell 1 % within the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("output is already low at the start of the sweep")
    # crossing between the previous point and this one
    share = (output[index - 1] - limit) / (output[index - 1] - output[index])
    crossing_pin = pin[index - 1] + share * (pin[index] - pin[index - 1])
    return float(crossing_pin - limit)
