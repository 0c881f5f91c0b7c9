# ==============================================================================
# experiment.py  Four-NAND2 experiment report
# ==============================================================================

import math

import numpy as np

from vexarc.characterise.depth import EDGES
from vexarc.characterise.experiment import CELL, SAMPLES, SEED, STAGES, ExperimentError
from vexarc.report.record import corner_notes

# Figures of the statistical delay modelling paper (section 3, Fig. 2, and Table 1)
PAPER_NOMINAL = 0.04            # nominal error of the simplified formulas on the four-NAND2 chain
PAPER_SIGMA   = 0.30            # their path sigma error
PAPER_GATE    = 0.05            # sigma error of one NAND2 in isolation
PAPER_MEAN    = 8.49e-9         # Table 1, NAND2 into 1 pF, SPICE mean (s)
PAPER_SPREAD  = 0.48e-9         # and sigma (s)

PREDICTIONS = (("sum of stage sigmas", "table_sum"), ("root-sum-square (OpenSTA pocv)", "table_rss"),
               ("AOCV table", "aocv_sigma"))


def _ps(value: float) -> str:
    return f"{value * 1e12:.2f}"


def _percent(value: float) -> str:
    return f"{100 * value:+.1f}%"


def require_complete(studies: list) -> None:
    """Every study holds every input edge and stage, with finite figures and a spread above zero."""
    if not studies:
        raise ExperimentError("no study to report")
    for study in studies:
        keys = [(figure.launch, figure.stage) for figure in study.figures]
        for launch in EDGES:
            for stage in range(1, STAGES + 1):
                if keys.count((launch, stage)) != 1:
                    raise ExperimentError(f"pin {study.pin}: {keys.count((launch, stage))} figure sets at stage "
                                          f"{stage} for the input {launch}, not one")
        for figure in study.figures:
            values = {**vars(figure.spice), **vars(figure.sta)}
            values.pop("end")
            bad = sorted(name for name, value in values.items()
                         if not isinstance(value, (int, float)) or not math.isfinite(value))
            if bad:
                raise ExperimentError(f"pin {study.pin} stage {figure.stage}, input {figure.launch}: "
                                      f"{', '.join(bad)} missing or not finite")
            flat = [name for name in ("sigma", "stage_sigma") if not getattr(figure.spice, name) > 0]
            if flat:
                raise ExperimentError(f"pin {study.pin} stage {figure.stage}, input {figure.launch}: "
                                      f"{', '.join(flat)} is not above zero")


def largest(values: list) -> float:
    """The value of largest size, with its sign."""
    if not values:
        raise ExperimentError("no value to pick the largest of")
    return max(values, key=abs)


def path_ends(study) -> list:
    return [figure for figure in study.figures if figure.stage == STAGES]


# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

def _sizes(subckt) -> str:
    found = {}
    for device in subckt.devices:
        kind = "NMOS" if "nmos" in device.model else "PMOS"
        found.setdefault(kind, set()).add(f"{device.params['w']}/{device.params['l']}")
    return ", ".join(f"{kind} {' and '.join(sorted(sizes))}" for kind, sizes in sorted(found.items()))


def _study_section(number: int, study) -> list:
    side = " ".join(f"{name}={value}" for name, value in sorted(study.side.items()))
    setting = study.setting
    out = [f"## {number}. Input on pin {study.pin}", "",
           f"The chain is switched through pin {study.pin} with {side}. Each deck integrates "
           f"{setting.window * 1e9:.2f} ns an edge at a {setting.step * 1e12:.1f} ps maximum step, set from "
           f"OpenSTA's nominal arrivals. ngspice took {study.core_seconds:.0f} core-seconds (0 where the result "
           f"cache served the run).", "",
           "The arrival of every stage output (50% of the input to 50% of the output) is given below. The OpenSTA "
           "error is taken against the nominal chain and against the Monte Carlo mean.", "",
           "| input | stage | output | ngspice nominal (ps) | mean (ps) | sigma (ps) | OpenSTA (ps) | "
           "against nominal | against mean |",
           "|---|---:|---|---:|---:|---:|---:|---:|---:|"]
    for figure in study.figures:
        spice = figure.spice
        out.append(f"| {figure.launch} | {figure.stage} | {spice.end} | {_ps(spice.nominal)} | {_ps(spice.mean)} | "
                   f"{_ps(spice.sigma)} | {_ps(figure.sta.nominal)} | {_percent(figure.nominal_error)} | "
                   f"{_percent(figure.mean_error)} |")
    out += ["", "The path sigma predicted by each method follows, with its error against the Monte Carlo sigma "
            "of the arrival. The last two columns apply the same sum and root-sum-square to the Monte Carlo's own "
            "stage sigmas.", "",
            "| input | stage | sigma (ps) | " + " | ".join(f"{name} (ps) | error" for name, _ in PREDICTIONS)
            + " | ngspice sum (ps) | ngspice root-sum-square (ps) |",
            "|---|---:|---:|" + "---:|---:|" * len(PREDICTIONS) + "---:|---:|"]
    for figure in study.figures:
        cells = " | ".join(f"{_ps(getattr(figure.sta, name))} | {_percent(figure.sigma_error(getattr(figure.sta, name)))}"
                           for _, name in PREDICTIONS)
        out.append(f"| {figure.launch} | {figure.stage} | {_ps(figure.spice.sigma)} | {cells} | "
                   f"{_ps(figure.spice.stage_sum)} | {_ps(figure.spice.stage_rss)} |")
    out += ["", "Each stage on its own is compared below: the sigma of its own delay in the Monte Carlo, and the "
            "sigma that OpenSTA takes from the written ocv_sigma table at the stage's slew and load.", "",
            "| input | stage | output | ngspice stage sigma (ps) | table sigma (ps) | error | stage sigma over "
            "stage delay |",
            "|---|---:|---|---:|---:|---:|---:|"]
    for figure in study.figures:
        delay = figure.spice.nominal - (0.0 if figure.stage == 1 else next(
            other.spice.nominal for other in study.figures
            if other.launch == figure.launch and other.stage == figure.stage - 1))
        out.append(f"| {figure.launch} | {figure.stage} | {figure.spice.end} | {_ps(figure.spice.stage_sigma)} | "
                   f"{_ps(figure.sta.table_sigma)} | {_percent(figure.stage_sigma_error)} | "
                   f"{100 * figure.spice.stage_sigma / delay:.1f}% |")
    out.append("")
    return out


