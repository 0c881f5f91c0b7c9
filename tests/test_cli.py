# ==============================================================================
# test_cli.py  Command line errors that must write nothing
# ==============================================================================
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from vexarc.cli import discover, main
from vexarc.kit.paths import Kit
from vexarc.netlist.reader import NetlistError

CASES = Path(__file__).parent / "cases"

BAD_CONFIGS = {
    "config_nokit.toml":       "nokit",
    "config_no_cell.toml":     "no subckt named sg13g2_notacell_1",
    "config_unknown_key.toml": "unknown keys",
}


# ------------------------------------------------------------------------------
# Configuration errors
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("command", ["arcs", "toggle", "coverage", "characterise", "run", "pocv"])
@pytest.mark.parametrize("case", BAD_CONFIGS)
def test_bad_configuration_writes_nothing(tmp_path, capsys, command, case):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    shutil.copyfile(CASES / case, config)

    assert main([command, str(config)]) == 2
    assert BAD_CONFIGS[case] in capsys.readouterr().err
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*")) == [
        Path("config"), Path("config/x.toml")]


# ------------------------------------------------------------------------------
# Netlist errors
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, match", [
    ("netlist_unknown_model.sp", "unknown device model"),
    ("netlist_missing_ends.sp",  "has no .ends"),
])
def test_discover_refuses_netlist(tmp_path, case, match):
    kit = Kit("ihp-sg13g2", tmp_path / "kit")
    kit.spice_netlist.parent.mkdir(parents=True)
    shutil.copyfile(CASES / case, kit.spice_netlist)
    config = SimpleNamespace(kit=kit, cells=["good_inv", "bad_inv"], build=tmp_path / "build")

    with pytest.raises(NetlistError, match=match):
        discover(config)
    assert not config.build.exists()


