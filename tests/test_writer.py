# ==============================================================================
# test_writer.py  Liberty writer read back and loaded in OpenSTA
# ==============================================================================
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from vexarc.characterise.flow import CellResult
from vexarc.characterise.nominal import KINDS, Grid, TimingGroup
from vexarc.liberty.writer import library_text, write_library
from vexarc.logic.arcs import CellLogic
from vexarc.measure.interpolate import bilinear

STA    = "/usr/local/bin/sta"
CELL   = "sg13g2_nand2_1"
SLEWS  = [20e-12, 150e-12, 1.2e-9]
LOADS  = [1e-15, 30e-15, 250e-15]
RISE_C = 2.9e-15
FALL_C = 2.7e-15
RECORD = {"command": "vexarc characterise config/x.toml", "configuration": "x",
          "commit": "no-commit", "started": "test run"}

# (pin, when), one timing group each
GROUPS = [("A", ""), ("B", ""), ("B", "A")]


# ------------------------------------------------------------------------------
# Fake result
# ------------------------------------------------------------------------------
def table(offset: float) -> np.ndarray:
    # every entry differs, and the table is not a plane
    slew, load = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return offset + 0.4 * slew + 2.5e3 * load + 1e12 * slew * load


def fake_result() -> CellResult:
    logic = CellLogic(CELL, ["A", "B"], ["Y"], {"Y": "!(A&B)"}, [])
    groups = []
    for number, (pin, when) in enumerate(GROUPS):
        tables = {kind: table(10e-12 * (number + 1) + 1e-12 * k) for k, kind in enumerate(KINDS)}
        label = f"{CELL} {pin}->Y" + (f" when {when}" if when else "")
        groups.append(TimingGroup(pin, "Y", "negative_unate", when, tables, SLEWS, LOADS, label))
    capacitance = {pin: {"rise": RISE_C, "fall": FALL_C} for pin in logic.inputs}
    return CellResult(CELL, logic, 7.2576, Grid(SLEWS, LOADS), groups, capacitance, 0, [], [])


@pytest.fixture(scope="module")
def written(header, typical):
    result = fake_result()
    text = library_text("vexarc_test", header, typical, {CELL: result}, RECORD, [])
    return result, text


@pytest.fixture(scope="module")
def cell(written):
    _, text = written
    [cell] = parse_liberty(text).get_groups("cell")
    return cell


# ------------------------------------------------------------------------------
# Read back
# ------------------------------------------------------------------------------
def test_power_pins(written, cell):
    library = parse_liberty(written[1])
    assert sorted(library.get_attributes("voltage_map")) == [["VDD", 1.2], ["VSS", 0]]
    kinds = {group.args[0]: group["pg_type"] for group in cell.get_groups("pg_pin")}
    assert kinds == {"VDD": "primary_power", "VSS": "primary_ground"}
    for pin in cell.get_groups("pin"):
        assert pin["related_power_pin"] == "VDD"
        assert pin["related_ground_pin"] == "VSS"


def test_pins_in_library_units(cell):
    pins = {group.args[0]: group for group in cell.get_groups("pin")}
    assert pins["Y"]["function"].value == "!(A&B)"
    for name in ("A", "B"):
        assert pins[name]["rise_capacitance"] == pytest.approx(RISE_C / 1e-12, rel=1e-5)
        assert pins[name]["fall_capacitance"] == pytest.approx(FALL_C / 1e-12, rel=1e-5)
        assert pins[name]["capacitance"] == pytest.approx(0.5 * (RISE_C + FALL_C) / 1e-12, rel=1e-5)


