# ==============================================================================
# test_montecarlo.py  Raw plots, decks, draws and sigma tables of POCV
# ==============================================================================
import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_writer import CELL, RECORD, fake_result
from vexarc.characterise.nominal import KINDS
from vexarc.characterise.pocv import SigmaGrid
from vexarc.spice.edge import EDGE
from vexarc.config import ConfigError, load
from vexarc.kit.mismatch import read_mismatch
from vexarc.kit.paths import KitError
from vexarc.liberty.reader import LibertyError, read_sigma
from vexarc.liberty.writer import library_text, sigma_template
from vexarc.measure.crossing import MeasureError
from vexarc.measure.sample import measure_sample, sample_request
from vexarc.netlist.reader import read_cell
from vexarc.spice.deck import (Edge, MonteCarloError, Schedule, device_path, max_step, montecarlo_deck,
                               ramp_scale, sequence_pwl, sequential)
from vexarc.spice.raw import RawData, RawError, read_plots, read_raw

CASES   = Path(__file__).parent / "cases"
BINARY  = CASES / "raw_inverter.raw"
ASCII   = CASES / "raw_inverter_ascii.raw"
NAND4   = "sg13g2_nand4_1"
SIDE    = {"A": 1, "B": 1, "C": 1}
LOADS   = [1e-15, 300e-15]
SLEWS   = [18.6e-12, 2507.4e-12]
SEED    = 1234
PS      = 1e-12
VDD     = 1.2


@pytest.fixture(scope="module")
def nand4(kit_files):
    return read_cell(kit_files.spice_netlist, NAND4)


# ------------------------------------------------------------------------------
# Raw files of several plots
# ------------------------------------------------------------------------------
def ascii_plot(plotname: str, names: list, points: list) -> bytes:
    lines = ["Title: * vexarc test", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    lines.append("Values:")
    for number, values in enumerate(points):
        lines += [f" {number}\t{values[0]!r}"] + [f"\t{value!r}" for value in values[1:]]
    return ("\n".join(lines) + "\n").encode()


def test_plots_read_in_order(tmp_path):
    path = tmp_path / "three.raw"
    path.write_bytes(ascii_plot("First", ["time", "v(out)"], [[0.0, 1.2], [1e-12, 0.6], [2e-12, 0.0]])
                     + BINARY.read_bytes()
                     + ascii_plot("Draws", ["xn3_delvto", "xn3_w"], [[2.1e-3, 7.4e-7]]))
    first, second, third = read_plots(path)
    assert [plot.plotname for plot in (first, second, third)] == ["First", "Transient Analysis", "Draws"]
    np.testing.assert_array_equal(first["v(out)"], [1.2, 0.6, 0.0])
    single = read_raw(BINARY)
    for name in single.variables:
        np.testing.assert_array_equal(second[name], single[name])
    assert third.points == 1
    assert (third["xn3_delvto"][0], third["xn3_w"][0]) == (2.1e-3, 7.4e-7)


def test_two_plots_read(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(ASCII.read_bytes() * 2)
    assert [plot.points for plot in read_plots(path)] == [214, 214]


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_garbage_after_last_plot_fails(tmp_path, source):
    path = tmp_path / "garbage.raw"
    path.write_bytes(source.read_bytes() * 2 + b"\x00\x17 stray 42\n")
    with pytest.raises(RawError):
        read_plots(path)


@pytest.mark.parametrize("source, cut", [(BINARY, 100), (ASCII, 200)])
def test_truncated_second_plot_fails(tmp_path, source, cut):
    path = tmp_path / "truncated.raw"
    path.write_bytes(source.read_bytes() + source.read_bytes()[:-cut])
    with pytest.raises(RawError, match="truncated"):
        read_plots(path)


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_read_raw_still_refuses_two_plots(tmp_path, source):
    path = tmp_path / "two.raw"
    path.write_bytes(source.read_bytes() * 2)
    with pytest.raises(RawError, match="more than one plot"):
        read_raw(path)


# ------------------------------------------------------------------------------
# Monte Carlo deck
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def montecarlo(nand4, typical, header):
    runs = [(load, SLEWS) for load in LOADS]
    return montecarlo_deck(nand4, "D", "Y", SIDE, runs, typical, header, SEED, 7)


def control(text: str) -> list:
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def pwl_points(text: str) -> list:
    values = text.split()
    return list(zip(values[::2], [float(value) for value in values[1::2]]))


def test_deck_cards(montecarlo):
    text, _ = montecarlo
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".lib")] == [".lib cornerMOSlv.lib mos_tt_mismatch"]
    [option] = [line for line in lines if line.startswith(".option")]
    assert f"seed={SEED}" in option.split()


