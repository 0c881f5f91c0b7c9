# ==============================================================================
# cli.py  vexarc command line
# ==============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from vexarc.config import ConfigError, load
from vexarc.kit.header import read_header
from vexarc.kit.lef import cell_area
from vexarc.kit.paths import KitError, corner as corner_of
from vexarc.logic.arcs import analyse
from vexarc.netlist.reader import NetlistError, read_cell
from vexarc.report.arcs import arc_report
from vexarc.report.record import corner_notes, new_record, note_corners, write_record
from vexarc.spice.edge import EDGE, waveform_line, with_waveform

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def discover(config) -> dict:
    """Read and analyse every cell before anything is written."""
    cells = {}
    for name in config.cells:
        subckt = read_cell(config.kit.spice_netlist, name)
        cells[name] = (subckt, analyse(subckt))
    return cells


def write_arcs(config, cells: dict) -> None:
    folder = config.build / "arcs"
    folder.mkdir(parents=True, exist_ok=True)
    for name, (_, logic) in cells.items():
        (folder / f"{name}.json").write_text(json.dumps(logic.to_json(), indent=2) + "\n")


def print_arcs(cells: dict) -> None:
    for name, (_, logic) in cells.items():
        functions = ", ".join(f"{pin} = {text}" for pin, text in logic.functions.items())
        print(f"{name}: {functions}")
        print(f"  {'pin':<6}{'output':<8}{'sense':<16}{'classes':>8}  assignments per class")
        for arc in logic.arcs:
            counts = " ".join(str(len(klass.members)) for klass in arc.classes)
            print(f"  {arc.pin:<6}{arc.output:<8}{arc.sense:<16}{len(arc.classes):>8}  {counts}")


def command_arcs(arguments) -> int:
    config = load(arguments.config)
    cells = discover(config)
    write_arcs(config, cells)
    print_arcs(cells)
    return 0


def selected_corners(config, arguments) -> list:
    corners = config.corners
    if getattr(arguments, "corner", None):
        corners = [c for c in corners if c.name in arguments.corner]
        if len(corners) != len(arguments.corner):
            raise ConfigError(f"corners {arguments.corner} are not all in {config.path}")
    return corners


def stage_corners(config, arguments, stage: str, record: dict) -> list:
    """The selected corners at which a stage runs, each one left out said on the console and in the record;
    none at all is an error."""
    selected = selected_corners(config, arguments)
    running = [corner for corner in selected if corner in config.stage_corners(stage)]
    skipped = [f"Not run at {corner.name}: the {stage} gates, which {stage}_corners of configuration "
               f"{config.name} does not name." for corner in selected if corner not in running]
    for line in note_corners(record, running, skipped):
        print(f"  {line}")
    if not running:
        print(f"vexarc: error: no selected corner is in {stage}_corners of {config.path}", file=sys.stderr)
    return running


def corner_header(config, corner):
    if corner.conventions is None:
        raise ConfigError(f"{corner.name} has no kit library at its process and supply to take the header "
                          f"conventions from")
    return read_header(config.kit.liberty(corner.conventions))


# ------------------------------------------------------------------------------
# Toggles and coverage
# ------------------------------------------------------------------------------

def run_toggles(runner, corner, header, cells: dict) -> bool:
    from vexarc.characterise.toggle import check_toggles, toggle_lines

    rows = check_toggles(runner, corner, header, cells)
    print(f"  toggle check at {corner.name}: every member, both input edges, output past 10% and 90%")
    for line in toggle_lines(rows):
        print(f"    {line}")
    return all(row.passed for row in rows)


def run_coverage(config, corner, cells: dict) -> bool:
    from vexarc.liberty.coverage import CoverageError, check_coverage
    from vexarc.report.pending import PendingError

    # The two typical flight corners have no kit library, and the kit's arcs
    # do not change with the corner, so the typical one stands in.
    reference = corner.conventions or corner_of("typ_1p20V_25C").reference
    library = checked_library(config, corner)
    logic = {name: cell_logic for name, (_, cell_logic) in cells.items()}
    print(f"  kit arc coverage at {corner.name}: {library.relative_to(config.build.parent)} "
          f"against {reference}, with {config.pending.name} rows")
    try:
        lines, failed = check_coverage(config.kit.liberty(reference), library, logic, config.pending, corner.name)
    except (CoverageError, PendingError) as error:
        print(f"    error: {error}")
        return False
    for line in lines:
        print(f"    {line}")
    return not failed


def command_coverage(arguments) -> int:
    config = load(arguments.config)
    cells = discover(config)
    passed = True
    for corner in selected_corners(config, arguments):
        passed &= run_coverage(config, corner, cells)
    return 0 if passed else 1


