# ==============================================================================
# test_pocv.py  Sigma estimator, POCV gates and member choice
# ==============================================================================

import numpy as np
import pytest

from vexarc.characterise.nominal import Member, TimingGroup
from vexarc.characterise.pocv import (RESEED_SECONDS, MonteCarlo, PocvError, ReseedPoint, SigmaGrid, StaPoint,
                                      left_out_pins, require_recorded, reseed_points, require_mismatch, seed_spread,
                                      selected_groups, slowest_members, sta_points)
from vexarc.characterise.sigma import (DRAW_ERRORS, LEAST_SPREAD, SPARE_SAMPLES, SigmaError, check_draws, estimate,
                                       standardise)
from vexarc.report.pending import read_pending

GRID = SigmaGrid((10e-12, 100e-12), (1e-15, 10e-15))


def member(side=(("A", 1),), pin="B") -> Member:
    return Member("sg13g2_nand2_1", pin, "Y", "negative_unate", side, 0, 0)


# ------------------------------------------------------------------------------
# Estimator
# ------------------------------------------------------------------------------

def linear_samples(seed: int, samples: int = 200, terms: int = 32, noise: float = 0.3):
    rng = np.random.default_rng(seed)
    coefficients = rng.normal(0.0, 1.0, terms) * 1e-12
    draws = rng.normal(0.0, 1.0, (samples, terms))
    residual = noise * np.linalg.norm(coefficients)
    values = 1e-9 + draws @ coefficients + rng.normal(0.0, residual, samples)
    return draws, values, float(np.sqrt(coefficients @ coefficients + residual ** 2))


def test_exact_linear_samples_give_the_hand_sigma():
    # values = 3 ps + 2 ps z1 - 1 ps z2 with no residual, so sigma is sqrt(5) ps
    draws = np.random.default_rng(1).normal(0.0, 1.0, (40, 2))
    values = 3e-12 + draws @ np.array([2e-12, -1e-12])
    found = estimate(draws, values)
    assert found.sigma == pytest.approx(np.sqrt(5) * 1e-12, rel=1e-6)
    assert found.r_squared == pytest.approx(1.0, abs=1e-9)
    assert found.sigma != pytest.approx(2 * np.sqrt(5) * 1e-12, rel=0.1)


def test_estimator_recovers_sigma_within_its_expected_error():
    # With the draws known, the error comes from the residual alone, about
    # residual / (sqrt(samples) * |b|), here 2%, and the plain sigma's is 5%.
    errors, plain = [], []
    for seed in range(40):
        draws, values, truth = linear_samples(seed)
        found = estimate(draws, values)
        errors.append(found.sigma / truth - 1)
        plain.append(found.plain / truth - 1)
    assert abs(np.mean(errors)) < 0.01
    assert np.std(errors) < 0.03
    assert np.std(errors) < 0.6 * np.std(plain)


def test_estimator_is_unbiased_with_a_large_residual():
    errors = []
    for seed in range(40):
        draws, values, truth = linear_samples(100 + seed, noise=2.0)
        errors.append(estimate(draws, values).sigma ** 2 / truth ** 2 - 1)
    assert abs(np.mean(errors)) < 0.03


def test_no_draws_fail():
    with pytest.raises(SigmaError, match="no draws"):
        estimate(np.zeros((200, 0)), np.ones(200))
    with pytest.raises(SigmaError, match="no draws"):
        estimate(np.zeros((0, 4)), np.zeros(0))


def test_too_few_samples_for_the_terms_fail():
    terms = 8
    draws, values, _ = linear_samples(3, samples=terms + 1 + SPARE_SAMPLES, terms=terms)
    estimate(draws, values)
    with pytest.raises(SigmaError, match="cannot fit"):
        estimate(draws[:-1], values[:-1])


def test_zero_spread_fails_and_a_spread_just_past_it_passes():
    draws = np.random.default_rng(4).normal(0.0, 1.0, (100, 4))
    with pytest.raises(SigmaError, match="no spread"):
        estimate(draws, np.full(100, 1e-9))
    ripple = np.where(np.arange(100) % 2 == 0, 1.0, -1.0)
    with pytest.raises(SigmaError, match="no spread"):
        estimate(draws, 1e-9 * (1 + 0.99 * LEAST_SPREAD * ripple))
    estimate(draws, 1e-9 * (1 + 1.5 * LEAST_SPREAD * ripple))


