# ==============================================================================
# test_aocv.py  Depth fit, AOCV file, playback and its gates
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.aocv import (CHECK_PERCENT, LEAST_STEP, MOST_STEP, VARIATION_PERCENT, AocvError,
                                      ChainSetting, PlaybackPoint, chain_setting, left_out_cells, playback_points,
                                      predicted_chain, same_tables, selected_cells, slowest_member,
                                      variation_spread)
from vexarc.characterise.depth import (DEPTH, ChainSamples, DepthError, DepthPoint, EdgeFit, Fit, depth_points,
                                       derate_at, derate_table, edge_parts, fit_derates, shape, stage_delays)
from vexarc.characterise.nominal import Grid, Member
from vexarc.liberty.aocv import AocvFileError, aocv_text, read_aocv, write_aocv
from vexarc.liberty.reader import LibertyError, read_derates
from vexarc.report.aocv import miss_line, worst
from vexarc.spice.edge import EDGE

CASES = Path(__file__).parent / "cases"
INVERTING = Member("sg13g2_inv_1", "A", "Y", "negative_unate", (), 0, 0)
FOLLOWING = Member("sg13g2_buf_8", "A", "X", "positive_unate", (), 0, 0)


def stage_outputs(sense: str) -> dict:
    if sense == "positive_unate":
        return {"rise": ["rise"] * DEPTH, "fall": ["fall"] * DEPTH}
    odd = {"rise": "fall", "fall": "rise"}
    return {launch: [odd[launch] if stage % 2 == 0 else launch for stage in range(DEPTH)] for launch in ("rise", "fall")}


def nominal_chain(sense: str, rise: float = 50e-12, fall: float = 30e-12) -> ChainSamples:
    outputs = stage_outputs(sense)
    delay = {"rise": rise, "fall": fall}
    arrivals = {launch: np.cumsum([delay[edge] for edge in edges])[None, :] for launch, edges in outputs.items()}
    return ChainSamples(arrivals, outputs)


def exact_points(nominal: ChainSamples, fits: dict) -> list:
    """Depth points whose mean plus and minus 3 sigma are exactly the model of fits."""
    parts = edge_parts(nominal)
    points = []
    for launch in ("rise", "fall"):
        for depth in range(1, DEPTH + 1):
            split = parts[launch, depth]
            late = sum(fits[edge].derate(depth, "late") * value for edge, value in split.items() if value)
            early = sum(fits[edge].derate(depth, "early") * value for edge, value in split.items() if value)
            points.append(DepthPoint(launch, depth, nominal.outputs[launch][depth - 1],
                                     float(nominal.arrivals[launch][0, depth - 1]), (late + early) / 2,
                                     (late - early) / 6, 0.0, 0.0, 200))
    return points


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_fit_recovers_known_k_and_rho(sense):
    truth = {"rise": EdgeFit("rise", 1.004, 0.072, 0.35), "fall": EdgeFit("fall", 0.998, 0.051, 0.35)}
    nominal = nominal_chain(sense)
    fit = fit_derates(exact_points(nominal, truth), edge_parts(nominal))
    for edge, known in truth.items():
        assert fit.edges[edge].m == pytest.approx(known.m, abs=1e-6)
        assert fit.edges[edge].k == pytest.approx(known.k, rel=1e-4)
        assert fit.edges[edge].rho == pytest.approx(known.rho, abs=1e-4)
    assert fit.rms < 1e-8


def test_fit_tells_the_edges_apart():
    truth = {"rise": EdgeFit("rise", 1.0, 0.09, 0.0), "fall": EdgeFit("fall", 1.0, 0.03, 0.0)}
    nominal = nominal_chain("negative_unate")
    fit = fit_derates(exact_points(nominal, truth), edge_parts(nominal))
    table = derate_table(fit)
    assert table["rise", "late"][0] == pytest.approx(1.09, abs=1e-5)
    assert table["fall", "late"][0] == pytest.approx(1.03, abs=1e-5)
    assert table["rise", "early"][0] == pytest.approx(0.91, abs=1e-5)
    # uncorrelated stages: the depth-8 variation is the depth-1 one over sqrt(8)
    assert table["rise", "late"][7] - 1 == pytest.approx(0.09 / np.sqrt(8), rel=1e-3)


