# ==============================================================================
# test_coverage.py  Kit arc coverage against discovery and written Liberty
# ==============================================================================
import dataclasses
from pathlib import Path

import pytest

from vexarc.characterise.flow import CellResult
from vexarc.characterise.nominal import KINDS, Grid, PointStore, members, timing_groups
from vexarc.kit.paths import KitError
from vexarc.kit.reference import kit_arcs
from vexarc.liberty.coverage import (CoverageError, check_coverage, coverage, coverage_verdict,
                                     written_arcs)
from vexarc.liberty.writer import write_library
from vexarc.logic.arcs import CellLogic, analyse
from vexarc.report.pending import Row
from vexarc.netlist.reader import read_cell

TYPICAL = "typ_1p20V_25C"
CASES   = Path(__file__).parent / "cases"
WRITTEN = CASES / "coverage_written.lib"
NO_D    = CASES / "coverage_nand4_no_d.lib"
GARBLED = CASES / "coverage_garbled.lib"
PENDING = CASES / "coverage_pending"
CELLS   = ["sg13g2_nand4_1", "sg13g2_mux2_1", "sg13g2_a221oi_1"]


@pytest.fixture(scope="session")
def kit_library(kit_files, typical):
    return kit_files.liberty(typical.reference)


@pytest.fixture(scope="session")
def kit(kit_library):
    return kit_arcs(kit_library, CELLS)


@pytest.fixture(scope="session")
def logic(kit_files):
    return {cell: analyse(read_cell(kit_files.spice_netlist, cell)) for cell in CELLS}


def copied(logic: CellLogic) -> CellLogic:
    return CellLogic.from_json(logic.to_json())


# ------------------------------------------------------------------------------
# Kit and written arcs
# ------------------------------------------------------------------------------

def test_kit_arcs(kit):
    a1 = [(arc.sense, arc.when) for arc in kit["sg13g2_a221oi_1"] if arc.pin == "A1"]
    assert a1 == [("negative_unate", "(A2 * B1 * !B2 * !C1)"),
                  ("negative_unate", "(A2 * !B1 * B2 * !C1)"),
                  ("negative_unate", "(A2 * !B1 * !B2 * !C1)"),
                  ("negative_unate", "")]
    select = {(arc.sense, arc.when) for arc in kit["sg13g2_mux2_1"] if arc.pin == "S"}
    assert select == {("positive_unate", "(!A0 * A1)"), ("negative_unate", "(A0 * !A1)"), ("non_unate", "")}


def test_kit_cell_missing(kit_library):
    with pytest.raises(KitError, match="sg13g2_nokit_1"):
        kit_arcs(kit_library, ["sg13g2_nand4_1", "sg13g2_nokit_1"])


def test_written_arcs():
    written = written_arcs(WRITTEN)
    assert sorted(written) == sorted(CELLS)
    select = [(arc.sense, arc.when) for arc in written["sg13g2_mux2_1"] if arc.pin == "S"]
    assert select == [("non_unate", ""), ("positive_unate", "!A0&A1"), ("negative_unate", "A0&!A1")]


@pytest.mark.parametrize("path", [CASES / "coverage_absent.lib", GARBLED])
def test_unreadable_liberty_raises(path, kit_library, logic):
    with pytest.raises(CoverageError, match="does not exist|could not be read"):
        written_arcs(path)
    with pytest.raises(CoverageError):
        check_coverage(kit_library, path, logic, PENDING, TYPICAL)


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def test_three_cells_covered(kit, logic):
    rows = coverage(kit, logic, written_arcs(WRITTEN))
    assert len(rows) == sum(len(arcs) for arcs in kit.values())
    assert all(row.complete and row.total > 0 for row in rows)
    lines, failed = coverage_verdict(rows, [], TYPICAL)
    assert not failed
    assert "sg13g2_mux2_1 S-X positive_unate when (!A0 * A1): 1 of 1" in lines
    assert "sg13g2_mux2_1 S-X non_unate: 2 of 2" in lines
    assert "sg13g2_a221oi_1 A1-Y negative_unate: 3 of 3" in lines
    assert "kit arcs not fully covered: 0" in lines


