# ==============================================================================
# test_gate_netlist.py  Bused gate-level netlists and the multiplier
# ==============================================================================
import re
from collections import Counter
from pathlib import Path

import pytest

from vexarc.sta.netlist import NetlistError, read_netlist, simulate
from vexarc.sta.tools import ToolError, library_logic, map_design, time_design

ROOT        = Path(__file__).resolve().parent.parent
CASES       = Path(__file__).parent / "cases"
SAMPLE      = ROOT / "liberty" / "checked" / "vexarc_typ_1p20V_25C.lib"
WITH_MUX2   = ROOT / "tests" / "cases" / "sample_typ_with_mux2.lib"     # the sample of 20d8366, with the mux
TIME        = {"1ps": 1e-12, "1ns": 1e-9}
CAPACITANCE = {"ff": 1e-15, "pf": 1e-12}
WORST_RISE  = "-unconstrained -group_path_count 5 -endpoint_path_count 5 -rise_to [all_outputs]"


@pytest.fixture(scope="module")
def logic():
    return library_logic(WITH_MUX2)


def netlist_file(folder: Path, text: str) -> Path:
    path = folder / "netlist.v"
    path.write_text(text)
    return path


def library_scales(path: Path) -> tuple:
    text = path.read_text()
    time = re.search(r'time_unit\s*:\s*"(\w+)"', text)[1]
    capacitance = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)[1]
    return TIME[time.lower()], CAPACITANCE[capacitance.lower()]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_bus_netlist_read_by_hand(logic):
    bus = read_netlist(CASES / "gate_bus.v")
    assert (bus.top, bus.inputs, bus.outputs) == ("bus", ["a[2]", "a[1]", "a[0]", "s[0]", "s[1]"], ["y[1]", "y[0]"])
    # the input takes over the escaped wire, and the concatenation names both drivers
    assert [instance.pins for instance in bus.instances] == [
        {"A": "a[2]", "B": "a[1]", "Y": "y[1]"},
        {"A": "a[0]", "Y": "_1_"},
        {"A0": "_1_", "A1": "const1", "S": "s[1]", "X": "y[0]"}]
    assert bus.constants == {"const1": 1}
    nets = simulate(bus, logic, {"a[2]": 1, "a[1]": 1, "a[0]": 0, "s[0]": 0, "s[1]": 0})
    assert (nets["y[1]"], nets["y[0]"]) == (0, 1)
    nets = simulate(bus, logic, {"a[2]": 0, "a[1]": 1, "a[0]": 1, "s[0]": 1, "s[1]": 0})
    assert (nets["y[1]"], nets["y[0]"]) == (1, 0)


FORMS = """module forms(a, y, z, u, v);
  input [2:0] a;
  output [3:0] y;
  output [0:3] z;
  output [1:0] u, v;
  wire [2:0] x;
  sg13g2_inv_1 _0_ (.A(a[0]), .Y(x[0]));
  sg13g2_inv_1 _1_ (.A(a[1]), .Y(x[1]));
  sg13g2_inv_1 _2_ (.A(a[2]), .Y(x[2]));
  assign y[3:1] = x[2:0];
  assign y[0] = 1'h0;
  assign z = 4'b0101;
  assign u = 2'h3;
  assign v = { 1'b0, 1'h1 };
endmodule
"""


def test_assignment_forms(tmp_path):
    forms = read_netlist(netlist_file(tmp_path, FORMS))
    assert forms.outputs == ["y[3]", "y[2]", "y[1]", "y[0]", "z[0]", "z[1]", "z[2]", "z[3]",
                             "u[1]", "u[0]", "v[1]", "v[0]"]
    assert [instance.pins["Y"] for instance in forms.instances] == ["y[1]", "y[2]", "y[3]"]
    assert forms.constants == {"y[0]": 0, "z[0]": 0, "z[1]": 1, "z[2]": 0, "z[3]": 1,
                               "u[1]": 1, "u[0]": 1, "v[1]": 0, "v[0]": 1}


MODULE = "module m(a, y);\n  input [1:0] a;\n  output y;\n{body}\nendmodule\n"
CELL   = "  sg13g2_nand2_1 _0_ (.A(a[1]), .B(a[0]), .Y(y));"


