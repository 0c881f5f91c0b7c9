# ==============================================================================
# test_paths.py  Mapping, timed paths and their ngspice decks
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.nominal import MIDDLE, kit_grid
from vexarc.netlist.reader import read_cell
from vexarc.spice.runner import Runner
from vexarc.sta.netlist import NetlistError, read_netlist, simulate
from vexarc.sta.paths import (INPUTS, PATH_PERCENT, PathCheck, PathError, PathSearch, Simulation, assignments,
                              check_path, measured_points, path_deck, path_job, patterns, reports, sensitise)
from vexarc.sta.tools import (ROUND_TRIP, ToolError, _run, buffer_and_inverter, library_logic, map_design, not_unate,
                              parse_path, parse_paths, problems, same_arrivals, time_design)

from handdeck import crossing, hand_edge, run_hand_deck

ROOT      = Path(__file__).resolve().parent.parent
CASES     = Path(__file__).parent / "cases"
SAMPLE    = ROOT / "liberty" / "checked" / "vexarc_typ_1p20V_25C.lib"
# the sample check library of 20d8366, which still held sg13g2_mux2_1, for the cases built on the mux
WITH_MUX2 = ROOT / "tests" / "cases" / "sample_typ_with_mux2.lib"
PS, NS    = 1e-12, 1e-9
TOLERANCE = 0.005            # rising and falling arrivals of the three-gate path differ by far more


@pytest.fixture(scope="module")
def logic():
    return library_logic(WITH_MUX2)


@pytest.fixture(scope="module")
def three():
    return read_netlist(CASES / "path_three_gate.v")


@pytest.fixture(scope="module")
def report():
    text = (CASES / "path_three_gate_report.txt").read_text().split("=== carry_rise", 1)[1]
    return parse_path("carry_rise", text, NS)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def test_netlist_read_by_hand(three):
    assert (three.top, three.inputs, three.outputs) == ("three", ["a", "b", "c"], ["y"])
    assert [(i.name, i.cell) for i in three.instances] == [("_10_", "sg13g2_inv_1"), ("_11_", "sg13g2_nand2_1"),
                                                          ("_12_", "sg13g2_nand2_1")]
    # the assigned output port names the net its driver drives
    assert three.instance("_12_").pins == {"A": "c", "B": "_1_", "Y": "y"}


def test_netlist_logic(three, logic):
    nets = simulate(three, logic, {"a": 1, "b": 1, "c": 1})
    assert (nets["_0_"], nets["_1_"], nets["y"]) == (0, 1, 0)
    nets = simulate(three, logic, {"a": 0, "b": 1, "c": 0})
    assert (nets["_0_"], nets["_1_"], nets["y"]) == (1, 0, 1)
    with pytest.raises(NetlistError, match="no value for the inputs c"):
        simulate(three, logic, {"a": 0, "b": 1})


