# ==============================================================================
# tools.py  Yosys mapping and OpenSTA timing runs
# ==============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from liberty.parser import parse_liberty

from vexarc.logic.boolean import truth_table
from vexarc.sta.netlist import NetlistError, cell_logic

PROBLEM = re.compile(r"^(ABC: )?(warning|error)\b", re.I)


class ToolError(Exception):
    pass


def template(name: str) -> Template:
    return Template(resources.files("vexarc.sta").joinpath("templates", name).read_text())


def problems(log: str) -> list:
    """Every warning or error line of a Yosys, ABC or OpenSTA log."""
    return [line.strip() for line in log.splitlines() if PROBLEM.match(line.strip())]


def _run(command: list, folder: Path, log_name: str) -> str:
    if shutil.which(command[0]) is None:
        raise ToolError(f"{command[0]} is not on PATH")
    # Yosys's ABC can hang when TMPDIR is long, so its temporary files go to /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / log_name).write_text(log)
    found = problems(log)
    if run.returncode != 0 or found:
        shown = "; ".join(found[:5]) or (log.strip().splitlines() or ["no output"])[-1]
        raise ToolError(f"{command[0]} exited {run.returncode} with {len(found)} warning or error lines "
                        f"({shown}); see {folder / log_name}")
    return log


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def library_logic(path) -> dict:
    path = Path(path)
    if not path.exists():
        raise ToolError(f"library {path} does not exist")
    try:
        return cell_logic(parse_liberty(path.read_text()))
    except NetlistError:
        raise
    except Exception as error:
        raise ToolError(f"library {path} could not be read: {error}") from error


def two_input_gates(logic: dict) -> list:
    """Names of the library's two-input AND, NAND, OR and NOR cells, inverted inputs included: the
    gates that ABC covers its AND nodes with. A function true or false on exactly one of its four
    assignments is one of them."""
    from vexarc.logic.boolean import truth_table

    found = []
    for name, cell in logic.items():
        if len(cell.inputs) == 2 and sum(truth_table(cell.function, cell.inputs)) in (1, 3):
            found.append(name)
    return sorted(found)


def abc_lacks(logic: dict) -> list:
    """What a library lacks for ABC to map onto it: an inverter, a buffer and a two-input gate."""
    buffers, inverters = buffer_and_inverter(logic)
    return [kind for kind, found in (("an inverter", inverters), ("a buffer", buffers),
                                     ("a two-input AND, NAND, OR or NOR cell", two_input_gates(logic)))
            if not found]


def buffer_and_inverter(logic: dict) -> tuple:
    """Names of the library's single-input buffer and inverter cells."""
    buffers = sorted(name for name, cell in logic.items()
                     if len(cell.inputs) == 1 and cell.function.replace(" ", "") == cell.inputs[0])
    inverters = sorted(name for name, cell in logic.items()
                       if len(cell.inputs) == 1 and cell.function.replace(" ", "") in
                       (f"!{cell.inputs[0]}", f"{cell.inputs[0]}'", f"!({cell.inputs[0]})"))
    return buffers, inverters


# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

def map_design(library, design, top: str, folder, dont_use: tuple = ()) -> tuple:
    """Yosys and ABC map design onto library, without the cells dont_use names; returns the gate-level
    netlist and the library's logic."""
    library, design, folder = Path(library).resolve(), Path(design).resolve(), Path(folder)
    if not design.exists():
        raise ToolError(f"design {design} does not exist")
    if not re.search(rf"^\s*module\s+{re.escape(top)}(?![\w$])", design.read_text(), re.M):
        raise ToolError(f"design {design} defines no module {top}")
    logic = library_logic(library)
    unknown = [cell for cell in dont_use if cell not in logic]
    if unknown:
        raise ToolError(f"{library} holds no {', '.join(unknown)}, which the mapping is to leave out")
    lacking = abc_lacks({name: cell for name, cell in logic.items() if name not in dont_use})
    if lacking:
        raise ToolError(f"{library} lacks {' and '.join(lacking)}; ABC needs them, so {top} is not mapped")

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    netlist.unlink(missing_ok=True)
    script = template("map.ys").substitute(top=top, design=design, library=library, netlist=netlist.name,
                                           dont_use="".join(f" -dont_use {cell}" for cell in dont_use))
    (folder / "map.ys").write_text(script)
    _run(["yosys", "-q", "-l", "map.log", "map.ys"], folder, "map.out")
    # -q keeps ABC's own messages off the console, so the full log is read too
    found = problems((folder / "map.log").read_text())
    if found:
        raise ToolError(f"yosys logged {len(found)} warning or error lines ({'; '.join(found[:5])}); "
                        f"see {folder / 'map.log'}")
    if not netlist.exists():
        raise ToolError(f"yosys wrote no netlist {netlist}")
    return netlist, logic


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

