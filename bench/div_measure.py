import numpy as np

from bench.ngspice import BenchError
from bench.waves import crossings, read


def divided_periods(clock_rises, divided_rises, start, periods):
    """Clock rising edges inside each of the first `periods` divided periods after start.

    A period runs from one divided rising edge to the next and owns the clock edges in
    (rise, next rise]. Periods that never came are returned as None.
    """
    clock_rises = np.sort(np.asarray(clock_rises, float))
    divided_rises = np.sort(np.asarray(divided_rises, float))
    if periods < 1:
        raise BenchError(f"count over at least one divided period, not {periods}")
    if clock_rises.size < 2:
        raise BenchError("the divider input has fewer than two rising edges")
    edges = divided_rises[divided_rises > start]
    counts = []
    for first, second in zip(edges[:periods], edges[1:periods + 1]):
        counts.append(int(np.count_nonzero((clock_rises > first) & (clock_rises <= second))))
    return counts + [None] * (periods - len(counts))


def count_errors(counts, ratio):
    """Divided periods whose count is not the ratio; a missing period is an error."""
    if not counts:
        raise BenchError("no divided periods to judge")
    if ratio < 1:
        raise BenchError(f"a divide ratio is a positive count, not {ratio}")
    return sum(1 for count in counts if count != ratio)


def period_duties(time, value, level, start, periods):
    """High share of each of the first `periods` whole periods that begin after start."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises > start]
    if rises.size < periods + 1:
        raise BenchError(f"{rises.size} rising edges after {start:.4g} s, {periods + 1} needed for {periods} periods")
    duties = []
    for first, second in zip(rises[:periods], rises[1:periods + 1]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise BenchError(f"the period at {first:.4g} s has {fall.size} falling edges")
        duties.append((fall[0] - first) / (second - first))
    return duties


def duty_error_pct(duties):
    """Largest distance of any duty from one half, in percent of the period."""
    duties = np.asarray(duties, float)
    if duties.size == 0:
        raise BenchError("no duty cycles to judge")
    if np.any((duties <= 0) | (duties >= 1)):
        raise BenchError("a duty cycle outside (0, 1)")
    return float(np.max(np.abs(duties - 0.5)) * 100)


def read_divider(path, clock, divided):
    """Time, divider input and divided output from a wrdata file, by their vector names."""
    data = read(path)
    missing = [name for name in (clock, divided) if name.lower() not in data]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    return data["time"], data[clock.lower()], data[divided.lower()]


class Bisection:
    """Highest passing frequency between a passing low end and an untested high end.

    Each step tests the midpoint of the open interval. The answer is always a frequency
    that was seen to pass, so it can only understate the true limit.
    """

    def __init__(self, low, high):
        if not 0 < low < high:
            raise BenchError(f"a search needs 0 < low < high, not {low} and {high}")
        self.low, self.high = float(low), float(high)
        self.tried = []

    def next(self):
        return (self.low + self.high) / 2

    def record(self, frequency, passed):
        if not self.low < frequency < self.high:
            raise BenchError(f"{frequency} lies outside the open search interval ({self.low}, {self.high})")
        self.tried.append((frequency, bool(passed)))
        if passed:
            self.low = frequency
        else:
            self.high = frequency

    @property
    def highest_pass(self):
        return self.low


def chain_delay(first, middle, last, limits):
    """Mean delay from an edge of first to the edge of last that it causes, through one edge of middle.

    Each edge of last is paired with the latest edge of middle before it, and that one with the latest edge
    of first before it. limits gives the longest delay that can be told apart in each of the two steps,
    usually a little under each step's input period; a step that takes longer fails.
    """
    first, middle, last = (np.asarray(edges, float) for edges in (first, middle, last))
    delays = []
    for edge in last:
        earlier = middle[middle < edge]
        if earlier.size == 0:
            continue
        step = earlier[-1]
        sources = first[first < step]
        if sources.size == 0:
            continue
        parts = (edge - step, step - sources[-1])
        if parts[0] > limits[0] or parts[1] > limits[1]:
            raise BenchError(f"a step of {max(parts) * 1e12:.1f} ps is too long to pair its edges")
        delays.append(sum(parts))
    if not delays:
        raise BenchError("no edge of the last signal follows edges of the other two")
    return float(np.mean(delays))
