# ==============================================================================
# record.py  Run record quoted by every result
# ==============================================================================

import datetime
import json
import subprocess
from pathlib import Path


def git_commit(root: Path) -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return "no-commit"
    return commit + ("+changes" if dirty else "")


def new_record(configuration: str, command: str, root: Path, seeds: dict | None = None,
               samples: dict | None = None) -> dict:
    return {
        "configuration": configuration,
        "command": command,
        "commit": git_commit(root),
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "seeds": seeds or {},
        "samples": samples or {},
    }


def write_record(path: Path, record: dict) -> None:
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")


def note_corners(record: dict, corners: list, not_run: list = ()) -> list:
    """Puts each corner outside the qualified temperature range, and each line on a stage not run, in the
    record, which every report of the run quotes; gives the console lines."""
    lines = []
    for corner in corners:
        if corner.extrapolated:
            found = record.setdefault("extrapolated", [])
            if corner.name not in [item["corner"] for item in found]:
                found.append({"corner": corner.name, "temperature": corner.temperature})
            lines.append(f"model extrapolation: {corner.name} at {corner.temperature:g} C is outside "
                         f"the qualified -40 C to 125 C")
    for line in not_run:
        if line not in record.setdefault("not_run", []):
            record["not_run"].append(line)
        lines.append(line)
    return lines


def corner_notes(record: dict, corner: str | None = None, blank: bool = True) -> list:
    """Report lines for the corners of a run (or the one named) that lie outside the qualified range and
    for the stages that were not run, each followed by a blank line unless blank is False; nothing where
    there are none."""
    out = [f"Model extrapolation: corner {item['corner']} at {item['temperature']:g} C lies outside the "
           f"qualified -40 C to 125 C, and its figures come from the kit's models beyond that range."
           for item in record.get("extrapolated", []) if corner in (None, item["corner"])]
    out += [line for line in record.get("not_run", []) if corner is None or line.startswith(f"Not run at {corner}:")]
    return [line for item in out for line in ((item, "") if blank else (item,))]


def gate_opening(title: str, record: dict, checked: bool, passed: bool) -> list:
    """Title and run line of a gate report, and a plain statement when no corner reached its gates."""
    out = [f"# {title}", "",
           f"Run: `{record['command']}`, configuration {record['configuration']}, commit {record['commit']}, "
           f"started {record['started']}. Verdict: {'pass' if passed else 'FAIL'}.", ""]
    out += corner_notes(record)
    if not checked:
        out += ["No corner was checked, because every corner failed before its gates could run.", ""]
    return out


def notes_and_misses(notes: list, problems: list) -> list:
    """Markdown list of one corner's notes and misses, or nothing."""
    if not notes and not problems:
        return []
    return (["Notes and misses of this corner:", ""] + [f"- {line}" for line in notes]
            + [f"- miss: {line}" for line in problems] + [""])
