# ==============================================================================
# test_fit.py  Pin capacitance fitted to the chain checks
# ==============================================================================
from types import SimpleNamespace

import pytest

from test_fanout import DRIVER_TABLES, FANOUT, PS, FF, PLANES, real
from vexarc.characterise.capacitance import PinEdge, choose, judge
from vexarc.characterise.fit import (CANDIDATES, FitError, Timer, candidates, chain_ratios, choose_pin,
                                     fanout_ratios, model_of, passes, with_models)


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------
def single_points():
    # rise at 400 ps: the driver's delay is 100 ps + 16 ps a fF per pin; 2.5 fF and 2.6 fF points
    return [real(2.5 * FF, 400 * PS), real(2.6 * FF, 400 * PS, load=64.8 * FF)]


def test_single_candidates_span_the_windows_overlap():
    # windows at 0.9 of 5%: the 2.5 fF point (140 ps) allows 2.5 -+ 6.3/16 fF and the 2.6 fF point
    # (141.6 ps) 2.6 -+ 6.372/16 fF, so the overlap is 2.20175 fF to 2.89375 fF
    options = candidates(single_points(), PinEdge(2.55 * FF), DRIVER_TABLES)
    assert len(options) == CANDIDATES and options[0] == PinEdge(2.55 * FF)
    values = [option.value / FF for option in options[1:]]
    assert values[0] == pytest.approx(2.6 - 0.9 * 0.05 * 141.6 / 16)
    assert values[-1] == pytest.approx(2.5 + 0.9 * 0.05 * 140 / 16)
    assert values == sorted(values) and not any(option.ranged for option in options)
    for option in options:
        assert not any(point.fails for point in judge(single_points(), option, DRIVER_TABLES))


def test_single_candidates_without_room_repeat_the_model():
    # 2.0 fF and 3.0 fF points leave no overlap at 0.9 of the bound
    points = [real(2.0 * FF, 400 * PS), real(3.0 * FF, 400 * PS, load=64.8 * FF)]
    model = PinEdge(2.5 * FF)
    assert candidates(points, model, DRIVER_TABLES) == [model] * CANDIDATES


def test_range_candidates_widen_each_end_within_its_point():
    # the narrowest range of test_fanout: 2.37125 fF to 2.58375 fF, ends set by the 2.0 fF and 3.0 fF points
    points = [real(2.5 * FF, 400 * PS), real(2.0 * FF, 400 * PS, side=[("B", 1)]),
              real(3.0 * FF, 400 * PS, load=64.8 * FF)]
    model = choose(points, 2.5 * FF, DRIVER_TABLES)
    options = candidates(points, model, DRIVER_TABLES)
    assert options[0] == model and len(options) == CANDIDATES
    lows = [option.low / FF for option in options[1:]]
    highs = [option.high / FF for option in options[1:]]
    # the low end runs from the 2.0 fF point's lower window edge, (132 - 5.94 - 100) / 16, up to the model,
    # except where the early spread of 10% at the 3.0 fF point (148 ps) stops it below 14.8 ps, 2.075 fF
    lower = (132 - 5.94 - 100) / 16
    step = (model.low / FF - lower) / (CANDIDATES - 2)
    for number, low in enumerate(lows):
        wanted = lower + number * step
        expected = wanted if 100 + 16 * wanted >= 148 * 0.9 else model.low / FF
        assert low == pytest.approx(expected)
    assert lows[:2] == [model.low / FF] * 2 and lows[-1] == pytest.approx(model.low / FF)
    # the high end from the model up to the 3.0 fF point's upper window edge, (148 + 6.66 - 100) / 16,
    # except where the late spread of 10% at the 2.0 fF point (132 ps) stops it at 13.2 ps, 2.8 fF
    assert highs[0] == pytest.approx(model.high / FF)
    assert all(option.value == option.high for option in options)
    for option in options:
        assert not any(point.fails for point in judge(points, option, DRIVER_TABLES))
    upper = (148 + 6.66 - 100) / 16
    step = (upper - model.high / FF) / (CANDIDATES - 2)
    for number, high in enumerate(highs):
        wanted = model.high / FF + number * step
        expected = wanted if 100 + 16 * wanted <= 132 * 1.1 else model.high / FF
        assert high == pytest.approx(expected)


def test_candidates_need_a_count():
    with pytest.raises(FitError, match="at least one candidate"):
        candidates(single_points(), PinEdge(2.55 * FF), DRIVER_TABLES, 0)