@pytest.mark.parametrize("body, message", [
    ("  sg13g2_inv_1 u .A(a[0]);", "statement not understood: 'sg13g2_inv_1 u .A(a[0])'"),
    ("  sg13g2_inv_1 u (.A(a[0]), .Y(y);", "unbalanced parenthesis: 'sg13g2_inv_1 u (.A(a[0]), .Y(y)'"),
    ("  inout [1:0] b;", "inout declarations and statements are not supported: 'inout [1:0] b'"),
    ("  logic b;", "statement not understood: 'logic b'"),
    ("  wire [1 0] b;", "range not understood: 'wire [1 0] b'"),
    ("  wire @b;", "'@' not understood: 'wire @b;'"),
    (CELL + "\n  assign y = a[2];", r"a\[2:2\] is outside \[1:0\]: 'assign y = a\[2\]'"),
    (CELL + "\n  assign b = 1'hx;", "constant 1'hx holds x or z bits: \"assign b = 1'hx\""),
    (CELL + "\n  sg13g2_inv_1 _1_ (.A(a), .Y(b));", "_1_: pin A is connected to 2 bits"),
    (CELL + "\n  assign y = a[0];", r"assign y = a\[0\] joins two ports"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    with pytest.raises(NetlistError, match=message if "\\" in message else re.escape(message)):
        read_netlist(netlist_file(tmp_path, MODULE.format(body=body)))


def test_statement_without_semicolon_fails(tmp_path):
    with pytest.raises(NetlistError, match="statement has no closing semicolon: 'module m"):
        read_netlist(netlist_file(tmp_path, "module m(a, y)\n"))


def test_second_module_fails(tmp_path):
    text = MODULE.format(body=CELL)
    with pytest.raises(NetlistError, match="m is followed by a second module"):
        read_netlist(netlist_file(tmp_path, text + text.replace("module m", "module n")))


def test_netlist_without_output_fails(tmp_path):
    # the missing output is named before the missing cells
    for body in ("", "  sg13g2_inv_1 _0_ (.A(a), .Y(b));"):
        text = f"module m(a);\n  input a;\n  wire b;\n{body}\nendmodule\n"
        with pytest.raises(NetlistError, match="m has no output port"):
            read_netlist(netlist_file(tmp_path, text))


def test_escaped_name_like_a_bit_fails(tmp_path):
    # \u_row[1] is one scalar in Verilog, and would read here as a bit of u_row
    body = "  wire \\u_row[1] ;\n" + CELL
    with pytest.raises(NetlistError, match=re.escape("escaped name \\u_row[1] reads as a bit of a bus")):
        read_netlist(netlist_file(tmp_path, MODULE.format(body=body)))


def test_escaped_name_of_a_generate_block_reads(tmp_path):
    # generate blocks leave names such as \u_row[1].sum, which no bus bit can share
    body = ("  wire \\u_row[1].sum ;\n" + CELL.replace("(y)", "(\\u_row[1].sum )", 1) +
            "\n  sg13g2_inv_1 _1_ (.A(\\u_row[1].sum ), .Y(y));")
    netlist = read_netlist(netlist_file(tmp_path, MODULE.format(body=body)))
    assert netlist.instance("_0_").pins["Y"] == "u_row[1].sum" and netlist.instance("_1_").pins == {
        "A": "u_row[1].sum", "Y": "y"}


@pytest.mark.parametrize("assign", ["assign x[3:1] = a[1:0];", "assign x[3:1] = { a, y, a[0] };"])
def test_assignment_widths_differ_fails(tmp_path, assign):
    body = f"  wire [3:0] x;\n{CELL}\n  {assign}"
    with pytest.raises(NetlistError, match=r"assignment sets 3 bits from [24]: 'assign x\[3:1\]"):
        read_netlist(netlist_file(tmp_path, MODULE.format(body=body)))


# ------------------------------------------------------------------------------
# Multiplier mapped, simulated and timed
# ------------------------------------------------------------------------------
def test_missing_top_fails_before_yosys(tmp_path):
    with pytest.raises(ToolError, match="defines no module mult8"):
        map_design(SAMPLE, CASES / "mult4.v", "mult8", tmp_path)
    assert not (tmp_path / "map.ys").exists()


def test_multiplier_maps_multiplies_and_times(tmp_path):
    mapped, logic = map_design(SAMPLE, CASES / "mult4.v", "mult4", tmp_path)
    multiplier = read_netlist(mapped)
    counts = Counter(instance.cell for instance in multiplier.instances)
    assert sum(counts.values()) >= 100 and set(counts) <= set(logic)
    assert multiplier.inputs == [f"{port}[{bit}]" for port in "ab" for bit in (3, 2, 1, 0)]
    assert multiplier.outputs == [f"p[{bit}]" for bit in range(7, -1, -1)]

    # every operand pair
    for a in range(16):
        for b in range(16):
            values = {f"{port}[{bit}]": (operand >> bit) & 1 for port, operand in (("a", a), ("b", b))
                      for bit in range(4)}
            nets = simulate(multiplier, logic, values)
            assert sum(nets[f"p[{bit}]"] << bit for bit in range(8)) == a * b, (a, b)

    # OpenSTA pin names are the netlist's bits
    time_scale, capacitance_scale = library_scales(SAMPLE)
    timed = time_design(SAMPLE, mapped, "mult4", 96.6e-12, 5e-15, {"worst_rise": WORST_RISE}, tmp_path,
                        time_scale, capacitance_scale)
    paths = timed["worst_rise"]
    assert len(paths) == 5
    for path in paths:
        assert path.launch.pin in multiplier.inputs and path.end.pin in multiplier.outputs
        assert path.end.edge == "rise" and path.arrival > 0
        for instance, pin, output in path.stages:
            assert {pin, output} <= set(multiplier.instance(instance).pins)
    assert [path.arrival for path in paths] == sorted((path.arrival for path in paths), reverse=True)
