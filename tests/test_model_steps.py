# ==========================================================================
# test_model_steps.py  load-step figures of the model bench
# ==========================================================================
import numpy as np
import pytest

from measure import MeasureError
from measure.model import step_figures


def write_record(path, time, vout):
    columns = np.column_stack([time, vout, time, np.zeros_like(time)])
    np.savetxt(path, columns)


def test_step_figures_read_both_decks(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    step = np.full_like(time, 1.2)
    step[(time > 45e-6) & (time < 46e-6)] = 1.12
    step[(time >= 50e-6) & (time <= 60e-6)] = 1.19
    step[(time > 65e-6) & (time < 66e-6)] = 1.25
    release = np.full_like(time, 1.2)
    release[(time > 70e-6) & (time < 71e-6)] = 1.17
    (tmp_path / "step").mkdir()
    (tmp_path / "release").mkdir()
    write_record(tmp_path / "step" / "load_step.dat", time, step)
    write_record(tmp_path / "release" / "load_release.dat", time, release)

    figures = step_figures(tmp_path / "step", tmp_path / "release")
    assert figures["undershoot"] == pytest.approx(80.0, abs=0.5)
    assert figures["overshoot"] == pytest.approx(60.0, abs=0.5)
    assert figures["release_dip"] == pytest.approx(30.0, abs=0.5)


def test_step_figures_fail_without_data(tmp_path):
    with pytest.raises(MeasureError):
        step_figures(tmp_path, tmp_path)
