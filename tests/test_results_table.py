"""Tests of the README's results table"""

import pytest

from tools import results_table

CONFIG = """include = "{limits}"
[[cell]]
name = "mixer"
layout = "build/layout/mixer.gds"
parasitics = "c"
"""
LIMITS = """[[spec]]
name = "gain"
figure = "chain.cg_db"
min = 6
unit = "dB"

[[spec]]
name = "leak"
figure = "chain.leak_ua"
max = 2
unit = "uA"
"""


def write(tmp_path, rows):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    lines = ["row,where,value,unit,netlist"] + [",".join(row) for row in rows]
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    return str(tmp_path / "config.toml"), str(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_its_bound(tmp_path, order):
    rows = [("gain", "tt", "12", "dB", "schematic"), ("gain", "ss_hot", "8", "dB", "schematic"),
            ("leak", "tt", "0.5", "uA", "schematic"), ("leak", "ff_hot", "1.5", "uA", "schematic")]
    text = results_table.table(*write(tmp_path, rows[::order]))
    assert "| gain | at least 6 dB | 12 | 8 | ss_hot | extracted mixer, others schematic |" in text
    assert "| leak | at most 2 uA | 0.5 | 1.5 | ff_hot |" in text


def test_row_without_figures_says_so(tmp_path):
    text = results_table.table(*write(tmp_path, [("gain", "tt", "12", "dB", "schematic")]))
    assert "| leak | at most 2 uA | not measured |" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.table(*write(tmp_path, [("gain", "tt", "twelve", "dB", "schematic")]))


def test_missing_values_fail(tmp_path):
    config, values = write(tmp_path, [])
    with pytest.raises(OSError):
        results_table.table(config, str(tmp_path / "absent.csv"))


def test_model_row_names_the_model():
    row = {"name": "agreement", "figure": "model.cg_error_db", "max": 1}
    assert results_table.row_source(row, "schematic", ["mixer"]) == "model bench (extracted mixer, others schematic)"
    row = {"name": "ghost", "figure": "model_blocks.ghost_dbc", "max": -53}
    assert results_table.row_source(row, "schematic", ["mixer"]) == "model bench (extracted mixer, others schematic)"
    row = {"name": "gain", "figure": "chain.cg_db", "min": 6}
    assert results_table.row_source(row, "schematic", ["mixer"]) == "extracted mixer, others schematic"
    row = {"name": "pairs", "figure": "models_other.cg_db", "min": 6}
    assert results_table.row_source(row, "schematic", ["mixer"]) == "extracted mixer, others schematic"
