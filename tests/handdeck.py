# ==============================================================================
# handdeck.py  Hand-written second decks and their own crossing search
# ==============================================================================
import os
import shutil
import subprocess

import numpy as np

from vexarc.spice.edge import EDGE
from vexarc.spice.raw import read_raw


def crossing(time, value, level, rising):
    # first crossing by linear interpolation, written apart from vexarc.measure
    above = value >= level if rising else value <= level
    entering = above[1:] & ~above[:-1]
    assert entering.any(), f"no crossing of {level} V"
    index = int(np.argmax(entering)) + 1
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def run_hand_deck(kit_files, folder, text: str, name: str) -> dict:
    """Runs one hand-written deck in folder on one core and returns its raw vectors."""
    shutil.copyfile(kit_files.spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text.replace("KIT_NETLIST", str(kit_files.spice_netlist)))
    env = dict(os.environ, **kit_files.environment(), OMP_NUM_THREADS="1")
    core = min(os.sched_getaffinity(0))
    run = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", "-r", f"{name}.raw", f"{name}.sp"],
                         cwd=folder, env=env, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not [line for line in log.splitlines()
                                        if line.lower().startswith(("error", "warning"))], log
    return read_raw(folder / f"{name}.raw")


def hand_edge(rising: bool, slew: float = 329.4e-12, start: float = 100e-12, stop: float = 4e-9) -> str:
    # the project's edge from its points, scaled here so that its 20% to 80% time is the slew
    times = [time for time, _ in EDGE.points]
    span = np.interp(0.8, EDGE.shares, EDGE.times) - np.interp(0.2, EDGE.shares, EDGE.times)
    points = [(0.0, 0.0)] + [(start + (time - times[0]) * slew / span, share) for time, share in EDGE.points]
    points.append((stop, 1.0))
    return " ".join(f"{time * 1e12:.4f}p {1.2 * (share if rising else 1 - share):.6g}" for time, share in points)
