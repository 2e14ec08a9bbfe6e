import math

import numpy as np

from bench import waves
from bench.ngspice import BenchError


def _arrays(*columns, least=2):
    arrays = [np.asarray(column, float) for column in columns]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise BenchError("inputs must be one-dimensional arrays of equal length")
    if arrays[0].size < least:
        raise BenchError(f"at least {least} points are needed, got {arrays[0].size}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BenchError("inputs hold a value that is not a finite number")
    return arrays


def average_capacitance(time, voltage, current):
    """Large-signal capacitance of one sweep, the charge that flowed in over the voltage it moved (F).

    Charge is the trapezoidal integral of current over the whole record, so the record must start and end
    at rest.
    """
    time, voltage, current = _arrays(time, voltage, current, least=3)
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must rise strictly")
    swing = voltage[-1] - voltage[0]
    if abs(swing) < 1e-3:
        raise BenchError(f"the voltage moved by {swing:.3g} V only, no swing to divide by")
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    return float(charge / swing)


def cv_curve(time, voltage, current, step=0.02):
    """Small-signal C(V) of one rising sweep, as the charge between voltage points step apart (V, F)."""
    time, voltage, current = _arrays(time, voltage, current, least=3)
    if np.any(np.diff(time) <= 0):
        raise BenchError("time must rise strictly")
    if np.any(np.diff(voltage) < 0):
        raise BenchError("the sweep must rise monotonically")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    points = np.arange(voltage[0], voltage[-1] + step / 2, step)
    if points.size < 3:
        raise BenchError(f"a sweep of {voltage[-1] - voltage[0]:.3g} V gives too few points {step} V apart")
    rising = np.concatenate(([True], np.diff(voltage) > 0))
    at = np.interp(points, voltage[rising], charge[rising])
    return 0.5 * (points[1:] + points[:-1]), np.diff(at) / step


def fins(netlist, cell):
    """Total fins of the devices of one subcircuit in a netlist's text."""
    total, inside = 0, False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Nn":
            found = [word for word in words if word.lower().startswith("nfin=")]
            if len(found) != 1:
                raise BenchError(f"{cell}: no fin count on '{line.strip()}'")
            try:
                total += int(found[0].split("=", 1)[1])
            except ValueError:
                raise BenchError(f"{cell}: fin count is not a number on '{line.strip()}'") from None
    if total == 0:
        raise BenchError(f"no devices of subcircuit {cell} found")
    return total


def peak_slope(vprop, capacitance):
    """Largest |dC/dV| between neighbouring points of a C(vprop) curve (F/V)."""
    vprop, capacitance = _arrays(vprop, capacitance)
    steps = np.diff(vprop)
    if np.any(steps <= 0):
        raise BenchError("vprop must rise strictly")
    return float(np.max(np.abs(np.diff(capacitance) / steps)))


def slope_ratio(vprop, split, reference):
    """Peak slope of the split varactor's C_av over the peak slope of the single-flavour reference."""
    reference_peak = peak_slope(vprop, reference)
    if reference_peak <= 0:
        raise BenchError("the reference varactor's capacitance does not move with vprop")
    return peak_slope(vprop, split) / reference_peak


def kvco_slopes(vprop, frequency):
    """df/dvprop between neighbouring points (Hz/V)."""
    vprop, frequency = _arrays(vprop, frequency)
    steps = np.diff(vprop)
    if np.any(steps <= 0):
        raise BenchError("vprop must rise strictly")
    return np.diff(frequency) / steps


def kvco_ratio(vprop, frequency):
    """Largest over smallest df/dvprop along one tuning curve.

    A slope that is zero or negative leaves the ratio undefined, and is raised as an error.
    """
    slopes = kvco_slopes(vprop, frequency)
    if np.any(slopes <= 0):
        at = float(np.asarray(vprop, float)[int(np.argmin(slopes))])
        raise BenchError(f"Kvco falls to {slopes.min() / 1e6:.3g} MHz/V above {at:.3g} V, so max/min is undefined")
    return float(slopes.max() / slopes.min())


def edge_times(time, value, vdd):
    """Mean 20/80 rise time and mean 80/20 fall time of a clock (s, s), over its whole edges."""
    time, value = _arrays(time, value, least=3)
    times = []
    for start_level, stop_level, edge in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
        starts = waves.crossings(time, value, start_level * vdd, edge)
        stops = waves.crossings(time, value, stop_level * vdd, edge)
        spans = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
        if len(spans) < 2:
            raise BenchError(f"fewer than two whole {edge} edges to time")
        times.append(float(np.mean(spans)))
    return tuple(times)


def worst(values):
    """The key and value of the largest value of a dict."""
    if not values:
        raise BenchError("nothing to pick a worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    """The key and value of the smallest value of a dict."""
    if not values:
        raise BenchError("nothing to pick a least from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def band_overlap(spans, low, high):
    """Overlap of each pair of adjacent fine bands whose spans both meet low..high, in percent.

    spans maps (coarse, fine) to (f at integral code 0, f at integral code 63); a higher fine code is
    slower. The overlap of bands k and k+1 is f0(k+1) - f63(k) over the narrower of the two spans, and is
    negative where they leave a gap. Returns {(coarse, fine of the faster band): percent}.
    """
    for key, (fast, slow) in spans.items():
        if not (math.isfinite(fast) and math.isfinite(slow)) or fast <= slow:
            raise BenchError(f"band {key}: integral code 0 must be faster than code 63, got {fast:.6g} and {slow:.6g}")
    meets = lambda span: span[1] <= high and span[0] >= low
    overlaps = {}
    for (coarse, fine), upper in spans.items():
        lower = spans.get((coarse, fine + 1))
        if lower is None or not (meets(upper) and meets(lower)):
            continue
        narrow = min(upper[0] - upper[1], lower[0] - lower[1])
        overlaps[(coarse, fine)] = 100.0 * (lower[0] - upper[1]) / narrow
    if not overlaps:
        raise BenchError(f"no pair of adjacent bands meets {low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    return overlaps


def covered_range(spans, centre):
    """Ends of the stretch around centre that the union of the (low, high) spans covers without a gap."""
    if not spans:
        raise BenchError("no band spans given")
    pieces = sorted((min(span), max(span)) for span in spans)
    merged = [list(pieces[0])]
    for start, stop in pieces[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    for start, stop in merged:
        if start <= centre <= stop:
            return start, stop
    raise BenchError(f"{centre / 1e9:.4g} GHz lies in a gap between bands")


def nearest(centres, target):
    """Key of the centre nearest the target in ratio."""
    if not centres:
        raise BenchError("no centres to choose from")
    return min(centres, key=lambda key: abs(math.log(centres[key] / target)))


def drift_span(frequencies):
    """Full drift over temperature at fixed codes, highest over lowest frequency less 1, in percent."""
    values = np.asarray(list(frequencies), float)
    if values.size < 2:
        raise BenchError("drift needs the frequency at two temperatures or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("drift needs positive frequencies")
    return float(100.0 * (values.max() / values.min() - 1.0))


def coarse_step(centres, coarse):
    """Larger frequency step from a coarse code's centre to its neighbours' centres, in percent.

    centres maps every coarse code to the centre of its fine range. A target can lie half a step from the
    centre towards either neighbour, so the larger step is taken.
    """
    if coarse not in centres:
        raise BenchError(f"no centre for coarse code {coarse}")
    steps = []
    for other in (coarse - 1, coarse + 1):
        if other in centres:
            high, low = max(centres[coarse], centres[other]), min(centres[coarse], centres[other])
            if not low > 0:
                raise BenchError(f"coarse code {other} or {coarse} has no positive centre")
            steps.append(100.0 * (high / low - 1.0))
    if not steps:
        raise BenchError(f"coarse code {coarse} has no neighbour")
    return max(steps)


def fine_range(fast, slow):
    """Tracking range of one coarse code, fine 0 with integral 0 over fine 15 with integral 63, less 1, in percent."""
    if not (fast > 0 and slow > 0) or fast <= slow:
        raise BenchError(f"fine 0 with integral 0 must be faster than fine 15 with integral 63, got {fast:.6g} and {slow:.6g}")
    return 100.0 * (fast / slow - 1.0)


def drift_margin(range_pct, step_pct, drift_pct):
    """Room left by the rule that the fine range holds the coarse step plus twice the drift, in percent."""
    return range_pct - step_pct - 2.0 * drift_pct


def ramp_fine(fine, change_pct, step_pct, codes=16):
    """Fine code that holds the target after the ring moved by change_pct at fixed codes.

    A faster ring (positive change) needs more capacitance, so a higher fine code. Every fine step is
    step_pct, and partial steps round away from the starting code. The result stays within the codes.
    """
    if not step_pct > 0:
        raise BenchError(f"the fine step must be positive, got {step_pct}")
    shift = math.log1p(change_pct / 100.0) / math.log1p(step_pct / 100.0)
    moved = math.ceil(shift - 1e-9) if shift > 0 else math.floor(shift + 1e-9)
    return min(max(fine + moved, 0), codes - 1)


def integral_count(target, span, top=63):
    """Whole integral count that puts a band nearest the target, from its frequencies at counts 0 and top."""
    fast, slow = span
    if not fast > slow > 0:
        raise BenchError(f"integral count 0 must be faster than {top}, got {fast:.6g} and {slow:.6g}")
    return int(min(max(round(top * (fast - target) / (fast - slow)), 0), top))


def carry_step(faster, slower, top=63):
    """Band step in integral codes from a fine code to the next slower one.

    Each band is (f at integral 0, f at integral top). The step is the difference of their frequencies at
    integral 0 over the mean integral unit of the two bands.
    """
    units = []
    for fast, slow in (faster, slower):
        if not fast > slow > 0:
            raise BenchError(f"integral count 0 must be faster than {top}, got {fast:.6g} and {slow:.6g}")
        units.append((fast - slow) / top)
    return float((faster[0] - slower[0]) / np.mean(units))


def carry_spread(spans, top=63):
    """Largest minus smallest carry step among neighbouring fine bands of one coarse code, worst coarse code.

    spans maps (coarse, fine) to (f at integral 0, f at integral top). Returns (coarse, spread in integral
    codes). A coarse code with fewer than two carries measured gives no spread.
    """
    spreads = {}
    for coarse in sorted({coarse for coarse, _ in spans}):
        steps = [carry_step(spans[(coarse, fine)], spans[(coarse, fine + 1)], top)
                 for fine in sorted(fine for code, fine in spans if code == coarse) if (coarse, fine + 1) in spans]
        if len(steps) >= 2:
            spreads[coarse] = max(steps) - min(steps)
    if not spreads:
        raise BenchError("no coarse code has two carries measured, so there is no spread")
    return worst(spreads)


def loop_gain(f_before, f_after, v_before, v_after):
    """Proportional gain from a vprop step read later, in Hz/V."""
    if not all(math.isfinite(value) for value in (f_before, f_after, v_before, v_after)):
        raise BenchError("the step readings hold a value that is not a finite number")
    if abs(v_after - v_before) < 1e-3:
        raise BenchError(f"vprop moved by {1e3 * (v_after - v_before):.3g} mV only, no step to divide by")
    return (f_after - f_before) / (v_after - v_before)