# ------------------------------------------------------------------------------
# Fan-out and chain shares
# ------------------------------------------------------------------------------
def test_fanout_ratios_by_hand():
    # one value 2.6 fF against the 2.5 fF point at 140 ps: 141.6 ps is 1.6 ps off a 7 ps bound
    early, late = fanout_ratios([real(2.5 * FF, 400 * PS)], PinEdge(2.6 * FF), DRIVER_TABLES)
    assert early == late == pytest.approx(1.6 / 7)
    # a range 2.4 fF to 2.7 fF on the same point: early 138.4 ps (1.6 ps below, 14 ps spread), late 143.2 ps
    # (3.2 ps above, 14 ps spread); one point sets both ends, so the end gates read 1.6/7 and 3.2/7
    early, late = fanout_ratios([real(2.5 * FF, 400 * PS)], PinEdge(2.7 * FF, 2.4 * FF, 2.7 * FF), DRIVER_TABLES)
    assert early == pytest.approx(1.6 / 7) and late == pytest.approx(3.2 / 7)


def chain_point(early, late):
    return SimpleNamespace(errors={"early": early, "late": late})


def test_chain_ratios_pick_the_worst_in_both_orders():
    points = [chain_point(-4.0, 3.0), chain_point(-12.0, 1.0), chain_point(2.0, 8.5)]
    for order in (points, points[::-1]):
        assert chain_ratios(order) == (pytest.approx(1.2), pytest.approx(0.85))


def test_chain_ratios_need_points():
    with pytest.raises(FitError, match="needs chain points"):
        chain_ratios([])


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
def flat(count, value=(0.1, 0.1)):
    return [value] * count


def test_choice_takes_the_least_worst_in_both_orders():
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6, 2.7)] for edge in ("rise", "fall")}
    ranged = {"rise": False, "fall": False}
    fanout = {"rise": flat(3), "fall": flat(3)}
    for better, worse in (((1, 2), (2, 1)), ((2, 1), (1, 2))):
        chains = {(rise, fall): (1.3, 1.3) for rise in range(3) for fall in range(3)}
        chains[better], chains[worse] = (0.8, 0.7), (0.9, 0.85)
        choice = choose_pin(chains, fanout, ranged, options)
        assert choice.indices == better + better and choice.worst == pytest.approx(0.8)
        assert (choice.rise, choice.fall) == (options["rise"][better[0]], options["fall"][better[1]])


def test_choice_tie_keeps_the_model():
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6)] for edge in ("rise", "fall")}
    chains = {(rise, fall): (0.5, 0.5) for rise in range(2) for fall in range(2)}
    choice = choose_pin(chains, {"rise": flat(2), "fall": flat(2)}, {"rise": False, "fall": False}, options)
    assert choice.indices == (0, 0, 0, 0)


def test_choice_weighs_the_fanout_check():
    # the chains prefer candidate 1, whose fan-out share of 0.95 is worse than the model's chain share of 0.6
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6)] for edge in ("rise", "fall")}
    chains = {(0, 0): (0.6, 0.6), (1, 0): (0.3, 0.3), (0, 1): (0.7, 0.7), (1, 1): (0.7, 0.7)}
    fanout = {"rise": [(0.2, 0.2), (0.95, 0.95)], "fall": flat(2)}
    choice = choose_pin(chains, fanout, {"rise": False, "fall": False}, options)
    assert choice.indices == (0, 0, 0, 0) and choice.worst == pytest.approx(0.6)


def test_ranged_edge_takes_its_ends_from_different_candidates():
    # rise is ranged: early is best at candidate 1 and late at candidate 2; fall is one value
    options = {"rise": [PinEdge(2.6 * FF, 2.4 * FF, 2.6 * FF), PinEdge(2.7 * FF, 2.3 * FF, 2.7 * FF),
                        PinEdge(2.8 * FF, 2.2 * FF, 2.8 * FF)],
               "fall": [PinEdge(2.5 * FF), PinEdge(2.6 * FF), PinEdge(2.7 * FF)]}
    chains = {(rise, fall): (1.5, 1.5) for rise in range(3) for fall in range(3)}
    chains[1, 0] = (0.4, 1.4)
    chains[2, 0] = (1.4, 0.5)
    choice = choose_pin(chains, {"rise": flat(3), "fall": flat(3)}, {"rise": True, "fall": False}, options)
    assert choice.indices == (1, 0, 2, 0) and choice.worst == pytest.approx(0.5)
    assert choice.rise == PinEdge(2.8 * FF, 2.3 * FF, 2.8 * FF) and choice.fall == PinEdge(2.5 * FF)


