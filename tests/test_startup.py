"""Tests of the start-up bench's node list and the Vce scan"""

import os
import re
import tomllib

import numpy as np
import pytest

from measure import savelist, vce
from measure.netlist import leaf_terminals

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "startup.sp")
CORE_CURRENT = "@q.xdut.xbias.xqa.qnpn13g2[ic]"


def saved_vectors(path):
    """Vectors named on the save lines of a deck's control section."""
    names = []
    for line in open(path).read().splitlines():
        words = line.split()
        if words and words[0].lower() == "save":
            names += words[1:]
    return names


def chain_terminals(tmp_path):
    """HBT terminals of the start-up deck with every library cell included, as signoff runs it."""
    config = tomllib.load(open(os.path.join(ROOT, "signoff", "furlrx.toml"), "rb"))
    lines = ["start-up deck with its cells"]
    lines += [f".include {os.path.join(ROOT, 'cells', cell + '.sp')}" for cell in config["library"]["cells"]]
    lines += [f".include {DECK}", ".end"]
    deck = tmp_path / "startup_cells.sp"
    deck.write_text("\n".join(lines) + "\n")
    return leaf_terminals(str(deck), ROOT)


def test_required_nodes_drop_ground_and_repeats():
    terminals = [("xq1", ["c1", "b", "0", "0"]), ("xq2", ["c2", "b", "e2", "0"]), ("xq3", ["c1", "b2", "e2", "0"])]
    assert vce.required_nodes(terminals) == ["c1", "c2", "e2"]


def test_vce_max_names_every_missing_node():
    waves = {"time": np.zeros(3), "v(c1)": np.ones(3)}
    terminals = [("xq1", ["c1", "b", "0", "0"]), ("xq2", ["c2", "b", "e2", "0"])]
    with pytest.raises(KeyError) as error:
        vce.vce_max(waves, terminals)
    assert "c2" in str(error.value) and "e2" in str(error.value)


@pytest.mark.parametrize("order", [(1.45, 1.52), (1.52, 1.45)])
def test_vce_max_over_a_ramp_takes_the_later_peak(order):
    # one device peaks during the ramp, the other after it
    time = np.linspace(0, 2e-6, 201)
    supply = np.minimum(time / 1e-7, 1) * 1.58
    early = np.where((time > 5e-8) & (time < 1e-7), order[0], 1.2)
    late = np.where((time > 5e-7) & (time < 6e-7), order[1], 1.1)
    waves = {"time": time, "v(vcc)": supply, "v(e1)": supply - early, "v(c2)": late}
    terminals = [("xq1", ["vcc", "b", "e1", "0"]), ("xq2", ["c2", "b", "0", "0"])]
    assert vce.vce_max(waves, terminals) == pytest.approx(max(order), abs=1e-9)


def test_startup_deck_saves_every_hbt_terminal_that_the_routes_move():
    moved = {f"v({node})" for node in savelist.route_nodes((["npn", "C"], ["npn", "E"]))}
    assert moved and moved <= set(saved_vectors(DECK))


def test_startup_deck_saves_every_hbt_terminal(tmp_path):
    print("reading the HBT terminals of the whole chain")
    required = {f"v({node})" for node in vce.required_nodes(chain_terminals(tmp_path))}
    saved = set(saved_vectors(DECK))
    assert required - saved == set(), "HBT terminal nodes missing from the start-up save list"


def test_startup_deck_saves_nothing_else(tmp_path):
    required = {f"v({node})" for node in vce.required_nodes(chain_terminals(tmp_path))}
    saved = set(saved_vectors(DECK))
    moved = {f"v({node})" for node in savelist.route_nodes((["npn", "C"], ["npn", "E"]))}
    assert saved - required == {CORE_CURRENT} | moved, "the start-up deck saves vectors that it does not measure"


def test_save_list_reader_on_a_garbled_deck(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("title\n.control\nsav v(a)\nsave\n.endc\n")
    assert saved_vectors(str(deck)) == []
