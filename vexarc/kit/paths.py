# ==============================================================================
# paths.py  Kit locations and flight-profile corners
# ==============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
QUALIFIED_TEMPERATURE = (-40.0, 125.0)


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    reference: str | None

    @property
    def section(self) -> str:
        return f"mos_{self.process}"

    @property
    def mismatch_section(self) -> str:
        return f"mos_{self.process}_mismatch"

    @property
    def extrapolated(self) -> bool:
        low, high = QUALIFIED_TEMPERATURE
        return not low <= self.temperature <= high


CORNERS = {
    corner.name: corner
    for corner in (
        #      name               process  vdd   temp   kit reference library
        Corner("typ_1p20V_25C",   "tt",    1.20,   25, "sg13g2_stdcell_typ_1p20V_25C"),
        Corner("slow_1p08V_125C", "ss",    1.08,  125, "sg13g2_stdcell_slow_1p08V_125C"),
        Corner("fast_1p32V_m40C", "ff",    1.32,  -40, "sg13g2_stdcell_fast_1p32V_m40C"),
        Corner("typ_1p20V_m40C",  "tt",    1.20,  -40, None),
        Corner("typ_1p20V_125C",  "tt",    1.20,  125, None),
    )
}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def spice_netlist(self) -> Path:
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def cdl_netlist(self) -> Path:
        return self.stdcell / "cdl" / "sg13g2_stdcell.cdl"

    @property
    def lef(self) -> Path:
        return self.stdcell / "lef" / "sg13g2_stdcell.lef"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    def liberty(self, library: str) -> Path:
        return self.stdcell / "lib" / f"{library}.lib"

    def environment(self) -> dict:
        return {"PDK": self.name, "PDK_ROOT": str(self.root.parent)}


def kit(name: str = KIT, pdk_root: str | None = None) -> Kit:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; vexarc characterises {KIT} only")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    for needed in (root, root / "libs.ref" / "sg13g2_stdcell", root / "libs.tech" / "ngspice" / ".spiceinit"):
        if not needed.exists():
            raise KitError(f"kit {name} is incomplete: {needed} does not exist")
    return Kit(name, root)
