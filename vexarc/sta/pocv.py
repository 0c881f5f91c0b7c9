# ==============================================================================
# pocv.py  Sigma that OpenSTA applies to one cell arc
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from vexarc.kit.reference import liberty_text as text
from vexarc.sta.netlist import cell_logic
from vexarc.sta.tools import ToolError, _run, template

KINDS       = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES      = ("early", "late")
SIGMA_TYPES = ("early", "late", "early_and_late")
REPORTS     = {"rise_max": ("rise", "late"), "rise_min": ("rise", "early"),
               "fall_max": ("fall", "late"), "fall_min": ("fall", "early")}
AGREEMENT   = 2e-6          # printed sigma against the arrival shift (Liberty time unit)

TOP      = "pocv_arc"
INSTANCE = "u1"
LAUNCH   = "source"
CAPTURE  = "sink"


@dataclass
class AppliedSigma:
    """The sigma OpenSTA applied to one arc for one table kind and sense.

    In normal POCV mode OpenSTA moves a late value up and an early value down by
    quantile times the sigma it interpolates from the ocv_sigma table. Sigma here is
    that shift divided by the quantile and taken positive in both senses, so it
    compares directly with the Liberty table. A missing table is applied as exactly
    0, and OpenSTA gives no warning for it.

    The transition comes from the slew of the cell output pin, which OpenSTA merges
    over every arc into that pin, disabled ones included. With several timing groups
    from one pin it need not belong to the group whose delay was used.
    """
    kind: str
    sense: str
    nominal: float              # scalar mode (s)
    statistical: float          # normal mode (s)
    quantile: float
    sigma: float                # (s)
    printed: float | None       # sigma row of the report, delays only (s)


@dataclass
class Arc:
    delay: float                # cell output pin row (Liberty time unit)
    slew: float
    sigma: float | None         # sigma row, normal mode only


# ------------------------------------------------------------------------------
# Library and netlist
# ------------------------------------------------------------------------------

def _check_cell(library: Path, cell: str, pin: str, output: str, side: dict) -> None:
    if not library.exists():
        raise ToolError(f"library {library} does not exist")
    try:
        parsed = parse_liberty(library.read_text())
        logic = cell_logic(parsed)
    except Exception as error:
        raise ToolError(f"library {library} could not be read: {error}") from error
    if cell not in logic:
        raise ToolError(f"{library} has no cell {cell} with one output")
    found = logic[cell]
    if output != found.output:
        raise ToolError(f"{cell} drives {found.output}, not {output}")
    if pin not in found.inputs:
        raise ToolError(f"{cell} has no input {pin}")
    if pin in side:
        raise ToolError(f"{pin} of {cell} is both the launch pin and a side pin")
    unknown = sorted(set(side) - set(found.inputs))
    if unknown:
        raise ToolError(f"side pins {unknown} are not inputs of {cell}")
    untied = sorted(set(found.inputs) - set(side) - {pin})
    if untied:
        raise ToolError(f"side inputs {untied} of {cell} are not tied")
    bad = sorted(name for name, value in side.items() if value not in (0, 1))
    if bad:
        raise ToolError(f"side inputs {bad} of {cell} must be tied to 0 or 1")

    # OpenSTA drops a sigma table of any other sigma_type without a warning, so it fails here
    group = next(group for group in parsed.get_groups("cell") if text(group.args[0]) == cell)
    for timing in (timing for each in group.get_groups("pin") for timing in each.get_groups("timing")):
        for table in timing.groups:
            value = text(table["sigma_type"])
            if table.group_name.startswith("ocv_sigma_") and value and value not in SIGMA_TYPES:
                raise ToolError(f"{cell}: {table.group_name} has sigma_type {value!r}, which OpenSTA ignores")


def one_cell_netlist(cell: str, pin: str, output: str, side: dict) -> str:
    ties = "".join(f", .{name}(1'b{value})" for name, value in sorted(side.items()))
    return (f"module {TOP} ({LAUNCH}, {CAPTURE});\n"
            f"  input {LAUNCH};\n"
            f"  output {CAPTURE};\n"
            f"  {cell} {INSTANCE} (.{pin}({LAUNCH}){ties}, .{output}({CAPTURE}));\n"
            f"endmodule\n")


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

NUMBER   = r"-?\d+\.\d+"
PIN_ROW  = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
SIGMA    = re.compile(rf"^\s*({NUMBER})\s+sigma\s*$")
ARRIVAL  = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
FIXED    = [re.compile(pattern) for pattern in (
    r"^$",
    rf"^Startpoint: {LAUNCH} \(input port\)$",
    rf"^Endpoint: {CAPTURE} \(output port\)$",
    r"^Path Group: unconstrained$",
    r"^Slew\s+Delay\s+Variation\s+Time\s+Description$",
    r"^-+$",
    rf"^{NUMBER}\s+{NUMBER}\s+[\^v]\s+input external delay$",
    r"^\(Path is unconstrained\)$")]


def _sections(log: str, source: str) -> dict:
    parts = re.split(r"^=== (\S+)\s*$", log, flags=re.M)
    stray = [line.strip() for line in parts[0].splitlines() if line.strip()]
    if stray:
        raise ToolError(f"{source}: unparsed line {stray[0]!r}")
    found = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in (*REPORTS, "quantile") if name not in found]
    if missing:
        raise ToolError(f"{source}: OpenSTA printed no {', '.join(missing)}")
    return found


