# ==============================================================================
# test_logic.py  Functions, switch-level tables and arc tests
# ==============================================================================

import json
import os
import re
from pathlib import Path

import pytest

from vexarc.logic import boolean
from vexarc.logic.arcs import CellLogic, analyse, when_text
from vexarc.logic.function import FunctionError, minimal_sop, output_functions, parity_form
from vexarc.logic.switch import SwitchError, truth_tables
from vexarc.netlist.reader import Device, Subckt, read_cell

KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SPICE   = KIT / "spice/sg13g2_stdcell.spice"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

FIRST_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nand4_1", "sg13g2_buf_8"]
MORE_CELLS  = ["sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_a221oi_1", "sg13g2_nor3_2"]

SENSES = {
    "sg13g2_inv_1":   "negative_unate",
    "sg13g2_nand2_1": "negative_unate",
    "sg13g2_nand4_1": "negative_unate",
    "sg13g2_buf_8":   "positive_unate",
}


def kit_function(cell: str, pin: str) -> str:
    text = LIBERTY.read_text()
    start = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", text)
    assert start, f"{cell} not in {LIBERTY}"
    end = re.compile(r"\n  cell\s*\(").search(text, start.end())
    block = text[start.end():end.start() if end else len(text)]
    pin_start = re.search(rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)", block)
    assert pin_start, f"{cell} has no pin {pin}"
    function = re.compile(r'function\s*:\s*"([^"]*)"').search(block, pin_start.end())
    assert function, f"{cell} pin {pin} has no function"
    return function.group(1)


class _Analysed(dict):
    def __missing__(self, cell):
        self[cell] = analyse(read_cell(SPICE, cell))
        return self[cell]


@pytest.fixture(scope="module")
def logic():
    return _Analysed()


# ------------------------------------------------------------------------------
# Functions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", FIRST_CELLS + MORE_CELLS)
def test_function_matches_kit(cell, logic):
    result = logic[cell]
    assert result.outputs
    for output, function in result.functions.items():
        assert set(boolean.pins(function)) <= set(result.inputs), function
        expected = kit_function(cell, output)
        assert boolean.truth_table(function, result.inputs) == boolean.truth_table(expected, result.inputs)


def test_function_strings(logic):
    assert logic["sg13g2_inv_1"].functions == {"Y": "!A"}
    assert logic["sg13g2_nand4_1"].functions == {"Y": "!(A&B&C&D)"}
    assert logic["sg13g2_buf_8"].functions == {"X": "A"}
    assert logic["sg13g2_xnor2_1"].functions == {"Y": "!(A^B)"}
    assert logic["sg13g2_mux2_1"].functions == {"X": "(A0&!S)|(A1&S)"}
    assert logic["sg13g2_nor3_2"].functions == {"Y": "!(A|B|C)"}


@pytest.mark.parametrize("table, expected", [
    ((0, 1, 1, 0), "(A^B)"),
    ((1, 0, 0, 1), "!(A^B)"),
    ((0, 1, 1, 0, 0, 1, 1, 0), "(B^C)"),            # A is not in the support
    ((0, 1, 1, 1), None),                          # OR, not parity
    ((0, 0, 1, 1), None),                          # one pin only
])
def test_parity_form(table, expected):
    pins = ["A", "B", "C"][:len(table).bit_length() - 1]
    assert parity_form(table, pins) == expected


def test_switch_table_matches_function(logic):
    subckt = read_cell(SPICE, "sg13g2_a221oi_1")
    table = truth_tables(subckt)["Y"]
    assert table == boolean.truth_table(logic["sg13g2_a221oi_1"].functions["Y"], subckt.inputs())


def test_minimal_sum_of_products():
    assert minimal_sop((0, 1, 1, 0), ["A", "B"]) == "(!A&B)|(A&!B)"
    assert minimal_sop((0, 0, 0, 0), ["A", "B"]) == "0"
    assert minimal_sop((1, 1, 0, 0), ["A", "B"]) == "!A"


def test_switch_conflict_and_float():
    short = Subckt("short", ["Y", "A", "B", "VDD", "VSS"], [
        Device("MN0", "sg13_lv_nmos", "n", "Y", "A", "VSS", "VSS", {}),
        Device("MP0", "sg13_lv_pmos", "p", "Y", "B", "VDD", "VDD", {}),
    ])
    with pytest.raises(SwitchError, match="VDD and VSS both conduct"):
        truth_tables(short)

    open_drain = Subckt("open_drain", ["Y", "A", "VDD", "VSS"], [
        Device("MN0", "sg13_lv_nmos", "n", "Y", "A", "VSS", "VSS", {}),
    ])
    assert truth_tables(open_drain)["Y"] == ("Z", 0)
    with pytest.raises(FunctionError, match="floats"):
        output_functions(open_drain)


# ------------------------------------------------------------------------------
# Arcs and stack positions
# ------------------------------------------------------------------------------

def test_nand4_positions(logic):
    arcs = {arc.pin: arc for arc in logic["sg13g2_nand4_1"].arcs}
    assert arcs["A"].classes[0].positions == [{"ccc": "Y", "rise": 1, "fall": 1}]
    assert arcs["D"].classes[0].positions == [{"ccc": "Y", "rise": 1, "fall": 4}]
    assert [arc.classes[0].positions[0]["fall"] for arc in arcs.values()] == [1, 2, 3, 4]
    assert len(arcs["D"].classes) == 1
    assert arcs["D"].classes[0].members == [{"A": 1, "B": 1, "C": 1}]


