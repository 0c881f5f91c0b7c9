# ==============================================================================
# test_lef.py  Cell size and area from the kit LEF
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from vexarc.kit.lef import LefError, cell_area, cell_size

KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LEF     = KIT / "lef/sg13g2_stdcell.lef"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def test_inverter_area():
    assert cell_size(LEF, "sg13g2_inv_1") == (1.44, 3.78)
    assert cell_area(LEF, "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)

    liberty = re.search(r"cell \(sg13g2_inv_1\) \{\s*area : ([0-9.]+);", LIBERTY.read_text())
    assert liberty, "sg13g2_inv_1 area not found in the kit Liberty"
    assert cell_area(LEF, "sg13g2_inv_1") == pytest.approx(float(liberty.group(1)))


def test_missing_macro():
    with pytest.raises(LefError, match="no MACRO sg13g2_absent_1"):
        cell_size(LEF, "sg13g2_absent_1")
    with pytest.raises(LefError, match="no MACRO CoreSite"):
        cell_area(LEF, "CoreSite")


def test_missing_file():
    with pytest.raises(LefError, match="not found"):
        cell_size(KIT / "lef/nokit.lef", "sg13g2_inv_1")