def test_one_cell_instance(montecarlo):
    text, _ = montecarlo
    outside = re.sub(r"^\.subckt .*?^\.ends$", "", text, flags=re.S | re.M)
    instances = [line for line in outside.splitlines() if line[:1].lower() == "x"]
    # nand4 ports are Y A B C D VDD VSS
    assert instances == [f"xdut out vdd vdd vdd in vdd 0 {NAND4}"]


def test_one_transient_per_load_and_slew(montecarlo, header):
    text, plans = montecarlo
    scale = ramp_scale(header)
    steps = [line for line in control(text)
             if line.strip() and not line.startswith(("let ", "setplot", "set ", "save", "*"))]
    pairs = [(load, slew) for load in LOADS for slew in SLEWS]
    assert len(steps) == 5 * len(pairs) + 1
    assert [(load, plan.edges[0].slew) for load, plan in plans] == pairs
    for number, (load, slew) in enumerate(pairs):
        alter_load, alter_pwl, tran, write, destroy = steps[5 * number:5 * number + 5]
        assert alter_load == f"alter cload = {load:.6g}"
        assert alter_pwl.startswith("alter @vin[pwl] = [ ")
        fields = tran.split()
        assert fields[:4] == ["tran", "1p", f"{round(plans[number][1].stop / PS)}p", "0"]
        assert float(fields[4]) == pytest.approx(max_step([slew], load, scale), rel=1e-5)
        assert write == "write sample.raw v(in) v(out)"
        assert destroy == "destroy all"


def test_pwl_rises_then_falls(montecarlo):
    text, _ = montecarlo
    alters = [line for line in control(text) if line.startswith("alter @vin[pwl]")]
    assert len(alters) == len(LOADS) * len(SLEWS)
    [source] = re.findall(r"^vin in 0 pwl\((.*)\)$", text, flags=re.M)
    assert alters[0] == f"alter @vin[pwl] = [ {source} ]"
    for line in alters:
        points = pwl_points(line.split("[ ", 1)[1].rstrip(" ]"))
        times = [float(time[:-1]) for time, _ in points]
        assert times == sorted(times)
        shares = [share for _, share in EDGE.points]
        rise = [VDD * share for share in shares]
        fall = [VDD * (1 - share) for share in shares]
        assert [value for _, value in points] == pytest.approx([0.0] + rise + fall + [0.0])


def test_every_device_parameter_drawn(montecarlo, nand4):
    text, _ = montecarlo
    lines = control(text)
    lets = [line for line in lines if line.startswith("let ")]
    expected, names = [], []
    for device in nand4.devices:
        name = device.name.lower()
        for parameter in ("delvto", "factuo", "w", "l"):
            expected.append(f"let {name}_{parameter} = @n.xdut.{name}.n{device.model}[{parameter}]")
            names.append(f"{name}_{parameter}")
    assert lets == expected
    assert "let xn3_delvto = @n.xdut.xn3.nsg13_lv_nmos[delvto]" in lets
    assert lines[-1] == "write sample.raw " + " ".join(names)


def test_device_path(nand4):
    [device] = [device for device in nand4.devices if device.name == "XP2"]
    assert device_path(device) == ("n.xdut.xp2.nsg13_lv_pmos", "xp2")


def test_no_runs_fails(nand4, typical, header):
    with pytest.raises(MonteCarloError, match="at least one load"):
        montecarlo_deck(nand4, "D", "Y", SIDE, [], typical, header, SEED, 0)


def test_load_without_slews_fails(nand4, typical, header):
    with pytest.raises(MonteCarloError):
        montecarlo_deck(nand4, "D", "Y", SIDE, [(LOADS[0], [])], typical, header, SEED, 0)