@dataclass
class Point:
    pin: str
    edge: str               # rise or fall
    time: float             # arrival (s)
    slew: float | None      # (s)
    kind: str               # cell name, "in" or "out"


@dataclass
class TimedPath:
    name: str
    points: list
    arrival: float          # data arrival time (s)
    compared: bool = True   # matched across the SDF round trip

    @property
    def launch(self) -> Point:
        return self.points[0]

    @property
    def end(self) -> Point:
        return self.points[-1]

    @property
    def stages(self) -> list:
        """(instance, input pin, output pin) of every cell on the path."""
        found = []
        for before, after in zip(self.points, self.points[1:]):
            if after.kind in ("in", "out") or "/" not in after.pin:
                continue
            instance, pin = after.pin.rsplit("/", 1)
            if before.pin.startswith(instance + "/") and before.pin != after.pin:
                found.append((instance, before.pin.rsplit("/", 1)[1], pin))
        return found


ROW     = re.compile(r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+)+)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<kind>[^)]+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")


def parse_path(name: str, text: str, time_scale: float) -> TimedPath:
    """One path of report_checks -format full -fields {input_pins slew}."""
    if "No paths found" in text:
        raise ToolError(f"OpenSTA found no path for {name}")
    points, arrival = [], None
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            numbers = [float(value) for value in row["numbers"].split()]
            slew = numbers[0] * time_scale if len(numbers) == 3 else None
            points.append(Point(row["pin"], "rise" if row["edge"] == "^" else "fall", numbers[-1] * time_scale,
                                slew, row["kind"]))
            continue
        found = ARRIVAL.match(line)
        if found:
            arrival = float(found[1]) * time_scale
            break
    if arrival is None or len(points) < 2:
        raise ToolError(f"OpenSTA report of {name} has no path with a data arrival time")
    if points[0].kind != "in" or points[-1].kind != "out":
        raise ToolError(f"OpenSTA path {name} does not run from an input port to an output port")
    return TimedPath(name, points, arrival)


def parse_paths(name: str, text: str, time_scale: float) -> list:
    """Every path of one report, slowest first as OpenSTA lists them."""
    if "No paths found" in text or "Startpoint:" not in text:
        raise ToolError(f"OpenSTA found no path for {name}")
    return [parse_path(name, "Startpoint:" + block, time_scale) for block in text.split("Startpoint:")[1:]]


def time_design(library, netlist, top: str, slew: float, load: float, reports: dict, folder,
                time_scale: float, capacitance_scale: float, count: int = None, logic: dict = None) -> dict:
    """OpenSTA times each report before and after an SDF round trip; returns name -> [TimedPath].

    reports: name -> report_checks arguments; slew (s) on every input, load (F) on every output;
    count: the paths each report lists at most, where it is cut; logic: the library's, where already read.
    """
    library, netlist, folder = Path(library).resolve(), Path(netlist).resolve(), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commands = "\n".join(f'puts "=== {name}"\nreport_checks {arguments} -format full '
                         f"-fields {{input_pins slew}} -digits 6" for name, arguments in reports.items())
    script = template("time.tcl").substitute(top=top, library=library, netlist=netlist,
                                             slew=f"{slew / time_scale:.6g}",
                                             load=f"{load / capacitance_scale:.6g}",
                                             reports=commands, sdf=f"{top}.sdf")
    (folder / "time.tcl").write_text(script)
    log = _run(["sta", "-no_init", "-no_splash", "-exit", "time.tcl"], folder, "time.log")
    if not (folder / f"{top}.sdf").exists():
        raise ToolError(f"OpenSTA wrote no SDF for {top}")

    calculated, annotated = log.split("=== annotated", 1) if "=== annotated" in log else (log, "")
    paths = _sections(calculated, reports, time_scale)
    again = _sections(annotated, reports, time_scale)
    same_arrivals(paths, again, count, not_unate(logic or library_logic(library)))
    return paths


# SDF is written to 1 fs a delay, so a path of a few stages may move by a few fs
ROUND_TRIP = 10e-15


