# ==============================================================================
# histogram.py  Error against the kit tables and fresh ngspice
# ==============================================================================

import csv
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from vexarc.characterise.nominal import ARC_PERCENT, ARC_SECONDS, KINDS
from vexarc.kit.paths import KitError, corner as corner_of
from vexarc.report.record import corner_notes

HEADER           = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
RECORD_KEYS      = ("configuration", "command", "commit", "started")
REPORT_KEYS      = ("version", "name", "verdict", "figures", "checks")
QUANTITIES       = ("delay", "slew")
EDGES            = ("rise", "fall")

FIGURE_TOLERANCE = 0.01      # percentage points against signoff's figure
PLAIN_BOUND      = 25.0      # percent, median over plain netlists

BIN_WIDTH        = 2.5       # percent
BIN_LIMIT        = 25.0      # percent, outer bins beyond
BAR_WIDTH        = 40


class HistogramError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    kind: str
    index: str
    own: float
    kit: float

    @property
    def signed(self) -> float:
        return (self.own - self.kit) / self.kit * 100

    @property
    def error(self) -> float:
        return abs(self.own - self.kit) / abs(self.kit) * 100


def finite(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_reference(path) -> list:
    path = Path(path)
    if not path.exists():
        raise HistogramError(f"{path} does not exist")
    entries = []
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != HEADER:
            raise HistogramError(f"{path}:1: header {header} is not {','.join(HEADER)}")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if len(row) != len(HEADER):
                raise HistogramError(f"{where}: {len(row)} fields, expected {len(HEADER)}")
            cell, arc, _, kind, index, own, kit = row
            if kind not in KINDS:
                raise HistogramError(f"{where}: unknown table kind {kind!r}")
            if len(index.split()) != 2 or not all(part.isdigit() for part in index.split()):
                raise HistogramError(f"{where}: index {index!r} is not two grid indices")
            try:
                own_ps, kit_ps = finite(own), finite(kit)
            except ValueError:
                raise HistogramError(f"{where}: own {own!r} or kit {kit!r} is not a number") from None
            if kit_ps == 0:
                raise HistogramError(f"{where}: kit value is zero")
            entries.append(Entry(cell, arc, kind, index, own_ps, kit_ps))
    if not entries:
        raise HistogramError(f"{path}: no rows")
    return entries


def kind_medians(entries: list) -> dict:
    medians = {}
    for kind in KINDS:
        errors = [entry.error for entry in entries if entry.kind == kind]
        medians[kind] = (len(errors), statistics.median(errors) if errors else None)
    return medians


def arc_medians(entries: list) -> list:
    groups = {}
    for entry in entries:
        groups.setdefault((entry.cell, entry.arc, entry.kind), []).append(entry.error)
    return [(cell, arc, kind, len(errors), statistics.median(errors))
            for (cell, arc, kind), errors in sorted(groups.items())]


def overall_median(entries: list) -> float:
    return statistics.median(entry.error for entry in entries)


def figure_key(corner: str) -> str:
    return f"kit_median_error_{corner}_plain_pct"


def cross_check(median: float, report: dict, corner: str) -> float:
    key = figure_key(corner)
    figure = report.get("figures", {}).get(key)
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise HistogramError(f"signoff figure {key} is missing or not a number: {figure!r}")
    if abs(median - figure) > FIGURE_TOLERANCE:
        raise HistogramError(f"median {median:.4f} % differs from signoff figure {key} {figure:.4f} % "
                             f"by more than {FIGURE_TOLERANCE} percentage points")
    return figure


# ------------------------------------------------------------------------------
# Fresh ngspice arcs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcItem:
    name: str
    cell: str
    corner: str
    quantity: str
    arc: str
    edge: str
    between: bool
    table: float
    least: float
    slowest: float

    @property
    def deviation(self) -> float:
        return self.table - self.slowest

    @property
    def error(self) -> float:
        return abs(self.deviation) / abs(self.slowest) * 100 if self.slowest else math.inf

    @property
    def bound(self) -> float:
        return max(ARC_PERCENT / 100 * abs(self.slowest), ARC_SECONDS * 1e12)

    @property
    def past(self) -> bool:
        return abs(self.deviation) > self.bound

    @property
    def label(self) -> str:
        return f"{self.cell} {self.arc} {self.edge}"


def arc_item(item: dict, where: str) -> ArcItem | None:
    name = item.get("name") if isinstance(item, dict) else None
    if not isinstance(name, str):
        raise HistogramError(f"{where}: arcs item without a name: {item!r}")
    parts = name.split("/")
    timed = len(parts) > 2 and parts[2] in QUANTITIES
    if "table_ps" not in item:
        if timed:
            raise HistogramError(f"{where}: arcs item {name} has no table_ps")
        return None

    if (len(parts) not in (5, 6) or not timed or parts[4] not in EDGES
            or (len(parts) == 6 and parts[5] != "between") or "-" not in parts[3]):
        raise HistogramError(f"{where}: arcs item name {name!r} is not CELL/CORNER/KIND/PIN-OUT/EDGE")
    table, spice = item["table_ps"], item.get("ngspice_ps")
    values = spice + [table] if isinstance(spice, list) and len(spice) == 2 else []
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                  for value in values)
    if not values or not numbers or spice[0] > spice[1]:
        raise HistogramError(f"{where}: arcs item {name} has table_ps {table!r} and ngspice_ps {spice!r}, "
                             f"expected a number and [least, greatest]")
    return ArcItem(name, parts[0], parts[1], parts[2], parts[3], parts[4], len(parts) == 6,
                   float(table), float(spice[0]), float(spice[1]))