def test_sequential_windows_follow_each_other(typical, header):
    plan = sequential(SLEWS, LOADS[0], typical, ramp_scale(header))
    assert [(edge.slew, edge.direction) for edge in plan.edges] == [
        (SLEWS[0], "rise"), (SLEWS[0], "fall"), (SLEWS[1], "rise"), (SLEWS[1], "fall")]
    for before, after in zip(plan.edges, plan.edges[1:]):
        assert after.start == before.stop
    assert plan.stop > plan.edges[-1].stop


def test_pwl_of_two_rises_fails():
    plan = Schedule([Edge(SLEWS[0], 31 * PS, "rise", 100 * PS, 500 * PS),
                     Edge(SLEWS[0], 31 * PS, "rise", 500 * PS, 900 * PS)], 1000 * PS)
    with pytest.raises(MonteCarloError, match="starts from"):
        sequence_pwl(plan, VDD)


# ------------------------------------------------------------------------------
# Sample measurement
# ------------------------------------------------------------------------------
# Input ramps take 100 ps. The output of the inverting cell starts LAG after
# its input edge and takes its own full ramp, so 50% and 20-80% read off by hand.
RAMP      = 100 * PS
LAG       = {"rise": 60 * PS, "fall": 60 * PS}
OUT_RAMP  = {"fall": 200 * PS, "rise": 300 * PS}
DRAWS     = {"xn3_delvto": 2.1e-3, "xn3_factuo": 0.998}
SAMPLES   = 367


def two_edges() -> Schedule:
    return Schedule([Edge(SLEWS[0], RAMP, "rise", 100 * PS, 600 * PS),
                     Edge(SLEWS[0], RAMP, "fall", 600 * PS, 1100 * PS)], 1200 * PS)


def transient(plan: Schedule, shift: float = 0.0) -> RawData:
    time = np.linspace(0.0, plan.stop, SAMPLES)
    rise, fall = plan.edges
    vin = np.interp(time, [rise.start, rise.start + RAMP, fall.start, fall.start + RAMP], [0, VDD, VDD, 0])
    out_fall = rise.start + LAG["rise"] + shift
    out_rise = fall.start + LAG["fall"]
    vout = np.interp(time, [out_fall, out_fall + OUT_RAMP["fall"], out_rise, out_rise + OUT_RAMP["rise"]],
                     [VDD, 0, 0, VDD])
    return RawData(Path("sample.raw"), "vexarc", "Transient Analysis", ["time", "v(in)", "v(out)"],
                   ["time", "voltage", "voltage"], np.vstack([time, vin, vout]))


def draws_plot(values: dict, points: int = 1) -> RawData:
    columns = np.array([[value] * points for value in values.values()])
    return RawData(Path("sample.raw"), "vexarc", "unknown", list(values), ["notype"] * len(values), columns)


@pytest.fixture
def request_of(header):
    def build(sense="negative_unate", names=tuple(DRAWS)):
        return sample_request([(20e-15, two_edges())], VDD, sense, header, list(names))
    return build


def test_sample_by_hand(request_of, header):
    measured = measure_sample([transient(two_edges()), draws_plot(DRAWS)], request_of())
    [[rise, fall]] = measured["runs"]
    # input 50% at start + 50 ps, output 50% at start + LAG + half its ramp
    assert rise["delay"] == pytest.approx(60 * PS + 100 * PS - 50 * PS, abs=1e-15)
    assert fall["delay"] == pytest.approx(60 * PS + 150 * PS - 50 * PS, abs=1e-15)
    assert rise["transition"] == pytest.approx(0.6 * 200 * PS / header.slew_derate, abs=1e-15)
    assert fall["transition"] == pytest.approx(0.6 * 300 * PS / header.slew_derate, abs=1e-15)
    assert measured["draws"] == DRAWS


def test_transition_scaled_by_derate(header):
    derated = dataclasses.replace(header, slew_derate=0.5)
    request = sample_request([(20e-15, two_edges())], VDD, "negative_unate", derated, list(DRAWS))
    [[rise, _]] = measure_sample([transient(two_edges()), draws_plot(DRAWS)], request)["runs"]
    assert rise["transition"] == pytest.approx(0.6 * 200 * PS / 0.5, abs=1e-15)


def test_swapped_output_direction_fails(request_of):
    with pytest.raises(MeasureError, match="not at its"):
        measure_sample([transient(two_edges()), draws_plot(DRAWS)], request_of("positive_unate"))