def command_toggle(arguments) -> int:
    from vexarc.spice.runner import Runner

    config = load(arguments.config)
    cells = discover(config)
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    passed = True
    for corner in selected_corners(config, arguments):
        passed &= run_toggles(runner, corner, corner_header(config, corner), cells)
    return 0 if passed else 1


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def command_characterise(arguments, command: str = "characterise") -> int:
    from vexarc.characterise.flow import characterise, left_out as split_written
    from vexarc.characterise.nominal import write_grid
    from vexarc.liberty.writer import write_library
    from vexarc.spice.runner import Runner

    config = load(arguments.config)
    corners = selected_corners(config, arguments)
    if arguments.write_grids and len(corners) != 1:
        # each corner refines its own grid, and config/grids holds one grid a cell
        raise ConfigError(f"--write-grids takes one corner, and {len(corners)} are selected; name it with --corner")
    cells = discover(config)
    write_arcs(config, cells)
    if command == "run":
        print_arcs(cells)
    areas = {name: cell_area(config.kit.lef, name) for name in cells}
    record = new_record(config.name, f"vexarc {' '.join(arguments.argv)}", ROOT)
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    print(f"vexarc {command}: {config.name}, {len(cells)} cells, {len(corners)} corners, "
          f"{runner.workers} workers, commit {record['commit']}")

    for corner in corners:
        stages = not_run(config, corner, arguments)
        for line in note_corners(record, [corner], stages):
            print(f"  {line}")
        header = corner_header(config, corner)
        if not run_toggles(runner, corner, header, cells):
            print(f"vexarc {command}: a discovered member did not toggle at {corner.name}", file=sys.stderr)
            return 1
        grids = configured_grids(config, cells, header, arguments.kit_grid)

        started = time.time()
        results = characterise(runner, corner, header, cells, grids, areas)
        minutes = (time.time() - started) / 60

        written, left_out = split_written(results)
        if config.chains and corner in config.stage_corners("chain") and not arguments.no_fit:
            try:
                written, fits = fit_written(config, runner, corner, header, cells, written, record)
            except FitFailure as error:
                print(f"vexarc {command}: capacitance fit at {corner.name}: {error}", file=sys.stderr)
                return 1
            results.update(written)
            fit_report(config, corner, record, fits)
        tables = config.build / "tables" / corner.name
        sigma_source = ""
        if config.pocv and not arguments.no_sigma and corner in config.stage_corners("pocv"):
            from vexarc.characterise.pocv import SOURCE, PocvError, left_out_pins, write_sigma
            from vexarc.characterise.pocv import SAMPLES as pocv_samples, WRITTEN_SEED as pocv_seed
            from vexarc.kit.mismatch import read_mismatch
            from vexarc.report.pending import PendingError, read_pending
            try:
                mismatch = read_mismatch(config.kit.models, corner.mismatch_section)
                subckts = {name: subckt for name, (subckt, _) in cells.items()}
                write_sigma(runner, corner, header, subckts, mismatch, written, config.pocv, tables / "pocv.json",
                            left_out_pins(read_pending(config.pending), corner.name))
            except (PocvError, KitError, PendingError) as error:
                print(f"vexarc {command}: POCV at {corner.name}: {error}", file=sys.stderr)
                return 1
            sigma_source = SOURCE.format(section=corner.mismatch_section)
            record["seeds"]["pocv"], record["samples"]["pocv"] = pocv_seed, pocv_samples
        derate_source = ""
        if config.aocv and not arguments.no_derates and corner in config.stage_corners("aocv"):
            from vexarc.characterise.aocv import AocvError, DERATE_SOURCE, left_out_cells, write_derates
            from vexarc.characterise.aocv import SAMPLES as aocv_samples, WRITTEN_SEED as aocv_seed
            from vexarc.report.pending import PendingError, read_pending
            try:
                subckts = {name: subckt for name, (subckt, _) in cells.items()}
                derates = write_derates(runner, corner, header, subckts, written, config.aocv,
                                        tables / "aocv.json", left_out_cells(read_pending(config.pending), corner.name))
            except (AocvError, PendingError) as error:
                print(f"vexarc {command}: AOCV at {corner.name}: {error}", file=sys.stderr)
                return 1
            if derates:
                derate_source = DERATE_SOURCE.format(section=corner.mismatch_section)
                record["seeds"]["aocv"], record["samples"]["aocv"] = aocv_seed, aocv_samples
        # every cell that passed, for the gates; then the released library without the listed cells
        library = f"vexarc_{corner.name}"
        checked = write_library(config.build / "checked" / corner.name / f"{library}.lib", library, header,
                                corner, written, record, left_out, sigma_source, derate_source, purpose=CHECKED,
                                stages=stages)
        write_derate_file(checked, record, corner, written, derate_source, tables)
        print(f"  wrote {checked}")
        if not pending_left_out(config, command, written, left_out, corner):
            return 1
        path = write_library(config.build / "lib" / corner.name / f"{library}.lib", library, header, corner,
                             written, record, left_out, sigma_source, derate_source, stages=stages)
        write_derate_file(path, record, corner, written, derate_source, tables)
        from vexarc.liberty.release import ReleaseError, release_problems
        try:
            problems = release_problems(path, checked)
        except ReleaseError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"vexarc {command}: {problem}", file=sys.stderr)
        if problems:
            return 1
        tables.mkdir(parents=True, exist_ok=True)
        for name, result in results.items():
            arrays = {f"{g.pin}_{g.output}_{g.when or 'default'}_{kind}": g.tables[kind]
                      for g in result.groups for kind in g.tables}
            np.savez(tables / f"{name}.npz", slews=result.grid.slews, loads=result.grid.loads, **arrays)
            if arguments.write_grids and result.grid != grids[name]:
                # a cell whose configured grid needed no refinement keeps its file and its run line
                config.grids.mkdir(parents=True, exist_ok=True)
                write_grid(config.grids / f"{name}.toml", name, result.grid, header,
                           f"configuration {config.name}, commit {record['commit']}")

        summary = summarise(corner, results, minutes, record, runner.workers)
        print(summary)
        reports = config.build / "reports"
        reports.mkdir(parents=True, exist_ok=True)
        (reports / f"nominal-{corner.name}.txt").write_text(summary + "\n")
        spreads = arc_report(corner, results, record)
        print(spreads)
        (reports / f"arcs-{corner.name}.txt").write_text(spreads + "\n")
        checked = fanout_summary(corner, header, results, record)
        print(checked)
        (reports / f"fanout-{corner.name}.txt").write_text(checked + "\n")
        print(f"  wrote {path}")
        for item in left_out:
            print(f"  left out: {item}")

    write_record(config.build / "record.json", record)
    print(f"  ngspice processes {runner.processes}, core-seconds {runner.core_seconds:.0f}")
    for label, seconds in runner.stage_seconds.items():
        print(f"    {label}: {seconds:.0f} core-seconds")

    covered = all([run_coverage(config, corner, cells) for corner in corners])
    return 0 if covered else 1