# ------------------------------------------------------------------------------
# Coverage with nothing written
# ------------------------------------------------------------------------------
def test_coverage_without_library_fails(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\n')

    assert main(["coverage", str(config)]) == 1
    assert "vexarc_typ_1p20V_25C.lib does not exist" in capsys.readouterr().out


def test_coverage_without_pending_list_fails(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\n')
    library = tmp_path / "build" / "checked" / "typ_1p20V_25C" / "vexarc_typ_1p20V_25C.lib"
    library.parent.mkdir(parents=True)
    shutil.copyfile(CASES / "coverage_written.lib", library)

    assert main(["coverage", str(config)]) == 1
    assert "signoff/pending does not exist" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# POCV gates with nothing to judge
# ------------------------------------------------------------------------------
def test_pocv_without_selection_fails(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\n')

    assert main(["pocv", str(config)]) == 1
    assert "selects no timing group for POCV" in capsys.readouterr().err


def test_pocv_without_its_record_fails(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\npocv = ["sg13g2_nand4_1/D"]\n')

    assert main(["pocv", str(config)]) == 1
    assert "pocv.json does not exist" in capsys.readouterr().out
    assert "Verdict: FAIL" in (tmp_path / "build" / "reports" / "pocv.md").read_text()


# ------------------------------------------------------------------------------
# AOCV gates with nothing to judge
# ------------------------------------------------------------------------------
def test_aocv_without_selection_fails(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\n')

    assert main(["aocv", str(config)]) == 1
    assert "selects no cell for AOCV" in capsys.readouterr().err


def test_aocv_without_its_record_fails(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\naocv = ["sg13g2_nand4_1"]\n')

    assert main(["aocv", str(config)]) == 1
    assert "aocv.json does not exist" in capsys.readouterr().out
    assert "Verdict: FAIL" in (tmp_path / "build" / "reports" / "aocv.md").read_text()


def test_aocv_entry_must_be_a_configured_cell(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_nand4_1"]\n'
                      'corners = ["typ_1p20V_25C"]\naocv = ["sg13g2_inv_1"]\n')

    assert main(["aocv", str(config)]) == 2
    assert "aocv entries ['sg13g2_inv_1'] are not configured cells" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Four-NAND2 experiment with nothing to run on
# ------------------------------------------------------------------------------
def experiment_config(tmp_path, cells='["sg13g2_inv_1", "sg13g2_nand2_1"]', corners='["typ_1p20V_25C"]'):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text(f'name = "x"\nkit = "ihp-sg13g2"\ncells = {cells}\ncorners = {corners}\n')
    return config


def test_experiment_needs_the_nand2(tmp_path, capsys):
    config = experiment_config(tmp_path, cells='["sg13g2_inv_1"]')
    assert main(["experiment", "four-nand2", str(config)]) == 2
    assert "does not hold sg13g2_nand2_1" in capsys.readouterr().err


def test_experiment_needs_the_typical_corner(tmp_path, capsys):
    config = experiment_config(tmp_path, corners='["slow_1p08V_125C"]')
    assert main(["experiment", "four-nand2", str(config)]) == 2
    assert "does not hold the corner typ_1p20V_25C" in capsys.readouterr().err


def test_experiment_without_library_fails(tmp_path, capsys):
    config = experiment_config(tmp_path)
    assert main(["experiment", "four-nand2", str(config)]) == 1
    assert "vexarc_typ_1p20V_25C.lib does not exist" in capsys.readouterr().err


def test_experiment_without_sigma_on_both_pins_fails(tmp_path, capsys):
    config = experiment_config(tmp_path)
    library = tmp_path / "build" / "checked" / "typ_1p20V_25C" / "vexarc_typ_1p20V_25C.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "experiment_chain.lib", library)
    assert main(["experiment", "four-nand2", str(config)]) == 1
    assert "holds no ocv_sigma tables for sg13g2_nand2_1 B" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Regime chain with nothing to judge
# ------------------------------------------------------------------------------
def chains_config(tmp_path, text: str) -> Path:
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncorners = ["typ_1p20V_25C"]\n' + text)
    return config


def test_regime_without_selection_fails(tmp_path, capsys):
    config = chains_config(tmp_path, 'cells = ["sg13g2_inv_1"]\n')
    assert main(["regime", str(config)]) == 1
    assert "names no chains pins" in capsys.readouterr().err


def test_regime_without_library_fails(tmp_path, capsys):
    config = chains_config(tmp_path, 'cells = ["sg13g2_inv_1"]\nchains = ["sg13g2_inv_1/A"]\n')
    assert main(["regime", str(config)]) == 1
    assert "vexarc_typ_1p20V_25C.lib" in capsys.readouterr().err


def test_regime_needs_its_driver(tmp_path, capsys):
    config = chains_config(tmp_path, 'cells = ["sg13g2_nand2_1"]\nchains = ["sg13g2_nand2_1/A"]\n')
    assert main(["regime", str(config)]) == 1
    assert "driver sg13g2_inv_1 is not in the configuration" in capsys.readouterr().err


def test_regime_entry_must_be_a_pin(tmp_path, capsys):
    config = chains_config(tmp_path, 'cells = ["sg13g2_inv_1"]\nchains = ["sg13g2_inv_1"]\n')
    assert main(["regime", str(config)]) == 2
    assert "chains entry 'sg13g2_inv_1' is not \"CELL/PIN\"" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Designs of the timed-path check
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("extra, match", [
    (["--design", "tests/cases/mult4.v"], "--design is given 1 times and --top 0 times"),
    (["--design", "a.v", "--top", "a", "--design", "b.v", "--top", "b", "--pair", "x", "y"], "exactly one --design"),
])
def test_paths_design_options_refused(capsys, extra, match):
    assert main(["paths", str(ROOT / "config" / "sample.toml")] + extra) == 2
    assert match in capsys.readouterr().err


def test_paths_designs_take_their_named_paths():
    from vexarc.cli import chosen_designs
    from vexarc.sta.paths import ADDER
    options = SimpleNamespace(design=None, top=None, pair=None)
    assert chosen_designs(options) == [ADDER]
    options = SimpleNamespace(design=[str(ROOT / "tests/cases/mult4.v"), str(CASES / "path_three_gate.v")],
                              top=["mult4", "three"], pair=None)
    multiplier, three = chosen_designs(options)
    assert multiplier.pair == ("a[0]", "p[7]") and three.pair == ()
    options = SimpleNamespace(design=[str(CASES / "path_three_gate.v")], top=["three"], pair=["a", "y"])
    assert chosen_designs(options)[0].pair == ("a", "y")


def test_paths_with_a_missing_top_fail(tmp_path, capsys):
    config = tmp_path / "config" / "x.toml"
    config.parent.mkdir()
    config.write_text('name = "x"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_inv_1"]\ncorners = ["typ_1p20V_25C"]\n')
    library = tmp_path / "build" / "checked" / "typ_1p20V_25C" / "vexarc_typ_1p20V_25C.lib"
    library.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "liberty" / "checked" / "vexarc_typ_1p20V_25C.lib", library)
    assert main(["paths", str(config), "--design", str(CASES / "adder2.v"), "--top", "nosuch"]) == 1
    assert "defines no module nosuch" in capsys.readouterr().out
