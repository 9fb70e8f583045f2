import pytest

from conftest import CASES
from dabtrim.area import cell_area, footprint, lower_bound, read_cells, rst, table, top_blocks
from dabtrim.waveform import MeasureError


def cells():
    return read_cells({"case": (CASES / "area_cells.spice").read_text()})


def inverter(wn, wp, ngn):
    return footprint("sg13_lv_pmos", {"w": wp, "l": 0.13}) + footprint("sg13_lv_nmos", {"w": wn, "l": 0.13, "ng": ngn})


def test_device_footprints():
    assert footprint("sg13_lv_nmos", {"w": 4.0, "l": 0.13, "ng": 2}) == pytest.approx((2 + 0.6) * (2 * 0.63 + 0.6))
    assert footprint("cap_cmim", {"w": 10.0, "l": 10.0}) == pytest.approx(11.2 ** 2)
    assert footprint("rppd", {"w": 1.0, "l": 10.0}) == pytest.approx(1.8 * 12.0)
    assert footprint("cparasitic", {}) == 0
    with pytest.raises(MeasureError):
        footprint("nokit_diode", {"w": 1.0, "l": 1.0})


def test_parameters_reach_through_the_hierarchy():
    expected = inverter(1.0, 2.0, 1) + inverter(4.0, 8.0, 2) + footprint("rppd", {"w": 1.0, "l": 10.0})
    assert cell_area(cells(), "area_chain") == pytest.approx(expected)


def test_top_level_devices_are_a_block_of_their_own():
    blocks = top_blocks(cells())
    assert set(blocks) == {"area_chain", "top-level decoupling"}
    assert blocks["top-level decoupling"] == pytest.approx(11.2 ** 2)


def test_unknown_subcircuit_fails():
    with pytest.raises(MeasureError):
        cell_area(cells(), "nokit_block")


def test_drawn_block_counts_with_its_drawn_area():
    rows = table({"integrator": 100.0, "bridge": 50.0}, 400.0)
    assert lower_bound(rows) == pytest.approx(450.0)
    text = rst(rows, "a case")
    assert "not drawn" in text and "4.0 times" in text