def experiment_markdown(record: dict, corner, library: str, library_run: str, subckt, studies: list, derates,
                        left_out: str | None) -> str:
    require_complete(studies)
    setting = derates.setting
    out = ["# Four-NAND2 chain experiment", "",
           f"Run: `{record['command']}`, configuration {record['configuration']}, commit {record['commit']}, "
           f"started {record['started']}. Nothing in this report is gated.", ""] + corner_notes(record) + [
           "This repeats the experiment of the statistical delay modelling paper (section 3, Fig. 2) on "
           f"{CELL}: four gates in series, one input switching and the other at VDD, each stage loaded by the next "
           "and the last by one more copy. The paper drove the NMOS device nearest the output (section 4, "
           "Example 1). Here that is pin A, and pin B, nearest ground, is run as well to show the stack-position "
           "effect.", "",
           "## 1. Set-up", "",
           "The set-up of the paper and of this run are compared below.", "",
           "| item | paper | this run |",
           "|---|---|---|",
           "| gate | NAND2 of Example 1, NMOS 12/3 um, PMOS 8/3 um (Fig. 2 gives no sizes of its own) | "
           f"{CELL}, {_sizes(subckt)} |",
           "| simulator | SPICE3 | ngspice 45 with the kit's PSP models |",
           f"| corner | not stated | {corner.name}, {corner.section} nominal |",
           f"| variation | the process's statistical noise parameters | the kit's mismatch section "
           f"({corner.mismatch_section}), drawn for each device on its own |",
           f"| samples | 100 | {SAMPLES}, seeds {SEED} to {SEED + SAMPLES - 1} |",
           f"| input edge | not stated | the project's input edge at {setting.slew * 1e12:.1f} ps (20% to 80%) |",
           "| model under test | simplified delay formulas | the written NLDM and ocv_sigma tables in OpenSTA "
           "3.1.0, and the AOCV depth table |", "",
           f"OpenSTA reads {library} ({library_run}). The sum of stage sigmas adds the library sigma of every "
           "stage, as if the stages varied together. The root-sum-square is OpenSTA's path sigma in pocv normal "
           "mode, as if they varied apart. The AOCV prediction is the late minus the early derated arrival over "
           "six, with the table at the path's depth.", "",
           f"The AOCV table is the one that the AOCV stage fits for {CELL}: a chain of {setting.depth} through "
           f"{setting.member.label} with {setting.extra * 1e15:.4g} fF on every stage output, "
           f"{derates.samples} samples from seed {derates.seed} ({derates.core_seconds:.0f} core-seconds, 0 where "
           "the cache served the run)."
           + (f" It is left out of every written library, as signoff/pending lists it: {left_out}"
              if left_out else " It is written in the full configuration's library."), ""]

    number = 1
    for study in studies:
        number += 1
        out += _study_section(number, study)

    number += 1
    out += [f"## {number}. Beside the paper", "",
            "The paper's figures and this run's are set side by side below. Each figure of this run is the larger "
            "of the two input edges, with its sign, at the end of the four-stage path, except the sigma error of "
            "one gate, which is the largest over every stage.", "",
            "| figure | paper | " + " | ".join(f"pin {study.pin}" for study in studies) + " |",
            "|---|---|" + "---:|" * len(studies)]
    rows = [("nominal path delay error", f"about {100 * PAPER_NOMINAL:.0f}% (simplified formulas)",
             lambda study: largest([figure.nominal_error for figure in path_ends(study)])),
            ("mean path delay error", "similar to the nominal error",
             lambda study: largest([figure.mean_error for figure in path_ends(study)]))]
    for name, attribute in PREDICTIONS:
        rows.append((f"path sigma error, {name}", f"about {100 * PAPER_SIGMA:.0f}% (simplified formulas)",
                     lambda study, attribute=attribute: largest(
                         [figure.sigma_error(getattr(figure.sta, attribute)) for figure in path_ends(study)])))
    rows.append(("sigma error of one gate alone", f"about {100 * PAPER_GATE:.0f}%",
                 lambda study: largest([figure.stage_sigma_error for figure in study.figures])))
    for name, paper, pick in rows:
        out.append(f"| {name} | {paper} | " + " | ".join(_percent(pick(study)) for study in studies) + " |")
    spread = [np.mean([figure.spice.stage_sigma / figure.spice.nominal for figure in study.figures
                       if figure.stage == 1]) for study in studies]
    out.append(f"| sigma over delay of one gate | {100 * PAPER_SPREAD / PAPER_MEAN:.1f}% (Table 1, NAND2 into 1 pF) | "
               + " | ".join(f"{100 * value:.1f}%" for value in spread) + " |")

    number += 1
    out += ["", f"## {number}. What comes from the process and what from the method", ""]
    out += _reading(studies)
    return "\n".join(out) + "\n"


