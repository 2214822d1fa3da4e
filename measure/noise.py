# ==========================================================================
# noise.py  integrated output noise
# ==========================================================================
import numpy as np

from . import MeasureError


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density (V/rtHz) between two frequencies.

    Integrates the power density by the trapezoid rule in log frequency,
    which suits a log sweep, and needs the sweep to cover both ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("noise data too short or misshapen")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz misses {low:g} to {high:g} Hz")

    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    f = frequency[inside]
    power = density[inside] ** 2
    # d f = f d(ln f)
    log_f = np.log(f)
    integrand = power * f
    total = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_f))
    return float(np.sqrt(total))
