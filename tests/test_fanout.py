# ==============================================================================
# test_fanout.py  Delay match, capacitance ranges and fan-out check
# ==============================================================================
import numpy as np
import pytest

from vexarc.characterise.capacitance import (DRIVER, FANOUT, METHOD_LOAD, METHOD_SLEW, SPREAD_PERCENT,
                                             CapacitanceError, DriverTables, Measured, PinEdge, check_library,
                                             check_loads, choose, extreme, judge, matched, measured_edges,
                                             method_value, pin_models, receiver_lookup, widest_note,
                                             worst_points)
from vexarc.characterise.nominal import Member, kit_grid
from vexarc.logic.arcs import analyse
from vexarc.measure.crossing import MeasureError
from vexarc.measure.fanout import measure_fanout
from vexarc.netlist.reader import read_cell
from vexarc.spice.runner import JobResult

PS = 1e-12
FF = 1e-15


# ------------------------------------------------------------------------------
# Delay match
# ------------------------------------------------------------------------------
def match_edge(output, pins_delay, slope=4 * PS / FF, offset=30 * PS):
    references = [[value * FF, {"delay": offset + slope * value * FF, "transition": 0.0}] for value in (4, 8, 12, 16)]
    return {"output": output, "pins": {"delay": pins_delay, "transition": 50 * PS}, "receiver": 40 * PS,
            "references": references}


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


def test_match_needs_growing_finite_delay():
    edge = match_edge("rise", 50 * PS)
    edge["references"][2][1]["delay"] = edge["references"][1][1]["delay"]
    with pytest.raises(CapacitanceError, match="does not grow"):
        matched(edge)
    edge = match_edge("rise", 50 * PS)
    edge["references"][2][1]["delay"] = float("nan")
    with pytest.raises(CapacitanceError, match="does not grow"):
        matched(edge)


def test_match_needs_two_references():
    edge = match_edge("rise", 50 * PS)
    edge["references"] = edge["references"][:1]
    with pytest.raises(CapacitanceError, match="at least two"):
        matched(edge)


def member(pin, side=(), cell="cell"):
    return Member(cell, pin, "Y", "negative_unate", tuple(side), 0, 0)


class DeckJob:
    def __init__(self, pin="A", side=(), slew=100 * PS, load=5 * FF, cell="cell"):
        self.member, self.slew, self.load = member(pin, side, cell), slew, load
        self.name = f"{cell}_{pin}_{slew}_{load}"


def test_rise_and_fall_kept_apart_in_both_orders():
    # the pin rising sees 2.75 fF and falling 2.5 fF, whichever edge the deck lists first
    rise, fall = match_edge("rise", 74 * PS), match_edge("fall", 70 * PS)
    for edges in ([rise, fall], [fall, rise]):
        found = {entry.edge: entry.matched for entry in measured_edges(DeckJob(), {"edges": edges})}
        assert found["rise"] == pytest.approx(2.75 * FF) and found["fall"] == pytest.approx(2.5 * FF)


def test_missing_or_doubled_edge_fails():
    with pytest.raises(CapacitanceError, match="not rise and fall"):
        measured_edges(DeckJob(), {"edges": [match_edge("rise", 74 * PS)]})
    with pytest.raises(CapacitanceError, match="two rise edges"):
        measured_edges(DeckJob(), {"edges": [match_edge("rise", 74 * PS), match_edge("rise", 70 * PS)]})


def entry(matched_value, slew=100 * PS, load=5 * FF, pin="A", side=(), edge="rise", delay=80 * PS, cell="cell"):
    return Measured(member(pin, side, cell), slew, load, edge, delay, 50 * PS, 40 * PS, matched_value)


def test_method_value_is_the_largest_member_at_the_method_point(header):
    kit = kit_grid(header)
    slew, load = kit.slews[METHOD_SLEW], kit.loads[METHOD_LOAD]
    first = entry(3.0 * FF, slew, load, side=[("B", 1)])
    second = entry(2.8 * FF, slew, load, side=[("B", 0)])
    elsewhere = [entry(9.0 * FF, kit.slews[0], load), entry(9.0 * FF, slew, check_loads(header)[0]),
                 entry(9.0 * FF, slew, load, pin="B")]
    for order in ([first, second], [second, first]):
        assert method_value(order + elsewhere, "cell", "A", "rise", header) == 3.0 * FF
    with pytest.raises(CapacitanceError, match="no fan-out deck at the method slew"):
        method_value(elsewhere[:2], "cell", "A", "rise", header)


