# ==============================================================================
# release.py  Released library against its check library
# ==============================================================================

import re
from pathlib import Path

CELL = re.compile(r"^  cell \((?P<name>[^)]+)\) \{$", re.MULTILINE)


class ReleaseError(Exception):
    pass


def library_parts(text: str, source: str) -> tuple[str, dict]:
    """The library group's attributes and templates, and each cell group's text by name."""
    start = text.find("\nlibrary (")
    if start < 0:
        raise ReleaseError(f"{source} holds no library group")
    body = text[start + 1:]
    found = list(CELL.finditer(body))
    end = body.rstrip().rfind("\n}")
    if end < 0 or not body.rstrip().endswith("}"):
        raise ReleaseError(f"{source} does not close its library group")
    head = (body[:found[0].start()] if found else body[:end]).rstrip()
    cells = {}
    for number, match in enumerate(found):
        stop = found[number + 1].start() if number + 1 < len(found) else end
        cells[match["name"]] = body[match.start():stop].rstrip()
    return head, cells


def head_items(head: str) -> list:
    """The library group's own attributes and groups, each as its text."""
    items = []
    for line in head.splitlines()[1:]:
        opens = line.startswith("  ") and not line.startswith("   ") and line.strip() not in ("}", ");")
        if opens or not items:
            items.append(line)
        else:
            items[-1] += "\n" + line
    return items


def template_name(item: str) -> str | None:
    match = re.match(r"^  \w+_template \((?P<name>[^)]+)\) \{", item)
    return match["name"] if match else None


def owner(item: str, cells) -> str | None:
    """The cell whose own group of the library (a template or ocv_derate) an item is, if any."""
    match = re.match(r"^  \w+ \((?P<name>[^)]+)\) \{", item)
    if match is None:
        return None
    return next((cell for cell in cells if match["name"].endswith(f"_{cell}")), None)


def release_problems(released: Path, checked: Path) -> list:
    """Every way in which the released library is not its check library less whole cells."""
    for path in (released, checked):
        if not Path(path).exists():
            raise ReleaseError(f"{path} does not exist")
    head, cells = library_parts(Path(released).read_text(), str(released))
    checked_head, checked_cells = library_parts(Path(checked).read_text(), str(checked))
    problems = []
    items, checked_items = head_items(head), head_items(checked_head)
    extra = [item for item in items if item not in checked_items]
    left_out = set(checked_cells) - set(cells)
    dropped = [item for item in checked_items if item not in items and template_name(item) is None
               and owner(item, left_out) is None]
    if head.splitlines()[:1] != checked_head.splitlines()[:1] or extra or dropped:
        problems.append(f"{released}: the library group's attributes differ from {checked}, "
                        f"beyond templates and the groups of the cells left out")
    templates = {template_name(item) for item in items} - {None}
    known = {template_name(item) for item in checked_items} - {None}
    for name, text in cells.items():
        used = set(re.findall(r"^\s+\w+ \((\w+)\) \{", text, re.MULTILINE)) & known
        for missing in sorted(used - templates):
            problems.append(f"{released}: {name} uses the template {missing}, which the library does not hold")
    for name, text in cells.items():
        if name not in checked_cells:
            problems.append(f"{released}: {name} is not in {checked}")
        elif text != checked_cells[name]:
            problems.append(f"{released}: {name} differs from its group in {checked}")
    return problems
