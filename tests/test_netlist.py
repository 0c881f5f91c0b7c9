# ==============================================================================
# test_netlist.py  Netlist reader and component tests
# ==============================================================================

import os
from pathlib import Path

import pytest

from vexarc.netlist.ccc import CccError, build_cccs
from vexarc.netlist.reader import NetlistError, parse_si, read_cell, read_netlist

KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SPICE = KIT / "spice/sg13g2_stdcell.spice"
CDL   = KIT / "cdl/sg13g2_stdcell.cdl"
CASES = Path(__file__).parent / "cases"

CELLS = [
    "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nand4_1", "sg13g2_buf_8",
    "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_a221oi_1", "sg13g2_nor3_2",
]


def _signature(subckt):
    return sorted((device.name[1:], device.drain, device.gate, device.source, device.bulk,
                   device.model, device.params["w"], device.params["l"],
                   device.params["ng"], device.params["m"])
                  for device in subckt.devices)


# ------------------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_spice_and_cdl_agree(cell):
    spice, cdl = read_cell(SPICE, cell), read_cell(CDL, cell)
    assert spice.ports == cdl.ports
    assert _signature(spice) == _signature(cdl)
    assert {device.name[0] for device in spice.devices} == {"X"}
    assert {device.name[0] for device in cdl.devices} == {"M"}


@pytest.mark.parametrize("cell", CELLS)
def test_pininfo_matches_directions(cell):
    subckt = read_cell(CDL, cell)
    assert read_cell(SPICE, cell).pininfo is None
    assert subckt.inputs() == [port for port in subckt.ports if subckt.pininfo[port] == "I"]
    assert subckt.outputs() == [port for port in subckt.ports if subckt.pininfo[port] == "O"]


def test_whole_files_read():
    assert len(read_netlist(SPICE)) == len(read_netlist(CDL)) == 84


def test_parse_si():
    assert parse_si("740.00n") == pytest.approx(7.4e-7)
    assert parse_si("1.12u") == pytest.approx(1.12e-6)
    assert parse_si("1.000u") == pytest.approx(1e-6)
    assert parse_si("2.516e-13") == pytest.approx(2.516e-13)
    with pytest.raises(NetlistError):
        parse_si("wide")


# ------------------------------------------------------------------------------
# Bad netlists
# ------------------------------------------------------------------------------

def test_unknown_model():
    with pytest.raises(NetlistError, match=r"XP0.*unknown device model 'sg13_hv_pmos'"):
        read_cell(CASES / "netlist_unknown_model.sp", "bad_inv")
    assert len(read_cell(CASES / "netlist_unknown_model.sp", "good_inv").devices) == 2


def test_kit_antenna_cell_is_refused():
    with pytest.raises(NetlistError, match="unknown device model 'dantenna'"):
        read_cell(CDL, "sg13g2_antennanp")


@pytest.mark.parametrize("case, message", [
    ("netlist_missing_ends.sp", r"\.subckt open_inv \(line 7\) has no \.ends"),
    ("netlist_stray_ends.sp",   r"line 6: \.ends with no open \.subckt"),
    ("netlist_nested.sp",       r"line 3: \.subckt inner opened inside \.subckt outer"),
    ("netlist_bad_line.sp",     r"line 4: cannot parse '\.param wp=1\.12u'"),
])
def test_bad_netlists(case, message):
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / case)


def test_missing_file_and_cell():
    with pytest.raises(NetlistError, match="not found"):
        read_netlist(CASES / "netlist_absent.sp")
    with pytest.raises(NetlistError, match="no subckt named sg13g2_absent_1"):
        read_cell(SPICE, "sg13g2_absent_1")


def test_continuation_lines():
    subckt = read_cell(CASES / "netlist_continued.sp", "cont_nand2")
    first = subckt.devices[0]
    assert (first.drain, first.gate, first.source, first.model) == ("Y", "A", "net1", "sg13_lv_nmos")
    assert first.params == {"w": "740.00n", "l": "130.00n", "ng": "1", "m": "1"}
    assert subckt.devices[3].params["w"] == "1.12u"
    assert subckt.pininfo["Y"] == "O"


# ------------------------------------------------------------------------------
# Channel-connected components
# ------------------------------------------------------------------------------

def test_components():
    buffer = build_cccs(read_cell(SPICE, "sg13g2_buf_8"))
    assert [(ccc.outputs, ccc.inputs) for ccc in buffer] == [(["net1"], ["A"]), (["X"], ["net1"])]

    nand = build_cccs(read_cell(SPICE, "sg13g2_nand4_1"))
    assert len(nand) == 1 and len(nand[0].devices) == 8 and nand[0].inputs == list("ABCD")

    mux = build_cccs(read_cell(SPICE, "sg13g2_mux2_1"))
    assert [ccc.output for ccc in mux] == ["Sb", "net6", "X"]


def test_latch_is_refused():
    with pytest.raises(CccError, match="feedback"):
        build_cccs(read_cell(SPICE, "sg13g2_dlhq_1"))