# ------------------------------------------------------------------------------
# Driver tables, whose corners all differ
# ------------------------------------------------------------------------------
SLEWS = [20 * PS, 100 * PS, 400 * PS]
LOADS = [1 * FF, 10 * FF, 30 * FF]
PLANES = {"cell_rise": (20, 0.2, 4), "cell_fall": (15, 0.3, 3),
          "rise_transition": (10, 0.1, 6), "fall_transition": (8, 0.1, 5)}


def table(kind, slew, capacitance):
    base, per_slew, per_load = PLANES[kind]
    return base * PS + per_slew * slew + per_load * PS / FF * capacitance


DRIVER_TABLES = DriverTables(SLEWS, LOADS, {kind: np.array([[table(kind, slew, load) for load in LOADS]
                                                            for slew in SLEWS]) for kind in PLANES})


def real(capacitance, slew=150 * PS, edge="rise", load=5 * FF, side=(), pin="A"):
    """A point whose real delay is the driver's table at four times capacitance."""
    return Measured(member(pin, side), slew, load, edge, table(f"cell_{edge}", slew, FANOUT * capacitance),
                    table(f"{edge}_transition", slew, FANOUT * capacitance), 40 * PS, capacitance)


def test_points_by_hand_off_the_grid_and_in_the_last_interval():
    # rise at 150 ps and 2.5 fF: 20 + 0.2 x 150 + 4 x 10 = 90 ps; fall at 300 ps and 6 fF (24 fF,
    # the last interval of both axes): 15 + 0.3 x 300 + 3 x 24 = 177 ps
    [rise] = judge([real(2.5 * FF)], PinEdge(2.5 * FF), DRIVER_TABLES)
    assert rise.late == pytest.approx(90 * PS) and rise.early == rise.late and not rise.fails
    assert rise.slew_table == pytest.approx((10 + 0.1 * 150 + 6 * 10) * PS)
    [fall] = judge([real(6 * FF, 300 * PS, "fall")], PinEdge(6 * FF), DRIVER_TABLES)
    assert fall.late == pytest.approx(177 * PS)


def test_swapped_capacitance_fails():
    # 2.5 fF rising and 3.0 fF falling; each edge judged with the other's value misses
    rise, fall = real(2.5 * FF), real(3.0 * FF, edge="fall")
    assert judge([rise], PinEdge(3.0 * FF), DRIVER_TABLES)[0].fails
    assert judge([fall], PinEdge(2.5 * FF), DRIVER_TABLES)[0].fails


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_just_past_the_bound_fails(edge, sign):
    point = real(2.5 * FF, edge=edge)
    per_farad = PLANES[f"cell_{edge}"][2] * PS / FF * FANOUT
    for share, fails in ((1.01, True), (0.99, False)):
        written = 2.5 * FF + sign * share * 0.05 * point.delay / per_farad
        [judged] = judge([point], PinEdge(written), DRIVER_TABLES)
        assert judged.fails is fails


def test_two_picoseconds_floor():
    # 20 ps of delay: 5% is 1 ps, so the 2 ps floor decides
    [point] = judge([real(2.5 * FF)], PinEdge(2.5 * FF), DRIVER_TABLES)
    point.measured = Measured(point.measured.member, point.slew, 5 * FF, "rise", 20 * PS, 50 * PS, 40 * PS, 0.0)
    point.late = point.early = 21.9 * PS
    assert not point.fails
    point.late = point.early = 22.1 * PS
    assert point.fails


def test_worst_point_in_both_orders():
    small = judge([real(2.5 * FF)], PinEdge(2.52 * FF), DRIVER_TABLES)
    large = judge([real(2.5 * FF, side=[("B", 1)])], PinEdge(2.3 * FF), DRIVER_TABLES)
    for points in (small + large, large + small):
        assert worst_points(points)[("cell", "A", "rise")].member == large[0].member


