import dataclasses
import math
import re

import numpy as np

from bench.ngspice import BenchError
from bench.waves import crossings

SIGMA_VT = 0.030
DEVICE = re.compile(r"^(\s*N\S*(?:\s+\S+){4}\s+[np]mos_\w+)(\s.*)?$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def sigma(params):
    """Threshold sigma in volts for one device line's parameters: 30 mV over the root of fins times fingers."""
    fins = re.search(r"\bnfin\s*=\s*(\d+)\b", params, re.I)
    if not fins:
        raise BenchError(f"device without nfin: {params.strip()}")
    fingers = re.search(r"\bnf\s*=\s*(\d+)\b", params, re.I)
    count = int(fins[1]) * (int(fingers[1]) if fingers else 1)
    if count < 1:
        raise BenchError(f"device with no fins: {params.strip()}")
    return SIGMA_VT / math.sqrt(count)


def draw_mismatch(text, cells, seed):
    """The netlist text with delvtrand added to every transistor of the named subcircuits.

    Shifts are drawn in order of appearance from numpy's default_rng(seed). Returns the new text and
    {cell: [(device, shift in volts)]}. A missing cell, a cell without transistors, a device line that
    can't be read or one that already carries delvtrand is an error.
    """
    rng = np.random.default_rng(seed)
    shifts = {}
    inside = None
    lines = []
    for line in text.split("\n"):
        opened = SUBCKT.match(line)
        if opened:
            if inside is not None:
                raise BenchError(f"subcircuit {opened[1]} opens inside {inside}")
            inside = opened[1].lower() if opened[1].lower() in cells else ""
            if inside:
                if inside in shifts:
                    raise BenchError(f"subcircuit {inside} is defined twice")
                shifts[inside] = []
        elif ENDS.match(line):
            inside = None
        elif inside and line.strip()[:1].lower() == "n":
            device = DEVICE.match(line)
            if not device:
                raise BenchError(f"transistor line in {inside} can't be read: {line.strip()}")
            params = device[2] or ""
            if re.search(r"\bdelvtrand\b", params, re.I):
                raise BenchError(f"{line.split()[0]} in {inside} already carries delvtrand")
            shift = float(rng.normal(0.0, sigma(params)))
            shifts[inside].append((line.split()[0], shift))
            line = f"{line.rstrip()} delvtrand={shift:.6g}"
        elif inside and line.strip().startswith("+"):
            raise BenchError(f"continuation line in {inside} is not supported: {line.strip()}")
        lines.append(line)
    if inside:
        raise BenchError(f"subcircuit {inside} is not closed")
    missing = [cell for cell in cells if cell not in shifts]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}")
    empty = [cell for cell, devices in shifts.items() if not devices]
    if empty:
        raise BenchError(f"no transistors found in {', '.join(empty)}")
    return "\n".join(lines), shifts


