# ==============================================================================
# test_deck.py  Nominal deck text and ramp convention
# ==============================================================================
import dataclasses
import re

import pytest

from vexarc.netlist.reader import parse_netlist
from vexarc.spice.deck import max_step, nominal_deck, ramp_scale

LOAD  = 64.8e-15
SLEWS = [18.6e-12, 96.6e-12, 329.4e-12]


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


def test_pwl_on_whole_picoseconds(deck):
    sources = re.findall(r"pwl\(([^)]*)\)", deck)
    assert len(sources) == 2 * len(SLEWS)
    for points in sources:
        times = points.split()[::2]
        assert len(times) == 4
        assert all(re.fullmatch(r"\d+p", time) for time in times), times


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
        assert edge.stop - edge.start - edge.ramp == pytest.approx(settle_time(load, typical), abs=1e-15)
