# ==========================================================================
# test_datasheet.py  run-folder reading of the datasheet scripts
# ==========================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import datasheet_plots
import datasheet_tables
from run_folder import RunError, case_folders, cell_kinds, view_of

CORNERS = ["typical", "slow_cold", "fast_hot"]
EXTRACTED_NOTE = {"checks": {"spec": {"notes": [
    "pass_device, range_buffer: simulated from the SPICE netlist, with no layout extracted"]}}}


def case(root, bench, name, extracted=(), schematic=("pass_device",)):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    lines = [f"* The cells of bench {bench}"]
    for cell in extracted:
        lines += [f"* {cell}, extracted by Magic", f".subckt {cell} a b", ".ends"]
    for cell in schematic:
        lines += [f"* {cell}", f".subckt {cell} a b", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    return str(folder)


# --------------------------------------------------------------------------
# Views
# --------------------------------------------------------------------------

def test_cell_kinds_splits_extracted(tmp_path):
    folder = case(tmp_path, "loop", "typical", extracted=["error_amplifier"], schematic=["pass_device"])
    assert cell_kinds(folder) == ({"error_amplifier"}, {"pass_device"})


def test_view_extracted_and_schematic(tmp_path):
    drawn = case(tmp_path, "loop", "typical", extracted=["error_amplifier"])
    plain = case(tmp_path, "pass_dropout", "typical")
    assert view_of([drawn], EXTRACTED_NOTE) == "extracted core"
    assert view_of([plain], EXTRACTED_NOTE) == "schematic"
    assert view_of([drawn, plain], {}) == "extracted core and schematic"


def test_view_contradicting_report_fails(tmp_path):
    folder = case(tmp_path, "loop", "typical", extracted=["range_buffer"])
    with pytest.raises(RunError, match="range_buffer"):
        view_of([folder], EXTRACTED_NOTE)


def test_view_without_netlist_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "typical"
    folder.mkdir(parents=True)
    with pytest.raises(RunError, match="cells.spice"):
        view_of([str(folder)], {})


def test_case_folder_owned_by_longest_corner(tmp_path):
    case(tmp_path, "loop", "slow_full_load_1")
    case(tmp_path, "loop", "slow_cold_full_load_1")
    case(tmp_path, "loop", "slow_cold_sample_3")
    names = ["slow", "slow_cold"]
    assert [os.path.basename(f) for f in case_folders(str(tmp_path), "loop", "slow", names)] == \
        ["slow_full_load_1"]
    assert [os.path.basename(f) for f in case_folders(str(tmp_path), "loop", "slow_cold", names)] == \
        ["slow_cold_full_load_1", "slow_cold_sample_3"]


# --------------------------------------------------------------------------
# Characteristics
# --------------------------------------------------------------------------

def test_row_takes_worst_per_corner_in_both_orders(tmp_path):
    case(tmp_path, "psrr", "typical", extracted=["error_amplifier"])
    case(tmp_path, "psrr", "slow_cold", extracted=["error_amplifier"])
    row = {"name": "psrr_10k", "figure": "psrr.psrr_10k_db", "min": 35, "unit": "dB"}
    for order in ([40.0, 36.0], [36.0, 40.0]):
        figures = {"psrr_10k": {"typical": order, "slow_cold": [34.0]}}
        cells = datasheet_tables.row_cells(str(tmp_path), row, CORNERS, figures, {})
        assert cells[3:] == ["36.00", "34.00", "no value", "extracted core", "missed"]


def test_row_at_fewer_corners(tmp_path):
    case(tmp_path, "quiescent", "typical", extracted=["bias_reference"])
    row = {"name": "iq_high", "figure": "quiescent.iq_high_ua", "max": 100, "unit": "uA",
           "corners": ["typical"]}
    figures = {"iq_high": {"typical": [70.4]}}
    cells = datasheet_tables.row_cells(str(tmp_path), row, CORNERS, figures, {})
    assert cells[2:] == ["at most 100 uA", "70.40", "n/a", "n/a", "extracted core", "met"]


def test_figures_without_folder_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    row = {"name": "noise", "figure": "noise.noise_uvrms", "max": 100}
    with pytest.raises(RunError, match="no noise folder"):
        datasheet_tables.row_cells(str(tmp_path), row, CORNERS, {"noise": {"typical": [25.0]}}, {})


# --------------------------------------------------------------------------
# Curves
# --------------------------------------------------------------------------

def test_plots_refuse_missing_data(tmp_path):
    case(tmp_path, "noise", "typical", extracted=["error_amplifier"])
    out = tmp_path / "plots"
    with pytest.raises(SystemExit, match="noise.dat"):
        datasheet_plots.main(["datasheet_plots.py", "test run", "--run", str(tmp_path), "--out", str(out),
                              "--only", "noise", "--corners", "typical"])
    assert not out.exists()