def test_sample_request_edges(request_of):
    [run] = request_of()["runs"]
    assert [(edge["input"], edge["output"]) for edge in run["edges"]] == [("rise", "fall"), ("fall", "rise")]


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_plot_count_fails(request_of, count):
    plots = [transient(two_edges())] * (count - 1) + [draws_plot(DRAWS)]
    with pytest.raises(MeasureError, match=f"{count} plots for 1 transients"):
        measure_sample(plots, request_of())


def test_draws_plot_of_two_points_fails(request_of):
    with pytest.raises(MeasureError, match="2 points"):
        measure_sample([transient(two_edges()), draws_plot(DRAWS, points=2)], request_of())


def test_missing_draw_fails(request_of):
    with pytest.raises(RawError, match="no variable 'xn3_w'"):
        measure_sample([transient(two_edges()), draws_plot(DRAWS)], request_of(names=[*DRAWS, "xn3_w"]))


def test_nan_draw_fails(request_of):
    with pytest.raises(MeasureError, match="xn3_factuo is not finite"):
        measure_sample([transient(two_edges()), draws_plot({**DRAWS, "xn3_factuo": math.nan})], request_of())


def test_output_off_its_rail_fails(request_of):
    # the output fall begins 80 ps before its input edge
    with pytest.raises(MeasureError, match="not at its 1.2 V rail"):
        measure_sample([transient(two_edges(), shift=-140 * PS), draws_plot(DRAWS)], request_of())


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------
SECTION = "mos_tt_mismatch"


@pytest.fixture(scope="module")
def mismatch(kit_files):
    return read_mismatch(kit_files.models, SECTION)


def device(cell, name: str):
    return {device.name: device for device in cell.devices}[name]


def test_nmos_sigma_by_hand(mismatch, nand4):
    xn3 = device(nand4, "XN3")
    assert mismatch.sigma(xn3, "delvto") == pytest.approx(0.0039 / math.sqrt(0.74 * 0.13), rel=1e-12)
    assert mismatch.sigma(xn3, "factuo") == pytest.approx(0.005 / math.sqrt(0.74 * 0.13), rel=1e-12)
    assert mismatch.sigma(xn3, "w") == pytest.approx(4e-9, rel=1e-12)
    assert mismatch.sigma(xn3, "l") == pytest.approx(2e-9, rel=1e-12)


def test_pmos_sigma_by_hand(mismatch, nand4):
    xp3 = device(nand4, "XP3")
    assert mismatch.sigma(xp3, "delvto") == pytest.approx(0.0022 / math.sqrt(1.12 * 0.13), rel=1e-12)
    assert mismatch.sigma(xp3, "factuo") == pytest.approx(0.0033 / math.sqrt(1.12 * 0.13), rel=1e-12)


def test_nominal(mismatch, nand4):
    xn3 = device(nand4, "XN3")
    assert mismatch.nominal(xn3, "delvto") == 0.0
    assert mismatch.nominal(xn3, "factuo") == 1.0
    assert mismatch.nominal(xn3, "w") == pytest.approx(740e-9, rel=1e-12)
    assert mismatch.nominal(xn3, "l") == pytest.approx(130e-9, rel=1e-12)


