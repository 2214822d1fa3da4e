# ==========================================================================
# test_measure.py  known-answer tests of the bench measurements
# ==========================================================================
import os

import numpy as np
import pytest

from measure import MeasureError
from measure import post
from measure.data import read_wrdata
from measure.loop import tian_loop_gain, unity_gain, value_at
from measure.noise import integrated_rms
from measure.waveform import average, dropout, peak_excursion, settle_time

FREQUENCY = np.logspace(1, 9, 641)


# --------------------------------------------------------------------------
# Loop gain
# --------------------------------------------------------------------------

def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def probe_readings(gain, source_ratio):
    """Node voltages and current of Tian's two runs on a loaded loop.

    The forward path is a Thevenin source -gain * v_in behind an impedance
    source_ratio times the input impedance, so the true return ratio is
    gain / (1 + source_ratio).
    """
    v_forward = 1 / (1 + gain + source_ratio)
    v_return = -(gain + source_ratio) * v_forward
    node = 1 / (1 + (1 + gain) / source_ratio)
    return v_forward, v_return, node


def test_tian_recovers_loaded_loop():
    gain = two_pole(FREQUENCY, 1e4, 100.0, 2e6)
    ratio = 0.3 + 0.1j * FREQUENCY / 1e6
    result = tian_loop_gain(*probe_readings(gain, ratio))
    assert np.allclose(result, gain / (1 + ratio), rtol=1e-9)


def test_tian_rejects_dead_probe():
    zeros = np.zeros(4, dtype=complex)
    with pytest.raises(MeasureError):
        tian_loop_gain(zeros, zeros + 1, zeros + 1)


def test_unity_gain_two_pole_margin():
    pole1, pole2, dc_gain = 100.0, 2e6, 1e4
    ugf, margin = unity_gain(FREQUENCY, two_pole(FREQUENCY, dc_gain, pole1, pole2))
    exact = np.abs(two_pole(np.array([ugf]), dc_gain, pole1, pole2))[0]
    expected = 180 - np.degrees(np.arctan(ugf / pole1) + np.arctan(ugf / pole2))
    assert exact == pytest.approx(1.0, rel=0.01)
    assert 0.9e6 < ugf < 1.0e6
    assert margin == pytest.approx(expected, abs=0.3)
    assert 60 < margin < 70


def test_unity_gain_sign_flip_loses_margin():
    gain = two_pole(FREQUENCY, 1e4, 100.0, 2e6)
    _, good = unity_gain(FREQUENCY, gain)
    _, flipped = unity_gain(FREQUENCY, -gain)
    assert abs(good - flipped) == pytest.approx(180, abs=0.5)


def test_unity_gain_takes_last_crossing():
    gain = two_pole(FREQUENCY, 1e4, 100.0, 2e6)
    # a peak that lifts the gain back over 0 dB near 10 MHz
    bump = 1 + 150 * np.exp(-((np.log10(FREQUENCY) - 7) / 0.1) ** 2)
    ugf, _ = unity_gain(FREQUENCY, gain * bump)
    assert ugf > 5e6


