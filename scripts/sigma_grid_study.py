# ==============================================================================
# sigma_grid_study.py  Sigma interpolation error of candidate sigma grids
# ==============================================================================
"""Run the mismatch Monte Carlo of one member per named pin on the whole 7x7
kit grid, the centres of its cells and the centres of the 4x4 sigma grid, and
give for candidate sigma grids (subsets of the kit points) the worst error of
bilinear interpolation, per table kind, against the reseed bound at every
simulated point off the candidate grid. Usage:

    python3 scripts/sigma_grid_study.py CELL/PIN [CELL/PIN ...] > reports/sigma-grid-study.md
"""

import sys
from pathlib import Path

import numpy as np

from vexarc.characterise.nominal import KINDS, Grid, centre_grid, kit_grid, members
from vexarc.characterise.pocv import collect, reseed_bound, sample_jobs
from vexarc.kit.header import read_header
from vexarc.kit.mismatch import read_mismatch
from vexarc.kit.paths import corner, kit
from vexarc.logic.arcs import analyse
from vexarc.measure.interpolate import bilinear
from vexarc.netlist.reader import read_cell
from vexarc.report.record import new_record
from vexarc.spice.deck import ramp_scale
from vexarc.spice.runner import Runner

ROOT    = Path(__file__).resolve().parent.parent
SAMPLES = 100
SEED    = 9000              # apart from the written (1000) and check (5000) seeds
FOUR    = (0, 2, 4, 6)      # kit points 1, 3, 5 and 7

# candidate grids as kit indices (0 to 6) on each axis
CANDIDATES = {
    "4x4 (kit 1, 3, 5, 7)":                 (FOUR, FOUR),
    "slews 1, 3, 5, 6, 7":                  ((0, 2, 4, 5, 6), FOUR),
    "slews 1, 3, 4, 5, 6, 7":               ((0, 2, 3, 4, 5, 6), FOUR),
    "slews 1 to 7":                         (tuple(range(7)), FOUR),
    "loads 1, 2, 3, 5, 7":                  (FOUR, (0, 1, 2, 4, 6)),
    "slews 1, 3, 5, 6, 7, loads 1, 2, 3, 5, 7": ((0, 2, 4, 5, 6), (0, 1, 2, 4, 6)),
    "slews 1, 3, 4, 5, 6, 7, loads 1, 2, 3, 5, 7": ((0, 2, 3, 4, 5, 6), (0, 1, 2, 4, 6)),
    "7x7 kit grid":                         (tuple(range(7)), tuple(range(7))),
}


def study_runs(header) -> list:
    scale = ramp_scale(header)
    kit = kit_grid(header)
    fine = centre_grid(kit, scale)
    coarse = centre_grid(Grid([kit.slews[i] for i in FOUR], [kit.loads[i] for i in FOUR]), scale)
    return ([(load, list(kit.slews)) for load in kit.loads] + [(load, list(fine.slews)) for load in fine.loads]
            + [(load, list(coarse.slews)) for load in coarse.loads])


def worst(run, kit, slews: tuple, loads: tuple, kind: str):
    axis_1 = [kit.slews[i] for i in slews]
    axis_2 = [kit.loads[i] for i in loads]
    table = np.array([[run.estimate(slew, load, kind).sigma for load in axis_2] for slew in axis_1])
    found = (0.0, None)
    for (slew, load, which) in run.values:
        if which != kind or (slew in axis_1 and load in axis_2):
            continue
        if not (axis_1[0] <= slew <= axis_1[-1] and axis_2[0] <= load <= axis_2[-1]):
            continue
        measured = run.estimate(slew, load, kind).sigma
        ratio = abs(bilinear(axis_1, axis_2, table, slew, load) - measured) / reseed_bound(measured)
        if ratio > found[0]:
            found = (ratio, (slew, load, measured))
    return found


def main(argv: list) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    workers = 0
    chosen = []
    for entry in argv:
        if entry.isdigit():
            workers = int(entry)
            continue
        cell, pin = entry.split("/")
        chosen.append((cell, pin))

    site = corner("typ_1p20V_25C")
    library = kit()
    header = read_header(library.liberty(site.reference))
    mismatch = read_mismatch(library.models, site.mismatch_section)
    runner = Runner(library, ROOT / "build" / "study", workers)
    record = new_record("study", "python3 scripts/sigma_grid_study.py " + " ".join(argv), ROOT)
    runs = study_runs(header)

    picked, jobs = [], []
    for cell, pin in chosen:
        subckt = read_cell(library.spice_netlist, cell)
        member = next(member for member in members(analyse(subckt)) if member.pin == pin)
        picked.append((member, subckt))
        jobs += sample_jobs(member, subckt, runs, site, header, SEED, SAMPLES)
    results = runner.run(jobs, "ngspice sigma grid study")

    kit_points = kit_grid(header)
    print("# Sigma grid study\n")
    print(f"Run: `{record['command']}`, commit {record['commit']}, started {record['started']}, "
          f"{runner.processes} ngspice processes, {runner.core_seconds:.0f} core-seconds.\n")
    print(f"Each member ran {SAMPLES} samples from seed {SEED} at typ_1p20V_25C on the 7x7 kit grid, the centres "
          f"of its cells and the centres of the 4x4 sigma grid. For each candidate grid and table kind the table "
          f"gives the worst bilinear interpolation error over every simulated point off that grid and inside its "
          f"range, as a share of the reseed bound (15% or 1 ps), and the point of the worst of the four.\n")
    for member, subckt in picked:
        run = collect(member, subckt, mismatch, [job for job in jobs if job.member == member], results)
        print(f"## {member.label}\n")
        print("| candidate grid | points | cell_rise | cell_fall | rise_transition | fall_transition | worst at |")
        print("|---|---:|---:|---:|---:|---:|---|")
        for name, (slews, loads) in CANDIDATES.items():
            shares, worst_at = [], (0.0, "")
            for kind in KINDS:
                found, point = worst(run, kit_points, slews, loads, kind)
                shares.append(f"{found:.2f}")
                if point and found > worst_at[0]:
                    worst_at = (found, f"{kind} at {point[0] * 1e12:.4g} ps, {point[1] * 1e15:.4g} fF "
                                       f"({point[2] * 1e12:.3f} ps)")
            print(f"| {name} | {len(slews) * len(loads)} | {' | '.join(shares)} | {worst_at[1]} |")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
