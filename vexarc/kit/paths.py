# ==============================================================================
# paths.py  Kit locations and flight-profile corners
# ==============================================================================

import os
import re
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
    reference: str | None              # the kit Liberty at this corner, whose tables the checks compare
    conventions: str | None = None     # the kit Liberty whose header conventions the written one takes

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


# Corner names read PROCESS_VOLTAGE_TEMPERATURE, as the kit's libraries are named: 1p08V is 1.08 V,
# m40C is -40 C and 125p1C is 125.1 C.
PROCESSES = {"typ": "tt", "slow": "ss", "fast": "ff"}
NAME      = re.compile(r"(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<millivolts>\d+)V_"
                       r"(?P<minus>m?)(?P<degrees>\d+)(?:p(?P<fraction>\d+))?C")

# corners with a kit Liberty, whose header conventions and tables the checks read
KIT_LIBRARIES = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
FLIGHT        = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p20V_m40C", "typ_1p20V_125C")


def corner(name: str) -> Corner:
    """The corner a name gives; a process other than typ, slow or fast fails."""
    found = NAME.fullmatch(name)
    if found is None:
        raise KitError(f"unknown corner {name!r}: a corner is named like typ_1p20V_25C or fast_1p32V_m40C")
    if found["process"] not in PROCESSES:
        raise KitError(f"unknown corner {name!r}: process {found['process']!r} is not one of "
                       f"{', '.join(PROCESSES)}")
    vdd = float(f"{found['volts']}.{found['millivolts']}")
    temperature = float(f"{found['degrees']}.{found['fraction'] or 0}") * (-1 if found["minus"] else 1)
    reference = f"sg13g2_stdcell_{name}" if name in KIT_LIBRARIES else None
    process = PROCESSES[found["process"]]
    return Corner(name, process, vdd, temperature, reference, reference or _conventions(process, vdd))


def _conventions(process: str, vdd: float) -> str | None:
    """The kit library of the same process and supply, for a corner whose temperature the kit has no
    library at. The kit's three libraries differ in their header only in the nominal process, voltage
    and temperature and in the operating conditions' name, which the writer takes from the corner."""
    for name in KIT_LIBRARIES:
        found = NAME.fullmatch(name)
        if PROCESSES[found["process"]] == process and float(f"{found['volts']}.{found['millivolts']}") == vdd:
            return f"sg13g2_stdcell_{name}"
    return None


CORNERS = {name: corner(name) for name in FLIGHT}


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
