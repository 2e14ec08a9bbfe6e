import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from bench import waves
from bench.ngspice import BenchError

COLUMNS = ["units", "vprop_v", "frequency_hz"]
INTEG_UNITS = 64

# 20/80 points of a clock, as a share of its half swing about the middle
EDGE_LEVEL = 0.6
SOFTEST = 1e-3
SHARPEST = 1e3


@dataclasses.dataclass(frozen=True)
class Fit:
    """Oscillator frequency f0 + kvco*(vprop - vcm) - unit*(units - u0), in Hz."""
    f0: float
    kvco: float
    unit: float
    vcm: float
    u0: float
    residual: float

    def frequency(self, units, vprop):
        return self.f0 + self.kvco * (vprop - self.vcm) - self.unit * (units - self.u0)

    def lock_units(self, target):
        """Integral count, fraction included, that puts the oscillator on target at vprop = vcm."""
        return self.u0 + (self.f0 - target) / self.unit


def fit(points, vcm, u0):
    """Least-squares fit of (units, vprop, frequency) points, with vprop in volts at the node."""
    try:
        data = np.array(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"fit points are not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise BenchError(f"fit points must be rows of units, vprop and frequency, not shape {data.shape}")
    if not np.all(np.isfinite(data)) or not math.isfinite(vcm) or not math.isfinite(u0):
        raise BenchError("fit points hold a value that is not a finite number")
    units, vprop, frequency = data.T
    if np.unique(units).size < 2:
        raise BenchError("the fit needs two or more integral counts")
    if np.unique(vprop).size < 2:
        raise BenchError("the fit needs two or more vprop points")
    if np.any(frequency <= 0):
        raise BenchError("a fit point has no positive frequency")

    matrix = np.column_stack([np.ones_like(units), vprop - vcm, -(units - u0)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, frequency, rcond=None)
    if rank < 3:
        raise BenchError("the fit points do not separate the integral count from vprop")
    f0, kvco, unit = (float(value) for value in solution)

    # A higher vprop speeds the ring and every integral unit slows it; either sign reversed is a broken bench
    if kvco <= 0:
        raise BenchError(f"the frequency falls with vprop ({kvco / 1e6:.1f} MHz/V): the tuning sign is reversed")
    if unit <= 0:
        raise BenchError(f"the frequency rises with the integral count ({-unit / 1e6:.2f} MHz a unit)")
    residual = float(np.max(np.abs(matrix @ solution - frequency)))
    return Fit(f0, kvco, unit, float(vcm), float(u0), residual)


def write_points(path, points):
    rows = [" ".join(COLUMNS)] + [f"{units:d} {vprop:.6f} {frequency:.1f}" for units, vprop, frequency in points]
    Path(path).write_text("\n".join(rows) + "\n")


def read_points(path):
    """Fit points from a table with the COLUMNS header, as a list of (units, vprop, frequency)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    lines = [line for line in path.read_text().strip().split("\n") if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise BenchError(f"{path} does not start with the header '{' '.join(COLUMNS)}'")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            units, vprop, frequency = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a fit point: {line!r}") from None
        if not (math.isfinite(vprop) and math.isfinite(frequency)):
            raise BenchError(f"{path}:{number}: not a fit point: {line!r}")
        points.append((units, vprop, frequency))
    return points


def sharpness(frequency, edge):
    """k of the clock (1 + tanh(k*sin(2*pi*f*t))/tanh(k))/2 whose 20/80 edges take the given time."""
    if not (frequency > 0 and edge > 0):
        raise BenchError(f"no sharpness for frequency {frequency} and edge {edge}")

    def time(k):
        return math.asin(math.atanh(EDGE_LEVEL * math.tanh(k)) / k) / (math.pi * frequency)

    # a pure sine is the slowest clock of this form
    if edge >= time(SOFTEST):
        raise BenchError(f"a {edge * 1e12:.1f} ps edge is slower than a sine at {frequency / 1e9:.3f} GHz")
    if edge <= time(SHARPEST):
        raise BenchError(f"a {edge * 1e12:.3g} ps edge is sharper than the model resolves at {frequency / 1e9:.3f} GHz")
    return brentq(lambda k: time(k) - edge, SOFTEST, SHARPEST, xtol=1e-9, rtol=1e-12)


def clock_shape(time, value, frequency):
    """Low and high level and mean 20/80 edge time of a settled clock record."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 10 or time[-1] - time[0] < 3 / frequency:
        raise BenchError("the clock record is shorter than three periods")
    low, high = float(np.min(value)), float(np.max(value))
    if high - low <= 0:
        raise BenchError("the clock record does not swing")
    edges = []
    for start, stop, edge in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
        starts = waves.crossings(time, value, low + start * (high - low), edge)
        stops = waves.crossings(time, value, low + stop * (high - low), edge)
        edges += [stops[stops > begin][0] - begin for begin in starts if np.any(stops > begin)]
    if len(edges) < 4:
        raise BenchError("fewer than four whole edges in the clock record")
    return low, high, float(np.mean(edges))


def proportional_load(ring_text):
    """Lines of the ring that hang on its tuning node: the vprop divider, the split varactors and the wire load."""
    lines = []
    for line in ring_text.split("\n"):
        words = line.split()
        if words and words[0][0] in "RCX" and "vtune" in words[1:3]:
            lines.append(line.strip())
    splits = [line for line in lines if line.split()[-1] == "varactor_split"]
    nodes = sorted(line.split()[1] for line in splits)
    if nodes != ["p1", "p2", "p3"]:
        raise BenchError(f"the ring's split varactors sit on {nodes or 'no node'}, not on p1, p2 and p3")
    if not any(line.split()[1:3] == ["vprop", "vtune"] for line in lines):
        raise BenchError("the ring has no divider from vprop to vtune")
    return lines


def clock(low, high, k, cycles):
    """Expression of a clock from low to high that rises as cycles passes each whole number."""
    return (f"{(low + high) / 2:.6g} + {(high - low) / 2:.6g}*tanh({k:.6g}*sin(2*pi*({cycles})))"
            f"/{math.tanh(k):.9g}")


def netlist(fit, vdd, ratio, nominal, divider, load, ring, divided_edge, first_edge):
    """Behavioural oscillator and dividers, fed by vtune and integ0..63, driving p1..p3, fdiv and dither_clk.

    ring is the (low, high, edge) shape of a ring node. nominal is the carrier that the excess phase is
    counted against, and the first rising fdiv edge comes first_edge oscillator cycles after time zero,
    less the excess phase.
    """
    if ratio < 2 or ratio != int(ratio):
        raise BenchError(f"divider ratio {ratio} is not a whole number of two or more")
    if not 0 < first_edge < ratio:
        raise BenchError(f"the first divided edge must fall within the first divided period, not at {first_edge}")
    low, high, edge = ring
    ring_k = sharpness(fit.f0, edge)
    divided_k = sharpness(nominal / ratio, divided_edge)
    dither_k = sharpness(nominal / 4, divided_edge)
    cycles = f"{nominal:.10g}*time + v(phase)"
    count = "\n".join("+ " + " + ".join(f"v(integ{k})" for k in range(start, start + 8))
                      + (" +" if start + 8 < INTEG_UNITS else "")
                      for start in range(0, INTEG_UNITS, 8))
    lines = [
        "* INTEGRAL COUNT",
        "Bunits units 0 V = (",
        count,
        f"+ ) / {vdd:.6g}",
        "",
        "* EXCESS FREQUENCY (MHz)",
        "* The ring tunes from vtune, the divided vprop, so the model reads vprop there. Charge that",
        "* reaches the divider then moves the frequency as it does in the ring.",
        f"Bexcess excess 0 V = {(fit.f0 - nominal) / 1e6:.9g} + {fit.kvco / 1e6:.9g}*(v(vtune)/{divider:g} - {fit.vcm:.6g})"
        f" - {fit.unit / 1e6:.9g}*(v(units) - {fit.u0:.6g})",
        "",
        "* EXCESS PHASE (cycles)",
        "Bphase 0 phase I = 1e6*v(excess)",
        "Cphase phase 0 1",
        ".ic v(phase)=0",
        "",
        "* RING NODES",
    ]
    for k, node in enumerate(("p1", "p2", "p3")):
        lines.append(f"B{node} {node} 0 V = {clock(low, high, ring_k, f'{cycles} - {k}/3')}")
    lines += [
        "",
        "* PROPORTIONAL VARACTORS",
        *load,
        "",
        "* DIVIDERS",
        "* 50% duty, no latency",
        f"Bdivided divided 0 V = {clock(0, vdd, divided_k, f'({cycles} - {first_edge:g})/{int(ratio):d}')}",
        "* the counter's output stage",
        "Rdivided divided fdiv 1k",
        "* the sigma-delta's clock, the oscillator over 4",
        f"Bdither dither 0 V = {clock(0, vdd, dither_k, f'({cycles})/4')}",
        "Rdither dither dither_clk 1k",
    ]
    return "\n".join(lines) + "\n"