def test_fit_recovers_a_negative_rho_shared_by_both_edges():
    truth = {"rise": EdgeFit("rise", 1.001, 0.065, -0.12), "fall": EdgeFit("fall", 1.002, 0.058, -0.12)}
    nominal = nominal_chain("negative_unate", rise=40e-12, fall=55e-12)
    fit = fit_derates(exact_points(nominal, truth), edge_parts(nominal))
    assert fit.edges["rise"].rho == fit.edges["fall"].rho == pytest.approx(-0.12, abs=1e-4)
    assert fit.edges["rise"].k == pytest.approx(0.065, rel=1e-4)
    assert fit.edges["fall"].k == pytest.approx(0.058, rel=1e-4)


def test_shape_by_hand():
    assert shape(1, 0.3) == pytest.approx(1.0)
    assert shape(4, 0.0) == pytest.approx(0.5)
    assert shape(4, 1.0) == pytest.approx(1.0)
    assert shape(2, 0.5) == pytest.approx(np.sqrt(0.75))


def test_empty_fit_fails():
    with pytest.raises(DepthError, match="no depth points"):
        fit_derates([], {})


def test_fit_without_spread_fails():
    nominal = nominal_chain("negative_unate")
    points = exact_points(nominal, {"rise": EdgeFit("rise", 1.0, 0.06, 0.1), "fall": EdgeFit("fall", 1.0, 0.05, 0.1)})
    points[3].sigma = 0.0
    with pytest.raises(DepthError, match="no spread across samples at depth 4 for the input rise"):
        fit_derates(points, edge_parts(nominal))


# ------------------------------------------------------------------------------
# Depth lookup
# ------------------------------------------------------------------------------

VALUES = [1.08, 1.06, 1.05, 1.045, 1.04, 1.035, 1.03, 1.025]


def test_depth_zero_fails():
    with pytest.raises(DepthError, match="path depth 0"):
        derate_at(VALUES, 0)
    with pytest.raises(DepthError, match="whole number"):
        derate_at(VALUES, 2.5)


def test_depth_past_the_table_holds_its_last_value_and_says_so():
    assert derate_at(VALUES, 9) == (1.025, True)
    assert derate_at(VALUES, 40) == (1.025, True)
    assert derate_at(VALUES, 8) == (1.025, False)
    assert derate_at(VALUES, 1) == (1.08, False)
    assert derate_at(VALUES, 3) == (1.05, False)


def test_short_depth_table_fails():
    with pytest.raises(DepthError, match="holds 8 values"):
        derate_at(VALUES[:7], 2)


# ------------------------------------------------------------------------------
# Path statistics
# ------------------------------------------------------------------------------

def two_stage_run() -> tuple:
    # arrivals at two stages over four samples; stage 2 delays 20, 22, 18, 20 ps
    first = np.array([10.0, 12.0, 8.0, 10.0]) * 1e-12
    second = first + np.array([20.0, 22.0, 18.0, 20.0]) * 1e-12
    arrivals = np.stack([first, second], axis=1)
    outputs = {"rise": ["fall", "rise"], "fall": ["rise", "fall"]}
    run = ChainSamples({"rise": arrivals, "fall": arrivals * 2}, outputs)
    nominal = ChainSamples({"rise": np.array([[10e-12, 30e-12]]), "fall": np.array([[20e-12, 60e-12]])}, outputs)
    return nominal, run


def test_path_sigma_against_stage_sigmas_by_hand():
    nominal, run = two_stage_run()
    points = {(point.launch, point.depth): point for point in depth_points(nominal, run)}
    stage = np.std([10.0, 12.0, 8.0, 10.0], ddof=1) * 1e-12          # 1.633 ps, both stages alike
    path = np.std([30.0, 34.0, 26.0, 30.0], ddof=1) * 1e-12          # 3.266 ps, fully correlated
    point = points["rise", 2]
    assert point.sigma == pytest.approx(path)
    assert point.stage_sum == pytest.approx(2 * stage)
    assert point.stage_rss == pytest.approx(np.sqrt(2) * stage)
    assert point.mean == pytest.approx(30e-12)
    assert point.derate("late") == pytest.approx((30e-12 + 3 * path) / 30e-12)
    assert point.derate("early") == pytest.approx((30e-12 - 3 * path) / 30e-12)
    assert point.end == "rise" and points["rise", 1].end == "fall"
    assert points["fall", 2].sigma == pytest.approx(2 * path)


