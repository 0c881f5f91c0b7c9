# ==============================================================================
# test_edge.py  Input edge shape, its scaling and its three written forms
# ==============================================================================
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from vexarc.liberty.writer import WAVEFORM_TEMPLATE, driver_waveform
from vexarc.measure.crossing import crossing
from vexarc.spice.deck import edge_scale, edge_thresholds, nominal_deck
from vexarc.spice.edge import EDGE, RAMP, EdgeError, EdgeShape, waveform_line, with_waveform

ROOT = Path(__file__).resolve().parent.parent
PS   = 1e-12
VDD  = 1.2

# 20-80% span of one time unit, a short start and a long tail, so a time-reversed mirror shows
UNEVEN = EdgeShape("uneven", ((0.0, 0.0), (0.2, 0.2), (1.2, 0.8), (3.0, 1.0)))


def pwl_sources(deck: str) -> list:
    found = []
    for text in re.findall(r"pwl\(([^)]*)\)", deck):
        fields = text.split()
        found.append((np.array([float(time[:-1]) * PS for time in fields[::2]]),
                      np.array([float(value) for value in fields[1::2]])))
    return found


# ------------------------------------------------------------------------------
# Definition
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("points, message", [
    (((0, 0), (1, 0.5), (0.8, 0.7), (2, 1)), "time does not grow"),
    (((0, 0), (1, 0.6), (1.5, 0.5), (2, 1)), "not monotonic"),
    (((0, 0), (1, 0.5), (2, 0.98)), "not from 0 to 1"),
    (((0, 0.02), (1, 0.5), (2, 1)), "not from 0 to 1"),
    (((0, 0), ("late", 0.5), (2, 1)), "pairs of numbers"),
    (((0, 0, 1), (2, 1)), "pairs of numbers"),
    (((0, 0), (1, float("nan")), (2, 1)), "not finite"),
    (((0, 0),), "at least two points"),
])
def test_bad_edges_fail(points, message):
    with pytest.raises(EdgeError, match=message):
        EdgeShape("bad", points)


def test_ramp_is_the_kit_ramp(header):
    lower, upper, derate = edge_thresholds(header)
    assert RAMP.length(lower, upper, derate) == pytest.approx(1 / 0.6, rel=1e-12)


def test_thresholds_outside_the_swing_fail():
    with pytest.raises(EdgeError, match="not inside the swing"):
        UNEVEN.unit(100 * PS, 0.8, 0.2)
    with pytest.raises(EdgeError, match="not positive"):
        UNEVEN.unit(0.0, 0.2, 0.8)


# ------------------------------------------------------------------------------
# Crossings in a deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slew", [96.6 * PS, 2510 * PS])    # an index slew, and just past the last grid point
def test_deck_edge_crossings(inverter, typical, header, slew):
    deck, plan = nominal_deck(inverter, "A", "Y", {}, 23.4e-15, [slew], typical, header)
    lower, upper, derate = edge_thresholds(header)
    unit = EDGE.unit(slew, lower, upper, derate)
    for (time, value), edge in zip(pwl_sources(deck), plan.edges):
        rise = edge.direction == "rise"
        share = lambda level: level if rise else 1 - level
        at = {level: crossing(time, value, share(level) * VDD, edge.direction) for level in (0.2, 0.5, 0.8)}
        first, last = (0.2, 0.8) if rise else (0.8, 0.2)
        assert abs(at[last] - at[first]) == pytest.approx(slew * derate, abs=1e-16)
        expected = edge.start + (EDGE.time_at(share(0.5)) - EDGE.points[0][0]) * unit
        assert at[0.5] == pytest.approx(expected, abs=1e-16)
        assert value[0] == value[1] == (0.0 if rise else VDD) and value[-1] == (VDD if rise else 0.0)