def test_slew_and_receiver_extremes_in_both_orders():
    [low] = judge([real(2.5 * FF)], PinEdge(2.5 * FF), DRIVER_TABLES, lambda entry, slew: 44 * PS)
    [high] = judge([real(2.5 * FF, 300 * PS)], PinEdge(2.5 * FF), DRIVER_TABLES, lambda entry, slew: 30 * PS)
    assert low.receiver_percent == pytest.approx(10.0) and high.receiver_percent == pytest.approx(-25.0)
    for points in ([low, high], [high, low]):
        assert extreme(points, lambda point: point.receiver_percent)[("cell", "A", "rise")] is high


# ------------------------------------------------------------------------------
# One value or a range
# ------------------------------------------------------------------------------
def test_one_value_kept_where_it_holds():
    points = [real(2.5 * FF), real(2.55 * FF, 400 * PS), real(2.45 * FF, load=64.8 * FF)]
    assert choose(points, 2.5 * FF, DRIVER_TABLES) == PinEdge(2.5 * FF)


def test_narrowest_range_by_hand_in_both_orders():
    # rise delay is 20 ps + 0.2 x slew + 16 ps a fF per pin. At 400 ps: 2.5 fF gives 140 ps,
    # 2.0 fF at another state 132 ps and 3.0 fF at another load 148 ps, where 2.5 fF is 6.1% slow.
    # Each point's window is 0.9 of its 5% bound: the 2.0 fF point's upper edge is
    # (132 + 5.94 - 100) / 16 = 2.37125 fF and the 3.0 fF point's lower edge
    # (148 - 6.66 - 100) / 16 = 2.58375 fF, which are the range's ends.
    points = [real(2.5 * FF, 400 * PS), real(2.0 * FF, 400 * PS, side=[("B", 1)]),
              real(3.0 * FF, 400 * PS, load=64.8 * FF)]
    for order in (points, points[::-1]):
        chosen = choose(order, 2.5 * FF, DRIVER_TABLES)
        assert chosen.low == pytest.approx(2.37125 * FF) and chosen.high == pytest.approx(2.58375 * FF)
        assert chosen.value == chosen.high
        judged = judge(order, chosen, DRIVER_TABLES)
        assert {point.end: point.measured.matched for point in judged if point.end} == {"low": 2.0 * FF,
                                                                                       "high": 3.0 * FF}
        assert not [point for point in judged if point.fails]
        # the late end is 7.1% slow at the 2.0 fF point, the early end 6.8% fast at the 3.0 fF point
        late = max(point.percent["late"] for point in judged)
        early = min(point.percent["early"] for point in judged)
        assert late == pytest.approx(100 * (141.34 - 132) / 132) and early == pytest.approx(100 * (137.94 - 148) / 148)


def test_widest_range_note_by_hand():
    # over every match, 2.0 fF to 3.0 fF: the late end gives the 2.0 fF point 148 ps against 132 ps
    points = [real(2.5 * FF, 400 * PS), real(2.0 * FF, 400 * PS, side=[("B", 1)]),
              real(3.0 * FF, 400 * PS, load=64.8 * FF)]
    note = widest_note(points, DRIVER_TABLES)
    assert note.startswith("cell/A/rise: a range over every delay-matched value (2.000 to 3.000 fF)")
    assert f"{100 * (148 - 132) / 132:+.1f}% from ngspice at 400 ps (cell_A_Y_B1" in note


def test_one_value_moved_into_the_windows():
    # 2.5 fF is 5.6% slow at the 2.2 fF point (85.2 ps at 150 ps); the windows at 0.9 of the
    # bound still meet, between 2.2495 fF and 2.43963 fF, so the nearest one value is written
    points = [real(2.5 * FF), real(2.2 * FF, side=[("B", 1)]), real(2.65 * FF, 400 * PS, load=64.8 * FF)]
    chosen = choose(points, 2.5 * FF, DRIVER_TABLES)
    assert not chosen.ranged and chosen.value == pytest.approx((85.2 + 0.9 * 4.26 - 50) / 16 * FF)
    assert not [point for point in judge(points, chosen, DRIVER_TABLES) if point.fails]