def test_garbled_values_fail():
    draws, values, _ = linear_samples(5)
    values[7] = np.nan
    with pytest.raises(SigmaError, match="NaN"):
        estimate(draws, values)
    with pytest.raises(SigmaError, match="values for draws"):
        estimate(draws, values[:-1])


# ------------------------------------------------------------------------------
# Draws in kit sigmas
# ------------------------------------------------------------------------------

def test_unit_normal_draws_pass_and_a_doubled_sigma_fails():
    raw = np.random.default_rng(6).normal(0.0, 0.01, (200, 3))
    good = standardise(raw, np.zeros(3), np.full(3, 0.01))
    check_draws(good, ["a", "b", "c"])
    with pytest.raises(SigmaError, match="draw b"):
        check_draws(standardise(raw, np.zeros(3), np.array([0.01, 0.005, 0.01])), ["a", "b", "c"])
    with pytest.raises(SigmaError, match="draw a"):
        check_draws(standardise(raw, np.zeros(3), np.array([0.02, 0.01, 0.01])), ["a", "b", "c"])


def test_draw_bounds_just_inside_and_just_past():
    samples = 200
    base = np.random.default_rng(7).normal(0.0, 1.0, samples)
    base = (base - base.mean()) / base.std(ddof=1)
    bound = DRAW_ERRORS / np.sqrt(samples)
    check_draws((base + 0.99 * bound)[:, None], ["shift"])
    check_draws((base - 0.99 * bound)[:, None], ["shift"])
    with pytest.raises(SigmaError, match="shift"):
        check_draws((base + 1.01 * bound)[:, None], ["shift"])
    with pytest.raises(SigmaError, match="shift"):
        check_draws((base - 1.01 * bound)[:, None], ["shift"])
    spread = DRAW_ERRORS / np.sqrt(2 * (samples - 1))
    check_draws((base * (1 + 0.99 * spread))[:, None], ["scale"])
    check_draws((base * (1 - 0.99 * spread))[:, None], ["scale"])
    with pytest.raises(SigmaError, match="scale"):
        check_draws((base * (1 + 1.01 * spread))[:, None], ["scale"])
    with pytest.raises(SigmaError, match="scale"):
        check_draws((base * (1 - 1.01 * spread))[:, None], ["scale"])


def test_standardise_refuses_a_zero_sigma_and_a_shape_mismatch():
    with pytest.raises(SigmaError, match="positive"):
        standardise(np.ones((5, 2)), np.zeros(2), np.array([1.0, 0.0]))
    with pytest.raises(SigmaError, match="do not match"):
        standardise(np.ones((5, 3)), np.zeros(2), np.ones(2))


# ------------------------------------------------------------------------------
# Set-up gate
# ------------------------------------------------------------------------------

def test_a_deck_without_a_mismatch_section_fails():
    require_mismatch("* title\n.lib cornerMOSlv.lib mos_tt_mismatch\n.end\n")
    with pytest.raises(PocvError, match="not a _mismatch section"):
        require_mismatch("* title\n.lib cornerMOSlv.lib mos_tt\n.end\n")
    with pytest.raises(PocvError, match="no"):
        require_mismatch("* title\n.end\n")
    with pytest.raises(PocvError, match="_mismatch"):
        require_mismatch("* title\n.lib cornerMOSlv.lib mos_tt_mismatch\n.lib cornerMOSlv.lib mos_ss\n.end\n")


# ------------------------------------------------------------------------------
# Reseed check
# ------------------------------------------------------------------------------

def reseed(written: float, check: float) -> ReseedPoint:
    return ReseedPoint("arc", "cell_rise", 1e-11, 1e-15, False, written, check)


@pytest.mark.parametrize("sign", [1, -1])
def test_reseed_bound_of_15_percent_both_orders(sign):
    written = 20e-12
    assert not reseed(written, written * (1 + sign * 0.149)).fails
    assert reseed(written, written * (1 + sign * 0.151)).fails


