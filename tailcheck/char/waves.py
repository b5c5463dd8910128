# ==============================================================================
# waves.py : ngspice waveform files and the measures on them
# ==============================================================================
import bisect
import math
from pathlib import Path

from tailcheck import read_text


class MeasureError(Exception):
    """A waveform file that cannot be read or a measure that finds nothing."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read(path, names):
    """Columns of a 'wrdata' file with one time scale and vector names, by name."""
    path  = Path(path)
    lines = read_text(path, MeasureError, "waveforms").splitlines()
    if not lines:
        raise MeasureError(f"waveforms {path}: empty")

    head = [name.lower() for name in lines[0].split()]
    want = ["time"] + [name.lower() for name in names]
    if head != want:
        raise MeasureError(f"waveforms {path}: columns {' '.join(head)}, expected {' '.join(want)}")

    columns = [[] for _ in head]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(head) or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"waveforms {path} line {number}: cannot read '{line.strip()}'")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if len(time) < 2 or any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"waveforms {path}: time does not rise through {len(time)} rows")
    return {"time": time, **{name: column for name, column in zip(want[1:], columns[1:])}}


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def crossing(time, values, level, rising, after=0.0, what="signal"):
    """First time after 'after' at which values pass level in the given sense, interpolated."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
    sense = "rises" if rising else "falls"
    raise MeasureError(f"{what} never {sense} through {level:.4f} V after {after * 1e12:.2f} ps")


def value_at(time, values, t):
    """Value at time t, interpolated; the end values outside the samples."""
    k = bisect.bisect_right(time, t)
    if k == 0:
        return values[0]
    if k == len(time):
        return values[-1]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - time[k - 1]) / (time[k] - time[k - 1])


def integral(time, values, start=None, stop=None):
    """Trapezoidal integral of values over [start, stop] of the samples."""
    start = time[0] if start is None else start
    stop  = time[-1] if stop is None else stop
    total = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        span = time[k] - time[k - 1]
        v0 = values[k - 1] + (values[k] - values[k - 1]) * (t0 - time[k - 1]) / span
        v1 = values[k - 1] + (values[k] - values[k - 1]) * (t1 - time[k - 1]) / span
        total += 0.5 * (v0 + v1) * (t1 - t0)
    return total
