# ==============================================================================
# test_deck.py  Nominal deck text and ramp convention
# ==============================================================================
import dataclasses
import re

import pytest

from vexarc.netlist.reader import parse_netlist
from vexarc.characterise.nominal import jobs_for, members
from vexarc.logic.arcs import analyse
from vexarc.spice.deck import SLEW_BANDS, load_step, max_step, nominal_deck, ramp_scale, slew_bands
from vexarc.spice.edge import EDGE

LOAD  = 64.8e-15
SLEWS = [96.6e-12, 174e-12, 239.4e-12]     # one deck band


@pytest.fixture(scope="module")
def deck(inverter, typical, header):
    text, _ = nominal_deck(inverter, "A", "Y", {}, LOAD, SLEWS, typical, header)
    return text


def test_title_and_cards(deck):
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert ".temp 25" in lines
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert not [line for line in lines if line.lower().startswith(".meas")]


def test_pwl_is_the_edge_from_its_start(deck):
    sources = re.findall(r"pwl\(([^)]*)\)", deck)
    assert len(sources) == 2 * len(SLEWS)
    for points in sources:
        times = [float(time[:-1]) for time in points.split()[::2]]
        assert times[0] == 0 and times[1] == pytest.approx(100)
        assert len(times) == len(EDGE.points) + 2
        assert times == sorted(times)


def test_subckt_matches_netlist(deck, inverter):
    [body] = re.findall(r"^\.subckt .*?^\.ends$", deck, flags=re.S | re.M)
    written = parse_netlist(body)[inverter.name]
    assert written.ports == inverter.ports
    assert written.devices == inverter.devices


# ------------------------------------------------------------------------------
# Ramp scale
# ------------------------------------------------------------------------------
def test_ramp_scale_of_kit(header):
    assert ramp_scale(header) == pytest.approx(1 / 0.6, rel=1e-12)


def test_split_slew_thresholds_raise(header):
    split = dataclasses.replace(header, slew_lower={"rise": 20.0, "fall": 30.0})
    with pytest.raises(ValueError, match="thresholds differ"):
        ramp_scale(split)


@pytest.mark.parametrize("slews, load, step", [
    ([18.6e-12, 2.5074e-9], 1e-15,     2e-12),     # a fast slew holds 2 ps
    ([100e-12],             1e-15,     2e-12),     # 100 ps is still fast
    ([101e-12],             1e-15,     2e-12),     # 1% of a 168 ps ramp is under 2 ps
    ([119e-12],             1e-15,     2e-12),     # the 2 ps floor holds to 120 ps
    ([121e-12],             1e-15,     121e-12 / 0.6 / 100),
    ([600e-12],             1e-15,     10e-12),    # 1% of a 1 ns ramp
    ([18.6e-12],            23.4e-15,  2e-12),
    ([18.6e-12],            300e-15,   2e-12 * 300 / 23.4),
    ([600e-12],             300e-15,   2e-12 * 300 / 23.4),
])
def test_max_step(slews, load, step):
    assert max_step(slews, load, 1 / 0.6) == pytest.approx(step, rel=1e-9)


# ------------------------------------------------------------------------------
# Slew bands of the nominal decks
# ------------------------------------------------------------------------------
def test_edge_at_a_band_bound_in_both_orders():
    bound, above = SLEW_BANDS[0], SLEW_BANDS[0] * 1.00001
    for slews in ([bound, above], [above, bound]):
        assert slew_bands(slews) == {SLEW_BANDS[0]: [bound], SLEW_BANDS[1]: [above]}


def test_slews_outside_the_bands_fail():
    with pytest.raises(ValueError, match="outside"):
        slew_bands([SLEW_BANDS[-1] * 1.0001])
    with pytest.raises(ValueError, match="outside"):
        slew_bands([0.0])


def deck_stop(text: str) -> str:
    [line] = [line for line in text.splitlines() if line.startswith(".tran")]
    return line.split()[2]