class FitFailure(Exception):
    pass


STAGES = (("chain", "chains", "capacitance fit to the regime and fan-out chains", "no_fit"),
          ("pocv", "pocv", "POCV sigma tables", "no_sigma"),
          ("aocv", "aocv", "AOCV depth derates", "no_derates"))


def not_run(config, corner, arguments) -> list:
    """A line for each stage that a configuration names and that does not run at this corner, with why."""
    lines = []
    for stage, key, words, switch in STAGES:
        if not getattr(config, key):
            continue
        if corner not in config.stage_corners(stage):
            lines.append(f"Not run at {corner.name}: {words}, which {stage}_corners of configuration "
                         f"{config.name} does not name.")
        elif switch and getattr(arguments, switch, False):
            lines.append(f"Not run at {corner.name}: {words}, left out by --{switch.replace('_', '-')}.")
    return lines


CHECKED = ("Check library: every cell that passed its nominal and fan-out checks, including those that "
           "signoff/pending leaves out of the released library, whose cells are copied from it unchanged. "
           "signoff, kit arc coverage and the fan-out, chain, path, POCV and AOCV gates judge it; "
           "it is not released.")


def checked_library(config, corner) -> Path:
    return config.build / "checked" / corner.name / f"vexarc_{corner.name}.lib"


def pending_left_out(config, command: str, written: dict, left_out: list, corner) -> bool:
    """Drops from written every cell of a regime or fan-out chain left_out row, and of a timed-path row of
    this corner; False on a bad list."""
    from vexarc.characterise.fanout_chain import left_out_cells as chain_left_out
    from vexarc.characterise.regime import left_out_cells as regime_left_out
    from vexarc.report.pending import PendingError, corner_items, read_pending

    try:
        rows = read_pending(config.pending)
    except PendingError as error:
        print(f"vexarc {command}: {error}", file=sys.stderr)
        return False
    paths = {cell: reason for cell, reason in corner_items(rows, PATHS_LEFT_OUT, corner.name).items()
             if "/" not in cell}
    for check, found in (("regime chain", regime_left_out(rows)), ("fan-out chain", chain_left_out(rows)),
                         ("timed path", paths)):
        for cell, reason in found.items():
            if written.pop(cell, None) is not None:
                left_out.append(f"{cell} {check} miss, as signoff/pending lists it: {reason}")
    return True


def write_derate_file(library: Path, record: dict, corner, written: dict, derate_source: str, tables: Path) -> None:
    """The AOCV file beside a library, or none, with any file of an earlier run removed."""
    from vexarc.liberty.aocv import write_aocv

    stale = library.with_suffix(".aocv")
    if not derate_source:
        # a table file left by an earlier run must not stand beside a library without derates
        for leftover in (item for item in (stale, tables / "aocv.json") if item.exists()):
            leftover.unlink()
            print(f"  removed {leftover}, because this run writes no depth derates")
        return
    notes = [f"Generated by {record['command']} from chain Monte Carlo; do not edit.",
             f"Run: configuration {record['configuration']}, commit {record['commit']}, "
             f"started {record['started']}.",
             f"Corner {corner.name}: {derate_source}.",
             "rf_type is the edge at the cell arc's output; depths past 8 take the depth-8 value."]
    path = write_aocv(stale, library.stem,
                      {name: result.derates for name, result in written.items() if result.derates}, notes)
    print(f"  wrote {path}")


def fit_written(config, runner, corner, header, cells: dict, written: dict, record: dict) -> tuple[dict, list]:
    """The written cells with their chained pins fitted to the chain checks, and a PinFit per pin."""
    from vexarc.characterise.capacitance import CapacitanceError
    from vexarc.characterise.chains import ChainError, driver_member, selected_members
    from vexarc.characterise.fit import FitError, fit_corner
    from vexarc.characterise.flow import left_out as split_written, refit_points
    from vexarc.liberty.writer import write_library
    from vexarc.spice.runner import JobError
    from vexarc.sta.tools import ToolError

    def write(path, trial):
        return write_library(path, f"vexarc_{corner.name}", header, corner, trial, record, [],
                             purpose="Trial library of the capacitance fit; not released.")

    try:
        driver = driver_member(cells, "capacitance fit")
        chosen, notes = selected_members(cells, config.chains, set(written), "capacitance fit")
        for note in notes:
            print(f"  {note}")
        entries = [point.measured for result in written.values() for point in result.fanout]
        fitted, fits = fit_corner(runner, corner, header, driver, chosen, written, entries,
                                  config.build / "fit" / corner.name, write)
        fitted = refit_points(fitted)
    except (FitError, ChainError, CapacitanceError, JobError, ToolError) as error:
        raise FitFailure(str(error)) from error
    kept, misses = split_written(fitted)
    if misses:
        raise FitFailure("the fitted pin models miss the fan-out check: " + "; ".join(misses))
    return kept, fits


def fit_report(config, corner, record: dict, fits: list) -> None:
    from vexarc.report.fit import fit_lines, fit_markdown

    for line in fit_lines(fits):
        print(f"    {line}")
    reports = config.build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    path = reports / f"capacitance-fit-{corner.name}.md"
    path.write_text(fit_markdown(record, corner.name, fits))
    print(f"  wrote {path}")


def configured_grids(config, cells: dict, header, kit: bool = False) -> dict:
    """Each cell's grid from config/grids, or None where the kit grid is to be used."""
    from vexarc.characterise.nominal import read_grid

    grids = {}
    for name in cells:
        path = config.grids / f"{name}.toml"
        grids[name] = read_grid(path, header) if path.exists() and not kit else None
    return grids