def test_stage_delays_by_hand():
    arrivals = np.array([[10.0, 25.0, 45.0]])
    assert stage_delays(arrivals).tolist() == [[10.0, 15.0, 20.0]]


def test_missing_depth_in_the_monte_carlo_fails():
    nominal, run = two_stage_run()
    short = ChainSamples({launch: values[:, :1] for launch, values in run.arrivals.items()}, run.outputs)
    with pytest.raises(DepthError, match="holds 1 stages, the nominal chain 2"):
        depth_points(nominal, short)
    ragged = ChainSamples({"rise": run.arrivals["rise"], "fall": run.arrivals["fall"][:, :1]}, run.outputs)
    with pytest.raises(DepthError, match="launch edges hold"):
        depth_points(nominal, ragged)


def test_missing_launch_edge_fails():
    nominal, run = two_stage_run()
    one = ChainSamples({"rise": run.arrivals["rise"]}, run.outputs)
    with pytest.raises(DepthError, match="no chain arrivals for the input fall"):
        depth_points(nominal, one)


def test_arrival_that_is_not_finite_fails():
    nominal, run = two_stage_run()
    run.arrivals["rise"][2, 1] = np.nan
    with pytest.raises(DepthError, match="not finite"):
        depth_points(nominal, run)


# ------------------------------------------------------------------------------
# AOCV file
# ------------------------------------------------------------------------------

def distinct_table() -> dict:
    return {("rise", "early"): [0.91 + 0.01 * depth for depth in range(8)],
            ("rise", "late"): [1.20 - 0.01 * depth for depth in range(8)],
            ("fall", "early"): [0.81 + 0.01 * depth for depth in range(8)],
            ("fall", "late"): [1.40 - 0.02 * depth for depth in range(8)]}


def test_aocv_round_trip_keeps_every_edge_and_sense(tmp_path):
    table = distinct_table()
    path = write_aocv(tmp_path / "lib.aocv", "vexarc_typ", {"sg13g2_inv_1": table}, ["generated for a test"])
    found = read_aocv(path, "vexarc_typ")
    assert set(found) == {"sg13g2_inv_1"}
    for key, values in table.items():
        assert found["sg13g2_inv_1"][key] == pytest.approx(values, abs=1e-9)
    assert found["sg13g2_inv_1"]["rise", "late"] != pytest.approx(found["sg13g2_inv_1"]["fall", "late"])
    assert found["sg13g2_inv_1"]["rise", "late"] != pytest.approx(found["sg13g2_inv_1"]["rise", "early"])


def test_aocv_swap_in_the_file_shows(tmp_path):
    table = distinct_table()
    text = aocv_text("vexarc_typ", {"sg13g2_inv_1": table}, [])
    swapped = text.replace("rf_type: rise", "rf_type: edge").replace("rf_type: fall", "rf_type: rise") \
                  .replace("rf_type: edge", "rf_type: fall")
    (tmp_path / "swapped.aocv").write_text(swapped)
    found = read_aocv(tmp_path / "swapped.aocv", "vexarc_typ")
    assert found["sg13g2_inv_1"]["rise", "late"] == pytest.approx(table["fall", "late"])


@pytest.mark.parametrize("change, message", [
    (("distance:", "distance: 100"), "distance is '100'"),
    (("depth: 1 2 3 4 5 6 7 8", "depth: 1 2 3 4 5 6 7"), "depths"),
    (("object_spec: vexarc_typ/", "object_spec: other/"), "object_spec"),
    (("derate_type: late", "derate_type: worst"), "derate_type"),
    (("table: 1.200000", "table: x1.2"), "could not convert|could not|invalid"),
    (("version: 1.0", "versoin: 1.0"), "line not understood"),
])
def test_garbled_aocv_file_fails(tmp_path, change, message):
    text = aocv_text("vexarc_typ", {"sg13g2_inv_1": distinct_table()}, [])
    (tmp_path / "bad.aocv").write_text(text.replace(*change, 1))
    with pytest.raises(AocvFileError, match=message):
        read_aocv(tmp_path / "bad.aocv", "vexarc_typ")


