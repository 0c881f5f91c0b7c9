# ==============================================================================
# test_fanout_chain.py  Fan-out chain decks, arrivals and the 10% bound
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.chains import ChainError, left_out_misses
from vexarc.characterise.fanout_chain import (BOUND_PERCENT, DEPTH, FANOUT, LEFT_OUT, ChainKey, ChainPoint,
                                              chain_job, chain_points, chain_slews, line_keys, worst_points)
from vexarc.characterise.nominal import Member, members
from vexarc.cli import main
from vexarc.logic.arcs import analyse
from vexarc.measure.crossing import MeasureError
from vexarc.measure.stages import measure_stages
from vexarc.netlist.reader import read_cell
from vexarc.report.pending import read_pending
from vexarc.spice.deck import PIN_SETTLE, Line, Stage, stage_deck
from vexarc.spice.runner import Runner
from vexarc.sta import chains as sta_chains
from vexarc.sta.fanout_chain import fanout_chain_netlist, loaded_ports, time_fanout_chain
from vexarc.sta.tools import ToolError

from handdeck import crossing, run_hand_deck

CASES = Path(__file__).parent / "cases"
PS    = 1e-12
FF    = 1e-15
INV   = Member("sg13g2_inv_1", "A", "Y", "negative_unate", (), 0, 0)
HAND  = 0.005                   # hand deck against the flow's deck, relative


@pytest.fixture(scope="module")
def nand2(kit_files):
    subckt = read_cell(kit_files.spice_netlist, "sg13g2_nand2_1")
    return subckt, [member for member in members(analyse(subckt)) if member.pin == "B"][0]


def point(early: float, late: float, simulated: float = 100 * PS, load: float = 5 * FF) -> ChainPoint:
    return ChainPoint(INV, ChainKey(0, load, "rise"), 96.6 * PS, 2, simulated, early * PS, late * PS)


# ------------------------------------------------------------------------------
# Bound and worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("analysis", ["early", "late"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("percent, fails", [(9.9, False), (10.1, True)])
def test_bound_just_inside_and_past(analysis, sign, percent, fails):
    assert BOUND_PERCENT == 10.0
    moved = 100.0 + sign * percent
    found = point(moved, 100.0) if analysis == "early" else point(100.0, moved)
    assert found.fails is fails
    assert found.worst == (analysis, pytest.approx(sign * percent))


def test_errors_by_hand():
    errors = point(95.0, 104.0, simulated=80 * PS).errors
    assert errors["early"] == pytest.approx(18.75) and errors["late"] == pytest.approx(30.0)


def test_worst_point_in_both_orders():
    small, large = point(103.0, 96.0), point(100.0, 93.0)
    heavy = point(100.0, 101.0, load=64.8 * FF)
    for order in ([small, large, heavy], [heavy, large, small]):
        found = worst_points(order)
        assert found[INV.label, 5 * FF] is large and found[INV.label, 64.8 * FF] is heavy


def rows(tmp_path, text: str) -> list:
    pending = tmp_path / "pending"
    pending.write_text(text)
    return read_pending(pending)


INPUTS = {"sg13g2_inv_1": ["A"], "sg13g2_nand2_1": ["A", "B"]}


def test_a_miss_needs_its_row_and_a_row_its_miss(tmp_path):
    miss = point(88.0, 88.0)
    key = f"{LEFT_OUT}sg13g2_inv_1"
    checked = {"sg13g2_inv_1": {"A"}}
    problems, notes = left_out_misses([point(95.0, 96.0), miss], [], LEFT_OUT, checked, INPUTS)
    assert problems == [f"{key}: {miss.problem()}, and it is not on the pending list"] and notes == []

    listed = rows(tmp_path, f"{key}  left out: fan-out chain A 5 fF -12.0% at level 4\n")
    problems, notes = left_out_misses([miss], listed, LEFT_OUT, checked, INPUTS)
    assert problems == []
    assert notes == [f"{key}: {miss.problem()}, on the pending list, so it is left out of the released library"]

    problems, _ = left_out_misses([point(95.0, 96.0)], listed, LEFT_OUT, checked, INPUTS)
    assert problems == [f"{key}: on the pending list, but every point of every pin now meets the bound; "
                        "remove the row"]

    # a row of a cell that was not checked is left alone
    other = rows(tmp_path, f"{LEFT_OUT}sg13g2_nand4_1  reason\n")
    assert left_out_misses([], other, LEFT_OUT, checked, INPUTS) == ([], [])