@pytest.mark.parametrize("cell", FIRST_CELLS)
def test_one_class_per_pin(cell, logic):
    result = logic[cell]
    assert [arc.pin for arc in result.arcs] == result.inputs
    for arc in result.arcs:
        assert arc.sense == SENSES[cell]
        assert len(arc.classes) == 1 and arc.classes[0].when == ""


def test_buffer_passes_two_components(logic):
    positions = logic["sg13g2_buf_8"].arcs[0].classes[0].positions
    assert [position["ccc"] for position in positions] == ["net1", "X"]


def test_xnor_classes(logic):
    arc = logic["sg13g2_xnor2_1"].arc("A", "Y")
    assert arc.sense == "non_unate"
    assert {item.sense: item.when for item in arc.classes} == {"negative_unate": "!B", "positive_unate": "B"}


def test_a221oi_assignments(logic):
    # A1 needs A2=1 and C1=0 with B1&B2 false (3 ways); C1 needs both ANDs false (9 ways)
    counts = {arc.pin: sum(len(item.members) for item in arc.classes) for arc in logic["sg13g2_a221oi_1"].arcs}
    assert counts == {"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}
    for arc in logic["sg13g2_a221oi_1"].arcs:
        assert arc.sense == "negative_unate" and len(arc.classes) == 1


def test_mux_select_classes(logic):
    arc = logic["sg13g2_mux2_1"].arc("S", "X")
    assert arc.sense == "non_unate"
    assert {item.sense: item.when for item in arc.classes} == {"positive_unate": "!A0&A1",
                                                               "negative_unate": "A0&!A1"}
    for pin in ("A0", "A1"):
        data = logic["sg13g2_mux2_1"].arc(pin, "X")
        assert data.sense == "positive_unate" and len(data.classes) == 1 and len(data.classes[0].members) == 2


def test_xnor_b_classes(logic):
    arc = logic["sg13g2_xnor2_1"].arc("B", "Y")
    assert {item.sense: item.when for item in arc.classes} == {"negative_unate": "!A", "positive_unate": "A"}


def test_when_text_is_exact():
    sides = ["A", "B", "C"]
    members = [{"A": 1, "B": 0, "C": 0}, {"A": 1, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 1}]
    text = when_text(members, sides)
    assert text == "(!A&B&C)|(A&!B)"
    chosen = [index for index, value in enumerate(boolean.truth_table(text, sides)) if value]
    assert chosen == [0b011, 0b100, 0b101]


def test_json_round_trip(logic):
    for cell in FIRST_CELLS + MORE_CELLS:
        result = logic[cell]
        assert CellLogic.from_json(json.loads(json.dumps(result.to_json()))) == result


# ------------------------------------------------------------------------------
# Liberty Boolean syntax
# ------------------------------------------------------------------------------

def test_boolean_forms_agree():
    pins = ["A", "B"]
    expected = (1, 1, 1, 0)
    for form in ["!(A*B)", "!(A&B)", "!A+!B", "(A*B)'", "A'|B'"]:
        assert boolean.truth_table(form, pins) == expected, form
    assert boolean.evaluate("A^B&C", {"A": 1, "B": 0, "C": 1}) == 1
    assert boolean.evaluate("1&!0", {}) == 1


@pytest.mark.parametrize("garbled", ["A&&B", "!(A|B", "A B", "A+", "A#B", ""])
def test_boolean_garbled(garbled):
    with pytest.raises(boolean.BooleanError):
        boolean.truth_table(garbled, ["A", "B"])


def test_boolean_unknown_pin():
    with pytest.raises(boolean.BooleanError, match="C"):
        boolean.truth_table("A&C", ["A", "B"])


# ------------------------------------------------------------------------------
# Many assignments at once, and SDF conditions
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("expr", ["!(A&B)", "(A0&!S)|(A1&S)", "A^B'", "!(A&B&C&D)", "1", "0&A"])
def test_bit_vectors_match_one_assignment_at_a_time(expr):
    names = sorted(set(boolean.pins(expr)) | {"A"})
    size = 1 << len(names)
    vectors = {name: sum(1 << k for k in range(size) if (k >> (len(names) - 1 - place)) & 1)
               for place, name in enumerate(names)}
    found = boolean.evaluate_bits(expr, vectors, (1 << size) - 1)
    for k in range(size):
        values = {name: (k >> (len(names) - 1 - place)) & 1 for place, name in enumerate(names)}
        assert (found >> k) & 1 == boolean.evaluate(expr, values)


def test_bit_vectors_need_every_pin():
    with pytest.raises(boolean.BooleanError, match="no value given for pin B"):
        boolean.evaluate_bits("A&B", {"A": 1}, 1)


@pytest.mark.parametrize("when, condition", [
    ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1"),
    ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
    ("!A|B&C", "A == 1'b0 || (B == 1'b1 && C == 1'b1)"),
    ("(A|B)&!C", "(A == 1'b1 || B == 1'b1) && C == 1'b0"),
    ("!(A&B)", "!(A == 1'b1 && B == 1'b1)"),
])
def test_sdf_condition(when, condition):
    assert boolean.sdf_condition(when) == condition


def test_sdf_condition_of_a_garbled_when():
    with pytest.raises(boolean.BooleanError, match="cannot parse"):
        boolean.sdf_condition("A&&")
