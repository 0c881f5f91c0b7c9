# ==============================================================================
# chain_step_study.py  Chain deck maximum step against a 0.5 ps reference
# ==============================================================================
"""Run every chain of a configuration's AOCV record, nominal and under the
first five seeds of the written Monte Carlo, at the written maximum step and
at 0.5 ps, and give per cell the largest arrival error and the largest error
of a sample's shift from nominal, which is what a derate is made of. Usage:

    python3 scripts/chain_step_study.py config/full.toml > reports/chain-step-study.md
"""

import sys
from dataclasses import replace
from pathlib import Path

from vexarc.characterise.aocv import WRITTEN_SEED, chain_job, read_record
from vexarc.cli import corner_header, discover
from vexarc.config import load
from vexarc.report.record import new_record
from vexarc.spice.runner import Runner

ROOT      = Path(__file__).resolve().parent.parent
REFERENCE = 0.5e-12
SEEDS     = [None] + [WRITTEN_SEED + number for number in range(5)]


def main(argv: list) -> int:
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    config = load(argv[0])
    cells = discover(config)
    runner = Runner(config.kit, config.build)
    record = new_record(config.name, f"python3 scripts/chain_step_study.py {argv[0]}", ROOT)
    out = ["# Chain deck step study", "",
           f"Run: `{record['command']}`, configuration {config.name}, commit {record['commit']}, started "
           f"{record['started']}.", "",
           "Each chain of the AOCV record was run with its nominal models and under the first five seeds of the "
           f"written Monte Carlo ({WRITTEN_SEED} to {WRITTEN_SEED + 4}), at its written maximum step and at "
           f"{REFERENCE * 1e12:g} ps. The arrival error is the largest over every stage output, input edge and "
           "deck. The shift error is the largest error of a sample's arrival less the nominal arrival, which is "
           "what the derates are made of.", ""]
    for corner in config.corners:
        header = corner_header(config, corner)
        chains = read_record(config.build / "tables" / corner.name / "aocv.json")
        out += [f"## {corner.name}", "",
                "| cell | step (ps) | window (ns) | largest arrival error (ps) | relative | "
                "largest shift error (ps) | core-seconds at the step | at 0.5 ps |",
                "|---|---:|---:|---:|---:|---:|---:|---:|"]
        for entry in chains["cells"]:
            cell, setting = entry["cell"], entry["setting"]
            subckt = cells[cell][0]
            fine = replace(setting, step=REFERENCE)
            jobs = {(step, seed): chain_job(chosen, subckt, corner, header, seed)
                    for step, chosen in (("written", setting), ("fine", fine)) for seed in SEEDS}
            results = runner.run(list(jobs.values()), f"ngspice {corner.name} chain step study {cell}")

            def arrivals(step, seed):
                return [value for edge in results[jobs[step, seed].name].result["edges"]
                        for value in edge["arrivals"]]

            worst_error = worst_relative = worst_shift = 0.0
            for seed in SEEDS:
                for written, fine_value in zip(arrivals("written", seed), arrivals("fine", seed)):
                    if abs(written - fine_value) > abs(worst_error):
                        worst_error, worst_relative = written - fine_value, written / fine_value - 1
                if seed is None:
                    continue
                shifts = [(a - b) - (c - d) for a, b, c, d in zip(arrivals("written", seed), arrivals("written", None),
                                                                   arrivals("fine", seed), arrivals("fine", None))]
                worst_shift = max(worst_shift, max(abs(value) for value in shifts))
            seconds = {step: sum(results[jobs[step, seed].name].seconds for seed in SEEDS)
                       for step in ("written", "fine")}
            shown = {step: f"{value:.0f}" if value > 0 else "cached" for step, value in seconds.items()}
            out.append(f"| {cell} | {setting.step * 1e12:.1f} | {setting.window * 1e9:.2f} | "
                       f"{worst_error * 1e12:+.3f} | {100 * worst_relative:+.3f}% | {worst_shift * 1e12:.3f} | "
                       f"{shown['written']} | {shown['fine']} |")
        out.append("")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
