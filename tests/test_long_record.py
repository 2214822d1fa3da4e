# ==========================================================================
# test_long_record.py  the model record keeps to the pin table
# ==========================================================================
import numpy as np

from measure import long_record


def load_at(points, time):
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    return float(np.interp(time, times, values))


def test_record_length():
    _, _, events = long_record.sequence()
    steps = [event for event in events if event[1] == "load"]
    assert len(steps) >= long_record.MIN_STEPS
    assert max(event[0] for event in events) < long_record.RECORD_END


def test_load_rating_of_each_range():
    load_points, range_points, events = long_record.sequence()
    high = True
    for time, kind, level in events:
        if kind == "range":
            high = level > 0.5
            continue
        assert long_record.MIN_LOAD <= level <= long_record.FULL_LOAD[high] * (1 + 1e-9)


def test_range_edges_keep_to_the_pin_table():
    load_points, range_points, events = long_record.sequence()
    edges = [event for event in events if event[1] == "range"]
    assert any(level < 0.5 for _, _, level in edges)
    assert any(level > 0.5 for _, _, level in edges)
    for time, _, level in edges:
        if level < 0.5:
            # load within the low range's rating before RANGE falls
            assert load_at(load_points, time) <= long_record.LOW_RANGE_MAX
        else:
            # no more than 1 mA for 20 us after RANGE rises
            for offset in np.linspace(0, 20e-6, 41):
                assert load_at(load_points, time + offset) <= long_record.LOW_RANGE_MAX


def test_opening_matches_the_load_step_bench():
    load_points, _, _ = long_record.sequence()
    assert load_points[:len(long_record.OPENING)] == long_record.OPENING
    assert load_at(load_points, 50e-6) == 10e-3
    assert load_at(load_points, 70e-6) == 1e-3
