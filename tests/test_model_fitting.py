# ==========================================================================
# test_model_fitting.py  known-answer tests of the model parameter fits
# ==========================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.fitting import (amplifier_current, fit_rising_lag, fit_segment, fit_slope_path, fit_source_ratio,
                             levenberg_marquardt, rising_path_response, slope_current, slope_for_current,
                             segment_current, through_origin, worst_relative_error)
from measure.model_params import Simulator, crossing, window_mean

THERMAL_VOLTAGE = 0.025852


def test_levenberg_marquardt_finds_exponential_decay():
    time = np.linspace(0, 5, 40)
    data = 3.0 * np.exp(-time / 1.7)
    result = levenberg_marquardt(lambda p: p[0] * np.exp(-time / p[1]) - data, [1.0, 1.0])
    assert result == pytest.approx([3.0, 1.7], rel=1e-6)


# --------------------------------------------------------------------------
# Pass segment
# --------------------------------------------------------------------------

@pytest.mark.parametrize("i_spec, v_th, n_slope", [(38e-6, 0.58, 1.35), (12e-6, 0.75, 1.6)])
def test_segment_fit_recovers_its_parameters(i_spec, v_th, n_slope):
    vsg = np.linspace(0.45, 1.2, 120)
    current = segment_current(vsg, i_spec, v_th, n_slope, THERMAL_VOLTAGE)
    fitted = fit_segment(vsg, current, THERMAL_VOLTAGE)
    assert fitted == pytest.approx((i_spec, v_th, n_slope), rel=1e-4)


def test_segment_fit_refuses_negative_current():
    vsg = np.linspace(0.5, 1.0, 10)
    current = np.full(10, 1e-6)
    current[3] = -1e-9
    with pytest.raises(MeasureError):
        fit_segment(vsg, current, THERMAL_VOLTAGE)


# --------------------------------------------------------------------------
# Error amplifier
# --------------------------------------------------------------------------

def test_amplifier_current_limits():
    offset = np.array([-1.0, 0.0, 1.0])
    current = amplifier_current(offset, 10e-6, 100e-6, 1.3)
    assert current == pytest.approx([-10e-6, 0.0, 13e-6], abs=1e-10)


def test_amplifier_slope_at_zero_is_gm():
    step = 1e-6
    current = amplifier_current(np.array([-step, step]), 10e-6, 100e-6, 1.3)
    assert (current[1] - current[0]) / (2 * step) == pytest.approx(100e-6, rel=1e-6)


def test_source_ratio_fit_recovers_the_ratio():
    offset = np.linspace(-0.15, 0.15, 301)
    sweeps = []
    for tail, gm in ((9e-6, 90e-6), (18e-6, 160e-6), (5e-6, 60e-6)):
        sweeps.append((offset, amplifier_current(offset, tail, gm, 1.25), tail, gm))
    assert fit_source_ratio(sweeps) == pytest.approx(1.25, rel=1e-3)


# --------------------------------------------------------------------------
# Slope paths
# --------------------------------------------------------------------------

def test_slope_current_is_a_rounded_ramp():
    current = slope_current([-1e6, 1e6], 1e-10, 5e4, 1e3)
    assert current[0] == pytest.approx(0.0, abs=1e-12)
    assert current[1] == pytest.approx(1e-10 * (1e6 - 5e4), rel=1e-6)


def test_slope_current_stops_at_its_limit():
    current = slope_current([1e8], 3e-11, 8e4, 1e4, limit=12e-6)
    assert current[0] == pytest.approx(12e-6, rel=1e-6)


def test_slope_fit_recovers_gain_and_dead_zone():
    slopes = np.array([2e4, 5e4, 1e5, 2e5, 4e5])
    currents = slope_current(slopes, 3e-10, 3e4, 5e3)
    gain, dead_zone, width = fit_slope_path(slopes, currents)
    assert gain == pytest.approx(3e-10, rel=1e-3)
    assert dead_zone == pytest.approx(3e4, rel=1e-2)


def test_slope_fit_takes_the_best_width():
    # a path that rounds off towards its limit, as the rising path does
    slopes = np.array([2e4, 5e4, 1e5, 2e5])
    currents = np.array([2.1722, 17.2825, 38.747, 63.8376]) * 1e-6
    fits = [fit_slope_path(slopes, currents * scale) for scale in (1.0, 1.0001)]
    assert fits[0] == pytest.approx(fits[1], rel=1e-2)


def test_slope_for_current_inverts_the_path():
    currents = slope_current([1.5e5, 3e5], 7e-11, 1.2e5, 2e3)
    assert slope_for_current(currents, 7e-11, 1.2e5, 2e3) == pytest.approx([1.5e5, 3e5], rel=1e-9)
    with pytest.raises(MeasureError):
        slope_for_current([0.0], 7e-11, 1.2e5, 2e3)


def test_rising_lag_fit_recovers_charge_and_floor():
    step = 5e-9
    ramps = []
    for slope, length in ((5e4, 6e-6), (1e5, 3e-6), (2e5, 1.5e-6)):
        slopes = np.where(np.arange(0, length + 2e-6, step) < length, slope, 0.0)
        ramps.append((slopes, rising_path_response(slopes, step, 4e-10, 1.4e4, 10.0, 75e-6, 2.3e-11, 2.6e-5)))
    charge, floor = fit_rising_lag(ramps, step, 4e-10, 1.4e4, 10.0, 75e-6, (1e-11, 7.5e-6))
    assert charge == pytest.approx(2.3e-11, rel=1e-3)
    assert floor == pytest.approx(2.6e-5, rel=1e-3)


def test_slope_fit_needs_slopes_beyond_the_dead_zone():
    with pytest.raises(MeasureError):
        fit_slope_path([1e4, 2e4, 3e4], [0.0, 0.0, 1e-9])


# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

def test_through_origin_and_worst_error():
    x = np.array([1.0, 2.0, 4.0])
    assert through_origin(x, 3 * x) == pytest.approx(3.0)
    assert worst_relative_error([1.1, 2.0], [1.0, 2.0]) == pytest.approx(0.1)


# --------------------------------------------------------------------------
# Reading the block runs
# --------------------------------------------------------------------------

def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, values, 0.25, 0.5, rising=True) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        crossing(time, values, 0.25, 0.5, rising=False)


def test_window_mean_needs_samples():
    time = np.linspace(0, 1e-6, 11)
    assert window_mean(time, time * 2, 0.0, 1e-6) == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.01e-6, 0.05e-6)


def test_single_row_of_ac_data(tmp_path):
    (tmp_path / "one.dat").write_text(" 1.0e+06  2.0e-06 -3.0e-06  1.0e+06  4.0e-06  5.0e-06\n")
    simulator = Simulator(str(tmp_path), "header.spice", "cells.spice")
    data = simulator.data("one.dat", ["gate", "vout"], complex_values=True)
    assert data["gate"][0] == pytest.approx(2e-6 - 3e-6j)
    assert data["vout"][0] == pytest.approx(4e-6 + 5e-6j)
    with pytest.raises(MeasureError):
        simulator.data("one.dat", ["gate"], complex_values=True)