def ranged(written_low, written_high, matched_value=2.5 * FF, end=""):
    [point] = judge([real(matched_value)], PinEdge(written_high, written_low, written_high), DRIVER_TABLES)
    point.end = end
    return point


def capacitance_at(delay, slew=150 * PS):
    """Per pin, the capacitance whose rise table delay is delay."""
    return (delay - 20 * PS - 0.2 * slew) / (4 * PS / FF) / FANOUT


def test_range_holds_the_real_delay_between_its_ends():
    real_delay = real(2.5 * FF).delay
    # late just below the real delay by the arc bound: 5% a little less, then a little more
    for share, fails in ((0.99, False), (1.01, True)):
        low = capacitance_at(real_delay * (1 - 0.05 * share) - 1 * PS)
        high = capacitance_at(real_delay * (1 - 0.05 * share))
        assert ranged(low, high).fails is fails
        assert "above late" in ranged(low, high).ratios
    # early just above it
    for share, fails in ((0.99, False), (1.01, True)):
        low = capacitance_at(real_delay * (1 + 0.05 * share))
        high = capacitance_at(real_delay * (1 + 0.05 * share) + 1 * PS)
        assert ranged(low, high).fails is fails


@pytest.mark.parametrize("side", ["late", "early"])
def test_spread_just_past_the_class_bound(side):
    real_delay = real(2.5 * FF).delay
    for share, fails in ((0.99, False), (1.01, True)):
        shift = SPREAD_PERCENT / 100 * share * real_delay
        if side == "late":
            low, high = 2.5 * FF, capacitance_at(real_delay + shift)
        else:
            low, high = capacitance_at(real_delay - shift), 2.5 * FF
        assert ranged(low, high).fails is fails


@pytest.mark.parametrize("end", ["low", "high"])
def test_each_end_within_the_arc_bound_at_its_point(end):
    real_delay = real(2.5 * FF).delay
    for share, fails in ((0.99, False), (1.01, True)):
        if end == "low":
            low, high = capacitance_at(real_delay * (1 - 0.05 * share)), 2.5 * FF
        else:
            low, high = 2.5 * FF, capacitance_at(real_delay * (1 + 0.05 * share))
        assert ranged(low, high, end=end).fails is fails
        # the same range, away from the point that set that end, passes
        assert not ranged(low, high).fails


def test_pin_models_pick_value_or_range(header):
    kit = kit_grid(header)
    slew, load = kit.slews[METHOD_SLEW], kit.loads[METHOD_LOAD]
    steady = [real(2.5 * FF, slew, edge, load) for edge in ("rise", "fall")]
    steady += [real(2.52 * FF, kit.slews[0], edge) for edge in ("rise", "fall")]
    moving = [real(2.5 * FF, slew, "rise", load, pin="B"), real(2.2 * FF, kit.slews[0], "rise", pin="B"),
              real(2.75 * FF, kit.slews[0], "rise", side=[("A", 1)], pin="B"),
              real(2.5 * FF, slew, "fall", load, pin="B"), real(2.49 * FF, kit.slews[0], "fall", pin="B")]
    models = pin_models(steady + moving, {"cell": ["A", "B"]}, DRIVER_TABLES, header)
    assert models["cell"]["A"] == {"rise": PinEdge(2.5 * FF), "fall": PinEdge(2.5 * FF)}
    rise = [entry for entry in moving if entry.edge == "rise"]
    assert models["cell"]["B"]["rise"].ranged
    assert models["cell"]["B"]["rise"] == choose(rise, 2.5 * FF, DRIVER_TABLES)
    assert models["cell"]["B"]["fall"] == PinEdge(2.5 * FF)
    with pytest.raises(CapacitanceError, match="pin C rise: no fan-out point"):
        pin_models(steady, {"cell": ["A", "C"]}, DRIVER_TABLES, header)


