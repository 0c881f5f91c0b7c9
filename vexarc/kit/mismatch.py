# ==============================================================================
# mismatch.py  Kit mismatch sigmas of the MOS devices
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from vexarc.kit.paths import KitError
from vexarc.netlist.reader import NetlistError, parse_si

LIBRARY = "cornerMOSlv.lib"
PARAMETERS = ("delvto", "factuo", "w", "l")

# The kit draws each parameter with these agauss expressions. The sigmas
# below follow from them, so any other text in the kit stops the stage.
EXPRESSIONS = {
    "delvto": "agauss(0,{prefix}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "factuo": "agauss(1,{prefix}_factuo_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))",
    "w":      "agauss(w,{prefix}_dw_mm,(mm_ok!=1?0:1))",
    "l":      "agauss(l,{prefix}_dl_mm,(mm_ok!=1?0:1))",
}
COEFFICIENTS = {"delvto": "delvto_mm", "factuo": "factuo_mm", "w": "dw_mm", "l": "dl_mm"}

SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END   = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INCLUDE       = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM         = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)
DRAWN         = re.compile(r"\b(delvto|factuo|w|l)\s*=\s*'(agauss\([^']*\))'", re.IGNORECASE)


def model_prefix(model: str) -> str:
    """Parameter prefix of a kit device model: sg13_lv_nmos -> sg13g2_lv_nmos."""
    if not model.lower().startswith("sg13_"):
        raise KitError(f"{model} is not a kit MOS model")
    return "sg13g2_" + model.lower()[len("sg13_"):]


@dataclass(frozen=True)
class Mismatch:
    section: str
    coefficients: dict          # (prefix, parameter) -> the kit's _mm value

    def coefficient(self, model: str, parameter: str) -> float:
        key = (model_prefix(model), parameter)
        if key not in self.coefficients:
            raise KitError(f"{self.section} gives no {parameter} mismatch for {model}")
        return self.coefficients[key]

    def nominal(self, device, parameter: str) -> float:
        """Mean of the drawn parameter."""
        if parameter == "delvto":
            return 0.0
        if parameter == "factuo":
            return 1.0
        return _size(device, parameter)

    def sigma(self, device, parameter: str) -> float:
        coefficient = self.coefficient(device.model, parameter)
        if parameter in ("w", "l"):
            return coefficient
        area = _size(device, "m", 1.0) * _size(device, "l") * _size(device, "w") * 1e12
        return coefficient / area ** 0.5


def _size(device, key: str, default: float | None = None) -> float:
    if key not in device.params and default is not None:
        return default
    try:
        return device.size(key)
    except NetlistError as error:
        raise KitError(str(error)) from None


def section_lines(path: Path, section: str) -> list:
    inside, lines = False, []
    for line in Path(path).read_text(errors="replace").splitlines():
        start = SECTION_START.match(line)
        if start and start.group(1).lower() == section.lower():
            inside = True
            continue
        if inside and SECTION_END.match(line):
            return lines
        if inside:
            lines.append(line)
    raise KitError(f"{path} has no section {section}")


def read_mismatch(models: Path, section: str) -> Mismatch:
    """Mismatch coefficients of a _mismatch section, with the kit's draw expressions checked."""
    if not section.lower().endswith("_mismatch"):
        raise KitError(f"{section} is not a mismatch section; Monte Carlo needs a _mismatch section")
    models = Path(models)
    files = [models / match.group(1) for match in map(INCLUDE.match, section_lines(models / LIBRARY, section))
             if match]
    if not files:
        raise KitError(f"{section} in {models / LIBRARY} includes no file")

    params, drawn = {}, {}
    for path in files:
        if not path.exists():
            raise KitError(f"{section} includes {path}, which does not exist")
        for line in path.read_text(errors="replace").splitlines():
            match = PARAM.match(line)
            if match:
                params[match.group(1).lower()] = match.group(2)
            for name, expression in DRAWN.findall(line):
                drawn.setdefault(name.lower(), set()).add(re.sub(r"\s+", "", expression).lower())

    coefficients = {}
    for prefix in ("sg13g2_lv_nmos", "sg13g2_lv_pmos"):
        for parameter in PARAMETERS:
            expected = EXPRESSIONS[parameter].format(prefix=prefix)
            found = {text for text in drawn.get(parameter, set()) if prefix in text}
            if found != {expected}:
                raise KitError(f"{section}: {parameter} of {prefix} is drawn as {sorted(found) or 'nothing'}, "
                               f"not {expected}")
            name = f"{prefix}_{COEFFICIENTS[parameter]}"
            if name not in params:
                raise KitError(f"{section}: no .param {name}")
            try:
                coefficients[(prefix, parameter)] = parse_si(params[name])
            except NetlistError as error:
                raise KitError(f"{section}: {name}: {error}") from None
    return Mismatch(section, coefficients)
