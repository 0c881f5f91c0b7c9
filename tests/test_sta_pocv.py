# ==============================================================================
# test_sta_pocv.py  Sigma that OpenSTA applies from LVF tables
# ==============================================================================
import re
from pathlib import Path

import pytest

from vexarc.sta.pocv import KINDS, SENSES, _sections, applied_sigma, one_cell_netlist, parse_arc, parse_quantile
from vexarc.sta.tools import ToolError

CASES    = Path(__file__).parent / "cases"
LIBRARY  = CASES / "pocv_one_cell.lib"
NS, PF   = 1e-9, 1e-12
SLEW     = 1.5e-9           # last slew interval, 0.6408 to 2.5074 ns
LOAD     = 0.2e-12          # last load interval, 0.108 to 0.3 pF
RELATIVE = 1e-4

# corners of the last interval of each sigma table (ns), in the order
# (0.6408, 0.108), (0.6408, 0.3), (2.5074, 0.108), (2.5074, 0.3)
CORNERS = {
    ("cell_rise",       "early"): (0.0240, 0.0500, 0.0370, 0.0650),
    ("cell_rise",       "late"):  (0.0330, 0.0680, 0.0500, 0.0900),
    ("cell_fall",       "early"): (0.0280, 0.0570, 0.0420, 0.0760),
    ("cell_fall",       "late"):  (0.0380, 0.0790, 0.0580, 0.1050),
    ("rise_transition", "early"): (0.0190, 0.0410, 0.0280, 0.0540),
    ("rise_transition", "late"):  (0.0250, 0.0550, 0.0380, 0.0720),
    ("fall_transition", "early"): (0.0215, 0.0470, 0.0320, 0.0610),
    ("fall_transition", "late"):  (0.0290, 0.0630, 0.0430, 0.0820),
}
SWAPPED = {"rise": "fall", "fall": "rise", "early": "late", "late": "early"}


def by_hand(corners) -> float:
    """Bilinear interpolation at SLEW and LOAD (ns)."""
    across = (1.5 - 0.6408) / (2.5074 - 0.6408)
    down = (0.2 - 0.108) / (0.3 - 0.108)
    low_low, low_high, high_low, high_high = corners
    return ((1 - across) * (1 - down) * low_low + (1 - across) * down * low_high
            + across * (1 - down) * high_low + across * down * high_high)


def swap_edge(kind: str) -> str:
    return re.sub(r"rise|fall", lambda match: SWAPPED[match[0]], kind)


def without(text: str, kind: str, sense: str) -> str:
    table = re.compile(rf"\n        ocv_sigma_{kind} \(sigma_4x4\) \{{\n          sigma_type : {sense};.*?\n        \}}",
                       re.S)
    cut, count = table.subn("", text)
    assert count == 1
    return cut


def run(library, folder, side=None, pin="A"):
    return applied_sigma(library, "sg13g2_nand2_1", pin, "Y", {"B": 1} if side is None else side, SLEW, LOAD,
                         folder, NS, PF)


