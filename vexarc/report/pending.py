# ==============================================================================
# pending.py  Print the pending list and refuse accuracy rows
# ==============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from vexarc.kit.paths import NAME

# Checks whose limit is the specification's accuracy limit: a miss must fail CI rather than stand on
# the list. The project's own checks are refused beside signoff's, so a chain or path miss leaves its
# cell out through a left_out row instead.
ACCURACY = {"arcs", "reference", "gate", "pocv", "aocv", "fanout", "fanout_chain", "regime", "paths"}

# Checks a row may name: signoff's own for the models kind, and the project's. input_edge holds a
# hand-written case with a project aim tighter than the specification, so it may stay as a listed miss;
# mapping holds a released library that ABC cannot map because its inverter or buffer is left out.
KNOWN = {"lock", "logic", "liberty", "spec", "rebuilt", "goals", "faults",
         "unbuilt", "coverage", "left_out", "input_edge", "mapping"} | ACCURACY

ROW = re.compile(r"^(?P<key>[A-Za-z0-9_*.\-]+(?::[A-Za-z0-9_*./\-]+){1,2})\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


@dataclass
class Row:
    line: int
    key: str
    reason: str

    @property
    def check(self) -> str:
        return self.key.split(":")[1]


def read_pending(path) -> list:
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path} does not exist")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        match = ROW.match(text)
        if match is None:
            raise PendingError(f"{path}:{number}: row not understood: {text!r}")
        row = Row(number, match["key"], match["reason"].strip())
        if row.check not in KNOWN:
            raise PendingError(f"{path}:{number}: row of an unknown check {row.check!r}: {row.key}")
        rows.append(row)
    return rows


def corner_rows(rows: list, prefix: str, corner: str) -> dict:
    """ITEM -> row of every row under prefix that holds at a corner. A row's key is PREFIX ITEM, which
    holds at every corner, or PREFIX ITEM/CORNER, which holds at that corner alone."""
    found = {}
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        item = row.key[len(prefix):]
        head, slash, last = item.rpartition("/")
        if slash and NAME.fullmatch(last):
            if last != corner:
                continue
            item = head
        found[item] = row
    return found


def corner_items(rows: list, prefix: str, corner: str) -> dict:
    """ITEM -> reason of every row under prefix that holds at a corner (see corner_rows)."""
    return {item: row.reason for item, row in corner_rows(rows, prefix, corner).items()}


def accuracy_rows(rows: list) -> list:
    return [row for row in rows if row.check in ACCURACY]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: error: {error}")
        return 1
    print(f"{path}: {len(rows)} open rows")
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key.ljust(width)}  {row.reason}")
    bad = accuracy_rows(rows)
    for row in bad:
        print(f"pending: error: accuracy check on the list, line {row.line}: {row.key}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
