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


def gate_opening(title: str, record: dict, checked: bool, passed: bool) -> list:
    """Title and run line of a gate report, and a plain statement when no corner reached its gates."""
    out = [f"# {title}", "",
           f"Run: `{record['command']}`, configuration {record['configuration']}, commit {record['commit']}, "
           f"started {record['started']}. Verdict: {'pass' if passed else 'FAIL'}.", ""]
    if not checked:
        out += ["No corner was checked, because every corner failed before its gates could run.", ""]
    return out


def notes_and_misses(notes: list, problems: list) -> list:
    """Markdown list of one corner's notes and misses, or nothing."""
    if not notes and not problems:
        return []
    return (["Notes and misses of this corner:", ""] + [f"- {line}" for line in notes]
            + [f"- miss: {line}" for line in problems] + [""])