def test_unity_gain_errors():
    with pytest.raises(MeasureError):
        unity_gain(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(MeasureError):
        unity_gain(FREQUENCY, np.full(FREQUENCY.size, 0.1 + 0j))
    with pytest.raises(MeasureError):
        unity_gain(FREQUENCY[::-1], two_pole(FREQUENCY, 1e4, 100.0, 2e6))


def test_value_at_interpolates_and_bounds():
    assert value_at(FREQUENCY, np.log10(FREQUENCY), 1e4) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        value_at(FREQUENCY, FREQUENCY, 1.0)


# --------------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------------

def test_white_noise():
    frequency = np.logspace(1, 5, 161)
    rms = integrated_rms(frequency, np.full(frequency.size, 10e-9), 10.0, 100e3)
    assert rms == pytest.approx(10e-9 * np.sqrt(100e3 - 10), rel=2e-3)


def test_flicker_noise():
    frequency = np.logspace(1, 5, 161)
    coefficient = 1e-12
    rms = integrated_rms(frequency, np.sqrt(coefficient / frequency), 10.0, 100e3)
    assert rms == pytest.approx(np.sqrt(coefficient * np.log(1e4)), rel=1e-3)


def test_noise_band_only():
    frequency = np.logspace(0, 6, 241)
    density = np.where(frequency > 100e3, 1e-6, 10e-9)
    rms = integrated_rms(frequency, density, 10.0, 100e3)
    assert rms == pytest.approx(10e-9 * np.sqrt(100e3 - 10), rel=2e-3)


def test_noise_errors():
    frequency = np.logspace(2, 5, 50)
    with pytest.raises(MeasureError):
        integrated_rms(frequency, np.ones(50) * 1e-9, 10.0, 100e3)
    with pytest.raises(MeasureError):
        integrated_rms(np.logspace(1, 5, 50), -np.ones(50), 10.0, 100e3)


# --------------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------------

def test_settle_time_exponential():
    time = np.linspace(0, 50e-6, 50001)
    tau = 2e-6
    values = 1.2 * (1 - np.exp(-time / tau))
    settle = settle_time(time, values, 0.0, 50e-6, 1.2, 0.01)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settle_time_counts_late_excursion():
    time = np.linspace(0, 40e-6, 40001)
    values = np.full(time.size, 1.2)
    values[(time > 15e-6) & (time < 16e-6)] = 1.1
    assert settle_time(time, values, 0.0, 40e-6, 1.2, 0.01) == pytest.approx(16e-6, abs=2e-9)
    assert settle_time(time, values, 0.0, 40e-6, 1.2, 0.1) == 0.0


def test_settle_time_never_settles():
    time = np.linspace(0, 10e-6, 101)
    assert settle_time(time, time, 0.0, 10e-6, 1.0, 0.01) == pytest.approx(10e-6)


def test_peak_excursion_and_average():
    time = np.linspace(0, 10e-6, 10001)
    values = 1.2 + 0.05 * np.sin(2 * np.pi * time / 10e-6) * np.exp(-time / 5e-6)
    rise, fall = peak_excursion(time, values, 0.0, 10e-6, 1.2)
    assert 0.03 < rise < 0.05
    assert 0.0 < fall < rise
    assert average(time, np.full(time.size, 1.2), 1e-6, 9e-6) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        average(time, values, 0.0, 20e-6)


def test_dropout_known_knee():
    supply = np.linspace(1.98, 1.2, 157)
    # regulates at 1.2 V until 0.2 V of headroom, then follows the input
    output = np.minimum(1.2 + 0.001 * (supply - 1.8), supply - 0.2)
    assert dropout(supply, output) == pytest.approx(0.2, abs=1e-6)


def test_dropout_at_pin():
    supply = np.linspace(1.98, 1.2, 157)
    output = np.minimum(1.2 + 0.001 * (supply - 1.8), supply - 0.2)
    # 5 mV lost in the source impedance
    assert dropout(supply, output, pin=supply - 0.005) == pytest.approx(0.195, abs=1e-6)


def test_dropout_errors():
    supply = np.linspace(1.2, 1.98, 157)
    with pytest.raises(MeasureError):
        dropout(supply, np.minimum(1.2, supply - 0.2))
    flat = np.linspace(1.98, 1.5, 50)
    with pytest.raises(MeasureError):
        dropout(flat, np.full(flat.size, 1.2))


# --------------------------------------------------------------------------
# Data files
# --------------------------------------------------------------------------

def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_complex(tmp_path):
    path = tmp_path / "ac.dat"
    write(path, [[10, 1, -1, 10, 2, 0], [100, 0.5, -2, 100, 1, 1]])
    data = read_wrdata(str(path), ["a", "b"], complex_values=True)
    assert data["a"][1] == 0.5 - 2j
    assert data["b"][0] == 2


@pytest.mark.parametrize("text", [
    "",
    "1 2 3\n4 5 6\n",
    "1 2\n3 nan\n",
    "1 2\n3 x\n",
    "1 2 1 2\n2 3 9 3\n",
])
def test_read_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    names = ["a", "b"] if text.startswith("1 2 1") else ["a"]
    with pytest.raises(MeasureError):
        read_wrdata(str(path), names)


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "none.dat"), ["a"])


