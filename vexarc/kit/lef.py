# ==============================================================================
# lef.py  Cell sizes from the kit LEF
# ==============================================================================

from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

MACRO_PATTERN = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
SIZE_PATTERN  = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class LefError(Exception):
    pass


@lru_cache(maxsize=4)
def _macros(path: str, stamp: int) -> dict[str, str]:
    text = Path(path).read_text()
    return {match.group(1): match.group(2) for match in MACRO_PATTERN.finditer(text)}


def cell_size(lef_path, cell: str) -> tuple[float, float]:
    path = Path(lef_path)
    if not path.is_file():
        raise LefError(f"LEF file not found: {path}")
    macros = _macros(str(path.resolve()), path.stat().st_mtime_ns)
    if cell not in macros:
        raise LefError(f"{path}: no MACRO {cell}")

    sizes = SIZE_PATTERN.findall(macros[cell])
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines, expected one")
    width, height = sizes[0]
    try:
        return float(width), float(height)
    except ValueError:
        raise LefError(f"{path}: MACRO {cell} has unreadable SIZE {width} BY {height}") from None


def cell_area(lef_path, cell: str) -> float:
    width, height = cell_size(lef_path, cell)

    # Round off float noise so the area matches the Liberty value digit for digit
    return round(width * height, 6)
