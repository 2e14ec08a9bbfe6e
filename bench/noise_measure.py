import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from bench.ngspice import BenchError

# Parts of one device's noise that ngspice lists after the device's own total
NOISE_PARTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal")


@dataclasses.dataclass(frozen=True)
class Kick:
    node: str
    phase: float
    time: float


def kick_schedule(first_edge, period, phases, nodes, spacing):
    """Kicks on every node at phases k/phases after a rising edge of the reference node, one every spacing cycles.

    The nodes take turns, so kick j lands on nodes[j % len(nodes)] at phase (j // len(nodes)) / phases.
    """
    if period <= 0 or phases < 1 or spacing < 1:
        raise BenchError("a kick schedule needs a positive period, phases and spacing")
    kicks = []
    for j in range(phases * len(nodes)):
        phase = (j // len(nodes)) / phases
        kicks.append(Kick(nodes[j % len(nodes)], phase, first_edge + (spacing * j + phase) * period))
    return kicks


def kick_pwl(times, charge, width):
    """PWL points of a triangular current pulse of the given charge and half-width at each time."""
    points = [(0.0, 0.0)]
    for time in sorted(times):
        if time - points[-1][0] <= 2 * width and len(points) > 1:
            raise BenchError("kicks on one node closer than their own width")
        points += [(time, 0.0), (time + width, charge / width), (time + 2 * width, 0.0)]
    return points


def cubic_crossing(time, value, level, k):
    """Time at which value crosses level between points k and k + 1, on the cubic through points k - 1 to
    k + 2, or on the straight line at either end of the arrays."""
    step = time[k + 1] - time[k]
    share = (level - value[k]) / (value[k + 1] - value[k])
    if k < 1 or k + 2 >= time.size:
        return time[k] + share * step
    points = slice(k - 1, k + 3)
    cubic = np.polyfit((time[points] - time[k]) / step, value[points] - level, 3)
    roots = [root.real for root in np.roots(cubic) if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if not roots:
        return time[k] + share * step
    return time[k] + min(roots, key=lambda root: abs(root - share)) * step


def debounced_crossings(time, value, level, band, edge="rise"):
    """Crossings of level by edges that go on to pass level + band (rise) or level - band (fall).

    A kick that lands while a node crosses can turn the node back for a moment, and the node then crosses
    level three times on one edge. Such an edge gives its last crossing before it passes the band.

    Each crossing is read from the cubic through the two points either side of it. A straight line between
    two time steps of about 2 ps misplaced ring edges by up to 30 fs, and by a different amount in a ring
    whose edges a kick had moved against the common time steps.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise BenchError("crossings need two equal arrays of two or more points")
    if band <= 0:
        raise BenchError("the band of debounced crossings must be positive")
    if edge not in ("rise", "fall"):
        raise BenchError(f"edge is rise or fall, not {edge}")
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (value - level) > 0
    at = np.nonzero(~above[:-1] & above[1:])[0]
    found = np.array([cubic_crossing(time, value, level, k) for k in at])

    # times at which the edge has passed the far side of the band after last being on the near side
    state, passes = 0, []
    far, near = sign * (value - level) >= band, sign * (value - level) <= -band
    for k in np.nonzero(far | near)[0]:
        if far[k] and state < 0:
            passes.append(time[k])
        state = 1 if far[k] else -1
    edges = []
    for when in passes:
        before = found[found < when]
        if before.size == 0:
            raise BenchError(f"an edge passes the band at {when:.4g} s without crossing the level")
        edges.append(before[-1])
    return np.array(edges)


def edge_offsets(reference, kicked):
    """Times and offsets (kicked minus reference) of matching edges, pooled over several edge lists.

    Each argument is a list of arrays of crossing times (one array per node and direction), matched by
    index. Both runs start from the same state, so a list that differs in length by more than one edge
    means that the kicked run has lost or gained a cycle.
    """
    if len(reference) != len(kicked) or not reference:
        raise BenchError("edge lists of the reference and the kicked run do not match")
    times, offsets = [], []
    for ref, other in zip(reference, kicked):
        ref, other = np.asarray(ref, float), np.asarray(other, float)
        if abs(ref.size - other.size) > 1:
            raise BenchError(f"kicked run has {other.size} edges against {ref.size}: a cycle was lost or gained")
        count = min(ref.size, other.size)
        times.append(ref[:count])
        offsets.append(other[:count] - ref[:count])
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    order = np.argsort(times)
    return times[order], offsets[order]


def kick_shifts(times, offsets, kick_times, period, settle=1.0, guard=0.1, largest_spread=0.05):
    """Shift of the later edges caused by each kick, in seconds, and the spread of the offsets it is read from.

    The offset after kick j is the mean over the edges from settle periods after it up to guard periods
    before the next kick (or before the kick spacing after the last one); its shift is that less the offset
    after kick j - 1. Before the first kick the offset is read over the period ahead of it. The guard keeps
    out an edge that the next kick lands on. Offsets that spread over more than largest_spread periods in
    one reading come from edges of different cycles, and fail.
    """
    kick_times = np.asarray(kick_times, float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= (settle + guard) * period):
        raise BenchError("kicks must be further apart than the settling time")
    spacing = kick_times[-1] - kick_times[-2] if kick_times.size > 1 else 2 * settle * period
    bounds = [(kick_times[0] - period, kick_times[0] - guard * period)]
    ends = list(kick_times[1:]) + [kick_times[-1] + spacing]
    bounds += [(start + settle * period, end - guard * period) for start, end in zip(kick_times, ends)]
    levels, spreads = [], []
    for start, end in bounds:
        inside = (times >= start) & (times < end)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"fewer than two edges between {start:.4g} and {end:.4g} s to read a kick from")
        levels.append(float(np.mean(offsets[inside])))
        spreads.append(float(np.ptp(offsets[inside])))
    # matched edges a large part of a period apart belong to different cycles
    if max(spreads) > largest_spread * period:
        raise BenchError(f"matched edges spread over {max(spreads) / period:.3f} of a period after one kick: "
                         "an edge was lost or gained")
    levels = np.array(levels)
    return np.diff(levels), np.array(spreads[1:])


def phases_after(edges, times):
    """Phase in 0..1 of each time after the last rising edge before it, in periods of the local cycle."""
    edges = np.asarray(edges, float)
    found = []
    for time in np.atleast_1d(times):
        k = np.searchsorted(edges, time, side="right") - 1
        if k < 0 or k + 1 >= edges.size:
            raise BenchError(f"no whole cycle of edges around {time:.4g} s")
        found.append((time - edges[k]) / (edges[k + 1] - edges[k]))
    return np.array(found)


def both_high(time, first, second, level):
    """Length of the first span in which both signals are above level, from interpolated crossings."""
    time = np.asarray(time, float)
    lower = np.minimum(np.asarray(first, float), np.asarray(second, float))
    if time.shape != lower.shape or time.size < 3:
        raise BenchError("both_high needs three or more points of equal arrays")
    above = lower > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise BenchError("the two signals are never above the level together")
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("the two signals stay above the level to the end")

    def cross(k):
        return time[k] + (level - lower[k]) / (lower[k + 1] - lower[k]) * (time[k + 1] - time[k])

    return float(cross(falls[0]) - cross(rises[0]))


def linearity(small, large):
    """Largest difference between two ISF readings, over the largest size of the smaller kick's ISF."""
    small, large = np.asarray(small, float), np.asarray(large, float)
    if small.shape != large.shape or small.size == 0:
        raise BenchError("linearity needs two ISF readings of equal length")
    scale = np.max(np.abs(small))
    if scale == 0:
        raise BenchError("the kicks moved no edge")
    return float(np.max(np.abs(small - large)) / scale)


# NGSPICE RAW FILES

def read_raw(path):
    """An ASCII raw file from ngspice's write, as {vector name: array}; the first vector is the scale.

    A name given twice (ngspice repeats some noise parts) keeps its first column.
    """
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise BenchError(f"{path}: garbled vector line '{line}'")
        names.append(words[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise BenchError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array([float(word) for word in numbers]).reshape(points, count + 1)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise BenchError(f"{path}: point indices out of order")
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, table[:, k + 1])
    return vectors


def device_noise(vectors):
    """{device: output noise PSD in V^2/Hz} from ngspice's noise densities (V/rtHz) of a noise1 plot.

    ngspice names a device's total onoise_<device> and its parts onoise_<device>_<part>; the parts
    are left out. Every device total must be finite and non-negative.
    """
    totals = {}
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = {f"{name}_{part}" for name in names for part in NOISE_PARTS}
    for name in names:
        if name in parts:
            continue
        density = np.asarray(vectors[name], float)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise BenchError(f"noise density of {name[7:]} is negative or not a number")
        totals[name[len("onoise_"):]] = density ** 2
    if not totals:
        raise BenchError("no device noise in the plot")
    return totals


def device_path(name):
    """(letter, instances, device) of an ngspice device name: 'n.xring.xstage1.nbase_n' gives
    ('n', ['xring', 'xstage1'], 'nbase_n'), and a top-level 'rcode_fine0' gives ('r', [], 'rcode_fine0')."""
    words = name.lower().split(".")
    if len(words) == 1:
        return words[0][0], [], words[0]
    if len(words) < 3 or len(words[0]) != 1:
        raise BenchError(f"device name {name} is not letter.instance...device")
    return words[0], words[1:-1], words[-1]


def cell_nodes(netlist, cell):
    """(ports, inner nodes) of a subcircuit in lower case; the supplies and ground are not inner nodes."""
    text = netlist if isinstance(netlist, str) else Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    lines = found.group(0).lower().split("\n")
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    lines = [line for line in lines if not line.startswith("+")]
    inner = []
    counts = {"n": 4, "c": 2, "r": 2}
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in counts:
            for node in words[1:1 + counts[words[0][0]]]:
                if node not in ports and node not in inner and node not in ("vdd", "vss", "0"):
                    inner.append(node)
    return ports, inner


def device_kinds(netlist, cell):
    """{device name in lower case: 'nmos' or 'pmos'} for the transistors of one subcircuit of a netlist."""
    text = netlist if isinstance(netlist, str) else Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    kinds = {}
    for line in found.group(0).split("\n"):
        words = line.split()
        if words and words[0][0] in "nN" and len(words) >= 6:
            model = words[5].lower()
            if model.startswith("nmos"):
                kinds[words[0].lower()] = "nmos"
            elif model.startswith("pmos"):
                kinds[words[0].lower()] = "pmos"
    if not kinds:
        raise BenchError(f"no transistors in subcircuit {cell}")
    return kinds


# EDGES

@dataclasses.dataclass(frozen=True)
class Edge:
    time: float
    slew: float
    window: float


def edge_at(time, value, level, vdd, direction, before=None, after=None):
    """The output edge in direction 'rise' or 'fall' last before 'before' or first after 'after'.

    slew is |dV/dt| at the crossing, and window the time from the 10% point of the swing, on the side
    the node leaves, to the crossing.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if direction == "rise":
        at = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        at = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise BenchError(f"edge is rise or fall, not {direction}")
    crossings = time[at] + (level - value[at]) / (value[at + 1] - value[at]) * (time[at + 1] - time[at])
    if before is not None:
        chosen = np.nonzero(crossings < before)[0]
        if chosen.size == 0:
            raise BenchError(f"no {direction} edge before {before:.4g} s")
        k = chosen[-1]
    else:
        chosen = np.nonzero(crossings > (after if after is not None else -np.inf))[0]
        if chosen.size == 0:
            raise BenchError(f"no {direction} edge after {after:.4g} s")
        k = chosen[0]
    i = at[k]
    slew = abs(value[i + 1] - value[i]) / (time[i + 1] - time[i])
    start = 0.1 * vdd if direction == "rise" else 0.9 * vdd
    earlier = np.nonzero((value[:i + 1] <= start) if direction == "rise" else (value[:i + 1] >= start))[0]
    if earlier.size == 0:
        raise BenchError(f"the {direction} edge at {crossings[k]:.4g} s has no start in the record")
    j = earlier[-1]
    begin = time[j] + (start - value[j]) / (value[j + 1] - value[j]) * (time[j + 1] - time[j])
    return Edge(float(crossings[k]), float(slew), float(crossings[k] - begin))


def chain_edges(time, nodes, chain, vdd, after, gap):
    """Edges of a chain of stages that end in one output edge, walked back from that edge.

    chain lists (node, direction) from the first stage to the last; nodes maps a node to its waveform.
    The last stage's first edge after 'after' is taken, and each earlier stage's last edge before the
    next one's, which must lie within gap seconds of it.
    """
    edges = [None] * len(chain)
    node, direction = chain[-1]
    edges[-1] = edge_at(time, nodes[node], vdd / 2, vdd, direction, after=after)
    for k in range(len(chain) - 2, -1, -1):
        node, direction = chain[k]
        edges[k] = edge_at(time, nodes[node], vdd / 2, vdd, direction, before=edges[k + 1].time)
        if edges[k + 1].time - edges[k].time > gap:
            raise BenchError(f"{node} switches {(edges[k + 1].time - edges[k].time) * 1e12:.0f} ps ahead of "
                             f"the next stage of its chain, more than {gap * 1e12:.0f} ps")
    return edges


def edge_time_psd(freq, psd, window, current, rate):
    """One-sided PSD in s^2/Hz of an edge's time error, from the noise current into its node at the switching
    point, the window over which that noise is integrated, the charging current and the edge rate.

    White noise gives each edge an independent error of variance W window / (2 I^2), which sampled at
    the edge rate is a white PSD of W window / (I^2 rate). Flicker, slow beside the edges, moves every
    edge alike: K f^-a window^2 / I^2.
    """
    freq = np.asarray(freq, float)
    if window <= 0 or current <= 0 or rate <= 0:
        raise BenchError("an edge needs a positive window, charging current and rate")
    white, flicker, exponent = fit_flicker(freq, psd)
    return (white * window / rate + flicker * freq ** -exponent * window ** 2) / current ** 2


# SPECTRA

def fit_flicker(freq, psd, exponents=np.linspace(0.6, 1.6, 101)):
    """(W, K, a) of psd = W + K / f^a, least squares on the relative error, a searched on a grid."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.shape != psd.shape or freq.size < 4 or np.any(freq <= 0) or np.any(psd <= 0):
        raise BenchError("a noise fit needs four or more positive points")
    best = None
    for a in exponents:
        basis = np.column_stack([np.ones_like(freq), freq ** -a]) / psd[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        error = np.sum((1 - (white + flicker * freq ** -a) / psd) ** 2)
        if best is None or error < best[0]:
            best = (error, white, flicker, a)
    return best[1], best[2], best[3]


def ring_phase_noise(f0, sources, freq):
    """One-sided S_phi(f) in rad^2/Hz at f0 from ISF groups: white noise through the rms ISF, flicker through its mean.

    sources is a list of dicts with h_s_per_c [M], freq_hz [F] and s_i_a2_hz [M x F].
    """
    freq = np.asarray(freq, float)
    total = np.zeros_like(freq)
    for source in sources:
        h = np.asarray(source["h_s_per_c"], float)
        psd = np.asarray(source["s_i_a2_hz"], float)
        if psd.shape != (h.size, len(source["freq_hz"])):
            raise BenchError(f"source {source['name']}: s_i_a2_hz is not {h.size} x {len(source['freq_hz'])}")
        fits = [fit_flicker(source["freq_hz"], row) for row in psd]
        white = np.mean([hk ** 2 * fit[0] for hk, fit in zip(h, fits)])
        flicker = np.array([np.mean([hk * math.sqrt(fit[1] / f ** fit[2]) for hk, fit in zip(h, fits)])
                            for f in freq]) ** 2
        total += white + flicker
    return f0 ** 2 / freq ** 2 * total


def integrated_jitter(freq, s_phi, f0, corner_hz=None, low=1e4, high=1e8):
    """RMS jitter in seconds from a one-sided S_phi between low and high, optionally through a first-order
    high-pass at corner_hz, integrated on the log grid of freq."""
    freq, s_phi = np.asarray(freq, float), np.asarray(s_phi, float)
    if freq[0] > low or freq[-1] < high:
        raise BenchError(f"spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(s_phi)))
    if corner_hz:
        values = values * grid ** 2 / (grid ** 2 + corner_hz ** 2)
    variance = np.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * f0)


def tune_phase_noise(freq, psd, kvco):
    """One-sided S_phi in rad^2/Hz of a free-running oscillator from a noise voltage PSD in V^2/Hz in series
    with its tuning input of gain kvco in Hz/V."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.shape != psd.shape or np.any(freq <= 0) or np.any(psd < 0):
        raise BenchError("tuning noise needs positive frequencies and a non-negative PSD of equal length")
    return kvco ** 2 * psd / freq ** 2


def single_sideband_dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


# RING FIGURE OF MERIT

BOLTZMANN = 1.380649e-23
# Long-channel bound of a CMOS inverter ring, L(df) >= 7.33 kT/P (f0/df)^2, with gamma at 2/3 (Abidi,
# "Phase noise and jitter in CMOS ring oscillators", section on the minimum phase noise)
RING_BOUND_FACTOR = 7.33


def figure_of_merit(level_dbc, f0, offset, power_w):
    """FoM in dB of an oscillator with L(offset) = level_dbc in dBc/Hz at f0, drawing power_w."""
    if not (f0 > 0 and offset > 0 and power_w > 0) or not math.isfinite(level_dbc):
        raise BenchError("a figure of merit needs a finite level and positive f0, offset and power")
    return -level_dbc + 20 * math.log10(f0 / offset) - 10 * math.log10(power_w / 1e-3)


def ring_bound_fom(temp_c, factor=RING_BOUND_FACTOR):
    """Highest FoM in dB that the thermal bound factor kT/P allows at temp_c."""
    kelvin = temp_c + 273.15
    if kelvin <= 0 or factor <= 0:
        raise BenchError(f"no thermal bound at {temp_c} C with a factor of {factor}")
    return -10 * math.log10(factor * BOLTZMANN * kelvin / 1e-3)


# DEVICE NOISE

def device_line(netlist, cell, device):
    """(drain, gate, source, body, model and sizes) of one transistor of a subcircuit, names in lower case."""
    text = netlist if isinstance(netlist, str) else Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    for line in found.group(0).split("\n"):
        words = line.lower().split()
        if words and words[0] == device.lower():
            if len(words) < 6:
                raise BenchError(f"transistor {device} of {cell} has fewer than four terminals and a model")
            return (*words[1:5], " ".join(words[5:]))
    raise BenchError(f"no transistor {device} in subcircuit {cell}")


def channel_gamma(white, gm, temp_c):
    """gamma of a drain current noise density white (A^2/Hz) at transconductance gm, as white / (4 k T gm)."""
    kelvin = temp_c + 273.15
    if not (white > 0 and gm > 0 and kelvin > 0):
        raise BenchError("gamma needs a positive noise density, transconductance and temperature")
    return white / (4 * BOLTZMANN * kelvin * gm)