# --------------------------------------------------------------------------
# Bench figures pick the worst case, whichever comes first
# --------------------------------------------------------------------------

def ramp_waveform(slow_first):
    time = np.linspace(0, 80e-6, 80001)
    values = np.zeros(time.size)
    for index, (start, _, _) in enumerate(post.RAMPS):
        tau = 3e-6 if (index == 0) == slow_first else 1e-6
        after = time >= start
        values[after] = 1.2 * (1 - np.exp(-(time[after] - start) / tau))
    return time, values


@pytest.mark.parametrize("slow_first", [True, False])
def test_startup_takes_slower_ramp(tmp_path, monkeypatch, capsys, slow_first):
    time, values = ramp_waveform(slow_first)
    write(tmp_path / "startup.dat", np.column_stack([time, values]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.startup()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["settle_us"]) == pytest.approx(3 * np.log(100), rel=2e-3)


@pytest.mark.parametrize("slow_sink", [True, False])
def test_bias_startup_takes_slower_output(tmp_path, monkeypatch, capsys, slow_sink):
    time, slow = ramp_waveform(True)
    _, fast = ramp_waveform(False)
    sink, source = (slow, fast) if slow_sink else (fast, slow)
    write(tmp_path / "bias_startup.dat", np.column_stack([time, sink * 1e-6, time, source * 1e-6]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.bias_startup()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["settle_us"]) == pytest.approx(3 * np.log(20), rel=2e-3)


def test_bias_startup_dead_reference(tmp_path, monkeypatch):
    time = np.linspace(0, 80e-6, 801)
    write(tmp_path / "bias_startup.dat", np.column_stack([time, 0 * time, time, 0 * time]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.bias_startup()


def test_post_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        post.loop()


def write_loop(folder, prefix="loop", pole2=2e6):
    """Both probe files of a two-pole loop behind a 0.2 source ratio; returns the true gain."""
    gain = two_pole(FREQUENCY, 1e4, 100.0, pole2)
    v_forward, v_return, node = probe_readings(gain, 0.2)
    columns = [FREQUENCY, v_forward.real, v_forward.imag, FREQUENCY, v_return.real, v_return.imag]
    write(folder / f"{prefix}_voltage.dat", np.column_stack(columns))
    # vinj carries the forward current from fb_in to fb_tap, hence the sign
    current = -node
    write(folder / f"{prefix}_current.dat", np.column_stack([FREQUENCY, current.real, current.imag]))
    return gain / 1.2


def test_loop_post_end_to_end(tmp_path, monkeypatch, capsys):
    gain = write_loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.loop()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    ugf, margin = unity_gain(FREQUENCY, gain)
    assert float(printed["ugf_khz"]) == pytest.approx(ugf / 1e3, rel=1e-4)
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.01)


# --------------------------------------------------------------------------
# Hand-over state of the loop_handover bench
# --------------------------------------------------------------------------

def test_handover_state_reads_pairs(tmp_path):
    path = tmp_path / "handover_state.txt"
    path.write_text("vin 1.8 request_h 1.7999 hard_h 2.5e-06\n")
    assert post.handover_state(str(path)) == {"vin": 1.8, "request_h": 1.7999, "hard_h": 2.5e-06}


@pytest.mark.parametrize("text", [
    "",
    "vin 1.8 request_h 1.8\n",
    "vin 1.8 hard_h 0 request_h 1.8\n",
    "vin 1.8 request_h high hard_h 0\n",
    "vin 1.8 request_h nan hard_h 0\n",
])
def test_handover_state_garbled(tmp_path, text):
    path = tmp_path / "handover_state.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post.handover_state(str(path))


def test_handover_state_missing(tmp_path):
    with pytest.raises(MeasureError):
        post.handover_state(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("island_worse", [True, False])
def test_loop_handover_held(tmp_path, monkeypatch, capsys, island_worse):
    # the island pair has the lower second pole, or the bare pair has
    bare = write_loop(tmp_path, "loop", 2e6 if island_worse else 0.8e6)
    island = write_loop(tmp_path, "loop_island", 0.8e6 if island_worse else 2e6)
    (tmp_path / "handover_state.txt").write_text("vin 1.62 request_h 1.62 hard_h 0.01\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.loop_handover()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    _, bare_margin = unity_gain(FREQUENCY, bare)
    _, island_margin = unity_gain(FREQUENCY, island)
    assert abs(bare_margin - island_margin) > 10
    assert float(printed["pm_bare_deg"]) == pytest.approx(bare_margin, abs=0.01)
    assert float(printed["pm_island_deg"]) == pytest.approx(island_margin, abs=0.01)
    assert float(printed["pm_deg"]) == pytest.approx(min(bare_margin, island_margin), abs=0.01)


@pytest.mark.parametrize("state", [
    "vin 1.8 request_h 1.8 hard_h 1.79\n",
    "vin 1.8 request_h 0.01 hard_h 0\n",
])
def test_loop_handover_refuses_other_states(tmp_path, monkeypatch, state):
    write_loop(tmp_path)
    write_loop(tmp_path, "loop_island")
    (tmp_path / "handover_state.txt").write_text(state)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.loop_handover()


# --------------------------------------------------------------------------
# Dropout bench
# --------------------------------------------------------------------------

def dropout_record(knees, rise=0.0):
    """Power-up, then one fall for each knee with a recovery between them."""
    # (input, knee in force) for each stretch of the record
    parts = [(np.linspace(0, 1.98, 20), knees[0]), (np.full(20, 1.98), knees[0])]
    for index, knee in enumerate(knees):
        parts.append((np.linspace(1.98, knee - 0.05, 400), knee))
        if index < len(knees) - 1:
            parts.append((np.linspace(knee - 0.05, 1.98, 20)[1:], knee))
            parts.append((np.full(20, 1.98), knee))
    source = np.concatenate([stretch for stretch, _ in parts])
    knee_now = np.concatenate([np.full(stretch.size, knee) for stretch, knee in parts])
    time = np.arange(source.size) * 1e-6
    vout = np.where(source > knee_now, 1.2 + rise * (source < 1.8) * (source < 1.6), 0.0)
    return np.column_stack([time, source, time, source - 0.005, time, vout])


def test_dropout_post_reads_second_fall(tmp_path, monkeypatch, capsys):
    write(tmp_path / "dropout.dat", dropout_record([1.5003, 1.5]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.dropout_bench()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["dropout_mv"]) == pytest.approx(1500 - 5 - 1188, abs=0.5)
    assert float(printed["dropout_rate_shift_mv"]) == pytest.approx(0.3, abs=0.3)
    assert float(printed["dropout_rise_mv"]) == pytest.approx(0, abs=1e-6)


def test_dropout_post_rise_before_release(tmp_path, monkeypatch, capsys):
    write(tmp_path / "dropout.dat", dropout_record([1.4, 1.4], rise=0.05))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.dropout_bench()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["dropout_rise_mv"]) == pytest.approx(50, abs=0.5)


def test_dropout_post_needs_two_falls(tmp_path, monkeypatch):
    write(tmp_path / "dropout.dat", dropout_record([1.5]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.dropout_bench()
