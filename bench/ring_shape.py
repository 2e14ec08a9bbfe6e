import dataclasses
import math

import numpy as np

from bench import vco_measure, waves
from bench.ngspice import BenchError

POINTS = 64
HARMONICS = 16
# A node of the ring is smooth, so its first HARMONICS harmonics must rebuild the folded samples within this
# share of the swing; a larger miss means a garbled record or a period that the fold blurred
FIT_SHARE = 0.02


@dataclasses.dataclass(frozen=True)
class Shape:
    """One period of some nodes, folded on the rising mid-level crossings of a reference node."""
    period: float
    levels: dict  # node: POINTS levels at phases k / POINTS

    def node(self, node):
        if node not in self.levels:
            raise BenchError(f"the folded shape holds no node {node}")
        return self.levels[node]

    def harmonics(self, node, count=HARMONICS):
        """Mean level, and amplitude and phase of harmonics 1 to count, so that the level at phase x is
        mean + sum(amplitude_k * cos(2 pi k x + phase_k))."""
        levels = self.node(node)
        if count < 1 or count >= levels.size // 2:
            raise BenchError(f"{count} harmonics do not fit {levels.size} points a period")
        spectrum = np.fft.rfft(levels) / levels.size
        amplitudes = 2 * np.abs(spectrum[1:count + 1])
        phases = np.angle(spectrum[1:count + 1])
        return float(spectrum[0].real), amplitudes, phases

    def rebuilt(self, node, phases, count=HARMONICS):
        """Levels of the harmonic series at the given phases (shares of a period)."""
        mean, amplitudes, angles = self.harmonics(node, count)
        orders = np.arange(1, count + 1)
        phases = np.asarray(phases, float)
        return mean + np.sum(amplitudes[:, None] * np.cos(2 * np.pi * orders[:, None] * phases[None, :]
                                                          + angles[:, None]), axis=0)

    def fit_error(self, node, count=HARMONICS):
        """Largest miss of the harmonic series at the folded samples, as a share of the node's swing."""
        levels = self.node(node)
        swing = float(levels.max() - levels.min())
        if swing <= 0:
            raise BenchError(f"node {node} does not swing")
        rebuilt = self.rebuilt(node, np.arange(levels.size) / levels.size, count)
        return float(np.max(np.abs(rebuilt - levels)) / swing)

    def edges(self, node, vdd, periods=4):
        """Mean 20/80 rise and 80/20 fall times (s, s) of the node at the folded period."""
        levels = self.node(node)
        time = np.arange(periods * levels.size) * self.period / levels.size
        return vco_measure.edge_times(time, np.tile(levels, periods), vdd)

    def source(self, name, node, plus, minus="0", frequency=None, count=HARMONICS):
        """A B source line that drives plus to minus with the node's shape, repeated at frequency.

        frequency is a number in Hz, or a deck expression such as the name of a .param, and by default the
        folded period's own. Phase 0 is the reference's rising mid-level crossing, at time zero.
        """
        if self.fit_error(node, count) > FIT_SHARE:
            raise BenchError(f"{count} harmonics miss the shape of {node} by more than {FIT_SHARE:.0%} of its swing")
        mean, amplitudes, angles = self.harmonics(node, count)
        if frequency is None:
            frequency = 1 / self.period
        if isinstance(frequency, (int, float)):
            if not math.isfinite(frequency) or frequency <= 0:
                raise BenchError(f"a source repeats at a positive frequency, not {frequency}")
            rate = f"{2 * math.pi * frequency:.12g}"
        else:
            rate = f"{{{2 * math.pi!r}*{frequency}}}"
        terms = [f"{amplitude:.6g}*cos({order}*{rate}*time{angle:+.6f})"
                 for order, (amplitude, angle) in enumerate(zip(amplitudes, angles), start=1)]
        lines = [f"B{name} {plus} {minus} V = {mean:.6g}"] + [f"+ + {term}" for term in terms]
        return "\n".join(lines)


def fold(time, columns, reference, level, start=0.0, points=POINTS):
    """The shape of every column over one period, averaged over the whole periods after start.

    A period runs from one rising crossing of columns[reference] through level to the next, and each
    column is sampled at points equal shares of it. Fewer than two whole periods, a period more than 10%
    off the mean, or a time axis that does not rise, fail.
    """
    time = np.asarray(time, float)
    if reference not in columns:
        raise BenchError(f"no column {reference} to fold on")
    arrays = {name: np.asarray(value, float) for name, value in columns.items()}
    for name, value in arrays.items():
        if value.shape != time.shape:
            raise BenchError(f"column {name} has {value.size} points against {time.size} times")
        if not np.all(np.isfinite(value)):
            raise BenchError(f"column {name} holds a value that is not a finite number")
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise BenchError("the time axis must rise and hold three or more points")
    rises = waves.crossings(time, arrays[reference], level)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise BenchError(f"{max(rises.size - 1, 0)} whole periods of {reference} after {start:g} s, "
                         "at least two are needed")
    lengths = np.diff(rises)
    period = float(np.mean(lengths))
    if np.any(np.abs(lengths - period) > 0.1 * period):
        raise BenchError(f"the periods of {reference} spread from {lengths.min():.4g} to {lengths.max():.4g} s")
    shares = np.arange(points) / points
    levels = {}
    for name, value in arrays.items():
        samples = [np.interp(begin + shares * (end - begin), time, value) for begin, end in zip(rises[:-1], rises[1:])]
        levels[name] = np.mean(samples, axis=0)
    return Shape(period, levels)


def read(path, reference, nodes, level, start=0.0):
    """The shape of the nodes in a wrdata file of ngspice, folded on the node reference."""
    data = waves.read(path)
    columns = {}
    for node in nodes:
        column = f"v({node})"
        if column not in data:
            raise BenchError(f"{path} holds no column {column}")
        columns[node] = data[column]
    return fold(data["time"], columns, reference, level, start)


def scaled_edges(shape, node, vdd, frequency):
    """20/80 rise and fall (s, s) of the node's shape repeated at another frequency."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"no edges at a frequency of {frequency}")
    rise, fall = shape.edges(node, vdd)
    scale = 1 / (frequency * shape.period)
    return rise * scale, fall * scale
