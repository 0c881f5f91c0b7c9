# ==============================================================================
# test_pending.py  Pending list rows and refused accuracy checks
# ==============================================================================
from pathlib import Path

import pytest

from vexarc.report.pending import PendingError, accuracy_rows, main, read_pending

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case", ["pending_arcs", "pending_reference", "pending_gate", "pending_pocv",
                                  "pending_aocv", "pending_fanout", "pending_fanout_chain", "pending_regime",
                                  "pending_paths"])
def test_accuracy_row_fails(case, capsys):
    assert main([str(CASES / case)]) == 1
    assert "accuracy check on the list" in capsys.readouterr().out


def test_liberty_rows_pass():
    rows = read_pending(CASES / "pending_liberty")
    assert [row.check for row in rows] == ["liberty", "unbuilt"]
    assert main([str(CASES / "pending_liberty")]) == 0


def test_tool_capacitance_row_fails():
    # signoff's capacitance item is not compared under [models] differs, so a row for it is refused
    rows = read_pending(CASES / "pending_tool_capacitance")
    assert [row.line for row in accuracy_rows(rows)] == [2]
    assert main([str(CASES / "pending_tool_capacitance")]) == 1


def test_unknown_check_fails(capsys):
    with pytest.raises(PendingError, match=r"pending_unknown:3: row of an unknown check 'slack'"):
        read_pending(CASES / "pending_unknown")
    assert main([str(CASES / "pending_unknown")]) == 1
    assert "unknown check" in capsys.readouterr().out


def test_project_aim_row_passes(tmp_path):
    # a hand-written case with a project aim tighter than the specification may stay listed
    path = tmp_path / "pending"
    path.write_text("project:input_edge:second_stage   -10.4% against 2%\n"
                    "project:left_out:chain/sg13g2_inv_1   fan-out chain miss, -16.1% at level 4\n")
    assert [row.check for row in read_pending(path)] == ["input_edge", "left_out"]
    assert main([str(path)]) == 0


def test_garbled_row_fails():
    with pytest.raises(PendingError, match=r"pending_garbled:2: row not understood"):
        read_pending(CASES / "pending_garbled")
    assert main([str(CASES / "pending_garbled")]) == 1


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        read_pending(tmp_path / "pending")
    assert main([str(tmp_path / "pending")]) == 1


def test_signoff_list():
    rows = read_pending(ROOT / "signoff" / "pending")
    assert rows
    assert accuracy_rows(rows) == []
    assert main([str(ROOT / "signoff" / "pending")]) == 0


def test_planted_chain_row_fails(tmp_path, capsys):
    # a fan-out chain miss planted on a copy of the list, without its left_out row, must fail CI
    copy = tmp_path / "pending"
    rows = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if not line.startswith("project:left_out:chain/sg13g2_inv_1 ")]
    rows.append("project:fanout_chain:sg13g2_inv_1/typ_1p20V_25C/A/5fF   -18.9% at level 4")
    copy.write_text("\n".join(rows) + "\n")
    assert main([str(copy)]) == 1
    assert "accuracy check on the list" in capsys.readouterr().out
    assert main([str(ROOT / "signoff" / "pending")]) == 0
