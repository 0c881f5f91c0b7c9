# ==============================================================================
# test_raw.py  ngspice raw file reader on the inverter run
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from vexarc.measure.crossing import crossing
from vexarc.spice.raw import RawError, read_raw

CASES  = Path(__file__).parent / "cases"
BINARY = CASES / "raw_inverter.raw"
ASCII  = CASES / "raw_inverter_ascii.raw"


# ------------------------------------------------------------------------------
# Inverter run
# ------------------------------------------------------------------------------
def test_binary_raw_reads():
    raw = read_raw(BINARY)
    assert raw.variables == ["time", "v(a)", "v(y)"]
    assert raw.points == 214
    assert raw["time"][0] == 0.0
    assert raw["time"][-1] == pytest.approx(1e-9)
    assert np.all(np.diff(raw["time"]) > 0)
    np.testing.assert_array_equal(raw["V(Y)"], raw["v(y)"])


def test_ascii_raw_matches_binary():
    binary = read_raw(BINARY)
    ascii = read_raw(ASCII)
    assert ascii.variables == binary.variables
    for name in binary.variables:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-15)


def test_output_falls_when_input_rises():
    raw = read_raw(BINARY)
    time, vin, vout = raw["time"], raw["v(a)"], raw["v(y)"]
    assert vout[0] > 1.19 and vout[-1] < 0.01
    launch = crossing(time, vin, 0.6, "rise")
    capture = crossing(time, vout, 0.6, "fall")
    assert 100e-12 < launch < capture < 400e-12


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------
def test_truncated_copy_raises(tmp_path):
    copy = tmp_path / "truncated.raw"
    copy.write_bytes(BINARY.read_bytes()[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(copy)


def test_truncated_ascii_copy_raises(tmp_path):
    copy = tmp_path / "truncated.raw"
    copy.write_bytes(ASCII.read_bytes()[:-200])
    with pytest.raises(RawError, match="truncated"):
        read_raw(copy)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 3",               b"No. Varibles: 3", "unknown header line 'No. Varibles: 3'"),
    (b"Plotname: Transient Analysis\n", b"",                "header lacks plotname"),
    (b"No. Points: 214",                b"No. Points: 2x4", "not an integer"),
    (b"Flags: real",                    b"Flags: complex",  "complex plot"),
    (b"Flags: real",                    b"Flags: rael",     "unknown Flags"),
    (b"\t2\tv(y)",                      b"\t7\tv(y)",       "bad variable entry"),
    (b"Binary:",                        b"Bnary:",          "unknown header line 'Bnary:'"),
    (b"Binary:\n",                      b"",                "unknown header line"),
])
def test_garbled_header_raises(tmp_path, old, new, message):
    blob = BINARY.read_bytes()
    assert blob.count(old) == 1
    copy = tmp_path / "garbled.raw"
    copy.write_bytes(blob.replace(old, new))
    with pytest.raises(RawError, match=message):
        read_raw(copy)


def test_header_without_data_raises(tmp_path):
    copy = tmp_path / "header.raw"
    copy.write_bytes(BINARY.read_bytes()[:120])
    with pytest.raises(RawError, match="header ends without a Binary: or Values: line"):
        read_raw(copy)


def test_second_plot_raises(tmp_path):
    copy = tmp_path / "two.raw"
    copy.write_bytes(BINARY.read_bytes() * 2)
    with pytest.raises(RawError, match="more than one plot"):
        read_raw(copy)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_missing_variable_raises():
    raw = read_raw(BINARY)
    with pytest.raises(RawError, match=r"no variable 'i\(vdd\)' \(present: time, v\(a\), v\(y\)\)"):
        raw["i(vdd)"]