def test_aocv_file_missing_an_entry_or_empty_fails(tmp_path):
    text = aocv_text("vexarc_typ", {"sg13g2_inv_1": distinct_table()}, [])
    entries = text.split("\n\n")
    (tmp_path / "short.aocv").write_text("\n\n".join(entries[:-1]) + "\n")
    with pytest.raises(AocvFileError, match="has no fall late table"):
        read_aocv(tmp_path / "short.aocv", "vexarc_typ")
    (tmp_path / "empty.aocv").write_text("# nothing\n")
    with pytest.raises(AocvFileError, match="holds no depth table"):
        read_aocv(tmp_path / "empty.aocv", "vexarc_typ")
    with pytest.raises(AocvFileError, match="does not exist"):
        read_aocv(tmp_path / "absent.aocv", "vexarc_typ")


# ------------------------------------------------------------------------------
# Liberty ocv_derate groups
# ------------------------------------------------------------------------------

def test_liberty_derates_read_by_hand():
    found = read_derates(CASES / "aocv_inverter.lib")
    table = found["sg13g2_inv_1"]
    assert table["rise", "early"][0] == 0.91
    assert table["rise", "late"][2] == 1.18
    assert table["fall", "early"][7] == 0.88
    assert table["fall", "late"][1] == 1.38


def test_liberty_and_file_must_agree_entry_by_entry(tmp_path):
    liberty = read_derates(CASES / "aocv_inverter.lib")
    path = write_aocv(tmp_path / "case.aocv", "aocv_inverter", {"sg13g2_inv_1": distinct_table()}, [])
    aocv = read_aocv(path, "aocv_inverter")
    same_tables("aocv_inverter", aocv, liberty, ["sg13g2_inv_1"])

    swapped = {"sg13g2_inv_1": dict(liberty["sg13g2_inv_1"])}
    swapped["sg13g2_inv_1"]["rise", "early"], swapped["sg13g2_inv_1"]["rise", "late"] = (
        liberty["sg13g2_inv_1"]["rise", "late"], liberty["sg13g2_inv_1"]["rise", "early"])
    with pytest.raises(AocvError, match="rise early: the Liberty ocv_derate values"):
        same_tables("aocv_inverter", aocv, swapped, ["sg13g2_inv_1"])
    with pytest.raises(AocvError, match="has no ocv_derate group"):
        same_tables("aocv_inverter", aocv, {}, ["sg13g2_inv_1"])
    with pytest.raises(AocvError, match="does not hold"):
        same_tables("aocv_inverter", aocv, liberty, [])


def test_liberty_with_unknown_derate_group_fails(tmp_path):
    text = (CASES / "aocv_inverter.lib").read_text().replace("ocv_derate_group : aocv_sg13g2_inv_1;",
                                                             "ocv_derate_group : aocv_other;")
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(LibertyError, match="lacks"):
        read_derates(tmp_path / "bad.lib")


def test_liberty_with_both_edges_in_one_factor_fails(tmp_path):
    text = (CASES / "aocv_inverter.lib").read_text().replace("rf_type     : fall;", "rf_type     : rise_and_fall;", 1)
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(LibertyError, match="must name one edge"):
        read_derates(tmp_path / "bad.lib")


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

def point(sta_nominal=100e-12, sta_derated=110e-12, spice_nominal=100e-12, fitted=110e-12, check=110e-12,
          sense="late") -> PlaybackPoint:
    return PlaybackPoint("sg13g2_nand4_1", 8, "rise", "rise", sense, sta_nominal, sta_derated, spice_nominal,
                         fitted, check)


