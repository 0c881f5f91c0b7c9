# ==============================================================================
# test_capacitance.py  Delay-matched pin capacitance against a second deck
# ==============================================================================
from pathlib import Path

import pytest

from vexarc.characterise.capacitance import (FANOUT, METHOD_SLEW, REFERENCES, driver_member, fanout_job,
                                             pin_capacitance, pin_edges)
from vexarc.characterise.nominal import MIDDLE, kit_grid, members
from vexarc.logic.arcs import analyse
from vexarc.spice.runner import Runner

from handdeck import crossing, run_hand_deck

CASES     = Path(__file__).parent / "cases"
TOLERANCE = 0.004                      # a swapped edge moves the delay by about 1.2 %


# ------------------------------------------------------------------------------
# Flow method
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def matched(kit_files, typical, header, inverter, tmp_path_factory):
    grid = kit_grid(header)
    [member] = members(analyse(inverter))
    drive = driver_member([member])
    job = fanout_job(inverter, drive, inverter, member, grid.slews[METHOD_SLEW], REFERENCES, typical, header,
                     grid.loads[MIDDLE])
    result = Runner(kit_files, tmp_path_factory.mktemp("flow"), 1).run([job])[job.name].result
    return pin_capacitance({member: pin_edges(result)}, "A")


# ------------------------------------------------------------------------------
# Second deck, written by hand and measured by ngspice
# ------------------------------------------------------------------------------
def second_deck(kit_files, folder, capacitance):
    deck = (CASES / "capacitance_fanout_inverter.sp").read_text()
    deck = deck.replace("CAP_RISE", f"{FANOUT * capacitance['rise']:.6g}")
    deck = deck.replace("CAP_FALL", f"{FANOUT * capacitance['fall']:.6g}")
    raw = run_hand_deck(kit_files, folder, deck, "fanout")
    time, half = raw["time"], 0.6
    falling = crossing(time, raw["v(inf)"], half, rising=False)
    rising = crossing(time, raw["v(inr)"], half, rising=True)
    return {"real_rise": crossing(time, raw["v(pr)"], half, True) - falling,
            "cap_rise":  crossing(time, raw["v(qr)"], half, True) - falling,
            "real_fall": crossing(time, raw["v(pf)"], half, False) - rising,
            "cap_fall":  crossing(time, raw["v(qf)"], half, False) - rising}


def test_written_capacitance_gives_the_real_delay(kit_files, matched, tmp_path):
    delays = second_deck(kit_files, tmp_path, matched)
    assert delays["cap_rise"] == pytest.approx(delays["real_rise"], rel=TOLERANCE, abs=0)
    assert delays["cap_fall"] == pytest.approx(delays["real_fall"], rel=TOLERANCE, abs=0)


def test_swapped_edges_show(kit_files, matched, tmp_path):
    swapped = {"rise": matched["fall"], "fall": matched["rise"]}
    delays = second_deck(kit_files, tmp_path, swapped)
    assert delays["cap_rise"] != pytest.approx(delays["real_rise"], rel=TOLERANCE, abs=0)
    assert delays["cap_fall"] != pytest.approx(delays["real_fall"], rel=TOLERANCE, abs=0)


def test_edges_differ_and_lie_below_whole_edge_charge(matched):
    # the whole-window charge over swing gave 3.749 fF for this pin
    assert abs(matched["rise"] - matched["fall"]) > 0.01 * matched["fall"]
    assert 2.0e-15 < matched["fall"] < matched["rise"] < 3.2e-15