def test_missing_arc_fails(kit_library, logic):
    lines, failed = check_coverage(kit_library, NO_D, {"sg13g2_nand4_1": logic["sg13g2_nand4_1"]}, None, TYPICAL)
    assert failed
    short = [line for line in lines if line.startswith("  ")]
    assert short == ["  not covered: sg13g2_nand4_1 D-Y negative_unate: 0 of 1, missing A&B&C"]


def test_pending_arc_passes(kit_library, logic):
    lines, failed = check_coverage(kit_library, NO_D, {"sg13g2_nand4_1": logic["sg13g2_nand4_1"]}, PENDING, TYPICAL)
    assert not failed
    assert "  pending: sg13g2_nand4_1 D-Y negative_unate: 0 of 1, missing A&B&C" in lines
    assert "    pending line 2: not built yet: D to Y group left out of the test library" in lines


def test_stale_pending_row_reported(kit_library, logic):
    lines, failed = check_coverage(kit_library, WRITTEN, {"sg13g2_nand4_1": logic["sg13g2_nand4_1"]}, PENDING, TYPICAL)
    assert not failed
    [stale] = [line for line in lines if line.startswith("pending row project:coverage:sg13g2_nand4_1/D-Y")]
    assert "sg13g2_nand4_1 D-Y" in stale and "can be removed" in stale and f"at {TYPICAL}" in stale