def test_one_value_serves_both_analyses():
    # fall is one value: early best at 1 and late best at 2 cannot be split, so one candidate serves both
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6, 2.7)] for edge in ("rise", "fall")}
    chains = {(rise, fall): (1.5, 0.2) for rise in range(3) for fall in range(3)}
    chains[0, 1] = (0.3, 0.95)
    chains[0, 2] = (0.9, 0.3)
    choice = choose_pin(chains, {"rise": flat(3), "fall": flat(3)}, {"rise": False, "fall": False}, options)
    assert choice.indices == (0, 2, 0, 2) and choice.worst == pytest.approx(0.9)


@pytest.mark.parametrize("first, second, wanted", [(0.495, 0.485, 2), (0.485, 0.495, 1), (0.495, 0.4951, 0)])
def test_choice_counts_shares_within_the_tie_as_equal(first, second, wanted):
    # the model reads 0.5; a candidate must beat the best so far by more than TIE (0.01) to be taken
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6, 2.7)] for edge in ("rise", "fall")}
    chains = {(rise, fall): (0.8, 0.8) for rise in range(3) for fall in range(3)}
    chains[0, 0], chains[1, 1], chains[2, 2] = (0.5, 0.5), (first, first), (second, second)
    choice = choose_pin(chains, {"rise": flat(3), "fall": flat(3)}, {"rise": False, "fall": False}, options)
    assert choice.indices == (wanted,) * 4


@pytest.mark.parametrize("least, moved", [(1.0, True), (1.0001, False)])
def test_choice_keeps_the_model_where_the_best_still_misses(least, moved):
    # one chain term falls from 1.89 on the model to the least share over the candidates, while the
    # fan-out check rises from 0.5 to 0.9; a best that still misses leaves the model standing
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6, 2.7)] for edge in ("rise", "fall")}
    chains = {(rise, fall): (1.89, 0.2) for rise in range(3) for fall in range(3)}
    chains[2, 2] = (least, 0.2)
    fanout = {edge: [(0.5, 0.5), (0.7, 0.7), (0.9, 0.9)] for edge in ("rise", "fall")}
    choice = choose_pin(chains, fanout, {"rise": False, "fall": False}, options)
    assert choice.best == pytest.approx(least)
    if moved:
        assert choice.indices == (2, 2, 2, 2) and choice.worst == pytest.approx(1.0)
    else:
        assert choice.indices == (0, 0, 0, 0) and choice.worst == pytest.approx(1.89)
        assert (choice.rise, choice.fall) == (options["rise"][0], options["fall"][0])


def test_choice_needs_every_timing():
    options = {edge: [PinEdge(value * FF) for value in (2.5, 2.6)] for edge in ("rise", "fall")}
    with pytest.raises(FitError, match="no chain timing"):
        choose_pin({(0, 0): (0.5, 0.5)}, {"rise": flat(2), "fall": flat(2)}, {"rise": False, "fall": False},
                   options)


# ------------------------------------------------------------------------------
# Trial results
# ------------------------------------------------------------------------------
def result(name, capacitance, ranges):
    from vexarc.characterise.flow import CellResult
    return CellResult(name, None, 1.0, None, [], capacitance, 1, [], [], ranges=ranges)


def test_with_models_replaces_values_and_ranges():
    results = {"sg13g2_nand2_1": result("sg13g2_nand2_1", {"A": {"rise": 2.5 * FF, "fall": 2.4 * FF},
                                                           "B": {"rise": 2.9 * FF, "fall": 2.6 * FF}},
                                        {"B": {"rise": (2.6 * FF, 2.9 * FF)}}),
               "sg13g2_inv_1": result("sg13g2_inv_1", {"A": {"rise": 2.8 * FF, "fall": 2.7 * FF}}, {})}
    models = {("sg13g2_nand2_1", "B"): {"rise": PinEdge(3.0 * FF), "fall": PinEdge(2.8 * FF, 2.5 * FF, 2.8 * FF)}}
    copied = with_models(results, models)
    nand = copied["sg13g2_nand2_1"]
    assert nand.capacitance["B"] == {"rise": 3.0 * FF, "fall": 2.8 * FF}
    assert nand.ranges == {"B": {"fall": (2.5 * FF, 2.8 * FF)}}
    assert nand.capacitance["A"] == {"rise": 2.5 * FF, "fall": 2.4 * FF}
    assert model_of(nand, "B", "fall") == PinEdge(2.8 * FF, 2.5 * FF, 2.8 * FF)
    assert model_of(nand, "B", "rise") == PinEdge(3.0 * FF)
    # the originals are untouched
    assert results["sg13g2_nand2_1"].ranges == {"B": {"rise": (2.6 * FF, 2.9 * FF)}}
    assert copied["sg13g2_inv_1"].capacitance == results["sg13g2_inv_1"].capacitance


