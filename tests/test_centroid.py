"""Tests of the common-centroid check"""

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import centroid  # noqa: E402

PITCH_X = 6.3
PITCH_Y = 6.71
QUAD_PITCH_Y = 7.16

# quad rows and gm rows as drawn, the gm pair in four rows of five
QUAD = [["xqd_1", "xq5_1", "xq6_1", "xq7_1", "xq8_1", "xqd_2"],
        ["xqd_3", "xq6_2", "xq5_2", "xq8_2", "xq7_2", "xqd_4"]]
GM = ["aaaaa", "bbbbb", "bbbbb", "aaaaa"]


def drawn_places():
    """{name: (x, y)} in um of a layout with both centroids shared."""
    places = {}
    for row, names in enumerate(QUAD):
        for column, name in enumerate(names):
            places[name] = ((column - 2.5) * PITCH_X, 41.16 - row * QUAD_PITCH_Y)
    count = {"a": 0, "b": 0}
    for row, sides in enumerate(GM):
        for column, side in enumerate(sides):
            count[side] += 1
            device = "xq3" if side == "a" else "xq4"
            places[f"{device}_{count[side]}"] = ((column - 2) * PITCH_X, 26.93 - row * PITCH_Y)
    places["xqvb"] = (-78.2, 76.0)
    return places


def write_gds(path, places, named=True):
    """Write a top cell mixer holding one npn13G2 box cell at each place."""
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2")
    device.shapes(layout.layer(1, 0)).insert(db.Box(-3350, -3330, 3350, 3780))
    top = layout.create_cell("mixer")
    for name, (x, y) in places.items():
        instance = top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        if named:
            instance.set_property(centroid.NAME_PROPERTY, name)
    layout.write(str(path))
    return str(path)


# known answers

def test_drawn_placement_passes(tmp_path, capsys):
    path = write_gds(tmp_path / "mixer.gds", drawn_places())
    result = centroid.offsets(centroid.device_centres(path, "mixer"))
    assert result["quad"] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert result["gm pair"] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert centroid.main([path]) == 0
    assert "centroid check passed" in capsys.readouterr().out


def test_one_quad_cell_moved_right(tmp_path):
    places = drawn_places()
    x, y = places["xq5_1"]
    places["xq5_1"] = (x + PITCH_X, y)
    path = write_gds(tmp_path / "mixer.gds", places)
    dx, dy = centroid.offsets(centroid.device_centres(path, "mixer"))["quad"]
    # one of four A cells moves a pitch, so A moves a quarter pitch and B - A goes negative
    assert dx == pytest.approx(-PITCH_X / 4, abs=1e-9)
    assert dy == pytest.approx(0.0, abs=1e-9)
    assert centroid.main([path]) == 1


def test_swapped_quad_cells_fail(tmp_path):
    places = drawn_places()
    places["xq5_2"], places["xq6_2"] = places["xq6_2"], places["xq5_2"]
    path = write_gds(tmp_path / "mixer.gds", places)
    dx, _ = centroid.offsets(centroid.device_centres(path, "mixer"))["quad"]
    # one pitch apart, so A moves a quarter pitch left and B a quarter pitch right
    assert dx == pytest.approx(PITCH_X / 2, abs=1e-9)
    assert centroid.main([path]) == 1


def test_gm_cell_moved_up(tmp_path):
    places = drawn_places()
    x, y = places["xq4_3"]
    places["xq4_3"] = (x, y + 5.0)
    path = write_gds(tmp_path / "mixer.gds", places)
    dx, dy = centroid.offsets(centroid.device_centres(path, "mixer"))["gm pair"]
    assert dx == pytest.approx(0.0, abs=1e-9)
    assert dy == pytest.approx(0.5, abs=1e-9)
    assert centroid.main([path]) == 1


# worst of the two groups, in both orders

@pytest.mark.parametrize("quad, gm, expected", [
    ((1.0, 0.0), (0.0, 0.5), ("quad", 1.0)),
    ((0.0, 0.5), (1.0, 0.0), ("gm pair", 1.0)),
])
def test_worst_group(quad, gm, expected):
    group, distance = centroid.worst({"quad": quad, "gm pair": gm})
    assert group == expected[0]
    assert distance == pytest.approx(expected[1])


def test_tolerance_edge(tmp_path):
    places = drawn_places()
    for name in ("xq6_1", "xq6_2", "xq7_1", "xq7_2"):
        x, y = places[name]
        places[name] = (x + 0.05, y)
    path = write_gds(tmp_path / "mixer.gds", places)
    assert centroid.main([path]) == 0
    for name in ("xq6_1", "xq6_2", "xq7_1", "xq7_2"):
        x, y = places[name]
        places[name] = (x + 0.05, y)
    path = write_gds(tmp_path / "mixer.gds", places)
    assert centroid.main([path]) == 1


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    assert centroid.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "mixer.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert centroid.main([str(path)]) == 2


def test_missing_device_fails(tmp_path):
    places = drawn_places()
    del places["xq8_2"]
    assert centroid.main([write_gds(tmp_path / "mixer.gds", places)]) == 2


def test_unnamed_devices_fail(tmp_path):
    assert centroid.main([write_gds(tmp_path / "mixer.gds", drawn_places(), named=False)]) == 2


def test_wrong_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "mixer.gds", drawn_places())
    assert centroid.main([path, "--top", "lo_buffer"]) == 2
