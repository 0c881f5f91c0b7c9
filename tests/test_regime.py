# ==============================================================================
# test_regime.py  Regime chain decks, arrivals and the 10% bound
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.nominal import Member, members
from vexarc.characterise.regime import (BOUND_PERCENT, LineKey, RegimeError, RegimePoint, line_keys, regime_job,
                                        regime_points, selected_members, worst_points)
from vexarc.logic.arcs import analyse
from vexarc.measure.interpolate import bilinear
from vexarc.measure.stages import measure_stages, stage_request
from vexarc.netlist.reader import read_cell
from vexarc.spice.deck import Line, Stage, stage_deck
from vexarc.sta.regime import regime_netlist, stage_arrivals, time_regime
from vexarc.sta.tools import ToolError

CASES = Path(__file__).parent / "cases"
PS    = 1e-12
FF    = 1e-15
INV   = Member("sg13g2_inv_1", "A", "Y", "negative_unate", (), 0, 0)


@pytest.fixture(scope="module")
def cells(kit_files):
    found = {}
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        subckt = read_cell(kit_files.spice_netlist, name)
        found[name] = (subckt, analyse(subckt))
    return found


def point(early: float, late: float, simulated: float = 100 * PS) -> RegimePoint:
    key = LineKey("heavy", 3, 64.8 * FF, "rise")
    return RegimePoint(INV, key, 96.6 * PS, 2, simulated, early * PS, late * PS)


# ------------------------------------------------------------------------------
# Bound and worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late, fails", [
    (100.0, 109.9, False), (100.0, 110.1, True),     # late, slow side
    (90.1, 100.0, False), (89.9, 100.0, True),       # early, fast side
    (110.1, 100.0, True), (100.0, 89.9, True),       # each analysis on the other side
])
def test_bound_just_inside_and_past(early, late, fails):
    assert BOUND_PERCENT == 10.0
    assert point(early, late).fails is fails


def test_errors_by_hand():
    errors = point(95.0, 104.0, simulated=80 * PS).errors
    assert errors["early"] == pytest.approx(18.75) and errors["late"] == pytest.approx(30.0)


def test_worst_point_in_both_orders():
    small, large = point(100.0, 103.0), point(100.0, 96.0)
    large = RegimePoint(INV, small.key, 1263 * PS, 1, 100 * PS, 100 * PS, 92 * PS)
    for order in ([small, large], [large, small]):
        [found] = worst_points(order).values()
        assert found is large


# ------------------------------------------------------------------------------
# Decks and measurement
# ------------------------------------------------------------------------------

def test_regime_deck_lines(cells, typical, header):
    driver, logic = cells["sg13g2_inv_1"]
    [drive] = members(logic)
    nand2, nand2_logic = cells["sg13g2_nand2_1"]
    member = [found for found in members(nand2_logic) if found.pin == "B"][0]
    job = regime_job(driver, drive, nand2, member, 96.6 * PS, typical, header)
    lines = job.request["lines"]
    assert len(lines) == 8 == len(job.keys)
    assert [len(line["nodes"]) for line in lines] == [2, 2, 2, 2, 3, 3, 3, 3]
    assert "c0_1 s0_1 0 6.48e-14" in job.deck and "c2_1 s2_1 0 3e-13" in job.deck
    assert "c4_2" not in job.deck and "c4_3 s4_3 0 2.34e-14" in job.deck
    assert [line["outputs"] for line in lines[4:6]] == [["fall", "rise", "fall"], ["rise", "fall", "rise"]]


def test_stage_arrivals_by_hand(inverter, typical, header):
    # two stages on made-up waveforms, each a 200 ps ramp placed by hand
    stages = [Stage(inverter, "A", "Y", {}, "negative_unate", 10 * FF)] * 2
    _, plans = stage_deck([Line("hand", stages, 120 * PS, "rise")], typical, header, "hand")
    request = stage_request(plans, 1.2, header, 1, (0.2, 0.5, 0.8))
    edge = plans[0].edge
    time = np.linspace(0, edge.stop, 20001)

    def ramp(start, rising):
        level = np.clip((time - start) / (200 * PS), 0, 1)
        return 1.2 * (level if rising else 1 - level)

    raw = {"time": time, "v(s0_0)": ramp(edge.start, True), "v(s0_1)": ramp(edge.start + 150 * PS, False),
           "v(s0_2)": ramp(edge.start + 400 * PS, True)}
    [line] = measure_stages(raw, request)["lines"]
    assert line["arrivals"] == pytest.approx([150 * PS, 400 * PS], abs=0.05 * PS)
    assert line["transitions"] == pytest.approx([120 * PS, 120 * PS], abs=0.05 * PS)
    assert line["shape"] == pytest.approx([-60 * PS, 0.0, 60 * PS], abs=0.05 * PS)


def test_missing_node_fails(inverter, typical, header):
    stages = [Stage(inverter, "A", "Y", {}, "negative_unate", 10 * FF)]
    _, plans = stage_deck([Line("hand", stages, 120 * PS, "rise")], typical, header, "hand")
    request = stage_request(plans, 1.2, header)
    with pytest.raises(Exception, match="no v\\(s0_1\\)"):
        measure_stages({"time": np.linspace(0, 1e-9, 11), "v(s0_0)": np.zeros(11)}, request)


