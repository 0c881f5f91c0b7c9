# ==============================================================================
# config.py  Run configuration files
# ==============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from vexarc.kit.paths import corner, kit

KEYS = {"name", "kit", "cells", "corners", "grids", "build", "workers", "pocv", "aocv", "chains",
        "pocv_corners", "aocv_corners", "chain_corners"}


class ConfigError(Exception):
    pass


@dataclass
class Config:
    path: Path
    name: str
    kit: object
    cells: list
    corners: list
    grids: Path
    build: Path
    workers: int
    pending: Path
    pocv: list                  # "CELL/PIN" or "*", the timing groups that get sigma tables
    aocv: list                  # "CELL" or "*", the cells that get depth derates
    chains: list                # "CELL/PIN" or "*", the pins of the regime and fan-out chains
    pocv_corners: list          # names of the corners at which the POCV, AOCV and chain stages run;
    aocv_corners: list          # each defaults to every corner, and the nominal tables, fan-out check
    chain_corners: list         # and timed paths run at every corner

    def stage_corners(self, stage: str) -> list:
        """The configured corners at which a stage (pocv, aocv or chain) runs, in the corners' order."""
        names = {"pocv": self.pocv_corners, "aocv": self.aocv_corners, "chain": self.chain_corners}[stage]
        return [corner for corner in self.corners if corner.name in names]


def load(path) -> Config:
    path = Path(path)
    if not path.exists():
        raise ConfigError(f"configuration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error
    unknown = set(data) - KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    for needed in ("name", "kit", "cells", "corners"):
        if needed not in data:
            raise ConfigError(f"{path}: missing key {needed}")
    root = path.resolve().parent.parent
    names = list(data["corners"])
    return Config(
        path=path,
        name=data["name"],
        kit=kit(data["kit"]),
        cells=list(data["cells"]),
        corners=[corner(name) for name in names],
        grids=root / data.get("grids", "config/grids"),
        build=root / data.get("build", "build"),
        workers=int(data.get("workers", 0)),
        pending=root / "signoff" / "pending",
        pocv=_pocv(path, data.get("pocv", []), list(data["cells"])),
        aocv=_aocv(path, data.get("aocv", []), list(data["cells"])),
        chains=_pins(path, "chains", data.get("chains", []), list(data["cells"])),
        pocv_corners=_corners(path, "pocv_corners", data.get("pocv_corners", names), names),
        aocv_corners=_corners(path, "aocv_corners", data.get("aocv_corners", names), names),
        chain_corners=_corners(path, "chain_corners", data.get("chain_corners", names), names),
    )


def _corners(path: Path, key: str, entries, names: list) -> list:
    if not isinstance(entries, list) or not all(isinstance(entry, str) for entry in entries):
        raise ConfigError(f"{path}: {key} must be a list of corner names")
    unknown = [entry for entry in entries if entry not in names]
    if unknown:
        raise ConfigError(f"{path}: {key} entries {unknown} are not configured corners")
    if len(set(entries)) != len(entries):
        raise ConfigError(f"{path}: {key} names a corner twice")
    return list(entries)


def _pocv(path: Path, entries, cells: list) -> list:
    return _pins(path, "pocv", entries, cells)


def _pins(path: Path, key: str, entries, cells: list) -> list:
    if not isinstance(entries, list) or not all(isinstance(entry, str) for entry in entries):
        raise ConfigError(f"{path}: {key} must be a list of \"CELL/PIN\" or \"*\"")
    for entry in entries:
        if entry == "*":
            continue
        cell, slash, pin = entry.partition("/")
        if not slash or not pin or "/" in pin or cell not in cells:
            raise ConfigError(f"{path}: {key} entry {entry!r} is not \"CELL/PIN\" of a configured cell")
    return list(entries)


def _aocv(path: Path, entries, cells: list) -> list:
    if not isinstance(entries, list) or not all(isinstance(entry, str) for entry in entries):
        raise ConfigError(f"{path}: aocv must be a list of cell names or \"*\"")
    unknown = [entry for entry in entries if entry != "*" and entry not in cells]
    if unknown:
        raise ConfigError(f"{path}: aocv entries {unknown} are not configured cells")
    return list(entries)
