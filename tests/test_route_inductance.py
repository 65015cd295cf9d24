"""Route inductance put behind the route resistors of a cell"""

import json

import pytest

from measure import route_inductance

CELLS = """.subckt mixer fold quad
X1 fold_route_fold_gm base emit gnd npn13g2 nx=1
R17 fold_route_fold_gm fold 0.5 tc1=0.0035
R18 quad_route_quad quad 0.25 tc1=0.0035
Rfloat0 net_1 0 1e15
.ends
.subckt if_buffer a b
R1 a_route_fold_gm b 1k
.ends""".splitlines()


def test_inductance_goes_behind_each_route_resistor():
    out = route_inductance.add_inductance(CELLS, {"mixer": {"fold_gm": 30e-12, "quad": 12e-12}})
    assert "R17 fold_route_fold_gm fold_route_fold_gm_l 0.5 tc1=0.0035" in out
    assert "Lroute_fold_gm fold_route_fold_gm_l fold 3e-11" in out
    assert "Lroute_quad quad_route_quad_l quad 1.2e-11" in out
    # resistors outside the drawn cell and other resistors stay as they are
    assert "R1 a_route_fold_gm b 1k" in out
    assert "Rfloat0 net_1 0 1e15" in out
    assert len(out) == len(CELLS) + 2


def test_a_route_missing_from_the_netlist_fails():
    with pytest.raises(route_inductance.InductanceError, match="emit_p"):
        route_inductance.add_inductance(CELLS, {"mixer": {"fold_gm": 30e-12, "emit_p": 5e-12}})


def test_missing_or_garbled_route_files_fail(tmp_path):
    with pytest.raises(OSError):
        route_inductance.load_routes(str(tmp_path))
    layout = tmp_path / "build" / "layout"
    layout.mkdir(parents=True)
    (layout / "mixer.routes.json").write_text(json.dumps({"routes": [{"name": "quad_p", "l_ph": 20.0}]}))
    (layout / "lo_buffer.routes.json").write_text("{")
    with pytest.raises(ValueError):
        route_inductance.load_routes(str(tmp_path))
    (layout / "lo_buffer.routes.json").write_text(json.dumps({"routes": [{"name": "out_p", "l_ph": 8.0}]}))
    found = route_inductance.load_routes(str(tmp_path))
    assert found["mixer"]["quad_p"] == pytest.approx(20e-12)
    assert found["lo_buffer"]["out_p"] == pytest.approx(8e-12)
