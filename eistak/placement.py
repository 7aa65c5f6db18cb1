import math
from dataclasses import dataclass, replace

import numpy as np

from eistak import measure

TOP_CODE = measure.TOP_CODE


class PlacementError(RuntimeError):
    pass


@dataclass(frozen=True)
class Guess:
    """Where the transitions are expected: transition k near offset_ps + k * lsb_ps."""
    offset_ps: float
    lsb_ps: float
    spread_ps: float = 4.0     # typical error of a prediction, about one code's DNL
    levels: tuple = ()         # transitions 1 to 8 from a model, in place of the line


@dataclass(frozen=True)
class Placement:
    samples: list              # (dt_ps, code) in the order converted
    levels: list               # transitions 1 to 8, ps, by counting the samples
    brackets: list             # (below, above) of each transition, ps

    @property
    def conversions(self):
        return len(self.samples)

    @property
    def widest_ps(self):
        return max(above - below for below, above in self.brackets if math.isfinite(above - below))


def _code(convert, dt):
    code = convert(dt)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP_CODE:
        raise PlacementError(f"the conversion at {dt:g} ps read {code!r}, not a code 0 to {TOP_CODE}")
    return int(code)


def brackets(samples, rising=True):
    """Last interval below code k and first at or above it, for k = 1 to 8.

    For a falling record the roles of the two ends swap. A record that is not
    monotonic near a transition gives a bracket of zero or negative width,
    which needs no more conversions: the counting of measure.transitions then
    places the transition among the crossed samples."""
    found = []
    for k in range(1, TOP_CODE + 1):
        below = [dt for dt, code in samples if code < k]
        above = [dt for dt, code in samples if code >= k]
        if rising:
            found.append((max(below, default=-math.inf), min(above, default=math.inf)))
        else:
            found.append((max(above, default=-math.inf), min(below, default=math.inf)))
    return found


def _predict(k, placed, guess):
    """Transition k from the guess's own levels, moved by the mean error of those placed so far,
    or else from the line through the transitions placed so far, or else from the guess's line."""
    if guess.levels:
        errors = [placed[i] - guess.levels[i - 1] for i in placed]
        return guess.levels[k - 1] + (float(np.mean(errors)) if errors else 0.0)
    if len(placed) >= 2:
        index = np.array(sorted(placed))
        slope, intercept = np.polyfit(index, [placed[i] for i in index], 1)
        nearest = min(placed, key=lambda i: abs(i - k))
        return placed[nearest] + slope * (k - nearest)
    if len(placed) == 1:
        (i, level), = placed.items()
        return level + guess.lsb_ps * (k - i)
    return guess.offset_ps + guess.lsb_ps * k


def _split(lo, hi, centre, scale, resolution):
    """The point that halves the chance of holding a transition expected near centre inside (lo, hi).

    The chance follows a Cauchy spread, whose heavy tails make the search
    step on by growing steps when a prediction misses by far. The point is
    taken on a grid of resolution steps with centre in the middle of a cell,
    so the last bracket closes at one resolution step and not just above it,
    which would cost one more conversion."""
    def chance(x):
        return math.atan((x - centre) / scale) / math.pi
    half = (chance(lo) + chance(hi)) / 2
    base = centre - resolution / 2
    first = math.floor((lo - base) / resolution) + 1
    last = math.ceil((hi - base) / resolution) - 1
    points = [base + j * resolution for j in range(first, last + 1) if lo < base + j * resolution < hi]
    if not points:
        return (lo + hi) / 2
    return min(points, key=lambda x: abs(chance(x) - half))


def place(convert, guess, low_ps, high_ps, resolution_ps=1.0, limit=80, order=range(1, TOP_CODE + 1),
          below_low=False):
    """Place every transition 1 to 8 within resolution_ps / 2 by converting chosen intervals.

    convert(dt_ps) returns the code of one conversion. The two ends are
    converted first; their codes give the direction of the record. Each
    transition is then predicted from those placed before it, and its bracket
    is split where it halves the chance of holding the transition, until it
    is at most resolution_ps wide. More than limit conversions is an error.
    With below_low, the low end may read a code above 0, and the transitions
    below it are left out of the placement."""
    if not low_ps < high_ps:
        raise PlacementError(f"the range {low_ps:g} ps to {high_ps:g} ps is empty")
    samples = []

    def take(dt):
        if len(samples) >= limit:
            raise PlacementError(f"more than {limit} conversions without placing every transition")
        samples.append((float(dt), _code(convert, float(dt))))

    take(low_ps)
    take(high_ps)
    if samples[0][1] == samples[1][1]:
        raise PlacementError(f"both ends read code {samples[0][1]}, so the record has no direction")
    rising = samples[0][1] < samples[1][1]
    low_code, high_code = (samples[0][1], samples[1][1]) if rising else (samples[1][1], samples[0][1])
    if (low_code != 0 and not below_low) or high_code != TOP_CODE:
        raise PlacementError(f"the ends read codes {samples[0][1]} and {samples[1][1]}, not 0 and {TOP_CODE}")
    first = low_code + 1
    order = [k for k in order if k >= first]
    sign = 1 if rising else -1
    guess = replace(guess, lsb_ps=sign * abs(guess.lsb_ps))

    placed = {}
    for k in order:
        centre = sign * _predict(k, placed, guess)
        while True:
            below, above = brackets(samples, rising)[k - 1]
            # positions along the record, lo < hi whichever way it runs
            lo, hi = (below, above) if rising else (-above, -below)
            if hi - lo <= resolution_ps:
                break
            take(sign * _split(lo, hi, centre, guess.spread_ps, resolution_ps))
        placed[k] = (below + above) / 2
    try:
        levels = [None] * (first - 1) + measure.transitions(samples, codes=range(first, TOP_CODE + 1))
    except measure.MeasurementError as error:
        raise PlacementError(str(error)) from None
    return Placement(samples, levels, brackets(samples, rising))
