# ==============================================================================
# test_toggle.py  Toggle verdicts and toggle decks
# ==============================================================================
import copy
import re

import numpy as np
import pytest

from vexarc.characterise.nominal import members
from vexarc.characterise.toggle import check_toggles, toggle_lines
from vexarc.logic.arcs import analyse
from vexarc.measure.crossing import MeasureError
from vexarc.measure.toggle import measure_toggle, toggle_request
from vexarc.netlist.reader import read_cell
from vexarc.spice.deck import Edge, Toggle, toggle_deck
from vexarc.spice.runner import Runner

VDD  = 1.2
PS   = 1e-12
CELL = "sg13g2_nand2_1"


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
TIME = np.arange(1001) * PS
EDGES = [Edge(60 * PS, 100 * PS, "rise", 100 * PS, 500 * PS),
         Edge(60 * PS, 100 * PS, "fall", 500 * PS, 900 * PS)]


def output(first, middle, last):
    # output moves over 200-300 ps after the input rise and 600-700 ps after its fall
    return np.interp(TIME, np.array([200, 300, 600, 700]) * PS, [first, middle, middle, last])


@pytest.fixture
def request_pair():
    plan = [Toggle("positive", "A", "X", {"rise": "rise", "fall": "fall"}, EDGES),
            Toggle("negative", "A", "Y", {"rise": "fall", "fall": "rise"}, EDGES)]
    return toggle_request(plan, VDD)


def verdicts(request, positive, negative=None):
    raw = {"time": TIME, "v(out0)": positive, "v(out1)": output(VDD, 0.0, VDD) if negative is None else negative}
    return measure_toggle(raw, request)["copies"]


def test_clean_copies_pass(request_pair):
    positive, negative = verdicts(request_pair, output(0.0, VDD, 0.0))
    assert all(edge["passed"] for edge in positive["edges"] + negative["edges"])
    rise = positive["edges"][0]
    assert rise["low"] == pytest.approx(210 * PS) and rise["high"] == pytest.approx(290 * PS)


def test_short_swing_fails(request_pair):
    positive, negative = verdicts(request_pair, output(0.0, 0.85 * VDD, 0.0))
    rise, fall = positive["edges"]
    assert not rise["passed"] and "no rise crossing of 1.08" in rise["reason"]
    assert not fall["passed"]


@pytest.mark.parametrize("top, passed", [(0.905, True), (0.895, False)])
def test_swing_just_past_ninety_percent(request_pair, top, passed):
    positive, _ = verdicts(request_pair, output(0.0, top * VDD, 0.0))
    assert positive["edges"][0]["passed"] is passed


@pytest.mark.parametrize("bottom, passed", [(0.095, True), (0.105, False)])
def test_fall_just_past_ten_percent(request_pair, bottom, passed):
    _, negative = verdicts(request_pair, output(0.0, VDD, 0.0), output(VDD, bottom * VDD, VDD))
    assert negative["edges"][0]["passed"] is passed


@pytest.mark.parametrize("start, passed", [(0.09, True), (0.11, False)])
def test_start_just_past_rail_band(request_pair, start, passed):
    positive, _ = verdicts(request_pair, output(start * VDD, VDD, 0.0))
    assert positive["edges"][0]["passed"] is passed


def test_wrong_way_fails(request_pair):
    # open the rail band so only the crossing direction decides
    request_pair["rail"] = 1.0
    positive, negative = verdicts(request_pair, output(VDD, 0.0, VDD), output(0.0, VDD, 0.0))
    for edge in positive["edges"] + negative["edges"]:
        assert not edge["passed"] and "crossing" in edge["reason"]


def test_off_rail_fails(request_pair):
    positive, _ = verdicts(request_pair, output(0.3, VDD, 0.0))
    rise, fall = positive["edges"]
    assert not rise["passed"] and "not near its 0 V rail" in rise["reason"]
    assert fall["passed"]


BROKEN = {
    "missing": lambda raw: raw.pop("v(out1)"),
    "nan":     lambda raw: raw["v(out0)"].__setitem__(400, np.nan),
    "cut":     lambda raw: raw.update({name: wave[:800] for name, wave in raw.items()}),
}


@pytest.mark.parametrize("damage", BROKEN.values(), ids=BROKEN.keys())
def test_broken_raw_raises(request_pair, damage):
    raw = {"time": TIME, "v(out0)": output(0.0, VDD, 0.0), "v(out1)": output(VDD, 0.0, VDD)}
    damage(raw)
    with pytest.raises(MeasureError):
        measure_toggle(raw, request_pair)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def nand2(kit_files):
    subckt = read_cell(kit_files.spice_netlist, CELL)
    return subckt, analyse(subckt)


def test_deck_cards(typical, header, nand2):
    subckt, logic = nand2
    deck, plan = toggle_deck(subckt, members(logic), typical, header)
    lines = deck.splitlines()
    assert lines[0].startswith(f"* vexarc toggle {CELL}")
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert not [line for line in lines if line.lower().startswith(".meas")]
    sources = re.findall(r"pwl\(([^)]*)\)", deck)
    assert len(sources) == len(plan) == 2
    assert all(re.fullmatch(r"\d+\.\d{4}p", time) for points in sources for time in points.split()[::2])


def test_nand2_toggles(kit_files, tmp_path, typical, header, nand2):
    rows = check_toggles(Runner(kit_files, tmp_path, 1), typical, header, {CELL: nand2})
    assert len(rows) == 4 and all(row.passed for row in rows)
    assert toggle_lines(rows)[1].split() == [CELL, "2", "of", "2"]


def test_wrong_member_fails(kit_files, tmp_path, typical, header, nand2):
    # B=0 holds the nand2 output high, so A cannot move it
    subckt, logic = nand2
    wrong = copy.deepcopy(logic)
    wrong.arc("A", "Y").classes[0].members = [{"B": 0}]
    rows = check_toggles(Runner(kit_files, tmp_path, 1), typical, header, {CELL: (subckt, wrong)})

    failed = {(row.pin, row.side, row.edge) for row in rows if not row.passed}
    assert failed == {("A", (("B", 0),), "rise"), ("A", (("B", 0),), "fall")}
    lines = toggle_lines(rows)
    assert lines[1].split() == [CELL, "1", "of", "2"]
    assert len(lines) == 4 and all("B=0" in line for line in lines[2:])


MISSION = ["sg13g2_nand4_1", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nor3_2",
           "sg13g2_buf_8"]


def test_mission_cells_toggle(kit_files, tmp_path, typical, header):
    cells = {}
    for name in MISSION:
        subckt = read_cell(kit_files.spice_netlist, name)
        cells[name] = (subckt, analyse(subckt))
    rows = check_toggles(Runner(kit_files, tmp_path, 2), typical, header, cells)
    assert [row for row in rows if not row.passed] == []
    counts = {line.split()[0]: line.split()[1:] for line in toggle_lines(rows)[1:]}
    assert counts["sg13g2_a221oi_1"] == ["21", "of", "21"]
    assert counts["sg13g2_mux2_1"] == ["6", "of", "6"]