def fundamental(time, value, period, periods):
    """Amplitude of the component at 1/period over the last whole periods of a waveform.

    The record is resampled on a uniform grid. A linear drift, fitted to the mean of each period so that a
    settled periodic wave gives none, is removed before the FFT.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 4 or np.any(np.diff(time) < 0):
        raise BenchError("fundamental needs a rising time axis and as many values")
    # ngspice writes a time point twice at some breakpoints; the later value stands
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    if periods < 2:
        raise BenchError("fundamental needs two or more periods")
    start = time[-1] - periods * period
    if start < time[0]:
        raise BenchError(f"the record holds fewer than {periods} periods")
    points = 256 * periods
    grid = start + period * periods * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    means = sampled.reshape(periods, 256).mean(axis=1)
    centres = start + period * (np.arange(periods) + 0.5)
    slope = np.polyfit(centres, means, 1)[0]
    sampled = sampled - slope * (grid - grid.mean())
    spectrum = np.fft.rfft(sampled) / points
    return float(2 * abs(spectrum[periods]))


def spur_dbc(kvco_hz_per_v, amplitude_v, f_ref):
    """Reference spur of a tone on the tuning node: beta = Kvco A1 / f_ref, spur = 20 log10(beta / 2)."""
    if kvco_hz_per_v <= 0 or f_ref <= 0:
        raise BenchError("Kvco and the reference frequency must be positive")
    if amplitude_v <= 0:
        raise BenchError("the ripple has no fundamental: a zero amplitude gives no spur figure")
    beta = kvco_hz_per_v * amplitude_v / f_ref
    return 20 * math.log10(beta / 2)


def worst(figures, larger=True):
    """(key, value) of the largest value, or of the smallest when larger is False."""
    if not figures:
        raise BenchError("no figures to pick the worst from")
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure for {key} is not a number")
    pick = max if larger else min
    key = pick(figures, key=lambda k: figures[k])
    return key, figures[key]


@dataclasses.dataclass(frozen=True)
class SeedSpread:
    mean: float
    sigma: float  # sample standard deviation
    low: float
    low_seed: int
    high: float
    high_seed: int


def seed_spread(values):
    """Mean, sample sigma and both extremes, with their seeds, of {seed: value} over two or more seeds."""
    if len(values) < 2:
        raise BenchError("a spread over the seeds needs two or more of them")
    low_seed, low = worst(values, larger=False)
    high_seed, high = worst(values)
    array = np.array(list(values.values()), float)
    return SeedSpread(float(np.mean(array)), float(np.std(array, ddof=1)), low, low_seed, high, high_seed)


def three_rms(deviations):
    """Three times the root mean square of deviations from a nominal value (not from their own mean)."""
    deviations = np.asarray(deviations, float)
    if deviations.size == 0:
        raise BenchError("no deviations to take the rms of")
    if not np.all(np.isfinite(deviations)):
        raise BenchError("a deviation is not a number")
    return 3 * float(np.sqrt(np.mean(deviations ** 2)))


def write_seeds(path, columns):
    """A CSV of one row a seed from {column: {seed: value}}; every column must hold the same seeds."""
    if not columns:
        raise BenchError("no columns to write")
    seeds = sorted(next(iter(columns.values())))
    for name, values in columns.items():
        if sorted(values) != seeds:
            raise BenchError(f"column {name} holds other seeds than the first")
        for seed, value in values.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} of seed {seed} is not a number")
    lines = [",".join(["seed", *columns])]
    lines += [",".join([str(seed)] + [f"{columns[name][seed]:.6g}" for name in columns]) for seed in seeds]
    path.write_text("\n".join(lines) + "\n")


class Bisection:
    """Search for the delay at which a decision flips, one probe a run.

    decide(delay) is True for every delay at or above the flip point and False below it. The bracket
    is checked at both ends before halving starts.
    """

    def __init__(self, low, high, resolution):
        if not high > low or resolution <= 0:
            raise BenchError("the bracket must rise and the resolution be positive")
        self.low, self.high, self.resolution = low, high, resolution
        self.ends = []

    def probe(self):
        if len(self.ends) == 0:
            return self.low
        if len(self.ends) == 1:
            return self.high
        return 0.5 * (self.low + self.high)

    def update(self, decision):
        decision = bool(decision)
        if len(self.ends) < 2:
            self.ends.append(decision)
            if len(self.ends) == 2 and self.ends != [False, True]:
                raise BenchError(f"the decision does not flip between {self.low:.4g} and {self.high:.4g} "
                                 f"(low end {self.ends[0]}, high end {self.ends[1]})")
            return
        middle = self.probe()
        if decision:
            self.high = middle
        else:
            self.low = middle

    def undecided(self):
        """The decision hung between the rails at this probe, which can only happen at the flip point itself."""
        if len(self.ends) < 2:
            raise BenchError("undecided at an end of the bracket")
        self.low = self.high = self.probe()

    @property
    def done(self):
        return len(self.ends) == 2 and self.high - self.low <= self.resolution

    @property
    def value(self):
        if not self.done:
            raise BenchError("the search has not converged")
        return 0.5 * (self.low + self.high)


def trim_figures(currents):
    """Trim ratio and largest step in percent from the pump current at codes 0, 1, 2 ... in order."""
    currents = np.asarray(currents, float)
    if currents.size != 16:
        raise BenchError(f"the trim has 16 codes, not {currents.size}")
    if np.any(currents <= 0):
        raise BenchError("a trim code gives no pump current")
    steps = np.diff(currents) / currents[:-1]
    return float(currents[-1] / currents[0]), float(100 * np.max(np.abs(steps)))


def mismatch_pct(up, net):
    """Largest up/down mismatch in percent, (up - down) over their mean, with down = up - net at each level."""
    up, net = np.asarray(up, float), np.asarray(net, float)
    if up.size == 0 or up.shape != net.shape:
        raise BenchError("mismatch needs equal, non-empty lists of up and net currents")
    if np.any(up <= 0):
        raise BenchError("the up source gives no current at some level")
    down = up - net
    return float(100 * np.max(np.abs(net) / (0.5 * (up + down))))


def overlap(time, first, second, level):
    """Mean length of the spans in which both signals are above level, from interpolated crossings."""
    lower = np.minimum(np.asarray(first, float), np.asarray(second, float))
    rises = crossings(time, lower, level, "rise")
    falls = crossings(time, lower, level, "fall")
    spans = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not spans:
        raise BenchError("the two signals are never high together for a whole span")
    return float(np.mean(spans))


def edge_delay(first, second, period):
    """Mean delay of each edge of second after the nearest edge of first; every pair must lie within period / 4."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise BenchError("edge_delay needs edges in both signals")
    nearest = np.abs(second[:, None] - first[None, :]).argmin(axis=1)
    delays = second - first[nearest]
    if np.any(np.abs(delays) > period / 4):
        raise BenchError("an edge lies more than a quarter period from every edge of the other signal")
    return float(np.mean(delays))


