# ==============================================================================
# test_reader.py  Written Liberty read back for the fan-out check
# ==============================================================================
from pathlib import Path

import pytest

from vexarc.liberty.reader import LibertyError, pin_capacitances, read_written

CASES = Path(__file__).parent / "cases"
PS    = 1e-12
FF    = 1e-15


def test_inverter_by_hand(header):
    capacitances, arcs = read_written(CASES / "reader_inverter.lib", header)
    # rise_capacitance 0.00278486 pF, fall_capacitance 0.00267752 pF
    assert capacitances == {"sg13g2_inv_1": {"A": {"rise": pytest.approx(2.78486 * FF, rel=1e-9),
                                                   "fall": pytest.approx(2.67752 * FF, rel=1e-9)}}}
    tables = arcs[("sg13g2_inv_1", "A", "Y")]
    assert len(tables.slews) == 13 and len(tables.loads) == 12
    assert tables.slews[0] == pytest.approx(18.6 * PS) and tables.loads[-1] == pytest.approx(300 * FF)
    # first entry of the first table (cell_rise) is 0.0194179 ns; cell_rise and cell_fall differ
    assert tables.tables["cell_rise"][0, 0] == pytest.approx(19.4179 * PS)
    assert tables.tables["cell_fall"][0, 0] != pytest.approx(tables.tables["cell_rise"][0, 0], rel=1e-3)


def test_missing_library_fails(header, tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        read_written(tmp_path / "vexarc.lib", header)


def test_garbled_library_fails(header):
    with pytest.raises(LibertyError, match="could not be read"):
        read_written(CASES / "reader_garbled.lib", header)


def test_missing_capacitance_fails(header):
    with pytest.raises(LibertyError, match="lacks rise or fall capacitance"):
        read_written(CASES / "reader_no_fall_capacitance.lib", header)


def test_ragged_table_fails(header):
    with pytest.raises(LibertyError, match="cell_rise values could not be read"):
        read_written(CASES / "reader_ragged_table.lib", header)


def test_table_off_its_index_fails(header, tmp_path):
    # every row one entry longer than index_2
    text = (CASES / "reader_inverter.lib").read_text()
    start = text.index("values", text.index("cell_rise"))
    end = text.index(");", start)
    block = text[start:end].replace('            "', '            "0.1, ')
    (tmp_path / "wide.lib").write_text(text[:start] + block + text[end:])
    with pytest.raises(LibertyError, match=r"cell_rise is \(13, 13\), its index 13x12"):
        read_written(tmp_path / "wide.lib", header)


def test_cell_missing_from_kit_fails(header):
    from liberty.parser import parse_liberty

    library = parse_liberty((CASES / "reader_inverter.lib").read_text())
    with pytest.raises(LibertyError, match="nokit.lib has no cell sg13g2_nand2_1"):
        pin_capacitances(library, header, ["sg13g2_inv_1", "sg13g2_nand2_1"], "nokit.lib")


# ------------------------------------------------------------------------------
# Capacitance ranges and conditional groups
# ------------------------------------------------------------------------------
def with_pin_lines(tmp_path, lines: str):
    text = (CASES / "reader_inverter.lib").read_text()
    anchor = text.index("fall_capacitance")
    anchor = text.index("\n", anchor) + 1
    (tmp_path / "ranged.lib").write_text(text[:anchor] + lines + text[anchor:])
    return tmp_path / "ranged.lib"


def test_range_read_per_edge(header, tmp_path):
    path = with_pin_lines(tmp_path, "      rise_capacitance_range (0.0025, 0.00278486);\n")
    capacitances, _ = read_written(path, header)
    pin = capacitances["sg13g2_inv_1"]["A"]
    assert pin["rise_range"] == (pytest.approx(2.5 * FF), pytest.approx(2.78486 * FF))
    assert "fall_range" not in pin


@pytest.mark.parametrize("line, message", [
    ("      fall_capacitance_range (0.003, 0.002);\n", "is not a range"),
    ("      fall_capacitance_range (0.003);\n", "is not two numbers"),
    ('      fall_capacitance_range ("low", 0.003);\n', "is not two numbers"),
])
def test_garbled_range_fails(header, tmp_path, line, message):
    with pytest.raises(LibertyError, match=message):
        read_written(with_pin_lines(tmp_path, line), header)


def test_conditional_groups_kept_apart(header):
    library = Path(__file__).parent / "cases" / "sample_typ_with_mux2.lib"
    _, defaults = read_written(library, header)
    _, groups = read_written(library, header, when=True)
    assert ("sg13g2_mux2_1", "S", "X", "!A0&A1") in groups and ("sg13g2_mux2_1", "S", "X", "A0&!A1") in groups
    assert groups[("sg13g2_inv_1", "A", "Y", "")].tables["cell_rise"][0, 0] == \
        defaults[("sg13g2_inv_1", "A", "Y")].tables["cell_rise"][0, 0]
    assert ("sg13g2_mux2_1", "S", "X", "") in groups and ("sg13g2_mux2_1", "S", "X") in defaults
