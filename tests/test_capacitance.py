# ==============================================================================
# test_capacitance.py  Pin capacitance against a quasi-static gate charge
# ==============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vexarc.characterise.nominal import (MIDDLE, PointStore, jobs_for, kit_grid, members, pin_capacitance,
                                         store_results)
from vexarc.logic.arcs import analyse
from vexarc.spice.raw import read_raw
from vexarc.spice.runner import Runner

CASES     = Path(__file__).parent / "cases"
TOLERANCE = 0.005                      # measured agreement is near 0.02 %
NS        = 1e-9

# Leg windows of the quasi-static deck in ns, output leg first
RISE = ((0, 10), (10, 30))
FALL = ((30, 40), (40, 60))


# ------------------------------------------------------------------------------
# Flow method
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def flow(kit_files, typical, header, inverter, tmp_path_factory):
    grid = kit_grid(header)
    slew, load = grid.slews[MIDDLE], grid.loads[MIDDLE]
    cell_members = members(analyse(inverter))
    jobs = [job for member in cell_members
            for job in jobs_for(member, inverter, {load: [slew]}, typical, header)]
    results = Runner(kit_files, tmp_path_factory.mktemp("flow"), 1).run(jobs)
    store = PointStore()
    store_results(store, jobs, results)
    [member] = cell_members
    return store.get(member, slew, load), pin_capacitance(store, cell_members, "A", slew, load, typical.vdd)


# ------------------------------------------------------------------------------
# Quasi-static gate charge
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def gate_charge(kit_files, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate")
    shutil.copyfile(kit_files.spiceinit, folder / ".spiceinit")
    deck = (CASES / "capacitance_gate_charge.sp").read_text()
    (folder / "gate.sp").write_text(deck.replace("KIT_NETLIST", str(kit_files.spice_netlist)))
    env = dict(os.environ, **kit_files.environment(), OMP_NUM_THREADS="1")
    core = min(os.sched_getaffinity(0))
    run = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "-r", "gate.raw", "gate.sp"],
                         cwd=folder, env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not [line for line in log.splitlines()
                                        if line.lower().startswith(("error", "warning"))], log

    raw = read_raw(folder / "gate.raw")
    time, current = raw["time"], -raw["i(vin)"]

    def leg(window):
        low, high = window[0] * NS, window[1] * NS
        points = np.concatenate(([low], time[(time > low) & (time < high)], [high]))
        return float(np.trapezoid(np.interp(points, time, current), points))

    return {"rise": sum(leg(window) for window in RISE), "fall": sum(leg(window) for window in FALL)}


# The full-edge charge is a state function of the gate, so rise and fall agree
# in size whatever the NMOS and PMOS widths. The two edges are told apart by
# sign instead: charges are compared signed, so a swap shows as a sign error.
def test_edge_charge_matches_gate_charge(flow, gate_charge):
    entry, _ = flow
    assert gate_charge["rise"] > 0 > gate_charge["fall"]
    assert entry["charge_rise"] == pytest.approx(gate_charge["rise"], rel=TOLERANCE)
    assert entry["charge_fall"] == pytest.approx(gate_charge["fall"], rel=TOLERANCE)


def test_pin_capacitance_matches_gate_charge(flow, gate_charge, typical):
    _, capacitance = flow
    assert capacitance["rise"] == pytest.approx(gate_charge["rise"] / typical.vdd, rel=TOLERANCE)
    assert capacitance["fall"] == pytest.approx(-gate_charge["fall"] / typical.vdd, rel=TOLERANCE)