def test_stale_whole_cell_row_reported(kit_library, logic, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("project:coverage:sg13g2_nand4_1/*   left out whole\n")
    lines, failed = check_coverage(kit_library, WRITTEN, {"sg13g2_nand4_1": logic["sg13g2_nand4_1"]}, pending, TYPICAL)
    assert not failed
    assert [line for line in lines if "project:coverage:sg13g2_nand4_1/*" in line and "can be removed" in line]


@pytest.mark.parametrize("key, corner, holds", [
    ("project:coverage:sg13g2_nand4_1/D-Y", "fast_1p32V_m40C", True),
    ("project:coverage:sg13g2_nand4_1/D-Y/fast_1p32V_m40C", "fast_1p32V_m40C", True),
    ("project:coverage:sg13g2_nand4_1/D-Y/fast_1p32V_m40C", "slow_1p08V_125C", False),
    ("project:coverage:sg13g2_nand4_1/D-Y/slow_1p08V_125C", "fast_1p32V_m40C", False),
    ("project:coverage:sg13g2_nand4_1/*/fast_1p32V_m40C", "fast_1p32V_m40C", True),
    ("project:coverage:sg13g2_nand4_1/*", "slow_1p08V_125C", True),
    ("project:coverage:sg13g2_nand2_1/*/fast_1p32V_m40C", "fast_1p32V_m40C", False),
])
def test_pending_row_of_one_corner(kit_library, logic, tmp_path, key, corner, holds):
    pending = tmp_path / "pending"
    pending.write_text(f"{key}   left out at one corner\n")
    lines, failed = check_coverage(kit_library, NO_D, {"sg13g2_nand4_1": logic["sg13g2_nand4_1"]}, pending, corner)
    assert failed is not holds
    assert ("  pending: sg13g2_nand4_1 D-Y negative_unate: 0 of 1, missing A&B&C" in lines) is holds


def test_rows_of_unchecked_cells_are_not_called_stale(kit, logic):
    rows = coverage({"sg13g2_nand4_1": kit["sg13g2_nand4_1"]}, {"sg13g2_nand4_1": logic["sg13g2_nand4_1"]},
                    written_arcs(WRITTEN))
    other = Row(7, "project:coverage:sg13g2_nor3_2/A-Y", "left out")
    lines, failed = coverage_verdict(rows, [other], TYPICAL)
    assert not failed
    assert not [line for line in lines if "can be removed" in line]


def test_dropped_assignment_fails(kit, logic):
    dropped = copied(logic["sg13g2_nand4_1"])
    dropped.arc("D", "Y").classes[0].members.remove({"A": 1, "B": 1, "C": 1})
    rows = coverage({"sg13g2_nand4_1": kit["sg13g2_nand4_1"]}, {"sg13g2_nand4_1": dropped},
                    written_arcs(WRITTEN))
    lines, failed = coverage_verdict(rows, [], TYPICAL)
    assert failed
    assert "sg13g2_nand4_1 D-Y negative_unate: 0 of 1" in lines
    assert [row.arc for row in rows if not row.complete] == ["sg13g2_nand4_1 D-Y"]


def test_dropped_arc_keeps_kit_total(kit, logic):
    dropped = copied(logic["sg13g2_mux2_1"])
    dropped.arcs = [arc for arc in dropped.arcs if arc.pin != "S"]
    rows = coverage({"sg13g2_mux2_1": kit["sg13g2_mux2_1"]}, {"sg13g2_mux2_1": dropped},
                    written_arcs(WRITTEN))
    assert {(row.when, row.covered, row.total) for row in rows if row.pin == "S"} == {
        ("(!A0 * A1)", 0, 1), ("(A0 * !A1)", 0, 1), ("", 0, 2)}


def test_wrong_sense_does_not_cover(kit, logic):
    written = written_arcs(WRITTEN)
    written["sg13g2_mux2_1"] = [dataclasses.replace(arc, sense="negative_unate") if arc.pin == "A0" else arc
                                for arc in written["sg13g2_mux2_1"]]
    rows = coverage({"sg13g2_mux2_1": kit["sg13g2_mux2_1"]}, logic, written)
    [a0] = [row for row in rows if row.pin == "A0"]
    assert (a0.covered, a0.total) == (0, 2)
    lines, failed = coverage_verdict(rows, [], TYPICAL)
    assert failed
    assert "sg13g2_mux2_1 A0-X positive_unate: 0 of 2" in lines


# ------------------------------------------------------------------------------
# Mission cells through the Liberty writer
# ------------------------------------------------------------------------------

MISSION = ["sg13g2_nand4_1", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nor3_2",
           "sg13g2_buf_8"]


def test_mission_cells_covered_by_writer(kit_files, kit_library, header, typical, tmp_path):
    slews, loads = [20e-12, 200e-12], [1e-15, 50e-15]
    results = {}
    for cell in MISSION:
        cell_logic = analyse(read_cell(kit_files.spice_netlist, cell))
        cell_members = members(cell_logic)
        store = PointStore()
        for number, member in enumerate(cell_members):
            for slew in slews:
                for load in loads:
                    store.add(member, slew, load, {kind: (10 + number) * 1e-12 for kind in KINDS})
        groups = timing_groups(cell_logic, cell_members, store, slews, loads)
        capacitance = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in cell_logic.inputs}
        results[cell] = CellResult(cell, cell_logic, 10.0, Grid(slews, loads), groups, capacitance, 0, [], [])
    record = {"command": "test", "configuration": "test", "commit": "no-commit", "started": "test run"}
    path = write_library(tmp_path / "mission.lib", "mission", header, typical, results, record, [])

    logic_by_cell = {cell: result.logic for cell, result in results.items()}
    lines, failed = check_coverage(kit_library, path, logic_by_cell, None, TYPICAL)
    assert not failed, "\n".join(lines)
    assert "kit arcs not fully covered: 0" in lines
    assert "sg13g2_a221oi_1 C1-Y negative_unate: 9 of 9" in lines
    assert "sg13g2_xnor2_1 B-Y positive_unate when A: 1 of 1" in lines
