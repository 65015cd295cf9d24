"""Route read-back on small drawn cells with known answers"""

import math
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import routes  # noqa: E402

METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)


def box(layout, cell, spec, x1, y1, x2, y2):
    cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))


def draw(path, length=10.0, width=1.0, on_metal2=False, cuts=1, break_at=None):
    """A device pad at x 0 to 1 um and a bar from it to a port label at its far end."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    pad = layout.create_cell("rsil_probe")
    box(layout, pad, METAL1, 0, 0, 1, width)
    top.insert(db.DCellInstArray(pad.cell_index(), db.DTrans()))

    metal = METAL2 if on_metal2 else METAL1
    end = 1 + length
    if break_at is None:
        box(layout, top, metal, 0, 0, end, width)
    else:
        box(layout, top, metal, 0, 0, break_at, width)
        box(layout, top, metal, break_at + 0.5, 0, end, width)
    if on_metal2:
        box(layout, top, METAL1, 0, 0, 1, width)
        for index in range(cuts):
            x = 0.1 + 0.25 * (index % 3)
            y = 0.1 + 0.25 * (index // 3)
            box(layout, top, VIA1, x, y, x + 0.19, y + 0.19)
    text = db.DText("a", db.DTrans(db.DVector(end - 0.15, width / 2)))
    top.shapes(layout.layer(metal[0], 25)).insert(text)
    layout.write(str(path))
    return path


ROUTE = [("bar", "a", "rf24", ("rsil",), ("port",))]


def test_bar_reads_its_squares(tmp_path):
    found = routes.read_back(str(draw(tmp_path / "bar.gds")), "probe", ROUTE)[0]
    # 9.7 squares of Metal1 between the pad and the port's 0.3 um box, plus its spreading
    assert 1.05 < found["r_ohm"] < 1.2
    assert 9.5 < found["length_um"] < 10.2
    assert found["layers"] == ["metal1"]


def test_wider_bar_halves_its_resistance(tmp_path):
    narrow = routes.read_back(str(draw(tmp_path / "narrow.gds", width=1.0)), "probe", ROUTE)[0]
    wide = routes.read_back(str(draw(tmp_path / "wide.gds", width=2.0)), "probe", ROUTE)[0]
    assert 0.4 < wide["r_ohm"] / narrow["r_ohm"] < 0.6
    assert wide["l_ph"] < narrow["l_ph"]


def test_via_cuts_add_in_parallel(tmp_path):
    one = routes.read_back(str(draw(tmp_path / "one.gds", on_metal2=True, cuts=1)), "probe", ROUTE)[0]
    six = routes.read_back(str(draw(tmp_path / "six.gds", on_metal2=True, cuts=6)), "probe", ROUTE)[0]
    # 9 ohm a cut over 9.7 squares of Metal2 at 0.088 ohm
    assert 9.0 < one["r_ohm"] - 0.088 * 9.7 < 10.5
    assert 1.3 < six["r_ohm"] - 0.088 * 9.7 < 2.0
    assert one["layers"] == ["metal2"]


def test_temperature_coefficient_follows_the_metal(tmp_path):
    found = routes.read_back(str(draw(tmp_path / "bar.gds")), "probe", ROUTE)[0]
    assert found["tc1"] == pytest.approx(3400e-6, rel=1e-3)
    assert routes.hot(found, 105) == pytest.approx(found["r_ohm"] * (1 + 3400e-6 * 78))


def test_grover_bar_inductance():
    # 100 um of 0.5 um by 0.49 um section: 0.2 * 100 * (ln(200 / 0.99) + 0.5 + 0.0022) pH
    assert routes.grover_ph(100, 0.5, 0.49) == pytest.approx(116.2, abs=0.3)
    assert routes.grover_ph(0, 1, 1) == 0.0


def test_worst_picks_the_largest_in_either_order():
    small = {"name": "small", "kind": "rf24", "r_ohm": 0.4, "tc1": 0.0, "l_ph": 25.0}
    large = {"name": "large", "kind": "rf24", "r_ohm": 0.9, "tc1": 0.0, "l_ph": 12.0}
    for order in ([small, large], [large, small]):
        figures = routes.worst(order, 27)
        assert figures["r_rf24_ohm"] == (0.9, "large")
        assert figures["l_rf24_ph"] == (25.0, "small")


def test_broken_route_fails(tmp_path):
    path = draw(tmp_path / "broken.gds", break_at=5.0)
    with pytest.raises(routes.RouteError):
        routes.read_back(str(path), "probe", ROUTE)


def test_missing_label_fails(tmp_path):
    path = draw(tmp_path / "bar.gds")
    with pytest.raises(routes.RouteError, match="no label"):
        routes.read_back(str(path), "probe", [("bar", "b", "rf24", ("rsil",), ("port",))])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(routes.RouteError):
        routes.read_back(str(tmp_path / "none.gds"), "probe", ROUTE)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(routes.RouteError):
        routes.read_back(str(garbled), "probe", ROUTE)


def test_committed_block_routes_match_their_generator():
    import offcore
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "cells", "routes.sp")) as handle:
        assert handle.read() == offcore.netlist(), "cells/routes.sp is out of date: run make cells/routes.sp"


def test_block_route_estimate_of_a_known_bar():
    # 40 um of 10 um TopMetal2: 4 squares at 0.011 ohm, and Grover's bar of 10 um by 3 um section
    resistance, tc, inductance = __import__("offcore").estimate(40, 10, "topmetal2")
    assert resistance == pytest.approx(0.044)
    assert tc == pytest.approx(3800e-6)
    assert inductance == pytest.approx(0.2 * 40 * (math.log(80 / 13) + 0.5 + 0.2235 * 13 / 40), rel=1e-6)


def test_device_ends_must_match_the_extracted_netlist(tmp_path):
    found = routes.read_back(str(draw(tmp_path / "bar.gds")), "probe", ROUTE)
    netlist = tmp_path / "probe.spice"
    netlist.write_text(".subckt probe a\nX1 a b gnd rsil l=10u w=1u\n.ends\n")
    routes.check_netlist(found, str(netlist), "probe")
    netlist.write_text(".subckt probe a\nX1 c b gnd rsil l=10u w=1u\n.ends\n")
    with pytest.raises(routes.RouteError, match="0 device ends"):
        routes.check_netlist(found, str(netlist), "probe")
    netlist.write_text(".subckt other a\nX1 a b gnd rsil l=10u w=1u\n.ends\n")
    with pytest.raises(routes.RouteError, match="no subcircuit"):
        routes.check_netlist(found, str(netlist), "probe")
