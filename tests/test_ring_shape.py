from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench import div, pump, ring, ring_shape
from bench.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
FREQUENCY = 6.0e9
STEP = 0.25e-12


def node(time, frequency=FREQUENCY, delay=0.0, sharpness=3.0):
    """A rail-to-rail ring node, rising through mid-rail at delay and every period after."""
    angle = 2 * np.pi * frequency * (time - delay)
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(angle)) / np.tanh(sharpness))


def trapezoid(time, frequency, rise, fall):
    """0 to VDD with linear edges of rise and fall (0 to 100%), the rise centred on each whole period."""
    period = 1 / frequency
    phase = np.mod(time + rise / 2, period)
    high = period / 2 - (rise + fall) / 2
    return VDD * np.interp(phase, [0, rise, rise + high, rise + high + fall, period], [0, 1, 1, 0, 0])


def record(periods=12, **options):
    time = np.arange(0, periods / FREQUENCY, STEP)
    return time, node(time, **options)


# FOLDING

def test_fold_finds_the_period_and_puts_the_rise_at_phase_zero():
    time, value = record()
    shape = ring_shape.fold(time, {"p1": value}, "p1", VDD / 2, start=1 / FREQUENCY)
    assert shape.period == pytest.approx(1 / FREQUENCY, rel=1e-6)
    levels = shape.levels["p1"]
    assert levels[0] == pytest.approx(VDD / 2, abs=2e-3)
    assert levels[ring_shape.POINTS // 4] == pytest.approx(VDD, abs=2e-3)
    assert levels[3 * ring_shape.POINTS // 4] == pytest.approx(0.0, abs=2e-3)


def test_fold_keeps_each_node_in_its_phase_to_the_reference():
    time, first = record()
    second = node(time, delay=1 / (3 * FREQUENCY))
    shape = ring_shape.fold(time, {"p1": first, "p2": second}, "p1", VDD / 2, start=1 / FREQUENCY)
    phases = np.arange(ring_shape.POINTS) / ring_shape.POINTS
    assert np.interp(1 / 3, phases, shape.levels["p2"]) == pytest.approx(VDD / 2, abs=0.01)
    assert shape.levels["p2"][0] < 0.1 * VDD
    # a node a third of a period later is not the same node a third of a period earlier
    assert np.interp(7 / 12, phases, shape.levels["p2"]) > 0.9 * VDD
    assert np.interp(1 / 12, phases, shape.levels["p2"]) < 0.1 * VDD


def test_fold_averages_over_the_periods_after_start():
    time, value = record()
    start = 3 / FREQUENCY
    spoilt = np.where(time < 2 / FREQUENCY, 0.0, value)
    clean = ring_shape.fold(time, {"p1": value}, "p1", VDD / 2, start=start)
    shape = ring_shape.fold(time, {"p1": spoilt}, "p1", VDD / 2, start=start)
    assert np.max(np.abs(shape.levels["p1"] - clean.levels["p1"])) < 1e-9


def test_fold_refuses_too_few_periods_a_missing_node_and_garbled_input():
    time, value = record(periods=2.5)
    with pytest.raises(BenchError, match="whole periods"):
        ring_shape.fold(time, {"p1": value}, "p1", VDD / 2, start=1 / FREQUENCY)
    time, value = record()
    with pytest.raises(BenchError, match="no column p2"):
        ring_shape.fold(time, {"p1": value}, "p2", VDD / 2)
    with pytest.raises(BenchError, match="points against"):
        ring_shape.fold(time, {"p1": value[:-1]}, "p1", VDD / 2)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(BenchError, match="finite"):
        ring_shape.fold(time, {"p1": broken}, "p1", VDD / 2)
    with pytest.raises(BenchError, match="rise"):
        ring_shape.fold(time[::-1], {"p1": value}, "p1", VDD / 2)
    with pytest.raises(BenchError, match="whole periods"):
        ring_shape.fold(time, {"p1": np.full_like(time, VDD / 2 - 0.1)}, "p1", VDD / 2)


def test_fold_refuses_a_record_whose_period_changes():
    time = np.arange(0, 12 / FREQUENCY, STEP)
    slower = np.where(time < 6 / FREQUENCY, node(time), node(time, frequency=0.7 * FREQUENCY,
                                                           delay=6 / FREQUENCY))
    with pytest.raises(BenchError, match="periods of p1 spread"):
        ring_shape.fold(time, {"p1": slower}, "p1", VDD / 2)


def test_read_takes_the_nodes_of_a_wrdata_file_and_refuses_a_garbled_one(tmp_path):
    time, value = record()
    path = tmp_path / "ring.txt"
    lines = ["time v(p1) v(p2)"] + [f"{t:.6e} {v:.6e} {VDD - v:.6e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    shape = ring_shape.read(path, "p1", ("p1", "p2"), VDD / 2, start=1 / FREQUENCY)
    assert shape.levels["p2"][ring_shape.POINTS // 4] == pytest.approx(0.0, abs=2e-3)
    with pytest.raises(BenchError, match="no column v\\(p3\\)"):
        ring_shape.read(path, "p1", ("p1", "p3"), VDD / 2)
    with pytest.raises(BenchError):
        ring_shape.read(CASES / "div_garbled.txt", "p1", ("p1",), VDD / 2)
    with pytest.raises(BenchError, match="does not exist"):
        ring_shape.read(tmp_path / "none.txt", "p1", ("p1",), VDD / 2)


# EDGES

@pytest.mark.parametrize("rise, fall", [(20e-12, 40e-12), (40e-12, 20e-12)])
def test_edges_of_a_known_trapezoid_in_both_orders(rise, fall):
    time = np.arange(0, 12 / FREQUENCY, STEP)
    shape = ring_shape.fold(time, {"p1": trapezoid(time, FREQUENCY, rise, fall)}, "p1", VDD / 2, start=1 / FREQUENCY)
    found = shape.edges("p1", VDD)
    assert found == pytest.approx((0.6 * rise, 0.6 * fall), rel=0.03)


def test_scaled_edges_keep_their_share_of_the_period():
    time = np.arange(0, 12 / FREQUENCY, STEP)
    shape = ring_shape.fold(time, {"p1": trapezoid(time, FREQUENCY, 30e-12, 30e-12)}, "p1", VDD / 2,
                            start=1 / FREQUENCY)
    rise, fall = ring_shape.scaled_edges(shape, "p1", VDD, FREQUENCY / 2)
    assert rise == pytest.approx(2 * 0.6 * 30e-12, rel=0.03)
    assert fall == pytest.approx(2 * 0.6 * 30e-12, rel=0.03)
    with pytest.raises(BenchError, match="no edges"):
        ring_shape.scaled_edges(shape, "p1", VDD, 0.0)


# SOURCE

def evaluate(line, frequency, time):
    """Value of a B source line written by Shape.source at the given times, frequency standing for its rate."""
    text = line.replace("\n+ ", " ").split("V = ", 1)[1]
    text = text.replace(f"{{{2 * np.pi!r}*frequency}}", repr(2 * np.pi * frequency))
    return np.array([eval(text, {"cos": np.cos, "time": moment}) for moment in time])


def test_source_repeats_the_shape_at_its_own_and_at_another_frequency():
    time, value = record()
    shape = ring_shape.fold(time, {"p1": value}, "p1", VDD / 2, start=1 / FREQUENCY)
    own = shape.source("ring_p1", "p1", "p1", "vss")
    assert own.startswith("Bring_p1 p1 vss V = ")
    moments = np.linspace(0, 2 / FREQUENCY, 41)
    assert evaluate(own, FREQUENCY, moments) == pytest.approx(node(moments), abs=0.01)
    other = shape.source("clock", "p1", "in", "0", frequency="frequency")
    slower = evaluate(other, FREQUENCY / 2, moments)
    assert slower == pytest.approx(node(moments, frequency=FREQUENCY / 2), abs=0.01)
    # rising through mid-rail at time zero, not falling
    assert slower[1] > VDD / 2


def test_source_refuses_a_shape_its_harmonics_cannot_follow_and_a_bad_frequency():
    time = np.arange(0, 12 / FREQUENCY, STEP)
    sharp = trapezoid(time, FREQUENCY, 0.5e-12, 0.5e-12)
    shape = ring_shape.fold(time, {"p1": sharp}, "p1", VDD / 2, start=1 / FREQUENCY)
    with pytest.raises(BenchError, match="harmonics miss"):
        shape.source("clock", "p1", "in")
    time, value = record()
    shape = ring_shape.fold(time, {"p1": value}, "p1", VDD / 2)
    for frequency in (0.0, -1e9, float("nan")):
        with pytest.raises(BenchError, match="positive frequency"):
            shape.source("clock", "p1", "in", frequency=frequency)
    with pytest.raises(BenchError, match="no node p2"):
        shape.source("clock", "p2", "in")
    flat = ring_shape.Shape(1 / FREQUENCY, {"p1": np.full(ring_shape.POINTS, 0.35)})
    with pytest.raises(BenchError, match="does not swing"):
        flat.source("clock", "p1", "in")


# THE BENCHES' RING LOADS

def ring_wave(path, periods=12):
    """A ring run's wrdata file: p1 to p3 a third of a period apart, vprop and the divider node steady."""
    time = np.arange(0, periods / FREQUENCY, STEP)
    columns = {"v(p1)": node(time), "v(p2)": node(time, delay=2 / (3 * FREQUENCY)),
               "v(p3)": node(time, delay=1 / (3 * FREQUENCY)), "v(vprop)": np.full_like(time, 0.35)}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in (moment, *(column[k] for column in columns.values())))
              for k, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def corner(tmp_path):
    return SimpleNamespace(vdd=VDD, folder=tmp_path)


def test_lock_deck_load_holds_the_ring_divider_and_a_source_on_every_node(monkeypatch, corner):
    wave = ring_wave(corner.folder / "pump_ring_shape.txt")
    monkeypatch.setattr(ring, "measure", lambda *args, **options: SimpleNamespace(wave=wave, frequency=FREQUENCY))
    load, shape = pump.ring_load(corner, ring.Codes(4, 7, 32))
    assert shape.period == pytest.approx(1 / FREQUENCY, rel=1e-6)
    assert [line.split()[0] for line in load if line.startswith(("R", "C"))] == ["Rtop", "Ctop", "Rbottom", "Cbottom",
                                                                                  "Cw_vtune"]
    assert [line.split()[:3] for line in load if line.startswith("B")] == [["Bring_p1", "p1", "vss"],
                                                                          ["Bring_p2", "p2", "vss"],
                                                                          ["Bring_p3", "p3", "vss"]]
    assert sum(line.startswith("Xsplit_") for line in load) == 3


def test_divider_clock_repeats_p2_at_the_deck_frequency(corner):
    wave = ring_wave(corner.folder / "ring_max0.txt")
    clock, shape = div.ring_clock(corner, SimpleNamespace(wave=wave, frequency=FREQUENCY))
    assert clock.startswith("Bclock in 0 V = ")
    assert "*frequency}*time" in clock
    moments = np.linspace(0, 2 / FREQUENCY, 41)
    assert evaluate(clock, FREQUENCY, moments) == pytest.approx(node(moments), abs=0.01)


def lock_wave(path, offset):
    time = np.arange(0, 20e-9, 1e-12)
    vprop = 0.35 + 0.01 * np.sin(2 * np.pi * pump.F_REF * time)
    lines = ["time v(vprop) v(vtune)"] + [f"{t:.6e} {v:.6e} {0.5 * v + offset:.6e}" for t, v in zip(time, vprop)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("offset", [2e-3, -1e-3])
def test_divider_offset_of_a_known_shift_in_both_signs(corner, offset):
    lock_wave(corner.folder / "lock.txt", offset)
    assert pump.divider_offset(corner, "lock") == pytest.approx(offset, abs=1e-6)


def test_divider_offset_fails_without_the_divider_node(corner):
    (corner.folder / "lock.txt").write_text("time v(vprop)\n0 0.35\n1e-9 0.35\n2e-9 0.35\n")
    with pytest.raises(BenchError, match="no v\\(vtune\\)"):
        pump.divider_offset(corner, "lock")
    with pytest.raises(BenchError, match="does not exist"):
        pump.divider_offset(corner, "none")
