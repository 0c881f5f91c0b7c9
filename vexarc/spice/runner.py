# ==============================================================================
# runner.py  ngspice process pool with pinned workers
# ==============================================================================

import multiprocessing
import os
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from vexarc.kit.paths import Kit
from vexarc.spice.cache import ResultCache, cache_key, measure_module, measure_source_text
from vexarc.spice.progress import Progress
from vexarc.spice.raw import read_plots, read_raw


# A card that ngspice cannot read is dropped with a warning and the run goes
# on, so such a warning fails the job like an error does.
FAILURE_MARKS = ("simulation(s) aborted", "instance line, ignored")


class JobError(Exception):
    pass


@dataclass
class Job:
    name: str              # deck file stem, unique within a run
    deck: str              # deck text
    request: dict          # measurement request, part of the cache key
    measure: Callable      # measure(raw, request) -> dict
    written: str = ""      # raw file that the deck's control section writes; measure then gets every plot


@dataclass
class JobResult:
    name: str
    result: dict
    cached: bool
    seconds: float         # core-seconds of ngspice, 0 when cached


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise JobError("ngspice is not on PATH")
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise JobError(f"ngspice -v printed no version line: {output!r}")


def simulation_environment(kit: Kit) -> dict:
    env = dict(os.environ)
    env.update(kit.environment())
    env["OMP_NUM_THREADS"] = "1"
    return env


# ------------------------------------------------------------------------------
# Worker side
# ------------------------------------------------------------------------------

_worker = {}


def _start_worker(slots, root: str, spiceinit: str, env: dict) -> None:
    slot = slots.get()
    cores = sorted(os.sched_getaffinity(0))
    core = cores[slot % len(cores)]

    # ngspice 45 starts a second thread even with OMP_NUM_THREADS=1, so each
    # worker and its ngspice are held to one core.
    os.sched_setaffinity(0, {core})

    folder = Path(root) / f"worker{slot}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    _worker.update(folder=folder, env=env)


def _run_one(job: Job) -> tuple[dict, float]:
    folder = _worker["folder"]
    deck = folder / f"{job.name}.sp"
    log = folder / f"{job.name}.log"
    raw = folder / (job.written or f"{job.name}.raw")
    deck.write_text(job.deck)
    raw.unlink(missing_ok=True)

    command = ["ngspice", "-b", deck.name] if job.written else ["ngspice", "-b", "-r", raw.name, deck.name]
    before = os.times()
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, env=_worker["env"], stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal"))
                or any(mark in line.lower() for mark in FAILURE_MARKS)]
    if status != 0 or problems:
        raise JobError(f"ngspice failed on {deck} (exit {status}); see {log}: {problems[:3]}")
    if not raw.exists():
        raise JobError(f"ngspice wrote no raw file for {deck}; see {log}")

    try:
        result = job.measure(read_plots(raw) if job.written else read_raw(raw), job.request)
    except Exception as error:
        raise JobError(f"measurement failed on {deck} ({error}); see {log}") from error
    raw.unlink()
    return result, seconds


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, kit: Kit, build: Path, workers: int = 0):
        self.kit = kit
        self.build = Path(build)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.env = simulation_environment(kit)
        self.spiceinit_text = kit.spiceinit.read_text()
        self.version = ngspice_version()
        self.measure_sources = {}
        self.cache = ResultCache(self.build / "cache")
        self.processes = 0
        self.core_seconds = 0.0
        self.wall_seconds = 0.0
        self.stage_seconds = {}     # label -> core-seconds of the jobs run under it

    def key(self, job: Job) -> str:
        module = measure_module(job.measure)
        if module not in self.measure_sources:
            self.measure_sources[module] = measure_source_text(module)
        return cache_key(job.deck, self.spiceinit_text, self.version, self.env, job.request,
                         self.measure_sources[module])

    def run(self, jobs: list, label: str = "ngspice") -> dict:
        """Run every job not in the cache; any failure stops the stage."""
        results = {}
        pending = []
        for job in jobs:
            key = self.key(job)
            hit = self.cache.get(key)
            if hit is not None:
                results[job.name] = JobResult(job.name, hit, True, 0.0)
            else:
                pending.append((key, job))
        if not pending:
            self.wall_seconds = 0.0
            return results

        context = multiprocessing.get_context("fork")
        slots = context.Manager().Queue()
        count = min(self.workers, len(pending))
        for slot in range(count):
            slots.put(slot)
        started = time.monotonic()
        progress = Progress(len(pending), label)
        try:
            with context.Pool(count, _start_worker,
                              (slots, str(self.build / "run"), str(self.kit.spiceinit), self.env)) as pool:
                outcomes = pool.imap(_run_one, [job for _, job in pending])
                for key, job in pending:
                    result, seconds = _next_outcome(outcomes, progress)
                    self.cache.put(key, result)
                    self.processes += 1
                    self.core_seconds += seconds
                    self.stage_seconds[label] = self.stage_seconds.get(label, 0.0) + seconds
                    results[job.name] = JobResult(job.name, result, False, seconds)
                    progress.step()
        finally:
            progress.close()
        self.wall_seconds = time.monotonic() - started
        return results


def _next_outcome(outcomes, progress: Progress):
    # Wait with a timeout so that the progress line still moves while one
    # long job holds up the ordered results.
    while True:
        try:
            return outcomes.next(timeout=progress.wait_seconds())
        except multiprocessing.TimeoutError:
            progress.tick()
