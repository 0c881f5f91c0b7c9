# ==============================================================================
# conftest.py  Kit, corner and header fixtures shared by tests
# ==============================================================================
import pytest

from vexarc.kit.header import read_header
from vexarc.kit.paths import corner, kit
from vexarc.netlist.reader import read_cell


@pytest.fixture(scope="session")
def kit_files():
    return kit()


@pytest.fixture(scope="session")
def typical():
    return corner("typ_1p20V_25C")


@pytest.fixture(scope="session")
def header(kit_files, typical):
    return read_header(kit_files.liberty(typical.reference))


@pytest.fixture(scope="session")
def inverter(kit_files):
    return read_cell(kit_files.spice_netlist, "sg13g2_inv_1")
