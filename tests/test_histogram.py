# ==============================================================================
# test_histogram.py  Kit error figures, histogram and report
# ==============================================================================
import json
import shutil
from pathlib import Path

import pytest

from vexarc.cli import main
from vexarc.report.histogram import (BAR_WIDTH, Entry, HistogramError, arc_figures, arc_item, arc_medians,
                                     corner_arcs, cross_check, kind_medians, kit_error_report,
                                     overall_median, read_record, read_reference, read_signoff,
                                     reference_items, text_histogram, worst)

CASES   = Path(__file__).parent / "cases"
RUN     = CASES / "histogram_run"
TYPICAL = "typ_1p20V_25C"
PNG     = b"\x89PNG\r\n\x1a\n"


def item(name: str, table: float, spice: list) -> object:
    return arc_item({"name": name, "status": "pass", "table_ps": table, "ngspice_ps": spice}, "test")


def build_folder(tmp_path: Path, corners: list) -> Path:
    config = tmp_path / "config" / "sample.toml"
    config.parent.mkdir()
    config.write_text(f'name = "sample"\nkit = "ihp-sg13g2"\ncells = ["sg13g2_inv_1"]\n'
                      f'corners = {json.dumps(corners)}\nbuild = "build"\n')
    shutil.copytree(RUN, tmp_path / "build" / "signoff" / "sample")
    shutil.copyfile(RUN / "record.json", tmp_path / "build" / "record.json")
    return config