def test_deck_edge_is_the_shape_point_by_point(inverter, typical, header):
    slew = 329.4 * PS
    deck, plan = nominal_deck(inverter, "A", "Y", {}, 23.4e-15, [slew], typical, header)
    lower, upper, derate = edge_thresholds(header)
    for (time, value), edge in zip(pwl_sources(deck), plan.edges):
        expected = EDGE.voltages(edge.start, slew, edge.direction, VDD, lower, upper, derate)
        assert time[1:-1] == pytest.approx([point[0] for point in expected], abs=1e-16)
        assert value[1:-1] == pytest.approx([point[1] for point in expected], abs=1e-12)
    assert plan.edges[0].length == pytest.approx(slew * edge_scale(header), rel=1e-12)


def test_falling_edge_mirrors_the_rising_one_both_ways():
    rise = UNEVEN.voltages(0.0, 100 * PS, "rise", VDD, 0.2, 0.8)
    fall = UNEVEN.voltages(0.0, 100 * PS, "fall", VDD, 0.2, 0.8)
    assert [time for time, _ in rise] == [time for time, _ in fall]
    assert [VDD - value for _, value in rise] == pytest.approx([value for _, value in fall])
    assert [VDD - value for _, value in fall] == pytest.approx([value for _, value in rise])
    # the tail stays at the far rail: the fall spends 180 ps between 20% and 0%, as the rise does above 80%
    assert fall[-1][0] - fall[-2][0] == pytest.approx(180 * PS)
    with pytest.raises(EdgeError, match="direction"):
        UNEVEN.voltages(0.0, 100 * PS, "up", VDD, 0.2, 0.8)


# ------------------------------------------------------------------------------
# The three written forms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["signoff/sample.toml", "signoff/vexarc.toml"])
def test_signoff_waveform_is_the_edge(name):
    data = tomllib.loads((ROOT / name).read_text())
    waveform = data["models"]["waveform"]
    assert len(waveform) == len(EDGE.points)
    for (time, share), (own_time, own_share) in zip(waveform, EDGE.points):
        assert time == pytest.approx(own_time, rel=1e-7, abs=1e-9)
        assert share == pytest.approx(own_share, rel=1e-7, abs=1e-9)


def test_committed_liberty_waveform_is_the_edge(header):
    library = parse_liberty((ROOT / "liberty/checked/vexarc_typ_1p20V_25C.lib").read_text())
    assert_library_waveform(library, header)


def assert_library_waveform(library, header):
    [group] = [group for group in library.groups if group.group_name == "normalized_driver_waveform"]
    assert group.args == [WAVEFORM_TEMPLATE]
    slews = group.get_array("index_1")[0] * header.time_scale
    shares = group.get_array("index_2")[0]
    values = group.get_array("values") * header.time_scale
    assert shares == pytest.approx(EDGE.shares, abs=1e-8)
    lower, upper, derate = edge_thresholds(header)
    assert len(slews) == len(header.delay_index_1)
    for slew, row in zip(slews, values):
        assert row == pytest.approx([time for time, _ in EDGE.scaled(slew, lower, upper, derate)], rel=1e-6,
                                    abs=1e-18)


def test_written_waveform_reads_back(header):
    text = "library (x) {\n" + "\n".join(driver_waveform(header)) + "\n}\n"
    assert_library_waveform(parse_liberty(text), header)


def test_other_waveform_is_told_apart(header):
    text = "library (x) {\n" + "\n".join(driver_waveform(header, UNEVEN)) + "\n}\n"
    with pytest.raises(AssertionError):
        assert_library_waveform(parse_liberty(text), header)


def test_with_waveform_replaces_the_line_once():
    text = "include = \"x\"\n\n[models]\ndiffers = {a = \"b c d\"}\n"
    once = with_waveform(text, UNEVEN)
    assert with_waveform(once, UNEVEN) == once
    assert tomllib.loads(once)["models"]["waveform"] == [[0, 0], [0.2, 0.2], [1.2, 0.8], [3, 1]]
    assert once.count(waveform_line(UNEVEN)) == 1