def test_window_beyond_the_table_fails():
    # a real delay above what 75 fF a pin gives cannot be matched on the driver's table
    far = Measured(member("A"), 150 * PS, 5 * FF, "rise", 5000 * PS, 50 * PS, 40 * PS, 2.5 * FF)
    with pytest.raises(CapacitanceError, match="no capacitance up to"):
        choose([far, real(2.5 * FF)], 2.5 * FF, DRIVER_TABLES)


# ------------------------------------------------------------------------------
# Measurement of a garbled raw file
# ------------------------------------------------------------------------------
def fanout_raw(pins=True, value=None):
    time = np.arange(1001) * PS
    raw = {"time": time,
           "v(in0)": np.interp(time, [100 * PS, 200 * PS], [0.0, 1.2]),
           "v(r0_0)": np.interp(time, [150 * PS, 250 * PS], [1.2, 0.0]),
           "v(y0_0)": np.interp(time, [250 * PS, 330 * PS], [0.0, 1.2])}
    if pins:
        raw["v(p0)"] = np.interp(time, [160 * PS, 300 * PS], [1.2, 0.0]) if value is None else value
    return raw


def fanout_request():
    return {"vdd": 1.2, "settled": 0.05, "slew_derate": 1.0,
            "input_threshold": {"rise": 50.0, "fall": 50.0}, "output_threshold": {"rise": 50.0, "fall": 50.0},
            "slew_low": {"rise": 20.0, "fall": 20.0}, "slew_high": {"rise": 80.0, "fall": 80.0},
            "edges": [{"slew": 60 * PS, "input": "rise", "output": "fall", "start": 50 * PS, "stop": 900 * PS,
                       "pins": "p0", "references": [["r0_0", 4 * FF]], "receiver": "y0_0",
                       "receiver_output": "rise"}]}


def test_measure_by_hand():
    [edge] = measure_fanout(fanout_raw(), fanout_request())["edges"]
    # input 50% at 150 ps, pins 50% at 230 ps, 20-80% over 84 ps, receiver 50% at 290 ps
    assert edge["pins"]["delay"] == pytest.approx(80 * PS)
    assert edge["pins"]["transition"] == pytest.approx(84 * PS)
    assert edge["receiver"] == pytest.approx(60 * PS)
    assert edge["references"][0][1]["delay"] == pytest.approx(50 * PS)


def test_missing_vector_fails():
    with pytest.raises(KeyError):
        measure_fanout(fanout_raw(pins=False), fanout_request())


def test_receiver_on_the_wrong_edge_fails():
    request = fanout_request()
    request["edges"][0]["receiver_output"] = "fall"
    with pytest.raises(MeasureError):
        measure_fanout(fanout_raw(), request)


def test_garbled_waveform_fails():
    broken = np.full(1001, np.nan)
    with pytest.raises(MeasureError):
        measure_fanout(fanout_raw(value=broken), fanout_request())
    with pytest.raises(MeasureError, match="not at its"):
        measure_fanout(fanout_raw(value=np.full(1001, 0.6)), fanout_request())


# ------------------------------------------------------------------------------
# Written library check
# ------------------------------------------------------------------------------
def deck_result(slew, capacitance, scale=1.0):
    """ngspice stand-in: the driver meets its tables at capacitance per pin, times scale, on both edges."""
    edges = []
    for output in ("fall", "rise"):
        delay = table(f"cell_{output}", slew, FANOUT * capacitance[output]) * scale
        references = [[value * FF, {"delay": table(f"cell_{output}", slew, value * FF), "transition": 0.0}]
                      for value in (4, 8, 16, 32, 64)]
        edges.append({"output": output, "references": references, "receiver": 40 * PS,
                      "pins": {"delay": delay, "transition": table(f"{output}_transition", slew, FANOUT *
                                                                   capacitance[output])}})
    return {"edges": edges}


WRITTEN = {"rise": 2.5 * FF, "fall": 3.0 * FF}


class CheckRunner:
    """Stands in for ngspice; capacitance(job) gives the pins' real value per edge."""

    def __init__(self, capacitance=lambda job: WRITTEN, scale=lambda job: 1.0):
        self.capacitance, self.scale = capacitance, scale

    def run(self, jobs, label=""):
        return {job.name: JobResult(job.name, deck_result(job.slew, self.capacitance(job), self.scale(job)),
                                    False, 0.0) for job in jobs}


