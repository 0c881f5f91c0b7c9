# ==============================================================================
# raw.py  ngspice binary and ASCII raw file reader
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


# ------------------------------------------------------------------------------
# Header keys
# ------------------------------------------------------------------------------
REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points", "variables")
OPTIONAL_KEYS = ("date", "command", "option", "dimensions", "offset")
KNOWN_FLAGS   = {"real", "padded"}
DATA_MARKERS  = {"binary": "binary", "values": "ascii"}
LISTED_NAMES  = 8


# ------------------------------------------------------------------------------
# Raw data
# ------------------------------------------------------------------------------
@dataclass
class RawData:
    path: Path
    title: str
    plotname: str
    variables: list[str]
    kinds: list[str]
    columns: np.ndarray
    _index: dict[str, int] = field(init=False, repr=False)

    def __post_init__(self) -> None:
        self._index = {name: number for number, name in enumerate(self.variables)}

    @property
    def points(self) -> int:
        return int(self.columns.shape[1])

    def __contains__(self, name: str) -> bool:
        return name.lower() in self._index

    def __getitem__(self, name: str) -> np.ndarray:
        number = self._index.get(name.lower())
        if number is None:
            present = ", ".join(self.variables[:LISTED_NAMES])
            if len(self.variables) > LISTED_NAMES:
                present += f", ... ({len(self.variables)} in all)"
            raise RawError(f"{self.path}: no variable '{name}' (present: {present})")
        return self.columns[number]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def read_raw(path: str | Path) -> RawData:
    path = Path(path)
    blob = _blob(path)
    plot, offset = _read_plot(path, blob, 0)
    _check_tail(path, blob[offset:])
    return plot


def read_plots(path: str | Path) -> list[RawData]:
    """Every plot of a raw file that a control section wrote with appendwrite, in order."""
    path = Path(path)
    blob = _blob(path)
    plots, offset = [], 0
    while True:
        plot, offset = _read_plot(path, blob, offset)
        plots.append(plot)
        rest = blob[offset:]
        if not rest.strip():
            return plots
        if not rest.lstrip().startswith(b"Title:"):
            raise RawError(f"{path}: {len(rest)} bytes after plot {len(plots)} that start no plot")
        offset += len(rest) - len(rest.lstrip())


def _blob(path: Path) -> bytes:
    try:
        return path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None


def _read_plot(path: Path, blob: bytes, start: int) -> tuple[RawData, int]:
    header, variables, kinds, encoding, offset = _read_header(path, blob, start)

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{path}: complex plot '{header['plotname']}' is not supported")
    if "real" not in flags or not set(flags) <= KNOWN_FLAGS:
        raise RawError(f"{path}: unknown Flags '{header['flags']}'")

    count = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    if count != len(variables):
        raise RawError(f"{path}: No. Variables is {count} but {len(variables)} are listed")
    if points == 0:
        raise RawError(f"{path}: plot '{header['plotname']}' holds no points")

    if encoding == "binary":
        columns, end = _binary_values(path, blob, offset, points, count)
    else:
        columns, end = _ascii_values(path, blob, offset, points, count)

    return RawData(path=path, title=header["title"], plotname=header["plotname"],
                   variables=variables, kinds=kinds, columns=columns), end


def _read_header(path: Path, blob: bytes, offset: int = 0):
    header: dict[str, str] = {}
    variables: list[str] = []
    kinds: list[str] = []
    line_number = 0
    listing = False

    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends without a Binary: or Values: line")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        line_number += 1

        if line_number == 1 and not line.startswith("Title:"):
            raise RawError(f"{path}: not a raw file (first line is not Title:)")

        # variable table rows are indented
        if listing and line[:1] in (" ", "\t"):
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise RawError(f"{path}: line {line_number}: bad variable entry '{line.strip()}'")
            variables.append(fields[1].lower())
            kinds.append(fields[2].lower())
            continue
        listing = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in REQUIRED_KEYS + OPTIONAL_KEYS + tuple(DATA_MARKERS):
            raise RawError(f"{path}: line {line_number}: unknown header line {line[:60]!r}")

        if key in DATA_MARKERS:
            missing = [name for name in REQUIRED_KEYS if name not in header]
            if missing:
                raise RawError(f"{path}: header lacks {', '.join(missing)}")
            return header, variables, kinds, DATA_MARKERS[key], offset

        if key == "title" and "title" in header:
            raise RawError(f"{path}: line {line_number}: second Title: inside one header")
        header[key] = value.strip()
        if key == "variables":
            listing = True


def _header_int(path: Path, header: dict[str, str], key: str) -> int:
    text = header[key]
    try:
        number = int(text)
    except ValueError:
        raise RawError(f"{path}: {key} '{text}' is not an integer") from None
    if number < 0:
        raise RawError(f"{path}: {key} is negative ({number})")
    return number


def _binary_values(path: Path, blob: bytes, offset: int, points: int, count: int) -> tuple[np.ndarray, int]:
    size = points * count * 8
    data = blob[offset:offset + size]
    if len(data) < size:
        raise RawError(f"{path}: truncated, {len(data)} data bytes for "
                       f"{points} points x {count} variables ({size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=points * count)
    return values.reshape(points, count).T.copy(), offset + size


def _ascii_values(path: Path, blob: bytes, offset: int, points: int, count: int) -> tuple[np.ndarray, int]:
    following = blob.find(b"Title:", offset)
    end = following if following >= 0 else len(blob)
    tokens = blob[offset:end].decode("latin-1").split()
    size = points * (count + 1)
    if len(tokens) < size:
        raise RawError(f"{path}: truncated, {len(tokens)} values for "
                       f"{points} points x {count} variables with indices ({size})")
    if len(tokens) > size:
        raise RawError(f"{path}: {len(tokens) - size} values after the last point")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        indices = table[:, 0].astype(np.int64)
        values = table[:, 1:].astype(np.float64)
    except ValueError as error:
        raise RawError(f"{path}: unparsed value in Values: section ({error})") from None
    if not np.array_equal(indices, np.arange(points)):
        raise RawError(f"{path}: point indices in Values: section are out of sequence")
    return values.T.copy(), end


def _check_tail(path: Path, tail: bytes) -> None:
    if tail.lstrip().startswith(b"Title:"):
        raise RawError(f"{path}: holds more than one plot, write one analysis per raw file")
    if tail.strip():
        raise RawError(f"{path}: {len(tail)} bytes after the last point")
