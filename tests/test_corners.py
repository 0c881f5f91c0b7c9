# ==============================================================================
# test_corners.py  Corner names, model sections and extrapolation
# ==============================================================================
import re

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


# ------------------------------------------------------------------------------
# Header conventions of a corner without a kit library
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, conventions", [
    ("typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"), ("slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C"),
    ("fast_1p32V_m40C", "sg13g2_stdcell_fast_1p32V_m40C"), ("typ_1p20V_m40C", "sg13g2_stdcell_typ_1p20V_25C"),
    ("typ_1p20V_125C", "sg13g2_stdcell_typ_1p20V_25C"), ("typ_1p20V_125p1C", "sg13g2_stdcell_typ_1p20V_25C"),
    ("slow_1p20V_25C", None), ("typ_1p08V_25C", None),
])
def test_conventions_from_the_same_process_and_supply(name, conventions):
    assert corner(name).conventions == conventions


def test_corner_without_conventions_is_refused(tmp_path):
    from types import SimpleNamespace
    from vexarc.cli import corner_header
    from vexarc.config import ConfigError

    with pytest.raises(ConfigError, match="no kit library at its process and supply"):
        corner_header(SimpleNamespace(kit=kit()), corner("slow_1p20V_25C"))


def test_typical_flight_corner_header(header):
    from vexarc.cli import corner_header

    found = corner_header(SimpleConfig(), corner("typ_1p20V_m40C"))
    assert found == header
    text = library_text("vexarc_test", found, corner("typ_1p20V_m40C"), {CELL: fake_result()}, RECORD, [])
    comment, body = text.split("*/", 1)
    assert "The kit has no library at this corner; units, thresholds and limits follow " \
           "sg13g2_stdcell_typ_1p20V_25C." in comment
    assert re.search(r"nom_temperature +: -40;", body) and "operating_conditions (typ_1p20V_m40C)" in body
    typical = library_text("vexarc_test", found, corner("typ_1p20V_25C"), {CELL: fake_result()}, RECORD, [])
    assert "The kit has no library" not in typical


class SimpleConfig:
    kit = kit()


# ------------------------------------------------------------------------------
# Corners of the POCV, AOCV and chain stages
# ------------------------------------------------------------------------------
def stage_config(tmp_path, lines: str = "") -> "Path":
    path = tmp_path / "config" / "x.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_inv_1"]\n'
                    'corners = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]\n'
                    'pocv = ["sg13g2_inv_1/A"]\naocv = ["sg13g2_inv_1"]\nchains = ["sg13g2_inv_1/A"]\n' + lines)
    return path