@pytest.mark.parametrize("text, message", [
    ("module bus(a, y);\n input [1:0] a;\n endmodule\n", "has no output port"),
    ("module m(a, y);\n input a;\n sg13g2_inv_1 u (.A(a) .Y(y));\nendmodule\n", "connection not understood"),
    ("module m(a, y);\n input a;\n output y;\nendmodule\n", "no cell instances"),
    ("input a;\n", "holds no module"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.v"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        read_netlist(path)


@pytest.mark.parametrize("assign", ["assign y = a;", "assign y = _0_;\n  assign z = _0_;"])
def test_joined_ports_fail(tmp_path, assign):
    # an output tied to an input, or two outputs on one net, would lose a port in the renaming
    text = (CASES / "path_three_gate.v").read_text().replace("  assign y = _2_;", "  " + assign)
    (tmp_path / "joined.v").write_text(text.replace("output y;", "output y;\n  output z;"))
    with pytest.raises(NetlistError, match="joins two ports"):
        read_netlist(tmp_path / "joined.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_netlist(tmp_path / "none.v")


def test_unknown_cell_fails(three, logic):
    reduced = {name: cell for name, cell in logic.items() if name != "sg13g2_nand2_1"}
    with pytest.raises(NetlistError, match="sg13g2_nand2_1 is not in the library"):
        simulate(three, reduced, {"a": 0, "b": 1, "c": 1})


# ------------------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------------------
def test_report_read_by_hand(report):
    assert [(p.pin, p.edge) for p in report.points] == [
        ("a", "rise"), ("_10_/A", "rise"), ("_10_/Y", "fall"), ("_11_/A", "fall"), ("_11_/Y", "rise"),
        ("_12_/B", "rise"), ("_12_/Y", "fall"), ("y", "fall")]
    assert report.arrival == pytest.approx(320 * PS)
    assert report.points[4].slew == pytest.approx(50 * PS)
    assert report.stages == [("_10_", "A", "Y"), ("_11_", "A", "Y"), ("_12_", "B", "Y")]
    assert [p.pin for p in measured_points(report)] == ["_10_/Y", "_11_/Y", "_12_/Y"]


def test_missing_path_fails():
    with pytest.raises(ToolError, match="found no path"):
        parse_paths("carry_rise", "No paths found.\n", NS)
    with pytest.raises(ToolError, match="no path with a data arrival time"):
        parse_path("carry_rise", "Startpoint: a (input port)\n", NS)


def test_tool_problems():
    log = "Removed 0 unused cells\nWarning: Wire adder2.\\s0 is used but has no driver.\n" \
          "ABC: Warning: The network is combinational.\nERROR: Found 3 problems\nEnd of script. Warnings: 0\n"
    assert problems(log) == ["Warning: Wire adder2.\\s0 is used but has no driver.",
                             "ABC: Warning: The network is combinational.", "ERROR: Found 3 problems"]
    assert problems("Found and reported 0 problems.\n") == []


def test_tool_warning_or_exit_fails(tmp_path):
    assert _run(["sh", "-c", "echo Removed 0 cells"], tmp_path, "clean.log") == "Removed 0 cells\n"
    with pytest.raises(ToolError, match="1 warning or error lines"):
        _run(["sh", "-c", "echo 'Warning: 1 unmapped cell'"], tmp_path, "warned.log")
    with pytest.raises(ToolError, match="exited 3"):
        _run(["sh", "-c", "exit 3"], tmp_path, "failed.log")
    with pytest.raises(ToolError, match="not on PATH"):
        _run(["no-such-tool-here"], tmp_path, "none.log")


@pytest.mark.parametrize("shift, fails", [(0.9 * ROUND_TRIP, False), (1.1 * ROUND_TRIP, True),
                                          (-0.9 * ROUND_TRIP, False), (-1.1 * ROUND_TRIP, True)])
def test_sdf_round_trip_bound(report, shift, fails):
    moved = parse_path("carry_rise", (CASES / "path_three_gate_report.txt").read_text(), NS)
    moved.points[-1].time += shift
    if fails:
        with pytest.raises(ToolError, match="differ from the calculated"):
            same_arrivals({"carry_rise": [report]}, {"carry_rise": [moved]})
    else:
        same_arrivals({"carry_rise": [report]}, {"carry_rise": [moved]})
    with pytest.raises(ToolError, match="differ from the calculated"):
        same_arrivals({"carry_rise": [report]}, {})


def twin(report, start: str):
    """The three-gate path launched from another port at the same arrivals."""
    text = (CASES / "path_three_gate_report.txt").read_text().replace("^ a (in)", f"^ {start} (in)")
    return parse_path("carry_rise", text, NS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sdf_round_trip_matches_paths_by_identity(report, order):
    # two paths of equal arrival may come back from the SDF in either order
    listed = [report, twin(report, "b")]
    again = [twin(report, "a"), twin(report, "b")]
    same_arrivals({"carry_rise": listed}, {"carry_rise": [again[place] for place in order]})
    moved = [twin(report, "a"), twin(report, "b")]
    moved[1].points[2].time += 2 * ROUND_TRIP
    with pytest.raises(ToolError, match=r"differ from the calculated ones on b\^"):
        same_arrivals({"carry_rise": listed}, {"carry_rise": [moved[place] for place in order]})


def test_sdf_round_trip_missing_path(report):
    # a path listed only on one side fails, unless the report was cut at its count at that arrival
    listed, again = [report, twin(report, "b")], [twin(report, "a"), twin(report, "c")]
    for count in (None, 3):
        with pytest.raises(ToolError, match="b\\^ .* is listed only before"):
            same_arrivals({"carry_rise": listed}, {"carry_rise": again}, count)
    same_arrivals({"carry_rise": listed}, {"carry_rise": again}, 2)
    slower = twin(report, "b")
    slower.points[-1].time += 1e-12
    slower.arrival += 1e-12
    with pytest.raises(ToolError, match="listed only before"):
        same_arrivals({"carry_rise": [slower, report]}, {"carry_rise": again}, 2)


# ------------------------------------------------------------------------------
# Sensitisation
# ------------------------------------------------------------------------------
def test_side_inputs_read_by_hand(report, three, logic):
    # b and c are the other inputs of the two NAND2 cells, non-controlling at 1
    assert sensitise(report, three, logic) == ({"b": 1, "c": 1}, "static")


RECONVERGENT = """module twice(a, y);
  input a;
  output y;
  wire x;
  sg13g2_buf_8 _1_ (.A(a), .X(x));
  sg13g2_nand2_1 _2_ (.A(a), .B(x), .Y(y));
endmodule
"""

RECONVERGENT_PATH = """Startpoint: a (input port)
   0.329400    0.000000    0.000000 ^ a (in)
   0.329400    0.000000    0.000000 ^ _2_/A (sg13g2_nand2_1)
   0.050000    0.040000    0.040000 v _2_/Y (sg13g2_nand2_1)
   0.050000    0.000000    0.040000 v y (out)
                           0.040000   data arrival time
"""


def test_reconvergent_path_is_dynamic(tmp_path, logic):
    # the side input of the NAND2 follows a through the buffer, so no assignment holds it still
    (tmp_path / "twice.v").write_text(RECONVERGENT)
    netlist = read_netlist(tmp_path / "twice.v")
    path = parse_path("worst_fall", RECONVERGENT_PATH, NS)
    assert sensitise(path, netlist, logic) == ({}, "dynamic")


ORDERED = """module ordered(a, k, s, u, w, y);
  input a;
  input k;
  input s;
  input u;
  input w;
  output y;
  wire b;
  sg13g2_mux2_1 _1_ (.A0(k), .A1(a), .S(s), .X(b));
  sg13g2_nand2_1 _2_ (.A(a), .B(b), .Y(y));
endmodule
"""


def test_assignments_in_their_order(tmp_path, logic):
    # k=1 s=0 holds b high for any u and w (four static ones); s=1 makes b follow a (dynamic)
    (tmp_path / "ordered.v").write_text(ORDERED)
    netlist = read_netlist(tmp_path / "ordered.v")
    path = parse_path("worst_fall", RECONVERGENT_PATH, NS)
    assert assignments(path, netlist, logic) == [
        ({"k": 1, "s": 0, "u": 0, "w": 0}, "static"), ({"k": 1, "s": 0, "u": 0, "w": 1}, "static"),
        ({"k": 0, "s": 1, "u": 0, "w": 0}, "dynamic")]


def test_false_path_is_passed_over(report, three, logic):
    broken = parse_path("carry_rise", (CASES / "path_three_gate_report.txt").read_text()
                        .replace("^ _11_/Y", "v _11_/Y"), NS)
    with pytest.raises(PathError, match="moves every net"):
        sensitise(broken, three, logic)
    search = PathSearch("carry_rise", [broken, report], three, logic, Simulation(three, logic))
    path, side, kind = search.next()
    assert path is report and search.false == [broken] and (side, kind) == ({"b": 1, "c": 1}, "static")
    search = PathSearch("carry_rise", [report, broken], three, logic, Simulation(three, logic))
    assert search.next()[0] is report and search.false == []
    search = PathSearch("carry_rise", [broken], three, logic, Simulation(three, logic))
    with pytest.raises(PathError, match="none of the first 1 paths"):
        search.next()


@pytest.mark.parametrize("false, found", [(9, True), (10, False)])
def test_search_stops_at_its_count(report, three, logic, false, found):
    # the first true path is the tenth listed, just inside a count of 10, or the eleventh, just past it
    broken = parse_path("carry_rise", (CASES / "path_three_gate_report.txt").read_text()
                        .replace("^ _11_/Y", "v _11_/Y"), NS)
    listed = [broken] * false + [report]
    if found:
        search = PathSearch("carry_rise", listed, three, logic, Simulation(three, logic), count=10)
        assert search.next()[0] is report and len(search.false) == 9
    else:
        search = PathSearch("carry_rise", listed, three, logic, Simulation(three, logic), count=10)
        with pytest.raises(PathError, match="none of the first 10 paths .* stops at 10"):
            search.next()


def test_deck_holds_the_hand_reading(report, three, kit_files, typical, header):
    subckts = {cell: read_cell(kit_files.spice_netlist, cell) for cell in three.cells}
    grid = kit_grid(header)
    deck, request = path_deck(report, three, subckts, {"b": 1, "c": 1}, typical, header,
                              grid.slews[MIDDLE], grid.loads[MIDDLE])
    assert "vhold_nb nb 0 1.2" in deck and "vhold_nc nc 0 1.2" in deck
    assert "vlaunch na 0 pwl(0.0000p 0 100.0000p 0 " in deck
    assert "x_12_ ny nc n_1_ vdd 0 sg13g2_nand2_1" in deck
    assert "cload_ny ny 0 6.48e-14" in deck
    assert [(p["pin"], p["node"], p["output"]) for p in request["points"]] == [
        ("_10_/Y", "n_0_", "fall"), ("_11_/Y", "n_1_", "rise"), ("_12_/Y", "ny", "fall")]


def test_path_must_end_at_its_last_cell(three, kit_files, typical, header):
    # an end port that the last path cell does not drive would compare arrivals of two different nets
    moved = parse_path("carry_rise", (CASES / "path_three_gate_report.txt").read_text()
                       .replace("v y (out)", "v b (out)"), NS)
    subckts = {cell: read_cell(kit_files.spice_netlist, cell) for cell in three.cells}
    with pytest.raises(PathError, match="does not drive b"):
        path_deck(moved, three, subckts, {"b": 1, "c": 1}, typical, header, 329.4 * PS, 64.8e-15)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, fails", [(1.099, False), (1.101, True), (0.901, False), (0.899, True)])
def test_path_bound(report, ratio, fails):
    simulated = [{"pin": p.pin, "arrival": p.time / ratio, "transition": 0.0} for p in measured_points(report)]
    check = check_path("typ_1p20V_25C", report, {"b": 1, "c": 1}, "static", {"points": simulated})
    assert check.fails is fails
    assert abs(check.error) == pytest.approx(abs(ratio - 1), rel=1e-9)
    assert PATH_PERCENT == 10.0


@pytest.mark.parametrize("ratio, fails", [(1.099, False), (1.101, True), (0.901, False), (0.899, True)])
@pytest.mark.parametrize("place", [0, 1])
def test_every_arrival_is_bound(report, place, ratio, fails):
    # the end agrees exactly, so only the inner point can fail the path
    simulated = [{"pin": p.pin, "arrival": p.time, "transition": 0.0} for p in measured_points(report)]
    simulated[place]["arrival"] /= ratio
    check = check_path("typ_1p20V_25C", report, {"b": 1, "c": 1}, "static", {"points": simulated})
    assert check.error == 0 and check.fails is fails
    assert check.worst == (measured_points(report)[place].pin, pytest.approx(ratio - 1, rel=1e-9))


@pytest.mark.parametrize("first, second", [(1.05, 0.93), (0.93, 1.05)])
def test_worst_point_in_both_orders(report, first, second):
    simulated = [{"pin": p.pin, "arrival": p.time, "transition": 0.0} for p in measured_points(report)]
    simulated[0]["arrival"] /= first
    simulated[1]["arrival"] /= second
    check = check_path("typ_1p20V_25C", report, {}, "static", {"points": simulated})
    place = 0 if abs(first - 1) > abs(second - 1) else 1
    assert check.worst[0] == measured_points(report)[place].pin


@pytest.mark.parametrize("swing, refused", [(0.119, False), (0.121, True), (-0.121, True)])
def test_held_side_input_bound(swing, refused):
    # a held input that moves just past 10% of the 1.2 V supply is a hazard, in either direction
    from vexarc.measure.path import hazards
    time = np.linspace(0.0, 1e-9, 101)
    side = np.where((time > 4e-10) & (time < 6e-10), 1.2 - swing, 1.2)
    out = np.where(time > 5e-10, 0.0, 1.2)
    request = {"vdd": 1.2, "start": 1e-10, "stop": 9e-10, "output_threshold": {"fall": 50.0},
               "points": [{"pin": "_1_/Y", "node": "y", "output": "fall"}], "held": [{"pin": "_1_/B", "node": "b"}]}
    found = hazards({"time": time, "v(y)": out, "v(b)": side}, request)
    assert [hazard["pin"] for hazard in found] == (["_1_/B"] if refused else [])


def test_hazard_is_no_path_figure(report):
    # a deck that measured a glitch must neither pass nor fail the bound
    simulated = [{"pin": p.pin, "arrival": p.time, "transition": 0.0} for p in measured_points(report)]
    result = {"points": simulated, "hazards": [{"pin": "_12_/Y", "crossings": 3, "times": [1e-10, 2e-10, 3e-10]}]}
    with pytest.raises(PathError, match=r"measured at a hazard \(_12_/Y crosses 3 times"):
        check_path("typ_1p20V_25C", report, {}, "static", result)


def test_short_simulation_fails(report):
    with pytest.raises(PathError, match="not the path's"):
        check_path("typ_1p20V_25C", report, {}, "static", {"points": [{"pin": "y", "arrival": 1e-10}]})
    with pytest.raises(PathError, match="not the path's"):
        check_path("typ_1p20V_25C", report, {}, "static", {})


# ------------------------------------------------------------------------------
# Mapping and timing on the committed sample library
# ------------------------------------------------------------------------------
def test_library_without_buffer_is_not_mapped(tmp_path):
    library = CASES / "reader_inverter.lib"
    assert buffer_and_inverter(library_logic(library)) == ([], ["sg13g2_inv_1"])
    with pytest.raises(ToolError, match="lacks a buffer and a two-input AND, NAND, OR or NOR cell; ABC needs them"):
        map_design(library, ROOT / "tests" / "cases" / "adder2.v", "adder2", tmp_path)
    assert not list(tmp_path.glob("*.v"))


@pytest.mark.parametrize("case, message", [("none.lib", "does not exist"),
                                           ("reader_garbled.lib", "could not be read")])
def test_missing_or_garbled_library_fails(tmp_path, case, message):
    with pytest.raises(ToolError, match=message):
        map_design(CASES / case, CASES / "adder2.v", "adder2", tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(ToolError, match="design .* does not exist"):
        map_design(SAMPLE, CASES / "none.v", "adder2", tmp_path)


def test_abc_warning_in_the_log_fails(tmp_path, monkeypatch):
    # the default ABC script warns on a combinational network, and only the -l log shows it under -q
    import vexarc.sta.tools as tools
    shipped = tools.template("map.ys").template
    default = "\n".join(line for line in shipped.splitlines() if not line.startswith("abc "))
    default += "\nabc -liberty ${library}\nwrite_verilog -noattr -noexpr ${netlist}\n"
    monkeypatch.setattr(tools, "template", lambda name: tools.Template(default))
    with pytest.raises(ToolError, match="yosys logged 1 warning or error lines .ABC: Warning"):
        map_design(SAMPLE, CASES / "adder2.v", "adder2", tmp_path)


def test_adder_maps_and_times(tmp_path, header):
    netlist, logic = map_design(SAMPLE, CASES / "adder2.v", "adder2", tmp_path)
    mapped = read_netlist(netlist)
    assert set(mapped.inputs) == {"a0", "a1", "b0", "b1", "cin"} and set(mapped.outputs) == {"s0", "s1", "cout"}
    grid = kit_grid(header)
    timed = time_design(SAMPLE, netlist, "adder2", grid.slews[MIDDLE], grid.loads[MIDDLE], reports(), tmp_path,
                        header.time_scale, header.capacitance_scale)
    assert set(timed) == {"carry_rise", "carry_fall", "worst_rise", "worst_fall"}
    carry = timed["carry_rise"][0]
    assert (carry.launch.pin, carry.end.pin, carry.end.edge) == ("cin", "cout", "rise")
    assert (tmp_path / "adder2.sdf").exists()
    # the paper's setting: one operand 0 and the other 3
    assert sensitise(carry, mapped, logic) == ({"a0": 0, "a1": 0, "b0": 1, "b1": 1}, "static")


# ------------------------------------------------------------------------------
# Second simulation, written by hand cell by cell
# ------------------------------------------------------------------------------
def hand_arrivals(kit_files, folder):
    text = (CASES / "path_three_gate.sp").read_text()
    text = text.replace("EDGE_RISE", hand_edge(True)).replace("EDGE_FALL", hand_edge(False))
    raw = run_hand_deck(kit_files, folder, text, "path")
    time, half = raw["time"], 0.6
    return {"rise": crossing(time, raw["v(yr)"], half, False) - crossing(time, raw["v(ar)"], half, True),
            "fall": crossing(time, raw["v(yf)"], half, True) - crossing(time, raw["v(af)"], half, False)}


def test_deck_arrival_against_hand_deck(report, three, kit_files, typical, header, tmp_path):
    subckts = {cell: read_cell(kit_files.spice_netlist, cell) for cell in three.cells}
    grid = kit_grid(header)
    job = path_job(report, three, subckts, ({"b": 1, "c": 1}, "static"), typical, header,
                   grid.slews[MIDDLE], grid.loads[MIDDLE])
    result = Runner(kit_files, tmp_path / "run", 1).run([job])[job.name].result
    arrival = result["points"][-1]["arrival"]
    hand = hand_arrivals(kit_files, tmp_path)
    assert arrival == pytest.approx(hand["rise"], rel=TOLERANCE, abs=0)
    assert arrival != pytest.approx(hand["fall"], rel=TOLERANCE, abs=0)
    check = check_path(typical.name, report, {"b": 1, "c": 1}, "static", result)
    assert isinstance(check, PathCheck) and check.spice == arrival


# ------------------------------------------------------------------------------
# Released library against its project:mapping row
# ------------------------------------------------------------------------------
FUNCTIONS = {"sg13g2_inv_1": ("A", "Y", "!A"), "sg13g2_buf_4": ("A", "X", "A"),
             "sg13g2_nand2_1": ("A", "Y", "!(A&B)")}


def function_library(path: Path, names: list) -> Path:
    body = ""
    for name in names:
        pin, output, function = FUNCTIONS[name]
        extra = "    pin (B) { direction : input; }\n" if "B" in function else ""
        body += (f"  cell ({name}) {{\n    pin ({pin}) {{ direction : input; }}\n{extra}"
                 f"    pin ({output}) {{ direction : output; function : \"{function}\"; }}\n  }}\n")
    path.write_text(f"library (released) {{\n{body}}}\n")
    return path


MAPPABLE = ["sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_nand2_1"]


@pytest.mark.parametrize("checked", [False, True])
@pytest.mark.parametrize("names, row, fails", [
    (MAPPABLE, False, False),
    (MAPPABLE, True, True),
    (["sg13g2_buf_4", "sg13g2_nand2_1"], True, False),
    (["sg13g2_buf_4", "sg13g2_nand2_1"], False, True),
    (["sg13g2_inv_1", "sg13g2_buf_4"], True, False),
    (["sg13g2_inv_1", "sg13g2_buf_4"], False, True),
    (["sg13g2_inv_1"], False, True),
])
def test_library_mapping_against_its_row(tmp_path, names, row, fails, checked):
    from types import SimpleNamespace
    from vexarc.cli import library_mapping
    key = "project:mapping:sample/typ_1p20V_25C" + ("/checked" if checked else "")
    other = "project:mapping:sample/typ_1p20V_25C" + ("" if checked else "/checked")
    pending = tmp_path / "pending"
    pending.write_text(f"{key}  no inverter passes the fan-out chain\n" if row else
                       f"{other}  the other library's row\n")
    config = SimpleNamespace(name="sample", pending=pending)
    corner = SimpleNamespace(name="typ_1p20V_25C")
    note, problem = library_mapping(config, corner, function_library(tmp_path / "released.lib", names), checked)
    assert bool(problem) == fails and bool(note) != fails
    if not fails and row:
        assert note.startswith("lacks") and "stands" in note


def test_two_input_gates_picked_by_function(tmp_path):
    from vexarc.sta.tools import abc_lacks, two_input_gates
    path = tmp_path / "gates.lib"
    cells = {"and2": "(A&B)", "nor2b": "!(A|!B)", "xor2": "(A^B)", "mux": "(A&!S)|(B&S)", "nand3": "!(A&B&C)",
             "buf": "A"}
    body = ""
    for name, function in cells.items():
        pins = sorted({pin for pin in "ABCS" if pin in function})
        body += f"  cell ({name}) {{\n" + "".join(f"    pin ({pin}) {{ direction : input; }}\n" for pin in pins)
        body += f"    pin (Y) {{ direction : output; function : \"{function}\"; }}\n  }}\n"
    path.write_text(f"library (gates) {{\n{body}}}\n")
    logic = library_logic(path)
    assert two_input_gates(logic) == ["and2", "nor2b"]
    assert abc_lacks(logic) == ["an inverter"]


def test_library_mapping_needs_the_library(tmp_path):
    from types import SimpleNamespace
    from vexarc.cli import library_mapping
    pending = tmp_path / "pending"
    pending.write_text("project:unbuilt:flight_corners  not built yet\n")
    note, problem = library_mapping(SimpleNamespace(name="sample", pending=pending),
                                    SimpleNamespace(name="typ_1p20V_25C"), tmp_path / "missing.lib")
    assert not note and "does not exist" in problem


# ------------------------------------------------------------------------------
# Hazards, measured in ngspice
# ------------------------------------------------------------------------------
def test_glitching_side_input_is_refused(tmp_path, logic, kit_files, typical, header):
    # e=0 lets g glitch low while x rises, so y crosses three times; e=1 is the next static assignment
    from vexarc.sta.paths import measure_reports
    netlist = read_netlist(CASES / "path_hazard.v")
    listed = "-unconstrained -group_path_count 50 -endpoint_path_count 50"
    timed = time_design(WITH_MUX2, CASES / "path_hazard.v", "hazard", 96.6 * PS, 5e-15,
                        {"worst_fall": f"{listed} -fall_to [get_ports y]", "worst_rise": f"{listed} -rise_to [get_ports y]"},
                        tmp_path, NS, 1e-12, 50)
    subckts = {cell: read_cell(kit_files.spice_netlist, cell) for cell in netlist.cells}
    checks, searches, problems = measure_reports(timed, netlist, logic, subckts, typical, header, 96.6 * PS, 5e-15,
                                                 Runner(kit_files, tmp_path / "run", 2))
    assert problems == []
    falling, rising = checks
    assert (falling.path.launch.pin, falling.path.launch.edge, falling.side, falling.kind) == ("x", "rise", {"e": 1},
                                                                                              "static")
    [refused] = searches["worst_fall"].refused
    assert refused.path is falling.path and refused.side == {"e": 0}
    assert [(hazard["pin"], hazard.get("crossings")) for hazard in refused.hazards] == [("_8_/Y", 3), ("_8_/B", None)]
    assert refused.hazards[1]["swing"] > 0.9 * typical.vdd
    # a falling x leaves g high, so the first assignment stands
    assert rising.side == {"e": 0} and searches["worst_rise"].refused == []
    assert len(searches["worst_fall"].false) == 4 and not falling.fails


def test_late_single_crossing_is_refused(tmp_path, logic, kit_files, typical, header):
    # at the middle kit slew and load, y is held back by the pulse on g and falls once, 54% late, so
    # only the held side input _8_/B shows the hazard
    from vexarc.sta.paths import measure_reports
    netlist = read_netlist(CASES / "path_hazard.v")
    grid = kit_grid(header)
    slew, load = grid.slews[MIDDLE], grid.loads[MIDDLE]
    listed = "-unconstrained -group_path_count 50 -endpoint_path_count 50"
    timed = time_design(WITH_MUX2, CASES / "path_hazard.v", "hazard", slew, load,
                        {"worst_fall": f"{listed} -fall_to [get_ports y]"}, tmp_path, NS, 1e-12, 50)
    subckts = {cell: read_cell(kit_files.spice_netlist, cell) for cell in netlist.cells}
    checks, searches, problems = measure_reports(timed, netlist, logic, subckts, typical, header, slew, load,
                                                 Runner(kit_files, tmp_path / "run", 2))
    [refused] = searches["worst_fall"].refused
    assert refused.side == {"e": 0} and [hazard["pin"] for hazard in refused.hazards] == ["_8_/B"]
    assert problems == [] and checks[0].side == {"e": 1} and not checks[0].fails


def test_path_with_no_clean_assignment_is_passed_over(tmp_path, logic, kit_files, typical, header):
    # with the mux held by a constant, both static assignments of the now unused e glitch, and no other
    # listed path is true
    from vexarc.sta.paths import measure_reports
    text = (CASES / "path_hazard.v").read_text().replace(".S(e)", ".S(1'h0)")
    (tmp_path / "held.v").write_text(text)
    netlist = read_netlist(tmp_path / "held.v")
    listed = "-unconstrained -group_path_count 50 -endpoint_path_count 50"
    timed = time_design(WITH_MUX2, tmp_path / "held.v", "hazard", 96.6 * PS, 5e-15,
                        {"worst_fall": f"{listed} -fall_to [get_ports y]"}, tmp_path, NS, 1e-12, 50)
    subckts = {cell: read_cell(kit_files.spice_netlist, cell) for cell in netlist.cells}
    checks, searches, problems = measure_reports(timed, netlist, logic, subckts, typical, header, 96.6 * PS, 5e-15,
                                                 Runner(kit_files, tmp_path / "run", 2))
    assert checks == []
    assert [refused.side for refused in searches["worst_fall"].refused] == [{"e": 0}, {"e": 1}]
    assert len(searches["worst_fall"].hazardous) == 1
    assert problems == ["worst_fall: none of the first 3 paths OpenSTA listed has an assignment free of hazards "
                        "(2 refused)"]


# ------------------------------------------------------------------------------
# Bit vectors and pins that are not unate
# ------------------------------------------------------------------------------
def test_patterns_count_with_the_first_input_most_significant():
    found, mask = patterns(3)
    assert mask == 0xFF
    assert [[(vector >> k) & 1 for k in range(8)] for vector in found] == [
        [0, 0, 0, 0, 1, 1, 1, 1], [0, 0, 1, 1, 0, 0, 1, 1], [0, 1, 0, 1, 0, 1, 0, 1]]
    assert patterns(0) == ([], 1)


def wide_design(tmp_path, count: int) -> Path:
    """count inputs: i0 to i(count-1) in a NAND2 chain to y, and an inverter from each to its own output."""
    names = [f"i{k}" for k in range(count)]
    outputs = [f"o{k}" for k in range(count)]
    cells = [f"  sg13g2_inv_1 _{k}_ (.A({name}), .Y(o{k}));" for k, name in enumerate(names)]
    cells.append("  sg13g2_nand2_1 _c1_ (.A(i0), .B(i1), .Y(c1));")
    cells += [f"  sg13g2_nand2_1 _c{k}_ (.A(c{k - 1}), .B(i{k}), .Y(c{k}));" for k in range(2, count)]
    text = (f"module wide({', '.join(names + outputs + ['y'])});\n" +
            "".join(f"  input {name};\n" for name in names) +
            "".join(f"  output {name};\n" for name in outputs + ["y"]) +
            "".join(f"  wire c{k};\n" for k in range(1, count)) + "\n".join(cells) +
            f"\n  assign y = c{count - 1};\nendmodule\n")
    (tmp_path / "wide.v").write_text(text)
    return tmp_path / "wide.v"


def test_wide_design_varies_only_the_path_cone(tmp_path, logic):
    # 23 inputs, more than the 21 that are tried whole; the inverter path from i5 depends on i5 alone
    netlist = read_netlist(wide_design(tmp_path, INPUTS + 3))
    text = ("Startpoint: i5 (input port)\n   0.100000 0.000000 0.000000 ^ i5 (in)\n"
            "   0.100000 0.000000 0.000000 ^ _5_/A (sg13g2_inv_1)\n"
            "   0.100000 0.050000 0.050000 v _5_/Y (sg13g2_inv_1)\n"
            "   0.100000 0.000000 0.050000 v o5 (out)\n   0.050000 data arrival time\n")
    path = parse_path("worst", text, NS)
    side, kind = sensitise(path, netlist, logic)
    assert kind == "static" and len(side) == INPUTS + 2 and set(side.values()) == {0}


def test_path_with_too_many_inputs_fails(tmp_path, logic):
    # the NAND2 chain's last stage is reached by all 23 inputs, so its path cannot be searched
    netlist = read_netlist(wide_design(tmp_path, INPUTS + 3))
    last = INPUTS + 2
    text = (f"Startpoint: i{last} (input port)\n   0.100000 0.000000 0.000000 ^ i{last} (in)\n"
            f"   0.100000 0.000000 0.000000 ^ _c{last}_/B (sg13g2_nand2_1)\n"
            f"   0.100000 0.050000 0.050000 v _c{last}_/Y (sg13g2_nand2_1)\n"
            f"   0.100000 0.000000 0.050000 v y (out)\n   0.050000 data arrival time\n")
    path = parse_path("worst", text, NS)
    with pytest.raises(PathError, match=f"{INPUTS + 2} inputs besides i{last} reach the path's cells"):
        sensitise(path, netlist, logic)
    search = PathSearch("worst", [path], netlist, logic, Simulation(netlist, logic))
    with pytest.raises(PathError, match="stops at 20"):
        search.next()
    assert search.false == []


def test_mux_select_is_the_one_pin_not_unate(logic):
    assert not_unate(logic) == {("sg13g2_mux2_1", "S")}


def test_paths_through_a_select_are_not_compared(report):
    # the SDF holds one delay per output edge for S, so such a path may come back slower
    text = (CASES / "path_three_gate_report.txt").read_text().replace("_11_/A (sg13g2_nand2_1)", "_11_/S (sg13g2_mux2_1)") \
        .replace("_11_/Y (sg13g2_nand2_1)", "_11_/X (sg13g2_mux2_1)")
    through = parse_path("carry_rise", text, NS)
    slower = parse_path("carry_rise", text, NS)
    slower.points[-1].time += 5e-12
    same_arrivals({"carry_rise": [through]}, {"carry_rise": [slower]}, None, {("sg13g2_mux2_1", "S")})
    assert not through.compared and not slower.compared
    with pytest.raises(ToolError, match="differ"):
        same_arrivals({"carry_rise": [through]}, {"carry_rise": [slower]}, None, {("sg13g2_mux2_1", "A0")})


def test_nets_that_would_share_a_node_fail(tmp_path):
    # a bus bit and a flattened name both become plain SPICE nodes
    from vexarc.sta.netlist import GateNetlist, Instance
    from vexarc.sta.paths import node_names
    netlist = GateNetlist("bits", ["a[0]", "u.b"], ["y"], [Instance("_1_", "sg13g2_nand2_1",
                                                                   {"A": "a[0]", "B": "u.b", "Y": "y"})])
    assert node_names(netlist) == {"a[0]": "na_0_", "u.b": "nu_b", "y": "ny"}
    netlist.instances[0].pins["B"] = "a_0_"
    netlist.inputs[1] = "a_0_"
    with pytest.raises(NetlistError, match="nets a\\[0\\], a_0_ would share the SPICE node na_0_"):
        node_names(netlist)


@pytest.mark.parametrize("above, fails", [(1.9, False), (2.1, True)])
def test_sdf_round_trip_cut_window(report, above, fails):
    # a path listed only before, just inside or just past twice the tolerance above the cut
    again = [twin(report, "a"), twin(report, "c")]
    slower = twin(report, "b")
    slower.arrival += above * ROUND_TRIP
    listed = [slower, report]
    if fails:
        with pytest.raises(ToolError, match="listed only before"):
            same_arrivals({"carry_rise": listed}, {"carry_rise": again}, 2)
    else:
        same_arrivals({"carry_rise": listed}, {"carry_rise": again}, 2)


# ------------------------------------------------------------------------------
# Cells left out of the mapping at one corner
# ------------------------------------------------------------------------------
def test_mapping_without_a_listed_cell(tmp_path):
    netlist, _ = map_design(SAMPLE, CASES / "adder2.v", "adder2", tmp_path / "with")
    assert "sg13g2_nor2b_1" in netlist.read_text()
    netlist, _ = map_design(SAMPLE, CASES / "adder2.v", "adder2", tmp_path / "without", ("sg13g2_nor2b_1",))
    assert "sg13g2_nor2b_1" not in netlist.read_text() and "sg13g2_nand2_1" in netlist.read_text()
    with pytest.raises(ToolError, match="holds no sg13g2_nor2_1"):
        map_design(SAMPLE, CASES / "adder2.v", "adder2", tmp_path / "unknown", ("sg13g2_nor2_1",))
    with pytest.raises(ToolError, match="lacks a two-input AND, NAND, OR or NOR cell"):
        map_design(SAMPLE, CASES / "adder2.v", "adder2", tmp_path / "none", ("sg13g2_nor2b_1", "sg13g2_nand2_1"))


@pytest.mark.parametrize("rows, corner, cells, problem", [
    ("project:left_out:paths/sg13g2_nor2b_1/slow_1p08V_125C  +14.2% at its output\n", "slow_1p08V_125C",
     {"sg13g2_nor2b_1": "+14.2% at its output"}, ""),
    ("project:left_out:paths/sg13g2_nor2b_1/slow_1p08V_125C  +14.2% at its output\n", "typ_1p20V_25C", {}, ""),
    ("project:left_out:paths/sg13g2_nor2b_1  no corner\n", "typ_1p20V_25C", {}, "must name its corner"),
    ("project:left_out:paths/sg13g2_nor2_1/typ_1p20V_25C  not in the library\n", "typ_1p20V_25C", {},
     "holds no such cell"),
    ("project:left_out:paths/sg13g2_xnor2_1/typ_1p20V_25C  another configuration's cell\n", "typ_1p20V_25C", {},
     ""),
])
def test_paths_rows_by_corner(tmp_path, rows, corner, cells, problem):
    from types import SimpleNamespace
    from vexarc.cli import paths_left_out
    pending = tmp_path / "pending"
    pending.write_text(rows)
    config = SimpleNamespace(pending=pending, cells=["sg13g2_inv_1", "sg13g2_nor2b_1", "sg13g2_nor2_1"])
    found, trouble = paths_left_out(config, SimpleNamespace(name=corner), SAMPLE)
    assert found == cells and (problem in trouble if problem else not trouble)


def test_released_library_leaves_out_a_paths_row_of_its_corner(tmp_path):
    from types import SimpleNamespace
    from vexarc.cli import pending_left_out
    pending = tmp_path / "pending"
    pending.write_text("project:left_out:paths/sg13g2_nor2b_1/slow_1p08V_125C  +14.2% at its output\n")
    config = SimpleNamespace(pending=pending)
    for corner, kept in (("slow_1p08V_125C", ["sg13g2_inv_1"]), ("typ_1p20V_25C", ["sg13g2_inv_1", "sg13g2_nor2b_1"])):
        written, left_out = {"sg13g2_inv_1": 1, "sg13g2_nor2b_1": 2}, []
        assert pending_left_out(config, "run", written, left_out, SimpleNamespace(name=corner))
        assert sorted(written) == kept
        assert bool(left_out) is (corner == "slow_1p08V_125C")


def test_node_crossing_before_its_predecessor_is_a_hazard():
    from vexarc.sta.paths import hazard_text, out_of_order
    points = [{"pin": "_1_/Y", "arrival": 100e-12, "transition": 40e-12},
              {"pin": "_2_/Y", "arrival": 150e-12, "transition": 60e-12},
              {"pin": "_3_/Y", "arrival": 85e-12, "transition": 50e-12}]
    [found] = out_of_order(points)
    assert hazard_text(found) == "_3_/Y crosses before _2_/Y begins its edge"
    # just inside: the arrival equals the predecessor's arrival less its transition
    points[2]["arrival"] = 90e-12
    assert out_of_order(points) == []
    points[2]["arrival"] = 89.9e-12
    assert len(out_of_order(points)) == 1
    assert out_of_order([]) == [] and out_of_order(points[:1]) == []
