# ==============================================================================
# header.py  Kit Liberty header conventions
# ==============================================================================

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from vexarc.kit.paths import KitError

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"


@dataclass
class KitHeader:
    library: str
    time_unit: str
    capacitive_load_unit: tuple        # (1, "pf")
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold: dict              # percent, by edge
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: str
    default_max_transition: float
    default_max_capacitance: float
    delay_template: str
    delay_index_1: list                # input transitions, in time_unit
    delay_index_2: list                # loads, in capacitive_load_unit

    @property
    def time_scale(self) -> float:
        return _scale(self.time_unit, "s")

    @property
    def capacitance_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return float(value) * _scale(unit, "f")


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _scale(text: str, base: str) -> float:
    text = str(text).strip('"').strip().lower()
    number = "".join(ch for ch in text if ch.isdigit() or ch == ".") or "1"
    rest = text[len(number):] if text.startswith(number) else text
    prefix = rest[:-1] if rest.endswith(base) else rest
    if prefix not in _PREFIX:
        raise KitError(f"unit {text!r} not understood")
    return float(number) * _PREFIX[prefix]


def _text(value) -> str:
    return str(value).strip('"')


def _numbers(value) -> list:
    if isinstance(value, list):
        value = value[0]
    return [float(item) for item in _text(value).split(",")]


@lru_cache(maxsize=8)
def parsed_liberty(path: str):
    if not Path(path).exists():
        raise KitError(f"kit Liberty {path} does not exist")
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as error:
        raise KitError(f"kit Liberty {path} could not be read: {error}") from error


def read_header(path) -> KitHeader:
    library = parsed_liberty(str(path))

    def get(name):
        value = library[name]
        if value is None:
            raise KitError(f"{path}: header has no {name}")
        return value

    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    template = templates.get(DELAY_TEMPLATE)
    if template is None:
        raise KitError(f"{path}: no lu_table_template {DELAY_TEMPLATE}")
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path}: expected one operating_conditions group, found {len(conditions)}")
    load_unit = get("capacitive_load_unit")

    return KitHeader(
        library=_text(library.args[0]),
        time_unit=_text(get("time_unit")),
        capacitive_load_unit=(float(load_unit[0]), str(load_unit[1])),
        voltage_unit=_text(get("voltage_unit")),
        current_unit=_text(get("current_unit")),
        leakage_power_unit=_text(get("leakage_power_unit")),
        pulling_resistance_unit=_text(get("pulling_resistance_unit")),
        input_threshold={"rise": float(get("input_threshold_pct_rise")), "fall": float(get("input_threshold_pct_fall"))},
        output_threshold={"rise": float(get("output_threshold_pct_rise")), "fall": float(get("output_threshold_pct_fall"))},
        slew_lower={"rise": float(get("slew_lower_threshold_pct_rise")), "fall": float(get("slew_lower_threshold_pct_fall"))},
        slew_upper={"rise": float(get("slew_upper_threshold_pct_rise")), "fall": float(get("slew_upper_threshold_pct_fall"))},
        slew_derate=float(get("slew_derate_from_library")),
        nom_process=float(get("nom_process")),
        nom_temperature=float(get("nom_temperature")),
        nom_voltage=float(get("nom_voltage")),
        operating_conditions=_text(conditions[0].args[0]),
        default_max_transition=float(get("default_max_transition")),
        default_max_capacitance=float(get("default_max_capacitance")),
        delay_template=DELAY_TEMPLATE,
        delay_index_1=_numbers(template["index_1"]),
        delay_index_2=_numbers(template["index_2"]),
    )