@pytest.fixture(scope="module")
def applied(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pocv")
    return run(LIBRARY, folder), folder


# ------------------------------------------------------------------------------
# Applied sigma against the hand calculation
# ------------------------------------------------------------------------------
def test_every_kind_and_sense(applied):
    found, _ = applied
    assert sorted(found) == sorted((kind, sense) for kind in KINDS for sense in SENSES)
    assert all(value.quantile == 3.0 for value in found.values())


@pytest.mark.parametrize("kind,sense", sorted(CORNERS))
def test_sigma_by_hand(applied, kind, sense):
    found, _ = applied
    value = found[kind, sense]
    expected = by_hand(CORNERS[kind, sense]) * NS
    assert value.sigma == pytest.approx(expected, rel=RELATIVE)
    if kind.startswith("cell_"):
        assert value.printed == pytest.approx(expected, rel=RELATIVE)
    else:
        assert value.printed is None
    shift = value.quantile * value.sigma
    assert value.statistical == pytest.approx(value.nominal + (shift if sense == "late" else -shift), abs=2e-15)

    # a doubled table, the other edge or the other sense would be far outside
    for wrong in (2 * expected, by_hand(CORNERS[swap_edge(kind), sense]) * NS,
                  by_hand(CORNERS[kind, SWAPPED[sense]]) * NS):
        assert abs(value.sigma - wrong) > 50 * RELATIVE * expected


def test_nominal_by_hand(applied):
    found, _ = applied
    cell_rise = by_hand((0.330, 0.720, 0.560, 1.000)) * NS
    rise_transition = by_hand((0.380, 0.960, 0.700, 1.200)) * NS
    assert found["cell_rise", "late"].nominal == pytest.approx(cell_rise, rel=RELATIVE)
    assert found["rise_transition", "late"].nominal == pytest.approx(rise_transition, rel=RELATIVE)
    assert found["cell_rise", "early"].nominal == found["cell_rise", "late"].nominal


def test_netlist_ties_side_inputs(applied):
    _, folder = applied
    assert (folder / "pocv_arc.v").read_text() == one_cell_netlist("sg13g2_nand2_1", "A", "Y", {"B": 1})
    assert ".A(source), .B(1'b1), .Y(sink)" in (folder / "pocv_arc.v").read_text()


# ------------------------------------------------------------------------------
# Missing table
# ------------------------------------------------------------------------------
def test_missing_table_is_applied_as_zero(applied, tmp_path):
    full, _ = applied
    library = tmp_path / "no_late_fall.lib"
    library.write_text(without(LIBRARY.read_text(), "cell_fall", "late"))
    found = run(library, tmp_path)

    # OpenSTA gives no warning and does not fall back on the early table
    assert found["cell_fall", "late"].sigma == pytest.approx(0, abs=1e-16)
    assert found["cell_fall", "late"].printed == 0
    assert found["cell_fall", "late"].statistical == found["cell_fall", "late"].nominal
    for key, value in found.items():
        if key != ("cell_fall", "late"):
            assert value.sigma == pytest.approx(full[key].sigma, abs=1e-16)


def test_unknown_sigma_type_fails(tmp_path):
    library = tmp_path / "sideways.lib"
    library.write_text(LIBRARY.read_text().replace("sigma_type : late;", "sigma_type : sideways;", 1))
    with pytest.raises(ToolError, match="sigma_type 'sideways'"):
        run(library, tmp_path)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_garbled_library_fails(tmp_path):
    library = tmp_path / "cut.lib"
    text = LIBRARY.read_text()
    library.write_text(text[:len(text) // 2])
    with pytest.raises(ToolError, match="could not be read"):
        run(library, tmp_path)


def test_short_sigma_row_fails_on_the_warning(tmp_path):
    library = tmp_path / "short_row.lib"
    library.write_text(LIBRARY.read_text().replace('"0.0040, 0.0090, 0.0200, 0.0500"', '"0.0040, 0.0090, 0.0200"', 1))
    with pytest.raises(ToolError, match="Warning 1259"):
        run(library, tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ToolError, match="does not exist"):
        run(tmp_path / "absent.lib", tmp_path)


def test_side_pin_not_on_cell_fails(tmp_path):
    with pytest.raises(ToolError, match=r"side pins \['C'\] are not inputs"):
        run(LIBRARY, tmp_path, side={"B": 1, "C": 0})


def test_launch_pin_as_side_pin_fails(tmp_path):
    with pytest.raises(ToolError, match="both the launch pin and a side pin"):
        run(LIBRARY, tmp_path, side={"A": 0, "B": 1})


def test_untied_side_input_fails(tmp_path):
    with pytest.raises(ToolError, match=r"\['B'\] of sg13g2_nand2_1 are not tied"):
        run(LIBRARY, tmp_path, side={})


def test_launch_pin_not_on_cell_fails(tmp_path):
    with pytest.raises(ToolError, match="no input D"):
        run(LIBRARY, tmp_path, pin="D")


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def sections(folder, mode: str) -> dict:
    parts = re.split(r"^=== (\S+)\s*$", (folder / f"pocv_{mode}.log").read_text(), flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def test_report_parsed(applied):
    _, folder = applied
    normal, scalar = sections(folder, "normal"), sections(folder, "scalar")
    late = parse_arc("rise_max", normal["rise_max"], "sg13g2_nand2_1", "A", "Y", True)
    assert late.sigma == pytest.approx(by_hand(CORNERS["cell_rise", "late"]), abs=1e-6)
    assert parse_arc("rise_max", scalar["rise_max"], "sg13g2_nand2_1", "A", "Y", False).sigma is None
    assert parse_quantile(normal["quantile"]) == 3.0


def test_unparsed_line_fails(applied):
    _, folder = applied
    report = sections(folder, "normal")["fall_min"]
    with pytest.raises(ToolError, match="unparsed line 'stray text'"):
        parse_arc("fall_min", report + "stray text\n", "sg13g2_nand2_1", "A", "Y", True)


def test_missing_sigma_row_fails(applied):
    _, folder = applied
    report = sections(folder, "normal")["fall_min"]
    cut = "\n".join(line for line in report.splitlines() if not line.strip().endswith("sigma"))
    with pytest.raises(ToolError, match="expected one sigma row"):
        parse_arc("fall_min", cut, "sg13g2_nand2_1", "A", "Y", True)


def test_sigma_row_in_scalar_mode_fails(applied):
    _, folder = applied
    with pytest.raises(ToolError, match="scalar mode"):
        parse_arc("fall_min", sections(folder, "normal")["fall_min"], "sg13g2_nand2_1", "A", "Y", False)


def test_wrong_sense_fails(applied):
    _, folder = applied
    with pytest.raises(ToolError, match="path type 'min'"):
        parse_arc("fall_max", sections(folder, "normal")["fall_min"], "sg13g2_nand2_1", "A", "Y", True)


def test_missing_report_fails(applied):
    _, folder = applied
    log = (folder / "pocv_normal.log").read_text()
    with pytest.raises(ToolError, match="printed no quantile"):
        _sections(log.split("=== quantile")[0], "pocv_normal.log")
    with pytest.raises(ToolError, match="printed no rise_min"):
        _sections(log.replace("=== rise_min", "rise_min"), "pocv_normal.log")
    with pytest.raises(ToolError, match="unparsed line 'Information: stray'"):
        _sections("Information: stray\n" + log, "pocv_normal.log")


@pytest.mark.parametrize("section", ["", "3.0\n4.0\n", "three\n", "0.0\n"])
def test_quantile_not_printed_fails(section):
    with pytest.raises(ToolError, match="sta_pocv_quantile"):
        parse_quantile(section)