def library_run(library: Path) -> str | None:
    """The run line of a written library's header comment."""
    comment = library.read_text().split("*/", 1)[0]
    runs = [line.strip()[len("Run: "):].rstrip(".") for line in comment.splitlines()
            if line.strip().startswith("Run: ")]
    return runs[0] if runs else None


def summarise(corner, results: dict, minutes: float, record: dict, workers: int) -> str:
    lines = [f"Nominal tables at {corner.name} ({minutes:.1f} min on {workers} workers)",
             f"Run: {record['command']}, configuration {record['configuration']}, commit {record['commit']}, "
             f"started {record['started']}"] + corner_notes(record, corner.name, blank=False) + [
             "Processes and core-s count this run's ngspice decks, none where the result cache served one.",
             f"{'cell':<18}{'grid':>7}{'passes':>8}{'processes':>11}{'core-s':>8}  worst centre error "
             f"(cell_rise, cell_fall, rise_transition, fall_transition) as a share of half the bound"]
    for name, result in results.items():
        grid = f"{len(result.grid.slews)}x{len(result.grid.loads)}"
        worst = ", ".join(f"{error.error / error.bound:.2f}" for error in result.worst)
        lines.append(f"{name:<18}{grid:>7}{result.passes:>8}{result.processes:>11}{result.core_seconds:>8.0f}  {worst}")
    return "\n".join(lines)


def fanout_summary(corner, header, results: dict, record: dict) -> str:
    from vexarc.characterise.capacitance import DRIVER, FANOUT, check_loads, fanout_lines

    loads = " and ".join(f"{load * 1e15:.4g} fF" for load in check_loads(header))
    lines = [f"Pin capacitance and fan-out check at {corner.name}",
             f"Run: {record['command']}, configuration {record['configuration']}, commit {record['commit']}"]
    lines += corner_notes(record, corner.name, blank=False) + [
             f"{DRIVER} drives {FANOUT} copies of each pin at every kit slew and state, with {loads} on each copy. "
             f"Worst delay point per pin edge against the driver's tables at the written capacitance (early and "
             f"late: table minus ngspice; of bound: share of the bound used, a range's gates included), and the "
             f"largest slew and receiver stage errors, which carry no bound"]
    lines += fanout_lines([point for result in results.values() for point in result.fanout])
    return "\n".join(lines)


def command_run(arguments) -> int:
    return command_characterise(arguments, "run")


# ------------------------------------------------------------------------------
# Kit error report
# ------------------------------------------------------------------------------

def command_report(arguments) -> int:
    from vexarc.report.histogram import HistogramError, kit_error_report

    config = load(arguments.config)
    markdown = Path(arguments.out) if arguments.out else config.build / "reports" / "kit-error.md"
    try:
        # signoff writes under the project's own build folder, whatever the configuration's build is
        signoff = config.path.resolve().parent.parent / "build" / "signoff" / arguments.signoff
        kit_error_report(signoff, config.build / "record.json",
                         [corner.name for corner in config.corners], markdown,
                         Path(arguments.before) if arguments.before else None)
    except HistogramError as error:
        print(f"vexarc report: error: {error}", file=sys.stderr)
        return 1
    print(f"  wrote {markdown} and {markdown.with_suffix('.png').name}")
    return 0


# ------------------------------------------------------------------------------
# Fan-out check of the written libraries
# ------------------------------------------------------------------------------

def command_fanout(arguments) -> int:
    from vexarc.characterise.capacitance import CapacitanceError, check_library, fanout_lines
    from vexarc.kit.header import parsed_liberty
    from vexarc.liberty.reader import LibertyError, pin_capacitances, read_written
    from vexarc.measure.crossing import MeasureError
    from vexarc.report.capacitance import capacitance_markdown
    from vexarc.spice.runner import JobError, Runner

    config = load(arguments.config)
    cells = discover(config)
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    record = new_record(config.name, f"vexarc {' '.join(arguments.argv)}", ROOT)
    passed, sections = True, []
    corners = selected_corners(config, arguments)
    for line in note_corners(record, corners):
        print(f"  {line}")
    try:
        for corner in corners:
            header = corner_header(config, corner)
            library = checked_library(config, corner)
            print(f"  fan-out check at {corner.name}: {library.relative_to(config.build.parent)}")
            capacitances, groups = read_written(library, header, when=True)
            points, problems, notes = check_library(runner, corner, header, cells, capacitances, groups)
            comment = library.read_text().split("*/", 1)[0]
            notes += [line.strip() for line in comment.splitlines() if line.strip().startswith("Left out:")]
            for line in fanout_lines(points) + notes:
                print(f"    {line}")
            for line in problems:
                print(f"    error: {line}")
            passed &= not problems
            kit = None
            if corner.reference:
                reference = config.kit.liberty(corner.reference)
                kit = pin_capacitances(parsed_liberty(str(reference)), header, list(capacitances),
                                       f"kit Liberty {reference}")
            sections.append((corner.name, header, capacitances, kit, points, notes, problems))
    except (CapacitanceError, LibertyError, JobError, MeasureError) as error:
        print(f"vexarc fanout: error: {error}", file=sys.stderr)
        return 1

    markdown = Path(arguments.out) if arguments.out else config.build / "reports" / "capacitance.md"
    markdown.parent.mkdir(parents=True, exist_ok=True)
    markdown.write_text(capacitance_markdown(record, sections))
    print(f"  wrote {markdown}")
    return 0 if passed else 1


# ------------------------------------------------------------------------------
# Regime and fan-out chains of the written libraries
# ------------------------------------------------------------------------------