def zero_crossing(points):
    """x at which a straight line through (x, y) points crosses y = 0; y must rise with x."""
    if len(points) < 2:
        raise BenchError("a zero crossing needs two or more points")
    x, y = np.array(points, float).T
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise BenchError("a point of the zero crossing is not a number")
    if np.ptp(x) == 0:
        raise BenchError("the points of the zero crossing share one x")
    slope, intercept = np.polyfit(x, y, 1)
    if slope <= 0:
        raise BenchError(f"the line falls (slope {slope:.4g}) where it must rise")
    return float(-intercept / slope)


def restart_time(time, current, start, settled):
    """Time from start until current last rises through 90% of its final value.

    The final value is the mean over the last settled seconds, which must hold within 1% of the mean over
    the same span before them, and must be positive.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 4 or np.any(np.diff(time) < 0):
        raise BenchError("restart_time needs a rising time axis and as many values")
    keep = np.append(np.diff(time) > 0, True)
    time, current = time[keep], current[keep]
    if not time[0] <= start < time[-1] - 2 * settled:
        raise BenchError("the record does not hold the start and two settled spans after it")
    last = time >= time[-1] - settled
    before = (time >= time[-1] - 2 * settled) & ~last
    final, earlier = float(np.mean(current[last])), float(np.mean(current[before]))
    if final <= 0:
        raise BenchError("the current never starts")
    if abs(final - earlier) > 0.01 * final:
        raise BenchError(f"the current has not settled: {earlier:.4g} then {final:.4g}")
    after = time >= start
    below = np.nonzero(after & (current < 0.9 * final))[0]
    if below.size == 0:
        return 0.0
    k = below[-1]
    if k + 1 >= time.size:
        raise BenchError("the current ends below 90% of its final value")
    share = (0.9 * final - current[k]) / (current[k + 1] - current[k])
    return float(time[k] + share * (time[k + 1] - time[k]) - start)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^(\{)?\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*((?:\*\s*[a-z_]\w*\s*)*)(?(1)\})$", re.I)


def element_value(text, cell, name, params):
    """Value of a two-terminal element of a subcircuit, written as a number or {number*param*...}."""
    inside = False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == name.lower():
            if len(words) != 4:
                raise BenchError(f"{name} in {cell} can't be read: {line.strip()}")
            found = VALUE.match(words[3])
            if not found:
                raise BenchError(f"value of {name} in {cell} can't be read: {words[3]}")
            value = float(found[2]) * SUFFIX.get((found[3] or "").lower(), 1.0)
            for param in re.findall(r"[a-z_]\w*", found[4] or "", re.I):
                if param.lower() not in params:
                    raise BenchError(f"{name} in {cell} uses {param}, which is not given")
                value *= params[param.lower()]
            return value
    raise BenchError(f"no element {name} in subcircuit {cell}")


def divider_ratios(time, vprop, vtune, step_at, period, periods):
    """Resistive and capacitive ratio of vtune to vprop (1, 1) around a step of vprop at step_at.

    The resistive ratio is that of the first point, the operating point. The capacitive one is the step of
    vtune's mean over periods whole ring periods, the last before the step and those from one period after
    it, over the same step of vprop.
    """
    time, vprop, vtune = (np.asarray(value, float) for value in (time, vprop, vtune))
    if time.ndim != 1 or vprop.shape != time.shape or vtune.shape != time.shape or time.size < 3:
        raise BenchError("divider ratios need three equal columns of three or more points")
    if not (np.all(np.isfinite(vprop)) and np.all(np.isfinite(vtune))) or np.any(np.diff(time) < 0):
        raise BenchError("divider ratios need finite levels on a rising time axis")
    if period <= 0 or periods < 1:
        raise BenchError(f"no window of {periods} periods of {period:g} s")
    windows = ((step_at - periods * period, step_at), (step_at + period, step_at + (periods + 1) * period))
    if windows[0][0] < time[0] or windows[1][1] > time[-1]:
        raise BenchError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold both windows")

    def mean(value, start, stop):
        grid = np.linspace(start, stop, 20 * periods + 1)
        return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))

    moved = mean(vprop, *windows[1]) - mean(vprop, *windows[0])
    if abs(moved) < 1e-4 or abs(vprop[0]) < 1e-3:
        raise BenchError(f"vprop sits at {vprop[0]:.3g} V and steps by {moved:.3g} V, too little to divide by")
    return float(vtune[0] / vprop[0]), (mean(vtune, *windows[1]) - mean(vtune, *windows[0])) / moved

