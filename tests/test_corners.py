# ==============================================================================
# test_corners.py  Corner names, model sections and extrapolation
# ==============================================================================
import pytest

from vexarc.kit.paths import CORNERS, KitError, corner, kit

from test_writer import CELL, RECORD, fake_result
from vexarc.liberty.writer import library_text


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, process, vdd, temperature", [
    ("typ_1p20V_25C", "tt", 1.2, 25), ("slow_1p08V_125C", "ss", 1.08, 125), ("fast_1p32V_m40C", "ff", 1.32, -40),
    ("typ_1p20V_m40p1C", "tt", 1.2, -40.1), ("typ_1p20V_125p1C", "tt", 1.2, 125.1),
])
def test_corner_read_from_its_name(name, process, vdd, temperature):
    found = corner(name)
    assert (found.process, found.vdd, found.temperature) == (process, pytest.approx(vdd), pytest.approx(temperature))


@pytest.mark.parametrize("name, extrapolated", [
    ("typ_1p20V_m40C", False), ("typ_1p20V_125C", False), ("fast_1p32V_m40C", False), ("slow_1p08V_125C", False),
    ("typ_1p20V_m40p1C", True), ("typ_1p20V_125p1C", True),
])
def test_extrapolation_outside_the_qualified_range(name, extrapolated):
    assert corner(name).extrapolated is extrapolated


@pytest.mark.parametrize("name, message", [
    ("hot_1p20V_25C", "process 'hot' is not one of typ, slow, fast"),
    ("typ_1p2V", "a corner is named like"),
    ("typ_1p20V_25", "a corner is named like"),
    ("", "a corner is named like"),
])
def test_unknown_corner_fails(name, message):
    with pytest.raises(KitError, match=message):
        corner(name)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        kit("nokit")


def test_kit_libraries_only_where_the_kit_has_them():
    assert [name for name, found in CORNERS.items() if found.reference] == [
        "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    for found in CORNERS.values():
        if found.reference:
            assert kit().liberty(found.reference).exists()


# ------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("process, section", [("typ", "mos_tt"), ("slow", "mos_ss"), ("fast", "mos_ff")])
def test_model_section_per_process_and_mode(process, section):
    found = corner(f"{process}_1p20V_25C")
    assert (found.section, found.mismatch_section) == (section, f"{section}_mismatch")
    text = (kit().models / "cornerMOSlv.lib").read_text().lower()
    for name in (found.section, found.mismatch_section):
        assert f"\n.lib {name}\n" in text


# ------------------------------------------------------------------------------
# Liberty header
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, flagged", [("typ_1p20V_125C", False), ("typ_1p20V_125p1C", True),
                                           ("typ_1p20V_m40C", False), ("typ_1p20V_m40p1C", True)])
def test_extrapolation_in_the_liberty_header(header, name, flagged):
    text = library_text("vexarc_test", header, corner(name), {CELL: fake_result()}, RECORD, [])
    comment = text.split("*/", 1)[0]
    assert ("Model extrapolation" in comment) is flagged
