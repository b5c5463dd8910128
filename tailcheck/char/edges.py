# ==============================================================================
# edges.py : Liberty thresholds and the driver's input edge
# ==============================================================================
import re
from dataclasses import dataclass

LEVEL     = re.compile(r"^\s*(?:(vdd)\s*(?:([-+])\s*(\d+\.?\d*|\.\d+))?|(\d+\.?\d*|\.\d+))\s*$")

# shares of each pin's own swing
INPUT_AT  = 0.5                         # a mirrored pair's crossing
OUTPUT_AT = 0.538                       # chain crossing share, python -m tailcheck.char.driver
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
    input:  float                       # shares of a pin's own swing, above its low level
    output: float
    lower:  float
    upper:  float

    def __post_init__(self):
        shares = (self.input, self.output, self.lower, self.upper)
        if not all(isinstance(s, (int, float)) and not isinstance(s, bool) for s in shares):
            raise EdgeError(f"thresholds {shares} are not all numbers")
        for name, share in (("input", self.input), ("output", self.output)):
            if not 0 < self.lower < share < self.upper < 1:
                raise EdgeError(f"thresholds {name} {share:g}, slew {self.lower:g} to {self.upper:g}: "
                                f"expected 0 < lower < {name} < upper < 1 of the swing")

    @property
    def span(self):
        return self.upper - self.lower


def thresholds():
    """Inputs at the pair's crossing, outputs where a pair of the chain crosses, slews at 30 % and 70 %."""
    return Thresholds(input=INPUT_AT, output=OUTPUT_AT, lower=SLEW_LOW, upper=SLEW_HIGH)


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Driver:
    """A rising input edge as (time, share of the swing) points; a falling one is its mirror.

    Time is scaled so that the edge passes the slew thresholds one Liberty slew apart."""
    points: tuple

    def __post_init__(self):
        points = self.points
        try:
            pairs = [(float(t), float(v)) for t, v in points]
        except (TypeError, ValueError):
            raise EdgeError(f"driver waveform {points!r}: not a list of (time, share) pairs") from None
        if len(pairs) < 2 or any(isinstance(x, bool) for pair in points for x in pair):
            raise EdgeError(f"driver waveform {points!r}: not a list of (time, share) pairs")
        if pairs[0][1] != 0.0 or pairs[-1][1] != 1.0:
            raise EdgeError(f"driver waveform: shares run from {pairs[0][1]:g} to {pairs[-1][1]:g}, not 0 to 1")
        for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
            if t1 <= t0 or v1 <= v0:
                raise EdgeError(f"driver waveform: ({t0:g}, {v0:g}) to ({t1:g}, {v1:g}) does not rise in time "
                                f"and share")
        object.__setattr__(self, "points", tuple(pairs))

    def at_share(self, share):
        """Time of the unscaled edge at a share of the swing."""
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if v0 <= share <= v1:
                return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
        raise EdgeError(f"driver waveform: no share {share:g}")

    def scale(self, slew, limits):
        """Seconds per unit of the edge's time for a Liberty slew."""
        if slew <= 0:
            raise EdgeError(f"slew {slew:g} s is not positive")
        return slew / (self.at_share(limits.upper) - self.at_share(limits.lower))

    def length(self, slew, limits):
        """Time from the first point to the last, in s."""
        return (self.points[-1][0] - self.points[0][0]) * self.scale(slew, limits)

    def lead(self, slew, limits):
        """Time from the first point to the input share, rising or falling, whichever is longer, in s."""
        shares = (limits.input, 1 - limits.input)
        return (max(self.at_share(share) for share in shares) - self.points[0][0]) * self.scale(slew, limits)


# a straight ramp: the slew thresholds one slew apart
STRAIGHT = Driver(((0.0, 0.0), (1.0 / (SLEW_HIGH - SLEW_LOW), 1.0)))


@dataclass(frozen=True)
class Edge:
    pin:    str                         # the true pin of a differential pair
    rising: bool
    cross:  float                       # s, where both pins pass the input share
    slew:   float                       # s


def edge_span(edge, limits, driver):
    """Start and end of an edge's points, in s.

    The true pin follows the driver's points, or their mirror when falling, and passes the input share
    at the edge's reference time; the complement moves opposite at the same times."""
    scale = driver.scale(edge.slew, limits)
    share = limits.input if edge.rising else 1 - limits.input
    begin = edge.cross - (driver.at_share(share) - driver.points[0][0]) * scale
    return begin, begin + driver.length(edge.slew, limits)


def waveforms(edges, start, low, high, limits, driver):
    """PWL points (t, v) of a pair's true pin and its complement.

    start is the true pin's logic value before the first edge; each edge must flip it, and edges of one
    pair must not overlap."""
    value  = bool(start)
    true   = [(0.0, high if value else low)]
    comp   = [(0.0, low if value else high)]
    for edge in sorted(edges, key=lambda e: e.cross):
        if edge.rising == value:
            raise EdgeError(f"{edge.pin}: {'rising' if edge.rising else 'falling'} edge at "
                            f"{edge.cross * 1e12:.3f} ps from {int(value)}")
        begin, _ = edge_span(edge, limits, driver)
        if begin <= true[-1][0]:
            raise EdgeError(f"{edge.pin}: edge at {begin * 1e12:.3f} ps starts before "
                            f"{true[-1][0] * 1e12:.3f} ps")
        scale = driver.scale(edge.slew, limits)
        for time, share in driver.points:
            t = begin + (time - driver.points[0][0]) * scale
            x = share if edge.rising else 1 - share
            true.append((t, low + x * (high - low)))
            comp.append((t, high - x * (high - low)))
        value = edge.rising
    return true, comp


def first_start(found, limits, driver):
    """The earliest start of a set of edges, in s."""
    if not found:
        raise EdgeError("no edge")
    return min(edge_span(edge, limits, driver)[0] for edge in found)


def last_end(found, limits, driver):
    """The latest end of a set of edges, in s."""
    if not found:
        raise EdgeError("no edge")
    return max(edge_span(edge, limits, driver)[1] for edge in found)


def pwl(points):
    """An ngspice pwl() source value."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"
