# ==========================================================================
# fitting.py  least-squares fits for the model parameters
# ==========================================================================
import math

import numpy as np

from . import MeasureError


def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-10):
    """Parameters that minimise the sum of squares of residual(parameters).

    The Jacobian is taken by forward differences, so residual must be smooth
    and its parameters of similar scale.
    """
    parameters = np.asarray(start, dtype=float).copy()
    errors = residual(parameters)
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((errors.size, parameters.size))
        for index in range(parameters.size):
            step = 1e-6 * max(abs(parameters[index]), 1e-3)
            shifted = parameters.copy()
            shifted[index] += step
            jacobian[:, index] = (residual(shifted) - errors) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        improved = False
        while damping < 1e12:
            system = normal + damping * np.diag(np.diag(normal) + 1e-30)
            try:
                change = np.linalg.solve(system, -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = parameters + change
            trial_errors = residual(trial)
            trial_cost = float(trial_errors @ trial_errors)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            break
        converged = cost - trial_cost < tolerance * max(cost, 1e-300)
        parameters, errors, cost = trial, trial_errors, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged:
            break
    if not np.all(np.isfinite(parameters)):
        raise MeasureError("the fit did not converge")
    return parameters


# --------------------------------------------------------------------------
# Pass segment
# --------------------------------------------------------------------------

def segment_current(vsg, i_spec, v_th, n_slope, thermal_voltage):
    """Drain current of one pass segment at the reference drain voltage."""
    return i_spec * np.logaddexp(0.0, (vsg - v_th) / (2 * n_slope * thermal_voltage)) ** 2


def fit_segment(vsg, current, thermal_voltage):
    """i_spec, v_th and n_slope fitted to the logarithm of the current."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    if vsg.size < 5 or np.any(current <= 0):
        raise MeasureError("the segment fit needs at least five positive currents")
    log_current = np.log(current)

    def residual(parameters, n_slope=None):
        log_spec, v_th, slope = parameters if n_slope is None else (*parameters, n_slope)
        shape = np.logaddexp(0.0, (vsg - v_th) / (2 * slope * thermal_voltage))
        return log_spec + 2 * np.log(shape) - log_current

    # coarse search over the threshold, then a full fit from the best
    best = None
    for v_th in np.linspace(vsg.min() - 0.3, vsg.max(), 61):
        shape = np.logaddexp(0.0, (vsg - v_th) / (2 * 1.5 * thermal_voltage))
        log_spec = np.mean(log_current - 2 * np.log(shape))
        errors = residual((log_spec, v_th, 1.5))
        cost = float(errors @ errors)
        if best is None or cost < best[0]:
            best = (cost, log_spec, v_th)
    log_spec, v_th, n_slope = levenberg_marquardt(residual, [best[1], best[2], 1.5])
    if n_slope <= 0:
        raise MeasureError(f"the segment fit gave a slope factor of {n_slope:.3g}")
    return float(np.exp(log_spec)), float(v_th), float(n_slope)


# --------------------------------------------------------------------------
# Error amplifier
# --------------------------------------------------------------------------

def amplifier_current(input_offset, tail, gm, up_ratio):
    """Output current of the amplifier into a held gate (sourcing positive).

    The main stage sinks at most the tail current and sources at most
    up_ratio times it, with the small-signal slope gm at zero input.
    """
    input_offset = np.asarray(input_offset, dtype=float)
    sink = tail * np.tanh(gm * input_offset / tail)
    source = up_ratio * tail * np.tanh(gm * input_offset / (up_ratio * tail))
    return np.where(input_offset < 0, sink, source)


def fit_source_ratio(sweeps):
    """up_ratio shared by every load point.

    sweeps holds (input offset, current, tail, gm) for each point. The
    residuals are scaled by each point's tail so that every point weighs
    alike.
    """
    if not sweeps:
        raise MeasureError("no DC transfer to fit")

    def residual(parameters):
        up_ratio = parameters[0]
        if up_ratio <= 0:
            return np.full(sum(offset.size for offset, *_ in sweeps), 1e3)
        return np.concatenate([(amplifier_current(offset, tail, gm, up_ratio) - current) / tail
                               for offset, current, tail, gm in sweeps])

    return float(levenberg_marquardt(residual, [1.0])[0])


# --------------------------------------------------------------------------
# Slope paths
# --------------------------------------------------------------------------

def smooth_ramp(x, width):
    """Zero below the origin, x above it, rounded over about width."""
    x = np.asarray(x, dtype=float) / width
    return width * np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def slope_current(slope, gain, dead_zone, width, limit=np.inf):
    """Path current against the slope that drives it, with an optional limit."""
    current = gain * smooth_ramp(np.asarray(slope, dtype=float) - dead_zone, width)
    if np.isfinite(limit):
        current = limit - smooth_ramp(limit - current, gain * width)
    return current


def slope_for_current(current, gain, dead_zone, width):
    """Slope at which an unlimited path gives current, the inverse of slope_current."""
    scaled = np.asarray(current, dtype=float) / (gain * width)
    if np.any(scaled <= 0):
        raise MeasureError("a path gives no slope for a current of zero or less")
    softplus_inverse = np.where(scaled > 30, scaled, np.log(np.expm1(np.minimum(scaled, 30))))
    return dead_zone + width * softplus_inverse


def fit_slope_path(slopes, currents, limit=np.inf):
    """gain, dead zone and rounding width of a path from settled currents.

    The slopes must straddle the dead zone, two of them beyond it at least.
    """
    slopes, currents = np.asarray(slopes, dtype=float), np.asarray(currents, dtype=float)
    beyond = currents > 0.1 * currents.max()
    if np.count_nonzero(beyond) < 2 or currents.max() <= 0:
        raise MeasureError("fewer than two slopes drive the path beyond its dead zone")
    gain, offset = np.polyfit(slopes[beyond][:2], currents[beyond][:2], 1)
    if gain <= 0:
        raise MeasureError("the path current does not grow with the slope")
    span = float(slopes.max() - slopes.min())

    # Gain and width are fitted on log scales, the dead zone in units of the
    # span. A width below a ten-thousandth of the span no longer shows in the
    # currents, so it is held there.
    def unpack(parameters):
        return (gain * np.exp(np.clip(parameters[0], -5, 5)), parameters[1] * span,
                span * np.exp(np.clip(parameters[2], -9.2, 5)))

    def residual(parameters):
        return (slope_current(slopes, *unpack(parameters), limit) - currents) / currents.max()

    # The cost has a local minimum for each decade of width, so the fit
    # starts from several widths and keeps the best.
    best = None
    for width in (1e-3, 1e-2, 1e-1):
        fitted = levenberg_marquardt(residual, [0.0, -offset / gain / span, np.log(width)])
        errors = residual(fitted)
        if best is None or errors @ errors < best[0]:
            best = (float(errors @ errors), fitted)
    return tuple(float(value) for value in unpack(best[1]))


def rising_path_response(slopes, step, gain, dead_zone, width, limit, charge, floor):
    """Current of the model's rising path for slopes sampled every step seconds.

    The state follows the gain times the slope past the dead zone at the
    rate (carried current + floor) / charge, and only the output is cut at
    zero and at the limit, as in the Verilog-A model.
    """
    rounding = gain * width
    target = smooth_ramp(gain * (np.asarray(slopes, dtype=float) - dead_zone) + limit, rounding) - limit
    state = np.empty_like(target)
    state[0] = target[0]
    for index in range(1, target.size):
        scaled = state[index - 1] / rounding
        carried = state[index - 1] if scaled > 30 else rounding * math.log1p(math.exp(scaled))
        share = (carried + floor) / charge * step
        state[index] = (state[index - 1] + share * target[index]) / (1 + share)
    return limit - smooth_ramp(limit - smooth_ramp(state, rounding), rounding)


def fit_rising_lag(ramps, step, gain, dead_zone, width, limit, start):
    """charge and floor of the rising path's lag from its measured ramps.

    ramps holds (slopes, currents) sampled every step seconds, and start
    is the (charge, floor) the fit begins from.
    """
    def unpack(parameters):
        return tuple(value * np.exp(np.clip(parameter, -10, 10)) for value, parameter in zip(start, parameters))

    def residual(parameters):
        path = (gain, dead_zone, width, limit, *unpack(parameters))
        return np.concatenate([(rising_path_response(slopes, step, *path) - currents) / limit
                               for slopes, currents in ramps])

    return tuple(float(value) for value in unpack(levenberg_marquardt(residual, [0.0, 0.0])))


def through_origin(x, y):
    """Slope of the least-squares line y = slope * x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    return float((x @ y) / (x @ x))


def worst_relative_error(model, data):
    model = np.asarray(model, dtype=float)
    data = np.asarray(data, dtype=float)
    return float(np.max(np.abs(model / data - 1)))