def correlation_share(spice) -> float:
    """Where the path sigma lies from the root-sum-square (0) to the sum (1) of the stage sigmas."""
    if not spice.stage_sum > spice.stage_rss:
        raise ExperimentError("the sum of stage sigmas does not exceed their root-sum-square")
    return (spice.sigma - spice.stage_rss) / (spice.stage_sum - spice.stage_rss)


def _span(values: list) -> str:
    low, high = min(values), max(values)
    return f"{100 * low:+.1f}% to {100 * high:+.1f}%" if low != high else f"{100 * low:+.1f}%"


def _reading(studies: list) -> list:
    ends = [figure for study in studies for figure in path_ends(study)]
    relative = [figure.spice.stage_sigma / figure.spice.nominal for study in studies for figure in study.figures
                if figure.stage == 1]
    shares = [correlation_share(figure.spice) for figure in ends]
    standard_error = 1 / math.sqrt(2 * (SAMPLES - 1))
    slowest = {study.pin: max(figure.spice.nominal for figure in path_ends(study)) for study in studies}
    out = ["These differences come from the process and the 0.13 um devices, not from the method:", "",
           f"- The first gate's sigma is {100 * min(relative):.1f}% to {100 * max(relative):.1f}% of its delay, "
           f"against {100 * PAPER_SPREAD / PAPER_MEAN:.1f}% for the paper's NAND2 into 1 pF. That share is set by "
           "the devices and their variation model (here the kit's mismatch section for minimum-size devices, "
           "there the paper's statistical model of 3 um devices), and no delay model changes it.",
           f"- The stages switch in tens of picoseconds, and a stage's own sigma is about 1 ps, so a fixed 1 ps "
           "is a large share of one stage here, where the paper's stages took nanoseconds.",
           "- The mismatch section draws every device on its own and shares no variation between gates. The "
           f"Monte Carlo's path sigma at stage {STAGES} therefore lies {100 * min(shares):.0f}% to "
           f"{100 * max(shares):.0f}% of the way from the root-sum-square of its own stage sigmas to their sum. "
           "Stages can only correlate through their coupling, the edge that each stage hands to the next and the "
           "input of each stage that loads the one before. Variation shared between gates, as a global process "
           "shift is, would move the path sigma toward the sum.",
           "- The stack position is a property of the cell, and the slower path end is "
           + " and ".join(f"{_ps(value)} ps through pin {pin}" for pin, value in slowest.items()) + ".", "",
           "These come from the method:", ""]
    for name, attribute in PREDICTIONS:
        errors = [figure.sigma_error(getattr(figure.sta, attribute)) for figure in ends]
        out.append(f"- {name[0].upper() + name[1:]}: {_span(errors)} on the path sigma at stage {STAGES}.")
    out[-3] += (" It assumes that the stages vary together, which the mismatch section does not do, so it "
                "overstates the path sigma.")
    out[-2] += (" It carries the error of the library sigma of each stage, which was made on one gate driven by an "
                "ideal source while a stage here is driven by the gate before it, and it leaves out the small "
                "correlation above.")
    out[-1] += (" It was fitted on a chain through the cell's slowest arc with 23.4 fF on every stage, not on "
                "this chain's pin and load.")
    nominal = [figure.nominal_error for figure in ends]
    out += [f"- Nominal delay: {_span(nominal)} at stage {STAGES}. The tables were made from one input edge, "
            "and a cell driven by a cell output is timed several percent fast (design review, later finding 13, "
            "and third review, cases 1 and 2), which the first stage, driven by that edge, does not show.", "",
            f"With {SAMPLES} samples a plain sigma has a relative standard error of about "
            f"{100 * standard_error:.0f}%, so two sigmas of one population differ by under about "
            f"{100 * 2 * math.sqrt(2) * standard_error:.0f}% in about 19 draws of 20. The paper's figures of about 5% "
            "(Table 1) and 7% (Example 2), from the same sample count, are within that noise, and so are the "
            "smaller errors here. The paper's 30% "
            "came from its simplified formulas, an error of method of the same kind as the ones listed above."]
    return out