@pytest.mark.parametrize("ratio, fails", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_whole_path_gate_at_its_bound(ratio, fails):
    found = point(sta_derated=200e-12, check=200e-12 / ratio)
    assert found.whole_fails is fails


@pytest.mark.parametrize("ratio, fails", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_nominal_chain_gate_at_its_bound(ratio, fails):
    found = point(sta_nominal=300e-12 * ratio, spice_nominal=300e-12)
    assert found.nominal_error == pytest.approx(ratio - 1)
    assert found.nominal_fails is fails


@pytest.mark.parametrize("error, fails", [(1.49e-12, False), (1.51e-12, True), (-1.49e-12, False),
                                          (-1.51e-12, True)])
def test_variation_gate_at_its_fifteen_percent(error, fails):
    # written variation 10 ps, so the bound is 1.5 ps
    found = point(sta_nominal=100e-12, sta_derated=110e-12 + error, spice_nominal=200e-12, fitted=210e-12)
    assert found.variation_bound == pytest.approx(VARIATION_PERCENT / 100 * 10e-12)
    assert found.variation_fails is fails


@pytest.mark.parametrize("error, fails", [(0.99e-12, False), (1.01e-12, True), (-0.99e-12, False),
                                          (-1.01e-12, True)])
def test_variation_gate_at_its_one_picosecond(error, fails):
    found = point(sta_nominal=100e-12, sta_derated=98e-12 + error, spice_nominal=100e-12, fitted=98e-12,
                  sense="early")
    assert found.variation_bound == pytest.approx(1e-12)
    assert found.variation_fails is fails


@pytest.mark.parametrize("error, fails", [(2.49e-12, False), (2.51e-12, True), (-2.49e-12, False),
                                          (-2.51e-12, True)])
def test_check_seed_gate_at_its_bound(error, fails):
    found = point(sta_nominal=100e-12, sta_derated=110e-12 + error, spice_nominal=200e-12, check=210e-12)
    assert found.check_bound == pytest.approx(CHECK_PERCENT / 100 * 10e-12)
    assert found.check_fails is fails


def test_halved_sigma_fails_the_check_seed_gate():
    # a table fitted on a run whose sigma was halved: its variation is half the check run's
    found = point(sta_nominal=400e-12, sta_derated=406e-12, spice_nominal=400e-12, fitted=406e-12, check=412e-12)
    assert not found.variation_fails
    assert found.check_fails


def test_worst_point_in_both_orders():
    small = point(sta_derated=110.2e-12)
    large = point(sta_derated=111.2e-12)
    assert worst([small, large], "variation part") is large
    assert worst([large, small], "variation part") is large
    near = point(check=109e-12)
    far = point(check=105e-12)
    assert worst([near, far], "whole path") is far
    assert worst([far, near], "whole path") is far
    assert worst([near, far], "check-seed variation part") is far
    assert worst([far, near], "check-seed variation part") is far


def test_miss_line_names_the_cell_and_depth():
    line = miss_line("variation part", point(sta_derated=120e-12))
    assert line.startswith("variation part miss: sg13g2_nand4_1 depth 8, input rise")


def test_playback_points_need_every_depth():
    nominal = nominal_chain("negative_unate")
    points = exact_points(nominal, {"rise": EdgeFit("rise", 1.0, 0.06, 0.1), "fall": EdgeFit("fall", 1.0, 0.05, 0.1)})
    arrivals = {(depth, launch, sense): (1e-10, 1.05e-10) for depth in range(1, DEPTH + 1)
                for launch in ("rise", "fall") for sense in ("early", "late")}
    assert len(playback_points("sg13g2_inv_1", arrivals, points, points)) == 2 * DEPTH * 2
    with pytest.raises(AocvError, match="no Monte Carlo path at depth 8 for the input fall"):
        playback_points("sg13g2_inv_1", arrivals, points, points[:-1])
    del arrivals[3, "rise", "early"]
    with pytest.raises(AocvError, match="no early arrival at depth 3"):
        playback_points("sg13g2_inv_1", arrivals, points, points)


# ------------------------------------------------------------------------------
# Seed spread
# ------------------------------------------------------------------------------

def test_variation_spread_by_hand():
    nominal = nominal_chain("negative_unate")
    runs = {}
    for seed, scale in ((1, 0.9), (2, 1.0), (3, 1.1)):
        fits = {"rise": EdgeFit("rise", 1.0, 0.06 * scale, 0.1), "fall": EdgeFit("fall", 1.0, 0.05 * scale, 0.1)}
        runs[seed] = exact_points(nominal, fits)
    spreads = variation_spread(runs)
    # the variation part scales as k, which is 0.9, 1.0 and 1.1 times its middle value
    assert spreads[0].relative == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(AocvError, match="at least three seeds"):
        variation_spread({1: runs[1], 2: runs[2]})


# ------------------------------------------------------------------------------
# Chain set-up
# ------------------------------------------------------------------------------

@dataclass
class FakeResult:
    cell: str
    grid: Grid
    values: dict
    capacitance: dict = field(default_factory=dict)


def constant_result(delays: dict, transition: float = 40e-12) -> FakeResult:
    """delays: member -> (rise, fall) delay on the whole grid (s)."""
    grid = Grid([10e-12, 3000e-12], [1e-15, 300e-15])
    values = {member: {(slew, load): {"cell_rise": rise, "cell_fall": fall, "rise_transition": transition,
                                      "fall_transition": transition}
                       for slew in grid.slews for load in grid.loads}
              for member, (rise, fall) in delays.items()}
    pins = {member.pin for member in delays}
    return FakeResult("sg13g2_nand2_1", grid, values, {pin: {"rise": 3e-15, "fall": 3e-15} for pin in pins})


def test_slowest_member_in_both_orders():
    fast = Member("sg13g2_nand2_1", "A", "Y", "negative_unate", (("B", 1),), 0, 0)
    slow = Member("sg13g2_nand2_1", "B", "Y", "negative_unate", (("A", 1),), 1, 0)
    assert slowest_member(constant_result({fast: (40e-12, 30e-12), slow: (45e-12, 30e-12)}), 96.6e-12, 23.4e-15) is slow
    assert slowest_member(constant_result({slow: (45e-12, 30e-12), fast: (40e-12, 30e-12)}), 96.6e-12, 23.4e-15) is slow


def test_predicted_chain_by_hand():
    result = constant_result({INVERTING: (50e-12, 30e-12)})
    predicted = predicted_chain(result, INVERTING, 3, 96.6e-12, 23.4e-15)
    assert [arrival for arrival, _ in predicted["rise"]] == pytest.approx([30e-12, 80e-12, 110e-12])
    assert [arrival for arrival, _ in predicted["fall"]] == pytest.approx([50e-12, 80e-12, 130e-12])


class Header:
    time_scale = 1e-9
    capacitance_scale = 1e-12
    delay_index_1 = [0.0186, 0.0966, 0.174]
    delay_index_2 = [0.001, 0.0234, 0.039]
    slew_lower = {"rise": 20.0, "fall": 20.0}
    slew_upper = {"rise": 80.0, "fall": 80.0}
    slew_derate = 1.0


def test_chain_window_and_step_by_hand():
    result = constant_result({INVERTING: (50e-12, 30e-12)}, transition=40e-12)
    setting = chain_setting(result, Header(), depth=8)
    # the 96.6 ps edge, 1.5 times the last arrival (rise launch ends at 4 x 30 + 4 x 50 ps),
    # 3 last edges of 40 ps, rounded up to 10 ps; the step is 5% of the last stage's kit ramp
    length = EDGE.time_at(1.0) - EDGE.time_at(0.0)
    per_slew = length / (EDGE.time_at(0.8) - EDGE.time_at(0.2))
    expected = 96.6e-12 * per_slew + 1.5 * 320e-12 + 3 * 40e-12 * per_slew
    assert setting.window == pytest.approx(np.ceil(expected / 10e-12 - 1e-9) * 10e-12)
    assert setting.step == pytest.approx(0.05 * 40e-12 / 0.6)
    assert setting.member is INVERTING and setting.extra == pytest.approx(23.4e-15)


def test_chain_step_stays_within_its_limits():
    fast = chain_setting(constant_result({INVERTING: (5e-12, 5e-12)}, transition=5e-12), Header())
    slow = chain_setting(constant_result({INVERTING: (500e-12, 500e-12)}, transition=900e-12), Header())
    assert fast.step == pytest.approx(LEAST_STEP)
    assert slow.step == pytest.approx(MOST_STEP)


def test_named_cell_must_be_written():
    results = {"sg13g2_nand4_1": None, "sg13g2_inv_1": None}
    assert selected_cells(results, ["*"]) == ["sg13g2_nand4_1", "sg13g2_inv_1"]
    assert selected_cells(results, ["sg13g2_inv_1"]) == ["sg13g2_inv_1"]
    with pytest.raises(AocvError, match="sg13g2_xnor2_1"):
        selected_cells(results, ["sg13g2_xnor2_1"])


def test_left_out_cell_is_not_run(tmp_path):
    from vexarc.report.pending import read_pending
    (tmp_path / "pending").write_text("project:left_out:aocv/sg13g2_inv_1   whole path -10.7% at depth 8\n"
                                      "project:left_out:aocv/sg13g2_nand2_1/slow_1p08V_125C   slow only\n"
                                      "project:left_out:aocv/sg13g2_mux2_1/typ_1p20V_25C   typical only\n"
                                      "project:left_out:sigma/sg13g2_buf_8/A   another stage's row\n")
    left_out = left_out_cells(read_pending(tmp_path / "pending"), "fast_1p32V_m40C")
    assert left_out == {"sg13g2_inv_1": "whole path -10.7% at depth 8"}
    assert left_out_cells(read_pending(tmp_path / "pending"), "slow_1p08V_125C") == {
        "sg13g2_inv_1": "whole path -10.7% at depth 8", "sg13g2_nand2_1": "slow only"}
    assert set(left_out_cells(read_pending(tmp_path / "pending"), "typ_1p20V_25C")) == {"sg13g2_inv_1",
                                                                                        "sg13g2_mux2_1"}
    results = {"sg13g2_nand4_1": None, "sg13g2_inv_1": None}
    assert selected_cells(results, ["*"], left_out) == ["sg13g2_nand4_1"]
    with pytest.raises(AocvError, match="leaves out"):
        selected_cells(results, ["sg13g2_inv_1"], left_out)


# ------------------------------------------------------------------------------
# OpenSTA playback
# ------------------------------------------------------------------------------

def test_playback_by_hand(tmp_path):
    from vexarc.sta.aocv import playback
    table = read_derates(CASES / "aocv_inverter.lib")["sg13g2_inv_1"]
    found = playback(CASES / "aocv_inverter.lib", "sg13g2_inv_1", "A", "Y", {}, "negative_unate", 3, 96.6e-12,
                     23.4e-15, table, tmp_path, 1e-9, 1e-12)
    # input rise: output fall, rise, fall (30, 50, 30 ps); each arc takes its own output edge's table
    nominal, late = found[3, "rise", "late"]
    assert nominal == pytest.approx(110e-12, abs=1e-15)
    assert late == pytest.approx(30e-12 * 1.36 + 50e-12 * 1.18 + 30e-12 * 1.36, abs=1e-15)
    nominal, early = found[3, "fall", "early"]
    assert nominal == pytest.approx(130e-12, abs=1e-15)
    assert early == pytest.approx(50e-12 * 0.93 + 30e-12 * 0.83 + 50e-12 * 0.93, abs=1e-15)
    # depth 1 uses the first column; a swap of the edges would give 1.2 here
    assert found[1, "rise", "late"][1] == pytest.approx(30e-12 * 1.40, abs=1e-15)
    assert found[1, "fall", "late"][1] == pytest.approx(50e-12 * 1.20, abs=1e-15)


def test_playback_of_a_short_table_fails(tmp_path):
    from vexarc.sta.aocv import playback
    from vexarc.sta.tools import ToolError
    table = {key: values[:2] for key, values in read_derates(CASES / "aocv_inverter.lib")["sg13g2_inv_1"].items()}
    with pytest.raises(ToolError, match="no rise (early|late) derates for 3 depths"):
        playback(CASES / "aocv_inverter.lib", "sg13g2_inv_1", "A", "Y", {}, "negative_unate", 3, 96.6e-12,
                 23.4e-15, table, tmp_path, 1e-9, 1e-12)


def test_non_unate_chain_fails():
    from vexarc.sta.aocv import derate_lines
    from vexarc.sta.tools import ToolError
    with pytest.raises(ToolError, match="non_unate"):
        derate_lines({}, 1, "non_unate")


def test_seed_score_by_hand():
    from vexarc.report.aocv import seed_score
    nominal = nominal_chain("positive_unate")
    fits = {"rise": EdgeFit("rise", 1.0, 0.06, 0.1), "fall": EdgeFit("fall", 1.0, 0.05, 0.1)}
    wider = {edge: EdgeFit(edge, 1.0, 1.1 * fit.k, 0.1) for edge, fit in fits.items()}
    score = seed_score({1000: exact_points(nominal, wider), 5000: exact_points(nominal, fits)})
    assert len(score) == 2 * DEPTH * 2
    assert score == pytest.approx([0.1] * len(score), rel=1e-6)
