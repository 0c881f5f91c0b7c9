# ==============================================================================
# test_fanout.py  Delay match, fan-out check and its pending rows
# ==============================================================================
import numpy as np
import pytest

from vexarc.characterise.capacitance import (DRIVER, FANOUT, SLEW_PREFIX, CapacitanceError, DriverTables,
                                             check_library, fanout_points, matched, pin_capacitance, pin_edges,
                                             worst_points)
from vexarc.characterise.nominal import Member, kit_grid, members
from vexarc.logic.arcs import analyse
from vexarc.measure.crossing import MeasureError
from vexarc.measure.fanout import measure_fanout
from vexarc.netlist.reader import read_cell
from vexarc.report.pending import Row
from vexarc.spice.deck import Edge
from vexarc.spice.runner import JobResult

PS = 1e-12
FF = 1e-15


# ------------------------------------------------------------------------------
# Delay match
# ------------------------------------------------------------------------------
def match_edge(output, pins_delay, slope=4 * PS / FF, offset=30 * PS):
    references = [[value * FF, {"delay": offset + slope * value * FF, "transition": 0.0}] for value in (4, 8, 12, 16)]
    return {"output": output, "pins": {"delay": pins_delay, "transition": 0.0}, "references": references}


def test_match_by_hand():
    # 30 ps + 4 ps/fF x C equals 74 ps at C = 11 fF, so 2.75 fF a pin
    assert matched(match_edge("rise", 74 * PS)) == pytest.approx(2.75 * FF, rel=1e-12)
    # in the last interval, 86 ps at C = 14 fF, so 3.5 fF a pin
    assert matched(match_edge("rise", 86 * PS)) == pytest.approx(3.5 * FF, rel=1e-12)


def test_match_on_a_bent_sweep():
    # delays 40, 50, 70, 100 ps at 4, 8, 12, 16 fF; 85 ps lies halfway along
    # the last interval, so 14 fF, and 45 ps halfway along the first, 6 fF
    edge = match_edge("fall", 85 * PS)
    for (_, entry), delay in zip(edge["references"], (40, 50, 70, 100)):
        entry["delay"] = delay * PS
    assert matched(edge) == pytest.approx(3.5 * FF, rel=1e-12)
    edge["pins"]["delay"] = 45 * PS
    assert matched(edge) == pytest.approx(1.5 * FF, rel=1e-12)


def test_match_outside_sweep_fails():
    with pytest.raises(CapacitanceError, match="outside the reference sweep"):
        matched(match_edge("rise", 100 * PS))
    with pytest.raises(CapacitanceError, match="outside the reference sweep"):
        matched(match_edge("rise", 40 * PS))


def test_match_needs_growing_delay():
    edge = match_edge("rise", 50 * PS)
    edge["references"][2][1]["delay"] = edge["references"][1][1]["delay"]
    with pytest.raises(CapacitanceError, match="does not grow"):
        matched(edge)


def test_match_needs_two_references():
    edge = match_edge("rise", 50 * PS)
    edge["references"] = edge["references"][:1]
    with pytest.raises(CapacitanceError, match="at least two"):
        matched(edge)


def test_rise_and_fall_kept_apart_in_both_orders():
    # the pin rising sees 2.75 fF and falling 2.5 fF, whichever edge the deck lists first
    rise, fall = match_edge("rise", 74 * PS), match_edge("fall", 70 * PS)
    for edges in ([rise, fall], [fall, rise]):
        found = pin_edges({"edges": edges})
        assert found["rise"] == pytest.approx(2.75 * FF) and found["fall"] == pytest.approx(2.5 * FF)


def test_missing_or_doubled_edge_fails():
    with pytest.raises(CapacitanceError, match="not rise and fall"):
        pin_edges({"edges": [match_edge("rise", 74 * PS)]})
    with pytest.raises(CapacitanceError, match="two rise edges"):
        pin_edges({"edges": [match_edge("rise", 74 * PS), match_edge("rise", 70 * PS)]})


def member(pin, side=(), cell="cell"):
    return Member(cell, pin, "Y", "negative_unate", tuple(side), 0, 0)