def chain_command(arguments, command: str, check, lines, markdown_of, report: str) -> int:
    """One chain check on the configuration's chains pins; lines and markdown_of format its points."""
    from vexarc.characterise.chains import ChainError, driver_member, left_out_misses, run_corner, selected_members
    from vexarc.liberty.reader import LibertyError, read_written
    from vexarc.report.pending import PendingError, read_pending
    from vexarc.spice.runner import JobError, Runner
    from vexarc.sta.tools import ToolError

    config = load(arguments.config)
    if not config.chains:
        print(f"vexarc {command}: error: {config.path} names no chains pins", file=sys.stderr)
        return 1
    cells = discover(config)
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    record = new_record(config.name, f"vexarc {' '.join(arguments.argv)}", ROOT)
    passed, sections = True, []
    try:
        driver = driver_member(cells, check.name)
        corners = stage_corners(config, arguments, "chain", record)
        if not corners:
            return 1
        for corner in corners:
            header = corner_header(config, corner)
            library = checked_library(config, corner)
            print(f"  {check.name} at {corner.name}: {library.relative_to(config.build.parent)}")
            capacitances, _ = read_written(library, header)
            chosen, notes = selected_members(cells, config.chains, set(capacitances), check.name)
            points, cost = run_corner(check, runner, corner, header, library, driver, chosen,
                                      config.build / check.folder / corner.name)
            notes.append(cost)
            checked = {}
            for _, member in chosen:
                checked.setdefault(member.cell, set()).add(member.pin)
            problems, listed = left_out_misses(points, read_pending(config.pending), check.left_out, checked,
                                               {name: logic.inputs for name, (_, logic) in cells.items()})
            notes += listed
            for line in lines(points) + notes:
                print(f"    {line}")
            for line in problems:
                print(f"    error: {line}")
            passed &= not problems
            sections.append((corner.name, points, notes, problems))
    except (ChainError, LibertyError, PendingError, ToolError, JobError) as error:
        print(f"vexarc {command}: error: {error}", file=sys.stderr)
        return 1

    markdown = Path(arguments.out) if arguments.out else config.build / "reports" / report
    markdown.parent.mkdir(parents=True, exist_ok=True)
    markdown.write_text(markdown_of(record, sections))
    print(f"  wrote {markdown}")
    return 0 if passed else 1


def command_regime(arguments) -> int:
    from vexarc.characterise.regime import CHECK
    from vexarc.report.regime import regime_lines, regime_markdown

    return chain_command(arguments, "regime", CHECK, regime_lines, regime_markdown, "regime.md")


def command_fanout_chain(arguments) -> int:
    from vexarc.characterise.fanout_chain import CHECK
    from vexarc.report.fanout_chain import chain_lines, fanout_chain_markdown

    return chain_command(arguments, "fanout-chain", CHECK, chain_lines, fanout_chain_markdown, "fanout-chain.md")


# ------------------------------------------------------------------------------
# Mapping and timed paths
# ------------------------------------------------------------------------------

def command_paths(arguments) -> int:
    from vexarc.characterise.nominal import MIDDLE, kit_grid
    from vexarc.report.paths import paths_markdown
    from vexarc.spice.runner import Runner
    from vexarc.sta.paths import check_design, hazard_text, path_lines

    config = load(arguments.config)
    designs = chosen_designs(arguments)
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    record = new_record(config.name, f"vexarc {' '.join(arguments.argv)}", ROOT)
    passed, sections = True, []
    corners = selected_corners(config, arguments)
    for line in note_corners(record, corners):
        print(f"  {line}")
    for corner in corners:
        header = corner_header(config, corner)
        kit = kit_grid(header)
        slew, output_load = kit.slews[MIDDLE], kit.loads[MIDDLE]
        library = checked_library(config, corner)
        shown = library.relative_to(config.path.resolve().parent.parent)
        run = library_run(library) if library.exists() else None
        shown = f"{shown} ({run})" if run else shown
        released = config.build / "lib" / corner.name / library.name
        note, problem = library_mapping(config, corner, released)
        print(f"  timed paths at {corner.name} on {shown}")
        print(f"    released library: {note or problem}")
        passed &= not problem
        problems = [problem] if problem else []
        # a check library that ABC cannot map, because the cells it needs are left out on listed misses,
        # stands on the pending list by name, and no path is timed at its corner
        unmapped, trouble = library_mapping(config, corner, library, checked=True) if library.exists() else ("", "")
        if trouble:
            print(f"    error: check library: {trouble}")
            passed, problems = False, problems + [f"check library: {trouble}"]
        if unmapped.startswith("lacks"):
            print(f"    check library {unmapped}")
            print(f"    not run at {corner.name}: no design is mapped, so no path is timed")
        without, trouble = paths_left_out(config, corner, library)
        for cell, reason in without.items():
            print(f"    mapped without {cell}: {PATHS_LEFT_OUT}{cell}/{corner.name} stands: {reason}")
        if trouble:
            print(f"    error: {trouble}")
            passed, problems = False, problems + [trouble]
        checked = []
        for design in designs if not unmapped.startswith("lacks") else []:
            found = check_design(design, library, corner, header, config.kit.spice_netlist, runner,
                                 config.build / "paths" / corner.name / design.top, slew, output_load, ROOT,
                                 tuple(without))
            print(f"    {design.top} mapped: {found.mapping}")
            for line in path_lines(found.checks) if found.checks else []:
                print(f"      {line}")
            for check in found.checks:
                for refused in check.refused:
                    shown_hazards = ", ".join(hazard_text(hazard) for hazard in refused.hazards)
                    print(f"      refused {refused.path.name} {refused.path.launch.pin} to {refused.path.end.pin} "
                          f"({refused.kind} {refused.side}): {shown_hazards}")
                if check.fails:
                    pin, error = check.worst
                    found.problems.append(f"{check.label}: OpenSTA {check.path.arrival * 1e12:.2f} ps, ngspice "
                                          f"{check.spice * 1e12:.2f} ps, {100 * check.error:+.1f}% at the end, "
                                          f"{100 * error:+.1f}% at {pin}")
            for line in found.problems:
                print(f"      error: {line}")
            passed &= not found.problems
            checked.append(found)
        sections.append((corner.name, shown, slew, output_load, checked, problems, note,
                         unmapped if unmapped.startswith("lacks") else "",
                         [f"{cell} ({PATHS_LEFT_OUT}{cell}/{corner.name}: {reason})"
                          for cell, reason in without.items()]))

    markdown = Path(arguments.out) if arguments.out else config.build / "reports" / "timed-paths.md"
    markdown.parent.mkdir(parents=True, exist_ok=True)
    markdown.write_text(paths_markdown(record, sections))
    print(f"  wrote {markdown}")
    return 0 if passed else 1