# ------------------------------------------------------------------------------
# Reference csv
# ------------------------------------------------------------------------------
GARBLED = {
    "histogram_bad_header.csv":    r"histogram_bad_header.csv:1: header",
    "histogram_short_row.csv":     r"histogram_short_row.csv:3: 6 fields, expected 7",
    "histogram_not_number.csv":    r"histogram_not_number.csv:3: own '19O' or kit '200' is not a number",
    "histogram_nan.csv":           r"histogram_nan.csv:3: own 'nan' .* is not a number",
    "histogram_unknown_table.csv": r"histogram_unknown_table.csv:2: unknown table kind 'rise_power'",
    "histogram_zero_kit.csv":      r"histogram_zero_kit.csv:3: kit value is zero",
    "histogram_bad_index.csv":     r"histogram_bad_index.csv:2: index '0' is not two grid indices",
    "histogram_no_rows.csv":       r"histogram_no_rows.csv: no rows",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_csv_fails(case):
    with pytest.raises(HistogramError, match=GARBLED[case]):
        read_reference(CASES / case)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(HistogramError, match="does not exist"):
        read_reference(tmp_path / "reference.typ_1p20V_25C.csv")


def test_sample_csv_reads():
    entries = read_reference(RUN / "models" / f"reference.{TYPICAL}.csv")
    assert len(entries) == 18
    assert entries[0] == Entry("sg13g2_inv_1", "A-Y", "cell_rise", "0 0", 105.0, 100.0)


# ------------------------------------------------------------------------------
# Signoff report and run record
# ------------------------------------------------------------------------------
BROKEN = {
    "histogram_no_reference.json":     "no reference section",
    "histogram_no_arcs.json":          "no arcs section",
    "histogram_short_ngspice.json":    r"delay/A-Y/fall has table_ps 101.0 and ngspice_ps \[99.0\]",
    "histogram_reversed_ngspice.json": r"ngspice_ps \[100.0, 99.0\]",
    "histogram_text_ngspice.json":     r"ngspice_ps \['99', 100.0\]",
    "histogram_no_table.json":         "delay/A-Y/fall has no table_ps",
    "histogram_garbled.json":          "unreadable JSON",
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_report_fails(case):
    with pytest.raises(HistogramError, match=BROKEN[case]):
        read_signoff(CASES / case)


def test_missing_report_fails(tmp_path):
    with pytest.raises(HistogramError, match="signoff report .* does not exist"):
        read_signoff(tmp_path / "report.json")
    with pytest.raises(HistogramError, match="run record .* does not exist"):
        read_record(tmp_path / "record.json")


def test_reference_item_for_corner():
    assert [item["name"] for item in reference_items(read_signoff(RUN / "report.json"), TYPICAL)] == [
        "typ_1p20V_25C/plain"]
    with pytest.raises(HistogramError, match="reference section has no item for typ_1p20V_25C"):
        reference_items(read_signoff(CASES / "histogram_other_corner.json"), TYPICAL)


def test_corner_without_arcs_fails():
    with pytest.raises(HistogramError, match="no delay or slew item for slow_1p08V_125C"):
        corner_arcs(read_signoff(RUN / "report.json"), "slow_1p08V_125C")


def test_capacitance_items_left_out():
    signoff = read_signoff(RUN / "report.json")
    assert len(signoff.arcs) == 6
    assert {arc.quantity for arc in signoff.arcs} == {"delay", "slew"}


# ------------------------------------------------------------------------------
# Signoff figure
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.0099, -0.0099, 0.0])
def test_figure_inside_tolerance_passes(offset):
    report = {"figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 4.5 + offset}}
    assert cross_check(4.5, report, TYPICAL) == pytest.approx(4.5 + offset)


@pytest.mark.parametrize("offset", [0.0101, -0.0101])
def test_figure_past_tolerance_fails(offset):
    report = {"figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 4.5 + offset}}
    with pytest.raises(HistogramError, match="differs from signoff figure"):
        cross_check(4.5, report, TYPICAL)


@pytest.mark.parametrize("figures", [{}, {"kit_median_error_typ_1p20V_25C_plain_pct": "4.5"},
                                     {"kit_median_error_slow_1p08V_125C_plain_pct": 4.5}])
def test_figure_missing_fails(figures):
    with pytest.raises(HistogramError, match="missing or not a number"):
        cross_check(4.5, {"figures": figures}, TYPICAL)


# ------------------------------------------------------------------------------
# Medians
# ------------------------------------------------------------------------------
def test_medians_by_hand():
    # cell_rise |own - kit| / kit: 10, 5, 0 / 4, 20, 20 -> sorted 0 4 5 10 20 20, median 7.5
    # cell_fall |own - kit| / kit: 1, 20, 25 / 25, 20, 10 -> sorted 1 10 20 20 25 25, median 20
    # both: 0 1 4 5 10 10 20 20 20 20 25 25, median (10 + 20) / 2 = 15
    tables = {
        "cell_rise": ([[110, 95, 200], [52, 300, 40]], [[100, 100, 200], [50, 250, 50]]),
        "cell_fall": ([[99, 120, 75], [30, 64, 330]], [[100, 100, 100], [40, 80, 300]]),
    }
    entries = [Entry("sg13g2_inv_1", "A-Y", kind, f"{i} {j}", own[i][j], kit[i][j])
               for kind, (own, kit) in tables.items() for i in range(2) for j in range(3)]

    for order in (entries, entries[::-1]):
        medians = kind_medians(order)
        assert medians["cell_rise"] == (6, pytest.approx(7.5))
        assert medians["cell_fall"] == (6, pytest.approx(20.0))
        assert medians["rise_transition"] == (0, None)
        assert overall_median(order) == pytest.approx(15.0)
        assert arc_medians(order) == [("sg13g2_inv_1", "A-Y", "cell_fall", 6, pytest.approx(20.0)),
                                      ("sg13g2_inv_1", "A-Y", "cell_rise", 6, pytest.approx(7.5))]


# ------------------------------------------------------------------------------
# Arc bound and worst pick
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("table, slowest, past", [
    (105.01, 100.0, True),    # 5 % regime
    (104.99, 100.0, False),
    (94.99,  100.0, True),
    (95.01,  100.0, False),
    (22.01,  20.0,  True),    # 2 ps regime, 5 % is 1 ps
    (21.99,  20.0,  False),
    (17.99,  20.0,  True),
    (18.01,  20.0,  False),
])
def test_arc_bound(table, slowest, past):
    assert item("sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise", table, [slowest, slowest]).past is past


def test_slowest_side_state_is_the_target():
    arc = item("sg13g2_mux2_1/typ_1p20V_25C/delay/S-X/rise/between", 100.0, [80.0, 100.0])
    assert arc.between and arc.slowest == 100.0 and arc.deviation == 0.0 and not arc.past
    assert item("sg13g2_mux2_1/typ_1p20V_25C/delay/S-X/rise", 80.0, [80.0, 100.0]).past


def test_worst_pick_ignores_order():
    # Largest share and largest ps fall on different items.
    share = item("sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise", 104.0, [100.0, 100.0])
    size = item("sg13g2_buf_8/typ_1p20V_25C/delay/A-X/rise", 1030.0, [1000.0, 1000.0])
    small = item("sg13g2_nand2_1/typ_1p20V_25C/delay/A-Y/fall", 50.5, [50.0, 50.0])
    for items in ([share, size, small], [small, size, share]):
        figure = arc_figures(items)[0]
        assert figure.group == "delay on the grid" and figure.count == 3
        assert figure.worst_percent is share and figure.worst_ps is size


def test_worst_tie_ignores_order():
    first = item("sg13g2_inv_1/typ_1p20V_25C/slew/A-Y/rise", 104.0, [100.0, 100.0])
    second = item("sg13g2_inv_1/typ_1p20V_25C/slew/A-Y/fall", 104.0, [100.0, 100.0])
    assert worst([first, second], lambda arc: arc.error) is worst([second, first], lambda arc: arc.error)
    assert worst([], lambda arc: arc.error) is None


@pytest.mark.parametrize("name", ["sg13g2_inv_1/typ_1p20V_25C/delay/A-Y",
                                  "sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/up",
                                  "sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise/outside",
                                  "sg13g2_inv_1/typ_1p20V_25C/power/A-Y/rise"])
def test_garbled_arc_name_fails(name):
    with pytest.raises(HistogramError, match="is not CELL/CORNER/KIND/PIN-OUT/EDGE"):
        item(name, 100.0, [100.0, 100.0])


@pytest.mark.parametrize("raw", ["sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise", {"table_ps": 100.0}])
def test_arc_item_without_name_fails(raw):
    with pytest.raises(HistogramError, match="arcs item without a name"):
        arc_item(raw, "test")


# ------------------------------------------------------------------------------
# Text histogram
# ------------------------------------------------------------------------------
def test_text_histogram_bins():
    values = [-25.01, -25.0, -0.01, 0.0, 24.99, 25.0, 25.0]
    lines = text_histogram(values, "cell_rise, 7 entries").splitlines()
    assert text_histogram(values[::-1], "cell_rise, 7 entries").splitlines() == lines
    assert lines[0] == "cell_rise, 7 entries"
    counts = {line.split("|")[0].strip(): int(line.split()[-1]) for line in lines[1:]}
    assert counts == {**{label: 0 for label in counts}, "below -25.0": 1, "-25.0 to -22.5": 1,
                      "-2.5 to 0.0": 1, "0.0 to +2.5": 1, "+22.5 to +25.0": 1, "+25.0 and above": 2}
    assert len(counts) == 22
    bars = {line.split("|")[0].strip(): line.split("|")[1].count("#") for line in lines[1:]}
    assert bars["+25.0 and above"] == BAR_WIDTH and bars["below -25.0"] == BAR_WIDTH // 2
    assert bars["-20.0 to -17.5"] == 0


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def test_report_written(tmp_path, capsys):
    config = build_folder(tmp_path, [TYPICAL, "typ_1p20V_m40C"])
    assert main(["report", str(config), "--signoff", "sample"]) == 0
    markdown = tmp_path / "build" / "reports" / "kit-error.md"
    assert str(markdown) in capsys.readouterr().out

    text = markdown.read_text()
    for heading in ("# Error against the kit tables, configuration sample", "## 1. Run",
                    "## 2. Corner typ_1p20V_25C", "### 2.1 Median error per table kind",
                    "### 2.2 Histogram of the signed error", "### 2.3 Median error per arc",
                    "### 2.4 Fresh ngspice", "## 3. Corner typ_1p20V_m40C", "### 3.1 Fresh ngspice"):
        assert f"\n{heading}\n" in f"\n{text}"
    assert "| signoff verdict | OPEN" in text and "0123456789ab" in text
    assert "| every table     |      18 |            4.500 |" in text
    assert "There is no kit library at this corner" in text
    assert "| delay between grid points |     1 |          1 |      5.26 |" in text
    assert "[kit-error.png](kit-error.png)" in text
    assert (markdown.with_suffix(".png")).read_bytes()[:8] == PNG


def test_report_returns_text(tmp_path):
    markdown = tmp_path / "out" / "kit-error.md"
    text = kit_error_report(RUN, RUN / "record.json", ["typ_1p20V_m40C"], markdown)
    assert markdown.read_text() == text
    assert "No corner of this run has a kit library, so no plot is drawn." in text
    assert not markdown.with_suffix(".png").exists()


def test_report_without_signoff_fails(tmp_path, capsys):
    config = build_folder(tmp_path, [TYPICAL])
    assert main(["report", str(config), "--signoff", "other"]) == 1
    assert "signoff report" in capsys.readouterr().err
    assert not (tmp_path / "build" / "reports").exists()


def test_report_figure_mismatch_writes_nothing(tmp_path, capsys):
    config = build_folder(tmp_path, [TYPICAL])
    report = tmp_path / "build" / "signoff" / "sample" / "report.json"
    data = json.loads(report.read_text())
    data["figures"]["kit_median_error_typ_1p20V_25C_plain_pct"] = 4.52
    report.write_text(json.dumps(data))

    out = tmp_path / "kit-error.md"
    assert main(["report", str(config), "--signoff", "sample", "--out", str(out)]) == 1
    assert "differs from signoff figure" in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".png").exists()


def test_report_missing_csv_fails(tmp_path):
    build_folder(tmp_path, [TYPICAL])
    folder = tmp_path / "build" / "signoff" / "sample"
    (folder / "models" / f"reference.{TYPICAL}.csv").unlink()
    with pytest.raises(HistogramError, match="reference.typ_1p20V_25C.csv does not exist"):
        kit_error_report(folder, folder / "record.json", [TYPICAL], tmp_path / "kit-error.md")


@pytest.mark.parametrize("corners, message", [([], "no corner given"), (["typ_1p2V"], "unknown corner")])
def test_report_bad_corner_fails(tmp_path, corners, message):
    with pytest.raises(HistogramError, match=message):
        kit_error_report(RUN, RUN / "record.json", corners, tmp_path / "kit-error.md")


# ------------------------------------------------------------------------------
# Before and after
# ------------------------------------------------------------------------------

def test_earlier_medians_read(tmp_path):
    from vexarc.report.histogram import earlier_medians

    assert earlier_medians(CASES / "kit_error_before.md") == ("c56fb5a5ffec", {"typ_1p20V_25C": 3.2567})


@pytest.mark.parametrize("change, message", [
    (("|    3.2567 |", "|    3.2.567 |"), "not understood"),
    (("| commit          | c56fb5a5ffec", "| commit          | unknown"), "no run commit"),
    (("## 2. Corner typ_1p20V_25C", "## 2. Corners"), "not understood"),
])
def test_garbled_earlier_report_fails(tmp_path, change, message):
    from vexarc.report.histogram import earlier_medians

    path = tmp_path / "before.md"
    path.write_text((CASES / "kit_error_before.md").read_text().replace(*change))
    with pytest.raises(HistogramError, match=message):
        earlier_medians(path)


def test_missing_earlier_report_fails(tmp_path):
    from vexarc.report.histogram import earlier_medians

    with pytest.raises(HistogramError, match="does not exist"):
        earlier_medians(tmp_path / "none.md")


@pytest.mark.parametrize("before, after, direction", [(3.0, 2.5, "down"), (2.5, 3.0, "up")])
def test_before_and_after_direction(before, after, direction):
    from vexarc.report.histogram import before_section

    lines = before_section(2, "typ_1p20V_25C", after, ("abc1234", {"typ_1p20V_25C": before}), "run x")
    assert f"It moved {direction}, by {after - before:+.4f} points." in " ".join(lines)
    with pytest.raises(HistogramError, match="no median at slow_1p08V_125C"):
        before_section(2, "slow_1p08V_125C", after, ("abc1234", {"typ_1p20V_25C": before}), "run x")


# ------------------------------------------------------------------------------
# Model extrapolation in the run record
# ------------------------------------------------------------------------------
def test_report_names_an_extrapolated_corner(tmp_path):
    record = json.loads((RUN / "record.json").read_text())
    record["extrapolated"] = [{"corner": "typ_1p20V_125p1C", "temperature": 125.1}]
    (tmp_path / "record.json").write_text(json.dumps(record))
    text = kit_error_report(RUN, tmp_path / "record.json", ["typ_1p20V_m40C"], tmp_path / "kit-error.md")
    assert "Model extrapolation: corner typ_1p20V_125p1C at 125.1 C lies outside the qualified" in text
    plain = kit_error_report(RUN, RUN / "record.json", ["typ_1p20V_m40C"], tmp_path / "plain.md")
    assert "extrapolation" not in plain.lower()