@pytest.mark.parametrize("value, passing", [(2.937, True), (2.938, False), (2.063, True), (2.062, False)])
def test_a_candidate_just_past_the_fanout_bound_fails(value, passing):
    # 140 ps against 100 ps + 16 ps a fF: 5% (7 ps) allows 2.0625 fF to 2.9375 fF
    assert passes([real(2.5 * FF, 400 * PS)], PinEdge(value * FF), DRIVER_TABLES) == passing


# ------------------------------------------------------------------------------
# Timer
# ------------------------------------------------------------------------------
def test_timer_fails_on_a_truncated_report(tmp_path):
    from vexarc.characterise.chains import ChainError, line_points

    member = SimpleNamespace(label="sg13g2_inv_1_A_Y_none")
    key = SimpleNamespace(number=0, direction="rise", nodes=[1, 2], text=lambda: "light", node=lambda n: f"level {n}")
    job = SimpleNamespace(name="job0", member=member, slew=96.6 * PS, keys=[key])
    measured = {"lines": [{"arrivals": [40 * PS, 90 * PS]}]}
    whole = {(0, job.slew, "rise", 1): (39 * PS, 41 * PS), (0, job.slew, "rise", 2): (88 * PS, 92 * PS)}
    reports = {}
    check = SimpleNamespace(name="fanout chain", folder="fanout_chain",
                            timed=lambda library, drive, member, header, folder: reports["timed"],
                            points=lambda job, result, timed: line_points(job, result, timed))
    timer = Timer((check,), {("fanout chain", member.label): [(job, measured)]}, None, None, tmp_path, 1,
                  lambda path, results: path)
    reports["timed"] = whole
    assert len(timer.time("whole", {}, [member])[member.label]) == 2
    reports["timed"] = {key: value for key, value in whole.items() if key[3] == 1}
    with pytest.raises(ChainError, match="no OpenSTA arrival"):
        timer.time("truncated", {}, [member])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def test_report_lists_each_edge_and_the_misses():
    from vexarc.characterise.fit import PinFit
    from vexarc.report.fit import fit_lines, fit_markdown

    point = SimpleNamespace(worst=("early", -16.8), text=lambda: "sg13g2_inv_1_A_Y_none 5 fF fall at 18.6 ps, level 4")
    fits = [PinFit("sg13g2_inv_1", "A", {"rise": 2.783 * FF, "fall": 2.677 * FF},
                   {"rise": PinEdge(2.783 * FF), "fall": PinEdge(2.677 * FF)},
                   {"rise": PinEdge(2.783 * FF), "fall": PinEdge(2.677 * FF)}, 1.89, 1.89, 0.70, 1.68, point, point),
            PinFit("sg13g2_nand4_1", "D", {"rise": 2.782 * FF, "fall": 2.671 * FF},
                   {"rise": PinEdge(2.962 * FF, 2.850 * FF, 2.962 * FF), "fall": PinEdge(2.671 * FF)},
                   {"rise": PinEdge(2.962 * FF, 2.850 * FF, 2.962 * FF), "fall": PinEdge(2.817 * FF)},
                   0.99, 0.83, 0.90, 0.90, point, point)]
    record = {"command": "vexarc run config/sample.toml", "configuration": "sample", "commit": "abc",
              "started": "now"}
    text = fit_markdown(record, "typ_1p20V_25C", fits)
    assert "| sg13g2_nand4_1 | D | fall | 2.671 | 2.671 | 2.817 | 0.99 | 0.83 | 0.90 | 0.90 |" in text
    assert "| sg13g2_nand4_1 | D | rise | 2.782 | 2.850 to 2.962 | 2.850 to 2.962 |" in text
    misses = text.split("## 4. Misses")[1]
    assert "sg13g2_inv_1 A: -16.8% early" in misses and "sg13g2_nand4_1" not in misses
    lines = fit_lines(fits)
    assert len(lines) == 5 and lines[1].endswith("miss") and not lines[3].endswith("miss")
