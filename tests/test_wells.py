# ==========================================================================
# test_wells.py  well list, equivalent junction and netlist insertion
# ==========================================================================
import pytest

from measure import MeasureError
from measure import wells


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# --------------------------------------------------------------------------
# Well list
# --------------------------------------------------------------------------

def test_rows_of_one_net_merge(tmp_path):
    listed = write(tmp_path / "block.wells", ["tail 0 0 10 5", "tail 0 5 10 10", "vin 20 0 30 10"])
    found = wells.read_wells(listed)
    assert found["tail"] == pytest.approx((100.0, 40.0))
    assert found["vin"] == pytest.approx((100.0, 40.0))


def test_short_line_fails(tmp_path):
    listed = write(tmp_path / "block.wells", ["tail 0 0 10"])
    with pytest.raises(MeasureError, match="four coordinates"):
        wells.read_wells(listed)


def test_missing_list_fails(tmp_path):
    with pytest.raises(MeasureError, match="no well list"):
        wells.read_wells(str(tmp_path / "absent.wells"))


# --------------------------------------------------------------------------
# Junctions
# --------------------------------------------------------------------------

def test_equivalent_rectangle_keeps_area_and_edge():
    length, width = wells.equivalent_rectangle(4752.6, 328.8)
    assert length * width == pytest.approx(4752.6)
    assert 2 * (length + width) == pytest.approx(328.8)


def test_vin_wells_get_no_junction():
    sizes = wells.junction_sizes({"vin": (100.0, 40.0), "tail": (100.0, 40.0)})
    assert sizes == {"tail": pytest.approx((10.0, 10.0))}


def test_only_vin_wells_fail():
    with pytest.raises(MeasureError, match="no well off vin"):
        wells.junction_sizes({"vin": (100.0, 40.0)})


def test_junction_lines_name_their_nets():
    assert wells.junction_lines({"tail": 3.1e-13}) == ["cwell_tail tail vss 3.1e-13"]


def test_junctions_land_inside_the_amplifier():
    netlist = ".subckt other a b\n.ends other\n.subckt error_amplifier vin vss\nm1 a b c d\n.ends error_amplifier\n"
    changed = wells.with_junctions(netlist, ["xwell_tail tail vss ddnwpsub w=1u l=1u"])
    body = changed.split(".subckt error_amplifier")[1]
    assert "xwell_tail" in body and body.index("xwell_tail") < body.index(".ends error_amplifier")
    assert "xwell_tail" not in changed.split(".subckt error_amplifier")[0]


def test_netlist_without_the_amplifier_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        wells.with_junctions(".subckt other a b\n.ends other\n", ["x"])
