"""Route resistors put into a small extracted cell"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import insert_routes  # noqa: E402

CELL = """.subckt probe fold quad vcc gnd
X1 fold base emit gnd npn13g2 nx=1
X2 fold base emit gnd npn13g2 nx=1
X3 fold quad cap_cmim l=26u w=26u
X4 if base quad gnd npn13g2 nx=1
X5 quad gate gnd gnd sg13_hv_nmos w=440u l=0.5u ng=44
Cw0 fold gnd 1e-15
.ends""".splitlines()


def route(name, net, start, end, devices, r_ohm=0.5, l_ph=20.0):
    return {"name": name, "net": net, "device_end": start, "far_end": end, "devices": devices,
            "r_ohm": r_ohm, "tc1": 3.5e-3, "l_ph": l_ph}


def test_device_end_moves_behind_its_resistor():
    out = insert_routes.insert(CELL, [route("fold_port", "fold", ["cmim"], ["port"], 1, r_ohm=0.25),
                                      route("fold_gm", "fold", ["npn", "C"], ["cmim"], 2, r_ohm=0.75)])
    text = "\n".join(out)
    assert "X1 fold_route_fold_gm base emit gnd npn13g2 nx=1" in text
    assert "X3 fold_route_fold_port quad cap_cmim" in text
    assert "Rroute_fold_port fold_route_fold_port fold 0.25 tc1=0.0035" in text
    # the collectors reach the port through both resistors, in series
    assert "Rroute_fold_gm fold_route_fold_gm fold_route_fold_port 0.75 tc1=0.0035" in text
    assert "Cw0 fold gnd" in text
    assert out[-1] == ".ends"


def test_emitters_and_sink_drain_chain_to_the_capacitor():
    out = insert_routes.insert(CELL, [route("quad", "quad", ["npn", "E"], ["cmim"], 1),
                                      route("sink", "quad", ["mos"], ["npn", "E"], 1)])
    text = "\n".join(out)
    assert "X4 if base quad_route_quad gnd npn13g2" in text
    assert "X5 quad_route_sink gate gnd gnd sg13_hv_nmos" in text
    assert "Rroute_quad quad_route_quad quad 0.5" in text
    assert "Rroute_sink quad_route_sink quad_route_quad 0.5" in text


def test_inductance_follows_the_resistor():
    out = insert_routes.insert(CELL, [route("quad", "quad", ["npn", "E"], ["cmim"], 1, l_ph=25.0)], inductance=True)
    assert "Rroute_quad quad_route_quad quad_route_quad_l 0.5 tc1=0.0035" in out
    assert "Lroute_quad quad_route_quad_l quad 2.5e-11" in out


def test_device_count_must_match_the_layout():
    with pytest.raises(insert_routes.InsertError, match="2 npn/C pins"):
        insert_routes.insert(CELL, [route("fold_gm", "fold", ["npn", "C"], ["cmim"], 3)])


def test_port_end_must_be_a_port():
    with pytest.raises(insert_routes.InsertError, match="no port"):
        insert_routes.insert(CELL, [route("base", "base", ["npn", "B"], ["port"], 3)])


def test_garbled_inputs_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n".join(CELL))
    routes = tmp_path / "routes.json"
    routes.write_text("{not json")
    out = tmp_path / "out.spice"
    assert insert_routes.main(["insert_routes.py", str(netlist), str(routes), str(out)]) == 1
    routes.write_text(json.dumps({"cell": "probe"}))
    assert insert_routes.main(["insert_routes.py", str(netlist), str(routes), str(out)]) == 1
    assert insert_routes.main(["insert_routes.py", str(tmp_path / "none"), str(routes), str(out)]) == 1
    assert not out.exists()


def test_a_mos_drawn_in_two_parts_is_one_merged_device():
    out = insert_routes.insert(CELL, [route("sink", "quad", ["mos"], ["port"], 2)])
    assert "X5 quad_route_sink gate gnd gnd sg13_hv_nmos w=440u l=0.5u ng=44" in out
    with pytest.raises(insert_routes.InsertError):
        insert_routes.insert(CELL, [route("tail", "gate", ["mos"], ["port"], 2)])
