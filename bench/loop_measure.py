import numpy as np

from bench.ngspice import BenchError


def phase_errors(ref_edges, div_edges, period):
    """(reference edge times, fdiv minus reference in seconds) for every fdiv edge, paired with its nearest reference edge.

    A positive error means the divided clock lags the reference.
    """
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size < 2 or div_edges.size < 1:
        raise BenchError(f"too few edges to compare phases ({ref_edges.size} reference, {div_edges.size} divided)")
    nearest = np.abs(div_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    errors = div_edges - ref_edges[nearest]
    if np.any(np.abs(errors) > period / 2):
        raise BenchError("a divided edge lies more than half a period from every reference edge: the loop slipped a cycle")
    if np.unique(nearest).size != nearest.size:
        raise BenchError("two divided edges fall on one reference edge: the divider miscounted")
    return ref_edges[nearest], errors


def final_error(errors, cycles=10):
    """Peak magnitude over the last cycles comparisons."""
    errors = np.asarray(errors, float)
    if errors.size < cycles:
        raise BenchError(f"only {errors.size} comparisons, fewer than the {cycles} judged")
    return float(np.max(np.abs(errors[-cycles:])))


def count_errors(ring_edges, div_edges, ratio):
    """Divided periods that do not hold exactly ratio oscillator periods.

    clk_out and fdiv come from the ring by different paths, so an fdiv edge can fall within a few ps of a clk_out
    edge, and a count from the fdiv edges themselves then flips between ratio - 1 and ratio + 1. Each fdiv edge is
    therefore taken back by the mean delay to the clk_out edge that launched it, and the periods are counted between
    those. An fdiv edge more than a quarter period from its launching edge makes both its periods errors.
    """
    ring_edges, div_edges = np.asarray(ring_edges, float), np.asarray(div_edges, float)
    if div_edges.size < 2:
        raise BenchError("fewer than two divided edges: nothing to count")
    if ring_edges.size < ratio or ring_edges[0] > div_edges[0] or ring_edges[-1] < div_edges[-1]:
        raise BenchError("the oscillator record does not span the divided edges")

    # Mean delay from clk_out to fdiv, as a phase, so that it holds across the wrap at a whole period
    period = float(np.median(np.diff(ring_edges)))
    after = div_edges - ring_edges[np.searchsorted(ring_edges, div_edges, side="right") - 1]
    angle = 2 * np.pi * after / period
    delay = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) % (2 * np.pi) / (2 * np.pi) * period

    # Launching edges
    launch = div_edges - delay
    nearest = np.clip(np.searchsorted(ring_edges, launch), 1, ring_edges.size - 1)
    nearest = nearest - ((launch - ring_edges[nearest - 1]) < (ring_edges[nearest] - launch))
    undecided = np.abs(ring_edges[nearest] - launch) > period / 4

    counts = np.diff(nearest)
    wrong = (counts != ratio) | undecided[1:] | undecided[:-1]
    return int(np.count_nonzero(wrong)), counts


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source over [start, stop]; ngspice gives a source's current as negative when it delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"power window {start:g}..{stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return -mean * vdd


def transistors(text, top):
    """Transistors under one instance of the subcircuit top, counted through every level of the netlist."""
    bodies, inside = {}, None
    lines = text.replace("\n+", " ").split("\n")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            bodies[inside] = []
        elif first == ".ends":
            inside = None
        elif inside is not None:
            bodies[inside].append(words)
    if top.lower() not in bodies:
        raise BenchError(f"the netlist has no subcircuit {top}")

    def count(name, path):
        if name in path:
            raise BenchError(f"subcircuit {name} holds itself")
        total = 0
        for words in bodies[name]:
            letter = words[0][0].lower()
            if letter in "mn":
                total += 1
            elif letter == "x":
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                if child not in bodies:
                    raise BenchError(f"{name} instantiates {child}, which the netlist does not define")
                total += count(child, path + (name,))
        return total

    return count(top.lower(), ())


def settling_cycles(errors, share):
    """Number of leading comparisons up to the one from which every later error stays within share of the first."""
    errors = np.abs(np.asarray(errors, float))
    if errors.size < 2 or errors[0] == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("settling needs two or more finite errors and a first error that is not zero")
    outside = np.nonzero(errors > share * errors[0])[0]
    return int(outside[-1]) + 2 if outside.size else 1


def agreement_pct(deck, model, share=0.1):
    """Largest difference of phase error, cycle by cycle, while the deck settles, in percent of its first error.

    Both lists start at the same compared edge. The window runs until the deck's error stays within share
    of its first value; the model must cover it.
    """
    deck, model = np.asarray(deck, float), np.asarray(model, float)
    if not np.all(np.isfinite(model)):
        raise BenchError("a phase error of the model is not a number")
    window = min(settling_cycles(deck, share), deck.size)
    if model.size < window:
        raise BenchError(f"the model gives {model.size} cycles, fewer than the {window} that the deck takes to settle")
    return float(100 * np.max(np.abs(deck[:window] - model[:window])) / abs(deck[0]))


def closure_index(errors, dither=0.0, drop=1e-12, lead_in=3):
    """Index of the last record before the loop closes, in a run that starts with the loop open.

    While the loop is open the error drifts by the ring's own steps, which repeat with the sigma-delta's
    pattern and differ by at most dither, the phase step of one integral unit in a reference cycle. The
    loop has closed at the first step that turns more than drop against that drift beyond every open step
    before it, and beyond the largest of them less dither, so that a low step of the pattern that the
    first steps did not show is not taken for the loop; the first lead_in steps are taken as open.
    """
    errors = np.asarray(errors, float)
    if errors.size < lead_in + 2 or not np.all(np.isfinite(errors)):
        raise BenchError("the open-loop start needs more finite errors")
    if not np.isfinite(dither) or dither < 0:
        raise BenchError(f"the dither's phase step must be a finite positive number, not {dither}")
    steps = np.diff(errors)
    sign = 1.0 if steps[:lead_in].mean() >= 0 else -1.0
    steps = sign * steps
    for k in range(lead_in, steps.size):
        if steps[k] < min(steps[:k].min(), steps[:k].max() - dither) - drop:
            return k
    raise BenchError("the loop never closes: no step turns against the open-loop drift")