def test_a_row_stands_while_a_pin_of_its_cell_was_not_run(tmp_path):
    listed = rows(tmp_path, f"{LEFT_OUT}sg13g2_nand2_1  left out: fan-out chain A 5 fF -11.0% at level 4\n")
    problems, notes = left_out_misses([], listed, LEFT_OUT, {"sg13g2_nand2_1": {"B"}}, INPUTS)
    assert problems == []
    assert notes == [f"{LEFT_OUT}sg13g2_nand2_1: no miss on the pins run here, and pins A were not run, so the "
                     "row stands"]
    problems, _ = left_out_misses([], listed, LEFT_OUT, {"sg13g2_nand2_1": {"A", "B"}}, INPUTS)
    assert len(problems) == 1 and "remove the row" in problems[0]


def test_left_out_miss_names_the_worst_in_both_orders():
    small, large = point(89.0, 89.0), point(85.0, 85.0)
    for order in ([small, large], [large, small]):
        problems, _ = left_out_misses(order, [], LEFT_OUT, {"sg13g2_inv_1": {"A"}}, INPUTS)
        assert problems == [f"{LEFT_OUT}sg13g2_inv_1: {large.problem()}, and it is not on the pending list"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instances(deck: str, line: int) -> dict:
    """Instance name -> its nodes, of one line of a deck."""
    return {tokens[0]: tokens[1:-1] for tokens in (text.split() for text in deck.splitlines())
            if tokens and tokens[0].startswith(f"x{line}_")}


def capacitors(deck: str, line: int) -> dict:
    return {tokens[1]: float(tokens[3]) for tokens in (text.split() for text in deck.splitlines())
            if tokens and tokens[0].startswith(f"c{line}_")}


def test_slews_and_lines(header):
    assert [round(slew / PS, 1) for slew in chain_slews(header)] == [18.6, 96.6, 174.0, 640.8, 1263.0, 2507.4]
    keys = line_keys(header)
    assert [(key.number, round(key.load / FF, 1), key.direction) for key in keys] == [
        (0, 5.0, "rise"), (0, 5.0, "fall"), (1, 64.8, "rise"), (1, 64.8, "fall")]


def test_deck_netlist(inverter, nand2, typical, header):
    [drive] = members(analyse(inverter))
    subckt, member = nand2
    job = chain_job(inverter, drive, subckt, member, 96.6 * PS, typical, header)
    assert job.deck.startswith("* vexarc fan-out chain sg13g2_nand2_1_B_Y_A1 at 96.6 ps, 4 lines")
    assert len(job.request["lines"]) == 4
    for line, key in enumerate(job.keys):
        found = instances(job.deck, line)
        assert len(found) == 1 + FANOUT * DEPTH

        # nand2 ports are Y A B VDD VSS; the inverter's Y A VDD VSS
        assert found[f"x{line}_1"] == [f"s{line}_1", f"s{line}_0", "vdd", "0"]
        pins = {}
        for name, nodes in found.items():
            if name != f"x{line}_1":
                assert nodes[1] == "vdd"
                pins.setdefault(nodes[2], []).append(nodes[0])
        assert sorted(pins) == [f"s{line}_{stage}" for stage in range(1, DEPTH + 1)]
        for stage in range(1, DEPTH + 1):
            driven = sorted(pins[f"s{line}_{stage}"])
            assert driven == sorted([f"s{line}_{stage + 1}"] + [f"s{line}_{stage + 1}_{copy}" for copy in (1, 2, 3)])

        loads = capacitors(job.deck, line)
        assert len(loads) == (FANOUT - 1) * DEPTH + 1
        assert all(value == pytest.approx(key.load) for value in loads.values())
        assert f"s{line}_{DEPTH + 1}" in loads
        assert not {f"s{line}_{stage}" for stage in range(1, DEPTH + 1)} & set(loads)

    plan = job.request["lines"][0]
    assert plan["nodes"] == [f"s0_{stage}" for stage in range(1, DEPTH + 2)]
    assert plan["outputs"] == ["fall", "rise", "fall", "rise", "fall"]


def test_window_grows_with_the_pins(inverter, nand2, typical, header):
    # each net before the last carries three more pins, each with its settle allowance
    [drive] = members(analyse(inverter))
    subckt, member = nand2
    windows = []
    for copies in (0, FANOUT - 1):
        stages = [Stage(inverter, "A", "Y", {}, drive.sense, 0.0)] + [
            Stage(subckt, "B", "Y", dict(member.side), member.sense, 0.0, copies, 5 * FF) for _ in range(DEPTH)]
        _, [plan] = stage_deck([Line("window", stages, 96.6 * PS, "rise")], typical, header, "window")
        windows.append(plan.edge.stop - plan.edge.start)
    assert windows[1] - windows[0] == pytest.approx(DEPTH * (FANOUT - 1) * PIN_SETTLE * 30 * PS / FF, abs=1 * PS)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def made_up_raw(request: dict, delay: float = 60 * PS) -> dict:
    """A 200 ps ramp at every node, each delay after the one before, in the direction the plan gives."""
    stop = max(line["stop"] for line in request["lines"])
    time = np.linspace(0, stop + 50 * PS, 40001)
    raw = {"time": time}

    def ramp(start, edge):
        level = np.clip((time - start) / (200 * PS), 0, 1)
        return 1.2 * (level if edge == "rise" else 1 - level)

    for line in request["lines"]:
        raw[f"v({line['source']})"] = ramp(line["start"], line["input"])
        for stage, (node, edge) in enumerate(zip(line["nodes"], line["outputs"]), 1):
            raw[f"v({node})"] = ramp(line["start"] + stage * delay, edge)
    return raw


@pytest.fixture(scope="module")
def inverter_job(inverter, typical, header):
    [drive] = members(analyse(inverter))
    return chain_job(inverter, drive, inverter, drive, 96.6 * PS, typical, header)


def test_arrivals_on_made_up_waveforms(inverter_job):
    result = measure_stages(made_up_raw(inverter_job.request), inverter_job.request)
    for line in result["lines"]:
        assert line["arrivals"] == pytest.approx([stage * 60 * PS for stage in range(1, DEPTH + 2)], abs=0.05 * PS)


@pytest.mark.parametrize("garble, message", [
    (lambda raw: raw.pop("v(s2_3)"), "no v\\(s2_3\\)"),
    (lambda raw: raw.__setitem__("v(s2_3)", raw["v(s2_3)"][:-7]), "samples"),
    (lambda raw: raw["v(s2_3)"].__setitem__(slice(100, 110), np.nan), "NaN"),
    (lambda raw: raw.__setitem__("v(s2_3)", np.full_like(raw["time"], 0.6)), "rail"),
])
def test_garbled_or_missing_vector_fails(inverter_job, garble, message):
    raw = made_up_raw(inverter_job.request)
    garble(raw)
    with pytest.raises(MeasureError, match=message):
        measure_stages(raw, inverter_job.request)


def test_unsettled_node_fails(inverter_job):
    # the last level past its 80% point but a tenth of the swing short of its rail at the window end
    raw = made_up_raw(inverter_job.request)
    line = inverter_job.request["lines"][1]
    time = raw["time"]
    late = np.clip((time - line["stop"] + 180 * PS) / (200 * PS), 0, 1)
    raw[f"v({line['nodes'][-1]})"] = 1.2 * late if line["outputs"][-1] == "rise" else 1.2 * (1 - late)
    with pytest.raises(MeasureError, match="not settled"):
        measure_stages(raw, inverter_job.request)


def test_points_need_every_openSTA_arrival(inverter_job):
    job = inverter_job
    result = {"lines": [{"arrivals": [50 * PS] * (DEPTH + 1)} for _ in job.keys]}
    timed = {(key.number, job.slew, key.direction, level): (50 * PS, 51 * PS)
             for key in job.keys for level in range(DEPTH + 1)}
    points = chain_points(job, result, timed)
    assert len(points) == len(job.keys) * (DEPTH + 1)
    assert {point.level for point in points} == set(range(DEPTH + 1))
    del timed[job.keys[-1].number, job.slew, job.keys[-1].direction, 0]
    with pytest.raises(ChainError, match="no OpenSTA arrival .* driver"):
        chain_points(job, result, timed)
    short = {"lines": [{"arrivals": [50 * PS] * DEPTH} for _ in job.keys]}
    with pytest.raises(ChainError, match="measured 4 stages, not 5"):
        chain_points(job, short, timed)


# ------------------------------------------------------------------------------
# OpenSTA against a hand lookup
# ------------------------------------------------------------------------------

SLEWS  = [0.01, 3.0]            # ns
LOADS  = [0.001, 0.4]           # pF
TABLES = {  # values of the hand-written library, slew rows by load columns
    "sg13g2_inv_1": {"cell_rise": [[0.010, 1.610], [0.310, 2.410]],
                     "rise_transition": [[0.020, 2.420], [0.120, 2.820]],
                     "cell_fall": [[0.008, 1.208], [0.208, 1.808]],
                     "fall_transition": [[0.015, 1.615], [0.095, 1.895]]},
    "sg13g2_nand2_1": {"cell_rise": [[0.012, 1.412], [0.262, 2.012]],
                       "rise_transition": [[0.018, 2.218], [0.108, 2.608]],
                       "cell_fall": [[0.009, 1.109], [0.189, 1.589]],
                       "fall_transition": [[0.014, 1.514], [0.084, 1.784]]},
}
PIN_B = {("rise", "early"): 0.0042, ("rise", "late"): 0.0063, ("fall", "early"): 0.002, ("fall", "late"): 0.002}
DRIVER = ("sg13g2_inv_1", "A", "Y", {})
CELL   = ("sg13g2_nand2_1", "B", "Y", {"A": 1})


def lookup(table: list, slew: float, load: float) -> float:
    x = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    y = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
    return float(np.array([1 - x, x]) @ np.asarray(table) @ np.array([1 - y, y]))


def hand_arrivals(slew: float, load: float, launch: str, sense: str, pin: dict = PIN_B) -> list:
    """Arrival at the driver's output and at each level's main output, in ns from a launch at port a."""
    arrivals, time, edge = [], 0.0, launch
    for level in range(DEPTH + 1):
        edge = "fall" if edge == "rise" else "rise"
        net = load if level == DEPTH else FANOUT * pin[edge, sense]
        tables = TABLES["sg13g2_inv_1" if level == 0 else "sg13g2_nand2_1"]
        time += lookup(tables[f"cell_{edge}"], slew, net)
        slew = lookup(tables[f"{edge}_transition"], slew, net)
        arrivals.append(time)
    return arrivals


def test_openSTA_arrivals_by_hand(tmp_path, header):
    keys = line_keys(header)
    slews = [96.6 * PS, 1263 * PS]
    timed = time_fanout_chain(CASES / "fanout_chain_cells.lib", DRIVER, CELL, keys, slews, FANOUT, DEPTH, tmp_path,
                              1e-9, 1e-12)
    assert len(timed) == len(keys) * len(slews) * (DEPTH + 1)
    for key in keys:
        for slew in slews:
            early = hand_arrivals(slew / 1e-9, key.load / 1e-12, key.direction, "early")
            late = hand_arrivals(slew / 1e-9, key.load / 1e-12, key.direction, "late")
            for level in range(DEPTH + 1):
                found = timed[key.number, slew, key.direction, level]
                assert found[0] == pytest.approx(early[level] * 1e-9, abs=5e-15)
                assert found[1] == pytest.approx(late[level] * 1e-9, abs=5e-15)


def test_hand_lookup_tells_faults_apart():
    # a swapped pin edge, a doubled load or a range read the wrong way round moves an arrival far past 5 fs
    right = hand_arrivals(0.0966, 0.005, "rise", "late")
    swapped = hand_arrivals(0.0966, 0.005, "rise", "late",
                            {(edge, sense): PIN_B["fall" if edge == "rise" else "rise", sense] for edge, sense in PIN_B})
    doubled = hand_arrivals(0.0966, 0.010, "rise", "late")
    reversed_range = hand_arrivals(0.0966, 0.005, "rise", "early")
    for other in (swapped, doubled, reversed_range):
        assert max(abs(a - b) for a, b in zip(right, other)) * 1e-9 > 1e-12


def test_openSTA_netlist_has_every_copy(header):
    text = fanout_chain_netlist(DRIVER, CELL, line_keys(header), FANOUT, DEPTH)
    assert text.count("sg13g2_nand2_1 ") == 2 * FANOUT * DEPTH and text.count("sg13g2_inv_1 ") == 2
    assert "sg13g2_inv_1 u1_0 (.A(a1), .Y(y1_0));" in text
    assert "sg13g2_nand2_1 u1_1_3 (.B(y1_0), .A(1'b1), .Y(y1_1_3));" in text
    assert "sg13g2_nand2_1 u1_3_2 (.B(y1_2_0), .A(1'b1), .Y(y1_3_2));" in text
    assert len(loaded_ports(1, FANOUT, DEPTH)) == (FANOUT - 1) * DEPTH + 1
    assert "y1_4_0" in loaded_ports(1, FANOUT, DEPTH) and "y1_3_0" not in loaded_ports(1, FANOUT, DEPTH)


def test_missing_openSTA_section_fails(tmp_path, header, monkeypatch):
    real = sta_chains._run

    def dropped(command, folder, log_name):
        log = real(command, folder, log_name)
        head, _, rest = log.partition("=== line1_slew0_fall_early\n")
        return head + rest.partition("=== ")[1] + rest.partition("=== ")[2]

    monkeypatch.setattr(sta_chains, "_run", dropped)
    with pytest.raises(ToolError, match="printed no report line1_slew0_fall_early"):
        time_fanout_chain(CASES / "fanout_chain_cells.lib", DRIVER, CELL, line_keys(header), [96.6 * PS], FANOUT,
                          DEPTH, tmp_path, 1e-9, 1e-12)


# ------------------------------------------------------------------------------
# ngspice against a hand-written deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flow_arrivals(kit_files, typical, header, inverter_job, tmp_path_factory):
    """Arrivals of the flow's deck for sg13g2_inv_1 A at 96.6 ps, per (load, source edge)."""
    runner = Runner(kit_files, tmp_path_factory.mktemp("flow"), 1)
    result = runner.run([inverter_job])[inverter_job.name].result
    return {(round(key.load / FF, 1), key.direction): line["arrivals"]
            for key, line in zip(inverter_job.keys, result["lines"])}


def hand_deck_arrivals(kit_files, folder, load: str) -> list:
    deck = (CASES / "fanout_chain_inverter.sp").read_text().replace("CLOAD", load)
    raw = run_hand_deck(kit_files, folder, deck, "chain")
    time, half = raw["time"], 0.6
    launch = crossing(time, raw["v(a)"], half, rising=True)
    return [crossing(time, raw[f"v(n{level})"], half, rising=level % 2 == 1) - launch for level in range(DEPTH + 1)]


def test_flow_deck_against_the_hand_deck(kit_files, flow_arrivals, tmp_path):
    hand = hand_deck_arrivals(kit_files, tmp_path, "5f")
    assert flow_arrivals[5.0, "rise"] == pytest.approx(hand, rel=HAND, abs=0)

    # the other source edge, and twice the load, are told apart at the last level
    assert flow_arrivals[5.0, "fall"][-1] != pytest.approx(hand[-1], rel=HAND, abs=0)
    doubled = hand_deck_arrivals(kit_files, tmp_path, "10f")
    assert flow_arrivals[5.0, "rise"][-1] != pytest.approx(doubled[-1], rel=HAND, abs=0)


# ------------------------------------------------------------------------------
# Command line refusals
# ------------------------------------------------------------------------------

def chains_config(tmp_path, text: str) -> Path:
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncorners = ["typ_1p20V_25C"]\n' + text)
    return config


@pytest.mark.parametrize("text, code, message", [
    ('cells = ["sg13g2_inv_1"]\n', 1, "names no chains pins"),
    ('cells = ["sg13g2_inv_1"]\nchains = ["sg13g2_inv_1/A"]\n', 1, "vexarc_typ_1p20V_25C.lib"),
    ('cells = ["sg13g2_nand2_1"]\nchains = ["sg13g2_nand2_1/A"]\n', 1,
     "fan-out chain's driver sg13g2_inv_1 is not in the configuration"),
    ('cells = ["sg13g2_inv_1"]\nchains = ["sg13g2_inv_1"]\n', 2, "chains entry 'sg13g2_inv_1' is not \"CELL/PIN\""),
])
def test_command_refuses(tmp_path, capsys, text, code, message):
    config = chains_config(tmp_path, text)
    assert main(["fanout-chain", str(config)]) == code
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build" / "reports" / "fanout-chain.md").exists()