def test_tables_off_grid(written, cell):
    result, _ = written
    [output] = [group for group in cell.get_groups("pin") if group.args[0] == "Y"]
    timings = output.get_groups("timing")
    assert len(timings) == len(GROUPS)
    slew, load = 0.4, 0.12                     # ns, pF
    for timing, group in zip(timings, result.groups):
        assert timing["related_pin"].value == group.pin
        if group.when:
            assert timing["when"].value == group.when
            assert timing["sdf_cond"].value == "A == 1'b1"
        else:
            assert timing["when"] is None and timing["sdf_cond"] is None
        for kind in KINDS:
            [lookup] = timing.get_groups(kind)
            index_1 = lookup.get_array("index_1")[0]
            index_2 = lookup.get_array("index_2")[0]
            read = bilinear(index_1, index_2, lookup.get_array("values"), slew, load)
            expected = bilinear(SLEWS, LOADS, group.tables[kind], slew * 1e-9, load * 1e-12) / 1e-9
            assert read == pytest.approx(expected, rel=1e-5)


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------
def test_opensta_reads_library(written, header, typical, tmp_path):
    result, _ = written
    path = write_library(tmp_path / "vexarc_test.lib", "vexarc_test", header, typical,
                         {CELL: result}, RECORD, [])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"read [get_name [get_libs vexarc_test]]\"\n")
    run = subprocess.run([STA, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "read vexarc_test" in output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output


# ------------------------------------------------------------------------------
# Depth derates
# ------------------------------------------------------------------------------
def derated_result() -> CellResult:
    result = fake_result()
    result.derates = {("rise", "early"): [0.91 + 0.01 * depth for depth in range(8)],
                      ("rise", "late"): [1.20 - 0.01 * depth for depth in range(8)],
                      ("fall", "early"): [0.81 + 0.01 * depth for depth in range(8)],
                      ("fall", "late"): [1.40 - 0.02 * depth for depth in range(8)]}
    return result


def test_derates_read_back_from_the_written_liberty(header, typical, tmp_path):
    from vexarc.liberty.reader import read_derates
    result = derated_result()
    path = write_library(tmp_path / "vexarc_test.lib", "vexarc_test", header, typical, {CELL: result}, RECORD, [],
                         derate_source="a test table")
    found = read_derates(path)[CELL]
    for key, values in result.derates.items():
        assert found[key] == pytest.approx(values, abs=5e-7)
    assert "AOCV depth derates: a test table." in path.read_text()


def test_opensta_reads_derate_groups_without_warning(header, typical, tmp_path):
    path = write_library(tmp_path / "vexarc_test.lib", "vexarc_test", header, typical, {CELL: derated_result()},
                         RECORD, [])
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"read [get_name [get_libs vexarc_test]]\"\n")
    run = subprocess.run([STA, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "read vexarc_test" in output, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output


def test_short_derate_table_is_not_written(header, typical):
    result = derated_result()
    result.derates["fall", "late"] = result.derates["fall", "late"][:7]
    with pytest.raises(ValueError, match="no fall late derates at 8 depths"):
        library_text("vexarc_test", header, typical, {CELL: result}, RECORD, [])


# ------------------------------------------------------------------------------
# Capacitance ranges
# ------------------------------------------------------------------------------
def test_range_written_per_edge_and_read_back(header, typical, tmp_path):
    from vexarc.liberty.reader import read_written
    result = fake_result()
    result.capacitance["B"] = {"rise": 3.1e-15, "fall": FALL_C}
    result.ranges = {"B": {"rise": (2.8e-15, 3.1e-15)}}
    path = write_library(tmp_path / "ranged.lib", "vexarc_test", header, typical, {CELL: result}, RECORD, [])
    assert "rise_capacitance_range (0.0028, 0.0031);" in path.read_text()
    assert "fall_capacitance_range" not in path.read_text()
    capacitances, _ = read_written(path, header)
    assert capacitances[CELL]["B"]["rise_range"] == (pytest.approx(2.8e-15), pytest.approx(3.1e-15))
    assert "rise_range" not in capacitances[CELL]["A"]
    # OpenSTA reads the range without a word
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs done\n")
    run = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.strip().splitlines()[-1] == "done", run.stdout + run.stderr
    assert "warning" not in (run.stdout + run.stderr).lower()
