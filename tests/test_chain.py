# ==============================================================================
# test_chain.py  Chain deck and stage arrivals
# ==============================================================================

import numpy as np
import pytest

from vexarc.measure.chain import chain_request, measure_chain
from vexarc.measure.crossing import MeasureError
from vexarc.netlist.reader import read_cell
from vexarc.spice.deck import chain_deck


@pytest.fixture(scope="module")
def nand4(kit_files):
    return read_cell(kit_files.spice_netlist, "sg13g2_nand4_1")


def deck(nand4, typical, header, seed=None, depth=8):
    return chain_deck(nand4, "D", "Y", {"A": 1, "B": 1, "C": 1}, depth, 23.4e-15, 96.6e-12, 2.9e-9, 9.2e-12,
                      typical, header, seed)


def test_nominal_chain_deck(nand4, typical, header):
    text, plan = deck(nand4, typical, header)
    assert ".lib cornerMOSlv.lib mos_tt\n" in text
    assert "seed=" not in text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == [f"x{k}" for k in range(1, 9)]
    assert "x3 n3 vdd vdd vdd n2 vdd 0 sg13g2_nand4_1" in text
    assert "c8 n8 0 2.34e-14" in text
    assert f".tran 1p {round(plan.stop / 1e-12)}p 0 9.2e-12" in text
    assert plan.edges[1].start == pytest.approx(plan.edges[0].stop)
    assert plan.edges[1].stop - plan.edges[1].start == pytest.approx(2.9e-9)


def test_monte_carlo_chain_deck(nand4, typical, header):
    text, _ = deck(nand4, typical, header, seed=1007)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "seed=1007" in text and "mismatch seed 1007" in text.splitlines()[0]


def test_chain_needs_a_stage(nand4, typical, header):
    with pytest.raises(ValueError, match="at least one stage"):
        deck(nand4, typical, header, depth=0)


def test_output_edges_follow_the_sense(nand4, typical, header):
    _, plan = deck(nand4, typical, header, depth=3)
    inverting = chain_request(plan, typical.vdd, "negative_unate", header)
    assert [edge["outputs"] for edge in inverting["edges"]] == [["fall", "rise", "fall"], ["rise", "fall", "rise"]]
    following = chain_request(plan, typical.vdd, "positive_unate", header)
    assert [edge["outputs"] for edge in following["edges"]] == [["rise"] * 3, ["fall"] * 3]


# ------------------------------------------------------------------------------
# Arrivals on made-up waveforms
# ------------------------------------------------------------------------------

def ramp(time, start, width, rising, vdd=1.2):
    level = np.clip((time - start) / width, 0.0, 1.0)
    return vdd * (level if rising else 1.0 - level)


def two_stage_raw(request):
    time = np.linspace(0.0, 4e-9, 40001)
    rise, fall = request["edges"]
    # input rises at 100 ps and falls at the second window's start; stage 1 inverts, stage 2 inverts back
    n0 = np.where(time < fall["start"], ramp(time, rise["start"], 200e-12, True),
                  ramp(time, fall["start"], 200e-12, False))
    n1 = np.where(time < fall["start"], ramp(time, rise["start"] + 150e-12, 300e-12, False),
                  ramp(time, fall["start"] + 120e-12, 300e-12, True))
    n2 = np.where(time < fall["start"], ramp(time, rise["start"] + 400e-12, 300e-12, True),
                  ramp(time, fall["start"] + 380e-12, 300e-12, False))
    return {"time": time, "v(n0)": n0, "v(n1)": n1, "v(n2)": n2}


def test_arrivals_by_hand(nand4, typical, header):
    _, plan = chain_deck(nand4, "D", "Y", {"A": 1, "B": 1, "C": 1}, 2, 23.4e-15, 96.6e-12, 1.9e-9, 5e-12,
                         typical, header)
    request = chain_request(plan, typical.vdd, "negative_unate", header)
    found = measure_chain(two_stage_raw(request), request)
    rise, fall = found["edges"]
    # each 50% point lies half a ramp after its start: input 100 ps, stage 1 150 + 150 ps later
    assert rise["arrivals"] == pytest.approx([150e-12 + 50e-12, 400e-12 + 50e-12], abs=1e-13)
    assert fall["arrivals"] == pytest.approx([120e-12 + 50e-12, 380e-12 + 50e-12], abs=1e-13)
    assert rise["transitions"][0] == pytest.approx(0.6 * 300e-12 / header.slew_derate, rel=1e-3)


def test_stage_that_does_not_switch_fails(nand4, typical, header):
    _, plan = chain_deck(nand4, "D", "Y", {"A": 1, "B": 1, "C": 1}, 2, 23.4e-15, 96.6e-12, 1.9e-9, 5e-12,
                         typical, header)
    request = chain_request(plan, typical.vdd, "negative_unate", header)
    raw = two_stage_raw(request)
    raw["v(n2)"] = np.zeros_like(raw["time"])
    with pytest.raises(MeasureError, match="stage output n2"):
        measure_chain(raw, request)


def test_missing_stage_wave_fails(nand4, typical, header):
    _, plan = chain_deck(nand4, "D", "Y", {"A": 1, "B": 1, "C": 1}, 2, 23.4e-15, 96.6e-12, 1.9e-9, 5e-12,
                         typical, header)
    request = chain_request(plan, typical.vdd, "negative_unate", header)
    raw = two_stage_raw(request)
    del raw["v(n2)"]
    with pytest.raises(MeasureError, match="no v\\(n2\\)"):
        measure_chain(raw, request)
