# ==============================================================================
# aocv.py  AOCV depth table file writer and reader
# ==============================================================================

import re
from pathlib import Path

DEPTHS      = list(range(1, 9))
EDGES       = ("rise", "fall")
SENSES      = ("early", "late")
KEYS        = ("version", "object_type", "rf_type", "delay_type", "derate_type", "path_type", "object_spec",
               "depth", "distance", "table")
FIXED       = {"version": "1.0", "object_type": "lib_cell", "delay_type": "cell", "path_type": "clock data",
               "distance": ""}
LINE        = re.compile(r"^(\w+):\s*(.*?)\s*$")


class AocvFileError(Exception):
    pass


def value_text(value: float) -> str:
    return f"{value:.6f}"


def aocv_text(library: str, tables: dict, notes: list) -> str:
    """tables: cell -> (output edge, sense) -> derates at depths 1 to 8; notes go in # lines at the top."""
    lines = [f"# {note}" for note in notes]
    for cell, table in tables.items():
        for edge in EDGES:
            for sense in SENSES:
                if (edge, sense) not in table:
                    raise AocvFileError(f"{cell}: no {edge} {sense} depth table to write")
                values = table[edge, sense]
                if len(values) != len(DEPTHS):
                    raise AocvFileError(f"{cell} {edge} {sense}: {len(values)} derates for {len(DEPTHS)} depths")
                lines += ["",
                          f"version: {FIXED['version']}",
                          f"object_type: {FIXED['object_type']}",
                          f"rf_type: {edge}",
                          f"delay_type: {FIXED['delay_type']}",
                          f"derate_type: {sense}",
                          f"path_type: {FIXED['path_type']}",
                          f"object_spec: {library}/{cell}",
                          f"depth: {' '.join(str(depth) for depth in DEPTHS)}",
                          "distance:",
                          f"table: {' '.join(value_text(value) for value in values)}"]
    return "\n".join(lines) + "\n"


def write_aocv(path: Path, library: str, tables: dict, notes: list) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(aocv_text(library, tables, notes))
    return path


def _entry(path, number: int, fields: dict, library: str) -> tuple:
    where = f"{path}: entry ending at line {number}"
    missing = [key for key in KEYS if key not in fields]
    if missing:
        raise AocvFileError(f"{where} has no {', '.join(missing)}")
    for key, value in FIXED.items():
        if fields[key] != value:
            raise AocvFileError(f"{where}: {key} is {fields[key]!r}, not {value!r}")
    if fields["rf_type"] not in EDGES or fields["derate_type"] not in SENSES:
        raise AocvFileError(f"{where}: rf_type {fields['rf_type']!r} and derate_type {fields['derate_type']!r} "
                            f"must each name one edge and one sense")
    spec_library, slash, cell = fields["object_spec"].partition("/")
    if not slash or spec_library != library or not cell:
        raise AocvFileError(f"{where}: object_spec {fields['object_spec']!r} is not {library}/CELL")
    try:
        depths = [int(value) for value in fields["depth"].split()]
        values = [float(value) for value in fields["table"].split()]
    except ValueError as error:
        raise AocvFileError(f"{where}: {error}") from None
    if depths != DEPTHS:
        raise AocvFileError(f"{where}: depths {depths}, not {DEPTHS}")
    if len(values) != len(depths):
        raise AocvFileError(f"{where}: {len(values)} table values for {len(depths)} depths")
    return cell, (fields["rf_type"], fields["derate_type"]), values


def read_aocv(path, library: str) -> dict:
    """cell -> (edge, sense) -> derates at depths 1 to 8; any line not understood fails."""
    path = Path(path)
    if not path.exists():
        raise AocvFileError(f"{path} does not exist")
    tables, fields = {}, {}

    def close(number: int) -> None:
        if not fields:
            return
        cell, key, values = _entry(path, number, fields, library)
        if key in tables.setdefault(cell, {}):
            raise AocvFileError(f"{path}: a second {key[0]} {key[1]} table for {cell} ends at line {number}")
        tables[cell][key] = values
        fields.clear()

    lines = path.read_text().splitlines()
    for number, text in enumerate(lines, 1):
        stripped = text.strip()
        if stripped.startswith("#"):
            continue
        if not stripped:
            close(number - 1)
            continue
        match = LINE.match(stripped)
        if match is None or match[1] not in KEYS:
            raise AocvFileError(f"{path}:{number}: line not understood: {text!r}")
        if match[1] == "version" and fields:
            close(number - 1)
        if match[1] in fields:
            raise AocvFileError(f"{path}:{number}: {match[1]} given twice in one entry")
        fields[match[1]] = match[2]
    close(len(lines))
    if not tables:
        raise AocvFileError(f"{path} holds no depth table")
    for cell, table in tables.items():
        missing = [f"{edge} {sense}" for edge in EDGES for sense in SENSES if (edge, sense) not in table]
        if missing:
            raise AocvFileError(f"{path}: {cell} has no {', '.join(missing)} table")
    return tables
