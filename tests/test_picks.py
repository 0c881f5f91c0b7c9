# ==============================================================================
# test_picks.py  Least and greatest picks given in both orders
# ==============================================================================
import numpy as np
import pytest

from vexarc.characterise.flow import CellResult
from vexarc.characterise.nominal import Grid
from vexarc.liberty.writer import library_text
from vexarc.logic.arcs import CellLogic, _position
from vexarc.measure.crossing import MeasureError
from vexarc.measure.toggle import measure_toggle, toggle_request
from vexarc.netlist.ccc import Ccc
from vexarc.netlist.reader import Device
from vexarc.spice.deck import Edge, Toggle, max_step, schedule

PS    = 1e-12
VDD   = 1.2
SCALE = 1 / 0.6                 # full ramp per table slew


# ------------------------------------------------------------------------------
# Stack position
# ------------------------------------------------------------------------------
def nmos(name: str, drain: str, gate: str, source: str) -> Device:
    return Device(name, "sg13_lv_nmos", "n", drain, gate, source, "VSS", {})


# Two pull-down paths from Y: B then A, and C, D then A. A is second on the
# first path and third on the other, and B is first.
STACK = [nmos("MN0", "Y", "B", "n1"), nmos("MN1", "n1", "A", "VSS"),
         nmos("MN2", "Y", "C", "n2"), nmos("MN3", "n2", "D", "n3"), nmos("MN4", "n3", "A", "VSS")]


def test_stack_position_in_both_orders():
    # A switches last, so it sets the edge, at its nearest place to the output
    rank = {"A": 1, "B": 0}
    state = {"A": 1, "B": 1, "C": 1, "D": 1}
    for devices in (STACK, STACK[::-1]):
        ccc = Ccc(0, devices, ["Y", "n1", "n2", "n3"], ["Y"], ["A", "B", "C", "D"])
        for gates in (["A", "B"], ["B", "A"]):
            assert _position(ccc, "Y", state, "VSS", gates, rank) == 2


# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------
def test_schedule_stop_in_both_orders(typical):
    # the slowest ramp ends the last window
    slews = [20 * PS, 600 * PS, 150 * PS]
    slowest = schedule([600 * PS], 10e-15, typical, SCALE).stop
    for order in (slews, slews[::-1]):
        assert schedule(order, 10e-15, typical, SCALE).stop == slowest


def test_stop_from_a_longer_slew(typical):
    own = schedule([150 * PS], 10e-15, typical, SCALE).stop
    assert schedule([150 * PS], 10e-15, typical, SCALE, longest=600 * PS).stop == slowest_stop(typical)
    assert schedule([150 * PS], 10e-15, typical, SCALE, longest=150 * PS).stop == own
    with pytest.raises(ValueError, match="cannot hold"):
        schedule([150 * PS, 601 * PS], 10e-15, typical, SCALE, longest=600 * PS)


def slowest_stop(typical):
    return schedule([600 * PS], 10e-15, typical, SCALE).stop


def test_max_step_in_both_orders():
    # the fastest slew sets the step
    for slews in ([121 * PS, 600 * PS], [600 * PS, 121 * PS]):
        assert max_step(slews, 1e-15, SCALE) == pytest.approx(0.01 * 121 * PS * SCALE, rel=1e-9)


# ------------------------------------------------------------------------------
# Toggle window
# ------------------------------------------------------------------------------
TIME  = np.arange(1001) * PS
EDGES = [Edge(60 * PS, 100 * PS, "rise", 100 * PS, 500 * PS),
         Edge(60 * PS, 100 * PS, "fall", 500 * PS, 900 * PS)]


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]], ids=["rise first", "fall first"])
def test_toggle_window_end_in_both_orders(edges):
    request = toggle_request([Toggle("positive", "A", "X", {"rise": "rise", "fall": "fall"}, edges)], VDD)
    wave = np.interp(TIME, np.array([200, 300, 600, 700]) * PS, [0.0, VDD, VDD, 0.0])
    assert measure_toggle({"time": TIME, "v(out0)": wave}, request)["copies"]

    # samples that stop at 799 ps cover the first window but not the later one
    with pytest.raises(MeasureError, match="window of positive ends at 9e-10 s"):
        measure_toggle({"time": TIME[:800], "v(out0)": wave[:800]}, request)


# ------------------------------------------------------------------------------
# Output load limit
# ------------------------------------------------------------------------------
def test_output_load_limit_in_both_orders(header, typical):
    # max_capacitance is the largest grid load, in the library's unit
    logic = CellLogic("sg13g2_inv_1", ["A"], ["Y"], {"Y": "!A"}, [])
    record = {"command": "vexarc characterise", "configuration": "x", "commit": "no-commit", "started": "test run"}
    loads = [1e-15, 250e-15, 30e-15]
    for order in (loads, loads[::-1]):
        result = CellResult("sg13g2_inv_1", logic, 5.4432, Grid([20 * PS, 150 * PS], order), [],
                            {"A": {"rise": 2e-15, "fall": 2e-15}}, 0, [], [])
        text = library_text("vexarc_test", header, typical, {"sg13g2_inv_1": result}, record, [])
        [line] = [line for line in text.splitlines() if line.strip().startswith("max_capacitance")]
        assert float(line.split(":")[1].strip(" ;")) == pytest.approx(250e-15 / header.capacitance_scale)