def chosen_designs(arguments) -> list:
    """The designs of --design and --top, in pairs; the adder where none is given."""
    from vexarc.sta.paths import ADDER, DESIGNS, Design

    files, tops = arguments.design or [], arguments.top or []
    if len(files) != len(tops):
        raise ConfigError(f"--design is given {len(files)} times and --top {len(tops)} times; each design "
                          "needs its top")
    if arguments.pair and len(files) != 1:
        raise ConfigError("--pair names a path of one design, so it needs exactly one --design")
    if not files:
        return [ADDER]
    chosen = []
    for file, top in zip(files, tops):
        path = Path(file).resolve()
        known = [design for design in DESIGNS if (ROOT / design.file).resolve() == path and design.top == top]
        if arguments.pair:
            chosen.append(Design(str(path), top, tuple(arguments.pair)))
        else:
            chosen.append(Design(str(path), top, *((known[0].pair, known[0].pair_name) if known else ())))
    return chosen


PATHS_LEFT_OUT = "project:left_out:paths/"


def paths_left_out(config, corner, library: Path) -> tuple[dict, str]:
    """(CELL -> reason, problem) of the project:left_out:paths/CELL/CORNER rows of one corner: cells whose
    model misses the timed-path gate there, which the designs are mapped without and the released library
    leaves out. A row must name its corner, and a cell of the configuration must be in the check library;
    rows of cells that the configuration does not hold belong to another configuration."""
    from vexarc.report.pending import PendingError, corner_rows, read_pending
    from vexarc.sta.tools import ToolError, library_logic

    try:
        rows = read_pending(config.pending)
        found = {cell: row for cell, row in corner_rows(rows, PATHS_LEFT_OUT, corner.name).items()
                 if cell in config.cells}
        everywhere = [row.key for row in rows if row.key.startswith(PATHS_LEFT_OUT)
                      and "/" not in row.key[len(PATHS_LEFT_OUT):]]
        if everywhere:
            return {}, f"{', '.join(everywhere)}: a timed-path row must name its corner"
        absent = [cell for cell in found if cell not in library_logic(library)] if found else []
    except (PendingError, ToolError) as error:
        return {}, str(error)
    if absent:
        return {}, (f"{', '.join(PATHS_LEFT_OUT + cell + '/' + corner.name for cell in absent)} stands, but "
                    f"{library} holds no such cell")
    return {cell: row.reason for cell, row in found.items()}, ""


def library_mapping(config, corner, library: Path, checked: bool = False) -> tuple[str, str]:
    """(note, problem) on whether ABC can map a library, against its project:mapping row: NAME/CORNER for
    the released library, NAME/CORNER/checked for the check library."""
    from vexarc.report.pending import PendingError, read_pending
    from vexarc.sta.tools import ToolError, abc_lacks, library_logic

    key = f"project:mapping:{config.name}/{corner.name}" + ("/checked" if checked else "")
    try:
        rows = [row for row in read_pending(config.pending) if row.key == key]
        lacking = " and ".join(abc_lacks(library_logic(library)))
    except (PendingError, ToolError) as error:
        return "", str(error)
    if lacking and rows:
        return f"lacks {lacking}, so ABC cannot map it; {key} stands: {rows[0].reason}", ""
    if lacking:
        return "", f"{library} lacks {lacking}, so ABC cannot map it, and {key} is not on the pending list"
    if rows:
        return "", f"{key} stands on the pending list, but ABC can map {library}"
    return "holds an inverter, a buffer and a two-input gate, so ABC can map it", ""


# ------------------------------------------------------------------------------
# POCV and AOCV gates
# ------------------------------------------------------------------------------

def run_gates(arguments, stage: str, selected: str, check_corner, lines, markdown, errors: tuple) -> int:
    """The gates of one Monte Carlo stage on each written library, a report, and a failure on any miss.

    check_corner(config, runner, corner, header, subckts, library) gives a check with .failures.
    """
    from vexarc.spice.runner import JobError, Runner
    from vexarc.sta.tools import ToolError

    config = load(arguments.config)
    cells = discover(config)
    if not getattr(config, stage):
        print(f"vexarc {stage}: error: {config.path} selects no {selected} for {stage.upper()}", file=sys.stderr)
        return 1
    subckts = {name: subckt for name, (subckt, _) in cells.items()}
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    record = new_record(config.name, f"vexarc {' '.join(arguments.argv)}", ROOT)
    passed, sections = True, []
    corners = stage_corners(config, arguments, stage, record)
    if not corners:
        return 1
    for corner in corners:
        header = corner_header(config, corner)
        library = checked_library(config, corner)
        print(f"  {stage.upper()} gates at {corner.name}: {library.relative_to(config.path.resolve().parent.parent)}")
        try:
            check = check_corner(config, runner, corner, header, subckts, library)
        except (KitError, ToolError, JobError, *errors) as error:
            print(f"    error: {error}")
            passed = False
            continue
        for line in lines(check):
            print(f"    {line}")
        passed &= not check.failures
        sections.append(check)

    report = Path(arguments.out) if arguments.out else config.build / "reports" / f"{stage}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(record, sections, passed))
    print(f"  wrote {report}")
    return 0 if passed else 1


