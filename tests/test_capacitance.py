# ==============================================================================
# test_capacitance.py  Delay-matched pin capacitance against a second deck
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.capacitance import (FANOUT, METHOD_LOAD, METHOD_SLEW, driver_member, fanout_job,
                                             measured_edges)
from vexarc.characterise.nominal import kit_grid, members
from vexarc.logic.arcs import analyse
from vexarc.spice.runner import Runner

from handdeck import crossing, hand_edge, run_hand_deck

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
    job = fanout_job(inverter, drive, inverter, member, grid.slews[METHOD_SLEW], typical, header,
                     grid.loads[METHOD_LOAD])
    result = Runner(kit_files, tmp_path_factory.mktemp("flow"), 1).run([job])[job.name].result
    return {entry.edge: entry.matched for entry in measured_edges(job, result)}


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


# ------------------------------------------------------------------------------
# Capacitance range of sg13g2_mux2_1 S against a second deck
# ------------------------------------------------------------------------------
# the sample check library of 20d8366, which still held sg13g2_mux2_1
SAMPLE = Path(__file__).parent / "cases" / "sample_typ_with_mux2.lib"
FAST, SLOW = 18.6e-12, 2507.4e-12
RANGE_TOLERANCE = 0.005
# (edge at the pins, end): (case in the deck, slew at the driver's input, load on each copy, A0, A1)
RANGE_CASES = {("rise", "low"):  (1, FAST, 64.8e-15, 1, 0), ("rise", "high"): (2, SLOW, 5e-15, 0, 1),
               ("fall", "low"):  (3, FAST, 5e-15, 0, 1),    ("fall", "high"): (4, SLOW, 5e-15, 0, 1)}


@pytest.fixture(scope="module")
def written_range(header):
    from vexarc.liberty.reader import read_written
    capacitances, _ = read_written(SAMPLE, header)
    pin = capacitances["sg13g2_mux2_1"]["S"]
    assert "rise_range" in pin and "fall_range" in pin, "the committed sample writes mux2_1 S without ranges"
    return {edge: dict(zip(("low", "high"), pin[f"{edge}_range"])) for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def flow_sweeps(kit_files, typical, header, inverter, tmp_path_factory):
    """(edge, end) -> the flow's own capacitor sweep (total F, delay s) at that end's point."""
    from vexarc.netlist.reader import read_cell
    mux = read_cell(kit_files.spice_netlist, "sg13g2_mux2_1")
    [drive] = members(analyse(inverter))
    jobs = {}
    for key, (_, slew, load, a0, a1) in RANGE_CASES.items():
        [member] = [found for found in members(analyse(mux))
                    if found.pin == "S" and dict(found.side) == {"A0": a0, "A1": a1}]
        jobs[key] = fanout_job(inverter, drive, mux, member, slew, typical, header, load)
    unique = {job.name: job for job in jobs.values()}
    results = Runner(kit_files, tmp_path_factory.mktemp("range"), 1).run(list(unique.values()))
    sweeps = {}
    for (edge, end), job in jobs.items():
        [found] = [entry for entry in results[job.name].result["edges"] if entry["output"] == edge]
        ordered = sorted((value, entry["delay"]) for value, entry in found["references"])
        sweeps[edge, end] = ([value for value, _ in ordered], [delay for _, delay in ordered])
    return sweeps


def range_deck(kit_files, folder, ends: dict) -> dict:
    """(edge, end) -> (delay into the real pins, delay into a capacitor of four times ends[edge][end])."""
    text = (CASES / "capacitance_range_mux2.sp").read_text()
    for (edge, end), (case, slew, *_) in RANGE_CASES.items():
        # the pins rise when the inverter's input falls
        text = text.replace(f"SOURCE_{case}", hand_edge(edge == "fall", slew, stop=8e-9))
        text = text.replace(f"CAP_{case}", f"{FANOUT * ends[edge][end]:.6g}")
    raw = run_hand_deck(kit_files, folder, text, "range")
    time, half = raw["time"], 0.6
    delays = {}
    for (edge, end), (case, *_) in RANGE_CASES.items():
        source = crossing(time, raw[f"v(a{case})"], half, rising=edge == "fall")
        delays[edge, end] = (crossing(time, raw[f"v(p{case})"], half, edge == "rise") - source,
                             crossing(time, raw[f"v(q{case})"], half, edge == "rise") - source)
    return delays


def swept(sweeps: dict, key: tuple, capacitance: float) -> float:
    capacitances, delays = sweeps[key]
    return float(np.interp(FANOUT * capacitance, capacitances, delays))


def test_range_ends_against_a_second_deck(kit_files, written_range, flow_sweeps, tmp_path):
    delays = range_deck(kit_files, tmp_path, written_range)
    for (edge, end), (real, capacitor) in delays.items():
        # the flow's capacitor sweep gives the end the delay that the plain deck gives it
        assert capacitor == pytest.approx(swept(flow_sweeps, (edge, end), written_range[edge][end]),
                                          rel=RANGE_TOLERANCE, abs=0), (edge, end)
        # and that delay bounds the real one on its own side, within the arc bound
        bound = max(0.05 * real, 2e-12)
        assert (0 < capacitor - real <= bound) if end == "low" else (0 < real - capacitor <= bound), (edge, end)


def test_swapped_range_ends_fail(kit_files, written_range, flow_sweeps, tmp_path):
    # the fall range's ends lie 0.3% apart, too close for a swap to show, so the rise range is swapped
    rise = written_range["rise"]
    delays = range_deck(kit_files, tmp_path, {"rise": {"low": rise["high"], "high": rise["low"]},
                                              "fall": written_range["fall"]})
    for end in ("low", "high"):
        assert delays["rise", end][1] != pytest.approx(swept(flow_sweeps, ("rise", end), rise[end]),
                                                       rel=RANGE_TOLERANCE, abs=0), end


def test_swapped_range_edges_fail(kit_files, written_range, flow_sweeps, tmp_path):
    delays = range_deck(kit_files, tmp_path, {"rise": written_range["fall"], "fall": written_range["rise"]})
    for (edge, end), (_, capacitor) in delays.items():
        assert capacitor != pytest.approx(swept(flow_sweeps, (edge, end), written_range[edge][end]),
                                          rel=RANGE_TOLERANCE, abs=0), (edge, end)
