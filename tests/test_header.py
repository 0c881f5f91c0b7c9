# ==============================================================================
# test_header.py  Kit Liberty header reader
# ==============================================================================
from pathlib import Path

import pytest

from vexarc.kit.header import read_header
from vexarc.kit.paths import KitError

CASES = Path(__file__).parent / "cases"

SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def test_kit_typ_header(header):
    assert header.time_unit == "1ns"
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert header.input_threshold == header.output_threshold == {"rise": 50.0, "fall": 50.0}
    assert header.slew_lower == {"rise": 20.0, "fall": 20.0}
    assert header.slew_upper == {"rise": 80.0, "fall": 80.0}
    assert header.slew_derate == 1.0
    assert header.delay_index_1 == SLEWS
    assert header.delay_index_2 == LOADS


def test_unparsed_liberty_raises():
    with pytest.raises(KitError, match="could not be read"):
        read_header(CASES / "config_broken_syntax.lib")


def test_header_without_template_raises():
    with pytest.raises(KitError, match="no lu_table_template"):
        read_header(CASES / "config_no_template.lib")


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        read_header(tmp_path / "absent.lib")
