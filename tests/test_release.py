# ==============================================================================
# test_release.py  Released library against its check library
# ==============================================================================
from pathlib import Path

import pytest

from vexarc.liberty.release import ReleaseError, library_parts, release_problems

ROOT     = Path(__file__).resolve().parent.parent
RELEASED = ROOT / "liberty" / "vexarc_typ_1p20V_25C.lib"
CHECKED  = ROOT / "liberty" / "checked" / "vexarc_typ_1p20V_25C.lib"
HEAD     = "/*\n note\n*/\nlibrary (x) {\n  time_unit : \"1ns\";\n"


def library(cells: dict, head: str = HEAD) -> str:
    return head + "".join(f"  cell ({name}) {{\n    area : {area};\n  }}\n" for name, area in cells.items()) + "}\n"


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(text)
    return path


def test_committed_samples_agree():
    assert release_problems(RELEASED, CHECKED) == []
    _, released = library_parts(RELEASED.read_text(), "released")
    _, checked = library_parts(CHECKED.read_text(), "checked")
    assert set(released) <= set(checked)


def test_parts_by_cell():
    head, cells = library_parts(library({"sg13g2_inv_1": 5.4432, "sg13g2_nand4_1": 9.072}), "case")
    assert head == "library (x) {\n  time_unit : \"1ns\";"
    assert cells == {"sg13g2_inv_1": "  cell (sg13g2_inv_1) {\n    area : 5.4432;\n  }",
                     "sg13g2_nand4_1": "  cell (sg13g2_nand4_1) {\n    area : 9.072;\n  }"}


def test_subset_passes_and_an_empty_release_too(tmp_path):
    checked = write(tmp_path, "checked.lib", library({"sg13g2_inv_1": 5.4432, "sg13g2_nand4_1": 9.072}))
    for cells in ({"sg13g2_nand4_1": 9.072}, {}):
        released = write(tmp_path, "released.lib", library(cells, HEAD.replace("note", "other note")))
        assert release_problems(released, checked) == []


@pytest.mark.parametrize("cells, head, message", [
    ({"sg13g2_nand4_1": 9.0721}, HEAD, "sg13g2_nand4_1 differs"),
    ({"sg13g2_nand2_1": 7.2576}, HEAD, "sg13g2_nand2_1 is not in"),
    ({"sg13g2_nand4_1": 9.072}, HEAD.replace("1ns", "1ps"), "attributes differ"),
])
def test_changed_release_fails(tmp_path, cells, head, message):
    checked = write(tmp_path, "checked.lib", library({"sg13g2_inv_1": 5.4432, "sg13g2_nand4_1": 9.072}))
    released = write(tmp_path, "released.lib", library(cells, head))
    [problem] = release_problems(released, checked)
    assert message in problem


@pytest.mark.parametrize("text, message", [("/* no library */\n", "no library group"),
                                           (HEAD + "  cell (sg13g2_inv_1) {\n", "does not close")])
def test_garbled_release_fails(tmp_path, text, message):
    checked = write(tmp_path, "checked.lib", library({"sg13g2_inv_1": 5.4432}))
    with pytest.raises(ReleaseError, match=message):
        release_problems(write(tmp_path, "released.lib", text), checked)


def test_missing_library_fails(tmp_path):
    checked = write(tmp_path, "checked.lib", library({"sg13g2_inv_1": 5.4432}))
    with pytest.raises(ReleaseError, match="does not exist"):
        release_problems(tmp_path / "none.lib", checked)


TEMPLATES = ("  lu_table_template (delay_sg13g2_inv_1) {\n    variable_1 : input_net_transition;\n  }\n"
             "  lu_table_template (delay_sg13g2_nand4_1) {\n    variable_1 : input_net_transition;\n  }\n"
             "  ocv_derate (aocv_sg13g2_nand4_1) {\n    values (\"1.0\");\n  }\n")


def table_library(cells: list, head: str) -> str:
    return head + "".join(f"  cell ({name}) {{\n    timing () {{\n      cell_rise (delay_{name}) {{\n"
                          f"      }}\n    }}\n  }}\n" for name in cells) + "}\n"


@pytest.mark.parametrize("head, fails", [
    (HEAD + TEMPLATES.split("  ocv_derate")[0].replace(
        "  lu_table_template (delay_sg13g2_nand4_1) {\n    variable_1 : input_net_transition;\n  }\n", ""), False),
    (HEAD + TEMPLATES.replace(
        "  lu_table_template (delay_sg13g2_inv_1) {\n    variable_1 : input_net_transition;\n  }\n", ""),
     "uses the template delay_sg13g2_inv_1"),
    (HEAD.replace("  time_unit : \"1ns\";\n", "") + TEMPLATES, "attributes differ"),
])
def test_library_groups_of_the_cells_left_out(tmp_path, head, fails):
    # sg13g2_nand4_1 is left out: its template and its ocv_derate group may go, and nothing else
    checked = write(tmp_path, "checked.lib", table_library(["sg13g2_inv_1", "sg13g2_nand4_1"], HEAD + TEMPLATES))
    released = write(tmp_path, "released.lib", table_library(["sg13g2_inv_1"], head))
    problems = release_problems(released, checked)
    if fails:
        [problem] = problems
        assert fails in problem
    else:
        assert problems == []
