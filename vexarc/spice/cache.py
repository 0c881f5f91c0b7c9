# ==============================================================================
# cache.py  Measurement result cache keyed by SHA-256
# ==============================================================================
from __future__ import annotations

import hashlib
import json
import os
import re
import tempfile
from pathlib import Path


class CacheError(Exception):
    pass


# ------------------------------------------------------------------------------
# Line patterns
# ------------------------------------------------------------------------------
DIRECTIVE   = re.compile(r"^\s*\.(include|inc|lib|endl)\b(.*)$", re.IGNORECASE)
SOURCEPATH  = re.compile(r"^\s*set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)\s*$", re.IGNORECASE)
OSDI        = re.compile(r"^\s*(?:pre_)?osdi\s+(.+)$", re.IGNORECASE)
TOKEN       = re.compile(r"\"[^\"]*\"|'[^']*'|\S+")
VARIABLE    = re.compile(r"\$(?:\{(\w+)\}|(\w+))")
INLINE_NOTE = re.compile(r"(\s;|\s\$\s|\s\$$|\s//).*$")
KEY_FORMAT  = re.compile(r"^[0-9a-f]{64}$")

MEASURE_FOLDER = Path(__file__).resolve().parent.parent / "measure"


# ------------------------------------------------------------------------------
# Text helpers
# ------------------------------------------------------------------------------
def _lines(text: str):
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        yield number, INLINE_NOTE.sub("", line)


def _unquote(token: str) -> str:
    if len(token) >= 2 and token[0] == token[-1] and token[0] in "'\"":
        return token[1:-1]
    return token


def _expand(text: str, env: dict, origin: str) -> str:
    def lookup(match: re.Match) -> str:
        name = match.group(1) or match.group(2)
        if name not in env:
            raise CacheError(f"{origin}: ${name} is not set in the environment")
        return str(env[name])
    return VARIABLE.sub(lookup, text)


# ------------------------------------------------------------------------------
# Reached files
# ------------------------------------------------------------------------------
class _Walker:
    def __init__(self, spiceinit_text: str, env: dict):
        self.env = env
        self.sourcepath: list[Path] = []
        self.osdi: list[tuple[str, str]] = []
        self.reached: set[Path] = set()
        self.visited: set[tuple[Path, str | None]] = set()
        self._read_spiceinit(spiceinit_text)

    def _read_spiceinit(self, text: str) -> None:
        for number, line in _lines(text):
            origin = f".spiceinit line {number}"
            match = SOURCEPATH.match(line)
            if match:
                folders: list[Path] = []
                for token in TOKEN.findall(match.group(1)):
                    token = _unquote(token)
                    if token.lower() == "$sourcepath":
                        folders.extend(self.sourcepath)
                    else:
                        folders.append(Path(_expand(token, self.env, origin)))
                self.sourcepath = folders
                continue
            match = OSDI.match(line)
            if match:
                self.osdi.append((origin, match.group(1)))

    def resolve(self, name: str, folder: Path | None, origin: str) -> Path:
        name = _expand(_unquote(name), self.env, origin)
        path = Path(name).expanduser()
        if path.is_absolute():
            candidates = [path]
        else:
            # The including file's own folder wins over the sourcepath, as in ngspice.
            candidates = [folder / path] if folder is not None else []
            candidates += [directory / path for directory in self.sourcepath]
        for candidate in candidates:
            if candidate.is_file():
                return Path(os.path.abspath(candidate))
        searched = ", ".join(str(candidate.parent) for candidate in candidates) or "nowhere"
        raise CacheError(f"{origin}: reached file '{name}' does not exist (searched {searched})")

    def walk_text(self, text: str, folder: Path | None, section: str | None, source: str) -> None:
        inside: str | None = None
        found = section is None

        for number, line in _lines(text):
            match = DIRECTIVE.match(line)
            if not match:
                continue
            origin = f"{source} line {number}"
            keyword = match.group(1).lower()
            tokens = TOKEN.findall(match.group(2))

            # section bookkeeping
            if keyword == "endl":
                inside = None
                continue
            if keyword == "lib" and len(tokens) == 1:
                inside = tokens[0].lower()
                if section is not None and inside == section:
                    found = True
                continue
            if inside != section:
                continue

            if not tokens:
                raise CacheError(f"{origin}: .{keyword} without a file name")
            if keyword == "lib":
                if len(tokens) != 2:
                    raise CacheError(f"{origin}: .lib wants a file and a section, got '{line.strip()}'")
                self.walk_file(self.resolve(tokens[0], folder, origin), tokens[1].lower())
            else:
                self.walk_file(self.resolve(tokens[0], folder, origin), None)

        if not found:
            raise CacheError(f"{source}: no section '{section}'")

    def walk_file(self, path: Path, section: str | None) -> None:
        self.reached.add(path)
        if (path, section) in self.visited:
            return
        self.visited.add((path, section))
        try:
            text = path.read_text(encoding="latin-1")
        except OSError as error:
            raise CacheError(f"{path}: cannot read ({error.strerror})") from None
        self.walk_text(text, path.parent, section, str(path))

    def walk_osdi(self) -> None:
        for origin, argument in self.osdi:
            tokens = TOKEN.findall(argument)
            for token in tokens:
                self.reached.add(self.resolve(token, None, origin))