def test_points_need_every_openSTA_arrival(cells, typical, header):
    driver, logic = cells["sg13g2_inv_1"]
    [drive] = members(logic)
    job = regime_job(driver, drive, driver, drive, 96.6 * PS, typical, header)
    result = {"lines": [{"arrivals": [50 * PS] * key.stages} for key in job.keys]}
    timed = {(key.number, job.slew, key.direction, stage): (50 * PS, 51 * PS)
             for key in job.keys for stage in range(1, key.stages + 1)}
    assert len(regime_points(job, result, timed)) == sum(key.stages for key in job.keys)
    del timed[job.keys[-1].number, job.slew, job.keys[-1].direction, 3]
    with pytest.raises(RegimeError, match="no OpenSTA arrival"):
        regime_points(job, result, timed)
    short = {"lines": [{"arrivals": [50 * PS]} for _ in job.keys]}
    with pytest.raises(RegimeError, match="measured 1 stages"):
        regime_points(job, short, timed)
    early = {"lines": [{"arrivals": [-1 * PS] * key.stages} for key in job.keys]}
    with pytest.raises(RegimeError, match="not after its source"):
        regime_points(job, early, timed)


def test_selected_members(cells):
    chosen, notes = selected_members(cells, ["sg13g2_nand2_1/B"], {"sg13g2_nand2_1", "sg13g2_inv_1"})
    assert [member.pin for _, member in chosen] == ["B"]
    chosen, notes = selected_members(cells, ["*"], {"sg13g2_inv_1"})
    assert {member.cell for _, member in chosen} == {"sg13g2_inv_1"}
    assert notes == ["sg13g2_nand2_1: not in the check library, so its regime chain was not run"]
    with pytest.raises(RegimeError, match="no configured cell"):
        selected_members(cells, ["sg13g2_nor2_1/A"], set(cells))
    with pytest.raises(RegimeError, match="has no input C"):
        selected_members(cells, ["sg13g2_nand2_1/C"], set(cells))


# ------------------------------------------------------------------------------
# OpenSTA against a hand lookup
# ------------------------------------------------------------------------------

TABLES = {  # index_1 slew (ns), index_2 load (pF)
    "cell_rise": [[0.010, 1.610], [0.310, 2.410]],
    "rise_transition": [[0.020, 2.420], [0.120, 2.820]],
    "cell_fall": [[0.008, 1.208], [0.208, 1.808]],
    "fall_transition": [[0.015, 1.615], [0.095, 1.895]],
}
PIN = {"rise": 0.004, "fall": 0.003}


def hand_arrivals(slew: float, loads: list, launch: str) -> list:
    """Arrival at each inverter output, looked up by hand in ns and pF."""
    arrivals, time, edge = [], 0.0, launch
    for load in loads:
        edge = "fall" if edge == "rise" else "rise"
        time += bilinear([0.01, 3], [0.001, 0.4], TABLES[f"cell_{edge}"], slew, load)
        slew = bilinear([0.01, 3], [0.001, 0.4], TABLES[f"{edge}_transition"], slew, load)
        arrivals.append(time)
    return arrivals


def test_openSTA_arrivals_by_hand(tmp_path, header):
    keys = line_keys(header)
    inverter = ("sg13g2_inv_1", "A", "Y", {})
    slews = [96.6 * PS, 1263 * PS]
    timed = time_regime(CASES / "regime_inverter.lib", inverter, inverter, keys, slews, 23.4 * FF, tmp_path,
                        1e-9, 1e-12)
    for key in keys:
        for slew in slews:
            # each net carries its capacitor and the next input, whose capacitance follows the net's edge
            driven = "fall" if key.direction == "rise" else "rise"
            other = "rise" if driven == "fall" else "fall"
            if key.regime == "heavy":
                loads = [key.net / 1e-12 + PIN[driven], 0.0234]
            else:
                loads = [key.net / 1e-12 + PIN[driven], PIN[other], 0.0234]
            expected = hand_arrivals(slew / 1e-9, loads, key.direction)
            for stage, value in enumerate(expected, 1):
                early, late = timed[key.number, slew, key.direction, stage]
                assert early == pytest.approx(value * 1e-9, abs=5e-15)
                assert late == pytest.approx(value * 1e-9, abs=5e-15)


def test_swapped_pin_capacitance_is_told_apart(header):
    # swapping the pin's rise and fall capacitance moves the first stage far past the 5 fs of the test above
    slew, net = 0.0966, 0.0648
    right = hand_arrivals(slew, [net + PIN["fall"]], "rise")[0]
    swapped = hand_arrivals(slew, [net + PIN["rise"]], "rise")[0]
    assert abs(right - swapped) * 1e-9 > 1e-12


def test_netlist_has_every_line(header):
    text = regime_netlist(("sg13g2_inv_1", "A", "Y", {}), ("sg13g2_nand2_1", "B", "Y", {"A": 1}), line_keys(header))
    assert "sg13g2_inv_1 u2_1 (.A(a2), .Y(y2_1));" in text
    assert "sg13g2_inv_1 u2_2 (.A(y2_1), .Y(y2_2));" in text
    assert "sg13g2_nand2_1 u2_3 (.B(y2_2), .A(1'b1), .Y(y2_3));" in text
    assert "sg13g2_nand2_1 u0_2 (.B(y0_1), .A(1'b1), .Y(y0_2));" in text


def test_garbled_openSTA_report_fails():
    with pytest.raises(ToolError):
        stage_arrivals("line0", "Startpoint: a0\n  garbled\n", 0, 2, "rise", "Y", "Y", 1e-9)