def identity(path: TimedPath) -> tuple:
    """A path as its start, end, edges and the pins it passes, whatever its place in a list."""
    return tuple((point.pin, point.edge) for point in path.points)


def not_unate(logic: dict) -> set:
    """(cell, pin) of every input on which its cell's function is neither positive nor negative unate."""
    found = set()
    for name, cell in logic.items():
        table = truth_table(cell.function, cell.inputs)
        for place, pin in enumerate(cell.inputs):
            step = 1 << (len(cell.inputs) - 1 - place)
            pairs = [(table[index], table[index | step]) for index in range(len(table)) if not index & step]
            if any(low < high for low, high in pairs) and any(low > high for low, high in pairs):
                found.add((name, pin))
    return found


def passes(path: TimedPath, pins: set) -> bool:
    """Whether the path enters a cell through one of pins, (cell, pin) pairs."""
    return any((after.kind, before.pin.rsplit("/", 1)[1]) in pins
               for before, after in zip(path.points, path.points[1:])
               if "/" in before.pin and before.kind == after.kind and before.pin.split("/")[0] == after.pin.split("/")[0]
               and before.pin != after.pin)


def same_arrivals(calculated: dict, annotated: dict, count: int = None, skipped: set = frozenset()) -> None:
    """Every path timed before the SDF round trip has the same arrivals after it, matched by identity.

    Paths of equal arrival may come back in another order. SDF holds one IOPATH delay per output edge
    and condition, so through a pin of skipped, (cell, pin) pairs on which the function is not unate,
    the two input edges share the larger delay; such paths are marked not compared. One identity can
    be listed more than once, through the conditional arcs of one pin, and those are matched slowest
    first. Where a report was cut at count paths, the paths at its fastest arrival may be cut
    differently, and each side may move by ROUND_TRIP, so those within twice that of it are not matched.
    """
    for name, found in calculated.items():
        again = annotated.get(name, [])
        cut = None
        if count is not None and found and again and (len(found) >= count or len(again) >= count):
            cut = max(min(path.arrival for path in found), min(path.arrival for path in again))
        for path in found + again:
            path.compared = not passes(path, skipped)
        before = _by_identity([path for path in found if path.compared])
        after = _by_identity([path for path in again if path.compared])
        for key in dict.fromkeys([*before, *after]):
            first, second = before.get(key, []), after.get(key, [])
            for one, other in zip(first, second):
                if len(one.points) != len(other.points) or any(
                        abs(x.time - y.time) > ROUND_TRIP for x, y in zip(one.points, other.points)):
                    raise ToolError(f"{name}: arrivals with the SDF read back differ from the calculated ones on "
                                    f"{_shown(one)}")
            for path in first[len(second):] + second[len(first):]:
                if cut is not None and path.arrival <= cut + 2 * ROUND_TRIP:
                    continue
                side = "before" if len(first) > len(second) else "after"
                raise ToolError(f"{name}: arrivals with the SDF read back differ from the calculated ones: "
                                f"{_shown(path)} is listed only {side} the round trip")


def _by_identity(paths: list) -> dict:
    found = {}
    for path in paths:
        found.setdefault(identity(path), []).append(path)
    return {key: sorted(listed, key=lambda path: -path.arrival) for key, listed in found.items()}


def _shown(path: TimedPath) -> str:
    return " ".join(f"{point.pin}{'^' if point.edge == 'rise' else 'v'}" for point in path.points)


def log_sections(log: str, source) -> dict:
    """Report name -> text of an OpenSTA log split at its '=== NAME' lines; a line before the first fails."""
    parts = log.split("=== ")
    stray = [line.strip() for line in parts[0].splitlines() if line.strip()]
    if stray:
        raise ToolError(f"{source}: unparsed line {stray[0]!r}")
    sections = {}
    for part in parts[1:]:
        name, _, text = part.partition("\n")
        if name.strip() in sections:
            raise ToolError(f"{source}: report {name.strip()} printed twice")
        sections[name.strip()] = text
    return sections


def _sections(text: str, reports: dict, time_scale: float) -> dict:
    parts = re.split(r"^=== (\S+)\s*$", text, flags=re.M)
    found = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in reports if name not in found]
    if missing:
        raise ToolError(f"OpenSTA printed no report for {', '.join(missing)}")
    return {name: parse_paths(name, found[name], time_scale) for name in reports}
