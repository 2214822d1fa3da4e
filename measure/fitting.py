# ==========================================================================
# fitting.py  least-squares fits for the model parameters
# ==========================================================================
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

def amplifier_current(input_offset, tail, gm, up_ratio, i_ov, v_ov, w_ov):
    """Output current of the amplifier into a held gate (sourcing positive).

    The main stage sinks at most the tail current and sources at most
    up_ratio times it, with the small-signal slope gm at zero input. The
    over-voltage path adds i_ov through a tanh step at v_ov.
    """
    input_offset = np.asarray(input_offset, dtype=float)
    sink = tail * np.tanh(gm * input_offset / tail)
    source = up_ratio * tail * np.tanh(gm * input_offset / (up_ratio * tail))
    main = np.where(input_offset < 0, sink, source)
    return main + i_ov * 0.5 * (1 + np.tanh((input_offset - v_ov) / w_ov))


def fit_transfer(sweeps):
    """up_ratio, i_ov, v_ov and w_ov shared by every load point.

    sweeps holds (input offset, current, tail, gm) for each point. The
    residuals are scaled by each point's tail so that every point weighs
    alike.
    """
    if not sweeps:
        raise MeasureError("no DC transfer to fit")
    top = max(float(np.max(current) - tail) for _, current, tail, _ in sweeps)
    if top <= 0:
        raise MeasureError("the amplifier sources no more than its tail, so no over-voltage path is seen")
    scale = np.array([1.0, 1e-5, 1e-2, 1e-3])

    def residual(normalised):
        up_ratio, i_ov, v_ov, w_ov = normalised * scale
        if up_ratio <= 0 or w_ov <= 0:
            return np.full(sum(offset.size for offset, *_ in sweeps), 1e3)
        parts = []
        for offset, current, tail, gm in sweeps:
            model = amplifier_current(offset, tail, gm, up_ratio, i_ov, v_ov, w_ov)
            parts.append((model - current) / tail)
        return np.concatenate(parts)

    # the over-voltage step is placed where the current first passes half its height
    offset, current, tail, gm = sweeps[0]
    half = np.argmax(current > 0.5 * (np.max(current) + 0.0))
    start = np.array([1.0, top, float(offset[half]), 3e-3]) / scale
    result = levenberg_marquardt(residual, start) * scale
    return tuple(float(value) for value in result)


def through_origin(x, y):
    """Slope of the least-squares line y = slope * x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    return float((x @ y) / (x @ x))


def worst_relative_error(model, data):
    model = np.asarray(model, dtype=float)
    data = np.asarray(data, dtype=float)
    return float(np.max(np.abs(model / data - 1)))
