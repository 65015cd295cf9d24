"""Tests of the wide-line space check"""

import json
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import wide_space  # noqa: E402

# the kit's values for the rules the check reads
TABLE = {
    "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0,
    "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
    "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0,
    "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0,
}
LAYERS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0)}


def write_table(tmp_path, table=None):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": TABLE if table is None else table}))
    return str(path)


def write_gds(tmp_path, boxes, name="cell"):
    """Write a top cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *corners in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def run(tmp_path, boxes):
    rules = wide_space.rule_values(write_table(tmp_path))
    return wide_space.check(write_gds(tmp_path, boxes), "cell", rules)


def beside(layer, gap, run_um=5.0, wide=1.0, narrow=0.3, wide_below=True):
    """A wide line and a narrow one above or below it, gap um apart over run_um."""
    if wide_below:
        return [(layer, 0, 0, 5.0, wide), (layer, 0, wide + gap, run_um, wide + gap + narrow)]
    return [(layer, 0, 0, run_um, narrow), (layer, 0, narrow + gap, 5.0, narrow + gap + wide)]


# known answers

@pytest.mark.parametrize("wide_below", [True, False])
def test_narrow_line_too_close_beside_a_wide_one(tmp_path, wide_below):
    result = run(tmp_path, beside("metal3", 0.23, wide_below=wide_below))
    assert len(result["M3.e"]) == 1
    x1, y1, x2, y2 = result["M3.e"][0]
    assert x2 - x1 == pytest.approx(5.0, abs=0.002)
    assert y2 - y1 == pytest.approx(0.23, abs=0.002)
    assert sum(len(markers) for name, markers in result.items() if name != "M3.e") == 0


def test_two_wide_lines_too_close(tmp_path):
    # as the mixer's sink had them: a 2.1 um drain plate and a 0.57 um source strap, 0.23 um
    # apart over 19 um; both lines are wide, which the kit's shielded measurement leaves out
    boxes = [("metal3", 0, 0, 19.0, 2.12), ("metal3", 0, 2.35, 19.0, 2.92)]
    result = run(tmp_path, boxes)
    assert len(result["M3.e"]) == 1
    x1, y1, x2, y2 = result["M3.e"][0]
    assert (x2 - x1, y2 - y1) == pytest.approx((19.0, 0.23), abs=0.002)
    assert (y1 + y2) / 2 == pytest.approx(2.235, abs=0.002)


@pytest.mark.parametrize("gap", [0.24, 0.25, 0.5])
def test_space_at_or_over_the_bound_passes(tmp_path, gap):
    result = run(tmp_path, beside("metal3", gap))
    assert all(not markers for markers in result.values())


@pytest.mark.parametrize("run_um, expected", [(0.9, 0), (1.1, 1)])
def test_parallel_run_bound(tmp_path, run_um, expected):
    result = run(tmp_path, beside("metal3", 0.23, run_um=run_um))
    assert len(result["M3.e"]) == expected


def test_two_narrow_lines_keep_the_plain_space(tmp_path):
    # 0.38 um lines, under the 0.39 um bound, at 0.22 um: only the plain 0.21 um space applies
    result = run(tmp_path, beside("metal3", 0.22, wide=0.38, narrow=0.38))
    assert all(not markers for markers in result.values())


def test_metal1_has_its_own_values(tmp_path):
    # 0.23 um passes Metal1's 0.22 um but not Metal2's 0.24 um
    metal2 = [(layer, x1 + 20, y1, x2 + 20, y2) for layer, x1, y1, x2, y2 in beside("metal2", 0.23)]
    result = run(tmp_path, beside("metal1", 0.23) + metal2)
    assert len(result["M1.e"]) == 0
    assert len(result["M2.e"]) == 1
    result = run(tmp_path, beside("metal1", 0.21))
    assert len(result["M1.e"]) == 1


def test_very_wide_plates_need_the_larger_space(tmp_path):
    boxes = [("metal4", 0, 0, 12, 12), ("metal4", 12.5, 0, 24.5, 12)]
    result = run(tmp_path, boxes)
    assert len(result["M4.f"]) == 1
    assert len(result["M4.e"]) == 0
    x1, y1, x2, y2 = result["M4.f"][0]
    assert x2 - x1 == pytest.approx(0.5, abs=0.002)
    assert y2 - y1 == pytest.approx(12.0, abs=0.002)


def test_lines_on_different_metals_do_not_interact(tmp_path):
    boxes = [("metal2", 0, 0, 5, 1), ("metal3", 0, 1.1, 5, 1.4)]
    result = run(tmp_path, boxes)
    assert all(not markers for markers in result.values())


def test_main_reports_and_fails(tmp_path, capsys):
    table = write_table(tmp_path)
    path = write_gds(tmp_path, beside("metal3", 0.23))
    assert wide_space.main([path, "cell", "--rules", table]) == 1
    out = capsys.readouterr().out
    assert "cell M3.e: 1 places" in out
    assert "wide-space check failed: 1 places in cell" in out
    path = write_gds(tmp_path, beside("metal3", 0.3))
    assert wide_space.main([path, "cell", "--rules", table]) == 0
    assert "wide-space check passed: cell, 10 rules" in capsys.readouterr().out


def test_the_kits_table_gives_the_values(tmp_path):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), wide_space.RULE_TABLE)
    rules = wide_space.rule_values(path)
    assert rules["M3.e"] == ((30, 0), 0.24, 0.39, 1.0)
    assert rules["M1.e"] == ((8, 0), 0.22, 0.3, 1.0)
    assert rules["M5.f"] == ((67, 0), 0.6, 10.0, 10.0)


# missing or garbled input

def test_missing_gds_fails(tmp_path):
    table = write_table(tmp_path)
    assert wide_space.main([str(tmp_path / "none.gds"), "cell", "--rules", table]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"not a layout")
    assert wide_space.main([str(path), "cell", "--rules", write_table(tmp_path)]) == 2


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path, beside("metal3", 0.3))
    assert wide_space.main([path, "other", "--rules", write_table(tmp_path)]) == 2


def test_missing_table_fails(tmp_path):
    path = write_gds(tmp_path, beside("metal3", 0.3))
    assert wide_space.main([path, "cell", "--rules", str(tmp_path / "none.json")]) == 2


def test_table_without_a_rule_fails(tmp_path):
    table = dict(TABLE)
    del table["Mn_e_w"]
    path = write_gds(tmp_path, beside("metal3", 0.3))
    assert wide_space.main([path, "cell", "--rules", write_table(tmp_path, table)]) == 2


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "rules.json"
    table.write_text("{drc_rules: ")
    path = write_gds(tmp_path, beside("metal3", 0.3))
    assert wide_space.main([path, "cell", "--rules", str(table)]) == 2
    table.write_text(json.dumps({"drc_rules": dict(TABLE, Mn_e="wide")}))
    assert wide_space.main([path, "cell", "--rules", str(table)]) == 2