def test_stage_corners_default_to_every_corner(tmp_path):
    from vexarc.config import load

    config = load(stage_config(tmp_path))
    for stage in ("pocv", "aocv", "chain"):
        assert [found.name for found in config.stage_corners(stage)] == [
            "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_stage_corners_in_the_corners_order(tmp_path):
    from vexarc.config import load

    config = load(stage_config(tmp_path, 'pocv_corners = ["fast_1p32V_m40C", "typ_1p20V_25C"]\n'
                                         'chain_corners = []\n'))
    assert [found.name for found in config.stage_corners("pocv")] == ["typ_1p20V_25C", "fast_1p32V_m40C"]
    assert config.stage_corners("chain") == []
    assert len(config.stage_corners("aocv")) == 3


@pytest.mark.parametrize("line, message", [
    ('aocv_corners = ["typ_1p20V_m40C"]\n', "not configured corners"),
    ('pocv_corners = ["nokit_1p20V_25C"]\n', "not configured corners"),
    ('chain_corners = "typ_1p20V_25C"\n', "must be a list of corner names"),
    ('pocv_corners = [25]\n', "must be a list of corner names"),
    ('pocv_corners = ["typ_1p20V_25C", "typ_1p20V_25C"]\n', "names a corner twice"),
])
def test_stage_corners_refused(tmp_path, line, message):
    from vexarc.config import ConfigError, load

    with pytest.raises(ConfigError, match=message):
        load(stage_config(tmp_path, line))


def test_stages_not_run_are_said(tmp_path):
    from types import SimpleNamespace
    from vexarc.cli import not_run
    from vexarc.config import load

    config = load(stage_config(tmp_path, 'pocv_corners = ["typ_1p20V_25C"]\naocv_corners = ["typ_1p20V_25C"]\n'
                                         'chain_corners = ["typ_1p20V_25C", "slow_1p08V_125C"]\n'))
    plain = SimpleNamespace(no_sigma=False, no_derates=False)
    typical, slow, fast = config.corners
    assert not_run(config, typical, plain) == []
    assert not_run(config, slow, plain) == [
        "Not run at slow_1p08V_125C: POCV sigma tables, which pocv_corners of configuration x does not name.",
        "Not run at slow_1p08V_125C: AOCV depth derates, which aocv_corners of configuration x does not name."]
    assert len(not_run(config, fast, plain)) == 3
    assert not_run(config, typical, SimpleNamespace(no_sigma=True, no_derates=False)) == [
        "Not run at typ_1p20V_25C: POCV sigma tables, left out by --no-sigma."]
    assert not_run(config, typical, SimpleNamespace(no_fit=True, no_sigma=False, no_derates=True)) == [
        "Not run at typ_1p20V_25C: capacitance fit to the regime and fan-out chains, left out by --no-fit.",
        "Not run at typ_1p20V_25C: AOCV depth derates, left out by --no-derates."]


def test_gate_command_outside_its_corners_fails(tmp_path, capsys):
    from vexarc.cli import main

    config = stage_config(tmp_path, 'aocv_corners = ["typ_1p20V_25C"]\n')
    assert main(["aocv", str(config), "--corner", "slow_1p08V_125C"]) == 1
    captured = capsys.readouterr()
    assert "Not run at slow_1p08V_125C: the aocv gates, which aocv_corners of configuration x" in captured.out
    assert "no selected corner is in aocv_corners" in captured.err


# ------------------------------------------------------------------------------
# Extrapolation in the record and in every report
# ------------------------------------------------------------------------------
def test_extrapolation_in_the_record():
    from vexarc.report.record import corner_notes, note_corners

    record = dict(RECORD)
    lines = note_corners(record, [corner("typ_1p20V_125C"), corner("typ_1p20V_125p1C")],
                         ["Not run at typ_1p20V_125C: AOCV depth derates, left out by --no-derates."])
    assert lines == ["model extrapolation: typ_1p20V_125p1C at 125.1 C is outside the qualified -40 C to 125 C",
                     "Not run at typ_1p20V_125C: AOCV depth derates, left out by --no-derates."]
    note_corners(record, [corner("typ_1p20V_125p1C")])
    assert record["extrapolated"] == [{"corner": "typ_1p20V_125p1C", "temperature": 125.1}]
    assert corner_notes(record, "typ_1p20V_125C") == [
        "Not run at typ_1p20V_125C: AOCV depth derates, left out by --no-derates.", ""]
    assert corner_notes(record, "typ_1p20V_125p1C", blank=False) == [
        "Model extrapolation: corner typ_1p20V_125p1C at 125.1 C lies outside the qualified -40 C to 125 C, "
        "and its figures come from the kit's models beyond that range."]
    assert corner_notes(dict(RECORD)) == []


def reports(header, record):
    from vexarc.cli import fanout_summary, summarise
    from vexarc.report.aocv import aocv_markdown
    from vexarc.report.arcs import arc_report
    from vexarc.report.capacitance import capacitance_markdown
    from vexarc.report.fanout_chain import fanout_chain_markdown
    from vexarc.report.fit import fit_markdown
    from vexarc.report.paths import paths_markdown
    from vexarc.report.pocv import pocv_markdown
    from vexarc.report.regime import regime_markdown

    hot = corner("typ_1p20V_125p1C")
    return {"capacitance": capacitance_markdown(record, []), "regime": regime_markdown(record, []),
            "fanout_chain": fanout_chain_markdown(record, []), "fit": fit_markdown(record, hot.name, []),
            "paths": paths_markdown(record, []), "pocv": pocv_markdown(record, [], True),
            "aocv": aocv_markdown(record, [], True), "nominal": summarise(hot, {}, 0.0, record, 1),
            "arcs": arc_report(hot, {}, record), "fanout": fanout_summary(hot, header, {}, record)}


def test_extrapolation_in_every_report(header):
    from vexarc.report.record import note_corners

    record = dict(RECORD)
    note_corners(record, [corner("typ_1p20V_125p1C")])
    for name, text in reports(header, record).items():
        assert "Model extrapolation: corner typ_1p20V_125p1C at 125.1 C" in text, name
    for name, text in reports(header, dict(RECORD)).items():
        assert "extrapolation" not in text.lower(), name


def test_grids_written_from_one_corner_only(tmp_path, capsys):
    from vexarc.cli import main

    config = stage_config(tmp_path)
    assert main(["characterise", str(config), "--write-grids"]) == 2
    assert "--write-grids takes one corner, and 3 are selected" in capsys.readouterr().err
    assert not (tmp_path / "config" / "grids").exists()