def parse_arc(name: str, report: str, cell: str, pin: str, output: str, normal: bool) -> Arc:
    """The cell row and sigma row of one report_checks -fields {slew variation input_pin}."""
    edge, sense = REPORTS[name]
    if "No paths found" in report:
        raise ToolError(f"{name}: OpenSTA found no path")
    rows, sigmas, arrival, kind = [], [], None, None
    for line in report.splitlines():
        stripped = line.strip()
        row, sigma, total = PIN_ROW.match(line), SIGMA.match(line), ARRIVAL.match(line)
        if row:
            rows.append(row)
        elif sigma:
            sigmas.append((len(rows), float(sigma[1])))
        elif total:
            arrival = float(total[1])
        elif stripped.startswith("Path Type:"):
            kind = stripped.split(":", 1)[1].strip()
        elif not any(pattern.match(stripped) for pattern in FIXED):
            raise ToolError(f"{name}: unparsed line {stripped!r}")

    wanted = [(LAUNCH, "in"), (f"{INSTANCE}/{pin}", cell), (f"{INSTANCE}/{output}", cell), (CAPTURE, "out")]
    if [(row[5], row[6]) for row in rows] != wanted:
        raise ToolError(f"{name}: path rows {[row[5] for row in rows]} are not {[place for place, _ in wanted]}")
    if kind != {"late": "max", "early": "min"}[sense]:
        raise ToolError(f"{name}: path type {kind!r} is not the {sense} one")
    if arrival is None:
        raise ToolError(f"{name}: no data arrival time")
    driven = rows[2]
    if driven[4] != {"rise": "^", "fall": "v"}[edge]:
        raise ToolError(f"{name}: {driven[5]} does not {edge}")

    # the sigma row is printed under the cell input pin row, in normal mode only
    if normal and [place for place, _ in sigmas] != [2]:
        raise ToolError(f"{name}: expected one sigma row under {INSTANCE}/{pin}, found {len(sigmas)}")
    if not normal and sigmas:
        raise ToolError(f"{name}: a sigma row was printed in scalar mode")
    return Arc(float(driven[2]), float(driven[1]), sigmas[0][1] if sigmas else None)


def parse_quantile(section: str) -> float:
    lines = [line.strip() for line in section.splitlines() if line.strip()]
    try:
        quantile = float(lines[0]) if len(lines) == 1 else None
    except ValueError:
        quantile = None
    if quantile is None or quantile <= 0:
        raise ToolError(f"OpenSTA printed no positive sta_pocv_quantile ({lines!r})")
    return quantile


# ------------------------------------------------------------------------------
# Applied sigma
# ------------------------------------------------------------------------------

def applied_sigma(library, cell: str, pin: str, output: str, side: dict, slew: float, load: float, folder,
                  time_scale: float, capacitance_scale: float) -> dict:
    """(kind, sense) -> AppliedSigma of the arc pin to output, from OpenSTA in scalar and normal mode.

    slew (s) drives pin and load (F) is placed on output; side maps every other input to 0 or 1.
    """
    library, folder = Path(library).resolve(), Path(folder)
    _check_cell(library, cell, pin, output, side)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.v"
    netlist.write_text(one_cell_netlist(cell, pin, output, side))

    arcs, quantiles = {}, {}
    for mode in ("scalar", "normal"):
        script = template("pocv.tcl").substitute(mode=mode, library=library, netlist=netlist.name, top=TOP,
                                                 launch=LAUNCH, capture=CAPTURE,
                                                 slew=f"{slew / time_scale:.9g}",
                                                 load=f"{load / capacitance_scale:.9g}")
        (folder / f"pocv_{mode}.tcl").write_text(script)
        log = _run(["sta", "-no_init", "-no_splash", "-exit", f"pocv_{mode}.tcl"], folder, f"pocv_{mode}.log")
        found = _sections(log, folder / f"pocv_{mode}.log")
        for name in REPORTS:
            arcs[mode, name] = parse_arc(name, found[name], cell, pin, output, mode == "normal")
        quantiles[mode] = parse_quantile(found["quantile"])

    quantile = quantiles["normal"]
    applied = {}
    for name, (edge, sense) in REPORTS.items():
        nominal, statistical = arcs["scalar", name], arcs["normal", name]
        sign = 1.0 if sense == "late" else -1.0
        for kind, before, after, printed in ((f"cell_{edge}", nominal.delay, statistical.delay, statistical.sigma),
                                             (f"{edge}_transition", nominal.slew, statistical.slew, None)):
            sigma = sign * (after - before) / quantile
            if printed is not None and abs(printed - sigma) > AGREEMENT:
                raise ToolError(f"{kind} {sense}: OpenSTA printed sigma {printed:.6f} but moved the delay by "
                                f"{quantile:g} x {sigma:.6f}")
            applied[kind, sense] = AppliedSigma(kind, sense, before * time_scale, after * time_scale, quantile,
                                                sigma * time_scale,
                                                None if printed is None else printed * time_scale)
    return applied