def command_pocv(arguments) -> int:
    from vexarc.characterise.pocv import PocvError, check_library, read_choice
    from vexarc.kit.mismatch import read_mismatch
    from vexarc.liberty.reader import LibertyError, read_sigma
    from vexarc.report.pocv import pocv_lines, pocv_markdown

    def check_corner(config, runner, corner, header, subckts, library):
        choice = read_choice(config.build / "tables" / corner.name / "pocv.json")
        sigma = read_sigma(library, header)
        mismatch = read_mismatch(config.kit.models, corner.mismatch_section)
        return check_library(runner, corner, header, subckts, mismatch, choice, sigma, library,
                             config.build / "pocv" / corner.name, arguments.spread)

    return run_gates(arguments, "pocv", "timing group", check_corner, pocv_lines, pocv_markdown,
                     (PocvError, LibertyError))


def command_aocv(arguments) -> int:
    from vexarc.characterise.aocv import AocvError, check_library, read_record
    from vexarc.liberty.aocv import AocvFileError, read_aocv
    from vexarc.liberty.reader import LibertyError, read_derates
    from vexarc.report.aocv import aocv_lines, aocv_markdown
    from vexarc.sta.aocv import playback

    def check_corner(config, runner, corner, header, subckts, library):
        def play(path, setting, table, folder):
            member = setting.member
            return playback(path, member.cell, member.pin, member.output, dict(member.side), member.sense,
                            setting.depth, setting.slew, setting.extra, table, folder, header.time_scale,
                            header.capacitance_scale)

        chains = read_record(config.build / "tables" / corner.name / "aocv.json")
        aocv = read_aocv(library.with_suffix(".aocv"), library.stem)
        liberty = read_derates(library)
        return check_library(runner, corner, header, subckts, chains, aocv, liberty, library,
                             config.build / "aocv" / corner.name, play, arguments.spread)

    return run_gates(arguments, "aocv", "cell", check_corner, aocv_lines, aocv_markdown,
                     (AocvError, AocvFileError, LibertyError))


# ------------------------------------------------------------------------------
# Four-NAND2 experiment
# ------------------------------------------------------------------------------

def command_experiment(arguments) -> int:
    from vexarc.characterise.aocv import AocvError, left_out_cells
    from vexarc.characterise.experiment import (CELL, CHAIN_SLEW, OUTPUT, PINS, STAGES, ExperimentError,
                                                depth_table, run_study)
    from vexarc.characterise.flow import characterise
    from vexarc.characterise.nominal import kit_grid
    from vexarc.liberty.reader import LibertyError, read_sigma
    from vexarc.report.experiment import experiment_markdown
    from vexarc.report.pending import PendingError, read_pending
    from vexarc.spice.runner import JobError, Runner
    from vexarc.sta.aocv import time_chain
    from vexarc.sta.tools import ToolError

    config = load(arguments.config)
    if CELL not in config.cells:
        raise ConfigError(f"{config.path} does not hold {CELL}")
    corner = next((corner for corner in config.corners if corner.name == "typ_1p20V_25C"), None)
    if corner is None:
        raise ConfigError(f"{config.path} does not hold the corner typ_1p20V_25C")
    header = corner_header(config, corner)
    library = checked_library(config, corner)
    cells = discover(config)
    runner = Runner(config.kit, config.build, arguments.workers or config.workers)
    record = new_record(config.name, f"vexarc {' '.join(arguments.argv)}", ROOT)
    for line in note_corners(record, [corner]):
        print(f"  {line}")
    folder = config.build / "experiment" / corner.name
    print(f"  four-NAND2 experiment at {corner.name}: {library}")
    try:
        if not library.exists():
            raise ExperimentError(f"{library} does not exist; vexarc run {arguments.config} writes it")
        sigma = read_sigma(library, header)
        missing = [pin for pin in PINS if (CELL, pin, OUTPUT, "") not in sigma]
        if missing:
            raise ExperimentError(f"{library.name} holds no ocv_sigma tables for {CELL} {', '.join(missing)}, "
                                  f"which the configuration's pocv key must select")

        # The AOCV stage's chain needs the nominal results, which the cache serves after vexarc run.
        areas = {name: cell_area(config.kit.lef, name) for name in cells}
        results = characterise(runner, corner, header, cells, configured_grids(config, cells, header), areas,
                               log=lambda line: None)
        subckt, logic = cells[CELL]
        derates = depth_table(runner, corner, header, subckt, results[CELL])
        left_out = left_out_cells(read_pending(config.pending), corner.name).get(CELL)

        def timed(member, table, mode):
            return time_chain(library, CELL, member.pin, OUTPUT, dict(member.side), member.sense, STAGES,
                              kit_grid(header).slews[CHAIN_SLEW], 0.0, table, folder / member.pin,
                              header.time_scale, header.capacitance_scale, mode, load_copy=True)

        studies = [run_study(runner, corner, header, subckt, logic, pin, timed, derates.table) for pin in PINS]
        text = experiment_markdown(record, corner, library.name, library_run(library) or "run not stated", subckt,
                                   studies, derates, left_out)
    except (ExperimentError, AocvError, LibertyError, PendingError, ToolError, JobError) as error:
        print(f"vexarc experiment: error: {error}", file=sys.stderr)
        return 1

    markdown = Path(arguments.out) if arguments.out else config.build / "reports" / "four-nand2.md"
    markdown.parent.mkdir(parents=True, exist_ok=True)
    markdown.write_text(text)
    print(f"  wrote {markdown}")
    return 0


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Input edge
# ------------------------------------------------------------------------------