def test_band_bound_sets_the_stop(inverter, typical, header):
    alone, _ = nominal_deck(inverter, "A", "Y", {}, LOAD, [174e-12], typical, header)
    together, _ = nominal_deck(inverter, "A", "Y", {}, LOAD, SLEWS, typical, header)
    assert deck_stop(alone) == deck_stop(together)
    slower, _ = nominal_deck(inverter, "A", "Y", {}, LOAD, [329.4e-12], typical, header)
    assert deck_stop(slower) > deck_stop(alone)


def test_deck_spanning_two_bands_fails(inverter, typical, header):
    with pytest.raises(ValueError, match="span 2 deck bands"):
        nominal_deck(inverter, "A", "Y", {}, LOAD, [18.6e-12, 329.4e-12], typical, header)


@pytest.mark.parametrize("slew, load", [(600e-12, 1e-15), (2.5074e-9, 1e-15), (18.6e-12, 300e-15)])
def test_nominal_step_is_the_load_step(inverter, typical, header, slew, load):
    text, _ = nominal_deck(inverter, "A", "Y", {}, load, [slew], typical, header)
    [line] = [line for line in text.splitlines() if line.startswith(".tran")]
    assert float(line.split()[4]) == pytest.approx(load_step(load), rel=1e-5)


def test_one_deck_per_band_that_holds_a_slew(inverter, typical, header):
    [member] = members(analyse(inverter))
    assert len(jobs_for(member, inverter, {LOAD: [96.6e-12]}, typical, header)) == 1
    jobs = jobs_for(member, inverter, {LOAD: [18.6e-12, 1263e-12, 32.4e-12], 1e-15: [18.6e-12]}, typical, header)
    assert sorted((job.load, len(job.request["edges"])) for job in jobs) == [(1e-15, 2), (LOAD, 2), (LOAD, 4)]


# ------------------------------------------------------------------------------
# Fan-out deck
# ------------------------------------------------------------------------------
def test_fanout_deck_cards(kit_files, inverter, typical, header):
    from vexarc.netlist.reader import read_cell
    from vexarc.spice.deck import fanout_deck

    nand = read_cell(kit_files.spice_netlist, "sg13g2_nand2_1")
    text, plan = fanout_deck(inverter, ("A", "Y", {}), nand, "B", "Y", {"A": 1}, 4, LOAD, SLEWS[1],
                             [2e-15, 4e-15, 6e-15], typical, header)
    lines = text.splitlines()
    loads = [line for line in lines if line.startswith("xload")]
    assert len(loads) == 2 * 4
    # nand2 ports are Y A B VDD VSS: A sits at the rail, B on the driven node
    assert all(re.fullmatch(r"xload(\d)_\d y\1_\d vdd p\1 vdd 0 sg13g2_nand2_1", line) for line in loads), loads
    assert len([line for line in lines if line.startswith("cref")]) == 2 * 3
    assert [edge.direction for edge in plan.edges] == ["rise", "fall"]
    assert plan.pins == ["p0", "p1"]
    assert [value for _, value in plan.references[1]] == [2e-15, 4e-15, 6e-15]
    assert len(re.findall(r"^\.subckt ", text, flags=re.M)) == 2


def test_fanout_deck_into_its_own_driver(inverter, typical, header):
    from vexarc.spice.deck import fanout_deck

    text, plan = fanout_deck(inverter, ("A", "Y", {}), inverter, "A", "Y", {}, 4, LOAD, SLEWS[1], [],
                             typical, header)
    assert len(re.findall(r"^\.subckt ", text, flags=re.M)) == 1
    assert plan.references == [[], []]
    assert "cref" not in text


def test_fanout_window_serves_the_largest_reference(inverter, typical, header):
    from vexarc.spice.deck import fanout_deck, settle_time

    # 1 fF on the copies' outputs would close the window before an 80 fF reference settles
    _, small = fanout_deck(inverter, ("A", "Y", {}), inverter, "A", "Y", {}, 4, 1e-15, SLEWS[1], [], typical,
                           header)
    _, large = fanout_deck(inverter, ("A", "Y", {}), inverter, "A", "Y", {}, 4, 1e-15, SLEWS[1], [80e-15],
                           typical, header)
    for plan, load in ((small, 1e-15), (large, 80e-15)):
        edge = plan.edges[0]
        assert edge.stop - edge.start - edge.length == pytest.approx(settle_time(load, typical), abs=0.5e-12)