@pytest.fixture(scope="module")
def two_cells(kit_files, inverter):
    nand = read_cell(kit_files.spice_netlist, "sg13g2_nand2_1")
    return {DRIVER: (inverter, analyse(inverter)), "sg13g2_nand2_1": (nand, analyse(nand))}


def written_library(cells):
    capacitances = {name: {pin: dict(WRITTEN) for pin in logic.inputs} for name, (_, logic) in cells.items()}
    groups = {(DRIVER, "A", "Y", ""): DRIVER_TABLES}
    for pin in "AB":
        groups[("sg13g2_nand2_1", pin, "Y", "")] = DRIVER_TABLES
    return capacitances, groups


def test_written_library_passes(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)
    points, problems, notes = check_library(CheckRunner(), typical, header, two_cells, capacitances, groups)
    assert problems == [] and notes == []
    # seven slews, two loads, two edges, three members
    assert len(points) == 7 * 2 * 2 * 3
    assert {point.measured.load for point in points} == set(check_loads(header))
    assert all(point.receiver_table is not None for point in points)


def test_delay_miss_is_a_problem(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)
    capacitances["sg13g2_nand2_1"]["B"]["fall"] *= 1.5
    _, problems, _ = check_library(CheckRunner(), typical, header, two_cells, capacitances, groups)
    assert problems and all(line.startswith("sg13g2_nand2_1/B/fall/delay at") for line in problems)


def moving_pin(header):
    """nand2_1 B rising: 2.5 fF, and 2.75 fF at the fastest kit slew, where that is 6.3% of its delay."""
    fastest = kit_grid(header).slews[0]

    def capacitance(job):
        if job.member.cell == "sg13g2_nand2_1" and job.member.pin == "B" and job.slew == fastest:
            return {"rise": 2.75 * FF, "fall": WRITTEN["fall"]}
        return WRITTEN
    return capacitance


def test_written_range_passes_and_must_end_at_its_value(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)
    runner = CheckRunner(moving_pin(header))
    _, problems, _ = check_library(runner, typical, header, two_cells, capacitances, groups)
    assert problems and all(line.startswith("sg13g2_nand2_1/B/rise/delay at") for line in problems)

    capacitances["sg13g2_nand2_1"]["B"].update({"rise": 2.75 * FF, "rise_range": (2.5 * FF, 2.75 * FF)})
    points, problems, _ = check_library(runner, typical, header, two_cells, capacitances, groups)
    assert problems == []
    assert {point.end for point in points if point.written.ranged} == {"", "low", "high"}

    capacitances["sg13g2_nand2_1"]["B"]["rise"] = 2.7 * FF
    _, problems, _ = check_library(runner, typical, header, two_cells, capacitances, groups)
    assert problems == ["sg13g2_nand2_1/B/rise: rise_capacitance 2.7 fF is not the upper end of its range, 2.75 fF"]


def test_range_that_one_value_serves_is_a_problem(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)
    capacitances["sg13g2_nand2_1"]["A"].update({"rise_range": (2.4 * FF, 2.5 * FF)})
    _, problems, _ = check_library(CheckRunner(), typical, header, two_cells, capacitances, groups)
    assert problems == ["sg13g2_nand2_1/A/rise: written with a range, but its one value 2.5 fF holds at every point"]


def test_missing_deck_result_fails(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)

    class LosingRunner(CheckRunner):
        def run(self, jobs, label=""):
            results = super().run(jobs, label)
            results.pop(jobs[-1].name)
            return results

    with pytest.raises(CapacitanceError, match="no result for the fan-out deck"):
        check_library(LosingRunner(), typical, header, two_cells, capacitances, groups)


def test_garbled_deck_result_fails(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)

    class GarblingRunner(CheckRunner):
        def run(self, jobs, label=""):
            results = super().run(jobs, label)
            results[jobs[0].name].result["edges"].pop()
            return results

    with pytest.raises(CapacitanceError, match="not rise and fall"):
        check_library(GarblingRunner(), typical, header, two_cells, capacitances, groups)