def test_with_waveform_needs_one_models_table():
    with pytest.raises(EdgeError, match="exactly one"):
        with_waveform("include = \"x\"\n", UNEVEN)


def test_cache_key_follows_the_edge(inverter, typical, header, monkeypatch, kit_files, tmp_path):
    from vexarc.measure.edges import measure_edges
    from vexarc.spice import deck as decks
    from vexarc.spice.runner import Job, Runner

    runner = Runner(kit_files, tmp_path, 1)
    keys = []
    for shape in (EDGE, UNEVEN):
        monkeypatch.setattr(decks, "EDGE", shape)
        text, _ = nominal_deck(inverter, "A", "Y", {}, 23.4e-15, [96.6 * PS], typical, header)
        keys.append(runner.key(Job("edge", text, {}, measure_edges)))
    assert keys[0] != keys[1]


# ------------------------------------------------------------------------------
# Second deck: a cell-driven stage against OpenSTA
# ------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def hand_second_stage(kit_files, folder) -> dict:
    """Per edge at the second stage's input: its 20-80% slew and the stage's 50% delay, by hand."""
    from handdeck import crossing as hand_crossing, run_hand_deck

    raw = run_hand_deck(kit_files, folder, (CASES / "edge_three_inverters.sp").read_text(), "three")
    time = raw["time"]
    found = {}
    for chain, edge in (("r", "fall"), ("f", "rise")):
        into, out = raw[f"v(b{chain})"], raw[f"v(c{chain})"]
        rising = edge == "rise"
        low, high = (0.24, 0.96) if rising else (0.96, 0.24)
        slew = hand_crossing(time, into, high, rising) - hand_crossing(time, into, low, rising)
        delay = hand_crossing(time, out, 0.6, not rising) - hand_crossing(time, into, 0.6, rising)
        found[edge] = (slew, delay)
    return found


def openSTA_stage(library: Path, slew: float, edge: str, folder: Path) -> float:
    from vexarc.sta.aocv import time_chain

    timed = time_chain(library, "sg13g2_inv_1", "A", "Y", {}, "negative_unate", 2, slew, 23.4e-15, None, folder,
                       1e-9, 1e-12)
    return timed["nominal", 1, edge, "late"].arrival


@pytest.fixture(scope="module")
def second_stage(kit_files, tmp_path_factory):
    return hand_second_stage(kit_files, tmp_path_factory.mktemp("three"))


# A listed miss (signoff/pending, project:input_edge:second_stage): the study's edge, chosen by the least
# worst error over real drivers, leaves this stage -10.4% (rise) and -6.3% (fall) on the sample built at e09e9b6.
@pytest.mark.xfail(strict=True, reason="listed miss: the chosen edge times this cell-driven stage 6% to 10% fast")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_second_stage_within_two_percent_on_the_written_library(second_stage, edge, tmp_path):
    slew, delay = second_stage[edge]
    timed = openSTA_stage(ROOT / "liberty/checked/vexarc_typ_1p20V_25C.lib", slew, edge, tmp_path)
    assert timed == pytest.approx(delay, rel=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_made_table_misses_the_second_stage(second_stage, edge, tmp_path):
    slew, delay = second_stage[edge]
    timed = openSTA_stage(CASES / "ramp_inverter.lib", slew, edge, tmp_path)
    assert abs(timed / delay - 1) > 0.02


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_written_library_is_nearer_than_the_ramp_made_one(second_stage, edge, tmp_path):
    slew, delay = second_stage[edge]
    written = openSTA_stage(ROOT / "liberty/checked/vexarc_typ_1p20V_25C.lib", slew, edge, tmp_path / "written")
    ramp = openSTA_stage(CASES / "ramp_inverter.lib", slew, edge, tmp_path / "ramp")
    assert abs(written / delay - 1) < abs(ramp / delay - 1)