def reached_files(deck_text: str, spiceinit_text: str, env: dict) -> list[Path]:
    walker = _Walker(spiceinit_text, env)
    walker.walk_osdi()
    walker.walk_text(deck_text, None, None, "deck")
    return sorted(walker.reached)


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------
def _file_sha256(path: Path) -> str:
    digest = hashlib.sha256()
    with path.open("rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def cache_key(deck_text: str, spiceinit_text: str, ngspice_version: str, env: dict,
              request: dict, measure_source: str) -> str:
    try:
        request_text = json.dumps(request, sort_keys=True, separators=(",", ":"), allow_nan=False)
    except (TypeError, ValueError) as error:
        raise CacheError(f"request cannot be written as canonical JSON ({error})") from None

    digest = hashlib.sha256()

    # Each field carries its label and length, so no two splits of the inputs collide.
    def field(label: str, text: str) -> None:
        data = text.encode("utf-8")
        digest.update(f"{label} {len(data)}\n".encode("ascii"))
        digest.update(data)

    field("deck", deck_text)
    field("spiceinit", spiceinit_text)
    field("ngspice", ngspice_version.strip())
    for path in reached_files(deck_text, spiceinit_text, env):
        field("file", str(path))
        field("sha256", _file_sha256(path))
    field("request", request_text)
    field("measure", measure_source)
    return digest.hexdigest()


MEASURE_IMPORT = re.compile(r"^\s*(?:from|import)\s+(\.|vexarc\.measure\b)(\S*)", re.MULTILINE)


def measure_source_text(module: str) -> str:
    """Source of one vexarc.measure module and of every vexarc.measure module it imports, in name order.

    Each job is keyed by the measurement code it runs, so a new measurement
    module leaves the results of the others valid.
    """
    found, queue = {}, [module]
    while queue:
        name = queue.pop()
        if name in found:
            continue
        path = MEASURE_FOLDER / f"{name}.py"
        if not path.exists():
            raise CacheError(f"{MEASURE_FOLDER}: no measurement module {name}")
        text = path.read_text(encoding="utf-8")
        found[name] = text
        for prefix, rest in MEASURE_IMPORT.findall(text):
            if prefix == "." or not rest.startswith(".") or len(rest.split(".")) != 2:
                raise CacheError(f"{path.name}: import of {prefix}{rest} cannot be followed for the cache key; "
                                 f"write it as from vexarc.measure.MODULE import NAME")
            queue.append(rest[1:])
    return "".join(f"# {name}\n{found[name]}" for name in sorted(found))


def measure_module(function) -> str:
    """The vexarc.measure module that defines a measurement function."""
    package, _, name = getattr(function, "__module__", "").rpartition(".")
    if package != "vexarc.measure":
        raise CacheError(f"measurement {getattr(function, '__qualname__', function)!r} is not defined in "
                         f"vexarc.measure, so its source cannot key the cache")
    return name


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------
class ResultCache:
    def __init__(self, root: Path):
        self.root = Path(root)

    def _entry(self, key: str) -> Path:
        if not KEY_FORMAT.match(key):
            raise CacheError(f"cache key '{key}' is not a SHA-256 hex digest")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self._entry(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError, ValueError) as error:
            raise CacheError(f"corrupt cache entry {path} ({error})") from None
        if (not isinstance(entry, dict) or entry.get("key") != key
                or not isinstance(entry.get("result"), dict)):
            raise CacheError(f"corrupt cache entry {path} (no result under key {key})")
        return entry["result"]

    def put(self, key: str, result: dict) -> None:
        path = self._entry(key)
        if not isinstance(result, dict):
            raise CacheError(f"cache result must be a dict, got {type(result).__name__}")
        try:
            text = json.dumps({"key": key, "result": result}, sort_keys=True, allow_nan=False)
        except (TypeError, ValueError) as error:
            raise CacheError(f"result for {key} cannot be written as JSON ({error})") from None

        # Write beside the entry and rename, so a reader never sees half a file.
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{key[:8]}.", suffix=".tmp")
        try:
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(text)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