def test_missing_receiver_group_fails(two_cells, typical, header):
    capacitances, groups = written_library(two_cells)
    del groups[("sg13g2_nand2_1", "B", "Y", "")]
    with pytest.raises(CapacitanceError, match="no timing group sg13g2_nand2_1 B->Y"):
        check_library(CheckRunner(), typical, header, two_cells, capacitances, groups)


def test_receiver_read_on_its_class_group(kit_files, header):
    # mux2_1 S has one class per state of A0 and A1; each must be read on its own group
    mux = read_cell(kit_files.spice_netlist, "sg13g2_mux2_1")
    logic = analyse(mux)
    classes = {klass.when: klass for arc in logic.arcs if arc.pin == "S" for klass in arc.classes}
    assert len(classes) == 2
    groups = {("sg13g2_mux2_1", "S", "X", when): DriverTables(SLEWS, LOADS, {
        kind: np.full((3, 3), (10 + number) * PS) for kind in PLANES}) for number, when in enumerate(classes)}
    lookup = receiver_lookup(groups, {"sg13g2_mux2_1": logic})
    for arc_index, arc in enumerate(logic.arcs):
        if arc.pin != "S":
            continue
        for class_index, klass in enumerate(arc.classes):
            side = klass.members[0]
            found = Member("sg13g2_mux2_1", "S", "X", klass.sense, tuple(sorted(side.items())), arc_index,
                           class_index)
            value = lookup(Measured(found, 100 * PS, 5 * FF, "rise", 80 * PS, 50 * PS, 40 * PS, 2.5 * FF), 50 * PS)
            assert value == pytest.approx((10 + list(classes).index(klass.when)) * PS)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def test_report_gives_ranges_their_ends_and_names_what_was_not_checked(header):
    from vexarc.report.capacitance import capacitance_markdown
    points = [real(2.5 * FF, 400 * PS), real(2.0 * FF, 400 * PS, side=[("B", 1)]),
              real(3.0 * FF, 400 * PS, load=64.8 * FF)]
    chosen = choose(points, 2.5 * FF, DRIVER_TABLES)
    judged = judge(points, chosen, DRIVER_TABLES, lambda entry, slew: 44 * PS)
    written = {"cell": {"A": {"rise": chosen.value, "fall": 2.5 * FF, "rise_range": (chosen.low, chosen.high)},
                        "B": {"rise": 2.5 * FF, "fall": 2.5 * FF}}}
    record = {"command": "vexarc fanout x", "configuration": "x", "commit": "none", "started": "now"}
    text = capacitance_markdown(record, [("typ_1p20V_25C", header, written, None, judged, [], [])])
    assert "| cell | A | rise | 2.371 to 2.584 | none | " in text
    assert "| cell | B | fall | 2.500 | none | | not checked |" in text
    # the range table: each end at 0.9 of the 5% bound, the largest late excess 7.1%
    assert "| cell | A | rise | 2.371 to 2.584 | 400 ps, 5 fF, cell_A_Y_B1 | +4.5% | 400 ps, 64.8 fF, cell_A_Y_none | -4.5% | +7.1% | -6.8% |" in text
    assert "+10.0% at 400 ps, 5 fF" in text


# ------------------------------------------------------------------------------
# Span of the delay-matched capacitance
# ------------------------------------------------------------------------------
def test_matched_span_in_both_orders():
    from vexarc.characterise.capacitance import fanout_lines, matched_spans
    points = judge([real(2.4 * FF), real(2.9 * FF, 400 * PS), real(2.6 * FF, load=64.8 * FF)], PinEdge(2.6 * FF),
                   DRIVER_TABLES)
    other = judge([real(3.1 * FF, pin="B")], PinEdge(3.1 * FF), DRIVER_TABLES)
    for ordered in (points + other, list(reversed(points + other))):
        spans = matched_spans(ordered)
        assert spans[("cell", "A", "rise")] == (pytest.approx(2.4 * FF), pytest.approx(2.9 * FF))
        assert spans[("cell", "B", "rise")] == (pytest.approx(3.1 * FF), pytest.approx(3.1 * FF))
    assert "2.600  2.400 to 2.900" in fanout_lines(points)[1]