def test_largest_member_per_edge_in_both_orders():
    # one member has the larger rise and the other the larger fall
    first, second, other = member("A", [("B", 1)]), member("A", [("B", 0)]), member("B")
    values = {first: {"rise": 3 * FF, "fall": 2 * FF}, second: {"rise": 2.5 * FF, "fall": 2.8 * FF},
              other: {"rise": 9 * FF, "fall": 9 * FF}}
    for order in (list(values), list(values)[::-1]):
        chosen = pin_capacitance({key: values[key] for key in order}, "A")
        assert chosen == {"rise": 3 * FF, "fall": 2.8 * FF}
    with pytest.raises(CapacitanceError, match="no member"):
        pin_capacitance(values, "C")


# ------------------------------------------------------------------------------
# Check against the driver's tables
# ------------------------------------------------------------------------------
SLEWS = [20 * PS, 100 * PS, 400 * PS]
LOADS = [1 * FF, 10 * FF, 30 * FF]


def plane(base, per_slew, per_load):
    return np.array([[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS])


# rise and fall differ in every table, so a swapped edge shows
DRIVER_TABLES = DriverTables(SLEWS, LOADS, {
    "cell_rise":       plane(20 * PS, 0.2, 4 * PS / FF),
    "cell_fall":       plane(15 * PS, 0.3, 3 * PS / FF),
    "rise_transition": plane(10 * PS, 0.1, 6 * PS / FF),
    "fall_transition": plane(8 * PS, 0.1, 5 * PS / FF)})
WRITTEN = {"rise": 2.5 * FF, "fall": 3.0 * FF}


def table(kind, slew, capacitance):
    base, per_slew, per_load = {"cell_rise": (20, 0.2, 4), "cell_fall": (15, 0.3, 3),
                                "rise_transition": (10, 0.1, 6), "fall_transition": (8, 0.1, 5)}[kind]
    return base * PS + per_slew * slew + per_load * PS / FF * capacitance


def check_result(slew, written=WRITTEN, scale=None):
    """ngspice stand-in: the driver behaves exactly as its tables say at the written load."""
    scale = scale or {}
    edges = []
    for output in ("fall", "rise"):
        load = FANOUT * written[output]
        edges.append({"output": output, "references": [], "pins": {
            "delay": table(f"cell_{output}", slew, load) * scale.get((output, "delay"), 1.0),
            "transition": table(f"{output}_transition", slew, load) * scale.get((output, "transition"), 1.0)}})
    return {"edges": edges}


def test_points_use_the_edge_own_table_and_capacitance():
    slew = 150 * PS
    points = fanout_points(member("A"), slew, check_result(slew), DRIVER_TABLES, WRITTEN)
    assert len(points) == 4 and not [point for point in points if point.fails]
    by_key = {(point.edge, point.kind): point for point in points}
    # rise: 20 ps + 0.2 x 150 ps + 4 ps/fF x 10 fF = 90 ps
    assert by_key[("rise", "delay")].table == pytest.approx(90 * PS)
    assert by_key[("rise", "delay")].load == pytest.approx(10 * FF)
    # fall: 15 ps + 0.3 x 150 ps + 3 ps/fF x 12 fF = 96 ps
    assert by_key[("fall", "delay")].table == pytest.approx(96 * PS)


def test_swapped_capacitance_fails():
    slew = 150 * PS
    swapped = {"rise": WRITTEN["fall"], "fall": WRITTEN["rise"]}
    points = fanout_points(member("A"), slew, check_result(slew), DRIVER_TABLES, swapped)
    assert {(point.edge, point.kind) for point in points if point.fails} >= {("rise", "delay"), ("fall", "delay")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_just_past_the_bound_fails(edge):
    # ngspice holds to the written value; a copy whose capacitance puts the table
    # 5% plus a little off fails, and one just inside 5% passes
    slew = 150 * PS
    result = check_result(slew)
    simulated = table(f"cell_{edge}", slew, FANOUT * WRITTEN[edge])
    per_farad = {"rise": 4, "fall": 3}[edge] * PS / FF * FANOUT
    for share, fails in ((1.01, True), (0.99, False)):
        copy = dict(WRITTEN)
        copy[edge] = WRITTEN[edge] + share * 0.05 * simulated / per_farad
        points = fanout_points(member("A"), slew, result, DRIVER_TABLES, copy)
        [point] = [point for point in points if point.edge == edge and point.kind == "delay"]
        assert point.fails is fails


def test_two_picoseconds_floor():
    # 20 ps of delay: 5% is 1 ps, so the 2 ps floor decides
    slew = 150 * PS
    point = fanout_points(member("A"), slew, check_result(slew), DRIVER_TABLES, WRITTEN)[0]
    point.simulated, point.table = 20 * PS, 21.9 * PS
    assert not point.fails
    point.table = 22.1 * PS
    assert point.fails


def test_missing_edge_in_result_fails():
    result = check_result(150 * PS)
    result["edges"] = result["edges"][:1]
    with pytest.raises(CapacitanceError, match="not rise and fall"):
        fanout_points(member("A"), 150 * PS, result, DRIVER_TABLES, WRITTEN)


def test_worst_point_in_both_orders():
    slew = 150 * PS
    small = fanout_points(member("A"), slew, check_result(slew, scale={("rise", "delay"): 1.02}),
                          DRIVER_TABLES, WRITTEN)
    large = fanout_points(member("A", [("B", 1)]), slew, check_result(slew, scale={("rise", "delay"): 0.9}),
                          DRIVER_TABLES, WRITTEN)
    for points in (small + large, large + small):
        assert worst_points(points)[("cell", "A", "rise", "delay")].member == large[0].member


# ------------------------------------------------------------------------------
# Measurement of a garbled raw file
# ------------------------------------------------------------------------------
def fanout_raw(pins=True, value=None):
    time = np.arange(1001) * PS
    raw = {"time": time,
           "v(in0)": np.interp(time, [100 * PS, 200 * PS], [0.0, 1.2]),
           "v(r0_0)": np.interp(time, [150 * PS, 250 * PS], [1.2, 0.0])}
    if pins:
        raw["v(p0)"] = np.interp(time, [160 * PS, 300 * PS], [1.2, 0.0]) if value is None else value
    return raw


def fanout_request():
    return {"vdd": 1.2, "settled": 0.05, "slew_derate": 1.0,
            "input_threshold": {"rise": 50.0, "fall": 50.0}, "output_threshold": {"rise": 50.0, "fall": 50.0},
            "slew_low": {"rise": 20.0, "fall": 20.0}, "slew_high": {"rise": 80.0, "fall": 80.0},
            "edges": [{"slew": 60 * PS, "input": "rise", "output": "fall", "start": 50 * PS, "stop": 900 * PS,
                       "pins": "p0", "references": [["r0_0", 4 * FF]]}]}


def test_measure_by_hand():
    [edge] = measure_fanout(fanout_raw(), fanout_request())["edges"]
    # input 50% at 150 ps, pins 50% at 230 ps, 20-80% over 84 ps
    assert edge["pins"]["delay"] == pytest.approx(80 * PS)
    assert edge["pins"]["transition"] == pytest.approx(84 * PS)
    assert edge["references"][0][1]["delay"] == pytest.approx(50 * PS)


def test_missing_vector_fails():
    with pytest.raises(KeyError):
        measure_fanout(fanout_raw(pins=False), fanout_request())


def test_garbled_waveform_fails():
    broken = np.full(1001, np.nan)
    with pytest.raises(MeasureError):
        measure_fanout(fanout_raw(value=broken), fanout_request())
    with pytest.raises(MeasureError, match="not at its"):
        measure_fanout(fanout_raw(value=np.full(1001, 0.6)), fanout_request())


# ------------------------------------------------------------------------------
# Written library check and its pending rows
# ------------------------------------------------------------------------------
class CheckRunner:
    """Stands in for ngspice: the driver meets its tables, with the slew scaled per cell."""

    def __init__(self, slew_scale):
        self.slew_scale = slew_scale

    def run(self, jobs, label=""):
        results = {}
        for job in jobs:
            scale = self.slew_scale.get(job.member.cell, 1.0)
            result = check_result(job.slew, scale={("rise", "transition"): scale})
            results[job.name] = JobResult(job.name, result, False, 0.0)
        return results


@pytest.fixture(scope="module")
def two_cells(kit_files, inverter):
    nand = read_cell(kit_files.spice_netlist, "sg13g2_nand2_1")
    return {DRIVER: (inverter, analyse(inverter)), "sg13g2_nand2_1": (nand, analyse(nand))}


def written_library(cells):
    capacitances = {name: {pin: dict(WRITTEN) for pin in logic.inputs} for name, (_, logic) in cells.items()}
    return capacitances, {(DRIVER, "A", "Y"): DRIVER_TABLES}


def row(key):
    return Row(1, key, "reason")


def test_written_library_passes(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)
    points, problems, notes = check_library(CheckRunner({}), typical, header, two_cells, capacitances, arcs, [])
    assert problems == [] and notes == []
    # two check and two probe slews, four figures, three members
    assert len(points) == 4 * 4 * (1 + 2)
    assert len([point for point in points if point.gated]) == 2 * 4 * (1 + 2)


def test_slew_miss_needs_its_row(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)
    runner = CheckRunner({"sg13g2_nand2_1": 0.8})
    _, problems, _ = check_library(runner, typical, header, two_cells, capacitances, arcs, [])
    assert len(problems) == 2 and all("not on the pending list" in line for line in problems)

    rows = [row(f"{SLEW_PREFIX}sg13g2_nand2_1/typ_1p20V_25C/{pin}/rise") for pin in "AB"]
    _, problems, notes = check_library(runner, typical, header, two_cells, capacitances, arcs, rows)
    assert problems == [] and len(notes) == 2


def test_stale_row_fails(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)
    rows = [row(f"{SLEW_PREFIX}sg13g2_nand2_1/typ_1p20V_25C/A/rise")]
    _, problems, _ = check_library(CheckRunner({}), typical, header, two_cells, capacitances, arcs, rows)
    assert problems == [f"{SLEW_PREFIX}sg13g2_nand2_1/typ_1p20V_25C/A/rise: on the pending list, "
                        f"but the slew now meets the bound; remove the row"]


def test_probe_miss_is_no_problem(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)

    class ProbeRunner(CheckRunner):
        def run(self, jobs, label=""):
            results = super().run(jobs, label)
            for job in jobs:
                if job.slew == kit_grid(header).slews[-1]:
                    for edge in results[job.name].result["edges"]:
                        edge["pins"]["delay"] *= 1.2
            return results

    points, problems, _ = check_library(ProbeRunner({}), typical, header, two_cells, capacitances, arcs, [])
    assert problems == []
    assert [point for point in points if point.fails and not point.gated]


def test_delay_miss_is_a_problem(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)
    capacitances["sg13g2_nand2_1"]["B"]["fall"] *= 1.5
    _, problems, _ = check_library(CheckRunner({}), typical, header, two_cells, capacitances, arcs, [])
    delays = [line for line in problems if "/delay" in line]
    assert delays and all(line.startswith("sg13g2_nand2_1/B/fall/delay at") for line in delays)


def test_missing_deck_result_fails(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)

    class LosingRunner(CheckRunner):
        def run(self, jobs, label=""):
            results = super().run(jobs, label)
            del results[jobs[-1].name]
            return results

    with pytest.raises(CapacitanceError, match="no result for the fan-out deck"):
        check_library(LosingRunner({}), typical, header, two_cells, capacitances, arcs, [])


def test_missing_driver_fails(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)
    del capacitances[DRIVER]
    with pytest.raises(CapacitanceError, match="fan-out driver"):
        check_library(CheckRunner({}), typical, header, two_cells, capacitances, arcs, [])
    with pytest.raises(CapacitanceError, match="no default timing group"):
        check_library(CheckRunner({}), typical, header, two_cells, written_library(two_cells)[0], {}, [])


def test_cell_left_out_is_noted(two_cells, typical, header):
    capacitances, arcs = written_library(two_cells)
    del capacitances["sg13g2_nand2_1"]
    points, problems, notes = check_library(CheckRunner({}), typical, header, two_cells, capacitances, arcs, [])
    assert problems == [] and notes == ["sg13g2_nand2_1: not in the written library, so not checked"]