@pytest.mark.parametrize("sign", [1, -1])
def test_reseed_bound_of_1_ps_both_orders(sign):
    written = 3e-12                 # 15% is 0.45 ps, so 1 ps holds
    assert not reseed(written, written + sign * 0.99 * RESEED_SECONDS).fails
    assert reseed(written, written + sign * 1.01 * RESEED_SECONDS).fails


def fake_run(values: dict, draws: np.ndarray, seed: int = 5000) -> MonteCarlo:
    return MonteCarlo(member(), seed, values, draws, [f"x{i}" for i in range(draws.shape[1])])


def linear_run(grid: SigmaGrid, scale: dict, seed: int = 0) -> MonteCarlo:
    rng = np.random.default_rng(seed)
    draws = rng.normal(0.0, 1.0, (60, 3))
    values = {}
    for slew, load in grid.points():
        for kind, factor in scale.items():
            values[(slew, load, kind)] = 1e-9 + factor * (slew / 1e-11) * draws @ np.array([1e-12, 2e-12, 0.5e-12])
    return fake_run(values, draws, seed)


KINDS_SCALE = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 1.5, "fall_transition": 3.0}


def test_reseed_points_compare_centres_with_the_interpolated_table():
    centre = SigmaGrid((55e-12,), (5.5e-15,))
    everything = SigmaGrid(GRID.slews + centre.slews, GRID.loads + centre.loads)
    run = linear_run(everything, KINDS_SCALE)
    chosen = {"rise": member(), "fall": member()}
    written = {kind: np.array([[run.estimate(slew, load, kind).sigma for load in GRID.loads]
                               for slew in GRID.slews]) for kind in KINDS_SCALE}
    points = reseed_points("arc", written, GRID, centre, chosen, {member(): run})
    assert len(points) == 2 * (4 + 1)
    middle = [point for point in points if point.centre and point.kind == "cell_fall"][0]
    table = written["cell_fall"]
    assert middle.written == pytest.approx(table.mean())
    assert not any(point.fails for point in points)


def test_a_missing_check_point_fails():
    run = linear_run(GRID, KINDS_SCALE)
    centre = SigmaGrid((55e-12,), (5.5e-15,))
    written = {kind: np.full((2, 2), 1e-12) for kind in KINDS_SCALE}
    with pytest.raises(PocvError, match="no samples"):
        reseed_points("arc", written, GRID, centre, {"rise": member(), "fall": member()}, {member(): run})


def test_a_missing_written_kind_fails():
    run = linear_run(GRID, KINDS_SCALE)
    written = {kind: np.full((2, 2), 1e-12) for kind in ("cell_rise", "rise_transition", "fall_transition")}
    with pytest.raises(PocvError, match="cell_fall"):
        reseed_points("arc", written, GRID, SigmaGrid((), ()), {"rise": member(), "fall": member()},
                      {member(): run})


# ------------------------------------------------------------------------------
# OpenSTA gate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_sta_bound_of_15_percent_both_orders(sign):
    plain = 60e-12
    assert not StaPoint("arc", "cell_fall", "late", plain * (1 + sign * 0.149), plain, 200).fails
    assert StaPoint("arc", "cell_fall", "late", plain * (1 + sign * 0.151), plain, 200).fails


class Applied:
    def __init__(self, sigma):
        self.sigma = sigma


def test_sta_points_take_each_kind_from_its_edge_member_and_a_missing_sense_fails():
    run = linear_run(GRID, KINDS_SCALE)
    slow = GRID.slews[-1], GRID.loads[-1]
    applied = {(kind, sense): Applied(run.plain(*slow, kind)) for kind in KINDS_SCALE for sense in ("early", "late")}
    points = sta_points("arc", applied, {"rise": member(), "fall": member()}, {member(): run}, GRID)
    assert len(points) == 4 and not any(point.fails for point in points)

    # rise and fall swapped must show, because fall is twice rise here
    swapped = dict(applied)
    swapped[("cell_rise", "late")] = applied[("cell_fall", "late")]
    points = sta_points("arc", swapped, {"rise": member(), "fall": member()}, {member(): run}, GRID)
    assert [point.kind for point in points if point.fails] == ["cell_rise"]

    del applied[("cell_fall", "early")]
    with pytest.raises(PocvError, match="early cell_fall"):
        sta_points("arc", applied, {"rise": member(), "fall": member()}, {member(): run}, GRID)


