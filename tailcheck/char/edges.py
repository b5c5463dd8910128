# ==============================================================================
# edges.py : Liberty thresholds and the driver's straight ramp
# ==============================================================================
import re
from dataclasses import dataclass

LEVEL     = re.compile(r"^\s*(?:(vdd)\s*(?:([-+])\s*(\d+\.?\d*|\.\d+))?|(\d+\.?\d*|\.\d+))\s*$")

# shares of each pin's own swing
DELAY_AT  = 0.5
SLEW_LOW  = 0.3
SLEW_HIGH = 0.7


class EdgeError(Exception):
    """A level, threshold or edge sequence that cannot drive a bench."""


# ------------------------------------------------------------------------------
# Levels and thresholds
# ------------------------------------------------------------------------------
def level(text, vdd):
    """A level of the sign-off configuration, such as 'vdd - 0.28', in V."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = LEVEL.match(str(text))
    if not match:
        raise EdgeError(f"level '{text}' is neither a number nor vdd plus or less a number")
    if match.group(4):
        return float(match.group(4))
    offset = float(match.group(3) or 0.0)
    return vdd - offset if match.group(2) == "-" else vdd + offset


@dataclass(frozen=True)
class Thresholds:
    delay: float                        # shares of a pin's own swing, above its low level
    lower: float
    upper: float

    def __post_init__(self):
        shares = (self.delay, self.lower, self.upper)
        if not all(isinstance(s, (int, float)) and not isinstance(s, bool) for s in shares):
            raise EdgeError(f"thresholds {shares} are not all numbers")
        if not 0 < self.lower < self.delay < self.upper < 1:
            raise EdgeError(f"thresholds delay {self.delay:g}, slew {self.lower:g} to {self.upper:g}: "
                            f"expected 0 < lower < delay < upper < 1 of the swing")

    @property
    def span(self):
        return self.upper - self.lower


def thresholds():
    """Delay at 50 % and slews at 30 % and 70 % of each pin's own swing."""
    return Thresholds(delay=DELAY_AT, lower=SLEW_LOW, upper=SLEW_HIGH)


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------
def ramp_time(slew, limits):
    """Length of the straight ramp between the input levels for a Liberty slew, which is the time
    between the slew thresholds as shares of that swing."""
    if slew <= 0:
        raise EdgeError(f"slew {slew:g} s is not positive")
    return slew / limits.span


@dataclass(frozen=True)
class Edge:
    pin:    str                         # the true pin of a differential pair
    rising: bool
    cross:  float                       # s, where both pins pass the delay share
    slew:   float                       # s


def pair_ramps(edge, limits):
    """Start times of the true pin's and the complement's ramps and their length.

    The complement moves in the opposite sense and crosses the true pin at the delay share of the
    swing, which is the edge's reference time."""
    length = ramp_time(edge.slew, limits)
    up     = edge.cross - limits.delay * length
    down   = edge.cross - (1 - limits.delay) * length
    return (up, down, length) if edge.rising else (down, up, length)


def waveforms(edges, start, low, high, limits):
    """PWL points (t, v) of a pair's true pin and its complement.

    start is the true pin's logic value before the first edge; each edge must flip it, and ramps of one
    pair must not overlap."""
    value  = bool(start)
    true   = [(0.0, high if value else low)]
    comp   = [(0.0, low if value else high)]
    for edge in sorted(edges, key=lambda e: e.cross):
        if edge.rising == value:
            raise EdgeError(f"{edge.pin}: {'rising' if edge.rising else 'falling'} edge at "
                            f"{edge.cross * 1e12:.3f} ps from {int(value)}")
        t_true, t_comp, length = pair_ramps(edge, limits)
        for points, begin in ((true, t_true), (comp, t_comp)):
            if begin <= points[-1][0]:
                raise EdgeError(f"{edge.pin}: ramp at {begin * 1e12:.3f} ps starts before "
                                f"{points[-1][0] * 1e12:.3f} ps")
            before = points[-1][1]
            after  = low + high - before
            points.extend([(begin, before), (begin + length, after)])
        value = edge.rising
    return true, comp


def first_start(found, limits):
    """The earliest ramp start of a set of edges, in s."""
    if not found:
        raise EdgeError("no edge")
    return min(min(pair_ramps(edge, limits)[:2]) for edge in found)


def last_end(found, limits):
    """The latest ramp end of a set of edges, in s."""
    if not found:
        raise EdgeError("no edge")
    ends = []
    for edge in found:
        up, down, length = pair_ramps(edge, limits)
        ends.append(max(up, down) + length)
    return max(ends)


def pwl(points):
    """An ngspice pwl() source value."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"