SIGNOFF_CONFIGURATIONS = ("signoff/sample.toml", "signoff/vexarc.toml")


def command_edge(arguments) -> int:
    print(f"input edge: {EDGE.name}, (time, share of swing) with the 20-80% span as the time unit")
    print(waveform_line(EDGE))
    if arguments.write:
        for name in SIGNOFF_CONFIGURATIONS:
            path = ROOT / name
            path.write_text(with_waveform(path.read_text(), EDGE))
            print(f"wrote {name}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="vexarc")
    commands = parser.add_subparsers(dest="command", required=True)

    arcs = commands.add_parser("arcs", help="discover arcs from the netlists")
    arcs.add_argument("config")
    arcs.set_defaults(handler=command_arcs)

    for name, handler, text in (("toggle", command_toggle, "toggle every discovered member in ngspice"),
                                ("coverage", command_coverage, "kit arcs against discovery and written Liberty")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("config")
        sub.add_argument("--corner", action="append", help="limit to this corner (repeatable)")
        if name == "toggle":
            sub.add_argument("--workers", type=int, default=0, help="ngspice workers (default: cores)")
        sub.set_defaults(handler=handler)

    for name, handler in (("characterise", command_characterise), ("run", command_run)):
        sub = commands.add_parser(name, help="nominal tables and Liberty" if name == "characterise"
                                  else "every stage of a configuration")
        sub.add_argument("config")
        sub.add_argument("--corner", action="append", help="limit to this corner (repeatable)")
        sub.add_argument("--workers", type=int, default=0, help="ngspice workers (default: cores)")
        sub.add_argument("--write-grids", action="store_true", help="write refined grids to config/grids")
        sub.add_argument("--kit-grid", action="store_true", help="start from the kit grid, not config/grids")
        sub.add_argument("--no-sigma", action="store_true", help="write no POCV sigma tables")
        sub.add_argument("--no-derates", action="store_true", help="write no AOCV depth derates")
        sub.add_argument("--no-fit", action="store_true", help="write the fan-out check's pin models, without "
                         "their fit to the regime and fan-out chains")
        sub.set_defaults(handler=handler)

    report = commands.add_parser("report", help="error against the kit tables from a signoff run")
    report.add_argument("config")
    report.add_argument("--signoff", required=True, help="signoff run name under build/signoff")
    report.add_argument("--out", help="markdown path (default: build/reports/kit-error.md)")
    report.add_argument("--before", help="an earlier kit error report whose medians are set beside this run's")
    report.set_defaults(handler=command_report)

    for name, handler, text, markdown in (
            ("fanout", command_fanout, "fan-out check of the written libraries against ngspice", "capacitance.md"),
            ("regime", command_regime, "regime chain of the written libraries against ngspice", "regime.md"),
            ("fanout-chain", command_fanout_chain, "fan-out chain of the written libraries against ngspice",
             "fanout-chain.md"),
            ("paths", command_paths, "map a design, time it in OpenSTA and check its paths in ngspice",
             "timed-paths.md")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("config")
        sub.add_argument("--corner", action="append", help="limit to this corner (repeatable)")
        sub.add_argument("--workers", type=int, default=0, help="ngspice workers (default: cores)")
        sub.add_argument("--out", help=f"markdown path (default: build/reports/{markdown})")
        if name == "paths":
            sub.add_argument("--design", action="append", help="Verilog file of a design (repeatable, each with "
                             "its --top; default tests/cases/adder2.v)")
            sub.add_argument("--top", action="append", help="top module of the --design before it")
            sub.add_argument("--pair", nargs=2, metavar=("FROM", "TO"),
                             help="ports of a named path of the one design, timed rising and falling")
        sub.set_defaults(handler=handler)

    for name, handler, text, spread in (
            ("pocv", command_pocv, "reseed check and OpenSTA gate of the written sigma tables",
             "sg13g2_nand4_1 D-Y"),
            ("aocv", command_aocv, "playback gates of the written depth derates in OpenSTA",
             "the sg13g2_nand4_1 chain")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("config")
        sub.add_argument("--corner", action="append", help="limit to this corner (repeatable)")
        sub.add_argument("--workers", type=int, default=0, help="ngspice workers (default: cores)")
        sub.add_argument("--spread", action="store_true",
                         help=f"also run three more seeds on {spread} for the seed-to-seed spread")
        sub.add_argument("--out", help=f"markdown path (default: build/reports/{name}.md)")
        sub.set_defaults(handler=handler)

    edge = commands.add_parser("edge", help="print the input edge, or write it into the signoff configurations")
    edge.add_argument("--write", action="store_true", help="set [models] waveform in signoff/sample.toml and "
                      "signoff/vexarc.toml")
    edge.set_defaults(handler=command_edge)

    experiment = commands.add_parser("experiment", help="the four-NAND2 chain of the statistical delay paper")
    experiment.add_argument("study", choices=["four-nand2"])
    experiment.add_argument("config", nargs="?", default="config/experiment.toml")
    experiment.add_argument("--workers", type=int, default=0, help="ngspice workers (default: cores)")
    experiment.add_argument("--out", help="markdown path (default: build/reports/four-nand2.md)")
    experiment.set_defaults(handler=command_experiment)

    arguments = parser.parse_args(argv)
    arguments.argv = list(sys.argv[1:] if argv is None else argv)
    try:
        return arguments.handler(arguments)
    except (ConfigError, KitError, NetlistError) as error:
        print(f"vexarc: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
