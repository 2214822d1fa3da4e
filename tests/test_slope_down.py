# ==========================================================================
# test_slope_down.py  falling slope path read from a known path
# ==========================================================================
import os
import re

import numpy as np
import pytest

from measure import MeasureError
from measure.fitting import smooth_ramp
from measure.model_params import DOWN_RAMPS, FALLING_END, INPUT_RAMPS, slope_down

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "model", "slope_down.sp")
STEP = 5e-9
STOP = FALLING_END


def pwl_points(source):
    """Times and values of one PWL source of the deck."""
    with open(DECK) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    fields = line[line.index("pwl(") + 4:line.index(")")].split()
    times = [float(field.rstrip("u")) * (1e-6 if field.endswith("u") else 1) for field in fields[::2]]
    return np.array(times), np.array([float(field) for field in fields[1::2]])


def falling_segments(times, values):
    return [(times[index], times[index + 1], values[index + 1] - values[index])
            for index in range(len(times) - 1) if values[index + 1] < values[index]]


def test_ramp_tables_match_the_deck():
    for source, table in (("vout", DOWN_RAMPS), ("vdrop", INPUT_RAMPS)):
        times, values = pwl_points(source)
        segments = falling_segments(times, values)
        assert len(segments) == len(table)
        for segment, row in zip(segments, table):
            assert segment == pytest.approx(row, rel=1e-9, abs=1e-12)

        # each ramp holds its last level
        ends = [index + 1 for index in range(len(times) - 2) if values[index + 1] < values[index]]
        assert all(values[index + 1] == values[index] for index in ends)


# --------------------------------------------------------------------------
# A known path on the deck's ramps
# --------------------------------------------------------------------------

class RecordedRun:
    """Stands in for the simulator with a data file already written."""

    def __init__(self, workdir):
        self.workdir = str(workdir)

    def run(self, name, deck, **parameters):
        pass

    def data(self, filename, names):
        from measure.model_params import Simulator
        return Simulator.data(self, filename, names)


def write_known_path(folder, gain, dead_zone, limit, lag, weight, vdd=1.8):
    """The deck's run on a path whose lag acts ahead of its dead zone."""
    time = np.arange(0, STOP, STEP)
    vout = np.interp(time, *pwl_points("vout"))
    vin = vdd + np.interp(time, *pwl_points("vdrop"))
    drive = gain * (-np.gradient(vout, time) - weight * np.gradient(vin, time) - dead_zone)
    state = np.empty_like(drive)
    state[0] = drive[0]
    share = STEP / lag
    for index in range(1, time.size):
        state[index] = (state[index - 1] + share * drive[index]) / (1 + share)
    sink = limit - smooth_ramp(limit - smooth_ramp(state, gain * 200), gain * 200)
    pin = -1e-12 * np.gradient(vout, time)
    columns = [time, -sink, time, pin, time, vout, time, vin]
    np.savetxt(os.path.join(folder, "slope_down.dat"), np.column_stack(columns), fmt="%.12e")


def test_falling_path_is_read_back(tmp_path):
    write_known_path(tmp_path, gain=70e-12, dead_zone=0.12e6, limit=23e-6, lag=0.35e-6, weight=0.5)
    result = slope_down(RecordedRun(tmp_path), 1.8, 1.1)
    assert result["gain"] == pytest.approx(70e-12, rel=0.03)
    assert result["dead_zone"] == pytest.approx(0.12e6, rel=0.03)
    assert result["limit"] == pytest.approx(23e-6, rel=0.01)
    assert result["lag"] == pytest.approx(0.35e-6, rel=0.1)
    assert result["input_weight"] == pytest.approx(0.5, rel=0.1)


def test_falling_path_beyond_the_series_fails(tmp_path):
    write_known_path(tmp_path, gain=70e-12, dead_zone=0.12e6, limit=500e-6, lag=0.35e-6, weight=0.5)
    with pytest.raises(MeasureError, match="limit"):
        slope_down(RecordedRun(tmp_path), 1.8, 1.1)
