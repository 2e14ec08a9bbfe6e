from pathlib import Path

import numpy as np

from bench.ngspice import BenchError


def read(path):
    """A file from ngspice's wrdata with wr_singlescale and wr_vecnames set, as {name: array}."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} does not exist")
    lines = path.read_text().strip().split("\n")
    names = lines[0].split()
    if len(lines) < 3 or not names or names[0] != "time":
        raise BenchError(f"{path} is not a wrdata file with a time column")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the {len(names)} columns")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated, for edge 'rise' or 'fall'."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise BenchError("crossings needs two equal arrays of two or more points")
    above = value > level
    if edge == "rise":
        at = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        at = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise BenchError(f"edge is rise or fall, not {edge}")
    share = (level - value[at]) / (value[at + 1] - value[at])
    return time[at] + share * (time[at + 1] - time[at])


def frequency(time, value, level, skip=2):
    """Mean frequency over the whole rising periods after the first skip edges."""
    edges = crossings(time, value, level)[skip:]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} rising edges after the first {skip}: no oscillation to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, skip=2):
    """Share of each period spent above level, averaged over whole periods."""
    rises = crossings(time, value, level)[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 3:
        raise BenchError("too few periods for a duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise BenchError("a period without exactly one falling edge")
        highs.append((fall[0] - start) / (stop - start))
    return float(np.mean(highs))
