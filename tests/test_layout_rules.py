# ==========================================================================
# test_layout_rules.py  LU.b and wide-metal spacing on small layouts
# ==========================================================================
import subprocess
import sys

import klayout.db as db
import pytest

from measure import MeasureError
from measure import layout_rules as rules

METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes):
    """GDS with one cell holding (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, left, bottom, right, top in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return str(path)


def tap(x, y, size=1.0):
    return [(rules.ACTIV, x, y, x + size, y + size), (rules.PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def run(path):
    layout, top = rules.load(path)
    return layout, top


# --------------------------------------------------------------------------
# LU.b
# --------------------------------------------------------------------------

def test_n_plus_near_a_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", [(rules.ACTIV, 0, 0, 5, 5)] + tap(10, 0))
    n_plus, uncovered, _ = rules.latchup(*run(path))
    assert n_plus == pytest.approx(25.0)
    assert uncovered == 0


def test_long_n_plus_strip_fails_beyond_the_reach(tmp_path):
    # tie at x 0..1, strip to x 50: the last 29 um lie beyond 20 um of the tie
    path = write(tmp_path / "far.gds", [(rules.ACTIV, 1.5, 0, 50, 1)] + tap(0, 0))
    _, uncovered, boxes = rules.latchup(*run(path))
    assert uncovered == pytest.approx(29.0, abs=0.1)
    assert boxes[0].left == pytest.approx(21.0, abs=0.05)


def test_reach_is_measured_as_a_distance_not_per_axis(tmp_path):
    # 15 um along each axis is 21.2 um away, beyond the reach
    path = write(tmp_path / "diagonal.gds", [(rules.ACTIV, 16, 16, 16.5, 16.5)] + tap(0, 0))
    assert rules.latchup(*run(path))[1] > 0
    path = write(tmp_path / "straight.gds", [(rules.ACTIV, 20.5, 0, 21, 0.5)] + tap(0, 0))
    assert rules.latchup(*run(path))[1] == 0


def test_n_plus_in_a_well_and_p_plus_are_not_counted(tmp_path):
    path = write(tmp_path / "well.gds", [(rules.NWELL, -2, -2, 52, 3), (rules.ACTIV, 0, 0, 50, 1),
                                         (rules.ACTIV, 0, 10, 50, 11), (rules.PSD, -1, 9, 51, 12)])
    n_plus, uncovered, _ = rules.latchup(*run(path))
    assert n_plus == 0
    assert uncovered == 0


def test_tap_inside_a_well_is_no_substrate_tie(tmp_path):
    path = write(tmp_path / "welltap.gds", [(rules.ACTIV, 0, 0, 5, 5), (rules.NWELL, 9, -1, 12, 2)] + tap(10, 0))
    assert rules.latchup(*run(path))[1] == pytest.approx(25.0)


# --------------------------------------------------------------------------
# Wide-metal spacing
# --------------------------------------------------------------------------

def spaces(path, name):
    layout, top = run(path)
    rule = next(rule for rule in rules.SPACING_RULES if rule[0] == name)
    return rules.wide_spacing(layout, top, *rule[1:])


def test_space_beside_wide_metal1(tmp_path):
    wide = (METAL1, 0, 0, 0.5, 5)
    bad = write(tmp_path / "bad.gds", [wide, (METAL1, 0.70, 0, 0.86, 5)])
    good = write(tmp_path / "good.gds", [wide, (METAL1, 0.73, 0, 0.89, 5)])
    assert spaces(bad, "M1.e") == [pytest.approx(0.20)]
    assert spaces(good, "M1.e") == []


def test_short_run_and_narrow_lines_are_exempt(tmp_path):
    short = write(tmp_path / "short.gds", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.70, 0, 0.86, 0.8)])
    narrow = write(tmp_path / "narrow.gds", [(METAL1, 0, 0, 0.3, 5), (METAL1, 0.50, 0, 0.66, 5)])
    assert spaces(short, "M1.e") == []
    assert spaces(narrow, "M1.e") == []


def test_wide_plates_need_the_larger_space(tmp_path):
    path = write(tmp_path / "plates.gds", [(METAL1, 0, 0, 12, 12), (METAL1, 12.5, 0, 24.5, 12)])
    assert spaces(path, "M1.e") == []
    assert spaces(path, "M1.f") == [pytest.approx(0.5)]


def test_upper_metals_take_their_own_space(tmp_path):
    # 0.23 um passes on Metal1 and fails on Metal3
    boxes = lambda layer: [(layer, 0, 0, 0.5, 5), (layer, 0.73, 0, 0.93, 5)]
    path = write(tmp_path / "metal3.gds", boxes(METAL1) + [(layer, *rest) for layer, *rest in boxes(METAL3)])
    assert spaces(path, "M1.e") == []
    assert spaces(path, "M3.e") == [pytest.approx(0.23)]


def test_topmetal2_wide_long_lines(tmp_path):
    bad = write(tmp_path / "tm2.gds", [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10.5, 0, 13, 60)])
    short = write(tmp_path / "tm2short.gds", [(TOPMETAL2, 0, 0, 6, 40), (TOPMETAL2, 10.5, 0, 13, 40)])
    assert spaces(bad, "TM2.bR") == [pytest.approx(4.5)]
    assert spaces(short, "TM2.bR") == []


@pytest.mark.parametrize("order", [(0.15, 0.20), (0.20, 0.15)])
def test_worst_space_is_found_in_either_order(tmp_path, order):
    boxes = []
    for index, gap in enumerate(order):
        x = 10.0 * index
        boxes += [(METAL1, x, 0, x + 0.5, 5), (METAL1, x + 0.5 + gap, 0, x + 0.66 + gap, 5)]
    path = write(tmp_path / "two.gds", boxes)
    found = spaces(path, "M1.e")
    assert found[0] == pytest.approx(0.15)
    assert len(found) == 2


# --------------------------------------------------------------------------
# Reports and bad input
# --------------------------------------------------------------------------

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        rules.load(str(tmp_path / "absent.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file")
    with pytest.raises(MeasureError):
        rules.load(str(garbled))


def run_command(*paths):
    return subprocess.run([sys.executable, "-m", "measure.layout_rules", *paths],
                          capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    good = write(tmp_path / "good.gds", [(rules.ACTIV, 0, 0, 5, 5)] + tap(10, 0))
    bad = write(tmp_path / "bad.gds", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.70, 0, 0.86, 5)])
    result = run_command(good)
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == 1 + len(rules.SPACING_RULES)
    result = run_command(good, bad)
    assert result.returncode == 1
    assert "M1.e least_space=0.22um violations=1 worst_um=0.200 FAIL" in result.stdout
    assert run_command(good, str(tmp_path / "absent.gds")).returncode == 2
    assert run_command().returncode != 0
