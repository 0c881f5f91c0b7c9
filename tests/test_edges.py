# ==============================================================================
# test_edges.py  Edge measurement and failed ngspice jobs
# ==============================================================================
import re

import numpy as np
import pytest

from vexarc.measure.crossing import MeasureError
from vexarc.measure.edges import edge_request, measure_edges
from vexarc.spice.deck import Edge, Schedule, nominal_deck, ps
from vexarc.spice.runner import Job, JobError, Runner

VDD   = 1.2
LOAD  = 1e-15
SLEWS = [18.6e-12, 55.8e-12]
PS    = 1e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def fake_raw(output_from=VDD, output_to=0.0):
    # input rises over 100-200 ps, output falls over 160-260 ps
    time = np.arange(601) * PS
    return {
        "time":   time,
        "v(in0)":  np.interp(time, [100 * PS, 200 * PS], [0.0, VDD]),
        "v(out0)": np.interp(time, [160 * PS, 260 * PS], [output_from, output_to]),
    }


@pytest.fixture
def one_edge(header):
    plan = Schedule([Edge(60 * PS, 100 * PS, "rise", 50 * PS, 550 * PS)], 600 * PS)
    return edge_request(plan, VDD, "negative_unate", header)


def test_clean_edge_by_hand(one_edge):
    [edge] = measure_edges(fake_raw(), one_edge)["edges"]
    assert edge["delay"] == pytest.approx(60 * PS, rel=1e-9)
    assert edge["transition"] == pytest.approx(60 * PS, rel=1e-9)


def test_output_off_its_rail_fails(one_edge):
    with pytest.raises(MeasureError, match="not at its 1.2 V rail"):
        measure_edges(fake_raw(output_from=0.8), one_edge)


def test_output_not_settled_fails(one_edge):
    with pytest.raises(MeasureError, match="not settled to 0 V"):
        measure_edges(fake_raw(output_to=0.1), one_edge)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inverter_job(inverter, typical, header):
    deck, plan = nominal_deck(inverter, "A", "Y", {}, LOAD, SLEWS, typical, header)
    request = edge_request(plan, typical.vdd, "negative_unate", header)
    return Job("inv_1_edges", deck, request, measure_edges), plan


def run_failing(kit_files, build, job):
    with pytest.raises(JobError) as failure:
        Runner(kit_files, build, 1).run([job])
    folder = build / "run" / "worker0"
    message = str(failure.value)
    assert str(folder / f"{job.name}.sp") in message
    assert str(folder / f"{job.name}.log") in message
    return message


def test_inverter_edges(kit_files, tmp_path, inverter_job):
    job, _ = inverter_job
    result = Runner(kit_files, tmp_path, 1).run([job])[job.name].result
    edges = result["edges"]
    assert len(edges) == 2 * len(SLEWS)
    for edge in edges:
        assert edge["delay"] > 0 and edge["transition"] > 0


def test_core_seconds_by_stage(kit_files, tmp_path, inverter_job):
    job, _ = inverter_job
    runner = Runner(kit_files, tmp_path, 1)
    first = runner.run([job], "first stage")[job.name]
    runner.run([job], "cached stage")
    assert first.seconds > 0
    assert runner.stage_seconds == {"first stage": pytest.approx(first.seconds)}
    assert runner.core_seconds == pytest.approx(first.seconds)


def test_short_window_fails(kit_files, tmp_path, inverter_job):
    job, plan = inverter_job
    last = plan.edges[-1]
    cut = ps(last.start + last.length / 2)
    deck = re.sub(r"^\.tran 1p \S+", f".tran 1p {cut}", job.deck, flags=re.M)
    assert deck != job.deck
    short = Job("inv_1_short", deck, job.request, job.measure)
    message = run_failing(kit_files, tmp_path, short)
    assert "measurement failed" in message


# A card ngspice cannot parse stops the run. A card it drops with a warning
# must stop the run too, or the circuit simulated is not the one written.
GARBLED = {
    "unparsed": ("cload0 ", "cbad out0 0 1e-15 garbled(\ncload0 "),
    "dropped":  ("cload0 ", "rbad out0\ncload0 "),
    "no_load":  ("cload0 out0 0", "cload0 out0"),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_card_fails(kit_files, tmp_path, inverter_job, change):
    job, _ = inverter_job
    garbled = Job("inv_1_garbled", job.deck.replace(*change), job.request, job.measure)
    run_failing(kit_files, tmp_path, garbled)


def test_failed_job_not_cached(kit_files, tmp_path, inverter_job):
    job, _ = inverter_job
    garbled = Job("inv_1_rerun", job.deck.replace(*GARBLED["unparsed"]), job.request, job.measure)
    log = tmp_path / "run" / "worker0" / "inv_1_rerun.log"

    run_failing(kit_files, tmp_path, garbled)
    assert not list((tmp_path / "cache").rglob("*.json"))

    log.unlink()
    run_failing(kit_files, tmp_path, garbled)
    assert log.exists()
