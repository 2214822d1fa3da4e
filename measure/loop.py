# ==========================================================================
# loop.py  loop gain by Tian's probe, margins
# ==========================================================================
import numpy as np

from . import MeasureError


def tian_loop_gain(v_forward, v_return, i_forward):
    """Return ratio T from the two injections of Tian's probe.

    Voltage run: a unit source between the return node and the forward
    input, v_forward and v_return being the node voltages on each side.
    Current run: a unit current into the joined node, i_forward being the
    part that flows into the forward input. T is positive at DC for
    negative feedback, so the closed loop goes as 1 / (1 + T).
    """
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_forward = np.asarray(i_forward, dtype=complex)
    if not (v_forward.shape == v_return.shape == i_forward.shape):
        raise MeasureError("probe vectors differ in length")
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("probe vector is zero: the probe is not in the loop")

    # Middlebrook's voltage and current return ratios, then their union
    t_voltage = -v_return / v_forward
    t_current = (1.0 - i_forward) / i_forward
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def unity_gain(frequency, gain):
    """Unity-gain frequency and phase margin in degrees.

    Takes the last downward crossing of |T| = 1, interpolated in log
    frequency, and the phase unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("loop data too short or misshapen")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"loop gain {magnitude_db[0]:.1f} dB at the lowest frequency")

    falling = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if falling.size == 0:
        raise MeasureError("loop gain never falls through 0 dB in the swept range")
    index = falling[-1]

    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    # phase that starts near -360 degrees has wrapped once more than a return ratio can
    phase_at -= 360.0 * np.round(phase[0] / 360.0)
    return 10 ** log_f, 180.0 + phase_at


def value_at(frequency, values, target):
    """A vector's value at one frequency, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    log_f = np.log10(frequency)
    return np.interp(np.log10(target), log_f, np.asarray(values, dtype=float))