@pytest.fixture
def models(kit_files, tmp_path):
    source = kit_files.models
    lines, inside = [], False
    for line in (source / "cornerMOSlv.lib").read_text().splitlines():
        if re.match(rf"\s*\.lib\s+{SECTION}\s*$", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.endl", line, re.I):
            break
        elif inside:
            lines.append(line)
    included = [line.split()[1] for line in lines if line.strip().lower().startswith(".include")]
    assert sorted(included) == ["sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]
    for name in ["cornerMOSlv.lib"] + included:
        shutil.copyfile(source / name, tmp_path / name)
    return tmp_path


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_copy_reads(models, mismatch):
    assert read_mismatch(models, SECTION) == mismatch


def test_changed_expression_fails(models):
    edit(models / "sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
         "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e10)")
    with pytest.raises(KitError, match="delvto of sg13g2_lv_nmos is drawn as"):
        read_mismatch(models, SECTION)


def test_missing_param_fails(models):
    edit(models / "sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_pmos_dl_mm", "* sg13g2_lv_pmos_dl_mm")
    with pytest.raises(KitError, match="no .param sg13g2_lv_pmos_dl_mm"):
        read_mismatch(models, SECTION)


def test_missing_included_file_fails(models):
    (models / "sg13g2_moslv_mod_mismatch.lib").unlink()
    with pytest.raises(KitError, match="does not exist"):
        read_mismatch(models, SECTION)


def test_section_without_mismatch_fails(models):
    with pytest.raises(KitError, match="not a mismatch section"):
        read_mismatch(models, "mos_tt")


def test_section_not_in_file_fails(models):
    edit(models / "cornerMOSlv.lib", f".LIB {SECTION}\n", ".LIB mos_tt_renamed\n")
    with pytest.raises(KitError, match=f"has no section {SECTION}"):
        read_mismatch(models, SECTION)


# ------------------------------------------------------------------------------
# Sigma tables in Liberty
# ------------------------------------------------------------------------------
SIGMA_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def four_by_four(header) -> SigmaGrid:
    """Kit slews and loads 1, 3, 5 and 7, whatever grid the product writes."""
    return SigmaGrid(tuple(value * header.time_scale for value in header.delay_index_1[::2]),
                     tuple(value * header.capacitance_scale for value in header.delay_index_2[::2]))


def sigma_tables(offset: float) -> dict:
    # 1 ps first, every entry and every kind different
    return {kind: (offset + 16 * number + np.arange(1, 17).reshape(4, 4)) * PS
            for number, kind in enumerate(SIGMA_KINDS)}


@pytest.fixture(scope="module")
def sigma_library(header, typical):
    result = fake_result()
    grid = four_by_four(header)
    for group, offset in ((result.groups[0], 0.0), (result.groups[2], 100.0)):
        group.sigma, group.sigma_grid = sigma_tables(offset), grid
    return result, library_text("vexarc_test", header, typical, {CELL: result}, RECORD, [])


def written_copy(tmp_path, text: str, old: str, new: str, after: str = "") -> Path:
    start = text.index(after) if after else 0
    assert old in text[start:]
    path = tmp_path / "sigma.lib"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return path


def test_sigma_read_back(sigma_library, header, tmp_path):
    result, text = sigma_library
    path = tmp_path / "sigma.lib"
    path.write_text(text)
    found = read_sigma(path, header)
    assert sorted(found) == [(CELL, "A", "Y", ""), (CELL, "B", "Y", "A")]
    grid = four_by_four(header)
    for entry, group in ((found[(CELL, "A", "Y", "")], result.groups[0]),
                         (found[(CELL, "B", "Y", "A")], result.groups[2])):
        np.testing.assert_allclose(entry["slews"], grid.slews, rtol=1e-6)
        np.testing.assert_allclose(entry["loads"], grid.loads, rtol=1e-6)
        for kind in KINDS:
            assert sorted(entry[kind]) == ["early", "late"]
            for sigma_type in ("early", "late"):
                np.testing.assert_allclose(entry[kind][sigma_type], group.sigma[kind], rtol=1e-6, atol=0)


def test_sigma_text(sigma_library, header):
    _, text = sigma_library
    template = sigma_template(four_by_four(header))
    assert text.count(f"lu_table_template ({template})") == 1
    assert text.count(f"({template}) {{") == 1 + 2 * len(SIGMA_KINDS) * 2
    assert text.count('"0.001, 0.002, 0.003, 0.004"') == 2


def test_group_without_sigma_writes_none(sigma_library):
    _, text = sigma_library
    start = text.index('related_pin  : "B"')
    end = text.index("timing ()", start)
    assert "when" not in text[start:end]
    assert "ocv_sigma" not in text[start:end]


def test_sigma_without_its_grid_or_off_its_grid_fails(header, typical):
    result = fake_result()
    result.groups[0].sigma = sigma_tables(0.0)
    with pytest.raises(ValueError, match="without their grid"):
        library_text("vexarc_test", header, typical, {CELL: result}, RECORD, [])
    result.groups[0].sigma_grid = four_by_four(header)
    result.groups[0].sigma["cell_fall"] = result.groups[0].sigma["cell_fall"][:3]
    with pytest.raises(ValueError, match=r"cell_fall sigma table is \(3, 4\)"):
        library_text("vexarc_test", header, typical, {CELL: result}, RECORD, [])


def test_delay_sigma_alone_reads_and_a_missing_delay_kind_fails(header, typical, tmp_path):
    result = fake_result()
    tables = sigma_tables(0.0)
    result.groups[0].sigma = {kind: tables[kind] for kind in ("cell_rise", "cell_fall")}
    result.groups[0].sigma_grid = four_by_four(header)
    path = tmp_path / "delay.lib"
    path.write_text(library_text("vexarc_test", header, typical, {CELL: result}, RECORD, []))
    [entry] = read_sigma(path, header).values()
    assert sorted(kind for kind in entry if kind.startswith("cell_")) == ["cell_fall", "cell_rise"]
    assert "rise_transition" not in entry

    result.groups[0].sigma = {"cell_rise": tables["cell_rise"]}
    path.write_text(library_text("vexarc_test", header, typical, {CELL: result}, RECORD, []))
    with pytest.raises(LibertyError, match="ocv_sigma_cell_fall for no sigma types"):
        read_sigma(path, header)


def test_no_sigma_no_template(header, typical):
    text = library_text("vexarc_test", header, typical, {CELL: fake_result()}, RECORD, [])
    assert "sigma" not in text


def test_early_table_alone_fails(sigma_library, header, tmp_path):
    _, text = sigma_library
    table = re.compile(r"\n        ocv_sigma_cell_fall \(sigma_\d+x\d+\) \{\n          sigma_type : late;.*?\n        \}",
                       re.S)
    cut, count = table.subn("", text, count=1)
    assert count == 1
    path = tmp_path / "sigma.lib"
    path.write_text(cut)
    with pytest.raises(LibertyError, match=r"ocv_sigma_cell_fall for \['early'\] sigma types"):
        read_sigma(path, header)


def test_other_sigma_type_fails(sigma_library, header, tmp_path):
    path = written_copy(tmp_path, sigma_library[1], "sigma_type : late;", "sigma_type : early_and_late;")
    with pytest.raises(LibertyError, match="sigma_type early_and_late"):
        read_sigma(path, header)


@pytest.mark.parametrize("value", ["0", "-0.001"])
def test_value_not_positive_fails(sigma_library, header, tmp_path, value):
    path = written_copy(tmp_path, sigma_library[1], '"0.001, 0.002, 0.003, 0.004"',
                        f'"{value}, 0.002, 0.003, 0.004"')
    with pytest.raises(LibertyError, match="not a positive number"):
        read_sigma(path, header)


def test_table_off_its_index_fails(sigma_library, header, tmp_path):
    path = written_copy(tmp_path, sigma_library[1], 'index_1 ("0.0186, 0.174, 0.6408, 2.5074");',
                        'index_1 ("0.0186, 0.174, 0.6408");', after="ocv_sigma_cell_rise")
    with pytest.raises(LibertyError, match=r"ocv_sigma_cell_rise is \(4, 4\), its index 3x4"):
        read_sigma(path, header)


# ------------------------------------------------------------------------------
# Configuration pocv key
# ------------------------------------------------------------------------------
def config(tmp_path, pocv: str) -> Path:
    path = tmp_path / "config" / "x.toml"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f'name    = "x"\nkit     = "ihp-sg13g2"\ncells   = ["{NAND4}"]\n'
                    f'corners = ["typ_1p20V_25C"]\npocv    = {pocv}\n')
    return path


@pytest.mark.parametrize("pocv, entries", [('["*"]', ["*"]), (f'["{NAND4}/D"]', [f"{NAND4}/D"]), ("[]", [])])
def test_pocv_accepted(tmp_path, pocv, entries):
    assert load(config(tmp_path, pocv)).pocv == entries


@pytest.mark.parametrize("pocv, message", [
    ('["sg13g2_inv_1/A"]', "not \"CELL/PIN\" of a configured cell"),
    (f'["{NAND4}"]',       "not \"CELL/PIN\" of a configured cell"),
    (f'["{NAND4}/"]',      "not \"CELL/PIN\" of a configured cell"),
    (f'["{NAND4}/D/Y"]',   "not \"CELL/PIN\" of a configured cell"),
    ('"*"',                "must be a list"),
    ("[1]",                "must be a list"),
])
def test_pocv_refused(tmp_path, pocv, message):
    with pytest.raises(ConfigError, match=message):
        load(config(tmp_path, pocv))