# ------------------------------------------------------------------------------
# Member choice
# ------------------------------------------------------------------------------

def group_of(members: list) -> TimingGroup:
    return TimingGroup("B", "Y", "negative_unate", "", {}, [], [], "sg13g2_nand2_1 B->Y", members)


def measured(rise: float, fall: float) -> dict:
    return {point: {"cell_rise": rise, "cell_fall": fall} for point in GRID.points()}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_member_per_edge_in_both_orders(order):
    first, second = member((("A", 1),)), member((("A", 0),))
    values = {first: measured(2e-10, 1e-10), second: measured(1e-10, 3e-10)}
    members = [first, second] if order == 0 else [second, first]
    chosen = slowest_members(group_of(members), values, GRID)
    assert chosen == {"rise": first, "fall": second}


def test_a_member_without_its_sigma_points_fails():
    first = member()
    values = {first: {GRID.points()[0]: {"cell_rise": 1e-10, "cell_fall": 1e-10}}}
    with pytest.raises(PocvError, match="sigma grid points"):
        slowest_members(group_of([first]), values, GRID)


class Result:
    def __init__(self, groups):
        self.groups = groups


def test_a_listed_pin_is_left_out_and_an_entry_that_names_only_it_fails(tmp_path):
    groups = [group_of([member()]), TimingGroup("A", "Y", "negative_unate", "", {}, [], [], "A", [])]
    results = {"sg13g2_nand2_1": Result(groups)}
    pending = tmp_path / "pending"
    pending.write_text("project:left_out:sigma/sg13g2_nand2_1/B   measured past its gate\n"
                       "project:left_out:sigma/sg13g2_nand2_1/A/slow_1p08V_125C   measured past it at one corner\n"
                       "project:left_out:transition_sigma   another kind of row\n")
    rows = read_pending(pending)
    left_out = left_out_pins(rows, "typ_1p20V_25C")
    assert left_out == {"sg13g2_nand2_1/B"}
    assert left_out_pins(rows, "slow_1p08V_125C") == {"sg13g2_nand2_1/A", "sg13g2_nand2_1/B"}
    assert [group.pin for _, group in selected_groups(results, ["*"], left_out)] == ["A"]
    with pytest.raises(PocvError, match="sg13g2_nand2_1/B"):
        selected_groups(results, ["sg13g2_nand2_1/B"], left_out)


def test_selection_by_cell_and_pin_and_an_unmatched_entry_fails():
    groups = [group_of([member()]), TimingGroup("A", "Y", "negative_unate", "", {}, [], [], "A", [])]
    results = {"sg13g2_nand2_1": Result(groups)}
    assert [group.pin for _, group in selected_groups(results, ["sg13g2_nand2_1/B"])] == ["B"]
    assert len(selected_groups(results, ["*"])) == 2
    with pytest.raises(PocvError, match="sg13g2_nand4_1/D"):
        selected_groups(results, ["sg13g2_nand4_1/D"])


# ------------------------------------------------------------------------------
# Seed spread
# ------------------------------------------------------------------------------

def test_seed_spread_needs_three_seeds_and_is_zero_for_equal_runs():
    run = linear_run(GRID, KINDS_SCALE)
    with pytest.raises(PocvError, match="three seeds"):
        seed_spread({1: run, 2: run}, GRID)
    spreads = seed_spread({1: run, 2: run, 3: run}, GRID)
    assert [spread.kind for spread in spreads] == ["cell_rise", "cell_fall"]
    assert max(max(spread.regression) for spread in spreads) == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Written groups against the record
# ------------------------------------------------------------------------------

def test_sigma_tables_outside_the_record_fail():
    choice = {"groups": [{"cell": "sg13g2_mux2_1", "pin": "S", "output": "X", "when": ""}]}
    require_recorded({("sg13g2_mux2_1", "S", "X", ""): {}}, choice)
    with pytest.raises(PocvError, match="S->X when A0&!A1"):
        require_recorded({("sg13g2_mux2_1", "S", "X", ""): {}, ("sg13g2_mux2_1", "S", "X", "A0&!A1"): {}}, choice)
