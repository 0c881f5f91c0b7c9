# ==============================================================================
# test_progress.py  Progress line and runner wall time
# ==============================================================================
import io

import pytest

from vexarc.measure.edges import edge_request, measure_edges
from vexarc.spice.deck import nominal_deck
from vexarc.spice.progress import Progress
from vexarc.spice.runner import Job, Runner


# ------------------------------------------------------------------------------
# Fake clock and streams
# ------------------------------------------------------------------------------
class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


class Terminal(io.StringIO):
    def isatty(self):
        return True


class Recorder(io.StringIO):
    """Plain stream that notes the fake time of each line."""

    def __init__(self, clock):
        super().__init__()
        self.clock = clock
        self.times = []

    def write(self, text):
        self.times += [self.clock()] * text.count("\n")
        return super().write(text)


def steps(progress, clock, count, seconds):
    for _ in range(count):
        clock.now += seconds
        progress.step()


# ------------------------------------------------------------------------------
# Line and estimate
# ------------------------------------------------------------------------------
def test_line_at_start_middle_and_end():
    clock = Clock()
    progress = Progress(40, "ngspice typ_1p20V_25C centre pass", io.StringIO(), clock)
    assert progress.line() == "ngspice typ_1p20V_25C centre pass: 0 of 40 jobs, 0 s elapsed"

    steps(progress, clock, 10, 6.0)
    assert progress.remaining() == pytest.approx(180.0)
    assert progress.line() == ("ngspice typ_1p20V_25C centre pass: 10 of 40 jobs, 1.0 min elapsed, "
                               "about 3.0 min left")

    steps(progress, clock, 30, 6.0)
    assert progress.line() == "ngspice typ_1p20V_25C centre pass: 40 of 40 jobs, 4.0 min elapsed"


def test_step_past_total_raises():
    progress = Progress(2, stream=io.StringIO(), clock=Clock())
    progress.step()
    progress.step()
    with pytest.raises(ValueError, match="past the total of 2"):
        progress.step()


def test_zero_jobs_print_nothing():
    stream = io.StringIO()
    progress = Progress(0, stream=stream, clock=Clock())
    assert progress.remaining() is None
    assert progress.line() == "ngspice: 0 of 0 jobs, 0 s elapsed"
    progress.close()
    assert stream.getvalue() == ""
    with pytest.raises(ValueError):
        progress.step()


# ------------------------------------------------------------------------------
# Plain stream
# ------------------------------------------------------------------------------
def test_plain_lines_every_interval_not_every_job():
    clock = Clock()
    stream = Recorder(clock)
    progress = Progress(100, stream=stream, clock=clock)
    steps(progress, clock, 100, 4.0)
    progress.close()

    lines = stream.getvalue().splitlines()
    assert lines[0] == "ngspice: 0 of 100 jobs, 0 s elapsed"
    assert lines[-1] == "ngspice: 100 of 100 jobs, 6.7 min elapsed"
    assert len(lines) < 20
    gaps = [later - earlier for earlier, later in zip(stream.times, stream.times[1:])]
    assert max(gaps) <= 30.0 + 4.0


def test_plain_lines_during_long_job():
    clock = Clock()
    stream = Recorder(clock)
    progress = Progress(1, stream=stream, clock=clock)

    # timed waits as the runner makes them, until the job ends at 100 s
    while clock.now < 100.0:
        clock.now = min(100.0, clock.now + progress.wait_seconds())
        if clock.now < 100.0:
            progress.tick()
    progress.step()
    progress.close()
    assert stream.times == [0.0, 30.0, 60.0, 90.0, 100.0]


# ------------------------------------------------------------------------------
# Terminal stream
# ------------------------------------------------------------------------------
def test_terminal_line_updates_in_place():
    clock = Clock()
    stream = Terminal()
    progress = Progress(3, stream=stream, clock=clock)
    steps(progress, clock, 3, 1.0)
    progress.close()

    text = stream.getvalue()
    assert text.startswith("\r\x1b[Kngspice: 0 of 3 jobs")
    assert text.count("\r") == 5
    assert text.count("\n") == 1
    assert text.endswith("\r\x1b[Kngspice: 3 of 3 jobs, 3 s elapsed\n")


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------
def test_runner_label_and_cached_wall_time(kit_files, typical, header, inverter, tmp_path, capsys):
    deck, plan = nominal_deck(inverter, "A", "Y", {}, 1e-15, [18.6e-12], typical, header)
    job = Job("inv_1_progress", deck, edge_request(plan, typical.vdd, "negative_unate", header), measure_edges)
    runner = Runner(kit_files, tmp_path, 1)

    runner.run([job], "inverter edges")
    printed = capsys.readouterr()
    assert printed.out == ""
    lines = printed.err.splitlines()
    assert lines[0] == "inverter edges: 0 of 1 jobs, 0 s elapsed"
    assert lines[-1].startswith("inverter edges: 1 of 1 jobs")
    assert runner.wall_seconds > 0.0

    assert runner.run([job])[job.name].cached
    assert runner.wall_seconds == 0.0
    assert capsys.readouterr().err == ""