def worst(items: list, key):
    """Largest key, ties broken by name, so the pick never follows the item order."""
    return max(items, key=lambda item: (key(item), item.name), default=None)


@dataclass(frozen=True)
class ArcFigure:
    group: str
    count: int
    past: int
    worst_percent: ArcItem | None
    worst_ps: ArcItem | None


def arc_figures(items: list) -> list:
    figures = []
    for between in (False, True):
        for quantity in QUANTITIES:
            chosen = [item for item in items if item.quantity == quantity and item.between == between]
            group = f"{quantity} {'between grid points' if between else 'on the grid'}"
            figures.append(ArcFigure(group, len(chosen), sum(item.past for item in chosen),
                                     worst(chosen, lambda item: item.error),
                                     worst(chosen, lambda item: abs(item.deviation))))
    return figures


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_json(path, what: str) -> dict:
    path = Path(path)
    if not path.exists():
        raise HistogramError(f"{what} {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise HistogramError(f"{path}: unreadable JSON: {error}") from None
    if not isinstance(data, dict):
        raise HistogramError(f"{path}: not a JSON object")
    return data


def read_record(path) -> dict:
    record = read_json(path, "run record")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise HistogramError(f"{path}: run record lacks {', '.join(missing)}")
    return record


@dataclass(frozen=True)
class Signoff:
    path: Path
    report: dict
    arcs: list


def read_signoff(path) -> Signoff:
    path = Path(path)
    report = read_json(path, "signoff report")
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise HistogramError(f"{path}: signoff report lacks {', '.join(missing)}")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise HistogramError(f"{path}: figures and checks must be JSON objects")
    for section in ("arcs", "reference"):
        check = report["checks"].get(section)
        if not isinstance(check, dict) or not isinstance(check.get("items"), list):
            raise HistogramError(f"{path}: no {section} section with a list of items")

    arcs = [arc_item(raw, str(path)) for raw in report["checks"]["arcs"]["items"]]
    return Signoff(path, report, [item for item in arcs if item is not None])


def reference_items(signoff: Signoff, corner: str) -> list:
    items = [item for item in signoff.report["checks"]["reference"]["items"]
             if isinstance(item, dict) and str(item.get("name", "")).split("/")[0] == corner]
    if not items:
        raise HistogramError(f"{signoff.path}: reference section has no item for {corner}")
    return items


def corner_arcs(signoff: Signoff, corner: str) -> list:
    items = [item for item in signoff.arcs if item.corner == corner]
    if not items:
        raise HistogramError(f"{signoff.path}: arcs section has no delay or slew item for {corner}")
    return items


# ------------------------------------------------------------------------------
# Text histogram
# ------------------------------------------------------------------------------

def bin_counts(values) -> list:
    inner = round(2 * BIN_LIMIT / BIN_WIDTH)
    counts = [0] * (inner + 2)
    for value in values:
        if value < -BIN_LIMIT:
            counts[0] += 1
        elif value >= BIN_LIMIT:
            counts[-1] += 1
        else:
            counts[1 + min(int(math.floor((value + BIN_LIMIT) / BIN_WIDTH)), inner - 1)] += 1
    return counts


def bin_edge(value: float) -> str:
    return f"{value:+.1f}" if value else "0.0"


def bin_labels() -> list:
    inner = round(2 * BIN_LIMIT / BIN_WIDTH)
    labels = [f"below {bin_edge(-BIN_LIMIT)}"]
    for i in range(inner):
        low = -BIN_LIMIT + i * BIN_WIDTH
        labels.append(f"{bin_edge(low)} to {bin_edge(low + BIN_WIDTH)}")
    labels.append(f"{bin_edge(BIN_LIMIT)} and above")
    return labels


def text_histogram(values: list, title: str) -> str:
    counts = bin_counts(values)
    largest = max(counts)
    lines = [title]
    for label, count in zip(bin_labels(), counts):
        # A bin that holds any entry shows at least one mark.
        bar = "#" * max(round(count / largest * BAR_WIDTH), 1 if count else 0) if largest else ""
        lines.append(f"  {label:>16} |{bar:<{BAR_WIDTH}} {count:>6}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path: Path, corners: dict, record: dict) -> None:
    import numpy as np
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # Entries beyond the limit are clipped into the outer bins, as in the text histogram.
    edges = np.arange(-BIN_LIMIT - BIN_WIDTH, BIN_LIMIT + 1.5 * BIN_WIDTH, BIN_WIDTH)
    clip = BIN_LIMIT + BIN_WIDTH / 2
    figure = Figure(figsize=(11, 8), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(2, 2).flatten()
    for axis, kind in zip(axes, KINDS):
        for order, (name, entries) in enumerate(corners.items()):
            signed = [entry.signed for entry in entries if entry.kind == kind]
            if not signed:
                continue
            colour = f"C{order}"
            median = statistics.median(signed)
            absolute = statistics.median(abs(value) for value in signed)
            axis.hist(np.clip(signed, -clip, clip), bins=edges, color=colour, alpha=0.45,
                      histtype="stepfilled", edgecolor=colour,
                      label=f"{name}, {len(signed)} entries, median |error| {absolute:.2f} %")
            axis.axvline(median, color=colour, linestyle="--", label=f"signed median {median:+.2f} %")
        axis.set_title(kind)
        axis.set_xlim(edges[0], edges[-1])
        axis.set_ylim(0, axis.get_ylim()[1] * 1.3)
        axis.set_xlabel(f"(own - kit) / kit (%), outer bins beyond ±{BIN_LIMIT:g} %")
        axis.set_ylabel("entries")
        axis.legend(loc="upper left", fontsize="small")
    figure.suptitle(f"Error against the kit tables, configuration {record['configuration']}, "
                    f"commit {record['commit']}, started {record['started']}")
    figure.savefig(path, format="png", dpi=100)


# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

def markdown_table(headers: list, rows: list, right: list) -> list:
    cells = [[str(value) for value in row] for row in [headers] + rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(headers))]

    def line(row):
        return "| " + " | ".join(value.rjust(width) if flush else value.ljust(width)
                                 for value, width, flush in zip(row, widths, right)) + " |"

    rule = "|" + "|".join("-" * (width + 1) + ":" if flush else "-" * (width + 2)
                          for width, flush in zip(widths, right)) + "|"
    return [line(cells[0]), rule] + [line(row) for row in cells[1:]]


def shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def percent(value, digits: int = 3) -> str:
    return "n/a" if value is None else f"{value:.{digits}f}"


EARLIER_CORNER = re.compile(r"^## \d+\. Corner (\S+)$")
EARLIER_MEDIAN = re.compile(r"^\| median over every entry +\| +(-?\d+(?:\.\d+)?) +\|$")
EARLIER_COMMIT = re.compile(r"^\| commit +\| +([0-9a-f]{7,40}) +\|$")


def earlier_medians(path: Path) -> tuple[str, dict]:
    """(commit, corner -> median over every entry in percent) of an earlier kit error report."""
    path = Path(path)
    if not path.exists():
        raise HistogramError(f"earlier report {path} does not exist")
    commit, corner, found = None, None, {}
    for line in path.read_text().splitlines():
        if EARLIER_COMMIT.match(line):
            commit = EARLIER_COMMIT.match(line)[1]
        elif EARLIER_CORNER.match(line):
            corner = EARLIER_CORNER.match(line)[1]
        elif line.startswith("| median over every entry"):
            match = EARLIER_MEDIAN.match(line)
            if match is None or corner is None or corner in found:
                raise HistogramError(f"{path}: median line not understood: {line!r}")
            found[corner] = float(match[1])
    if commit is None or not found:
        raise HistogramError(f"{path} holds no run commit or no median over every entry")
    return commit, found


def before_section(section: int, corner: str, median: float, earlier: tuple, run: str) -> list:
    commit, medians = earlier
    if corner not in medians:
        raise HistogramError(f"the earlier report gives no median at {corner}")
    before = medians[corner]
    direction = "down" if median < before else "up" if median > before else "unchanged"
    lines = [f"### {section}.5 Before and after", "",
             f"The median over every entry of run {run} is set beside that of the earlier report of commit "
             f"{commit} in the table below. It moved {direction}, by {median - before:+.4f} points.", ""]
    lines += markdown_table(["run", "median over every entry (%)"],
                            [[f"commit {commit}", f"{before:.4f}"], [run, f"{median:.4f}"]], [False, True])
    return lines


def kit_section(section: int, corner, entries: list, signoff: Signoff, run: str) -> list:
    medians = kind_medians(entries)
    median = overall_median(entries)
    figure = cross_check(median, signoff.report, corner.name)
    checks = reference_items(signoff, corner.name)

    lines = [f"### {section}.1 Median error per table kind", "",
             f"The median error of run {run} against {corner.reference} is given per table kind in the "
             f"table below.", ""]
    rows = [[kind, count, percent(value)] for kind, (count, value) in medians.items()]
    rows.append(["every table", len(entries), percent(median)])
    lines += markdown_table(["table", "entries", "median error (%)"], rows, [False, True, True])

    lines += ["", f"The median over every entry of run {run} is compared with the signoff figure and the "
              f"specification in the table below.", ""]
    rows = [["median over every entry", f"{median:.4f}"],
            [f"signoff figure {figure_key(corner.name)}", f"{figure:.4f}"],
            ["bound for plain netlists", f"{PLAIN_BOUND:g}"]]
    lines += markdown_table(["figure", "value (%)"], rows, [False, True])
    lines.append("")
    for item in checks:
        lines.append(f"The signoff reference check {item.get('name')} has status {item.get('status')} "
                     f"and reads \"{item.get('text', '')}\".")

    lines += ["", f"### {section}.2 Histogram of the signed error", "",
              f"The entries of run {run} are counted below in bins of {BIN_WIDTH:g} % of the signed error "
              f"(own - kit) / kit, with the entries beyond ±{BIN_LIMIT:g} % in the outer bins.", "", "```"]
    for kind in KINDS:
        signed = [entry.signed for entry in entries if entry.kind == kind]
        lines.append(text_histogram(signed, f"{kind}, {len(signed)} entries"))
        lines.append("")
    lines[-1] = "```"

    lines += ["", f"### {section}.3 Median error per arc", "",
              f"The median error (%) of run {run} is given per cell, arc and table kind in the table below.",
              ""]
    per_arc = {}
    for cell, arc, kind, count, value in arc_medians(entries):
        row = per_arc.setdefault((cell, arc), {"entries": 0})
        row["entries"] += count
        row[kind] = value
    rows = [[cell, arc, row["entries"]] + [percent(row.get(kind)) for kind in KINDS]
            for (cell, arc), row in per_arc.items()]
    lines += markdown_table(["cell", "arc", "entries"] + list(KINDS), rows, [False, False] + [True] * 5)
    return lines


def arcs_section(title: str, items: list, run: str) -> list:
    lines = [title, "",
             f"The delay and slew tables of run {run} are compared in the table below with the slowest side "
             f"state of the fresh ngspice runs of the signoff arcs check.", ""]
    rows = []
    for figure in arc_figures(items):
        by_percent, by_ps = figure.worst_percent, figure.worst_ps
        rows.append([figure.group, figure.count, figure.past,
                     f"{by_percent.error:.2f}" if by_percent else "n/a",
                     by_percent.label if by_percent else "",
                     f"{by_ps.deviation:+.2f}" if by_ps else "n/a",
                     by_ps.label if by_ps else ""])
    lines += markdown_table(["items", "count", "past bound", "worst (%)", "at", "worst (ps)", "at"], rows,
                            [False, True, True, True, False, True, False])
    return lines


def kit_error_report(signoff_folder: Path, record_path: Path, corners: list, markdown: Path,
                     before: Path | None = None) -> str:
    """before: an earlier kit error report, whose medians are set beside this run's."""
    signoff_folder, markdown = Path(signoff_folder), Path(markdown)
    earlier = earlier_medians(before) if before is not None else None
    record = read_record(record_path)
    signoff = read_signoff(signoff_folder / "report.json")
    try:
        known = [corner_of(name) for name in corners]
    except KitError as error:
        raise HistogramError(str(error)) from None
    if not known:
        raise HistogramError("no corner given")
    run = f"{record['configuration']} (commit {record['commit']}, started {record['started']})"
    picture = markdown.with_suffix(".png")

    # Corner sections
    # Every input is read and checked before anything is written, so a failing run leaves no report.
    kit = {corner.name: read_reference(signoff_folder / "models" / f"reference.{corner.name}.csv")
           for corner in known if corner.reference}
    sections = []
    for section, corner in enumerate(known, 2):
        lines = [f"## {section}. Corner {corner.name}", ""]
        arcs = corner_arcs(signoff, corner.name)
        if corner.name in kit:
            lines += kit_section(section, corner, kit[corner.name], signoff, run)
            lines += [""] + arcs_section(f"### {section}.4 Fresh ngspice", arcs, run)
            lines += ["", f"The histograms of this corner are plotted in [{picture.name}]({picture.name})."]
            if earlier is not None:
                lines += [""] + before_section(section, corner.name, overall_median(kit[corner.name]), earlier, run)
        else:
            lines += ["There is no kit library at this corner, so the error against the kit is not given.", ""]
            lines += arcs_section(f"### {section}.1 Fresh ngspice", arcs, run)
        sections += lines + [""]

    # Run table
    head = [f"# Error against the kit tables, configuration {record['configuration']}", "",
            f"Generated by vexarc report from the signoff run {signoff.path.parent.name}; do not edit.", "",
            "This report compares the Liberty tables written by one run with the kit's tables at the same "
            "grid points, as exported by signoff, and with the fresh ngspice runs of the signoff arcs check. "
            "The error of a kit entry is |own - kit| / |kit| and its signed error is (own - kit) / kit. "
            "An arc item is past its bound when the table is further from the slowest ngspice side state "
            f"than {ARC_PERCENT:g} % of that value or {ARC_SECONDS * 1e12:g} ps, whichever is larger.", "",
            "## 1. Run", "",
            "The run and the signoff report read for it are given in the table below.", ""]
    rows = [["configuration", record["configuration"]],
            ["command", record["command"]],
            ["commit", record["commit"]],
            ["started", record["started"]],
            ["signoff report", shown(signoff.path)],
            ["signoff name", signoff.report["name"]],
            ["signoff version", signoff.report["version"]],
            ["signoff verdict", signoff.report["verdict"]]]
    head += markdown_table(["item", "value"], rows, [False, False]) + [""]
    head += corner_notes(record)
    if not kit:
        head += ["No corner of this run has a kit library, so no plot is drawn.", ""]

    # Output
    text = "\n".join(head + sections).rstrip("\n") + "\n"
    markdown.parent.mkdir(parents=True, exist_ok=True)
    if kit:
        plot(picture, kit, record)
    markdown.write_text(text)
    return text
