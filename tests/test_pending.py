# ==============================================================================
# test_pending.py  Pending list rows and refused accuracy checks
# ==============================================================================
from pathlib import Path

import pytest

from vexarc.report.pending import PendingError, accuracy_rows, main, read_pending

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case", ["pending_arcs", "pending_reference", "pending_gate", "pending_pocv",
                                  "pending_aocv"])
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
