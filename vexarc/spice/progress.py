# ==============================================================================
# progress.py  Job count and time estimate for a pool
# ==============================================================================

import sys
import time

CLEAR_LINE      = "\r\x1b[K"
REFRESH_SECONDS = 1.0


def duration(seconds: float) -> str:
    if seconds < 60.0:
        return f"{seconds:.0f} s"
    if seconds < 3600.0:
        return f"{seconds / 60.0:.1f} min"
    return f"{seconds / 3600.0:.1f} h"


class Progress:
    """One updating line on a terminal, otherwise a plain line at least every interval."""

    def __init__(self, total: int, label: str = "ngspice", stream=None, clock=time.monotonic,
                 interval: float = 30.0):
        self.total = total
        self.label = label
        # Standard error, so that a report that a script prints holds no progress lines
        self.stream = sys.stderr if stream is None else stream
        self.clock = clock
        self.interval = interval
        self.terminal = self.stream.isatty()
        self.done = 0
        self.started = clock()
        self.shown_at = self.started
        self.shown_done = None
        self.closed = False
        if total > 0:
            self._show(self.started)

    # --------------------------------------------------------------------------
    # Estimate
    # --------------------------------------------------------------------------
    def elapsed(self, now: float | None = None) -> float:
        return (self.clock() if now is None else now) - self.started

    def remaining(self, now: float | None = None) -> float | None:
        if self.done == 0:
            return None
        return self.elapsed(now) / self.done * (self.total - self.done)

    def line(self, now: float | None = None) -> str:
        now = self.clock() if now is None else now
        text = f"{self.label}: {self.done} of {self.total} jobs, {duration(self.elapsed(now))} elapsed"
        if 0 < self.done < self.total:
            text += f", about {duration(self.remaining(now))} left"
        return text

    # --------------------------------------------------------------------------
    # Updates
    # --------------------------------------------------------------------------
    def step(self) -> None:
        if self.done >= self.total:
            raise ValueError(f"{self.label}: step past the total of {self.total} jobs")
        self.done += 1
        self.tick()

    def tick(self) -> None:
        if self.closed or self.total == 0:
            return
        now = self.clock()
        if self.terminal or now - self.shown_at >= self.interval:
            self._show(now)

    def wait_seconds(self) -> float:
        """Time until the next line is due, for a timed wait on the pool."""
        if self.terminal:
            return REFRESH_SECONDS
        return max(0.0, self.shown_at + self.interval - self.clock())

    def close(self) -> None:
        if self.closed:
            return
        self.closed = True
        if self.total == 0:
            return
        if self.terminal:
            self._show(self.clock())
            self.stream.write("\n")
            self.stream.flush()
        elif self.shown_done != self.done:
            self._show(self.clock())

    def _show(self, now: float) -> None:
        if self.terminal:
            self.stream.write(CLEAR_LINE + self.line(now))
        else:
            self.stream.write(self.line(now) + "\n")
        self.stream.flush()
        self.shown_at = now
        self.shown_done = self.done
